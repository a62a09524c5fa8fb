import ast
import fcntl
import math
import os
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes and deletes fixed files in the temporary folder while it loads,
# so two builds at once (faults run side by side) break each other. One build at a time holds this.
LOCK = Path(tempfile.gettempdir()) / "sg13g2_pycells.lock"

# sizes come from the drawing script, which this interpreter cannot import (it has no gdstk)
ALLOWED = {"max": max, "min": min, "int": int, "round": round, "range": range, "sorted": sorted,
           "math": math}


def constants(script):
    # the drawing script's module-level constants, in order, each from the ones before it
    tree = ast.parse(script.read_text())
    found = {}
    for node in tree.body:
        if isinstance(node, ast.Assign) and len(node.targets) == 1 and isinstance(node.targets[0], ast.Name):
            expression = compile(ast.Expression(node.value), script.name, "eval")
            try:
                found[node.targets[0].id] = eval(expression, {"__builtins__": ALLOWED, **found})
            except (NameError, TypeError, KeyError, AttributeError):
                pass
    return found


def um(value):
    return f"{value:g}u"


def requests(script):
    # PCELLS in the script: name -> (kit PCell, parameters); w, l and the like in um as numbers
    sizes = constants(script)
    if "PCELLS" not in sizes:
        raise SystemExit(f"error: {script} defines no PCELLS that can be read without importing it")
    cells = {}
    for name, (pcell, params) in sizes["PCELLS"].items():
        cells[name] = (pcell, {key: um(value) if isinstance(value, float) else value
                               for key, value in params.items()})
    return cells


def main(script, target):
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    library = db.Library.library_by_name("SG13_dev")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pcells")

    # one PCell at a time, each flattened into a plain cell of its own name
    for name, (pcell, params) in requests(script).items():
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
    if len(sys.argv) != 3:
        raise SystemExit("usage: pcells.py SCRIPT TARGET (the drawing script, the GDS to write)")
    with open(LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        main(Path(sys.argv[1]), Path(sys.argv[2]))
