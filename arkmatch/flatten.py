"""Flat netlists of hierarchical schematics."""

import re
from pathlib import Path

# An element's words: key='quoted expression', key=value, or a plain word
WORD = re.compile(r"[^\s=']+='[^']*'|\S+")
IDENTIFIER = re.compile(r"[A-Za-z_]\w*")
PREFIX = "sky130_fd_pr__"
KINDS = {"nfet_g5v0d10v5": 4, "pfet_g5v0d10v5": 4, "cap_mim_m3_1": 2, "diode_pw2nd_05v5": 2, "diode_pd2nw_05v5": 2,
         "res_generic_m1": 2}
SIZES = {"nfet_g5v0d10v5": ("w", "l"), "pfet_g5v0d10v5": ("w", "l"), "cap_mim_m3_1": ("w", "l"),
         "diode_pw2nd_05v5": ("area", "perim"), "diode_pd2nw_05v5": ("area", "perim"), "res_generic_m1": ("w", "l")}

# The kit's metal resistors are models of ngspice's R element, and its other devices subcircuits
ELEMENT = {"res_generic_m1": "R"}


class FlattenError(Exception):
    """A netlist that can't be flattened, with the file and the line named."""


class Subcircuit:
    def __init__(self, name, ports, defaults, line):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.line = line
        self.cards = []


