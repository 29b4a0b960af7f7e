`timescale 1ps/1ps

// The bench does its arithmetic in int, so narrower signals widen on purpose.
/* verilator lint_off WIDTHEXPAND */

// Closed-loop bench of the receive logic around the lane model. The bench
// plays the host (register writes, the far end's pattern on request) and each
// case, chosen by +case=NAME, ends with one verdict line. The model's tables
// come from +tables=FOLDER.
module rx_bench;

  `include "rx_host.svh"

  // registers
  localparam logic [4:0] FLAGS = 5'h02, CAL_FAIL = 5'h03, CODE = 5'h04, OVERRIDE_CODE = 5'h05, LOOP = 5'h06,
                         VREF = 5'h07, SCALE = 5'h08, TRIM0 = 5'h09, SYMBOL_ERRORS = 5'h10, SYMBOLS = 5'h12, RESEEDS = 5'h14;
  localparam int CTRL_MANUAL = 2, CTRL_OVERRIDE = 4;
  localparam int ST_IDLE = 0, ST_ACQ = 6, ST_DATA = 9, ST_FAIL = 15;
  localparam int WANT_MID = 1;
  localparam int FLAG_ACQ_TIMEOUT = 2, FLAG_EDGE_CAL = 5, FLAG_GO_EARLY = 6;

  string case_name;

  function automatic int circular(input int a, input int b, input int period = 64);
    int d;
    d = ((a - b) % period + period) % period;
    return (d > period / 2) ? period - d : d;
  endfunction

  // sel bus: one wire a change and at most one change a word clock
  int          sel_changes = 0;
  int          sel_faults  = 0;
  time         last_change = 0;
  bit          watch_sel   = 1'b0;
  logic [31:0] previous_sel;

  always @(sel) if (watch_sel) begin
    sel_changes++;
    if ($countones(sel ^ previous_sel) != 1) begin
      sel_faults++;
      $display("FAIL %0t: %0d sel wires toggled at once", $time, $countones(sel ^ previous_sel));
    end
    if (last_change != 0 && $time - last_change < 1900) begin
      sel_faults++;
      $display("FAIL %0t: two sel changes %0t ps apart", $time, $time - last_change);
    end
    last_change  = $time;
    previous_sel = sel;
  end

  // lock windows counted from the code as the sequencer counts them, in ACQ and DATA
  int window_words = 0, window_steps = 0, window_reversals = 0, window_turns = 0;
  int window_direction = 0;
  bit window_reversed = 1'b0;
  int window_state = -1;
  int last_window_code = 0;

  always @(posedge wclk) begin
    int step;
    step = 0;
    if (dut.code == 6'(last_window_code + 1)) step = 1;
    else if (dut.code == 6'(last_window_code - 1)) step = -1;
    if (dut.state != window_state) begin
      window_words = 0;
      window_steps = 0;
      window_reversals = 0;
      window_turns = 0;
      window_direction = 0;
      window_reversed = 1'b0;
      window_state = dut.state;
    end
    if (dut.state == ST_ACQ || dut.state == ST_DATA) begin
      window_words++;
      if (step != 0) begin
        window_steps++;
        if (window_direction != 0 && step != window_direction) begin
          window_reversals++;
          if (window_reversed) window_turns++;
          window_reversed = 1'b1;
        end else begin
          window_reversed = 1'b0;
        end
        window_direction = step;
      end
      if (window_words == 32 << dut.lock_window) begin
        $display("LOCK_WINDOW state=%0d words=%0d steps=%0d reversals=%0d turns=%0d", dut.state, window_words,
                 window_steps, window_reversals, window_turns);
        window_words = 0;
        window_steps = 0;
        window_reversals = 0;
        window_turns = 0;
        window_direction = 0;
        window_reversed = 1'b0;
      end
    end
    last_window_code = dut.code;
  end

  // training, with the far end answering each request
  int far_lag = 0;
  int go_delay = 0;
  bit early_go = 1'b0;

  task automatic far_end(input int want);
    if (want == WANT_MID) model.send_mid();
    else model.send_prbs(2'd0, 31'h5a5a5a5a);
  endtask

  task automatic train(input int limit, output bit reached, output int used);
    logic [31:0] status;
    int state, want, first_word;
    reached = 1'b0;
    control(CTRL_START, 1'b1);
    first_word = word_count;
    if (early_go) begin
      words(10);
      control(CTRL_GO, 1'b1);
    end
    while (word_count - first_word < limit) begin
      read_register(STATUS, status);
      state = status[3:0];
      want  = status[5:4];
      if (status[9]) begin
        reached = 1'b1;
        break;
      end
      if (state == ST_FAIL) break;
      if (status[6]) begin
        if (go_delay > 0) begin
          logic [31:0] flags;
          words(go_delay);
          read_register(STATUS, status);
          read_register(FLAGS, flags);
          check(status[3:0] == state && status[6], $sformatf("state %0d left without go", state));
          check(flags[4:0] == '0, $sformatf("time-out flags %0h raised while waiting for go", flags));
        end
        if (far_lag == 0) far_end(want);
        control(CTRL_GO, 1'b1);
        if (far_lag > 0) begin
          words(far_lag);
          far_end(want);
        end
      end
    end
    used = word_count - first_word;
  endtask

  // calibration residual against the CTLE output at park (the model's own tables)
  task automatic check_trims(input logic [5:0] skip);
    real parked, trip, step;
    int t;
    parked = model.parked_output_mv();
    for (int s = 0; s < 6; s++) if (!skip[s]) begin
      t = trim[7*s +: 7];
      trip = model.trim_mv[t] + model.offset_mv[s];
      step = (t < 127) ? model.trim_mv[t+1] - model.trim_mv[t] : model.trim_mv[t] - model.trim_mv[t-1];
      $display("slicer %0d: offset %0.1f mV, trim %0d, residual %0.2f mV", s, model.offset_mv[s], t, trip - parked);
      check(trip - parked <= 0.5 && parked - trip <= step + 0.5,
            $sformatf("slicer %0d residual %0.2f mV after trim %0d", s, trip - parked, t));
    end
  endtask

  task automatic check_vref();
    real error;
    error = model.vref_mv[vref_code] - model.pad_mid_mv;
    $display("vref_code %0d: vref %0.1f mV, pad middle %0.1f mV", vref_code, model.vref_mv[vref_code], model.pad_mid_mv);
    check(error <= 2.0 && error >= -2.0, $sformatf("vref %0.2f mV from the pad's middle level", error));
  endtask

  // data: no error over a run of words
  task automatic check_data(input int count, input string what);
    logic [31:0] errors_before, errors_after, symbols_before, symbols_after;
    read_register(SYMBOL_ERRORS, errors_before);
    read_register(SYMBOLS, symbols_before);
    words(count);
    read_register(SYMBOL_ERRORS, errors_after);
    read_register(SYMBOLS, symbols_after);
    $display("%s: %0d symbol errors in %0d compared", what, errors_after - errors_before, symbols_after - symbols_before);
    check(errors_after == errors_before, $sformatf("%s: %0d symbol errors", what, errors_after - errors_before));
    check(symbols_after - symbols_before >= 16 * (count - 2), $sformatf("%s: only %0d symbols compared", what,
          symbols_after - symbols_before));
  endtask

  task automatic to_data(output bit reached);
    int used;
    train(20000, reached, used);
    $display("training took %0d words, vref_code %0d, scale %0d, code %0d", used, vref_code, scale, dut.code);
    check(reached, $sformatf("training ended in state %0d with flags %0h", dut.state, dut.flags));
  endtask

  // offsets of one seed-1-like draw (CTLE, replica and slicer, at the CTLE output)
  real draw [6] = '{-12.4, 7.9, 21.3, -5.6, 14.2, -18.7};

  // cases
  task automatic case_train_tt();
    bit reached;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    to_data(reached);
    check(dut.flags == '0, $sformatf("flags %0h after training", dut.flags));
    check(dut.cal_fail == '0, $sformatf("cal_fail %0b", dut.cal_fail));
    check_trims(6'b0);
    check_vref();
    if (reached) check_data(200, "data after training");
  endtask

  task automatic case_cal_fail();
    int waited;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    model.offset_mv[3] = 120.0;
    control(CTRL_START, 1'b1);
    waited = 0;
    while (!dut.cal_done && waited < 600) begin
      words(1);
      waited++;
    end
    $display("calibration ended after %0d words, cal_fail %06b", waited, dut.cal_fail);
    check(dut.cal_done && waited < 600, $sformatf("calibration took %0d words", waited));
    check(dut.cal_fail == 6'b001000, $sformatf("cal_fail %06b, wanted slicer 3 alone", dut.cal_fail));
    check_trims(6'b001000);
  endtask

  task automatic case_acquire_all();
    bit reached;
    int home, misses;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    to_data(reached);
    home = dut.code;
    misses = 0;
    for (int start = 0; start < 64; start++) begin
      write_register(OVERRIDE_CODE, 16'(start));
      control(CTRL_OVERRIDE, 1'b1);
      words(40);
      check(dut.code == start, $sformatf("override reached %0d, not %0d", dut.code, start));
      control(CTRL_OVERRIDE, 1'b0);
      to_data(reached);
      // a lock one UI (32 codes) away is as good, the checker finds the pair phase
      if (!reached || circular(dut.code, home, 32) > 3) misses++;
      check(reached && circular(dut.code, home, 32) <= 3,
            $sformatf("from code %0d the loop settled at %0d, home %0d", start, dut.code, home));
      if (reached) check_data(40, $sformatf("data from start code %0d", start));
    end
    $display("acquisition from 64 start codes: %0d misses", misses);
  endtask

  // +votes_seed=N replaces the case's seed for hand runs over many seeds.
  task automatic case_random_votes(input longint unsigned seed);
    bit reached;
    int used, declared;
    longint unsigned chosen;
    if ($value$plusargs("votes_seed=%d", chosen)) seed = chosen;
    $display("random edge votes: seed %0d", seed);
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    declared = 0;
    fork
      // the edge slicers die once they are calibrated, so the votes alone are random
      begin
        wait (dut.state == 4'(ST_ACQ));
        model.set_random_edges(1'b1, seed);
      end
      forever begin
        @(posedge wclk);
        if (dut.provisional || dut.locked) declared++;
      end
    join_none
    train(6000, reached, used);
    disable fork;
    $display("random edge votes: state %0d, flags %0h, %0d words with lock declared", dut.state, dut.flags, declared);
    check(declared == 0, $sformatf("lock declared for %0d words", declared));
    check(!reached && !dut.in_data, "random votes reached data");
    check(dut.flags[FLAG_ACQ_TIMEOUT], "no acquisition time-out flag");
  endtask

  // Training and data under sinusoidal jitter on the far end's launch, with
  // 1 ps rms of random jitter on every sampling instant. +sj_uipp=X replaces
  // the case's amplitude for hand runs.
  task automatic case_train_jitter(input real hz, input real uipp);
    bit reached;
    real chosen;
    if ($value$plusargs("sj_uipp=%f", chosen)) uipp = chosen;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    model.set_random_jitter(1.0, 64'd3);
    model.sj_hz = hz;
    model.sj_uipp = uipp;
    to_data(reached);
    check(dut.flags == '0, $sformatf("flags %0h after training under %0.2f UIpp at %0.0f MHz", dut.flags, uipp,
                                     hz * 1.0e-6));
    if (reached) check_data(2048, $sformatf("data under %0.2f UIpp at %0.0f MHz", uipp, hz * 1.0e-6));
  endtask

  // The far end idles at its top level until the host's request reaches it,
  // 100 words after each go, and one go comes early, during calibration.
  task automatic case_handshake();
    bit reached;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    model.send_idle_top();
    go_delay = 5000;
    far_lag = 100;
    early_go = 1'b1;
    to_data(reached);
    check(dut.flags == 7'(1 << FLAG_GO_EARLY), $sformatf("flags %0h after training, wanted the early go alone",
          dut.flags));
    check_vref();
    if (reached) check_data(100, "data after the handshake");
  endtask

  task automatic case_override();
    bit reached;
    int from, target, last, moves;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    to_data(reached);
    target = (dut.code + 32) % 64;
    write_register(OVERRIDE_CODE, 16'(target));
    control(CTRL_OVERRIDE, 1'b1);
    // the loop is live until the override takes over, so the walk starts where the code is now
    from = dut.code;
    last = from;
    moves = 0;
    for (int w = 0; w < 40; w++) begin
      words(1);
      if (dut.code != last) moves++;
      check(circular(dut.code, last) <= 1, $sformatf("code jumped from %0d to %0d", last, dut.code));
      last = dut.code;
    end
    $display("override from %0d to %0d: %0d moves", from, target, moves);
    check(dut.code == target && moves == circular(from, target),
          $sformatf("override ended at %0d after %0d moves from %0d", dut.code, moves, from));
    control(CTRL_OVERRIDE, 1'b0);
    words(100);
  endtask

  task automatic case_idle();
    bit reached;
    int held;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    to_data(reached);
    model.send_idle_top();
    // the last transitions into the idle level may still vote
    words(8);
    held = dut.code;
    for (int w = 0; w < 500; w++) begin
      words(1);
      if (dut.code != held) begin
        check(1'b0, $sformatf("idle bus: the code walked from %0d to %0d", held, dut.code));
        break;
      end
    end
    check(dut.stuck, "the checker did not flag the idle bus as stuck");
    model.send_prbs(2'd0, 31'h1234567);
    words(40);
    check(dut.seeded, "no reseed after the idle bus");
    if (reached) check_data(100, "data after the idle bus");
  endtask

  task automatic case_burst();
    bit reached;
    logic [31:0] reseeds_before, reseeds_after;
    int home;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    to_data(reached);
    home = dut.code;
    read_register(RESEEDS, reseeds_before);
    model.set_burst(model.generated + 64, 160);
    words(60);
    read_register(RESEEDS, reseeds_after);
    $display("burst: reseeds %0d to %0d, code %0d to %0d", reseeds_before, reseeds_after, home, dut.code);
    check(reseeds_after > reseeds_before, "the checker did not reseed after the burst");
    check(dut.seeded, "the checker is not seeded after the burst");
    check(circular(dut.code, home) <= 3, $sformatf("the code moved from %0d to %0d in the burst", home, dut.code));
    if (reached) check_data(100, "data after the burst");
  endtask

  task automatic case_edge_stuck();
    bit reached;
    int used;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    model.offset_mv[4] = 200.0;
    model.offset_mv[5] = -200.0;
    train(4000, reached, used);
    $display("edge slicers beyond the trim range: state %0d, flags %0h, cal_fail %06b", dut.state, dut.flags,
             dut.cal_fail);
    check(dut.cal_fail == 6'b110000, $sformatf("cal_fail %06b, wanted both edge slicers", dut.cal_fail));
    check(dut.state == ST_FAIL && dut.flags[FLAG_EDGE_CAL], "training went on without edge slicers");
    check(!reached && !dut.locked, "data or lock without edge slicers");
  endtask

  task automatic case_manual();
    logic [31:0] value;
    write_register(VREF, 16'd40);
    write_register(SCALE, 16'd5);
    write_register(TRIM0 + 5'd2, 16'd90);
    control(CTRL_MANUAL, 1'b1);
    words(4);
    read_register(VREF, value);
    check(dut.state == ST_DATA && value == 16'd40 && scale == 4'd5 && trim[20:14] == 7'd90,
          $sformatf("manual: state %0d, vref_code %0d, scale %0d, trim2 %0d", dut.state, vref_code, scale,
                    trim[20:14]));
    control(CTRL_MANUAL, 1'b0);
    words(4);
    check(dut.state == ST_IDLE && !dut.in_data, $sformatf("leaving manual left state %0d", dut.state));
    check(vref_code == 6'd19 && scale == 4'd4 && trim[20:14] == 7'd64,
          $sformatf("leaving manual gave vref_code %0d, scale %0d, trim2 %0d, not the untrained 19, 4 and 64", vref_code,
                    scale, trim[20:14]));
  endtask

  // host port monitors: the hclk edge that takes each access as a phase of
  // the word clock, and what the word domain does with it
  localparam int PHASE_BINS = 20;
  localparam int WORD_PS = 2000;
  localparam int WATCHDOG_CYCLES = 64;

  time last_wclk_rise = 0;
  int  phase_hits [PHASE_BINS];
  int  takes = 0, write_takes = 0, go_pulses = 0, restart_pulses = 0, start_pulses = 0;
  bit  record_symbols = 1'b0;
  logic [31:0] symbols_history [$];

  initial for (int b = 0; b < PHASE_BINS; b++) phase_hits[b] = 0;

  always @(posedge wclk) last_wclk_rise = $time;

  always @(posedge hclk) if (reg_write || reg_read)
    phase_hits[int'((($time - last_wclk_rise) % WORD_PS) * PHASE_BINS / WORD_PS)]++;

  // Sampled mid-word, so each count sees a one-word pulse exactly once.
  always @(negedge wclk) begin
    if (dut.regs_i.take) begin
      takes++;
      if (dut.regs_i.command_write) write_takes++;
    end
    if (dut.start) start_pulses++;
    if (dut.go) go_pulses++;
    if (dut.reg_restart) restart_pulses++;
    if (record_symbols) symbols_history.push_back(dut.symbols_checked);
  end

  int unsigned random_state = 32'd1733;

  function automatic int unsigned next_random();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state;
  endfunction

  // A write of a register that leaves the lane alone outside manual mode,
  // checked against the word domain's copy as soon as busy falls. Bits above
  // the field are random, and must be dropped.
  task automatic random_manual_write(output int writes);
    int unsigned r, field;
    int slot;
    r = next_random();
    field = next_random();
    writes = 1;
    case (r % 4)
      0: begin
        write_register(OVERRIDE_CODE, field);
        check(dut.override_code == field[5:0], $sformatf("OVERRIDE_CODE write %08h landed as %0d", field,
                                                          dut.override_code));
      end
      1: begin
        write_register(VREF, field);
        check(dut.manual_vref_code == field[5:0], $sformatf("VREF write %08h landed as %0d", field,
                                                             dut.manual_vref_code));
      end
      2: begin
        write_register(SCALE, field);
        check(dut.manual_scale == field[3:0], $sformatf("SCALE write %08h landed as %0d", field, dut.manual_scale));
      end
      default: begin
        slot = (r >> 8) % 6;
        write_register(TRIM0 + 5'(slot), field);
        check(dut.manual_trim[7*slot +: 7] == field[6:0], $sformatf("TRIM%0d write %08h landed as %0d", slot, field,
                                                                    dut.manual_trim[7*slot +: 7]));
      end
    endcase
  endtask

  // The host clock runs at 1733 ps against the word clock's 2000 ps, which
  // share no factor, so the access edges walk through every phase of the word.
  task automatic case_host_async();
    localparam int ACCESSES = 600;
    bit reached;
    int writes, reads, go_wanted, restart_wanted, takes_before, write_takes_before;
    int first_index, carry_reads, symbol_reads, written;
    logic [5:0] override_copy;
    logic [5:0] loop_copy;
    logic [31:0] value, last_value;
    int unsigned r;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    check(host_period == 1733, $sformatf("host clock at %0d ps", host_period));

    // random writes and reads in IDLE, go and checker restart among them
    writes = 0;
    reads = 0;
    go_wanted = 0;
    restart_wanted = 0;
    takes_before = takes;
    write_takes_before = write_takes;
    go_pulses = 0;
    restart_pulses = 0;
    start_pulses = 0;
    override_copy = dut.override_code;
    loop_copy = {dut.lock_window, dut.loop_threshold};
    for (int n = 0; n < ACCESSES; n++) begin
      repeat (next_random() % 8) @(negedge hclk);
      r = next_random();
      case (r % 8)
        0: begin
          value = next_random() & 32'hffff_fc22;
          write_register(CTRL, value);
          writes++;
          go_wanted += value[1];
          restart_wanted += value[5];
        end
        1: begin
          value = next_random();
          write_register(LOOP, value);
          writes++;
          loop_copy = value[5:0];
          check({dut.lock_window, dut.loop_threshold} == loop_copy, $sformatf("LOOP write %08h landed as %02h",
                value, {dut.lock_window, dut.loop_threshold}));
        end
        2, 3: begin
          random_manual_write(written);
          writes += written;
          override_copy = dut.override_code;
        end
        4: begin
          read_register(CTRL, value);
          reads++;
          check(value == 32'd0, $sformatf("CTRL read %08h", value));
        end
        5: begin
          read_register(OVERRIDE_CODE, value);
          reads++;
          check(value == 32'(override_copy), $sformatf("OVERRIDE_CODE read %08h, written %0d", value, override_copy));
        end
        6: begin
          read_register(LOOP, value);
          reads++;
          check(value == 32'(loop_copy), $sformatf("LOOP read %08h, written %02h", value, loop_copy));
        end
        default: begin
          read_register(STATUS, value);
          reads++;
          check(value[3:0] == 4'(ST_IDLE) && value[31:14] == '0, $sformatf("STATUS read %08h in IDLE", value));
        end
      endcase
    end
    words(4);
    $display("host_async: %0d writes and %0d reads in IDLE, %0d go and %0d restart pulses", writes, reads, go_pulses,
             restart_pulses);
    check(takes - takes_before == writes + reads && write_takes - write_takes_before == writes,
          $sformatf("%0d accesses taken (%0d writes) for %0d issued (%0d writes)", takes - takes_before,
                    write_takes - write_takes_before, writes + reads, writes));
    check(go_pulses == go_wanted && restart_pulses == restart_wanted && start_pulses == 0,
          $sformatf("%0d go and %0d restart pulse words for %0d and %0d written, %0d start", go_pulses,
                    restart_pulses, go_wanted, restart_wanted, start_pulses));
    write_register(LOOP, 32'h32);

    // SYMBOLS in data up past the carry into bit 16, read at random phases
    to_data(reached);
    record_symbols = 1'b1;
    last_value = '0;
    carry_reads = 0;
    symbol_reads = 0;
    for (int n = 0; n < 20000 && last_value < 32'h0001_0200 && reached; n++) begin
      repeat (next_random() % 8) @(negedge hclk);
      if (next_random() % 4 == 0) begin
        random_manual_write(written);
        continue;
      end
      first_index = symbols_history.size() - 1;
      read_register(SYMBOLS, value);
      symbol_reads++;
      begin
        bit held;
        held = 1'b0;
        for (int i = (first_index < 0 ? 0 : first_index); i < symbols_history.size(); i++)
          if (symbols_history[i] == value) held = 1'b1;
        check(held, $sformatf("SYMBOLS read %08h, a value the counter never held during the read", value));
        if (first_index >= 0 && symbols_history[first_index] < 32'h0001_0000 &&
            symbols_history[symbols_history.size() - 1] >= 32'h0001_0000) begin
          carry_reads++;
          $display("read across the carry: %08h to %08h during the read, %08h read", symbols_history[first_index],
                   symbols_history[symbols_history.size() - 1], value);
        end
      end
      check(value >= last_value, $sformatf("SYMBOLS went back from %08h to %08h", last_value, value));
      last_value = value;
    end
    record_symbols = 1'b0;
    $display("host_async: %0d SYMBOLS reads in data up to %08h, %0d across the carry", symbol_reads, last_value,
             carry_reads);
    check(last_value >= 32'h0001_0000 && carry_reads > 0,
          $sformatf("SYMBOLS reached %08h with %0d reads across the carry", last_value, carry_reads));

    for (int b = 0; b < PHASE_BINS; b++) begin
      $display("access phase %4d to %4d ps: %0d", b * WORD_PS / PHASE_BINS, (b + 1) * WORD_PS / PHASE_BINS,
               phase_hits[b]);
      check(phase_hits[b] >= 10, $sformatf("only %0d accesses at %0d ps into the word", phase_hits[b],
                                           b * WORD_PS / PHASE_BINS));
    end
  endtask

  // Stop ck2 during calibration, with a read in flight. The host must see
  // the calibration time-out and the lost clock within the watchdog's limit,
  // plus the synchronisers and its own reads, and each later access must end
  // at once.
  task automatic case_clock_stop_cal();
    logic [31:0] value, flags_seen;
    time stopped;
    int cycles, longest;
    for (int s = 0; s < 6; s++) model.offset_mv[s] = draw[s];
    write_register(OVERRIDE_CODE, 32'd17);
    control(CTRL_START, 1'b1);
    for (int w = 0; w < 200 && !dut.cal_busy; w++) words(1);
    words(5);
    check(dut.cal_busy && dut.state == 4'd1, $sformatf("calibration not running (state %0d)", dut.state));

    fork
      read_register(SYMBOLS, value);
      begin
        repeat (2) @(negedge hclk);
        stop_ck2();
        stopped = $time;
      end
    join
    $display("the read in flight was released after %0d hclk cycles", host_cycles);
    check(host_cycles < WATCHDOG_CYCLES + 20, $sformatf("the read in flight was released after %0d hclk cycles",
                                                        host_cycles));

    flags_seen = '0;
    while (!(flags_seen[0] && flags_seen[7]) && $time - stopped < 400 * host_period) read_register(FLAGS, flags_seen);
    cycles = int'(($time - stopped) / host_period);
    $display("clock stopped in CAL: FLAGS %02h after %0d hclk cycles", flags_seen, cycles);
    check(flags_seen[0] && flags_seen[7], $sformatf("FLAGS %02h with ck2 stopped in calibration", flags_seen));
    check(cycles <= WATCHDOG_CYCLES + 26, $sformatf("time-out shown %0d hclk cycles after the stop", cycles));

    longest = 0;
    for (int n = 0; n < 40; n++) begin
      case (n % 4)
        0: read_register(FLAGS, value);
        1: read_register(STATUS, value);
        2: read_register(SYMBOLS, value);
        default: write_register(OVERRIDE_CODE, 32'd40);
      endcase
      if (host_cycles > longest) longest = host_cycles;
      if (n % 4 == 0) check(value[7:0] == 8'h81, $sformatf("FLAGS %02h while stopped", value[7:0]));
      if (n % 4 == 1) check(value[14], $sformatf("STATUS %08h while stopped shows no lost clock", value));
    end
    $display("accesses while stopped: the longest took %0d hclk cycles", longest);
    check(longest <= 3, $sformatf("an access took %0d hclk cycles while the clock was lost", longest));
    check(dut.state == 4'd1 && ck2 === 1'b0, "state or ck2 moved while stopped");

    run_ck2();
    words(20);
    $display("clock back: state %0d, flags %02h, override code %0d", dut.state, dut.flags, dut.override_code);
    check(dut.state == 4'(ST_FAIL) && dut.flags == 7'b0000001,
          $sformatf("state %0d, flags %02h after the clock returned", dut.state, dut.flags));
    check(dut.override_code == 6'd17, "a write made while the clock was lost landed");
    read_register(FLAGS, value);
    check(value == 32'h81, $sformatf("FLAGS %08h after the clock returned", value));
    read_register(STATUS, value);
    check(value[3:0] == 4'(ST_FAIL) && !value[14], $sformatf("STATUS %08h after the clock returned", value));

    control(CTRL_START, 1'b1);
    read_register(FLAGS, value);
    check(value == 32'h0, $sformatf("FLAGS %08h after a new start", value));
    read_register(STATUS, value);
    check(value[3:0] == 4'd1, $sformatf("STATUS %08h after a new start", value));
  endtask

  // Reset with ck2 held stopped: outputs known, the host port answering and
  // the lost clock flagged, then the clock starts and the port works.
  task automatic case_clock_stop_reset();
    logic [31:0] value;
    int longest;
    stop_ck2();
    @(negedge hclk);
    rstn = 1'b0;
    #20000;
    check(!$isunknown({sel, trim, vref_code, scale, zero, park, reg_read_data, reg_busy}) && !reg_busy,
          "unknown output or busy with rstn low and ck2 stopped");
    rstn = 1'b1;
    repeat (4) @(negedge hclk);
    check(!$isunknown({sel, trim, vref_code, scale, zero, park, reg_read_data, reg_busy}),
          "unknown output after release with ck2 stopped");

    longest = 0;
    for (int a = 0; a < 32; a++) begin
      read_register(5'(a), value);
      if (host_cycles > longest) longest = host_cycles;
      check(!$isunknown(value), $sformatf("read of %02h unknown with ck2 stopped", a));
    end
    write_register(OVERRIDE_CODE, 32'd9);
    if (host_cycles > longest) longest = host_cycles;
    $display("accesses with ck2 stopped through reset: the longest took %0d hclk cycles", longest);
    check(longest < WATCHDOG_CYCLES + 20, $sformatf("an access held busy %0d hclk cycles with ck2 stopped", longest));
    read_register(FLAGS, value);
    check(value == 32'h80, $sformatf("FLAGS %08h with ck2 stopped through reset", value));
    read_register(STATUS, value);
    check(value == 32'h4000, $sformatf("STATUS %08h with ck2 stopped through reset", value));
    check(!$isunknown({sel, trim, vref_code, scale, zero, park, reg_read_data, reg_busy}),
          "unknown output after the reads with ck2 stopped");

    run_ck2();
    words(20);
    read_register(STATUS, value);
    check(value[3:0] == 4'(ST_IDLE) && !value[14], $sformatf("STATUS %08h once ck2 runs", value));
    read_register(FLAGS, value);
    check(value == 32'h80, $sformatf("FLAGS %08h once ck2 runs, the lost clock kept", value));
    check(dut.override_code == 6'd0, "a write made while the clock was lost landed");
    write_register(OVERRIDE_CODE, 32'd9);
    read_register(OVERRIDE_CODE, value);
    check(value == 32'd9 && dut.override_code == 6'd9, $sformatf("OVERRIDE_CODE read %08h once ck2 runs", value));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("FAIL 0: no +case=NAME given");
      $display("VERDICT none checks=1 failed=1");
      $finish;
    end
    #1 rstn = 1'b0;
    #20000 rstn = 1'b1;
    words(4);
    previous_sel = sel;
    watch_sel = 1'b1;
    write_register(CTRL, ctrl);

    if (case_name == "train_tt")                 case_train_tt();
    else if (case_name == "cal_fail")            case_cal_fail();
    else if (case_name == "acquire_all")         case_acquire_all();
    else if (case_name == "random_votes")        case_random_votes(64'd7);
    else if (case_name == "random_votes_seed3")  case_random_votes(64'd3);
    else if (case_name == "random_votes_seed11") case_random_votes(64'd11);
    else if (case_name == "train_jitter_2mhz")   case_train_jitter(2.0e6, 0.3);
    else if (case_name == "train_jitter_100mhz") case_train_jitter(1.0e8, 0.1);
    else if (case_name == "handshake")           case_handshake();
    else if (case_name == "override")            case_override();
    else if (case_name == "idle")                case_idle();
    else if (case_name == "burst")               case_burst();
    else if (case_name == "edge_stuck")          case_edge_stuck();
    else if (case_name == "manual")              case_manual();
    else if (case_name == "host_async")          case_host_async();
    else if (case_name == "clock_stop_cal")      case_clock_stop_cal();
    else if (case_name == "clock_stop_reset")    case_clock_stop_reset();
    else check(1'b0, {"unknown case ", case_name});

    check(sel_faults == 0, $sformatf("%0d sel faults in %0d changes", sel_faults, sel_changes));
    check(model.assert_failures == 0, $sformatf("%0d model assertions failed", model.assert_failures));
    check(model.ctle.outside_grid == 0, $sformatf("the CTLE left its device tables' grid %0d times",
                                                  model.ctle.outside_grid));
    $display("symbols simulated: %0d", model.symbols);
    $display("VERDICT %s checks=%0d failed=%0d", case_name, checks, failed);
    $finish;
  end

endmodule
