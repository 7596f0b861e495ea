"""Recovery from a blocker."""

from dataclasses import dataclass, replace

import numpy as np

from .manchester import call, judge
from .waves import WaveError, crossings


@dataclass
class Blocker:
    """An envelope that steps to a steady interferer level at onset, with calls riding on that level."""

    bit_time: float
    level: float
    onset: float
    calls: list
    edge: float

    def __post_init__(self):
        earliest = self.onset + self.edge
        for placed in self.calls:
            if placed.lead - placed.edge / 2 <= earliest:
                raise ValueError(f"a call at {placed.lead:g} s overlaps the step or the call before it")
            earliest = placed.stop

    @property
    def chips(self):
        return [chip for placed in self.calls for chip in placed.chips]

    @property
    def stop(self):
        return self.calls[-1].stop

    def starts(self):
        """Time from the onset to the first chip of each call."""
        return [placed.chip_start(0) - self.onset for placed in self.calls]

    def points(self):
        """PWL corners: the step, then each call's edges on top of the interferer's level."""
        half = self.edge / 2
        result = [(0.0, 0.0), (self.onset - half, 0.0), (self.onset + half, self.level)]
        for placed in self.calls:
            result += [(time, self.level + value) for time, value in placed.points()[1:-1]]
        result.append((self.stop, self.level))
        return result


def blocker(bit_time, level, amplitude, payload, onset, interval, count):
    """A step to level at onset, then count calls whose first chips follow it at each interval."""
    calls = []
    for index in range(1, count + 1):
        placed = call(bit_time, amplitude, payload, lead_bits=0)
        calls.append(replace(placed, lead=onset + index * interval))
    return Blocker(bit_time, level, onset, calls, calls[0].edge)


@dataclass
class CallResult:
    start: float
    errors: int
    delay: float
    vout: float


@dataclass
class Recovery:
    calls: list
    high: float
    still_high: bool

    @property
    def first_received(self):
        return next((index for index, result in enumerate(self.calls) if result.errors == 0), None)


def largest_step(time, start, stop):
    """Longest simulator step that touches the window from start to stop."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        raise WaveError(f"fewer than two samples between {start:g} and {stop:g} s")
    first, last = max(inside[0] - 1, 0), min(inside[-1] + 1, time.size - 1)
    return float(np.max(np.diff(time[first:last + 1])))


def measure(schedule, time, data, vout, vdd, max_step):
    """Bit errors of every call of a blocker schedule, and how long DATA stayed high after the onset."""
    time = np.asarray(time, dtype=float)
    if time[0] > schedule.onset or time[-1] < schedule.stop:
        raise WaveError(f"record covers {time[0]:g} to {time[-1]:g} s, not the onset at {schedule.onset:g} s "
                        f"and the last call's end at {schedule.stop:g} s")

    # Check that each call ran at the call benches' step
    results = []
    for placed in schedule.calls:
        start = placed.chip_start(0)
        step = largest_step(time, start - schedule.bit_time / 2, placed.stop)
        if step > max_step * (1 + 1e-6):
            raise WaveError(f"step of {step * 1e6:.3g} us in the call at {start:g} s, "
                            f"more than {max_step * 1e6:.3g} us")

        # Judge the call
        errors, delay, _ = judge(placed, time, data, vdd)
        level = float(np.interp(start, time, vout))
        results.append(CallResult(start - schedule.onset, errors, delay, level))

    # Time DATA from the onset, or its first rise after it, to its next fall
    rises = crossings(time, data, vdd / 2, +1)
    rises = rises[rises > schedule.onset]
    if np.interp(schedule.onset, time, data) > vdd / 2:
        rises = np.concatenate(([schedule.onset], rises))
    if not rises.size:
        return Recovery(results, 0.0, False)
    falls = crossings(time, data, vdd / 2, -1)
    falls = falls[falls > rises[0]]
    if not falls.size:
        return Recovery(results, float(time[-1] - schedule.onset), True)
    return Recovery(results, float(falls[0] - schedule.onset), False)
