#!/usr/bin/env python3
# Writes doc/sweeps_tables.md and doc/sweeps_*.png: the model's sweeps against transistor check points.
from __future__ import annotations

import argparse
import importlib.util
import json
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import linearity  # noqa: E402
from meas.steps import measure as measure_steps  # noqa: E402
from meas.waveform import RecordError, phasor, read_wrdata, require_stop  # noqa: E402
from model.fit import PARAMS  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

F0 = bench.F0
R0 = 50.0
CORNERS = ["tt", "ss_hot", "ff_cold"]
TONE_DBM = [-8.0, 2.0, 7.0]              # single tone, available; none is a level of the fit
TWOTONE_DBM = [-20.0, -12.0, -4.0]       # a tone, available
LEVEL_TOLERANCE_DB = 0.05

# TWO-TONE TIMING
# 100 ns holds whole cycles of both tones and of both IM3 products, so their bins are orthogonal.
F_LOW = 28.000e9
F_HIGH = 28.010e9
F_IM3_LOW = 2 * F_LOW - F_HIGH
F_IM3_HIGH = 2 * F_HIGH - F_LOW
TWOTONE_RAMP = 0.5e-9
TWOTONE_SETTLE = 15e-9
TWOTONE_WINDOW = 100e-9
RECORD_FROM = 14.5e-9                    # wrdata starts here, a little before the window
STEPS_PER_PERIOD = 100                   # of the lower tone, as in the power bench


class SweepError(RuntimeError):
    pass


# FOLDERS OF THE SIGN-OFF RUN

def corner_inputs(run, corner):
    """The files that the model bench left for one corner; a missing one is an error."""
    folder = Path(run) / "spec" / "model" / corner
    files = {
        "header": folder / "header.spice",
        "cells": folder / "cells.spice",
        "steps": folder / "steps.csv",
        "params": folder / "model" / "pa_model_params.svh",
        "sweep": folder / "model" / "pa_model_sweep.txt",
        "twotone": folder / "model" / "pa_model_twotone.txt",
        "rated": folder / "rated" / "steps.txt",
        "rated_schedule": folder / "rated" / "steps.sched",
    }
    if not folder.is_dir():
        raise SweepError(f"the model run left no folder {folder}")
    missing = [str(p.relative_to(folder)) for p in files.values() if not p.is_file()]
    if missing:
        raise SweepError(f"the model run left no {', '.join(missing)} in {folder}")
    return files


def spice_folder(run):
    folder = (Path(run) / "spice").resolve()
    if not (folder / ".spiceinit").is_file():
        raise SweepError(f"{folder} holds no .spiceinit (the kit's OSDI models)")
    return folder


# RUN FOLDERS

def copy_circuit(folder, inputs, deck):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(inputs["header"], folder / "header.spice")
    shutil.copy(inputs["cells"], folder / "cells.spice")
    shutil.copy(ROOT / "cells" / "pa28.sp", folder)
    shutil.copy(ROOT / "benches" / deck, folder)


def prepare_tone(folder, inputs, level):
    """One level held as the model bench's rated run is."""
    copy_circuit(folder, inputs, "model_steps.sp")
    points, schedule, tstop = bench.drive([level], bench.RATED_SETTLE, 0, bench.RATED_PERIODS)
    with open(folder / "drive.inc", "w") as fh:
        fh.write("Venv env 0 pwl(\n")
        for t, v in points:
            fh.write(f"+ {t:.9e} {v:.9f}\n")
        fh.write("+ )\n")
        fh.write(f".csparam drive_tstop={tstop:.9e}\n")
    with open(folder / "steps.sched", "w") as fh:
        fh.write("level_dbm t0_s t1_s\n")
        for lvl, t0, t1 in schedule:
            fh.write(f"{lvl:g} {t0:.12e} {t1:.12e}\n")
    return "model_steps.sp"


