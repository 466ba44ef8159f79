import math
import re

import numpy as np
import pytest

from conftest import CASES, figures, refused, run_cli, run_ngspice, without_path
from meas.power import available_power, measure, measure_file, supply_power
from meas.waveform import read_wrdata, window

F0 = 28e9
VEMF = 0.796          # V peak behind 50 ohm, 2.0 dBm available
TSTOP = 1.5e-9
PIN_W = VEMF ** 2 / 400.0                  # 1.5840 mW
PDC_W = 2.5 * 2.5 / 250.0                  # 10 mA from 2.5 V, the 28 GHz part averages out


def pout_w(av):
    return (av * VEMF / 2.0) ** 2 / (2.0 * 50.0)


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    """Two ngspice records: amplifier gain AV = 4 (Pout > Pin) and AV = 0.5 (Pout < Pin)."""
    deck = (CASES / "power_known.sp").read_text()
    out = {}
    for av in (4, 0.5):
        d = tmp_path_factory.mktemp(f"av{av}")
        run_ngspice(deck.replace(".param av=4", f".param av={av}"), d, "power_known.sp")
        out[av] = d / "power_known.txt"
    return out


def test_available_power():
    assert available_power(0.796) == pytest.approx(1.584e-3, rel=1e-3)
    assert 10 * math.log10(available_power(0.796) / 1e-3) == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("av", [4, 0.5])
def test_known_power(records, av):
    res = measure_file(records[av], F0, VEMF, TSTOP, periods=20)
    assert res["pout_w"] == pytest.approx(pout_w(av), rel=0.005)
    assert res["pin_w"] == pytest.approx(PIN_W, rel=1e-6)
    assert res["pdc_w"] == pytest.approx(PDC_W, rel=0.002)
    assert res["gain_db"] == pytest.approx(10 * math.log10(pout_w(av) / PIN_W), abs=0.02)
    assert res["pae_pct"] == pytest.approx(100 * (pout_w(av) - PIN_W) / PDC_W, abs=0.05)


def test_both_orders_signs(records):
    """Pout above Pin gives positive gain and PAE; below, both negative (a swap would flip)."""
    up = measure_file(records[4], F0, VEMF, TSTOP)
    down = measure_file(records[0.5], F0, VEMF, TSTOP)
    assert up["gain_db"] == pytest.approx(12.04, abs=0.02)
    assert down["gain_db"] == pytest.approx(-6.02, abs=0.02)
    assert up["pae_pct"] == pytest.approx(95.04, abs=0.1)
    assert down["pae_pct"] == pytest.approx(-4.75, abs=0.05)


def test_supply_sign_from_ngspice(records):
    rec = read_wrdata(records[4], 4)
    v_cc, i_cc = rec.columns[2], rec.columns[3]
    assert np.mean(v_cc) == pytest.approx(2.5)
    assert np.all(i_cc < 0)       # ngspice: negative while the supply delivers power
    assert np.all(rec.columns[1] * rec.columns[0] >= -1e-12)   # load current in phase


def test_cli(records):
    cli = run_cli("meas.power", records[4], "--f0", F0, "--vemf", VEMF, "--tstop", TSTOP,
                  "--periods", 20)
    assert cli.returncode == 0, cli.stderr
    out = figures(cli.stdout)
    assert set(out) >= {"pout_dbm", "pae_pct", "gain_db", "pdc_mw", "pin_dbm"}
    assert out["pout_dbm"] == pytest.approx(10 * math.log10(pout_w(4) / 1e-3), abs=0.02)
    assert out["pin_dbm"] == pytest.approx(2.0, abs=0.01)
    assert out["pdc_mw"] == pytest.approx(25.0, abs=0.05)


def _rewrite(src, dst, fn):
    lines = src.read_text().splitlines()
    dst.write_text("\n".join(fn(lines)) + "\n")
    return dst


def test_supply_sinking_refused(records, tmp_path):
    """The supply's current with its sign turned: the supply would sink 25 mW."""
    def flip(lines):
        out = []
        for ln in lines:
            c = ln.split()
            c[7] = f"{-float(c[7]):.8e}"
            out.append(" ".join(c))
        return out
    bad = _rewrite(records[4], tmp_path / "sink.txt", flip)
    with refused("sinks power", bad):
        measure_file(bad, F0, VEMF, TSTOP)
    cli = run_cli("meas.power", bad, "--f0", F0, "--vemf", VEMF, "--tstop", TSTOP)
    assert cli.returncode == 2 and "sinks power" in without_path(cli.stderr, bad)


