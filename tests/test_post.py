"""Bench post scripts on waveform files with known answers."""

import numpy as np
import pytest

from conftest import CASES, clean_log, write_table
from ishel import post, stimulus
from test_manchester import ideal_data

VDD = 1.8
NOMINAL = post.REFERENCE_NOMINAL["1k"]


def run(capsys, *argv):
    if "--dir" in argv:
        clean_log(argv[argv.index("--dir") + 1])
    code = post.main(["--vdd", str(VDD), "--temp", "27", "--res", "typ", *argv])
    return code, capsys.readouterr()


def figures(text):
    result = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("post"):
            name, value = line.split(" = ")
            result.setdefault(name, []).append(float(value))
    assert all("." not in name for name in result)
    return result


def test_call_counts_errors(tmp_path, capsys):
    schedule = stimulus.calls()["detect_1k"]
    time, data = ideal_data(schedule, 100e-6)
    first = 2 * schedule.judged.start
    _, bad = ideal_data(schedule, 100e-6, flip={first + 4})
    write_table(tmp_path / "good.txt", ["time", "v(data)"], [time, data])
    write_table(tmp_path / "bad.txt", ["time", "v(data)"], [time, bad])
    code, out = run(capsys, "--dir", str(tmp_path), "call", "detect_1k", "detect_1k.bit_errors", "--file", "good.txt")
    assert code == 0 and figures(out.out) == {"bit_errors": [0.0], "extra_edges": [0.0], "narrowest_chip": [1.0]}
    code, out = run(capsys, "--dir", str(tmp_path), "call", "detect_1k", "detect_1k.bit_errors", "--file", "bad.txt")
    assert code == 0 and figures(out.out)["bit_errors"] == [1.0]


@pytest.mark.parametrize("glitch, extra", [(2e-6, 2), (0.0, 0)])
def test_call_counts_a_glitch_as_extra_edges(tmp_path, capsys, glitch, extra):
    schedule = stimulus.calls()["detect_10k"]
    time, data = ideal_data(schedule, 10e-6, step=0.2e-6)
    falling = schedule.chip_start(2 * schedule.judged.start + 10) + 10e-6
    data[(time > falling + 5e-6) & (time < falling + 5e-6 + glitch)] = VDD
    write_table(tmp_path / "g.txt", ["time", "v(data)"], [time, data])
    code, out = run(capsys, "--dir", str(tmp_path), "call", "detect_10k", "detect_10k.bit_errors", "--file", "g.txt")
    values = figures(out.out)
    assert code == 0 and values["bit_errors"] == [0.0] and values["extra_edges"] == [float(extra)]
    expected = glitch / schedule.chip_time if glitch else 1.0
    assert values["narrowest_chip"][0] == pytest.approx(expected, abs=0.01)


def test_call_fails_on_a_dead_data_line(tmp_path, capsys):
    schedule = stimulus.calls()["detect_1k"]
    time = np.arange(0.0, schedule.stop, 10e-6)
    write_table(tmp_path / "dead.txt", ["time", "v(data)"], [time, np.zeros_like(time)])
    code, out = run(capsys, "--dir", str(tmp_path), "call", "detect_1k", "detect_1k.bit_errors", "--file", "dead.txt")
    assert code == 1 and "extra_edges" not in out.out


def test_call_fails_on_garbled_file(tmp_path, capsys):
    (tmp_path / "w.txt").write_text("time v(data)\n0 0\n1e-3 oops\n")
    code, out = run(capsys, "--dir", str(tmp_path), "call", "detect_1k", "x.bit_errors", "--file", "w.txt")
    assert code == 1 and "bit_errors" not in out.out


def step_response(schedule, rising_delay, falling_delay, step=1e-6):
    time = np.arange(0.0, schedule.stop + step, step)
    data = np.zeros_like(time)
    (on, _), (off, _) = schedule.edges(2 * schedule.judged.start + 2, 2 * schedule.judged.start + 4)
    data[(time >= on + rising_delay) & (time < off + falling_delay)] = VDD
    return time, data


@pytest.mark.parametrize("rising, falling", [(30e-6, 50e-6), (50e-6, 30e-6)])
def test_delay_takes_the_worse_edge(tmp_path, capsys, rising, falling):
    schedule = stimulus.calls()["delay_1k"]
    time, data = step_response(schedule, rising, falling)
    write_table(tmp_path / "d.txt", ["time", "v(data)"], [time, data])
    code, out = run(capsys, "--dir", str(tmp_path), "delay", "delay_1k", "delay_1k.delay_us", "--file", "d.txt")
    assert code == 0
    values = figures(out.out)
    assert values["delay_us"][0] == pytest.approx(50.0, abs=1.5)
    assert values["extra_edges"] == [0.0]


