import contextlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas.waveform import RecordError  # noqa: E402


def require_ngspice():
    """Fail, never skip, where ngspice is missing: a check that cannot run fails."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the check cannot run, so it fails")


def run_ngspice(deck_text, workdir, name):
    """Write deck_text to workdir/name and run it in batch mode there; fail on any error."""
    require_ngspice()
    deck = Path(workdir) / name
    deck.write_text(deck_text)
    res = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                         text=True, timeout=60)
    assert res.returncode == 0, f"ngspice failed on {name}:\n{res.stdout[-2000:]}\n{res.stderr[-2000:]}"
    return res


def run_cli(module, *args):
    """Run python3 -m module args in the project's root; returns the CompletedProcess."""
    return subprocess.run([sys.executable, "-m", module, *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def without_path(text, path):
    """text with the record's path taken out.

    A refusal names its record, and pytest names a test's folder after the test, so a pattern
    such as "truncated" could otherwise match the folder instead of the reason.
    """
    return text.replace(str(path), "<record>") if path else text


@contextlib.contextmanager
def refused(pattern, path=None):
    """Expect a RecordError whose message, without the record's path, matches pattern."""
    with pytest.raises(RecordError) as info:
        yield info
    text = without_path(str(info.value), path)
    assert re.search(pattern, text), f"refusal {text!r} does not match {pattern!r}"


def figures(stdout):
    """The 'name = number' lines of a command's output, as a dict."""
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out
