"""Pelgrom fits and the unit-device Monte Carlo."""

import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from arkmatch import montecarlo, pelgrom

ROOT = Path(__file__).parent.parent
COEFFICIENTS = ROOT / "mismatch" / "pelgrom.toml"
AREAS = (0.42 * 0.5, 1.0, 5.0 * 4.0)


def synthetic(coefficient, count, seed=7):
    """Pair differences drawn with sigma = coefficient / sqrt(area) at three areas."""
    generator = np.random.default_rng(seed)
    return [pelgrom.Group(f"area{area:g}", 1 / math.sqrt(area), generator.normal(0, coefficient / math.sqrt(area), count))
            for area in AREAS]


def test_known_coefficient_recovered():
    print("a coefficient of 10 from 3 x 2000 pairs")
    result = pelgrom.fit(synthetic(10.0, 2000))
    assert result.low <= 10.0 <= result.high
    assert result.compare(10.0, 0.05)[0]
    assert result.pairs == 6000


def test_coefficient_just_inside_tolerance_is_within():
    print("a true coefficient 3 % above the reference, with 5 % tolerance")
    result = pelgrom.fit(synthetic(10.3, 20000))
    assert result.compare(10.0, 0.05)[0]


def test_coefficient_just_outside_tolerance_is_outside():
    print("a true coefficient 7 % above the reference, with 5 % tolerance")
    result = pelgrom.fit(synthetic(10.7, 20000))
    within, ratio = result.compare(10.0, 0.05)
    assert not within and ratio == pytest.approx(1.07, abs=0.01)


def test_coefficient_just_outside_tolerance_below():
    print("a true coefficient 7 % below the reference, with 5 % tolerance")
    result = pelgrom.fit(synthetic(9.3, 20000))
    assert not result.compare(10.0, 0.05)[0]


def test_interval_narrows_with_samples():
    print("more pairs, a narrower interval")
    small, large = pelgrom.fit(synthetic(10.0, 100)), pelgrom.fit(synthetic(10.0, 5000))
    assert large.high - large.low < (small.high - small.low) / 5


def test_residuals_flag_a_geometry_off_the_line():
    print("one geometry at twice its Pelgrom sigma")
    groups = synthetic(10.0, 2000)
    groups[1].differences = groups[1].differences * 2
    result = pelgrom.fit(groups)
    assert result.largest_residual().name == groups[1].name and groups[1].outside


@pytest.mark.parametrize("order", [(0.1, -0.3, 0.2), (0.2, -0.3, 0.1), (-0.3, 0.2, 0.1)])
def test_largest_residual_in_any_order(order):
    print(f"largest residual among {order}")
    groups = [pelgrom.Group(f"g{value}", 1.0, np.zeros(2), residual=value) for value in order]
    assert pelgrom.largest_residual(groups).residual == -0.3


def test_single_device_figure_is_pair_over_root_two():
    print("the single-device spread against the pair figure")
    generator = np.random.default_rng(3)
    groups = []
    for area in AREAS:
        singles = generator.normal(0.7, 8.0 / math.sqrt(area), 4000)
        groups.append(pelgrom.Group(f"area{area:g}", 1 / math.sqrt(area), pelgrom.pairs(singles), singles))
    result = pelgrom.fit(groups)
    assert result.single == pytest.approx(8.0, rel=0.03)
    assert result.coefficient / result.single == pytest.approx(math.sqrt(2), rel=0.05)


@pytest.mark.parametrize("groups, words", [
    (lambda: synthetic(10.0, 100)[:2], "at least three geometries"),
    (lambda: [pelgrom.Group(f"g{n}", 1.0, np.zeros(10)) for n in range(3)], "every pair difference is zero"),
    (lambda: [pelgrom.Group(f"g{n}", 1.0, np.array([1.0, math.nan])) for n in range(3)], "finite pair differences"),
    (lambda: [pelgrom.Group(f"g{n}", 0.0, np.ones(4)) for n in range(3)], "positive number"),
])
def test_bad_samples_fail(groups, words):
    print(f"bad samples: {words}")
    with pytest.raises(pelgrom.FitError, match=words):
        pelgrom.fit(groups())


def test_pairs_need_samples():
    print("too few samples to pair")
    with pytest.raises(pelgrom.FitError, match="at least four finite samples"):
        pelgrom.pairs([1.0, 2.0, 3.0])


def test_deck_holds_copies_with_their_own_seed():
    print("a deck of 5 nfets")
    text = montecarlo.deck(montecarlo.Geometry("nfet_g5v0d10v5", 1.0, 0.5), 5, 42)
    assert text.count("sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5") == 5
    assert "seed=42" in text and ".param MC_MM_SWITCH=1" in text and ".lib" not in text


