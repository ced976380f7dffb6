"""Unit-device Monte Carlo."""

import concurrent.futures
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit

MOS = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
MIM = "cap_mim_m3_1"
WIDTHS = (0.42, 1.0, 5.0)
LENGTHS = (0.5, 1.0, 4.0)
SIDES = (2.5, 5.0, 10.0)

# Threshold at a constant current of 100 nA x W/L, and beta in the linear region, both at |Vds| = 0.1 V
DRAIN = 0.1
CURRENT = 100e-9
SWEEP = (0.2, 1.8, 0.005)
FREQUENCY = 1e6


class MonteCarloError(Exception):
    """A run that gave no usable samples."""


@dataclass(frozen=True)
class Geometry:
    kind: str
    w: float
    l: float

    @property
    def name(self):
        return f"{self.kind}_w{self.w:g}_l{self.l:g}"

    @property
    def area(self):
        return self.w * self.l


def plan():
    """Every geometry of a fit: both transistor kinds on the W x L grid, and square MiM capacitors."""
    found = [Geometry(kind, w, l) for kind in MOS for w in WIDTHS for l in LENGTHS]
    return found + [Geometry(MIM, side, side) for side in SIDES]


def deck(geometry, count, seed, corner="tt"):
    """A deck of count copies of one device, each drawing its own mismatch from the seed."""
    lines = [f"* {count} x {geometry.name}, seed {seed}", kit.header(corner, mismatch=True, seed=seed).rstrip()]
    if geometry.kind in MOS:
        sign = 1 if geometry.kind.startswith("n") else -1
        lines += [f"Vg g 0 0", f"Vd d 0 {sign * DRAIN:g}"]
        for index in range(count):
            lines += [f"Vm{index} d d{index} 0",
                      f"XM{index} d{index} g 0 0 sky130_fd_pr__{geometry.kind} w={geometry.w:g} l={geometry.l:g}"]
        start, stop, step = SWEEP
        lines.append(f".dc Vg {sign * start:g} {sign * stop:g} {sign * step:g}")
    elif geometry.kind == MIM:
        lines.append("Vs s 0 dc 0 ac 1")
        for index in range(count):
            lines += [f"Vm{index} s n{index} 0", f"XC{index} n{index} 0 sky130_fd_pr__{MIM} w={geometry.w:g} l={geometry.l:g}"]
        lines.append(f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    else:
        raise MonteCarloError(f"no unit deck for {geometry.kind}")
    return "\n".join(lines + [".end"]) + "\n"


def simulate(text, folder, minutes=10):
    """Run one deck in its own folder on one thread. Returns the raw file's path."""
    folder = kit.run_folder(folder)
    netlist = folder / "run.sp"
    netlist.write_text(text)
    for old in (folder / "run.raw", folder / "run.log"):
        old.unlink(missing_ok=True)
    code = NGspiceSimulator.run(netlist, timeout=minutes * 60, cwd=folder, exe_log=True)
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").exists() else ""
    found = kit.trouble(log)
    if code or found:
        raise MonteCarloError(f"{folder}: ngspice failed ({found or f'exit code {code}'})")
    if not (folder / "run.raw").is_file():
        raise MonteCarloError(f"{folder}: ngspice wrote no raw file")
    return folder / "run.raw"


def traces(raw, count, axis="v(g)", prefix="i(vm"):
    """(axis trace, [count current traces]) from a raw file; any missing or non-finite trace fails."""
    # Read only the wanted traces: spicelib reads the others lazily, trace by trace, which is far slower.
    try:
        data = RawRead(str(raw), traces_to_read=[axis, *(f"{prefix}{index})" for index in range(count))], verbose=False)
        names = {name.lower(): name for name in data.get_trace_names()}
        if axis not in names:
            raise MonteCarloError(f"{raw}: no trace {axis}")
        axis = np.real(data.get_trace(names[axis]).get_wave())
        found = []
        for index in range(count):
            name = names.get(f"{prefix}{index})")
            if name is None:
                raise MonteCarloError(f"{raw}: no trace {prefix}{index})")
            found.append(data.get_trace(name).get_wave())
    except MonteCarloError:
        raise
    except Exception as error:
        raise MonteCarloError(f"{raw}: can't read the raw file ({error})") from None
    found = np.array(found)
    if found.shape[1] < 1 or not np.all(np.isfinite(found)):
        raise MonteCarloError(f"{raw}: traces are empty or not finite")
    return axis, found


def threshold(gate, current, level):
    """Gate voltage where the current first reaches level, interpolated in log(current)."""
    above = np.nonzero(current >= level)[0]
    if len(above) == 0 or above[0] == 0 or np.any(current[: above[0]] <= 0):
        raise MonteCarloError(f"the drain current never crosses {level:.3g} A from below within the sweep")
    index = above[0]
    low, high = np.log(current[index - 1]), np.log(current[index])
    return float(gate[index - 1] + (np.log(level) - low) / (high - low) * (gate[index] - gate[index - 1]))


def mos_samples(geometry, gate, currents):
    """{vth, beta} of every copy. Gate voltages and currents are taken as magnitudes, so a pfet reads as an nfet."""
    gate, currents = np.abs(gate), np.abs(currents)
    level = CURRENT * geometry.w / geometry.l
    vth = np.array([threshold(gate, row, level) for row in currents])
    slope = np.gradient(currents, gate, axis=1)
    beta = slope.max(axis=1) / DRAIN
    if np.any(beta <= 0):
        raise MonteCarloError(f"{geometry.name}: a copy has no positive transconductance")
    return {"vth": vth, "beta": beta}


def mim_samples(currents):
    """{cap}: capacitance of every copy, from its current at 1 V and FREQUENCY."""
    cap = np.imag(currents[:, 0]) / (2 * math.pi * FREQUENCY)
    if np.any(cap <= 0):
        raise MonteCarloError("a capacitor reads zero or negative capacitance")
    return {"cap": cap}


def measure(geometry, count, seed, folder, corner="tt"):
    """Samples of one geometry from one fixed-seed run."""
    raw = simulate(deck(geometry, count, seed, corner), folder)
    axis, currents = traces(raw, count, "v(s)" if geometry.kind == MIM else "v(g)")
    if geometry.kind == MIM:
        return mim_samples(currents)
    return mos_samples(geometry, axis, currents)


def run_all(geometries, count, first_seed, out, jobs=None, corner="tt", repeats=1):
    """({Geometry: samples}, {Geometry: [seeds]}). Each run has its own seed, folder and worker.

    A geometry run several times gets its samples joined in seed order.
    """
    jobs = jobs or os.cpu_count() or 1
    runs = [(geometry, repeat) for geometry in geometries for repeat in range(repeats)]
    seeds = {run: first_seed + index for index, run in enumerate(runs)}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {run: pool.submit(measure, run[0], count, seeds[run], Path(out) / run[0].name / f"seed{seeds[run]}", corner)
                   for run in runs}
        done = {run: future.result() for run, future in futures.items()}
    samples = {geometry: {quantity: np.concatenate([done[geometry, repeat][quantity] for repeat in range(repeats)])
                          for quantity in done[geometry, 0]} for geometry in geometries}
    return samples, {geometry: [seeds[geometry, repeat] for repeat in range(repeats)] for geometry in geometries}
