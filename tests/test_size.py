"""Sizing to a fixed-pattern-noise target."""

import math
from pathlib import Path

import pytest

from arkmatch import __main__ as command
from arkmatch import size, sizing

ROOT = Path(__file__).parent.parent
PLAN = ROOT / "sizings" / "plan.toml"


def terms(first=1.3, second=1.6, order=(0, 1)):
    """Two pfets like ML (0.42 to 4 um wide, 16 um long, down to 4 um) and MRB (0.42 to 8.5 um, 8 um, down to 2 um)."""
    found = [size.Term("ml", -first, 0.01238, 16.0, 0.42, 4.0, 4.0), size.Term("mrb", second, 0.01238, 8.0, 0.42, 8.5, 2.0)]
    return [found[index] for index in order]


def models(first=1.3, second=1.6, order=(0, 1), fixed=0.0008):
    return [size.Model("tt", terms(first, second, order), fixed ** 2)]


def test_allocation_meets_its_target_at_the_least_area():
    print("0.4 % on two devices: met, and a 1 % smaller scale misses")
    chosen = models()
    widths = size.allocate(chosen, 0.004)
    assert chosen[0].fpn(widths) <= 0.004
    smaller = {name: (w * 0.99, l) for name, (w, l) in widths.items()}
    assert chosen[0].fpn(smaller) > 0.004 * 0.999


def test_allocation_follows_the_closed_form():
    print("away from the bounds, gate area goes as sensitivity times coefficient")
    chosen = models()
    widths = size.allocate(chosen, 0.004)
    areas = {term.device: widths[term.device][0] * widths[term.device][1] for term in chosen[0].terms}
    assert areas["mrb"] / areas["ml"] == pytest.approx(1.6 / 1.3, rel=0.02)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_sensitivities_in_either_order(order):
    print(f"the more sensitive device gets the larger area, listed in order {order}")
    chosen = models(first=2.6, second=0.8, order=order)
    widths = size.allocate(chosen, 0.005)
    assert widths["ml"][0] * 16 > widths["mrb"][0] * 8
    swapped = models(first=0.8, second=2.6, order=order)
    widths = size.allocate(swapped, 0.005)
    assert widths["ml"][0] * 16 < widths["mrb"][0] * 8


def test_a_loose_target_shortens_both_lengths_together():
    print("past the least widths, ML and MRB shorten by one factor, keeping their ratio of 2")
    chosen = models()
    least = {"ml": (0.42, 16.0), "mrb": (0.42, 8.0)}
    target = chosen[0].fpn(least) * 1.3
    widths = size.allocate(chosen, target)
    assert widths["ml"][0] == widths["mrb"][0] == 0.42
    assert widths["ml"][1] == pytest.approx(2 * widths["mrb"][1], abs=0.02)
    assert chosen[0].fpn(widths) <= target
    assert widths["ml"][1] == pytest.approx(16 / 1.3 ** 2, rel=0.1)


def test_a_very_loose_target_stops_at_the_least_lengths():
    print("a 5 % target takes ML and MRB to their least lengths and no further")
    assert size.allocate(models(), 0.05) == {"ml": (0.42, 4.0), "mrb": (0.42, 2.0)}


def test_an_infeasible_target_names_what_binds():
    print("0.2 % is out of reach with ML at 4 um and MRB at 8.5 um")
    with pytest.raises(sizing.SizingError, match=r"out of reach: with ml, mrb at their largest widths \(4, 8.5 um\)"):
        size.allocate(models(), 0.002)


def test_the_worst_corner_binds():
    print("of two corners, the one with the larger sensitivities sets the widths")
    slow, fast = models(1.2, 1.4)[0], models(1.4, 1.7)[0]
    slow.corner, fast.corner = "ss", "ff"
    for pair in ([slow, fast], [fast, slow]):
        widths = size.allocate(pair, 0.004)
        assert size.worst(pair, widths).corner == "ff"
        assert fast.fpn(widths) <= 0.004


def test_brute_force_agrees_with_the_closed_form():
    print("a 200 x 200 grid over both widths finds no design more than 10 % smaller")
    chosen = models()
    widths = size.allocate(chosen, 0.004)
    _, area = size.brute(chosen, 0.004, ["ml", "mrb"])
    assert chosen[0].area(widths) <= area * 1.10
    assert area <= chosen[0].area(widths) * 1.10


def test_widths_round_up_to_the_grid():
    print("1.234 um rounds up to 1.24 um, and stays inside the bounds")
    term = terms()[0]
    assert size.round_up(1.234, term) == pytest.approx(1.24)
    assert size.round_up(0.1, term) == 0.42
    assert size.round_up(9.0, term) == 4.0


@pytest.mark.parametrize("fpn, met", [(0.00299, True), (0.003, True), (0.00301, False)])
def test_a_target_just_met_and_just_missed(fpn, met):
    print(f"{fpn * 100:.3f} % against 0.3 %: {'met' if met else 'missed'}")
    assert size.meets(fpn, 0.003) is met


