"""Swept response of the channel from groups of tones"""

import numpy as np

from rapsic.spectrum import tone_amplitudes

SAMPLE_RATE = 50e3
SAMPLE_PERIOD = 1 / SAMPLE_RATE
HARMONICS = (2, 3)
GUARD = 60e-6


def alias_frequency(freq, rate=SAMPLE_RATE):
    """Frequency at which a tone appears in samples taken at `rate`, from 0 to rate/2."""
    if not freq > 0:
        raise ValueError("a tone frequency must be positive")
    folded = freq % rate
    return min(folded, rate - folded)


def _same(first, second, resolution):
    return abs(first - second) < 1e-6 * resolution


def check_group(freqs, record, rate=SAMPLE_RATE):
    """Refuse tones that one record of held samples cannot tell apart.

    Every alias must fit a whole number of periods into the record and sit off DC and the
    Nyquist frequency. No alias may fall on another tone's alias, on the image that the
    alternating even and odd gains give another tone (rate/2 minus its alias), or on the alias
    of another tone's second or third harmonic.
    """
    freqs = [float(freq) for freq in freqs]
    if not freqs:
        raise ValueError("a group needs at least one tone")
    resolution = 1 / record
    count = record * rate
    if abs(count - round(count)) > 1e-6 or round(count) < 8:
        raise ValueError(f"a record of {record * 1e6:g} us is no whole number of at least 8 samples")
    aliases = [alias_frequency(freq, rate) for freq in freqs]

    # whole periods, off DC and Nyquist
    for freq, alias in zip(freqs, aliases):
        periods = alias * record
        if abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"{freq / 1e3:g} kHz aliases to {alias / 1e3:g} kHz, no whole number of periods in {record * 1e6:g} us")
        if _same(alias, 0, resolution) or _same(alias, rate / 2, resolution):
            raise ValueError(f"{freq / 1e3:g} kHz aliases to {alias / 1e3:g} kHz, where its phase is lost")

    # each tone against every other
    for index, (freq, alias) in enumerate(zip(freqs, aliases)):
        for other, other_alias in zip(freqs[index + 1:], aliases[index + 1:]):
            if _same(alias, other_alias, resolution):
                raise ValueError(f"{freq / 1e3:g} and {other / 1e3:g} kHz share the alias {alias / 1e3:g} kHz")
            if _same(alias_frequency(rate / 2 - alias, rate), other_alias, resolution):
                raise ValueError(f"{other / 1e3:g} kHz falls on the even/odd image of {freq / 1e3:g} kHz")
        for other, other_alias in zip(freqs, aliases):
            if other == freq:
                continue
            for order in HARMONICS:
                if _same(alias_frequency(order * other, rate), alias, resolution):
                    raise ValueError(f"{freq / 1e3:g} kHz falls on harmonic {order} of {other / 1e3:g} kHz")
    return aliases


def group_stimulus(groups, start):
    """The groups' tones for rapsic.stimulus.tone_sources, each group in its own interval.

    groups is a list of (tones, record), tones a list of (frequency, amplitude). Each group's
    tones start at its interval's start with zero phase, and the interval lasts the guard and
    the record.
    """
    stimulus = []
    for (tones, _), (begin, _, end) in zip(groups, group_edges(groups, start)):
        stimulus += [(amplitude, freq, begin, end) for freq, amplitude in tones]
    return stimulus



def group_edges(groups, start):
    """Start of each group's tones, start of its record and end of its record."""
    edges = []
    for _, record in groups:
        edges.append((start, start + GUARD, start + GUARD + record))
        start += GUARD + record
    return edges


def group_record(sample_times, values, begin, record):
    """Exactly the held samples of one record: those whose gates opened in [begin, begin + record)."""
    sample_times = np.asarray(sample_times, dtype=float)
    values = np.asarray(values, dtype=float)
    count = int(round(record / SAMPLE_PERIOD))
    chosen = np.nonzero((sample_times >= begin) & (sample_times < begin + record))[0]
    if chosen.size != count:
        raise ValueError(f"{chosen.size} held samples from {begin * 1e6:.1f} us, expected {count}")
    return sample_times[chosen], values[chosen]


def group_gains(sample_times, values, tones, record):
    """Held output amplitude over input amplitude of each tone in one whole-period record.

    The tones are fitted together at their aliases, with the even and odd samples' own gains.
    """
    freqs = [freq for freq, _ in tones]
    aliases = check_group(freqs, record)
    if sample_times.size != int(round(record / SAMPLE_PERIOD)):
        raise ValueError(f"{sample_times.size} samples do not make a record of {record * 1e6:g} us")
    amplitudes = tone_amplitudes(sample_times, values, aliases, even_odd=True)
    return {freq: amplitude / level for (freq, level), amplitude in zip(tones, amplitudes)}


def response_db(gains, reference=1e3):
    """Each tone's gain in dB against the reference tone's gain."""
    if reference not in gains:
        raise ValueError(f"no gain at the reference {reference / 1e3:g} kHz")
    base = gains[reference]
    if not base > 0 or any(not gain > 0 for gain in gains.values()):
        raise ValueError("every gain must be positive")
    return {freq: float(20 * np.log10(gain / base)) for freq, gain in gains.items()}
