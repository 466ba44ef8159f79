"""Shared helpers for the measurement tests: the cases folder and an ngspice runner."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_ngspice(deck_text, workdir, name):
    """Write deck_text to workdir/name and run it in batch mode there; fail on any error."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the check cannot run, so it fails")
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


def figures(stdout):
    """The 'name = number' lines of a command's output, as a dict."""
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out
