`timescale 1ps/1ps

// PRBS7, PRBS15 or PRBS31 checker for the PAM3 word stream (three bits in two
// symbols). While unseeded it decodes every word at both pair phases and loads
// its register from the received bits once they have followed the selected
// recurrence long enough and are not the all-zero lock-up state. Seeded, it
// runs free against its own prediction, so an isolated error counts once, and
// two bad words in a row drop the seed and slip the pair phase by one symbol.
module prbs_check (
  input  logic        wclk,
  input  logic        rstn,
  input  logic [1:0]  select,
  input  logic        restart,
  input  logic [15:0] upper,
  input  logic [15:0] lower,
  output logic [31:0] symbol_errors,
  output logic [31:0] bit_errors,
  output logic [31:0] symbols_checked,
  output logic [31:0] invalid_symbols,
  output logic [4:0]  word_errors,
  output logic        word_valid,
  output logic        seeded,
  output logic        stuck,
  output logic [7:0]  reseeds
);

  localparam int BAD_WORD = 4;

  // symbol level: 0 = -1, 1 = 0, 2 = +1
  function automatic logic [1:0] level(input logic up, input logic lo);
    return lo ? (up ? 2'd2 : 2'd1) : 2'd0;
  endfunction

  // pair to bits, (0,0) has no code
  function automatic logic [3:0] pair_bits(input logic [1:0] first, input logic [1:0] second);
    logic [3:0] index;
    index = 4'(first) * 4'd3 + 4'(second);
    if (index == 4'd4)     return 4'b1000;
    else if (index > 4'd4) return {1'b0, 3'(index - 4'd1)};
    else                   return {1'b0, index[2:0]};
  endfunction

  function automatic logic [3:0] bits_pair(input logic [2:0] bits);
    logic [3:0] index;
    index = (bits >= 3'd4) ? 4'(bits) + 4'd1 : 4'(bits);
    case (index)
      4'd0: return {2'd0, 2'd0};
      4'd1: return {2'd0, 2'd1};
      4'd2: return {2'd0, 2'd2};
      4'd3: return {2'd1, 2'd0};
      4'd5: return {2'd1, 2'd2};
      4'd6: return {2'd2, 2'd0};
      4'd7: return {2'd2, 2'd1};
      default: return {2'd2, 2'd2};
    endcase
  endfunction

  function automatic logic lockup(input logic [30:0] s, input logic [1:0] poly);
    case (poly)
      2'd0:    return s[6:0] == '0;
      2'd1:    return s[14:0] == '0;
      default: return s == '0;
    endcase
  endfunction

  function automatic logic [31:0] add_sat(input logic [31:0] count, input logic [5:0] step);
    logic [32:0] sum;
    sum = {1'b0, count} + 33'(step);
    return sum[32] ? 32'hffffffff : sum[31:0];
  endfunction

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(wclk), .rstn, .rst_n);

  logic [1:0]  last_level;
  logic        last_invalid;
  logic        phase;
  logic [30:0] state;
  logic        bad_before;
  logic [15:0] last_upper, last_lower;
  logic [2:0]  same_words;
  logic        same_word;

  // received symbols at both pair phases; at phase 1 the first pair starts
  // with the last symbol of the previous word
  logic [1:0]  symbol [16];
  logic [1:0]  window [2][16];
  logic [15:0] window_invalid [2];

  assign last_level   = level(last_upper[15], last_lower[15]);
  assign last_invalid = last_upper[15] & ~last_lower[15];

  always_comb begin
    for (int k = 0; k < 16; k++) symbol[k] = level(upper[k], lower[k]);
    for (int k = 0; k < 16; k++) begin
      window[0][k]         = symbol[k];
      window[1][k]         = (k == 0) ? last_level : symbol[(k + 15) % 16];
      window_invalid[0][k] = upper[k] & ~lower[k];
      window_invalid[1][k] = (k == 0) ? last_invalid : upper[k-1] & ~lower[k-1];
    end
  end

  // pairs to bits
  logic [23:0] rx_bits [2];
  logic [7:0]  rx_valid [2];

  always_comb begin
    for (int p = 0; p < 2; p++) begin
      for (int j = 0; j < 8; j++) begin
        logic [3:0] decoded;
        decoded           = pair_bits(window[p][2*j], window[p][2*j+1]);
        rx_valid[p][j]    = ~decoded[3];
        rx_bits[p][3*j]   = decoded[2];
        rx_bits[p][3*j+1] = decoded[1];
        rx_bits[p][3*j+2] = decoded[0];
      end
    end
  end

  // previous word at both phases
  logic [23:0] last_bits [2];
  logic [1:0]  last_clean;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      last_bits[0] <= '0;
      last_bits[1] <= '0;
      last_clean   <= '0;
    end else begin
      last_bits[0] <= rx_bits[0];
      last_bits[1] <= rx_bits[1];
      last_clean   <= restart ? 2'b00 : {&rx_valid[1], &rx_valid[0]};
    end
  end

  // Seed qualification. PRBS7 seeds from one word, whose 24 bits give 17
  // checks beyond its 7-bit register. PRBS15 and PRBS31 take two clean words
  // (48 bits), giving 33 and 17 checks beyond 15 and 31 bits, because one word
  // would leave PRBS15 only 9 checks and PRBS31 none. A word equal to the one
  // before never seeds, so a stuck input that happens to hold a valid PRBS7
  // word is not taken for data.
  logic [47:0] span [2];
  logic [30:0] span_state [2];
  logic [1:0]  seed_ok;

  always_comb begin
    for (int p = 0; p < 2; p++) begin
      span[p] = {rx_bits[p], last_bits[p]};
      for (int i = 0; i < 31; i++) span_state[p][i] = span[p][47-i];
      seed_ok[p] = (&rx_valid[p]) && !same_word && !lockup(span_state[p], select);
      case (select)
        2'd0: begin
          for (int n = 31; n < 48; n++)
            if (span[p][n] != (span[p][n-6] ^ span[p][n-7])) seed_ok[p] = 1'b0;
        end
        2'd1: begin
          if (!last_clean[p]) seed_ok[p] = 1'b0;
          for (int n = 15; n < 48; n++)
            if (span[p][n] != (span[p][n-14] ^ span[p][n-15])) seed_ok[p] = 1'b0;
        end
        default: begin
          if (!last_clean[p]) seed_ok[p] = 1'b0;
          for (int n = 31; n < 48; n++)
            if (span[p][n] != (span[p][n-28] ^ span[p][n-31])) seed_ok[p] = 1'b0;
        end
      endcase
    end
  end

  logic        seed_phase;
  logic [30:0] seed_state;

  assign seed_phase = seed_ok[phase] ? phase : ~phase;
  assign seed_state = span_state[seed_phase];

  // prediction from the free-running state, bit 0 newest
  logic [23:0] want_bits;
  logic [30:0] state_next;
  logic [1:0]  want [16];

  always_comb begin
    logic [30:0] s;
    s = state;
    for (int n = 0; n < 24; n++) begin
      case (select)
        2'd0:    want_bits[n] = s[6] ^ s[5];
        2'd1:    want_bits[n] = s[14] ^ s[13];
        default: want_bits[n] = s[30] ^ s[27];
      endcase
      s = {s[29:0], want_bits[n]};
    end
    state_next = s;
    for (int j = 0; j < 8; j++)
      {want[2*j], want[2*j+1]} = bits_pair({want_bits[3*j], want_bits[3*j+1], want_bits[3*j+2]});
  end

  // comparison
  logic [4:0] word_symbol_errors, word_invalid;
  logic [5:0] word_bit_errors;

  always_comb begin
    word_symbol_errors = '0;
    word_bit_errors    = '0;
    word_invalid       = '0;
    for (int k = 0; k < 16; k++) begin
      if (window[phase][k] != want[k]) word_symbol_errors = word_symbol_errors + 5'd1;
      if (window_invalid[phase][k])    word_invalid = word_invalid + 5'd1;
    end
    // a pair with no code, (0,0), counts as three wrong bits
    for (int j = 0; j < 8; j++) begin
      if (!rx_valid[phase][j]) begin
        word_bit_errors = word_bit_errors + 6'd3;
      end else begin
        for (int b = 0; b < 3; b++)
          if (rx_bits[phase][3*j+b] != want_bits[3*j+b]) word_bit_errors = word_bit_errors + 6'd1;
      end
    end
  end

  // A constant word stream (all -1 gives the all-zero lock-up state) never
  // seeds, and is flagged after four unchanged words.
  assign same_word = (upper == last_upper) && (lower == last_lower);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      last_upper <= '0;
      last_lower <= '0;
      same_words <= '0;
      stuck      <= 1'b0;
    end else begin
      last_upper <= upper;
      last_lower <= lower;
      if (!same_word)              same_words <= '0;
      else if (same_words != 3'd4) same_words <= same_words + 3'd1;
      stuck <= same_word && (same_words >= 3'd3);
    end
  end

  // seed, run and count
  logic bad_word;

  assign bad_word = word_symbol_errors >= 5'(BAD_WORD);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= 1'b0;
      state           <= '0;
      seeded          <= 1'b0;
      bad_before      <= 1'b0;
      symbol_errors   <= '0;
      bit_errors      <= '0;
      symbols_checked <= '0;
      invalid_symbols <= '0;
      word_errors     <= '0;
      word_valid      <= 1'b0;
      reseeds         <= '0;
    end else if (restart) begin
      seeded          <= 1'b0;
      bad_before      <= 1'b0;
      symbol_errors   <= '0;
      bit_errors      <= '0;
      symbols_checked <= '0;
      invalid_symbols <= '0;
      word_errors     <= '0;
      word_valid      <= 1'b0;
      reseeds         <= '0;
    end else begin
      word_valid  <= seeded;
      word_errors <= seeded ? word_symbol_errors : '0;
      if (!seeded) begin
        bad_before <= 1'b0;
        if (seed_ok != 2'b00) begin
          seeded <= 1'b1;
          phase  <= seed_phase;
          state  <= seed_state;
        end
      end else begin
        state           <= state_next;
        symbol_errors   <= add_sat(symbol_errors, 6'(word_symbol_errors));
        bit_errors      <= add_sat(bit_errors, word_bit_errors);
        symbols_checked <= add_sat(symbols_checked, 6'd16);
        invalid_symbols <= add_sat(invalid_symbols, 6'(word_invalid));
        bad_before      <= bad_word;
        if (bad_word && bad_before) begin
          seeded  <= 1'b0;
          phase   <= ~phase;
          reseeds <= (reseeds == 8'hff) ? reseeds : reseeds + 8'd1;
        end
      end
    end
  end

endmodule
