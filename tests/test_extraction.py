"""Tests of the extracted capacitor totals"""

import pytest

from rapsic.extraction import (capacitor_totals, coupling, mim_capacitance, output_plate_couplings, parse_extracted, ratio_error,
                               spice_number, worst_differences, worst_ratios)

UNIT = mim_capacitance(30.47, 30.47)


def netlist(extra=(), skip=()):
    lines = [".subckt sampler vss sump sumn"]
    count = 0
    for side in "pn":
        for top, bottom, units in (("ca", "vss", 4), ("cb", "vss", 4), ("oaa", "vss", 2), ("oab", "vss", 2), ("oba", "vss", 2), ("obb", "vss", 2), ("sum", "cfo", 4)):
            top = f"sum{side}" if top == "sum" else f"{top}_{side}"
            bottom = bottom if bottom == "vss" else f"{bottom}_{side}"
            if top in skip:
                continue
            for _ in range(units):
                count += 1
                lines.append(f"X{count} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=30.47 w=30.47")
    lines += [f"Cw{k} {a} {b} {value}" for k, (a, b, value) in enumerate(extra)]
    lines.append("X99 vss vss sky130_fd_pr__cap_mim_m3_1 l=30.47\n+ w=30.47")
    lines.append(".ends")
    return "\n".join(lines)


def test_unit_is_the_planned_1p875():
    assert UNIT == pytest.approx(1.875e-12, rel=1e-3)


def test_totals_and_half_error():
    # 1% of OAA_p added as wiring to vss
    totals = capacitor_totals(*parse_extracted(netlist(extra=[("oaa_p", "vss", "37.5f")])))
    assert totals["CA_p"]["mim"] == pytest.approx(4 * UNIT)
    assert totals["OAA_p"]["wiring"] == pytest.approx(37.5e-15)
    assert totals["CF_n"]["top"] == "sumn"
    floating = capacitor_totals(*parse_extracted(netlist(extra=[("sump", "cfo_p", "45f"), ("sump", "vss", "200f")])))
    assert floating["CF_p"]["wiring"] == pytest.approx(45e-15)
    (halves, pair), (sides, side_pair) = worst_ratios(totals)
    assert halves == pytest.approx(37.5e-15 / (2 * UNIT + 18.75e-15), rel=1e-6)
    assert pair == "OAA_p/OAB_p"
    assert sides == pytest.approx(halves) and side_pair == "OAA_p/OAA_n"


def test_worst_is_picked_in_either_order():
    small = [("obb_n", "vss", "10f")]
    large = [("oab_p", "vss", "40f")]
    for extra in (small + large, large + small):
        (halves, pair), _ = worst_ratios(capacitor_totals(*parse_extracted(netlist(extra=extra))))
        assert pair == "OAA_p/OAB_p"
        assert halves == pytest.approx(40e-15 / (2 * UNIT + 20e-15), rel=1e-6)


def test_ratio_error_is_a_magnitude():
    assert ratio_error(1.02, 1.0) == pytest.approx(ratio_error(1.0, 1.02))
    assert ratio_error(2.0, 1.0) == pytest.approx(2 / 3)


def test_missing_and_garbled_input_fail():
    with pytest.raises(ValueError):
        capacitor_totals(*parse_extracted(netlist(skip=("obb_n",))))
    with pytest.raises(ValueError):
        parse_extracted(netlist(extra=[("ca_p", "vss", "1.2.3f")]))
    with pytest.raises(ValueError):
        parse_extracted(netlist(extra=[("ca_p", "vss", "12 f")]))
    with pytest.raises(ValueError):
        parse_extracted(".subckt sampler a b\nR1 a b 1k\n.ends")
    with pytest.raises(ValueError):
        spice_number("x1p")
    assert spice_number("2.5p") == pytest.approx(2.5e-12)
    assert spice_number("1meg") == pytest.approx(1e6)


def test_output_plate_and_half_wiring_differences():
    extra = [("ca_p", "cfo_p", "26f"), ("cb_p", "cfo_p", "14f"), ("cfo_p", "ca_p", "1f"), ("ca_n", "cfo_n", "20f"), ("cb_n", "cfo_n", "18f"),
             ("oba_n", "vss", "321.6f"), ("obb_n", "vss", "300.9f"), ("oaa_p", "vss", "5f")]
    units, wiring = parse_extracted(netlist(extra=extra))
    plates = output_plate_couplings(wiring)
    assert plates["CA_p"] == pytest.approx(27e-15)
    assert plates["CB_n"] == pytest.approx(18e-15)
    (centre, centre_pair), (halves, half_pair) = worst_differences(capacitor_totals(units, wiring), wiring)
    assert centre == pytest.approx(13e-15) and centre_pair == "CA_p/CB_p"
    assert halves == pytest.approx(20.7e-15) and half_pair == "OBA_n/OBB_n"


def test_larger_difference_wins_in_either_order():
    small = [("cb_p", "cfo_p", "3f")]
    large = [("ca_n", "cfo_n", "8f")]
    for extra in (small + large, large + small):
        units, wiring = parse_extracted(netlist(extra=extra))
        (centre, pair), _ = worst_differences(capacitor_totals(units, wiring), wiring)
        assert centre == pytest.approx(8e-15) and pair == "CA_n/CB_n"
    with pytest.raises(ValueError):
        coupling(wiring, "ca_p", "ca_p")
