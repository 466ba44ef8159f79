import os
import sys

from runlog import deck_value, run_dir
from meas.power import FIGURES, measure_file
from meas.waveform import RecordError

PERIODS = 20    # whole periods measured before the stop time


def main():
    """Figures from $SIGNOFF_DIR/power.txt, with f0, the stop time and the EMF from run.log.

    The deck prints f0_hz, tstop_s and vemf_v, so that it stays the one place that sets them. A
    refusal exits non-zero, which voids the run.
    """
    try:
        run = run_dir("power_post")
        f0 = deck_value(run, "f0_hz")
        tstop = deck_value(run, "tstop_s")
        vemf = deck_value(run, "vemf_v")
        res = measure_file(os.path.join(run, "power.txt"), f0, vemf, tstop, PERIODS)
    except (OSError, RecordError) as exc:
        print(f"power_post: refused: {exc}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {res[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
