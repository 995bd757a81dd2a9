# Leakage by mechanism
import dataclasses
import math

import pandas as pd
import pytest

from conftest import QUICK
from pileguard import cells as cellmod
from pileguard import config, decks, mechanism, modelfile, ngspice, results, states
from pileguard.mechanism import MechanismError, Terminal
from pileguard.pool import StudyError

FLOOR = 1e-16


def terms(id=0.0, igidl=0.0, igisl=0.0, ibd=0.0, ibs=0.0, isub=0.0):
    return {"id": id, "igidl": igidl, "igisl": igisl, "ibd": ibd, "ibs": ibs, "isub": isub}


@pytest.fixture(scope="session")
def mechanism_run(session_cache):
    # Run the mechanism deck of inv_1 and nand2_1 at tt, 25 C and the nominal supply once per session
    quick = config.load([QUICK])
    cells = cellmod.load_cells(quick.cells)
    planned = mechanism.plan(quick, cells)
    frame, devices, tally, outcomes = mechanism.run(quick, cells, cache=session_cache)
    return quick, cells, planned, frame, devices, tally, outcomes


def state_rows(frame, subject, vector):
    rows = frame[(frame.subject == subject) & (frame.vector == vector)]
    return dict(zip(rows.quantity, rows.value))


# Bulk check

@pytest.mark.parametrize("sign", [1, -1])
def test_bulk_reading_just_inside_the_limit_passes(sign):
    # The limit is the larger of 100 aA and 1e-5 of the supply reading: 100 aA at 1 pA
    device = terms(ibd=-1e-12)
    print("bulk reading 0.99e-16 A off its terms, either side")
    assert mechanism.check_bulk(1e-12 + sign * 0.99e-16, [device], 1e-12, FLOOR, "test") < 1e-16


@pytest.mark.parametrize("sign", [1, -1])
def test_bulk_reading_just_past_the_limit_fails(sign):
    device = terms(ibd=-1e-12)
    print("bulk reading 1.01e-16 A off its terms, either side")
    with pytest.raises(MechanismError, match="past 1e-16 A"):
        mechanism.check_bulk(1e-12 + sign * 1.01e-16, [device], 1e-12, FLOOR, "test")


@pytest.mark.parametrize("sign", [1, -1])
def test_bulk_limit_follows_the_supply_reading(sign):
    # At 1 nA the limit is 1e-5 of it, 10 fA
    device = terms(ibd=-1e-9)
    assert mechanism.check_bulk(1e-9 + sign * 0.99e-14, [device], 1e-9, FLOOR, "test") > 0
    with pytest.raises(MechanismError):
        mechanism.check_bulk(1e-9 + sign * 1.01e-14, [device], 1e-9, FLOOR, "test")


def test_bulk_sum_takes_every_term_with_its_sign():
    device = terms(id=5.0, igidl=1.0, igisl=2.0, ibd=-3.0, ibs=-4.0, isub=0.5)
    assert mechanism.bulk_sum(device) == 10.5


@pytest.mark.parametrize("reading", [math.nan, math.inf, "1e-12", None])
def test_garbled_bulk_reading_is_refused(reading):
    with pytest.raises(MechanismError, match="not a finite number"):
        mechanism.check_bulk(reading, [terms()], 1e-12, FLOOR, "test")


def test_bulk_check_without_terms_is_refused():
    with pytest.raises(MechanismError, match="no device terms"):
        mechanism.check_bulk(1e-12, [], 1e-12, FLOOR, "test")


# Gate terms

def test_gate_terms_of_zero_pass():
    mechanism.check_gate({"igs": 0.0, "igd": 0.0, "igb": 0.0}, "test")


@pytest.mark.parametrize("value", [1e-18, -1e-18])
def test_gate_term_of_one_attoampere_fails(value):
    print(f"gate term {value:g} A")
    with pytest.raises(MechanismError, match="must read 0"):
        mechanism.check_gate({"igs": 0.0, "igd": value, "igb": 0.0}, "test")


def test_garbled_gate_term_fails():
    with pytest.raises(MechanismError, match="not a finite number"):
        mechanism.check_gate({"igs": "0"}, "test")


# Device terms from a deck

