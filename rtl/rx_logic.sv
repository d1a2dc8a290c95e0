// Receiver lane logic: 1:2 stage, word clock, bring-up sequencer, calibrations, phase training,
// SS-LMS, PRBS7 checker and registers. Codes run in two's complement inside and leave as sign and
// magnitude, each through its own output register, with any register override taking precedence.
// The channel mode selects the CTLE code and the bank of adapted codes, and a mode switch after
// the calibrations changes every code on one word clock edge and trains again.
module rx_logic (
  input  logic        ck160,
  input  logic        rst_n,
  input  logic [7:0]  data,
  input  logic [7:0]  err,
  input  logic        cal_out,

  output logic [4:0]  trim,
  output logic [2:0]  boost,
  output logic [5:0]  tap1,
  output logic [5:0]  tap2,
  output logic [5:0]  ofs0,
  output logic [5:0]  ofs1,
  output logic [4:0]  dtrim0,
  output logic [4:0]  dtrim1,
  output logic [6:0]  thr,
  output logic        thr_neg,
  output logic [6:0]  phase,
  output logic        squelch,
  output logic        cal_clk,
  output logic        cal_swap,
  output logic        cal_en,
  output logic        div_rst,

  output logic        ck80,
  output logic [15:0] rx_word,

  input  logic [4:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  output logic        locked,
  output logic        timeout,
  output logic        cal_fail
);

  function automatic logic [5:0] to_sign_magnitude6(input logic [5:0] value);
    return value[5] ? {1'b1, 5'(-value)} : value;
  endfunction

  function automatic logic [4:0] to_sign_magnitude5(input logic [4:0] value);
    return value[4] ? {1'b1, 4'(-value)} : value;
  endfunction

  function automatic logic [5:0] to_twos_complement6(input logic [5:0] value);
    return value[5] ? -{1'b0, value[4:0]} : value;
  endfunction

  // resets and word clock
  logic        rst160_n, rst80_n;
  logic [15:0] word_data, word_err;

  rx_reset_sync u_reset160 (.clk(ck160), .rst_ni(rst_n), .rst_no(rst160_n));

  rx_deser u_deser (
    .ck160, .rst_ni(rst160_n), .data_i(data), .err_i(err),
    .ck80_o(ck80), .word_data_o(word_data), .word_err_o(word_err)
  );

  rx_reset_sync u_reset80 (.clk(ck80), .rst_ni(rst_n), .rst_no(rst80_n));

  // registers
  logic        hold, restart, clear_errors;
  logic        mode, mode_switch;
  logic [2:0]  ctle_short, ctle_long;
  logic [1:0]  trained;
  logic [8:0]  override;
  logic [4:0]  override_trim, override_dtrim0, override_dtrim1;
  logic [5:0]  override_tap1, override_tap2, override_ofs0, override_ofs1;
  logic [6:0]  override_thr;
  logic [15:0] timeout_us;
  logic [7:0]  lock_k;
  logic [3:0]  step_tap, step_ofs, step_thr;
  logic [15:0] error_count;
  logic [4:0]  direct_code, swapped_code;
  logic [3:0]  state;
  logic [4:0]  saturated;
  logic [6:0]  step, override_step, scan_choice, scan_index;
  logic        scan_found, scan_missed, scan_request, track_on;
  logic [3:0]  scan_count, settle_words;
  logic [7:0]  count_words, track_words;

  rx_regs u_regs (
    .clk(ck80), .rst_ni(rst80_n),
    .reg_addr_i(reg_addr), .reg_write_i(reg_write), .reg_wdata_i(reg_wdata),
    .reg_rdata_o(reg_rdata),
    .locked_i(locked), .timeout_i(timeout), .cal_fail_i(cal_fail), .state_i(state),
    .saturated_i(saturated), .trained_i(trained), .trim_i(trim), .tap1_i(tap1), .tap2_i(tap2),
    .ofs0_i(ofs0), .ofs1_i(ofs1), .dtrim0_i(dtrim0), .dtrim1_i(dtrim1), .thr_i(thr), .thr_neg_i(thr_neg),
    .squelch_i(squelch), .error_count_i(error_count), .direct_code_i(direct_code),
    .swapped_code_i(swapped_code), .step_i(step), .scan_choice_i(scan_choice),
    .scan_found_i(scan_found), .scan_missed_i(scan_missed), .scan_count_i(scan_count),
    .hold_o(hold), .restart_o(restart), .clear_errors_o(clear_errors), .mode_o(mode),
    .mode_switch_o(mode_switch), .ctle_short_o(ctle_short), .ctle_long_o(ctle_long),
    .override_o(override), .override_trim_o(override_trim), .override_tap1_o(override_tap1),
    .override_tap2_o(override_tap2), .override_ofs0_o(override_ofs0),
    .override_ofs1_o(override_ofs1), .override_dtrim0_o(override_dtrim0),
    .override_dtrim1_o(override_dtrim1), .override_thr_o(override_thr),
    .timeout_us_o(timeout_us), .lock_k_o(lock_k), .step_tap_o(step_tap),
    .step_ofs_o(step_ofs), .step_thr_o(step_thr), .override_step_o(override_step),
    .scan_request_o(scan_request), .scan_index_o(scan_index), .settle_words_o(settle_words),
    .count_words_o(count_words), .track_on_o(track_on), .track_words_o(track_words)
  );

  // sequencer
  logic term_start, term_active, term_done, slicer_start, slicer_done, settled;
  logic lms_load, lms_enable, window_restart, squelch_next, thr_neg_next, thr_scaled;
  logic locked_next, timeout_next, prbs_error, retrain;
  logic scan_start, scan_enable, scan_done, scan_usable, divider_reset;
  logic [15:0] inside_bits;

  // a mode switch during the calibrations only changes the mode that the CTLE state applies
  assign retrain = mode_switch && !squelch_next;

  rx_sequencer u_sequencer (
    .clk(ck80), .rst_ni(rst80_n), .hold_i(hold), .restart_i(restart), .retrain_i(retrain),
    .scan_request_i(scan_request), .timeout_us_i(timeout_us), .term_done_i(term_done),
    .slicer_done_i(slicer_done), .scan_done_i(scan_done), .scan_usable_i(scan_usable),
    .settled_i(settled), .word_data_i(word_data), .word_err_i(word_err),
    .prbs_error_i(prbs_error), .state_o(state), .term_start_o(term_start),
    .term_active_o(term_active),
    .slicer_start_o(slicer_start), .scan_start_o(scan_start), .scan_enable_o(scan_enable),
    .divider_reset_o(divider_reset), .lms_load_o(lms_load), .lms_enable_o(lms_enable),
    .window_restart_o(window_restart), .inside_bits_o(inside_bits), .squelch_o(squelch_next),
    .thr_neg_o(thr_neg_next),
    .thr_scaled_o(thr_scaled), .locked_o(locked_next),
    .timeout_o(timeout_next)
  );

  // calibrations
  logic [4:0]      term_trim;
  logic            cal_clk_next, cal_swap_next, cal_en_next, term_fail;
  logic [1:0][5:0] slicer_ofs;
  logic [1:0][4:0] slicer_dtrim;

  rx_term_cal u_term_cal (
    .clk(ck80), .rst_ni(rst80_n), .start_i(term_start), .enable_i(term_active),
    .cal_out_i(cal_out), .trim_o(term_trim), .cal_clk_o(cal_clk_next),
    .cal_swap_o(cal_swap_next), .cal_en_o(cal_en_next),
    .done_o(term_done), .fail_o(term_fail), .direct_code_o(direct_code),
    .swapped_code_o(swapped_code)
  );

  rx_slicer_cal u_slicer_cal (
    .clk(ck80), .rst_ni(rst80_n), .start_i(slicer_start), .word_data_i(word_data),
    .word_err_i(word_err), .ofs_o(slicer_ofs), .dtrim_o(slicer_dtrim), .done_o(slicer_done)
  );

  // adaptation
  localparam logic [6:0] ThrStart = 7'd40;

  logic [5:0]      lms_tap1, lms_tap2;
  logic [1:0][5:0] lms_ofs;
  logic [6:0]      lms_thr;
  logic            bank_save;

  // only codes that the loop found itself and the lock check passed go into a bank
  assign bank_save = locked_next && !override[7] && override[4:1] == '0;

  // The codes adapted before a divider reset fit the data of a slipped divider, so the reset
  // loads the starting codes again and the training after it adapts from there.
  rx_lms u_lms (
    .clk(ck80), .rst_ni(rst80_n), .load_i(lms_load || divider_reset), .load_ofs_i(slicer_ofs),
    .load_thr_i(ThrStart), .mode_i(mode), .retrain_i(retrain), .save_i(bank_save),
    .clear_i(hold || restart), .enable_i(lms_enable), .thr_neg_i(thr_neg_next),
    .word_data_i(word_data), .word_err_i(word_err), .step_tap_i(step_tap),
    .step_ofs_i(step_ofs), .step_thr_i(step_thr),
    .override_i({override[7], override[4:1]}),
    .override_tap1_i(to_twos_complement6(override_tap1)),
    .override_tap2_i(to_twos_complement6(override_tap2)),
    .override_ofs_i({to_twos_complement6(override_ofs1), to_twos_complement6(override_ofs0)}),
    .override_thr_i(override_thr), .window_restart_i(window_restart),
    .tap1_o(lms_tap1), .tap2_o(lms_tap2), .ofs_o(lms_ofs), .thr_o(lms_thr),
    .saturated_o(saturated), .settled_o(settled), .trained_o(trained)
  );

  rx_prbs_check u_prbs (
    .clk(ck80), .rst_ni(rst80_n), .word_i(word_data), .clear_i(clear_errors),
    .word_error_o(prbs_error), .count_o(error_count)
  );

  // phase training
  rx_phase_train u_phase_train (
    .clk(ck80), .rst_ni(rst80_n), .scan_start_i(scan_start), .scan_enable_i(scan_enable),
    .track_i(locked_next && track_on), .prbs_error_i(prbs_error), .inside_bits_i(inside_bits),
    .settle_words_i(settle_words), .count_words_i(count_words), .track_words_i(track_words),
    .override_i(override[8]), .override_step_i(override_step), .scan_index_i(scan_index),
    .step_o(step), .scan_done_o(scan_done), .scan_usable_o(scan_usable),
    .scan_choice_o(scan_choice), .scan_found_o(scan_found), .scan_missed_o(scan_missed),
    .scan_count_o(scan_count)
  );

  // The analog makes the dividers' reset from the rising edge of div_rst, so one ck160 cycle of
  // the word-long request is enough, and the ck160 flop keeps it clean while the dividers restart.
  logic divider_reset_seen_q;

  always_ff @(posedge ck160 or negedge rst160_n) begin
    if (!rst160_n) begin
      divider_reset_seen_q <= 1'b0;
      div_rst              <= 1'b0;
    end else begin
      divider_reset_seen_q <= divider_reset;
      div_rst              <= divider_reset && !divider_reset_seen_q;
    end
  end

  // threshold for the lock check: k/256 of the adapted value
  logic [14:0] thr_product;
  logic [6:0]  thr_next, thr_check;
  logic        calibrating;

  assign thr_product = lms_thr * lock_k;
  assign thr_check   = thr_product[14:8];
  assign calibrating = squelch_next;

  // A scan tests the eye at half of thr, below the lock check's k. At k times thr a shallow flank
  // of the eye closes early and pulls the run's centre towards the steep flank.
  always_comb begin
    if (calibrating) begin
      thr_next = '0;
    end else if (scan_enable) begin
      thr_next = {1'b0, lms_thr[6:1]};
    end else if (thr_scaled) begin
      thr_next = thr_check;
    end else begin
      thr_next = lms_thr;
    end
  end

  // CTLE code of the mode, taken on the edge where the adapted codes load, so that both reach the
  // pins together
  logic [2:0] ctle_applied_q;

  always_ff @(posedge ck80 or negedge rst80_n) begin
    if (!rst80_n) begin
      ctle_applied_q <= '0;
    end else if (calibrating) begin
      ctle_applied_q <= '0;
    end else if (lms_load || retrain) begin
      ctle_applied_q <= mode ? ctle_long : ctle_short;
    end
  end

  // output registers
  always_ff @(posedge ck80 or negedge rst80_n) begin
    if (!rst80_n) begin
      trim     <= 5'd16;
      boost    <= '0;
      tap1     <= '0;
      tap2     <= '0;
      ofs0     <= '0;
      ofs1     <= '0;
      dtrim0   <= '0;
      dtrim1   <= '0;
      thr      <= '0;
      thr_neg  <= 1'b0;
      phase    <= '0;
      squelch  <= 1'b1;
      cal_clk  <= 1'b0;
      cal_swap <= 1'b0;
      cal_en   <= 1'b0;
      rx_word  <= '0;
      locked   <= 1'b0;
      timeout  <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      trim     <= override[0] ? override_trim : term_trim;
      boost    <= ctle_applied_q;
      tap1     <= override[1] ? override_tap1 : to_sign_magnitude6(lms_tap1);
      tap2     <= override[2] ? override_tap2 : to_sign_magnitude6(lms_tap2);
      ofs0     <= override[3] ? override_ofs0
                : to_sign_magnitude6(calibrating ? slicer_ofs[0] : lms_ofs[0]);
      ofs1     <= override[4] ? override_ofs1
                : to_sign_magnitude6(calibrating ? slicer_ofs[1] : lms_ofs[1]);
      dtrim0   <= override[5] ? override_dtrim0 : to_sign_magnitude5(slicer_dtrim[0]);
      dtrim1   <= override[6] ? override_dtrim1 : to_sign_magnitude5(slicer_dtrim[1]);
      thr      <= override[7] ? override_thr : thr_next;
      thr_neg  <= thr_neg_next;
      phase    <= step;
      squelch  <= squelch_next;
      cal_clk  <= cal_clk_next;
      cal_swap <= cal_swap_next;
      cal_en   <= cal_en_next;
      rx_word  <= word_data;
      locked   <= locked_next;
      timeout  <= timeout_next;
      cal_fail <= term_fail;
    end
  end

endmodule
