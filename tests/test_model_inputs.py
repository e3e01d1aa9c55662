import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_inputs  # noqa: E402

PERIOD = 125e-12
STEP = 0.5e-12


def sine_clock(delays, windows, stop, amplitude=0.3, settle=PERIOD / 2):
    """A differential clock whose rising crossings sit at delays[k] after each multiple of the period over
    windows[k]. The delay moves to each new value over the first `settle` of its window, as a real phase does."""
    time = np.arange(0.0, stop, STEP)
    corners_time, corners_delay = [0.0], [delays[0]]
    for value, (start, _) in zip(delays, windows):
        corners_time += [start, start + settle]
        corners_delay += [corners_delay[-1], value]
    delay = np.interp(time, corners_time, corners_delay)
    return time, amplitude * np.sin(2 * np.pi * (time - delay) / PERIOD)


# crossing reader

def test_pin_crossings_finds_known_edges():
    time, clock = sine_clock([17e-12], [(0.0, 3e-9)], 3e-9)
    rising = model_inputs.pin_crossings(time, clock)
    expected = 17e-12 + PERIOD * np.arange(rising.size)
    assert rising.size == 24
    assert np.max(np.abs(rising - expected)) < 0.02e-12


def test_swapped_clock_moves_by_half_a_period():
    time, clock = sine_clock([17e-12], [(0.0, 3e-9)], 3e-9)
    swapped = model_inputs.pin_crossings(time, -clock)
    assert abs(swapped[0] - (17e-12 + PERIOD / 2)) < 0.02e-12


def test_pin_crossings_refuses_twice_the_period():
    time = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(ValueError, match="interval"):
        model_inputs.pin_crossings(time, 0.3 * np.sin(2 * np.pi * time / (2 * PERIOD)))


def test_pin_crossings_refuses_half_the_period():
    time = np.arange(0.0, 3e-9, STEP)
    with pytest.raises(ValueError, match="interval"):
        model_inputs.pin_crossings(time, 0.3 * np.sin(2 * np.pi * time / (PERIOD / 2)))


def test_pin_crossings_refuses_a_small_swing():
    time, clock = sine_clock([0.0], [(0.0, 3e-9)], 3e-9, amplitude=0.05)
    with pytest.raises(ValueError, match="swings"):
        model_inputs.pin_crossings(time, clock)


def test_pin_crossings_refuses_a_stopped_clock():
    time, clock = sine_clock([0.0], [(0.0, 3e-9)], 3e-9)
    clock[time > 1.5e-9] = 0.3
    with pytest.raises(ValueError):
        model_inputs.pin_crossings(time, clock)


# code-sweep reader

def test_code_instants_give_each_window_its_delay():
    windows = [(k * 3 * PERIOD, (k + 1) * 3 * PERIOD) for k in range(6)]
    delays = [112e-12, 114e-12, 117.5e-12, 121e-12, 124.2e-12, 127.9e-12]
    time, clock = sine_clock(delays, windows, windows[-1][1])
    reference = PERIOD * np.arange(0, 30)
    rising = model_inputs.pin_crossings(time, clock)
    instants, drifts = model_inputs.code_instants(rising, windows, reference)
    assert np.max(np.abs(instants - np.mod(delays, PERIOD))) < 0.02e-12
    assert np.max(np.abs(drifts)) < 0.02e-12


def test_code_instants_refuse_an_unsettled_code():
    crossings = np.array([0.0, PERIOD, 2 * PERIOD + 0.5e-12])
    with pytest.raises(ValueError, match="still moves"):
        model_inputs.code_instants(crossings, [(0.0, 3 * PERIOD)], np.array([0.0]))


def test_code_instants_refuse_an_empty_window():
    with pytest.raises(ValueError, match="holds 1"):
        model_inputs.code_instants(np.array([0.0, 4 * PERIOD]), [(0.0, 3 * PERIOD)], np.array([0.0]))


