import math
import sys
from pathlib import Path

import gdstk

from core import Drawing, snap, strip_via, write

AREA_BUDGET = 55000.0

# floorplan (um): the source mirrored at the left, so that its VRING strap and EN track face the
# other blocks; the restorer beside it, just above the VRING run; the core at the right with its
# buses facing the restorer; the VSS strap along the bottom edge, the VDD strap along the top
STRAP = 5.0
STRAP_SPACE = 1.2
VIA_BAND = 1.9
SOURCE_Y = STRAP + STRAP_SPACE
SOURCE_GAP = 2.0
RESTORER_LIFT = 0.4
CORE_GAP = 3.0
CORE_Y = 11.0
VRING_WIDTH = 4.0
TAP_WIDTH = 2.0
WIRE = 0.3
STACK = 1.2

# VSS tabs from the source's rail and VDD tabs from its Metal5 sheet (x). Each strap is a clear
# TopMetal1 band along the edge, and every TopVia1 sits in a tab off the band: with TopVia1s in the
# band itself, Magic's abstract cut the pin down to the span between the two via columns around the
# label, while a clear band comes out as one pin along the whole edge.
SOURCE_VSS_TABS = [12.0, 52.0, 92.0, 132.0, 185.0]
SOURCE_VDD_TABS = [62.0, 97.0, 132.0, 167.0, 200.0]
TAB = 3.0

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
PITCH = {"via1": 0.48, "via2": 0.48, "via3": 0.48, "via4": 0.48, "topvia1": 0.84}
LABEL = {"metal2": (10, 25), "metal4": (50, 25), "topmetal1": (126, 25)}
SIGNAL_PINS = ["VTUNE", "CODE2", "CODE1", "CODE0"]


def label(d, layer, text, x, y):
    layer, texttype = LABEL[layer]
    d.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


def read_leaf(build, name):
    # the drawn block and its kit cells, each kit cell renamed after its block, since the three
    # blocks' GDS files reuse names such as vss_tie and via_m1_m4 for cells that differ
    library = gdstk.read_gds(str(build / f"{name}.gds"))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"error: {build / name}.gds holds no cell {name}; run its drawing script first")
    for cell in library.cells:
        if cell.name != name:
            cell.name = f"{name}_{cell.name}"
    return cells[name]


class Leaf:
    # a placed block: its ports found under its own labels, in the top's coordinates

    def __init__(self, cell, x, y, mirrored=False):
        self.cell, self.x, self.y, self.mirrored = cell, x, y, mirrored
        self.polygons = cell.get_polygons()
        self.labels = {text.text: text for text in cell.get_labels(depth=0)}

    def point(self, x, y):
        return (self.x - x if self.mirrored else self.x + x), self.y + y

    def box(self, box):
        (x0, y0), (x1, y1) = box
        (u0, v0), (u1, v1) = self.point(x0, y0), self.point(x1, y1)
        return min(u0, u1), min(v0, v1), max(u0, u1), max(v0, v1)

    def bounds(self):
        return self.box(self.cell.bounding_box())

    def text(self, name):
        if name not in self.labels:
            raise SystemExit(f"error: {self.cell.name} has no label {name}")
        return self.labels[name]

    def port(self, name):
        # the drawn shape under the block's label, as (x0, y0, x1, y1)
        text = self.text(name)
        found = [p for p in self.polygons if p.layer == text.layer and p.datatype == 0
                 and gdstk.inside([text.origin], [p])[0]]
        if not found:
            raise SystemExit(f"error: the label {name} of {self.cell.name} lies on no shape")
        return self.box(max(found, key=lambda p: p.area()).bounding_box())

    def label_point(self, name):
        return self.point(*self.text(name).origin)

    def reference(self):
        if self.mirrored:
            return gdstk.Reference(self.cell, (self.x, self.y), rotation=math.pi, x_reflection=True)
        return gdstk.Reference(self.cell, (self.x, self.y))

    def holds(self, layer, x, y):
        local = ((self.x - x) if self.mirrored else (x - self.x), y - self.y)
        return any(p.layer == layer and p.datatype == 0 and gdstk.inside([local], [p])[0]
                   for p in self.polygons)


