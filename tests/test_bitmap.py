import numpy as np
import pytest

from leytra import bitmap, measure


def lines_from(data, edges):
    """The sixteen lines that carry data bits and edge samples laid out as the deserializer does."""
    words = len(data) // 8
    lines = np.zeros((16, words), dtype=np.int8)
    lagged = np.concatenate([[0, 0], edges, np.zeros(len(data), dtype=np.int8)])[: len(data)]
    for line, position in bitmap.DATA_LINES.items():
        lines[line] = data[position::8][:words]
    for line, position in bitmap.EDGE_LINES.items():
        lines[line] = lagged[position::8][:words]
    return lines


def test_data_lines_give_bits_in_time_order():
    data = np.arange(64) % 2
    data[::3] = 1
    lines = lines_from(data, np.zeros(64, dtype=np.int8))
    assert np.array_equal(bitmap.data_stream(lines, measure), data)


def test_edge_lag_pairs_each_crossing_with_its_bits():
    rng = np.random.default_rng(7)
    data = rng.integers(0, 2, 80).astype(np.int8)
    late = data[1:].copy()
    lines = lines_from(data, late)
    edges = bitmap.edge_stream(lines, measure)
    votes = measure.votes(data[: len(edges)], edges[: len(data) - 1])
    assert votes.early == 0 and votes.late == votes.transitions and votes.slips == 0


def test_edge_map_one_period_off_shows_as_slips():
    rng = np.random.default_rng(8)
    data = rng.integers(0, 2, 80).astype(np.int8)
    # crossings two bits away, as a map that misses the retimer's period would pair them
    wrong = data[3:]
    lines = lines_from(data, wrong)
    edges = bitmap.edge_stream(lines, measure)
    assert measure.votes(data[: len(edges)], edges[: len(data) - 1]).slips > 5


def test_maps_cover_every_line_once():
    assert sorted([*bitmap.DATA_LINES, *bitmap.EDGE_LINES]) == list(range(16))
    assert sorted(bitmap.DATA_LINES.values()) == list(range(8))
    assert sorted(bitmap.EDGE_LINES.values()) == list(range(8))


def test_missing_lines_fail():
    with pytest.raises((ValueError, IndexError)):
        bitmap.data_stream(np.zeros((8, 4), dtype=np.int8), measure)
