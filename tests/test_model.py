"""Behavioural model runs and bench plumbing, on the compiled model."""

from dataclasses import replace

import numpy as np
import pytest

from ishel import fit, measure, model, stimulus
from ishel.manchester import Call, judge
from ishel.waves import WaveError

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
NOMINAL = model.Parameters(gain=-31.6, f_low=0.03, f_high=40e3, swing_high=0.5, swing_low=0.5, rest=0.5,
                           tau_th=0.6e-3, trip_rise=11e-3, trip_fall=-1.5e-3, tau_rise=1e-6, tau_fall=1.3e-6,
                           v_pair=72e-3, tau_cmp=6e-6, vdd=1.8)


@pytest.fixture
def bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return model.Bench(tmp_path / "run", header, netlist, 1.8)


def call_errors(bench, parameters, name):
    schedule = stimulus.calls()["function_10k"]
    waves = model.run_model(bench, name, parameters, schedule, schedule.stop, 0.1e-6)
    errors, _, _ = judge(schedule, waves.scale, waves["v(data)"], 1.8)
    return errors


def test_card_carries_every_parameter_and_the_loop():
    card = NOMINAL.card()
    assert card.startswith(".model chain ishel_model ")
    assert "tau_rise=1e-06" in card and "tau_fall=1.3e-06" in card
    assert "trip_fall=-0.0015" in card


def test_record_call_is_fixed():
    first, second = model.record_call("1k"), model.record_call("1k")
    assert len(first.judged) == 1000
    assert first.chips == second.chips


def test_header_turns_mismatch_on_at_a_seed(bench, tmp_path):
    text = bench.transistor_header(seed=7)
    assert ".param MC_MM_SWITCH=1" in text
    assert "seed=7" in text and "seed=1 " not in text
    assert "MC_MM_SWITCH=0" in bench.transistor_header()
    bare = tmp_path / "bare.spice"
    bare.write_text("* no switch\n")
    with pytest.raises(WaveError):
        model.Bench(tmp_path / "other", bare, bench.netlist, 1.8).transistor_header(seed=3)


def test_missing_header_fails(tmp_path):
    with pytest.raises(WaveError):
        model.Bench(tmp_path / "run", tmp_path / "none.spice", tmp_path / "none.spice", 1.8)


def test_garbled_deck_fails(bench):
    with pytest.raises(WaveError):
        bench.run("garbled", "* garbled\nr1 a\n.control\ntran 1u 1m\nwrdata out.txt v(a)\n.endc\n.end\n", ["out.txt"])


def test_model_receives_a_call(bench):
    assert call_errors(bench, NOMINAL, "clean") == 0


def test_model_misses_with_the_gain_inverted_or_a_trip_point_out_of_reach(bench):
    assert call_errors(bench, replace(NOMINAL, gain=31.6), "inverted") > 8
    assert call_errors(bench, replace(NOMINAL, trip_rise=45e-3), "out_of_reach") > 8


def test_model_noise_meets_its_target(bench):
    target = 1.2e-3
    step = model.NOISE_STEP["10k"]
    sigma = fit.held_noise_sigma(target, NOMINAL.gain, NOMINAL.f_low, NOMINAL.f_high, step)
    waves = model.run_model(bench, "noise", NOMINAL, None, 40e-3, step, sigma, seed=5)
    assert np.std(waves["v(vout)"]) == pytest.approx(target, rel=0.15)


def test_model_delay_follows_the_comparator_law(bench):
    # Hold VTH at rest and make the preamplifier linear, so INP - INN is a first-order edge of 31.6 times the envelope.
    tau_edge = 5e-6
    parameters = replace(NOMINAL, f_low=1e-3, f_high=1 / (2 * np.pi * tau_edge), swing_high=10, swing_low=10,
                         tau_th=10, trip_fall=3e-3)
    delays = {}
    for overdrive in (20e-3, 2e-3):
        level = parameters.trip_rise + overdrive
        envelope = level / abs(parameters.gain)
        schedule = Call(bit_time=200e-6, amplitude=envelope, chips=[0, 1, 1, 1, 0, 0, 0], edge=1e-9)
        name = f"law_{overdrive * 1e3:g}mv"
        waves = model.run_model(bench, name, parameters, schedule, schedule.stop, 0.02e-6)
        for instant, start, stop, sense in ((100e-6, 0.0, level, +1), (400e-6, level, 0.0, -1)):
            found = measure.crossings_after(waves.scale, waves["v(data)"], 0.9, sense, instant, 300e-6)
            trip = parameters.trip_rise if sense > 0 else parameters.trip_fall
            tau_int = parameters.tau_rise if sense > 0 else parameters.tau_fall
            law = fit.comparator_delay(start, stop, trip, tau_edge, tau_int, parameters.v_pair, parameters.tau_cmp)
            print(f"model: {overdrive * 1e3:g} mV past the upper trip, {'rise' if sense > 0 else 'fall'} "
                  f"{(found - instant) * 1e6:.2f} us, law {law * 1e6:.2f} us")
            assert found - instant == pytest.approx(law, rel=0.03)
            delays[overdrive, sense] = found - instant
    assert delays[2e-3, +1] > 2 * delays[20e-3, +1]


def test_buffer_needs_pdk_root(bench, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(WaveError, match="PDK_ROOT"):
        bench.buffer()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit"))
    with pytest.raises(WaveError, match="missing"):
        bench.buffer()


def test_bench_needs_the_corner_temperature(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(WaveError, match="SIGNOFF_TEMP"):
        model.Bench.from_environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    assert model.Bench.from_environment().temperature == 70
