"""Antenna check."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

SCRIPT = Path(__file__).with_name("antenna.tcl")

# A pixel takes about a second
TIMEOUT = 300

VIOLATION = re.compile(r"antenna: violation on net \S+ at plane \S+, ratio \S+ > \S+, gate at .* um")
SUMMARY = re.compile(r"antenna: (\S+): (\d+) devices, (\d+) violations")


class AntennaError(Exception):
    pass


def judge(cell, returncode, output):
    """(devices, violation lines) of a Magic run of antenna.tcl, or AntennaError if the run did not finish its check."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    failures = [line for line in lines if line.startswith("antenna: ") and not VIOLATION.fullmatch(line)
                and not SUMMARY.fullmatch(line)]
    if failures:
        raise AntennaError(failures[0].removeprefix("antenna: "))
    if returncode != 0:
        raise AntennaError(f"Magic exited with status {returncode}: {lines[-1] if lines else 'no output'}")
    for line in lines:
        if not VIOLATION.fullmatch(line) and re.search(r"\berror\b|segmentation fault|core dumped", line, re.I):
            raise AntennaError(f"Magic printed: {line}")

    # Take the count from exactly one summary of this cell
    summaries = [SUMMARY.fullmatch(line) for line in lines if SUMMARY.fullmatch(line)]
    if len(summaries) != 1:
        raise AntennaError(f"expected one summary line and found {len(summaries)}")
    named, devices, count = summaries[0].group(1), int(summaries[0].group(2)), int(summaries[0].group(3))
    if named != cell:
        raise AntennaError(f"the summary is for cell {named}, not {cell}")
    violations = [line for line in lines if VIOLATION.fullmatch(line)]
    if len(violations) != count:
        raise AntennaError(f"the summary counts {count} violations and {len(violations)} are listed")
    if devices == 0:
        raise AntennaError(f"{cell} has no devices, so no gate was checked")
    return devices, violations


def run(gds, cell, timeout=TIMEOUT, magic="magic"):
    """(devices, violation lines) of the cell in the GDS, from Magic's antennacheck."""
    if not os.environ.get("PDK_ROOT"):
        raise AntennaError("PDK_ROOT is not set")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise AntennaError(f"can't read {rcfile}")

    # Point TMPDIR at a folder of our own, so that a killed run leaves no scratch folder behind
    with tempfile.TemporaryDirectory(prefix="antenna") as scratch:
        environment = os.environ | {"ANTENNA_GDS": str(Path(gds).resolve()), "ANTENNA_CELL": cell, "TMPDIR": scratch}
        try:
            done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], cwd=scratch,
                                  env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                  errors="replace", timeout=timeout)
        except OSError as error:
            raise AntennaError(f"can't run {magic} ({error.strerror})") from None
        except subprocess.TimeoutExpired:
            raise AntennaError(f"Magic took over {timeout:g} s") from None
    return judge(cell, done.returncode, done.stdout + done.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run Magic's antenna check on a cell of a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds before Magic is stopped")
    options = parser.parse_args(argv)

    started = time.monotonic()
    try:
        devices, violations = run(options.gds, options.cell, options.timeout)
    except AntennaError as error:
        print(f"antenna: {options.cell} can't be checked: {error}")
        return 1
    took = time.monotonic() - started
    for line in violations:
        print(line)
    if violations:
        print(f"antenna: {options.cell} fails with {len(violations)} violations over {devices} devices ({took:.1f} s)")
        return 1
    print(f"antenna: {options.cell} passes with no violations over {devices} devices ({took:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
