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
from scipy.optimize import brentq, least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

OSDI = ROOT / "build" / "model" / "gopal_ldo.osdi"
VREF = 0.8
VOUT = 1.2
EN_LOW = 0.8
LOADS = {"light": 50e-6, "full": 2e-3}
SUPPLY = (1.62, 1.98)
WINDOW_WEIGHT = 10.0
FIT_ITERATIONS = 200
OFFSET_SAMPLES = 30
OFFSET_LOAD = "2m"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector"
                        r"|unable to open|could not find", re.I | re.M)


class ModelError(Exception):
    pass


# ngspice

class Simulator:
    title = "Gopal model fit"

    def __init__(self, folder, header, netlist, sample_header=None):
        self.folder = Path(folder)
        self.header = header
        self.sample_header = sample_header or header
        self.netlist = netlist
        self.seconds = {}

    def run(self, name, body, cells=True, osdi=False, card="", header=None, sample=False):
        """Run one deck in the folder and return its log; any ngspice error fails the fit.

        Block runs take the nominal header; runs of the whole regulator, on the model or on the
        transistors, take the sample's own with sample set.
        """
        if header is None:
            header = self.sample_header if sample else self.header
        includes = [f'.include "{header}"']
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


# sign-off header

MISMATCH_SWITCH = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)(\d+)", re.M | re.I)
SEED_LINE = re.compile(r"^(\.option\s+seed\s*=\s*)(\d+)", re.M | re.I)


def is_mismatch_sample(header):
    found = MISMATCH_SWITCH.search(header)
    if not found:
        raise ModelError("the header has no MC_MM_SWITCH line")
    return found[2] != "0"


def with_mismatch(header, switch, seed=None):
    """The header with the kit's mismatch switched on or off, and with another seed if one is given."""
    if not MISMATCH_SWITCH.search(header):
        raise ModelError("the header has no MC_MM_SWITCH line")
    header = MISMATCH_SWITCH.sub(lambda match: f"{match[1]}{int(switch)}", header, count=1)
    if seed is not None:
        if not SEED_LINE.search(header):
            raise ModelError("the header has no .option seed line")
        header = SEED_LINE.sub(lambda match: f"{match[1]}{seed}", header, count=1)
    return header


def offset_draw(header, seed):
    """A fixed standard-normal draw for a mismatch sample, and none for a nominal run."""
    if not is_mismatch_sample(header):
        return 0.0
    if seed is None:
        raise ModelError("a mismatch sample without SIGNOFF_SEED")
    return float(np.random.default_rng(seed).standard_normal())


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


def fit_pass(vsg, vsd, current, vdd, ut, weight=None):
    """The pass law by least squares on arcsinh of the current, which is logarithmic above 1 uA."""
    vsg, vsd, current = map(np.asarray, (vsg, vsd, current))
    weight = np.ones(vsg.shape) if weight is None else np.asarray(weight)

    def law(p):
        return dict(zip(PASS_NAMES, [math.exp(p[0]), *p[1:7], p[7] * 1e-6, p[8]]))

    def residual(p):
        return weight * (np.arcsinh(pass_current(vsg, vsd, vdd, law(p), ut) / 1e-6) - np.arcsinh(current / 1e-6))

    start = [math.log(1e-5), 0.5, 2.0, 1.3, 0.2, 0.05, 1.0, 3.3, 0.6]
    lower = [math.log(1e-9), 0.0, 1.0, 1.0, 0.0, 0.0, 0.2, 0.0, 0.0]
    upper = [0.0, 1.2, 8.0, 3.0, 3.0, 0.3, 3.0, 20.0, 1.2]
    fit = least_squares(residual, start, bounds=(lower, upper), max_nfev=FIT_ITERATIONS * 10, x_scale="jac")
    return law(fit.x), fit


