#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into one device each.

usage: merge_fingers.py EXTRACTED.spice MERGED.spice

Magic writes every gate finger as its own transistor, which costs the whole-circuit benches four
to five times the schematic's run time. Fingers with the same model, gate, bulk, width and length
between the same two nets become one instance with m set to their count and the mean of their
junction areas and perimeters, which the model multiplies back, so currents and charges are
unchanged. Every other line is copied as it stands.
"""

import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
JUNCTION = ("ad", "as", "pd", "ps")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_device(line):
    """(name, nets, model, params) of a four-terminal kit transistor, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "xX" or not MOS.match(fields[5]):
        return None
    params = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep:
            raise ValueError(f"unparsed field {field!r} in: {line}")
        params[key.lower()] = text
    for key in JUNCTION + ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    out, groups = [], {}
    for line in lines:
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line}")
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        count = value(params.get("m", "1"))
        junction = {key: value(params[key]) for key in JUNCTION}

        # one orientation per pair of nets; the device is symmetric, so drain and source swap freely
        if source < drain:
            drain, source = source, drain
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        others = tuple(sorted((key, text) for key, text in params.items() if key not in JUNCTION + ("m",)))
        key = (model, drain, gate, source, bulk, others)
        if key not in groups:
            groups[key] = {"name": name, "count": 0.0, **{k: 0.0 for k in JUNCTION}}
            out.append(key)
        group = groups[key]
        group["count"] += count
        for k in JUNCTION:
            group[k] += junction[k] * count

    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, drain, gate, source, bulk, others = item
        group = groups[item]
        count = group["count"]
        mean = " ".join(f"{k}={group[k] / count:.6g}" for k in JUNCTION)
        rest = " ".join(f"{k}={v}" for k, v in others)
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {mean} {rest} m={count:g}")
    return text


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.split("\n\n")[1])
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: {argv[1]} holds no subcircuit")
    merged = merge(lines)
    merged.insert(1, "* parallel fingers merged by layout/merge_fingers.py")
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_device(line))
    after = sum(1 for line in merged if parse_device(line))
    print(f"merge_fingers: {argv[1]}: {before} transistors into {after}")


if __name__ == "__main__":
    main(sys.argv)
