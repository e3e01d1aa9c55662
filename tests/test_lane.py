import re
import subprocess

import numpy as np
import pytest

from leytra import lane, prbs

PERIOD = lane.PERIOD
UI = lane.UI
STEP = PERIOD / 64


def test_choose_code_lands_on_the_eye_centre():
    code, error = lane.choose_code(capture_at=10e-12, code_at=0, eye_centre=10e-12 + 5 * STEP)
    assert code == 5
    assert abs(error) < 1e-15


def test_choose_code_takes_the_centre_modulo_one_ui():
    # An eye centre one UI later is the same centre, so the nearest code is still 5 (or 37, one UI on).
    code, _ = lane.choose_code(capture_at=10e-12, code_at=0, eye_centre=10e-12 + 5 * STEP + UI)
    assert code in (5, 37)


def test_choose_code_counts_from_the_measured_code():
    # The instant measured at code 20 moves back by 20 codes at code 0.
    code, _ = lane.choose_code(capture_at=40e-12, code_at=20, eye_centre=40e-12 - 20 * STEP + 7 * STEP)
    assert code == 7


def test_choose_code_error_sign():
    # Between codes 5 and 6, nearer 6: the sampling instant at code 6 is a little late.
    _, error = lane.choose_code(capture_at=0.0, code_at=0, eye_centre=5.7 * STEP)
    assert error == pytest.approx(0.3 * STEP, abs=1e-16)


def hold_clock(time, high_first=True):
    phase = (time % (4 * PERIOD)) / (4 * PERIOD)
    clock = (phase < 0.5).astype(float) if high_first else (phase >= 0.5).astype(float)
    return 1.2 * clock


def test_sample_lines_reads_each_hold_phase():
    time = np.arange(0, 20e-9, 1e-12)
    clock = hold_clock(time)
    words = np.arange(int(time[-1] / (4 * PERIOD)) + 1)
    lines = np.array([1.2 * ((words[(time // (4 * PERIOD)).astype(int)] >> (k % 4)) & 1) for k in range(16)])
    bits = lane.sample_lines(time, lines, clock, settle=2e-9)
    # sampled one period after the falling edge, in the word that began half a word earlier
    first_word = int(np.ceil((2e-9 - 2 * PERIOD) / (4 * PERIOD)))
    assert bits[0, 0] == (first_word & 1)
    assert bits[1, 0] == ((first_word >> 1) & 1)
    assert bits.shape[0] == 16


def test_sample_lines_needs_words():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(RuntimeError):
        lane.sample_lines(time, np.zeros((16, time.size)), hold_clock(time), settle=0.9e-9)


def test_read_table_refuses_a_wrong_count(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-12 1 2\n")
    with pytest.raises(RuntimeError):
        lane.read_table(path, 3)
    time, waves = lane.read_table(path, 2)
    assert waves.shape == (2, 2) and waves[1, 0] == 2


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
             "xlane.d0p": 2.2}
    text = lane.start_state(volts, {"vbench_a": -0.08, "vbench_d": -0.004})
    assert "v(xlane.vbias)=0.9" in text and "v(xlane.d0p)=2.2" in text
    for node in ("padp", "xlinep.p3", "xlane.xdes.xdiv.m4p", "xlane.c2p"):
        assert f"v({node})=" not in text
    # the bench source's current is negative when it feeds the die, and the wire carries it the other way
    assert ".param lbond_a_start=0.08" in text
    assert ".param lbond_d_start=0.004" in text
