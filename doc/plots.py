# Writes the datasheet's plots, doc/ds_*.png, from one sign-off run of signoff/pa.toml.
from __future__ import annotations

import argparse
import csv
import glob
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

from meas.linearity import read_sweep  # noqa: E402
from meas.twoport import at, read_sp, stability, summarize  # noqa: E402
from meas.waveform import RecordError  # noqa: E402

F0 = 28e9
BAND = (1e9, 60e9)
S11_BAND = (27e9, 29e9)
RATED_DBM = 2.0
ALL_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
EXTREMES = ("tt", "ss_hot", "ff_cold")      # typical, least gain, most gain
COLOURS = {"tt": "black", "ss_cold": "tab:purple", "ss_hot": "tab:red",
           "ff_cold": "tab:blue", "ff_hot": "tab:green"}
GENERIC = "0.55"        # legend entries that stand for every corner
LIMIT = "tab:orange"
DET_LEVELS = ((-10, "det_mv_m10"), (-5, "det_mv_m5"), (0, "det_mv_0"), (5, "det_mv_p5"),
              (10, "det_mv_p10"))
DET_NAMES = [name for _, name in DET_LEVELS]
MIN_SAMPLES = 10        # mismatch samples for a sigma
STEPS_HEADER = ["pav_dbm", "pout_dbm", "phase_deg", "pdc_mw"]
MIN_STEPS = 6
SIZE = (7.0, 4.5)       # inches at 100 dpi
DPI = 100
MAX_PNG_BYTES = 100_000
DET_COMMAND = ("signoff sim signoff/pa.toml det --corner tt,ss_hot,ff_cold --samples 0 -j 1 "
               "--out build/signoff/pa.det")


class PlotError(ValueError):
    pass


# RECORDS

def printed(path, names):
    """The last `name = number` line of a log for each name; a missing or garbled one is refused."""
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            text = fh.read()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such log (did the bench run?)") from None
    out = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.M)
        if not found:
            raise RecordError(f"{path}: no line '{name} = number'")
        try:
            value = float(found[-1])
        except ValueError:
            raise RecordError(f"{path}: garbled line '{name} = {found[-1]}'") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: non-finite value in '{name} = {found[-1]}'")
        out[name] = value
    return out


def core_netlist(folder):
    """The pa_core subcircuit a run used, and whether it is the extraction or the schematic."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            lines = fh.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such netlist (did the bench run?)") from None
    kind = None
    for line in lines:
        if line.strip() == "* pa_core, extracted by Magic":
            kind = "extracted core"
        elif line.strip() == "* pa_core":
            kind = "schematic core"
    start = next((k for k, line in enumerate(lines) if line.startswith(".subckt pa_core ")), None)
    if kind is None or start is None:
        raise RecordError(f"{path}: holds no pa_core, neither extracted nor schematic")
    stop = next((k for k in range(start, len(lines)) if lines[k].startswith(".ends")), None)
    if stop is None:
        raise RecordError(f"{path}: the pa_core subcircuit has no .ends")
    body = "\n".join(lines[start:stop + 1])
    return kind, hashlib.sha256(body.encode()).hexdigest()


def conditions(folder, corner):
    """'ss_cold, 2.375 V, -20 C' from the deck's first line, which names the process."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path, encoding="ascii", errors="replace") as fh:
            first = fh.readline().strip()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such deck (did the bench run?)") from None
    m = re.match(r"\* run at (\w+), ([-+0-9.]+) V, ([-+0-9.]+) C\b", first)
    if not m or not corner.startswith(m.group(1)):
        raise RecordError(f"{path}: first line {first[:80]!r} does not describe corner {corner}")
    return f"{corner}, {float(m.group(2)):g} V, {float(m.group(3)):g} C"


