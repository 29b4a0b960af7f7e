`timescale 1ps/1ps

// Real-number model of the analog lane around the logic. The pad is a sum of
// pulse responses of the far end, channel and termination, the CTLE is its own
// circuit integrated in time from the pad and vref (ctle_model), the
// references lag their codes, six slicers compare against trims and offsets,
// and the interpolator sets every instant from the decoded sel bus. The model
// runs from its own ck2 cycle and decides only at the four data and four edge
// instants of each cycle.
module lane_model (
  input  logic        rstn,
  input  logic [31:0] sel,
  input  logic [41:0] trim,
  input  logic [5:0]  vref_code,
  input  logic [3:0]  scale,
  input  logic        zero,
  input  logic        park,
  output logic        ck2,
  output logic [11:0] q
);

  localparam int  RING          = 1024;
  localparam int  MASK          = RING - 1;
  localparam real FAR_LEAD_PS   = 4000.0;
  localparam real FAR_START_PS  = 10.0;
  localparam real Q_DELAY_PS    = 50.0;
  localparam int  ASSERT_PRINTS = 100;
  localparam int  HISTORY       = 65536;
  localparam int  PULSE_CAPACITY = 16384;
  localparam int  RESTART_PS    = 8192;
  // the CTLE's pulse response counts as settled below this share of its peak
  localparam real SETTLED_SHARE = 1.0e-4;

  localparam logic [1:0] CKD = 2'd0, CKDB = 2'd1, CKE = 2'd2, CKEB = 2'd3;
  localparam int PRBS = 0, MID = 1, IDLE_TOP = 2, FROM_FILE = 3;

  // impairment controls
  int          pattern      = MID;
  logic [1:0]  prbs_select  = 2'd0;
  logic [30:0] prbs_seed    = '1;
  real         offset_mv [6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  real         sj_uipp      = 0.0;
  real         sj_hz        = 0.0;
  real         rj_ps        = 0.0;
  bit          random_edges = 1'b0;
  bit          q_allowance  = 1'b0;
  real         q_ps         = 6.0;
  int          burst_start  = 0;
  int          burst_count  = 0;

  // results
  longint      symbols         = 0;
  longint      q_errors        = 0;
  longint      q_checked       = 0;
  longint      data_errors     = 0;
  int          assert_failures = 0;

  // sampling instants of the last cycle, random jitter included
  real         data_instant [4] = '{0.0, 0.0, 0.0, 0.0};
  real         edge_instant [4] = '{0.0, 0.0, 0.0, 0.0};

  // The loop's placement of each data instant against the pulse peak of the
  // symbol it decides, kept apart for ckd and ckdb. Random jitter is left
  // out, because the budget carries it as a term of its own.
  bit          track_phase = 1'b0;
  longint      phase_count [2] = '{0, 0};
  real         phase_sum   [2] = '{0.0, 0.0};
  real         phase_min   [2] = '{0.0, 0.0};
  real         phase_max   [2] = '{0.0, 0.0};
  int          prbs_start_symbol = -1;
  int          decided_symbol    = -1;

  // pattern read from a file
  int          listed [$];
  int          listed_length     = 0;
  int          listed_next       = 0;
  int          file_start_symbol = -1;
  string       listed_name       = "";

  // corner and tables
  string folder;
  real ui_ps, wck_period_ps, launch_ps, pad_mid_mv, vref_tau_ps, pulse_step_ps, zero_threshold_mv;
  real pulse_mv [PULSE_CAPACITY];
  int  pulse_rows;
  real pulse_start_ps, pulse_end_ps, pad_peak_ps;
  // peak and end of the CTLE output's own pulse response, from its equations
  real pulse_peak_ps, settle_ps;

  // the CTLE's integration and its output on whole ps
  bit     ctle_started = 1'b0;
  longint ctle_time = 0;
  real    history [HISTORY];
  int     pad_cursor = 0;
  int     outside_seen = 0;
  real    first_grid_exit_ps = -1.0;
  real vref_mv [64];
  real scale_mv [16];
  real trim_mv [128];
  real pi_ps [4][64];
  bit  tables_ready = 1'b0;

  // control snapshots, taken once a cycle
  int  code = 0;
  int  wraps = 0;
  real trip_now [6];
  bit  park_now = 1'b0;
  bit  zero_now = 1'b0;
  logic [31:0] last_sel = '0;
  logic [5:0]  last_vref_code = '0;
  real last_threshold_target = 0.0;
  bit  references_set = 1'b0;
  longint cycle = 0;
  longint last_step_cycle = -8;

  // lag nodes
  real vref_start, vref_target, vref_since, vref_settled;
  real threshold_start, threshold_target, threshold_since, threshold_settled;

  // far-end symbol ring
  byte sent [RING];
  real launch_time [RING];
  int  first_symbol = 0;
  int  generated = 0;
  int  cursor = 0;
  real sj_phase = 0.0;
  longint unsigned rj_state   = 64'h2545f4914f6cdd1d;
  longint unsigned edge_state = 64'h9e3779b97f4a7c15;
  bit  reload = 1'b0;

  // assertions
  task automatic report_assert(input string message);
    assert_failures++;
    if (assert_failures <= ASSERT_PRINTS)
      $display("MODEL ASSERT %0t: %s", $time, message);
    if (assert_failures == ASSERT_PRINTS)
      $display("MODEL ASSERT %0t: further failures are only counted", $time);
  endtask

  function automatic void stop(input string message);
    $display("FAIL lane_model: %s (tables in %s)", message, folder);
    $fatal(1, "lane_model stopped");
  endfunction

  // testbench controls
  // A new pattern leaves the far end at its next word and reaches the pad
  // FAR_LEAD_PS later, so the testbench sees it about two words after the call.
  task automatic send_prbs(input logic [1:0] select, input logic [30:0] seed);
    prbs_select = select;
    prbs_seed   = seed;
    pattern     = PRBS;
    reload      = 1'b1;
  endtask

  task automatic send_mid();
    pattern = MID;
  endtask

  task automatic send_idle_top();
    pattern = IDLE_TOP;
  endtask

  task automatic clear_phase();
    phase_count = '{0, 0};
    phase_sum   = '{0.0, 0.0};
    phase_min   = '{0.0, 0.0};
    phase_max   = '{0.0, 0.0};
  endtask

  task automatic set_random_jitter(input real rms_ps, input longint unsigned seed);
    rj_ps    = rms_ps;
    rj_state = (seed == 0) ? 64'h2545f4914f6cdd1d : seed;
  endtask

  task automatic set_random_edges(input bit on, input longint unsigned seed);
    random_edges = on;
    edge_state   = (seed == 0) ? 64'h9e3779b97f4a7c15 : seed;
  endtask

  // A burst moves every symbol in it to the next level up (-1 to 0, 0 to +1,
  // +1 to -1), so each one is an error. It can only touch symbols not yet
  // sent, and a start already behind the far end is moved up to the next
  // symbol the far end makes (generated).
  task automatic set_burst(input int start, input int count);
    burst_start = (start < generated) ? generated : start;
    burst_count = count;
    if (start < generated)
      $display("lane_model: burst moved from symbol %0d to %0d", start, generated);
  endtask

  // tables and the CTLE
  table_file reader ();
  ctle_model ctle ();

  // pattern from a file, one symbol a line
  task automatic send_file(input string name);
    string line;
    int    fd, line_number;
    fd = $fopen(name, "r");
    if (fd == 0) stop($sformatf("cannot open the symbol file %s", name));
    listed.delete();
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      reader.split(line);
      if (reader.token_count == 0) continue;
      if (reader.token_count != 1)
        stop($sformatf("%s line %0d: %0d fields, one symbol a line wanted", name, line_number, reader.token_count));
      if (reader.tokens[0] == "-1") listed.push_back(-1);
      else if (reader.tokens[0] == "0") listed.push_back(0);
      else if (reader.tokens[0] == "+1" || reader.tokens[0] == "1") listed.push_back(1);
      else stop($sformatf("%s line %0d: '%s' is not a symbol (-1, 0 or +1)", name, line_number, reader.tokens[0]));
    end
    $fclose(fd);
    if (listed.size() == 0) stop($sformatf("%s holds no symbol", name));
    listed_name = name;
    listed_length = listed.size();
    listed_next = 0;
    file_start_symbol = -1;
    pattern = FROM_FILE;
  endtask

  // rows indexed by code, first column the code itself
  task automatic check_codes(input string name, input int columns);
    for (int row = 0; row < reader.cell_rows; row++)
      if (reader.cells[row * columns] != real'(row))
        stop($sformatf("%s row %0d carries code %f", name, row, reader.cells[row * columns]));
  endtask

  task automatic read_corner();
    reader.read_keys("corner.txt");
    reader.expect_keys("corner.txt", "ui_ps wck_period_ps launch_ps pad_mid_mv vref_tau_ps pulse_step_ps zero_threshold_mv");
    ui_ps             = reader.value_of["ui_ps"];
    wck_period_ps     = reader.value_of["wck_period_ps"];
    launch_ps         = reader.value_of["launch_ps"];
    pad_mid_mv        = reader.value_of["pad_mid_mv"];
    vref_tau_ps       = reader.value_of["vref_tau_ps"];
    pulse_step_ps     = reader.value_of["pulse_step_ps"];
    zero_threshold_mv = reader.value_of["zero_threshold_mv"];
    if (ui_ps <= 0.0 || pulse_step_ps <= 0.0 || vref_tau_ps < 0.0)
      stop("corner.txt: ui_ps and pulse_step_ps must be positive, vref_tau_ps not negative");
    if (wck_period_ps < 2.0 * ui_ps - 1.0e-6 || wck_period_ps > 2.0 * ui_ps + 1.0e-6)
      stop("corner.txt: wck_period_ps must be two UI for a half-rate lane");
    // the CTLE is integrated on the pulse's own 1 ps grid
    if (pulse_step_ps != 1.0) stop("corner.txt: pulse_step_ps must be 1, the CTLE's time step");
  endtask

  task automatic load_tables();
    real peak;
    if (!$value$plusargs("tables=%s", folder)) stop("no +tables=FOLDER given");
    reader.folder = folder;
    read_corner();

    // the pad's pulse
    reader.read_table("pulse.txt", 2, 0);
    pulse_rows = reader.cell_rows;
    if (pulse_rows > PULSE_CAPACITY) stop($sformatf("pulse.txt has %0d rows, at most %0d", pulse_rows, PULSE_CAPACITY));
    pulse_start_ps = reader.cells[0];
    if (pulse_start_ps < 0.0) stop("pulse.txt starts before the launch");
    peak = 0.0;
    for (int i = 0; i < pulse_rows; i++) begin
      real expected;
      expected = pulse_start_ps + i * pulse_step_ps;
      if (reader.cells[2 * i] < expected - 0.01 * pulse_step_ps || reader.cells[2 * i] > expected + 0.01 * pulse_step_ps)
        stop($sformatf("pulse.txt row %0d at %f ps, %f ps wanted", i, reader.cells[2 * i], expected));
      pulse_mv[i] = reader.cells[2 * i + 1];
      if (pulse_mv[i] > peak) begin
        peak = pulse_mv[i];
        pad_peak_ps = reader.cells[2 * i];
      end
    end
    pulse_end_ps = pulse_start_ps + (pulse_rows - 1) * pulse_step_ps;
    if (peak <= 0.0) stop("pulse.txt has no positive peak");
    if (pulse_mv[pulse_rows - 1] > 0.05 * peak || pulse_mv[pulse_rows - 1] < -0.05 * peak)
      stop($sformatf("pulse.txt ends at %f mV, more than 5 %% of its %f mV peak", pulse_mv[pulse_rows - 1], peak));
    trim_pulse();
    if (pulse_end_ps + FAR_LEAD_PS + 8.0 * wck_period_ps > RING * ui_ps)
      stop($sformatf("pulse.txt lasts %f ps, too long for the symbol ring", pulse_end_ps));

    // references and trims
    reader.read_table("vref.txt", 2, 64);
    check_codes("vref.txt", 2);
    for (int i = 0; i < 64; i++) vref_mv[i] = reader.cells[2 * i + 1];

    reader.read_table("scale.txt", 2, 16);
    check_codes("scale.txt", 2);
    for (int i = 0; i < 16; i++) scale_mv[i] = reader.cells[2 * i + 1];

    reader.read_table("trim.txt", 2, 128);
    check_codes("trim.txt", 2);
    for (int i = 0; i < 128; i++) trim_mv[i] = reader.cells[2 * i + 1];

    // Each slicer's own trip at trim code 64 against the table's, so a bench
    // that adds its own offsets adds them to these.
    reader.read_table("offset.txt", 2, 6);
    check_codes("offset.txt", 2);
    for (int s = 0; s < 6; s++) offset_mv[s] = reader.cells[2 * s + 1];

    // interpolator
    reader.read_table("pi.txt", 5, 64);
    check_codes("pi.txt", 5);
    for (int i = 0; i < 64; i++)
      for (int column = 0; column < 4; column++) begin
        pi_ps[column][i] = reader.cells[5 * i + column + 1];
        if (i > 0 && pi_ps[column][i] <= pi_ps[column][i - 1])
          stop($sformatf("pi.txt column %0d does not increase at code %0d", column + 1, i));
      end
    for (int column = 0; column < 4; column++)
      if (pi_ps[column][63] - pi_ps[column][0] >= wck_period_ps)
        stop($sformatf("pi.txt column %0d spans more than one WCK period", column + 1));

    // the CTLE
    ctle.load(folder);
    check_level_order();
    ctle_pulse();

    $display("lane_model: tables from %s, pad pulse peak %f mV at %f ps, CTLE pulse peak at %f ps, settled by %f ps",
             folder, peak, pad_peak_ps, pulse_peak_ps, settle_ps);
  endtask

  // The exact zeros before the channel delay and after the tail are dropped
  // (one kept each side for the interpolation), so the pulse sum visits only
  // the symbols that can add to it.
  task automatic trim_pulse();
    int first, last;
    first = 0;
    while (first < pulse_rows - 1 && pulse_mv[first + 1] == 0.0) first++;
    last = pulse_rows - 1;
    while (last > first + 1 && pulse_mv[last - 1] == 0.0) last--;
    for (int i = first; i <= last; i++) pulse_mv[i - first] = pulse_mv[i];
    pulse_rows = last - first + 1;
    pulse_start_ps += first * pulse_step_ps;
    pulse_end_ps = pulse_start_ps + (pulse_rows - 1) * pulse_step_ps;
  endtask

  // The CTLE's DC output must rise with the pad over the pad's range, here
  // with vref at the middle of its codes.
  task automatic check_level_order();
    real previous, output_mv, pad_mv, low_mv, high_mv;
    bit  solved;
    low_mv = pad_mid_mv - 250.0;
    high_mv = pad_mid_mv + 250.0;
    previous = 0.0;
    for (int i = 0; i <= 50; i++) begin
      pad_mv = low_mv + (high_mv - low_mv) * i / 50.0;
      output_mv = ctle.dc_output_mv(pad_mv * 1.0e-3, vref_mv[32] * 1.0e-3, 1'b0, solved);
      if (!solved) stop($sformatf("the CTLE has no operating point with the pad at %f mV", pad_mv));
      if (i > 0 && output_mv <= previous)
        report_assert($sformatf("level order: the CTLE's DC output falls at a pad of %f mV", pad_mv));
      previous = output_mv;
    end
  endtask

  // The CTLE's own response to one +1 symbol at the pad, vref at the pad's
  // middle level: its peak sets which symbol an instant decides, and its end
  // how long the middle level must last to clear the lane.
  task automatic ctle_pulse();
    real rest, response, peak, pad;
    int  steps;
    if (!ctle.dc(pad_mid_mv * 1.0e-3, pad_mid_mv * 1.0e-3, 1'b0, 1'b1)) stop("the CTLE has no operating point at the middle level");
    rest = ctle.output_mv();
    steps = $rtoi(pulse_end_ps) + 4000;
    peak = 0.0;
    settle_ps = pulse_end_ps;

    // The last instant above the settled share of the running peak is the
    // last one above that of the whole peak, since the response at the peak
    // itself is above it and the running peak no longer moves after it.
    for (int t = 1; t <= steps; t++) begin
      pad = pad_mid_mv + pulse_at(real'(t));
      if (!ctle.step(pad * 1.0e-3, pad_mid_mv * 1.0e-3, 1'b0)) stop("the CTLE's equations are singular on its pulse");
      response = ctle.output_mv() - rest;
      if (response > peak) begin
        peak = response;
        pulse_peak_ps = t;
      end
      if (response > SETTLED_SHARE * peak || response < -SETTLED_SHARE * peak) settle_ps = t;
    end
    if (peak <= 0.0) stop("the CTLE's output has no positive pulse");
    if (settle_ps >= steps - 100) stop($sformatf("the CTLE's pulse response has not settled %0d ps after the launch", steps));
    ctle_started = 1'b0;
  endtask

  // the pad's pulse at t after a symbol's launch
  function automatic real pulse_at(input real t);
    real position;
    int  i;
    position = (t - pulse_start_ps) / pulse_step_ps;
    if (position < 0.0 || position >= pulse_rows - 1) return 0.0;
    i = $rtoi(position);
    return pulse_mv[i] + (position - i) * (pulse_mv[i + 1] - pulse_mv[i]);
  endfunction

  // random numbers
  function automatic longint unsigned xorshift(input longint unsigned state);
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return state;
  endfunction

  function automatic real uniform(input longint unsigned state);
    return (real'(state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    rj_state = xorshift(rj_state);
    u1 = uniform(rj_state);
    rj_state = xorshift(rj_state);
    u2 = uniform(rj_state);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // j_k: sinusoidal jitter on the data launch, WCK clean
  function automatic real data_jitter();
    if (sj_hz <= 0.0) return 0.0;
    sj_phase += 6.283185307179586 * sj_hz * ui_ps * 1.0e-12;
    if (sj_phase >= 6.283185307179586) sj_phase -= 6.283185307179586;
    return 0.5 * sj_uipp * ui_ps * $sin(sj_phase);
  endfunction

  // r: random jitter, a fresh draw for every slicer instant
  function automatic real sample_jitter();
    if (rj_ps <= 0.0) return 0.0;
    return rj_ps * gaussian();
  endfunction

  // pulse superposition
  // A long idle stretch leaves a cursor behind, and it can fall out of the
  // ring; it restarts from the oldest symbol the ring still holds.
  function automatic int seek_from(input int from, input real t);
    int k;
    k = (from < generated - RING + 1) ? generated - RING + 1 : from;
    while (k + 1 < generated && launch_time[(k + 1) & MASK] <= t) k++;
    while (k > first_symbol && launch_time[k & MASK] > t) k--;
    return k;
  endfunction

  function automatic void seek(input real t);
    cursor = seek_from(cursor, t);
  endfunction

  // pad voltage above its middle level
  function automatic real y_lin(input real t);
    real sum, position;
    int  oldest, i, level;
    pad_cursor = seek_from(pad_cursor, t - pulse_start_ps);
    oldest = (generated - RING > first_symbol) ? generated - RING : first_symbol;
    sum = 0.0;
    // pulse_step_ps is 1, so the position needs no division
    for (int k = pad_cursor; k >= oldest; k--) begin
      position = t - launch_time[k & MASK] - pulse_start_ps;
      if (position >= pulse_rows - 1) break;
      // The symbol is widened to int first, because Verilator converts a byte to real through its slow
      // wide-integer path.
      level = int'(sent[k & MASK]);
      if (level != 0 && position >= 0.0) begin
        i = $rtoi(position);
        sum += level * (pulse_mv[i] + (position - i) * (pulse_mv[i + 1] - pulse_mv[i]));
      end
    end
    return sum;
  endfunction

  // vref and threshold lag
  function automatic real lag(input real start, input real target, input real since, input real t);
    if (t <= since) return start;
    return target + (start - target) * $exp((since - t) / vref_tau_ps);
  endfunction

  function automatic real v_ref(input real t);
    if (t >= vref_settled) return vref_target;
    return lag(vref_start, vref_target, vref_since, t);
  endfunction

  function automatic real threshold(input real t);
    if (t >= threshold_settled) return threshold_target;
    return lag(threshold_start, threshold_target, threshold_since, t);
  endfunction

  // CTLE output y(t)
  // The CTLE is integrated on whole ps up to just past t, with the controls
  // as they stand, and its output kept for HISTORY ps so that instants and the
  // waveform writer can look back.
  // HISTORY is a power of two, so the slot survives the truncation to int
  function automatic int slot(input longint t);
    return int'(t) & (HISTORY - 1);
  endfunction

  function automatic void advance(input real t);
    longint target;
    real    pad, reference, decay, remaining;
    bit     lagging;
    target = longint'($floor(t)) + 1;

    // After a long pause (a reset), the integration starts again from the operating point RESTART_PS
    // before the target: the CTLE forgets its start within a few of its 0.3 ns time constants.
    if (ctle_started && target - ctle_time > longint'(HISTORY) / 2) ctle_started = 1'b0;
    if (!ctle_started) begin
      ctle_time = target - longint'(RESTART_PS);
      pad = pad_mid_mv + y_lin(real'(ctle_time));
      if (!ctle.dc(pad * 1.0e-3, v_ref(real'(ctle_time)) * 1.0e-3, park_now, 1'b1))
        stop($sformatf("the CTLE has no operating point at %0d ps", ctle_time));
      history[slot(ctle_time)] = ctle.output_mv();
      ctle_started = 1'b1;
    end

    // vref's lag decays by the same factor every ps, so it is stepped rather
    // than taken from an exponential at every step
    lagging = real'(ctle_time) + 1.0 < vref_settled && real'(ctle_time) + 1.0 > vref_since;
    decay = (vref_tau_ps > 0.0) ? $exp(-1.0 / vref_tau_ps) : 0.0;
    remaining = lagging ? (v_ref(real'(ctle_time)) - vref_target) : 0.0;
    while (ctle_time < target) begin
      ctle_time++;
      pad = pad_mid_mv + y_lin(real'(ctle_time));
      if (lagging && real'(ctle_time) < vref_settled) begin
        remaining *= decay;
        reference = vref_target + remaining;
      end else begin
        reference = v_ref(real'(ctle_time));
      end
      if (!ctle.step(pad * 1.0e-3, reference * 1.0e-3, park_now))
        stop($sformatf("the CTLE's equations are singular at %0d ps", ctle_time));
      history[slot(ctle_time)] = ctle.output_mv();
    end
  endfunction

  // A caller advances the CTLE past its latest instant first, so that the
  // integration is written out once in the model and not at every reading.
  function automatic real ctle_out(input real t);
    longint below;
    real    fraction;
    below = longint'($floor(t));
    if (below + 1 > ctle_time) stop($sformatf("the CTLE's output at %f ps is read before it is integrated", t));
    if (below <= ctle_time - longint'(HISTORY) + 1)
      stop($sformatf("the CTLE's output at %f ps has left its history", t));
    fraction = t - real'(below);
    return history[slot(below)] + fraction * (history[slot(below + 1)] - history[slot(below)]);
  endfunction

  // the CTLE output parked, both inputs at vref, at its operating point
  function automatic real parked_output_mv();
    bit  solved;
    real value;
    value = ctle.dc_output_mv(v_ref($realtime) * 1.0e-3, v_ref($realtime) * 1.0e-3, 1'b1, solved);
    if (!solved) stop("the parked CTLE has no operating point");
    return value;
  endfunction

  // CTLE output of the file's symbols
  // The grid runs in 1 ps steps from the launch of the file's first symbol to
  // 6 UI after its last, read from the CTLE's history and integrated on from
  // there. Every launch must sit on the symbol grid, because y_lin reads the
  // jittered times.
  task automatic write_ctle(input string name);
    int  fd, last, points;
    real start, finish_time, nominal;
    if (file_start_symbol < 0) stop("no symbol file has reached the far end");
    last = file_start_symbol + listed_length - 1;
    start = launch_ps + file_start_symbol * ui_ps;
    points = $rtoi($floor((listed_length + 5) * ui_ps + 1.0e-6)) + 1;
    finish_time = start + (points - 1);

    // far end ahead and ring deep enough
    if (launch_time[(generated - 1) & MASK] <= finish_time)
      stop($sformatf("the far end has sent symbols up to %0d only, short of 6 UI after symbol %0d", generated - 1,
                     last));
    if (generated - RING > first_symbol && start - launch_time[(generated - RING) & MASK] < pulse_end_ps)
      stop($sformatf("the symbols before symbol %0d have left the ring", file_start_symbol));

    // launches on the grid and symbols as listed
    for (int k = file_start_symbol; k < generated && launch_time[k & MASK] <= finish_time; k++) begin
      nominal = launch_ps + k * ui_ps;
      if (launch_time[k & MASK] < nominal - 1.0e-6 || launch_time[k & MASK] > nominal + 1.0e-6)
        stop($sformatf("symbol %0d launched %f ps off the grid, data jitter is on", k,
                       launch_time[k & MASK] - nominal));
      if (k <= last && int'(sent[k & MASK]) != listed[k - file_start_symbol])
        stop($sformatf("symbol %0d was sent as %0d, the file holds %0d", k, sent[k & MASK],
                       listed[k - file_start_symbol]));
    end

    fd = $fopen(name, "w");
    if (fd == 0) stop($sformatf("cannot write %s", name));
    $fwrite(fd, "# t_ps v_mv, CTLE output of the lane model from the launch of symbol %0d, %0d symbols from %s\n",
            file_start_symbol, listed_length, listed_name);
    advance(finish_time);
    for (int i = 0; i < points; i++) $fwrite(fd, "%0d %0.6f\n", i, ctle_out(start + i));
    $fclose(fd);
  endtask

  // slicer decision
  function automatic logic decide(input real y, input real reference, input real trip);
    return (y - reference - trip) > 0.0;
  endfunction

  // sampling instant from the code: the first edge of a clock column after a given time
  function automatic real sample_time(input logic [1:0] column, input real after);
    real base;
    base = wraps * wck_period_ps + pi_ps[column][code];
    return base + ($floor((after - base) / wck_period_ps + 1.0e-9) + 1.0) * wck_period_ps;
  endfunction

  // symbol whose pulse peak is nearest the instant, 0 before the far end starts
  function automatic int symbol_sent(input real t);
    seek(t - pulse_peak_ps + 0.5 * ui_ps);
    if (launch_time[cursor & MASK] > t - pulse_peak_ps + 0.5 * ui_ps) return 0;
    return int'(sent[cursor & MASK]);
  endfunction

  // instant against the pulse peak of the symbol it decides, sinusoidal jitter included
  function automatic real sample_phase(input real t);
    seek(t - pulse_peak_ps + 0.5 * ui_ps);
    return t - launch_time[cursor & MASK] - pulse_peak_ps;
  endfunction

  // sel bus to code, -1 for a bus the decode never makes. The model keeps its
  // own copy of the logic's decode, so a fault in phase_loop's decode shows up
  // as an illegal bus instead of passing through unseen.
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

  function automatic int code_from_sel(input logic [31:0] bus);
    logic [1:0] quadrant, phase;
    int         rest;
    quadrant = {bus[31], bus[31] ^ bus[30]};
    rest = 0;
    for (int i = 0; i < 15; i++) begin
      phase = {bus[2*i+1], bus[2*i+1] ^ bus[2*i]};
      if (phase == quadrant + 2'd1) rest++;
    end
    if (decode(6'(16 * quadrant + rest)) != bus) return -1;
    return 16 * quadrant + rest;
  endfunction

  // control snapshot
  task automatic read_controls(input bit first);
    int   new_code, step;
    real  now, target;

    now = $realtime;

    if ($isunknown(sel)) begin
      report_assert("sel bus unknown");
    end else if (first || sel != last_sel) begin
      new_code = code_from_sel(sel);
      if (new_code < 0) begin
        report_assert($sformatf("illegal sel bus %h", sel));
      end else if (first) begin
        code = new_code;
      end else if (new_code != code) begin
        step = (new_code - code + 64) % 64;
        if (step >= 32) step -= 64;
        if (step > 1 || step < -1)
          report_assert($sformatf("code jumped %0d steps, %0d to %0d", step, code, new_code));
        else if ($countones(sel ^ last_sel) != 1)
          report_assert($sformatf("%0d sel wires toggled for one step", $countones(sel ^ last_sel)));
        if (cycle - last_step_cycle < 4)
          report_assert($sformatf("code moved %0d ck2 cycles after the last step", cycle - last_step_cycle));
        if (code + step > 63) wraps++;
        if (code + step < 0) wraps--;
        code = new_code;
        last_step_cycle = cycle;
      end
      last_sel = sel;
    end

    // Icarus 13 reports this concatenation as unknown when every part is
    // known, so the parts are tested one by one.
    if ($isunknown(trim) || $isunknown(vref_code) || $isunknown(scale) || $isunknown(zero) || $isunknown(park)) begin
      report_assert("trim, vref_code, scale, zero or park unknown");
      return;
    end
    for (int s = 0; s < 6; s++) trip_now[s] = trim_mv[trim[7 * s +: 7]] + offset_mv[s];
    park_now = park;
    zero_now = zero;
    target = zero ? zero_threshold_mv : scale_mv[scale];
    // The lag is dropped 50 time constants after a change, when it is
    // below any table's resolution.
    // The first codes hold from the start, also for the CTLE's integration,
    // which begins some ns before the first instant.
    if (!references_set) begin
      vref_target = vref_mv[vref_code];
      vref_start = vref_target;
      vref_since = now;
      vref_settled = now;
      threshold_target = target;
      threshold_start = target;
      threshold_since = now;
      threshold_settled = now;
      references_set = 1'b1;
    end else begin
      if (vref_code != last_vref_code) begin
        vref_start = v_ref(now);
        vref_target = vref_mv[vref_code];
        vref_since = now;
        vref_settled = now + 50.0 * vref_tau_ps;
      end
      if (target != last_threshold_target) begin
        threshold_start = threshold(now);
        threshold_target = target;
        threshold_since = now;
        threshold_settled = now + 50.0 * vref_tau_ps;
      end
    end
    last_vref_code = vref_code;
    last_threshold_target = target;
  endtask

  // one ck2 cycle: four data instants from the ck2 rise on, each with its edge
  task automatic run_cycle(input real rise, output logic [11:0] decisions, output real fall, output real next_rise);
    real data_time [4];
    real edge_time [4];
    real y, reference, latest, earliest, upper_trip, lower_trip;
    int  expected;
    real t;

    read_controls(1'b0);

    data_time[0] = rise;
    for (int j = 1; j < 4; j++)
      data_time[j] = sample_time((j % 2 == 1) ? CKDB : CKD, data_time[j - 1]);
    for (int j = 0; j < 4; j++)
      edge_time[j] = sample_time((j % 2 == 1) ? CKEB : CKE, data_time[j]);
    fall = data_time[2];
    next_rise = sample_time(CKD, data_time[3]);

    // t = t_nominal + r, the clock chain itself stays clean
    for (int j = 0; j < 4; j++) begin
      data_instant[j] = data_time[j] + sample_jitter();
      edge_instant[j] = edge_time[j] + sample_jitter();
    end

    // far end ahead and ring deep enough
    latest = edge_instant[0];
    earliest = data_instant[0];
    for (int j = 0; j < 4; j++) begin
      if (data_instant[j] > latest) latest = data_instant[j];
      if (edge_instant[j] > latest) latest = edge_instant[j];
      if (data_instant[j] < earliest) earliest = data_instant[j];
      if (edge_instant[j] < earliest) earliest = edge_instant[j];
    end
    latest += q_ps;
    earliest -= q_ps;
    if (launch_time[(generated - 1) & MASK] <= latest)
      stop($sformatf("far end only %f ps ahead, jitter too large", launch_time[(generated - 1) & MASK] - latest));
    if (generated - RING > first_symbol && earliest - launch_time[(generated - RING) & MASK] < pulse_end_ps)
      stop("symbol ring too short for this pulse and jitter");

    advance(latest);

    // Level order, judged on the threshold's target: leaving zero, the lag
    // starts from the replica's zeroed offset, which can lie below zero.
    if (!zero_now && threshold_target <= 0.0)
      report_assert($sformatf("level order: upper threshold %f mV not above the lower one", threshold_target));

    decisions = '0;
    for (int j = 0; j < 4; j++) begin
      upper_trip = trip_now[(j % 2 == 1) ? 2 : 0];
      lower_trip = trip_now[(j % 2 == 1) ? 3 : 1];
      t = data_instant[j];
      y = ctle_out(t);
      reference = threshold(t);
      decisions[2 * j]     = decide(y, reference, upper_trip);
      decisions[2 * j + 1] = decide(y, -reference, lower_trip);

      // Q allowance, skipped while park or zero keeps the decisions off the symbols
      if (q_allowance && !park_now && !zero_now) begin
        expected = symbol_sent(t);
        if (decisions[2 * j] != (expected > 0) || decisions[2 * j + 1] != (expected >= 0)) data_errors++;
        for (int side = -1; side <= 1; side += 2) begin
          y = ctle_out(t + side * q_ps);
          if (decide(y, reference, upper_trip) != (expected > 0)) q_errors++;
          if (decide(y, -reference, lower_trip) != (expected >= 0)) q_errors++;
          q_checked += 2;
        end
      end

      if (track_phase) begin
        real phase;
        phase = sample_phase(data_time[j]);
        if (phase_count[j % 2] == 0 || phase < phase_min[j % 2]) phase_min[j % 2] = phase;
        if (phase_count[j % 2] == 0 || phase > phase_max[j % 2]) phase_max[j % 2] = phase;
        phase_sum[j % 2] += phase;
        phase_count[j % 2]++;
      end

      if (random_edges) begin
        edge_state = xorshift(edge_state);
        decisions[8 + j] = edge_state[32];
      end else begin
        decisions[8 + j] = decide(ctle_out(edge_instant[j]), 0.0, trip_now[4 + j % 2]);
      end
    end

    // A step off the device tables' grid extends the edge cells in straight lines. It is counted, not asserted,
    // because the jitter search's ramps run far past the first error, where overlapping pulses take the pad beyond
    // its swing. The benches hold the count at zero wherever the lane runs in its working range.
    if (ctle.outside_grid != outside_seen) begin
      if (outside_seen == 0) first_grid_exit_ps = $realtime;
      outside_seen = ctle.outside_grid;
    end

    seek(data_time[3] - pulse_peak_ps + 0.5 * ui_ps);
    decided_symbol = cursor;
    symbols += 4;
    cycle++;
  endtask

  // Delays are rounded here to whole ps, because Icarus and Verilator round
  // a real delay differently and would drift apart.
  task automatic wait_until(input real t);
    longint target;
    target = longint'($floor(t + 0.5));
    // verilator lint_off ZERODLY
    if (target > $time) #(target - $time);
    // verilator lint_on ZERODLY
  endtask

  // far end
  logic        far_clock = 1'b0;
  logic        far_rstn  = 1'b0;
  logic        far_load  = 1'b0;
  logic [15:0] far_upper, far_lower;

  // verilator lint_off PINCONNECTEMPTY
  prbs_gen far_end (
    .clk(far_clock), .rstn(far_rstn), .select(prbs_select), .seed(prbs_seed),
    .load(far_load), .advance(1'b1), .bits(), .upper(far_upper), .lower(far_lower)
  );
  // verilator lint_on PINCONNECTEMPTY

  task automatic append_word();
    int s;
    for (int i = 0; i < 16; i++) begin
      case (pattern)
        PRBS:     s = far_upper[i] ? 1 : (far_lower[i] ? 0 : -1);
        IDLE_TOP: s = 1;
        FROM_FILE: begin
          if (listed_next == 0) file_start_symbol = generated;
          if (listed_next < listed_length) begin
            s = listed[listed_next];
            listed_next++;
          end else begin
            s = 0;
          end
        end
        default:  s = 0;
      endcase
      if (generated >= burst_start && generated - burst_start < burst_count)
        s = (s == 1) ? -1 : s + 1;
      sent[generated & MASK] = 8'(s);
      launch_time[generated & MASK] = launch_ps + generated * ui_ps + data_jitter();
      generated++;
    end
  endtask

  // Each word leaves the generator FAR_LEAD_PS before its nominal launch, so
  // every symbol a cycle can reach is known. Symbols before the first word are
  // the middle level.
  initial begin : far_end_process
    real word_time;
    wait (tables_ready);
    first_symbol = 16 * $rtoi($ceil((FAR_START_PS + FAR_LEAD_PS - launch_ps) / (16.0 * ui_ps)));
    if (first_symbol < 0) first_symbol = 0;
    generated = first_symbol;
    cursor = first_symbol;
    for (int i = 0; i < RING; i++) begin
      sent[i] = 0;
      launch_time[i] = launch_ps + (first_symbol - RING + i) * ui_ps;
    end

    // reset release and synchroniser
    #1 far_rstn = 1'b1;
    repeat (2) begin
      #1 far_clock = 1'b1;
      #1 far_clock = 1'b0;
    end

    forever begin
      word_time = launch_ps + generated * ui_ps - FAR_LEAD_PS;
      wait_until(word_time);
      far_load = reload;
      if (reload) prbs_start_symbol = generated;
      reload = 1'b0;
      far_clock = 1'b1;
      #1;
      far_clock = 1'b0;
      far_load = 1'b0;
      append_word();
    end
  end

  // lane cycle
  logic [11:0] pipe [2];
  int          resets;
  int          resets_seen;

  // counts short reset pulses between the model's own wake-ups
  always @(negedge rstn) resets <= resets + 1;

  initial begin : lane_process
    real         rise, fall, next_rise;
    logic [11:0] decisions;

    ck2 = 1'b0;
    q = '0;
    load_tables();
    tables_ready = 1'b1;
    wait_until(FAR_START_PS + 1.0);

    forever begin
      ck2 = 1'b0;
      q = '0;
      pipe[0] = '0;
      pipe[1] = '0;
      wait (rstn === 1'b1);
      resets_seen = resets;
      read_controls(1'b1);
      rise = sample_time(CKD, $realtime);

      forever begin
        wait_until(rise);
        if (rstn !== 1'b1 || resets != resets_seen) break;
        ck2 = 1'b1;

        wait_until(rise + Q_DELAY_PS);
        if (rstn !== 1'b1 || resets != resets_seen) break;
        q = pipe[1];
        pipe[1] = pipe[0];
        run_cycle(rise, decisions, fall, next_rise);
        pipe[0] = decisions;
        if ($isunknown(q) || $isunknown(ck2)) report_assert("q or ck2 unknown after reset release");

        wait_until(fall);
        if (rstn !== 1'b1 || resets != resets_seen) break;
        ck2 = 1'b0;
        rise = next_rise;
      end
    end
  end

endmodule