def row_vsg(vsg, current, target):
    """Source-gate voltage at which one drain row of the pass sweep carries the target current,
    interpolated in the logarithm of the current."""
    vsg, current = np.asarray(vsg), np.asarray(current)
    order = np.argsort(vsg)
    vsg, current = vsg[order], current[order]
    used = current > 0
    if not used.any() or not current[used].min() < target < current[used].max():
        raise ModelError(f"the pass sweep does not reach {target * 1e3:.3g} mA")
    if np.any(np.diff(current[used]) <= 0):
        raise ModelError("the pass current does not rise with its source-gate voltage")
    return float(np.interp(math.log(target), np.log(current[used]), vsg[used]))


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


def pole_exponent(full, light, tail_full, tail_light, highest=2.0):
    """p of a time constant that grows as (tail_full / tail)^p, through its values at full and light load."""
    if not tail_full > tail_light > 0:
        raise ModelError("the tail at full load is not above the one at light load")
    return float(np.clip(math.log(light / full) / math.log(tail_full / tail_light), 0.0, highest))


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


def clamp_current(gate, edge, conductance):
    """A soft clamp that sets in past its edge and then grows with the conductance."""
    return conductance * KNEE * softplus((np.asarray(gate) - edge) / KNEE)


def fit_floor(gate, sink):
    """Edge and conductance of the gate's floor from the amplifier's sink current with its input driven low.

    The clamp of the model is the share of the full sink current that the amplifier loses near its floor.
    """
    gate, sink = np.asarray(gate), np.asarray(sink)
    plateau = float(np.interp(0.5 * (gate[0] + gate[-1]), gate, sink))
    if plateau <= 0:
        raise ModelError("the amplifier does not sink current with its input driven low")
    lost = plateau - sink
    used = (sink < 0.97 * plateau) & (sink > -0.2 * plateau) & (gate < 0.5 * (gate[0] + gate[-1]))
    if used.sum() < 3:
        raise ModelError("the amplifier's sink current does not fall near its floor")

    def residual(p):
        return (clamp_current(-gate[used], -p[0], p[1] * 1e-6) - lost[used]) / plateau

    fit = least_squares(residual, [0.2, 100.0], bounds=([-0.5, 1.0], [1.5, 1e4]), max_nfev=FIT_ITERATIONS,
                        x_scale="jac")
    return {"vfloor": fit.x[0], "gclamp": fit.x[1] * 1e-6}, fit


def fit_top(gate, source, vdd, gclamp):
    """Headroom below vin at which the amplifier's source current, input driven high, starts to fall."""
    gate, source = np.asarray(gate), np.asarray(source)
    plateau = float(np.interp(vdd - 0.5, gate, source))
    if plateau <= 0:
        raise ModelError("the amplifier does not source current with its input driven high")
    lost = plateau - source
    used = (gate > vdd - 0.5) & (source < 0.97 * plateau)
    if used.sum() < 3:
        raise ModelError("the amplifier's source current does not fall near vin")

    def residual(p):
        return (clamp_current(gate[used] - vdd, -p[0], gclamp) - lost[used]) / plateau

    fit = least_squares(residual, [0.1], bounds=([-0.5], [1.0]), max_nfev=FIT_ITERATIONS, x_scale="jac")
    return {"vtop": fit.x[0]}, fit


def slope_at_zero(voltage, current, span):
    """Conductance of a switch from a line through its current over the first span of voltage."""
    voltage, current = np.abs(np.asarray(voltage)), np.abs(np.asarray(current))
    used = voltage <= span
    if used.sum() < 3:
        raise ModelError("too few points for a switch's conductance")
    conductance = float(np.polyfit(voltage[used], current[used], 1)[0])
    if conductance <= 0:
        raise ModelError("the switch does not conduct")
    return conductance


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a sigma needs two or more finite samples")
    return float(np.std(values, ddof=1))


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


def pass_run(sim, vdd):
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
    return vdd - gate, vdd - drain, current, replica


