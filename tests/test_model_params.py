import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_params as mp  # noqa: E402

CASES = ROOT / "tests" / "cases"
START = 200e-9
TIME = np.arange(0, 1.4e-6, 0.2e-9)


def test_pulse_through_a_long_pole_is_its_charge():
    # a unit charge through a pole much slower than the pulse: half of it at the pulse's middle,
    # all of it after
    middle = START + 6e-9
    response = mp.pulse_through_pole(np.array([START - 1e-9, middle, START + 50e-9]), 1.0, START)
    assert response == pytest.approx([0.0, 0.5, 1.0], abs=1e-6)


def test_pulse_through_a_long_pole_long_after_it():
    assert mp.pulse_through_pole(np.array([16e-6]), 1e3, START)[0] == pytest.approx(1.0, abs=1e-4)


def test_pulse_through_a_pole_decays_from_its_centroid():
    tau = 100e-9
    later = START + 6e-9 + 300e-9
    expected = np.exp(-300e-9 / tau)
    assert mp.pulse_through_pole(np.array([later]), tau, START)[0] == pytest.approx(expected, rel=2e-3)


def test_preamp_fit_finds_a_known_pulse():
    pre = 1.3 - 7e-3 * mp.preamp_shape(TIME, 22e-9, 580e-9, START)
    fit = mp.fit_preamp(TIME, pre, START)
    assert fit["amplitude"] == pytest.approx(7e-3, rel=1e-4)
    assert fit["rise"] == pytest.approx(22e-9, rel=1e-3)
    assert fit["decay"] == pytest.approx(580e-9, rel=1e-4)
    assert fit["residual_pct"] < 1e-3


def test_preamp_fit_refuses_a_rising_pre():
    pre = 1.3 + 7e-3 * mp.preamp_shape(TIME, 22e-9, 580e-9, START)
    with pytest.raises(mp.ParameterError):
        mp.fit_preamp(TIME, pre, START)


def test_preamp_fit_refuses_a_short_wave():
    short = TIME < 500e-9
    pre = 1.3 - 7e-3 * mp.preamp_shape(TIME[short], 22e-9, 580e-9, START)
    with pytest.raises(mp.ParameterError):
        mp.fit_preamp(TIME[short], pre, START)


def test_feedback_undoes_the_finite_gain():
    cf, gain, cdet, charge = 0.5e-12, 2000.0, 100e-12, 4e-15
    amplitude = charge / (cf + (cdet + cf) / gain)
    found_cf, found_rf = mp.feedback(amplitude, charge, 500e-9, gain, cdet)
    assert found_cf == pytest.approx(cf, rel=1e-9)
    assert found_rf == pytest.approx(1e6, rel=1e-9)


def test_open_loop_gain_interpolates_on_a_log_scale():
    frequency = np.array([100.0, 10e3])
    gain = np.array([1000.0, 100.0]) * (1 - 0.1j)
    assert mp.open_loop_gain(frequency, gain, at=1e3) == pytest.approx(550 * abs(1 - 0.1j))
    with pytest.raises(mp.ParameterError):
        mp.open_loop_gain(frequency, gain, at=50.0)


def test_pole_zero_fit_finds_a_known_network():
    frequency = np.geomspace(10e3, 100e6, 81)
    admittance = mp.pz_admittance(frequency, 1.0e6, 0.5e-12, 160e3)
    network = mp.fit_pole_zero(frequency, admittance)
    assert network["rpz"] == pytest.approx(1.0e6, rel=1e-4)
    assert network["cpz"] == pytest.approx(0.5e-12, rel=1e-4)
    assert network["r1"] == pytest.approx(160e3, rel=1e-4)


def test_shaper_fit_finds_a_known_loop():
    frequency = np.geomspace(10e3, 100e6, 81)
    network = {"rpz": 1.0e6, "cpz": 0.5e-12, "r1": 160e3}
    transimpedance = mp.shaper_transimpedance(frequency, 600e3, 0.1e-12, 0.03e-12, 30e6, 1.0e6, 0.5e-12, 160e3)
    shaper = mp.fit_shaper(frequency, transimpedance, network)
    assert shaper["rs"] == pytest.approx(600e3, rel=1e-3)
    assert shaper["cs"] == pytest.approx(0.1e-12, rel=1e-2)
    assert shaper["gbw"] == pytest.approx(30e6, rel=2e-2)
    assert shaper["error_pct"] < 0.1


