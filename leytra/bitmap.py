"""Bit map from the sixteen 2 Gb/s lines to positions in time.

Line o(4s + j) of the deserializer carries slot j of stream s, with streams in the order D0, E0, D1, E1.
D0 and D1 alternate in time, so slot j of D0 is data bit 2j of a word of eight and slot j of D1 is bit 2j + 1.
E0 slot j is the crossing after data bit 2j, and E1 slot j the crossing after bit 2j + 1. The retimer hands the
edge streams over one 8 GHz period after their data, so each edge line holds the crossing of the previous
8 GHz period: the edge stream lags the data stream by two bit positions.
"""

import numpy as np

from leytra import rtl

STREAMS = ("d0", "e0", "d1", "e1")
SLOTS = 4

# line -> position in a group of eight, for the data lines and the edge lines, from the RTL package
_PACKAGE = rtl.package()
_POSITIONS = [(_PACKAGE.LinePosition >> (4 * line)) & 0xF for line in range(_PACKAGE.Lines)]
_EDGES = [(_PACKAGE.LineIsEdge >> line) & 1 for line in range(_PACKAGE.Lines)]
DATA_LINES = {line: _POSITIONS[line] for line in range(_PACKAGE.Lines) if not _EDGES[line]}
EDGE_LINES = {line: _POSITIONS[line] for line in range(_PACKAGE.Lines) if _EDGES[line]}
EDGE_LAG_BITS = _PACKAGE.EdgeLagBits


def data_stream(lines, measure):
    """Data bits in time order from a (16, samples) array of bits."""
    order = sorted(DATA_LINES)
    return measure.assemble(np.asarray(lines)[order], [DATA_LINES[line] for line in order])


def edge_stream(lines, measure):
    """Edge bits in time order, shifted so that edge k is the crossing between data bits k and k + 1."""
    order = sorted(EDGE_LINES)
    raw = measure.assemble(np.asarray(lines)[order], [EDGE_LINES[line] for line in order])
    return raw[EDGE_LAG_BITS:]