def cut_field(d, kind, x0, y0, x1, y1):
    # as many cuts as the box holds on the kind's pitch, centred in it
    size = 0.42 if kind == "topvia1" else 0.19
    pitch = PITCH[kind]
    columns = max(1, math.floor((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, math.floor((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    bottom = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            d.cut(kind, left + column * pitch, bottom + row * pitch)


def stack(d, x, y, bottom, top, size=STACK):
    # a pad on every metal from bottom to top, 2 x 2 cuts between them and one TopVia1
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        pad = max(size, 1.64) if metal == "topmetal1" else size
        d.box(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for via in VIAS[first:last]:
        if via == "topvia1":
            d.cut(via, x, y)
        else:
            for dx in (-0.24, 0.24):
                for dy in (-0.24, 0.24):
                    d.cut(via, x + dx, y + dy)


def draw_vco(build, target):
    source_cell = read_leaf(build, "jqr_isrc")
    restorer_cell = read_leaf(build, "jqr_restorer")
    core_cell = read_leaf(build, "jqr_core")
    top = gdstk.Cell("jqr_vco")
    d = Drawing(top, {})

    # the source, mirrored so that its VRING strap and its EN track come to its right side
    (_, sy0), (sx1, _) = source_cell.bounding_box()
    source = Leaf(source_cell, sx1, SOURCE_Y - sy0, mirrored=True)
    source_box = source.bounds()

    # VRING leaves the top of the source's strap on a wide Metal4 run, under the restorer
    strap = source.port("VRING")
    run = (strap[3] - VRING_WIDTH, strap[3])

    # the restorer just above the run, the core beyond it
    (rx0, ry0), _ = restorer_cell.bounding_box()
    restorer = Leaf(restorer_cell, source_box[2] + SOURCE_GAP - rx0, run[1] + RESTORER_LIFT - ry0)
    restorer_box = restorer.bounds()
    (cx0, _), _ = core_cell.bounding_box()
    core = Leaf(core_cell, restorer_box[2] + CORE_GAP - cx0, CORE_Y)
    core_box = core.bounds()
    for leaf in (source, restorer, core):
        top.add(leaf.reference())

    width = core_box[2]
    vdd_y = max(source_box[3], core_box[3], restorer_box[3]) + STRAP_SPACE
    height = vdd_y + STRAP

    # VRING: Metal4 from the strap to the gap before the core, Metal5 over the core's buses, down
    # onto its VRING bus
    bar = core.port("VRING")
    turn = (restorer_box[2] + 0.6, core_box[0] - 0.5)
    d.box("metal4", strap[0], run[0], turn[1], run[1])
    d.box("metal5", turn[0], run[0], bar[2] + 0.3, run[1])
    cut_field(d, "via4", turn[0] + 0.1, run[0] + 0.1, turn[1] - 0.1, run[1] - 0.1)
    cut_field(d, "via4", bar[0] + 0.1, run[0] + 0.1, bar[2] - 0.1, run[1] - 0.1)

    # TAP: the restorer's IN plate out on TopMetal1, straight to the core's N1 strap, which is the
    # Metal4 leg that rises from the TAP track's left end into the first tile
    plate = restorer.port("IN")
    tap_y = (plate[1] + plate[3]) / 2
    track = core.port("TAP")
    leg_x = track[0] + 0.2
    if not core.holds(50, leg_x, tap_y):
        raise SystemExit(f"error: the TAP wire at y {tap_y:.2f} misses the core's N1 strap; move CORE_Y")
    d.box("topmetal1", plate[2] - 1.0, tap_y - TAP_WIDTH / 2, leg_x + 0.82, tap_y + TAP_WIDTH / 2)
    d.box("metal5", leg_x - 0.4, tap_y - 0.6, leg_x + 0.4, tap_y + 0.6)
    cut_field(d, "via4", leg_x - 0.1, tap_y - 0.5, leg_x + 0.1, tap_y + 0.5)
    d.cut("topvia1", leg_x, tap_y)

    # EN: down from the restorer's enable gate on Metal2 to the bottom edge, with a branch to the
    # source's EN track
    en_x, en_y = restorer.label_point("EN")
    d.cut("via1", en_x, en_y)
    d.box("metal2", en_x - WIRE / 2, 0, en_x + WIRE / 2, en_y + 0.2)
    en_track = source.port("EN")
    d.box("metal2", en_track[2] - 0.3, en_track[1], en_x, en_track[3])
    label(d, "metal2", "EN", en_x, 0.5)

    # OUT: up from the buffer's drain on Metal2 to the top edge
    out_x, out_y = restorer.label_point("OUT")
    strip_via(d, out_x, out_y)
    d.box("metal2", out_x - WIRE / 2, out_y - 0.2, out_x + WIRE / 2, height)
    label(d, "metal2", "OUT", out_x, height - 0.5)

    # IREF: the source's riser carried down to the bottom edge
    iref = source.port("IREF")
    d.box("metal4", iref[0], 0, iref[2], iref[1] + 0.2)
    label(d, "metal4", "IREF", (iref[0] + iref[2]) / 2, 0.5)

    # VTUNE and the codes: the core's buses carried down to the bottom edge
    for name in SIGNAL_PINS:
        bus = core.port(name)
        d.box("metal4", bus[0], 0, bus[2], bus[1] + 0.2)
        label(d, "metal4", name, (bus[0] + bus[2]) / 2, 0.5)

    # VSS strap: the source's rail through tabs, the core's VSS bus carried down onto it, and the
    # restorer's rail out east to a Metal3 riser in the gap before the core
    band = STRAP - VIA_BAND
    vss_y = STRAP - VIA_BAND / 2
    d.box("topmetal1", 0, 0, width, band)
    source_rail = source.port("VSS")
    bus = core.port("VSS")
    bus_x = (bus[0] + bus[2]) / 2
    rail = restorer.port("VSS")
    riser_x = restorer_box[2] + CORE_GAP / 2
    for x in SOURCE_VSS_TABS + [bus_x, riser_x]:
        d.box("topmetal1", x - 0.82, band - 0.5, x + 0.82, vss_y + 0.82)
    for x in SOURCE_VSS_TABS:
        d.box("metal1", x - STACK / 2, vss_y, x + STACK / 2, source_rail[3])
        stack(d, x, vss_y, "metal1", "topmetal1")
    d.box("metal4", bus[0], vss_y, bus[2], bus[1] + 0.2)
    stack(d, bus_x, vss_y, "metal4", "topmetal1", size=0.8)
    rail_y = (rail[1] + rail[3]) / 2
    d.box("metal1", rail[2] - 0.5, rail[1], riser_x, rail[3])
    stack(d, riser_x, rail_y, "metal1", "metal3")
    d.box("metal3", riser_x - 0.5, vss_y, riser_x + 0.5, rail_y)
    stack(d, riser_x, vss_y, "metal3", "topmetal1")
    label(d, "topmetal1", "VSS", width / 2, band / 2)

    # VDD strap: Metal5 tabs up from the source's sheet; the restorer's rail on Metal1 west to a
    # stack in the gap and on to the sheet on Metal5
    d.box("topmetal1", 0, vdd_y + VIA_BAND, width, height)
    sheet = source.port("VDD")
    for x in SOURCE_VDD_TABS:
        if not sheet[0] + TAB / 2 <= x <= sheet[2] - TAB / 2:
            raise SystemExit(f"error: the VDD tab at x {x} is off the source's sheet")
        d.box("metal5", x - TAB / 2, sheet[3] - 0.5, x + TAB / 2, vdd_y + VIA_BAND)
        d.box("topmetal1", x - TAB / 2, vdd_y, x + TAB / 2, vdd_y + VIA_BAND + 0.5)
        cut_field(d, "topvia1", x - TAB / 2 + 0.42, vdd_y + 0.42, x + TAB / 2 - 0.42, vdd_y + VIA_BAND - 0.1)
    rail = restorer.port("VDD")
    gap_x = (source_box[2] + restorer_box[0]) / 2
    feed_y = rail[1] + 0.175
    d.box("metal1", gap_x, rail[1], rail[0] + 0.3, rail[1] + 0.35)
    stack(d, gap_x, feed_y, "metal1", "metal5", size=0.8)
    d.box("metal5", sheet[2] - 0.5, feed_y - 0.4, gap_x, feed_y + 0.4)
    label(d, "topmetal1", "VDD", width / 2, (vdd_y + VIA_BAND + height) / 2)

    write(top, target, AREA_BUDGET)
    for name, leaf in (("jqr_isrc", source), ("jqr_restorer", restorer), ("jqr_core", core)):
        x0, y0, x1, y1 = leaf.bounds()
        print(f"{name}: ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}){', mirrored' if leaf.mirrored else ''}")
    print(f"VRING run: {(bar[0] + bar[2]) / 2 - (strap[0] + strap[2]) / 2:.2f} um, {VRING_WIDTH:.1f} um wide")
    print(f"TAP wire: {leg_x - plate[2]:.2f} um of TopMetal1 from the IN plate to the N1 strap")


if __name__ == "__main__":
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout")
    draw_vco(build, build / "jqr_vco.gds")
