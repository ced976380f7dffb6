"""arkmatch command line."""

import argparse
import os
import sys
import time
from pathlib import Path

from . import kit, montecarlo, pelgrom, sizing


def views(args):
    """Fill the sizes of one sizing file into netlists, and write them for the layout generator."""
    chosen = sizing.read(args.sizing)
    for source in args.netlist:
        source = Path(source)
        try:
            text = source.read_text()
        except OSError as error:
            raise sizing.SizingError(f"{source}: can't read the netlist ({error.strerror})") from None
        target = Path(args.out) / source.name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(sizing.fill(text, chosen, source))
        print(f"views: {target} from {source} with {chosen.path}")
    if args.tcl:
        Path(args.tcl).parent.mkdir(parents=True, exist_ok=True)
        Path(args.tcl).write_text(sizing.tcl(chosen))
        print(f"views: {args.tcl} from {chosen.path}")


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arkmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("views", help="put a sizing file's sizes into netlists and a Tcl file")
    one.add_argument("--sizing", required=True)
    one.add_argument("--netlist", action="append", default=[], help="a netlist with SZ_ tokens; may be given again")
    one.add_argument("--out", default="build/views", help="folder for the filled netlists")
    one.add_argument("--tcl", help="Tcl file of the sizes, for Magic")
    one.set_defaults(run=views)
    two = commands.add_parser("fit", help="mismatch coefficients from unit-device Monte Carlo")
    two.add_argument("--count", type=int, default=800, help="copies of each geometry in its one run")
    two.add_argument("--repeats", type=int, default=1, help="runs of each geometry, each with its own seed")
    two.add_argument("--seed", type=int, default=1001, help="seed of the first geometry; the others follow")
    two.add_argument("--corner", default="tt")
    two.add_argument("--jobs", type=int, help="parallel runs (default: all cores)")
    two.add_argument("--runs", default="build/mismatch/runs", help="folder of the run folders")
    two.add_argument("--out", default="build/mismatch/pelgrom.toml")
    two.set_defaults(run=fit)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (sizing.SizingError, montecarlo.MonteCarloError, pelgrom.FitError, kit.KitError) as error:
        print(f"arkmatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
