"""Sampler layout"""

import sys

import klayout.db as db

import kit
from kit import Pen, mosfet, port, tap_strip, vertical, via1, via2, via3

# MIM array
UNIT = 30.47
PITCH = 35.0
INSET = (PITCH - UNIT) / 2
COLUMNS = ["cf", "ca", "cb", "oa", "ob"]
STRIP = 1.9
# Stub tracks in each row, bottom up, with a grounded track between any two capacitors' stubs:
# side by side over up to 200 um, stubs coupled each capacitor's node into its neighbour's by
# about 20 fF, which carried charge from window to window and moved 48 and 52 kHz by up to 3 dB.
STUB = 1.6  # met5's minimum width, so that a grounded track fits between two stubs in a row
TRACKS = {"cf": 0.8, "cfo": 4.0, "ca": 10.4, "cb": 16.8, "oa": 23.2, "ob": 29.6}
SHIELD_TRACKS = {7.2: ("cf", "ca"), 13.6: ("ca", "cb"), 20.0: ("cb", "oa"), 26.4: ("oa", "ob")}
# Top plate contacts in pairs between the tracks, clear of every stub's and shield's via4: Magic
# reads a via4 on a capacitor contact as a contact under its minimum width.
STRIP_VIAS = tuple(round(track + offset, 3) for track in sorted([*TRACKS.values(), *SHIELD_TRACKS])[:-1] for offset in (1.3, 1.9))
SPINES = ["sump", "sumn", "cfo_p", "cfo_n", "ca_p", "ca_n", "cb_p", "cb_n",
          "oaa_p", "oaa_n", "oab_p", "oab_n", "oba_p", "oba_n", "obb_p", "obb_n"]
SWAPPED = {"ca": "cb", "cb": "ca", "oaa": "oab", "oab": "oaa", "oba": "obb", "obb": "oba"}
SPINE_X0 = 213.0
SPINE_PITCH = 4.0
BUS_Y0 = -113.0
BUS_PITCH = 6.8

# Switch rails, bottom up, with the transconductor's outputs between the supplies, away from the
# summing nodes and VCMO that they coupled into by 10 fF each.
RAILS = ["vss", "g", "vdd", "vcmi", "vcmo", "sum", "outp", "outn", "cfr", "cfr_b",
         "int_oa", "int_ca", "int_ob", "int_cb", "rd_a", "rd_b", "rs_a", "rs_b"]
RAIL_PITCH = 1.6
UNUSED_PORTS = ["int_oa_b", "int_ca_b", "int_ob_b", "int_cb_b",
                "rd_a_b", "rd_b_b", "rs_a_b", "rs_b_b"]


def mim_unit(pen, x, y, tie=None):
    kit.mim_unit(pen, x, y, UNIT, STRIP, STRIP_VIAS, tie)


def unit_net(column, row):
    """Net of the top plate of a core unit in the left half; rows 1 and -1 hold the p side."""
    side = "p" if row in (1, -1) else "n"
    if column == "cf":
        return "sump" if side == "p" else "sumn"
    if column in ("ca", "cb"):
        return f"{column}_{side}"
    first = {1: "a", 0: "b", -1: "b", -2: "a"}[row]
    return f"{column}{first}_{side}"


def spine_x(net, right=False):
    """Spine of a net; the right side swaps CA with CB and the halves of each overlap pair.

    Each capacitor then has one short and one long stub and bus end, so the halves of a pair
    carry equal wiring.
    """
    stem, _, side = net.partition("_")
    if right and stem in SWAPPED:
        net = f"{SWAPPED[stem]}_{side}"
    return SPINE_X0 + SPINE_PITCH * SPINES.index(net)


def bus_y(net):
    return BUS_Y0 - BUS_PITCH * SPINES.index(net)


