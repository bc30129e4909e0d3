#!/usr/bin/env python3
"""Long line and load sweeps on the Verilog-A model, fitted at each corner by the model bench."""

import argparse
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402

CONFIG = "signoff/gopal.toml"
CORNERS = ("typical", "slow", "fast")
CORES = 3
SEED = 20240611
LOADS = {"50u": 50e-6, "2m": 2e-3}
LIGHT, FULL = 50e-6, 2e-3
VIN_LOW, VIN_HIGH = 1.62, 1.98
RAMP = 10e-3
RANDOM_SPAN = 1e-3
EDGE = 1e-6
DWELL = (4e-6, 40e-6)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class SweepError(Exception):
    pass


# pure functions

def random_steps(seed, span, low, high, dwell, edge):
    """A PWL of load steps, each to a level drawn between low and high, held for a drawn time.

    The same seed gives the same steps. Points are (time, current), starting at low.
    """
    generator = np.random.default_rng(seed)
    points = [(0.0, low)]
    time, level = 0.0, low
    while True:
        time += generator.uniform(*dwell)
        if time + edge > span:
            break
        points.append((time, level))
        level = float(generator.uniform(low, high))
        time += edge
        points.append((time, level))
    points.append((span, level))
    return points


def step_count(points):
    return (len(points) - 2) // 2


def pwl(points, offset=0.0):
    return "pwl(" + " ".join(f"{time + offset:.9g} {value:.9g}" for time, value in points) + ")"


def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise SweepError("too few distinct points for a slope")
    return float(np.polyfit(x, y, 1)[0])


def ramp_slopes(times, stimulus, vout, rising, falling, guard):
    """Slopes of vout against the stimulus on a rising and a falling ramp, ends trimmed by guard."""
    times = np.asarray(times)
    slopes = []
    for start, end in (rising, falling):
        kept = (times > start + guard) & (times < end - guard)
        slopes.append(slope(np.asarray(stimulus)[kept], np.asarray(vout)[kept]))
    return slopes


def excursions(times, vout, reference, start):
    """Worst drop below and rise above the reference after start, and the time of each."""
    times, vout = np.asarray(times), np.asarray(vout)
    kept = times >= start
    if not kept.any():
        raise SweepError("no points after the start")
    low, high = np.argmin(vout[kept]), np.argmax(vout[kept])
    return (reference - vout[kept][low], times[kept][low]), (vout[kept][high] - reference, times[kept][high])


def read_parameters(path):
    parameters = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match:
            raise SweepError(f"{path}: not a parameter line: {line}")
        parameters[match[1]] = float(match[2])
    if not parameters:
        raise SweepError(f"{path}: no parameters")
    return parameters


# decks

def line_ramp_deck(iload):
    corners = (f"0 0 10u {VIN_LOW} 100u {VIN_LOW} {100e-6 + RAMP:.6g} {VIN_HIGH} {200e-6 + RAMP:.6g} {VIN_HIGH} "
               f"{200e-6 + 2 * RAMP:.6g} {VIN_LOW} {300e-6 + 2 * RAMP:.6g} {VIN_LOW}")
    return f"""
vsupply vin 0 pwl({corners})
venable endrive 0 pwl(0 0 10u 0 10.01u {{vdd}})
ifeed 0 feed {iload}
xrig vin endrive vout vout feed gopal_rig

.control
save v(vout) v(vin)
tran 1u {300e-6 + 2 * RAMP:.6g}
wrdata line_ramp.dat v(vin) v(vout)
.endc
"""


def load_ramp_deck():
    corners = (f"0 {LIGHT} 100u {LIGHT} {100e-6 + RAMP:.6g} {FULL} {200e-6 + RAMP:.6g} {FULL} "
               f"{200e-6 + 2 * RAMP:.6g} {LIGHT} {300e-6 + 2 * RAMP:.6g} {LIGHT}")
    return f"""
vsupply vin 0 pwl(0 0 10u {{vdd}})
venable endrive 0 pwl(0 0 10u 0 10.01u {{vdd}})
ifeed 0 feed pwl({corners})
xrig vin endrive vout vout feed gopal_rig

.control
save v(vout) @m.xrig.xsink.msky130_fd_pr__nfet_01v8[id]
tran 1u {300e-6 + 2 * RAMP:.6g}
wrdata load_ramp.dat @m.xrig.xsink.msky130_fd_pr__nfet_01v8[id] v(vout)
.endc
"""


RANDOM_START = 100e-6


