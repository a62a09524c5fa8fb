import math
import sys
from pathlib import Path

import gdstk

# device sizes, as in ip/ring.sp and ip/bank.py (um)
STAGE_PMOS = {"w": 84.0, "l": 0.45, "ng": 12}
STAGE_NMOS = {"w": 28.0, "l": 0.6, "ng": 4}
VARACTOR = {"w": 36.0, "l": 1.0, "ng": 4}
UNIT = {"w": 8.0, "l": 8.0}
UNITS_PER_GROUP = {2: 4, 1: 2, 0: 1}
SWITCH_PER_UNIT = 1.0
SWITCH_FINGER = 1.0
SWITCH_L = 0.13
KEEPER = {"w": 0.15, "l": 4.0}

# tile floorplan (um): inverter, varactor and switch slot below a 2 x 4 bank
UNIT_PITCH = max(UNIT["w"], UNIT["l"]) + 3.0
TILE_WIDTH = 2 * UNIT_PITCH
BANK_ROWS = 4
NMOS_Y = 1.9
GATE_GAP = 1.2
PMOS_Y = NMOS_Y + STAGE_NMOS["w"] / STAGE_NMOS["ng"] + GATE_GAP
VRING_TIE_Y = PMOS_Y + STAGE_PMOS["w"] / STAGE_PMOS["ng"] + 0.45
BANK_Y = VRING_TIE_Y + 1.95
TILE_HEIGHT = BANK_Y + BANK_ROWS * UNIT_PITCH
VARACTOR_Y = 3.3
VSS_Y = 0.69
VTUNE_Y = 2.35
CODE_Y = {2: 3.4, 1: 4.4, 0: 5.4}
OUT_X = UNIT_PITCH + 0.2
IN_X = OUT_X - 1.5
PLATE2_X = 4.0
MIN_TRACK_OFFSET = 1.0
LINK_PITCH = 1.0
WIRE = 0.4

# kit cells that layout/pcells.py writes besides the devices: ties (w, l) and via stacks
TIES = {"vss_tie": ("ptap1", (TILE_WIDTH - 0.6, 0.78)),
        "vring_tie": ("ntap1", (10.26, 1.0)),
        "vtune_tie": ("ntap1", (5.82, 1.0)),
        "switch_tie": ("ptap1", (9.3, 0.78))}
VIA_STACKS = {"via_m1_m2": ("Metal1", "Metal2"),
              "via_m1_m3": ("Metal1", "Metal3"),
              "via_m1_m4": ("Metal1", "Metal4"),
              "via_m2_m3": ("Metal2", "Metal3"),
              "via_m2_m4": ("Metal2", "Metal4"),
              "via_m3_m4": ("Metal3", "Metal4"),
              "via_m2_m5": ("Metal2", "Metal5"),
              "via_m4_m5": ("Metal4", "Metal5")}
DEVICES = ["stage_pmos", "stage_nmos", "varactor", "keeper", "switch0", "switch1", "switch2"]