def draw_array(layout, cell):
    """Draws the 12 by 6 unit array, its stubs, spines and buses.

    The right half is the left half turned by 180 degrees with the same nets, so
    every capacitor's units sit symmetrically about the centre, and the n side
    mirrors the p side about the vertical axis.
    """
    top = Pen(layout, cell)
    stubs = {net: [] for net in SPINES}
    islands = db.Region()
    outer = spine_x(SPINES[-1]) + SPINE_PITCH * 0.75
    for right, half in ((False, db.DTrans()), (True, db.DTrans(db.DTrans.R180))):
        pen = top.moved(half)
        for column_index in range(-6, 0):
            for row in range(-3, 3):
                x = column_index * PITCH + INSET
                y = row * PITCH + INSET
                dummy = column_index == -6 or row in (-3, 2)
                if dummy:
                    tie = "left" if column_index == -6 else ("top" if row == 2 else "bottom")
                    mim_unit(pen, x, y, tie)
                    if row == 2 and column_index == -5:
                        # Lay a summing-node stub of the other side above the top row too: each
                        # other row's overlap stub lies beside the next row's, which raises that
                        # half's read charge.
                        track = y + TRACKS["cf"]
                        spine = -spine_x("sumn", right)
                        pen.box("met5", spine - 0.75, track - STUB / 2, x + 1.8, track + STUB / 2)
                        pen.square("via4", spine, track, 0.8)
                        stubs["sumn"].append((half * db.DPoint(spine, track)).y)
                    continue
                column = COLUMNS[column_index + 5]
                net = unit_net(column, row)
                mim_unit(pen, x, y)

                # top plate stub to its spine
                track = y + TRACKS[column]
                spine = -spine_x(net, right)
                pen.square("via4", x + 1.05, track, 0.8)
                pen.box("met5", spine - 0.75, track - STUB / 2, x + 1.8, track + STUB / 2)
                pen.square("via4", spine, track, 0.8)
                stubs[net].append((half * db.DPoint(spine, track)).y)

                if column == "cf":
                    # output plate: its own third metal, tied up at the left tab
                    output = "cfo_p" if net == "sump" else "cfo_n"
                    island = db.DBox(x - 2.2, y - 0.5, x + UNIT + 0.5, y + UNIT + 0.5).transformed(half)
                    pen.box("met3", x - 2.2, y - 0.5, x + UNIT + 0.5, y + UNIT + 0.5)
                    islands.insert(island.to_itype(layout.dbu))
                    track = y + TRACKS["cfo"]
                    tab = x - 1.4
                    for dx in (-0.2, 0.2):
                        for dy in (-0.2, 0.2):
                            pen.square("via3", tab + dx, track + dy, 0.2)
                    pen.square("met4", tab, track, 1.4)
                    pen.square("via4", tab, track, 0.8)
                    spine = -spine_x(output, right)
                    pen.box("met5", spine - 0.75, track - STUB / 2, tab + 0.75, track + STUB / 2)
                    pen.square("via4", spine, track, 0.8)
                    stubs[output].append((half * db.DPoint(spine, track)).y)

                    # Ground the tracks between stubs over their common run, tied to the dummy
                    # beside and to the outer spine shield.
                    for offset, neighbours in SHIELD_TRACKS.items():
                        track = y + offset
                        start = max(COLUMNS.index(name) for name in neighbours) - 5
                        pen.box("met5", -outer - 0.75, track - STUB / 2, start * PITCH + INSET + 2.0, track + STUB / 2)
                        pen.square("via4", x - PITCH + 1.05, track, 0.8)
                        pen.square("via4", -outer, track, 0.8)

    # bottom plates on vss, with the output plates cut out
    plane = db.Region(db.DBox(-6 * PITCH, -3 * PITCH, 6 * PITCH, 3 * PITCH).to_itype(layout.dbu))
    plane -= islands.sized(int(round(1.0 / layout.dbu)))
    cell.shapes(top.layer("met3")).insert(plane)

    # Run every spine equally high: the grounded tracks cross every spine, so a longer spine
    # would carry more wiring.
    highest = max(max(ys) for ys in stubs.values())

    # spines down to their buses, both sides
    for net in SPINES:
        y = bus_y(net)
        for side in (-1, 1):
            x = side * spine_x(net, side > 0)
            top.box("met4", x - 0.7, y - 0.7, x + 0.7, highest + 0.7)
            top.square("via4", x, y, 0.8)
        top.box("met5", -spine_x(net) - 0.75, y - 1.0, spine_x(net, True) + 0.75, y + 1.0)

    # Shield the spines and buses on vss: side by side over hundreds of
    # microns they would couple one capacitor's node into another's.
    shield_top = highest + 4.0
    shield_bottom = bus_y(SPINES[-1]) - BUS_PITCH / 2 - 1.0
    for side in (-1, 1):
        for k in range(len(SPINES) - 1):
            x = side * (SPINE_X0 + SPINE_PITCH * (k + 0.5))
            top.box("met4", x - 0.2, shield_bottom, x + 0.2, shield_top + 0.5)
        top.box("met4", side * outer - 0.7, shield_bottom, side * outer + 0.7, shield_top + 0.5)
        top.box("met4", side * (6 * PITCH - 1.3), shield_top - 0.5, side * outer, shield_top + 0.5)
        via3(top, side * (6 * PITCH - 1.0), shield_top)
    # Put a shield on both sides of every bus: the lowest bus, with one, carried 19 fF less
    # wiring than its pair's other half.
    for k in range(-1, len(SPINES)):
        y = BUS_Y0 - BUS_PITCH * (k + 0.5)
        top.box("met5", -outer - 1.0, y - 0.8, outer + 1.0, y + 0.8)
        for x in (-outer, 0.0, outer):
            top.square("via4", x, y, 0.8)


