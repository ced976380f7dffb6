"""Bench waveform measures."""

import numpy as np
import pytest

from arkmatch import waves

VDD = 3.3


def write(path, columns):
    """Write an ngspice wrdata file (one time column, names on the first line)."""
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))
    return path


def pulses(time, falls, rises):
    """A logic signal, high except between each fall and the rise after it; edges 1 ns long."""
    level = np.full_like(time, VDD)
    for fall, rise in zip(falls, rises):
        level = np.where((time >= fall) & (time < rise), 0.0, level)
    return level


def rate_file(tmp_path, falls, first_rise=1e-7, stop=0.25):
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001), [first_rise], falls, np.array(falls) + 2e-6]))
    rises = [first_rise] + [fall + 2e-6 for fall in falls]
    vap = pulses(time, [0.0] + list(falls), rises)
    current = np.full_like(time, -300e-9)
    return write(tmp_path / "rate.txt", {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": vap, "i(vdd)": current})


def test_rate_from_first_two_falls(tmp_path):
    print("rate of a 50 ms period")
    figures = waves.rate(waves.load(rate_file(tmp_path, [0.04, 0.09, 0.14]), ["v(vdd)", "v(xdut.vap)", "i(vdd)"]))
    assert figures["rate_hz"] == pytest.approx(20.0, rel=1e-3)
    assert figures["idd_na"] == pytest.approx(300.0, rel=1e-3)


def test_rate_zero_with_one_event(tmp_path):
    print("one event in the window gives no period")
    figures = waves.rate(waves.load(rate_file(tmp_path, [0.2]), ["v(vdd)", "v(xdut.vap)", "i(vdd)"]))
    assert figures["rate_hz"] == 0


def test_rate_zero_without_reset(tmp_path):
    print("VAP that never rises gives no reset and no rate")
    time = np.linspace(0, 0.25, 101)
    path = write(tmp_path / "rate.txt", {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": np.zeros_like(time),
                                         "i(vdd)": np.zeros_like(time)})
    figures = waves.rate(waves.load(path, ["v(vdd)", "v(xdut.vap)", "i(vdd)"]))
    assert figures["rate_hz"] == 0
    assert "first_reset_us" not in figures


def test_edges_ignore_noise_inside_band():
    print("a wiggle that stays inside the hysteresis band is no edge")
    time = np.linspace(0, 1, 11)
    signal = np.array([0, 0, 1.2, 1.9, 1.2, 1.9, 3.3, 3.3, 2.0, 0, 0])
    found = waves.edges(time, signal, 0.3 * VDD, 0.7 * VDD)
    assert [sense for _, sense in found] == [+1, -1]


def reset_file(tmp_path, low, high):
    """One cycle: VM kicked down to low at the first fall, reset up to high, then the next fall."""
    time = np.array([0, 1e-7, 0.01, 0.04, 0.04 + 1e-9, 0.04 + 2e-6, 0.04 + 3e-6, 0.09, 0.09 + 1e-9, 0.1])
    vm = np.array([0, 3.0, 2.5, 1.4, low, 1.4, high, 1.4, low, 1.0])
    vap = np.array([0, VDD, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    return write(tmp_path / "reset.txt", {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": vap, "v(vm)": vm})


@pytest.mark.parametrize("low, high", [(0.3, 2.7), (0.2, 2.9)])
def test_reset_range_picks_extremes(tmp_path, low, high):
    print(f"VM range with low {low} V and high {high} V")
    figures = waves.reset(waves.load(reset_file(tmp_path, low, high), ["v(vdd)", "v(xdut.vap)", "v(vm)"]))
    assert figures["vm_max_v"] == pytest.approx(high)
    assert figures["vm_min_v"] == pytest.approx(low)
    assert figures["vsw_v"] == pytest.approx(1.4, abs=0.02)


def test_reset_range_in_both_orders(tmp_path):
    print("a peak before the trough and after it give the same range")
    time = np.array([0, 1e-7, 0.04, 0.04 + 1e-9, 0.05, 0.06, 0.07, 0.08])
    vap = np.array([0, VDD, VDD, 0, 0, 0, 0, 0])
    first = waves.reset(waves.load(write(tmp_path / "a.txt", {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": vap,
                                                             "v(vm)": np.array([0, 3, 1.4, 0.3, 2.8, 1.0, 0.5, 1.0])}), ["v(vdd)", "v(xdut.vap)", "v(vm)"]))
    second = waves.reset(waves.load(write(tmp_path / "b.txt", {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": vap,
                                                              "v(vm)": np.array([0, 3, 1.4, 0.3, 1.0, 0.5, 2.8, 1.0])}), ["v(vdd)", "v(xdut.vap)", "v(vm)"]))
    assert first["vm_max_v"] == second["vm_max_v"] == pytest.approx(2.8)
    assert first["vm_min_v"] == second["vm_min_v"] == pytest.approx(0.3)


def handshake_file(tmp_path, cycles, delay_x=0.0):
    """Cycles of the four-phase handshake. delay_x moves REQ_X_N's fall by that many seconds."""
    step = 1e-6
    edges = {name: [] for name in waves.HANDSHAKE}
    for start in cycles:
        plan = [("v(xdut.vap)", -1, 0), ("v(req_y_n)", -1, 0), ("v(ack_y)", 1, 1), ("v(req_x_n)", -1, 2 + delay_x / step),
                ("v(ack_x)", 1, 3), ("v(xdut.rst_n)", -1, 4), ("v(xdut.vap)", 1, 5), ("v(req_y_n)", 1, 5),
                ("v(req_x_n)", 1, 5), ("v(ack_x)", -1, 6), ("v(xdut.rst_n)", 1, 7), ("v(ack_y)", -1, 7)]
        for name, sense, slot in plan:
            edges[name].append((start + slot * step, sense))
    time = np.unique(np.concatenate([np.linspace(0, 1e-3, 201)] + [[when, when + 1e-9] for found in edges.values() for when, _ in found]))
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    for name, found in edges.items():
        high = name in ("v(xdut.vap)", "v(req_y_n)", "v(req_x_n)", "v(xdut.rst_n)")
        level = np.full_like(time, VDD if high else 0.0)
        for when, sense in found:
            level = np.where(time > when, VDD if sense > 0 else 0.0, level)
        columns[name] = level
    return write(tmp_path / "handshake.txt", columns)


def test_handshake_counts_good_cycles(tmp_path):
    print("three ordered cycles")
    figures = waves.handshake(waves.load(handshake_file(tmp_path, [1e-4, 3e-4, 5e-4]), ["v(vdd)", *waves.HANDSHAKE]))
    assert figures == {"cycles_ok": 3, "cycles": 3}


def test_handshake_refuses_column_request_before_row_acknowledge(tmp_path):
    print("REQ_X_N falling 1.5 us early, ahead of ACK_Y")
    figures = waves.handshake(waves.load(handshake_file(tmp_path, [1e-4, 3e-4], delay_x=-1.5e-6), ["v(vdd)", *waves.HANDSHAKE]))
    assert figures["cycles_ok"] == 0


def test_handshake_allows_edges_within_tolerance(tmp_path):
    print("REQ_X_N falling 10 ns ahead of ACK_Y counts as together")
    figures = waves.handshake(waves.load(handshake_file(tmp_path, [1e-4], delay_x=-1.01e-6), ["v(vdd)", *waves.HANDSHAKE]))
    assert figures["cycles_ok"] == 1


def test_handshake_refuses_duplicate_and_missing_edges():
    print("a cycle with an edge twice, and one lacking an edge")
    good = [(index * 1e-6, edge) for index, edge in enumerate(waves.ORDER)]
    assert waves.cycle_ok(good)
    assert not waves.cycle_ok(good + [(20e-6, ("v(ack_y)", -1))])
    assert not waves.cycle_ok(good[:-1])


def test_missing_file_fails(tmp_path):
    print("a missing waveform file")
    with pytest.raises(waves.WaveError, match="can't read"):
        waves.load(tmp_path / "none.txt", ["v(vdd)"])


def test_garbled_line_fails(tmp_path):
    print("a garbled row")
    path = tmp_path / "rate.txt"
    path.write_text("time v(vdd)\n0 3.3\n1e-3 abc\n")
    with pytest.raises(waves.WaveError, match="not a row of numbers"):
        waves.load(path, ["v(vdd)"])


def test_missing_column_fails(tmp_path):
    print("a file without VAP")
    path = tmp_path / "rate.txt"
    path.write_text("time v(vdd)\n0 3.3\n1e-3 3.3\n")
    with pytest.raises(waves.WaveError, match="no column v\\(xdut.vap\\)"):
        waves.load(path, ["v(vdd)", "v(xdut.vap)"])


def test_command_fails_on_bad_input(tmp_path, capsys):
    print("the command line exits non-zero and prints an error line")
    path = tmp_path / "rate.txt"
    path.write_text("garbage\n")
    assert waves.main(["rate", str(path)]) == 1
    assert "\nError: rate:" in capsys.readouterr().out
