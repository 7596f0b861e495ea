"""Behavioural model runs and bench plumbing, on the compiled model."""

from dataclasses import replace

import numpy as np
import pytest

from ishel import fit, model, stimulus
from ishel.manchester import judge
from ishel.waves import WaveError

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n"
NOMINAL = model.Parameters(gain=-31.6, f_low=0.03, f_high=40e3, swing_high=0.5, swing_low=0.5, rest=0.5,
                           tau_th=0.6e-3, trip_rise=11e-3, trip_fall=-1.5e-3, tau_cmp=7e-6, vdd=1.8)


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
    assert "tau_loop=7e-08" in card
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
