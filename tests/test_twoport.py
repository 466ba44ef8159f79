import math
import re

import numpy as np
import pytest

from conftest import CASES, figures, refused, run_cli, run_ngspice, without_path
from meas.twoport import read_sp, stability, summarize

# HAND-WORKED TWO-PORT
# f, S11, S21, S12, S22
HAND = [
    (1e9, 0.5, 2, 0.1, 0.2),
    (27e9, -0.3, 2j, 0.05j, 0.4),
    (28e9, 0.4j, 2.5, 0.08, -0.25),
    (29e9, 0.5, -2, 0.1, 0.2j),
    (45e9, 0.6, 3, 0.2, 0.4),
    (60e9, 0.2, 1, 0.1, 0.1),
]
# K, |delta| and mu at each point
HAND_K = [1.8, 3.752, 2.06875, 1.9, 0.508, 4.782]
HAND_DELTA = [0.1, 0.02, 0.22361, 0.22361, 0.36, 0.08]
HAND_MU = [1.6667, 1.8421, 1.9778, 1.9722, 0.52632, 4.4444]

AS_GIVEN = {"k_min": 0.508, "k_min_freq": 45e9, "delta_max": 0.36, "mu_min": 0.52632,
            "s11_max_db": -6.0206, "s21_db": 7.9588, "s12_db": -21.9382, "s22_db": -12.0412,
            "mag_db": 9.0605}
SWAPPED = {"k_min": 0.508, "k_min_freq": 45e9, "delta_max": 0.36, "mu_min": 0.625,
           "s11_max_db": -7.9588, "s21_db": -21.9382, "s12_db": 7.9588, "s22_db": -7.9588,
           "mag_db": -20.8365}


def write_record(path, rows, single_scale, swap=False, reverse=False, header=False,
                 vectors=("s_1_1", "s_2_1", "s_1_2", "s_2_2")):
    """A wrdata record of four complex vectors, S-parameters unless named otherwise."""
    lines = []
    if header:
        names = ["frequency"] if single_scale else []
        for n in vectors:
            names += ([n, n] if single_scale else ["frequency", n, n])
        lines.append(" ".join(names))
    rows = list(reversed(rows)) if reverse else list(rows)
    for f, s11, s21, s12, s22 in rows:
        if swap:  # port 1 becomes port 2
            s11, s21, s12, s22 = s22, s12, s21, s11
        cols = [f] if single_scale else []
        for s in (s11, s21, s12, s22):
            s = complex(s)
            cols += ([s.real, s.imag] if single_scale else [f, s.real, s.imag])
        lines.append(" ".join(f"{c: .8e}" for c in cols))
    path.write_text("\n".join(lines) + "\n")
    return path


def check(res, want):
    for name, value in want.items():
        if name.endswith("_freq"):
            assert res[name] == pytest.approx(value, rel=1e-9), name
        else:
            assert res[name] == pytest.approx(value, abs=2e-4), name


def test_attenuator_from_ngspice(tmp_path):
    deck = (CASES / "attenuator_6db.sp").read_text()
    run_ngspice(deck, tmp_path, "attenuator_6db.sp")
    rec = tmp_path / "attenuator_6db.s.txt"
    f, s = read_sp(rec)
    assert f[0] == pytest.approx(1e9) and f[-1] == pytest.approx(60e9)
    res = summarize(f, s)
    assert res["k_min"] == pytest.approx(2.12, abs=0.01)
    assert res["delta_max"] == pytest.approx(0.25, abs=0.005)
    assert res["s21_db"] == pytest.approx(-6.0, abs=0.05)
    assert res["s12_db"] == pytest.approx(-6.0, abs=0.05)
    assert res["s11_max_db"] < -40
    # command line
    cli = run_cli("meas.twoport", rec, "--band", 1e9, 60e9, "--s11-band", 27e9, 29e9,
                  "--f0", 28e9)
    assert cli.returncode == 0, cli.stderr
    out = figures(cli.stdout)
    assert out["k_min"] == pytest.approx(2.12, abs=0.01)
    assert out["delta_max"] == pytest.approx(0.25, abs=0.005)
    assert out["s21_db"] == pytest.approx(-6.0, abs=0.05)


def test_hand_points():
    s = np.array([[[r[1], r[3]], [r[2], r[4]]] for r in HAND], dtype=complex)
    st = stability(s)
    assert st["k"] == pytest.approx(HAND_K, abs=1e-4)
    assert st["delta_abs"] == pytest.approx(HAND_DELTA, abs=1e-4)
    assert st["mu"] == pytest.approx(HAND_MU, abs=1e-4)


