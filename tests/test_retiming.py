from pathlib import Path

import numpy as np
import pytest

from leytra import retiming

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def margin_cases():
    lines = [line.split() for line in (CASES / "retiming_margins.txt").read_text().split("\n")
             if line and not line.startswith("#")]
    cases = []
    for start in range(0, len(lines), 4):
        values = {words[0]: [float(word) * PS for word in words[1:]] for words in lines[start:start + 4]}
        cases.append((values["edges"], values["changes"], values["setup"][0], values["hold"][0]))
    return cases


@pytest.mark.parametrize("edges, changes, setup, hold", margin_cases())
def test_margins_known(edges, changes, setup, hold):
    found = retiming.margins(edges, changes)
    assert found.setup == pytest.approx(setup, abs=1e-15)
    assert found.hold == pytest.approx(hold, abs=1e-15)


@pytest.mark.parametrize("edges, changes, setup, hold", margin_cases())
def test_margins_mirrored_swap_setup_and_hold(edges, changes, setup, hold):
    found = retiming.margins([-edge for edge in edges], [-change for change in changes])
    assert found.setup == pytest.approx(hold, abs=1e-15)
    assert found.hold == pytest.approx(setup, abs=1e-15)


def test_margins_ignore_edges_without_data_on_both_sides():
    found = retiming.margins([0, 125 * PS, 500 * PS], [60 * PS, 200 * PS])
    assert found.edges == 1
    assert found.setup == pytest.approx(65 * PS)


@pytest.mark.parametrize("edges, changes", [(None, [1.0]), ([], [1.0]), ([0.0, np.nan], [1.0]), (["a"], [1.0]),
                                            ([0.0], [1.0, 2.0])])
def test_margins_bad_input_fails(edges, changes):
    with pytest.raises(ValueError):
        retiming.margins(edges, changes)


def test_decide_follows_the_sign_of_p_minus_n():
    time = np.linspace(0, 250 * PS, 501)
    vp = 2.5 + 0.15 * np.sin(2 * np.pi * time / (125 * PS))
    vn = 5.0 - vp
    instants = [31.25 * PS, 93.75 * PS, 156.25 * PS]
    assert list(retiming.decide(time, vp, vn, instants)) == [1, 0, 1]
    assert list(retiming.decide(time, vn, vp, instants)) == [0, 1, 0]


@pytest.mark.parametrize("instant", [-1 * PS, 300 * PS, 62.5 * PS])
def test_decide_outside_or_at_a_crossing_fails(instant):
    time = np.linspace(0, 250 * PS, 501)
    vp = 2.5 + 0.15 * np.sin(2 * np.pi * time / (125 * PS))
    with pytest.raises(ValueError):
        retiming.decide(time, vp, 5.0 - vp, [instant])