def read_steps(path):
    """The stepped drive's table, rising in pav: pav_dbm, pout_dbm, phase_deg, pdc_mw."""
    try:
        with open(path, encoding="ascii", errors="replace", newline="") as fh:
            rows = [row for row in csv.reader(fh) if row]
    except FileNotFoundError:
        raise RecordError(f"{path}: no such record (did the model bench run?)") from None
    if not rows or [cell.strip() for cell in rows[0]] != STEPS_HEADER:
        raise RecordError(f"{path}:1: garbled header; expected {','.join(STEPS_HEADER)!r}")
    data = []
    for lineno, row in enumerate(rows[1:], start=2):
        try:
            values = [float(cell) for cell in row]
        except ValueError:
            raise RecordError(f"{path}:{lineno}: garbled line (not numbers): {row}") from None
        if len(values) != len(STEPS_HEADER):
            raise RecordError(f"{path}:{lineno}: garbled line: {len(values)} numbers where "
                              f"{len(STEPS_HEADER)} are expected")
        if not all(math.isfinite(v) for v in values):
            raise RecordError(f"{path}:{lineno}: non-finite value in {row}")
        data.append(values)
    if len(data) < MIN_STEPS:
        raise RecordError(f"{path}: {len(data)} drive levels; at least {MIN_STEPS} are needed")
    data = np.array(data)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: pav_dbm does not rise throughout")
    if np.any(data[:, 3] <= 0):
        raise RecordError(f"{path}: a level with no supply power")
    return {name: data[:, k] for k, name in enumerate(STEPS_HEADER)}


# LOADING THE RUN

class Run:
    def __init__(self, folder, det_folder=None):
        self.folder = folder
        self.det_folder = det_folder
        self.spec = os.path.join(folder, "spec")
        if not os.path.isdir(self.spec):
            raise PlotError(f"{folder}: no spec/ folder; is this a sign-off run's folder?")
        self.netlists = {}

    def bench(self, bench, corner, folder=None):
        path = os.path.join(folder or self.spec, bench, corner)
        if not os.path.isdir(path):
            raise RecordError(f"{path}: no such run (the {bench} bench did not run at {corner})")
        self.netlists[path] = core_netlist(path)
        return path

    def netlist(self, paths):
        kinds = {self.netlists[p][0] for p in paths}
        if len(kinds) != 1:
            raise PlotError(f"the runs of one plot used different pa_core netlists: "
                            f"{sorted(kinds)}")
        return kinds.pop()

    def check_one_core(self):
        digests = {digest for _, digest in self.netlists.values()}
        if len(digests) != 1:
            groups = {}
            for path, (_, digest) in self.netlists.items():
                groups.setdefault(digest[:8], []).append(path)
            raise PlotError("the records were made from different pa_core netlists: "
                            + "; ".join(f"{d}: {', '.join(p)}" for d, p in groups.items()))


def load_sparam(run):
    out = {}
    for corner in ALL_CORNERS:
        folder = run.bench("sparam", corner)
        path = os.path.join(folder, "sparam.txt")
        judged = printed(os.path.join(folder, "post.log"), ["k_min", "s21_db"])
        f, s = read_sp(path)
        res = summarize(f, s, BAND, S11_BAND, F0, path=path)
        for name in ("k_min", "s21_db"):
            if not math.isclose(res[name], judged[name], rel_tol=1e-4, abs_tol=1e-4):
                raise PlotError(f"{path}: {name} reads {res[name]:.6g} here and "
                                f"{judged[name]:.6g} in its post.log, so the record is not the "
                                f"one judged")
        inside = (f >= S11_BAND[0]) & (f <= S11_BAND[1])
        out[corner] = {"folder": folder, "f": f, "s": s, "res": res,
                       "label": conditions(folder, corner), "st": stability(s),
                       "s22_band_db": max(20 * math.log10(abs(at(f, s, S11_BAND[0])[1, 1])),
                                          20 * math.log10(abs(at(f, s, S11_BAND[1])[1, 1])),
                                          *(20 * np.log10(np.abs(s[inside, 1, 1]))))}
    return out


