#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

if __package__ in (None, ""):           # run as a script
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import power                                      # noqa: E402
from meas.waveform import RecordError, mean, read_transient  # noqa: E402

F0 = 28e9
Z0 = 50.0
C_BLOCK = 100e-12      # ideal DC blocks of the tuner (-j0.057 ohm at 28 GHz, taken into X)
L_TANK = 10e-12        # harmonic-short tank: 10 pH || 3.23 pF, -j1.2 ohm at 2 f0
RECORD_VECTORS = ["v(coll)", "v(rl)", "i(vsense)", "v(vcc)", "i(vcc)"]
KIT = "ihp-sg13g2"

# Transient settings of the power bench (reltol 1e-4, trtol 1 in the deck). With ngspice's
# default tolerances the error of each step accumulated, so Pout grew as the step was halved.
STEPS_PER_PERIOD = 100
T_STEP = 0.2e-12
SETTLE = 15e-9

CORNERS = {
    # mos, res, cap, hbt, dio, vdd, temp
    "tt": ("tt", "typ", "typ", "typ", "tt", 2.5, 27),
    "ss_cold": ("ss", "wcs", "wcs", "wcs", "ss", 2.375, -20),
    "ss_hot": ("ss", "wcs", "wcs", "wcs", "ss", 2.375, 85),
    "ff_cold": ("ff", "bcs", "bcs", "bcs", "ff", 2.625, -20),
    "ff_hot": ("ff", "bcs", "bcs", "bcs", "ff", 2.625, 85),
}


class LoadPullError(RecordError):
    """A failed simulation or a record that cannot be trusted."""


# TUNER

def tuner_elements(r, x, f0=F0, c_block=C_BLOCK):
    """Elements of the fundamental-load branch for Z = r + jx at f0.

    The branch is C_block in series with one reactive element and r. Returns a dict with
    r, kind ('L' or 'C') and value (H or F) such that the whole branch gives r + jx at f0.
    """
    if not (r > 0 and math.isfinite(r) and math.isfinite(x)):
        raise LoadPullError(f"tuner: need r > 0 and finite x, got r={r} x={x}")
    w = 2 * math.pi * f0
    x_elem = x + 1.0 / (w * c_block)          # what the element must add over the block's -j
    if x_elem >= 0:
        return {"r": r, "kind": "L", "value": max(x_elem, 1e-6) / w}
    return {"r": r, "kind": "C", "value": -1.0 / (w * x_elem)}


def branch_impedance(el, f, c_block=C_BLOCK):
    """Impedance of the fundamental-load branch at frequency f."""
    w = 2 * math.pi * f
    z = el["r"] + 1.0 / (1j * w * c_block)
    if el["kind"] == "L":
        z += 1j * w * el["value"]
    else:
        z += 1.0 / (1j * w * el["value"])
    return z


def tank_impedance(f, f0=F0, l_tank=L_TANK, c_block=C_BLOCK):
    """Harmonic-short branch: C_block in series with L_tank || C_tank (resonant at f0)."""
    w = 2 * math.pi * f
    c_tank = 1.0 / ((2 * math.pi * f0) ** 2 * l_tank)
    y = 1.0 / (1j * w * l_tank) + 1j * w * c_tank
    if abs(y) < 1e-12:
        return complex(math.inf, 0)
    return 1.0 / y + 1.0 / (1j * w * c_block)


def coil_q15_impedance(l, f, f0=F0):
    """The project's coil_q15 model (cells/coil_q15.sp): rdc + (jwL || rp)."""
    w0 = 2 * math.pi * f0
    rdc = l * 1e9
    rp = (w0 * l) / (1.0 / 15 - rdc / (w0 * l))
    zl = 1j * 2 * math.pi * f * l
    return rdc + zl * rp / (zl + rp)


def coll_impedance(r, x, l_choke, f0=F0):
    """Impedance at coll at f0: the tuner's r + jx in parallel with the supply choke."""
    z = complex(r, x)
    zc = coil_q15_impedance(l_choke, f0, f0)
    return z * zc / (z + zc)


def tuner_for(z_coll, l_choke, f0=F0):
    """The tuner's r + jx that, in parallel with the choke, gives z_coll at f0."""
    zc = coil_q15_impedance(l_choke, f0, f0)
    z = 1.0 / (1.0 / z_coll - 1.0 / zc)
    if not z.real > 0:
        raise LoadPullError(f"no tuner setting gives {z_coll:.2f} ohm beside the choke ({z:.2f} ohm)")
    return z


