import math
import os
import sys

from runlog import deck_value, run_dir
from meas.steps import SCHEDULE_HEADER, measure, read_record
from meas.waveform import RecordError, mean, phasor

# The supply current is also read over the ten periods that end 1 ns before each window, so that
# a level whose bias is still moving shows it.
DRIFT_LEAD_S = 1e-9


def main():
    try:
        run = run_dir("harmonics_post")
        f0 = deck_value(run, "f0_hz")
        count = int(deck_value(run, "levels"))
        window = deck_value(run, "periods_window")

        # SCHEDULE
        schedule = os.path.join(run, "harmonics.sched")
        with open(schedule, "w") as fh:
            fh.write(" ".join(SCHEDULE_HEADER) + "\n")
            for k in range(count):
                level = deck_value(run, f"level_dbm_{k}")
                t1 = deck_value(run, f"period_end_{k}") / f0
                fh.write(f"{level:g} {t1 - window / f0:.12e} {t1:.12e}\n")

        # EACH LEVEL
        record = os.path.join(run, "harmonics.txt")
        steps = measure(record, schedule, f0)
        rec = read_record(record)
        t = rec.x
        out, icc = rec.columns[1], rec.columns[3]
        lead = round(DRIFT_LEAD_S * f0) / f0
        lines = []
        for k, step in enumerate(steps):
            h1 = abs(phasor(t, out, f0, step.t0, step.t1))
            h2 = abs(phasor(t, out, f0, step.t0, step.t1, harmonic=2))
            h3 = abs(phasor(t, out, f0, step.t0, step.t1, harmonic=3))
            if h2 <= 0 or h3 <= 0:
                raise RecordError(f"no harmonic in the window of {step.level_dbm:g} dBm")
            icc_ma = -1e3 * mean(t, icc, step.t0, step.t1)
            early_ma = -1e3 * mean(t, icc, step.t0 - lead, step.t1 - lead)
            lines += [
                f"pav_dbm_{k} = {step.pav_dbm:.6g}",
                f"pout_dbm_{k} = {step.pout_dbm:.6g}",
                f"h2_dbc_{k} = {20 * math.log10(h2 / h1):.6g}",
                f"h3_dbc_{k} = {20 * math.log10(h3 / h1):.6g}",
                f"icc_ma_{k} = {icc_ma:.6g}",
                f"icc_drift_ma_{k} = {icc_ma - early_ma:.6g}",
            ]
    except (OSError, RecordError) as exc:
        print(f"harmonics_post: refused: {exc}", file=sys.stderr)
        return 2
    print(f"levels = {len(steps)}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