def load_power(run):
    out = {}
    for corner in EXTREMES:
        power = run.bench("power", corner)
        model = run.bench("model", corner)
        steps = read_steps(os.path.join(model, "steps.csv"))
        pav, pout, phase = read_sweep(os.path.join(model, "model", "pa_model_sweep.txt"))
        out[corner] = {
            "power": power, "model": model,
            "rated": printed(os.path.join(power, "post.log"),
                             ["pout_dbm", "pae_pct", "gain_db", "pdc_mw", "pin_dbm"]),
            "figures": printed(os.path.join(model, "command.log"),
                               ["pout_tran_dbm", "pout_model_dbm", "pout_err_db", "op1db_dbm",
                                "oip3_dbm"]),
            "steps": steps,
            "sweep": {"pav_dbm": pav, "pout_dbm": pout, "phase_deg": phase},
            "label": conditions(power, corner),
        }
        drive = out[corner]["rated"]["pin_dbm"]
        if abs(drive - RATED_DBM) > 1e-3:
            raise PlotError(f"{power}: the power bench drove {drive:g} dBm, not {RATED_DBM:g} dBm")
    return out


def load_det(run):
    corners = {}
    for corner in EXTREMES:
        places = [os.path.join(run.spec, "det", corner)]
        if run.det_folder:
            places.append(os.path.join(run.det_folder, "spec", "det", corner))
        folder = next((p for p in places if os.path.isdir(p)), None)
        if folder is None:
            raise PlotError(
                f"no det run at {corner} in {' or '.join(places)}. A sign-off run holds the det "
                f"bench at tt with mismatch only; run `{DET_COMMAND}` from the project's root "
                f"and pass --det build/signoff/pa.det")
        spec = os.path.dirname(os.path.dirname(folder))
        run.bench("det", corner, spec)
        corners[corner] = {"folder": folder, "run": os.path.normpath(os.path.dirname(spec)),
                           "mv": printed(os.path.join(folder, "run.log"), DET_NAMES),
                           "label": conditions(folder, corner)}
    # MISMATCH SAMPLES, NUMBERED FROM 1 WITHOUT A GAP
    # The offset's samples come from the det_idle bench, the det bench's loads with no RF.
    found = sorted(int(m.group(1)) for m in (
        re.fullmatch(r"tt_sample_(\d+)", os.path.basename(p))
        for p in glob.glob(os.path.join(run.spec, "det_idle", "tt_sample_*"))) if m)
    missing = sorted(set(range(1, max(found, default=0) + 1)) - set(found))
    if missing:
        raise PlotError(f"{os.path.join(run.spec, 'det_idle')}: mismatch sample(s) {missing} "
                        f"missing of 1 to {max(found)}")
    if len(found) < MIN_SAMPLES:
        raise PlotError(f"{os.path.join(run.spec, 'det_idle')}: {len(found)} mismatch samples at "
                        f"tt; at least {MIN_SAMPLES} are needed for the offset's sigma")
    samples = []
    for k in found:
        folder = run.bench("det_idle", f"tt_sample_{k}")
        samples.append(printed(os.path.join(folder, "run.log"), ["det_mv_offset"]))
    return {"corners": corners, "samples": samples}


def source_commit(run):
    """The last commit that changed the run's sources, if the run's sources are HEAD's."""
    path = os.path.join(run.folder, "report.json")
    try:
        with open(path) as fh:
            inputs = json.load(fh)["inputs"]
    except (OSError, ValueError, KeyError):
        raise PlotError(f"{path}: no report with the run's inputs (is the run complete?)") from None
    sources = [name for name in inputs if not name.startswith("build/")]
    differ = []
    for name in sources:
        res = subprocess.run(["git", "show", f"HEAD:{name}"], cwd=ROOT, capture_output=True)
        if res.returncode != 0 or hashlib.sha256(res.stdout).hexdigest() != inputs[name]:
            differ.append(name)
    if differ:
        print(f"plots.py: the run's {', '.join(differ)} differ from HEAD's", file=sys.stderr)
        return "sources other than HEAD's"
    tree = ["benches", "model", "signoff", "layout", "meas/waveform.py", "meas/power.py",
            "meas/twoport.py", "meas/steps.py", "meas/linearity.py"]
    res = subprocess.run(["git", "log", "-1", "--format=%h", "HEAD", "--", *sources, *tree],
                         cwd=ROOT, capture_output=True, text=True)
    return f"sources of {res.stdout.strip()}" if res.returncode == 0 else "sources of HEAD"


# DRAWING

def new_figure():
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.grid(True, color="0.85", linewidth=0.6)
    return fig, ax


