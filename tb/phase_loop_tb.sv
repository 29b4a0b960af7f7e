`timescale 1ps/1ps

module phase_loop_tb;

  localparam int START = 37;

  logic        ck2 = 1'b0;
  logic        rstn;
  logic [11:0] q = '0;
  logic        wclk;
  logic [15:0] upper, lower, edge_sample;
  logic [3:0]  deser_early_partial, deser_late_partial, deser_early_last, deser_late_last;

  logic [4:0]  early = '0, late = '0;
  logic        use_deser = 1'b0;
  logic [3:0]  threshold = 4'd2;
  logic        hold = 1'b0;
  logic        search_en = 1'b1;
  logic        override_en = 1'b0;
  logic [5:0]  override_code = '0;
  logic [5:0]  code;
  logic [31:0] sel;
  logic        search_step;
  logic [4:0]  early_in, late_in;
  logic [3:0]  early_partial, late_partial, early_last, late_last;

  deser deser_i (
    .ck2, .rstn, .q, .wclk, .upper, .lower, .edge_sample,
    .early_partial(deser_early_partial), .late_partial(deser_late_partial),
    .early_last(deser_early_last), .late_last(deser_late_last)
  );

  // a direct vote count splits into the first three cycles' count and the last cycle's bits
  function automatic logic [7:0] split(input logic [4:0] votes);
    logic [3:0] partial;
    partial = (votes > 5'd12) ? 4'd12 : 4'(votes);
    return {partial, 4'((1 << (votes - 5'(partial))) - 1)};
  endfunction

  always_comb begin
    if (use_deser) begin
      {early_partial, early_last} = {deser_early_partial, deser_early_last};
      {late_partial, late_last}   = {deser_late_partial, deser_late_last};
    end else begin
      {early_partial, early_last} = split(early);
      {late_partial, late_last}   = split(late);
    end
  end

  assign early_in = 5'(early_partial) + 5'($countones(early_last));
  assign late_in  = 5'(late_partial) + 5'($countones(late_last));

  phase_loop #(.RESET_CODE(START)) dut (
    .wclk, .rstn, .early_partial, .late_partial, .early_last, .late_last,
    .threshold, .hold, .search_en, .override_en, .override_code, .code, .sel, .search_step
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

  function automatic logic [31:0] sel_ref(input int c);
    logic [31:0] s;
    int qd, r, p;
    qd = c / 16;
    r = c % 16;
    for (int i = 0; i < 16; i++) begin
      p = (qd + ((i < r) ? 1 : 0)) % 4;
      case (p)
        0: s[2*i +: 2] = 2'b00;
        1: s[2*i +: 2] = 2'b01;
        2: s[2*i +: 2] = 2'b11;
        default: s[2*i +: 2] = 2'b10;
      endcase
    end
    return s;
  endfunction

  always #250 if (rstn) ck2 = ~ck2;

  // every word: sel matches code, one wire at most, one code at most
  logic [5:0]  last_code;
  logic [31:0] last_sel;
  int          words = 0;
  int          max_flips = 0;

  // Reference for search_step. A word counts as quiet when the loop is free,
  // searching and sees no vote. The first two words after reset release are
  // spent in the reset synchroniser and never count.
  int quiet_words = 0;
  int search_pulses = 0;
  int vote_steps = 0;
  int override_steps = 0;
  int quiet_off_words = 0;

  always @(posedge wclk) begin
    logic quiet, search_due, moved, voted;
    quiet = words >= 2 && search_en && !hold && !override_en && early_in == '0 && late_in == '0;
    voted = early_in != '0 || late_in != '0;
    if (!search_en && !hold && !override_en && !voted) quiet_off_words++;
    search_due = quiet && quiet_words == 15;
    quiet_words = (quiet && !search_due) ? quiet_words + 1 : 0;
    #10;
    check(sel == sel_ref(code), $sformatf("sel decode at code %0d", code));
    check(search_step == search_due, $sformatf("search_step %b on word %0d, expected %b", search_step, words, search_due));
    if (words > 0) begin
      int flips, delta;
      flips = $countones(sel ^ last_sel);
      delta = (int'(code) - int'(last_code) + 64) % 64;
      moved = delta != 0;
      if (flips > max_flips) max_flips = flips;
      check(flips == ((delta == 0) ? 0 : 1), $sformatf("%0d sel wires toggled, code %0d -> %0d", flips, last_code, code));
      check(delta == 0 || delta == 1 || delta == 63, $sformatf("code jumped %0d -> %0d", last_code, code));
      if (search_step) begin
        search_pulses++;
        check(delta == 1, $sformatf("search_step with code %0d -> %0d", last_code, code));
      end
      if (moved && voted && !override_en) vote_steps++;
      if (moved && override_en) override_steps++;
    end
    last_code = code;
    last_sel = sel;
    words++;
  end

  task automatic words_wait(input int n);
    repeat (n) @(posedge wclk);
    #20;
  endtask

  // walk with constant votes and count the visited codes
  task automatic walk(input int e, input int l, input int n, input int step);
    int from_code;
    int seen_wrap;
    early = 5'(e);
    late = 5'(l);
    seen_wrap = 0;
    for (int k = 0; k < n; k++) begin
      from_code = code;
      words_wait(1);
      check((int'(code) - from_code + 64) % 64 == (step + 64) % 64,
            $sformatf("walk step from %0d to %0d", from_code, code));
      if ((step > 0 && from_code == 63 && code == 0) || (step < 0 && from_code == 0 && code == 63))
        seen_wrap++;
    end
    check(seen_wrap > 0, "walk crossed the wrap");
    early = '0;
    late = '0;
  endtask

  // latency: one ck2 cycle with three early votes, at four cycle offsets
  realtime vote_capture;
  realtime sel_change;
  realtime latency_min = 1.0e9;

  always @(sel) sel_change = $realtime;

  task automatic latency_probe(input int shift);
    int c0;
    repeat (24 + shift) begin
      @(negedge ck2);
      q = 12'h0aa;
    end
    c0 = code;
    @(negedge ck2);
    q = {4'b0101, 8'b00110011};
    @(posedge ck2);
    vote_capture = $realtime;
    @(negedge ck2);
    q = 12'h0aa;
    repeat (24) @(negedge ck2);
    check(code == 6'(c0 + 1), $sformatf("probe %0d stepped once (%0d -> %0d)", shift, c0, code));
    if (sel_change - vote_capture < latency_min) latency_min = sel_change - vote_capture;
  endtask

  int step_words;

  initial begin
    rstn = 1'b0;
    #1000;
    check(code == 6'(START) && sel == sel_ref(START) && !search_step, "reset code, sel and search_step");
    check((^{code, sel, search_step} !== 1'bx), "no unknown output in reset");
    rstn = 1'b1;

    // up, down, through the wrap both ways
    words_wait(4);
    check(code == 6'(START), "code holds with no votes");
    walk(3, 0, 70, 1);
    walk(0, 5, 70, -1);
    early = 5'd7;
    late = 5'd7;
    step_words = code;
    words_wait(10);
    check(code == 6'(step_words), "balanced votes do not step");
    early = '0;
    late = '0;

    // threshold: one vote a word steps every third word
    threshold = 4'd3;
    early = 5'd1;
    step_words = code;
    words_wait(9);
    check(code == 6'(step_words + 3), $sformatf("threshold 3 with one early vote: %0d -> %0d", step_words, code));
    early = '0;
    late = 5'd1;
    step_words = code;
    words_wait(9);
    check(code == 6'(step_words - 3), $sformatf("threshold 3 with one late vote: %0d -> %0d", step_words, code));
    late = '0;
    threshold = 4'd2;

    // hold
    hold = 1'b1;
    early = 5'd16;
    step_words = code;
    words_wait(8);
    check(code == 6'(step_words), "hold freezes the code");
    hold = 1'b0;
    early = '0;
    words_wait(2);

    // override walks the short way, one code a word
    early = 5'd9;
    override_code = 6'(code - 20);
    override_en = 1'b1;
    step_words = code;
    for (int k = 1; k <= 20; k++) begin
      words_wait(1);
      if (k == 1 || k == 20)
        check(code == 6'(step_words - k), $sformatf("override word %0d at %0d", k, code));
    end
    words_wait(3);
    check(code == override_code, "override holds the target");
    override_code = 6'(code + 25);
    step_words = code;
    words_wait(10);
    check(code == 6'(step_words + 10), "override steps up one code a word");
    words_wait(20);
    check(code == override_code, "override reaches the target");
    override_en = 1'b0;
    early = '0;
    words_wait(2);

    // latency from the capturing ck2 edge to sel
    threshold = 4'd3;
    use_deser = 1'b1;
    for (int shift = 0; shift < 4; shift++) latency_probe(shift);
    $display("latency capture to sel = %0.1f ps (%0.2f ck2 cycles)", latency_min, latency_min / 500.0);
    check(latency_min <= 3000.0, "latency within 6 ck2 cycles");

    // reset again with ck2 stopped
    @(negedge ck2);
    rstn = 1'b0;
    #2000;
    check(code == 6'(START) && sel == sel_ref(START) && !search_step, "second reset code, sel and search_step");
    words = 0;
    rstn = 1'b1;
    words_wait(10);
    check(code == 6'(START), "quiet after second reset");

    // sixteen words without a vote step the code once
    words_wait(8);
    check(code == 6'(START + 1), $sformatf("search step after 16 quiet words (code %0d)", code));
    words_wait(12);
    check(code == 6'(START + 1), "one search step per 16 quiet words");

    // search_en low: quiet words never move the code
    use_deser = 1'b0;
    search_en = 1'b0;
    step_words = code;
    words_wait(200);
    check(code == 6'(step_words), $sformatf("no search step in 200 quiet words with search_en low (%0d -> %0d)", step_words, code));

    // the accumulator keeps its count over the quiet words
    threshold = 4'd3;
    early = 5'd1;
    words_wait(2);
    early = '0;
    words_wait(200);
    check(code == 6'(step_words), "two early votes stay below threshold 3");
    early = 5'd1;
    words_wait(1);
    early = '0;
    check(code == 6'(step_words + 1), "third early vote after 200 quiet words steps the code");
    threshold = 4'd2;

    // search_en high: a step on every 16th quiet word
    search_en = 1'b1;
    step_words = code;
    words_wait(15);
    check(code == 6'(step_words), "no search step before 16 quiet words");
    words_wait(1);
    check(code == 6'(step_words + 1), "search step on the 16th quiet word");
    step_words = code;
    words_wait(200);
    check(code == 6'(step_words + 12), $sformatf("12 search steps in 200 quiet words (%0d -> %0d)", step_words, code));

    // dropping search_en for one word restarts the count
    words_wait(7);
    search_en = 1'b0;
    words_wait(1);
    search_en = 1'b1;
    step_words = code;
    words_wait(15);
    check(code == 6'(step_words), "quiet count restarts after search_en falls");
    words_wait(1);
    check(code == 6'(step_words + 1), "search step 16 words after search_en rises");

    // a vote on the sixteenth word steps the code by vote, not by search
    threshold = 4'd1;
    step_words = code;
    words_wait(15);
    late = 5'd1;
    words_wait(1);
    late = '0;
    check(code == 6'(step_words - 1) && !search_step, "a late vote on the 16th word steps down with no search_step");
    words_wait(15);
    check(code == 6'(step_words - 1) && !search_step, "the vote restarts the quiet count");
    words_wait(1);
    check(code == 6'(step_words) && search_step, "search_step with the step 16 words after the vote");
    words_wait(1);
    check(!search_step, "search_step lasts one word");
    threshold = 4'd2;

    // an override over a quiet bus never searches
    override_code = 6'(code + 20);
    override_en = 1'b1;
    words_wait(40);
    check(code == override_code, $sformatf("quiet override reaches the target (%0d)", code));
    override_en = 1'b0;

    // nor does hold
    hold = 1'b1;
    step_words = code;
    words_wait(40);
    check(code == 6'(step_words), "quiet hold freezes the code");
    hold = 1'b0;
    words_wait(16);
    check(code == 6'(step_words + 1) && search_step, "search resumes 16 words after hold falls");

    check(search_pulses > 10, $sformatf("search_step seen on %0d words", search_pulses));
    check(vote_steps > 100, $sformatf("%0d vote steps seen", vote_steps));
    check(override_steps > 40, $sformatf("%0d override steps seen", override_steps));
    check(quiet_off_words > 200, $sformatf("%0d quiet words seen with search_en low", quiet_off_words));

    $display("largest sel change in one word = %0d wire", max_flips);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5_000_000;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
