"""Kit primitives for the drawn cells"""

import argparse
import os
import struct
import zlib

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "met3.pin": (70, 16),
    "met3.label": (70, 5),
}

SD = 0.5  # diffusion between gates, contacted


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws boxes in a cell through a transformation."""

    def __init__(self, layout, cell, trans=None):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DTrans()

    def moved(self, trans):
        return Pen(self.layout, self.cell, self.trans * trans)

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(shape.transformed(self.trans))

    def square(self, name, cx, cy, size):
        self.box(name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def text(self, name, label, x, y):
        point = self.trans * db.DPoint(x, y)
        self.cell.shapes(self.layer(name)).insert(db.DText(label, db.DTrans(point.x, point.y)))


# via stacks, each cut with its landing pads
def via1(pen, x, y):
    pen.square("met1", x, y, 0.32)
    pen.square("via1", x, y, 0.15)
    pen.square("met2", x, y, 0.4)


def via2(pen, x, y):
    pen.square("met2", x, y, 0.4)
    pen.square("via2", x, y, 0.2)
    pen.square("met3", x, y, 0.5)


def via3(pen, x, y):
    pen.square("met3", x, y, 0.5)
    pen.square("via3", x, y, 0.2)
    pen.square("met4", x, y, 0.5)


def vertical(pen, layer, x, y1, y2, width=0.4):
    pen.box(layer, x - width / 2, y1, x + width / 2, y2)


def contact_rows(height, margin=0.1, size=0.17, pitch=0.34):
    count = int((height - 2 * margin - size) / pitch + 1e-9) + 1
    span = size + (count - 1) * pitch
    start = snap((height - span) / 2)
    return [start + k * pitch for k in range(count)], start, start + span


def gate_contacts(pen, gate_xs, l, contact_y):
    """Contacts each gate of length l on its strap at contact_y and joins them on li; returns their x."""
    contact_xs = [gx + l / 2 - 0.085 for gx in gate_xs]
    for cx in contact_xs:
        pen.box("licon", cx, contact_y, cx + 0.17, contact_y + 0.17)
        pen.box("mcon", cx, contact_y, cx + 0.17, contact_y + 0.17)
    pen.box("li", contact_xs[0] - 0.08, contact_y, contact_xs[-1] + 0.25, contact_y + 0.17)
    return contact_xs


def mosfet(pen, x0, y0, flavour, w, l, fingers):
    """Draws a MOSFET with gates up, sources to a bar below and drains on second metal.

    Returns the points where the gate, drain and source verticals leave the device.
    """
    width = snap(w / fingers)
    length = fingers * l + (fingers + 1) * SD
    x_end = x0 + length
    pen.box("diff", x0, y0, x_end, y0 + width)

    # implants and wells
    select = "psdm" if flavour.startswith("pfet") else "nsdm"
    pen.box(select, x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + width + 0.125)
    if "lvt" in flavour:
        pen.box("lvtn", x0 - 0.25, y0 - 0.35, x_end + 0.25, y0 + width + 0.35)

    # gates and their strap
    strap_low = y0 + width + 0.25
    strap_high = strap_low + 0.37
    gate_xs = [x0 + SD + k * (l + SD) for k in range(fingers)]
    for gx in gate_xs:
        pen.box("poly", gx, y0 - 0.2, gx + l, strap_high)
    pen.box("poly", gate_xs[0] - 0.11, strap_low, gate_xs[-1] + l + 0.11, strap_high)
    contact_y = strap_low + 0.1
    contact_xs = gate_contacts(pen, gate_xs, l, contact_y)
    pen.box("npc", contact_xs[0] - 0.1, strap_low, contact_xs[-1] + 0.27, strap_high)
    gate_x = x0 - 0.8
    pen.box("met1", gate_x - 0.16, contact_y - 0.06, contact_xs[-1] + 0.23, contact_y + 0.23)
    via1(pen, gate_x, contact_y + 0.085)

    # source and drain columns
    rows, low, high = contact_rows(width)
    metal_rows, metal_low, metal_high = contact_rows(width, pitch=0.38)
    low, high = min(low, metal_low), max(high, metal_high)
    drain_xs = []
    for column in range(fingers + 1):
        cx = x0 + SD / 2 + column * (l + SD)
        for ry in rows:
            pen.box("licon", cx - 0.085, y0 + ry, cx + 0.085, y0 + ry + 0.17)
        for ry in metal_rows:
            pen.box("mcon", cx - 0.085, y0 + ry, cx + 0.085, y0 + ry + 0.17)
        pen.box("li", cx - 0.085, y0 + low - 0.08, cx + 0.085, y0 + high + 0.08)
        if column % 2 == 0:
            pen.box("met1", cx - 0.16, y0 - 0.9, cx + 0.16, y0 + high + 0.06)
        else:
            pen.box("met1", cx - 0.16, y0 + low - 0.06, cx + 0.16, y0 + high + 0.06)
            pen.box("met2", cx - 0.2, y0 + low - 0.06, cx + 0.2, y0 + high + 0.06)
            vias, _, _ = contact_rows(high - low + 0.12, margin=0.09, size=0.15, pitch=0.35)
            for vy in vias:
                pen.box("via1", cx - 0.075, y0 + low - 0.06 + vy, cx + 0.075, y0 + low - 0.06 + vy + 0.15)
            drain_xs.append(cx)
    if len(drain_xs) > 1:
        mid = y0 + width / 2
        pen.box("met2", drain_xs[0] - 0.2, mid - 0.2, drain_xs[-1] + 0.2, mid + 0.2)

    # source bar
    source_x = x_end + 0.6
    pen.box("met1", x0 + SD / 2 - 0.16, y0 - 0.9, source_x + 0.16, y0 - 0.5)
    via1(pen, source_x, y0 - 0.7)

    return {
        "g": (gate_x, contact_y + 0.085),
        "d": (drain_xs[-1], y0 + low - 0.06),
        "s": (source_x, y0 - 0.7),
        "x_end": x_end,
    }


def tap_strip(pen, x1, x2, y, kind):
    """Draws a substrate or well tap strip with first metal over it."""
    pen.box("tap", x1, y, x2, y + 0.6)
    pen.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.725)
    contact_y = y + 0.215
    count = int((x2 - x1 - 0.4 - 0.17) / 0.5) + 1
    for k in range(count):
        cx = x1 + 0.2 + 0.5 * k
        pen.box("licon", cx, contact_y, cx + 0.17, contact_y + 0.17)
        pen.box("mcon", cx, contact_y, cx + 0.17, contact_y + 0.17)
    last = x1 + 0.2 + 0.5 * (count - 1)
    pen.box("li", x1 + 0.12, contact_y - 0.08, last + 0.25, contact_y + 0.25)
    pen.box("met1", x1, y + 0.1, x2, y + 0.5)


def mim_unit(pen, x, y, size, strip, strip_vias, tie=None):
    """Draws one MIM unit's capacitor layer and top plate; tie names a side for a dummy's tie to the bottom plate."""
    pen.box("capm", x, y, x + size, y + size)

    # Contact the top plate along one edge only: Magic counts fourth metal over
    # the capacitor layer as coupling to the bottom plate, which the capacitor
    # layer shields in silicon.
    pen.box("met4", x + 0.195, y + 0.195, x + strip, y + size - 0.195)
    for vy in strip_vias:
        pen.square("via3", x + 1.05, y + vy, 0.2)

    middle = size / 2
    if tie == "left":
        pen.box("met4", x - 1.6, y + middle - 1.0, x + 0.5, y + middle + 1.0)
        via3(pen, x - 1.1, y + middle)
    elif tie == "top":
        pen.box("met4", x - 0.5, y + size - 1.0, x + middle + 1.0, y + size + 1.6)
        via3(pen, x + middle, y + size + 1.1)
    elif tie == "bottom":
        pen.box("met4", x - 0.5, y - 1.6, x + middle + 1.0, y + 1.0)
        via3(pen, x + middle, y - 1.1)


def port(pen, name, x, y):
    pen.square("met3.pin", x, y, 0.4)
    pen.text("met3.pin", name, x, y)
    pen.text("met3.label", name, x, y)


def write_png(layout_path, png_path, shown, comment, size=(1000, 700)):
    """Writes a picture of the layout with only the named layers visible."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(layout_path, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)

    numbers = {LAYERS[name] for name in shown}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in numbers
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, *size)
    stamp_png(png_path, comment)


