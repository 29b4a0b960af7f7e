`timescale 1ps/1ps

module prbs_gen_tb;

  localparam int MAX_WORDS = 2800;
  localparam int MAX_BITS = 24 * MAX_WORDS;
  localparam int WATCHDOG = 40000;

  logic        clk = 1'b0;
  logic        rstn;
  logic [1:0]  select = '0;
  logic [30:0] seed = 31'h7fffffff;
  logic        load = 1'b0;
  logic        advance = 1'b0;
  logic [23:0] bits;
  logic [15:0] upper, lower;

  prbs_gen dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  always #1000 clk = ~clk;

  // reference stream, kept as a plain bit array with the seed as its history
  bit want [MAX_BITS];

  function automatic int length_of(input int poly);
    return (poly == 0) ? 7 : (poly == 1) ? 15 : 31;
  endfunction

  function automatic int tap_of(input int poly);
    return (poly == 0) ? 6 : (poly == 1) ? 14 : 28;
  endfunction

  task automatic reference(input int poly, input logic [30:0] start, input int count);
    int length, tap;
    bit history [31];
    bit all_zero;
    length = length_of(poly);
    tap = tap_of(poly);
    all_zero = 1'b1;
    for (int i = 0; i < length; i++) if (start[i]) all_zero = 1'b0;
    for (int i = 0; i < length; i++) history[length-1-i] = all_zero ? 1'b1 : start[i];
    for (int n = 0; n < count; n++) begin
      bit older, oldest;
      older  = (n - tap >= 0) ? want[n-tap] : history[length + n - tap];
      oldest = (n - length >= 0) ? want[n-length] : history[n];
      want[n] = older ^ oldest;
    end
  endtask

  // captured words
  bit got [MAX_BITS];
  logic [15:0] got_upper [MAX_WORDS];
  logic [15:0] got_lower [MAX_WORDS];

  task automatic sample(input int w);
    for (int i = 0; i < 24; i++) got[24*w+i] = bits[i];
    got_upper[w] = upper;
    got_lower[w] = lower;
  endtask

  // load at one edge, then advance every clock
  task automatic run(input int poly, input logic [30:0] start, input int words);
    @(negedge clk);
    select = 2'(poly);
    seed = start;
    load = 1'b1;
    advance = 1'b0;
    @(posedge clk);
    #10;
    sample(0);
    @(negedge clk);
    load = 1'b0;
    advance = 1'b1;
    for (int w = 1; w < words; w++) begin
      @(posedge clk);
      #10;
      sample(w);
    end
    @(negedge clk);
    advance = 1'b0;
  endtask

  int first;

  function automatic int stream_mismatches(input int count);
    int wrong;
    wrong = 0;
    first = -1;
    for (int n = 0; n < count; n++)
      if (got[n] != want[n]) begin
        if (first < 0) first = n;
        wrong++;
      end
    return wrong;
  endfunction

  // map: group first in time as the MSB, levels -1/0/+1
  int pair_first [8] = '{-1, -1, -1, 0, 0, 1, 1, 1};
  int pair_second [8] = '{-1, 0, 1, -1, 1, -1, 0, 1};

  function automatic int level(input logic up, input logic lo);
    if (up && !lo) return 9;
    return up ? 1 : lo ? 0 : -1;
  endfunction

  int map_wrong;
  bit [7:0] groups_seen;

  task automatic check_map(input int words);
    for (int w = 0; w < words; w++)
      for (int j = 0; j < 8; j++) begin
        int g;
        g = 4 * got[24*w+3*j] + 2 * got[24*w+3*j+1] + got[24*w+3*j+2];
        groups_seen[g] = 1'b1;
        if (level(got_upper[w][2*j], got_lower[w][2*j]) != pair_first[g] ||
            level(got_upper[w][2*j+1], got_lower[w][2*j+1]) != pair_second[g]) map_wrong++;
      end
  endtask

  // smallest n > 0 at which the first register state comes back
  function automatic int period_of(input int poly, input int count);
    int length, n, i;
    length = length_of(poly);
    for (n = 1; n + length <= count; n++) begin
      i = 0;
      while (i < length && got[n+i] == got[i]) i++;
      if (i == length) return n;
    end
    return -1;
  endfunction

  logic [30:0] seeds [5] = '{31'h7fffffff, 31'h00000001, 31'h2b5e4c91, 31'h40000000, 31'h1234567};
  int wrong, period;
  logic [23:0] held;

  initial begin
    rstn = 1'b0;
    map_wrong = 0;
    groups_seen = '0;
    #500;
    check(^{bits, upper, lower} !== 1'bx, "outputs known in reset");
    check(bits == '0, "bits clear in reset");

    // seed taken on reset release, held without advance
    select = 2'd0;
    seed = 31'h7fffffff;
    @(negedge clk);
    rstn = 1'b1;
    repeat (3) @(posedge clk);
    #10;
    reference(0, 31'h7fffffff, 24);
    for (int i = 0; i < 24; i++) got[i] = bits[i];
    check(stream_mismatches(24) == 0, "first word after reset release");
    check(bits[13:0] == 14'b11000001000000, $sformatf("PRBS7 from all ones starts 00000010000011 (%b)", bits[13:0]));
    held = bits;
    repeat (4) @(posedge clk);
    #10;
    check(bits == held, "word held while advance is low");

    // every polynomial and seed against the reference
    for (int poly = 0; poly < 4; poly++)
      for (int s = 0; s < 5; s++) begin
        run(poly, seeds[s], 120);
        reference(poly, seeds[s], 24 * 120);
        wrong = stream_mismatches(24 * 120);
        check(wrong == 0, $sformatf("select %0d seed %h: %0d wrong bits, first at %0d", poly, seeds[s], wrong, first));
        check_map(120);
      end

    // map
    check(map_wrong == 0, $sformatf("%0d symbol pairs mapped wrongly", map_wrong));
    check(groups_seen == 8'hff, $sformatf("all eight groups seen (%b)", groups_seen));

    // periods
    run(0, 31'h55, 40);
    period = period_of(0, 24 * 40);
    check(period == 127, $sformatf("PRBS7 period %0d bits", period));
    reference(0, 31'h55, 24 * 40);
    check(stream_mismatches(24 * 40) == 0, "PRBS7 over three periods");
    run(1, 31'h1234, 2740);
    period = period_of(1, 24 * 2740);
    check(period == 32767, $sformatf("PRBS15 period %0d bits", period));
    reference(1, 31'h1234, 24 * 2740);
    wrong = stream_mismatches(24 * 2740);
    check(wrong == 0, $sformatf("PRBS15 over two periods: %0d wrong bits, first at %0d", wrong, first));

    // all-zero seed, alone or under unused high bits, starts from all ones
    for (int poly = 0; poly < 3; poly++) begin
      logic [30:0] zero_low;
      zero_low = (poly == 0) ? 31'h7fffff80 : (poly == 1) ? 31'h7fff8000 : 31'h0;
      run(poly, 31'h0, 8);
      reference(poly, 31'h7fffffff, 24 * 8);
      check(stream_mismatches(24 * 8) == 0, $sformatf("select %0d: zero seed runs as all ones", poly));
      run(poly, zero_low, 8);
      check(stream_mismatches(24 * 8) == 0, $sformatf("select %0d: seed %h runs as all ones", poly, zero_low));
    end

    // advance gaps keep the stream continuous
    reference(2, 31'h2468ace, 24 * 30);
    run(2, 31'h2468ace, 10);
    for (int w = 10; w < 30; w++) begin
      if (w % 4 == 0) begin
        held = bits;
        repeat (3) @(posedge clk);
        #10;
        check(bits == held, $sformatf("word %0d held during a gap", w));
      end
      @(negedge clk);
      advance = 1'b1;
      @(posedge clk);
      #10;
      sample(w);
      @(negedge clk);
      advance = 1'b0;
    end
    wrong = stream_mismatches(24 * 30);
    check(wrong == 0, $sformatf("stream with gaps: %0d wrong bits, first at %0d", wrong, first));

    // load wins over advance and starts again at word 0
    @(negedge clk);
    advance = 1'b1;
    repeat (5) @(posedge clk);
    @(negedge clk);
    load = 1'b1;
    @(posedge clk);
    #10;
    sample(0);
    @(negedge clk);
    load = 1'b0;
    @(posedge clk);
    #10;
    sample(1);
    @(negedge clk);
    advance = 1'b0;
    check(stream_mismatches(48) == 0, "load during advance restarts the stream");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    repeat (WATCHDOG) @(posedge clk);
    $display("FAIL watchdog after %0d clocks", WATCHDOG);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
