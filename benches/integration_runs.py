import argparse
import os
import re
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.timing import period_mean  # noqa: E402
from meas.touchstone import bandwidth, db, write_s2p  # noqa: E402
from meas.twoport import at, read_sp, stability  # noqa: E402
from meas.waveform import RecordError, read_wrdata  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

CONFIG = "signoff/datasheet/pa_datasheet.toml"
RUNS = "build/datasheet"
DOC = "doc/integration-runs.md"
TOUCHSTONE = "doc/touchstone"
GENERATOR = "benches/integration_runs.py"
F0 = 28e9
BAND = (1e9, 60e9)
COLOURS = {"tt": "black", "ss_cold": "tab:purple", "ss_hot": "tab:red",
           "ff_cold": "tab:blue", "ff_hot": "tab:green"}
MAX_PNG_BYTES = 100_000
EXTRACTED = "* {cell}, extracted by Magic"
DRAWN = ("pa_core", "pa_det")

# bench, make target, deck
BENCHES = [
    ("sparam", "touchstone", "benches/sparam.sp"),
    ("harmonics", "harmonics", "benches/harmonics.sp"),
    ("pd_timing", "pdtiming", "benches/pd_timing.sp"),
    ("det_timing", "dettiming", "benches/det_timing.sp"),
]


def read_text(path):
    return open(path).read() if os.path.isfile(path) else ""


class Run:
    """One bench at one corner, read from its folder under build/datasheet."""

    def __init__(self, bench, corner):
        self.bench = bench
        self.corner = corner
        base = os.path.join(RUNS, bench)
        self.folder = os.path.join(base, corner, "spec", bench, corner)
        self.seconds = read_text(os.path.join(base, f"{corner}.seconds")).strip()
        self.commit = read_text(os.path.join(base, "commit")).strip()
        self.values = {}
        self.where = ""
        self.core = ""
        self.error = ""
        self.ran = os.path.isdir(self.folder) or bool(self.seconds)
        if self.ran:
            try:
                self.read()
            except (OSError, RecordError) as exc:
                self.error = str(exc)

    def read(self):
        if not self.seconds:
            raise RecordError("the run did not finish: no time recorded")
        log = os.path.join(self.folder, "run.log")
        if not os.path.isfile(log):
            raise RecordError(f"{log} is missing")
        text = read_text(log)

        # NGSPICE'S OWN COMPLAINTS
        bad = [line for line in text.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()
               or "timestep too small" in line.lower() or line.rstrip().endswith("failed!")]
        if bad:
            raise RecordError(f"ngspice: {bad[0].strip()[:120]}")
        head = read_text(os.path.join(self.folder, "run.sp")).splitlines()
        self.where = head[0].lstrip("* ").replace("run at ", "") if head else ""
        cells = read_text(os.path.join(self.folder, "cells.spice"))
        self.core = ", ".join(c for c in DRAWN if EXTRACTED.format(cell=c) in cells) or "none"

        # FIGURES OF THE DECK AND ITS POST STEP
        post = read_text(os.path.join(self.folder, "post.log"))
        for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text + "\n" + post, flags=re.M):
            try:
                self.values[name] = float(value)
            except ValueError:
                continue
        refused = re.search(r"refused: (.*)", post + read_text(
            os.path.join(RUNS, self.bench, f"{self.corner}.log")))
        if refused:
            raise RecordError(refused.group(1).strip()[:160])
        if not post.strip():
            raise RecordError("the post step printed no figures")

    def need(self, *names):
        missing = [name for name in names if name not in self.values]
        if missing:
            raise RecordError(f"no figure {', '.join(missing)}")
        return [self.values[name] for name in names]

    def status(self):
        if not self.ran:
            return "not run"
        return f"FAILED: {self.error}" if self.error else "done"


# PLOTS

