import math

import numpy as np
import pytest

from meas.timing import crossing, envelope, period_mean, settle_time, ten_ninety
from meas.waveform import RecordError

F0 = 28e9


def test_period_mean_of_offset_sine():
    t = np.linspace(0, 20 / F0, 4001)
    y = 0.3 + np.sin(2 * math.pi * F0 * t)
    centres, means = period_mean(t, y, F0, 0, 20 / F0)
    assert centres.size == 20
    assert np.allclose(means, 0.3, atol=1e-4)


def test_envelope_follows_a_step():
    t = np.linspace(0, 40 / F0, 8001)
    amp = np.where(t < 20 / F0, 1.0, 0.5)
    centres, env = envelope(t, amp * np.sin(2 * math.pi * F0 * t), F0, 0, 40 / F0)
    assert np.allclose(env[:19], 1.0, atol=1e-3)
    assert np.allclose(env[21:], 0.5, atol=1e-3)


def test_envelope_of_second_harmonic():
    t = np.linspace(0, 10 / F0, 4001)
    y = np.sin(2 * math.pi * F0 * t) + 0.01 * np.cos(4 * math.pi * F0 * t)
    _, env = envelope(t, y, F0, 0, 10 / F0, harmonic=2)
    assert np.allclose(env, 0.01, atol=1e-5)


def test_window_outside_record_refused():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(RecordError):
        period_mean(t, t, F0, 0, 2e-9)


def test_crossing_interpolates_and_keeps_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossing(t, y, 0.5) == pytest.approx(0.5)
    assert crossing(t, y, 0.5, direction=-1) == pytest.approx(1.5)
    assert crossing(t, y, 0.5, after=2.0, direction=1) == pytest.approx(2.5)
    with pytest.raises(RecordError):
        crossing(t, y, 2.0)


def test_settle_time_of_exponential():
    t = np.linspace(0, 100, 100001)
    y = 1 - np.exp(-t / 10)
    assert settle_time(t, y, 0, 1.0, 0.1) == pytest.approx(10 * math.log(10), rel=1e-4)


def test_settle_time_refuses_unsettled_record():
    t = np.linspace(0, 10, 101)
    with pytest.raises(RecordError):
        settle_time(t, t, 0, 1.0, 0.1)


def test_ten_ninety_of_exponential_both_ways():
    t = np.linspace(0, 100, 100001)
    rise = 1 - np.exp(-t / 10)
    t10, t90 = ten_ninety(t, rise, 0, 0.0, 1.0)
    assert t90 - t10 == pytest.approx(10 * math.log(9), rel=1e-4)
    t10, t90 = ten_ninety(t, 1 - rise, 0, 1.0, 0.0)
    assert t90 - t10 == pytest.approx(10 * math.log(9), rel=1e-4)
    with pytest.raises(RecordError):
        ten_ninety(t, rise, 0, 1.0, 1.0)
