import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_figures_from_a_log():
    text = (CASES / "channel_transient.log").read_text()
    found = channel_bench.figures(text, channel_bench.TRANSIENT_FIGURES)
    assert found["final_code"] == 21
    assert found["trim_error_mv"] == pytest.approx(0.4479)
    assert found["untrimmed_error_mv"] == pytest.approx(-25.4804)
    assert found["mip_peak_mv"] == pytest.approx(10.8811)


@pytest.mark.parametrize("case", ["channel_missing.log", "channel_garbled.log", "channel_nan.log"])
def test_bad_logs_fail(case):
    text = (CASES / case).read_text()
    with pytest.raises(channel_bench.BenchError):
        channel_bench.figures(text, channel_bench.TRANSIENT_FIGURES)


@pytest.mark.parametrize("value, code", [(0.0, 0), (20.0, 20), (31.0, 31)])
def test_trim_code(value, code):
    assert channel_bench.trim_code(value) == code


@pytest.mark.parametrize("value", [-1.0, 32.0, 20.5])
def test_trim_code_rejects(value):
    with pytest.raises(channel_bench.BenchError):
        channel_bench.trim_code(value)


def test_combine_known_answer():
    combined = channel_bench.combine({"mip_peak_mv": 11.0, "trim_error_mv": 0.5},
                                     {"output_noise_mv": 1.1, "decision_noise_mv": 0.4})
    assert combined["mip_snr"] == pytest.approx(10.0)
    assert combined["trim_budget_mv"] == pytest.approx(1.5)


def test_combine_rejects_zero_noise():
    with pytest.raises(channel_bench.BenchError):
        channel_bench.combine({"mip_peak_mv": 11.0, "trim_error_mv": 0.5},
                              {"output_noise_mv": 0.0, "decision_noise_mv": 0.4})


def test_deck_resolves_includes_and_appends_before_end(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("title\n.include lib/a.spice\n.param code=16\nr1 a 0 1k\n.end\n")
    text = channel_bench.deck(template, "/h/header.spice", "/h/cells.spice", ".param code=9")
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /h/cells.spice"
    assert lines[3] == f".include {(tmp_path / 'lib' / 'a.spice').resolve()}"
    assert lines.index(".param code=9") == lines.index(".end") - 1


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert channel_bench.main() == 2


def test_plot_reader_rejects_a_wrong_table(tmp_path):
    import plot_channel
    table = tmp_path / "wave.txt"
    table.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        plot_channel.read_wave(table)
