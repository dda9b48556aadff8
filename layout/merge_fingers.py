#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multiplied devices.

Magic extracts each finger of a multi-finger transistor as a device of its own. Fingers that
share model, gate, bulk, width and length and join the same two diffusion nets are one device
with m equal to their count. Junction areas and perimeters are summed over the fingers and
divided by m, so that the multiplied device carries exactly the fingers' totals. Everything
else, capacitors and resistors included, is kept as it is.
"""
import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTION = ("ad", "as", "pd", "ps")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def parse_device(line: str):
    """A MOS instance line as (name, d, g, s, b, model, parameters), or None for other lines."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator:
            raise ValueError(f"unparsed parameter {field!r} in: {line.strip()}")
        parameters[key.lower()] = value
    return fields[0], *fields[1:5], fields[5], parameters


def merge(lines):
    """Lines of a netlist with parallel fingers merged; returns (lines, devices before, after)."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        if line.startswith("+"):
            raise ValueError(f"a continuation line is not read: {line.strip()}")
        device = parse_device(line)
        if device is None:
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if "m" in parameters:
            raise ValueError(f"already multiplied: {line.strip()}")
        fixed = tuple(sorted((k, v) for k, v in parameters.items() if k not in JUNCTION))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": []}
            order.append(("group", key))
        groups[key]["fingers"].append((drain, source, parameters))

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, _, fixed = item
        count = len(group["fingers"])
        totals = dict.fromkeys(JUNCTION, 0.0)
        for drain, source, parameters in group["fingers"]:
            flipped = drain != group["drain"]
            for key in JUNCTION:
                if key not in parameters:
                    raise ValueError(f"{group['name']}: a finger has no {key}")
                own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
                totals[own] += number(parameters[key])
        text = " ".join(f"{key}={totals[key] / count:.6g}" for key in JUNCTION)
        rest = " ".join(f"{key}={value}" for key, value in fixed)
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {text} {rest} m={count}\n")
    before = sum(len(group["fingers"]) for group in groups.values())
    return merged, before, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args()
    if not args.netlist.is_file():
        sys.exit(f"merge_fingers: no netlist at {args.netlist}")
    lines = args.netlist.read_text().splitlines(keepends=True)
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: {args.netlist} holds no subcircuit")
    try:
        merged, before, after = merge(lines)
    except ValueError as error:
        sys.exit(f"merge_fingers: {error}")
    if before == 0:
        sys.exit(f"merge_fingers: {args.netlist} holds no transistor")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* {args.netlist.name} with its parallel fingers merged by layout/merge_fingers.py\n"
                           + "".join(merged))
    print(f"merge_fingers: {before} transistors as {after} devices in {args.output}")


if __name__ == "__main__":
    main()
