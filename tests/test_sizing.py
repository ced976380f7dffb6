"""Sizing file reader."""

from pathlib import Path

import pytest

from arkmatch import sizing

CASE = Path(__file__).parent / "cases" / "sizing_small.toml"
ROOT = Path(__file__).parent.parent


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new))
    return path


def test_reads_case():
    print("the small case reads")
    chosen = sizing.read(CASE)
    assert chosen.cell == "small"
    assert chosen.devices["mn1"].w == 0.42
    assert chosen.devices["d1"].field("AREA") == pytest.approx(20.0)
    assert chosen.devices["d1"].field("PERIM") == pytest.approx(18.0)


def test_reads_committed_pixel():
    print("the committed pixel sizing reads")
    assert sizing.read(ROOT / "sizings" / "pixel.toml").cell == "pixel"


def test_missing_file_names_it(tmp_path):
    print("a missing sizing file")
    with pytest.raises(sizing.SizingError, match="none.toml: can't read"):
        sizing.read(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    print("a sizing file that is not TOML")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.read(variant(tmp_path, "w = 0.42", "w = = 0.42"))


@pytest.mark.parametrize("old, new, field", [
    ("w = 0.42", "w = 0.419", "device.mn1.w"),
    ("l = 4.0", "l = 0.499", "device.mn1.l"),
    ("l = 4.0", "l = 20.001", "device.mn1.l"),
    ("w = 5.0", "w = 1.999", "device.cm.w"),
    ("w = 4.0", "w = 0.449", "device.d1.w"),
])
def test_size_just_past_limit_fails(tmp_path, old, new, field):
    print(f"{field} just past its limit")
    with pytest.raises(sizing.SizingError, match=f"{field}: .* is outside"):
        sizing.read(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [("w = 0.42", "w = 0.42"), ("l = 4.0", "l = 0.5"), ("l = 4.0", "l = 20.0")])
def test_size_at_limit_reads(tmp_path, old, new):
    print(f"{new} at its limit")
    sizing.read(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new, words", [
    ("w = 0.42", 'w = "wide"', "device.mn1.w: expected a number"),
    ("w = 0.42\n", "", "device.mn1.w: expected a number"),
    ('kind = "nfet_g5v0d10v5"', 'kind = "nfet_nokit"', "device.mn1.kind: expected one of"),
    ("w = 0.42", "w = 0.42\nnf = 2", "device.mn1.nf: not a field"),
    ('cell = "small"', "cell = 3", "cell: expected the cell's name"),
    ("[device.mn1]", "[device.MN1]", "device.MN1: a device name"),
])
def test_bad_field_names_it(tmp_path, old, new, words):
    print(f"a bad field: {words}")
    with pytest.raises(sizing.SizingError, match=words):
        sizing.read(variant(tmp_path, old, new))


def test_fill_puts_sizes_in():
    print("tokens become sizes")
    chosen = sizing.read(CASE)
    text = "XD1 a b d area=SZ_D1_AREA perim=SZ_D1_PERIM\nXCM a b c W=SZ_CM_W L=SZ_CM_L\nXM1 d g s b n L=SZ_MN1_L W=SZ_MN1_W\n"
    filled = sizing.fill(text, chosen, "net.spice")
    assert "area=20 perim=18" in filled and "W=5 L=5" in filled and "L=4 W=0.42" in filled


def test_fill_refuses_unknown_device():
    print("a token of a device the sizing lacks")
    with pytest.raises(sizing.SizingError, match="device.mn9: net.spice uses SZ_MN9_W"):
        sizing.fill("XM9 a b c d n W=SZ_MN9_W SZ_MN1_W SZ_CM_W SZ_D1_W", sizing.read(CASE), "net.spice")


def test_fill_refuses_unused_device():
    print("a sized device the netlist lacks")
    with pytest.raises(sizing.SizingError, match="device.d1: sized, but net.spice has no such device"):
        sizing.fill("W=SZ_MN1_W W=SZ_CM_W", sizing.read(CASE), "net.spice")


def test_fill_refuses_field_of_other_kind():
    print("a transistor has no area")
    with pytest.raises(sizing.SizingError, match="asks for AREA"):
        sizing.fill("SZ_MN1_AREA SZ_CM_W SZ_D1_W", sizing.read(CASE), "net.spice")


def test_tcl_lists_every_device():
    print("the Tcl sizes name every device")
    text = sizing.tcl(sizing.read(CASE))
    assert "set size(mn1,w) 0.42" in text and "set size(d1,l) 5" in text and "set cell small" in text
