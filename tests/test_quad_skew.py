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
STOP = bench.stop_time()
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


def data(steps, delay=2 * PS, swing=0.4):
    crossings = [steps[stream] + delay for stream in bench.STREAMS]
    difference = square(crossings, amplitude=swing / 2)
    return {"inp": 2.34 + difference / 2, "inn": 2.34 - difference / 2}


def outputs(captured, clock_to_q=30 * PS):
    """Quad outputs that hold the old bit until their step period's edge and then the bit given in captured."""
    volts = {}
    for stream in bench.STREAMS:
        old = 1 - bench.NEW_BIT[stream]
        held = old if not captured[stream] else 1 - old
        change = bench.source_edge(stream) + clock_to_q
        edges = [change] if held != old else []
        difference = square(edges, start=2.0 * old - 1, amplitude=0.3)
        volts[f"{stream}p"], volts[f"{stream}n"] = 2.2 + difference / 2, 2.2 - difference / 2
    return volts


def centred_steps(offset=10 * PS):
    return {stream: bench.source_edge(stream) + offset for stream in bench.STREAMS}


# data pattern

def test_data_knots_cross_at_each_step_and_alternate():
    steps = centred_steps()
    knots = bench.data_knots(steps)
    times = np.array([time for time, _ in knots])
    levels = np.array([level for _, level in knots], dtype=float)
    assert np.all(np.diff(times) > 0)
    wave = np.interp(TIME, times, levels) - 0.5
    rising = TIME[1:][(wave[:-1] < 0) & (wave[1:] >= 0)]
    falling = TIME[1:][(wave[:-1] > 0) & (wave[1:] <= 0)]
    assert rising == pytest.approx([steps["d0"], steps["d1"]], abs=STEP)
    assert falling == pytest.approx([steps["e0"], steps["e1"]], abs=STEP)
    assert levels[0] == 0 and levels[-1] == 0


def test_data_knots_refuse_steps_out_of_order_or_too_close():
    steps = centred_steps()
    with pytest.raises(ValueError):
        bench.data_knots(steps | {"e0": steps["d0"] - PS})
    with pytest.raises(ValueError):
        bench.data_knots(steps | {"e0": steps["d0"] + bench.EDGE})
    with pytest.raises(ValueError):
        bench.data_knots(steps | {"d0": 5 * PS})


def test_data_source_levels_and_sides():
    text = bench.data_source(centred_steps(), 2.5)
    assert "rdatap datap_source inp 50" in text and "rdatan datan_source inn 50" in text
    first = [line for line in text.split("\n") if line.startswith("+ ")][0].split()
    assert float(first[1]) == 0.0 and float(first[2]) == pytest.approx(2.5 - 0.16 - 0.1)


def test_every_step_window_sits_in_its_own_clock_period():
    windows = sorted((bench.source_edge(s) - bench.EARLY, bench.source_edge(s) + bench.LATE) for s in bench.STREAMS)
    for (_, late), (early, _) in zip(windows, windows[1:]):
        assert early - late > 2 * bench.EDGE
    assert bench.source_edge("e0") - bench.source_edge("d0") == pytest.approx(2.25 * PERIOD)
    assert bench.source_edge("e1") - bench.source_edge("d1") == pytest.approx(2.25 * PERIOD)


# search

def searched(threshold):
    search = bench.Search(bench.source_edge("d0"))
    for end in (0, 1):
        time = search.start(end)
        search.record(time, int(time < threshold))
    for _ in range(bench.SEARCH_STEPS):
        time = search.middle()
        search.record(time, int(time < threshold))
    return search.point()


@pytest.mark.parametrize("offset", [-13.7 * PS, 0.0, 10.7 * PS, 61.1 * PS])
def test_search_finds_the_capture_instant_within_its_resolution(offset):
    point = searched(bench.source_edge("d0") + offset)
    assert point.before < bench.source_edge("d0") + offset < point.after
    assert point.after - point.before == pytest.approx((bench.EARLY + bench.LATE) / 2 ** bench.SEARCH_STEPS)
    assert point.after - point.before < bench.RESOLUTION


@pytest.mark.parametrize("bits", [[0, 1], [1, 1], [0, 0]])
def test_search_refuses_a_bracket_that_does_not_start_as_one_zero(bits):
    search = bench.Search(bench.source_edge("e0"))
    search.record(search.start(0), bits[0])
    with pytest.raises(RuntimeError):
        search.record(search.start(1), bits[1])


def test_search_refuses_garbled_bits_and_an_unopened_bracket():
    search = bench.Search(bench.source_edge("e0"))
    with pytest.raises(ValueError):
        search.record(search.start(0), 2)
    with pytest.raises(RuntimeError):
        bench.Search(bench.source_edge("e0")).point()


@pytest.mark.parametrize("order", [(0.2, 0.5), (0.5, 0.2)])
def test_widest_bracket_in_both_orders(order):
    points = {stream: bench.measure.Capture(0.0, 0.0, width * PS) for stream, width in zip(("d0", "e0"), order)}
    assert bench.widest_bracket(points) == pytest.approx(0.5 * PS)


# clocks at the pins

def test_clock_figures_read_a_quarter_period_and_the_rise_times():
    found = bench.clock_figures(TIME, pins(i_delay=1 * PS))
    assert found["iq_spacing"] == pytest.approx(PERIOD / 4, abs=0.05 * PS)
    assert found["ibqb_spacing"] == pytest.approx(PERIOD / 4, abs=0.05 * PS)
    assert found["i_rise"][0] == pytest.approx(bench.FIRST_RISE + 3 * PERIOD + 1 * PS, abs=0.05 * PS)
    assert found["i_fall"][0] - found["i_rise"][0] == pytest.approx(PERIOD / 2, abs=0.05 * PS)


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
    steps = centred_steps()
    delays = bench.data_delays(TIME, data(steps, delay=2 * PS), steps)
    assert [delays[stream] for stream in bench.STREAMS] == pytest.approx([2 * PS] * 4, abs=0.05 * PS)


