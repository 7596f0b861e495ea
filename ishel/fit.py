"""Model parameters from block waveforms."""

import numpy as np
from scipy import integrate, optimize

from .waves import WaveError, crossings


def time_constant(time, value, start):
    """Time constant of a first-order step response that begins at start, by a least-squares fit."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time >= start
    if np.count_nonzero(after) < 10 or np.count_nonzero(~after) < 2:
        raise WaveError("too few samples on one side of the step")
    t, v = time[after] - start, value[after]
    initial = float(np.interp(start, time, value))
    final = float(v[-1])
    if abs(final - initial) < 1e-9:
        raise WaveError("the response does not move")

    # Start from the 63% crossing, then fit final value and time constant together.
    level = initial + (1 - np.exp(-1)) * (final - initial)
    passing = crossings(t, v, level)
    guess = float(passing[0]) if passing.size else t[-1] / 3

    def response(t, final, tau):
        return final + (initial - final) * np.exp(-t / tau)

    try:
        (final, tau), _ = optimize.curve_fit(response, t, v, p0=(final, guess), maxfev=200)
    except RuntimeError as error:
        raise WaveError(f"no exponential fits the step response: {error}") from None
    if not 0 < tau < 10 * t[-1]:
        raise WaveError(f"fitted time constant {tau:g} s lies outside the record")
    residual = np.sqrt(np.mean((response(t, final, tau) - v) ** 2)) / abs(final - initial)
    if residual > 0.05:
        raise WaveError(f"the step response is not first order (residual {residual:.2f} of the step)")
    return float(tau)


def swing(value, rest):
    """Largest excursions above and below the rest level."""
    value = np.asarray(value, dtype=float)
    high, low = float(np.max(value) - rest), float(rest - np.min(value))
    if high <= 0 or low <= 0:
        raise WaveError("the output did not swing both ways about its rest level")
    return high, low


def edge_crossing(start, stop, trip, tau_edge):
    """Time for a first-order edge from start to stop to reach the trip point."""
    share = (trip - start) / (stop - start)
    if not 0 < share < 1:
        raise WaveError(f"trip point {trip * 1e3:.2f} mV lies outside the edge from {start * 1e3:.2f} to {stop * 1e3:.2f} mV")
    return -tau_edge * np.log(1 - share)


def comparator_pole(delay, start, stop, trip, tau_edge):
    """Comparator pole whose 50% point adds to the edge's trip crossing to give the measured delay."""
    remainder = delay - edge_crossing(start, stop, trip, tau_edge)
    if remainder <= 0:
        raise WaveError(f"measured delay {delay * 1e6:.2f} us is shorter than the input's own crossing")
    return remainder / np.log(2)


def bandpass_power(frequency, gain, f_low, f_high):
    """|H|^2 of a first-order high-pass at f_low and low-pass at f_high with a midband gain."""
    ratio_low = frequency / f_low
    return gain ** 2 * ratio_low ** 2 / (1 + ratio_low ** 2) / (1 + (frequency / f_high) ** 2)


def held_noise_sigma(target_rms, gain, f_low, f_high, step, low=1.0, high=1e6):
    """Sigma of a held random source of step length step whose rms after the band-pass, low to high, is target_rms.

    A value held for step seconds has a one-sided density of 2 sigma^2 step sinc^2(f step).
    """
    if min(target_rms, f_low, f_high, step) <= 0:
        raise WaveError("noise scaling needs positive figures")

    def density(log_frequency):
        frequency = np.exp(log_frequency)
        return 2 * frequency * step * np.sinc(frequency * step) ** 2 * bandpass_power(frequency, gain, f_low, f_high)

    edges = np.log([low, f_high / 10, f_high * 10, high])
    power = sum(integrate.quad(density, a, b, limit=200)[0] for a, b in zip(edges[:-1], edges[1:]) if b > a)
    return float(target_rms / np.sqrt(power))


def three_sigma(values):
    """Mean and sample standard deviation of fixed-seed samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise WaveError("fewer than three finite samples")
    return float(np.mean(values)), float(np.std(values, ddof=1))
