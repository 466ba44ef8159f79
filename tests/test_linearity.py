import math

import numpy as np
import pytest

from conftest import figures, refused, run_cli
from meas.linearity import (compression_point, intercept, products, rated_output, read_sweep,
                            read_twotone)
from meas.waveform import RecordError

SAMPLES = 256
GAIN = math.sqrt(10.0)                      # 10 dB
SWEEP_DBM = -30.0 + 0.25 * np.arange(181)   # the testbench's grid, 2 dBm is point 128
TONE_DBM = -40.0 + np.arange(46.0)


def amplitude(power_dbm):
    """V peak on 50 ohm of an available power."""
    return np.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (np.asarray(power_dbm) / 10.0))


def write_sweep(path, pav, pout, phase=None):
    phase = np.zeros_like(pav) if phase is None else phase
    lines = ["pav_dbm pout_dbm phase_deg"]
    lines += [f"{a:.17g} {b:.17g} {c:.17g}" for a, b, c in zip(pav, pout, phase)]
    path.write_text("\n".join(lines + ["end"]) + "\n")
    return path


def twotone_samples(law, tone_dbm=TONE_DBM, count=SAMPLES):
    """Output samples of law(x) for x = a (exp(-j theta) + exp(j theta)), theta = pi n / N."""
    theta = math.pi * np.arange(count) / count
    return np.array([law(a * (np.exp(-1j * theta) + np.exp(1j * theta)))
                     for a in amplitude(tone_dbm)])


def write_twotone(path, samples, tone_dbm=TONE_DBM):
    lines = [f"twotone df_hz 10000000 samples {samples.shape[1]}"]
    for p, row in zip(tone_dbm, samples):
        lines.append(f"ptone_dbm {p:.17g}")
        lines += [f"{y.real:.17g} {y.imag:.17g}" for y in row]
    path.write_text("\n".join(lines + ["end"]) + "\n")
    return path


# Cubic law y = A1 x + A3 x |x|^2, with x = a (e1 + e2) for the two tones e1 and e2:
#   |x|^2    = a^2 (2 + e1 conj(e2) + conj(e1) e2)
#   x |x|^2  = a^3 (3 e1 + 3 e2 + e1^2 conj(e2) + e2^2 conj(e1))
# so each tone comes out as a (A1 + 3 A3 a^2) and each IM3 product as A3 a^3. The two lines
# meet where |A1| a = |A3| a^3, at a^2 = |A1 / A3| = 100 V^2, where the output amplitude is
# |A1| * 10 V = 31.62 V: OIP3 = 31.62^2 / (2 * 50) = 10 W = 40.00 dBm. A3 is in quadrature
# with A1, so the tones grow by only 0.0004 dB up to +5 dBm a tone and every level reads 40.00.
A1 = GAIN
A3 = -1j * GAIN / 100.0
OIP3_CUBIC_DBM = 40.0


def cubic(x):
    return A1 * x + A3 * x * np.abs(x) ** 2


@pytest.fixture()
def cubic_record(tmp_path):
    return write_twotone(tmp_path / "twotone.txt", twotone_samples(cubic))


def test_cubic_products(cubic_record):
    """Tone and IM3 powers by hand: -40 dBm a tone in gives -30 dBm out and IM3 at
    20 log10(|A3| a^3) on both sides, a = 3.162 mV."""
    ptone, samples = read_twotone(cubic_record)
    amp = products(samples)
    a = amplitude(-40.0)
    assert amp["tone_lower"][0] == pytest.approx(GAIN * a, rel=1e-6)
    assert amp["tone_upper"][0] == pytest.approx(GAIN * a, rel=1e-6)
    assert amp["im3_lower"][0] == pytest.approx(abs(A3) * a ** 3, rel=1e-6)
    assert amp["im3_upper"][0] == pytest.approx(abs(A3) * a ** 3, rel=1e-6)
    assert 10 * math.log10(amp["tone_lower"][0] ** 2 / 100 / 1e-3) == pytest.approx(-30.0, abs=1e-6)


def test_cubic_oip3(cubic_record):
    res = intercept(*read_twotone(cubic_record))
    assert res["oip3_dbm"] == pytest.approx(OIP3_CUBIC_DBM, abs=0.1)
    assert res["oip3_dbm"] == pytest.approx(OIP3_CUBIC_DBM, abs=0.005)
    assert res["ptone_low_dbm"] == -40.0
    assert res["slope"] == pytest.approx(3.0, abs=0.01)