@pytest.mark.parametrize("single_scale", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_hand_both_orders(tmp_path, single_scale, reverse):
    rec = write_record(tmp_path / "hand.txt", HAND, single_scale, reverse=reverse)
    f, s = read_sp(rec)
    assert np.all(np.diff(f) > 0)
    check(summarize(f, s), AS_GIVEN)


@pytest.mark.parametrize("reverse", [False, True])
def test_hand_ports_swapped(tmp_path, reverse):
    rec = write_record(tmp_path / "swapped.txt", HAND, False, swap=True, reverse=reverse)
    f, s = read_sp(rec)
    check(summarize(f, s), SWAPPED)


def test_hand_cli_with_header(tmp_path):
    rec = write_record(tmp_path / "hand.txt", HAND, True, reverse=True, header=True)
    cli = run_cli("meas.twoport", rec, "--band", 1e9, 60e9, "--s11-band", 27e9, 29e9,
                  "--f0", 28e9)
    assert cli.returncode == 0, cli.stderr
    check(figures(cli.stdout), AS_GIVEN)


@pytest.mark.parametrize("single_scale", [False, True])
@pytest.mark.parametrize("vectors", [
    ("v(rfout)", "v(rfin)", "v(vcc)", "v(det)"),
    ("s_2_1", "s_1_1", "s_1_2", "s_2_2"),
    ("s_1_1", "s_2_1", "s_1_2", "v(rfout)"),
])
def test_other_vectors_refused(tmp_path, single_scale, vectors):
    """The hand-worked sweep under other names, which read as S would give k_min 0.508."""
    rec = write_record(tmp_path / "record.txt", HAND, single_scale, header=True, vectors=vectors)
    with refused(f"vectors '{re.escape(' '.join(vectors))}'; expected 's_1_1 s_2_1 s_1_2 s_2_2'",
                 rec):
        read_sp(rec)
    cli = run_cli("meas.twoport", rec)
    assert cli.returncode == 2
    assert "expected 's_1_1 s_2_1 s_1_2 s_2_2'" in cli.stderr
    assert "k_min" not in cli.stdout


def test_cut_at_40ghz_refused(tmp_path):
    cut = [r for r in HAND if r[0] <= 40e9]
    rec = write_record(tmp_path / "record.txt", cut, False)
    f, s = read_sp(rec)
    with refused("does not cover the stability band"):
        summarize(f, s)
    cli = run_cli("meas.twoport", rec, "--band", 1e9, 60e9, "--s11-band", 27e9, 29e9)
    assert cli.returncode == 2
    assert "does not cover the stability band" in without_path(cli.stderr, rec)
    assert "k_min" not in cli.stdout


def test_s11_band_edge_too_coarse_refused(tmp_path):
    rows = [r for r in HAND if r[0] != 27e9]  # nothing between 1 and 28 GHz
    rec = write_record(tmp_path / "no27.txt", rows, False)
    f, s = read_sp(rec)
    with refused(r"too coarse at the S11 band's edge 2\.7e\+10 Hz"):
        summarize(f, s)


def test_nonfinite_refused(tmp_path):
    rec = write_record(tmp_path / "nan.txt", HAND, False)
    lines = rec.read_text().splitlines()
    cols = lines[3].split()
    cols[4] = "nan"
    lines[3] = " ".join(cols)
    rec.write_text("\n".join(lines) + "\n")
    with refused("non-finite", rec):
        read_sp(rec)
    cli = run_cli("meas.twoport", rec)
    assert cli.returncode == 2 and "non-finite" in without_path(cli.stderr, rec)


def test_missing_and_garbled_refused(tmp_path):
    cli = run_cli("meas.twoport", tmp_path / "absent.txt")
    assert cli.returncode == 2 and "no such record" in without_path(cli.stderr, tmp_path / "absent.txt")
    rec = write_record(tmp_path / "record.txt", HAND, False)
    text = rec.read_text().splitlines()
    text[2] = text[2][: len(text[2]) // 2]
    rec.write_text("\n".join(text) + "\n")
    with refused(r"^<record>:3: garbled line", rec):
        read_sp(rec)


def test_mu_is_not_symmetric():
    """A swapped S11/S22 in mu would give the source-side factor: 0.625, not 0.52632."""
    s = np.array([[[0.6, 0.2], [3, 0.4]]], dtype=complex)
    st = stability(s)
    assert st["mu"][0] == pytest.approx(0.52632, abs=1e-4)
    assert st["mu2"][0] == pytest.approx(0.625, abs=1e-4)
    assert math.isclose(st["k"][0], 0.508, abs_tol=1e-9)
