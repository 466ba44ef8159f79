import math

import numpy as np
import pytest

from conftest import refused, run_cli, figures
from meas import twotone
from meas.steps import Step, compression_point

F_LOW = 27.95e9
F_HIGH = 28.05e9
T0 = 15e-9
T1 = 35e-9
R0 = 50.0


def amplitude(dbm):
    """V peak on 50 ohm of a power in dBm."""
    return math.sqrt(2.0 * R0 * 1e-3 * 10.0 ** (dbm / 10.0))


def write_run(folder, level, tones, im3, window=(T0, T1), stop=T1 + 40e-12, seed=1,
              source_db=(0.0, 0.0), points=200):
    """A two-tone record whose output holds given tones and IM3 products (dBm, lower first).

    The EMF carries each tone at ``level`` dBm available plus its ``source_db``. The grid is
    uneven, about ``points`` a period of the upper tone, as ngspice's is; a second harmonic is
    added so that a window which is not whole cycles would show it.
    """
    folder.mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(seed)
    step = 1.0 / F_HIGH / points
    t = np.cumsum(rng.uniform(0.6, 1.4, int((stop - 14.5e-9) / step) + 10) * step) + 14.5e-9
    t = t[t <= stop]
    t = np.append(t, stop)
    emf_low, emf_high = (math.sqrt(8.0 * R0 * 1e-3 * 10.0 ** ((level + d) / 10.0))
                         for d in source_db)
    emf = emf_low * np.sin(2 * math.pi * F_LOW * t) + emf_high * np.sin(2 * math.pi * F_HIGH * t)
    parts = [(F_LOW, tones[0], 0.3), (F_HIGH, tones[1], 1.1),
             (2 * F_LOW - F_HIGH, im3[0], 2.0), (2 * F_HIGH - F_LOW, im3[1], -0.7),
             (2 * F_LOW, tones[0] - 20.0, 0.0)]
    out = sum(amplitude(p) * np.cos(2 * math.pi * f * t + phase) for f, p, phase in parts)
    with open(folder / "twotone.txt", "w") as fh:
        fh.write(" time v(emf) v(rfout)\n")
        for row in zip(t, emf, out):
            fh.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    with open(folder / "twotone.sched", "w") as fh:
        fh.write(" ".join(twotone.SCHEDULE_HEADER) + "\n")
        fh.write(f"{level:g} {F_LOW:.6e} {F_HIGH:.6e} {window[0]:.12e} {window[1]:.12e}\n")
    return folder


def read(folder):
    return twotone.measure(folder / "twotone.txt", folder / "twotone.sched")


def oip3(tone, im3):
    return tone + (tone - im3) / 2.0


# KNOWN ANSWERS

def test_products_read_back(tmp_path):
    lv = read(write_run(tmp_path, -25, (-14.0, -14.3), (-69.0, -70.5)))
    assert lv.pav_low_dbm == pytest.approx(-25.0, abs=1e-3)
    assert lv.pav_high_dbm == pytest.approx(-25.0, abs=1e-3)
    assert lv.tone_low_dbm == pytest.approx(-14.0, abs=0.01)
    assert lv.tone_high_dbm == pytest.approx(-14.3, abs=0.01)
    assert lv.im3_low_dbm == pytest.approx(-69.0, abs=0.05)
    assert lv.im3_high_dbm == pytest.approx(-70.5, abs=0.05)


def test_intercept_and_slope(tmp_path):
    low = read(write_run(tmp_path / "a", -25, (-14.0, -14.0), (-68.0, -68.0)))
    high = read(write_run(tmp_path / "b", -20, (-9.0, -9.0), (-53.6, -53.6)))
    res = twotone.intercept([high, low])
    assert res["oip3_tr_dbm"] == pytest.approx(oip3(-14.0, -68.0), abs=0.03)    # 13.0 dBm
    assert res["im3_slope_tr"] == pytest.approx(14.4 / 5.0, abs=0.02)