def test_missing_term_is_refused():
    values = {f"xn0_{term}": 0.0 for term in mechanism.TERMS if term != "isub"}
    with pytest.raises(MechanismError, match="printed no xn0_isub"):
        mechanism.device_terms(values, "XN0", "test")


def test_garbled_term_is_refused():
    values = {f"xn0_{term}": 0.0 for term in mechanism.TERMS}
    values["xn0_ibd"] = math.nan
    with pytest.raises(MechanismError, match="XN0: term ibd reads nan"):
        mechanism.device_terms(values, "XN0", "test")


@pytest.mark.parametrize("wrong, found", [("id", "ids"), ("ibd", "ibdx")])
def test_mechanism_deck_with_a_term_ngspice_lacks_fails(mechanism_run, tmp_path, wrong, found):
    # ngspice loses the whole print line of a parameter it does not know, so every key of the line goes missing
    quick, cells, planned, *_ = mechanism_run
    deck = planned[0][-1]
    text = deck.text.replace(f"msky130_fd_pr__nfet_01v8[{wrong}]", f"msky130_fd_pr__nfet_01v8[{found}]", 1)
    assert text != deck.text
    print(f"asking for {found} in place of {wrong}")
    with pytest.raises(ngspice.RunError, match="missing"):
        ngspice.run(text, deck.expected, tmp_path / "run", deck.init, deck.blocks)


def test_mechanism_deck_log_with_a_garbled_term_fails(mechanism_run):
    quick, cells, planned, *_ = mechanism_run
    deck = planned[0][-1]
    name, probes = deck.blocks[0]
    lines = [f"pg op {name}", f"pg block {name}"]
    lines += [f"{expression} = {'abc' if k == 5 else '1.0e-15'}" for k, (_, expression) in enumerate(probes)]
    lines.append(f"pg end {name}")
    expected = [key for key, _ in probes]
    with pytest.raises(ngspice.RunError):
        ngspice.parse_log("\n".join(lines) + "\n", expected, 0, (deck.blocks[0],))


# Split of a state

def nfet_pair():
    # Two off nfets in series from Y to VGND under an on pfet from VPWR to Y
    return [Terminal("P", "p", "Y", "VPWR", True), Terminal("A", "n", "Y", "n1", False),
            Terminal("B", "n", "n1", "VGND", False)]


def test_split_takes_the_channel_at_the_supply_and_the_terms_it_feeds():
    voltages = {"VPWR": 1.8, "Y": 1.8, "n1": 0.1, "VGND": 0.0}
    found = {"P": terms(id=1e-12, ibd=-1e-20), "A": terms(id=3e-15, ibd=-2e-16, ibs=-5e-17, isub=1e-17),
             "B": terms(id=2.9e-15, ibd=-4e-17)}
    totals, crossing = mechanism.split(nfet_pair(), found, voltages, "VPWR")
    assert crossing == ["A"]
    assert totals["i_channel_a"] == 3e-15
    # Only A's drain sits on the supply side; its source and B lie below it and are fed by its channel
    assert totals["i_junction_a"] == 2e-16
    assert totals["i_impact_a"] == 1e-17
    assert totals["i_gidl_a"] == 0.0


def test_split_of_a_pfet_counts_every_diffusion_off_the_supply_side():
    # inv_1 with A at 1: the pfet is off with its drain at Y, the nfet on
    cell = [Terminal("N", "n", "Y", "VGND", True), Terminal("P", "p", "Y", "VPWR", False)]
    voltages = {"VPWR": 1.8, "Y": 0.0, "VGND": 0.0}
    found = {"N": terms(id=1.5e-12), "P": terms(id=4.6e-15, igidl=1.5e-12, igisl=1e-30, ibd=-6.6e-16, ibs=-1e-22)}
    totals, crossing = mechanism.split(cell, found, voltages, "VPWR")
    assert crossing == ["P"]
    assert totals == {"i_channel_a": 4.6e-15, "i_gidl_a": 1.5e-12, "i_junction_a": 6.6e-16, "i_impact_a": 0.0}