def random_deck(points):
    return f"""
vsupply vin 0 pwl(0 0 10u {{vdd}})
venable endrive 0 pwl(0 0 10u 0 10.01u {{vdd}})
ifeed 0 feed pwl(0 {points[0][1]:.9g} {pwl(points, RANDOM_START)[4:-1]})
xrig vin endrive vout vout feed gopal_rig

.control
save v(vout) @m.xrig.xsink.msky130_fd_pr__nfet_01v8[id]
tran 20n {RANDOM_START + RANDOM_SPAN:.6g}
wrdata random_steps.dat @m.xrig.xsink.msky130_fd_pr__nfet_01v8[id] v(vout)
.endc
"""


# runs

def run(command, log):
    with open(log, "w") as handle:
        return subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode


def fit_corners(out, relative):
    """The model bench at every corner; a corner whose fit fails is left out with its reason."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(CORNERS), "-j", "1",
               "--out", f"{relative}/fit"]
    run(command, out / "fit.log")
    fits = {}
    for corner in CORNERS:
        folder = out / "fit" / "spec" / "model" / corner
        try:
            fits[corner] = (folder, read_parameters(folder / "parameters.txt"))
        except (OSError, SweepError) as error:
            fits[corner] = (folder, f"no fit ({error})")
    return shlex.join(command), fits


def transistor_run(out, relative, bench, at, suffixes, names):
    """Figures of a transistor bench at typical, each name followed by its case's folder suffix."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "typical", "--samples", "0", "-j", "1",
               "--out", f"{relative}/{bench}"] + (["--at", at] if at else [])
    run(command, out / f"{bench}.log")
    figures = {}
    for suffix in suffixes:
        log = out / bench / "spec" / bench / ("typical" + suffix) / "run.log"
        text = log.read_text() if log.is_file() else ""
        for name in names:
            try:
                figures[name + suffix] = model.printed(text, name)
            except model.ModelError:
                pass
    return shlex.join(command), figures


class Corner(model.Simulator):
    title = "Gopal sweeps"

    def __init__(self, name, fit_folder, parameters, out):
        super().__init__(out / name, fit_folder / "header.spice", None)
        self.name = name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.card = model.model_rig(parameters)

    def deck(self, name, body):
        return self.run(name, body, cells=False, osdi=True, card=self.card)


def line_regulation(corner, load):
    corner.deck(f"line_ramp_{load}", line_ramp_deck(load))
    data = corner.table("line_ramp.dat")
    (corner.folder / "line_ramp.dat").replace(corner.folder / f"line_ramp_{load}.dat")
    times, vin, vout = data[:, 0], data[:, 1], data[:, 3]
    rising, falling = ramp_slopes(times, vin, vout, (100e-6, 100e-6 + RAMP), (200e-6 + RAMP, 200e-6 + 2 * RAMP),
                                  50e-6)
    return {"line_rising_mv_per_v": rising * 1e3, "line_falling_mv_per_v": falling * 1e3}


def line_step(corner, load):
    text = corner.deck(f"line_step_{load}", model.stimulus("line_step.sp", load))
    return {name: model.printed(text, name) for name in ("line_overshoot_mv", "line_undershoot_mv")}


def load_regulation(corner):
    corner.deck("load_ramp", load_ramp_deck())
    data = corner.table("load_ramp.dat")
    times, load, vout = data[:, 0], data[:, 1], data[:, 3]
    rising, falling = ramp_slopes(times, load * 1e3, vout, (100e-6, 100e-6 + RAMP),
                                  (200e-6 + RAMP, 200e-6 + 2 * RAMP), 50e-6)
    return {"load_rising_mv_per_ma": rising * 1e3, "load_falling_mv_per_ma": falling * 1e3}


def random_load(corner, points):
    corner.deck("random_steps", random_deck(points))
    data = corner.table("random_steps.dat")
    times, load, vout = data[:, 0], data[:, 1], data[:, 3]
    settled = (times > RANDOM_START - 10e-6) & (times < RANDOM_START)
    reference = float(np.mean(vout[settled]))
    (drop, drop_time), (rise, rise_time) = excursions(times, vout, reference, RANDOM_START)
    return {"random_undershoot_mv": drop * 1e3, "random_undershoot_us": (drop_time - RANDOM_START) * 1e6,
            "random_overshoot_mv": rise * 1e3, "random_overshoot_us": (rise_time - RANDOM_START) * 1e6}


