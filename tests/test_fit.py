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


def test_comparator_delay_on_a_step():
    # On a step the first stage integrates a constant drive, so the delay is tau / tanh(overdrive / v_pair) plus ln 2 of the pole.
    tau_int, v_pair, tau_cmp = 1e-6, 70e-3, 6e-6
    expected = tau_int / np.tanh(2e-3 / v_pair) + tau_cmp * np.log(2)
    assert fit.comparator_delay(-20e-3, 13e-3, 11e-3, 0, tau_int, v_pair, tau_cmp) == pytest.approx(expected, rel=1e-6)
    falling = tau_int / np.tanh(9e-3 / v_pair) + tau_cmp * np.log(2)
    assert fit.comparator_delay(20e-3, -10e-3, -1e-3, 0, tau_int, v_pair, tau_cmp) == pytest.approx(falling, rel=1e-6)


def test_comparator_delay_integrates_the_edge():
    # With a wide pair the drive is linear, and the edge's overdrive integrates in closed form from the trip crossing.
    start, stop, trip, tau_edge, tau_int, v_pair = -31.6e-3, 15e-3, 13e-3, 5.7e-6, 1e-6, 10.0
    crossing = fit.edge_crossing(start, stop, trip, tau_edge)
    delay = fit.comparator_delay(start, stop, trip, tau_edge, tau_int, v_pair, 5e-6)
    end = delay - 5e-6 * np.log(2)
    area = (stop - trip) * (end - crossing) + (stop - start) * tau_edge * (np.exp(-end / tau_edge)
                                                                           - np.exp(-crossing / tau_edge))
    assert area == pytest.approx(tau_int * v_pair, rel=2e-3)
    assert end - crossing == pytest.approx(tau_int * v_pair / (stop - trip), rel=0.1)


def test_comparator_delay_mirrors_and_grows_as_the_overdrive_shrinks():
    rising = fit.comparator_delay(-30e-3, 20e-3, 11e-3, 5e-6, 1e-6, 70e-3, 6e-6)
    assert fit.comparator_delay(30e-3, -20e-3, -11e-3, 5e-6, 1e-6, 70e-3, 6e-6) == pytest.approx(rising)
    assert fit.comparator_delay(-30e-3, 13e-3, 11e-3, 5e-6, 1e-6, 70e-3, 6e-6) > 2 * rising
    with pytest.raises(WaveError):
        fit.comparator_delay(-30e-3, 10e-3, 11e-3, 5e-6, 1e-6, 70e-3, 6e-6)
    with pytest.raises(WaveError):
        fit.comparator_delay(-30e-3, 20e-3, 11e-3, 5e-6, -1e-6, 70e-3, 6e-6)


TRUE_LAW = dict(trip_rise=13.4e-3, trip_fall=-0.1e-3, tau_rise=0.95e-6, tau_fall=1.25e-6, tau_cmp=5.8e-6)


def synthetic_edges(law, amplitudes=(31.6e-3, 20.4e-3, 15.9e-3), tau_edge=5.7e-6, v_pair=72e-3):
    edges = []
    for amplitude in amplitudes:
        for start, stop in ((-amplitude, amplitude), (amplitude, -amplitude)):
            rising = stop > start
            trip = law["trip_rise"] if rising else law["trip_fall"]
            tau_int = law["tau_rise"] if rising else law["tau_fall"]
            delay = fit.comparator_delay(start, stop, trip, tau_edge, tau_int, v_pair, law["tau_cmp"])
            edges.append(fit.Edge(start, stop, tau_edge, delay))
    return edges


def test_comparator_law_recovers_known_parameters():
    # Start from a swept upper trip point 0.5 mV out, as a triangle sweep leaves it.
    found = fit.comparator_law(synthetic_edges(TRUE_LAW), 13.9e-3, TRUE_LAW["trip_fall"], 72e-3)
    print(f"fit: {found}")
    assert found["trip_rise"] == pytest.approx(TRUE_LAW["trip_rise"], abs=0.05e-3)
    for name in ("tau_rise", "tau_fall", "tau_cmp"):
        assert found[name] == pytest.approx(TRUE_LAW[name], rel=0.02)
    assert found["residual"] < 1e-3


def test_comparator_law_tells_rise_from_fall():
    slow_rise = dict(TRUE_LAW, tau_rise=2.5e-6, tau_fall=0.5e-6)
    found = fit.comparator_law(synthetic_edges(slow_rise), 13.4e-3, TRUE_LAW["trip_fall"], 72e-3)
    assert found["tau_rise"] == pytest.approx(2.5e-6, rel=0.02)
    assert found["tau_fall"] == pytest.approx(0.5e-6, rel=0.02)


def test_comparator_law_refuses_delays_that_shrink_with_the_overdrive():
    edges = synthetic_edges(TRUE_LAW)
    rising = [edge for edge in edges if edge.rising]
    swapped = [fit.Edge(edge.start, edge.stop, edge.tau_edge, other.delay)
               for edge, other in zip(rising, reversed(rising))]
    with pytest.raises(WaveError):
        fit.comparator_law(swapped + [edge for edge in edges if not edge.rising], 13.4e-3, -0.1e-3, 72e-3)


def test_comparator_law_refuses_missing_or_garbled_edges():
    edges = synthetic_edges(TRUE_LAW)
    with pytest.raises(WaveError):
        fit.comparator_law(edges[:4], 13.4e-3, -0.1e-3, 72e-3)
    garbled = [fit.Edge(edge.start, edge.stop, edge.tau_edge, float("nan")) if index == 1 else edge
               for index, edge in enumerate(edges)]
    with pytest.raises(WaveError):
        fit.comparator_law(garbled, 13.4e-3, -0.1e-3, 72e-3)
    negative = [fit.Edge(edge.start, edge.stop, edge.tau_edge, -edge.delay) for edge in edges]
    with pytest.raises(WaveError):
        fit.comparator_law(negative, 13.4e-3, -0.1e-3, 72e-3)
    with pytest.raises(WaveError):
        fit.comparator_law(edges, 13.4e-3, -20e-3, 72e-3)
    with pytest.raises(WaveError):
        fit.comparator_law(edges, 16e-3, -0.1e-3, 72e-3)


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
