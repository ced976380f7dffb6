"""arkmatch command line."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import budget, flatten, kit, montecarlo, pelgrom, prediction, size, sizing


def views(args):
    """Fill the sizes of one sizing file into netlists, and write them for the layout generator."""
    chosen = sizing.read(args.sizing)
    for source in args.netlist:
        source = Path(source)
        try:
            text = source.read_text()
        except OSError as error:
            raise sizing.SizingError(f"{source}: can't read the netlist ({error.strerror})") from None
        target = Path(args.out) / f"{chosen.cell}{source.suffix}"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(sizing.netlist(text, chosen, source))
        print(f"views: {target} from {source} with {chosen.path}")
    if args.tcl:
        Path(args.tcl).parent.mkdir(parents=True, exist_ok=True)
        Path(args.tcl).write_text(sizing.tcl(chosen))
        print(f"views: {args.tcl} from {chosen.path}")


def run_flatten(args):
    """Expand a schematic's subcircuits into one flat subcircuit, for layout versus schematic and the layout."""
    devices = flatten.write(args.netlist, args.cell, args.out, args.tcl)
    print(f"flatten: {args.out} with {len(devices)} devices from {args.netlist}")


def fit(args):
    """Run the unit-device Monte Carlo, fit the coefficients, write them and print a table."""
    started = time.monotonic()
    geometries = montecarlo.plan()
    samples, seeds = montecarlo.run_all(geometries, args.count, args.seed, args.runs, args.jobs, args.corner, args.repeats)
    fits = pelgrom.fit_samples(samples)
    every = [seed for found in seeds.values() for seed in found]
    run = (f"kit sky130, corner {args.corner}, {args.repeats} x {args.count} copies of each of {len(geometries)} geometries, "
           f"seeds {min(every)} to {max(every)}, |Vds| {montecarlo.DRAIN:g} V, Vth at {montecarlo.CURRENT * 1e9:g} nA x W/L")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pelgrom.write(args.out, fits, run)
    print(pelgrom.table(fits))
    print(f"fit: {args.out} from {args.repeats * args.count * len(geometries)} devices in {time.monotonic() - started:.1f} s on {args.jobs or os.cpu_count()} workers")


def inputs(args):
    """The texts that a budget of one cell needs: extracted and schematic netlists, and the coefficients."""
    paths = {"extracted": args.extracted or f"build/extracted/{args.cell}.spice",
             "schematic": args.schematic or f"build/views/{args.cell}.spice"}
    texts = {}
    for name, path in paths.items():
        try:
            texts[name] = Path(path).read_text()
        except OSError as error:
            raise budget.BudgetError(f"{path}: can't read the {name} netlist ({error.strerror})") from None
    return paths, texts, budget.coefficients(args.coefficients)


def run_budget(args):
    """Print the budget of one cell at one corner."""
    _, texts, table = inputs(args)
    found = budget.budget(args.cell, args.bench, texts["extracted"], texts["schematic"], table, args.corner,
                          Path(args.runs) / args.cell / args.corner, args.jobs, args.photocurrent_sigma / 100,
                          args.photodiode_sigma / 100)
    print(budget.report(found), end="")


def predict(args):
    """Write the prediction of one cell at each corner, with its budget beside it."""
    paths, texts, table = inputs(args)
    sizing_path = args.sizing or f"sizings/{args.cell}.toml"
    try:
        sizing_text = Path(sizing_path).read_text()
    except OSError as error:
        raise budget.BudgetError(f"{sizing_path}: can't read the sizing file ({error.strerror})") from None
    iph = prediction.bench_photocurrent(args.bench)
    failed = []
    for corner in args.corner or list(kit.corners()):
        target = Path(args.out) / args.cell / f"{corner}.toml"
        try:
            found = budget.budget(args.cell, args.bench, texts["extracted"], texts["schematic"], table, corner,
                                  Path(args.runs) / args.cell / corner, args.jobs)
        except (budget.BudgetError, prediction.PredictionError, kit.KitError) as error:
            if not args.record_errors:
                raise
            print(f"Error: predict: {error}")
            prediction.write_error(target, args.cell, corner, str(error))
            target.with_suffix(".txt").write_text(f"Error: {error}\n")
            failed.append(corner)
            continue
        prediction.write(found, target, iph, sizing_path, sizing_text, paths["extracted"], texts["extracted"])
        target.with_suffix(".txt").write_text(budget.report(found))
        print(budget.report(found), end="")
        print(f"predict: {target}")
    if failed:
        print(f"predict: no prediction of {args.cell} at {', '.join(failed)}; the rate bench's post script fails there")