# what layout/pcells.py writes for this script: name -> (kit PCell, parameters, lengths in um)
PCELLS = {
    "stage_pmos": ("pmos", STAGE_PMOS),
    "stage_nmos": ("nmos", STAGE_NMOS),
    "varactor": ("pmos", VARACTOR),
    "keeper": ("pmos", {"w": KEEPER["w"], "l": KEEPER["l"], "ng": 1}),
    **{f"switch{bit}": ("nmos", {"w": SWITCH_PER_UNIT * units, "l": SWITCH_L,
                                 "ng": max(1, math.floor(SWITCH_PER_UNIT * units / SWITCH_FINGER + 0.5))})
       for bit, units in UNITS_PER_GROUP.items()},
    "unit": ("cmim", UNIT),
    **{name: (pcell, {"w": size[0], "l": size[1]}) for name, (pcell, size) in TIES.items()},
    **{name: ("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2})
       for name, (bottom, top) in VIA_STACKS.items()},
}

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
         "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
         "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0)}
LABEL = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}
CUT = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell, cells):
        self.cell = cell
        self.cells = cells

    def box(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer, datatype=datatype))

    def wire(self, layer, points, width=WIRE):
        # Manhattan legs, each one extended by half the width so the corners close
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.box(layer, min(x0, x1) - half, min(y0, y1) - half,
                     max(x0, x1) + half, max(y0, y1) + half)

    def place(self, name, x, y, rotation=0.0):
        self.cell.add(gdstk.Reference(self.cells[name], (snap(x), snap(y)), rotation=rotation))

    def cut(self, kind, x, y):
        half = CUT[kind] / 2
        self.box(kind, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        layer, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


class Device:
    # Activ extent, gate fingers and source/drain strips of one kit PCell

    def __init__(self, cell):
        activ = [p.bounding_box() for p in cell.get_polygons(layer=1, datatype=0)]
        self.x0 = min(b[0][0] for b in activ)
        self.y0 = min(b[0][1] for b in activ)
        self.x1 = max(b[1][0] for b in activ)
        self.y1 = max(b[1][1] for b in activ)
        poly = (p.bounding_box() for p in cell.get_polygons(layer=5, datatype=0))
        self.fingers = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in poly})
        metal = (p.bounding_box() for p in cell.get_polygons(layer=8, datatype=0))
        self.strips = sorted({round((b[0][0] + b[1][0]) / 2, 3) for b in metal
                              if b[1][1] - b[0][1] > 0.9 * self.height})

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def sources(self, x):
        return [x + s for j, s in enumerate(self.strips) if j % 2 == 0]

    def drains(self, x):
        return [x + s for j, s in enumerate(self.strips) if j % 2]


def strip_via(d, x, y):
    # the 0.16 um strip is widened under the via for its enclosure
    d.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    d.cut("via1", x, y)


def gate_bar(d, device, x, bar_y0, bar_y1, contact_x=None):
    first = device.fingers[0][0] + x
    last = device.fingers[-1][1] + x
    end = last if contact_x is None else max(last, contact_x + 0.15)
    d.box("poly", first, bar_y0, end, bar_y1)
    middle = (bar_y0 + bar_y1) / 2
    if contact_x is None:
        contacts = [first + 0.15 + 0.34 * k for k in range(int((last - first - 0.3) / 0.34) + 1)]
    else:
        contacts = [contact_x]
    for cx in contacts:
        d.cut("cont", cx, middle)
    d.box("metal1", contacts[0] - 0.13, middle - 0.15, contacts[-1] + 0.13, middle + 0.15)
    return middle


def check(condition, text):
    if not condition:
        raise SystemExit(f"error: {text}; the floorplan in layout/core.py needs a change")


def unit_slots():
    # the slot at row 0, column 0 holds the switches
    return [(row, col) for row in range(BANK_ROWS) for col in range(2) if (row, col) != (0, 0)]


def unit_origin(row, col):
    margin = (UNIT_PITCH - UNIT["w"]) / 2
    return col * UNIT_PITCH + margin, BANK_Y + row * UNIT_PITCH + margin


def strap_point(row, col):
    return col * UNIT_PITCH + (UNIT_PITCH - UNIT["w"]) / 2 + 0.5, BANK_Y + row * UNIT_PITCH


