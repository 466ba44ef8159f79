import numpy as np
import pytest

from meas.touchstone import bandwidth, read_s2p, write_s2p
from meas.waveform import RecordError


def test_s2p_round_trip_keeps_order(tmp_path):
    f = np.array([1e9, 2e9, 3e9])
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.1, 0.2, 0.3]
    s[:, 1, 0] = [3j, 2j, 1j]
    s[:, 0, 1] = [0.01, 0.02, 0.03]
    s[:, 1, 1] = [-0.5, -0.4, -0.3 + 0.1j]
    path = tmp_path / "x.s2p"
    write_s2p(path, f, s, comments=["a comment"])
    text = path.read_text().splitlines()
    assert text[0] == "! a comment"
    assert text[1] == "# GHz S RI R 50"
    assert float(text[2].split()[3]) == pytest.approx(0.0)
    assert float(text[2].split()[4]) == pytest.approx(3.0)
    f2, s2 = read_s2p(path)
    assert np.allclose(f2, f)
    assert np.allclose(s2, s)


def test_write_refuses_falling_frequencies(tmp_path):
    with pytest.raises(RecordError):
        write_s2p(tmp_path / "x.s2p", [2e9, 1e9], np.zeros((2, 2, 2)))


def test_bandwidth_of_a_peak():
    f = np.linspace(20e9, 36e9, 17)
    g = 10 - np.abs(f - 28e9) / 1e9
    low, high = bandwidth(f, g, 28e9, 3)
    assert low == pytest.approx(25e9)
    assert high == pytest.approx(31e9)


def test_bandwidth_open_edge():
    f = np.linspace(20e9, 36e9, 17)
    g = np.where(f < 28e9, 10.0, 10 - (f - 28e9) / 1e9)
    low, high = bandwidth(f, g, 28e9, 1)
    assert low is None
    assert high == pytest.approx(29e9)
