import math

import numpy as np
import pytest

from conftest import ROOT, refused, require_ngspice
from meas import loadpull as lp

F0 = 28e9


@pytest.mark.parametrize("r,x", [(70.0, 35.0), (90.0, -40.0), (50.0, 0.0), (120.0, 95.0)])
def test_tuner_gives_its_impedance_back(r, x):
    el = lp.tuner_elements(r, x, F0)
    z = lp.branch_impedance(el, F0)
    assert abs(z - complex(r, x)) < 1e-6 * abs(complex(r, x))
    assert el["kind"] == ("L" if x + 1 / (2 * math.pi * F0 * lp.C_BLOCK) >= 0 else "C")


def test_tuner_values_by_hand():
    # X = +35 ohm: L = (35 + 1/(w * 100 pF)) / w = 199.2 pH; X = -40 ohm: C = 142.3 fF
    w = 2 * math.pi * F0
    el = lp.tuner_elements(70, 35, F0)
    assert el["value"] == pytest.approx((35 + 1 / (w * 100e-12)) / w, rel=1e-9)
    assert el["value"] == pytest.approx(199.26e-12, rel=1e-3)
    el = lp.tuner_elements(70, -40, F0)
    assert el["kind"] == "C"
    assert el["value"] == pytest.approx(142.3e-15, rel=2e-3)


def test_tuner_refuses_bad_load():
    for r, x in [(0, 10), (-5, 0), (math.nan, 0), (50, math.inf)]:
        with pytest.raises(lp.LoadPullError):
            lp.tuner_elements(r, x, F0)


def test_tank_open_at_f0_short_at_harmonics():
    assert abs(lp.tank_impedance(F0 * (1 + 1e-9))) > 1e4
    for h in (2, 3, 4):
        assert abs(lp.tank_impedance(h * F0)) < 1.5


def test_coil_and_collector_impedance():
    zc = lp.coil_q15_impedance(0.5e-9, F0)
    q = zc.imag / zc.real
    assert q == pytest.approx(15, rel=0.02)          # the coil model's Q at 28 GHz
    assert lp.coil_q15_impedance(0.5e-9, 0).real == pytest.approx(0.5)  # metal's DC resistance
    z = lp.coll_impedance(80, 40, 0.5e-9)
    assert z == pytest.approx(complex(80, 40) * zc / (complex(80, 40) + zc))
    assert lp.tuner_for(z, 0.5e-9) == pytest.approx(complex(80, 40))


def test_no_tuner_for_a_load_the_choke_alone_exceeds():
    zc = lp.coil_q15_impedance(276e-12, F0)
    with pytest.raises(lp.LoadPullError):
        lp.tuner_for(1.2 * zc, 276e-12)


def _write_record(path, t, cols, names=lp.RECORD_VECTORS):
    with open(path, "w") as fh:
        fh.write(" ".join(["time"] + names) + "\n")
        for k in range(len(t)):
            fh.write(" ".join(f"{v:.12e}" for v in [t[k]] + [c[k] for c in cols]) + "\n")


def _uneven_time(tstop, periods, points=64):
    rng = np.random.default_rng(3)
    period = 1 / F0
    t0 = tstop - (periods + 1) * period
    steps = period / points * rng.uniform(0.3, 1.7, size=int(points * (periods + 2) * 1.2))
    t = t0 + np.concatenate(([0], np.cumsum(steps)))
    t = t[t < tstop]
    return np.append(t, tstop)


def _known_record(tmp_path, vpk=0.9, r=80.0, idc=12e-3, vcc=2.5):
    tstop, periods = 25.714e-9, 20
    t = _uneven_time(tstop, periods)
    w = 2 * math.pi * F0
    v = vpk * np.cos(w * t + 0.3) + 0.05 * np.cos(2 * w * t)   # a harmonic that must not count
    i = v / r
    cols = [2.5 + 1.2 * np.cos(w * t), v, i, np.full_like(t, vcc), np.full_like(t, -idc)]
    path = tmp_path / "record.txt"
    _write_record(path, t, cols)
    return path, tstop, periods


