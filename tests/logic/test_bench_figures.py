"""Tests of the figure parsing of the logic benches"""

import importlib.util
import shutil
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[2] / "benches/logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

NAMES = ("checks", "failures")
OUTPUT = "calibration 1 sweep 0: offset -51.70 mV, trim 31 (expected 31), 44 cycles, ok\nchecks = 49\nfailures = 3\n"


def test_figures_read_in_either_order():
    assert logic_bench.parse_figures(OUTPUT, NAMES) == {"checks": 49, "failures": 3}
    swapped = "failures = 49\nchecks = 3\n"
    assert logic_bench.parse_figures(swapped, NAMES) == {"checks": 3, "failures": 49}


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="failures"):
        logic_bench.parse_figures("checks = 49\n", NAMES)
    with pytest.raises(ValueError):
        logic_bench.parse_figures("", NAMES)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures = 3 more", "failures =", "failures=3"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError, match="unparsed"):
        logic_bench.parse_figures(f"checks = 49\n{line}\n", NAMES)


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="twice"):
        logic_bench.parse_figures(OUTPUT + "failures = 0\n", NAMES)


def test_broken_source_and_fatal_run_fail(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog is not installed")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  assign = 1;\nendmodule\n")
    with pytest.raises(SystemExit):
        logic_bench.compile_bench(tmp_path / "broken.vvp", [str(broken)])
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal;\n  initial begin\n    $display(\"failures = 0\");\n    $fatal(1, \"stop\");\n  end\nendmodule\n")
    logic_bench.compile_bench(tmp_path / "fatal.vvp", [str(fatal)])
    with pytest.raises(SystemExit):
        logic_bench.simulate(tmp_path / "fatal.vvp", NAMES)
