"""Tests of the comparator trip points, DAC figures and seed statistics"""

import numpy as np
import pytest

from rapsic.mismatch import (
    bit_weights,
    bit_spread,
    comparator_offset,
    dac_figures,
    held_by_code,
    strobe_decisions,
    summary,
    sweep,
    trip_points,
)

VDD = 1.8
STEP = 0.04e-3


def ramp_up_down(span=8e-3, count=400, plateau=10):
    """Inputs of a flat start, a ramp up, a ramp down and a flat end."""
    up = np.linspace(-span, span, count)
    return np.concatenate([np.full(plateau, -span), up, up[::-1][1:], np.full(plateau, -span)])


def hysteretic(inputs, rising, falling):
    """Decisions of a comparator that trips at `rising` going up and `falling` going down."""
    state = False
    decisions = []
    for value in inputs:
        state = value > (falling if state else rising)
        decisions.append(state)
    return np.array(decisions)


def test_trip_points_of_a_known_comparator():
    inputs = ramp_up_down()
    decisions = hysteretic(inputs, 2.5e-3, -1.5e-3)
    rising, falling = trip_points(inputs, decisions)
    assert rising == pytest.approx(2.5e-3, abs=STEP)
    assert falling == pytest.approx(-1.5e-3, abs=STEP)

    figures = comparator_offset(inputs, decisions)
    assert figures["offset"] == pytest.approx(0.5e-3, abs=STEP)
    assert figures["hysteresis"] == pytest.approx(4e-3, abs=2 * STEP)


def test_offset_keeps_its_sign():
    inputs = ramp_up_down()
    positive = comparator_offset(inputs, hysteretic(inputs, 1.2e-3, 1.2e-3))["offset"]
    negative = comparator_offset(inputs, hysteretic(inputs, -1.2e-3, -1.2e-3))["offset"]
    assert positive == pytest.approx(1.2e-3, abs=STEP)
    assert negative == pytest.approx(-1.2e-3, abs=STEP)


def test_inverted_decisions_are_refused():
    inputs = ramp_up_down()
    decisions = ~hysteretic(inputs, 0.0, 0.0)
    with pytest.raises(ValueError, match="wrong way"):
        trip_points(inputs, decisions)


def test_narrow_chatter_counts_as_one_crossing():
    inputs = ramp_up_down()
    decisions = hysteretic(inputs, 1e-3, 1e-3)
    first = int(np.argmax(decisions))
    decisions[first + 1] = False
    rising, _ = trip_points(inputs, decisions)
    assert rising == pytest.approx(0.5 * (inputs[first - 1] + inputs[first + 2]))
    assert rising == pytest.approx(1e-3, abs=2 * STEP)


def test_wide_chatter_or_missing_flip_is_refused():
    inputs = ramp_up_down()
    decisions = hysteretic(inputs, 0.0, 0.0)
    decisions[100] = not decisions[100]
    with pytest.raises(ValueError, match="times"):
        trip_points(inputs, decisions)
    with pytest.raises(ValueError, match="never"):
        trip_points(inputs, np.zeros(inputs.size, dtype=bool))


def test_offset_beyond_the_ramp_is_refused():
    inputs = ramp_up_down(span=8e-3)
    with pytest.raises(ValueError):
        trip_points(inputs, hysteretic(inputs, 7.99e-3, 7.99e-3))


def test_input_that_is_no_ramp_is_refused():
    flat = np.zeros(100)
    with pytest.raises(ValueError, match="ramp"):
        trip_points(flat, flat > 0)
    with pytest.raises(ValueError):
        trip_points(np.linspace(0, 1, 4), np.array([False, False, True, True]))


def strobed_run(threshold=1e-3, period=1e-6, count=60):
    """Waveforms of a ramp strobed once per period, with a latch that decides at each strobe."""
    time = np.arange(0, count * period, 5e-9)
    vdiff = -6e-3 + 12e-3 * time / time[-1]
    phase = (time % period) / period
    strobe = np.where((phase > 0.5) & (phase < 0.9), VDD, 0.0)
    decision = np.zeros_like(time)
    state = 0.0
    for k, t in enumerate(time):
        if k and strobe[k] > 0 and strobe[k - 1] == 0:
            state = VDD if vdiff[k] > threshold else 0.0
        decision[k] = state
    return time, vdiff, strobe, decision


