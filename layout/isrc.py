import math
import sys
from pathlib import Path

import gdstk

from core import Device, Drawing, read_pcells, snap, write

# device sizes, as in ip/isrc.sp (um)
MIRROR_UNIT = {"w": 18.0, "l": 1.5, "ng": 4}
CASCODE_UNIT = {"w": 20.0, "l": 0.5, "ng": 5}
BYPASS = {"w": 40.0, "l": 0.13, "ng": 10}
BYPASS_DUMMY = {"w": 20.0, "l": 0.13, "ng": 5}
SMALL = {"xdelayp": ("pmos", 1.0, 0.13), "xdelayn": ("nmos", 1.0, 0.13),
         "xsharp1p": ("pmos", 1.0, 0.13), "xsharp1n": ("nmos", 0.5, 0.13),
         "xsharp2p": ("pmos", 0.15, 12.0), "xsharp2n": ("nmos", 1.0, 0.13),
         "xsharp3p": ("pmos", 1.0, 0.13), "xsharp3n": ("nmos", 0.5, 0.13),
         "xpass": ("nmos", 1.0, 0.13), "xcutoff": ("pmos", 1.0, 0.13),
         "xclamp": ("nmos", 2.0, 0.13),
         "xinvp": ("pmos", 1.0, 0.13), "xinvn": ("nmos", 0.5, 0.13),
         "xinv2p": ("pmos", 1.0, 0.13), "xinv2n": ("nmos", 0.5, 0.13)}
DEGEN = {"w": 2.0, "l": 40.0}
SHIFT = {"w": 1.0, "l": 77.0}
FILTER = {"w": 0.5, "l": 203.0}
DELAY_R = {"w": 0.5, "l": 338.0}
FILTER_CAP = {"w": 75.0, "l": 75.0}
DELAY_CAP = {"w": 36.5, "l": 36.5}
UNITS = 20

# the delay resistor as two equal straight segments in series
DELAY_SEGMENT = {"w": DELAY_R["w"], "l": DELAY_R["l"] / 2}

# floorplan (um): everything sits under the filter's 2 x 2 MIM array and the delay MIM beside it.
# The bands from the bottom are the logic with the bypass, the resistor lanes, the degeneration
# array, the mirror row and the cascode row.
WIDTH = 206.0
AREA_BUDGET = 35000.0
CAP_PITCH = 79.0
CAP_X = 1.0
CAP_Y = 1.0
DELAY_CAP_X = 166.0
DELAY_CAP_Y = 1.0
SHEET_TOP = CAP_Y + CAP_PITCH + FILTER_CAP["l"] + 0.6
# the vgate drop between the two lower MIMs, on the centre line of the TopMetal1 bar that joins them
DROP = (CAP_X + FILTER_CAP["w"] + (CAP_PITCH - FILTER_CAP["w"]) / 2, CAP_Y + FILTER_CAP["l"] / 2)
DELAY_DROP_X = 160.0

# logic band: VSS rail, nMOS row, signal tracks, pMOS row, VDD rail
VSS_Y = 1.0
NMOS_Y = 2.6
TRACK_Y0 = 5.2
TRACK_PITCH = 0.6
TRACKS = ["EN", "enb", "eni", "vcasc", "delay", "delayr", "delayb", "hold", "holdb", "VRING"]
TRACK = {net: TRACK_Y0 + TRACK_PITCH * index for index, net in enumerate(TRACKS)}
PMOS_Y = 11.6
VDD_Y = 13.4
IREF_Y = 2.2

# columns: x, pMOS and nMOS, input net, each one's (source, drain) nets
COLUMNS = [(4.0, "xinvp", "xinvn", "EN", ("VDD", "enb"), ("VSS", "enb")),
           (6.4, "xinv2p", "xinv2n", "enb", ("VDD", "eni"), ("VSS", "eni")),
           (8.8, "xdelayp", "xdelayn", "enb", ("VDD", "delayr"), ("VSS", "delay")),
           (11.2, "xsharp1p", "xsharp1n", "delay", ("VDD", "delayb"), ("VSS", "delayb")),
           (20.0, "xsharp2p", "xsharp2n", "delayb", ("VDD", "hold"), ("VSS", "hold")),
           (28.6, "xsharp3p", "xsharp3n", "hold", ("VDD", "holdb"), ("VSS", "holdb")),
           (31.0, "xcutoff", "xpass", "eni", ("VDD", "vcasc"), ("IREF", "vcasc")),
           (33.4, None, "xclamp", "enb", None, ("VSS", "VRING"))]
