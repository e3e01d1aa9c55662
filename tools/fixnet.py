#!/usr/bin/env python3
"""Turns xschem's netlist of a top schematic into a subcircuit file: the top's .subckt with its symbol's parameters."""

import re
import sys
from pathlib import Path

raw, symbol, out = map(Path, sys.argv[1:4])
name = symbol.stem
template = re.search(r'template="([^"]*)"', symbol.read_text())
params = " ".join(word for word in (template[1].split() if template else []) if not word.startswith("name="))
lines = []
for line in raw.read_text().split("\n"):
    if line.startswith("**.subckt "):
        line = line[2:] + (" " + params if params else "")
    elif line.startswith("**.ends"):
        line = line[2:]
    elif line.strip() == ".end":
        continue
    lines.append(line)
text = "\n".join(lines)
if not re.search(rf"(?m)^\.subckt {re.escape(name)} ", text):
    sys.exit(f"error: xschem wrote no subcircuit {name}")
if "IS MISSING" in text:
    sys.exit(f"error: a pin of {name} is not connected")
out.write_text(text)
