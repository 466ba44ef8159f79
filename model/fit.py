#!/usr/bin/env python3
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.steps import R0, measure, read_schedule  # noqa: E402
from meas.waveform import RecordError  # noqa: E402

MIN_LEVELS = 6
RATED_GAP_DB = 0.5
REACH_BELOW_DB = 10.0
REACH_ABOVE_DB = 3.0
MAX_EVALUATIONS = 4000

# Bounds of the fitted parameters; a fit that ends on one is refused.
GAIN_BOUNDS = (0.01, 100.0)
VSAT_BOUNDS = (0.01, 10.0)       # V peak
P_BOUNDS = (0.2, 20.0)
DROOP_BOUNDS = (1e-3, 0.9)
KNEE_BOUNDS = (1e-3, 10.0)       # V peak, A_DROOP and A_SOFT
PHI_BOUNDS = (-math.pi, math.pi)
PINNED = 1e-4                    # distance to a bound, in log units or radians
FLAT = 1e-6                      # smallest to largest singular value of the fit's Jacobian
STARTS = 12                      # knees tried over the levels, for the solver's start

PARAMS = [
    ("GAIN", "small-signal voltage gain |y|/|x|"),
    ("VSAT", "saturated output amplitude, V peak into 50 ohm"),
    ("P", "Rapp smoothness"),
    ("DROOP", "small-signal compression, fraction of the drive"),
    ("A_DROOP", "input amplitude at half of DROOP, V peak"),
    ("PHI_SOFT", "AM-PM of the Saleh term, rad"),
    ("A_SOFT", "input amplitude at half of PHI_SOFT, V peak"),
    ("PHI_SAT", "AM-PM added in full saturation, rad"),
]
TABLE_HEADER = "pav_dbm,pout_dbm,phase_deg,pdc_mw"


class FitError(ValueError):
    pass


@dataclass
class Fit:
    gain: float
    vsat: float
    p: float
    droop: float
    a_droop: float
    phi_soft: float
    a_soft: float
    phi_sat: float
    am_am_residual_db: np.ndarray
    am_pm_residual_deg: np.ndarray

    def values(self):
        return [self.gain, self.vsat, self.p, self.droop, self.a_droop, self.phi_soft,
                self.a_soft, self.phi_sat]

    def figures(self):
        am_am = self.am_am_residual_db
        am_pm = self.am_pm_residual_deg
        out = {name: value for (name, _), value in zip(PARAMS, self.values())}
        out.update({
            "am_am_rms_db": float(np.sqrt(np.mean(am_am ** 2))),
            "am_am_max_db": float(np.max(np.abs(am_am))),
            "am_pm_rms_deg": float(np.sqrt(np.mean(am_pm ** 2))),
            "am_pm_max_deg": float(np.max(np.abs(am_pm))),
        })
        return out


# MODEL EQUATIONS

def rapp(a, gain, vsat, p):
    """Rapp's curve: |y| for a drive amplitude a (V peak)."""
    return gain * a / (1.0 + (gain * a / vsat) ** (2.0 * p)) ** (1.0 / (2.0 * p))


def knee(a, a_half):
    """Saleh's shape, rising from 0 to 1 in a^2 and at 1/2 for a = a_half."""
    return a ** 2 / (a ** 2 + a_half ** 2)


def drive(a, droop, a_droop):
    """The input amplitude after the small-signal compression."""
    return a * (1.0 - droop * knee(a, a_droop))


def am_am(a, gain, vsat, p, droop, a_droop):
    return rapp(drive(a, droop, a_droop), gain, vsat, p)


def compression(a, gain, vsat, p, droop, a_droop):
    """1 - |y| / (GAIN u) of the Rapp curve, from 0 at small signal to 1 in full saturation."""
    ratio = gain * drive(a, droop, a_droop) / vsat
    return 1.0 - (1.0 + ratio ** (2.0 * p)) ** (-1.0 / (2.0 * p))


def am_pm(a, phi_soft, a_soft, phi_sat, saturation):
    """Phase of y against x in radians, zero at small signal; saturation is compression(a)."""
    return phi_soft * knee(a, a_soft) + phi_sat * saturation


def power_dbm(y):
    return 10.0 * np.log10(np.asarray(y) ** 2 / (2.0 * R0) / 1e-3)


# LEVEL CHECKS