def test_delay_counts_a_second_pulse(tmp_path, capsys):
    schedule = stimulus.calls()["delay_1k"]
    time, data = step_response(schedule, 30e-6, 50e-6)
    late = schedule.stop - schedule.chip_time
    data[(time > late) & (time < late + 20e-6)] = VDD
    write_table(tmp_path / "d.txt", ["time", "v(data)"], [time, data])
    code, out = run(capsys, "--dir", str(tmp_path), "delay", "delay_1k", "delay_1k.delay_us", "--file", "d.txt")
    assert code == 0 and figures(out.out)["extra_edges"] == [2.0]


def test_delay_without_falling_edge_is_a_lower_bound(tmp_path, capsys):
    schedule = stimulus.calls()["delay_1k"]
    time, data = step_response(schedule, 30e-6, 10.0)
    write_table(tmp_path / "d.txt", ["time", "v(data)"], [time, data])
    code, out = run(capsys, "--dir", str(tmp_path), "delay", "delay_1k", "delay_1k.delay_us", "--file", "d.txt")
    assert code == 0
    assert figures(out.out)["delay_us"][0] == pytest.approx(2 * schedule.chip_time * 1e6)


def silent_file(tmp_path, start_level, current):
    time = np.linspace(0, 40e-3, 4001)
    data = np.full_like(time, start_level)
    write_table(tmp_path / "s.txt", ["time", "v(data)", "i(vipre)"], [time, data, np.full_like(time, current)])


def test_silent_counts_nothing_on_a_quiet_line(tmp_path, capsys):
    silent_file(tmp_path, 0.01, NOMINAL)
    code, out = run(capsys, "--dir", str(tmp_path), "silent", "1k", "silent_1k.data_edges", "--file", "s.txt")
    assert code == 0 and figures(out.out) == {"data_edges": [0.0]}


@pytest.mark.parametrize("pulses", [0, 1, 3])
def test_silent_counts_the_guard_pulses(tmp_path, capsys, pulses):
    time = np.linspace(0, 40e-3, 4001)
    hold = np.zeros_like(time)
    for index in range(pulses):
        hold[(time > (5 + 10 * index) * 1e-3) & (time < (7 + 10 * index) * 1e-3)] = VDD
    write_table(tmp_path / "s.txt", ["time", "v(data)", "i(vipre)", "v(hold)"],
                [time, np.zeros_like(time), np.full_like(time, NOMINAL), hold])
    code, out = run(capsys, "--dir", str(tmp_path), "silent", "1k", "silent_1k.data_edges", "--file", "s.txt",
                    "--hold", "v(hold)")
    assert code == 0 and figures(out.out) == {"data_edges": [0.0], "guard_pulses": [float(pulses)]}


def test_silent_fails_without_the_named_hold_trace(tmp_path, capsys):
    silent_file(tmp_path, 0.0, NOMINAL)
    code, out = run(capsys, "--dir", str(tmp_path), "silent", "1k", "silent_1k.data_edges", "--file", "s.txt",
                    "--hold", "v(hold)")
    assert code == 1 and "guard_pulses" not in out.out and "no vector v(hold)" in out.err


@pytest.mark.parametrize("level, current", [(0.9, NOMINAL), (0.0, 0.25 * NOMINAL), (0.0, 2 * NOMINAL)])
def test_silent_refuses_a_bad_start(tmp_path, capsys, level, current):
    silent_file(tmp_path, level, current)
    code, out = run(capsys, "--dir", str(tmp_path), "silent", "1k", "silent_1k.data_edges", "--file", "s.txt")
    assert code == 1 and "data_edges" not in out.out


