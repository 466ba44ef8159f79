import math

import numpy as np
import pytest

from conftest import refused
from meas.steps import measure, read_schedule
from meas.waveform import RecordError
from stepped_drive import LEVELS, expected, write_case


def lines_of(path):
    return path.read_text().splitlines()


def rewrite(path, lines):
    path.write_text("\n".join(lines) + "\n")


# MEASUREMENT OF AN IDEAL AMPLIFIER

def test_known_steps(tmp_path):
    record, schedule = write_case(tmp_path)
    steps = measure(record, schedule)
    assert [s.level_dbm for s in steps] == sorted(LEVELS)
    for s in steps:
        pout, phase, pdc = expected(s.level_dbm)
        assert s.pav_dbm == pytest.approx(s.level_dbm, abs=0.001)
        assert s.pout_dbm == pytest.approx(pout, abs=0.001)
        assert s.phase_deg == pytest.approx(phase, abs=0.01)
        assert s.pdc_mw == pytest.approx(pdc, rel=1e-4)


def test_phase_unwrapped_across_levels(tmp_path):
    """The output's phase crosses 180 degrees as the AM-PM grows and again as it turns back,
    and must not jump by a turn either time."""
    record, schedule = write_case(tmp_path, phase_offset_deg=177.0)
    phase = np.array([s.phase_deg for s in measure(record, schedule)])
    assert phase[0] < 180.0 < phase.max() and phase[-1] < 180.0
    assert np.all(np.abs(np.diff(phase)) < 1.0)


def test_schedule_order_free(tmp_path):
    """Falling drive in time, and a shuffled schedule, give the same rows."""
    (tmp_path / "rising").mkdir()
    (tmp_path / "falling").mkdir()
    shuffled = [LEVELS[k] for k in (5, 0, 11, 3, 8, 1, 10, 2, 7, 4, 9, 6)]
    rising = measure(*write_case(tmp_path / "rising"))
    falling = measure(*write_case(tmp_path / "falling", levels=LEVELS[::-1],
                                  schedule_order=shuffled))
    assert [s.level_dbm for s in falling] == [s.level_dbm for s in rising]
    for up, down in zip(rising, falling):
        assert down.pout_dbm == pytest.approx(up.pout_dbm, abs=1e-3)
        assert down.phase_deg == pytest.approx(up.phase_deg, abs=0.01)
        assert down.pdc_mw == pytest.approx(up.pdc_mw, rel=1e-4)


# RECORD REFUSALS

