"""Guard ring, pad clamp and thick-oxide spacing check."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

PIXELS = ("pixel", "pixel_b", "pixel_c")
CELLS = (*PIXELS, "readout")
SCHEMATIC = Path(__file__).resolve().parent.parent / "build" / "views" / "readout.spice"

# Space from the thick-oxide marker to diffusion or tap outside it (um)
HVI_SPACE = 0.18

# SKY130 GDS layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "diode": (81, 23),
}

# Labels sit on a conductor's text (5) or pin (16) datatype
LABELS = {66: "poly", 67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LABEL_DATATYPES = (5, 16)

# Conductors joined by each cut
# A via3 on a MiM top plate lands on capm, not on the met3 bottom plate under it,
# so via3 is split by capm to keep the plates apart.
CUTS = [
    ("sd", "licon", "li"), ("tap", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "met1"),
    ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3_met3", "met4"),
    ("capm", "via3_capm", "met4"), ("met4", "via4", "met5"),
]
CONDUCTORS = sorted({layer for lower, _, upper in CUTS for layer in (lower, upper)})


class LayoutError(Exception):
    pass


def number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


class Cell:
    """A cell of a GDS file, flattened, with its labels."""

    def __init__(self, name, path):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such GDS file")
        with open(path, "rb") as file:
            if file.read(4) != b"\x00\x06\x00\x02":
                raise LayoutError(f"{path} is not a GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LayoutError(f"{path} can't be read: {str(error).splitlines()[0]}") from None
        top = self.layout.cell(name)
        if top is None:
            raise LayoutError(f"{path} has no cell {name}")
        self.name, self.path, self.dbu = name, path, self.layout.dbu

        # Flatten every layer
        self.shapes = {}
        for layer, (gds_layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(gds_layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.shapes[layer] = region.merged()
        self.shapes["sd"] = self.shapes["diff"] - self.shapes["poly"]
        self.shapes["via3_capm"] = self.shapes["via3"] & self.shapes["capm"]
        self.shapes["via3_met3"] = self.shapes["via3"] - self.shapes["capm"]

        # Collect the top cell's labels
        self.labels = {}
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer not in LABELS or info.datatype not in LABEL_DATATYPES:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                self.labels.setdefault(text.string, []).append((LABELS[info.layer], text.trans.disp))
        self.nets = {}

    def um(self, value):
        return number(value * self.dbu)

    def where(self, region):
        box = region.bbox()
        return f"({self.um(box.left)}, {self.um(box.bottom)}) to ({self.um(box.right)}, {self.um(box.top)}) um"

    def area(self, region):
        return number(region.area() * self.dbu ** 2)

    def trace(self, seeds):
        """{conductor: Region} of the net that the seed shapes lie on."""
        found = {layer: db.Region() for layer in CONDUCTORS}
        for layer, region in seeds.items():
            found[layer] = self.shapes[layer].interacting(region)
        count = None
        while count != sum(region.count() for region in found.values()):
            count = sum(region.count() for region in found.values())
            for lower, cut, upper in CUTS:
                for start, end in ((lower, upper), (upper, lower)):
                    joined = self.shapes[cut].overlapping(found[start])
                    found[end] = (found[end] + self.shapes[end].overlapping(joined)).merged()
        return found

    def names(self, net):
        """Sorted names of the labels on a traced net."""
        return sorted(name for name, places in self.labels.items()
                      if any(not net[layer].interacting(spot(point)).is_empty() for layer, point in places))

    def net(self, name):
        """The net of a label, which must lie on a conductor and be shorted to no other label."""
        if name not in self.nets:
            if name not in self.labels:
                raise LayoutError(f"{self.path} has no {name} label")
            seeds = {}
            for layer, point in self.labels[name]:
                if self.shapes[layer].interacting(spot(point)).is_empty():
                    where = f"({self.um(point.x)}, {self.um(point.y)}) um"
                    raise LayoutError(f"the {name} label at {where} is on no {layer}")
                seeds[layer] = seeds.get(layer, db.Region()) + spot(point)
            self.nets[name] = self.trace(seeds)
            others = [other for other in self.names(self.nets[name]) if other != name]
            if others:
                raise LayoutError(f"{name} is shorted to {', '.join(others)}")
        return self.nets[name]

    def doping(self, region):
        n_area = (region & self.shapes["nsdm"]).area()
        p_area = (region & self.shapes["psdm"]).area()
        return "n+" if n_area > p_area else "p+" if p_area > n_area else "undoped"

    def describe(self, diffusion):
        """Kind of a diffusion, such as 'n+ junction' or 'p+ source/drain in an n-well'."""
        role = "junction" if not diffusion.overlapping(self.shapes["diode"]).is_empty() else "source/drain"
        well = " in an n-well" if not diffusion.overlapping(self.shapes["nwell"]).is_empty() else ""
        return f"{self.doping(diffusion)} {role}{well}"


def spot(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def holes(polygon):
    for index in range(polygon.holes()):
        yield db.Polygon(list(polygon.each_point_hole(index)))


def innermost_ring(taps, diffusion):
    """(ring, hole) of the tightest tap ring around a diffusion, or None."""
    rings = [(hole.area(), ring, hole) for ring in taps.each() for hole in holes(ring)
             if not diffusion.inside(db.Region(hole)).is_empty()]
    return min(rings, key=lambda ring: ring[0])[1:] if rings else None


def guard_rings(cell):
    """Failures of VM's diffusions that no closed ring of VSS substrate tap surrounds."""
    vm, vss = cell.net("VM"), cell.net("VSS")
    substrate = (cell.shapes["tap"] & cell.shapes["psdm"]) - cell.shapes["nwell"]
    guards = (vss["tap"] & substrate).merged()
    diffusions = list(vm["sd"].each())
    if not diffusions:
        return ["VM reaches no diffusion, so there is nothing to guard"]

    # Find each diffusion's tightest ring
    failures = []
    for polygon in diffusions:
        diffusion = db.Region(polygon)
        found = f"VM {cell.describe(diffusion)} at {cell.where(diffusion)}, {cell.area(diffusion)} um2"
        ring = innermost_ring(guards, diffusion)
        if ring is None:
            other = innermost_ring(substrate.merged(), diffusion)
            reason = " (the closed ring around it is not tied to VSS)" if other else ""
            failures.append(f"{found}, has no closed guard ring of VSS substrate tap{reason}")
            continue
        outside, inside = ring[0].bbox(), ring[1].bbox()
        print(f"{cell.name}: {found}, inside a closed ring of VSS tap {cell.um(outside.width())} x {cell.um(outside.height())} um"
              f" outside and {cell.um(inside.width())} x {cell.um(inside.height())} um inside")
    if not failures:
        print(f"{cell.name}: every VM diffusion ({len(diffusions)}) lies inside a closed ring of VSS tap")
    return failures


