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
vcin scin bench_ref dc -0.4 sin(-0.4 -0.4 8e+09 0)
vcqp scqp bench_ref dc -0.4 sin(-0.4 0.4 8e+09 3.125e-11)
vcqn scqn bench_ref dc -0.4 sin(-0.4 -0.4 8e+09 3.125e-11)
vthi0 sthi0 dvss dc {vdd_lv*0}
vthi15 sthi15 dvss dc {vdd_lv*1}
vdata data bench_ground pwl(
+ 0.000000e+00 0  3.250000e-10 0
+ )
vmeter_dvdd_x dvdd dvdd_x 0
"""
HIGH = ("high", 1.0, 1.0, None)
STRESS_LOW = ("low", -1.0, 0.0, (1.26, 1.14))


def test_moved_body_holds_clocks_and_data_at_the_state():
    text, checks = blocks.moved_body(BODY, 2.5, HIGH)
    assert "vbench_ref bench_ramp 0 dc 2.5" in text
    assert "bbench_ref bench_ref bench_ground v=min(v(bench_ramp), 2.5)" in text
    assert "vcip scip bench_ref dc 0\n" in text and "vcin scin bench_ref dc -0.8\n" in text
    assert "vcqp scqp bench_ref dc 0\n" in text and "vcqn scqn bench_ref dc -0.8\n" in text
    assert "vdata data bench_ground dc 1\n" in text and "sin(" not in text and "pwl(" not in text
    assert "vbench_d bench_d bench_ground dc {vdd_lv}" in text and "dvdd_level" not in text
    assert ("scqn", "bench_ref", "clock", -0.4, -0.4) in checks and ("data", "bench_ground", "data", 0.0, 1.0) in checks
    assert ("bench_ref", "bench_ground", "ramp", 0.0, 1.0) in checks and len(checks) == 6
    text, _ = blocks.moved_body(BODY, 2.5, ("balanced", 0.0, 0.5, None))
    assert "vcip scip bench_ref dc -0.4\n" in text and "vdata data bench_ground dc 0.5\n" in text


def test_moved_body_puts_every_dvdd_level_on_the_ramp():
    text, checks = blocks.moved_body(BODY, 2.625, STRESS_LOW, 0.05)
    assert "bdvdd_level dvdd_level 0 v=pwl(v(bench_ramp), 0, 1.26, 2.625, 1.26, 2.775, 1.14, 2.825, 1.14)" in text
    assert "bbench_d bench_d bench_ground v=1*v(dvdd_level)" in text
    assert "bthi0 sthi0 dvss v=0*v(dvdd_level)" in text and "bthi15 sthi15 dvss v=1*v(dvdd_level)" in text
    assert "vmeter_dvdd_x dvdd dvdd_x 0" in text and "vdd_lv" not in text
    assert "vcip scip bench_ref dc -0.8\n" in text and "vdata data bench_ground dc 0\n" in text
    assert ("sthi15", "dvss", "level", 0.0, 1.0) in checks and ("sthi0", "dvss", "level", 0.0, 0.0) in checks


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("vbench_ref bench_ref bench_ground dc {vdd}\n", ""),
    lambda text: text.replace("vthi15 sthi15 dvss dc {vdd_lv*1}", "vthi15 sthi15 dvss dc {2*vdd_lv}"),
    lambda text: text.replace("{vdd_lv}", "1.2").replace("{vdd_lv*0}", "0").replace("{vdd_lv*1}", "1.2"),
    lambda text: text.replace("vcqn scqn bench_ref dc -0.4 sin(-0.4 -0.4 8e+09 3.125e-11)\n", ""),
    lambda text: text.replace("vcqn scqn bench_ref dc -0.4 sin(-0.4", "vcqn scqn bench_ref dc 0 sin(-0.4"),
    lambda text: text.replace("3.250000e-10 0\n", "3.250000e-10 1\n"),
    lambda text: text.replace("vdata data bench_ground pwl(", "vdrive data bench_ground pwl("),
])
def test_moved_body_refuses_a_source_left_off_the_ramp(garble):
    with pytest.raises(RuntimeError):
        blocks.moved_body(garble(BODY), 2.625, STRESS_LOW, 0.05)


def raw_file(path, columns):
    """An ascii raw file of a DC sweep with the given {variable: values}."""
    names = list(columns)
    count = len(columns[names[0]])
    head = ["Title: * stress", "Plotname: DC transfer characteristic", f"No. Variables: {len(names)}",
            f"No. Points: {count}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
             for index, name in enumerate(names)]
    values = []
    for index in range(count):
        values.append(f" {index}\t{columns[names[0]][index]:.15e}")
        values += [f"\t{columns[name][index]:.15e}" for name in names[1:]]
    path.write_text("\n".join(head + ["Values:"] + values) + "\n")


def ramp_columns(point, vdd=2.5, step=0.05, shift=None, stop=None):
    """A ramp to vdd at the point's states, then DVDD12's fall if the point has two levels."""
    name, clock, data, levels = point
    sweep = [index * step for index in range(round(vdd / step) + 1)]
    if levels is not None:
        sweep += [vdd + index * step for index in range(1, blocks.STRESS_LV_STEPS + 1)]
    sweep = sweep[:stop]
    ref = [min(value, vdd) for value in sweep]
    columns = {"v(v-sweep)": sweep, "v(bench_ref)": ref, "v(bench_ground)": [0.0] * len(sweep),
               "v(dvss)": [0.0] * len(sweep)}
    for node, sign in (("scip", 1), ("scin", -1), ("scqp", 1), ("scqn", -1)):
        columns[f"v({node})"] = [supply - 0.4 + sign * 0.4 * clock for supply in ref]
    columns["v(data)"] = [data] * len(sweep)
    if levels is not None:
        high, low = levels
        level = [high if value <= vdd else high + (low - high) * (value - vdd) / (blocks.STRESS_LV_STEPS * step)
                 for value in sweep]
        for node, bit in (("bench_d", 1), ("sthi0", 0), ("sthi15", 1)):
            columns[f"v({node})"] = [bit * value for value in level]
    columns["v(xlane.n1)"] = [0.5 + index for index in range(len(sweep))]
    columns["i(vmeter_dvdd_x)"] = [-0.1] * len(sweep)
    if shift:
        columns[shift[0]][shift[1]] += 0.01
    return columns


def test_read_ramp_reads_the_end_of_a_corner_ramp(tmp_path):
    _, checks = blocks.moved_body(BODY, 2.5, HIGH)
    raw_file(tmp_path / "ramp.raw", ramp_columns(HIGH))
    found = blocks.read_ramp(tmp_path / "ramp.raw", HIGH, checks, 2.5, 0.05)
    volts, values = found[None]
    assert volts["xlane.n1"] == 50.5 and volts["scip"] == pytest.approx(2.5) and volts["data"] == 1.0
    assert values[("i(vmeter_dvdd_x)", "current")] == -0.1


def test_read_ramp_reads_both_dvdd_levels(tmp_path):
    _, checks = blocks.moved_body(BODY, 2.625, STRESS_LOW, 0.05)
    raw_file(tmp_path / "ramp.raw", ramp_columns(STRESS_LOW, vdd=2.625, step=0.0525))
    found = blocks.read_ramp(tmp_path / "ramp.raw", STRESS_LOW, checks, 2.625, 0.0525)
    assert found[1.26][0]["xlane.n1"] == 50.5 and found[1.26][0]["bench_d"] == pytest.approx(1.26)
    assert found[1.14][0]["xlane.n1"] == 53.5 and found[1.14][0]["bench_d"] == pytest.approx(1.14)
    assert found[1.14][0]["scin"] == pytest.approx(2.625)


@pytest.mark.parametrize("garble", [
    dict(shift=("v(scip)", 53)),
    dict(shift=("v(data)", 50)),
    dict(shift=("v(bench_ref)", 53)),
    dict(shift=("v(bench_d)", 50)),
    dict(shift=("v(sthi15)", 53)),
    dict(stop=-1),
    dict(stop=50),
])
def test_read_ramp_refuses_a_point_off_its_state_or_supply(tmp_path, garble):
    _, checks = blocks.moved_body(BODY, 2.625, STRESS_LOW, 0.05)
    raw_file(tmp_path / "ramp.raw", ramp_columns(STRESS_LOW, vdd=2.625, step=0.0525, **garble))
    with pytest.raises(RuntimeError):
        blocks.read_ramp(tmp_path / "ramp.raw", STRESS_LOW, checks, 2.625, 0.0525)


def test_read_ramp_refuses_a_corner_ramp_that_stops_early(tmp_path):
    _, checks = blocks.moved_body(BODY, 2.5, HIGH)
    raw_file(tmp_path / "ramp.raw", ramp_columns(HIGH, stop=-1))
    with pytest.raises(RuntimeError):
        blocks.read_ramp(tmp_path / "ramp.raw", HIGH, checks, 2.5, 0.05)


def test_read_ramp_refuses_a_missing_source_node(tmp_path):
    _, checks = blocks.moved_body(BODY, 2.5, HIGH)
    columns = ramp_columns(HIGH)
    del columns["v(data)"]
    raw_file(tmp_path / "ramp.raw", columns)
    with pytest.raises(RuntimeError):
        blocks.read_ramp(tmp_path / "ramp.raw", HIGH, checks, 2.5, 0.05)


def test_read_ramp_refuses_a_cut_raw_file(tmp_path):
    _, checks = blocks.moved_body(BODY, 2.5, HIGH)
    raw_file(tmp_path / "ramp.raw", ramp_columns(HIGH))
    (tmp_path / "ramp.raw").write_text((tmp_path / "ramp.raw").read_text().rsplit("\n", 3)[0])
    with pytest.raises(RuntimeError):
        blocks.read_ramp(tmp_path / "ramp.raw", HIGH, checks, 2.5, 0.05)


LATCH = """.subckt latch d ck q avdd vbias
xq1 q d track 0 npn13g2
xq5 track ck tail 0 npn13g2
xq6 hold ckb tail 0 npn13g2
xq3 hold q hold 0 npn13g2
xq7 tail vbias degen 0 npn13g2
.ends latch
"""


def test_stress_figures_find_tails_and_clock_pairs(monkeypatch):
    monkeypatch.setattr(blocks, "lane_text", lambda: LATCH)
    volts = {"a": 0.5, "ck": 1.5, "avdd": 2.5, "x.q": 2.2, "x.track": 1.35, "x.hold": 1.3, "x.tail": 0.62,
             "x.degen": 0.08, "x.ckb": 1.5, "vbias": 0.9}
    cells, headroom = blocks.stress_figures(volts, ["x a ck x.q avdd vbias latch"])
    assert headroom["tail_vce_min"] == pytest.approx(0.54)
    assert headroom["clock_pair_vce_min"] == pytest.approx(0.68)
    assert headroom["clock_pair_vbc_max"] == pytest.approx(0.2)
    assert cells["latch"]["vce_max"] == pytest.approx(0.85)


def test_stress_figures_need_every_node(monkeypatch):
    monkeypatch.setattr(blocks, "lane_text", lambda: LATCH)
    volts = {"a": 0.5, "ck": 1.5, "avdd": 2.5, "x.q": 2.2, "x.track": 1.35, "x.hold": 1.3, "x.tail": 0.62,
             "x.ckb": 1.5, "vbias": 0.9}
    with pytest.raises(ValueError):
        blocks.stress_figures(volts, ["x a ck x.q avdd vbias latch"])


def test_worst_picks_each_side_in_both_orders():
    first = ({"ctle": {"vce_max": 1.3, "vce_min": 0.7, "vbc_max": 0.2}},
             {"tail_vce_min": 0.6, "clock_pair_vce_min": 0.5, "clock_pair_vbc_max": 0.1})
    second = ({"ctle": {"vce_max": 1.4, "vce_min": 0.8, "vbc_max": 0.1}, "tree_first": {"lv_max": 1.2}},
              {"tail_vce_min": 0.55, "clock_pair_vce_min": 0.52, "clock_pair_vbc_max": 0.15})
    for points in ([first, second], [second, first]):
        cells, headroom = blocks.worst(points)
        assert cells == {"ctle": {"vce_max": 1.4, "vce_min": 0.7, "vbc_max": 0.2}, "tree_first": {"lv_max": 1.2}}
        assert headroom == {"tail_vce_min": 0.55, "clock_pair_vce_min": 0.5, "clock_pair_vbc_max": 0.15}
        assert blocks.totals(cells) == {"vce_min": 0.7, "vce_max": 1.4, "vbc_max": 0.2, "lv_max": 1.2}


def test_worst_needs_a_point():
    with pytest.raises(RuntimeError):
        blocks.worst([])


def test_is_corner_takes_the_energy_corner_alone():
    corners = blocks.sim.CORNERS
    assert blocks.is_corner(dict(corners["typ"]), blocks.ENERGY_CORNER)
    for name in ("slow_hot", "slow_cold", "fast_cold"):
        assert not blocks.is_corner(dict(corners[name]), blocks.ENERGY_CORNER)
    # one figure off, in either direction, is another corner
    for key, value in (("temp", -20.0), ("vdd", 2.625), ("hbt", "wcs")):
        moved = dict(corners["typ"], **{key: value})
        assert not blocks.is_corner(moved, blocks.ENERGY_CORNER)


def test_is_corner_refuses_a_corner_with_missing_figures():
    figures = dict(blocks.sim.CORNERS["typ"])
    del figures["hbt"]
    with pytest.raises(RuntimeError):
        blocks.is_corner(figures, blocks.ENERGY_CORNER)