def save(fig, name, note):
    lines = textwrap.wrap(note, 110)
    fig.text(0.99, 0.01, "\n".join(lines), ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.035 * len(lines), 1, 1))
    path = os.path.join("doc", name)
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    plt.close(fig)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", GENERATOR)
    info.add_text("Description", note)
    image.quantize(colors=64).save(path, optimize=True, pnginfo=info)
    if os.path.getsize(path) > MAX_PNG_BYTES:
        raise RecordError(f"{path}: {os.path.getsize(path)} bytes, more than {MAX_PNG_BYTES}")
    return path


def source_note(runs, bench):
    done = [run for run in runs if run.ran and not run.error]
    commits = sorted({run.commit for run in done}) or ["none"]
    cores = sorted({run.core for run in done}) or ["none"]
    return (f"{bench} bench, signoff sim {CONFIG}, corners {', '.join(r.corner for r in done)}, "
            f"commit {', '.join(commits)}, extracted: {' and '.join(cores)}")


# S-PARAMETERS

def sparam_record(run):
    return read_sp(os.path.join(run.folder, "sparam.txt"))


def touchstone(runs, write):
    """The s2p files (when write is set), the table rows and the two plots."""
    rows, curves = [], {}
    for run in runs:
        if not run.ran or run.error:
            rows.append(f"| {run.corner} | {run.status()} | | | | | | | |")
            continue
        try:
            f, s = sparam_record(run)
            iq, = run.need("iq_op_ma")
            if not 2.5 <= iq <= 10.0:
                raise RecordError(f"operating point carries {iq:.4g} mA: no bias")
        except (OSError, RecordError) as exc:
            run.error = str(exc)
            rows.append(f"| {run.corner} | {run.status()} | | | | | | | |")
            continue
        if write:
            os.makedirs(TOUCHSTONE, exist_ok=True)
            write_s2p(os.path.join(TOUCHSTONE, f"pa28_{run.corner}.s2p"), f, s, comments=[
                f"pa28 at corner {run.corner} ({run.where}), drawn blocks extracted by Magic "
                f"({run.core}; capacitance only, straps at the core's ports) with schematic "
                f"matching networks and coils, from "
                f"signoff sim {CONFIG} sparam --corner {run.corner} on commit {run.commit}, "
                f"written by {GENERATOR}",
                "Ports: 1 rfin, 2 rfout, 50 ohm each; the amplifier enabled (pd low through "
                "1 kohm), "
                "det and det_ref into 1 pF each",
            ])
        s21 = np.array([db(x) for x in s[:, 1, 0]])
        s0 = at(f, s, F0)
        sel = (f >= BAND[0]) & (f <= BAND[1])
        peak = int(np.argmax(np.where(sel, s21, -np.inf)))
        bands = []
        for drop in (1.0, 3.0):
            low, high = bandwidth(f, s21, f[peak], drop)
            low_text = f"{low / 1e9:.2f}" if low is not None else f"below {f[0] / 1e9:g}"
            high_text = f"{high / 1e9:.2f}" if high is not None else f"above {f[-1] / 1e9:g}"
            width = f"{(high - low) / 1e9:.2f}" if low is not None and high is not None else "open"
            bands.append(f"{low_text} to {high_text} ({width})")
        mu = stability(s)["mu"]
        k = int(np.argmin(np.where(sel, mu, np.inf)))
        rows.append(
            f"| {run.corner} | {db(s0[1, 0]):.2f} | {s21[peak]:.2f} at {f[peak] / 1e9:.2f} | "
            f"{bands[0]} | {bands[1]} | "
            f"{db(s0[0, 0]):.2f} | {db(s0[1, 1]):.2f} | {mu[k]:.3f} | {f[k] / 1e9:.2f} |")
        curves[run.corner] = (f, s21, mu)

    if curves:
        note = source_note(runs, "sparam") + ", written by " + GENERATOR
        fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
        for corner, (f, s21, _) in curves.items():
            ax.plot(f / 1e9, s21, color=COLOURS.get(corner, "0.5"), lw=1, label=corner)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("S21 (dB)")
        ax.set_ylim(-25, 15)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        save(fig, "ds_ts_s21.png", note)
        fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
        for corner, (f, _, mu) in curves.items():
            ax.plot(f / 1e9, mu, color=COLOURS.get(corner, "0.5"), lw=1, label=corner)
        ax.axhline(1.0, color="0.6", lw=0.8, ls="--")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("mu (load side)")
        ax.set_ylim(0.9, 2.0)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        save(fig, "ds_ts_mu.png", note)
    return rows