def corner_runs(corner, points):
    figures, failures = {}, []
    jobs = [("line regulation, 50 uA", lambda: line_regulation(corner, "50u")),
            ("line regulation, 2 mA", lambda: line_regulation(corner, "2m")),
            ("line step, 50 uA", lambda: line_step(corner, "50u")),
            ("line step, 2 mA", lambda: line_step(corner, "2m")),
            ("load regulation", lambda: load_regulation(corner)),
            ("random load steps", lambda: random_load(corner, points))]
    for label, job in jobs:
        try:
            result = job()
        except (SweepError, model.ModelError, ValueError, IndexError) as error:
            failures.append(f"{label}: {error}")
            continue
        suffix = "_50u" if "50 uA" in label else "_2m" if "2 mA" in label else ""
        figures.update({name + suffix: value for name, value in result.items()})
    return figures, failures


# report

def plot_random(out, corners, points, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (output, load) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for name in corners:
        data = np.loadtxt(out / name / "random_steps.dat", ndmin=2)
        shown = data[:, 0] >= RANDOM_START - 10e-6
        output.plot((data[shown, 0] - RANDOM_START) * 1e6, data[shown, 3], linewidth=0.7, label=name)
    times, levels = zip(*([(-10e-6, points[0][1])] + points))
    load.plot(np.array(times) * 1e6, np.array(levels) * 1e3, "k", linewidth=0.7)
    output.set_ylabel("vout (V)")
    load.set_ylabel("load (mA)")
    load.set_xlabel("time (us)")
    output.set_title(f"Verilog-A model, fitted at each corner, random load steps (seed {SEED})", fontsize=10)
    output.legend(fontsize=8, loc="lower right")
    for axis in (output, load):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def number(value, digits=3):
    return f"{value:.{digits}g}" if isinstance(value, float) else "failed"


ROWS = (
    ("Line regulation, vin rising, 50 uA", "line_rising_mv_per_v_50u", "mV/V"),
    ("Line regulation, vin falling, 50 uA", "line_falling_mv_per_v_50u", "mV/V"),
    ("Line regulation, vin rising, 2 mA", "line_rising_mv_per_v_2m", "mV/V"),
    ("Line regulation, vin falling, 2 mA", "line_falling_mv_per_v_2m", "mV/V"),
    ("Line step overshoot, 50 uA", "line_overshoot_mv_50u", "mV"),
    ("Line step undershoot, 50 uA", "line_undershoot_mv_50u", "mV"),
    ("Line step overshoot, 2 mA", "line_overshoot_mv_2m", "mV"),
    ("Line step undershoot, 2 mA", "line_undershoot_mv_2m", "mV"),
    ("Load regulation, load rising", "load_rising_mv_per_ma", "mV/mA"),
    ("Load regulation, load falling", "load_falling_mv_per_ma", "mV/mA"),
    ("Random steps, worst undershoot", "random_undershoot_mv", "mV"),
    ("Random steps, its time", "random_undershoot_us", "us"),
    ("Random steps, worst overshoot", "random_overshoot_mv", "mV"),
    ("Random steps, its time", "random_overshoot_us", "us"),
)


def table(header_cells, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_cells, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header_cells), rule, *map(line, rows), rule])


