"""Tests of the range crossings table"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

BENCHES = ["thd", "gm_cmfb"]
HOT_LOG = """\
thd hot: probe_gain=4.7593, out_vpp=0.7994, thd_db=-64
gm_cmfb hot: pm_deg=88.66, ugf_hz=1.2e+05
row thd, met on the schematic: -64 dBc (at most -60) at hot
row gm_cmfb_pm, met on the schematic: 88.66 deg (at least 60) at hot
Not a sign-off. Schematic of bias, gm; runs in build/crossings/hot/spec
"""
COLD_LOG = """\
thd cold: probe_gain=3.3264, out_vpp=0.7987, thd_db=-55.5
gm_cmfb cold: pm_deg=-12.5, ugf_hz=3e5
row thd, not met on the schematic: -55.5 dBc (at most -60) at cold
row gm_cmfb_pm, not met on the schematic: -12.5 deg (at least 60) at cold
"""

WARM_LOW_LOG = """\
thd warm_low: probe_gain=5.12, out_vpp=0.8, thd_db=-63.5
row thd, met on the schematic: -63.5 dBc (at most -60) at warm_low
"""
WARM_HIGH_LOG = """\
thd warm_high: probe_gain=3.21, out_vpp=0.801, thd_db=-58.25
row thd, not met on the schematic: -58.25 dBc (at most -60) at warm_high
"""

CONFIG = """\
include = "signoff/rapsic.toml"