# HARMONICS

def harmonics(runs):
    tables = {}
    levels = {}
    for run in runs:
        if not run.ran or run.error:
            continue
        try:
            count = int(run.need("levels")[0])
            for k in range(count):
                level, pav, pout, h2, h3, icc, drift = run.need(
                    f"level_dbm_{k}", f"pav_dbm_{k}", f"pout_dbm_{k}", f"h2_dbc_{k}",
                    f"h3_dbc_{k}", f"icc_ma_{k}", f"icc_drift_ma_{k}")
                levels.setdefault(run.corner, []).append((level, pav, pout, h2, h3, icc, drift))
        except RecordError as exc:
            run.error = str(exc)
            levels.pop(run.corner, None)
    drives = sorted({lv[0] for rows in levels.values() for lv in rows})
    names = [("output power (dBm)", 2, "{:.2f}"), ("second harmonic (dBc)", 3, "{:.1f}"),
             ("third harmonic (dBc)", 4, "{:.1f}"), ("supply current (mA)", 5, "{:.2f}"),
             ("supply current's change over the last 1 ns (mA)", 6, "{:+.3f}")]
    unconverged = {10.0}     # levels whose figures moved when the step was halved
    for title, index, form in names:
        lines = ["| available drive (dBm) | " + " | ".join(r.corner for r in runs) + " |",
                 "|---|" + "---|" * len(runs)]
        for drive in drives:
            cells = []
            for run in runs:
                if run.corner not in levels:
                    cells.append("failed" if run.error else "not run")
                    continue
                row = next((lv for lv in levels[run.corner] if abs(lv[0] - drive) < 1e-6), None)
                value = None if row is None else row[index]
                if value is not None and index == 6:
                    value = round(value, 3) + 0.0      # no signed zero
                cells.append("" if value is None else form.format(value))
            label = f"{drive:g}" + (", not converged" if drive in unconverged else "")
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        tables[title] = lines

    if levels:
        fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
        for corner, rows in levels.items():
            colour = COLOURS.get(corner, "0.5")
            pav = [lv[1] for lv in rows]
            left.plot(pav, [lv[3] for lv in rows], color=colour, lw=1, marker="o", ms=2.5,
                      label=f"{corner} H2")
            left.plot(pav, [lv[4] for lv in rows], color=colour, lw=1, ls="--", marker="s", ms=2.5)
            right.plot(pav, [lv[5] for lv in rows], color=colour, lw=1, marker="o", ms=2.5,
                       label=corner)
        left.set_xlabel("available drive (dBm)")
        left.set_ylabel("harmonic (dBc)")
        left.set_title("H2 solid, H3 dashed", fontsize=8)
        right.set_xlabel("available drive (dBm)")
        right.set_ylabel("supply current (mA)")
        for ax in (left, right):
            ax.grid(alpha=0.3)
        right.legend(fontsize=6)
        save(fig, "ds_harmonics.png", source_note(runs, "harmonics") + ", written by " + GENERATOR)
    return tables


# PD

def picoamperes(value):
    """Below ngspice's current tolerance (abstol, 1 pA) a current reads as no more than that."""
    return "under 1" if abs(value) < 1.0 else f"{value:.3g}"


