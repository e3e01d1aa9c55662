import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
specification = importlib.util.spec_from_file_location("tree_bench", ROOT / "benches/tree.py")
tree = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tree)

NS = 1e-9


# bit map

def test_bit_map_places_lines_side_by_side_and_slots_sixteen_apart():
    positions = tree.bit_map()
    assert positions[0] == 0
    assert positions[1] == 16
    assert positions[8] == 1
    assert positions[8 * 15 + 7] == 127
    assert sorted(positions) == list(range(128))


def test_line_bits_follow_the_sent_stream():
    sent = np.arange(127) % 2
    bits = tree.line_bits(np.arange(127), 9)
    assert bits[3, 2] == 35
    assert bits[0, 8] == 128 % 127
    assert tree.line_bits(sent, 2).shape == (16, 2)


def test_assembled_words_of_a_perfect_tree_align_without_errors():
    sent = np.array(tree.prbs.prbs7(127), dtype=np.int8)
    lines = tree.line_bits(sent, 3 * 8 + 5)
    words = np.array([[lines[output // 8, 5 + 8 * word + output % 8] for word in range(2)] for output in range(128)])
    lag, errors, bits = tree.measure.align(tree.measure.assemble(words, tree.bit_map()), sent)
    assert (errors, bits) == (0, 256)
    assert lag == 5 * 16

    # two outputs swapped inside a line must show
    words[[0, 1]] = words[[1, 0]]
    assert tree.measure.align(tree.measure.assemble(words, tree.bit_map()), sent)[1] > 0


# sampling and timing

def test_sample_reads_each_row_at_the_instants():
    time = np.array([0, 1, 2, 3]) * NS
    volts = np.array([[0, 0, 1.2, 1.2], [1.2, 1.2, 0, 0]])
    bits = tree.sample(time, volts, np.array([0.5, 2.5]) * NS, 0.6)
    assert bits.tolist() == [[0, 1], [1, 0]]


@pytest.mark.parametrize("order", [1, -1])
def test_change_delays_give_the_earliest_and_latest_over_all_rows(order):
    time = np.linspace(0, 8, 801) * NS
    early = np.where(time > 1.0 * NS, 1.2, 0.0)
    late = np.where(time > 5.5 * NS, 1.2, 0.0)
    rows = np.array([early, late][::order])
    earliest, latest = tree.change_delays(time, rows, np.array([0.0, 4.0]) * NS, 0.6)
    assert earliest == pytest.approx(1.0 * NS, abs=0.02 * NS)
    assert latest == pytest.approx(1.5 * NS, abs=0.02 * NS)


def test_change_delays_fail_without_changes():
    time = np.linspace(0, 8, 81) * NS
    with pytest.raises(ValueError):
        tree.change_delays(time, np.zeros((2, time.size)), np.array([0.0]), 0.6)


def test_duty_cycle_of_a_forty_percent_clock():
    time = np.linspace(0, 10, 10001) * NS
    clock = np.where((time % (2 * NS)) < 0.8 * NS, 1.2, 0.0)
    assert tree.duty_cycle(time, clock, 0.6, 0.5 * NS) == pytest.approx(0.4, abs=0.005)
    assert tree.duty_cycle(time, 1.2 - clock, 0.6, 0.5 * NS) == pytest.approx(0.6, abs=0.005)


def test_duty_cycle_fails_on_a_stuck_clock():
    time = np.linspace(0, 10, 101) * NS
    with pytest.raises(ValueError):
        tree.duty_cycle(time, np.full(time.size, 1.2), 0.6, 0.0)


# deck output

def test_read_table_returns_named_columns():
    time, waves = tree.read_table(CASES / "tree_table.txt", ["v(ck250)", "v(ck2g)"])
    assert time.size == 12
    assert waves.shape == (2, 12)
    assert waves[0, 4] == pytest.approx(1.2)


@pytest.mark.parametrize("name", ["tree_table_wrong_names.txt", "tree_table_short.txt", "no_such_table.txt"])
def test_read_table_rejects_a_wrong_short_or_missing_file(name):
    with pytest.raises(RuntimeError):
        tree.read_table(CASES / name, ["v(ck250)", "v(ck2g)"])


def test_measured_takes_the_value_and_fails_on_a_missing_measure():
    log = "conv_dvdd_a          =  2.500000e-03 from=  4.5e-09 to=  1.3e-08\n"
    assert tree.measured(log, "conv_dvdd_a") == pytest.approx(2.5e-3)
    with pytest.raises(RuntimeError):
        tree.measured(log, "tree_dvdd_a")
