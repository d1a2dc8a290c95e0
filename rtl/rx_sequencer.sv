// Bring-up sequencer and lock check.
// After reset it waits for the bias, runs the termination and slicer calibrations, applies the
// CTLE code and adapts until the codes settle. The lock check then freezes adaptation, sets thr
// to k times its adapted value and requires 1024 words with no decision inside that threshold
// and no PRBS error; a failed check resumes adaptation. A mode switch after the calibrations
// goes back to the CTLE wait and adapts again. The time-out counts from the start of bring-up
// or the last mode switch and is sticky.
module rx_sequencer #(
  parameter int unsigned BiasWords = 160,
  parameter int unsigned CtleWords = 64,
  parameter int unsigned WordsPerUs = 80,
  parameter int unsigned BlankWords = 4
) (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        hold_i,
  input  logic        restart_i,
  input  logic        retrain_i,
  input  logic [15:0] timeout_us_i,
  input  logic        term_done_i,
  input  logic        slicer_done_i,
  input  logic        settled_i,
  input  logic [15:0] word_data_i,
  input  logic [15:0] word_err_i,
  input  logic        prbs_error_i,
  output logic [2:0]  state_o,
  output logic        term_start_o,
  output logic        term_active_o,
  output logic        slicer_start_o,
  output logic        lms_load_o,
  output logic        lms_enable_o,
  output logic        window_restart_o,
  output logic        squelch_o,
  output logic        thr_neg_o,
  output logic        thr_scaled_o,
  output logic        locked_o,
  output logic        timeout_o
);

  typedef enum logic [2:0] {
    Reset     = 3'd0,
    Bias      = 3'd1,
    TermCal   = 3'd2,
    SlicerCal = 3'd3,
    Ctle      = 3'd4,
    Adapt     = 3'd5,
    Check     = 3'd6,
    Locked    = 3'd7
  } state_e;

  state_e      state_q;
  logic [7:0]  timer_q;
  logic [7:0]  phase_words_q;
  logic [2:0]  blank_q;
  logic [10:0] check_words_q;
  logic [6:0]  prescale_q;
  logic [15:0] elapsed_us_q;
  logic        inside_eye;
  logic        blanked;
  logic        start;

  assign start   = hold_i || restart_i;
  assign blanked = blank_q != '0;

  // a counted bit whose error decision disagrees with its data bit lies inside the threshold
  always_comb begin
    inside_eye = 1'b0;
    for (int i = 0; i < 16; i++) begin
      if (word_data_i[i] == !thr_neg_o && word_err_i[i] != word_data_i[i]) begin
        inside_eye = 1'b1;
      end
    end
  end

  // sequence
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= Reset;
      timer_q          <= '0;
      term_start_o     <= 1'b0;
      slicer_start_o   <= 1'b0;
      lms_load_o       <= 1'b0;
      window_restart_o <= 1'b0;
      check_words_q    <= '0;
    end else begin
      term_start_o     <= 1'b0;
      slicer_start_o   <= 1'b0;
      lms_load_o       <= 1'b0;
      window_restart_o <= 1'b0;
      if (start) begin
        state_q <= Reset;
      end else if (retrain_i) begin
        // the codes of the new mode load on this edge
        state_q <= Ctle;
        timer_q <= '0;
      end else begin
        case (state_q)
          Reset: begin
            state_q <= Bias;
            timer_q <= '0;
          end

          Bias: begin
            timer_q <= timer_q + 8'd1;
            if (timer_q == 8'(BiasWords - 1)) begin
              state_q      <= TermCal;
              term_start_o <= 1'b1;
            end
          end

          TermCal: begin
            if (term_done_i) begin
              state_q        <= SlicerCal;
              slicer_start_o <= 1'b1;
            end
          end

          SlicerCal: begin
            if (slicer_done_i) begin
              state_q    <= Ctle;
              timer_q    <= '0;
              lms_load_o <= 1'b1;
            end
          end

          Ctle: begin
            timer_q <= timer_q + 8'd1;
            if (timer_q == 8'(CtleWords - 1)) begin
              state_q          <= Adapt;
              window_restart_o <= 1'b1;
            end
          end

          Adapt: begin
            if (settled_i) begin
              state_q       <= Check;
              check_words_q <= '0;
            end
          end

          Check: begin
            if (!blanked) begin
              check_words_q <= check_words_q + 11'd1;
              if (inside_eye || prbs_error_i) begin
                state_q          <= Adapt;
                window_restart_o <= 1'b1;
              end else if (check_words_q == 11'd1023) begin
                state_q <= Locked;
              end
            end
          end

          Locked: state_q <= Locked;

          default: state_q <= Reset;
        endcase
      end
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

  // time-out from the start of bring-up or the last mode switch
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      prescale_q   <= '0;
      elapsed_us_q <= '0;
      timeout_o    <= 1'b0;
    end else if (start || retrain_i) begin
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
  assign squelch_o     = state_q == Reset || state_q == Bias || state_q == TermCal
                      || state_q == SlicerCal;
  assign lms_enable_o  = state_q == Adapt && !blanked;
  assign thr_scaled_o  = state_q == Check || state_q == Locked;

endmodule
