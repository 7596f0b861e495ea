"""Manchester calls and bit judging on ideal receivers."""

import numpy as np
import pytest

from ishel.manchester import call, chain_delay, chips_of, judge, word
from ishel.waves import WaveError

VDD = 1.8


def ideal_data(schedule, delay, flip=(), step=1e-6):
    """DATA of a perfect receiver: each chip after delay, with chip indices in flip inverted."""
    time = np.arange(0.0, schedule.stop + step, step)
    data = np.zeros_like(time)
    for index, chip in enumerate(schedule.chips):
        level = chip ^ (index in flip)
        start = schedule.chip_start(index) + delay
        data[(time >= start) & (time < start + schedule.chip_time)] = level * VDD
    return time, data


def test_chips_and_words():
    assert chips_of([1, 0]) == [1, 0, 0, 1]
    assert word(0b1011, 4) == [1, 0, 1, 1]


def test_points_levels_and_edges():
    schedule = call(1e-3, 2e-3, [1])
    points = schedule.points()
    assert max(v for _, v in points) == pytest.approx(2e-3)
    first_on = schedule.chip_start(0)
    assert (first_on - schedule.edge / 2, 0.0) in points
    assert (first_on + schedule.edge / 2, 2e-3) in points
    assert schedule.edges(0, 1)[0] == (first_on, 1)


def test_judge_clean_and_delay():
    schedule = call(1e-3, 2e-3, word(0xB38F0A6D, 32))
    time, data = ideal_data(schedule, 120e-6)
    errors, delay, _ = judge(schedule, time, data, VDD)
    assert errors == 0
    assert delay == pytest.approx(120e-6, abs=2e-6)


def test_judge_counts_each_bad_bit_once():
    schedule = call(1e-4, 2e-3, word(0xC5A3, 16))
    first = 2 * schedule.judged.start
    time, data = ideal_data(schedule, 10e-6, flip={first + 1, first + 6, first + 7})
    errors, _, _ = judge(schedule, time, data, VDD)
    assert errors == 2


def test_judge_inverted_data_fails_every_bit():
    schedule = call(1e-3, 2e-3, word(0xC5A3, 16))
    time, data = ideal_data(schedule, 50e-6)
    errors, _, _ = judge(schedule, time, VDD - data, VDD)
    assert errors == 16


def test_judge_stuck_data_fails_every_bit():
    schedule = call(1e-3, 2e-3, word(0xC5A3, 16))
    time = np.linspace(0, schedule.stop, 1000)
    errors, delay, _ = judge(schedule, time, np.zeros_like(time), VDD)
    assert (errors, delay) == (16, 0.0)


def test_judge_short_record_fails():
    schedule = call(1e-3, 2e-3, word(0xC5A3, 16))
    time, data = ideal_data(schedule, 50e-6)
    keep = time < schedule.stop / 2
    with pytest.raises(WaveError):
        judge(schedule, time[keep], data[keep], VDD)


def test_chain_delay_is_not_halved_or_doubled():
    schedule = call(1e-3, 2e-3, word(0xC5A3, 16))
    for delay in (40e-6, 80e-6, 160e-6):
        time, data = ideal_data(schedule, delay)
        assert chain_delay(schedule, time, data, VDD / 2) == pytest.approx(delay, abs=2e-6)
