"""Interferer schedules and their bench figures on known waveforms."""

import numpy as np
import pytest

from conftest import clean_log, write_table
from ishel import interferer, post, stimulus
from ishel.manchester import word

VDD = 1.8


def small_interferer():
    return interferer.interferer(1e-4, 20e-3, 2e-3, word(0xC5A3, 16), lead_bits=4, settle_bits=8, hold_bits=4,
                                 tail_bits=10)


def receiver(schedule, step=1e-6, delay=20e-6, guard=(150e-6, 60e-6), end_pulse=True, stuck=False):
    """DATA high from the step until the guard's pulse, then following the call; a pulse at the end."""
    time = np.arange(0.0, schedule.stop + step, step)
    data = np.zeros_like(time)
    hold = np.zeros_like(time)
    after, width = guard
    data[(time >= schedule.onset + delay) & (time < schedule.onset + after)] = VDD
    hold[(time >= schedule.onset + after) & (time < schedule.onset + after + width)] = VDD
    placed = schedule.call
    index = np.floor((time - delay - placed.lead) / placed.chip_time + 1e-9).astype(int)
    inside = (index >= 0) & (index < len(placed.chips))
    data[inside] = np.array(placed.chips)[index[inside]] * VDD
    if end_pulse:
        hold[(time >= schedule.end + 10e-6) & (time < schedule.end + 10e-6 + width)] = VDD
    if stuck:
        data[time >= schedule.end + 300e-6] = VDD
    return time, data, hold


def run(capsys, monkeypatch, tmp_path, time, data, hold):
    monkeypatch.setattr(stimulus, "calls", lambda: {"tiny": small_interferer()})
    write_table(tmp_path / "interferer.txt", ["time", "data", "hold"], [time, data, hold])
    clean_log(tmp_path)
    code = post.main(["--vdd", str(VDD), "--dir", str(tmp_path), "interferer", "tiny"])
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        if " = " in line and not line.startswith("post"):
            name, value = line.split(" = ")
            values[name] = float(value)
    print(f"exit {code}, figures {values}")
    return code, values, out


def test_points_step_call_and_end():
    schedule = small_interferer()
    points = schedule.points()
    assert (schedule.onset + schedule.edge / 2, 20e-3) in points
    assert (schedule.end + schedule.edge / 2, 0.0) in points
    inside = [value for time, value in points if schedule.onset + schedule.edge < time < schedule.end - schedule.edge]
    assert min(inside) == pytest.approx(20e-3) and max(inside) == pytest.approx(22e-3)
    assert schedule.call.chip_start(0) - schedule.onset == pytest.approx(8e-4)
    assert schedule.end - schedule.call.stop == pytest.approx(4e-4)
    assert schedule.stop - schedule.end == pytest.approx(1e-3)


def test_the_bench_stimuli_follow_the_rows():
    for speed, bit_time in stimulus.BIT_TIME.items():
        schedule = stimulus.calls()[f"interferer_{speed}"]
        assert schedule.level == pytest.approx(20e-3) and schedule.call.amplitude == pytest.approx(2e-3)
        assert schedule.edge == pytest.approx(0.02 * schedule.chip_time)
        assert schedule.call.chip_start(0) - schedule.onset == pytest.approx(16 * bit_time)
        assert len(schedule.call.judged) == 32 and schedule.call.judged.start == 24
        assert schedule.end - schedule.call.stop == pytest.approx(8 * bit_time)
        assert schedule.tail == pytest.approx(40 * bit_time)


def test_an_overlapping_call_is_refused():
    with pytest.raises(ValueError, match="overlaps the step"):
        interferer.interferer(1e-4, 20e-3, 2e-3, word(0xC5A3, 16), settle_bits=0)


def test_post_times_the_guard_and_counts_the_silence(capsys, monkeypatch, tmp_path):
    code, values, _ = run(capsys, monkeypatch, tmp_path, *receiver(small_interferer()))
    assert code == 0
    assert values["bit_errors"] == 0 and values["extra_edges"] == 0
    assert values["step_pulses"] == 1 and values["call_pulses"] == 0 and values["end_pulses"] == 1
    assert values["step_to_hold_ms"] == pytest.approx(0.150, abs=2e-3)
    assert values["step_to_low_ms"] == pytest.approx(0.150, abs=2e-3)
    assert values["end_to_hold_ms"] == pytest.approx(0.010, abs=2e-3)
    assert values["after_edges"] == 0 and values["data_high"] == 0


def test_post_counts_data_stuck_high_after_the_end(capsys, monkeypatch, tmp_path):
    code, values, _ = run(capsys, monkeypatch, tmp_path, *receiver(small_interferer(), end_pulse=False, stuck=True))
    assert code == 0
    assert values["end_pulses"] == 0 and "end_to_hold_ms" not in values
    assert values["after_edges"] == 1 and values["data_high"] == 1


def test_post_fails_without_the_hold_trace(capsys, monkeypatch, tmp_path):
    time, data, _ = receiver(small_interferer())
    monkeypatch.setattr(stimulus, "calls", lambda: {"tiny": small_interferer()})
    write_table(tmp_path / "interferer.txt", ["time", "data"], [time, data])
    clean_log(tmp_path)
    code = post.main(["--vdd", str(VDD), "--dir", str(tmp_path), "interferer", "tiny"])
    assert code == 1 and "no vector hold" in capsys.readouterr().err


def test_post_fails_on_a_short_record(capsys, monkeypatch, tmp_path):
    time, data, hold = receiver(small_interferer())
    keep = time < small_interferer().end + 2e-4
    code, values, out = run(capsys, monkeypatch, tmp_path, time[keep], data[keep], hold[keep])
    assert code == 1 and "before the silence ends" in out.err and "after_edges" not in values
