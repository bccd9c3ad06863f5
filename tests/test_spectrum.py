"""Tests of the tone, rejection and distortion code"""

import numpy as np
import pytest

from rapsic.noise import window_weight
from rapsic.spectrum import (even_odd_gain, ideal_rejection_db, line_spectrum, rejection_db, thd_db, tone_amplitude,
                             tone_amplitudes, tone_fit, whole_periods)

RATE = 50e3


def sample_times(start, count):
    return start + np.arange(count) / RATE


def test_tone_over_part_of_a_period_with_offset():
    times = sample_times(1e-3, 30)
    values = 0.005 + 0.4 * np.sin(2 * np.pi * 1e3 * times + 0.3)
    assert tone_amplitude(times, values, 1e3) == pytest.approx(0.4, rel=1e-9)
    assert tone_amplitude(times, 2 * values, 1e3) == pytest.approx(0.8, rel=1e-9)


def test_alias_of_48k_lands_on_2k():
    times = sample_times(0, 25)
    values = 1e-3 * np.cos(2 * np.pi * 48e3 * times)
    assert tone_amplitude(times, values, 2e3) == pytest.approx(1e-3, rel=1e-9)


def test_second_harmonic_of_reference_leaves_rejection_alone():
    # R9: the reference and the alias tone are measured in separate intervals
    reference_times = sample_times(0, 30)
    alias_times = sample_times(1e-3, 25)
    alias = 0.4 * 10 ** (-51.6 / 20) * np.sin(2 * np.pi * 2e3 * alias_times)
    clean = 0.4 * np.sin(2 * np.pi * 1e3 * reference_times)
    distorted = clean + 0.4 * 10 ** (-50 / 20) * np.sin(2 * np.pi * 2e3 * reference_times)
    alias_amplitude = tone_amplitude(alias_times, alias, 2e3)
    for reference in (clean, distorted):
        amplitude = tone_amplitude(reference_times, reference, 1e3, harmonics=(2,))
        assert rejection_db(amplitude, alias_amplitude) == pytest.approx(51.6, abs=0.01)


def test_rejection_sign_and_order():
    assert rejection_db(1.0, 0.01) == pytest.approx(40.0)
    assert rejection_db(0.01, 1.0) == pytest.approx(-40.0)
    with pytest.raises(ValueError):
        rejection_db(0.0, 1.0)


def test_thd_of_known_harmonics():
    times = sample_times(0, 50)
    base = np.sin(2 * np.pi * 1e3 * times)
    values = base + 10 ** (-70 / 20) * np.sin(2 * np.pi * 2e3 * times) + 10 ** (-65 / 20) * np.sin(2 * np.pi * 3e3 * times)
    expected = 10 * np.log10(10 ** (-7.0) + 10 ** (-6.5))
    assert thd_db(values, RATE, 1e3) == pytest.approx(expected, abs=0.01)
    doubled = base + 2 * (values - base)
    assert thd_db(doubled, RATE, 1e3) == pytest.approx(expected + 6.02, abs=0.01)


def test_thd_counts_folded_harmonics():
    times = sample_times(0, 50)
    # the 27th harmonic of 1 kHz folds to 23 kHz at 50 kS/s
    values = np.sin(2 * np.pi * 1e3 * times) + 1e-3 * np.sin(2 * np.pi * 23e3 * times)
    assert thd_db(values, RATE, 1e3, harmonics=27) == pytest.approx(-60.0, abs=0.01)


def test_garbled_samples_are_refused():
    times = sample_times(0, 40)
    with pytest.raises(ValueError):
        thd_db(np.sin(2 * np.pi * 1e3 * times), RATE, 1e3)
    with pytest.raises(ValueError):
        tone_amplitude(times[:-1], np.ones(40), 1e3)
    with pytest.raises(ValueError):
        tone_amplitude(times[::-1], np.ones(40), 1e3)
    bad = np.ones(40)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        tone_amplitude(times, bad, 1e3)
    with pytest.raises(ValueError):
        tone_amplitude(times[:3], np.ones(3), 1e3)


