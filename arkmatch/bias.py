"""arkmatch's bias against a large Monte Carlo."""

import argparse
import csv
import math
import re
import sys

from . import pelgrom

ROW = re.compile(r"^(fpn|rate)_prediction(_\w+)?$")
WHERE = re.compile(r"^(\S+) .*(sigma|mean) of (\d+) samples")


class BiasError(Exception):
    """Sign-off figures that can't give a bias."""


def figures(values):
    """{(cell, corner): (samples, sigma of rate_dev, mean of rate_ratio)} from the prediction rows of values.csv.

    sigma(rate_dev) is the measured sigma/mean over the predicted one, times mean / f_pred, which the mean of
    rate_ratio takes out again.
    """
    try:
        with open(values, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise BiasError(f"{values}: can't read sign-off's figures ({error.strerror})") from None
    found = {"fpn": {}, "rate": {}}
    for row in rows:
        name, where = row.get("row") or "", row.get("where") or ""
        matched = ROW.match(name)
        if not matched:
            continue
        place = WHERE.match(where)
        if not place:
            raise BiasError(f"{values}: {name} at {where}: no 'sigma of N samples' or 'mean of N samples'")
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise BiasError(f"{values}: {name} at {where}: not a number: {row.get('value')!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise BiasError(f"{values}: {name} at {where}: {value:g} is no sigma or mean ratio")
        cell = "pixel" + (matched[2] or "")
        found[matched[1]][cell, place[1]] = (int(place[3]), value)
    if not found["fpn"]:
        raise BiasError(f"{values}: no fpn_prediction row")
    missing = sorted(set(found["fpn"]) ^ set(found["rate"]))
    if missing:
        raise BiasError(f"{values}: {missing[0][0]} at {missing[0][1]} has only one of fpn_prediction and rate_prediction")
    return {key: (count, value, found["rate"][key][1]) for key, (count, value) in found["fpn"].items()}


def bias(count, deviation, ratio):
    """(measured over predicted sigma/mean, and its 95 % interval from the sampling error of the measured sigma)."""
    if count < 3:
        raise BiasError(f"{count} samples give no interval")
    low, high = pelgrom.chi_interval(deviation ** 2 * (count - 1), count - 1)
    return deviation / ratio, low / ratio, high / ratio


def table(found):
    """Text table of the bias of each cell and corner, and the one whose bias lies farthest from one."""
    lines = [f"{'cell':8s} {'corner':6s} {'samples':>7s} {'sigma(dev)':>10s} {'mean ratio':>10s} {'bias':>6s}  95 % interval"]
    worst = None
    for (cell, corner), (count, deviation, ratio) in found.items():
        value, low, high = bias(count, deviation, ratio)
        lines.append(f"{cell:8s} {corner:6s} {count:7d} {deviation:10.4f} {ratio:10.5f} {value:6.3f}  {low:.3f} to {high:.3f}")
        if worst is None or abs(math.log(value)) > abs(math.log(worst[2])):
            worst = cell, corner, value
    lines.append(f"largest bias: {worst[2]:.3f}, {worst[0]} at {worst[1]}")
    return "\n".join(lines) + "\n", worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m arkmatch.bias",
                                     description="Monte Carlo sigma/mean over arkmatch's prediction, for each cell and corner")
    parser.add_argument("values", help="spec/values.csv of a signoff sim of the rate decks with samples")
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