def draw_tile(cells, devices):
    tile = gdstk.Cell("jqr_tile")
    d = Drawing(tile, cells)
    pmos, nmos, varactor, keeper = (devices[name] for name in DEVICES[:4])

    # buses through the row of tiles: VSS on the tie, VTUNE, the three codes
    d.place("vss_tie", 0.3, 0.3)
    vss = (VSS_Y - 0.36, VSS_Y + 0.36)
    d.box("metal1", 0, vss[0], TILE_WIDTH, vss[1])
    d.box("metal2", 0, VTUNE_Y - 0.2, TILE_WIDTH, VTUNE_Y + 0.2)
    for y in CODE_Y.values():
        d.box("metal3", 0, y - 0.2, TILE_WIDTH, y + 0.2)

    # inverter: nMOS under pMOS, all gates on one poly bar between them
    nx = px = 0.8
    d.place("stage_nmos", nx, NMOS_Y)
    d.place("stage_pmos", px, PMOS_Y)
    for x in nmos.sources(nx):
        d.box("metal1", x - 0.08, vss[1] - 0.1, x + 0.08, NMOS_Y + 0.1)
    gate_y = gate_bar(d, pmos, px, NMOS_Y + nmos.height + 0.1, PMOS_Y - 0.1)
    d.box("metal1", px + pmos.fingers[0][0], gate_y - 0.15, IN_X + 0.3, gate_y + 0.15)
    d.place("via_m1_m4", IN_X, gate_y)

    # VRING tie over the pMOS, one well with the keepers above
    d.place("vring_tie", px, VRING_TIE_Y)
    vring = (VRING_TIE_Y + 0.03, VRING_TIE_Y + 0.97)
    d.box("metal1", 0, vring[0], TILE_WIDTH, vring[1])
    for x in pmos.sources(px):
        d.box("metal1", x - 0.08, PMOS_Y + pmos.height - 0.1, x + 0.08, vring[0] + 0.1)

    # varactor beside the inverter, in its own well on VTUNE with its tie below
    check(TIES["vring_tie"][1][0] <= pmos.width + 0.005 and TIES["vtune_tie"][1][0] <= varactor.width + 0.005,
          "a well tie is wider than its device")
    vx = snap(px + pmos.width + 2.54)
    check(vx + varactor.width + 0.31 + 1.8 <= TILE_WIDTH + px - 0.31,
          "the varactor well comes within 1.8 um of the next tile's VRING well")
    d.place("varactor", vx, VARACTOR_Y)
    d.place("vtune_tie", vx, 1.85)
    d.box("nwell", vx - 0.31, 1.61, vx + varactor.width + 0.31, VARACTOR_Y + varactor.height + 0.4)
    for x in varactor.strips:
        d.box("metal1", vx + x - 0.08, 2.7, vx + x + 0.08, VARACTOR_Y + 0.1)
    for x in (vx + 0.6, vx + varactor.width - 0.6):
        d.box("metal1", x - 0.2, VTUNE_Y - 0.2, x + 0.2, VTUNE_Y + 0.2)
        d.cut("via1", x, VTUNE_Y)

    # output: drains on Metal2, joined on the left and run over to the varactor gate
    top = VARACTOR_Y + varactor.height
    out_y = gate_bar(d, varactor, vx, top + 0.1, top + 0.65)
    check(PMOS_Y + 0.3 < out_y < PMOS_Y + pmos.height - 0.3, "the varactor gate is out of the pMOS drains' reach")
    check(top + 0.65 < VRING_TIE_Y - 0.3, "the varactor reaches the VRING tie")
    for x in [vx + (a + b) / 2 for a, b in varactor.fingers]:
        d.cut("via1", x, out_y)
    nmos_drain_y = NMOS_Y + nmos.height - 0.6
    nmos_drains, pmos_drains = nmos.drains(nx), pmos.drains(px)
    for x in nmos_drains:
        strip_via(d, x, nmos_drain_y)
    for x in pmos_drains:
        strip_via(d, x, out_y)
    left = nmos_drains[0]
    d.box("metal2", left - 0.2, nmos_drain_y - 0.2, nmos_drains[-1] + 0.2, nmos_drain_y + 0.2)
    d.box("metal2", left - 0.2, nmos_drain_y - 0.2, left + 0.2, out_y + 0.2)
    d.box("metal2", min(left, pmos_drains[0]) - 0.2, out_y - 0.2, vx + varactor.width, out_y + 0.2)
    d.place("via_m2_m4", OUT_X, out_y)

    # switch slot: upright keepers in the VRING well, the switches above them, the slot's tie on top
    keeper_y = BANK_Y + 0.2
    switch_y = keeper_y + keeper.width + 0.76
    tie_y = switch_y + SWITCH_FINGER + 1.0
    check(tie_y + 2.2 < BANK_Y + UNIT_PITCH, "the switch slot overflows its bank slot")
    d.place("switch_tie", 0.3, tie_y)
    d.place("via_m1_m4", 0.5, tie_y + 0.39)
    d.place("via_m1_m4", 0.5, VSS_Y)
    d.box("metal4", 0.3, VSS_Y, 0.7, tie_y + 0.39)

    column = 1.4
    plate_drop = {}
    for bit in sorted(UNITS_PER_GROUP, reverse=True):
        switch = devices[f"switch{bit}"]
        riser = snap(column + switch.width + 0.6)
        drains, sources = switch.drains(column), switch.sources(column)
        keeper_x = sum(drains) / len(drains)
        d.place(f"switch{bit}", column, switch_y)

        # keeper: lower end on VRING, upper end on the plate, gate tab out to the code riser
        d.place("keeper", keeper_x + (keeper.y0 + keeper.y1) / 2, keeper_y, rotation=math.pi / 2)
        gate_mid = keeper_y + keeper.width / 2
        d.box("poly", keeper_x + 0.2, gate_mid - 0.2, riser + 0.2, gate_mid + 0.2)
        d.cut("cont", riser, gate_mid)
        d.place("via_m1_m4", riser, gate_mid)
        d.box("metal1", keeper_x - 0.08, vring[1] - 0.1, keeper_x + 0.08, keeper_y + 0.25)
        upper = keeper_y + keeper.width - 0.15
        bar = (switch_y - 0.6, switch_y - 0.2)
        for x in drains:
            d.box("metal1", x - 0.08, bar[0], x + 0.08, switch_y + 0.1)
        d.box("metal1", min(drains + [keeper_x]) - 0.2, bar[0], max(drains + [keeper_x]) + 0.2, bar[1])
        d.box("metal1", keeper_x - 0.08, upper - 0.1, keeper_x + 0.08, bar[0] + 0.1)
        plate_drop[bit] = (keeper_x, upper)

        # switch gate bar, then the riser down to the code bus
        bar_y = gate_bar(d, switch, column, switch_y + switch.height + 0.08, switch_y + switch.height + 0.6,
                         contact_x=riser)
        d.place("via_m1_m4", riser, bar_y)
        d.box("metal4", riser - 0.2, CODE_Y[bit], riser + 0.2, bar_y)
        d.place("via_m3_m4", riser, CODE_Y[bit])

        # sources on Metal2 up to the slot's tie
        source_y = switch_y + 0.5
        for x in sources:
            strip_via(d, x, source_y)
        d.box("metal2", sources[0] - 0.2, source_y - 0.2, max(sources[-1] + 0.2, sources[0] + 0.5), source_y + 0.2)
        up = sources[0] + 0.3
        d.box("metal2", up - 0.2, source_y - 0.2, up + 0.2, tie_y + 0.6)
        d.cut("via1", up, tie_y + 0.39)
        column = riser + 0.48
    check(riser + 0.35 + 0.21 <= IN_X - 0.2, "the last code riser runs into the IN strap")
    keepers_right = max(x for x, _ in plate_drop.values()) + 0.6
    d.box("nwell", px - 0.31, PMOS_Y - 0.31, px + pmos.width + 0.31, VRING_TIE_Y + 1.24)
    d.box("nwell", px - 0.31, VRING_TIE_Y, keepers_right, switch_y - 0.45)

    # plate lines in the slot: P2 and P1 drop on Metal3, P0 comes on Metal2 from the unit beside
    for bit in (2, 1):
        d.place("via_m1_m3", *plate_drop[bit])
    row_gap = [BANK_Y + row * UNIT_PITCH for row in range(BANK_ROWS)]
    d.wire("metal3", [(PLATE2_X, row_gap[2]), (PLATE2_X, tie_y + 1.4), (plate_drop[2][0], tie_y + 1.4),
                      plate_drop[2]])
    d.wire("metal3", [(plate_drop[1][0], row_gap[1]), plate_drop[1]])
    d.place("via_m2_m3", plate_drop[1][0], row_gap[1])
    x0, y0 = plate_drop[0]
    d.place("via_m1_m2", x0, y0)
    d.wire("metal2", [(x0, y0), (IN_X + 0.8, y0), (IN_X + 0.8, BANK_Y), (strap_point(0, 1)[0], BANK_Y)])

    # plate lines in the bank: group 1 along the first row gap, group 2 along the next two
    left, right = strap_point(1, 0)[0], strap_point(1, 1)[0]
    for y in row_gap[1:]:
        d.wire("metal2", [(left, y), (right, y)])
    d.wire("metal2", [(PLATE2_X, row_gap[2]), (PLATE2_X, row_gap[3])])
    d.place("via_m2_m3", PLATE2_X, row_gap[2])

    # units; top plates joined on TopMetal1 and dropped to the OUT strap beside the slot
    for row, col in unit_slots():
        d.place("unit", *unit_origin(row, col))
    for row, col in unit_slots():
        ux, uy = unit_origin(row, col)
        cx, cy = ux + UNIT["w"] / 2, uy + UNIT["l"] / 2
        if (row, col + 1) in unit_slots():
            d.box("topmetal1", cx, cy - 1.0, cx + UNIT_PITCH, cy + 1.0)
        if (row + 1, col) in unit_slots():
            d.box("topmetal1", cx - 1.0, cy, cx + 1.0, cy + UNIT_PITCH)
    drop_y = BANK_Y + UNIT_PITCH / 2
    d.box("topmetal1", OUT_X - 0.8, drop_y - 1.0, unit_origin(0, 1)[0] + 0.8, drop_y + 1.0)
    d.cut("topvia1", OUT_X, drop_y)
    d.box("metal5", OUT_X - 0.35, drop_y - 0.35, OUT_X + 0.35, drop_y + 0.35)
    d.place("via_m4_m5", OUT_X, drop_y)

    # IN and OUT straps over the whole tile height, so both rows reach them from the channel
    d.box("metal4", IN_X - 0.2, 0, IN_X + 0.2, TILE_HEIGHT)
    d.box("metal4", OUT_X - 0.2, 0, OUT_X + 0.2, TILE_HEIGHT)
    return tile


