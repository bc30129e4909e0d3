#!/usr/bin/env python3
"""Datasheet curves from the project's own benches, run through signoff sim."""

import argparse
import math
import os
import re
import shlex
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import measure  # noqa: E402

CONFIG = "signoff/gopal.toml"
CORES = 2
CORNERS = {
    "typical": "tt, 1.8 V, 27 C",
    "slow": "ss, 1.62 V, -40 C",
    "fast": "ff, 1.98 V, 100 C",
}
NETLIST = "extracted gopal_ea and gopal_div"

# each plot's run: bench and signoff sim options
RUNS = {
    "psrr": ["psrr", "--corner", "typical,slow,fast"],
    "loop": ["loop", "--corner", "typical", "--at", "iload=50u,2m"],
    "load_step": ["load_step", "--corner", "typical"],
    "line_step": ["line_step", "--corner", "typical"],
    "startup": ["startup", "--corner", "typical"],
    "short": ["short", "--corner", "typical"],
    "dropout": ["dropout", "--corner", "slow", "--at", "temp=-40,100"],
    "regulation": ["regulation", "--corner", "typical", "--samples", "30", "--at", "iload=50u,2m"],
    "model": ["model", "--corner", "typical"],
}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class PlotError(Exception):
    pass


# run folders and figures

def command(run, root):
    return ["signoff", "sim", CONFIG, *RUNS[run], "-j", str(CORES), "--out", os.path.join(root, run)]


def folder_name(corner, **at):
    return corner + "".join(f"_{name}_{value}" for name, value in sorted(at.items()))


def run_folder(root, run, bench, corner, **at):
    folder = os.path.join(root, run, "spec", bench, folder_name(corner, **at))
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: no such run")
    return folder


def sample_folders(root, run, bench, corner, **at):
    """The mismatch samples of one case, in sample order."""
    parent = os.path.join(root, run, "spec", bench)
    pattern = re.compile(re.escape(folder_name(corner, **at)) + r"_sample_(\d+)$")
    samples = []
    for name in os.listdir(parent) if os.path.isdir(parent) else []:
        match = pattern.match(name)
        if match:
            samples.append((int(match.group(1)), os.path.join(parent, name)))
    if not samples:
        raise PlotError(f"{parent}: no samples of {folder_name(corner, **at)}")
    return [folder for _, folder in sorted(samples)]


def read_figures(folder):
    """Figures printed as name = number in a run's deck log and post-script log, or a command's log.

    A figure printed twice is refused, since a failed meas can leave a stale value.
    """
    figures = {}
    # a deck leaves run.log, a command bench command.log
    logs = ("command.log",) if os.path.isfile(os.path.join(folder, "command.log")) else ("run.log", "post.log")
    for log in logs:
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            if log == "run.log":
                raise PlotError(f"{path}: no such file")
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE_LINE.match(line.strip())
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                name = match.group(1)
                if name in figures:
                    raise PlotError(f"{path}: {name} printed twice")
                figures[name] = value
    return figures


def figure(folder, name):
    figures = read_figures(folder)
    if name not in figures or not math.isfinite(figures[name]):
        raise PlotError(f"{folder}: no figure {name}")
    return figures[name]


def data(folder, name):
    try:
        return measure.read_columns(os.path.join(folder, name))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def real(rows, index):
    times, values = measure.real_trace(rows, index)
    return np.array(times), np.array(values)


def rejection_db(values):
    return -20 * np.log10(np.abs(np.asarray(values)))


def falling_part(vin, vout, start_index):
    """vin and vout from the plateau's end onwards, for a supply that only falls there."""
    vin = np.asarray(vin[start_index:])
    vout = np.asarray(vout[start_index:])
    if len(vin) < 2 or np.any(np.diff(vin) > 1e-6):
        raise PlotError("the supply does not fall steadily after its plateau")
    return vin, vout


# figures

def new_figure(rows=1, sharex=True):
    figure_, axes = plt.subplots(rows, 1, figsize=(6.4, 4.8), dpi=100, sharex=sharex, squeeze=False)
    return figure_, axes[:, 0]


def save(figure_, path):
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)
    plt.close(figure_)


