`timescale 1ps/1ps

// Slicer calibration for the offset bench: the real offset_cal trims six
// modelled slicers, one mismatch sample after another. Each slicer trips at
// the value its row in +trips=FILE gives for the current trim code and, with
// its input parked at 0, decides 1 when its trip lies below 0.
module offset_bench;

  localparam int SLICERS = 6;
  localparam int CODES = 128;
  localparam int CAL_LIMIT = 1024;

  logic        wclk = 1'b0;
  logic        rstn;
  logic        start = 1'b0;
  logic [15:0] upper = '0, lower = '0, edge_sample = '0;
  logic [41:0] trim;
  logic        busy, done;
  logic [5:0]  cal_fail;

  // parameters as rx_logic places it
  offset_cal dut (.*);

  always #1000 wclk = ~wclk;

  int checks = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  // trip table of the sample being calibrated, mV
  real trip_mv [SLICERS][CODES];

  function automatic int code_of(input logic [41:0] bus, input int s);
    return int'(bus[7*s +: 7]);
  endfunction

  // Words are made at a falling edge and reach the logic three words later, as
  // behind the demux, the deser and its word register, so the flush words
  // really carry old decisions.
  logic [47:0] pipe [3];

  initial for (int i = 0; i < 3; i++) pipe[i] = '0;

  always @(negedge wclk) begin
    logic [15:0] row [3];
    for (int r = 0; r < 3; r++) row[r] = '0;
    for (int s = 0; s < SLICERS; s++) begin
      bit decision;
      decision = trip_mv[s][code_of(trim, s)] < 0.0;
      for (int j = 0; j < 8; j++)
        row[(s < 4) ? s % 2 : 2][2 * j + ((s == 2 || s == 3 || s == 5) ? 1 : 0)] = decision;
    end
    {edge_sample, lower, upper} <= pipe[2];
    pipe[2] <= pipe[1];
    pipe[1] <= pipe[0];
    pipe[0] <= {row[2], row[1], row[0]};
  end

  // one calibration, then its codes against the table
  task automatic calibrate(input int sample);
    int words;
    string line;
    @(negedge wclk);
    start = 1'b1;
    @(negedge wclk);
    start = 1'b0;
    words = 0;
    while (!done && words < CAL_LIMIT) begin
      @(posedge wclk);
      #10;
      words++;
    end
    check(done, $sformatf("sample %0d: no done after %0d words", sample, words));

    // The code's own trial decided 1 and the code above it decided 0, so a
    // slicer fails only at a rail whose own decision is still wrong.
    for (int s = 0; s < SLICERS; s++) begin
      int  code;
      bit  expect_fail;
      code = code_of(trim, s);
      expect_fail = (code == 0 && trip_mv[s][0] >= 0.0) || (code == CODES - 1 && trip_mv[s][CODES - 1] < 0.0);
      if (code > 0)
        check(trip_mv[s][code] < 0.0,
              $sformatf("sample %0d slicer %0d: trip %.3f mV at its code %0d is not below 0", sample, s,
                        trip_mv[s][code], code));
      if (code < CODES - 1)
        check(trip_mv[s][code + 1] >= 0.0,
              $sformatf("sample %0d slicer %0d: trip %.3f mV at code %0d above its code is below 0", sample, s,
                        trip_mv[s][code + 1], code + 1));
      check(cal_fail[s] == expect_fail,
            $sformatf("sample %0d slicer %0d: cal_fail %0d at code %0d", sample, s, cal_fail[s], code));
    end

    line = $sformatf("CAL %0d codes", sample);
    for (int s = 0; s < SLICERS; s++) line = {line, $sformatf(" %0d", code_of(trim, s))};
    line = {line, " fail"};
    for (int s = 0; s < SLICERS; s++) line = {line, $sformatf(" %0d", cal_fail[s])};
    $display("%s words %0d", line, words);
  endtask

  string path;
  int    file, samples, got;

  initial begin
    for (int s = 0; s < SLICERS; s++)
      for (int c = 0; c < CODES; c++) trip_mv[s][c] = 1.0;
    if (!$value$plusargs("trips=%s", path)) begin
      $display("FAIL no +trips=FILE");
      $display("VERDICT offset_bench samples=0 checks=1 failed=1");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open %s", path);
      $display("VERDICT offset_bench samples=0 checks=1 failed=1");
      $finish;
    end
    got = $fscanf(file, "%d", samples);
    if (got != 1 || samples < 1) begin
      $display("FAIL %s does not start with its count of samples", path);
      $display("VERDICT offset_bench samples=0 checks=1 failed=1");
      $finish;
    end

    // Run a few words before reset so that the synchronised reset also falls
    // in a two-state simulator.
    rstn = 1'b1;
    repeat (3) @(posedge wclk);
    #100;
    rstn = 1'b0;
    #3000;
    rstn = 1'b1;
    repeat (4) @(posedge wclk);

    for (int sample = 0; sample < samples; sample++) begin
      bit complete;
      complete = 1'b1;
      for (int s = 0; s < SLICERS; s++)
        for (int c = 0; c < CODES; c++) begin
          real value;
          got = $fscanf(file, "%f", value);
          if (got != 1) complete = 1'b0;
          else trip_mv[s][c] = value;
        end
      check(complete, $sformatf("%s ends inside sample %0d", path, sample));
      if (!complete) break;
      calibrate(sample);
    end
    $fclose(file);

    $display("VERDICT offset_bench samples=%0d checks=%0d failed=%0d", samples, checks, failed);
    $finish;
  end

endmodule
