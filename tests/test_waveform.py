import numpy as np
import pytest

from conftest import refused, run_ngspice
from meas.waveform import (MIN_PERIODS, RecordError, integrate, linearize, phasor,
                           read_transient, read_wrdata, require_stop, window)

DECK = """wrdata layouts: two real and one complex vector
V1 a 0 dc 0 sin(0 1 1e9)
R1 a 0 50
Vcc b 0 dc 2
R2 b 0 100
.control
set num_threads=1
tran 10p 12n
wrdata per_vector.txt v(a) i(vcc)
set wr_vecnames
set wr_singlescale
wrdata single.txt v(a) i(vcc)
ac lin 5 1e9 5e9
wrdata complex.txt v(a)
.endc
.end
"""


@pytest.fixture(scope="module")
def wr(tmp_path_factory):
    d = tmp_path_factory.mktemp("wr")
    run_ngspice(DECK, d, "layouts.sp")
    return d


def test_layouts_agree(wr):
    a = read_wrdata(wr / "per_vector.txt", 2)
    b = read_wrdata(wr / "single.txt", 2)
    assert a.layout == "scale per vector" and b.layout == "single scale"
    assert b.names == ["v(a)", "i(vcc)"]
    np.testing.assert_allclose(a.x, b.x)
    np.testing.assert_allclose(a.columns[1], b["i(vcc)"])
    assert np.all(a.columns[1] == pytest.approx(-0.02))      # 2 V into 100 ohm, ngspice's sign
    c = read_wrdata(wr / "complex.txt", 1, complex_values=True)
    assert np.iscomplexobj(c.columns[0]) and c.x[0] == pytest.approx(1e9)


def test_wrong_count_refused(wr):
    with refused(r"4 columns, but 5 real vector\(s\) take 6 or 10", wr / "per_vector.txt"):
        read_wrdata(wr / "per_vector.txt", 5)


def test_sine_amplitude_and_phase(wr):
    rec, (t0, t1) = read_transient(wr / "per_vector.txt", 2, 1e9, 12e-9, 10)
    y = phasor(rec.x, rec.columns[0], 1e9, t0, t1)
    # sin(wt) = Re(-j exp(jwt)): amplitude 1, phase -90 degrees
    assert abs(y) == pytest.approx(1.0, abs=2e-3)
    assert np.angle(y, deg=True) == pytest.approx(-90.0, abs=0.5)


def test_window_whole_periods():
    t = np.linspace(0, 12e-9, 1201)
    assert window(t, 1e9, 10) == pytest.approx((2e-9, 12e-9))
    with refused(f"at least {MIN_PERIODS}"):
        window(t, 1e9, 9)
    with refused("whole periods are needed"):
        window(t, 1e9, 13)
    with refused("truncated record"):
        window(t, 1e9, 10, tstop=13e-9)


def test_integrate_uneven():
    t = np.array([0.0, 0.1, 0.15, 0.7, 1.0])
    y = 3.0 * t + 1.0
    assert integrate(t, y, 0.0, 1.0) == pytest.approx(2.5)
    assert integrate(t, y, 0.05, 0.9) == pytest.approx(1.5 * (0.81 - 0.0025) + 0.85)


def test_linearize():
    t = np.array([0.0, 0.3, 1.0])
    tu, yu = linearize(t, 2 * t, 11)
    np.testing.assert_allclose(yu, 2 * tu)


def _write(path, text):
    path.write_text(text)
    return path


def test_refusals(tmp_path):
    good = "".join(f"{k * 1e-10:.6e} {np.sin(k):.6e}\n" for k in range(200))
    read_wrdata(_write(tmp_path / "good.txt", good), 1)
    with refused("no such record", tmp_path / "absent.txt"):
        read_wrdata(tmp_path / "absent.txt", 1)
    with refused("empty record", tmp_path / "empty.txt"):
        read_wrdata(_write(tmp_path / "empty.txt", "\n"), 1)
    lines = good.splitlines()
    cases = {
        "back.txt": (lines[:50] + [lines[51], lines[50]] + lines[52:], "not monotonic"),
        "nan.txt": (lines[:80] + ["8.0e-09 nan"] + lines[81:], "non-finite"),
        "inf.txt": (lines[:80] + ["8.0e-09 inf"] + lines[81:], "non-finite"),
        "junk.txt": (lines[:80] + ["8.0e-09 0.3x"] + lines[81:], r"^<record>:81: garbled line"),
        "short.txt": (lines[:80] + ["8.0e-09"] + lines[81:], r"^<record>:81: garbled line"),
    }
    for name, (text, pattern) in cases.items():
        path = _write(tmp_path / name, "\n".join(text))
        with refused(pattern, path):
            read_wrdata(path, 1)
    rec = read_wrdata(tmp_path / "good.txt", 1)
    with refused("truncated record"):
        require_stop(rec.x, 25e-9)


def test_refusal_is_value_error():
    assert issubclass(RecordError, ValueError)
