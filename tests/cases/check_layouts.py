"""Drawn layouts for the layout check."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "lvtn": (125, 44), "diode": (81, 23),
}

# Implants and threshold layers stand this far past the diffusion they cover (um)
IMPLANT = 0.125

NETLIST = """\
** readout clamps
.subckt readout VDD VSS PAD
XBUF VDD VSS SN PAD IBIAS ENB follower wpair=24 lpair=4 wmir=24 lmir=3 wout=64 lout=1 mout=16 wcap=22
XDCN VSS PAD sky130_fd_pr__diode_pw2nd_05v5
+ area=100 perim=40
XDCP PAD VDD sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8
.ends

.subckt follower VDD VSS IN OUT PB ENB
XD1 VSS OUT sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
.ends
"""


class Drawing:
    """A cell drawn in um, in a layout of its own or as a part of another."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, grow=0.0):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(x1 - grow, y1 - grow, x2 + grow, y2 + grow))

    def label(self, layer, name, x, y):
        index = self.layout.layer(LAYERS[layer][0], 5)
        self.cell.shapes(index).insert(db.DText(name, x, y))

    def part(self, name, x, y):
        part = Drawing(name, self.layout)
        self.cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(x, y)))
        return part

    def write(self, path):
        self.layout.write(str(path))
        return path


def contact(drawing, x, y, net=None):
    """A licon at x, y with li, mcon and met1 over it, and the net's label on met1."""
    drawing.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    drawing.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    if net:
        drawing.label("met1", net, x, y)


def wire(drawing, layer, x1, y1, x2, y2, width=0.3):
    """A straight wire from one point to another along x or y."""
    half = width / 2
    drawing.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def junction(drawing, x1, y1, x2, y2, net="VM", implant="nsdm", marker=True, cover=()):
    """A diode's diffusion with its contact near the left edge; returns the contact."""
    drawing.box("diff", x1, y1, x2, y2)
    drawing.box(implant, x1, y1, x2, y2, IMPLANT)
    if marker:
        drawing.box("diode", x1, y1, x2, y2)
    for layer in cover:
        drawing.box(layer, x1, y1, x2, y2, 0.2)
    x, y = x1 + 0.3, (y1 + y2) / 2
    contact(drawing, x, y, net)
    return x, y


def pfet_drain(drawing, x, y, net="VM"):
    """A thick-oxide pfet in an n-well at x, y whose 0.7 x 2 um drain is on the net; returns the drain contact."""
    drawing.box("nwell", x - 0.5, y - 0.5, x + 2.2, y + 2.5)
    drawing.box("hvi", x - 0.5, y - 0.5, x + 2.2, y + 2.5)
    drawing.box("diff", x, y, x + 1.7, y + 2)
    drawing.box("psdm", x, y, x + 1.7, y + 2, IMPLANT)
    drawing.box("poly", x + 0.7, y - 0.3, x + 1.0, y + 2.3)
    contact(drawing, x + 1.35, y + 1, net)
    return x + 1.35, y + 1


def nfet_drain(drawing, x, y, width, net="PAD"):
    """A thick-oxide nfet at x, y whose drain, 1 um long and width um wide, is on the net."""
    drawing.box("diff", x, y, x + 2.5, y + width)
    drawing.box("hvi", x, y, x + 2.5, y + width, 0.2)
    drawing.box("nsdm", x, y, x + 2.5, y + width, IMPLANT)
    drawing.box("poly", x + 1.0, y - 0.3, x + 1.5, y + width + 0.3)
    contact(drawing, x + 2.0, y + width / 2, net)


def ring(drawing, x1, y1, x2, y2, net="VSS", width=0.29, gap=0.0, implant="psdm"):
    """A tap ring with outer edges x1, y1, x2, y2, contacted on its lower side, with a gap in its upper side."""
    middle = (x1 + x2) / 2
    if gap:
        top = [(x1, y2 - width, middle - gap / 2, y2), (middle + gap / 2, y2 - width, x2, y2)]
    else:
        top = [(x1, y2 - width, x2, y2)]
    sides = [(x1, y1, x2, y1 + width), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2), *top]
    for side in sides:
        drawing.box("tap", *side)
        drawing.box("li", *side)
        drawing.box(implant, *side, IMPLANT)
    contact(drawing, x1 + 1.0, y1 + width / 2, net)


def tap(drawing, x, y, net="VSS", implant="psdm"):
    """A 0.6 um square tap with a contact on the net."""
    drawing.box("tap", x, y, x + 0.6, y + 0.6)
    drawing.box(implant, x, y, x + 0.6, y + 0.6, IMPLANT)
    contact(drawing, x + 0.3, y + 0.3, net)


