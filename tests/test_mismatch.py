"""Mismatch post command on known waveforms."""

import numpy as np
import pytest

from conftest import write_table
from ishel import stimulus
from test_manchester import ideal_data
from test_post import VDD, figures, run

CALL = "mismatch_10k"


def mismatch(capsys, folder, name):
    return run(capsys, "--dir", str(folder), "mismatch", CALL, "--file", name)


def call_record(flip=(), pulse=None, late_fall=0.0):
    schedule = stimulus.calls()[CALL]
    time, data = ideal_data(schedule, 15e-6, flip=flip, step=0.5e-6)
    if pulse is not None:
        data[(time > pulse) & (time < pulse + 20e-6)] = VDD
    if late_fall:
        fall = schedule.chip_start(stimulus.mismatch_step(schedule) + 2) + 15e-6
        data[(time >= fall - 5e-6) & (time < fall + late_fall)] = VDD
    return time, data


def test_clean_call_and_quiet_silence(tmp_path, capsys):
    write_table(tmp_path / "m.txt", ["time", "data"], call_record())
    code, out = mismatch(capsys, tmp_path, "m.txt")
    values = figures(out.out)
    assert code == 0
    assert values["bit_errors"] == [0.0] and values["extra_edges"] == [0.0]
    assert values["data_edges"] == [0.0] and values["data_high"] == [0.0]
    assert values["delay_us"][0] == pytest.approx(15.0, abs=0.6)


def test_takes_the_slower_edge_of_the_step(tmp_path, capsys):
    write_table(tmp_path / "m.txt", ["time", "data"], call_record(late_fall=12e-6))
    code, out = mismatch(capsys, tmp_path, "m.txt")
    values = figures(out.out)
    assert code == 0
    assert values["delay_us"][0] == pytest.approx(27.0, abs=0.6)
    assert values["data_edges"] == [0.0]


def test_gives_the_window_when_the_step_is_missed(tmp_path, capsys):
    schedule = stimulus.calls()[CALL]
    step = stimulus.mismatch_step(schedule)
    write_table(tmp_path / "m.txt", ["time", "data"], call_record(flip={step, step + 1}))
    code, out = mismatch(capsys, tmp_path, "m.txt")
    values = figures(out.out)
    assert code == 0
    assert values["delay_us"][0] == pytest.approx(2 * schedule.chip_time * 1e6)


def test_counts_a_bit_error_and_a_pulse_in_silence(tmp_path, capsys):
    schedule = stimulus.calls()[CALL]
    first = 2 * schedule.judged.start
    silence = schedule.chip_start(len(schedule.chips)) + 10 * schedule.bit_time
    write_table(tmp_path / "m.txt", ["time", "data"], call_record(flip={first + 6}, pulse=silence))
    code, out = mismatch(capsys, tmp_path, "m.txt")
    values = figures(out.out)
    assert code == 0
    assert values["bit_errors"] == [1.0] and values["data_edges"] == [2.0]


def test_fails_on_a_garbled_record(tmp_path, capsys):
    (tmp_path / "m.txt").write_text("time data\n0 0\n1e-4 oops\n2e-4 0\n")
    code, out = mismatch(capsys, tmp_path, "m.txt")
    assert code == 1 and "bit_errors" not in out.out


def test_fails_on_a_missing_record(tmp_path, capsys):
    code, out = mismatch(capsys, tmp_path, "absent.txt")
    assert code == 1 and "bit_errors" not in out.out


@pytest.mark.parametrize("end", [0.5, 0.9])
def test_fails_on_a_record_cut_short(tmp_path, capsys, end):
    time, data = call_record()
    keep = time <= end * stimulus.calls()[CALL].stop
    write_table(tmp_path / "m.txt", ["time", "data"], [time[keep], data[keep]])
    code, out = mismatch(capsys, tmp_path, "m.txt")
    assert code == 1 and "data_edges" not in out.out


def test_fails_on_data_between_rails(tmp_path, capsys):
    time, data = call_record()
    data[-10:] = np.linspace(0.0, VDD / 2, 10)
    write_table(tmp_path / "m.txt", ["time", "data"], [time, data])
    code, out = mismatch(capsys, tmp_path, "m.txt")
    assert code == 1 and "data_high" not in out.out
