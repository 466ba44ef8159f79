from __future__ import annotations

import argparse
import math
import sys

import numpy as np

from .waveform import RecordError, read_wrdata

ORDER = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
INDEX = {"s_1_1": (0, 0), "s_2_1": (1, 0), "s_1_2": (0, 1), "s_2_2": (1, 1)}
FIGURES = ("k_min", "k_min_freq", "delta_max", "mu_min", "s11_max_db",
           "s21_db", "s22_db", "s12_db", "mag_db")


def read_sp(path):
    """Frequency (rising) and S (n, 2, 2) from a wrdata record of the four S-parameters.

    S[:, i, j] is S_(i+1)(j+1). The columns are s_1_1 s_2_1 s_1_2 s_2_2 in the sparam bench's
    order, and a wr_vecnames header must name exactly those.
    """
    rec = read_wrdata(path, 4, complex_values=True)
    if rec.names and [n.lower() for n in rec.names] != list(ORDER):
        raise RecordError(
            f"{rec.path}: vectors {' '.join(rec.names)!r}; expected {' '.join(ORDER)!r}")
    f = rec.x
    s = np.zeros((f.size, 2, 2), dtype=complex)
    for name, col in zip(ORDER, rec.columns):
        i, j = INDEX[name]
        s[:, i, j] = col
    idx = np.argsort(f, kind="stable")
    f, s = f[idx], s[idx]
    if f.size < 2:
        raise RecordError(f"{rec.path}: {f.size} frequency point(s); a sweep is needed")
    if np.any(np.diff(f) <= 0):
        k = int(np.flatnonzero(np.diff(f) <= 0)[0])
        raise RecordError(f"{rec.path}: frequency {f[k]:.6g} Hz appears twice")
    if f[0] <= 0:
        raise RecordError(f"{rec.path}: frequency {f[0]:.6g} Hz is not positive")
    return f, s


