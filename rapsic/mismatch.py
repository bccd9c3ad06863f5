"""Comparator trip points, trim DAC linearity and seed statistics"""

import math

import numpy as np

from rapsic.channel import edges

INPUT_LEAD = 100e-9
DECISION_LEAD = 50e-9
MIN_RUN = 3
CHATTER_BAND = 10


def strobe_decisions(time, vdiff, strobe, decision, vdd):
    """Input before each strobe and the latched decision at the end of that strobe.

    The input is read INPUT_LEAD before the strobe rises, so the kickback of
    the previous decision has settled and this one has not started. The
    decision is read DECISION_LEAD before the strobe falls.
    """
    time = np.asarray(time, dtype=float)
    threshold = vdd / 2
    rises = edges(time, np.asarray(strobe, dtype=float), threshold)
    falls = edges(time, np.asarray(strobe, dtype=float), threshold, rising=False)
    rises = rises[rises - INPUT_LEAD >= time[0]]
    if rises.size < 2 * MIN_RUN:
        raise ValueError(f"only {rises.size} strobes in the run")

    # pair each rise with the next fall
    after = np.searchsorted(falls, rises)
    paired = after < falls.size
    rises, falls = rises[paired], falls[after[paired]]
    inputs = np.interp(rises - INPUT_LEAD, time, vdiff)
    decisions = np.interp(falls - DECISION_LEAD, time, decision)
    undecided = np.abs(decisions - threshold) < 0.4 * vdd
    if np.any(undecided):
        first = rises[undecided][0]
        raise ValueError(f"the latch output is not at a rail after the strobe at {first * 1e6:.2f} us")
    return inputs, decisions > threshold


def _crossing(inputs, decisions, rising):
    """Midpoint of the band where the decision flips, from the last strobe before it to the first after it.

    A comparator without hysteresis can chatter for a few strobes at its
    threshold in a noiseless simulation, so flips within CHATTER_BAND strobes
    of each other count as one crossing.
    """
    decisions = np.asarray(decisions, dtype=bool)
    flips = np.nonzero(decisions[1:] != decisions[:-1])[0]
    direction = "rising" if rising else "falling"
    if flips.size == 0:
        raise ValueError(f"the {direction} ramp never flips the decision")
    first, last = flips[0], flips[-1] + 1
    if last - first > CHATTER_BAND:
        raise ValueError(f"the {direction} ramp flips the decision {flips.size} times over {last - first} strobes")
    if decisions[first] == rising or decisions[last] != rising:
        raise ValueError(f"the {direction} ramp flips the decision the wrong way")
    if first + 1 < MIN_RUN or decisions.size - last < MIN_RUN:
        raise ValueError(f"the {direction} ramp flips within {MIN_RUN} strobes of its end")
    return 0.5 * (inputs[first] + inputs[last])


def trip_points(inputs, decisions):
    """Trip points of a ramp up then down: (rising, falling).

    A high decision means the positive input is above the negative one. The
    ramp is split at its highest input.
    """
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.shape != decisions.shape or inputs.size < 4 * MIN_RUN:
        raise ValueError("too few strobes for two ramps")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("the ramp holds a non-finite input")
    top = int(np.argmax(inputs))
    if top == 0 or top == inputs.size - 1 or inputs[top] <= max(inputs[0], inputs[-1]):
        raise ValueError("the input is not a ramp up followed by a ramp down")
    rising = _crossing(inputs[: top + 1], decisions[: top + 1], rising=True)
    falling = _crossing(inputs[top:], decisions[top:], rising=False)
    return rising, falling


def comparator_offset(inputs, decisions):
    """Offset and hysteresis from the two trip points."""
    rising, falling = trip_points(inputs, decisions)
    return {
        "offset": 0.5 * (rising + falling),
        "hysteresis": rising - falling,
        "trip_rising": rising,
        "trip_falling": falling,
    }


def held_by_code(time, output, frame, bits, half, vdd, lead=100e-9):
    """Output held at the end of each cycle, keyed by (code, half).

    A cycle ends where the frame signal rises, and the output, the code bits
    (LSB first) and the half-unit bit are read `lead` before that. A code met
    twice keeps its last value, so the settling cycles at the start give way
    to the sweep.
    """
    time = np.asarray(time, dtype=float)
    threshold = vdd / 2
    ends = edges(time, np.asarray(frame, dtype=float), threshold) - lead
    ends = ends[ends >= time[0]]
    if ends.size == 0:
        raise ValueError("the frame signal never rises")
    held = {}
    for instant in ends:
        levels = [np.interp(instant, time, bit) for bit in [*bits, half]]
        if any(abs(level - threshold) < 0.4 * vdd for level in levels):
            raise ValueError(f"a code bit is not at a rail at {instant * 1e6:.2f} us")
        code = sum(int(level > threshold) << k for k, level in enumerate(levels[:-1]))
        held[(code, levels[-1] > threshold)] = float(np.interp(instant, time, output))
    return held


