import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_pulse_is_taken_above_the_baseline_before_the_charge(tmp_path):
    time = np.arange(0, 1e-6, 1e-9)
    out = 0.4 + 0.01 * np.exp(-((time - 300e-9) / 20e-9) ** 2)
    np.savetxt(tmp_path / "pulse_cal_10p.txt", np.column_stack([time, out]))
    shifted, above = plot_datasheet.pulse(tmp_path, "cal", "10p")
    assert shifted[0] == pytest.approx(-200)
    assert above.max() == pytest.approx(10, rel=1e-3)
    assert shifted[above.argmax()] == pytest.approx(100, abs=1)


def test_missing_pulse_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.pulse(tmp_path, "phys", "100p")


def test_trim_that_does_not_rise_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError, match="does not rise"):
        plot_datasheet.plot_trim(CASES / "plot_trim_falling.txt", tmp_path / "trim.png")


def test_garbled_trim_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.plot_trim(CASES / "plot_trim_garbled.txt", tmp_path / "trim.png")


def test_table_with_nan_or_without_its_column_fails():
    with pytest.raises(plot_datasheet.PlotError, match="not finite"):
        plot_datasheet.read_table(CASES / "plot_enc_nan.csv", ("cdet_pf", "enc_fc"))
    with pytest.raises(plot_datasheet.PlotError, match="lacks"):
        plot_datasheet.read_table(CASES / "plot_enc_header.csv", ("cdet_pf", "enc_fc"))


def test_no_input_is_an_error(tmp_path):
    with pytest.raises(SystemExit):
        plot_datasheet.main(["--out", str(tmp_path)])
