"""Board channel: an RLGC line with skin and dielectric loss between two 200 fF pads."""

import os
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

UI = 62.5e-12
NYQUIST = 8e9
TARGET_LOSS_DB = 14.0
PORT_IMPEDANCE = 50.0
PAD_CAPACITANCE = 200e-15

# ladder realization
SEGMENTS = 30
BRANCHES = 5
BAND = (100e6, 40e9)

# The dielectric follows the wideband Debye model (Djordjevic and Sarkar) between these
# frequencies, so the flat loss tangent comes with the slowly falling capacitance that a causal
# line needs. The ladder's R-C branches give that fall anyway.
DIELECTRIC_BAND = (1e6, 1e12)


@dataclass(frozen=True)
class Line:
    resistance: float        # ohm/m at DC
    skin: float              # ohm/(m sqrt(Hz)), so R = skin * sqrt(f)
    inductance: float        # H/m, external
    capacitance: float       # F/m at the reference frequency
    loss_tangent: float      # at the reference frequency
    length: float            # m
    reference: float = NYQUIST

    def delay(self):
        return self.length * np.sqrt(self.inductance * self.capacitance)


# 50 ohm stripline of about 75 um by 18 um rough copper in a glass-epoxy laminate. The length
# sets 14.0 dB at 8 GHz with the two pads.
LINE = Line(resistance=12.0, skin=4.5e-3, inductance=330e-9, capacitance=132e-12, loss_tangent=0.02,
            length=0.208)


# line model
def series_impedance(frequencies, line=LINE):
    """Z per metre: DC resistance, skin impedance with its internal inductance, and L."""
    frequencies = np.asarray(frequencies, dtype=float)
    return (line.resistance + line.skin * np.sqrt(frequencies) * (1 + 1j)
            + 2j * np.pi * frequencies * line.inductance)


def _debye_shape(frequencies):
    low, high = DIELECTRIC_BAND
    frequencies = np.asarray(frequencies, dtype=float)
    return np.log((high + 1j * frequencies) / (low + 1j * frequencies)) / np.log(high / low)


def complex_capacitance(frequencies, line=LINE):
    """C(f) - jG(f)/(2 pi f) per metre, holding the given C and loss tangent at the reference."""
    shape = _debye_shape(line.reference)
    spread = -line.loss_tangent * line.capacitance / shape.imag
    high_frequency = line.capacitance - spread * shape.real
    return high_frequency + spread * _debye_shape(frequencies)


def shunt_admittance(frequencies, line=LINE):
    return 2j * np.pi * np.asarray(frequencies, dtype=float) * complex_capacitance(frequencies, line)


def network(frequencies, line=LINE, pad=PAD_CAPACITANCE):
    """The scikit-rf two-port: 50 ohm port, pad, line, pad, 50 ohm port."""
    import skrf
    from skrf.media import DefinedGammaZ0

    # DC is taken at 1 Hz, where S21 is within 1e-5 of its DC value.
    frequencies = np.maximum(np.asarray(frequencies, dtype=float), 1.0)
    grid = skrf.Frequency.from_f(frequencies, unit="Hz")
    impedance, admittance = series_impedance(frequencies, line), shunt_admittance(frequencies, line)
    media = DefinedGammaZ0(grid, z0_port=PORT_IMPEDANCE, z0=np.sqrt(impedance / admittance),
                           gamma=np.sqrt(impedance * admittance))
    trace = media.line(line.length, "m")
    if pad == 0:
        return trace
    shunt = DefinedGammaZ0(grid, z0=PORT_IMPEDANCE).shunt_capacitor(pad)
    return shunt ** trace ** shunt


def s21(frequencies, line=LINE, pad=PAD_CAPACITANCE):
    return network(frequencies, line, pad).s[:, 1, 0]


def loss_db(frequency=NYQUIST, line=LINE, pad=PAD_CAPACITANCE):
    """Insertion loss in dB, positive, from 50 ohm to 50 ohm."""
    return float(-20 * np.log10(abs(s21([frequency], line, pad)[0])))


def pulse_response(ui=UI, edge=0.0, step=0.5e-12, span=20e-9, line=LINE, pad=PAD_CAPACITANCE):
    """Far-end voltage for a 1 V one-UI pulse launched into the line, that is S21 times the pulse.

    The pulse is a trapezoid starting at t = 0 whose edges take edge (0 to 100%) and whose 50%
    points are ui apart. A source of 2 V behind 50 ohm launches 1 V. Returns times and voltages.
    """
    points = int(round(span / step))
    df = 1 / (points * step)
    frequency = np.arange(points // 2 + 1) * df
    pulse = ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * (ui + edge))
    response = np.fft.irfft(s21(frequency, line, pad) * pulse, points) * points * df
    return np.arange(points) * step, response