def pass_capacitance(sim, vdd, gate, name="pass_ac"):
    """Capacitances of gopal_pass at the gate voltage given. cgd is the gate's current for a drive on the drain
    and cdg the drain's for a drive on the gate, several times cgd in saturation."""
    sim.run(name, f"""
xpass vin 0 vin gate vout isense gopal_pass
vsupply vin 0 {vdd}
vgate gate 0 {gate:.6f} ac 1
vdrain vout 0 {VOUT}
vsense isense 0 0.55
.control
ac dec 5 10k 1meg
wrdata {name}_gate.dat i(vgate) i(vdrain)
alter @vgate[acmag] = 0
alter @vdrain[acmag] = 1
ac dec 5 10k 1meg
wrdata {name}_drain.dat i(vgate) i(vdrain)
.endc
""")
    freqs, (gate_self, drain_from_gate) = columns(sim.table(f"{name}_gate.dat"), 2, True)
    omega = 2 * np.pi * freqs
    total = float(np.median(-gate_self.imag / omega))
    cdg = float(np.median(drain_from_gate.imag / omega))
    freqs, (gate_from_drain, drain_self) = columns(sim.table(f"{name}_drain.dat"), 2, True)
    omega = 2 * np.pi * freqs
    cgd = float(np.median(gate_from_drain.imag / omega))
    drain_total = float(np.median(-drain_self.imag / omega))
    return {"cgs": total - cgd, "cgd": cgd, "cdg": cdg, "cout": drain_total - cgd}


def leakage_law(vsg, current, slope, lowest=0.2, highest=10.0):
    """ileak and vleak of ileak (exp(vsg/vleak) - 1) through a current and its slope at one source-gate voltage.

    Beyond its bounds vleak stops, and only the current is met. A gate without measurable leakage gets none.
    """
    if not (current > 0 and slope > 0 and vsg > 0):
        return {"ileak": 0.0, "vleak": 1.0}

    def mismatch(vleak):
        return vleak * -math.expm1(-vsg / vleak) - current / slope

    if mismatch(lowest) >= 0:
        vleak = lowest
    elif mismatch(highest) <= 0:
        vleak = highest
    else:
        vleak = brentq(mismatch, lowest, highest, xtol=1e-6)
    return {"ileak": current / math.expm1(vsg / vleak), "vleak": vleak}


def gate_leakage(sim, vdd, gate):
    """Leakage of gopal_pass's gate at the gate voltage given, from the gate hold that en keeps off."""
    sim.run("pass_leak", f"""
xpass vin 0 vin gate vout isense gopal_pass
vsupply vin 0 {vdd}
vgate gate 0 {gate:.6f}
vdrain vout 0 {VOUT}
vsense isense 0 0.55
.control
dc vgate {gate - 0.02:.6f} {gate + 0.02:.6f} 0.005
wrdata pass_leak.dat i(vgate)
.endc
""")
    swept, (current,) = columns(sim.table("pass_leak.dat"), 1)
    # i(vgate) is the current that leaves the gate, so from vin into the gate
    slope, value = np.polyfit(vdd - swept, current, 1)
    return leakage_law(vdd - gate, float(slope * (vdd - gate) + value), float(slope))


def amplifier_sources(vdd, ibias, gate, isense):
    """Supply, bias, sense current and held gate of gopal_ea at the full-load operating point."""
    return (f"vsupply vin 0 {vdd}\n"
            f"iibias vin ibias {ibias:.6g}\n"
            f"isense vin isense {isense:.6g}\n"
            f"vgate gate 0 {gate:.6f}")


