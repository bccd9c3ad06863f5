"""Tests of the block simulations behind the model's parameters"""

import math
import shutil

import numpy as np
import pytest

import rapsic.blocks as blocks
from rapsic.blocks import (
    PARAMETERS,
    SimulationError,
    bench_deck,
    expose_nodes,
    fit_tanh,
    open_loop_gain,
    probed_capacitance,
    read_ac,
    run_ngspice,
    sampler_capacitances,
    supply,
    transconductor,
)

FREQUENCY = 100e3
OMEGA = 2 * math.pi * FREQUENCY
HEADER = ".param vdd=1.8\n"

# bias levels from resistors, its current pins left to the deck's sources
FAKE_BIAS = """
.subckt bias vdd vss iref vcmin vcmi vcmo ib_gm ib_ota ib_dac
Rref iref vss 100k
Rtop vdd vcmo 100k
Rmid vcmo vcmin 50k
Rlow vcmin vcmi 10k
Rbot vcmi vss 50k
.ends bias
"""

# plain capacitors of known size behind ideal switches, the n side 0.1 pF larger on CA and Cf
FAKE_SAMPLER = """
.subckt sampler vdd vss gp gn sump sumn outp outn vcmi vcmo int_oa int_oa_b int_ca int_ca_b int_ob int_ob_b
+ int_cb int_cb_b rd_a rd_a_b rd_b rd_b_b rs_a rs_a_b rs_b rs_b_b cfr cfr_b
.model readswitch sw vt=0.9 vh=0 ron=100 roff=1e15
Cgp gp vss 56f
Cca_p ca_p vss 7.5p
Ccb_p cb_p vss 7.5p
Ccoupling_p ca_p cb_p 20f
Coaa_p oaa_p vss 3.75p
Coab_p oab_p vss 3.75p
Coba_p oba_p vss 3.8p
Cobb_p obb_p vss 3.75p
Cf_p sump cfo_p 7.5p
Cfw_p sump outn 10f
Csum_p sump vss 150f
Rout_p cfo_p outn 1k
Sca_p ca_p sump rd_a vss readswitch
Soab_p oab_p sump rd_a vss readswitch
Soba_p oba_p sump rd_a vss readswitch
Scb_p cb_p sump rd_b vss readswitch
Sobb_p obb_p sump rd_b vss readswitch
Soaa_p oaa_p sump rd_b vss readswitch
Cgn gn vss 58f
Cca_n ca_n vss 7.6p
Ccb_n cb_n vss 7.5p
Ccoupling_n ca_n cb_n 20f
Coaa_n oaa_n vss 3.75p
Coab_n oab_n vss 3.75p
Coba_n oba_n vss 3.8p
Cobb_n obb_n vss 3.75p
Cf_n sumn cfo_n 7.6p
Cfw_n sumn outp 10f
Csum_n sumn vss 150f
Rout_n cfo_n outp 1k
Sca_n ca_n sumn rd_a vss readswitch
Soab_n oab_n sumn rd_a vss readswitch
Soba_n oba_n sumn rd_a vss readswitch
Scb_n cb_n sumn rd_b vss readswitch
Sobb_n obb_n sumn rd_b vss readswitch
Soaa_n oaa_n sumn rd_b vss readswitch
.ends sampler
"""


def fake_gm(gm, vrange):
    """A transconductor cell that pushes gm vrange tanh(v/vrange), split between its outputs."""
    amplitude = gm * vrange / 2
    return f"""
.subckt gm vdd vss inp inn outp outn vcmin vcmi ib ser ser_b sh sh_b cm_sense cm_gate
Bp vss outp I={amplitude}*tanh((v(inp)-v(inn))/{vrange})
Bn vss outn I={-amplitude}*tanh((v(inp)-v(inn))/{vrange})
Rsense cm_sense vss 1meg
Rgate cm_gate vss 1meg
Rib ib vss 1meg
Cop outp vss 61f
Con outn vss 63f
.ends gm
"""


