import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import linefit  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHARGES = np.array([0.1, 0.2, 0.5, 1, 2, 5, 10])


def objective(charges, peaks, offset, slope):
    line = offset + slope * charges
    return np.sum((peaks / line - 1) ** 2)


def test_exact_line_has_no_deviation():
    peaks = 0.003 + 0.07 * CHARGES
    assert linefit.max_deviation_pct(CHARGES, peaks) == pytest.approx(0, abs=1e-9)


def test_fit_is_the_minimum_of_the_relative_objective():
    peaks = 0.07 * CHARGES * (1 - 0.004 * CHARGES)
    offset, slope = linefit.fit_line(CHARGES, peaks)
    best = objective(CHARGES, peaks, offset, slope)
    for d_offset in (-1e-5, 0, 1e-5):
        for d_scale in (-1e-4, 0, 1e-4):
            assert objective(CHARGES, peaks, offset + d_offset, slope * (1 + d_scale)) >= best


def test_three_point_known_answer():
    # three points on y = q, the middle one 3% high: the line takes about 1.2% of it, leaving
    # 1.8% above the line at the middle point, far from 0.9 or 3.6
    charges = np.array([1.0, 2.0, 3.0])
    peaks = np.array([1.0, 2.06, 3.0])
    offset, slope = linefit.fit_line(charges, peaks)
    line = offset + slope * charges
    assert np.argmax(np.abs(peaks / line - 1)) == 1
    assert peaks[1] > line[1]
    assert linefit.max_deviation_pct(charges, peaks) == pytest.approx(1.8008, abs=1e-3)


def test_compression_sign_and_size():
    # a 2% compression at 10 pC only: the fitted line spreads it, leaving 1% to 2% at the top
    peaks = 0.07 * CHARGES
    peaks[-1] *= 0.98
    deviation = linefit.max_deviation_pct(CHARGES, peaks)
    assert 0.5 < deviation < 2.0
    offset, slope = linefit.fit_line(CHARGES, peaks)
    assert slope < 0.07


@pytest.mark.parametrize("where", [0, -1])
def test_worst_point_found_in_either_order(where):
    peaks = 0.07 * CHARGES
    peaks[where] *= 1.03
    forward = linefit.max_deviation_pct(CHARGES, peaks)
    backward = linefit.max_deviation_pct(CHARGES[::-1], peaks[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward > 1.0


def run_script(path):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "linefit.py"), str(path)],
                          capture_output=True, text=True)


def test_table_from_cases():
    result = run_script(CASES / "linearity_peaks_ideal.txt")
    assert result.returncode == 0
    name, value = result.stdout.strip().split(" = ")
    assert name == "max_dev_pct"
    assert float(value) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("case", ["linearity_peaks_garbled.txt", "linearity_peaks_short.txt",
                                  "linearity_peaks_noheader.txt", "does_not_exist.txt"])
def test_bad_tables_fail(case):
    result = run_script(CASES / case)
    assert result.returncode != 0
    assert "max_dev_pct" not in result.stdout
