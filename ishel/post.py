"""Bench figures from the waveforms that a deck wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, stimulus
from .manchester import judge, judged_span, step_delays
from .waves import WaveError, crossings, read, read_complex

REFERENCE_NOMINAL = {"1k": 1.8e-9, "10k": 21e-9}

# Midband is taken at a tenth of the bit rate, above the threshold's corner and below the upper corner.
MIDBAND = {"1k": 100.0, "10k": 1000.0}


# Sheet resistance of res_xhigh_po at each resistor corner of the kit, in ohms a square
SHEET = {"typ": 2000.0, "high": 2300.0, "low": 1700.0}


def reference_nominal(speed, temperature, res="typ"):
    """The IPRE output at 27 C, scaled as the beta multiplier's current, UT over R, to the run's corner."""
    if res not in SHEET:
        raise WaveError(f"unknown resistor corner {res}")
    return REFERENCE_NOMINAL[speed] * (temperature + 273.15) / 300.15 * SHEET["typ"] / SHEET[res]


def corner_value(given, variable, what, kind=float):
    """A corner's value from the command line, or else from the variable that signoff sets."""
    if given is not None:
        return given
    if variable not in os.environ:
        raise WaveError(f"no {what}: give it on the command line or run under signoff")
    return kind(os.environ[variable])


def supply(args):
    return corner_value(args.vdd, "SIGNOFF_VDD", "supply voltage")


def temperature(args):
    return corner_value(args.temp, "SIGNOFF_TEMP", "temperature")


def resistor_corner(args):
    return corner_value(args.res, "SIGNOFF_RES", "resistor corner", str)


# Lines of an ngspice log that tell how the operating point was reached, in the order that ngspice tries them
FALLBACK = "transient op started"
STEPPING = ("starting dynamic gmin stepping", "starting true gmin stepping", "starting spice3 gmin stepping",
            "starting source stepping")


def operating_point(path):
    """How a run reached its operating points, from its ngspice log; a fallback to a transient one fails.

    A failed operating point turns silently into a transient one, which leaves latches metastable and
    gives .noise and .ac figures of a different circuit.
    """
    if not path.is_file():
        raise WaveError(f"no run log {path}, so the operating point cannot be checked")
    lines = [line.strip().lower() for line in path.read_text(errors="replace").splitlines()]
    if any(FALLBACK in line for line in lines):
        raise WaveError(f"{path.name}: the operating point failed and ngspice fell back to a transient one")
    used = [method for method in STEPPING if any(method in line for line in lines)]
    return used[-1].removeprefix("starting ") if used else "direct"


def figure(name, value):
    """Print a figure under its name within the bench, as signoff reads it."""
    print(f"{name.split('.')[-1]} = {value:.6g}")
    sys.stdout.flush()


def note(text):
    print(f"post: {text}")
    sys.stdout.flush()


def call_figures(name, time, data, vdd, errors_name="bit_errors", schedule=None):
    """Bit errors of a named call, noting the bits sent and received, then its extra edges and narrowest pulse."""
    schedule = stimulus.calls()[name] if schedule is None else schedule
    errors, delay, received = judge(schedule, time, data, vdd)
    sent = "".join(str(bit) for bit in (schedule.chips[2 * b] for b in schedule.judged))
    got = "".join("x" if pair[0] == pair[1] else str(pair[0]) for pair in received)
    note(f"{name}: chain delay {delay * 1e6:.1f} us, sent {sent}, received {got}")
    figure(errors_name, errors)
    edge_figures(schedule, time, data, vdd / 2, *judged_span(schedule, delay))
    return schedule, errors


def guard_pulses(args, waves):
    """Rises of the guard's HOLD over the whole record, where the deck saved it."""
    if args.hold is None:
        return
    pulses = crossings(waves.scale, waves[args.hold], supply(args) / 2, +1)
    note(f"{pulses.size} guard pulses" + (f", the first at {pulses[0] * 1e3:.4g} ms" if pulses.size else ""))
    figure("guard_pulses", pulses.size)


def run_call(args):
    """Bit errors of one call, with its extra edges and narrowest pulse."""
    waves = read(args.dir / args.file)
    call_figures(args.call, waves.scale, waves[args.data], supply(args), args.figure)
    guard_pulses(args, waves)


