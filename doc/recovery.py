"""Recovery record from the runs of make recovery."""

import argparse
import re
import sys
from pathlib import Path

from records import netlists, stamp, table

RUNS = Path("build/recovery")
STAMP = RUNS / "commit"
OUT = Path("doc/recovery.md")
COMMAND = "signoff sim benches/recovery.toml {bench} --corner tt --samples 0 -j 1"
SPEEDS = {"recovery_1k": "1 kb/s", "recovery_10k": "10 kb/s"}
SOURCES = ["ip", "benches", "ishel", "signoff", "layout", "Makefile"]

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CALL = re.compile(r"^post: call at (\S+) s: (\d+) bit errors, chain delay (\S+) us, VOUT (\S+) V$")
FALLBACK = "Transient op started"


class Failed(RuntimeError):
    pass


def read_run(bench):
    """Figures, per-call results, netlist sources and run time of one bench, or Failed with the reason."""
    log = RUNS / f"{bench}.log"
    if not log.is_file():
        raise Failed(f"{log} is missing")
    if not re.search(rf"^{re.escape(bench)} tt: ", log.read_text(), re.MULTILINE):
        raise Failed(f"{log} has no summary line")
    folder = RUNS / bench / "spec" / bench / "tt"
    for name in ("run.log", "post.log", "cells.spice"):
        if not (folder / name).is_file():
            raise Failed(f"{folder / name} is missing")
    if FALLBACK in (folder / "run.log").read_text():
        raise Failed("the operating point failed and ngspice started the run from a transient operating point")

    # Read the post's figures and its note on each call
    figures, calls, errors = {}, [], []
    for line in (folder / "post.log").read_text().splitlines():
        if line.startswith("post: error: "):
            errors.append(line[len("post: error: "):])
            continue
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
            continue
        if line.startswith("post: call at "):
            found = CALL.match(line)
            if found is None:
                raise Failed(f"unparsed call note: {line}")
            calls.append((float(found.group(1)), int(found.group(2)), float(found.group(4))))
    if not calls:
        raise Failed(errors[0] if errors else "the post judged no call")

    seconds = RUNS / f"{bench}.seconds"
    if not seconds.is_file():
        raise Failed(f"{seconds} is missing")
    return figures, calls, netlists(folder / "cells.spice"), int(seconds.read_text())




def result_text(figures):
    """The recovery figure of one run in seconds, as a time, a bound or the reason that there is none."""
    if "recovery_s" in figures:
        if figures.get("missed_calls") == 0:
            return f"at most {figures['recovery_s']:.3g} (the first call was received)"
        return f"{figures['recovery_s']:.3g}"
    if "recovery_above_s" in figures:
        return f"more than {figures['recovery_above_s']:.3g} (no call received, a lower bound)"
    return "no figure"






