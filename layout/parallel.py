"""Merges the parallel fingers of each MOS device in an extracted netlist.

Magic writes every finger of a multi-finger device as a device of its own, so the
drawn core holds about 300 MOS devices where the schematic holds nine, and a
transient takes about four times as long. Fingers that share gate, bulk, length
and the pair of source and drain nets are merged into one device of the summed
width with ng fingers, as LVS merges them; junction areas and perimeters add,
swapped where a finger is drawn the other way round. Every other line is kept.

With --schematic, a merged device takes the name and the drain of the one schematic
device with the same model, gate, bulk, length, width and pair of source and drain
nets, so that a bench can probe @n.xbuf0.xm3 in the extracted cell as in the
schematic. A device that matches none or several keeps Magic's name.
"""

import argparse
import collections
import pathlib
import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def merge(lines):
    groups = collections.OrderedDict()
    output = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(field.split("=", 1) for field in rest.split())
        if "ng" in params or "m" in params:
            raise ValueError(f"{name}: already holds ng or m, not a single finger")
        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "params": params}
            output.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += 1
        group["w"] += number(params["w"])
        for side, other in (("ad", "as"), ("pd", "ps")):
            group[side] += number(params[other if flipped else side])
            group[other] += number(params[side if flipped else other])

    merged = []
    for item in output:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, length, _ = item
        extra = " ".join(f"{key}={value}" for key, value in group["params"].items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps"))
        merged.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={group['w']:.6g} l={length} ng={group['count']} ad={group['ad']:.6g} as={group['as']:.6g} "
            f"pd={group['pd']:.6g} ps={group['ps']:.6g} {extra}".rstrip())
    return merged, sum(group["count"] for group in groups.values()), len(groups)


def schematic_devices(path):
    """{subcircuit: [(name, drain, gate, source, bulk, model, w, l)]} of the MOS devices in a SPICE file."""
    devices, current = {}, None
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            devices[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            match = MOS.match(line.strip())
            if match:
                name, drain, gate, source, bulk, model, rest = match.groups()
                params = dict(field.split("=", 1) for field in rest.split())
                devices[current].append((name, drain.lower(), gate.lower(), source.lower(), bulk.lower(),
                                         model.lower(), number(params["w"]), number(params["l"])))
    return devices


def rename(lines, devices):
    """Merged devices renamed and turned as their schematic counterparts; returns the lines and the count."""
    current, renamed, result = None, 0, []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
        match = MOS.match(line)
        if not match or current not in devices:
            result.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(field.split("=", 1) for field in rest.split())
        width, length = number(params["w"]), number(params["l"])
        candidates = [device for device in devices[current]
                      if device[5] == model.lower() and device[2] == gate.lower() and device[4] == bulk.lower()
                      and {device[1], device[3]} == {drain.lower(), source.lower()}
                      and abs(device[6] - width) <= 1e-3 * width and abs(device[7] - length) <= 1e-3 * length]
        if len(candidates) != 1:
            result.append(line)
            continue
        target = candidates[0]
        if target[1] != drain.lower():
            drain, source = source, drain
            for side, other in (("ad", "as"), ("pd", "ps")):
                params[side], params[other] = params[other], params[side]
        fields = " ".join(f"{key}={value}" for key, value in params.items())
        result.append(f"{target[0]} {drain} {gate} {source} {bulk} {model} {fields}")
        renamed += 1
    return result, renamed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    parser.add_argument("--schematic", help="SPICE file whose MOS names and drains the merged devices take")
    args = parser.parse_args(argv)

    lines = pathlib.Path(args.netlist).read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"{args.netlist}: continuation lines are not handled", file=sys.stderr)
        return 1
    merged, fingers, devices = merge(lines)
    if devices == 0:
        print(f"{args.netlist}: no MOS device found", file=sys.stderr)
        return 1
    header = f"* generated by layout/parallel.py from {args.netlist}: {fingers} MOS fingers merged into {devices} devices"
    if args.schematic:
        merged, renamed = rename(merged, schematic_devices(args.schematic))
        header += f", {renamed} named after {args.schematic}"
    pathlib.Path(args.output).write_text("\n".join([header] + merged) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