def solve_length(line=LINE, target=TARGET_LOSS_DB, frequency=NYQUIST):
    """Length that gives the target loss, the rest of line kept."""
    low, high = 0.01, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        if loss_db(frequency, replace(line, length=middle)) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ladder branches
def _band(count=200):
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), count)


def _skin_columns(corners, frequencies):
    columns = [(1j * frequencies / corner) / (1 + 1j * frequencies / corner) for corner in corners]
    return columns + [2j * np.pi * frequencies]


def _dielectric_columns(corners, frequencies):
    return [1 / (1 + 1j * frequencies / corner) for corner in corners] + [np.ones_like(frequencies)]


def _fit(columns_of, target, logs):
    """Non-negative weights of the columns at corners 10**logs, fitted in relative error."""
    from scipy.optimize import nnls

    frequencies = _band()
    goal = target(frequencies)
    matrix = np.array(columns_of(10 ** np.asarray(logs), frequencies)).T
    scaled = matrix / abs(goal)[:, None]
    values, _ = nnls(np.vstack([scaled.real, scaled.imag]), np.concatenate([(goal / abs(goal)).real,
                                                                          (goal / abs(goal)).imag]))
    fitted = matrix @ values
    return values, np.concatenate([fitted.real / goal.real - 1, fitted.imag / goal.imag - 1])


def _corners(columns_of, target, count):
    from scipy.optimize import least_squares

    start = np.linspace(np.log10(BAND[0]) - 0.3, np.log10(BAND[1]) + 0.1, count)
    logs = least_squares(lambda logs: _fit(columns_of, target, logs)[1], start, bounds=(6.0, 12.0)).x
    return 10 ** logs, _fit(columns_of, target, logs)[0]


def skin_branches(line=LINE, count=BRANCHES):
    """Parallel R-L pairs in series, per metre, whose sum follows skin*sqrt(f)*(1+j) over BAND.

    Returns the (R, L) pairs and the series inductance that the fit adds.
    """
    if line.skin == 0:
        return [], 0.0
    corners, values = _corners(_skin_columns, lambda f: line.skin * np.sqrt(f) * (1 + 1j), count)
    pairs = [(value, value / (2 * np.pi * corner)) for corner, value in zip(corners, values) if value > 0]
    return pairs, float(values[-1])


def dielectric_branches(line=LINE, count=BRANCHES):
    """Series R-C pairs in shunt, per metre, and the plain shunt C, fitted to complex_capacitance."""
    if line.loss_tangent == 0:
        return [], line.capacitance
    corners, values = _corners(_dielectric_columns, lambda f: complex_capacitance(f, line), count)
    pairs = [(1 / (2 * np.pi * corner * value), value) for corner, value in zip(corners, values) if value > 0]
    return pairs, float(values[-1])


def ladder_netlist(line=LINE, segments=SEGMENTS, branches=BRANCHES, name="channel"):
    """One side as a SPICE subcircuit: lossless T lines with the loss lumped between them.

    The T lines carry L and the plain C, so the ladder keeps the exact delay of the line and
    needs no LC sections for it. Each joint carries one segment's series R, skin pairs and
    dielectric pairs. Half segments of line sit at both ends.
    """
    piece = line.length / segments
    skin, extra = skin_branches(line, branches)
    dielectric, plain = dielectric_branches(line, branches)
    impedance = np.sqrt((line.inductance + extra) / plain)
    delay = piece * np.sqrt((line.inductance + extra) * plain)
    lines = [f".subckt {name} in out avss"]

    def trace(index, start, end, share):
        lines.append(f"t{index} {start} avss {end} avss z0={impedance:.6g} td={delay * share:.6g} rel=10")

    trace(0, "in", "p1", 0.5)
    for index in range(1, segments + 1):
        node = f"p{index}"
        if line.resistance > 0:
            lines.append(f"r{index} {node} k{index}_0 {line.resistance * piece:.6g}")
            node = f"k{index}_0"
        for branch, (resistance, inductance) in enumerate(skin):
            following = f"k{index}_{branch + 1}"
            lines.append(f"rs{index}_{branch} {node} {following} {resistance * piece:.6g}")
            lines.append(f"ls{index}_{branch} {node} {following} {inductance * piece:.6g}")
            node = following
        for branch, (resistance, capacitance) in enumerate(dielectric):
            lines.append(f"rg{index}_{branch} {node} g{index}_{branch} {resistance / piece:.6g}")
            lines.append(f"cg{index}_{branch} g{index}_{branch} avss {capacitance * piece:.6g}")
        last = index == segments
        trace(index, node, "out" if last else f"p{index + 1}", 0.5 if last else 1.0)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ngspice runs of the ladder