def test_measure_known_power(tmp_path):
    vpk, r, idc, vcc = 0.9, 80.0, 12e-3, 2.5
    path, tstop, periods = _known_record(tmp_path, vpk, r, idc, vcc)
    vemf = math.sqrt(8 * 50 * 1.585e-3)                       # 2 dBm available
    res = lp.measure_record(str(path), F0, tstop, periods, vemf)
    pout = vpk ** 2 / (2 * r)
    pin = vemf ** 2 / 400
    assert 10 ** (res["pout_dbm"] / 10) * 1e-3 == pytest.approx(pout, rel=2e-3)
    assert res["pdc_mw"] == pytest.approx(vcc * idc * 1e3, rel=1e-6)
    assert res["idc_ma"] == pytest.approx(12.0, rel=1e-6)
    assert res["pae_pct"] == pytest.approx(100 * (pout - pin) / (vcc * idc), rel=5e-3)


def _swing_record(tmp_path, points=64):
    """v(coll) = 2.5 + 1.2 cos(wt) + 0.3 cos(2 wt) over the window, 4.0 to 1.6 V; a larger swing
    (1.6 V fundamental, 4.4 to 1.2 V) in the settling period before it."""
    tstop, periods = 25.714e-9, 20
    t = _uneven_time(tstop, periods, points)
    w = 2 * math.pi * F0
    settling = t < tstop - periods / F0
    v_coll = 2.5 + np.where(settling, 1.6, 1.2) * np.cos(w * t) + 0.3 * np.cos(2 * w * t)
    v = 0.9 * np.cos(w * t + 0.3)
    cols = [v_coll, v, v / 80.0, np.full_like(t, 2.5), np.full_like(t, -12e-3)]
    path = tmp_path / "record.txt"
    _write_record(path, t, cols)
    return path, tstop, periods


def test_collector_swing(tmp_path):
    path, tstop, periods = _swing_record(tmp_path)
    res = lp.measure_record(str(path), F0, tstop, periods, 0.796)
    assert res["vcoll_max"] == pytest.approx(4.0, abs=0.01)
    assert res["vcoll_min"] == pytest.approx(1.6, abs=0.01)


def test_coarse_grid_refused(tmp_path):
    """15 points a period where the measurement needs 20."""
    path, tstop, periods = _swing_record(tmp_path, points=15)
    with refused(r"^<record>: 29[0-9] points in 20 periods: too coarse$", path):
        lp.measure_record(str(path), F0, tstop, periods, 0.796)


def test_supply_sign_checked(tmp_path):
    # positive i(vcc): the supply sinks power
    tstop, periods = 25.714e-9, 20
    t = _uneven_time(tstop, periods)
    v = 0.9 * np.cos(2 * math.pi * F0 * t)
    cols = [v + 2.5, v, v / 80, np.full_like(t, 2.5), np.full_like(t, +12e-3)]
    path = tmp_path / "record.txt"
    _write_record(path, t, cols)
    with refused("sinks power", path):
        lp.measure_record(str(path), F0, tstop, periods, 0.796)


def test_garbled_truncated_missing_records_fail(tmp_path):
    path, tstop, periods = _known_record(tmp_path)
    lines = path.read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:200] + ["1.0e-9 0.5 abc 0.1 2.5 -0.01"] + lines[201:]))
    with refused(r"^<record>:201: garbled line \(not numbers\)", garbled):
        lp.measure_record(str(garbled), F0, tstop, periods, 0.796)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) // 2]))
    with refused("truncated record", cut):
        lp.measure_record(str(cut), F0, tstop, periods, 0.796)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:1] + lines[-300:]))           # under 10 periods
    with refused("whole periods are needed", short):
        lp.measure_record(str(short), F0, tstop, periods, 0.796)
    with refused("no such record", tmp_path / "none.txt"):
        lp.measure_record(str(tmp_path / "none.txt"), F0, tstop, periods, 0.796)


def test_wrong_vectors_fail(tmp_path):
    tstop, periods = 25.714e-9, 20
    t = _uneven_time(tstop, periods)
    cols = [np.ones_like(t)] * 5
    path = tmp_path / "record.txt"
    _write_record(path, t, cols, names=["v(a)", "v(b)", "i(c)", "v(d)", "i(e)"])
    with refused("expected", path):
        lp.measure_record(str(path), F0, tstop, periods, 0.796)


