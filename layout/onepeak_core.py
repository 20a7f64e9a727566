#!/usr/bin/env python3
"""Draws onepeak_core into build/gds/onepeak_core.gds; with --png it also renders doc/onepeak_core_layout.png."""
import math
import os
import shutil
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = PDK + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes and deletes fixed file names in the temporary folder as it loads, so two
# builds at once (signoff's planted faults) delete each other's files. Each build loads it in its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="onepeak_pycells_")
import sg13g2_pycell_lib  # noqa: E402,F401
shutil.rmtree(tempfile.tempdir)
tempfile.tempdir = None

GDS = os.path.join(ROOT, "build/gds/onepeak_core.gds")
PNG = os.path.join(ROOT, "doc/onepeak_core_layout.png")

# devices, as in the core schematic (sizes in um)
Q1_UNITS = 8
QREP_UNITS = 4
# Qrep takes the ends of the lower row and the middle of the upper one. Its centroid is Q1's, and its
# spread along the rows comes closer to Q1's than with one pattern repeated in both rows.
ARRAY = ["DRQQQQRD", "DQQRRQQD"]  # lower row upright, upper row flipped; Q = Q1, R = Qrep, D = dummy
# Q2 and Qrep's cascode drop to e2 and erep on Metal4, so they keep off the array's end columns, where
# in and rep are joined on Metal4. The helper drops on Metal3 and takes the rep end.
CASCODE_ROW = ["xq2a", "xq2b", "xqrep_cas1", "xqrep_cas2", "xq2c", "xq2d", "xqhelp"]
CASCODE_COLUMN = 1
CLAMP_COLUMN = len(ARRAY[0])  # e2 clamp, past the array's right dummy
FOLLOWERS = 8
SINKS = 8
R_TAIL = (1.0, 1.6)
R_SINK = (1.0, 3.19)
R_L = (6.0, 3.89)
R_F = (2.0, 4.8)
C_F = 2.5
R_BT = (6.0, 0.89)
R_HELP_C = (1.0, 19.0)
R_HELP_E = (1.0, 34.4)
R_CTL = (0.5, 11.25)
R_PULL = (0.5, 5.6)
R_HOLD = (1.0, 9.6)  # e2 hold, in two halves
C_SINK = 36.5
C_CAS = 25.0
R_SHIFT = (1.0, 9.38)
R_SHIFT_SOURCE = (1.0, 4.57)
C_SHIFT = 26.0
SHIFT_MOS = (20.0, 1.0, 4)  # w, l, ng
R_COLLECTOR = (12.0, 1.6)
PMOS_L = 0.5
RAIL = 1.2  # mirror source rail, Metal1 to Metal3
PMOS = [("diode", 20.0, 1), ("bleed", 102.0, 6), ("feed", 160.0, 8)]

assert sum(row.count("Q") for row in ARRAY) == Q1_UNITS
assert sum(row.count("R") for row in ARRAY) == QREP_UNITS

# grid
DRAWING_GRID = 0.005
PITCH = 6.3  # npn13G2 rings abut and merge
RING_LOW, RING_HIGH = 3.13, 3.58  # ring edge below and above an upright unit's emitter
BUS_WIDTH, BUS_SPACE, BUS_EDGE = 0.8, 0.6, 0.4

# current straps, after the SG13G2 Process Specification, section 2.15 (Maximum Current Densities)
# vcc brings 8 mA to the follower collector resistor (5.5 mA), R_L, the pull-up and the helper. The
# follower strap carries less, since each tail unit sits under its follower. The vcc, follower and
# collector straps are drawn for 9 mA to leave room for the signal.
J_METAL = 2.0  # mA/um, Metal2 to Metal5
STRAP_CURRENT = 9.0
STRAP = STRAP_CURRENT / J_METAL / 2  # each strap runs on two metals
WIDE_BUS = {"vcc": STRAP, "follower": STRAP, "follower_collector": STRAP, "c2": 1.0}
COLLECTOR_CURRENT = 5.5
COLLECTOR_STRAP = COLLECTOR_CURRENT / J_METAL  # on one metal

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
    "v1": (19, 0), "v2": (29, 0), "v3": (49, 0), "v4": (66, 0), "tv1": (125, 0),
    "pin": (8, 2), "text": (8, 25),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": ("v1", 0.19, 0.22, 0.05), "m2": ("v2", 0.19, 0.22, 0.05), "m3": ("v3", 0.19, 0.22, 0.05),
        "m4": ("v4", 0.19, 0.22, 0.05), "m5": ("tv1", 0.42, 0.42, 0.42)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("onepeak_core")


# drawing helpers
def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def on_grid(value):
    """Rounds down to the drawing grid. A cut array centred in a span of an odd number of grid steps
    would fall between grid points."""
    return math.floor(value / DRAWING_GRID + 1e-6) * DRAWING_GRID


