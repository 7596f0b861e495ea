"""Model parameters from block waveforms."""

from dataclasses import dataclass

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


def integration_time(start, stop, trip, tau_edge, tau_int, v_pair):
    """Time after the trip crossing for the first stage to gather tau_int of tanh(overdrive / v_pair) on a first-order edge."""
    sense = 1.0 if stop > start else -1.0
    start, stop, trip = sense * start, sense * stop, sense * trip
    final = np.tanh((stop - trip) / v_pair)

    # Integrate over the edge's own settling, then at its final overdrive.
    if tau_edge > 0:
        crossing = edge_crossing(start, stop, trip, tau_edge)
        time = np.linspace(crossing, crossing + 20 * tau_edge, 4001)
        drive = np.tanh((stop - (stop - start) * np.exp(-time / tau_edge) - trip) / v_pair)
        gathered = integrate.cumulative_trapezoid(drive, time, initial=0)
        if gathered[-1] >= tau_int:
            return float(np.interp(tau_int, gathered, time) - crossing)
        return float(time[-1] - crossing + (tau_int - gathered[-1]) / final)
    if not start < trip < stop:
        raise WaveError(f"trip point {trip * 1e3:.2f} mV lies outside the step")
    return float(tau_int / final)


def comparator_delay(start, stop, trip, tau_edge, tau_int, v_pair, tau_cmp):
    """Model delay to DATA's 50% point for a first-order edge from start to stop, tau_edge of 0 for a step.

    The edge reaches the trip point, the first stage integrates its state from one rail to zero, and the pole then
    crosses zero after tau_cmp ln 2.
    """
    if min(tau_int, v_pair, tau_cmp) <= 0 or tau_edge < 0:
        raise WaveError("comparator time constants must be positive")
    crossing = edge_crossing(start, stop, trip, tau_edge) if tau_edge > 0 else 0.0
    return crossing + integration_time(start, stop, trip, tau_edge, tau_int, v_pair) + tau_cmp * np.log(2)


@dataclass
class Edge:
    """One comparator edge: the input difference's levels, its time constant and DATA's measured delay."""

    start: float
    stop: float
    tau_edge: float
    delay: float

    @property
    def rising(self):
        return self.stop > self.start


def comparator_law(edges, trip_rise, trip_fall, v_pair):
    """Upper trip point, both integration times and the pole from edges at three or more overdrives each way.

    trip_rise is a first guess. The lower trip point is held, because edges that fall from a large level pass it
    with too much overdrive to place it.
    """
    edges = list(edges)
    rising = [edge for edge in edges if edge.rising]
    falling = [edge for edge in edges if not edge.rising]
    for group, sense in ((rising, "rising"), (falling, "falling")):
        if len({round(edge.stop, 6) for edge in group}) < 3:
            raise WaveError(f"the fit needs {sense} edges at three overdrives, got {len(group)}")
    for edge in edges:
        if not (np.isfinite(edge.delay) and edge.delay > 0 and edge.tau_edge >= 0):
            raise WaveError(f"edge to {edge.stop * 1e3:.2f} mV has no valid delay ({edge.delay!r})")
    if max(edge.stop for edge in falling) >= trip_fall:
        raise WaveError(f"a falling edge does not pass the lower trip point {trip_fall * 1e3:.2f} mV")
    if not trip_fall < trip_rise < min(edge.stop for edge in rising):
        raise WaveError(f"upper trip point {trip_rise * 1e3:.2f} mV lies outside the rising edges")

    def delays(values):
        trip, tau_rise, tau_fall, tau_cmp = values[0], *np.exp(values[1:])
        return np.array([comparator_delay(edge.start, edge.stop, trip if edge.rising else trip_fall, edge.tau_edge,
                                          tau_rise if edge.rising else tau_fall, v_pair, tau_cmp)
                         for edge in edges])

    measured = np.array([edge.delay for edge in edges])

    # Start every time constant at a quarter of the shortest delay
    shortest = min(measured)
    guess = [trip_rise, np.log(shortest / 4), np.log(shortest / 4), np.log(shortest / 4)]
    lowest = max(trip_fall, min(edge.start for edge in rising)) + 1e-6
    highest = min(edge.stop for edge in rising) - 1e-6
    bounds = ([lowest, -30, -30, -30], [highest, 0, 0, 0])
    try:
        solution = optimize.least_squares(lambda values: delays(values) / measured - 1, guess, bounds=bounds,
                                          x_scale=[1e-3, 1, 1, 1], diff_step=1e-5)
    except ValueError as error:
        raise WaveError(f"the comparator fit failed: {error}") from None
    residual = np.max(np.abs(solution.fun))
    if residual > 0.1:
        raise WaveError(f"the comparator law misses a measured delay by {residual:.0%}")
    trip, tau_rise, tau_fall, tau_cmp = solution.x[0], *np.exp(solution.x[1:])
    return dict(trip_rise=float(trip), tau_rise=float(tau_rise), tau_fall=float(tau_fall), tau_cmp=float(tau_cmp),
                residual=float(residual))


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
