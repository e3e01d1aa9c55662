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


BODY = """vbench_ref bench_ref 0 dc {vdd}
vbench_d bench_d 0 dc {vdd_lv}
vcip scip bench_ref dc -0.4 sin(-0.4 0.4 8e+09 0)
vcin scin bench_ref dc -0.4 sin(-0.4 -0.4 8e+09 0)
vcqp scqp bench_ref dc -0.4 sin(-0.4 0.4 8e+09 3.125e-11)
vcqn scqn bench_ref dc -0.4 sin(-0.4 -0.4 8e+09 3.125e-11)
vthi0 sthi0 0 dc {vdd_lv*0}
vthi15 sthi15 0 dc {vdd_lv*1}
vdata data 0 pwl(
+ 0.000000e+00 0  3.250000e-10 0
+ )
vmeter_dvdd_x dvdd dvdd_x 0
"""
CORNER = [(*state, None) for state in blocks.STATES]
STRESS = [(("hot", name), clock, data, 1.26) for name, clock, data in blocks.STATES]
STRESS += [(("low", name), clock, data, 1.14) for name, clock, data in reversed(blocks.STATES)]


def test_schedule_times_each_move_and_hold():
    plan = blocks.schedule(CORNER)
    assert [moment for moment, _ in plan] == pytest.approx([0.0, 4e-10, 9e-10])
    assert [point[0] for _, point in plan] == ["balanced", "high", "low"]
    plan = blocks.schedule(STRESS)
    assert [moment for moment, _ in plan] == pytest.approx([0.0, 4e-10, 9e-10, 1.4e-9, 1.9e-9, 2.3e-9])


def test_schedule_refuses_a_point_that_does_not_move():
    with pytest.raises(RuntimeError):
        blocks.schedule(CORNER[:1] * 2)


def test_moved_body_puts_clocks_and_data_on_the_states():
    text, checks = blocks.moved_body(BODY, 2.5, blocks.schedule(CORNER))
    assert "vbench_ref bench_ramp 0 dc 2.5" in text
    assert "bbench_ref bench_ref 0 v=min(v(bench_ramp), 2.5)" in text
    assert "bbench_clock bench_clock 0 v=pwl(time, 0, 0, 1e-10, 1, 4e-10, 1, 6e-10, -1, 1.2e-09, -1)" in text
    assert "bbench_data bench_data 0 v=pwl(time, 0, 0.5, 1e-10, 1, 4e-10, 1, 6e-10, 0, 1.2e-09, 0)" in text
    assert "vcip scip vcip_state dc -0.4\n" in text and "sin(" not in text
    assert "bvcip_state vcip_state bench_ref v=0.4*v(bench_clock)" in text
    assert "bvcqn_state vcqn_state bench_ref v=-0.4*v(bench_clock)" in text
    assert "vdata data vdata_state dc 0" in text and "bvdata_state vdata_state 0 v=v(bench_data)" in text
    assert "vbench_d bench_d 0 dc {vdd_lv}" in text and "dvdd_level" not in text
    assert ("scqn", "bench_ref", "clock", -0.4, -0.4) in checks and ("data", "0", "data", 0.0, 1.0) in checks
    assert ("bench_ref", "0", "ramp", 0.0, 1.0) in checks and len(checks) == 6


def test_moved_body_holds_the_first_point_in_the_dc_deck():
    text, checks = blocks.moved_body(BODY, 2.625, blocks.schedule(STRESS), moving=False)
    assert "bbench_clock bench_clock 0 v=0\n" in text and "bbench_data bench_data 0 v=0.5\n" in text
    assert text.endswith("bdvdd_level dvdd_level 0 v=1.26") and "time" not in text
    assert checks == blocks.moved_body(BODY, 2.625, blocks.schedule(STRESS))[1]


def test_moved_body_puts_every_dvdd_level_on_the_plan():
    text, checks = blocks.moved_body(BODY, 2.625, blocks.schedule(STRESS))
    assert ("bdvdd_level dvdd_level 0 v=pwl(time, 0, 1.26, 1e-10, 1.26, 4e-10, 1.26, 6e-10, 1.26, 9e-10, 1.26, "
            "1.1e-09, 1.14, 1.4e-09, 1.14, 1.6e-09, 1.14, 1.9e-09, 1.14, 2e-09, 1.14, 2.6e-09, 1.14)") in text
    assert "vbench_d bench_d vbench_d_state dc 0\nbvbench_d_state vbench_d_state 0 v=1*v(dvdd_level)" in text
    assert "bvthi0_state vthi0_state 0 v=0*v(dvdd_level)" in text
    assert "bvthi15_state vthi15_state 0 v=1*v(dvdd_level)" in text
    assert "vmeter_dvdd_x dvdd dvdd_x 0" in text and "vdd_lv" not in text
    assert ("sthi15", "0", "level", 0.0, 1.0) in checks and ("sthi0", "0", "level", 0.0, 0.0) in checks


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("vbench_ref bench_ref 0 dc {vdd}\n", ""),
    lambda text: text.replace("vthi15 sthi15 0 dc {vdd_lv*1}", "vthi15 sthi15 0 dc {2*vdd_lv}"),
    lambda text: text.replace("{vdd_lv}", "1.2").replace("{vdd_lv*0}", "0").replace("{vdd_lv*1}", "1.2"),
    lambda text: text.replace("vcqn scqn bench_ref dc -0.4 sin(-0.4 -0.4 8e+09 3.125e-11)\n", ""),
    lambda text: text.replace("vcqn scqn bench_ref dc -0.4 sin(-0.4", "vcqn scqn bench_ref dc 0 sin(-0.4"),
    lambda text: text.replace("3.250000e-10 0\n", "3.250000e-10 1\n"),
    lambda text: text.replace("vdata data 0 pwl(", "vdrive data 0 pwl("),
])
def test_moved_body_refuses_a_source_left_off_the_plan(garble):
    with pytest.raises(RuntimeError):
        blocks.moved_body(garble(BODY), 2.625, blocks.schedule(STRESS))


