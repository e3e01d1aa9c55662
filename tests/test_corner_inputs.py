"""Loader of the corner model inputs."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import model_inputs  # noqa: E402

CASES = ROOT / "tests" / "cases"
VALID = CASES / "model_inputs_typ.json"


def garbled(tmp_path, change):
    table = json.loads(VALID.read_text())
    change(table)
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(table))
    return path


class TestLoad:
    def test_valid_case(self):
        inputs = model_inputs.load(VALID)
        assert inputs.corner == "typ" and inputs.source == "schematic"
        assert inputs.d0_instant_ps.shape == (64,) and inputs.e0_instant_ps.shape == (64,)
        assert inputs.aperture_ps == {0: 4.2, 22: 4.5, 43: 4.1}
        assert inputs.edge_window_ps == (-2.5, 1.5)
        assert inputs.worst_offset_mv == pytest.approx(3.1)
        assert inputs.supply_jitter_pp_ps == pytest.approx(1.8)
        assert inputs.ctle_gain[0].real == pytest.approx(0.5, rel=1e-3)

    def test_round_trip(self, tmp_path):
        inputs = model_inputs.load(VALID)
        model_inputs.save(inputs, tmp_path / "again.json")
        again = model_inputs.load(tmp_path / "again.json")
        assert np.array_equal(again.ctle_gain, inputs.ctle_gain)
        assert np.array_equal(again.e0_instant_ps, inputs.e0_instant_ps)
        assert again.edge_window_ps == inputs.edge_window_ps

    @pytest.mark.parametrize("offsets", [[1.2, -3.1, 0.4, 2.2], [-3.1, 1.2, 2.2, 0.4], [3.1, -1.2, 0.4, -2.2]])
    def test_worst_offset_in_any_order(self, tmp_path, offsets):
        path = garbled(tmp_path, lambda table: table.update(offset_mv=offsets))
        assert model_inputs.load(path).worst_offset_mv == pytest.approx(3.1)

    def test_supply_jitter_may_be_null(self, tmp_path):
        path = garbled(tmp_path, lambda table: table.update(supply_jitter_pp_ps=None))
        assert model_inputs.load(path).supply_jitter_pp_ps is None

    def test_ideal(self):
        ideal = model_inputs.CornerInputs.ideal()
        assert np.allclose(ideal.d0_instant_ps[1:] - ideal.d0_instant_ps[:-1], 125 / 64)
        assert np.allclose(np.mod(ideal.e0_instant_ps - ideal.d0_instant_ps, 125), 31.25)
        assert np.all(ideal.ctle_gain == 1) and ideal.worst_offset_mv == 0
        assert ideal.edge_window_ps == (0.0, 0.0)


class TestRefuses:
    @pytest.mark.parametrize("name", ["model_inputs_short_curve.json", "model_inputs_truncated.json",
                                      "no_such_file.json"])
    def test_case_files(self, name):
        with pytest.raises(ValueError):
            model_inputs.load(CASES / name)

    @pytest.mark.parametrize("change", [
        lambda table: table.pop("offset_mv"),
        lambda table: table.pop("supply_jitter_pp_ps"),
        lambda table: table["ctle"].pop("gain_imag"),
        lambda table: table.update(extra=1),
        lambda table: table.update(corner="nokit_typ"),
        lambda table: table.update(source="measured"),
        lambda table: table.update(e0_instant_ps=table["e0_instant_ps"] + [1.0]),
        lambda table: table["d0_instant_ps"].__setitem__(5, 125.0),
        lambda table: table["d0_instant_ps"].__setitem__(5, -0.1),
        lambda table: table["d0_instant_ps"].__setitem__(5, "7"),
        lambda table: table["e0_instant_ps"].__setitem__(9, float("nan")),
        lambda table: table["ctle"].update(frequency_hz=table["ctle"]["frequency_hz"][::-1]),
        lambda table: table["ctle"].update({key: value[1:] for key, value in table["ctle"].items()}),
        lambda table: table["ctle"].update({key: value[:-1] for key, value in table["ctle"].items()}),
        lambda table: table["ctle"].update({key: value[::2] for key, value in table["ctle"].items()}),
        lambda table: table["ctle"].update(gain_real=[-value for value in table["ctle"]["gain_real"]]),
        lambda table: table["ctle"].update(gain_real=[1e3 * value for value in table["ctle"]["gain_real"]]),
        lambda table: table.update(aperture_ps={}),
        lambda table: table.update(aperture_ps={"64": 4.0}),
        lambda table: table.update(aperture_ps={"code0": 4.0}),
        lambda table: table.pop("edge_window_ps"),
        lambda table: table["edge_window_ps"].pop("repeat"),
        lambda table: table["edge_window_ps"].update(hold=0.0),
        lambda table: table["edge_window_ps"].update(change="-2.5"),
        lambda table: table["edge_window_ps"].update(repeat=float("nan")),
        lambda table: table["edge_window_ps"].update(change=-31.25),
        lambda table: table.update(edge_window_ps=[-2.5, 1.5]),
        lambda table: table.update(offset_mv=[1.0, 150.0, 0.0, 0.0]),
        lambda table: table.update(offset_seeds=[11, 12, 13]),
        lambda table: table.update(offset_seeds=[11, 11, 13, 14]),
        lambda table: table.update(offset_seeds=[11, 12.5, 13, 14]),
        lambda table: table.update(supply_jitter_pp_ps=-1.0),
        lambda table: table.update(supply_jitter_pp_ps="1.8"),
    ])
    def test_garbled(self, tmp_path, change):
        with pytest.raises(ValueError):
            model_inputs.load(garbled(tmp_path, change))
