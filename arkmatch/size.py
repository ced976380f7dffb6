"""Sizing to a fixed-pattern-noise target."""

import concurrent.futures
import math
import os
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import budget, floor, kit, sizing, waves

# Widths are rounded up to this grid, in um
GRID = 0.01

# Verification rounds after the first allocation, each one budget at the worst corner
ROUNDS = 4

# A design this far under its target is shrunk again while rounds remain, and each round aims this far under it
SLACK = 0.97
AIM = 0.99

# Longest that Magic or an extraction of one trial may take
MINUTES = 10

# VM must keep this far from each rail at every corner, in V
HEADROOM = 0.2
RATE = (10.0, 60.0)


@dataclass
class Term:
    """One device in the sizer's model: its sensitivity at a corner, its coefficient and its bounds."""

    device: str
    sensitivity: float
    coefficient: float
    l: float
    w_min: float
    w_max: float
    l_min: float = None

    @property
    def weight(self):
        return abs(self.sensitivity * self.coefficient)

    def variance(self, size):
        w, l = size
        return self.weight ** 2 / (w * l)


@dataclass
class Model:
    """The budget of one corner, split into the devices the sizer sizes and a fixed rest.

    A design is {device: (w, l)} for the sized devices.
    """

    corner: str
    terms: list
    fixed: float

    def variance(self, chosen):
        return self.fixed + sum(term.variance(chosen[term.device]) for term in self.terms)

    def fpn(self, chosen):
        return float(np.sqrt(self.variance(chosen)))

    def area(self, chosen):
        return sum(chosen[term.device][0] * chosen[term.device][1] for term in self.terms)


def model(found, plan, table):
    """The sizer's model of one corner from a budget: terms for the devices with w_max, the rest fixed."""
    terms, fixed = [], 0.0
    for share in found.shares:
        device = plan.devices.get(share.element.device)
        if device is None:
            raise sizing.SizingError(f"{plan.path}: the budget has a device {share.element.device} that the plan lacks")
        if device.w_max is None:
            fixed += share.share ** 2
            continue
        terms.append(Term(device.name, share.sensitivity, table[device.kind], device.l, device.w, device.w_max,
                          device.l_min or device.l))
    return Model(found.corner, terms, fixed)


def round_up(width, term):
    return min(max(math.ceil(width / GRID - 1e-9) * GRID, term.w_min), term.w_max)


def spread(models, scale):
    """The design of one scale of the closed form: gate area in proportion to sensitivity times coefficient.

    Above the scale where every device reaches its least width, the widths follow the closed form at the plan's
    lengths. Below it the widths stay least and the lengths shorten by a common factor, down to their l_min, which
    keeps the ratio of the devices' currents.
    """
    weights = {term.device: max(other.weight for model_ in models for other in model_.terms if other.device == term.device)
               for term in models[0].terms}
    least = min(term.w_min * term.l / weights[term.device] for term in models[0].terms)
    if scale >= least:
        return {term.device: (round_up(scale * weights[term.device] / term.l, term), term.l) for term in models[0].terms}
    factor = max(scale / least, max(term.l_min / term.l for term in models[0].terms))
    return {term.device: (term.w_min, max(math.ceil(term.l * factor / GRID - 1e-9) * GRID, term.l_min))
            for term in models[0].terms}


def worst(models, chosen):
    return max(models, key=lambda model_: model_.fpn(chosen))


def solve(models, target):
    """The least scale of the closed form whose worst corner meets the target, by bisection.

    Rounding to the grid only grows a device, so the design meets the target whenever the unrounded one does.
    """
    largest = {term.device: (term.w_max, term.l) for term in models[0].terms}
    if worst(models, largest).fpn(largest) > target:
        limit = worst(models, largest)
        raise sizing.SizingError(
            f"target {target * 100:.3g} % is out of reach: with {', '.join(largest)} at their largest widths "
            f"({', '.join(f'{w:g}' for w, _ in largest.values())} um) the budget gives {limit.fpn(largest) * 100:.3g} % at "
            f"{limit.corner}, and the devices it does not size give {math.sqrt(limit.fixed) * 100:.3g} % alone")
    low, high = 0.0, 1.0
    while worst(models, spread(models, high)).fpn(spread(models, high)) > target:
        high *= 2
    for _ in range(60):
        middle = (low + high) / 2
        chosen = spread(models, middle)
        low, high = (middle, high) if worst(models, chosen).fpn(chosen) > target else (low, middle)
    return high


def allocate(models, target):
    """The least-area design whose worst corner meets the target, on the closed form."""
    return spread(models, solve(models, target))