def raw_file(path, columns, sweep=True):
    """An ascii raw file of a DC sweep or a transient with the given {variable: values}."""
    names = list(columns)
    count = len(columns[names[0]])
    head = ["Title: * stress", f"Plotname: {'DC transfer characteristic' if sweep else 'Transient Analysis'}",
            f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    head += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'time' if name == 'time' else 'voltage'}"
             for index, name in enumerate(names)]
    values = []
    for index in range(count):
        values.append(f" {index}\t{columns[names[0]][index]:.15e}")
        values += [f"\t{columns[name][index]:.15e}" for name in names[1:]]
    path.write_text("\n".join(head + ["Values:"] + values) + "\n")


def bench_columns(ref, clock, data, level=None):
    """Bench source nodes that follow the given AVDD25, clock, data and DVDD12 values."""
    columns = {"v(bench_ref)": list(ref)}
    for node, sign in (("scip", 1), ("scin", -1), ("scqp", 1), ("scqn", -1)):
        columns[f"v({node})"] = [supply - 0.4 + sign * 0.4 * state for supply, state in zip(ref, clock)]
    columns["v(data)"] = list(data)
    if level is not None:
        for node, bit in (("bench_d", 1), ("sthi0", 0), ("sthi15", 1)):
            columns[f"v({node})"] = [bit * value for value in level]
    columns["v(xlane.n1)"] = [0.5 + index for index in range(len(ref))]
    columns["i(vmeter_dvdd_x)"] = [-0.1] * len(ref)
    columns["i(lbond_a)"] = [0.08] * len(ref)
    return columns


def ramp_columns(vdd=2.5, level=None, end=None):
    sweep = [0.0, vdd / 2, vdd] if end is None else [0.0, vdd / 2, end]
    columns = {"v(v-sweep)": sweep}
    columns |= bench_columns(sweep, [0.0] * 3, [0.5] * 3, None if level is None else [level] * 3)
    return columns


def transient_columns(plan, vdd=2.5, shift=None, drift=None):
    """The transient on its 50 ps grid, each point's states from its move to the end of its hold."""
    times = [index * blocks.GRID for index in range(round(plan[-1][0] / blocks.GRID) + 1)]
    states = []
    for moment in times:
        later = [point for start, point in plan if start >= moment - blocks.HOLD_TIME - 1e-15]
        states.append(later[0] if later else plan[-1][1])
    clock = [point[1] for point in states]
    data = [point[2] for point in states]
    level = None if plan[0][1][3] is None else [point[3] for point in states]
    columns = {"time": times} | bench_columns([vdd] * len(times), clock, data, level)
    columns["v(xlane.n1)"] = [10 + state for state in clock]
    if shift:
        columns[shift[0]][shift[1]] += 0.01
    if drift:
        columns["v(xlane.n1)"][drift - 1] -= 0.01
    return columns


def test_read_ramp_checks_its_end(tmp_path):
    plan = blocks.schedule(CORNER)
    _, checks = blocks.moved_body(BODY, 2.5, plan)
    raw_file(tmp_path / "ramp.raw", ramp_columns())
    volts, values = blocks.read_ramp(tmp_path / "ramp.raw", plan, checks, 2.5)
    assert volts["xlane.n1"] == 2.5 and values[("i(vmeter_dvdd_x)", "current")] == -0.1
    raw_file(tmp_path / "ramp.raw", ramp_columns(end=2.45))
    with pytest.raises(RuntimeError):
        blocks.read_ramp(tmp_path / "ramp.raw", plan, checks, 2.5)