def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the recovery record from the runs of make recovery.")
    parser.add_argument("--stamp", action="store_true", help="note the commit before the runs start")
    parser.add_argument("--benches", nargs="+")
    args = parser.parse_args(argv)
    if args.stamp:
        return stamp(STAMP, SOURCES, "recovery")
    if not args.benches:
        sys.exit("recovery: give --stamp or --benches")
    unknown = [bench for bench in args.benches if bench not in SPEEDS]
    if unknown:
        sys.exit(f"recovery: no speed is known for {', '.join(unknown)}")
    if not STAMP.is_file():
        sys.exit(f"recovery: {STAMP} is missing, so the commit of the runs is not known")
    commit = STAMP.read_text().strip()

    # Read each run
    runs, failures = {}, []
    for bench in args.benches:
        try:
            runs[bench] = read_run(bench)
            print(f"recovery: read {bench}")
        except Failed as error:
            runs[bench] = error
            failures.append(f"{bench}: {error}")
            print(f"recovery: {bench} failed: {error}")
    done = {bench: run for bench, run in runs.items() if not isinstance(run, Failed)}
    for bench, (figures, _, _, _) in done.items():
        if "recovery_s" not in figures:
            failures.append(f"{bench}: recovery time {result_text(figures)} s")

    # Collect the figures of each speed
    def cell(bench, make):
        run = runs[bench]
        return "failed" if isinstance(run, Failed) else make(*run)

    def figure(name, digits=".3g"):
        return lambda figures, calls, sources, seconds: (f"{figures[name]:{digits}}" if name in figures
                                                         else "none")

    def first_vout(figures, calls, sources, seconds):
        received = [vout for start, errors, vout in calls if errors == 0]
        return f"{received[0]:.3f}" if received else "none"

    rows = [
        ("recovery time, step to the first call received (s)", lambda f, c, s, t: result_text(f)),
        ("last call missed before it (s)", figure("last_missed_s")),
        ("calls missed before it", figure("missed_calls", "g")),
        ("calls missed after it", figure("later_misses", "g")),
        ("DATA high after the step (s)", figure("data_high_s", ".4g")),
        ("VOUT at the first chip of the first call received (V)", first_vout),
        ("run time (min)", lambda f, c, s, t: f"{t / 60:.0f}"),
    ]
    summary = [[label, *(cell(bench, make) for bench in args.benches)] for label, make in rows]

    # List every call
    starts = sorted({start for _, calls, _, _ in done.values() for start, _, _ in calls})
    per_call = []
    for start in starts:
        line = [f"{start:g}"]
        for bench in args.benches:
            run = runs[bench]
            match = [] if isinstance(run, Failed) else [entry for entry in run[1] if entry[0] == start]
            line += [str(match[0][1]), f"{match[0][2]:.3f}"] if match else ["", ""]
        per_call.append(line)

    # Say where each block's netlist came from
    sources = {}
    for _, _, found, _ in done.values():
        sources.update(found)
    blocks = sorted(name for name in sources if name.startswith("ishel_"))
    drawn = [f"{name} ({sources[name]}, capacitance only)" for name in blocks if sources[name] != "schematic"]
    plain = [name for name in blocks if sources[name] == "schematic"]
    if drawn:
        origin = (f"The drawn blocks are simulated from their layouts: {', '.join(drawn)}. The schematics of "
                  f"{', '.join(plain)} are simulated with their junction areas and estimated wire loads, so the "
                  "figures come from the transistor chain with the extracted core.")
    elif blocks:
        origin = f"Every block ({', '.join(blocks)}) is simulated from its schematic, not from the extracted core."
    else:
        origin = "No run left a netlist, so the source of the blocks is not known."

    speeds = [SPEEDS[bench] for bench in args.benches]
    command = COMMAND.format(bench="BENCH")
    text = f"""# ISHEL recovery after a blocker

<!-- Generated by doc/recovery.py from the runs of make recovery; do not edit. -->

The preamplifier's feedback pseudo-resistor puts its high-pass corner far below 1 Hz. A large step of the envelope, such as an interferer that appears and stays, drives VOUT to its lower rail, and the OTA can take it back only as the charge that the step left on its input node leaks away through femtoampere currents. Until then the receiver cannot slice a call. The specification sets no limit on this time, so no row judges it, and this page records it.

## Bench

The envelope steps from 0 to 20 mV, 20 bit times into the record, and stays at 20 mV. A 2 mV call (the 24-bit preamble and a 16-bit payload) rides on that level with its first chip 1, 2 and so on up to 30 s after the step. The recovery time is the time from the step to the first chip of the first call that is received with no bit error. The last call missed before it bounds the time from below, so the resolution is the 1 s between calls.

The chain is quiet between calls, so the simulator steps up to 1 ms there. Inside each call the step is held to that of the call benches (2 us at 1 kb/s, 0.2 us at 10 kb/s) by breakpoints, and the post fails if any call was simulated with a longer step. The calls take most of the run time.

## Results

Every figure comes from one run of each bench at tt (1.8 V, 27 C) at commit {commit}. {origin} The record was made by `make recovery`, which runs the command below for each bench, one at a time, and then writes this file.

```
{command}
```

""" + table(["figure", *speeds], summary) + """

The time that DATA stays high runs from the step, which takes DATA high, to the next fall of DATA, whether a call or the threshold brings it down. Every call of each run is listed below with its bit errors and the level of VOUT at its first chip.

""" + table(["call after the step (s)", *[f"{speed} {label}" for speed in speeds
                                            for label in ("bit errors", "VOUT (V)")]], per_call) + """

## Limitations

Only tt was run. The preamplifier's lower corner ranges from 0.007 Hz at ss to 2.74 Hz at ff (the datasheet's Preamplifier section), so expect a much longer recovery at ss and a much shorter one at ff.

The recovery rests on femtoampere currents on the preamplifier's input node, and ngspice's gmin, which the sign-off configuration sets to 1e-15 S across each junction, carries a large share of them. With gmin lowered until the result stopped moving, VOUT took about 10 s longer to recover from the same step in silence (the design notes, on the recovery time and gmin). Read the figures as the recovery at the sign-off settings, which underestimates that of the transistors alone.
"""
    if failures:
        text += "\n## Failures\n\n" + "\n".join(f"- {failure}" for failure in failures) + "\n"

    OUT.write_text(text)
    print(f"recovery: wrote {OUT} ({len(done)} of {len(args.benches)} runs read, {len(failures)} failures)")

    # Fail on any failed run or missing figure, so that the make target does too once the record is written
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
