// Icarus reset testbench: every output bit must be known from reset on
`timescale 1ns / 1ps

module reset_tb;
  import leytra_pkg::*;

  localparam int unsigned OutputBits = 1 + 32 + WordBits + 16 + 2 + 16 + 2 + 1 + 3;

  logic                   clk_half, word_clk, rst_n;
  logic [TreeOutputs-1:0] tree;
  logic [RegAddrBits-1:0] reg_addr;
  logic [31:0]            reg_wdata, reg_rdata;
  logic                   reg_write;
  logic [WordBits-1:0]    data;
  logic [15:0]            therm_i, therm_q;
  logic [1:0]             gray_i, gray_q;
  logic                   locked;
  logic [2:0]             flags;
  logic [OutputBits-1:0]  outputs, unknown;
  int unsigned            checks;

  leytra_logic dut (
    .clk_half_i  (clk_half),
    .rst_ni      (rst_n),
    .tree_i      (tree),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_write_i (reg_write),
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

  assign outputs = {word_clk, reg_rdata, data, therm_i, gray_i, therm_q, gray_q, locked, flags};

  // clock
  initial begin
    clk_half = 1'b1;
    forever #2 clk_half = ~clk_half;
  end

  // unknown bits, seen on every falling edge of the 250 MHz clock once reset is asserted
  initial begin
    unknown = '0;
    checks  = 0;
    #1;
    forever begin
      @(negedge clk_half);
      for (int bit_index = 0; bit_index < OutputBits; bit_index++) begin
        if ($isunknown(outputs[bit_index])) begin
          unknown[bit_index] = 1'b1;
        end
      end
      checks++;
    end
  end

  // stimulus with a fixed seed
  initial begin
    int seed;
    seed      = 1;
    rst_n     = 1'b0;
    tree      = '0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_write = 1'b0;
    #1;
    repeat (6) @(posedge clk_half);
    #1 rst_n = 1'b1;
    for (int word = 0; word < 40; word++) begin
      @(negedge clk_half);
      tree = {$random(seed), $random(seed), $random(seed), $random(seed)};
      reg_addr = RegAddrBits'(word);
    end
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule : reset_tb
