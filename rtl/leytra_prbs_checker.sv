// Self-synchronising PRBS7/PRBS31 checker on the data word. Each bit is predicted from the received bits
// before it, so the checker needs no seed and finds its place within one word. A wrong bit is counted once
// for itself and again where it serves as a tap. Counting starts CheckerSettleWords after enable, clear or
// a change of pattern, when the history holds received bits.
module leytra_prbs_checker
  import leytra_pkg::*;
(
  input  logic                      clk_i,
  input  logic                      rst_ni,
  input  logic [WordBits-1:0]       data_i,
  input  logic                      prbs31_i,
  input  logic                      enable_i,
  input  logic                      clear_i,
  output logic [ErrorCountBits-1:0] errors_o
);

  localparam int unsigned History = 31;

  logic [History-1:0]             history_q;
  logic [WordBits+History-1:0]    received;
  logic [WordBits-1:0]            predicted, wrong;
  logic [7:0]                     word_errors_d, word_errors_q;
  logic [ErrorCountBits-1:0]      errors_d, errors_q;
  logic [ErrorCountBits:0]        errors_sum;
  logic [1:0]                     settle_d, settle_q;
  logic                           prbs31_q, restart;

  // predictions, bit k of the word at received[History + k]
  assign received = {data_i, history_q};
  for (genvar k = 0; k < WordBits; k++) begin : g_bit
    assign predicted[k] = prbs31_i ? received[k] ^ received[k + 3] : received[k + 24] ^ received[k + 25];
  end
  assign wrong = predicted ^ data_i;

  leytra_popcount u_wrong (.bits_i(wrong), .count_o(word_errors_d));

  // count
  assign restart    = clear_i || !enable_i || (prbs31_i != prbs31_q);
  assign settle_d   = restart ? 2'(CheckerSettleWords) : (settle_q != 2'd0 ? settle_q - 2'd1 : 2'd0);
  assign errors_sum = {1'b0, errors_q} + (ErrorCountBits+1)'(word_errors_q);
  assign errors_d   = clear_i ? '0 :
                      (settle_q != 2'd0 || !enable_i) ? errors_q :
                      errors_sum[ErrorCountBits] ? '1 : errors_sum[ErrorCountBits-1:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q     <= '0;
      word_errors_q <= '0;
      errors_q      <= '0;
      settle_q      <= 2'(CheckerSettleWords);
      prbs31_q      <= 1'b1;
    end else begin
      history_q     <= data_i[WordBits-1 -: History];
      word_errors_q <= word_errors_d;
      errors_q      <= errors_d;
      settle_q      <= settle_d;
      prbs31_q      <= prbs31_i;
    end
  end

  assign errors_o = errors_q;

endmodule : leytra_prbs_checker
