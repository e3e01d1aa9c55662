// Last 1:2 of the deserializer. The tree hands over 64 data bits and 64 edge samples on each rising edge
// of its 250 MHz clock, and we keep the last two of these half-words. On the word clock we lay them out
// in time order. The edge samples lag their data by EdgeLagBits, so we delay the data word by as many
// bits instead, which leaves the crossing after data_o[k] in edge_o[k].
module leytra_demux
  import leytra_pkg::*;
(
  input  logic                   clk_half_i,
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic [TreeOutputs-1:0] tree_i,
  output logic [WordBits-1:0]    data_o,
  output logic [WordBits-1:0]    edge_o
);

  logic [TreeOutputs-1:0] newer_q, older_q;
  logic [WordBits-1:0]    data_raw, edge_raw;
  logic [WordBits-1:0]    data_d, data_q, edge_q;
  logic [EdgeLagBits-1:0] history_d, history_q;

  // half-words
  always_ff @(posedge clk_half_i or negedge rst_ni) begin
    if (!rst_ni) begin
      newer_q <= '0;
      older_q <= '0;
    end else begin
      newer_q <= tree_i;
      older_q <= newer_q;
    end
  end

  // bit map
  for (genvar line = 0; line < Lines; line++) begin : g_line
    localparam int unsigned Position = int'(LinePosition[4*line +: 4]);
    for (genvar slot = 0; slot < LineSlots; slot++) begin : g_slot
      localparam int unsigned Older = slot * LineSlots + Position;
      localparam int unsigned Newer = HalfBits + Older;
      if (LineIsEdge[line]) begin : g_edge
        assign edge_raw[Older] = older_q[line * LineSlots + slot];
        assign edge_raw[Newer] = newer_q[line * LineSlots + slot];
      end else begin : g_data
        assign data_raw[Older] = older_q[line * LineSlots + slot];
        assign data_raw[Newer] = newer_q[line * LineSlots + slot];
      end
    end
  end

  // align data to edges
  assign data_d = {data_raw[WordBits-EdgeLagBits-1:0], history_q};
  assign history_d = data_raw[WordBits-1 -: EdgeLagBits];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      data_q    <= '0;
      edge_q    <= '0;
      history_q <= '0;
    end else begin
      data_q    <= data_d;
      edge_q    <= edge_raw;
      history_q <= history_d;
    end
  end

  assign data_o = data_q;
  assign edge_o = edge_q;

endmodule : leytra_demux
