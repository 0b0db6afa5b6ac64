#!/usr/bin/env python3
"""Flow bench: the stock OpenROAD flow on trim_sar, then its routed database timed at the slow and
the fast corner, each in a session of its own with only that corner's Liberty loaded. The flow's
final report loads both corners at once and is not used for the slacks.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "flow" / "run.sh"
TIMING = ROOT / "flow" / "corner_timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
SETTINGS = ("RESULTS_DIR", "LOG_DIR") + tuple(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)
SETTING = re.compile(r"^([A-Z_]+): (.*)$")
VIOLATIONS = re.compile(r"Number of violations = (\S+?)\.?$")
SLACK = re.compile(r"^(setup|hold)_slack = (\S+)(?: (.*))?$")
# an untimed path reads as about 1e30 s; no real slack comes near a millisecond
LARGEST_SLACK_NS = 1e6


class BenchError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def settings(text):
    found = {}
    for line in text.splitlines():
        match = SETTING.match(line.strip())
        if match and match.group(1) in SETTINGS:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise BenchError(f"the flow did not report {', '.join(missing)}")
    for corner in CORNERS:
        libraries = found[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise BenchError(f"{corner} corner has {len(libraries)} Liberty files, expected 1")
    return found


def route_violations(text):
    """Violations left by the detailed router: the count of its last iteration."""
    counts = []
    for line in text.splitlines():
        match = VIOLATIONS.search(line.strip())
        if match:
            counts.append(match.group(1))
    if not counts:
        raise BenchError("the route log holds no violation count")
    value = number(counts[-1], "violation count")
    if value < 0 or value != int(value):
        raise BenchError(f"violation count {counts[-1]} is not a whole number")
    return int(value)


def worst_slacks(text):
    """Worst setup and hold slack in ns over the path groups that the timing script lists."""
    worst = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind = match.group(1)
        value = number(match.group(2), f"{kind} slack")
        if abs(value) >= LARGEST_SLACK_NS:
            raise BenchError(f"{kind} slack {match.group(2)} ns belongs to an untimed path")
        worst[kind] = min(value, worst.get(kind, value))
    missing = [kind for kind in ("setup", "hold") if kind not in worst]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} path was timed")
    return worst


def run(command, log, environment=None):
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} exited {result.returncode}, see {log}")
    return text


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")


def measure(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    run([str(RUN), str(work)], folder / "flow.log")
    found = settings(run([str(RUN), str(work), *(f"print-{name}" for name in SETTINGS)],
                         folder / "flow_settings.log"))

    results = Path(found["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow wrote no {name}")
    figures = {"route_violations": route_violations(read(Path(found["LOG_DIR"]) / "5_2_route.log"))}

    for corner in CORNERS:
        environment = dict(os.environ, CORNER_LIBERTY=found[f"{corner.upper()}_LIB_FILES"],
                           FLOW_RESULTS=str(results), FLOW_SDC=str(SDC))
        text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING)],
                   folder / f"timing_{corner}.log", environment)
        slacks = worst_slacks(text)
        figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
        figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(Path(os.environ["SIGNOFF_DIR"]).resolve())
    except BenchError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
