import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.waveform import RecordError  # noqa: E402
from meas.steps import compression_point, measure  # noqa: E402
from meas.linearity import read_sweep  # noqa: E402
from meas import twotone  # noqa: E402

F0 = 28e9
RATED_DBM = 2.0

# STEPPED DRIVE
# From 22 dB below the rated drive to 8 dB above it, never at it, so that the model's figure at
# 2 dBm is a prediction. Two nanoseconds a level was checked against separate runs held 15 ns at
# -20, 0, 3, 6 and 10 dBm (tt, extracted core): Pout within 0.006 dB, phase within 0.04 degrees.
STEPS_DBM = [-20, -15, -10, -6, -3, -1, 0, 1, 3, 4, 5, 6, 8, 10]
TRAPEZOIDAL = "option reltol=1e-4 trtol=1"    # the line of model_steps.sp that sets the method
FIRST_SETTLE = 10e-9      # enable, bias and self-heating from the operating point
SETTLE = 2e-9
RAMP = 0.2e-9
PERIODS = 10

# RATED RUN
# The transistors' own figure at 2 dBm, settled as the power bench is.
RATED_SETTLE = 15e-9
RATED_PERIODS = 20

# TWO TONES
# 100 MHz apart about 28 GHz, a run a level. Twenty nanoseconds is two beat periods, which hold
# whole cycles of both tones (559 and 561), so every mixing product is orthogonal to the bins.
# IM3 lies 55 dB under the tones, so the step is twice as fine as the power bench's: halving it
# from a 200th of a period moved the IM3 by 0.22 dB at tt, from a 100th by 1.0 dB (bench notes).
# The window starts 5 ns after the ramp begins: against 15 ns, OIP3 moved by 0.023 dB at tt and
# 0.017 dB at ss_cold (bench notes).
TWOTONE_DBM = [-25.0, -20.0]
F_LOW = 27.95e9
F_HIGH = 28.05e9
TWOTONE_RAMP = 0.5e-9
TWOTONE_SETTLE = 5e-9
TWOTONE_WINDOW = 20e-9
TWOTONE_RECORD_FROM = TWOTONE_SETTLE - 0.5e-9
TWOTONE_STEPS = 200                  # a period of 28 GHz

# Every ngspice run of the bench at once, one thread each; PA28_MODEL_JOBS caps them.
JOBS = int(os.environ.get("PA28_MODEL_JOBS", "4"))


class BenchError(RuntimeError):
    pass


def emf_peak(level_dbm):
    return (8 * 50 * 1e-3 * 10 ** (level_dbm / 10)) ** 0.5


def drive(levels, first_settle, settle, periods):
    """PWL envelope points, the schedule (level, t0, t1) and the stop time."""
    period = 1 / F0
    points = [(0.0, 0.0)]
    schedule = []
    t = 0.0
    for k, level in enumerate(levels):
        t += 0.5e-9 if k == 0 else RAMP
        amplitude = emf_peak(level)
        points.append((t, amplitude))
        hold = first_settle if k == 0 else settle

        # windows end on whole periods from t = 0
        t1 = (math.ceil((t + hold) * F0 - 1e-6) + periods) * period
        schedule.append((level, t1 - periods * period, t1))
        points.append((t1, amplitude))
        t = t1

    # one period past the last window, so that the record's rounding cannot cut it
    return points, schedule, t + period


