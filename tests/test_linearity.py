"""Proportionality of the rate to the photocurrent."""

import pytest

from arkmatch import waves

VDD = 3.3

# Hz per pA, near the pixel's
SLOPE = 5.6

PICO = {name: current * 1e12 for name, current in waves.CURRENTS.items()}
SQUARES = sum(current ** 2 for current in PICO.values())


def run_file(path, rate, falls=2):
    """A linearity file: the first reset ends at 100 us, then VAP falls once a period and rises 2 us later."""
    rows = [(0.0, 0.0), (100e-6, 0.0), (100e-6 + 1e-9, VDD)]
    for number in range(1, falls + 1):
        fall = 100e-6 + number / rate
        rows += [(fall, VDD), (fall + 1e-9, 0.0), (fall + 2e-6, 0.0), (fall + 2e-6 + 1e-9, VDD)]
    rows.append((rows[-1][0] + 1e-3, VDD))
    path.write_text("time v(vdd) v(xdut.vap) i(vdd)\n" + "".join(f"{time:.12e} {VDD} {vap} -1.5e-9\n" for time, vap in rows))


def run_folder(tmp_path, deviations=None, skip=(), falls=None):
    """A run folder with one file for each current, its rate off the slope by the given fraction."""
    deviations, falls = deviations or {}, falls or {}
    for name, current in PICO.items():
        if name not in skip:
            run_file(tmp_path / f"linearity_{name}", SLOPE * current * (1 + deviations.get(name, 0.0)), falls.get(name, 2))
    return tmp_path


def lone_deviation(error, name):
    """The deviation at one current that leaves a largest deviation of error from the least-squares line.

    With r = c I (1 + d) at that current alone, k = c (1 + d a) where a = I^2 / sum(I^2), and that current's
    deviation is d (1 - a) / (1 + d a).
    """
    share = PICO[name] ** 2 / SQUARES
    return error / (1 - share - error * share)


def test_proportional_rates_have_no_error(tmp_path):
    print("seven rates exactly proportional to the current")
    figures = waves.linearity(run_folder(tmp_path))
    assert figures["prop_err_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["rate_100p_hz"] == pytest.approx(560.0, rel=1e-9)


@pytest.mark.parametrize("error", [0.0501, 0.0499])
def test_either_side_of_five_percent_at_the_first_current(tmp_path, error):
    print(f"the rate at 1 pA off the line by {error * 100:g} %, every other rate on the slope")
    figures = waves.linearity(run_folder(tmp_path, {"1p": lone_deviation(error, "1p")}))
    assert figures["prop_err_pct"] == pytest.approx(error * 100, rel=1e-6)
    assert (figures["prop_err_pct"] > 5) == (error > 0.05)


def test_worst_at_the_highest_current_that_can_hold_it(tmp_path):
    print("40 pA 3 % fast and 100 pA 0.48 % slow, so the line keeps the slope and 40 pA is the worst")
    figures = waves.linearity(run_folder(tmp_path, {"40p": 0.03, "100p": -0.03 * 1600 / 10000}))
    assert figures["prop_err_pct"] == pytest.approx(3.0, rel=1e-6)


def test_a_slow_current_counts_as_much_as_a_fast_one(tmp_path):
    print("2 pA 4 % slow, balanced by 100 pA, reads 4 %")
    figures = waves.linearity(run_folder(tmp_path, {"2p": -0.04, "100p": 0.04 * 4 / 10000}))
    assert figures["prop_err_pct"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_first_or_last_in_either_order(order):
    print(f"1 pA 6 % fast, given with the currents {'rising' if order > 0 else 'falling'}")
    deviations = {name: 0.0 for name in PICO} | {"1p": lone_deviation(0.06, "1p")}
    points = [(current * 1e-12, SLOPE * current * (1 + deviations[name])) for name, current in PICO.items()][::order]
    assert waves.proportional_error(points) == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_worst_at_the_highest_of_close_currents(order):
    print("10 and 11 pA 1 % slow and 12 pA 1.535 % fast, which keeps the slope")
    deviations = {10: -0.01, 11: -0.01, 12: 0.01 * 221 / 144}
    points = [(current * 1e-12, SLOPE * current * (1 + deviation)) for current, deviation in deviations.items()][::order]
    assert waves.proportional_error(points) == pytest.approx(100 * 0.01 * 221 / 144, rel=1e-9)


def test_command_prints_every_rate_and_the_error(tmp_path, capsys):
    print("the post script on a complete folder")
    assert waves.main(["linearity", str(run_folder(tmp_path, {"1p": lone_deviation(0.02, "1p")}))]) == 0
    output = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in output.strip().split("\n") if " = " in line] == [
        "rate_1p_hz", "rate_2p_hz", "rate_4p_hz", "rate_10p_hz", "rate_20p_hz", "rate_40p_hz", "rate_100p_hz", "prop_err_pct"]
    assert "prop_err_pct = 2" in output


def test_command_fails_on_a_missing_current(tmp_path, capsys):
    print("no file for 40 pA")
    assert waves.main(["linearity", str(run_folder(tmp_path, skip=["40p"]))]) == 1
    output = capsys.readouterr().out
    assert "Error: linearity:" in output and "linearity_40p: can't read" in output
    assert "prop_err_pct" not in output


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    print("the 4 pA file cut off in the middle of a row")
    folder = run_folder(tmp_path)
    path = folder / "linearity_4p"
    path.write_text(path.read_text()[:200] + "\n3.3e-1 3.3 garbage\n")
    assert waves.main(["linearity", str(folder)]) == 1
    output = capsys.readouterr().out
    assert "Error: linearity:" in output and "linearity_4p" in output
    assert "prop_err_pct" not in output


def test_command_fails_on_a_current_with_one_event(tmp_path, capsys):
    print("one fall of VAP at 1 pA, as in a window too short for two periods")
    assert waves.main(["linearity", str(run_folder(tmp_path, falls={"1p": 1}))]) == 1
    output = capsys.readouterr().out
    assert "fewer than two events" in output and "1pA" in output
    assert "prop_err_pct" not in output


def test_one_current_fails():
    print("a single point has no line to be judged against")
    with pytest.raises(waves.WaveError, match="two currents"):
        waves.proportional_error([(1e-12, 5.6)])