def run_alone(args):
    """Monte Carlo of the rate in which only one device varies, beside that device's share in the prediction."""
    _, texts, _ = inputs(args)
    varied, _ = budget.elements(texts["extracted"], texts["schematic"], args.cell)
    chosen = [element for element in varied if element.device == args.device]
    if not chosen:
        raise budget.BudgetError(f"{args.cell} has no varied device {args.device}")
    text = budget.alone(texts["extracted"], args.cell, chosen[0].instance)
    seeds = range(args.seed, args.seed + args.samples)
    rates = np.array(budget.sample_alone(args.bench, text, args.corner, seeds, Path(args.runs) / args.cell / args.device, args.jobs))
    spread = rates.std(ddof=1) / rates.mean()
    low, high = pelgrom.chi_interval(spread ** 2 * (len(rates) - 1), len(rates) - 1)
    print(f"alone: {args.cell} at {args.corner}, only {args.device} ({chosen[0].instance}) varies, seeds {seeds[0]} to {seeds[-1]}")
    print(f"mean_rate_hz = {rates.mean():.6g}")
    print(f"sigma_over_mean_pct = {spread * 100:.4f}  (95 % interval {low * 100:.4f} to {high * 100:.4f})")
    table = prediction.read(Path(args.predictions) / args.cell / f"{args.corner}.toml", args.cell, args.corner)
    shares = [entry for entry in table.get("share", []) if entry.get("device") == args.device]
    if len(shares) != 1:
        raise budget.BudgetError(f"the prediction has {len(shares)} shares of {args.device}")
    print(f"share_pct = {shares[0]['share'] * 100:.4f}  (arkmatch's budget)")
    print(f"ratio = {spread / shares[0]['share']:.3f}  (95 % interval {low / shares[0]['share']:.3f} to {high / shares[0]['share']:.3f})")


