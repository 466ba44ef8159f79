import math
import os
import sys

import numpy as np

from runlog import deck_value, run_dir
from meas.timing import period_mean, ten_ninety
from meas.waveform import RecordError, phasor, read_wrdata

# As in the sparam bench: an operating point outside this window carries no bias, and its
# impedance would mean nothing.
IQ_WINDOW_MA = (2.5, 10.0)
LEVEL_S = 5e-9       # each level of det - det_ref is the mean over the last 5 ns before an edge
OUTPUT_PERIODS = 10
NAMES = ["v(det)", "v(det_ref)", "v(rfout)", "v(emf)"]


def main():
    try:
        run = run_dir("det_timing_post")
        iq = deck_value(run, "iq_op_ma")
        lo, hi = IQ_WINDOW_MA
        if not lo <= iq <= hi:
            raise RecordError(f"operating point carries {iq:.4g} mA, outside {lo} to {hi} mA")
        f0 = deck_value(run, "f0_hz")
        t_on = deck_value(run, "step_on_s")
        t_off = deck_value(run, "step_off_s")
        tstop = deck_value(run, "tstop_s")
        rec = read_wrdata(os.path.join(run, "det_step.txt"), len(NAMES))
        if [n.lower() for n in rec.names] != NAMES:
            raise RecordError(f"{rec.path}: vectors {rec.names!r}; expected {NAMES!r}")
        t = rec.x
        det, ref, out = rec.columns[0], rec.columns[1], rec.columns[2]

        # DET - DET_REF, PERIOD MEANS
        tc, dd = period_mean(t, np.asarray(det) - np.asarray(ref), f0, 1.0 / f0, tstop)

        def level(t1):
            sel = (tc >= t1 - LEVEL_S) & (tc < t1)
            return float(np.mean(dd[sel]))

        idle, on, off = level(t_on), level(t_off), level(tstop)
        drift = on - level(t_off - LEVEL_S)
        r10, r90 = ten_ninety(tc, dd, t_on, idle, on)
        f10, f90 = ten_ninety(tc, dd, t_off, on, off)

        # OUTPUT AT THE END OF THE ON LEVEL
        t1 = math.floor(t_off * f0 + 1e-6) / f0
        v1 = abs(phasor(t, out, f0, t1 - OUTPUT_PERIODS / f0, t1))
        pout = 10 * math.log10(v1 ** 2 / (2 * 50) / 1e-3)
    except (OSError, RecordError) as exc:
        print(f"det_timing_post: refused: {exc}", file=sys.stderr)
        return 2
    figures = {
        "det_idle_mv": 1e3 * idle,
        "det_on_mv": 1e3 * on,
        "det_off_mv": 1e3 * off,
        "det_on_drift_mv": 1e3 * drift,
        "det_delay_on_ns": 1e9 * (r10 - t_on),
        "det_rise_ns": 1e9 * (r90 - r10),
        "det_delay_off_ns": 1e9 * (f10 - t_off),
        "det_fall_ns": 1e9 * (f90 - f10),
        "pout_on_dbm": pout,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