def test_larger_im3_side(tmp_path):
    """2f2 - f1 doubled (+6.02 dB): OIP3 falls by half of that, to 36.99 dBm."""
    theta = math.pi * np.arange(SAMPLES) / SAMPLES
    extra = np.outer(np.abs(A3) * amplitude(TONE_DBM) ** 3, np.exp(3j * theta)) * (A3 / abs(A3))
    path = write_twotone(tmp_path / "twotone.txt", twotone_samples(cubic) + extra)
    amp = products(read_twotone(path)[1])
    assert amp["im3_upper"] == pytest.approx(2 * amp["im3_lower"], rel=1e-6)
    res = intercept(*read_twotone(path))
    assert res["oip3_dbm"] == pytest.approx(OIP3_CUBIC_DBM - 10 * math.log10(2), abs=0.01)


def test_either_order_of_levels(tmp_path):
    samples = twotone_samples(cubic)
    path = write_twotone(tmp_path / "falling.txt", samples[::-1], TONE_DBM[::-1])
    ptone, back = read_twotone(path)
    assert np.array_equal(ptone, TONE_DBM)
    assert np.array_equal(back, samples)


def test_region_ends_where_im3_bends(tmp_path):
    """A fifth-order term in phase with the cubic one makes IM3 a^3 |A3| (1 + r), with
    r = 5 |A5| a^2 / |A3| = 0.142 at -20 dBm a tone (a^2 = 1e-3 V^2). From -21 to -20 dBm
    IM3 rises 3 + 20 log10(1.142 / 1.113) = 3.23 dB/dB, from -20 to -19 dBm 3.28 dB/dB, so
    the region ends at -20 dBm."""
    a5 = -0.9j

    def law(x):
        return cubic(x) + a5 * x * np.abs(x) ** 4

    res = intercept(*read_twotone(write_twotone(tmp_path / "t.txt", twotone_samples(law))))
    assert res["ptone_low_dbm"] == -40.0
    assert res["ptone_high_dbm"] == -20.0
    assert res["slope_max"] == pytest.approx(3.23, abs=0.01)
    # Each level reads 40 - 10 log10(1 + r); the lowest three read the cubic's own intercept.
    assert res["oip3_dbm"] == pytest.approx(OIP3_CUBIC_DBM, abs=0.01)


def test_no_cubic_term_refused(tmp_path):
    """IM3 of a fifth-order law rises 5 dB/dB: no figure, a refusal."""
    path = write_twotone(tmp_path / "t.txt",
                         twotone_samples(lambda x: A1 * x - 0.1 * x * np.abs(x) ** 4))
    with pytest.raises(RecordError, match="no small-signal region"):
        intercept(*read_twotone(path))


def test_linear_refused(tmp_path):
    path = write_twotone(tmp_path / "t.txt", twotone_samples(lambda x: A1 * x))
    with pytest.raises(RecordError, match="numeric floor"):
        intercept(*read_twotone(path))


# Rapp with P = 1: |y| = G A / sqrt(1 + (G A / VSAT)^2). The gain is 1 dB down where
# 1 + r^2 = 10^0.1 (r = G A / VSAT), and there |y| = VSAT r 10^(-1/20)
# = VSAT sqrt(1 - 10^-0.1) = 0.4535 VSAT. With VSAT = 2 V: |y|^2 / 100 = 8.227 mW, 9.152 dBm.
VSAT_P1 = 2.0
OP1DB_P1_DBM = 10 * math.log10(VSAT_P1 ** 2 * (1 - 10 ** -0.1) / 100 / 1e-3)


def rapp_p1_dbm(pav):
    ga = GAIN * amplitude(pav)
    y = ga / np.sqrt(1 + (ga / VSAT_P1) ** 2)
    return 10 * np.log10(y ** 2 / 100 / 1e-3)


def test_closed_form_value():
    assert OP1DB_P1_DBM == pytest.approx(9.152, abs=0.001)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_p1db_rapp_p1(tmp_path, order):
    pav = SWEEP_DBM if order == "rising" else SWEEP_DBM[::-1]
    path = write_sweep(tmp_path / "sweep.txt", pav, rapp_p1_dbm(pav))
    pav_read, pout, _ = read_sweep(path)
    assert np.all(np.diff(pav_read) > 0)
    res = compression_point(pav_read, pout)
    assert res["op1db_dbm"] == pytest.approx(OP1DB_P1_DBM, abs=0.01)
    assert res["g0_db"] == pytest.approx(10.0, abs=0.002)
    assert rated_output(pav_read, pout, 2.0) == pytest.approx(float(rapp_p1_dbm(2.0)), abs=1e-9)


def test_never_compresses_refused(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM, SWEEP_DBM + 10.0)
    with pytest.raises(RecordError, match="never compresses by 1 dB"):
        compression_point(*read_sweep(path)[:2])


def test_sloping_small_signal_gain_refused(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM, SWEEP_DBM + 10.0 - 0.1 * (SWEEP_DBM + 30))
    with pytest.raises(RecordError, match="no flat small-signal gain"):
        compression_point(*read_sweep(path)[:2])


