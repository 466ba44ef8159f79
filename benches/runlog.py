import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas.waveform import RecordError  # noqa: E402


def run_dir(prog):
    """The run's folder from $SIGNOFF_DIR; its absence is an error."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise RecordError(f"{prog}: SIGNOFF_DIR is not set")
    return run


def deck_value(run, name):
    """The last `name = number` line of run.log; a missing or unparsed line is an error."""
    with open(os.path.join(run, "run.log")) as fh:
        m = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", fh.read(), flags=re.M)
    if not m:
        raise RecordError(f"run.log has no line '{name} = number'")
    return float(m[-1])


def sources(record):
    """The commit that a table's runs ran on, as the make target wrote it when they began."""
    if not os.path.isfile(record):
        raise RecordError(f"{record} is missing: the runs' commit was not recorded")
    with open(record) as fh:
        return fh.read().strip()
