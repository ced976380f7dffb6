"""Bench waveform measures."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import kit, prediction


class WaveError(Exception):
    """A waveform file that can't be measured."""


def load(path, wanted):
    """{name: array} of the columns named in wanted, from an ngspice wrdata file with one time column and names."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise WaveError(f"{path}: can't read the waveforms ({error.strerror})") from None
    except UnicodeDecodeError:
        raise WaveError(f"{path}: not a text file") from None
    names = lines[0].split() if lines else []
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line must name the columns, starting with time (wrdata with wr_vecnames and wr_singlescale)")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise WaveError(f"{path}: no column {missing[0]}; the file has {', '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: expected {len(names)} finite numbers, got: {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: table[:, names.index(name)] for name in ["time", *wanted]}


def supply(waves):
    """The supply voltage of the run, from its v(vdd) column."""
    level = float(np.median(waves["v(vdd)"]))
    if level <= 0:
        raise WaveError(f"the supply is {level:g} V")
    return level


def edges(time, signal, low, high):
    """[(time, +1 or -1)] of the signal's edges, with hysteresis between low and high.

    An edge is timed where the signal crosses the middle of the band, on the last crossing before it leaves the band.
    """
    middle = (low + high) / 2
    state = None if low < signal[0] < high else bool(signal[0] >= high)
    found, crossed = [], None
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (before - middle) * (after - middle) < 0 or after == middle != before:
            fraction = (middle - before) / (after - before)
            crossed = time[index - 1] + fraction * (time[index] - time[index - 1])
        if after >= high and state is not True:
            if state is False:
                found.append((crossed if crossed is not None else time[index], +1))
            state, crossed = True, None
        elif after <= low and state is not False:
            if state is True:
                found.append((crossed if crossed is not None else time[index], -1))
            state, crossed = False, None
    return found


def crossings(time, signal, level, sense):
    """Times at which the signal crosses level going up (sense +1) or down (-1), by linear interpolation."""
    before, after = signal[:-1] - level, signal[1:] - level
    index = np.nonzero((before * sense < 0) & (after * sense >= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return list(time[index] + fraction * (time[index + 1] - time[index]))


def logic_edges(waves, name, level):
    return edges(waves["time"], waves[name], 0.3 * level, 0.7 * level)


def mean_between(time, signal, start, stop):
    """Time average of a sampled signal from start to stop, by the trapezoid rule."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.trapezoid(values, points) / (stop - start))


def rate(waves):
    """{rate_hz, idd_na, first_reset_us}: the period between the first two falls of VAP after the first reset."""
    level = supply(waves)
    time = waves["time"]
    vap = logic_edges(waves, "v(xdut.vap)", level)
    rises = [when for when, sense in vap if sense > 0]
    figures = {}
    if rises:
        figures["first_reset_us"] = rises[0] * 1e6
    falls = [when for when, sense in vap if sense < 0 and rises and when > rises[0]]
    if len(falls) < 2:
        print(f"rate: {len(falls)} events after the first reset in {time[-1] * 1e3:g} ms, so no period", file=sys.stderr)
        figures["rate_hz"] = 0.0
        figures["idd_na"] = -mean_between(time, waves["i(vdd)"], time[0], time[-1]) * 1e9
        return figures
    figures["rate_hz"] = 1 / (falls[1] - falls[0])
    figures["idd_na"] = -mean_between(time, waves["i(vdd)"], falls[0], falls[1]) * 1e9
    return figures


