"""Per-corner inputs of the model, as the blocks bench measures them."""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from leytra import sim

CODES = 64
PERIOD_PS = 125.0
UI_PS = 62.5
SOURCES = ("schematic", "extracted")
KEYS = {"corner", "source", "ctle", "d0_instant_ps", "e0_instant_ps", "aperture_ps", "edge_window_ps", "offset_mv",
        "offset_seeds", "supply_jitter_pp_ps"}
CTLE_KEYS = {"frequency_hz", "gain_real", "gain_imag"}
WINDOW_KEYS = {"change", "repeat"}

# ranges a measured file must keep
CTLE_BAND_HZ = (10e6, 40e9)
POINTS_PER_DECADE = 20
GAIN_LIMIT = 100.0
APERTURE_LIMIT_PS = UI_PS
WINDOW_LIMIT_PS = UI_PS / 2
OFFSET_LIMIT_MV = 100.0


@dataclass(frozen=True)
class CornerInputs:
    corner: str
    source: str
    frequency_hz: np.ndarray
    ctle_gain: np.ndarray
    d0_instant_ps: np.ndarray
    e0_instant_ps: np.ndarray
    aperture_ps: dict = field(default_factory=dict)
    edge_window_ps: tuple = (0.0, 0.0)
    offset_mv: np.ndarray = field(default_factory=lambda: np.zeros(1))
    offset_seeds: tuple = (1,)
    supply_jitter_pp_ps: float | None = None

    @classmethod
    def ideal(cls, corner="typ"):
        """A flat unit-gain front end, interpolator on its ideal steps, no offset and no supply jitter."""
        frequency = np.logspace(7, np.log10(CTLE_BAND_HZ[1]), 1 + 3 * POINTS_PER_DECADE + 12)
        d0 = np.arange(CODES) * PERIOD_PS / CODES
        return cls(corner=corner, source="ideal", frequency_hz=frequency, ctle_gain=np.ones(frequency.size, complex),
                   d0_instant_ps=d0, e0_instant_ps=np.mod(d0 + UI_PS / 2, PERIOD_PS), aperture_ps={},
                   edge_window_ps=(0.0, 0.0), offset_mv=np.zeros(1), offset_seeds=(1,), supply_jitter_pp_ps=0.0)

    @property
    def worst_offset_mv(self):
        return float(np.max(np.abs(self.offset_mv)))

    def to_json(self):
        return {"corner": self.corner, "source": self.source,
                "ctle": {"frequency_hz": self.frequency_hz.tolist(), "gain_real": self.ctle_gain.real.tolist(),
                         "gain_imag": self.ctle_gain.imag.tolist()},
                "d0_instant_ps": self.d0_instant_ps.tolist(), "e0_instant_ps": self.e0_instant_ps.tolist(),
                "aperture_ps": {str(code): value for code, value in self.aperture_ps.items()},
                "edge_window_ps": dict(zip(("change", "repeat"), self.edge_window_ps)),
                "offset_mv": self.offset_mv.tolist(), "offset_seeds": list(self.offset_seeds),
                "supply_jitter_pp_ps": self.supply_jitter_pp_ps}


# checks

def _numbers(values, name, count=None):
    if not isinstance(values, list) or not values:
        raise ValueError(f"{name} must be a non-empty list, not {type(values).__name__}")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in values):
        raise ValueError(f"{name} holds an entry that is not a number")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if count is not None and array.size != count:
        raise ValueError(f"{name} has {array.size} entries, not {count}")
    return array


def _keys(table, expected, name):
    if not isinstance(table, dict):
        raise ValueError(f"{name} must be an object")
    missing, unknown = expected - set(table), set(table) - expected
    if missing:
        raise ValueError(f"{name} lacks {', '.join(sorted(missing))}")
    if unknown:
        raise ValueError(f"{name} has unknown keys {', '.join(sorted(unknown))}")


