#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "analog" / "ring_stage.spice"
OUT = ROOT / "build" / "gds" / "ring_stage.gds"

# LAYERS (GDS layer, datatype) from the kit's KLayout layer map
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
M2_LABEL = (69, 5)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# DEVICES
MAX_FINGER = 2.8
SD = 0.45  # source and drain length between gates
DEVICE_GAP = 0.8
ROW_START = 3.0  # the axis keeps 3 um free for the latch's crossing
ROW_OFFSET = 0.5  # diffusion edge of each output row from the output track
TAP_REACH = 24.0  # the kit's latch-up rule wants a tap within 15 um of every diffusion

# CHANNELS: nets from the row outward, with the extra space before each
TRACK = 0.32
PITCH = 0.5
LOWER = [("in", 0), ("tn0", 0.6), ("tn1", 0), ("vss", 0), ("pvt0", 0), ("pvt1", 0)]
UPPER = [("in", 0), ("tp0", 0.6), ("tp1", 0), ("pvt0b", 0), ("pvt1b", 0), ("vreg", 0),
         ("vss", 0), ("band3", 0), ("band2", 0), ("band1", 0), ("band0", 0),
         ("d3", 0), ("d2", 0), ("d1", 0), ("d0", 0), ("s3", 0), ("s2", 0), ("s1", 0), ("s0", 0)]
TOP = [("g1", 0), ("g2", 0), ("vb1", 0), ("vb2", 0)]
SHARED = {"vss", "vreg", "pvt0", "pvt1", "pvt0b", "pvt1b", "band0", "band1", "band2", "band3",
          "vb1", "vb2", "vctrl"}

# MIM
MIM_GAP = 0.84  # capm to capm on one plate
PLATE_GAP = 1.3  # plate to plate, above the 1.34 um from a capm to another net's met3
COLUMN_UNITS = 4

# latch crossing, drawn at the axis: out of one half to the latch gates of the other
OUT_RISER = 0.63
CROSS_Y = (-1.1, -1.7)

PORTS = ["inp", "inn", "outp", "outn", "vctrl", "vb1", "vb2", "band3", "band2", "band1", "band0",
         "pvt1", "pvt0", "pvt1b", "pvt0b", "vreg", "vss"]


# NETLIST
class Device:
    def __init__(self, name, nets, model, w, l):
        self.name, self.nets, self.model, self.w, self.l = name, nets, model, w, l

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def lvt(self):
        return self.model.endswith("_lvt")


