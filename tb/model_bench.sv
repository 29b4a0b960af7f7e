`timescale 1ps/1ps

/* verilator lint_off WIDTHEXPAND */

// The model bench's testbench: the receive logic trains the lane model from
// reset, then one job runs on the trained lane. Every job prints a TRAINED
// line, its own result line and a verdict. Random jitter and the Q allowance
// are on throughout the jobs, so an error is a decision, or either decision
// 6 ps off its jittered instant, that disagrees with the symbol sent. The eye
// job alone runs without them, because its waveform is the deterministic one.
module model_bench;

  `include "rx_host.svh"

  localparam logic [4:0] LOOP = 5'h06;
  localparam int ST_FAIL = 15;
  localparam int WANT_MID = 1;
  localparam logic [1:0] PRBS15 = 2'd1, PRBS31 = 2'd2;
  localparam int TRAIN_LIMIT = 20000;
  localparam int SETTLE_WORDS = 200;
  localparam int REST_WORDS = 500;
  localparam real RJ_PS = 1.0;
  localparam logic [30:0] DEFAULT_SEED = 31'h2aaa5555;

  string job;
  logic [30:0] prbs_seed;
  longint unsigned rj_seed;

  // Only the jitter trials, whose ramps run far past their first error, may take the CTLE off its tables.
  task automatic finish();
    check(model.assert_failures == 0, $sformatf("%0d model assertions failed", model.assert_failures));
    $display("CTLE grid_exits=%0d first_exit_ps=%0.0f", model.ctle.outside_grid, model.first_grid_exit_ps);
    if (job != "trial")
      check(model.ctle.outside_grid == 0, $sformatf("the CTLE left its device tables' grid %0d times from %0.0f ps",
                                                    model.ctle.outside_grid, model.first_grid_exit_ps));
    $display("symbols simulated: %0d", model.symbols);
    $display("VERDICT model_bench job=%s checks=%0d failed=%0d", job, checks, failed);
    $finish;
  endtask

  // training, the far end answering each request at once, traced a word a
  // line into +trace=FILE when one is given
  int train_words;
  int trace_file = 0;

  always @(posedge wclk) if (trace_file != 0) begin
    $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d", $time, dut.state, dut.code, vref_code, scale, dut.locked);
    for (int s = 0; s < 6; s++) $fwrite(trace_file, " %0d", trim[7*s +: 7]);
    $fwrite(trace_file, "\n");
  end

  task automatic train(output bit reached);
    logic [31:0] status;
    int first_word;
    reached = 1'b0;
    control(CTRL_START, 1'b1);
    first_word = word_count;
    for (train_words = 0; train_words < TRAIN_LIMIT; train_words = word_count - first_word) begin
      read_register(STATUS, status);
      if (status[9]) begin
        reached = 1'b1;
        break;
      end
      if (status[3:0] == ST_FAIL) break;
      if (status[6]) begin
        if (status[5:4] == WANT_MID) model.send_mid();
        else model.send_prbs(2'd0, 31'h5a5a5a5a);
        control(CTRL_GO, 1'b1);
      end
    end
    train_words = word_count - first_word;
  endtask

  function automatic real trip_residual(input int s);
    return model.trim_mv[trim[7*s +: 7]] + model.offset_mv[s] - model.parked_output_mv();
  endfunction

  task automatic report_training(input bit reached);
    $write("TRAINED reached=%0d words=%0d code=%0d vref_code=%0d scale=%0d flags=%0d cal_fail=%0d", reached,
           train_words, dut.code, vref_code, scale, dut.flags, dut.cal_fail);
    for (int s = 0; s < 6; s++) $write(" trim%0d=%0d", s, trim[7*s +: 7]);
    for (int s = 0; s < 6; s++) $write(" residual%0d_mv=%0.3f", s, trip_residual(s));
    $write(" vref_error_mv=%0.3f\n", model.vref_mv[vref_code] - model.pad_mid_mv);
  endtask

  // the far end and the checker on one pattern
  task automatic send(input logic [1:0] select, input logic [30:0] seed);
    model.send_prbs(select, seed);
    ctrl[9:8] = select;
    words(4);
    control(CTRL_RESTART, 1'b1);
    words(4);
  endtask

  // error counts of a window
  longint errors_at_start;

  function automatic longint errors();
    return model.data_errors + model.q_errors;
  endfunction

  // the code's walk while a window is open, as a distance from where it
  // opened, wrapped into -32..31
  int code_at_open, code_low, code_high;

  always @(posedge wclk) if (model.track_phase) begin
    int distance;
    distance = ((int'(dut.code) - code_at_open + 96) % 64) - 32;
    if (distance < code_low) code_low = distance;
    if (distance > code_high) code_high = distance;
  end

  task automatic open_window();
    code_at_open = dut.code;
    code_low = 0;
    code_high = 0;
    errors_at_start = errors();
    model.clear_phase();
    model.track_phase = 1'b1;
  endtask

  // rest: the loop's own dither, and the mean phase of each data clock that
  // the jitter jobs judge against
  real rest_mean_ps [2];

  task automatic rest(input int count, output real peak_ps, output longint window_errors);
    open_window();
    words(count);
    model.track_phase = 1'b0;
    for (int c = 0; c < 2; c++) rest_mean_ps[c] = model.phase_sum[c] / model.phase_count[c];
    peak_ps       = peak();
    window_errors = errors() - errors_at_start;
  endtask

  // largest distance of a data instant from its clock's mean phase at rest
  function automatic real peak();
    real worst;
    worst = 0.0;
    for (int c = 0; c < 2; c++) begin
      if (model.phase_max[c] - rest_mean_ps[c] > worst) worst = model.phase_max[c] - rest_mean_ps[c];
      if (rest_mean_ps[c] - model.phase_min[c] > worst) worst = rest_mean_ps[c] - model.phase_min[c];
    end
    return worst;
  endfunction

  // a new pattern, the loop settled on it, and a clean window at rest that
  // sets the mean phase a jitter job judges against
  task automatic quiet_start(input logic [1:0] select, input logic [30:0] seed, output real rest_peak);
    longint rest_errors;
    send(select, seed);
    words(SETTLE_WORDS);
    rest(REST_WORDS, rest_peak, rest_errors);
    check(rest_errors == 0, $sformatf("%0d errors at rest before the jitter", rest_errors));
  endtask

  // job rest
  task automatic job_rest();
    int count;
    real peak_ps;
    longint window_errors;
    if (!$value$plusargs("words=%d", count)) count = 2000;
    send(PRBS31, prbs_seed);
    words(SETTLE_WORDS);
    rest(count, peak_ps, window_errors);
    $display("REST words=%0d symbols=%0d errors=%0d peak_error_ps=%0.3f ckd_phase_ps=%0.3f ckdb_phase_ps=%0.3f code_low=%0d code_high=%0d",
             count, 16 * count, window_errors, peak_ps, rest_mean_ps[0], rest_mean_ps[1], code_low, code_high);
  endtask

  // job trial: jitter at a frequency and amplitude, each swept linearly
  // (amplitude) or geometrically (frequency) from start to end over the words
  task automatic job_trial();
    real hz, hz_end, uipp, uipp_end, peak_ps, rest_peak, first_uipp, first_hz;
    int count, first_word, exit_word;
    if (!$value$plusargs("sj_hz=%f", hz) || !$value$plusargs("sj_uipp=%f", uipp) || !$value$plusargs("words=%d", count)) begin
      check(1'b0, "a trial needs +sj_hz, +sj_uipp and +words");
      return;
    end
    if (!$value$plusargs("sj_hz_end=%f", hz_end)) hz_end = hz;
    if (!$value$plusargs("sj_uipp_end=%f", uipp_end)) uipp_end = uipp;
    check(hz > 0.0 && hz_end > 0.0 && uipp >= 0.0 && uipp_end >= 0.0 && count > 0, "trial settings out of range");

    quiet_start(PRBS31, prbs_seed, rest_peak);

    model.sj_hz = hz;
    model.sj_uipp = uipp;
    open_window();
    first_word = -1;
    first_uipp = 0.0;
    first_hz = 0.0;
    exit_word = -1;
    for (int w = 0; w < count; w++) begin
      real fraction;
      fraction = (count > 1) ? real'(w) / real'(count - 1) : 0.0;
      model.sj_uipp = uipp + (uipp_end - uipp) * fraction;
      model.sj_hz   = hz * $pow(hz_end / hz, fraction);
      words(1);
      if (first_word < 0 && errors() != errors_at_start) begin
        first_word = w;
        first_uipp = model.sj_uipp;
        first_hz   = model.sj_hz;
      end
      if (exit_word < 0 && model.ctle.outside_grid != 0) exit_word = w;
    end
    check(exit_word < 0 || (first_word >= 0 && exit_word >= first_word),
          $sformatf("the CTLE left its device tables' grid at word %0d, before the trial's first error (word %0d)",
                    exit_word, first_word));
    model.track_phase = 1'b0;
    peak_ps = peak();
    model.sj_uipp = 0.0;
    $display("TRIAL words=%0d symbols=%0d errors=%0d first_error_word=%0d first_error_uipp=%0.4f first_error_hz=%0.6g peak_error_ps=%0.3f rest_peak_ps=%0.3f",
             count, 16 * count, errors() - errors_at_start, first_word, first_uipp, first_hz, peak_ps, rest_peak);
  endtask

  // job longrun: the longest run of PRBS15 without a usable edge, loaded so
  // that it reaches the slicers at the jitter's steepest slope, the slope's
  // sign alternating from one placement to the next
  localparam int PRBS15_WORDS = 32767;
  localparam real TWO_PI = 6.283185307179586;

  function automatic logic [14:0] step15(input logic [14:0] state, output logic bit_out);
    bit_out = state[14] ^ state[13];
    return {state[13:0], bit_out};
  endfunction

  function automatic int level(input logic [2:0] group, input bit second);
    if (!second) return (group >= 3'd5) ? 1 : ((group >= 3'd3) ? 0 : -1);
    case (group)
      3'd2, 3'd4, 3'd7: return 1;
      3'd0, 3'd3, 3'd5: return -1;
      default:          return 0;
    endcase
  endfunction

  // Longest run of boundaries without an outer-level transition over one
  // period, read twice so that a run across the period's end is seen whole.
  // Gives the register state before the word that holds the run's first
  // symbol and that symbol's place in the word.
  int run_boundaries;
  logic [14:0] word_states [PRBS15_WORDS];

  task automatic find_long_run(output logic [14:0] start_state, output int start_place);
    logic [14:0] state;
    logic [2:0]  group;
    logic        b;
    int          previous, current, length, symbol_index, first, best;
    state = 15'h7fff;
    previous = 2;
    length = 0;
    run_boundaries = -1;
    symbol_index = 0;
    first = 0;
    best = 0;
    for (int w = 0; w < 2 * PRBS15_WORDS; w++) begin
      if (w < PRBS15_WORDS) word_states[w] = state;
      for (int g = 0; g < 8; g++) begin
        for (int k = 0; k < 3; k++) begin
          state = step15(state, b);
          group[2 - k] = b;
        end
        for (int half = 0; half < 2; half++) begin
          current = level(group, half == 1);
          if (previous != 2) begin
            if ((previous == 1 && current == -1) || (previous == -1 && current == 1)) begin
              length = 0;
            end else begin
              if (length == 0) first = symbol_index - 1;
              length++;
              if (length > run_boundaries && first / 16 < PRBS15_WORDS) begin
                run_boundaries = length;
                best = first;
              end
            end
          end
          previous = current;
          symbol_index++;
        end
      end
    end
    start_state = word_states[best / 16];
    start_place = best % 16;
  endtask

  // first symbol at or after `earliest` whose jitter phase crosses `target`
  function automatic longint crossing(input longint earliest, input real target);
    real step, phase, turns;
    step = TWO_PI * model.sj_hz * model.ui_ps * 1.0e-12;
    phase = model.sj_phase + real'(earliest - model.generated + 1) * step;
    turns = (target - phase) / TWO_PI;
    turns = turns - $floor(turns);
    return earliest + longint'($floor(turns * TWO_PI / step + 0.5));
  endfunction

  task automatic job_longrun();
    real hz, uipp, peak_ps, rest_peak, worst;
    int placements, place, since_step, fewest_since, last_code;
    longint run_symbol, steepest, load_symbol, total_errors, word_count, last_step_word;
    logic [14:0] state;
    if (!$value$plusargs("sj_hz=%f", hz) || !$value$plusargs("sj_uipp=%f", uipp)) begin
      check(1'b0, "the long run needs +sj_hz and +sj_uipp");
      return;
    end
    if (!$value$plusargs("placements=%d", placements)) placements = 8;
    find_long_run(state, place);
    $display("longest PRBS15 run without a usable edge: %0d boundaries, from symbol %0d of its word", run_boundaries,
             place);

    quiet_start(PRBS15, 31'h1357, rest_peak);

    // two jitter periods to settle, then one period between placements
    model.sj_hz = hz;
    model.sj_uipp = uipp;
    words($rtoi(1.0e12 / (hz * 1000.0)) + 1);
    worst = 0.0;
    total_errors = 0;
    fewest_since = 1 << 30;
    last_code = dut.code;
    last_step_word = 0;
    word_count = 0;
    for (int p = 0; p < placements; p++) begin
      steepest = crossing(model.generated + 64 + place, (p % 2 == 1) ? 0.5 * TWO_PI : 0.0);
      load_symbol = model.generated + 16 * ((steepest - place - model.generated + 8) / 16);
      wait (model.generated == load_symbol);
      model.send_prbs(PRBS15, 31'(state));
      run_symbol = load_symbol + place;
      check(run_symbol - steepest <= 8 && steepest - run_symbol <= 8,
            $sformatf("run at symbol %0d, steepest slope at %0d", run_symbol, steepest));

      open_window();
      since_step = -1;
      while (model.decided_symbol < run_symbol + run_boundaries + 16) begin
        @(posedge wclk);
        word_count++;
        if (dut.code != last_code) begin
          last_code = dut.code;
          last_step_word = word_count;
        end
        if (since_step < 0 && model.decided_symbol >= run_symbol) since_step = int'(word_count - last_step_word);
      end
      model.track_phase = 1'b0;
      check(model.prbs_start_symbol == load_symbol,
            $sformatf("pattern loaded at symbol %0d, wanted %0d", model.prbs_start_symbol, load_symbol));
      peak_ps = peak();
      if (peak_ps > worst) worst = peak_ps;
      if (since_step < fewest_since) fewest_since = since_step;
      total_errors += errors() - errors_at_start;
      $display("placement %0d: run from symbol %0d, %0s slope, %0d words after a code step, peak error %0.3f ps", p,
               run_symbol, (p % 2 == 1) ? "falling" : "rising", since_step, peak_ps);
      words($rtoi(1.0e12 / (hz * 2000.0)));
    end
    model.sj_uipp = 0.0;
    $display("LONGRUN boundaries=%0d placements=%0d errors=%0d peak_error_ps=%0.3f rest_peak_ps=%0.3f fewest_words_after_step=%0d",
             run_boundaries, placements, total_errors, worst, rest_peak, fewest_since);
  endtask

  // job eye: the CTLE output on the symbols of +symbols=FILE, written to
  // +eye=FILE. The references settle on their trained codes and the middle
  // level clears the channel first, so the waveform depends on the file alone.
  localparam int TAIL_SYMBOLS = 6;

  task automatic job_eye();
    string symbols_name, eye_name;
    int lead, mid_from;
    if (!$value$plusargs("symbols=%s", symbols_name) || !$value$plusargs("eye=%s", eye_name)) begin
      check(1'b0, "the eye job needs +symbols and +eye");
      return;
    end

    while ($realtime < model.vref_settled) words(1);

    model.send_mid();
    mid_from = model.generated;
    lead = $rtoi($ceil(model.settle_ps / model.ui_ps));
    wait (model.generated >= mid_from + lead);

    // The writer needs every symbol up to 6 UI after the last one, and a word
    // more is allowed for. Waiting longer would push the first symbols out of
    // the ring.
    model.send_file(symbols_name);
    wait (model.file_start_symbol >= 0);

    // The loop's phase is taken over the cycles that decide the pattern. A
    // window opens and closes on a cycle, so up to three decisions at either
    // end can fall outside the pattern.
    wait (model.decided_symbol >= model.file_start_symbol - 1);
    open_window();

    wait (model.generated >= model.file_start_symbol + model.listed_length + TAIL_SYMBOLS + 16);
    check(model.file_start_symbol >= mid_from + lead,
          $sformatf("the pattern starts at symbol %0d, inside the middle level from %0d", model.file_start_symbol,
                    mid_from));
    model.write_ctle(eye_name);
    $display("EYE symbols=%0d first_symbol=%0d", model.listed_length, model.file_start_symbol);

    // phase after the launch of the decided symbol, as the lane bench reads it
    wait (model.decided_symbol >= model.file_start_symbol + model.listed_length - 1);
    model.track_phase = 1'b0;
    check(model.phase_count[0] > 0 && model.phase_count[1] > 0, "no data decision while the pattern passed");
    if (model.phase_count[0] > 0 && model.phase_count[1] > 0)
      $display("EYE_LOOP ckd_ps=%0.3f ckdb_ps=%0.3f decisions=%0d code_low=%0d code_high=%0d",
               model.phase_sum[0] / model.phase_count[0] + model.pulse_peak_ps,
               model.phase_sum[1] / model.phase_count[1] + model.pulse_peak_ps,
               model.phase_count[0] + model.phase_count[1], code_low, code_high);
  endtask

  initial begin
    bit reached;
    string trace_name;
    int threshold;
    if (!$value$plusargs("job=%s", job)) job = "none";
    if (!$value$plusargs("prbs_seed=%h", prbs_seed)) prbs_seed = DEFAULT_SEED;
    if (!$value$plusargs("rj_seed=%d", rj_seed)) rj_seed = 1;
    check(prbs_seed != 0, "a PRBS31 seed of zero never leaves zero");
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) check(1'b0, {"cannot write ", trace_name});
      else $fwrite(trace_file, "# time_ps state code vref_code scale locked trim0 trim1 trim2 trim3 trim4 trim5\n");
    end
    #1 rstn = 1'b0;
    #20000 rstn = 1'b1;
    words(4);
    write_register(CTRL, ctrl);
    if ($value$plusargs("loop_threshold=%d", threshold)) write_register(LOOP, 16'(6'h30 | threshold[3:0]));

    train(reached);
    report_training(reached);
    check(reached, $sformatf("training ended in state %0d with flags %0h", dut.state, dut.flags));
    if (job != "eye") begin
      model.q_allowance = 1'b1;
      model.set_random_jitter(RJ_PS, rj_seed);
    end
    $display("JITTER rj_ps=%0.3f rj_seed=%0d q_ps=%0.3f prbs31_seed=%08h", model.rj_ps, rj_seed, model.q_ps, prbs_seed);
    if (trace_file != 0) $fclose(trace_file);
    trace_file = 0;
    if (reached) begin
      if (job == "rest")         job_rest();
      else if (job == "trial")   job_trial();
      else if (job == "longrun") job_longrun();
      else if (job == "eye")     job_eye();
      else if (job != "train")   check(1'b0, {"unknown job ", job});
    end
    finish();
  end

endmodule
