"""Sizing files."""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

# Drawn limits of the kit's generators, in um. A width's upper bound is the pixel's own 25 um floorplan, and a
# transistor's length ends at 20 um, where the kit's model bins end.
KINDS = {
    "nfet_g5v0d10v5": {"w": (0.42, 25.0), "l": (0.5, 20.0)},
    "pfet_g5v0d10v5": {"w": (0.42, 25.0), "l": (0.5, 20.0)},
    "cap_mim_m3_1": {"w": (2.0, 25.0), "l": (2.0, 25.0)},
    "diode_pw2nd_05v5": {"w": (0.45, 25.0), "l": (0.45, 25.0)},
}
NAME = re.compile(r"[a-z][a-z0-9]*")
TOKEN = re.compile(r"\bSZ_([A-Z][A-Z0-9]*)_([A-Z]+)\b")


class SizingError(Exception):
    """A sizing file that can't be used, with the file and field named."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: float
    l: float
    w_max: float = None
    l_min: float = None

    def field(self, word):
        """A size that a netlist asks for: W and L, or a diode's AREA and PERIM (in um2 and um, as the kit's scale wants)."""
        values = {"W": self.w, "L": self.l}
        if self.kind.startswith("diode"):
            values |= {"AREA": self.w * self.l, "PERIM": 2 * (self.w + self.l)}
        return values.get(word)


@dataclass(frozen=True)
class Sizing:
    path: Path
    cell: str
    devices: dict

    def fail(self, field, words):
        raise SizingError(f"{self.path}: {field}: {words}")


def read(path, plan=False):
    """Read and check a sizing file, or with plan, the sizer's plan. Every problem names the file and the field.

    A plan's device may add w_max and l_min: the sizer may widen it from w up to w_max, and shorten it from l down
    to l_min.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: can't read the sizing file ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from None

    # Check the top level
    unknown = sorted(set(table) - {"cell", "device"})
    if unknown:
        raise SizingError(f"{path}: {unknown[0]}: not a field of a sizing file (cell, device)")
    cell = table.get("cell")
    if not isinstance(cell, str) or not re.fullmatch(r"\w+", cell):
        raise SizingError(f"{path}: cell: expected the cell's name, got {cell!r}")
    entries = table.get("device")
    if not isinstance(entries, dict) or not entries:
        raise SizingError(f"{path}: device: expected a [device.NAME] table for each device")

    # Check each device
    devices = {}
    for name, entry in entries.items():
        where = f"device.{name}"
        if not NAME.fullmatch(name):
            raise SizingError(f"{path}: {where}: a device name is lower-case letters and digits")
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: {where}: expected a table with kind, w and l")
        fields = {"kind", "w", "l", "w_max", "l_min"} if plan else {"kind", "w", "l"}
        extra = sorted(set(entry) - fields)
        if extra:
            raise SizingError(f"{path}: {where}.{extra[0]}: not a field of a device ({', '.join(sorted(fields))})")
        kind = entry.get("kind")
        if kind not in KINDS:
            raise SizingError(f"{path}: {where}.kind: expected one of {', '.join(KINDS)}, got {kind!r}")
        for field, (least, most) in KINDS[kind].items():
            value = entry.get(field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"{path}: {where}.{field}: expected a number in um, got {value!r}")
            if not least <= value <= most:
                raise SizingError(f"{path}: {where}.{field}: {value:g} um is outside {least:g} to {most:g} um for {kind}")
        w_max = entry.get("w_max")
        if w_max is not None:
            if kind not in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
                raise SizingError(f"{path}: {where}.w_max: only a transistor is widened by the sizer")
            if isinstance(w_max, bool) or not isinstance(w_max, (int, float)) or not entry["w"] <= w_max <= KINDS[kind]["w"][1]:
                raise SizingError(f"{path}: {where}.w_max: expected a width from w to {KINDS[kind]['w'][1]:g} um, got {w_max!r}")
            w_max = float(w_max)
        l_min = entry.get("l_min")
        if l_min is not None:
            if w_max is None:
                raise SizingError(f"{path}: {where}.l_min: only a device with w_max is sized")
            if isinstance(l_min, bool) or not isinstance(l_min, (int, float)) or not KINDS[kind]["l"][0] <= l_min <= entry["l"]:
                raise SizingError(f"{path}: {where}.l_min: expected a length from {KINDS[kind]['l'][0]:g} um to l, got {l_min!r}")
            l_min = float(l_min)
        devices[name] = Device(name, kind, float(entry["w"]), float(entry["l"]), w_max, l_min)
    return Sizing(path, cell, devices)


def fill(text, sizing, source):
    """Put the sizes into a netlist whose devices carry tokens such as SZ_MN1_W.

    Every token must name a device and a field of the sizing, and every device must be used.
    """
    used = set()

    def value(match):
        name, word = match[1].lower(), match[2]
        device = sizing.devices.get(name)
        if device is None:
            raise SizingError(f"{sizing.path}: device.{name}: {source} uses {match[0]}, and the sizing has no such device")
        number = device.field(word)
        if number is None:
            raise SizingError(f"{sizing.path}: device.{name}: {source} asks for {word}, which a {device.kind} does not have")
        used.add(name)
        return f"{number:.6g}"

    filled = TOKEN.sub(value, text)
    unused = sorted(set(sizing.devices) - used)
    if unused:
        raise SizingError(f"{sizing.path}: device.{unused[0]}: sized, but {source} has no such device")
    return filled


def netlist(text, sizing, source):
    """The schematic's netlist with the sizes filled in, its subcircuit named after the sizing's cell."""
    filled = fill(text, sizing, source)
    name = Path(source).stem
    if sizing.cell != name:
        filled, count = re.subn(rf"(?im)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{sizing.cell}", filled)
        if count != 1:
            raise SizingError(f"{source}: expected one .subckt {name} to name {sizing.cell}")
    return filled


def tcl(sizing):
    """The sizes as a Tcl array, for the layout generator."""
    lines = [f"# Generated by arkmatch from {sizing.path}; do not edit", f"set cell {sizing.cell}"]
    for device in sizing.devices.values():
        lines += [f"set size({device.name},kind) {device.kind}",
                  f"set size({device.name},w) {device.w:.6g}",
                  f"set size({device.name},l) {device.l:.6g}"]
    return "\n".join(lines) + "\n"
