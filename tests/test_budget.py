"""The fixed-pattern-noise budget and its predictions."""

import json
import math
import re
from pathlib import Path

import pytest

from arkmatch import budget, floor, kit, prediction, waves

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "rate.spice"
TABLE = {"nfet_g5v0d10v5": 0.008, "pfet_g5v0d10v5": 0.012, "cap_mim_m3_1": 0.0045}

# A stand-in pixel whose rate is set by one device's current: a node charged or discharged by it between 1 V and
# 2 V and reset by a comparator with hysteresis. A start source holds the node at its first level until 10 us,
# where VAP first rises, and VAP falls once each period.
PFET_SOURCE = """* stand-in pixel, charged by a pfet on VB
.subckt pixel VDD VSS VM REQ_Y_N ACK_Y REQ_X_N ACK_X VB
XMS n VB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16
XCN n VSS sky130_fd_pr__cap_mim_m3_1 w=150 l=150
Vstart start VSS pwl(0 0 10u 0 11u 3.3)
Bset set VSS V={3.3/2*(1+tanh((v(n)-2+v(s)/3.3)/0.01))}
Rs set s 1k
Cs s VSS 1p
Gdump n VSS cur={(1+tanh((v(s)-1.65)/0.05))/2*(v(n)-0.5)*1e-6}
Ghold n VSS cur={(1-v(start)/3.3)*(v(n)-1)*1e-5}
Bvap vap VSS V={v(start)/3.3*(3.3-v(s))}
Rvm VM VSS 1meg
Rreq REQ_Y_N VDD 1meg
Rreqx REQ_X_N VDD 1meg
.ends
"""

NFET_MIRROR = """* stand-in pixel, discharged by an nfet mirror of 1 nA
.subckt pixel VDD VSS VM REQ_Y_N ACK_Y REQ_X_N ACK_X VB
Ibias VDD gate 1n
XMD gate gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
XMS n gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16
Cn n VSS 45p
Vstart start VSS pwl(0 0 10u 0 11u 3.3)
Bset set VSS V={3.3/2*(1+tanh((1+v(s)/3.3-v(n))/0.01))}
Rs set s 1k
Cs s VSS 1p
Gfill n VSS cur={-(1+tanh((v(s)-1.65)/0.05))/2*(2.5-v(n))*1e-6}
Ghold n VSS cur={(1-v(start)/3.3)*(v(n)-2)*1e-5}
Bvap vap VSS V={v(start)/3.3*(3.3-v(s))}
Rvm VM VSS 1meg
Rreq REQ_Y_N VDD 1meg
Rreqx REQ_X_N VDD 1meg
.ends
"""


def run_budget(tmp_path, text, table=TABLE):
    return budget.budget("pixel", BENCH, text, text, table, "tt", tmp_path / "runs", jobs=4, memo=tmp_path / "memo")


def test_pfet_source_and_capacitor_sensitivities(tmp_path, monkeypatch):
    print("a pfet that charges a 150 x 150 um MiM: a higher |Vth| slows the rate, and the rate goes as 1 / C")
    monkeypatch.chdir(ROOT)
    found = run_budget(tmp_path, PFET_SOURCE, TABLE | {"cap_mim_m3_1": 0.45})
    shares = {share.element.device: share for share in found.shares}
    assert set(shares) == {"ms", "cn"}
    print(f"ms {shares['ms'].sensitivity:.2f} /V, cn {shares['cn'].sensitivity:.4f}, f {found.f_pred:.2f} Hz")
    assert 10 < found.f_pred < 60
    assert -45 < shares["ms"].sensitivity < -10
    assert shares["cn"].sensitivity == pytest.approx(-1.0, abs=0.02)
    assert shares["ms"].element.term == "threshold" and shares["cn"].element.term == "slope"
    assert found.fpn_pred == pytest.approx(math.hypot(shares["ms"].share, shares["cn"].share))
    assert found.linear == pytest.approx(shares["ms"].share + shares["cn"].share)


