#!/usr/bin/env python3
# ----------------------------------------------------------------------
# cosim_ports.py  Checks the d_cosim port order from vlnggen
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

EXPECTED = {
    "inputs.h":  [("din", 18, 0)],
    "outputs.h": [(f"q{index}", 15, 0) for index in (4, 3, 2, 1, 0)],
}

PORT = re.compile(r"VL_DATA\(\s*\d*\s*,\s*(\w+)\s*,\s*(\d+)\s*,\s*(\d+)\s*\)")


def ports(header):
    return [(name, int(msb), int(lsb)) for name, msb, lsb in PORT.findall(header.read_text())]


def main(argv):
    if len(argv) != 2:
        print("usage: cosim_ports.py OBJ_DIR", file=sys.stderr)
        return 2

    failed = False
    for name, expected in EXPECTED.items():
        header = Path(argv[1]) / name
        if not header.is_file():
            print(f"{header}: missing", file=sys.stderr)
            failed = True
            continue
        found = ports(header)
        if found != expected:
            print(f"{header}: found {found}, expected {expected}", file=sys.stderr)
            failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