def _ngspice(deck, folder, name):
    """Runs a deck that needs no kit models, one thread. Returns the log; raises on any failure."""
    from leytra.sim import is_failure

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if is_failure(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def _read(path, columns):
    if not Path(path).exists():
        raise RuntimeError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise RuntimeError(f"unexpected data in {path}: shape {data.shape}")
    return data


def _bench(netlist, source, pad):
    pads = f"cnear in 0 {pad}\ncfar out 0 {pad}\n" if pad else ""
    return (f"{netlist}\n{source}\nrsource src in {PORT_IMPEDANCE}\nxline in out 0 channel\n"
            f"rload out 0 {PORT_IMPEDANCE}\n{pads}")


def ladder_s21(netlist, folder, start=100e6, stop=30e9, points=300, pad=PAD_CAPACITANCE):
    """AC run of the ladder between 50 ohm ports and pads. Returns frequencies and S21."""
    deck = (f"Channel ladder AC\n{_bench(netlist, 'vsource src 0 dc 0 ac 1', pad)}"
            f".control\nac lin {points} {start} {stop}\nwrdata ladder_ac.txt v(out)\n.endc\n.end\n")
    _ngspice(deck, folder, "ladder_ac")
    data = _read(Path(folder) / "ladder_ac.txt", 3)
    if len(data) != points:
        raise RuntimeError(f"AC run gave {len(data)} points, not {points}")
    return data[:, 0], 2 * (data[:, 1] + 1j * data[:, 2])


def ladder_pulse(netlist, folder, ui=UI, edge=20e-12, stop=4e-9, step=0.5e-12, pad=PAD_CAPACITANCE):
    """Transient of a 2 V one-UI pulse from 50 ohm through the ladder. Returns times and far-end volts."""
    source = f"vsource src 0 pulse(0 2 0 {edge} {edge} {ui - edge} 1)"
    deck = (f"Channel ladder pulse\n{_bench(netlist, source, pad)}"
            f".control\ntran {step} {stop} 0 {step}\nwrdata ladder_pulse.txt v(out)\n.endc\n.end\n")
    _ngspice(deck, folder, "ladder_pulse")
    data = _read(Path(folder) / "ladder_pulse.txt", 2)
    if data[-1, 0] < stop * (1 - 1e-6):
        raise RuntimeError(f"pulse run stopped at {data[-1, 0]:.4g} s")
    return data[:, 0], data[:, 1]


# pulse comparison
def _peak(times, values):
    """Largest sample and its time, refined by a parabola through its neighbours."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 3:
        raise ValueError("a pulse needs matching time and value arrays of three points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values)) and np.all(np.diff(times) > 0)):
        raise ValueError("a pulse needs finite values at rising times")
    index = int(np.argmax(values))
    if index in (0, len(values) - 1):
        raise ValueError("the pulse peaks at the edge of its window")
    left, middle, right = values[index - 1:index + 2]
    curvature = left - 2 * middle + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    spacing = (times[index + 1] - times[index - 1]) / 2
    return middle - 0.25 * (left - right) * offset, times[index] + offset * spacing


def compare_pulses(times, values, reference_times, reference_values):
    """Peak ratio, peak shift (s, positive when later) and worst difference over the reference peak."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    reference_times = np.asarray(reference_times, dtype=float)
    reference_values = np.asarray(reference_values, dtype=float)
    peak, when = _peak(times, values)
    reference_peak, reference_when = _peak(reference_times, reference_values)
    if reference_peak <= 0:
        raise ValueError("the reference pulse has no positive peak")
    start, stop = max(times[0], reference_times[0]), min(times[-1], reference_times[-1])
    grid = reference_times[(reference_times >= start) & (reference_times <= stop)]
    difference = np.interp(grid, times, values) - np.interp(grid, reference_times, reference_values)
    return dict(peak_ratio=peak / reference_peak, peak_shift=when - reference_when,
                worst_difference=float(abs(difference).max() / reference_peak))


PULSE_TOLERANCE = dict(peak_ratio=0.03, peak_shift=2e-12, worst_difference=0.05)


def pulses_agree(figures, tolerance=PULSE_TOLERANCE):
    return (abs(figures["peak_ratio"] - 1) <= tolerance["peak_ratio"]
            and abs(figures["peak_shift"]) <= tolerance["peak_shift"]
            and figures["worst_difference"] <= tolerance["worst_difference"])
