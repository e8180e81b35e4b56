#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cosim_ports.py  Checks the d_cosim port order from vlnggen
# ----------------------------------------------------------------------
"""vlnggen orders ports by width class, so the XSPICE instance lists only
match the wrapper when the generated headers keep its declaration order."""

import re
import sys
from pathlib import Path

DECLARED = re.compile(r"^\s*(input|output)\s*(?:wire|logic|reg)?\s*\[(\d+):(\d+)\]\s*(\w+)", re.M)
GENERATED = re.compile(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")


def declared(wrapper):
    ports = {"input": [], "output": []}
    for direction, msb, lsb, name in DECLARED.findall(Path(wrapper).read_text()):
        ports[direction].append((name, int(msb), int(lsb)))
    return ports


def generated(header):
    return [(name, int(msb), int(lsb)) for name, msb, lsb in GENERATED.findall(header.read_text())]


def check(wrapper, obj_dir):
    ports = declared(wrapper)
    problems = []
    for direction, header_name in (("input", "inputs.h"), ("output", "outputs.h")):
        if not ports[direction]:
            problems.append(f"{wrapper}: no {direction} vector declared")
        header = Path(obj_dir) / header_name
        if not header.is_file():
            problems.append(f"{header}: missing")
            continue
        found = generated(header)
        if found != ports[direction]:
            problems.append(f"{header}: found {found}, declared {ports[direction]}")
    return problems


def main(argv):
    if len(argv) != 3:
        print("usage: cosim_ports.py WRAPPER.v OBJ_DIR", file=sys.stderr)
        return 2
    problems = check(argv[1], argv[2])
    for problem in problems:
        print(problem, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
