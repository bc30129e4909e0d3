#!/usr/bin/env python3
"""Writes spice/gopal_cout.spice, the 200 pF output capacitor as an array of equal MIM units."""

import sys
from pathlib import Path

UNIT = 30.0
ROWS = 10
COLUMNS = 11


def netlist():
    lines = [
        ".subckt gopal_cout vout vss",
        "",
        f"* written by spice/gopal_cout.py: {ROWS * COLUMNS} units of {UNIT:g} um, the kit's largest, for 200 pF",
        "* at 2 fF/um2; top plate (capm) on vout, met3 plate on vss",
    ]
    for index in range(1, ROWS * COLUMNS + 1):
        lines.append(f"xunit_{index} vout vss sky130_fd_pr__cap_mim_m3_1 w={UNIT:g} l={UNIT:g}")
    return "\n".join(lines + [".ends gopal_cout"]) + "\n"


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).with_suffix(".spice")
    out.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
