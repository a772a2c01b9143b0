#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# size.py   key device sizes from the gm/ID tables
# ---------------------------------------------------------------------------
"""Derive the input pair, output devices and switches from build/tables/
and the budgets below, and print each beside its size in cells/."""

import csv
import math
import os
import re
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
TABLES = os.path.join(ROOT, "build", "tables")
CELLS = os.path.join(ROOT, "cells")

BOLTZMANN = 1.380649e-23

# budgets and operating points
NOISE_BEFORE_FOLDING = 20e-9       # V/rtHz, op-amp input noise
PAIR_SHARE = 0.5                   # of that noise power, the input pair's
GAMMA = 2.0 / 3.0
PAIR_CURRENT = 15e-6               # A, each input device (30 uA tail)
VREF_AZ = 0.45                     # V, input common mode of the core
TAIL_ROOM = 0.2                    # V, least tail VSD at ss_cold
OUTPUT_GM_ID = 18.0                # 1/V, output devices at -40 C
CORE_BUFFER_CURRENT = 50e-6        # A, each push-pull device at rest
LPF_OUTPUT_CURRENT = 5e-6          # A, each low-pass output device
RESET_NODE = 22e-12                # F, virtual ground with Cf and op-amp input
RESET_TIME = 2 * 156.25e-9         # s, cycles 1 and 2
RESET_SETTLE = math.log(1e6)       # time constants, 1 V to 1 uV
RESET_OFFSET = 20e-6               # V, VG reset injection budget
HOLD_NODE = 2e-12                  # F, each hold capacitor
HOLD_GAIN = 0.1                    # nulling gm over main gm
HOLD_OFFSET = 10e-6                # V, autozero exit budget
CHARGE_MISMATCH = 0.1              # unmatched share of the injected charge


class SizeError(Exception):
    pass


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def load_table(device, corner, length, vds, folder=TABLES):
    """Rows of one sweep, sorted by gate voltage."""
    path = os.path.join(folder, f"{device}_{corner}.csv")
    if not os.path.isfile(path):
        raise SizeError(f"{path}: no such file, run make tables")
    with open(path, newline="") as handle:
        try:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
        except (TypeError, ValueError):
            raise SizeError(f"{path}: not a table of numbers")
    lin = min(row["vds_v"] for row in rows) if rows else None
    pick = lin if vds == "lin" else max(row["vds_v"] for row in rows) if rows else None
    rows = [row for row in rows if row["l_um"] == length and row["vds_v"] == pick]
    if len(rows) < 10:
        raise SizeError(f"{path}: no sweep at l = {length:g} um")
    return sorted(rows, key=lambda row: row["vgs_v"])


def interpolate(x, xs, ys):
    for k in range(1, len(xs)):
        low, high = sorted((xs[k - 1], xs[k]))
        if low <= x <= high and xs[k] != xs[k - 1]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    raise SizeError(f"{x:g} lies outside the table")


def at_gm_id(rows, gm_id, column):
    """A column at a gm/ID, on the falling side of the gm/ID curve."""
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    side = rows[peak:]
    if gm_id > side[0]["gm_id"]:
        raise SizeError(f"gm/ID {gm_id:.3g} is above the peak {side[0]['gm_id']:.3g}")
    return interpolate(gm_id, [row["gm_id"] for row in side], [row[column] for row in side])


def at_density(rows, density, column):
    """A column at a current density ID/W."""
    return interpolate(density, [row["id_w_a_um"] for row in rows], [row[column] for row in rows])


def gate_charge_per_um(rows, vgs):
    """Gate charge per um of width from 0 V to vgs, the integral of cgg."""
    charge = 0.0
    for low, high in zip(rows, rows[1:]):
        if low["vgs_v"] >= vgs:
            break
        top = min(high["vgs_v"], vgs)
        charge += 0.5 * (low["cgg_f"] + high["cgg_f"]) * (top - low["vgs_v"])
    return charge / table_width(rows)


def table_width(rows):
    row = rows[-1]
    return row["id_a"] / row["id_w_a_um"]


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def cell_size(cell, instance, folder=CELLS):
    path = os.path.join(folder, f"{cell}.spice")
    if not os.path.isfile(path):
        raise SizeError(f"{path}: no such file")
    pattern = re.compile(rf"^{re.escape(instance)}\s.*?\bw=([0-9.]+)\s+l=([0-9.]+)", re.IGNORECASE)
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if match:
                return float(match.group(1)), float(match.group(2))
    raise SizeError(f"{path}: no instance {instance}")


# ---------------------------------------------------------------------------
# Derivations
# ---------------------------------------------------------------------------

def input_pair(tables=TABLES):
    """Least width for the noise budget at 125 C and for the tail room at
    -40 C, and the gm that the cells' width gives at 125 C."""
    kelvin = 125 + 273.15
    gm = 8 * BOLTZMANN * kelvin * GAMMA / (PAIR_SHARE * NOISE_BEFORE_FOLDING ** 2)
    hot = load_table("pfet_01v8_lvt", "ff_hot", 1.0, "sat", tables)
    width_noise = PAIR_CURRENT / at_gm_id(hot, gm / PAIR_CURRENT, "id_w_a_um")
    cold = load_table("pfet_01v8_lvt", "ss_cold", 1.0, "sat", tables)
    vsg_most = 1.62 - VREF_AZ - TAIL_ROOM
    width_room = PAIR_CURRENT / at_vgs(cold, vsg_most, "id_w_a_um")
    width, _ = cell_size("core", "XM1A")
    gm_cells = PAIR_CURRENT * at_density(hot, PAIR_CURRENT / width, "gm_id")
    return {"need": gm, "noise": width_noise, "room": width_room, "cells_gm": gm_cells}