def stability(s):
    """Rollett K, delta, and the mu factors for each point of S (n, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    a11, a22, ad = np.abs(s11) ** 2, np.abs(s22) ** 2, np.abs(delta) ** 2
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1.0 - a11 - a22 + ad) / (2.0 * loop)
        mu = (1.0 - a11) / (np.abs(s22 - delta * np.conj(s11)) + loop)
        mu2 = (1.0 - a22) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    b1 = 1.0 + a11 - a22 - ad
    return {"k": k, "delta": delta, "delta_abs": np.abs(delta), "mu": mu, "mu2": mu2, "b1": b1}


def max_gain(s):
    """MAG where K >= 1, else MSG, as a linear power ratio."""
    st = stability(s)
    k = st["k"]
    with np.errstate(divide="ignore", invalid="ignore"):
        msg = np.abs(s[:, 1, 0]) / np.abs(s[:, 0, 1])
        mag = msg * (k - np.sqrt(np.maximum(k * k - 1.0, 0.0)))
    return np.where(k >= 1.0, mag, msg)


def at(f, s, f0):
    """S at f0, interpolated linearly between the two nearest points (f rising)."""
    if f0 < f[0] or f0 > f[-1]:
        raise RecordError(f"f0 = {f0:.6g} Hz is outside the sweep [{f[0]:.6g}, {f[-1]:.6g}] Hz")
    out = np.zeros((2, 2), dtype=complex)
    for i in range(2):
        for j in range(2):
            out[i, j] = (np.interp(f0, f, s[:, i, j].real)
                         + 1j * np.interp(f0, f, s[:, i, j].imag))
    return out


def _db(x):
    x = abs(x)
    return -math.inf if x == 0 else 20.0 * math.log10(x)


def _inside(f, band, name, path):
    """Points inside the band; refuses a sweep that does not reach both edges, or one so
    coarse that the points around an edge lie further apart than the band is wide."""
    lo, hi = sorted(band)
    tol = 1e-9 * max(abs(lo), abs(hi))
    if f[0] > lo + tol or f[-1] < hi - tol:
        raise RecordError(
            f"{path}: the sweep [{f[0]:.6g}, {f[-1]:.6g}] Hz does not cover the {name} band "
            f"[{lo:.6g}, {hi:.6g}] Hz")
    for edge in (lo, hi):
        if np.any(np.abs(f - edge) <= tol):
            continue
        j = int(np.searchsorted(f, edge))
        if f[j] - f[j - 1] > (hi - lo):
            raise RecordError(
                f"{path}: the sweep is too coarse at the {name} band's edge {edge:.6g} Hz "
                f"(points {f[j - 1]:.6g} and {f[j]:.6g} Hz)")
    sel = (f >= lo - tol) & (f <= hi + tol)
    if not sel.any():
        raise RecordError(f"{path}: no point of the sweep inside the {name} band")
    return sel


def summarize(f, s, band=(1e9, 60e9), s11_band=(27e9, 29e9), f0=28e9, path=""):
    """K, |delta| and mu over band, the worst S11 over s11_band, S in dB and MAG/MSG at f0.

    Refuses a record that does not cover its bands.
    """
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=complex)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise RecordError(f"{path}: non-finite value in the S-parameter record")
    idx = np.argsort(f)
    f, s = f[idx], s[idx]
    sel = _inside(f, band, "stability", path)
    sel11 = _inside(f, s11_band, "S11", path)
    st = stability(s)
    if not np.all(np.isfinite(st["k"][sel])):
        raise RecordError(f"{path}: K is not finite (S12 S21 = 0) inside the band")
    fb = f[sel]
    k, dab, mu = st["k"][sel], st["delta_abs"][sel], st["mu"][sel]
    ik, idl, imu = int(np.argmin(k)), int(np.argmax(dab)), int(np.argmin(mu))
    # S11 band with interpolated edges
    lo11, hi11 = sorted(s11_band)
    f11 = np.concatenate(([lo11], f[sel11], [hi11]))
    s11 = np.concatenate(([at(f, s, lo11)[0, 0]], s[sel11, 0, 0], [at(f, s, hi11)[0, 0]]))
    s11db = np.array([_db(x) for x in s11])
    i11 = int(np.argmax(s11db))
    s0 = at(f, s, f0)
    g0 = max_gain(s0[None, :, :])[0]
    k0 = stability(s0[None, :, :])["k"][0]
    return {
        "k_min": float(k[ik]), "k_min_freq": float(fb[ik]),
        "delta_max": float(dab[idl]), "delta_max_freq": float(fb[idl]),
        "mu_min": float(mu[imu]), "mu_min_freq": float(fb[imu]),
        "s11_max_db": float(s11db[i11]), "s11_max_freq": float(f11[i11]),
        "s11_db": _db(s0[0, 0]), "s21_db": _db(s0[1, 0]),
        "s12_db": _db(s0[0, 1]), "s22_db": _db(s0[1, 1]),
        "mag_db": 10.0 * math.log10(g0) if g0 > 0 else -math.inf,
        "k_f0": float(k0),
    }


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m meas.twoport",
        description="Rollett K, |delta|, mu, MAG/MSG and S in dB from an ngspice wrdata record "
                    "of s_1_1 s_2_1 s_1_2 s_2_2.")
    ap.add_argument("file")
    ap.add_argument("--band", type=float, nargs=2, default=(1e9, 60e9), metavar=("LO", "HI"))
    ap.add_argument("--s11-band", type=float, nargs=2, default=(27e9, 29e9), metavar=("LO", "HI"))
    ap.add_argument("--f0", type=float, default=28e9)
    args = ap.parse_args(argv)
    try:
        f, s = read_sp(args.file)
        res = summarize(f, s, tuple(args.band), tuple(args.s11_band), args.f0, path=args.file)
    except RecordError as exc:
        print(f"meas.twoport: refused: {exc}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {res[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
