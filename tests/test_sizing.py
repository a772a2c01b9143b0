# ---------------------------------------------------------------------------
# test_sizing.py   known answers for the table and sizing scripts
# ---------------------------------------------------------------------------

import csv
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "sizing"))

import size  # noqa: E402
import tables  # noqa: E402


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

SLOPE = 1.5 * 0.02585       # n UT


def ekv_rows(length, vds, width=10.0, k=100e-6, vt=0.4, cgg=10e-15):
    """An EKV device: ID = k W (2 n UT)^2 ln^2(1 + exp(x)), x = (VGS - VT) / (2 n UT),
    whose gm/ID falls from 1/(n UT) in weak inversion to 2/(VGS - VT)."""
    rows = []
    for step in range(181):
        vgs = step * 0.01
        x = (vgs - vt) / (2 * SLOPE)
        soft = math.log1p(math.exp(x))
        drain = k * width * (2 * SLOPE) ** 2 * soft ** 2
        gm = drain / SLOPE * (1 / (1 + math.exp(-x))) / soft
        rows.append({"l_um": length, "vds_v": vds, "vgs_v": vgs, "id_a": drain,
                     "id_w_a_um": drain / width, "gm_s": gm, "gds_s": gm / 50, "gm_id": gm / drain,
                     "gm_gds": 50.0, "cgg_f": cgg, "ft_hz": gm / (2 * math.pi * cgg)})
    return rows


def ekv_at_gm_id(gm_id, k=100e-6, vt=0.4):
    """VGS and ID/W of the EKV device at a gm/ID, by bisection."""
    low, high = -20.0, 40.0
    for _ in range(200):
        x = (low + high) / 2
        value = (1 / (1 + math.exp(-x))) / math.log1p(math.exp(x)) / SLOPE
        low, high = (x, high) if value > gm_id else (low, x)
    return vt + 2 * SLOPE * x, k * (2 * SLOPE) ** 2 * math.log1p(math.exp(x)) ** 2


def write_table(folder, device, corner, rows):
    path = folder / f"{device}_{corner}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=tables.COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    return path


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_gm_id_lookup_on_ekv_device(tmp_path):
    write_table(tmp_path, "nfet_01v8", "tt", ekv_rows(1.0, 0.9))
    rows = size.load_table("nfet_01v8", "tt", 1.0, "sat", tmp_path)
    for gm_id in (5.0, 10.0, 18.0):
        vgs, density = ekv_at_gm_id(gm_id)
        assert size.at_gm_id(rows, gm_id, "vgs_v") == pytest.approx(vgs, abs=3e-3)
        assert size.at_gm_id(rows, gm_id, "id_w_a_um") == pytest.approx(density, rel=0.03)


def test_gm_id_above_the_peak_fails(tmp_path):
    write_table(tmp_path, "nfet_01v8", "tt", ekv_rows(1.0, 0.9))
    rows = size.load_table("nfet_01v8", "tt", 1.0, "sat", tmp_path)
    with pytest.raises(size.SizeError):
        size.at_gm_id(rows, 30.0, "vgs_v")


def test_gate_charge_of_constant_cgg(tmp_path):
    write_table(tmp_path, "nfet_01v8", "tt", ekv_rows(0.15, 0.05, cgg=10e-15))
    rows = size.load_table("nfet_01v8", "tt", 0.15, "lin", tmp_path)
    # 10 fF over 10 um and 1.2 V is 1.2 fC per um
    assert size.gate_charge_per_um(rows, 1.2) == pytest.approx(1.2e-15, rel=1e-3)


def test_table_picks_the_right_sweep(tmp_path):
    rows = ekv_rows(1.0, 0.9) + ekv_rows(1.0, 0.05, k=50e-6)
    write_table(tmp_path, "nfet_01v8", "tt", rows)
    saturated = size.load_table("nfet_01v8", "tt", 1.0, "sat", tmp_path)
    linear = size.load_table("nfet_01v8", "tt", 1.0, "lin", tmp_path)
    assert saturated[-1]["id_a"] == pytest.approx(2 * linear[-1]["id_a"])


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(size.SizeError):
        size.load_table("nfet_01v8", "tt", 1.0, "sat", tmp_path)
    (tmp_path / "nfet_01v8_tt.csv").write_text("l_um,vds_v\n1,abc\n")
    with pytest.raises(size.SizeError):
        size.load_table("nfet_01v8", "tt", 1.0, "sat", tmp_path)
    write_table(tmp_path, "nfet_01v8", "tt", ekv_rows(2.0, 0.9))
    with pytest.raises(size.SizeError):
        size.load_table("nfet_01v8", "tt", 1.0, "sat", tmp_path)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def test_cell_size_and_lengths(tmp_path):
    (tmp_path / "core.spice").write_text(
        "XM1A N1B INA TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6\n"
        "XM2 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.5\n"
        "XC1 A B sky130_fd_pr__cap_mim_m3_1 w=22 l=22\n")
    assert size.cell_size("core", "XM1A", tmp_path) == (40.0, 1.0)
    assert tables.lengths_in_cells(str(tmp_path)) == {"pfet_01v8_lvt": [1.0], "nfet_01v8": [0.5]}
    with pytest.raises(size.SizeError):
        size.cell_size("core", "XM9", tmp_path)
    with pytest.raises(size.SizeError):
        size.cell_size("nocell", "XM1A", tmp_path)


def test_no_cells_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.lengths_in_cells(str(tmp_path))


# ---------------------------------------------------------------------------
# Derivations
# ---------------------------------------------------------------------------

def test_output_device_width(tmp_path):
    write_table(tmp_path, "nfet_01v8", "ss_cold", ekv_rows(0.5, 0.81))
    _, density = ekv_at_gm_id(18.0)
    least, gm_id = size.output_device("nfet_01v8", 0.5, 50e-6, 50e-6 / density, tmp_path)
    assert least == pytest.approx(50e-6 / density, rel=0.03)
    assert gm_id == pytest.approx(18.0, rel=0.01)


def test_switch_range(tmp_path):
    write_table(tmp_path, "nfet_01v8", "ss_cold", ekv_rows(0.15, 0.05))
    write_table(tmp_path, "nfet_01v8", "ff_hot", ekv_rows(0.15, 0.05))
    least, most = size.switch_widths(22e-12, 312.5e-9, 20e-6, 1.0, tmp_path)
    # 0.05 V over the current density at 1.17 V, and 10 fF per 10 um over 1.53 V
    density = next(row["id_w_a_um"] for row in ekv_rows(0.15, 0.05) if abs(row["vgs_v"] - 1.17) < 1e-9)
    assert least == pytest.approx(0.05 / density * 22e-12 * math.log(1e6) / 312.5e-9, rel=1e-3)
    assert most == pytest.approx(20e-6 * 22e-12 / (0.1 * 0.5 * 1e-15 * 1.53), rel=1e-3)
