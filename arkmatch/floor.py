"""Numerical floor of the rate bench."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import kit, waves

TRAN = re.compile(r"(?m)^(tran\s+\S+\s+\S+)(\s+\S+\s+\S+)?\s*$")
OWN_CELL = re.compile(r"(?m)^\.include\s+\S*build/views/\S+\s*$")


def deck(bench, netlist, corner, limit):
    """The bench as one deck at one corner, with its transient's time step held to limit."""
    text = Path(bench).read_text()
    if len(TRAN.findall(text)) != 1:
        raise RuntimeError(f"{bench}: expected one 'tran STEP STOP [START LIMIT]' line in the control block")
    body = TRAN.sub(lambda match: f"{match[1]} 0 {limit}", text.split("\n", 1)[1])
    body = OWN_CELL.sub("", body)
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    return f"* {Path(bench).stem} at {corner}, time step at most {limit}\n{kit.header(corner)}.include {Path(netlist).resolve()}\n{body}\n.end\n"


def run(bench, netlist, corner, limit, folder):
    """Run the bench once, on one thread. Returns (figures, processor seconds)."""
    folder = kit.run_folder(folder)
    (folder / "run.sp").write_text(deck(bench, netlist, corner, limit))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    found = kit.trouble(done.stdout + done.stderr)
    if done.returncode or found:
        raise RuntimeError(f"ngspice failed in {folder}: {found or f'exit code {done.returncode}'}")
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return waves.rate(waves.load(folder / "rate.txt", waves.MEASURES["rate"][1])), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arkmatch.floor", description="rate bench at two time-step limits")
    parser.add_argument("--bench", default="benches/rate.spice")
    parser.add_argument("--netlist", default="build/extracted/pixel.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", nargs=2, default=["100u", "25u"], metavar="STEP")
    parser.add_argument("--out", default="build/floor")
    args = parser.parse_args(argv)
    rates = []
    for limit in args.limits:
        figures, seconds = run(args.bench, args.netlist, args.corner, limit, Path(args.out) / limit)
        if not figures["rate_hz"]:
            print(f"Error: floor: no rate at a time step of {limit}")
            return 1
        rates.append(figures["rate_hz"])
        print(f"step_{limit}_rate_hz = {figures['rate_hz']:.9g}")
        print(f"step_{limit}_seconds = {seconds:.3f}")
    print(f"floor_pct = {abs(rates[0] - rates[1]) / rates[0] * 100:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