def brute(models, target, devices, steps=200):
    """The least-area widths on a grid over each named device's range at the plan's lengths, the rest at their
    least; for comparison with the closed form."""
    terms = {term.device: term for term in models[0].terms}
    axes = [np.linspace(terms[name].w_min, terms[name].w_max, steps) for name in devices]
    grids = dict(zip(devices, np.meshgrid(*axes, indexing="ij")))
    chosen = {name: (grids.get(name, term.w_min), term.l) for name, term in terms.items()}
    area = models[0].area(chosen) * np.ones(grids[devices[0]].shape)
    fits = np.ones(area.shape, dtype=bool)
    for model_ in models:
        fits &= model_.variance(chosen) <= target ** 2
    if not fits.any():
        raise sizing.SizingError(f"no point of the grid meets {target * 100:.3g} %")
    best = np.unravel_index(np.argmin(np.where(fits, area, np.inf)), area.shape)
    return {name: (float(grids[name][best]) if name in grids else terms[name].w_min, terms[name].l) for name in terms}, float(area[best])


def meets(fpn, target):
    return fpn <= target


def design(plan, cell, chosen):
    """The plan with the given sizes {device: (w, l)}, as the sizing of a cell."""
    devices = {name: replace(device, w=chosen.get(name, (device.w, device.l))[0], l=chosen.get(name, (device.w, device.l))[1],
                             w_max=None, l_min=None) for name, device in plan.devices.items()}
    return sizing.Sizing(plan.path, cell, devices)


def operation(netlist, cell, benches, corners, folder, jobs=None):
    """{corner: (rate in Hz, lowest VM, highest VM, supply)} from the rate and reset benches on a netlist."""
    def one(corner, bench, name):
        run = kit.run_folder(Path(folder) / f"{name}_{corner}")
        (run / "cell.spice").write_text(netlist)
        (run / "run.sp").write_text(floor.deck(bench, run / "cell.spice", corner))
        floor.ngspice(run)
        found = waves.load(run / f"{name}.txt", waves.MEASURES[name][1])
        return waves.MEASURES[name][0](found), waves.supply(found)

    with concurrent.futures.ThreadPoolExecutor(jobs or os.cpu_count()) as pool:
        futures = {(corner, name): pool.submit(one, corner, benches[name], name) for corner in corners for name in ("rate", "reset")}
        found = {key: future.result() for key, future in futures.items()}
    results = {}
    for corner in corners:
        (rate, _), (reset, vdd) = found[corner, "rate"], found[corner, "reset"]
        results[corner] = (rate["rate_hz"], reset["vm_min_v"], reset["vm_max_v"], vdd)
    return results


def check_operation(results, cell):
    """Stop on the first corner whose rate leaves its window or whose VM comes too near a rail."""
    for corner, (rate, low, high, vdd) in results.items():
        if not RATE[0] <= rate <= RATE[1]:
            raise sizing.SizingError(f"{cell}: the rate at 4 pA is {rate:.4g} Hz at {corner}, outside {RATE[0]:g} to {RATE[1]:g} Hz")
        if low < HEADROOM:
            raise sizing.SizingError(f"{cell}: VM falls to {low:.3f} V at {corner}, within {HEADROOM:g} V of VSS")
        if high - (vdd - HEADROOM) > 1e-9:
            raise sizing.SizingError(f"{cell}: VM rises to {high:.3f} V at {corner}, within {HEADROOM:g} V of VDD ({vdd:g} V)")


@dataclass
class Result:
    cell: str
    target: float
    widths: dict
    area: float
    corner: str
    budgeted: float
    rounds: list
    operation: dict


def rest(found, base, plan):
    """A round's budget of the sized devices, completed with the other devices' shares from the base budget.

    Those shares hardly move while ML and MRB change: for the three committed sizings the sizer's figure and the
    full prediction of the same cell differ by at most 0.0007 % of sigma/mean. Leaving them out of the rounds' runs
    spares nine tenths of each round.
    """
    sized = {share.element.device for share in found.shares}
    shares = found.shares + [share for share in base.shares if share.element.device not in sized]
    return replace(found, shares=shares)


def slope(rounds):
    """d ln(sigma/mean) / d ln(area) from the last two rounds, or -1/2 (Pelgrom) before there are two."""
    if len(rounds) < 2 or rounds[-1][1] == rounds[-2][1]:
        return -0.5
    (_, area_before, fpn_before), (_, area, fpn) = rounds[-2:]
    return min(max(math.log(fpn / fpn_before) / math.log(area / area_before), -1.0), -0.25)