def test_shaper_fit_follows_a_doubled_cs():
    frequency = np.geomspace(10e3, 100e6, 81)
    network = {"rpz": 1.0e6, "cpz": 0.5e-12, "r1": 160e3}
    transimpedance = mp.shaper_transimpedance(frequency, 600e3, 0.2e-12, 0.03e-12, 30e6, 1.0e6, 0.5e-12, 160e3)
    assert mp.fit_shaper(frequency, transimpedance, network)["cs"] == pytest.approx(0.2e-12, rel=1e-2)


def test_output_noise_of_white_densities():
    frequency = np.linspace(1.0, 1e6 + 1.0, 11)
    back = np.full_like(frequency, 1e-6)
    total, front, rear = mp.output_noise(frequency, np.zeros_like(frequency), frequency, back,
                                         {"rpz": 1e6, "cpz": 0.5e-12, "r1": 160e3},
                                         {"rs": 600e3, "cs": 0.1e-12, "csum": 0.03e-12, "gbw": 30e6})
    assert front == 0
    assert rear == pytest.approx(1e-3)
    assert total == pytest.approx(1e-3)


def test_output_noise_carries_pre_through_the_gain_at_low_frequency():
    # at 1 kHz the carried gain is rs / (rpz + r1)
    frequency = np.array([1e3, 1.001e3])
    pre = np.full(2, 1e-3)
    _, front, _ = mp.output_noise(frequency, pre, frequency, np.zeros(2),
                                  {"rpz": 1e6, "cpz": 0.5e-12, "r1": 200e3},
                                  {"rs": 600e3, "cs": 0.1e-12, "csum": 0.03e-12, "gbw": 30e6})
    assert front == pytest.approx(1e-3 * 0.5 * 1.0, rel=1e-3)


def gaussian(height, centre, width=20e-9):
    return 0.4 + height * np.exp(-0.5 * ((TIME - centre) / width) ** 2)


def test_peak_of_a_known_pulse():
    height, when = mp.pulse_peak(TIME, gaussian(9e-3, 310.07e-9), START)
    assert height == pytest.approx(9e-3, rel=1e-4)
    assert when == pytest.approx(310.07e-9, abs=0.02e-9)


@pytest.mark.parametrize("first, second", [(5e-3, 8e-3), (8e-3, 5e-3)])
def test_peak_takes_the_higher_of_two_pulses(first, second):
    wave = gaussian(first, 300e-9) + gaussian(second, 700e-9) - 0.4
    height, when = mp.pulse_peak(TIME, wave, START)
    assert height == pytest.approx(max(first, second), rel=1e-3)
    assert when == pytest.approx(300e-9 if first > second else 700e-9, abs=1e-9)


def test_peak_refuses_a_falling_pulse():
    with pytest.raises(mp.ParameterError):
        mp.pulse_peak(TIME, 0.8 - gaussian(9e-3, 310e-9), START)


def test_peak_refuses_a_maximum_at_the_end():
    with pytest.raises(mp.ParameterError):
        mp.pulse_peak(TIME, 0.4 + TIME, START)


def test_peak_needs_a_baseline():
    with pytest.raises(mp.ParameterError):
        mp.pulse_peak(TIME, gaussian(9e-3, 310e-9), 4e-9)


@pytest.mark.parametrize("case", ["model_wave_garbled.txt", "model_wave_nan.txt", "model_wave_unordered.txt",
                                  "model_wave_absent.txt"])
def test_bad_tables_fail(case):
    with pytest.raises(mp.ParameterError):
        mp.read_table(CASES / case, 2)


def test_wave_of_two_signals_must_share_time(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-10 1 1e-10 2\n2e-10 1 3e-10 2\n")
    with pytest.raises(mp.ParameterError):
        mp.read_wave(path, 2)
