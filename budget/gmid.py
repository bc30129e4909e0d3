#!/usr/bin/env python3

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

CORNERS = {
    "typical": {"process": "tt", "temp": 27.0, "vdd": 1.8},
    "slow": {"process": "ss", "temp": -40.0, "vdd": 1.62},
    "fast": {"process": "ff", "temp": 100.0, "vdd": 1.98},
}

LENGTHS = {
    "nfet_01v8_lvt": (0.5, 1.0, 2.0, 4.0, 8.0),
    "nfet_01v8": (0.15, 0.5, 1.0, 2.0, 4.0, 8.0),
    "pfet_01v8": (0.15, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0),
}

SWEEP_WIDTH = 10.0
SWEEP_STEP = 0.005
HEADER = ("v-sweep", "idw", "gmid", "gmgds", "cggw")
# vgs of a pfet table is its source-gate voltage
COLUMNS = ("vgs", "idw", "gmid", "gmgds", "cggw")


class TableError(ValueError):
    pass


def table_name(device, length):
    return f"{device}_l{length:g}".replace(".", "p") + ".dat"


def instance_name(device, length):
    short = {"nfet_01v8_lvt": "xnl", "nfet_01v8": "xn", "pfet_01v8": "xp"}[device]
    return short + f"_l{length:g}".replace(".", "p")


def junctions(width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def write_deck(corner, library, folder):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    lines = [
        f"gopal gm/ID sweeps, {corner} corner ({setting['process']}, {setting['temp']:g} C)",
        f".lib {library} {setting['process']}",
        f".temp {setting['temp']:g}",
        "",
        "* nfets: gate swept, drain at half the supply",
        "vgn gn 0 0",
        f"vdn dn 0 {vdd / 2:g}",
        "",
        "* pfets: source and well at the supply, source-gate voltage swept",
        f"vs s 0 {vdd:g}",
        "vsgp s gp 0",
        f"vdp dp 0 {vdd / 2:g}",
        "",
    ]
    for device, lengths in LENGTHS.items():
        model = "sky130_fd_pr__" + device
        for length in lengths:
            name = instance_name(device, length)
            if device.startswith("n"):
                nodes = "dn gn 0 0"
            else:
                nodes = "dp gp s s"
            lines.append(
                f"{name} {nodes} {model} w={SWEEP_WIDTH:g} l={length:g} nf=1 {junctions(SWEEP_WIDTH)}"
            )

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    saves = []
    for device, lengths in LENGTHS.items():
        for length in lengths:
            path = f"@m.{instance_name(device, length)}.msky130_fd_pr__{device}"
            saves += [f"{path}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg")]
    lines.append("save " + " ".join(saves))

    for polarity, source in (("n", "vgn"), ("p", "vsgp")):
        lines += ["", f"dc {source} 0 {vdd:g} {SWEEP_STEP:g}"]
        for device, lengths in LENGTHS.items():
            if device[0] != polarity:
                continue
            for length in lengths:
                path = f"@m.{instance_name(device, length)}.msky130_fd_pr__{device}"
                lines += [
                    f"let id = abs({path}[id])",
                    f"let idw = id/{SWEEP_WIDTH:g}",
                    f"let gmid = {path}[gm]/id",
                    f"let gmgds = {path}[gm]/{path}[gds]",
                    f"let cggw = abs({path}[cgg])/{SWEEP_WIDTH:g}",
                    f"wrdata {corner}/{table_name(device, length)} idw gmid gmgds cggw",
                ]
    lines += [".endc", ".end", ""]

    deck = folder / f"gmid_{corner}.sp"
    deck.write_text("\n".join(lines))
    return deck


def run(folder, pdk_root, ngspice):
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    library = kit / "sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"gmid: {library} not found (set PDK_ROOT)")

    # the kit's init file sets the hsa behaviour that its models need, and ngspice reads it only from the working folder
    shutil.copyfile(kit / "spinit", folder / ".spiceinit")

    for corner in CORNERS:
        results = folder / corner
        shutil.rmtree(results, ignore_errors=True)
        results.mkdir()
        deck = write_deck(corner, library, folder)
        log = folder / f"gmid_{corner}.log"
        try:
            with open(log, "w") as handle:
                status = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdout=handle,
                                        stderr=subprocess.STDOUT)
        except OSError as error:
            sys.exit(f"gmid: cannot run {ngspice}: {error}")
        if status.returncode != 0:
            sys.exit(f"gmid: ngspice failed on {deck} (see {log})")

        rows = int(round(CORNERS[corner]["vdd"] / SWEEP_STEP)) + 1
        for device, lengths in LENGTHS.items():
            for length in lengths:
                try:
                    table = read_table(results / table_name(device, length))
                except TableError as error:
                    sys.exit(f"gmid: {error} (see {log})")
                if len(table["vgs"]) != rows:
                    sys.exit(f"gmid: {corner}/{table_name(device, length)} has {len(table['vgs'])} rows, not {rows}")
        print(f"gmid: {corner} written to {results}")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: gm/ID table not found (run make gmid)")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != HEADER:
        raise TableError(f"{path}:1: header is not {' '.join(HEADER)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: expected {len(HEADER)} numbers, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(np.isfinite(values)):
            raise TableError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise TableError(f"{path}: too few rows")

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(np.diff(table["vgs"]) <= 0) or np.any(np.diff(table["idw"]) <= 0):
        raise TableError(f"{path}: gate voltage and current density must rise on every row")
    return table


class Tables:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.cache = {}

    def table(self, device, corner, length):
        key = (device, corner, length)
        if key not in self.cache:
            self.cache[key] = read_table(self.folder / corner / table_name(device, length))
        return self.cache[key]

    def at_length(self, device, corner, length, column, id_per_width):
        table = self.table(device, corner, length)
        low, high = table["idw"][0], table["idw"][-1]
        if not low <= id_per_width <= high:
            raise TableError(
                f"{device} at {corner}, L = {length:g} um: {id_per_width:.3g} A/um is outside the table ({low:.3g} to {high:.3g})"
            )
        return float(np.interp(np.log(id_per_width), np.log(table["idw"]), table[column]))

    def at(self, device, corner, length, column, id_per_width):
        """Value of a column at a current density, interpolated in log L between swept lengths."""
        if device not in LENGTHS:
            raise TableError(f"no tables for {device}")
        lengths = LENGTHS[device]
        for swept in lengths:
            if abs(swept - length) < 1e-9:
                return self.at_length(device, corner, swept, column, id_per_width)
        if not lengths[0] < length < lengths[-1]:
            raise TableError(f"{device}: L = {length:g} um is outside the swept lengths {lengths}")
        upper = next(index for index, swept in enumerate(lengths) if swept > length)
        short, long = lengths[upper - 1], lengths[upper]
        weight = np.log(length / short) / np.log(long / short)
        near = self.at_length(device, corner, short, column, id_per_width)
        far = self.at_length(device, corner, long, column, id_per_width)
        return float(near + weight * (far - near))


def main():
    parser = argparse.ArgumentParser(description="run the gm/ID sweeps")
    parser.add_argument("--out", default=Path(__file__).resolve().parent.parent / "build" / "gmid", type=Path)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--ngspice", default=os.environ.get("NGSPICE", "ngspice"))
    arguments = parser.parse_args()
    run(arguments.out.resolve(), arguments.pdk_root, arguments.ngspice)


if __name__ == "__main__":
    main()