def diode_kind(cell, junction):
    """(kind, anode, cathode) of a junction under the diode marker on PAD."""
    def over(layer):
        return not junction.overlapping(cell.shapes[layer]).is_empty()

    def tied(taps, wanted):
        names = cell.names(cell.trace({"tap": taps})) if not taps.is_empty() else []
        return wanted if wanted in names else "/".join(names) or "no tap"

    well = cell.shapes["nwell"].interacting(junction)
    doping = cell.doping(junction)
    if doping == "n+" and well.is_empty():
        variant = "05v5_nvt" if over("hvi") and over("lvtn") else "11v0" if over("hvi") else \
            "05v5_lvt" if over("lvtn") else "05v5"
        substrate = (cell.shapes["tap"] & cell.shapes["psdm"]) - cell.shapes["nwell"]
        return f"diode_pw2nd_{variant}", tied(substrate, "VSS"), "PAD"
    if doping == "p+" and not well.is_empty():
        variant = "11v0" if over("hvi") else "05v5_lvt" if over("lvtn") else "05v5_hvt" if over("hvtp") else "05v5"
        well_taps = (cell.shapes["tap"] & well) - cell.shapes["psdm"]
        return f"diode_pd2nw_{variant}", "PAD", tied(well_taps, "VDD")
    return f"{doping} junction {'in' if not well.is_empty() else 'outside'} an n-well", "PAD", "?"