PD_ROWS = [
    ("threshold, pd falling (V)", "vth_pd_falling_v", "{:.3f}"),
    ("threshold, pd rising (V)", "vth_pd_rising_v", "{:.3f}"),
    ("threshold, rising less falling (mV)", "vth_pd_hyst_mv", "{:.1f}"),
    ("threshold, mean of both ramps (V)", "vth_pd_v", "{:.3f}"),
    ("threshold as a share of vcc", "vth_pd_frac", "{:.3f}"),
    ("supply current's largest step back, pd falling (mA)", "ramp_back_falling_ma", "{:.2f}"),
    ("supply current's largest step back, pd rising (mA)", "ramp_back_rising_ma", "{:.2f}"),
    ("pd where it steps back by over 10 %, from (V)", "ramp_back_from_v", "{:.3f}"),
    ("pd where it steps back by over 10 %, to (V)", "ramp_back_to_v", "{:.3f}"),
    ("supply current, pd low, idle (mA)", "ramp_icc_on_ma", "{:.3f}"),
    ("supply current, pd high, idle (uA)", "ramp_icc_off_ua", "{:.3f}"),
    ("pd input current, pd high (pA)", "pd_iin_high_pa", picoamperes),
    ("pd input current, pd low (pA)", "pd_iin_low_pa", picoamperes),
    ("on time, supply current, idle (ns)", "t_on_icc_idle_ns", "{:.1f}"),
    ("off time, supply current, idle (ns)", "t_off_icc_idle_ns", "{:.1f}"),
    ("on time, supply current, 2 dBm drive (ns)", "t_on_icc_ns", "{:.1f}"),
    ("off time, supply current, 2 dBm drive (ns)", "t_off_icc_ns", "{:.1f}"),
    ("on time, output within 1 dB, 2 dBm drive (ns)", "t_on_rf_ns", "{:.1f}"),
    ("off time, output within 1 dB, 2 dBm drive (ns)", "t_off_rf_ns", "{:.1f}"),
    ("supply current on, 2 dBm drive (mA)", "icc_on_drive_ma", "{:.2f}"),
    ("supply current 40 ns after pd rises, 2 dBm drive (uA)", "icc_off_drive_ua", "{:.1f}"),
    ("output on, 2 dBm drive (dBm)", "pout_on_dbm", "{:.2f}"),
    ("output 40 ns after pd rises, 2 dBm drive (dBm)", "pout_off_dbm", "{:.1f}"),
]

DET_ROWS = [
    ("det - det_ref, idle (mV)", "det_idle_mv", "{:.2f}"),
    ("det - det_ref at 2 dBm drive (mV)", "det_on_mv", "{:.1f}"),
    ("its change over the last 5 ns of the step (mV)", "det_on_drift_mv", "{:+.2f}"),
    ("output at 2 dBm drive (dBm)", "pout_on_dbm", "{:.2f}"),
    ("delay, RF on to 10 % (ns)", "det_delay_on_ns", "{:.2f}"),
    ("rise time, 10 to 90 % (ns)", "det_rise_ns", "{:.2f}"),
    ("delay, RF off to 90 % (ns)", "det_delay_off_ns", "{:.2f}"),
    ("fall time, 90 to 10 % (ns)", "det_fall_ns", "{:.2f}"),
    ("output impedance at det, DC (kohm)", "zdet_dc_kohm", "{:.3f}"),
    ("output impedance at det, 10 MHz, magnitude (kohm)", "zdet_10m_kohm", "{:.3f}"),
    ("output impedance at det, 10 MHz, phase (degrees)", "zdet_10m_ph_deg", "{:.1f}"),
    ("impedance at det with the 1 pF ADC, 10 MHz (kohm)", "zdet_10m_load_kohm", "{:.3f}"),
]


def parameter_table(runs, rows):
    lines = ["| parameter | " + " | ".join(r.corner for r in runs) + " |",
             "|---|" + "---|" * len(runs)]
    for title, name, form in rows:
        cells = []
        for run in runs:
            if not run.ran or run.error:
                cells.append("not run" if not run.ran else "failed")
            elif name not in run.values:
                cells.append("missing")
            else:
                value = run.values[name]
                cells.append(form(value) if callable(form) else form.format(value))
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return lines


