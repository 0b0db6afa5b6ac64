#!/usr/bin/env python3
"""Channel bench: the power-up transient with the trim search co-simulated, then .noise at the
trimmed code in a second deck, so that the co-simulator is never asked to serve a .noise.

Runs from the project root under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. Prints every figure of both decks and the two that combine them.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRANSIENT = ROOT / "benches" / "channel.sp"
NOISE = ROOT / "benches" / "channel_noise.sp"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
TRANSIENT_FIGURES = ("final_code", "in_drift_before_release_mv", "untrimmed_error_mv", "trim_error_mv",
                     "trim_time_us", "power_mw", "mip_peak_mv")
NOISE_FIGURES = ("noise_code", "output_noise_mv", "decision_noise_mv")
DECISION_SIGMAS = 2.5


class BenchError(Exception):
    pass


def figures(text, wanted):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in wanted:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)!r}")
            if not math.isfinite(value):
                raise BenchError(f"figure {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    return found


def trim_code(value):
    code = int(round(value))
    if abs(value - code) > 1e-6 or not 0 <= code <= 31:
        raise BenchError(f"final code {value} is not a 5-bit code")
    return code


def deck(template, header, netlist, extra=""):
    lines = template.read_text().splitlines()
    title, body = lines[0], lines[1:]
    resolved = []
    for line in body:
        if line.lower().startswith(".include "):
            path = line.split(None, 1)[1].strip()
            if not os.path.isabs(path):
                line = f".include {(template.parent / path).resolve()}"
        resolved.append(line)
    text = [title, f".include {header}", f".include {netlist}", *resolved]
    if extra:
        end = max(i for i, line in enumerate(text) if line.strip().lower() == ".end")
        text.insert(end, extra)
    return "\n".join(text).replace("$ROOT", str(ROOT)) + "\n"


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {name}")
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if errors:
        raise BenchError(f"ngspice reported on {name}: {errors[0]}")
    return log


def combine(transient, noise):
    if noise["output_noise_mv"] <= 0:
        raise BenchError("output noise is not positive")
    return {
        "mip_snr": transient["mip_peak_mv"] / noise["output_noise_mv"],
        "trim_budget_mv": transient["trim_error_mv"] + DECISION_SIGMAS * noise["decision_noise_mv"],
    }


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"channel_bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        transient = figures(simulate("channel", deck(TRANSIENT, header, netlist), folder), TRANSIENT_FIGURES)
        code = trim_code(transient["final_code"])
        noise = figures(simulate("channel_noise", deck(NOISE, header, netlist, f".param code={code}"), folder),
                        NOISE_FIGURES)
        if trim_code(noise["noise_code"]) != code:
            raise BenchError(f"noise deck held code {noise['noise_code']:g}, not {code}")
        combined = combine(transient, noise)
    except (BenchError, OSError) as error:
        print(f"channel_bench: {error}", file=sys.stderr)
        return 1
    for name, value in {**transient, **noise, **combined}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
