"""Pelgrom fits."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy import stats

CONFIDENCE = 0.95


class FitError(Exception):
    """Samples that can't give a coefficient."""


@dataclass
class Group:
    """One geometry's pair differences. x is 1 / sqrt(area)."""

    name: str
    x: float
    differences: np.ndarray
    singles: np.ndarray = None
    sigma: float = 0.0
    low: float = 0.0
    high: float = 0.0
    residual: float = 0.0
    outside: bool = False


@dataclass
class Fit:
    """sigma(pair difference) = coefficient * x, with its interval, and the single-device figure beside it."""

    coefficient: float
    low: float
    high: float
    single: float
    pairs: int
    groups: list = field(default_factory=list)

    def largest_residual(self):
        return largest_residual(self.groups)

    def compare(self, reference, tolerance):
        return compare(self.coefficient, reference, tolerance)


def pairs(values):
    """Differences of neighbouring copies: 0 - 1, 2 - 3, ... An odd last copy is left out."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 4 or not np.all(np.isfinite(values)):
        raise FitError(f"need at least four finite samples, got {values.size}")
    even = len(values) // 2 * 2
    return values[0:even:2] - values[1:even:2]


def relative_pairs(values):
    """Relative differences of neighbouring copies, (a - b) / mean(a, b), for beta and capacitance."""
    values = np.asarray(values, dtype=float)
    difference = pairs(values)
    even = len(values) // 2 * 2
    middle = (values[0:even:2] + values[1:even:2]) / 2
    if np.any(middle <= 0):
        raise FitError("a relative difference needs positive samples")
    return difference / middle


def chi_interval(total, count):
    """Interval of sigma from a sum of count squared zero-mean normal deviates."""
    tail = (1 - CONFIDENCE) / 2
    return math.sqrt(total / stats.chi2.ppf(1 - tail, count)), math.sqrt(total / stats.chi2.ppf(tail, count))


def fit(groups):
    """Maximum-likelihood fit of sigma = A * x through the origin over all pairs of all groups.

    The pair differences have zero mean by construction, so sum(d^2 / x^2) over n pairs is A^2 times a chi-square
    with n degrees of freedom; the interval follows from its quantiles. Each group also gets its own sigma and
    interval, and a residual against the fitted line.
    """
    if len(groups) < 3:
        raise FitError(f"a fit needs at least three geometries, got {len(groups)}")
    total, count = 0.0, 0
    for group in groups:
        if not group.x > 0 or not math.isfinite(group.x):
            raise FitError(f"{group.name}: 1/sqrt(area) must be a positive number")
        if len(group.differences) < 2 or not np.all(np.isfinite(group.differences)):
            raise FitError(f"{group.name}: needs at least two finite pair differences")
        total += float(np.sum((group.differences / group.x) ** 2))
        count += len(group.differences)
    coefficient = math.sqrt(total / count)
    if coefficient == 0:
        raise FitError("every pair difference is zero, so nothing shows that mismatch acts")
    low, high = chi_interval(total, count)

    # Judge each geometry against the line
    singles_total, singles_count = 0.0, 0
    for group in groups:
        squares = float(np.sum(group.differences ** 2))
        group.sigma = math.sqrt(squares / len(group.differences))
        group.low, group.high = chi_interval(squares, len(group.differences))
        expected = coefficient * group.x
        group.residual = group.sigma / expected - 1
        group.outside = not group.low <= expected <= group.high
        if group.singles is not None:
            spread = np.asarray(group.singles, dtype=float)
            singles_total += float(np.sum(((spread - spread.mean()) / group.x) ** 2))
            singles_count += len(spread) - 1
    single = math.sqrt(singles_total / singles_count) if singles_count else coefficient / math.sqrt(2)
    return Fit(coefficient, low, high, single, count, groups)


def largest_residual(groups):
    """The group whose residual is largest in magnitude."""
    if not groups:
        raise FitError("no geometry to judge")
    return max(groups, key=lambda group: abs(group.residual))


def compare(value, reference, tolerance):
    """(within, ratio): whether value lies within a relative tolerance of reference."""
    if not reference > 0 or not tolerance > 0:
        raise FitError("a comparison needs a positive reference and tolerance")
    ratio = value / reference
    return abs(ratio - 1) <= tolerance, ratio


# Quantity: (name in the file, unit, pair differences, single-device values)
QUANTITIES = {
    "vth": ("a_vt", "mV um", lambda values: pairs(values * 1e3), lambda values: values * 1e3),
    "beta": ("a_beta", "% um", lambda values: relative_pairs(values) * 100, lambda values: values / values.mean() * 100),
    "cap": ("a_c", "% um", lambda values: relative_pairs(values) * 100, lambda values: values / values.mean() * 100),
}


def fit_samples(samples):
    """{kind: {quantity: Fit}} from {Geometry: {quantity: values}}."""
    grouped = {}
    for geometry, values in samples.items():
        for quantity, series in values.items():
            _, _, differences, singles = QUANTITIES[quantity]
            series = np.asarray(series, dtype=float)
            group = Group(geometry.name, 1 / math.sqrt(geometry.area), differences(series), singles(series))
            grouped.setdefault(geometry.kind, {}).setdefault(quantity, []).append(group)
    return {kind: {quantity: fit(groups) for quantity, groups in quantities.items()} for kind, quantities in grouped.items()}


def write(path, fits, run):
    """The coefficients as TOML. run is a line naming the run; nothing in the file varies between equal runs."""
    lines = ["# Mismatch coefficients of the kit's devices, from arkmatch's own unit-device Monte Carlo.",
             "# Generated by `python -m arkmatch fit` (make fit); do not edit.",
             f"# Run: {run}",
             "# A coefficient is for a pair of devices: sigma(difference) = A / sqrt(W L), with W and L the drawn sizes in um.",
             "# single is the same law for one device, from each copy's spread about its geometry's mean.", ""]
    for kind, quantities in fits.items():
        lines.append(f"[{kind}]")
        for quantity, result in quantities.items():
            name, unit, _, _ = QUANTITIES[quantity]
            lines += [f"{name} = {result.coefficient:.4g}  # {unit}",
                      f"{name}_low = {result.low:.4g}",
                      f"{name}_high = {result.high:.4g}",
                      f"{name}_single = {result.single:.4g}",
                      f"{name}_pairs = {result.pairs}"]
        lines.append("")
        for quantity, result in quantities.items():
            name = QUANTITIES[quantity][0]
            for group in result.groups:
                lines += [f"[[{kind}.{name}_geometry]]", f'name = "{group.name}"', f"x = {group.x:.6g}",
                          f"sigma = {group.sigma:.4g}", f"sigma_low = {group.low:.4g}", f"sigma_high = {group.high:.4g}",
                          f"residual = {group.residual:.4f}", f"outside = {'true' if group.outside else 'false'}", ""]
    text = "\n".join(lines)
    with open(path, "w") as stream:
        stream.write(text)


def table(fits):
    """A printed table of the coefficients, with the largest residual of each."""
    rows = [f"{'device':<16} {'term':<7} {'pair':>9} {'95 % interval':>19} {'single':>9} {'unit':<6} {'pairs':>6}  largest residual"]
    for kind, quantities in fits.items():
        for quantity, result in quantities.items():
            name, unit, _, _ = QUANTITIES[quantity]
            worst = result.largest_residual()
            mark = " (outside its interval)" if worst.outside else ""
            rows.append(f"{kind:<16} {name:<7} {result.coefficient:>9.4g} {result.low:>9.4g} to {result.high:<7.4g} "
                        f"{result.single:>9.4g} {unit:<6} {result.pairs:>6}  {worst.residual:+.1%} at {worst.name}{mark}")
    return "\n".join(rows)