def pd_plot(runs):
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    drawn = False
    for run in runs:
        if not run.ran or run.error:
            continue
        path = os.path.join(run.folder, "pd_ramp.txt")
        try:
            rec = read_wrdata(path, 4)
            t1, t2, t3, t4 = run.need("ramp_t1_s", "ramp_t2_s", "ramp_t3_s", "ramp_t4_s")
        except (OSError, RecordError):
            continue
        t = rec.x
        pd, isup = np.asarray(rec.columns[1]), -1e3 * np.asarray(rec.columns[2])
        colour = COLOURS.get(run.corner, "0.5")
        down = (t >= t1) & (t <= t2)
        up = (t >= t3) & (t <= t4)
        ax.plot(pd[down], isup[down], color=colour, lw=1, label=run.corner)
        ax.plot(pd[up], isup[up], color=colour, lw=1, ls="--")
        drawn = True
    if not drawn:
        plt.close(fig)
        return
    ax.set_xlabel("pd (V)")
    ax.set_ylabel("supply current (mA)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "ds_pd_threshold.png", source_note(runs, "pd_timing")
         + ", 5 us ramps of pd, falling solid, rising dashed, written by " + GENERATOR)


def det_plot(runs):
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    drawn = False
    for run in runs:
        if not run.ran or run.error:
            continue
        try:
            rec = read_wrdata(os.path.join(run.folder, "det_step.txt"), 4)
            tc, dd = period_mean(rec.x, np.asarray(rec.columns[0]) - np.asarray(rec.columns[1]),
                                 F0, 1 / F0, rec.x[-1])
        except (OSError, RecordError):
            continue
        ax.plot(tc * 1e9, dd * 1e3, color=COLOURS.get(run.corner, "0.5"), lw=1, label=run.corner)
        drawn = True
    if not drawn:
        plt.close(fig)
        return
    ax.set_xlabel("time (ns): 2 dBm available from 10 to 50 ns")
    ax.set_ylabel("det - det_ref (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    save(fig, "ds_det_step.png", source_note(runs, "det_timing")
         + ", each period's mean, written by " + GENERATOR)


# BUDGETS

def budgets(runs):
    """The architecture's budgets beside the figures of these runs that bear on them."""
    def figure(bench, corner, name, form):
        run = next(r for r in runs[bench] if r.corner == corner)
        if not run.ran:
            return "not run"
        if run.error:
            return "failed"
        return form.format(run.values[name]) if name in run.values else "missing"

    def rated(corner):
        run = next(r for r in runs["harmonics"] if r.corner == corner)
        if not run.ran or run.error:
            return "not run" if not run.ran else "failed"
        for k in range(int(run.values.get("levels", 0))):
            if abs(run.values.get(f"level_dbm_{k}", 99) - 2.0) < 1e-6:
                return f"{run.values[f'pout_dbm_{k}']:.2f}"
        return "no 2 dBm level"

    corners = [run.corner for run in runs["harmonics"]]
    lines = [
        "## Against the budgets", "",
        "pa28 is budgeted at most 8 mA of quiescent current (5 mA by design) and at least 8 "
        "dBm out at 2 dBm drive at every corner. These runs read them as the supply current "
        "with pd low and no drive (pd_timing, the ramp's hold) and the output at 2 dBm "
        "(harmonics). The detector's own budget (0.2 mA, 0.1 dB) is judged by the det bench "
        "of signoff/pa.toml.",
        "",
        "| corner | quiescent current (mA) | budget (mA) | output at 2 dBm (dBm) | budget (dBm) |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner} | {figure('pd_timing', corner, 'ramp_icc_on_ma', '{:.2f}')} | "
                     f"at most 8 | {rated(corner)} | at least 8 |")
    return lines + [""]


# DOCUMENT

