"""Manchester calls and bit judging."""

from dataclasses import dataclass, field

import numpy as np

from .waves import WaveError, crossings, sample

PREAMBLE_BITS = 24


def chips_of(bits):
    """A one is an on chip then an off chip; a zero the reverse."""
    chips = []
    for bit in bits:
        chips += [1, 0] if bit else [0, 1]
    return chips


def word(value, width):
    """Bits of an integer, most significant first."""
    return [(value >> (width - 1 - index)) & 1 for index in range(width)]


@dataclass
class Call:
    """An envelope schedule: leading silence, chips, trailing silence."""

    bit_time: float
    amplitude: float
    chips: list
    judged: range = field(default_factory=lambda: range(0))
    lead: float = 0.0
    tail: float = 0.0
    edge: float = 0.0

    @property
    def chip_time(self):
        return self.bit_time / 2

    @property
    def stop(self):
        return self.lead + len(self.chips) * self.chip_time + self.tail

    def chip_start(self, index):
        return self.lead + index * self.chip_time

    def points(self):
        """PWL corners of the envelope; each edge is a ramp of self.edge centred on the chip boundary."""
        half = self.edge / 2
        level = 0
        result = [(0.0, 0.0)]
        for index, chip in enumerate(self.chips + [0]):
            if chip != level:
                boundary = self.chip_start(index)
                result.append((boundary - half, level * self.amplitude))
                result.append((boundary + half, chip * self.amplitude))
                level = chip
        result.append((self.stop, 0.0))
        return result

    def edges(self, first_chip=0, last_chip=None):
        """Envelope 50% crossings as (time, +1 rising or -1 falling) between two chip indices."""
        last_chip = len(self.chips) if last_chip is None else last_chip
        padded = [0] + self.chips + [0]
        result = []
        for index in range(max(first_chip, 0), min(last_chip, len(self.chips)) + 1):
            before, after = padded[index], padded[index + 1]
            if before != after:
                result.append((self.chip_start(index), 1 if after else -1))
        return result


def call(bit_time, amplitude, payload, preamble=PREAMBLE_BITS, lead_bits=2, tail_bits=2, edge_fraction=0.01):
    """A wake-up call: alternating preamble, then the judged payload bits."""
    bits = [(index + 1) % 2 for index in range(preamble)] + list(payload)
    return Call(
        bit_time=bit_time,
        amplitude=amplitude,
        chips=chips_of(bits),
        judged=range(preamble, preamble + len(payload)),
        lead=lead_bits * bit_time,
        tail=tail_bits * bit_time,
        edge=edge_fraction * bit_time,
    )


def edge_delays(edges, time, data, threshold, window):
    """Delay from each envelope edge to the next DATA crossing of the same sense, or None if none within window."""
    rising = crossings(time, data, threshold, +1)
    falling = crossings(time, data, threshold, -1)
    delays = []
    for instant, sense in edges:
        candidates = rising if sense > 0 else falling
        later = candidates[(candidates > instant) & (candidates <= instant + window)]
        delays.append(float(later[0] - instant) if later.size else None)
    return delays


def step_delays(schedule, time, data, threshold, step=None):
    """Delays of the two envelope edges of a one-bit step, each within two chips.

    The step's first chip is step, by default the one after a silent bit that follows the preamble.
    """
    step = 2 * schedule.judged.start + 2 if step is None else step
    edges = schedule.edges(step, step + 2)
    if len(edges) != 2:
        raise WaveError(f"expected two step edges, found {len(edges)}")
    return edges, edge_delays(edges, time, data, threshold, 2 * schedule.chip_time)


def chain_delay(schedule, time, data, threshold):
    """Median delay over the second half of the preamble, or 0 where DATA did not follow it."""
    preamble_chips = 2 * schedule.judged.start
    edges = schedule.edges(preamble_chips // 2, preamble_chips - 1)
    delays = [d for d in edge_delays(edges, time, data, threshold, schedule.chip_time) if d is not None]
    if len(delays) < len(edges) // 2 or not delays:
        return 0.0
    return float(np.median(delays))


def judged_span(schedule, delay):
    """First and last sample instants of the judged bits, and the envelope edges between them."""
    first, last = 2 * schedule.judged.start, 2 * schedule.judged.stop - 1
    start = schedule.chip_start(first) + schedule.chip_time / 2 + delay
    stop = schedule.chip_start(last) + schedule.chip_time / 2 + delay
    return start, stop, len(schedule.edges(first + 1, last))


def judge(schedule, time, data, vdd, delay=None):
    """Bit errors of the judged bits, sampling DATA mid-chip after the chain delay."""
    threshold = vdd / 2
    if time[-1] < schedule.chip_start(2 * schedule.judged.stop):
        raise WaveError("record ends before the last judged bit")
    if delay is None:
        delay = chain_delay(schedule, time, data, threshold)
    errors = 0
    received = []
    for bit in schedule.judged:
        first = 2 * bit
        instants = [schedule.chip_start(first + k) + schedule.chip_time / 2 + delay for k in (0, 1)]
        levels = sample(time, data, instants) > threshold
        got = [int(level) for level in levels]
        received.append(got)
        if got != schedule.chips[first:first + 2]:
            errors += 1
    return errors, delay, received