def report(path, commands, fits, results, transistor, steps):
    lines = ["..", "   Written by model/sweeps.py (make sweeps) from its own runs; do not edit by hand.", "",
             f"This file is written by ``make sweeps`` (model/sweeps.py). Every figure below is from the Verilog-A "
             f"model, model/gopal_ldo.va, fitted at each corner by ``{commands['fit']}``, and run in ngspice "
             f"with the load mirror of bench/rig.spice; the 200 pF of gopal_cout is the model's own cload. "
             f"The decks and their data are in build/sweeps/CORNER.", ""]
    lines += ["Stimuli:", "",
              f"- Line regulation: vin from {VIN_LOW} to {VIN_HIGH} V in {RAMP * 1e3:g} ms and back, at 50 uA and "
              f"2 mA. The slope of vout against vin is fitted over each ramp less 50 us at its ends.",
              f"- Line step: bench/line_step.sp, vin from {VIN_LOW} to {VIN_HIGH} V and back in 1 us.",
              f"- Load regulation: the load from 50 uA to 2 mA in {RAMP * 1e3:g} ms and back at the corner's "
              f"supply, the slope of vout against the load mirror's current.",
              f"- Random load steps: {step_count(steps)} steps of 1 us between 50 uA and 2 mA over "
              f"{RANDOM_SPAN * 1e3:g} ms, levels and dwell times ({DWELL[0] * 1e6:g} to {DWELL[1] * 1e6:g} us) "
              f"drawn with seed {SEED}. Undershoot and overshoot are taken against vout over the 10 us before "
              f"the first step, and their times are from the start of the steps.", ""]
    corners = list(CORNERS)
    rows = []
    for label, name, unit in ROWS:
        rows.append([label, unit] + [number(results.get(corner, ({}, []))[0].get(name)) for corner in corners])
    lines += [table(["Figure", "Unit", *corners], rows), ""]
    lines += ["The transistors at typical beside the model, every leaf extracted (capacitance only). The line step is "
              f"from ``{commands['line_step']}``. The transistors' load regulation is the change of the "
              f"regulation bench's output error from 50 uA to 2 mA, from ``{commands['regulation']}``, "
              "and the model's is the mean of its two ramps.", ""]
    typical = results.get("typical", ({}, []))[0]
    ramps = [typical.get(name) for name in ("load_rising_mv_per_ma", "load_falling_mv_per_ma")]
    mean = sum(ramps) / 2 if all(isinstance(ramp, float) for ramp in ramps) else None
    rows = [["Line step overshoot, 2 mA", "mV", number(typical.get("line_overshoot_mv_2m")),
             number(transistor.get("line_overshoot_mv"))],
            ["Line step undershoot, 2 mA", "mV", number(typical.get("line_undershoot_mv_2m")),
             number(transistor.get("line_undershoot_mv"))],
            ["Load regulation", "mV/mA", number(mean), number(transistor.get("load_mv_per_ma"))]]
    lines += [table(["Figure", "Unit", "Model", "Transistors"], rows), ""]
    lines += ["doc/gopal_sweeps.png shows the random load steps at the three corners (model, from the runs above).",
              ""]
    failures = []
    for corner in corners:
        fit = fits[corner][1]
        if isinstance(fit, str):
            failures.append(f"- {corner}: {fit}")
        for failure in results.get(corner, ({}, []))[1]:
            failures.append(f"- {corner}, {failure}")
    for name, label in (("line_overshoot_mv", "line step"), ("load_mv_per_ma", "regulation")):
        if name not in transistor:
            failures.append(f"- the transistors' {label} bench gave no figures")
    lines += ["Failed runs:", ""] + failures + [""] if failures else ["None of the runs failed.", ""]
    path.write_text("\n".join(lines))
    return not failures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sweeps", help="run folder")
    parser.add_argument("--doc", default="doc", help="folder for sweeps.rst and gopal_sweeps.png")
    options = parser.parse_args(argv[1:])
    out = (ROOT / options.out).resolve()
    doc = ROOT / options.doc
    out.mkdir(parents=True, exist_ok=True)
    if not model.OSDI.is_file():
        print(f"sweeps.py: {model.OSDI} is missing; run make model", file=sys.stderr)
        return 1

    steps = random_steps(SEED, RANDOM_SPAN, LIGHT, FULL, DWELL, EDGE)
    commands, transistor = {}, {}
    relative = os.path.relpath(out, ROOT)
    with ThreadPoolExecutor(CORES) as pool:
        fitting = pool.submit(fit_corners, out, relative)
        stepping = pool.submit(transistor_run, out, relative, "line_step", None, [""],
                               ("line_overshoot_mv", "line_undershoot_mv"))
        regulating = pool.submit(transistor_run, out, relative, "regulation", "iload=50u,2m",
                                 ["_iload_50u", "_iload_2m"], ("error_mv",))
        commands["fit"], fits = fitting.result()
        commands["line_step"], figures = stepping.result()
        transistor.update(figures)
        commands["regulation"], figures = regulating.result()
        transistor.update(figures)
    if "error_mv_iload_50u" in transistor and "error_mv_iload_2m" in transistor:
        transistor["load_mv_per_ma"] = ((transistor["error_mv_iload_2m"] - transistor["error_mv_iload_50u"])
                                        / ((FULL - LIGHT) * 1e3))

    fitted = {name: Corner(name, folder, parameters, out) for name, (folder, parameters) in fits.items()
              if not isinstance(parameters, str)}
    with ThreadPoolExecutor(CORES) as pool:
        futures = {name: pool.submit(corner_runs, corner, steps) for name, corner in fitted.items()}
        results = {name: future.result() for name, future in futures.items()}

    for name in CORNERS:
        figures = results.get(name, ({}, []))[0]
        print(f"{name}: " + ", ".join(f"{key}={value:.4g}" for key, value in figures.items()))
    drawn = [name for name in CORNERS if "random_undershoot_mv" in results.get(name, ({}, []))[0]]
    if drawn:
        plot_random(out, drawn, steps, doc / "gopal_sweeps.png")
    clean = report(doc / "sweeps.rst", commands, fits, results, transistor, steps)
    print(f"{doc / 'sweeps.rst'}: written" + ("" if clean else ", with failures"))
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
