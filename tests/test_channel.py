"""Channel model, its ngspice ladder and the pulse comparison."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import channel  # noqa: E402

LADDER = (ROOT / "spice/channel.spice").read_text()
LOSSLESS = replace(channel.LINE, resistance=0.0, skin=0.0, loss_tangent=0.0, length=1e-3)

# Twice the conductor and dielectric loss of the product line, which the pulse check must refuse.
DOUBLED = replace(channel.LINE, resistance=24.0, skin=9.0e-3, loss_tangent=0.04)


def gaussian(times, peak, centre, width=20e-12):
    return peak * np.exp(-0.5 * ((times - centre) / width) ** 2)


# scikit-rf model
def test_loss_at_nyquist():
    assert channel.loss_db() == pytest.approx(14.0, abs=0.3)


def test_loss_rises_with_frequency():
    losses = [channel.loss_db(frequency) for frequency in (1e9, 4e9, 8e9, 16e9)]
    assert losses == sorted(losses) and losses[0] > 1.0


def test_lossless_short_line():
    assert abs(channel.loss_db(line=LOSSLESS, pad=0)) < 0.01


def test_dc_is_series_resistance():
    expected = 2 * 50 / (100 + channel.LINE.resistance * channel.LINE.length)
    assert abs(channel.s21([0.0])[0]) == pytest.approx(expected, rel=1e-4)


def test_pulse_of_a_lossless_line():
    ui, edge = 62.5e-12, 20e-12
    times, values = channel.pulse_response(ui=ui, edge=edge, span=2e-9, line=LOSSLESS, pad=0)
    delay = LOSSLESS.delay()
    assert values.max() == pytest.approx(1.0, abs=0.02)
    assert np.interp(delay + edge / 2, times, values) == pytest.approx(0.5, abs=0.03)
    assert np.interp(delay + edge / 2 + ui, times, values) == pytest.approx(0.5, abs=0.03)
    assert abs(np.interp(delay + ui + edge + 10e-12, times, values)) < 0.03


def test_solved_length_matches_line():
    assert channel.solve_length() == pytest.approx(channel.LINE.length, rel=0.01)


# branch fits
def test_skin_branches_follow_square_root():
    pairs, extra = channel.skin_branches()
    frequencies = np.logspace(8.5, 10.5, 30)
    s = 2j * np.pi * frequencies
    fitted = sum(resistance * s * inductance / (resistance + s * inductance) for resistance, inductance in pairs)
    assert np.allclose(fitted.real, channel.LINE.skin * np.sqrt(frequencies), rtol=0.05)
    assert 0 <= extra < 0.05 * channel.LINE.inductance


def test_dielectric_branches_follow_loss_tangent():
    pairs, plain = channel.dielectric_branches()
    frequencies = np.logspace(8.5, 10.5, 30)
    s = 2j * np.pi * frequencies
    admittance = s * plain + sum(s * capacitance / (1 + s * resistance * capacitance)
                                 for resistance, capacitance in pairs)
    target = channel.shunt_admittance(frequencies)
    assert np.allclose(admittance.real, target.real, rtol=0.05)
    assert np.allclose(admittance.imag, target.imag, rtol=0.005)


def test_committed_ladder_is_current():
    def tokens(text):
        words = " ".join(line for line in text.split("\n") if not line.startswith("*")).split()
        return [word.partition("=") if "=" in word else ("", "", word) for word in words]

    committed, generated = tokens(LADDER), tokens(channel.ladder_netlist())
    assert len(committed) == len(generated)
    for (key, _, value), (expected_key, _, expected) in zip(committed, generated):
        assert key == expected_key
        try:
            assert float(value) == pytest.approx(float(expected), rel=1e-4)
        except ValueError:
            assert value == expected


# ngspice ladder
def test_ladder_loss_at_nyquist(tmp_path):
    frequencies, ladder = channel.ladder_s21(LADDER, tmp_path, start=7e9, stop=9e9, points=21)
    loss = -20 * np.log10(abs(np.interp(channel.NYQUIST, frequencies, abs(ladder))))
    assert loss == pytest.approx(14.0, abs=0.3)


def test_ladder_follows_model(tmp_path):
    frequencies, ladder = channel.ladder_s21(LADDER, tmp_path, start=100e6, stop=16e9, points=160)
    error = abs(20 * np.log10(abs(ladder) / abs(channel.s21(frequencies))))
    assert error[frequencies <= 10e9].max() < 0.3
    assert error.max() < 1.0


def test_lossless_ladder(tmp_path):
    netlist = channel.ladder_netlist(LOSSLESS, segments=4)
    frequencies, ladder = channel.ladder_s21(netlist, tmp_path, start=1e9, stop=20e9, points=20, pad=0)
    assert abs(20 * np.log10(abs(ladder))).max() < 0.05


def model_pulse():
    times, values = channel.pulse_response(edge=20e-12, span=8e-9)
    keep = times <= 4e-9
    return times[keep], values[keep]


def test_ladder_pulse_matches_model(tmp_path):
    times, values = channel.ladder_pulse(LADDER, tmp_path)
    figures = channel.compare_pulses(times, values, *model_pulse())
    assert abs(figures["peak_ratio"] - 1) < 0.03
    assert abs(figures["peak_shift"]) < 2e-12
    assert channel.pulses_agree(figures)


def test_doubled_loss_fails_pulse_check(tmp_path):
    times, values = channel.ladder_pulse(channel.ladder_netlist(DOUBLED), tmp_path)
    figures = channel.compare_pulses(times, values, *model_pulse())
    assert figures["peak_ratio"] < 0.8
    assert not channel.pulses_agree(figures)


def test_broken_ladder_fails(tmp_path):
    with pytest.raises(RuntimeError):
        channel.ladder_pulse(LADDER.replace("t0 in avss", "t0 in"), tmp_path)


def test_missing_ladder_fails(tmp_path):
    with pytest.raises(RuntimeError):
        channel.ladder_s21("* no subcircuit", tmp_path, points=5)


# pulse comparison
def test_compare_known_scale_and_shift():
    times = np.arange(0, 2e-9, 0.5e-12)
    reference = gaussian(times, 0.4, 1.0e-9)
    smaller_later = gaussian(times, 0.2, 1.003e-9)
    figures = channel.compare_pulses(times, smaller_later, times, reference)
    assert figures["peak_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert figures["peak_shift"] == pytest.approx(3e-12, abs=0.05e-12)
    reverse = channel.compare_pulses(times, reference, times, smaller_later)
    assert reverse["peak_ratio"] == pytest.approx(2.0, abs=4e-3)
    assert reverse["peak_shift"] == pytest.approx(-3e-12, abs=0.05e-12)
    assert not channel.pulses_agree(figures) and not channel.pulses_agree(reverse)


def test_compare_shift_alone_is_refused():
    times = np.arange(0, 2e-9, 0.5e-12)
    early = channel.compare_pulses(times, gaussian(times, 0.4, 0.996e-9), times, gaussian(times, 0.4, 1e-9))
    assert early["peak_shift"] == pytest.approx(-4e-12, abs=0.05e-12)
    assert not channel.pulses_agree(early)


def test_compare_peak_between_samples():
    coarse = np.arange(0, 2e-9, 2e-12)
    fine = np.arange(0, 2e-9, 0.5e-12)
    figures = channel.compare_pulses(coarse, gaussian(coarse, 0.4, 1.0007e-9), fine, gaussian(fine, 0.4, 1e-9))
    assert figures["peak_shift"] == pytest.approx(0.7e-12, abs=0.1e-12)
    assert channel.pulses_agree(figures)


@pytest.mark.parametrize("times, values", [
    (np.arange(5) * 1e-12, np.array([0, 1, np.nan, 1, 0])),
    (np.arange(5) * 1e-12, np.array([0, 1, 2, 1])),
    (np.array([]), np.array([])),
    (np.arange(5) * 1e-12, np.array([4, 3, 2, 1, 0])),
    (np.array([0, 2, 1, 3, 4]) * 1e-12, np.array([0, 1, 2, 1, 0])),
])
def test_compare_refuses_garbled_pulse(times, values):
    reference_times = np.arange(5) * 1e-12
    reference = np.array([0, 1, 2, 1, 0.0])
    with pytest.raises(ValueError):
        channel.compare_pulses(times, values, reference_times, reference)
    with pytest.raises(ValueError):
        channel.compare_pulses(reference_times, reference, times, values)