def prepare_twotone(folder, inputs, ptone, tones=2, steps_per_period=STEPS_PER_PERIOD):
    """Each tone's EMF ramped over TWOTONE_RAMP, then held; tones=1 drops the upper tone."""
    copy_circuit(folder, inputs, "model_twotone.sp")
    amplitude = bench.emf_peak(ptone)
    stop = TWOTONE_SETTLE + TWOTONE_WINDOW + 1 / F0
    with open(folder / "drive.inc", "w") as fh:
        fh.write(f".param tone2={1 if tones == 2 else 0}\n")
        fh.write("Venv env 0 pwl(\n")
        fh.write(f"+ 0 0\n+ {TWOTONE_RAMP:.9e} {amplitude:.9f}\n+ {stop:.9e} {amplitude:.9f}\n")
        fh.write("+ )\n")
        fh.write(f".csparam drive_tstart={RECORD_FROM:.9e}\n")
        fh.write(f".csparam drive_steps={steps_per_period:d}\n")
        fh.write(f".csparam drive_tstop={stop:.9e}\n")
    return "model_twotone.sp"


def run_ngspice(folder, deck, spice):
    """One ngspice process on one thread; any error line or a non-zero exit fails the run."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice))
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, env=env).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "aborted" in line.lower()]
    if rc != 0 or bad:
        raise SweepError(f"ngspice failed in {folder} (exit {rc}): {bad[:3]}")
    return time.monotonic() - start


# TRANSISTOR CHECK POINTS

def measure_tone(folder):
    step = measure_steps(folder / "steps.txt", folder / "steps.sched")[0]
    return {"pav_dbm": step.pav_dbm, "pout_dbm": step.pout_dbm,
            "phase_deg": math.degrees(np.angle(step.out / step.emf))}


def dbm(amplitude):
    return 10.0 * math.log10(abs(amplitude) ** 2 / (2.0 * R0) / 1e-3)


def measure_twotone(folder, ptone, tones=2):
    """Tone and IM3 output powers over the window, and the same bins read on the source EMF.

    The EMF's value is exact at every time stamp, so what its IM3 bins hold is the error of
    integrating on ngspice's uneven grid alone.
    """
    rec = read_wrdata(folder / "twotone.txt", 2)
    if [name.lower() for name in rec.names] != ["v(emf)", "v(rfout)"]:
        raise RecordError(
            f"{rec.path}: vectors {' '.join(rec.names)!r}; expected 'v(emf) v(rfout)'")
    t = rec.x
    emf, out = rec.columns
    t0 = TWOTONE_SETTLE
    t1 = t0 + TWOTONE_WINDOW
    require_stop(t, t1, rec.path)
    if t[0] > t0:
        raise RecordError(f"{rec.path}: the record starts at {t[0]:.6g} s, after the window")

    bins = {"low": F_LOW, "high": F_HIGH, "im3_low": F_IM3_LOW, "im3_high": F_IM3_HIGH}
    source = {k: phasor(t, emf, f, t0, t1) / 2.0 for k, f in bins.items()}   # incident wave
    load = {k: phasor(t, out, f, t0, t1) for k, f in bins.items()}
    driven = ["low", "high"] if tones == 2 else ["low"]
    for k in driven:
        pav = dbm(source[k])
        if abs(pav - ptone) > LEVEL_TOLERANCE_DB:
            raise RecordError(
                f"{rec.path}: the {k} tone measures {pav:.3f} dBm available, scheduled "
                f"{ptone:g} dBm")
    result = {"ptone_dbm": ptone, "points": int(t.size)}
    for k in bins:
        result[f"out_{k}_dbm"] = dbm(load[k]) if abs(load[k]) > 0 else -math.inf
        result[f"src_{k}_dbm"] = dbm(source[k]) if abs(source[k]) > 0 else -math.inf
    return result


# THE MODEL'S RECORDS

def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) >= 5 and parts[:2] == ["localparam", "real"] and parts[3] == "=":
            values[parts[2]] = float(parts[4].rstrip(";"))
    names = [name for name, _ in PARAMS]
    if sorted(values) != sorted(names):
        raise SweepError(f"{path}: parameters {sorted(values)}; expected {', '.join(names)}")
    return values


def read_steps(path):
    rows = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if rows.shape[1] != 4 or rows.shape[0] < 2:
        raise SweepError(f"{path}: expected rows of pav_dbm,pout_dbm,phase_deg,pdc_mw")
    return {"pav_dbm": rows[:, 0], "pout_dbm": rows[:, 1], "phase_deg": rows[:, 2]}


def model_curves(inputs):
    """The model's sweeps and figures and the fitted steps, AM-PM referred to the lowest step.

    The fit refers the transistors' phase to its lowest level, and the model's phase to the
    same input amplitude, so both are plotted and tabled against that level.
    """
    pav, pout, phase = linearity.read_sweep(inputs["sweep"])
    ptone, samples = linearity.read_twotone(inputs["twotone"])
    figures = linearity.measure(inputs["sweep"], inputs["twotone"], bench.RATED_DBM)
    amplitudes = linearity.products(samples)
    steps = read_steps(inputs["steps"])
    reference_dbm = float(steps["pav_dbm"][0])
    if not pav[0] <= reference_dbm <= pav[-1]:
        raise SweepError(f"{inputs['sweep']}: the sweep does not reach {reference_dbm:g} dBm")
    model_reference = float(np.interp(reference_dbm, pav, phase))
    return {
        "params": read_params(inputs["params"]),
        "pav_dbm": pav,
        "pout_dbm": pout,
        "ampm_deg": phase - model_reference,
        "ptone_dbm": ptone,
        "tone_dbm": linearity.dbm(np.minimum(amplitudes["tone_lower"], amplitudes["tone_upper"])),
        "im3_low_dbm": linearity.dbm(amplitudes["im3_lower"]),
        "im3_high_dbm": linearity.dbm(amplitudes["im3_upper"]),
        "op1db_dbm": figures["op1db_dbm"],
        "oip3_dbm": figures["oip3_dbm"],
        "g0_db": figures["g0_db"],
        "im3_region_dbm": (figures["ptone_low_dbm"], figures["ptone_high_dbm"]),
        "reference_dbm": reference_dbm,
        "steps_pav_dbm": steps["pav_dbm"],
        "steps_pout_dbm": steps["pout_dbm"],
        "steps_ampm_deg": steps["phase_deg"] - steps["phase_deg"][0],
        "steps_reference_deg": float(steps["phase_deg"][0]),
        "rated_pout_dbm": measure_steps(inputs["rated"], inputs["rated_schedule"])[0].pout_dbm,
    }


def model_tone(model, pav):
    if not model["pav_dbm"][0] <= pav <= model["pav_dbm"][-1]:
        raise SweepError(f"the model's sweep does not reach {pav:g} dBm")
    return (float(np.interp(pav, model["pav_dbm"], model["pout_dbm"])),
            float(np.interp(pav, model["pav_dbm"], model["ampm_deg"])))


def model_twotone(model, ptone):
    hit = np.flatnonzero(np.abs(model["ptone_dbm"] - ptone) < 1e-9)
    if hit.size == 0:
        raise SweepError(f"the model's two-tone sweep has no level at {ptone:g} dBm a tone")
    i = int(hit[0])
    return (float(model["tone_dbm"][i]),
            float(max(model["im3_low_dbm"][i], model["im3_high_dbm"][i])))


def intercept(tone_dbm, im3_dbm):
    return tone_dbm + (tone_dbm - im3_dbm) / 2.0


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


# JOBS

def plan(out, corners, inputs, floor_corner):
    """(key, folder, prepare) for every transistor run, the longest first."""
    jobs = []
    for corner in corners:
        if corner not in inputs:
            continue
        for ptone in TWOTONE_DBM:
            folder = out / corner / f"twotone_{ptone:g}"
            jobs.append(((corner, "twotone", ptone), folder,
                         lambda f=folder, c=corner, p=ptone: prepare_twotone(f, inputs[c], p)))
    if floor_corner in inputs:
        low = TWOTONE_DBM[0]
        folder = out / floor_corner / f"halved_{low:g}"
        jobs.insert(0, ((floor_corner, "halved", low), folder,
                        lambda f=folder: prepare_twotone(f, inputs[floor_corner], low, 2,
                                                         2 * STEPS_PER_PERIOD)))
        folder = out / floor_corner / f"onetone_{low:g}"
        jobs.append(((floor_corner, "onetone", low), folder,
                     lambda f=folder: prepare_twotone(f, inputs[floor_corner], low, 1)))
    for corner in corners:
        if corner not in inputs:
            continue
        for level in TONE_DBM:
            folder = out / corner / f"tone_{level:g}"
            jobs.append(((corner, "tone", level), folder,
                         lambda f=folder, c=corner, p=level: prepare_tone(f, inputs[c], p)))
    return jobs


def run_job(job, spice):
    key, folder, prepare = job
    if folder.exists():
        shutil.rmtree(folder)
    deck = prepare()
    seconds = run_ngspice(folder, deck, spice)
    kind = key[1]
    if kind == "tone":
        result = measure_tone(folder)
    else:
        result = measure_twotone(folder, key[2], 1 if kind == "onetone" else 2)
    result["seconds"] = seconds
    return result


def run_all(jobs, spice, workers):
    results = {}
    failures = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [(job[0], job[1], pool.submit(run_job, job, spice)) for job in jobs]
        for key, folder, future in futures:
            try:
                results[key] = future.result()
                print(f"{key[0]} {key[1]} {key[2]:g} dBm: {results[key]['seconds']:.0f} s",
                      flush=True)
            except (SweepError, RecordError, OSError) as exc:
                failures[key] = str(exc)
                print(f"{key[0]} {key[1]} {key[2]:g} dBm: FAILED: {exc}", file=sys.stderr,
                      flush=True)
    return results, failures


# FIGURES

COLOURS = {"tt": "black", "ss_hot": "tab:red", "ff_cold": "tab:blue"}
SWEEP_RANGE = (-20.0, 10.0)              # dBm available, single tone
TWOTONE_RANGE = (-30.0, 5.0)             # dBm a tone


def colour(corner):
    return COLOURS.get(corner, "tab:green")


def checks(record, corner, kind):
    found = sorted((key[2], value) for key, value in record["results"].items()
                   if key[0] == corner and key[1] == kind)
    return [level for level, _ in found], [value for _, value in found]


def legend_keys(ax, corners, place):
    from matplotlib.lines import Line2D
    keys = [Line2D([], [], color=colour(c), lw=1.4, label=c) for c in corners]
    keys += [Line2D([], [], color="grey", lw=1.4, label="model"),
             Line2D([], [], color="grey", ls="none", marker="o", mfc="none", ms=4,
                    label="transistors, fitted steps"),
             Line2D([], [], color="grey", ls="none", marker="D", ms=5,
                    label="transistors, check points")]
    ax.legend(handles=keys, loc=place, fontsize=7, frameon=False)


def caption(fig, record, what):
    fig.suptitle(what, fontsize=9)
    fig.text(0.01, 0.01, f"make sweeps at {record['provenance']['commit']}: model (lines) and "
             f"transistors (markers), extracted core, schematic networks", fontsize=6.5,
             color="dimgrey")


def figure_power(record, models, path):
    import matplotlib.pyplot as plt
    fig, (ax_out, ax_gain) = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100)
    for corner, m in models.items():
        c = colour(corner)
        keep = (m["pav_dbm"] >= SWEEP_RANGE[0] - 1e-9) & (m["pav_dbm"] <= SWEEP_RANGE[1] + 1e-9)
        pav = m["pav_dbm"][keep]
        ax_out.plot(pav, m["pout_dbm"][keep], color=c, lw=1.2)
        ax_gain.plot(pav, m["pout_dbm"][keep] - pav, color=c, lw=1.2)
        ax_out.plot(m["steps_pav_dbm"], m["steps_pout_dbm"], "o", mfc="none", color=c, ms=4)
        ax_gain.plot(m["steps_pav_dbm"], m["steps_pout_dbm"] - m["steps_pav_dbm"], "o",
                     mfc="none", color=c, ms=4)
        _, found = checks(record, corner, "tone")
        if found:
            pav = np.array([r["pav_dbm"] for r in found])
            pout = np.array([r["pout_dbm"] for r in found])
            ax_out.plot(pav, pout, "D", color=c, ms=5)
            ax_gain.plot(pav, pout - pav, "D", color=c, ms=5)
    ax_out.set_ylabel("output power (dBm)")
    ax_gain.set_ylabel("transducer gain (dB)")
    for ax in (ax_out, ax_gain):
        ax.set_xlabel("available input power (dBm)")
        ax.set_xlim(*SWEEP_RANGE)
        ax.grid(alpha=0.3)
    legend_keys(ax_out, list(models), "upper left")
    caption(fig, record, "Output power and gain at 28 GHz, 50 ohm source and load")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def figure_ampm(record, models, path):
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5), dpi=100)
    reference = None
    for corner, m in models.items():
        c = colour(corner)
        reference = m["reference_dbm"]
        keep = (m["pav_dbm"] >= SWEEP_RANGE[0] - 1e-9) & (m["pav_dbm"] <= SWEEP_RANGE[1] + 1e-9)
        ax.plot(m["pav_dbm"][keep], m["ampm_deg"][keep], color=c, lw=1.2)
        ax.plot(m["steps_pav_dbm"], m["steps_ampm_deg"], "o", mfc="none", color=c, ms=4)
        _, found = checks(record, corner, "tone")
        if found:
            ax.plot([r["pav_dbm"] for r in found],
                    [wrap_deg(r["phase_deg"] - m["steps_reference_deg"]) for r in found],
                    "D", color=c, ms=5)
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel(f"output phase against {reference:.0f} dBm drive (deg)")
    ax.set_xlim(*SWEEP_RANGE)
    ax.grid(alpha=0.3)
    legend_keys(ax, list(models), "upper left")
    caption(fig, record, "AM-PM at 28 GHz, 50 ohm source and load")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def figure_twotone(record, models, path):
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    fig, axes = plt.subplots(1, len(models), figsize=(7, 4.5), dpi=100, sharey=True,
                             squeeze=False)
    for ax, (corner, m) in zip(axes[0], models.items()):
        c = colour(corner)
        keep = ((m["ptone_dbm"] >= TWOTONE_RANGE[0] - 1e-9)
                & (m["ptone_dbm"] <= TWOTONE_RANGE[1] + 1e-9))
        ptone = m["ptone_dbm"][keep]
        im3 = np.maximum(m["im3_low_dbm"], m["im3_high_dbm"])[keep]
        ax.plot(ptone, m["tone_dbm"][keep], color=c, lw=1.2)
        ax.plot(ptone, im3, color=c, lw=1.2, ls="-.")

        # OIP3 asymptotes
        gain = float(m["tone_dbm"][0] - m["ptone_dbm"][0])
        iip3 = m["oip3_dbm"] - gain
        x = np.array([TWOTONE_RANGE[0], iip3])
        ax.plot(x, x + gain, color="grey", lw=0.7, ls="--")
        ax.plot(x, m["oip3_dbm"] + 3.0 * (x - iip3), color="grey", lw=0.7, ls="--")
        ax.plot([iip3], [m["oip3_dbm"]], "x", color="grey", ms=5)
        ax.annotate(f"OIP3 {m['oip3_dbm']:.1f} dBm", (iip3, m["oip3_dbm"]),
                    textcoords="offset points", xytext=(-62, 6), fontsize=7)

        levels, found = checks(record, corner, "twotone")
        if found:
            ax.plot(levels, [min(r["out_low_dbm"], r["out_high_dbm"]) for r in found], "o",
                    color=c, ms=5)
            ax.plot(levels, [max(r["out_im3_low_dbm"], r["out_im3_high_dbm"]) for r in found],
                    "D", color=c, ms=5)
        ax.set_title(corner, fontsize=9)
        ax.set_xlim(*TWOTONE_RANGE)
        ax.set_ylim(-90, 25)
        ax.grid(alpha=0.3)
    axes[0][0].set_ylabel("output power (dBm)")
    axes[0][len(models) // 2].set_xlabel("available power a tone (dBm)")
    keys = [Line2D([], [], color="grey", lw=1.2, label="model, each tone"),
            Line2D([], [], color="grey", lw=1.2, ls="-.", label="model, IM3"),
            Line2D([], [], color="grey", lw=0.7, ls="--", label="model, OIP3 lines"),
            Line2D([], [], color="grey", ls="none", marker="o", ms=5, label="transistors, tone"),
            Line2D([], [], color="grey", ls="none", marker="D", ms=5, label="transistors, IM3")]
    axes[0][0].legend(handles=keys, loc="lower right", fontsize=6.5, frameon=False)
    caption(fig, record, "Two tones at 28.000 and 28.010 GHz: weaker tone and stronger IM3 product")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# TABLES

COMPRESSION_DB = 1.0


def number(value, digits=2, sign=False):
    if value is None or not math.isfinite(value):
        return "n/a"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def stepped_op1db(m):
    """Output power where the fitted steps' gain is 1 dB under the gain at the lowest step."""
    pav = m["steps_pav_dbm"]
    gain = m["steps_pout_dbm"] - pav
    drop = gain - gain[0]
    beyond = np.flatnonzero(drop <= -COMPRESSION_DB)
    if beyond.size == 0:
        return None
    i = int(beyond[0])
    f = (-COMPRESSION_DB - drop[i - 1]) / (drop[i] - drop[i - 1])
    pin = pav[i - 1] + f * (pav[i] - pav[i - 1])
    return float(pin + gain[0] - COMPRESSION_DB)


