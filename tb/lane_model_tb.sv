`timescale 1ps/1ps

module lane_model_tb;

  // demonstration tables
  localparam real UI_PS          = 125.0;
  localparam real LAUNCH_PS      = 90.0;
  localparam real PEAK_PS        = 325.0;
  localparam real PULSE_MV       = 120.0;
  localparam real PULSE_WIDTH_PS = 250.0;
  localparam real GAIN           = 0.8;
  localparam real PAD_MID_MV     = 560.0;
  localparam real TAU_PS         = 5000.0;
  localparam real CODE_PS        = 250.0 / 64.0;
  localparam real CK2_PERIOD_PS  = 500.0;
  localparam int  CENTRE         = 32;

  localparam real Q_PS       = 6.0;
  localparam real Q_DELAY_PS = 50.0;
  localparam real GUARD_PS   = 0.25;
  localparam int  RING       = 1024;

  localparam int CENTRE_CYCLES = 1100;
  localparam int SWEEP_CYCLES  = 125;
  localparam int SWEEP_LAST    = 43;

  function automatic real vref_mv(input int code);
    return 525.0 + 1.2 * code;
  endfunction

  function automatic real threshold_mv(input int code);
    return 42.0 + 3.2 * code;
  endfunction

  function automatic real trim_mv(input int code);
    return 1.3 * (code - 64);
  endfunction

  logic        rstn = 1'b0;
  logic [31:0] sel;
  logic [41:0] trim;
  logic [5:0]  vref_code = 6'd20;
  logic [3:0]  scale = 4'd7;
  logic        zero = 1'b1;
  logic        park = 1'b1;
  logic        ck2;
  logic [11:0] q;

  lane_model model (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // sel encoding of the phase loop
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

  // ck2 rises
  // Sampled at a rise, q still holds the cycle that began three rises back,
  // because the model moves q on 50 ps after the rise with a latency of two.
  int          rises = 0;
  real         rise_time [16];
  logic [11:0] q_seen;
  event        cycle_done;

  always @(posedge ck2) begin
    rise_time[rises % 16] = $realtime;
    q_seen = q;
    rises++;
    -> cycle_done;
  end

  task automatic cycles(input int n);
    repeat (n) @(cycle_done);
  endtask

  function automatic real rise_back(input int back);
    return rise_time[(rises - 1 - back) % 16];
  endfunction

  // far-end symbols
  int ring_misses = 0;

  function automatic int symbol_at(input real t);
    return $rtoi($floor((t - LAUNCH_PS - PEAK_PS) / UI_PS + 0.5));
  endfunction

  function automatic int sent(input int k);
    if (k < model.generated - RING || k >= model.generated) begin
      ring_misses++;
      return 9;
    end
    return int'(model.sent[k % RING]);
  endfunction

  function automatic int level(input logic upper, input logic lower);
    if (upper && lower) return 1;
    if (lower) return 0;
    if (!upper) return -1;
    return 2;
  endfunction

  // Past the eye edge only a full swing into the next symbol (+1 then -1, or
  // -1 then +1) crosses a threshold, one slicer each.
  function automatic int full_swings(input real start);
    int k, count;
    count = 0;
    for (int j = 0; j < 4; j++) begin
      k = symbol_at(start + j * UI_PS);
      if (sent(k) * sent(k + 1) == -1) count++;
    end
    return count;
  endfunction

  // one window at a fixed code
  int     symbol_errors, symbols_compared, edge_errors, edges_compared;
  int     symbol_swings, q_swings;
  int     level_count [3];
  int     q_count, q_checks;

  task automatic measure(input int n);
    longint q_start, checked_start;
    real    start;
    int     k, got, now_symbol, next_symbol;

    symbol_errors = 0;
    symbols_compared = 0;
    edge_errors = 0;
    edges_compared = 0;
    symbol_swings = 0;
    q_swings = 0;
    level_count = '{0, 0, 0};

    @(cycle_done);
    q_start = model.q_errors;
    checked_start = model.q_checked;
    repeat (n) begin
      q_swings += full_swings(rise_back(0));

      start = rise_back(3);
      symbol_swings += full_swings(start);
      for (int j = 0; j < 4; j++) begin
        k = symbol_at(start + j * UI_PS);
        now_symbol = sent(k);
        next_symbol = sent(k + 1);
        got = level(q_seen[2 * j], q_seen[2 * j + 1]);
        if (now_symbol >= -1 && now_symbol <= 1) level_count[now_symbol + 1]++;
        if (got != now_symbol) symbol_errors++;
        symbols_compared++;

        // The edge instant is half a UI late, where the two pulses meet at 60 mV each.
        if (now_symbol + next_symbol != 0) begin
          if (q_seen[8 + j] != (now_symbol + next_symbol > 0)) edge_errors++;
          edges_compared++;
        end
      end

      @(cycle_done);
    end
    q_count = int'(model.q_errors - q_start);
    q_checks = int'(model.q_checked - checked_start);
  endtask

  // interpolator steps
  // ck2 follows ckd, so the cycle that takes a step is one code longer or
  // shorter than 500 ps (rises are on whole ps).
  int code_now = CENTRE;
  int step_errors = 0;

  task automatic step_to(input int target);
    int  direction;
    real error_ps;
    while (code_now != target) begin
      direction = (target > code_now) ? 1 : -1;
      code_now += direction;
      @(cycle_done);
      sel = decode(6'(code_now));
      @(cycle_done);
      error_ps = rise_back(0) - rise_back(1) - CK2_PERIOD_PS - direction * CODE_PS;
      if (error_ps > 1.0 || error_ps < -1.0) begin
        step_errors++;
        $display("step to code %0d: ck2 period %0.1f ps", code_now, rise_back(0) - rise_back(1));
      end
      cycles(3);
    end
  endtask

  // slicer trims and offsets
  int  trim_code [6];
  real offset [6];

  task automatic apply_slicers();
    for (int s = 0; s < 6; s++) begin
      trim[7 * s +: 7] = 7'(trim_code[s]);
      model.offset_mv[s] = offset[s];
    end
  endtask

  function automatic int slicer_of(input int b);
    return (b >= 8) ? 4 + (b - 8) % 2 : b % 4;
  endfunction

  function automatic real trip(input int s);
    return trim_mv(trim_code[s]) + offset[s];
  endfunction

  // With park, or with the far end at its middle level, the CTLE output is
  // flat at the level curve's value for x = pad_mid_mv - v_ref (0 mV parked).
  function automatic bit steady_decision(input int s);
    real y, reference;
    y = park ? 0.0 : GAIN * (PAD_MID_MV - vref_mv(int'(vref_code)));
    reference = zero ? 0.0 : threshold_mv(int'(scale));
    if (s == 1 || s == 3) reference = -reference;
    if (s >= 4) reference = 0.0;
    return (y - reference - trip(s)) > 0.0;
  endfunction

  task automatic steady_check(input string what, input int settle);
    int wrong [6];
    apply_slicers();
    cycles(settle);
    wrong = '{0, 0, 0, 0, 0, 0};
    repeat (32) begin
      @(cycle_done);
      for (int b = 0; b < 12; b++)
        if (q_seen[b] != steady_decision(slicer_of(b))) wrong[slicer_of(b)]++;
    end
    $display("%s: trips %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f mV, q %03h", what,
             trip(0), trip(1), trip(2), trip(3), trip(4), trip(5), q_seen);
    for (int s = 0; s < 6; s++)
      check(wrong[s] == 0, $sformatf("%s: slicer %0d with trip %0.2f mV wrong in %0d of 64 decisions",
                                     what, s, trip(s), wrong[s]));
  endtask

  // reference lag after a code change at a ck2 rise
  task automatic lag_check(input int new_vref, input int new_scale);
    real vref_before, vref_after, threshold_before, threshold_after, settle, v, t;
    int  old_vref, old_scale;

    old_vref = int'(vref_code);
    old_scale = int'(scale);
    vref_before = vref_mv(int'(vref_code));
    threshold_before = threshold_mv(int'(scale));
    vref_after = vref_mv(new_vref);
    threshold_after = threshold_mv(new_scale);
    settle = 1.0 - $exp(-1.0);

    @(cycle_done);
    vref_code = 6'(new_vref);
    scale = 4'(new_scale);

    // The model takes its controls when it moves q, so the lag starts there.
    #(Q_DELAY_PS + TAU_PS);
    v = model.v_ref($realtime);
    t = model.threshold($realtime);
    $display("lag, vref code %0d to %0d: v_ref moved %0.3f mV of %0.3f mV after one time constant",
             old_vref, new_vref, v - vref_before, vref_after - vref_before);
    check((v - vref_before) / (vref_after - vref_before) > 0.99 * settle &&
          (v - vref_before) / (vref_after - vref_before) < 1.01 * settle,
          $sformatf("v_ref %0.3f mV after one time constant from %0.1f to %0.1f mV", v, vref_before, vref_after));
    if (threshold_after != threshold_before) begin
      $display("lag, scale %0d to %0d: threshold moved %0.3f mV of %0.3f mV after one time constant",
               old_scale, new_scale, t - threshold_before, threshold_after - threshold_before);
      check((t - threshold_before) / (threshold_after - threshold_before) > 0.99 * settle &&
            (t - threshold_before) / (threshold_after - threshold_before) < 1.01 * settle,
            $sformatf("threshold %0.3f mV after one time constant from %0.1f to %0.1f mV", t, threshold_before, threshold_after));
    end

    cycles(100);
    v = model.v_ref($realtime);
    check(v > vref_after - 0.01 && v < vref_after + 0.01,
          $sformatf("v_ref %0.3f mV ten time constants after the step to %0.1f mV", v, vref_after));
  endtask

  real upper_edge_ps, lower_edge_ps, y_offset_mv, late_ps, allowance_ps;
  int  baseline;

  initial begin
    sel = decode(6'(CENTRE));
    trim_code = '{64, 64, 64, 64, 64, 64};
    offset = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    apply_slicers();
    #1000 rstn = 1'b1;
    cycles(4);

    // parked slicers against their trip points
    offset = '{10.0, -10.0, 5.0, -5.0, 20.0, -20.0};
    steady_check("park, trims at 64", 5);
    trim_code = '{56, 71, 60, 67, 48, 79};
    steady_check("park, last trims below the crossing", 5);
    trim_code = '{57, 72, 61, 68, 49, 80};
    steady_check("park, first trims above the crossing", 5);

    // thresholds in, each slicer about 3.5 mV from its reference (+-64.4 mV or 0)
    zero = 1'b0;
    trim_code = '{64, 64, 64, 64, 64, 64};
    offset = '{-61.0, 61.0, -68.0, 68.0, 3.0, -3.0};
    steady_check("park, zero clear", 100);

    // far end at its middle level, CTLE output 8.8 mV from vref code 20
    park = 1'b0;
    offset = '{-56.4, 72.4, -54.8, 74.0, 8.0, 9.6};
    steady_check("middle level", 5);

    lag_check(29, 7);

    // eye centre
    offset = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    apply_slicers();
    model.send_prbs(2'd1, 31'h1234);
    cycles(24);
    measure(CENTRE_CYCLES);
    $display("centre, code %0d: %0d symbol errors in %0d (levels %0d %0d %0d), %0d edge errors in %0d",
             CENTRE, symbol_errors, symbols_compared, level_count[0], level_count[1], level_count[2],
             edge_errors, edges_compared);
    check(symbol_errors == 0 && symbols_compared >= 4000,
          $sformatf("centre: %0d symbol errors in %0d", symbol_errors, symbols_compared));
    check(level_count[0] > symbols_compared / 5 && level_count[1] > symbols_compared / 5 &&
          level_count[2] > symbols_compared / 5, "centre: far end sends all three levels");
    check(edge_errors == 0 && edges_compared > symbols_compared / 2,
          $sformatf("centre: %0d edge errors in %0d", edge_errors, edges_compared));

    // Eye edge from the tables. A full swing into the next symbol gives
    // 120 mV * cos(2 pi dt / 250 ps) at dt after the centre, and the sweep stops
    // at code 43 so that no other pattern comes near a threshold.
    y_offset_mv = GAIN * (PAD_MID_MV - vref_mv(int'(vref_code)));
    upper_edge_ps = PULSE_WIDTH_PS / 6.283185307179586 * $acos((threshold_mv(int'(scale)) - y_offset_mv) / PULSE_MV);
    lower_edge_ps = PULSE_WIDTH_PS / 6.283185307179586 * $acos((threshold_mv(int'(scale)) + y_offset_mv) / PULSE_MV);
    $display("eye edge from the tables: %0.3f ps (upper slicers), %0.3f ps (lower slicers)", upper_edge_ps, lower_edge_ps);

    // Q allowance across the late half of the eye
    model.q_allowance = 1'b1;
    for (int c = CENTRE; c <= SWEEP_LAST; c++) begin
      step_to(c);
      cycles(4);
      measure(SWEEP_CYCLES);
      late_ps = (c - CENTRE) * CODE_PS;
      allowance_ps = late_ps + Q_PS;
      $display("sweep, code %0d (%0.2f ps late): %0d symbol errors in %0d (%0d swings), q_errors %0d of %0d (%0d swings)",
               c, late_ps, symbol_errors, symbols_compared, symbol_swings, q_count, q_checks, q_swings);
      check(q_checks == 16 * SWEEP_CYCLES, $sformatf("code %0d: q_checked moved by %0d", c, q_checks));
      if (late_ps < lower_edge_ps - GUARD_PS && late_ps < upper_edge_ps - GUARD_PS)
        check(symbol_errors == 0, $sformatf("code %0d: %0d symbol errors inside the eye", c, symbol_errors));
      if (late_ps > lower_edge_ps + GUARD_PS && late_ps > upper_edge_ps + GUARD_PS)
        check(symbol_errors == symbol_swings && symbol_swings > 0,
              $sformatf("code %0d: %0d symbol errors past the eye edge, %0d full swings", c, symbol_errors, symbol_swings));
      if (allowance_ps < lower_edge_ps - GUARD_PS && allowance_ps < upper_edge_ps - GUARD_PS)
        check(q_count == 0, $sformatf("code %0d: %0d Q errors with the allowance inside the eye", c, q_count));
      if (allowance_ps > lower_edge_ps + GUARD_PS && allowance_ps > upper_edge_ps + GUARD_PS)
        check(q_count == q_swings && q_swings > 0,
              $sformatf("code %0d: %0d Q errors with the allowance past the eye edge, %0d full swings", c, q_count, q_swings));
    end
    model.q_allowance = 1'b0;
    step_to(CENTRE);
    cycles(4);
    check(step_errors == 0, $sformatf("%0d code steps without a one-code change of the ck2 period", step_errors));
    check(model.assert_failures == 0, $sformatf("%0d model assertions in normal operation", model.assert_failures));
    check(model.ctle.outside_grid == 0, $sformatf("the CTLE left its device tables' grid %0d times",
                                                  model.ctle.outside_grid));

    // illegal sel bus
    baseline = model.assert_failures;
    @(cycle_done);
    sel = decode(6'(CENTRE)) ^ 32'h2;
    cycles(8);
    @(cycle_done);
    sel = decode(6'(CENTRE));
    cycles(8);
    check(model.assert_failures == baseline + 1,
          $sformatf("illegal sel bus: assert_failures moved by %0d", model.assert_failures - baseline));

    // two-code jump
    baseline = model.assert_failures;
    @(cycle_done);
    sel = decode(6'(CENTRE + 2));
    code_now = CENTRE + 2;
    cycles(8);
    step_to(CENTRE);
    cycles(4);
    check(model.assert_failures == baseline + 1,
          $sformatf("two-code jump: assert_failures moved by %0d", model.assert_failures - baseline));

    // references down, threshold up
    park = 1'b1;
    lag_check(10, 12);
    check(model.assert_failures == 2, $sformatf("%0d model assertions in all, 2 provoked", model.assert_failures));
    check(ring_misses == 0, $sformatf("%0d symbols looked up outside the model's ring", ring_misses));

    $display("lane model: %0d symbols simulated, q_errors %0d of %0d", model.symbols, model.q_errors, model.q_checked);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #10_000_000;
    $display("FAIL bench did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
