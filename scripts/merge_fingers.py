#!/usr/bin/env python3
"""Merges the fingers of each MOS device in a Magic extraction into one instance with nf.

Magic writes every finger as an instance of its own, so the preamplifier's 141 devices become
about 2,500 and every bench slows by two orders of magnitude. Fingers with the same model,
length, finger width, gate and bulk, and the same pair of source and drain nets (in either
order), are one device: the widths, junction areas and perimeters add and nf counts the
fingers. Every other line, the wiring capacitors included, is kept as it is. Given the schematic,
a merged device takes the name of the schematic devices that have its model, length and nets
(xin for xin0 to xin5), so that per-device figures such as noise shares still name it."""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "pd", "as", "ps", "w", "l")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(Exception):
    pass


def number(text, line):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r} in {line!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def parameters(fields, line):
    values = {}
    for field in fields:
        key, sep, text = field.partition("=")
        if not sep:
            raise MergeError(f"not a parameter: {field!r} in {line!r}")
        values[key.lower()] = number(text, line)
    missing = [key for key in SIZES if key not in values]
    if missing:
        raise MergeError(f"missing {', '.join(missing)} in {line!r}")
    return values


def schematic_names(lines):
    names = {}
    for line in lines:
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[0][0] in "xX" and MOS.match(fields[5]):
            drain, gate, source, bulk, model = fields[1:6]
            length = None
            for field in fields[6:]:
                key, _, text = field.partition("=")
                if key.lower() == "l":
                    length = number(text, line)
            if length is None:
                raise MergeError(f"no length in {line!r}")
            names.setdefault((model, round(length, 4), gate, bulk, tuple(sorted((drain, source)))), []).append(fields[0])
    return names


def common_name(names):
    prefix = names[0]
    for name in names[1:]:
        while not name.startswith(prefix):
            prefix = prefix[:-1]
    return prefix.rstrip("0123456789_") or prefix


def merge(lines, schematic=None):
    merged = {}
    order = []
    kept = []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and MOS.match(fields[5]):
            drain, gate, source, bulk, model = fields[1:6]
            values = parameters(fields[6:], line)
            key = (model, round(values["l"], 4), round(values["w"], 4), gate, bulk, tuple(sorted((drain, source))))
            if key not in merged:
                merged[key] = {"drain": drain, "source": source, "nf": 0, **{name: 0.0 for name in SIZES if name != "l"}}
                order.append(key)
                kept.append(key)
            entry = merged[key]
            entry["nf"] += 1
            entry["w"] += values["w"]
            if drain == entry["drain"]:
                pairs = (("ad", "ad"), ("pd", "pd"), ("as", "as"), ("ps", "ps"))
            else:
                pairs = (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd"))
            for target, name in pairs:
                entry[target] += values[name]
        else:
            kept.append(line)
    if not merged:
        raise MergeError("no MOS device found")
    known = schematic_names(schematic) if schematic is not None else {}
    taken = set()
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        entry = merged[item]
        model, length, _, gate, bulk, nets = item
        matches = known.get((model, length, gate, bulk, nets))
        if not matches:
            # nets that the layout leaves unlabelled, such as a source degeneration node, get
            # names of magic's own, so the device is matched on its other drain or source net
            matches = [name for (other_model, other_length, other_gate, other_bulk, other_nets), names in known.items()
                       if (other_model, other_length, other_gate, other_bulk) == (model, length, gate, bulk)
                       and set(other_nets) & set(nets) for name in names]
        name = common_name(matches) if matches else f"XM{order.index(item)}"
        while name in taken:
            name += "_"
        taken.add(name)
        out.append(f"{name} {entry['drain']} {gate} {entry['source']} {bulk} {model} "
                   f"w={entry['w']:.6g} l={length:.6g} nf={entry['nf']} ad={entry['ad']:.6g} as={entry['as']:.6g} "
                   f"pd={entry['pd']:.6g} ps={entry['ps']:.6g}")
    return out


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: merge_fingers.py EXTRACTED MERGED [SCHEMATIC]", file=sys.stderr)
        return 2
    try:
        schematic = Path(argv[3]).read_text().splitlines() if len(argv) == 4 else None
        lines = merge(Path(argv[1]).read_text().splitlines(), schematic)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
