from __future__ import annotations

import math
import os
from dataclasses import dataclass

import numpy as np

from .waveform import (MIN_PERIODS, RecordError, mean, phasor, read_wrdata, require_stop,
                       schedule_lines, schedule_numbers)

F0 = 28e9
R0 = 50.0
LEVEL_TOLERANCE_DB = 0.05
PERIOD_TOLERANCE = 0.01    # of one period, for a window's length read back from text
SCHEDULE_HEADER = ["level_dbm", "t0_s", "t1_s"]
RECORD_VECTORS = ["v(emf)", "v(rfout)", "v(vcc)", "i(vvcc)"]


@dataclass
class Window:
    level_dbm: float
    t0: float
    t1: float


@dataclass
class Step:
    level_dbm: float       # scheduled
    pav_dbm: float         # measured from the source EMF
    pout_dbm: float
    phase_deg: float       # output against EMF, unwrapped across rising levels
    pdc_mw: float
    emf: complex           # phasors, V peak
    out: complex
    t0: float
    t1: float


def dbm(p_w):
    return 10.0 * math.log10(p_w / 1e-3)


def read_schedule(path, f0=F0):
    """The drive levels and their windows, in the file's order."""
    path = os.fspath(path)

    # ONE LINE PER LEVEL
    windows = []
    for lineno, tokens in schedule_lines(path, SCHEDULE_HEADER):
        level, t0, t1 = schedule_numbers(path, lineno, tokens, 3)
        periods = (t1 - t0) * f0
        whole = round(periods)
        if abs(periods - whole) > PERIOD_TOLERANCE:
            raise RecordError(
                f"{path}:{lineno}: the window of {level:g} dBm holds {periods:.3f} periods, "
                f"not a whole number")
        if whole < MIN_PERIODS:
            raise RecordError(
                f"{path}:{lineno}: the window of {level:g} dBm holds {whole} periods; at least "
                f"{MIN_PERIODS} whole periods are needed")
        windows.append(Window(level, t0, t1))
    if not windows:
        raise RecordError(f"{path}: the schedule holds no drive levels")

    # REPEATS AND OVERLAPS
    levels = sorted(w.level_dbm for w in windows)
    for low, high in zip(levels, levels[1:]):
        if high - low < 1e-6:
            raise RecordError(f"{path}: level {low:g} dBm repeated")
    by_time = sorted(windows, key=lambda w: w.t0)
    for early, late in zip(by_time, by_time[1:]):
        if late.t0 < early.t1:
            raise RecordError(
                f"{path}: overlapping windows: {early.level_dbm:g} dBm ends at {early.t1:.6g} s, "
                f"{late.level_dbm:g} dBm starts at {late.t0:.6g} s")
    return windows


def read_record(path):
    """The stepped-drive record: time, v(emf), v(rfout), v(vcc), i(vvcc)."""
    rec = read_wrdata(path, 4)
    if [name.lower() for name in rec.names] != RECORD_VECTORS:
        found = " ".join(rec.names) if rec.names else "no header"
        raise RecordError(
            f"{rec.path}: vectors {found!r}; expected {' '.join(RECORD_VECTORS)!r}")
    if rec.x.size > 1 and rec.x[-1] < rec.x[0]:
        raise RecordError(f"{rec.path}: time axis runs backwards")
    return rec


def measure(record_path, schedule_path, f0=F0):
    """One Step per scheduled window, sorted by rising level."""
    windows = read_schedule(schedule_path, f0)
    rec = read_record(record_path)
    t = rec.x
    emf, out, vcc, icc = rec.columns

    # WINDOWS INSIDE THE RECORD
    last = max(windows, key=lambda w: w.t1)
    require_stop(t, last.t1, rec.path)
    first = min(windows, key=lambda w: w.t0)
    if first.t0 < t[0]:
        raise RecordError(
            f"{rec.path}: the window of {first.level_dbm:g} dBm starts at {first.t0:.6g} s, "
            f"before the record does ({t[0]:.6g} s)")

    # PHASORS AND SUPPLY
    steps = []
    for w in sorted(windows, key=lambda w: w.level_dbm):
        e1 = phasor(t, emf, f0, w.t0, w.t1)
        v1 = phasor(t, out, f0, w.t0, w.t1)
        pdc = float(mean(t, np.asarray(vcc) * -np.asarray(icc), w.t0, w.t1))
        pav = abs(e1) ** 2 / (8.0 * R0)
        pout = abs(v1) ** 2 / (2.0 * R0)
        if not (pav > 0 and pout > 0):
            raise RecordError(
                f"{rec.path}: no drive or no output in the window of {w.level_dbm:g} dBm "
                f"[{w.t0:.6g}, {w.t1:.6g}] s")
        if not pdc > 0:
            raise RecordError(
                f"{rec.path}: the supply sinks power in the window of {w.level_dbm:g} dBm; "
                f"i(vvcc) must be negative while it delivers")
        pav_dbm = dbm(pav)
        if abs(pav_dbm - w.level_dbm) > LEVEL_TOLERANCE_DB:
            raise RecordError(
                f"{rec.path}: misaligned schedule: the window [{w.t0:.6g}, {w.t1:.6g}] s "
                f"measures {pav_dbm:.3f} dBm available, scheduled {w.level_dbm:g} dBm")
        steps.append(Step(w.level_dbm, pav_dbm, dbm(pout), 0.0, pdc * 1e3, e1, v1, w.t0, w.t1))

    # PHASE UNWRAPPED IN RISING ORDER
    phase = np.unwrap([np.angle(s.out / s.emf) for s in steps])
    for s, p in zip(steps, phase):
        s.phase_deg = float(np.degrees(p))
    return steps


def compression_point(steps, drop_db=1.0, flat_db=0.25):
    """Output power where the gain has fallen drop_db under its value at the lowest level.

    The lowest level stands for small signal, so the next level's gain must lie within flat_db
    of it. The crossing is interpolated linearly in available power between the two levels
    around it.
    """
    ordered = sorted(steps, key=lambda s: s.pav_dbm)
    if len(ordered) < 3:
        raise RecordError(f"{len(ordered)} drive levels; at least 3 are needed for compression")
    pav = np.array([s.pav_dbm for s in ordered])
    drop = np.array([s.pout_dbm for s in ordered]) - pav
    drop -= drop[0]
    if abs(drop[1]) > flat_db:
        raise RecordError(
            f"the gain moves {drop[1]:+.3f} dB from {pav[0]:.2f} to {pav[1]:.2f} dBm, more than "
            f"{flat_db:g} dB: the lowest level is no small-signal reference")
    beyond = np.flatnonzero(drop <= -drop_db)
    if beyond.size == 0:
        raise RecordError(
            f"the gain never falls {drop_db:g} dB (least {float(np.min(drop)):+.3f} dB, up to "
            f"{pav[-1]:.2f} dBm available)")
    i = int(beyond[0])
    f = (-drop_db - drop[i - 1]) / (drop[i] - drop[i - 1])
    pin = pav[i - 1] + f * (pav[i] - pav[i - 1])
    return float(pin + ordered[0].pout_dbm - ordered[0].pav_dbm - drop_db)
