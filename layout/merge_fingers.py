#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py : parallel MOS fingers of an extraction as one device
# ==============================================================================

# Magic writes every finger of a multi-finger MOS as a device of its own. In
# the lane each one costs a full model evaluation at every time step, so
# fingers on the same four nets with the same w and l are written back as
# one device of m fingers, with their drain and source areas averaged on
# each net. Everything else passes unchanged.

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise SystemExit(f"merge_fingers: cannot read the value {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(lines):
    groups = OrderedDict()
    out = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if "m" in params:
            raise SystemExit(f"merge_fingers: {name} already has m")
        areas = {drain: [value(params["ad"]), value(params["pd"])],
                 source: [value(params["as"]), value(params["ps"])]}
        low, high = sorted((drain, source))
        key = (model.lower(), gate, bulk, low, high, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "extra": params, "areas": {low: [0, 0], high: [0, 0]}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net in (low, high):
            if net in areas and not (low == high):
                group["areas"][net][0] += areas[net][0]
                group["areas"][net][1] += areas[net][1]
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        model, gate, bulk, low, high, width, length = item
        group = groups[item]
        count = group["count"]
        (ad, pd), (area_s, ps) = group["areas"][low], group["areas"][high]
        extra = " ".join(f"{k}={v}" for k, v in group["extra"].items()
                         if k not in ("ad", "pd", "as", "ps", "w", "l"))
        text.append(f"{group['name']} {low} {gate} {high} {bulk} {model} w={width} l={length} "
                    f"ad={ad / count:.4g} pd={pd / count:.4g} as={area_s / count:.4g} "
                    f"ps={ps / count:.4g} m={count} {extra}".rstrip())
    return text


def main():
    source, target = sys.argv[1:3]
    lines = open(source).read().splitlines()
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
