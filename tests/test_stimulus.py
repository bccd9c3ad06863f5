"""Tests of the channel decks' input sources, run in ngspice against the tones they stand for"""

import subprocess

import numpy as np
import pytest

from rapsic.stimulus import input_sources, tone_sources

# a tone ending off a zero crossing, one ending on whole periods, one to the end, and two levels
TONES = [(0.1, 1e3, 100e-6, 447e-6), (0.05, 48e3, 447e-6, 947e-6), (0.02, 40e3, None, None),
         (0.1, 0.0, None, 300e-6), (-0.07, 0.0, 200e-6, None)]


def expected(times, tones):
    total = np.zeros_like(times)
    for amplitude, freq, start, stop in tones:
        begin = 0.0 if start is None else start
        on = (times >= begin) & (times < (np.inf if stop is None else stop))
        wave = np.sin(2 * np.pi * freq * (times - begin)) if freq else np.ones_like(times)
        total += np.where(on, amplitude * wave, 0.0)
    return total


def simulate(tmp_path, lines, nodes="v(vdiff)"):
    deck = "stimulus\n" + lines + "Rload vdiff 0 1k\n.tran 0.1u 1.2m 0 0.1u\n.control\nrun\n"
    deck += f"wrdata out.txt {nodes}\n.endc\n.end\n"
    (tmp_path / "s.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "s.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return np.loadtxt(tmp_path / "out.txt")


def test_sources_give_the_tones(tmp_path):
    data = simulate(tmp_path, tone_sources(TONES))
    times, values = data[:, 0], data[:, 1]
    # away from each step's 1 ns edge
    edges = [edge for tone in TONES for edge in tone[2:] if edge]
    away = np.all([np.abs(times - edge) > 2e-9 for edge in edges], axis=0)
    assert np.max(np.abs(values - expected(times, TONES))[away]) < 1e-6
    # a tone that ends off a zero crossing is gone after its end, not offset before it
    assert np.max(np.abs(values[times < 100e-6] - 0.02 * np.sin(2 * np.pi * 40e3 * times[times < 100e-6]) - 0.1)) < 1e-6


def test_pins_sit_about_the_common_mode(tmp_path):
    data = simulate(tmp_path, input_sources([(0.2, 1e3, None, None)]), "v(in_p_src) v(in_n_src)")
    times, inp, inn = data[:, 0], data[:, 1], data[:, 3]
    tone = 0.2 * np.sin(2 * np.pi * 1e3 * times)
    assert np.max(np.abs(inp - (0.6 + tone / 2))) < 1e-6
    assert np.max(np.abs(inn - (0.6 - tone / 2))) < 1e-6


def test_no_tones_give_zero():
    assert tone_sources([]) == "Vvdiff vdiff 0 0\n"


@pytest.mark.parametrize("tone", [(0.1, 1e3, 200e-6, 200e-6), (0.1, 1e3, 300e-6, 200e-6), (0.1, -1e3, None, None)])
def test_a_tone_that_cannot_be_made_fails(tone):
    with pytest.raises(ValueError):
        tone_sources([tone])


def test_a_garbled_tone_fails():
    with pytest.raises((ValueError, TypeError)):
        tone_sources([(0.1, 1e3)])