def test_optimum_in_both_orders():
    pts = [
        {"r": 60, "x": 0, "pout_dbm": 11.0, "pae_pct": 30.0},
        {"r": 80, "x": 40, "pout_dbm": 12.2, "pae_pct": 35.0},
        {"r": 100, "x": 20, "pout_dbm": 11.9, "pae_pct": 38.0},   # within 0.5 dB, best PAE
        {"r": 120, "x": 0, "pout_dbm": 11.5, "pae_pct": 40.0},    # best PAE, 0.7 dB down
    ]
    for order in (pts, pts[::-1]):
        opt = lp.choose_optimum(order)
        assert (opt["r"], opt["x"]) == (100, 20)
    with pytest.raises(lp.LoadPullError):
        lp.choose_optimum([])


def test_deck_holds_tuner_drive_and_power_bench_step(tmp_path):
    cfg = {"f0": F0, "pav_dbm": 2.0, "le": 40e-12, "choke": 276e-12, "corner": "tt",
           "settle": 15e-9, "periods": 20, "pdk_root": str(tmp_path), "includes": [],
           "core": "", "inmatch": ""}
    deck, win = lp.make_deck(80.0, 40.0, cfg)
    assert win["vemf"] == pytest.approx(0.796, abs=1e-3)          # 2 dBm available, 50 ohm
    assert win["t1"] - win["t0"] == pytest.approx(20 / F0)
    assert win["t1"] == pytest.approx(15e-9 + 21 / F0)
    assert "Rl rl 0 80.000000" in deck and "Lx lx lr" in deck
    assert "Xch coll vcc coil_q15 l=2.7600e-10" in deck
    assert "option reltol=1e-4 trtol=1" in deck
    tran = [ln.split() for ln in deck.splitlines() if ln.startswith("tran ")]
    assert len(tran) == 1
    tstep, tstop, tstart, tmax = map(float, tran[0][1:])
    assert tmax <= 1 / F0 / 100 * (1 + 1e-4)
    assert (tstart, tstop) == (pytest.approx(15e-9), pytest.approx(win["t1"]))
    assert f".lib {tmp_path}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ" in deck


