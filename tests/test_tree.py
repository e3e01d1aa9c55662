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


def clock_wave(period, high=1.2, low=0.0, stop=20 * NS):
    time = np.linspace(0, stop, 20001)
    return time, np.where((time % period) < period / 2, low, high)


def test_check_clock_passes_a_250_mhz_rail_to_rail_clock():
    time, clock = clock_wave(4 * NS)
    tree.check_clock(time, clock, 4 * NS, 1.2, 0.5 * NS, "ck250")


@pytest.mark.parametrize("period, expected", [(8 * NS, 4 * NS), (2 * NS, 4 * NS), (4 * NS, 2 * NS)])
def test_check_clock_fails_on_a_period_off_by_two(period, expected):
    time, clock = clock_wave(period)
    with pytest.raises(ValueError, match="periods"):
        tree.check_clock(time, clock, expected, 1.2, 0.5 * NS, "ck250")


def test_check_clock_fails_on_a_missing_pulse():
    time, clock = clock_wave(4 * NS)
    clock = np.where((time > 9 * NS) & (time < 12 * NS), 0.0, clock)
    with pytest.raises(ValueError, match="periods"):
        tree.check_clock(time, clock, 4 * NS, 1.2, 0.5 * NS, "ck250")


@pytest.mark.parametrize("high, low", [(0.9, 0.0), (1.2, 0.3), (0.6, 0.6)])
def test_check_clock_fails_on_a_short_swing(high, low):
    time, clock = clock_wave(4 * NS, high=high, low=low)
    with pytest.raises(ValueError, match="rail to rail"):
        tree.check_clock(time, clock, 4 * NS, 1.2, 0.5 * NS, "ck250")


def test_check_clock_fails_with_one_rise_after_the_start():
    time, clock = clock_wave(4 * NS)
    with pytest.raises(ValueError, match="fewer than two"):
        tree.check_clock(time, clock, 4 * NS, 1.2, 15 * NS, "ck250")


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


# converter delays and duty cycle

PS = 1e-12


def square(time, edges, first_high, high=1.2, low=0.0, edge=20 * PS):
    """A waveform that toggles at the given crossing instants, with linear edges."""
    volts = np.full(time.size, high if first_high else low)
    level = first_high
    for instant in edges:
        level = not level
        start, stop = (low, high) if level else (high, low)
        ramp = np.clip((time - instant) / edge + 0.5, 0, 1)
        volts = np.where(time >= instant - edge / 2, start + (stop - start) * ramp, volts)
    return volts


def clock_case(rise_delay, fall_delay, invert=False, drop=None):
    time = np.arange(0, 6000) * PS
    inputs = np.arange(200, 5800, 250) * PS
    differential = square(time, inputs, False, high=0.3, low=-0.3)
    outputs = [instant + (rise_delay if index % 2 == 0 else fall_delay) for index, instant in enumerate(inputs)]
    if drop is not None:
        outputs = outputs[:drop] + outputs[drop + 2:]
    outputs = [instant for instant in outputs if instant < time[-1] - 30 * PS]
    return time, differential, square(time, outputs, invert)


def test_edge_delays_of_a_clock_give_rise_and_fall_apart():
    time, differential, output = clock_case(80 * PS, 110 * PS)
    rises, falls = tree.edge_delays(time, differential, output, 0.6, 1000 * PS)
    assert rises == pytest.approx(80 * PS, abs=1 * PS)
    assert falls == pytest.approx(110 * PS, abs=1 * PS)


def test_edge_delays_pair_in_order_beyond_half_a_period():
    time, differential, output = clock_case(300 * PS, 320 * PS)
    rises, falls = tree.edge_delays(time, differential, output, 0.6, 1000 * PS)
    assert rises == pytest.approx(300 * PS, abs=1 * PS)
    assert falls == pytest.approx(320 * PS, abs=1 * PS)


def test_edge_delays_fail_on_an_inverted_output():
    time, differential, output = clock_case(80 * PS, 80 * PS, invert=True)
    with pytest.raises(ValueError):
        tree.edge_delays(time, differential, output, 0.6, 1000 * PS)


def test_edge_delays_fail_on_a_lost_pulse():
    time, differential, output = clock_case(80 * PS, 80 * PS, drop=9)
    with pytest.raises(ValueError):
        tree.edge_delays(time, differential, output, 0.6, 1000 * PS)


def test_edge_delays_fail_on_an_output_stuck_near_mid_rail():
    time, differential, output = clock_case(80 * PS, 80 * PS)
    with pytest.raises(ValueError):
        tree.edge_delays(time, differential, 0.5 + 0.1 * output, 0.6, 1000 * PS)


