#!/usr/bin/env python3
"""Logic bench: the cocotb cases on Verilator around the phase model, then the Icarus reset test."""

import importlib.util
import json
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from leytra import logic_harness, loop  # noqa: E402

TOOLS = ("make", "verilator", "iverilog", "vvp")
TIMEOUT_CASES = ("no_transitions", "data_stops", "out_of_range")
HOLD_FIGURES = {"hold_at_lock": ("worst_phase_error_ui",), "hold_after_lock": ("worst_phase_error_ui",),
                "fixed_then_hold": ("worst_phase_error_ui",), "hold_track_hold": ("first_worst_ui", "second_worst_ui")}
# Cases that fail today and stay in, printed as listed misses and left out of the failures figure. Each has its
# row in signoff/pending.
LISTED_MISSES = ()


class BenchFailure(RuntimeError):
    """The bench could not produce its figures."""


def rtl_sources():
    package = ROOT / "rtl" / "leytra_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    if not package.exists() or not others:
        raise BenchFailure("RTL sources are missing")
    return [package, *others]


def missing_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if importlib.util.find_spec("cocotb") is None:
        missing.append("cocotb (Python package)")
    return missing


def read_results(path):
    """Names of the cocotb cases that ran and of those that failed; skipped cases are left out."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as failure:
        raise BenchFailure(f"cannot read {path}: {failure}") from failure
    ran, failed = [], []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if case.find("skipped") is not None:
            continue
        ran.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not ran:
        raise BenchFailure(f"{path} lists no case that ran")
    return ran, failed


def read_record(path):
    if not Path(path).exists():
        raise BenchFailure(f"no record at {path}")
    entries = [json.loads(line) for line in Path(path).read_text().splitlines() if line.strip()]
    if not entries:
        raise BenchFailure(f"the record at {path} is empty")
    return entries


def reset_unknown_outputs(folder, sources):
    """Output bits of leytra_logic that Icarus shows unknown at any check from reset on."""
    image = Path(folder) / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                               *map(str, sources), str(ROOT / "benches/logic/reset_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchFailure(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (Path(folder) / "reset.log").write_text(ran.stdout + ran.stderr)
    figures = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    if ran.returncode != 0 or "reset_unknown_outputs" not in figures or int(figures.get("reset_checks", 0)) < 10:
        raise BenchFailure("the Icarus reset run gave no count")
    return int(figures["reset_unknown_outputs"])


def listed(name):
    """True for a case of a listed-miss family (cocotb names a parametrized case after its function)."""
    return any(name == family or name.startswith(f"{family}/") for family in LISTED_MISSES)


def figures(record, ran, failed):
    locks, holds = {}, {}
    for entry in record:
        if entry["case"] == "lock_from_reset":
            locks.setdefault(entry["ppm"], []).append(entry["lock_time_us"])
        for name in HOLD_FIGURES.get(entry["case"], ()):
            if name not in entry or "ppm" not in entry:
                raise BenchFailure(f"a {entry['case']} entry of the record has no {name} or ppm")
            holds.setdefault(entry["ppm"], []).append(entry[name])
    flagged = sum(1 for entry in record if entry["case"] in TIMEOUT_CASES and entry.get("timeout_flagged"))
    latency = [entry["latency_words"] for entry in record if entry["case"] == "latency"]
    if not latency or latency[0] is None:
        raise BenchFailure("the latency case gave no figure")

    def worst(times):
        if not times or any(value is None for value in times):
            return float("nan")
        return max(times)

    misses = [name for name in failed if listed(name)]
    return {"failures": len(failed) - len(misses), "listed_misses": misses, "cases": len(ran),
            "timeouts_flagged": flagged,
            "latency_words": latency[0], "lock_time_plus200_us": worst(locks.get(200)),
            "lock_time_minus200_us": worst(locks.get(-200)), "hold_error_plus200_ui": worst(holds.get(200)),
            "hold_error_minus200_ui": worst(holds.get(-200))}


def model_delay_locks():
    """Lock time of the loop model with one word of delay more than the RTL's (six), at +200 and -200 ppm."""
    params = loop.LoopParams.from_package()
    times = {}
    for ppm in (200, -200):
        trace = loop.run(params, 1300, ppm=ppm, rj_ui_rms=0.01, seed=1, extra_delay_words=1)
        times[ppm] = trace.lock_time_us
    return times


def main():
    start = time.process_time()
    missing = missing_tools()
    if missing:
        print(f"logic bench cannot run, missing tools: {' '.join(missing)}")
        return 2
    try:
        sources = rtl_sources()
        folder = logic_harness.run_folder()
        record_path = folder / "record.jsonl"
        record_path.unlink(missing_ok=True)
        results = logic_harness.run_cocotb(folder, extra_env={"LEYTRA_LOGIC_RECORD": str(record_path)})
        ran, failed = read_results(results)
        values = figures(read_record(record_path), ran, failed)
        values["reset_unknown_outputs"] = reset_unknown_outputs(folder, sources)
        delayed = model_delay_locks()
    except (BenchFailure, RuntimeError, subprocess.SubprocessError, OSError) as failure:
        print(f"logic bench did not complete: {failure}")
        return 1

    for name in failed:
        print(f"{'listed miss' if name in values['listed_misses'] else 'missed case'}: {name}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - start + children.ru_utime + children.ru_stime
    for name in ("failures", "timeouts_flagged", "reset_unknown_outputs", "latency_words"):
        print(f"{name} = {values[name]}")
    print(f"lock_time_plus200_us = {values['lock_time_plus200_us']:.3f}")
    print(f"lock_time_minus200_us = {values['lock_time_minus200_us']:.3f}")
    print(f"hold_error_plus200_ui = {values['hold_error_plus200_ui']:.3f}")
    print(f"hold_error_minus200_ui = {values['hold_error_minus200_ui']:.3f}")
    print(f"listed_misses = {len(values['listed_misses'])}")
    for ppm, name in ((200, "plus200"), (-200, "minus200")):
        text = "none" if delayed[ppm] is None else f"{delayed[ppm]:.3f}"
        print(f"model_six_word_delay_lock_{name}_us = {text}")
    print(f"logic_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
