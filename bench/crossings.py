#!/usr/bin/env python3
"""Each bench's shortest case at every corner and crossing, run outside CI; writes doc/crossings.rst."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "bench/crossings.toml"

# bench, its shortest case, the figures kept
CASES = (
    ("regulation", ["--at", "iload=50u,2m"], ("error_mv", "pair_vds_mv")),
    ("dropout", [], ("dropout_mv",)),
    ("loop", [], ("phase_margin_deg", "gain_margin_db", "ugf_hz")),
    ("inner_loop", ["--at", "iload=50u,1m,2m"], ("inner_loop_gain",)),
    ("load_step", [], ("undershoot_mv", "no_load_undershoot_mv")),
    ("psrr", [], ("psrr_10k_db", "psrr_100k_db", "psrr_peak_db", "psrr_peak_hz")),
    ("line_step", [], ("line_overshoot_mv", "line_undershoot_mv")),
    ("quiescent", [], ("iq_ua", "ripple_mv")),
    ("noise", ["--at", "iload=50u"], ("noise_uvrms",)),
    ("startup", [], ("supply_settle_us", "enable_settle_us", "late_enable_settle_us", "event_peak_v", "dip_peak_v",
                     "fast_dip_peak_v")),
    ("short", [], ("short_ma", "short_ripple_ma", "short_release_peak_v")),
    ("off_state", [], ("off_vout_mv", "off_iq_ua", "off_ramp_peak_mv")),
    ("enable_threshold", [], ("en_on_v", "en_off_v")),
    ("enable_pulse", [], ("pulse_50n_dip_mv", "pulse_200n_dip_mv", "pulse_1u_dip_mv")),
)

RESULT = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*)(?: mismatch)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")
ROW_VALUE = re.compile(r"^(met|missed)[^:]*: (-?[0-9.]+(?:e[-+]?\d+)?) ?(\S*) \(([^)]*)\) at (\S+)(.*?)(?:;|$)")
BOUND = re.compile(r"at (least|most) (-?[0-9.]+(?:e[-+]?\d+)?)")


class CrossingError(Exception):
    pass


def corners(path=CONFIG):
    """Corner names of a configuration and of every file it includes, the included ones first."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such configuration")
    data = tomllib.loads(path.read_text())
    names = []
    include = data.get("include")
    for included in ([include] if isinstance(include, str) else include or []):
        names += corners(included)
    return names + [corner["name"] for corner in data.get("corner", [])]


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


def row_values(output):
    """Each row's worst value in one signoff sim: name, verdict, value, unit, margin to its nearest bound, case."""
    found = []
    for line in output.splitlines():
        match = ROW.match(line)
        if not match:
            continue
        value = ROW_VALUE.match(match.group(2))
        if not value:
            # a row that gave no value is a miss of its own, with no figure to compare
            found.append((match.group(1), match.group(2).split(":")[0], None, "", None, ""))
            continue
        verdict, number, unit, bounds, corner, case = value.groups()
        number = float(number)
        margins = [number - float(limit) if kind == "least" else float(limit) - number
                   for kind, limit in BOUND.findall(bounds)]
        if not margins:
            raise CrossingError(f"row {match.group(1)}: no bound in '{bounds}'")
        found.append((match.group(1), verdict, number, unit, min(margins), f"{corner}{case}".strip()))
    return found


def worst_rows(records, ci_corners):
    """For each row, its least margin over every run, where it fell, and whether that corner is in CI."""
    worst = {}
    for name, verdict, value, unit, margin, case in records:
        if name not in worst or margin is None or (worst[name][3] is not None and margin < worst[name][3]):
            worst[name] = (verdict, value, unit, margin, case)
    table = []
    for name in sorted(worst):
        verdict, value, unit, margin, case = worst[name]
        corner = case.split()[0] if case else ""
        table.append((name, verdict, value, unit, case, corner in ci_corners))
    return table


def run(bench, extra, corner, jobs, schematic=False):
    out = Path("build/crossings") / corner / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", str(jobs),
               "--out", str(out)] + extra
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, capture_output=True, text=True)
    # a missed row exits 1 too, and is what the table is for; anything else is an error
    missed = any(ROW.match(line) and ", missed" in line for line in done.stdout.splitlines())
    if done.returncode != 0 and not (done.returncode == 1 and missed):
        raise CrossingError(f"{' '.join(command)} exited {done.returncode}: {done.stderr.strip()[-300:]}")
    return " ".join(command), done.stdout


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs of one bench at a time")
    parser.add_argument("--corners", type=int, default=3, help="corners at a time")
    parser.add_argument("--schematic", action="store_true", help="every block as its schematic, while a layout is out of date")
    parser.add_argument("--with-ci", action="store_true", help="run the corners of signoff/gopal.toml too")
    arguments = parser.parse_args(argv)
    records, values, commands = [], [], []

    def one_corner(corner):
        runs = []
        for bench, extra, keep in CASES:
            try:
                runs.append((bench, keep) + run(bench, extra, corner, arguments.jobs, arguments.schematic))
            except CrossingError as error:
                runs.append((bench, keep, None, str(error)))
        return runs

    ci_corners = set(corners("signoff/gopal.toml"))
    names = [name for name in corners() if arguments.with_ci or name not in ci_corners]
    # corners side by side, each bench in its own output folder
    with concurrent.futures.ThreadPoolExecutor(arguments.corners) as pool:
        results = list(pool.map(one_corner, names))
    failures = []
    for corner, runs in zip(names, results):
        for bench, keep, command, output in runs:
            try:
                if command is None:
                    raise CrossingError(output)
                commands.append(command)
                figures, rows = parse(output, bench)
                values += row_values(output)
            except CrossingError as error:
                # a run that failed stands in the table as a failure, and the command fails at the end
                failures.append(str(error))
                records.append((bench, corner, "", f"run failed: {error}", "not judged"))
                continue
            missed = ", ".join(sorted({name for name, verdict in rows if not verdict.startswith("met")}))
            for case, printed in figures:
                shown = ", ".join(f"{name} {printed[name]}" for name in keep if name in printed)
                records.append((bench, corner, case or "as in the deck", shown or "none of its figures printed",
                                missed or "none"))
    worst = [(name, verdict, "none" if value is None else f"{value:g} {unit}".strip(), case,
              "yes" if in_ci else "no") for name, verdict, value, unit, case, in_ci in worst_rows(values, ci_corners)]
    text = ("..\n   Written by bench/crossings.py (make crossings) from signoff sim runs on the netlists that\n"
            "   signoff/gopal.toml names; do not edit by hand.\n\n"
            f"Worst case of each row over the corners below{' and the CI corners' if arguments.with_ci else ''}, "
            "and whether its corner runs in CI:\n\n"
            + list_table(("Row", "Verdict", "Worst", "Where", "In CI"), worst)
            + "\nEvery case:\n\n"
            + list_table(("Bench", "Corner", "Case", "Figures", "Rows missed"), records)
            + "\nCommands:\n\n" + "".join(f"- ``{command}``\n" for command in commands))
    arguments.out.write_text(text)
    print(f"crossings: {len(records)} cases at {len(names)} corners written to {arguments.out}")
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