def test_rated_point_missing(tmp_path):
    pav = SWEEP_DBM + 0.1
    path = write_sweep(tmp_path / "sweep.txt", pav, rapp_p1_dbm(pav))
    with pytest.raises(RecordError, match="no point at the rated drive 2 dBm"):
        rated_output(*read_sweep(path)[:2], 2.0)


def test_shortest_sweep(tmp_path):
    """Seven points are the least: the five that give the small-signal gain and two beyond."""
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM[:7], SWEEP_DBM[:7] + 10.0)
    assert len(read_sweep(path)[0]) == 7
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM[:6], SWEEP_DBM[:6] + 10.0)
    with refused(r"^<record>: 6 points; at least 7 are needed$", path):
        read_sweep(path)


def test_duplicated_point_refused(tmp_path):
    pav = SWEEP_DBM.copy()
    pav[40] = pav[39]
    path = write_sweep(tmp_path / "sweep.txt", pav, rapp_p1_dbm(pav))
    with pytest.raises(RecordError, match="duplicated point at pav_dbm = -20.25"):
        read_sweep(path)


def test_non_finite_refused(tmp_path):
    pout = rapp_p1_dbm(SWEEP_DBM)
    pout[7] = -np.inf
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM, pout)
    with pytest.raises(RecordError, match=r"sweep.txt:9: non-finite value"):
        read_sweep(path)


def test_truncated_sweep_refused(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM, rapp_p1_dbm(SWEEP_DBM))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(RecordError, match="truncated record: no 'end' line"):
        read_sweep(path)


def test_garbled_sweep_refused(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM, rapp_p1_dbm(SWEEP_DBM))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(" ", " 9.2.7 ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=r"sweep.txt:11: garbled line \(not numbers\)"):
        read_sweep(path)


def test_truncated_twotone_refused(cubic_record):
    text = cubic_record.read_text()
    cubic_record.write_text(text[: int(len(text) * 0.4)])
    with pytest.raises(RecordError, match="truncated record"):
        read_twotone(cubic_record)


def test_short_level_refused(cubic_record):
    lines = cubic_record.read_text().splitlines()
    del lines[2 + 2 * (SAMPLES + 1)]
    cubic_record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="truncated level ptone_dbm = -38: 255 of 256 samples"):
        read_twotone(cubic_record)


def test_short_last_level_refused(cubic_record):
    """The last level cut short inside its samples, with its 'end' line still in place."""
    lines = cubic_record.read_text().splitlines()
    lineno = len(lines) - SAMPLES - 1
    assert lines[lineno - 1] == "ptone_dbm 5"
    cubic_record.write_text("\n".join(lines[:-SAMPLES // 2 - 1] + ["end"]) + "\n")
    with refused(f"^<record>:{lineno}: truncated level ptone_dbm = 5: 128 of 256 samples$",
                 cubic_record):
        read_twotone(cubic_record)


def test_garbled_twotone_refused(cubic_record):
    lines = cubic_record.read_text().splitlines()
    lines[100] = "0.0199 j0.001"
    cubic_record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match=r"twotone.txt:101: garbled line \(not numbers\)"):
        read_twotone(cubic_record)


def test_missing_record_refused(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_twotone(tmp_path / "none.txt")


def test_cli(tmp_path):
    sweep = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM, rapp_p1_dbm(SWEEP_DBM))
    twotone = write_twotone(tmp_path / "twotone.txt", twotone_samples(cubic))
    cli = run_cli("meas.linearity", "--sweep", sweep, "--twotone", twotone, "--rated", 2)
    assert cli.returncode == 0, cli.stderr
    out = figures(cli.stdout)
    assert set(out) == {"op1db_dbm", "oip3_dbm", "pout_rated_dbm"}
    assert out["op1db_dbm"] == pytest.approx(OP1DB_P1_DBM, abs=0.01)
    assert out["oip3_dbm"] == pytest.approx(OIP3_CUBIC_DBM, abs=0.01)
    assert out["pout_rated_dbm"] == pytest.approx(float(rapp_p1_dbm(2.0)), abs=1e-4)
    assert "IM3 region: -40 to 5 dBm a tone in (46 levels)" in cli.stdout


def test_cli_refusal(tmp_path):
    sweep = write_sweep(tmp_path / "sweep.txt", SWEEP_DBM, rapp_p1_dbm(SWEEP_DBM))
    twotone = write_twotone(tmp_path / "twotone.txt", twotone_samples(lambda x: A1 * x))
    cli = run_cli("meas.linearity", "--sweep", sweep, "--twotone", twotone)
    assert cli.returncode == 2
    assert cli.stdout == ""
    assert "refused" in cli.stderr and "numeric floor" in cli.stderr
