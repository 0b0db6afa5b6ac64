#!/usr/bin/env python3
"""The datasheet's curves, drawn from the files that `make plots`, `make enc-sweep` and
`make model-sweeps` leave in build/."""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linefit  # noqa: E402

PULSES = (("cal", "10p", "calibration, 4 fC, 10 pF"), ("cal", "100p", "calibration, 4 fC, 100 pF"),
          ("phys", "10p", "physics, 1 pC, 10 pF"), ("phys", "100p", "physics, 1 pC, 100 pF"))
PULSE_START = 200e-9


class PlotError(Exception):
    pass


def read_pairs(path, pairs=1):
    """Columns of an ngspice wrdata file: x, then one value a pair."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}")
    if data.shape[1] != 2 * pairs or len(data) < 2:
        raise PlotError(f"{path}: expected {pairs} x/value pairs, found shape {data.shape}")
    if not np.isfinite(data).all():
        raise PlotError(f"{path}: values are not finite")
    return data[:, 0], data[:, 1::2]


def read_table(path, columns):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
                raise PlotError(f"{path}: lacks the columns {', '.join(columns)}")
            rows = list(reader)
    except OSError as error:
        raise PlotError(f"{path}: {error}")
    if not rows:
        raise PlotError(f"{path}: no rows")
    table = {}
    for column in columns:
        try:
            values = [float(row[column]) for row in rows]
        except (TypeError, ValueError):
            raise PlotError(f"{path}: a value of {column} is not a number")
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}: a value of {column} is not finite")
        table[column] = np.array(values)
    return table


def pulse(folder, mode, strip):
    time, values = read_pairs(Path(folder) / f"pulse_{mode}_{strip}.txt")
    out = values[:, 0]
    base = np.interp(PULSE_START - 10e-9, time, out)
    return (time - PULSE_START) * 1e9, (out - base) * 1e3


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_pulses(folder, png):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for mode, strip, label in PULSES:
        time, out = pulse(folder, mode, strip)
        axis = axes[0] if mode == "cal" else axes[1]
        axis.plot(time, out, label=label)
    for axis, title in zip(axes, ("calibration mode", "physics mode")):
        axis.set_xlim(-50, 800)
        axis.set_xlabel("time after the charge (ns)")
        axis.set_ylabel("out above baseline (mV)")
        axis.set_title(f"{title}, tt, extracted preamplifier", fontsize=9)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def small_axes():
    figure, axis = pyplot().subplots(figsize=(4.2, 3.2), dpi=100)
    return figure, axis


def finish(figure, axis, png, xlabel, ylabel, title, size=8):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=size)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    pyplot().close(figure)


def plot_trim(path, png):
    code, values = read_pairs(path)
    level = values[:, 0] * 1e3
    if not np.all(np.diff(level) > 0):
        raise PlotError(f"{path}: the output does not rise with the code")
    figure, axis = small_axes()
    axis.plot(code, level, "o-", markersize=3)
    finish(figure, axis, png, "trim code", "out at rest (mV)", "trim transfer, tt, schematic", 9)


def plot_enc(path, png):
    table = read_table(path, ("cdet_pf", "enc_fc"))
    figure, axis = small_axes()
    axis.plot(table["cdet_pf"], table["enc_fc"], "o-")
    axis.axhline(0.5, linestyle="--", color="grey", linewidth=1)
    axis.set_ylim(0, 0.6)
    finish(figure, axis, png, "strip capacitance (pF)", "ENC (fC rms)",
           "ENC, calibration mode, tt, extracted preamplifier")


def plot_linearity(path, png):
    try:
        charges, peaks = linefit.read_peaks(path)
        offset, slope = linefit.fit_line(charges, peaks)
    except (OSError, ValueError) as error:
        raise PlotError(str(error))
    line = offset + slope * charges
    deviation = (peaks - line) / line * 100
    figure, axis = small_axes()
    axis.semilogx(charges, deviation, "o-", markersize=3)
    axis.axhline(1, linestyle="--", color="grey", linewidth=1)
    axis.axhline(-1, linestyle="--", color="grey", linewidth=1)
    finish(figure, axis, png, "charge (pC)", "deviation from the line (%)",
           "linearity, physics mode, 100 pF, tt, extracted")


def plot_pileup(path, png):
    table = read_table(path, ("rate_hz", "shift_pct"))
    figure, axis = small_axes()
    axis.semilogx(table["rate_hz"] / 1e3, table["shift_pct"], "o-", markersize=3)
    axis.axhline(1, linestyle="--", color="grey", linewidth=1)
    finish(figure, axis, png, "mean rate (kHz)", "mean peak shift (%)",
           "pile-up, 4 fC, calibration mode, tt, model")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--pulses", help="folder with pulse_{cal,phys}_{10p,100p}.txt")
    parser.add_argument("--trim", help="dac_transfer.txt")
    parser.add_argument("--enc", help="CSV with cdet_pf, enc_fc")
    parser.add_argument("--linearity", help="linearity_peaks.txt of the linearity bench")
    parser.add_argument("--pileup", help="CSV with rate_hz, shift_pct")
    parser.add_argument("--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    jobs = [(plot_pulses, args.pulses, "datasheet_pulses.png"), (plot_trim, args.trim, "datasheet_trim.png"),
            (plot_enc, args.enc, "datasheet_enc.png"), (plot_linearity, args.linearity, "datasheet_linearity.png"),
            (plot_pileup, args.pileup, "datasheet_pileup.png")]
    if not any(source for _, source, _ in jobs):
        parser.error("no input given")
    try:
        for plot, source, name in jobs:
            if source:
                plot(source, out / name)
    except PlotError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