def write(cell, target, budget=None):
    """The cell and everything below it as one GDS library; its bounding box, held to the area budget."""
    output = gdstk.Library(cell.name, unit=1e-6, precision=1e-9)
    output.add(cell, *cell.dependencies(True))
    target.parent.mkdir(parents=True, exist_ok=True)
    output.write_gds(str(target))

    (x0, y0), (x1, y1) = cell.bounding_box()
    area = (x1 - x0) * (y1 - y0)
    print(f"wrote {target}: {x1 - x0:.2f} um x {y1 - y0:.2f} um, {area:.0f} um2")
    if budget is not None and area > budget:
        raise SystemExit(f"error: {cell.name} takes {area:.0f} um2, over its {budget:.0f} um2")


def strap(d, tile_x, tile_y, row, col):
    # Metal5 tab from the unit's lower plate to a stack down to its plate line on Metal2
    x, y = strap_point(row, col)
    plate_edge = unit_origin(row, col)[1] - 0.6
    d.box("metal5", tile_x + x - 0.35, tile_y + y, tile_x + x + 0.35, tile_y + plate_edge + 0.2)
    d.place("via_m2_m5", tile_x + x, tile_y + y)


def ring_routes(tiles, top_y):
    # Each wire runs from a tile's OUT strap to the next tile's IN strap through the channel.
    # The lower track sits half the channel's excess over half a tile above the lower row, and
    # the upper track that much plus the strap spacing below the upper row, so that the wires
    # along each row and the two across the channel all come out the same length.
    offset = (top_y - TILE_HEIGHT - TILE_WIDTH / 2) / 2
    lower = TILE_HEIGHT + offset
    upper = top_y - offset - (OUT_X - IN_X)
    middle = (lower + upper) / 2
    routes = []
    for k in range(5):
        (ax, ay), (bx, by) = tiles[k], tiles[(k + 1) % 5]
        start_y = ay if ay else TILE_HEIGHT
        end_y = by if by else TILE_HEIGHT
        track = upper if ay and by else lower if not ay and not by else middle
        points = [(ax + OUT_X, start_y), (ax + OUT_X, track), (bx + IN_X, track), (bx + IN_X, end_y)]
        length = sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
        routes.append((f"N{(k + 1) % 5 + 1}", points, length))
    return routes


