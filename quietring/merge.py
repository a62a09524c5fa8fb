"""Parallel fingers of an extracted netlist merged back into one device each.

Magic writes every finger of a multi-finger MOS as a device of its own. A
transient of the whole oscillator costs about twice as much that way, so the
fingers that share gate, bulk, both channel nets, model, length and finger
width become one device with their widths, finger counts and junction areas
summed. Wiring capacitors, MIMs and resistors are copied as they are.
"""

import argparse
import re
import sys
from pathlib import Path

from quietring.netlist import NetlistError, logical_lines, tokens

MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "as", "ad", "ps", "pd")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MergeError(f"{text} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def device(text):
    """Name, nodes (d g s b), model and parameters of a MOS line, or None for any other line."""
    parts = tokens(text)
    if not parts[0].lower().startswith("x") or len(parts) < 6 or parts[5].lower() not in MOS:
        return None
    params = {}
    for part in parts[6:]:
        key, equals, value = part.partition("=")
        if not equals or not value:
            raise MergeError(f"{parts[0]}: {part} is not key=value")
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"{parts[0]}: no {key}")
    return parts[0], parts[1:5], parts[5].lower(), params


def merge(lines):
    """Output lines and the count of devices before and after."""
    groups, order, output = {}, [], []
    before = 0
    for text in lines:
        found = device(text)
        if found is None:
            output.append(text)
            continue
        before += 1
        name, (drain, gate, source, bulk), model, params = found
        fingers = int(number(params.get("ng", "1")))
        finger_width = number(params["w"]) / fingers
        key = (model, gate.lower(), bulk.lower(), frozenset((drain.lower(), source.lower())),
               round(number(params["l"]) * 1e9, 3), round(finger_width * 1e9, 3),
               tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("l", "ng"))))
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "params": dict(params), "fingers": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["fingers"] += fingers
        # a finger drawn the other way round brings its drain area to the merged device's source
        swapped = drain.lower() != group["nodes"][0].lower()
        for name_key in SUMMED:
            side = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(name_key, name_key) if swapped else name_key
            if side in params:
                group["sums"][name_key] += number(params[side])

    written = []
    for entry in output:
        if not isinstance(entry, tuple):
            written.append(entry)
            continue
        group = groups[entry]
        params = {key: value for key, value in group["params"].items() if key not in SUMMED + ("ng",)}
        for key in SUMMED:
            if key in group["params"]:
                params[key] = f"{group['sums'][key]:.6g}"
        params["ng"] = str(group["fingers"])
        fields = " ".join(f"{key}={value}" for key, value in params.items())
        written.append(f"{group['name']} {' '.join(group['nodes'])} {group['model']} {fields}")
    return written, before, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel MOS fingers of an extracted netlist.")
    parser.add_argument("source", type=Path, help="netlist written by signoff extract")
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines = [text for _, text in logical_lines(arguments.source)]
        if not any(text.lower().startswith(".subckt") for text in lines):
            raise MergeError(f"{arguments.source} holds no subcircuit")
        written, before, after = merge(lines)
    except (NetlistError, MergeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if before == 0:
        print(f"error: {arguments.source} holds no MOS device", file=sys.stderr)
        return 2
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* written by quietring.merge from {arguments.source}: {before} MOS fingers as {after} devices\n"
    arguments.target.write_text(header + "\n".join(written) + "\n")
    print(f"wrote {arguments.target}: {before} MOS fingers as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
