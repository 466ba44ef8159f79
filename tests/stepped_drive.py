import math

import numpy as np

F0 = 28e9
VCC = 2.5
LEVELS = [-12, -10, -8, -6, -4, -2, 0, 1, 3, 4, 5, 6]     # dBm available, none near 2 dBm

# A tt-like amplifier: 11.1 dB small signal, a droop of 0.7 dB by -4 dBm, 2.2 dB compressed at
# 2 dBm, and a phase that rises by 5 degrees and then turns back
TRUTH = {"gain": 3.59, "vsat": 1.34, "p": 2.5, "droop": 0.12, "a_droop": 0.15,
         "phi_soft": 0.1, "a_soft": 0.2, "phi_sat": -0.15}


def envelope(a, truth):
    """|y| and the phase in radians of the model's equations."""
    u = a * (1.0 - truth["droop"] * a ** 2 / (a ** 2 + truth["a_droop"] ** 2))
    ratio = truth["gain"] * u / truth["vsat"]
    compression = 1.0 - (1.0 + ratio ** (2.0 * truth["p"])) ** (-1.0 / (2.0 * truth["p"]))
    phase = (truth["phi_soft"] * a ** 2 / (a ** 2 + truth["a_soft"] ** 2)
             + truth["phi_sat"] * compression)
    return truth["gain"] * u * (1.0 - compression), phase


def wave_amplitude(level_dbm):
    """Incident wave amplitude (half the EMF), V peak, of an available power."""
    return math.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (level_dbm / 10.0))


def supply_current(a):
    return 0.020 + 0.030 * a       # A, rising with drive as in class AB


def write_case(folder, levels=LEVELS, truth=TRUTH, schedule_order=None, periods=12,
               ramp=3, points=48, phase_offset_deg=175.0, shift_periods=0, linear=False):
    """A stepped-drive record of an ideal amplifier and its schedule, as the bench writes them.

    The drive steps through ``levels`` in that time order, with a ramp of ``ramp`` periods before
    each window of ``periods``. The grid is uneven, as ngspice's is. ``schedule_order`` lists the
    levels in the schedule's line order (default: the time order); ``shift_periods`` moves every
    scheduled window by whole periods against the record. ``linear`` drops the compression.
    """
    tp = 1.0 / F0
    lead = 2

    # AMPLITUDE BREAKPOINTS
    knots_t, knots_a = [0.0], [wave_amplitude(levels[0])]
    windows = {}
    k = lead
    for level in levels:
        a = wave_amplitude(level)
        knots_t += [(k + ramp) * tp, (k + ramp + periods) * tp]
        knots_a += [a, a]
        windows[level] = ((k + ramp) * tp, (k + ramp + periods) * tp)
        k += ramp + periods
    stop = (k + lead) * tp
    knots_t.append(stop)
    knots_a.append(knots_a[-1])

    # UNEVEN GRID
    n = int(round(stop / tp)) * points
    h = stop / n
    t = h * np.arange(n + 1)
    t[1:-1] += 0.3 * h * np.sin(0.37 * np.arange(1, n))

    # WAVEFORMS
    a = np.interp(t, knots_t, knots_a)
    wt = 2.0 * math.pi * F0 * t + 0.4
    y, phase = envelope(a, truth)
    if linear:
        y = truth["gain"] * a
    phase = phase + math.radians(phase_offset_deg)
    emf = 2.0 * a * np.cos(wt)
    out = y * np.cos(wt + phase)
    vcc = VCC + 0.01 * np.cos(2.0 * wt)
    icc = -(supply_current(a) + 0.005 * np.cos(wt))

    record = folder / "steps.txt"
    with open(record, "w") as fh:
        fh.write(" time v(emf) v(rfout) v(vcc) i(vvcc)\n")
        np.savetxt(fh, np.column_stack([t, emf, out, vcc, icc]), fmt="%.12e")

    schedule = folder / "steps.sched"
    lines = ["level_dbm t0_s t1_s"]
    for level in (levels if schedule_order is None else schedule_order):
        t0, t1 = windows[level]
        shift = shift_periods * tp
        lines.append(f"{level:g} {t0 + shift:.12e} {t1 + shift:.12e}")
    schedule.write_text("\n".join(lines) + "\n")
    return record, schedule


def expected(level, truth=TRUTH, phase_offset_deg=175.0):
    """Pout (dBm), phase (deg, before unwrapping) and Pdc (mW) of the ideal amplifier."""
    a = wave_amplitude(level)
    y, phase = envelope(a, truth)
    pout = 10.0 * math.log10(y * y / 100.0 / 1e-3)
    phase = phase_offset_deg + math.degrees(phase)
    pdc = VCC * supply_current(a) * 1e3
    return pout, phase, pdc
