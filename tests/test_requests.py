"""The committed requests include against its generator"""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("requests_script", ROOT / "scripts/requests.py")
requests_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(requests_script)


def test_committed_include_is_the_generators_output():
    committed = (ROOT / "benches/common/requests_calibrated.inc").read_text()
    assert committed == requests_script.include_text(1.7e-3, 0b10000, "scripts/requests.py (make requests)")


def test_include_holds_every_request_and_the_cmfb_start():
    text = requests_script.include_text(100e-6, 0b10101, "test")
    assert "trim code 10101" in text
    lines = [line for line in text.splitlines() if line.startswith("V")]
    assert len(lines) == 20
    assert any(line.startswith("Vr_trim0 r_trim0 0 PWL(0 {vdd})") for line in lines)
    assert any(line.startswith("Vr_trim1 r_trim1 0 PWL(0 0)") for line in lines)
    assert any(line.startswith("Vr_cal r_cal 0 PWL(0 0)") for line in lines)
    assert any(line.startswith("Vcal_done cal_done 0 PWL(0 {vdd})") for line in lines)
    assert ".ic v(xcore.cm1)={vdd*1} v(xcore.cm1_b)={vdd*0}" in text
