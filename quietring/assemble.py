"""Top-level netlist of the oscillator with a chosen view of each block."""

import argparse
import os
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from quietring.netlist import NetlistError, call_errors, read_netlist, where

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "ip" / "vco.sp"
EXTRACTED = ROOT / "build" / "extracted"
MERGED = ROOT / "build" / "merged"
VIEWS = ("schematic", "extracted", "merged")
WRITERS = {"extracted": "signoff extract writes it", "merged": "make merged writes it"}


class AssemblyError(Exception):
    def __init__(self, messages):
        self.messages = list(messages)
        super().__init__("\n".join(self.messages))


@dataclass
class Block:
    name: str
    view: str
    file: Path
    ports: tuple


@dataclass
class Assembly:
    source: Path
    cell: object
    blocks: dict
    includes: list

    @property
    def views(self):
        return {name: block.view for name, block in self.blocks.items()}

    def text(self, command=None):
        lines = [f"* {self.cell.name} assembled from {shown(self.source)}",
                 "* views: " + " ".join(f"{name}={view}" for name, view in self.views.items())]
        if command:
            lines.append(f"* command: {command}")
        lines += [f".include {path}" for path in self.includes]
        lines += ["", self.cell.header, *self.cell.body, f".ends {self.cell.name}", ""]
        return "\n".join(lines)


