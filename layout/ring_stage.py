#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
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

# CHANNELS
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
SD_TRACKS = ["out", "vss", "vreg", "tn0", "tn1", "tp0", "tp1", "d0", "d1", "d2", "d3",
             "s0", "s1", "s2", "s3", "g1", "g2"]
GATE_TRACKS = ["x", "in", "pvt0", "pvt1", "pvt0b", "pvt1b", "band0", "band1", "band2", "band3", "vb1", "vb2"]
OUTPUT_GAP = 0.6  # extra space beside the fast nets (out, x and in), to keep their load low
SD_Y = {net: 3.6 + TRACK_PITCH * i + OUTPUT_GAP * (i > 0) for i, net in enumerate(SD_TRACKS)}
GATE_Y = {net: -1.3 - TRACK_PITCH * i - OUTPUT_GAP * min(i, 2) for i, net in enumerate(GATE_TRACKS)}
SHARED = {"vss", "vreg", "pvt0", "pvt1", "pvt0b", "pvt1b", "band0", "band1", "band2", "band3", "vb1", "vb2"}
CHANNEL_TOP = max(SD_Y.values()) + 0.2
VCTRL_Y = 44.0

# axis crossing of the latch: out of one half to x of the other
OUT_RISER = 0.5  # left edge of the met1 riser from this half's out track
X_RISER = 1.1  # left edge of the met1 riser to this half's x track
CROSS_Y = (1.0, 1.6)  # met2 bridges in the device row, away from every device

