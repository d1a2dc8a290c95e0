// Slicer calibration, run with the summer squelched and the threshold at zero.
// Each phase's offset is swept up from its lowest code until most of that phase's error bits in
// a word read 1, which puts the summer output at the error slicer's decision point. The data
// slicer's trim is then swept down from its highest code until the data slicer flips at the same
// point. Both phases are searched at once, each stopping on its own.
module rx_slicer_cal #(
  parameter int unsigned SettleWords = 3
) (
  input  logic              clk,
  input  logic              rst_ni,
  input  logic              start_i,
  input  logic [15:0]       word_data_i,
  input  logic [15:0]       word_err_i,
  output logic [1:0][5:0] ofs_o,
  output logic [1:0][4:0] dtrim_o,
  output logic              done_o
);

  // codes in two's complement
  localparam logic [5:0] MinOffset = 6'h21;
  localparam logic [5:0] MaxOffset = 6'h1f;
  localparam logic [4:0] MinTrim = 5'h11;
  localparam logic [4:0] MaxTrim = 5'h0f;

  typedef enum logic [1:0] {
    Idle,
    Offset,
    Trim
  } step_e;

  step_e      step_q;
  logic [1:0] timer_q;
  logic [1:0] found_q;
  logic [1:0][3:0] err_ones, data_ones;
  logic [1:0] err_high, data_high;

  // ones among the eight bits of each phase
  always_comb begin
    for (int p = 0; p < 2; p++) begin
      err_ones[p]  = '0;
      data_ones[p] = '0;
      for (int i = 0; i < 8; i++) begin
        err_ones[p]  = err_ones[p] + 4'(word_err_i[2 * i + p]);
        data_ones[p] = data_ones[p] + 4'(word_data_i[2 * i + p]);
      end
      err_high[p]  = err_ones[p] >= 4'd4;
      data_high[p] = data_ones[p] >= 4'd4;
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q   <= Idle;
      timer_q  <= '0;
      found_q  <= '0;
      ofs_o    <= '0;
      dtrim_o  <= '0;
      done_o   <= 1'b0;
    end else begin
      done_o <= 1'b0;
      case (step_q)
        Idle: begin
          if (start_i) begin
            step_q  <= Offset;
            timer_q <= '0;
            found_q <= '0;
            ofs_o   <= {2{MinOffset}};
            dtrim_o <= {2{MaxTrim}};
          end
        end

        Offset: begin
          timer_q <= timer_q + 2'd1;
          if (timer_q == 2'(SettleWords)) begin
            timer_q <= '0;
            for (int p = 0; p < 2; p++) begin
              if (!found_q[p]) begin
                if (err_high[p] || ofs_o[p] == MaxOffset) begin
                  found_q[p] <= 1'b1;
                end else begin
                  ofs_o[p] <= ofs_o[p] + 6'd1;
                end
              end
            end
            if (found_q == 2'b11) begin
              step_q  <= Trim;
              found_q <= '0;
            end
          end
        end

        Trim: begin
          timer_q <= timer_q + 2'd1;
          if (timer_q == 2'(SettleWords)) begin
            timer_q <= '0;
            for (int p = 0; p < 2; p++) begin
              if (!found_q[p]) begin
                if (data_high[p] || dtrim_o[p] == MinTrim) begin
                  found_q[p] <= 1'b1;
                end else begin
                  dtrim_o[p] <= dtrim_o[p] - 5'd1;
                end
              end
            end
            if (found_q == 2'b11) begin
              step_q <= Idle;
              done_o <= 1'b1;
            end
          end
        end

        default: step_q <= Idle;
      endcase
    end
  end

endmodule