def test_nfet_mirror_sensitivities_have_opposite_signs(tmp_path, monkeypatch):
    print("an nfet mirror that discharges the node: the output device slows the rate, the diode speeds it")
    monkeypatch.chdir(ROOT)
    found = run_budget(tmp_path, NFET_MIRROR)
    shares = {share.element.device: share.sensitivity for share in found.shares}
    print(f"md {shares['md']:.2f} /V, ms {shares['ms']:.2f} /V")
    assert -45 < shares["ms"] < -10
    assert 10 < shares["md"] < 45


def test_period_deck_runs_the_benchs_stop_chain_for_one_period(tmp_path, monkeypatch):
    print("three runs, each with the rate bench's window and its stop chain set to one period")
    monkeypatch.chdir(ROOT)
    text = budget.period_deck(BENCH, budget.PLACEHOLDER, "tt", [{"mm_a": 0.01}, {"mm_a": -0.01}, {"mm_a": 0.0}])
    control = text[text.index(".control"):text.index(".endc")]
    chain = (ROOT / "benches" / "rate_stop.spice").read_text().rstrip("\n")
    assert control.count("reset\nset periods = 1\nset tstop = $&window\n" + chain + "\nwrdata period_") == 3
    assert control.count("tran ") == 3 and "set periods = 2" not in control and ".include" not in control
    assert [f"period_{number}.txt" in control for number in range(3)] == [True] * 3


def test_period_deck_needs_the_benchs_window(tmp_path, monkeypatch):
    print("a rate bench that sets no tstop for its stop chain")
    monkeypatch.chdir(ROOT)
    (tmp_path / "rate_stop.spice").write_text((ROOT / "benches" / "rate_stop.spice").read_text())
    bench = tmp_path / "rate.spice"
    bench.write_text(BENCH.read_text().replace("set tstop = $&window\n", ""))
    with pytest.raises(budget.BudgetError, match="no 'set tstop'"):
        budget.period_deck(bench, budget.PLACEHOLDER, "tt", [{"mm_a": 0.01}])


def test_sigma_follows_the_area():
    print("12 mV um over 1 x 4 um is 6 mV, and 0.45 % um over 3 x 3 um is 0.15 %")
    assert budget.sigma(budget.Element("X1", "m1", "pfet_g5v0d10v5", 1.0, 4.0, "g"), TABLE) == pytest.approx(0.006)
    assert budget.sigma(budget.Element("X2", "m2", "pfet_g5v0d10v5", 4.0, 1.0, "g"), TABLE) == pytest.approx(0.006)
    assert budget.sigma(budget.Element("X3", "c1", "cap_mim_m3_1", 3.0, 3.0), TABLE) == pytest.approx(0.0015)


def test_every_device_carries_its_source_in_every_run():
    print("the perturbed netlist names a parameter for each transistor and each MiM")
    varied, photodiode = budget.elements(NFET_MIRROR, NFET_MIRROR, "pixel")
    text = budget.perturbed(NFET_MIRROR, "pixel", varied, photodiode)
    assert [element.device for element in varied] == ["md", "ms"]
    assert "Vmm_xmd mm_gate_xmd gate {-mm_xmd}" in text
    assert "Vmm_xms mm_gate_xms gate {-mm_xms}" in text
    pfet = budget.perturbed(PFET_SOURCE, "pixel", *budget.elements(PFET_SOURCE, PFET_SOURCE, "pixel"))
    assert "Vmm_xms mm_gate_xms VB {mm_xms}" in pfet
    assert "w={(1+mm_xcn)*(150+sw_cap_mim_dw*1e6)-sw_cap_mim_dw*1e6}" in pfet


def test_an_extracted_device_without_its_schematic_one_fails():
    print("a transistor whose size differs from the schematic's, and two schematic devices that match one")
    changed = NFET_MIRROR.replace("XMS n gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16",
                                  "XMS n gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8")
    with pytest.raises(budget.BudgetError, match="no schematic devices match"):
        budget.elements(changed, NFET_MIRROR, "pixel")
    twice = NFET_MIRROR.replace(".ends", "XMT n gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16\n.ends")
    with pytest.raises(budget.BudgetError, match="2 .* schematic devices match"):
        budget.elements(twice, twice, "pixel")