SD = 0.45  # source and drain width between gates
DEVICE_GAP = 0.8
OUT_BAR = 1.1  # met4 bar of the output's MIM top plates, this far below the plates


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.vias = {"sd": {}, "gate": {}}  # net -> x of each via1 on its track
        self.out_straps = []

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # CONTACTS AND STUBS
    def via1_on_track(self, channel, net, x):
        y = (SD_Y if channel == "sd" else GATE_Y)[net]
        self.square(VIA1, x, y, 0.15)
        self.vias[channel].setdefault(net, []).append(x)
        return y

    def stub(self, x, y_contact, channel, net):
        """met1 from an mcon at (x, y_contact) to the net's track, with the via1 there"""
        y_track = self.via1_on_track(channel, net, x)
        if y_track > y_contact:
            self.box(M1, x - 0.13, y_contact - 0.145, x + 0.13, y_track + 0.16)
        else:
            self.box(M1, x - 0.13, y_track - 0.16, x + 0.13, y_contact + 0.145)

    def via2_on_track(self, net, x):
        y = SD_Y[net]
        self.square(VIA2, x, y, 0.2)
        self.vias["sd"].setdefault(net, []).append(x)
        return y

    # TRANSISTOR
    def fet(self, x0, kind, width, length, fingers, nets, gate, lvt=False, flip=False, gate_to=None):
        """One device: gates vertical over a diff from y=0, gate bar below (above when flipped).
        gate_to ties the gate bar to that source or drain column in li instead of a track."""
        pitch = length + SD
        x1 = x0 + fingers * pitch + SD
        self.box(DIFF, x0, 0, x1, width)
        self.box(NSDM if kind == "n" else PSDM, x0 - 0.125, -0.125, x1 + 0.125, width + 0.125)

        # gates and their bar
        if flip:
            bar = (width + 0.275, width + 0.605)
            end = -0.15
        else:
            bar = (-0.605, -0.275)
            end = width + 0.15
        for finger in range(fingers):
            gx = x0 + SD + finger * pitch
            self.box(POLY, gx, end, gx + length, bar[1] if flip else bar[0])
        self.box(POLY, x0, bar[0], x1, bar[1])
        gx = (x0 + x1) / 2 if gate_to is None else x0 + SD / 2 + gate_to * pitch
        gy = (bar[0] + bar[1]) / 2
        self.square(LICON, gx, gy, 0.17)
        self.square(NPC, gx, gy, 0.37)
        self.square(LI, gx, gy, 0.33)
        if gate_to is None:
            self.square(MCON, gx, gy, 0.17)
            self.stub(gx, gy, "sd" if flip else "gate", gate)
        else:
            self.box(LI, gx - 0.085, gy, gx + 0.085, 0.2)

        # source and drain columns
        count = max(1, int((width - 0.2 + 0.17) / 0.34 + 1e-9))
        span = 0.34 * count - 0.17
        first = (width - span) / 2
        for region in range(fingers + 1):
            cx = x0 + SD / 2 + region * pitch
            for k in range(count):
                self.square(LICON, cx, first + 0.085 + 0.34 * k, 0.17)
            self.box(LI, cx - 0.085, first - 0.08, cx + 0.085, first + span + 0.08)
            cy = first + 0.085 if flip else first + span - 0.085
            self.square(MCON, cx, cy, 0.17)
            self.stub(cx, cy, "gate" if flip else "sd", nets[region % 2])

        if lvt:
            self.box(LVTN, x0 - 0.18, min(bar[0], 0) - 0.18, x1 + 0.18, max(bar[1], width) + 0.18)
        return x1 + DEVICE_GAP

    def tap(self, x0, kind, net, height=2.0):
        """Substrate or well tap, a column of contacts up to the net's track"""
        x1 = x0 + 0.45
        self.box(TAP, x0, 0, x1, height)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, -0.125, x1 + 0.125, height + 0.125)
        count = int((height - 0.2 + 0.17) / 0.34)
        span = 0.34 * count - 0.17
        first = (height - span) / 2
        cx = (x0 + x1) / 2
        for k in range(count):
            self.square(LICON, cx, first + 0.085 + 0.34 * k, 0.17)
        self.box(LI, cx - 0.085, first - 0.08, cx + 0.085, first + span + 0.08)
        self.square(MCON, cx, first + span - 0.085, 0.17)
        self.stub(cx, first + span - 0.085, "sd", net)
        return x1 + DEVICE_GAP

    # PASSIVES
    def resistor(self, x0, y0, length, bottom, top):
        """res_high_po 0.35 um wide, straight, contact heads as the kit's generator draws them"""
        x1 = x0 + 0.35
        head = 2.16
        y_top = y0 + head + length - 0.16 + head
        self.box(POLY, x0, y0, x1, y_top)
        self.box(POLYRES, x0, y0 + 2.08, x1, y0 + 2.08 + length)
        self.box(RPM, x0 - 0.46, y0 - 0.2, x1 + 0.46, y_top + 0.2)
        self.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y_top + 0.11)
        self.box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y_top + 0.095)
        for ya, net in ((y0, bottom), (y_top - head, top)):
            self.box(LICON, x0 + 0.08, ya + 0.08, x0 + 0.27, ya + 2.08)
            self.box(LI, x0, ya, x1, ya + head)
            self.box(M1, x0 + 0.05, ya + 0.03, x0 + 0.3, ya + 2.135)
            for k in range(6):
                self.square(MCON, x0 + 0.175, ya + 0.18 + 0.36 * k, 0.17)
        # bottom head down to its track, top head up to the control line
        cx = x0 + 0.175
        self.stub(cx, y0 + 0.18, "sd", bottom)
        self.square(VIA1, cx, VCTRL_Y, 0.15)
        self.box(M1, cx - 0.13, y_top - 2.0, cx + 0.13, VCTRL_Y + 0.16)

    def mim_column(self, x0, y0, units, size, bottom, top):
        """MIM units stacked on one met3 plate, plate and top plates dropped to their tracks"""
        pitch = size + 1.0
        plate_top = y0 + 0.4 + size + (units - 1) * pitch
        x1 = x0 + size + 0.4
        self.box(M3, x0, y0, x1, plate_top)
        for unit in range(units):
            cy = y0 + 0.2 + unit * pitch
            self.box(CAPM, x0 + 0.2, cy, x0 + 0.2 + size, cy + size)
            vias = int((size - 0.6 + 0.2) / 0.4 + 1e-9)
            for i in range(vias):
                for j in range(vias):
                    self.box(VIA3, x0 + 0.5 + 0.4 * i, cy + 0.3 + 0.4 * j, x0 + 0.7 + 0.4 * i, cy + 0.5 + 0.4 * j)

        # one top plate over the whole column: its edge, not its area, couples to the substrate in extraction
        self.box(M4, x0 + 0.3, y0 + 0.3, x0 + 0.1 + size, plate_top - 0.3)

        # bottom plate: a met3 finger on the left down to its track
        y_bottom = SD_Y[bottom]
        self.box(M3, x0, y_bottom - 0.3, x0 + 0.6, y0)
        self.via2_on_track(bottom, x0 + 0.3)

        # top plates: a met4 strap on the right, down to the output bar or to a via stack on its track
        strap = (x1 - 0.9, x1 - 0.3)
        px = (strap[0] + strap[1]) / 2
        if top == "out":
            self.box(M4, strap[0], y0 - OUT_BAR, strap[1], plate_top - 0.3)
            self.out_straps.append(px)
        else:
            self.top_drop(px, top, plate_top - 0.3)
        return x1 + 1.3

    def top_drop(self, x, net, y_from):
        y = SD_Y[net]
        self.box(M4, x - 0.3, y - 0.3, x + 0.3, y_from)
        self.box(M3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.square(VIA3, x, y, 0.2)
        self.via2_on_track(net, x)

    def out_bar(self, y_mim, x_drop):
        """Joins the MIM top plates on the output below the plates, with one drop to its track"""
        self.box(M4, min(self.out_straps) - 0.3, y_mim - OUT_BAR, max(self.out_straps) + 0.3, y_mim - OUT_BAR + 0.6)
        self.top_drop(x_drop, "out", y_mim - OUT_BAR + 0.6)

    # TRACKS
    def tracks(self, x_axis_reach):
        for channel, ys in (("sd", SD_Y), ("gate", GATE_Y)):
            for net, xs in self.vias[channel].items():
                left = min(xs) - 0.3
                if net in SHARED:
                    left = 0
                elif net in x_axis_reach:
                    left = x_axis_reach[net]
                y = ys[net]
                self.box(M2, left, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)


def draw_half(drawing):
    """The positive half: out is outp, in is inn and x is outn"""
    d = drawing
    x = d.tap(2.4, "p", "vss")

    # VARACTORS below their feeds
    x = d.fet(x, "n", 1.7, 1.6, 1, ("vb1", "vb1"), "g1", flip=True)
    x = d.fet(x, "n", 1.7, 1.6, 1, ("vb2", "vb2"), "g2", flip=True)

    # LVT NFETS on the output: latch, driver, PVT legs
    group = x
    x = d.fet(x, "n", 2.5, 0.15, 2, ("vss", "out"), "x", lvt=True)
    x = d.fet(x, "n", 2.8, 0.15, 2, ("vss", "out"), "in", lvt=True)
    x = d.fet(x, "n", 1.86, 0.15, 1, ("tn0", "out"), "in", lvt=True)
    x = d.fet(x, "n", 1.86, 0.15, 2, ("tn1", "out"), "in", lvt=True)
    d.box(LVTN, group - 0.2, -0.8, x - DEVICE_GAP + 0.2, 3.0)
    x = d.tap(x, "p", "vss")

    # LVT PFETS, one well
    well = x
    x = d.tap(x + 0.3, "n", "vreg")
    group = x
    x = d.fet(x, "p", 2.1, 0.35, 2, ("vreg", "out"), "x", lvt=True)
    x = d.fet(x, "p", 2.8, 0.35, 4, ("vreg", "out"), "in", lvt=True)
    x = d.fet(x, "p", 1.87, 0.35, 2, ("tp0", "out"), "in", lvt=True)
    x = d.fet(x, "p", 1.87, 0.35, 4, ("tp1", "out"), "in", lvt=True)
    x = d.fet(x, "p", 2.8, 0.35, 2, ("vreg", "tp0"), "pvt0b", lvt=True)
    x = d.fet(x, "p", 2.8, 0.35, 4, ("vreg", "tp1"), "pvt1b", lvt=True)
    d.box(LVTN, group - 0.2, -0.8, x - DEVICE_GAP + 0.2, 3.0)
    x = d.tap(x + 0.2, "n", "vreg")
    d.box(NWELL, well - 0.4, -1.1, x - DEVICE_GAP + 0.7, 3.5)
    x += 1.2

    # BANK SWITCHES AND LEAKERS, under their MIM columns
    x = d.tap(x, "p", "vss")
    for bit, (width, fingers) in reversed(list(enumerate(((1.0, 1), (2.0, 1), (2.0, 2), (2.0, 4))))):
        x = d.fet(x, "n", width, 0.15, fingers, (f"d{bit}", f"s{bit}"), f"band{bit}")
        x = d.fet(x, "n", 0.42, 0.15, 1, (f"d{bit}", "vss"), "vss", lvt=True, gate_to=1)
        x = d.fet(x, "n", 0.42, 0.15, 1, (f"s{bit}", "vss"), "vss", lvt=True, gate_to=1)
        if bit == 2:
            x = d.tap(x, "p", "vss")

    # LVT NFETS switching the PVT legs
    group = x
    x = d.fet(x, "n", 2.25, 0.15, 2, ("vss", "tn0"), "pvt0", lvt=True)
    x = d.fet(x, "n", 2.25, 0.15, 4, ("vss", "tn1"), "pvt1", lvt=True)
    d.box(LVTN, group - 0.2, -0.8, x - DEVICE_GAP + 0.2, 3.0)
    d.tap(x, "p", "vss")

    # PASSIVES above the source and drain channel
    y_res = CHANNEL_TOP + 0.8
    d.resistor(3.5, y_res, 25.0, "g1", "vctrl")
    d.resistor(5.7, y_res, 25.0, "g2", "vctrl")
    y_mim = CHANNEL_TOP + 1.6
    x = 8.0
    x = d.mim_column(x, y_mim, 1, 3.5, "g1", "out")
    x = d.mim_column(x, y_mim, 1, 3.5, "g2", "out")
    for bit in (3, 2, 1, 0):
        x = d.mim_column(x, y_mim, 1 << bit, 2.0, f"d{bit}", "out")
    for bit in (3, 2, 1, 0):
        x = d.mim_column(x, y_mim, 1 << bit, 2.0, "vss", f"s{bit}")
    d.out_bar(y_mim, 20.0)
    d.tracks({"out": OUT_RISER, "x": X_RISER, "in": 1.8})
    return x


PORTS = ["inp", "inn", "outp", "outn", "vctrl", "vb1", "vb2", "band3", "band2", "band1", "band0",
         "pvt1", "pvt0", "pvt1b", "pvt0b", "vreg", "vss"]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring_stage")
    half = layout.create_cell("ring_stage_half")
    drawing = Drawing(layout, half)
    width = draw_half(drawing)

    # HALVES mirrored about x = 0
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.R0, 0, 0)))
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, 0, 0)))
    top.flatten(True)

    # SHARED SHAPES: control line and the latch's crossing
    shapes = Drawing(layout, top)
    shapes.box(M2, -6.5, VCTRL_Y - 0.2, 6.5, VCTRL_Y + 0.2)
    for side, bridge in ((1, CROSS_Y[0]), (-1, CROSS_Y[1])):
        # out of this side down to a bridge, across the axis and down to x of the other side
        out_x = side * (OUT_RISER + 0.13)
        x_x = -side * (X_RISER + 0.13)
        shapes.box(M1, out_x - 0.13, bridge - 0.16, out_x + 0.13, SD_Y["out"] + 0.16)
        shapes.square(VIA1, out_x, SD_Y["out"], 0.15)
        shapes.square(VIA1, out_x, bridge, 0.15)
        shapes.box(M2, out_x, bridge - 0.16, x_x, bridge + 0.16)
        shapes.box(M2, out_x - 0.13, bridge - 0.16, out_x + 0.13, bridge + 0.16)
        shapes.box(M2, x_x - 0.13, bridge - 0.16, x_x + 0.13, bridge + 0.16)
        shapes.square(VIA1, x_x, bridge, 0.15)
        shapes.square(VIA1, x_x, GATE_Y["x"], 0.15)
        shapes.box(M1, x_x - 0.13, GATE_Y["x"] - 0.16, x_x + 0.13, bridge + 0.16)

    # merge each layer so that abutting shapes of the two halves are one polygon
    for index in layout.layer_indexes():
        region = db.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    # PORTS, labelled on met2 in the schematic's order
    places = {
        "inp": (-3.0, GATE_Y["in"]), "inn": (3.0, GATE_Y["in"]),
        "outp": (3.0, SD_Y["out"]), "outn": (-3.0, SD_Y["out"]),
        "vctrl": (0.0, VCTRL_Y),
    }
    for net in PORTS:
        if net not in places:
            places[net] = (0.0, (SD_Y | GATE_Y)[net])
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