def stamp_png(path, comment):
    """Adds a text chunk naming the command that made the picture."""
    with open(path, "rb") as handle:
        data = handle.read()
    payload = b"Comment\0" + comment.encode("latin-1")
    chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xFFFFFFFF)
    header_end = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


STRAP_GAP = 0.45  # diffusion to gate strap, clear of the other net's end caps
STRAP = 0.37


def finger_row(pen, x0, y0, flavour, w, l, gates, columns, straps=None):
    """Draws gate fingers on one diffusion, its top edge at y0, hanging downwards.

    gates holds each finger's net, or None for a dummy tied to its outer column;
    columns holds each contact column's net. The first strap net is strapped
    above the diffusion with its via on the left, the second below with its via
    on the right. Returns the points, in the cell, where each column and strap
    leaves on second metal, as (x, y, net), and the diffusion's right end.
    """
    count = len(gates)
    assert len(columns) == count + 1
    nets = list(straps or dict.fromkeys(net for net in gates if net))
    assert 1 <= len(nets) <= 2
    length = count * l + (count + 1) * SD
    x_end = x0 + length
    bottom = y0 - w
    pen.box("diff", x0, bottom, x_end, y0)

    # implants and wells
    select = "psdm" if flavour.startswith("pfet") else "nsdm"
    pen.box(select, x0 - 0.125, bottom - 0.125, x_end + 0.125, y0 + 0.125)
    if "lvt" in flavour:
        pen.box("lvtn", x0 - 0.25, bottom - 0.35, x_end + 0.25, y0 + 0.35)

    # gates, their straps and the dummies' ties
    gate_xs = [x0 + SD + k * (l + SD) for k in range(count)]
    upper = (y0 + STRAP_GAP, y0 + STRAP_GAP + STRAP)
    lower = (bottom - STRAP_GAP - STRAP, bottom - STRAP_GAP)
    drops = []
    lower_contacts = []
    rows, low, high = contact_rows(w)
    metal_rows, metal_low, metal_high = contact_rows(w, pitch=0.38)
    low, high = min(low, metal_low), max(high, metal_high)
    for index, net in enumerate(nets):
        strap_low, strap_high = upper if index == 0 else lower
        xs = [gx for gx, gate in zip(gate_xs, gates) if gate == net]
        for gx in xs:
            if index == 0:
                pen.box("poly", gx, bottom - 0.2, gx + l, strap_high)
            else:
                pen.box("poly", gx, strap_low, gx + l, y0 + 0.2)
        pen.box("poly", xs[0] - 0.11, strap_low, xs[-1] + l + 0.11, strap_high)
        contact_y = strap_low + 0.1
        contact_xs = gate_contacts(pen, xs, l, contact_y)
        via_x = x0 - 0.8 if index == 0 else x_end + 0.8
        pen.box("met1", min(via_x - 0.16, contact_xs[0] - 0.06), contact_y - 0.06,
                max(via_x + 0.16, contact_xs[-1] + 0.23), contact_y + 0.23)
        via1(pen, via_x, contact_y + 0.085)
        drops.append((via_x, contact_y + 0.085, net))
        if index == 1:
            lower_contacts = contact_xs
    pen.box("npc", x0, upper[0], x_end, upper[1])

    tie_y = lower[0] + 0.1
    for index, (gx, net) in enumerate(zip(gate_xs, gates)):
        if net:
            continue
        assert index in (0, count - 1)
        head = max(l, 0.27)
        centre = gx + l / 2
        pen.box("poly", gx, lower[0], gx + l, y0 + 0.2)
        pen.box("poly", centre - head / 2, lower[0], centre + head / 2, lower[1])
        pen.box("licon", centre - 0.085, tie_y, centre + 0.085, tie_y + 0.17)
        outer = x0 + SD / 2 if index == 0 else x_end - SD / 2
        pen.box("li", min(outer, centre) - 0.085 - (0.08 if outer > centre else 0), tie_y,
                max(outer, centre) + 0.085 + (0.08 if outer < centre else 0), tie_y + 0.17)
        pen.box("li", outer - 0.085, tie_y, outer + 0.085, bottom + low)
        lower_contacts.append(centre)
    if lower_contacts:
        pen.box("npc", x0, lower[0], x_end, lower[1])

    # contact columns, each leaving from its top end
    for column, net in enumerate(columns):
        cx = x0 + SD / 2 + column * (l + SD)
        for ry in rows:
            pen.box("licon", cx - 0.085, bottom + ry, cx + 0.085, bottom + ry + 0.17)
        for ry in metal_rows:
            pen.box("mcon", cx - 0.085, bottom + ry, cx + 0.085, bottom + ry + 0.17)
        li_low = min(bottom + low - 0.08, bottom + high - 0.33)
        pen.box("li", cx - 0.085, li_low, cx + 0.085, bottom + high + 0.08)
        pen.box("met1", cx - 0.16, bottom + low - 0.06, cx + 0.16, bottom + high + 0.06)
        via_y = bottom + high + 0.06 - 0.16
        via1(pen, cx, via_y)
        drops.append((cx, via_y, net))

    points = []
    for x, y, net in drops:
        point = pen.trans * db.DPoint(x, y)
        points.append((point.x, point.y, net))
    return points, x_end


