import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("quad_skew_bench", ROOT / "benches/quad_skew.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

PS = 1e-12
PERIOD = bench.PERIOD
STEP = 0.25 * PS


def offsets(value):
    return {stream: value for stream in bench.STREAMS}


def one_round(offset=10 * PS, spacing="narrow"):
    return bench.schedule([(offsets(offset), spacing)])


def bracket_run():
    return bench.schedule([(offsets(12 * PS), "narrow"), (offsets(-bench.EARLY), "narrow"),
                           (offsets(bench.LATE), "wide")])


STOP = bench.stop_time(bracket_run())
TIME = np.arange(0.0, STOP, STEP)


def square(edges, start=-1.0, amplitude=1.0, time=TIME):
    """A waveform between -amplitude and +amplitude that changes at each of edges, over EDGE, centred on it."""
    knots_time, knots_level, level = [0.0], [start], start
    for edge in sorted(edges):
        knots_time += [edge - bench.EDGE / 2, edge + bench.EDGE / 2]
        knots_level += [level, -level]
        level = -level
    return amplitude * np.interp(time, knots_time, knots_level)


def clock(delay, high=PERIOD / 2, swing=0.6, period=PERIOD, vdd=2.5):
    """Both sides of a clock whose p - n rises at FIRST_RISE + delay + k period and stays high for high."""
    rises = bench.FIRST_RISE + delay + period * np.arange(int(STOP / period) + 1)
    edges = np.sort(np.concatenate([rises, rises + high]))
    edges = edges[edges < STOP - bench.EDGE]
    difference = square(edges, amplitude=swing / 2)
    return vdd - swing / 4 + difference / 2, vdd - swing / 4 - difference / 2


def pins(i_delay=1 * PS, q_delay=None, q_high=PERIOD / 2, swing=0.6, period=PERIOD):
    q_delay = i_delay + PERIOD / 4 if q_delay is None else q_delay
    volts = {}
    volts["cki_p"], volts["cki_n"] = clock(i_delay, swing=swing, period=period)
    volts["ckq_p"], volts["ckq_n"] = clock(q_delay, high=q_high, swing=swing, period=period)
    return volts


def data(tests, delay=2 * PS, swing=0.4):
    difference = square([test.step + delay for test in tests], amplitude=swing / 2)
    return {"inp": 2.34 + difference / 2, "inn": 2.34 - difference / 2}


def outputs(tests, captured, clock_to_q=30 * PS):
    """Quad outputs that hold each test's old bit from the edge a period before it, and then its captured bit."""
    volts = {}
    for stream in bench.STREAMS:
        held = []
        for test, bit in zip(tests, captured):
            if test.stream == stream:
                old = 1 - bench.NEW_BIT[stream]
                held += [(test.edge - PERIOD + clock_to_q, old), (test.edge + clock_to_q, old if not bit else 1 - old)]
        levels = [level for _, level in held]
        changes = [time for (time, level), previous in zip(held[1:], levels) if level != previous]
        difference = square(changes, start=2.0 * levels[0] - 1, amplitude=0.3)
        volts[f"{stream}p"], volts[f"{stream}n"] = 2.2 + difference / 2, 2.2 - difference / 2
    return volts


# schedule and data pattern

def test_bracket_run_schedule_known_answer():
    tests = bracket_run()
    assert [test.stream for test in tests] == ["d0", "e0", "d1", "e1"] * 2 + ["d0", "e1", "d1", "e0"]
    periods = [(test.edge - bench.FIRST_RISE) / PERIOD for test in tests]
    assert periods == pytest.approx([3, 4.25, 5.5, 6.75, 8, 9.25, 10.5, 11.75, 13, 14.75, 16.5, 18.25])
    assert [test.step - test.edge for test in tests] == pytest.approx([12 * PS] * 4 + [-6 * PS] * 4 + [30 * PS] * 4)


@pytest.mark.parametrize("spacing", ["narrow", "wide"])
def test_schedule_puts_every_test_on_its_own_phase_and_back_to_d0(spacing):
    tests = bench.schedule([(offsets(0.0), spacing), (offsets(0.0), spacing)])
    for test in tests:
        phase = ((test.edge - bench.FIRST_RISE) / PERIOD - bench.PHASES[test.stream]) % 1.0
        assert min(phase, 1 - phase) < 1e-9
    assert tests[4].stream == "d0"


def test_schedule_refuses_an_order_off_its_phases(monkeypatch):
    monkeypatch.setitem(bench.SPACINGS, "narrow", (1.25, ("d0", "d1", "e0", "e1")))
    with pytest.raises(RuntimeError):
        one_round()


@pytest.mark.parametrize("late", [0.5 * PS, -0.5 * PS])
def test_spacing_turns_wide_past_the_reach(late):
    steps = offsets(0.0) | {"e1": bench.REACH + late}
    assert bench.spacing_of(steps, 0.0) == ("wide" if late > 0 else "narrow")
    assert bench.spacing_of(dict(reversed(list(steps.items()))), 0.0) == ("wide" if late > 0 else "narrow")


def test_narrow_steps_end_before_the_next_streams_capture_a_period_earlier():
    earliest = -bench.EARLY
    tests = bench.schedule([(offsets(earliest + bench.REACH), "narrow")] * 2)
    for previous, test in zip(tests, tests[1:]):
        assert previous.step + bench.EDGE / 2 < test.edge - PERIOD + earliest


def test_data_knots_cross_at_each_step_and_alternate():
    tests = bracket_run()
    knots = bench.data_knots(tests)
    times = np.array([time for time, _ in knots])
    levels = np.array([level for _, level in knots], dtype=float)
    assert np.all(np.diff(times) > 0)
    wave = np.interp(TIME, times, levels) - 0.5
    rising = TIME[1:][(wave[:-1] < 0) & (wave[1:] >= 0)]
    falling = TIME[1:][(wave[:-1] > 0) & (wave[1:] <= 0)]
    assert rising == pytest.approx([test.step for test in tests if bench.NEW_BIT[test.stream]], abs=STEP)
    assert falling == pytest.approx([test.step for test in tests if not bench.NEW_BIT[test.stream]], abs=STEP)
    assert levels[0] == 0 and levels[-1] == 0


def test_data_knots_refuse_steps_out_of_order_too_close_or_against_the_level():
    tests = one_round()
    moved = [tests[0], tests[1]._replace(step=tests[0].step - PS), *tests[2:]]
    with pytest.raises(ValueError):
        bench.data_knots(moved)
    with pytest.raises(ValueError):
        bench.data_knots([tests[0], tests[1]._replace(step=tests[0].step + bench.EDGE), *tests[2:]])
    with pytest.raises(ValueError):
        bench.data_knots([tests[0]._replace(step=5 * PS), *tests[1:]])
    with pytest.raises(ValueError):
        bench.data_knots(tests[1:])
    with pytest.raises(ValueError):
        bench.data_knots([])


def test_data_source_levels_and_sides():
    text = bench.data_source(one_round(), 2.5)
    assert "rdatap datap_source inp 50" in text and "rdatan datan_source inn 50" in text
    first = [line for line in text.split("\n") if line.startswith("+ ")][0].split()
    assert float(first[1]) == 0.0 and float(first[2]) == pytest.approx(2.5 - 0.16 - 0.1)


# search

def searched(threshold):
    search = bench.Search(0.0)
    for end in (0, 1):
        time = search.start(end)
        search.record(time, int(time < threshold))
    for _ in range(bench.SEARCH_STEPS):
        time = search.middle()
        search.record(time, int(time < threshold))
    return search.point()


@pytest.mark.parametrize("offset", [-5.3 * PS, 0.0, 10.7 * PS, 29.1 * PS])
def test_search_finds_the_capture_instant_within_its_resolution(offset):
    point = searched(offset)
    assert point.before < offset < point.after
    assert point.after - point.before == pytest.approx((bench.EARLY + bench.LATE) / 2 ** bench.SEARCH_STEPS)
    assert point.after - point.before < bench.RESOLUTION


@pytest.mark.parametrize("bits", [[0, 1], [1, 1], [0, 0]])
def test_search_refuses_a_bracket_that_does_not_start_as_one_zero(bits):
    search = bench.Search(0.0)
    search.record(search.start(0), bits[0])
    with pytest.raises(RuntimeError):
        search.record(search.start(1), bits[1])


def test_search_refuses_garbled_bits_and_an_unopened_bracket():
    search = bench.Search(0.0)
    with pytest.raises(ValueError):
        search.record(search.start(0), 2)
    with pytest.raises(RuntimeError):
        bench.Search(0.0).point()


@pytest.mark.parametrize("order", [(0.2, 0.5), (0.5, 0.2)])
def test_widest_bracket_in_both_orders(order):
    points = {stream: bench.measure.Capture(0.0, 0.0, width * PS) for stream, width in zip(("d0", "e0"), order)}
    assert bench.widest_bracket(points) == pytest.approx(0.5 * PS)


def test_search_ends_where_the_output_stays_balanced():
    search = bench.Search(0.0)
    threshold = 12.3 * PS
    for end in (0, 1):
        search.record(search.start(end), int(search.start(end) < threshold))
    for _ in range(3):
        search.record(search.middle(), int(search.middle() < threshold))
    balanced = search.middle()
    search.record(balanced, None)
    assert search.done() and search.middle() == balanced
    assert search.point() == (balanced, balanced, balanced)
    with pytest.raises(RuntimeError):
        search.record(balanced, 1)


def test_search_refuses_an_undecided_bracket_end():
    search = bench.Search(0.0)
    with pytest.raises(RuntimeError):
        search.record(search.start(0), None)


def modelled_runs(monkeypatch, thresholds):
    """search_all on a latch model that takes a step made before its stream's threshold offset."""
    runs, starts = [], []

    def run_tests(folder, tests, name, start=None):
        runs.append(tests)
        starts.append(start)
        bits = [int(test.step - test.edge < thresholds[test.stream]) for test in tests]
        return bits, None, None, {"inp": 2.24, "run": len(runs)}

    monkeypatch.setattr(bench, "run_tests", run_tests)
    found = bench.search_all(None)
    assert starts[0] is None and all(start == {"inp": 2.24, "run": 1} for start in starts[1:])
    return found, runs


@pytest.mark.parametrize("thresholds", [{"d0": 8.1, "e0": 8.7, "d1": 8.2, "e1": 8.6},
                                        {"d0": 8.7, "e0": 8.1, "d1": 8.6, "e1": 8.2},
                                        {"d0": 17.9, "e0": 18.3, "d1": 18.0, "e1": 17.5}])
def test_search_all_finds_each_streams_own_threshold(monkeypatch, thresholds):
    thresholds = {stream: value * PS for stream, value in thresholds.items()}
    (points, last, _, _), runs = modelled_runs(monkeypatch, thresholds)
    assert len(runs) == bench.SEARCH_STEPS
    assert len(runs[0]) == 3 * len(bench.STREAMS) and all(len(tests) == len(bench.STREAMS) for tests in runs[1:])
    assert [test.edge for test in runs[0][:4]] == [test.edge for test in runs[1]]
    for stream, point in points.items():
        assert point.before < thresholds[stream] < point.after
        assert point.after - point.before < bench.RESOLUTION
    assert last == runs[-1]
    assert all(test.edge - tests[0].edge < 4 * 1.25 * PERIOD for tests in runs[1:] for test in tests)


def test_search_all_spaces_streams_wide_where_their_brackets_split(monkeypatch):
    thresholds = {"d0": 11.0 * PS, "e0": 13.0 * PS, "d1": 11.5 * PS, "e1": 12.5 * PS}
    (points, _, _, _), runs = modelled_runs(monkeypatch, thresholds)
    assert [test.stream for test in runs[1]] == ["d0", "e1", "d1", "e0"]
    for stream, point in points.items():
        assert point.before < thresholds[stream] < point.after


def test_search_all_stops_on_a_bracket_that_misses(monkeypatch):
    with pytest.raises(RuntimeError):
        modelled_runs(monkeypatch, offsets(bench.LATE + 2 * PS))


# clocks at the pins

def test_clock_figures_read_a_quarter_period_and_the_rise_times():
    found = bench.clock_figures(TIME, pins(i_delay=1 * PS))
    assert found["iq_spacing"] == pytest.approx(PERIOD / 4, abs=0.05 * PS)
    assert found["ibqb_spacing"] == pytest.approx(PERIOD / 4, abs=0.05 * PS)
    assert found["i_rise"][0] == pytest.approx(bench.FIRST_RISE + 2 * PERIOD + 1 * PS, abs=0.05 * PS)
    assert found["i_fall"][0] == pytest.approx(bench.FIRST_RISE + 1.5 * PERIOD + 1 * PS, abs=0.05 * PS)


def test_clock_figures_tell_rising_from_falling_spacing():
    found = bench.clock_figures(TIME, pins(q_high=PERIOD / 2 + 2 * PS))
    assert found["iq_spacing"] == pytest.approx(31.25 * PS, abs=0.05 * PS)
    assert found["ibqb_spacing"] == pytest.approx(33.25 * PS, abs=0.05 * PS)


@pytest.mark.parametrize("q_delay", [1 * PS - PERIOD / 4, 1 * PS + PERIOD / 2, 1 * PS + PERIOD / 8])
def test_clock_figures_refuse_q_swapped_or_off_a_quarter(q_delay):
    with pytest.raises(RuntimeError):
        bench.clock_figures(TIME, pins(q_delay=q_delay))


@pytest.mark.parametrize("swing", [0.3, 1.2])
def test_clock_figures_refuse_a_wrong_swing(swing):
    with pytest.raises(RuntimeError):
        bench.clock_figures(TIME, pins(swing=swing))


def test_clock_figures_refuse_a_wrong_period_or_duty_cycle():
    with pytest.raises(RuntimeError):
        bench.clock_figures(TIME, pins(period=2 * PERIOD))
    with pytest.raises(RuntimeError):
        bench.clock_figures(TIME, pins(q_high=PERIOD / 2 + 6 * PS))


def test_clock_figures_refuse_missing_or_garbled_waveforms():
    volts = pins()
    with pytest.raises(ValueError):
        bench.clock_figures(TIME, {name: value for name, value in volts.items() if name != "ckq_n"})
    volts["cki_p"] = volts["cki_p"].copy()
    volts["cki_p"][100] = np.nan
    with pytest.raises((ValueError, RuntimeError)):
        bench.clock_figures(TIME, volts)
    flat = pins()
    flat["cki_p"] = flat["cki_n"].copy()
    with pytest.raises((ValueError, RuntimeError)):
        bench.clock_figures(TIME, flat)


# data at the pins and capture instants

def test_data_delays_known_answer():
    tests = bracket_run()
    delays = bench.data_delays(TIME, data(tests, delay=2 * PS), tests)
    assert delays == pytest.approx([2 * PS] * len(tests), abs=0.05 * PS)


def test_data_delays_refuse_a_missing_step_a_late_pin_or_a_wrong_swing():
    tests = one_round()
    volts = data(tests)
    cut = tests[2].step
    short = {name: np.where(TIME > cut, value[np.searchsorted(TIME, cut)], value) for name, value in volts.items()}
    with pytest.raises(RuntimeError):
        bench.data_delays(TIME, short, tests)
    with pytest.raises(RuntimeError):
        bench.data_delays(TIME, data(tests, delay=15 * PS), tests)
    with pytest.raises(RuntimeError):
        bench.data_delays(TIME, data(tests, swing=0.8), tests)
    with pytest.raises(ValueError):
        bench.data_delays(TIME, {"inp": volts["inp"]}, tests)


def test_captured_bits_read_new_and_old_bits():
    tests = bracket_run()
    captured = [1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 0]
    assert bench.captured_bits(TIME, outputs(tests, captured), tests) == captured


def test_captured_bits_refuse_a_stream_already_on_its_new_bit():
    tests = one_round()
    volts = outputs(tests, [1] * 4)
    volts["e1p"], volts["e1n"] = volts["e1n"], volts["e1p"]
    with pytest.raises(RuntimeError):
        bench.captured_bits(TIME, volts, tests)


def test_captured_bits_report_an_undecided_output():
    tests = one_round()
    volts = outputs(tests, [1] * 4)
    instant = np.searchsorted(TIME, tests[1].edge + bench.READ_AFTER)
    volts["e0p"] = volts["e0p"].copy()
    volts["e0p"][instant - 8:instant + 8] = volts["e0n"][instant - 8:instant + 8] + 0.02
    assert bench.captured_bits(TIME, volts, tests) == [1, None, 1, 1]


def test_captured_bits_refuse_a_waveform_that_ends_early():
    tests = one_round()
    volts = outputs(tests, [1] * 4)
    short = TIME < tests[-1].edge
    with pytest.raises(ValueError):
        bench.captured_bits(TIME[short], {name: value[short] for name, value in volts.items()}, tests)


def test_pin_edge_refuses_an_i_rise_far_from_its_source():
    rises = bench.FIRST_RISE + 1 * PS + PERIOD * np.arange(14)
    test = one_round()[1]
    assert bench.pin_edge(test, rises) == pytest.approx(bench.FIRST_RISE + 4 * PERIOD + 1 * PS)
    with pytest.raises(RuntimeError):
        bench.pin_edge(test, rises + 30 * PS)


def capture_points(step_offsets):
    return {stream: bench.measure.Capture(value - 0.05 * PS, value - 0.1 * PS, value)
            for stream, value in step_offsets.items()}


def test_figures_known_answer():
    step_offsets = {"d0": 10.0 * PS, "e0": 12.0 * PS, "d1": 9.0 * PS, "e1": 14.5 * PS}
    tests = one_round()
    volts = pins(i_delay=1 * PS) | data(tests, delay=2 * PS)
    found = bench.figures(capture_points(step_offsets), tests, TIME, volts)
    for stream, phase in bench.PHASES.items():
        expected = step_offsets[stream] - 0.05 * PS + phase * PERIOD + 2 * PS - 1 * PS
        assert found[f"capture_{stream}"] == pytest.approx(expected, abs=0.05 * PS)
    assert found["d0_e0_skew"] == pytest.approx(31.25 * PS + 2.0 * PS, abs=0.05 * PS)
    assert found["d1_e1_skew"] == pytest.approx(31.25 * PS + 5.5 * PS, abs=0.05 * PS)
    assert found["iq_spacing"] == pytest.approx(31.25 * PS, abs=0.05 * PS)
    assert found["capture_bracket"] == pytest.approx(0.1 * PS)


def test_figures_skew_follows_an_early_e0():
    step_offsets = {"d0": 10.0 * PS, "e0": 8.0 * PS, "d1": 10.0 * PS, "e1": 10.0 * PS}
    tests = one_round()
    found = bench.figures(capture_points(step_offsets), tests, TIME, pins(i_delay=1 * PS) | data(tests))
    assert found["d0_e0_skew"] == pytest.approx(29.25 * PS, abs=0.05 * PS)
    assert found["d1_e1_skew"] == pytest.approx(31.25 * PS, abs=0.05 * PS)


def test_figures_read_a_wide_last_round_by_stream():
    step_offsets = {"d0": 10.0 * PS, "e0": 12.0 * PS, "d1": 9.0 * PS, "e1": 14.5 * PS}
    tests = one_round(spacing="wide")
    found = bench.figures(capture_points(step_offsets), tests, TIME, pins(i_delay=1 * PS) | data(tests))
    assert found["d0_e0_skew"] == pytest.approx(33.25 * PS, abs=0.05 * PS)
    assert found["d1_e1_skew"] == pytest.approx(36.75 * PS, abs=0.05 * PS)


def test_figures_refuse_a_coarse_bracket_or_a_round_short_of_a_stream():
    points = capture_points(offsets(10 * PS))
    tests = one_round()
    volts = pins() | data(tests)
    coarse = points | {"e1": bench.measure.Capture(points["e1"].instant, points["e1"].before - 1 * PS,
                                                   points["e1"].after)}
    with pytest.raises(RuntimeError):
        bench.figures(coarse, tests, TIME, volts)
    with pytest.raises(ValueError):
        bench.figures(points, tests[:3] + [tests[0]], TIME, volts)


# operating point

LOG = """Circuit: * search_1
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
avdd                                       2.5
vbias                                 0.887518
inp                                       2.24
inn                                    2.43989
xquad.xqd1.t                       0.000249398
vdatap#branch                     -1.97945e-09

No. of Data Rows : 5512
"""


def test_operating_point_known_answer_and_nodesets():
    point = bench.operating_point(LOG)
    assert point == {"avdd": 2.5, "vbias": 0.887518, "inp": 2.24, "inn": 2.43989, "xquad.xqd1.t": 0.000249398}
    lines = bench.nodesets(point).split("\n")
    assert lines[1] == ".nodeset v(vbias)=0.887518" and len(lines) == 5


@pytest.mark.parametrize("log", [LOG.replace("Initial Transient Solution", "Operating point"),
                                 LOG.replace("0.887518", "0.88x518"), LOG.replace("2.43989", "2.43989 1"),
                                 LOG.split("\n\nNo. of")[0], LOG.replace("inn ", "inx "), LOG + LOG,
                                 LOG.replace("2.24\n", "nan\n")])
def test_operating_point_refuses_a_missing_or_garbled_table(log):
    with pytest.raises(RuntimeError):
        bench.operating_point(log)


@pytest.mark.parametrize("order", [0, 1])
def test_operating_point_offset_weighs_each_node_by_its_allowance_in_both_orders(order):
    first = {"inp": 2.24, "vbias": 0.8875, "xq1.t": 2.0}
    second = {"inp": 2.2425, "vbias": 0.8895, "xq1.t": 2.0029}
    pair = (first, second) if order else (second, first)
    node, offset, allowed = bench.operating_point_offset(*pair)
    assert node == "vbias" and offset == pytest.approx(2e-3) and allowed == pytest.approx(1.8895e-3)
    with pytest.raises(RuntimeError):
        bench.operating_point_offset(first, {"inp": 2.24})


def test_operating_point_offset_allows_a_thermal_node_its_share():
    node, offset, allowed = bench.operating_point_offset({"xq1.t": 2.05326, "inp": 2.24},
                                                         {"xq1.t": 2.05216, "inp": 2.24001})
    assert node == "xq1.t" and offset < allowed


def test_run_tests_refuses_a_run_that_leaves_the_first_operating_point(monkeypatch):
    start = bench.operating_point(LOG)
    monkeypatch.setattr(bench.sim, "run", lambda text, folder, name: LOG.replace("0.887518", "0.889518"))
    with pytest.raises(RuntimeError, match="moved by 2.00 mV at vbias, more than 1.89 mV"):
        bench.run_tests(Path("/nonexistent"), one_round(), "search_1", start)
