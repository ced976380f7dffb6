"""Readout bench measures."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import waves
from .waves import WaveError

# Time after a select, or after the other inputs change, before PAD is held to VM
SETTLE = 100e-6

# A floating VM is read this long before an event and this long after it
BEFORE = 1e-6
AFTER = 40e-6

# Band that PAD must stay in after a step of VM
BAND = 0.01

# Follower range: the pixels' lowest trough less 0.1 V, which is under VSS, to their highest peak and 0.1 V (V)
RANGE = (0.0, 1.6)

STATES = 8


def codes(found):
    """The select code, 0 to 3, at each time point of a run with v(sel0) and v(sel1)."""
    level = waves.supply(found)
    return (found["v(sel0)"] > level / 2).astype(int) + 2 * (found["v(sel1)"] > level / 2).astype(int)


def since_change(time, *signals):
    """Time since any of the signals last changed at each point (inf before the first change).

    A run starts at its operating point, which is settled, so points before the first change count as settled.
    """
    changed = np.zeros(len(time), dtype=bool)
    for signal in signals:
        changed[1:] |= np.diff(signal) != 0
    last = np.maximum.accumulate(np.where(changed, np.arange(len(time)), -1))
    return np.where(last >= 0, time - time[np.maximum(last, 0)], math.inf)


def follow(found):
    """{pad_error_mv}: the largest abs(PAD - VM) of the selected channel, once each code has settled.

    Points count from SETTLE after the code or any other input last moved by more than a millivolt, and every
    code must be held to its VM over the whole of RANGE, to within BAND.
    """
    time, pad, code = found["time"], found["v(pad)"], codes(found)
    inputs = [found[f"v(vm{channel})"] for channel in range(4)]
    figures = {}
    for channel in range(4):
        others = [np.round(inputs[other] * 1e3) for other in range(4) if other != channel]
        held = (code == channel) & (since_change(time, code, *others) >= SETTLE)
        if not held.any():
            raise WaveError(f"code {channel} is never held for {SETTLE * 1e6:g} us, so its error is unknown")
        low, high = inputs[channel][held].min(), inputs[channel][held].max()
        if low > RANGE[0] + BAND or high < RANGE[1] - BAND:
            raise WaveError(f"code {channel} is held from {low:.3g} to {high:.3g} V, short of {RANGE[0]:g} to {RANGE[1]:g} V")
        figures[f"error{channel}_mv"] = float(np.max(np.abs(pad[held] - inputs[channel][held]))) * 1e3
    figures["pad_error_mv"] = max(figures.values())
    return figures


def settle(found):
    """{settle_us, rise_us, fall_us}: time for PAD to stay within BAND of its final value after each step of VM0.

    A step is where VM0 crosses the middle of its range. PAD's final value is its mean over the last tenth of the
    time to the next step, or to the end of the run, where PAD must stay within BAND of it, and PAD must have moved
    by at least half of VM0's step.
    """
    time, vm, pad = found["time"], found["v(vm0)"], found["v(pad)"]
    middle = (vm.max() + vm.min()) / 2
    if vm.max() - vm.min() < 0.5:
        raise WaveError(f"VM0 moves by {vm.max() - vm.min():.3g} V, so there is no step to settle from")
    steps = sorted([(when, "rise") for when in waves.crossings(time, vm, middle, +1)]
                   + [(when, "fall") for when in waves.crossings(time, vm, middle, -1)])
    figures = {}
    starts = [time[0], *[when for when, _ in steps]]
    for (when, sense), following, start in zip(steps, [*steps[1:], (time[-1], None)], starts):
        end = following[0]
        tail = (time >= end - (end - when) / 10) & (time <= end)
        final = float(np.mean(pad[tail]))
        after = (time > when) & (time <= end)
        outside = np.nonzero(np.abs(pad[after] - final) > BAND)[0]
        if np.any(np.abs(pad[tail] - final) > BAND):
            raise WaveError(f"PAD has not settled within {BAND * 1e3:g} mV before {end * 1e6:g} us")

        # Refuse a PAD that stays put, which would read as settled at once
        before = (time >= when - (when - start) / 10) & (time <= when - (when - start) / 100)
        moved = final - float(np.mean(pad[before]))
        wanted = float(np.mean(vm[tail]) - np.mean(vm[before]))
        if abs(moved - wanted) > abs(wanted) / 2:
            raise WaveError(f"PAD moved {moved:.3g} V for a {wanted:.3g} V step of VM0 at {when * 1e6:g} us")

        took = (time[after][outside[-1]] - when) if len(outside) else 0.0
        figures[f"{sense}_us"] = max(figures.get(f"{sense}_us", 0.0), took * 1e6)
    for sense in ("rise", "fall"):
        if f"{sense}_us" not in figures:
            raise WaveError(f"VM0 has no {sense}ing step")
    figures["settle_us"] = max(figures["rise_us"], figures["fall_us"])
    return figures


def injection(found):
    """{inj_mv, powerup_mv}: the largest step on a floating VM at a select or release, and when EN rises.

    The floating nodes are the v(vmN) columns of the file. A step is the change from BEFORE ahead of the event to
    AFTER past it, or to just before the next event.
    """
    time = found["time"]
    level = waves.supply(found)
    enable = found["v(en)"] > level / 2
    code = np.where(enable, codes(found), -1)
    nodes = [name for name in found if name.startswith("v(vm")]
    if not nodes:
        raise WaveError("no floating VM column, so there is nothing to measure")
    # Merge the passing codes of one edge of SEL into one event
    events = []
    for index in np.nonzero(np.diff(code) != 0)[0] + 1:
        if not events or time[index] - events[-1][0] > BEFORE:
            events.append((time[index], code[index - 1] == -1))
    selects = [when for when, powered in events if not powered]
    powers = [when for when, powered in events if powered]
    if not selects:
        raise WaveError("no select or release while EN is high")
    if not powers:
        raise WaveError("EN never rises")

    def step(when, following):
        stop = min(when + AFTER, following - BEFORE)
        return max(abs(float(np.interp(stop, time, found[name]) - np.interp(when - BEFORE, time, found[name])))
                   for name in nodes)

    starts = [when for when, _ in events]
    limit = dict(zip(starts, [*starts[1:], time[-1] + BEFORE]))
    return {"inj_mv": max(step(when, limit[when]) for when in selects) * 1e3,
            "powerup_mv": max(step(when, limit[when]) for when in powers) * 1e3}


def leakage(paths):
    """{leak_pa}: the largest current into a VM node over the operating points in paths, as a magnitude."""
    if not paths:
        raise WaveError("no operating point files")
    largest = 0.0
    for path in paths:
        try:
            lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
        except OSError as error:
            raise WaveError(f"{path}: can't read the operating point ({error.strerror})") from None
        except UnicodeDecodeError:
            raise WaveError(f"{path}: not a text file") from None
        if len(lines) != 2 or len(lines[0]) != len(lines[1]):
            raise WaveError(f"{path}: expected a line of names and a line of values")
        columns = [index for index, name in enumerate(lines[0]) if name.startswith("i(vvm")]
        if not columns:
            raise WaveError(f"{path}: no i(vvmN) column")
        try:
            values = [float(lines[1][index]) for index in columns]
        except ValueError:
            raise WaveError(f"{path}: not a line of numbers: {' '.join(lines[1])[:60]}") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path}: a current is not finite")
        largest = max(largest, *map(abs, values))
    return {"leak_pa": largest * 1e12}


def rate_shift(folder):
    """{shift_pct, rate_N_hz}: the largest change of the rate from state 0, the pixel alone, over the other states."""
    rates = []
    for state in range(STATES):
        found = waves.load(Path(folder) / f"rate_{state}", waves.MEASURES["rate"][1])
        rate = waves.rate(found)["rate_hz"]
        if not rate:
            raise WaveError(f"state {state}: the pixel gave no period")
        rates.append(rate)
    figures = {f"rate_{state}_hz": rate for state, rate in enumerate(rates)}
    figures["shift_pct"] = max(abs(rate / rates[0] - 1) for rate in rates[1:]) * 100
    return figures


COLUMNS = {
    "follow": ["v(vdd)", "v(sel0)", "v(sel1)", "v(vm0)", "v(vm1)", "v(vm2)", "v(vm3)", "v(pad)"],
    "settle": ["v(vdd)", "v(vm0)", "v(pad)"],
    "injection": ["v(vdd)", "v(en)", "v(sel0)", "v(sel1)", "v(vm0)", "v(vm2)", "v(vm3)"],
}


def measure(name, path):
    """A bench's figures from its run folder's file (follow, settle, injection) or the folder itself."""
    path = Path(path)
    if name in COLUMNS:
        return {"follow": follow, "settle": settle, "injection": injection}[name](waves.load(path, COLUMNS[name]))
    if name == "leakage":
        return leakage(sorted(path.glob("leak_*")))
    return rate_shift(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arkmatch.readout", description="print a readout bench's figures as 'name = number'")
    parser.add_argument("measure", choices=[*COLUMNS, "leakage", "rate_shift"])
    parser.add_argument("path", help="the wrdata file of follow, settle and injection; the run folder of leakage and rate_shift")
    args = parser.parse_args(argv)
    return waves.report(args.measure, lambda: measure(args.measure, args.path))


if __name__ == "__main__":
    sys.exit(main())
