from __future__ import annotations

import math

import numpy as np

from .waveform import RecordError


def write_s2p(path, f, s, comments=(), z0=50.0):
    """Touchstone v1 two-port file, real and imaginary parts, frequency in GHz.

    S is (n, 2, 2) with S[:, i, j] = S_(i+1)(j+1); each line holds S11 S21 S12 S22, as the format
    orders a two-port.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if f.ndim != 1 or s.shape != (f.size, 2, 2):
        raise RecordError(f"S of shape {s.shape} does not match {f.size} frequencies")
    if f.size and (np.any(np.diff(f) <= 0) or f[0] <= 0):
        raise RecordError("the frequencies must be positive and rise")
    lines = [f"! {text}" for text in comments]
    lines.append(f"# GHz S RI R {z0:g}")
    for k in range(f.size):
        values = [s[k, 0, 0], s[k, 1, 0], s[k, 0, 1], s[k, 1, 1]]
        parts = " ".join(f"{v.real: .9e} {v.imag: .9e}" for v in values)
        lines.append(f"{f[k] / 1e9:.6f} {parts}")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def read_s2p(path):
    """Frequencies (Hz) and S (n, 2, 2) from a Touchstone v1 two-port file in RI or MA."""
    scale = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
    unit, form = 1e9, "ma"
    f, rows = [], []
    with open(path) as fh:
        for line in fh:
            line = line.split("!", 1)[0].strip()
            if not line:
                continue
            if line.startswith("#"):
                words = line[1:].lower().split()
                unit = next((scale[w] for w in words if w in scale), unit)
                form = next((w for w in words if w in ("ri", "ma", "db")), form)
                continue
            values = [float(x) for x in line.split()]
            if len(values) != 9:
                raise RecordError(f"{path}: a two-port line holds 9 numbers, not {len(values)}")
            f.append(values[0] * unit)
            pairs = np.array(values[1:]).reshape(4, 2)
            if form == "ri":
                rows.append(pairs[:, 0] + 1j * pairs[:, 1])
            elif form == "ma":
                rows.append(pairs[:, 0] * np.exp(1j * np.radians(pairs[:, 1])))
            else:
                rows.append(10 ** (pairs[:, 0] / 20) * np.exp(1j * np.radians(pairs[:, 1])))
    s = np.zeros((len(f), 2, 2), dtype=complex)
    for k, (s11, s21, s12, s22) in enumerate(rows):
        s[k] = [[s11, s12], [s21, s22]]
    return np.array(f), s


def bandwidth(f, gain_db, f0, drop_db):
    """Edges of the band around f0 where gain_db stays within drop_db of its value at f0.

    Edges are interpolated linearly. An edge that the sweep does not reach is returned as None.
    """
    f = np.asarray(f, dtype=float)
    g = np.asarray(gain_db, dtype=float)
    if not f[0] <= f0 <= f[-1]:
        raise RecordError(f"{f0:.6g} Hz is outside the sweep")
    floor = float(np.interp(f0, f, g)) - drop_db
    k0 = int(np.searchsorted(f, f0))

    def edge(indices):
        prev = None
        for k in indices:
            if g[k] < floor:
                if prev is None:
                    return f0
                return float(f[prev] + (floor - g[prev]) * (f[k] - f[prev]) / (g[k] - g[prev]))
            prev = k
        return None

    low = edge(range(min(k0, f.size - 1), -1, -1) if f[k0] == f0 else range(k0 - 1, -1, -1))
    high = edge(range(k0, f.size))
    return low, high


def db(x):
    x = abs(x)
    return -math.inf if x == 0 else 20.0 * math.log10(x)
