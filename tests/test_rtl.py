"""The package reader and the bit map that both Python and the RTL take from the package."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from leytra import bitmap, logic_harness, loop, rtl

ROOT = Path(__file__).resolve().parent.parent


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


def test_move_clamp_is_the_encoder_rate():
    package = rtl.package()

    # the encoder chasing a target always 20 codes ahead: 16 codes in five loads
    quadrant, step, moved = 0, 0, 0
    for _ in range(100):
        code = 16 * quadrant + step
        quadrant, step = loop.encoder_step(quadrant, step, (code + 20) % 64, package.MoveStepCodes)
        moved += (16 * quadrant + step - code + 32) % 64 - 32
    assert moved / 100 == 3.2
    assert package.MoveClamp == int(3.2 * 2 ** package.FractionBits)
    assert np.isclose(package.MoveClamp / 256 / 128 / 32 * 1e6, 781, atol=1)
    assert package.IntegratorClamp == package.MoveClamp - package.Kp


def test_hold_mean_sums_fit_their_registers():
    package = rtl.package()
    words = package.AverageWindowWords
    assert words * package.AverageWindows == 1 << package.AverageShift
    assert words * package.IntegratorClamp < 1 << (package.AverageWindowSumBits - 1)
    assert words * package.AverageWindows * package.IntegratorClamp < 1 << (package.AverageSumBits - 1)
    assert package.IntegratorClamp < 1 << (package.AverageSumBits - package.AverageShift - 1)


# word clock and the last 1:2 on Icarus

DATA_POSITION = {0: 0, 1: 2, 2: 4, 3: 6, 8: 1, 9: 3, 10: 5, 11: 7}
WORD_CLOCK_TB = ROOT / "tests/cases/word_clock_tb.sv"


def rtl_sources(folder=ROOT / "rtl"):
    package = folder / "leytra_pkg.sv"
    return [package, *sorted(path for path in folder.glob("*.sv") if path != package)]


def run_word_clock_tb(folder, sources):
    """Word clock rises, clk_half_i falls (ns) and data words that the testbench printed."""
    image = folder / "word_clock.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "word_clock_tb",
                               *map(str, sources), str(WORD_CLOCK_TB)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr[-2000:]
    rises, falls, words = [], [], {}
    for line in ran.stdout.splitlines():
        fields = line.split()
        if fields[0] == "word_clk_rise":
            rises.append(float(fields[1]))
        elif fields[0] == "clk_half_fall":
            falls.append(float(fields[1]))
        elif fields[0] == "data":
            words[int(fields[1])] = int(fields[2], 16)
        elif "$finish called" not in line:
            raise AssertionError(f"unexpected line from the testbench: {line}")
    return rises, falls, words


def one_hot_words(count):
    """Data words for word m carrying tree output m % 128 in half m // 128 (none after 256), two bits late."""
    placed = []
    for word in range(count):
        line, cycle = divmod(word % 128, 8)
        on = word < 256 and line in DATA_POSITION
        placed.append(64 * (word // 128) + 8 * cycle + DATA_POSITION[line] + 2 if on else None)
    expected = [0]
    for word in range(1, count):
        value = 0
        for source in (word - 1, word - 2):
            bit = placed[source] if source >= 0 else None
            if bit is not None and (bit < 128) == (source == word - 1):
                value |= 1 << (bit % 128)
        expected.append(value)
    return expected


def test_word_clock_is_half_rate_on_the_falling_edge_and_keeps_the_bit_order(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for the word clock test"
    rises, falls, words = run_word_clock_tb(tmp_path, rtl_sources())
    assert len(rises) == 261 and sorted(words) == list(range(260))
    assert set(np.diff(falls)) == {4.0} and set(np.diff(rises)) == {8.0}
    assert set(rises) <= set(falls)
    assert [words[index] for index in range(260)] == one_hot_words(260)

    # the same count over a known case: output 8 is line 1 in cycle 0, bit 2, and reaches data bit 4
    assert one_hot_words(10)[9] == 1 << 4


def test_word_clock_check_catches_a_divider_on_the_rising_edge(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    for source in rtl_sources():
        (copy / source.name).write_text(source.read_text())
    top = copy / "leytra_logic.sv"
    text = top.read_text()
    assert "always_ff @(negedge clk_half_i" in text
    top.write_text(text.replace("always_ff @(negedge clk_half_i", "always_ff @(posedge clk_half_i", 1))
    rises, falls, words = run_word_clock_tb(tmp_path, rtl_sources(copy))
    assert set(np.diff(rises)) == {8.0} and not set(rises) & set(falls)
    assert [words[index] for index in range(260)] != one_hot_words(260)