def run_size(args):
    """Size each named cell for its target from one base budget of the plan, and write its sizing file."""
    if len(args.cell) != len(args.target):
        raise sizing.SizingError("give one --target for each --cell")
    out = Path(args.out).resolve()
    if out == Path("sizings").resolve():
        raise sizing.SizingError("arkmatch size writes into build/sizings, never over the committed sizing files")
    plan = sizing.read(args.plan, plan=True)
    try:
        template = Path(args.template).read_text()
    except OSError as error:
        raise sizing.SizingError(f"{args.template}: can't read the schematic netlist ({error.strerror})") from None
    table = budget.coefficients(args.coefficients)
    benches = {"rate": args.bench, "reset": args.reset}
    corners = list(kit.corners())
    print(f"size: base budget of {args.plan}, extracted at its least sizes, at {', '.join(corners)}")
    schematic, extracted = size.draw(plan, template, {}, Path(args.runs) / "base" / "build")
    base = {corner: budget.budget(plan.cell, args.bench, extracted, schematic, table, corner, Path(args.runs) / "base" / corner, args.jobs)
            for corner in corners}
    for cell, target in zip(args.cell, args.target):
        result = size.size(plan, template, cell, target / 100, base, benches, table, Path(args.runs) / cell, args.jobs)
        print(size.report(result), end="")
        widened = [name for name, (w, _) in result.widths.items() if w > plan.devices[name].w]
        if args.brute and widened:
            models = [size.model(found, plan, table) for found in base.values()]
            _, area = size.brute(models, target / 100, widened)
            print(f"  brute force over the widths of {', '.join(widened)} on the base budget: {area:.2f} um2, against "
                  f"{models[0].area(size.allocate(models, target / 100)):.2f} um2 from the closed form")
            weights = {term.device: max(other.weight for model_ in models for other in model_.terms if other.device == term.device)
                       for term in models[0].terms}
            for name, (w, l) in result.widths.items():
                print(f"  {name}: sensitivity times coefficient {weights[name] * 1e3:.3f}e-3 um, "
                      f"{weights[name] / sum(weights.values()) * 100:.1f} % of the sum; chosen gate area {w * l:.2f} um2, "
                      f"{w * l / result.area * 100:.1f} % of the sized area")
        command = f"python -m arkmatch size --cell {cell} --target {target:g}"
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{cell}.toml").write_text(size.text(result, plan, command))
        print(f"size: {out / f'{cell}.toml'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arkmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("views", help="put a sizing file's sizes into netlists and a Tcl file")
    one.add_argument("--sizing", required=True)
    one.add_argument("--netlist", action="append", default=[], help="a netlist with SZ_ tokens; may be given again")
    one.add_argument("--out", default="build/views", help="folder for the filled netlists")
    one.add_argument("--tcl", help="Tcl file of the sizes, for Magic")
    one.set_defaults(run=views)
    six = commands.add_parser("flatten", help="expand a schematic's subcircuits into one flat subcircuit")
    six.add_argument("--netlist", required=True, help="the schematic's hierarchical netlist")
    six.add_argument("--cell", required=True)
    six.add_argument("--out", required=True, help="the flat netlist")
    six.add_argument("--tcl", help="Tcl file of the devices, for Magic")
    six.set_defaults(run=run_flatten)
    two = commands.add_parser("fit", help="mismatch coefficients from unit-device Monte Carlo")
    two.add_argument("--count", type=int, default=800, help="copies of each geometry in its one run")
    two.add_argument("--repeats", type=int, default=1, help="runs of each geometry, each with its own seed")
    two.add_argument("--seed", type=int, default=1001, help="seed of the first geometry; the others follow")
    two.add_argument("--corner", default="tt")
    two.add_argument("--jobs", type=int, help="parallel runs (default: all cores)")
    two.add_argument("--runs", default="build/mismatch/runs", help="folder of the run folders")
    two.add_argument("--out", default="build/mismatch/pelgrom.toml")
    two.set_defaults(run=fit)
    for name, function, words in (("budget", run_budget, "print the fixed-pattern-noise budget of a cell at one corner"),
                                  ("predict", predict, "write a cell's predicted rate and sigma/mean at each corner")):
        three = commands.add_parser(name, help=words)
        three.add_argument("--cell", required=True)
        three.add_argument("--bench", default="benches/rate.spice", help="the cell's rate deck")
        three.add_argument("--extracted", help="default: build/extracted/CELL.spice")
        three.add_argument("--schematic", help="default: build/views/CELL.spice")
        three.add_argument("--coefficients", default="mismatch/pelgrom.toml")
        three.add_argument("--jobs", type=int, help="parallel runs (default: all cores)")
        three.add_argument("--runs", default=f"build/{name}/runs", help="folder of the run folders")
        if name == "budget":
            three.add_argument("--corner", default="tt")
            three.add_argument("--photocurrent-sigma", type=float, default=0.0, help="stated sigma/mean of Iph, in %%")
            three.add_argument("--photodiode-sigma", type=float, default=0.0, help="stated sigma/mean of the photodiode's capacitance, in %%")
        else:
            three.add_argument("--corner", action="append", help="a corner; may be given again (default: every corner)")
            three.add_argument("--sizing", help="default: sizings/CELL.toml")
            three.add_argument("--out", default="build/predict")
            three.add_argument("--record-errors", action="store_true",
                               help="write a failed prediction as an error for the post script, and go on")
        three.set_defaults(run=function)
    five = commands.add_parser("size", help="size cells to fixed-pattern-noise targets at the least gate area")
    five.add_argument("--cell", action="append", required=True, help="a cell to size; may be given again")
    five.add_argument("--target", action="append", type=float, required=True, help="its sigma/mean at the worst corner, in %%")
    five.add_argument("--plan", default="sizings/plan.toml")
    five.add_argument("--template", default="build/xschem/pixel.spice", help="the schematic's netlist with SZ_ tokens")
    five.add_argument("--bench", default="benches/rate.spice")
    five.add_argument("--reset", default="benches/reset.spice")
    five.add_argument("--coefficients", default="mismatch/pelgrom.toml")
    five.add_argument("--out", default="build/sizings")
    five.add_argument("--brute", action="store_true", help="also search a grid of the same budget, for comparison")
    five.add_argument("--jobs", type=int, help="parallel runs (default: all cores)")
    five.add_argument("--runs", default="build/size/runs", help="folder of the run folders")
    five.set_defaults(run=run_size)
    four = commands.add_parser("alone", help="Monte Carlo in which one device alone varies, against its share")
    four.add_argument("--cell", required=True)
    four.add_argument("--device", required=True, help="a device of the sizing file, such as ml")
    four.add_argument("--corner", default="tt")
    four.add_argument("--samples", type=int, default=300)
    four.add_argument("--seed", type=int, default=1, help="seed of the first sample; the others follow")
    four.add_argument("--bench", default="benches/rate.spice")
    four.add_argument("--extracted", help="default: build/extracted/CELL.spice")
    four.add_argument("--schematic", help="default: build/views/CELL.spice")
    four.add_argument("--coefficients", default="mismatch/pelgrom.toml")
    four.add_argument("--predictions", default="build/predict")
    four.add_argument("--jobs", type=int, help="parallel runs (default: all cores)")
    four.add_argument("--runs", default="build/alone/runs", help="folder of the run folders")
    four.set_defaults(run=run_alone)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizing.SizingError, montecarlo.MonteCarloError, pelgrom.FitError, kit.KitError, budget.BudgetError,
            prediction.PredictionError, flatten.FlattenError) as error:
        print(f"arkmatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