def sweep_table(settle=PERIOD / 2):
    """A sweep's pin clocks whose codes settle over `settle` after each control change."""
    plan, hold = model_inputs.sweep_plan()
    stop = model_inputs.sweep_stop(plan, hold)
    windows = model_inputs.sweep_windows(plan, stop)
    codes = [code for _, code in plan]
    d0 = {code: (3e-12 + code * PERIOD / 64 + 0.3e-12 * np.sin(code)) % PERIOD for code in range(64)}
    time, d0_clock = sine_clock(np.unwrap([d0[code] for code in codes], period=PERIOD), windows, stop,
                                settle=settle)
    waves = {"v(scip,scin)": 0.8 * np.sin(2 * np.pi * time / PERIOD), "v(xquad.si_p,xquad.si_n)": d0_clock,
             "v(xquad.sq_p,xquad.sq_n)": d0_clock}
    return plan, stop, time, waves


def test_sweep_deck_has_no_data_path():
    text = model_inputs.clock_body([(0.0, 60), (1e-9, 61)], 2.3)
    assert "vholdp sholdp bench_ref dc {2.35-vdd}" in text
    assert "vholdn sholdn bench_ref dc {2.25-vdd}" in text
    cells = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert not {"frontend", "channel", "far_driver"} & set(cells)
    assert {"clock_path_static", "sampler_quad", "retimer"} <= set(cells)


def test_model_decks_return_dvdd12_through_dvss():
    for text in (model_inputs.clock_body([(0.0, 60)], 2.3), model_inputs.body([(0.0, 60)], "")):
        lines = {line.split()[-1]: line.split() for line in text.splitlines() if line.startswith("x")}
        assert lines["decap_dvdd"][1:3] == ["dvdd", "dvss"]
        assert lines["clock_path_static"][-6:-1] == ["avdd", "0", "dvdd", "dvss", "vbias"]
        assert "lbond_dvss dvss bench_ground" in text


def test_sweep_windows_follow_the_control_changes():
    plan = [(0.0, 60), (1e-9, 61), (2e-9, 62)]
    windows = model_inputs.sweep_windows(plan, 3e-9)
    assert np.ravel(windows) == pytest.approx([0.0, 1e-9, 1e-9, 2e-9, 2e-9, 3e-9])
    plan, hold = model_inputs.sweep_plan(hold=4)
    # code 63 is a quadrant's last code, held one period more
    assert plan[-1][1] == 63
    assert model_inputs.sweep_stop(plan, hold) == pytest.approx(plan[-1][0] + 5 * PERIOD)


def test_code_hold_is_longer_at_and_after_a_flip_and_on_a_quadrant_last_code():
    holds = [model_inputs.code_hold(code, 4) for code in range(64)]
    for quadrant in range(4):
        assert holds[16 * quadrant:16 * quadrant + 16] == [6, 5, 5, 5] + [4] * 11 + [5]
    plan, _ = model_inputs.sweep_plan(hold=4)
    times = dict((code, time) for time, code in plan[len(model_inputs.WARMUP_CODES):])
    assert times[1] - times[0] == pytest.approx(6 * PERIOD)
    assert times[5] - times[4] == pytest.approx(4 * PERIOD)
    assert times[16] - times[15] == pytest.approx(5 * PERIOD)
    assert plan[1][0] == pytest.approx(model_inputs.START_CYCLES * PERIOD)


def test_read_sweep_refuses_codes_that_settle_past_their_hold():
    plan, stop, time, waves = sweep_table(settle=(model_inputs.SWEEP_HOLD + 1) * PERIOD)
    with pytest.raises(ValueError, match="still moves"):
        model_inputs.read_sweep(time, waves, plan, stop)