def missing(record, key):
    return "run failed" if key in record["failures"] else "not run"


def tone_rows(record, corner, m):
    lines = []
    for level in TONE_DBM:
        key = (corner, "tone", level)
        if key not in record["results"]:
            lines.append(f"| one tone, {level:g} dBm | {missing(record, key)} | | | |")
            continue
        r = record["results"][key]
        pout, ampm = model_tone(m, r["pav_dbm"])
        tran = wrap_deg(r["phase_deg"] - m["steps_reference_deg"])
        lines += [
            f"| one tone, {level:g} dBm | Pout (dBm) | {number(pout)} | {number(r['pout_dbm'])} | "
            f"{number(pout - r['pout_dbm'], sign=True)} |",
            f"| | AM-PM (deg) | {number(ampm, 1)} | {number(tran, 1)} | "
            f"{number(ampm - tran, 1, sign=True)} |"]
    return lines


def twotone_rows(record, corner, m):
    lines = []
    for level in TWOTONE_DBM:
        key = (corner, "twotone", level)
        if key not in record["results"]:
            lines.append(f"| two tones, {level:g} dBm a tone | {missing(record, key)} | | | |")
            continue
        r = record["results"][key]
        tone, im3 = model_twotone(m, level)
        tone_tran = min(r["out_low_dbm"], r["out_high_dbm"])
        im3_tran = max(r["out_im3_low_dbm"], r["out_im3_high_dbm"])
        lines += [
            f"| two tones, {level:g} dBm a tone | weaker tone (dBm) | {number(tone)} | "
            f"{number(tone_tran)} | {number(tone - tone_tran, sign=True)} |",
            f"| | stronger IM3 (dBm) | {number(im3, 1)} | {number(im3_tran, 1)} | "
            f"{number(im3 - im3_tran, 1, sign=True)} |",
            f"| | IM3 low - high, transistors (dB) | | "
            f"{number(r['out_im3_low_dbm'] - r['out_im3_high_dbm'])} | |"]
    return lines


