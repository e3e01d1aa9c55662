from pathlib import Path

import pytest

from leytra import flow_report

CASES = Path(__file__).resolve().parent / "cases"
SLOW = "sg13g2_stdcell_slow_1p08V_125C.lib"


def slow_report():
    return (CASES / "flow_report_slow.txt").read_text()


def rows_reversed(text, name):
    start = text.index(f"report {name}\n") + len(f"report {name}\n")
    end = text.index(f"report end {name}")
    return text[:start] + "\n".join(reversed(text[start:end].splitlines())) + "\n" + text[end:]


# corner report

def test_worst_slacks_of_a_known_report():
    setup, hold = flow_report.corner_slacks(slow_report(), "slow", SLOW)
    assert setup == pytest.approx(0.12)
    assert hold == pytest.approx(0.053)


def test_worst_is_found_with_rows_in_either_order():
    text = rows_reversed(rows_reversed(slow_report(), "setup"), "hold")
    assert flow_report.corner_slacks(text, "slow", SLOW) == pytest.approx((0.12, 0.053))


def test_a_negative_slack_is_the_worst():
    text = slow_report().replace("1.0500 (MET)", "-0.3000 (VIOLATED)")
    text = text.replace("report worst setup_ns = 1.2e-10", "report worst setup_ns = -3.0e-10")
    setup, _ = flow_report.corner_slacks(text, "slow", SLOW)
    assert setup == pytest.approx(-0.3)


def test_a_verdict_that_disagrees_with_its_slack_fails():
    text = slow_report().replace("1.0500 (MET)", "-1.0500 (MET)")
    with pytest.raises(flow_report.ReportError, match="verdict"):
        flow_report.corner_slacks(text, "slow", SLOW)


def test_the_table_must_agree_with_the_run_worst():
    text = slow_report().replace("report worst setup_ns = 1.2e-10", "report worst setup_ns = 2.1e-10")
    with pytest.raises(flow_report.ReportError, match="worst setup"):
        flow_report.corner_slacks(text, "slow", SLOW)


def test_the_other_corner_or_library_fails():
    with pytest.raises(flow_report.ReportError, match="corner fast"):
        flow_report.corner_slacks(slow_report(), "fast", SLOW)
    with pytest.raises(flow_report.ReportError, match="did not load"):
        flow_report.corner_slacks(slow_report(), "slow", "sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_a_clock_of_the_wrong_period_fails():
    text = slow_report().replace("word_clk period_ns = 8.000000", "word_clk period_ns = 4.000000")
    with pytest.raises(flow_report.ReportError, match="word_clk"):
        flow_report.corner_slacks(text, "slow", SLOW)


def test_unannotated_drivers_fail():
    text = slow_report().replace("Found 0 unannotated drivers.", "Found 12 unannotated drivers.")
    with pytest.raises(flow_report.ReportError, match="lack parasitics"):
        flow_report.corner_slacks(text, "slow", SLOW)


def test_a_missing_section_fails():
    text = slow_report()
    text = text[:text.index("report hold\n")] + text[text.index("report end hold\n") + 16:]
    with pytest.raises(flow_report.ReportError, match="hold section"):
        flow_report.corner_slacks(text, "slow", SLOW)


def test_a_garbled_table_fails():
    text = slow_report()
    start = text.index("report setup\n") + 13
    end = text.index("report end setup")
    text = text[:start] + "Endpoint  Slack\n-- garbled --\n" + text[end:]
    with pytest.raises(flow_report.ReportError, match="no setup endpoint"):
        flow_report.corner_slacks(text, "slow", SLOW)


def test_an_empty_report_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.corner_slacks("", "slow", SLOW)


# derate

def test_derate_of_a_known_sdc():
    assert flow_report.derate_pct((CASES / "flow_derate.sdc").read_text()) == pytest.approx(5.0)


def test_the_smaller_derate_is_taken_in_either_order():
    sdc = ("set_timing_derate -early -cell_delay 0.9700\nset_timing_derate -early -net_delay 0.9000\n"
           "set_timing_derate -late -cell_delay 1.0800\nset_timing_derate -late -net_delay 1.0600\n")
    assert flow_report.derate_pct(sdc) == pytest.approx(3.0)
    assert flow_report.derate_pct("\n".join(reversed(sdc.splitlines()))) == pytest.approx(3.0)


def test_a_late_derate_alone_fails():
    with pytest.raises(flow_report.ReportError, match="early"):
        flow_report.derate_pct("set_timing_derate -late 1.0500\n")


def test_a_derate_on_cells_alone_fails():
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    with pytest.raises(flow_report.ReportError, match="net delays"):
        flow_report.derate_pct(sdc)


def test_a_garbled_derate_fails():
    with pytest.raises(flow_report.ReportError, match="unreadable"):
        flow_report.derate_pct("set_timing_derate -early zero\nset_timing_derate -late 1.05\n")


# route

def test_violations_of_a_known_route():
    log = (CASES / "flow_route_log.txt").read_text()
    assert flow_report.route_violations(log, "") == 0


def test_violations_are_the_last_iteration_and_match_the_drc_report():
    log = (CASES / "flow_route_log.txt").read_text().replace("Number of violations = 0.", "Number of violations = 2.")
    report = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal1 spacing\n  srcs: net3\n"
    assert flow_report.route_violations(log, report) == 2
    with pytest.raises(flow_report.ReportError, match="lists 1"):
        flow_report.route_violations(log, "violation type: Short\n")


def test_an_unfinished_route_fails():
    log = (CASES / "flow_route_log.txt").read_text().replace("Complete detail routing", "Stopped")
    with pytest.raises(flow_report.ReportError, match="completed"):
        flow_report.route_violations(log, "")


def test_a_route_log_without_a_count_fails():
    with pytest.raises(flow_report.ReportError, match="no violation count"):
        flow_report.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
