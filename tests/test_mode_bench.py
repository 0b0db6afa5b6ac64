import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mode_bench  # noqa: E402
from channel_bench import BenchError, figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def transient():
    return figures((CASES / "mode_transient.log").read_text(), mode_bench.TRANSIENT_FIGURES)


def test_figures_from_a_log():
    found = transient()
    assert found["code_phys"] == 17
    assert found["code_cal"] == 15
    assert found["done_phys_us"] == pytest.approx(60.505)
    assert found["out_min_cal"] == pytest.approx(0.396614)


@pytest.mark.parametrize("case", ["mode_missing.log", "mode_garbled.log"])
def test_bad_logs_fail(case):
    with pytest.raises(BenchError):
        figures((CASES / case).read_text(), mode_bench.TRANSIENT_FIGURES)


def test_sequence_of_the_log_holds():
    mode_bench.check_sequence(transient())


@pytest.mark.parametrize("name, value", [
    ("done_phys_us", 45.0),
    ("settle_cal_us", 92.0),
    ("window_us", 40.0),
    ("window_us", 0.0),
    ("held_power_up", 1.0),
    ("held_phys", 0.0),
    ("held_cal", 1.0),
])
def test_sequence_rejects(name, value):
    found = transient()
    found[name] = value
    with pytest.raises(BenchError):
        mode_bench.check_sequence(found)


def test_excursion_known_answer():
    assert mode_bench.excursion(0.402276, 0.399544, 0.402276) == pytest.approx(2.732e-3)


@pytest.mark.parametrize("high, low, worst", [(0.4030, 0.4015, 1.0e-3), (0.4025, 0.4010, 1.0e-3)])
def test_excursion_takes_the_larger_side(high, low, worst):
    assert mode_bench.excursion(high, low, 0.4020) == pytest.approx(worst)


@pytest.mark.parametrize("high, low, final", [(0.402, 0.399, 0.403), (0.402, 0.399, 0.398)])
def test_excursion_rejects_a_final_level_outside(high, low, final):
    with pytest.raises(BenchError):
        mode_bench.excursion(high, low, final)


def test_unset_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert mode_bench.main() == 2
