"""Tests of the output swing check and the even/odd gain of the thd testbench"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "thd.py"
spec = importlib.util.spec_from_file_location("thd_post", SCRIPT)
thd_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thd_post)


def held_tone(amplitude, offset=0.003, count=50, phase=0.4):
    times = np.arange(count) / 50e3
    return offset + amplitude * np.sin(2 * np.pi * 1e3 * times + phase)


def test_swing_of_a_known_sine():
    print("checking the swing of 0.4 V and 0.2 V peak tones")
    assert thd_post.swing_vpp(held_tone(0.4)) == pytest.approx(0.8, rel=1e-9)
    assert thd_post.swing_vpp(held_tone(0.2)) == pytest.approx(0.4, rel=1e-9)


def test_swing_ignores_sign_and_offset():
    assert thd_post.swing_vpp(-held_tone(0.4, offset=-0.05)) == pytest.approx(0.8, rel=1e-9)


def test_swing_within_five_percent_passes():
    for vpp in (0.8, 0.761, 0.839):
        thd_post.check_swing(vpp)


def test_swing_outside_five_percent_is_refused():
    print("checking that 1.15 Vpp, 0.4 Vpp and 0.75 Vpp are refused")
    for vpp in (1.15, 0.4, 0.75, 0.85, -0.8, float("nan")):
        with pytest.raises(ValueError):
            thd_post.check_swing(vpp)


def test_garbled_samples_are_refused():
    with pytest.raises(ValueError):
        thd_post.swing_vpp([0.1, 0.2])
    with pytest.raises(ValueError):
        thd_post.swing_vpp(np.append(held_tone(0.4), np.nan))
    with pytest.raises(ValueError):
        thd_post.swing_vpp(np.ones((10, 2)))


def test_post_script_fails_without_a_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(OSError):
        thd_post.main()


def test_even_odd_gain_of_the_record_beside_its_harmonics():
    # a 0.02% gain split either way, with HD2, HD3 and an alternating offset in the same 50 samples
    times = np.arange(50) / 50e3
    sign = (-1.0) ** np.arange(50)
    for split in (1e-4, -1e-4):
        values = (0.4 * (1 + split * sign) * np.sin(2 * np.pi * 1e3 * times + 0.4)
                  + 2e-4 * np.sin(2 * np.pi * 3e3 * times) + 1e-5 * np.sin(2 * np.pi * 2e3 * times)
                  + 0.002 + 3e-4 * sign)
        assert thd_post.even_odd_gain(times, values, 1e3) == pytest.approx(2e-4, rel=1e-6)
