`timescale 1ps/1ps

module prbs_check_tb;

  localparam int NSYM = 4096;

  logic        wclk = 1'b0;
  logic        rstn;
  logic [15:0] upper = '0, lower = '0;
  logic [15:0] symbol_errors, bit_errors, symbols_checked, invalid_symbols;
  logic        seeded, stuck;

  prbs_check dut (.*);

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

  // PRBS7 symbols, seed all ones, levels -1/0/+1
  int stream [NSYM];
  bit b [3 * NSYM / 2];
  int pair_first [8] = '{-1, -1, -1, 0, 0, 1, 1, 1};
  int pair_second [8] = '{-1, 0, 1, -1, 1, -1, 0, 1};

  initial begin
    for (int n = 0; n < 3 * NSYM / 2; n++)
      b[n] = (n < 7) ? 1'b1 : b[n-6] ^ b[n-7];
    for (int j = 0; j < NSYM / 2; j++) begin
      int v;
      v = 4 * b[3*j] + 2 * b[3*j+1] + b[3*j+2];
      stream[2*j] = pair_first[v];
      stream[2*j+1] = pair_second[v];
    end
  end

  // drive one word from a symbol source
  int flip_at = -1;

  task automatic put_word(input int first, input int kind);
    @(negedge wclk);
    for (int k = 0; k < 16; k++) begin
      int s;
      case (kind)
        1: s = -1;
        2: s = 1;
        default: s = stream[first + k];
      endcase
      if (first + k == flip_at) s = (s == 1) ? 0 : s + 1;
      upper[k] = (s == 1);
      lower[k] = (s >= 0);
    end
  endtask

  task automatic restart;
    @(negedge wclk);
    rstn = 1'b0;
    #500;
    check((^{symbol_errors, bit_errors, symbols_checked, invalid_symbols, seeded, stuck} !== 1'bx) &&
          symbols_checked == 0 && !seeded && !stuck, "outputs known and clear in reset");
    rstn = 1'b1;
  endtask

  // seed and run on a clean stream from a given symbol offset
  task automatic clean_run(input int offset, input int words, output int seed_word);
    seed_word = -1;
    restart();
    for (int w = 0; w < words; w++) begin
      put_word(offset + 16 * w, 0);
      @(posedge wclk);
      #10;
      if (seeded && seed_word < 0) seed_word = w;
    end
  endtask

  int seed_word;
  int worst_seed;
  int errors_before;

  initial begin
    rstn = 1'b0;
    #500;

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
    $display("latest seeding over all offsets: word %0d", worst_seed);

    // one wrong symbol counts once
    flip_at = 16 * 8 + 5;
    clean_run(1, 16, seed_word);
    check(symbol_errors == 1, $sformatf("one injected error counted %0d times", symbol_errors));
    check(bit_errors >= 1 && bit_errors <= 3, $sformatf("one injected error gives %0d bit errors", bit_errors));
    check(seeded, "still seeded after one error");
    flip_at = -1;

    // a dropped symbol: burst, slip, reseed, then clean again
    restart();
    for (int w = 0; w < 6; w++) put_word(16 * w, 0);
    @(posedge wclk);
    #10;
    check(seeded, "seeded before the slip");
    for (int w = 6; w < 20; w++) put_word(16 * w + 1, 0);
    @(posedge wclk);
    #10;
    errors_before = symbol_errors;
    check(errors_before > 0, "slip made errors");
    for (int w = 20; w < 30; w++) put_word(16 * w + 1, 0);
    @(posedge wclk);
    #10;
    check(seeded && symbol_errors == errors_before, $sformatf("reseeded after the slip (%0d -> %0d errors)", errors_before, symbol_errors));

    // constant streams never seed and are flagged
    for (int kind = 1; kind <= 2; kind++) begin
      restart();
      for (int w = 0; w < 12; w++) begin
        put_word(0, kind);
        @(posedge wclk);
        #10;
        check(!seeded, $sformatf("constant %s stream not seeded", kind == 1 ? "-1" : "+1"));
        if (w >= 6) check(stuck, "constant stream flagged stuck");
      end
      check(symbols_checked == 0, "constant stream checks nothing");
    end

    // stuck clears when the data moves
    for (int w = 0; w < 4; w++) begin
      put_word(16 * w, 0);
      @(posedge wclk);
    end
    #10;
    check(!stuck && seeded, "stuck clears on live data");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #50_000_000;
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
