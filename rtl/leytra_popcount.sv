// Ones in a word, summed as a balanced tree
module leytra_popcount #(
  parameter int unsigned Width = 128,
  parameter int unsigned CountBits = 8
) (
  input  logic [Width-1:0]     bits_i,
  output logic [CountBits-1:0] count_o
);

  localparam int unsigned Levels = $clog2(Width);

  logic [CountBits-1:0] sums [Levels+1][Width];

  always_comb begin
    for (int i = 0; i < Width; i++) begin
      sums[0][i] = CountBits'(bits_i[i]);
    end
    for (int level = 1; level <= Levels; level++) begin
      for (int i = 0; i < Width; i++) begin
        sums[level][i] = '0;
        if (i < (Width >> level)) begin
          sums[level][i] = sums[level-1][2*i] + sums[level-1][2*i+1];
        end
      end
    end
  end

  assign count_o = sums[Levels][0];

endmodule : leytra_popcount
