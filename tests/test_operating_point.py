"""Operating-point check of the bench posts on ngspice logs."""

import shutil

import pytest

from conftest import CASES
from ishel import post
from ishel.waves import WaveError
from test_post import figures, run

OFFSET_ARGS = ("offset", "offset.offset_mv", "--file", "trip.txt")


def test_direct_log():
    assert post.operating_point(CASES / "ngspice_direct.log") == "direct"


def test_gmin_stepping_log():
    assert post.operating_point(CASES / "ngspice_gmin.log") == "dynamic gmin stepping"


def test_fallback_log_fails():
    with pytest.raises(WaveError, match="fell back to a transient one"):
        post.operating_point(CASES / "ngspice_fallback.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveError, match="no run log"):
        post.operating_point(tmp_path / "run.log")


def test_post_prints_nothing_after_a_fallback(tmp_path, capsys):
    # A waveform that would give a figure, in a folder whose log shows the fallback
    shutil.copy(CASES / "ngspice_fallback.log", tmp_path / "run.log")
    (tmp_path / "trip.txt").write_text("time inp inn data\n0 0 0 0\n1e-3 0 0 1.8\n")
    code, out = run(capsys, "--dir", str(tmp_path), *OFFSET_ARGS)
    assert code == 1
    assert figures(out.out) == {}
    assert "transient one" in out.err


def test_post_names_another_log(tmp_path, capsys):
    shutil.copy(CASES / "ngspice_fallback.log", tmp_path / "other.log")
    shutil.copy(CASES / "ngspice_direct.log", tmp_path / "run.log")
    code, out = run(capsys, "--dir", str(tmp_path), "--log", "other.log", *OFFSET_ARGS)
    assert code == 1 and "other.log" in out.err
