`timescale 1ps/1ps

// Gathers four ck2 cycles of demux output (16 symbols) into one word and
// divides ck2 by four for the word clock. The word is registered again on the
// word clock for the checker, the sequencer and calibration, while the votes
// go straight to the phase loop: the counts of the first three cycles plus the
// last cycle's own vote bits, which the loop adds up. Votes come from
// outer-level transitions only (+1 to -1 or -1 to +1), and the 16 boundaries
// of a word are those that end at each of its symbols.
module deser (
  input  logic        ck2,
  input  logic        rstn,
  input  logic [11:0] q,
  output logic        wclk,
  output logic [15:0] upper,
  output logic [15:0] lower,
  output logic [15:0] edge_sample,
  output logic [3:0]  early_partial,
  output logic [3:0]  late_partial,
  output logic [3:0]  early_last,
  output logic [3:0]  late_last
);

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(ck2), .rstn, .rst_n);

  // capture, word phase and divider
  logic [11:0] q_reg;
  logic [3:0]  slot;
  logic [1:0]  divider;

  // The divider is a Johnson pair that nothing but the clock buffer reads, so
  // the clock tree never sees logic as a sink. divider[1] rises two cycles
  // after the word registers load (slot 3 to slot 0), which gives the words and
  // votes two ck2 cycles of setup and of hold at the word clock.
  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      q_reg   <= '0;
      slot    <= 4'b0001;
      divider <= 2'b00;
    end else begin
      q_reg   <= q;
      slot    <= {slot[2:0], slot[3]};
      divider <= {divider[0], ~divider[1]};
    end
  end

`ifdef SYNTHESIS
  BUFx4_ASAP7_75t_R word_clock_buffer (.A(divider[1]), .Y(wclk));
`else
  assign wclk = divider[1];
`endif

  // symbol and vote decode
  logic [3:0] upper_now, lower_now, edge_now;
  logic       last_upper, last_lower, last_edge, last_valid;
  logic [4:0] run_upper, run_lower;
  logic [3:0] boundary_edge;
  logic [3:0] vote_early, vote_late;

  assign upper_now     = {q_reg[6], q_reg[4], q_reg[2], q_reg[0]};
  assign lower_now     = {q_reg[7], q_reg[5], q_reg[3], q_reg[1]};
  assign edge_now      = q_reg[11:8];

  assign run_upper     = {upper_now, last_upper};
  assign run_lower     = {lower_now, last_lower};
  assign boundary_edge = {edge_now[2:0], last_edge};

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      logic a_plus, a_minus, c_plus, c_minus, outer;
      a_plus  = run_upper[i] & run_lower[i];
      a_minus = ~run_upper[i] & ~run_lower[i];
      c_plus  = run_upper[i+1] & run_lower[i+1];
      c_minus = ~run_upper[i+1] & ~run_lower[i+1];
      outer   = (a_plus & c_minus) | (a_minus & c_plus);
      if (i == 0) outer = outer & last_valid;
      vote_early[i] = outer & (boundary_edge[i] == a_plus);
      vote_late[i]  = outer & (boundary_edge[i] != a_plus);
    end
  end

  // vote pipeline: the votes of one cycle in two pair sums, then a running count
  function automatic logic [3:0] pairs(input logic [3:0] bits);
    return {2'({1'b0, bits[3]} + {1'b0, bits[2]}), 2'({1'b0, bits[1]} + {1'b0, bits[0]})};
  endfunction

  logic [3:0] early_pairs, late_pairs;
  logic [3:0] early_count, late_count, early_sum, late_sum, early_first, late_first;

  assign early_first = 4'(early_pairs[3:2]) + 4'(early_pairs[1:0]);
  assign late_first  = 4'(late_pairs[3:2]) + 4'(late_pairs[1:0]);
  assign early_sum   = early_count + 4'(early_pairs[3:2]) + 4'(early_pairs[1:0]);
  assign late_sum    = late_count + 4'(late_pairs[3:2]) + 4'(late_pairs[1:0]);

  // word assembly
  logic [11:0] upper_part, lower_part, edge_part;
  logic [15:0] upper_word, lower_word, edge_word;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      last_upper    <= 1'b0;
      last_lower    <= 1'b0;
      last_edge     <= 1'b0;
      last_valid    <= 1'b0;
      early_pairs   <= '0;
      late_pairs    <= '0;
      early_count   <= '0;
      late_count    <= '0;
      upper_part    <= '0;
      lower_part    <= '0;
      edge_part     <= '0;
      upper_word    <= '0;
      lower_word    <= '0;
      edge_word     <= '0;
      early_partial <= '0;
      late_partial  <= '0;
      early_last    <= '0;
      late_last     <= '0;
    end else begin
      last_upper <= q_reg[6];
      last_lower <= q_reg[7];
      last_edge  <= q_reg[11];
      last_valid <= 1'b1;
      early_pairs <= pairs(vote_early);
      late_pairs  <= pairs(vote_late);

      // The votes of cycle 0 arrive in slot 1 and restart the count, the last
      // cycle's bits are taken straight from the decode at the word's edge.
      if (slot[1]) begin
        early_count <= early_first;
        late_count  <= late_first;
      end else begin
        early_count <= early_sum;
        late_count  <= late_sum;
      end

      if (slot[0]) begin
        upper_part[3:0] <= upper_now;
        lower_part[3:0] <= lower_now;
        edge_part[3:0]  <= edge_now;
      end
      if (slot[1]) begin
        upper_part[7:4] <= upper_now;
        lower_part[7:4] <= lower_now;
        edge_part[7:4]  <= edge_now;
      end
      if (slot[2]) begin
        upper_part[11:8] <= upper_now;
        lower_part[11:8] <= lower_now;
        edge_part[11:8]  <= edge_now;
      end
      if (slot[3]) begin
        upper_word    <= {upper_now, upper_part};
        lower_word    <= {lower_now, lower_part};
        edge_word     <= {edge_now, edge_part};
        early_partial <= early_sum;
        late_partial  <= late_sum;
        early_last    <= vote_early;
        late_last     <= vote_late;
      end
    end
  end

  // words on the word clock
  logic word_rst_n;

  reset_sync word_reset_i (.clk(wclk), .rstn, .rst_n(word_rst_n));

  always_ff @(posedge wclk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      upper       <= '0;
      lower       <= '0;
      edge_sample <= '0;
    end else begin
      upper       <= upper_word;
      lower       <= lower_word;
      edge_sample <= edge_word;
    end
  end

endmodule