def edge_figures(schedule, time, data, threshold, start, stop, expected):
    """DATA edges beyond one for each envelope edge, and the narrowest DATA pulse in chips."""
    edges = measure.count_edges(time, data, threshold, start, stop)
    narrowest = measure.narrowest_pulse(time, data, threshold, start, stop)
    if narrowest is None:
        raise WaveError(f"fewer than two DATA edges between {start * 1e3:.4g} and {stop * 1e3:.4g} ms")
    note(f"{edges} DATA edges for {expected} envelope edges, narrowest pulse {narrowest * 1e6:.2f} us")
    figure("extra_edges", edges - expected)
    figure("narrowest_chip", narrowest / schedule.chip_time)


def run_powerup(args):
    """Bit errors of a call that starts soon after a supply ramp, and the time to its first correct bit."""
    schedule = stimulus.calls()[args.call]
    waves = read(args.dir / args.file)
    errors, delay, received = judge(schedule, waves.scale, waves[args.data], supply(args))
    first = None
    for index, pair in zip(schedule.judged, received):
        if pair == schedule.chips[2 * index:2 * index + 2]:
            first = schedule.chip_start(2 * index + 2) + delay - args.ramp_end
            break
    note(f"{args.call}: {errors} bit errors, chain delay {delay * 1e6:.1f} us")
    figure("bit_errors", errors)
    if first is None:
        raise WaveError("no payload bit was received correctly")
    figure("first_bit_ms", first * 1e3)


def run_toggle(args):
    """Power-up in silence, an SPD change in silence, then a call at the new speed."""
    vdd = supply(args)
    schedule = stimulus.calls()[args.call]
    waves = read(args.dir / args.file)
    time, data = waves.scale, waves["data"]

    # Find the change and both rises of RDY
    changes = crossings(time, waves["spd"], vdd / 2)
    changes = changes[changes > args.ramp_end]
    if changes.size != 1:
        raise WaveError(f"SPD changed {changes.size} times after the ramp, expected once")
    toggle = float(changes[0])
    ready = crossings(time, waves["rdy"], vdd / 2, +1)
    if ready.size != 2 or not ready[0] < toggle < ready[1]:
        raise WaveError(f"RDY rose at {ready * 1e3} ms, expected once before and once after the SPD change")

    # Judge the silence after power-up
    level = measure.near_rail(float(np.interp(ready[0], time, data)), vdd)
    if level is None:
        raise WaveError("DATA is within 10% of neither rail when RDY rises")
    reset_edges = measure.count_edges(time, data, vdd / 2, 0.0, ready[0])
    powerup_edges = measure.count_edges(time, data, vdd / 2, ready[0], toggle)
    note(f"{reset_edges} DATA edges before RDY rose {(ready[0] - args.ramp_end) * 1e3:.3f} ms after the ramp "
         f"with DATA {'high' if level else 'low'}, {powerup_edges} DATA edges from then until the SPD change")
    figure("powerup_high", level)
    figure("powerup_edges", powerup_edges)

    # Judge the silence after the change
    toggle_edges = measure.count_edges(time, data, vdd / 2, toggle, schedule.lead)
    note(f"SPD changed at {toggle * 1e3:.3f} ms, RDY rose again {(ready[1] - toggle) * 1e3:.3f} ms later, "
         f"{toggle_edges} DATA edges until the call at {schedule.lead * 1e3:g} ms")
    figure("toggle_edges", toggle_edges)
    figure("rearm_ms", (ready[1] - toggle) * 1e3)

    # Judge the call at the new speed
    call_figures(args.call, time, data, vdd)
    guard_pulses(args, waves)


