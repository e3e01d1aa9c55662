import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
specification = importlib.util.spec_from_file_location("demux_bench", ROOT / "benches/demux.py")
demux = importlib.util.module_from_spec(specification)
specification.loader.exec_module(demux)

PS = 1e-12


# timing windows

def test_windows_take_the_nearest_crossings():
    data = np.array([0, 100, 200, 300]) * PS
    captures = np.array([70, 160, 270]) * PS
    setup, hold = demux.windows(data, captures)
    assert setup == pytest.approx(60 * PS)
    assert hold == pytest.approx(30 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_windows_find_the_worst_capture_wherever_it_is(order):
    data = np.array([0, 100, 200, 300, 400]) * PS
    captures = (np.array([50, 150, 250, 350])[::order] + np.array([0, 0, 0, 35])) * PS
    setup, hold = demux.windows(data, np.sort(captures))
    assert hold == pytest.approx(15 * PS)
    assert setup == pytest.approx(50 * PS)


def test_windows_reject_missing_crossings():
    with pytest.raises(ValueError):
        demux.windows([], [50 * PS])
    with pytest.raises(ValueError):
        demux.windows([np.nan, 100 * PS], [50 * PS])
    with pytest.raises(ValueError):
        demux.windows([100 * PS], [50 * PS])


# bits

def test_stream_knots_place_each_edge():
    times, levels = demux.stream_knots([0, 1, 1, 0], 100 * PS)
    edge = demux.EDGE
    assert np.allclose(times, [0, 100 * PS - edge / 2, 100 * PS + edge / 2, 350 * PS - edge / 2, 350 * PS + edge / 2])
    assert list(levels) == [0, 0, 1, 1, 0]


def test_prbs7_has_its_period_and_weight():
    bits = demux.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert any(not np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127))


def test_sample_lines_reads_signs():
    time = np.arange(0, 1000) * PS
    lines = [np.sin(2 * np.pi * time / (400 * PS)), -np.sin(2 * np.pi * time / (400 * PS))]
    bits = demux.sample_lines(time, lines, np.array([100, 300]) * PS)
    assert bits.tolist() == [[1, 0], [0, 1]]
    with pytest.raises(ValueError):
        demux.sample_lines(time, lines, np.array([1200]) * PS)


def test_best_lag_finds_the_shift_and_counts_errors():
    sent = demux.prbs7(127)
    assert demux.best_lag(sent[9:49], sent, range(20)) == (9, 0)
    received = sent[9:49].copy()
    received[[3, 30]] ^= 1
    assert demux.best_lag(received, sent, range(20)) == (9, 2)
    assert demux.best_lag(1 - sent[9:49], sent, range(20))[1] > 10


def test_best_lag_rejects_ties_and_bad_input():
    with pytest.raises(ValueError):
        demux.best_lag(np.zeros(10), np.zeros(40), range(5))
    with pytest.raises(ValueError):
        demux.best_lag(np.zeros(10), np.zeros(12), range(5))
    with pytest.raises(ValueError):
        demux.best_lag([0, 2, 1], demux.prbs7(40), range(5))


# divider edges

def divider_edges(c2_on_rise=False, late=0.0):
    period = demux.PERIOD
    clock = 100 * PS + period * np.arange(24)
    c4 = clock[::1] + 23 * PS + late
    c4_fall, c4_rise = c4[0::2], c4[1::2]
    c2 = (c4_rise if c2_on_rise else c4_fall) + 40 * PS
    return clock, c4_rise, c4_fall, c2


def test_division_of_a_good_divider():
    result = demux.division(*divider_edges())
    assert result["divides"] == 1
    assert result["c4_delay_ps"] == pytest.approx((23, 23))
    assert result["c2_delay_ps"] == pytest.approx((40, 40))
    assert result["c4_period_ps"] == pytest.approx((250, 250))


def test_division_fails_on_the_wrong_edge():
    assert demux.division(*divider_edges(c2_on_rise=True))["divides"] == 0
    assert demux.division(*divider_edges(late=62.5 * PS))["divides"] == 0
    clock, c4_rise, c4_fall, c2 = divider_edges()
    assert demux.division(clock, c4_rise, c4_fall, c2[::2])["divides"] == 0
    with pytest.raises(ValueError):
        demux.division(clock, c4_rise[:2], c4_fall, c2)


# simulator output

