"""Layout check of the VM guard ring, the pad clamps and the thick-oxide spacing."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases.check_layouts import NETLIST, Drawing, junction, pixel, readout, ring, tap, wire

CHECK = Path(__file__).parent.parent / "layout" / "check.py"

RING = re.compile(r"VM (.+?) at \((\S+), (\S+)\) to \((\S+), (\S+)\) um, (\S+) um2, inside a closed ring of VSS tap "
                  r"(\S+) x (\S+) um outside and (\S+) x (\S+) um inside")
CLAMP = re.compile(r"diode on PAD, (\S+) from (\S+) to (\S+), (\S+) um2, (\S+) um")
THICK_OXIDE = re.compile(r"diffusion or tap outside the thick-oxide marker at \((\S+), (\S+)\) um is (\S+) um from it, "
                         r"under hvdifftap.23's 0.18 um")
MISSING = "pad clamp XDCN, a diode_pw2nd_05v5 of 100 um2 from VSS to PAD, is missing"


def run(cell, gds, *options):
    """Exit status and printout of the check."""
    result = subprocess.run([sys.executable, str(CHECK), cell, str(gds), *map(str, options)],
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def rings(output):
    """[(kind, x1, y1, x2, y2, area, outer width, outer height, inner width, inner height)] of the printout."""
    return [(match[0], *map(float, match[1:])) for match in RING.findall(output)]


def clamps(output):
    """[(kind, anode, cathode, area, perimeter)] of the printout."""
    return [(kind, anode, cathode, float(area), float(perimeter)) for kind, anode, cathode, area, perimeter
            in CLAMP.findall(output)]


def errors(output):
    return [line for line in output.splitlines() if line.startswith("Error:")]


def check_pixel(tmp_path, drawing):
    return run("pixel", drawing.write(tmp_path / "pixel.gds"))


def check_readout(tmp_path, drawing, netlist=NETLIST):
    schematic = tmp_path / "readout.spice"
    schematic.write_text(netlist)
    return run("readout", drawing.write(tmp_path / "readout.gds"), "--schematic", schematic)


# Guard ring

JUNCTION = ("n+ junction", 1.5, 1.5, 5.5, 4.5, 12.0)
DRAIN = ("p+ source/drain in an n-well", 8.0, 3.0, 8.7, 5.0, 1.4)
OUTER = (10.0, 8.0, 9.42, 7.42)
INNER = (5.4, 4.4, 4.82, 3.82)


def test_guard_ring_figures_match_the_drawing(tmp_path):
    print("a 4 x 3 um junction and a 0.7 x 2 um drain on VM in a 10 x 8 um VSS ring of 0.29 um tap")
    status, output = check_pixel(tmp_path, pixel())
    assert status == 0, output
    assert sorted(rings(output)) == sorted([(*JUNCTION, *OUTER), (*DRAIN, *OUTER)])


@pytest.mark.parametrize("cell", ["pixel", "readout"])
def test_passing_check_prints_no_failure_words(tmp_path, cell):
    print(f"a passing {cell} prints neither 'guard ring' nor 'pad clamp', the words the planted faults look for")
    status, output = check_pixel(tmp_path, pixel()) if cell == "pixel" else check_readout(tmp_path, readout())
    assert status == 0, output
    assert "guard ring" not in output.lower() and "pad clamp" not in output.lower()


@pytest.mark.parametrize("outlines", [((0.8, 0.8, 6.2, 5.2), (0, 0, 10, 8)), ((0, 0, 10, 8), (0.8, 0.8, 6.2, 5.2))])
def test_guard_ring_is_the_tightest_around_each_diffusion(tmp_path, outlines):
    print(f"nested VSS rings drawn in the order {outlines}")
    status, output = check_pixel(tmp_path, pixel(rings=outlines))
    assert status == 0, output
    assert sorted(rings(output)) == sorted([(*JUNCTION, *INNER), (*DRAIN, *OUTER)])


@pytest.mark.parametrize("gap", [0.29, 0.005])
def test_ring_with_a_gap_fails(tmp_path, gap):
    print(f"a VSS ring with a {gap} um gap")
    status, output = check_pixel(tmp_path, pixel(gap=gap))
    assert status == 1
    assert len(errors(output)) == 2
    assert all("guard ring" in line for line in errors(output))
    assert "VM n+ junction at (1.5, 1.5) to (5.5, 4.5) um" in output


def test_ring_on_another_net_fails(tmp_path):
    print("a closed ring tied to VDD, with VSS on a tap outside it")
    status, output = check_pixel(tmp_path, pixel(ring_net="VDD"))
    assert status == 1
    assert len(errors(output)) == 2
    assert all("guard ring" in line and "not tied to VSS" in line for line in errors(output))


def test_ring_of_n_tap_fails(tmp_path):
    print("a closed ring of n+ tap tied to VSS")
    status, output = check_pixel(tmp_path, pixel(ring_implant="nsdm"))
    assert status == 1
    assert len(errors(output)) == 2 and "guard ring" in output


@pytest.mark.parametrize("first", [True, False])
def test_diffusion_outside_the_ring_fails(tmp_path, first):
    print(f"a third VM junction outside the ring, drawn {'first' if first else 'last'}")
    status, output = check_pixel(tmp_path, pixel(outside=(11, 1, first)))
    assert status == 1
    assert errors(output) == ["Error: pixel: VM n+ junction at (11, 1) to (13, 3) um, 4 um2, "
                              "has no closed guard ring of VSS substrate tap"]
    assert sorted(rings(output)) == sorted([(*JUNCTION, *OUTER), (*DRAIN, *OUTER)])


def test_vm_on_a_mim_top_plate_stays_off_the_bottom_plate(tmp_path):
    print("VM on a capm top plate over a met3 bottom plate on VSS")
    drawing = pixel()
    drawing.box("met3", 20, 0, 30, 10)
    drawing.label("met3", "VSS", 20.5, 0.5)
    drawing.box("capm", 21, 1, 29, 9)
    drawing.box("via3", 24.9, 4.9, 25.1, 5.1)
    drawing.box("met4", 1.4, 4.7, 25.3, 5.3)
    drawing.box("via3", 1.7, 4.9, 1.9, 5.1)
    drawing.box("met3", 1.5, 2.8, 2.1, 5.2)
    drawing.box("via2", 1.7, 2.9, 1.9, 3.1)
    status, output = check_pixel(tmp_path, drawing)
    assert status == 0, output
    assert len(rings(output)) == 2


def test_vm_shorted_to_vss_fails(tmp_path):
    print("a VSS label on VM's metal")
    drawing = pixel()
    drawing.label("met1", "VSS", 8.35, 4)
    status, output = check_pixel(tmp_path, drawing)
    assert status == 1
    assert errors(output) == ["Error: pixel: VM is shorted to VSS"]


def test_vm_without_diffusion_fails(tmp_path):
    print("VM on metal alone")
    drawing = Drawing("pixel")
    ring(drawing, 0, 0, 10, 8)
    wire(drawing, "met2", 2, 2, 6, 2)
    drawing.label("met2", "VM", 2, 2)
    status, output = check_pixel(tmp_path, drawing)
    assert status == 1
    assert errors(output) == ["Error: pixel: VM reaches no diffusion, so there is nothing to guard"]


# Pad clamps

def test_clamp_figures_match_the_drawing(tmp_path):
    print("a 10 x 10 um pw2nd clamp, a 2 x 2 um pd2nw clamp and a 20 um2 nfet drain on PAD")
    status, output = check_readout(tmp_path, readout())
    assert status == 0, output
    assert sorted(clamps(output)) == [("diode_pd2nw_05v5", "PAD", "VDD", 4.0, 8.0),
                                      ("diode_pw2nd_05v5", "VSS", "PAD", 100.0, 40.0)]


@pytest.mark.parametrize("options, name, drawn", [
    ({"n_clamps": ((9.999, 10),)}, "XDCN", 99.99),
    ({"p_clamps": ((1.995, 2),)}, "XDCP", 3.99),
])
def test_clamp_just_under_the_schematic_fails(tmp_path, options, name, drawn):
    print(f"{name} drawn with {drawn} um2")
    status, output = check_readout(tmp_path, readout(**options))
    assert status == 1
    assert len(errors(output)) == 1
    assert f"pad clamp {name}" in output and f"is only {drawn:g} um2" in output


@pytest.mark.parametrize("sizes, passes", [
    (((10, 10), (9.999, 10)), True),
    (((9.999, 10), (10, 10)), True),
    (((5, 10), (9.999, 10)), False),
    (((9.999, 10), (5, 10)), False),
])
def test_largest_clamp_meets_the_schematic(tmp_path, sizes, passes):
    print(f"two pw2nd clamps of {sizes[0][0] * sizes[0][1]:g} and {sizes[1][0] * sizes[1][1]:g} um2")
    status, output = check_readout(tmp_path, readout(n_clamps=sizes))
    assert len(clamps(output)) == 3
    if passes:
        assert status == 0, output
        assert "clamp XDCN, a diode_pw2nd_05v5 of 100 um2 from VSS to PAD, is drawn with 100 um2" in output
    else:
        assert status == 1
        assert errors(output) == ["Error: readout: pad clamp XDCN, a diode_pw2nd_05v5 of 100 um2 from VSS to PAD, "
                                  "is only 99.99 um2"]


@pytest.mark.parametrize("options, drawn", [
    ({"n_cover": ("hvi",)}, "diode_pw2nd_11v0"),
    ({"n_cover": ("lvtn",)}, "diode_pw2nd_05v5_lvt"),
    ({"p_cover": ("hvi",)}, "diode_pd2nw_11v0"),
])
def test_clamp_of_the_wrong_kind_fails(tmp_path, options, drawn):
    print(f"a clamp drawn as a {drawn}")
    status, output = check_readout(tmp_path, readout(**options))
    assert status == 1
    assert len(errors(output)) == 1
    assert "pad clamp" in errors(output)[0] and f"is drawn as a {drawn}" in errors(output)[0]


def test_p_junction_outside_a_well_is_no_pw2nd_clamp(tmp_path):
    print("the VSS clamp drawn as a p+ junction outside a well")
    status, output = check_readout(tmp_path, readout(n_implant="psdm"))
    assert status == 1
    assert "diode on PAD, p+ junction outside an n-well" in output
    assert errors(output) == [f"Error: readout: {MISSING}"]


@pytest.mark.parametrize("options, found", [
    ({"well_net": "VSS"}, "is drawn from PAD to VSS"),
    ({"substrate_net": "GND"}, "is drawn from GND to PAD"),
])
def test_clamp_on_the_wrong_nets_fails(tmp_path, options, found):
    print(f"a clamp whose tie is on {next(iter(options.values()))}")
    status, output = check_readout(tmp_path, readout(**options))
    assert status == 1
    assert len(errors(output)) == 1
    assert "pad clamp" in errors(output)[0] and found in errors(output)[0]


@pytest.mark.parametrize("options, name", [({"n_clamps": ()}, "XDCN"), ({"p_clamps": ()}, "XDCP")])
def test_missing_clamp_fails(tmp_path, options, name):
    print(f"no {name}, with the nfet drain still on PAD")
    status, output = check_readout(tmp_path, readout(**options))
    assert status == 1
    assert len(errors(output)) == 1
    assert f"pad clamp {name}" in errors(output)[0] and errors(output)[0].endswith("is missing")


def test_buffer_drain_is_no_clamp(tmp_path):
    print("a 200 um2 nfet drain on PAD without a diode marker, and no pw2nd clamp")
    status, output = check_readout(tmp_path, readout(n_clamps=(), drain_width=200))
    assert status == 1
    assert clamps(output) == [("diode_pd2nw_05v5", "PAD", "VDD", 4.0, 8.0)]
    assert errors(output) == [f"Error: readout: {MISSING}"]


# Thick-oxide spacing

def lone_tap(drawing, spaces):
    """Add a 1 x 2 um thick-oxide block right of the ring for each space, each with a tap that far right of it.

    A negative space puts the tap's left edge inside the block, across its edge or wholly in it.
    """
    for row, space in enumerate(spaces):
        y = 10 + 3 * row
        drawing.box("hvi", 12, y, 13, y + 2)
        tap(drawing, 13 + space, y)
    return drawing


def too_near(output):
    """[(x, y, space)] of the thick-oxide spacing failures of the printout."""
    return [tuple(map(float, match)) for match in THICK_OXIDE.findall(output)]


@pytest.mark.parametrize("offset, found", [
    (0.175, 0.175), (0.179, 0.179), (0.18, None), (0.25, None), (-0.3, 0.0), (-0.65, None),
])
def test_tap_near_the_thick_oxide_marker(tmp_path, offset, found):
    print(f"a tap whose left edge lies {offset} um right of the thick-oxide marker's edge")
    status, output = check_pixel(tmp_path, lone_tap(pixel(), [offset]))
    if found is None:
        assert status == 0, output
        assert "pieces of diffusion and tap outside the thick-oxide marker keep 0.18 um from it" in output
    else:
        assert status == 1
        assert len(errors(output)) == 1
        [(x, y, space)] = too_near(output)
        assert space == found and abs(x - (13 + found / 2)) < 0.001 and 10 < y < 10.6


@pytest.mark.parametrize("spaces", [(0.1, 0.15), (0.15, 0.1)])
def test_every_tap_near_the_thick_oxide_marker_is_named(tmp_path, spaces):
    print(f"two taps {spaces[0]} and {spaces[1]} um from two blocks of the thick-oxide marker")
    status, output = check_pixel(tmp_path, lone_tap(pixel(), spaces))
    assert status == 1
    assert len(errors(output)) == 2
    assert sorted((round((y - 10) // 3), found) for _, y, found in too_near(output)) == list(enumerate(spaces))


def test_transistors_without_the_thick_oxide_marker_fail(tmp_path):
    print("a readout whose nfet has no thick-oxide marker")
    drawing = readout()
    drawing.cell.shapes(drawing.layout.layer(75, 20)).clear()
    status, output = check_readout(tmp_path, drawing)
    assert status == 1
    assert errors(output) == ["Error: readout: the cell has transistors but no thick-oxide marker (75/20), "
                              "and every transistor here is a thick-oxide one"]


# Inputs that stop the check

def test_missing_gds_fails(tmp_path):
    print("a GDS file that does not exist")
    status, output = run("pixel", tmp_path / "none.gds")
    assert status == 1
    assert output.strip() == f"Error: pixel: {tmp_path / 'none.gds'}: no such GDS file"


@pytest.mark.parametrize("content", [b"", b"pixel.gds\n", bytes(range(256))])
def test_garbled_gds_fails(tmp_path, content):
    print(f"a file of {len(content)} bytes that is not GDS")
    path = tmp_path / "pixel.gds"
    path.write_bytes(content)
    status, output = run("pixel", path)
    assert status == 1
    assert output.strip() == f"Error: pixel: {path} is not a GDS file"


def test_truncated_gds_fails(tmp_path):
    print("a GDS cut off half way")
    path = pixel().write(tmp_path / "pixel.gds")
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    status, output = run("pixel", path)
    assert status == 1
    assert len(output.strip().splitlines()) == 1 and "can't be read" in output


def test_unknown_cell_fails(tmp_path):
    print("the made-up cell pixel_d")
    status, output = run("pixel_d", pixel().write(tmp_path / "pixel.gds"))
    assert status == 1
    assert output.strip() == "Error: pixel_d: unknown cell, not one of pixel, pixel_b, pixel_c, readout"


def test_gds_of_another_cell_fails(tmp_path):
    print("pixel_b checked on a GDS of pixel")
    status, output = run("pixel_b", pixel().write(tmp_path / "pixel.gds"))
    assert status == 1
    assert output.strip() == f"Error: pixel_b: {tmp_path / 'pixel.gds'} has no cell pixel_b"


@pytest.mark.parametrize("cell, name", [("pixel", "VM"), ("pixel", "VSS"), ("readout", "PAD"), ("readout", "VDD")])
def test_missing_label_fails(tmp_path, cell, name):
    print(f"a {cell} without its {name} label")
    drawing = pixel() if cell == "pixel" else readout()
    for index in drawing.layout.layer_indexes():
        for shape in list(drawing.cell.shapes(index).each()):
            if shape.is_text() and shape.text_string == name:
                shape.delete()
    path = drawing.write(tmp_path / f"{cell}.gds")
    schematic = tmp_path / "readout.spice"
    schematic.write_text(NETLIST)
    status, output = run(cell, path, "--schematic", schematic)
    assert status == 1
    assert output.strip() == f"Error: {cell}: {path} has no {name} label"


def test_label_off_its_layer_fails(tmp_path):
    print("a VM label on met2 where no met2 is drawn")
    drawing = Drawing("pixel")
    junction(drawing, 1, 1, 3, 3)
    drawing.label("met2", "VM", 20, 20)
    ring(drawing, 0, 0, 10, 8)
    status, output = check_pixel(tmp_path, drawing)
    assert status == 1
    assert output.strip() == "Error: pixel: the VM label at (20, 20) um is on no met2"


def test_missing_netlist_fails(tmp_path):
    print("a schematic netlist that does not exist")
    path = readout().write(tmp_path / "readout.gds")
    status, output = run("readout", path, "--schematic", tmp_path / "none.spice")
    assert status == 1
    assert len(output.strip().splitlines()) == 1 and "can't read the schematic" in output


@pytest.mark.parametrize("netlist, message", [
    ("\n".join(line for line in NETLIST.splitlines() if not line.startswith(("XDC", "+"))), "has no diode on PAD"),
    (NETLIST.replace(".subckt readout", ".subckt pad_ring"), "has no subcircuit readout"),
    (NETLIST.replace("+ area=100 perim=40", "+ perim=40"), "XDCN gives no area and perim"),
    (NETLIST.replace("XDCP PAD VDD", "XDCP PADC VDD"), "has no pad clamp from PAD to VDD"),
    (NETLIST.replace("XDCN VSS PAD", "XDCN VSS PADC"), "has no pad clamp from VSS to PAD"),
    (NETLIST.replace("XDCP PAD VDD", "XDCP PADC VDD") + ".subckt readout_r PAD\nR1 PAD PADC "
     "sky130_fd_pr__res_generic_m1 W=1 L=1\n.ends\n", "has no pad clamp from PAD to VDD"),
])
def test_netlist_without_clamps_fails(tmp_path, netlist, message):
    print(f"a schematic that {message}")
    status, output = check_readout(tmp_path, readout(), netlist)
    assert status == 1
    assert len(output.strip().splitlines()) == 1 and message in output


@pytest.mark.parametrize("first, second", [("PAD", "PADC"), ("PADC", "PAD")])
def test_clamp_behind_a_metal_resistor_counts_on_pad(tmp_path, first, second):
    print(f"the VDD clamp on PADC, which a metal resistor from {first} to {second} joins to PAD")
    netlist = NETLIST.replace("XDCP PAD VDD", "XDCP PADC VDD").replace(
        ".ends", f"R1 {first} {second} sky130_fd_pr__res_generic_m1 W=1 L=1\n.ends", 1)
    status, output = check_readout(tmp_path, readout(), netlist)
    assert status == 0, output
    assert "clamp XDCP, a diode_pd2nw_05v5 of 4 um2 from PAD to VDD, is drawn with 4 um2" in output