class Switches:
    """Places the switch devices of one side, outward from the centre line."""

    def __init__(self, pen, side, base, rail_y, join_y):
        self.pen = pen
        self.side = side
        self.base = base
        self.rail_y = rail_y
        self.join_y = join_y
        self.cursor = 1.6
        self.groups = {}

    def net(self, name):
        suffix = {"p": "_p", "n": "_n"}[self.side]
        if name in ("sum", "g"):
            return name + self.side
        if name in ("ca", "cb", "oaa", "oab", "oba", "obb", "cfo"):
            return name + suffix
        if name == "out_own":
            return "outn" if self.side == "p" else "outp"
        if name == "out_other":
            return "outp" if self.side == "p" else "outn"
        return name

    def rail(self, name):
        key = {"sump": "sum", "sumn": "sum", "gp": "g", "gn": "g"}.get(name, name)
        return self.rail_y[key]

    def device(self, flavour, w, l, fingers, gate, drain, source, group=None, gap=1.0):
        x0 = self.cursor + 1.2
        pins = mosfet(self.pen, x0, self.base, flavour, w, l, fingers)
        self.cursor = pins["x_end"] + 1.4 + gap
        for terminal, net in (("g", gate), ("s", source)):
            x, y = pins[terminal]
            target = self.rail(self.net(net))
            vertical(self.pen, "met2", x, y, target)
            via2(self.pen, x, target)
        x, y = pins["d"]
        drain_net = self.net(drain)
        if group:
            vertical(self.pen, "met2", x, y, self.join_y)
            self.groups.setdefault(group, []).append(x)
            if drain_net in ("sump", "sumn"):
                via2(self.pen, x, self.rail(drain_net))
        else:
            target = self.rail(drain_net)
            vertical(self.pen, "met2", x, y, target)
            via2(self.pen, x, target)
        return pins

    def space(self, gap):
        self.cursor += gap