def test_read_transient_reads_each_state(tmp_path):
    plan = blocks.schedule(CORNER)
    _, checks = blocks.moved_body(BODY, 2.5, plan)
    raw_file(tmp_path / "states.raw", transient_columns(plan), sweep=False)
    found = blocks.read_transient(tmp_path / "states.raw", plan, checks, 2.5)
    assert set(found) == {"high", "low"}
    assert found["high"]["scip"] == pytest.approx(2.5) and found["high"]["scin"] == pytest.approx(1.7)
    assert found["low"]["scip"] == pytest.approx(1.7) and found["low"]["data"] == 0.0
    assert found["high"]["xlane.n1"] == 11 and found["low"]["xlane.n1"] == 9


@pytest.mark.parametrize("garble", [
    dict(shift=("v(scip)", 8)),
    dict(shift=("v(data)", 18)),
    dict(shift=("v(bench_ref)", 18)),
    dict(drift=8),
    dict(drift=18),
])
def test_read_transient_refuses_a_point_off_its_state_or_unsettled(tmp_path, garble):
    plan = blocks.schedule(CORNER)
    _, checks = blocks.moved_body(BODY, 2.5, plan)
    raw_file(tmp_path / "states.raw", transient_columns(plan, **garble), sweep=False)
    with pytest.raises(RuntimeError):
        blocks.read_transient(tmp_path / "states.raw", plan, checks, 2.5)


def test_read_transient_refuses_a_run_that_stops_early(tmp_path):
    plan = blocks.schedule(CORNER)
    _, checks = blocks.moved_body(BODY, 2.5, plan)
    raw_file(tmp_path / "states.raw", {name: values[:-2] for name, values in transient_columns(plan).items()},
             sweep=False)
    with pytest.raises(RuntimeError):
        blocks.read_transient(tmp_path / "states.raw", plan, checks, 2.5)


def test_read_transient_refuses_a_missing_source_node(tmp_path):
    plan = blocks.schedule(CORNER)
    _, checks = blocks.moved_body(BODY, 2.5, plan)
    columns = transient_columns(plan)
    del columns["v(data)"]
    raw_file(tmp_path / "states.raw", columns, sweep=False)
    with pytest.raises(RuntimeError):
        blocks.read_transient(tmp_path / "states.raw", plan, checks, 2.5)


def test_read_transient_refuses_a_cut_raw_file(tmp_path):
    plan = blocks.schedule(CORNER)
    _, checks = blocks.moved_body(BODY, 2.5, plan)
    raw_file(tmp_path / "states.raw", transient_columns(plan), sweep=False)
    (tmp_path / "states.raw").write_text((tmp_path / "states.raw").read_text().rsplit("\n", 3)[0])
    with pytest.raises(RuntimeError):
        blocks.read_transient(tmp_path / "states.raw", plan, checks, 2.5)


def test_start_state_sets_nodes_and_bond_wires():
    body = BODY + "lbond_a bench_a avdd 1e-09 ic={lbond_a_start}\n"
    text = blocks.start_state(body, {"xlane.n1": 1.5, "bench_ref": 2.5, "vcip_state": -0.4, "bench_clock": 0.0},
                              {("i(lbond_a)", "current"): 0.08})
    assert text == ".ic v(xlane.n1)=1.5\n.param lbond_a_start=0.08"
    with pytest.raises(RuntimeError):
        blocks.start_state(body, {"xlane.n1": 1.5}, {})


def test_stress_points_read_every_level_and_state(tmp_path, monkeypatch):
    folder = tmp_path / "blocks_stress_hot"
    folder.mkdir()
    monkeypatch.setattr(blocks.sim, "run_folder", lambda name: folder)
    monkeypatch.setattr(blocks, "stress_header", lambda *arguments: "")
    plan = blocks.schedule([(name, clock, data, 1.26 if name[0] == "stress_hot" else 1.14)
                            for name, clock, data, _ in STRESS_NAMED])

    def run(deck, folder, name, **options):
        if name == "stress":
            assert "\ndc vbench_ref 0 2.625 " in deck and "pwl(time" not in deck
            raw_file(folder / "stress.raw", ramp_columns(2.625, level=1.26))
        else:
            assert "\ntran 5e-11 2.3e-09 uic\n" in deck and " v(xlane.n1)=2.5" in deck and "pwl(time" in deck
            raw_file(folder / "stress_states.raw", transient_columns(plan, vdd=2.625), sweep=False)
        return ""

    monkeypatch.setattr(blocks.sim, "run", run)
    found = blocks.stress_points(BODY, tmp_path / "header.spice")
    assert set(found) == {(level, state) for level in ("stress_hot", "stress_hot_lv_low")
                          for state in ("balanced", "high", "low")}
    assert found[("stress_hot_lv_low", "balanced")]["bench_d"] == pytest.approx(1.14)
    assert found[("stress_hot", "high")]["scin"] == pytest.approx(2.625 - 0.8)


STRESS_NAMED = [(("stress_hot", name), clock, data, 1.26) for name, clock, data in blocks.STATES]
STRESS_NAMED += [(("stress_hot_lv_low", name), clock, data, 1.14) for name, clock, data in reversed(blocks.STATES)]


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
