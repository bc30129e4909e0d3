#!/usr/bin/env python3
"""Fit the Verilog-A model of gopal_ldo to block runs at one corner, and hold its load step against the transistors'."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

OSDI = ROOT / "build" / "model" / "gopal_ldo.osdi"
VREF = 0.8
VOUT = 1.2
LOADS = {"light": 50e-6, "full": 2e-3}
FIT_ITERATIONS = 200
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector"
                        r"|unable to open|could not find", re.I | re.M)


class ModelError(Exception):
    pass


# ngspice

class Simulator:
    title = "Gopal model fit"

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.seconds = {}

    def run(self, name, body, cells=True, osdi=False, card=""):
        """Run one deck in the folder and return its log; any ngspice error fails the fit."""
        includes = [f'.include "{self.header}"']
        if cells:
            includes.append(f'.include "{self.netlist}"')
        if card:
            includes.append(card.strip())
        control = ".control\nset num_threads=1\n"
        if osdi:
            control += f"pre_osdi {OSDI}\n"
        if ".control" in body:
            body = body.replace(".control\n", control, 1)
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"{self.title}: {name}\n" + "\n".join(includes) + "\n" + body.strip() + "\n.end\n")
        start = time.perf_counter()
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        self.seconds[name] = time.perf_counter() - start
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or ERROR_LINE.search(log):
            raise ModelError(f"ngspice failed on {self.folder.name}/{name}.sp, see {name}.log")
        return log

    def table(self, name):
        path = self.folder / name
        if not path.is_file():
            raise ModelError(f"{name} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.size == 0:
            raise ModelError(f"{name} is empty")
        return data


def printed(log, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise ModelError(f"no {name} in the log")
    try:
        return float(found[-1])
    except ValueError:
        raise ModelError(f"{name} is not a number: {found[-1]}") from None


def columns(data, count, complex_values=False):
    """Scale and vectors of a wrdata table; each vector comes with its own copy of the scale."""
    width = 3 if complex_values else 2
    if data.shape[1] != width * count:
        raise ModelError(f"expected {count} vectors, got {data.shape[1]} columns")
    scale = data[:, 0]
    if complex_values:
        return scale, [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(count)]
    return scale, [data[:, width * k + 1] for k in range(count)]


# pure fit functions

def softplus(x):
    return np.logaddexp(0.0, x)


PASS_NAMES = ("ispec", "vth", "slope", "alpha", "lambda", "dibl", "ndrain", "gcb", "vcb")
KNEE = 0.025


def pass_current(vsg, vsd, vdd, law, ut):
    """Current from the pass block into vout: the pass device less the replica cascode's bias."""
    threshold = law["vth"] - law["dibl"] * vsd
    forward = softplus((vsg - threshold) / (law["slope"] * ut))
    reverse = softplus((vsg - threshold - law["ndrain"] * vsd) / (law["slope"] * ut))
    channel = law["ispec"] * (forward ** law["alpha"] - reverse ** law["alpha"]) * (1 + law["lambda"] * np.abs(vsd))
    return channel - law["gcb"] * KNEE * softplus((vdd - vsd - law["vcb"]) / KNEE)


def fit_pass(vsg, vsd, current, vdd, ut):
    """The pass law by least squares on arcsinh of the current, which is logarithmic above 1 uA."""
    vsg, vsd, current = map(np.asarray, (vsg, vsd, current))

    def law(p):
        return dict(zip(PASS_NAMES, [math.exp(p[0]), *p[1:7], p[7] * 1e-6, p[8]]))

    def residual(p):
        return np.arcsinh(pass_current(vsg, vsd, vdd, law(p), ut) / 1e-6) - np.arcsinh(current / 1e-6)

    start = [math.log(1e-5), 0.5, 2.0, 1.3, 0.2, 0.05, 1.0, 3.3, 0.6]
    lower = [math.log(1e-9), 0.0, 1.0, 1.0, 0.0, 0.0, 0.2, 0.0, 0.0]
    upper = [0.0, 1.2, 8.0, 3.0, 3.0, 0.3, 3.0, 20.0, 1.2]
    fit = least_squares(residual, start, bounds=(lower, upper), max_nfev=FIT_ITERATIONS * 10, x_scale="jac")
    return law(fit.x), fit


