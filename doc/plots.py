"""Datasheet plots from signoff sim runs at tt, or from the spec folder of a signoff run named as the argument."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ishel import stimulus  # noqa: E402
from ishel.waves import read, read_complex  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc")


def run_file(bench, name, corner="tt"):
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS / f"ishel.sim.{bench}" / "spec"
    path = spec / bench / corner / name
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run signoff sim signoff/ishel.toml {bench} --corner {corner} first")
    return path


def detection():
    waves = read(run_file("threshold", "threshold.txt"))
    time = waves.scale * 1e3
    schedule = stimulus.calls()["detect_1k"]
    start = schedule.chip_start(2 * schedule.judged.start) * 1e3 - 4
    keep = (time >= start) & (time <= start + 16)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6))
    top.plot(time[keep], waves["vout_2"][keep] * 1e3, label="VOUT")
    top.plot(time[keep], waves["vth_2"][keep] * 1e3, label="VTH")
    top.set_ylabel("mV")
    top.legend(loc="lower right", fontsize=8)
    bottom.plot(time[keep], waves["data_2"][keep], color="black")
    bottom.set_ylabel("DATA (V)")
    bottom.set_xlabel("time (ms)")
    figure.suptitle("2 mV call at 1 kb/s, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "detection_1k.png", dpi=90)
    print(f"plots: wrote {OUT / 'detection_1k.png'}")


def response():
    waves = read_complex(run_file("preamp", "preamp.txt"))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for speed in ("1k", "10k"):
        axis.semilogx(waves.scale, 20 * np.log10(np.abs(waves[f"gain_{speed}"])), label=speed.replace("k", " kb/s"))
    axis.set_xlim(1e-3, 1e6)
    axis.set_ylim(0, 35)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("preamplifier with its loads, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "preamp_response.png", dpi=90)
    print(f"plots: wrote {OUT / 'preamp_response.png'}")


def hysteresis():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for speed in ("1k", "10k"):
        waves = read(run_file("hysteresis", f"trip_{speed}.txt"))
        axis.plot((waves["inp"] - waves["inn"]) * 1e3, waves["data"], label=speed.replace("k", " kb/s"))
    axis.set_xlabel("INP - INN (mV)")
    axis.set_ylabel("DATA (V)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("comparator trip points, slow triangle, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "comparator_hysteresis.png", dpi=90)
    print(f"plots: wrote {OUT / 'comparator_hysteresis.png'}")


def model_call():
    transistors = read(run_file("model_delay", "chain.txt"))
    model = read(run_file("model_delay", "model_delay_10k.txt"))
    schedule = stimulus.calls()["delay_10k"]
    start = schedule.chip_start(2 * schedule.judged.start - 8) * 1e3
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 3.6))
    for waves, vout, vth, data, label, style in (
        (transistors, "v(xdut.vout)", "v(xdut.vth)", "v(data)", "transistors", "-"),
        (model, "v(vout)", "v(vth)", "v(data)", "model", "--"),
    ):
        time = waves.scale * 1e3
        keep = time >= start
        rest = np.median(waves[vth][keep])
        top.plot(time[keep], (waves[vout][keep] - rest) * 1e3, style, label=f"VOUT, {label}")
        bottom.plot(time[keep], waves[data][keep], style, label=label)
    top.set_ylabel("VOUT about VTH (mV)")
    top.legend(loc="lower left", fontsize=7)
    bottom.set_ylabel("DATA (V)")
    bottom.set_xlabel("time (ms)")
    bottom.legend(loc="upper left", fontsize=7)
    figure.suptitle("model against transistors, end of preamble and a one-bit step, 10 kb/s, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "model_call.png", dpi=90)
    print(f"plots: wrote {OUT / 'model_call.png'}")


def interferer():
    waves = read(run_file("interferer_10k", "interferer.txt"))
    schedule = stimulus.calls()["interferer_10k"]
    time = waves.scale * 1e3
    windows = ((schedule.onset, "arrival"), (schedule.end, "end"))
    figure, axes = plt.subplots(3, 2, sharex="col", sharey="row", figsize=(7, 4.6))
    for column, (instant, label) in enumerate(windows):
        start = instant * 1e3 - 0.2
        keep = (time >= start) & (time <= start + 1.6)
        top, middle, bottom = axes[:, column]
        top.plot(time[keep], waves["vout"][keep], label="VOUT")
        top.plot(time[keep], waves["vth"][keep], label="VTH")
        middle.plot(time[keep], waves["hold"][keep], color="tab:red")
        bottom.plot(time[keep], waves["data"][keep], color="black")
        top.set_title(f"{label} of the 20 mV step", fontsize=9)
        bottom.set_xlabel("time (ms)")
    axes[0, 0].set_ylabel("V")
    axes[0, 0].legend(loc="upper right", fontsize=7)
    axes[1, 0].set_ylabel("HOLD (V)")
    axes[2, 0].set_ylabel("DATA (V)")
    figure.suptitle("interferer at 10 kb/s, tt", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUT / "interferer_10k.png", dpi=90)
    print(f"plots: wrote {OUT / 'interferer_10k.png'}")


if __name__ == "__main__":
    detection()
    response()
    hysteresis()
    model_call()
    interferer()
