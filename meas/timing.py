from __future__ import annotations

import math

import numpy as np

from .waveform import RecordError


def _cumulative(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise RecordError("the time axis must hold two or more points and rise")
    steps = 0.5 * (y[1:] + y[:-1]) * np.diff(t)
    return t, np.concatenate(([0], np.cumsum(steps)))


def _at(tq, t, c):
    if np.iscomplexobj(c):
        return np.interp(tq, t, c.real) + 1j * np.interp(tq, t, c.imag)
    return np.interp(tq, t, c)


def _starts(t, f0, t0, t1, hop):
    period = 1.0 / f0
    hop = period if hop is None else hop
    if t0 < t[0] or t1 > t[-1] or t1 - t0 < period:
        raise RecordError(
            f"[{t0:.6g}, {t1:.6g}] s is not one period or more inside the record "
            f"[{t[0]:.6g}, {t[-1]:.6g}] s")
    count = int(math.floor((t1 - t0 - period) / hop + 1e-9)) + 1
    return t0 + hop * np.arange(count), period


def period_mean(t, y, f0, t0, t1, hop=None):
    """Means of y over one-period windows from t0 to t1, a hop apart (default one period).

    Returns the windows' centres and their means.
    """
    t, c = _cumulative(t, y)
    a, period = _starts(t, f0, t0, t1, hop)
    b = a + period
    return a + 0.5 * period, (_at(b, t, c) - _at(a, t, c)) / period


def envelope(t, y, f0, t0, t1, hop=None, harmonic=1):
    """Peak amplitude of y's harmonic over one-period windows from t0 to t1, a hop apart.

    Returns the windows' centres and the amplitudes, as meas.waveform.phasor takes them.
    """
    t = np.asarray(t, dtype=float)
    w = 2.0 * math.pi * harmonic * f0
    t, c = _cumulative(t, np.asarray(y, dtype=float) * np.exp(-1j * w * t))
    a, period = _starts(t, f0, t0, t1, hop)
    b = a + period
    return a + 0.5 * period, np.abs(2.0 * (_at(b, t, c) - _at(a, t, c)) / period)


def crossing(t, y, level, after=None, direction=0):
    """First time after `after` at which y crosses level, interpolated linearly.

    direction is +1 for a rising crossing, -1 for a falling one, 0 for either.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    sel = np.ones(t.size, dtype=bool) if after is None else t >= after
    idx = np.flatnonzero(sel)
    if idx.size < 2:
        raise RecordError(f"no record after {after:.6g} s")
    ts, ys = t[idx], y[idx] - level
    below, above = ys[:-1], ys[1:]
    if direction > 0:
        hits = np.flatnonzero((below < 0) & (above >= 0))
    elif direction < 0:
        hits = np.flatnonzero((below > 0) & (above <= 0))
    else:
        hits = np.flatnonzero(((below < 0) & (above >= 0)) | ((below > 0) & (above <= 0)))
    if hits.size == 0:
        span = f"{np.min(y[idx]):.6g} to {np.max(y[idx]):.6g}"
        raise RecordError(
            f"no crossing of {level:.6g} after {ts[0]:.6g} s (the record spans {span})")
    k = int(hits[0])
    return float(ts[k] - ys[k] * (ts[k + 1] - ts[k]) / (ys[k + 1] - ys[k]))


def settle_time(t, y, start, final, band, end=None):
    """Time from start until y stays within band of final, up to end.

    The last sample outside the band and the first one after it are interpolated. A record that
    is still outside the band at its end, or never inside it, is refused.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    sel = t >= start
    if end is not None:
        sel &= t <= end
    idx = np.flatnonzero(sel)
    if idx.size < 2:
        raise RecordError(f"no record after {start:.6g} s")
    ts, err = t[idx], np.abs(y[idx] - final) - band
    if err[-1] > 0:
        raise RecordError(
            f"still {err[-1] + band:.6g} from the final value at {ts[-1]:.6g} s, outside the "
            f"band of {band:.6g}")
    out = np.flatnonzero(err > 0)
    if out.size == 0:
        return 0.0
    k = int(out[-1])
    t_in = ts[k] - err[k] * (ts[k + 1] - ts[k]) / (err[k + 1] - err[k])
    return float(t_in - start)


def ten_ninety(t, y, start, initial, final):
    """Times after start of the first crossings of 10 % and 90 % of the way from initial to
    final, either way. Returns (t10, t90) in absolute time."""
    step = final - initial
    if step == 0:
        raise RecordError("initial and final value are equal: no step to time")
    direction = 1 if step > 0 else -1
    t10 = crossing(t, y, initial + 0.1 * step, start, direction)
    t90 = crossing(t, y, initial + 0.9 * step, t10, direction)
    return t10, t90
