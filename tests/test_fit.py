import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, figures
from meas.steps import Step
from model.fit import (Fit, FitError, am_pm, fit_am_am, fit_am_pm, fit_steps, power_dbm, rapp,
                       run, turning_level)
from stepped_drive import LEVELS, TRUTH, wave_amplitude, write_case

NUMBER = r"-?[0-9.]+(e[-+][0-9]+)?"
PARAM_LINES = [
    ("GAIN   ", "small-signal voltage gain \\|y\\|/\\|x\\|"),
    ("VSAT   ", "saturated output amplitude, V peak into 50 ohm"),
    ("P      ", "Rapp smoothness"),
    ("PHI_SAT", "AM-PM at saturation, rad"),
    ("A_PHI  ", "input amplitude at half of PHI_SAT, V peak"),
]


def fit_cli(record, schedule, out, corner="tt", rated=2):
    return subprocess.run(
        [sys.executable, "model/fit.py", "--record", record, "--schedule", schedule,
         "--corner", corner, "--rated", str(rated), "--params", out / "pa_model_params.svh",
         "--table", out / "steps.csv"],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def read_params(path):
    out = {}
    for line in path.read_text().splitlines()[1:]:
        name, value = re.match(r"localparam real (\w+) *= ([^;]+);", line).groups()
        out[name] = float(value)
    return out


def assert_refused(cli, message, out):
    assert cli.returncode == 2, cli.stdout + cli.stderr
    assert re.search(message, cli.stderr), cli.stderr
    assert cli.stdout == ""
    assert not (out / "pa_model_params.svh").exists()
    assert not (out / "steps.csv").exists()


# A KNOWN RAPP CURVE FITTED BACK

def test_rapp_fitted_back(tmp_path):
    record, schedule = write_case(tmp_path)
    _, fit = run(record, schedule, "tt", 2.0, tmp_path / "p.svh", tmp_path / "s.csv")
    assert fit.gain == pytest.approx(TRUTH["gain"], rel=1e-3)
    assert fit.vsat == pytest.approx(TRUTH["vsat"], rel=1e-3)
    assert fit.p == pytest.approx(TRUTH["p"], rel=5e-3)
    assert fit.phi_sat == pytest.approx(TRUTH["phi_sat"], rel=5e-3)
    assert fit.a_phi == pytest.approx(TRUTH["a_phi"], rel=5e-3)

    a = np.array([wave_amplitude(level) for level in np.linspace(min(LEVELS), max(LEVELS), 200)])
    truth_y = rapp(a, TRUTH["gain"], TRUTH["vsat"], TRUTH["p"])
    fit_y = rapp(a, fit.gain, fit.vsat, fit.p)
    assert np.max(np.abs(power_dbm(fit_y) - power_dbm(truth_y))) < 0.05
    truth_phase = np.degrees(am_pm(a, TRUTH["phi_sat"], TRUTH["a_phi"]))
    fit_phase = np.degrees(am_pm(a, fit.phi_sat, fit.a_phi))
    assert np.max(np.abs(fit_phase - truth_phase)) < 0.1

    report = fit.figures()
    assert report["am_am_max_db"] < 0.01
    assert report["am_pm_max_deg"] < 0.05


def test_rising_and_falling_order_same_fit(tmp_path):
    (tmp_path / "rising").mkdir()
    (tmp_path / "falling").mkdir()
    up = run(*write_case(tmp_path / "rising"), "tt", 2.0,
             tmp_path / "rising" / "p.svh", tmp_path / "rising" / "s.csv")[1]
    down = run(*write_case(tmp_path / "falling", levels=LEVELS[::-1]), "tt", 2.0,
               tmp_path / "falling" / "p.svh", tmp_path / "falling" / "s.csv")[1]
    for name in ("gain", "vsat", "p", "phi_sat", "a_phi"):
        assert getattr(down, name) == pytest.approx(getattr(up, name), rel=1e-3)
    assert (tmp_path / "falling" / "s.csv").read_text().splitlines()[0] == \
        (tmp_path / "rising" / "s.csv").read_text().splitlines()[0]


def test_am_pm_of_either_sign():
    a = np.array([wave_amplitude(level) for level in LEVELS])
    phi_sat, a_phi, _ = fit_am_pm(a, 1.3 + am_pm(a, -0.3, 0.4))
    assert phi_sat == pytest.approx(-0.3, rel=1e-4)
    assert a_phi == pytest.approx(0.4, rel=1e-4)


# A PHASE THAT TURNS BACK

def test_turning_level():
    a = np.linspace(0.05, 1.0, 10)
    rising = np.radians([0, 0.2, 1.0, 2.5, 4.0, 4.4, 4.3, 2.6, 1.0, -5.0])
    assert turning_level(a, rising) == 6
    assert turning_level(a[::-1], rising[::-1]) == 6
    falling = -rising
    assert turning_level(a, falling) == 6
    monotone = np.radians(np.linspace(0, 8, 10))
    assert turning_level(a, monotone) == 10
    # a dip smaller than TURN is no turn
    shallow = np.radians([0, 1, 2, 3, 2.8, 3.5, 4, 5, 6, 7])
    assert turning_level(a, shallow) == 10


@pytest.mark.parametrize("dip_deg, count", [(0.6, 4), (0.4, 8)])
def test_turn_is_a_move_back_of_half_a_degree(dip_deg, count):
    """A dip after the fourth level, then a rise past it: a turn only when the dip passes 0.5 deg."""
    a = np.linspace(0.05, 1.0, 8)
    phase = np.radians([0, 1, 2, 3, 3 - dip_deg, 4, 5, 6])
    assert turning_level(a, phase) == count
    assert turning_level(a, -phase) == count


def test_turning_phase_fitted_up_to_its_turn():
    a = np.array([wave_amplitude(level) for level in LEVELS])
    phase = am_pm(a, 0.08, 0.5)
    turn = len(a) - 3
    order = np.argsort(a)
    phase[order[turn:]] = phase[order[turn - 1]] - np.radians([1.0, 3.0, 6.0])
    kept = order[:turning_level(a, phase)]
    assert len(kept) == turn
    phi_sat, a_phi, _ = fit_am_pm(a[kept], phase[kept])
    assert phi_sat == pytest.approx(0.08, rel=1e-3)
    assert a_phi == pytest.approx(0.5, rel=1e-3)


def test_fit_steps_keeps_the_levels_up_to_the_turn():
    """The phase rises as the AM-PM law up to 4 dBm, then falls 1 and 3 degrees at 5 and 6 dBm.

    The steps come in falling order. The ten levels from -12 to 4 dBm are fitted for the AM-PM,
    and all twelve for the AM-AM.
    """
    steps = []
    for level in sorted(LEVELS, reverse=True):
        a = wave_amplitude(level)
        y = rapp(a, TRUTH["gain"], TRUTH["vsat"], TRUTH["p"])
        phase = 175.0 + np.degrees(am_pm(min(a, wave_amplitude(4)), TRUTH["phi_sat"],
                                         TRUTH["a_phi"]))
        phase -= {5: 1.0, 6: 3.0}.get(level, 0.0)
        steps.append(Step(level, level, float(power_dbm(y)), float(phase), 50.0,
                          complex(0.0, 2.0 * a), complex(y, 0.0), 0.0, 0.0))
    fit = fit_steps(steps)

    fitted = [s.level_dbm for s, r in zip(steps, fit.am_pm_residual_deg) if np.isfinite(r)]
    assert fit.figures()["am_pm_levels"] == 10
    assert sorted(fitted) == [-12, -10, -8, -6, -4, -2, 0, 1, 3, 4]
    assert np.all(np.isfinite(fit.am_am_residual_db)) and len(fit.am_am_residual_db) == 12
    assert fit.phi_sat == pytest.approx(TRUTH["phi_sat"], rel=1e-3)
    assert fit.a_phi == pytest.approx(TRUTH["a_phi"], rel=1e-3)
    assert fit.gain == pytest.approx(TRUTH["gain"], rel=1e-3)
    assert fit.figures()["am_pm_max_deg"] < 0.01


def test_figures_of_known_residuals():
    """AM-AM residuals 0.3, -0.4, 0, 0 dB: rms 0.25, worst 0.4. AM-PM residuals 0.6 and -0.8
    degrees at the two fitted levels, none at the others: rms 0.7071, worst 0.8."""
    fit = Fit(3.5, 1.25, 2.5, -0.25, 0.75, np.array([0.3, -0.4, 0.0, 0.0]),
              np.array([0.6, np.nan, -0.8, np.nan]))
    assert fit.figures() == {
        "GAIN": 3.5, "VSAT": 1.25, "P": 2.5, "PHI_SAT": -0.25, "A_PHI": 0.75,
        "am_am_rms_db": pytest.approx(0.25, abs=1e-12),
        "am_am_max_db": pytest.approx(0.4, abs=1e-12),
        "am_pm_rms_deg": pytest.approx(0.5 ** 0.5, abs=1e-12),
        "am_pm_max_deg": pytest.approx(0.8, abs=1e-12),
        "am_pm_levels": 2,
    }


# THE FILES AND PRINTOUT

def test_cli_files_and_printout(tmp_path):
    record, schedule = write_case(tmp_path, levels=LEVELS[::-1])
    out = tmp_path / "ss_cold"
    cli = fit_cli(record, schedule, out, corner="ss_cold")
    assert cli.returncode == 0, cli.stderr

    lines = (out / "pa_model_params.svh").read_text().splitlines()
    assert lines[0] == ("// Written by model/fit.py from the stepped-drive run at corner ss_cold; "
                        "not edited by hand.")
    assert len(lines) == 1 + len(PARAM_LINES)
    for line, (name, comment) in zip(lines[1:], PARAM_LINES):
        assert re.fullmatch(f"localparam real {name} = {NUMBER};  // {comment}", line), line

    printed = figures(cli.stdout)
    params = read_params(out / "pa_model_params.svh")
    for name in ("GAIN", "VSAT", "P", "PHI_SAT", "A_PHI"):
        assert printed[name] == params[name]
    assert params["GAIN"] == pytest.approx(TRUTH["gain"], rel=1e-3)
    for name in ("am_am_rms_db", "am_am_max_db", "am_pm_rms_deg", "am_pm_max_deg"):
        assert 0 <= printed[name] < 0.05

    table = (out / "steps.csv").read_text().splitlines()
    assert table[0] == "pav_dbm,pout_dbm,phase_deg,pdc_mw"
    rows = np.array([[float(v) for v in row.split(",")] for row in table[1:]])
    assert rows.shape == (len(LEVELS), 4)
    assert np.all(np.diff(rows[:, 0]) > 0)
    assert rows[:, 0] == pytest.approx(sorted(LEVELS), abs=0.001)


# LEVELS REFUSED

@pytest.mark.parametrize("near", [2.0, 1.6, 2.5])
def test_level_at_rated_drive(tmp_path, near):
    levels = sorted(LEVELS + [near])
    record, schedule = write_case(tmp_path, levels=levels)
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out),
                   f"level {near:g} dBm is within 0.5 dB of the rated drive 2 dBm", out)


