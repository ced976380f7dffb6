"""Antenna check."""

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import antenna  # noqa: E402
from antenna import AntennaError  # noqa: E402

RUNS = Path(__file__).parent / "cases" / "antenna_runs.tcl"

# Magic flags a gate once 0.36 um (the metal1 thickness) times the metal1 perimeter on its net passes 400 times the
# gate area (antenna m1,m2,m3 sidewall 400 in sky130A.tech). The 0.5 by 0.42 um gate allows 233.3 um of perimeter,
# which its two 0.46 by 0.23 um gate pads and a 0.14 um run reach when the run goes 115.3 um past the top pad.
PAST = 116.0
UNDER = 114.5

# Far past the limit without a diode (ratio 1376), and far under the diode's limit with one
LONG = 400.0


def draw(folder, runs, diode=False):
    """The GDS of cell runs from tests/cases/antenna_runs.tcl, with one gate per metal1 run length."""
    gds = folder / "runs.gds"
    environment = os.environ | {"ANTENNA_GDS": str(gds), "ANTENNA_CELL": "runs",
                                "ANTENNA_RUNS": " ".join(f"{run:g}" for run in runs), "ANTENNA_DIODE": str(int(diode))}
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(RUNS)], cwd=folder, env=environment,
                   stdin=subprocess.DEVNULL, capture_output=True, timeout=120)
    assert gds.is_file(), "antenna_runs.tcl wrote no GDS"
    return gds


def nets(violations):
    return [re.search(r"on net (\S+)", line).group(1) for line in violations]


# Drawn cases

@pytest.mark.parametrize("runs, flagged", [
    ((PAST,), ["gate0"]),
    ((UNDER,), []),
    ((PAST, UNDER), ["gate0"]),
    ((UNDER, PAST), ["gate1"]),
])
def test_run_against_the_ratio_limit(tmp_path, runs, flagged):
    print(f"metal1 runs of {' and '.join(f'{run:g}' for run in runs)} um on 0.5/0.42 um gates")
    devices, violations = antenna.run(draw(tmp_path, runs), "runs")
    assert devices == len(runs)
    assert nets(violations) == flagged
    for line in violations:
        ratio, limit = map(float, re.search(r"ratio (\S+) > (\S+),", line).groups())
        assert limit == 400 and ratio == pytest.approx(402.7, abs=1)


@pytest.mark.parametrize("diode, code, verdict", [(False, 1, "fails with 1 violations"), (True, 0, "passes")])
def test_long_run_needs_a_diode(tmp_path, capsys, diode, code, verdict):
    print(f"a {LONG:g} um metal1 run {'with' if diode else 'without'} a diode")
    gds = draw(tmp_path, (LONG,), diode)
    assert antenna.main([str(gds), "runs"]) == code
    last = capsys.readouterr().out.splitlines()[-1]
    print(last)
    assert last.startswith(f"antenna: runs {verdict}")


# Inputs that keep the check from running

def test_missing_gds_fails(tmp_path, capsys):
    print("a missing GDS")
    assert antenna.main([str(tmp_path / "none.gds"), "runs"]) == 1
    last = capsys.readouterr().out.splitlines()[-1]
    print(last)
    assert last.startswith("antenna: runs can't be checked: can't read")


@pytest.mark.parametrize("kind", ["random bytes", "text", "truncated"])
def test_garbled_gds_fails(tmp_path, kind):
    print(f"a GDS of {kind}")
    gds = tmp_path / "garbled.gds"
    if kind == "random bytes":
        gds.write_bytes(random.Random(7).randbytes(4000))
    elif kind == "text":
        gds.write_text("runs\n")
    else:
        whole = draw(tmp_path, (UNDER,)).read_bytes()
        gds.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(AntennaError, match="reading .*garbled.gds: Error while reading"):
        antenna.run(gds, "runs")


def test_wrong_cell_fails(tmp_path):
    print("a cell name the GDS lacks")
    with pytest.raises(AntennaError, match="has no cell pixel"):
        antenna.run(draw(tmp_path, (UNDER,)), "pixel")


def test_missing_kit_fails(tmp_path, monkeypatch):
    print("PDK_ROOT without sky130A")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AntennaError, match="can't read .*sky130A.magicrc"):
        antenna.run(tmp_path / "runs.gds", "runs")


def test_missing_magic_fails(tmp_path):
    print("a Magic that is not there")
    with pytest.raises(AntennaError, match="can't run"):
        antenna.run(tmp_path / "runs.gds", "runs", magic=str(tmp_path / "magic"))


def test_time_out_fails(tmp_path):
    print("a run stopped after 0.01 s")
    with pytest.raises(AntennaError, match="took over 0.01 s"):
        antenna.run(draw(tmp_path, (UNDER,)), "runs", timeout=0.01)


# Judging the output

SUMMARY = "antenna: runs: 2 devices, 1 violations"
VIOLATION = "antenna: violation on net gate0 at plane metal1, ratio 402.7 > 400, gate at 0 0 1 1 um"


def test_judge_takes_the_listed_violations():
    print("a summary of one violation and its line")
    assert antenna.judge("runs", 0, f"Magic 8.3\n{VIOLATION}\n{SUMMARY}\n") == (2, [VIOLATION])


@pytest.mark.parametrize("case, code, output, message", [
    ("no summary", 0, f"{VIOLATION}\n", "expected one summary line and found 0"),
    ("two summaries", 0, f"{VIOLATION}\n{SUMMARY}\n{SUMMARY}\n", "found 2"),
    ("a count that is not a number", 0, f"{VIOLATION}\nantenna: runs: 2 devices, one violations\n", "one violations"),
    ("a summary of another cell", 0, f"{VIOLATION}\nantenna: pixel: 2 devices, 1 violations\n", "for cell pixel"),
    ("more violations counted than listed", 0, "antenna: runs: 2 devices, 1 violations\n", "counts 1 violations and 0"),
    ("fewer violations counted than listed", 0, f"{VIOLATION}\n{VIOLATION}\n{SUMMARY}\n", "counts 1 violations and 2"),
    ("no devices", 0, "antenna: runs: 0 devices, 0 violations\n", "no devices"),
    ("a crash", -11, "Magic 8.3\n", "status -11"),
    ("a Magic error", 0, f"Error while reading cell\n{VIOLATION}\n{SUMMARY}\n", "Magic printed: Error"),
    ("a failure of the script", 1, "antenna: runs.gds has no cell runs\n", "has no cell runs"),
])
def test_judge_refuses(case, code, output, message):
    print(f"output with {case}")
    with pytest.raises(AntennaError, match=message):
        antenna.judge("runs", code, output)