def copy_circuit(folder, deck):
    os.makedirs(folder, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(os.environ["SIGNOFF_HEADER" if name == "header.spice" else "SIGNOFF_NETLIST"],
                    os.path.join(folder, name))
    shutil.copy(os.path.join(ROOT, "cells", "pa28.sp"), folder)
    shutil.copy(os.path.join(ROOT, "benches", deck), folder)


def prepare(folder, levels, first_settle, settle, periods):
    copy_circuit(folder, "model_steps.sp")

    points, schedule, tstop = drive(levels, first_settle, settle, periods)
    with open(os.path.join(folder, "drive.inc"), "w") as fh:
        fh.write("Venv env 0 pwl(\n")
        for t, v in points:
            fh.write(f"+ {t:.9e} {v:.9f}\n")
        fh.write("+ )\n")
        fh.write(f".csparam drive_tstop={tstop:.9e}\n")
    with open(os.path.join(folder, "steps.sched"), "w") as fh:
        fh.write("level_dbm t0_s t1_s\n")
        for level, t0, t1 in schedule:
            fh.write(f"{level:g} {t0:.12e} {t1:.12e}\n")


def prepare_twotone(folder, level, steps=TWOTONE_STEPS):
    """Both tones ramped over TWOTONE_RAMP and held; the window follows the settling."""
    copy_circuit(folder, "model_im3.sp")
    amplitude = emf_peak(level)
    t0 = TWOTONE_SETTLE
    t1 = t0 + TWOTONE_WINDOW
    stop = t1 + 1 / F0
    with open(os.path.join(folder, "drive.inc"), "w") as fh:
        fh.write(f".param f_low={F_LOW:.6e} f_high={F_HIGH:.6e}\n")
        fh.write("Venv env 0 pwl(\n")
        fh.write(f"+ 0 0\n+ {TWOTONE_RAMP:.9e} {amplitude:.9f}\n+ {stop:.9e} {amplitude:.9f}\n")
        fh.write("+ )\n")
        fh.write(f".csparam drive_tstart={TWOTONE_RECORD_FROM:.9e}\n")
        fh.write(f".csparam drive_steps={steps:d}\n")
        fh.write(f".csparam drive_tstop={stop:.9e}\n")
    with open(os.path.join(folder, "twotone.sched"), "w") as fh:
        fh.write(" ".join(twotone.SCHEDULE_HEADER) + "\n")
        fh.write(f"{level:g} {F_LOW:.6e} {F_HIGH:.6e} {t0:.12e} {t1:.12e}\n")


def run_ngspice(folder, deck):
    """One ngspice run. A stepped run that the trapezoidal rule stops with 'timestep too small'
    is run again with gear integration: at 10 dBm a saturated common-base HBT stopped it at
    ss_cold, while gear alone stopped at 5 dBm at ff_hot. The first log is kept."""
    try:
        run_deck(folder, deck)
    except BenchError as exc:
        log = os.path.join(folder, "ngspice.log")
        with open(log) as fh:
            stalled = "timestep too small" in fh.read().lower()
        if deck != "model_steps.sp" or not stalled:
            raise
        os.replace(log, os.path.join(folder, "ngspice_trapezoidal.log"))
        with open(os.path.join(folder, deck)) as fh:
            text = fh.read()
        if TRAPEZOIDAL not in text:
            raise BenchError(f"{deck} has no line {TRAPEZOIDAL!r} to turn into gear") from exc
        with open(os.path.join(folder, "model_steps_gear.sp"), "w") as fh:
            fh.write(text.replace(TRAPEZOIDAL, TRAPEZOIDAL + " method=gear"))
        print(f"stepped run in {folder} stopped with 'timestep too small'; run again with gear")
        run_deck(folder, "model_steps_gear.sp")


def run_deck(folder, deck):
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "ngspice.log")) as fh:
        text = fh.read()
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "aborted" in line.lower()]
    if rc != 0 or bad:
        raise BenchError(f"ngspice failed in {folder} (exit {rc}): {bad[:3]}")


def run_all(runs):
    """(folder, deck) pairs, JOBS at a time; the first failure is raised once all have ended."""
    with ThreadPoolExecutor(max_workers=max(1, JOBS)) as pool:
        futures = [pool.submit(run_ngspice, folder, deck) for folder, deck in runs]
    for future in futures:
        future.result()


def run(cmd, what):
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError(f"{what} failed (exit {res.returncode}):\n{res.stdout[-1500:]}"
                         f"\n{res.stderr[-1500:]}")
    return res.stdout


def against_steps(steps, model_path):
    """Model minus transistors at each stepped level: Pout in dB and AM-PM in degrees.

    Both phases are referred to their own value at the lowest level, as the fit refers them.
    """
    pav, pout, phase = read_sweep(model_path)
    ordered = sorted(steps, key=lambda s: s.pav_dbm)
    if len(pav) != len(ordered) or any(abs(p - s.pav_dbm) > 1e-9 for p, s in zip(pav, ordered)):
        raise BenchError(f"{model_path} does not hold the stepped levels")
    measured = np.array([s.phase_deg for s in ordered])
    am_am = pout - np.array([s.pout_dbm for s in ordered])
    am_pm = (phase - phase[0]) - (measured - measured[0])
    levels = [SimpleNamespace(pav_dbm=p, pout_dbm=q) for p, q in zip(pav, pout)]
    return am_am, am_pm, levels