def test_read_sweep_on_a_synthetic_table():
    plan, hold = model_inputs.sweep_plan()
    stop = model_inputs.sweep_stop(plan, hold)
    windows = model_inputs.sweep_windows(plan, stop)
    codes = [code for _, code in plan]
    d0 = {code: (3e-12 + code * PERIOD / 64 + 0.3e-12 * np.sin(code)) % PERIOD for code in range(64)}
    e0 = {code: (d0[code] + 31.25e-12) % PERIOD for code in range(64)}
    time, d0_clock = sine_clock(np.unwrap([d0[code] for code in codes], period=PERIOD), windows, stop)
    _, e0_clock = sine_clock(np.unwrap([e0[code] for code in codes], period=PERIOD), windows, stop)
    waves = {name: np.zeros_like(time) for name in model_inputs.SWEEP_WAVES}
    waves["v(scip,scin)"] = 0.8 * np.sin(2 * np.pi * time / PERIOD)
    waves["v(xquad.si_p,xquad.si_n)"] = d0_clock
    waves["v(xquad.sq_p,xquad.sq_n)"] = e0_clock
    found = model_inputs.read_sweep(time, waves, plan, stop)
    assert np.max(np.abs(found["d0"][0] - np.array([d0[code] for code in range(64)]))) < 0.03e-12
    assert np.max(np.abs(found["e0"][0] - np.array([e0[code] for code in range(64)]))) < 0.03e-12

    # a swapped E0 pair lands half a period away
    waves["v(xquad.sq_p,xquad.sq_n)"] = -e0_clock
    swapped = model_inputs.read_sweep(time, waves, plan, stop)["e0"][0]
    assert np.min(np.abs(np.mod(swapped - np.array([e0[code] for code in range(64)]), PERIOD) - PERIOD / 2)) < 0.1e-12


def test_effective_instants_add_the_aperture_between_codes():
    pins = np.full(64, 100e-12)
    instants = model_inputs.effective_instants(pins, {0: 10e-12, 32: 20e-12})
    assert instants[0] == pytest.approx(110e-12, abs=1e-15)
    assert instants[16] == pytest.approx(115e-12, abs=1e-15)
    assert instants[32] == pytest.approx(120e-12, abs=1e-15)
    assert instants[48] == pytest.approx(115e-12, abs=1e-15)
    wrapped = model_inputs.effective_instants(np.full(64, 120e-12), {0: 10e-12})
    assert wrapped[5] == pytest.approx(5e-12, abs=1e-15)


# aperture on the lane's data

UI = PERIOD / 2


def slid_data(time, ui, first, bits):
    """Differential data with 10 ps transitions, bit k starting at first + k * ui."""
    levels = np.where(np.asarray(bits) > 0, 0.1, -0.1)
    index = np.clip(np.floor((time - first) / ui).astype(int), 0, len(bits) - 1)
    volts = levels[index].astype(float)
    boundaries = first + ui * np.flatnonzero(np.diff(levels)) + ui
    for boundary in boundaries:
        near = np.abs(time - boundary) < 5e-12
        before = levels[int(round((boundary - first) / ui)) - 1]
        volts[near] = -before * np.sin(np.pi * (time[near] - boundary) / 10e-12)
    return volts, boundaries


def latch_output(time, data, pins, aperture):
    """An ideal latch deciding data at pin + aperture and showing it from a quarter period after its pin."""
    output = np.zeros_like(time)
    decided = np.interp(pins + aperture, time, data) > 0
    for index, pin in enumerate(pins):
        end = pins[index + 1] if index + 1 < pins.size else time[-1] + 1
        output[(time >= pin + PERIOD / 4) & (time < end + PERIOD / 4)] = 0.3 if decided[index] else -0.3
    return output


def memory_latch_output(time, data, pins, change, repeat):
    """A latch that takes a crossing when it lies before pin + repeat if that gives its previous answer again,
    and before pin + change otherwise."""
    output = np.zeros_like(time)
    at_change = np.interp(pins + change, time, data) > 0
    at_repeat = np.interp(pins + repeat, time, data) > 0
    later = at_repeat if repeat >= change else at_change
    previous = at_change[0]
    for index, pin in enumerate(pins):
        decided = at_repeat[index] if later[index] == previous else at_change[index]
        end = pins[index + 1] if index + 1 < pins.size else time[-1] + 1
        output[(time >= pin + PERIOD / 4) & (time < end + PERIOD / 4)] = 0.3 if decided else -0.3
        previous = decided
    return output


