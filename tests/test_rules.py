import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

RULES = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
          "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


def draw(path, boxes, cell="top"):
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    top = library.new_cell(cell)
    for layer, corner, opposite in boxes:
        number, datatype = LAYERS[layer]
        top.add(gdstk.rectangle(corner, opposite, layer=number, datatype=datatype))
    library.write_gds(str(path))
    return path


def check(tmp_path, boxes, absent=None, cell="top"):
    path = draw(tmp_path / "case.gds", boxes)
    if absent is None:
        absent = sorted(set(LAYERS) - {layer for layer, _, _ in boxes})
    command = [sys.executable, str(RULES), str(path), cell] + (["--absent", *absent] if absent else [])
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = ([-+0-9.einf]+)$", result.stdout, re.MULTILINE)}
    return result, figures


def tie(x, y):
    return [("Activ", (x, y), (x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2), (x + 1.2, y + 1.2))]


def strip(length):
    return [("Activ", (0, 0), (length, 1))]


# latch-up tie distance

def test_short_strip_beside_tie_passes(tmp_path):
    result, figures = check(tmp_path, strip(10) + tie(12, 0))
    assert result.returncode == 0, result.stdout
    assert figures["lu_worst_um"] == pytest.approx(12.0, abs=0.002)
    assert figures["lu_nplus_um2"] == pytest.approx(10.0, abs=0.001)
    assert figures["lu_ties"] == 1
    assert figures["lu_violations"] == 0
    assert "not judged: whether a substrate tie is wired to VSS" in result.stdout


def test_long_strip_with_tie_past_one_end_fails(tmp_path):
    # the kit's deck passes this strip, since its near end touches the grown tie
    result, figures = check(tmp_path, strip(40) + tie(42, 0))
    assert result.returncode == 1
    assert figures["lu_worst_um"] == pytest.approx(42.0, abs=0.002)
    assert figures["lu_uncovered_um2"] == pytest.approx(22.0, abs=0.01)
    assert figures["lu_violations"] == 1
    place = re.search(r"violation LU\.b: .*\((\S+), (\S+)\) to \((\S+), (\S+)\)", result.stdout)
    assert [float(value) for value in place.groups()] == pytest.approx([0, 0, 22, 1], abs=0.002)


@pytest.mark.parametrize("reach, code", [(19.9, 0), (20.1, 1)])
def test_tie_distance_threshold(tmp_path, reach, code):
    result, figures = check(tmp_path, strip(10) + tie(reach, 0))
    assert result.returncode == code, result.stdout
    assert figures["lu_worst_um"] == pytest.approx(reach, abs=0.002)


def test_diagonal_distance_is_euclidean(tmp_path):
    # the farthest corner of the N+ square lies 12 um across and about 16 um below the tie's corner
    result, figures = check(tmp_path, [("Activ", (0, 0), (1, 1))] + tie(12, 16.1))
    assert figures["lu_worst_um"] == pytest.approx((12 ** 2 + 16.1 ** 2) ** 0.5, abs=0.002)
    assert result.returncode == 1
    result, figures = check(tmp_path, [("Activ", (0, 0), (1, 1))] + tie(12, 15.9))
    assert figures["lu_worst_um"] == pytest.approx((12 ** 2 + 15.9 ** 2) ** 0.5, abs=0.002)
    assert result.returncode == 0, result.stdout


def test_nplus_without_any_tie_fails(tmp_path):
    result, figures = check(tmp_path, strip(5) + [("pSD", (50, 50), (51, 51))])
    assert result.returncode == 1
    assert "no substrate tie" in result.stdout
    assert figures["lu_uncovered_um2"] == pytest.approx(5.0, abs=0.001)


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    boxes = strip(40) + [("NWell", (-1, -1), (41, 2))] + tie(100, 0)
    result, figures = check(tmp_path, boxes)
    assert result.returncode == 0, result.stdout
    assert figures["lu_nplus_um2"] == 0


def test_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = strip(5) + tie(6, 0) + [("NWell", (5.5, -0.5), (7.5, 1.5))]
    result, figures = check(tmp_path, boxes)
    assert result.returncode == 1
    assert figures["lu_ties"] == 0


# spacing beside wide lines

def pair(layer, width, space, run, other_width=0.2, length=5.0):
    # a line of width beside a narrow one that faces it over run, centred on its length
    start = (length - run) / 2
    return [(layer, (0, 0), (width, length)),
            (layer, (width + space, start), (width + space + other_width, start + run))]


def rule_name(layer, kind="e"):
    return {"Metal1": "m1", "TopMetal2": "tm2"}.get(layer, "m" + layer[-1]) + "_" + kind


