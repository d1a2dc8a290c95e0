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
  logic [1:0][4:0] err_ones, data_ones;
  logic [1:0] err_high, data_high;

  // Ones in a word, written bit-parallel because Icarus runs a loop of small additions many
  // times slower.
  function automatic logic [4:0] ones16(input logic [15:0] bits);
    logic [15:0] pairs, quads, octets;
    pairs  = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
    quads  = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    octets = (quads & 16'h0f0f) + ((quads >> 4) & 16'h0f0f);
    return 5'((octets & 16'h00ff) + (octets >> 8));
  endfunction

  // ones among the eight bits of each phase, phase 0 on the even bits
  assign err_ones[0]  = ones16(word_err_i & 16'h5555);
  assign err_ones[1]  = ones16(word_err_i & 16'haaaa);
  assign data_ones[0] = ones16(word_data_i & 16'h5555);
  assign data_ones[1] = ones16(word_data_i & 16'haaaa);
  assign err_high     = {err_ones[1] >= 5'd4, err_ones[0] >= 5'd4};
  assign data_high    = {data_ones[1] >= 5'd4, data_ones[0] >= 5'd4};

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