def test_rated_drive_moves_with_rated(tmp_path):
    record, schedule = write_case(tmp_path)
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out, rated=3.2),
                   "level 3 dBm is within 0.5 dB of the rated drive 3.2 dBm", out)


def test_too_few_levels(tmp_path):
    record, schedule = write_case(tmp_path, levels=[-12, -6, 0, 1, 5])
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out), "5 drive levels; at least 6 are needed", out)


@pytest.mark.parametrize("levels", [[-7, -5, -3, -1, 1, 5], [-12, -8, -4, -1, 1, 4]])
def test_levels_short_of_the_span(tmp_path, levels):
    record, schedule = write_case(tmp_path, levels=levels)
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out),
                   "they must reach 10 dB below and 3 dB above the rated drive 2 dBm", out)


def test_record_refused_through_cli(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out), "refused: .*truncated record", out)


def test_misaligned_schedule_through_cli(tmp_path):
    record, schedule = write_case(tmp_path, shift_periods=-3)
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out), "misaligned schedule", out)


def test_corner_name(tmp_path):
    record, schedule = write_case(tmp_path)
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out, corner="tt;x"), "is not a corner name", out)


# FITS THAT CANNOT CONVERGE

def test_amplifier_that_never_compresses(tmp_path):
    record, schedule = write_case(tmp_path, linear=True)
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out),
                   "AM-AM fit did not converge: the levels do not determine VSAT", out)


