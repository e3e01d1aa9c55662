"""The logic bench's readers and its Icarus reset count."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lock(ppm, value):
    return {"case": "lock_from_reset", "ppm": ppm, "seed": 1, "lock_time_us": value}


def test_results_count_failures_and_leave_out_skips():
    ran, failed = logic.read_results(CASES / "logic_results.xml")
    assert len(ran) == 2 and failed == ["out_of_range/ppm=1000"]


def test_garbled_or_empty_results_fail(tmp_path):
    garbled = tmp_path / "results.xml"
    garbled.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchFailure):
        logic.read_results(garbled)
    garbled.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(logic.BenchFailure):
        logic.read_results(garbled)
    with pytest.raises(logic.BenchFailure):
        logic.read_results(tmp_path / "absent.xml")


def test_figures_take_the_worst_lock_in_either_order():
    base = [{"case": "latency", "latency_words": 5},
            {"case": "no_transitions", "timeout_flagged": True},
            {"case": "out_of_range", "ppm": 1000, "timeout_flagged": False}]
    for order in ([lock(200, 6.1), lock(200, 7.7)], [lock(200, 7.7), lock(200, 6.1)]):
        values = logic.figures(base + order + [lock(-200, 5.0)], ["a"], [])
        assert values["lock_time_plus200_us"] == 7.7 and values["lock_time_minus200_us"] == 5.0
        assert values["timeouts_flagged"] == 1 and values["latency_words"] == 5


def hold(case, ppm, *values):
    names = ("first_worst_ui", "second_worst_ui") if case == "hold_track_hold" else ("worst_phase_error_ui",)
    return {"case": case, "ppm": ppm, **dict(zip(names, values))}


def test_figures_take_the_worst_hold_error_in_either_order():
    base = [{"case": "latency", "latency_words": 5}, hold("hold_after_lock", -200, 0.05)]
    cases = [hold("hold_after_lock", 200, 0.11), hold("fixed_then_hold", 200, 0.07),
             hold("hold_track_hold", 200, 0.09, 0.16)]
    for order in (cases, cases[::-1]):
        values = logic.figures(base + order, ["a"], [])
        assert values["hold_error_plus200_ui"] == 0.16 and values["hold_error_minus200_ui"] == 0.05
    values = logic.figures(base + [hold("hold_track_hold", 200, 0.19, 0.08)], ["a"], [])
    assert values["hold_error_plus200_ui"] == 0.19


def test_missing_hold_figure_gives_no_value():
    values = logic.figures([{"case": "latency", "latency_words": 5}, hold("hold_after_lock", 200, None)],
                           ["a"], [])
    assert values["hold_error_plus200_ui"] != values["hold_error_plus200_ui"]
    assert values["hold_error_minus200_ui"] != values["hold_error_minus200_ui"]
    with pytest.raises(logic.BenchFailure):
        logic.figures([{"case": "latency", "latency_words": 5}, {"case": "fixed_then_hold", "ppm": 200}],
                      ["a"], [])


def test_unlocked_case_gives_no_lock_time_and_missing_latency_fails():
    values = logic.figures([{"case": "latency", "latency_words": 5}, lock(200, None)], ["a"], ["a"])
    assert values["failures"] == 1 and values["lock_time_plus200_us"] != values["lock_time_plus200_us"]
    with pytest.raises(logic.BenchFailure):
        logic.figures([lock(200, 6.0)], ["a"], [])


def test_empty_record_fails(tmp_path):
    empty = tmp_path / "record.jsonl"
    empty.write_text("")
    with pytest.raises(logic.BenchFailure):
        logic.read_record(empty)


def test_reset_count_is_zero_and_catches_an_unreset_register(tmp_path):
    assert shutil.which("iverilog"), "iverilog is needed for the reset test"
    sources = logic.rtl_sources()
    assert logic.reset_unknown_outputs(tmp_path, sources) == 0

    # a copy of the encoder whose Gray output of the I slice has lost its reset value
    copy = tmp_path / "rtl"
    copy.mkdir()
    for source in sources:
        (copy / source.name).write_text(source.read_text())
    encoder = copy / "leytra_encoder.sv"
    text = encoder.read_text()
    assert "      gray_i_o      <= 2'b00;\n" in text
    encoder.write_text(text.replace("      gray_i_o      <= 2'b00;\n", "", 1))
    planted = [copy / source.name for source in sources]
    assert logic.reset_unknown_outputs(tmp_path, planted) == 2


def test_bench_reports_a_missing_tool(monkeypatch, capsys):
    monkeypatch.setattr(logic, "TOOLS", ("nokit-simulator",))
    assert logic.main() != 0
    assert "nokit-simulator" in capsys.readouterr().out


def test_listed_misses_leave_the_failures_figure_and_others_stay(monkeypatch):
    monkeypatch.setattr(logic, "LISTED_MISSES", ("lock_within_range",))
    base = [{"case": "latency", "latency_words": 5}]
    ran = ["lock_within_range/ppm=-300", "lock_within_range/ppm=300", "lock_from_reset/ppm=200"]
    values = logic.figures(base, ran, ["lock_within_range/ppm=-300", "lock_from_reset/ppm=200"])
    assert values["failures"] == 1 and values["listed_misses"] == ["lock_within_range/ppm=-300"]
    values = logic.figures(base, ran, ["lock_within_range_extra/ppm=1", "hold_after_lock/ppm=200"])
    assert values["failures"] == 2 and values["listed_misses"] == []
    assert not logic.listed("hold_after_lock/ppm=200/seed=1/entry=128")


def test_no_case_is_a_listed_miss_today():
    assert logic.LISTED_MISSES == ()
    values = logic.figures([{"case": "latency", "latency_words": 5}], ["hold_at_lock/ppm=-200/seed=2/entry=0"],
                           ["hold_at_lock/ppm=-200/seed=2/entry=0"])
    assert values["failures"] == 1 and values["listed_misses"] == []


def test_hold_at_lock_counts_in_the_hold_figures_and_needs_its_value():
    base = [{"case": "latency", "latency_words": 5}]
    cases = [hold("hold_at_lock", -200, 0.23), hold("hold_after_lock", -200, 0.15), hold("hold_at_lock", 200, 0.12)]
    for order in (cases, cases[::-1]):
        values = logic.figures(base + order, ["a"], [])
        assert values["hold_error_minus200_ui"] == 0.23 and values["hold_error_plus200_ui"] == 0.12
    with pytest.raises(logic.BenchFailure):
        logic.figures(base + [{"case": "hold_at_lock", "ppm": 200}], ["a"], [])
