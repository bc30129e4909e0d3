#!/usr/bin/env python3
"""Each bench's shortest case at the crossings, run outside CI; writes doc/crossings.rst."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "bench/crossings.toml"
CROSSINGS = ("ss_hot_rc_high", "ss_cold_rc_low", "ff_hot_low_supply", "ff_cold_high_supply")

# bench, its shortest case, the figures kept
CASES = (
    ("regulation", ["--at", "iload=50u,2m"], ("error_mv", "pair_vds_mv")),
    ("dropout", [], ("dropout_mv",)),
    ("loop", [], ("phase_margin_deg", "gain_margin_db", "ugf_hz")),
    ("load_step", [], ("undershoot_mv", "no_load_undershoot_mv")),
    ("psrr", [], ("psrr_10k_db", "psrr_100k_db")),
    ("quiescent", [], ("iq_ua", "ripple_mv")),
    ("noise", ["--at", "iload=50u"], ("noise_uvrms",)),
    ("startup", [], ("supply_settle_us", "enable_settle_us", "late_enable_settle_us", "supply_peak_v", "dip_peak_v")),
    ("off_state", [], ("off_vout_mv", "off_iq_ua")),
)

RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)(?: mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


class CrossingError(Exception):
    pass


def parse(output, bench):
    """Figures and row verdicts from the output of one signoff sim."""
    figures, rows = [], []
    for line in output.splitlines():
        match = RESULT.match(line)
        if match and match.group(1) == bench:
            values = dict(pair.split("=", 1) for pair in match.group(4).split(", ") if "=" in pair)
            figures.append((match.group(3).strip(), values))
            continue
        match = ROW.match(line)
        if match:
            rows.append((match.group(1), match.group(2).split(":")[0]))
    if not figures:
        raise CrossingError(f"{bench}: no figures in the output")
    return figures, rows


def run(bench, extra, corner, jobs):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(jobs)] + extra
    done = subprocess.run(command, capture_output=True, text=True)
    # a missed row exits 1 too, and is what the table is for; anything else is an error
    missed = any(ROW.match(line) and ", missed" in line for line in done.stdout.splitlines())
    if done.returncode != 0 and not (done.returncode == 1 and missed):
        raise CrossingError(f"{' '.join(command)} exited {done.returncode}: {done.stderr.strip()[-300:]}")
    return " ".join(command), done.stdout


def table(records):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench", "     - Crossing", "     - Case",
             "     - Figures", "     - Rows missed"]
    for bench, corner, case, values, missed in records:
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {case or 'as in the deck'}",
                  f"     - {values}", f"     - {missed or 'none'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    records, commands = [], []
    try:
        for corner in CROSSINGS:
            for bench, extra, keep in CASES:
                command, output = run(bench, extra, corner, arguments.jobs)
                commands.append(command)
                figures, rows = parse(output, bench)
                missed = ", ".join(sorted({name for name, verdict in rows if not verdict.startswith("met")}))
                for case, values in figures:
                    shown = ", ".join(f"{name} {values[name]}" for name in keep if name in values)
                    records.append((bench, corner, case, shown or "none of its figures printed", missed))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    text = ("..\n   Written by bench/crossings.py (make crossings) from signoff sim runs on the netlists that\n"
            "   signoff/gopal.toml names; do not edit by hand.\n\n" + table(records) + "\nCommands:\n\n"
            + "".join(f"- ``{command}``\n" for command in commands))
    arguments.out.write_text(text)
    print(f"crossings: {len(records)} cases written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