def lane_table(d_aperture, e_aperture, stop=6e-9, window=None):
    """Data sliding past ideal latches, or with window (change, repeat) past four latches with that memory."""
    time = np.arange(0.0, stop, STEP)
    bits = np.resize([1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1, 0], 200)
    data, _ = slid_data(time, UI * (1 + 1 / 64), 0.1e-9, bits)
    si = np.sin(2 * np.pi * (time - 30e-12) / PERIOD)
    sq = np.sin(2 * np.pi * (time - 61.25e-12) / PERIOD)
    waves = {"v(xquad.si_p,xquad.si_n)": si, "v(xquad.sq_p,xquad.sq_n)": sq, "v(inp,inn)": data}
    for latch, clock, shift, aperture in (("d0", si, 0, d_aperture), ("d1", si, UI, d_aperture),
                                          ("e0", sq, 0, e_aperture), ("e1", sq, UI, e_aperture)):
        first = (30e-12 if latch[0] == "d" else 61.25e-12) + shift
        pins = first + PERIOD * np.arange(int(stop / PERIOD))
        if window is None:
            waves[f"v({latch}p,{latch}n)"] = latch_output(time, data, pins, aperture)
        else:
            waves[f"v({latch}p,{latch}n)"] = memory_latch_output(time, data, pins, *window)
    return time, waves


def test_balance_point_finds_a_known_boundary():
    offsets = np.arange(-20e-12, 10.01e-12, 0.5e-12)
    found = model_inputs.balance_point(offsets, offsets < -7.3e-12)
    assert found == pytest.approx(-7.3e-12, abs=0.3e-12)
    # a latch answering the other way round is not mistaken for it
    assert abs(model_inputs.balance_point(offsets, offsets > -7.3e-12) + 7.3e-12) > 3e-12


def test_balance_point_ignores_order_and_cancels_scatter():
    generator = np.random.default_rng(5)
    offsets = generator.uniform(-25e-12, 25e-12, 400)
    taken = offsets + generator.normal(0.0, 1.5e-12, offsets.size) < -4e-12
    shuffled = generator.permutation(offsets.size)
    found = model_inputs.balance_point(offsets[shuffled], taken[shuffled])
    assert found == pytest.approx(model_inputs.balance_point(offsets, taken))
    assert found == pytest.approx(-4e-12, abs=1.5e-12)


def test_balance_point_refuses_one_sided_or_garbled_answers():
    offsets = np.arange(-20e-12, 10e-12, 1e-12)
    with pytest.raises(RuntimeError, match="fewer than"):
        model_inputs.balance_point(offsets, offsets < -15e-12)
    with pytest.raises(RuntimeError, match="fewer than"):
        model_inputs.balance_point(offsets, np.ones(offsets.size, dtype=bool))
    with pytest.raises(ValueError):
        model_inputs.balance_point(offsets[:-1], offsets < 0)
    with pytest.raises(ValueError):
        model_inputs.balance_point(np.append(offsets, np.nan), np.append(offsets < 0, True))


def test_crossing_offsets_pair_each_pin_with_its_crossing():
    pins = np.array([100e-12, 162.5e-12, 225e-12])
    offsets = model_inputs.crossing_offsets(pins, np.array([93e-12, 240e-12]))
    assert offsets[0] == pytest.approx(-7e-12, abs=1e-15)
    assert np.isnan(offsets[1])
    assert offsets[2] == pytest.approx(15e-12, abs=1e-15)
    with pytest.raises(RuntimeError, match="2 data crossings"):
        model_inputs.crossing_offsets(pins, np.array([90e-12, 110e-12]))


def test_latch_answers_and_balance_point_recover_an_ideal_latch():
    time, waves = lane_table(-3e-12, -7e-12)
    pins = model_inputs.pin_crossings(time, waves["v(xquad.sq_p,xquad.sq_n)"], after=1e-9)
    pins = pins[pins + 0.75 * PERIOD <= time[-1]]
    offsets, taken = model_inputs.latch_answers(time, waves["v(inp,inn)"], pins, waves["v(e0p,e0n)"])
    assert offsets.size > 12 and 0 < np.count_nonzero(taken) < offsets.size
    assert model_inputs.balance_point(offsets, taken, least=4) == pytest.approx(-7e-12, abs=0.7e-12)