def run_silent(args):
    """DATA edges over 32 bit times from the operating point, after the start-state check."""
    vdd = supply(args)
    waves = read(args.dir / args.file)
    time, data = waves.scale, waves[args.data]
    start_level = measure.near_rail(data[0], vdd)
    if start_level is None:
        raise WaveError(f"DATA starts at {data[0]:.3f} V, within 10% of neither rail")
    current = float(np.mean(np.abs(waves[args.current][:5])))
    nominal = reference_nominal(args.speed, temperature(args), resistor_corner(args))
    if abs(current - nominal) > 0.3 * nominal:
        raise WaveError(f"reference output {current * 1e9:.3f} nA is not within 30% of {nominal * 1e9:g} nA")
    window = 32 * stimulus.BIT_TIME[args.speed]
    edges = measure.count_edges(time, data, vdd / 2, 0.0, window)
    note(f"DATA starts at {data[0]:.3f} V, reference output {current * 1e9:.3f} nA, {edges} edges in {window * 1e3:g} ms")
    figure(args.figure, edges)
    guard_pulses(args, waves)


def step_figure(schedule, time, data, vdd, step, name):
    """Worse delay of the one-bit step that starts at chip step, or the window where a DATA edge is missing."""
    edges, delays = step_delays(schedule, time, data, vdd / 2, step)
    window = 2 * schedule.chip_time
    for (instant, sense), delay in zip(edges, delays):
        text = "none" if delay is None else f"{delay * 1e6:.2f} us"
        note(f"{'rising' if sense > 0 else 'falling'} envelope edge at {instant * 1e3:.3f} ms: DATA after {text}")
    worst = measure.worse(delays)
    if worst is None:
        note(f"a DATA edge is missing, so the figure is the window of {window * 1e6:g} us, a lower bound")
        worst = window
    figure(name, worst * 1e6)
    return worst


def run_delay(args):
    """Worse of the two edges of a one-bit step after the preamble, 50% to 50%."""
    vdd = supply(args)
    schedule = stimulus.calls()[args.call]
    waves = read(args.dir / args.file)
    time, data = waves.scale, waves[args.data]
    step = 2 * schedule.judged.start + 2
    step_figure(schedule, time, data, vdd, step, args.figure)

    # Count from mid-way through the second silent chip, so that the preamble's last edge is left out.
    edges = measure.count_edges(time, data, vdd / 2, schedule.chip_start(step - 1) + schedule.chip_time / 2, time[-1])
    note(f"{edges} DATA edges for the step's 2")
    figure("extra_edges", edges - 2)


def run_idd(args):
    """Supply current averaged over the judged pattern."""
    schedule = stimulus.calls()[args.call]
    waves = read(args.dir / args.file)
    time, current = waves.scale, -waves[args.current]
    errors, _, _ = judge(schedule, time, waves[args.data], supply(args))
    inside = judged_window(schedule, time)
    average = np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    note(f"{args.call}: {errors} bit errors while the current was averaged")
    figure(args.figure, average * 1e9)


def run_noise(args):
    """Output noise over 1 Hz to 1 MHz, divided by midband gain."""
    spectrum = read_complex(args.dir / args.noise)
    response = read_complex(args.dir / args.ac)
    gain = measure.gain_at(response.scale, response[args.gain], MIDBAND["1k"])
    rms = measure.integrate_noise(spectrum.scale, spectrum["onoise_spectrum"])
    note(f"midband gain {gain:.2f} ({20 * np.log10(gain):.2f} dB), output noise {rms * 1e6:.1f} uVrms")
    figure(args.figure, rms / gain * 1e6)


def trips(path, vdd):
    waves = read(path)
    difference = waves["inp"] - waves["inn"]
    return measure.trip_points(waves.scale, difference, waves["data"], vdd)


def run_offset(args):
    """Centre of the trip points of a triangle sweep."""
    rise, fall = trips(args.dir / args.file, supply(args))
    width, centre = measure.hysteresis_and_offset(rise, fall)
    note(f"trip points {rise * 1e3:.3f} and {fall * 1e3:.3f} mV, hysteresis {width * 1e3:.3f} mV")
    figure(args.figure, centre * 1e3)