def test_smoothness_pinned_at_bound(tmp_path):
    record, schedule = write_case(tmp_path, truth=dict(TRUTH, p=0.1))
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out),
                   "AM-AM fit did not converge: P pinned at a bound", out)


def test_solver_status():
    a = np.array([wave_amplitude(level) for level in LEVELS])
    pout = power_dbm(rapp(a, TRUTH["gain"], TRUTH["vsat"], TRUTH["p"]))
    with pytest.raises(FitError, match="AM-AM fit did not converge .solver status 0: The "
                                       "maximum number of function evaluations is exceeded"):
        fit_am_am(a, pout, max_evaluations=3)


def test_flat_phase_leaves_a_phi_open():
    a = np.array([wave_amplitude(level) for level in LEVELS])
    with pytest.raises(FitError, match="AM-PM fit did not converge: the levels do not "
                                       "determine A_PHI"):
        fit_am_pm(a, np.full(a.size, 0.7))


def test_non_finite_data():
    a = np.array([wave_amplitude(level) for level in LEVELS])
    pout = power_dbm(rapp(a, TRUTH["gain"], TRUTH["vsat"], TRUTH["p"]))
    pout[4] = np.nan
    with pytest.raises(FitError, match="AM-AM fit refused: input amplitudes and data must be finite"):
        fit_am_am(a, pout)
