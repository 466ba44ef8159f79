import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from meas.steps import SCHEDULE_HEADER, measure  # noqa: E402
from meas.waveform import RecordError  # noqa: E402

CONFIG = "signoff/window/pa_window.toml"
RUNS = "build/window"
VCE_LIMIT = 2.0
RATED_DBM = 2.0
PER_LEVEL = ("level_dbm", "window_end_periods", "vce_pk_ce_v", "vce_pk_cb_v", "det_v",
             "det_early_v", "det_held")


class CornerRun:
    """One corner's stepped-drive run, read from its folder under build/window."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = os.path.join(RUNS, corner, "spec", "window", corner)
        self.levels = []
        self.method = ""
        self.seconds = ""
        self.error = ""

    def read(self):
        seconds = os.path.join(RUNS, f"{self.corner}.seconds")
        if os.path.isfile(seconds):
            self.seconds = open(seconds).read().strip()
        try:
            self.levels = self.measure()
        except (OSError, RecordError) as exc:
            self.error = str(exc)

    def measure(self):
        log = os.path.join(self.folder, "run.log")
        if not os.path.isfile(log):
            raise RecordError(f"not run: {log} is missing")
        with open(log) as fh:
            text = fh.read()

        # NGSPICE'S OWN COMPLAINTS
        bad = [line for line in text.splitlines()
               if line.lower().startswith("error") or "aborted" in line.lower()
               or "timestep too small" in line.lower() or line.rstrip().endswith("failed!")]
        if bad:
            raise RecordError(f"ngspice: {bad[0].strip()[:120]}")
        gear = re.search(r"^\.option.*method=gear", read(self.folder, "run.sp"), flags=re.M | re.I)
        self.method = "gear" if gear else "trapezoidal"
        if gear:
            stall = re.search(r"timestep too small.*?time\s*=\s*([-+0-9.eE]+)",
                              read(os.path.join(RUNS, f"{self.corner}.trap", "spec", "window",
                                                self.corner), "run.log"), flags=re.I | re.S)
            if stall:
                self.method += f" (trapezoidal stopped at {float(stall.group(1)) * 1e9:.2f} ns)"

        # FIGURES THE DECK PRINTS
        values = {}
        for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, flags=re.M):
            values[name] = float(value)
        for name in ("levels", "periods_window", "f0_hz"):
            if name not in values:
                raise RecordError(f"run.log has no line '{name} = number'; the run did not finish")
        f0 = values["f0_hz"]
        count = int(values["levels"])
        worst = dict(re.findall(r"^worst HBT of level (\d+): (\S+ \S+)\s*$", text, flags=re.M))
        levels = []
        for k in range(count):
            missing = [name for name in PER_LEVEL if f"{name}_{k}" not in values]
            if missing or str(k) not in worst:
                raise RecordError(f"run.log has no {', '.join(missing) or 'worst HBT'} for level {k}")
            level = {name: values[f"{name}_{k}"] for name in PER_LEVEL}
            level["worst_hbt"] = worst[str(k)]
            level["t1"] = level["window_end_periods"] / f0
            level["t0"] = (level["window_end_periods"] - values["periods_window"]) / f0
            levels.append(level)

        # OUTPUT POWER BY MEAS.STEPS
        schedule = os.path.join(RUNS, f"{self.corner}.sched")
        with open(schedule, "w") as fh:
            fh.write(" ".join(SCHEDULE_HEADER) + "\n")
            for level in levels:
                fh.write(f"{level['level_dbm']:g} {level['t0']:.12e} {level['t1']:.12e}\n")
        steps = measure(os.path.join(self.folder, "steps.txt"), schedule, f0)
        by_level = {round(step.level_dbm, 6): step for step in steps}
        for level in levels:
            step = by_level[round(level["level_dbm"], 6)]
            level["pav_dbm"] = step.pav_dbm
            level["pout_dbm"] = step.pout_dbm
            level["vce_pk_v"] = max(level["vce_pk_ce_v"], level["vce_pk_cb_v"])
        return sorted(levels, key=lambda level: level["level_dbm"])

    def crossing(self):
        """The first crossing of VCE_LIMIT by the worst HBT's peak, interpolated linearly in
        the levels' dB figures, or a plain sentence where there is none."""
        levels = self.levels
        above = [k for k, level in enumerate(levels) if level["vce_pk_v"] >= VCE_LIMIT]
        if not above:
            top = levels[-1]
            return None, (f"no level reaches {VCE_LIMIT:.1f} V: the highest, "
                          f"{top['level_dbm']:g} dBm available, gives {top['vce_pk_v']:.3f} V "
                          f"at {top['pout_dbm']:.2f} dBm out")
        k = above[0]
        if k == 0:
            low = levels[0]
            return None, (f"the lowest level, {low['level_dbm']:g} dBm available, already gives "
                          f"{low['vce_pk_v']:.3f} V at {low['pout_dbm']:.2f} dBm out")
        below, over = levels[k - 1], levels[k]
        f = (VCE_LIMIT - below["vce_pk_v"]) / (over["vce_pk_v"] - below["vce_pk_v"])

        def at(name):
            return below[name] + f * (over[name] - below[name])

        return {
            "pout_dbm": at("pout_dbm"),
            "pav_dbm": at("pav_dbm"),
            "det_v": at("det_v"),
            "hbt": over["worst_hbt"],
            "det_held": below["det_held"] and over["det_held"],
            "drift_mv": 1e3 * max(abs(lv["det_v"] - lv["det_early_v"]) for lv in (below, over)),
            "between": (below["level_dbm"], over["level_dbm"]),
        }, ""

    def rated(self):
        for level in self.levels:
            if abs(level["level_dbm"] - RATED_DBM) < 1e-6:
                return level
        return None


