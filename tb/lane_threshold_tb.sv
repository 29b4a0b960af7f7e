`timescale 1ps/1ps

// The lane model leaving zero: parked with the thresholds zeroed, then zero
// is cleared at scale 7 and the threshold lags up to its target.
module lane_threshold_tb;

  localparam int CENTRE = 32;
  localparam int ZEROED_CYCLES = 16;
  localparam int LAG_CYCLES = 64;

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

  real lowest;

  initial begin
    sel = model.decode(6'(CENTRE));
    #1000 rstn = 1'b1;
    repeat (ZEROED_CYCLES) @(posedge ck2);
    zero = 1'b0;

    // The model takes its controls 50 ps after a rise, so the lag is sampled
    // from the next rise on.
    @(posedge ck2);
    lowest = model.threshold($realtime);
    repeat (LAG_CYCLES) begin
      @(posedge ck2);
      if (model.threshold($realtime) < lowest) lowest = model.threshold($realtime);
    end
    $display("THRESHOLD zeroed_mv=%0.3f target_mv=%0.3f lowest_mv=%0.3f final_mv=%0.3f assertions=%0d",
             model.zero_threshold_mv, model.threshold_target, lowest, model.threshold($realtime),
             model.assert_failures);
    $finish;
  end

endmodule
