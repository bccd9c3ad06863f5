"""Tests of the logic's requests as sources, against the logic itself"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rapsic import channel_deck
from rapsic.logic_sources import REQUEST_DELAY, REQUESTS, reset_levels, schedule, sources

ROOT = Path(__file__).resolve().parents[1]
# bit order of tests/logic/request_trace.sv
TRACE_ORDER = ["r_int_oa", "r_int_ca", "r_int_ob", "r_int_cb", "r_rd_a", "r_rd_b", "r_rs_a", "r_rs_b", "r_cfr",
               "r_cm", "r_cal", "r_stb", "r_trim0", "r_trim1", "r_trim2", "r_trim3", "r_trim4", "r_half",
               "valid", "cal_done"]
WINDOW0 = 27e-6
# the waiting samples end before the first trial, where trim and half start to move
STOP = 215e-6


@pytest.fixture(scope="module")
def trace(tmp_path_factory):
    """Levels of the logic's outputs after each change, from Icarus."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    image = tmp_path_factory.mktemp("trace") / "trace.vvp"
    sources_sv = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "request_trace", "-o", str(image),
                    str(ROOT / "tests/logic/request_trace.sv"), *sources_sv], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    changes = []
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\d+) ([01]{20})", line.strip())
        if found:
            bits = found.group(2)[::-1]
            changes.append((int(found.group(1)) * 1e-12, {name: int(bits[k]) for k, name in enumerate(TRACE_ORDER)}))
    assert len(changes) > 40, result.stdout[-500:]
    return changes


def levels_at(changes, time):
    """Levels in force at `time` in a list of (time, levels)."""
    current = None
    for at, state in changes:
        if at > time:
            break
        current = state
    return current


def test_schedule_matches_the_logic_through_the_waiting_samples(trace):
    edges = [(7e-6, True), (12e-6, False), (17e-6, True), (22e-6, False)]
    events = schedule(WINDOW0, STOP, edges)
    checked = 0
    for at, state in events[1:]:
        # compare half a window after each edge, where both have settled
        probe = at + 2.5e-6
        if probe > STOP:
            break
        logic = levels_at(trace, probe)
        assert logic == state, f"at {probe * 1e6:.1f} us: logic {logic}, sources {state}"
        checked += 1
    assert checked > 40


def test_strobes_only_in_even_windows_first_half():
    events = schedule(0.0, 80e-6)
    strobe_starts = [at for (at, state), (_, before) in zip(events[1:], events[:-1]) if state["r_stb"] and not before["r_stb"]]
    assert strobe_starts == pytest.approx([0.0, 20e-6, 40e-6, 60e-6, 80e-6])


def test_sources_ramp_after_the_delay():
    events = [(0.0, reset_levels(False)), (10e-6, reset_levels(True))]
    text = sources(events, vdd="1.8")
    line = next(line for line in text.splitlines() if line.startswith("Vr_cm "))
    begin = (10e-6 + REQUEST_DELAY) * 1e9
    assert f"{begin:.3f}n 0 {begin + 1:.3f}n 1.8" in line
    assert len(text.splitlines()) == len(REQUESTS)


def device_lines(deck):
    """Instance lines of the deck that carry a device (X, M, C, R), in order."""
    return [line.split()[0].lower() + " " + " ".join(line.split()[1:]) for line in deck.splitlines()
            if line[:1] and line[0].upper() in "XMCR"]


def test_offset_deck_keeps_every_device_line_in_order(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    full = channel_deck.channel_deck("full", [], 100e-6, seed=3)
    short = channel_deck.offset_deck("short", 60e-6, seed=3)
    assert device_lines(full) == device_lines(short)
    assert ".option seed=3" in short and ".param MC_MM_SWITCH=1" in short
    assert "d_cosim" in full and "d_cosim" not in short
    assert ".options klu" in short and ".options klu" in full
    tones = channel_deck.sourced_deck("tones", [(0.1, 1e3, None, None)], 60e-6, calibrating=False)
    assert ".options klu" in tones and "SIN(0 0.1 1000 0)" in tones
    # no behavioural source of time, on which KLU stalls
    assert not re.search(r"(?m)^B", full + short + tones)
    assert ".ic v(xcore.cm1)=1.8000 v(xcore.cm1_b)=0.0000 v(xcore.cm2)=1.8000 v(xcore.cm2_b)=0.0000" in short


def test_channel_core_fails_on_a_missing_cell_or_an_extra_include(tmp_path, monkeypatch):
    core = (ROOT / "benches/common/channel_core.inc").read_text()
    for broken in (core.replace(".include $ROOT/cells/gm.spice\n", ""),
                   core + ".include $ROOT/benches/common/logic.inc\n"):
        (tmp_path / "benches/common").mkdir(parents=True, exist_ok=True)
        (tmp_path / "benches/common/channel_core.inc").write_text(broken)
        monkeypatch.setattr(channel_deck, "ROOT", tmp_path)
        with pytest.raises(SystemExit):
            channel_deck.channel_core()


def test_running_schedule_matches_the_logic_after_the_search(trace):
    # comp stays low in the trace, so every trial bit is kept and the code ends at 11111
    events = schedule(WINDOW0, 590e-6, calibrating=False, trim=0b11111, half=0)
    checked = 0
    for at, state in events[1:]:
        probe = at + 2.5e-6
        if probe < WINDOW0 + 430e-6 or probe > 590e-6:
            continue
        assert levels_at(trace, probe) == state, f"at {probe * 1e6:.1f} us"
        checked += 1
    assert checked > 20