def floor_rows(record):
    corner = record["floor_corner"]
    level = TWOTONE_DBM[0]
    results = record["results"]

    base = results.get((corner, "twotone", level))
    lines = ["| figure | value |", "|---|---|"]
    floor = results.get((corner, "onetone", level))
    if floor is not None and base is not None:
        reading = max(floor["out_high_dbm"], floor["out_im3_low_dbm"], floor["out_im3_high_dbm"])
        least = min(max(r["out_im3_low_dbm"], r["out_im3_high_dbm"])
                    for k, r in results.items() if k[1] == "twotone")
        lines += [f"| lower tone alone at {level:g} dBm ({corner}): most in the upper tone's and "
                  f"IM3 bins (dBm) | {reading:.1f} |",
                  f"| least IM3 of the check points (dBm) | {least:.1f} |"]
    else:
        lines.append(f"| one-tone floor run | {missing(record, (corner, 'onetone', level))} |")
    halved = results.get((corner, "halved", level))
    if halved is not None and base is not None:
        tone_move = max(abs(halved[f"out_{k}_dbm"] - base[f"out_{k}_dbm"]) for k in ("low", "high"))
        im3_move = max(abs(halved[f"out_{k}_dbm"] - base[f"out_{k}_dbm"])
                       for k in ("im3_low", "im3_high"))
        lines += [f"| half the step at {level:g} dBm a tone ({corner}): tones moved (dB) | "
                  f"{tone_move:.3f} |",
                  f"| the same: IM3 moved (dB) | {im3_move:.2f} |"]
    else:
        lines.append(f"| halved-step run | {missing(record, (corner, 'halved', level))} |")
    return lines


