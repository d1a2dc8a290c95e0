// Sign-sign LMS for tap 1, tap 2, both offsets and the error slicer's threshold, with a bank of
// these codes for each channel mode.
// A bit takes part only when its data decision equals the sign of the threshold, so the error
// bit gives the sign of (s - d * thr). Taps follow the error sign times the earlier decisions,
// each offset follows minus the error sign of its phase, and thr follows the error sign times
// the decision. The codes count as settled when none has moved more than one LSB from its
// reference over 1024 updates, and none is held at either end of its range. A retrain
// saves the codes of a locked lane into the leaving mode's bank and loads the arriving mode's
// bank if it holds trained codes, else the codes of the calibration.
module rx_lms (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic        load_i,
  input  logic [1:0][5:0] load_ofs_i,
  input  logic [6:0]  load_thr_i,
  input  logic        mode_i,
  input  logic        retrain_i,
  input  logic        save_i,
  input  logic        clear_i,
  input  logic        enable_i,
  input  logic        thr_neg_i,
  input  logic [15:0] word_data_i,
  input  logic [15:0] word_err_i,
  input  logic [3:0]  step_tap_i,
  input  logic [3:0]  step_ofs_i,
  input  logic [3:0]  step_thr_i,
  input  logic [4:0]  override_i,
  input  logic [5:0]  override_tap1_i,
  input  logic [5:0]  override_tap2_i,
  input  logic [1:0][5:0] override_ofs_i,
  input  logic [6:0]  override_thr_i,
  input  logic        window_restart_i,
  output logic [5:0]  tap1_o,
  output logic [5:0]  tap2_o,
  output logic [1:0][5:0] ofs_o,
  output logic [6:0]  thr_o,
  output logic [4:0]  saturated_o,
  output logic        settled_o,
  output logic [1:0]  trained_o
);

  localparam logic [5:0] MinSigned = 6'h21;
  localparam logic [5:0] MaxSigned = 6'h1f;

  logic [1:0]        previous_q;
  logic [17:0]       stream;
  logic [15:0]       valid;
  logic [15:0]       agree_tap1, agree_tap2, agree_thr;
  logic [15:0]       valid_ones;
  logic signed [6:0] gradient_tap1, gradient_tap2, gradient_thr;
  logic [1:0][6:0]   gradient_ofs;
  logic signed [6:0] gradient_tap1_q, gradient_tap2_q, gradient_thr_q;
  logic [1:0][6:0]   gradient_ofs_q;
  logic [4:0]        load;

  // Adder tree, so the count is four adders deep rather than sixteen. It is written bit-parallel
  // because Icarus runs a loop of small additions many times slower.
  function automatic logic [4:0] ones16(input logic [15:0] bits);
    logic [15:0] pairs, quads, octets;
    pairs  = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
    quads  = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    octets = (quads & 16'h0f0f) + ((quads >> 4) & 16'h0f0f);
    return 5'((octets & 16'h00ff) + (octets >> 8));
  endfunction

  // sign-sign products over the word: each valid bit adds 1 when it agrees and -1 when not
  assign stream     = {word_data_i, previous_q};
  assign valid      = word_data_i ^ {16{thr_neg_i}};
  assign agree_tap1 = valid & ~(word_err_i ^ stream[16:1]);
  assign agree_tap2 = valid & ~(word_err_i ^ stream[15:0]);
  assign agree_thr  = valid & ~(word_err_i ^ word_data_i);
  assign valid_ones = valid & ~word_err_i;

  assign gradient_tap1 = 7'(2 * ones16(agree_tap1)) - 7'(ones16(valid));
  assign gradient_tap2 = 7'(2 * ones16(agree_tap2)) - 7'(ones16(valid));
  assign gradient_thr  = 7'(2 * ones16(agree_thr)) - 7'(ones16(valid));
  assign gradient_ofs[0] = 7'(2 * ones16(valid_ones & 16'h5555)) - 7'(ones16(valid & 16'h5555));
  assign gradient_ofs[1] = 7'(2 * ones16(valid_ones & 16'haaaa)) - 7'(ones16(valid & 16'haaaa));

  // The gradients are registered, so a word's products reach the accumulators one word late;
  // the loop averages over at least 64 words, and the path fits the word clock at the slow corner.
  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      previous_q      <= '0;
      gradient_tap1_q <= '0;
      gradient_tap2_q <= '0;
      gradient_thr_q  <= '0;
      gradient_ofs_q  <= '0;
    end else begin
      previous_q      <= word_data_i[15:14];
      gradient_tap1_q <= gradient_tap1;
      gradient_tap2_q <= gradient_tap2;
      gradient_thr_q  <= gradient_thr;
      gradient_ofs_q  <= gradient_ofs;
    end
  end

  // one bank for each mode
  logic [1:0][5:0]      bank_tap1_q, bank_tap2_q;
  logic [1:0][1:0][5:0] bank_ofs_q;
  logic [1:0][6:0]      bank_thr_q;
  logic                 restore;
  logic [5:0]           start_tap1, start_tap2;
  logic [1:0][5:0]      start_ofs;
  logic [6:0]           start_thr;

  assign restore    = trained_o[mode_i];
  assign start_tap1 = restore ? bank_tap1_q[mode_i] : 6'd0;
  assign start_tap2 = restore ? bank_tap2_q[mode_i] : 6'd0;
  assign start_ofs  = restore ? bank_ofs_q[mode_i] : load_ofs_i;
  assign start_thr  = restore ? bank_thr_q[mode_i] : load_thr_i;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      bank_tap1_q <= '0;
      bank_tap2_q <= '0;
      bank_ofs_q  <= '0;
      bank_thr_q  <= '0;
      trained_o   <= '0;
    end else if (clear_i) begin
      trained_o <= '0;
    end else if (retrain_i && save_i) begin
      bank_tap1_q[!mode_i] <= tap1_o;
      bank_tap2_q[!mode_i] <= tap2_o;
      bank_ofs_q[!mode_i]  <= ofs_o;
      bank_thr_q[!mode_i]  <= thr_o;
      trained_o[!mode_i]   <= 1'b1;
    end
  end

  // codes, held at their override value while it is set
  assign load = {5{load_i || retrain_i}} | override_i;

  rx_lms_code #(.Width(6), .MinCode(MinSigned), .MaxCode(MaxSigned)) u_tap1 (
    .clk, .rst_ni, .load_i(load[0]), .load_code_i(override_i[0] ? override_tap1_i : start_tap1),
    .enable_i, .gradient_i(gradient_tap1_q), .step_i(step_tap_i),
    .code_o(tap1_o), .saturated_o(saturated_o[0])
  );

  rx_lms_code #(.Width(6), .MinCode(MinSigned), .MaxCode(MaxSigned)) u_tap2 (
    .clk, .rst_ni, .load_i(load[1]), .load_code_i(override_i[1] ? override_tap2_i : start_tap2),
    .enable_i, .gradient_i(gradient_tap2_q), .step_i(step_tap_i),
    .code_o(tap2_o), .saturated_o(saturated_o[1])
  );

  for (genvar p = 0; p < 2; p++) begin : g_offset
    rx_lms_code #(.Width(6), .MinCode(MinSigned), .MaxCode(MaxSigned)) u_ofs (
      .clk, .rst_ni, .load_i(load[2 + p]),
      .load_code_i(override_i[2 + p] ? override_ofs_i[p] : start_ofs[p]),
      .enable_i, .gradient_i(gradient_ofs_q[p]), .step_i(step_ofs_i),
      .code_o(ofs_o[p]), .saturated_o(saturated_o[2 + p])
    );
  end

  rx_lms_code #(.Width(7), .MinCode(7'd0), .MaxCode(7'd127)) u_thr (
    .clk, .rst_ni, .load_i(load[4]), .load_code_i(override_i[4] ? override_thr_i : start_thr),
    .enable_i, .gradient_i(gradient_thr_q), .step_i(step_thr_i),
    .code_o(thr_o), .saturated_o(saturated_o[4])
  );

  // settling window
  logic [5:0]       tap1_ref_q, tap2_ref_q;
  logic [1:0][5:0]  ofs_ref_q;
  logic [6:0]       thr_ref_q;
  logic [9:0]       updates_q;
  logic             moved;

  function automatic logic far(input logic [7:0] a, input logic [7:0] b);
    logic [7:0] difference;
    difference = a - b;
    return !(difference == 8'd0 || difference == 8'd1 || difference == 8'hff);
  endfunction

  // A code that has moved two LSBs gets its new reference one LSB back, midway, so a code that
  // dithers by one LSB either side of a level settles, and one that drifts keeps restarting.
  function automatic logic [7:0] midway(input logic [7:0] code, input logic [7:0] reference);
    logic [7:0] difference;
    difference = code - reference;
    return difference[7] ? code + 8'd1 : code - 8'd1;
  endfunction

  logic [4:0] far_codes;

  assign far_codes[0] = far({{2{tap1_o[5]}}, tap1_o}, {{2{tap1_ref_q[5]}}, tap1_ref_q});
  assign far_codes[1] = far({{2{tap2_o[5]}}, tap2_o}, {{2{tap2_ref_q[5]}}, tap2_ref_q});
  assign far_codes[2] = far({{2{ofs_o[0][5]}}, ofs_o[0]}, {{2{ofs_ref_q[0][5]}}, ofs_ref_q[0]});
  assign far_codes[3] = far({{2{ofs_o[1][5]}}, ofs_o[1]}, {{2{ofs_ref_q[1][5]}}, ofs_ref_q[1]});
  assign far_codes[4] = far({1'b0, thr_o}, {1'b0, thr_ref_q});
  assign moved = far_codes != '0;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      tap1_ref_q <= '0;
      tap2_ref_q <= '0;
      ofs_ref_q  <= '0;
      thr_ref_q  <= '0;
      updates_q  <= '0;
      settled_o  <= 1'b0;
    end else if (load_i || retrain_i || window_restart_i || saturated_o != '0) begin
      tap1_ref_q <= tap1_o;
      tap2_ref_q <= tap2_o;
      ofs_ref_q  <= ofs_o;
      thr_ref_q  <= thr_o;
      updates_q  <= '0;
      settled_o  <= 1'b0;
    end else if (moved) begin
      if (far_codes[0]) tap1_ref_q <= 6'(midway({{2{tap1_o[5]}}, tap1_o}, {{2{tap1_ref_q[5]}}, tap1_ref_q}));
      if (far_codes[1]) tap2_ref_q <= 6'(midway({{2{tap2_o[5]}}, tap2_o}, {{2{tap2_ref_q[5]}}, tap2_ref_q}));
      if (far_codes[2]) ofs_ref_q[0] <= 6'(midway({{2{ofs_o[0][5]}}, ofs_o[0]}, {{2{ofs_ref_q[0][5]}}, ofs_ref_q[0]}));
      if (far_codes[3]) ofs_ref_q[1] <= 6'(midway({{2{ofs_o[1][5]}}, ofs_o[1]}, {{2{ofs_ref_q[1][5]}}, ofs_ref_q[1]}));
      if (far_codes[4]) thr_ref_q <= 7'(midway({1'b0, thr_o}, {1'b0, thr_ref_q}));
      updates_q <= '0;
      settled_o <= 1'b0;
    end else if (enable_i) begin
      updates_q <= updates_q + 10'd1;
      if (updates_q == 10'd1023) begin
        settled_o <= 1'b1;
      end
    end
  end

endmodule
