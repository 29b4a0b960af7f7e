`timescale 1ps/1ps

module train_seq_tb;

  localparam logic [3:0] IDLE = 4'd0, CAL = 4'd1, SETTLE = 4'd2, WAIT_MID = 4'd3, VREF = 4'd4;
  localparam logic [3:0] WAIT_PRBS = 4'd5, ACQ = 4'd6, ALIGN = 4'd7, SCALE = 4'd8, DATA = 4'd9;
  localparam logic [3:0] FAIL = 4'd15;

  localparam int SHORT_VREF_TIMEOUT = 200;
  localparam int CAL_SETTLE = 30;
  localparam logic [5:0] VREF_RESET = 6'd19;
  localparam logic [3:0] SCALE_RESET = 4'd4;

  logic        wclk = 1'b0;
  logic        clock_on = 1'b0;
  logic        rstn = 1'b1;
  logic        start = 1'b0, go = 1'b0, manual = 1'b0;
  logic [1:0]  lock_window = 2'd0;
  logic [15:0] upper = '0, lower = '0;
  logic [5:0]  code = '0;
  logic        search_step = 1'b0;
  logic        cal_done = 1'b0, edge_cal_fail = 1'b0;
  logic [6:0]  abort_flags = '0;
  logic        seeded = 1'b0;
  logic [4:0]  word_errors = '0;
  logic        word_valid = 1'b0;

  logic        cal_start, park, zero;
  logic [5:0]  vref_code;
  logic [3:0]  scale;
  logic        search_en, checker_restart;
  logic [3:0]  state;
  logic [1:0]  want_pattern;
  logic        waiting, provisional, locked, in_data;
  logic [6:0]  flags;

  train_seq dut (.*);

  // same inputs, shorter vref time-out
  logic [3:0] short_state;
  logic [6:0] short_flags;

  train_seq #(.VREF_TIMEOUT(SHORT_VREF_TIMEOUT)) short_i (
    .wclk, .rstn, .start, .go, .manual, .lock_window, .upper, .lower, .code, .search_step,
    .cal_done, .abort_flags, .edge_cal_fail, .seeded, .word_errors, .word_valid,
    .cal_start(), .park(), .zero(), .vref_code(), .scale(), .search_en(),
    .checker_restart(), .state(short_state), .want_pattern(), .waiting(), .provisional(),
    .locked(), .in_data(), .flags(short_flags)
  );

  // Same inputs, out of reset in DATA. Its manual input resets high, as the
  // CTRL register does when RESET_MANUAL is set.
  logic [3:0] manual_state;
  logic       manual_in_data, manual_search_en, manual_park, manual_zero;
  logic       reset_manual_level = 1'b1;

  train_seq #(.RESET_MANUAL(1)) manual_i (
    .wclk, .rstn, .start(1'b0), .go(1'b0), .manual(reset_manual_level), .lock_window, .upper, .lower, .code,
    .search_step, .cal_done, .abort_flags, .edge_cal_fail, .seeded, .word_errors, .word_valid,
    .cal_start(), .park(manual_park), .zero(manual_zero), .vref_code(), .scale(),
    .search_en(manual_search_en), .checker_restart(), .state(manual_state), .want_pattern(),
    .waiting(), .provisional(), .locked(), .in_data(manual_in_data), .flags()
  );

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  always #1000 if (clock_on) wclk = ~wclk;

  // word log: edges, state entries, vref and scale steps, restarts
  int        word = 0;
  int        entered [16];
  int        align_entries = 0;
  logic [3:0] order [$];
  int        vref_steps [$];
  int        scale_steps [$];
  int        restarts [$];
  logic [3:0] last_state = IDLE;
  logic [5:0] last_vref = VREF_RESET;
  logic [3:0] last_scale = SCALE_RESET;
  logic [6:0] last_flags = '0;
  int         flag_rise [7];
  logic [5:0] last_code = '0;
  int         cal_start_due = -1;

  always @(posedge wclk) begin
    logic start_taken;
    word++;
    start_taken = start && !manual;
    #1;
    if (start_taken) cal_start_due = word + CAL_SETTLE;
    if (state != last_state) begin
      entered[state] = word;
      order.push_back(state);
      if (state == ALIGN) align_entries++;
    end
    if (vref_code != last_vref) begin
      vref_steps.push_back(word);
      vref_trace.push_back(vref_code);
    end
    if (scale != last_scale) scale_steps.push_back(word);
    if (checker_restart) restarts.push_back(word);
    for (int b = 0; b < 7; b++)
      if (flags[b] && !last_flags[b]) flag_rise[b] = word;

    // levels that follow the state
    check(state <= DATA || state == FAIL,
          $sformatf("state code %0d", state));
    check(park == (state == CAL), $sformatf("park %b in state %0d", park, state));
    check(zero == (state >= CAL && state <= WAIT_PRBS), $sformatf("zero %b in state %0d", zero, state));
    check(search_en == (state == ACQ), $sformatf("search_en %b in state %0d", search_en, state));
    check(waiting == (state == WAIT_MID || state == WAIT_PRBS), $sformatf("waiting %b in state %0d", waiting, state));
    check(provisional == (state == ALIGN), $sformatf("provisional %b in state %0d", provisional, state));
    check(in_data == (state == DATA), $sformatf("in_data %b in state %0d", in_data, state));
    check(want_pattern == ((state == WAIT_MID || state == VREF) ? 2'd1 :
                           (state >= WAIT_PRBS && state <= SCALE) ? 2'd2 : 2'd0),
          $sformatf("want_pattern %0d in state %0d", want_pattern, state));
    check(cal_start == (state == CAL && word == cal_start_due), "cal_start in CAL only, CAL_SETTLE words after start");
    check(!checker_restart || (state >= ALIGN && state <= DATA), "checker_restart outside ALIGN, SCALE and DATA");
    check(!locked || (state == SCALE || state == DATA), $sformatf("locked in state %0d", state));
    if (!start_taken)
      check((last_flags & ~flags) == '0, "flags fell without start");
    if (search_step)
      check(code == 6'(last_code + 1), "search_step stand-in on a word the code stepped up");

    last_state = state;
    last_vref = vref_code;
    last_scale = scale;
    last_flags = flags;
    last_code = code;
  end

  always @(negedge rstn) begin
    cal_start_due = -1;
    last_state = IDLE;
    last_vref = VREF_RESET;
    last_scale = SCALE_RESET;
    last_flags = '0;
  end

  task automatic clear_log;
    order.delete();
    vref_steps.delete();
    scale_steps.delete();
    restarts.delete();
    align_entries = 0;
    for (int s = 0; s < 16; s++) entered[s] = -1;
    for (int b = 0; b < 7; b++) flag_rise[b] = -1;
  endtask

  // Calibration stand-in: done cal_words after cal_start, or never, as when
  // the word clock stops and only the host's watchdog can end the step.
  localparam int CAL_FINISHES = 0, CAL_STALLS = 1;

  int cal_mode = CAL_FINISHES;
  int cal_words = 10;
  int cal_left = 0;
  logic edge_fail_at_done = 1'b0;

  always @(posedge wclk) begin
    if (cal_start) begin
      cal_done <= 1'b0;
      edge_cal_fail <= 1'b0;
      cal_left = cal_words;
    end else if (cal_left > 0) begin
      if (cal_left == 1 && cal_mode == CAL_FINISHES) begin
        cal_done <= 1'b1;
        edge_cal_fail <= edge_fail_at_done;
      end
      cal_left--;
    end
  end

  // Slicer stand-in for vref training. Below pad_low every decision is a one,
  // above pad_high every decision is a zero, and in between half are ones.
  // While the vref node settles the stand-in sends the opposite, so a settling
  // word that gets counted pulls the decision the wrong way. DATA_LATE sends
  // all ones for the first late_words words of VREF, as a far end still idling
  // at its top level does, and then follows the pads.
  localparam int DATA_PAD = 0, DATA_CONSTANT = 1, DATA_LATE = 2;

  int data_mode = DATA_CONSTANT;
  int pad_low = 32, pad_high = 32;
  int constant_ones = 16;
  int late_words = 0;
  int settle_words = 0, settle_wait = 30;
  int vref_words = 0;
  logic [3:0] data_state = IDLE;
  logic [5:0] data_vref = VREF_RESET;

  function automatic int ones_for(input int v);
    if (data_mode == DATA_CONSTANT) return constant_ones;
    if (data_mode == DATA_LATE && vref_words < late_words) return 32;
    if (v < pad_low) return 32;
    if (v > pad_high) return 0;
    return 16;
  endfunction

  always @(negedge wclk) begin
    int n;
    vref_words++;
    if (state == VREF && data_state != VREF) begin
      settle_words = 0;
      settle_wait = 30;
      vref_words = 0;
    end else if (vref_code != data_vref) begin
      settle_words = 0;
      settle_wait = 12;
    end else begin
      settle_words++;
    end
    data_state = state;
    data_vref = vref_code;
    n = ones_for(vref_code);
    if (settle_words < settle_wait) n = 32 - n;
    lower = (n >= 16) ? 16'hffff : 16'((1 << n) - 1);
    upper = (n > 16) ? 16'((1 << (n - 16)) - 1) : 16'h0000;
  end

  // phase loop stand-in
  // The locked loop at the default threshold runs up and down over about
  // four codes, which CODE_CYCLE copies with runs of three steps. CODE_RUNS
  // plays code_runs as runs of steps with alternating directions.
  localparam int CODE_HOLD = 0, CODE_DITHER = 1, CODE_WALK = 2, CODE_TRIANGLE = 3, CODE_SQUARE = 4;
  localparam int CODE_CYCLE = 5, CODE_RUNS = 6;

  int code_mode = CODE_HOLD;
  int code_base = 20, code_period = 4, code_span = 6, code_slow = 1;
  int code_phase = 0;
  int code_runs [$];
  int runs_position = 0, runs_index = 0, runs_left = 0, runs_direction = 1;
  int search_at [$];
  int search_lift = 0;

  always @(negedge wclk) begin
    int p;
    logic [5:0] shaped;
    code_phase++;
    search_step = 1'b0;
    foreach (search_at[i])
      if (search_at[i] == word + 1) search_step = 1'b1;
    case (code_mode)
      CODE_DITHER: shaped = 6'(code_base + code_phase % 2);
      CODE_WALK:   shaped = 6'(code_base + code_phase / code_period);
      CODE_SQUARE: shaped = 6'(code_base + ((code_phase % code_period < code_period / 2) ? 0 : 1));
      CODE_TRIANGLE: begin
        p = code_phase % (2 * (code_span - 1));
        shaped = 6'(code_base + ((p < code_span) ? p : 2 * (code_span - 1) - p));
      end
      CODE_CYCLE: begin
        p = (code_phase / code_slow) % 6;
        shaped = 6'(code_base + ((p < 4) ? p : 6 - p));
      end
      CODE_RUNS: begin
        if (runs_left == 0) begin
          runs_index = (runs_index + 1) % code_runs.size();
          runs_left = code_runs[runs_index];
          runs_direction = -runs_direction;
        end
        runs_position += runs_direction;
        runs_left--;
        shaped = 6'(code_base + runs_position);
      end
      default: shaped = 6'(code_base);
    endcase
    // a search step moves the code one up from where it is, as in phase_loop
    if (search_step) search_lift = int'(6'(code + 6'd1 - shaped));
    code = 6'(shaped + search_lift);
  end

  // Checker stand-in, registered like prbs_check. In SCALE the kind follows
  // the scale code of the word, elsewhere align_kind.
  localparam int CHECK_GOOD = 0, CHECK_NO_SEED = 1, CHECK_BURST = 2, CHECK_ONE_ERROR = 3, CHECK_NO_VALID = 4;
  localparam int CHECK_DROP = 5;

  int align_kind = CHECK_GOOD;
  int scale_kind [16];
  int seed_word [16];
  int align_seed_word = 2;
  int seed_left = 0;
  int compared = 0;
  int bad_words = 0;

  always @(posedge wclk) begin
    int kind;
    kind = (state == SCALE) ? scale_kind[scale] : align_kind;
    if (checker_restart) begin
      seeded <= 1'b0;
      word_valid <= 1'b0;
      word_errors <= '0;
      seed_left = (state == SCALE) ? seed_word[scale] : align_seed_word;
      compared = 0;
      bad_words = 0;
    end else if (!seeded) begin
      word_valid <= 1'b0;
      word_errors <= '0;
      if (kind != CHECK_NO_SEED) begin
        if (seed_left <= 1) seeded <= 1'b1;
        else                seed_left--;
      end
    end else begin
      case (kind)
        CHECK_NO_VALID: begin
          word_valid <= 1'b0;
          word_errors <= '0;
        end
        CHECK_BURST: begin
          word_valid <= 1'b1;
          word_errors <= 5'd3;
          bad_words++;
          if (bad_words >= 2) seeded <= 1'b0;
        end
        CHECK_ONE_ERROR: begin
          compared++;
          word_valid <= 1'b1;
          word_errors <= (compared == 10) ? 5'd1 : 5'd0;
        end
        CHECK_DROP: begin
          compared++;
          word_errors <= '0;
          if (compared == 10) begin
            seeded <= 1'b0;
            word_valid <= 1'b0;
            seed_left = 1;
          end else begin
            word_valid <= 1'b1;
          end
        end
        default: begin
          word_valid <= 1'b1;
          word_errors <= '0;
        end
      endcase
    end
  end

  // helpers
  int start_word, go_word;

  task automatic tick(input int n);
    repeat (n) @(posedge wclk);
    #10;
  endtask

  task automatic pulse_start;
    start = 1'b1;
    tick(1);
    start_word = word;
    start = 1'b0;
  endtask

  task automatic pulse_go;
    go = 1'b1;
    tick(1);
    go_word = word;
    go = 1'b0;
  endtask

  task automatic wait_state(input logic [3:0] s, input int limit);
    for (int k = 0; k < limit && state != s; k++) tick(1);
    check(state == s, $sformatf("state %0d reached within %0d words (now %0d)", s, limit, state));
  endtask

  task automatic set_scale_kinds(input int first, input int last);
    for (int c = 0; c < 16; c++) begin
      scale_kind[c] = (c >= first && c <= last) ? CHECK_GOOD : ((c % 2 == 0) ? CHECK_NO_SEED : CHECK_BURST);
      seed_word[c] = 2;
    end
  endtask

  // calibration, settle and a one-decision vref step, left in WAIT_PRBS
  task automatic train_to_prbs_wait;
    search_lift = 0;
    cal_mode = CAL_FINISHES;
    cal_words = 10;
    data_mode = DATA_CONSTANT;
    constant_ones = 16;
    pulse_start();
    wait_state(WAIT_MID, 100);
    pulse_go();
    wait_state(WAIT_PRBS, 40);
  endtask

  task automatic train_to_scale;
    code_mode = CODE_CYCLE;
    code_base = 20;
    align_kind = CHECK_GOOD;
    lock_window = 2'd0;
    train_to_prbs_wait();
    pulse_go();
    wait_state(SCALE, 200);
  endtask

  function automatic string order_text;
    string text;
    text = "";
    foreach (order[i]) text = {text, $sformatf(" %0d", order[i])};
    return text;
  endfunction

  int n;
  int align_first, align_clean_words, align_error_words;

  logic [3:0] early_states [8] = '{IDLE, CAL, SETTLE, VREF, ACQ, ALIGN, SCALE, DATA};
  logic [3:0] early_state;
  int         early_go_word;
  int         reference [16];
  string      reference_order;
  logic [5:0] reference_vref;
  logic [3:0] reference_scale;
  logic [5:0] vref_trace [$];

  initial begin
    for (int c = 0; c < 16; c++) begin
      scale_kind[c] = CHECK_GOOD;
      seed_word[c] = 2;
    end
    clear_log();

    // Reset with the word clock stopped. rstn starts high so that the flops
    // see a falling edge in every simulator.
    #100;
    rstn = 1'b0;
    #400;
    check((^{cal_start, park, zero, vref_code, scale, search_en, checker_restart, state,
              want_pattern, waiting, provisional, locked, in_data, flags}) !== 1'bx,
          "no unknown output in reset before the first clock edge");
    check(state == IDLE && !park && !zero && vref_code == VREF_RESET && scale == SCALE_RESET &&
          !search_en && !checker_restart && !cal_start && want_pattern == 2'd0 && !waiting &&
          !provisional && !locked && !in_data && flags == '0, "reset values");
    check(manual_state == DATA && manual_in_data && !manual_search_en && !manual_park && !manual_zero,
          "RESET_MANUAL = 1 resets into DATA");
    check(short_state == IDLE, "second instance resets into IDLE");
    rstn = 1'b1;
    clock_on = 1'b1;

    // idle ignores go
    tick(10);
    pulse_go();
    tick(40);
    check(state == IDLE, "IDLE ignores go");
    check(flags == 7'b1000000 && flag_rise[6] == go_word, "a go in IDLE sets GO_EARLY");
    check(manual_state == DATA, "RESET_MANUAL instance stays in DATA");

    // the RESET_MANUAL instance leaves DATA when manual falls
    reset_manual_level = 1'b0;
    tick(1);
    check(manual_state == IDLE && !manual_in_data, "RESET_MANUAL instance goes to IDLE when manual falls");
    tick(10);
    check(manual_state == IDLE, "RESET_MANUAL instance stays in IDLE");

    // whole training, every step succeeds
    clear_log();
    cal_done = 1'b1;
    cal_words = 20;
    data_mode = DATA_PAD;
    pad_low = 27;
    pad_high = 27;
    code_mode = CODE_CYCLE;
    code_base = 20;
    align_kind = CHECK_GOOD;
    set_scale_kinds(5, 11);
    pulse_start();
    check(!cal_start && park && zero && state == CAL, "start enters CAL with park and zero, cal_start low");
    n = 0;
    for (int k = 1; k < CAL_SETTLE; k++) begin
      tick(1);
      if (state != CAL || cal_start || !park || !zero) n++;
    end
    check(n == 0, "CAL waits for the references with a stale cal_done and no cal_start");
    tick(1);
    check(cal_start && state == CAL && word == start_word + CAL_SETTLE, "cal_start CAL_SETTLE words after start");
    tick(1);
    check(!cal_start && state == CAL, "cal_start lasts one word and the stale cal_done is skipped");
    pulse_go();
    wait_state(SETTLE, 100);
    tick(2);
    pulse_go();
    wait_state(WAIT_MID, 100);
    check(entered[SETTLE] == start_word + CAL_SETTLE + cal_words + 2,
          $sformatf("CAL ends two words after cal_done rises (%0d words)", entered[SETTLE] - start_word));
    check(entered[WAIT_MID] - entered[SETTLE] == 8, "SETTLE lasts 8 words");
    tick(5000);
    check(state == WAIT_MID, "WAIT_MID holds for 5000 words without go");
    pulse_go();
    check(state == VREF && entered[VREF] == go_word, "go enters VREF");
    n = go_word;
    tick(40);
    pulse_go();
    go_word = n;
    wait_state(WAIT_PRBS, 400);
    check(vref_code == 6'd27, $sformatf("vref trained to the pad at 27 (%0d)", vref_code));
    check(vref_steps.size() == 8, $sformatf("8 vref steps from 19 to 27 (%0d)", vref_steps.size()));
    if (vref_steps.size() > 0)
      check(vref_steps[0] == go_word + 32, $sformatf("first vref step 32 words after go (%0d)", vref_steps[0] - go_word));
    for (int i = 1; i < vref_steps.size(); i++)
      check(vref_steps[i] - vref_steps[i-1] == 14, $sformatf("vref step %0d comes 14 words after the last (%0d)",
                                                          i, vref_steps[i] - vref_steps[i-1]));
    check(entered[WAIT_PRBS] == go_word + 32 + 8 * 14, "vref ends 14 words after the last step");
    tick(5000);
    check(state == WAIT_PRBS, "WAIT_PRBS holds for 5000 words without go");
    pulse_go();
    check(state == ACQ && search_en && !zero, "go enters ACQ with search on and zero off");
    n = go_word;
    tick(10);
    pulse_go();
    go_word = n;
    wait_state(DATA, 1000);
    check(entered[ALIGN] == go_word + 32, $sformatf("lock after one 32-word window (%0d)", entered[ALIGN] - go_word));
    check(order_text() == " 1 2 3 4 5 6 7 8 9",
          $sformatf("state order%s", order_text()));
    check(scale == 4'd8, $sformatf("scale 8 from the run 5 to 11 (%0d)", scale));
    check(locked && in_data && !search_en && flags == 7'b1000000,
          $sformatf("DATA locked, GO_EARLY the only flag (flags %b)", flags));
    check(scale_steps.size() == 17, $sformatf("16 scale codes and the pick (%0d)", scale_steps.size()));
    check(restarts.size() == 18, $sformatf("18 checker restarts (%0d)", restarts.size()));
    if (restarts.size() == 18 && scale_steps.size() == 17) begin
      check(restarts[0] == entered[ALIGN], "checker restart on the first word of ALIGN");
      for (int i = 0; i < 17; i++)
        check(restarts[i+1] - scale_steps[i] == 12, $sformatf("restart 12 words after scale step %0d (%0d)",
                                                            i, restarts[i+1] - scale_steps[i]));
      check(restarts[17] == entered[DATA], "last restart on entering DATA");
    end
    tick(300);
    check(state == DATA && vref_code == 6'd27 && scale == 4'd8, "DATA holds with the trained values");

    // vref down, and the second reversal keeps the code just reached
    pad_low = 12;
    pad_high = 12;
    pulse_start();
    check(vref_code == VREF_RESET && scale == SCALE_RESET, "start reloads vref_code 19 and scale 4");
    wait_state(WAIT_MID, 100);
    clear_log();
    pulse_go();
    wait_state(WAIT_PRBS, 400);
    check(vref_code == 6'd12 && vref_steps.size() == 7, $sformatf("mostly zeros lower vref to 12 (%0d)", vref_code));

    pad_low = 28;
    pad_high = 27;
    pulse_start();
    wait_state(WAIT_MID, 100);
    clear_log();
    pulse_go();
    wait_state(WAIT_PRBS, 400);
    check(vref_code == 6'd27 && vref_steps.size() == 10 && flags == '0,
          $sformatf("second reversal stops at 27 after 10 steps (%0d, %0d steps)", vref_code, vref_steps.size()));
    check(entered[WAIT_PRBS] == go_word + 32 + 10 * 14,
          $sformatf("approach from below ends %0d words after go", entered[WAIT_PRBS] - go_word));

    pad_low = 12;
    pad_high = 11;
    pulse_start();
    wait_state(WAIT_MID, 100);
    clear_log();
    pulse_go();
    wait_state(WAIT_PRBS, 400);
    check(vref_code == 6'd12 && vref_steps.size() == 9 && flags == '0 &&
          entered[WAIT_PRBS] == go_word + 32 + 9 * 14,
          $sformatf("approach from above stops at 12 after 9 steps (%0d, %0d steps)", vref_code, vref_steps.size()));

    // The far end idles at its top level for 110 words, which drives vref up
    // to 25, and then holds its middle level with the split between 21 and 22.
    data_mode = DATA_LATE;
    late_words = 110;
    pad_low = 22;
    pad_high = 21;
    pulse_start();
    wait_state(WAIT_MID, 100);
    clear_log();
    vref_trace.delete();
    pulse_go();
    wait_state(WAIT_PRBS, 400);
    n = 0;
    foreach (vref_trace[i]) if (vref_trace[i] != ((i < 6) ? 20 + i : 30 - i)) n++;
    check(vref_trace.size() == 10 && n == 0,
          $sformatf("late middle level: up to 25 and down to 21, %0d steps", vref_trace.size()));
    check(vref_code == 6'd21 && entered[WAIT_PRBS] == go_word + 32 + 10 * 14 && flags == '0,
          $sformatf("late middle level ends within one code of the split (%0d) after two reversals", vref_code));

    // margin: 36 and 28 ones of 64 stop at once, 38 and 26 move
    data_mode = DATA_CONSTANT;
    for (int i = 0; i < 2; i++) begin
      constant_ones = (i == 0) ? 18 : 14;
      pulse_start();
      wait_state(WAIT_MID, 100);
      clear_log();
      pulse_go();
      wait_state(WAIT_PRBS, 100);
      check(vref_code == VREF_RESET && entered[WAIT_PRBS] == go_word + 32,
            $sformatf("%0d of 64 ones ends vref on the first count", 2 * constant_ones));
    end

    // rails, and the short time-out counted from go however long the wait
    constant_ones = 19;
    pulse_start();
    wait_state(WAIT_MID, 100);
    tick(5000);
    check(short_state == WAIT_MID, "short instance waits in WAIT_MID too");
    clear_log();
    pulse_go();
    wait_state(FAIL, 700);
    check(entered[FAIL] == go_word + 32 + 44 * 14 && vref_code == 6'd63,
          $sformatf("rail 63 ends in FAIL %0d words after go", entered[FAIL] - go_word));
    check(flags == 7'b0000010, $sformatf("rail sets VREF_TIMEOUT (flags %b)", flags));
    check(vref_steps.size() == 44, "44 steps up to the rail");
    check(short_state == FAIL && short_flags == 7'b0000010, "short instance fails with VREF_TIMEOUT");

    constant_ones = 13;
    pulse_start();
    check(flags == '0, "start clears the flags");
    wait_state(WAIT_MID, 100);
    clear_log();
    pulse_go();
    n = 0;
    for (int k = 0; k < 600 && state != FAIL; k++) begin
      go = (k == 100);
      tick(1);
      if (short_state == FAIL && n == 0) n = word;
    end
    go = 1'b0;
    check(n == go_word + SHORT_VREF_TIMEOUT, $sformatf("short vref time-out counts from go (%0d words)", n - go_word));
    check(state == FAIL && vref_code == 6'd0 && entered[FAIL] == go_word + 32 + 19 * 14,
          $sformatf("rail 0 ends in FAIL %0d words after go", entered[FAIL] - go_word));
    check(flags == 7'b1000010, $sformatf("rail 0 sets VREF_TIMEOUT, the go in VREF GO_EARLY (flags %b)", flags));

    // an edge slicer beyond its trim range fails training at the end of CAL
    cal_mode = CAL_FINISHES;
    cal_words = 10;
    edge_fail_at_done = 1'b1;
    clear_log();
    pulse_start();
    wait_state(FAIL, 100);
    check(order_text() == " 1 15" && entered[FAIL] == start_word + CAL_SETTLE + cal_words + 2,
          $sformatf("edge cal_fail goes from CAL to FAIL with no SETTLE (order%s)", order_text()));
    check(flags == 7'b0100000 && flag_rise[5] == entered[FAIL],
          $sformatf("edge cal_fail sets EDGE_CAL_FLAG alone (flags %b)", flags));
    tick(50);
    check(state == FAIL && !locked && !in_data, "FAIL holds after an edge cal_fail");

    // the last calibration's done and edge fail are skipped by the next start
    edge_fail_at_done = 1'b0;
    check(cal_done && edge_cal_fail, "stale done and edge fail before start");
    clear_log();
    pulse_start();
    wait_state(WAIT_MID, 100);
    check(order_text() == " 1 2 3" && flags == '0, "a stale edge fail from the last calibration is skipped");

    // A data slicer beyond its trim range leaves edge_cal_fail low, which is
    // all the sequencer sees, and training goes on to data.
    check(cal_done && !edge_cal_fail, "calibration ended with edge_cal_fail low");
    data_mode = DATA_PAD;
    pad_low = 23;
    pad_high = 23;
    code_mode = CODE_CYCLE;
    code_base = 20;
    align_kind = CHECK_GOOD;
    lock_window = 2'd0;
    set_scale_kinds(5, 11);
    pulse_go();
    wait_state(WAIT_PRBS, 400);
    pulse_go();
    wait_state(DATA, 1000);
    check(order_text() == " 1 2 3 4 5 6 7 8 9" && flags == '0 && locked,
          $sformatf("data-slicer cal_fail alone trains to DATA (order%s, flags %b)", order_text(), flags));

    // A go outside the two waits sets GO_EARLY and changes nothing else. The
    // run with no early go is the reference for timing and trained values.
    for (int t = 0; t < 8; t++) begin
      early_state = early_states[t];
      clear_log();
      pulse_start();
      check(flags == '0, $sformatf("start clears GO_EARLY (target %0d)", early_state));
      early_go_word = -1;
      n = 0;
      for (int k = 0; k < 1500 && !(state == DATA && word >= entered[DATA] + 8); k++) begin
        if (state == early_state) n++;
        go = waiting || n == 3;
        if (n == 3) early_go_word = word + 1;
        tick(1);
      end
      go = 1'b0;
      if (t == 0) begin
        for (int s = CAL; s <= DATA; s++) reference[s] = entered[s] - start_word;
        reference_order = order_text();
        reference_vref = vref_code;
        reference_scale = scale;
        check(state == DATA && flags == '0 && locked, "reference run reaches DATA with no flag");
      end else begin
        n = 0;
        for (int s = CAL; s <= DATA; s++) if (entered[s] - start_word != reference[s]) n++;
        check(early_go_word > 0 && flag_rise[6] == early_go_word,
              $sformatf("a go in state %0d sets GO_EARLY on the word it is seen", early_state));
        check(state == DATA && locked && flags == 7'b1000000,
              $sformatf("a go in state %0d sets no other flag (flags %b)", early_state, flags));
        check(order_text() == reference_order && n == 0 && vref_code == reference_vref && scale == reference_scale,
              $sformatf("a go in state %0d changes no state, time or trained value (order%s)", early_state, order_text()));
      end
    end
    pulse_start();
    check(flags == '0, "start clears GO_EARLY");

    // lock window length
    for (int w = 0; w < 4; w++) begin
      code_mode = CODE_CYCLE;
      code_base = 20;
      lock_window = 2'(w);
      align_kind = CHECK_GOOD;
      set_scale_kinds(0, 15);
      train_to_prbs_wait();
      clear_log();
      pulse_go();
      wait_state(ALIGN, 400);
      check(entered[ALIGN] == go_word + (32 << w), $sformatf("lock_window %0d locks after %0d words (%0d)",
                                                            w, 32 << w, entered[ALIGN] - go_word));
    end

    // Lock needs steps on 5/8 of the words, window/16 reversals and at most
    // one turn (a reversal straight after another) in four reversals.
    code_mode = CODE_TRIANGLE;
    code_base = 10;
    code_span = 3;
    lock_window = 2'd0;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(ALIGN, 100);
    check(entered[ALIGN] == go_word + 32, "runs of two steps lock in the first window");

    code_mode = CODE_DITHER;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(ALIGN, 600);
    check(align_entries == 1, "a dither of one code, a turn on every step, locks by its span");

    code_mode = CODE_CYCLE;
    code_slow = 2;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(ALIGN, 600);
    check(align_entries == 1, "the cycle stepping on every other word locks, as a loop whose two data clocks' votes cancel");
    code_slow = 1;

    code_mode = CODE_WALK;
    code_period = 1;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    tick(1000);
    check(align_entries == 0 && state == ACQ, "a walk stepping on every word never locks");

    // turn shares of 1/5 and 1/3 over 256-word windows
    code_mode = CODE_RUNS;
    code_base = 30;
    lock_window = 2'd3;
    code_runs = '{1, 3, 3, 3, 3};
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(ALIGN, 300);
    check(entered[ALIGN] == go_word + 256, $sformatf("one turn in five reversals locks in the first window (%0d)",
                                                     entered[ALIGN] - go_word));

    code_runs = '{1, 3, 3};
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(ALIGN, 600);
    check(align_entries == 1, "one turn in three reversals within six codes locks by its span");
    lock_window = 2'd0;

    // one up and one down step in every window is a single reversal
    code_mode = CODE_SQUARE;
    code_base = 40;
    code_period = 32;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    tick(1000);
    check(align_entries == 0 && state == ACQ, "a square wave with one reversal a window never locks");

    code_mode = CODE_CYCLE;
    code_base = 62;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    tick(40);
    check(entered[ALIGN] == go_word + 32, "a cycle over the wrap locks");

    // A search step spoils its window. The earliest a real search can land is
    // word 17.
    code_mode = CODE_CYCLE;
    code_base = 20;
    lock_window = 2'd0;
    align_kind = CHECK_GOOD;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    code_phase = 0;
    for (int j = 0; j < 130; j++) search_at.push_back(go_word + 17 + 32 * j);
    wait_state(FAIL, 4200);
    check(align_entries == 0, "a cycle with a search step in every window never locks");
    check(entered[FAIL] == go_word + 4096 && flags == 7'b0000100,
          $sformatf("search steps end in the ACQ time-out %0d words after go, flags %b", entered[FAIL] - go_word, flags));
    search_at.delete();

    train_to_prbs_wait();
    clear_log();
    pulse_go();
    code_phase = 0;
    wait_state(ALIGN, 100);
    check(entered[ALIGN] == go_word + 32, "the same cycle without search steps locks in the first window");

    // one spoiled window delays lock to the next clean one
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    code_phase = 1;
    search_at.push_back(go_word + 32);
    wait_state(ALIGN, 200);
    check(entered[ALIGN] == go_word + 64 && align_entries == 1,
          $sformatf("a search step on the last word of the first window delays lock to word 64 (%0d)",
                    entered[ALIGN] - go_word));
    search_at.delete();

    train_to_prbs_wait();
    clear_log();
    pulse_go();
    code_phase = 0;
    search_at.push_back(go_word + 17);
    search_at.push_back(go_word + 33);
    wait_state(ALIGN, 200);
    check(entered[ALIGN] == go_word + 96 && align_entries == 1,
          $sformatf("search steps in the first two windows delay lock to word 96 (%0d)", entered[ALIGN] - go_word));
    search_at.delete();

    lock_window = 2'd2;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    code_phase = 0;
    search_at.push_back(go_word + 101);
    wait_state(ALIGN, 400);
    check(entered[ALIGN] == go_word + 256 && align_entries == 1,
          $sformatf("a search step in the first 128-word window delays lock to word 256 (%0d)",
                    entered[ALIGN] - go_word));
    search_at.delete();
    lock_window = 2'd0;

    // a steady walk never locks, and the time-out counts from go
    code_mode = CODE_WALK;
    code_base = 5;
    code_period = 16;
    train_to_prbs_wait();
    tick(5000);
    check(state == WAIT_PRBS, "WAIT_PRBS waits 5000 words");
    clear_log();
    pulse_go();
    n = go_word;
    tick(1000);
    pulse_go();
    go_word = n;
    wait_state(FAIL, 4200);
    check(align_entries == 0, "a steady walk never locks");
    check(entered[FAIL] == go_word + 4096 && flags == 7'b1000100,
          $sformatf("ACQ time-out %0d words after go, the go in ACQ GO_EARLY, flags %b", entered[FAIL] - go_word, flags));

    // alignment time-out returns to ACQ with its flag, then aligns
    code_mode = CODE_CYCLE;
    code_base = 30;
    align_kind = CHECK_NO_SEED;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(ALIGN, 100);
    align_first = word;
    wait_state(ACQ, 200);
    check(word - align_first == 128 && flags == 7'b0001000,
          $sformatf("ALIGN times out after %0d words with flags %b", word - align_first, flags));
    align_kind = CHECK_GOOD;
    wait_state(ALIGN, 100);
    check(word - align_first == 128 + 32, "the lock window restarts after an alignment time-out");
    wait_state(SCALE, 100);
    align_clean_words = entered[SCALE] - entered[ALIGN];
    check(locked && flags == 7'b0001000, "aligned after a time-out, ALIGN_TIMEOUT kept");
    check(align_clean_words == 1 + align_seed_word + 1 + 16,
          $sformatf("ALIGN takes restart, seed and 16 clean words (%0d)", align_clean_words));

    // one error word restarts the clean run
    align_kind = CHECK_ONE_ERROR;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(SCALE, 200);
    align_error_words = entered[SCALE] - entered[ALIGN];
    check(align_error_words - align_clean_words == 10,
          $sformatf("an error after 9 clean words costs 10 words (%0d)", align_error_words - align_clean_words));

    // so does a word the checker did not compare
    align_kind = CHECK_DROP;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(SCALE, 200);
    align_error_words = entered[SCALE] - entered[ALIGN];
    check(align_error_words - align_clean_words == 11,
          $sformatf("a lost seed after 9 clean words costs 11 words (%0d)", align_error_words - align_clean_words));

    // returns from ALIGN count towards the ACQ time-out
    align_kind = CHECK_NO_SEED;
    train_to_prbs_wait();
    clear_log();
    pulse_go();
    wait_state(FAIL, 4200);
    check(entered[FAIL] == go_word + 4096 && flags == 7'b0001100,
          $sformatf("ACQ time-out %0d words after go over %0d alignments, flags %b",
                    entered[FAIL] - go_word, align_entries, flags));
    check(align_entries == 26, $sformatf("26 alignments in 4096 words (%0d)", align_entries));
    check(!locked && !in_data, "nothing reaches data");

    // scale: two runs of three pick the first
    for (int c = 0; c < 16; c++) begin
      scale_kind[c] = ((c >= 2 && c <= 4) || (c >= 9 && c <= 11)) ? CHECK_GOOD : CHECK_NO_SEED;
      seed_word[c] = 2;
    end
    train_to_scale();
    wait_state(DATA, 1100);
    check(scale == 4'd3, $sformatf("two runs of equal length pick the first (%0d)", scale));

    // one error in 16 words makes a code bad
    set_scale_kinds(5, 11);
    scale_kind[8] = CHECK_ONE_ERROR;
    train_to_scale();
    wait_state(DATA, 1100);
    check(scale == 4'd6, $sformatf("one error splits 5 to 11 at 8 (%0d)", scale));

    // seeding on the checker's eighth word is in time, on its ninth it is not
    set_scale_kinds(3, 7);
    seed_word[3] = 8;
    seed_word[7] = 9;
    train_to_scale();
    wait_state(DATA, 1100);
    check(scale == 4'd4, $sformatf("seed window of 8 words, run 3 to 6 picks 4 (%0d)", scale));
    check(flags == '0, "scale scan leaves no flag");

    // no error-free code
    set_scale_kinds(1, 0);
    train_to_scale();
    wait_state(FAIL, 1100);
    check(flags == 7'b0010000 && !locked, $sformatf("no error-free code fails with SCALE_TIMEOUT (flags %b)", flags));

    // a checker that seeds and never compares
    set_scale_kinds(0, 15);
    scale_kind[2] = CHECK_NO_VALID;
    train_to_scale();
    n = entered[SCALE];
    wait_state(FAIL, 1100);
    check(entered[FAIL] == n + 1024 && flags == 7'b0010000,
          $sformatf("stalled scan times out %0d words after SCALE with flags %b", entered[FAIL] - n, flags));

    // a watchdog abort in a stalled calibration ends it with CAL_TIMEOUT
    cal_mode = CAL_STALLS;
    pulse_start();
    check(flags == '0, "start clears SCALE_TIMEOUT");
    clear_log();
    tick(100);
    check(state == CAL, "a stalled calibration holds CAL");
    abort_flags = 7'b0000001;
    tick(1);
    abort_flags = '0;
    check(state == FAIL && flags == 7'b0000001 && order_text() == " 15",
          $sformatf("abort in CAL goes to FAIL with CAL_TIMEOUT (flags %b, order%s)", flags, order_text()));
    tick(20);
    check(state == FAIL, "FAIL holds after the abort");

    // an abort in VREF adds its flag to those already set
    train_to_prbs_wait();
    pulse_start();
    pulse_go();
    wait_state(WAIT_MID, 100);
    pulse_go();
    tick(3);
    check(state == VREF && flags == 7'b1000000, $sformatf("in VREF with GO_EARLY (state %0d, flags %b)", state, flags));
    abort_flags = 7'b0000010;
    tick(1);
    abort_flags = '0;
    check(state == FAIL && flags == 7'b1000010, $sformatf("abort in VREF keeps GO_EARLY (flags %b)", flags));

    // manual outranks an abort, and start clears its flag
    manual = 1'b1;
    abort_flags = 7'b0000100;
    tick(1);
    abort_flags = '0;
    check(state == DATA && flags == 7'b1000010, $sformatf("manual outranks an abort (state %0d, flags %b)", state,
          flags));
    manual = 1'b0;
    tick(2);
    check(state == IDLE, "IDLE after manual falls");

    // manual, after a start
    code_mode = CODE_CYCLE;
    train_to_prbs_wait();
    check(flags == '0, "start clears the abort's flags");
    pulse_go();
    tick(5);
    manual = 1'b1;
    tick(1);
    check(state == DATA && in_data && !search_en && !locked, "manual goes straight to DATA");
    pulse_start();
    tick(20);
    check(state == DATA, "start is ignored while manual");
    manual = 1'b0;
    tick(1);
    check(state == IDLE && !in_data, "manual falling leaves DATA for IDLE on the next word");
    tick(19);
    check(state == IDLE && !search_en, "IDLE holds after manual falls");
    pulse_start();
    check(state == CAL, "start leaves IDLE for CAL");

    // manual after a whole training drops the lock
    set_scale_kinds(0, 15);
    train_to_scale();
    wait_state(DATA, 1100);
    check(locked, "locked in DATA");
    manual = 1'b1;
    tick(1);
    check(state == DATA && !locked, "manual drops locked");
    manual = 1'b0;
    tick(1);
    check(state == IDLE && !in_data && !locked, "manual falling after a training goes to IDLE");
    pulse_start();

    // start in the middle of vref training
    wait_state(WAIT_MID, 100);
    data_mode = DATA_PAD;
    pad_low = 37;
    pad_high = 37;
    pulse_go();
    tick(80);
    check(vref_code > VREF_RESET, "vref moving");
    pulse_start();
    check(state == CAL && vref_code == VREF_RESET, "start in VREF restarts from CAL with vref_code 19");

    // reset with the clock stopped after a training that moved every value
    cal_mode = CAL_FINISHES;
    pulse_start();
    pulse_go();
    wait_state(WAIT_MID, 100);
    pad_low = 32;
    pad_high = 32;
    pulse_go();
    wait_state(WAIT_PRBS, 400);
    set_scale_kinds(0, 3);
    code_mode = CODE_CYCLE;
    align_kind = CHECK_GOOD;
    pulse_go();
    wait_state(DATA, 1100);
    check(vref_code == 6'd32 && scale == 4'd1 && flags == 7'b1000000 && locked, "trained before the second reset");
    @(negedge wclk);
    clock_on = 1'b0;
    #3000;
    rstn = 1'b0;
    #500;
    check(state == IDLE && !search_en && !zero && !park && vref_code == VREF_RESET && scale == SCALE_RESET && flags == '0,
          "reset with the clock stopped returns to IDLE");
    check(manual_state == DATA && manual_in_data, "RESET_MANUAL instance resets into DATA with manual low");
    check((^{cal_start, park, zero, vref_code, scale, search_en, checker_restart, state,
              want_pattern, waiting, provisional, locked, in_data, flags}) !== 1'bx, "no unknown output in the second reset");
    rstn = 1'b1;
    clock_on = 1'b1;
    tick(20);
    check(state == IDLE, "IDLE after the second reset");
    check(manual_state == IDLE && !manual_in_data, "RESET_MANUAL with manual low leaves DATA for IDLE after reset");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  always @(posedge wclk)
    if (word > 100000) begin
      $display("FAIL word limit");
      $display("%0d passed, %0d failed", passed, failed + 1);
      $finish;
    end

endmodule
