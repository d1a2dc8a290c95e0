// PRBS7 checker.
// Every bit is predicted from the bits received six and seven UI before it (x^7 + x^6 + 1), so
// the checker needs no seed and works on any word alignment. A word whose last seven bits are
// all zero is an error too, because a static zero line satisfies the recurrence.
module rx_prbs_check (
  input  logic        clk,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        clear_i,
  output logic        word_error_o,
  output logic [15:0] count_o
);

  logic [6:0]  history_q;
  logic [22:0] stream;
  logic [15:0] mismatch;
  logic        word_error;
  logic        all_zero;

  assign stream   = {word_i, history_q};
  assign all_zero = word_i[15:9] == '0;

  assign mismatch   = stream[22:7] ^ stream[16:1] ^ stream[15:0];
  assign word_error = mismatch != '0 || all_zero;

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q    <= '0;
      word_error_o <= 1'b0;
      count_o      <= '0;
    end else begin
      history_q    <= word_i[15:9];
      word_error_o <= word_error;
      if (clear_i) begin
        count_o <= '0;
      end else if (word_error && count_o != '1) begin
        count_o <= count_o + 16'd1;
      end
    end
  end

endmodule
