import argparse
import sys
from collections import defaultdict

import gdstk
import numpy

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}

# LU.b: every part of N+ active outside a well within this distance of a substrate tie (um)
TIE_DISTANCE = 20.0

# rule, layer, least space, then the width and the parallel run that must both be exceeded (um)
WIDE_RULES = ([("M1.e", "Metal1", 0.22, 0.3, 1.0)]
              + [(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)]
              + [(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)]
              + [("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0)])

# rule, cut, and the layers of which one must hold the whole cut. Where the kit's deck measures
# these enclosures it does so only for a cut inside the layer, so a cut that stands partly or wholly
# outside passes there.
CUT_RULES = [("Cnt.c/Cnt.d", "Cont", ["Activ", "GatPoly"]), ("M1.c", "Cont", ["Metal1"]),
             ("V1.c", "Via1", ["Metal1"]), ("M2.c", "Via1", ["Metal2"]),
             ("V2.c", "Via2", ["Metal2"]), ("M3.c", "Via2", ["Metal3"]),
             ("V3.c", "Via3", ["Metal3"]), ("M4.c", "Via3", ["Metal4"]),
             ("V4.c", "Via4", ["Metal4"]), ("M5.c", "Via4", ["Metal5"]),
             ("TV1.c", "TopVia1", ["Metal5"]), ("TV1.d", "TopVia1", ["TopMetal1"])]

# Booleans snap to 1 nm, so every comparison allows 1 nm and round offsets carry enough points
# per circle that their chords stay within it.
GRID = 0.001
ARC_POINTS = 720

NOT_JUDGED = [
    "whether a substrate tie is wired to VSS (lvs judges that)",
    "wells other than NWell, PWell blocks and nSD blocks (N+ is Activ without pSD outside NWell)",
    "spaces inside one shape, such as notches and the inside of a ring",
    "runs between edges that are not parallel, and corner to corner spaces",
    "the TopMetal2 inductor exclusion of TM2.bR",
    "shapes on datatypes other than 0, such as pins",
    "the plain minimum space and width rules (the kit's deck judges them)",
    "the size of the enclosure around a cut that lies inside its layer",
    "endcap enclosures of contacts and vias (such as M2.c1)",
]


class RuleError(Exception):
    pass


def load(path, top, absent):
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error}")
    cells = {cell.name: cell for cell in library.cells}
    if top not in cells:
        raise RuleError(f"{path} has no cell {top} (cells: {', '.join(sorted(cells)) or 'none'})")
    polygons = cells[top].get_polygons()
    if not polygons:
        raise RuleError(f"cell {top} in {path} is empty")

    shapes = defaultdict(list)
    for polygon in polygons:
        shapes[polygon.layer, polygon.datatype].append(polygon)
    layers = {}
    for name, key in LAYERS.items():
        if name in absent:
            if shapes[key]:
                raise RuleError(f"{name} ({key[0]}/{key[1]}) is declared absent but has {len(shapes[key])} shapes")
        elif not shapes[key]:
            raise RuleError(f"{name} ({key[0]}/{key[1]}) has no shapes; "
                            "name it with --absent if the design draws none")
        layers[name] = gdstk.boolean(shapes[key], [], "or", precision=GRID)
    return layers


def box_text(polygons):
    boxes = numpy.array([p.bounding_box() for p in polygons])
    (x0, y0), (x1, y1) = boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)
    return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})"


def area(polygons):
    return sum(p.area() for p in polygons)


def report(rule, what, pieces, digits=3):
    for piece in pieces:
        print(f"violation {rule}: {what}, {box_text([piece])}, {piece.area():.{digits}f} um2")
    return len(pieces)


def beyond(nplus, ties, distance):
    grown = gdstk.offset(ties, distance, join="round", tolerance=ARC_POINTS, precision=GRID, use_union=True)
    return [p for p in gdstk.boolean(nplus, grown, "not", precision=GRID) if p.area() > GRID ** 2]


