"""The committed bench decks, run on a stand-in pixel."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arkmatch import floor, kit, waves

ROOT = Path(__file__).parent.parent

# A pixel whose VM is 100 fF held at 1 V through a resistor and pulled by a current, with VAP as given
STAND_IN = """* stand-in pixel
.subckt pixel VDD VSS VM REQ_Y_N ACK_Y REQ_X_N ACK_X VB
Cvm VM VSS 100f
Rvm VM hold {hold}
Vhold hold VSS 1
Ivm VM VSS {drive}
Vap vap VSS {vap}
Rreq REQ_Y_N VDD 1meg
Rreqx REQ_X_N VDD 1meg
.ends
"""


ONCE = "pwl(0 0 1u 0 1.1u 3.3)"
PULSES = "pwl(0 0 1u 0 1.1u 3.3 10m 3.3 10.0001m 0 10.1m 0 10.1001m 3.3 20m 3.3 20.0001m 0 20.1m 0 20.1001m 3.3 30m 3.3 30.0001m 0)"


def simulate(tmp_path, bench, drive, hold="1e15", vap=ONCE, iph=None):
    """Run a committed bench on the stand-in pixel at tt, as sign-off would at iph; returns (its folder, the log)."""
    folder = kit.run_folder(tmp_path / bench)
    cell = folder / "cell.spice"
    cell.write_text(STAND_IN.format(drive=drive, hold=hold, vap=vap))
    text = floor.deck(ROOT / "benches" / f"{bench}.spice", cell, "tt")
    if iph is not None:
        text = text.replace("\n.end\n", f"\n.param iph={iph}\n.end\n")
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and kit.trouble(log) is None, log[-2000:]
    return folder, log


def run_bench(tmp_path, bench, drive, hold="1e15", vap=ONCE, iph=None):
    """Run a committed bench on the stand-in pixel at tt; returns (its waveforms, the run's log)."""
    folder, log = simulate(tmp_path, bench, drive, hold, vap, iph)
    return waves.load(folder / f"{bench}.txt", waves.MEASURES[bench][1]), log


@pytest.mark.parametrize("drive, edge", [("10p", -0.05), ("-10p", 3.35)])
def test_reset_bench_stops_past_a_rail(tmp_path, monkeypatch, drive, edge):
    print(f"VM driven by {drive}A until the reset bench's stop at {edge} V")
    monkeypatch.chdir(ROOT)
    found, log = run_bench(tmp_path, "reset", drive)
    assert "condition met" in log
    assert found["time"][-1] < 0.1
    assert found["v(vm)"][-1] == pytest.approx(edge, abs=0.015)
    figures = waves.reset(found)
    key = "vm_min_v" if edge < 0 else "vm_max_v"
    assert figures[key] == pytest.approx(edge, abs=0.015)


def test_reset_bench_runs_on_inside_the_rails(tmp_path, monkeypatch):
    print("VM held at 1 V runs the whole 150 ms")
    monkeypatch.chdir(ROOT)
    found, log = run_bench(tmp_path, "reset", "0", hold="10meg")
    assert "condition met" not in log
    assert found["time"][-1] == pytest.approx(0.15, rel=1e-6)
    assert found["v(vm)"].min() > -0.01 and found["v(vm)"].max() < 1.01


def test_rate_bench_ends_at_the_third_rise(tmp_path, monkeypatch):
    print("VAP rising at 1 us, 10.1 ms and 20.1 ms ends the rate run there, two 10 ms periods in")
    monkeypatch.chdir(ROOT)
    found, log = run_bench(tmp_path, "rate", "0", hold="10meg", vap=PULSES)
    assert log.count("condition met") == 5
    assert 20.1e-3 < found["time"][-1] < 20.2e-3
    assert waves.rate(found)["rate_hz"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("iph, window", [(None, 0.22), ("0", 0.22), ("10p", 0.22), ("3p", 0.22 * 4 / 3), ("1p", 0.88)])
def test_rate_bench_without_events_runs_its_window(tmp_path, monkeypatch, iph, window):
    print(f"VAP that rises once and never falls, at {iph or 'the default'} A, runs the whole {window * 1e3:g} ms and reads no rate")
    monkeypatch.chdir(ROOT)
    found, log = run_bench(tmp_path, "rate", "0", hold="10meg", iph=iph)
    assert found["time"][-1] == pytest.approx(window, rel=1e-5)
    assert waves.rate(found)["rate_hz"] == 0


def test_dark_bench_reads_what_the_cell_draws_from_vm(tmp_path, monkeypatch):
    print("10 pA drawn out of VM held at 1 V reads ivm_fa = -10000")
    monkeypatch.chdir(ROOT)
    folder = kit.run_folder(tmp_path / "dark")
    cell = folder / "cell.spice"
    cell.write_text(STAND_IN.format(drive="10p", hold="1e15", vap="3.3"))
    body = (ROOT / "benches" / "dark.spice").read_text().split("\n", 1)[1]
    body = floor.OWN_CELL.sub(f".include {cell}", body)
    (folder / "run.sp").write_text(f"* dark at tt\n{kit.header('tt')}{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and kit.trouble(log) is None, log[-2000:]
    found = re.findall(r"(?m)^ivm_fa = (\S+)$", log)
    assert len(found) == 1, log[-2000:]
    assert float(found[0]) == pytest.approx(-10000, rel=1e-6)


def test_linearity_bench_runs_two_periods_at_every_current(tmp_path, monkeypatch):
    print("VAP rising at 1 us, 10.1 ms and 20.1 ms ends each of the seven runs there, with a file each")
    monkeypatch.chdir(ROOT)
    folder, log = simulate(tmp_path, "linearity", "0", hold="10meg", vap=PULSES)
    assert log.count("condition met") == 5 * len(waves.CURRENTS)
    for name in waves.CURRENTS:
        found = waves.load(folder / f"linearity_{name}", waves.MEASURES["rate"][1])
        assert 20.1e-3 < found["time"][-1] < 20.2e-3
        assert waves.rate(found)["rate_hz"] == pytest.approx(100.0, rel=1e-3)


def test_linearity_bench_stretches_its_window_below_4pa(tmp_path, monkeypatch):
    print("VAP that rises once and never falls runs 880 ms at 1 pA, 440 ms at 2 pA and 220 ms from 4 pA up")
    monkeypatch.chdir(ROOT)
    folder, log = simulate(tmp_path, "linearity", "0", hold="10meg")
    for name, current in waves.CURRENTS.items():
        found = waves.load(folder / f"linearity_{name}", waves.MEASURES["rate"][1])
        assert found["time"][-1] == pytest.approx(0.22 * 4e-12 / min(current, 4e-12), rel=1e-5)
