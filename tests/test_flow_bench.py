import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import flow_bench  # noqa: E402
from flow_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_violations_of_the_last_iteration():
    assert flow_bench.route_violations(case("flow_route.log")) == 0
    assert flow_bench.route_violations(case("flow_route_open.log")) == 6


@pytest.mark.parametrize("name", ["flow_route_cut.log", "flow_route_garbled.log"])
def test_bad_route_logs_fail(name):
    with pytest.raises(BenchError):
        flow_bench.route_violations(case(name))


def test_slacks_of_a_corner():
    worst = flow_bench.worst_slacks(case("flow_timing_slow.log"))
    assert worst["setup"] == pytest.approx(19.2738)
    assert worst["hold"] == pytest.approx(0.7844)


@pytest.mark.parametrize("lines, setup, hold", [
    (["setup_slack = 3.5 setup a/D", "setup_slack = -1.25 output setup b",
      "hold_slack = 0.2 hold a/D", "hold_slack = 0.05 removal c/RESET_B"], -1.25, 0.05),
    (["hold_slack = 0.05 removal c/RESET_B", "setup_slack = -1.25 output setup b",
      "hold_slack = 0.2 hold a/D", "setup_slack = 3.5 setup a/D"], -1.25, 0.05),
])
def test_worst_in_either_order(lines, setup, hold):
    worst = flow_bench.worst_slacks("\n".join(lines))
    assert worst["setup"] == setup
    assert worst["hold"] == hold


@pytest.mark.parametrize("name", ["flow_timing_garbled.log", "flow_timing_nohold.log", "flow_timing_untimed.log"])
def test_bad_timing_logs_fail(name):
    with pytest.raises(BenchError):
        flow_bench.worst_slacks(case(name))


def test_settings_of_the_flow():
    found = flow_bench.settings(case("flow_settings.log"))
    assert found["RESULTS_DIR"] == "/tmp/flowprint/results/sky130hd/trim_sar/base"
    assert found["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert found["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_missing_setting_fails():
    with pytest.raises(BenchError):
        flow_bench.settings(case("flow_settings_nofast.log"))


def fake_flow(monkeypatch, results, logs):
    text = case("flow_settings.log").replace("/tmp/flowprint/results/sky130hd/trim_sar/base", str(results))
    text = text.replace("/tmp/flowprint/logs/sky130hd/trim_sar/base", str(logs))
    monkeypatch.setattr(flow_bench, "run", lambda command, log, environment=None: text)


def test_missing_final_database_fails(monkeypatch, tmp_path):
    fake_flow(monkeypatch, tmp_path / "results", tmp_path / "logs")
    with pytest.raises(BenchError, match="6_final.odb"):
        flow_bench.measure(tmp_path)


def test_missing_route_log_fails(monkeypatch, tmp_path):
    results = tmp_path / "results"
    results.mkdir()
    for name in ("6_final.odb", "6_final.spef"):
        (results / name).write_text("")
    fake_flow(monkeypatch, results, tmp_path / "logs")
    with pytest.raises(BenchError, match="5_2_route.log"):
        flow_bench.measure(tmp_path)


def test_failed_flow_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(flow_bench, "RUN", Path("false"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_bench.main() == 1
    assert capsys.readouterr().out == ""


def test_unset_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_bench.main() == 2
    assert capsys.readouterr().out == ""