def amplifier_runs(sim, vdd, ibias, full, light):
    """DC sweeps and AC runs of gopal_ea at the full-load operating point, and its gm at the light-load one."""
    gate, isense = full["gate"], full["isense"]
    sim.run("amp_dc", f"""
xea vin 0 inp inn ibias isense gate gopal_ea
{amplifier_sources(vdd, ibias, gate, isense)}
vinp inp 0 {VREF}
vinn inn 0 {VREF}
.control
dc vinp {VREF - 0.35} {VREF + 0.35} 0.005 isense 0 30u 2u
wrdata amp_pair.dat i(vgate)
alter isense dc={isense:.6g}
alter vinp dc={VREF - 0.35}
dc vgate 0 {vdd:.3f} 0.01
wrdata amp_floor.dat i(vgate)
alter vinp dc={VREF + 0.35}
dc vgate 0 {vdd:.3f} 0.01
wrdata amp_top.dat i(vgate)
.endc
""")
    pair = sim.table("amp_pair.dat")
    sweep = np.arange(0, 31e-6, 2e-6)
    inputs, (current,) = columns(pair, 1)
    if len(inputs) % len(sweep):
        raise ModelError("amp_pair.dat does not hold whole sweeps")
    inputs, current = inputs.reshape(len(sweep), -1), current.reshape(len(sweep), -1)
    floor_gate, (floor_current,) = columns(sim.table("amp_floor.dat"), 1)
    top_gate, (top_current,) = columns(sim.table("amp_top.dat"), 1)
    # i(vgate) is negative where the amplifier sinks the gate
    output = (floor_gate, -floor_current, top_gate, top_current)

    # gopal_bias feeds the amplifier here, so that the supply path holds the bias current's own rise with vin
    log = sim.run("amp_ac", f"""
xea vin 0 inp inn ibias isense gate gopal_ea
xbias vin 0 vin bias gopal_bias
vibias bias ibias 0
vsupply vin 0 {vdd} ac 0
isense vin isense {isense:.6g}
vgate gate 0 {gate:.6f} ac 0
vinp inp 0 {VREF} ac 1
vinn inn 0 {VREF}
.control
op
print i(vibias)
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
alter @vgate[acmag] = 0
alter vgate dc={light["gate"]:.6f}
alter isense dc={light["isense"]:.6g}
alter @vinp[acmag] = 1
ac dec 10 100 300meg
wrdata amp_gm_light.dat i(vgate)
.endc
""")
    if abs(printed(log, r"i\(vibias\)") / ibias - 1) > 0.01:
        raise ModelError("gopal_bias's operating point in amp_ac is not the one of its start-up")
    names = ("amp_gm.dat", "amp_supply.dat", "amp_output_ac.dat", "amp_gm_light.dat")
    return (sweep, inputs - VREF, current), output, [columns(sim.table(name), 1, True) for name in names]


def pass_off_run(sim, vdd):
    """Gate hold and output pull-down of gopal_pass with en low, each swept from its held level."""
    sim.run("pass_off", f"""
xpass vin 0 0 gate vout isense gopal_pass
vsupply vin 0 {vdd}
vgate gate 0 {vdd}
vdrain vout 0 0
vsense isense 0 0.55
.control
dc vgate {vdd - 0.1:.3f} {vdd} 0.005
wrdata pass_hold.dat i(vgate)
dc vdrain 0 0.1 0.005
wrdata pass_off.dat i(vdrain)
.endc
""")
    gate, (hold,) = columns(sim.table("pass_hold.dat"), 1)
    drain, (off,) = columns(sim.table("pass_off.dat"), 1)
    return {"ghold": slope_at_zero(vdd - gate, hold, 0.05), "goff": slope_at_zero(drain, off, 0.05)}


def offset_mismatch_run(sim, samples, load):
    """Input offset of gopal_ea on its own offset bench, one run a seed with the kit's mismatch on."""
    base = Path(sim.sample_header).read_text()
    offsets = []
    for seed in range(1, samples + 1):
        header = sim.folder / f"mismatch_{seed}.spice"
        header.write_text(with_mismatch(base, True, seed))
        log = sim.run(f"ea_offset_{seed}", stimulus("ea_offset.sp", load), header=header)
        offsets.append(printed(log, "offset_mv") * 1e-3)
    return np.array(offsets)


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