@pytest.mark.parametrize("root", [None, "nokit"])
def test_kit_only_through_pdk_root(tmp_path, monkeypatch, capsys, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    rc = lp.main(["--core", str(ROOT / "cells/pa_core.sp"), "--inmatch", str(ROOT / "cells/pa_inmatch.sp"),
                  "--top", str(ROOT / "cells/pa28.sp"), "--r", "50:50:1", "--x", "0:0:1",
                  "--out", str(tmp_path / "out"), "--table", str(tmp_path / "t.md"),
                  "--plot", str(tmp_path / "p.png")])
    assert rc == 2
    assert "PDK_ROOT" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_ngspice_failure_exits_nonzero(tmp_path, capsys):
    require_ngspice()
    core = tmp_path / "core.sp"
    core.write_text("* broken core\n.subckt pa_core rfb emit coll vcc gnd pd idet idet_ref\n"
                    "Xq coll rfb emit gnd no_such_device\n.ends\n")
    inm = tmp_path / "inm.sp"
    inm.write_text(".subckt pa_inmatch in out gnd\nRa in out 1\n.ends\n")
    rc = lp.main(["--core", str(core), "--inmatch", str(inm), "--r", "50:50:1",
                  "--x", "0:0:1", "--out", str(tmp_path / "out"), "--settle", "1e-10",
                  "--top", str(ROOT / "cells/pa28.sp"), "--outmatch", str(ROOT / "cells/pa_outmatch.sp"),
                  "--cells", str(ROOT / "cells/coil_q15.sp"),
                  "--table", str(tmp_path / "t.md"), "--plot", str(tmp_path / "p.png")])
    assert rc != 0
    assert "ngspice failed" in capsys.readouterr().err
    assert not (tmp_path / "t.md").exists()


def test_missing_core_exits_nonzero(tmp_path):
    rc = lp.main(["--core", str(tmp_path / "none.sp"), "--out", str(tmp_path / "o")])
    assert rc != 0


def test_missing_cell_exits_nonzero(tmp_path, capsys):
    rc = lp.main(["--core", str(ROOT / "cells/pa_core.sp"), "--inmatch", str(ROOT / "cells/pa_inmatch.sp"),
                  "--outmatch", str(ROOT / "cells/pa_outmatch.sp"), "--top", str(ROOT / "cells/pa28.sp"),
                  "--cells", str(ROOT / "cells/coil_q15.sp"), str(tmp_path / "none.sp"),
                  "--out", str(tmp_path / "o")])
    assert rc == 2
    assert "none.sp not found" in capsys.readouterr().err
    assert not (tmp_path / "o").exists()


def test_emitter_coil_read_from_top_cell(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".param l_emit=30p\n.subckt top a b\n.ends top\n")
    assert lp.emitter_coil(str(top)) == pytest.approx(30e-12)
    top.write_text(".param l_emit=0.045n\n")
    assert lp.emitter_coil(str(top)) == pytest.approx(45e-12)


def test_emitter_coil_missing_or_garbled_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text(".subckt top a b\n.ends top\n")
    with refused("no '.param l_emit=' line", top):
        lp.emitter_coil(str(top))
    top.write_text(".param l_emit=thirty\n")
    with refused("no '.param l_emit=' line", top):
        lp.emitter_coil(str(top))


OUTMATCH = """.subckt pa_outmatch coll out vcc gnd
Xch coll vcc coil_q15 l=276p                  $ +j49 ohm at 28 GHz
Xcd vcc gnd cap_cmim w=44.7u l=44.7u
Xlt t gnd coil_q15 l=611p
.ends pa_outmatch
"""


def test_choke_read_from_output_match(tmp_path):
    match = tmp_path / "pa_outmatch.sp"
    match.write_text(OUTMATCH)
    assert lp.supply_choke(str(match)) == pytest.approx(276e-12)
    match.write_text(OUTMATCH.replace("l=276p", "l=0.3n"))
    assert lp.supply_choke(str(match)) == pytest.approx(0.3e-9)
    assert lp.supply_choke(str(ROOT / "cells/pa_outmatch.sp")) > 0


@pytest.mark.parametrize("text", [
    OUTMATCH.replace("Xch coll vcc coil_q15 l=276p", "Xch coll vcc coil_q15"),
    OUTMATCH.replace("Xch", "Xfeed"),
    OUTMATCH.replace("l=276p", "l=big"),
    OUTMATCH.replace("l=276p", "l=276q"),
    OUTMATCH.replace(".subckt pa_outmatch", ".subckt other_match"),
    OUTMATCH.replace("Xcd", "Xch coll vcc coil_q15 l=300p\nXcd"),
    "* no subcircuit\n",
])
def test_output_match_without_its_choke_refused(tmp_path, text):
    match = tmp_path / "pa_outmatch.sp"
    match.write_text(text)
    with refused(r"pa_outmatch", match):
        lp.supply_choke(str(match))


def test_choke_outside_the_output_match_ignored(tmp_path):
    match = tmp_path / "pa_outmatch.sp"
    match.write_text("Xch coll vcc coil_q15 l=500p\n" + OUTMATCH.replace("Xch", "* Xch"))
    with refused("found 0", match):
        lp.supply_choke(str(match))


def test_loadpull_refuses_output_match_without_choke(tmp_path, capsys):
    match = tmp_path / "pa_outmatch.sp"
    match.write_text(OUTMATCH.replace("Xch", "Xfeed"))
    rc = lp.main(["--core", str(ROOT / "cells/pa_core.sp"), "--inmatch", str(ROOT / "cells/pa_inmatch.sp"),
                  "--outmatch", str(match), "--top", str(ROOT / "cells/pa28.sp"),
                  "--cells", str(ROOT / "cells/coil_q15.sp"), "--out", str(tmp_path / "o")])
    assert rc == 2
    assert "Xch coll vcc coil_q15" in capsys.readouterr().err
    assert not (tmp_path / "o").exists()


def test_core_netlist_kind_and_collector_capacitance(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text("* pa_core, extracted by Magic\n.subckt pa_core rfb emit coll vcc gnd\n"
                    "Cw0 coll gnd 2.1e-14\nCw1 vb coll 15f\nCw2 vb gnd 1e-14\n.ends pa_core\n")
    extracted, cap = lp.core_netlist(str(core))
    assert extracted
    assert cap == pytest.approx(36e-15)
    extracted, cap = lp.core_netlist(str(ROOT / "cells/pa_core.sp"))
    assert not extracted and cap == 0
    core.write_text("* pa_core, extracted by Magic\nCw0 coll gnd {cpar}\n")
    with refused("no value", core):
        lp.core_netlist(str(core))
