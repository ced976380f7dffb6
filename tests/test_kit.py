"""Kit model includes."""

from pathlib import Path

import pytest

from arkmatch import kit

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff" / "pixel.limits.toml"


def test_header_includes_files_directly():
    print("tt header")
    text = kit.header("tt", limits=LIMITS)
    assert ".lib" not in text
    assert "parameters_fet_tt.spice" in text and "gmin=1e-15" in text and ".param vdd=3.3" in text


def test_header_moves_passives_with_corner():
    print("ss header takes the high res and cap files")
    text = kit.header("ss", limits=LIMITS)
    assert "parameters_cap_high.spice" in text and "res_high__cap_high.spice" in text and "cap_nom" not in text


def test_header_mismatch_section_and_seed():
    print("a mismatch header")
    text = kit.header("ff", mismatch=True, seed=7, limits=LIMITS)
    assert ".param MC_MM_SWITCH=1" in text and "seed=7" in text


def test_unknown_kit_fails():
    print("the made-up kit nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.header("tt", kit="nokit", limits=LIMITS)


def test_unknown_corner_fails():
    print("a corner the limits file lacks")
    with pytest.raises(kit.KitError, match="unknown corner 'fs'"):
        kit.header("fs", limits=LIMITS)


def test_missing_limits_fails(tmp_path):
    print("a missing limits file")
    with pytest.raises(kit.KitError, match="can't read the corner table"):
        kit.corners(tmp_path / "none.toml")


def test_mim_corner_spread_against_hand_values():
    print("a 48 fF MiM capacitor at the cap corners")
    # Hand values: 2.0 fF/um2 on 4.9 um sides; high 2.23 fF/um2 on 4.995 um (+15.9 %); low 1.78 fF/um2 on 4.805 um (-14.4 %)
    typical = kit.mim_capacitance(4.75, 4.75)
    assert typical == pytest.approx(48.02e-15, rel=1e-3)
    assert kit.mim_capacitance(4.75, 4.75, "high") / typical - 1 == pytest.approx(0.159, abs=0.002)
    assert kit.mim_capacitance(4.75, 4.75, "low") / typical - 1 == pytest.approx(-0.144, abs=0.002)


def test_mim_unknown_corner_fails():
    print("a passive corner the kit lacks")
    with pytest.raises(kit.KitError, match="unknown passive corner"):
        kit.mim_capacitance(4, 4, "hot")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small; time = 1e-3",
                                  "tran simulation(s) aborted", "Warning: source stepping failed"])
def test_trouble_finds_a_failed_run(line):
    print(f"a log holding: {line}")
    assert kit.trouble(f"Circuit: * deck\n{line}\nNote: done\n")


def test_trouble_passes_a_clean_log():
    print("a log with only notes and warnings")
    assert kit.trouble("Circuit: * deck\nWarning: IKR too small - model effect disabled!\nNote: done\n") is None


def test_trouble_passes_gmin_stepping_that_recovers():
    print("a failed dynamic gmin stepping that true gmin stepping then completes")
    assert kit.trouble("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                       "Note: True gmin stepping completed\nivm_fa = 8.36\n") is None


def test_log_command(tmp_path, capsys):
    print("python3 -m arkmatch.kit fails on a failed operating point and on a missing log, and passes a clean one")
    clean = tmp_path / "clean.log"
    clean.write_text("Note: Starting dynamic gmin stepping\nivm_fa = 8.36\n")
    failed = tmp_path / "failed.log"
    failed.write_text("Warning: True gmin stepping failed\nWarning: source stepping failed\nivm_fa = 8.05e+07\n")
    assert kit.main([str(clean)]) == 0
    assert kit.main([str(failed)]) == 1
    assert "source stepping failed" in capsys.readouterr().err
    assert kit.main([str(tmp_path / "missing.log")]) == 1
    assert "can't read the log" in capsys.readouterr().err
