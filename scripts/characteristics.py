#!/usr/bin/env python3
"""Writes the datasheet's table of electrical characteristics (a reStructuredText list-table) from
the values.csv of a whole signoff run. Where a row has several cases at a corner (strips,
modes, seeds), the worst against its limit is given."""
import sys
from pathlib import Path

import crossings_table
from crossings_table import TableError

CORNERS = ("tt", "ss_cold", "ff_hot")

# row, characteristic, limit, unit, source, worse ("max" or "min"), digits
ROWS = (
    ("enc", "ENC, calibration mode, 100 pF, 10 nA", "at most 0.5", "fC rms", "extracted", "max", 3),
    ("function", "MIP signal to noise, 4 fC at 100 pF", "at least 8", "", "extracted", "min", 3),
    ("datasheet_cal_gain", "calibration gain, 100 pF", "1.9 to 2.8", "mV/fC", "model", "max", 3),
    ("datasheet_peaking", "peaking time, calibration mode, 100 pF", "90 to 140", "ns", "model", "max", 3),
    ("cal_gain_ratio", "calibration gain at 100 pF over 10 pF", "0.8 to 1.2", "", "extracted", "min", 3),
    ("cal_peaking", "peaking time against 70 ns, 10 and 100 pF (stretch)", "at most 10", "%", "extracted", "max", 3),
    ("phys_linearity", "physics linearity, 0.1 to 10 pC at 100 pF", "at most 1", "%", "extracted", "max", 3),
    ("recovery_cal", "residual 700 ns after 10 pC, calibration, 10 and 100 pF", "at most 1", "%", "extracted", "max", 3),
    ("recovery_phys", "residual 700 ns after 10 pC, physics, 10 and 100 pF", "at most 1", "%", "extracted", "max", 2),
    ("recovery_cal_charges", "residual 700 ns after 0.5 to 10 pC, calibration, 10 and 100 pF", "at most 1", "%", "extracted", "max", 3),
    ("recovery_cal_negative", "residual 700 ns after -0.3 and -1 pC, calibration, 10 and 100 pF", "at most 1", "%", "extracted", "max", 3),
    ("overload_pc_floor", "lowest level of pc after those charges", "at least 50", "mV", "extracted", "min", 3),
    ("overload_ccb", "rise of ccb above vdd after those charges", "at most 50", "mV", "extracted", "max", 2),
    ("cal_range", "calibration range, within 1 % of the 4 fC gain, 10 and 100 pF", "at least 100", "fC", "extracted", "min", 3),
    ("overload_leakage", "overload path current at rest, calibration mode", "at most 100", "pA", "extracted", "max", 2),
    ("pz_decay_match", "decay of pre against Rpz Cpz, both modes, 10 and 100 pF", "at most 1", "%", "extracted", "max", 3),
    ("neighbour_cal", "neighbour after 10 pC on a shared 0.1 Ohm, 1 nH wire, calibration", "at most 2", "fC", "extracted", "max", 3),
    ("neighbour_phys", "neighbour after 10 pC on a shared 0.1 Ohm, 1 nH wire, physics", "at most 10", "fC", "extracted", "max", 3),
    ("neighbour_cal_small", "the same on a shared 0.01 Ohm, 0.1 nH wire, calibration (stretch)", "at most 2", "fC", "extracted", "max", 3),
    ("neighbour_phys_small", "the same on a shared 0.01 Ohm, 0.1 nH wire, physics (stretch)", "at most 10", "fC", "extracted", "max", 3),
    ("preamp_pm", "preamplifier phase margin, both modes, 10 and 100 pF", "at least 60", "deg", "extracted", "min", 3),
    ("shaper_pm", "shaper phase margin", "at least 60", "deg", "schematic", "min", 4),
    ("local_loops_pm", "local loops, worst phase margin", "at least 45", "deg", "extracted", "min", 3),
    ("power", "supply power after the trim, 1.8 V", "at most 10", "mW", "extracted", "max", 3),
    ("supply_vdd_step", "1 mV step on vdd, as charge at the input", "at most 0.4", "fC", "extracted", "max", 2),
    ("trim_error", "trimmed baseline error, 20 seeds", "at most 5", "mV", "extracted", "max", 3),
    ("trim_with_noise", "trimmed error plus 2.5 sigma of decision noise, 20 seeds", "at most 5", "mV", "extracted", "max", 3),
    ("trim_time", "reset release to done, 1 MHz", "at most 8", "us", "extracted", "max", 3),
    ("dac_step", "trim DAC step at the output", "3.6 to 4.4", "mV", "schematic", "max", 3),
    ("dac_dnl_mismatch", "trim DAC DNL, 20 seeds", "at most 0.5", "LSB", "schematic", "max", 2),
    ("mode_phys_baseline", "baseline error after a change to physics mode", "at most 5", "mV", "extracted", "max", 3),
    ("mode_cal_baseline", "baseline error after a change to calibration mode", "at most 5", "mV", "extracted", "max", 3),
    ("model_cal", "model peak against the transistors, 4 fC, calibration", "at most 3", "%", "model", "max", 2),
    ("model_phys", "model peak against the transistors, 5 pC, physics", "at most 3", "%", "model", "max", 2),
)


def read_values(lines):
    grouped = {}
    for row, where, value in crossings_table.values(lines):
        grouped.setdefault(row, {}).setdefault(where.split()[0], []).append(value)
    return grouped


def bounds(limit):
    """(low, high) from 'at most X', 'at least X' or 'X to Y'."""
    words = limit.split()
    try:
        if words[:2] == ["at", "most"]:
            return None, float(words[2])
        if words[:2] == ["at", "least"]:
            return float(words[2]), None
        if len(words) == 3 and words[1] == "to":
            return float(words[0]), float(words[2])
    except (IndexError, ValueError):
        pass
    raise TableError(f"limit {limit!r} is not understood")


def status(row_values, limit, stretch):
    low, high = bounds(limit)
    held = all((low is None or value >= low) and (high is None or value <= high) for value in row_values)
    word = "met" if held else "missed"
    return f"{word} (stretch)" if stretch else word


def worst(found, direction):
    return max(found) if direction == "max" else min(found)


def cells(values, row, direction, digits):
    if row not in values:
        raise TableError(f"the run has no values for {row}")
    by_corner = values[row]
    out = []
    for corner in CORNERS:
        found = by_corner.get(corner)
        out.append(f"{worst(found, direction):.{digits}g}" if found else "")
    if not any(out):
        raise TableError(f"{row} has no value at any of {', '.join(CORNERS)}")
    return out


def every_value(values, row):
    return [value for corner in CORNERS for value in values[row].get(corner, [])]


HEADER = """.. Generated by scripts/characteristics.py from {source}; do not edit by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 8 8 8 12 16

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Source
     - Status
"""


def table(values, source):
    lines = [HEADER.format(source=source)]
    for row, label, limit, unit, source, direction, digits in ROWS:
        tt, slow, fast = cells(values, row, direction, digits)
        verdict = status(every_value(values, row), limit, "(stretch)" in label)
        lines.append(f"   * - {label}\n     - {limit}\n     - {tt}\n     - {slow}\n     - {fast}\n"
                     f"     - {unit}\n     - {source}\n     - {verdict}\n")
    return "".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: characteristics.py values.csv out.rst", file=sys.stderr)
        return 2
    try:
        with open(argv[1], newline="") as handle:
            rows = table(read_values(handle), argv[1])
    except (OSError, TableError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