def plot_psrr(root, out):
    figure_, (axis,) = new_figure()
    for corner, description in CORNERS.items():
        folder = run_folder(root, "psrr", "psrr", corner)
        freqs, values = measure.complex_trace(data(folder, "psrr.dat"), 0)
        at_10k = figure(folder, "psrr_10k_db")
        axis.semilogx(freqs, rejection_db(values), label=f"{corner} ({description}), {at_10k:.1f} dB at 10 kHz")
    axis.plot([1e4], [40], "kv", label="limit at 10 kHz, 40 dB")
    axis.plot([1e5], [25], "k^", fillstyle="none", label="stretch at 100 kHz, 25 dB")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title(f"psrr bench, typical, slow and fast, 2 mA\n{NETLIST}", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure_, out)


def plot_loop(root, out):
    figure_, (magnitude, phase) = new_figure(2)
    for load, label in (("50u", "50 uA"), ("2m", "2 mA")):
        folder = run_folder(root, "loop", "loop", "typical", iload=load)
        freqs, v_return = measure.complex_trace(data(folder, "loop_voltage.dat"), 0)
        _, i_probe = measure.complex_trace(data(folder, "loop_current.dat"), 0)
        # ngspice gives the probe current from its positive side, towards the driver
        gains = measure.loop_gain(v_return, [-i for i in i_probe])
        margin = figure(folder, "phase_margin_deg")
        crossover = figure(folder, "ugf_hz")
        text = f"{label}: {crossover / 1e6:.2f} MHz, {margin:.1f} deg"
        magnitude.semilogx(freqs, 20 * np.log10(np.abs(gains)), label=text)
        phase.semilogx(freqs, measure.unwrapped_phase(gains), label=label)
    magnitude.axhline(0, color="k", linewidth=0.6)
    phase.axhline(-180, color="k", linewidth=0.6)
    phase.set_ylim(-400, 20)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title(f"loop bench, typical, 50 uA and 2 mA, {NETLIST}", fontsize=10)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=8)
    save(figure_, out)


def plot_steps(times, output, stimulus, edges, stimulus_label, title, out):
    """Output above its stimulus, a column for each edge, 5 us before to 25 us after."""
    figure_, axes = plt.subplots(2, len(edges), figsize=(6.4, 4.8), dpi=100, sharex="col", sharey="row")
    for column, edge in enumerate(edges):
        shown = (times >= edge - 5e-6) & (times <= edge + 25e-6)
        axes[0, column].plot((times[shown] - edge) * 1e6, output[shown])
        axes[1, column].plot((times[shown] - edge) * 1e6, stimulus[shown])
        axes[1, column].set_xlabel(f"time from {edge * 1e6:.0f} us (us)")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("vout (V)")
    axes[1, 0].set_ylabel(stimulus_label)
    figure_.suptitle(title, fontsize=10)
    save(figure_, out)


def plot_step_run(root, bench, columns, scale, label, caption, names, out):
    """A step bench at typical: columns give vout's and the stimulus's place in its data."""
    folder = run_folder(root, bench, bench, "typical")
    rows = data(folder, f"{bench}.dat")
    times, vout = real(rows, columns[0])
    _, stimulus = real(rows, columns[1])
    shown = ", ".join(f"{label_} {figure(folder, name):.1f} mV" for label_, name in names)
    plot_steps(times, vout, stimulus * scale, (200e-6, 300e-6), label,
               f"{bench} bench, typical, {caption}\n{shown}, {NETLIST}", out)


def plot_load_step(root, out):
    plot_step_run(root, "load_step", (0, 1), 1e3, "load (mA)", "50 uA to 2 mA and back in 1 us",
                  (("undershoot", "undershoot_mv"), ("overshoot", "overshoot_mv")), out)


def plot_line_step(root, out):
    plot_step_run(root, "line_step", (1, 0), 1.0, "vin (V)", "2 mA, vin 1.62 to 1.98 V and back in 1 us",
                  (("overshoot", "line_overshoot_mv"), ("undershoot", "line_undershoot_mv")), out)