def tap_ring(pen, x1, y1, x2, y2, kind):
    """Draws a tap ring 0.6 um wide inside the box, with first metal round it."""
    select = "psdm" if kind == "p" else "nsdm"
    for layer, grow in (("tap", 0.0), (select, 0.125)):
        pen.box(layer, x1 - grow, y1 - grow, x2 + grow, y1 + 0.6 + grow)
        pen.box(layer, x1 - grow, y2 - 0.6 - grow, x2 + grow, y2 + grow)
        pen.box(layer, x1 - grow, y1 - grow, x1 + 0.6 + grow, y2 + grow)
        pen.box(layer, x2 - 0.6 - grow, y1 - grow, x2 + grow, y2 + grow)

    # contacts along each side
    across = int((x2 - x1 - 1.2) / 0.5)
    for k in range(across):
        cx = x1 + 0.6 + (x2 - x1 - 1.2 - 0.5 * (across - 1)) / 2 + 0.5 * k - 0.085
        for cy in (y1 + 0.215, y2 - 0.385):
            pen.box("licon", cx, cy, cx + 0.17, cy + 0.17)
            pen.box("mcon", cx, cy, cx + 0.17, cy + 0.17)
    up = int((y2 - y1 - 1.2) / 0.5)
    for k in range(up):
        cy = y1 + 0.6 + (y2 - y1 - 1.2 - 0.5 * (up - 1)) / 2 + 0.5 * k - 0.085
        for cx in (x1 + 0.215, x2 - 0.385):
            pen.box("licon", cx, cy, cx + 0.17, cy + 0.17)
            pen.box("mcon", cx, cy, cx + 0.17, cy + 0.17)
    for layer, inset in (("li", 0.135), ("met1", 0.1)):
        pen.box(layer, x1 + inset, y1 + inset, x2 - inset, y1 + 0.6 - inset)
        pen.box(layer, x1 + inset, y2 - 0.6 + inset, x2 - inset, y2 - inset)
        pen.box(layer, x1 + inset, y1 + inset, x1 + 0.6 - inset, y2 - inset)
        pen.box(layer, x2 - 0.6 + inset, y1 + inset, x2 - inset, y2 - inset)


def draw(name, build, write_png):
    """Command line of a layout script: draw the cell into a GDS and, on request, a picture."""
    parser = argparse.ArgumentParser(description=f"Draw the {name} layout")
    parser.add_argument("--gds", default=f"build/layout/{name}.gds")
    parser.add_argument("--png", help="also write a picture of the layout")
    args = parser.parse_args()

    print(f"drawing {name}")
    layout, cell = build()
    os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
    layout.write(args.gds)
    box = cell.dbbox()
    print(f"wrote {args.gds}: {box.width():.3f} x {box.height():.3f} um, {box.width() * box.height():.0f} um2")
    if args.png:
        write_png(args.gds, args.png)
        print(f"wrote {args.png}")
    return 0
