"""Numerical floor of the rate bench."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import kit, waves

OWN_CELL = re.compile(r"(?m)^\.include\s+\S*build/views/\S+\s*$")
INCLUDE = re.compile(r"(?m)^[ \t]*\.include[ \t]+(\S+)[ \t]*$")
MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
NULL_VOLTS = 1e-9
MINUTES = 10


class FloorError(Exception):
    """A floor that can't be measured or judged."""


def logical_lines(text):
    """The netlist's lines with each continuation ('+') joined to the line it continues."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistors(text):
    """Names of the MOS instances of a netlist, in netlist order."""
    found = []
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and MOS.match(words[5]):
            found.append(words[0])
    if not found:
        raise FloorError("the netlist has no nfet or pfet of the kit")
    return found


def null_netlist(text, device):
    """The netlist with a 1 nV source in series with the gate of one transistor; nothing else changes."""
    lines, done = logical_lines(text), False
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == device:
            gate = words[2]
            words[2] = "null_gate"
            lines[index] = " ".join(words) + f"\nVnull {gate} null_gate {NULL_VOLTS:g}"
            done = True
    if not done:
        raise FloorError(f"the netlist has no instance {device}")
    return "\n".join(lines)


def written_out(text, folder, source):
    """The text with each relative .include but the pixel's replaced by the file it names, found in folder.

    A bench's copy is simulated in another folder, where its relative paths would not resolve. source names the text
    in errors.
    """
    def one(found):
        name = found[1].strip("\"'")
        if OWN_CELL.match(found[0].strip()) or Path(name).is_absolute():
            return found[0]
        try:
            return (Path(folder) / name).read_text().rstrip("\n")
        except OSError as error:
            raise FloorError(f"{source}: can't read its include {name} ({error.strerror})") from None

    return INCLUDE.sub(one, text)


def inlined(bench):
    """The bench's text with its own includes written out."""
    try:
        text = Path(bench).read_text()
    except OSError as error:
        raise FloorError(f"{bench}: can't read the bench ({error.strerror})") from None
    return written_out(text, Path(bench).parent, bench)


def deck(bench, netlist, corner, header=None):
    """The bench as one deck at one corner, on the given netlist of the pixel. header replaces the kit's lines."""
    text = inlined(bench)
    if len(re.findall(r"(?m)^\s*tran\s", text)) != 1:
        raise FloorError(f"{bench}: expected one tran line in the control block and its includes")
    if not OWN_CELL.search(text):
        raise FloorError(f"{bench}: expected an .include of the pixel from build/views")
    body = OWN_CELL.sub("", text.split("\n", 1)[1])
    body = re.sub(r"(?m)^\.end\s*$", "", body)
    header = kit.header(corner) if header is None else header
    return f"* {Path(bench).stem} at {corner}\n{header}.include {Path(netlist).resolve()}\n{body}\n.end\n"


def wait(process, seconds):
    """(exit status, resource usage) of a child process; a run that outlasts seconds fails.

    os.wait4 gives the processor time of this child alone, which getrusage can't while other runs share the process.
    """
    deadline = time.monotonic() + seconds
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return status, usage
        if time.monotonic() > deadline:
            raise FloorError(f"ngspice ran past {seconds / 60:g} minutes")
        time.sleep(0.05)


def ngspice(folder):
    """Run the deck run.sp of a run folder on one thread. Returns the processor seconds; a failed run raises."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            status, usage = wait(process, MINUTES * 60)
        except BaseException:
            process.kill()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    found = kit.trouble((folder / "run.log").read_text(errors="replace"))
    if process.returncode or found:
        raise FloorError(f"ngspice failed in {folder}: {found or f'exit code {process.returncode}'}")
    return usage.ru_utime + usage.ru_stime


def run(bench, netlist_text, device, corner, folder):
    """One null run in its own folder, on one thread. Returns (rate in Hz, processor seconds)."""
    folder = kit.run_folder(folder)
    netlist = folder / "cell.spice"
    netlist.write_text(null_netlist(netlist_text, device))
    (folder / "run.sp").write_text(deck(bench, netlist, corner))
    seconds = ngspice(folder)
    try:
        figures = waves.rate(waves.load(folder / "rate.txt", waves.MEASURES["rate"][1]))
    except waves.WaveError as error:
        raise FloorError(f"{folder}: {error}") from None
    if not figures["rate_hz"]:
        raise FloorError(f"{folder}: no rate, so the null run can't be compared")
    return figures["rate_hz"], seconds


def spread(rates):
    """sigma/mean of the rates, in percent."""
    if len(rates) < 2:
        raise FloorError("a spread needs two runs or more")
    rates = np.asarray(rates, dtype=float)
    return float(rates.std(ddof=1) / rates.mean() * 100)


def smallest_fpn(values):
    """The smallest sigma/mean of the fpn_4pa row, in percent, from sign-off's values.csv."""
    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise FloorError(f"{values}: can't read sign-off's figures ({error.strerror})") from None
    found = []
    for row in rows:
        if row.get("row") != "fpn_4pa":
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise FloorError(f"{values}: fpn_4pa at {row.get('where')}: not a number: {row.get('value')!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise FloorError(f"{values}: fpn_4pa at {row.get('where')}: {value:g} is no sigma/mean")
        found.append(value * 100)
    if not found:
        raise FloorError(f"{values}: no fpn_4pa row")
    return min(found)


def judge(floor, smallest):
    """Error text when the floor is not below a tenth of the smallest measured sigma/mean, else None."""
    if floor < smallest / 10:
        return None
    return f"the floor of {floor:.4f} % is not below a tenth of the smallest measured sigma/mean, {smallest:.4f} %"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arkmatch.floor", description="spread of the rate over null runs")
    parser.add_argument("--bench", default="benches/rate.spice")
    parser.add_argument("--netlist", default="build/extracted/pixel.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", type=int, default=16, help="null runs, each with its source on another gate")
    parser.add_argument("--against", help="sign-off's spec/values.csv, whose fpn_4pa rows the floor must stay a tenth under")
    parser.add_argument("--jobs", type=int, help="parallel runs (default: all cores)")
    parser.add_argument("--out", default="build/floor")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
    except OSError as error:
        print(f"Error: floor: {args.netlist}: {error.strerror}")
        return 1
    try:
        devices = transistors(text)
        if not 2 <= args.runs <= len(devices):
            raise FloorError(f"--runs must lie between 2 and the {len(devices)} transistors of the netlist")
        chosen = devices[: args.runs]
        print(f"floor: {len(chosen)} null runs of {args.bench} at {args.corner}, {NULL_VOLTS:g} V on one gate each")
        with concurrent.futures.ThreadPoolExecutor(args.jobs or os.cpu_count()) as pool:
            futures = {device: pool.submit(run, args.bench, text, device, args.corner, Path(args.out) / device) for device in chosen}
            results = {device: future.result() for device, future in futures.items()}
        for device, (rate, seconds) in results.items():
            print(f"floor: {device:8s} {rate:.9g} Hz in {seconds:.2f} s")
        rates = [rate for rate, _ in results.values()]
        floor = spread(rates)
        print(f"mean_rate_hz = {np.mean(rates):.9g}")
        print(f"floor_pct = {floor:.6f}")
        print(f"seconds_per_run = {np.mean([seconds for _, seconds in results.values()]):.3f}")
        if args.against:
            smallest = smallest_fpn(args.against)
            print(f"smallest_fpn_pct = {smallest:.6f}")
            if message := judge(floor, smallest):
                raise FloorError(message)
    except (FloorError, kit.KitError) as error:
        print(f"Error: floor: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
