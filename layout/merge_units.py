#!/usr/bin/env python3
"""Merge the parallel unit transistors of an extracted netlist into m= devices."""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(sg13_hv_nmos|sg13_hv_pmos)$")
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(words, line):
    result = OrderedDict()
    for word in words:
        if "=" not in word:
            raise NetlistError(f"unexpected word '{word}' in: {line}")
        name, text = word.split("=", 1)
        result[name.lower()] = text
    return result


def merge(lines):
    """Lines of one flat subcircuit in, merged lines and the two device counts out."""
    groups = OrderedDict()
    kept = []
    units = 0
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and MOS.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], line)
            if "m" in values:
                raise NetlistError(f"device already has m: {line}")
            for name in AREAS + ("w", "l"):
                if name not in values:
                    raise NetlistError(f"no {name} on: {line}")
            # The source and drain of a unit are interchangeable, so the pair is
            # keyed in one order and the areas follow it.
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            others = tuple((name, text) for name, text in values.items() if name not in AREAS)
            key = (drain, gate, source, bulk, model, others)
            if key not in groups:
                groups[key] = []
                kept.append(key)
            groups[key].append({name: value(values[name]) for name in AREAS})
            units += 1
        else:
            kept.append(line)

    merged = []
    number = 0
    for item in kept:
        if isinstance(item, str):
            merged.append(item)
            continue
        drain, gate, source, bulk, model, others = item
        members = groups[item]
        count = len(members)
        # per-unit averages, so the total junction area is kept
        areas = " ".join(f"{name}={sum(m[name] for m in members) / count:.6g}" for name in AREAS)
        rest = " ".join(f"{name}={text}" for name, text in others)
        number += 1
        merged.append(f"Xmerged{number} {drain} {gate} {source} {bulk} {model} {areas} {rest} m={count}")
    return merged, units, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_units.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as stream:
            lines = stream.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no .subckt")
        merged, units, devices = merge(lines)
        if units == 0:
            raise NetlistError(f"{argv[1]}: no sg13_hv transistor")
    except (OSError, NetlistError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 2
    header = f"* merged by layout/merge_units.py from {argv[1]}: parallel unit transistors as m= devices"
    with open(argv[2], "w") as stream:
        stream.write("\n".join([header] + merged) + "\n")
    print(f"transistors = {units}")
    print(f"merged_devices = {devices}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
