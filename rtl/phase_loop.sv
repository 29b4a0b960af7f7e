`timescale 1ps/1ps

// Bang-bang phase loop on the word clock. Each word adds early - late to an
// accumulator, and crossing +threshold or -threshold moves the interpolator
// code one step later or earlier and clears the accumulator. The override
// walks the code to a target one code a word, and sel is registered from the
// next code so that exactly one sel wire toggles on a step.
//
// The votes arrive from ck2 registers with two ck2 cycles to go, so only their
// sum and two compares lie on that path. The compare levels and the sel words
// of both neighbouring codes come from this loop's own registers.
//
// With the data sampled near the symbol boundaries the slicers never see a
// +1/-1 pair, so no vote comes and the loop would sit there for good. While
// search_en is high (acquisition), SEARCH_WORDS words without a single vote
// step the code once (later) to leave that zone. With search_en low an idle
// bus leaves the code alone. SEARCH_WORDS = 0 turns the search off.
module phase_loop #(
  parameter int RESET_CODE   = 0,
  parameter int SEARCH_WORDS = 16
) (
  input  logic        wclk,
  input  logic        rstn,
  input  logic [3:0]  early_partial,
  input  logic [3:0]  late_partial,
  input  logic [3:0]  early_last,
  input  logic [3:0]  late_last,
  input  logic [3:0]  threshold,
  input  logic        hold,
  input  logic        search_en,
  input  logic        override_en,
  input  logic [5:0]  override_code,
  output logic [5:0]  code,
  output logic [31:0] sel,
  output logic        search_step
);

  localparam logic [5:0] START = 6'(RESET_CODE % 64);

  function automatic logic [31:0] decode(input logic [5:0] c);
    logic [1:0] quadrant, phase;
    logic [3:0] rest;
    quadrant = c[5:4];
    rest     = c[3:0];
    for (int i = 0; i < 16; i++) begin
      phase = quadrant + ((4'(i) < rest) ? 2'd1 : 2'd0);
      decode[2*i +: 2] = {phase[1], phase[1] ^ phase[0]};
    end
  endfunction

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(wclk), .rstn, .rst_n);

  // vote of the word, -16 to +16
  logic signed [6:0] vote;
  logic              quiet_word;

  always_comb begin
    vote = 7'(early_partial) - 7'(late_partial);
    for (int i = 0; i < 4; i++) vote = vote + 7'(early_last[i]) - 7'(late_last[i]);
  end

  assign quiet_word = early_partial == '0 && late_partial == '0 && early_last == '0 && late_last == '0;

  // vote-free words
  logic [4:0] quiet, quiet_next;
  logic       search;

  always_comb begin
    quiet_next = '0;
    search     = 1'b0;
    if (SEARCH_WORDS > 0 && search_en && !hold && !override_en && quiet_word) begin
      if (32'(quiet) + 1 >= SEARCH_WORDS) search = 1'b1;
      else                                 quiet_next = quiet + 5'd1;
    end
  end

  // compare levels and neighbouring codes
  logic signed [6:0] balance, balance_next, limit, rise_at, fall_at;
  logic [5:0]        code_up, code_down, distance;
  logic [31:0]       sel_up, sel_down;

  assign limit     = (threshold == 4'd0) ? 7'sd1 : 7'(threshold);
  assign rise_at   = limit - balance;
  assign fall_at   = -limit - balance;
  assign distance  = override_code - code;
  assign code_up   = code + 6'd1;
  assign code_down = code - 6'd1;
  assign sel_up    = decode(code_up);
  assign sel_down  = decode(code_down);

  // next code
  logic step_up, step_down, searched;

  always_comb begin
    step_up      = 1'b0;
    step_down    = 1'b0;
    searched     = 1'b0;
    balance_next = balance + vote;
    if (hold) begin
      balance_next = '0;
    end else if (override_en) begin
      balance_next = '0;
      step_up      = distance != 6'd0 && distance < 6'd32;
      step_down    = distance >= 6'd32;
    end else if (vote >= rise_at) begin
      step_up      = 1'b1;
      balance_next = '0;
    end else if (vote <= fall_at) begin
      step_down    = 1'b1;
      balance_next = '0;
    end else if (search) begin
      step_up  = 1'b1;
      searched = 1'b1;
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      balance     <= '0;
      quiet       <= '0;
      code        <= START;
      sel         <= decode(START);
      search_step <= 1'b0;
    end else begin
      balance     <= balance_next;
      quiet       <= quiet_next;
      search_step <= searched;
      if (step_up) begin
        code <= code_up;
        sel  <= sel_up;
      end else if (step_down) begin
        code <= code_down;
        sel  <= sel_down;
      end
    end
  end

endmodule