def test_alone_wraps_one_instance():
    print("only the chosen instance moves into a wrapper that switches the kit's mismatch on")
    text = budget.alone(NFET_MIRROR, "pixel", "XMS")
    assert ".subckt mm_alone_xms p0 p1 p2 p3\n.param mismatch_factor=1\nX1 p0 p1 p2 p3 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=16" in text
    assert "XMS n gate VSS VSS mm_alone_xms" in text
    assert "XMD gate gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5" in text
    with pytest.raises(budget.BudgetError, match="no instance X9"):
        budget.alone(NFET_MIRROR, "pixel", "X9")


# Coefficient files
GOOD = """[nfet_g5v0d10v5]
a_vt_single = 8.0
[pfet_g5v0d10v5]
a_vt_single = 12.0
[cap_mim_m3_1]
a_c_single = 0.45
"""


def test_coefficients_in_si(tmp_path):
    print("mV um and % um become V um and a fraction um")
    path = tmp_path / "pelgrom.toml"
    path.write_text(GOOD)
    assert budget.coefficients(path) == pytest.approx(TABLE)


@pytest.mark.parametrize("text, words", [
    ("[nfet_g5v0d10v5\na_vt_single = 8.0\n", "not valid TOML"),
    (GOOD.replace("a_c_single = 0.45", ""), "cap_mim_m3_1.a_c_single"),
    (GOOD.replace("12.0", '"12.0"'), "pfet_g5v0d10v5.a_vt_single"),
    (GOOD.replace("8.0", "-8.0"), "nfet_g5v0d10v5.a_vt_single"),
    (GOOD.replace("8.0", "nan"), "nfet_g5v0d10v5.a_vt_single"),
])
def test_garbled_coefficients_fail(tmp_path, text, words):
    print(f"a garbled coefficient file fails on {words}")
    path = tmp_path / "pelgrom.toml"
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match=words):
        budget.coefficients(path)


def test_missing_coefficients_fail(tmp_path):
    print("a missing coefficient file fails")
    with pytest.raises(budget.BudgetError, match="can't read"):
        budget.coefficients(tmp_path / "none.toml")


# Predictions
CELL = """.subckt {cell} VDD VSS VM
XM1 VM VM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l={length}
.ends
"""


def made(cell, f_pred, fpn_pred, length=16):
    element = budget.Element("XM1", "m1", "nfet_g5v0d10v5", 0.42, length, "vm")
    return budget.Budget(cell, "tt", [budget.Share(element, 0.003, fpn_pred / 0.003)], f_pred=f_pred)


def write_prediction(folder, cell, f_pred, fpn_pred, netlist=None, sizing="cell = 'x'\n"):
    netlist = netlist or CELL.format(cell=cell, length=16)
    (folder / f"{cell}.toml").write_text(sizing)
    prediction.write(made(cell, f_pred, fpn_pred), folder / "predict" / cell / "tt.toml", 4e-12,
                     f"{cell}.toml", sizing, "extracted.spice", netlist)
    (folder / f"{cell}.cells.spice").write_text("* The cells of bench rate\n" + netlist)


def test_two_cells_read_their_own_predictions_in_either_order(tmp_path):
    print("pixel at 20 Hz and 1 %, pixel_b at 30 Hz and 0.5 %, written in both orders")
    for order in (("pixel", "pixel_b"), ("pixel_b", "pixel")):
        for cell in order:
            write_prediction(tmp_path, cell, *{"pixel": (20.0, 0.01), "pixel_b": (30.0, 0.005)}[cell])
        one, _ = prediction.against(21.0, "pixel", "tt", tmp_path / "pixel.toml", tmp_path / "pixel.cells.spice", tmp_path / "predict")
        two, _ = prediction.against(21.0, "pixel_b", "tt", tmp_path / "pixel_b.toml", tmp_path / "pixel_b.cells.spice", tmp_path / "predict")
        assert one == pytest.approx({"rate_ratio": 1.05, "rate_dev": 5.0, "fpn_pred": 0.01})
        assert two == pytest.approx({"rate_ratio": 0.7, "rate_dev": -60.0, "fpn_pred": 0.005})


