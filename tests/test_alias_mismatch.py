"""Tests of the alias runs on mismatch seeds"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


script = load("alias_mismatch", ROOT / "scripts" / "alias_mismatch.py")
bench = load("alias_bench", ROOT / "benches" / "alias.py")

LOG = """\
alias deck, mismatch seed 2
reading the held samples
gain = 4.0611
even_odd_gain_pct = 0.0312
rejection_48_db = 52.31
rejection_52_db = 52.60
rejection_db = 52.31
"""


def test_figures_are_read_once_each(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    figures = script.read_figures(log)
    assert figures == {"rejection_48_db": 52.31, "rejection_52_db": 52.60, "gain": 4.0611, "even_odd_gain_pct": 0.0312}


@pytest.mark.parametrize("text", [
    LOG.replace("rejection_52_db = 52.60\n", ""),
    LOG + "gain = 4.1\n",
    LOG.replace("gain = 4.0611", "gain = nan"),
])
def test_missing_doubled_or_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SystemExit):
        script.read_figures(log)
    with pytest.raises(SystemExit):
        script.read_figures(tmp_path / "absent.log")


def test_configuration_adds_a_bench_per_seed(tmp_path):
    path = tmp_path / "alias_mismatch.toml"
    script.write_config(path, [3, 7])
    text = path.read_text()
    assert text.startswith(script.CONFIG.read_text())
    assert re.findall(r'name = "(alias_\w+)"', text) == ["alias_nominal", "alias_seed_3", "alias_seed_7"]
    assert 'command = "python3 benches/alias.py --run --seed 7"' in text
    assert 'command = "python3 benches/alias.py --run"\n' in text


def test_command_stimulus_follows_the_deck():
    # each tone starts where the deck's does, 27 us after time zero plus its interval
    tones = bench.stimulus()
    expected = [(0.1, 1e3, 467e-6, 967e-6), (0.1, 48e3, 967e-6, 1467e-6), (0.1, 52e3, 1467e-6, 1967e-6)]
    assert len(tones) == len(expected)
    for tone, want in zip(tones, expected):
        assert tone == pytest.approx(want)
    deck = (ROOT / "benches" / "alias.sp").read_text()
    assert "t_ref={t_w0+440u} t_a48={t_w0+940u} t_a52={t_w0+1440u} t_end={t_w0+1940u}" in deck
    assert ".param amp=0.1" in deck and bench.AMPLITUDE == 0.1


def sourced_channel(path, reference=0.4, alias48=0.001, alias52=0.002, vdd=1.8):
    """A wrdata file of the sourced alias deck: tones from the bench's start after window 0 at 12 us, cal_done high."""
    # count on a 0.1 us grid in whole steps, so every gate edge falls on the same phase
    window0 = 12e-6
    step = np.arange(16120)
    time = step * 0.1e-6
    valid = np.where((step >= 270) & ((step - 270) % 200 < 100), vdd, 0.0)
    gate = np.where((step >= 280) & ((step - 280) % 200 < 20), vdd, 0.0)
    starts = [window0 + bench.SOURCED_REFERENCE_START + 500e-6 * k for k in range(3)]
    difference = np.zeros(time.size)
    vdiff = np.zeros(time.size)
    for start, amplitude, freq, tone in zip(starts, (reference, alias48, alias52), (1e3, 2e3, 2e3), (1e3, 48e3, 52e3)):
        inside = (time >= start) & (time < start + 500e-6)
        difference[inside] = amplitude * np.sin(2 * np.pi * freq * (time[inside] - start) + 0.3)
        vdiff[inside] = 0.1 * np.sin(2 * np.pi * tone * (time[inside] - start))
    columns = []
    for wave in (0.9 + difference / 2, 0.9 - difference / 2, gate, valid, np.full(time.size, vdd), vdiff):
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def test_sourced_run_reads_its_own_intervals(tmp_path, capsys):
    sourced_channel(tmp_path / "channel.txt")
    bench.analyse(tmp_path, 1.8, sourced=True)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["rejection_48_db"]) == pytest.approx(20 * np.log10(400), abs=0.05)
    assert float(printed["rejection_52_db"]) == pytest.approx(20 * np.log10(200), abs=0.05)
    assert float(printed["gain"]) == pytest.approx(4.0, rel=0.01)
    assert "cal_done_us" not in printed


def test_sourced_run_read_as_a_channel_run_fails(tmp_path):
    # cal_done never rises in the sourced deck, so the channel deck's reading refuses it
    sourced_channel(tmp_path / "channel.txt")
    with pytest.raises(SystemExit, match="cal_done"):
        bench.analyse(tmp_path, 1.8)


def test_sourced_deck_follows_the_post_script():
    deck = (ROOT / "benches" / "alias_sourced.sp").read_text()
    shift = bench.SOURCED_REFERENCE_START - bench.REFERENCE[0]
    edges = [bench.ALIAS_INTERVALS[name][0] + shift for name in ("1", "48", "52")] + [bench.ALIAS_INTERVALS["52"][1] + shift]
    assert ".param t_w0=12u" in deck
    assert "t_ref={t_w0+%.0fu} t_a48={t_w0+%.0fu} t_a52={t_w0+%.0fu} t_end={t_w0+%.0fu}" % tuple(e * 1e6 for e in edges) in deck
    requests = (ROOT / "benches" / "common" / "requests_calibrated.inc").read_text()
    stop = float(re.search(r"up to (\d+) us", requests).group(1)) * 1e-6
    assert stop >= 12e-6 + edges[-1]
