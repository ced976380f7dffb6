"""Null-run floor of the rate bench."""

import subprocess

import pytest

from arkmatch import floor

NETLIST = """* two transistors and a capacitor
.subckt pixel VDD VSS VM
X0 n1 VM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1.4
+ w=0.42 l=4
X1 n1 VM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
X2 VM VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
.ends
"""


def test_transistors_in_netlist_order():
    print("the MOS instances of a small netlist, not its capacitor")
    assert floor.transistors(NETLIST) == ["X0", "X1"]


def test_netlist_without_transistors_fails():
    print("a netlist with no kit transistor")
    with pytest.raises(floor.FloorError, match="no nfet or pfet"):
        floor.transistors("* caps only\nX2 VM VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n")


@pytest.mark.parametrize("device, gate", [("X0", "VM"), ("X1", "VM")])
def test_null_source_on_one_gate(device, gate):
    print(f"a 1 nV source in series with the gate of {device}")
    text = floor.null_netlist(NETLIST, device)
    assert f"Vnull {gate} null_gate 1e-09" in text
    assert text.count("null_gate") == 2
    other = "X1" if device == "X0" else "X0"
    assert [line for line in text.split("\n") if line.startswith(other)][0].split()[2] == "VM"
    assert "w=0.42 l=4" in [line for line in text.split("\n") if line.startswith(device)][0]


def test_null_source_on_unknown_device_fails():
    print("a device the netlist lacks")
    with pytest.raises(floor.FloorError, match="no instance X9"):
        floor.null_netlist(NETLIST, "X9")


def test_deck_includes_the_given_netlist(tmp_path):
    print("the bench with the given netlist in place of the schematic's")
    bench = tmp_path / "rate.spice"
    bench.write_text("* rate\nXdut a b pixel\n.include ../build/views/pixel.spice\n.control\ntran 10n 220m 0 300u\n"
                     "wrdata rate.txt v(a)\n.endc\n.end\n")
    text = floor.deck(bench, tmp_path / "cell.spice", "tt")
    assert "build/views" not in text and f".include {(tmp_path / 'cell.spice').resolve()}" in text
    assert "tran 10n 220m 0 300u" in text and text.count(".end\n") == 1


def test_deck_without_transient_fails(tmp_path):
    print("a bench without a transient")
    bench = tmp_path / "rate.spice"
    bench.write_text("* rate\n.include ../build/views/pixel.spice\n.control\nop\n.endc\n.end\n")
    with pytest.raises(floor.FloorError, match="one tran line"):
        floor.deck(bench, tmp_path / "cell.spice", "tt")


