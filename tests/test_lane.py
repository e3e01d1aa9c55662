import re
import subprocess

import numpy as np
import pytest

from leytra import lane, prbs

PERIOD = lane.PERIOD
UI = lane.UI


VDD_LV = 1.2
WORD = 4 * PERIOD
STEP_TIME = 2e-12


FLOP_DELAY = 140e-12
EDGE_TIME = 30e-12


def first_flop(time, held, clock_period=WORD, delay=FLOP_DELAY):
    """k2 and one line of the tree's first flip-flops. The flip-flop captures on the falling edge of k2 (half a
    period in) and its output ramps to held[word] over EDGE_TIME, starting delay after that edge."""
    fall = clock_period / 2
    word = ((time - fall - delay) // clock_period).astype(int)
    clock = VDD_LV * ((time % clock_period) < fall)
    new = np.asarray(held)[word % len(held)]
    old = np.asarray(held)[(word - 1) % len(held)]
    into = np.clip(((time - fall - delay) % clock_period) / EDGE_TIME, 0.0, 1.0)
    return clock, VDD_LV * (old + (new - old) * into)


def test_sample_lines_reads_between_the_changes():
    time = np.arange(0, 12e-9, STEP_TIME)
    count = int(time[-1] / WORD) + 2
    rng = np.random.default_rng(1)
    held = rng.integers(0, 2, size=(16, count))
    lines, clock = [], None
    for index in range(16):
        clock, line = first_flop(time, held[index])
        lines.append(line)
    bits = lane.sample_lines(time, np.array(lines), clock, settle=2e-9, vdd_lv=VDD_LV)

    # the word captured at the first falling edge after settling
    first = int(np.ceil((2e-9 - WORD / 2) / WORD))
    assert np.array_equal(bits, held[:, first:first + bits.shape[1]])
    assert bits.shape[1] == pytest.approx((time[-1] - lane.FIRST_STAGE_SAMPLE - 2e-9) / WORD, abs=1)


@pytest.mark.parametrize("delay", [70e-12, 210e-12])
def test_sample_lines_reads_every_flip_flop_delay(delay):
    # the fastest and slowest first-stage delays over the corners
    time = np.arange(0, 12e-9, STEP_TIME)
    held = np.array(prbs.prbs7(32))
    clock, line = first_flop(time, held, delay=delay)
    bits = lane.sample_lines(time, np.array([line]), clock, settle=2e-9, vdd_lv=VDD_LV)[0]
    assert any(np.array_equal(held[offset:offset + bits.size], bits) for offset in range(8))


def test_sample_lines_refuses_a_misplaced_edge():
    # Outputs that change just as the bench reads them (k2 misplaced against the flip-flops) are refused.
    time = np.arange(0, 12e-9, STEP_TIME)
    held = np.tile([0, 1], 32)
    clock, line = first_flop(time, held, delay=lane.FIRST_STAGE_SAMPLE - EDGE_TIME / 2)
    with pytest.raises(RuntimeError, match="mid-rail"):
        lane.sample_lines(time, np.array([line]), clock, settle=2e-9, vdd_lv=VDD_LV)


@pytest.mark.parametrize("clock_period", [WORD / 2, 2 * WORD, 1.06 * WORD])
def test_sample_lines_refuses_a_wrong_clock(clock_period):
    time = np.arange(0, 12e-9, STEP_TIME)
    held = np.zeros(64, dtype=int)
    clock, line = first_flop(time, held, clock_period=clock_period)
    with pytest.raises(RuntimeError):
        lane.sample_lines(time, np.array([line]), clock, settle=2e-9, vdd_lv=VDD_LV)


def test_sample_lines_refuses_a_clock_that_stops():
    time = np.arange(0, 12e-9, STEP_TIME)
    held = np.zeros(64, dtype=int)
    clock, line = first_flop(time, held)
    clock[time > 8e-9] = VDD_LV
    with pytest.raises(RuntimeError, match="words in a window"):
        lane.sample_lines(time, np.array([line]), clock, settle=2e-9, vdd_lv=VDD_LV)


def test_sample_lines_refuses_a_small_swing():
    time = np.arange(0, 12e-9, STEP_TIME)
    held = np.zeros(64, dtype=int)
    clock, line = first_flop(time, held)
    with pytest.raises(RuntimeError, match="rail to rail"):
        lane.sample_lines(time, np.array([line]), 0.4 + 0.4 * clock, settle=2e-9, vdd_lv=VDD_LV)


def test_sample_lines_refuses_mid_rail():
    time = np.arange(0, 12e-9, STEP_TIME)
    held = np.tile([0, 1], 32)
    clock, line = first_flop(time, held)
    line[(time > 6e-9) & (time < 6.5e-9)] = 0.55
    with pytest.raises(RuntimeError, match="mid-rail"):
        lane.sample_lines(time, np.array([line]), clock, settle=2e-9, vdd_lv=VDD_LV)


@pytest.mark.parametrize("shift", np.arange(8) * WORD / 8)
def test_lane_stop_leaves_sixteen_words_at_any_clock_phase(shift):
    # 16 words hold 128 data bits, one PRBS7 period and one bit more
    time = np.arange(0, lane.LANE_STOP, STEP_TIME)
    clock, line = first_flop(time + shift, np.array(prbs.prbs7(64)))
    bits = lane.sample_lines(time, np.array([line]), clock, settle=lane.WORD_SETTLE, vdd_lv=VDD_LV)
    assert bits.shape[1] >= 16


def test_sample_lines_needs_words():
    time = np.arange(0, 1e-9, 1e-12)
    clock, line = first_flop(time, np.zeros(4, dtype=int))
    with pytest.raises(RuntimeError):
        lane.sample_lines(time, np.array([line] * 16), clock, settle=0.9e-9, vdd_lv=VDD_LV)


# a synthetic lane table

SETTLE = 3e-9
STOP = 14e-9


def lane_table(path, flip=None, clock_period=WORD):
    """A table as the lane deck writes it, from a PRBS7 stream sent through the bit map: first-latch lines and
    k2, the sampler input eye, an 8 GHz I clock and constant supply currents. flip=(line, word) inverts one
    held sample."""
    time = np.arange(0, STOP, 1e-12)
    sent = np.array(prbs.prbs7(127), dtype=int)
    words = int(STOP / WORD) + 2
    stream = sent[np.arange(8 * words + 8) % sent.size]
    held = np.zeros((16, words), dtype=int)
    for line, position in lane.bitmap.DATA_LINES.items():
        held[line] = stream[8 * np.arange(words) + position]
    # edge k lies between data bits k and k + 1 and votes early; the edge lines run two bits behind
    edge_bits = np.concatenate(([0, 0], stream))
    for line, position in lane.bitmap.EDGE_LINES.items():
        held[line] = edge_bits[8 * np.arange(words) + position]
    if flip is not None:
        held[flip] ^= 1
    columns = []
    for line in range(16):
        clock, wave = first_flop(time, held[line], clock_period=clock_period)
        columns.append(wave)
    columns.append(clock)
    bit = (time // UI).astype(int)
    columns.append(0.2 * (2 * stream[bit % stream.size] - 1))
    columns.append(0.3 * np.sin(2 * np.pi * time / PERIOD))
    for value in (-0.1, -0.004, 0.004, 0.0035, 0.0035, 0.0035, 0.0035):
        columns.append(np.full(time.size, value))
    names = " ".join(["time"] + lane.SAVED)
    np.savetxt(path, np.column_stack([time] + columns), header=names, comments="", fmt="%.6g")
    return sent


def test_read_lane_counts_one_flipped_sample(tmp_path):
    sent = lane_table(tmp_path / "clean.txt")
    clean, _, _ = lane.read_lane(tmp_path / "clean.txt", sent, SETTLE, SETTLE, VDD_LV)
    assert clean.errors == 0 and clean.compared >= 127 and clean.edge_slips == 0
    assert clean.early > 0 and clean.late == 0

    lane_table(tmp_path / "flipped.txt", flip=(1, 12))
    flipped, _, _ = lane.read_lane(tmp_path / "flipped.txt", sent, SETTLE, SETTLE, VDD_LV)
    assert flipped.errors == 1
    assert flipped.compared == clean.compared


def test_read_lane_refuses_a_table_with_other_columns(tmp_path):
    sent = lane_table(tmp_path / "clean.txt")
    lines = (tmp_path / "clean.txt").read_text().split("\n")
    (tmp_path / "swapped.txt").write_text("\n".join([lines[0].replace("v(k2)", "v(k2b)")] + lines[1:]))
    with pytest.raises(RuntimeError):
        lane.read_lane(tmp_path / "swapped.txt", sent, SETTLE, SETTLE, VDD_LV)


def test_read_lane_refuses_a_4ghz_clock(tmp_path):
    sent = lane_table(tmp_path / "fast.txt", clock_period=WORD / 2)
    with pytest.raises(RuntimeError):
        lane.read_lane(tmp_path / "fast.txt", sent, SETTLE, SETTLE, VDD_LV)


def test_supply_power_takes_out_termination_and_clocks(tmp_path):
    sent = lane_table(tmp_path / "clean.txt")
    _, time, waves = lane.read_lane(tmp_path / "clean.txt", sent, SETTLE, SETTLE, VDD_LV)
    power, avdd, dvdd = lane.supply_power(time, waves, 4e-9, 12e-9, 2.5, 1.2)
    assert avdd == pytest.approx(0.1 - 0.004 - 4 * 0.0035)
    assert dvdd == pytest.approx(0.004)
    assert power == pytest.approx(avdd * 2.5 + dvdd * 1.2)
    with pytest.raises(RuntimeError):
        lane.supply_power(time, waves, 4e-9, 20e-9, 2.5, 1.2)


def test_d0_offset_from_the_eye_centre():
    # eye centres at k * UI + UI / 2; I crossings at k * PERIOD + 10 ps; aperture 12 ps: 22 ps after a bit
    # boundary, so 9.25 ps before the centre
    time = np.arange(0, 4e-9, 1e-12)
    clock = np.sin(2 * np.pi * (time - 10e-12) / PERIOD)
    eye = lane.measure.Eye(100.0, 0.9, 0.5, 1e-9 + UI / 2, 40)
    offset = lane.d0_offset(time, clock, eye, 12e-12, settle=0.5e-9)
    assert offset == pytest.approx(22e-12 - UI / 2, abs=0.1e-12)
    slow = np.sin(2 * np.pi * time / (2 * PERIOD))
    with pytest.raises(RuntimeError):
        lane.d0_offset(time, slow, eye, 12e-12, settle=0.5e-9)


def test_driver_polarity_in_ngspice(tmp_path):
    """A one drives outp high: the far-end driver against two 50 ohm loads to the rail."""
    points = prbs.pwl([1, 1, 0, 0], ui=UI, edge=lane.EDGE, high=1.0, low=0.0, delay=0.0)
    deck = "\n".join(["driver polarity", f".include {lane.sim.ROOT / 'spice/driver.spice'}",
                      prbs.pwl_source("vdata", "data", "0", points),
                      "vdd avdd 0 dc 2.5", "xdriver data outp outn avdd 0 far_driver",
                      "rp outp avdd 50", "rn outn avdd 50",
                      ".control", "tran 1p 250p", "let difference = v(outp) - v(outn)",
                      "meas tran one find difference at=100p", "meas tran zero find difference at=240p",
                      ".endc", ".end"])
    (tmp_path / "driver.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "driver.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(one|zero)\s*=\s*(\S+)", done.stdout)}
    one, zero = values["one"], values["zero"]
    assert one == pytest.approx(0.2, abs=0.02)
    assert zero == pytest.approx(-0.2, abs=0.02)


CASES = lane.sim.ROOT / "tests/cases"


def test_last_point_reads_the_last_sweep_point():
    # a 1 kohm resistor swept to 1 V: the node at 1 V and 1 mA out of the source
    assert lane.last_point(CASES / "lane_ramp_sweep.txt") == {"in": 1.0}
    values = lane.last_values(CASES / "lane_ramp_sweep.txt")
    assert values[("i(v1)", "current")] == pytest.approx(-1e-3)


def test_last_point_refuses_a_cut_file(tmp_path):
    text = (CASES / "lane_ramp_sweep.txt").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: text.rindex("5.000000000000000e-01")])
    with pytest.raises(RuntimeError):
        lane.last_point(cut)
    empty = tmp_path / "empty.raw"
    empty.write_text("Title: nothing\n")
    with pytest.raises(RuntimeError):
        lane.last_point(empty)


def test_start_state_leaves_the_line_and_divider_free():
    volts = {"padp": 2.4, "xlinep.p3": 2.4, "xlane.vbias": 0.9, "xlane.xdes.xdiv.m4p": 2.5, "xlane.c2p": 2.5,
             "xlane.d0p": 2.2, "bench_ref": 2.5, "bench_a": 2.5, "avdd_far": 2.5, "bench_ground": 0.0, "dvss": 0.0}
    currents = {"vbench_a": -0.08, "lbond_a": 0.08, "lbond_d": 0.004, "lbond_avss": 0.083, "lbond_dvss": 0.001}
    text = lane.start_state(volts, currents)
    assert "v(xlane.vbias)=0.9" in text and "v(xlane.d0p)=2.2" in text and "v(dvss)=0" in text
    for node in ("padp", "xlinep.p3", "xlane.xdes.xdiv.m4p", "xlane.c2p", "bench_ref", "bench_a", "avdd_far",
                 "bench_ground"):
        assert f"v({node})=" not in text
    assert ".param lbond_a_start=0.08" in text
    assert ".param lbond_d_start=0.004" in text
    assert ".param lbond_avss_start=0.083" in text
    assert ".param lbond_dvss_start=0.001" in text


def test_lane_transient_solves_its_operating_point_from_the_start_state(tmp_path):
    start = ".ic v(xlane.vbias)=0.9 v(xlane.xfe.xctle.xq1.t)=8.5"
    text = lane.lane_deck("* body", start, 12.4e-9, tmp_path)
    command = next(line for line in text.splitlines() if line.startswith("tran "))
    assert command.split() == ["tran", "0.5p", "1.24e-08", "0", "2p"]
    assert start in text and lane.divider_start("xlane") in text


def test_start_state_needs_every_bond_wire():
    currents = {"lbond_a": 0.08, "lbond_d": 0.004, "lbond_avss": 0.083}
    with pytest.raises(RuntimeError, match="lbond_dvss"):
        lane.start_state({"xlane.vbias": 0.9}, currents)


def test_supplies_return_through_their_own_wires():
    text = lane.supplies()
    assert "vbench_ref bench_ref bench_ground dc {vdd}" in text
    assert "vbench_d bench_d bench_ground dc {vdd_lv}" in text
    assert "lbond_avss 0 bench_ground 1e-09" in text
    assert "lbond_dvss dvss bench_ground 1e-09" in text
    assert "rref avdd iref 600000" in text
    # the reference source and its resistance give 100 uA with 0.78 V across them
    current = float(re.search(r"iref avdd iref dc (\S+)", text)[1])
    assert current + 0.78 / 600e3 == pytest.approx(100e-6, rel=1e-4)
    sources = [line.split() for line in lane.controls(8).splitlines() if line.startswith("v")]
    assert len(sources) == 36 and all(words[2] == "dvss" for words in sources)
    driver = lane.driver([1, 0])
    assert "vdata data bench_ground pwl(" in driver
    assert "xdriver data drvp drvn avdd_far bench_ground far_driver" in driver
    assert "xlinep drvp padp bench_ground channel" in driver and "xlinen drvn padn bench_ground channel" in driver


@pytest.mark.parametrize("vdd", [2.375, 2.5, 2.625])
def test_ramp_lands_on_the_supply(vdd):
    step = lane.ramp_step(vdd)
    assert 0.04 < step <= 0.05
    assert float(f"{step:.6g}") == step
    # the deck's text of the step, summed, must not pass the stop, or ngspice drops the last point
    steps = round(vdd / step)
    assert 0 <= vdd - steps * float(f"{step:.6g}") < 1e-5


def test_ramp_end_is_checked():
    lane.check_ramp_end({("v(v-sweep)", "voltage"): 2.3749968}, 2.375)
    with pytest.raises(RuntimeError, match="2.3255"):
        lane.check_ramp_end({("v(v-sweep)", "voltage"): 2.3255224}, 2.375)
    with pytest.raises(RuntimeError, match="no sweep"):
        lane.check_ramp_end({("v(avdd)", "voltage"): 2.375}, 2.375)


def fake_ramps(monkeypatch, stalls):
    """sim.run replaced by a run that stalls on the settings in stalls; returns the decks it was given."""
    decks = []

    def fake_run(text, folder, name, header=None, minutes=30, give_up_on=None):
        decks.append(text)
        assert give_up_on == lane.STALL
        if any(text == f"body\n{settings}\n.control" for settings in stalls):
            raise lane.sim.Stalled("stalled")
        return ""

    monkeypatch.setattr(lane.sim, "run", fake_run)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    return decks


def test_dc_ramp_starts_with_the_listed_setting(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("LEYTRA_CORNER", "slow_hot")
    monkeypatch.setattr(lane, "RAMP_START", {"lane": {"slow_hot": lane.RAMP_SETTINGS[2], "typ": lane.RAMP_SETTINGS[0]}})
    decks = fake_ramps(monkeypatch, stalls=[lane.RAMP_SETTINGS[0]])
    assert lane.dc_ramp("body\n{settings}\n.control", tmp_path, "ramp", "lane") == lane.RAMP_SETTINGS[2]
    assert decks == [f"body\n{lane.RAMP_SETTINGS[2]}\n.control"]
    printed = capsys.readouterr().out
    assert "converged with '.options rshunt=1e9'" in printed and "no longer" not in printed


def test_dc_ramp_notes_a_listed_setting_that_stalls(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("LEYTRA_CORNER", "typ")
    monkeypatch.setattr(lane, "RAMP_START", {"lane": {"typ": lane.RAMP_SETTINGS[1]}})
    decks = fake_ramps(monkeypatch, stalls=[lane.RAMP_SETTINGS[1]])
    assert lane.dc_ramp("body\n{settings}\n.control", tmp_path, "ramp", "lane") == lane.RAMP_SETTINGS[0]
    assert decks == [f"body\n{lane.RAMP_SETTINGS[1]}\n.control", f"body\n{lane.RAMP_SETTINGS[0]}\n.control"]
    printed = capsys.readouterr().out
    assert "with 'no options' after" in printed
    assert "the setting listed for lane at typ no longer converges" in printed


def test_dc_ramp_tries_every_setting_where_none_is_listed(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("LEYTRA_CORNER", "fast_hot_low")
    decks = fake_ramps(monkeypatch, stalls=[lane.RAMP_SETTINGS[0]])
    assert lane.dc_ramp("body\n{settings}\n.control", tmp_path, "ramp", "lane") == lane.RAMP_SETTINGS[1]
    assert decks == [f"body\n{settings}\n.control" for settings in lane.RAMP_SETTINGS[:2]]
    assert "no ramp setting is listed for lane at fast_hot_low" in capsys.readouterr().out


def test_dc_ramp_fails_when_every_setting_stalls(monkeypatch, tmp_path):
    monkeypatch.setenv("LEYTRA_CORNER", "typ")
    fake_ramps(monkeypatch, stalls=lane.RAMP_SETTINGS)
    with pytest.raises(RuntimeError, match="no setting"):
        lane.dc_ramp("body\n{settings}\n.control", tmp_path, "ramp", "lane")


def test_ramp_table_lists_every_deck_at_its_corners():
    everywhere = {"blocks_balanced", "blocks_high", "blocks_low", "lane", "sweep", "aperture", "supply", "supply_short"}
    stress = {"stress_balanced", "stress_high", "stress_low"}
    assert set(lane.RAMP_START) == everywhere | stress
    for kind in everywhere:
        assert set(lane.RAMP_START[kind]) == set(lane.sim.CORNERS)
    for kind in stress:
        assert set(lane.RAMP_START[kind]) == {"fast_cold"}
    for kind, corners in lane.RAMP_START.items():
        for corner, settings in corners.items():
            assert corner in lane.sim.CORNERS and settings in lane.RAMP_SETTINGS
            order = [settings, *(other for other in lane.RAMP_SETTINGS if other != settings)]
            assert lane.ramp_order(kind, corner) == (order, True)


def test_ramp_order_refuses_an_unknown_setting(monkeypatch):
    monkeypatch.setattr(lane, "RAMP_START", {"lane": {"typ": ".options gmin=1e-9"}})
    with pytest.raises(ValueError):
        lane.ramp_order("lane", "typ")