# Hot at the lowest supply
[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 70

[[corner]]
name = "cold"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "warm_low"
process = "sf"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "warm_high"
process = "fs"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
"""


def arguments(folder, corners="hot cold", points=""):
    config = folder / "crossings.toml"
    config.write_text(CONFIG)
    logs = folder / "logs"
    logs.mkdir(exist_ok=True)
    return [
        "--config", str(config), "--runs", str(logs), "--corners", corners, "--benches", "thd gm_cmfb",
        "--points", points, "--doc", str(folder / "crossings.md"),
    ]


def write_logs(folder, **logs):
    (folder / "logs").mkdir(exist_ok=True)
    for name, text in logs.items():
        (folder / "logs" / f"{name}.log").write_text(text)


def test_figures_and_verdicts_are_read():
    print("reading the sim log of two benches at one crossing")
    figures, runs, verdicts = crossings.read_log(COLD_LOG, BENCHES, "cold")
    assert figures[("thd", "cold")]["thd_db"] == -55.5
    assert figures[("gm_cmfb", "cold")]["pm_deg"] == -12.5
    assert figures[("gm_cmfb", "cold")]["ugf_hz"] == pytest.approx(3e5)
    assert verdicts[("thd", "cold")].startswith("row thd, not met")
    assert runs[("thd", "cold")].startswith("thd cold:")
    assert crossings.missing_runs(figures, BENCHES, ["cold"]) == []


def test_crossings_keep_their_own_figures_in_either_order(tmp_path):
    for first, second in (("hot", "cold"), ("cold", "hot")):
        write_logs(tmp_path, hot=HOT_LOG, cold=COLD_LOG)
        crossings.main(arguments(tmp_path, f"{first} {second}"))
        text = (tmp_path / "crossings.md").read_text()
        header = f"| Figure | {first} | {second} |"
        assert header in text
        hot, cold = "-64", "-55.5"
        expected = f"| thd_db | {hot} | {cold} |" if first == "hot" else f"| thd_db | {cold} | {hot} |"
        assert expected in text


def test_run_of_another_crossing_is_not_taken():
    figures, _, _ = crossings.read_log(HOT_LOG, BENCHES, "cold")
    assert crossings.missing_runs(figures, BENCHES, ["cold"]) == [("thd", "cold"), ("gm_cmfb", "cold")]


def test_run_without_figures_is_missing():
    text = COLD_LOG.replace("gm_cmfb cold: pm_deg=-12.5, ugf_hz=3e5", "gm_cmfb cold: ngspice: Timestep too small")
    figures, runs, _ = crossings.read_log(text, BENCHES, "cold")
    assert crossings.missing_runs(figures, BENCHES, ["cold"]) == [("gm_cmfb", "cold")]
    assert runs[("gm_cmfb", "cold")].endswith("Timestep too small")


def test_garbled_figures_count_as_none():
    text = HOT_LOG.replace("thd hot: probe_gain=4.7593, out_vpp=0.7994, thd_db=-64", "thd hot: probe_gain=four, thd_db")
    figures, _, _ = crossings.read_log(text, BENCHES, "hot")
    assert crossings.missing_runs(figures, BENCHES, ["hot"]) == [("thd", "hot")]


def test_corner_reasons_come_from_the_comments(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    table = crossings.corner_table(config, ["cold", "hot"])
    assert [name for name, _, _ in table] == ["cold", "hot"]
    assert table[1][2] == "Hot at the lowest supply"
    assert table[0][2] == ""
    assert table[0][1]["vdd"] == 1.98
    with pytest.raises(ValueError):
        crossings.corner_table(config, ["hot", "nowhere"])


def test_doc_holds_every_figure_and_failure(tmp_path):
    write_logs(tmp_path, hot=HOT_LOG, cold=COLD_LOG.replace("gm_cmfb cold: pm_deg=-12.5, ugf_hz=3e5\n", ""))
    with pytest.raises(SystemExit) as stop:
        crossings.main(arguments(tmp_path))
    assert stop.value.code == 1
    text = (tmp_path / "crossings.md").read_text()
    assert text.splitlines()[0].startswith("<!-- Generated by `make crossings`")
    assert "| thd_db | -64 | -55.5 |" in text
    assert "| pm_deg | 88.66 | - |" in text
    assert "At cold the run printed no figure" in text
    assert "| cold | row thd, not met on the schematic: -55.5 dBc (at most -60) at cold |" in text


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, hot=HOT_LOG)
    with pytest.raises(SystemExit) as stop:
        crossings.main(arguments(tmp_path))
    assert stop.value.code == 1


def test_empty_log_folder_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        crossings.main(arguments(tmp_path))
    assert "no sim log" in str(stop.value)


def test_range_points_read_from_their_own_logs(tmp_path):
    print("reading thd at two range points beside the two crossings")
    write_logs(tmp_path, hot=HOT_LOG, cold=COLD_LOG, warm_low=WARM_LOW_LOG, warm_high=WARM_HIGH_LOG)
    crossings.main(arguments(tmp_path, points="warm_low warm_high"))
    text = (tmp_path / "crossings.md").read_text()
    assert "| warm_low | sf | 27 C | 1.8 V | low | 5.12 | 0.8 | -63.5 | met on the schematic |" in text
    assert "| warm_high | fs | 27 C | 1.8 V | high | 3.21 | 0.801 | -58.25 | not met on the schematic |" in text
    assert "| hot | ff | 70 C | 1.62 V | typical | 4.759 | 0.7994 | -64 | met on the schematic |" in text
    assert "thd_db spans -64 (hot) to -55.5 (cold)." in text
    assert "probe_gain spans 3.21 (warm_high) to 5.12 (warm_low)." in text


def test_range_extremes_in_either_order(tmp_path):
    for first, second in (("warm_low", "warm_high"), ("warm_high", "warm_low")):
        write_logs(tmp_path, hot=HOT_LOG, cold=COLD_LOG, warm_low=WARM_LOW_LOG, warm_high=WARM_HIGH_LOG)
        crossings.main(arguments(tmp_path, points=f"{first} {second}"))
        text = (tmp_path / "crossings.md").read_text()
        assert "probe_gain spans 3.21 (warm_high) to 5.12 (warm_low)." in text


def test_range_point_without_figure_fails(tmp_path):
    write_logs(tmp_path, hot=HOT_LOG, cold=COLD_LOG, warm_low=WARM_LOW_LOG, warm_high="thd warm_high: ngspice: Timestep too small\n")
    with pytest.raises(SystemExit) as stop:
        crossings.main(arguments(tmp_path, points="warm_low warm_high"))
    assert stop.value.code == 1
    text = (tmp_path / "crossings.md").read_text()
    assert "| warm_high | fs | 27 C | 1.8 V | high | - | - | - | no verdict |" in text
    assert "At warm_high the run printed no figure. signoff printed: thd warm_high: ngspice: Timestep too small" in text


def test_summary_line_of_several_corners_is_no_verdict():
    text = "row thd, met on the schematic: -61 dBc (at most -60) at warm_low; 2 values from -63 to -61\n"
    _, _, verdicts = crossings.read_log(text, BENCHES, ["warm_low", "warm_high"])
    assert verdicts == {}


def test_included_corners_are_found(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    table = crossings.corner_table(config, ["tt", "hot"])
    assert table[0][1]["process"] == "tt"
    assert table[1][1]["vdd"] == 1.62
