"""Interferer schedules."""

from dataclasses import dataclass

from .manchester import Call, call


@dataclass
class Interferer:
    """A step of the envelope to a steady level, a call riding on it, the end of the step, then silence."""

    call: Call
    level: float
    onset: float
    end: float
    tail: float

    def __post_init__(self):
        half = self.call.edge / 2
        if not self.onset + half < self.call.lead - half:
            raise ValueError(f"the call at {self.call.lead:g} s overlaps the step at {self.onset:g} s")
        if not self.call.stop + half < self.end - half:
            raise ValueError(f"the call ending at {self.call.stop:g} s overlaps the end at {self.end:g} s")

    @property
    def bit_time(self):
        return self.call.bit_time

    @property
    def chip_time(self):
        return self.call.chip_time

    @property
    def edge(self):
        return self.call.edge

    @property
    def chips(self):
        return self.call.chips

    @property
    def stop(self):
        return self.end + self.tail

    def points(self):
        """PWL corners: the step, the call's edges on top of the level, the end, then silence."""
        half = self.edge / 2
        result = [(0.0, 0.0), (self.onset - half, 0.0), (self.onset + half, self.level)]
        result += [(time, self.level + value) for time, value in self.call.points()[1:-1]]
        result += [(self.end - half, self.level), (self.end + half, 0.0), (self.stop, 0.0)]
        return result


def interferer(bit_time, level, amplitude, payload, lead_bits=8, settle_bits=16, hold_bits=8, tail_bits=40):
    """A step to level after lead_bits, a call from settle_bits later, the end hold_bits after it, then silence."""
    placed = call(bit_time, amplitude, payload, lead_bits=lead_bits + settle_bits, tail_bits=0)
    end = placed.stop + hold_bits * bit_time
    return Interferer(placed, level, lead_bits * bit_time, end, tail_bits * bit_time)
