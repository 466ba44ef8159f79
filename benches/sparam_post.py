import os
import sys

from runlog import deck_value, run_dir
from meas.twoport import read_sp, summarize
from meas.waveform import RecordError

# An unbiased amplifier shows K >> 1 and |delta| < 1 with no meaning, so the run is void when the
# operating point's supply current lies outside this window.
IQ_WINDOW_MA = (2.5, 10.0)
FIGURES = ("k_min", "k_min_freq", "delta_max", "mu_min", "mu_min_freq", "mu_min_4g", "s11_max_db",
           "s21_db", "s22_db", "s12_db")


def main():
    try:
        run = run_dir("sparam_post")
        iq = deck_value(run, "iq_op_ma")
        lo, hi = IQ_WINDOW_MA
        if not lo <= iq <= hi:
            raise RecordError(f"operating point carries {iq:.4g} mA, outside {lo} to {hi} mA: "
                              "the S-parameters of this point are void")
        path = os.path.join(run, "sparam.txt")
        f, s = read_sp(path)
        res = summarize(f, s, (1e9, 60e9), (27e9, 29e9), 28e9, path=path)
        res["mu_min_4g"] = summarize(f, s, (4e9, 60e9), (27e9, 29e9), 28e9, path=path)["mu_min"]
    except (OSError, RecordError) as exc:
        print(f"sparam_post: refused: {exc}", file=sys.stderr)
        return 2
    for name in FIGURES:
        print(f"{name} = {res[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