SHARP2P_SHIFT = 6.0

# bypass and its dummy, in an n-well of their own on vdiode
BYPASS_X = 51.0
DUMMY_X = 57.2
BYPASS_Y = 13.0

# resistor lanes: (name, cell, x of its left end, y of its upper edge)
LANES = [("xfilter", "xfilter", 1.0, 24.0),
         ("xdelayr_a", "delay_segment", 13.0, 26.5),
         ("xdelayr_b", "delay_segment", 15.0, 29.0),
         ("xshift", "xshift", 45.0, 31.5)]

# degeneration array, the diode's unit in the middle
DEGEN_PITCH = 3.0
DEGEN_Y = 34.0
ROW_CENTRE = WIDTH / 2
DSRC_VIA_Y = 76.0
VDIODE_Y = 78.2
VDIODE_TOP_Y = 93.5
IREF_ROW_Y = 94.5

# mirror and cascode rows, each with the diode's unit in the middle and a dummy at each end
ROW_UNITS = UNITS + 3
MIRROR_PITCH = 8.4
MIRROR_Y = 80.0
CASCODE_PITCH = 5.3
CASCODE_Y = 87.6
ROW_TIE_Y = 85.6
MIRROR_ACTIV = 7.82

# long vertical wires on Metal4 (x)
RISER = {"vgate_filter": 0.72, "delayr": 12.72, "delay": 14.72, "VRING": 36.5, "vcasc": 40.0,
         "IREF": 44.72, "vgate": DROP[0], "msrc_left": 88.0, "msrc_right": 118.0,
         "vdiode_rows": ROW_CENTRE + 2.0, "vdiode": 122.28, "vdiode_filter": 204.28}
VRING_WIDTH = 2.0
WIRE = 0.4

TIE_LENGTH = {"logic_vss_tie": 33.0, "logic_vdd_tie": 28.5, "bypass_tie": 8.6}

# what layout/pcells.py writes for this script: name -> (kit PCell, parameters, lengths in um)
PCELLS = {
    "mirror_unit": ("pmos", MIRROR_UNIT),
    "cascode_unit": ("pmos", CASCODE_UNIT),
    "xbypass": ("pmos", BYPASS),
    "xdummy": ("pmos", BYPASS_DUMMY),
    **{name: (kind, {"w": w, "l": l, "ng": 1}) for name, (kind, w, l) in SMALL.items()},
    "degen": ("rppd", DEGEN),
    "xshift": ("rppd", SHIFT),
    "xfilter": ("rhigh", FILTER),
    "delay_segment": ("rhigh", DELAY_SEGMENT),
    "filter_cap": ("cmim", FILTER_CAP),
    "xdelayc": ("cmim", DELAY_CAP),
    "logic_vss_tie": ("ptap1", {"w": TIE_LENGTH["logic_vss_tie"], "l": 0.78}),
    "logic_vdd_tie": ("ntap1", {"w": TIE_LENGTH["logic_vdd_tie"], "l": 1.0}),
    "bypass_tie": ("ntap1", {"w": TIE_LENGTH["bypass_tie"], "l": 1.0}),
    "row_tie": ("ntap1", {"w": (ROW_UNITS - 1) * MIRROR_PITCH + MIRROR_ACTIV, "l": 1.0}),
    "via_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
}

LABEL = {"metal1": (8, 25), "metal2": (10, 25), "metal4": (50, 25), "metal5": (67, 25)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3",
        ("metal4", "metal5"): "via4"}


class Layout(Drawing):
    # boxes on Metal2 to Metal4 carry their net, so that two nets that touch are caught here

    def __init__(self, cell, cells):
        super().__init__(cell, cells)
        self.nets = []

    def net_box(self, layer, net, x0, y0, x1, y1):
        self.box(layer, x0, y0, x1, y1)
        if layer in ("metal2", "metal3", "metal4"):
            self.nets.append((layer, net, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def line(self, layer, net, points, width=WIRE):
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.net_box(layer, net, min(x0, x1) - half, min(y0, y1) - half,
                         max(x0, x1) + half, max(y0, y1) + half)

    def via(self, net, x, y, bottom, top, pad=WIRE):
        # single cuts from bottom to top metal, each landing on a pad
        first, last = METALS.index(bottom), METALS.index(top)
        for layer in METALS[first:last + 1]:
            width = 0.26 if layer == "metal1" else pad
            height = 0.36 if layer == "metal1" else pad
            self.net_box(layer, net, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        for lower, upper in zip(METALS[first:last], METALS[first + 1:last + 1]):
            self.cut(VIAS[lower, upper], x, y)

    def implant(self, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=14, datatype=0))

    def label(self, layer, text, x, y):
        layer, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))

    def check_nets(self, space=0.21):
        clashes = []
        for index, (layer, net, x0, y0, x1, y1) in enumerate(self.nets):
            for other, other_net, u0, v0, u1, v1 in self.nets[index + 1:]:
                if other == layer and other_net != net and u0 < x1 + space and x0 < u1 + space \
                        and v0 < y1 + space and y0 < v1 + space:
                    clashes.append(f"{layer} {net} ({x0:.2f}, {y0:.2f}) and {other_net} ({u0:.2f}, {v0:.2f})")
        if clashes:
            raise SystemExit("error: nets too close in layout/isrc.py:\n  " + "\n  ".join(clashes))


