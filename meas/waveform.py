from __future__ import annotations

import math
import os
from dataclasses import dataclass, field

import numpy as np

MIN_PERIODS = 10
COUNT_WORDS = {3: "three", 5: "five"}


class RecordError(ValueError):
    """A record that cannot be measured: missing, cut, garbled, non-finite or too short."""


@dataclass
class Record:
    """One wrdata record: the scale ``x`` and one array per vector (complex if asked for)."""

    x: np.ndarray
    columns: list
    names: list = field(default_factory=list)
    path: str = ""
    layout: str = ""

    def __len__(self):
        return len(self.columns)

    def __getitem__(self, key):
        if isinstance(key, str):
            if key not in self.names:
                raise KeyError(f"{key!r} is not in {self.path} (vectors: {self.names})")
            key = self.names.index(key)
        return self.columns[key]


def _layouts(nvec, complex_values):
    """Column count -> (layout name, scale columns, value columns per vector)."""
    if complex_values:
        return {3 * nvec: "scale per vector", 2 * nvec + 1: "single scale"}
    return {2 * nvec: "scale per vector", nvec + 1: "single scale"}


def read_wrdata(path, nvec, complex_values=False):
    """Read a wrdata record of ``nvec`` vectors (real, or complex if ``complex_values``).

    Returns a Record whose ``x`` is the scale and ``columns`` the vectors, in the order that
    wrdata wrote them. The scale may rise or fall (a frequency sweep may be written either
    way; a time record is checked by ``require_stop``/``window``), but it must be strictly
    monotonic.
    """
    path = os.fspath(path)
    if nvec < 1:
        raise ValueError("nvec must be at least 1")
    try:
        with open(path, "r", encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record (did the simulation run?)") from None
    except OSError as exc:
        raise RecordError(f"{path}: cannot read the record: {exc}") from None

    layouts = _layouts(nvec, complex_values)
    names = []
    rows = []
    ncols = None
    for lineno, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue  # blank lines carry nothing
        try:
            values = [float(tok) for tok in tokens]
        except ValueError:
            if not rows and not names and lineno == _first_nonblank(lines):
                names = tokens  # the wr_vecnames header
                continue
            raise RecordError(
                f"{path}:{lineno}: garbled line (not numbers): {line.strip()[:80]!r}") from None
        if ncols is None:
            ncols = len(values)
            if ncols not in layouts:
                want = " or ".join(str(k) for k in sorted(layouts))
                kind = "complex" if complex_values else "real"
                raise RecordError(
                    f"{path}:{lineno}: {ncols} columns, but {nvec} {kind} vector(s) take {want}")
        elif len(values) != ncols:
            raise RecordError(
                f"{path}:{lineno}: garbled line: {len(values)} columns where the record has {ncols}")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: empty record (no data lines)")

    data = np.asarray(rows, dtype=float)
    bad = ~np.isfinite(data)
    if bad.any():
        i, j = np.argwhere(bad)[0]
        raise RecordError(
            f"{path}: non-finite value ({data[i, j]}) in data row {i + 1}, column {j + 1}")

    layout = layouts[ncols]
    per = 2 if complex_values else 1
    columns = []
    if layout == "single scale":
        x = data[:, 0]
        for k in range(nvec):
            c = data[:, 1 + per * k: 1 + per * (k + 1)]
            columns.append(c[:, 0] + 1j * c[:, 1] if complex_values else c[:, 0].copy())
        vec_names = _vector_names(names, 1, per, nvec)
    else:
        step = 1 + per
        x = data[:, 0]
        for k in range(nvec):
            xk = data[:, step * k]
            if not np.array_equal(xk, x):
                i = int(np.argmax(xk != x))
                raise RecordError(
                    f"{path}: data row {i + 1}: the scale of vector {k + 1} ({xk[i]:g}) differs "
                    f"from the first ({x[i]:g}); not one wrdata record")
            c = data[:, step * k + 1: step * (k + 1)]
            columns.append(c[:, 0] + 1j * c[:, 1] if complex_values else c[:, 0].copy())
        vec_names = _vector_names(names, 0, step, nvec, skip_scale=True)

    if len(x) > 1:
        d = np.diff(x)
        rising = not (d[d != 0].size and d[d != 0][0] < 0)
        back = np.flatnonzero(d < 0 if rising else d > 0)
        if back.size:
            i = int(back[0])
            raise RecordError(
                f"{path}: scale not monotonic at data row {i + 2}: "
                f"{x[i]:.9g} then {x[i + 1]:.9g}")
    return Record(x=x, columns=columns, names=vec_names, path=path, layout=layout)


def _first_nonblank(lines):
    for lineno, line in enumerate(lines, start=1):
        if line.strip():
            return lineno
    return 0


def _vector_names(header, first, step, nvec, skip_scale=False):
    """Vector names from a wr_vecnames header, or [] if there is none."""
    if not header:
        return []
    out = []
    for k in range(nvec):
        i = first + step * k + (1 if skip_scale else 0)
        out.append(header[i] if i < len(header) else f"v{k + 1}")
    return out


def text_lines(path, what="record", hint=""):
    """Non-blank lines of a text file as (line number, tokens); refuses a missing or empty file."""
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="ascii", errors="replace") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such {what}{hint}") from None
    except OSError as exc:
        raise RecordError(f"{path}: cannot read the {what}: {exc}") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty {what}")
    return lines