def test_truncated_record(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = lines_of(record)
    rewrite(record, lines[: int(0.8 * len(lines))])
    with pytest.raises(RecordError, match="truncated record: ends at .* before the expected stop"):
        measure(record, schedule)


def test_record_cut_mid_line(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = lines_of(record)
    rewrite(record, lines[:-50] + [lines[-50][:30]])
    with pytest.raises(RecordError, match="garbled line: 2 columns where the record has 5"):
        measure(record, schedule)


def test_garbled_record(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = lines_of(record)
    tokens = lines[2000].split()
    tokens[2] = "1.2.3e-1"
    lines[2000] = " ".join(tokens)
    rewrite(record, lines)
    with pytest.raises(RecordError, match=r"garbled line \(not numbers\)"):
        measure(record, schedule)


def test_non_monotonic_record(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = lines_of(record)
    lines[3000], lines[3001] = lines[3001], lines[3000]
    rewrite(record, lines)
    with pytest.raises(RecordError, match="scale not monotonic at data row 3001"):
        measure(record, schedule)


def test_time_running_backwards(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = lines_of(record)
    rewrite(record, lines[:1] + lines[:0:-1])
    with pytest.raises(RecordError, match="time axis runs backwards"):
        measure(record, schedule)


def test_missing_record(tmp_path):
    _, schedule = write_case(tmp_path)
    with pytest.raises(RecordError, match="no such record"):
        measure(tmp_path / "absent.txt", schedule)


def test_vectors_in_wrong_order(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = lines_of(record)
    lines[0] = " time v(rfout) v(emf) v(vcc) i(vvcc)"
    rewrite(record, lines)
    with pytest.raises(RecordError, match="vectors 'v.rfout. v.emf. v.vcc. i.vvcc.'; expected"):
        measure(record, schedule)


def test_record_without_names(tmp_path):
    record, schedule = write_case(tmp_path)
    rewrite(record, lines_of(record)[1:])
    with pytest.raises(RecordError, match="vectors 'no header'; expected"):
        measure(record, schedule)


def test_supply_sinking_power(tmp_path):
    """i(vvcc) positive from the last level's ramp on, as if the source were turned round."""
    record, schedule = write_case(tmp_path)
    level, t0, _ = lines_of(schedule)[-1].split()
    rows = np.loadtxt(record, skiprows=1)
    late = rows[:, 0] >= float(t0) - 3 / 28e9
    rows[late, 4] = -rows[late, 4]
    rewrite(record, lines_of(record)[:1] + [" ".join(f"{v:.12e}" for v in row) for row in rows])
    with refused(f"the supply sinks power in the window of {level} dBm; i\\(vvcc\\) must be "
                 "negative while it delivers", record):
        measure(record, schedule)


# SCHEDULE REFUSALS

def test_misaligned_schedule(tmp_path):
    """Every window three periods early, so that it takes in the ramp before it."""
    record, schedule = write_case(tmp_path, shift_periods=-3)
    with pytest.raises(RecordError, match="misaligned schedule: the window .* measures "
                                          r"-?[0-9.]+ dBm available, scheduled -?[0-9]+ dBm"):
        measure(record, schedule)


def test_levels_swapped_in_schedule(tmp_path):
    record, schedule = write_case(tmp_path)
    lines = lines_of(schedule)
    first, second = lines[1].split(), lines[2].split()
    lines[1] = " ".join([second[0]] + first[1:])
    lines[2] = " ".join([first[0]] + second[1:])
    rewrite(schedule, lines)
    with pytest.raises(RecordError, match="misaligned schedule"):
        measure(record, schedule)


def test_missing_schedule(tmp_path):
    record, _ = write_case(tmp_path)
    with pytest.raises(RecordError, match="no such schedule"):
        measure(record, tmp_path / "absent.sched")


@pytest.mark.parametrize("body, message", [
    ("\n\n", "empty schedule"),
    ("level_dbm t0_s t1_s\n", "the schedule holds no drive levels"),
])
def test_schedule_without_levels(tmp_path, body, message):
    schedule = tmp_path / "steps.sched"
    schedule.write_text(body)
    with refused(f"^<record>: {message}$", schedule):
        read_schedule(schedule)


def test_garbled_schedule_header(tmp_path):
    _, schedule = write_case(tmp_path)
    lines = lines_of(schedule)
    lines[0] = "level t0 t1"
    rewrite(schedule, lines)
    with pytest.raises(RecordError, match="garbled schedule header 'level t0 t1'"):
        read_schedule(schedule)


@pytest.mark.parametrize("line", ["3 1.0e-9", "3 1.0e-9 1.5e-9 7", "3 1.0e-9 x", "nan 1e-9 2e-9"])
def test_garbled_schedule_line(tmp_path, line):
    _, schedule = write_case(tmp_path)
    rewrite(schedule, lines_of(schedule) + [line])
    with pytest.raises(RecordError, match="garbled schedule line .*; expected three numbers"):
        read_schedule(schedule)


def test_window_too_short(tmp_path):
    _, schedule = write_case(tmp_path, periods=9)
    with pytest.raises(RecordError, match="holds 9 periods; at least 10 whole periods"):
        read_schedule(schedule)


def test_window_not_whole_periods(tmp_path):
    _, schedule = write_case(tmp_path)
    lines = lines_of(schedule)
    level, t0, t1 = lines[3].split()
    lines[3] = f"{level} {t0} {float(t1) + 0.25 / 28e9:.12e}"
    rewrite(schedule, lines)
    with pytest.raises(RecordError, match="holds 12.250 periods, not a whole number"):
        read_schedule(schedule)


def test_overlapping_windows(tmp_path):
    _, schedule = write_case(tmp_path, ramp=0)
    lines = lines_of(schedule)
    level, t0, t1 = lines[4].split()
    lines[4] = f"{level} {float(t0) - 1 / 28e9:.12e} {float(t1) - 1 / 28e9:.12e}"
    rewrite(schedule, lines)
    with pytest.raises(RecordError, match="overlapping windows: -8 dBm ends at .*, "
                                          "-6 dBm starts at"):
        read_schedule(schedule)


def test_level_repeated(tmp_path):
    _, schedule = write_case(tmp_path)
    lines = lines_of(schedule)
    lines[5] = " ".join(["-6"] + lines[5].split()[1:])
    rewrite(schedule, lines)
    with pytest.raises(RecordError, match="level -6 dBm repeated"):
        read_schedule(schedule)


def test_window_before_record(tmp_path):
    record, schedule = write_case(tmp_path, shift_periods=-6)
    with pytest.raises(RecordError, match="starts at .* before the record does"):
        measure(record, schedule)


def test_schedule_levels_as_written(tmp_path):
    _, schedule = write_case(tmp_path, schedule_order=LEVELS[::-1])
    windows = read_schedule(schedule)
    assert [w.level_dbm for w in windows] == LEVELS[::-1]
    for w in windows:
        assert (w.t1 - w.t0) * 28e9 == pytest.approx(12, abs=1e-6)
        assert math.isfinite(w.t0)