def draw_caps(d):
    # filter array, top plates joined on TopMetal1 through the centres
    centres = []
    for row in range(2):
        for col in range(2):
            x, y = CAP_X + col * CAP_PITCH, CAP_Y + row * CAP_PITCH
            d.place("filter_cap", x, y)
            centres.append((x + FILTER_CAP["w"] / 2, y + FILTER_CAP["l"] / 2))
    (x0, y0), (x1, _), (_, y1) = centres[0], centres[1], centres[2]
    for points in ([(x0, y0), (x1, y0)], [(x0, y0), (x0, y1)], [(x1, y0), (x1, y1)]):
        d.wire("topmetal1", points, width=2.0)

    # VDD sheet on Metal5 over the array, with a hole for the vgate drop; it stays over the MIMs,
    # because Metal5 wider than 30 um elsewhere would need slits
    sheet = [gdstk.rectangle((CAP_X - 0.6, CAP_Y - 0.6), (CAP_X + CAP_PITCH + FILTER_CAP["w"] + 0.6, SHEET_TOP))]
    hole = gdstk.rectangle((DROP[0] - 1.4, DROP[1] - 1.4), (DROP[0] + 1.4, DROP[1] + 1.4))
    for polygon in gdstk.boolean(sheet, hole, "not", layer=67, datatype=0):
        d.cell.add(polygon)

    # vgate drop: TopVia1 on the 2 um bar (0.79 um of TopMetal1 each side, TV1.d asks 0.42), a Metal5
    # island, then down to Metal4
    d.box("metal5", DROP[0] - 0.5, DROP[1] - 0.5, DROP[0] + 0.5, DROP[1] + 0.5)
    d.cut("topvia1", *DROP)
    d.via("vgate", *DROP, "metal4", "metal5")

    # delay capacitor, its plate on VSS, its top plate out on a TopMetal1 tab to an island
    d.place("xdelayc", DELAY_CAP_X, DELAY_CAP_Y)
    y = TRACK["delay"]
    d.box("topmetal1", DELAY_DROP_X - 1.1, y - 1.0, DELAY_CAP_X + 1.0, y + 1.0)
    d.box("metal5", DELAY_DROP_X - 0.5, y - 0.5, DELAY_DROP_X + 0.5, y + 0.5)
    d.cut("topvia1", DELAY_DROP_X, y)
    d.via("delay", DELAY_DROP_X, y, "metal2", "metal5")
    d.place("via_m1_m5", DELAY_CAP_X + DELAY_CAP["w"] / 2, VSS_Y + 0.39)


def gate_tap(d, net, x, y):
    # poly branch left of a gate line, contacted under a via to the net's track
    contact_y = y - 0.45
    d.box("poly", x - 0.4, contact_y - 0.15, x + 0.47, contact_y + 0.15)
    d.cut("cont", x - 0.25, contact_y)
    d.box("metal1", x - 0.38, contact_y - 0.13, x - 0.12, y + 0.15)
    d.cut("via1", x - 0.25, y)
    d.net_box("metal2", net, x - 0.4, y - 0.14, x - 0.1, y + 0.14)
    return x - 0.25


def drain_tap(d, net, x, y0, y1, y):
    # a drain line from y0 to y1 with a via to the net's track at y
    d.box("metal1", x - 0.08, min(y0, y1), x + 0.08, max(y0, y1))
    d.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    d.cut("via1", x, y)
    return x