@pytest.mark.parametrize("swap", [False, True])
def test_weaker_tone_and_stronger_im3_either_side(tmp_path, swap):
    tones, im3 = (-14.0, -15.0), (-70.0, -66.0)
    if swap:
        tones, im3 = tones[::-1], im3[::-1]
    low = read(write_run(tmp_path / "a", -25, tones, im3))
    high = read(write_run(tmp_path / "b", -20, tuple(t + 5 for t in tones),
                          tuple(i + 15 for i in im3)))
    res = twotone.intercept([low, high])
    assert res["oip3_tr_dbm"] == pytest.approx(oip3(-15.0, -66.0), abs=0.03)
    assert res["im3_slope_tr"] == pytest.approx(3.0, abs=0.02)


def raised(level, pav_db, tone_db, im3_db):
    """The same level with its available power, tones and IM3 raised."""
    return twotone.Level(level.level_dbm + pav_db, level.pav_low_dbm + pav_db,
                         level.pav_high_dbm + pav_db, level.tone_low_dbm + tone_db,
                         level.tone_high_dbm + tone_db, level.im3_low_dbm + im3_db,
                         level.im3_high_dbm + im3_db)


@pytest.mark.parametrize("weaker", ["lower", "upper"])
@pytest.mark.parametrize("stronger_im3", ["lower", "upper"])
def test_weaker_tone_and_stronger_im3_each_side(tmp_path, weaker, stronger_im3):
    """Tones 1 dB apart and IM3 sides 4 dB apart, each way round: OIP3 = -15 + (-15 + 66) / 2."""
    tones = (-15.0, -14.0) if weaker == "lower" else (-14.0, -15.0)
    im3 = (-66.0, -70.0) if stronger_im3 == "lower" else (-70.0, -66.0)
    low = read(write_run(tmp_path, -25, tones, im3))
    assert low.tone_dbm == pytest.approx(-15.0, abs=0.01)
    assert low.im3_dbm == pytest.approx(-66.0, abs=0.01)
    assert low.oip3_dbm == pytest.approx(10.5, abs=0.01)
    high = raised(low, 5.0, 5.0, 15.0)
    for levels in ([low, high], [high, low]):
        res = twotone.intercept(levels)
        assert res["oip3_tr_dbm"] == pytest.approx(10.5, abs=0.01)
        assert res["im3_slope_tr"] == pytest.approx(3.0, abs=1e-9)


def test_available_power_is_the_mean_of_the_tones(tmp_path):
    """Source tones 0.08 dB apart at the lower level, 0.04 dB the other way at the upper one.

    The levels read the mean of their tones' available power, -25.00 and -19.98 dBm, so IM3
    rising 15 dB gives 15 / 5.02 = 2.988 dB/dB. The lower tone alone, the upper alone, the
    weaker or the stronger, or the scheduled levels would read 2.953, 3.024, 2.976, 3.000 or
    3.000 dB/dB.
    """
    low = read(write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0), source_db=(-0.04, 0.04)))
    assert low.pav_low_dbm == pytest.approx(-25.04, abs=0.001)
    assert low.pav_high_dbm == pytest.approx(-24.96, abs=0.001)
    assert low.pav_dbm == pytest.approx(-25.0, abs=0.001)
    high = twotone.Level(-20.0, -19.96, -20.0, -9.0, -9.0, -53.0, -53.0)
    res = twotone.intercept([high, low])
    assert res["im3_slope_tr"] == pytest.approx(15.0 / 5.02, abs=0.004)
    assert res["oip3_tr_dbm"] == pytest.approx(13.0, abs=0.01)


def test_intercept_at_the_lowest_of_three_levels():
    """OIP3 comes from the lowest level and the slope spans the lowest to the highest.

    The middle level reads 13.5 dBm and its neighbours' slopes 2.6 and 3.4 dB/dB, so a figure
    taken from it, or a slope from one pair of neighbours, would show.
    """
    low = twotone.Level(-25.0, -25.0, -25.0, -14.0, -14.0, -68.0, -68.0)
    middle = raised(low, 2.5, 2.5, 6.5)
    high = raised(low, 5.0, 5.0, 15.0)
    assert middle.oip3_dbm == pytest.approx(13.5, abs=1e-9)
    for levels in ([middle, high, low], [high, low, middle]):
        res = twotone.intercept(levels)
        assert res["oip3_tr_dbm"] == pytest.approx(13.0, abs=1e-9)
        assert res["im3_slope_tr"] == pytest.approx(3.0, abs=1e-9)


