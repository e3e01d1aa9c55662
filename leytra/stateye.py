"""Statistical eye at the data sampler from the pulse response, with offset and timing jitter."""

from typing import NamedTuple

import numpy as np
from scipy.special import ndtr

UI = 62.5e-12
RESOLUTION = 0.25e-3
RJ_UI_RMS = 0.01
PERIOD_PS = 125.0
CODES = 64


class StatEye(NamedTuple):
    phase: np.ndarray        # sampling instants of bit 0, absolute, s
    main: np.ndarray         # main cursor at each phase, V
    level: np.ndarray        # ISI bin centres, V
    cdf: np.ndarray          # P(ISI <= level) at each phase and bin
    centre: float            # where the locked loop puts the data sampler, s
    step: float


class Jitter(NamedTuple):
    rj_rms: float            # s
    dual_dirac_pp: tuple     # s, each a dual-Dirac term


# cursors

def edge_lock(pulse, ui=UI):
    """Where a bang-bang loop puts the edge sampler on random data: the instant s after the pulse's peak at which
    p(s) = p(s - ui), so that early and late votes balance."""
    peak = int(np.argmax(pulse.volts))
    stride = int(round(ui / pulse.step))
    index = np.arange(peak, min(peak + stride + 1, pulse.volts.size))
    difference = pulse.volts[index] - pulse.volts[index - stride]
    below = np.flatnonzero(difference <= 0)
    if difference[0] <= 0 or below.size == 0:
        raise ValueError("the pulse has no balance point within one UI after its peak")
    last = below[0]
    fraction = difference[last - 1] / (difference[last - 1] - difference[last])
    return float(pulse.time[index[last - 1]] + fraction * pulse.step)


def cursors(pulse, phase, ui=UI, tolerance=RESOLUTION / 2):
    """Pulse samples at phase + k ui for every k that matters, main cursor (k = 0) in a column of its own.

    Cursors are dropped from both ends for as long as the dropped ones add up to at most tolerance of
    worst-case ISI at every phase.
    """
    stride = ui / pulse.step
    if abs(stride - round(stride)) > 1e-6:
        raise ValueError(f"the pulse step {pulse.step:.4g} s does not divide one UI")
    first = int(np.floor((pulse.time[0] - phase.min()) / ui))
    last = int(np.ceil((pulse.time[-1] - phase.max()) / ui))
    k = np.arange(first, last + 1)
    samples = np.interp(phase[:, None] + k[None, :] * ui, pulse.time, pulse.volts, left=0.0, right=0.0)
    main = samples[:, k == 0][:, 0]
    others = samples[:, k != 0]

    size = np.abs(others).max(axis=0) / 2
    head = np.cumsum(size)
    tail = np.cumsum(size[::-1])[::-1]
    keep = (head > tolerance) & (tail > tolerance)
    return main, others[:, keep]


def isi_cdf(others, resolution=RESOLUTION):
    """Distribution of sum(a_k h_k), a_k = +-1/2 equally likely, on a grid of levels, at each phase.

    Each cursor splits the mass at +-h/2, shared linearly between the two nearest bins so that no level is biased.
    """
    reach = np.abs(others).sum(axis=1).max() / 2
    bins = int(np.ceil(reach / resolution)) + 2
    level = np.arange(-bins, bins + 1) * resolution
    pdf = np.zeros((others.shape[0], level.size))
    pdf[:, bins] = 1.0

    # Small cursors go first, so that most of them work on a narrow window of levels. Rows that shift by the
    # same whole number of bins move together.
    spread = 0
    for column in others.T[np.argsort(np.abs(others).max(axis=0))]:
        shift = np.abs(column) / 2 / resolution
        whole = np.floor(shift).astype(int)
        part = (shift - whole)[:, None]
        spread = min(spread + whole.max() + 1, bins)
        window = slice(bins - spread, bins + spread + 1)
        current = pdf[:, window]
        size = current.shape[1]
        moved = np.zeros_like(current)
        for offset in np.unique(whole):
            rows = np.flatnonzero(whole == offset)
            density, share = current[rows], part[rows]
            for step, weight in ((offset, 1 - share), (offset + 1, share)):
                moved[rows, step:] += weight * density[:, :size - step]
                moved[rows, :size - step] += weight * density[:, step:]
        pdf[:, window] = 0.5 * moved
    return level, np.minimum(np.cumsum(pdf, axis=1), 1.0)


def build(pulse, ui=UI, resolution=RESOLUTION):
    """The statistical eye over two UI around the data sampler's place when the loop is locked."""
    centre = edge_lock(pulse, ui) - ui / 2
    stride = int(round(ui / pulse.step))
    middle = int(round((centre - pulse.time[0]) / pulse.step))
    index = np.arange(middle - stride, middle + stride + 1)
    if index[0] < 0 or index[-1] >= pulse.time.size:
        raise ValueError("the pulse window does not hold two UI around its eye")
    phase = pulse.time[index]
    main, others = cursors(pulse, phase, ui, resolution / 2)
    level, cdf = isi_cdf(others, resolution)
    return StatEye(phase, main, level, cdf, float(centre), float(pulse.step))


# error rates

def _below(level, cdf, values):
    """P(ISI < values[i, j]) at phase i, by linear interpolation of the CDF."""
    rows = np.arange(cdf.shape[0])[:, None]
    position = np.clip((values - level[0]) / (level[1] - level[0]), 0, level.size - 1)
    lower = np.floor(position).astype(int)
    upper = np.minimum(lower + 1, level.size - 1)
    part = position - lower
    return (1 - part) * cdf[rows, lower] + part * cdf[rows, upper]


