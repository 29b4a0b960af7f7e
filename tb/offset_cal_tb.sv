`timescale 1ps/1ps

module offset_cal_tb;

  localparam int FLUSH = 3;
  localparam int CAL_WORDS = 8 * (FLUSH + 2);
  localparam real STEP_MV = 1.3;
  localparam real NOISE_MV = 0.5;

  logic        wclk = 1'b0;
  logic        rstn;
  logic [15:0] upper = '0, lower = '0, edge_sample = '0;

  logic        start = 1'b0;
  logic [41:0] trim;
  logic        busy, done;
  logic [5:0]  cal_fail;

  offset_cal #(.FLUSH_WORDS(FLUSH)) dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  always #1000 wclk = ~wclk;

  // noise, xorshift32 and a sum of twelve uniforms
  int unsigned noise_state = 32'h2545f491;

  function automatic real uniform();
    noise_state ^= noise_state << 13;
    noise_state ^= noise_state >> 17;
    noise_state ^= noise_state << 5;
    return real'(noise_state) / 4294967296.0;
  endfunction

  function automatic real gauss();
    real sum = 0.0;
    for (int i = 0; i < 12; i++) sum += uniform();
    return sum - 6.0;
  endfunction

  // slicer row behind the demux and deser
  real offset_mv [6];
  int  mode = 0;      // 0 live, stopped with 1 all ones, 2 all zeros, 3 half ones

  function automatic real trip_mv(input int s, input int code);
    return offset_mv[s] + STEP_MV * (code - 64);
  endfunction

  // A word made at negedge n is taken at posedge n + 4, so the first three
  // words after a trim change still carry decisions made at the old trim.
  logic [47:0] pipe [3];
  initial for (int i = 0; i < 3; i++) pipe[i] = '0;

  always @(negedge wclk) begin
    logic [47:0] word;
    logic [15:0] row [3];
    for (int r = 0; r < 3; r++) row[r] = '0;
    for (int s = 0; s < 6; s++) begin
      for (int j = 0; j < 8; j++) begin
        int  k;
        bit  decision;
        k = 2 * j + ((s == 2 || s == 3 || s == 5) ? 1 : 0);
        case (mode)
          1: decision = 1'b1;
          2: decision = 1'b0;
          3: decision = j[0];
          default: decision = (trip_mv(s, int'(trim[7*s +: 7])) + NOISE_MV * gauss()) < 0.0;
        endcase
        row[(s < 4) ? s % 2 : 2][k] = decision;
      end
    end
    word = {row[2], row[1], row[0]};
    if (mode == 0) begin
      {edge_sample, lower, upper} <= pipe[2];
      pipe[2] = pipe[1];
      pipe[1] = pipe[0];
      pipe[0] = word;
    end else begin
      {edge_sample, lower, upper} <= word;
      for (int i = 0; i < 3; i++) pipe[i] = word;
    end
  end

  // one calibration of the main instance
  task automatic calibrate(output int words);
    logic [41:0] last_trim;
    bit          steady, busy_ok;
    words = -1;
    steady = 1'b1;
    busy_ok = 1'b1;
    @(negedge wclk);
    start = 1'b1;
    @(negedge wclk);
    start = 1'b0;
    check(trim == {6{7'd64}} && busy && !done && cal_fail == 0,
          "start: trims at 64, busy, flags clear");
    last_trim = trim;
    for (int k = 1; k <= 2 * CAL_WORDS; k++) begin
      @(posedge wclk);
      #10;
      if (trim != last_trim && k % (FLUSH + 2) != 0) steady = 1'b0;
      last_trim = trim;
      if (done) begin
        words = k;
        break;
      end
      if (!busy) busy_ok = 1'b0;
    end
    check(steady, "trims change only at step boundaries");
    check(busy_ok, "busy and no time-out until done");
    check(words == CAL_WORDS, $sformatf("done after %0d words (%0d expected)", words, CAL_WORDS));
    check(done && !busy, "done, not busy");
  endtask

  function automatic int code_of(input logic [41:0] bus, input int s);
    return int'(bus[7*s +: 7]);
  endfunction

  task automatic expect_trimmed(input int s, input string what);
    real t;
    t = trip_mv(s, code_of(trim, s));
    check(!cal_fail[s] && t <= STEP_MV && t >= -STEP_MV,
          $sformatf("%s slicer %0d: offset %.1f mV, code %0d, trip %.2f mV, fail %0d",
                    what, s, offset_mv[s], code_of(trim, s), t, cal_fail[s]));
  endtask

  task automatic show_codes(input string what);
    string line;
    line = what;
    for (int s = 0; s < 6; s++) line = {line, $sformatf(" %0d", code_of(trim, s))};
    $display("%s (fail %b)", line, cal_fail);
  endtask

  task automatic idle(input int words);
    repeat (words) @(posedge wclk);
    #10;
  endtask

  // offset sets in mV, each with its nearest trip point 0.4 mV or more from zero
  task automatic use_offsets(input int set);
    for (int s = 0; s < 6; s++)
      case (set)
        0: offset_mv[s] = (s == 0) ? -47.3 : (s == 1) ? -18.6 : (s == 2) ? -3.1 :
                          (s == 3) ? 11.0 : (s == 4) ? 22.9 : 57.8;
        1: offset_mv[s] = (s == 0) ? 33.1 : (s == 1) ? -60.3 : (s == 2) ? 1.9 :
                          (s == 3) ? -9.7 : (s == 4) ? 45.0 : -35.8;
        default: offset_mv[s] = (s == 0) ? -26.5 : (s == 1) ? 95.0 : (s == 2) ? 82.6 :
                                (s == 3) ? -81.3 : (s == 4) ? -95.0 : 16.2;
      endcase
  endtask

  int words;
  logic [41:0] kept;
  bit idle_ok;

  initial begin
    use_offsets(0);

    // Run a few words before reset so that the synchronised reset also falls
    // in a two-state simulator, where it would otherwise start low.
    rstn = 1'b1;
    repeat (3) @(posedge wclk);
    #100;
    rstn = 1'b0;
    #500;
    check((^{trim, busy, done, cal_fail} !== 1'bx) && trim == {6{7'd64}} &&
          !busy && !done && cal_fail == 0, "reset: trims at 64, flags clear");
    #3000;
    rstn = 1'b1;

    // trims hold at 64 until start
    idle_ok = 1'b1;
    for (int k = 0; k < 12; k++) begin
      @(posedge wclk);
      #10;
      if (trim != {6{7'd64}} || busy || done) idle_ok = 1'b0;
    end
    check(idle_ok, "trims at 64 and idle from reset to start");

    // six offsets inside the range
    calibrate(words);
    show_codes("inside, first start:");
    for (int s = 0; s < 6; s++) expect_trimmed(s, "inside");
    check(cal_fail == 0, "inside: no cal_fail");

    kept = trim;
    idle(10);
    check(done && !busy && trim == kept, "done and codes held while idle");

    // second start with new offsets
    use_offsets(1);
    calibrate(words);
    show_codes("inside, second start:");
    for (int s = 0; s < 6; s++) expect_trimmed(s, "second start");

    // start again in the middle of a calibration
    use_offsets(0);
    @(negedge wclk);
    start = 1'b1;
    @(negedge wclk);
    start = 1'b0;
    idle(13);
    check(busy && !done, "busy in the middle of a calibration");
    calibrate(words);
    for (int s = 0; s < 6; s++) expect_trimmed(s, "restart");

    // two slicers beyond the range
    use_offsets(2);
    calibrate(words);
    show_codes("beyond:");
    check(cal_fail == 6'b010010, $sformatf("beyond: cal_fail %b (010010 expected)", cal_fail));
    check(code_of(trim, 1) == 0 && code_of(trim, 4) == 127, "beyond: failed slicers at their rails");
    for (int s = 0; s < 6; s++)
      if (s != 1 && s != 4) expect_trimmed(s, "beyond");

    // stopped pipeline
    mode = 1;
    calibrate(words);
    show_codes("stopped at ones:");
    check(cal_fail == 6'b111111 && trim == {6{7'd127}}, "stopped at ones: every slicer fails at 127");
    mode = 2;
    calibrate(words);
    show_codes("stopped at zeros:");
    check(cal_fail == 6'b111111 && trim == {6{7'd0}}, "stopped at zeros: every slicer fails at 0");

    // eight ones in sixteen count as 1
    mode = 3;
    calibrate(words);
    show_codes("stopped at half ones:");
    check(cal_fail == 6'b111111 && trim == {6{7'd127}}, "half ones: every slicer keeps every bit and fails at 127");
    mode = 0;


    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("FAIL bench did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
