"""Kit model includes."""

import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
LIMITS = Path("signoff/pixel.limits.toml")
OPTIONS = "gmin=1e-15"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
TROUBLE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|no such vector|"
                     r"source stepping failed", re.M)


class KitError(Exception):
    """An unknown kit or corner, or a kit file that can't be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"


def run_folder(folder):
    """Make a run folder whose ngspice start-up file holds the run to one thread."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def trouble(log):
    """The first line of an ngspice log that makes its results worthless, or None."""
    found = TROUBLE.search(log)
    return found[0].strip() if found else None


def corners(limits=LIMITS):
    """{name: Corner} from the corner table of a limits file."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{limits}: can't read the corner table: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        passives = entry.get("res", "typ")
        if entry.get("cap", "typ") != passives:
            raise KitError(f"{limits}: corner {entry.get('name')}: res and cap move together on this kit")
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), passives)
    if not found:
        raise KitError(f"{limits}: no [[corner]] entries")
    return found


def library(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}; this project knows {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, KITS[kit])
    if not path.is_file():
        raise KitError(f"{path}: the kit's model library is missing")
    return path


def section(path, name):
    """The cards of one section of a model library, with its .lib calls written out as whole-path includes.

    ngspice spends about 9 s reading the library through .lib, and well under a second on the same files included.
    """
    found = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise KitError(f"{path}: no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, kit="sky130", mismatch=False, seed=None, limits=LIMITS):
    """Model, temperature and supply lines for one corner. mismatch draws a sample from the seed."""
    known = corners(limits)
    if corner not in known:
        raise KitError(f"unknown corner {corner!r}; {limits} has {', '.join(known)}")
    chosen = known[corner]
    text = "\n".join(section(library(kit), chosen.process + ("_mm" if mismatch else "")))
    # Swap in the passive corner, which the kit pairs only with typical transistors
    if chosen.passives != "typ":
        for old, new in (("res_nom", f"res_{chosen.passives}"), ("cap_nom", f"cap_{chosen.passives}"),
                         ("res_typical__cap_typical", f"res_{chosen.passives}__cap_{chosen.passives}")):
            if old not in text:
                raise KitError(f"section {chosen.process} has no {old} to replace")
            text = text.replace(old, new)
    lines = [text, f".option {OPTIONS}" + (f" seed={seed}" if seed is not None else ""),
             f".temp {chosen.temp:g}", f".param vdd={chosen.vdd:g}"]
    return "\n".join(lines) + "\n"


def mim_capacitance(w, l, passives="typ", kit="sky130"):
    """Capacitance in F of a cap_mim_m3_1 of w by l um at a passive corner, from the kit's parameter file.

    The kit grows each side by sw_cap_mim_dw before multiplying by sw_cap_mim_ca, so the corners move the area and
    the edge together.
    """
    name = {"typ": "nom", "high": "high", "low": "low"}.get(passives)
    if name is None:
        raise KitError(f"unknown passive corner {passives!r}")
    path = library(kit).parent / "continuous" / f"parameters_cap_{name}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"{path}: {error.strerror}") from None
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{key}\s*=\s*\{{([-+.\deE]+)\+corner_factor\*([-+.\deE]+)\}}", text, re.M)
        if not found:
            raise KitError(f"{path}: no {key} of the form {{value+corner_factor*shift}}")
        values[key] = float(found[1]) + float(found[2])
    grow = values["sw_cap_mim_dw"] * 1e6
    return values["sw_cap_mim_ca"] * (w + grow) * (l + grow)


def main(argv=None):
    """Fail on an ngspice log whose results are worthless, such as an operating point that found no solution."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m arkmatch.kit LOG", file=sys.stderr)
        return 2
    try:
        text = Path(args[0]).read_text(errors="replace")
    except OSError as error:
        print(f"Error: {args[0]}: can't read the log ({error.strerror})", file=sys.stderr)
        return 1
    found = trouble(text)
    if found:
        print(f"Error: {args[0]}: {found}", file=sys.stderr)
        return 1
    print(f"log: {args[0]} holds no failed analysis")
    return 0


if __name__ == "__main__":
    sys.exit(main())