def test_data_delays_refuse_a_missing_step_a_late_pin_or_a_wrong_swing():
    steps = centred_steps()
    volts = data(steps)
    short = {name: np.where(TIME > steps["d1"], value[np.searchsorted(TIME, steps["d1"])], value)
             for name, value in volts.items()}
    with pytest.raises(RuntimeError):
        bench.data_delays(TIME, short, steps)
    with pytest.raises(RuntimeError):
        bench.data_delays(TIME, data(steps, delay=15 * PS), steps)
    with pytest.raises(RuntimeError):
        bench.data_delays(TIME, data(steps, swing=0.8), steps)
    with pytest.raises(ValueError):
        bench.data_delays(TIME, {"inp": volts["inp"]}, steps)


def test_captured_bits_read_new_and_old_bits():
    captured = {"d0": 1, "e0": 0, "d1": 0, "e1": 1}
    assert bench.captured_bits(TIME, outputs(captured)) == captured


def test_captured_bits_refuse_a_stream_already_on_its_new_bit():
    volts = outputs({stream: 1 for stream in bench.STREAMS})
    volts["e1p"], volts["e1n"] = volts["e1n"], volts["e1p"]
    with pytest.raises(RuntimeError):
        bench.captured_bits(TIME, volts)


def test_pin_edge_refuses_an_i_rise_far_from_its_source():
    rises = bench.FIRST_RISE + 1 * PS + PERIOD * np.arange(14)
    assert bench.pin_edge("e0", rises) == pytest.approx(bench.FIRST_RISE + 7 * PERIOD + 1 * PS)
    with pytest.raises(RuntimeError):
        bench.pin_edge("e0", rises + 30 * PS)


def capture_points(offsets):
    return {stream: bench.measure.Capture(bench.source_edge(stream) + offsets[stream] - 0.05 * PS,
                                          bench.source_edge(stream) + offsets[stream] - 0.1 * PS,
                                          bench.source_edge(stream) + offsets[stream])
            for stream in bench.STREAMS}


def test_figures_known_answer():
    offsets = {"d0": 10.0 * PS, "e0": 12.0 * PS, "d1": 9.0 * PS, "e1": 14.5 * PS}
    steps = centred_steps()
    volts = pins(i_delay=1 * PS) | data(steps, delay=2 * PS)
    found = bench.figures(capture_points(offsets), steps, TIME, volts)
    for stream, phase in bench.PHASES.items():
        expected = offsets[stream] - 0.05 * PS + phase * PERIOD + 2 * PS - 1 * PS
        assert found[f"capture_{stream}"] == pytest.approx(expected, abs=0.05 * PS)
    assert found["d0_e0_skew"] == pytest.approx(31.25 * PS + 2.0 * PS, abs=0.05 * PS)
    assert found["d1_e1_skew"] == pytest.approx(31.25 * PS + 5.5 * PS, abs=0.05 * PS)
    assert found["iq_spacing"] == pytest.approx(31.25 * PS, abs=0.05 * PS)
    assert found["capture_bracket"] == pytest.approx(0.1 * PS)


def test_figures_skew_follows_an_early_e0():
    offsets = {"d0": 10.0 * PS, "e0": 8.0 * PS, "d1": 10.0 * PS, "e1": 10.0 * PS}
    steps = centred_steps()
    volts = pins(i_delay=1 * PS) | data(steps)
    found = bench.figures(capture_points(offsets), steps, TIME, volts)
    assert found["d0_e0_skew"] == pytest.approx(29.25 * PS, abs=0.05 * PS)
    assert found["d1_e1_skew"] == pytest.approx(31.25 * PS, abs=0.05 * PS)


def test_figures_refuse_a_coarse_bracket():
    points = capture_points({stream: 10 * PS for stream in bench.STREAMS})
    points["e1"] = bench.measure.Capture(points["e1"].instant, points["e1"].before - 1 * PS, points["e1"].after)
    steps = centred_steps()
    with pytest.raises(RuntimeError):
        bench.figures(points, steps, TIME, pins() | data(steps))


def test_search_ends_where_the_output_stays_balanced():
    search = bench.Search(bench.source_edge("d1"))
    threshold = bench.source_edge("d1") + 12.3 * PS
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
    search = bench.Search(bench.source_edge("e1"))
    with pytest.raises(RuntimeError):
        search.record(search.start(0), None)


def test_captured_bits_report_an_undecided_output():
    volts = outputs({stream: 1 for stream in bench.STREAMS})
    instant = np.searchsorted(TIME, bench.source_edge("e0") + bench.READ_AFTER)
    volts["e0p"] = volts["e0p"].copy()
    volts["e0p"][instant - 8:instant + 8] = volts["e0n"][instant - 8:instant + 8] + 0.02
    assert bench.captured_bits(TIME, volts) == {"d0": 1, "e0": None, "d1": 1, "e1": 1}


def test_captured_bits_refuse_a_waveform_that_ends_early():
    volts = outputs({stream: 1 for stream in bench.STREAMS})
    short = TIME < bench.source_edge("e1")
    with pytest.raises(ValueError):
        bench.captured_bits(TIME[short], {name: value[short] for name, value in volts.items()})
