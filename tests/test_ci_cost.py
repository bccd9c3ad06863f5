"""Tests of the CI cost tables"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cost = load("ci_cost")
watch = load("cpu_watch")


def test_folder_key_cuts_after_the_corner():
    top = Path("/work/p")
    assert watch.folder_key("/work/p/build/signoff/rapsic/spec/yield/ss_cold_sample_3/offset", top) == "rapsic/spec/yield/ss_cold_sample_3"
    assert watch.folder_key("/work/p/build/signoff/ota/faults/1/x", top) == "ota/faults/1"
    assert watch.folder_key("/elsewhere", top) == "(outside the project)"


def test_summary_adds_corners_and_keeps_the_unsampled_rest(tmp_path):
    table = tmp_path / "cpu.tsv"
    table.write_text("# whole command: 100.0 s of CPU, 90.0 s of it in sampled processes\nfolder\tcommand\tcpu_s\n"
                     "rapsic/spec/alias/tt\tngspice\t30.0\nrapsic/spec/alias/ss_cold\tngspice\t20.0\n"
                     "sampler/spec/alias/tt\tngspice\t15.0\nrapsic/spec/thd/tt\tngspice\t25.0\n")
    whole, rows = cost.read_table(table)
    totals = cost.summarise(whole, rows)
    assert whole == 100.0
    assert totals["rapsic alias"] == pytest.approx(50.0)
    assert totals["sampler alias"] == pytest.approx(15.0)
    assert list(totals)[0] == "rapsic alias"
    assert totals["unsampled (short processes)"] == pytest.approx(10.0)


def test_unequal_benches_sort_largest_first_in_both_orders(tmp_path):
    for first, second in (("a", "b"), ("b", "a")):
        table = tmp_path / f"{first}.tsv"
        sizes = {"a": 5.0, "b": 7.0}
        table.write_text("# whole command: 12.0 s\n"
                         f"rapsic/spec/{first}/tt\tngspice\t{sizes[first]}\nrapsic/spec/{second}/tt\tngspice\t{sizes[second]}\n")
        totals = cost.summarise(*cost.read_table(table))
        assert list(totals)[:2] == ["rapsic b", "rapsic a"]


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(SystemExit):
        cost.read_table(tmp_path / "none.tsv")
    garbled = tmp_path / "garbled.tsv"
    garbled.write_text("# whole command: 5.0 s\nrapsic/spec/a/tt ngspice 5\n")
    with pytest.raises(SystemExit):
        cost.read_table(garbled)
    headless = tmp_path / "headless.tsv"
    headless.write_text("rapsic/spec/a/tt\tngspice\t5.0\n")
    with pytest.raises(SystemExit):
        cost.read_table(headless)
