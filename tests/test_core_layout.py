# ---------------------------------------------------------------------------
# test_core_layout.py   netlist reading and parts plan of the core layout
# ---------------------------------------------------------------------------

import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import core_layout  # noqa: E402

CORE = os.path.join(ROOT, "cells", "core.spice")


def devices_of(path):
    return core_layout.flatten(core_layout.read_subcircuits(path), "core")


def drawn_width(plan, parts, name):
    total = 0.0
    for item, part in parts.items():
        if item.partition("/")[0] == name and "/dummy" not in item:
            params = plan[part.cell][1]
            total += params["w"] * params.get("nf", 1)
    return total


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_buffers_are_flattened_with_their_nets():
    devices = {d.name: d for d in devices_of(CORE)}
    output = devices["XO2B.XMOP"]
    assert output.nets == {"d": "AMPP", "g": "XO2B.PG", "s": "VDD", "b": "VDD"}
    assert (output.w, output.l) == (100.0, 0.35)
    assert devices["XCOP"].nets == {"top": "AMPP", "bottom": "OMP"}


# ---------------------------------------------------------------------------
# Parts plan
# ---------------------------------------------------------------------------

def test_every_device_is_drawn_at_its_width():
    devices = devices_of(CORE)
    plan, parts = core_layout.plan_parts(devices, core_layout.ROWS)
    for device in devices:
        if device.kind != "cap":
            assert drawn_width(plan, parts, device.name) == pytest.approx(device.w, rel=0.002)


def test_input_pair_units_are_equal_and_dummies_tied_to_the_tail():
    plan, parts = core_layout.plan_parts(devices_of(CORE), core_layout.ROWS)
    cells = {parts[i].cell for i in ("XM1A/1", "XM1A/2", "XM1B/1", "XM1B/2", "XM1A/dummy1")}
    assert len(cells) == 1
    assert set(parts["XM1A/dummy2"].nets.values()) == {"TAIL"}


def test_resized_device_refolds(tmp_path):
    text = open(CORE).read()
    text = re.sub(r"^(XMT\s.*?\bw=)51\b", r"\g<1>102", text, flags=re.M)
    path = tmp_path / "core.spice"
    path.write_text(text)
    plan, parts = core_layout.plan_parts(devices_of(path), core_layout.ROWS)
    assert drawn_width(plan, parts, "XMT") == pytest.approx(102, rel=0.002)
    assert parts["XMT/1"].cell == parts["XMT/2"].cell


def test_device_missing_from_the_floorplan_fails(tmp_path):
    text = open(CORE).read().replace(
        ".ends core\n",
        "XNEW VDD IBC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends core\n")
    path = tmp_path / "core.spice"
    path.write_text(text)
    with pytest.raises(SystemExit, match="XNEW"):
        core_layout.plan_parts(devices_of(path), core_layout.ROWS)


def test_mirror_pairs_side_a_with_side_b():
    assert core_layout.mirror("XO1A.XMON") == "XO1B.XMON"
    assert core_layout.mirror("XMT/1") == "XMT/2"
    assert core_layout.mirror("XMC1D") == "XMC1C"
    with pytest.raises(KeyError):
        core_layout.mirror("XMB0")