def figures(text):
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                out[name.strip()] = float(value)
            except ValueError:
                pass
    return out


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set: the bench runs under signoff")
    work = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    steps_dir = os.path.join(work, "steps")
    rated_dir = os.path.join(work, "rated")
    model_dir = os.path.join(work, "model")
    os.makedirs(model_dir, exist_ok=True)

    # TRANSISTORS
    prepare(steps_dir, STEPS_DBM, FIRST_SETTLE, SETTLE, PERIODS)
    prepare(rated_dir, [RATED_DBM], RATED_SETTLE, 0, RATED_PERIODS)
    tone_dirs = [os.path.join(work, f"twotone_{level:g}") for level in TWOTONE_DBM]
    for folder, level in zip(tone_dirs, TWOTONE_DBM):
        prepare_twotone(folder, level)
    run_all([(steps_dir, "model_steps.sp"), *((d, "model_im3.sp") for d in tone_dirs),
             (rated_dir, "model_steps.sp")])
    rated = measure(os.path.join(rated_dir, "steps.txt"), os.path.join(rated_dir, "steps.sched"))[0]
    steps = measure(os.path.join(steps_dir, "steps.txt"), os.path.join(steps_dir, "steps.sched"))
    op1db_tr = compression_point(steps)

    # FIT
    fit_out = run([sys.executable, "model/fit.py",
                   "--record", os.path.join(steps_dir, "steps.txt"),
                   "--schedule", os.path.join(steps_dir, "steps.sched"),
                   "--corner", corner, "--rated", f"{RATED_DBM:g}",
                   "--params", os.path.join(model_dir, "pa_model_params.svh"),
                   "--table", os.path.join(work, "steps.csv")], "model/fit.py")
    print(fit_out.strip())

    # MODEL IN ICARUS
    levels_path = os.path.join(model_dir, "levels.txt")
    with open(levels_path, "w") as fh:
        fh.writelines(f"{s.pav_dbm:.17g}\n" for s in steps)
    run(["iverilog", "-g2012", "-I", model_dir, "-o", os.path.join(model_dir, "tb.vvp"),
         "model/pa_model.sv", "model/pa_model_tb.sv"], "iverilog")
    tb_out = run(["vvp", "-n", os.path.join(model_dir, "tb.vvp"), f"+outdir={model_dir}",
                  f"+levels={levels_path}"], "the model's testbench")
    print(tb_out.strip().splitlines()[-1])
    lin_out = run([sys.executable, "-m", "meas.linearity",
                   "--sweep", os.path.join(model_dir, "pa_model_sweep.txt"),
                   "--twotone", os.path.join(model_dir, "pa_model_twotone.txt"),
                   "--rated", f"{RATED_DBM:g}"], "meas.linearity")
    lin = figures(lin_out)
    for line in lin_out.strip().splitlines():
        if " = " not in line:
            print(line)

    # MODEL AGAINST TRANSISTORS AT THE STEPPED LEVELS
    am_am, am_pm, model_levels = against_steps(
        steps, os.path.join(model_dir, "pa_model_steps.txt"))
    print("level (dBm)  Pout transistors (dBm)  model - transistors (dB)  AM-PM transistors "
          "(deg)  model - transistors (deg)")
    for s, error_db, error_deg in zip(steps, am_am, am_pm):
        print(f"{s.pav_dbm:11.2f}  {s.pout_dbm:22.3f}  {error_db:+24.3f}  "
              f"{s.phase_deg - steps[0].phase_deg:17.2f}  {error_deg:+25.2f}")
    print(f"am_am_err_db = {np.max(np.abs(am_am)):.4f}")
    print(f"am_pm_err_deg = {np.max(np.abs(am_pm)):.3f}")
    op1db_steps = compression_point(model_levels)

    pout_model = lin["pout_rated_dbm"]
    print(f"pout_tran_dbm = {rated.pout_dbm:.4f}")
    print(f"pout_model_dbm = {pout_model:.4f}")
    print(f"pout_err_db = {abs(pout_model - rated.pout_dbm):.4f}")
    print(f"op1db_dbm = {lin['op1db_dbm']:.3f}")
    print(f"op1db_tr_dbm = {op1db_tr:.3f}")
    print(f"op1db_steps_dbm = {op1db_steps:.3f}")
    print(f"oip3_dbm = {lin['oip3_dbm']:.3f}")

    # TRANSISTORS' TWO TONES
    # Read last, so that a refused slope still leaves the other figures in the log.
    levels = [twotone.measure(os.path.join(d, "twotone.txt"), os.path.join(d, "twotone.sched"))
              for d in tone_dirs]
    for lv in levels:
        print(f"two tones at {lv.level_dbm:g} dBm a tone: tones {lv.tone_low_dbm:.3f} "
              f"{lv.tone_high_dbm:.3f} dBm, IM3 {lv.im3_low_dbm:.3f} {lv.im3_high_dbm:.3f} dBm")
    im3 = twotone.intercept(levels)
    print(f"oip3_tr_dbm = {im3['oip3_tr_dbm']:.3f}")
    print(f"im3_slope_tr = {im3['im3_slope_tr']:.3f}")

    # SIDE BY SIDE
    # The model's OP1dB is read once from its own sweep, referred to -30 dBm, and once at the
    # stepped levels referred to -20 dBm as the transistors' is.
    print(f"OP1dB: model {lin['op1db_dbm']:.2f} dBm ({op1db_steps:.2f} dBm at the stepped "
          f"levels), transistors {op1db_tr:.2f} dBm")
    print(f"OIP3: model {lin['oip3_dbm']:.2f} dBm, transistors {im3['oip3_tr_dbm']:.2f} dBm")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RecordError, OSError, KeyError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(2)
