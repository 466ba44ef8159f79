import math
import os
import sys

import numpy as np

from runlog import deck_value, run_dir
from meas.timing import crossing, envelope, period_mean, settle_time
from meas.waveform import RecordError, mean, read_wrdata

# Settled: the supply current within 10 % of its step from its final value (the off current is a
# few microamperes, so 10 % of the final value itself would be below the record's resolution), and
# the output's fundamental within 1 dB of its final value.
CURRENT_BAND = 0.1
ENVELOPE_DB = 1.0
FINAL_S = 5e-9           # each final value is the mean over the last 5 ns before the next edge
SETTLE_AFTER_S = 50e-9   # the ramp's holds are read from 50 ns after the ramp ends


def record(run, name, names):
    rec = read_wrdata(os.path.join(run, name), len(names))
    found = [n.lower() for n in rec.names]
    if found != names:
        raise RecordError(f"{rec.path}: vectors {found!r}; expected {names!r}")
    return rec


def ramp(run, vdd):
    rec = record(run, "pd_ramp.txt", ["v(pdd)", "v(pd)", "i(vvcc)", "i(vpd)"])
    t = rec.x
    _, pd, icc, ipd = rec.columns
    pd = np.asarray(pd)
    isup = -np.asarray(icc)
    t1, t2, t3, t4 = (deck_value(run, f"ramp_t{k}_s") for k in (1, 2, 3, 4))
    i_on = mean(t, isup, t2 + SETTLE_AFTER_S, t3)
    i_off = mean(t, isup, 10e-9, t1)
    half = 0.5 * i_on
    t_up = crossing(t, isup, half, t1, +1)
    t_down = crossing(t, isup, half, t3, -1)
    v_fall = float(np.interp(t_up, t, pd))
    v_rise = float(np.interp(t_down, t, pd))

    # RELAXATION NEAR THE THRESHOLD
    # The current should rise steadily as pd falls and fall as it rises. The largest step back
    # from its running extreme shows a bias that cycles on and off while pd crosses its threshold.
    down = (t >= t1) & (t <= t2)
    up = (t >= t3) & (t <= t4)
    back_down = np.maximum.accumulate(isup[down]) - isup[down]
    back_up = isup[up] - np.minimum.accumulate(isup[up])
    cycling = np.concatenate((pd[down][back_down > 0.1 * i_on], pd[up][back_up > 0.1 * i_on]))

    # pd's input current, from the driver into the pin
    iin_high = -mean(t, ipd, 10e-9, t1)
    iin_low = -mean(t, ipd, t2 + SETTLE_AFTER_S, t3)
    return {
        "ramp_icc_on_ma": 1e3 * i_on,
        "ramp_icc_off_ua": 1e6 * i_off,
        "vth_pd_falling_v": v_fall,
        "vth_pd_rising_v": v_rise,
        "vth_pd_v": 0.5 * (v_fall + v_rise),
        "vth_pd_hyst_mv": 1e3 * (v_rise - v_fall),
        "vth_pd_frac": 0.5 * (v_fall + v_rise) / vdd,
        "ramp_back_falling_ma": 1e3 * float(np.max(back_down)),
        "ramp_back_rising_ma": 1e3 * float(np.max(back_up)),
        "ramp_back_from_v": float(np.min(cycling)) if cycling.size else 0.0,
        "ramp_back_to_v": float(np.max(cycling)) if cycling.size else 0.0,
        "pd_iin_high_pa": 1e12 * iin_high,
        "pd_iin_low_pa": 1e12 * iin_low,
    }


def edges(t, pd, vdd, t_on_from, t_off_from):
    on = crossing(t, pd, 0.5 * vdd, t_on_from, -1)
    off = crossing(t, pd, 0.5 * vdd, t_off_from, +1)
    return on, off


def current_times(tc, isup, on, off, t_off_edge, tstop):
    final_on = float(np.mean(isup[(tc >= t_off_edge - FINAL_S) & (tc < t_off_edge)]))
    final_off = float(np.mean(isup[tc >= tstop - FINAL_S]))
    band = CURRENT_BAND * abs(final_on - final_off)
    t_on = settle_time(tc, isup, on, final_on, band, end=t_off_edge)
    t_off = settle_time(tc, isup, off, final_off, band)
    return t_on, t_off, final_on, final_off


def idle(run, vdd):
    rec = record(run, "pd_idle.txt", ["v(pdd)", "v(pd)", "i(vvcc)", "i(vpd)"])
    t = rec.x
    pd, isup = rec.columns[1], -np.asarray(rec.columns[2])
    t1, t3, tstop = (deck_value(run, f"idle_{n}_s") for n in ("t1", "t3", "tstop"))
    on, off = edges(t, pd, vdd, t1, t3)
    t_on, t_off, final_on, final_off = current_times(t, isup, on, off, t3, tstop)
    return {
        "t_on_icc_idle_ns": 1e9 * t_on,
        "t_off_icc_idle_ns": 1e9 * t_off,
        "icc_on_idle_ma": 1e3 * final_on,
        "icc_off_idle_ua": 1e6 * final_off,
    }


def drive(run, vdd, f0):
    rec = record(run, "pd_drive.txt", ["v(pdd)", "v(pd)", "i(vvcc)", "v(rfout)", "v(emf)"])
    t = rec.x
    pd, isup, out = rec.columns[1], -np.asarray(rec.columns[2]), rec.columns[3]
    t1, t3, tstop = (deck_value(run, f"drive_{n}_s") for n in ("t1", "t3", "tstop"))
    on, off = edges(t, pd, vdd, t1, t3)

    # period means of the supply current, envelope of the output
    start = 1.0 / f0
    tc, icc = period_mean(t, isup, f0, start, tstop)
    t_on, t_off, final_on, final_off = current_times(tc, icc, on, off, t3, tstop)
    tc, env = envelope(t, out, f0, start, tstop)
    env_db = 20 * np.log10(np.maximum(env, 1e-12))
    on_db = float(np.mean(env_db[(tc >= t3 - FINAL_S) & (tc < t3)]))
    off_db = float(np.mean(env_db[tc >= tstop - FINAL_S]))
    t_on_rf = settle_time(tc, env_db, on, on_db, ENVELOPE_DB, end=t3)
    t_off_rf = settle_time(tc, env_db, off, off_db, ENVELOPE_DB)

    def dbm(db):
        return db - 20 * math.log10(math.sqrt(2 * 50 * 1e-3))

    return {
        "t_on_icc_ns": 1e9 * t_on,
        "t_off_icc_ns": 1e9 * t_off,
        "icc_on_drive_ma": 1e3 * final_on,
        "icc_off_drive_ua": 1e6 * final_off,
        "t_on_rf_ns": 1e9 * t_on_rf,
        "t_off_rf_ns": 1e9 * t_off_rf,
        "pout_on_dbm": dbm(on_db),
        "pout_off_dbm": dbm(off_db),
    }


def main():
    try:
        run = run_dir("pd_timing_post")
        vdd = deck_value(run, "vdd_v")
        f0 = deck_value(run, "f0_hz")
        figures = {**ramp(run, vdd), **idle(run, vdd), **drive(run, vdd, f0)}
    except (OSError, RecordError) as exc:
        print(f"pd_timing_post: refused: {exc}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
