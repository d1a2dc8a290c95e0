// One adapted code: an accumulator of sign-sign products that steps the code by one LSB when it
// overflows either way, clipped to [min, max].
module rx_lms_code #(
  parameter int unsigned Width = 6,
  parameter logic [Width-1:0] MinCode = '0,
  parameter logic [Width-1:0] MaxCode = '1
) (
  input  logic             clk,
  input  logic             rst_ni,
  input  logic             load_i,
  input  logic [Width-1:0] load_code_i,
  input  logic             enable_i,
  input  logic signed [6:0] gradient_i,
  input  logic [3:0]       step_i,
  output logic [Width-1:0] code_o,
  output logic             saturated_o
);

  logic signed [16:0] acc_q, acc_next, limit;
  logic               at_max, at_min;

  assign limit  = 17'sd1 <<< step_i;
  assign at_max = code_o == MaxCode;
  assign at_min = code_o == MinCode;
  assign acc_next = acc_q + {{10{gradient_i[6]}}, gradient_i};
  assign saturated_o = at_max || at_min;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      acc_q  <= '0;
      code_o <= '0;
    end else if (load_i) begin
      acc_q  <= '0;
      code_o <= load_code_i;
    end else if (enable_i) begin
      if (acc_next >= limit) begin
        acc_q <= '0;
        if (!at_max) begin
          code_o <= code_o + 1'b1;
        end
      end else if (acc_next <= -limit) begin
        acc_q <= '0;
        if (!at_min) begin
          code_o <= code_o - 1'b1;
        end
      end else begin
        acc_q <= acc_next;
      end
    end
  end

endmodule
