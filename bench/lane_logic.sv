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

  // logic under test
  logic        wclk;
  logic [15:0] upper, lower, edge_sample;
  logic [4:0]  early, late;
  logic [5:0]  code;
  logic [15:0] symbol_errors, bit_errors, symbols_checked, invalid_symbols;
  logic        seeded, stuck;

  deser deser_i (
    .ck2, .rstn, .q, .wclk, .upper, .lower, .edge_sample, .early, .late
  );

  phase_loop #(.RESET_CODE(START_CODE)) loop_i (
    .wclk, .rstn, .early, .late,
    .threshold(4'd2), .hold(1'b0), .override_en(1'b0), .override_code(6'd0),
    .code, .sel
  );

  prbs_check check_i (
    .wclk, .rstn, .upper, .lower,
    .symbol_errors, .bit_errors, .symbols_checked, .invalid_symbols, .seeded, .stuck
  );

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