def draw_switches(layout, cell):
    """Draws both switch banks, the rail band and the drops to the buses."""
    join_y = bus_y(SPINES[-1]) - 4.0
    band_top = join_y - 1.2
    band_low = band_top - RAIL_PITCH * len(RAILS)
    base = band_low - 7.0
    rail_y = {name: band_low + RAIL_PITCH * (k + 0.5) for k, name in enumerate(RAILS)}
    top = Pen(layout, cell)

    ends = {}
    pfet_end = 0.0
    for side, trans in (("p", db.DTrans(db.DTrans.M90)), ("n", db.DTrans())):
        pen = top.moved(trans)
        bank = Switches(pen, side, base, rail_y, join_y)

        # Cf reset and output short, p type, in one well across the centre.
        # Each side draws half of the output short, so the banks mirror; LVS
        # merges the two parallel halves.
        bank.device("pfet_01v8_lvt", 20, 0.35, 4, "cfr_b", "out_other", "out_own")
        bank.device("pfet_01v8_lvt", 40, 0.35, 8, "cfr", "cfo", "out_own", group="cfo")
        bank.device("pfet_01v8_lvt", 8, 0.35, 2, "cfr_b", "cfo", "vcmo", group="cfo")
        pfet_end = bank.cursor
        bank.space(2.0)
        tap_start = bank.cursor
        bank.device("nfet_01v8_lvt", 10, 0.15, 2, "cfr_b", "cfo", "out_own", group="cfo")
        bank.device("nfet_01v8_lvt", 2, 0.15, 1, "cfr", "cfo", "vcmo", group="cfo")
        bank.device("nfet_01v8_lvt", 5, 0.15, 1, "cfr", "out_other", "out_own")
        bank.device("nfet_01v8", 2, 0.15, 1, "cfr", "sum", "vcmi", group="sum", gap=3.0)

        # integrate, read and reset switches of each capacitor
        for capacitor, integrate, read, reset in (
            ("ca", "int_ca", "rd_a", "rs_a"),
            ("cb", "int_cb", "rd_b", "rs_b"),
            ("oaa", "int_oa", "rd_b", "rs_a"),
            ("oab", "int_oa", "rd_a", "rs_a"),
            ("oba", "int_ob", "rd_a", "rs_b"),
            ("obb", "int_ob", "rd_b", "rs_b"),
        ):
            bank.device("nfet_01v8_lvt", 2, 0.15, 1, integrate, capacitor, "g", group=capacitor)
            bank.device("nfet_01v8_lvt", 4, 0.15, 1, read, capacitor, "sum", group=capacitor)
            bank.device("nfet_01v8", 1, 0.15, 1, reset, capacitor, "vcmi", group=capacitor, gap=3.0)
        end = bank.cursor

        # substrate taps and their tie to the vss rail
        tap_strip(pen, tap_start, end, base - 2.2, "p")
        tie_x = end - 0.4
        via1(pen, tie_x, base - 1.9)
        vertical(pen, "met2", tie_x, base - 1.9, rail_y["vss"])
        via2(pen, tie_x, rail_y["vss"])

        # joins above the band and drops to the buses
        for group, xs in bank.groups.items():
            pen.box("met2", min(xs) - 0.2, join_y - 0.2, max(xs) + 0.2, join_y + 0.2)
            centre = xs[len(xs) // 2]
            net = bank.net(group)
            via2(pen, centre, join_y)
            via3(pen, centre, join_y)
            pen.box("met4", centre - 0.7, join_y - 0.25, centre + 0.7, bus_y(net) + 0.7)
            pen.square("via4", centre, bus_y(net), 0.8)
        ends[side] = end

    # n well and its tap across the centre
    top.box("nwell", -pfet_end - 0.2, base - 2.6, pfet_end + 0.2, base + 5.4)
    tap_strip(top, -pfet_end + 0.6, pfet_end - 0.6, base - 2.2, "n")
    via1(top, 0.0, base - 1.9)
    vertical(top, "met2", 0.0, base - 1.9, rail_y["vdd"])
    via2(top, 0.0, rail_y["vdd"])

    # rail band
    half = max(ends.values()) + 1.0
    for name, y in rail_y.items():
        if name in ("g", "sum"):
            top.box("met3", -half, y - 0.4, -0.6, y + 0.4)
            top.box("met3", 0.6, y - 0.4, half, y + 0.4)
            port(top, name + "p", -half + 0.5, y)
            port(top, name + "n", half - 0.5, y)
        else:
            top.box("met3", -half, y - 0.4, half, y + 0.4)
            port(top, name, -half + 0.5, y)

    # ports with no device in this cell
    for name in UNUSED_PORTS:
        y = rail_y[name[:-2]]
        top.box("met3", -half - 3.0, y - 0.4, -half - 1.0, y + 0.4)
        port(top, name, -half - 2.0, y)

    # vss rail up to the bottom plates
    via3(top, 0.0, rail_y["vss"])
    top.box("met4", -0.7, rail_y["vss"] - 0.25, 0.7, -3 * PITCH + 0.6)
    via3(top, 0.0, -3 * PITCH + 0.4)


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sampler")
    draw_array(layout, cell)
    draw_switches(layout, cell)
    return layout, cell


def write_png(layout_path, png_path):
    # show the capacitor, routing and device layers only
    shown = {"capm", "met3", "met4", "met5", "met2", "met1", "diff", "poly", "nwell"}
    kit.write_png(layout_path, png_path, shown,
                  "Generated by make layout-image (layout/sampler.py --png) from the sampler GDS")


if __name__ == "__main__":
    sys.exit(kit.draw("sampler", build, write_png))