def test_load_current_sign_refused(records, tmp_path):
    def flip(lines):
        out = []
        for ln in lines:
            c = ln.split()
            c[3] = f"{-float(c[3]):.8e}"
            out.append(" ".join(c))
        return out
    bad = _rewrite(records[4], tmp_path / "iload.txt", flip)
    with refused("into the load", bad):
        measure_file(bad, F0, VEMF, TSTOP)


def test_truncated_refused(records, tmp_path):
    bad = _rewrite(records[4], tmp_path / "record.txt", lambda l: l[: len(l) * 2 // 3])
    with refused("truncated record", bad):
        measure_file(bad, F0, VEMF, TSTOP)
    cli = run_cli("meas.power", bad, "--f0", F0, "--vemf", VEMF, "--tstop", TSTOP)
    assert cli.returncode == 2 and "pout_dbm" not in cli.stdout
    assert "truncated record" in without_path(cli.stderr, bad)


def test_cut_mid_line_refused(records, tmp_path):
    """A record cut while being written: its last line is short."""
    text = records[4].read_text()
    bad = tmp_path / "midline.txt"
    bad.write_text(text[: len(text) - 40])
    with refused(r"^<record>:\d+: garbled line", bad):
        measure_file(bad, F0, VEMF, TSTOP)


def test_garbled_refused(records, tmp_path):
    def garble(lines):
        lines[len(lines) // 2] = "1.2e-10 0.3 @@@ 7 1.2e-10 2.5"
        return lines
    bad = _rewrite(records[4], tmp_path / "record.txt", garble)
    with refused(r"^<record>:\d+: garbled line \(not numbers\)", bad):
        measure_file(bad, F0, VEMF, TSTOP)
    cli = run_cli("meas.power", bad, "--f0", F0, "--vemf", VEMF, "--tstop", TSTOP)
    assert cli.returncode == 2 and "pout_dbm" not in cli.stdout
    assert re.search(r"<record>:\d+: garbled line", without_path(cli.stderr, bad))


def test_too_few_periods_refused(records):
    with refused("at least 10", records[4]):
        measure_file(records[4], F0, VEMF, TSTOP, periods=8)
    with refused("whole periods are needed", records[4]):
        measure_file(records[4], F0, VEMF, TSTOP, periods=50)   # 1.79 ns of a 1.5 ns record


def test_missing_refused(tmp_path):
    cli = run_cli("meas.power", tmp_path / "absent.txt", "--f0", F0, "--vemf", VEMF,
                  "--tstop", TSTOP)
    assert cli.returncode == 2 and "no such record" in without_path(cli.stderr, tmp_path / "absent.txt")


def test_uneven_grid():
    """Steps bunched at the current peaks: a plain sample mean of v*i reads high, the integral
    over real time does not. v = 1 V peak, i = 10 mA peak in phase: 5 mW."""
    tper = 1 / F0
    coarse = np.linspace(0, 20 * tper, 1001)     # steps of tper/50
    fine = np.concatenate([np.linspace(k * tper - 0.05 * tper, k * tper + 0.05 * tper, 41)
                           for k in range(21)])   # dense where cos peaks
    t = np.unique(np.clip(np.concatenate([coarse, fine]), 0, 20 * tper))
    v = np.cos(2 * np.pi * F0 * t)
    i = 0.01 * v
    vcc = np.full_like(t, 2.5)
    icc = np.full_like(t, -0.004)
    res = measure(t, v, i, vcc, icc, F0, VEMF, 0.0, 20 * tper)
    assert res["pout_w"] == pytest.approx(5e-3, rel=3e-3)
    assert np.mean(v * i) > 1.3 * 5e-3                 # what a plain sum would read
    assert res["pdc_w"] == pytest.approx(0.01, rel=1e-9)
    t0, t1 = window(t, F0, 20)
    assert (t0, t1) == pytest.approx((0.0, 20 * tper))


def test_pdc_on_uneven_grid_is_a_time_mean():
    """Steps bunch where the supply current peaks, so a plain mean of samples reads high."""
    f0, vcc, i_dc, i_pk = 28e9, 2.5, 10e-3, 8e-3
    u = np.linspace(0.0, 20 / f0, 20 * 400 + 1)
    t = u - 0.9 / (2 * np.pi * f0) * np.sin(2 * np.pi * f0 * u)
    i_source = -(i_dc + i_pk * np.cos(2 * np.pi * f0 * t))
    v = np.full_like(t, vcc)
    pdc = supply_power(t, v, i_source, t[0], t[-1])
    assert pdc == pytest.approx(vcc * i_dc, rel=2e-3)
    assert np.mean(v * -i_source) > 1.2 * vcc * i_dc