def sweep(held, bits=5):
    """Outputs at codes 0 to 2**bits - 1 with the half unit off."""
    missing = [code for code in range(2**bits) if (code, False) not in held]
    if missing:
        raise ValueError(f"no held output for codes {missing}")
    return np.array([held[(code, False)] for code in range(2**bits)])


def bit_weights(held, bits=5):
    """Bit weights, half-unit weight and end-point step from the binary codes alone.

    held needs codes 0 and 2**bits - 1 and each power of two with the half unit off, and code 0
    with it on. Bit k's weight is the output at code 2**k less that at code 0, as in dac_figures.
    """
    top = 2**bits - 1
    needed = [(0, False), (top, False), (0, True)] + [(1 << k, False) for k in range(bits)]
    missing = [state for state in needed if state not in held]
    if missing:
        raise ValueError(f"no held output for {missing}")
    values = [held[state] for state in needed]
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a held output is not a finite number")
    zero = held[(0, False)]
    step = (held[(top, False)] - zero) / top
    if step == 0:
        raise ValueError("the output does not move with the code")
    return {
        "bits": [held[(1 << k, False)] - zero for k in range(bits)],
        "half": held[(0, True)] - zero,
        "step": step,
    }


def dac_figures(outputs, bits=5):
    """Step, DNL, span and bit weights of a binary DAC from its output at every code.

    The step is the end-point mean (code 2**bits - 1 less code 0, over the
    codes between). DNL is in steps and keeps its sign per code; the largest
    magnitude is returned separately. Bit k's weight is the output at code
    2**k less the output at code 0.
    """
    outputs = np.asarray(outputs, dtype=float)
    codes = 2**bits
    if outputs.shape != (codes,):
        raise ValueError(f"expected {codes} outputs, got {outputs.shape}")
    if not np.all(np.isfinite(outputs)):
        raise ValueError("an output is not a finite number")
    step = (outputs[-1] - outputs[0]) / (codes - 1)
    if step == 0:
        raise ValueError("the output does not move with the code")
    dnl = np.diff(outputs) / step - 1
    worst = int(np.argmax(np.abs(dnl)))
    return {
        "step": step,
        "dnl": dnl,
        "dnl_max": abs(dnl[worst]),
        "dnl_code": worst,
        "span_low": outputs[0],
        "span_high": outputs[-1],
        "bits": [outputs[2**k] - outputs[0] for k in range(bits)],
    }


def summary(values):
    """Mean, sample sigma and worst (largest magnitude, with its sign) of per-seed figures."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError("a spread needs at least two seeds")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a seed's figure is not a finite number")
    array = np.array(values)
    return {
        "mean": float(array.mean()),
        "sigma": float(array.std(ddof=1)),
        "worst": float(array[int(np.argmax(np.abs(array)))]),
    }


def bit_spread(weights):
    """Relative spread of each bit's weight over seeds, split into a common and an own part.

    weights holds one row per seed and one column per bit. Every weight is
    taken relative to its mean over the seeds. A factor that scales every bit
    of a seed alike (reference current, gain after the DAC) shows as the
    covariance between bits; the own spread of bit k is what its variance
    holds beyond its mean covariance with the other bits.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 2 or weights.shape[0] < 3 or weights.shape[1] < 2:
        raise ValueError(f"need at least 3 seeds of at least 2 bits, got shape {weights.shape}")
    if not np.all(np.isfinite(weights)):
        raise ValueError("a bit weight is not a finite number")
    relative = weights / weights.mean(axis=0)
    covariance = np.cov(relative, rowvar=False)
    bits = weights.shape[1]
    total, common, own = [], [], []
    for k in range(bits):
        shared = np.mean([covariance[k, j] for j in range(bits) if j != k])
        total.append(float(np.sqrt(covariance[k, k])))
        common.append(float(np.sqrt(max(shared, 0.0))))
        own.append(float(np.sqrt(max(covariance[k, k] - shared, 0.0))))
    return {"total": total, "common": common, "own": own}
