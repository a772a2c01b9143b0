#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_layout.py   placed and track-routed layout of the core
# ---------------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Magic internal units of 5 nm
UNIT = 200

# ---------------------------------------------------------------------------
# Wiring rules (internal units)
# ---------------------------------------------------------------------------

VIA1      = 52      # via1 contact, 0.26 um
VIA1_PAD  = 34      # half height of the metal1 pad around a via1
VIA2      = 56      # via2 contact, 0.28 um
VIA3      = 64      # via3 contact, 0.32 um
VIA3_PAD  = 120     # metal3 and metal4 square around a via3
TRACK_W   = 60      # metal2 track
TRACK_P   = 100     # metal2 track pitch
SEG_END   = 50      # metal2 beyond the outermost via centre
SEG_SPACE = 40      # metal2 gap between segments on one track
TRUNK_W   = 90      # metal3 trunk
TRUNK_P   = 180     # metal3 column pitch
TRUNK_END = 60      # metal3 beyond the outermost via centre
M3_SPACE  = 60
CH_EDGE   = 120     # channel edge to the first track
CH_MID    = 100     # between the two halves of a channel
CH_MIN    = 320     # nwell to nwell across a channel
WELL_GAP  = 280     # between wells of different nets, 1.4 um
CAP_GAP   = 400     # between capacitors and their neighbours
GATE_STUB = 200     # widest gate stub, keeps long gates clear of the wide-metal1 rule
CAP_EDGE  = 480     # plate edge to channel, holds the via3 pads
CAP_PAD   = 320     # plate edge to via3 pad centre
CAP_STUB  = 300     # plate corner to the bottom-plate stub
PLATE_IN  = 200     # overlap of a stub into its plate
TWIST     = 120     # half length of a track crossover at the axis
AXIS_COLS = 1       # trunk columns either side of the axis kept for crossovers