def test_another_cells_prediction_fails(tmp_path):
    print("pixel_b's prediction in pixel's place is refused")
    write_prediction(tmp_path, "pixel_b", 30.0, 0.005)
    (tmp_path / "predict" / "pixel").mkdir()
    (tmp_path / "predict" / "pixel_b" / "tt.toml").rename(tmp_path / "predict" / "pixel" / "tt.toml")
    with pytest.raises(prediction.PredictionError, match="for pixel_b at tt, not pixel at tt"):
        prediction.against(21.0, "pixel", "tt", tmp_path / "pixel_b.toml", tmp_path / "pixel_b.cells.spice", tmp_path / "predict")


def test_stale_predictions_fail(tmp_path):
    print("a changed sizing file, and a run of another netlist, make the prediction stale")
    write_prediction(tmp_path, "pixel", 20.0, 0.01)
    (tmp_path / "pixel.toml").write_text("cell = 'y'\n")
    with pytest.raises(prediction.PredictionError, match="stale prediction: the sizing file"):
        prediction.against(21.0, "pixel", "tt", tmp_path / "pixel.toml", tmp_path / "pixel.cells.spice", tmp_path / "predict")
    write_prediction(tmp_path, "pixel", 20.0, 0.01)
    (tmp_path / "pixel.cells.spice").write_text(CELL.format(cell="pixel", length=0.5))
    with pytest.raises(prediction.PredictionError, match="stale prediction: it was made from another netlist"):
        prediction.against(21.0, "pixel", "tt", tmp_path / "pixel.toml", tmp_path / "pixel.cells.spice", tmp_path / "predict")


def test_missing_and_failed_predictions_fail(tmp_path):
    print("no prediction file, and one that records why it could not be made")
    with pytest.raises(prediction.PredictionError, match="no prediction"):
        prediction.read(tmp_path / "predict" / "pixel" / "tt.toml", "pixel", "tt")
    path = tmp_path / "predict" / "pixel" / "tt.toml"
    prediction.write_error(path, "pixel", "tt", 'run "x": Timestep too small')
    with pytest.raises(prediction.PredictionError, match='could not be made: run "x": Timestep too small'):
        prediction.read(path, "pixel", "tt")


@pytest.mark.parametrize("old, new, words", [
    ("f_pred = 20", "f_pred = 0", "f_pred: expected a positive number"),
    ("fpn_pred = 0.01", "fpn_pred = -0.01", "fpn_pred: expected a positive number"),
    ("fpn_pred = 0.01", 'fpn_pred = "0.01"', "fpn_pred: expected a positive number"),
    ("f_pred = 20", "", "no field f_pred"),
    ('corner = "tt"', 'corner = "tt', "not valid TOML"),
])
def test_garbled_predictions_fail(tmp_path, old, new, words):
    print(f"a prediction with {new or 'no ' + old} fails")
    write_prediction(tmp_path, "pixel", 20.0, 0.01)
    path = tmp_path / "predict" / "pixel" / "tt.toml"
    path.write_text(path.read_text().replace(old, new, 1))
    with pytest.raises(prediction.PredictionError, match=words):
        prediction.read(path, "pixel", "tt")