def tie_distance(layers):
    print(f"rule LU.b: every part of N+ active outside NWell within {TIE_DISTANCE:g} um of a substrate tie")
    nplus = gdstk.boolean(gdstk.boolean(layers["Activ"], layers["pSD"], "not", precision=GRID),
                          layers["NWell"], "not", precision=GRID)
    ties = gdstk.boolean(gdstk.boolean(layers["Activ"], layers["pSD"], "and", precision=GRID),
                         layers["NWell"], "not", precision=GRID)
    print(f"lu_nplus_um2 = {area(nplus):.3f}")
    print(f"lu_ties = {len(ties)}")
    if not nplus:
        print("lu_violations = 0")
        return 0
    if not ties:
        print(f"violation LU.b: no substrate tie for any N+ area, {box_text(nplus)}")
        print(f"lu_uncovered_um2 = {area(nplus):.3f}")
        print("lu_violations = 1")
        return 1

    # worst distance by bisection on the grown ties, to the grid
    boxes = numpy.array([p.bounding_box() for p in nplus + ties])
    low, high = 0.0, numpy.hypot(*(boxes[:, 1].max(axis=0) - boxes[:, 0].min(axis=0))) + GRID
    farthest = nplus
    while high - low > GRID:
        middle = (low + high) / 2
        pieces = beyond(nplus, ties, middle)
        if pieces:
            low, farthest = middle, pieces
        else:
            high = middle
    for piece in farthest:
        print(f"farthest N+ from a tie: {box_text([piece])}")
    print(f"lu_worst_um = {high:.3f}")

    uncovered = beyond(nplus, ties, TIE_DISTANCE + GRID)
    report("LU.b", f"N+ farther than {TIE_DISTANCE:g} um from a tie", uncovered)
    print(f"lu_uncovered_um2 = {area(uncovered):.3f}")
    print(f"lu_violations = {len(uncovered)}")
    return len(uncovered)


def edges(polygon):
    # counterclockwise edges, without the pair of cut edges that joins a hole to its outline
    points = polygon.points
    following = numpy.roll(points, -1, axis=0)
    if (points[:, 0] * following[:, 1] - points[:, 1] * following[:, 0]).sum() < 0:
        points, following = points[::-1], numpy.roll(points[::-1], -1, axis=0)
    starts, ends = points, following
    keys = [tuple(numpy.round(numpy.concatenate([a, b]) / GRID).astype(int)) for a, b in zip(starts, ends)]
    reverse = {key[2:] + key[:2] for key in keys}
    keep = [key not in reverse and numpy.any(a != b) for key, a, b in zip(keys, starts, ends)]
    return starts[keep], ends[keep]


def facing(wide, other, space):
    # pairs of antiparallel edges, the other shape's on the outer side of the wide part's,
    # closer than space; yields the wide edge's direction, the overlap along it and the space
    a0, a1 = edges(wide)
    b0, b1 = edges(other)
    length = numpy.hypot(*(a1 - a0).T)
    along = (a1 - a0) / length[:, None]
    normal = numpy.stack([along[:, 1], -along[:, 0]], axis=1)
    for k in range(len(a0)):
        direction = b1 - b0
        cross = along[k, 0] * direction[:, 1] - along[k, 1] * direction[:, 0]
        antiparallel = (numpy.abs(cross) < GRID * GRID) & (direction @ along[k] < 0)
        gap = (b0 - a0[k]) @ normal[k]
        t_a = a0[k] @ along[k]
        low = numpy.maximum(t_a, b1 @ along[k])
        high = numpy.minimum(t_a + length[k], b0 @ along[k])
        hits = antiparallel & (gap > GRID / 2) & (gap < space - GRID / 2) & (high - low > GRID / 2)
        for j in numpy.flatnonzero(hits):
            yield along[k], normal[k], a0[k], low[j], high[j], gap[j]


def runs(wide, other, space):
    # merge the facing overlaps along each direction into runs: (length, least space, corners)
    by_direction = defaultdict(list)
    for along, normal, start, low, high, gap in facing(wide, other, space):
        corners = [start + (t - start @ along) * along + g * normal for t in (low, high) for g in (0, gap)]
        by_direction[tuple(numpy.round(along, 6))].append((low, high, gap, corners))
    for pieces in by_direction.values():
        pieces.sort(key=lambda piece: piece[0])
        merged = [list(pieces[0])]
        for low, high, gap, corners in pieces[1:]:
            if low <= merged[-1][1] + GRID:
                merged[-1][1] = max(merged[-1][1], high)
                merged[-1][2] = min(merged[-1][2], gap)
                merged[-1][3] = merged[-1][3] + corners
            else:
                merged.append([low, high, gap, corners])
        for low, high, gap, corners in merged:
            yield high - low, gap, numpy.array(corners)