def output_capacitor_run(sim):
    sim.run("cout", """
xcout out 0 gopal_cout
vout out 0 dc 1.2 ac 1
.control
ac dec 1 100k 100k
wrdata cout.dat i(vout)
.endc
""")
    freqs, (current,) = columns(sim.table("cout.dat"), 1, True)
    return float(-current[0].imag / (2 * np.pi * freqs[0]))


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
    parameters["cload"] = output_capacitor_run(sim)

    vsg, vsd, current, replica = pass_run(sim, vdd)
    # operating points from the sweep, not the law, since the amplifier's supply rejection at DC is a small
    # difference of terms that move with the gate voltage and the replica current
    operating = {}
    row = np.abs(vsd - (vdd - VOUT)) < 1e-3
    order = np.argsort(vsg[row])
    row_source_gate, row_current, row_replica = vsg[row][order], current[row][order], replica[row][order]
    for name, load in LOADS.items():
        source_gate = row_vsg(row_source_gate, row_current, load + VOUT / rdiv)
        pass_total = np.interp(source_gate, row_source_gate, row_current)
        sense = np.interp(source_gate, row_source_gate, row_replica)
        operating[name] = {"gate": vdd - source_gate, "isense": sense, "nrep": pass_total / sense}
    full, light = operating["full"], operating["light"]

    # the range reaches 50 mV below the light-load drive, under 0.45 V at the fast corner, where the step's
    # undershoot starts. The law cannot follow the kit's gm/ID through moderate inversion at every bias, so
    # the window that regulation uses (supply range, vout within 100 mV, half the light load to twice the
    # full load) weighs ten times more than triode and strong inversion.
    lowest = min(0.45, vdd - light["gate"] - 0.05)
    used = (vsg > lowest) & (vsg < 1.35)
    light_current, full_current = (LOADS[name] + VOUT / rdiv for name in ("light", "full"))
    window = ((vsd > SUPPLY[0] - VOUT - 0.1) & (vsd < SUPPLY[1] - VOUT + 0.1)
              & (current > 0.5 * light_current) & (current < 2 * full_current))
    weight = np.where(window[used], WINDOW_WEIGHT, 1.0)
    parameters.update(fit_pass(vsg[used], vsd[used], current[used], vdd, ut, weight)[0])
    parameters["nrep"] = full["nrep"]

    # capacitances at full load, where the undershoot peaks, and the gate's own also at light load, since it
    # grows by a quarter as the channel leaves weak inversion
    parameters.update(pass_capacitance(sim, vdd, full["gate"]))
    parameters.update(cgs_light=pass_capacitance(sim, vdd, light["gate"], "pass_ac_light")["cgs"],
                      vsg_light=vdd - light["gate"], vsg_full=vdd - full["gate"])
    parameters.update(gate_leakage(sim, vdd, full["gate"]))

    ibias, isupply = bias_run(sim)
    (sweep, inputs, currents), gate_range, ac = amplifier_runs(sim, vdd, ibias, full, light)
    pairs = [fit_pair(x, y)[0] for x, y in zip(inputs, currents)]
    tails = np.array([pair["tail"] for pair in pairs])
    parameters.update(fit_tail(sweep, tails)[0])
    parameters.update(fit_gm(tails, [pair["gm"] for pair in pairs])[0])
    nearest = int(np.argmin(np.abs(sweep - full["isense"])))
    parameters["psat"] = pairs[nearest]["sharpness"]
    offsets, gms = [pair["offset"] for pair in pairs], [pair["gm"] for pair in pairs]
    parameters.update(offset_terms([np.interp(operating[name]["isense"], sweep, offsets) for name in LOADS],
                                   [np.interp(operating[name]["isense"], sweep, gms) for name in LOADS]))

    (freqs, (gm,)), (_, (supply,)), (_, (output,)), (_, (gm_light,)) = ac
    if abs(gm[0].real - pairs[nearest]["gm"]) > 0.1 * pairs[nearest]["gm"]:
        raise ModelError(f"ac gm {gm[0].real:.4g} S disagrees with the dc sweep's {pairs[nearest]['gm']:.4g} S")
    # up to the gain-margin crossing; above it the pair's response is no longer two poles
    band = freqs < 30e6
    poles = fit_poles(freqs[band], gm[band], gm[0].real)[0]
    # both poles slow down as the tail falls, so each gets an exponent from its light-load fit
    poles_light = fit_poles(freqs[band], gm_light[band], gm_light[0].real)[0]
    tail_full, tail_light = (parameters["ifix"] + limited_share(operating[name]["isense"], parameters["ratio"],
                                                                 parameters["ilim"], parameters["plim"])
                             for name in ("full", "light"))
    parameters.update(poles, tail_full=tail_full,
                      pmirror=pole_exponent(poles["tmirror"], poles_light["tmirror"], tail_full, tail_light),
                      pcascode=pole_exponent(poles["tcascode"], poles_light["tcascode"], tail_full, tail_light))
    tau = divider_ac_run(sim, vdd, ibias, full["gate"], full["isense"], beta)
    parameters["cfb"] = tau / (rdiv * beta * (1 - beta))
    go = -output[0].real
    # the gate's capacitance where the supply rejection is set; it falls by a tenth towards the crossover
    low = (freqs > 1e3) & (freqs < 100e3)
    co = float(np.median(-output[low].imag / (2 * np.pi * freqs[low])))
    band = freqs < 2e6
    path = fit_supply(freqs[band], supply[band])[0]
    parameters.update(go=go, asup=path["gsup"] / go, vgo=full["gate"] - path["gsup"] / go * vdd,
                      co=co + wire_load("cwgate"), cff=path["cff"], gff=path["gff"], csup=path["cpar"])

    parameters["iq"] = max(isupply - 0.5 * tails[0], 0.0)

    floor_gate, sink, top_gate, source = gate_range
    parameters.update(fit_floor(floor_gate, sink)[0])
    parameters.update(fit_top(top_gate, source, vdd, parameters["gclamp"])[0])
    parameters.update(pass_off_run(sim, vdd))

    offsets = offset_mismatch_run(sim, OFFSET_SAMPLES, OFFSET_LOAD)
    parameters["vos_sigma"] = sample_sigma(offsets)
    operating["offset_mean"] = float(np.mean(offsets))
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
    sim.run(f"model_loop_{load}", card + stimulus("loop.sp", load), cells=False, osdi=True, sample=True)
    freqs, v_return = measure.complex_trace(measure.read_columns(str(sim.folder / "loop_voltage.dat")), 0)
    freqs_i, i_probe = measure.complex_trace(measure.read_columns(str(sim.folder / "loop_current.dat")), 0)
    if freqs != freqs_i:
        raise ModelError("the two injections were swept over different frequencies")
    for name in ("loop_voltage.dat", "loop_current.dat"):
        (sim.folder / name).replace(sim.folder / f"model_{load}_{name}")
    return measure.loop_figures(freqs, measure.loop_gain(v_return, [-i for i in i_probe]))


