from __future__ import annotations

import argparse
import math
import sys

import numpy as np

from .waveform import RecordError, phasor, mean, read_transient

FIGURES = ("pout_dbm", "pae_pct", "gain_db", "pdc_mw", "pin_dbm")


def available_power(vemf, r_source=50.0):
    """Available power of a source of peak EMF vemf behind r_source: Vemf^2 / (8 R)."""
    if not (vemf > 0 and r_source > 0):
        raise RecordError(f"the source's EMF ({vemf}) and resistance ({r_source}) must be positive")
    return vemf * vemf / (8.0 * r_source)


def dbm(p_w):
    """Power in dBm; refuses a power that is not positive."""
    if not p_w > 0:
        raise RecordError(f"power {p_w} W is not positive; no dBm")
    return 10.0 * math.log10(p_w / 1e-3)


def fundamental_power(t, v, i, f0, t0, t1):
    """Fundamental power 0.5 Re(V1 conj(I1)) with i positive into the load."""
    v1 = phasor(t, v, f0, t0, t1)
    i1 = phasor(t, i, f0, t0, t1)
    return 0.5 * float(np.real(v1 * np.conj(i1)))


def supply_power(t, v, i_source, t0, t1):
    """Mean power that a supply delivers: mean of v * (-i_source), ngspice's sign of i(V)."""
    return float(mean(t, np.asarray(v) * -np.asarray(i_source), t0, t1))


def measure(t, v_load, i_load, v_cc, i_cc_source, f0, vemf, t0, t1, r_source=50.0):
    """Pout, Pin, Pdc, PAE and gain over [t0, t1], a whole number of periods of f0.

    The dict holds pout_w, pout_dbm, pin_w, pin_dbm, pdc_w, pdc_mw, pae_pct, gain_db, t0_s, t1_s.
    """
    pout = fundamental_power(t, v_load, i_load, f0, t0, t1)
    if not pout > 0:
        raise RecordError(
            f"the load takes no fundamental power ({pout:.4g} W): its current must be positive "
            f"into the load")
    pdc = supply_power(t, v_cc, i_cc_source, t0, t1)
    if not pdc > 0:
        raise RecordError(
            f"the supply sinks power overall ({-pdc:.4g} W into it): ngspice's i(vcc) must be "
            f"negative while the supply delivers power; check the source and its orientation")
    pin = available_power(vemf, r_source)
    return {
        "pout_w": pout,
        "pout_dbm": dbm(pout),
        "pin_w": pin,
        "pin_dbm": dbm(pin),
        "pdc_w": pdc,
        "pdc_mw": pdc * 1e3,
        "pae_pct": 100.0 * (pout - pin) / pdc,
        "gain_db": 10.0 * math.log10(pout / pin),
        "t0_s": t0,
        "t1_s": t1,
    }


def measure_file(path, f0, vemf, tstop, periods=20, r_source=50.0):
    """measure() on a wrdata record of v(rfout), the load's current, v(vcc) and i(vcc source)."""
    rec, (t0, t1) = read_transient(path, 4, f0, tstop, periods)
    v_load, i_load, v_cc, i_cc = rec.columns
    try:
        return measure(rec.x, v_load, i_load, v_cc, i_cc, f0, vemf, t0, t1, r_source)
    except RecordError as exc:
        raise RecordError(f"{rec.path}: {exc}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m meas.power",
        description="Pout, PAE, gain and Pdc from an ngspice wrdata record of v(rfout), the "
                    "load's current (positive into the load), v(vcc) and i(vcc source).")
    ap.add_argument("file")
    ap.add_argument("--f0", type=float, required=True, help="fundamental, Hz")
    ap.add_argument("--vemf", type=float, required=True, help="source EMF, V peak (behind 50 ohm)")
    ap.add_argument("--tstop", type=float, required=True, help="the run's stop time, s")
    ap.add_argument("--periods", type=int, default=20, help="whole periods measured before tstop")
    ap.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm")
    args = ap.parse_args(argv)
    try:
        res = measure_file(args.file, args.f0, args.vemf, args.tstop, args.periods, args.rs)
    except RecordError as exc:
        print(f"meas.power: refused: {exc}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {res[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
