"""OTA layout"""

import sys

import klayout.db as db

import kit
from kit import SD, Pen, finger_row, mim_unit, port, snap, tap_ring, tap_strip, vertical, via1, via2, via3

GAP = 2.4  # between devices of a row, clear of both strap vias
TRACK = 1.0
TIE = 2.0  # tap tie, left of a row's first device
TRUNK_PITCH = 1.4

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcmo", "ib", "trimp", "trimn",
         "cm1", "cm1_b", "cm2", "cm2_b"]
PROBED = ["tail", "ctrl", "vbn"]

# Vertical trunks on fourth metal, inner to outer. Among the nets that reach the
# capacitors, each goes one step further out than the one whose tab lies below it.
LEFT = ["ib", "trimp", "casp", "inp", "vcn", "tail", "sbp", "sap", "outp", "vss"]
RIGHT = ["vcp", "trimn", "casn", "inn", "vbn", "tail", "vcmo", "sbn", "san", "outn", "vdd"]
CENTRE = ["ctrl"]

# capacitors
LOAD = 31.47
SENSE = 9.85
LOAD_VIAS = tuple(round(0.8 + 0.6 * k, 2) for k in range(50))
SENSE_VIAS = tuple(round(0.8 + 0.6 * k, 2) for k in range(14))
STRIP = 1.9


def device(flavour, w, l, gates, columns, straps=None):
    return {"flavour": flavour, "w": w, "l": l, "gates": gates, "columns": columns, "straps": straps}


def nsw(gates, columns):
    # CMFB switches, minimum nfet_01v8_lvt
    return device("nfet_01v8_lvt", 0.42, 0.15, gates, columns, ("cm1", "cm2"))


def psw(gates, columns):
    # CMFB switches, pfet_01v8_lvt has no bin under 0.35 um
    return device("pfet_01v8_lvt", 0.42, 0.35, gates, columns, ("cm1_b", "cm2_b"))


def pair_row(units):
    """Input pair fingers, two to a drain column; A is the inp side into trimn."""
    gates = [None]
    columns = ["tail", "tail"]
    for unit in units:
        gate, drain = ("inp", "trimn") if unit == "A" else ("inn", "trimp")
        gates += [gate, gate]
        columns += [drain, "tail"]
    gates.append(None)
    columns.append("tail")
    straps = ("inp", "inn") if units[0] == "A" else ("inn", "inp")
    # 16 fingers of 6.25 um a side in two rows, common centroid
    return [device("pfet_01v8_lvt", 6.25, 0.5, gates, columns, straps)]


def unit_row(drains):
    """2/4 um PMOS units on ib, sources shared, a dummy at each end."""
    gates = [None] + ["ib"] * (2 * len(drains)) + [None]
    columns = ["vdd", "vdd"]
    for drain in drains:
        columns += [drain, "vdd"]
    columns.append("vdd")
    return [device("pfet_01v8_lvt", 2, 4, gates, columns)]


def sink_row(first, second):
    """Folding sinks, 3.75/12 um fingers, two rows crossed for a common centroid."""
    gates = [None] + ["ctrl"] * 4 + [None]
    columns = ["vss", "vss", first, "vss", second, "vss", "vss"]
    return [device("nfet_01v8", 3.75, 12, gates, columns)]


