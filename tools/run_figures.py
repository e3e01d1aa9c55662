#!/usr/bin/env python3
"""Figures printed by a sign-off run's benches, read back from their command logs."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def plot_arguments(description):
    """Arguments of a plot drawn from a sign-off run's folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help="a sign-off run's folder (holding leytra/spec)")
    parser.add_argument("target", help="PNG to write")
    parser.add_argument("--run", dest="name", default=None, help="name of the run, for the title")
    parser.add_argument("--corners", default=",".join(CORNERS))
    return parser.parse_args()


def log_path(run, bench, corner):
    return Path(run) / "leytra" / "spec" / bench / corner / "command.log"


def read(path):
    """Every `name = value` line of a bench log, as printed. A name printed twice with two values is refused."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no bench log {path}")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if values.setdefault(name, value) != value:
            raise RuntimeError(f"{path} prints {name} as {values[name]} and as {value}")
    if not values:
        raise RuntimeError(f"{path} holds no figures")
    return values


def number(values, name, where=""):
    if name not in values:
        raise RuntimeError(f"no {name} in {where or 'the log'}")
    try:
        value = float(values[name])
    except ValueError:
        raise RuntimeError(f"{name} = {values[name]} in {where or 'the log'} is not a number") from None
    if not math.isfinite(value):
        raise RuntimeError(f"{name} = {values[name]} in {where or 'the log'} is not finite")
    return value


def table(run, bench, names, corners=CORNERS):
    """Markdown table of the named figures, one column a corner, each value as the bench printed it."""
    logs = {corner: read(log_path(run, bench, corner)) for corner in corners}
    rows = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for name in names:
        cells = []
        for corner in corners:
            number(logs[corner], name, str(log_path(run, bench, corner)))
            cells.append(logs[corner][name])
        rows.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a sign-off run's folder (holding leytra/spec)")
    parser.add_argument("bench")
    parser.add_argument("names", nargs="+")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()
    try:
        print(table(arguments.run, arguments.bench, arguments.names, arguments.corners.split(",")))
    except RuntimeError as error:
        print(f"run_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
