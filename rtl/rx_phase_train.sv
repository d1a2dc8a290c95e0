// Phase training of the deskew line.
// A scan steps the phase from 0 to 127, holds each step for a settle and a count of words, and
// keeps as a saturating 4-bit count each step's errored words, where the PRBS checker flags the
// word or an error decision falls inside the scaled threshold. It takes the centre of the lowest
// error-free run that touches neither end, or else the centre of the lowest run of fewest PRBS
// errors.
// While locked it now and then counts the error decisions inside the scaled threshold at the
// present step and at both neighbours, and moves to a neighbour that counts clearly fewer.
module rx_phase_train #(
  parameter int unsigned MinRunSteps = 3,
  parameter int unsigned TrackIntervalWords = 256
) (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        scan_start_i,
  input  logic        scan_enable_i,
  input  logic        track_i,
  input  logic        prbs_error_i,
  input  logic [15:0] inside_bits_i,
  input  logic [3:0]  settle_words_i,
  input  logic [7:0]  count_words_i,
  input  logic [7:0]  track_words_i,
  input  logic        override_i,
  input  logic [6:0]  override_step_i,
  input  logic [6:0]  scan_index_i,
  output logic [6:0]  step_o,
  output logic        scan_done_o,
  output logic        scan_usable_o,
  output logic [6:0]  scan_choice_o,
  output logic        scan_found_o,
  output logic        scan_missed_o,
  output logic [3:0]  scan_count_o
);

  localparam logic [6:0] LastStep = 7'd127;

  typedef enum logic [2:0] {
    Idle,
    Scan,
    Return,
    TrackTry,
    TrackReturn
  } train_e;

  typedef enum logic [1:0] {
    TryHome,
    TryUp,
    TryDown
  } try_e;

  train_e      train_q, train_d;
  try_e        try_q, try_d;
  logic [6:0]  step_q, step_d;
  logic [6:0]  target_q, target_d;
  logic [6:0]  home_q, home_d;
  logic [3:0]  settle_q;
  logic [7:0]  words_q;
  logic [11:0] errors_q, errors_total;
  logic [8:0]  wait_q;
  logic [11:0] best_errors_q, best_errors_d;
  logic [6:0]  best_step_q, best_step_d;
  logic        done_d, usable_d, finish;

  // Adder tree for the inside decisions of a word, written bit-parallel because Icarus runs a
  // loop of small additions many times slower.
  function automatic logic [4:0] ones16(input logic [15:0] bits);
    logic [15:0] pairs, quads, octets;
    pairs  = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
    quads  = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    octets = (quads & 16'h0f0f) + ((quads >> 4) & 16'h0f0f);
    return 5'((octets & 16'h00ff) + (octets >> 8));
  endfunction

  // measurement window at the target step
  logic        measuring, at_target, counting, window_end, advance;
  logic [7:0]  window_words;
  logic [4:0]  inside_count_q, increment;
  logic [12:0] errors_sum;
  logic [3:0]  step_errors, prbs_errors_q, step_prbs_errors;

  assign measuring    = train_q == Scan || train_q == TrackTry;
  assign at_target    = step_q == target_q;
  assign counting     = measuring && at_target && settle_q >= settle_words_i;
  assign window_words = train_q == Scan ? count_words_i : track_words_i;
  assign window_end   = counting && 9'(words_q) + 9'd1 >= 9'(window_words);
  assign increment    = train_q == Scan ? {4'd0, prbs_error_i || inside_count_q != '0}
                                        : inside_count_q;
  assign errors_sum   = {1'b0, errors_q} + {8'd0, increment};
  assign errors_total = errors_sum[12] ? '1 : errors_sum[11:0];
  assign step_errors  = errors_total > 12'd15 ? 4'd15 : errors_total[3:0];

  // The fallback judges steps by the checker alone, because a threshold above a shut eye flags
  // every word at every step and would leave no step with fewer errors than another.
  assign step_prbs_errors = prbs_error_i && prbs_errors_q != '1 ? prbs_errors_q + 4'd1
                                                                 : prbs_errors_q;

  // registered like the checker's flag, so both lag the word by one clock
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      inside_count_q <= '0;
    end else begin
      inside_count_q <= ones16(inside_bits_i);
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      settle_q      <= '0;
      words_q       <= '0;
      errors_q      <= '0;
      prbs_errors_q <= '0;
    end else if (!measuring || !at_target || window_end || scan_start_i) begin
      settle_q      <= '0;
      words_q       <= '0;
      errors_q      <= '0;
      prbs_errors_q <= '0;
    end else if (!counting) begin
      settle_q <= settle_q + 4'd1;
    end else begin
      words_q       <= words_q + 8'd1;
      errors_q      <= errors_total;
      prbs_errors_q <= step_prbs_errors;
    end
  end

  // run search, one step at a time as the scan goes up
  logic       run_open_q, run_inner_q, run_found_q;
  logic [6:0] run_start_q, run_centre_q;
  logic       run_open_d, run_inner_d, run_found_d;
  logic [6:0] run_start_d, run_centre_d;
  logic [3:0] least_q, least_d;
  logic [6:0] least_start_q, least_end_q, least_start_d, least_end_d;
  logic       least_open_q, least_open_d;
  logic       clean, closing;
  logic [7:0] run_sum, least_sum;
  logic [6:0] run_middle, choice;

  assign clean     = step_errors == '0;
  assign closing   = run_open_q && !clean && run_inner_q && !run_found_q
                  && step_q - run_start_q >= 7'(MinRunSteps);
  assign run_sum   = {1'b0, run_start_q} + {1'b0, step_q} - 8'd1;
  assign run_middle = run_sum[7:1];
  assign least_sum  = {1'b0, least_start_d} + {1'b0, least_end_d};

  always_comb begin
    run_open_d    = clean;
    run_inner_d   = run_inner_q;
    run_start_d   = run_start_q;
    run_found_d   = run_found_q || closing;
    run_centre_d  = closing ? run_middle : run_centre_q;
    least_d       = least_q;
    least_start_d = least_start_q;
    least_end_d   = least_end_q;
    least_open_d  = 1'b0;

    if (clean && !run_open_q) begin
      run_start_d = step_q;
      run_inner_d = step_q != '0;
    end

    if (step_q == '0 || step_prbs_errors < least_q) begin
      least_d       = step_prbs_errors;
      least_start_d = step_q;
      least_end_d   = step_q;
      least_open_d  = 1'b1;
    end else if (step_prbs_errors == least_q && least_open_q) begin
      least_end_d  = step_q;
      least_open_d = 1'b1;
    end
  end

  assign choice = run_found_d ? run_centre_d : least_sum[7:1];

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      run_open_q    <= 1'b0;
      run_inner_q   <= 1'b0;
      run_start_q   <= '0;
      run_found_q   <= 1'b0;
      run_centre_q  <= '0;
      least_q       <= '1;
      least_start_q <= '0;
      least_end_q   <= '0;
      least_open_q  <= 1'b0;
    end else if (scan_start_i) begin
      run_open_q   <= 1'b0;
      run_found_q  <= 1'b0;
      least_open_q <= 1'b0;
    end else if (train_q == Scan && window_end) begin
      run_open_q    <= run_open_d;
      run_inner_q   <= run_inner_d;
      run_start_q   <= run_start_d;
      run_found_q   <= run_found_d;
      run_centre_q  <= run_centre_d;
      least_q       <= least_d;
      least_start_q <= least_start_d;
      least_end_q   <= least_end_d;
      least_open_q  <= least_open_d;
    end
  end

  // horizontal eye scan: errored words of each step in the last scan
  logic [127:0][3:0] counts_q;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      counts_q <= '0;
    end else if (train_q == Scan && window_end) begin
      counts_q[step_q] <= step_errors;
    end
  end

  assign scan_count_o = counts_q[scan_index_i];

  // sequence of scans and tracking trials
  logic clearly_fewer;

  assign advance       = train_q == Scan && window_end && step_q != LastStep;
  assign finish        = train_q == Scan && window_end && step_q == LastStep;
  assign clearly_fewer = 13'(errors_total) + 13'(best_errors_q >> 3) < 13'(best_errors_q);

  always_comb begin
    train_d       = train_q;
    try_d         = try_q;
    target_d      = target_q;
    home_d        = home_q;
    best_errors_d = best_errors_q;
    best_step_d   = best_step_q;
    done_d        = 1'b0;
    usable_d      = 1'b0;

    if (override_i) begin
      // a scan under override ends at once and leaves the step at the written value
      train_d  = Idle;
      target_d = override_step_i;
      done_d   = scan_start_i || train_q == Scan || train_q == Return;
      usable_d = 1'b1;
    end else if (scan_start_i) begin
      train_d  = Scan;
      target_d = '0;
    end else begin
      case (train_q)
        Idle: begin
          target_d = step_q;
          if (track_i && wait_q == 9'(TrackIntervalWords - 1)) begin
            train_d = TrackTry;
            try_d   = TryHome;
            home_d  = step_q;
          end
        end

        Scan: begin
          if (!scan_enable_i) begin
            train_d  = Idle;
            target_d = step_q;
          end else if (advance) begin
            target_d = step_q + 7'd1;
          end else if (finish) begin
            train_d  = Return;
            target_d = choice;
          end
        end

        Return: begin
          if (!scan_enable_i) begin
            train_d  = Idle;
            target_d = step_q;
          end else if (at_target) begin
            train_d  = Idle;
            done_d   = 1'b1;
            usable_d = run_found_q;
          end
        end

        // Home first, then up, then down. A neighbour wins only when it counts fewer by more than
        // an eighth, because the share of ones in the window alone moves a count by a few bits
        // and would walk the step where every position counts many.
        TrackTry: begin
          if (!track_i) begin
            train_d  = Idle;
            target_d = step_q;
          end else if (window_end) begin
            if (try_q == TryHome || clearly_fewer) begin
              best_errors_d = errors_total;
              best_step_d   = step_q;
            end
            if (try_q == TryHome && home_q != LastStep) begin
              try_d    = TryUp;
              target_d = home_q + 7'd1;
            end else if (try_q != TryDown && home_q != '0) begin
              try_d    = TryDown;
              target_d = home_q - 7'd1;
            end else begin
              train_d  = TrackReturn;
              target_d = best_step_d;
            end
          end
        end

        TrackReturn: begin
          if (!track_i) begin
            train_d  = Idle;
            target_d = step_q;
          end else if (at_target) begin
            train_d = Idle;
          end
        end

        default: train_d = Idle;
      endcase
    end
  end

  // the step moves by at most one a word, towards the target
  always_comb begin
    step_d = step_q;
    if (advance) begin
      step_d = step_q + 7'd1;
    end else if (step_q < target_q) begin
      step_d = step_q + 7'd1;
    end else if (step_q > target_q) begin
      step_d = step_q - 7'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      train_q       <= Idle;
      try_q         <= TryHome;
      step_q        <= '0;
      target_q      <= '0;
      home_q        <= '0;
      best_errors_q <= '1;
      best_step_q   <= '0;
      scan_done_o   <= 1'b0;
      scan_usable_o <= 1'b0;
    end else begin
      train_q       <= train_d;
      try_q         <= try_d;
      step_q        <= step_d;
      target_q      <= target_d;
      home_q        <= home_d;
      best_errors_q <= best_errors_d;
      best_step_q   <= best_step_d;
      scan_done_o   <= done_d;
      scan_usable_o <= usable_d;
    end
  end

  // words between tracking trials
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      wait_q <= '0;
    end else if (train_q != Idle || !track_i || override_i) begin
      wait_q <= '0;
    end else if (wait_q != 9'(TrackIntervalWords - 1)) begin
      wait_q <= wait_q + 9'd1;
    end
  end

  // result of the last scan
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      scan_choice_o <= '0;
      scan_found_o  <= 1'b0;
      scan_missed_o <= 1'b0;
    end else if (finish && !override_i && !scan_start_i && scan_enable_i) begin
      scan_choice_o <= choice;
      scan_found_o  <= run_found_d;
      scan_missed_o <= !run_found_d;
    end
  end

  assign step_o = step_q;

endmodule
