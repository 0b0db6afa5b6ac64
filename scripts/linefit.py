#!/usr/bin/env python3
"""Best straight line through physics-mode peaks and the largest relative deviation from it.

The line a + b*q minimises the sum of squared deviations taken relative to the line's own
value at each charge.
"""
import os
import sys

import numpy as np


def read_peaks(path):
    rows = []
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines or lines[0] != ["charge_pc", "peak_v"]:
        raise ValueError(f"{path}: missing header 'charge_pc peak_v'")
    for fields in lines[1:]:
        if len(fields) != 2:
            raise ValueError(f"{path}: bad row {' '.join(fields)!r}")
        charge, peak = (float(value) for value in fields)
        if not (np.isfinite(charge) and np.isfinite(peak)):
            raise ValueError(f"{path}: non-finite row {' '.join(fields)!r}")
        rows.append((charge, peak))
    if len(rows) < 3:
        raise ValueError(f"{path}: {len(rows)} rows, at least 3 needed")
    charges, peaks = np.array(rows).T
    if np.any(peaks <= 0):
        raise ValueError(f"{path}: a peak is not positive")
    return charges, peaks


def fit_line(charges, peaks, iterations=100):
    weights = 1.0 / peaks
    design = np.column_stack([np.ones_like(charges), charges]) * weights[:, None]
    (offset, slope), *_ = np.linalg.lstsq(design, peaks * weights, rcond=None)

    # gauss-newton on the residuals peak/line - 1
    for _ in range(iterations):
        line = offset + slope * charges
        if np.any(line <= 0):
            raise ValueError("fitted line is not positive over the charges")
        residual = peaks / line - 1
        jacobian = -np.column_stack([peaks / line**2, peaks * charges / line**2])
        step, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        offset += step[0]
        slope += step[1]
        if abs(step[0]) <= 1e-14 * abs(offset) + 1e-300 and abs(step[1]) <= 1e-14 * abs(slope):
            break
    return offset, slope


def max_deviation_pct(charges, peaks):
    offset, slope = fit_line(charges, peaks)
    line = offset + slope * charges
    return float(np.max(np.abs(peaks - line) / line) * 100)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("linefit: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "linearity_peaks.txt")
    try:
        charges, peaks = read_peaks(path)
        deviation = max_deviation_pct(charges, peaks)
    except (OSError, ValueError) as error:
        print(f"linefit: {error}", file=sys.stderr)
        return 1
    print(f"max_dev_pct = {deviation:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