def reset(waves):
    """{vm_max_v, vm_min_v, vsw_v, swing_v, kick_v, vdelay_v} from the first reset to the second event after it.

    The window starts where VAP first rises, at the end of the first reset, and runs to the second fall of VAP after
    that, or to the end of the run. The bench ends its run once VM passes 50 mV outside either rail, so a pixel that
    leaves the rails reads past them here. kick_v is Cfb's step (dVm), VM's fall while VAP falls at the first event,
    scaled from 99 % to 1 % of VAP's swing to the whole of it. Vsw is VM where VAP starts to fall, and vdelay_v is
    the swing above Vsw less the step.
    """
    level = supply(waves)
    time, vm, vap = waves["time"], waves["v(vm)"], waves["v(xdut.vap)"]
    found = logic_edges(waves, "v(xdut.vap)", level)
    rises = [when for when, sense in found if sense > 0]
    if not rises:
        print("reset: VAP never rose, so VM's range is taken over the whole run", file=sys.stderr)
        return {"vm_max_v": float(vm.max()), "vm_min_v": float(vm.min())}
    falls = [when for when, sense in found if sense < 0 and when > rises[0]]
    stop = falls[1] if len(falls) > 1 else time[-1]
    inside = (time >= rises[0]) & (time <= stop)
    figures = {"vm_max_v": float(vm[inside].max()), "vm_min_v": float(vm[inside].min())}

    # Start the first event where VAP has dropped by 1 % of the supply, which a run cut short at a rail still shows
    before = [when for when in crossings(time, vap, 0.99 * level, -1) if when > rises[0]]
    if not before:
        print("reset: no event after the first reset, so Vsw is unknown", file=sys.stderr)
        return figures
    start = float(np.interp(before[0], time, vm))
    after = [when for when in crossings(time, vap, 0.01 * level, -1) if when > before[0]]
    if not after:
        print("reset: the run ended before VAP had fallen, so the step on VM is unknown", file=sys.stderr)
        figures["vsw_v"] = start
        figures["swing_v"] = figures["vm_max_v"] - start
        return figures

    # Scale VM's fall between 99 % and 1 % of VAP's swing to the whole swing, and take Vsw where VAP started to fall
    figures["kick_v"] = (start - float(np.interp(after[0], time, vm))) / 0.98
    figures["vsw_v"] = start + 0.01 * figures["kick_v"]
    figures["swing_v"] = figures["vm_max_v"] - figures["vsw_v"]
    figures["vdelay_v"] = figures["swing_v"] - figures["kick_v"]
    return figures


# Four-phase order of one event: each signal edge must come once, and not before the edges it names.
ORDER = {
    ("v(xdut.vap)", -1): [],
    ("v(req_y_n)", -1): [("v(xdut.vap)", -1)],
    ("v(ack_y)", +1): [("v(req_y_n)", -1)],
    ("v(req_x_n)", -1): [("v(ack_y)", +1)],
    ("v(ack_x)", +1): [("v(req_x_n)", -1)],
    ("v(xdut.rst_n)", -1): [("v(ack_x)", +1)],
    ("v(xdut.vap)", +1): [("v(xdut.rst_n)", -1)],
    ("v(req_y_n)", +1): [("v(xdut.vap)", +1)],
    ("v(req_x_n)", +1): [("v(xdut.vap)", +1)],
    ("v(ack_y)", -1): [("v(req_y_n)", +1)],
    ("v(ack_x)", -1): [("v(req_x_n)", +1)],
    ("v(xdut.rst_n)", +1): [("v(ack_x)", -1)],
}
HANDSHAKE = sorted({name for name, _ in ORDER})

# Edges closer than this count as simultaneous. The bench's time points around an event are coarser than the
# periphery's 5 ns edges, while its acknowledge comes about 0.7 us after a request, so a swapped order still shows.
TOGETHER = 20e-9


def cycle_ok(events):
    """Whether one cycle's [(time, (signal, sense))] holds each edge of ORDER once, each after those it names."""
    times = {}
    for when, edge in events:
        if edge not in ORDER or edge in times:
            return False
        times[edge] = when
    if len(times) != len(ORDER):
        return False
    return all(times[before] <= times[edge] + TOGETHER for edge, needed in ORDER.items() for before in needed)


def handshake(waves):
    """{cycles_ok, cycles}: events whose handshake edges came in four-phase order.

    A cycle runs from one fall of VAP to the next; the last one counts only if it completed within the run.
    """
    level = supply(waves)
    events = sorted((when, (name, sense)) for name in HANDSHAKE for when, sense in logic_edges(waves, name, level))
    starts = [when - TOGETHER for when, edge in events if edge == ("v(xdut.vap)", -1)]
    cycles = [[event for event in events if start <= event[0] < stop] for start, stop in zip(starts, [*starts[1:], math.inf])]
    good = sum(cycle_ok(cycle) for cycle in cycles)
    return {"cycles_ok": good, "cycles": len(cycles)}


MEASURES = {
    "rate": (rate, ["v(vdd)", "v(xdut.vap)", "i(vdd)"]),
    "reset": (reset, ["v(vdd)", "v(xdut.vap)", "v(vm)"]),
    "handshake": (handshake, ["v(vdd)", *HANDSHAKE]),
}


