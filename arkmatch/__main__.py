"""arkmatch command line."""

import argparse
import sys
from pathlib import Path

from . import sizing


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arkmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("views", help="put a sizing file's sizes into netlists and a Tcl file")
    one.add_argument("--sizing", required=True)
    one.add_argument("--netlist", action="append", default=[], help="a netlist with SZ_ tokens; may be given again")
    one.add_argument("--out", default="build/views", help="folder for the filled netlists")
    one.add_argument("--tcl", help="Tcl file of the sizes, for Magic")
    one.set_defaults(run=views)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except sizing.SizingError as error:
        print(f"arkmatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
