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
DROOP = 0.1
A_DROOP = 0.1
PHI_SOFT = 0.1
A_SOFT = 0.316227766
PHI_SAT = -0.2


def run_testbench(case, workdir, levels=None):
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
    extra = [] if levels is None else [f"+levels={levels}"]
    return subprocess.run(["vvp", "-n", str(image), f"+outdir={workdir}", *extra], cwd=workdir,
                          capture_output=True, text=True, timeout=60)


def amplitude(power_dbm):
    return np.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (np.asarray(power_dbm) / 10.0))


def envelope_model(x):
    """The interface's equations in numpy."""
    a = np.abs(x)
    drive = a * (1 - DROOP * a ** 2 / (a ** 2 + A_DROOP ** 2))
    compression = 1 - (1 + (GAIN * drive / VSAT) ** (2 * P)) ** (-1 / (2 * P))
    magnitude = GAIN * drive * (1 - compression)
    phase = PHI_SOFT * a ** 2 / (a ** 2 + A_SOFT ** 2) + PHI_SAT * compression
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


# Hand values with G A = 10^(pav / 20) V (GAIN = sqrt(10), A = sqrt(0.1) 10^(pav / 20)), drive
# u = A (1 - 0.1 A^2 / (A^2 + 0.01)), compression c = 1 - (1 + (G u)^4)^(-1/4):
#   -30 dBm: A = 0.01 V, u = 0.99901 A, so -20.0086 dBm out; phase 0.1 * 1e-4 / 0.1001 rad
#            = 0.0057 deg, c = 2.5e-7 adds nothing
#     0 dBm: A = A_SOFT, u = A / 1.1, G u = 0.90909 V, c = 0.12203, |y| = 0.79815 V, 8.0417 dBm;
#            phase 0.05 - 0.2 c = 0.025594 rad = 1.4664 deg
#   +10 dBm: A = 1 V, u = 0.90099 V, G u = 2.84918 V, c = 0.65035, |y| = 0.99622 V, 9.9673 dBm;
#            phase 0.1 / 1.1 - 0.2 c = -0.039161 rad = -2.2437 deg
@pytest.mark.parametrize("pav, pout, phase", [(-30.0, -20.0086, 0.0057),
                                              (0.0, 8.0417, 1.4664),
                                              (10.0, 9.9673, -2.2437)])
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


# At small signal y = G x (1 - (DROOP / A_DROOP^2) |x|^2) (1 + j (PHI_SOFT / A_SOFT^2) |x|^2), so
# the third-order coefficient is G k with k = -10 + 1j V^-2, and the Rapp curve (P = 2) adds
# nothing at third order. OIP3 = G^2 / (|k| * 2 * 50) = 10 / (100 sqrt(101)) W = 9.978 dBm.
OIP3_DBM = 10 * math.log10(GAIN ** 2 / abs(complex(-DROOP / A_DROOP ** 2, PHI_SOFT / A_SOFT ** 2))
                           / 100 / 1e-3)


def op1db_of_equations():
    """Output where the gain is 1 dB under its mean from -30 to -29 dBm, by bisection."""
    def gain_db(pav):
        y = abs(envelope_model(np.array([amplitude(pav) + 0j]))[0])
        return 10 * math.log10(y ** 2 / 0.1) - pav

    g0 = np.mean([gain_db(-30 + 0.25 * k) for k in range(5)])
    low, high = -10.0, 15.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if gain_db(middle) > g0 - 1 else (low, middle)
    return low + g0 - 1


def test_linearity_of_the_model(known):
    workdir = known[1]
    cli = run_cli("meas.linearity", "--sweep", workdir / "pa_model_sweep.txt",
                  "--twotone", workdir / "pa_model_twotone.txt", "--rated", 2)
    assert cli.returncode == 0, cli.stderr
    out = figures(cli.stdout)
    assert OIP3_DBM == pytest.approx(9.978, abs=0.001)
    assert out["op1db_dbm"] == pytest.approx(op1db_of_equations(), abs=0.01)
    y_rated = abs(envelope_model(amplitude(2.0) + 0j))
    assert out["pout_rated_dbm"] == pytest.approx(10 * math.log10(y_rated ** 2 / 0.1), abs=1e-4)

    res = intercept(*read_twotone(workdir / "pa_model_twotone.txt"))
    first = res["pfund_dbm"][0] + (res["pfund_dbm"][0] - res["pim3_dbm"][0]) / 2

    # The droop's fifth-order term lifts the reading by 0.017 dB at -40 dBm a tone.
    assert first == pytest.approx(OIP3_DBM + 0.017, abs=0.002)
    assert out["oip3_dbm"] == pytest.approx(OIP3_DBM, abs=0.05)


def test_levels_against_equations(tmp_path):
    """The model at levels read from a file, as the model bench passes the transistors' own."""
    levels = [-20.00000859, -10.00000857, -6.000089682, -3.000132968, -0.0001317427644,
              0.9998811246, 4.000019033, 10.00090516]
    path = tmp_path / "levels.txt"
    path.write_text("".join(f"{level:.10g}\n" for level in levels))
    run = run_testbench("model_known", tmp_path, levels=path)
    assert run.returncode == 0, run.stdout + run.stderr
    pav, pout, phase = read_sweep(tmp_path / "pa_model_steps.txt")
    assert pav == pytest.approx(levels, abs=1e-12)
    y = envelope_model(amplitude(pav).astype(complex))
    assert pout == pytest.approx(10 * np.log10(np.abs(y) ** 2 / 100 / 1e-3), abs=1e-9)
    assert phase == pytest.approx(np.degrees(np.angle(y)), abs=1e-9)


def test_unreadable_levels_fail(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("-20\n-10\nten\n")
    run = run_testbench("model_known", tmp_path, levels=path)
    assert run.returncode != 0, run.stdout
    assert "FAIL: unreadable line in" in run.stdout
    assert "PASS" not in run.stdout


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