def solve_vsg(target, vsd, vdd, law, ut, low=0.0, high=1.8):
    """Source-gate voltage at which the fitted pass law delivers the target current."""
    def current(vsg):
        return pass_current(vsg, vsd, vdd, law, ut)
    if not current(low) < target < current(high):
        raise ModelError(f"the pass law does not reach {target * 1e3:.3g} mA")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if current(middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def pair_current(vd, tail, kin, offset, sharpness):
    """Pair output current: linear with slope tail kin about the offset, saturating at the tail current."""
    u = kin * (np.asarray(vd) + offset)
    return tail * u / (1 + (u * u) ** (sharpness / 2)) ** (1 / sharpness)


def zero_crossing(vd, current):
    """Input voltage and slope where a rising transfer curve crosses zero."""
    vd, current = np.asarray(vd), np.asarray(current)
    above = np.nonzero(current > 0)[0]
    if not len(above) or above[0] == 0:
        raise ModelError("the pair current does not cross zero in the sweep")
    k = above[0]
    slope = (current[k] - current[k - 1]) / (vd[k] - vd[k - 1])
    if slope <= 0:
        raise ModelError("the pair current falls with its input")
    return vd[k - 1] - current[k - 1] / slope, slope


def fit_pair(vd, current):
    """Offset and gm from the zero crossing, then the tail current and the sharpness of its saturation."""
    crossing, gm = zero_crossing(vd, current)
    vd, current = np.asarray(vd), np.asarray(current)
    span = np.abs(current).max()

    def residual(p):
        return (pair_current(vd, p[0], gm / p[0], -crossing, p[1]) - current) / span

    fit = least_squares(residual, [span, 3.0], bounds=([0.5 * span, 2.0], [5 * span, 10.0]),
                        max_nfev=FIT_ITERATIONS, x_scale="jac")
    tail, sharpness = fit.x
    return {"tail": tail, "kin": gm / tail, "offset": -crossing, "sharpness": sharpness, "gm": gm}, fit


def offset_terms(offsets, gms):
    """Input offset vos and a fixed current ioff at the gate, offset = vos + ioff / gm, through two points."""
    (first, second), (gm_first, gm_second) = offsets, gms
    if gm_first == gm_second:
        raise ModelError("the two operating points have the same gm")
    ioff = (first - second) / (1 / gm_first - 1 / gm_second)
    return {"vos": second - ioff / gm_second, "ioff": ioff}


def limited_share(isense, ratio, ilim, plim):
    share = ratio * np.asarray(isense)
    return share / (1 + (share / ilim) ** plim) ** (1 / plim)


def fit_tail(isense, tail):
    """Fixed tail, copy ratio and soft limit of the adaptive share."""
    isense, tail = np.asarray(isense), np.asarray(tail)

    def residual(p):
        ifix, ratio, ilim, plim = p
        return (ifix + limited_share(isense, ratio, ilim, plim) - tail) / tail.max()

    start = [tail.min(), 1.5, tail.max() - tail.min(), 4.0]
    fit = least_squares(residual, start, bounds=([0, 0, 1e-7, 1.0], [1e-3, 10, 1e-3, 20]),
                        max_nfev=FIT_ITERATIONS, x_scale="jac")
    return dict(zip(("ifix", "ratio", "ilim", "plim"), fit.x)), fit


def pair_gm(tail, kin0, ikin):
    """gm of the pair against its tail current, from weak towards strong inversion."""
    tail = np.asarray(tail)
    return kin0 * tail / np.sqrt(1 + tail / ikin)


def fit_gm(tail, gm):
    tail, gm = np.asarray(tail), np.asarray(gm)

    def residual(p):
        return pair_gm(tail, p[0], p[1] * 1e-6) / gm - 1

    fit = least_squares(residual, [gm[0] / tail[0], 10.0], bounds=([0.1, 0.01], [100, 1e4]),
                        max_nfev=FIT_ITERATIONS, x_scale="jac")
    return {"kin0": fit.x[0], "ikin": fit.x[1] * 1e-6}, fit


def transconductance(freqs, gm, tmirror, tcascode, cthrough=0.0):
    """Pair output current per input volt: half through the mirror, half through the cascode,
    less what the input couples straight into the gate through cthrough."""
    s = 2j * np.pi * np.asarray(freqs)
    return 0.5 * gm * (1 / (1 + s * tmirror) + 1 / (1 + s * tcascode)) + s * cthrough


def fit_poles(freqs, measured, gm):
    freqs, measured = np.asarray(freqs), np.asarray(measured)

    def residual(p):
        ratio = transconductance(freqs, gm, 10 ** p[0], 10 ** p[1], p[2] * 1e-15) / measured
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = least_squares(residual, [-7.0, -8.0, 0.0], bounds=([-11, -11, -1e4], [-4, -4, 1e4]),
                        max_nfev=FIT_ITERATIONS)
    return {"tmirror": 10 ** fit.x[0], "tcascode": 10 ** fit.x[1], "cthrough": fit.x[2] * 1e-15}, fit


def divider_pole(freqs, ratio, beta):
    """Time constant of the divider's tap against its load, from ratio = beta / (1 + s tau)."""
    omega = 2 * np.pi * np.asarray(freqs)
    tau = float(np.median((beta / np.asarray(ratio)).imag / omega))
    if tau <= 0:
        raise ModelError("the divider's tap does not lag its input")
    return tau


def supply_admittance(freqs, gsup, cff, gff, cpar):
    s = 2j * np.pi * np.asarray(freqs)
    return gsup + s * cff / (1 + s * cff / gff) + s * cpar


def fit_supply(freqs, measured):
    """Low-frequency coupling, feed-forward capacitor and its common-gate conductance, and a direct capacitance."""
    freqs, measured = np.asarray(freqs), np.asarray(measured)
    scale = np.abs(measured)

    def residual(p):
        error = (supply_admittance(freqs, p[0], p[1] * 1e-12, p[2] * 1e-6, p[3] * 1e-12) - measured) / scale
        return np.concatenate([error.real, error.imag])

    start = [measured[0].real, 7.0, 15.0, 0.1]
    fit = least_squares(residual, start, bounds=([-1e-3, 0, 0.01, -5], [1e-3, 50, 1e4, 5]),
                        max_nfev=FIT_ITERATIONS, x_scale="jac")
    gsup, cff, gff, cpar = fit.x
    return {"gsup": gsup, "cff": cff * 1e-12, "gff": gff * 1e-6, "cpar": cpar * 1e-12}, fit


def series_rc(freqs, impedance):
    """Resistance and capacitance of a series RC from its impedance, by least squares on R and 1/C."""
    omega = 2 * np.pi * np.asarray(freqs)
    impedance = np.asarray(impedance)
    resistance = float(np.median(impedance.real))
    elastance = float(np.sum(-impedance.imag / omega) / np.sum(1 / omega ** 2))
    if resistance <= 0 or elastance <= 0:
        raise ModelError("the compensation network is not a series RC")
    return resistance, 1 / elastance


def undershoot_error_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise ModelError(f"the transistors' undershoot is {transistor_mv} mV")
    return abs(model_mv - transistor_mv) / transistor_mv * 100


# block runs

def bias_run(sim):
    log = sim.run("bias", """
xbias vin 0 vin ibias_out gopal_bias
vibias ibias_out ibias 0
xea vin 0 inp inn ibias isense gate gopal_ea
vsupply vin 0 pwl(0 0 10u {vdd})
vinp inp 0 0.8
vinn inn 0 0.8
vgate gate 0 1.0
isense vin isense 0
.control
save i(vibias) i(vsupply)
tran 50n 100u
meas tran ibias avg i(vibias) from=90u to=100u
meas tran isupply avg i(vsupply) from=90u to=100u
.endc
""")
    return printed(log, "ibias"), -printed(log, "isupply")


def pass_run(sim, vdd, ut):
    sim.run("pass_dc", f"""
xpass vin 0 vin gate vout isense gopal_pass
vsupply vin 0 {vdd}
vgate gate 0 1.0
vdrain vout 0 {VOUT}
vsense isense 0 0.55
.control
dc vgate {vdd - 1.6:.3f} {vdd - 0.3:.3f} 0.01 vdrain 0.6 {vdd - 0.01:.3f} 0.02
wrdata pass_dc.dat v(vout) i(vdrain) i(vsense)
.endc
""")
    gate, (drain, current, replica) = columns(sim.table("pass_dc.dat"), 3)
    vsg, vsd = vdd - gate, vdd - drain
    used = (vsg > 0.45) & (vsg < 1.35)
    law, fit = fit_pass(vsg[used], vsd[used], current[used], vdd, ut)
    return law, fit, (vsg, vsd, current, replica)


def pass_capacitance(sim, vdd, gate):
    sim.run("pass_ac", f"""
xpass vin 0 vin gate vout isense gopal_pass
vsupply vin 0 {vdd}
vgate gate 0 {gate:.6f} ac 1
vdrain vout 0 {VOUT}
vsense isense 0 0.55
.control
ac dec 5 10k 1meg
wrdata pass_gate.dat i(vgate) i(vdrain)
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac dec 5 10k 1meg
wrdata pass_drain.dat i(vdrain)
.endc
""")
    freqs, (gate_current, drain_current) = columns(sim.table("pass_gate.dat"), 2, True)
    omega = 2 * np.pi * freqs
    total = float(np.median(-gate_current.imag / omega))
    cgd = float(np.median(drain_current.imag / omega))
    freqs, (drain_self,) = columns(sim.table("pass_drain.dat"), 1, True)
    cout = float(np.median(-drain_self.imag / (2 * np.pi * freqs)))
    return total - cgd, cgd, cout


def amplifier_sources(vdd, ibias, gate, isense, ac=False):
    """Supply, bias, sense current and held gate of gopal_ea at the full-load operating point."""
    small = " ac 0" if ac else ""
    return (f"vsupply vin 0 {vdd}{small}\n"
            f"iibias vin ibias {ibias:.6g}\n"
            f"isense vin isense {isense:.6g}\n"
            f"vgate gate 0 {gate:.6f}{small}")


def amplifier_runs(sim, vdd, ibias, gate, isense):
    sim.run("amp_dc", f"""
xea vin 0 inp inn ibias isense gate gopal_ea
{amplifier_sources(vdd, ibias, gate, isense)}
vinp inp 0 {VREF}
vinn inn 0 {VREF}
.control
dc vinp {VREF - 0.35} {VREF + 0.35} 0.005 isense 0 30u 2u
wrdata amp_pair.dat i(vgate)
dc vgate 0.4 {vdd - 0.2:.3f} 0.01
wrdata amp_output.dat i(vgate)
.endc
""")
    pair = sim.table("amp_pair.dat")
    sweep = np.arange(0, 31e-6, 2e-6)
    inputs, (current,) = columns(pair, 1)
    if len(inputs) % len(sweep):
        raise ModelError("amp_pair.dat does not hold whole sweeps")
    inputs, current = inputs.reshape(len(sweep), -1), current.reshape(len(sweep), -1)
    output = columns(sim.table("amp_output.dat"), 1)

    sim.run("amp_ac", f"""
xea vin 0 inp inn ibias isense gate gopal_ea
{amplifier_sources(vdd, ibias, gate, isense, ac=True)}
vinp inp 0 {VREF} ac 1
vinn inn 0 {VREF}
.control
ac dec 10 100 300meg
wrdata amp_gm.dat i(vgate)
alter @vinp[acmag] = 0
alter @vsupply[acmag] = 1
ac dec 10 100 300meg
wrdata amp_supply.dat i(vgate)
alter @vsupply[acmag] = 0
alter @vgate[acmag] = 1
ac dec 10 100 300meg
wrdata amp_output_ac.dat i(vgate)
.endc
""")
    return (sweep, inputs - VREF, current), output, [columns(sim.table(name), 1, True)
                                                    for name in ("amp_gm.dat", "amp_supply.dat", "amp_output_ac.dat")]


def compensation_run(sim):
    sim.run("comp", """
xcomp gate vout 0 gopal_comp
vgate gate 0 dc 0 ac 1
vout vout 0 0
.control
ac dec 10 1k 10meg
wrdata comp.dat i(vgate)
.endc
""")
    freqs, (current,) = columns(sim.table("comp.dat"), 1, True)
    return series_rc(freqs, -1 / current)


def divider_run(sim):
    log = sim.run("div", f"""
xdiv sense fb 0 gopal_div
vsense sense 0 {VOUT}
.control
op
print v(fb) i(vsense)
.endc
""")
    fb, current = printed(log, "v\\(fb\\)"), -printed(log, "i\\(vsense\\)")
    return fb / VOUT, VOUT / current


def divider_ac_run(sim, vdd, ibias, gate, isense, beta):
    """The divider's tap loaded by the pair's input and the wire, from 100 kHz to 20 MHz."""
    sim.run("div_ac", f"""
xdiv sense fb 0 gopal_div
cwfb fb 0 {wire_load("cwfb") * 1e15:.6g}f
xea vin 0 fb inn ibias isense gate gopal_ea
{amplifier_sources(vdd, ibias, gate, isense)}
vinn inn 0 {VREF}
vsense sense 0 {VOUT} ac 1
.control
ac dec 10 100k 20meg
wrdata div_ac.dat v(fb)
.endc
""")
    freqs, (ratio,) = columns(sim.table("div_ac.dat"), 1, True)
    return divider_pole(freqs, ratio, beta)


# the fit

def wire_load(name):
    """A wire-load capacitor of gopal_ldo, in farads."""
    text = (ROOT / "spice" / "gopal_ldo.spice").read_text()
    found = re.search(rf"^{name}\s+\S+\s+\S+\s+(\d+(?:\.\d+)?)f\s*$", text, re.M)
    if not found:
        raise ModelError(f"no {name} in gopal_ldo.spice")
    return float(found[1]) * 1e-15


def fit_model(sim, vdd, temp):
    ut = 8.617333e-5 * (temp + 273.15)
    parameters = {}

    beta, rdiv = divider_run(sim)
    parameters.update(beta=beta, rdiv=rdiv)
    parameters["rz"], parameters["cc"] = compensation_run(sim)

    law, _, (vsg, vsd, current, replica) = pass_run(sim, vdd, ut)
    parameters.update(law)
    operating = {}
    for name, load in LOADS.items():
        source_gate = solve_vsg(load + VOUT / rdiv, vdd - VOUT, vdd, law, ut)
        row = np.abs(vsd - (vdd - VOUT)) < 1e-3
        order = np.argsort(vsg[row])
        pass_total = np.interp(source_gate, vsg[row][order], current[row][order])
        sense = np.interp(source_gate, vsg[row][order], replica[row][order])
        operating[name] = {"gate": vdd - source_gate, "isense": sense, "nrep": pass_total / sense}
    full = operating["full"]
    parameters["nrep"] = full["nrep"]

    # the step's undershoot peaks once the pass device carries the full load
    cgs, cgd, cout = pass_capacitance(sim, vdd, full["gate"])

    ibias, isupply = bias_run(sim)
    (sweep, inputs, currents), _, ac = amplifier_runs(sim, vdd, ibias, full["gate"], full["isense"])
    pairs = [fit_pair(x, y)[0] for x, y in zip(inputs, currents)]
    tails = np.array([pair["tail"] for pair in pairs])
    parameters.update(fit_tail(sweep, tails)[0])
    parameters.update(fit_gm(tails, [pair["gm"] for pair in pairs])[0])
    nearest = int(np.argmin(np.abs(sweep - full["isense"])))
    parameters["psat"] = pairs[nearest]["sharpness"]
    offsets, gms = [pair["offset"] for pair in pairs], [pair["gm"] for pair in pairs]
    parameters.update(offset_terms([np.interp(operating[name]["isense"], sweep, offsets) for name in LOADS],
                                   [np.interp(operating[name]["isense"], sweep, gms) for name in LOADS]))

    (freqs, (gm,)), (_, (supply,)), (_, (output,)) = ac
    if abs(gm[0].real - pairs[nearest]["gm"]) > 0.1 * pairs[nearest]["gm"]:
        raise ModelError(f"ac gm {gm[0].real:.4g} S disagrees with the dc sweep's {pairs[nearest]['gm']:.4g} S")
    # up to the gain-margin crossing; above it the pair's response is no longer two poles
    band = freqs < 30e6
    parameters.update(fit_poles(freqs[band], gm[band], gm[0].real)[0])
    tau = divider_ac_run(sim, vdd, ibias, full["gate"], full["isense"], beta)
    parameters["cfb"] = tau / (rdiv * beta * (1 - beta))
    go = -output[0].real
    middle = (freqs > 300e3) & (freqs < 3e6)
    co = float(np.median(-output[middle].imag / (2 * np.pi * freqs[middle])))
    band = freqs < 2e6
    path = fit_supply(freqs[band], supply[band])[0]
    parameters.update(go=go, asup=path["gsup"] / go, vgo=full["gate"] - path["gsup"] / go * vdd,
                      co=co + wire_load("cwgate"), cff=path["cff"], gff=path["gff"], csup=path["cpar"],
                      cgs=cgs, cgd=cgd, cout=cout)

    parameters["iq"] = max(isupply - 0.5 * tails[0], 0.0)
    parameters["ven"] = 0.5 * vdd
    return parameters, operating


# the model against the transistors

def stimulus(deck, loads=None):
    """A bench deck without its title, includes and .end, with its load parameter replaced."""
    lines = (ROOT / "bench" / deck).read_text().split("\n")[1:]
    kept = [line for line in lines if not re.match(r"\s*\.(include|end\s*$)", line, re.I)]
    text = "\n".join(kept)
    if loads is not None:
        text = re.sub(r"(?m)^\.param iload=\S+", f".param iload={loads}", text)
    return text


def model_card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f"""
.subckt gopal_ldo vin vss en vref vout sense
nldo vin vss en vref vout sense gopal_fit
.ends gopal_ldo
.model gopal_fit gopal_ldo {values}
"""


def model_loop(sim, card, load):
    sim.run(f"model_loop_{load}", card + stimulus("loop.sp", load), cells=False, osdi=True)
    freqs, v_return = measure.complex_trace(measure.read_columns(str(sim.folder / "loop_voltage.dat")), 0)
    freqs_i, i_probe = measure.complex_trace(measure.read_columns(str(sim.folder / "loop_current.dat")), 0)
    if freqs != freqs_i:
        raise ModelError("the two injections were swept over different frequencies")
    for name in ("loop_voltage.dat", "loop_current.dat"):
        (sim.folder / name).replace(sim.folder / f"model_{load}_{name}")
    return measure.loop_figures(freqs, measure.loop_gain(v_return, [-i for i in i_probe]))


def model_figures(sim, parameters):
    card = model_card(parameters) + f'.include "{ROOT / "bench" / "rig.spice"}"\n'
    step = sim.run("model_load_step", card + stimulus("load_step.sp"), cells=False, osdi=True)
    (sim.folder / "load_step.dat").replace(sim.folder / "model_load_step.dat")
    psrr = sim.run("model_psrr", card + stimulus("psrr.sp", "2m"), cells=False, osdi=True)
    (sim.folder / "psrr.dat").replace(sim.folder / "model_psrr.dat")
    figures = {"undershoot_mv": printed(step, "undershoot_mv"), "overshoot_mv": printed(step, "overshoot_mv")}
    for name in ("psrr_1k_db", "psrr_10k_db", "psrr_100k_db"):
        figures[name] = printed(psrr, name)
    for load, suffix in (("2m", ""), ("50u", "_50u")):
        loop = model_loop(sim, card, load)
        for name in ("dc_gain_db", "ugf_hz", "phase_margin_deg", "gain_margin_db"):
            if name in loop:
                head, unit = name.rsplit("_", 1)
                figures[f"{head}{suffix}_{unit}"] = loop[name]
    return figures


def compare_load_steps(folder):
    """Both vout traces of the load step on the transistors' time points, as wrdata pairs."""
    model_rows = np.loadtxt(folder / "model_load_step.dat", ndmin=2)
    transistor_rows = np.loadtxt(folder / "transistor_load_step.dat", ndmin=2)
    times = transistor_rows[:, 0]
    model_vout = np.interp(times, model_rows[:, 0], model_rows[:, 1])
    table = np.column_stack([times, transistor_rows[:, 1], times, model_vout])
    np.savetxt(folder / "load_step_compare.dat", table, fmt="%.9e")


def transistor_undershoot(sim):
    rig = "".join(f'.include "{ROOT / path}"\n' for path in ("spice/gopal_ldo.spice", "bench/rig.spice"))
    log = sim.run("transistor_load_step", rig + stimulus("load_step.sp"))
    (sim.folder / "load_step.dat").replace(sim.folder / "transistor_load_step.dat")
    return printed(log, "undershoot_mv")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model.py: needs the sign-off environment ({error})", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model.py: {OSDI} is missing; run make model", file=sys.stderr)
        return 1
    sim = Simulator(folder, header, netlist)
    try:
        parameters, operating = fit_model(sim, vdd, temp)
        (folder / "parameters.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))
        figures = model_figures(sim, parameters)
        transistors = transistor_undershoot(sim)
        compare_load_steps(folder)
    except (ModelError, measure.MeasureError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_undershoot_mv = {transistors:.6g}")
    print(f"undershoot_error_pct = {undershoot_error_pct(figures['undershoot_mv'], transistors):.4g}")
    model_seconds, transistor_seconds = sim.seconds["model_load_step"], sim.seconds["transistor_load_step"]
    print(f"model_seconds = {model_seconds:.4g}")
    print(f"transistor_seconds = {transistor_seconds:.4g}")
    print(f"speedup = {transistor_seconds / model_seconds:.4g}")
    print(f"fit_seconds = {sum(sim.seconds.values()) - model_seconds - transistor_seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