# Rows from the top down: name, well, devices left to right
ROWS = [
    ("switches_n", "sub", [
        nsw(["cm1", "cm2"], ["vcmo", "sap", "outp"]),
        nsw(["cm1", "cm2"], ["vbn", "sbp", "ctrl"]),
        nsw(["cm2", "cm1"], ["ctrl", "sbn", "vbn"]),
        nsw(["cm2", "cm1"], ["outn", "san", "vcmo"]),
    ]),
    ("switches_p", "vdd", [
        psw(["cm1_b", "cm2_b"], ["vcmo", "sap", "outp"]),
        psw(["cm1_b", "cm2_b"], ["vbn", "sbp", "ctrl"]),
        psw(["cm2_b", "cm1_b"], ["ctrl", "sbn", "vbn"]),
        psw(["cm2_b", "cm1_b"], ["outn", "san", "vcmo"]),
    ]),
    ("cascodes_p", "vdd", [
        device("pfet_01v8_lvt", 4, 1, ["vcp", "vcp"], ["casp", "outp", "casp"]),  # 8/1 in two fingers
        device("pfet_01v8_lvt", 2, 4, ["ib", "ib"], ["ib", "vdd", "vbn"]),  # reference diode and vbn unit
        device("pfet_01v8_lvt", 0.5, 4, ["vcp"], ["vcp", "vdd"]),  # vcp diode
        device("pfet_01v8_lvt", 2, 4, ["ib", None], ["vcn", "vdd", "vdd"]),  # vcn unit, dummy outside
        device("pfet_01v8_lvt", 4, 1, ["vcp", "vcp"], ["casn", "outn", "casn"]),
    ]),
    ("loads", "vdd", unit_row(["casp", "casn", "casn", "casp"])),  # four units a side, common centroid
    ("tail", "vdd", unit_row(["tail"] * 4)),
    ("pair_a", "pair", pair_row("ABBAABBA")),
    ("pair_b", "pair", pair_row("BAABBAAB")),
    ("cascodes_n", "sub", [
        device("nfet_01v8", 4, 2, ["vcn", "vcn"], ["trimp", "outp", "trimp"]),  # 8/2 in two fingers
        device("nfet_01v8", 1.9, 12, ["vbn", "vbn"], ["vbn", "vss", "vcp"]),  # vbn diode and vcp sink
        device("nfet_01v8", 0.42, 14, ["vcn"], ["vcn", "vss"]),  # vcn diode
        device("nfet_01v8", 4, 2, ["vcn", "vcn"], ["trimn", "outn", "trimn"]),
    ]),
    ("sinks_a", "sub", sink_row("trimp", "trimn")),
    ("sinks_b", "sub", sink_row("trimn", "trimp")),
]

# nets in the order their rails are stacked, bottom up
ORDER = ["vss", "vdd", "trimp", "tail", "trimn", "casp", "casn", "outp", "outn", "ib", "vbn", "vcn",
         "vcp", "ctrl", "inp", "inn", "vcmo", "sap", "san", "sbp", "sbn", "cm1", "cm2", "cm1_b", "cm2_b"]


# The drains' drops cross the rails under them, so the second pair row turns
# the drains' rails over to even out their coupling to tail.
RAIL_ORDER = {"pair_b": ["vss", "vdd", "trimn", "tail", "trimp"] + ORDER[5:]}


def length(spec):
    count = len(spec["gates"])
    return count * spec["l"] + (count + 1) * SD


def place(devices):
    """Left ends of the devices, the row centred on the axis."""
    total = sum(length(spec) for spec in devices) + GAP * (len(devices) - 1)
    x = snap(-total / 2)
    starts = []
    for spec in devices:
        starts.append(x)
        x += length(spec) + GAP
    return starts


def draw_devices(pen, devices, starts, top):
    drops = []
    for spec, x0 in zip(devices, starts):
        points, _ = finger_row(pen, x0, top, spec["flavour"], spec["w"], spec["l"],
                               spec["gates"], spec["columns"], spec["straps"])
        drops += points
    return drops


def trunk_xs(net, inner):
    xs = [0.0] if net in CENTRE else []
    if net in LEFT:
        xs.append(-inner - TRUNK_PITCH * LEFT.index(net))
    if net in RIGHT:
        xs.append(inner + TRUNK_PITCH * RIGHT.index(net))
    return xs