def test_ideal_rejection_of_the_formula():
    assert ideal_rejection_db(48e3) == pytest.approx(51.66, abs=0.01)
    assert ideal_rejection_db(52e3) == pytest.approx(52.35, abs=0.01)
    assert ideal_rejection_db(40e3) == pytest.approx(22.81, abs=0.01)
    assert ideal_rejection_db(1e3, reference=48e3) == pytest.approx(-51.66, abs=0.01)


def test_double_null_at_50k():
    assert abs(float(window_weight(50e3))) < 1e-20
    # a double null falls with the square of the distance from it
    near = abs(float(window_weight(50e3 + 100)))
    twice = abs(float(window_weight(50e3 + 200)))
    assert near / twice == pytest.approx(0.25, rel=0.02)
    with pytest.raises(ValueError):
        ideal_rejection_db(50e3)


def test_even_and_odd_samples_with_their_own_gain_and_offset():
    times = sample_times(1e-3, 17)
    sign = (-1.0) ** np.arange(17)
    tone = 0.4 * np.sin(2 * np.pi * 1e3 * times + 0.4)
    values = tone * (1 + 0.002 * sign) + 0.003 + 0.0003 * sign
    assert tone_amplitude(times, values, 1e3, even_odd=True) == pytest.approx(0.4, rel=1e-9)
    assert tone_amplitude(times, 2 * values, 1e3, even_odd=True) == pytest.approx(0.8, rel=1e-9)
    # a 1 mV alias with a 0.3 mV alternating offset
    alias = 1e-3 * np.cos(2 * np.pi * 2e3 * times) + 0.0003 * sign
    assert tone_amplitude(times, alias, 2e3, even_odd=True) == pytest.approx(1e-3, rel=1e-9)
    assert abs(tone_amplitude(times, alias, 2e3) - 1e-3) > 1e-5


def test_even_and_odd_need_equal_spacing():
    times = sample_times(0, 17)
    times[5] += 5e-6
    with pytest.raises(ValueError):
        tone_amplitude(times, np.sin(2 * np.pi * 1e3 * times), 1e3, even_odd=True)


def test_two_tones_fitted_together():
    times = 27e-6 + np.arange(25) * 20e-6
    values = 0.2 * np.sin(2 * np.pi * 1e3 * times + 0.3) + 0.02 * np.sin(2 * np.pi * 40e3 * times - 1.1) + 0.004
    low, high = tone_amplitudes(times, values, [1e3, 40e3])
    assert low == pytest.approx(0.2, rel=1e-6)
    assert high == pytest.approx(0.02, rel=1e-6)
    swapped = tone_amplitudes(times, values, [40e3, 1e3])
    assert swapped == pytest.approx([0.02, 0.2], rel=1e-6)


def test_two_tones_with_even_and_odd_gain():
    times = np.arange(40) * 20e-6
    sign = (-1.0) ** np.arange(40)
    values = (1 + 0.001 * sign) * (0.1 * np.sin(2 * np.pi * 1e3 * times) + 0.01 * np.cos(2 * np.pi * 40e3 * times)) + 0.002 * sign
    low, high = tone_amplitudes(times, values, [1e3, 40e3], even_odd=True)
    assert low == pytest.approx(0.1, rel=1e-6)
    assert high == pytest.approx(0.01, rel=1e-6)


def test_two_tones_refuse_bad_input():
    times = np.arange(25) * 20e-6
    values = np.sin(2 * np.pi * 1e3 * times)
    with pytest.raises(ValueError):
        tone_amplitudes(times, values, [1e3, 1e3])
    with pytest.raises(ValueError):
        tone_amplitudes(times, values, [])
    with pytest.raises(ValueError):
        tone_amplitudes(times[:4], values[:4], [1e3, 40e3])
    with pytest.raises(ValueError):
        tone_amplitudes(times, np.where(times > 1e-4, np.nan, values), [1e3, 40e3])
    # 40 kHz and 10 kHz give the same samples at 50 kS/s, so they cannot be told apart
    with pytest.raises(ValueError):
        tone_amplitudes(times, values, [10e3, 40e3])


