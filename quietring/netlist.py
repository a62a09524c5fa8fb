"""Subcircuits, instances and includes of SPICE netlists, read as ngspice reads them."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


# nodes of each element with a fixed count; x and n take every positional token but the last
NODE_COUNTS = {
    "b": 2, "c": 2, "d": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2, "w": 2,
    "j": 3, "q": 3, "u": 3, "z": 3,
    "e": 4, "g": 4, "m": 4, "o": 4, "s": 4, "t": 4,
    "k": 0,
}
VARIABLE = ("x", "n")
SKIPPED_BLOCKS = {".control": ".endc"}


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str | None
    params: dict
    file: Path
    line: int
    text: str

    @property
    def kind(self):
        return self.name[0]


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    params: dict
    file: Path
    line: int
    header: str
    instances: list = field(default_factory=list)
    body: list = field(default_factory=list)


@dataclass(frozen=True)
class Include:
    path: Path
    file: Path
    line: int


@dataclass
class Netlist:
    path: Path
    subcircuits: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    includes: list = field(default_factory=list)
    commands: list = field(default_factory=list)
    files: list = field(default_factory=list)


def where(file, line):
    return f"{file}:{line}"


# lines

def _strip_comment(text):
    text = text.split(";", 1)[0]
    match = re.search(r"\s\$\s", text + " ")
    if match:
        text = text[:match.start()]
    return text.rstrip()


def logical_lines(path, deck=False):
    """(line number, text) of every statement, comments removed and continuations joined."""
    path = Path(path)
    try:
        raw = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    lines = []
    for number, text in enumerate(raw.splitlines(), start=1):
        if deck and number == 1:
            continue
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        text = _strip_comment(stripped)
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{where(path, number)}: continuation with no line before it")
            start, before = lines[-1]
            lines[-1] = (start, f"{before} {text[1:].strip()}".rstrip())
        elif text:
            lines.append((number, text))
    return lines


def tokens(text):
    """Whitespace-separated tokens, keeping braces, parentheses and quotes whole and key=value joined."""
    parts, current, depth, quote = [], "", 0, None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character in "({":
            depth += 1
            current += character
        elif character in ")}":
            depth -= 1
            current += character
        elif character.isspace() and depth <= 0:
            if current:
                parts.append(current)
            current = ""
        else:
            current += character
    if quote or depth > 0:
        raise NetlistError(f"unbalanced {quote or 'bracket'} in: {text}")
    if current:
        parts.append(current)

    joined = []
    for part in parts:
        if joined and (part.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += part
        else:
            joined.append(part)
    return joined


def _is_param(token):
    return "=" in token and not token.startswith(("(", "{", "'", '"'))


def _split_params(parts, file, number):
    positional, params = [], {}
    for part in parts:
        if _is_param(part):
            key, _, value = part.partition("=")
            if not key or not value:
                raise NetlistError(f"{where(file, number)}: parameter {part} has no {'name' if not key else 'value'}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"{where(file, number)}: {part} follows the parameters")
        else:
            positional.append(part)
    return positional, params


def parse_instance(text, file="<text>", number=0):
    """An element line as an Instance: nodes, then a model name or value, then key=value parameters."""
    parts = tokens(_strip_comment(text.strip()))
    if not parts:
        raise NetlistError(f"{where(file, number)}: empty element line")
    name = parts[0].lower()
    kind = name[0]
    positional, params = _split_params(parts[1:], file, number)
    if kind in VARIABLE:
        if len(positional) < 2:
            raise NetlistError(f"{where(file, number)}: {parts[0]} needs nodes and a model")
        nodes, model = positional[:-1], positional[-1].lower()
    elif kind in NODE_COUNTS:
        count = NODE_COUNTS[kind]
        if len(positional) < count:
            raise NetlistError(f"{where(file, number)}: {parts[0]} has {len(positional)} nodes, "
                               f"a {kind.upper()} element needs {count}")
        nodes = positional[:count]
        rest = positional[count:]
        model = " ".join(rest) if rest else None
        if model is not None and kind in "dmqjzou":
            model = model.lower()
    else:
        raise NetlistError(f"{where(file, number)}: {parts[0]} is an element this reader does not know")
    return Instance(name, tuple(node.lower() for node in nodes), model, params, Path(file), number, text)


def _subcircuit_header(text, file, number):
    parts = tokens(text)
    if len(parts) < 2:
        raise NetlistError(f"{where(file, number)}: .subckt with no name")
    rest = [part for part in parts[2:] if part.lower() != "params:"]
    ports, params = _split_params(rest, file, number)
    return Subcircuit(parts[1].lower(), tuple(port.lower() for port in ports), params, Path(file), number, text)


def _include_path(text, file, number):
    parts = text.split(None, 1)
    if len(parts) < 2:
        raise NetlistError(f"{where(file, number)}: {parts[0]} with no file")
    name = parts[1].strip().strip("'\"")
    expanded = os.path.expanduser(os.path.expandvars(name))
    if "$" in expanded:
        raise NetlistError(f"{where(file, number)}: {name}: an environment variable is not set")
    path = Path(expanded)
    if not path.is_absolute():
        path = Path(file).parent / path
    return Path(os.path.normpath(path))


# files

def read_netlist(path, deck=False):
    """Every subcircuit, top-level instance and include of a file and of the files it includes.

    Relative includes are resolved against the including file. A subcircuit
    defined twice anywhere in the tree, a missing file, an include loop or
    a line that cannot be read raises NetlistError.
    """
    netlist = Netlist(Path(os.path.normpath(Path(path).absolute())))
    _read(netlist.path, netlist, deck, stack=())
    return netlist


def read_subcircuits(path, deck=False):
    """Subcircuits by lower-case name, each with its ports, instances and file, following .include."""
    return read_netlist(path, deck).subcircuits


def _read(path, netlist, deck, stack):
    if path in stack:
        chain = " -> ".join(str(item) for item in stack + (path,))
        raise NetlistError(f"include loop: {chain}")
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    netlist.files.append(path)
    current = None
    skipping = None
    for number, text in logical_lines(path, deck=deck and not stack):
        word = text.split(None, 1)[0].lower()
        if skipping:
            if word == skipping:
                skipping = None
            continue
        if word in SKIPPED_BLOCKS:
            skipping = SKIPPED_BLOCKS[word]
            continue
        if word == ".lib" and len(text.split()) == 2:
            skipping = ".endl"
            continue
        if word == ".end":
            break

        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where(path, number)}: .subckt inside {current.name} "
                                   f"(nested definitions are not read)")
            current = _subcircuit_header(text, path, number)
            continue
        if word == ".ends":
            if current is None:
                raise NetlistError(f"{where(path, number)}: .ends outside a subcircuit")
            parts = text.split()
            if len(parts) > 1 and parts[1].lower() != current.name:
                raise NetlistError(f"{where(path, number)}: .ends {parts[1]} closes {current.name}")
            _define(netlist, current)
            current = None
            continue

        if word in (".include", ".inc"):
            if current is not None:
                raise NetlistError(f"{where(path, number)}: .include inside {current.name}")
            target = _include_path(text, path, number)
            if not target.is_file():
                raise NetlistError(f"{where(path, number)}: {text.split(None, 1)[1]}: no such file ({target})")
            if path == netlist.path:
                netlist.includes.append(Include(target, path, number))
            _read(target, netlist, False, stack + (path,))
            continue

        if word.startswith("."):
            if current is not None:
                current.body.append(text)
            else:
                netlist.commands.append((path, number, text))
            continue

        try:
            instance = parse_instance(text, path, number)
        except NetlistError as error:
            message = str(error)
            if message.startswith("unbalanced"):
                message = f"{where(path, number)}: {message}"
            raise NetlistError(message) from None
        if current is not None:
            current.instances.append(instance)
            current.body.append(text)
        else:
            netlist.instances.append(instance)
    if skipping:
        raise NetlistError(f"{path}: no {skipping} before the end of the file")
    if current is not None:
        raise NetlistError(f"{where(path, current.line)}: .subckt {current.name} has no .ends")


def _define(netlist, subcircuit):
    earlier = netlist.subcircuits.get(subcircuit.name)
    if earlier is not None:
        raise NetlistError(f"subcircuit {subcircuit.name} is defined twice: at "
                           f"{where(earlier.file, earlier.line)} and at {where(subcircuit.file, subcircuit.line)}")
    netlist.subcircuits[subcircuit.name] = subcircuit


def call_errors(subcircuits, instances):
    """Messages for every X instance whose node count differs from its subcircuit's ports."""
    errors = []
    for instance in instances:
        if instance.kind != "x" or instance.model not in subcircuits:
            continue
        ports = subcircuits[instance.model].ports
        if len(instance.nodes) != len(ports):
            errors.append(f"{where(instance.file, instance.line)}: {instance.name} has {len(instance.nodes)} "
                          f"nodes, {instance.model} has {len(ports)} ports ({' '.join(ports)})")
    return errors


@dataclass(frozen=True)
class Leaf:
    path: str
    nodes: tuple
    instance: Instance


def flatten(subcircuits, top):
    """Every element below subcircuit top that is not a call of another subcircuit in the netlist.

    Each comes with its dotted instance path and its nodes named as at the top:
    a port keeps the top's port name, an inner net gets its owner's dotted path.
    """
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    leaves = []

    def walk(name, mapping, prefix, stack):
        if name in stack:
            raise NetlistError(f"subcircuit {name} calls itself through {' -> '.join(stack)}")
        for instance in subcircuits[name].instances:
            local = tuple(mapping.get(node, f"{prefix}{node}") for node in instance.nodes)
            if instance.kind == "x" and instance.model in subcircuits:
                ports = subcircuits[instance.model].ports
                if len(ports) != len(local):
                    raise NetlistError(f"{where(instance.file, instance.line)}: {instance.name} has {len(local)} "
                                       f"nodes, {instance.model} has {len(ports)} ports")
                walk(instance.model, dict(zip(ports, local)), f"{prefix}{instance.name}.", stack + (name,))
            else:
                leaves.append(Leaf(f"{prefix}{instance.name}", local, instance))

    walk(top, {port: port for port in subcircuits[top].ports}, "", ())
    return leaves