def pack(spans, order):
    """Tracks for the rails, lowest first, two rails sharing a track where they do not meet."""
    tracks = []
    assignment = {}
    for net in sorted(spans, key=order.index):
        low, high = spans[net]
        for index, used in enumerate(tracks):
            if all(low > other_high + TRACK or high < other_low - TRACK for other_low, other_high in used):
                used.append((low, high))
                assignment[net] = index
                break
        else:
            tracks.append([(low, high)])
            assignment[net] = len(tracks) - 1
    return assignment, len(tracks)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ota")
    top = Pen(layout, cell)
    scratch_layout = db.Layout()
    scratch_layout.dbu = 0.001
    scratch = Pen(scratch_layout, scratch_layout.create_cell("scratch"))

    # first pass: where every row leaves its nets
    rows = []
    for name, well, devices in ROWS:
        starts = place(devices)
        drops = draw_devices(scratch, devices, starts, 0.0)
        depth = max(spec["w"] for spec in devices)
        left = starts[0]
        right = starts[-1] + length(devices[-1])
        if well != "pair":
            supply = "vss" if well == "sub" else "vdd"
            drops.append((left - TIE, -depth - 1.7, supply))
        rows.append({"name": name, "well": well, "devices": devices, "starts": starts, "drops": drops,
                     "depth": depth, "left": left, "right": right})
    reach = max(max(abs(x) for x, _, _ in row["drops"]) for row in rows)
    inner = snap(max(reach, LOAD + 2.5) + 2.5)

    # ring around the input pair, tied to tail on its left side
    pair_rows = [row for row in rows if row["well"] == "pair"]
    ring_left = min(row["left"] for row in pair_rows) - 2.6
    ring_right = max(row["right"] for row in pair_rows) + 2.6
    tie = (ring_left + 0.3, -pair_rows[0]["depth"] - 1.0)
    pair_rows[0]["drops"].append((*tie, "tail"))

    # second pass, bottom up: rails, then devices on them
    y = 0.0
    previous = None
    rails = {}
    for row in reversed(rows):
        spans = {}
        for x, _, net in row["drops"]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            xs = trunk_xs(net, inner)
            spans[net] = (min([spans[net][0]] + xs), max([spans[net][1]] + xs))
        assignment, count = pack(spans, RAIL_ORDER.get(row["name"], ORDER))

        # slab: tap strip at the bottom, diffusion top above it, rails from the bottom up
        if previous is not None:
            y += 5.0 if "pair" in (row["well"], previous) and row["well"] != previous else 2.0
        bottom = y
        depth = row["depth"]
        diffusion_top = snap(bottom + depth + 2.0)
        row["top"] = diffusion_top
        rail_y = {net: snap(bottom + 0.5 + TRACK * index) for net, index in assignment.items()}
        y = max(diffusion_top + 1.3, bottom + TRACK * count + 0.3)
        row["ceiling"] = y
        previous = row["well"]

        draw_devices(top, row["devices"], row["starts"], diffusion_top)
        if row["well"] != "pair":
            kind = "p" if row["well"] == "sub" else "n"
            tap_y = diffusion_top - depth - 2.0
            tap_strip(top, row["left"] - TIE - 0.6, row["right"] + 1.6, tap_y, kind)
            via1(top, row["left"] - TIE, tap_y + 0.3)
        elif row is pair_rows[0]:
            via1(top, tie[0], diffusion_top + tie[1])

        for x, drop_y, net in row["drops"]:
            drop_y += diffusion_top
            target = rail_y[net]
            vertical(top, "met2", x, min(drop_y, target) - 0.2, max(drop_y, target) + 0.2)
            via2(top, x, target)
        for net, (low, high) in spans.items():
            top.box("met3", low - 0.25, rail_y[net] - 0.25, high + 0.25, rail_y[net] + 0.25)
            rails.setdefault(net, []).append((low, high, rail_y[net]))

    # wells
    pmos = [row for row in rows if row["well"] == "vdd"]
    well_left = min(row["left"] for row in pmos) - TIE - 1.2
    well_right = max(row["right"] for row in pmos) + 2.2
    well_low = min(row["top"] - row["depth"] - 2.4 for row in pmos)
    well_high = max(row["top"] + 1.3 for row in pmos)
    top.box("nwell", well_left, well_low, well_right, well_high)

    ring_low = pair_rows[-1]["top"] - pair_rows[-1]["depth"] - 2.2
    ring_high = pair_rows[0]["top"] + 2.0
    tap_ring(top, ring_left, ring_low, ring_right, ring_high, "n")
    top.box("nwell", ring_left - 0.4, ring_low - 0.4, ring_right + 0.4, ring_high + 0.4)

    ceiling = rows[0]["ceiling"]
    trunks = draw_capacitors(top, ceiling, inner)

    # trunks down through the rails
    for net, points in rails.items():
        for x in trunk_xs(net, inner):
            ys = [rail for _, _, rail in points] + trunks.get(net, [])
            top.box("met4", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
            for _, _, rail in points:
                via3(top, x, rail)

    # ports on their rails, probed nets labelled for the benches
    for net in PORTS + PROBED:
        low, high, rail = min(rails[net], key=lambda item: item[2])
        x = (trunk_xs(net, inner) + [low])[0]
        if net in PORTS:
            port(top, net, x, rail)
        else:
            top.text("met3.label", net, x, rail)
    return layout, cell


def draw_capacitors(top, ceiling, inner):
    """Draws the sense, switched and load capacitors above the rows; returns each trunk's top."""
    ends = {}
    base = snap(ceiling + 3.0)
    sense_y = base + 2.0
    load_y = snap(sense_y + SENSE + 4.0)

    for side in (-1, 1):
        suffix = "p" if side < 0 else "n"
        out = "out" + suffix

        # switched capacitor at the outside, strip to the channel
        x_switched = side * (SENSE + 4.0) + (-SENSE if side < 0 else 0.0)
        if side < 0:
            pen = top.moved(db.DTrans(db.DVector(x_switched, sense_y)))
        else:
            pen = top.moved(db.DTrans(db.DTrans.M90, db.DVector(x_switched + SENSE, sense_y)))
        top.box("met3", x_switched - 0.5, base, x_switched + SENSE + 0.5, sense_y + SENSE + 0.5)
        mim_unit(pen, 0.0, 0.0, SENSE, STRIP, SENSE_VIAS)
        trunk = trunk_xs("sa" + suffix, inner)[0]
        edge = x_switched if side < 0 else x_switched + SENSE
        tab_y = sense_y + SENSE / 2
        top.box("met4", min(trunk, edge + side * -0.5) - 0.3, tab_y - 0.5,
                max(trunk, edge + side * -0.5) + 0.3, tab_y + 0.5)
        ends["sa" + suffix] = [tab_y]

        # its bottom plate, tied out below the capacitor
        trunk = trunk_xs("sb" + suffix, inner)[0]
        plate_x = x_switched + (1.0 if side < 0 else SENSE - 1.0)
        tab_y = base + 0.7
        via3(top, plate_x, tab_y)
        top.box("met4", min(trunk, plate_x) - 0.3, tab_y - 0.3, max(trunk, plate_x) + 0.3, tab_y + 0.3)
        ends["sb" + suffix] = [tab_y]

        # sense capacitor beside the axis, strip up to the load's strip
        x_sense = side * 1.0 + (-SENSE if side < 0 else 0.0)
        pen = top.moved(db.DTrans(db.DTrans.R270, db.DVector(x_sense, sense_y + SENSE)))
        mim_unit(pen, 0.0, 0.0, SENSE, STRIP, SENSE_VIAS)

        # load capacitor, strip along its bottom edge
        x_load = side * 1.0 + (-LOAD if side < 0 else 0.0)
        pen = top.moved(db.DTrans(db.DTrans.R90, db.DVector(x_load + LOAD, load_y)))
        mim_unit(pen, 0.0, 0.0, LOAD, STRIP, LOAD_VIAS)
        top.box("met4", x_sense + 2.0, sense_y + SENSE - 1.0, x_sense + SENSE - 2.0, load_y + 1.0)
        trunk = trunk_xs(out, inner)[0]
        edge = x_load if side < 0 else x_load + LOAD
        tab_y = load_y + 1.0
        top.box("met4", min(trunk, edge - side * 0.5) - 0.3, tab_y - 0.5,
                max(trunk, edge - side * 0.5) + 0.3, tab_y + 0.5)
        ends[out] = [tab_y]

    # sense capacitors' shared bottom plate on ctrl, tied down the axis
    top.box("met3", -SENSE - 1.5, base, SENSE + 1.5, sense_y + SENSE + 0.5)
    via3(top, 0.0, base + 0.7)
    ends["ctrl"] = [base + 0.7]

    # load capacitors' bottom plate on vss, tied along its top edge
    plate_top = load_y + LOAD + 2.0
    top.box("met3", -LOAD - 2.0, load_y - 1.0, LOAD + 2.0, plate_top)
    tab_y = plate_top - 0.7
    for x in (-LOAD, -LOAD / 2, 0.0, LOAD / 2, LOAD):
        via3(top, x, tab_y)
    trunk = trunk_xs("vss", inner)[0]
    top.box("met4", trunk - 0.3, tab_y - 0.3, LOAD + 0.3, tab_y + 0.3)
    ends["vss"] = [tab_y]
    return ends


def write_png(layout_path, png_path):
    # show the capacitor, routing and device layers only
    shown = {"capm", "met3", "met4", "met2", "met1", "diff", "tap", "poly", "nwell"}
    kit.write_png(layout_path, png_path, shown,
                  "Generated by make layout-image (layout/ota.py --png) from the OTA GDS", size=(700, 1000))


if __name__ == "__main__":
    sys.exit(kit.draw("ota", build, write_png))