def _ctle(table):
    _keys(table, CTLE_KEYS, "ctle")
    frequency = _numbers(table["frequency_hz"], "ctle frequency_hz")
    real = _numbers(table["gain_real"], "ctle gain_real", frequency.size)
    imag = _numbers(table["gain_imag"], "ctle gain_imag", frequency.size)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("ctle frequency_hz must be positive and rising")
    low, high = CTLE_BAND_HZ
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ValueError(f"ctle sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:g} to {high:g} Hz")

    # The widest step may not exceed a twentieth of a decade, with room for rounding in the sweep.
    widest = float(np.max(np.log10(frequency[1:] / frequency[:-1])))
    if widest > 1.05 / POINTS_PER_DECADE:
        raise ValueError(f"ctle sweep has a step of {widest:.3f} decade, fewer than {POINTS_PER_DECADE} points a decade")
    gain = real + 1j * imag
    if np.any(np.abs(gain) > GAIN_LIMIT) or np.any(np.abs(gain) == 0):
        raise ValueError(f"ctle gain magnitude {np.abs(gain).max():.4g} to {np.abs(gain).min():.4g} is out of range")
    if real[0] <= 0:
        raise ValueError(f"ctle gain at {frequency[0]:.4g} Hz is {gain[0]:.4g}, inverted")
    return frequency, gain


def _instants(values, name):
    instants = _numbers(values, name, CODES)
    if np.any(instants < 0) or np.any(instants >= PERIOD_PS):
        raise ValueError(f"{name} must lie in [0, {PERIOD_PS:g}) ps")
    return instants


def _aperture(table):
    if not isinstance(table, dict) or not table:
        raise ValueError("aperture_ps must be a non-empty object of code and value")
    aperture = {}
    for key, value in table.items():
        if not (isinstance(key, str) and key.isdigit() and int(key) < CODES):
            raise ValueError(f"aperture_ps key {key!r} is not a code from 0 to {CODES - 1}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or abs(value) >= APERTURE_LIMIT_PS:
            raise ValueError(f"aperture_ps at code {key} is {value!r}")
        aperture[int(key)] = float(value)
    return aperture


def _edge_window(table):
    _keys(table, WINDOW_KEYS, "edge_window_ps")
    window = []
    for key in ("change", "repeat"):
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or abs(value) >= WINDOW_LIMIT_PS:
            raise ValueError(f"edge_window_ps {key} is {value!r}")
        window.append(float(value))
    return tuple(window)


def _offsets(values, seeds):
    offset = _numbers(values, "offset_mv")
    if np.any(np.abs(offset) > OFFSET_LIMIT_MV):
        raise ValueError(f"offset_mv reaches {np.abs(offset).max():.4g} mV")
    if not isinstance(seeds, list) or len(seeds) != offset.size:
        raise ValueError(f"offset_seeds must list one seed for each of the {offset.size} offsets")
    if any(isinstance(seed, bool) or not isinstance(seed, int) for seed in seeds):
        raise ValueError("offset_seeds holds an entry that is not an integer")
    if len(set(seeds)) != len(seeds):
        raise ValueError("offset_seeds repeats a seed")
    return offset, tuple(seeds)


def _supply_jitter(value):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not 0 <= value < UI_PS:
        raise ValueError(f"supply_jitter_pp_ps is {value!r}")
    return float(value)


def parse(table):
    """CornerInputs from the decoded JSON of one corner. Raises ValueError on anything missing or out of range."""
    _keys(table, KEYS, "model inputs")
    corner = table["corner"]
    if corner not in sim.CORNERS | sim.CROSSED:
        raise ValueError(f"unknown corner {corner!r}")
    if table["source"] not in SOURCES:
        raise ValueError(f"source is {table['source']!r}, not one of {', '.join(SOURCES)}")
    frequency, gain = _ctle(table["ctle"])
    offset, seeds = _offsets(table["offset_mv"], table["offset_seeds"])
    return CornerInputs(corner=corner, source=table["source"], frequency_hz=frequency, ctle_gain=gain,
                        d0_instant_ps=_instants(table["d0_instant_ps"], "d0_instant_ps"),
                        e0_instant_ps=_instants(table["e0_instant_ps"], "e0_instant_ps"),
                        aperture_ps=_aperture(table["aperture_ps"]),
                        edge_window_ps=_edge_window(table["edge_window_ps"]), offset_mv=offset, offset_seeds=seeds,
                        supply_jitter_pp_ps=_supply_jitter(table["supply_jitter_pp_ps"]))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no model inputs at {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as failure:
        raise ValueError(f"{path} is not valid JSON: {failure}") from failure
    return parse(table)


def save(inputs, path):
    Path(path).write_text(json.dumps(inputs.to_json(), indent=1) + "\n")