def shown(path):
    try:
        return str(Path(path).relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def parse_views(items):
    views = {}
    for item in items:
        block, separator, view = item.partition("=")
        block, view = block.strip().lower(), view.strip().lower()
        if not separator or not block or not view:
            raise AssemblyError([f"--view {item}: expected BLOCK=VIEW"])
        if view not in VIEWS:
            raise AssemblyError([f"--view {item}: {block}: unknown view {view} (one of {', '.join(VIEWS)})"])
        if block in views and views[block] != view:
            raise AssemblyError([f"{block}: two views asked for, {views[block]} and {view}"])
        views[block] = view
    return views


def port_errors(block, view, schematic, found):
    """Messages for every way the ports of a view differ from the schematic's."""
    errors = []
    checked = [("schematic", schematic.ports, schematic)]
    if found is not schematic:
        checked.append((f"{view} view", found.ports, found))
    for label, ports, subcircuit in checked:
        repeated = sorted({port for port in ports if ports.count(port) > 1})
        if repeated:
            errors.append(f"{block}: duplicate port {' '.join(repeated)} in the {label} "
                          f"({where(shown(subcircuit.file), subcircuit.line)})")
    if found is schematic or errors:
        return errors

    location = f"{view} view ({where(shown(found.file), found.line)})"
    missing = [port for port in schematic.ports if port not in found.ports]
    extra = [port for port in found.ports if port not in schematic.ports]
    if missing:
        errors.append(f"{block}: missing port {' '.join(missing)} in the {location}")
    if extra:
        errors.append(f"{block}: extra port {' '.join(extra)} in the {location}, not in the schematic")
    if not missing and not extra and found.ports != schematic.ports:
        errors.append(f"{block}: reordered ports in the {location}: {' '.join(found.ports)}, "
                      f"the schematic has {' '.join(schematic.ports)}")
    return errors


def top_cell(netlist):
    own = [subcircuit for subcircuit in netlist.subcircuits.values() if subcircuit.file == netlist.path]
    if len(own) != 1:
        names = ", ".join(subcircuit.name for subcircuit in own) or "none"
        raise AssemblyError([f"{shown(netlist.path)}: a top file defines exactly one cell, this one defines {names}"])
    cell = own[0]

    errors = []
    for file, number, text in netlist.commands:
        if file == netlist.path:
            errors.append(f"{where(shown(file), number)}: the top file holds only includes and its cell: {text}")
    for instance in netlist.instances:
        if instance.file == netlist.path:
            errors.append(f"{where(shown(instance.file), instance.line)}: instance {instance.name} outside {cell.name}")
    for instance in cell.instances:
        if instance.kind != "x":
            errors.append(f"{where(shown(instance.file), instance.line)}: {cell.name} holds a device "
                          f"({instance.name}); the top level holds only instances of blocks")
    if not cell.instances:
        errors.append(f"{shown(netlist.path)}: {cell.name} holds no instance")
    if errors:
        raise AssemblyError(errors)
    return cell


def assemble(top=TOP, views=None, extracted=EXTRACTED, merged=MERGED):
    """The include lines and top cell for the given views, after every port and instance check."""
    views = dict(views or {})
    folders = {"extracted": Path(extracted), "merged": Path(merged)}
    try:
        netlist = read_netlist(top)
    except NetlistError as error:
        raise AssemblyError([str(error)]) from None
    cell = top_cell(netlist)
    used = list(dict.fromkeys(instance.model for instance in cell.instances))

    errors = []
    for block in views:
        if block not in used:
            errors.append(f"{block}: --view names no block of {cell.name} (blocks: {', '.join(used)})")
    if cell.name in used:
        errors.append(f"{cell.name} instantiates itself")

    # each block's view, and the schematic it is held against
    chosen = {}
    for block in used:
        view = views.get(block, "schematic")
        schematic = netlist.subcircuits.get(block)
        users = ", ".join(f"{instance.name} at {where(shown(instance.file), instance.line)}"
                          for instance in cell.instances if instance.model == block)
        if schematic is None:
            errors.append(f"{block}: no view; no file included by {shown(netlist.path)} defines it "
                          f"(used by {users})")
            continue
        if view == "schematic":
            chosen[block] = schematic
            continue
        path = folders[view] / f"{block}.spice"
        if not path.is_file():
            errors.append(f"{block}: the {view} view {shown(path)} is missing "
                          f"({WRITERS[view]}); no other view is taken in its place")
            continue
        try:
            found = read_netlist(path).subcircuits
        except NetlistError as error:
            errors.append(f"{block}: {view} view: {error}")
            continue
        if block not in found:
            errors.append(f"{block}: the {view} view {shown(path)} does not define {block}")
            continue
        chosen[block] = found[block]
    if errors:
        raise AssemblyError(errors)

    for block, subcircuit in chosen.items():
        errors += port_errors(block, views.get(block, "schematic"), netlist.subcircuits[block], subcircuit)

    # the top's own includes stay unless they hold a block taken in another view
    includes = []
    for include in netlist.includes:
        defined = read_netlist(include.path).subcircuits
        held = [block for block in used if block in defined]
        replaced = [block for block in held if views.get(block, "schematic") != "schematic"]
        kept = [block for block in held if block not in replaced]
        if replaced and kept:
            errors.append(f"{shown(include.path)} holds {', '.join(kept)} (schematic) beside "
                          f"{', '.join(replaced)} ({', '.join(views[block] for block in replaced)}); "
                          f"split it to take the views apart")
        if replaced:
            includes += [chosen[block].file for block in replaced]
        else:
            includes.append(include.path)
    includes = list(dict.fromkeys(includes))
    if errors:
        raise AssemblyError(errors)

    # the assembled set: every subcircuit once, and every instance against its ports
    definitions = {cell.name: cell}
    instances = list(cell.instances)
    for path in includes:
        try:
            tree = read_netlist(path)
        except NetlistError as error:
            raise AssemblyError([str(error)]) from None
        for name, subcircuit in tree.subcircuits.items():
            earlier = definitions.get(name)
            if earlier is not None:
                errors.append(f"{name}: defined twice, at {where(shown(earlier.file), earlier.line)} "
                              f"and at {where(shown(subcircuit.file), subcircuit.line)}")
                continue
            definitions[name] = subcircuit
            instances += subcircuit.instances
    errors += call_errors(definitions, instances)
    for block in used:
        found = definitions.get(block)
        if found is not None and (found.file, found.line) != (chosen[block].file, chosen[block].line):
            errors.append(f"{block}: the assembled files define it at {shown(found.file)}, "
                          f"not in its {views.get(block, 'schematic')} view")
    if errors:
        raise AssemblyError(errors)

    blocks = {block: Block(block, views.get(block, "schematic"), chosen[block].file, chosen[block].ports)
              for block in used}
    return Assembly(netlist.path, cell, blocks, includes)


def read_views(path):
    """The views line of an assembled netlist, as block -> view."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise AssemblyError([f"{path}: {error.strerror}"]) from None
    for line in lines[:3]:
        if line.startswith("* views: "):
            return dict(item.split("=", 1) for item in line[len("* views: "):].split())
    raise AssemblyError([f"{path}: no views line; write it with python3 -m quietring.assemble"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=str(TOP), help="file holding the top cell and the schematics' includes")
    parser.add_argument("--view", action="append", default=[], metavar="BLOCK=VIEW",
                        help="schematic (the default), extracted (signoff extract) or merged (make merged)")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted netlists")
    parser.add_argument("--merged", default=str(MERGED), help="folder of the extractions with fingers merged")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    command = shlex.join(["python3", "-m", "quietring.assemble", *(sys.argv[1:] if argv is None else argv)])
    try:
        assembly = assemble(arguments.top, parse_views(arguments.view), arguments.extracted, arguments.merged)
    except AssemblyError as error:
        # a netlist left from an earlier run would be taken in place of the one asked for
        out.unlink(missing_ok=True)
        for message in error.messages:
            print(f"error: {message}", file=sys.stderr)
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".part")
    partial.write_text(assembly.text(command))
    os.replace(partial, out)
    for block in assembly.blocks.values():
        print(f"{block.name} {block.view} {shown(block.file)}")
    print(f"wrote {shown(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
