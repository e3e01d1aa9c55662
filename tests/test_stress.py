import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import stress  # noqa: E402
from test_blocks import BODY, HEADER, raw_file, ramp_columns  # noqa: E402


def test_stress_header_moves_every_section(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = stress.stress_header(path, "ff", "bcs", 2.625, 1.14, 100.0)
    assert text.count("mos_ff") == 2 and "mos_tt" not in text
    for part in ("res", "cap", "hbt"):
        assert text.count(f"{part}_bcs") == 1 and f"{part}_typ" not in text
    assert text.count("dio_ff") == 1
    assert text.count(".temp 100.0") == 1 and ".temp 27" not in text
    assert text.count(".param vdd=2.625") == 1 and text.count(".param vdd_lv=1.14") == 1
    assert len(text.split("\n")) == len(HEADER.split("\n"))


def test_stress_header_moves_mismatch_sections(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER.replace("mos_tt", "mos_tt_mismatch"))
    text = stress.stress_header(path, "ff", "bcs", 2.625, 1.26, 100.0)
    assert text.count("mos_ff\n") == 2


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".temp 27\n", ""),
    lambda text: text.replace(".param vdd=2.5", ".param vdd = 2.5"),
    lambda text: text.replace("cornerHBT.lib hbt_typ", "cornerHBT.lib"),
    lambda text: text + ".param vdd_lv=1.2\n",
    lambda text: text.replace("cornerMOShv", "cornerMOSlv"),
    lambda text: "",
])
def test_stress_header_refuses_a_garbled_header(tmp_path, garble):
    path = tmp_path / "header.spice"
    path.write_text(garble(HEADER))
    with pytest.raises(RuntimeError):
        stress.stress_header(path, "ff", "bcs", 2.625, 1.26, 100.0)


def test_stress_points_read_every_level_and_state(tmp_path, monkeypatch):
    folder = tmp_path / "stress_hot"
    folder.mkdir()
    monkeypatch.setattr(stress.sim, "run_folder", lambda name: folder)
    monkeypatch.setattr(stress, "stress_header", lambda *arguments: "")
    monkeypatch.setattr(stress.blocks.lane, "dc_ramp", ramp_runs := RampRuns(2.625))
    found = stress.stress_points(BODY, tmp_path / "header.spice")
    assert set(found) == {(level, state) for level in ("stress_hot", "stress_hot_lv_low")
                          for state in ("balanced", "high", "low")}
    assert found[("stress_hot_lv_low", "balanced")]["bench_d"] == pytest.approx(1.14)
    assert found[("stress_hot", "high")]["scin"] == pytest.approx(2.625 - 0.8)
    assert found[("stress_hot", "low")]["data"] == 0.0
    assert ramp_runs.kinds == ["stress_balanced", "stress_high", "stress_low"]


class RampRuns:
    """lane.dc_ramp replaced by a writer of the raw file that each stress state's ramp would leave."""

    def __init__(self, vdd):
        self.vdd, self.kinds = vdd, []
        self.step = stress.blocks.lane.ramp_step(vdd)
        self.states = {f"stress_{name}": (name, clock, data, (1.26, 1.14))
                       for name, clock, data in stress.blocks.STATES}

    def __call__(self, deck, folder, name, kind, header=None):
        assert f"\ndc vbench_ref 0 {self.vdd + 3.5 * self.step:.6g} {self.step:.6g}\n" in deck
        assert header is not None
        self.kinds.append(kind)
        raw_file(folder / f"{name}.raw", ramp_columns(self.states[name], vdd=self.vdd, step=self.step))
        return ""


def test_is_corner_takes_the_stress_corner_alone():
    corners = stress.sim.CORNERS
    assert stress.blocks.is_corner(dict(corners["fast_cold"]), stress.STRESS_CORNER)
    for name in ("typ", "slow_hot", "slow_cold"):
        assert not stress.blocks.is_corner(dict(corners[name]), stress.STRESS_CORNER)
    # one figure off, in either direction, is another corner
    for key, value in (("temp", 100.0), ("vdd", 2.5), ("hbt", "typ")):
        moved = dict(corners["fast_cold"], **{key: value})
        assert not stress.blocks.is_corner(moved, stress.STRESS_CORNER)