def chain_bench(folder, chain="tran 10n $tstop 0 300u\n"):
    """A bench in folder whose transient is in a stop chain beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    if chain is not None:
        (folder / "chain.spice").write_text("* chain\n" + chain)
    bench = folder / "rate.spice"
    bench.write_text("* rate\nXdut a b pixel\n.include ../build/views/pixel.spice\n.control\nset tstop = 220m\n"
                     "  .include chain.spice\nwrdata rate.txt v(a)\n.endc\n.end\n")
    return bench


def test_deck_writes_out_the_chain_beside_the_bench(tmp_path, monkeypatch):
    print("a bench whose tran line is in its include, copied from another folder")
    bench = chain_bench(tmp_path / "benches")
    monkeypatch.chdir(tmp_path)
    text = floor.deck(bench, tmp_path / "cell.spice", "tt", header="* kit\n")
    assert ".include chain.spice" not in text
    assert "set tstop = 220m\n* chain\ntran 10n $tstop 0 300u\nwrdata rate.txt" in text


def test_deck_with_a_missing_include_fails(tmp_path):
    print("a bench whose stop chain is not beside it")
    bench = chain_bench(tmp_path / "benches", chain=None)
    with pytest.raises(floor.FloorError, match="can't read its include chain.spice"):
        floor.deck(bench, tmp_path / "cell.spice", "tt")


def test_deck_with_two_transients_in_its_includes_fails(tmp_path):
    print("a stop chain with a second tran line")
    bench = chain_bench(tmp_path / "benches", chain="tran 10n 1m\ntran 10n 2m\n")
    with pytest.raises(floor.FloorError, match="one tran line"):
        floor.deck(bench, tmp_path / "cell.spice", "tt")


def test_missing_bench_fails(tmp_path):
    print("a bench that is not there")
    with pytest.raises(floor.FloorError, match="can't read the bench"):
        floor.deck(tmp_path / "none.spice", tmp_path / "cell.spice", "tt")


def test_spread_of_rates():
    print("sigma/mean of 20, 20.002 and 19.998 Hz")
    assert floor.spread([20.0, 20.002, 19.998]) == pytest.approx(0.01, rel=1e-6)


def test_spread_needs_two_runs():
    print("one run has no spread")
    with pytest.raises(floor.FloorError, match="two runs"):
        floor.spread([20.0])


def values_file(tmp_path, rows):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,extracted\n" for row, where, value in rows))
    return path


@pytest.mark.parametrize("tt, ff", [(0.0021, 0.0019), (0.0019, 0.0021)])
def test_smallest_fpn_in_both_orders(tmp_path, tt, ff):
    print(f"fpn_4pa of {tt} at tt and {ff} at ff")
    path = values_file(tmp_path, [("rate_4pa", "tt iph=4p", 20.1), ("fpn_4pa", "tt iph=4p", tt), ("fpn_4pa", "ff iph=4p", ff)])
    assert floor.smallest_fpn(path) == pytest.approx(0.19)


def test_smallest_fpn_missing_file_fails(tmp_path):
    print("no values.csv")
    with pytest.raises(floor.FloorError, match="can't read"):
        floor.smallest_fpn(tmp_path / "values.csv")


def test_smallest_fpn_without_row_fails(tmp_path):
    print("a values.csv with no fpn_4pa row")
    with pytest.raises(floor.FloorError, match="no fpn_4pa row"):
        floor.smallest_fpn(values_file(tmp_path, [("rate_4pa", "tt iph=4p", 20.1)]))


@pytest.mark.parametrize("value", ["abc", "", "0", "-0.002", "nan"])
def test_smallest_fpn_garbled_value_fails(tmp_path, value):
    print(f"fpn_4pa reading {value!r}")
    with pytest.raises(floor.FloorError, match="fpn_4pa at tt"):
        floor.smallest_fpn(values_file(tmp_path, [("fpn_4pa", "tt iph=4p", value)]))


def test_judge_just_under_a_tenth_passes():
    print("a floor of 0.0499 % against 0.5 %")
    assert floor.judge(0.0499, 0.5) is None


def test_judge_at_a_tenth_fails():
    print("a floor of 0.05 % against 0.5 %")
    assert "not below a tenth" in floor.judge(0.05, 0.5)


def test_command_fails_on_missing_netlist(tmp_path, capsys):
    print("a netlist that is not there")
    assert floor.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "Error: floor:" in capsys.readouterr().out


def test_command_fails_on_a_failed_run(tmp_path, capsys):
    print("ngspice on a bench whose pixel has no model")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.replace("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5 nokit=1"))
    bench = tmp_path / "rate.spice"
    bench.write_text("* rate\nXdut vdd 0 vm pixel\nVdd vdd 0 3.3\n.include ../build/views/pixel.spice\n.control\n"
                     "tran 10n 1u\nwrdata rate.txt v(vdd) v(xdut.vap) i(vdd)\n.endc\n.end\n")
    assert floor.main(["--bench", str(bench), "--netlist", str(netlist), "--runs", "2", "--out", str(tmp_path / "runs")]) == 1
    assert "Error: floor: ngspice failed" in capsys.readouterr().out


def test_wait_fails_past_its_time(tmp_path):
    print("a child that outlasts its time")
    process = subprocess.Popen(["sleep", "5"])
    with pytest.raises(floor.FloorError, match="ran past"):
        try:
            floor.wait(process, 0.2)
        finally:
            process.kill()
            process.wait()