# MEASUREMENT

def measure_record(path, f0, tstop, periods, vemf):
    """Pout, Pdc, PAE, gain and the collector's swing of one load point from its record."""
    rec, (t0, t1) = read_transient(path, len(RECORD_VECTORS), f0, tstop, periods)
    if rec.names and rec.names != RECORD_VECTORS:
        raise LoadPullError(f"{path}: vectors {rec.names}, expected {RECORD_VECTORS}")
    v_coll, v_rl, i_rl, v_cc, i_cc = rec.columns
    t = rec.x
    res = power.measure(t, v_rl, i_rl, v_cc, i_cc, f0, vemf, t0, t1)
    ts = t[(t >= t0) & (t <= t1)]
    vc = v_coll[(t >= t0) & (t <= t1)]
    if ts.size < 20 * periods:
        raise LoadPullError(f"{path}: {ts.size} points in {periods} periods: too coarse")
    return {
        "pout_dbm": res["pout_dbm"],
        "pdc_mw": res["pdc_mw"],
        "idc_ma": 1e3 * mean(t, -i_cc, t0, t1),
        "pae_pct": res["pae_pct"],
        "gain_db": res["gain_db"],
        "vcoll_max": float(vc.max()),
        "vcoll_min": float(vc.min()),
    }


def choose_optimum(points, pout_window_db=0.5):
    """Design optimum: the highest PAE among the points within pout_window_db of the most power."""
    if not points:
        raise LoadPullError("no load point measured")
    pmax = max(p["pout_dbm"] for p in points)
    near = [p for p in points if p["pout_dbm"] >= pmax - pout_window_db]
    return max(near, key=lambda p: p["pae_pct"])


# DECKS AND RUNS