def test_latch_answers_refuse_an_inverted_or_dead_latch():
    time, waves = lane_table(-3e-12, -7e-12)
    pins = model_inputs.pin_crossings(time, waves["v(xquad.sq_p,xquad.sq_n)"], after=1e-9)
    pins = pins[pins + 0.75 * PERIOD <= time[-1]]
    with pytest.raises(RuntimeError, match="steady data"):
        model_inputs.latch_answers(time, waves["v(inp,inn)"], pins, -waves["v(e0p,e0n)"])
    with pytest.raises(RuntimeError, match="swings"):
        model_inputs.latch_answers(time, waves["v(inp,inn)"], pins, np.full(time.size, 0.3))


def test_read_apertures_pools_each_pair_on_its_own_edges():
    time, waves = lane_table(-3e-12, -7e-12)
    found, counts = model_inputs.read_apertures(time, waves, 1e-9, time[-1])
    assert found["d0"] == pytest.approx(-3e-12, abs=0.7e-12)
    assert found["e0"] == pytest.approx(-7e-12, abs=0.7e-12)
    assert counts["d0"] > 25 and counts["e0"] > 25
    # D1 and E1 swapped onto the rising edges answer against the data
    waves["v(d1p,d1n)"], waves["v(d0p,d0n)"] = waves["v(d0p,d0n)"], waves["v(d1p,d1n)"]
    with pytest.raises(RuntimeError):
        model_inputs.read_apertures(time, waves, 1e-9, time[-1])


def test_read_apertures_without_memory_gives_one_window():
    time, waves = lane_table(-5e-12, -5e-12, stop=12e-9)
    found, counts = model_inputs.read_apertures(time, waves, 1e-9, time[-1])
    assert counts["change"] + counts["repeat"] == counts["d0"] + counts["e0"]
    assert found["change"] == pytest.approx(-5e-12, abs=0.8e-12)
    assert found["repeat"] == pytest.approx(-5e-12, abs=0.8e-12)


@pytest.mark.parametrize("change, repeat", [(-9e-12, -3e-12), (-3e-12, -9e-12)])
def test_read_apertures_finds_a_known_edge_window(change, repeat):
    time, waves = lane_table(0.0, 0.0, stop=12e-9, window=(change, repeat))
    found, counts = model_inputs.read_apertures(time, waves, 1e-9, time[-1])
    assert found["change"] == pytest.approx(change, abs=0.8e-12)
    assert found["repeat"] == pytest.approx(repeat, abs=0.8e-12)
    assert counts["change"] > 20 and counts["repeat"] > 20


def test_edge_window_refuses_garbled_or_one_sided_answers():
    offsets = np.arange(-20e-12, 10e-12, 0.5e-12)
    repeats = np.arange(offsets.size) % 2 == 0
    taken = offsets < np.where(repeats, -3e-12, -9e-12)
    change, repeat = model_inputs.edge_window(offsets, taken, repeats)
    assert change == pytest.approx(-9e-12, abs=0.6e-12) and repeat == pytest.approx(-3e-12, abs=0.6e-12)
    with pytest.raises(ValueError):
        model_inputs.edge_window(offsets, taken, repeats[:-1])
    with pytest.raises(ValueError):
        model_inputs.edge_window(np.where(repeats, np.nan, offsets), taken, repeats)
    with pytest.raises(RuntimeError, match="fewer than"):
        model_inputs.edge_window(offsets, taken | ~repeats, repeats)


def test_slid_pattern_slides_one_ui_over_its_bits():
    bits, ui, stop = model_inputs.slid_pattern(settle=3.5e-9, bits=128)
    assert ui == pytest.approx(UI * (1 + 1 / 128))
    assert (stop - 3.5e-9) / ui - (stop - 3.5e-9) / UI == pytest.approx(-1.0, abs=1e-9)
    assert 0.2e-9 + bits.size * ui > stop
    assert bits.size > 127 and np.array_equal(bits[127:], bits[:bits.size - 127])


# sampler offset

