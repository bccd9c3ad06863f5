"""Capacitor totals of the extracted sampler"""

import re

# cap_mim_m3_1 at nominal: 2 fF/um2 over the drawn size grown by 0.15 um (the kit's model card)
MIM_DENSITY_F_PER_UM2 = 2e-15
MIM_GROWTH_UM = 0.15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# top-plate and bottom-plate nodes of each capacitor, {s} standing for the side
CAPACITORS = {
    "CA": ("ca_{s}", "vss"),
    "CB": ("cb_{s}", "vss"),
    "OAA": ("oaa_{s}", "vss"),
    "OAB": ("oab_{s}", "vss"),
    "OBA": ("oba_{s}", "vss"),
    "OBB": ("obb_{s}", "vss"),
    "CF": ("sum{s}", "cfo_{s}"),
}
HALF_PAIRS = (("OAA", "OAB"), ("OBA", "OBB"))


def spice_number(text):
    """Value of a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def mim_capacitance(width_um, length_um):
    """Nominal capacitance of one cap_mim_m3_1, in farads."""
    if width_um <= 0 or length_um <= 0:
        raise ValueError("a MIM unit needs a positive size")
    return MIM_DENSITY_F_PER_UM2 * (width_um + MIM_GROWTH_UM) * (length_um + MIM_GROWTH_UM)


def parse_extracted(text):
    """MIM units as (top, bottom, farads) and wiring as (node, node, farads) of a flat netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    units, wiring = [], []
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            break
        if not inside:
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if len(words) < 4 or "w" not in params or "l" not in params:
                raise ValueError(f"MIM unit without two nodes and a size: {line}")
            count = spice_number(params.get("m", "1"))
            units.append((words[1], words[2], count * mim_capacitance(spice_number(params["w"]), spice_number(params["l"]))))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"capacitor line is not name, two nodes and a value: {line}")
            wiring.append((words[1], words[2], spice_number(words[3])))
    if not units:
        raise ValueError("the netlist holds no cap_mim_m3_1 unit")
    return units, wiring


def capacitor_totals(units, wiring):
    """Each capacitor's MIM capacitance, its top plate's wiring and their sum, per side."""
    totals = {}
    for side in ("p", "n"):
        for name, plates in CAPACITORS.items():
            top, bottom = (node.format(s=side) for node in plates)
            mim = sum(value for a, b, value in units if (a, b) == (top, bottom))
            if mim == 0:
                raise ValueError(f"no MIM unit between {top} and {bottom}")
            # a grounded capacitor counts everything on its top plate, a floating one only what lies across its plates
            if bottom == "vss":
                wire = sum(value for a, b, value in wiring if top in (a, b) and a != b)
            else:
                wire = sum(value for a, b, value in wiring if {a, b} == {top, bottom})
            totals[f"{name}_{side}"] = {"top": top, "mim": mim, "wiring": wire, "total": mim + wire}
    return totals


def ratio_error(first, second):
    """Relative difference of two capacitances against their mean, as a magnitude."""
    if first <= 0 or second <= 0:
        raise ValueError("capacitances must be positive")
    return abs(first - second) / ((first + second) / 2)


def worst_ratios(totals):
    """Largest ratio error between overlap halves and between the p and n sides, with the pair named."""
    halves = max((ratio_error(totals[f"{a}_{side}"]["total"], totals[f"{b}_{side}"]["total"]), f"{a}_{side}/{b}_{side}") for a, b in HALF_PAIRS for side in "pn")
    sides = max((ratio_error(totals[f"{name}_p"]["total"], totals[f"{name}_n"]["total"]), f"{name}_p/{name}_n") for name in CAPACITORS)
    return halves, sides


def coupling(wiring, first, second):
    """Total wiring capacitance between two nodes, in farads."""
    if first == second:
        raise ValueError("a coupling needs two different nodes")
    return sum(value for a, b, value in wiring if {a, b} == {first, second})


def output_plate_couplings(wiring):
    """Coupling of CA's and CB's top plates to Cf's output plate on the same side, per side."""
    return {f"{name}_{side}": coupling(wiring, f"{name.lower()}_{side}", f"cfo_{side}") for side in "pn" for name in ("CA", "CB")}


def worst_differences(totals, wiring):
    """Largest CA to CB difference of output-plate coupling and largest wiring difference of overlap halves, in farads, with the pair named."""
    plates = output_plate_couplings(wiring)
    centre = max((abs(plates[f"CA_{side}"] - plates[f"CB_{side}"]), f"CA_{side}/CB_{side}") for side in "pn")
    halves = max((abs(totals[f"{a}_{side}"]["wiring"] - totals[f"{b}_{side}"]["wiring"]), f"{a}_{side}/{b}_{side}") for a, b in HALF_PAIRS for side in "pn")
    return centre, halves
