`timescale 1ps/1ps

// Two-flop synchroniser, one for each bit. Bits that must arrive together
// cross as a toggle or beside a handshake, never through one of these alone.
module synchroniser #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] source,
  output logic [WIDTH-1:0] synced
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first  <= '0;
      synced <= '0;
    end else begin
      first  <= source;
      synced <= first;
    end
  end

endmodule