MODELS = {
    "sky130_fd_pr__nfet_01v8":     "nfet",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet",
    "sky130_fd_pr__pfet_01v8":     "pfet",
    "sky130_fd_pr__pfet_01v8_lvt": "pfet",
    "sky130_fd_pr__cap_mim_m3_1":  "cap",
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Rows from the bottom. Each gives its finger width limit in um, the devices
# centred on the axis from left to right, and the side A devices from the
# axis outward; side B is the mirror image. NAME/k is one of the parallel
# parts of a device, NAME/dummyk a dummy of its unit tied to its body.
BUFFERS = ["XO1A", "XO2A", "XOZA"]

ROWS = [
    ("buffer_n", 10, [],
     [f"{b}.{d}" for b in BUFFERS for d in ("XMON", "XMGN", "XMPD", "XMGPN")]),
    ("buffer_p", 10, [],
     [f"{b}.{d}" for b in BUFFERS for d in ("XMOP", "XMGPP", "XMPU")]),
    ("second", 5, [],
     ["XM2A", "XM5A", "XM7A", "XMP1", "XM3A", "XM4A", "XM6A"]),
    ("bias", 5,
     ["XMB2", "XMB4", "XMR2", "XMR3", "XMX1", "XMX3", "XMX2", "XMX4",
      "XMR4", "XMB0", "XMB1", "XMB3", "XMR1"],
     ["XML1A", "XMLCA"]),
    ("input", 10,
     ["XM1A/dummy1", "XM1A/1", "XM1B/1", "XM1B/2", "XM1A/2", "XM1A/dummy2"],
     ["XMNA", "XMTN/1", "XMT/1"]),
    ("switch", 5, [],
     ["XMC1A", "XMC1D", "XMC2A", "XMC2D", "XMS1", "XMS3", "XMH1", "XMZP",
      "XSP1", "XSP2", "XSP3", "XSP4", "XSZP1", "XSZP2"]),
]

# Mirrored devices are drawn in fingers of their reference's width, so that
# the kit's width-dependent threshold gives both the same shift at every
# corner. IBC mirrors use 4 um fingers, the VBN1 loads 2 um.
FINGER = {"XMT": 4.25, "XMTN": 4, "XMB2": 2, "XML1A": 2, "XML1B": 2}

# The input row's centre is its own mirror image, so its right half is drawn
# flipped like side B. The bias row's centre holds single devices.
FLIPPED_CENTRE = {"XM1B/2", "XM1A/2", "XM1A/dummy2"}

CAPS_TOP    = ["XCH1", "XCOP", "XCOZP"]
CAPS_BOTTOM = [f"{b}.XCM2" for b in BUFFERS]

MIRROR = dict(pair.split(":") for pair in """
    XM1A:XM1B XMNA:XMNB XMC1A:XMC1B XMC1D:XMC1C XMC2A:XMC2B XMC2D:XMC2C
    XMS1:XMS2 XMS3:XMS4 XMH1:XMH2 XMZP:XMZN XCH1:XCH2 XML1A:XML1B XMLCA:XMLCB
    XM2A:XM2B XM3A:XM3B XM4A:XM4B XM5A:XM5B XM6A:XM6B XM7A:XM7B XMP1:XMP2
    XO1A:XO1B XO2A:XO2B XOZA:XOZB XCOP:XCON XCOZP:XCOZN XSP1:XSN1 XSP2:XSN2
    XSP3:XSN3 XSP4:XSN4 XSZP1:XSZN1 XSZP2:XSZN2""".split())


def mirror(item):
    base, _, part = item.partition("/")
    head, dot, tail = base.partition(".")
    if part.isdigit():
        return f"{base}/{3 - int(part)}"
    head = MIRROR[head]
    return head + dot + tail + ("/" + part if part else "")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

class Device:
    def __init__(self, name, model, nets, w, l):
        self.name, self.model, self.nets, self.w, self.l = name, model, nets, w, l
        self.kind = MODELS[model]


def read_subcircuits(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split("$")[0].rstrip()
            if not text.strip() or text.lstrip().startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
    subcircuits, current = {}, None
    for text in lines:
        words = text.split()
        key = words[0].lower()
        if key == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "lines": []}
        elif key == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subcircuits


def flatten(subcircuits, name, prefix="", binding=None):
    binding = binding or {}
    devices = []
    for words in subcircuits[name]["lines"]:
        if not words[0].upper().startswith("X"):
            continue
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        model, pins = plain[-1], plain[:-1]
        nets = [binding.get(p, prefix + p) for p in pins]
        inst = prefix + words[0]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            devices += flatten(subcircuits, model, inst + ".", inner)
            continue
        if model not in MODELS:
            sys.exit(f"core_layout: {inst}: unknown model {model}")
        if "m" in params or "nf" in params:
            sys.exit(f"core_layout: {inst}: m and nf are not drawn")
        keys = ("d", "g", "s", "b") if MODELS[model] != "cap" else ("top", "bottom")
        devices.append(Device(inst, model, dict(zip(keys, nets)),
                              float(params["w"]), float(params["l"])))
    return devices


# ---------------------------------------------------------------------------
# Device cells
# ---------------------------------------------------------------------------

class Part:
    """One drawn instance: a device, one of its parallel parts or a dummy."""

    def __init__(self, item, device, cell, nets):
        self.item, self.device, self.cell, self.nets = item, device, cell, nets
        self.x = self.y = 0
        self.flip = False

    def gx(self, local):
        """Layout x of a cell x; a flipped part is the cell's mirror image."""
        return self.x - local if self.flip else self.x + local

    def span(self, local1, local2):
        ends = (self.gx(local1), self.gx(local2))
        return min(ends), max(ends)


def um_text(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def plan_parts(devices, rows):
    by_name = {d.name: d for d in devices}
    items = {}
    for _, width_limit, centre, side in rows:
        for item in centre + side + [mirror(i) for i in side]:
            items.setdefault(item, width_limit)
    for item in CAPS_TOP + CAPS_BOTTOM:
        items[item] = None
        items[mirror(item)] = None

    split = {}
    for item in items:
        base, _, part = item.partition("/")
        if base not in by_name:
            sys.exit(f"core_layout: floorplan names {base}, which core lacks")
        if part.isdigit():
            split[base] = split.get(base, 0) + 1
    placed = {i.partition("/")[0] for i in items if "/dummy" not in i}
    missing = sorted(set(by_name) - placed)
    if missing:
        sys.exit(f"core_layout: not in the floorplan: {' '.join(missing)}")

    cells, parts = {}, {}
    for item, width_limit in items.items():
        base, _, part = item.partition("/")
        device = by_name[base]
        if device.kind == "cap":
            cell = f"mim_w{um_text(device.w)}_l{um_text(device.l)}"
            cells[cell] = (device.model, {"w": device.w, "l": device.l})
            parts[item] = Part(item, device, cell, dict(device.nets))
            continue
        count = split.get(base, 1)
        width = device.w / count
        fingers = max(1, math.ceil(width / FINGER.get(base, width_limit) - 1e-9))
        if fingers > 1 and device.l < 0.26:
            sys.exit(f"core_layout: {base}: l={device.l} folds with alternate"
                     " gate contacts; split it into parts instead")
        finger = round(width / fingers / 0.005) * 0.005
        if abs(finger * fingers * count - device.w) > 0.002 * device.w:
            sys.exit(f"core_layout: {base}: w={device.w} is not drawn within 0.2 %")
        short = device.model.replace("sky130_fd_pr__", "")
        cell = f"{short}_w{um_text(finger)}_l{um_text(device.l)}_nf{fingers}"
        cells[cell] = (device.model, {"w": finger, "l": device.l, "nf": fingers})
        nets = dict(device.nets)
        if part.startswith("dummy"):
            nets = {k: device.nets["b"] for k in nets}
        parts[item] = Part(item, device, cell, nets)
    return cells, parts


def generator_script(cells):
    lines = [
        "proc draw_cell {name device params} {",
        "    load $name -silent",
        "    box values 0 0 0 0",
        "    sky130::${device}_draw [dict merge [sky130::${device}_defaults] $params]",
        "    save $name",
        "}",
    ]
    for cell, (model, params) in sorted(cells.items()):
        values = dict(params)
        if MODELS[model] != "cap":
            # gate contacts on top only, body reached on the left ring side
            values.update(topc=1, botc=0, guard=1, viagl=100)
        text = " ".join(f"{k} {v}" for k, v in values.items())
        lines.append(f"draw_cell {cell} {model} {{{text}}}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def read_mag(path):
    if not os.path.isfile(path):
        sys.exit(f"core_layout: {path}: the generator wrote no cell")
    layers, layer = {}, None
    with open(path) as handle:
        for line in handle:
            if line.startswith("<< "):
                layer = line.strip()[3:-3]
            elif line.startswith("rect ") and layer:
                layers.setdefault(layer, []).append(tuple(map(int, line.split()[1:5])))
    return layers


def components(rects):
    """Bounding boxes of groups of touching rectangles."""
    groups = []
    for rect in rects:
        touching = [g for g in groups if any(touch(rect, r) for r in g)]
        merged = [rect] + [r for g in touching for r in g]
        groups = [g for g in groups if g not in touching] + [merged]
    return [bbox(g) for g in groups]


def touch(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def bbox(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects),
            max(r[2] for r in rects), max(r[3] for r in rects))


class Cell:
    def __init__(self, name, model, params, layers):
        self.name, self.kind = name, MODELS[model]
        drawn = [r for k, v in layers.items() if k not in ("checkpaint",) for r in v]
        self.extent = bbox(drawn)
        if self.kind == "cap":
            self.plate = bbox(layers["metal3"])
            contact = bbox(layers["mimcapcontact"])
            tops = [c for c in components(layers["metal4"])
                    if c[0] <= contact[0] and c[2] >= contact[2]]
            self.top = tops[0]
            return
        diffusion = bbox(layers.get("ndiff", []) + layers.get("pdiff", []))
        pieces = sorted(components(layers["metal1"]))
        self.ring = pieces[0]
        self.gates = [p for p in pieces[1:] if p[1] >= diffusion[3]]
        self.strips = [p for p in pieces[1:] if p[1] < diffusion[3]]
        fingers = params["nf"]
        if (self.ring[1] > diffusion[1] or len(self.gates) != fingers
                or len(self.strips) != fingers + 1):
            sys.exit(f"core_layout: {name}: pins not found as drawn by the generator")


# ---------------------------------------------------------------------------
# Magic
# ---------------------------------------------------------------------------

def run_magic(folder, script_name, text):
    path = os.path.join(folder, script_name)
    with open(path, "w") as handle:
        handle.write(text)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    log = os.path.join(folder, script_name.replace(".tcl", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script_name],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.exit(f"core_layout: magic failed, see {log}")
    return log


# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

def spacing(cells, a, b):
    ca, cb = cells[a.cell], cells[b.cell]
    if "cap" in (ca.kind, cb.kind):
        return CAP_GAP
    if ca.kind == cb.kind == "nfet":
        return 0
    if ca.kind == cb.kind == "pfet" and a.nets["b"] == b.nets["b"]:
        return 0
    return WELL_GAP


def place_x(cells, centre, left, right):
    """Origins in x of one row, symmetric about x = 0."""
    def pack(parts, x, step, previous):
        for part in parts:
            if previous is not None:
                x += step * spacing(cells, previous, part)
            extent = cells[part.cell].extent
            part.x = 0
            low, high = part.span(extent[0], extent[2])
            part.x = x - (low if step > 0 else high)
            x += step * (high - low)
            previous = part
        return x

    if centre:
        total = pack(centre, 0, 1, None)
        for part in centre:
            part.x -= total // 2
        pack(left, -(total // 2), -1, centre[0])
        pack(right, total - total // 2, 1, centre[-1])
    elif left:
        gap = spacing(cells, left[0], right[0])
        pack(left, -(gap // 2), -1, None)
        pack(right, gap - gap // 2, 1, None)


# ---------------------------------------------------------------------------
# Pins and landings
# ---------------------------------------------------------------------------

# Vertical slots: 0 the bottom capacitors, then per channel c the halves
# 1 + 3c (fed from below) and 2 + 3c (fed from above), and device row r at
# 3 + 3r. Stubs from one side only meet in a half, so they never cross.

class Landing:
    def __init__(self, net, slot, part, x1, x2, layer, start, upward):
        self.net, self.slot, self.part = net, slot, part
        self.x1, self.x2, self.layer = x1, x2, layer
        self.start, self.upward = start, upward      # start y in cell units

    @property
    def x(self):
        return self.part.gx((self.x1 + self.x2) // 2)


def landings_of(cells, row_parts, caps_top, caps_bottom):
    landings = []
    for r, parts in enumerate(row_parts):
        below, above = 2 + 3 * r, 4 + 3 * r
        for part in parts:
            cell = cells[part.cell]
            middle = cell.gates[len(cell.gates) // 2]
            centre = (middle[0] + middle[2]) // 2
            half = min(middle[2] - middle[0], GATE_STUB) // 2
            landings.append(Landing(part.nets["g"], above, part, centre - half, centre + half,
                                    "m1", middle[3], True))
            for index, strip in enumerate(cell.strips):
                net = part.nets["d"] if index % 2 == 0 else part.nets["s"]
                landings.append(Landing(net, below, part, strip[0], strip[2], "m1", strip[1], False))
            ring = cell.ring
            landings.append(Landing(part.nets["b"], below, part, ring[0], ring[2], "m1", ring[1], False))
    top_slot = 2 + 3 * len(row_parts)
    for parts, slot, upward in ((caps_top, top_slot, False), (caps_bottom, 1, True)):
        for part in parts:
            cell = cells[part.cell]
            plate, top = cell.plate, cell.top
            edge = plate[3] if upward else plate[1]
            x = plate[0] + CAP_STUB
            landings.append(Landing(part.nets["bottom"], slot, part, x - TRUNK_W // 2,
                                    x + TRUNK_W // 2, "m3", edge, upward))
            x = (top[0] + top[2]) // 2
            pad = edge + CAP_PAD if upward else edge - CAP_PAD
            landings.append(Landing(part.nets["top"], slot, part, x - TRUNK_W // 2,
                                    x + TRUNK_W // 2, "m4", pad, upward))
    return landings


# ---------------------------------------------------------------------------
# Trunks and tracks
# ---------------------------------------------------------------------------

# Side B is routed as the mirror image of side A, so that a line shared by
# both sides couples equally into each net of a differential pair. A net and
# its partner on the other side get mirrored trunks and mirrored track
# segments. A shared net gets a trunk either side of the axis and a segment
# symmetric about it. A pair whose segments both cross the axis changes
# tracks there (a crossover), so each net runs half its length on either
# track.

def net_partners(parts, rows):
    """Net on side B of every net on side A, and back, from the mirrored devices."""
    partner = {}
    items = [i for _, _, _, side in rows for i in side] + CAPS_TOP + CAPS_BOTTOM
    for item in items:
        nets, mirrored = parts[item].nets, parts[mirror(item)].nets
        for key, net in nets.items():
            for one, other in ((net, mirrored[key]), (mirrored[key], net)):
                if partner.setdefault(one, other) != other:
                    sys.exit(f"core_layout: {one} mirrors to both {partner[one]} and {other}")
    return partner


def keepouts(parts, cells, partner):
    """Row centres as (x1, x2, row slot, nets that may cross), None for shared nets only."""
    zones = []
    for row, (_, _, centre, _) in enumerate(ROWS):
        if not centre:
            continue
        drawn = [parts[i] for i in centre]
        ends = [p.span(*cells[p.cell].extent[0::2]) for p in drawn]
        if FLIPPED_CENTRE & set(centre):
            # A B B A maps onto itself, so a trunk over it would couple to
            # one input only. Only the pair's own nets cross it.
            nets = {net for p in drawn for net in p.nets.values()}
        else:
            # single devices: a side net and its partner would cross
            # different devices, so only shared nets cross
            nets = None
        zones.append((min(e[0] for e in ends), max(e[1] for e in ends), 3 + 3 * row, nets))
    return zones


def assign_trunks(landings, x_range, partner, zones):
    """Metal3 columns of every net that spans several channel halves."""
    slots, xs = {}, {}
    for landing in landings:
        slots.setdefault(landing.net, set()).add(landing.slot)
        xs.setdefault(landing.net, []).append(landing.x)
    taken = []
    for landing in landings:
        if landing.layer != "m1":
            cap_slot = landing.slot - 1 if landing.upward else landing.slot + 1
            span = sorted((landing.slot, cap_slot))
            half = TRUNK_W // 2 if landing.layer == "m3" else VIA3_PAD // 2
            taken.append((landing.x - half, landing.x + half, span[0], span[1], landing.net))

    def clash(x, net, lo, hi):
        for x1, x2, row, nets in zones:
            allowed = net in nets if nets is not None else partner.get(net, net) == net
            if (lo < row < hi and not allowed
                    and x1 - M3_SPACE < x + TRUNK_W // 2 and x - TRUNK_W // 2 < x2 + M3_SPACE):
                return True
        # a trunk may merge with its own net's stub, never run beside it
        return any((t[4], t[0]) != (net, x - TRUNK_W // 2)
                   and x - TRUNK_W // 2 - M3_SPACE < t[1]
                   and t[0] < x + TRUNK_W // 2 + M3_SPACE
                   and lo <= t[3] + 1 and t[2] <= hi + 1 for t in taken)

    trunks = {}
    needing = [n for n in slots if len(slots[n]) > 1]
    needing.sort(key=lambda n: (-(max(slots[n]) - min(slots[n])), n))
    low, high = x_range
    for net in needing:
        if net in trunks:
            continue
        other = partner.get(net, net)
        if other not in slots:
            other = None
        spanned = slots[net] | (slots[other] if other else set())
        lo, hi = min(spanned), max(spanned)
        if other == net:
            want = sorted(abs(x) for x in xs[net])[len(xs[net]) // 2]
        else:
            want = sorted(xs[net])[len(xs[net]) // 2]
        columns = [c for c in range(low // TRUNK_P, high // TRUNK_P + 1) if abs(c) > AXIS_COLS]
        if other == net:
            columns = [c for c in columns if c > 0]
        for column in sorted(columns, key=lambda c: (abs(c * TRUNK_P - want), c)):
            x = column * TRUNK_P
            if other == net:
                wanted = {net: [-x, x]}
            elif other:
                wanted = {net: [x], other: [-x]}
            else:
                wanted = {net: [x]}
            if any(clash(place, owner, lo, hi) for owner, places in wanted.items() for place in places):
                continue
            for owner, places in wanted.items():
                trunks[owner] = [(place, lo, hi) for place in places]
                taken.extend((place - TRUNK_W // 2, place + TRUNK_W // 2, lo, hi, owner)
                             for place in places)
            break
        else:
            sys.exit(f"core_layout: no metal3 column for {net}")
    return trunks


def assign_tracks(landings, trunks, extra, partner):
    """Mirror-symmetric left-edge packing of metal2 segments in each channel half.

    Returns the segments as lists of (track, x1, x2) pieces and the
    crossovers as (slot, track, net on metal3 across, net on metal2).
    """
    spans = {}
    for landing in landings:
        spans.setdefault((landing.slot, landing.net), []).append(landing.x)
    for (slot, net), x in extra:
        spans.setdefault((slot, net), []).append(x)
    for (slot, net), xs in spans.items():
        xs.extend(x for x, _, _ in trunks.get(net, ()))

    extents = {}
    for (slot, net), xs in spans.items():
        other = partner.get(net, net)
        if other == net or (slot, other) not in spans:
            reach = max(abs(x) for x in xs) + SEG_END
            extents[(slot, net)] = (-reach, reach)
        else:
            both = xs + [-x for x in spans[(slot, other)]]
            extents[(slot, net)] = (min(both) - SEG_END, max(both) + SEG_END)

    # cap stubs on metal3 keep crossovers out of their channel half
    stubs = {}
    for landing in landings:
        if landing.layer != "m1":
            stubs.setdefault(landing.slot, []).append(landing.x)

    segments, crossovers = {}, []
    for slot in sorted({s for s, _ in extents}):
        units = []
        for (s, net), (x1, x2) in extents.items():
            if s != slot:
                continue
            other = partner.get(net, net)
            if other == net or (slot, other) not in extents:
                units.append((x1, "single", net, None))
            elif x2 <= -(SEG_SPACE // 2):
                units.append((x1, "pair", net, other))
            elif x1 < SEG_SPACE // 2 and net < other:
                units.append((min(x1, -x2), "cross", net, other))
        occupied, crossed = {}, []

        def free(track, x1, x2):
            return all(x2 + SEG_SPACE <= a or b + SEG_SPACE <= x1
                       for a, b in occupied.get(track, []))

        for x1, kind, net, other in sorted(units):
            a1, a2 = extents[(slot, net)]
            track = 0
            if kind == "single":
                while not free(track, a1, a2):
                    track += 1
                occupied.setdefault(track, []).append((a1, a2))
                segments[(slot, net)] = [(track, a1, a2)]
            elif kind == "pair":
                while not (free(track, a1, a2) and free(track, -a2, -a1)):
                    track += 1
                occupied.setdefault(track, []).extend([(a1, a2), (-a2, -a1)])
                segments[(slot, net)] = [(track, a1, a2)]
                segments[(slot, other)] = [(track, -a2, -a1)]
            else:
                if any(abs(x) < TWIST + TRUNK_END + M3_SPACE + VIA3_PAD for x in stubs.get(slot, ())):
                    sys.exit(f"core_layout: {net} and {other} cross a capacitor stub at the axis")
                reach = max(-a1, a2)
                while not (free(track, -reach, reach) and free(track + 1, -reach, reach)
                           and all(abs(track - t) >= 3 for t in crossed)):
                    track += 1
                for t in (track, track + 1):
                    occupied.setdefault(t, []).append((-reach, reach))
                crossed.append(track)
                segments[(slot, net)] = [(track, a1, -TWIST + SEG_END),
                                         (track + 1, TWIST - SEG_END, a2)]
                segments[(slot, other)] = [(track + 1, -a2, TRACK_W // 2),
                                           (track, -TRACK_W // 2, -a1)]
                crossovers.append((slot, track, net, other))
    return segments, crossovers


def track_at(segments, slot, net, x):
    """Track of a net's segment under a via at x."""
    for track, x1, x2 in segments[(slot, net)]:
        if x1 + SEG_END <= x <= x2 - SEG_END:
            return track
    sys.exit(f"core_layout: {net} has no track under x = {x / UNIT:.2f} um in slot {slot}")


# ---------------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------------

def place_y(cells, row_parts, caps_top, caps_bottom, segments):
    tracks = {}
    for (slot, _), pieces in segments.items():
        for track, _, _ in pieces:
            tracks[slot] = max(tracks.get(slot, 0), track + 1)
    height = lambda p: cells[p.cell].extent[3] - cells[p.cell].extent[1]

    track_y = {}
    y = max(height(p) for p in caps_bottom) + CAP_EDGE
    for part in caps_bottom:
        part.y = y - CAP_EDGE - cells[part.cell].extent[3]
    for channel in range(len(row_parts) + 1):
        start = y
        y += CH_EDGE
        for slot in (1 + 3 * channel, 2 + 3 * channel):
            for track in range(tracks.get(slot, 0)):
                track_y[(slot, track)] = y + track * TRACK_P + TRACK_P // 2
            y += tracks.get(slot, 0) * TRACK_P + CH_MID
        y = max(y - CH_MID + CH_EDGE, start + CH_MIN)
        if channel < len(row_parts):
            parts = row_parts[channel]
            for part in parts:
                part.y = y - cells[part.cell].extent[1]
            y += max(height(p) for p in parts)
    for part in caps_top:
        part.y = y + CAP_EDGE - cells[part.cell].extent[1]
    return track_y


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

class Drawing:
    def __init__(self):
        self.rects = []

    def add(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.add(layer, x - size // 2, y - size // 2, x + size - size // 2, y + size - size // 2)


def draw(cells, parts, landings, trunks, segments, crossovers, track_y, drawing):
    def ty(slot, net, x):
        return track_y[(slot, track_at(segments, slot, net, x))]

    # gate bars joining the fingers
    for part in parts:
        cell = cells[part.cell]
        if cell.kind == "cap":
            continue
        gates = cell.gates
        x1, x2 = part.span(gates[0][0], gates[-1][2])
        drawing.add("metal1", x1, part.y + gates[0][1], x2, part.y + gates[-1][3])

    # stubs from the pins to their tracks
    for landing in landings:
        part, x = landing.part, landing.x
        y = ty(landing.slot, landing.net, x)
        x1, x2 = part.span(landing.x1, landing.x2)
        start = part.y + landing.start
        if landing.layer == "m1":
            reach = y + VIA1_PAD if landing.upward else y - VIA1_PAD
            drawing.add("metal1", x1, start, x2, reach)
            drawing.add("metal1", x - VIA1 // 2, y - VIA1_PAD, x + VIA1 // 2, y + VIA1_PAD)
            drawing.square("via1", x, y, VIA1)
            continue
        reach = y + TRUNK_END if landing.upward else y - TRUNK_END
        if landing.layer == "m3":
            inside = start - PLATE_IN if landing.upward else start + PLATE_IN
            drawing.add("metal3", x1, reach, x2, inside)
        else:
            top = cells[part.cell].top
            inside = part.y + (top[3] - PLATE_IN if landing.upward else top[1] + PLATE_IN)
            drawing.add("metal4", x - VIA3_PAD // 2, start, x + VIA3_PAD // 2, inside)
            drawing.square("metal4", x, start, VIA3_PAD)
            drawing.square("metal3", x, start, VIA3_PAD)
            drawing.square("via3", x, start, VIA3)
            drawing.add("metal3", x1, reach, x2, start)
        drawing.square("via2", x, y, VIA2)

    # trunks
    for net, columns in trunks.items():
        for x, low, high in columns:
            ys = [ty(slot, net, x) for slot in range(low, high + 1) if (slot, net) in segments]
            drawing.add("metal3", x - TRUNK_W // 2, min(ys) - TRUNK_END,
                        x + TRUNK_W // 2, max(ys) + TRUNK_END)
            for y in ys:
                drawing.square("via2", x, y, VIA2)

    # tracks
    for (slot, net), pieces in segments.items():
        for track, x1, x2 in pieces:
            y = track_y[(slot, track)]
            drawing.add("metal2", x1, y - TRACK_W // 2, x2, y + TRACK_W // 2)

    # crossovers: one net climbs to metal3 from the lower track on the left
    # to the upper track on the right, the other steps down on metal2 at the
    # axis
    for slot, track, _, _ in crossovers:
        low, high = track_y[(slot, track)], track_y[(slot, track + 1)]
        drawing.square("via2", -TWIST, low, VIA2)
        drawing.add("metal3", -TWIST - TRUNK_END, low - TRUNK_W // 2,
                    TWIST + TRUNK_W // 2, low + TRUNK_W // 2)
        drawing.add("metal3", TWIST - TRUNK_W // 2, low - TRUNK_W // 2,
                    TWIST + TRUNK_W // 2, high + TRUNK_END)
        drawing.square("via2", TWIST, high, VIA2)
        drawing.add("metal2", -TRACK_W // 2, low - TRACK_W // 2, TRACK_W // 2, high + TRACK_W // 2)


def top_script(parts, drawing, labels, ports, gds, drc):
    lines = ["snap internal", "load core -silent"]
    for part in parts:
        flip = " h" if part.flip else ""
        lines.append(f"getcell {part.cell}{flip} child 0 0 parent {part.x} {part.y}")
    order = {"metal1": 0, "metal2": 1, "metal3": 2, "metal4": 3, "via1": 4, "via2": 5, "via3": 6}
    for layer, x1, y1, x2, y2 in sorted(drawing.rects, key=lambda r: order[r[0]]):
        lines.append(f"box values {x1} {y1} {x2} {y2}")
        lines.append(f"paint {layer}")
    for name, (x1, y1, x2, y2) in labels:
        lines.append(f"box values {x1} {y1} {x2} {y2}")
        lines.append(f"label {name} c metal2")
        if name in ports:
            lines.append(f"port make {ports.index(name) + 1}")
    lines += ["select top cell", "save core", f"gds write {gds}"]
    if drc:
        lines += ["drc style drc(full)", "drc check", "drc catchup",
                  "set count [drc list count total]",
                  'puts "magic drc errors: $count"',
                  "foreach {why boxes} [drc listall why] {puts \"  $why: [llength $boxes]\"}"]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="core_layout.py")
    parser.add_argument("--spice", default=os.path.join(ROOT, "cells/core.spice"))
    parser.add_argument("--out", default=os.path.join(ROOT, "build/layout/core.gds"))
    parser.add_argument("--drc", action="store_true", help="count Magic's full-rule errors")
    args = parser.parse_args(argv)

    subcircuits = read_subcircuits(args.spice)
    ports = subcircuits["core"]["ports"]
    devices = flatten(subcircuits, "core")

    folder = os.path.join(os.path.dirname(os.path.abspath(args.out)), "mag")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)

    # device cells from the kit's generators
    plan, parts = plan_parts(devices, ROWS)
    run_magic(folder, "devices.tcl", generator_script(plan))
    cells = {name: Cell(name, model, params, read_mag(os.path.join(folder, name + ".mag")))
             for name, (model, params) in plan.items()}

    # rows, side B and the right half of the input pair drawn mirrored
    for item in FLIPPED_CENTRE:
        parts[item].flip = True
    for _, _, _, side in ROWS:
        for item in side:
            parts[mirror(item)].flip = True
    for item in CAPS_TOP + CAPS_BOTTOM:
        parts[mirror(item)].flip = True
    row_parts = []
    for _, _, centre, side in ROWS:
        centre = [parts[i] for i in centre]
        left = [parts[i] for i in side]
        right = [parts[mirror(i)] for i in side]
        place_x(cells, centre, left, right)
        row_parts.append(centre + left + right)
    caps_top = [parts[i] for i in CAPS_TOP] + [parts[mirror(i)] for i in CAPS_TOP]
    caps_bottom = [parts[i] for i in CAPS_BOTTOM] + [parts[mirror(i)] for i in CAPS_BOTTOM]
    place_x(cells, [], caps_top[:len(CAPS_TOP)], caps_top[len(CAPS_TOP):])
    place_x(cells, [], caps_bottom[:len(CAPS_BOTTOM)], caps_bottom[len(CAPS_BOTTOM):])
    every = [p for row in row_parts for p in row] + caps_top + caps_bottom
    x_low = min(p.span(*cells[p.cell].extent[0::2])[0] for p in every)
    x_high = max(p.span(*cells[p.cell].extent[0::2])[1] for p in every)

    # routing; ports that reach no device get a piece of track at the axis
    # among the switch gates, beside lines of their own kind
    landings = landings_of(cells, row_parts, caps_top, caps_bottom)
    partner = net_partners(parts, ROWS)
    trunks = assign_trunks(landings, (x_low, x_high), partner, keepouts(parts, cells, partner))
    used = {landing.net for landing in landings}
    switch_gates = 4 + 3 * [name for name, _, _, _ in ROWS].index("switch")
    extra = [((switch_gates, net), 0) for net in ports if net not in used]
    segments, crossovers = assign_tracks(landings, trunks, extra, partner)
    track_y = place_y(cells, row_parts, caps_top, caps_bottom, segments)
    drawing = Drawing()
    draw(cells, every, landings, trunks, segments, crossovers, track_y, drawing)

    # labels on the lowest segment of every net of the core's own
    labels = []
    for (slot, net), pieces in sorted(segments.items()):
        if "." in net or net in dict(labels):
            continue
        track, x1, x2 = min(pieces, key=lambda piece: piece[1])
        y = track_y[(slot, track)]
        labels.append((net, (x1, y - TRACK_W // 2, x1 + 2 * SEG_END, y + TRACK_W // 2)))
    missing = [p for p in ports if p not in dict(labels)]
    if missing:
        sys.exit(f"core_layout: ports without metal: {' '.join(missing)}")

    gds = os.path.abspath(args.out)
    if os.path.exists(gds):
        os.remove(gds)
    log = run_magic(folder, "core.tcl", top_script(every, drawing, labels, ports, gds, args.drc))
    if not os.path.isfile(gds):
        sys.exit(f"core_layout: magic wrote no GDS, see {log}")
    if args.drc:
        with open(log) as handle:
            print("".join(l for l in handle if l.startswith(("magic drc", "  "))), end="")
    y_low = min(p.y + cells[p.cell].extent[1] for p in every)
    y_high = max(p.y + cells[p.cell].extent[3] for p in every)
    columns = sum(len(c) for c in trunks.values())
    print(f"core_layout: {len(every)} instances, {columns} trunks, {len(crossovers)} crossovers, "
          f"{(x_high - x_low) / UNIT:.1f} x {(y_high - y_low) / UNIT:.1f} um, "
          f"wrote {os.path.relpath(gds, ROOT)}")


if __name__ == "__main__":
    main()
