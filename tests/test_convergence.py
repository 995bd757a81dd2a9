# Convergence sample
import itertools
import re
from pathlib import Path

import pandas
import pytest

from pileguard import cells, config, convergence, pending, results, states

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def options(text):
    """Name and value of each setting of an options line, lower-cased."""
    settings = {}
    for word in text.split():
        name, equals, value = word.partition("=")
        assert equals and value, f"option {word!r} is not NAME=VALUE"
        settings[name.lower()] = value.lower()
    return settings


def test_sample_misses_are_the_listed_rows(session_cache):
    # Main run of the sample's sections at the default grid, then the single-instance decks
    default = config.load()
    _, frame, _ = states.run(default, cache=session_cache)
    compared = convergence.run(default, frame, cache=session_cache)
    print(convergence.report(compared))
    assert compared

    # Every point outside the bound stands in signoff/pending, and every such row is still missed
    found = convergence.misses(compared)
    unlisted, stale = pending.compare(found, pending.read(PENDING), "miss:cell-convergence:")
    for key in unlisted:
        print(f"missed and not listed: {key}   {found[key]}")
    assert not unlisted and not stale, (unlisted, stale)


@pytest.mark.parametrize("main, verdict, listed", [
    (1.0040e-13, True, False), (1.0060e-13, False, True), (0.9940e-13, False, True), (5e-13, None, False)])
def test_miss_keys(main, verdict, listed):
    fine = 1e-13 if verdict is not None else 1e-17
    row = ("nand4_1", "0111", "tt", 1.8, -40.0, main, fine, convergence.within(main, fine, 0.005, 1e-16))
    assert row[-1] is verdict
    found = convergence.misses([row])
    assert ("miss:cell-convergence:nand4_1/0111:tt_n40C_1v80" in found) is listed


@pytest.mark.parametrize("main, fine, verdict", [
    (1.00499e-13, 1e-13, True), (1.00501e-13, 1e-13, False),
    (0.99501e-13, 1e-13, True), (0.99499e-13, 1e-13, False),
    (5e-13, 1e-16, None), (5e-13, 1.0001e-16, False),
])
def test_bound_edges(main, fine, verdict):
    assert convergence.within(main, fine, 0.005, 1e-16) is verdict


def test_bound_refuses_garbled_current():
    with pytest.raises(ValueError):
        convergence.within(float("nan"), 1e-13, 0.005, 1e-16)


def test_sample_decks_hold_fine_options():
    default = config.load()
    main = options(default.options)
    fine = options(convergence.FINE_OPTIONS)
    planned = convergence.plan(default, cells.load_cells(default.cells))
    assert planned
    print(f"{len(planned)} sample decks, main options {default.options}, fine options {convergence.FINE_OPTIONS}")

    # Read the options line of each planned deck
    for *_, deck in planned:
        lines = re.findall(r"(?im)^\.options\s+(.*)$", deck.text)
        assert len(lines) == 1, f"{deck.name} has {len(lines)} .options lines"
        held = options(lines[0])
        assert held == fine, deck.name
        assert float(held["gmin"]) < float(main["gmin"]), deck.name
        assert float(held["reltol"]) < float(main["reltol"]), deck.name


def test_sample_decks_take_the_resolved_points_alone():
    # A made-up main table of inv_1 at tt, in which state 0 is resolved at 25 C alone and state 1 at no point
    default = config.load()
    chosen = cells.load_cells(["inv_1"])
    rows = []
    for vector in ("0", "1"):
        for temp, supply in convergence.fine_config(default).points():
            verdict = results.RESOLVED if (vector, temp) == ("0", 25.0) else results.BELOW
            rows.append(results.row("cell", "inv_1", vector, "tt", supply, temp, "i_leak_a", 1e-14, verdict))
    frame = results.table(rows)
    planned = [entry for entry in convergence.plan(default, chosen, frame) if entry[1] == "tt"]
    [(cell, _, instances, points, only, deck)] = planned
    labels = {instance.label: instance.vector for instance in instances}
    assert sorted((labels[label], points[index]) for label, index in only) == [
        ("0", (25.0, supply)) for supply in sorted(default.supplies)]
    assert deck.text.count("\nop\n") == len(default.supplies)


@pytest.mark.parametrize("verdict, listed", [(False, True), (None, False)])
def test_unconverged_fine_op_is_a_miss(verdict, listed):
    row = ("nor3_1", "111", "tt", 1.8, -40.0, 1.5e-12, float("nan"), verdict)
    found = convergence.misses([row])
    key = "miss:cell-convergence:nor3_1/111:tt_n40C_1v80"
    assert (key in found) is listed
    if listed:
        print(found[key])
        assert "converged in no retry down to gmin=1e-23 itl1=100000" in found[key]
    text = convergence.report([row])
    print(text)
    assert ("FAIL (the fine op converged in no retry)" in text) is listed


# Input count of each default cell, from its Liberty function in cells/sky130_fd_sc_hd.toml
INPUT_COUNTS = {"inv_1": 1, "nand2_1": 2, "nand4_1": 4, "nor3_1": 3, "a21oi_1": 3, "o211ai_1": 4}


def test_sample_holds_every_tt_state_and_the_skewed_all_off_nand2():
    default = config.load()
    assert list(default.cells) == list(INPUT_COUNTS) and set(default.sections) == {"tt", "ff", "ss"}

    # Write out the sample from its rule: every state of every cell at tt, and nand2_1 00 at ff and ss
    expected = [(name, "".join(bits), "tt") for name, count in INPUT_COUNTS.items()
                for bits in itertools.product("01", repeat=count)]
    expected += [("nand2_1", "00", "ff"), ("nand2_1", "00", "ss")]
    assert len(expected) == 56

    # Compare the sample entry by entry, each once
    chosen = [(cell.name, vector, section)
              for cell, vector, section in convergence.sample(default, cells.load_cells(default.cells))]
    print(f"{len(chosen)} sample entries, {len(expected)} written out")
    print(f"missing {sorted(set(expected) - set(chosen))}, extra {sorted(set(chosen) - set(expected))}")
    assert len(chosen) == len(set(chosen)), "an entry of the sample is repeated"
    assert sorted(chosen) == sorted(expected)
    assert len(chosen) == 56