def test_read_table_checks_names_and_shape(tmp_path):
    path = tmp_path / "table.txt"
    rows = "\n".join(f"{k * 1e-12:.3e} {k:.1f} {-k:.1f}" for k in range(20))
    path.write_text("time a b\n" + rows + "\n")
    time, waves = demux.read_table(path, ["a", "b"])
    assert waves["b"][5] == -5.0 and time[5] == pytest.approx(5e-12)
    with pytest.raises(RuntimeError):
        demux.read_table(path, ["b", "a"])
    with pytest.raises(RuntimeError):
        demux.read_table(tmp_path / "missing.txt", ["a", "b"])
    path.write_text("time a b\n1 2\n")
    with pytest.raises((RuntimeError, ValueError)):
        demux.read_table(path, ["a", "b"])


def test_figures_need_each_name_once():
    log = "supply_ma = 1.250000e+01\nvce0 = 4.5e-01\n"
    assert demux.figures(log, ["supply_ma", "vce0"]) == {"supply_ma": 12.5, "vce0": 0.45}
    with pytest.raises(RuntimeError):
        demux.figures(log, ["vbc0"])
    with pytest.raises(RuntimeError):
        demux.figures(log + "supply_ma = 3\n", ["supply_ma"])


# headroom

def test_transistors_follow_the_hierarchy():
    cells = demux.subcircuits([(CASES / "demux_hierarchy.spice").read_text()])
    devices = demux.transistors(cells, "top", "xt", ["in1", "in2", "out", "avdd", "avss", "vbias"])
    assert devices == [("xt.x1.xq1", "xt.mid", "in1", "xt.x1.tail"), ("xt.x1.xq5", "xt.x1.tail", "vbias", "avss"),
                       ("xt.x2.xq1", "out", "xt.mid", "xt.x2.tail"), ("xt.x2.xq5", "xt.x2.tail", "vbias", "avss")]


@pytest.mark.parametrize("worst", [0, 1])
def test_headroom_picks_the_worst_device(worst):
    devices = [("x.a.xq5", "c", "b", "e"), ("x.b.xq5", "c", "b", "e"), ("x.c.xq1", "c", "b", "e")]
    vce = [0.6, 0.6, 0.3]
    vce[worst] = 0.45
    vbc = [0.1, 0.1, 0.2]
    vbc[worst] = 0.33
    log = "".join(f"vce{index} = {vce[index]}\nvcemax{index} = {1.0 + index / 10}\nvbc{index} = {vbc[index]}\n"
                  for index in range(3))
    result = demux.headroom(log, devices)
    assert result["vce_tail_min"] == (0.45, devices[worst][0])
    assert result["vce_min"] == (0.3, "x.c.xq1")
    assert result["vce_max"] == (pytest.approx(1.2), "x.c.xq1")
    assert result["vbc_max"] == (0.33, devices[worst][0])
    with pytest.raises(RuntimeError):
        demux.headroom(log.replace("vbc2", "vbcx"), devices)


# bench clock

def pwl_waves(lines, vdd=2.5):
    """{side: (times, volts)} of the PWL sources in a bench's clock lines."""
    import re

    waves = {}
    for line in lines:
        if not line.startswith("v"):
            continue
        words = re.search(r"pwl\((.*)\)", line)[1].split()
        times = np.array([float(word) for word in words[0::2]])
        volts = np.array([eval(word.strip("{}"), {"vdd": vdd}) for word in words[1::2]])
        waves[line.split()[0][-1]] = (times, volts)
    return waves


def test_clock_starts_at_mid_level_and_rises_on_time():
    first_rise, stop = 100 * PS, 1200 * PS
    waves = pwl_waves(demux.clock_source("ck", first_rise, stop).split("\n"))
    time = np.arange(0, stop, 0.5 * PS)
    difference = np.interp(time, *waves["p"]) - np.interp(time, *waves["n"])
    assert difference[0] == pytest.approx(0.0)
    rises = time[1:][(difference[:-1] < 0) & (difference[1:] >= 0)]
    assert rises[:8] == pytest.approx(first_rise + demux.PERIOD * np.arange(8), abs=1 * PS)
    assert np.ptp(difference[time > first_rise]) == pytest.approx(2 * demux.SWING)


def test_clock_lines_move_a_start_before_zero_by_whole_periods():
    period = 500 * PS
    waves = pwl_waves(demux.clock_lines("ck", -210 * PS, period, 1200 * PS, "ck{side}"))
    times, _ = waves["p"]
    assert np.all(np.diff(times) >= 0)
    time = np.arange(0, 1200 * PS, 0.5 * PS)
    difference = np.interp(time, *waves["p"]) - np.interp(time, *waves["n"])
    rises = time[1:][(difference[:-1] < 0) & (difference[1:] >= 0)]
    assert rises[0] == pytest.approx(300 * PS, abs=1 * PS)
    assert rises[1] - rises[0] == pytest.approx(period, abs=1 * PS)