def schedule_lines(path, header):
    """The lines of a schedule after its header, which must name the columns ``header``."""
    path = os.fspath(path)
    lines = text_lines(path, "schedule")
    lineno, tokens = lines[0]
    if [tok.lower() for tok in tokens] != header:
        raise RecordError(
            f"{path}:{lineno}: garbled schedule header {' '.join(tokens)[:80]!r}; "
            f"expected {' '.join(header)!r}")
    return lines[1:]


def schedule_numbers(path, lineno, tokens, count):
    """One schedule line as ``count`` finite numbers."""
    try:
        values = [float(tok) for tok in tokens]
    except ValueError:
        values = []
    if len(values) != count or not all(math.isfinite(v) for v in values):
        raise RecordError(
            f"{path}:{lineno}: garbled schedule line {' '.join(tokens)[:80]!r}; "
            f"expected {COUNT_WORDS[count]} numbers")
    return values


def require_stop(t, tstop, path=""):
    """Refuse a time record that ends before ``tstop`` (a run cut short, a file cut)."""
    t = np.asarray(t, dtype=float)
    if t.size < 2:
        raise RecordError(f"{path}: record has {t.size} point(s)")
    if np.any(np.diff(t) < 0):
        raise RecordError(f"{path}: time axis is not monotonic")
    tol = 1e-6 * abs(tstop) + 1e-18
    if t[-1] < tstop - tol:
        raise RecordError(
            f"{path}: truncated record: ends at {t[-1]:.6g} s, before the expected stop "
            f"{tstop:.6g} s")
    return t


def window(t, f0, periods, tstop=None, path=""):
    """The measured window: the last ``periods`` whole periods of ``f0`` before ``tstop``.

    ``tstop`` defaults to the record's last time stamp. Refuses fewer than MIN_PERIODS
    periods, and a window that starts before the record.
    """
    t = np.asarray(t, dtype=float)
    if not (f0 > 0 and math.isfinite(f0)):
        raise RecordError(f"{path}: the fundamental must be a positive frequency, not {f0}")
    if periods != int(periods) or periods < MIN_PERIODS:
        raise RecordError(
            f"{path}: {periods} periods in the measured window; at least {MIN_PERIODS} whole "
            f"periods of the fundamental are needed")
    t1 = float(t[-1]) if tstop is None else float(tstop)
    if tstop is not None:
        require_stop(t, tstop, path)
    t0 = t1 - int(periods) / f0
    tol = 1e-9 / f0
    if t0 < t[0] - tol:
        have = (t1 - t[0]) * f0
        raise RecordError(
            f"{path}: the record holds {have:.2f} periods of {f0:.6g} Hz before its stop; "
            f"{int(periods)} whole periods are needed")
    return max(t0, float(t[0])), t1


def read_transient(path, nvec, f0, tstop, periods):
    """Read a real transient record and find its window; refuses what ``window`` refuses."""
    rec = read_wrdata(path, nvec)
    if rec.x.size > 1 and rec.x[-1] < rec.x[0]:
        raise RecordError(f"{rec.path}: time axis runs backwards")
    win = window(rec.x, f0, periods, tstop=tstop, path=rec.path)
    return rec, win


def _segment(t, y, t0, t1):
    """The samples inside [t0, t1], with the ends interpolated onto the grid."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise RecordError(
            f"window [{t0:.6g}, {t1:.6g}] s is not inside the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    ya = _interp(t0, t, y)
    yb = _interp(t1, t, y)
    ts = np.concatenate(([t0], t[inside], [t1]))
    ys = np.concatenate(([ya], y[inside], [yb]))
    return ts, ys


def _interp(tq, t, y):
    if np.iscomplexobj(y):
        return np.interp(tq, t, y.real) + 1j * np.interp(tq, t, y.imag)
    return np.interp(tq, t, y)


def _trapz(ts, ys):
    return np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts))


def integrate(t, y, t0, t1):
    """Integral of y over [t0, t1] by the trapezoid rule on the real time stamps."""
    ts, ys = _segment(t, y, t0, t1)
    return _trapz(ts, ys)


def mean(t, y, t0, t1):
    """Time mean of y over [t0, t1] (trapezoid on the real time stamps)."""
    return integrate(t, y, t0, t1) / (t1 - t0)


def phasor(t, y, f0, t0, t1, harmonic=1):
    """Complex amplitude Y of the harmonic: y(t) ~ Re(Y exp(j 2 pi h f0 t)).

    Y = (2/T) * integral of y(t) exp(-j 2 pi h f0 t) dt over the window, by the trapezoid
    rule on the real time stamps; the window should hold whole periods.
    """
    w = 2.0 * math.pi * harmonic * f0
    ts, ys = _segment(t, y, t0, t1)
    return 2.0 * _trapz(ts, ys * np.exp(-1j * w * ts)) / (t1 - t0)


def linearize(t, y, n, t0=None, t1=None):
    """Resample y onto a uniform grid of n points over [t0, t1] (linear interpolation)."""
    t = np.asarray(t, dtype=float)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    tu = np.linspace(t0, t1, int(n))
    return tu, _interp(tu, t, np.asarray(y))
