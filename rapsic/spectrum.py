"""Tone amplitudes, rejection and distortion of the sampled output"""

import numpy as np

from rapsic.noise import window_weight


def _check_series(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("sample data holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times must rise")
    return times, values


def _alternating(times):
    """+1 and -1 on even and odd samples, which must be equally spaced."""
    steps = np.diff(times)
    if np.ptp(steps) > 0.01 * steps.mean():
        raise ValueError("even and odd samples need equally spaced sample times")
    return (-1.0) ** np.round((times - times[0]) / steps.mean())


def _tone_coefficients(times, values, freq, harmonics=(), even_odd=False):
    """Least-squares coefficients of the tone fit, in the order of its basis."""
    times, values = _check_series(times, values)
    orders = [1, *harmonics]
    needed = 2 * len(orders) + 1 + (3 if even_odd else 0)
    if times.size < needed + 1:
        raise ValueError(f"{times.size} samples are too few for {len(orders)} tones and an offset")
    columns = [np.ones_like(times)]
    for order in orders:
        phase = 2 * np.pi * order * freq * times
        columns += [np.sin(phase), np.cos(phase)]
    if even_odd:
        sign = _alternating(times)
        phase = 2 * np.pi * freq * times
        columns += [sign, sign * np.sin(phase), sign * np.cos(phase)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the samples cannot separate the tone from the offset")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def tone_amplitude(times, values, freq, harmonics=(), even_odd=False):
    """Peak amplitude of a tone of known frequency, by least squares.

    The fit holds a constant, the tone and any listed harmonic orders, so
    an offset or a harmonic does not bias the tone even over a part of
    its period. With even_odd, it also holds an offset and a gain that
    alternate from sample to sample, as two capacitor sets read in turn
    give; the samples must then be equally spaced.
    """
    coefficients = _tone_coefficients(times, values, freq, harmonics, even_odd)
    return float(np.hypot(coefficients[1], coefficients[2]))


def tone_fit(times, values, freq, even_odd=False):
    """Offset and the tone's sine and cosine amplitudes, from the fit of tone_amplitude."""
    coefficients = _tone_coefficients(times, values, freq, even_odd=even_odd)
    return float(coefficients[0]), float(coefficients[1]), float(coefficients[2])


def even_odd_gain(times, values, freq):
    """Difference between the gains of even and odd samples, relative to their mean.

    Even samples carry (1 + g) times the tone and odd ones (1 - g), so the
    fit's alternating tone term over its tone term is g, and the figure is 2g,
    as a magnitude. A skew of phase between the two counts in it as well.
    """
    coefficients = _tone_coefficients(times, values, freq, even_odd=True)
    tone = np.hypot(coefficients[1], coefficients[2])
    if tone == 0:
        raise ValueError("no tone to hold the even and odd gains against")
    return float(2 * np.hypot(coefficients[4], coefficients[5]) / tone)


def tone_amplitudes(times, values, freqs, even_odd=False):
    """Peak amplitudes of several tones of known, distinct frequencies, fitted together.

    The fit holds a constant and every tone, and with even_odd an offset and a gain for
    each tone that alternate from sample to sample, as in tone_amplitude.
    """
    times, values = _check_series(times, values)
    freqs = [float(freq) for freq in freqs]
    if not freqs or any(freq <= 0 for freq in freqs):
        raise ValueError("give at least one positive tone frequency")
    if len(set(freqs)) != len(freqs):
        raise ValueError("tone frequencies must differ")
    needed = 1 + 2 * len(freqs) + (1 + 2 * len(freqs) if even_odd else 0)
    if times.size < needed + 1:
        raise ValueError(f"{times.size} samples are too few for {len(freqs)} tones and an offset")

    # build the basis: offset, then sine and cosine of each tone
    columns = [np.ones_like(times)]
    for freq in freqs:
        phase = 2 * np.pi * freq * times
        columns += [np.sin(phase), np.cos(phase)]
    if even_odd:
        sign = _alternating(times)
        columns.append(sign)
        for freq in freqs:
            phase = 2 * np.pi * freq * times
            columns += [sign * np.sin(phase), sign * np.cos(phase)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the samples cannot separate the tones from each other and the offset")

    # solve and take each tone's magnitude
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return [float(np.hypot(coefficients[1 + 2 * k], coefficients[2 + 2 * k])) for k in range(len(freqs))]


def rejection_db(reference_amplitude, alias_amplitude):
    """Rejection of an alias tone against the reference, in dB."""
    if reference_amplitude <= 0 or alias_amplitude < 0:
        raise ValueError("amplitudes must be positive")
    if alias_amplitude == 0:
        raise ValueError("the alias tone vanished entirely, which no circuit does")
    return float(20 * np.log10(reference_amplitude / alias_amplitude))


def ideal_rejection_db(freq, reference=1e3):
    """Attenuation of sinc(f * 10 us) * cos^2(pi f * 10 us) at freq against reference, in dB."""
    tone = abs(float(window_weight(freq)))
    base = abs(float(window_weight(reference)))
    # floating point leaves about 1e-22 s on a null
    if base == 0 or tone < 1e-12 * base:
        raise ValueError("a tone on a null of the response has no finite rejection")
    return float(20 * np.log10(base / tone))


def thd_db(values, sample_rate, fundamental, harmonics=9):
    """Total harmonic distortion in dBc from a whole number of periods.

    `values` are equally spaced samples covering an integer number of
    periods of the fundamental. Harmonics above the Nyquist frequency
    are folded to their alias bins, as the sampled output sees them.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError("values must be a finite 1-D array")
    count = values.size
    periods = fundamental * count / sample_rate
    if count < 8 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise ValueError(f"{count} samples at {sample_rate:g} S/s do not hold whole periods of {fundamental:g} Hz")
    spectrum = np.abs(np.fft.rfft(values - values.mean())) / count
    base_bin = int(round(periods))
    fundamental_amplitude = spectrum[base_bin]
    if fundamental_amplitude <= 0:
        raise ValueError("the fundamental is missing")
    bins = set()
    for order in range(2, harmonics + 1):
        folded = (order * base_bin) % count
        bins.add(min(folded, count - folded))
    bins -= {0, base_bin}
    power = float(sum(spectrum[k] ** 2 for k in bins))
    if power == 0:
        raise ValueError("no harmonic bin is left to measure")
    return float(10 * np.log10(power / fundamental_amplitude**2))


def whole_periods(count, sample_rate, freq):
    """Whether `count` samples at sample_rate hold a whole number (at least one) of periods of freq."""
    periods = freq * count / sample_rate
    return round(periods) >= 1 and abs(periods - round(periods)) <= 1e-6


def line_spectrum(values, sample_rate, fundamental):
    """Peak amplitude of every DFT line of a record of whole periods, with a rectangular window.

    The record must hold a whole number of periods of `fundamental`, so that the tone falls on
    one line and reads its own level, and the largest line off DC must be the fundamental's;
    any other record is refused. Returns the lines' frequencies and amplitudes, DC first.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise ValueError("a line spectrum needs at least 8 finite samples in a 1-D record")
    if not 0 < fundamental < sample_rate / 2:
        raise ValueError(f"{fundamental:g} Hz is not between DC and the Nyquist frequency")
    count = values.size
    if not whole_periods(count, sample_rate, fundamental):
        raise ValueError(f"{count} samples at {sample_rate:g} S/s do not hold whole periods of {fundamental:g} Hz")

    # scale each line to a peak amplitude, DC and Nyquist to their own values
    amplitudes = 2 * np.abs(np.fft.rfft(values)) / count
    amplitudes[0] /= 2
    if count % 2 == 0:
        amplitudes[-1] /= 2
    freqs = np.arange(amplitudes.size) * sample_rate / count

    base = int(round(fundamental * count / sample_rate))
    largest = int(np.argmax(amplitudes[1:])) + 1
    if largest != base:
        raise ValueError(f"the largest line is at {freqs[largest]:g} Hz, not at the fundamental {fundamental:g} Hz")
    return freqs, amplitudes
