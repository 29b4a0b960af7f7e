`timescale 1ps/1ps

// Slicer offset calibration on the word clock, run with the CTLE input parked
// and the thresholds zeroed. All six trims go through a 7-step successive
// approximation from code 0 together: each step sets the next bit, lets
// FLUSH_WORDS words of decisions made at the old trim drain (the demux, the
// deser and the word register hold three), and keeps the bit
// when at least 8 of the slicer's next 16 decisions are 1. One more pass at
// the found code flags a slicer that is still on the wrong side at code 0 or
// at code 127, because its offset is beyond the trim range.
module offset_cal #(
  parameter int FLUSH_WORDS = 3
) (
  input  logic        wclk,
  input  logic        rstn,
  input  logic        start,
  input  logic [15:0] upper,
  input  logic [15:0] lower,
  input  logic [15:0] edge_sample,
  output logic [41:0] trim,
  output logic        busy,
  output logic        done,
  output logic [5:0]  cal_fail
);

  // Seven bit steps and the rail check take STEP_WORDS each, so done comes
  // 8 * (FLUSH_WORDS + 2) words after start (40 with the default flush).
  localparam int STEP_WORDS  = FLUSH_WORDS + 2;
  localparam int WORD_BITS   = $clog2(STEP_WORDS);
  localparam logic [6:0] MID = 7'd64;

  // one slicer's eight decisions, added as a tree
  function automatic logic [3:0] ones(input logic [15:0] word, input logic odd);
    logic [1:0] pairs [4];
    logic [2:0] quads [2];
    for (int k = 0; k < 4; k++)
      pairs[k] = 2'(word[4*k + int'(odd)]) + 2'(word[4*k + 2 + int'(odd)]);
    for (int k = 0; k < 2; k++) quads[k] = 3'(pairs[2*k]) + 3'(pairs[2*k + 1]);
    return 4'(quads[0]) + 4'(quads[1]);
  endfunction

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(wclk), .rstn, .rst_n);

  // decisions of each slicer in this word
  logic [3:0] word_ones [6];

  assign word_ones[0] = ones(upper, 1'b0);
  assign word_ones[1] = ones(lower, 1'b0);
  assign word_ones[2] = ones(upper, 1'b1);
  assign word_ones[3] = ones(lower, 1'b1);
  assign word_ones[4] = ones(edge_sample, 1'b0);
  assign word_ones[5] = ones(edge_sample, 1'b1);

  // step timing
  logic [2:0]           step;
  logic [WORD_BITS-1:0] word;
  logic                 sampling, last_word, finishing;

  assign sampling  = 32'(word) >= FLUSH_WORDS;
  assign last_word = 32'(word) == STEP_WORDS - 1;
  assign finishing = last_word && (step == 3'd7);

  // bit decisions and rail check
  logic [4:0] count [6];
  logic [4:0] total [6];
  logic [6:0] trial_bit, next_bit;
  logic [6:0] next_trim [6];
  logic [5:0] rail_fail;

  assign trial_bit = 7'b1000000 >> step;
  assign next_bit  = 7'b1000000 >> (4'(step) + 4'd1);

  always_comb begin
    for (int s = 0; s < 6; s++) begin
      logic [6:0] code, kept;
      logic       high;
      code         = trim[7*s +: 7];
      total[s]     = count[s] + 5'(word_ones[s]);
      high         = total[s] >= 5'd8;
      kept         = high ? code : code & ~trial_bit;
      next_trim[s] = kept | next_bit;
      rail_fail[s] = (code == 7'd0 && !high) || (code == 7'd127 && high);
    end
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      trim     <= {6{MID}};
      busy     <= 1'b0;
      done     <= 1'b0;
      cal_fail <= '0;
      step     <= '0;
      word     <= '0;
      for (int s = 0; s < 6; s++) count[s] <= '0;
    end else if (start) begin
      // bit 6 on code 0 is the first trial
      trim     <= {6{MID}};
      busy     <= 1'b1;
      done     <= 1'b0;
      cal_fail <= '0;
      step     <= '0;
      word     <= '0;
      for (int s = 0; s < 6; s++) count[s] <= '0;
    end else if (busy) begin
      word <= last_word ? '0 : word + WORD_BITS'(1);
      for (int s = 0; s < 6; s++)
        if (last_word)     count[s] <= '0;
        else if (sampling) count[s] <= total[s];

      if (last_word) begin
        step <= step + 3'd1;
        for (int s = 0; s < 6; s++) trim[7*s +: 7] <= next_trim[s];
      end

      if (finishing) begin
        busy     <= 1'b0;
        done     <= 1'b1;
        cal_fail <= rail_fail;
      end
    end
  end

endmodule
