# Leakage deck planning
import re
from pathlib import Path

import pytest

from pileguard import cells, cli, config, planning, states
from pileguard.config import ConfigError

ROOT = Path(__file__).resolve().parents[1]


def planned(max_instances, names=("inv_1", "nand2_1")):
    run = config.load(overrides={"sections": ["tt", "ff"], "cells": list(names), "deck": {"max_instances": max_instances}})
    return states.plan(run, cells.load_cells(run.cells))


def deck_cells(plan):
    """(section, part) and the cells each deck holds, with their state counts."""
    held = {}
    for section, part, instances, _, _ in plan:
        counts = {}
        for instance in instances:
            if instance.kind == "cell":
                counts[instance.subject] = counts.get(instance.subject, 0) + 1
        held[section, part] = counts
    return held


def test_cells_stay_whole():
    # Two reference devices leave room for one cell a deck
    held = deck_cells(planned(3))
    assert held == {("tt", 0): {"inv_1": 2}, ("tt", 1): {"nand2_1": 4},
                    ("ff", 0): {"inv_1": 2}, ("ff", 1): {"nand2_1": 4}}


def test_one_deck_a_section_when_room():
    assert deck_cells(planned(4)) == {("tt", 0): {"inv_1": 2, "nand2_1": 4}, ("ff", 0): {"inv_1": 2, "nand2_1": 4}}


def test_each_cell_has_one_instance():
    run = config.load(overrides={"sections": ["tt"], "cells": ["inv_1", "nand2_1"]})
    [(_, _, instances, _, deck)] = states.plan(run, cells.load_cells(run.cells))
    slots = {instance.subject: instance.slot for instance in instances if instance.kind == "cell"}
    assert all(instance.slot is slots[instance.subject] for instance in instances if instance.kind == "cell")
    assert len(re.findall(r"(?m)^xc\d+ ", deck.text)) == 2
    assert len(re.findall(r"(?m)^xc\d+ .* sky130_fd_sc_hd__nand2_1$", deck.text)) == 1


@pytest.mark.parametrize("max_instances", [2, 1])
def test_deck_without_room_for_a_cell_refused(max_instances):
    with pytest.raises(ConfigError, match=f"deck.max_instances = {max_instances} leaves no room for a cell beside 2 reference"):
        planned(max_instances)


# Refusals before any deck runs, each with exit status 2

@pytest.mark.parametrize("arguments, reason", [
    ("cells tiny_decks", "tests/cases/configs/tiny_decks.toml: deck.max_instances = 2 leaves no room for a cell"),
    ("stacks max_devices_97", "tests/cases/configs/max_devices_97.toml: deck.max_devices = 97 is less than the 98 devices "
                              "of the nfet_01v8 stacks of depths 1, 2, 3, 4"),
    ("stacks no_pfet_g5v0d10v5", r"tests/cases/configs/no_pfet_g5v0d10v5.toml: model_file \S+no_pfet_g5v0d10v5.lib.spice "
                                 "defines no sky130_fd_pr__pfet_g5v0d10v5 in section tt, and devices lists pfet_g5v0d10v5"),
    ("cells no_pfet_01v8_hvt", r"tests/cases/configs/no_pfet_01v8_hvt.toml: model_file \S+no_pfet_01v8_hvt.lib.spice defines "
                               "no sky130_fd_pr__pfet_01v8_hvt in section tt, and cell inv_1 uses it"),
    ("lib no_pfet_01v8_hvt", "and cell inv_1 uses it"),
    ("cells max_devices_97", "max_devices_97.toml: deck.max_devices = 97 is less than the 98 devices"),
    ("cells quick bogus_lib_corner", "tests/cases/configs/bogus_lib_corner.toml: lib_corners lists bogus_corner, which is "
                                     "not a corner of signoff/pileguard.limits.toml"),
    ("stacks quick bogus_lib_corner", "bogus_lib_corner.toml: lib_corners lists bogus_corner, which is not a corner"),
    ("convergence quick lib_corner_1v28", "lib_corner_1v28.toml: lib_corners lists tt_025C_1v28, which needs 1.28 V, and "
                                          "the configuration does not run it"),
    ("cells narrow_table", "tests/cases/configs/narrow_table.toml: table.max_lines = 13 is less than the 14 lines of the "
                           "starting grid"),
    ("stacks narrow_table", "narrow_table.toml: table.max_lines = 13 is less than the 14 lines"),
])
def test_refused_before_any_deck_runs(project_copy, capsys, arguments, reason):
    study, *names = arguments.split()
    command = [study]
    for name in names:
        command += ["--config", f"tests/cases/configs/{name}.toml"]
    status = cli.main(command)
    error = capsys.readouterr().err
    print(error, end="")
    assert status == 2
    assert len(error.splitlines()) == 1 and re.search(reason, error)
    assert not (project_copy / "build" / "runs").exists()