def report(record, models, doc):
    doc.mkdir(parents=True, exist_ok=True)
    prov = record["provenance"]
    corners = record["corners"]
    if models:
        figure_power(record, models, doc / "sweeps_power.png")
        figure_ampm(record, models, doc / "sweeps_ampm.png")
        figure_twotone(record, models, doc / "sweeps_twotone.png")

    # RUN
    changed = (f"uncommitted changes to {', '.join(prov['changed'])}" if prov["changed"]
               else "no uncommitted change to the cells, benches, model, measurements, layout or "
                    "sign-off configuration")
    out = ["<!-- Written by model/sweeps.py (make sweeps) with doc/sweeps_*.png; "
           "not edited by hand. -->",
           "# Model sweeps: tables", "",
           "| run | |", "|---|---|",
           f"| model runs | `{record['model_run']}` |",
           f"| commit | {prov['commit']}, {changed} |",
           f"| ngspice | {prov['ngspice']}, one thread, {record['jobs']} check-point runs at once |",
           f"| check points | {record['seconds'] / 60:.1f} minutes |", ""]
    if "model_seconds" in record:
        out[-1:-1] = [f"| model runs | {record['model_seconds'] / 60:.1f} minutes |"]

    # PARAMETERS
    names = [name for name, _ in PARAMS]
    out += ["## Model parameters", "",
            "| corner | " + " | ".join(names) + " | OP1dB (dBm) | OIP3 (dBm) |",
            "|---" * (len(names) + 3) + "|"]
    for c, m in models.items():
        p = m["params"]
        out.append(f"| {c} | " + " | ".join(f"{p[n]:.4g}" for n in names) +
                   f" | {m['op1db_dbm']:.2f} | {m['oip3_dbm']:.2f} |")

    # CHECK POINTS
    for c in corners:
        out += ["", f"## {c}", ""]
        if c not in models:
            out.append(f"No model at {c}: {record['model_failures'].get(c, 'not run')}")
            continue
        m = models[c]
        op1db = stepped_op1db(m)
        base = record["results"].get((c, "twotone", TWOTONE_DBM[0]))
        oip3 = (intercept(min(base["out_low_dbm"], base["out_high_dbm"]),
                          max(base["out_im3_low_dbm"], base["out_im3_high_dbm"]))
                if base else None)
        out += ["| check point | figure | model | transistors | model - transistors |",
                "|---|---|---|---|---|"]
        out += tone_rows(record, c, m) + twotone_rows(record, c, m)
        out += [f"| OP1dB, model from -30 dBm, transistors from {m['steps_pav_dbm'][0]:.0f} dBm "
                f"| output (dBm) | "
                f"{number(m['op1db_dbm'])} | {number(op1db) if op1db else 'not reached'} | |",
                f"| OIP3, at {TWOTONE_DBM[0]:g} dBm a tone | output (dBm) | "
                f"{number(m['oip3_dbm'])} | {number(oip3)} | |"]

    # FLOOR AND FAILURES
    out += ["", "## Numeric floor", ""] + floor_rows(record)
    failed = {**{(c, "model", 0.0): v for c, v in record["model_failures"].items()},
              **record["failures"]}
    out += ["", "## Failed runs", ""]
    if failed:
        out += ["| run | reason |", "|---|---|"]
        out += [f"| {k[0]}, {k[1]}" + (f" at {k[2]:g} dBm" if k[1] != "model" else "") +
                f" | {v} |" for k, v in failed.items()]
    else:
        out.append(f"None of {len(record['results'])} transistor runs.")
    (doc / "sweeps_tables.md").write_text("\n".join(out) + "\n")