def test_split_follows_a_device_in_reverse_mode():
    # An off nfet whose source sits above its drain conducts from source to drain, and BSIM4 swaps them
    cell = [Terminal("P", "p", "n1", "VPWR", True), Terminal("A", "n", "Y", "n1", False)]
    voltages = {"VPWR": 1.8, "n1": 1.8, "Y": 0.0}
    found = {"P": terms(), "A": terms(id=2e-15, ibs=-3e-16, isub=1e-17)}
    totals, crossing = mechanism.split(cell, found, voltages, "VPWR")
    assert crossing == ["A"]
    assert totals["i_channel_a"] == 2e-15
    assert totals["i_junction_a"] == 3e-16
    assert totals["i_impact_a"] == 1e-17


@pytest.mark.parametrize("offset, passes", [(0.99e-16, True), (1.01e-16, False)])
def test_split_sum_limit(offset, passes):
    totals = {"i_channel_a": 1e-12, "i_gidl_a": 0.0, "i_junction_a": 0.0, "i_impact_a": 0.0}
    for reading in (1e-12 + offset, 1e-12 - offset):
        if passes:
            mechanism.check_sum(totals, reading, FLOOR, "test")
        else:
            with pytest.raises(MechanismError, match="past"):
                mechanism.check_sum(totals, reading, FLOOR, "test")


@pytest.mark.parametrize("channel, verdict", [(1e-16, results.RESOLVED), (0.99e-16, results.BELOW)])
def test_split_terms_just_at_the_floor(channel, verdict):
    totals = {"i_channel_a": channel, "i_gidl_a": 0.0, "i_junction_a": 2e-16, "i_impact_a": 1e-17}
    judged = mechanism.judge(totals, 1e-15, results.RESOLVED, [0.5], FLOOR, 10e-6)
    assert judged["i_channel_a"] == verdict
    assert judged["i_junction_a"] == results.RESOLVED
    assert judged["i_impact_a"] == results.BELOW


def test_channel_below_resolution_under_a_small_step():
    totals = {"i_channel_a": 1e-13, "i_gidl_a": 0.0, "i_junction_a": 0.0, "i_impact_a": 0.0}
    assert mechanism.judge(totals, 1e-13, results.RESOLVED, [9.9e-6], FLOOR, 10e-6)["i_channel_a"] == results.BELOW
    assert mechanism.judge(totals, 1e-13, results.RESOLVED, [10.1e-6], FLOOR, 10e-6)["i_channel_a"] == results.RESOLVED


def test_state_below_resolution_leaves_every_term_below():
    totals = {"i_channel_a": 1e-13, "i_gidl_a": 1e-12, "i_junction_a": 1e-15, "i_impact_a": 1e-15}
    judged = mechanism.judge(totals, 1e-12, results.BELOW, [0.5], FLOOR, 10e-6)
    assert set(judged.values()) == {results.BELOW}


# Runs

def test_split_of_a_measured_state_sums_to_its_readings(mechanism_run, quick_run):
    # nand2_1 at 00, tt, 1.80 V, 25 C: the four terms added up here
    _, cells, planned, frame, *_ = mechanism_run
    split = state_rows(frame, "nand2_1", "00")
    total = split["i_channel_a"] + split["i_gidl_a"] + split["i_junction_a"] + split["i_impact_a"]
    _, _, states_frame, _ = quick_run
    reading = state_rows(states_frame, "nand2_1", "00")
    print(f"split sums to {total:.6g} A; rail reads {reading['i_rail_a']:.6g} A, supply {reading['i_leak_a']:.6g} A")
    assert abs(total - reading["i_rail_a"]) <= 1e-5 * reading["i_rail_a"]
    assert abs(total - reading["i_leak_a"]) <= max(1e-16, states.READING_SHARE * reading["i_leak_a"])
    # The channel is the off A nfet at Y, most of the state's current at 25 C
    assert 0.5 * total < split["i_channel_a"] < total


def test_mechanism_deck_reads_what_the_cells_deck_reads(mechanism_run, quick_run):
    # Both decks hold the same circuit and options, and ngspice solves each op afresh
    _, _, planned, *_ , outcomes = mechanism_run
    _, _, _, cell_outcomes = quick_run
    values, cell_values = outcomes[0].values, cell_outcomes[0].values
    shared = [key for key in cell_values if key in values]
    assert len(shared) > 20
    assert all(values[key] == cell_values[key] for key in shared)


