`timescale 1ps/1ps

// Training sequencer on the word clock. A start pulse runs offset calibration,
// trains vref_code while the far end holds its middle level, acquires phase with
// the loop's search on, aligns the PRBS checker and scans scale, with the loop
// still tracking, for the middle of the error-free range before the lane goes
// to data. The two waits for the far end last until a go pulse, and every other
// step has a time-out with its own sticky flag.
module train_seq #(
  parameter bit RESET_MANUAL = 0,
  // A search from code 19 reaches a rail within 648 words of go, but one that
  // climbs on a late middle level and turns back can take longer, and this
  // time-out ends it. Benches set it shorter to see it fire.
  parameter int VREF_TIMEOUT = 1024
) (
  input  logic        wclk,
  input  logic        rstn,
  input  logic        start,
  input  logic        go,
  input  logic        manual,
  input  logic [1:0]  lock_window,
  input  logic [15:0] upper,
  input  logic [15:0] lower,
  input  logic [5:0]  code,
  input  logic        search_step,
  input  logic        cal_done,
  input  logic [6:0]  abort_flags,
  input  logic        edge_cal_fail,
  input  logic        seeded,
  input  logic [4:0]  word_errors,
  input  logic        word_valid,
  output logic        cal_start,
  output logic        park,
  output logic        zero,
  output logic [5:0]  vref_code,
  output logic [3:0]  scale,
  output logic        search_en,
  output logic        checker_restart,
  output logic [3:0]  state,
  output logic [1:0]  want_pattern,
  output logic        waiting,
  output logic        provisional,
  output logic        locked,
  output logic        in_data,
  output logic [6:0]  flags
);

  // states
  localparam logic [3:0] IDLE      = 4'd0;
  localparam logic [3:0] CAL       = 4'd1;
  localparam logic [3:0] SETTLE    = 4'd2;
  localparam logic [3:0] WAIT_MID  = 4'd3;
  localparam logic [3:0] VREF      = 4'd4;
  localparam logic [3:0] WAIT_PRBS = 4'd5;
  localparam logic [3:0] ACQ       = 4'd6;
  localparam logic [3:0] ALIGN     = 4'd7;
  localparam logic [3:0] SCALE     = 4'd8;
  localparam logic [3:0] DATA      = 4'd9;
  localparam logic [3:0] FAIL      = 4'd15;

  localparam logic [3:0] RESET_STATE = RESET_MANUAL ? DATA : IDLE;

  // flag bits, of which bit 0 (calibration time-out) comes only with abort_flags
  localparam int VREF_TIMEOUT_FLAG  = 1;
  localparam int ACQ_TIMEOUT_FLAG   = 2;
  localparam int ALIGN_TIMEOUT_FLAG = 3;
  localparam int SCALE_TIMEOUT_FLAG = 4;
  localparam int EDGE_CAL_FLAG      = 5;
  localparam int GO_EARLY_FLAG      = 6;

  // wanted far-end pattern, 0 for none
  localparam logic [1:0] PATTERN_MID  = 2'd1;
  localparam logic [1:0] PATTERN_PRBS = 2'd2;

  // step settings in words
  localparam int CAL_SETTLE        = 30;
  localparam int SETTLE_WORDS      = 8;
  localparam int VREF_COUNT_WORDS  = 2;
  localparam int VREF_MARGIN       = 4;
  localparam int VREF_FIRST_WAIT   = 30;
  localparam int VREF_STEP_WAIT    = 12;
  localparam int LOCK_TURN_SHARE   = 4;
  localparam int LOCK_REVERSAL_DIV = 16;
  localparam int LOCK_SPAN         = 6;
  localparam int LOCK_REVERSALS    = 2;
  localparam int ACQ_TIMEOUT       = 4096;
  localparam int ALIGN_WORDS       = 16;
  localparam int ALIGN_TIMEOUT     = 128;
  localparam int SCALE_SETTLE      = 12;
  localparam int SCALE_SEED_WORDS  = 8;
  localparam int SCALE_COUNT_WORDS = 16;
  localparam int SCALE_TIMEOUT     = 1024;

  localparam int VREF_HALF = 16 * VREF_COUNT_WORDS;

  // Code 19 keeps the untrained vref at 0.750 VDDQ, where code 32 of the old
  // 0.70 to 0.80 VDDQ range put it. Acquisition starts at scale 4, below the
  // register default of 9, because at ff_hot the CTLE's +1 level clears the
  // upper threshold at 9 by only about 12 mV and acquisition and alignment
  // time out. The scale scan still runs over all 16 codes.
  localparam logic [5:0] VREF_RESET  = 6'd19;
  localparam logic [3:0] SCALE_RESET = 4'd4;

  // scale scan phases
  localparam logic [1:0] SCAN_SETTLE  = 2'd0;
  localparam logic [1:0] SCAN_MEASURE = 2'd1;
  localparam logic [1:0] SCAN_FINAL   = 2'd2;

  // levels that follow the state
  typedef struct packed {
    logic       park;
    logic       zero;
    logic       search_en;
    logic       waiting;
    logic       provisional;
    logic       in_data;
    logic [1:0] want_pattern;
  } levels_t;

  function automatic levels_t levels_of(input logic [3:0] s);
    levels_t l;
    l = '0;
    case (s)
      CAL: begin
        l.park = 1'b1;
        l.zero = 1'b1;
      end
      SETTLE: l.zero = 1'b1;
      WAIT_MID: begin
        l.zero         = 1'b1;
        l.waiting      = 1'b1;
        l.want_pattern = PATTERN_MID;
      end
      VREF: begin
        l.zero         = 1'b1;
        l.want_pattern = PATTERN_MID;
      end
      WAIT_PRBS: begin
        l.zero         = 1'b1;
        l.waiting      = 1'b1;
        l.want_pattern = PATTERN_PRBS;
      end
      ACQ: begin
        l.search_en    = 1'b1;
        l.want_pattern = PATTERN_PRBS;
      end
      ALIGN: begin
        l.provisional  = 1'b1;
        l.want_pattern = PATTERN_PRBS;
      end
      SCALE: l.want_pattern = PATTERN_PRBS;
      DATA: l.in_data = 1'b1;
      default: ;
    endcase
    return l;
  endfunction

  // ones in both words, added as a tree
  function automatic logic [5:0] ones_of(input logic [15:0] a, input logic [15:0] b);
    logic [1:0] pairs [16];
    logic [2:0] quads [8];
    logic [3:0] octets [4];
    logic [4:0] halves [2];
    for (int k = 0; k < 16; k++) pairs[k] = 2'(a[k]) + 2'(b[k]);
    for (int k = 0; k < 8; k++) quads[k] = 3'(pairs[2*k]) + 3'(pairs[2*k + 1]);
    for (int k = 0; k < 4; k++) octets[k] = 4'(quads[2*k]) + 4'(quads[2*k + 1]);
    for (int k = 0; k < 2; k++) halves[k] = 5'(octets[2*k]) + 5'(octets[2*k + 1]);
    return 6'(halves[0]) + 6'(halves[1]);
  endfunction

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(wclk), .rstn, .rst_n);

  // registers
  logic [3:0]  state_next;
  logic [7:0]  count, count_next;
  logic [11:0] timer, timer_next;
  logic [5:0]  vref_code_next;
  logic [3:0]  scale_next;
  logic [6:0]  flags_next;
  logic        locked_next, cal_start_next, restart_next;

  logic [6:0]  ones, ones_next;
  logic        moved, moved_next, moved_up, moved_up_next;
  logic        reversed, reversed_next, manual_before;

  logic [7:0]  window, window_next;
  logic [7:0]  reversals, reversals_next, turns, turns_next;
  logic        wide, wide_next;
  logic        stepped, stepped_next, stepped_up, stepped_up_next;
  logic        reversed_last, reversed_last_next;
  logic [2:0]  above, above_next, below, below_next;
  logic        spread, spread_next;
  logic [5:0]  last_code;

  logic [4:0]  clean, clean_next;

  logic [1:0]  scan, scan_next;
  logic        seen, seen_next;
  logic [4:0]  compared, compared_next;
  logic [3:0]  run_start, run_start_next, best_start, best_start_next;
  logic [4:0]  run_length, run_length_next, best_length, best_length_next;

  // Lock is judged on consecutive, non-overlapping windows of window_length
  // words, with counters that restart at every window's start. A window locks
  // with at least window_length/16 reversals and at most one turn (a reversal
  // straight after another) in four reversals. At the reset loop threshold a
  // locked loop overshoots by its latency, so it rarely turns, while random
  // votes give every step an independent direction and turn on half their
  // reversals. The step rate is no test: where the interpolator's two data
  // clocks sit apart, their votes cancel and a locked loop steps on as few
  // words as random votes do.
  //
  // A window whose code stays within LOCK_SPAN codes with LOCK_REVERSALS
  // reversals also locks. That holds a loop at rest whatever its turns, as at
  // the cold corners, where the two data clocks' own votes make it turn more.
  //
  // A search step spoils its window. It means words went by without a vote,
  // and random votes next to such a quiet zone can hold the code in a few
  // codes just as a locked loop does.
  logic [8:0]  window_length;
  logic [5:0]  delta;
  logic        step_up, step_down, reversal;
  logic        lock_end, lock_found;

  assign window_length = 9'd32 << lock_window;
  assign delta         = code - last_code;
  assign step_up       = delta == 6'd1;
  assign step_down     = delta == 6'd63;
  assign reversal      = stepped && ((step_up && !stepped_up) || (step_down && stepped_up));

  always_comb begin
    stepped_next       = stepped | step_up | step_down;
    stepped_up_next    = step_up | (stepped_up & ~step_down);
    reversals_next     = reversals + 8'(reversal);
    turns_next         = turns + 8'(reversal & reversed_last);
    reversed_last_next = (step_up | step_down) ? reversal : reversed_last;
    wide_next          = wide | search_step | (delta != 6'd0 && !step_up && !step_down);

    // above = code - min, below = max - code, both unwrapped
    above_next = above;
    below_next = below;
    if (step_up) begin
      above_next = above + 3'd1;
      if (below != 3'd0) below_next = below - 3'd1;
    end else if (step_down) begin
      below_next = below + 3'd1;
      if (above != 3'd0) above_next = above - 3'd1;
    end
    spread_next = spread || 32'(above_next) + 32'(below_next) > LOCK_SPAN - 1;

    window_next = window + 8'd1;
    lock_end    = {1'b0, window} >= window_length - 9'd1;
    lock_found  = lock_end && !wide_next
                  && ((32'(reversals_next) * LOCK_REVERSAL_DIV >= 32'(window_length)
                       && 32'(turns_next) * LOCK_TURN_SHARE <= 32'(reversals_next))
                      || (!spread_next && 32'(reversals_next) >= LOCK_REVERSALS));
  end

  // sequence
  logic [5:0] word_ones;
  logic [6:0] vref_total;
  logic [7:0] vref_wait;
  logic       want_up, want_down;
  logic       scale_good, scale_bad;

  assign word_ones  = ones_of(upper, lower);
  assign vref_total = ones + 7'(word_ones);
  assign vref_wait  = moved ? 8'(VREF_STEP_WAIT) : 8'(VREF_FIRST_WAIT);
  assign want_up    = 32'(vref_total) > VREF_HALF + VREF_MARGIN;
  assign want_down  = 32'(vref_total) < VREF_HALF - VREF_MARGIN;

  always_comb begin
    state_next       = state;
    count_next       = count + 8'd1;
    timer_next       = (timer == '1) ? timer : timer + 12'd1;
    vref_code_next   = vref_code;
    scale_next       = scale;
    flags_next       = flags;
    locked_next      = locked;
    cal_start_next   = 1'b0;
    restart_next     = 1'b0;
    ones_next        = ones;
    moved_next       = moved;
    reversed_next    = reversed;
    moved_up_next    = moved_up;
    clean_next       = clean;
    scan_next        = scan;
    seen_next        = seen;
    compared_next    = compared;
    run_start_next   = run_start;
    run_length_next  = run_length;
    best_start_next  = best_start;
    best_length_next = best_length;
    scale_good       = 1'b0;
    scale_bad        = 1'b0;

    // Leaving manual mode drops the register values, so the lane must not
    // stay in data on the untrained ones.
    if (manual) begin
      state_next  = DATA;
      locked_next = 1'b0;
    end else if (start) begin
      state_next     = CAL;
      count_next     = '0;
      flags_next     = '0;
      locked_next    = 1'b0;
      vref_code_next = VREF_RESET;
      scale_next     = SCALE_RESET;
      timer_next     = '0;
    end else if (abort_flags != '0) begin
      // The host's watchdog lost the word clock in this step and has shown
      // these time-out flags since, so the step ends here with them.
      flags_next  = flags | abort_flags;
      state_next  = FAIL;
      locked_next = 1'b0;
    end else if (manual_before) begin
      state_next  = IDLE;
    end else begin
      // a go outside the two waits is dropped, and the host is told
      if (go && state != WAIT_MID && state != WAIT_PRBS) flags_next[GO_EARLY_FLAG] = 1'b1;

      case (state)
        // Park and zero move the CTLE output and both thresholds, which
        // settle with the references' time constant, so calibration starts
        // CAL_SETTLE words later. offset_cal clears done on the word after
        // cal_start, so that word still shows the last calibration.
        CAL: begin
          if (32'(timer) == CAL_SETTLE - 1) cal_start_next = 1'b1;
          if (32'(timer) > CAL_SETTLE && cal_done) begin
            state_next = SETTLE;
            count_next = '0;
            // without both edge slicers the loop cannot lock on real votes
            if (edge_cal_fail) begin
              flags_next[EDGE_CAL_FLAG] = 1'b1;
              state_next = FAIL;
            end
          end
        end

        SETTLE: begin
          if (32'(count) >= SETTLE_WORDS - 1) state_next = WAIT_MID;
        end

        WAIT_MID: begin
          if (go) begin
            state_next = VREF;
            count_next = '0;
            timer_next = '0;
            ones_next  = '0;
            moved_next = 1'b0;
            reversed_next = 1'b0;
          end
        end

        VREF: begin
          if (32'(timer) >= VREF_TIMEOUT - 1) begin
            flags_next[VREF_TIMEOUT_FLAG] = 1'b1;
            state_next = FAIL;
          end else if (count >= vref_wait) begin
            ones_next = vref_total;
            if (count == vref_wait + 8'(VREF_COUNT_WORDS - 1)) begin
              count_next = '0;
              ones_next  = '0;
              // The first reversal may only mean that the middle level arrived
              // after the far end idled high, so the search stops on the second.
              if ((!want_up && !want_down) || (moved && moved_up != want_up && reversed)) begin
                state_next = WAIT_PRBS;
              end else if ((want_up && vref_code == 6'd63) || (want_down && vref_code == 6'd0)) begin
                flags_next[VREF_TIMEOUT_FLAG] = 1'b1;
                state_next = FAIL;
              end else begin
                vref_code_next = want_up ? vref_code + 6'd1 : vref_code - 6'd1;
                moved_next     = 1'b1;
                moved_up_next  = want_up;
                if (moved && moved_up != want_up) reversed_next = 1'b1;
              end
            end
          end
        end

        WAIT_PRBS: begin
          if (go) begin
            state_next = ACQ;
            timer_next = '0;
          end
        end

        // The time-out runs from go through every return from ALIGN and also
        // ends an alignment in progress, so acquisition never runs past 4096
        // words.
        ACQ: begin
          if (32'(timer) >= ACQ_TIMEOUT - 1) begin
            flags_next[ACQ_TIMEOUT_FLAG] = 1'b1;
            state_next = FAIL;
          end else if (lock_found) begin
            state_next   = ALIGN;
            count_next   = '0;
            clean_next   = '0;
            restart_next = 1'b1;
          end
        end

        // The word after checker_restart still shows the old checker, but the
        // unseeded word behind it always clears the run, so it needs no skip.
        ALIGN: begin
          if (seeded && word_valid && word_errors == '0) clean_next = clean + 5'd1;
          else                                            clean_next = '0;
          if (32'(timer) >= ACQ_TIMEOUT - 1) begin
            flags_next[ACQ_TIMEOUT_FLAG] = 1'b1;
            state_next = FAIL;
          end else if (32'(clean_next) >= ALIGN_WORDS) begin
            state_next       = SCALE;
            locked_next      = 1'b1;
            count_next       = '0;
            timer_next       = '0;
            scale_next       = '0;
            scan_next        = SCAN_SETTLE;
            run_length_next  = '0;
            best_length_next = '0;
          end else if (32'(count) >= ALIGN_TIMEOUT - 1) begin
            flags_next[ALIGN_TIMEOUT_FLAG] = 1'b1;
            state_next = ACQ;
          end
        end

        // The loop stays live here, because a held loop under low-frequency
        // jitter sees errors at every scale code.
        SCALE: begin
          if (32'(timer) >= SCALE_TIMEOUT - 1) begin
            flags_next[SCALE_TIMEOUT_FLAG] = 1'b1;
            state_next = FAIL;
          end else begin
            case (scan)
              SCAN_SETTLE: begin
                if (32'(count) >= SCALE_SETTLE - 1) begin
                  restart_next  = 1'b1;
                  scan_next     = SCAN_MEASURE;
                  count_next    = '0;
                  seen_next     = 1'b0;
                  compared_next = '0;
                end
              end

              // The word after checker_restart still shows the old checker and
              // is skipped. The checker's own first word after the restart is
              // seen one word later, which gives it SCALE_SEED_WORDS words to seed.
              SCAN_MEASURE: begin
                if (count != 8'd0) begin
                  if (seeded) begin
                    seen_next = 1'b1;
                    if (word_valid) begin
                      if (word_errors != '0)                            scale_bad = 1'b1;
                      else if (32'(compared) >= SCALE_COUNT_WORDS - 1) scale_good = 1'b1;
                      else                                              compared_next = compared + 5'd1;
                    end
                  end else if (seen || 32'(count) > SCALE_SEED_WORDS) begin
                    scale_bad = 1'b1;
                  end
                end
              end

              default: begin
                if (32'(count) >= SCALE_SETTLE - 1) begin
                  state_next   = DATA;
                  restart_next = 1'b1;
                end
              end
            endcase

            // longest error-free run, the first one on a tie
            if (scale_good || scale_bad) begin
              count_next = '0;
              if (scale_good) begin
                run_length_next = run_length + 5'd1;
                if (run_length == '0) run_start_next = scale;
              end else begin
                run_length_next = '0;
              end
              if (run_length_next > best_length) begin
                best_length_next = run_length_next;
                best_start_next  = run_start_next;
              end

              if (scale != 4'd15) begin
                scale_next = scale + 4'd1;
                scan_next  = SCAN_SETTLE;
              end else if (best_length_next == '0) begin
                flags_next[SCALE_TIMEOUT_FLAG] = 1'b1;
                state_next = FAIL;
              end else begin
                scale_next = best_start_next + 4'((best_length_next - 5'd1) >> 1);
                scan_next  = SCAN_FINAL;
              end
            end
          end
        end

        default: ;
      endcase

      if (state_next == FAIL) locked_next = 1'b0;
    end
  end

  levels_t levels;

  assign park         = levels.park;
  assign zero         = levels.zero;
  assign search_en    = levels.search_en;
  assign waiting      = levels.waiting;
  assign provisional  = levels.provisional;
  assign in_data      = levels.in_data;
  assign want_pattern = levels.want_pattern;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= RESET_STATE;
      levels          <= levels_of(RESET_STATE);
      count           <= '0;
      timer           <= '0;
      vref_code       <= VREF_RESET;
      scale           <= SCALE_RESET;
      flags           <= '0;
      locked          <= 1'b0;
      cal_start       <= 1'b0;
      checker_restart <= 1'b0;
      ones            <= '0;
      moved           <= 1'b0;
      moved_up        <= 1'b0;
      reversed        <= 1'b0;
      manual_before   <= RESET_MANUAL;
      clean           <= '0;
      scan            <= SCAN_SETTLE;
      seen            <= 1'b0;
      compared        <= '0;
      run_start       <= '0;
      run_length      <= '0;
      best_start      <= '0;
      best_length     <= '0;
    end else begin
      state           <= state_next;
      levels          <= levels_of(state_next);
      count           <= count_next;
      timer           <= timer_next;
      vref_code       <= vref_code_next;
      scale           <= scale_next;
      flags           <= flags_next;
      locked          <= locked_next;
      cal_start       <= cal_start_next;
      checker_restart <= restart_next;
      ones            <= ones_next;
      moved           <= moved_next;
      moved_up        <= moved_up_next;
      reversed        <= reversed_next;
      manual_before   <= manual;
      clean           <= clean_next;
      scan            <= scan_next;
      seen            <= seen_next;
      compared        <= compared_next;
      run_start       <= run_start_next;
      run_length      <= run_length_next;
      best_start      <= best_start_next;
      best_length     <= best_length_next;
    end
  end

  // lock detector, cleared outside ACQ so that every entry starts a window
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      last_code     <= '0;
      window        <= '0;
      reversals     <= '0;
      turns         <= '0;
      wide          <= 1'b0;
      stepped       <= 1'b0;
      stepped_up    <= 1'b0;
      reversed_last <= 1'b0;
      above         <= '0;
      below         <= '0;
      spread        <= 1'b0;
    end else begin
      last_code <= code;
      if (state != ACQ || state_next != ACQ || lock_end) begin
        window        <= '0;
        reversals     <= '0;
        turns         <= '0;
        wide          <= 1'b0;
        stepped       <= 1'b0;
        stepped_up    <= 1'b0;
        reversed_last <= 1'b0;
        above         <= '0;
        below         <= '0;
        spread        <= 1'b0;
      end else begin
        window        <= window_next;
        reversals     <= reversals_next;
        turns         <= turns_next;
        wide          <= wide_next;
        stepped       <= stepped_next;
        stepped_up    <= stepped_up_next;
        reversed_last <= reversed_last_next;
        above         <= above_next;
        below         <= below_next;
        spread        <= spread_next;
      end
    end
  end

endmodule
