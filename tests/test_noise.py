"""Noise bench on the schematic preamplifier."""

import os

import pytest

from ishel import model, noise


@pytest.fixture
def bench(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's buffer cannot be read")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.option seed=1\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ishel_bias VDD VSS\n.ends\n")
    return model.Bench(tmp_path / "run", header, netlist, 1.8)


def test_deck_takes_the_schematic_and_drops_the_deck_includes(bench):
    text = noise.deck(bench)
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert any(line.endswith("ip/ishel_preamp.spice") for line in includes)
    assert not any("../" in line for line in includes)
    assert text.splitlines()[0].endswith("schematic preamplifier")
    assert "noise v(xdut.vout) vdet" in text


def test_a_netlist_with_the_drawn_preamplifier_is_refused(bench, capsys, monkeypatch):
    bench.netlist.write_text(".subckt ishel_preamp_loop A\n.ends\n")
    monkeypatch.setattr(model.Bench, "from_environment", classmethod(lambda cls: bench))
    assert noise.main() == 1
    assert "already holds ishel_preamp_loop" in capsys.readouterr().err