def cards(text):
    """(line number, card) for each card, with continuation lines joined and comments dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise FlattenError(f"line {number}: a continuation with no card before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def split(card):
    """The positional words and the key=value parameters of a card, in order."""
    words = WORD.findall(card)
    positional, parameters = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key] = value
        elif parameters:
            raise FlattenError(f"{word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, parameters


def read(text):
    """Every subcircuit of a netlist, by name."""
    circuits, current = {}, None
    for number, card in cards(text):
        try:
            positional, parameters = split(card)
        except FlattenError as error:
            raise FlattenError(f"line {number}: {error}") from None
        keyword = positional[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise FlattenError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(positional) < 2:
                raise FlattenError(f"line {number}: .subckt with no name")
            current = Subcircuit(positional[1], positional[2:], parameters, number)
            if current.name in circuits:
                raise FlattenError(f"line {number}: a second .subckt {current.name}")
            circuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise FlattenError(f"line {number}: .ends with no .subckt")
            current = None
        elif current is not None:
            current.cards.append((number, card))
    if current is not None:
        raise FlattenError(f"line {current.line}: .subckt {current.name} has no .ends")
    return circuits


def substitute(value, values):
    """A parameter's value with the subcircuit's parameters put in."""
    if value in values:
        return values[value]
    if value.startswith("'"):
        return IDENTIFIER.sub(lambda match: values.get(match[0], match[0]), value)
    return value


def number(value):
    try:
        return float(value)
    except ValueError:
        return None


def expand(circuits, name, nets, values, prefix, devices, stack):
    """Append the kit devices of one instance of a subcircuit, with its nets and parameters given."""
    circuit = circuits[name]
    for line, card in circuit.cards:
        positional, parameters = split(card)
        element = positional[0]
        where = f"line {line}: {prefix}{element}"
        model = positional[-1]
        letter = ELEMENT.get(model.removeprefix(PREFIX), "X")
        if element[0].upper() != letter:
            raise FlattenError(f"{where} is not an {letter} element, which a {model} must be")
        local = positional[1:-1]
        mapped = [net if net in ("0",) else nets.get(net, f"{prefix}{net}") for net in local]
        parameters = {key: substitute(value, values) for key, value in parameters.items()}
        if model in circuits:
            child = circuits[model]
            if len(local) != len(child.ports):
                raise FlattenError(f"{where} gives {len(local)} nets to {model}, which has {len(child.ports)} ports")
            if model in stack:
                raise FlattenError(f"{where}: {model} instantiates itself")
            unknown = sorted(set(parameters) - set(child.defaults))
            if unknown:
                raise FlattenError(f"{where} sets {unknown[0]}, which {model} does not have")
            inner = dict(child.defaults) | parameters
            expand(circuits, model, dict(zip(child.ports, mapped)), inner, f"{prefix}{element}_", devices,
                   stack | {model})
            continue
        kind = model.removeprefix(PREFIX)
        if model == kind or kind not in KINDS:
            raise FlattenError(f"{where}: {model} is neither a subcircuit of the netlist nor a kit device it knows")
        if len(local) != KINDS[kind]:
            raise FlattenError(f"{where} gives {len(local)} nets to {kind}, which has {KINDS[kind]}")
        sizes = {key.lower(): value for key, value in parameters.items()}
        for key in SIZES[kind]:
            if number(sizes.get(key, "")) is None:
                raise FlattenError(f"{where}: its {key} is {sizes.get(key)!r}, not a number once the "
                                   f"parameters are put in")
        count = sizes.get("m", "1")
        if number(count) is None or number(count) < 1 or number(count) != int(number(count)):
            raise FlattenError(f"{where}: its m is {count!r}, not a whole number")
        if "mult" in sizes and number(sizes["mult"]) != number(count):
            raise FlattenError(f"{where} has mult={sizes['mult']} and m={count}")
        name = f"{prefix}{element}" if letter == "X" else f"{element[0]}{prefix}{element[1:]}"
        devices.append({"name": name, "model": model, "kind": kind, "nets": mapped,
                        "parameters": parameters, "sizes": {key: number(sizes[key]) for key in SIZES[kind]},
                        "m": int(number(count))})


def flatten(text, cell):
    """The kit devices of one cell, every subcircuit expanded, each a dict of its name, nets and sizes.

    Inner nets and devices take the instance's name as a prefix (XF0 and its net X give XF0_X), as sign-off's
    extraction names the nets of a flattened layout.
    """
    circuits = read(text)
    if cell not in circuits:
        raise FlattenError(f"no .subckt {cell}")
    top = circuits[cell]
    devices = []
    expand(circuits, cell, {port: port for port in top.ports}, dict(top.defaults), "", devices, {cell})
    if not devices:
        raise FlattenError(f".subckt {cell} holds no kit device")
    names = [device["name"] for device in devices]
    if len(set(names)) != len(names):
        raise FlattenError(f".subckt {cell} gives two devices one flat name")
    return top.ports, devices


def netlist(ports, devices, cell, source):
    """The flat subcircuit as SPICE."""
    lines = [f"** Generated by arkmatch flatten from {source}; do not edit", f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        words = [device["name"], *device["nets"], device["model"]]
        words += [f"{key}={value}" for key, value in device["parameters"].items()]
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def tcl(ports, devices, cell, source):
    """The devices as a Tcl array, for the layout generator."""
    lines = [f"# Generated by arkmatch flatten from {source}; do not edit", f"set cell {cell}",
             f"set ports {{{' '.join(ports)}}}"]
    for device in devices:
        sizes = " ".join(f"{key} {value:.6g}" for key, value in device["sizes"].items())
        lines.append(f"set device({device['name']}) {{kind {device['kind']} {sizes} m {device['m']} "
                     f"nets {{{' '.join(device['nets'])}}}}}")
    return "\n".join(lines) + "\n"


def write(source, cell, out, tcl_out=None):
    """Flatten one cell of a netlist file into a SPICE file and, if asked, a Tcl file."""
    source = Path(source)
    try:
        text = source.read_text()
    except OSError as error:
        raise FlattenError(f"{source}: can't read the netlist ({error.strerror})") from None
    try:
        ports, devices = flatten(text, cell)
    except FlattenError as error:
        raise FlattenError(f"{source}: {error}") from None
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(netlist(ports, devices, cell, source))
    if tcl_out:
        Path(tcl_out).parent.mkdir(parents=True, exist_ok=True)
        Path(tcl_out).write_text(tcl(ports, devices, cell, source))
    return devices