def plot_startup(root, out):
    folder = run_folder(root, "startup", "startup", "typical")
    rows = data(folder, "startup.dat")
    figure_, (ramp, enable) = new_figure(2, sharex=False)

    # first device: 10 us supply ramp with en high
    times, vin = real(rows, 0)
    _, vout = real(rows, 2)
    shown = times <= 60e-6
    ramp.plot(times[shown] * 1e6, vin[shown], label="vin")
    ramp.plot(times[shown] * 1e6, vout[shown], label="vout")
    ramp.set_xlabel("time (us)")
    ramp.set_ylabel("ramp, en high (V)")

    # first device after 30 us with en low, third device 1.09 ms after its ramp
    for device, edge, label in ((0, 430e-6, "en low for 30 us"), (2, 1.1e-3, "en 1.09 ms after the ramp")):
        times, en = real(rows, 3 * device + 1)
        _, vout = real(rows, 3 * device + 2)
        shown = (times >= edge - 10e-6) & (times <= edge + 50e-6)
        enable.plot((times[shown] - edge) * 1e6, vout[shown], label=f"vout, {label}")
        if device == 2:
            enable.plot((times[shown] - edge) * 1e6, en[shown], "k", linewidth=0.8, label="en (at the pin)")
    enable.set_xlabel("time from the enable edge (us)")
    enable.set_ylabel("enable after ramp (V)")

    ramp.set_title(f"startup bench, typical, 50 uA, {NETLIST}\n"
                   f"within 1% {figure(folder, 'supply_settle_us'):.1f} us after the 10 us ramp, "
                   f"{figure(folder, 'enable_settle_us'):.1f} us after enable", fontsize=10)
    for axis in (ramp, enable):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="lower right")
    save(figure_, out)


def plot_protection(root, out):
    figure_, (short, dip) = new_figure(2, sharex=False)

    # the short, its current on a second axis
    folder = run_folder(root, "short", "short", "typical")
    rows = data(folder, "short.dat")
    times, vout = real(rows, 0)
    _, supply = real(rows, 1)
    shown = (times >= 90e-6) & (times <= 230e-6)
    short.plot(times[shown] * 1e6, vout[shown], label="vout")
    current = short.twinx()
    current.plot(times[shown] * 1e6, -supply[shown] * 1e3, "C1", label="supply current")
    current.set_ylabel("supply current (mA)")
    short.set_xlabel("time (us)")
    short.set_ylabel("vout (V)")
    short.set_title(f"short bench, typical, 50 uA, 1 Ohm from 100 to 200 us\n"
                    f"{figure(folder, 'short_ma'):.2f} mA during the short, "
                    f"peak {figure(folder, 'short_release_peak_v'):.3f} V after release", fontsize=9)

    # the dips, first device at 800 us and fourth at 600 us
    folder = run_folder(root, "startup", "startup", "typical")
    rows = data(folder, "startup.dat")
    for device, edge, label in ((3, 600e-6, "1 us edges"), (0, 800e-6, "200 ns edges")):
        times, vin = real(rows, 3 * device)
        _, vout = real(rows, 3 * device + 2)
        shown = (times >= edge - 2e-6) & (times <= edge + 20e-6)
        line, = dip.plot((times[shown] - edge) * 1e6, vout[shown], label=f"vout, {label}")
        dip.plot((times[shown] - edge) * 1e6, vin[shown], color=line.get_color(), linestyle=":", linewidth=0.8)
    dip.set_xlabel("time from the dip (us)")
    dip.set_ylabel("vin (dotted), vout (V)")
    dip.set_title(f"startup bench, typical, 50 uA, vin to 1.2 V for 10 us, peak "
                  f"{figure(folder, 'dip_peak_v'):.3f} V and {figure(folder, 'fast_dip_peak_v'):.3f} V",
                  fontsize=9)
    for axis in (short, dip):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8, loc="lower right")
    save(figure_, out)


def plot_dropout(root, out):
    figure_, (axis,) = new_figure()
    # signoff names these runs by the float it was given
    for temp in ("-40.0", "100.0"):
        folder = run_folder(root, "dropout", "dropout", "slow", temp=temp)
        rows = data(folder, "dropout_trace.dat")
        times, vin = real(rows, 0)
        _, vout = real(rows, 1)
        falling, output = falling_part(vin, vout, int(np.searchsorted(times, 200e-6)))
        dropout = figure(folder, "dropout_mv")
        axis.plot(falling, output, label=f"{float(temp):.0f} C, dropout {dropout:.0f} mV")
    axis.axvline(1.62, color="k", linewidth=0.6, linestyle="--", label="lowest specified vin")
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"dropout bench, slow, 2 mA, {NETLIST}\n"
                   "ss with res and cap high, vin falling at 1 mV/us", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure_, out)


