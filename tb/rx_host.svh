// The receive logic around the lane model, with the host's register access
// on the word clock, shared by the closed-loop testbenches.

  logic        rstn = 1'b1;
  logic        ck2;
  logic [11:0] q;
  logic        wclk;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic [15:0] reg_read_data;
  logic [31:0] sel;
  logic [41:0] trim;
  logic [5:0]  vref_code;
  logic [3:0]  scale;
  logic        zero, park;
  logic [15:0] pattern_upper, pattern_lower;

  rx_logic dut (
    .ck2, .rstn, .q, .wclk,
    .reg_write, .reg_address, .reg_write_data, .reg_read_data,
    .sel, .trim, .vref_code, .scale, .zero, .park, .pattern_upper, .pattern_lower
  );

  lane_model model (.rstn, .sel, .trim, .vref_code, .scale, .zero, .park, .ck2, .q);

  localparam logic [4:0] CTRL = 5'h00, STATUS = 5'h01;
  localparam int CTRL_START = 0, CTRL_GO = 1, CTRL_RESTART = 5;

  // verdict
  int checks = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failed++;
      $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // host access
  logic [15:0] ctrl = '0;

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge wclk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge wclk);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] data);
    @(negedge wclk);
    reg_address = address;
    #1 data = reg_read_data;
  endtask

  // start, go and restart are pulses, so they never stay in the shadow copy
  task automatic control(input int bit_index, input bit value);
    ctrl[bit_index] = value;
    write_register(CTRL, ctrl);
    ctrl[CTRL_START]   = 1'b0;
    ctrl[CTRL_GO]      = 1'b0;
    ctrl[CTRL_RESTART] = 1'b0;
  endtask

  task automatic words(input int count);
    repeat (count) @(posedge wclk);
  endtask
