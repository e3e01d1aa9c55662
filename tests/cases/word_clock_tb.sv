// One tree output at a time through the last 1:2, and the edges of both clocks
`timescale 1ns / 1ps

module word_clock_tb;
  import leytra_pkg::*;

  localparam int unsigned Words = 2 * TreeOutputs + 4;

  logic                   clk_half, word_clk, rst_n;
  logic [TreeOutputs-1:0] tree;
  logic [31:0]            reg_rdata;
  logic [WordBits-1:0]    data;
  logic [15:0]            therm_i, therm_q;
  logic [1:0]             gray_i, gray_q;
  logic                   locked;
  logic [2:0]             flags;
  int                     word_index;

  leytra_logic dut (
    .clk_half_i  (clk_half),
    .rst_ni      (rst_n),
    .tree_i      (tree),
    .reg_addr_i  ('0),
    .reg_wdata_i ('0),
    .reg_write_i (1'b0),
    .reg_rdata_o (reg_rdata),
    .word_clk_o  (word_clk),
    .data_o      (data),
    .therm_i_o   (therm_i),
    .gray_i_o    (gray_i),
    .therm_q_o   (therm_q),
    .gray_q_o    (gray_q),
    .locked_o    (locked),
    .flags_o     (flags)
  );

  initial begin
    clk_half = 1'b1;
    forever #2 clk_half = ~clk_half;
  end

  // edges of both clocks
  always @(posedge word_clk) $display("word_clk_rise %0.3f", $realtime);
  always @(negedge clk_half) if (rst_n) $display("clk_half_fall %0.3f", $realtime);

  // data word 2 ns after each word edge
  always @(posedge clk_half) if (rst_n && word_clk) $display("data %0d %h", word_index, data);

  // word m puts output m % 128 high in its first half, or in its second half from m = 128 on
  initial begin
    rst_n      = 1'b0;
    tree       = '0;
    word_index = 0;
    repeat (6) @(posedge clk_half);
    #1 rst_n = 1'b1;
    @(posedge word_clk);
    for (int word = 0; word < Words; word++) begin
      tree = (word < TreeOutputs) ? TreeOutputs'(1) << word : '0;
      @(negedge clk_half);
      tree = (word >= TreeOutputs && word < 2 * TreeOutputs) ? TreeOutputs'(1) << (word - TreeOutputs) : '0;
      @(posedge word_clk);
      word_index = word + 1;
    end
    $finish;
  end

endmodule : word_clock_tb