@pytest.mark.parametrize("width", [0.31, 0.4])
@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, width, space, code):
    result, figures = check(tmp_path, pair("Metal1", width, space, 3.0))
    assert result.returncode == code, result.stdout
    assert figures["m1_e_violations"] == code
    assert figures["m1_e_wide_lines"] == 1


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, code", [(0.23, 1), (0.25, 0)])
def test_upper_metal_wide_space(tmp_path, layer, space, code):
    result, figures = check(tmp_path, pair(layer, 0.5, space, 3.0))
    assert result.returncode == code, result.stdout
    assert figures[rule_name(layer) + "_violations"] == code
    assert figures["violations"] == code
    if code:
        assert f"violation M{layer[-1]}.e: {layer} space {space:.3f} um over a run of 3.000 um" in result.stdout


def test_metal1_uses_its_own_space(tmp_path):
    # 0.23 um meets Metal1's 0.22 um and would fail the 0.24 um of the upper metals
    result, figures = check(tmp_path, pair("Metal1", 0.4, 0.23, 3.0))
    assert result.returncode == 0, result.stdout


@pytest.mark.parametrize("run, code", [(0.99, 0), (1.01, 1)])
def test_parallel_run_threshold(tmp_path, run, code):
    result, figures = check(tmp_path, pair("Metal2", 0.5, 0.21, run))
    assert result.returncode == code, result.stdout
    assert figures["m2_e_violations"] == code


def test_run_counts_only_the_overlap(tmp_path):
    # a 3 um neighbour shifted so that it overlaps the wide line by 0.9 um
    boxes = [("Metal2", (0, 0), (0.5, 5)), ("Metal2", (0.71, 4.1), (0.91, 7.1))]
    result, figures = check(tmp_path, boxes)
    assert result.returncode == 0, result.stdout


def test_jog_does_not_split_a_run(tmp_path):
    # the neighbour steps 10 nm away halfway, so each of its two edges faces the wide line for 0.8 um
    boxes = [("Metal2", (0, 0), (0.5, 5)), ("Metal2", (0.71, 1.0), (0.91, 1.8)), ("Metal2", (0.72, 1.8), (0.92, 2.6))]
    result, figures = check(tmp_path, boxes)
    assert figures["m2_e_violations"] == 1
    assert "space 0.210 um over a run of 1.600 um" in result.stdout


@pytest.mark.parametrize("layer, width", [("Metal1", 0.3), ("Metal3", 0.39)])
def test_narrow_line_passes_at_small_space(tmp_path, layer, width):
    result, figures = check(tmp_path, pair(layer, width, 0.18, 4.0, other_width=width))
    assert result.returncode == 0, result.stdout
    assert figures[rule_name(layer) + "_wide_lines"] == 0


def test_horizontal_lines(tmp_path):
    boxes = [(layer, (y0, x0), (y1, x1)) for layer, (x0, y0), (x1, y1) in pair("Metal1", 0.4, 0.21, 3.0)]
    result, figures = check(tmp_path, boxes)
    assert figures["m1_e_violations"] == 1


def test_notch_inside_one_shape_is_not_judged(tmp_path):
    boxes = [("Metal2", (0, 0), (0.5, 5)), ("Metal2", (0.7, 0), (0.9, 5)), ("Metal2", (0, -0.5), (0.9, 0))]
    result, figures = check(tmp_path, boxes)
    assert result.returncode == 0, result.stdout
    assert "not judged: spaces inside one shape" in result.stdout


def test_touching_shapes_are_one_shape(tmp_path):
    boxes = [("Metal1", (0, 0), (0.4, 5)), ("Metal1", (0.4, 0), (0.6, 5))]
    result, figures = check(tmp_path, boxes)
    assert result.returncode == 0, result.stdout
    assert figures["m1_e_wide_lines"] == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal4"])
@pytest.mark.parametrize("width, space, run, code", [(10.5, 0.5, 11.0, 1), (10.5, 0.65, 11.0, 0),
                                                     (9.5, 0.5, 11.0, 0), (10.5, 0.5, 9.5, 0)])
def test_very_wide_space(tmp_path, layer, width, space, run, code):
    result, figures = check(tmp_path, pair(layer, width, space, run, length=12.0))
    assert result.returncode == code, result.stdout
    assert figures[rule_name(layer, "f") + "_violations"] == code
    assert figures[rule_name(layer, "e") + "_violations"] == 0


@pytest.mark.parametrize("width, space, run, code", [(6.0, 4.5, 55.0, 1), (6.0, 5.5, 55.0, 0),
                                                     (4.8, 4.5, 55.0, 0), (6.0, 4.5, 45.0, 0),
                                                     (6.0, 2.6, 55.0, 1)])
