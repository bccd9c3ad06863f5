"""Tests of the settling and recovery measures"""

import numpy as np
import pytest

from rapsic.operation import bad_samples, settled_after, tone_fit, tone_value


def test_settling_of_a_known_exponential():
    time = np.linspace(0, 10e-6, 10001)
    wave = 0.3 + 0.01 * np.exp(-time / 1e-6)
    # 10 mV decays to 0.4 mV after ln(25) time constants
    assert settled_after(time, wave, 0, 10e-6, 0.4e-3) == pytest.approx(np.log(25) * 1e-6, abs=5e-9)
    assert settled_after(time, 0.3 - (wave - 0.3), 0, 10e-6, 0.4e-3) == pytest.approx(np.log(25) * 1e-6, abs=5e-9)
    assert settled_after(time, np.full_like(time, 0.3), 0, 10e-6, 0.4e-3) == 0.0


def test_late_glitch_counts():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.where((time > 6e-6) & (time < 6.5e-6), 0.002, 0.0)
    assert settled_after(time, wave, 0, 10e-6, 0.4e-3) == pytest.approx(6.5e-6, abs=2e-9)


def test_settling_refuses_bad_windows():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        settled_after(time, time, 5e-6, 5.1e-6, 1e-3)
    with pytest.raises(ValueError):
        settled_after(time, time[:-1], 0, 10e-6, 1e-3)
    with pytest.raises(ValueError):
        settled_after(time, np.sin(time * 1e7), 0, 10e-6, -1)


def test_tone_fit_and_prediction():
    times = np.arange(30) * 20e-6
    values = 0.004 + 0.3 * np.sin(2 * np.pi * 1e3 * times + 0.7)
    fit = tone_fit(times, values, 1e3)
    assert fit[0] == pytest.approx(0.004, abs=1e-9)
    assert np.hypot(fit[1], fit[2]) == pytest.approx(0.3, rel=1e-9)
    later = 1e-3 + np.arange(5) * 20e-6
    assert tone_value(fit, 1e3, later) == pytest.approx(0.004 + 0.3 * np.sin(2 * np.pi * 1e3 * later + 0.7), abs=1e-9)
    with pytest.raises(ValueError):
        tone_fit(times[:3], values[:3], 1e3)


def test_bad_samples_count_to_the_last_miss():
    expected = np.zeros(6)
    assert bad_samples([0.5, -0.2, 0.0001, 0.3, 0.0, 0.0], expected, 1e-3) == 4
    assert bad_samples([0.0, 0.0, 0.0], np.zeros(3), 1e-3) == 0
    with pytest.raises(ValueError):
        bad_samples([0.0, 0.0, 0.5], np.zeros(3), 1e-3)
    with pytest.raises(ValueError):
        bad_samples([0.0, 0.0], np.zeros(3), 1e-3)
