// Early, late and slip votes over the 128 crossings that end in the current word. The first crossing is
// the previous word's last edge sample, between its last bit and bit 0 of this word, so we keep that bit
// and that sample for one word clock. Counts are registered once.
module leytra_votes
  import leytra_pkg::*;
(
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic [WordBits-1:0] data_i,
  input  logic [WordBits-1:0] edge_i,
  output logic [7:0]          early_o,
  output logic [7:0]          late_o,
  output logic [7:0]          slips_o,
  output logic [7:0]          transitions_o
);

  logic                last_data_q, last_edge_q;
  logic [WordBits-1:0] current, edges, transition, early, late, slip;
  logic [7:0]          early_d, late_d, slips_d, transitions_d;
  logic [7:0]          early_q, late_q, slips_q, transitions_q;

  // crossing k lies between current[k] and data_i[k]
  assign current    = {data_i[WordBits-2:0], last_data_q};
  assign edges      = {edge_i[WordBits-2:0], last_edge_q};
  assign transition = current ^ data_i;
  assign early      = transition & ~(edges ^ current);
  assign late       = transition & ~(edges ^ data_i);
  assign slip       = ~transition & (edges ^ current);

  leytra_popcount u_early       (.bits_i(early),      .count_o(early_d));
  leytra_popcount u_late        (.bits_i(late),       .count_o(late_d));
  leytra_popcount u_slips       (.bits_i(slip),       .count_o(slips_d));
  leytra_popcount u_transitions (.bits_i(transition), .count_o(transitions_d));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_data_q   <= 1'b0;
      last_edge_q   <= 1'b0;
      early_q       <= '0;
      late_q        <= '0;
      slips_q       <= '0;
      transitions_q <= '0;
    end else begin
      last_data_q   <= data_i[WordBits-1];
      last_edge_q   <= edge_i[WordBits-1];
      early_q       <= early_d;
      late_q        <= late_d;
      slips_q       <= slips_d;
      transitions_q <= transitions_d;
    end
  end

  assign early_o       = early_q;
  assign late_o        = late_q;
  assign slips_o       = slips_q;
  assign transitions_o = transitions_q;

endmodule : leytra_votes