def check_levels(levels, rated):
    levels = sorted(levels)
    if not math.isfinite(rated):
        raise FitError(f"rated drive {rated} dBm is not a number")
    if len(levels) < MIN_LEVELS:
        raise FitError(f"{len(levels)} drive levels; at least {MIN_LEVELS} are needed")
    for level in levels:
        if abs(level - rated) <= RATED_GAP_DB:
            raise FitError(
                f"level {level:g} dBm is within {RATED_GAP_DB:g} dB of the rated drive "
                f"{rated:g} dBm, which the model must predict and not fit")
    if levels[0] > rated - REACH_BELOW_DB or levels[-1] < rated + REACH_ABOVE_DB:
        raise FitError(
            f"levels span {levels[0]:g} to {levels[-1]:g} dBm; they must reach "
            f"{REACH_BELOW_DB:g} dB below and {REACH_ABOVE_DB:g} dB above the rated drive "
            f"{rated:g} dBm")


# SOLVER

def check_data(what, a, values):
    if a.size != values.size or not (np.all(np.isfinite(a)) and np.all(np.isfinite(values))):
        raise FitError(f"{what} fit refused: input amplitudes and data must be finite and "
                       f"of one length")
    if not np.all(a > 0):
        raise FitError(f"{what} fit refused: input amplitudes must be positive")


def solve(what, names, natural, residual, start, bounds, max_evaluations):
    """least_squares within bounds, refusing what did not converge to one clear minimum.

    The parameters are solved for as theta, and natural(theta) gives them in their own units.
    """
    lower = np.array([b[0] for b in bounds])
    upper = np.array([b[1] for b in bounds])
    start = np.clip(start, lower + 10 * PINNED, upper - 10 * PINNED)
    try:
        res = least_squares(residual, start, bounds=(lower, upper), method="trf",
                            x_scale="jac", max_nfev=max_evaluations)
    except (ValueError, FloatingPointError) as exc:
        raise FitError(f"{what} fit failed: {exc}") from None
    values = ", ".join(f"{n} {v:.4g}" for n, v in zip(names, natural(res.x)))

    # SOLVER STATUS
    if res.status <= 0 or not res.success:
        raise FitError(
            f"{what} fit did not converge (solver status {res.status}: {res.message})")
    if not (np.all(np.isfinite(res.x)) and np.all(np.isfinite(res.fun))):
        raise FitError(f"{what} fit did not converge: non-finite parameters ({values})")

    # PINNED AT A BOUND
    pinned = (res.x - lower < PINNED) | (upper - res.x < PINNED) | (res.active_mask != 0)
    if pinned.any():
        which = ", ".join(names[k] for k in np.flatnonzero(pinned))
        raise FitError(f"{what} fit did not converge: {which} pinned at a bound ({values})")

    # A flat direction of the cost means that the levels leave a parameter open, as for an
    # amplifier that never compresses; the solver then stops anywhere along it.
    _, singular, directions = np.linalg.svd(res.jac, full_matrices=False)
    if singular[-1] <= FLAT * singular[0]:
        which = names[int(np.argmax(np.abs(directions[-1])))]
        raise FitError(
            f"{what} fit did not converge: the levels do not determine {which} ({values})")
    return res


def fit_am_am(a, pout_dbm, max_evaluations=MAX_EVALUATIONS):
    """GAIN, VSAT, P, DROOP, A_DROOP by least squares on the output power in dB."""
    a = np.asarray(a, dtype=float)
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    check_data("AM-AM", a, pout_dbm)
    y = np.sqrt(2.0 * R0 * 1e-3 * 10.0 ** (pout_dbm / 10.0))
    lowest = np.argmin(a)

    def residual(theta):
        return power_dbm(am_am(a, *np.exp(theta))) - pout_dbm

    # Start from the best droop knee on a grid over the levels' amplitudes, because the solver
    # alone can settle with the droop folded into the Rapp knee.
    best = None
    for a_droop in np.geomspace(a.min(), a.max(), STARTS):
        start = np.log([y[lowest] / a[lowest], 1.2 * y.max(), 2.0, 0.1, a_droop])
        cost = float(np.sum(residual(start) ** 2))
        if best is None or cost < best[0]:
            best = (cost, start)
    bounds = [np.log(GAIN_BOUNDS), np.log(VSAT_BOUNDS), np.log(P_BOUNDS), np.log(DROOP_BOUNDS),
              np.log(KNEE_BOUNDS)]
    res = solve("AM-AM", [name for name, _ in PARAMS[:5]], np.exp, residual, best[1], bounds,
                max_evaluations)
    return (*np.exp(res.x), res.fun)