def test_noise_divides_by_gain(tmp_path, capsys):
    frequency = np.logspace(0, 6, 601)
    write_table(tmp_path / "noise.txt", ["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, 31.6e-8)])
    response = [complex(-31.6) for _ in frequency]
    write_table(tmp_path / "gain.txt", ["frequency", "v(vout)"], [frequency, response])
    code, out = run(capsys, "--dir", str(tmp_path), "noise", "noise.input_uvrms")
    assert code == 0
    assert figures(out.out)["input_uvrms"][0] == pytest.approx(1e-8 * np.sqrt(1e6 - 1) * 1e6, rel=1e-3)


def test_silent_reference_check_follows_temperature(tmp_path, capsys):
    silent_file(tmp_path, 0.0, 1.35 * NOMINAL)
    clean_log(tmp_path)
    argv = ["--dir", str(tmp_path), "silent", "1k", "silent_1k.data_edges", "--file", "s.txt"]
    assert post.main(["--vdd", "1.98", "--temp", "70", "--res", "typ", *argv]) == 0
    assert post.main(["--vdd", "1.98", "--temp", "0", "--res", "typ", *argv]) == 1
    capsys.readouterr()


def test_silent_reference_check_follows_the_resistor_corner(tmp_path, capsys):
    silent_file(tmp_path, 0.0, 1.3 * NOMINAL)
    clean_log(tmp_path)
    argv = ["--dir", str(tmp_path), "silent", "1k", "silent_1k.data_edges", "--file", "s.txt"]
    assert post.main(["--vdd", "1.98", "--temp", "0", "--res", "low", *argv]) == 0
    assert post.main(["--vdd", "1.98", "--temp", "0", "--res", "high", *argv]) == 1
    capsys.readouterr()


def startup_file(tmp_path, rises):
    time = np.linspace(0, 3e-3, 3001)
    current = np.where(time < 100e-6, 0.0, 2e-9 * (1 - np.exp(-(time - 100e-6) / 50e-6)))
    ready = np.zeros_like(time)
    for start, stop in rises:
        ready[(time >= start) & (time < stop)] = VDD
    write_table(tmp_path / "startup.txt", ["time", "v(rdy)", "i(vipre)"], [time, ready, current])


def test_startup_settles_and_reports_ready(tmp_path, capsys):
    startup_file(tmp_path, [(700e-6, 1.0)])
    code, out = run(capsys, "--dir", str(tmp_path), "startup", "startup.settle_ms")
    assert code == 0
    values = figures(out.out)
    assert values["settle_ms"][0] == pytest.approx(50e-3 * np.log(10), rel=0.03)
    assert values["rdy_ms"][0] == pytest.approx(0.6, abs=0.002)


def test_startup_refuses_a_ready_that_toggles(tmp_path, capsys):
    startup_file(tmp_path, [(700e-6, 900e-6), (1.2e-3, 1.0)])
    code, _ = run(capsys, "--dir", str(tmp_path), "startup", "startup.settle_ms")
    assert code == 1


def toggle_file(tmp_path, schedule, toggle, rises, glitch=None):
    time, data = ideal_data(schedule, 20e-6, step=1e-6)
    spd = np.where(time < toggle, 0.0, VDD)
    ready = np.zeros_like(time)
    for start, stop in rises:
        ready[(time >= start) & (time < stop)] = VDD
    if glitch is not None:
        data[(time > glitch) & (time < glitch + 5e-6)] = VDD
    write_table(tmp_path / "toggle.txt", ["time", "data", "spd", "rdy"], [time, data, spd, ready])


def test_toggle_counts_each_silence_apart(tmp_path, capsys):
    schedule = stimulus.calls()["spd_up"]
    toggle_file(tmp_path, schedule, 11e-3, [(0.9e-3, 11.001e-3), (11.8e-3, 1.0)], glitch=12.5e-3)
    code, out = run(capsys, "--dir", str(tmp_path), "toggle", "spd_up")
    values = figures(out.out)
    assert code == 0
    assert values["powerup_high"] == [0.0] and values["powerup_edges"] == [0.0]
    assert values["toggle_edges"] == [2.0] and values["bit_errors"] == [0.0]
    assert values["rearm_ms"][0] == pytest.approx(0.8, abs=0.002)


def test_toggle_refuses_a_missing_rearm(tmp_path, capsys):
    schedule = stimulus.calls()["spd_up"]
    toggle_file(tmp_path, schedule, 11e-3, [(0.9e-3, 1.0)])
    code, out = run(capsys, "--dir", str(tmp_path), "toggle", "spd_up")
    assert code == 1 and "bit_errors" not in out.out


@pytest.mark.parametrize("width, late", [(0.5e-6, False), (200e-6, True)])
def test_startup_ignores_an_edge_spike_but_not_a_dip(tmp_path, capsys, width, late):
    time = np.sort(np.concatenate((np.linspace(0, 3e-3, 3001), [1.5e-3 + width / 2])))
    current = np.where(time < 100e-6, 0.0, 2e-9 * (1 - np.exp(-(time - 100e-6) / 50e-6)))
    current[(time >= 1.5e-3) & (time <= 1.5e-3 + width)] = 9e-9 if width < 1e-6 else 1e-9
    ready = np.where(time > 1.4e-3, VDD, 0.0)
    write_table(tmp_path / "startup.txt", ["time", "v(rdy)", "i(vipre)"], [time, ready, current])
    code, out = run(capsys, "--dir", str(tmp_path), "startup", "startup.settle_ms")
    settle = figures(out.out)["settle_ms"][0]
    assert code == 0 and (settle > 1.5 if late else settle < 0.2)