def plot_regulation(root, out):
    figure_, (axis,) = new_figure()
    edges = np.linspace(-6, 6, 25)
    for load, label in (("50u", "50 uA"), ("2m", "2 mA")):
        errors = np.array([figure(folder, "error_mv")
                           for folder in sample_folders(root, "regulation", "regulation", "typical", iload=load)])
        axis.hist(errors, bins=edges, histtype="step", linewidth=1.5,
                  label=f"{label}: {len(errors)} samples, mean {errors.mean():.2f} mV, sigma {errors.std(ddof=1):.2f} mV")
        if errors.min() < edges[0] or errors.max() > edges[-1]:
            raise PlotError(f"an error at {label} lies outside the histogram's {edges[0]} to {edges[-1]} mV")
    axis.set_xlabel("output error against 1.2 V (mV), limit 18 mV")
    axis.set_ylabel("samples")
    axis.set_title(f"regulation bench, typical, 50 uA and 2 mA, mismatch samples\n{NETLIST}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure_, out)


def plot_model(root, out):
    """The model bench's load step on the model and on the transistors, 2 us before to 8 us after each edge."""
    folder = run_folder(root, "model", "model", "typical")
    rows = data(folder, "load_step_compare.dat")
    times, transistors = real(rows, 0)
    _, model = real(rows, 1)
    figure_, axes = plt.subplots(1, 2, figsize=(6.4, 4.8), dpi=100, sharey=True)
    for axis, edge in zip(axes, (200e-6, 300e-6)):
        shown = (times >= edge - 2e-6) & (times <= edge + 8e-6)
        axis.plot((times[shown] - edge) * 1e6, transistors[shown], label="transistors")
        axis.plot((times[shown] - edge) * 1e6, model[shown], "--", label="model")
        axis.set_xlabel(f"time from {edge * 1e6:.0f} us (us)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("vout (V)")
    axes[0].legend(fontsize=8)
    figure_.suptitle(f"model bench, typical, 50 uA to 2 mA and back in 1 us\n"
                     f"undershoot {figure(folder, 'undershoot_mv'):.1f} mV on the model, "
                     f"{figure(folder, 'transistor_undershoot_mv'):.1f} mV on the transistors\n"
                     f"transistors with {NETLIST}", fontsize=9)
    save(figure_, out)


PLOTS = (
    ("psrr", "gopal_psrr.png", plot_psrr),
    ("loop", "gopal_loop.png", plot_loop),
    ("load_step", "gopal_load_step.png", plot_load_step),
    ("line_step", "gopal_line_step.png", plot_line_step),
    ("startup", "gopal_startup.png", plot_startup),
    ("short", "gopal_protection.png", plot_protection),
    ("dropout", "gopal_dropout.png", plot_dropout),
    ("regulation", "gopal_output_error.png", plot_regulation),
    ("model", "gopal_model_load_step.png", plot_model),
)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/plots", help="folder for the signoff sim runs")
    parser.add_argument("--doc", default="doc", help="folder for the PNGs")
    parser.add_argument("--no-sim", action="store_true", help="plot the runs already in --runs")
    options = parser.parse_args(argv[1:])

    for run, png, plot in PLOTS:
        line = shlex.join(command(run, options.runs))
        if not options.no_sim:
            print(f"running: {line}", flush=True)
            os.makedirs(options.runs, exist_ok=True)
            with open(os.path.join(options.runs, f"{run}.log"), "w") as log:
                result = subprocess.run(command(run, options.runs), stdout=log, stderr=subprocess.STDOUT)
            if result.returncode:
                print(f"plots.py: {line} exited with {result.returncode}", file=sys.stderr)
                return 1
        out = os.path.join(options.doc, png)
        try:
            plot(options.runs, out)
        except (PlotError, measure.MeasureError) as error:
            print(f"plots.py: {png}: {error}", file=sys.stderr)
            return 1
        print(f"{out}: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