def ber_curve(eye, threshold=0.0):
    """BER at each phase of the eye with no jitter, sampler threshold (or offset) in volts.

    BER = (P(h0/2 + ISI < threshold) + P(-h0/2 + ISI > threshold)) / 2. The ISI is symmetric, so the sign of
    the threshold does not matter.
    """
    values = np.stack([threshold - eye.main / 2, -threshold - eye.main / 2], axis=1)
    return 0.5 * _below(eye.level, eye.cdf, values).sum(axis=1)


def jitter(inputs, include_curves=False, rj_ui_rms=RJ_UI_RMS, ui=UI):
    """Timing jitter for a corner: random, supply-induced and, where no loop run carries them, the curves'.

    The supply term is a dual-Dirac of the peak-to-peak that the corner's inputs carry. There is no default,
    so inputs without a measured figure are refused. The curves' term is a dual-Dirac of the largest D0 step's
    distance from PERIOD_PS / CODES, which a loop dithering across that step adds to the data sampler's place.
    """
    terms = [1e-12 * measured_supply_jitter_ps(inputs)]
    if include_curves:
        terms.append(1e-12 * curve_error_pp_ps(inputs))
    return Jitter(rj_ui_rms * ui, tuple(terms))


def measured_supply_jitter_ps(inputs):
    supply = inputs.supply_jitter_pp_ps
    if supply is None:
        raise ValueError(f"the {inputs.corner} model inputs ({inputs.source}) carry no measured supply-induced "
                         "jitter (supply_jitter_pp_ps is null), and the model assumes none: measure it at the "
                         "corner and pass it with the inputs")
    return float(supply)


def curve_error_pp_ps(inputs):
    steps = np.mod(np.diff(np.append(inputs.d0_instant_ps, inputs.d0_instant_ps[0])) + PERIOD_PS / 2,
                   PERIOD_PS) - PERIOD_PS / 2
    return float(np.max(np.abs(steps - PERIOD_PS / CODES)))


def kernel(jitter_terms, step):
    """Jitter density on the phase grid: Gaussian bins convolved with each dual-Dirac."""
    sigma = jitter_terms.rj_rms
    if sigma > 0:
        reach = int(np.ceil(8.5 * sigma / step))
        edges = (np.arange(-reach, reach + 2) - 0.5) * step
        weights = np.diff(ndtr(edges / sigma))
    else:
        weights = np.ones(1)
    for peak_to_peak in jitter_terms.dual_dirac_pp:
        shift = peak_to_peak / 2 / step
        whole = int(shift)
        part = shift - whole
        dirac = np.zeros(2 * whole + 3)
        for sign in (1, -1):
            dirac[whole + 1 + sign * whole] += 0.5 * (1 - part)
            dirac[whole + 1 + sign * (whole + 1)] += 0.5 * part
        weights = np.convolve(weights, dirac)
    return weights / weights.sum()


def ber_jittered(eye, jitter_terms, threshold=0.0):
    """BER at each phase of the eye with the jitter, taken as 0.5 beyond the eye's two UI."""
    weights = kernel(jitter_terms, eye.step)
    reach = weights.size // 2
    padded = np.concatenate([np.full(reach, 0.5), ber_curve(eye, threshold), np.full(reach, 0.5)])
    return np.convolve(padded, weights[::-1], mode="valid")


def ber_at(eye, jitter_terms, offsets_ui, threshold=0.0, ui=UI):
    """Mean BER over data sampling places given as offsets from the eye's centre in UI (one per bit).

    Places more than half a UI away are slips, with a BER of 0.5.
    """
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    curve = ber_jittered(eye, jitter_terms, threshold)
    index = np.rint((eye.centre + offsets_ui * ui - eye.phase[0]) / eye.step).astype(int)
    inside = (np.abs(offsets_ui) <= 0.5) & (index >= 0) & (index < curve.size)
    counts = np.bincount(index[inside], minlength=curve.size)
    return float((counts @ curve + 0.5 * np.count_nonzero(~inside)) / offsets_ui.size)


# eye opening

def eye_height(eye, jitter_terms, target=1e-12, offsets_ui=(0.0,), ui=UI):
    """Vertical opening at the target BER for the sampling places given (as in ber_at), in volts.

    The top of the opening is the level below which a one falls with probability target, and the bottom is its
    mirror, because the ISI is symmetric. The sampler's offset does not enter: it is the opening at the input.
    """
    offsets_ui = np.asarray(offsets_ui, dtype=float)
    weights = kernel(jitter_terms, eye.step)
    reach = weights.size // 2
    index = np.rint((eye.centre + offsets_ui * ui - eye.phase[0]) / eye.step).astype(int)
    if np.any(index - reach < 0) or np.any(index + reach >= eye.phase.size):
        raise ValueError("the sampling places and their jitter leave the eye's two UI")
    counts = np.bincount(index, minlength=eye.phase.size) / index.size
    share = np.convolve(counts, weights, mode="same")
    rows = np.flatnonzero(share > 0)

    low, high = eye.level[0] - eye.main.max(), eye.level[-1] + eye.main.max()
    for _ in range(60):
        middle = (low + high) / 2
        below = _below(eye.level, eye.cdf[rows], (middle - eye.main[rows] / 2)[:, None])[:, 0]
        if share[rows] @ below > target:
            high = middle
        else:
            low = middle
    return 2 * low
