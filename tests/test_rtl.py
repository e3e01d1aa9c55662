"""The package reader and the bit map that both Python and the RTL take from the package."""

import numpy as np
import pytest

from leytra import bitmap, logic_harness, rtl


def write_package(tmp_path, body):
    path = tmp_path / "pkg.sv"
    path.write_text(f"package p;\n{body}\nendpackage : p\n")
    return path


def test_reader_takes_sized_literals_and_sums(tmp_path):
    path = write_package(tmp_path, "  localparam int unsigned A = 3;  // three\n"
                                   "  localparam logic [15:0] B = 16'hf0f0;\n"
                                   "  localparam int unsigned C =\n      A + 2 * A - 1;\n"
                                   "  typedef enum logic [1:0] {X, Y} kind_e;")
    values = rtl.read_package(path)
    assert values == {"A": 3, "B": 0xF0F0, "C": 8}


def test_reader_fails_on_an_unparsed_statement(tmp_path):
    path = write_package(tmp_path, "  localparam int unsigned A = 3;\n  parameter int B = 4;")
    with pytest.raises(rtl.PackageError):
        rtl.read_package(path)


def test_reader_fails_on_an_unknown_name(tmp_path):
    path = write_package(tmp_path, "  localparam int unsigned A = B + 1;")
    with pytest.raises(rtl.PackageError):
        rtl.read_package(path)


def test_missing_parameter_and_file_fail(tmp_path):
    with pytest.raises(rtl.PackageError):
        rtl.package().NoSuchParameter
    with pytest.raises(rtl.PackageError):
        rtl.read_package(tmp_path / "absent.sv")


def test_package_map_is_the_deserializer_map():
    # D0 and D1 slots on lines 0-3 and 8-11, E0 and E1 on 4-7 and 12-15, the edges two bits late
    assert bitmap.DATA_LINES == {0: 0, 1: 2, 2: 4, 3: 6, 8: 1, 9: 3, 10: 5, 11: 7}
    assert bitmap.EDGE_LINES == {4: 0, 5: 2, 6: 4, 7: 6, 12: 1, 13: 3, 14: 5, 15: 7}
    assert bitmap.EDGE_LAG_BITS == 2


def test_bench_tree_map_agrees_with_bitmap():
    edge, place = logic_harness.output_map(rtl.package())
    for output in range(128):
        line, slot = divmod(output, 8)
        lines = bitmap.EDGE_LINES if edge[output] else bitmap.DATA_LINES
        assert line in lines
        assert place[output] == slot * 8 + lines[line]
    assert sorted(place[edge]) == list(range(64)) and sorted(place[~edge]) == list(range(64))


def test_latency_list_adds_up_within_five_words():
    package = rtl.package()
    parts = [package.LatencyWordSpan, package.LatencyTreeAndDemux, package.LatencyVotes, package.LatencyFilter,
             package.LatencyEncoderAndSlice]
    assert sum(parts) == package.LatencyWords <= package.LatencyWordsMax == 5
    assert np.isclose(package.IntegratorClamp / 256 / 128 / 32 * 1e6, 850, atol=1)
