"""Figures of the logic's OpenROAD run: route violations, worst slack at one Liberty corner and the derate."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CLOCK_PERIODS_NS = {"clk_half": 4.0, "word_clk": 8.0}


class ReportError(ValueError):
    """A report of the flow is missing, garbled or not what was asked for."""


def route_violations(route_log, drc_report):
    """Violations left by the detailed router: its last count, which must agree with its DRC report."""
    if "Complete detail routing" not in route_log:
        raise ReportError("the detailed router's log does not show a completed routing")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", route_log, flags=re.MULTILINE)
    if not counts:
        raise ReportError("the detailed router's log gives no violation count")
    count = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != count:
        raise ReportError(f"the router counts {count} violations but its DRC report lists {listed}")
    return count


def section(text, name):
    match = re.search(rf"^report {name}\n(.*?)^report end {name}$", text, flags=re.MULTILINE | re.DOTALL)
    if match is None:
        raise ReportError(f"the timing report has no {name} section")
    return match.group(1)


def single(text, pattern, what):
    values = re.findall(pattern, text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"the timing report gives {len(values)} values of {what}, not one")
    return values[0]


def worst_slack(table, what):
    """Smallest slack of an endpoint table (report_checks -format end), each row checked against its verdict."""
    slacks = []
    for line in table.splitlines():
        match = re.search(rf"\s({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\((MET|VIOLATED)\)\s*$", line)
        if match is None:
            continue
        slack = float(match.group(3))
        if (slack < 0) != (match.group(4) == "VIOLATED"):
            raise ReportError(f"a {what} row's slack {slack} disagrees with its verdict")
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"the timing report lists no {what} endpoint")
    return min(slacks)


def corner_slacks(text, corner, liberty):
    """Worst setup and hold slack in ns from one corner's timing run of flow/report.tcl."""
    if single(text, r"^report corner = (\S+)$", "the corner") != corner:
        raise ReportError(f"the timing report is not of corner {corner}")
    if single(text, r"^report liberty = (\S+)$", "the Liberty file") != liberty:
        raise ReportError(f"the timing report did not load {liberty}")
    periods = dict(re.findall(rf"^report clock (\S+) period_ns = ({NUMBER})$", text, flags=re.MULTILINE))
    for clock, period in CLOCK_PERIODS_NS.items():
        if clock not in periods or abs(float(periods[clock]) - period) > 1e-6:
            raise ReportError(f"clock {clock} does not have its {period} ns period in the timing report")
    annotation = section(text, "unannotated")
    unannotated = re.findall(r"Found (\d+) unannotated drivers", annotation)
    partial = re.findall(r"Found (\d+) partially unannotated drivers", annotation)
    if len(unannotated) != 1 or len(partial) != 1:
        raise ReportError("the timing report does not say how many drivers lack parasitics")
    if int(unannotated[0]) or int(partial[0]):
        raise ReportError(f"{unannotated[0]} drivers lack parasitics and {partial[0]} lack some")
    slacks = {}
    for check, name in (("setup", "setup_ns"), ("hold", "hold_ns")):
        slack = worst_slack(section(text, check), check)
        overall = float(single(text, rf"^report worst {name} = ({NUMBER})$", f"the worst {check} slack")) * 1e9
        if abs(overall - slack) > 1e-3:
            raise ReportError(f"the worst {check} endpoint ({slack} ns) is not the run's worst ({overall} ns)")
        slacks[check] = slack
    return slacks["setup"], slacks["hold"]


def derate_pct(sdc):
    """Smallest derate in percent, early and late, on cell and net delays, from write_sdc's lines."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if any(word.startswith("[") for word in words):
            continue
        if not re.fullmatch(NUMBER, words[-1]):
            raise ReportError(f"unreadable derate: {line}")
        factor = float(words[-1])
        flags = set(words[1:-1])
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if len(sides) != 1:
            raise ReportError(f"a derate without one side: {line}")
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors.setdefault((sides[0], kind), []).append(factor)
    margins = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise ReportError(f"no {side} derate on {kind.replace('_', ' ')}s")
            for factor in factors[(side, kind)]:
                margins.append(1.0 - factor if side == "early" else factor - 1.0)
    return round(100.0 * min(margins), 6)
