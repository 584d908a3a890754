#!/usr/bin/env python3
"""Magic's netlist of a drawn block with each set of parallel MOS fingers as one device.

Magic extracts every gate finger as a transistor of its own, so the pass device alone
becomes 250 instances.  Fingers that share all four nets, the model and the length are
written back as one instance with the summed width, areas and perimeters and the finger
count in ng, which is how the schematic gives them.  Every other line, the capacitors
among them, is copied unchanged.
"""
import argparse
import re
import sys

MOS = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w*mos\w*)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    groups, out = {}, []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        swapped = drain > source
        if swapped:
            drain, source = source, drain
        key = (model, drain, gate, source, body, params["l"])
        if key not in groups:
            groups[key] = {"name": name, "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "extra": {k: v for k, v in params.items()
                                     if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")}}
            out.append(key)
        group = groups[key]
        count = int(params.get("m", "1")) * int(params.get("ng", "1"))
        group["w"] += value(params["w"]) * int(params.get("m", "1"))
        group["ng"] += count
        for side, other in (("ad", "as"), ("pd", "ps")):
            a, b = value(params.get(side, "0")), value(params.get(other, "0"))
            group[side] += b if swapped else a
            group[other] += a if swapped else b
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, drain, gate, source, body, length = item
            g = groups[item]
            extra = " ".join(f"{k}={v}" for k, v in g["extra"].items())
            text.append(f"{g['name']} {drain} {gate} {source} {body} {model} w={g['w'] * 1e6:.4f}u l={length} "
                        f"ng={g['ng']} ad={g['ad']:.5g} as={g['as']:.5g} pd={g['pd']:.5g} ps={g['ps']:.5g} {extra}".rstrip())
        else:
            text.append(item)
    return text, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        text, devices = merge(lines)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")
    if not any(line.lower().startswith(".subckt") for line in text) or devices == 0:
        sys.exit(f"merge_fingers: {args.netlist} holds no subcircuit with transistors")
    with open(args.output, "w") as handle:
        handle.write("* written by tools/merge_fingers.py from Magic's extraction; parallel fingers merged\n")
        handle.write("\n".join(text) + "\n")
    print(f"merge_fingers: {devices} transistors written to {args.output}")


if __name__ == "__main__":
    main()