def draw(plan, template_text, chosen, folder):
    """Draw and extract a trial sizing in a build folder of its own. Returns (schematic, extracted) netlists.

    The trial keeps the plan's cell name, so that the nominal rate and reset decks run it, and its extraction
    is the one that the cell of the same sizes gets in the views.
    """
    folder = Path(folder).resolve()
    trial = design(plan, plan.cell, chosen)
    schematic = sizing.netlist(template_text, trial, f"{plan.cell}.spice")
    for name in ("views", "gds", "extracted"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    (folder / "views" / f"{plan.cell}.spice").write_text(schematic)
    (folder / "views" / f"{plan.cell}_sizes.tcl").write_text(sizing.tcl(trial))
    rc = kit.library("sky130").parents[1] / "magic" / "sky130A.magicrc"
    environment = os.environ | {"CELL": plan.cell, "BUILD": str(folder)}
    steps = [(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/pixel.tcl"], "magic.log"),
             (["signoff", "extract", "signoff/pixel.toml", plan.cell, "-D", f"build={folder}",
               "--to", str(folder / "extracted"), "--out", str(folder / "signoff")], "extract.log")]
    for command, log in steps:
        with open(folder / log, "w") as handle:
            try:
                done = subprocess.run(command, env=environment, stdout=handle, stderr=subprocess.STDOUT, timeout=MINUTES * 60)
            except subprocess.TimeoutExpired:
                raise sizing.SizingError(f"{command[0]} ran past {MINUTES} minutes; see {folder / log}") from None
        if done.returncode:
            raise sizing.SizingError(f"{command[0]} failed on a trial sizing; see {folder / log}")
    try:
        return schematic, (folder / "extracted" / f"{plan.cell}.spice").read_text()
    except OSError as error:
        raise sizing.SizingError(f"the trial sizing's extraction is missing ({error.strerror}); see {folder / 'extract.log'}") from None


def size(plan, template_text, cell, target, base, benches, table, folder, jobs=None, log=print):
    """Size one cell for a target from the base budgets of the plan, budgeting each round at the worst corner.

    The shape of the allocation is the closed form on the base budget. Its scale starts where the base budget meets
    the target, and each round moves it by a secant step of ln(sigma/mean) against ln(area), aimed a little under
    the target, because a wider MRB has a larger sensitivity than the base budget gives it. Every round is drawn,
    extracted, and budgeted for the sized devices on its extracted netlist.
    """
    models = [model(found, plan, table) for found in base.values()]
    corner = max(base, key=lambda name: base[name].fpn_pred)
    chosen, rounds = None, []
    scale = solve(models, target)
    for number in range(1, ROUNDS + 1):
        widths = spread(models, scale)
        where = Path(folder) / f"round{number}"
        schematic, extracted = draw(plan, template_text, widths, where / "build")
        found = budget.budget(plan.cell, benches["rate"], extracted, schematic, table, corner, where / "runs", jobs,
                              only=[term.device for term in models[0].terms])
        found = rest(found, base[corner], plan)
        area = models[0].area(widths)
        rounds.append((dict(widths), area, found.fpn_pred))
        log(f"size: {cell} round {number}: {area:.2f} um2 of sized gates, {found.fpn_pred * 100:.4f} % at {corner} "
            f"against {target * 100:.4g} %")
        if meets(found.fpn_pred, target) and (chosen is None or area < chosen[1]):
            chosen = (dict(widths), area, found, extracted)
        least = all(widths[term.device] == (term.w_min, term.l_min) for term in models[0].terms)
        largest = all(widths[term.device][0] >= term.w_max for term in models[0].terms)
        if meets(found.fpn_pred, target) and (found.fpn_pred >= SLACK * target or least):
            break
        if largest and not meets(found.fpn_pred, target):
            break
        scale *= (AIM * target / found.fpn_pred) ** (1 / slope(rounds))
    if chosen is None:
        raise sizing.SizingError(f"{cell}: no design met {target * 100:.4g} % in {len(rounds)} rounds; the closest read "
                                 f"{min(fpn for _, _, fpn in rounds) * 100:.4g} % at {corner}")
    widths, area, found, extracted = chosen
    results = operation(extracted, cell, benches, list(base), Path(folder) / "operation", jobs)
    check_operation(results, cell)
    return Result(cell, target, widths, area, corner, found.fpn_pred, rounds, results)


def text(result, plan, command):
    """The sizing file of a result, saying how it was made."""
    lines = [f"# Event pixel sizing, cell {result.cell}",
             f"# Generated by `{command}` from {plan.path}; do not edit.",
             f"# Sizes chosen for sigma/mean of at most {result.target * 100:.4g} % at the worst corner with the least gate area.",
             f"# Budget at {result.corner}: {result.budgeted * 100:.4f} % (the sized devices on the extracted cell, the rest from the plan).",
             f"# Gate area of the sized devices: {result.area:.2f} um2.",
             f'cell = "{result.cell}"']
    for name, device in plan.devices.items():
        w, l = result.widths.get(name, (device.w, device.l))
        lines += ["", f"[device.{name}]", f'kind = "{device.kind}"', f"w = {w:.6g}", f"l = {l:.6g}"]
    return "\n".join(lines) + "\n"


def sizes(chosen):
    return " ".join(f"{name}={w:g}/{l:g}" for name, (w, l) in chosen.items())


def report(result):
    lines = [f"size: {result.cell}, target {result.target * 100:.4g} %, worst corner {result.corner}"]
    for number, (chosen, area, fpn) in enumerate(result.rounds, 1):
        lines.append(f"  round {number}: {area:8.2f} um2  {fpn * 100:.4f} %  {sizes(chosen)}")
    lines.append(f"  chosen: {sizes(result.widths)}, {result.area:.2f} um2, {result.budgeted * 100:.4f} % at {result.corner}")
    for corner, (rate, low, high, _) in result.operation.items():
        lines.append(f"  {corner}: rate {rate:.4g} Hz, VM {low:.3f} to {high:.3f} V")
    return "\n".join(lines) + "\n"
