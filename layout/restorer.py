import sys
from pathlib import Path

import gdstk

from core import Device, Drawing, read_pcells, snap, write

# device sizes, as in ip/restorer.sp (um)
MOS_L = 0.13
MOS = {"xmp": ("pmos", 0.6), "xmn": ("nmos", 0.4),
       "xmph": ("pmos", 4.0), "xmnf": ("nmos", 2.0),
       "xmp1": ("pmos", 3.2), "xmn1": ("nmos", 2.0),
       "xmnp": ("nmos", 0.3),
       "xmp2": ("pmos", 0.6), "xmn2": ("nmos", 0.4),
       "xmp3": ("pmos", 2.0), "xmn3": ("nmos", 1.3)}
SEGMENT = {"w": 0.5, "l": 40.0}
COUPLING = {"w": 5.0, "l": 5.0}
TEE_CAP = {"w": 20.0, "l": 20.0}

# columns left to right, pMOS below nMOS; each strip's net, left strip first
COLUMNS = [("xmp", ("VDD", "ENB"), "xmn", ("VSS", "ENB")),
           ("xmph", ("VDD", "PS"), "xmnf", ("VSS", "NS")),
           ("xmp1", ("PS", "FB"), "xmn1", ("NS", "FB")),
           (None, None, "xmnp", ("FB", "VSS")),
           ("xmp2", ("VDD", "MID"), "xmn2", ("VSS", "MID")),
           ("xmp3", ("VDD", "OUT"), "xmn3", ("VSS", "OUT"))]

# floorplan (um): the tee's segments on the left, the transistor strip beside them with the
# coupling MIM to its right, the tee MIM above both
SEGMENT_PITCH = 2.0
SEGMENTS = 6
BANK_Y = 2.0
STRIP_X = 12.5
COLUMN_PITCH = 2.4
VDD_TIE_Y = 0.24
P_TOP = 5.9
GAP = 2.4
N_BOTTOM = P_TOP + GAP
VSS_TIE_Y = N_BOTTOM + 2.6
STRIP_WIDTH = 6 * COLUMN_PITCH
A_TRACK_Y = 0.5
LEVEL = {"low": P_TOP + 0.45, "middle": P_TOP + 1.15, "high": P_TOP + 1.85}
TEE_TOP_Y = BANK_Y + SEGMENT["l"] + 0.7
TEE_CAP_X = STRIP_X + 0.6
TEE_CAP_Y = TEE_TOP_Y + 0.85 - (TEE_CAP["l"] - 0.55)
COUPLING_X = STRIP_X + STRIP_WIDTH + 1.6
COUPLING_Y = 0.9
WIRE = 0.3
AREA_BUDGET = 2500.0

# what layout/pcells.py writes for this script: name -> (kit PCell, parameters, lengths in um)
PCELLS = {
    **{name: (kind, {"w": width, "l": MOS_L, "ng": 1}) for name, (kind, width) in MOS.items()},
    "segment": ("rhigh", SEGMENT),
    "coupling": ("cmim", COUPLING),
    "tee_cap": ("cmim", TEE_CAP),
    "vdd_tie": ("ntap1", {"w": STRIP_WIDTH + 0.6, "l": 1.0}),
    "vss_tie": ("ptap1", {"w": STRIP_WIDTH + 0.6, "l": 0.78}),
    **{f"via_m1_m{top}": ("via_stack", {"b_layer": "Metal1", "t_layer": f"Metal{top}",
                                        "vn_columns": 2, "vn_rows": 2}) for top in (3, 4, 5)},
    "via_m3_m5": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
}

LABEL = {"metal1": (8, 25), "topmetal1": (126, 25)}


