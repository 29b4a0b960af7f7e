`timescale 1ps/1ps

// Gathers four ck2 cycles of demux output (16 symbols) into one word and
// divides ck2 by four to make the word clock. Early/late votes come from
// outer-level transitions only (+1 to -1 or -1 to +1). The 16 boundaries of a
// word are those that end at each of its symbols, so the first one is the
// boundary between the last symbol of the previous word and symbol 0.
module deser (
  input  logic        ck2,
  input  logic        rstn,
  input  logic [11:0] q,
  output logic        wclk,
  output logic [15:0] upper,
  output logic [15:0] lower,
  output logic [15:0] edge_sample,
  output logic [4:0]  early,
  output logic [4:0]  late
);

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(ck2), .rstn, .rst_n);

  // capture and cycle count
  logic [11:0] q_reg;
  logic [1:0]  cycle;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      q_reg <= '0;
      cycle <= 2'd0;
    end else begin
      q_reg <= q;
      cycle <= cycle + 2'd1;
    end
  end

  // The word updates as cycle wraps 3 -> 0 and wclk rises two ck2 cycles
  // later, so the word has two ck2 cycles of setup and of hold at wclk.
  assign wclk = cycle[1];

  // symbol and vote decode
  logic [3:0] upper_now, lower_now, edge_now;
  logic       last_upper, last_lower, last_edge, last_valid;
  logic [4:0] run_upper, run_lower;
  logic [3:0] boundary_edge;
  logic [3:0] vote_early, vote_late;
  logic [2:0] early_inc, late_inc;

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

  assign early_inc = 3'(vote_early[0]) + 3'(vote_early[1]) + 3'(vote_early[2]) + 3'(vote_early[3]);
  assign late_inc  = 3'(vote_late[0]) + 3'(vote_late[1]) + 3'(vote_late[2]) + 3'(vote_late[3]);

  // word assembly
  logic [11:0] upper_part, lower_part, edge_part;
  logic [4:0]  early_count, late_count;

  always_ff @(posedge ck2 or negedge rst_n) begin
    if (!rst_n) begin
      last_upper  <= 1'b0;
      last_lower  <= 1'b0;
      last_edge   <= 1'b0;
      last_valid  <= 1'b0;
      upper_part  <= '0;
      lower_part  <= '0;
      edge_part   <= '0;
      early_count <= '0;
      late_count  <= '0;
      upper       <= '0;
      lower       <= '0;
      edge_sample <= '0;
      early       <= '0;
      late        <= '0;
    end else begin
      last_upper <= q_reg[6];
      last_lower <= q_reg[7];
      last_edge  <= q_reg[11];
      last_valid <= 1'b1;

      case (cycle)
        2'd0: begin
          upper_part[3:0] <= upper_now;
          lower_part[3:0] <= lower_now;
          edge_part[3:0]  <= edge_now;
        end
        2'd1: begin
          upper_part[7:4] <= upper_now;
          lower_part[7:4] <= lower_now;
          edge_part[7:4]  <= edge_now;
        end
        2'd2: begin
          upper_part[11:8] <= upper_now;
          lower_part[11:8] <= lower_now;
          edge_part[11:8]  <= edge_now;
        end
        default: begin
          upper       <= {upper_now, upper_part};
          lower       <= {lower_now, lower_part};
          edge_sample <= {edge_now, edge_part};
          early       <= early_count + 5'(early_inc);
          late        <= late_count + 5'(late_inc);
        end
      endcase

      if (cycle == 2'd0) begin
        early_count <= 5'(early_inc);
        late_count  <= 5'(late_inc);
      end else begin
        early_count <= early_count + 5'(early_inc);
        late_count  <= late_count + 5'(late_inc);
      end
    end
  end

endmodule
