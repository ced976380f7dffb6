"""Readout bench measures."""

import math

import numpy as np
import pytest

from arkmatch import readout, waves
from arkmatch.waves import WaveError
from test_waves import write

VDD = 3.3



def printed(output):
    """{name: number} of the 'name = number' lines that main() printed."""
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


# Follow

WINDOW = 550


def follow_columns(errors, points=4 * WINDOW + 1, top=1.6):
    """Codes 0 to 3 for 1.1 ms each on a 2 us grid, with PAD off the selected VM by errors[code] volts.

    Each VM sits at 0 V for 0.1 ms of its own window and then ramps to 1.6 V, and the other inputs sit at VDD
    under codes 0 and 2 and at 0 V under codes 1 and 3, as in the follow bench. PAD lags by 0.3 V for the first
    98 us after each change of code.
    """
    index = np.arange(points)
    time = index * 2e-6
    code = np.minimum(index // WINDOW, 3)
    into = (index - code * WINDOW) * 2e-6
    ramp = np.clip((into - 100e-6) / 1e-3, 0, 1) * top
    rest = np.where(code % 2 == 0, VDD, 0.0)
    inputs = [np.where(code == channel, ramp, rest) for channel in range(4)]
    pad = np.choose(code, inputs) + np.choose(code, errors)

    # Leave code 0 without lag because the run starts at its operating point
    pad = pad + np.where((code > 0) & (into < 98e-6), 0.3, 0.0)
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(sel0)": np.where(code % 2 == 1, VDD, 0.0),
               "v(sel1)": np.where(code >= 2, VDD, 0.0)}
    columns |= {f"v(vm{channel})": inputs[channel] for channel in range(4)}
    columns["v(pad)"] = pad
    return columns


def load_follow(path):
    return waves.load(path, readout.COLUMNS["follow"])


@pytest.mark.parametrize("errors, worst", [
    ((0.0201, 0.005, -0.004, 0.003), 20.1),
    ((0.003, 0.005, 0.004, -0.0201), 20.1),
    ((-0.0199, 0.005, 0.004, 0.003), 19.9),
    ((0.003, -0.005, 0.004, 0.0199), 19.9),
])
def test_follow_takes_the_worst_code(tmp_path, errors, worst):
    print(f"PAD off VM by {', '.join(f'{error * 1e3:g}' for error in errors)} mV under codes 0 to 3")
    figures = readout.follow(load_follow(write(tmp_path / "follow.txt", follow_columns(errors))))
    for code, error in enumerate(errors):
        assert figures[f"error{code}_mv"] == pytest.approx(abs(error) * 1e3, abs=1e-6)
    assert figures["pad_error_mv"] == pytest.approx(worst, abs=1e-6)


def test_follow_waits_after_another_input_moves(tmp_path):
    print("VM3 moves by 5 mV under code 1, and PAD lags for 98 us after it")
    columns = follow_columns((0.001, 0.002, 0.003, 0.004))
    moved = (columns["time"] >= 1.6e-3) & (columns["time"] < 2.2e-3)
    columns["v(vm3)"] = columns["v(vm3)"] + np.where(moved, 0.005, 0.0)
    columns["v(pad)"] = columns["v(pad)"] + np.where((columns["time"] >= 1.6e-3) & (columns["time"] < 1.698e-3), 0.3, 0.0)
    figures = readout.follow(load_follow(write(tmp_path / "follow.txt", columns)))
    assert figures["error1_mv"] == pytest.approx(2.0, abs=1e-6)


def test_follow_counts_the_operating_point(tmp_path):
    print("PAD is 16 mV off at the operating point, which the run starts from, and 15 mV off later under code 0")
    columns = follow_columns((0.015, 0.002, 0.003, 0.004))
    columns["v(pad)"] = columns["v(pad)"] + np.where(columns["time"] < 98e-6, 0.001, 0.0)
    figures = readout.follow(load_follow(write(tmp_path / "follow.txt", columns)))
    assert figures["error0_mv"] == pytest.approx(16.0, abs=1e-6)


def test_follow_fails_when_a_code_is_never_held(tmp_path):
    print("the run ends 50 us after code 3 is selected")
    path = write(tmp_path / "follow.txt", follow_columns((0.001, 0.002, 0.003, 0.004), points=3 * WINDOW + 26))
    with pytest.raises(WaveError, match="code 3 is never held"):
        readout.follow(load_follow(path))


