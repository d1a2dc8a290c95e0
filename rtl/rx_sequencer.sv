// Bring-up sequencer and lock check.
// After the bias wait, the calibrations and the CTLE wait it scans the phase, adapts, scans again
// with the taps held and adapts once more. A repeat scan that finds no usable step pulses the
// dividers' reset, once a training, and the training starts again from its first scan. The lock
// check freezes adaptation, sets thr to k times its adapted value and wants 1024 words with no
// decision inside it and no PRBS error.
module rx_sequencer #(
  parameter int unsigned BiasWords = 160,
  parameter int unsigned CtleWords = 64,
  parameter int unsigned DividerWords = 16,
  parameter int unsigned WordsPerUs = 80,
  parameter int unsigned BlankWords = 4
) (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        hold_i,
  input  logic        restart_i,
  input  logic        retrain_i,
  input  logic        scan_request_i,
  input  logic [15:0] timeout_us_i,
  input  logic        term_done_i,
  input  logic        slicer_done_i,
  input  logic        scan_done_i,
  input  logic        scan_usable_i,
  input  logic        settled_i,
  input  logic [15:0] word_data_i,
  input  logic [15:0] word_err_i,
  input  logic        prbs_error_i,
  output logic [3:0]  state_o,
  output logic        term_start_o,
  output logic        term_active_o,
  output logic        slicer_start_o,
  output logic        scan_start_o,
  output logic        scan_enable_o,
  output logic        divider_reset_o,
  output logic        lms_load_o,
  output logic        lms_enable_o,
  output logic        window_restart_o,
  output logic [15:0] inside_bits_o,
  output logic        squelch_o,
  output logic        thr_neg_o,
  output logic        thr_scaled_o,
  output logic        locked_o,
  output logic        timeout_o
);

  typedef enum logic [3:0] {
    Reset     = 4'd0,
    Bias      = 4'd1,
    TermCal   = 4'd2,
    SlicerCal = 4'd3,
    Ctle      = 4'd4,
    Scan      = 4'd5,
    Adapt     = 4'd6,
    Check     = 4'd7,
    Locked    = 4'd8
  } state_e;

  state_e      state_q, state_d;
  logic [7:0]  timer_q, timer_d;
  logic [1:0]  scans_q, scans_d;
  logic        divided_q, divided_d;
  logic [10:0] check_words_q, check_words_d;
  logic        term_start_d, slicer_start_d, scan_start_d, divider_reset_d, lms_load_d;
  logic [7:0]  phase_words_q;
  logic [2:0]  blank_q;
  logic [6:0]  prescale_q;
  logic [15:0] elapsed_us_q;
  logic [15:0] inside_bits;
  logic        inside_eye;
  logic        blanked;
  logic        start;
  logic        training;
  logic        rescan;

  assign start    = hold_i || restart_i;
  assign blanked  = blank_q != '0;
  assign training = state_q == Scan || state_q == Adapt || state_q == Check
                 || state_q == Locked;
  assign rescan   = scan_request_i && training && !start && !retrain_i;

  // a counted bit whose error decision disagrees with its data bit lies inside the threshold
  assign inside_bits = (word_data_i ^ {16{thr_neg_o}}) & (word_err_i ^ word_data_i);
  assign inside_eye  = inside_bits != '0;

  // sequence
  // window_restart leaves on the edge that enters Adapt, so the LMS block clears settled on that
  // same edge and the first word of Adapt cannot go straight back to Check.
  always_comb begin
    state_d          = state_q;
    timer_d          = timer_q;
    scans_d          = scans_q;
    divided_d        = divided_q;
    check_words_d    = check_words_q;
    term_start_d     = 1'b0;
    slicer_start_d   = 1'b0;
    scan_start_d     = 1'b0;
    divider_reset_d  = 1'b0;
    lms_load_d       = 1'b0;
    window_restart_o = 1'b0;

    if (start) begin
      state_d = Reset;
    end else if (retrain_i) begin
      // the codes of the new mode load on this edge
      state_d = Ctle;
      timer_d = '0;
    end else if (rescan) begin
      // a scan on demand counts as the repeat scan, since the taps are already adapted
      state_d      = Scan;
      timer_d      = '0;
      scans_d      = 2'd1;
      divided_d    = 1'b0;
      scan_start_d = 1'b1;
    end else begin
      case (state_q)
        Reset: begin
          state_d = Bias;
          timer_d = '0;
          scans_d = '0;
        end

        Bias: begin
          timer_d = timer_q + 8'd1;
          if (timer_q == 8'(BiasWords - 1)) begin
            state_d      = TermCal;
            term_start_d = 1'b1;
          end
        end

        TermCal: begin
          if (term_done_i) begin
            state_d        = SlicerCal;
            slicer_start_d = 1'b1;
          end
        end

        SlicerCal: begin
          if (slicer_done_i) begin
            state_d    = Ctle;
            timer_d    = '0;
            lms_load_d = 1'b1;
          end
        end

        Ctle: begin
          timer_d = timer_q + 8'd1;
          if (timer_q == 8'(CtleWords - 1)) begin
            state_d      = Scan;
            timer_d      = '0;
            scans_d      = '0;
            divided_d    = 1'b0;
            scan_start_d = 1'b1;
          end
        end

        // scans_q counts the scans of this training, and timer_q the dividers' restart. The
        // taps adapted on slipped data are no guide, so the scan after the reset is a first scan.
        Scan: begin
          if (timer_q != '0) begin
            timer_d      = timer_q - 8'd1;
            scan_start_d = timer_q == 8'd1;
          end else if (scan_done_i) begin
            if (scans_q == 2'd1 && !scan_usable_i && !divided_q) begin
              divider_reset_d = 1'b1;
              divided_d       = 1'b1;
              scans_d         = '0;
              timer_d         = 8'(DividerWords);
            end else begin
              scans_d          = scans_q + 2'd1;
              state_d          = Adapt;
              window_restart_o = 1'b1;
            end
          end
        end

        Adapt: begin
          if (settled_i) begin
            if (scans_q == 2'd1) begin
              state_d      = Scan;
              scan_start_d = 1'b1;
            end else begin
              state_d       = Check;
              check_words_d = '0;
            end
          end
        end

        Check: begin
          if (!blanked) begin
            check_words_d = check_words_q + 11'd1;
            if (inside_eye || prbs_error_i) begin
              state_d          = Adapt;
              window_restart_o = 1'b1;
            end else if (check_words_q == 11'd1023) begin
              state_d = Locked;
            end
          end
        end

        Locked: ;

        default: state_d = Reset;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= Reset;
      timer_q         <= '0;
      scans_q         <= '0;
      divided_q       <= 1'b0;
      check_words_q   <= '0;
      term_start_o    <= 1'b0;
      slicer_start_o  <= 1'b0;
      scan_start_o    <= 1'b0;
      divider_reset_o <= 1'b0;
      lms_load_o      <= 1'b0;
    end else begin
      state_q         <= state_d;
      timer_q         <= timer_d;
      scans_q         <= scans_d;
      divided_q       <= divided_d;
      check_words_q   <= check_words_d;
      term_start_o    <= term_start_d;
      slicer_start_o  <= slicer_start_d;
      scan_start_o    <= scan_start_d;
      divider_reset_o <= divider_reset_d;
      lms_load_o      <= lms_load_d;
    end
  end

  // thr_neg alternates every 256 words; the first words after a change are not counted
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_words_q <= '0;
      thr_neg_o     <= 1'b0;
      blank_q       <= '0;
    end else if (state_q == Adapt || state_q == Check) begin
      phase_words_q <= phase_words_q + 8'd1;
      if (phase_words_q == 8'd255) begin
        thr_neg_o <= ~thr_neg_o;
        blank_q   <= 3'(BlankWords);
      end else if (blanked) begin
        blank_q <= blank_q - 3'd1;
      end
      if (state_q == Adapt && settled_i) begin
        blank_q <= 3'(BlankWords);
      end
      if (state_q == Check && (inside_eye || prbs_error_i) && !blanked) begin
        blank_q <= 3'(BlankWords);
      end
    end else begin
      phase_words_q <= '0;
      thr_neg_o     <= 1'b0;
      blank_q       <= 3'(BlankWords);
    end
  end

  // time-out from the start of bring-up, the last mode switch or the last scan on demand
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      prescale_q   <= '0;
      elapsed_us_q <= '0;
      timeout_o    <= 1'b0;
    end else if (start || retrain_i || rescan) begin
      prescale_q   <= '0;
      elapsed_us_q <= '0;
      timeout_o    <= 1'b0;
    end else begin
      prescale_q <= prescale_q + 7'd1;
      if (prescale_q == 7'(WordsPerUs - 1)) begin
        prescale_q <= '0;
        if (elapsed_us_q != '1) begin
          elapsed_us_q <= elapsed_us_q + 16'd1;
        end
      end
      if (state_q != Locked && elapsed_us_q >= timeout_us_i) begin
        timeout_o <= 1'b1;
      end
    end
  end

  assign state_o       = state_q;
  assign locked_o      = state_q == Locked;
  assign term_active_o = state_q == TermCal;
  assign scan_enable_o = state_q == Scan;
  assign inside_bits_o      = inside_bits;
  assign squelch_o     = state_q == Reset || state_q == Bias || state_q == TermCal
                      || state_q == SlicerCal;
  assign lms_enable_o  = state_q == Adapt && !blanked;
  assign thr_scaled_o  = state_q == Scan || state_q == Check || state_q == Locked;

endmodule
