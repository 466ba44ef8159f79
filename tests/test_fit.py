import math
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, figures
from meas.steps import Step
from model.fit import (PARAMS, Fit, FitError, am_am, am_pm, compression, fit_am_am, fit_am_pm,
                       fit_steps, power_dbm, run)
from stepped_drive import LEVELS, TRUTH, envelope, wave_amplitude, write_case

NUMBER = r"-?[0-9.]+(e[-+][0-9]+)?"
PARAM_LINES = [
    ("GAIN    ", "small-signal voltage gain \\|y\\|/\\|x\\|"),
    ("VSAT    ", "saturated output amplitude, V peak into 50 ohm"),
    ("P       ", "Rapp smoothness"),
    ("DROOP   ", "small-signal compression, fraction of the drive"),
    ("A_DROOP ", "input amplitude at half of DROOP, V peak"),
    ("PHI_SOFT", "AM-PM of the Saleh term, rad"),
    ("A_SOFT  ", "input amplitude at half of PHI_SOFT, V peak"),
    ("PHI_SAT ", "AM-PM added in full saturation, rad"),
]
NAMES = [name for name, _ in PARAMS]
FIELDS = ["gain", "vsat", "p", "droop", "a_droop", "phi_soft", "a_soft", "phi_sat"]
AMPLITUDE_FIELDS = FIELDS[:5]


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


def level_amplitudes():
    return np.array([wave_amplitude(level) for level in LEVELS])


def truth_amplitude(a, truth=TRUTH):
    return envelope(a, truth)[0]


# A KNOWN AMPLIFIER FITTED BACK

def test_known_amplifier_fitted_back(tmp_path):
    record, schedule = write_case(tmp_path)
    _, fit = run(record, schedule, "tt", 2.0, tmp_path / "p.svh", tmp_path / "s.csv")
    for field in FIELDS:
        assert getattr(fit, field) == pytest.approx(TRUTH[field], rel=2e-3), field

    a = np.array([wave_amplitude(level) for level in np.linspace(min(LEVELS), max(LEVELS), 200)])
    truth_y, truth_phase = envelope(a, TRUTH)
    fit_params = [getattr(fit, field) for field in AMPLITUDE_FIELDS]
    fit_y = am_am(a, *fit_params)
    assert np.max(np.abs(power_dbm(fit_y) - power_dbm(truth_y))) < 0.01
    fit_phase = am_pm(a, fit.phi_soft, fit.a_soft, fit.phi_sat, compression(a, *fit_params))
    assert np.max(np.abs(np.degrees(fit_phase - truth_phase))) < 0.05

    report = fit.figures()
    assert report["am_am_max_db"] < 0.01
    assert report["am_pm_max_deg"] < 0.05
    assert len(fit.am_am_residual_db) == len(fit.am_pm_residual_deg) == len(LEVELS)


def test_rising_and_falling_order_same_fit(tmp_path):
    (tmp_path / "rising").mkdir()
    (tmp_path / "falling").mkdir()
    up = run(*write_case(tmp_path / "rising"), "tt", 2.0,
             tmp_path / "rising" / "p.svh", tmp_path / "rising" / "s.csv")[1]
    down = run(*write_case(tmp_path / "falling", levels=LEVELS[::-1]), "tt", 2.0,
               tmp_path / "falling" / "p.svh", tmp_path / "falling" / "s.csv")[1]
    for field in FIELDS:
        assert getattr(down, field) == pytest.approx(getattr(up, field), rel=1e-3)
    assert (tmp_path / "falling" / "s.csv").read_text().splitlines()[0] == \
        (tmp_path / "rising" / "s.csv").read_text().splitlines()[0]