@pytest.fixture
def spice_init(tmp_path, monkeypatch):
    """A start-up folder for ngspice with one thread, as signoff provides."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


def ac_currents(**capacitances):
    """Probe currents at FREQUENCY for the driven (negative) and coupled (positive) capacitances."""
    return {name: 1j * OMEGA * value for name, value in capacitances.items()}


# capacitance from probe currents

def test_total_and_coupling_of_a_driven_node():
    currents = ac_currents(ca=-7.5e-12, cb=20e-15, sum=2e-15)
    total, couplings = probed_capacitance(FREQUENCY, currents, ["ca"])
    assert total == pytest.approx(7.5e-12, rel=1e-9)
    assert couplings == pytest.approx({"cb": 20e-15, "sum": 2e-15}, rel=1e-9)


def test_driven_probes_add_up():
    currents = ac_currents(sum=-7.65e-12, ca=-7.5e-12, out=-1e-12, other=5e-15)
    total, couplings = probed_capacitance(FREQUENCY, currents, ["sum", "ca", "out"])
    assert total == pytest.approx(16.15e-12, rel=1e-9)
    assert list(couplings) == ["other"]


def test_frequency_scales_the_figure():
    currents = ac_currents(ca=-7.5e-12)
    total, _ = probed_capacitance(2 * FREQUENCY, currents, ["ca"])
    assert total == pytest.approx(3.75e-12, rel=1e-9)


def test_current_of_the_wrong_sign_is_refused():
    with pytest.raises(ValueError, match="positive"):
        probed_capacitance(FREQUENCY, ac_currents(ca=7.5e-12), ["ca"])


def test_conducting_node_is_refused():
    currents = ac_currents(ca=-7.5e-12)
    currents["ca"] += 1e-3
    with pytest.raises(ValueError, match="in phase"):
        probed_capacitance(FREQUENCY, currents, ["ca"])


def test_output_conductance_passes_only_where_allowed():
    currents = ac_currents(ca=-7.5e-12)
    currents["ca"] += 0.1 * abs(currents["ca"])
    with pytest.raises(ValueError, match="in phase"):
        probed_capacitance(FREQUENCY, currents, ["ca"])
    total, _ = probed_capacitance(FREQUENCY, currents, ["ca"], conductance=0.25)
    assert total == pytest.approx(7.5e-12)


def test_missing_probe_or_bad_frequency_is_refused():
    with pytest.raises(ValueError, match="driven"):
        probed_capacitance(FREQUENCY, ac_currents(ca=-7.5e-12), ["cb"])
    with pytest.raises(ValueError, match="frequency"):
        probed_capacitance(0.0, ac_currents(ca=-7.5e-12), ["ca"])
    with pytest.raises(ValueError, match="finite"):
        probed_capacitance(FREQUENCY, {"ca": complex("nan")}, ["ca"])


# AC data files

def test_read_ac_of_two_vectors(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e5 0 -4.7e-06 1e5 1e-12 6.3e-09\n")
    frequency, vectors = read_ac(path, ["ca", "cb"])
    assert frequency[0] == 1e5
    assert vectors["ca"][0] == -4.7e-06j
    assert vectors["cb"][0] == 1e-12 + 6.3e-09j


def test_read_ac_refuses_garbled_or_missing_data(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1e5 0 -4.7e-06 1e5 1e-12\n")
    with pytest.raises(ValueError, match="columns"):
        read_ac(path, ["ca", "cb"])
    path.write_text(" 1e5 0 -4.7e-06 2e5 1e-12 6.3e-09\n")
    with pytest.raises(ValueError, match="frequency axis"):
        read_ac(path, ["ca", "cb"])
    path.write_text(" 1e5 0 nan\n")
    with pytest.raises(ValueError, match="finite"):
        read_ac(path, ["ca"])
    with pytest.raises(OSError):
        read_ac(tmp_path / "none.txt", ["ca"])


# tanh fit

def tanh_curve(gm, vrange, offset=0.0, square=0.0):
    voltage = np.arange(-0.2, 0.2001, 0.005)
    return voltage, gm * vrange * np.tanh(voltage / vrange) + offset + square * voltage**2


@pytest.mark.parametrize("vrange", [0.25, 0.5, 1.4])
def test_fit_recovers_a_known_tanh(vrange):
    voltage, current = tanh_curve(1.5e-6, vrange)
    gm, fitted, rms = fit_tanh(voltage, current)
    assert gm == pytest.approx(1.5e-6, rel=1e-4)
    assert fitted == pytest.approx(vrange, rel=2e-3)
    assert rms < 1e-4 * np.abs(current).max()


def test_offset_and_even_order_leave_the_fit_alone():
    gm, vrange, _ = fit_tanh(*tanh_curve(1.5e-6, 0.5, offset=40e-9, square=2e-6))
    assert gm == pytest.approx(1.5e-6, rel=1e-4)
    assert vrange == pytest.approx(0.5, rel=2e-3)


def test_fit_keeps_the_sign_and_any_order():
    voltage, current = tanh_curve(-1.5e-6, 0.5)
    gm, vrange, _ = fit_tanh(voltage[::-1], current[::-1])
    assert gm == pytest.approx(-1.5e-6, rel=1e-4)
    assert vrange == pytest.approx(0.5, rel=2e-3)


def test_fit_refuses_a_short_straight_or_expanding_sweep():
    voltage, current = tanh_curve(1.5e-6, 0.5)
    short = np.abs(voltage) <= 0.1
    with pytest.raises(ValueError, match="less than"):
        fit_tanh(voltage[short], current[short])
    with pytest.raises(ValueError, match="no compression"):
        fit_tanh(voltage, 1.5e-6 * voltage)
    with pytest.raises(ValueError, match="no compression"):
        fit_tanh(voltage, 1.5e-6 * 0.5 * np.sinh(voltage / 0.5))


def test_fit_refuses_garbled_input():
    voltage, current = tanh_curve(1.5e-6, 0.5)
    with pytest.raises(ValueError, match="matching"):
        fit_tanh(voltage, current[:-1])
    current[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        fit_tanh(voltage, current)
    with pytest.raises(ValueError, match="does not move"):
        fit_tanh(voltage, np.zeros_like(voltage))


# OTA gain

def test_open_loop_gain_of_known_phasors():
    assert open_loop_gain(1.9 + 0j, 1e-3 + 0j) == pytest.approx(1900)
    with pytest.raises(ValueError, match="against"):
        open_loop_gain(-1.9 + 0j, 1e-3 + 0j)
    with pytest.raises(ValueError, match="phase"):
        open_loop_gain(1.9 + 0.5j, 1e-3 + 0j)
    with pytest.raises(ValueError, match="no input"):
        open_loop_gain(1.9 + 0j, 0j)


# decks

def test_expose_nodes_adds_inner_nodes_as_ports():
    netlist = expose_nodes(FAKE_SAMPLER, "sampler", ["ca_p", "cfo_n"])
    lines = netlist.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt sampler"))
    assert lines[start + 2] == "+ ca_p cfo_n"
    with pytest.raises(ValueError, match="no nodes"):
        expose_nodes(FAKE_SAMPLER, "sampler", ["ca_x"])
    with pytest.raises(ValueError, match="found 0"):
        expose_nodes(FAKE_BIAS, "sampler", ["ca_p"])


def test_bench_decks_have_titles_and_no_includes():
    title, body = bench_deck("comparator_offset")
    assert title == "Comparator input offset from two input ramps"
    assert "wrdata comparator_offset.txt" in body
    title, body = bench_deck("dac_step")
    assert title == "Trim DAC output step through the OTA readout"
    assert "wrdata dac_step.txt" in body


def test_supply_from_the_header():
    assert supply(".temp 27\n.param vdd=1.62\n") == 1.62
    with pytest.raises(ValueError, match="0 times"):
        supply(".temp 27\n")
    with pytest.raises(ValueError, match="2 times"):
        supply(".param vdd=1.62\n.param vdd=1.8\n")


def test_parameters_are_the_models():
    assert len(PARAMETERS) == len(set(PARAMETERS)) == 20
    assert {"gm", "vrange", "c_f", "c_in", "c_gm", "a0", "offset", "comparator_offset", "dac_half"} <= set(PARAMETERS)


# tiny decks through ngspice

def test_capacitances_of_a_known_array(tmp_path, spice_init):
    figures = sampler_capacitances(HEADER, FAKE_BIAS + FAKE_SAMPLER, tmp_path / "caps")
    assert figures["c_ca_p"] == pytest.approx(7.52e-12, rel=1e-4)
    assert figures["c_ca_n"] == pytest.approx(7.62e-12, rel=1e-4)
    assert figures["c_ca"] == pytest.approx(7.57e-12, rel=1e-4)
    assert figures["c_cb"] == pytest.approx(7.52e-12, rel=1e-4)
    assert figures["c_oa_a"] == pytest.approx(3.75e-12, rel=1e-4)
    assert figures["c_ob_a"] == pytest.approx(3.8e-12, rel=1e-4)
    assert figures["c_f_n"] == pytest.approx(7.61e-12, rel=1e-4)
    assert figures["c_f"] == pytest.approx(7.56e-12, rel=1e-4)
    assert figures["c_in"] == pytest.approx(150e-15, rel=1e-3)
    assert figures["c_gm_sampler_p"] == pytest.approx(56e-15, rel=1e-3)
    assert figures["c_gm_sampler"] == pytest.approx(57e-15, rel=1e-3)


def test_capacitances_fail_without_a_plate(tmp_path, spice_init):
    netlist = FAKE_BIAS + FAKE_SAMPLER.replace("obb_n", "obb_x")
    with pytest.raises(ValueError, match="obb_n"):
        sampler_capacitances(HEADER, netlist, tmp_path / "caps")


def test_transconductor_of_a_known_cell(tmp_path, spice_init):
    figures = transconductor(HEADER, FAKE_BIAS + fake_gm(1.5e-6, 0.6), tmp_path / "gm")
    assert figures["gm"] == pytest.approx(1.5e-6, rel=1e-3)
    assert figures["vrange"] == pytest.approx(0.6, rel=1e-2)
    assert figures["c_gm_cell"] == pytest.approx(62e-15, rel=1e-3)


def test_transconductor_with_crossed_outputs_fails(tmp_path, spice_init):
    with pytest.raises(ValueError, match="falls"):
        transconductor(HEADER, FAKE_BIAS + fake_gm(-1.5e-6, 0.6), tmp_path / "gm")


def test_missing_cell_or_start_up_fails(tmp_path, spice_init, monkeypatch):
    with pytest.raises(SimulationError):
        transconductor(HEADER, FAKE_BIAS, tmp_path / "gm")
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(SimulationError, match="SPICE_USERINIT_DIR"):
        run_ngspice("title\n.end\n", tmp_path / "none", "none")


def test_transconductor_node_adds_its_three_parts(monkeypatch, tmp_path):
    core = tmp_path / "cells/rapsic_core.spice"
    core.parent.mkdir()
    core.write_text(".subckt rapsic_core vss gp gn\nCw_gp gp vss 30f\nCw_gn gn vss 40f\n.ends rapsic_core\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    node = blocks.transconductor_node({"c_gm_cell": 61e-15, "c_gm_sampler": 56e-15})
    assert node == pytest.approx(61e-15 + 56e-15 + 35e-15, rel=1e-9)

    # a wire load given twice, or not at all, is refused
    core.write_text(".subckt rapsic_core vss gp gn\nCw_gp gp vss 30f\nCw_gp gp vss 30f\n.ends rapsic_core\n")
    with pytest.raises(ValueError):
        blocks.transconductor_node({"c_gm_cell": 61e-15, "c_gm_sampler": 56e-15})
