import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import channel_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_figures_from_a_log():
    text = (CASES / "channel_transient.log").read_text()
    found = channel_bench.figures(text, channel_bench.TRANSIENT_FIGURES)
    assert found["final_code"] == 21
    assert found["trim_error_at_done_mv"] == pytest.approx(0.4479)
    assert found["mip_peak_mv"] == pytest.approx(10.8811)


def test_figures_from_the_noise_log():
    text = (CASES / "channel_noise.log").read_text()
    found = channel_bench.figures(text, channel_bench.NOISE_FIGURES)
    assert found["trim_error_mv"] == pytest.approx(1.2839)
    assert found["untrimmed_error_mv"] == pytest.approx(3.2517)
    assert found["reset_code"] == 16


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
    combined = channel_bench.combine({"mip_peak_mv": 11.0, "trim_error_at_done_mv": 3.0},
                                     {"output_noise_mv": 1.1, "decision_noise_mv": 0.4, "trim_error_mv": 0.5})
    assert combined["mip_snr"] == pytest.approx(10.0)
    assert combined["trim_budget_mv"] == pytest.approx(1.5)


def test_combine_rejects_zero_noise():
    with pytest.raises(channel_bench.BenchError):
        channel_bench.combine({"mip_peak_mv": 11.0},
                              {"output_noise_mv": 0.0, "decision_noise_mv": 0.4, "trim_error_mv": 0.5})


def clock_wave(kicks):
    """1 MHz clock from 36 us, out with a quadratic drift and a decaying kick after the edges in kicks."""
    nanoseconds = np.arange(36000, 40000, 2)
    time = nanoseconds * 1e-9
    clock = np.where(nanoseconds % 1000 < 500, 1.8, 0.0)
    out = 0.4 + 2e3 * (time - 36e-6) - 1e8 * (time - 36e-6) ** 2
    for edge, size in kicks.items():
        late = nanoseconds >= round(edge * 1e9)
        out[late] += size * np.exp(-(time[late] - edge) / 30e-9)
    window = time > 37e-6
    return time, out, clock, window


def test_clock_step_known_answer():
    step = channel_bench.clock_step(*clock_wave({38e-6: 20e-6, 38.5e-6: -7e-6, 39e-6: 20e-6}))
    assert step == pytest.approx(20e-6, rel=0.05)


def test_clock_step_keeps_a_lasting_step():
    time, out, clock, window = clock_wave({})
    out[time >= 38.5e-6] -= 30e-6
    assert channel_bench.clock_step(time, out, clock, window) == pytest.approx(30e-6, rel=0.05)


def test_clock_step_removes_the_drift():
    assert channel_bench.clock_step(*clock_wave({})) < 0.1e-6


@pytest.mark.parametrize("first, second", [(12e-6, -25e-6), (-25e-6, 12e-6)])
def test_clock_step_takes_the_worst_edge(first, second):
    step = channel_bench.clock_step(*clock_wave({38e-6: first, 39e-6: second}))
    assert step == pytest.approx(25e-6, rel=0.05)


def test_clock_step_needs_edges_in_the_window():
    time, out, clock, window = clock_wave({})
    with pytest.raises(channel_bench.BenchError):
        channel_bench.clock_step(time, out, clock, time > 39.5e-6)
    with pytest.raises(channel_bench.BenchError):
        channel_bench.clock_step(time, out, np.zeros_like(clock), window)
    with pytest.raises(channel_bench.BenchError):
        channel_bench.clock_step(time, out, clock, np.zeros_like(window))


@pytest.mark.parametrize("case", ["channel_clock_garbled.txt", "channel_clock_short.txt"])
def test_bad_clock_waves_fail(case):
    with pytest.raises(channel_bench.BenchError):
        channel_bench.read_clock_wave(CASES / case)


def test_clock_wave_reads_the_window(tmp_path):
    path = tmp_path / "clock.txt"
    path.write_text("1e-06 0.4 1e-06 0 1e-06 0\n2e-06 0.41 2e-06 1.8 2e-06 1\n")
    time, out, clock, window = channel_bench.read_clock_wave(path)
    assert list(out) == [0.4, 0.41]
    assert list(clock) == [0.0, 1.8]
    assert list(window) == [False, True]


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