def fit_am_pm(a, phase_rad, amplitude_params, max_evaluations=MAX_EVALUATIONS):
    """PHI_SOFT, A_SOFT, PHI_SAT on the phase referred to the lowest level's; so is the model's.

    amplitude_params are GAIN, VSAT, P, DROOP, A_DROOP from the AM-AM fit. The start is the best
    A_SOFT on a grid, with both PHI solved for directly, as the phase is linear in them.
    """
    a = np.asarray(a, dtype=float)
    phase_rad = np.asarray(phase_rad, dtype=float)
    check_data("AM-PM", a, phase_rad)
    order = np.argsort(a)
    a = a[order]
    shift = phase_rad[order]
    shift = shift - shift[0]
    saturation = compression(a, *amplitude_params)

    def natural(theta):
        return theta[0], math.exp(theta[1]), theta[2]

    def residual(theta):
        phi_soft, a_soft, phi_sat = natural(theta)
        curve = am_pm(a, phi_soft, a_soft, phi_sat, saturation)
        return curve - curve[0] - shift

    # STARTING KNEE
    best = None
    for a_soft in np.geomspace(a[0], a[-1], STARTS):
        shapes = np.column_stack([knee(a, a_soft) - knee(a[0], a_soft),
                                  saturation - saturation[0]])
        phis, *_ = np.linalg.lstsq(shapes, shift, rcond=None)
        phis = np.clip(phis, 0.9 * PHI_BOUNDS[0], 0.9 * PHI_BOUNDS[1])
        cost = float(np.sum((shapes @ phis - shift) ** 2))
        if best is None or cost < best[0]:
            best = (cost, [phis[0], math.log(a_soft), phis[1]])

    bounds = [PHI_BOUNDS, np.log(KNEE_BOUNDS), PHI_BOUNDS]
    res = solve("AM-PM", [name for name, _ in PARAMS[5:]], natural, residual,
                np.array(best[1]), bounds, max_evaluations)
    residual_rad = np.empty_like(res.fun)
    residual_rad[order] = res.fun
    return (*natural(res.x), residual_rad)


def fit_steps(steps, max_evaluations=MAX_EVALUATIONS):
    """Both fits on every measured step; the input amplitude is half the measured EMF."""
    a = np.array([abs(s.emf) / 2.0 for s in steps])
    pout_dbm = np.array([s.pout_dbm for s in steps])
    phase_rad = np.radians([s.phase_deg for s in steps])
    *amplitude_params, am_am_residual = fit_am_am(a, pout_dbm, max_evaluations)
    *phase_params, am_pm_residual = fit_am_pm(a, phase_rad, amplitude_params, max_evaluations)
    return Fit(*(float(v) for v in (*amplitude_params, *phase_params)),
               np.asarray(am_am_residual), np.degrees(am_pm_residual))


# OUTPUT FILES

def params_text(corner, fit):
    values = fit.values()
    lines = [f"// Written by model/fit.py from the stepped-drive run at corner {corner}; "
             f"not edited by hand."]
    for (name, comment), value in zip(PARAMS, values):
        lines.append(f"localparam real {name:<8} = {value:.10g};  // {comment}")
    return "\n".join(lines) + "\n"


def table_text(steps):
    lines = [TABLE_HEADER]
    for s in sorted(steps, key=lambda s: s.pav_dbm):
        lines.append(f"{s.pav_dbm:.10g},{s.pout_dbm:.10g},{s.phase_deg:.10g},{s.pdc_mw:.10g}")
    return "\n".join(lines) + "\n"


def write_file(path, text):
    """Write through a temporary file, so that a reader never sees half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def run(record, schedule, corner, rated, params_path, table_path):
    if not re.fullmatch(r"[A-Za-z0-9_]+", corner):
        raise FitError(f"corner {corner!r} is not a corner name")
    check_levels([w.level_dbm for w in read_schedule(schedule)], rated)
    steps = measure(record, schedule)
    fit = fit_steps(steps)
    write_file(params_path, params_text(corner, fit))
    write_file(table_path, table_text(steps))
    return steps, fit


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model/fit.py",
        description="AM-AM and AM-PM of the envelope model fitted to a stepped-drive transistor run.")
    parser.add_argument("--record", required=True, help="wrdata record of the stepped drive")
    parser.add_argument("--schedule", required=True, help="levels and their windows")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--rated", type=float, default=2.0, help="rated available drive, dBm")
    parser.add_argument("--params", required=True, help="include file to write")
    parser.add_argument("--table", required=True, help="CSV of the measured steps to write")
    args = parser.parse_args(argv)
    try:
        _, fit = run(args.record, args.schedule, args.corner, args.rated, args.params,
                     args.table)
    except (RecordError, FitError, OSError) as exc:
        print(f"fit.py: refused: {exc}", file=sys.stderr)
        return 2
    for name, value in fit.figures().items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
