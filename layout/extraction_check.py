#!/usr/bin/env python3
"""Bench command for signoff/tidlo_core.toml: what the simulated netlist of the drawn core keeps.

Reads $SIGNOFF_NETLIST (the extracted tidlo_core that signoff simulates) and the schematic
circuits/tidlo_core.spice, and prints
  rf_fingers_lost     schematic MOS fingers with rfmode=1 less extracted ones with rfmode=1
  prelayout_missing   extracted MOS devices without pre_layout=0
  rf_fingers          extracted MOS devices with rfmode=1
  wire_tank_p_ff, wire_tank_n_ff, wire_s_ff, wire_x_ff   extracted wiring capacitance on those nets
signoff gives rfmode=1 back only to devices whose gate net it can name after LVS; a gate net in
one of several interchangeable subcircuit copies has no name unless the layout labels it.
"""
import os
import re
import sys
from collections import Counter
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    blocks, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            blocks[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            blocks[current].append(words)
    return blocks


def model_of(words):
    names = [w for w in words[1:] if "=" not in w]
    return names[-1].lower() if names else ""


def rf_fingers(blocks, name):
    """rfmode=1 MOS instances under subcircuit `name`, subcircuits expanded."""
    count = 0
    for words in blocks.get(name, []):
        model = model_of(words)
        if MOS.match(model):
            count += any(w.lower() == "rfmode=1" for w in words)
        elif model in blocks:
            count += rf_fingers(blocks, model)
    return count


def value(text):
    m = re.fullmatch(r"([-+\d.eE]+)([a-zA-Z]*)", text)
    if not m:
        return 0.0
    return float(m.group(1)) * UNITS.get(m.group(2)[:1].lower(), 1.0)


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).exists():
        print("extraction_check: SIGNOFF_NETLIST is not set or missing", file=sys.stderr)
        return 1
    wanted = subcircuits(Path("circuits/tidlo_core.spice").read_text())
    found = subcircuits(Path(netlist).read_text())
    if "tidlo_core" not in found:
        print("extraction_check: no tidlo_core in the simulated netlist", file=sys.stderr)
        return 1
    mos = [w for w in found["tidlo_core"] if MOS.match(model_of(w))]
    rf = sum(any(x.lower() == "rfmode=1" for x in w) for w in mos)
    missing = sum(not any(x.lower() == "pre_layout=0" for x in w) for w in mos)
    caps = Counter()
    for words in found["tidlo_core"]:
        if words[0][0] in "Cc" and len(words) >= 4:
            for net in words[1:3]:
                caps[net.lower()] += value(words[3])
    print(f"rf_fingers_lost = {rf_fingers(wanted, 'tidlo_core') - rf}")
    print(f"prelayout_missing = {missing}")
    print(f"rf_fingers = {rf}")
    for net in ("tank_p", "tank_n", "s", "x"):
        print(f"wire_{net}_ff = {caps[net] * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
