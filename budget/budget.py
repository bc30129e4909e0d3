#!/usr/bin/env python3

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gmid
import offset

SPEC_ERROR_MV = 18.0
SPEC_OFFSET_MV = 1.5

ALLOCATION_MV = {"pair": 4.5, "mirror": 2.3, "returns": 2.0, "divider": 3.0, "systematic": 2.0}

LOADS = (50e-6, 2e-3)
SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9}
VOUT = 1.2
BETA = 2.0 / 3.0
TAIL_TYPICAL = 8e-6
AMPLIFIER_GAIN_DB = 60.0
C2_TYPICAL = 200e-12

# bias sources that return current into the amplifier's signal nodes, the pfets with their source resistors
RETURN_SINKS = ("xnb", "xffs")
RETURN_SOURCES = {"xpb0": "xrb0", "xpb1": "xrb1", "xpb2": "xrb2", "xpb4": "xrb4"}

# plan sizes, used only while their netlists are missing

PASSIVES = {
    "typical": {"res": "nominal", "cap": "nominal"},
    "slow": {"res": "high", "cap": "high"},
    "fast": {"res": "low", "cap": "low"},
}

# res_high_po and cap_mim_m3_1 as the kit's continuous models compute them
RES_SHEET = {"nominal": 325.0, "high": 370.0, "low": 277.0}
RES_HEAD_FACTOR = {"nominal": 1.0, "high": 1.125, "low": 0.875}
RES_HEAD = 345.8312
RES_TC1 = 0.514e-3
RES_TC2 = 0.122e-5
RES_TNOM = 30.0
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}
MIM_AREA = {"nominal": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_EDGE = {"nominal": 0.15, "high": 0.245, "low": 0.055}


class BudgetError(Exception):
    pass


# netlists

@dataclass
class Instance:
    name: str
    model: str
    nodes: list = field(default_factory=list)
    params: dict = field(default_factory=dict)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        line = re.split(r"\s\$", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BudgetError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} not found")
    body = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if body is not None:
                raise BudgetError(f"{path}: nested .subckt inside {name}")
            if len(words) > 1 and words[1].lower() == name:
                body = {}
        elif keyword == ".ends":
            if body is not None:
                return body
        elif body is not None and keyword.startswith("x"):
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            positional = [token for token in tokens if "=" not in token]
            params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            if len(positional) < 3:
                raise BudgetError(f"{path}: cannot read instance line '{line}'")
            if keyword in body:
                raise BudgetError(f"{path}: {words[0]} appears twice in {name}")
            body[keyword] = Instance(keyword, positional[-1].lower(), [node.lower() for node in positional[1:-1]],
                                     params)
    raise BudgetError(f"{path}: no complete .subckt {name}")


def device(instances, name, model, path, keys):
    if name not in instances:
        raise BudgetError(f"{path}: instance {name} not found")
    instance = instances[name]
    if instance.model != "sky130_fd_pr__" + model:
        raise BudgetError(f"{path}: {name} is {instance.model}, expected sky130_fd_pr__{model}")
    for multiplier in ("m", "mult"):
        if multiplier in instance.params:
            raise BudgetError(f"{path}: {name} has {multiplier}=, which the budget would count once")
    sizes = {}
    for key in keys:
        text = instance.params.get(key, "1" if key == "nf" else None)
        if text is None:
            raise BudgetError(f"{path}: {name} has no {key}=")
        try:
            sizes[key] = float(text)
        except ValueError:
            raise BudgetError(f"{path}: {name} {key}={text} is not a plain number in um") from None
        if sizes[key] <= 0:
            raise BudgetError(f"{path}: {name} {key}={text} must be positive")
    return sizes


def series_resistor(instances, name, path):
    """A res_high_po written as one bar or as pieces name_1, name_2, ... in series.

    Returns its width, total length and number of pieces, and its two end nodes.
    """
    numbered = sorted((int(key.rsplit("_", 1)[1]), key) for key in instances if re.fullmatch(rf"{name}_\d+", key))
    if not numbered:
        size = device(instances, name, "res_high_po", path, ("w", "l"))
        return dict(size, pieces=1), instances[name].nodes[:2]
    if name in instances:
        raise BudgetError(f"{path}: {name} is written both whole and in pieces")
    if [index for index, _ in numbered] != list(range(1, len(numbered) + 1)):
        raise BudgetError(f"{path}: the pieces of {name} are not numbered from 1 without a gap")
    sizes = [device(instances, key, "res_high_po", path, ("w", "l")) for _, key in numbered]
    if any(size["w"] != sizes[0]["w"] for size in sizes):
        raise BudgetError(f"{path}: the pieces of {name} differ in width")
    nodes = [instances[key].nodes for _, key in numbered]
    for (_, key), first, second in zip(numbered[1:], nodes, nodes[1:]):
        if first[1] != second[0]:
            raise BudgetError(f"{path}: {key} does not continue {name} in series")
    size = {"w": sizes[0]["w"], "l": sum(size["l"] for size in sizes), "pieces": len(sizes)}
    return size, [nodes[0][0], nodes[-1][1]]


def capacitor_units(instances, name, path):
    """A cap_mim_m3_1 written as one plate or as equal units name_1, name_2, ... in parallel."""
    keys = sorted(key for key in instances if re.fullmatch(rf"{name}_\d+", key))
    if not keys:
        return dict(device(instances, name, "cap_mim_m3_1", path, ("w", "l")), units=1)
    if name in instances:
        raise BudgetError(f"{path}: {name} is written both whole and in units")
    sizes = [device(instances, key, "cap_mim_m3_1", path, ("w", "l")) for key in keys]
    if any(size != sizes[0] or instances[key].nodes[:2] != instances[keys[0]].nodes[:2]
           for key, size in zip(keys, sizes)):
        raise BudgetError(f"{path}: the units of {name} are not equal plates between the same nodes")
    return dict(sizes[0], units=len(keys))


@dataclass
class Design:
    pair: dict
    mirror: dict
    resistors: dict
    divider: dict
    passes: dict
    cc: dict
    sources: dict
    tail: dict
    return_sinks: dict
    return_sources: dict
    return_resistors: dict
    cascode: dict = None


def read_design(root):
    root = Path(root)
    ea_path = root / "spice" / "gopal_ea.spice"
    div_path = root / "spice" / "gopal_div.spice"
    ea = read_subckt(ea_path, "gopal_ea")
    div = read_subckt(div_path, "gopal_div")
    mosfet = ("w", "l", "nf")
    plate = ("w", "l")

    pass_path = root / "spice" / "gopal_pass.spice"
    comp_path = root / "spice" / "gopal_comp.spice"
    pass_cell = read_subckt(pass_path, "gopal_pass")
    passes = device(pass_cell, "xpass", "pfet_01v8", pass_path, mosfet)
    cc = capacitor_units(read_subckt(comp_path, "gopal_comp"), "xcc", comp_path)
    sources = {"pass": "Pass device from spice/gopal_pass.spice", "cc": "Cc from spice/gopal_comp.spice"}

    # the output side reaches gate directly or through the cascode xcas
    if "xmo" in ea and ea["xmo"].nodes[:1] != ["gate"]:
        raise BudgetError(f"{ea_path}: the drain of xmo is not gate")
    cascode = None
    if "xinn" in ea and ea["xinn"].nodes[:1] != ["gate"]:
        drain = ea["xinn"].nodes[0]
        if "xcas" not in ea or ea["xcas"].nodes[:1] != ["gate"] or ea["xcas"].nodes[2:3] != [drain]:
            raise BudgetError(f"{ea_path}: xinn drives {drain}, and no cascode xcas runs from {drain} to gate")
        cascode = device(ea, "xcas", "nfet_01v8_lvt", ea_path, mosfet)

    return Design(
        cascode=cascode,
        pair={name: device(ea, name, "nfet_01v8_lvt", ea_path, mosfet) for name in ("xinp", "xinn")},
        mirror={name: device(ea, name, "pfet_01v8", ea_path, mosfet) for name in ("xmd", "xmo")},
        resistors={name: series_resistor(ea, name, ea_path)[0] for name in ("xrd", "xro")},
        divider={name: device(div, name, "res_high_po", div_path, plate) for name in ("xtop", "xbot1", "xbot2")},
        passes=passes,
        cc=cc,
        sources=sources,
        tail=device(ea, "xtail", "nfet_01v8", ea_path, mosfet),
        **read_returns(ea, ea_path),
    )


def read_returns(ea, path):
    """Current-return devices; the budget takes every pbias copy at the current of the diode xpb0."""
    mosfet = ("w", "l", "nf")
    sinks = {name: device(ea, name, "nfet_01v8", path, mosfet) for name in RETURN_SINKS}
    sources = {name: device(ea, name, "pfet_01v8", path, mosfet) for name in RETURN_SOURCES}
    chains = {name: series_resistor(ea, name, path) for name in RETURN_SOURCES.values()}
    resistors = {name: size for name, (size, _) in chains.items()}
    for name, resistor in RETURN_SOURCES.items():
        if ea[name].nodes[2:3] != chains[resistor][1][1:2]:
            raise BudgetError(f"{path}: the source of {name} is not on {resistor}")
        if sources[name] != sources["xpb0"] or resistors[resistor] != resistors["xrb0"]:
            raise BudgetError(f"{path}: {name} over {resistor} is not a copy of xpb0 over xrb0")
    return {"return_sinks": sinks, "return_sources": sources, "return_resistors": resistors}


# kit passives

def res_high_po(size, corner):
    """Body and head resistance of one res_high_po at a corner's process, res corner and temperature."""
    setting = gmid.CORNERS[corner]
    res = PASSIVES[corner]["res"]
    width_effective = size["w"] - 0.001 + POLY_CD[setting["process"]] * 2e6
    width_effective -= 0.0672 * max(0.69 - size["w"], 0.0)
    rise = setting["temp"] - RES_TNOM
    pieces = size.get("pieces", 1)
    body = RES_SHEET[res] * (size["l"] + 0.247 * pieces) / width_effective * (1 + RES_TC1 * rise + RES_TC2 * rise ** 2)
    head = pieces * RES_HEAD * RES_HEAD_FACTOR[res] / (width_effective + 0.1558)
    return body, head


def cap_mim(size, corner):
    cap = PASSIVES[corner]["cap"]
    return size.get("units", 1) * MIM_AREA[cap] * (size["w"] + MIM_EDGE[cap]) * (size["l"] + MIM_EDGE[cap])


def bias_scale(corner):
    """Tail current relative to typical for a weak-inversion beta multiplier, I = n UT ln K / R."""
    def sheet(name):
        setting = gmid.CORNERS[name]
        rise = setting["temp"] - RES_TNOM
        return RES_SHEET[PASSIVES[name]["res"]] * (1 + RES_TC1 * rise + RES_TC2 * rise ** 2)

    kelvin = gmid.CORNERS[corner]["temp"] + 273.15
    typical = gmid.CORNERS["typical"]["temp"] + 273.15
    return kelvin / typical * sheet("typical") / sheet(corner)


# budget at one corner and load

def evaluate(design, tables, corner, load, adaptive, gain_db=AMPLIFIER_GAIN_DB):
    """Terms at one corner and load; adaptive is the tail's load-dependent share in A, from a simulation."""
    result = {"corner": corner, "load": load}

    divider = {name: res_high_po(size, corner) for name, size in design.divider.items()}
    resistance = {name: sum(parts) for name, parts in divider.items()}
    result["i_divider"] = VOUT / sum(resistance.values())
    i_pass = load + result["i_divider"]

    fixed = TAIL_TYPICAL * bias_scale(corner)
    result["adaptive"] = adaptive
    result["tail"] = fixed + adaptive
    branch = result["tail"] / 2

    # pair
    gmid_pair = {
        name: tables.at("nfet_01v8_lvt", corner, size["l"], "gmid", branch / size["w"])
        for name, size in design.pair.items()
    }
    sigma_pair = offset.pair_sigma(
        *(offset.sigma_vt(offset.AVT_NFET_01V8_LVT, size["w"], size["l"]) for size in design.pair.values())
    )
    result["gmid_pair"] = sum(gmid_pair.values()) / 2

    # degenerated mirror
    gmid_mirror = {
        name: tables.at("pfet_01v8", corner, size["l"], "gmid", branch / size["w"])
        for name, size in design.mirror.items()
    }
    source = {name: res_high_po(size, corner) for name, size in design.resistors.items()}
    gm_r = [gmid_mirror[fet] * branch * sum(source[res]) for fet, res in (("xmd", "xrd"), ("xmo", "xro"))]
    result["gm_r"] = sum(gm_r) / 2
    result["gmid_mirror"] = sum(gmid_mirror.values()) / 2
    error = offset.mirror_error_sigma(
        *(offset.sigma_vt(offset.AVT_PFET_01V8, size["w"], size["l"]) for size in design.mirror.values()),
        *(offset.sigma_resistor(design.resistors[name]["w"], design.resistors[name]["l"], *source[name],
                                design.resistors[name]["pieces"])
          for name in ("xrd", "xro")),
        result["gmid_mirror"],
        result["gm_r"],
    )
    sigma_mirror = offset.mirror_sigma(error, result["gmid_pair"])

    # current returns, each from its own threshold (and source resistor) over the pair's gm
    gm_ea = result["gmid_pair"] * branch
    sink_current = {name: fixed * (size["w"] / size["l"]) / (design.tail["w"] / design.tail["l"])
                    for name, size in design.return_sinks.items()}
    errors, gains = {}, {}
    for name, size in design.return_sinks.items():
        current = sink_current[name]
        gm = tables.at("nfet_01v8", corner, size["l"], "gmid", current / size["w"]) * current
        errors[name] = offset.return_error_sigma(gm, offset.sigma_vt_nfet_01v8(size["w"], size["l"]))
        gains[name] = gm / gm_ea
    current = sink_current["xnb"]
    for name, size in design.return_sources.items():
        resistor = design.return_resistors[RETURN_SOURCES[name]]
        body, head = res_high_po(resistor, corner)
        gm = tables.at("pfet_01v8", corner, size["l"], "gmid", current / size["w"]) * current
        errors[name] = offset.return_error_sigma(
            gm, offset.sigma_vt(offset.AVT_PFET_01V8, size["w"], size["l"]), current, gm * (body + head),
            offset.sigma_resistor(resistor["w"], resistor["l"], body, head, resistor["pieces"]))
        gains[name] = gm / (1 + gm * (body + head)) / gm_ea
    returns = {name: offset.return_sigma(error, gm_ea) for name, error in errors.items()}
    sigma_returns = offset.returns_sigma(*returns.values())
    result["i_return"] = current
    result["returns"] = returns
    result["return_gains"] = gains

    # gain at gate, each side's output resistance raised by its degeneration or cascode
    pair_gds = gm_ea / tables.at("nfet_01v8_lvt", corner, design.pair["xinn"]["l"], "gmgds",
                                  branch / design.pair["xinn"]["w"])
    if design.cascode:
        pair_gds /= 1 + tables.at("nfet_01v8_lvt", corner, design.cascode["l"], "gmgds",
                                  branch / design.cascode["w"])
    mirror_gm = gmid_mirror["xmo"] * branch
    mirror_gds = mirror_gm / tables.at("pfet_01v8", corner, design.mirror["xmo"]["l"], "gmgds",
                                       branch / design.mirror["xmo"]["w"]) / (1 + gm_r[1])
    result["gain_db"] = 20 * math.log10(gm_ea / (pair_gds + mirror_gds))

    # divider
    sigma_units = [offset.sigma_resistor(design.divider[name]["w"], design.divider[name]["l"], *divider[name])
                   for name in ("xtop", "xbot1", "xbot2")]
    sigma_divider = offset.divider_sigma(resistance["xtop"], resistance["xbot1"], resistance["xbot2"], *sigma_units)

    # systematic, the gate moving across the whole load range
    width = design.passes["w"]
    gate = [tables.at("pfet_01v8", corner, design.passes["l"], "vgs", (each + result["i_divider"]) / width)
            for each in LOADS]
    systematic = offset.load_regulation(abs(gate[1] - gate[0]), min(gain_db, result["gain_db"]))

    level = offset.SIGMA_LEVEL
    result["pair_mv"] = 1e3 * offset.at_vout(sigma_pair, level)
    result["mirror_mv"] = 1e3 * offset.at_vout(sigma_mirror, level)
    result["returns_mv"] = 1e3 * offset.at_vout(sigma_returns, level)
    result["divider_mv"] = 1e3 * sigma_divider * level
    result["systematic_mv"] = 1e3 * systematic
    result["total_mv"] = offset.total_error(result["pair_mv"], result["mirror_mv"], result["returns_mv"],
                                            result["divider_mv"], result["systematic_mv"])
    result["offset_mv"] = 1e3 * offset.random_sum(sigma_pair, sigma_mirror, sigma_returns)

    # loop
    gm_pass = tables.at("pfet_01v8", corner, design.passes["l"], "gmid", i_pass / width) * i_pass
    c1 = tables.at("pfet_01v8", corner, design.passes["l"], "cggw", i_pass / width) * width
    cc = cap_mim(design.cc, corner)
    c2 = C2_TYPICAL * MIM_AREA[PASSIVES[corner]["cap"]] / MIM_AREA["nominal"]
    result.update(gm_ea=gm_ea, gm_pass=gm_pass, c1=c1, cc=cc, c2=c2)
    result["x_hz"] = gm_ea * BETA / (2 * math.pi * cc)
    result["p2_hz"] = gm_pass / (2 * math.pi * c2 * (1 + c1 / cc))
    return result


def allocation_misses(allocation=ALLOCATION_MV):
    misses = []
    sigma = offset.amplifier_sigma(allocation["pair"], allocation["mirror"], allocation["returns"])
    if sigma > SPEC_OFFSET_MV:
        misses.append(f"allocation gives {sigma:.2f} mV offset sigma, over the specification's {SPEC_OFFSET_MV} mV")
    total = offset.total_error(allocation["pair"], allocation["mirror"], allocation["returns"],
                               allocation["divider"], allocation["systematic"])
    if total > SPEC_ERROR_MV:
        misses.append(f"allocation totals {total:.1f} mV, over the specification's {SPEC_ERROR_MV} mV")
    return misses


TERMS = (
    ("pair", "pair threshold mismatch", ""),
    ("mirror", "mirror current error", ", gm/ID tables"),
    ("returns", "current returns", ", gm/ID tables"),
    ("divider", "divider ratio matching", ""),
    ("systematic", "loop gain and load regulation", ", tables"),
)


def report(design, tables, adaptive, gain_db=AMPLIFIER_GAIN_DB, out=None):
    out = out or sys.stdout
    results = {corner: [evaluate(design, tables, corner, load, adaptive[corner, load]["adaptive"], gain_db)
                        for load in LOADS] for corner in PASSIVES}

    def worst(corner, key):
        return max(result[key] for result in results[corner])

    misses = allocation_misses()
    allocation = ALLOCATION_MV
    allocation_total = offset.total_error(*(allocation[key] for key, _, _ in TERMS))
    allocation_sigma = offset.amplifier_sigma(allocation["pair"], allocation["mirror"], allocation["returns"])

    print("Error budget at vout, mV at 3 sigma (offset sigma at the input, mV)", file=out)
    print("Schematic sizes, the worse of 50 uA and 2 mA at each corner, "
          f"amplifier gain the lower of {gain_db:g} dB and the tables' estimate", file=out)
    print("", file=out)
    label_width = 46
    print(f"{'':{label_width}}{'allocation':>11}" + "".join(f"{corner:>9}" for corner in PASSIVES), file=out)
    for key, name, source in TERMS:
        values = "".join(f"{worst(corner, key + '_mv'):9.2f}" for corner in PASSIVES)
        print(f"{name + source:{label_width}}{allocation[key]:11.1f}{values}", file=out)
        for corner in PASSIVES:
            if worst(corner, key + "_mv") > allocation[key]:
                misses.append(f"{name} over its allocation at {corner}")
    values = "".join(f"{worst(corner, 'total_mv'):9.2f}" for corner in PASSIVES)
    print(f"{f'total, random in rss, limit {SPEC_ERROR_MV:g}':{label_width}}{allocation_total:11.1f}{values}",
          file=out)
    values = "".join(f"{worst(corner, 'offset_mv'):9.2f}" for corner in PASSIVES)
    print(f"{f'amplifier offset sigma, limit {SPEC_OFFSET_MV:g}':{label_width}}{allocation_sigma:11.2f}{values}",
          file=out)
    for corner in PASSIVES:
        if worst(corner, "total_mv") > SPEC_ERROR_MV:
            misses.append(f"total over the specification's {SPEC_ERROR_MV:g} mV at {corner}")
        if worst(corner, "offset_mv") > SPEC_OFFSET_MV:
            misses.append(f"offset sigma over the specification's {SPEC_OFFSET_MV:g} mV at {corner}")

    print("", file=out)
    print("Operating points, gm/ID from the tables at each corner, replica ratio and adaptive share simulated",
          file=out)
    header = ("corner", "load", "replica N", "adaptive uA", "tail uA", "gm/ID pair", "gm/ID mirror", "gm R",
              "gain dB", "divider uA")
    print("".join(f"{name:>13}" for name in header), file=out)
    for corner in PASSIVES:
        for result in results[corner]:
            print(f"{corner:>13}{load_label(result['load']):>13}"
                  f"{adaptive[corner, result['load']]['replica_ratio']:13.1f}{result['adaptive'] * 1e6:13.2f}"
                  f"{result['tail'] * 1e6:13.2f}"
                  f"{result['gmid_pair']:13.1f}{result['gmid_mirror']:13.1f}{result['gm_r']:13.2f}"
                  f"{result['gain_db']:13.1f}{result['i_divider'] * 1e6:13.1f}", file=out)

    print("", file=out)
    print("Current returns, input offset per mV of each device's threshold (mV/mV), one sigma of the term (mV)",
          file=out)
    names = list(results["typical"][0]["returns"])
    header = ("corner", "load", "return uA") + tuple(names) + ("sigma",)
    print("".join(f"{name:>10}" for name in header), file=out)
    for corner in PASSIVES:
        for result in results[corner]:
            gains = "".join(f"{result['return_gains'][name]:10.4f}" for name in names)
            print(f"{corner:>10}{load_label(result['load']):>10}{result['i_return'] * 1e6:10.3f}{gains}"
                  f"{result['returns_mv'] / offset.at_vout(1.0, offset.SIGMA_LEVEL):10.3f}", file=out)

    print("", file=out)
    print("Loop, gm and C1 from the tables at each corner", file=out)
    print(design.sources["cc"], file=out)
    print(design.sources["pass"], file=out)
    header = ("corner", "load", "gm_ea uS", "Cc pF", "x/2pi MHz", "gm_pass mS", "C1 pF", "C2 pF", "p2 MHz", "x/p2")
    print("".join(f"{name:>11}" for name in header), file=out)
    for corner in PASSIVES:
        for result in results[corner]:
            print(f"{corner:>11}{load_label(result['load']):>11}{result['gm_ea'] * 1e6:11.1f}"
                  f"{result['cc'] * 1e12:11.2f}{result['x_hz'] / 1e6:11.3f}{result['gm_pass'] * 1e3:11.2f}"
                  f"{result['c1'] * 1e12:11.2f}{result['c2'] * 1e12:11.1f}{result['p2_hz'] / 1e6:11.3f}"
                  f"{result['x_hz'] / result['p2_hz']:11.2f}", file=out)

    print("", file=out)
    if misses:
        for miss in misses:
            print(f"miss: {miss}", file=out)
    else:
        print("every term within its allocation, total and offset within the specification", file=out)
    return results, misses


# the adaptive share from the replica bench

ADAPTIVE_FIGURES = ("replica_ratio", "adaptive_ua")
ECHO = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
LOAD_PARAM = re.compile(r"^\.param iload=(\S+)\s*$", re.M)


def parse_load(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([mun]?)", text)
    if not match:
        raise BudgetError(f"cannot read the load '{text}'")
    return round(float(match.group(1)) * SUFFIX.get(match.group(2), 1.0), 12)


def read_adaptive(folder):
    """Replica ratio and adaptive share at each corner and load, from one signoff sim of the replica bench
    a corner, run into folder/CORNER; {(corner, load): {"replica_ratio": N, "adaptive": A}}."""
    folder = Path(folder)
    shares = {}
    for corner in PASSIVES:
        logs = sorted((folder / corner).glob("spec/replica/*/run.log"))
        if not logs:
            raise BudgetError(f"no replica run in {folder / corner}; run make budget")
        for log in logs:
            deck = log.with_name("run.sp")
            if not deck.is_file():
                raise BudgetError(f"{deck} not found")
            load = LOAD_PARAM.search(deck.read_text())
            if not load:
                raise BudgetError(f"{deck}: no iload parameter")
            echoes = dict(ECHO.findall(log.read_text()))
            values = {}
            for name in ADAPTIVE_FIGURES:
                try:
                    values[name] = float(echoes[name])
                except KeyError:
                    raise BudgetError(f"{log}: no {name}") from None
                except ValueError:
                    raise BudgetError(f"{log}: {name} '{echoes[name]}' is not a number") from None
                if not math.isfinite(values[name]) or values[name] <= 0:
                    raise BudgetError(f"{log}: {name} of {echoes[name]} is not a positive number")
            shares[corner, parse_load(load.group(1))] = {"replica_ratio": values["replica_ratio"],
                                                         "adaptive": values["adaptive_ua"] * 1e-6}
        for load in LOADS:
            if (corner, round(load, 12)) not in shares:
                raise BudgetError(f"no replica run at {corner} and {load_label(load)} in {folder / corner}")
    return {(corner, load): shares[corner, round(load, 12)] for corner in PASSIVES for load in LOADS}


# the budget against a sign-off run's mismatch rows

WHERE = re.compile(r"(\w+) iload=([0-9.]+)([mun]?), (3sigma|sigma) of \d+ samples")


def figure_key(row, corner, load):
    return row, corner, round(load, 12)


def read_signoff_values(path):
    """Mismatch figures of a sign-off run's values.csv, {(row, corner, load): [values]}."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} not found, so there is no sign-off run to compare with")
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise BudgetError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, 2):
            if record["row"] not in ("output_error", "offset_sigma"):
                continue
            match = WHERE.fullmatch(record["where"] or "")
            if not match:
                raise BudgetError(f"{path}:{number}: cannot read '{record['where']}'")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise BudgetError(f"{path}:{number}: '{record['value']}' is not a number") from None
            load = float(match.group(2)) * SUFFIX.get(match.group(3), 1.0)
            figures.setdefault(figure_key(record["row"], match.group(1), load), []).append(value)
    return figures


def error_bounds(results, figures):
    """Each corner and load of the budget with the run's lower and upper 3-sigma bound of output_error."""
    found = []
    for corner, corner_results in results.items():
        for result in corner_results:
            values = figures.get(figure_key("output_error", corner, result["load"]))
            if values is None:
                continue
            if len(values) != 2:
                raise BudgetError(f"output_error at {corner} {load_label(result['load'])} has {len(values)} "
                                  "values, not its lower and upper 3-sigma bound")
            found.append((corner, result, *sorted(values)))
    if not found:
        raise BudgetError("the sign-off run has no output_error row at a corner of the budget")
    return found


def compare(results, figures, out=None):
    """Predicted 3-sigma output error and offset sigma beside the sign-off run's, with their ratio."""
    out = out or sys.stdout
    rows = []
    for corner, result, lower, upper in error_bounds(results, figures):
        predicted = offset.random_sum(result["pair_mv"], result["mirror_mv"], result["returns_mv"],
                                      result["divider_mv"])
        rows.append((corner, result["load"], predicted, (upper - lower) / 2, result["total_mv"],
                     max(abs(lower), abs(upper))))
    offsets = [(corner, result["load"], result["offset_mv"], figures[key])
               for corner, corner_results in results.items() for result in corner_results
               if (key := figure_key("offset_sigma", corner, result["load"])) in figures]
    if not offsets:
        raise BudgetError("the sign-off run has no offset_sigma row at a corner and load of the budget")
    if any(len(values) != 1 for *_, values in offsets):
        raise BudgetError("offset_sigma has more than one value at a corner and load")

    print("Budget against the sign-off run's mismatch rows, mV at vout", file=out)
    header = ("corner", "load", "random 3s", "run 3s", "ratio", "total", "run worst", "ratio")
    print("".join(f"{name:>11}" for name in header), file=out)
    for corner, load, predicted, spread, total, worst in rows:
        print(f"{corner:>11}{load_label(load):>11}{predicted:11.2f}{spread:11.2f}{predicted / spread:11.2f}"
              f"{total:11.2f}{worst:11.2f}{total / worst:11.2f}", file=out)
    print("", file=out)
    print("Amplifier offset sigma at the input, mV", file=out)
    header = ("corner", "load", "budget", "run", "ratio")
    print("".join(f"{name:>11}" for name in header), file=out)
    for corner, load, predicted, (run,) in offsets:
        print(f"{corner:>11}{load_label(load):>11}{predicted:11.2f}{run:11.2f}{predicted / run:11.2f}", file=out)
    return rows, offsets


def offset_yield(results, figures, limit=SPEC_ERROR_MV, out=None):
    """Share of parts within the limit at vout, from the budget's terms and from the run's mean and sigma.

    The budget's spread is its random terms in rss, shifted by its systematic term; the run's mean and
    sigma come from its 3-sigma bounds about the mean.
    """
    out = out or sys.stdout
    rows = []
    level = offset.SIGMA_LEVEL
    for corner, result, lower, upper in error_bounds(results, figures):
        sigma = offset.random_sum(result["pair_mv"], result["mirror_mv"], result["returns_mv"],
                                  result["divider_mv"]) / level
        run_mean, run_sigma = (upper + lower) / 2, (upper - lower) / (2 * level)
        try:
            predicted = offset.share_outside(limit, result["systematic_mv"], sigma)
            measured = offset.share_outside(limit, run_mean, run_sigma)
        except ValueError as error:
            raise BudgetError(f"offset yield at {corner} {load_label(result['load'])}: {error}") from None
        rows.append((corner, result["load"], result["systematic_mv"], sigma, predicted,
                     run_mean, run_sigma, measured))

    print(f"Offset yield, share of parts within {limit:g} mV at vout (outside, parts per million)", file=out)
    header = ("corner", "load", "mean", "sigma", "within %", "outside", "run mean", "run sigma",
              "within %", "outside")
    print("".join(f"{name:>11}" for name in header), file=out)
    for corner, load, mean, sigma, predicted, run_mean, run_sigma, measured in rows:
        print(f"{corner:>11}{load_label(load):>11}{mean:11.2f}{sigma:11.2f}{100 * (1 - predicted):11.4f}"
              f"{1e6 * predicted:11.2g}{run_mean:11.2f}{run_sigma:11.2f}{100 * (1 - measured):11.4f}"
              f"{1e6 * measured:11.2g}", file=out)
    return rows


def load_label(load):
    return f"{load * 1e6:g} uA" if load < 1e-3 else f"{load * 1e3:g} mA"


def main(argv=None):
    here = Path(__file__).resolve().parent
    parser = argparse.ArgumentParser(description="error budget of the regulator's output")
    parser.add_argument("--root", type=Path, default=here.parent)
    parser.add_argument("--tables", type=Path, default=None)
    parser.add_argument("--gain-db", type=float, default=AMPLIFIER_GAIN_DB)
    parser.add_argument("--adaptive", type=Path, default=None,
                        help="folder of replica runs, one a corner (default build/budget/sim)")
    parser.add_argument("--signoff", type=Path, default=None,
                        help="values.csv of a sign-off run, to compare its mismatch rows with the budget")
    arguments = parser.parse_args(argv)
    tables = gmid.Tables(arguments.tables or arguments.root / "build" / "gmid")
    try:
        design = read_design(arguments.root)
        adaptive = read_adaptive(arguments.adaptive or arguments.root / "build" / "budget" / "sim")
        results, misses = report(design, tables, adaptive, arguments.gain_db)
        if arguments.signoff:
            print("", file=sys.stdout)
            figures = read_signoff_values(arguments.signoff)
            compare(results, figures)
            print("", file=sys.stdout)
            offset_yield(results, figures)
    except (BudgetError, gmid.TableError) as error:
        print(f"budget: cannot run: {error}", file=sys.stderr)
        return 2
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