@pytest.mark.parametrize("sign", [1, -1])
def test_offset_from_a_known_line(sign):
    differential = np.linspace(-0.05, 0.05, 401)
    output = sign * np.tanh(4 * (differential - 3.1e-3) / 0.1) * 0.25
    assert model_inputs.offset_from_sweep(differential, output) == pytest.approx(3.1e-3, abs=2e-6)
    assert model_inputs.offset_from_sweep(differential, -output) == pytest.approx(3.1e-3, abs=2e-6)


def test_offset_refuses_an_output_that_never_crosses():
    differential = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(ValueError, match="not across zero"):
        model_inputs.offset_from_sweep(differential, 0.1 + differential)


def test_offset_refuses_a_garbled_sweep():
    differential = np.linspace(-0.05, 0.05, 101)
    with pytest.raises(ValueError):
        model_inputs.offset_from_sweep(differential[::-1], differential)
    with pytest.raises(ValueError):
        model_inputs.offset_from_sweep(differential, np.sin(200 * differential) + 2 * differential)


HEADER = """.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.option seed=1
.temp -20
"""


def test_mismatch_header_switches_sections_and_seed():
    text = model_inputs.mismatch_header(HEADER, 7)
    assert "hbt_wcs_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs\n" in text
    assert ".option seed=7" in text and "seed=1" not in text


def test_mismatch_header_refuses_a_missing_section():
    with pytest.raises(ValueError, match="HBT"):
        model_inputs.mismatch_header(HEADER.replace("hbt_wcs", "hbt_nokit"), 7)
    with pytest.raises(ValueError, match="seed"):
        model_inputs.mismatch_header(HEADER + ".option seed=2\n", 7)


# corner file

def inputs(**changes):
    frequency = np.logspace(7, np.log10(40e9), 145)
    arguments = dict(corner="typ", frequency=frequency, response=np.ones(145) * (0.5 + 0.1j),
                     d0_instant=np.arange(64) * PERIOD / 64, e0_instant=np.mod(np.arange(64) * PERIOD / 64 + 31.25e-12,
                                                                               PERIOD),
                     apertures={0: 1.5e-12, 21: 1.2e-12}, edge_window=[-2e-12, 1e-12],
                     offsets=np.array([1e-3, -2e-3]), seeds=[1, 2])
    arguments.update(changes)
    return model_inputs.corner_inputs(**arguments)


def test_corner_inputs_have_the_shared_keys_and_units():
    table = inputs()
    assert set(table) == set(model_inputs.KEYS)
    assert set(table["ctle"]) == {"frequency_hz", "gain_real", "gain_imag"}
    assert table["source"] == "schematic" and table["supply_jitter_pp_ps"] is None
    assert table["d0_instant_ps"][32] == pytest.approx(62.5)
    assert table["e0_instant_ps"][0] == pytest.approx(31.25)
    assert table["aperture_ps"] == {"0": 1.5, "21": 1.2}
    assert table["edge_window_ps"] == {"change": -2.0, "repeat": 1.0}
    assert table["offset_mv"] == [1.0, -2.0] and table["offset_seeds"] == [1, 2]
    assert inputs(supply_jitter_pp_ps=1.25)["supply_jitter_pp_ps"] == 1.25


def test_corner_inputs_refuse_bad_parts():
    with pytest.raises(ValueError):
        inputs(d0_instant=np.arange(63) * 1e-12)
    with pytest.raises(ValueError):
        inputs(e0_instant=np.full(64, PERIOD))
    with pytest.raises(ValueError):
        inputs(frequency=np.logspace(7, np.log10(40e9), 40), response=np.ones(40))
    with pytest.raises(ValueError):
        inputs(edge_window=[-2e-12])
    with pytest.raises(ValueError):
        inputs(edge_window=[-2e-12, np.nan])
    with pytest.raises(ValueError):
        inputs(edge_window=[-40e-12, 1e-12])
    with pytest.raises(ValueError):
        inputs(seeds=[1])
    with pytest.raises(ValueError):
        inputs(offsets=np.array([np.nan, 1e-3]))