def transistor_rig():
    return "".join(f'.include "{ROOT / path}"\n' for path in ("spice/gopal_ldo.spice", "bench/rig.spice"))


def model_rig(parameters):
    return model_card(parameters) + f'.include "{ROOT / "bench" / "rig.spice"}"\n'


def enable_thresholds(log):
    return printed(log, "en_on_v"), printed(log, "en_off_v")


def fit_enable(sim, parameters):
    """ven such that the model's rising and falling thresholds straddle the transistors' as theirs do.

    The model turns on a little above ven, where the gate hold has let go, so ven is first set to the
    transistors' mean threshold and then moved once by the model's own error.
    """
    log = sim.run("transistor_enable", transistor_rig() + stimulus("enable_threshold.sp"), sample=True)
    transistors = enable_thresholds(log)
    target = 0.5 * sum(transistors)

    parameters["ven"] = target
    log = sim.run("model_enable_first", model_rig(parameters) + stimulus("enable_threshold.sp"),
                  cells=False, osdi=True, sample=True)
    parameters["ven"] += target - 0.5 * sum(enable_thresholds(log))

    log = sim.run("model_enable", model_rig(parameters) + stimulus("enable_threshold.sp"),
                  cells=False, osdi=True, sample=True)
    return enable_thresholds(log), transistors


def enable_low_deck():
    """The rig at 2 mA with en held at its lowest high level from the end of the supply ramp."""
    return f"""
vsupply vin 0 pwl(0 0 10u {{vdd}})
venable endrive 0 pwl(0 0 10u 0 10.01u {EN_LOW})
ifeed 0 feed 2m
xrig vin endrive vout vout feed gopal_rig

.control
save v(vout)
tran 100n 200u
meas tran vout_end avg v(vout) from=180u to=200u
let en_low_drive_error_mv = (vout_end - {VOUT}) * 1000
echo "en_low_drive_error_mv = $&en_low_drive_error_mv"
.endc
"""


