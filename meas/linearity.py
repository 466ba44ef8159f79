from __future__ import annotations

import argparse
import math
import os
import sys

import numpy as np

from .waveform import RecordError, text_lines

R_REF = 50.0                  # ohm
SWEEP_HEADER = ("pav_dbm", "pout_dbm", "phase_deg")
FLAT_POINTS = 5               # lowest sweep points that give the small-signal gain
FLAT_DB = 0.05                # their largest gain spread
COMPRESSION_DB = 1.0
RATED_TOLERANCE_DB = 1e-9
MIN_SAMPLES = 16              # two-tone samples a beat period
IM3_SLOPE = 3.0               # dB/dB
SLOPE_TOLERANCE = 0.25        # dB/dB
REGION_LEVELS = 3
FLOOR_MARGIN_DB = 40.0
ROUNDING = 1e-15              # relative amplitude of double-precision rounding
FIGURES = ("op1db_dbm", "oip3_dbm", "pout_rated_dbm")


def dbm(amplitude):
    """Power in dBm of a V peak amplitude on 50 ohm; refuses zero."""
    power = np.abs(np.asarray(amplitude, dtype=complex)) ** 2 / (2.0 * R_REF)
    if np.any(power <= 0):
        raise RecordError("zero amplitude; no dBm")
    return 10.0 * np.log10(power / 1e-3)


def _numbers(path, lineno, tokens, count):
    """The line's tokens as ``count`` finite numbers."""
    try:
        values = [float(tok) for tok in tokens]
    except ValueError:
        raise RecordError(
            f"{path}:{lineno}: garbled line (not numbers): {' '.join(tokens)[:80]!r}") from None
    if len(values) != count:
        raise RecordError(
            f"{path}:{lineno}: garbled line: {len(values)} numbers where {count} are expected")
    if not all(math.isfinite(v) for v in values):
        raise RecordError(f"{path}:{lineno}: non-finite value in {' '.join(tokens)!r}")
    return values


def _end(path, lines):
    """Check the record's last line is ``end``; returns the lines before it."""
    lineno, tokens = lines[-1]
    if tokens != ["end"]:
        raise RecordError(
            f"{path}: truncated record: no 'end' line after line {lineno} (the run stopped "
            f"while writing it?)")
    body = lines[:-1]
    for n, toks in body:
        if toks == ["end"]:
            raise RecordError(f"{path}:{n}: garbled record: lines after 'end'")
    return body


def _order(path, x, name):
    """Indices that put x rising; x must be strictly monotonic, rising or falling."""
    d = np.diff(x)
    if np.any(d == 0):
        i = int(np.flatnonzero(d == 0)[0])
        raise RecordError(f"{path}: duplicated point at {name} = {x[i]:g}")
    if np.all(d > 0):
        return np.arange(len(x))
    if np.all(d < 0):
        return np.arange(len(x))[::-1]
    raise RecordError(f"{path}: {name} neither rises nor falls throughout")


def read_sweep(path):
    """The single-tone sweep as (pav_dbm, pout_dbm, phase_deg) arrays, pav rising.

    The record is plain text: a header line ``pav_dbm pout_dbm phase_deg``, one line of three
    numbers a drive level (available input power and output power in dBm, output phase
    relative to the input in degrees), and a last line ``end``. The points may rise or fall
    in pav.
    """
    path = os.fspath(path)
    lines = text_lines(path, "record", " (did the testbench run?)")
    lineno, tokens = lines[0]
    if tuple(tokens) != SWEEP_HEADER:
        raise RecordError(
            f"{path}:{lineno}: garbled header {' '.join(tokens)[:80]!r}; expected "
            f"{' '.join(SWEEP_HEADER)!r}")
    body = _end(path, lines[1:])
    rows = np.array([_numbers(path, n, toks, 3) for n, toks in body]).reshape(-1, 3)
    if len(rows) < FLAT_POINTS + 2:
        raise RecordError(f"{path}: {len(rows)} points; at least {FLAT_POINTS + 2} are needed")
    rows = rows[_order(path, rows[:, 0], "pav_dbm")]
    return rows[:, 0], rows[:, 1], rows[:, 2]


