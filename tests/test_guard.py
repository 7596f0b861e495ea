"""Guard bench figures on a made-up record."""

import numpy as np
import pytest

from conftest import clean_log, write_table
from ishel import post

VDD = 1.8
BIT = {"1k": 1e-3, "10k": 1e-4}
START = 5e-3
CHANGE = 85e-3
HIGH_DELAY = {"1k": 50e-6, "10k": 20e-6}


def pulses(time, spans):
    level = np.zeros_like(time)
    for start, stop in spans:
        level[(time >= start) & (time < stop)] = VDD
    return level


def speed_columns(time, speed, fires):
    """An ideal guard at one speed: VOUT follows the drive, and HOLD rises at the given instants."""
    bit = BIT[speed]
    at = [START + count * bit for count in (0, 1, 6, 12, 20, 21, 30, 45, 55, 70)]
    drive = np.zeros_like(time)
    drive[(time >= at[0]) & (time < at[1])] = -0.4
    drive[(time >= at[2]) & (time < at[3])] = -0.4
    drive[(time >= at[4]) & (time < at[5])] = 0.4
    falling = (time >= at[6]) & (time < at[7])
    drive[falling] = -0.02 * (time[falling] - at[6]) / bit
    rising = (time >= at[8]) & (time < at[9])
    drive[rising] = 0.02 * (time[rising] - at[8]) / bit

    # Trip the low side at -140 mV and the high side at +120 mV
    low_b = VDD - pulses(time, [(at[0], at[1]), (at[2], at[3]), (at[6] + 7 * bit, at[7])])
    spans = [(at[2] + 2.5 * bit, at[3] + 3.5 * bit), (at[4] + HIGH_DELAY[speed], at[5] + 3.5 * bit),
             (at[6] + 9.5 * bit, at[7] + 3.5 * bit), (at[8] + 6 * bit, at[9] + 3.5 * bit)]
    spans += [(instant, instant + bit) for instant in fires]
    arm = pulses(time, [(1.6e-3, CHANGE), (CHANGE + 1.5e-3, 1.0)])
    idd = np.full_like(time, 0.4e-9 if speed == "1k" else 3.8e-9)
    return {f"swing_{speed}": drive, f"stim_{speed}": drive, f"hold_{speed}": pulses(time, spans),
            f"arm_{speed}": arm, f"low_b_{speed}": low_b, f"idd_{speed}": idd}


def guard_file(folder, fires=(), drop=None):
    time = np.arange(0.0, 88e-3, 1e-6)
    columns = {"time": time}
    columns.update(speed_columns(time, "1k", fires))
    columns.update(speed_columns(time, "10k", ()))
    columns.pop(drop, None)
    write_table(folder / "guard.txt", list(columns), list(columns.values()))
    clean_log(folder)


def run(capsys, folder):
    code = post.main(["--vdd", str(VDD), "--dir", str(folder), "guard"])
    out = capsys.readouterr().out
    values = {}
    for line in out.splitlines():
        if " = " in line and not line.startswith("post"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return code, values


def test_guard_times_each_fire(tmp_path, capsys):
    guard_file(tmp_path)
    code, values = run(capsys, tmp_path)
    assert code == 0
    for speed, bit in BIT.items():
        for name in ("powerup_fires", "false_fires", "extra_fires", "spd_fires"):
            assert values[f"{name}_{speed}"] == 0
        assert values[f"low_delay_{speed}_bits"] == pytest.approx(2.5, abs=0.02)
        assert values[f"high_delay_{speed}_us"] == pytest.approx(HIGH_DELAY[speed] * 1e6, abs=2)
        assert values[f"hold_{speed}_bits"] == pytest.approx(3.5, abs=0.02)
        assert values[f"window_low_{speed}_mv"] == pytest.approx(-140, abs=1)
        assert values[f"window_high_{speed}_mv"] == pytest.approx(120, abs=1)
    assert values["idd_1k_na"] == pytest.approx(0.4) and values["idd_10k_na"] == pytest.approx(3.8)


def test_guard_counts_false_and_late_fires(tmp_path, capsys):
    guard_file(tmp_path, fires=(3e-3, START + 2e-3, 23e-3, CHANGE + 2e-3))
    code, values = run(capsys, tmp_path)
    assert code == 0
    assert values["powerup_fires_1k"] == 1 and values["false_fires_1k"] == 1
    assert values["spd_fires_1k"] == 1 and values["extra_fires_1k"] == 1
    assert values["false_fires_10k"] == 0


@pytest.mark.parametrize("drop", ["hold_10k", "low_b_1k", "stim_10k"])
def test_guard_fails_on_a_missing_column(tmp_path, capsys, drop):
    guard_file(tmp_path, drop=drop)
    code, values = run(capsys, tmp_path)
    assert code == 1 and "idd_10k_na" not in values