# SLOPE WINDOW

@pytest.mark.parametrize("rise_db", [10.0, 20.0])
def test_slope_outside_window_refused(tmp_path, rise_db):
    low = read(write_run(tmp_path / "a", -25, (-14.0, -14.0), (-68.0, -68.0)))
    high = read(write_run(tmp_path / "b", -20, (-9.0, -9.0), (-68.0 + rise_db, -68.0 + rise_db)))
    with refused(r"the IM3 slope lies outside 2\.5 to 3\.5 dB per dB: [0-9.]+ dB/dB"):
        twotone.intercept([low, high])


def test_one_level_refused(tmp_path):
    low = read(write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0)))
    with refused("two are needed"):
        twotone.intercept([low])


# RECORD AND SCHEDULE REFUSALS

def test_missing_record_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    (folder / "twotone.txt").unlink()
    with refused("no such record", folder):
        read(folder)


def test_missing_schedule_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    (folder / "twotone.sched").unlink()
    with refused("no such schedule", folder):
        read(folder)


def test_truncated_record_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    lines = (folder / "twotone.txt").read_text().splitlines()
    (folder / "twotone.txt").write_text("\n".join(lines[: int(0.9 * len(lines))]) + "\n")
    with refused("truncated record", folder):
        read(folder)


def test_last_level_cut_short_refused(tmp_path):
    """The higher level's run, read last, stops 5 ps before its window ends."""
    write_run(tmp_path / "a", -25, (-14.0, -14.0), (-68.0, -68.0))
    record = write_run(tmp_path / "b", -20, (-9.0, -9.0), (-53.0, -53.0)) / "twotone.txt"
    header, *rows = record.read_text().splitlines()
    kept = [row for row in rows if float(row.split()[0]) <= T1 - 5e-12]
    assert len(rows) - len(kept) > 10
    record.write_text("\n".join([header, *kept]) + "\n")

    res = run_cli("meas.twotone", tmp_path / "a", tmp_path / "b")
    assert res.returncode == 2, res.stdout
    assert f"{record}: truncated record: ends at" in res.stderr
    assert f"before the expected stop {T1:.6g} s" in res.stderr
    assert "oip3_tr_dbm" not in res.stdout


def test_record_cut_mid_line_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    lines = (folder / "twotone.txt").read_text().splitlines()
    (folder / "twotone.txt").write_text("\n".join(lines[:-1] + [lines[-1][:20]]) + "\n")
    with refused("garbled line", folder):
        read(folder)


def test_garbled_record_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    lines = (folder / "twotone.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / "twotone.txt").write_text("\n".join(lines) + "\n")
    with refused("garbled line", folder):
        read(folder)


def test_other_vectors_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    text = (folder / "twotone.txt").read_text().replace("v(rfout)", "v(coll)", 1)
    (folder / "twotone.txt").write_text(text)
    with refused("expected 'v\\(emf\\) v\\(rfout\\)'", folder):
        read(folder)


def test_garbled_schedule_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    lines = (folder / "twotone.sched").read_text().splitlines()
    (folder / "twotone.sched").write_text(lines[0] + "\n" + lines[1].replace(" ", " x", 1) + "\n")
    with refused("garbled schedule line", folder):
        read(folder)


@pytest.mark.parametrize("body, message", [
    ("", "empty schedule"),
    (" ".join(twotone.SCHEDULE_HEADER), "0 schedule lines; exactly one is expected"),
])
def test_schedule_without_its_line_refused(tmp_path, body, message):
    schedule = tmp_path / "twotone.sched"
    schedule.write_text(body + "\n")
    with refused(f"^<record>: {message}$", schedule):
        twotone.read_schedule(schedule)


def test_window_not_whole_cycles_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0), window=(T0, T0 + 10e-9))
    with refused("not a whole number", folder):
        read(folder)


