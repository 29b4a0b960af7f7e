`timescale 1ps/1ps

// Reset asserted at once, released on the second clock edge after rstn rises.
module reset_sync (
  input  logic clk,
  input  logic rstn,
  output logic rst_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) stages <= 2'b00;
    else       stages <= {stages[0], 1'b1};
  end

  assign rst_n = stages[1];

endmodule