def cuts(layer, x1, y1, x2, y2):
    cut, size, space, margin = CUTS[layer]

    def count(space):
        return (int((x2 - x1 - 2 * margin + space) / (size + space) + 1e-6),
                int((y2 - y1 - 2 * margin + space) / (size + space) + 1e-6))

    nx, ny = count(space)
    if nx > 3 and ny > 3:
        space = 0.29  # V1.b1 to V4.b1: arrays beyond 3 x 3 need wider spacing
        nx, ny = count(space)
    assert nx > 0 and ny > 0, (layer, x1, y1, x2, y2)
    x0 = on_grid((x1 + x2 - nx * size - (nx - 1) * space) / 2)
    y0 = on_grid((y1 + y2 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            box(cut, x, y, x + size, y + size)


def via(x1, y1, x2, y2, low, high):
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for layer in levels:
        box(layer, x1, y1, x2, y2)
    for layer in levels[:-1]:
        cuts(layer, x1, y1, x2, y2)


def label(net, x, y):
    box("pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(*LAYERS["text"])).insert(db.DText(net, db.DTrans(x, y)))


def port(net, x, y, metal, half=0.4):
    via(x - half, y - half, x + half, y + half, "m1", metal)
    label(net, x, y)


def place(cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().transformed(trans)


def pins(cell, trans):
    """Metal1 pins of a PCell, moved into place, left to right."""
    found = [shape.dbbox().transformed(trans) for shape in cell.shapes(layout.layer(8, 2)).each()]
    return sorted(found, key=lambda b: (b.left, b.bottom))


def rppd(w, l):
    return layout.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})


# the fixed npn13G2 cell; the PCell's npn fails the kit's DRC
kit = db.Layout()
kit.read(PDK + "/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


# horizontal Metal2 buses between unit rows
class Gap:
    def __init__(self, y, nets):
        self.y, self.width = {}, {}
        for net in nets:
            self.width[net] = WIDE_BUS.get(net, BUS_WIDTH)
            self.y[net] = y + BUS_EDGE + self.width[net] / 2
            y += self.width[net] + BUS_SPACE
        self.top = y - BUS_SPACE + BUS_EDGE
        self.reach = {net: [] for net in nets}

    def span(self, net):
        return self.y[net] - self.width[net] / 2, self.y[net] + self.width[net] / 2

    def draw(self):
        for net, xs in self.reach.items():
            low, high = self.span(net)
            box("m2", min(xs) - 0.6, low, max(xs) + 0.6, high)


def column(i):
    return i * PITCH


def stub(x, y_from, gap, net, width=0.6):
    """Vertical Metal1 from a terminal to a bus, with its Via1 cuts."""
    low, high = gap.span(net)
    box("m1", x - width / 2, y_from, x + width / 2, high if gap.y[net] > y_from else low)
    cuts("m1", x - width / 2, low, x + width / 2, high)
    gap.reach[net] += [x - width / 2 + 0.3, x + width / 2 - 0.3]


def hbt(x, y, flip, collector=None, base=None, below=None, above=None, width=0.6):
    """One npn13G2 unit. Stubs from the row below a gap run 0.5 um left of the unit's axis and stubs
    from the row above 0.5 um right of it, so the two rows can share the gap's buses."""
    place(npn, db.DTrans(db.DTrans.M0 if flip else db.DTrans.R0, x, y))
    sign = -1 if flip else 1
    for net, offset in ((collector, 1.13), (base, -1.14)):
        if net is not None:
            y_terminal = y + sign * offset
            if y_terminal > y:
                stub(x - 0.5, y_terminal, above, net, width)
            else:
                stub(x + 0.5, y_terminal, below, net, width)


def drop(x, y_emitter, y_to, metal, gap=None, net=None):
    """Vertical wire from an emitter's Metal2 pad, on Metal3 or Metal4."""
    box(metal, x - 0.5, y_emitter, x + 0.5, y_to)
    via(x - 0.6, y_emitter - 0.6, x + 0.6, y_emitter + 0.6, "m2", metal)
    if gap is not None:
        low, high = gap.span(net)
        via(x - 0.5, low, x + 0.5, high, "m2", metal)
        gap.reach[net].append(x)


ring_left = column(0) - 3.15 - 0.7 - 0.39
ring_right = column(FOLLOWERS) + 3.15 + 0.7 + 0.39  # the last column holds R_L, the clamp and a sink unit

# rows and gaps, bottom to top
y_sink_res = 2.6
sink_pad_top = y_sink_res + R_SINK[1] + 0.43
g0 = Gap(sink_pad_top + 0.85, ["sink_base"])
y_sink = g0.top + RING_LOW
g1 = Gap(y_sink + RING_HIGH, ["in", "rep"])
y_a2 = g1.top + RING_LOW
g2 = Gap(y_a2 + RING_HIGH, ["e2", "erep", "clamp_mid"])
y_a1 = g2.top + RING_HIGH
g3 = Gap(y_a1 + RING_LOW, ["in", "rep", "cas", "chelp"])
y_cascode = g3.top + RING_HIGH
g4 = Gap(y_cascode + RING_HIGH, ["crep", "c2", "follower_base"])
y_follower = g4.top + RING_LOW
g5 = Gap(y_follower + RING_HIGH, ["follower", "follower_collector", "vcc"])
y_tail = g5.top + RING_HIGH
g6 = Gap(y_tail + RING_LOW, ["bias_ef"])
y_tail_res = g6.top + 0.4 + 0.8 + 0.43
height = y_tail_res + R_TAIL[1] + 0.61 + 0.8

# sink units over their rppd
sink_res = rppd(*R_SINK)
for k in range(SINKS):
    x = column(k + 1)
    hbt(x, y_sink, False, "in", "sink_base", g0, g1)
    place(sink_res, db.DTrans(x - R_SINK[0] / 2, y_sink_res))
    box("m1", x - 0.4, 0.5, x + 0.4, y_sink_res - 0.2)
    box("m1", x - 0.4, sink_pad_top - 0.3, x + 0.4, sink_pad_top + 0.85)
    via(x - 0.4, sink_pad_top + 0.05, x + 0.4, sink_pad_top + 0.85, "m1", "m3")
    drop(x, y_sink, sink_pad_top + 0.45, "m3")
    label(f"sink_emitter{k + 1}", x, sink_pad_top)
label("sink_base", column(1) + 0.5, y_sink - 2.6)

# Q1 and Qrep in common centroid, emitters on a Metal3 ground strap
for row, y, flip in ((ARRAY[0], y_a2, False), (ARRAY[1], y_a1, True)):
    below, above = (g2, g3) if flip else (g1, g2)
    for i, kind in enumerate(row):
        x = column(i)
        if kind == "D":
            hbt(x, y, flip)
            box("m1", x - 0.35, y - 1.26, x + 0.35, y + 1.26)
        else:
            hbt(x, y, flip, *{"Q": ("e2", "in"), "R": ("erep", "rep")}[kind], below, above)
        cuts("m2", x - 0.7, y - 0.7, x + 0.7, y + 0.7)
    box("m3", ring_left - 0.6, y - 0.7, ring_right + 0.6, y + 0.7)
label("e2", column(ARRAY[0].index("Q")) - 0.5, y_a2 + 2.6)
label("erep", column(ARRAY[0].index("R")) - 0.5, y_a2 + 2.6)

# e2 clamp, two diode-connected units stacked across the e2 gap
x = column(CLAMP_COLUMN)
hbt(x, y_a2, False, "clamp_mid", None, g1, g2)
hbt(x, y_a1, True, "e2", None, g2, g3)
for y in (y_a2, y_a1):
    box("m1", x + 0.35 + 0.25, y - 1.26, x + 0.925, y + 1.26)  # base-collector strap; emitter edge + M1.e margin
cuts("m2", x - 0.7, y_a2 - 0.7, x + 0.7, y_a2 + 0.7)
box("m2", x - 0.5, g2.y["clamp_mid"], x + 0.5, y_a1)
g2.reach["clamp_mid"].append(x)
label("clamp_mid", x - 0.5, y_a2 + 2.6)

# in and rep buses above and below the array, joined on Metal4 over the dummies
for net, x in (("in", column(0)), ("rep", column(len(ARRAY[0]) - 1))):
    for gap in (g1, g3):
        low, high = gap.span(net)
        via(x - 0.5, low, x + 0.5, high, "m2", "m4")
        gap.reach[net].append(x)
    box("m4", x - 0.5, g1.y[net], x + 0.5, g3.y[net])

# cascodes and the helper follower
for k, name in enumerate(CASCODE_ROW):
    x = column(CASCODE_COLUMN + k)
    if name == "xqhelp":
        hbt(x, y_cascode, True, "chelp", "crep", g3, g4)
        drop(x, y_cascode, g3.y["rep"], "m3", g3, "rep")
        label("chelp", x + 0.5, y_cascode - 2.6)
    elif name.startswith("xqrep_cas"):
        # Each unit carries 0.8 mA, more than a 0.6 um Metal1 stub may, so its stubs are 0.8 um wide.
        hbt(x, y_cascode, False, "crep", "cas", g3, g4, 0.8)
        drop(x, y_cascode, g2.y["erep"], "m4", g2, "erep")
        label("crep", x - 0.5, y_cascode + 2.6)
    else:
        hbt(x, y_cascode, False, "c2", "cas", g3, g4)
        drop(x, y_cascode, g2.y["e2"], "m4", g2, "e2")
        label("c2", x - 0.5, y_cascode + 2.6)

# follower units, each over its own tail unit and rppd
tail_res = rppd(*R_TAIL)
for k in range(FOLLOWERS):
    x = column(k)
    hbt(x, y_follower, False, "follower_collector", "follower_base", g4, g5)
    drop(x, y_follower, g5.y["follower"], "m3")
    g5.reach["follower"].append(x)
    hbt(x, y_tail, True, "follower", "bias_ef", g5, g6)
    place(tail_res, db.DTrans(x - R_TAIL[0] / 2, y_tail_res))
    pad = y_tail_res - 0.43
    box("m1", x - 0.4, pad - 0.85, x + 0.4, pad + 0.3)
    via(x - 0.4, pad - 0.85, x + 0.4, pad - 0.05, "m1", "m3")
    drop(x, y_tail, pad - 0.45, "m3")
    box("m1", x - 0.4, y_tail_res + R_TAIL[1] + 0.13, x + 0.4, height + 0.2)
    label(f"t{k + 1}", x, pad)
label("follower_base", column(0) + 0.5, y_follower - 2.6)
label("follower_collector", column(0) - 0.5, y_follower + 2.6)

# load resistor beside the last follower, turned so that its ends reach c2 and vcc
load = rppd(*R_L)
trans = db.DTrans(db.DTrans.R90, column(FOLLOWERS - 1) + 3.15 + 1.64 + R_L[1] + 0.43, y_follower - R_L[0] / 2)
place(load, trans)
c2_pad, vcc_pad = pins(load, trans)
# R_L carries 1.8 mA, more than a 0.6 um Metal1 stub should, so its stubs are wider.
stub(c2_pad.left + 0.9, c2_pad.bottom + 0.5, g4, "c2", 1.8)
stub(vcc_pad.right - 0.9, vcc_pad.top - 0.5, g5, "vcc", 1.8)

# substrate ring: ptap1 under Metal1 on gnd
ptap_row = layout.create_cell("ptap1", "SG13_dev", {"w": f"{ring_right - ring_left + 0.78:.2f}u", "l": "0.78u"})
ptap_column = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": f"{height - 0.78 - 1.0:.2f}u"})
for y in (0.0, height):
    place(ptap_row, db.DTrans(ring_left - 0.39, y))
    box("m1", ring_left - 0.6, y - 0.2, ring_right + 0.6, y + 1.0)
for x in (ring_left, ring_right):
    place(ptap_column, db.DTrans(x - 0.39, 0.78 + 0.5))
    box("m1", x - 0.6, 0.0, x + 0.6, height + 0.78)
    for y in (y_a2, y_a1):
        via(x - 0.6, y - 0.7, x + 0.6, y + 0.7, "m1", "m3")
label("gnd", ring_left, 0.4)

# feedback and back termination beside the upper in bus
feedback = rppd(*R_F)
trans = db.DTrans(db.DTrans.R90, ring_left - 2.2, g3.y["in"] - R_F[0] / 2)
place(feedback, trans)
fb_pad, in_pad = pins(feedback, trans)
g3.reach["in"].append(in_pad.center().x)
cuts("m1", in_pad.left, g3.y["in"] - 0.4, in_pad.right, g3.y["in"] + 0.4)
label("in", in_pad.center().x, in_pad.center().y + 0.6)

termination = rppd(*R_BT)
trans = db.DTrans(db.DTrans.R90, fb_pad.left - 4.0, g3.y["in"] - R_BT[0] / 2)
place(termination, trans)
out_pad, fb_end = pins(termination, trans)
# Via1 cuts sit on the whole of R_BT's head, because a side feed on Metal1 alone would take only
# 1 mA per um of head.
box("m1", fb_pad.left - 0.5, fb_pad.bottom, fb_pad.right, fb_pad.top)
via(fb_end.left, fb_end.bottom, fb_pad.left - 0.5, fb_end.top, "m1", "m5")
label("fb", (fb_end.right + fb_pad.left) / 2, fb_pad.top - 0.3)
via(out_pad.left - 4.0, out_pad.bottom, out_pad.right, out_pad.top, "m1", "m3")
label("out", out_pad.left - 2.0, out_pad.center().y)

# feedback capacitor beside R_F's in end, top plate straight down to the in bus
x_cf, y_in = in_pad.center().x, g3.y["in"]
via(x_cf - 0.4, y_in - 0.4, x_cf + 0.4, y_in + 0.4, "m2", "m5")
cuts("m5", x_cf - 0.63, y_in - 0.63, x_cf + 0.63, y_in + 0.63)
y_mim = y_in + 0.4 + 0.4 + 0.6
place(layout.create_cell("cmim", "SG13_dev", {"w": f"{C_F}u", "l": f"{C_F}u"}), db.DTrans(x_cf - C_F / 2, y_mim))
box("tm1", x_cf - 0.82, y_in - 0.82, x_cf + 0.82, y_mim + 0.5)
box("m5", fb_pad.left - 2.0, y_mim - 0.6, x_cf - C_F / 2, fb_end.top)

# pull-up between the ring and R_F, from the in bus up to the vcc bus
# It starts above R_F's in end, because its SalBlock must keep 0.2 um from R_F's head (Sal.d, Sal.e)
# and its EXTBlock 0.31 um from R_F's (EXTB.b). A short Metal1 tail takes its in end down to the bus.
# Its vcc end climbs on Metal1 along the ring, which keeps the room between C_F and the follower port
# clear.
pull_up = rppd(*R_PULL)
trans = db.DTrans(ring_left - 1.5, in_pad.top + 1.2)
place(pull_up, trans)
pull_in_end, pull_vcc_end = sorted(pins(pull_up, trans), key=lambda b: b.bottom)
box("m1", pull_in_end.left, y_in - 0.23, pull_in_end.right, pull_in_end.top)
cuts("m1", pull_in_end.left, y_in - 0.23, pull_in_end.right, y_in + 0.23)
stub(pull_vcc_end.center().x, pull_vcc_end.center().y, g5, "vcc")

for gap, net in ((g5, "follower"), (g6, "bias_ef")):
    x = ring_left - 2.2 - gap.width[net] / 2
    gap.reach[net].append(x)
    port(net, x, gap.y[net], "m2", gap.width[net] / 2)

# helper resistors and the ctl resistor right of the ring
x_help = ring_right + 2.0
x_trunk = x_help + 3.5
help_e = rppd(*R_HELP_E)
trans = db.DTrans(x_help, g3.y["rep"] - R_HELP_E[1] - 0.28)
place(help_e, trans)
gnd_end, rep_end = sorted(pins(help_e, trans), key=lambda b: b.bottom)
box("m1", x_help, 0.5, x_help + 1.0, gnd_end.top)
cuts("m1", rep_end.left, rep_end.bottom, rep_end.right, rep_end.top)
g3.reach["rep"].append(x_help + 0.5)
label("rep", x_help + 0.5, rep_end.center().y)

help_c = rppd(*R_HELP_C)
trans = db.DTrans(x_help, g3.y["chelp"] + 0.28)
place(help_c, trans)
chelp_end, vcc_end = sorted(pins(help_c, trans), key=lambda b: b.bottom)
cuts("m1", chelp_end.left, chelp_end.bottom, chelp_end.right, chelp_end.top)
g3.reach["chelp"].append(x_help + 0.5)
stub(x_help + 0.5, vcc_end.center().y, g5, "vcc")

ctl_res = rppd(*R_CTL)
trans = db.DTrans(x_trunk - 0.5, g0.y["sink_base"] + 0.28)
place(ctl_res, trans)
base_end, ctl_end = sorted(pins(ctl_res, trans), key=lambda b: b.bottom)
cuts("m1", base_end.left, base_end.bottom, base_end.right, base_end.top)
g0.reach["sink_base"].append(base_end.center().x)
label("ctl", ctl_end.center().x, ctl_end.center().y)

# e2 hold above the ctl resistor, its halves side by side and joined at the top
# A straight 19.2 um device finds no room beside the ring. Folded, both its ends reach the e2 gap.
hold = rppd(*R_HOLD)
far_ends = []
for k, net in enumerate(("e2", "erep")):
    x = x_trunk - 0.5 + 2.0 * k
    trans = db.DTrans(x, g2.y[net] + 0.28)
    place(hold, trans)
    bus_end, far_end = sorted(pins(hold, trans), key=lambda b: b.bottom)
    cuts("m1", bus_end.left, bus_end.bottom, bus_end.right, bus_end.top)
    g2.reach[net].append(x + 0.5)
    far_ends.append(far_end)
low, high = far_ends
box("m1", low.left, low.bottom, low.right, high.top)
box("m1", low.left, high.bottom, high.right, high.top)

# MIM capacitors, bottom plates (Metal5) on gnd
x_cap = x_trunk + 3.0
y_sink_cap = 2.6
y_cas_cap = y_sink_cap + C_SINK + 2.2
place(layout.create_cell("cmim", "SG13_dev", {"w": f"{C_SINK}u", "l": f"{C_SINK}u"}),
      db.DTrans(x_cap + 0.6, y_sink_cap + 0.6))
place(layout.create_cell("cmim", "SG13_dev", {"w": f"{C_CAS}u", "l": f"{C_CAS}u"}),
      db.DTrans(x_cap + 0.6, y_cas_cap + 0.6))
box("m5", x_cap + C_CAS, y_sink_cap + C_SINK, x_cap + C_CAS + 1.2, y_cas_cap + 1.2)
box("m5", x_cap, -0.2, x_cap + 2.4, y_sink_cap)
via(x_cap, -0.2, x_cap + 2.4, 1.0, "m1", "m5")
box("m1", ring_right, -0.2, x_cap + 2.4, 1.0)


def top_plate(gap, net, y_island):
    """TopMetal1 island left of a MIM, tied to its top plate and down to a bus."""
    x = x_cap - 2.0
    via(x - 1.1, y_island - 1.1, x + 1.1, y_island + 1.1, "m3", "tm1")
    box("tm1", x - 1.1, y_island - 1.1, x_cap + 3.0, y_island + 1.1)
    via(x - 0.5, gap.y[net] - 0.4, x + 0.5, gap.y[net] + 0.4, "m2", "m3")
    box("m3", x - 0.5, gap.y[net], x + 0.5, y_island)
    gap.reach[net].append(x)


top_plate(g0, "sink_base", g0.y["sink_base"] + 2.0)
top_plate(g3, "cas", y_cas_cap + 6.0)
port("cas", x_cap - 4.0, g3.y["cas"], "m2")

# level shift capacitor above C_CAS, top plate on c2 and bottom plate on follower_base
# Both nets leave the ring on their g4 buses and rise between the vcc trunk and the capacitors. c2 goes
# up on Metal3, since on Metal2 it would cross follower_base's bus. Its tab stays narrow on Metal3 and
# Metal4 beside the trunk and widens on Metal5 for the TopVia1 cuts.
y_shift_cap = y_cas_cap + C_CAS + 2.2
place(layout.create_cell("cmim", "SG13_dev", {"w": f"{C_SHIFT}u", "l": f"{C_SHIFT}u"}),
      db.DTrans(x_cap + 0.6, y_shift_cap + 0.6))
plate_right = x_cap + C_SHIFT + 1.2

x_c2 = x_trunk + STRAP / 2 + 0.7
low, high = g4.span("c2")
via(x_c2 - 0.4, low, x_c2 + 0.4, high, "m2", "m3")
g4.reach["c2"].append(x_c2)
y_tab = y_shift_cap + 6.0
box("m3", x_c2 - 0.4, low, x_c2 + 0.4, y_tab)
via(x_c2 - 0.4, y_tab, x_c2 + 0.4, y_tab + 2.2, "m3", "m5")
box("m5", x_c2 - 1.8, y_tab, x_c2 + 0.4, y_tab + 2.2)
cuts("m5", x_c2 - 1.8, y_tab, x_c2 + 0.4, y_tab + 2.2)
box("tm1", x_c2 - 1.8, y_tab, x_cap + 3.0, y_tab + 2.2)

x_base = x_c2 + 1.2
low, high = g4.span("follower_base")
g4.reach["follower_base"].append(x_base)
box("m2", x_base - 0.4, low, x_base + 0.4, y_shift_cap + 2.0)
via(x_base - 0.4, y_shift_cap + 0.6, x_base + 0.4, y_shift_cap + 2.0, "m2", "m5")

# shift sink right of the capacitors: MOS over its source resistor, R_shift above
w, l, ng = SHIFT_MOS
mos = layout.create_cell("nmosHV", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
x_mos, y_mos = plate_right + 1.7, y_shift_cap + 1.0
shift = db.DVector(x_mos, y_mos)
strips = sorted((s.dbbox().moved(shift) for s in mos.shapes(layout.layer(8, 0)).each()), key=lambda b: b.left)
gates = sorted((s.dbbox().moved(shift) for s in mos.shapes(layout.layer(5, 0)).each()), key=lambda b: b.left)
place(mos, db.DTrans(x_mos, y_mos))
finger_top = y_mos + w / ng
middle = y_mos + w / ng / 2
for gate in gates:
    box("poly", gate.left, gate.top - 0.05, gate.right, finger_top + 1.0)
    box("cont", gate.center().x - 0.08, finger_top + 0.72, gate.center().x + 0.08, finger_top + 0.88)
box("poly", gates[0].left, finger_top + 0.6, gates[-1].right, finger_top + 1.0)
box("tgo", x_mos - 0.27, y_mos - 0.52, x_mos + 6.09, finger_top + 1.5)
x_level = strips[-1].right + 1.5
box("m1", gates[0].left, finger_top + 0.55, x_level, finger_top + 1.05)
port("level", x_level, finger_top + 0.8, "m2")

# sources joined below the fingers, drains into the bottom plate on Metal2
for k, strip in enumerate(strips):
    cx = strip.center().x
    if k % 2 == 0:
        box("m1", strip.left, y_mos - 0.95, strip.right, strip.bottom)
    else:
        box("m1", cx - 0.15, middle - 0.35, cx + 0.15, middle + 0.35)
        for y in (middle - 0.205, middle + 0.205):
            box("v1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
box("m1", strips[0].left, y_mos - 0.95, strips[-1].right, y_mos - 0.45)
label("shift_source", strips[2].center().x, y_mos - 0.7)
box("m2", plate_right + 0.3, middle - 0.6, strips[-2].right + 0.1, middle + 0.6)
via(plate_right + 0.3, middle - 0.6, plate_right + 1.1, middle + 0.6, "m2", "m5")
box("m5", plate_right - 0.6, middle - 0.6, plate_right + 1.1, middle + 0.6)

source_res = rppd(*R_SHIFT_SOURCE)
x_source = (strips[0].left + strips[-1].right - R_SHIFT_SOURCE[0]) / 2
y_source = y_mos - 2.43 - R_SHIFT_SOURCE[1]
trans = db.DTrans(x_source, y_source)
place(source_res, trans)
gnd_end, source_end = sorted(pins(source_res, trans), key=lambda b: b.bottom)
box("m1", source_end.left, source_end.bottom, source_end.right, y_mos - 0.45)

# substrate tie under the sink, on gnd through C_CAS's bottom plate
y_ptap = y_source - 2.2
ptap_shift = layout.create_cell("ptap1", "SG13_dev", {"w": f"{strips[-1].right - strips[0].left:.2f}u", "l": "0.78u"})
place(ptap_shift, db.DTrans(strips[0].left, y_ptap))
x_gnd = x_cap + C_CAS + 1.2
box("m1", x_gnd + 0.3, y_ptap - 0.2, strips[-1].right, y_ptap + 0.98)
box("m1", gnd_end.left, y_ptap + 0.98, gnd_end.right, gnd_end.top)
via(x_gnd + 0.3, y_ptap - 0.2, x_gnd + 1.9, y_ptap + 1.2, "m1", "m5")
box("m5", x_gnd - 0.3, y_ptap - 0.2, x_gnd + 1.9, y_ptap + 1.2)

# R_shift from the bottom plate up to a c2 tab on TopMetal1
shift_res = rppd(*R_SHIFT)
trans = db.DTrans(plate_right + 0.6, finger_top + 2.8)
place(shift_res, trans)
base_end, c2_end = sorted(pins(shift_res, trans), key=lambda b: b.bottom)
via(plate_right + 0.3, finger_top + 1.6, base_end.right, base_end.top, "m1", "m5")
box("m5", plate_right - 0.6, finger_top + 1.6, base_end.right, base_end.top)
via(plate_right + 0.4, c2_end.bottom, plate_right + 2.6, c2_end.bottom + 2.2, "m1", "tm1")
box("tm1", plate_right - 2.0, c2_end.bottom, plate_right + 2.6, c2_end.bottom + 2.2)

# PMOS mirror: gates on a poly bar, drains on Metal2, sources up to the vcc rail
y_low_tie = height + 0.78 + 3.0
y_pmos = y_low_tie + 2.55
x_pmos = column(1) + 3.5
source_bar = y_pmos + max(w / ng for _, w, ng in PMOS) + 0.5
mirror = {}
for name, w, ng in PMOS:
    cell = layout.create_cell("pmosHV", "SG13_dev", {"w": f"{w}u", "l": f"{PMOS_L}u", "ng": ng})
    shift = db.DVector(x_pmos, y_pmos)
    strips = sorted((s.dbbox().moved(shift) for s in cell.shapes(layout.layer(8, 0)).each()), key=lambda b: b.left)
    gates = sorted((s.dbbox().moved(shift) for s in cell.shapes(layout.layer(5, 0)).each()), key=lambda b: b.left)
    right = place(cell, db.DTrans(x_pmos, y_pmos)).right
    for gate in gates:
        box("poly", gate.left, y_pmos - 1.0, gate.right, gate.bottom + 0.05)
        box("cont", gate.center().x - 0.08, y_pmos - 0.88, gate.center().x + 0.08, y_pmos - 0.72)
    box("poly", gates[0].left, y_pmos - 1.0, gates[-1].right, y_pmos - 0.6)

    # A source strip carries two fingers, 0.4 mA, more than the 0.36 mA that a 0.16 um Metal1 line may,
    # so sources are widened to 0.44 um. Drains are too narrow for a Via1 and get a Metal1 pad in the
    # middle of the finger with two cuts, since one Via1 is rated for exactly 0.4 mA.
    middle = y_pmos + w / ng / 2
    for k, strip in enumerate(strips):
        cx = strip.center().x
        if k % 2 == 0:
            box("m1", cx - 0.22, strip.bottom, cx + 0.22, source_bar)
        else:
            box("m1", cx - 0.15, middle - 0.35, cx + 0.15, middle + 0.35)
            for y in (middle - 0.205, middle + 0.205):
                box("v1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
    drains = strips[1::2]
    box("m2", drains[0].left - 0.1, middle - 0.6, drains[-1].right + 0.1, middle + 0.6)
    if name == "diode":
        box("m1", strips[0].left - 0.9, y_pmos - 1.05, strips[0].left - 0.5, middle + 0.25)
        box("m2", strips[0].left - 0.9, middle - 0.25, strips[1].right, middle + 0.25)
        cuts("m1", strips[0].left - 0.9, middle - 0.25, strips[0].left - 0.5, middle + 0.25)
    mirror[name] = (strips[0].left, strips[-1].right, middle)
    x_pmos = right + 0.9
mirror_left, mirror_right = mirror["diode"][0], mirror["feed"][1]
box("m1", mirror_left - 0.9, y_pmos - 1.05, gates[-1].center().x + 0.2, y_pmos - 0.55)
via(mirror_left, source_bar, max(mirror_right, x_trunk + STRAP / 2), source_bar + RAIL, "m1", "m3")
label("pref", mirror_left + 1.0, y_pmos - 0.8)
label("vcc", x_trunk, source_bar + RAIL / 2)

# well ties above and below the mirror, one NWell and thick oxide over all
# A tie above alone leaves the fingers' lower ends more than 20 um from it (LU.a), so a second row
# runs under the gate bar and reaches vcc through a Metal1 column right of the feed's last source.
y_tie = source_bar + RAIL + 0.7
tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{mirror_right - mirror_left:.2f}u", "l": "1u"})
place(tie, db.DTrans(mirror_left, y_tie))
for x in (mirror_left, mirror_right - 0.8):
    box("m1", x, source_bar, x + 0.8, y_tie + 0.9)
low_tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{mirror_right - mirror_left + 0.75:.2f}u", "l": "1u"})
place(low_tie, db.DTrans(mirror_left, y_low_tie))
box("m1", mirror_right - 0.05, y_low_tie + 0.03, mirror_right + 0.75, source_bar)
for layer in ("nwell", "tgo"):
    box(layer, mirror_left - 0.62, y_low_tie - 0.62, mirror_right + 1.4, y_tie + 1.62)

# bleed and feed drains down to e2 and crep on Metal4
for name, gap, net in (("bleed", g2, "e2"), ("feed", g4, "crep")):
    left, right, middle = mirror[name]
    x = (round((left + right) / 2 / PITCH - 0.5) + 0.5) * PITCH  # between units, clear of their drops
    assert left + 2.0 < x < right - 2.0, (name, x)
    via(x - 1.5, middle - 0.5, x + 1.5, middle + 0.5, "m2", "m4")
    box("m4", x - 1.0, gap.y[net], x + 1.0, middle)
    via(x - 1.0, gap.y[net] - 0.4, x + 1.0, gap.y[net] + 0.4, "m2", "m4")
    gap.reach[net].append(x)

# follower collector resistor above the ring, fed from the vcc trunk
# Its collector end drops on Metal4 across the vcc bus to the collector bus.
collector_res = rppd(*R_COLLECTOR)
trans = db.DTrans(x_trunk - STRAP / 2 - 1.2 - R_COLLECTOR[0], height + 3.2)
place(collector_res, trans)
collector_end, vcc_head = sorted(pins(collector_res, trans), key=lambda b: b.bottom)
head = COLLECTOR_STRAP / 2
box("m1", collector_end.left, collector_end.bottom - head, collector_end.right, collector_end.top)
via(collector_end.left, collector_end.bottom - head, collector_end.right, collector_end.bottom, "m1", "m4")
box("m1", vcc_head.left, vcc_head.bottom, vcc_head.right, vcc_head.top + head)
via(vcc_head.left, vcc_head.top, vcc_head.right, vcc_head.top + head, "m1", "m4")
for layer in ("m3", "m4"):
    box(layer, vcc_head.right, vcc_head.top, x_trunk, vcc_head.top + head)
x_drop = column(FOLLOWERS) - 1.0
low, high = g5.span("follower_collector")
box("m4", x_drop - COLLECTOR_STRAP / 2, low, x_drop + COLLECTOR_STRAP / 2, collector_end.bottom - head)
via(x_drop - COLLECTOR_STRAP / 2, low, x_drop + COLLECTOR_STRAP / 2, high, "m3", "m4")
g5.reach["follower_collector"].append(x_drop)

# vcc trunk from the rail down to the follower row, Metal3 and Metal4
g5.reach["vcc"].append(x_trunk)
via(x_trunk - STRAP / 2, g5.span("vcc")[0], x_trunk + STRAP / 2, source_bar + RAIL, "m3", "m4")

# follower, collector and vcc buses doubled on Metal3
for net in ("follower", "follower_collector", "vcc"):
    low, high = g5.span(net)
    via(min(g5.reach[net]) - 0.6, low, max(g5.reach[net]) + 0.6, high, "m2", "m3")

for gap in (g0, g1, g2, g3, g4, g5, g6):
    gap.draw()
top.transform(db.DTrans(-top.dbbox().left, -top.dbbox().bottom))


def render(path):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS)
    view.load_layer_props(PDK + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 900, 640)
    print(f"wrote {path}")


if __name__ == "__main__":
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    size = top.dbbox()
    print(f"wrote {GDS}: {size.width():.1f} x {size.height():.1f} um")
    if "--png" in sys.argv:
        render(PNG)