def corner_environment(monkeypatch, tmp_path, name, header=HEADER):
    """The bench at corner name outside sign-off, with its own header in tmp_path and no ngspice."""
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("LEYTRA_CORNER", name)
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setattr(stress.sim, "run_folder", lambda folder: tmp_path)
    monkeypatch.setattr(stress.sim, "header_and_cells", lambda folder: (tmp_path / "header.spice", None))

    def no_run(*arguments, **options):
        raise AssertionError("the stress bench ran a deck off its corner")

    monkeypatch.setattr(stress.sim, "run", no_run)
    monkeypatch.setattr(stress.blocks, "operating_deck", lambda: ("body", ["xlane_xquad", "xlane_xctle"]))


@pytest.mark.parametrize("name", ["typ", "slow_hot", "slow_cold"])
def test_other_corners_read_the_header_and_run_nothing(monkeypatch, tmp_path, capsys, name):
    corner_environment(monkeypatch, tmp_path, name)
    monkeypatch.setattr(sys, "argv", ["stress.py"])
    stress.main()
    printed = capsys.readouterr().out.strip().split("\n")
    assert printed[0] == "stress_deck_instances = 2"
    assert printed[1].startswith(f"note: the hot stress decks are not run at {name}:")
    assert "once, at fast_cold" in printed[1]
    assert printed[2].startswith("stress_cpu_s = ") and len(printed) == 3


def test_other_corners_refuse_a_garbled_netlist(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path, "slow_hot")

    def garbled():
        raise ValueError("the netlist holds no subcircuit lane")

    monkeypatch.setattr(stress.blocks, "operating_deck", garbled)
    with pytest.raises(ValueError):
        stress.measure()


def test_other_corners_refuse_a_garbled_header(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path, "typ", header=HEADER.replace(".temp 27\n", ""))
    with pytest.raises(RuntimeError):
        stress.measure()


def test_stress_corner_prints_the_worst_of_the_states(monkeypatch, tmp_path, capsys):
    corner_environment(monkeypatch, tmp_path, "fast_cold")
    volts = {("stress_hot", "balanced"): 1.50, ("stress_hot", "high"): 1.70, ("stress_hot", "low"): 1.55,
             ("stress_hot_lv_low", "balanced"): 1.61, ("stress_hot_lv_low", "high"): 1.52,
             ("stress_hot_lv_low", "low"): 1.58}
    monkeypatch.setattr(stress, "stress_points", lambda body, header: volts)
    monkeypatch.setattr(stress.blocks, "stress_figures",
                        lambda vce, lines: ({"clock_input": {"vce_min": 0.5, "vce_max": vce, "vbc_max": vce - 1.3,
                                                              "lv_max": 1.2}}, {}))
    stress.measure()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["stress_deck_instances"] == "2"
    assert printed["stress_hot_vce_max_v"] == "1.700" and printed["stress_hot_lv_low_vce_max_v"] == "1.610"
    assert printed["stress_hot_vbc_max_v"] == "0.400" and printed["stress_hot_lv_max_v"] == "1.200"
    assert printed["stress_hot_vce_max_high_v"] == "1.700" and printed["stress_hot_lv_low_vce_max_balanced_v"] == "1.610"
    assert printed["stress_hot_vce_max_low_v"] == "1.550"
    assert printed["stress_hot_vce_max_clock_input_v"] == "1.700"
    assert printed["stress_hot_lv_low_vce_max_clock_input_v"] == "1.610"


def test_stress_corner_refuses_a_missing_state(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path, "fast_cold")
    volts = {(level, state): 1.5 for level in ("stress_hot", "stress_hot_lv_low") for state in ("balanced", "high")}
    monkeypatch.setattr(stress, "stress_points", lambda body, header: volts)
    monkeypatch.setattr(stress.blocks, "stress_figures",
                        lambda vce, lines: ({"clock_input": {"vce_min": 0.5, "vce_max": vce, "vbc_max": 0.2,
                                                              "lv_max": 1.2}}, {}))
    with pytest.raises(RuntimeError, match="three states"):
        stress.measure()
