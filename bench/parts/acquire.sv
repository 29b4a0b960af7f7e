`timescale 1ps/1ps

// Acquisition stand-in: slicer decisions from a linear pulse model, fed to the real deser and phase_loop.
module acquire;

  // settings from acquire.cfg
  real ui_ps = 125.0;
  real t_sym0_ps = 0.0;
  real t_ckd0_ps = 0.0;
  real pulse_dt_ps = 1.0;
  int  pulse_n = 0;
  real thr_mv = 50.0;
  int  words = 200;
  int  loop_threshold = 2;
  int  start_code = 0;

  real pulse [];
  int  sym [];

  // logic
  logic        ck2 = 1'b0;
  logic        rstn;
  logic [11:0] q = '0;
  logic        wclk;
  logic [15:0] upper, lower, edge_sample;
  logic [4:0]  early, late;
  logic [5:0]  code_of [64];
  logic [31:0] sel_of [64];
  logic [5:0]  code;
  logic [15:0] symbol_errors, bit_errors, symbols_checked, invalid_symbols;
  logic        seeded, stuck;

  deser deser_i (.ck2, .rstn, .q, .wclk, .upper, .lower, .edge_sample, .early, .late);

  // One loop per reset code, all fed the same votes, and the one named by
  // start_code closes the loop. RESET_CODE is a parameter, and this keeps the
  // real reset path without recompiling for each start code.
  for (genvar k = 0; k < 64; k++) begin : loops
    phase_loop #(.RESET_CODE(k)) loop_i (
      .wclk, .rstn, .early, .late,
      .threshold(4'(loop_threshold)), .hold(1'b0), .search_en(1'b1),
      .override_en(1'b0), .override_code(6'd0),
      .code(code_of[k]), .sel(sel_of[k]), .search_step()
    );
  end

  assign code = code_of[start_code];

  logic [4:0]  word_errors;
  logic        word_valid;
  logic [7:0]  reseeds;

  prbs_check check_i (
    .wclk, .rstn, .select(2'd0), .restart(1'b0), .upper, .lower,
    .symbol_errors, .bit_errors, .symbols_checked, .invalid_symbols,
    .word_errors, .word_valid, .seeded, .stuck, .reseeds
  );

  // settings
  task automatic read_config;
    integer fd, got;
    reg [8*32-1:0] key;
    real value;
    fd = $fopen("acquire.cfg", "r");
    if (fd == 0) begin
      $display("acquire: cannot open acquire.cfg");
      $finish;
    end
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %f\n", key, value);
      if (got == 2) begin
        case (key)
          "ui_ps":          ui_ps = value;
          "t_sym0_ps":      t_sym0_ps = value;
          "t_ckd0_ps":      t_ckd0_ps = value;
          "pulse_dt_ps":    pulse_dt_ps = value;
          "pulse_n":        pulse_n = int'(value);
          "thr_mv":         thr_mv = value;
          "words":          words = int'(value);
          "loop_threshold": loop_threshold = int'(value);
          "start_code":     start_code = int'(value) % 64;
          default:          $display("acquire: unknown key %0s", key);
        endcase
      end
    end
    $fclose(fd);
  endtask

  task automatic read_pulse;
    integer fd, got;
    real value;
    fd = $fopen("pulse.txt", "r");
    if (fd == 0) begin
      $display("acquire: cannot open pulse.txt");
      $finish;
    end
    pulse = new[pulse_n];
    for (int i = 0; i < pulse_n; i++) begin
      got = $fscanf(fd, "%f", value);
      if (got != 1) begin
        $display("acquire: pulse.txt has %0d values, pulse_n is %0d", i, pulse_n);
        $finish;
      end
      pulse[i] = value;
    end
    $fclose(fd);
  endtask

  // PRBS7 symbols, first seven bits ones
  task automatic make_symbols(input int count);
    int bits [];
    int first [8] = '{-1, -1, -1, 0, 0, 1, 1, 1};
    int second [8] = '{-1, 0, 1, -1, 1, -1, 0, 1};
    int pairs;
    pairs = count / 2 + 1;
    bits = new[3 * pairs];
    sym = new[2 * pairs];
    for (int n = 0; n < 3 * pairs; n++)
      bits[n] = (n < 7) ? 1 : bits[n-6] ^ bits[n-7];
    for (int j = 0; j < pairs; j++) begin
      int v;
      v = 4 * bits[3*j] + 2 * bits[3*j+1] + bits[3*j+2];
      sym[2*j] = first[v];
      sym[2*j+1] = second[v];
    end
  endtask

  function automatic real pulse_at(input real t);
    real x, f;
    int i;
    if (t < 0.0) return 0.0;
    x = t / pulse_dt_ps;
    i = int'($floor(x));
    if (i >= pulse_n - 1) return 0.0;
    f = x - i;
    return pulse[i] * (1.0 - f) + pulse[i+1] * f;
  endfunction

  function automatic real signal_at(input real t);
    real y, span;
    int k_first, k_last;
    span = pulse_n * pulse_dt_ps;
    k_last = int'($floor((t - t_sym0_ps) / ui_ps));
    k_first = int'($ceil((t - t_sym0_ps - span) / ui_ps));
    if (k_first < 0) k_first = 0;
    if (k_last >= sym.size()) k_last = sym.size() - 1;
    y = 0.0;
    for (int k = k_first; k <= k_last; k++)
      y += sym[k] * pulse_at(t - t_sym0_ps - k * ui_ps);
    return y;
  endfunction

  // demux cycle n from the current code; the phase is unwrapped so that a
  // step across the wrap moves the sampling instants by one code, not a period
  int  phase_codes;
  int  last_code;

  function automatic logic [11:0] demux_cycle(input int n);
    logic [11:0] v;
    real base, t, y;
    v = '0;
    for (int h = 0; h < 2; h++) begin
      base = t_ckd0_ps + phase_codes * 250.0 / 64.0 + (2 * n + h) * 250.0;
      for (int j = 0; j < 2; j++) begin
        t = base + j * 125.0;
        y = signal_at(t);
        v[4*h + 2*j]     = (y > thr_mv);
        v[4*h + 2*j + 1] = (y > -thr_mv);
        v[8 + 2*h + j]   = (signal_at(t + 62.5) > 0.0);
      end
    end
    return v;
  endfunction

  // word log
  int history [];
  int word = 0;

  always @(posedge wclk) if (rstn) begin
    #1;
    $display("A %0d %0d", word, code);
    if (word < history.size()) history[word] = code;
    word++;
  end

  function automatic int circular_distance(input int a, input int b);
    int d;
    d = (a - b + 64) % 64;
    return (d > 32) ? 64 - d : d;
  endfunction

  task automatic summary(input int last);
    int first, best, best_cost, cost, gap_max, span;
    bit present [64];
    int prev, first_present;
    first = (last >= 32) ? last - 32 : 0;
    best = 0;
    best_cost = 1 << 30;
    for (int m = 0; m < 64; m++) begin
      cost = 0;
      for (int w = first; w < last; w++) cost += circular_distance(m, history[w]);
      if (cost < best_cost) begin
        best_cost = cost;
        best = m;
      end
    end
    for (int m = 0; m < 64; m++) present[m] = 0;
    for (int w = first; w < last; w++) present[history[w]] = 1;
    gap_max = 0;
    prev = -1;
    first_present = -1;
    for (int m = 0; m < 64; m++) if (present[m]) begin
      if (prev >= 0 && m - prev > gap_max) gap_max = m - prev;
      if (first_present < 0) first_present = m;
      prev = m;
    end
    if (first_present + 64 - prev > gap_max) gap_max = first_present + 64 - prev;
    span = 64 - gap_max;
    $display("symbol_errors = %0d", symbol_errors);
    $display("symbols_checked = %0d", symbols_checked);
    $display("start_code = %0d", best);
    $display("lock_span = %0d", span);
  endtask

  initial begin
    int cycles;
    read_config();
    read_pulse();
    cycles = 4 * words + 8;
    make_symbols(int'((t_ckd0_ps + (cycles + 2) * 500.0 + 500.0 - t_sym0_ps) / ui_ps) + 16);
    history = new[words];
    phase_codes = start_code;
    last_code = start_code;

    rstn = 1'b0;
    #1000;
    rstn = 1'b1;

    for (int n = 0; n < cycles && word < words; n++) begin
      if (code != 6'(last_code)) begin
        if (6'(code - 6'(last_code)) == 6'd1) phase_codes++;
        else phase_codes--;
        last_code = code;
      end
      q = demux_cycle(n);
      #250 ck2 = 1'b1;
      #250 ck2 = 1'b0;
    end
    #10;
    summary(word);
    $finish;
  end

endmodule
