import ast
import math
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# sizes come from layout/core.py, which this interpreter cannot import (it has no gdstk)


def constants():
    # the module-level constants of layout/core.py, in order, each from the ones before it
    tree = ast.parse(Path(__file__).with_name("core.py").read_text())
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            expression = compile(ast.Expression(node.value), "core.py", "eval")
            try:
                found[node.targets[0].id] = eval(expression, {"__builtins__": {"max": max, "min": min}}, dict(found))
            except (NameError, TypeError, KeyError):
                pass
    return found


def um(value):
    return f"{value:g}u"


def requests(sizes):
    mos = {"stage_pmos": ("pmos", sizes["STAGE_PMOS"]),
           "stage_nmos": ("nmos", sizes["STAGE_NMOS"]),
           "varactor": ("pmos", sizes["VARACTOR"]),
           "keeper": ("pmos", sizes["KEEPER"])}
    for bit, units in sizes["UNITS_PER_GROUP"].items():
        width = sizes["SWITCH_PER_UNIT"] * units
        mos[f"switch{bit}"] = ("nmos", {"w": width, "l": sizes["SWITCH_L"],
                                        "ng": max(1, math.floor(width / sizes["SWITCH_FINGER"] + 0.5))})

    cells = {}
    for name, (pcell, size) in mos.items():
        cells[name] = (pcell, {"w": um(size["w"]), "l": um(size["l"]), "ng": int(size.get("ng", 1))})
    cells["unit"] = ("cmim", {"w": um(sizes["UNIT"]["w"]), "l": um(sizes["UNIT"]["l"])})
    for name, (pcell, size) in sizes["TIES"].items():
        cells[name] = (pcell, {"w": um(size[0]), "l": um(size[1])})
    for name, (bottom, top) in sizes["VIA_STACKS"].items():
        cells[name] = ("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2})
    return cells


def main(target):
    library = db.Library.library_by_name("SG13_dev")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pcells")

    # one PCell at a time, each flattened into a plain cell of its own name
    for name, (pcell, params) in requests(constants()).items():
        declaration = library.layout().pcell_declaration(pcell)
        values = {p.name: p.default for p in declaration.get_parameters()}
        unknown = set(params) - set(values)
        if unknown:
            raise SystemExit(f"error: {pcell} has no parameter {', '.join(sorted(unknown))}")
        values.update(params)
        variant = layout.create_cell(pcell, "SG13_dev", values)
        if variant is None:
            raise SystemExit(f"error: the kit gave no {pcell} cell for {name}")
        plain = layout.create_cell(name)
        plain.copy_tree(variant)
        if plain.bbox().empty():
            raise SystemExit(f"error: {name} ({pcell}) came out empty")
        top.insert(db.CellInstArray(plain.cell_index(), db.Trans()))

    # keep only the plain cells and the holder
    keep = {top.cell_index()} | {inst.cell_index for inst in top.each_inst()}
    for cell in list(layout.each_cell()):
        if cell.cell_index() not in keep:
            layout.delete_cell(cell.cell_index())

    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}: {top.child_instances()} cells")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/layout/pcells.gds"))
