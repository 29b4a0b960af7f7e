// The receive logic around the lane model, with the host's register access
// on its own clock, shared by the closed-loop testbenches.

  logic        rstn = 1'b1;
  logic        model_ck2, ck2;
  logic [11:0] q;
  logic        wclk;
  logic        hclk = 1'b0;
  logic        reg_write = 1'b0;
  logic        reg_read = 1'b0;
  logic [4:0]  reg_address = '0;
  logic [31:0] reg_write_data = '0;
  logic [31:0] reg_read_data;
  logic        reg_busy;
  logic [31:0] sel;
  logic [41:0] trim;
  logic [5:0]  vref_code;
  logic [3:0]  scale;
  logic        zero, park;
  logic [15:0] pattern_upper, pattern_lower;

  rx_logic dut (
    .ck2, .rstn, .q, .wclk,
    .hclk, .reg_write, .reg_read, .reg_address, .reg_write_data, .reg_read_data, .reg_busy,
    .sel, .trim, .vref_code, .scale, .zero, .park, .pattern_upper, .pattern_lower
  );

  lane_model model (.rstn, .sel, .trim, .vref_code, .scale, .zero, .park, .ck2(model_ck2), .q);

  // ck2 gate, switched only while the model's ck2 is low
  logic ck2_run = 1'b1;

  assign ck2 = model_ck2 & ck2_run;

  task automatic stop_ck2();
    wait (model_ck2 === 1'b0);
    ck2_run = 1'b0;
  endtask

  task automatic run_ck2();
    wait (model_ck2 === 1'b0);
    ck2_run = 1'b1;
  endtask

  // host clock, 1733 ps unless a case sets another
  int host_period = 1733;

  initial forever begin
    #(host_period / 2) hclk = 1'b1;
    #(host_period - host_period / 2) hclk = 1'b0;
  end

  localparam logic [4:0] CTRL = 5'h00, STATUS = 5'h01;
  localparam int CTRL_START = 0, CTRL_GO = 1, CTRL_RESTART = 5;
  localparam int HOST_WAIT_LIMIT = 2000;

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

  // words since reset
  int word_count = 0;

  always @(posedge wclk) word_count++;

  // Host access: request and address for one hclk cycle, then wait for busy
  // to fall. The cycles waited are kept for the cases that time them.
  int host_cycles;

  task automatic access(input bit is_write, input logic [4:0] address, input logic [31:0] data);
    @(negedge hclk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = is_write;
    reg_read       = !is_write;
    @(negedge hclk);
    reg_write = 1'b0;
    reg_read  = 1'b0;
    check(reg_busy === 1'b1, $sformatf("busy not raised by an access to %02h", address));
    for (host_cycles = 1; reg_busy !== 1'b0 && host_cycles < HOST_WAIT_LIMIT; host_cycles++) @(negedge hclk);
    if (reg_busy !== 1'b0) check(1'b0, $sformatf("busy held %0d hclk cycles by an access to %02h", host_cycles,
                                                  address));
  endtask

  task automatic write_register(input logic [4:0] address, input logic [31:0] data);
    access(1'b1, address, data);
  endtask

  task automatic read_register(input logic [4:0] address, output logic [31:0] data);
    access(1'b0, address, '0);
    data = reg_read_data;
  endtask

  // start, go and restart are pulses, so they never stay in the shadow copy
  logic [31:0] ctrl = '0;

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
