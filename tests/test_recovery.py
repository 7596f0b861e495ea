"""Blocker schedules and the recovery figure on known waveforms."""

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import clean_log, write_table
from ishel import post, recovery, stimulus
from ishel.manchester import word
from ishel.waves import WaveError

VDD = 1.8
ROOT = Path(__file__).resolve().parents[1]


def small_blocker():
    return recovery.blocker(1e-4, 20e-3, 2e-3, word(0xC5A3, 16), onset=1e-3, interval=6e-3, count=4)


def receiver(schedule, deaf, step=1e-6, delay=20e-6):
    """DATA that rises just after the step, stays high through the first deaf calls, then follows each call."""
    time = np.arange(0.0, schedule.stop + step, step)
    data = np.zeros_like(time)
    data[time >= schedule.onset + delay] = VDD
    deaf_until = schedule.calls[deaf].lead if deaf < len(schedule.calls) else time[-1] + 1
    data[time >= deaf_until] = 0.0
    for placed in schedule.calls[deaf:]:
        for index, chip in enumerate(placed.chips):
            start = placed.chip_start(index) + delay
            data[(time >= start) & (time < start + placed.chip_time)] = chip * VDD
    vout = np.full_like(time, 0.3)
    return time, data, vout


def test_points_step_then_calls_on_top():
    schedule = small_blocker()
    points = schedule.points()
    assert (schedule.onset + schedule.edge / 2, 20e-3) in points
    after = [value for time, value in points if time > schedule.onset + schedule.edge]
    assert min(after) == pytest.approx(20e-3) and max(after) == pytest.approx(22e-3)
    assert schedule.starts() == pytest.approx([6e-3, 12e-3, 18e-3, 24e-3])
    assert len(schedule.chips) == 4 * 80


def test_overlapping_calls_are_refused():
    with pytest.raises(ValueError):
        recovery.blocker(1e-4, 20e-3, 2e-3, word(0xC5A3, 16), onset=1e-3, interval=3e-3, count=2)


def test_measure_finds_the_first_received_call():
    schedule = small_blocker()
    time, data, vout = receiver(schedule, deaf=2)
    found = recovery.measure(schedule, time, data, vout, VDD, 1e-6)
    print(f"errors per call {[result.errors for result in found.calls]}, DATA high {found.high * 1e3:.3f} ms")
    assert [result.errors for result in found.calls] == [16, 16, 0, 0]
    assert found.first_received == 2
    assert found.high == pytest.approx(schedule.calls[2].lead - schedule.onset, abs=2e-6)
    assert not found.still_high


def test_measure_refuses_a_coarse_step_inside_a_call():
    schedule = small_blocker()
    time, data, vout = receiver(schedule, deaf=1)
    inside = schedule.calls[3].chip_start(10)
    keep = (time < inside) | (time > inside + 5e-6)
    with pytest.raises(WaveError, match="step of"):
        recovery.measure(schedule, time[keep], data[keep], vout[keep], VDD, 1e-6)


def test_measure_refuses_a_short_record():
    schedule = small_blocker()
    time, data, vout = receiver(schedule, deaf=1)
    keep = time < schedule.calls[3].chip_start(40)
    with pytest.raises(WaveError, match="record covers"):
        recovery.measure(schedule, time[keep], data[keep], vout[keep], VDD, 1e-6)


def run(capsys, monkeypatch, tmp_path, time, data, vout):
    schedule = small_blocker()
    monkeypatch.setattr(stimulus, "calls", lambda: {"tiny": schedule})
    write_table(tmp_path / "recovery.txt", ["time", "data", "vout"], [time, data, vout])
    clean_log(tmp_path)
    code = post.main(["--vdd", str(VDD), "--dir", str(tmp_path), "recovery", "tiny", "--max-step", "1e-6"])
    out = capsys.readouterr()
    values = {}
    for line in out.out.splitlines():
        if " = " in line and not line.startswith("post"):
            name, value = line.split(" = ")
            values[name] = float(value)
    print(f"exit {code}, figures {values}")
    return code, values, out


def test_post_prints_recovery(capsys, monkeypatch, tmp_path):
    time, data, vout = receiver(small_blocker(), deaf=1)
    code, values, _ = run(capsys, monkeypatch, tmp_path, time, data, vout)
    assert code == 0
    assert values["recovery_s"] == pytest.approx(12e-3)
    assert values["last_missed_s"] == pytest.approx(6e-3)
    assert values["missed_calls"] == 1 and values["later_misses"] == 0


def test_post_fails_with_a_lower_bound_when_no_call_gets_through(capsys, monkeypatch, tmp_path):
    time, data, vout = receiver(small_blocker(), deaf=4)
    code, values, out = run(capsys, monkeypatch, tmp_path, time, data, vout)
    assert code == 1 and "recovery_s" not in values
    assert values["recovery_above_s"] == pytest.approx(24e-3)
    assert "none of the 4 calls" in out.err


def test_post_fails_on_a_garbled_file(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(stimulus, "calls", lambda: {"tiny": small_blocker()})
    (tmp_path / "recovery.txt").write_text("time data vout\n0 0 0.3\n1e-6 high 0.3\n")
    code = post.main(["--vdd", str(VDD), "--dir", str(tmp_path), "recovery", "tiny", "--max-step", "1e-6"])
    assert code == 1 and "recovery_s" not in capsys.readouterr().out


def test_post_fails_on_a_missing_file(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(stimulus, "calls", lambda: {"tiny": small_blocker()})
    clean_log(tmp_path)
    code = post.main(["--vdd", str(VDD), "--dir", str(tmp_path), "recovery", "tiny", "--max-step", "1e-6"])
    assert code == 1 and "no such waveform file" in capsys.readouterr().err


@pytest.mark.parametrize("speed", ["1k", "10k"])
def test_deck_marks_cover_every_call(speed):
    schedule = stimulus.calls()[f"recovery_{speed}"]
    deck = (ROOT / "benches" / f"recovery_{speed}.sp").read_text()
    benches = tomllib.loads((ROOT / "benches" / "recovery.toml").read_text())["bench"]
    command = next(bench["post"] for bench in benches if bench["name"] == f"recovery_{speed}")
    max_step = float(re.search(r"--max-step (\S+)", command).group(1))
    marks = re.findall(r"^vmark\d+ mark\d+ 0 pulse\(0 1 (\S+) (\S+)u \S+ \S+ (\S+)u (\d+)\)$", deck, re.MULTILINE)
    print(f"{speed}: {len(marks)} marks for {len(schedule.calls)} calls")
    assert len(marks) == len(schedule.calls)
    for placed, (delay, gap, period, count) in zip(schedule.calls, marks):
        start, end = float(delay), float(delay) + float(period) * 1e-6 * int(count)
        assert start <= placed.chip_start(0) - schedule.bit_time / 2
        assert end >= placed.stop
        # A step after a breakpoint can grow to 0.55 of the spacing, which must stay within the post's limit.
        assert 0.55 * float(gap) * 1e-6 <= max_step
