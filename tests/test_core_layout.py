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


# ---------------------------------------------------------------------------
# Mirrored routing
# ---------------------------------------------------------------------------

def landing(net, x, slot=5):
    part = core_layout.Part("X", None, None, {})
    part.x = x
    return core_layout.Landing(net, slot, part, 0, 0, "m1", 0, True)


def test_side_nets_mirror_each_other():
    plan, parts = core_layout.plan_parts(devices_of(CORE), core_layout.ROWS)
    partner = core_layout.net_partners(parts, core_layout.ROWS)
    assert partner["INA"] == "INB" and partner["INB"] == "INA"
    assert partner["AMPP"] == "AMPN"
    assert partner["XO1A.PG"] == "XO1B.PG"
    assert partner["E1"] == "E1"
    assert partner.get("P1", "P1") == "P1"


def test_flipped_part_is_the_mirror_image():
    part = core_layout.Part("X", None, None, {})
    part.x = 1000
    assert part.gx(40) == 1040
    part.flip = True
    assert part.gx(40) == 960
    assert part.span(-100, 300) == (700, 1100)


def test_pair_on_one_side_shares_a_track_with_its_mirror():
    partner = {"A": "B", "B": "A"}
    segments, crossovers = core_layout.assign_tracks(
        [landing("A", -2000), landing("A", -800), landing("B", 900), landing("B", 2000)],
        {}, [], partner)
    end = core_layout.SEG_END
    assert segments[(5, "A")] == [(0, -2000 - end, -800 + end)]
    assert segments[(5, "B")] == [(0, 800 - end, 2000 + end)]
    assert crossovers == []


def test_shared_net_is_drawn_symmetric_about_the_axis():
    segments, _ = core_layout.assign_tracks(
        [landing("E1", -300), landing("E1", 900)], {}, [], {})
    end = core_layout.SEG_END
    assert segments[(5, "E1")] == [(0, -900 - end, 900 + end)]


def test_pair_across_the_axis_changes_tracks_there():
    partner = {"A": "B", "B": "A"}
    segments, crossovers = core_layout.assign_tracks(
        [landing("A", -2000), landing("A", 600), landing("B", -600), landing("B", 2000)],
        {}, [], partner)
    assert crossovers == [(5, 0, "A", "B")]
    a_left, a_right = segments[(5, "A")]
    b_left, b_right = segments[(5, "B")]
    # each net on the lower track left of the axis and the upper one right
    # of it, or the other way round, and each track mirror-symmetric
    assert (a_left[0], a_right[0]) == (0, 1)
    assert (b_left[0], b_right[0]) == (1, 0)
    assert a_left[1] == -b_right[2] and b_left[1] == -a_right[2]
    assert core_layout.track_at(segments, 5, "A", 600) == 1
    assert core_layout.track_at(segments, 5, "B", -600) == 1


def test_crossing_net_landing_at_the_axis_fails():
    partner = {"A": "B", "B": "A"}
    segments, _ = core_layout.assign_tracks(
        [landing("A", -2000), landing("A", 40), landing("B", -40), landing("B", 2000)],
        {}, [], partner)
    with pytest.raises(SystemExit, match="A has no track"):
        core_layout.track_at(segments, 5, "A", 40)


def test_trunks_are_mirrored_and_keep_out_of_a_centre():
    partner = {"A": "B", "B": "A"}
    landings = [landing("A", -3000, 2), landing("A", -3000, 8),
                landing("B", 3000, 2), landing("B", 3000, 8),
                landing("E1", -1000, 2), landing("E1", 1000, 8)]
    # a centre between -2000 and 2000 in the row of slot 6 that E1 may not cross
    zones = [(-2000, 2000, 6, {"A", "B"})]
    trunks = core_layout.assign_trunks(landings, (-10000, 10000), partner, zones)
    (a,), (b,) = trunks["A"], trunks["B"]
    assert a[0] == -b[0] and a[1:] == b[1:] == (2, 8)
    shared = sorted(x for x, _, _ in trunks["E1"])
    assert shared[0] == -shared[1]
    assert shared[1] - core_layout.TRUNK_W // 2 >= 2000 + core_layout.M3_SPACE