def test_strobe_decisions_read_input_and_latch():
    time, vdiff, strobe, decision = strobed_run()
    inputs, decisions = strobe_decisions(time, vdiff, strobe, decision, VDD)
    assert inputs.size == 60
    assert np.all(decisions == (inputs > 1e-3))
    assert decisions.sum() == pytest.approx(24, abs=1)


def test_strobe_decisions_refuse_a_latch_off_the_rails():
    time, vdiff, strobe, decision = strobed_run()
    with pytest.raises(ValueError, match="rail"):
        strobe_decisions(time, vdiff, strobe, np.full_like(time, VDD / 2), VDD)
    with pytest.raises(ValueError, match="strobes"):
        strobe_decisions(time, vdiff, np.zeros_like(time), decision, VDD)


def binary_outputs(weights, unit=3.1e-3):
    """Output at every code of a 5-bit DAC whose bit k carries weights[k] units, centred on zero."""
    codes = np.arange(32)
    total = np.array([sum(w for k, w in enumerate(weights) if code >> k & 1) for code in codes])
    return unit * (total - sum(weights) / 2)


def test_dac_figures_of_an_ideal_dac():
    figures = dac_figures(binary_outputs([1, 2, 4, 8, 16]))
    assert figures["step"] == pytest.approx(3.1e-3)
    assert figures["dnl_max"] == pytest.approx(0, abs=1e-9)
    assert figures["span_low"] == pytest.approx(-15.5 * 3.1e-3)
    assert figures["span_high"] == pytest.approx(15.5 * 3.1e-3)
    assert figures["bits"] == pytest.approx([3.1e-3 * 2**k for k in range(5)])


def test_dac_figures_find_a_heavy_msb():
    # MSB of 17 units: code 15 to 16 steps 2 units, mean step 32/31 units
    outputs = binary_outputs([1, 2, 4, 8, 17])
    figures = dac_figures(outputs)
    assert figures["step"] == pytest.approx(3.1e-3 * 32 / 31)
    assert figures["dnl_code"] == 15
    assert figures["dnl_max"] == pytest.approx(2 * 31 / 32 - 1)
    assert figures["dnl"][14] == pytest.approx(31 / 32 - 1)
    assert figures["bits"][4] == pytest.approx(17 * 3.1e-3)


def test_dac_figures_keep_a_falling_step_negative():
    figures = dac_figures(binary_outputs([1, 2, 4, 8, 16])[::-1])
    assert figures["step"] == pytest.approx(-3.1e-3)
    assert figures["dnl_max"] == pytest.approx(0, abs=1e-9)
    assert figures["bits"][0] == pytest.approx(-3.1e-3)


def test_dac_figures_refuse_short_or_broken_sweeps():
    outputs = binary_outputs([1, 2, 4, 8, 16])
    with pytest.raises(ValueError):
        dac_figures(outputs[:31])
    outputs[7] = np.nan
    with pytest.raises(ValueError):
        dac_figures(outputs)
    with pytest.raises(ValueError):
        dac_figures(np.zeros(32))


