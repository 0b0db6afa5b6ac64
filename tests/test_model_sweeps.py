import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_sweeps as ms  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_pileup_report_is_read():
    lone, train = ms.parse_pileup((CASES / "model_pileup_report.txt").read_text())
    assert lone == {"peak_v": 1e-2, "delay_s": 1.1e-7, "area_vs": 2e-9}
    assert train["rate_hz"] == 1e5
    assert train["events"] == 101


@pytest.mark.parametrize("case", ["model_pileup_garbled.txt", "model_pileup_notrain.txt"])
def test_bad_pileup_reports_fail(case):
    with pytest.raises(ms.SweepError):
        ms.parse_pileup((CASES / case).read_text())


def test_pileup_row_known_answer():
    # mean 2 % above the lone peak; spread sqrt(1.03^2 - 1.02^2) = 0.1432 of 1e-2 over sqrt(100);
    # the area gives 1e5 * 2e-9 / 1e-2 = 2 %
    lone, train = ms.parse_pileup((CASES / "model_pileup_report.txt").read_text())
    row = ms.pileup_row(lone, train)
    assert row["shift_pct"] == pytest.approx(2.0)
    assert row["error_pct"] == pytest.approx(100 * np.sqrt(1.03**2 - 1.02**2) * 1e-2 / 10 / 1e-2, rel=1e-6)
    assert row["expected_pct"] == pytest.approx(2.0)


def test_shift_rate_of_a_line():
    rows = [{"rate_hz": rate, "shift_pct": rate / 50e3, "error_pct": 0.1} for rate in (1e4, 1e5, 1e6)]
    rate, error = ms.shift_rate(rows)
    assert rate == pytest.approx(50e3)
    assert error > 0


def test_shift_rate_refuses_a_falling_peak():
    rows = [{"rate_hz": rate, "shift_pct": -rate / 50e3, "error_pct": 0.1} for rate in (1e4, 1e5)]
    with pytest.raises(ms.SweepError):
        ms.shift_rate(rows)


def test_trim_report_is_read():
    rows = ms.parse_trim((CASES / "model_trim_report.txt").read_text(), 3)
    assert rows[1] == (1, 4.601937, -0.450489, 14, -2.564262)


@pytest.mark.parametrize("case", ["model_trim_missing.txt", "model_trim_garbled.txt"])
def test_bad_trim_reports_fail(case):
    with pytest.raises(ms.SweepError):
        ms.parse_trim((CASES / case).read_text(), 3)


def test_trim_report_with_too_few_trials_fails():
    with pytest.raises(ms.SweepError):
        ms.parse_trim((CASES / "model_trim_report.txt").read_text(), 4)


@pytest.mark.parametrize("errors", [(1.0, -6.0, 2.0), (-1.0, 6.0, -2.0)])
def test_trim_summary_takes_the_larger_error_of_either_sign(errors):
    rows = [(index, 0.0, 0.0, 16, error) for index, error in enumerate(errors)]
    summary = ms.trim_summary(rows)
    assert summary["worst_mv"] == 6.0
    assert summary["worst_trial"] == 1
    assert summary["over"] == 1
    assert summary["sigma_mv"] == pytest.approx(np.std(errors, ddof=1))


def test_linearity_of_a_clipped_top():
    charges = np.geomspace(0.1, 10, 30)
    peaks = np.minimum(0.07 * charges, 0.5)
    _, deviation = ms.linearity_rows(charges, peaks)
    assert deviation[-1] < -10
    _, straight = ms.linearity_rows(charges, 0.07 * charges)
    assert np.max(np.abs(straight)) < 1e-9


def test_model_limits_are_read(tmp_path):
    path = tmp_path / "model_parameters.svh"
    path.write_text("localparam real MODEL_BASELINE = 4.035e-01;\n`define SAPREL_MODEL_PARAMETERS \\\n"
                    "    .OUT_LOW(4.0e-03), \\\n    .OUT_HIGH(1.799e+00)\n")
    assert ms.model_limits(path) == (0.4035, 1.799)
    path.write_text("localparam real MODEL_BASELINE = 4.035e-01;\n")
    with pytest.raises(ms.SweepError):
        ms.model_limits(path)