def pixel(ring_net="VSS", gap=0.0, rings=((0, 0, 10, 8),), outside=None, ring_implant="psdm"):
    """A pixel with VM on a 4 x 3 um junction at (1.5, 1.5) and a pfet drain at (8, 3) to (8.7, 5), in VSS rings.

    The junction sits in a part of its own. Its contact carries VM up to a met2 label and along met1 to the
    drain, and on to a junction drawn outside the rings when outside gives its lower left corner and whether
    it comes first.
    """
    drawing = Drawing("pixel")

    def join_outside():
        x, y = junction(drawing, outside[0], outside[1], outside[0] + 2, outside[1] + 2, net=None)
        wire(drawing, "met1", x, y, 8.35, y)
        wire(drawing, "met1", 8.35, y, 8.35, 4)

    if outside and outside[2]:
        join_outside()

    part = drawing.part("photodiode", 1.5, 1.5)
    x, y = junction(part, 0, 0, 4, 3, net=None)
    part.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    part.box("met2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    part.box("met1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    drawing.label("met2", "VM", x + 1.5, y + 1.5)

    drain_x, drain_y = pfet_drain(drawing, 7, 3)
    wire(drawing, "met1", x + 1.5, drain_y, drain_x, drain_y)
    wire(drawing, "met1", x + 1.5, y + 1.5, x + 1.5, drain_y)
    for outline in rings:
        ring(drawing, *outline, net=ring_net, gap=gap, implant=ring_implant)
    if ring_net != "VSS":
        tap(drawing, 12, 6)

    if outside and not outside[2]:
        join_outside()
    return drawing


def n_clamp(drawing, x, y, width, length, cover=(), implant="nsdm"):
    """An n+ junction under the diode marker in a part of its own at x, y; returns its contact."""
    part = drawing.part(f"clamp_n_{len(list(drawing.cell.each_inst()))}", x, y)
    contact_x, contact_y = junction(part, 0, 0, width, length, net=None, implant=implant, cover=cover)
    return x + contact_x, y + contact_y


def p_clamp(drawing, x, y, width, length, well_net="VDD", cover=()):
    """A p+ junction under the diode marker in an n-well with an n tap on well_net; returns its contact."""
    part = drawing.part(f"clamp_p_{len(list(drawing.cell.each_inst()))}", x, y)
    part.box("nwell", -1, -1.8, width + 1, length + 1)
    contact_x, contact_y = junction(part, 0, 0, width, length, net=None, implant="psdm", cover=cover)
    part.box("tap", -0.5, -1.3, width + 0.5, -0.8)
    part.box("nsdm", -0.5, -1.3, width + 0.5, -0.8, IMPLANT)
    contact(part, width / 2, -1.05)
    drawing.label("met1", well_net, x + width / 2, y - 1.05)
    return x + contact_x, y + contact_y


def readout(n_clamps=((10, 10),), p_clamps=((2, 2),), substrate_net="VSS", well_net="VDD", n_cover=(),
            p_cover=(), n_implant="nsdm", drain_width=20):
    """A readout with PAD on its clamps and on a 1 um long nfet drain, joined along met1 at y = 30 um.

    Clamps are (width, length) in um. The n clamps stand in a row from x = 0, the p clamps from x = 40,
    and the substrate tap at x = -3 is on substrate_net. A VSS or VDD label that no tap carries goes on met1.
    """
    drawing = Drawing("readout")
    contacts = []
    x = 0.0
    for width, length in n_clamps:
        contacts.append(n_clamp(drawing, x, 0, width, length, cover=n_cover, implant=n_implant))
        x += width + 3
    x = 40.0
    for width, length in p_clamps:
        contacts.append(p_clamp(drawing, x, 0, width, length, well_net=well_net, cover=p_cover))
        x += width + 4
    nfet_drain(drawing, 60, 0, drain_width)
    contacts.append((62, drain_width / 2))

    for contact_x, contact_y in contacts:
        wire(drawing, "met1", contact_x, contact_y, contact_x, 30)
    wire(drawing, "met1", min(x for x, _ in contacts), 30, max(x for x, _ in contacts), 30)
    drawing.label("met1", "PAD", contacts[-1][0], 30)

    tap(drawing, -3, 0, net=substrate_net)
    if substrate_net != "VSS":
        drawing.box("met1", -3, 35, -2, 36)
        drawing.label("met1", "VSS", -2.5, 35.5)
    if well_net != "VDD" or not p_clamps:
        drawing.box("met1", 40, 35, 41, 36)
        drawing.label("met1", "VDD", 40.5, 35.5)
    return drawing