def read_devices(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    devices, inside = {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == "ring_stage"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            names = [word for word in words if "=" not in word]
            devices[names[0]] = Device(names[0], names[1:-1], names[-1],
                                       float(params.get("w", 0)), float(params.get("l", 0)))
    if not devices:
        raise SystemExit(f"no ring_stage devices in {path}")
    return devices


def positive_half(devices):
    """The positive half by role (mn, ct30, ...), with nets as that half sees them"""
    rename = {"outp": "out", "inn": "in", "outn": "x"}
    half = {}
    for name, device in devices.items():
        if not name.endswith("_p"):
            continue
        twin = devices.get(name[:-2] + "_n")
        if twin is None or (twin.w, twin.l, twin.model) != (device.w, device.l, device.model):
            raise SystemExit(f"{name} and its twin in the negative half differ; the drawing mirrors one half")
        nets = [rename.get(net, net[:-2] if net.endswith("_p") else net) for net in device.nets]
        half[name[1:-2]] = Device(name, nets, device.model, device.w, device.l)
    return half


def fingering(device, even=False):
    """Finger count and finger width (on a 10 nm grid) for at most MAX_FINGER a finger"""
    step = 2 if even and device.w >= 0.84 else 1
    count = step * math.ceil(device.w / (step * MAX_FINGER) - 1e-9)
    for fingers in range(count, count + 3 * step, step):
        if abs(device.w / fingers * 100 - round(device.w / fingers * 100)) < 1e-6:
            return fingers, round(device.w / fingers, 2)
    return count, round(device.w / count, 2)


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.tracks = {}  # channel -> {net: y}
        self.reach = {}  # (channel, net) -> x of every via on its track
        self.vias = {}  # (channel, net) -> x of each via1

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def channel(self, name, nets, first, direction):
        y, self.tracks[name] = first, {}
        for net, extra in nets:
            y += direction * extra
            self.tracks[name][net] = round(y, 3)
            y += direction * PITCH
        return y - direction * PITCH

    def touch(self, channel, net, x):
        self.reach.setdefault((channel, net), []).append(x)
        return self.tracks[channel][net]

    # CONTACTS AND STUBS
    def stub(self, x, y_from, channel, net):
        """met1 from an mcon at (x, y_from) to the net's track, with the via1 there. A stub that
        lands beside another one of its net (a drain of each output row) shares that via."""
        near = [other for other in self.vias.get((channel, net), []) if abs(other - x) < 0.45]
        y = self.touch(channel, net, x)
        if near:
            self.box(M1, min(x, near[0]) - 0.13, y - 0.16, max(x, near[0]) + 0.13, y + 0.16)
        else:
            self.square(VIA1, x, y, 0.15)
            self.vias.setdefault((channel, net), []).append(x)
        self.box(M1, x - 0.13, min(y, y_from) - 0.16, x + 0.13, max(y, y_from) + 0.16)

    def stack(self, x, channel, net, upper=M4):
        """via2 on the track, a met3 pad, and via3 up to met4 when asked"""
        y = self.touch(channel, net, x)
        self.square(VIA2, x, y, 0.2)
        self.square(M3, x, y, 0.6)
        if upper == M4:
            self.square(VIA3, x, y, 0.2)
        return y

    def poly_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.square(NPC, x, y, 0.37)
        self.square(LI, x, y, 0.33)
        self.square(MCON, x, y, 0.17)

    # TRANSISTORS
    def fet(self, x0, base, direction, device, nets, channels, bar_far=True, even=False, head_left=False,
            gate_stub=True):
        """Fingers across a diffusion from y = base, growing up (direction 1) or down (-1).
        nets are the source and drain regions from the left, channels maps a net to its channel.
        The gate bar lies on the far side of the diffusion or on the base side, with its contact
        beyond the last region, so every stub can cross it."""
        fingers, width = fingering(device, even)
        nets = [nets[region % len(nets)] for region in range(fingers + 1)]
        pitch = device.l + SD
        x1 = x0 + fingers * pitch + SD
        lo, hi = sorted((base, base + direction * width))
        self.box(DIFF, x0, lo, x1, hi)
        self.box(NSDM if device.kind == "n" else PSDM, x0 - 0.125, lo - 0.125, x1 + 0.125, hi + 0.125)

        # gates and a thin bar, widened only at its contact
        above = (direction > 0) == bar_far
        bar = (hi + 0.275, hi + 0.475) if above else (lo - 0.475, lo - 0.275)
        for finger in range(fingers):
            gx = x0 + SD + finger * pitch
            self.box(POLY, gx, lo - 0.15 if above else bar[0], gx + device.l, bar[1] if above else hi + 0.15)
        gy = bar[1] - 0.065 if above else bar[0] + 0.065
        hx = x0 - 0.3 if head_left else x1 + 0.3
        self.box(POLY, min(x0, hx - 0.2), bar[0], max(x1, hx + 0.2), bar[1])
        self.box(POLY, hx - 0.2, gy - 0.165, hx + 0.2, gy + 0.165)
        self.poly_contact(hx, gy)
        if gate_stub:
            self.stub(hx, gy, channels(device.nets[1]), device.nets[1])
        self.head = (hx, gy)
        bar = (min(bar[0], gy - 0.165), max(bar[1], gy + 0.165))

        # source and drain columns
        count = max(1, int((width - 0.2 + 0.17) / 0.34 + 1e-9))
        span = 0.34 * count - 0.17
        first = lo + (width - span) / 2
        for region, net in enumerate(nets):
            cx = x0 + SD / 2 + region * pitch
            for k in range(count):
                self.square(LICON, cx, first + 0.085 + 0.34 * k, 0.17)
            self.box(LI, cx - 0.085, first - 0.08, cx + 0.085, first + span + 0.08)
            channel = channels(net)
            cy = first + span - 0.085 if self.tracks[channel][net] > (lo + hi) / 2 else first + 0.085
            self.square(MCON, cx, cy, 0.17)
            self.stub(cx, cy, channel, net)
        return x1 + 0.5, (lo, hi), bar

    def long_fet(self, x, base, device, base_net, far_net, channel):
        """A long device turned across its row, its shapes from x on: the gate runs along x over
        a diffusion that rises from y = base. The far end's contact jogs left in li and drops
        beside the device. Returns where the next device may start, and the top."""
        half = device.w / 2
        jog = max(0.6, round(half + 0.39, 2))
        xc = x + jog + 0.225
        gate = (base + SD, base + SD + device.l)
        top = gate[1] + SD
        self.box(DIFF, xc - half, base, xc + half, top)
        self.box(NSDM if device.kind == "n" else PSDM, xc - half - 0.125, base - 0.125, xc + half + 0.125, top + 0.125)
        self.box(POLY, xc - half - 0.13, gate[0], xc + half + 0.13, gate[1])
        self.box(POLY, xc + half, gate[0], xc + half + 0.52, gate[0] + 0.33)
        self.poly_contact(xc + half + 0.32, gate[0] + 0.165)
        self.stub(xc + half + 0.32, gate[0] + 0.165, channel, device.nets[1])

        y = base + SD / 2
        self.square(LICON, xc, y, 0.17)
        self.box(LI, xc - 0.085, y - 0.165, xc + 0.085, y + 0.165)
        self.square(MCON, xc, y, 0.17)
        self.stub(xc, y, channel, base_net)

        y = top - SD / 2
        self.square(LICON, xc, y, 0.17)
        self.box(LI, xc - jog - 0.085, y - 0.085, xc + 0.165, y + 0.085)
        self.square(MCON, xc - jog, y, 0.17)
        self.stub(xc - jog, y, channel, far_net)
        return xc + half + DEVICE_GAP, top

    def bare_tap(self, x0, y0, kind):
        """A tap with contacts and li only, tied by the substrate or its well"""
        self.box(TAP, x0, y0, x0 + 0.45, y0 + 1.0)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x0 + 0.575, y0 + 1.125)
        for k in range(2):
            self.square(LICON, x0 + 0.225, y0 + 0.33 + 0.34 * k, 0.17)
        self.box(LI, x0 + 0.14, y0 + 0.165, x0 + 0.31, y0 + 0.835)

    def tap(self, x0, base, direction, kind, net, channel, height=1.0):
        """Substrate or well tap, a column of contacts to the net's track"""
        x1 = x0 + 0.45
        lo, hi = sorted((base, base + direction * height))
        self.box(TAP, x0, lo, x1, hi)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, lo - 0.125, x1 + 0.125, hi + 0.125)
        count = int((height - 0.2 + 0.17) / 0.34)
        span = 0.34 * count - 0.17
        first = lo + (height - span) / 2
        cx = (x0 + x1) / 2
        for k in range(count):
            self.square(LICON, cx, first + 0.085 + 0.34 * k, 0.17)
        self.box(LI, cx - 0.085, first - 0.08, cx + 0.085, first + span + 0.08)
        cy = first + span - 0.085 if self.tracks[channel][net] > (lo + hi) / 2 else first + 0.085
        self.square(MCON, cx, cy, 0.17)
        self.stub(cx, cy, channel, net)
        return x1 + DEVICE_GAP

    # PASSIVES
    def mim_plate(self, x0, y0, count, size, pad_side):
        """A met3 plate under count units stacked upward, each with one via3 on the side given
        (-1 left, 1 right) and a met4 finger from it out past the plate's edge to a strap"""
        width = size + 0.28
        height = count * size + (count - 1) * MIM_GAP + 0.28
        self.box(M3, x0, y0, x0 + width, y0 + height)
        pads = []
        for unit in range(count):
            ux, uy = x0 + 0.14, y0 + 0.14 + unit * (size + MIM_GAP)
            self.box(CAPM, ux, uy, ux + size, uy + size)
            vx = ux + 0.3 if pad_side < 0 else ux + size - 0.3
            vy = uy + size / 2
            self.square(VIA3, vx, vy, 0.2)
            pads.append((vx, vy))
        return width, height, pads

    def resistor(self, x0, y0, length):
        """res_high_po 0.35 um wide, straight along x, contact heads as the kit's generator draws
        them. Returns the met1 points of its left and right heads."""
        cell = self.layout.create_cell(f"feed_{x0:.2f}_{y0:.2f}")
        local = Drawing(self.layout, cell)
        head = 2.16
        y_top = head + length - 0.16 + head
        local.box(POLY, 0, 0, 0.35, y_top)
        local.box(POLYRES, 0, 2.08, 0.35, 2.08 + length)
        local.box(RPM, -0.46, -0.2, 0.81, y_top + 0.2)
        local.box(PSDM, -0.11, -0.11, 0.46, y_top + 0.11)
        local.box(NPC, -0.095, -0.095, 0.445, y_top + 0.095)
        for ya in (0, y_top - head):
            local.box(LICON, 0.08, ya + 0.08, 0.27, ya + 2.08)
            local.box(LI, 0, ya, 0.35, ya + head)
            local.box(M1, 0.05, ya + 0.03, 0.3, ya + 2.135)
            for k in range(6):
                local.square(MCON, 0.175, ya + 0.18 + 0.36 * k, 0.17)
        # turned so that local y runs along +x and local x along -y from y0
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(x0, y0))))
        return (x0 + 0.18, y0 - 0.175), (x0 + y_top - 0.18, y0 - 0.175)

    # TRACKS
    def draw_tracks(self):
        for (channel, net), xs in self.reach.items():
            y = self.tracks[channel][net]
            left = 0 if net in SHARED else min(xs) - 0.3
            self.box(M2, left, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


def output_width(devices, names):
    return sum(fingering(devices[name], True)[0] * (devices[name].l + SD) + SD + DEVICE_GAP for name in names)


def draw_half(d, devices):
    """The positive half: out is outp, in is inn and x is outn"""
    order = {"lower": ["ln", "mn", "ns1", "ns0", "ne0", "ne1"], "upper": ["lp", "mp", "ps1", "ps0", "pe0", "pe1"]}
    for name, device in devices.items():
        # lvtn is drawn over the whole of each output row and nowhere else
        if device.lvt != any(name in names for names in order.values()):
            raise SystemExit(f"{device.name}: the drawing has lvt devices in the output rows only")
        if name.startswith("rg") and device.w != 0.35:
            raise SystemExit(f"{device.name}: the feed is drawn 0.35 um wide only")
    height = {row: max(fingering(devices[name], True)[1] for name in names) for row, names in order.items()}
    d.channel("lower", LOWER, -ROW_OFFSET - height["lower"] - 1.05, -1)
    upper_end = d.channel("upper", UPPER, ROW_OFFSET + height["upper"] + 1.05, 1)
    d.tracks["middle"] = {"out": 0.0}

    # OUTPUT ROWS: nfets below the output track, pfets above, the in link after them
    rows = {"lower": (-ROW_OFFSET, -1, "p", "vss"), "upper": (ROW_OFFSET, 1, "n", "vreg")}
    state, heads = {}, []

    def place(row, names, x, last_tap):
        base, direction, tap_kind, supply = rows[row]
        extent = state.get(row, (0, 0, [base, base]))[2]
        for name in names:
            device = devices[name]
            if x + output_width(devices, [name]) - last_tap > TAP_REACH:
                last_tap = x
                x = d.tap(x, base, direction, tap_kind, supply, row)
            drain, _, source = device.nets[:3]
            first = name in ("ln", "lp")
            sides = (lambda row: lambda net: "middle" if net == "out" else row)(row)
            x, (lo, hi), bar = d.fet(x + 0.5 * first, base, direction, device, (source, drain), sides,
                                     even=drain == "out", head_left=first, gate_stub=not first)
            if first:
                heads.append(d.head)
            extent = [min(extent[0], lo, *bar), max(extent[1], hi, *bar)]
            x += DEVICE_GAP - 0.5
        state[row] = (x, last_tap, extent)

    for row, (base, direction, tap_kind, supply) in rows.items():
        place(row, order[row][:4], d.tap(ROW_START, base, direction, tap_kind, supply, row), ROW_START)
    links = max(x for x, _, _ in state.values()) + 0.2
    for row, (base, direction, tap_kind, supply) in rows.items():
        x, _, _ = state[row]
        d.tap(x, base, direction, tap_kind, supply, row)
        x = d.tap(links + 1.2, base, direction, tap_kind, supply, row)
        place(row, order[row][4:], x, links + 1.2)
        x, _, extent = state[row]
        d.box(LVTN, ROW_START + 1.05, extent[0] - 0.2, x - DEVICE_GAP + 0.7, extent[1] + 0.2)
        state[row] = (d.tap(x + 0.2, base, direction, tap_kind, supply, row), 0, extent)
    upper_x = state["upper"][0]
    d.box(NWELL, ROW_START - 0.4, ROW_OFFSET - 0.3, upper_x - DEVICE_GAP + 0.4, ROW_OFFSET + height["upper"] + 0.3)
    y = d.touch("upper", "in", links + 0.6)
    d.square(VIA1, links + 0.6, y, 0.15)
    d.vias.setdefault(("upper", "in"), []).append(links + 0.6)
    d.stub(links + 0.6, y, "lower", "in")

    # the latch gates face each other across the output track, joined straight in met1
    (hx, low), (_, high) = heads
    d.box(M1, hx - 0.13, low - 0.16, hx + 0.13, high + 0.16)
    d.touch("middle", "out", OUT_RISER)

    # OUTPUT MIM: columns in pairs about a met4 strap, the straps on a bar below, one drop to out.
    # The bank's columns stand on the bar and the g plates sit on the tallest of them, so that
    # each plate's own finger leaves away from the bar (d down, g up).
    groups = {}
    for name, device in devices.items():
        if name.startswith(("ct", "cc")):
            groups.setdefault(device.nets[1], []).append(device)
    columns = []
    for net in sorted((net for net in groups if not net.startswith("g")), key=lambda net: (-len(groups[net]), net)):
        count = len(groups[net])
        for start in range(0, count, COLUMN_UNITS):
            columns.append([(net, min(COLUMN_UNITS, count - start), groups[net][0].w)])
    for index, net in enumerate(sorted(net for net in groups if net.startswith("g"))):
        columns[index % len(columns)].append((net, len(groups[net]), groups[net][0].w))
    y_mim = upper_end + 2.0
    bar = (y_mim - 0.8, y_mim - 0.4)
    x, straps, feeds, mim_top = ROW_START, [], [], y_mim
    for pair in range(0, len(columns), 2):
        members = columns[pair:pair + 2]
        strap_top = y_mim
        for index, stack in enumerate(members):
            pad_side = 1 if index == 0 and len(members) == 2 else -1
            width = max(size + 0.28 for _, _, size in stack)
            if pad_side > 0:
                strap = x + width + PLATE_GAP / 2
            elif index == 0:
                strap = x - PLATE_GAP / 2
            y = y_mim
            for level, (net, count, size) in enumerate(stack):
                px = x + width - size - 0.28 if pad_side > 0 else x
                plate_width, height, pads = d.mim_plate(px, y, count, size, pad_side)
                for vx, vy in pads:
                    d.box(M4, min(vx, strap) - 0.165, vy - 0.165, max(vx, strap) + 0.165, vy + 0.165)
                    strap_top = max(strap_top, vy + 0.165)

                # plate to its track, away from the strap
                fx = px + 0.2 if pad_side > 0 else px + plate_width - 0.2
                if net.startswith("g"):
                    assert level == len(stack) - 1, "a g plate must top its column"
                    feeds.append((net, fx, y + height))
                else:
                    assert level == 0, "a bank plate must stand on the bar"
                    track = d.stack(fx, "upper", net, upper=M3)
                    d.box(M3, fx - 0.2, track - 0.2, fx + 0.2, y)
                y += height + PLATE_GAP
            mim_top = max(mim_top, y - PLATE_GAP)
            x += width + PLATE_GAP
        straps.append(strap)
        d.box(M4, strap - 0.15, bar[0], strap + 0.15, strap_top)
    d.box(M4, straps[0] - 0.15, bar[0], straps[-1] + 0.15, bar[1])
    out_end = max(d.reach[("middle", "out")])
    drop = min((strap for strap in straps if strap < links - 0.6), key=lambda strap: abs(strap - out_end / 2))
    d.stack(drop, "middle", "out")
    d.box(M4, drop - 0.2, -0.3, drop + 0.2, bar[1])
    block_right = x - PLATE_GAP

    # BANK ROW beside the output MIM, every stub down to the upper channel
    base = upper_end + 1.1
    bits = sorted((name[2:] for name in devices if name.startswith("sw")), reverse=True)
    x = d.tap(block_right + 2.0, base, 1, "p", "vss", "upper")
    row_top = base + 1.0

    def bank_device(x, name):
        """A leaker of L 2 um or more turns across the row, anything shorter gets fingers"""
        device = devices[name]
        if device.l >= 2.0:
            return d.long_fet(x, base, device, device.nets[0], device.nets[2], "upper")
        x, (_, hi), _ = d.fet(x, base, 1, device, (device.nets[0], device.nets[2]), lambda net: "upper", bar_far=False)
        return x + DEVICE_GAP - 0.5, hi

    for prefixes in (("sw",), ("nu", "nv"), ("pu", "pv")):
        if prefixes[0] == "pu":
            well = d.tap(x, base, 1, "p", "vss", "upper") - DEVICE_GAP + 0.25
            x = d.tap(well + 0.4, base, 1, "n", "vreg", "upper")
        for bit in bits:
            for prefix in prefixes:
                x, top = bank_device(x, prefix + bit)
                row_top = max(row_top, top)
        if prefixes[0] == "sw":
            switches_end = x
    x = d.tap(x, base, 1, "n", "vreg", "upper")
    for y in range(int(base + 8), int(row_top - 1), 8):
        d.bare_tap(switches_end - 0.5, y, "p")
        d.bare_tap(x - DEVICE_GAP - 0.45, y, "n")
        d.bare_tap(well + 0.4, y, "n")
    d.box(NWELL, well, base - 0.4, x - DEVICE_GAP + 0.4, row_top + 0.4)

    # BANK MIM above the bank row: one vss plate, the units' tops grouped by bit
    units = {}
    for name, device in devices.items():
        if name.startswith("cb"):
            units.setdefault(device.nets[0], []).append(device)
    y_bank, x_bank = row_top + 1.5, block_right + 2.0
    size = next(iter(units.values()))[0].w
    pitch = size + MIM_GAP
    column = 0
    for net in sorted(units, key=lambda net: (-len(units[net]), net)):
        count = len(units[net])
        for k in range(count):
            ux = x_bank + 0.14 + (column + k // COLUMN_UNITS) * pitch
            uy = y_bank + 0.14 + (k % COLUMN_UNITS) * pitch
            d.box(CAPM, ux, uy, ux + size, uy + size)
            vias = int((size - 0.6 + 0.2) / 0.4 + 1e-9)
            for i in range(vias):
                for j in range(vias):
                    d.box(VIA3, ux + 0.3 + 0.4 * i, uy + 0.3 + 0.4 * j, ux + 0.5 + 0.4 * i, uy + 0.5 + 0.4 * j)
        left = x_bank + 0.14 + column * pitch
        columns_used = math.ceil(count / COLUMN_UNITS)
        d.box(M4, left + 0.1, y_bank + 0.24, left + (columns_used - 1) * pitch + size - 0.1,
              y_bank + 0.14 + (min(count, COLUMN_UNITS) - 1) * pitch + size - 0.1)
        dx = left + size / 2
        y = d.stack(dx, "upper", net)
        d.box(M4, dx - 0.2, y - 0.3, dx + 0.2, y_bank + 0.5)
        column += columns_used
    bank_top = y_bank + COLUMN_UNITS * pitch - MIM_GAP + 0.28
    d.box(M3, x_bank, y_bank, x_bank + column * pitch - MIM_GAP + 0.28, bank_top)
    y = d.stack(x_bank + 0.25, "upper", "vss", upper=M3)
    d.box(M3, x_bank + 0.05, y - 0.2, x_bank + 0.45, y_bank)

    # VARACTORS above the output MIM, their gates fed from the g plates
    top_end = d.channel("top", TOP, mim_top + 1.6, 1)
    for net, fx, y_from in feeds:
        y = d.stack(fx, "top", net, upper=M3)
        d.box(M3, fx - 0.2, y_from, fx + 0.2, y + 0.2)
    base = top_end + 1.1
    x, var_top = ROW_START + 5.5, base
    d.bare_tap(x, base, "p")
    x += 0.45 + DEVICE_GAP
    for name in sorted(name for name in devices if name.startswith("mv")):
        device = devices[name]
        plate = device.nets[0]
        x, (_, hi), _ = d.fet(x, base, 1, device, (plate, plate), lambda net: "top", bar_far=False)
        x += DEVICE_GAP - 0.5
        var_top = max(var_top, hi + 0.15)

    # FEEDS above everything, the first lower and further right so that the second's g head drops past it
    feeds = sorted(name for name in devices if name.startswith("rg"))
    y_feed = max(var_top + 1.6, bank_top + 1.0) + 0.35
    d.channel("feed", [("vctrl", 0)], y_feed + 2.2 * (len(feeds) - 1) + 1.0, 1)
    for index, name in enumerate(feeds):
        device = devices[name]
        (gx, gy), (vx, vy) = d.resistor(ROW_START + 2.66 * (len(feeds) - 1 - index), y_feed + 2.2 * index, device.l)
        d.stub(gx, gy, "top", device.nets[0])
        d.stub(vx, vy, "feed", device.nets[1])
    d.draw_tracks()
    return hx


def main():
    devices = read_devices(SPICE)
    half_devices = positive_half(devices)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_stage")
    half = layout.create_cell("ring_stage_half")
    drawing = Drawing(layout, half)
    latch_x = draw_half(drawing, half_devices)

    # HALVES mirrored about x = 0
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.R0, 0, 0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, 0, 0)))
    top.flatten(True)

    # SHARED SHAPES: the latch's crossing and the vss link between the channels
    shapes = Drawing(layout, top)
    for side, bridge in ((1, CROSS_Y[0]), (-1, CROSS_Y[1])):
        out_x = side * OUT_RISER
        x_x = -side * latch_x
        shapes.box(M1, out_x - 0.13, bridge - 0.16, out_x + 0.13, 0.16)
        shapes.square(VIA1, out_x, 0.0, 0.15)
        shapes.square(VIA1, out_x, bridge, 0.15)
        shapes.box(M2, min(out_x, x_x) - 0.13, bridge - 0.16, max(out_x, x_x) + 0.13, bridge + 0.16)
        shapes.square(VIA1, x_x, bridge, 0.15)
    lower_vss, upper_vss = drawing.tracks["lower"]["vss"], drawing.tracks["upper"]["vss"]
    for y in (lower_vss, upper_vss):
        shapes.square(VIA2, 0, y, 0.2)
    shapes.box(M3, -0.2, lower_vss - 0.2, 0.2, upper_vss + 0.2)

    # merge each layer so that abutting shapes of the two halves are one polygon
    for index in layout.layer_indexes():
        region = db.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    for cell in [cell for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(cell.cell_index())

    # PORTS, labelled on met2 in the schematic's order
    tracks = drawing.tracks
    x_in = min(drawing.reach[("lower", "in")])
    places = {"inp": (-x_in, tracks["lower"]["in"]), "inn": (x_in, tracks["lower"]["in"]),
              "outp": (1.0, 0.0), "outn": (-1.0, 0.0)}
    for net in PORTS:
        if net not in places:
            channel = next(name for name in ("lower", "upper", "top", "feed") if net in tracks[name])
            places[net] = (0.0, tracks[channel][net])
    label = layout.layer(*M2_LABEL)
    for net in PORTS:
        x, y = places[net]
        top.shapes(label).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    OUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUT))
    box = top.dbbox()
    print(f"wrote {OUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