# RUN RECORD

def git(*args):
    res = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        raise SweepError(f"git {' '.join(args)} failed: {res.stderr.strip()}")
    return res.stdout.strip()


def provenance():
    changed = git("status", "--porcelain", "--untracked-files=no", "--", "cells", "benches",
                  "model", "meas", "signoff", "layout")
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    return {
        "commit": git("rev-parse", "--short=12", "HEAD"),
        "changed": [line[3:] for line in changed.splitlines()],
        "ngspice": next((line.strip("* ").split()[0] for line in version.splitlines()
                         if "ngspice-" in line), "ngspice"),
    }


def save_results(path, record):
    def plain(value):
        if isinstance(value, dict):
            return {(" ".join(map(str, k)) if isinstance(k, tuple) else k): plain(v)
                    for k, v in value.items()}
        if isinstance(value, np.ndarray):
            return value.tolist()
        return value

    path.write_text(json.dumps(plain(record), indent=1))


def load_results(path):

    record = json.loads(path.read_text())

    def keyed(table):
        out = {}
        for k, v in table.items():
            corner, kind, level = k.split(" ")
            out[(corner, kind, float(level))] = v
        return out
    record["results"] = keyed(record["results"])
    record["failures"] = keyed(record["failures"])
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model/sweeps.py",
        description="Transistor check points against the model's sweeps at each corner; "
                    "writes doc/sweeps_tables.md and doc/sweeps_*.png.")
    parser.add_argument("--run", required=True,
                        help="folder of `signoff sim signoff/pa.toml model --out FOLDER`")
    parser.add_argument("--out", default="build/sweeps/checks", help="folder for the runs")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--floor-corner", default="tt",
                        help="corner of the one-tone and halved-step runs")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once")
    parser.add_argument("--doc", default="doc", help="folder for the tables and the figures")
    parser.add_argument("--model-seconds", help="file holding the model run's time in seconds")
    parser.add_argument("--no-run", action="store_true",
                        help="rewrite the document from the last run's results")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    results_path = out / "results.json"
    corners = [c for c in args.corners.split(",") if c]

    if args.no_run:
        record = load_results(results_path)
        corners = record["corners"]
    else:
        start = time.monotonic()
        record = {"provenance": provenance(), "corners": corners, "model_run": args.run,
                  "floor_corner": args.floor_corner, "jobs": args.jobs,
                  "model_failures": {}}
        inputs = {}
        for corner in corners:
            try:
                inputs[corner] = corner_inputs(args.run, corner)
            except SweepError as exc:
                record["model_failures"][corner] = str(exc)
        spice = spice_folder(args.run)
        out.mkdir(parents=True, exist_ok=True)
        results, failures = run_all(plan(out, corners, inputs, args.floor_corner), spice,
                                    args.jobs)
        record["results"] = results
        record["failures"] = failures
        record["seconds"] = time.monotonic() - start
        if args.model_seconds:
            record["model_seconds"] = float(Path(args.model_seconds).read_text())
        save_results(results_path, record)

    models = {}
    for corner in corners:
        if corner in record["model_failures"]:
            continue
        try:
            models[corner] = model_curves(corner_inputs(args.run, corner))
        except (SweepError, RecordError, OSError) as exc:
            record["model_failures"][corner] = str(exc)
    report(record, models, Path(args.doc))
    failed = record["failures"] or record["model_failures"]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SweepError, RecordError, OSError) as exc:
        print(f"model/sweeps.py: {exc}", file=sys.stderr)
        sys.exit(2)
