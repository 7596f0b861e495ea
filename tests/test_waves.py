"""Waveform reading and crossings."""

import numpy as np
import pytest

from conftest import write_table
from ishel.waves import WaveError, crossings, read, read_complex, sample


def test_read_columns(tmp_path):
    path = write_table(tmp_path / "w.txt", ["time", "v(a)", "v(b)"], [[0, 1, 2], [0.0, 0.5, 1.0], [3.0, 2.0, 1.0]])
    waves = read(path)
    assert list(waves["V(A)"]) == [0.0, 0.5, 1.0]
    assert list(waves["v(b)"]) == [3.0, 2.0, 1.0]
    with pytest.raises(WaveError):
        waves["v(c)"]


def test_missing_file(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "none.txt")


@pytest.mark.parametrize("body", [
    "time v(a)\n0 1\n1 x\n2 3\n",
    "time v(a)\n0 1\n1\n2 3\n",
    "time v(a)\n0 1\n1 nan\n2 3\n",
    "time v(a)\n0 1\n",
    "",
])
def test_garbled_file(tmp_path, body):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(WaveError):
        read(path)


def test_read_complex_pairs(tmp_path):
    path = write_table(tmp_path / "a.txt", ["frequency", "v(out)"], [[1.0, 10.0, 100.0], [1 + 2j, 3 - 4j, 0.5j]])
    waves = read_complex(path)
    assert waves["v(out)"][1] == 3 - 4j
    assert waves.scale[2] == 100.0


def test_crossings_sense():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(time, value, 0.5, +1), [0.5, 2.5])
    assert np.allclose(crossings(time, value, 0.5, -1), [1.5, 3.5])
    assert np.allclose(crossings(time, value, 0.5), [0.5, 1.5, 2.5, 3.5])


def test_sample_outside_record():
    with pytest.raises(WaveError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])