def read_twotone(path):
    """The two-tone sweep as (ptone_dbm, samples), ptone rising, samples of shape (levels, N).

    The record is plain text:

        twotone df_hz 10000000 samples 256
        ptone_dbm -40
        out_i out_q        (N lines)
        ptone_dbm -39
        ...
        end

    ``ptone_dbm`` is the available input power of each tone in dBm. The input envelope is
    x(t) = a (exp(-j pi df t) + exp(j pi df t)), a the amplitude of one tone (V peak on
    50 ohm), and sample n of the output y (out_i + j out_q, V peak on 50 ohm) is taken at
    t = n / (N df), n = 0 .. N - 1, over exactly one beat period. Levels may come in either
    order.
    """
    path = os.fspath(path)
    lines = text_lines(path, "record", " (did the testbench run?)")
    lineno, tokens = lines[0]
    if len(tokens) != 5 or tokens[0] != "twotone" or tokens[1] != "df_hz" or tokens[3] != "samples":
        raise RecordError(
            f"{path}:{lineno}: garbled header {' '.join(tokens)[:80]!r}; expected "
            f"'twotone df_hz F samples N'")
    spacing, count = _numbers(path, lineno, [tokens[2], tokens[4]], 2)
    if not (spacing > 0 and count == int(count) and count >= MIN_SAMPLES):
        raise RecordError(
            f"{path}:{lineno}: tone spacing {spacing:g} Hz and {count:g} samples; a positive "
            f"spacing and at least {MIN_SAMPLES} whole samples are needed")
    samples_per_level = int(count)
    body = _end(path, lines[1:])

    levels = []
    blocks = []
    k = 0
    while k < len(body):
        n, toks = body[k]
        if len(toks) != 2 or toks[0] != "ptone_dbm":
            raise RecordError(
                f"{path}:{n}: garbled record: {' '.join(toks)[:80]!r} where a 'ptone_dbm' "
                f"line is expected")
        levels.append(_numbers(path, n, toks[1:], 1)[0])
        rows = body[k + 1: k + 1 + samples_per_level]
        short = next((i for i, (_, t) in enumerate(rows) if t and t[0] == "ptone_dbm"), None)
        if short is not None or len(rows) < samples_per_level:
            have = len(rows) if short is None else short
            raise RecordError(
                f"{path}:{n}: truncated level ptone_dbm = {levels[-1]:g}: {have} of "
                f"{samples_per_level} samples")
        values = np.array([_numbers(path, m, t, 2) for m, t in rows])
        blocks.append(values[:, 0] + 1j * values[:, 1])
        k += 1 + samples_per_level
    if len(levels) < REGION_LEVELS:
        raise RecordError(f"{path}: {len(levels)} levels; at least {REGION_LEVELS} are needed")

    ptone = np.array(levels)
    order = _order(path, ptone, "ptone_dbm")
    return ptone[order], np.array(blocks)[order]


def compression_point(pav, pout):
    """Output 1 dB compression point from a sweep with pav rising.

    The small-signal gain G0 is the mean gain of the FLAT_POINTS lowest points, whose spread
    must stay within FLAT_DB. The crossing of G0 - 1 dB is interpolated linearly between the
    two points around it.
    """
    pav = np.asarray(pav, dtype=float)
    gain = np.asarray(pout, dtype=float) - pav
    low = gain[:FLAT_POINTS]
    if np.ptp(low) > FLAT_DB:
        raise RecordError(
            f"the gain over the lowest {FLAT_POINTS} points ({pav[0]:g} to "
            f"{pav[FLAT_POINTS - 1]:g} dBm) spans {np.ptp(low):.3f} dB, more than {FLAT_DB} dB: "
            f"no flat small-signal gain to refer to")
    g0 = float(np.mean(low))
    drop = gain - g0
    beyond = np.flatnonzero(drop <= -COMPRESSION_DB)
    if beyond.size == 0:
        raise RecordError(
            f"the sweep never compresses by {COMPRESSION_DB:g} dB (least gain "
            f"{float(np.min(drop)):.3f} dB from G0 = {g0:.3f} dB, up to {pav[-1]:g} dBm in)")
    i = int(beyond[0])
    if i < FLAT_POINTS:
        raise RecordError(f"the gain is already {COMPRESSION_DB:g} dB down at {pav[i]:g} dBm")
    f = (-COMPRESSION_DB - drop[i - 1]) / (drop[i] - drop[i - 1])
    ip1db = pav[i - 1] + f * (pav[i] - pav[i - 1])
    return {"g0_db": g0, "ip1db_dbm": float(ip1db), "op1db_dbm": float(ip1db + g0 - COMPRESSION_DB)}


def rated_output(pav, pout, rated):
    """Output power at the rated drive, which must be a point of the sweep."""
    hit = np.flatnonzero(np.abs(np.asarray(pav) - rated) <= RATED_TOLERANCE_DB)
    if hit.size == 0:
        raise RecordError(f"the sweep has no point at the rated drive {rated:g} dBm")
    return float(np.asarray(pout)[hit[0]])


def products(samples):
    """Output amplitudes (V peak) of the tones, the IM3 products and the floor, per level.

    The memoryless envelope model is odd in x, and x changes sign over one beat period, so
    every product sits at an odd multiple m of df/2 and the DFT at m df/2 over the N samples
    is exact. The lower tone is m = -1, the upper m = +1, 2f1 - f2 is m = -3 and 2f2 - f1 is
    m = +3. The floor is the rms of the products of order above N/2, which hold only
    rounding at small signal, and never less than the rounding of double precision.
    """
    samples = np.atleast_2d(np.asarray(samples, dtype=complex))
    count = samples.shape[1]
    n = np.arange(count)

    def line(m):
        return np.abs(np.mean(samples * np.exp(-1j * math.pi * m * n / count), axis=1))

    shifted = np.fft.fft(samples * np.exp(-1j * math.pi * n / count), axis=1) / count
    order = 2 * np.rint(np.fft.fftfreq(count) * count).astype(int) + 1
    outer = np.abs(order) > count / 2
    out = {
        "tone_lower": line(-1),
        "tone_upper": line(1),
        "im3_lower": line(-3),
        "im3_upper": line(3),
    }
    tone = np.minimum(out["tone_lower"], out["tone_upper"])
    out["floor"] = np.maximum(np.sqrt(np.mean(np.abs(shifted[:, outer]) ** 2, axis=1)),
                              ROUNDING * tone)
    return out


