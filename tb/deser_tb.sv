`timescale 1ps/1ps

module deser_tb;

  localparam int HALF = 250;
  localparam int MAXCYC = 4096;

  logic        ck2 = 1'b0;
  logic        rstn;
  logic [11:0] q = '0;
  logic        wclk;
  logic [15:0] upper, lower, edge_sample;
  logic [3:0]  early_partial, late_partial, early_last, late_last;
  logic [4:0]  early, late;

  deser dut (.*);

  assign early = 5'(early_partial) + 5'($countones(early_last));
  assign late  = 5'(late_partial) + 5'($countones(late_last));

  int passed = 0;
  int failed = 0;
  localparam int SEED = 20261219;

  function automatic int unsigned mix(input int unsigned x);
    x = x ^ (x >> 16);
    x = x * 32'h7feb352d;
    x = x ^ (x >> 15);
    x = x * 32'h846ca68b;
    return x ^ (x >> 16);
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // capture history
  logic [11:0] captured [MAXCYC];
  int          captures = 0;
  bit          running = 0;

  always @(posedge ck2) if (running) begin
    captured[captures] = q;
    captures++;
  end

  // stimulus
  int mode = 0;

  function automatic logic [1:0] random_level(input int r);
    case (r % 7)
      0, 1, 2: return 2'b11;
      3, 4, 5: return 2'b00;
      default: return (r % 5 == 0) ? 2'b10 : 2'b01;
    endcase
  endfunction

  function automatic logic [11:0] make_q(input int m, input int n);
    logic [11:0] v;
    logic [1:0]  lvl;
    v = '0;
    for (int i = 0; i < 4; i++) begin
      case (m)
        1: lvl = ((4 * n + i) % 2 == 0) ? 2'b11 : 2'b00;
        2: lvl = ((4 * n + i) % 2 == 0) ? 2'b11 : 2'b00;
        3: lvl = ((4 * n + i) % 3 == 0) ? 2'b01 : 2'b11;
        default: lvl = random_level(int'(mix(SEED + n * 4 + i) % 1000));
      endcase
      {v[2*i], v[2*i+1]} = lvl;
      case (m)
        1: v[8+i] = lvl[0];
        2: v[8+i] = ~lvl[0];
        default: v[8+i] = mix(SEED * 3 + n * 4 + i) % 2;
      endcase
    end
    return v;
  endfunction

  int sent = 0;

  task automatic run_cycles(input int count);
    repeat (count) begin
      @(negedge ck2);
      q = make_q(mode, sent);
      sent++;
    end
  endtask

  always #HALF if (rstn) ck2 = ~ck2;

  // The word clock takes the ck2 word and vote registers two ck2 cycles after
  // they load, and they must hold for two cycles after its edge.
  realtime word_loaded = 0;
  realtime wclk_rose = 0;
  int      window_checks = 0;

  always @({dut.upper_word, dut.lower_word, dut.edge_word, early_partial, late_partial, early_last, late_last})
    if (running) begin
      word_loaded = $realtime;
      if (wclk_rose > 0 && word_loaded - wclk_rose < 4 * HALF - 1) begin
        check(1'b0, $sformatf("word registers changed %0t ps after the word clock", word_loaded - wclk_rose));
      end
    end

  always @(posedge wclk) if (running) begin
    wclk_rose = $realtime;
    if (word_loaded > 0) begin
      window_checks++;
      check(wclk_rose - word_loaded > 4 * HALF - 1,
            $sformatf("word clock %0t ps after the word registers", wclk_rose - word_loaded));
    end
  end

  // word reference
  function automatic int level(input logic [11:0] v, input int i);
    if (v[2*i] && v[2*i+1]) return 1;
    if (!v[2*i] && !v[2*i+1]) return -1;
    return 0;
  endfunction

  int words_seen = 0;
  int offset = -1;
  int total_early = 0;
  int total_late = 0;
  int non_outer = 0;

  always @(posedge wclk) if (running) begin
    logic [15:0] up_ref, lo_ref, edge_ref;
    int n0, early_ref, late_ref;
    #1;
    words_seen++;

    if (offset < 0 && words_seen == 3) begin
      for (int k = 0; k + 3 < captures; k++) begin
        for (int j = 0; j < 4; j++) begin
          up_ref[4*j +: 4] = {captured[k+j][6], captured[k+j][4], captured[k+j][2], captured[k+j][0]};
          lo_ref[4*j +: 4] = {captured[k+j][7], captured[k+j][5], captured[k+j][3], captured[k+j][1]};
        end
        if (up_ref == upper && lo_ref == lower && offset < 0) offset = k - captures;
      end
      check(offset >= -8, "word alignment found");
    end

    if (offset >= -8 && words_seen >= 3) begin
      n0 = captures + offset;
      early_ref = 0;
      late_ref = 0;
      for (int j = 0; j < 4; j++) begin
        up_ref[4*j +: 4]   = {captured[n0+j][6], captured[n0+j][4], captured[n0+j][2], captured[n0+j][0]};
        lo_ref[4*j +: 4]   = {captured[n0+j][7], captured[n0+j][5], captured[n0+j][3], captured[n0+j][1]};
        edge_ref[4*j +: 4] = captured[n0+j][11:8];
      end
      for (int m = 4 * n0 - 1; m < 4 * n0 + 15; m++) begin
        int a, c;
        bit e;
        a = level(captured[m / 4], m % 4);
        c = level(captured[(m + 1) / 4], (m + 1) % 4);
        e = captured[m / 4][8 + m % 4];
        if (a * c == -1) begin
          if (e == (a == 1)) early_ref++;
          else               late_ref++;
        end else if (a != c) non_outer++;
      end
      total_early += early_ref;
      total_late += late_ref;
      check(upper == up_ref && lower == lo_ref && edge_sample == edge_ref,
            $sformatf("word %0d data", words_seen));
      check(early == 5'(early_ref) && late == 5'(late_ref),
            $sformatf("word %0d votes %0d/%0d, expected %0d/%0d", words_seen, early, late, early_ref, late_ref));
    end
  end

  initial begin
    // reset with ck2 stopped
    rstn = 1'b0;
    #1000;
    check((^{wclk, upper, lower, edge_sample, early, late} !== 1'bx) && wclk == 1'b0,
          "outputs known in reset");
    rstn = 1'b1;
    running = 1;

    mode = 0;
    run_cycles(400);
    check(total_early > 0 && total_late > 0 && non_outer > 0, "random stream has early, late and ignored transitions");
    check(window_checks > 50, $sformatf("word clock judged against the word registers %0d times", window_checks));

    mode = 1;
    run_cycles(12);
    check(early == 5'd16 && late == 5'd0, "all-early stream gives 16 early");
    mode = 2;
    run_cycles(12);
    check(early == 5'd0 && late == 5'd16, "all-late stream gives 16 late");
    mode = 3;
    run_cycles(12);
    check(early == 5'd0 && late == 5'd0, "0/+1 transitions give no votes");

    // second reset, ck2 stopped low for a while
    @(negedge ck2);
    running = 0;
    rstn = 1'b0;
    #3000;
    check((^{wclk, upper, lower, edge_sample, early, late} !== 1'bx) && wclk == 1'b0 &&
          early == 0 && late == 0 && upper == 0, "outputs cleared by reset");
    captures = 0;
    words_seen = 0;
    offset = -1;
    rstn = 1'b1;
    running = 1;
    mode = 0;
    run_cycles(200);
    check(words_seen > 40, "words after second reset");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #2_000_000;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