def output_device(device, length, current, width, tables=TABLES):
    """Least width for the gm/ID at -40 C, and the cells' gm/ID there."""
    cold = load_table(device, "ss_cold", length, "sat", tables)
    least = current / at_gm_id(cold, OUTPUT_GM_ID, "id_w_a_um")
    return least, at_density(cold, current / width, "gm_id")


def switch_widths(node, settle_time, offset, gain, tables=TABLES):
    """Least width that settles the node at ss_cold, and most width whose
    unmatched injection at ff_hot stays within the offset budget."""
    cold = load_table("nfet_01v8", "ss_cold", 0.15, "lin", tables)
    ohm_um = cold[0]["vds_v"] / at_vgs(cold, 1.62 - VREF_AZ, "id_w_a_um")
    least = ohm_um * node * RESET_SETTLE / settle_time
    fast = load_table("nfet_01v8", "ff_hot", 0.15, "lin", tables)
    injected = 0.5 * gate_charge_per_um(fast, 1.98 - VREF_AZ)
    most = offset / gain * node / (CHARGE_MISMATCH * injected)
    return least, most


def at_vgs(rows, vgs, column):
    return interpolate(vgs, [row["vgs_v"] for row in rows], [row[column] for row in rows])


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# The reason is printed where the cells' width is over 1.2 times the least.
OUTPUTS = [
    ("core", "XMOP", "pfet_01v8", 0.35, CORE_BUFFER_CURRENT, "buffer PMOS",
     "10x the 10/0.35 replica PMOS"),
    ("core", "XMON", "nfet_01v8", 0.5, CORE_BUFFER_CURRENT, "buffer NMOS",
     "10x the 6/0.5 GN diode"),
    ("lpf_opamp", "XM6", "pfet_01v8_lvt", 1.0, LPF_OUTPUT_CURRENT, "low-pass output PMOS",
     "1.5x the 18/1 first-stage diodes"),
    ("lpf_opamp", "XM8", "nfet_01v8", 2.0, LPF_OUTPUT_CURRENT, "low-pass output NMOS",
     "2x the 8/2 bias reference"),
]

SWITCHES = [
    ("frontend", "XMRGP", RESET_NODE, RESET_TIME, RESET_OFFSET, 1.0, "VG reset switch"),
    ("core", "XMH1", HOLD_NODE, 54 * 156.25e-9, HOLD_OFFSET, HOLD_GAIN, "hold switch"),
]


def report(tables=TABLES, cells=CELLS):
    """Lines of the size table: item, derived, cells and a note."""
    lines = []
    pair = input_pair(tables)
    width, length = cell_size("core", "XM1A", cells)
    least = max(pair["noise"], pair["room"])
    note = (f"noise binds ({pair['need'] * 1e6:.0f} uS at 125 C), the cells' width gives "
            f"{pair['cells_gm'] * 1e6:.0f} uS and a lower VSG for the tail at ss_cold"
            if pair["noise"] >= pair["room"] else "tail room binds")
    lines.append(("core XM1A input pair", f"W >= {least:.1f} / {length:g}",
                  f"{width:g} / {length:g}", note))

    for cell, instance, device, length, current, name, reason in OUTPUTS:
        width, drawn_length = cell_size(cell, instance, cells)
        least, gm_id = output_device(device, drawn_length, current, width, tables)
        note = f"gm/ID {gm_id:.1f} at ss_cold"
        if width > 1.2 * least:
            note += f", its width is a mirror ratio ({reason})"
        lines.append((f"{cell} {instance} {name}", f"W >= {least:.1f} / {drawn_length:g}",
                      f"{width:g} / {drawn_length:g}", note))

    for cell, instance, node, settle, offset, gain, name in SWITCHES:
        width, length = cell_size(cell, instance, cells)
        least, most = switch_widths(node, settle, offset, gain, tables)
        inside = least <= width <= most
        lines.append((f"{cell} {instance} {name}", f"{least:.2g} <= W <= {most:.2g} / 0.15",
                      f"{width:g} / {length:g}", ("inside" if inside else "OUTSIDE") + " the range, Ron without body effect"))
    return lines


def main():
    try:
        lines = report()
    except SizeError as error:
        print(f"size.py: {error}", file=sys.stderr)
        return 1
    widths = [max(len(line[k]) for line in lines) for k in range(3)]
    header = ("Device", "Derived (um)", "Cells (um)", "Note")
    print("  ".join(text.ljust(widths[k]) for k, text in enumerate(header[:3])) + "  " + header[3])
    for line in lines:
        print("  ".join(text.ljust(widths[k]) for k, text in enumerate(line[:3])) + "  " + line[3])
    return 0


if __name__ == "__main__":
    sys.exit(main())