def test_edge_delays_fail_on_an_input_that_never_crosses():
    time, _, output = clock_case(80 * PS, 80 * PS)
    with pytest.raises(ValueError):
        tree.edge_delays(time, np.full(time.size, 0.2), output, 0.6, 1000 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_duty_takes_the_worst_both_ways(order):
    rises = np.array([100, 110])[::order] * PS
    falls = np.array([120, 125])[::order] * PS
    lowest, highest = tree.pulse_duty(rises, falls, 500 * PS)
    assert lowest == pytest.approx(0.52)
    assert highest == pytest.approx(0.55)


def test_pulse_duty_of_a_slow_rise_is_below_half():
    lowest, highest = tree.pulse_duty([150 * PS], [100 * PS], 500 * PS)
    assert (lowest, highest) == (pytest.approx(0.4), pytest.approx(0.4))


def test_pulse_duty_needs_both_edges():
    with pytest.raises(ValueError):
        tree.pulse_duty([], [100 * PS], 500 * PS)


# first stage against the 1 GHz clock

@pytest.mark.parametrize("order", [1, -1])
def test_window_margins_find_the_nearest_changes_on_either_side(order):
    time = np.arange(0, 4000) * PS
    early = square(time, [500 * PS, 1500 * PS, 2500 * PS, 3500 * PS], False)
    late = square(time, [560 * PS, 1560 * PS, 2560 * PS, 3560 * PS], False)
    clock = square(time, [1300 * PS, 2300 * PS, 3300 * PS], False)
    setup, hold = tree.window_margins(time, np.array([early, late][::order]), clock, 0.6, 1000 * PS)
    assert setup == pytest.approx(740 * PS, abs=1 * PS)
    assert hold == pytest.approx(200 * PS, abs=1 * PS)


@pytest.mark.parametrize("edge, setup, hold", [("rise", 240, 760), ("fall", 740, 260), ("both", 240, 260)])
def test_window_margins_take_the_chosen_clock_edge(edge, setup, hold):
    time = np.arange(0, 5000) * PS
    line = square(time, [1000 * PS, 2000 * PS, 3000 * PS, 4000 * PS], False)
    clock = square(time, [1240 * PS, 1740 * PS, 2240 * PS, 2740 * PS, 3240 * PS, 3740 * PS], False)
    measured = tree.window_margins(time, line, clock, 0.6, 1100 * PS, edge)
    assert measured == (pytest.approx(setup * PS, abs=1 * PS), pytest.approx(hold * PS, abs=1 * PS))


def test_window_margins_fail_without_line_changes():
    time = np.arange(0, 4000) * PS
    clock = square(time, [1300 * PS, 2300 * PS, 3300 * PS], False)
    with pytest.raises(ValueError):
        tree.window_margins(time, np.zeros((2, time.size)), clock, 0.6, 1000 * PS)


# converter saturation check

def operating_log(values):
    return "\n".join(f"{name} = {value:.6e}" for name, value in values.items())


def operating_values(worst_state="low", worst_device="m9", worst=0.01):
    values = {}
    for state in tree.STATES:
        for device, model in tree.SATURATED:
            sign = -1 if "pmos" in model else 1
            values[tree.operating_name(state, device, model, "vds")] = sign * 0.40
            vdss = 0.40 - (worst if (state, device) == (worst_state, worst_device) else 0.1)
            values[tree.operating_name(state, device, model, "vdss")] = sign * vdss
    return values


@pytest.mark.parametrize("state, device", [("high", "m1"), ("low", "m15")])
def test_saturation_margin_finds_the_worst_device_of_either_state(state, device):
    values = operating_values(state, device, -0.02)
    names = [name.lower() for name in values]
    margin, where = tree.saturation_margin(tree.printed_values(operating_log(values), names))
    assert margin == pytest.approx(-0.02)
    assert where == f"{device} with the input {state}"


def test_printed_values_fail_on_a_missing_or_garbled_value():
    values = operating_values()
    names = [name.lower() for name in values]
    log = operating_log(values)
    first = log.split("\n")[0]
    with pytest.raises(RuntimeError):
        tree.printed_values(log.replace(first + "\n", ""), names)
    with pytest.raises(ValueError):
        tree.printed_values(log.replace(first, first.split("=")[0] + "= nan(ind)x"), names)


def test_operating_deck_prints_every_checked_quantity():
    text = tree.operating_deck()
    for state in tree.STATES:
        for device, model in tree.SATURATED:
            assert f"print {tree.operating_name(state, device, model, 'vdss')}" in text


def test_saved_names_hold_both_converter_ends_of_every_line():
    names = tree.saved_names()
    assert len(names) == len(set(names))
    for line in range(16):
        assert {f"v(d{line}p)", f"v(d{line}n)", f"v(in{line})", f"v(xtree.f{line})"} <= set(names)


def test_saturation_list_holds_every_current_carrying_comparator_device():
    groups, group, previous = {}, None, ""
    for line in (ROOT / "cells/cml_to_cmos.dev").read_text().split("\n"):
        if line.startswith("# ") and not previous.strip():
            group = line[2:].strip()
        elif line[:1] == "M":
            name, model = line.split()[:2]
            groups.setdefault(group, []).append((name.lower(), model))
        previous = line
    carrying = set(groups["reference from vbias"] + groups["comparator"])
    assert set(tree.SATURATED) == carrying
    assert not set(tree.SATURATED) & set(groups["transimpedance stage"] + groups["output"])
