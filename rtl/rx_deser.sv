// RTL 1:2 stage and word clock.
// Two ck160 words are joined into one 16-bit word, the first in the low byte, and a register
// divides ck160 by two for the word clock. The word register loads on the edge where the word
// clock falls, so it is steady for a whole ck160 period either side of the word clock's rising edge.
module rx_deser (
  input  logic        ck160,
  input  logic        rst_ni,
  input  logic [7:0]  data_i,
  input  logic [7:0]  err_i,
  output logic        ck80_o,
  output logic [15:0] word_data_o,
  output logic [15:0] word_err_o
);

  logic       ck80_q;
  logic [7:0] first_data_q, first_err_q;

  always_ff @(posedge ck160 or negedge rst_ni) begin
    if (!rst_ni) begin
      ck80_q       <= 1'b0;
      first_data_q <= '0;
      first_err_q  <= '0;
      word_data_o  <= '0;
      word_err_o   <= '0;
    end else begin
      ck80_q <= ~ck80_q;
      if (!ck80_q) begin
        first_data_q <= data_i;
        first_err_q  <= err_i;
      end else begin
        word_data_o <= {data_i, first_data_q};
        word_err_o  <= {err_i, first_err_q};
      end
    end
  end

  assign ck80_o = ck80_q;

endmodule
