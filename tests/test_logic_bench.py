import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError, summary  # noqa: E402

CASES = ROOT / "tests" / "cases"


def search_count(case):
    return summary("trim_sar_tb", (CASES / case).read_text(), "failures", "FAIL ")


def reset_count(case):
    return summary("trim_sar_reset_tb", (CASES / case).read_text(), "unknown outputs", "UNKNOWN ")


@pytest.mark.parametrize("case, count", [
    ("logic_tb_clean.log", 0),
    ("logic_tb_settle.log", 5),
    ("logic_tb_planted.log", 8077),
])
def test_failures_from_recorded_runs(case, count):
    assert search_count(case) == count


@pytest.mark.parametrize("case, count", [("logic_reset_clean.log", 0), ("logic_reset_phys.log", 1)])
def test_unknown_outputs_from_recorded_runs(case, count):
    assert reset_count(case) == count


@pytest.mark.parametrize("case", [
    "logic_tb_truncated.log",
    "logic_tb_stopped.log",
    "logic_tb_garbled.log",
    "logic_tb_twice.log",
    "logic_tb_nochecks.log",
    "logic_tb_unlisted.log",
    "logic_tb_uncounted.log",
])
def test_bad_runs_fail(case):
    with pytest.raises(BenchError):
        search_count(case)


def test_summary_of_the_other_bench_is_not_taken():
    with pytest.raises(BenchError):
        reset_count("logic_tb_clean.log")


def test_compile_failure_fails(tmp_path):
    with pytest.raises(BenchError, match="iverilog exited"):
        logic_bench.compile_bench("logic_broken", (CASES / "logic_broken.sv",), tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic_bench.compile_bench("trim_sar_tb", (tmp_path / "nothing.sv",), tmp_path)


@pytest.mark.parametrize("source", ["logic_broken.sv", "logic_nosummary.sv"])
def test_bench_without_summary_prints_no_figure(monkeypatch, tmp_path, capsys, source):
    benches = ((source[:-3], (CASES / source,), "failures", "FAIL ", "failures"),)
    monkeypatch.setattr(logic_bench, "BENCHES", benches)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_unset_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main() == 2
