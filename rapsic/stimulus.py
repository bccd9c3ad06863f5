"""The channel decks' input from independent sources in series

A behavioural source whose expression holds `time` stalls KLU at the first switch edge in these
decks, and Sparse is slower than KLU on them (doc/notes.md, simulation time), so every tone is an
ngspice SIN source, and the sources sit in series between vdiff and ground. Linear controlled
sources put vdiff on the pins about the 0.6 V input common mode.
"""

import math

# edge of a level's steps and of the correction that ends a tone at a phase away from zero
EDGE = 1e-9

# the pins about the input common mode, each through the bench's 10 kOhm source impedance
PINS = """Vin_cm in_cm 0 0.6
Ein_p in_p_src in_cm vdiff 0 0.5
Ein_n in_n_src in_cm vdiff 0 -0.5
"""


def _number(value):
    return f"{value:.12g}"


def _level(level, start, stop):
    """PWL points of a level between start and stop (None: from time zero, or to the end)."""
    points = []
    if start is None or start <= 0:
        points.append((0.0, level))
    else:
        points += [(0.0, 0.0), (start, 0.0), (start + EDGE, level)]
    if stop is not None:
        points += [(stop, level), (stop + EDGE, 0.0)]
    return "PWL(" + " ".join(f"{_number(t)} {_number(v)}" for t, v in points) + ")"


def tone_sources(tones, node="vdiff"):
    """SPICE lines of sources in series from node to ground whose sum is the stimulus.

    tones is a list of (amplitude, frequency, start, stop) in V, Hz and s. A tone is
    amplitude * sin(2 pi frequency (time - start)) from start until stop, zero outside; a
    frequency of 0 makes a level of that amplitude instead. start None means time zero, stop None
    the end of the run. No tones give a node at 0 V.
    """
    sources = []
    for amplitude, frequency, start, stop in tones:
        if stop is not None and start is not None and stop <= start:
            raise ValueError(f"a tone stops at {stop} s, not after its start at {start} s")
        if frequency < 0:
            raise ValueError(f"negative frequency {frequency}")
        if frequency == 0:
            sources.append(_level(amplitude, start, stop))
            continue
        begin = 0.0 if start is None else start
        sources.append(f"SIN(0 {_number(amplitude)} {_number(frequency)} {_number(begin)})")
        if stop is None:
            continue
        # the same sine with the opposite sign from stop on, by its phase there
        # Before its delay a SIN source holds amplitude * sin(phase), so a level removes that
        # until stop, unless the tone ends at a zero crossing.
        phase = math.fmod(360.0 * frequency * (stop - begin), 360.0)
        sources.append(f"SIN(0 {_number(-amplitude)} {_number(frequency)} {_number(stop)} 0 {_number(phase)})")
        held = amplitude * math.sin(math.radians(phase))
        if abs(held) > 1e-9 * abs(amplitude):
            sources.append(_level(held, None, stop))

    if not sources:
        return f"V{node} {node} 0 0\n"
    nets = [node] + [f"{node}_{k}" for k in range(1, len(sources))] + ["0"]
    return "".join(f"V{node}_{k} {nets[k]} {nets[k + 1]} {source}\n" for k, source in enumerate(sources))


def input_sources(tones):
    """The stimulus on vdiff and the pins' sources about the input common mode."""
    return tone_sources(tones) + PINS