def draw_logic(d, devices):
    # rails: VSS on the substrate tie along the bottom, VDD on the n-tap over the pMOS row
    d.place("logic_vss_tie", 3.0, VSS_Y)
    d.box("metal1", 0.5, VSS_Y + 0.03, WIDTH - 0.5, VSS_Y + 0.75)
    d.place("logic_vdd_tie", 3.5, VDD_Y)
    vdd = (VDD_Y + 0.03, VDD_Y + 0.97)
    d.box("metal1", 3.5, vdd[0], 3.5 + TIE_LENGTH["logic_vdd_tie"], vdd[1])
    d.box("nwell", 3.2, PMOS_Y - 0.31, 32.2, VDD_Y + 1.24)
    for x in (5.0, 30.0):
        d.place("via_m1_m5", x, VDD_Y + 0.5)

    # columns: nMOS on the VSS rail, pMOS under the VDD rail, the gates joined across the tracks
    pins = {net: [] for net in TRACKS}
    for x, pmos, nmos, net, pnets, nnets in COLUMNS:
        n = devices[nmos]
        d.place(nmos, x, NMOS_Y)
        ntop = NMOS_Y + n.height
        nsource, ndrain = (x + s for s in n.strips)
        if nnets[0] == "VSS":
            d.box("metal1", nsource - 0.08, VSS_Y + 0.5, nsource + 0.08, NMOS_Y + 0.1)
        else:
            d.box("metal1", nsource - 0.08, IREF_Y - 0.1, nsource + 0.08, NMOS_Y + 0.1)
            d.box("metal1", nsource - 0.105, IREF_Y - 0.145, nsource + 0.105, IREF_Y + 0.145)
            d.cut("via1", nsource, IREF_Y)
            d.line("metal2", "IREF", [(nsource, IREF_Y), (RISER["IREF"], IREF_Y)])
            d.via("IREF", RISER["IREF"], IREF_Y, "metal2", "metal4")
        gate_x = x + n.fingers[0][0]
        top = PMOS_Y
        if pmos == "xsharp2p":
            p = devices[pmos]
            px = x - SHARP2P_SHIFT
            d.place(pmos, px, PMOS_Y)
            # its contacts sit at the two ends of the long channel
            psource, pdrain = px + p.x0 + 0.15, px + p.x1 - 0.15
            d.box("metal1", psource - 0.08, PMOS_Y + p.height - 0.1, psource + 0.08, vdd[0] + 0.1)
            pins[pnets[1]].append(drain_tap(d, pnets[1], pdrain, PMOS_Y + 0.1, TRACK[pnets[1]], TRACK[pnets[1]]))
            pins[nnets[1]].append(drain_tap(d, nnets[1], ndrain, ntop - 0.1, TRACK[nnets[1]], TRACK[nnets[1]]))
            top = PMOS_Y + 0.05
        elif pmos:
            p = devices[pmos]
            d.place(pmos, x, PMOS_Y)
            psource, pdrain = (x + s for s in p.strips)
            d.box("metal1", psource - 0.08, PMOS_Y + p.height - 0.1, psource + 0.08, vdd[0] + 0.1)
            if pnets[1] == nnets[1]:
                pins[pnets[1]].append(drain_tap(d, pnets[1], pdrain, ntop - 0.1, PMOS_Y + 0.1, TRACK[pnets[1]]))
            else:
                pins[pnets[1]].append(drain_tap(d, pnets[1], pdrain, PMOS_Y + 0.1, TRACK[pnets[1]], TRACK[pnets[1]]))
                pins[nnets[1]].append(drain_tap(d, nnets[1], ndrain, ntop - 0.1, TRACK[nnets[1]], TRACK[nnets[1]]))
            top = PMOS_Y - 0.1
        else:
            pins[nnets[1]].append(drain_tap(d, nnets[1], ndrain, ntop - 0.1, TRACK[nnets[1]], TRACK[nnets[1]]))
            top = TRACK[net] - 0.3
        d.box("poly", gate_x, ntop, gate_x + 0.13, top + 0.1)
        pins[net].append(gate_tap(d, net, gate_x, TRACK[net]))
    return pins


def gate_bar(d, device, x, y0, y1):
    # poly bar joining every finger beyond the channel ends, contacted once per finger
    first, last = x + device.fingers[0][0] - 0.15, x + device.fingers[-1][1] + 0.15
    d.box("poly", first, y0, last, y1)
    middle = (y0 + y1) / 2
    xs = [x + (a + b) / 2 for a, b in device.fingers]
    for cx in xs:
        d.cut("cont", cx, middle)
    d.box("metal1", xs[0] - 0.13, middle - 0.15, xs[-1] + 0.13, middle + 0.15)
    return xs, middle


def strip_bar(d, net, strips, y, reach=()):
    # Metal2 bar across the strips at y, with a via on each
    for x in strips:
        d.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        d.cut("via1", x, y)
    xs = list(strips) + list(reach)
    d.net_box("metal2", net, min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)


