#!/usr/bin/env python3
"""The logic through the kit's stock OpenROAD flow, then its timing at the slow and fast Liberty corners."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import flow_report  # noqa: E402

WORK = ROOT / "build" / "flow"
STAGES = WORK / "results" / "ihp-sg13g2" / "leytra_logic" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "leytra_logic" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "leytra_logic" / "base"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# Placement and routing can differ with the thread count, so every run uses two threads, the count of the
# run in doc/flow.md.
THREADS = 2


class FlowFailure(RuntimeError):
    """The flow could not give its figures."""


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tools():
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    if not (flow_home / "Makefile").is_file():
        raise FlowFailure(f"OpenROAD-flow-scripts is missing (no Makefile in {flow_home})")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowFailure(f"{tool} is not on the path")
    return flow_home


def run_flow(flow_home):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home), LEYTRA_ROOT=str(ROOT), TMPDIR="/tmp",
                       NUM_CORES=str(min(THREADS, os.cpu_count() or 1)))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowFailure(f"the flow stopped with status {result.returncode} (build/flow/flow.log)")


def report_corner(flow_home, corner):
    liberty = flow_home / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]
    log = WORK / f"report_{corner}.log"
    environment = dict(os.environ, LEYTRA_CORNER=corner, LEYTRA_LIBERTY=str(liberty),
                       LEYTRA_ODB=str(STAGES / "6_final.odb"), LEYTRA_SDC=str(STAGES / "6_final.sdc"),
                       LEYTRA_SPEF=str(STAGES / "6_final.spef"),
                       LEYTRA_SDC_OUT=str(WORK / f"report_{corner}.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "report.tcl")]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode:
        raise FlowFailure(f"the {corner} timing run stopped with status {result.returncode} ({log.name})")
    setup, hold = flow_report.corner_slacks(log.read_text(), corner, liberty.name)
    return setup, hold, flow_report.derate_pct((WORK / f"report_{corner}.sdc").read_text())


def design_size(report):
    area = flow_report.single(report, r"^Design area (\S+) um\^2", "the design area")
    cells = flow_report.single(report, r"^report cells = (\d+)$", "the cell count")
    return float(area), int(cells)


def main():
    start = time.time()
    try:
        flow_home = tools()
        # --report times the last run again without running the flow
        if "--report" not in sys.argv[1:]:
            run_flow(flow_home)
        violations = flow_report.route_violations((LOGS / "5_2_route.log").read_text(),
                                                  (REPORTS / "5_route_drc.rpt").read_text())
        figures = {"route_violations": violations}
        derates = []
        for corner in ("slow", "fast"):
            setup, hold, derate = report_corner(flow_home, corner)
            figures[f"setup_slack_{corner}_ns"] = round(setup, 4)
            figures[f"hold_slack_{corner}_ns"] = round(hold, 4)
            derates.append(derate)
        figures["derate_pct"] = min(derates)
        area, cells = design_size((WORK / "report_slow.log").read_text())
    except (FlowFailure, flow_report.ReportError, OSError) as failure:
        print(f"flow failed: {failure}")
        return 1
    print("flow: leytra_logic on ihp-sg13g2, slow and fast Liberty, parasitics extracted by OpenRCX")
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cells = {cells}")
    print(f"design_area_um2 = {area:.0f}")
    print(f"flow_wall_s = {time.time() - start:.0f}")
    print(f"flow_cpu_s = {child_cpu_s():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