def test_even_odd_gain_of_a_known_split():
    times = sample_times(1e-3, 22)
    sign = (-1.0) ** np.arange(22)
    tone = 0.4 * np.sin(2 * np.pi * 1e3 * times + 0.4)
    # even samples 0.1% high and odd ones 0.1% low differ by 0.2%
    values = tone * (1 + 0.001 * sign) + 0.003 + 0.0003 * sign
    assert even_odd_gain(times, values, 1e3) == pytest.approx(0.002, rel=1e-6)
    assert even_odd_gain(times, 5 * values, 1e3) == pytest.approx(0.002, rel=1e-6)
    doubled = tone * (1 + 0.002 * sign) + 0.003
    assert even_odd_gain(times, doubled, 1e3) == pytest.approx(0.004, rel=1e-6)
    # odd samples high: the same magnitude
    swapped = tone * (1 - 0.001 * sign) + 0.003
    assert even_odd_gain(times, swapped, 1e3) == pytest.approx(0.002, rel=1e-6)
    assert even_odd_gain(times, tone + 0.0003 * sign, 1e3) == pytest.approx(0.0, abs=1e-12)


def test_even_odd_gain_refuses_bad_input():
    times = sample_times(1e-3, 22)
    values = 0.4 * np.sin(2 * np.pi * 1e3 * times)
    with pytest.raises(ValueError):
        even_odd_gain(times, np.zeros(22), 1e3)
    with pytest.raises(ValueError):
        even_odd_gain(times[:5], values[:5], 1e3)
    uneven = times.copy()
    uneven[4] += 5e-6
    with pytest.raises(ValueError):
        even_odd_gain(uneven, values, 1e3)
    with pytest.raises(ValueError):
        even_odd_gain(times, np.where(times > 1.2e-3, np.nan, values), 1e3)


def test_line_spectrum_reads_a_whole_period_at_its_own_level():
    times = sample_times(0, 50)
    values = 0.003 + 0.4 * np.sin(2 * np.pi * 1e3 * times + 0.7) + 0.4 * 10 ** (-67 / 20) * np.sin(2 * np.pi * 3e3 * times)
    freqs, amplitudes = line_spectrum(values, RATE, 1e3)
    assert freqs[1] == pytest.approx(1e3) and freqs[-1] == pytest.approx(25e3)
    assert 20 * np.log10(amplitudes[1] / 0.4) == pytest.approx(0.0, abs=0.01)
    assert 20 * np.log10(amplitudes[3] / 0.4) == pytest.approx(-67.0, abs=0.01)
    assert amplitudes[0] == pytest.approx(0.003)
    half = line_spectrum(values / 2, RATE, 1e3)[1]
    assert 20 * np.log10(half[1] / amplitudes[1]) == pytest.approx(-6.02, abs=0.01)


def test_line_spectrum_scales_the_nyquist_line():
    times = sample_times(0, 50)
    values = np.sin(2 * np.pi * 1e3 * times) + 1e-3 * np.cos(2 * np.pi * 25e3 * times)
    assert line_spectrum(values, RATE, 1e3)[1][-1] == pytest.approx(1e-3)


def test_line_spectrum_refuses_a_tone_off_its_line():
    times = sample_times(0, 50)
    tone = 0.4 * np.sin(2 * np.pi * 1e3 * times)
    with pytest.raises(ValueError, match="largest line"):
        line_spectrum(tone, RATE, 2e3)
    with pytest.raises(ValueError, match="whole periods"):
        line_spectrum(tone[:45], RATE, 1e3)
    assert whole_periods(25, RATE, 2e3) and not whole_periods(22, RATE, 2e3)


def test_line_spectrum_refuses_garbled_records():
    times = sample_times(0, 50)
    tone = np.sin(2 * np.pi * 1e3 * times)
    bad = tone.copy()
    bad[7] = np.inf
    for values in (bad, tone.reshape(5, 10), tone[:4]):
        with pytest.raises(ValueError):
            line_spectrum(values, RATE, 1e3)
    with pytest.raises(ValueError):
        line_spectrum(tone, RATE, 25e3)


def test_tone_fit_gives_the_phase_terms():
    times = sample_times(0, 25)
    values = 0.01 + 0.3 * np.sin(2 * np.pi * 2e3 * times) - 0.4 * np.cos(2 * np.pi * 2e3 * times)
    assert tone_fit(times, values, 2e3) == pytest.approx((0.01, 0.3, -0.4))
