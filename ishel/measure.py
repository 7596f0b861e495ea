"""Figures from waveforms."""

import numpy as np

from .waves import WaveError, crossings


def worse(values):
    """The largest of several figures; a missing one makes the result missing."""
    values = list(values)
    if not values or any(value is None for value in values):
        return None
    return max(values)


def count_edges(time, value, threshold, start, stop):
    """DATA crossings of threshold between start and stop."""
    if time[0] > start or time[-1] < stop:
        raise WaveError("record does not cover the counting window")
    instants = crossings(time, value, threshold)
    return int(np.count_nonzero((instants >= start) & (instants <= stop)))


def crossings_after(time, value, threshold, sense, instant, window):
    """First crossing of the given sense after instant and within window."""
    found = crossings(time, value, threshold, sense)
    found = found[(found > instant) & (found <= instant + window)]
    if not found.size:
        raise WaveError(f"no {'rising' if sense > 0 else 'falling'} crossing within {window:g} s of {instant:g} s")
    return float(found[0])


def narrowest_pulse(time, value, threshold, start, stop):
    """Shortest time between successive crossings of threshold between start and stop, or None below two."""
    if time[0] > start or time[-1] < stop:
        raise WaveError("record does not cover the pulse window")
    instants = crossings(time, value, threshold)
    instants = instants[(instants >= start) & (instants <= stop)]
    if instants.size < 2:
        return None
    return float(np.min(np.diff(instants)))


def near_rail(value, vdd, share=0.1):
    """Which rail a level sits within share of supply: 0, 1, or None for neither."""
    if abs(value) <= share * vdd:
        return 0
    if abs(value - vdd) <= share * vdd:
        return 1
    return None


def running_median(time, value, width, step=1e-6):
    """Median of value over the window of width centred on each point of a uniform grid of step."""
    time = np.asarray(time, dtype=float)
    grid = np.arange(time[0], time[-1], step)
    if grid.size < 2:
        raise WaveError("record shorter than two steps of the median grid")
    points = np.interp(grid, time, np.asarray(value, dtype=float))
    half = max(1, int(round(width / step / 2)))
    padded = np.pad(points, half, mode="edge")
    return grid, np.median(np.lib.stride_tricks.sliding_window_view(padded, 2 * half + 1), axis=1)


def settle_time(time, value, start, nominal, tolerance=0.3, band=0.1):
    """Time after start from which value stays within band of its final level.

    The final level is the mean of the last twentieth of the record, and must lie within tolerance of
    nominal, since a dead reference would otherwise settle at once.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    tail = value[time >= time[-1] - (time[-1] - start) / 20]
    final = float(np.mean(tail))
    if abs(final - nominal) > tolerance * abs(nominal):
        raise WaveError(f"final level {final:.4g} is not within {tolerance:.0%} of nominal {nominal:.4g}")
    after = time >= start
    outside = np.nonzero(np.abs(value[after] - final) > band * abs(final))[0]
    if not outside.size:
        return 0.0, final
    last = outside[-1]
    if last + 1 >= np.count_nonzero(after):
        raise WaveError("still outside the settling band at the end of the record")
    t, v = time[after], value[after]
    level = final + np.sign(v[last] - final) * band * abs(final)
    instant = t[last] + (level - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last])
    return float(instant - start), final


def integrate_noise(frequency, density, low=1.0, high=1e6):
    """RMS over low to high of a noise density in units per root hertz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.abs(np.asarray(density))
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise WaveError(f"noise sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    return float(np.sqrt(np.trapezoid(density[inside] ** 2, frequency[inside])))


def gain_at(frequency, response, at):
    """Magnitude of a response at one frequency, interpolated on a log scale."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveError(f"{at:g} Hz lies outside the sweep")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(np.abs(np.asarray(response)))))


def corners(frequency, response, at=None):
    """Lower and upper 3 dB frequencies about the gain at the frequency at (default: the peak)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    centre = int(np.argmax(magnitude)) if at is None else int(np.searchsorted(frequency, at))
    level = (magnitude[centre] if at is None else gain_at(frequency, response, at)) / np.sqrt(2)
    logf = np.log10(frequency)
    below = np.nonzero(magnitude[:centre] < level)[0]
    above = np.nonzero(magnitude[centre:] < level)[0]
    if not below.size or not above.size:
        raise WaveError("response does not fall 3 dB on both sides of midband")
    i = below[-1]
    lower = 10 ** np.interp(level, [magnitude[i], magnitude[i + 1]], [logf[i], logf[i + 1]])
    j = centre + above[0]
    upper = 10 ** np.interp(-level, [-magnitude[j - 1], -magnitude[j]], [logf[j - 1], logf[j]])
    return float(lower), float(upper)


def trip_points(time, difference, data, vdd):
    """Input difference at the first rising and the first falling DATA edge of a triangle sweep."""
    threshold = vdd / 2
    up = crossings(time, data, threshold, +1)
    down = crossings(time, data, threshold, -1)
    if not up.size or not down.size:
        raise WaveError("the sweep did not trip DATA both ways")
    rise = float(np.interp(up[0], time, difference))
    fall = float(np.interp(down[down > up[0]][0] if np.any(down > up[0]) else down[0], time, difference))
    return rise, fall


def hysteresis_and_offset(rise, fall):
    """Width and centre of the trip points."""
    return rise - fall, (rise + fall) / 2


def loop_gain(voltage_run, current_run):
    """Middlebrook's double injection.

    voltage_run is (v_driver, v_load) with the series source driven, current_run is
    (i_driver, i_load) with the shunt source driven; the result is the loop gain T.
    """
    v_driver, v_load = (np.asarray(x) for x in voltage_run)
    i_driver, i_load = (np.asarray(x) for x in current_run)
    tv = -v_driver / v_load
    ti = i_driver / i_load
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through one."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not falls.size:
        raise WaveError("loop gain does not cross unity")
    i = falls[0]
    logm = np.log10(magnitude[i:i + 2])
    weight = logm[0] / (logm[0] - logm[1])
    crossing_phase = phase[i] + weight * (phase[i + 1] - phase[i])
    unity = 10 ** (np.log10(frequency[i]) + weight * (np.log10(frequency[i + 1]) - np.log10(frequency[i])))
    return float(180 + crossing_phase), float(unity)
