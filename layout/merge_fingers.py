#!/usr/bin/env python3
"""Merge the parallel fingers of the extracted OTA core into multi-finger devices.

Magic extracts every finger of a drawn transistor as a device of its own, so
the core comes out with about ten times as many MOS instances as its
schematic (571 against 59 when this was last counted), and a whole-stage
settle run at tt had once not finished after 6.6 CPU minutes, where the
merged netlist took 3.7. Fingers with the
same model, length, finger width and nets are written as one device with
their total width, finger count and junction areas, which is how the
schematic writes them. Devices whose four terminals sit on one net are
shorted dummies and are dropped. Wiring capacitors and MIM capacitors pass
through unchanged.

Usage: merge_fingers.py EXTRACTED MERGED
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    """The extracted netlist holds a line that this script cannot read."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munpfa]?)", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def device(words):
    """Nets, model and parameters of one MOS instance line."""
    nets, model = words[1:5], words[5]
    parameters = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        if not value:
            raise NetlistError(f"parameter {word!r} of {words[0]} has no value")
        parameters[name.lower()] = value
    for name in ("w", "l", *AREAS):
        if name not in parameters:
            raise NetlistError(f"{words[0]} has no {name}")
    if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
        raise NetlistError(f"{words[0]} is already a multi-finger or multiplied device")
    return nets, model, parameters


def merge(lines):
    """The netlist's lines with every group of parallel fingers as one device."""
    groups = OrderedDict()
    out = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or words[5] not in MOS:
            if line.lower().startswith(".ends"):
                out.extend(write(groups))
                groups.clear()
            out.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = device(words)
        if drain == gate == source == bulk:
            continue
        areas = {name: number(parameters[name]) for name in AREAS}
        # drain and source are interchangeable, so each group keeps one order
        if source < drain:
            drain, source = source, drain
            areas["ad"], areas["as"] = areas["as"], areas["ad"]
            areas["pd"], areas["ps"] = areas["ps"], areas["pd"]
        key = (model, drain, gate, source, bulk, parameters["l"], parameters["w"])
        group = groups.setdefault(key, {"name": words[0], "count": 0, **{name: 0.0 for name in AREAS},
                                        "rest": {name: value for name, value in parameters.items()
                                                 if name not in ("w", "l", *AREAS)}})
        group["count"] += 1
        for name in AREAS:
            group[name] += areas[name]
    if groups:
        raise NetlistError("MOS devices after the last .ends")
    return out


def write(groups):
    lines = []
    for (model, drain, gate, source, bulk, length, width), group in groups.items():
        total = number(width) * group["count"]
        rest = " ".join(f"{name}={value}" for name, value in group["rest"].items())
        areas = " ".join(f"{name}={group[name]:.6g}" for name in AREAS)
        lines.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={total:.6g} l={length} "
                     f"ng={group['count']} {areas} {rest}".rstrip())
    return lines


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        lines = merge(source.read_text().splitlines())
    except (OSError, NetlistError) as problem:
        print(f"merge_fingers: {problem}", file=sys.stderr)
        return 1
    before = sum(1 for line in source.read_text().splitlines()
                 if len(line.split()) > 5 and line.split()[5] in MOS)
    after = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* written by layout/merge_fingers.py from " + source.name + "\n" + "\n".join(lines) + "\n")
    print(f"merge_fingers: {before} extracted MOS devices written as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