@pytest.mark.parametrize("top", [1.58, 1.5])
def test_follow_fails_short_of_the_range(tmp_path, top):
    print(f"each code's input ramps to {top} V only")
    path = write(tmp_path / "follow.txt", follow_columns((0.001, 0.001, 0.001, 0.001), top=top))
    with pytest.raises(WaveError, match="short of 0 to 1.6 V"):
        readout.follow(load_follow(path))


def test_follow_command_prints_figures(tmp_path, capsys):
    print("python3 -m arkmatch.readout follow")
    path = write(tmp_path / "follow.txt", follow_columns((0.001, 0.0201, 0.003, 0.004)))
    assert readout.main(["follow", str(path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pad_error_mv"] == pytest.approx(20.1, abs=1e-6)
    assert figures["error0_mv"] == pytest.approx(1.0, abs=1e-6)


# Settle

STEP = 1000
GAP = 6000


def settle_columns(rise_us, fall_us, falls=True):
    """VM0 steps from 0.3 to 1.3 V at 10 us and back 60 us later, on a 10 ns grid, and PAD follows each step
    exponentially with the time constant that puts it in the 10 mV band after rise_us and fall_us.

    Each step of VM0 falls between two points, so it crosses its middle 5 ns after the point before.
    """
    index = np.arange(STEP + 2 * GAP + 1)
    time = index * 1e-8
    rise, fall = (STEP + 0.5) * 1e-8, (STEP + GAP + 0.5) * 1e-8
    high = (index > STEP) & ((index <= STEP + GAP) | (not falls))
    vm = np.where(high, 1.3, 0.3)
    pad = np.full_like(time, 0.3)
    after = time > rise
    pad[after] = 1.3 - np.exp(-(time[after] - rise) * math.log(100) / (rise_us * 1e-6))
    if falls:
        after = time > fall
        pad[after] = 0.3 + np.exp(-(time[after] - fall) * math.log(100) / (fall_us * 1e-6))
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vm0)": vm, "v(pad)": pad}


def load_settle(path):
    return waves.load(path, readout.COLUMNS["settle"])


@pytest.mark.parametrize("rise_us, fall_us", [(20.1, 12.0), (12.0, 20.1), (19.9, 12.0), (12.0, 19.9)])
def test_settle_takes_the_slower_step(tmp_path, rise_us, fall_us):
    print(f"PAD settles {rise_us} us after the rise and {fall_us} us after the fall")
    figures = readout.settle(load_settle(write(tmp_path / "settle.txt", settle_columns(rise_us, fall_us))))

    # Allow one 10 ns point, as the measure times the last point outside the band
    assert figures["rise_us"] == pytest.approx(rise_us, abs=0.011)
    assert figures["fall_us"] == pytest.approx(fall_us, abs=0.011)
    assert figures["settle_us"] == pytest.approx(max(rise_us, fall_us), abs=0.011)


def test_settle_fails_when_pad_is_still_moving(tmp_path):
    print("PAD takes 460 us to settle after the rise, and VM0 falls 60 us after it")
    path = write(tmp_path / "settle.txt", settle_columns(460.0, 12.0))
    with pytest.raises(WaveError, match="has not settled"):
        readout.settle(load_settle(path))


def test_settle_fails_when_pad_rings_at_the_end(tmp_path):
    print("PAD rings by 15 mV through the last tenth before the fall, back on its final value at the last point")
    columns = settle_columns(12.0, 12.0)
    time = columns["time"]
    rise, fall = (STEP + 0.5) * 1e-8, (STEP + GAP + 0.5) * 1e-8
    ringing = (time > fall - (fall - rise) / 10) & (time < fall)
    columns["v(pad)"] = columns["v(pad)"] + np.where(ringing, 0.015 * np.sin(2 * math.pi * (time - fall) / 2e-6), 0.0)
    with pytest.raises(WaveError, match="has not settled"):
        readout.settle(load_settle(write(tmp_path / "settle.txt", columns)))


def test_settle_fails_without_a_falling_step(tmp_path):
    print("VM0 rises and stays high")
    path = write(tmp_path / "settle.txt", settle_columns(12.0, 12.0, falls=False))
    with pytest.raises(WaveError, match="no falling step"):
        readout.settle(load_settle(path))


def test_settle_fails_without_a_step(tmp_path):
    print("VM0 stays at 0.8 V")
    columns = settle_columns(12.0, 12.0)
    columns["v(vm0)"] = np.full_like(columns["time"], 0.8)
    with pytest.raises(WaveError, match="no step"):
        readout.settle(load_settle(write(tmp_path / "settle.txt", columns)))


@pytest.mark.parametrize("share", [0.0, 0.49])
def test_settle_fails_when_pad_does_not_follow(tmp_path, share):
    print(f"PAD moves by {share:g} of each step of VM0")
    columns = settle_columns(12.0, 12.0)
    start = columns["v(pad)"][0]
    columns["v(pad)"] = start + share * (columns["v(pad)"] - start)
    with pytest.raises(WaveError, match="PAD moved"):
        readout.settle(load_settle(write(tmp_path / "settle.txt", columns)))


def test_settle_command_prints_figures(tmp_path, capsys):
    print("python3 -m arkmatch.readout settle")
    path = write(tmp_path / "settle.txt", settle_columns(12.0, 20.1))
    assert readout.main(["settle", str(path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["settle_us"] == pytest.approx(20.1, abs=0.011)
    assert figures["rise_us"] == pytest.approx(12.0, abs=0.011)


# Injection

# Codes 1 0 1 2 1 3 1 with EN high, the 1 to 2 select passing through code 0 for 0.3 us
SELECTS = [100e-6, 150e-6, 200e-6, 250e-6, 300e-6, 350e-6]


def injection_columns(first_mv, last_mv, powerup_mv=30.0, enable=10e-6):
    """Floating VM0, VM2 and VM3 on a 0.1 us grid, stepped 0.5 us after EN rises and after each select.

    The power-up step is on VM0, the first select's on VM0, the last one's on VM3 and those between are 1 mV on VM2.
    enable None holds EN high from the start.
    """
    time = np.arange(4001) * 1e-7
    en = np.full_like(time, VDD) if enable is None else np.where(time >= enable, VDD, 0.0)
    sel0 = np.where(((time >= 100e-6) & (time < 150e-6)) | ((time >= 200e-6) & (time < 250e-6)), 0.0, VDD)
    sel1 = np.where(((time >= 200.3e-6) & (time < 250e-6)) | ((time >= 300e-6) & (time < 350e-6)), VDD, 0.0)

    # Step each floating node after its events
    def stepped(base, steps):
        return base + sum(np.where(time >= when + 0.5e-6, size * 1e-3, 0.0) for when, size in steps)

    vm0 = stepped(0.5, [(enable or 0.0, powerup_mv), (SELECTS[0], -first_mv)])
    vm2 = stepped(1.4, [(when, (-1) ** number) for number, when in enumerate(SELECTS[1:-1])])
    vm3 = stepped(3.0, [(SELECTS[-1], last_mv)])
    return {"time": time, "v(vdd)": np.full_like(time, VDD), "v(en)": en, "v(sel0)": sel0, "v(sel1)": sel1,
            "v(vm0)": vm0, "v(vm2)": vm2, "v(vm3)": vm3}


def load_injection(path):
    return waves.load(path, readout.COLUMNS["injection"])


@pytest.mark.parametrize("first_mv, last_mv", [(5.1, 2.0), (2.0, 5.1), (4.9, 2.0), (2.0, 4.9)])
def test_injection_takes_the_largest_step(tmp_path, first_mv, last_mv):
    print(f"a {first_mv} mV step at the first select and {last_mv} mV at the last, 30 mV at power-up")
    figures = readout.injection(load_injection(write(tmp_path / "injection.txt", injection_columns(first_mv, last_mv))))
    assert figures["inj_mv"] == pytest.approx(max(first_mv, last_mv), abs=1e-6)
    assert figures["powerup_mv"] == pytest.approx(30.0, abs=1e-6)


def test_injection_fails_when_en_never_rises(tmp_path):
    print("EN high from the start")
    path = write(tmp_path / "injection.txt", injection_columns(2.0, 2.0, enable=None))
    with pytest.raises(WaveError, match="EN never rises"):
        readout.injection(load_injection(path))


def test_injection_fails_without_a_select_while_enabled(tmp_path):
    print("EN rises at 380 us, after the last select")
    path = write(tmp_path / "injection.txt", injection_columns(2.0, 2.0, enable=380e-6))
    with pytest.raises(WaveError, match="no select or release while EN is high"):
        readout.injection(load_injection(path))


def test_injection_command_prints_figures(tmp_path, capsys):
    print("python3 -m arkmatch.readout injection")
    path = write(tmp_path / "injection.txt", injection_columns(5.1, 2.0))
    assert readout.main(["injection", str(path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures == {"inj_mv": pytest.approx(5.1, abs=1e-6), "powerup_mv": pytest.approx(30.0, abs=1e-6)}


# Leakage

def leak_file(folder, name, currents):
    """Write an operating point as the leakage bench's wrdata does, a scale column before each current."""
    names = "".join(f" {'vdd':<15} {f'i(vvm{channel})':<15}" for channel in range(len(currents)))
    values = "".join(f" {VDD:.8e} {current:.8e}" for current in currents)
    path = folder / name
    path.write_text(names + "\n" + values + "\n")
    return path


def leak_folder(folder, first, last):
    """Eight operating points, leak_000 to leak_111, with first and last amperes on VM1 of the first and last."""
    names = [f"leak_{en}{other}{level}" for en in (0, 1) for other in (0, 1) for level in (0, 1)]
    for name in names:
        leak_file(folder, name, [0.1e-12, -0.2e-12, 0.0, 0.05e-12])
    leak_file(folder, names[0], [0.1e-12, first, 0.0, 0.05e-12])
    leak_file(folder, names[-1], [0.1e-12, last, 0.0, 0.05e-12])
    return folder


@pytest.mark.parametrize("first, last, worst", [
    (0.51e-12, 0.3e-12, 0.51),
    (0.3e-12, -0.51e-12, 0.51),
    (-0.49e-12, 0.3e-12, 0.49),
    (0.3e-12, 0.49e-12, 0.49),
])
def test_leakage_takes_the_largest_current(tmp_path, first, last, worst):
    print(f"{first * 1e12:g} pA in leak_000 and {last * 1e12:g} pA in leak_111")
    figures = readout.measure("leakage", leak_folder(tmp_path, first, last))
    assert figures["leak_pa"] == pytest.approx(worst, abs=1e-9)


def test_leakage_fails_without_files(tmp_path):
    print("a run folder with no leak_ file")
    with pytest.raises(WaveError, match="no operating point files"):
        readout.measure("leakage", tmp_path)


def test_leakage_fails_without_a_current_column(tmp_path):
    print("an operating point of voltages alone")
    path = tmp_path / "leak_000"
    path.write_text(" vdd v(vm0)\n 3.3 0.8\n")
    with pytest.raises(WaveError, match=r"no i\(vvmN\) column"):
        readout.leakage([path])


@pytest.mark.parametrize("text, message", [
    (" vdd i(vvm0) vdd i(vvm1)\n 3.3 1e-13 3.3 abc\n", "not a line of numbers"),
    (" vdd i(vvm0) vdd i(vvm1)\n 3.3 1e-13 3.3 nan\n", "not finite"),
    (" vdd i(vvm0) vdd i(vvm1)\n 3.3 1e-13 3.3\n", "a line of names and a line of values"),
    (" vdd i(vvm0) vdd i(vvm1)\n", "a line of names and a line of values"),
])
def test_leakage_fails_on_a_garbled_file(tmp_path, text, message):
    print(f"a garbled operating point: {text.strip()!r}")
    path = tmp_path / "leak_000"
    path.write_text(text)
    with pytest.raises(WaveError, match=message):
        readout.leakage([path])


def test_leakage_fails_on_a_missing_file(tmp_path):
    print("an operating point file that is gone")
    with pytest.raises(WaveError, match="can't read"):
        readout.leakage([tmp_path / "leak_000"])


def test_leakage_command_fails_on_a_binary_file(tmp_path, capsys):
    print("a leak_ file of binary bytes")
    (tmp_path / "leak_000").write_bytes(b"\x89\xff\xfe\x00binary")
    assert readout.main(["leakage", str(tmp_path)]) == 1
    assert "Error: leakage:" in capsys.readouterr().out


def test_leakage_command_prints_figures(tmp_path, capsys):
    print("python3 -m arkmatch.readout leakage")
    assert readout.main(["leakage", str(leak_folder(tmp_path, 0.51e-12, 0.3e-12))]) == 0
    assert printed(capsys.readouterr().out) == {"leak_pa": pytest.approx(0.51, abs=1e-9)}


# Rate shift

def rate_file(path, falls, stop=0.22):
    """VAP low until 1 us, then high but for 2 us after each of falls; every edge takes 1 ns."""
    corners = [(0.0, 0.0), (1e-6, 0.0), (1e-6 + 1e-9, VDD)]
    for fall in falls:
        corners += [(fall, VDD), (fall + 1e-9, 0.0), (fall + 2e-6, 0.0), (fall + 2e-6 + 1e-9, VDD)]
    corners.append((stop, VDD))
    time, vap = (np.array(values) for values in zip(*corners))
    return write(path, {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": vap,
                        "i(vdd)": np.full_like(time, -1.5e-9)})


def rate_folder(folder, shifts):
    """rate_0 to rate_7, state 0 at 20 Hz and each other state's rate shifted by shifts[state - 1] percent."""
    for state, shift in enumerate([0.0, *shifts]):
        rate_file(folder / f"rate_{state}", [10e-3, 10e-3 + 1 / (20 * (1 + shift / 100))])
    return folder


@pytest.mark.parametrize("shifts, worst", [
    ((3.1, 0.5, 0.5, 0.5, 0.5, 0.5, 1.0), 3.1),
    ((1.0, 0.5, 0.5, 0.5, 0.5, 0.5, -3.1), 3.1),
    ((-2.9, 0.5, 0.5, 0.5, 0.5, 0.5, 1.0), 2.9),
    ((1.0, 0.5, 0.5, 0.5, 0.5, 0.5, 2.9), 2.9),
])
def test_rate_shift_takes_the_largest_change(tmp_path, shifts, worst):
    print(f"rate shifted by {shifts[0]} % in state 1 and {shifts[-1]} % in state 7")
    figures = readout.rate_shift(rate_folder(tmp_path, shifts))
    assert figures["rate_0_hz"] == pytest.approx(20.0, rel=1e-9)
    assert figures["rate_7_hz"] == pytest.approx(20 * (1 + shifts[-1] / 100), rel=1e-9)
    assert figures["shift_pct"] == pytest.approx(worst, abs=1e-6)


def test_rate_shift_fails_without_a_state(tmp_path):
    print("rate_4 is missing")
    rate_folder(tmp_path, (1.0,) * 7)
    (tmp_path / "rate_4").unlink()
    with pytest.raises(WaveError, match="rate_4: can't read"):
        readout.rate_shift(tmp_path)


def test_rate_shift_fails_when_a_state_gives_no_period(tmp_path):
    print("the pixel of state 3 fires once")
    rate_folder(tmp_path, (1.0,) * 7)
    rate_file(tmp_path / "rate_3", [10e-3])
    with pytest.raises(WaveError, match="state 3: the pixel gave no period"):
        readout.rate_shift(tmp_path)


def test_rate_shift_command_prints_figures(tmp_path, capsys):
    print("python3 -m arkmatch.readout rate_shift")
    assert readout.main(["rate_shift", str(rate_folder(tmp_path, (1.0, 0.5, 0.5, 0.5, 0.5, 0.5, 3.1)))]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["shift_pct"] == pytest.approx(3.1, abs=1e-6)
    assert figures["rate_1_hz"] == pytest.approx(20.2, rel=1e-9)


# Bad input on the command line

@pytest.mark.parametrize("measure", ["follow", "settle", "injection", "leakage", "rate_shift"])
def test_command_fails_on_missing_input(tmp_path, capsys, measure):
    print(f"{measure} given a path that does not exist")
    assert readout.main([measure, str(tmp_path / "none" / f"{measure}.txt")]) == 1
    assert f"Error: {measure}:" in capsys.readouterr().out


@pytest.mark.parametrize("measure", ["follow", "settle", "injection"])
def test_command_fails_on_a_garbled_file(tmp_path, capsys, measure):
    print(f"a {measure} file cut off in a row")
    path = tmp_path / f"{measure}.txt"
    names = ["time", *readout.COLUMNS[measure]]
    path.write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n1e-6 3.3 0.0 1.2e\n")
    assert readout.main([measure, str(path)]) == 1
    assert f"Error: {measure}:" in capsys.readouterr().out


def test_command_fails_on_a_garbled_rate_file(tmp_path, capsys):
    print("rate_2 is not a wrdata file")
    rate_folder(tmp_path, (1.0,) * 7)
    (tmp_path / "rate_2").write_text("garbage\n")
    assert readout.main(["rate_shift", str(tmp_path)]) == 1
    assert "Error: rate_shift: " in capsys.readouterr().out
