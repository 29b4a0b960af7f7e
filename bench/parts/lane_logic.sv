`timescale 1ps/1ps

// Lane logic as loaded into ngspice through d_cosim (din[11:0] = q, din[12] = ck2, din[13] = rstn).
module lane_logic (
  input  logic [13:0] din,
  output logic [31:0] sel
);

`include "lane_start.vh"

  logic [11:0] q;
  logic        ck2, rstn;

  assign q   = din[11:0];
  assign ck2 = din[12];

  // A power-on pulse is ANDed into rstn for the first ps, so the flops see a
  // falling reset edge at time zero even when the deck starts rstn high.
  logic power_on;

  initial begin
    power_on = 1'b0;
    #1 power_on = 1'b1;
  end

  assign rstn = din[13] & power_on;

  // The lane runs on register values (manual) from reset: trims, vref_code and
  // scale at their reset values and the loop live from START_CODE, with no
  // register access during the short deck, so hclk stays low.
  logic        wclk;
  logic [31:0] reg_read_data;
  logic        reg_busy;
  logic [41:0] trim;
  logic [5:0]  vref_code;
  logic [3:0]  scale;
  logic        zero, park;
  logic [15:0] pattern_upper, pattern_lower;

  rx_logic #(.RESET_CODE(START_CODE), .RESET_MANUAL(1)) rx_i (
    .ck2, .rstn, .q, .wclk,
    .hclk(1'b0), .reg_write(1'b0), .reg_read(1'b0), .reg_address(5'd0), .reg_write_data(32'd0), .reg_read_data,
    .reg_busy,
    .sel, .trim, .vref_code, .scale, .zero, .park, .pattern_upper, .pattern_lower
  );

  logic [5:0]  code;
  logic [4:0]  early, late;
  logic [31:0] symbol_errors, symbols_checked;
  logic        seeded, stuck;

  assign code            = rx_i.code;
  assign early           = rx_i.early_partial + $countones(rx_i.early_last);
  assign late            = rx_i.late_partial + $countones(rx_i.late_last);
  assign symbol_errors   = rx_i.symbol_errors;
  assign symbols_checked = rx_i.symbols_checked;
  assign seeded          = rx_i.seeded;
  assign stuck           = rx_i.stuck;

  // log
  integer log_file;
  integer word_index = 0;
  integer word_logged;

  initial log_file = $fopen("logic.log", "w");

  always @(posedge ck2) if (rstn) begin
    $fdisplay(log_file, "Q %0t %03h", $time, q);
    $fflush(log_file);
  end

  // $fstrobe runs after the nonblocking updates, so a W line shows the new
  // code and the counts including the word just taken in.
  always @(posedge wclk) begin
    word_logged = word_index;
    word_index = word_index + 1;
    $fstrobe(log_file, "W %0t %0d %0d %0d %0d %0d %0d %0d %0d",
             $time, word_logged, code, early, late, symbol_errors, symbols_checked, seeded, stuck);
  end

  always @(negedge wclk) $fflush(log_file);

  always @(sel) begin
    $fstrobe(log_file, "S %0t %08h", $time, sel);
  end

endmodule
