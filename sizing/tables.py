#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tables.py   gm/ID tables of the kit devices used in cells
# ---------------------------------------------------------------------------
"""Sweep each MOSFET kind and channel length that cells/ uses at the three
corners of the limits file, and write one CSV per device and corner to
build/tables/. PMOS figures are magnitudes (VSG, VSD, drain current)."""

import csv
import glob
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
LIMITS = os.path.join(ROOT, "signoff", "bantam.limits.toml")
OUT = os.path.join(ROOT, "build", "tables")

DEVICES = ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"]
WIDTH = 10.0                 # um, every table
STEP = 0.01                  # V, gate sweep
LINEAR_VDS = 0.05            # V, the switch (triode) sweep

COLUMNS = ["l_um", "vds_v", "vgs_v", "id_a", "id_w_a_um", "gm_s", "gds_s",
           "gm_id", "gm_gds", "cgg_f", "ft_hz"]


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

def corners(path=LIMITS):
    with open(path, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise TableError(f"{path}: no [[corner]]")
    return found


def lengths_in_cells(folder):
    """Channel lengths of each device kind, from every instance in the cells."""
    pattern = re.compile(r"sky130_fd_pr__(\w+)\s.*?\bl=([0-9.]+)")
    found = {device: set() for device in DEVICES}
    files = sorted(glob.glob(os.path.join(folder, "*.spice")))
    if not files:
        raise TableError(f"{folder}: no .spice files")
    for path in files:
        with open(path) as handle:
            for line in handle:
                match = pattern.search(line)
                if match and match.group(1) in found:
                    found[match.group(1)].add(float(match.group(2)))
    if not any(found.values()):
        raise TableError(f"{folder}: no MOSFET of the four kinds")
    return {device: sorted(values) for device, values in found.items() if values}


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def model_header(corner, pdk_root):
    """The same model files that signoff includes for a corner."""
    process = corner["process"]
    res, cap = corner.get("res"), corner.get("cap")
    rescap = f"res_{res or 'typical'}__cap_{cap or 'typical'}"
    base = f"{pdk_root}/sky130A/libs.tech/combined"
    parts = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res or 'nom'}.spice",
             f"continuous/parameters_cap_{cap or 'nom'}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {base}/{part}" for part in parts]
    return "\n".join(lines)


def instance_name(device, length, vds):
    tag = f"{length:g}".replace(".", "p")
    return f"x{device}_{tag}_{'lin' if vds == LINEAR_VDS else 'sat'}"


def deck(corner, lengths, pdk_root):
    vdd = corner["vdd"]
    sweeps = [vdd / 2, LINEAR_VDS]
    lines = [f"device tables at {corner['name']}", model_header(corner, pdk_root),
             f".temp {corner['temp']}", "", "VG  g   0 0", "EGP gp  0 g 0 -1"]
    saves = []
    for index, vds in enumerate(sweeps):
        lines += [f"VD{index}  dn{index} 0 {vds}", f"VDP{index} dp{index} 0 {-vds}"]
    for device, values in lengths.items():
        pmos = device.startswith("p")
        for length in values:
            for index, vds in enumerate(sweeps):
                name = instance_name(device, length, vds)
                drain, gate = (f"dp{index}", "gp") if pmos else (f"dn{index}", "g")
                area = 0.29 * WIDTH
                lines.append(f"{name} {drain} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH:g} l={length:g}"
                             f" ad={area:g} as={area:g} pd={2 * WIDTH + 0.58:g} ps={2 * WIDTH + 0.58:g}")
                inner = f"@m.{name}.msky130_fd_pr__{device}"
                saves += [f"{inner}[{item}]" for item in ("id", "gm", "gds", "cgg")]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saves), f"dc vg 0 {vdd} {STEP}", "wrdata sweep.dat all", ".endc", ".end"]
    return "\n".join(lines) + "\n", sweeps


# ---------------------------------------------------------------------------
# Run and tables
# ---------------------------------------------------------------------------

def read_sweep(path):
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise TableError(f"{path}: empty or ragged")
    return {name.lower(): [row[k] for row in rows] for k, name in enumerate(names)}


def rows_of(data, device, length, vds):
    inner = f"@m.{instance_name(device, length, vds)}.msky130_fd_pr__{device}"
    vgs = data["v-sweep"]
    result = []
    for k, gate in enumerate(vgs):
        drain = abs(data[f"{inner}[id]"][k])
        gm, gds, cgg = (abs(data[f"{inner}[{item}]"][k]) for item in ("gm", "gds", "cgg"))
        result.append([length, vds, gate, drain, drain / WIDTH, gm, gds,
                       gm / drain if drain > 0 else 0.0, gm / gds if gds > 0 else 0.0,
                       cgg, gm / (2 * math.pi * cgg) if cgg > 0 else 0.0])
    return result


def run_corner(corner, lengths, pdk_root):
    folder = os.path.join(OUT, "run", corner["name"])
    os.makedirs(folder, exist_ok=True)
    text, sweeps = deck(corner, lengths, pdk_root)
    with open(os.path.join(folder, "tables.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "tables.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "tables.sp"], cwd=folder, stdout=log, stderr=log)
    if done.returncode != 0:
        raise TableError(f"ngspice failed at {corner['name']}, see {folder}/tables.log")
    data = read_sweep(os.path.join(folder, "sweep.dat"))
    for device, values in lengths.items():
        path = os.path.join(OUT, f"{device}_{corner['name']}.csv")
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for length in values:
                for vds in sweeps:
                    for row in rows_of(data, device, length, vds):
                        writer.writerow([f"{value:.6g}" for value in row])
        print(f"{os.path.relpath(path, ROOT)}: {', '.join(f'{v:g}' for v in values)} um")


def main():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("tables.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        lengths = lengths_in_cells(os.path.join(ROOT, "cells"))
        for corner in corners():
            run_corner(corner, lengths, pdk_root)
    except TableError as error:
        print(f"tables.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
