"""arkmatch's bias against a large Monte Carlo."""

import pytest

from arkmatch import bias

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(rows))
    return path


def rows(corner, deviation, ratio, suffix="", samples=300):
    return [f'fpn_prediction{suffix},"{corner} iph=4p, sigma of {samples} samples",{deviation},,layout\n',
            f'rate_prediction{suffix},"{corner} iph=4p, mean of {samples} samples",{ratio},,layout\n']


def test_bias_and_its_interval(tmp_path):
    print("sigma(rate_dev) 1.1 with a mean ratio of 1.0 over 300 samples")
    found = bias.figures(values(tmp_path, rows("tt", 1.1, 1.0)))
    assert found == {("pixel", "tt"): (300, 1.1, 1.0)}
    value, low, high = bias.bias(*found["pixel", "tt"])
    assert value == pytest.approx(1.1)
    # A 300-sample sigma is known to about 4 % (one sigma), so the 95 % interval spans about +-8 %
    assert low == pytest.approx(1.1 * 0.923, rel=0.01)
    assert high == pytest.approx(1.1 * 1.087, rel=0.01)


def test_the_mean_ratio_is_taken_out(tmp_path):
    print("a rate 2 % above f_pred inflates sigma(rate_dev) by 2 %, and the bias does not")
    found = bias.figures(values(tmp_path, rows("tt", 1.02, 1.02)))
    assert bias.bias(*found["pixel", "tt"])[0] == pytest.approx(1.0)


def test_cells_are_told_apart(tmp_path):
    print("fpn_prediction_b belongs to pixel_b")
    found = bias.figures(values(tmp_path, rows("tt", 1.0, 1.0) + rows("tt", 0.9, 1.0, "_b")))
    assert set(found) == {("pixel", "tt"), ("pixel_b", "tt")}
    assert found["pixel_b", "tt"][1] == 0.9


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_largest_bias_in_either_order(tmp_path, order):
    print(f"a bias of 1.2 at ss beside 0.95 at tt, listed {order}")
    table = {"tt": rows("tt", 0.95, 1.0), "ss": rows("ss", 1.2, 1.0)}
    text, worst = bias.table(bias.figures(values(tmp_path, table[order[0]] + table[order[1]])))
    assert worst == ("pixel", "ss", pytest.approx(1.2))
    assert "largest bias: 1.200, pixel at ss" in text


def test_a_low_bias_can_be_the_largest(tmp_path):
    print("0.8 lies farther from one than 1.2 does")
    _, worst = bias.table(bias.figures(values(tmp_path, rows("tt", 0.8, 1.0) + rows("ff", 1.2, 1.0))))
    assert worst[1] == "tt"


def test_missing_file_fails(tmp_path):
    print("no values file")
    with pytest.raises(bias.BiasError, match="can't read"):
        bias.figures(tmp_path / "none.csv")


@pytest.mark.parametrize("broken, words", [
    ([], "no fpn_prediction row"),
    (rows("tt", "1.1x", 1.0), "not a number"),
    (rows("tt", 1.1, -1.0), "is no sigma or mean ratio"),
    (rows("tt", 1.1, 1.0)[:1], "only one of"),
    (['fpn_prediction,"tt iph=4p",1.1,,layout\n'], "no 'sigma of N samples'"),
])
def test_garbled_values_fail(tmp_path, broken, words):
    print(f"a values file that fails on {words}")
    with pytest.raises(bias.BiasError, match=words):
        bias.figures(values(tmp_path, broken))


def test_too_few_samples_fail():
    print("two samples give no interval")
    with pytest.raises(bias.BiasError, match="no interval"):
        bias.bias(2, 1.0, 1.0)