def save(fig, out, name, note):
    lines = textwrap.wrap(note, 120)
    fig.text(0.99, 0.01, "\n".join(lines), ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03 * len(lines), 1, 1))
    path = os.path.join(out, name)
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    plt.close(fig)

    # A palette of 128 colours keeps each file near a third of its full-colour size.
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots.py")
    info.add_text("Description", note)
    image.quantize(colors=128).save(path, optimize=True, pnginfo=info)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        raise PlotError(f"{path}: {size} bytes, more than {MAX_PNG_BYTES}")
    return path


def ghz(f):
    return np.asarray(f) / 1e9


def db(x):
    return 20.0 * np.log10(np.abs(x))


def plot_s21(sp, netlist, out, note):
    fig, ax = new_figure()
    for corner in ALL_CORNERS:
        d = sp[corner]
        ax.plot(ghz(d["f"]), db(d["s"][:, 1, 0]), color=COLOURS[corner], lw=1.2, label=d["label"])
    ax.axvline(F0 / 1e9, color="0.5", lw=0.8, ls=":")
    ax.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    ax.set_ylim(-40, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S21 (dB)")
    ax.set_title(f"Small-signal gain, 50 ohm ports, whole amplifier ({netlist})", fontsize=10)
    ax.legend(fontsize=8, loc="lower center")
    return save(fig, out, "ds_s21.png", note)


def plot_match(sp, netlist, out, note):
    fig, ax = new_figure()
    for corner in EXTREMES:
        d = sp[corner]
        ax.plot(ghz(d["f"]), db(d["s"][:, 0, 0]), color=COLOURS[corner], lw=1.2, label=d["label"])
        ax.plot(ghz(d["f"]), db(d["s"][:, 1, 1]), color=COLOURS[corner], lw=1.2, ls="--")
    ax.plot([], [], color=GENERIC, lw=1.2, label="S11")
    ax.plot([], [], color=GENERIC, lw=1.2, ls="--", label="S22")
    ax.plot([S11_BAND[0] / 1e9, S11_BAND[1] / 1e9], [-7, -7], color=LIMIT, lw=2.5,
            label="S11 limit, 27 to 29 GHz")
    ax.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    ax.set_ylim(-30, 1)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("return (dB)")
    ax.set_title(f"Input and output return, whole amplifier ({netlist})", fontsize=10)
    ax.legend(fontsize=7, loc="lower left")
    return save(fig, out, "ds_s11_s22.png", note)


def plot_stability(sp, netlist, out, note):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    for ax in (top, bottom):
        ax.grid(True, color="0.85", linewidth=0.6)
    for corner in ALL_CORNERS:
        d = sp[corner]
        top.semilogy(ghz(d["f"]), d["st"]["k"], color=COLOURS[corner], lw=1.2, label=d["label"])
        bottom.plot(ghz(d["f"]), d["st"]["delta_abs"], color=COLOURS[corner], lw=1.2)
    for ax in (top, bottom):
        ax.axhline(1.0, color=LIMIT, lw=1.5)
    top.set_ylabel("Rollett K")
    bottom.set_ylabel("|delta|")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    top.set_title(f"Stability, whole amplifier ({netlist}); K must stay above 1 and "
                  f"|delta| below 1", fontsize=10)
    top.legend(fontsize=7, ncol=2)
    return save(fig, out, "ds_stability.png", note)


def plot_pout(pw, netlist, out, note):
    fig, ax = new_figure()
    for corner in EXTREMES:
        d, colour = pw[corner], COLOURS[corner]
        st, sw = d["steps"], d["sweep"]
        ax.plot(sw["pav_dbm"], sw["pout_dbm"], color=colour, lw=1.0)
        ax.plot(sw["pav_dbm"], sw["pout_dbm"] - sw["pav_dbm"], color=colour, lw=1.0, ls="--")
        ax.plot(st["pav_dbm"], st["pout_dbm"], "o", color=colour, ms=4, label=d["label"])
        ax.plot(st["pav_dbm"], st["pout_dbm"] - st["pav_dbm"], "s", color=colour, ms=3.5,
                mfc="none")
        ax.plot([RATED_DBM], [d["rated"]["pout_dbm"]], "*", color=colour, ms=10, mfc="white")
    ax.plot([], [], "-", color=GENERIC, lw=1.0, label="Pout, model")
    ax.plot([], [], "--", color=GENERIC, lw=1.0, label="gain, model")
    ax.plot([], [], "o", color=GENERIC, ms=4, label="Pout, transistors stepped")
    ax.plot([], [], "s", color=GENERIC, ms=3.5, mfc="none", label="gain, transistors stepped")
    ax.plot([], [], "*", color=GENERIC, ms=10, mfc="white", label="power bench, 2 dBm")
    ax.set_xlim(-21, 11)
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel("Pout (dBm), transducer gain (dB)")
    ax.set_title(f"Output power and gain at 28 GHz, 50 ohm ({netlist} and the model)",
                 fontsize=10)
    ax.legend(fontsize=7, ncol=2, loc="lower right")
    return save(fig, out, "ds_pout.png", note)


def pae_pct(st):
    pout = 10 ** (st["pout_dbm"] / 10)
    pav = 10 ** (st["pav_dbm"] / 10)
    return 100.0 * (pout - pav) / st["pdc_mw"]


def plot_pae(pw, netlist, out, note):
    fig, ax = new_figure()
    for corner in EXTREMES:
        d, colour = pw[corner], COLOURS[corner]
        st = d["steps"]
        ax.plot(st["pav_dbm"], pae_pct(st), "o", color=colour, ms=4, label=d["label"])
        ax.plot([RATED_DBM], [d["rated"]["pae_pct"]], "*", color=colour, ms=10, mfc="white")
    ax.plot([], [], "*", color=GENERIC, ms=10, mfc="white", label="power bench, 2 dBm")
    ax.axhline(18, color=LIMIT, lw=1.5, label="PAE limit at 2 dBm")
    ax.set_xlim(-21, 11)
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel("PAE (%)")
    ax.set_title(f"Power-added efficiency at 28 GHz, 50 ohm ({netlist}, stepped drive)",
                 fontsize=10)
    ax.legend(fontsize=8, loc="upper left")
    return save(fig, out, "ds_pae.png", note)


def am_pm(d):
    """Phase against the lowest stepped level's, for the steps and the model alike."""
    st, sw = d["steps"], d["sweep"]
    ref = st["pav_dbm"][0]
    steps = st["phase_deg"] - st["phase_deg"][0]
    model = sw["phase_deg"] - np.interp(ref, sw["pav_dbm"], sw["phase_deg"])
    return ref, steps, model


def plot_ampm(pw, netlist, out, note):
    fig, ax = new_figure()
    ref = None
    for corner in EXTREMES:
        d, colour = pw[corner], COLOURS[corner]
        ref, steps, model = am_pm(d)
        ax.plot(d["sweep"]["pav_dbm"], model, color=colour, lw=1.0)
        ax.plot(d["steps"]["pav_dbm"], steps, "o", color=colour, ms=4, label=d["label"])
    ax.plot([], [], "-", color=GENERIC, lw=1.0, label="model")
    ax.plot([], [], "o", color=GENERIC, ms=4, label="transistors stepped")
    ax.set_xlim(-21, 11)
    ax.set_xlabel("available input power (dBm)")
    ax.set_ylabel(f"phase change from {ref:.0f} dBm (deg)")
    ax.set_title(f"AM-PM at 28 GHz, 50 ohm ({netlist} and the model)", fontsize=10)
    ax.legend(fontsize=8, loc="upper left")
    return save(fig, out, "ds_ampm.png", note)


def plot_det(det, netlist, out, note):
    fig, ax = new_figure()
    levels = [level for level, _ in DET_LEVELS]
    for corner in EXTREMES:
        d = det["corners"][corner]
        ax.semilogy(levels, [d["mv"][name] for _, name in DET_LEVELS], "o-", color=COLOURS[corner],
                    ms=4, lw=1.2, label=d["label"])
    offsets = np.array([s["det_mv_offset"] for s in det["samples"]])
    ax.text(0.98, 0.04, f"offset with no RF, tt, {offsets.size} samples: mean "
            f"{offsets.mean():.2f} mV, sigma {offsets.std(ddof=1):.2f} mV",
            transform=ax.transAxes, ha="right", fontsize=8)
    ax.set_xticks(levels)
    ax.set_yticks([5, 10, 20, 50, 100, 200, 500])
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("28 GHz level at rfout (dBm)")
    ax.set_ylabel("det - det_ref (mV)")
    ax.set_title(f"Detector transfer, beside the idle core ({netlist})", fontsize=10)
    ax.legend(fontsize=8, loc="upper left")
    return save(fig, out, "ds_det.png", note)


# PRINTED FIGURES

def level_name(dbm):
    """-20 as m20 and 10 as 10, as the det bench names its levels."""
    return f"m{-dbm:.0f}" if dbm < 0 else f"{dbm:.0f}"


def three_db_band(f, s21_db):
    """The S21 peak, its frequency, and the edges of the band within 3 dB of it (Hz)."""
    peak = int(np.argmax(s21_db))
    target = s21_db[peak] - 3.0
    edges = []
    for step in (-1, 1):
        inner = peak
        while 0 <= inner + step < len(f) and s21_db[inner + step] >= target:
            inner += step
        outer = inner + step
        if not 0 <= outer < len(f):
            edges.append(math.nan)
            continue
        t = (target - s21_db[outer]) / (s21_db[inner] - s21_db[outer])
        edges.append(f[outer] + t * (f[inner] - f[outer]))
    return s21_db[peak], f[peak], edges[0], edges[1]


def gain_figures(sp):
    out = []
    for c in ALL_CORNERS:
        d = sp[c]
        peak, fpeak, low, high = three_db_band(d["f"], db(d["s"][:, 1, 0]))
        out += [(f"s21_28ghz_db.{c}", d["res"]["s21_db"]), (f"s21_peak_db.{c}", peak),
                (f"s21_peak_ghz.{c}", fpeak / 1e9), (f"s21_3db_low_ghz.{c}", low / 1e9),
                (f"s21_3db_high_ghz.{c}", high / 1e9), (f"s12_28ghz_db.{c}", d["res"]["s12_db"])]
    return out


def match_figures(sp):
    out = []
    for c in ALL_CORNERS:
        res = sp[c]["res"]
        out += [(f"s11_28ghz_db.{c}", res["s11_db"]),
                (f"s11_27_29ghz_max_db.{c}", res["s11_max_db"]),
                (f"s22_28ghz_db.{c}", res["s22_db"]),
                (f"s22_27_29ghz_max_db.{c}", sp[c]["s22_band_db"])]
    return out


def stability_figures(sp):
    out = []
    for c in ALL_CORNERS:
        res = sp[c]["res"]
        out += [(f"k_min.{c}", res["k_min"]), (f"k_min_ghz.{c}", res["k_min_freq"] / 1e9),
                (f"delta_max.{c}", res["delta_max"]),
                (f"delta_max_ghz.{c}", res["delta_max_freq"] / 1e9), (f"mu_min.{c}", res["mu_min"])]
    return out


def pout_figures(pw):
    out = []
    for c in EXTREMES:
        st, rated, model = pw[c]["steps"], pw[c]["rated"], pw[c]["figures"]
        low, high = level_name(st["pav_dbm"][0]), level_name(st["pav_dbm"][-1])
        out += [(f"gain_{low}dbm_db.{c}", st["pout_dbm"][0] - st["pav_dbm"][0]),
                (f"pout_2dbm_dbm.{c}", rated["pout_dbm"]), (f"gain_2dbm_db.{c}", rated["gain_db"]),
                (f"pout_{high}dbm_dbm.{c}", st["pout_dbm"][-1]),
                (f"pout_2dbm_model_dbm.{c}", model["pout_model_dbm"]),
                (f"pout_err_db.{c}", model["pout_err_db"]),
                (f"op1db_model_dbm.{c}", model["op1db_dbm"]),
                (f"oip3_model_dbm.{c}", model["oip3_dbm"])]
    return out


def pae_figures(pw):
    out = []
    for c in EXTREMES:
        st, rated = pw[c]["steps"], pw[c]["rated"]
        pae = pae_pct(st)
        best = int(np.argmax(pae))
        out += [(f"pae_2dbm_pct.{c}", rated["pae_pct"]), (f"pdc_2dbm_mw.{c}", rated["pdc_mw"]),
                (f"pae_max_pct.{c}", pae[best]), (f"pae_max_at_dbm.{c}", st["pav_dbm"][best])]
    return out


def ampm_figures(pw):
    out = []
    for c in EXTREMES:
        _, steps, model = am_pm(pw[c])
        top = level_name(pw[c]["steps"]["pav_dbm"][-1])
        out += [(f"ampm_2dbm_model_deg.{c}",
                 float(np.interp(RATED_DBM, pw[c]["sweep"]["pav_dbm"], model))),
                (f"ampm_{top}dbm_deg.{c}", steps[-1])]
    return out


def det_figures(det):
    out = []
    for c in EXTREMES:
        out += [(f"{name}.{c}", det["corners"][c]["mv"][name]) for _, name in DET_LEVELS]
    offsets = np.array([s["det_mv_offset"] for s in det["samples"]])
    out += [("det_mv_offset_mean.tt_samples", offsets.mean()),
            ("det_mv_offset_sigma.tt_samples", offsets.std(ddof=1))]
    return out


def report(path, source, netlist, figures):
    print(f"{path} from {source} ({netlist})")
    for name, value in figures:
        print(f"{name} = {value:.4g}")


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="doc/plots.py",
        description="The datasheet's plots from one sign-off run of signoff/pa.toml, and the "
                    "figures they show.")
    ap.add_argument("--run", required=True, help="the run's folder, build/signoff/pa")
    ap.add_argument("--det", help="signoff sim folder with the det bench at tt, ss_hot and "
                                  "ff_cold, where the run has none")
    ap.add_argument("--out", default="doc", help="folder for the PNG files")
    args = ap.parse_args(argv)

    # READ AND CHECK EVERYTHING BEFORE DRAWING
    try:
        run = Run(args.run, args.det)
        sp = load_sparam(run)
        pw = load_power(run)
        det = load_det(run)
        run.check_one_core()
        sp_net = run.netlist([sp[c]["folder"] for c in ALL_CORNERS])
        pw_net = run.netlist([pw[c][k] for c in EXTREMES for k in ("power", "model")])
        det_net = run.netlist([det["corners"][c]["folder"] for c in EXTREMES])
        commit = source_commit(run)
    except (RecordError, PlotError, OSError) as exc:
        print(f"plots.py: refused: {exc}", file=sys.stderr)
        return 2

    note = f"Generated by doc/plots.py from the sign-off run in {args.run}, {commit}"
    det_runs = sorted({det["corners"][c]["run"] for c in EXTREMES} - {os.path.normpath(args.run)})
    det_note = note + (f", corners from signoff sim in {', '.join(det_runs)}" if det_runs else "")
    sparam = os.path.join(run.spec, "sparam")
    large = f"{os.path.join(run.spec, 'power')} and {os.path.join(run.spec, 'model')}"
    corner_folders = sorted({os.path.dirname(det["corners"][c]["folder"]) for c in EXTREMES})
    det_source = (f"{', '.join(corner_folders)} (corners) and {os.path.join(run.spec, 'det')} "
                  f"(samples)")
    os.makedirs(args.out, exist_ok=True)
    try:
        report(plot_s21(sp, sp_net, args.out, note), sparam, sp_net, gain_figures(sp))
        report(plot_match(sp, sp_net, args.out, note), sparam, sp_net, match_figures(sp))
        report(plot_stability(sp, sp_net, args.out, note), sparam, sp_net, stability_figures(sp))
        report(plot_pout(pw, pw_net, args.out, note), large, pw_net, pout_figures(pw))
        report(plot_pae(pw, pw_net, args.out, note), large, pw_net, pae_figures(pw))
        report(plot_ampm(pw, pw_net, args.out, note), os.path.join(run.spec, "model"), pw_net,
               ampm_figures(pw))
        report(plot_det(det, det_net, args.out, det_note), det_source, det_net, det_figures(det))
    except (RecordError, PlotError, OSError) as exc:
        print(f"plots.py: refused: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