def read_clamps(path):
    """[(name, kind, anode, cathode, area, perimeter)] of the diodes on PAD in subcircuit readout.

    A net that the kit's metal resistor joins to PAD is PAD here, because the layout draws that resistor as a
    marked piece of the same metal.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"can't read the schematic {path}: {error}") from None

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Take the cards of subcircuit readout
    cards, inside, seen = [], False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2] == ["readout"]
            seen |= inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            cards.append(words)

    # Find the nets that metal resistors join to PAD
    pad = {"PAD"}
    joins = [words[1:3] for words in cards if words[0][0] in "rR" and len(words) > 3
             and words[3].startswith("sky130_fd_pr__res_generic_m")]
    grown = True
    while grown:
        grown = False
        for first, second in joins:
            if (first in pad) != (second in pad):
                pad |= {first, second}
                grown = True

    # Take the diodes on PAD
    clamps = []
    for words in cards:
        if words[0][0] in "xX":
            models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__diode_")]
            if not models or not pad & set(words[1:models[0]]):
                continue
            nodes = ["PAD" if node in pad else node for node in words[1:models[0]]]
            values = dict(word.split("=", 1) for word in words[models[0] + 1:] if "=" in word)
            try:
                area, perimeter = float(values["area"]), float(values["perim"])
            except (KeyError, ValueError):
                raise LayoutError(f"{path}: {words[0]} gives no area and perim in um2 and um") from None
            if len(nodes) != 2:
                raise LayoutError(f"{path}: {words[0]} has {len(nodes)} nodes, not an anode and a cathode")
            kind = words[models[0]].removeprefix("sky130_fd_pr__")
            clamps.append((words[0], kind, nodes[0], nodes[1], area, perimeter))
    if not seen:
        raise LayoutError(f"{path} has no subcircuit readout")
    if not clamps:
        raise LayoutError(f"{path}: subcircuit readout has no diode on PAD")
    for rail, ends in (("VSS", ("VSS", "PAD")), ("VDD", ("PAD", "VDD"))):
        if not any(clamp[2:4] == ends for clamp in clamps):
            raise LayoutError(f"{path}: subcircuit readout has no pad clamp from {ends[0]} to {ends[1]}")
    return clamps


def pad_clamps(cell, schematic):
    """Failures of the schematic's PAD diodes that the layout lacks or draws too small."""
    wanted = read_clamps(schematic)
    pad = cell.net("PAD")
    cell.net("VSS")
    cell.net("VDD")

    # List the diodes on PAD
    found = []
    for polygon in (pad["sd"] & cell.shapes["diode"]).merged().each():
        junction = db.Region(polygon)
        kind, anode, cathode = diode_kind(cell, junction)
        found.append((kind, anode, cathode, junction.area(), junction.perimeter()))
        print(f"{cell.name}: diode on PAD, {kind} from {anode} to {cathode}, {cell.area(junction)} um2,"
              f" {cell.um(junction.perimeter())} um at {cell.where(junction)}")
    if not found:
        print(f"{cell.name}: PAD has no diffusion under a diode marker")

    # Match the largest diodes to the largest schematic clamps of each kind
    failures = []
    spare = sorted(found, key=lambda diode: -diode[3])
    for name, kind, anode, cathode, area, _ in sorted(wanted, key=lambda clamp: -clamp[4]):
        want = f"a {kind} of {number(area)} um2 from {anode} to {cathode}"
        match = [diode for diode in spare if diode[:3] == (kind, anode, cathode)]
        if not match:
            same_kind = [diode for diode in spare if diode[0] == kind]
            same_nets = [diode for diode in spare if diode[1:3] == (anode, cathode)]
            if same_kind:
                failures.append(f"pad clamp {name}, {want}, is drawn from {same_kind[0][1]} to {same_kind[0][2]}")
            elif same_nets:
                failures.append(f"pad clamp {name}, {want}, is drawn as a {same_nets[0][0]}")
            else:
                failures.append(f"pad clamp {name}, {want}, is missing")
            continue
        spare.remove(match[0])
        drawn = match[0][3]
        if drawn < round(area / cell.dbu ** 2):
            failures.append(f"pad clamp {name}, {want}, is only {number(drawn * cell.dbu ** 2)} um2")
        else:
            print(f"{cell.name}: clamp {name}, {want}, is drawn with {number(drawn * cell.dbu ** 2)} um2")
    return failures


def thick_oxide_spacing(cell):
    """Failures of diffusion or tap outside the thick-oxide marker that stands under 0.18 um from it.

    The kit's rule is hvdifftap.23, which sign-off's DRC does not check.
    """
    hvi = cell.shapes["hvi"]
    difftap = (cell.shapes["diff"] + cell.shapes["tap"]).merged()
    gates = cell.shapes["diff"] & cell.shapes["poly"]
    if hvi.is_empty() and not gates.is_empty():
        return ["the cell has transistors but no thick-oxide marker (75/20), and every transistor here is a"
                " thick-oxide one"]
    outside = difftap - hvi
    limit = round(HVI_SPACE / cell.dbu)
    pairs = sorted(hvi.separation_check(outside, limit, False, db.Metrics.Euclidian).each(),
                   key=lambda pair: (pair.bbox().center().x, pair.bbox().center().y))
    failures = []
    for pair in pairs:
        centre = pair.bbox().center()
        failures.append(f"diffusion or tap outside the thick-oxide marker at ({cell.um(centre.x)}, {cell.um(centre.y)}) um"
                        f" is {cell.um(pair.distance())} um from it, under hvdifftap.23's {number(HVI_SPACE)} um")
    if not failures:
        print(f"{cell.name}: {outside.count()} pieces of diffusion and tap outside the thick-oxide marker keep"
              f" {number(HVI_SPACE)} um from it")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python layout/check.py",
                                     description="check a pixel cell's VM guard ring or the readout's pad clamps, "
                                                 "and every cell's thick-oxide spacing")
    parser.add_argument("cell", help=f"one of {', '.join(CELLS)}")
    parser.add_argument("gds")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="netlist with subcircuit readout, for its clamps")
    args = parser.parse_args(argv)
    try:
        if args.cell not in CELLS:
            raise LayoutError(f"unknown cell, not one of {', '.join(CELLS)}")
        cell = Cell(args.cell, args.gds)
        failures = guard_rings(cell) if args.cell in PIXELS else pad_clamps(cell, args.schematic)
        failures += thick_oxide_spacing(cell)
    except LayoutError as error:
        failures = [str(error)]
    # Name the guard ring or the pad clamp only in a failure, since the planted faults look for those words
    for failure in failures:
        print(f"Error: {args.cell}: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