def test_post_script_needs_the_corner_and_matches_the_photocurrent(tmp_path, monkeypatch):
    print("the post script fails without SIGNOFF_CORNER, and compares nothing at another photocurrent")
    write_prediction(tmp_path, "pixel", 20.0, 0.01)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "sizings").mkdir()
    (tmp_path / "pixel.toml").rename(tmp_path / "sizings" / "pixel.toml")
    (tmp_path / "build").mkdir()
    (tmp_path / "predict").rename(tmp_path / "build" / "predict")
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "pixel.cells.spice").rename(run / "cells.spice")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pixel.limits.toml").write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(prediction.PredictionError, match="SIGNOFF_CORNER is not set"):
        waves.predicted(21.0, "pixel", run, {"SIGNOFF_IPH": "4p", "SIGNOFF_TEMP": "27"})
    assert waves.predicted(21.0, "pixel", run, {"SIGNOFF_CORNER": "tt", "SIGNOFF_IPH": "3p", "SIGNOFF_TEMP": "27"}) == {}
    found = waves.predicted(21.0, "pixel", run, {"SIGNOFF_CORNER": "tt", "SIGNOFF_IPH": "4p", "SIGNOFF_TEMP": "27.0"})
    assert found == pytest.approx({"rate_ratio": 1.05, "rate_dev": 5.0, "fpn_pred": 0.01})


@pytest.mark.parametrize("text, value", [("4p", 4e-12), ("2.5meg", 2.5e6), ("1e-9", 1e-9), ("0", 0.0), ("10nA", 1e-8)])
def test_spice_numbers(text, value):
    print(f"{text} is {value:g}")
    assert prediction.spice_number(text) == pytest.approx(value)


def test_a_garbled_spice_number_fails():
    print("p4 is no number")
    with pytest.raises(prediction.PredictionError, match="not a SPICE number"):
        prediction.spice_number("p4")


def test_bench_photocurrent():
    print("the committed rate deck runs at 4 pA")
    assert prediction.bench_photocurrent(BENCH) == pytest.approx(4e-12)


def test_stated_terms_stay_apart():
    print("a stated 1 % photocurrent and 2 % photodiode capacitance are printed apart and left out of fpn_pred")
    found = made("pixel", 20.0, 0.007)
    found.photocurrent_sigma, found.photodiode_sigma, found.photodiode_sensitivity = 0.01, 0.02, -0.1
    assert found.fpn_pred == pytest.approx(0.007)
    assert found.stated == pytest.approx(math.hypot(0.01, 0.002))
    assert "stated, apart    1.0198 %" in budget.report(found)


def test_photodiode_is_stretched_only_when_stated():
    print("the photodiode's area and perimeter follow mm_photodiode when a sigma is stated")
    text = NFET_MIRROR.replace(".ends", "XD1 VSS VM sky130_fd_pr__diode_pw2nd_05v5 perim=16.8 area=17.64\n.ends")
    varied, photodiode = budget.elements(text, text, "pixel")
    assert photodiode == "XD1"
    assert "XD1 VSS VM sky130_fd_pr__diode_pw2nd_05v5 perim={16.8*(1+mm_photodiode)} area={17.64*(1+mm_photodiode)}" in \
        budget.perturbed(text, "pixel", varied, photodiode)
    assert "perim=16.8 area=17.64" in budget.perturbed(text, "pixel", varied)


@pytest.mark.parametrize("order", ["photodiode first", "reference first"])
def test_the_mirror_reference_is_not_the_photodiode(order):
    print(f"the pw2nd junction on VM is the photodiode, and D2 on the mirror's node is left out ({order})")
    lines = ["XD1 VSS VM sky130_fd_pr__diode_pw2nd_05v5 perim=16.8 area=17.64",
             "XD2 VSS RK sky130_fd_pr__diode_pw2nd_05v5 perim=14.8 area=13.69"]
    if order == "reference first":
        lines.reverse()
    text = NFET_MIRROR.replace(".ends", "\n".join(lines) + "\n.ends")
    varied, photodiode = budget.elements(text, text, "pixel")
    assert photodiode == "XD1"
    assert "XD2 VSS RK sky130_fd_pr__diode_pw2nd_05v5 perim=14.8 area=13.69" in \
        budget.perturbed(text, "pixel", varied, photodiode)


