`timescale 1ps/1ps

// Register file of the receive logic on the word clock. Writes take effect at
// the next word clock edge, reads are combinational. The training values in
// use are read back from the datapath, so a read of VREF, SCALE or a TRIM
// gives what the lane sees, trained or manual.
module regs #(
  parameter bit RESET_MANUAL = 0
) (
  input  logic        wclk,
  input  logic        rstn,

  // bus
  input  logic        write,
  input  logic [4:0]  address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] read_data,

  // control
  output logic        start,
  output logic        go,
  output logic        manual,
  output logic        hold,
  output logic        override_en,
  output logic        checker_restart,
  output logic [1:0]  prbs_select,
  output logic [1:0]  lock_window,
  output logic [5:0]  override_code,
  output logic [3:0]  loop_threshold,
  output logic [5:0]  manual_vref_code,
  output logic [3:0]  manual_scale,
  output logic [41:0] manual_trim,

  // status
  input  logic [3:0]  state,
  input  logic [1:0]  want_pattern,
  input  logic        waiting,
  input  logic        provisional,
  input  logic        locked,
  input  logic        in_data,
  input  logic        seeded,
  input  logic        stuck,
  input  logic        cal_busy,
  input  logic        cal_done,
  input  logic [6:0]  flags,
  input  logic [5:0]  cal_fail,
  input  logic [5:0]  code,
  input  logic [5:0]  vref_code,
  input  logic [3:0]  scale,
  input  logic [41:0] trim,
  input  logic [15:0] symbol_errors,
  input  logic [15:0] bit_errors,
  input  logic [15:0] symbols_checked,
  input  logic [15:0] invalid_symbols,
  input  logic [7:0]  reseeds
);

  localparam logic [4:0] CTRL           = 5'h00;
  localparam logic [4:0] STATUS         = 5'h01;
  localparam logic [4:0] FLAGS          = 5'h02;
  localparam logic [4:0] CAL_FAIL       = 5'h03;
  localparam logic [4:0] CODE           = 5'h04;
  localparam logic [4:0] OVERRIDE_CODE  = 5'h05;
  localparam logic [4:0] LOOP           = 5'h06;
  localparam logic [4:0] VREF           = 5'h07;
  localparam logic [4:0] SCALE          = 5'h08;
  localparam logic [4:0] TRIM0          = 5'h09;
  localparam logic [4:0] SYMBOL_ERRORS  = 5'h10;
  localparam logic [4:0] BIT_ERRORS     = 5'h11;
  localparam logic [4:0] SYMBOLS        = 5'h12;
  localparam logic [4:0] INVALID        = 5'h13;
  localparam logic [4:0] RESEEDS        = 5'h14;

  // reset release
  logic rst_n;

  reset_sync reset_i (.clk(wclk), .rstn, .rst_n);

  // writes
  logic [4:0] trim_slot;

  assign trim_slot = address - TRIM0;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      start            <= 1'b0;
      go               <= 1'b0;
      checker_restart  <= 1'b0;
      manual           <= RESET_MANUAL;
      hold             <= 1'b0;
      override_en      <= 1'b0;
      prbs_select      <= 2'd0;
      lock_window      <= 2'd3;
      override_code    <= 6'd0;
      loop_threshold   <= 4'd2;
      manual_vref_code <= 6'd19;
      manual_scale     <= 4'd9;
      manual_trim      <= {6{7'd64}};
    end else begin
      start           <= 1'b0;
      go              <= 1'b0;
      checker_restart <= 1'b0;
      if (write) begin
        case (address)
          CTRL: begin
            start           <= write_data[0];
            go              <= write_data[1];
            manual          <= write_data[2];
            hold            <= write_data[3];
            override_en     <= write_data[4];
            checker_restart <= write_data[5];
            prbs_select     <= write_data[9:8];
          end
          OVERRIDE_CODE:  override_code    <= write_data[5:0];
          LOOP: begin
            loop_threshold <= write_data[3:0];
            lock_window    <= write_data[5:4];
          end
          VREF:           manual_vref_code <= write_data[5:0];
          SCALE:          manual_scale     <= write_data[3:0];
          default:
            if (address >= TRIM0 && address < TRIM0 + 5'd6)
              manual_trim[7*trim_slot +: 7] <= write_data[6:0];
        endcase
      end
    end
  end

  // reads
  always_comb begin
    read_data = '0;
    case (address)
      CTRL:           read_data = {6'd0, prbs_select, 3'd0, override_en, hold, manual, 2'd0};
      STATUS:         read_data = {2'd0, cal_done, cal_busy, stuck, seeded, in_data, locked, provisional,
                                   waiting, want_pattern, state};
      FLAGS:          read_data = {9'd0, flags};
      CAL_FAIL:       read_data = {10'd0, cal_fail};
      CODE:           read_data = {10'd0, code};
      OVERRIDE_CODE:  read_data = {10'd0, override_code};
      LOOP:           read_data = {10'd0, lock_window, loop_threshold};
      VREF:           read_data = {10'd0, vref_code};
      SCALE:          read_data = {12'd0, scale};
      SYMBOL_ERRORS:  read_data = symbol_errors;
      BIT_ERRORS:     read_data = bit_errors;
      SYMBOLS:        read_data = symbols_checked;
      INVALID:        read_data = invalid_symbols;
      RESEEDS:        read_data = {8'd0, reseeds};
      default:
        if (address >= TRIM0 && address < TRIM0 + 5'd6)
          read_data = {9'd0, trim[7*trim_slot +: 7]};
    endcase
  end

endmodule