def test_gidl_of_inv_1_equals_a_one_device_deck(mechanism_run, tmp_path):
    # inv_1 with A at 1, tt, 1.80 V, 25 C: its pfet_01v8_hvt is off with its drain at 0 V, so the state's GIDL is
    # that device's igidl, measured again here in a deck of one device
    quick, cells, _, frame, *_ = mechanism_run
    inv = next(cell for cell in cells if cell.name == "inv_1")
    pfet = next(device for device in inv.devices if device.polarity == "p")
    text = "\n".join([
        "* one off pfet_01v8_hvt, drain at 0 V",
        modelfile.section_text(quick.model_file, "tt"),
        f".options {quick.options}",
        "vsup sup 0 dc 1.8",
        f"xp 0 sup sup sup {pfet.model} w={pfet.w:g} l={pfet.l:g} {pfet.geometry.words()}",
        ".control", "option temp=25", *decks.block("p0", [("m_igidl", "@m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl]")])[0],
        ".endc", ".end"])
    probe = ("m_igidl", "@m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl]")
    alone = ngspice.run(text, ["m_igidl"], tmp_path / "one", quick.spiceinit(), (("p0", (probe,)),))["m_igidl"]
    in_cell = state_rows(frame, "inv_1", "1")["i_gidl_a"]
    print(f"GIDL of inv_1 at 1: {in_cell:.6g} A in the cell, {alone:.6g} A alone")
    assert alone > 1e-12
    assert in_cell == pytest.approx(alone, rel=0.01)


def test_gate_terms_read_zero_and_every_check_ran(mechanism_run):
    *_, tally, _ = mechanism_run
    print(dict(tally.judged), dict(tally.unjudged))
    assert tally.judged["gate terms"] == 1
    assert tally.judged["VNB bulk"] > 0 and tally.judged["split sum"] > 0
    assert not tally.problems


def test_bulk_mismatch_in_a_run_names_the_state(mechanism_run):
    quick, cells, planned, *_, outcomes = mechanism_run
    outcome = outcomes[0]
    values = dict(outcome.values)
    key = next(k for k in values if k.startswith("s0_") and k.endswith("_p0") and "i_vnb_a" in k)
    values[key] += 5e-16
    broken = type(outcome)(outcome.deck, outcome.key)
    broken.values = values
    with pytest.raises(StudyError, match=r"inv_1 state 0 at tt, 1.8 V, 25 C, VNB"):
        mechanism.analyse(quick, cells, planned, [broken])


def test_gate_term_in_a_run_fails_the_study(mechanism_run):
    quick, cells, planned, *_, outcomes = mechanism_run
    outcome = outcomes[0]
    values = dict(outcome.values)
    key = next(k for k in values if k.endswith("_gate"))
    values[key] = 1e-18
    broken = type(outcome)(outcome.deck, outcome.key)
    broken.values = values
    with pytest.raises(StudyError, match="gate term"):
        mechanism.analyse(quick, cells, planned, [broken])


def test_channel_table_one_stands_beside_the_supply_one(mechanism_run, quick_run):
    quick, cells, _, frame, *_ = mechanism_run
    whole = pd.concat([quick_run[2], frame], ignore_index=True)
    rows = states.table_one(whole, cells, mechanism.CHANNEL_TABLE)
    assert len(rows) == len(cells)
    nand2 = next(row for row in rows if row[0] == "nand2_1")
    # The channel of nand2_1 is least at 00, where two off nfets are in series; at 11 the two off pfets in parallel
    # draw within 1% of it, so the greatest Xs is a tie of both
    print(f"greatest channel Xs of nand2_1: {nand2[5]}")
    assert "00" in nand2[5][0].split(states.TIE)


def test_deck_without_its_gate_terms_fails_the_study(mechanism_run):
    quick, cells, planned, *_, outcomes = mechanism_run
    section, part, instances, points, deck = planned[0]
    name, probes = deck.blocks[0]
    stripped = dataclasses.replace(deck, blocks=((name, tuple(p for p in probes if not p[0].endswith("_gate"))),
                                                 *deck.blocks[1:]))
    with pytest.raises(StudyError, match="prints 0 gate terms, not 6"):
        mechanism.analyse(quick, cells, [(section, part, instances, points, stripped)], outcomes)