def read_pcells(path, names):
    """The cells that layout/pcells.py wrote, by name; every one of names must be there."""
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    missing = [name for name in names if name not in cells]
    if missing:
        raise SystemExit(f"error: {path} lacks {', '.join(missing)}; run layout/pcells.py first")
    return cells


def draw_core(pcells_path, target):
    cells = read_pcells(pcells_path, PCELLS)
    devices = {name: Device(cells[name]) for name in DEVICES}

    tile = draw_tile(cells, devices)
    core = gdstk.Cell("jqr_core")
    d = Drawing(core, cells)

    # folded loop, tiles 1 2 3 over 5 4, the lower row shifted by half a tile; the rows sit a
    # whole number of unit pitches apart, so that every unit lies on one grid
    top_y = math.ceil((TILE_HEIGHT + TILE_WIDTH / 2 + 2 * MIN_TRACK_OFFSET) / UNIT_PITCH) * UNIT_PITCH
    tiles = [(0.0, top_y), (TILE_WIDTH, top_y), (2 * TILE_WIDTH, top_y),
             (1.5 * TILE_WIDTH, 0.0), (0.5 * TILE_WIDTH, 0.0)]
    for x, y in tiles:
        core.add(gdstk.Reference(tile, (x, y)))
        for row, col in unit_slots():
            strap(d, x, y, row, col)

    # ring wires: Metal4 legs from the straps, Metal3 tracks along the channel
    routes = ring_routes(tiles, top_y)
    for name, points, length in routes:
        d.wire("metal4", points[:2])
        d.wire("metal3", points[1:3])
        d.wire("metal4", points[2:])
        d.place("via_m3_m4", *points[1])
        d.place("via_m3_m4", *points[2])
        if name == "N1":
            d.label("metal3", "TAP", (points[1][0] + points[2][0]) / 2, points[1][1])

    # global nets: the rows' buses joined on Metal4 left of the core, one port label each
    buses = [("VRING", "metal1", VRING_TIE_Y + 0.5, 0.94), ("VSS", "metal1", VSS_Y, 0.72),
             ("VTUNE", "metal2", VTUNE_Y, WIRE), ("CODE2", "metal3", CODE_Y[2], WIRE),
             ("CODE1", "metal3", CODE_Y[1], WIRE), ("CODE0", "metal3", CODE_Y[0], WIRE)]
    stacks = {"metal1": "via_m1_m4", "metal2": "via_m2_m4", "metal3": "via_m3_m4"}
    for index, (net, layer, y, height) in enumerate(buses):
        x = -(index + 1) * LINK_PITCH
        for row_x, row_y in ((0.0, top_y), (0.5 * TILE_WIDTH, 0.0)):
            d.box(layer, x - 0.35, row_y + y - height / 2, row_x, row_y + y + height / 2)
            d.place(stacks[layer], x, row_y + y)
        d.box("metal4", x - 0.2, y, x + 0.2, top_y + y)
        d.label("metal4", net, x, y + top_y / 2)

    write(core, target)
    for name, points, length in routes:
        print(f"ring wire {name}: {length:.2f} um in the channel, plus {TILE_HEIGHT:.2f} um of strap in each tile")


if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")
    draw_core(build / "pcells.gds", build / "jqr_core.gds")