def model_figures(sim, parameters):
    card = model_rig(parameters)
    low = sim.run("model_enable_low", card + enable_low_deck(), cells=False, osdi=True, sample=True)
    step = sim.run("model_load_step", card + stimulus("load_step.sp"), cells=False, osdi=True, sample=True)
    (sim.folder / "load_step.dat").replace(sim.folder / "model_load_step.dat")
    psrr = sim.run("model_psrr", card + stimulus("psrr.sp", "2m"), cells=False, osdi=True, sample=True)
    (sim.folder / "psrr.dat").replace(sim.folder / "model_psrr.dat")
    figures = {"undershoot_mv": printed(step, "undershoot_mv"), "overshoot_mv": printed(step, "overshoot_mv"),
               "en_low_drive_error_mv": printed(low, "en_low_drive_error_mv")}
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


def transistor_figures(sim):
    step = sim.run("transistor_load_step", transistor_rig() + stimulus("load_step.sp"), sample=True)
    (sim.folder / "load_step.dat").replace(sim.folder / "transistor_load_step.dat")
    psrr = sim.run("transistor_psrr", transistor_rig() + stimulus("psrr.sp", "2m"), sample=True)
    (sim.folder / "psrr.dat").replace(sim.folder / "transistor_psrr.dat")
    low = sim.run("transistor_enable_low", transistor_rig() + enable_low_deck(), sample=True)
    return {"undershoot_mv": printed(step, "undershoot_mv"), "psrr_10k_db": printed(psrr, "psrr_10k_db"),
            "en_low_drive_error_mv": printed(low, "en_low_drive_error_mv")}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        # empty in a nominal run
        seed = int(os.environ["SIGNOFF_SEED"]) if os.environ.get("SIGNOFF_SEED") else None
    except (KeyError, ValueError) as error:
        print(f"model.py: needs the sign-off environment ({error})", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model.py: {OSDI} is missing; run make model", file=sys.stderr)
        return 1
    try:
        # a mismatch sample fits the nominal blocks and draws the model's offset from the fitted sigma
        sample = Path(header).read_text()
        fit_header = header
        if is_mismatch_sample(sample):
            fit_header = folder / "nominal.spice"
            fit_header.write_text(with_mismatch(sample, False))
        sim = Simulator(folder, fit_header, netlist, sample_header=header)

        parameters, operating = fit_model(sim, vdd, temp)
        parameters["vos_draw"] = offset_draw(sample, seed)
        enable, transistor_enable = fit_enable(sim, parameters)
        (folder / "parameters.txt").write_text("".join(f"{name} = {value:.6g}\n" for name, value in parameters.items()))
        figures = model_figures(sim, parameters)
        transistors = transistor_figures(sim)
        compare_load_steps(folder)
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    # parameters in SI units, under their names in the model
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"offset_mean_mv = {operating['offset_mean'] * 1e3:.4g}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in transistors.items():
        print(f"transistor_{name} = {value:.6g}")
    print(f"undershoot_error_pct = {undershoot_error_pct(figures['undershoot_mv'], transistors['undershoot_mv']):.4g}")
    print(f"psrr_10k_error_db = {figures['psrr_10k_db'] - transistors['psrr_10k_db']:.4g}")
    for name, model_value, transistor_value in zip(("en_on", "en_off"), enable, transistor_enable):
        print(f"{name}_v = {model_value:.4g}")
        print(f"transistor_{name}_v = {transistor_value:.4g}")
        print(f"{name}_error_mv = {(model_value - transistor_value) * 1e3:.3g}")

    model_seconds, transistor_seconds = sim.seconds["model_load_step"], sim.seconds["transistor_load_step"]
    print(f"model_seconds = {model_seconds:.4g}")
    print(f"transistor_seconds = {transistor_seconds:.4g}")
    print(f"speedup = {transistor_seconds / model_seconds:.4g}")
    fit_seconds = sum(seconds for name, seconds in sim.seconds.items()
                      if not name.startswith(("model_", "transistor_")))
    print(f"fit_seconds = {fit_seconds:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