def kit_root():
    """$PDK_ROOT, which must hold the kit; there is no default."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise LoadPullError("PDK_ROOT is not set: the kit is found only through it")
    if not os.path.isdir(os.path.join(root, KIT)):
        raise LoadPullError(f"no {KIT} under PDK_ROOT ({root})")
    return root


def header(corner, pdk_root):
    mos, res, cap, hbt, dio, vdd, temp = CORNERS[corner]
    m = f"{pdk_root}/{KIT}/libs.tech/ngspice/models"
    return "\n".join([
        f".lib {m}/cornerMOSlv.lib mos_{mos}",
        f".lib {m}/cornerMOShv.lib mos_{mos}",
        f".lib {m}/cornerRES.lib res_{res}",
        f".lib {m}/cornerCAP.lib cap_{cap}",
        f".lib {m}/cornerHBT.lib hbt_{hbt}",
        f".lib {m}/cornerDIO.lib dio_{dio}",
        ".option seed=1",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def spiceinit(pdk_root):
    o = f"{pdk_root}/{KIT}/libs.tech/ngspice/osdi"
    return "\n".join(f"osdi '{o}/{n}.osdi'" for n in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")) + "\n"


def make_deck(r, x, cfg):
    el = tuner_elements(r, x, cfg["f0"])
    period = 1.0 / cfg["f0"]
    tmax = period / STEPS_PER_PERIOD
    tstop = cfg["settle"] + (cfg["periods"] + 1) * period
    vemf = math.sqrt(8 * Z0 * 1e-3 * 10 ** (cfg["pav_dbm"] / 10))
    c_tank = 1.0 / ((2 * math.pi * cfg["f0"]) ** 2 * L_TANK)
    elem = (f"Lx lx lr {el['value']:.6e}" if el["kind"] == "L" else f"Cx lx lr {el['value']:.6e}")
    includes = "\n".join(f".include {p}" for p in cfg["includes"])
    deck = f"""* load-pull point R = {r:.3f} ohm, X = {x:.3f} ohm at {cfg['f0']:.4g} Hz, {cfg['corner']}
{header(cfg['corner'], cfg['pdk_root'])}
{includes}
* supply, power-down held low through 1 kohm, detector bias legs loaded by diode-connected HBTs
Vcc vcc 0 {{vdd}}
Vpd pdd 0 0
Rpd pdd pd 1k
Xdi vcc vcc idet 0 npn13G2 Nx=1
Xdr vcc vcc idet_ref 0 npn13G2 Nx=1
* drive: {cfg['pav_dbm']} dBm available from 50 ohm, ramped over 0.5 ns
Bs src 0 V = {vemf:.6f} * min(time / 0.5n, 1) * sin(2 * pi * {cfg['f0']:.6e} * time)
Rs src in 50
Xin in rfb 0 pa_inmatch
Xcore rfb emit coll vcc 0 pd idet idet_ref pa_core
Xle emit 0 coil_q15 l={cfg['le']:.4e}
Xch coll vcc coil_q15 l={cfg['choke']:.4e}
* tuner: fundamental load R + jX, harmonics shorted by a tank resonant at f0
Cbl coll lx {C_BLOCK:.4e}
{elem}
Vsense lr rl 0
Rl rl 0 {r:.6f}
Cbt coll tk {C_BLOCK:.4e}
Ltk tk 0 {L_TANK:.4e}
Ctk tk 0 {c_tank:.6e}
.save v(coll) v(rl) i(vsense) v(vcc) i(vcc)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
option reltol=1e-4 trtol=1
tran {T_STEP:.4e} {tstop:.6e} {cfg['settle']:.6e} {tmax:.4e}
wrdata record.txt v(coll) v(rl) i(vsense) v(vcc) i(vcc)
.endc
.end
"""
    return deck, {"t0": tstop - cfg["periods"] * period, "t1": tstop, "vemf": vemf}


def match_deck(cfg):
    includes = "\n".join(f".include {p}" for p in cfg["match_includes"])
    return f"""* output match seen from coll at {cfg['f0']:.4g} Hz, {cfg['corner']}
{header(cfg['corner'], cfg['pdk_root'])}
{includes}
Vcc vcc 0 {{vdd}}
Xout coll out vcc 0 pa_outmatch
Rl out 0 {Z0}
Itest 0 coll dc 0 ac 1
.control
set num_threads=1
ac lin 1 {cfg['f0']:.6e} {cfg['f0']:.6e}
let z_re = real(v(coll))
let z_im = imag(v(coll))
echo "z_coll = $&z_re $&z_im"
.endc
.end
"""


def run_ngspice(folder, deck, what, cfg):
    """Run deck in folder and return ngspice's output; any error is a LoadPullError."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as fh:
        fh.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write(spiceinit(cfg["pdk_root"]))
    with open(os.path.join(folder, "run.log"), "w") as log:
        try:
            rc = subprocess.call(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
        except OSError as exc:
            raise LoadPullError(f"ngspice cannot be started: {exc}") from None
    text = open(os.path.join(folder, "run.log")).read()
    if rc != 0 or "rror" in text.replace("errors", ""):
        bad = [ln for ln in text.splitlines() if "rror" in ln][:3]
        raise LoadPullError(f"ngspice failed {what} (exit {rc}) in {folder}: {bad}")
    return text


def present_load(cfg):
    """The output match's impedance at coll at f0, into 50 ohm, from an ngspice AC run."""
    folder = os.path.join(cfg["out"], "match")
    text = run_ngspice(folder, match_deck(cfg), "on the output match", cfg)
    m = re.search(r"^z_coll = (\S+) (\S+)\s*$", text, re.M)
    try:
        z = complex(float(m.group(1)), float(m.group(2)))
    except (AttributeError, ValueError):
        raise LoadPullError(f"{folder}/run.log: no 'z_coll = re im' line") from None
    if not (z.real > 0 and math.isfinite(abs(z))):
        raise LoadPullError(f"{folder}/run.log: the output match reads {z} ohm at coll")
    return z


def run_point(name, r, x, cfg):
    folder = os.path.join(cfg["out"], name)
    deck, win = make_deck(r, x, cfg)
    rec_path = os.path.join(folder, "record.txt")
    if os.path.exists(rec_path):
        os.remove(rec_path)
    run_ngspice(folder, deck, f"at R={r:.2f} X={x:.2f}", cfg)
    res = measure_record(rec_path, cfg["f0"], win["t1"], cfg["periods"], win["vemf"])
    zc = coll_impedance(r, x, cfg["choke"], cfg["f0"])
    res.update({"r": r, "x": x, "zc_r": zc.real, "zc_x": zc.imag})
    return res


# REPORT

def grid_edge(points, opt):
    """Which edges of the grid the optimum sits on, as text; empty inside the grid."""
    rs = sorted({p["r"] for p in points})
    xs = sorted({p["x"] for p in points})
    edges = []
    if len(rs) > 1 and opt["r"] in (rs[0], rs[-1]):
        edges.append(f"R = {opt['r']:.0f} ohm")
    if len(xs) > 1 and opt["x"] in (xs[0], xs[-1]):
        edges.append(f"X = {opt['x']:+.0f} ohm")
    return " and ".join(edges)


def load_row(label, p):
    return (f"| {label} | {p['r']:.1f} {p['x']:+.1f}j ohm | {p['zc_r']:.1f} {p['zc_x']:+.1f}j ohm "
            f"| {p['pout_dbm']:.2f} dBm | {p['pae_pct']:.1f} % | {p['pdc_mw']:.1f} mW "
            f"| {p['idc_ma']:.2f} mA | {p['gain_db']:.2f} dB "
            f"| {p['vcoll_min']:.2f} to {p['vcoll_max']:.2f} V |")


def comparison(points, opt, present, window_db=0.5):
    pmax = max(p["pout_dbm"] for p in points)
    dp = opt["pout_dbm"] - present["pout_dbm"]
    dpae = opt["pae_pct"] - present["pae_pct"]
    near = present["pout_dbm"] >= pmax - window_db
    return (f"The present load gives {abs(dp):.2f} dB {'less' if dp >= 0 else 'more'} output "
            f"power and {abs(dpae):.1f} points {'less' if dpae >= 0 else 'more'} PAE than the "
            f"optimum. It lies {'inside' if near else 'outside'} the {window_db} dB window "
            f"around the grid's most output power ({pmax:.2f} dBm), so the optimum lies "
            f"{'near' if near else 'away from'} the present load.")


def core_text(cfg):
    cap = f"{cfg['coll_cap'] * 1e15:.1f} fF"
    if cfg["core_extracted"]:
        return f"the drawn core's extracted netlist (capacitance only, {cap} of it at `coll`)"
    return f"the core's schematic ({cap} of capacitance at `coll`)"


def write_table(points, opt, present, cfg, path):
    edge = grid_edge(points, opt)
    bracket = (f"The optimum lies on the grid's edge ({edge}), so the grid does not bracket it."
               if edge else "The optimum lies inside the grid, which brackets it.")
    lines = [
        "# Load-pull of the core at 28 GHz",
        "",
        f"The core was load-pulled in ngspice transient at {cfg['f0'] / 1e9:g} GHz, corner "
        f"{cfg['corner']}, with {cfg['pav_dbm']:g} dBm available from 50 ohm through the input "
        f"match `{cfg['inmatch']}` and L_E = {cfg['le'] * 1e12:.0f} pH from the top cell. "
        f"The core netlist is `{cfg['core']}`, {core_text(cfg)}. Each point settled for "
        f"{cfg['settle'] * 1e9:g} ns and was measured over the last {cfg['periods']} of "
        f"{cfg['periods'] + 1} periods, with reltol 1e-4, trtol 1 and a step of at most "
        f"1/{STEPS_PER_PERIOD} of a period. The tables and the plot were written by "
        f"`make loadpull`.",
        "",
        f"The tuner presents R + jX to the collector and shorts the harmonics. The output "
        f"match's supply choke (coil_q15, {cfg['choke'] * 1e12:.0f} pH, read from "
        f"`{cfg['outmatch']}`) sits in parallel with it, so the output match must present "
        f"Z_coll = (R + jX) || choke at `coll`. Pout is the power into R, ahead of the output "
        f"match's loss.",
        "",
        "## Optimum and present load",
        "",
        "| load | R + jX (tuner) | Z_coll | Pout | PAE | Pdc | Idc | gain | v(coll) |",
        "|---|---|---|---|---|---|---|---|---|",
        load_row("optimum", opt),
        load_row("present output match", present),
        "",
        "The optimum is the point of highest PAE within 0.5 dB of the grid's most output power. "
        "The present load is the output match's own impedance at `coll` at "
        f"{cfg['f0'] / 1e9:g} GHz (ngspice AC of pa_outmatch into 50 ohm, without the "
        "detector's tap), with the choke taken back out to give the tuner's setting. Both rows "
        "see the tuner's harmonic short, not the output match's own harmonic loads. "
        + comparison(points, opt, present) + " " + bracket,
        "",
        "![Load-pull contours](loadpull.png)",
        "",
        "## Grid",
        "",
        "| R (ohm) | X (ohm) | Z_coll (ohm) | Pout (dBm) | PAE (%) | Pdc (mW) | Idc (mA) | gain (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for p in sorted(points, key=lambda p: (p["r"], p["x"])):
        lines.append(
            f"| {p['r']:.1f} | {p['x']:+.1f} | {p['zc_r']:.1f} {p['zc_x']:+.1f}j "
            f"| {p['pout_dbm']:.2f} | {p['pae_pct']:.1f} | {p['pdc_mw']:.1f} "
            f"| {p['idc_ma']:.2f} | {p['gain_db']:.2f} |")
    lines.append("")
    with open(path, "w") as fh:
        fh.write("\n".join(lines))


def write_plot(points, opt, present, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = np.array([p["r"] for p in points])
    x = np.array([p["x"] for p in points])
    pout = np.array([p["pout_dbm"] for p in points])
    pae = np.array([p["pae_pct"] for p in points])
    fig, ax = plt.subplots(figsize=(5.5, 4.6), dpi=90)
    c1 = ax.tricontour(r, x, pout, levels=8, colors="tab:blue", linewidths=1.0)
    ax.clabel(c1, fmt="%.1f dBm", fontsize=7)
    c2 = ax.tricontour(r, x, pae, levels=8, colors="tab:red", linewidths=1.0, linestyles="--")
    ax.clabel(c2, fmt="%.0f %%", fontsize=7)
    ax.plot(r, x, ".", color="0.6", ms=3)
    ax.plot([opt["r"]], [opt["x"]], "k*", ms=10, label="optimum")
    ax.plot([present["r"]], [present["x"]], "kD", ms=6, mfc="none", label="present output match")
    ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=2, frameon=False)
    ax.set_xlabel("R at the collector (tuner), ohm")
    ax.set_ylabel("X at the collector (tuner), ohm")
    ax.set_title("Load-pull at 28 GHz: Pout (blue) and PAE (red, dashed)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# NETLIST READING

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
NUMBER = r"([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[a-zA-Z]?)"


def spice_value(number, suffix):
    """A SPICE number with its scale suffix; None for a suffix that is no scale."""
    scale = SUFFIX.get(suffix.lower())
    try:
        return None if scale is None else float(number) * scale
    except ValueError:
        return None


def emitter_coil(path):
    """L_E in henry from the top cell's `.param l_emit=...` line."""
    with open(path) as fh:
        text = fh.read()
    m = re.search(r"^\.param\s+l_emit\s*=\s*" + NUMBER + r"(?=\s|$)", text, re.M)
    value = m and spice_value(m.group(1), m.group(2))
    if not value:
        raise RecordError(f"{path}: no '.param l_emit=' line with a value in henry")
    return value


def supply_choke(path):
    """The choke in henry from pa_outmatch's `Xch coll vcc coil_q15 l=...` line."""
    with open(path) as fh:
        text = fh.read()
    body = re.search(r"^\.subckt\s+pa_outmatch\b(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if not body:
        raise RecordError(f"{path}: no '.subckt pa_outmatch' ... '.ends'")
    found = re.findall(r"^Xch\s+coll\s+vcc\s+coil_q15\s+l\s*=\s*" + NUMBER + r"(?=\s|$)",
                       body.group(1), re.M | re.I)
    values = [spice_value(n, s) for n, s in found]
    if len(values) != 1 or not values[0]:
        raise RecordError(f"{path}: pa_outmatch needs exactly one 'Xch coll vcc coil_q15 l=' "
                          f"line with a value in henry, found {len(values)}")
    return values[0]


def core_netlist(path):
    """Whether the core netlist is an extraction (its title says so) and its capacitance at coll."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    first = next((ln for ln in lines if ln.strip()), "")
    extracted = first.startswith("*") and "extracted" in first.lower()
    cap = 0.0
    for ln in lines:
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "cC" and "coll" in (f[1].lower(), f[2].lower()):
            m = re.fullmatch(NUMBER, f[3])
            value = m and spice_value(m.group(1), m.group(2))
            if value is None:
                raise RecordError(f"{path}: capacitor {f[0]} has no value: {ln.strip()}")
            cap += value
    return extracted, cap


def parse_range(text):
    """'lo:hi:n' -> n evenly spaced values."""
    try:
        lo, hi, n = text.split(":")
        return list(np.linspace(float(lo), float(hi), int(n)))
    except ValueError:
        raise argparse.ArgumentTypeError(f"range must be lo:hi:n, got {text!r}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(
        prog="meas/loadpull.py",
        description="Load-pull of the pa28 core at 28 GHz in ngspice transient.")
    ap.add_argument("--core", default="cells/pa_core.sp")
    ap.add_argument("--inmatch", default="cells/pa_inmatch.sp")
    ap.add_argument("--outmatch", default="cells/pa_outmatch.sp",
                    help="the output match, for its supply choke and the present load")
    ap.add_argument("--cells", nargs="*", default=["cells/coil_q15.sp", "cells/pa_unit.sp",
                                                   "cells/pa_bias.sp"],
                    help="leaf cells the core and the matches use")
    ap.add_argument("--top", default="cells/pa28.sp", help="the top cell, for its emitter coil")
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--pav", type=float, default=2.0, help="available drive (dBm)")
    ap.add_argument("--r", type=parse_range, default=parse_range("70:170:6"))
    ap.add_argument("--x", type=parse_range, default=parse_range("-100:25:6"))
    ap.add_argument("--settle", type=float, default=SETTLE)
    ap.add_argument("--periods", type=int, default=20)
    ap.add_argument("--jobs", type=int, default=4)
    ap.add_argument("--out", default="build/loadpull")
    ap.add_argument("--table", default="doc/loadpull.md")
    ap.add_argument("--plot", default="doc/loadpull.png")
    args = ap.parse_args(argv)

    for f in [args.core, args.inmatch, args.outmatch, args.top] + args.cells:
        if not os.path.isfile(f):
            print(f"loadpull: {f} not found", file=sys.stderr)
            return 2
    cells = [os.path.abspath(c) for c in args.cells]
    try:
        le = emitter_coil(args.top)
        choke = supply_choke(args.outmatch)
        core_extracted, coll_cap = core_netlist(args.core)
        pdk_root = kit_root()
    except (OSError, RecordError) as e:
        print(f"loadpull: {e}", file=sys.stderr)
        return 2
    cfg = {
        "f0": F0, "pav_dbm": args.pav, "le": le, "choke": choke, "corner": args.corner,
        "settle": args.settle, "periods": args.periods, "out": os.path.abspath(args.out),
        "pdk_root": pdk_root,
        "includes": cells + [os.path.abspath(args.core), os.path.abspath(args.inmatch)],
        "match_includes": cells + [os.path.abspath(args.outmatch)],
        "core": args.core, "inmatch": args.inmatch, "outmatch": args.outmatch,
        "core_extracted": core_extracted, "coll_cap": coll_cap,
    }
    grid = [(r, x) for r in args.r for x in args.x]
    jobs = max(1, min(args.jobs, 4))
    try:
        z_present = tuner_for(present_load(cfg), choke, F0)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            here = pool.submit(run_point, "present", z_present.real, z_present.imag, cfg)
            futs = [pool.submit(run_point, f"p{k:02d}", r, x, cfg) for k, (r, x) in enumerate(grid)]
            points = [f.result() for f in futs]
            present = here.result()
        opt = choose_optimum(points)
    except RecordError as e:
        print(f"loadpull: {e}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.table)), exist_ok=True)
    write_table(points, opt, present, cfg, args.table)
    if len(args.r) >= 3 and len(args.x) >= 3:
        write_plot(points, opt, present, args.plot)
    else:
        print("loadpull: grid under 3 x 3, no contour plot written", file=sys.stderr)
    edge = grid_edge(points, opt)
    if edge:
        print(f"loadpull: the optimum lies on the grid's edge ({edge})", file=sys.stderr)
    for label, p in (("optimum", opt), ("present load", present)):
        print(f"{label}: R + jX = {p['r']:.1f} {p['x']:+.1f}j ohm (Z_coll {p['zc_r']:.1f} "
              f"{p['zc_x']:+.1f}j ohm), Pout {p['pout_dbm']:.2f} dBm, PAE {p['pae_pct']:.1f} %, "
              f"Pdc {p['pdc_mw']:.1f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