def run_hysteresis(args):
    """Hysteresis width over rms noise at the comparator input, at each speed."""
    vdd = supply(args)
    for speed in ("1k", "10k"):
        rise, fall = trips(args.dir / f"trip_{speed}.txt", vdd)
        width, centre = measure.hysteresis_and_offset(rise, fall)
        spectrum = read_complex(args.dir / f"noise_{speed}.txt")
        rms = measure.integrate_noise(spectrum.scale, spectrum["onoise_spectrum"])
        note(f"{speed}: trips {rise * 1e3:.3f} / {fall * 1e3:.3f} mV, width {width * 1e3:.3f} mV, "
             f"centre {centre * 1e3:.3f} mV, input noise {rms * 1e3:.3f} mVrms")
        figure(f"hysteresis.width_{speed}_mv", width * 1e3)
        figure(f"hysteresis.noise_{speed}_uvrms", rms * 1e6)
        figure(f"hysteresis.ratio_{speed}", width / rms)


def run_startup(args):
    """Time from the end of the supply ramp until the reference current, a 20 us median, stays within 10% of its final value."""
    waves = read(args.dir / args.file)
    # Take the median over 20 us, so that the displacement current of a switching edge on the IPRE line,
    # which a 2 us time step can hold for one sample, is not taken for the reference's current.
    time, current = measure.running_median(waves.scale, np.abs(waves[args.current]), 20e-6)
    settle, final = measure.settle_time(time, current, args.ramp_end, reference_nominal("1k", temperature(args), resistor_corner(args)))
    note(f"final reference output {final * 1e9:.3f} nA")
    figure(args.figure, settle * 1e3)
    ready = crossings(waves.scale, waves["v(rdy)"], supply(args) / 2, +1)
    if ready.size != 1:
        raise WaveError(f"RDY rose {ready.size} times")
    figure("startup.rdy_ms", (ready[0] - args.ramp_end) * 1e3)


def run_stability(args):
    """Phase margin of the preamplifier loop at each speed."""
    for speed in ("1k", "10k"):
        voltage = read_complex(args.dir / f"loopv_{speed}.txt")
        current = read_complex(args.dir / f"loopi_{speed}.txt")
        gain = measure.loop_gain(
            (voltage["driver"], voltage["load"]),
            (current["ibreak"], 1 - current["ibreak"]),
        )
        margin, unity = measure.phase_margin(voltage.scale, gain)
        note(f"{speed}: loop gain {abs(gain[0]):.1f} at {voltage.scale[0]:g} Hz, unity at {unity:.4g} Hz")
        figure(f"stability.pm_{speed}_deg", margin)


def judged_window(schedule, time):
    start = schedule.chip_start(2 * schedule.judged.start)
    stop = schedule.chip_start(2 * schedule.judged.stop)
    return (time >= start) & (time <= stop)


def run_threshold(args):
    """VTH against the mean of VOUT over the judged bits, at 2 mV and 8 mV."""
    waves = read(args.dir / args.file)
    time = waves.scale
    for amplitude, call in (("2", "detect_1k"), ("8", "threshold_8mv_1k")):
        inside = judged_window(stimulus.calls()[call], time)
        vout, vth = waves[f"vout_{amplitude}"][inside], waves[f"vth_{amplitude}"][inside]
        span = time[inside][-1] - time[inside][0]
        mean_vout = np.trapezoid(vout, time[inside]) / span
        mean_vth = np.trapezoid(vth, time[inside]) / span
        note(f"{amplitude} mV: mean VOUT {mean_vout:.4f} V, VTH peak to peak {np.ptp(vth) * 1e3:.2f} mV")
        figure(f"tracking_{amplitude}mv_mv", (mean_vth - mean_vout) * 1e3)
    inside = judged_window(stimulus.calls()["detect_1k"], time)
    figure("ripple_mv", np.ptp(waves["vth_2"][inside]) * 1e3)


def run_preamp(args):
    """Midband gain and both corners at each speed."""
    response = read_complex(args.dir / args.file)
    for speed in ("1k", "10k"):
        gain = response[f"gain_{speed}"]
        lower, upper = measure.corners(response.scale, gain, MIDBAND[speed])
        peak = np.max(np.abs(gain))
        note(f"{speed}: peak gain {20 * np.log10(peak):.3f} dB")
        figure(f"gain_{speed}_db", 20 * np.log10(measure.gain_at(response.scale, gain, MIDBAND[speed])))
        figure(f"low_{speed}_hz", lower)
        figure(f"up_{speed}_khz", upper / 1e3)


