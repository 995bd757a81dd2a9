# Twin bench
import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from pileguard import bounds, cells, cli, config, extract, kit, ngspice, twin
from conftest import corner_environment
from pileguard.decks import Deck
from pileguard.errors import ConfigError

SIX = ["inv_1", "nand2_1", "nand4_1", "nor3_1", "a21oi_1", "o211ai_1"]
RELATIVE, FLOOR = 0.05, 1e-14
CASES = Path(__file__).resolve().parent / "cases" / "decks" / "twin"


def read_figure(text):
    found = re.findall(rf"^{twin.FIGURE} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return float(found[0])


# Bound terms

@pytest.mark.parametrize("generated, reference, inside, term", [
    (1.0499e-12, 1e-12, True, "relative"),
    (1.0501e-12, 1e-12, False, "relative"),
    (0.9501e-12, 1e-12, True, "relative"),
    (0.9499e-12, 1e-12, False, "relative"),
    (109.9e-15, 100e-15, True, "floor"),
    (110.1e-15, 100e-15, False, "floor"),
    (-9.9e-15, 0.0, True, "floor"),
    (10.1e-15, 0.0, False, "floor"),
])
def test_state_error_terms(generated, reference, inside, term):
    ratio, decided = bounds.state_error(generated, reference, RELATIVE, FLOOR)
    print(f"{generated:.4g} A against {reference:.4g} A: {ratio:.4f} of the bound, by {decided}")
    assert (ratio <= 1) == inside
    assert decided == term


def test_bound_terms_meet_at_200_fa():
    assert bounds.bound(199e-15, RELATIVE, FLOOR) == (FLOOR, "floor")
    assert bounds.bound(201e-15, RELATIVE, FLOOR)[1] == "relative"
    assert bounds.bound(-201e-15, RELATIVE, FLOOR)[0] == pytest.approx(201e-15 * RELATIVE)


@pytest.mark.parametrize("generated, reference", [(math.nan, 1e-12), (1e-12, math.inf), (None, 1e-12), ("1e-12", 1e-12)])
def test_state_error_refuses_garbled_currents(generated, reference):
    with pytest.raises(ValueError, match="cannot compare"):
        bounds.state_error(generated, reference, RELATIVE, FLOOR)


@pytest.mark.parametrize("relative, floor", [(0.0, FLOOR), (RELATIVE, 0.0), (-RELATIVE, FLOOR)])
def test_state_error_refuses_a_bound_that_is_not_positive(relative, floor):
    with pytest.raises(ValueError, match="not positive"):
        bounds.state_error(1e-12, 1e-12, relative, floor)


@pytest.mark.parametrize("ratios", [(0.2, 1.3), (1.3, 0.2)])
def test_worst_in_both_orders(ratios):
    compared = [twin.Compared("nand2_1", vector, 0.0, 0.0, ratio, "floor") for vector, ratio in zip(("01", "10"), ratios)]
    assert bounds.worst(compared).ratio == 1.3


def test_worst_refuses_nothing():
    with pytest.raises(ValueError, match="nothing to judge"):
        bounds.worst([])


# Kit side

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    # Extract the six layouts once, in one magic run
    found, _ = extract.extract(SIX, tmp_path_factory.mktemp("layouts"))
    return found


@pytest.mark.parametrize("name", SIX)
def test_kit_cell_renamed(layouts, name):
    cell = cells.load_cells([name])[0]
    text = twin.renamed_kit_cell(cell, layouts[name])
    parsed = kit.parse_subckts(text)
    renamed = parsed[f"kit_{cell.full}"]
    assert list(parsed) == [f"kit_{cell.full}"]
    assert renamed.ports == cell.ports
    assert cells.matches_kit(renamed, kit.kit_cell(name))
    assert all(device.geometry is not None for device in renamed.devices)
    assert not re.search(rf"(?m)^\.subckt {kit.LIBRARY}__", text)


def test_layout_netlist_unlike_the_kit_is_refused(layouts):
    cell = cells.load_cells(["nand2_1"])[0]
    text = layouts["nand2_1"].text.replace("w=0.65 l=0.15", "w=0.65 l=0.3", 1)
    changed = extract.Extracted("nand2_1", text, kit.parse_subckts(text)[cell.full])
    with pytest.raises(ConfigError, match="does not hold the kit's devices"):
        twin.renamed_kit_cell(cell, changed)


def kit_texts(layouts, chosen):
    return {cell.name: twin.renamed_kit_cell(cell, layouts[cell.name]) for cell in chosen}


def planned(layouts, tmp_path, cap, names=SIX):
    corner = twin.corner_from(corner_environment(tmp_path, names))
    chosen = twin.netlist_cells(corner.netlist)
    return chosen, *twin.plan(chosen, corner, ngspice.SPICEINIT, kit_texts(layouts, chosen), cap)


def test_deck_renames_every_kit_subcircuit_and_gives_each_instance_its_nets(layouts, tmp_path):
    chosen, pairs, decks = planned(layouts, tmp_path, config.load().max_instances)
    assert len(pairs) == 54
    defined, instances = [], 0
    for deck in decks:
        print(f"{deck.name}: {twin.instance_count(deck.text)} instances, {len(deck.blocks)} ops")

        # Collect the subcircuits that each deck defines
        defined += re.findall(r"(?m)^\.subckt (\S+)", deck.text)

        # Check that each cell has a generated and a kit instance, and that no two instances share a net
        found = re.findall(r"(?m)^x([gk]\d+) (.*) (\S+)$", deck.text)
        instances += len(found)
        owners = {}
        for label, nodes, subckt in found:
            assert subckt.startswith("kit_") == label.startswith("k")
            for node in nodes.split():
                assert owners.setdefault(node, label) == label, f"{node} is shared by {owners[node]} and {label}"

        # Check that each source feeds the nets of its own instance alone
        for name, *nodes in re.findall(r"(?m)^v(\S+) (\S+) (\S+) dc", deck.text):
            label = name.split("_")[0]
            for node in nodes:
                if name != "sup" and node != "0":
                    assert owners.get(node, label) == label, f"source v{name} reaches {node} of {owners[node]}"
    assert sorted(defined) == sorted(f"kit_{cell.full}" for cell in chosen)
    assert instances == 12


# Cap

def test_no_deck_above_the_cap(layouts, tmp_path):
    cap = config.load().max_instances
    _, _, decks = planned(layouts, tmp_path, cap)
    counts = [twin.instance_count(deck.text) for deck in decks]
    print(f"deck.max_instances = {cap}: {len(decks)} decks of {counts} instances")
    assert counts == [8, 4]
    assert max(counts) <= cap


@pytest.mark.parametrize("cap, counts", [(2, [2] * 6), (3, [2] * 6), (5, [4, 4, 4]), (7, [6, 6])])
def test_decks_fill_to_the_cap(layouts, tmp_path, cap, counts):
    _, pairs, decks = planned(layouts, tmp_path, cap)
    found = [twin.instance_count(deck.text) for deck in decks]
    print(f"deck.max_instances = {cap}: {found}")
    assert found == counts
    assert len(pairs) == 54


def test_cap_one_below_the_largest_deck_refused(layouts, tmp_path):
    _, _, decks = planned(layouts, tmp_path, config.load().max_instances)
    largest = max(twin.instance_count(deck.text) for deck in decks)

    # Refuse the largest deck whether it comes first or last
    for ordered in (decks, decks[::-1]):
        with pytest.raises(ConfigError, match=rf"^deck twin-tt_test-0 holds {largest} instances, above "
                                              rf"deck\.max_instances = {largest - 1}$"):
            twin.check_cap(ordered, largest - 1)
    twin.check_cap(decks, largest)
    print(f"largest deck {largest} instances: refused at {largest - 1}, kept at {largest}")


def test_cap_below_one_cell_refused(layouts, tmp_path):
    with pytest.raises(ConfigError, match=r"^deck twin-tt_test-0 holds 2 instances, above deck\.max_instances = 1$"):
        planned(layouts, tmp_path, 1, ["inv_1"])


def test_bench_refuses_before_any_ngspice_run(tmp_path, monkeypatch, capsys):
    environment = corner_environment(tmp_path, ["inv_1"])
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    loaded = config.load()
    monkeypatch.setattr(twin.configmod, "load", lambda: replace(loaded, max_instances=1))

    def refused(*arguments, **keywords):
        raise AssertionError("ngspice ran a deck above the cap")

    monkeypatch.setattr(ngspice, "run", refused)
    assert cli.main(["bench", "twin"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "holds 2 instances, above deck.max_instances = 1" in error


def test_instance_count():
    # Count the top-level X lines alone, in any case
    assert twin.instance_count((CASES / "three_instances.sp").read_text()) == 3


@pytest.mark.parametrize("name, message", [("open_subckt", "leaves a subcircuit open"),
                                           ("stray_ends", "never opened")])
def test_instance_count_refuses_a_garbled_deck(name, message):
    with pytest.raises(ConfigError, match=message):
        twin.instance_count((CASES / f"{name}.sp").read_text())


def test_deck_without_instances_refused():
    empty = Deck("twin-empty", (CASES / "no_instance.sp").read_text(), (), "")
    with pytest.raises(ConfigError, match="deck twin-empty holds no instance"):
        twin.check_cap([empty], 8)


# States

def control_levels(deck):
    """{block: {source: volts}} of every source that the control block has set by alter before each op."""
    levels, found = {}, {}
    for line in deck.text.partition("\n.control\n")[2].splitlines():
        altered = re.fullmatch(r"alter (\S+) dc=(\S+)", line)
        if altered:
            levels[altered[1]] = float(altered[2])
        op = re.fullmatch(r'echo "pg op (\S+)"', line)
        if op:
            assert op[1] not in found, f"{deck.name} runs the op of {op[1]} twice"
            found[op[1]] = dict(levels)
    return found


def test_every_state_compared_exactly_once(layouts, tmp_path):
    chosen, pairs, decks = planned(layouts, tmp_path, config.load().max_instances)
    supply = 1.8

    # Pair each state of each cell once
    states = [(pair.cell.name, pair.vector) for pair in pairs]
    assert sorted(states) == sorted((cell.name, vector) for cell in chosen for vector in cell.vectors())
    assert len(set(states)) == len(states) == 54

    # Run each label's op in exactly one deck, and no op that no pair reads
    runs = {}
    for deck in decks:
        for block, levels in control_levels(deck).items():
            assert block not in runs, f"{block} runs in two decks"
            runs[block] = (deck, levels)
    labels = [label for pair in pairs for label in (pair.generated, pair.reference)]
    assert len(set(labels)) == len(labels)
    assert sorted(runs) == sorted(f"p0_{label}" for label in labels)

    # Power the instance of each op alone and set its inputs to the state
    for pair in pairs:
        for side, label in (("g", pair.generated), ("k", pair.reference)):
            deck, levels = runs[f"p0_{label}"]
            probes = dict(next(probes for name, probes in deck.blocks if name == f"p0_{label}"))
            slot = re.fullmatch(r"i\(v([gk]\d+)_vpwr\)", probes[f"{label}_i_vpwr_a_p0"])[1]
            assert slot[0] == side
            assert re.search(rf"(?m)^x{slot} .* {'kit_' if side == 'k' else ''}{pair.cell.full}$", deck.text)
            powered = [source for source, volts in levels.items() if source.endswith("_sup") and volts]
            assert powered == [f"v{slot}_sup"] and levels[f"v{slot}_sup"] == supply
            for pin, bit in pair.cell.levels(pair.vector).items():
                assert levels[f"v{slot}_in_{pin.lower()}"] == (supply if bit else 0)
    print(f"{len(pairs)} states, {len(runs)} ops in {len(decks)} decks")

    # Give compare a value for each key and get one comparison of each state
    values = {key: 1e-13 + index * 1e-18 for index, key in enumerate(key for deck in decks for key in deck.expected)}
    compared = twin.compare(pairs, values, RELATIVE, FLOOR)
    assert [(item.cell, item.vector) for item in compared] == states


def test_deck_without_the_prefix_fails_on_the_redefinition(layouts, tmp_path):
    _, _, (deck,) = planned(layouts, tmp_path, config.load().max_instances, ["inv_1"])
    plain = deck.text.replace("kit_sky130_fd_sc_hd__", "sky130_fd_sc_hd__")
    with pytest.raises(ngspice.RunError, match="subcircuit redefinition"):
        ngspice.run(plain, deck.expected, tmp_path / "plain", deck.init, deck.blocks)
    print((tmp_path / "plain" / "ngspice.log").read_text().count("redefinition"), "redefinition lines")


# Runs

def test_generated_cells_agree_with_the_kit(tmp_path, capsys):
    environment = corner_environment(tmp_path, ["inv_1", "nand2_1", "nand4_1"])
    assert twin.run(environment) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert read_figure(printed) <= 1
    assert (tmp_path / "run" / "twin" / "twin.csv").read_text().count("\n") == 1 + 2 + 4 + 16


def test_doubled_length_fails_the_bound(tmp_path, capsys):
    # The nand4_1 nfet on A at twice its length, in a copy of the generated netlist, at the hot fast corner.
    # At tt, 1.80 V and 25 C the same change moves state 0111 by under 3%, within the 10 fA floor.
    cell = cells.load_cells(["nand4_1"])[0]
    text = cells.subckt_text(cell)
    longer = text.replace("XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                          "XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3")
    assert longer != text
    environment = corner_environment(tmp_path, ["nand4_1"], section="ff", supply="1.95", temp="100",
                                     netlist_text=longer)
    assert twin.run(environment) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert read_figure(printed) > 1
    assert re.search(r"nand4_1\s+worst 0111", printed)


def test_swapped_pfet_diffusion_fails_the_bound(tmp_path, capsys):
    # The nand4_1 pfet on A with its drain and source geometry swapped, at the slow hot corner
    cell = cells.load_cells(["nand4_1"])[0]
    text = cells.subckt_text(cell)
    swapped = text.replace("XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.165 as=0.3 pd=1.33 ps=2.6",
                           "XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.3 as=0.165 pd=2.6 ps=1.33")
    assert swapped != text
    environment = corner_environment(tmp_path, ["nand4_1"], section="ss", supply="1.6", temp="100",
                                     netlist_text=swapped)
    assert twin.run(environment) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert read_figure(printed) > 1
    assert re.search(r"nand4_1\s+worst 1111", printed)


def test_failed_run_exits_non_zero(tmp_path, monkeypatch, capsys):
    environment = corner_environment(tmp_path, ["inv_1"])
    # A header that names a model section which does not exist makes ngspice fail
    header = tmp_path / "header.spice"
    header.write_text(header.read_text() + f'.lib "{config.load().model_file}" nokit\n')
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert cli.main(["bench", "twin"]) == 1
    assert "bench: error" in capsys.readouterr().err


# Inputs

@pytest.mark.parametrize("variable, value, message", [
    ("SIGNOFF_VDD", "1.8V", "not a number"),
    ("SIGNOFF_VDD", "nan", "not finite"),
    ("SIGNOFF_VDD", "2.5", "is outside 0 to 1.95 V"),
    ("SIGNOFF_TEMP", "130", "is outside -40 to 125 C"),
    ("SIGNOFF_CORNER", "tt 25", "not a plain corner name"),
    ("SIGNOFF_HEADER", "", "is not set"),
])
def test_corner_refuses_garbled_values(tmp_path, variable, value, message):
    environment = corner_environment(tmp_path, ["inv_1"])
    environment[variable] = value
    with pytest.raises(ConfigError, match=message):
        twin.corner_from(environment)


def test_corner_refuses_a_path_that_ngspice_would_cut(tmp_path):
    environment = corner_environment(tmp_path / "a b", ["inv_1"])
    with pytest.raises(ConfigError, match="space, quote"):
        twin.corner_from(environment)


def test_corner_refuses_a_missing_netlist(tmp_path):
    environment = corner_environment(tmp_path, ["inv_1"])
    environment["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    with pytest.raises(ConfigError, match="not a file"):
        twin.corner_from(environment)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "defines no subcircuit"),
    (".subckt other_cell A Y\n.ends\n", "not a cell of"),
    (".subckt sky130_fd_sc_hd__nand2_1 B A VGND VNB VPB VPWR Y\n.ends\n", "has ports"),
    ('.include "missing.sp"\n', "not found"),
])
def test_netlist_refused(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(ConfigError, match=message):
        twin.netlist_cells(path)


def test_bench_outside_signoff_is_refused(monkeypatch, capsys):
    for name in twin.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["bench", "twin"]) == 2
    assert "$SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert cli.main(["bench", "nokit"]) == 2
    assert "invalid choice" in capsys.readouterr().err