@pytest.mark.parametrize("results, words", [
    ({"tt": (9.99, 0.3, 1.3, 3.3)}, "9.99 Hz at tt, outside 10 to 60 Hz"),
    ({"tt": (20.0, 0.3, 1.3, 3.3), "ff": (60.01, 0.3, 1.3, 3.3)}, "60.01 Hz at ff"),
    ({"ss": (20.0, 0.199, 1.3, 3.3)}, "VM falls to 0.199 V at ss"),
    ({"ss": (20.0, 0.3, 3.101, 3.3)}, "VM rises to 3.101 V at ss"),
])
def test_operation_just_past_a_limit_fails(results, words):
    print(f"a sizing fails on {words}")
    with pytest.raises(sizing.SizingError, match=words):
        size.check_operation(results, "pixel_b")


def test_operation_at_the_limits_passes():
    print("10 Hz, 60 Hz and VM 0.2 V from each rail pass")
    size.check_operation({"tt": (10.0, 0.2, 3.1, 3.3), "ff": (60.0, 0.2, 3.1, 3.3)}, "pixel_b")


def test_the_committed_plan_reads():
    print("the committed plan widens ML and MRB")
    plan = sizing.read(PLAN, plan=True)
    assert {name for name, device in plan.devices.items() if device.w_max} == {"ml", "mrb"}
    assert plan.devices["ml"].l / plan.devices["ml"].l_min == plan.devices["mrb"].l / plan.devices["mrb"].l_min


@pytest.mark.parametrize("old, new, words", [
    ("w_max = 4.0", 'w_max = "4"', "device.ml.w_max: expected a width"),
    ("w_max = 4.0", "w_max = 0.3", "device.ml.w_max: expected a width"),
    ("w_max = 4.0", "w_max = 30", "device.ml.w_max: expected a width"),
    ("w = 4.4\nl = 4.4\n", "w = 4.4\nl = 4.4\nw_max = 5\n", "device.cfb.w_max: only a transistor"),
    ("l_min = 4.0", "l_min = 0.4", "device.ml.l_min: expected a length"),
    ("l_min = 4.0", "l_min = 17", "device.ml.l_min: expected a length"),
    ("w_max = 4.0", "w_max = = 4.0", "not valid TOML"),
])
def test_garbled_plans_fail(tmp_path, old, new, words):
    print(f"a plan that fails on {words}")
    text = PLAN.read_text()
    assert old in text
    path = tmp_path / "plan.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizing.SizingError, match=words):
        sizing.read(path, plan=True)


def test_a_sizing_file_refuses_w_max(tmp_path):
    print("w_max and l_min belong to the plan, not to a cell's sizing")
    path = tmp_path / "pixel.toml"
    path.write_text(PLAN.read_text())
    with pytest.raises(sizing.SizingError, match="device.ml.(l_min|w_max): not a field of a device"):
        sizing.read(path)


def test_size_never_writes_the_committed_sizings(monkeypatch, capsys):
    print("--out sizings is refused before anything runs")
    monkeypatch.chdir(ROOT)
    assert command.main(["size", "--cell", "pixel", "--target", "0.75", "--out", "sizings"]) == 1
    assert "never over the committed sizing files" in capsys.readouterr().err


def test_the_sizing_text_says_how_it_was_made():
    print("a sizing file names its command and plan, and reads back")
    plan = sizing.read(PLAN, plan=True)
    result = size.Result("pixel_b", 0.0035, {"ml": (3.5, 16.0), "mrb": (8.1, 8.0)}, 121.0, "ff", 0.00349, [], {})
    text = size.text(result, plan, "python -m arkmatch size --cell pixel_b --target 0.35")
    assert "# Generated by `python -m arkmatch size --cell pixel_b --target 0.35` from" in text
    assert "w_max" not in text and math.isclose(float(text.split("[device.ml]")[1].split("w = ")[1].split("\n")[0]), 3.5)


@pytest.mark.parametrize("rounds, expected", [
    ([], -0.5),
    ([({}, 70.0, 0.44)], -0.5),
    ([({}, 70.0, 0.44), ({}, 100.0, 0.38)], math.log(0.38 / 0.44) / math.log(100 / 70)),
    ([({}, 100.0, 0.38), ({}, 70.0, 0.44)], math.log(0.38 / 0.44) / math.log(100 / 70)),
    ([({}, 70.0, 0.44), ({}, 100.0, 0.44)], -0.25),
    ([({}, 70.0, 0.44), ({}, 71.0, 0.30)], -1.0),
])
def test_secant_slope(rounds, expected):
    print(f"the slope of {len(rounds)} rounds is {expected:.3f}")
    assert size.slope(rounds) == pytest.approx(expected)


def test_a_round_takes_the_other_shares_from_the_base_budget():
    print("a round's ML share joins the base budget's Cfb share, and replaces the base's ML")
    from arkmatch import budget
    ml = budget.Element("X13", "ml", "pfet_g5v0d10v5", 0.74, 16.0, "vb")
    cfb = budget.Element("X4", "cfb", "cap_mim_m3_1", 4.4, 4.4)
    base = budget.Budget("pixel", "ff", [budget.Share(ml, 0.005, -1.2), budget.Share(cfb, 0.001, -0.75)], f_pred=25.0)
    round_ = budget.Budget("pixel", "ff", [budget.Share(ml, 0.004, -1.4)], f_pred=25.5)
    plan = sizing.read(PLAN, plan=True)
    merged = size.rest(round_, base, plan)
    assert [(share.element.device, share.sensitivity) for share in merged.shares] == [("ml", -1.4), ("cfb", -0.75)]
    assert merged.f_pred == 25.5
