from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from .waveform import (RecordError, phasor, read_wrdata, require_stop, schedule_lines,
                       schedule_numbers)

R0 = 50.0
LEVEL_TOLERANCE_DB = 0.05
CYCLE_TOLERANCE = 0.01          # of one cycle, for a window's length read back from text
MIN_SAMPLES = 20                # a period of the upper tone, inside the window
SLOPE_WINDOW = (2.5, 3.5)       # dB/dB
SCHEDULE_HEADER = ["level_dbm", "f_low_hz", "f_high_hz", "t0_s", "t1_s"]
RECORD_VECTORS = ["v(emf)", "v(rfout)"]
FIGURES = ("oip3_tr_dbm", "im3_slope_tr")


@dataclass
class Level:
    level_dbm: float         # scheduled, a tone
    pav_low_dbm: float       # measured from the source EMF
    pav_high_dbm: float
    tone_low_dbm: float      # output, 50 ohm load
    tone_high_dbm: float
    im3_low_dbm: float       # 2 f_low - f_high
    im3_high_dbm: float      # 2 f_high - f_low

    @property
    def pav_dbm(self):
        return 0.5 * (self.pav_low_dbm + self.pav_high_dbm)

    @property
    def tone_dbm(self):
        return min(self.tone_low_dbm, self.tone_high_dbm)

    @property
    def im3_dbm(self):
        return max(self.im3_low_dbm, self.im3_high_dbm)

    @property
    def oip3_dbm(self):
        return self.tone_dbm + (self.tone_dbm - self.im3_dbm) / 2.0


def dbm(power_w):
    if not power_w > 0:
        raise RecordError("zero power; no dBm")
    return 10.0 * math.log10(power_w / 1e-3)


def read_schedule(path):
    """One line: the level a tone, both tone frequencies and the measured window."""
    path = os.fspath(path)
    lines = schedule_lines(path, SCHEDULE_HEADER)
    if len(lines) != 1:
        raise RecordError(f"{path}: {len(lines)} schedule lines; exactly one is expected")
    lineno, tokens = lines[0]
    level, f_low, f_high, t0, t1 = schedule_numbers(path, lineno, tokens, 5)
    if not 0 < f_low < f_high:
        raise RecordError(f"{path}:{lineno}: tones at {f_low:g} and {f_high:g} Hz; the lower first")
    if not t1 > t0 >= 0:
        raise RecordError(f"{path}:{lineno}: window [{t0:g}, {t1:g}] s is empty")

    # WHOLE CYCLES OF BOTH TONES, HENCE OF EVERY PRODUCT
    for f in (f_low, f_high):
        cycles = (t1 - t0) * f
        if abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise RecordError(
                f"{path}:{lineno}: the window holds {cycles:.3f} cycles of {f:g} Hz, not a whole "
                f"number")
    return level, f_low, f_high, t0, t1


def measure(record_path, schedule_path):
    """The tones and IM3 products of one run, read over its scheduled window."""
    level, f_low, f_high, t0, t1 = read_schedule(schedule_path)
    rec = read_wrdata(record_path, 2)
    if [name.lower() for name in rec.names] != RECORD_VECTORS:
        found = " ".join(rec.names) if rec.names else "no header"
        raise RecordError(
            f"{rec.path}: vectors {found!r}; expected {' '.join(RECORD_VECTORS)!r}")
    t = rec.x
    emf, out = rec.columns
    require_stop(t, t1, rec.path)
    if t[0] > t0:
        raise RecordError(f"{rec.path}: the record starts at {t[0]:.6g} s, after the window")
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    if inside < MIN_SAMPLES * (t1 - t0) * f_high:
        raise RecordError(
            f"{rec.path}: {inside} samples in the window, fewer than {MIN_SAMPLES} a period")

    # PHASORS
    # The EMF's phasor is twice the incident wave's, so Pav = |E|^2 / (8 R0).
    frequencies = {"low": f_low, "high": f_high,
                   "im3_low": 2 * f_low - f_high, "im3_high": 2 * f_high - f_low}
    source = {k: phasor(t, emf, f, t0, t1) for k, f in frequencies.items()}
    load = {k: phasor(t, out, f, t0, t1) for k, f in frequencies.items()}
    pav = {k: dbm(abs(source[k]) ** 2 / (8.0 * R0)) for k in ("low", "high")}
    for k, value in pav.items():
        if abs(value - level) > LEVEL_TOLERANCE_DB:
            raise RecordError(
                f"{rec.path}: the {k} tone measures {value:.3f} dBm available, scheduled "
                f"{level:g} dBm")
    pout = {k: dbm(abs(v) ** 2 / (2.0 * R0)) for k, v in load.items()}
    return Level(level, pav["low"], pav["high"], pout["low"], pout["high"], pout["im3_low"],
                 pout["im3_high"])


def intercept(levels):
    """OIP3 at the lowest level, and the IM3 slope between the lowest and the highest.

    A slope outside SLOPE_WINDOW means that the levels are not in the third-order region, so no
    intercept is read from them.
    """
    if len(levels) < 2:
        raise RecordError(f"{len(levels)} two-tone level(s); two are needed for the IM3 slope")
    ordered = sorted(levels, key=lambda lv: lv.pav_dbm)
    low, high = ordered[0], ordered[-1]
    if high.pav_dbm - low.pav_dbm < 1.0:
        raise RecordError(
            f"the two-tone levels {low.pav_dbm:.2f} and {high.pav_dbm:.2f} dBm lie less than "
            f"1 dB apart")
    slope = (high.im3_dbm - low.im3_dbm) / (high.pav_dbm - low.pav_dbm)
    lo, hi = SLOPE_WINDOW
    if not lo <= slope <= hi:
        raise RecordError(
            f"the IM3 slope lies outside {lo:g} to {hi:g} dB per dB: {slope:.3f} dB/dB from "
            f"{low.level_dbm:g} to {high.level_dbm:g} dBm a tone (IM3 {low.im3_dbm:.2f} and "
            f"{high.im3_dbm:.2f} dBm), so no intercept is read")
    return {"oip3_tr_dbm": low.oip3_dbm, "im3_slope_tr": slope}


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m meas.twotone",
        description="OIP3 and the IM3 slope from two-tone transistor runs, one folder a level, "
                    "each holding twotone.txt and twotone.sched.")
    ap.add_argument("folders", nargs="+", help="run folders, one a level")
    args = ap.parse_args(argv)
    try:
        levels = [measure(os.path.join(f, "twotone.txt"), os.path.join(f, "twotone.sched"))
                  for f in args.folders]
        res = intercept(levels)
    except RecordError as exc:
        print(f"meas.twotone: refused: {exc}", file=sys.stderr)
        return 2
    for lv in sorted(levels, key=lambda lv: lv.pav_dbm):
        print(f"{lv.level_dbm:g} dBm a tone: tones {lv.tone_low_dbm:.3f} {lv.tone_high_dbm:.3f} "
              f"dBm, IM3 {lv.im3_low_dbm:.3f} {lv.im3_high_dbm:.3f} dBm")
    for name in FIGURES:
        print(f"{name} = {res[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
