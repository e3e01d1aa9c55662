"""Runs ngspice decks at a corner, with the kit's models and the lane's cell netlists."""

import argparse
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

# The corners of the specification, as the sign-off configuration gives them.
CORNERS = {
    "typ": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=2.5, vdd_lv=1.2, temp=27),
    "slow_hot": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=2.375, vdd_lv=1.14, temp=100),
    "slow_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=2.375, vdd_lv=1.14, temp=-20),
    "fast_cold": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=2.625, vdd_lv=1.26, temp=-20),
}

# Crossings that the supply and temperature ranges allow, run once for each block outside sign-off.
CROSSED = {
    "slow_cold_high": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=2.625, vdd_lv=1.26, temp=-20),
    "fast_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=2.375, vdd_lv=1.14, temp=100),
    "slow_fast_passives": dict(process="ss", res="bcs", cap="bcs", hbt="wcs", vdd=2.375, vdd_lv=1.14, temp=-20),
    "fast_slow_passives": dict(process="ff", res="wcs", cap="wcs", hbt="bcs", vdd=2.625, vdd_lv=1.26, temp=100),
}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("LEYTRA_CORNER", "typ")


def corner():
    """The corner's figures. Under sign-off they come from its environment."""
    name = corner_name()
    if "SIGNOFF_CORNER" in os.environ:
        return dict(process=os.environ["SIGNOFF_PROCESS"], res=os.environ["SIGNOFF_RES"], cap=os.environ["SIGNOFF_CAP"],
                    hbt=os.environ["SIGNOFF_HBT"], vdd=float(os.environ["SIGNOFF_VDD"]),
                    vdd_lv=float(os.environ["SIGNOFF_VDD_LV"]), temp=float(os.environ["SIGNOFF_TEMP"]))
    known = CORNERS | CROSSED
    if name not in known:
        raise SystemExit(f"unknown corner {name}")
    return known[name]


def with_seed(text, seed):
    """A model header with its mismatch seed set to seed, in place of the one it holds or added."""
    text, seeds = re.subn(r"(?mi)^\.options?\s+seed\s*=\s*\d+\s*$", f".option seed={int(seed)}", text)
    if seeds > 1:
        raise ValueError(f"the header sets the seed {seeds} times")
    if seeds == 0:
        text = text.rstrip("\n") + f"\n.option seed={int(seed)}\n"
    return text


def _own_header(folder):
    """The header that sign-off writes, for runs outside it."""
    figures = corner()
    process = figures["process"]
    folder_models = MODELS / "models"
    lines = [f".lib {folder_models}/cornerMOSlv.lib mos_{process}", f".lib {folder_models}/cornerMOShv.lib mos_{process}",
             f".lib {folder_models}/cornerRES.lib res_{figures['res']}", f".lib {folder_models}/cornerCAP.lib cap_{figures['cap']}",
             f".lib {folder_models}/cornerHBT.lib hbt_{figures['hbt']}",
             f".lib {folder_models}/cornerDIO.lib dio_{process if process in ('ss', 'ff') else 'tt'}",
             f".include {folder_models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {figures['temp']}",
             f".param vdd={figures['vdd']}", f".param vdd_lv={figures['vdd_lv']}"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# Drawn cells: outside sign-off their extracted netlists stand in for the schematics, as sign-off's own do.
DRAWN = ("sampler_quad",)


def _own_cells(folder):
    parts = sorted((ROOT / "build/netlist").glob("*.spice"))
    if not parts:
        raise SystemExit("no cell netlists in build/netlist: run 'make netlists' first")
    for cell in DRAWN:
        extracted = ROOT / "build/extracted" / f"{cell}.spice"
        if not extracted.exists():
            raise SystemExit(f"no extracted netlist of {cell} in build/extracted: run 'make extract' first")
        parts = [extracted if part.stem == cell else part for part in parts]
    path = folder / "cells.spice"
    stdcells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    path.write_text("\n".join([f".include {stdcells}", *(part.read_text() for part in parts)]))
    return path


def _init(folder):
    """ngspice's start-up file: one thread and the kit's compiled models."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", *(f"osdi {path}" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return str(folder)


def header_and_cells(folder):
    """Paths of the model header and the cells' netlist: sign-off's where it gives them."""
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]) if "SIGNOFF_HEADER" in os.environ else _own_header(folder)
    cells = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ else _own_cells(folder)
    return header, cells


def run_folder(name):
    """A run folder of its own for each bench and corner."""
    base = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/run" / corner_name()
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


class Stalled(RuntimeError):
    """ngspice reached a stage of its solution that the caller gave up on."""


def run(deck_text, folder, name="deck", minutes=30, header=None, give_up_on=None):
    """Runs a deck body (after its title) with header and cells included. Returns the log; fails on any error.
    A header given here stands in for the corner's, for a point off the corner table. With give_up_on, the run is
    stopped as soon as its log shows that text, and Stalled is raised."""
    folder = Path(folder)
    corner_header, cells = header_and_cells(folder)
    header = header or corner_header
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {header}\n.include {cells}\n{deck_text}\n.end\n")
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=_init(folder), PDK="ihp-sg13g2")
    with open(log, "w") as out, open(log, "rb") as watched:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment)
        started = time.monotonic()
        # The log is read as it grows, with an overlap for a marker cut between two reads, because a ramp's log
        # reaches megabytes of model warnings.
        marker = give_up_on.encode() if give_up_on else None
        tail = b""
        while True:
            try:
                process.wait(timeout=0.5)
                break
            except subprocess.TimeoutExpired:
                pass
            if time.monotonic() - started > minutes * 60:
                process.kill()
                process.wait()
                raise RuntimeError(f"ngspice ran past {minutes} minutes on {deck}")
            if marker:
                grown = tail + watched.read()
                tail = grown[-len(marker):]
                if marker in grown:
                    process.kill()
                    process.wait()
                    raise Stalled(f"ngspice reached '{give_up_on}' on {deck}")
        done = process
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if is_failure(line)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return text


def read_waves(path, names):
    """Time and named columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against
    the expected names."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise RuntimeError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[1:] != [name.lower() for name in names]:
        raise RuntimeError(f"{path} holds {header[1:5]}..., not {names[:4]}...")
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        raise RuntimeError(f"{path} has a table of shape {data.shape}")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(names)}


def is_failure(line):
    lowered = line.strip().lower()
    return (lowered.startswith("error") or "timestep too small" in lowered or "simulation(s) aborted" in lowered
            or "failed!" in lowered or "no such vector" in lowered or "unable to open" in lowered
            or "could not find" in lowered)


def main():
    parser = argparse.ArgumentParser(description="run an ngspice deck with the kit's models and the cells")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["LEYTRA_CORNER"] = arguments.corner
    path = Path(arguments.deck)
    lines = path.read_text().split("\n")
    folder = run_folder(path.stem)
    text = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    log = run(text, folder, path.stem)
    print(log)


if __name__ == "__main__":
    main()
