// Register block on the word clock.
// A write takes effect on the word clock edge that samples reg_write. Read data is registered, so
// it appears one word clock after the address. Writing a code register or PHASE sets its override,
// writing MODE with the other mode raises mode_switch for one word clock, and writing 1 to SCAN
// bit 0 raises scan_request for one word clock.
module rx_regs (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic [4:0]  reg_addr_i,
  input  logic        reg_write_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,

  // status and live codes
  input  logic        locked_i,
  input  logic        timeout_i,
  input  logic        cal_fail_i,
  input  logic [3:0]  state_i,
  input  logic [4:0]  saturated_i,
  input  logic [1:0]  trained_i,
  input  logic [4:0]  trim_i,
  input  logic [5:0]  tap1_i,
  input  logic [5:0]  tap2_i,
  input  logic [5:0]  ofs0_i,
  input  logic [5:0]  ofs1_i,
  input  logic [4:0]  dtrim0_i,
  input  logic [4:0]  dtrim1_i,
  input  logic [6:0]  thr_i,
  input  logic        thr_neg_i,
  input  logic        squelch_i,
  input  logic [15:0] error_count_i,
  input  logic [4:0]  direct_code_i,
  input  logic [4:0]  swapped_code_i,
  input  logic [6:0]  step_i,
  input  logic [6:0]  scan_choice_i,
  input  logic        scan_found_i,
  input  logic        scan_missed_i,
  input  logic [3:0]  scan_count_i,

  // settings
  output logic        hold_o,
  output logic        restart_o,
  output logic        clear_errors_o,
  output logic        mode_o,
  output logic        mode_switch_o,
  output logic [2:0]  ctle_short_o,
  output logic [2:0]  ctle_long_o,
  output logic [8:0]  override_o,
  output logic [4:0]  override_trim_o,
  output logic [5:0]  override_tap1_o,
  output logic [5:0]  override_tap2_o,
  output logic [5:0]  override_ofs0_o,
  output logic [5:0]  override_ofs1_o,
  output logic [4:0]  override_dtrim0_o,
  output logic [4:0]  override_dtrim1_o,
  output logic [6:0]  override_thr_o,
  output logic [15:0] timeout_us_o,
  output logic [7:0]  lock_k_o,
  output logic [3:0]  step_tap_o,
  output logic [3:0]  step_ofs_o,
  output logic [3:0]  step_thr_o,
  output logic [6:0]  override_step_o,
  output logic        scan_request_o,
  output logic [6:0]  scan_index_o,
  output logic [3:0]  settle_words_o,
  output logic [7:0]  count_words_o,
  output logic        track_on_o,
  output logic [7:0]  track_words_o
);

  // addresses
  localparam logic [4:0] AddrControl   = 5'h00;
  localparam logic [4:0] AddrStatus    = 5'h01;
  localparam logic [4:0] AddrCtle      = 5'h02;
  localparam logic [4:0] AddrOverride  = 5'h03;
  localparam logic [4:0] AddrTrim      = 5'h04;
  localparam logic [4:0] AddrTap1      = 5'h05;
  localparam logic [4:0] AddrTap2      = 5'h06;
  localparam logic [4:0] AddrOfs0      = 5'h07;
  localparam logic [4:0] AddrOfs1      = 5'h08;
  localparam logic [4:0] AddrDtrim0    = 5'h09;
  localparam logic [4:0] AddrDtrim1    = 5'h0a;
  localparam logic [4:0] AddrThr       = 5'h0b;
  localparam logic [4:0] AddrTimeout   = 5'h0c;
  localparam logic [4:0] AddrLockK     = 5'h0d;
  localparam logic [4:0] AddrStep      = 5'h0e;
  localparam logic [4:0] AddrErrors    = 5'h0f;
  localparam logic [4:0] AddrTermCodes = 5'h10;
  localparam logic [4:0] AddrMode      = 5'h11;
  localparam logic [4:0] AddrPhase     = 5'h12;
  localparam logic [4:0] AddrScan      = 5'h13;
  localparam logic [4:0] AddrScanIndex = 5'h14;
  localparam logic [4:0] AddrScanCount = 5'h15;
  localparam logic [4:0] AddrScanWords = 5'h16;
  localparam logic [4:0] AddrTrack     = 5'h17;

  // reset values, with the CTLE codes chosen on the model for the 4 dB flex and the 15 dB cable
  localparam logic        ModeReset      = 1'b0;
  localparam logic [2:0]  CtleShortReset = 3'd2;
  localparam logic [2:0]  CtleLongReset  = 3'd7;
  localparam logic [15:0] TimeoutReset   = 16'd200;
  localparam logic [7:0]  LockKReset     = 8'd172;
  localparam logic [3:0]  StepTapReset   = 4'd7;
  localparam logic [3:0]  StepOfsReset   = 4'd7;
  localparam logic [3:0]  StepThrReset   = 4'd6;
  localparam logic [3:0]  SettleReset    = 4'd5;
  localparam logic [7:0]  CountReset     = 8'd6;
  localparam logic        TrackOnReset   = 1'b1;
  localparam logic [7:0]  TrackReset     = 8'd64;

  logic write;
  assign write = reg_write_i;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      hold_o            <= 1'b0;
      restart_o         <= 1'b0;
      clear_errors_o    <= 1'b0;
      mode_o            <= ModeReset;
      mode_switch_o     <= 1'b0;
      ctle_short_o      <= CtleShortReset;
      ctle_long_o       <= CtleLongReset;
      override_o        <= '0;
      override_trim_o   <= '0;
      override_tap1_o   <= '0;
      override_tap2_o   <= '0;
      override_ofs0_o   <= '0;
      override_ofs1_o   <= '0;
      override_dtrim0_o <= '0;
      override_dtrim1_o <= '0;
      override_thr_o    <= '0;
      timeout_us_o      <= TimeoutReset;
      lock_k_o          <= LockKReset;
      step_tap_o        <= StepTapReset;
      step_ofs_o        <= StepOfsReset;
      step_thr_o        <= StepThrReset;
      override_step_o   <= '0;
      scan_request_o    <= 1'b0;
      scan_index_o      <= '0;
      settle_words_o    <= SettleReset;
      count_words_o     <= CountReset;
      track_on_o        <= TrackOnReset;
      track_words_o     <= TrackReset;
    end else begin
      restart_o      <= 1'b0;
      clear_errors_o <= 1'b0;
      mode_switch_o  <= 1'b0;
      scan_request_o <= 1'b0;
      if (write) begin
        case (reg_addr_i)
          AddrControl: begin
            hold_o    <= reg_wdata_i[0];
            restart_o <= reg_wdata_i[1];
          end
          AddrCtle: begin
            ctle_short_o <= reg_wdata_i[2:0];
            ctle_long_o  <= reg_wdata_i[6:4];
          end
          AddrMode: begin
            mode_o        <= reg_wdata_i[0];
            mode_switch_o <= reg_wdata_i[0] != mode_o;
          end
          AddrOverride: override_o <= reg_wdata_i[8:0];
          AddrTrim: begin
            override_trim_o <= reg_wdata_i[4:0];
            override_o[0]   <= 1'b1;
          end
          AddrTap1: begin
            override_tap1_o <= reg_wdata_i[5:0];
            override_o[1]   <= 1'b1;
          end
          AddrTap2: begin
            override_tap2_o <= reg_wdata_i[5:0];
            override_o[2]   <= 1'b1;
          end
          AddrOfs0: begin
            override_ofs0_o <= reg_wdata_i[5:0];
            override_o[3]   <= 1'b1;
          end
          AddrOfs1: begin
            override_ofs1_o <= reg_wdata_i[5:0];
            override_o[4]   <= 1'b1;
          end
          AddrDtrim0: begin
            override_dtrim0_o <= reg_wdata_i[4:0];
            override_o[5]     <= 1'b1;
          end
          AddrDtrim1: begin
            override_dtrim1_o <= reg_wdata_i[4:0];
            override_o[6]     <= 1'b1;
          end
          AddrThr: begin
            override_thr_o <= reg_wdata_i[6:0];
            override_o[7]  <= 1'b1;
          end
          AddrTimeout: timeout_us_o <= reg_wdata_i;
          AddrLockK:   lock_k_o <= reg_wdata_i[7:0];
          AddrStep: begin
            step_tap_o <= reg_wdata_i[3:0];
            step_ofs_o <= reg_wdata_i[7:4];
            step_thr_o <= reg_wdata_i[11:8];
          end
          AddrErrors: clear_errors_o <= 1'b1;
          AddrPhase: begin
            override_step_o <= reg_wdata_i[6:0];
            override_o[8]   <= 1'b1;
          end
          AddrScan:      scan_request_o <= reg_wdata_i[0];
          AddrScanIndex: scan_index_o <= reg_wdata_i[6:0];
          AddrScanWords: begin
            settle_words_o <= reg_wdata_i[3:0];
            count_words_o  <= reg_wdata_i[11:4];
          end
          AddrTrack: begin
            track_on_o    <= reg_wdata_i[0];
            track_words_o <= reg_wdata_i[15:8];
          end
          default: ;
        endcase
      end
    end
  end

  // read data
  logic [15:0] rdata;

  always_comb begin
    case (reg_addr_i)
      AddrControl:   rdata = {15'd0, hold_o};
      AddrStatus:    rdata = {scan_missed_i, trained_i, mode_o, saturated_i, state_i, cal_fail_i,
                              timeout_i, locked_i};
      AddrCtle:      rdata = {9'd0, ctle_long_o, 1'b0, ctle_short_o};
      AddrOverride:  rdata = {7'd0, override_o};
      AddrTrim:      rdata = {11'd0, trim_i};
      AddrTap1:      rdata = {10'd0, tap1_i};
      AddrTap2:      rdata = {10'd0, tap2_i};
      AddrOfs0:      rdata = {10'd0, ofs0_i};
      AddrOfs1:      rdata = {10'd0, ofs1_i};
      AddrDtrim0:    rdata = {11'd0, dtrim0_i};
      AddrDtrim1:    rdata = {11'd0, dtrim1_i};
      AddrThr:       rdata = {7'd0, squelch_i, thr_neg_i, thr_i};
      AddrTimeout:   rdata = timeout_us_o;
      AddrLockK:     rdata = {8'd0, lock_k_o};
      AddrStep:      rdata = {4'd0, step_thr_o, step_ofs_o, step_tap_o};
      AddrErrors:    rdata = error_count_i;
      AddrTermCodes: rdata = {6'd0, swapped_code_i, direct_code_i};
      AddrMode:      rdata = {15'd0, mode_o};
      AddrPhase:     rdata = {9'd0, step_i};
      AddrScan:      rdata = {7'd0, scan_found_i, 1'b0, scan_choice_i};
      AddrScanIndex: rdata = {9'd0, scan_index_o};
      AddrScanCount: rdata = {12'd0, scan_count_i};
      AddrScanWords: rdata = {4'd0, count_words_o, settle_words_o};
      AddrTrack:     rdata = {track_words_o, 7'd0, track_on_o};
      default:       rdata = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      reg_rdata_o <= '0;
    end else begin
      reg_rdata_o <= rdata;
    end
  end

endmodule