def test_two_photodiodes_on_vm_fail():
    print("two pw2nd junctions on VM can't both be the photodiode")
    text = NFET_MIRROR.replace(".ends", "XD1 VSS VM sky130_fd_pr__diode_pw2nd_05v5 perim=16.8 area=17.64\n"
                               "XD3 VSS VM sky130_fd_pr__diode_pw2nd_05v5 perim=16.8 area=17.64\n.ends")
    with pytest.raises(budget.BudgetError, match="two photodiodes on VM"):
        budget.elements(text, text, "pixel")


def test_a_partial_budget_of_a_missing_device_fails(tmp_path):
    print("only=['mq'] names no device of the stand-in")
    with pytest.raises(budget.BudgetError, match="lacks mq"):
        budget.budget("pixel", BENCH, NFET_MIRROR, NFET_MIRROR, TABLE, "tt", tmp_path, only=["mq"])


def test_a_partial_budget_moves_only_the_named_device(tmp_path, monkeypatch):
    print("only=['ms'] runs the output device alone, two runs and the nominal")
    monkeypatch.chdir(ROOT)
    found = budget.budget("pixel", BENCH, NFET_MIRROR, NFET_MIRROR, TABLE, "tt", tmp_path, jobs=2, only=["ms"],
                          memo=tmp_path / "memo")
    assert [share.element.device for share in found.shares] == ["ms"]
    assert found.runs == 3
    assert found.shares[0].sensitivity < 0


@pytest.mark.parametrize("drawn, matches", [("5.18", True), ("5.17", True), ("5.19", False), ("5.16", False)])
def test_drawn_sizes_match_within_the_layout_grid(drawn, matches):
    print(f"a MiM drawn {drawn} um wide against a schematic's 5.175 um")
    schematic = NFET_MIRROR.replace("Cn n VSS 45p", "XCN n VSS sky130_fd_pr__cap_mim_m3_1 W=5.175 L=5.175 MF=1 m=1")
    extracted = NFET_MIRROR.replace("Cn n VSS 45p", f"XCN n VSS sky130_fd_pr__cap_mim_m3_1 w={drawn} l=5.175")
    if matches:
        varied, _ = budget.elements(extracted, schematic, "pixel")
        assert "cn" in [element.device for element in varied]
    else:
        with pytest.raises(budget.BudgetError, match="no schematic devices match"):
            budget.elements(extracted, schematic, "pixel")


# Finished runs
DECK = "* rate at tt\n.include /@CELL@\n.end\n"

# Waveforms in which VAP rises at 10 ms and toggles every 10 ms after, for 50 Hz
TOGGLING = "time v(vdd) v(xdut.vap) i(vdd)\n" + "".join(f"{step * 1e-3:g} 3.3 {3.3 * (step // 10 % 2):g} -1e-9\n"
                                                        for step in range(100))
FLAT = "time v(vdd) v(xdut.vap) i(vdd)\n0 3.3 0 -1e-9\n0.1 3.3 0 -1e-9\n"


def stand_in_ngspice(calls, waveforms=TOGGLING):
    """Write the waveforms for the rate bench and for every period the deck asks for, and take 1.5 s."""
    def run(folder):
        calls.append(folder)
        for name in ["rate.txt", *re.findall(r"wrdata (period_\d+\.txt)", (folder / "run.sp").read_text())]:
            (folder / name).write_text(waveforms)
        return 1.5
    return run


def test_a_second_identical_run_is_reused_without_ngspice(tmp_path, monkeypatch):
    print("the same deck and netlist in another folder read the first run's rate from the memo")
    calls = []
    monkeypatch.setattr(floor, "ngspice", stand_in_ngspice(calls))
    rates, seconds, hit = budget.simulate(DECK, NFET_MIRROR, tmp_path / "one", memo=tmp_path / "memo")
    assert rates == [pytest.approx(50.0)] and seconds == 1.5 and not hit
    assert budget.simulate(DECK, NFET_MIRROR, tmp_path / "two", memo=tmp_path / "memo") == (rates, 0.0, True)
    assert len(calls) == 1 and not (tmp_path / "two").exists()
    stored = json.loads(next((tmp_path / "memo").glob("*.json")).read_text())
    assert stored == {"rates": rates, "core_seconds": 1.5}


