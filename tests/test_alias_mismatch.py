"""Tests of the alias runs on mismatch seeds"""

import importlib.util
import re
from pathlib import Path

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
    expression = bench.stimulus()
    for start, freq in (("467u", 1000), ("967u", 48000), ("1467u", 52000)):
        assert f"sin(2*pi*{freq}*(time-{start}))" in expression
    assert "time < 1967u" in expression
    deck = (ROOT / "benches" / "alias.sp").read_text()
    assert "t_ref={t_w0+440u} t_a48={t_w0+940u} t_a52={t_w0+1440u} t_end={t_w0+1940u}" in deck
    assert ".param amp=0.1" in deck and bench.AMPLITUDE == 0.1