# Photocurrents of the linearity bench, by the names in its file names
CURRENTS = {"1p": 1e-12, "2p": 2e-12, "4p": 4e-12, "10p": 10e-12, "20p": 20e-12, "40p": 40e-12, "100p": 100e-12}


def proportional_error(points):
    """Largest |r / I - k| / k over [(current, rate)] in percent, k being the least-squares slope through the origin."""
    if len(points) < 2:
        raise WaveError("a line through the origin needs two currents or more")
    slope = sum(current * rate for current, rate in points) / sum(current ** 2 for current, _ in points)
    if not slope > 0:
        raise WaveError(f"the slope of the rate against the current is {slope:g} Hz/A")
    return max(abs(rate / current - slope) for current, rate in points) / slope * 100


def linearity(folder):
    """{rate_NAME_hz, prop_err_pct} from the linearity bench's run folder, which holds one file for each current."""
    figures, points = {}, []
    for name, current in CURRENTS.items():
        path = Path(folder) / f"linearity_{name}"
        found = rate(load(path, MEASURES["rate"][1]))["rate_hz"]
        if not found:
            raise WaveError(f"{path}: fewer than two events after the first reset, so no rate at {name}A")
        figures[f"rate_{name}_hz"] = found
        points.append((current, found))
    figures["prop_err_pct"] = proportional_error(points)
    return figures


def predicted(rate_hz, cell, folder, environment=os.environ):
    """{rate_ratio, rate_dev, fpn_pred} of a sign-off run of a cell's rate bench, or {} at another photocurrent or temperature.

    The run's corner and photocurrent come from sign-off's environment, and the netlist it simulated from the
    cells.spice of its run folder.
    """
    words = {name: environment.get(f"SIGNOFF_{name}") for name in ("CORNER", "IPH", "TEMP")}
    for name, value in words.items():
        if not value:
            raise prediction.PredictionError(f"SIGNOFF_{name} is not set, so the run can't be matched to a prediction")

    # Leave out runs away from the corner's temperature, such as the rows at the hot end
    try:
        corner = kit.corners()[words["CORNER"]]
        temp = float(words["TEMP"])
    except kit.KitError as error:
        raise prediction.PredictionError(str(error)) from None
    except KeyError:
        raise prediction.PredictionError(f"corner {words['CORNER']} is not in the corner table") from None
    except ValueError:
        raise prediction.PredictionError(f"SIGNOFF_TEMP is {words['TEMP']!r}, not a temperature") from None
    if not math.isclose(temp, corner.temp, abs_tol=1e-6):
        print(f"rate: the prediction is for {corner.temp:g} C and this run is at {temp:g} C, so it is not compared",
              file=sys.stderr)
        return {}

    figures, table = prediction.against(rate_hz, cell, words["CORNER"], f"sizings/{cell}.toml", Path(folder) / "cells.spice")
    iph = prediction.spice_number(words["IPH"])
    if not math.isclose(iph, table["iph"], rel_tol=1e-6):
        print(f"rate: the prediction is for {table['iph']:g} A and this run's photocurrent is {iph:g} A, so it is not compared",
              file=sys.stderr)
        return {}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arkmatch.waves", description="print a bench's figures as 'name = number'")
    parser.add_argument("measure", choices=[*MEASURES, "linearity"])
    parser.add_argument("file", help="the bench's wrdata file, or the linearity bench's run folder")
    parser.add_argument("--cell", help="the cell that a rate run simulated; adds its figures against arkmatch's prediction")
    args = parser.parse_args(argv)

    def figures():
        if args.cell and args.measure != "rate":
            raise WaveError("--cell goes with the rate measure alone")
        if args.measure == "linearity":
            return linearity(args.file)
        function, columns = MEASURES[args.measure]
        found = function(load(args.file, columns))
        if args.cell:
            found |= predicted(found["rate_hz"], args.cell, Path(args.file).parent)
        return found

    return report(args.measure, figures)


def report(measure, figures):
    """Print the figures that figures() returns as 'name = number', or the error that stops it; the exit status."""
    try:
        found = figures()
    except (WaveError, prediction.PredictionError) as error:
        print(f"Error: {measure}: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
