import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, figures, run_cli
from meas.linearity import intercept, read_sweep, read_twotone

SOURCES = [ROOT / "model" / "pa_model.sv", ROOT / "model" / "pa_model_tb.sv"]

# tests/cases/model_known/pa_model_params.svh
GAIN = 3.16227766
VSAT = 1.0
P = 2.0
PHI_SAT = 0.3
A_PHI = 0.316227766


def run_testbench(case, workdir):
    """Compile the model and testbench with the case's parameter file, then run it in workdir.

    Icarus looks for an include in the working folder before the -I folders, so both steps run
    in workdir, which holds no pa_model_params.svh of its own.
    """
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the check cannot run, so it fails")
    image = workdir / "pa_model_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(CASES / case), "-o", str(image),
         *map(str, SOURCES)], cwd=workdir, capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}\n{build.stderr}"
    assert "warning" not in (build.stdout + build.stderr).lower(), build.stderr
    return subprocess.run(["vvp", "-n", str(image), f"+outdir={workdir}"], cwd=workdir,
                          capture_output=True, text=True, timeout=60)


def amplitude(power_dbm):
    return np.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (np.asarray(power_dbm) / 10.0))


def envelope_model(x):
    """The interface's equations in numpy."""
    a = np.abs(x)
    magnitude = GAIN * a / (1 + (GAIN * a / VSAT) ** (2 * P)) ** (1 / (2 * P))
    phase = PHI_SAT * a ** 2 / (a ** 2 + A_PHI ** 2)
    return np.where(a > 0, x / np.where(a > 0, a, 1) * magnitude * np.exp(1j * phase), 0)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("model_known")
    run = run_testbench("model_known", workdir)
    return run, workdir


def test_known_passes(known):
    run, workdir = known
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.strip().splitlines()[-1].startswith("pa_model_tb PASS")
    assert (workdir / "pa_model_sweep.txt").exists()
    assert (workdir / "pa_model_twotone.txt").exists()


# Hand values with G A = 10^(pav / 20) V (GAIN = sqrt(10), A = sqrt(0.1) 10^(pav / 20)):
#   -30 dBm: G A = 31.6 mV, compression (G A)^4 / 4 = 2.5e-7, so -20.000 dBm out; phase
#            0.3 * 1e-4 / (1e-4 + 0.1) rad = 0.0172 deg
#     0 dBm: G A = VSAT, so |y| = VSAT / 2^(1/(2P)) = 2^(-1/4) V and Pout = 10 - 10 log10(2) / P
#            = 8.495 dBm; A = A_PHI, so the phase is PHI_SAT / 2 = 8.594 deg
#   +10 dBm: G A = 3.162 V, |y| = 3.162 / 101^(1/4) = 0.99752 V, 9.978 dBm; phase
#            0.3 * 1 / 1.1 rad = 15.626 deg
@pytest.mark.parametrize("pav, pout, phase", [(-30.0, -20.0000, 0.0172),
                                              (0.0, 8.4949, 8.5944),
                                              (10.0, 9.9784, 15.626)])
def test_sweep_hand_points(known, pav, pout, phase):
    pav_read, pout_read, phase_read = read_sweep(known[1] / "pa_model_sweep.txt")
    i = int(np.flatnonzero(pav_read == pav)[0])
    assert pout_read[i] == pytest.approx(pout, abs=1e-4)
    assert phase_read[i] == pytest.approx(phase, abs=1e-3)


def test_sweep_against_equations(known):
    pav, pout, phase = read_sweep(known[1] / "pa_model_sweep.txt")
    assert len(pav) == 181 and pav[0] == -30.0 and pav[-1] == 15.0 and 2.0 in pav
    y = envelope_model(amplitude(pav).astype(complex))
    assert pout == pytest.approx(10 * np.log10(np.abs(y) ** 2 / 100 / 1e-3), abs=1e-9)
    assert phase == pytest.approx(np.degrees(np.angle(y)), abs=1e-9)


def test_twotone_against_equations(known):
    ptone, samples = read_twotone(known[1] / "pa_model_twotone.txt")
    assert np.array_equal(ptone, -40.0 + np.arange(46.0))
    theta = math.pi * np.arange(samples.shape[1]) / samples.shape[1]
    x = np.outer(amplitude(ptone), np.exp(-1j * theta) + np.exp(1j * theta))
    assert np.max(np.abs(samples - envelope_model(x))) < 1e-12


# At small signal the AM-PM gives y = G x (1 + j k |x|^2), k = PHI_SAT / A_PHI^2 = 3 V^-2, and
# the Rapp curve (P = 2) adds nothing at third order. So A1 = G, |A3| = G k and
# OIP3 = G^2 / (k * 2 * 50) = 10 / 300 W = 15.23 dBm. P1dB: the gain is 1 dB down where
# (1 + r^4)^(1/4) = 10^(1/20), and there |y| = VSAT (1 - 10^-0.2)^(1/4) = 0.7794 V, 7.835 dBm.
OIP3_DBM = 10 * math.log10(GAIN ** 2 * A_PHI ** 2 / PHI_SAT / 100 / 1e-3)
OP1DB_DBM = 10 * math.log10(VSAT ** 2 * (1 - 10 ** (-0.1 * P)) ** (1 / P) / 100 / 1e-3)


def test_linearity_of_the_model(known):
    workdir = known[1]
    cli = run_cli("meas.linearity", "--sweep", workdir / "pa_model_sweep.txt",
                  "--twotone", workdir / "pa_model_twotone.txt", "--rated", 2)
    assert cli.returncode == 0, cli.stderr
    out = figures(cli.stdout)
    assert OIP3_DBM == pytest.approx(15.23, abs=0.01)
    assert OP1DB_DBM == pytest.approx(7.835, abs=0.001)
    assert out["op1db_dbm"] == pytest.approx(OP1DB_DBM, abs=0.01)
    y_rated = abs(envelope_model(amplitude(2.0) + 0j))
    assert out["pout_rated_dbm"] == pytest.approx(10 * math.log10(y_rated ** 2 / 0.1), abs=1e-4)

    # The region runs on to -15 dBm a tone, where the phase curve's fifth-order term has moved
    # the reading 0.6 dB up; its lowest three levels read the hand value.
    res = intercept(*read_twotone(workdir / "pa_model_twotone.txt"))
    first = res["pfund_dbm"][0] + (res["pfund_dbm"][0] - res["pim3_dbm"][0]) / 2
    assert first == pytest.approx(OIP3_DBM, abs=0.01)
    assert out["oip3_dbm"] == pytest.approx(OIP3_DBM, abs=0.01)
    assert "IM3 region: -40 to -15 dBm a tone in (26 levels)" in cli.stdout


@pytest.mark.parametrize("case, reason", [
    ("model_overflow", r"FAIL: non-finite output \(-?nan, -?nan\) V at the small-signal input"),
    ("model_zero_smoothness", r"FAIL: small-signal gain 0, GAIN is 3\.16227766"),
    ("model_negative_vsat", r"FAIL: \|y\| = 0 V above VSAT = -1 V at zero input"),
])
def test_faulty_parameters_fail(tmp_path, case, reason):
    run = run_testbench(case, tmp_path)
    assert run.returncode != 0, run.stdout
    fatal = [line for line in run.stdout.splitlines() if line.startswith("FATAL:")]
    assert len(fatal) == 1, run.stdout
    assert re.search(reason, fatal[0]), fatal[0]
    assert "PASS" not in run.stdout
