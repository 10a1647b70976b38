#!/usr/bin/env python3
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "ring_stage.gds"
SCHEMATIC = ROOT / "analog" / "ring_stage.spice"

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

# SCHEMATIC
ROLES = {"outp": "out", "outn": "x", "inn": "in"}  # the positive half's nets by role
Device = namedtuple("Device", "model nets w l")


def read_schematic():
    ports, devices = [], {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X") and words[0].endswith("_p"):
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            nets = [ROLES.get(net, net.removesuffix("_p")) for net in words[1:model]]
            values = dict(word.split("=") for word in words[model + 1:])
            devices[words[0][1:-2]] = Device(words[model], nets, float(values["w"]), float(values["l"]))
    return ports, devices


PORTS, DEVICES = read_schematic()
LEGS = sorted(int(name[2:]) for name in DEVICES if name.startswith("pe"))
SERIES = sorted(int(name[2:]) for name in DEVICES if name.startswith("pf"))  # legs with two switches in series
BITS = sorted((int(name[2:]) for name in DEVICES if name.startswith("sw")), reverse=True)

# Fingers of the main row are at most this tall, and a taller device reaches under the lowest
# tracks, which take its contacts where they cross it. The PVT switches' gates hold still, so
# their gate resistance does not matter and they may be one finger up to the bank row. A device
# on the output wider than 2 um has an even count, so that every output region lies between two
# gates.
FINGER_MAX = 5.6
SWITCH_FINGER_MAX = 11.2
ROW_TOP = 2.8
TAP_REACH = 24.0


def fingers(name):
    device = DEVICES[name]
    limit = SWITCH_FINGER_MAX if name[:2] in ("pe", "pf", "ne", "nf") else FINGER_MAX
    count = math.ceil(device.w / limit - 1e-6)
    if device.nets[0] == "out" and device.w > 2.0:
        count += count % 2
    return count


def finger_width(name):
    return round(DEVICES[name].w / fingers(name) / 0.005) * 0.005


# CHANNELS
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
# The bank's nets run at the top of the source and drain channel, below the bank row. The bank
# has its own VREG track, because its stubs would cross the output row's stubs on the way down.
SD_TRACKS = (["out", "vss", "vreg"] + [f"tn{leg}" for leg in LEGS] + [f"tp{leg}" for leg in LEGS]
             + [DEVICES[f"{kind}{leg}"].nets[0] for leg in SERIES for kind in ("nf", "pf")]
             + ["g1", "g2", "bank_vreg", "vbn", "vbp"] + [f"band{bit}b" for bit in BITS[::-1]]
             + [f"band{bit}" for bit in BITS[::-1]])
GATE_TRACKS = ["in", "x"] + [f"pvt{leg}" for leg in LEGS] + [f"pvt{leg}b" for leg in LEGS] + ["vb1", "vb2"]
OUTPUT_GAP = 1.2  # extra space beside the fast nets (out, x and in), to keep their load low
SD_Y = {net: ROW_TOP + 0.8 + TRACK_PITCH * i + OUTPUT_GAP * (i > 0) for i, net in enumerate(SD_TRACKS)}
GATE_Y = {net: -1.3 - TRACK_PITCH * i - OUTPUT_GAP * min(i, 2) for i, net in enumerate(GATE_TRACKS)}
SHARED = set(PORTS) - {"inp", "inn", "outp", "outn", "vctrl"} | {"bank_vreg"}
CHANNEL_TOP = max(SD_Y.values()) + 0.2
RESISTOR_Y = CHANNEL_TOP + 0.8
VCTRL_Y = RESISTOR_Y + 4.2 + DEVICES["rg1"].l

# axis crossing of the latch: out of one half to x of the other
OUT_RISER = 0.5  # left edge of the met1 riser from this half's out track
X_RISER = 1.1  # left edge of the met1 riser to this half's x track
CROSS_Y = (1.0, 1.6)  # met2 bridges in the device row, away from every device

SD = 0.45  # source and drain width between gates
ROW_SD = 0.29  # the main row's, one contact and the kit's spacings to the gates, for the least output junction
D_END = 0.29  # sw's and du's d regions at their diffusions' ends, one contact wide, as the schematic's ad takes them
DEVICE_GAP = 0.8
OUT_BAR = 1.1  # met4 bar of the output's MIM top plates, this far below the plates

# BANK
BANK_FINGER_MAX = 5.3  # bank fingers, so that the row stays low and every diffusion is near a tap
BANK_TOP = CHANNEL_TOP + 0.3 + 0.605 + BANK_FINGER_MAX
LINK_Y = {"s": BANK_TOP - 0.21, "d": BANK_TOP - 0.69}  # met1 lines of the s and d regions, on their top contacts
BANK_BAR = (BANK_TOP + 0.6, BANK_TOP + 1.0)  # met4 bar of the bank's output plates
S_VIA3_Y = BANK_TOP + 1.6
UNIT = {bit: DEVICES[f"ct{bit}0"].w for bit in BITS}  # MIM side of each bit's units
UPPER_UNITS = {bit: sum(name.startswith(f"ct{bit}") for name in DEVICES) for bit in BITS}
LOWER_UNITS = {bit: sum(name.startswith(f"cb{bit}") for name in DEVICES) for bit in BITS}
BANK_MIM_Y = BANK_TOP + 3.05  # 1.2 um above the s risers' met3, as the kit wants from a bottom plate
VSS_RAIL_Y = BANK_MIM_Y - 0.7  # met2 rail of the s plates' ground, between the s vias and the plates
S_BAR = (BANK_MIM_Y - 0.55, BANK_MIM_Y - 0.25)  # met4 bar of each s plate's units, below the plate
PAD = 0.33  # met4 on a MIM unit's one via3, the least that covers it
BANK_TAP_GAP = 10.0  # longest reach from a du to the next bit's tap
RISER_GAP = 1.9  # s riser to d riser, so that the s riser's met3 keeps 1.2 um from the d plate


def bank_fingers(name):
    """An even count above one, so that a device's outer regions are its fixed net and the s or d
    regions between fingers are shared"""
    count = math.ceil(DEVICES[name].w / BANK_FINGER_MAX - 1e-6)
    return count + count % 2 if count > 1 else 1


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.vias = {"sd": {}, "gate": {}}  # net -> x of each via1 on its track
        self.out_straps = []
        self.tallest = 0.0  # of the main row's devices since the last group began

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
        if abs(y_track - y_contact) < 0.1:
            self.box(M1, x - 0.13, y_track - 0.2, x + 0.13, y_track + 0.2)
        elif y_track > y_contact:
            self.box(M1, x - 0.13, y_contact - 0.145, x + 0.13, y_track + 0.16)
        else:
            self.box(M1, x - 0.13, y_track - 0.16, x + 0.13, y_contact + 0.145)

    def via2_on_track(self, net, x):
        y = SD_Y[net]
        self.square(VIA2, x, y, 0.2)
        self.vias["sd"].setdefault(net, []).append(x)
        return y

    # TRANSISTOR
    def fet(self, x0, kind, width, length, fingers, nets, gate, lvt=False, flip=False, sd=SD):
        """One device: gates vertical over a diff from y=0, gate bar below (above when flipped)"""
        pitch = length + sd
        x1 = x0 + fingers * pitch + sd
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
            gx = x0 + sd + finger * pitch
            self.box(POLY, gx, end, gx + length, bar[1] if flip else bar[0])
        self.box(POLY, x0, bar[0], x1, bar[1])
        gx = (x0 + x1) / 2
        gy = (bar[0] + bar[1]) / 2
        self.square(LICON, gx, gy, 0.17)
        self.square(NPC, gx, gy, 0.37)
        self.square(LI, gx, gy, 0.33)
        self.square(MCON, gx, gy, 0.17)
        self.stub(gx, gy, "sd" if flip else "gate", gate)

        # source and drain columns
        count = max(1, int((width - 0.2 + 0.17) / 0.34 + 1e-9))
        span = 0.34 * count - 0.17
        first = round((width - span) / 2 / 0.005) * 0.005
        for region in range(fingers + 1):
            cx = x0 + sd / 2 + region * pitch
            for k in range(count):
                self.square(LICON, cx, first + 0.085 + 0.34 * k, 0.17)
            self.box(LI, cx - 0.085, first - 0.08, cx + 0.085, first + span + 0.08)
            if flip:
                cy = first + 0.085
            else:
                cy = max(first + 0.085, min(first + span - 0.085, SD_Y[nets[region % 2]]))
            self.square(MCON, cx, cy, 0.17)
            self.stub(cx, cy, "gate" if flip else "sd", nets[region % 2])

        if lvt:
            self.box(LVTN, x0 - 0.18, min(bar[0], 0) - 0.18, x1 + 0.18, max(bar[1], width) + 0.18)
        if not flip:
            self.tallest = max(self.tallest, width)
            assert width < CHANNEL_TOP - 2.0, "device reaches the bank row"
        return x1 + DEVICE_GAP

    def device(self, x0, name, flip=False):
        """A device of the schematic's positive half, drain regions between its gates"""
        device = DEVICES[name]
        drain, gate, source = device.nets[:3]
        kind = "p" if "pfet" in device.model else "n"
        return self.fet(x0, kind, finger_width(name), device.l, fingers(name), (source, drain), gate,
                        lvt="_lvt" in device.model, flip=flip, sd=SD if flip else ROW_SD)

    def group(self, x0, names, kind, net):
        """Devices side by side under one lvtn, with a tap wherever the next one would end more
        than TAP_REACH from the last tap. With a tap on both sides of every such stretch, each
        diffusion stays within the kit's 15 um latch-up reach."""
        self.tallest = ROW_TOP
        x, last_tap = x0, x0
        for name in names:
            length = fingers(name) * (DEVICES[name].l + ROW_SD) + ROW_SD
            if x + length - last_tap > TAP_REACH:
                x = self.tap(x, kind, net)
                last_tap = x
            x = self.device(x, name)
        self.box(LVTN, x0 - 0.2, -0.8, x - DEVICE_GAP + 0.2, self.tallest + 0.2)
        return x

    def tap(self, x0, kind, net, height=2.0):
        """Substrate or well tap, a column of contacts up to the net's track"""
        x1 = x0 + 0.45
        self.box(TAP, x0, 0, x1, height)
        self.box(PSDM if kind == "p" else NSDM, x0 - 0.125, -0.125, x1 + 0.125, height + 0.125)
        count = int((height - 0.2 + 0.17) / 0.34)
        span = 0.34 * count - 0.17
        first = round((height - span) / 2 / 0.005) * 0.005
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

    def mim_unit(self, x0, y0, size, bottom):
        """One MIM with its plate dropped to its track and its top taken by a via3 at its lower
        right corner, with a met4 strap down to the output bar. Met4 over the plate counts as
        wiring to the bottom plate in Magic's extraction, so the top carries no more met4 than that."""
        x1 = x0 + size + 0.4
        self.box(M3, x0, y0, x1, y0 + size + 0.4)
        self.box(CAPM, x0 + 0.2, y0 + 0.2, x1 - 0.2, y0 + 0.2 + size)
        corner = (x1 - 0.44, y0 + 0.44)
        self.square(VIA3, *corner, 0.2)
        self.square(M4, *corner, PAD)
        self.box(M4, corner[0] - 0.15, y0 - OUT_BAR, corner[0] + 0.15, corner[1])
        self.out_straps.append(corner[0])

        # bottom plate: a met3 finger on the left down to its track
        y_bottom = SD_Y[bottom]
        self.box(M3, x0, y_bottom - 0.3, x0 + 0.6, y0)
        self.via2_on_track(bottom, x0 + 0.3)
        return x1 + 1.3

    def top_drop(self, x, net, y_from):
        y = SD_Y[net]
        self.box(M4, x - 0.2, y - 0.2, x + 0.2, y_from)
        self.box(M3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.square(VIA3, x, y, 0.2)
        self.via2_on_track(net, x)

    def out_bar(self, y_mim, x_drop):
        """Joins the MIM top plates on the output below the plates, with one drop to its track
        that goes on up to the bank's bar"""
        self.box(M4, min(self.out_straps) - 0.3, y_mim - OUT_BAR, x_drop + 0.2, y_mim - OUT_BAR + 0.4)
        self.top_drop(x_drop, "out", BANK_BAR[1])

    def mim_block(self, x0, y0, columns, rows, size, units, down_to):
        """The first UNITS of a block of MIM units on one met3 plate, filled column by column.
        Two columns share a narrow met4 strap in the gap between them, and a column left alone
        has its strap up its middle. Each unit's top is taken by one via3 next to its strap at
        its lower edge, and the straps run down past the plate to y = down_to. Met4 over a bottom
        plate counts as wiring to it in Magic's extraction, even over the capm, so the top plates
        carry as little met4 as the rules allow. Returns the right edge and the straps' x."""
        pitch = size + 1.0
        half = round(size / 2 / 0.005) * 0.005  # a unit's centre, on the grid for any side
        x1 = x0 + columns * pitch - 1.0 + 0.4
        y1 = y0 + rows * pitch - 1.0 + 0.4
        self.box(M3, x0, y0, x1, y1)
        heights = [min(rows, units - column * rows) for column in range(columns)]
        lefts = [x0 + 0.2 + column * pitch for column in range(columns)]
        straps = []
        for column in range(0, columns, 2):
            paired = column + 1 < columns and heights[column + 1] > 0
            x = lefts[column] + size + 0.5 if paired else lefts[column] + half
            for side in (column, column + 1) if paired else (column,):
                for row in range(heights[side]):
                    uy = y0 + 0.2 + row * pitch
                    self.box(CAPM, lefts[side], uy, lefts[side] + size, uy + size)
                    via = x if not paired else lefts[side] + (size - 0.24 if side == column else 0.24)
                    self.square(M4, via, uy + 0.24, PAD)
                    self.square(VIA3, via, uy + 0.24, 0.2)
                    self.box(M4, min(via, x - 0.15), uy + 0.09, max(via, x + 0.15), uy + 0.39)
            top = y0 + 0.2 + (max(heights[column:column + 2]) - 1) * pitch + 0.39
            self.box(M4, x - 0.15, down_to, x + 0.15, top)
            straps.append(x)
        return x1, straps

    # BANK ROW: fingered devices hanging from BANK_TOP, with their s and d regions on two met1 lines
    def diffusion(self, kind, x0, x1, width):
        self.box(DIFF, x0, BANK_TOP - width, x1, BANK_TOP)
        self.box(NSDM if kind == "n" else PSDM, x0 - 0.125, BANK_TOP - width - 0.125, x1 + 0.125, BANK_TOP + 0.125)

    def contact_column(self, x, width, line=None, down=None):
        """licons along a region with an mcon on its line, or from the bottom with the mcon on the
        lowest one and a stub down to the net down"""
        count = int((width - 0.355) / 0.34 + 1e-9) + 1
        if down is None:
            ys = [BANK_TOP - 0.21 - 0.34 * k for k in range(count)]
            mcon = line
        else:
            ys = [BANK_TOP - width + 0.145 + 0.34 * k for k in range(count)]
            mcon = ys[0]
        for y in ys:
            self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.085, min(ys + [mcon]) - 0.17, x + 0.085, max(ys) + 0.17)
        self.square(MCON, x, mcon, 0.17)
        if down is not None:
            self.stub(x, mcon, "sd", down)

    def bank_device(self, x0, name, outer, inner, gate, inner_first=False):
        """Fingers with the outer net on both ends. An s or d region takes an mcon on its line,
        any other region a stub down to its track, and the gate bar below is contacted under
        the middle s or d region. A single finger may take the inner net on its left, so that a
        line need not pass over a short device's stub. Returns the right edge and the x of each
        region by net."""
        device = DEVICES[name]
        count = bank_fingers(name)
        width = round(device.w / count / 0.005) * 0.005
        pitch = device.l + ROW_SD
        x1 = x0 + count * pitch + ROW_SD
        bottom = BANK_TOP - width
        self.diffusion("p" if "pfet" in device.model else "n", x0, x1, width)
        regions = {}
        order = (inner, outer) if inner_first and count == 1 else (outer, inner)
        for region in range(count + 1):
            net = order[region % 2]
            cx = x0 + ROW_SD / 2 + region * pitch
            regions.setdefault(net, []).append(cx)
            if net in LINK_Y:
                self.contact_column(cx, width, line=LINK_Y[net])
            else:
                self.contact_column(cx, width, down=net)
        for finger in range(count):
            gx = x0 + ROW_SD + finger * pitch
            self.box(POLY, gx, bottom - 0.605, gx + device.l, BANK_TOP + 0.15)
        linked = [cx for net in LINK_Y for cx in regions.get(net, [])]
        pad_x = sorted(linked)[len(linked) // 2]
        self.box(POLY, min(x0, pad_x - 0.2), bottom - 0.605, max(x1, pad_x + 0.2), bottom - 0.275)
        y = bottom - 0.44
        self.square(LICON, pad_x, y, 0.17)
        self.square(NPC, pad_x, y, 0.37)
        self.square(LI, pad_x, y, 0.33)
        self.square(MCON, pad_x, y, 0.17)
        self.stub(pad_x, y, "sd", gate)
        return x1, regions, width

    def bank_tap(self, x0):
        """n tap of a bank well, with a stub to the bank's VREG track"""
        self.box(TAP, x0, BANK_TOP - 0.8, x0 + 0.45, BANK_TOP)
        self.box(NSDM, x0 - 0.125, BANK_TOP - 0.925, x0 + 0.575, BANK_TOP + 0.125)
        self.contact_column(x0 + 0.225, 0.8, down="bank_vreg")
        return x0 + 0.45

    def bank_bit(self, x, bit):
        """su, sd, a substrate tap, sw and du from x. Returns the x ranges of the s and d lines,
        the p diffusions and du's right edge."""
        band, inverse = f"band{bit}", f"band{bit}b"
        regions = {"s": [], "d": []}

        su_end, su_regions, su_width = self.bank_device(x, f"su{bit}", "bank_vreg", "s", band)
        sd_left = su_end + 0.7
        sd_end, sd_regions, sd_width = self.bank_device(sd_left, f"sd{bit}", inverse, "s", "vbn")

        # substrate tap between the nfets, tied by the substrate
        tap = sd_end + 0.3
        self.box(TAP, tap, BANK_TOP - 2.0, tap + 0.45, BANK_TOP)
        self.box(PSDM, tap - 0.125, BANK_TOP - 2.125, tap + 0.575, BANK_TOP + 0.125)
        for k in range(5):
            self.square(LICON, tap + 0.225, BANK_TOP - 0.255 - 0.34 * k, 0.17)
        self.box(LI, tap + 0.14, BANK_TOP - 1.79, tap + 0.31, BANK_TOP - 0.085)

        sw_end, sw_regions, sw_width = self.bank_device(tap + 0.75, f"sw{bit}", "s", "d", band)
        du_left = sw_end + 0.52
        du_end, du_regions, du_width = self.bank_device(du_left, f"du{bit}", inverse, "d", "vbp", inner_first=True)
        tallest = max(sd_width, sw_width, du_width)
        self.box(LVTN, sd_left - 0.18, BANK_TOP - tallest - 0.785, du_end + 0.18, BANK_TOP + 0.33)

        for found in (su_regions, sd_regions, sw_regions, du_regions):
            for net in regions:
                regions[net] += found.get(net, [])
        for net, xs in regions.items():
            self.box(M1, min(xs) - 0.145, LINK_Y[net] - 0.145, max(xs) + 0.145, LINK_Y[net] + 0.145)
        p_diffusions = [(x, su_end, su_width), (du_left, du_end, du_width)]
        return (min(regions["s"]), max(regions["s"])), (min(regions["d"]), max(regions["d"])), p_diffusions, du_end

    def riser(self, x, net, y_top):
        """From a line up to met3: via1, a met2 pad, via2 and met3 up to y_top"""
        y = LINK_Y[net]
        top = LINK_Y["s"] + 0.685
        self.square(VIA1, x, y, 0.15)
        self.box(M1, x - 0.16, y - 0.145, x + 0.16, y + 0.145)
        self.box(M2, x - 0.185, y - 0.16, x + 0.185, top)
        self.square(VIA2, x, top - 0.185, 0.2)
        self.box(M3, x - 0.2, top - 0.35, x + 0.2, y_top)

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


def bank_offsets(bit):
    """A bit's s and d lines and right edge, drawn from x = 0 on a scratch cell"""
    layout = db.Layout()
    s_line, d_line, _, end = Drawing(layout, layout.create_cell("scratch")).bank_bit(0.0, bit)
    return s_line, d_line, end


def draw_half(drawing):
    """The positive half: out is outp, in is inn and x is outn"""
    d = drawing
    x = d.tap(2.4, "p", "vss")

    # VARACTORS below their feeds
    x = d.device(x, "mv1", flip=True)
    x = d.device(x, "mv2", flip=True)

    # LVT NFETS on the output: latch, driver, PVT legs
    x = d.group(x, ["ln", "mn"] + [f"ns{leg}" for leg in LEGS], "p", "vss")
    x = d.tap(x, "p", "vss")

    # LVT PFETS, one well
    well = x
    x = d.tap(x + 0.3, "n", "vreg")
    switches = [f"{kind}{leg}" for leg in LEGS for kind in ("pe", "pf") if f"{kind}{leg}" in DEVICES]
    x = d.group(x, ["lp", "mp"] + [f"ps{leg}" for leg in LEGS] + switches, "n", "vreg")
    x = d.tap(x + 0.2, "n", "vreg")
    d.box(NWELL, well - 0.4, -1.1, x - DEVICE_GAP + 0.7, d.tallest + 0.7)
    x = d.tap(x + 1.2, "p", "vss")

    # LVT NFETS switching the PVT legs
    x = d.group(x, [f"{kind}{leg}" for leg in LEGS for kind in ("ne", "nf") if f"{kind}{leg}" in DEVICES], "p", "vss")
    d.tap(x, "p", "vss")

    # PASSIVES above the source and drain channel
    d.resistor(3.5, RESISTOR_Y, DEVICES["rg1"].l, "g1", "vctrl")
    d.resistor(5.7, RESISTOR_Y, DEVICES["rg2"].l, "g2", "vctrl")
    y_mim = CHANNEL_TOP + 1.6
    x = d.mim_unit(8.0, y_mim, DEVICES["cc1"].w, "g1")
    x = d.mim_unit(x, y_mim, DEVICES["cc2"].w, "g2")
    x_drop = x - 0.5
    d.out_bar(y_mim, x_drop)

    # BANK: each bit's devices under its two plates, s on the left and d on the right. Every
    # bottom plate keeps 1.2 um from other met3, so the s riser sits 1.9 um left of the d riser
    # and the plates' ground comes from a met2 rail above the output bar.
    wells = [[]]
    straps, rail = [], []
    shapes = {bit: (math.ceil(UPPER_UNITS[bit] / min(4, UPPER_UNITS[bit])), min(4, UPPER_UNITS[bit])) for bit in BITS}
    shapes = {bit: (2, 2) if shape == (1, 4) else shape for bit, shape in shapes.items()}  # two columns share a strap
    widths = {bit: columns * (UNIT[bit] + 1.0) - 1.0 + 0.4 for bit, (columns, _) in shapes.items()}
    risers = {}
    for bit in BITS:
        s_line, d_line, end = bank_offsets(bit)
        low, high = max(s_line[0], d_line[0] - RISER_GAP), min(s_line[1], d_line[1] - RISER_GAP)
        assert low <= high, f"bit {bit}: no place for the risers"
        risers[bit] = min(max(end / 2 - RISER_GAP / 2, low), high)  # plates centred over the devices

    # Small bank devices put the first s plate left of its devices, over the varactors' plates,
    # so the bank moves right until the two bottom plates are 1.2 um apart.
    first = BITS[0]
    x = max(x_drop + 2.4, x_drop - 0.8 + 1.2 + widths[first] - 0.4 - risers[first])
    for index, bit in enumerate(BITS):
        columns, rows = shapes[bit]
        width = widths[bit]
        d.bank_tap(x - 0.72)
        if not wells[-1]:
            wells[-1].append((x - 0.72, x - 0.27, 0.8))
        _, _, p_diffusions, end = d.bank_bit(x, bit)
        wells[-1].append(p_diffusions[0])
        wells.append([p_diffusions[1]])

        s_x = x + risers[bit]
        s_left = s_x - width + 0.4
        d_left = s_left + width + 1.3
        d_x = d_left + 0.2

        # s plate: its straps to a met4 bar below it, down to a via3 clear of the output bar and
        # met3 on down to the s line
        _, centres = d.mim_block(s_left, BANK_MIM_Y, columns, rows, UNIT[bit], LOWER_UNITS[bit], S_BAR[0])
        d.box(M4, min(centres) - 0.15, S_BAR[0], s_x + 0.2, S_BAR[1])
        d.riser(s_x, "s", S_VIA3_Y + 0.19)
        d.square(VIA3, s_x, S_VIA3_Y, 0.2)
        d.box(M4, s_x - 0.2, S_VIA3_Y - 0.165, s_x + 0.2, S_BAR[1])
        d.box(M3, s_left, VSS_RAIL_Y - 0.165, s_left + 0.4, BANK_MIM_Y)
        d.square(VIA2, s_left + 0.2, VSS_RAIL_Y, 0.2)
        rail.append(s_left)

        # d plate: its met3 straight down to the d line, its straps down to the output bar
        right, centres = d.mim_block(d_left, BANK_MIM_Y, columns, rows, UNIT[bit], UPPER_UNITS[bit], BANK_BAR[0])
        d.riser(d_x, "d", BANK_MIM_Y)
        straps.append(max(centres) + 0.15)

        # the next bit's s plate 1.3 um from this d plate, its devices past this bit's well tap
        # wide plates push the next bit's tap away, so du then gets its own tap and well
        if bit != BITS[-1]:
            following = BITS[index + 1]
            x = max(end + 0.99, right + 1.3 + widths[following] - 0.4 - risers[following])
            if x - 0.72 - end > BANK_TAP_GAP:
                d.bank_tap(end + 0.27)
                wells[-1].append((end + 0.27, end + 0.72, 0.8))
                wells.append([])
        else:
            x = end

    # last well's tap, the wells, the bank's output bar and the ground rail to the axis
    x = d.bank_tap(x + 0.27)
    wells[-1].append((x - 0.45, x, 0.8))
    for members in wells:
        left = min(member[0] for member in members) - 0.18
        right = max(member[1] for member in members) + 0.18
        bottom = BANK_TOP - max(member[2] for member in members) - 0.18
        d.box(NWELL, left, bottom, right, BANK_TOP + 0.18)
    d.box(M4, x_drop - 0.3, BANK_BAR[0], max(straps), BANK_BAR[1])
    d.box(M2, 0, VSS_RAIL_Y - 0.16, max(rail) + 0.4, VSS_RAIL_Y + 0.16)

    d.tracks({"out": OUT_RISER, "x": X_RISER, "in": 1.8})
    return x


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

    # Near the axis no stub crosses the channel, so the bank's ground rail and VREG track join
    # their nets there.
    shapes.square(VIA1, 0, SD_Y["vss"], 0.15)
    shapes.square(VIA1, 0, VSS_RAIL_Y, 0.15)
    shapes.box(M1, -0.13, SD_Y["vss"] - 0.16, 0.13, VSS_RAIL_Y + 0.16)
    for side in (1, -1):
        for net in ("vreg", "bank_vreg"):
            shapes.square(VIA1, side * 0.6, SD_Y[net], 0.15)
        shapes.box(M1, side * 0.6 - 0.13, SD_Y["vreg"] - 0.16, side * 0.6 + 0.13, SD_Y["bank_vreg"] + 0.16)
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
