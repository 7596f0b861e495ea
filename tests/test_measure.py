"""Figures from known waveforms."""

import numpy as np
import pytest

from ishel import measure
from ishel.waves import WaveError


def test_worse_takes_the_larger_in_either_order():
    assert measure.worse([30.0, 50.0]) == 50.0
    assert measure.worse([50.0, 30.0]) == 50.0
    assert measure.worse([50.0, None]) is None


def test_count_edges_window():
    time = np.linspace(0, 10, 10001)
    value = np.where(np.sin(2 * np.pi * time) > 0, 1.8, 0.0)
    assert measure.count_edges(time, value, 0.9, 0.25, 5.25) == 10
    with pytest.raises(WaveError):
        measure.count_edges(time, value, 0.9, 0.0, 11.0)


def test_near_rail():
    assert measure.near_rail(0.1, 1.8) == 0
    assert measure.near_rail(1.75, 1.8) == 1
    assert measure.near_rail(0.9, 1.8) is None


def test_settle_time_of_exponential():
    tau = 200e-6
    time = np.linspace(0, 5e-3, 50001)
    start = 100e-6
    value = np.where(time < start, 0.0, 4e-9 * (1 - np.exp(-(time - start) / tau)))
    settle, final = measure.settle_time(time, value, start, 4e-9)
    assert settle == pytest.approx(tau * np.log(10), rel=0.01)
    assert final == pytest.approx(4e-9, rel=0.01)


def test_settle_time_after_an_overshoot():
    tau = 100e-6
    time = np.linspace(0, 5e-3, 50001)
    start = 100e-6
    value = np.where(time < start, 0.0, 4e-9 * (1 + 15 * np.exp(-(time - start) / tau)))
    settle, _ = measure.settle_time(time, value, start, 4e-9)
    assert settle == pytest.approx(tau * np.log(150), rel=0.01)


def test_settle_time_refuses_a_dead_reference():
    time = np.linspace(0, 5e-3, 1001)
    with pytest.raises(WaveError):
        measure.settle_time(time, np.full_like(time, 1e-12), 100e-6, 4e-9)


def test_integrate_white_noise():
    frequency = np.logspace(0, 6, 601)
    density = np.full_like(frequency, 1e-8)
    assert measure.integrate_noise(frequency, density) == pytest.approx(1e-8 * np.sqrt(1e6 - 1), rel=1e-3)
    assert measure.integrate_noise(frequency, 2 * density) == pytest.approx(2e-8 * np.sqrt(1e6 - 1), rel=1e-3)
    with pytest.raises(WaveError):
        measure.integrate_noise(frequency[:300], density[:300])


def band_pass(frequency, low, high, gain):
    s = 1j * frequency
    return gain * (s / low) / (1 + s / low) / (1 + s / high)


def test_corners_and_gain():
    frequency = np.logspace(-1, 6, 1401)
    response = band_pass(frequency, 5.0, 3000.0, -31.6)
    lower, upper = measure.corners(frequency, response)
    assert lower == pytest.approx(5.0, rel=0.02)
    assert upper == pytest.approx(3000.0, rel=0.02)
    lower, upper = measure.corners(frequency, response, 100.0)
    assert (lower, upper) == (pytest.approx(5.0, rel=0.02), pytest.approx(3000.0, rel=0.02))
    assert measure.gain_at(frequency, response, 100.0) == pytest.approx(31.6, rel=0.01)
    assert measure.gain_at(frequency, response, 3000.0) == pytest.approx(31.6 / np.sqrt(2), rel=0.02)
    with pytest.raises(WaveError):
        measure.gain_at(frequency, response, 1e7)


def triangle_run(rise, fall, vdd=1.8):
    """INP - INN sweeps up then down; DATA follows an ideal hysteresis with the given trip points."""
    time = np.linspace(0, 2, 20001)
    difference = np.where(time < 1, -0.04 + 0.08 * time, 0.04 - 0.08 * (time - 1))
    data = np.zeros_like(time)
    state = 0
    for index, value in enumerate(difference):
        if state == 0 and value > rise:
            state = 1
        elif state == 1 and value < fall:
            state = 0
        data[index] = state * vdd
    return time, difference, data


def test_trip_points_keep_their_sense():
    time, difference, data = triangle_run(0.011, -0.001)
    rise, fall = measure.trip_points(time, difference, data, 1.8)
    assert rise == pytest.approx(0.011, abs=2e-5)
    assert fall == pytest.approx(-0.001, abs=2e-5)
    width, centre = measure.hysteresis_and_offset(rise, fall)
    assert width == pytest.approx(0.012, abs=4e-5)
    assert centre == pytest.approx(0.005, abs=4e-5)


def test_trip_points_need_both_edges():
    time, difference, _ = triangle_run(0.011, -0.001)
    with pytest.raises(WaveError):
        measure.trip_points(time, difference, np.zeros_like(time), 1.8)


def two_pole(frequency, dc_gain, first, second):
    s = 1j * frequency
    return dc_gain / (1 + s / first) / (1 + s / second)


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 7, 3501)
    gain = two_pole(frequency, 1000.0, 100.0, 1e5)
    margin, unity = measure.phase_margin(frequency, gain)
    s = 1j * unity
    exact = 180 + np.degrees(np.angle(1000 / (1 + s / 100) / (1 + s / 1e5)))
    assert abs(abs(two_pole(unity, 1000.0, 100.0, 1e5)) - 1) < 0.01
    assert margin == pytest.approx(exact, abs=0.5)
    assert 45 < margin < 60


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(WaveError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 10.0, 100.0))


def test_double_injection_recovers_the_loaded_loop_gain():
    frequency = np.logspace(0, 6, 61)
    amplifier = two_pole(frequency, 500.0, 50.0, 2e5)
    source = 1e6 / (1 + 1j * frequency / 1e3)
    load = 1 / (1j * 2 * np.pi * frequency * 1e-12)
    v_load = 1.0
    v_driver = -amplifier * v_load - source * v_load / load
    v_node = 1.0
    i_driver = v_node * (1 + amplifier) / source
    i_load = v_node / load
    gain = measure.loop_gain((v_driver, v_load), (i_driver, i_load))
    assert np.allclose(gain, amplifier * load / (load + source), rtol=1e-9)


def test_running_median_drops_a_spike_and_keeps_a_step():
    time = np.linspace(0.0, 1e-3, 501)
    value = np.where(time > 600e-6, 2.0, 1.0)
    value[250] = 50.0
    grid, median = measure.running_median(time, value, 20e-6)
    assert median.max() == 2.0 and median[np.searchsorted(grid, 500e-6)] == 1.0
    assert grid[np.nonzero(median > 1.5)[0][0]] == pytest.approx(600e-6, abs=12e-6)
