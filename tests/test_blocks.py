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
