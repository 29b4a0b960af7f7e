`timescale 1ps/1ps

module prbs_check_tb;

  localparam int NSYM = 8192;
  localparam int WATCHDOG = 40000;

  logic        wclk = 1'b0;
  logic        rstn;
  logic [1:0]  select = '0;
  logic        restart = 1'b0;
  logic [15:0] upper = '0, lower = '0;
  logic [31:0] symbol_errors, bit_errors, symbols_checked, invalid_symbols;
  logic [4:0]  word_errors;
  logic        word_valid;
  logic        seeded, stuck;
  logic [7:0]  reseeds;

  // generator as the far end
  logic [1:0]  gen_select = '0;
  logic [30:0] gen_seed = '1;
  logic        gen_load = 1'b0;
  logic        gen_advance = 1'b0;
  logic [23:0] gen_bits;
  logic [15:0] gen_upper, gen_lower;
  logic        live = 1'b0;

  prbs_gen gen_i (
    .clk(wclk), .rstn, .select(gen_select), .seed(gen_seed), .load(gen_load), .advance(gen_advance),
    .bits(gen_bits), .upper(gen_upper), .lower(gen_lower)
  );

  prbs_check dut (
    .wclk, .rstn, .select, .restart,
    .upper(live ? gen_upper : upper), .lower(live ? gen_lower : lower),
    .symbol_errors, .bit_errors, .symbols_checked, .invalid_symbols,
    .word_errors, .word_valid, .seeded, .stuck, .reseeds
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

  always #1000 wclk = ~wclk;

  // symbol source, levels -1/0/+1; a nonzero period repeats the stream
  int stream [NSYM];
  int period = 0;
  bit b [3 * NSYM / 2];
  int pair_first [8] = '{-1, -1, -1, 0, 0, 1, 1, 1};
  int pair_second [8] = '{-1, 0, 1, -1, 1, -1, 0, 1};

  function automatic int symbol_at(input int index);
    return stream[(period > 0) ? index % period : index];
  endfunction

  // PRBS7 from all ones, computed here
  task automatic use_prbs7_reference;
    for (int n = 0; n < 3 * NSYM / 2; n++)
      b[n] = (n < 7) ? 1'b1 : b[n-6] ^ b[n-7];
    for (int j = 0; j < NSYM / 2; j++) begin
      int v;
      v = 4 * b[3*j] + 2 * b[3*j+1] + b[3*j+2];
      stream[2*j] = pair_first[v];
      stream[2*j+1] = pair_second[v];
    end
    period = 254;
  endtask

  function automatic int level_of(input logic up, input logic lo);
    return up ? 1 : lo ? 0 : -1;
  endfunction

  // record the generator's words from a fresh load
  task automatic use_generator(input int poly, input logic [30:0] start, input int words);
    repeat (2) @(posedge wclk);
    @(negedge wclk);
    gen_select = 2'(poly);
    gen_seed = start;
    gen_load = 1'b1;
    gen_advance = 1'b0;
    for (int w = 0; w < words; w++) begin
      @(posedge wclk);
      #10;
      for (int k = 0; k < 16; k++) stream[16*w+k] = level_of(gen_upper[k], gen_lower[k]);
      @(negedge wclk);
      gen_load = 1'b0;
      gen_advance = 1'b1;
    end
    gen_advance = 1'b0;
    period = 0;
  endtask

  // drive one word
  localparam int STREAM = 0, LOW = 1, HIGH = 2, MIDDLE = 3, GARBAGE = 4, NO_CODE = 5, ROTATE = 6, LIGHT = 7;

  // flip_to 2 moves the symbol at flip_at up one level (+1 drops to 0)
  int flip_at = -1;
  int flip_to = 2;

  function automatic int unsigned mix(input int unsigned x);
    x = x ^ (x >> 16);
    x = x * 32'h7feb352d;
    x = x ^ (x >> 15);
    x = x * 32'h846ca68b;
    return x ^ (x >> 16);
  endfunction

  task automatic put_word(input int first, input int kind);
    logic [15:0] up, lo;
    int made;
    made = 0;
    @(negedge wclk);
    for (int k = 0; k < 16; k++) begin
      int s;
      bit no_code;
      case (kind)
        LOW:     s = -1;
        HIGH:    s = 1;
        MIDDLE:  s = 0;
        GARBAGE: s = int'(mix(32'(first + k) ^ 32'h5bd1e995) % 3) - 1;
        ROTATE:  s = (symbol_at(first + k) == 1) ? -1 : symbol_at(first + k) + 1;
        default: s = symbol_at(first + k);
      endcase
      if (first + k == flip_at) s = (flip_to == 2) ? ((s == 1) ? 0 : s + 1) : flip_to;
      no_code = (kind == NO_CODE) || (kind == LIGHT && (s == -1 || made < 3));
      if (kind == LIGHT && s != -1 && made < 3) made++;
      up[k] = no_code || (s == 1);
      lo[k] = !no_code && (s >= 0);
    end
    upper = up;
    lower = lo;
  endtask

  task automatic sample;
    @(posedge wclk);
    #10;
  endtask

  task automatic reset_dut;
    @(negedge wclk);
    rstn = 1'b0;
    #500;
    check((^{symbol_errors, bit_errors, symbols_checked, invalid_symbols, word_errors, word_valid,
             seeded, stuck, reseeds} !== 1'bx) &&
          symbols_checked == 0 && !seeded && !stuck && !word_valid && reseeds == 0,
          "outputs known and clear in reset");
    rstn = 1'b1;
    repeat (2) @(posedge wclk);
  endtask

  // seed and run on a clean stream from a given symbol offset
  task automatic clean_run(input int offset, input int words, output int seed_word);
    seed_word = -1;
    reset_dut();
    for (int w = 0; w < words; w++) begin
      put_word(offset + 16 * w, STREAM);
      sample();
      if (seeded && seed_word < 0) seed_word = w;
    end
  endtask

  // Every word, word_errors and word_valid must agree with the counter steps
  // they were registered with.
  int monitor_words = 0;
  int monitor_wrong = 0;
  bit presetting = 1'b0;

  function automatic logic [31:0] saturate(input longint count);
    return (count > 64'hffffffff) ? 32'hffffffff : 32'(count);
  endfunction

  always @(posedge wclk) begin
    logic [31:0] errors_before, checked_before;
    logic        seeded_before, restart_before, rstn_before;
    errors_before  = symbol_errors;
    checked_before = symbols_checked;
    seeded_before  = seeded;
    restart_before = restart;
    rstn_before    = rstn;
    #20;
    if (rstn_before && rstn && !restart_before && !presetting) begin
      monitor_words++;
      if (word_valid !== seeded_before ||
          (word_valid && (symbol_errors != saturate(longint'(errors_before) + word_errors) ||
                          symbols_checked != saturate(longint'(checked_before) + 16))) ||
          (!word_valid && (word_errors != 0 || symbol_errors != errors_before ||
                           symbols_checked != checked_before))) begin
        if (monitor_wrong < 5)
          $display("word flags at %0t: valid %0d errors %0d, counters %0d -> %0d, checked %0d -> %0d",
                   $time, word_valid, word_errors, errors_before, symbol_errors, checked_before, symbols_checked);
        monitor_wrong++;
      end
    end
  end

  // bit errors that one wrong symbol makes in its pair
  function automatic int group_of(input int first, input int second);
    for (int g = 0; g < 8; g++)
      if (pair_first[g] == first && pair_second[g] == second) return g;
    return -1;
  endfunction

  function automatic int pair_bit_errors(input int index, input int wrong);
    int start, first, second, sent, seen, diff;
    start = index - index % 2;
    first = symbol_at(start);
    second = symbol_at(start + 1);
    sent = group_of(first, second);
    if (index == start) first = wrong;
    else second = wrong;
    seen = group_of(first, second);
    diff = sent ^ seen;
    return (seen < 0) ? 3 : diff[0] + diff[1] + diff[2];
  endfunction

  int seed_word;
  int worst_seed;
  int errors_before;
  int limit;
  int wrong_words;
  int next_word;
  int class_count [4];
  logic [30:0] seeds [4];
  int offsets [4];
  string name;

  initial begin
    seeds = '{31'h7fffffff, 31'h00000001, 31'h2b5e4c91, 31'h1234567};
    offsets = '{0, 1, 35, 70};
    for (int c = 0; c < 4; c++) class_count[c] = 0;
    rstn = 1'b0;
    #500;

    use_prbs7_reference();

    // clean stream, both pair phases
    clean_run(0, 12, seed_word);
    check(seeded && seed_word <= 4, $sformatf("phase 0 seeded (word %0d)", seed_word));
    check(symbol_errors == 0 && bit_errors == 0 && invalid_symbols == 0, "phase 0 clean, no errors");
    check(symbols_checked >= 16 * 6, $sformatf("phase 0 checked %0d symbols", symbols_checked));
    clean_run(1, 12, seed_word);
    check(seeded && seed_word <= 4, $sformatf("phase 1 seeded (word %0d)", seed_word));
    check(symbol_errors == 0 && bit_errors == 0, "phase 1 clean, no errors");
    check(symbols_checked >= 16 * 6, $sformatf("phase 1 checked %0d symbols", symbols_checked));

    // every start offset over one pattern period (254 symbols)
    worst_seed = 0;
    for (int offset = 2; offset < 256; offset++) begin
      clean_run(offset, 8, seed_word);
      if (seed_word > worst_seed) worst_seed = seed_word;
      check(seeded && symbol_errors == 0 && symbols_checked > 0,
            $sformatf("offset %0d: seeded %0d, %0d errors in %0d", offset, seeded, symbol_errors, symbols_checked));
    end
    $display("latest PRBS7 seeding over all offsets: word %0d", worst_seed);
    check(worst_seed <= 1, "PRBS7 seeds from the first whole word at either phase");

    // one wrong symbol counts once
    flip_at = 16 * 8 + 5;
    clean_run(1, 16, seed_word);
    check(symbol_errors == 1, $sformatf("one injected error counted %0d times", symbol_errors));
    check(bit_errors >= 1 && bit_errors <= 3, $sformatf("one injected error gives %0d bit errors", bit_errors));
    check(seeded, "still seeded after one error");
    flip_at = -1;

    // a dropped symbol: burst, slip, reseed, then clean again
    reset_dut();
    for (int w = 0; w < 6; w++) put_word(16 * w, STREAM);
    sample();
    check(seeded, "seeded before the slip");
    for (int w = 6; w < 20; w++) put_word(16 * w + 1, STREAM);
    sample();
    errors_before = symbol_errors;
    check(errors_before > 0, "slip made errors");
    for (int w = 20; w < 30; w++) put_word(16 * w + 1, STREAM);
    sample();
    check(seeded && symbol_errors == errors_before, $sformatf("reseeded after the slip (%0d -> %0d errors)", errors_before, symbol_errors));
    check(reseeds == 1, $sformatf("one reseed after the slip (%0d)", reseeds));

    // constant streams never seed and are flagged
    for (int kind = 1; kind <= 2; kind++) begin
      reset_dut();
      for (int w = 0; w < 12; w++) begin
        put_word(0, kind);
        sample();
        check(!seeded, $sformatf("constant %s stream not seeded", kind == 1 ? "-1" : "+1"));
        if (w >= 6) check(stuck, "constant stream flagged stuck");
      end
      check(symbols_checked == 0, "constant stream checks nothing");
    end

    // stuck clears when the data moves
    for (int w = 0; w < 4; w++) put_word(16 * w, STREAM);
    sample();
    check(!stuck && seeded, "stuck clears on live data");

    // PRBS7 data under the wrong polynomial
    for (int poly = 1; poly <= 2; poly++) begin
      select = 2'(poly);
      reset_dut();
      for (int w = 0; w < 64; w++) put_word(16 * w + (w > 31), STREAM);
      sample();
      check(!seeded && symbols_checked == 0, $sformatf("PRBS7 data never seeds select %0d", poly));
    end

    // seeding on generator data, every polynomial, seed and pair phase
    for (int poly = 0; poly < 4; poly++) begin
      worst_seed = 0;
      for (int s = 0; s < 4; s++) begin
        select = 2'(poly);
        use_generator(poly, seeds[s], 40);
        for (int o = 0; o < 4; o++) begin
          clean_run(offsets[o], 24, seed_word);
          limit = (poly == 0 ? 0 : 1) + offsets[o] % 2;
          if (seed_word > worst_seed) worst_seed = seed_word;
          check(seeded && seed_word >= 0 && seed_word <= limit,
                $sformatf("select %0d seed %h offset %0d: seeded at word %0d, limit %0d",
                          poly, seeds[s], offsets[o], seed_word, limit));
          check(symbol_errors == 0 && bit_errors == 0 && invalid_symbols == 0 && reseeds == 0,
                $sformatf("select %0d seed %h offset %0d: %0d symbol, %0d bit errors",
                          poly, seeds[s], offsets[o], symbol_errors, bit_errors));
          check(symbols_checked == 16 * (23 - seed_word),
                $sformatf("select %0d offset %0d: %0d symbols checked", poly, offsets[o], symbols_checked));
        end
      end
      $display("select %0d: latest seeding word %0d", poly, worst_seed);
    end

    // generator straight into the checker from reset release
    for (int poly = 0; poly < 4; poly++) begin
      select = 2'(poly);
      gen_select = 2'(poly);
      gen_seed = 31'h3c5a0f1 + 31'(poly);
      gen_advance = 1'b1;
      live = 1'b1;
      reset_dut();
      repeat (40) sample();
      check(seeded && symbol_errors == 0 && bit_errors == 0 && symbols_checked >= 16 * 30,
            $sformatf("select %0d live: seeded %0d, %0d errors in %0d", poly, seeded, symbol_errors, symbols_checked));
      live = 1'b0;
      gen_advance = 1'b0;
    end

    // other polynomials never seed
    for (int poly = 1; poly < 3; poly++) begin
      use_generator(poly, 31'h2b5e4c91, 40);
      for (int other = 0; other < 3; other++) if (other != poly) begin
        select = 2'(other);
        for (int o = 0; o < 2; o++) begin
          clean_run(o, 24, seed_word);
          check(seed_word < 0, $sformatf("select %0d data never seeds select %0d (phase %0d)", poly, other, o));
        end
      end
    end

    // one wrong symbol: one symbol error and the bit errors of its pair
    for (int poly = 0; poly < 4; poly++) begin
      select = 2'(poly);
      use_generator(poly, 31'h6d2b79f5 >> poly, 40);
      for (int place = 0; place < 4; place++)
        for (int to = -1; to <= 1; to++) begin
          int expected;
          flip_at = 16 * 8 + 3 * place + 1;
          if (symbol_at(flip_at) == to) continue;
          flip_to = to;
          expected = pair_bit_errors(flip_at, to);
          class_count[expected]++;
          wrong_words = 0;
          reset_dut();
          for (int w = 0; w < 16; w++) begin
            put_word(place % 2 + 16 * w, STREAM);
            sample();
            if (word_errors != 0) wrong_words++;
          end
          check(seeded && symbol_errors == 1 && bit_errors == expected && wrong_words == 1,
                $sformatf("select %0d symbol %0d to %0d: %0d symbol errors, %0d bit errors (want %0d), %0d words flagged",
                          poly, flip_at, to, symbol_errors, bit_errors, expected, wrong_words));
        end
    end
    flip_at = -1;
    flip_to = 2;
    check(class_count[1] > 0 && class_count[2] > 0 && class_count[3] > 0,
          $sformatf("injected errors cover 1, 2 and 3 wrong bits (%0d, %0d, %0d)",
                    class_count[1], class_count[2], class_count[3]));

    // stuck inputs, every polynomial
    for (int poly = 0; poly < 3; poly++) begin
      select = 2'(poly);
      use_generator(poly, 31'h1234567, 4);
      for (int kind = 0; kind <= 5; kind++) begin
        if (kind == GARBAGE) continue;
        case (kind)
          LOW:     name = "all -1 (zero bits)";
          HIGH:    name = "all +1";
          MIDDLE:  name = "all 0";
          NO_CODE: name = "all (1,0) code";
          default: name = "one repeated word";
        endcase
        // a garbage word first, so the stuck word is new when it first arrives
        reset_dut();
        put_word(0, GARBAGE);
        for (int w = 0; w < 12; w++) begin
          put_word(16, kind);
          sample();
          if (w < 3) check(!stuck, $sformatf("select %0d %s: not stuck after %0d words", poly, name, w + 1));
          if (w >= 4) check(stuck, $sformatf("select %0d %s: stuck after %0d words", poly, name, w + 1));
          if (kind != STREAM || poly != 0) check(!seeded, $sformatf("select %0d %s: not seeded", poly, name));
        end
        // one PRBS7 word can seed once, and its repeats then drop the seed for good
        check(!seeded && reseeds <= 1,
              $sformatf("select %0d %s: seeded %0d, %0d reseeds", poly, name, seeded, reseeds));
      end
    end

    // a burst of garbage drops the seed, then the clean stream reseeds
    for (int poly = 0; poly < 4; poly++) begin
      select = 2'(poly);
      use_generator(poly, 31'h51ed270b, 40);
      reset_dut();
      for (int w = 0; w < 6; w++) put_word(16 * w, STREAM);
      sample();
      check(seeded, $sformatf("select %0d seeded before the burst", poly));
      for (int w = 6; w < 14; w++) put_word(16 * w, GARBAGE);
      sample();
      check(!seeded && reseeds == 1, $sformatf("select %0d: burst drops the seed (%0d reseeds)", poly, reseeds));
      seed_word = -1;
      for (int w = 14; w < 26; w++) begin
        put_word(16 * w, STREAM);
        sample();
        if (seeded && seed_word < 0) seed_word = w - 14;
        if (w == 20) errors_before = symbol_errors;
      end
      check(seeded && seed_word >= 0 && seed_word <= (poly == 0 ? 0 : 1) && reseeds == 1 &&
            symbol_errors == errors_before && word_valid && word_errors == 0,
            $sformatf("select %0d: reseeded on clean word %0d after the burst", poly, seed_word));
    end

    // a dropped symbol at every polynomial
    for (int poly = 1; poly < 4; poly++) begin
      select = 2'(poly);
      use_generator(poly, 31'h0badcafe, 40);
      reset_dut();
      for (int w = 0; w < 8; w++) put_word(16 * w, STREAM);
      for (int w = 8; w < 16; w++) put_word(16 * w + 1, STREAM);
      sample();
      errors_before = symbol_errors;
      for (int w = 16; w < 24; w++) put_word(16 * w + 1, STREAM);
      sample();
      check(seeded && reseeds == 1 && errors_before > 0 && symbol_errors == errors_before,
            $sformatf("select %0d: slip, one reseed, then clean (%0d errors, %0d reseeds)", poly, symbol_errors, reseeds));
    end

    // restart drops the seed and clears every count
    for (int poly = 0; poly < 4; poly++) begin
      select = 2'(poly);
      use_generator(poly, 31'h2545f491, 40);
      reset_dut();
      for (int w = 0; w < 4; w++) put_word(16 * w, STREAM);
      put_word(16 * 4, GARBAGE);
      put_word(16 * 5, GARBAGE);
      for (int w = 6; w < 10; w++) put_word(16 * w, STREAM);
      flip_at = 16 * 10 + 4;
      put_word(16 * 10, STREAM);
      flip_at = -1;
      sample();
      check(seeded && reseeds == 1 && symbol_errors > 0 && bit_errors > 0 && word_valid,
            $sformatf("select %0d: counts before restart", poly));
      restart = 1'b1;
      put_word(16 * 11, STREAM);
      sample();
      restart = 1'b0;
      check(!seeded && symbol_errors == 0 && bit_errors == 0 && symbols_checked == 0 && invalid_symbols == 0 &&
            reseeds == 0 && !word_valid && word_errors == 0,
            $sformatf("select %0d: restart clears everything", poly));
      seed_word = -1;
      for (int w = 12; w < 20; w++) begin
        put_word(16 * w, STREAM);
        sample();
        if (seeded && seed_word < 0) seed_word = w - 12;
      end
      check(seed_word == (poly == 0 ? 0 : 1) && symbol_errors == 0 && symbols_checked == 16 * (7 - seed_word),
            $sformatf("select %0d: reseeded on word %0d after restart, %0d checked", poly, seed_word, symbols_checked));
    end

    // Saturation. Bad words alternate with light ones (every -1 sent as the
    // (1,0) code, which still reads -1, and three real errors), so the seed
    // holds while each bad word feeds whichever count lags.
    select = 2'd0;
    use_prbs7_reference();
    reset_dut();
    put_word(0, STREAM);
    put_word(16, STREAM);
    sample();
    check(seeded, "seeded before the saturation run");

    // Counters are preset near the top between two words, since 32 bits never
    // fill in a bench and a missed word would lose the seed. The preset lies
    // below 0xffff0000, so the run also carries out of the low half.
    presetting = 1'b1;
    force dut.symbol_errors = 32'hfffe_ffc0;
    force dut.bit_errors = 32'hfffe_ffc0;
    force dut.invalid_symbols = 32'hfffe_ffc0;
    force dut.symbols_checked = 32'hfffe_ffc0;
    #10;
    release dut.symbol_errors;
    release dut.bit_errors;
    release dut.invalid_symbols;
    release dut.symbols_checked;
    #20 presetting = 1'b0;
    wrong_words = 0;
    next_word = 2;
    while (next_word < 16000 && (symbol_errors != '1 || bit_errors != '1 || invalid_symbols != '1 ||
                                 symbols_checked != '1)) begin
      if (bit_errors <= symbol_errors && bit_errors <= invalid_symbols) put_word(16 * next_word, MIDDLE);
      else if (invalid_symbols <= symbol_errors)                        put_word(16 * next_word, NO_CODE);
      else                                                              put_word(16 * next_word, ROTATE);
      put_word(16 * next_word + 16, LIGHT);
      next_word += 2;
      wrong_words++;
    end
    repeat (4) begin
      put_word(16 * next_word, ROTATE);
      put_word(16 * next_word + 16, LIGHT);
      next_word += 2;
    end
    sample();
    $display("counters saturated after %0d bad words", wrong_words);
    check(seeded && reseeds == 0, "seed held through isolated bad words");
    check(symbol_errors == '1 && bit_errors == '1 && invalid_symbols == '1 && symbols_checked == '1,
          $sformatf("every counter saturates after %0d bad words (%h %h %h %h)",
                    wrong_words, symbol_errors, bit_errors, invalid_symbols, symbols_checked));

    // reseeds saturate
    reset_dut();
    for (int burst = 0; burst < 260; burst++) begin
      put_word(48 * burst, STREAM);
      put_word(48 * burst + 16, ROTATE);
      put_word(48 * burst + 32, ROTATE);
    end
    sample();
    check(reseeds == 8'hff, $sformatf("reseeds saturate (%0d)", reseeds));

    // word flags against the counters
    check(monitor_wrong == 0 && monitor_words > 5000,
          $sformatf("word_errors and word_valid match the counters on %0d words (%0d wrong)",
                    monitor_words, monitor_wrong));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    repeat (WATCHDOG) @(posedge wclk);
    $display("FAIL watchdog after %0d words", WATCHDOG);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
