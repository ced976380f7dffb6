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


RESET = ["v(vdd)", "v(xdut.vap)", "v(vm)"]


def cycles_file(tmp_path, vsw=0.7, kick=0.45, delay=0.1, second_delay=None, stop=None, name="reset.txt"):
    """A reset from 0 V, then two events; VAP's edges take 100 ns and Cfb moves VM by kick during each.

    The reset after the first event overshoots Vsw by second_delay (default delay). A run cut at stop seconds ends there,
    as the bench's rail stop ends it.
    """
    second_delay = delay if second_delay is None else second_delay
    edge = 1e-7
    points = [(0.0, 0.0, 0.0), (10e-6, vsw + delay, 0.0), (10e-6 + edge, vsw + delay + kick, VDD)]
    for start, overshoot in ((0.04, second_delay), (0.08, delay)):
        points += [(start, vsw, VDD), (start + edge, vsw - kick, 0.0), (start + 20e-6, vsw + overshoot, 0.0),
                   (start + 20e-6 + edge, vsw + overshoot + kick, VDD)]
    points.append((0.1, vsw + delay + kick - 0.2, VDD))
    coarse = np.array(points)
    time = np.unique(np.concatenate([coarse[:, 0], np.linspace(0, 0.1, 1001),
                                     *[np.linspace(when, when + edge, 11) for when in coarse[:, 0]]]))
    vm = np.interp(time, coarse[:, 0], coarse[:, 1])
    vap = np.interp(time, coarse[:, 0], coarse[:, 2])
    if stop is not None:
        keep = time <= stop
        time, vm, vap = time[keep], vm[keep], vap[keep]
    return write(tmp_path / name, {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": vap, "v(vm)": vm})


def test_reset_figures_of_one_cycle(tmp_path):
    print("Vsw 0.7 V, Cfb step 0.45 V, overshoot 0.1 V")
    figures = waves.reset(waves.load(cycles_file(tmp_path), RESET))
    assert figures["vm_max_v"] == pytest.approx(1.25, abs=1e-3)
    assert figures["vm_min_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["vsw_v"] == pytest.approx(0.7, abs=0.01)
    assert figures["kick_v"] == pytest.approx(0.45, abs=0.01)
    assert figures["vdelay_v"] == pytest.approx(0.1, abs=0.01)
    assert figures["swing_v"] == pytest.approx(0.55, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_reset_takes_the_higher_peak_in_both_orders(tmp_path, first, second):
    print(f"overshoot {first} V after the first reset and {second} V after the next")
    figures = waves.reset(waves.load(cycles_file(tmp_path, delay=first, second_delay=second), RESET))
    assert figures["vm_max_v"] == pytest.approx(0.7 + 0.45 + max(first, second), abs=1e-3)


def test_reset_starts_at_the_first_reset(tmp_path):
    print("VM's 0 V start before the first reset is outside the window")
    figures = waves.reset(waves.load(cycles_file(tmp_path, vsw=0.9, kick=0.3), RESET))
    assert figures["vm_min_v"] == pytest.approx(0.6, abs=1e-3)


def test_reset_run_ended_at_the_low_stop(tmp_path):
    print("a step that drives VM under the rail, and a run that the bench's stop ended at -0.05 V")
    path = cycles_file(tmp_path, vsw=0.5, kick=1.1, stop=0.04 + 0.0501e-6)
    figures = waves.reset(waves.load(path, RESET))
    assert figures["vm_min_v"] == pytest.approx(-0.05, abs=0.01)
    assert figures["vm_max_v"] == pytest.approx(1.7, abs=1e-3)
    assert figures["vsw_v"] == pytest.approx(0.5, abs=0.02)
    assert "kick_v" not in figures and "vdelay_v" not in figures


def test_reset_run_ended_at_the_high_stop(tmp_path):
    print("a peak past VDD, where the bench's stop ended the run at VDD + 0.05 V")
    path = cycles_file(tmp_path, vsw=2.0, kick=1.0, delay=0.35, stop=10e-6 + 0.1001e-6)
    figures = waves.reset(waves.load(path, RESET))
    assert figures["vm_max_v"] == pytest.approx(VDD + 0.05, abs=0.01)
    assert "vsw_v" not in figures


def test_reset_without_any_reset_uses_the_whole_run(tmp_path):
    print("VAP that never rises")
    time = np.linspace(0, 0.1, 11)
    path = write(tmp_path / "reset.txt", {"time": time, "v(vdd)": np.full_like(time, VDD), "v(xdut.vap)": np.zeros_like(time),
                                          "v(vm)": np.linspace(0.0, -0.04, 11)})
    figures = waves.reset(waves.load(path, RESET))
    assert figures == {"vm_max_v": 0.0, "vm_min_v": pytest.approx(-0.04)}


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


def corner_table(folder):
    """A corner table like the locked one, tt at 27 C."""
    (folder / "signoff").mkdir()
    (folder / "signoff" / "pixel.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')


def rate_run_at(tmp_path, monkeypatch, temp):
    """A rate run's waveforms and sign-off's environment at tt and 4 pA, at temp (unset when None)."""
    path = rate_file(tmp_path, [0.04, 0.09, 0.14])
    corner_table(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_IPH", "4p")
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    return path


def test_command_with_a_cell_fails_without_its_prediction(tmp_path, capsys, monkeypatch):
    print("the rate post script, told its cell, fails when build/predict holds nothing for it")
    path = rate_file(tmp_path, [0.04, 0.09, 0.14])
    (tmp_path / "cells.spice").write_text(".subckt pixel VDD VSS\n.ends\n")
    corner_table(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_IPH", "4p")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert waves.main(["rate", str(path), "--cell", "pixel"]) == 1
    output = capsys.readouterr().out
    assert "Error: rate:" in output and "no prediction" in output
    assert "rate_hz" not in output


def test_command_refuses_a_cell_for_another_measure(tmp_path, capsys):
    print("--cell goes with the rate measure alone")
    path = rate_file(tmp_path, [0.04, 0.09, 0.14])
    assert waves.main(["reset", str(path), "--cell", "pixel"]) == 1
    assert "--cell goes with the rate measure alone" in capsys.readouterr().out


@pytest.mark.parametrize("temp", ["85", "26.9"])
def test_command_with_a_cell_leaves_out_another_temperature(tmp_path, capsys, monkeypatch, temp):
    print(f"a rate run at {temp} C is not compared with the 27 C prediction, which need not exist")
    path = rate_run_at(tmp_path, monkeypatch, temp)
    assert waves.main(["rate", str(path), "--cell", "pixel"]) == 0
    captured = capsys.readouterr()
    assert "rate_hz = 20" in captured.out and "rate_ratio" not in captured.out
    assert f"this run is at {temp} C, so it is not compared" in captured.err


@pytest.mark.parametrize("temp, message", [(None, "SIGNOFF_TEMP is not set"), ("hot", "not a temperature")])
def test_command_with_a_cell_fails_without_a_temperature(tmp_path, capsys, monkeypatch, temp, message):
    print(f"a rate run whose temperature is {temp!r} can't be matched to a prediction")
    path = rate_run_at(tmp_path, monkeypatch, temp)
    assert waves.main(["rate", str(path), "--cell", "pixel"]) == 1
    assert message in capsys.readouterr().out