def wide_space(layers, rule, layer, space, width, run):
    name = rule.lower().replace(".", "_")
    print(f"rule {rule}: {layer} space at least {space:g} um beside a line wider than {width:g} um "
          f"over a run above {run:g} um")
    shapes = layers[layer]
    boxes = numpy.array([p.bounding_box() for p in shapes]).reshape(-1, 2, 2)
    wide_lines, found = 0, {}
    for i, shape in enumerate(shapes):
        inner = gdstk.offset(shape, -width / 2, join="miter", precision=GRID)
        wide = gdstk.offset(inner, width / 2, join="miter", precision=GRID, use_union=True)
        wide = gdstk.boolean(wide, shape, "and", precision=GRID)
        if not wide:
            continue
        wide_lines += 1
        for part in wide:
            (x0, y0), (x1, y1) = part.bounding_box()
            near = ((boxes[:, 0, 0] < x1 + space) & (boxes[:, 1, 0] > x0 - space)
                    & (boxes[:, 0, 1] < y1 + space) & (boxes[:, 1, 1] > y0 - space))
            for j in numpy.flatnonzero(near):
                if j == i:
                    continue
                for length, gap, corners in runs(part, shapes[j], space):
                    if length <= run + GRID / 2:
                        continue
                    (x0, y0), (x1, y1) = corners.min(axis=0), corners.max(axis=0)
                    # a space between two wide lines is found from both sides, so keep it once
                    key = (min(i, j), max(i, j)) + tuple(numpy.round([x0, y0, x1, y1], 3))
                    found[key] = (f"violation {rule}: {layer} space {gap:.3f} um over a run of {length:.3f} um, "
                                  f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    for text in found.values():
        print(text)
    print(f"{name}_wide_lines = {wide_lines}")
    print(f"{name}_violations = {len(found)}")
    return len(found)


def cut_inside(layers, rule, cut, holders):
    name = rule.lower().replace(".", "_").replace("/", "_")
    print(f"rule {rule}: every {cut} lies wholly inside {' or '.join(holders)}")
    holder = gdstk.boolean([p for layer in holders for p in layers[layer]], [], "or", precision=GRID)
    outside = [p for p in gdstk.boolean(layers[cut], holder, "not", precision=GRID) if p.area() > GRID ** 2]
    report(rule, f"{cut} outside {' or '.join(holders)}", outside, digits=4)
    print(f"{name}_cuts = {len(layers[cut])}")
    print(f"{name}_outside = {len(outside)}")
    return len(outside)


def main():
    parser = argparse.ArgumentParser(description="LU.b, the wide-metal spacing rules and cuts inside their "
                                                 "layers, measured on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("cell", help="top cell, judged flattened")
    parser.add_argument("--absent", nargs="*", default=[], choices=sorted(LAYERS),
                        help="layers the design draws none of; any other missing layer is an error")
    options = parser.parse_args()

    try:
        layers = load(options.gds, options.cell, set(options.absent))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    violations = 0
    if "Activ" in options.absent:
        print("rule LU.b: no Activ drawn, nothing to judge")
    else:
        violations += tie_distance(layers)
    for rule in WIDE_RULES:
        if rule[1] in options.absent:
            print(f"rule {rule[0]}: no {rule[1]} drawn, nothing to judge")
        else:
            violations += wide_space(layers, *rule)

    for rule in CUT_RULES:
        if rule[1] in options.absent:
            print(f"rule {rule[0]}: no {rule[1]} drawn, nothing to judge")
        else:
            violations += cut_inside(layers, *rule)

    for text in NOT_JUDGED:
        print(f"not judged: {text}")
    print(f"violations = {violations}")
    print("rules " + ("FAIL" if violations else "PASS"))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
