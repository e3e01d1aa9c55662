import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402

HEADER = """.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=2.5
.param vdd_lv=1.2
"""


def test_stress_header_moves_every_section(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = blocks.stress_header(path, "ff", "bcs", 2.625, 1.14, 100.0)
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
    text = blocks.stress_header(path, "ff", "bcs", 2.625, 1.26, 100.0)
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
        blocks.stress_header(path, "ff", "bcs", 2.625, 1.26, 100.0)


LINES = ["xlane_xquad in avdd_xlane_xquad sampler_quad", "xlane_xconv0 a b c cml_to_cmos", "xlane_xconv1 a b c cml_to_cmos"]


def test_supply_currents_sum_each_cell():
    meters = {"vmeter_avdd_xlane_xquad": 0.015, "vmeter_avdd_xlane_xconv0": 0.0002, "vmeter_dvdd_xlane_xconv0": 0.0003,
              "vmeter_avdd_xlane_xconv1": 0.0001}
    found = blocks.supply_currents(meters, LINES)
    assert found["sampler_quad"] == pytest.approx([0.015, 0.0])
    assert found["cml_to_cmos"] == pytest.approx([0.0003, 0.0003])


def test_supply_currents_need_meters():
    with pytest.raises(RuntimeError):
        blocks.supply_currents({}, LINES)


BODY = """vbench_ref bench_ref bench_ground dc {vdd}
vbench_d bench_d bench_ground dc {vdd_lv}
vcip scip bench_ref dc -0.4 sin(-0.4 0.4 8e+09 0)
vthi0 sthi0 dvss dc {vdd_lv*0}
vthi15 sthi15 dvss dc {vdd_lv*1}
vmeter_dvdd_x dvdd dvdd_x 0
"""


def test_stress_body_puts_every_dvdd_level_on_the_ramp():
    text = blocks.stress_body(BODY, 2.625, (1.26, 1.14), 0.05, steps=3)
    assert "vbench_ref bench_ramp bench_ground dc 2.625" in text
    assert "bbench_ref bench_ref bench_ground v=min(v(bench_ramp), 2.625)" in text
    assert "bdvdd_level dvdd_level 0 v=1.26 - 0.8*max(v(bench_ramp) - 2.625, 0)" in text
    assert "bbench_d bench_d bench_ground v=1*v(dvdd_level)" in text
    assert "bthi0 sthi0 dvss v=0*v(dvdd_level)" in text and "bthi15 sthi15 dvss v=1*v(dvdd_level)" in text
    assert "vmeter_dvdd_x dvdd dvdd_x 0" in text and "vcip scip bench_ref" in text
    assert "vdd_lv" not in text


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("vbench_ref bench_ref bench_ground dc {vdd}\n", ""),
    lambda text: text.replace("vthi15 sthi15 dvss dc {vdd_lv*1}", "vthi15 sthi15 dvss dc {2*vdd_lv}"),
    lambda text: text.replace("{vdd_lv}", "1.2").replace("{vdd_lv*0}", "0").replace("{vdd_lv*1}", "1.2"),
])
def test_stress_body_refuses_a_level_left_off_the_ramp(garble):
    with pytest.raises(RuntimeError):
        blocks.stress_body(garble(BODY), 2.625, (1.26, 1.14), 0.05)


def raw_file(path, sweep, bench_ref, level):
    names = [("v(v-sweep)", "voltage"), ("v(bench_ref)", "voltage"), ("v(dvdd_level)", "voltage"),
             ("v(xlane.n1)", "voltage"), ("i(vbench_ref)", "current")]
    head = ["Title: * stress", "Plotname: DC transfer characteristic", f"No. Variables: {len(names)}",
            f"No. Points: {len(sweep)}", "Variables:"]
    head += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    values = []
    for index, row in enumerate(zip(sweep, bench_ref, level, [0.5 + k for k in range(len(sweep))], [-0.1] * len(sweep))):
        values.append(f" {index}\t{row[0]:.15e}")
        values += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(head + ["Values:"] + values) + "\n")


def stress_bench(tmp_path, monkeypatch):
    """A stress folder whose ngspice run is left to the test's raw file."""
    folder = tmp_path / "blocks_stress_hot"
    folder.mkdir()
    monkeypatch.setattr(blocks.sim, "run_folder", lambda name: folder)
    monkeypatch.setattr(blocks, "stress_header", lambda *arguments: "")
    monkeypatch.setattr(blocks.sim, "run", lambda *arguments, **options: "")
    return folder


def test_stress_points_read_both_levels(tmp_path, monkeypatch):
    folder = stress_bench(tmp_path, monkeypatch)
    sweep = [0.0, 1.3, 2.6249999, 2.675, 2.725, 2.7749999]
    raw_file(folder / "stress.raw", sweep, [0.0, 1.3, 2.6249999, 2.6249999, 2.6249999, 2.6249999],
             [1.26, 1.26, 1.26, 1.22, 1.18, 1.1400001])
    found = blocks.stress_points(BODY, tmp_path / "header.spice")
    assert found["stress_hot"] == {"bench_ref": 2.6249999, "dvdd_level": 1.26, "xlane.n1": 2.5}
    assert found["stress_hot_lv_low"]["xlane.n1"] == 5.5
    assert found["stress_hot_lv_low"]["dvdd_level"] == pytest.approx(1.14, abs=1e-6)


@pytest.mark.parametrize("ending", [
    dict(sweep=[0.0, 1.3, 2.6249999, 2.675, 2.725], level=[1.26, 1.26, 1.26, 1.22, 1.18]),
    dict(sweep=[0.0, 1.3, 2.5, 2.55, 2.6], level=[1.26, 1.26, 1.26, 1.22, 1.14]),
    dict(sweep=[0.0, 1.3, 2.6249999, 2.675, 2.725], level=[1.2, 1.2, 1.2, 1.16, 1.14]),
])
def test_stress_points_refuse_a_ramp_that_misses_a_level(tmp_path, monkeypatch, ending):
    folder = stress_bench(tmp_path, monkeypatch)
    supply = [min(value, 2.6249999) for value in ending["sweep"]]
    raw_file(folder / "stress.raw", ending["sweep"], supply, ending["level"])
    with pytest.raises(RuntimeError):
        blocks.stress_points(BODY, tmp_path / "header.spice")


def test_stress_points_refuse_a_cut_raw_file(tmp_path, monkeypatch):
    folder = stress_bench(tmp_path, monkeypatch)
    raw_file(folder / "stress.raw", [0.0, 2.6249999], [0.0, 2.6249999], [1.26, 1.14])
    (folder / "stress.raw").write_text((folder / "stress.raw").read_text().rsplit("\n", 3)[0])
    with pytest.raises(RuntimeError):
        blocks.stress_points(BODY, tmp_path / "header.spice")
