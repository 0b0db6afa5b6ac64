#!/usr/bin/env python3
"""Each device group's share of the output noise power, from the whole-device entries that
ngspice's `print all` lists after a .noise summary point."""
import math
import os
import re
import sys
from pathlib import Path

GROUPS = (
    ("input", r"xpreamp\.xin\w*"),
    ("input_cascode", r"xpreamp\.(xic\w*|xicr|xicb)"),
    ("sinks", r"xpreamp\.xsink\w*"),
    ("fold_boost", r"xpreamp\.(xba|xbs|xbm|xbc|xbt)\w*"),
    ("load_boost", r"xpreamp\.(xla|xls|xlm|xlc|xlpt|xlrs)\w*"),
    ("loads", r"xpreamp\.(xlds|xldc|xcas)\w*"),
    ("resistors", r"res:(xpreamp|xpzc|xshaper)\.\w+"),
    ("shaper", r"(res:)?(xshaper|xbuffer)\.\w+"),
    ("dac", r"(res:)?xdac\.\w+"),
    ("bias_and_filters", r"(res:)?((xbias|xfilter|xref|xcomp)\.\w+|xpreamp\.\w+)"),
    ("sensor_and_bench", r"(res:)?(xsensor\.\w+|bench\.\w+)"),
)
TOTAL = re.compile(r"^onoise_total\s*=\s*(\S+)$")
MOS = re.compile(r"^onoise_total\.m\.(\S+)\.msky130_fd_pr__\w+(\.\w+)?\s*=\s*(\S+)$")
ELEMENT = re.compile(r"^onoise_total_([rd])\.(\S+?)(_1overf|_thermal|_id|_rs)?\s*=\s*(\S+)$")
BENCH = re.compile(r"^onoise_total_(\w+?)(_1overf|_thermal|_id|_rs)?\s*=\s*(\S+)$")
KIT_PARTS = re.compile(r"\.(rbody|rhead|rend|r\d*)$")


class SharesError(Exception):
    pass


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SharesError(f"not a number in {line!r}")
    if not math.isfinite(value) or value < 0:
        raise SharesError(f"bad value in {line!r}")
    return value


def devices(lines):
    total = None
    found = {}
    for raw in lines:
        line = raw.strip()
        if not line.startswith("onoise_total"):
            continue
        match = TOTAL.match(line)
        if match:
            total = number(match.group(1), line)
            continue
        match = MOS.match(line)
        if match:
            if match.group(2):
                continue
            name, value = match.group(1), match.group(3)
        else:
            match = ELEMENT.match(line)
            if match:
                if match.group(3):
                    continue
                name, value = KIT_PARTS.sub("", match.group(2)), match.group(4)
                if match.group(1) == "r":
                    name = "res:" + name.removeprefix("xdut.")
            else:
                match = BENCH.match(line)
                if not match:
                    raise SharesError(f"unparsed line {line!r}")
                if match.group(2):
                    continue
                name, value = "res:bench." + match.group(1), match.group(3)
        name = name.removeprefix("xdut.")
        found[name] = found.get(name, 0.0) + number(value, line) ** 2
    if total is None or total <= 0:
        raise SharesError("no positive onoise_total")
    if not found:
        raise SharesError("no device entries")
    return total, found


def shares(total, found):
    summed = sum(found.values())
    if abs(math.sqrt(summed) / total - 1) > 0.02:
        raise SharesError(f"devices sum to {math.sqrt(summed):.4g} V against a total of {total:.4g} V")
    result = {name: 0.0 for name, _ in GROUPS}
    result["other"] = 0.0
    for device, power in found.items():
        group = next((name for name, pattern in GROUPS if re.fullmatch(pattern, device)), "other")
        result[group] += 100 * power / summed
    return result


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_contributions.txt"
    try:
        total, found = devices(path.read_text().splitlines())
        result = shares(total, found)
    except (OSError, SharesError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"share_{name}_pct = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
