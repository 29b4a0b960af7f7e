`timescale 1ps/1ps

// Register port of the receive logic. The host side runs on hclk and passes
// each access to the word clock as a toggled request, holding its address and
// data until the toggled acknowledge comes back. A read captures every counter
// and status field on that one word clock edge, so no value is ever torn. A
// watchdog on hclk watches a heartbeat that toggles every word, and when the
// word clock stops it releases the host and ends the sequencer's step with
// that step's time-out flag.
module regs #(
  parameter bit RESET_MANUAL = 0
) (
  input  logic        hclk,
  input  logic        wclk,
  input  logic        rstn,

  // host port
  input  logic        write,
  input  logic        read,
  input  logic [4:0]  address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] read_data,
  output logic        busy,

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
  output logic [6:0]  abort_flags,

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
  input  logic [31:0] symbol_errors,
  input  logic [31:0] bit_errors,
  input  logic [31:0] symbols_checked,
  input  logic [31:0] invalid_symbols,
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

  // We call the word clock lost after 64 hclk cycles without a heartbeat
  // change. hclk must run at 500 MHz to 1 GHz, so a change normally comes
  // every one or two cycles, and 64 cycles are 32 to 64 words.
  localparam int SILENT_LIMIT = 64;
  localparam int SILENT_BITS  = $clog2(SILENT_LIMIT + 1);

  // host access phases
  localparam logic [1:0] READY = 2'd0;
  localparam logic [1:0] ISSUE = 2'd1;
  localparam logic [1:0] WAIT  = 2'd2;

  // sequencer states whose time-out the watchdog raises, as in train_seq
  function automatic logic [6:0] timeout_flag(input logic [3:0] s);
    case (s)
      4'd1:       return 7'b0000001;
      4'd4:       return 7'b0000010;
      4'd6, 4'd7: return 7'b0000100;
      4'd8:       return 7'b0010000;
      default:    return 7'b0000000;
    endcase
  endfunction

  // reset release
  logic host_rst_n, word_rst_n;

  reset_sync host_reset_i (.clk(hclk), .rstn, .rst_n(host_rst_n));
  reset_sync word_reset_i (.clk(wclk), .rstn, .rst_n(word_rst_n));

  // Held command and snapshot. These cross between the two clocks without a
  // synchroniser, because the handshake keeps each one stable for at least
  // two cycles of the reading clock before it is used. Constrain them with a
  // maximum delay of one hclk period instead of a false path.
  logic        command_write;
  logic [4:0]  command_address;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [9:0]  command_data;
  /* verilator lint_on UNUSEDSIGNAL */

  logic [13:0] snap_status;
  logic [6:0]  snap_flags;
  logic [5:0]  snap_cal_fail, snap_code, snap_override_code, snap_vref_code;
  logic [4:0]  snap_ctrl;
  logic [5:0]  snap_loop;
  logic [3:0]  snap_scale;
  logic [41:0] snap_trim;
  logic [31:0] snap_symbol_errors, snap_bit_errors, snap_symbols_checked, snap_invalid_symbols;
  logic [7:0]  snap_reseeds;

  logic [6:0]  abort_held;

  // handshake toggles
  logic request, request_word, request_taken, acknowledge;
  logic abort_request, abort_request_word, abort_taken, abort_acknowledge;
  logic heartbeat, heartbeat_host, heartbeat_last;
  logic [6:0] step_timeout, step_timeout_host;

  synchroniser request_sync_i (.clk(wclk), .rst_n(word_rst_n), .source(request), .synced(request_word));
  synchroniser acknowledge_sync_i (.clk(hclk), .rst_n(host_rst_n), .source(request_taken), .synced(acknowledge));
  synchroniser abort_sync_i (.clk(wclk), .rst_n(word_rst_n), .source(abort_request), .synced(abort_request_word));
  synchroniser abort_acknowledge_sync_i (
    .clk(hclk), .rst_n(host_rst_n), .source(abort_taken), .synced(abort_acknowledge)
  );
  synchroniser heartbeat_sync_i (.clk(hclk), .rst_n(host_rst_n), .source(heartbeat), .synced(heartbeat_host));

  // The step's time-out flag crosses bit by bit. The watchdog reads it only
  // once the heartbeat has been still for SILENT_LIMIT cycles, when the word
  // domain is frozen and every bit has long settled.
  synchroniser #(.WIDTH(7)) step_timeout_sync_i (
    .clk(hclk), .rst_n(host_rst_n), .source(step_timeout), .synced(step_timeout_host)
  );

  // word domain
  logic       take;
  logic [4:0] trim_slot;

  assign take      = request_word != request_taken;
  assign trim_slot = command_address - TRIM0;

  always_ff @(posedge wclk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      heartbeat    <= 1'b0;
      step_timeout <= '0;
      abort_taken  <= 1'b0;
      abort_flags  <= '0;
    end else begin
      heartbeat    <= ~heartbeat;
      step_timeout <= timeout_flag(state);
      abort_flags  <= '0;
      if (abort_request_word != abort_taken) begin
        abort_taken <= abort_request_word;
        abort_flags <= abort_held;
      end
    end
  end

  // writes
  always_ff @(posedge wclk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      request_taken    <= 1'b0;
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
      if (take) begin
        request_taken <= request_word;
        if (command_write) begin
          case (command_address)
            CTRL: begin
              start           <= command_data[0];
              go              <= command_data[1];
              manual          <= command_data[2];
              hold            <= command_data[3];
              override_en     <= command_data[4];
              checker_restart <= command_data[5];
              prbs_select     <= command_data[9:8];
            end
            OVERRIDE_CODE:  override_code    <= command_data[5:0];
            LOOP: begin
              loop_threshold <= command_data[3:0];
              lock_window    <= command_data[5:4];
            end
            VREF:           manual_vref_code <= command_data[5:0];
            SCALE:          manual_scale     <= command_data[3:0];
            default:
              if (command_address >= TRIM0 && command_address < TRIM0 + 5'd6)
                manual_trim[7*trim_slot +: 7] <= command_data[6:0];
          endcase
        end
      end
    end
  end

  // snapshot
  always_ff @(posedge wclk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      snap_status          <= '0;
      snap_flags           <= '0;
      snap_cal_fail        <= '0;
      snap_code            <= '0;
      snap_override_code   <= '0;
      snap_ctrl            <= '0;
      snap_loop            <= '0;
      snap_vref_code       <= '0;
      snap_scale           <= '0;
      snap_trim            <= '0;
      snap_symbol_errors   <= '0;
      snap_bit_errors      <= '0;
      snap_symbols_checked <= '0;
      snap_invalid_symbols <= '0;
      snap_reseeds         <= '0;
    end else if (take && !command_write) begin
      snap_status          <= {cal_done, cal_busy, stuck, seeded, in_data, locked, provisional, waiting, want_pattern,
                               state};
      snap_flags           <= flags;
      snap_cal_fail        <= cal_fail;
      snap_code            <= code;
      snap_override_code   <= override_code;
      snap_ctrl            <= {prbs_select, override_en, hold, manual};
      snap_loop            <= {lock_window, loop_threshold};
      snap_vref_code       <= vref_code;
      snap_scale           <= scale;
      snap_trim            <= trim;
      snap_symbol_errors   <= symbol_errors;
      snap_bit_errors      <= bit_errors;
      snap_symbols_checked <= symbols_checked;
      snap_invalid_symbols <= invalid_symbols;
      snap_reseeds         <= reseeds;
    end
  end

  // watchdog
  logic [SILENT_BITS-1:0] silent;
  logic                   absent, absent_last, clock_lost;
  logic [6:0]             lost_flags;
  logic                   pending, abort_pending;

  assign absent        = 32'(silent) == SILENT_LIMIT;
  assign pending       = request != acknowledge;
  assign abort_pending = abort_request != abort_acknowledge;

  always_ff @(posedge hclk or negedge host_rst_n) begin
    if (!host_rst_n) begin
      heartbeat_last <= 1'b0;
      silent         <= '0;
    end else begin
      heartbeat_last <= heartbeat_host;
      if (heartbeat_host != heartbeat_last) silent <= '0;
      else if (!absent)                     silent <= silent + SILENT_BITS'(1);
    end
  end

  // read view of the last snapshot, with the watchdog's own bits
  logic [1:0]  phase;
  logic        queued_write;
  logic [4:0]  queued_address, view_address, view_slot;
  logic [9:0]  queued_data;
  logic [31:0] view;

  assign view_address = (phase == ISSUE) ? queued_address : command_address;
  assign view_slot    = view_address - TRIM0;

  always_comb begin
    view = '0;
    case (view_address)
      CTRL:           view = {22'd0, snap_ctrl[4:3], 3'd0, snap_ctrl[2:0], 2'd0};
      STATUS:         view = {17'd0, absent, snap_status};
      FLAGS:          view = {24'd0, clock_lost, snap_flags | lost_flags};
      CAL_FAIL:       view = {26'd0, snap_cal_fail};
      CODE:           view = {26'd0, snap_code};
      OVERRIDE_CODE:  view = {26'd0, snap_override_code};
      LOOP:           view = {26'd0, snap_loop};
      VREF:           view = {26'd0, snap_vref_code};
      SCALE:          view = {28'd0, snap_scale};
      SYMBOL_ERRORS:  view = snap_symbol_errors;
      BIT_ERRORS:     view = snap_bit_errors;
      SYMBOLS:        view = snap_symbols_checked;
      INVALID:        view = snap_invalid_symbols;
      RESEEDS:        view = {24'd0, snap_reseeds};
      default:
        if (view_address >= TRIM0 && view_address < TRIM0 + 5'd6)
          view = {25'd0, snap_trim[7*view_slot +: 7]};
    endcase
  end

  // host accesses
  always_ff @(posedge hclk or negedge host_rst_n) begin
    if (!host_rst_n) begin
      phase           <= READY;
      busy            <= 1'b0;
      read_data       <= '0;
      queued_write    <= 1'b0;
      queued_address  <= '0;
      queued_data     <= '0;
      command_write   <= 1'b0;
      command_address <= '0;
      command_data    <= '0;
      request         <= 1'b0;
      abort_request   <= 1'b0;
      abort_held      <= '0;
      absent_last     <= 1'b0;
      clock_lost      <= 1'b0;
      lost_flags      <= '0;
    end else begin
      case (phase)
        READY:
          if (write || read) begin
            queued_write   <= write;
            queued_address <= address;
            queued_data    <= write_data[9:0];
            busy           <= 1'b1;
            phase          <= ISSUE;
          end

        // While the clock is lost an access ends at once, a write dropped and
        // a read answered from the last snapshot. A request left in flight by
        // a loss lands when the clock returns, so a new one waits for it, and
        // for an abort, to keep their order in the word domain.
        ISSUE:
          if (absent) begin
            if (!queued_write) read_data <= view;
            busy  <= 1'b0;
            phase <= READY;
          end else if (!pending && !abort_pending) begin
            command_write   <= queued_write;
            command_address <= queued_address;
            command_data    <= queued_data;
            request         <= ~request;
            phase           <= WAIT;
          end

        default:
          if (!pending || absent) begin
            if (!command_write) read_data <= view;
            if (!pending && command_write && command_address == CTRL && command_data[0]) begin
              clock_lost <= 1'b0;
              lost_flags <= '0;
            end
            busy  <= 1'b0;
            phase <= READY;
          end
      endcase

      // loss of the word clock
      absent_last <= absent;
      if (absent && !absent_last) begin
        clock_lost <= 1'b1;
        if (step_timeout_host != '0 && !abort_pending) begin
          abort_held    <= step_timeout_host;
          lost_flags    <= lost_flags | step_timeout_host;
          abort_request <= ~abort_request;
        end
      end
    end
  end

endmodule
