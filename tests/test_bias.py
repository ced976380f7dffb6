"""arkmatch's bias against a large Monte Carlo."""

import pytest

from arkmatch import bias

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(rows))
    return path


def rows(corner, measured, predicted, samples=300):
    return [f'fpn_4pa,"{corner} iph=4p, sigma/mean of {samples} samples",{measured},,layout\n',
            f"fpn_predicted,{corner} iph=4p,{predicted},,layout\n"]


def test_bias_and_its_interval(tmp_path):
    print("0.77 % measured over 0.70 % predicted with 300 samples")
    found = bias.figures(values(tmp_path, rows("tt", 0.0077, 0.0070)))
    assert found == {"tt": (300, 0.0077, 0.0070)}
    ratio, low, high = bias.bias(*found["tt"])
    assert ratio == pytest.approx(1.1)
    # A 300-sample sigma is known to about 4 % (one sigma), so the 95 % interval spans about +-8 %
    assert low == pytest.approx(1.1 * 0.923, rel=0.01)
    assert high == pytest.approx(1.1 * 1.087, rel=0.01)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_largest_bias_in_either_order(tmp_path, order):
    print(f"a bias of 1.2 at ss beside 0.95 at tt, listed {order}")
    table = {"tt": rows("tt", 0.0095, 0.0100), "ss": rows("ss", 0.0120, 0.0100)}
    text, worst = bias.table(bias.figures(values(tmp_path, table[order[0]] + table[order[1]])))
    assert worst == ("ss", pytest.approx(1.2))
    assert "largest bias: 1.200 at ss" in text


def test_a_low_bias_can_be_the_largest(tmp_path):
    print("0.8 lies farther from one than 1.2 does")
    text, worst = bias.table(bias.figures(values(tmp_path, rows("tt", 0.008, 0.010) + rows("ff", 0.012, 0.010))))
    assert worst[0] == "tt"


def test_missing_file_fails(tmp_path):
    print("no values file")
    with pytest.raises(bias.BiasError, match="can't read"):
        bias.figures(tmp_path / "none.csv")


@pytest.mark.parametrize("broken, words", [
    ([], "no fpn_4pa row"),
    (rows("tt", "0.0077x", 0.0070), "not a number"),
    (rows("tt", 0.0077, -0.0070), "is no sigma/mean"),
    (rows("tt", 0.0077, 0.0070)[:1], "only one of"),
    (['fpn_4pa,"tt iph=4p",0.0077,,layout\n', "fpn_predicted,tt iph=4p,0.007,,layout\n"], "no 'sigma/mean of N samples'"),
])
def test_garbled_values_fail(tmp_path, broken, words):
    print(f"a values file that fails on {words}")
    with pytest.raises(bias.BiasError, match=words):
        bias.figures(values(tmp_path, broken))


def test_too_few_samples_fail():
    print("two samples give no interval")
    with pytest.raises(bias.BiasError, match="no interval"):
        bias.bias(2, 0.01, 0.01)
