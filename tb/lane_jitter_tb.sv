`timescale 1ps/1ps

// Random jitter on the lane model's sampling instants, at a fixed code on the demonstration tables
module lane_jitter_tb;

  localparam int CENTRE  = 32;
  localparam int CYCLES  = 2000;
  localparam int SETTLE  = 8;

  logic        rstn = 1'b0;
  logic [31:0] sel;
  logic [41:0] trim = {6{7'd64}};
  logic [5:0]  vref_code = 6'd20;
  logic [3:0]  scale = 4'd7;
  logic        zero = 1'b1;
  logic        park = 1'b1;
  logic        ck2;
  logic [11:0] q;

  lane_model model (.*);

  // The model works out a cycle's instants 50 ps after its ck2 rise, so at the
  // following fall they belong to the last rise.
  real rise;

  always @(posedge ck2) rise = $realtime;

  // each instant against its cycle's rise, one column per slicer instant
  real offset_ps [8][CYCLES];

  task automatic collect();
    for (int n = 0; n < CYCLES; n++) begin
      @(negedge ck2);
      for (int j = 0; j < 4; j++) begin
        offset_ps[j][n]     = model.data_instant[j] - rise;
        offset_ps[4 + j][n] = model.edge_instant[j] - rise;
      end
    end
  endtask

  function automatic real column_mean(input int c);
    real mean;
    mean = 0.0;
    for (int n = 0; n < CYCLES; n++) mean += offset_ps[c][n];
    return mean / CYCLES;
  endfunction

  // spread about each column's own mean, pooled over four columns
  function automatic real spread(input int first);
    real mean, sum;
    sum = 0.0;
    for (int c = first; c < first + 4; c++) begin
      mean = column_mean(c);
      for (int n = 0; n < CYCLES; n++) sum += (offset_ps[c][n] - mean) ** 2;
    end
    return $sqrt(sum / (4 * CYCLES));
  endfunction

  // data against edge draws of the same cycle and slot
  function automatic real correlation();
    real mean [8];
    real product, data_square, edge_square, d, e;
    for (int c = 0; c < 8; c++) mean[c] = column_mean(c);
    product = 0.0;
    data_square = 0.0;
    edge_square = 0.0;
    for (int j = 0; j < 4; j++)
      for (int n = 0; n < CYCLES; n++) begin
        d = offset_ps[j][n] - mean[j];
        e = offset_ps[4 + j][n] - mean[4 + j];
        product += d * e;
        data_square += d * d;
        edge_square += e * e;
      end
    if (data_square == 0.0 || edge_square == 0.0) return 0.0;
    return product / $sqrt(data_square * edge_square);
  endfunction

  // Largest change of any draw against a kept window, each column about its
  // own mean, since the instants themselves carry the clock's rounding.
  real kept_ps [8][CYCLES];

  task automatic keep();
    real mean;
    for (int c = 0; c < 8; c++) begin
      mean = column_mean(c);
      for (int n = 0; n < CYCLES; n++) kept_ps[c][n] = offset_ps[c][n] - mean;
    end
  endtask

  function automatic real change_ps();
    real mean, worst, difference;
    worst = 0.0;
    for (int c = 0; c < 8; c++) begin
      mean = column_mean(c);
      for (int n = 0; n < CYCLES; n++) begin
        difference = offset_ps[c][n] - mean - kept_ps[c][n];
        if (difference < 0.0) difference = -difference;
        if (difference > worst) worst = difference;
      end
    end
    return worst;
  endfunction

  task automatic window(input string name);
    collect();
    $display("JITTER %s data_rms_ps=%0.6f edge_rms_ps=%0.6f correlation=%0.4f instants=%0d", name, spread(0), spread(4),
             correlation(), 8 * CYCLES);
  endtask

  real             rj_ps;
  longint unsigned seed;
  real             same_seed_ps, next_seed_ps;

  initial begin
    if (!$value$plusargs("rj_ps=%f", rj_ps)) rj_ps = 1.0;
    if (!$value$plusargs("rj_seed=%d", seed)) seed = 11;
    sel = model.decode(6'(CENTRE));
    #1000 rstn = 1'b1;
    repeat (SETTLE) @(negedge ck2);

    // clean clock chain
    window("off");

    // The seed is set at a fall, so each window below takes its draws from
    // the seed onwards.
    model.set_random_jitter(rj_ps, seed);
    window("on");
    keep();

    model.set_random_jitter(rj_ps, seed);
    collect();
    same_seed_ps = change_ps();

    model.set_random_jitter(rj_ps, seed + 1);
    collect();
    next_seed_ps = change_ps();

    $display("SEEDS rj_ps=%0.3f seed=%0d same_seed_change_ps=%0.9f next_seed_change_ps=%0.3f", rj_ps, seed,
             same_seed_ps, next_seed_ps);
    $display("assertions %0d", model.assert_failures);
    $finish;
  end

endmodule
