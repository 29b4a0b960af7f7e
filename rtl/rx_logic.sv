`timescale 1ps/1ps

// Receive logic of one Pomtra lane. The deserialiser turns the demux's 2 GHz
// stream into words and votes, and the rest runs on the word clock it makes:
// the phase loop drives the interpolator's sel bus from the votes, and the
// checker, the sequencer and calibration read the words registered on the
// word clock. Only the host side of the register port runs on hclk. With
// manual set the lane runs on the register values instead of the trained ones.
module rx_logic #(
  parameter int RESET_CODE   = 0,
  parameter bit RESET_MANUAL = 0
) (
  input  logic        ck2,
  input  logic        rstn,
  input  logic [11:0] q,
  output logic        wclk,

  input  logic        hclk,
  input  logic        reg_write,
  input  logic        reg_read,
  input  logic [4:0]  reg_address,
  input  logic [31:0] reg_write_data,
  output logic [31:0] reg_read_data,
  output logic        reg_busy,

  output logic [31:0] sel,
  output logic [41:0] trim,
  output logic [5:0]  vref_code,
  output logic [3:0]  scale,
  output logic        zero,
  output logic        park,
  output logic [15:0] pattern_upper,
  output logic [15:0] pattern_lower
);

  // words and votes
  logic [15:0] upper, lower, edge_sample;
  logic [3:0]  early_partial, late_partial, early_last, late_last;

  deser deser_i (
    .ck2, .rstn, .q, .wclk, .upper, .lower, .edge_sample,
    .early_partial, .late_partial, .early_last, .late_last
  );

  // registers
  logic        start, go, manual, hold, override_en, reg_restart;
  logic [1:0]  prbs_select, lock_window;
  logic [5:0]  override_code;
  logic [3:0]  loop_threshold;
  logic [5:0]  manual_vref_code;
  logic [3:0]  manual_scale;
  logic [41:0] manual_trim;

  logic [3:0]  state;
  logic [1:0]  want_pattern;
  logic        waiting, provisional, locked, in_data;
  logic [6:0]  flags;
  logic        cal_start, cal_busy, cal_done;
  logic [6:0]  abort_flags;
  logic [5:0]  cal_fail;
  logic [41:0] cal_trim;
  logic [5:0]  trained_vref_code;
  logic [3:0]  trained_scale;
  logic        search_en, train_restart;
  logic [5:0]  code;
  logic        search_step;

  logic [31:0] symbol_errors, bit_errors, symbols_checked, invalid_symbols;
  logic [4:0]  word_errors;
  logic        word_valid, seeded, stuck;
  logic [7:0]  reseeds;

  regs #(.RESET_MANUAL(RESET_MANUAL)) regs_i (
    .hclk, .wclk, .rstn,
    .write(reg_write), .read(reg_read), .address(reg_address), .write_data(reg_write_data),
    .read_data(reg_read_data), .busy(reg_busy),
    .start, .go, .manual, .hold, .override_en, .checker_restart(reg_restart), .prbs_select, .lock_window,
    .override_code, .loop_threshold, .manual_vref_code, .manual_scale, .manual_trim, .abort_flags,
    .state, .want_pattern, .waiting, .provisional, .locked, .in_data, .seeded, .stuck,
    .cal_busy, .cal_done, .flags, .cal_fail, .code, .vref_code, .scale, .trim,
    .symbol_errors, .bit_errors, .symbols_checked, .invalid_symbols, .reseeds
  );

  // training
  train_seq #(.RESET_MANUAL(RESET_MANUAL)) train_i (
    .wclk, .rstn, .start, .go, .manual, .lock_window,
    .upper, .lower, .code, .search_step,
    .cal_done, .abort_flags, .edge_cal_fail(|cal_fail[5:4]), .seeded, .word_errors, .word_valid,
    .cal_start, .park, .zero,
    .vref_code(trained_vref_code), .scale(trained_scale),
    .search_en, .checker_restart(train_restart),
    .state, .want_pattern, .waiting, .provisional, .locked, .in_data, .flags
  );

  offset_cal cal_i (
    .wclk, .rstn, .start(cal_start), .upper, .lower, .edge_sample,
    .trim(cal_trim), .busy(cal_busy), .done(cal_done), .cal_fail
  );

  assign trim      = manual ? manual_trim : cal_trim;
  assign vref_code = manual ? manual_vref_code : trained_vref_code;
  assign scale     = manual ? manual_scale : trained_scale;

  // phase loop
  phase_loop #(.RESET_CODE(RESET_CODE)) loop_i (
    .wclk, .rstn, .early_partial, .late_partial, .early_last, .late_last, .threshold(loop_threshold),
    .hold, .search_en(search_en & ~manual),
    .override_en, .override_code, .code, .sel, .search_step
  );

  // checker and pattern source
  prbs_check check_i (
    .wclk, .rstn, .select(prbs_select), .restart(reg_restart | train_restart),
    .upper, .lower,
    .symbol_errors, .bit_errors, .symbols_checked, .invalid_symbols,
    .word_errors, .word_valid, .seeded, .stuck, .reseeds
  );

  // The pattern leaves as symbols, so the generator's bit view stays inside.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [23:0] pattern_bits;
  /* verilator lint_on UNUSEDSIGNAL */

  prbs_gen gen_i (
    .clk(wclk), .rstn, .select(prbs_select), .seed(31'h7fffffff), .load(1'b0), .advance(1'b1),
    .bits(pattern_bits), .upper(pattern_upper), .lower(pattern_lower)
  );

endmodule
