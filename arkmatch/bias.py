"""arkmatch's bias against a large Monte Carlo."""

import argparse
import csv
import math
import re
import sys

from . import pelgrom

SAMPLES = re.compile(r"^(\S+) .*sigma/mean of (\d+) samples")


class BiasError(Exception):
    """Sign-off figures that can't give a bias."""


def figures(values):
    """{corner: (samples, measured sigma/mean, predicted sigma/mean)} from the fpn_4pa and fpn_predicted rows."""
    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise BiasError(f"{values}: can't read sign-off's figures ({error.strerror})") from None
    measured, predicted = {}, {}
    for row in rows:
        name, where = row.get("row"), row.get("where") or ""
        if name not in ("fpn_4pa", "fpn_predicted"):
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise BiasError(f"{values}: {name} at {where}: not a number: {row.get('value')!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BiasError(f"{values}: {name} at {where}: {value:g} is no sigma/mean")
        if name == "fpn_predicted":
            predicted[where.split()[0]] = value
            continue
        found = SAMPLES.match(where)
        if not found:
            raise BiasError(f"{values}: fpn_4pa at {where}: no 'sigma/mean of N samples'")
        measured[found[1]] = (int(found[2]), value)
    if not measured:
        raise BiasError(f"{values}: no fpn_4pa row")
    missing = sorted(set(measured) ^ set(predicted))
    if missing:
        raise BiasError(f"{values}: corner {missing[0]} has only one of fpn_4pa and fpn_predicted")
    return {corner: (count, value, predicted[corner]) for corner, (count, value) in measured.items()}


def bias(count, measured, predicted):
    """(measured over predicted, and its 95 % interval from the sampling error of the measured sigma)."""
    if count < 3:
        raise BiasError(f"{count} samples give no interval")
    low, high = pelgrom.chi_interval(measured ** 2 * (count - 1), count - 1)
    return measured / predicted, low / predicted, high / predicted


def table(found):
    """Text table of the bias at each corner, and the corner whose bias lies farthest from one."""
    lines = [f"{'corner':6s} {'samples':>7s} {'measured %':>10s} {'predicted %':>11s} {'bias':>6s}  95 % interval"]
    worst = None
    for corner, (count, measured, predicted) in found.items():
        ratio, low, high = bias(count, measured, predicted)
        lines.append(f"{corner:6s} {count:7d} {measured * 100:10.4f} {predicted * 100:11.4f} {ratio:6.3f}  {low:.3f} to {high:.3f}")
        if worst is None or abs(math.log(ratio)) > abs(math.log(worst[1])):
            worst = corner, ratio
    lines.append(f"largest bias: {worst[1]:.3f} at {worst[0]}")
    return "\n".join(lines) + "\n", worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arkmatch.bias",
                                     description="Monte Carlo sigma/mean over arkmatch's prediction at each corner")
    parser.add_argument("values", help="spec/values.csv of a signoff sim of the rate bench with samples")
    args = parser.parse_args(argv)
    try:
        text, _ = table(figures(args.values))
    except BiasError as error:
        print(f"Error: bias: {error}")
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
