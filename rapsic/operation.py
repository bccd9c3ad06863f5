"""Settling inside valid and recovery of the held samples"""

import numpy as np


def settled_after(time, wave, start, stop, band, guard=0.2e-6):
    """Delay after start from which wave stays within band of its value at stop - guard."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 3 or np.any(np.diff(time) <= 0):
        raise ValueError("a settling window needs rising times and one value for each")
    if band <= 0 or not start < stop - guard:
        raise ValueError("the band must be positive and the window longer than its guard")
    inside = (time >= start) & (time <= stop - guard)
    if inside.sum() < 3:
        raise ValueError(f"fewer than three points between {start * 1e6:.2f} and {stop * 1e6:.2f} us")
    times, values = time[inside], wave[inside]
    final = np.interp(stop - guard, time, wave)
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        raise ValueError("the wave never settles inside the window")
    return float(times[outside[-1] + 1] - start)


def tone_fit(times, values, freq):
    """Offset and quadrature parts of one tone, by least squares: c + a sin + b cos."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 4:
        raise ValueError("a tone fit needs at least four samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("sample data holds a non-finite value")
    phase = 2 * np.pi * freq * times
    basis = np.column_stack([np.ones_like(times), np.sin(phase), np.cos(phase)])
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(offset), float(sine), float(cosine)


def tone_value(fit, freq, times):
    offset, sine, cosine = fit
    phase = 2 * np.pi * freq * np.asarray(times, dtype=float)
    return offset + sine * np.sin(phase) + cosine * np.cos(phase)


def bad_samples(values, expected, tolerance):
    """Samples up to and including the last one further than tolerance from expected."""
    values = np.asarray(values, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if values.shape != expected.shape or values.size == 0:
        raise ValueError("give one expected value for each sample")
    outside = np.nonzero(np.abs(values - expected) > tolerance)[0]
    if outside.size and outside[-1] == values.size - 1:
        raise ValueError("the samples never come back within tolerance")
    return int(outside[-1] + 1) if outside.size else 0