def after_call(schedule, time, data, vdd):
    """DATA edges from one chip time after a call's last chip to the end of the record, and its final rail."""
    if time[-1] < schedule.stop:
        raise WaveError(f"record ends at {time[-1] * 1e3:g} ms,"
                        f" before the silence ends at {schedule.stop * 1e3:g} ms")
    start = schedule.chip_start(len(schedule.chips)) + schedule.chip_time
    edges = measure.count_edges(time, data, vdd / 2, start, time[-1])
    final = measure.near_rail(data[-1], vdd)
    if final is None:
        raise WaveError(f"DATA ends at {data[-1]:.3f} V, within 10% of neither rail")
    return edges, start, final


def run_aftercall(args):
    """DATA edges in the silence after a call, and whether DATA ends high."""
    schedule = stimulus.calls()[args.call]
    waves = read(args.dir / args.file)
    edges, start, final = after_call(schedule, waves.scale, waves["data"], supply(args))
    gap = waves["vout"][-1] - waves["vth"][-1]
    note(f"{args.call}: {edges} edges after {start * 1e3:g} ms, DATA ends {'high' if final else 'low'}, "
         f"VOUT - VTH at the end {gap * 1e3:.2f} mV")
    figure("data_edges", edges)
    figure("data_high", final)


def run_mismatch(args):
    """Bit errors of a call, the delay of the one-bit step after it and DATA edges in the silence, for one mismatch sample."""
    vdd = supply(args)
    waves = read(args.dir / args.file)
    time, data = waves.scale, waves[args.data]
    schedule, errors = call_figures(args.call, time, data, vdd)
    delay = step_figure(schedule, time, data, vdd, stimulus.mismatch_step(schedule), "delay_us")
    edges, start, final = after_call(schedule, time, data, vdd)
    note(f"seed {os.environ.get('SIGNOFF_SEED', 'not set')}: {errors} bit errors, step delay {delay * 1e6:.2f} us, "
         f"{edges} edges after {start * 1e3:g} ms, DATA ends {'high' if final else 'low'}")
    figure("data_edges", edges)
    figure("data_high", final)


def run_headroom(args):
    """Smallest VDS among the ones that the deck printed, and which it is."""
    text = (args.dir / args.file).read_text()
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith("vds_"):
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise WaveError(f"unparsed headroom line: {line}") from None
    if len(found) < args.expect:
        raise WaveError(f"{len(found)} VDS lines in {args.file}, expected {args.expect}")
    name = min(found, key=found.get)
    note(f"smallest VDS is {name} at {found[name] * 1e3:.0f} mV of {len(found)}")
    figure("min_v", found[name])


def first_after(instants, instant, before=None):
    """The first of instants after instant (and before the other, if given), or None."""
    later = instants[instants > instant]
    if before is not None:
        later = later[later < before]
    return float(later[0]) if later.size else None


def run_interferer(args):
    """A call riding on an interferer, the guard's pulses at its step and its end, and the silence after it."""
    vdd = supply(args)
    schedule = stimulus.calls()[args.call]
    waves = read(args.dir / args.file)
    time, data, hold = waves.scale, waves["data"], waves["hold"]
    if time[-1] < schedule.stop:
        raise WaveError(f"record ends at {time[-1] * 1e3:g} ms, before the silence ends at {schedule.stop * 1e3:g} ms")
    half = schedule.edge / 2
    call_start = schedule.call.chip_start(0) - half
    pulses = crossings(time, hold, vdd / 2, +1)
    falls = crossings(time, data, vdd / 2, -1)

    # Time the guard and DATA after the step
    step_pulses = int(np.count_nonzero((pulses > schedule.onset - half) & (pulses < call_start)))
    pulse = first_after(pulses, schedule.onset - half, call_start)
    note(f"{step_pulses} guard pulses between the step and the call")
    figure("step_pulses", step_pulses)
    if pulse is not None:
        figure("step_to_hold_ms", (pulse - schedule.onset) * 1e3)
    low = first_after(falls, schedule.onset - half, call_start)
    if np.interp(call_start, time, data) > vdd / 2:
        note("DATA is still high when the call starts")
    elif low is not None:
        figure("step_to_low_ms", (low - schedule.onset) * 1e3)

    # Judge the silence after the end
    end_pulses = int(np.count_nonzero(pulses > schedule.end - half))
    pulse = first_after(pulses, schedule.end - half)
    note(f"{end_pulses} guard pulses after the end"
         + ("" if pulse is None else f", the first {(pulse - schedule.end) * 1e3:.4g} ms after it"))
    figure("end_pulses", end_pulses)
    if pulse is not None:
        figure("end_to_hold_ms", (pulse - schedule.end) * 1e3)
    edges = measure.count_edges(time, data, vdd / 2, schedule.end - half, schedule.stop)
    final = measure.near_rail(data[-1], vdd)
    if final is None:
        raise WaveError(f"DATA ends at {data[-1]:.3f} V, within 10% of neither rail")
    note(f"{edges} DATA edges in the {schedule.tail * 1e3:g} ms after the end, DATA ends {'high' if final else 'low'}")
    figure("after_edges", edges)
    figure("data_high", final)

    # Judge the call last, because a call that is lost leaves no pulse to measure
    call_pulses = int(np.count_nonzero((pulses >= call_start) & (pulses < schedule.end - half)))
    note(f"{call_pulses} guard pulses during the call")
    figure("call_pulses", call_pulses)
    call_figures(args.call, time, data, vdd, schedule=schedule.call)


