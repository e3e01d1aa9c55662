#!/usr/bin/env python3
"""Turns xschem's netlist of a top schematic into a subcircuit file: the top's .subckt with its symbol's parameters."""

import re
import sys
from pathlib import Path

raw, symbol, out = map(Path, sys.argv[1:4])
name = symbol.stem
template = re.search(r'template="([^"]*)"', symbol.read_text())
params = " ".join(word for word in (template[1].split() if template else []) if not word.startswith("name="))
lines, in_header = [], False
for line in raw.read_text().split("\n"):
    if in_header and line.startswith("*+"):
        lines[-1] += " " + line[2:].strip()
        continue
    if in_header:
        lines[-1] += " " + params if params else ""
    in_header = line.startswith("**.subckt ")
    if in_header:
        line = line[2:]
    elif line.startswith("**.ends"):
        line = line[2:]
    elif line.strip() == ".end":
        continue
    lines.append(line)
# Subcells are cells of their own, netlisted from their own schematics, so only the top's subcircuit is kept.
top = next((index for index, line in enumerate(lines) if line.startswith(f".subckt {name} ")), None)
if top is None:
    sys.exit(f"error: xschem wrote no subcircuit {name}")
end = next((index for index in range(top, len(lines)) if lines[index].startswith(".ends")), None)
if end is None:
    sys.exit(f"error: the subcircuit {name} has no .ends")
text = "\n".join(lines[:1] + lines[top:end + 1]) + "\n"
if not re.search(rf"(?m)^\.subckt {re.escape(name)} ", text):
    sys.exit(f"error: xschem wrote no subcircuit {name}")
if "IS MISSING" in text:
    sys.exit(f"error: a pin of {name} is not connected")
out.write_text(text)