def code_run(codes, halves, cycle=10e-6):
    """Frame, bit and output waveforms of one cycle per code; the output is 1 mV per code, +0.5 mV with half."""
    time = np.arange(0, len(codes) * cycle, 50e-9)
    index = np.minimum((time // cycle).astype(int), len(codes) - 1)
    frame = np.where((time % cycle) < cycle / 2, VDD, 0.0)
    code = np.array(codes)[index]
    half = np.array(halves)[index]
    bits = [np.where(code >> k & 1, VDD, 0.0) for k in range(5)]
    output = 1e-3 * code + 0.5e-3 * half
    return time, output, frame, bits, np.where(half, VDD, 0.0)


def test_held_by_code_keys_each_cycle():
    # the last cycle is read where the one after it starts
    codes = [0, 0, *range(32), 0, 0]
    halves = [0, 0, *[0] * 32, 1, 1]
    held = held_by_code(*code_run(codes, halves), VDD)
    assert held[(0, True)] == pytest.approx(0.5e-3)
    assert sweep(held) == pytest.approx(1e-3 * np.arange(32))


def test_sweep_refuses_a_missing_code():
    codes = [code for code in range(32) if code != 9]
    held = held_by_code(*code_run(codes, [0] * 31), VDD)
    with pytest.raises(ValueError, match="9"):
        sweep(held)


def test_held_by_code_refuses_a_bit_off_the_rails():
    time, output, frame, bits, half = code_run(list(range(32)), [0] * 32)
    bits[2] = np.full_like(time, VDD / 2)
    with pytest.raises(ValueError, match="rail"):
        held_by_code(time, output, frame, bits, half, VDD)


def test_summary_picks_the_largest_magnitude_in_either_order():
    assert summary([1.0, -3.0, 2.0])["worst"] == -3.0
    assert summary([-1.0, 3.0, -2.0])["worst"] == 3.0
    assert summary([2.0, -3.0, 1.0])["worst"] == -3.0
    stats = summary([1.0, 2.0, 3.0, 4.0])
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(np.sqrt(5 / 3))


def test_summary_refuses_too_few_or_broken_values():
    with pytest.raises(ValueError):
        summary([1.0])
    with pytest.raises(ValueError):
        summary([1.0, float("nan")])


def test_bit_spread_separates_the_common_part():
    # bit k draws 4%/sqrt(2^k) of its own, and every seed scales all bits by a common 2%
    rng = np.random.default_rng(7)
    seeds = 4000
    common = 1 + 0.02 * rng.standard_normal((seeds, 1))
    own = 1 + 0.04 / np.sqrt(2.0 ** np.arange(5)) * rng.standard_normal((seeds, 5))
    weights = 3.1 * 2.0 ** np.arange(5) * common * own
    spread = bit_spread(weights)
    assert spread["own"][0] == pytest.approx(0.04, rel=0.1)
    assert spread["own"][4] == pytest.approx(0.01, rel=0.15)
    assert spread["own"][4] / spread["own"][0] == pytest.approx(0.25, rel=0.15)
    assert spread["common"] == pytest.approx([0.02] * 5, rel=0.15)
    assert spread["total"][4] == pytest.approx(np.hypot(0.02, 0.01), rel=0.1)
    # reversing the bit order reverses the figures
    reverse = bit_spread(weights[:, ::-1])
    assert reverse["own"][::-1] == pytest.approx(spread["own"])


def test_bit_spread_refuses_too_few_or_broken_weights():
    with pytest.raises(ValueError):
        bit_spread(np.ones((2, 5)))
    with pytest.raises(ValueError):
        bit_spread(np.ones(5))
    weights = np.ones((10, 5))
    weights[3, 2] = np.nan
    with pytest.raises(ValueError):
        bit_spread(weights)


def binary_held(weights, half, offset=0.5e-3):
    """Held outputs of a DAC whose codes add their bit weights, at the codes bit_weights needs."""
    held = {(0, False): offset, (0, True): offset + half}
    for code in [1, 2, 4, 8, 16, 31]:
        held[(code, False)] = offset + sum(w for k, w in enumerate(weights) if code >> k & 1)
    return held


def test_bit_weights_of_a_known_dac():
    weights = [3.1e-3, 6.3e-3, 12.2e-3, 25.0e-3, 51.0e-3]
    figures = bit_weights(binary_held(weights, -1.55e-3))
    assert figures["bits"] == pytest.approx(weights)
    assert figures["half"] == pytest.approx(-1.55e-3)
    assert figures["step"] == pytest.approx(sum(weights) / 31)


def test_bit_weights_keep_each_bit_in_its_place():
    # a heavy bit 0 and a light bit 4, in both orders
    for weights in ([9e-3, 6e-3, 12e-3, 24e-3, 30e-3], [3e-3, 6e-3, 12e-3, 24e-3, 90e-3]):
        assert bit_weights(binary_held(weights, -1e-3))["bits"] == pytest.approx(weights)


def test_bit_weights_refuse_a_missing_code_or_a_flat_output():
    held = binary_held([3e-3, 6e-3, 12e-3, 24e-3, 48e-3], -1e-3)
    del held[(4, False)]
    with pytest.raises(ValueError):
        bit_weights(held)
    flat = {state: 1e-3 for state in binary_held([0, 0, 0, 0, 0], 0)}
    with pytest.raises(ValueError):
        bit_weights(flat)
    broken = binary_held([3e-3, 6e-3, 12e-3, 24e-3, 48e-3], -1e-3)
    broken[(8, False)] = float("nan")
    with pytest.raises(ValueError):
        bit_weights(broken)
