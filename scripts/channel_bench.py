#!/usr/bin/env python3
"""Channel bench: the power-up transient with the trim search co-simulated, then the settled
baseline and .noise at the trimmed code in a second deck, so that the co-simulator is never asked
to serve an operating point or a .noise.

Runs from the project root under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR. Prints every figure of both decks, the clock step at the output and the two figures
that combine the decks.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TRANSIENT = ROOT / "benches" / "channel.sp"
NOISE = ROOT / "benches" / "channel_noise.sp"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
CLOCK_WAVE = "channel_clock.txt"
SAR = "trim_sar.vvp"
TRANSIENT_FIGURES = ("final_code", "in_drift_before_release_mv", "trim_error_at_done_mv", "trim_time_us",
                     "power_mw", "mip_peak_mv")
NOISE_FIGURES = ("noise_code", "trim_error_mv", "output_noise_mv", "decision_noise_mv", "reset_code",
                 "untrimmed_error_mv")
RESET_CODE = 16
DECISION_SIGMAS = 2.5
EDGE_SPAN = 0.3e-6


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


def read_clock_wave(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}")
    if data.shape[1] != 6 or len(data) < 2:
        raise BenchError(f"{path.name}: expected 3 time/value pairs, found {data.shape}")
    if not np.isfinite(data).all():
        raise BenchError(f"{path.name}: values are not finite")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5] > 0.5


def clock_step(time, out, clock, window, span=EDGE_SPAN):
    """Largest excursion of out from its trend within span after a clock edge, in volts.

    The trend is a quadratic fitted over the span before the edge. Only edges whose spans lie
    inside the window are taken, and at least two must.
    """
    if not window.any():
        raise BenchError("the clock window holds no samples")
    start, stop = time[window][0], time[window][-1]
    threshold = 0.5 * (clock.max() + clock.min())
    high = clock > threshold
    edges = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    edges = [edge for edge in edges if edge - span >= start and edge + span <= stop]
    if len(edges) < 2:
        raise BenchError(f"{len(edges)} clock edges in the window, at least 2 needed")
    worst = 0.0
    for edge in edges:
        before = (time >= edge - span) & (time < edge)
        after = (time >= edge) & (time <= edge + span)
        if before.sum() < 5 or not after.any():
            raise BenchError(f"too few samples around the clock edge at {edge * 1e6:.3f} us")
        trend = np.polyfit((time[before] - edge) / span, out[before], 2)
        residue = out[after] - np.polyval(trend, (time[after] - edge) / span)
        worst = max(worst, float(np.abs(residue).max()))
    return worst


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
    # ngspice lower-cases d_cosim's sim_args, so the logic is copied beside the deck and named
    # by a relative path, which a project folder with capitals cannot break
    if SAR in text:
        try:
            shutil.copyfile(ROOT / "build" / SAR, folder / SAR)
        except OSError as error:
            raise BenchError(f"{SAR}: {error}")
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
        "trim_budget_mv": noise["trim_error_mv"] + DECISION_SIGMAS * noise["decision_noise_mv"],
    }


def signoff_paths(bench):
    """SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, or None once the unset one is named."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"{bench}: {missing.args[0]} is not set", file=sys.stderr)
        return None


def print_figures(result):
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


def main():
    paths = signoff_paths("channel_bench")
    if paths is None:
        return 2
    header, netlist, folder = paths
    try:
        transient = figures(simulate("channel", deck(TRANSIENT, header, netlist), folder), TRANSIENT_FIGURES)
        code = trim_code(transient["final_code"])
        step = {"clock_step_uv": clock_step(*read_clock_wave(folder / CLOCK_WAVE)) * 1e6}
        noise = figures(simulate("channel_noise", deck(NOISE, header, netlist, f".param code={code}"), folder),
                        NOISE_FIGURES)
        if trim_code(noise["noise_code"]) != code:
            raise BenchError(f"noise deck held code {noise['noise_code']:g}, not {code}")
        if trim_code(noise["reset_code"]) != RESET_CODE:
            raise BenchError(f"noise deck held code {noise['reset_code']:g} for the untrimmed baseline, not {RESET_CODE}")
        combined = combine(transient, noise)
    except (BenchError, OSError) as error:
        print(f"channel_bench: {error}", file=sys.stderr)
        return 1
    print_figures({**transient, **step, **noise, **combined})
    return 0


if __name__ == "__main__":
    sys.exit(main())