def test_am_pm_of_either_sign():
    """A phase that falls below saturation and rises in it, offset by 1.3 rad."""
    a = level_amplitudes()
    amplitude_params = [TRUTH[field] for field in AMPLITUDE_FIELDS]
    saturation = compression(a, *amplitude_params)
    phi_soft, a_soft, phi_sat, _ = fit_am_pm(
        a, 1.3 + am_pm(a, -0.2, 0.3, 0.25, saturation), amplitude_params)
    assert phi_soft == pytest.approx(-0.2, rel=1e-4)
    assert a_soft == pytest.approx(0.3, rel=1e-4)
    assert phi_sat == pytest.approx(0.25, rel=1e-4)


# A PHASE THAT TURNS BACK

def test_phase_that_turns_back_is_fitted_at_every_level():
    """The phase rises 2.5 degrees to 0 dBm and falls back under its start by 5 dBm, as the
    cascode's does once its common-base HBT saturates. Every level is fitted."""
    truth = dict(TRUTH, phi_sat=-0.3)
    steps = []
    for level in sorted(LEVELS, reverse=True):
        a = wave_amplitude(level)
        y, phase = envelope(a, truth)
        steps.append(Step(level, level, float(power_dbm(y)), 175.0 + math.degrees(phase), 50.0,
                          complex(0.0, 2.0 * a), complex(y, 0.0), 0.0, 0.0))
    shift = [s.phase_deg - steps[-1].phase_deg for s in steps]
    assert max(shift) == pytest.approx(2.54, abs=0.01) and shift[0] < 0

    fit = fit_steps(steps)
    assert fit.phi_sat == pytest.approx(-0.3, rel=1e-3)
    assert np.all(np.isfinite(fit.am_pm_residual_deg))
    assert fit.figures()["am_pm_max_deg"] < 0.01


def test_figures_of_known_residuals():
    """AM-AM residuals 0.3, -0.4, 0, 0 dB: rms 0.25, worst 0.4. AM-PM residuals 0.6, 0, -0.8,
    0 degrees: rms 0.5, worst 0.8."""
    values = [3.5, 1.25, 2.5, 0.1, 0.2, 0.05, 0.3, -0.25]
    fit = Fit(*values, np.array([0.3, -0.4, 0.0, 0.0]), np.array([0.6, 0.0, -0.8, 0.0]))
    assert fit.figures() == {
        **dict(zip(NAMES, values)),
        "am_am_rms_db": pytest.approx(0.25, abs=1e-12),
        "am_am_max_db": pytest.approx(0.4, abs=1e-12),
        "am_pm_rms_deg": pytest.approx(0.5, abs=1e-12),
        "am_pm_max_deg": pytest.approx(0.8, abs=1e-12),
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
    for name in NAMES:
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
                   "AM-AM fit did not converge: DROOP, A_DROOP pinned at a bound", out)


def test_smoothness_pinned_at_bound(tmp_path):
    record, schedule = write_case(tmp_path, truth=dict(TRUTH, p=0.1))
    out = tmp_path / "out"
    assert_refused(fit_cli(record, schedule, out),
                   "AM-AM fit did not converge: P pinned at a bound", out)


def test_solver_status():
    a = np.array([wave_amplitude(level) for level in LEVELS])
    pout = power_dbm(truth_amplitude(a))
    with pytest.raises(FitError, match="AM-AM fit did not converge .solver status 0: The "
                                       "maximum number of function evaluations is exceeded"):
        fit_am_am(a, pout, max_evaluations=3)


def test_flat_phase_leaves_a_soft_open():
    a = level_amplitudes()
    with pytest.raises(FitError, match="AM-PM fit did not converge: the levels do not "
                                       "determine A_SOFT"):
        fit_am_pm(a, np.full(a.size, 0.7), [TRUTH[field] for field in AMPLITUDE_FIELDS])


def test_non_finite_data():
    a = np.array([wave_amplitude(level) for level in LEVELS])
    pout = power_dbm(truth_amplitude(a))
    pout[4] = np.nan
    with pytest.raises(FitError, match="AM-AM fit refused: input amplitudes and data must be finite"):
        fit_am_am(a, pout)