def seconds_text(run):
    return f"{run.seconds} s" if run.seconds else ""


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", required=True)
    parser.add_argument("--touchstone", action="store_true", help="write doc/touchstone/*.s2p")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    runs = {bench: [Run(bench, corner) for corner in corners] for bench, _, _ in BENCHES}

    sparam_rows = touchstone(runs["sparam"], args.touchstone)
    harmonic_tables = harmonics(runs["harmonics"])
    for run in runs["det_timing"]:
        if not run.error and run.ran:
            for name, scale in (("zdet_dc_ohm", "zdet_dc_kohm"),
                                ("zdet_10m_mag_ohm", "zdet_10m_kohm"),
                                ("zdet_10m_load_ohm", "zdet_10m_load_kohm")):
                if name in run.values:
                    run.values[scale] = run.values[name] / 1e3
    pd_plot(runs["pd_timing"])
    det_plot(runs["det_timing"])

    lines = [
        "# Integration runs", "",
        f"Generated by {GENERATOR} from the runs of `make touchstone`, `make harmonics`, "
        f"`make pdtiming` and `make dettiming` in {RUNS}. Do not edit by hand.", "",
        "These runs characterise pa28 for the transceiver's integration, outside CI. Each is "
        f"`signoff sim {CONFIG} BENCH --corner CORNER`, one run a corner and two at a time, with "
        "the Magic extractions (capacitance only, the core's straps placed at its ports) of the "
        "drawn blocks that the extracted column names, and the matching networks and coils as "
        "schematics. Every bench places pa28 with a 50 "
        "ohm source and load, pd driven through 1 kohm, and 1 pF on det and det_ref. A run that "
        "failed is listed as failed, with the reason.", "",
        "## Runs", "",
        "| bench | deck | corner | conditions | commit | extracted | status | time |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for bench, _, deck in BENCHES:
        for run in runs[bench]:
            lines.append(f"| {bench} | {deck} | {run.corner} | {run.where} | {run.commit} | "
                         f"{run.core} | {run.status()} | {seconds_text(run)} |")

    lines += [
        "", "## Make targets", "",
        "Wall time of each target's runs, two corners at a time, on a machine shared with other "
        "jobs.", "",
        "| target | bench | wall time | slowest corner |",
        "|---|---|---|---|",
    ]
    for bench, target, _ in BENCHES:
        total = read_text(os.path.join(RUNS, bench, "seconds")).strip()
        times = [(int(r.seconds), r.corner) for r in runs[bench] if r.seconds.isdigit()]
        slowest = f"{max(times)[0]} s ({max(times)[1]})" if times else ""
        lines.append(f"| make {target} | {bench} | {total + ' s' if total else 'not run'} | "
                     f"{slowest} |")

    lines += [
        "", "## S-parameters", "",
        "The sparam bench's records are written as Touchstone v1 files, doc/touchstone/"
        "pa28_CORNER.s2p (real and imaginary parts, 50 ohm, 1 to 60 GHz in 0.25 GHz steps), "
        "each with a comment line that names the run. S21 peaks below 28 GHz, so the bandwidths "
        "are the band around the peak in which S21 stays within 1 dB and 3 dB of it, edges "
        "interpolated linearly, in GHz with the width in parentheses. mu is Edwards-Sinsky's "
        "load-side factor over 1 to 60 GHz.", "",
        "| corner | S21 at 28 GHz (dB) | peak S21 (dB at GHz) | -1 dB band (GHz) "
        "| -3 dB band (GHz) | S11 at 28 GHz (dB) "
        "| S22 at 28 GHz (dB) | least mu | at (GHz) |",
        "|---|---|---|---|---|---|---|---|---|",
        *sparam_rows, "",
        "![S21 at every corner](ds_ts_s21.png)", "",
        "![mu at every corner](ds_ts_mu.png)", "",
        "## Harmonics and supply current against drive", "",
        "The harmonics bench steps the 28 GHz drive from -20 to +10 dBm available in one "
        "transient, a hundredth of a period a step. Each figure is taken over the last ten whole "
        "periods of its level: the fundamental and the second and third harmonics of the voltage "
        "at rfout, and the mean supply current. The levels up to 0 dBm are held 4 ns, 2 dBm 6 "
        "ns, and 5 and 10 dBm 10 ns. The last table gives each level's supply current less its "
        "mean over the ten periods 1 ns earlier, which shows how far it was still moving.", "",
        "The step was checked at tt at -20, 2 and 10 dBm (bench notes, integration runs). Up to "
        "2 dBm halving it moves the harmonics by under 0.5 dB. The 10 dBm figures are not "
        "converged: halving the step moved Pout by 0.5 dB, H2 by 3.4 dB and the supply current "
        "by 2.8 mA there. 5 dBm was not checked.", "",
    ]
    for title, table in harmonic_tables.items():
        lines += [f"{title[0].upper()}{title[1:]}:", "", *table, ""]
    lines += [
        "![Harmonics and supply current against drive](ds_harmonics.png)", "",
        "## Power-down", "",
        "The pd_timing bench runs three transients. The first ramps pd from vcc to 0 V over 5 us, "
        "holds it for 200 ns and ramps it back, with no drive. A transient takes the place of a "
        "DC sweep because a failed operating point turns silently into a transient one in "
        "ngspice. The threshold is the voltage at the pd pin at which the supply current crosses "
        "half its enabled value, on each ramp. The bias follows pd within some 20 ns, so the "
        "ramps lag it in opposite directions, and their mean is the threshold. On a ramp the "
        "current should move one way only. The step-back rows give its largest move the other "
        "way, from its running extreme, and the range of pd over which it moves back by more "
        "than 10 % of its enabled value: there the bias cycles on and off every few tens of "
        "nanoseconds (the plot below).", "",
        "The input current is the current from the driver into pd, averaged over each hold. pd "
        "drives only MOS gates, and a current under ngspice's tolerance of 1 pA reads as under "
        "1 pA.", "",
        "The second and third transients step pd down and up with 100 ps edges, with no drive and "
        "at 2 dBm available. Each time runs from pd's 50 % crossing at the pin until the supply "
        "current's period mean stays within 10 % of the step from its final value, or the "
        "output's fundamental within 1 dB of its final value. Every final value is the mean over "
        "the last 5 ns before the next edge (or the end of the run, 40 ns after pd rises under "
        "drive and 100 ns without). The off current is a few microamperes, so 10 % of the step "
        "stands in for 10 % of the final value.", "",
        *parameter_table(runs["pd_timing"], PD_ROWS), "",
        "![Supply current against pd](ds_pd_threshold.png)", "",
        "## Detector", "",
        "The det_timing bench holds the amplifier enabled and steps the 50 ohm source from off "
        "to 2 dBm available at 10 ns and back off at 50 ns, each edge a 0.5 ns ramp. The "
        "response is det - det_ref averaged over each period, and the delays count from the "
        "start of each ramp. Its 10 and 90 % points lie "
        "between its idle value (5 to 10 ns), its value at the end of the step (45 to 50 ns) "
        "and its value at the end of the run (95 to 100 ns). The output impedance is taken at "
        "the idle operating point with an ac current into det, and the ADC's 1 pF is taken off "
        "the result, so the figure is the detector's own through its 2 kohm filter (1 Hz stands "
        "for DC).", "",
        *parameter_table(runs["det_timing"], DET_ROWS), "",
        "![det - det_ref on an RF step](ds_det_step.png)", "",
        "The rise follows the filter's exponential. The fall begins with a straight slope, as "
        "of a capacitor discharged by a constant current, and ends in the same exponential, so "
        "it takes longer than the rise.", "",
    ]

    lines += budgets(runs)

    failed = [run for bench in runs.values() for run in bench if run.error]
    if failed:
        lines += ["## Failed runs", ""]
        lines += [f"- {run.bench} at {run.corner}: {run.error}" for run in failed]
        lines.append("")
    with open(DOC, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    if failed:
        print(f"integration runs: {len(failed)} failed run(s)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
