`timescale 1ps/1ps

// PRBS7, PRBS15 or PRBS31 source for the PAM3 word stream, 24 bits (16
// symbols) a word with bits[0] first in time. The seed is the register just
// before the first bit out, newest bit in seed[0], and is loaded at the first
// clock after reset release and on load; the word that follows is the first
// word out. Every clock with advance high moves on one word, and each word
// continues the bit stream of the one before it exactly.
module prbs_gen (
  input  logic        clk,
  input  logic        rstn,
  input  logic [1:0]  select,
  input  logic [30:0] seed,
  input  logic        load,
  input  logic        advance,
  output logic [23:0] bits,
  output logic [15:0] upper,
  output logic [15:0] lower
);

  // Only the low 7, 15 or 31 bits take part, so the lock-up test looks at
  // those alone. Applying it on every step also covers a change of select
  // without a load, which could otherwise leave PRBS7 at zero.
  function automatic logic [30:0] escape(input logic [30:0] s, input logic [1:0] poly);
    logic locked_up;
    case (poly)
      2'd0:    locked_up = (s[6:0] == '0);
      2'd1:    locked_up = (s[14:0] == '0);
      default: locked_up = (s == '0);
    endcase
    return locked_up ? '1 : s;
  endfunction

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(clk), .rstn, .rst_n);

  // next word
  logic        primed;
  logic [30:0] state, state_next;
  logic [23:0] word;

  always_comb begin
    logic [30:0] s;
    s = escape((load || !primed) ? seed : state, select);
    for (int n = 0; n < 24; n++) begin
      case (select)
        2'd0:    word[n] = s[6] ^ s[5];
        2'd1:    word[n] = s[14] ^ s[13];
        default: word[n] = s[30] ^ s[27];
      endcase
      s = {s[29:0], word[n]};
    end
    state_next = s;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed <= 1'b0;
      state  <= '0;
      bits   <= '0;
    end else if (load || !primed || advance) begin
      primed <= 1'b1;
      state  <= state_next;
      bits   <= word;
    end
  end

  // three bits to two symbols
  always_comb begin
    for (int j = 0; j < 8; j++) begin
      logic [2:0] group;
      group        = {bits[3*j], bits[3*j+1], bits[3*j+2]};
      upper[2*j]   = group >= 3'd5;
      lower[2*j]   = group >= 3'd3;
      upper[2*j+1] = (group == 3'd2) || (group == 3'd4) || (group == 3'd7);
      lower[2*j+1] = (group != 3'd0) && (group != 3'd3) && (group != 3'd5);
    end
  end

endmodule
