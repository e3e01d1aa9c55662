import pytest

from leytra import netlist

DECK = """
.subckt pair inp inn outp outn avdd avss w=1
xq1 outn inp tail avss npn13G2 Nx=1
xq2 outp inn tail avss npn13G2 Nx=1
xm1 outp inp avss avss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt top a b c d vdd vss
x1 a b c d vdd vss pair
.ends
xtop in1 in2 o1 o2 vdd 0 top
"""


def volts(tail=1.0, out_low=1.5):
    return {"in1": 1.9, "in2": 1.8, "o1": 2.5, "o2": out_low, "vdd": 2.5, "xtop.x1.tail": tail}


def test_flatten_names_nodes_hierarchically():
    devices = netlist.flatten(*netlist.parse(DECK))
    assert [device.path for device in devices] == ["xtop.x1.xq1", "xtop.x1.xq2", "xtop.x1.xm1"]
    assert devices[0].nodes == {"c": "o2", "b": "in1", "e": "xtop.x1.tail", "s": "0"}


def test_stress_known_answer():
    figures = netlist.stress(netlist.flatten(*netlist.parse(DECK)), volts())["xtop"]
    # xq1: c=o2 1.5, b=1.9, e=1.0 -> vce 0.5, vbc 0.4; xq2: c=o1 2.5, b=1.8 -> vce 1.5, vbc -0.7
    assert figures["vce_min"] == pytest.approx(0.5)
    assert figures["vce_max"] == pytest.approx(1.5)
    assert figures["vbc_max"] == pytest.approx(0.4)
    assert figures["lv_max"] == pytest.approx(2.5)


def test_stress_picks_worst_in_either_order():
    devices = netlist.flatten(*netlist.parse(DECK))
    low = netlist.stress(devices, volts(out_low=1.5))["xtop"]
    swapped = dict(volts(), o1=1.5, o2=2.5)
    high = netlist.stress(devices, swapped)["xtop"]
    assert low["vce_min"] == pytest.approx(high["vce_min"])
    assert low["vbc_max"] == pytest.approx(0.4)
    assert high["vbc_max"] == pytest.approx(0.3)


def test_missing_voltage_fails():
    devices = netlist.flatten(*netlist.parse(DECK))
    partial = volts()
    del partial["xtop.x1.tail"]
    with pytest.raises(ValueError):
        netlist.stress(devices, partial)


def test_garbled_netlists_fail():
    with pytest.raises(ValueError):
        netlist.parse(".subckt a x y\nx1 x y b\n")
    with pytest.raises(ValueError):
        netlist.flatten(*netlist.parse(DECK.replace("x1 a b c d vdd vss pair", "x1 a b c d vdd pair")))


def test_read_op():
    log = "v1#branch = -1.0e-03\nxtop.x1.tail = 9.5e-01\nin1 = 1.9\n"
    assert netlist.read_op(log) == {"xtop.x1.tail": 0.95, "in1": 1.9}
    with pytest.raises(ValueError):
        netlist.read_op("nothing here")


def test_to_cells_brings_cells_to_the_top():
    lines = netlist.to_cells(*netlist.parse(DECK), cells={"pair"})
    assert lines == ["xtop_x1 in1 in2 o1 o2 vdd 0 pair"]
    deeper = netlist.to_cells(*netlist.parse(DECK), cells=set())
    assert deeper[0].startswith("xtop_x1_xq1 o2 in1 xtop_x1_tail 0 npn13g2")


def test_instances_names_ports_as_ngspice_does():
    found = netlist.instances(*netlist.parse(DECK), cell="pair")
    assert found == [("xtop.x1", {"inp": "in1", "inn": "in2", "outp": "o1", "outn": "o2", "avdd": "vdd", "avss": "0"})]
    assert netlist.instances(*netlist.parse(DECK), cell="nothing") == []