def test_plan_covers_three_widths_and_lengths():
    print("the fit's geometries")
    geometries = montecarlo.plan()
    for kind in montecarlo.MOS:
        assert len({g.w for g in geometries if g.kind == kind}) >= 3 and len({g.l for g in geometries if g.kind == kind}) >= 3
        assert min(g.w for g in geometries if g.kind == kind) == 0.42 and max(g.w for g in geometries if g.kind == kind) == 5.0
    assert len({g.area for g in geometries if g.kind == montecarlo.MIM}) >= 3


def test_missing_raw_file_fails(tmp_path):
    print("no ngspice output")
    with pytest.raises(montecarlo.MonteCarloError, match="can't read the raw file"):
        montecarlo.traces(tmp_path / "run.raw", 4)


def test_garbled_raw_file_fails(tmp_path):
    print("a garbled raw file")
    raw = tmp_path / "run.raw"
    raw.write_bytes(b"Title: garbage\nNo. Variables: x\n\x00\x01\x02")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.traces(raw, 4)


def test_failed_run_fails(tmp_path):
    print("a deck that ngspice refuses")
    with pytest.raises(montecarlo.MonteCarloError, match="ngspice failed"):
        montecarlo.simulate("* broken\nXM1 d g 0 0 nokit_device w=1 l=1\n.dc Vg 0 1 0.1\n.end\n", tmp_path / "run")


def test_threshold_never_reached_fails():
    print("a current that never reaches the threshold level")
    gate = np.linspace(0.2, 1.8, 5)
    with pytest.raises(montecarlo.MonteCarloError, match="never crosses"):
        montecarlo.threshold(gate, np.full(5, 1e-12), 1e-7)


def test_threshold_interpolates_in_log_current():
    print("threshold between two points a decade apart")
    gate = np.array([0.5, 0.6, 0.7])
    assert montecarlo.threshold(gate, np.array([1e-9, 1e-8, 1e-7]), math.sqrt(1e-8 * 1e-7)) == pytest.approx(0.65)


@pytest.mark.parametrize("kind", montecarlo.MOS)
def test_small_run_reads_sensible_devices(tmp_path, kind):
    print(f"six {kind} copies through ngspice")
    found = montecarlo.measure(montecarlo.Geometry(kind, 1.0, 1.0), 6, 5, tmp_path / kind)
    assert np.all((found["vth"] > 0.3) & (found["vth"] < 1.5))
    assert np.all(found["beta"] > 0) and np.std(found["vth"]) > 0


def kit_parameter(name):
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    found = re.search(rf"\b{name}\s*=\s*([-+.\deE]+)", text)
    assert found, f"the kit has no {name}"
    return float(found[1])


@pytest.mark.parametrize("kind", montecarlo.MOS)
def test_fitted_a_vt_matches_kit(kind):
    print(f"A_Vt of {kind} against the kit's model card")
    # Check that the kit draws the threshold as sw_mm_vth0 * N(0, 1) / sqrt(l w), in um, for one device
    models = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{kind}\s.*?^\.ends", models, re.S | re.M)[0]
    assert re.search(rf"sw_mm_vth0_sky130_fd_pr__{kind}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)", body)
    single_mv_um = kit_parameter(f"sw_mm_vth0_sky130_fd_pr__{kind}") * 1e3
    fitted = tomllib.loads(COEFFICIENTS.read_text())[kind]
    within, ratio = pelgrom.compare(fitted["a_vt"], math.sqrt(2) * single_mv_um, 0.15)
    assert within, f"pair A_Vt {fitted['a_vt']} mV um is {ratio:.3f} of the kit's {math.sqrt(2) * single_mv_um:.3f}"
    assert pelgrom.compare(fitted["a_vt_single"], single_mv_um, 0.15)[0]


def test_fitted_mim_term_matches_kit():
    print("MiM ratio term against the kit's model card")
    # The kit draws C * (1 + sw_mm_cmim N(0, 1) / sqrt(wc lc)) with sides grown by sw_cap_mim_dw; fit that law on drawn areas
    mismatch = kit_parameter("sw_mm_cmim")
    nominal = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice").read_text()
    grow = float(re.search(r"sw_cap_mim_dw\s*=\s*\{(\S+?)\+corner_factor", nominal)[1]) * 1e6
    squares = [(math.sqrt(2) * mismatch * 100 / (side + grow) * side) ** 2 for side in montecarlo.SIDES]
    expected = math.sqrt(sum(squares) / len(squares))
    fitted = tomllib.loads(COEFFICIENTS.read_text())[montecarlo.MIM]["a_c"]
    within, ratio = pelgrom.compare(fitted, expected, 0.15)
    assert within, f"pair A_C {fitted} % um is {ratio:.3f} of the kit's {expected:.4f}"