@pytest.mark.parametrize("study, after, reason", [
    ("cells", "max_devices_97", "deck.max_devices = 97 is less than the 98 devices"),
    ("stacks", "no_pfet_01v8_hvt", "and cell inv_1 uses it"),
])
def test_diff_refuses_either_study_before_any_deck_runs(project_copy, capsys, study, after, reason):
    status = cli.main(["diff", "tests/cases/configs/quick.toml", f"tests/cases/configs/{after}.toml", "--study", study])
    error = capsys.readouterr().err
    print(error, end="")
    assert status == 2
    assert f"the after configuration tests/cases/configs/{after}.toml" in error and reason in error
    assert not (project_copy / "build" / "runs").exists()


@pytest.mark.parametrize("path", sorted(str(path.relative_to(ROOT)) for path in (ROOT / "configs").rglob("*.toml")
                                  if path.name != "tolerances.toml"))
def test_shipped_configurations_plan(path):
    # Take the diff's pairs outside the characterisation rule, as the diff does
    loaded = config.load([ROOT / path], root=ROOT, characterisation=not path.startswith("configs/diff/"))
    planning.check(loaded)


def test_outside_rule_checked_by_corner_alone():
    loaded = config.load(overrides={"options": "gmin=1e-12 reltol=1e-4"}, root=ROOT, characterisation=False)
    planning.check(loaded)
    bogus = config.load(overrides={"options": "gmin=1e-12 reltol=1e-4", "lib_corners": ["bogus_corner"]}, root=ROOT,
                        characterisation=False)
    with pytest.raises(ConfigError, match="command line: lib_corners lists bogus_corner, which is not a corner"):
        planning.check(bogus)


def test_cell_flavour_missing_from_a_section_refused():
    loaded = config.load([ROOT / "tests/cases/configs/no_pfet_01v8_hvt.toml"], root=ROOT)
    with pytest.raises(ConfigError, match="defines no sky130_fd_pr__pfet_01v8_hvt in section tt, and cell inv_1 uses it"):
        states.plan(loaded, cells.load_cells(loaded.cells))
    assert loaded.sections == ("ff", "tt")

    # Every flavour of both cells defined in every section
    loaded = config.load([ROOT / "tests/cases/configs/stub_devices.toml"], root=ROOT)
    assert len(states.plan(loaded, cells.load_cells(loaded.cells))) == 1


def test_unwritable_cache_refused_before_any_deck_runs(project_copy, tmp_path, monkeypatch, capsys):
    (tmp_path / "cache_file").write_text("")
    monkeypatch.setenv("PILEGUARD_CACHE", str(tmp_path / "cache_file"))
    assert cli.main(["cells", "--config", "tests/cases/configs/quick.toml"]) == 2
    assert "cache_file cannot be written" in capsys.readouterr().err
    assert not (project_copy / "build" / "runs").exists()


def test_each_op_powers_its_own_cell_alone():
    run = config.load(overrides={"sections": ["tt"], "cells": ["inv_1", "nand2_1"]})
    [(_, _, instances, points, deck)] = states.plan(run, cells.load_cells(run.cells))
    by_label = {instance.label: instance for instance in instances}
    control = deck.text.split("\n.control\n", 1)[1].splitlines()
    powered, inputs, checked = set(), {}, 0
    for line in control:
        setting = re.fullmatch(r"alter v(c\d+)_sup dc=(\S+)", line)
        if setting:
            (powered.add if setting[2] != "0" else powered.discard)(setting[1])
        level = re.fullmatch(r"alter v(c\d+)_in_(\w+) dc=(\S+)", line)
        if level:
            inputs[level[1], level[2]] = level[3] != "0"
        op = re.fullmatch(r'echo "pg op p\d+_(s\d+)"', line)
        if op:
            state = by_label[op[1]]
            assert powered == {state.slot.label}, (line, powered)
            for pin, bit in state.slot.cell.levels(state.vector).items():
                assert inputs[state.slot.label, pin.lower()] == bool(bit), (line, pin)
            assert not any(high for (slot, _), high in inputs.items() if slot != state.slot.label), line
            checked += 1
    assert checked == 6 * len(points)