def draw_bypass(d, devices, pins):
    bypass, dummy = devices["xbypass"], devices["xdummy"]
    d.place("xbypass", BYPASS_X, BYPASS_Y)
    d.place("xdummy", DUMMY_X, BYPASS_Y)
    tie_y = BYPASS_Y + bypass.height + 0.8
    d.place("bypass_tie", BYPASS_X, tie_y)
    d.box("nwell", BYPASS_X - 0.31, BYPASS_Y - 0.31, DUMMY_X + dummy.width + 0.31, tie_y + 1.24)

    # sources and the dummy on vgate, drains and the well on vdiode
    strips = [BYPASS_X + x for x in bypass.strips]
    dummy_strips = [DUMMY_X + x for x in dummy.strips]
    vgate_y, vdiode_y = BYPASS_Y + 1.0, BYPASS_Y + 3.0
    stack_x = dummy_strips[-1] + 0.6
    strip_bar(d, "vgate", strips[0::2] + dummy_strips, vgate_y, reach=[stack_x])
    d.via("vgate", stack_x, vgate_y, "metal2", "metal3")
    d.line("metal3", "vgate", [(stack_x, vgate_y), (RISER["vgate"], vgate_y)])
    d.via("vgate", RISER["vgate"], vgate_y, "metal3", "metal4")
    stack_x = strips[0] - 0.6
    strip_bar(d, "vdiode", strips[1::2], vdiode_y, reach=[stack_x])
    d.via("vdiode", stack_x, vdiode_y, "metal2", "metal3")
    d.line("metal3", "vdiode", [(stack_x, vdiode_y), (RISER["vdiode"], vdiode_y)])
    d.via("vdiode", RISER["vdiode"], vdiode_y, "metal3", "metal4")
    well_x = strips[1] - 0.05
    d.box("metal1", well_x - 0.105, tie_y + 0.5 - 0.145, well_x + 0.105, tie_y + 0.5 + 0.145)
    d.cut("via1", well_x, tie_y + 0.5)
    d.line("metal2", "vdiode", [(well_x, tie_y + 0.5), (well_x, vdiode_y)])

    # gate bars under both devices
    bar = (BYPASS_Y - 0.7, BYPASS_Y - 0.18)
    bypass_gates, bar_y = gate_bar(d, bypass, BYPASS_X, *bar)
    dummy_gates, _ = gate_bar(d, dummy, DUMMY_X, *bar)

    # bypass gate, on hold: its own wire down to that net's track
    bypass_gate = "hold"
    gate_x = bypass_gates[len(bypass_gates) // 2]
    d.box("metal1", gate_x - 0.105, TRACK[bypass_gate] - 0.145, gate_x + 0.105, bar_y)
    d.cut("via1", gate_x, TRACK[bypass_gate])
    pins[bypass_gate].append(gate_x)

    # dummy gate, on holdb
    gate_x = dummy_gates[len(dummy_gates) // 2]
    d.box("metal1", gate_x - 0.105, TRACK["holdb"] - 0.145, gate_x + 0.105, bar_y)
    d.cut("via1", gate_x, TRACK["holdb"])
    pins["holdb"].append(gate_x)


def draw_lanes(d):
    # straight resistors laid along x, each head stacked up to its riser on Metal4
    heads = {}
    for name, cell, x, y in LANES:
        size = {"xfilter": FILTER, "delay_segment": DELAY_SEGMENT, "xshift": SHIFT}[cell]
        d.place(cell, x, y, rotation=-math.pi / 2)
        heads[name] = ((x - 0.28, y - size["w"] / 2), (x + size["l"] + 0.28, y - size["w"] / 2))
    ends = {"vgate_filter": heads["xfilter"][0], "vdiode_filter": heads["xfilter"][1],
            "delayr": heads["xdelayr_a"][0], "delay": heads["xdelayr_b"][0],
            "IREF": heads["xshift"][0], "vdiode": heads["xshift"][1]}
    for riser, (x, y) in ends.items():
        d.via(riser.split("_")[0], x, y, "metal1", "metal4")

    # the delay segments in series at their right ends
    (ax, ay), (bx, by) = heads["xdelayr_a"][1], heads["xdelayr_b"][1]
    middle = (ay + by) / 2
    d.wire("metal1", [(ax, ay), (ax, middle), (bx, middle), (bx, by)], width=0.26)
    return ends


def degen_x(k):
    return ROW_CENTRE - (UNITS // 2) * DEGEN_PITCH - DEGEN["w"] / 2 + k * DEGEN_PITCH


def draw_degeneration(d):
    # VDD ends joined along the bottom and taken up to the sheet at both ends
    low = DEGEN_Y - 0.28
    high = DEGEN_Y + DEGEN["l"] + 0.28
    left, right = degen_x(0) - 1.3, degen_x(UNITS) + DEGEN["w"] + 1.3
    for k in range(UNITS + 1):
        d.place("degen", degen_x(k), DEGEN_Y)
    d.box("metal1", left - 0.3, low - 0.15, right + 0.3, low + 0.15)
    for x in (left, right):
        d.place("via_m1_m5", x, low)

    # mirror ends on Metal2 halves either side of the diode's unit, joined on Metal3 above them
    centre = UNITS // 2
    halves = [range(0, centre), range(centre + 1, UNITS + 1)]
    for half in halves:
        xs = [degen_x(k) + DEGEN["w"] / 2 for k in half]
        strip_bar(d, "msrc", xs, high)
        for x in xs[:-1]:
            d.cut("via2", x + DEGEN_PITCH / 2, high)
    d.line("metal3", "msrc", [(degen_x(0) + 0.5, high), (degen_x(UNITS) + DEGEN["w"] - 0.5, high)])
    for riser in ("msrc_left", "msrc_right"):
        d.via("msrc", RISER[riser], high, "metal3", "metal4")

    # the diode's unit rises on Metal1, then Metal2 past the mirror's gate bar
    x = degen_x(centre) + 0.3
    d.box("metal1", x - 0.2, high - 0.15, x + 0.2, DSRC_VIA_Y + 0.15)
    d.via("dsrc", x, DSRC_VIA_Y, "metal1", "metal2")
    return x


def row_x(pitch, width, index):
    return ROW_CENTRE - (ROW_UNITS // 2) * pitch - width / 2 + index * pitch


def role(index):
    if index in (0, ROW_UNITS - 1):
        return "dummy"
    return "diode" if index == ROW_UNITS // 2 else "mirror"


def draw_mirror(d, unit, dsrc_x):
    gate_y = None
    for index in range(ROW_UNITS):
        x = row_x(MIRROR_PITCH, unit.width, index)
        d.place("mirror_unit", x, MIRROR_Y)
        gates, gate_y = gate_bar(d, unit, x, MIRROR_Y - 1.1, MIRROR_Y - 0.18)
        sources, drains = unit.sources(x), unit.drains(x)
        kind = role(index)
        if kind == "dummy":
            for strip in sources + drains:
                d.box("metal1", strip - 0.08, gate_y, strip + 0.08, ROW_TIE_Y + 0.5)
            continue

        # sources and drains on Metal2 bars; a mirror unit's bars drop to the row's Metal3 buses
        source_net, drain_net = ("msrc", "drain") if kind == "mirror" else ("dsrc", "xref")
        strip_bar(d, source_net, sources, MIRROR_Y + 1.0)
        strip_bar(d, drain_net, drains, MIRROR_Y + 3.5)
        if kind == "mirror":
            for gx in gates[0::3]:
                d.cut("via2", gx, MIRROR_Y + 1.0)
            for gx in gates[1:3]:
                d.cut("via2", gx, MIRROR_Y + 3.5)
            for strip in drains:
                d.via("vgate", strip, gate_y, "metal1", "metal3")
        else:
            # the diode's gate goes down on Metal2 under the vgate bus to its riser
            x_riser = RISER["vdiode_rows"]
            d.via("vdiode", x_riser, gate_y, "metal1", "metal2")
            d.line("metal2", "vdiode", [(x_riser, gate_y), (x_riser, VDIODE_Y)])
            d.via("vdiode", x_riser, VDIODE_Y, "metal2", "metal4")
            d.line("metal2", "dsrc", [(dsrc_x, DSRC_VIA_Y), (dsrc_x, MIRROR_Y + 1.0)])

    first = row_x(MIRROR_PITCH, unit.width, 1)
    last = row_x(MIRROR_PITCH, unit.width, ROW_UNITS - 2) + unit.width
    d.line("metal3", "vgate", [(RISER["vgate_filter"], gate_y), (last, gate_y)])
    d.line("metal3", "msrc", [(first, MIRROR_Y + 1.0), (last, MIRROR_Y + 1.0)])
    d.line("metal3", "drain", [(first, MIRROR_Y + 3.5), (last, MIRROR_Y + 3.5)])
    d.line("metal3", "vdiode", [(RISER["vdiode_rows"], VDIODE_Y), (RISER["vdiode_filter"], VDIODE_Y)])
    return gate_y


def draw_cascode(d, unit, mirror_unit):
    gate_y = None
    xref_x = None
    for index in range(ROW_UNITS):
        x = row_x(CASCODE_PITCH, unit.width, index)
        d.place("cascode_unit", x, CASCODE_Y)
        gates, gate_y = gate_bar(d, unit, x, CASCODE_Y + unit.height + 0.18, CASCODE_Y + unit.height + 1.0)
        sources, drains = unit.sources(x), unit.drains(x)
        kind = role(index)
        if kind == "dummy":
            for strip in sources + drains:
                d.box("metal1", strip - 0.08, ROW_TIE_Y + 0.5, strip + 0.08, gate_y)
            continue

        source_net, drain_net = ("drain", "VRING") if kind == "mirror" else ("xref", "vdiode")
        strip_bar(d, source_net, sources, CASCODE_Y + 1.0)
        strip_bar(d, drain_net, drains, CASCODE_Y + 3.0)
        middle = x + unit.width / 2
        if kind == "mirror":
            for strip in drains[:2]:
                d.cut("via2", strip, CASCODE_Y + 1.0)
            for strip in sources[1:]:
                d.cut("via2", strip, CASCODE_Y + 3.0)
            for strip in (drains[0], sources[2]):
                d.via("vcasc", strip, gate_y, "metal1", "metal3")
            d.line("metal3", "drain", [(middle, MIRROR_Y + 3.5), (middle, CASCODE_Y + 1.0)])
        else:
            # the reference unit: gate up to IREF, drains up to the vdiode riser, sources down to xref
            gate_x = drains[0]
            d.via("IREF", gate_x, gate_y, "metal1", "metal2")
            d.line("metal2", "IREF", [(gate_x, gate_y), (gate_x, IREF_ROW_Y)])
            d.via("IREF", gate_x, IREF_ROW_Y, "metal2", "metal3")
            d.line("metal3", "IREF", [(RISER["IREF"], IREF_ROW_Y), (gate_x, IREF_ROW_Y)])
            d.via("IREF", RISER["IREF"], IREF_ROW_Y, "metal3", "metal4")
            x_riser = RISER["vdiode_rows"]
            d.line("metal2", "vdiode", [(x_riser, CASCODE_Y + 3.0), (x_riser, VDIODE_TOP_Y)])
            d.via("vdiode", x_riser, VDIODE_TOP_Y, "metal2", "metal4")
            xref_x = middle

    # the reference unit's sources meet the diode's drains
    d.line("metal2", "xref", [(xref_x, MIRROR_Y + 3.5), (xref_x, CASCODE_Y + 1.0)])

    first = row_x(CASCODE_PITCH, unit.width, 1)
    last = row_x(CASCODE_PITCH, unit.width, ROW_UNITS - 2) + unit.width
    d.line("metal3", "drain", [(first, CASCODE_Y + 1.0), (last, CASCODE_Y + 1.0)])
    d.line("metal3", "VRING", [(RISER["VRING"] - VRING_WIDTH / 2, CASCODE_Y + 3.0), (last, CASCODE_Y + 3.0)],
           width=1.2)
    d.line("metal3", "vcasc", [(RISER["vcasc"], gate_y), (last, gate_y)])

    # n-tap between the rows, on VDD up to the sheet at both ends; one well over both rows
    mirror_left = row_x(MIRROR_PITCH, mirror_unit.width, 0)
    mirror_right = row_x(MIRROR_PITCH, mirror_unit.width, ROW_UNITS - 1) + mirror_unit.width
    d.place("row_tie", mirror_left, ROW_TIE_Y)
    d.box("metal1", 3.0, ROW_TIE_Y + 0.03, mirror_right - 0.23, ROW_TIE_Y + 0.97)
    d.place("via_m1_m5", 3.0, ROW_TIE_Y + 0.5)
    d.box("nwell", mirror_left - 0.5, MIRROR_Y - 0.31, mirror_right + 0.5, CASCODE_Y + unit.height + 0.31)

    # one pSD over each row, so that the units' own implants leave no narrow gaps
    d.implant(mirror_left - 0.18, MIRROR_Y - 0.3, mirror_right + 0.18, MIRROR_Y + mirror_unit.height + 0.3)
    d.implant(row_x(CASCODE_PITCH, unit.width, 0) - 0.18, CASCODE_Y - 0.3,
          row_x(CASCODE_PITCH, unit.width, ROW_UNITS - 1) + unit.width + 0.18, CASCODE_Y + unit.height + 0.3)
    return gate_y


def draw_tracks(d, pins, ends):
    # each net's track over its pins, out to where it leaves the band
    for net, xs in pins.items():
        xs = xs + ends.get(net, [])
        if len(xs) > 1:
            d.line("metal2", net, [(min(xs) - 0.1, TRACK[net]), (max(xs) + 0.1, TRACK[net])], width=0.28)


def draw_risers(d, ends, vgate_y, vcasc_y):
    spans = {"vgate_filter": (ends["vgate_filter"][1], vgate_y),
             "vgate": (BYPASS_Y + 1.0, vgate_y),
             "delayr": (TRACK["delayr"], ends["delayr"][1]),
             "delay": (TRACK["delay"], ends["delay"][1]),
             "vcasc": (TRACK["vcasc"], vcasc_y),
             "IREF": (IREF_Y, IREF_ROW_Y),
             "msrc_left": (DEGEN_Y + DEGEN["l"] + 0.28, MIRROR_Y + 1.0),
             "msrc_right": (DEGEN_Y + DEGEN["l"] + 0.28, MIRROR_Y + 1.0),
             "vdiode": (BYPASS_Y + 3.0, VDIODE_Y),
             "vdiode_filter": (ends["vdiode_filter"][1], VDIODE_Y),
             "vdiode_rows": (VDIODE_Y, VDIODE_TOP_Y)}
    for riser, (y0, y1) in spans.items():
        d.line("metal4", riser.split("_")[0], [(RISER[riser], y0), (RISER[riser], y1)])
    for riser, y in (("vgate_filter", vgate_y), ("vgate", vgate_y), ("vcasc", vcasc_y),
                     ("msrc_left", MIRROR_Y + 1.0), ("msrc_right", MIRROR_Y + 1.0),
                     ("vdiode", VDIODE_Y), ("vdiode_filter", VDIODE_Y)):
        d.via(riser.split("_")[0], RISER[riser], y, "metal3", "metal4")

    # VRING leaves the cascode row on a wide Metal4 strap, which also takes the clamp
    x = RISER["VRING"]
    top = CASCODE_Y + 3.0
    d.line("metal4", "VRING", [(x, TRACK["VRING"]), (x, top)], width=VRING_WIDTH)
    for layer in ("metal2", "metal3"):
        d.line(layer, "VRING", [(x - 0.6, TRACK["VRING"]), (x + 0.6, TRACK["VRING"])])
    for offset in (-0.6, 0.0, 0.6):
        d.cut("via2", x + offset, TRACK["VRING"])
        d.cut("via3", x + offset, TRACK["VRING"])
        for row in (-0.3, 0.3):
            d.cut("via3", x + offset, top + row)


def draw_labels(d):
    d.label("metal2", "EN", 1.2, TRACK["EN"])
    d.label("metal1", "VSS", WIDTH / 2, VSS_Y + 0.39)
    d.label("metal5", "VDD", WIDTH / 2, SHEET_TOP - 20.0)
    d.label("metal4", "IREF", RISER["IREF"], 60.0)
    d.label("metal4", "VRING", RISER["VRING"], 60.0)


def draw_isrc(pcells_path, target):
    cells = read_pcells(pcells_path, PCELLS)

    top = gdstk.Cell("jqr_isrc")
    d = Layout(top, cells)
    devices = {name: Device(cells[name]) for name in ["mirror_unit", "cascode_unit", "xbypass", "xdummy", *SMALL]}
    draw_caps(d)
    pins = draw_logic(d, devices)
    draw_bypass(d, devices, pins)
    ends = draw_lanes(d)
    dsrc_x = draw_degeneration(d)
    vgate_y = draw_mirror(d, devices["mirror_unit"], dsrc_x)
    vcasc_y = draw_cascode(d, devices["cascode_unit"], devices["mirror_unit"])
    exits = {"EN": [1.0], "delay": [RISER["delay"], DELAY_DROP_X], "delayr": [RISER["delayr"]],
             "vcasc": [RISER["vcasc"]], "VRING": [RISER["VRING"]]}
    for net in ("delay", "delayr", "vcasc"):
        d.via(net, RISER[net], TRACK[net], "metal2", "metal4")
    draw_tracks(d, pins, exits)
    draw_risers(d, ends, vgate_y, vcasc_y)
    draw_labels(d)
    d.check_nets()

    write(top, target, AREA_BUDGET)

if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")
    draw_isrc(build / "pcells_isrc.gds", build / "jqr_isrc.gds")
