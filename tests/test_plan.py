# Leakage deck planning
import pytest

from pileguard import cells, cli, config, states
from pileguard.pool import StudyError



def planned(max_instances, names=("inv_1", "nand2_1")):
    run = config.load(overrides={"sections": ["tt", "ff"], "cells": list(names), "deck": {"max_instances": max_instances}})
    return states.plan(run, cells.load_cells(run.cells))


def deck_cells(plan):
    """(section, part) and the cells each deck holds, with their state counts."""
    held = {}
    for section, part, instances, _ in plan:
        counts = {}
        for instance in instances:
            if instance.kind == "cell":
                counts[instance.subject] = counts.get(instance.subject, 0) + 1
        held[section, part] = counts
    return held


def test_cells_stay_whole():
    # Two reference devices leave room for four states: nand2_1 cannot join inv_1
    held = deck_cells(planned(6))
    assert held == {("tt", 0): {"inv_1": 2}, ("tt", 1): {"nand2_1": 4},
                    ("ff", 0): {"inv_1": 2}, ("ff", 1): {"nand2_1": 4}}


def test_one_deck_a_section_when_room():
    assert deck_cells(planned(8)) == {("tt", 0): {"inv_1": 2, "nand2_1": 4}, ("ff", 0): {"inv_1": 2, "nand2_1": 4}}


@pytest.mark.parametrize("max_instances, cell, room", [(5, "nand2_1", 3), (3, "inv_1", 1), (1, "inv_1", 0)])
def test_cell_larger_than_deck_refused(max_instances, cell, room):
    with pytest.raises(StudyError, match=f"cell {cell} has .* room for {room} beside 2 reference devices"):
        planned(max_instances)


def test_refused_before_any_deck_runs(project_copy, capsys):
    assert cli.main(["cells", "--config", "tests/cases/configs/tiny_decks.toml"]) == 1
    assert "cell inv_1 has 2 states" in capsys.readouterr().err
    assert not (project_copy / "build" / "runs").exists()


def test_unwritable_cache_refused_before_any_deck_runs(project_copy, tmp_path, monkeypatch, capsys):
    (tmp_path / "cache_file").write_text("")
    monkeypatch.setenv("PILEGUARD_CACHE", str(tmp_path / "cache_file"))
    assert cli.main(["cells", "--config", "tests/cases/configs/quick.toml"]) == 2
    assert "cache_file cannot be written" in capsys.readouterr().err
    assert not (project_copy / "build" / "runs").exists()