def test_window_not_whole_cycles_of_upper_tone_refused(tmp_path):
    """140 cycles of the lower tone (5.009 ns) are 140.50 of the upper one."""
    schedule = tmp_path / "twotone.sched"
    schedule.write_text(" ".join(twotone.SCHEDULE_HEADER) + "\n"
                        f"-25 {F_LOW:.6e} {F_HIGH:.6e} {T0:.12e} {T0 + 140 / F_LOW:.12e}\n")
    with refused(r"^<record>:2: the window holds 140\.501 cycles of 2\.805e\+10 Hz, not a whole "
                 r"number$", schedule):
        twotone.read_schedule(schedule)


def test_too_few_samples_a_period_refused(tmp_path):
    """15 samples a period of the upper tone, against the 20 that are needed."""
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0), points=15)
    with refused(r"^<record>/twotone.txt: 8[34][0-9][0-9] samples in the window, fewer than 20 "
                 r"a period$", folder):
        read(folder)


def test_misaligned_level_refused(tmp_path):
    folder = write_run(tmp_path, -25, (-14.0, -14.0), (-68.0, -68.0))
    text = (folder / "twotone.sched").read_text().replace("\n-25 ", "\n-20 ")
    (folder / "twotone.sched").write_text(text)
    with refused("scheduled -20 dBm", folder):
        read(folder)


def test_cli(tmp_path):
    write_run(tmp_path / "a", -25, (-14.0, -14.0), (-68.0, -68.0))
    write_run(tmp_path / "b", -20, (-9.0, -9.0), (-53.0, -53.0))
    res = run_cli("meas.twotone", tmp_path / "a", tmp_path / "b")
    assert res.returncode == 0, res.stderr
    got = figures(res.stdout)
    assert got["oip3_tr_dbm"] == pytest.approx(13.0, abs=0.03)
    assert got["im3_slope_tr"] == pytest.approx(3.0, abs=0.02)


def test_cli_refuses_slope(tmp_path):
    write_run(tmp_path / "a", -25, (-14.0, -14.0), (-68.0, -68.0))
    write_run(tmp_path / "b", -20, (-9.0, -9.0), (-58.0, -58.0))
    res = run_cli("meas.twotone", tmp_path / "a", tmp_path / "b")
    assert res.returncode != 0
    assert "the IM3 slope lies outside 2.5 to 3.5 dB per dB" in res.stderr
    assert "oip3_tr_dbm" not in res.stdout


# COMPRESSION OF THE STEPPED RUN

def steps(pav, gain):
    return [Step(p, p, p + g, 0.0, 1.0, 0j, 0j, 0.0, 0.0) for p, g in zip(pav, gain)]


def test_compression_known():
    pav = [-20, -15, -10, -5, 0, 5]
    gain = [10.0, 10.0, 9.9, 9.5, 8.5, 7.0]
    # 1 dB down halfway between -5 and 0 dBm in: -2.5 + 10 - 1
    assert compression_point(steps(pav, gain)) == pytest.approx(6.5, abs=1e-9)
    assert compression_point(steps(pav[::-1], gain[::-1])) == pytest.approx(6.5, abs=1e-9)


def test_compression_refers_to_lowest_level():
    pav = [-20, -15, -10, -5, 0]
    gain = [12.0, 11.9, 11.4, 10.95, 10.0]
    # 1 dB under 12 dB: between -5 (-1.05) and -10 (-0.6) dBm in
    pin = -10 + (-1.0 + 0.6) / (-1.05 + 0.6) * 5
    assert compression_point(steps(pav, gain)) == pytest.approx(pin + 11.0, abs=1e-9)


def test_never_compresses_refused():
    with refused("never falls 1 dB"):
        compression_point(steps([-20, -15, -10, -5], [10.0, 10.0, 9.8, 9.5]))


def test_no_small_signal_reference_refused():
    with refused("no small-signal reference"):
        compression_point(steps([-20, -15, -10, -5], [10.0, 9.5, 9.0, 8.0]))


def test_too_few_levels_refused():
    with refused("at least 3"):
        compression_point(steps([-20, 0], [10.0, 8.0]))
