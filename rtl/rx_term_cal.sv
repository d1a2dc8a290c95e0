// Termination calibration.
// A binary search sets trim from the MSB down, one comparator decision a step, and is run twice,
// the second time with the comparator's inputs swapped. The mean of the two codes cancels the
// comparator's offset. A pass that ends at either end of the range has never crossed, so
// cal_fail is raised and trim keeps its default code. cal_en powers the comparator and the
// replica's current from the start to the end of the search, and drops at once if the
// sequencer leaves the calibration.
module rx_term_cal #(
  parameter int unsigned SettleWords = 4,
  parameter int unsigned HalfPeriodWords = 4
) (
  input  logic       clk,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       enable_i,
  input  logic       cal_out_i,
  output logic [4:0] trim_o,
  output logic       cal_clk_o,
  output logic       cal_swap_o,
  output logic       cal_en_o,
  output logic       done_o,
  output logic       fail_o,
  output logic [4:0] direct_code_o,
  output logic [4:0] swapped_code_o
);

  localparam logic [4:0] DefaultTrim = 5'd16;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    ClockHigh,
    ClockLow,
    Finish
  } step_e;

  step_e      step_q;
  logic [3:0] timer_q;
  logic [2:0] bit_q;
  logic [4:0] code_q;
  logic [4:0] result;
  logic       keep;
  logic       saturated;
  logic [5:0] sum;

  // the replica reads high (cal_out 1) while trim is too low; the swap inverts the answer
  assign keep      = cal_swap_o ? ~cal_out_i : cal_out_i;
  assign result    = keep ? (code_q | (5'd1 << bit_q)) : code_q;
  assign saturated = (result == 5'd0) || (result == 5'd31);
  assign sum       = {1'b0, direct_code_o} + {1'b0, swapped_code_o} + 6'd1;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q         <= Idle;
      timer_q        <= '0;
      bit_q          <= '0;
      code_q         <= '0;
      trim_o         <= DefaultTrim;
      cal_clk_o      <= 1'b0;
      cal_swap_o     <= 1'b0;
      cal_en_o       <= 1'b0;
      done_o         <= 1'b0;
      fail_o         <= 1'b0;
      direct_code_o  <= '0;
      swapped_code_o <= '0;
    end else if (!enable_i && step_q != Idle) begin
      // search abandoned on a hold or restart
      step_q     <= Idle;
      trim_o     <= DefaultTrim;
      cal_clk_o  <= 1'b0;
      cal_swap_o <= 1'b0;
      cal_en_o   <= 1'b0;
      done_o     <= 1'b0;
    end else begin
      done_o <= 1'b0;
      case (step_q)
        Idle: begin
          if (start_i) begin
            step_q     <= Settle;
            timer_q    <= '0;
            bit_q      <= 3'd4;
            code_q     <= '0;
            cal_swap_o <= 1'b0;
            cal_en_o   <= 1'b1;
            fail_o     <= 1'b0;
            trim_o     <= 5'd16;
          end
        end

        Settle: begin
          timer_q <= timer_q + 4'd1;
          if (timer_q == 4'(SettleWords - 1)) begin
            step_q    <= ClockHigh;
            timer_q   <= '0;
            cal_clk_o <= 1'b1;
          end
        end

        ClockHigh: begin
          timer_q <= timer_q + 4'd1;
          if (timer_q == 4'(HalfPeriodWords - 1)) begin
            step_q    <= ClockLow;
            timer_q   <= '0;
            cal_clk_o <= 1'b0;
          end
        end

        // The output register delays cal_clk by one word, so the decision waits one word
        // longer than the low half to fall a whole cal_clk period after the edge at the pin.
        ClockLow: begin
          timer_q <= timer_q + 4'd1;
          if (timer_q == 4'(HalfPeriodWords)) begin
            timer_q <= '0;
            step_q  <= Settle;
            if (bit_q != 3'd0) begin
              code_q <= result;
              bit_q  <= bit_q - 3'd1;
              trim_o <= result | (5'd1 << (bit_q - 3'd1));
            end else if (!cal_swap_o) begin
              direct_code_o <= result;
              fail_o        <= saturated;
              cal_swap_o    <= 1'b1;
              code_q        <= '0;
              bit_q         <= 3'd4;
              trim_o        <= 5'd16;
            end else begin
              swapped_code_o <= result;
              fail_o         <= fail_o || saturated;
              cal_swap_o     <= 1'b0;
              step_q         <= Finish;
            end
          end
        end

        Finish: begin
          trim_o   <= fail_o ? DefaultTrim : sum[5:1];
          cal_en_o <= 1'b0;
          done_o   <= 1'b1;
          step_q   <= Idle;
        end

        default: step_q <= Idle;
      endcase
    end
  end

endmodule
