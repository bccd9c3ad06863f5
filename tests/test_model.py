"""Tests of the channel's real-number model"""

import shutil
import subprocess
import time
from pathlib import Path

import numpy as np
import pytest

from rapsic.noise import window_weight
from rapsic.spectrum import ideal_rejection_db, rejection_db, tone_amplitudes

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/model_run.sv", ROOT / "model/rapsic_model.sv", *sorted((ROOT / "rtl").glob("*.sv"))]

IDEAL = {
    "gm": 1.5e-6,
    "vrange": 1.0,
    "c_ca": 7.5e-12,
    "c_cb": 7.5e-12,
    "c_oa_a": 3.75e-12,
    "c_oa_b": 3.75e-12,
    "c_ob_a": 3.75e-12,
    "c_ob_b": 3.75e-12,
    "c_f": 7.5e-12,
    "c_in": 0.0,
    "c_gm": 0.0,
    "a0": 1e9,
    "offset": 0.0,
    "comparator_offset": 0.0,
    **{f"dac_bit{k}": 3.1e-3 * 2**k for k in range(5)},
    # the half unit lowers the output by half a step while it is on
    "dac_half": -1.55e-3,
}
AMPLITUDE = 0.05
TONE_START = 460e-6
RECORD = 2.0e-3
WINDOW = 10e-6


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("model") / "model_run.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return image


def plusargs(settings):
    return [f"+{name}={value!r}" if isinstance(value, float) else f"+{name}={value}" for name, value in settings.items()]


def run(model, folder, **changes):
    settings = {**IDEAL, "amp1": 0.0, "freq1": 1e3, "amp2": 0.0, "freq2": 1e3,
                "tone_start": TONE_START, "stop": TONE_START + RECORD, **changes}
    out = folder / "samples.txt"
    start = time.perf_counter()
    result = subprocess.run(["vvp", "-n", str(model), *plusargs(settings), f"+out={out}"], capture_output=True, text=True)
    elapsed = time.perf_counter() - start
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    rows = np.loadtxt(out, ndmin=2)
    assert rows.shape[1] == 5, f"{out} has {rows.shape[1]} columns"
    print(f"model run of {settings['stop'] * 1e3:g} ms: {elapsed:.2f} s, cal_done_cycles {figures['cal_done_cycles']}")
    return rows, figures


def gains(model, folder, freqs, **changes):
    """Held-sample gain of each tone, fitted together once every sample's windows lie inside the tones."""
    tones = {"amp1": AMPLITUDE, "freq1": freqs[0]}
    if len(freqs) > 1:
        tones.update(amp2=AMPLITUDE, freq2=freqs[1])
    rows, _ = run(model, folder, **tones, **changes)
    steady = (rows[:, 2] == 1) & (rows[:, 0] > TONE_START + 4 * WINDOW)
    even_odd = changes.get("c_oa_a", IDEAL["c_oa_a"]) != changes.get("c_oa_b", IDEAL["c_oa_b"])
    amplitudes = tone_amplitudes(rows[steady, 0], rows[steady, 1], freqs, even_odd=even_odd)
    return [amplitude / AMPLITUDE for amplitude in amplitudes]


def test_gain_at_1k(model, tmp_path):
    [measured] = gains(model, tmp_path, [1e3])
    print(f"gain at 1 kHz: {measured:.5f}")
    assert measured == pytest.approx(4.0, rel=5e-3)
    assert measured == pytest.approx(2 * window_weight(1e3) / WINDOW, rel=1e-3)


@pytest.mark.parametrize("freq, expected, tolerance", [(40e3, 22.81, 0.05), (48e3, 51.7, 0.3)])
def test_attenuation_against_1k(model, tmp_path, freq, expected, tolerance):
    reference, tone = gains(model, tmp_path, [1e3, freq])
    measured = rejection_db(reference, tone)
    print(f"{freq / 1e3:g} kHz below 1 kHz: {measured:.3f} dB, formula {ideal_rejection_db(freq):.3f} dB")
    assert measured == pytest.approx(expected, abs=tolerance)