def read(folder, name):
    path = os.path.join(folder, name)
    return open(path).read() if os.path.isfile(path) else ""


def commit():
    path = os.path.join(RUNS, "commit")
    return open(path).read().strip() if os.path.isfile(path) else "unknown (build/window/commit missing)"


def schedule(runs):
    """The paragraph on how the runs were made, with the drive schedule of the first run that
    finished."""
    done = [run for run in runs if not run.error]
    if done:
        levels = done[0].levels
        lengths = [1e9 * (b["t1"] - a["t1"]) for a, b in zip(levels, levels[1:])]
        held = [lv["level_dbm"] for lv in levels if lv["det_held"]]
        steps = (f"with the drive stepped in {levels[1]['level_dbm'] - levels[0]['level_dbm']:g} dB "
                 f"levels from {levels[0]['level_dbm']:g} to {levels[-1]['level_dbm']:g} dBm "
                 f"available (benches/window.sp). The first level ends at "
                 f"{1e9 * levels[0]['t1']:.2f} ns, and each later one lasts {min(lengths):.2f} ns, "
                 f"or {max(lengths):.2f} ns from {min(held):g} to {max(held):g} dBm, where the "
                 f"detector's 4 ns output filter is given time to settle.")
    else:
        steps = "with the drive stepped in level (benches/window.sp); no run finished."
    return [
        "The runs are one transient a corner of the whole amplifier at 28 GHz, from a 50 ohm "
        "source into a 50 ohm load, " + steps + " Every level begins with a ramp of its "
        "amplitude (0.2 ns, 0.5 ns for the first) and every figure is taken over its last ten "
        "whole periods. Pout is the fundamental into the load (meas.steps), each peak Vce is "
        "read across the HBT's own nodes (mid - eb for a common-emitter HBT, the core's "
        "collector port inside the strap minus mid for a common-base one), and the detector's "
        "reading is the mean of det - det_ref into the 1 pF ADC inputs. The crossing is "
        "interpolated linearly in the worst peak between the two levels around it, for Pout "
        "and drive in dBm and for the detector in volts. The drift column is the largest change "
        "of the detector's reading over the last 2 ns of those two levels. With a single 4 ns "
        "time constant a reading still lies under its settled value by about one and a half "
        "times that drift. The core is its "
        "Magic extraction (capacitance only) with its straps at its ports, and the blocks "
        "around it are schematics.", "",
    ]


def main(argv):
    """doc/window.md from the runs of `make window`, failures included."""
    corners = argv[0].split(",")
    runs = [CornerRun(corner) for corner in corners]
    for run in runs:
        run.read()

    lines = [
        "# Highest output inside the model's Vce range", "",
        f"Generated by `make window` (benches/window_table.py) from `signoff sim {CONFIG} window "
        f"--corner CORNER`, one run a corner, on commit {commit()}.", "",
        "Each corner's row gives the output power at which the first HBT of the stack (the "
        "common-emitter and common-base HBTs of the eight half cells) reaches a peak Vce of "
        f"{VCE_LIMIT:.1f} V, the top of the npn13G2 model's measured range (vce 0.4 to 2.0 V), "
        "with the available drive that gives it and the detector's reading there. That output "
        "is the most that a limit on the fast corners can hold through the transceiver's power "
        "control while every HBT stays inside the model.", "",
        *schedule(runs),
        "| corner | Pout at 2.0 V (dBm) | available drive (dBm) | det - det_ref (V) | first HBT "
        "at 2.0 V | worst peak Vce at 2 dBm drive (V) | detector drift over 2 ns (mV) | "
        "integration | run time |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for run in runs:
        took = f"{run.seconds} s" if run.seconds else ""
        if run.error:
            lines.append(f"| {run.corner} | FAILED: {run.error} | | | | | | | {took} |")
            continue
        cross, words = run.crossing()
        rated = run.rated()
        if rated is None:
            rated_text = "no 2 dBm level"
        else:
            rated_text = f"{rated['vce_pk_v']:.3f}"
            if rated["vce_pk_v"] < VCE_LIMIT:
                rated_text += ", rated drive below the crossing"
        if cross is None:
            lines.append(f"| {run.corner} | {words} | | | | {rated_text} | | {run.method} | "
                         f"{took} |")
            continue
        det = f"{cross['det_v']:.3f}"
        if not cross["det_held"]:
            det += ", not held for the detector"
        lines.append(
            f"| {run.corner} | {cross['pout_dbm']:.2f} | {cross['pav_dbm']:.2f} | {det} | "
            f"{cross['hbt']} | {rated_text} | {cross['drift_mv']:.1f} | {run.method} | {took} |")

    # EVERY LEVEL
    done = [run for run in runs if not run.error]
    if done:
        lines += [
            "", "## Every level", "",
            "Pout (dBm) and the worst HBT's peak Vce (V) at each level of each corner's run.", "",
            "| drive (dBm) | " + " | ".join(run.corner for run in done) + " |",
            "|---|" + "---|" * len(done),
        ]
        drives = sorted({level["level_dbm"] for run in done for level in run.levels})
        for drive in drives:
            cells = []
            for run in done:
                level = next((lv for lv in run.levels if abs(lv["level_dbm"] - drive) < 1e-6), None)
                cells.append("" if level is None else
                             f"{level['pout_dbm']:.2f} / {level['vce_pk_v']:.3f}")
            lines.append(f"| {drive:g} | " + " | ".join(cells) + " |")

    with open("doc/window.md", "w") as fh:
        fh.write("\n".join(lines) + "\n")
    failed = [run.corner for run in runs if run.error]
    if failed:
        print(f"window: no figures at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