def intercept(ptone, samples):
    """OIP3 from the two-tone sweep, ptone rising.

    Per level, Pfund is the weaker tone's output power and PIM3 the stronger IM3 product's.
    The region starts at the lowest level whose IM3 stands FLOOR_MARGIN_DB above the floor and
    runs while IM3 rises IM3_SLOPE dB/dB within SLOPE_TOLERANCE from one level to the next; it
    needs REGION_LEVELS levels. OIP3 = Pfund + (Pfund - PIM3) / 2, averaged over the region's
    lowest REGION_LEVELS levels, where fifth-order terms weigh least.
    """
    ptone = np.asarray(ptone, dtype=float)
    amp = products(samples)
    tone = np.minimum(amp["tone_lower"], amp["tone_upper"])
    im3 = np.maximum(amp["im3_lower"], amp["im3_upper"])
    if np.any(tone <= 0):
        raise RecordError(f"no output tone at ptone_dbm = {ptone[np.argmin(tone)]:g}")
    above = im3 >= amp["floor"] * 10.0 ** (FLOOR_MARGIN_DB / 20.0)
    if not above.any():
        raise RecordError(
            f"IM3 is within {FLOOR_MARGIN_DB:g} dB of the numeric floor at every level: no "
            f"third-order product to read")
    start = int(np.argmax(above))
    pfund = dbm(tone)
    pim3 = np.full(len(ptone), -np.inf)
    pim3[above] = dbm(im3[above])

    slopes = []
    stop = start
    while stop + 1 < len(ptone) and above[stop + 1]:
        slope = (pim3[stop + 1] - pim3[stop]) / (ptone[stop + 1] - ptone[stop])
        if abs(slope - IM3_SLOPE) > SLOPE_TOLERANCE:
            break
        slopes.append(slope)
        stop += 1
    region = slice(start, stop + 1)
    if stop - start + 1 < REGION_LEVELS:
        first = slice(start, min(start + REGION_LEVELS, len(ptone)))
        steps = np.diff(pim3[first]) / np.diff(ptone[first])
        seen = ", ".join(f"{s:.2f}" for s in steps if np.isfinite(s))
        raise RecordError(
            f"no small-signal region: IM3 does not rise {IM3_SLOPE:g} +- {SLOPE_TOLERANCE:g} "
            f"dB/dB over {REGION_LEVELS} levels from {ptone[start]:g} dBm a tone, the lowest "
            f"above the numeric floor (slopes {seen or 'none'})")

    lowest = slice(start, start + REGION_LEVELS)
    oip3 = pfund[lowest] + (pfund[lowest] - pim3[lowest]) / 2.0
    fit = np.polyfit(ptone[region], pim3[region], 1)[0]
    return {
        "oip3_dbm": float(np.mean(oip3)),
        "ptone_low_dbm": float(ptone[start]),
        "ptone_high_dbm": float(ptone[stop]),
        "levels": stop - start + 1,
        "slope": float(fit),
        "slope_min": float(min(slopes)),
        "slope_max": float(max(slopes)),
        "pfund_dbm": pfund,
        "pim3_dbm": pim3,
    }


def measure(sweep_path, twotone_path, rated=2.0):
    """All figures from the two records; see the command line."""
    pav, pout, _ = read_sweep(sweep_path)
    ptone, samples = read_twotone(twotone_path)
    try:
        p1 = compression_point(pav, pout)
        rated_dbm = rated_output(pav, pout, rated)
    except RecordError as exc:
        raise RecordError(f"{os.fspath(sweep_path)}: {exc}") from None
    try:
        ip3 = intercept(ptone, samples)
    except RecordError as exc:
        raise RecordError(f"{os.fspath(twotone_path)}: {exc}") from None
    return {**p1, **ip3, "pout_rated_dbm": rated_dbm}


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="python3 -m meas.linearity",
        description="Output P1dB, OIP3 and the output power at the rated drive from the model "
                    "testbench's power sweep and two-tone records.")
    ap.add_argument("--sweep", required=True, help="single-tone sweep record")
    ap.add_argument("--twotone", required=True, help="two-tone record")
    ap.add_argument("--rated", type=float, default=2.0, help="rated drive, dBm available")
    args = ap.parse_args(argv)
    try:
        res = measure(args.sweep, args.twotone, args.rated)
    except RecordError as exc:
        print(f"meas.linearity: refused: {exc}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {res[name]:.6g}")
    print(f"IM3 region: {res['ptone_low_dbm']:g} to {res['ptone_high_dbm']:g} dBm a tone in "
          f"({res['levels']} levels), slope {res['slope']:.3f} dB/dB "
          f"({res['slope_min']:.3f} to {res['slope_max']:.3f} level to level)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
