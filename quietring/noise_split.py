"""The source's output current noise at 1 MHz split by device, from one .noise run of the schematic."""

import argparse
import re
import sys
from pathlib import Path

from quietring import fixture
from quietring.modelbench import SimulationError, read_raw
from quietring.records import Corner, RecordError

FREQUENCY = 1e6

DECK = """source noise split
.include {corner}
.include {source}

* reference as the fixture draws it: an ideal 10 uA sink with 5 MOhm and 1 pF beside it
iref iref 0 dc 10u
rref iref 0 5meg
cref iref 0 1p

xsource iref en vring vdd 0 jqr_isrc
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vring vring 0 0.55
hsense sense 0 vring 1
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k

.control
op
noise v(sense) vnoise lin 2 {frequency:g} {upper:g} 1
setplot noise1
set filetype=binary
write split.raw
.endc
.end
"""

# device, generator -> group; the first pattern that matches wins
GROUPS = [(r"xmirror$", r"idid$", "mirror channel"),
          (r"xmirror$", r"igig$", "mirror gate"),
          (r"xmirror$", r"flicker$", "mirror flicker"),
          (r"xmirror$", r".", "mirror, other generators"),
          (r"xdegen\d*$", r".", "degeneration resistors"),
          (r"xfilter$", r".", "filter resistor"),
          (r"xshift$", r".", "level shift"),
          (r"xdiode$", r".", "reference diode"),
          (r"xcas(ref|code)$", r".", "cascode and its reference"),
          (r".", r".", "other devices")]


def split(names, values):
    """Noise power (A^2/Hz) of each group, from the leaf generators of a noise record.

    A name can stand for several generators (two flicker sources of one MOS, the
    ends of a resistor), so columns are counted, not names. A device's own total
    repeats the sum of its generators and is left out: only names that no other
    name builds on are counted.
    """
    generators = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    stems = {name[:position] for name in generators for position, letter in enumerate(name) if letter == "_"}
    groups = {}
    for index, name in enumerate(names):
        if name not in generators or name in stems:
            continue
        match = re.match(r"onoise_[a-z]\.xsource\.(\w+)\.(.+)$", name)
        device, generator = (match.group(1), match.group(2)) if match else (name, name)
        group = next(label for device_pattern, generator_pattern, label in GROUPS
                     if re.search(device_pattern, device) and re.search(generator_pattern, generator))
        groups[group] = groups.get(group, 0.0) + values[index] ** 2
    if not groups:
        raise SimulationError("the noise record holds no generator")
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the source's output noise at 1 MHz by device.")
    parser.add_argument("--corner", required=True, help='"NAME PROCESS VDD TEMP PASSIVES"')
    parser.add_argument("--source", type=Path, default=Path("ip/isrc.sp"), help="schematic of jqr_isrc")
    parser.add_argument("--work", type=Path, default=Path("build/noise-split"))
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.parse(arguments.corner)
        if not arguments.source.is_file():
            raise RecordError(f"{arguments.source}: no such file")
        folder = arguments.work / corner.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.lib").write_text(corner.library())
        deck = DECK.format(corner=(folder / "corner.lib").resolve(), source=arguments.source.resolve(),
                           frequency=FREQUENCY, upper=FREQUENCY * 1.001)
        status = fixture.run(folder, deck)
        if status != 0:
            raise SimulationError(f"ngspice exited {status}, see {folder}/run.log")
        names, data = read_raw(folder / "split.raw")
        groups = split(names, data[0])
        total = data[0][names.index("onoise_spectrum")] ** 2
    except (RecordError, SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{corner.name} ({corner.describe()}), {arguments.source}, VRING 0.55 V, 1 MHz, pA^2/Hz")
    for group, power in sorted(groups.items(), key=lambda item: -item[1]):
        print(f"  {group:<28} {power * 1e24:7.2f}")
    print(f"  {'sum of the groups':<28} {sum(groups.values()) * 1e24:7.2f}")
    print(f"  {'total':<28} {total * 1e24:7.2f}")
    if abs(sum(groups.values()) - total) > 1e-3 * total:
        print("error: the groups do not add up to the total", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
