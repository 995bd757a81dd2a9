# Twin bench
import math
import re

import pytest

from pileguard import bounds, cells, cli, config, extract, kit, ngspice, twin
from conftest import corner_environment
from pileguard.errors import ConfigError

SIX = ["inv_1", "nand2_1", "nand4_1", "nor3_1", "a21oi_1", "o211ai_1"]
RELATIVE, FLOOR = 0.05, 1e-14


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


def test_deck_renames_every_kit_subcircuit_and_gives_each_instance_its_nets(tmp_path):
    environment = corner_environment(tmp_path, SIX)
    corner = twin.corner_from(environment)
    chosen = twin.netlist_cells(corner.netlist)
    states, deck = twin.plan(chosen, corner, ngspice.SPICEINIT)
    assert len(states) == 54

    # Every subcircuit the deck defines is a renamed kit cell
    defined = re.findall(r"(?m)^\.subckt (\S+)", deck.text)
    assert sorted(defined) == sorted(f"kit_{cell.full}" for cell in chosen)

    # Each state has a generated and a kit instance, and no net but the supply and ground is shared
    instances = re.findall(r"(?m)^x([gk]\d+) (.*) (\S+)$", deck.text)
    assert len(instances) == 108
    owners = {}
    for label, nodes, subckt in instances:
        assert subckt.startswith("kit_") == label.startswith("k")
        for node in nodes.split():
            if node not in ("sup", "0"):
                assert owners.setdefault(node, label) == label, f"{node} is shared by {owners[node]} and {label}"


def test_deck_without_the_prefix_fails_on_the_redefinition(tmp_path):
    environment = corner_environment(tmp_path, ["inv_1"])
    corner = twin.corner_from(environment)
    states, deck = twin.plan(twin.netlist_cells(corner.netlist), corner, ngspice.SPICEINIT)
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