# Signs of the guard bench's five VOUT excursions: one-bit dip, six-bit dip, rise, falling ramp, rising ramp
GUARD_EXCURSIONS = (-1, -1, +1, -1, +1)


def first(instants, instant, what):
    """The first of instants after instant, which must exist."""
    found = first_after(instants, instant)
    if found is None:
        raise WaveError(f"no {what} after {instant * 1e3:.4g} ms")
    return found


def run_guard(args):
    """Fires, delays, hold time, window edges and quiet supply current of the guard at each speed."""
    waves = read(args.dir / args.file)
    time = waves.scale
    vdd = supply(args)
    for speed, bit in stimulus.BIT_TIME.items():
        swing = waves[f"swing_{speed}"]
        drive = waves[f"stim_{speed}"]
        starts = crossings(time, np.abs(drive), 1e-3, +1)
        ends = crossings(time, np.abs(drive), 1e-3, -1)
        if starts.size != len(GUARD_EXCURSIONS) or ends.size != starts.size:
            raise WaveError(f"{speed}: {starts.size} VOUT excursions, expected {len(GUARD_EXCURSIONS)}")
        signs = tuple(int(np.sign(np.interp((a + b) / 2, time, drive))) for a, b in zip(starts, ends))
        if signs != GUARD_EXCURSIONS:
            raise WaveError(f"{speed}: excursion signs {signs}, expected {GUARD_EXCURSIONS}")
        rises = crossings(time, waves[f"hold_{speed}"], vdd / 2, +1)
        falls = crossings(time, waves[f"hold_{speed}"], vdd / 2, -1)
        arm = waves[f"arm_{speed}"]
        armed = first(crossings(time, arm, vdd / 2, +1), time[0], "rise of ARM")
        change = first(crossings(time, arm, vdd / 2, -1), armed, "fall of ARM at the SPD change")

        # Take the window edges from the ramps
        low_edge = np.interp(first(crossings(time, waves[f"low_b_{speed}"], vdd / 2, -1), starts[3],
                                   "low-side trip on the falling ramp"), time, swing)
        high_edge = np.interp(first(rises, starts[4], "HOLD rise on the rising ramp"), time, swing)

        # Time the fires of the six-bit dip and the rise
        crossed = first(crossings(time, swing, low_edge, -1), starts[1], "low-side crossing")
        low_delay = (first(rises, starts[1], "HOLD rise after the six-bit dip") - crossed) / bit
        high_delay = first(rises, starts[2], "HOLD rise after the rise") - starts[2]
        back = first(crossings(time, swing, high_edge, -1), ends[2], "return from the rise")
        hold = (first(falls, back, "HOLD fall after the rise") - back) / bit

        quiet = (time >= armed + 1e-3) & (time <= starts[0])
        if np.count_nonzero(quiet) < 2:
            raise WaveError(f"{speed}: less than 1 ms between ARM rising and the first excursion")
        idd = np.trapezoid(waves[f"idd_{speed}"][quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])

        note(f"{speed}: ARM rises at {armed * 1e3:.3f} ms, window {low_edge * 1e3:.1f} to {high_edge * 1e3:.1f} mV, "
             f"HOLD rises at {', '.join(f'{value * 1e3:.3f}' for value in rises)} ms")
        figure(f"powerup_fires_{speed}", np.count_nonzero(rises < starts[0]))
        figure(f"false_fires_{speed}", np.count_nonzero((rises >= starts[0]) & (rises < starts[1])))
        figure(f"extra_fires_{speed}", np.count_nonzero((rises >= starts[1]) & (rises < change)) - 4)
        figure(f"spd_fires_{speed}", np.count_nonzero(rises >= change))
        figure(f"low_delay_{speed}_bits", low_delay)
        figure(f"high_delay_{speed}_us", high_delay * 1e6)
        figure(f"hold_{speed}_bits", hold)
        figure(f"window_low_{speed}_mv", low_edge * 1e3)
        figure(f"window_high_{speed}_mv", high_edge * 1e3)
        figure(f"idd_{speed}_na", idd * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compute a bench's figures from its waveforms.")
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=sorted(SHEET))
    parser.add_argument("--log", default="run.log", help="ngspice log of the run, checked for a failed operating point")
    commands = parser.add_subparsers(dest="command", required=True)
    data = ("--data", {"default": "v(data)"})
    hold = ("--hold", {"help": "the guard's HOLD vector, whose pulses are counted"})
    ramp = ("--ramp-end", {"type": float, "default": 100e-6})
    for name, run, positional, options in (
        ("call", run_call, ["call", "figure"], [("--file", {"required": True}), data, hold]),
        ("powerup", run_powerup, ["call"], [("--file", {"default": "powerup.txt"}), data, ramp]),
        ("toggle", run_toggle, ["call"], [("--file", {"default": "toggle.txt"}), ramp, hold]),
        ("silent", run_silent, ["speed", "figure"],
         [("--file", {"required": True}), data, ("--current", {"default": "i(vipre)"}), hold]),
        ("delay", run_delay, ["call", "figure"], [("--file", {"required": True}), data]),
        ("idd", run_idd, ["call", "figure"],
         [("--file", {"required": True}), data, ("--current", {"default": "i(vdd)"})]),
        ("noise", run_noise, ["figure"], [("--noise", {"default": "noise.txt"}), ("--ac", {"default": "gain.txt"}),
                                           ("--gain", {"default": "v(vout)"})]),
        ("offset", run_offset, ["figure"], [("--file", {"default": "trip.txt"})]),
        ("hysteresis", run_hysteresis, [], []),
        ("startup", run_startup, ["figure"],
         [("--file", {"default": "startup.txt"}), ("--current", {"default": "i(vipre)"}), ramp]),
        ("stability", run_stability, [], []),
        ("threshold", run_threshold, [], [("--file", {"default": "threshold.txt"})]),
        ("preamp", run_preamp, [], [("--file", {"default": "preamp.txt"})]),
        ("aftercall", run_aftercall, ["call"], [("--file", {"default": "aftercall.txt"})]),
        ("mismatch", run_mismatch, ["call"],
         [("--file", {"default": "mismatch.txt"}), ("--data", {"default": "data"})]),
        ("headroom", run_headroom, [], [("--file", {"default": "run.log"}), ("--expect", {"type": int, "default": 30})]),
        ("interferer", run_interferer, ["call"], [("--file", {"default": "interferer.txt"})]),
        ("guard", run_guard, [], [("--file", {"default": "guard.txt"})]),
    ):
        command = commands.add_parser(name)
        for argument in positional:
            if argument == "speed":
                command.add_argument(argument, choices=sorted(REFERENCE_NOMINAL))
            else:
                command.add_argument(argument)
        for flag, settings in options:
            command.add_argument(flag, **settings)
        command.set_defaults(run=run)

    args = parser.parse_args(argv)
    try:
        note(f"operating point reached by {operating_point(args.dir / args.log)}")
        args.run(args)
    except (WaveError, KeyError, OSError) as error:
        print(f"post: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
