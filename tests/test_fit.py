"""Model parameter fits on known waveforms."""

import numpy as np
import pytest

from ishel import fit
from ishel.measure import crossings_after
from ishel.waves import WaveError


def test_time_constant_of_an_exponential():
    time = np.linspace(0, 50e-3, 5001)
    start, tau = 2e-3, 6e-3
    value = 0.5 + np.where(time < start, 0.0, 5e-3 * (1 - np.exp(-(time - start) / tau)))
    assert fit.time_constant(time, value, start) == pytest.approx(tau, rel=0.01)


def test_time_constant_twice_as_slow():
    time = np.linspace(0, 100e-3, 5001)
    value = np.where(time < 1e-3, 0.0, 1 - np.exp(-(time - 1e-3) / 12e-3))
    assert fit.time_constant(time, value, 1e-3) == pytest.approx(12e-3, rel=0.01)


def test_time_constant_refuses_a_ramp_and_a_flat_line():
    time = np.linspace(0, 10e-3, 1001)
    with pytest.raises(WaveError):
        fit.time_constant(time, np.where(time < 1e-3, 0.0, time - 1e-3), 1e-3)
    with pytest.raises(WaveError):
        fit.time_constant(time, np.zeros_like(time), 1e-3)


def test_time_constant_needs_samples_after_the_step():
    time = np.linspace(0, 10e-3, 101)
    with pytest.raises(WaveError):
        fit.time_constant(time, time, 9.95e-3)


def test_swing_each_side():
    value = np.array([0.5, 1.0, 0.5, 0.02, 0.5])
    high, low = fit.swing(value, 0.5)
    assert high == pytest.approx(0.5)
    assert low == pytest.approx(0.48)
    with pytest.raises(WaveError):
        fit.swing(np.array([0.5, 0.6, 0.55]), 0.5)


def test_edge_crossing_both_senses():
    tau = 40e-6
    assert fit.edge_crossing(-30e-3, 30e-3, 10e-3, tau) == pytest.approx(-tau * np.log(1 / 3))
    assert fit.edge_crossing(30e-3, -30e-3, -1e-3, tau) == pytest.approx(-tau * np.log(1 - 31 / 60))
    with pytest.raises(WaveError):
        fit.edge_crossing(-30e-3, 30e-3, 40e-3, tau)


def test_comparator_pole_recovers_its_time_constant():
    tau_edge, pole = 4e-6, 7e-6
    delay = fit.edge_crossing(-30e-3, 30e-3, 12e-3, tau_edge) + pole * np.log(2)
    assert fit.comparator_pole(delay, -30e-3, 30e-3, 12e-3, tau_edge) == pytest.approx(pole)
    with pytest.raises(WaveError):
        fit.comparator_pole(1e-6, -30e-3, 30e-3, 12e-3, tau_edge)


def test_held_noise_sigma_against_a_plain_low_pass():
    # Far below 1/step the held source is white at 2 sigma^2 step, and a low-pass passes pi/2 f_high of it.
    gain, f_high, step, target = 31.6, 4e3, 1e-6, 1.26e-3
    expected = target / np.sqrt(2 * step * gain ** 2 * np.pi / 2 * f_high)
    assert fit.held_noise_sigma(target, gain, 0.03, f_high, step) == pytest.approx(expected, rel=0.03)


def test_held_noise_sigma_refuses_nonsense():
    with pytest.raises(WaveError):
        fit.held_noise_sigma(-1e-3, 31.6, 0.03, 4e3, 1e-6)


def test_three_sigma():
    mean, sigma = fit.three_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(np.std([1, 2, 3, 4], ddof=1))
    with pytest.raises(WaveError):
        fit.three_sigma([1.0, 2.0])
    with pytest.raises(WaveError):
        fit.three_sigma([1.0, 2.0, float("nan")])


def test_crossings_after_keeps_its_sense():
    time = np.linspace(0, 10, 1001)
    value = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert crossings_after(time, value, 0.5, +1, 1, 3) == pytest.approx(2, abs=0.01)
    assert crossings_after(time, value, 0.5, -1, 1, 8) == pytest.approx(6, abs=0.01)
    with pytest.raises(WaveError):
        crossings_after(time, value, 0.5, -1, 1, 3)
