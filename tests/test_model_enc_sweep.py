import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import enc_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_every_strip_is_read():
    rows, failures = enc_sweep.sweep(CASES / "model_enc")
    assert failures == {}
    assert rows["100p"]["enc_fc"] == pytest.approx(0.465)
    assert rows["10p"]["gain_mv_per_fc"] == pytest.approx(2.5)
    assert all(row["extracted"] for row in rows.values())


def test_limit_holds_only_at_100_pf():
    rows, _ = enc_sweep.sweep(CASES / "model_enc")
    assert enc_sweep.status("100p", rows["100p"]) == "met"
    assert enc_sweep.status("100p", {**rows["100p"], "enc_fc": 0.51}) == "missed"
    assert enc_sweep.status("10p", {**rows["10p"], "enc_fc": 0.9}) == "printed"


def test_garbled_and_missing_runs_are_listed(tmp_path):
    rows, failures = enc_sweep.sweep(CASES / "model_enc_broken")
    assert sorted(rows) == ["10p", "33p"]
    assert sorted(failures) == ["100p", "68p"]
    table = enc_sweep.document(rows, failures)
    assert "not run" in table
    assert enc_sweep.main(["enc_sweep.py", str(CASES / "model_enc_broken"), str(tmp_path / "enc.rst"),
                           str(tmp_path / "enc.csv")]) == 1


def test_enc_must_be_noise_over_gain(tmp_path):
    folder = tmp_path / "tt_cdet_10p"
    folder.mkdir()
    (folder / "run.log").write_text("output_noise_mv = 0.6\ngain_mv_per_fc = 2.5\nenc_fc = 0.48\n")
    (folder / "cells.spice").write_text("* The cells of bench noise\n* preamp\n")
    with pytest.raises(enc_sweep.BenchError):
        enc_sweep.read_run(folder)