def test_topmetal2_wide_space(tmp_path, width, space, run, code):
    result, figures = check(tmp_path, pair("TopMetal2", width, space, run, other_width=2.0, length=60.0))
    assert result.returncode == code, result.stdout
    assert figures["tm2_br_violations"] == code


def test_violation_between_two_wide_lines_counts_once(tmp_path):
    result, figures = check(tmp_path, pair("Metal2", 0.5, 0.22, 5.0, other_width=0.5))
    assert figures["m2_e_violations"] == 1
    assert figures["m2_e_wide_lines"] == 2


# inputs that cannot be judged

def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("not a GDS stream\n")
    result = subprocess.run([sys.executable, str(RULES), str(path), "top"], capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(RULES), str(tmp_path / "none.gds"), "top"],
                            capture_output=True, text=True)
    assert result.returncode == 2


def test_missing_top_cell_fails(tmp_path):
    result, _ = check(tmp_path, strip(5) + tie(6, 0), cell="jqr_core")
    assert result.returncode == 2
    assert "has no cell jqr_core" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    result, _ = check(tmp_path, [], absent=[])
    assert result.returncode == 2
    assert "is empty" in result.stderr


def test_missing_layer_fails(tmp_path):
    result, _ = check(tmp_path, strip(5) + tie(6, 0), absent=["Metal1"])
    assert result.returncode == 2
    assert "GatPoly (5/0) has no shapes" in result.stderr


def test_absent_layer_that_is_drawn_fails(tmp_path):
    result, _ = check(tmp_path, strip(5) + tie(6, 0), absent=list(LAYERS))
    assert result.returncode == 2
    assert "declared absent" in result.stderr


# cuts inside their layers

def top_via(y):
    # a TopVia1 at (0, y) under a 2 um TopMetal1 bar along x, on a Metal5 island
    return [("Metal5", (-0.5, y - 0.5), (0.5, y + 0.5)), ("TopVia1", (-0.21, y - 0.21), (0.21, y + 0.21)),
            ("TopMetal1", (-5, -1), (5, 1))]


def test_top_via_on_the_bar_passes(tmp_path):
    result, figures = check(tmp_path, top_via(0.0))
    assert result.returncode == 0, result.stdout
    assert figures["tv1_d_cuts"] == 1
    assert figures["tv1_d_outside"] == 0
    assert figures["tv1_c_outside"] == 0


def test_top_via_off_the_edge_of_the_bar_fails(tmp_path):
    # the via centred on the bar's edge, which the kit's deck passes
    result, figures = check(tmp_path, top_via(1.0))
    assert result.returncode == 1
    assert figures["tv1_d_outside"] == 1
    assert figures["tv1_c_outside"] == 0
    place = re.search(r"violation TV1\.d: TopVia1 outside TopMetal1, \((\S+), (\S+)\) to \((\S+), (\S+)\)",
                      result.stdout)
    assert [float(value) for value in place.groups()] == pytest.approx([-0.21, 1.0, 0.21, 1.21], abs=0.002)


def test_via_without_metal_above_fails(tmp_path):
    boxes = [("Metal1", (0, 0), (1, 1)), ("Via1", (0.4, 0.4), (0.59, 0.59)), ("Metal2", (5, 5), (6, 6))]
    result, figures = check(tmp_path, boxes)
    assert result.returncode == 1
    assert figures["m2_c_outside"] == 1
    assert figures["v1_c_outside"] == 0


def test_contact_on_poly_or_active_passes(tmp_path):
    boxes = [("GatPoly", (0, 0), (0.5, 0.5)), ("Cont", (0.2, 0.2), (0.36, 0.36)),
             ("Activ", (2, 0), (2.5, 0.5)), ("Cont", (2.2, 0.2), (2.36, 0.36)),
             ("pSD", (1.8, -0.2), (2.7, 0.7)), ("Metal1", (0, 0), (2.5, 0.5))]
    result, figures = check(tmp_path, boxes)
    assert figures["cnt_c_cnt_d_cuts"] == 2
    assert figures["cnt_c_cnt_d_outside"] == 0
    assert figures["m1_c_outside"] == 0


def test_cut_layer_declared_absent_is_not_judged(tmp_path):
    result, figures = check(tmp_path, strip(10) + tie(12, 0))
    assert result.returncode == 0, result.stdout
    assert "rule TV1.d: no TopVia1 drawn, nothing to judge" in result.stdout
    assert "tv1_d_outside" not in figures