@pytest.mark.parametrize("deck, netlist", [(DECK.replace("rate", "Rate"), NFET_MIRROR),
                                           (DECK, NFET_MIRROR.replace("w=0.42 l=16", "w=0.42 l=17", 1))],
                         ids=["deck", "netlist"])
def test_a_deck_or_netlist_one_character_apart_runs_ngspice_again(tmp_path, monkeypatch, deck, netlist):
    print("a run whose deck or netlist differs from a finished one by one character is simulated")
    calls = []
    monkeypatch.setattr(floor, "ngspice", stand_in_ngspice(calls))
    budget.simulate(DECK, NFET_MIRROR, tmp_path / "one", memo=tmp_path / "memo")
    _, seconds, hit = budget.simulate(deck, netlist, tmp_path / "two", memo=tmp_path / "memo")
    assert len(calls) == 2 and seconds == 1.5 and not hit
    assert len(list((tmp_path / "memo").glob("*.json"))) == 2


def test_a_failed_run_is_not_stored(tmp_path, monkeypatch):
    print("a run that sees no period, and one that ngspice stops, leave nothing in the memo")
    calls = []
    monkeypatch.setattr(floor, "ngspice", stand_in_ngspice(calls, FLAT))
    with pytest.raises(budget.BudgetError, match="saw no period"):
        budget.simulate(DECK, NFET_MIRROR, tmp_path / "one", memo=tmp_path / "memo")

    def stopped(folder):
        calls.append(folder)
        raise floor.FloorError(f"ngspice failed in {folder}: Timestep too small")

    monkeypatch.setattr(floor, "ngspice", stopped)
    with pytest.raises(budget.BudgetError, match="Timestep too small"):
        budget.simulate(DECK, NFET_MIRROR, tmp_path / "two", memo=tmp_path / "memo")
    assert len(calls) == 2
    assert not list((tmp_path / "memo").glob("*"))


@pytest.mark.parametrize("text, words", [('{"rates": [50.0', "not valid JSON"),
                                         ('{"core_seconds": 1.5}', "no field rates"),
                                         ('{"rates": [50.0]}', "no field core_seconds")])
def test_a_garbled_or_incomplete_memo_file_fails_naming_it(tmp_path, monkeypatch, text, words):
    print(f"a memo file that reads {text} fails on {words}, and ngspice doesn't run")
    calls = []
    monkeypatch.setattr(floor, "ngspice", stand_in_ngspice(calls))
    path = tmp_path / "memo" / f"{budget.memo_key(DECK, NFET_MIRROR, 0)}.json"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(budget.BudgetError, match=f"{re.escape(str(path))}: .*{words}"):
        budget.simulate(DECK, NFET_MIRROR, tmp_path / "run", memo=tmp_path / "memo")
    assert not calls


def test_a_second_identical_budget_reuses_every_run(tmp_path, monkeypatch):
    print("the nfet mirror budgeted twice: 5 runs in two processes of 1.5 s, then all 5 from the memo at no cost")
    monkeypatch.chdir(ROOT)
    calls = []
    monkeypatch.setattr(floor, "ngspice", stand_in_ngspice(calls))
    first = run_budget(tmp_path, NFET_MIRROR)
    assert (first.runs, first.reused, first.core_seconds, len(calls)) == (5, 0, 3.0, 2)
    assert "cost             3.0 core-seconds in 5 runs, 0 reused\n" in budget.report(first)
    second = run_budget(tmp_path, NFET_MIRROR)
    assert (second.runs, second.reused, second.core_seconds, len(calls)) == (5, 5, 0.0, 2)
    assert "cost             0.0 core-seconds in 5 runs, 5 reused\n" in budget.report(second)
    assert (second.f_pred, second.shares) == (first.f_pred, first.shares)