def test_unequal_overlap_halves_fill_the_50k_null(model, tmp_path):
    # OA split 0.6 and 0.4: read sets weigh windows (1/2, 1, 0.6) and (0.4, 1, 1/2), and the common
    # part (0.45, 1, 0.55) keeps only a single null at 50 kHz
    freq = 48e3
    phase = 2 * np.pi * freq * WINDOW
    weights = abs(0.45 * np.exp(-2j * phase) + np.exp(-1j * phase) + 0.55)
    expected = 2 * np.sinc(freq * WINDOW) * weights
    ideal = 2 * window_weight(freq) / WINDOW
    reference, measured = gains(model, tmp_path, [1e3, freq], c_oa_a=4.5e-12, c_oa_b=3.0e-12)
    print(f"48 kHz below 1 kHz: {rejection_db(reference, measured):.2f} dB with OA split 0.6/0.4")
    assert measured == pytest.approx(expected, rel=0.01)
    assert 20 * np.log10(measured / ideal) > 5.0


def test_finite_ota_gain(model, tmp_path):
    [ideal] = gains(model, tmp_path, [1e3])
    [lowered] = gains(model, tmp_path, [1e3], a0=100.0, c_in=2e-12)
    factor = 1 / (1 + (1 + (15e-12 + 2e-12) / 7.5e-12) / 100.0)
    print(f"gain ratio at a0 100: {lowered / ideal:.5f}, expected {factor:.5f}")
    assert lowered / ideal == pytest.approx(factor, rel=1e-4)


def test_transconductor_node_carries_charge_into_the_next_window(model, tmp_path):
    # 0.4 pF on the node against 7.5 pF connected in every window keeps a share alpha of each window's
    # charge for the next one, a filter (1 - alpha) / (1 - alpha z^-1) at the 100 kHz window rate
    alpha = 0.4e-12 / (0.4e-12 + 7.5e-12)

    def carried(freq):
        return (1 - alpha) / abs(1 - alpha * np.exp(-2j * np.pi * freq * WINDOW))

    reference, tone = gains(model, tmp_path, [1e3, 40e3], c_gm=0.4e-12)
    expected = ideal_rejection_db(40e3) + 20 * np.log10(carried(1e3) / carried(40e3))
    print(f"40 kHz below 1 kHz with 0.4 pF on the node: {rejection_db(reference, tone):.3f} dB, expected {expected:.3f} dB")
    assert rejection_db(reference, tone) == pytest.approx(expected, abs=0.02)
    assert expected - ideal_rejection_db(40e3) > 0.5


def test_calibration_leaves_the_residual_of_its_code(model, tmp_path):
    # 20.565 mV: code 9 is the last with the output at or below zero, 20.565 - 7 * 3.1 = -1.135 mV,
    # and dropping the half unit adds 1.55 mV
    rows, figures = run(model, tmp_path, offset=20.565e-3)
    held = rows[rows[:, 2] == 1]
    assert figures["trim"] == "9" and figures["half"] == "0"
    assert figures["cal_done_cycles"] == "44"
    assert np.all(held[:, 3] == 9)
    assert held[:, 1] == pytest.approx(0.415e-3, abs=1e-9)


@pytest.mark.parametrize("change", [{"gm": None}, {"gm": "abc"}, {"c_f": "-1e-12"}, {"stop": "1e-3x"}, {"out": None}])
def test_bad_or_missing_plusarg_fails(model, tmp_path, change):
    settings = {**IDEAL, "amp1": 0.0, "freq1": 1e3, "amp2": 0.0, "freq2": 1e3,
                "tone_start": 0.0, "stop": 1e-3, "out": tmp_path / "samples.txt", **change}
    arguments = plusargs({name: value for name, value in settings.items() if value is not None})
    result = subprocess.run(["vvp", "-n", str(model), *arguments], capture_output=True, text=True)
    name = next(iter(change))
    assert result.returncode != 0
    assert f"+{name}" in result.stdout + result.stderr
    assert "cal_done_cycles" not in result.stdout
