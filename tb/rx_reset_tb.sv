`timescale 1ps/1ps

// Reset test of the whole receive logic: ck2 is stopped while rstn is low, as
// the demux holds its divider in reset, and every output bit must be known
// after release, before and after the clock starts. The host clock runs
// throughout, and every address is read through the port's handshake.
module rx_reset_tb;

  logic        ck2 = 1'b0;
  logic        rstn = 1'b1;
  logic [11:0] q = 12'h5a3;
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

  rx_logic dut (.*);

  always #866 hclk = ~hclk;

  localparam int BUSY_LIMIT = 200;

  int outputs = 0;
  int unknown = 0;

  // every output bit, and the read port at every address
  task automatic count(input string moment);
    logic [127:0] bits;
    int unknown_before, waited;
    unknown_before = unknown;
    bits = {wclk, sel, trim, vref_code, scale, zero, park, pattern_upper, pattern_lower, reg_busy};
    for (int i = 0; i < 1 + 32 + 42 + 6 + 4 + 2 + 32 + 1; i++) begin
      outputs++;
      if ($isunknown(bits[i])) unknown++;
    end
    for (int a = 0; a < 32; a++) begin
      @(negedge hclk);
      reg_address = 5'(a);
      reg_read    = 1'b1;
      @(negedge hclk);
      reg_read = 1'b0;
      for (waited = 0; reg_busy !== 1'b0 && waited < BUSY_LIMIT; waited++) @(negedge hclk);
      outputs++;
      if (reg_busy !== 1'b0) begin
        unknown++;
        $display("FAIL %0t: read of %02h still busy after %0d hclk cycles %s", $time, a, waited, moment);
      end
      for (int i = 0; i < 32; i++) begin
        outputs++;
        if ($isunknown(reg_read_data[i])) unknown++;
      end
    end
    if (unknown != unknown_before) $display("FAIL %0t: %0d output bits unknown %s", $time, unknown - unknown_before, moment);
  endtask

  initial begin
    #1 rstn = 1'b0;
    #20000;
    count("with rstn low and ck2 stopped");
    rstn = 1'b1;
    #5000;
    count("after release with ck2 still stopped");

    fork
      forever begin
        #250 ck2 = 1'b1;
        q = {q[10:0], q[11] ^ q[9]};
        #250 ck2 = 1'b0;
      end
    join_none
    #100000;
    count("after 200 ck2 cycles, ck2 running");

    $display("RESET outputs=%0d unknown=%0d", outputs, unknown);
    $finish;
  end

endmodule