def label(d, layer, text, x, y):
    layer, texttype = LABEL[layer]
    d.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def via1(d, x, y):
    d.box("metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    d.cut("via1", x, y)
    d.box("metal2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_contact(d, gate, y_from, y, contact_x):
    # poly from the gate's end to a contact pad beside or on it
    g0, g1 = gate
    d.box("poly", g0, y_from, g1, y)
    d.box("poly", min(g0, contact_x - 0.15), y - 0.15, max(g1, contact_x + 0.15), y + 0.15)
    d.cut("cont", contact_x, y)
    d.box("metal1", contact_x - 0.15, y - 0.2, contact_x + 0.15, y + 0.2)


def draw_strip(d, devices):
    # rails: VDD on the n-tap under the pMOS row, VSS on the substrate tie over the nMOS row
    left, right = STRIP_X - 0.3, STRIP_X + STRIP_WIDTH + 0.3
    d.place("vdd_tie", left, VDD_TIE_Y)
    d.place("vss_tie", left, VSS_TIE_Y)
    vdd = (VDD_TIE_Y + 0.03, VDD_TIE_Y + 0.97)
    vss = (VSS_TIE_Y + 0.03, VSS_TIE_Y + 0.75)
    d.box("metal1", left, vdd[0], right, vdd[1])
    d.box("metal1", left, vss[0], right, vss[1])
    d.box("nwell", left - 0.3, VDD_TIE_Y - 0.24, right + 0.3, P_TOP + 0.31)

    # devices around the gap, sources out to their rails, shared drains across the gap
    strips, gates = {}, {}
    for index, (pmos, pnets, nmos, nnets) in enumerate(COLUMNS):
        x = STRIP_X + index * COLUMN_PITCH
        for name, nets, row in ((pmos, pnets, "p"), (nmos, nnets, "n")):
            if name is None:
                continue
            device = devices[name]
            y = P_TOP - device.height if row == "p" else N_BOTTOM
            d.place(name, x, y)
            gates[index, row] = (x + device.fingers[0][0], x + device.fingers[0][1])
            for net, strip in zip(nets, (x + s for s in device.strips)):
                strips[index, row, net] = (strip, y, y + device.height)
                if net == "VDD":
                    d.box("metal1", strip - 0.08, vdd[1] - 0.1, strip + 0.08, y + 0.1)
                elif net == "VSS":
                    d.box("metal1", strip - 0.08, y + device.height - 0.1, strip + 0.08, vss[0] + 0.1)
        if pnets and pnets[1] == nnets[1]:
            strip = strips[index, "p", pnets[1]][0]
            d.box("metal1", strip - 0.08, P_TOP - 0.1, strip + 0.08, N_BOTTOM + 0.1)

    def column_x(index):
        return STRIP_X + index * COLUMN_PITCH

    def drain(index, net):
        return strips.get((index, "p", net), strips.get((index, "n", net)))[0]

    # strips joined along a row: PS between header and first inverter, NS to the footer, FB to the pull-down
    for row, net, y in (("p", "PS", P_TOP - 1.5), ("n", "NS", N_BOTTOM + 1.0), ("n", "FB", N_BOTTOM + 0.15)):
        ends = [strip for (_, r, n), (strip, _, _) in strips.items() if r == row and n == net]
        d.box("metal1", min(ends) - 0.08, y - 0.15, max(ends) + 0.08, y + 0.15)

    # gates: EN on a poly bar under the nMOS row, the others each on a pad in the gap
    low, middle, high = LEVEL["low"], LEVEL["middle"], LEVEL["high"]
    for index in (0, 2, 4, 5):
        g0, g1 = gates[index, "p"]
        d.box("poly", g0, P_TOP, g1, N_BOTTOM)
    en_x = column_x(0) + 1.4
    d.box("poly", gates[0, "p"][0], high - 0.15, gates[1, "n"][1], high + 0.15)
    gate_contact(d, gates[1, "n"], N_BOTTOM, high, en_x)
    enb = [sum(gates[1, "p"]) / 2, sum(gates[3, "n"]) / 2]
    gate_contact(d, gates[1, "p"], P_TOP, low, enb[0])
    gate_contact(d, gates[3, "n"], N_BOTTOM, low, enb[1])
    pads = {}
    for index in (2, 4, 5):
        pads[index] = column_x(index) - 0.45
        gate_contact(d, gates[index, "p"], P_TOP, middle, pads[index])

    # ENB from the enable inverter to the header's gate on Metal1, on to the pull-down's gate on Metal2
    d.box("metal1", drain(0, "ENB") - 0.08, low - 0.15, enb[0], low + 0.15)
    for x in enb:
        via1(d, x, low)
    d.box("metal2", enb[0], low - 0.15, enb[1], low + 0.15)

    # FB from the first inverter to the buffer's gate on Metal2, MID to the last gate on Metal1
    fb_x = drain(2, "FB")
    d.box("metal1", fb_x - 0.105, middle - 0.145, fb_x + 0.105, middle + 0.145)
    d.cut("via1", fb_x, middle)
    via1(d, pads[4], middle)
    d.box("metal2", fb_x - 0.15, middle - 0.15, pads[4], middle + 0.15)
    d.box("metal1", drain(4, "MID") - 0.08, middle - 0.15, pads[5], middle + 0.15)

    # A comes up on Metal3 to the first inverter's gate
    via1(d, pads[2], middle)
    d.box("metal2", pads[2] - 0.15, middle - 0.25, pads[2] + 0.15, middle + 0.25)
    d.cut("via2", pads[2], middle)
    d.box("metal3", pads[2] - 0.15, A_TRACK_Y, pads[2] + 0.15, middle + 0.15)

    label(d, "metal1", "VDD", (left + right) / 2, sum(vdd) / 2)
    label(d, "metal1", "VSS", (left + right) / 2, sum(vss) / 2)
    label(d, "metal1", "EN", en_x, high)
    label(d, "metal1", "OUT", drain(5, "OUT"), (P_TOP + N_BOTTOM) / 2)

    # where the tee's far end can land: the first inverter's output and the buffer's middle node
    return {"FB": (fb_x, high), "MID": (drain(4, "MID"), high)}, vss


def draw_restorer(pcells_path, target):
    cells = read_pcells(pcells_path, PCELLS)
    if len(COLUMNS) * COLUMN_PITCH != STRIP_WIDTH:
        raise SystemExit("error: STRIP_WIDTH does not hold the columns in layout/restorer.py")
    devices = {name: Device(cells[name]) for name in MOS}

    top = gdstk.Cell("jqr_restorer")
    d = Drawing(top, cells)
    drops, vss = draw_strip(d, devices)

    # tee: six equal segments side by side, in series through bars at alternate ends
    heads = []
    for index in range(SEGMENTS):
        x = index * SEGMENT_PITCH
        d.place("segment", x, BANK_Y)
        heads.append(x + SEGMENT["w"] / 2)
    lower, upper = BANK_Y - 0.28, BANK_Y + SEGMENT["l"] + 0.28
    for first, y in ((1, lower), (3, lower), (0, upper), (2, upper), (4, upper)):
        d.box("metal1", heads[first] - 0.23, y - 0.13, heads[first + 1] + 0.23, y + 0.13)

    # A: XR1's lower end and the coupling MIM's lower plate, on a Metal3 track under the strip
    d.place("via_m1_m3", heads[0], BANK_Y - 0.7)
    d.wire("metal3", [(heads[0], BANK_Y - 0.7), (heads[0], A_TRACK_Y)], width=WIRE)
    coupling_stack = COUPLING_X - 1.3
    d.box("metal3", heads[0] - 0.15, A_TRACK_Y - 0.15, coupling_stack, A_TRACK_Y + 0.15)
    d.place("via_m3_m5", coupling_stack, A_TRACK_Y)
    d.box("metal5", coupling_stack - 0.35, A_TRACK_Y - 0.31, COUPLING_X, A_TRACK_Y + 0.31)

    # coupling MIM, its top plate IN
    d.place("coupling", COUPLING_X, COUPLING_Y)
    label(d, "topmetal1", "IN", COUPLING_X + COUPLING["w"] / 2, COUPLING_Y + COUPLING["l"] / 2)

    # tee MIM: top plate T run over the segments' upper ends, lower plate down to the VSS rail
    d.place("tee_cap", TEE_CAP_X, TEE_CAP_Y)
    tee_x = (heads[0] + heads[1]) / 2
    d.place("via_m1_m5", tee_x, TEE_TOP_Y)
    d.box("metal5", tee_x - 0.4, TEE_TOP_Y - 0.4, tee_x + 0.4, TEE_TOP_Y + 0.4)
    d.cut("topvia1", tee_x, TEE_TOP_Y)
    d.box("topmetal1", tee_x - 0.85, TEE_TOP_Y - 0.85, TEE_CAP_X + 1.0, TEE_TOP_Y + 0.85)
    vss_x, vss_y = TEE_CAP_X + 2.0, sum(vss) / 2
    d.place("via_m1_m5", vss_x, vss_y)
    d.box("metal5", vss_x - 0.5, vss_y - 0.31, vss_x + 0.5, TEE_CAP_Y)

    # tee return: XR6's lower end to FB
    end = drops["FB"]
    d.place("via_m1_m4", heads[-1], BANK_Y - 0.7)
    d.place("via_m1_m4", *end)
    d.wire("metal4", [(heads[-1], BANK_Y - 0.7), (heads[-1], end[1]), end], width=WIRE)

    write(top, target, AREA_BUDGET)

if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")
    draw_restorer(build / "pcells_restorer.gds", build / "jqr_restorer.gds")
