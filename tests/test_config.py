# Run configuration tests
import re
import tomllib
from pathlib import Path

import pytest

from pileguard import cli, config, diff, kit, stacks
from pileguard.config import ConfigError
from pileguard.outputs import configuration_digest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "configs"


# Temperature range

@pytest.mark.parametrize("temperature", [-41, 126])
def test_temperature_outside_range(temperature):
    with pytest.raises(ConfigError, match=f"temperature {temperature} C is outside"):
        config.load(overrides={"temperatures": [temperature]})


def test_temperature_range_ends():
    loaded = config.load(overrides={"temperatures": [-40, 125]})
    assert loaded.temperatures == (-40.0, 125.0)


# Model file and sections

def test_absent_model_file():
    with pytest.raises(ConfigError, match=r"model file not found: .*absent\.lib\.spice"):
        config.load([CASES / "absent_model.toml"])


def test_unknown_section():
    with pytest.raises(ConfigError, match=r"unknown section 'zz' in .*sky130\.lib\.spice"):
        config.load([CASES / "unknown_section.toml"])


@pytest.mark.parametrize("name, reason", [("absent_model.toml", "model file not found"),
                                          ("unknown_section.toml", "unknown section 'zz'")])
def test_command_line_refuses(project_copy, capsys, name, reason):
    assert config.project_root() == project_copy.resolve()
    assert cli.main(["cells", "--config", str(CASES / name)]) == 2
    assert reason in capsys.readouterr().err
    assert not (project_copy / "build" / "cells" / "states.csv").exists()


# Keys, supplies and options

def test_unknown_key():
    with pytest.raises(ConfigError, match="unknown key 'temperature'"):
        config.load(overrides={"temperature": [25]})


def test_named_supplies():
    assert kit.hd_supplies() == {"nominal": pytest.approx(1.8), "reduced": pytest.approx(1.28),
                                 "highest": pytest.approx(1.95)}
    loaded = config.load(overrides={"supplies": ["nominal", "reduced"]})
    assert loaded.supplies == (kit.hd_supplies()["nominal"], kit.hd_supplies()["reduced"])


@pytest.mark.parametrize("gmin", ["1e-17", "1.01e-18", "1.00000000001e-18"])
def test_gmin_above_bound(gmin):
    with pytest.raises(ConfigError, match="gmin to 1e-18 or below"):
        config.load(overrides={"options": f"gmin={gmin} reltol=1e-4"})


def test_gmin_at_bound():
    loaded = config.load(overrides={"options": "gmin=1e-18 reltol=1e-4"})
    assert loaded.options == "gmin=1e-18 reltol=1e-4"


@pytest.mark.parametrize("options, reason", [
    ("gmin=1e-18 reltol=1e-4\n.options gmin=1e-12", r"holds '\\n'"),
    ("gmin=1e-18 reltol=1e-4\n.include /dev/null", r"holds '\\n'"),
    ("gmin=1e-18 reltol=1e-4\r.options gmin=1e-12", r"holds '\\r'"),
    ("gmin=1e-18 reltol=1e-4 ; gmin=1e-12", "holds ';'"),
    ("gmin=1e-18 reltol=1e-4 $ comment", "holds '\\$'"),
    ("GMIN=1e-12 gmin=1e-18 reltol=1e-4", "sets gmin twice"),
    ("gmin=1e-18 reltol=1e-4 RELTOL=1e-5", "sets reltol twice"),
    ("gmin=1e-18 reltol=tight", "reltol = 'tight' is not a number"),
    ("gmin=1e-18 reltol=1e-4e3", "is not a number"),
    ("gmin=1e-18 reltl=1e-4", "'reltl' is not one of the ngspice options"),
    ("gmin=1e-18 reltol", "'reltol' is not a name=value pair"),
    ("gmin=-1e-12", "gmin must be above 0"),
    ("gmin=1e-18 itl1=99.5", "itl1 must be a whole number"),
    ("reltol=1e-4", "must set gmin"),
    ("", "options is empty"),
])
def test_options_refused(options, reason):
    with pytest.raises(ConfigError, match=reason):
        config.load(overrides={"options": options})


@pytest.mark.parametrize("options, written", [("GMIN=1e-18 reltol=1e-4", "gmin=1e-18 reltol=1e-4"),
                                              ("gmin=1a reltol=1e-4", None),
                                              ("gmin=1e-21 RELTOL=1e-6 itl1=200", "gmin=1e-21 itl1=200 reltol=1e-6"),
                                              ("gmin=0.001f", "gmin=1e-18"), ("gmin=0.0011f", None)])
def test_options_in_any_case_and_scale(options, written):
    if written:
        assert config.load(overrides={"options": options}).options == written
    else:
        with pytest.raises(ConfigError):
            config.load(overrides={"options": options})


# One options line for one setting

@pytest.mark.parametrize("options, written", [
    ("gmin=1e-18 reltol=1e-4", "gmin=1e-18 reltol=1e-4"),
    ("RELTOL=1e-4 GMIN=1e-18", "gmin=1e-18 reltol=1e-4"),
    ("gmin=1e-18 reltol=0.1m", "gmin=1e-18 reltol=1e-4"),
    ("gmin=0.001f reltol=100u", "gmin=1e-18 reltol=1e-4"),
    ("gmin=1.000e-18 reltol=1e-04", "gmin=1e-18 reltol=1e-4"),
    ("itl1=2e2 gmin=1e-18 GMINSTEPS=100.0", "gmin=1e-18 gminsteps=100 itl1=200"),
    ("gmin=1e-18 reltol=2.50e-6", "gmin=1e-18 reltol=2.5e-6"),
    ("gmin=1e-18 pivrel=0.5 itl4=1k", "gmin=1e-18 itl4=1000 pivrel=5e-1"),
    ("gmin=1e-18 reltol=1.234567890123e-4", "gmin=1e-18 reltol=1.23456789e-4"),
    ("gmin=1e-18 reltol=1.2345678951e-4", "gmin=1e-18 reltol=1.234567895e-4"),
])
def test_options_written_in_one_form(options, written):
    assert config.load(overrides={"options": options}).options == written


@pytest.mark.parametrize("options", ["RELTOL=2e-3 ITL1=1000 GMIN=1e-18", "reltol=2e-3 gmin=1e-18 itl1=1000",
                                     "gmin=1e-18 itl1=1e3 reltol=2m"])
def test_options_written_alike_make_the_same_decks(options):
    plain = config.load([CASES / "quick.toml"])
    other = config.load([CASES / "quick.toml"], overrides={"options": options})
    assert diff.changed_keys(plain, other) == []
    assert configuration_digest(other) == configuration_digest(plain)
    assert [deck.text for *_, deck in stacks.plan(other)] == [deck.text for *_, deck in stacks.plan(plain)]


# Values that a deck writes alike

@pytest.mark.parametrize("name, key, given", [
    ("temps_written_alike.toml", "temperatures", "25 and 25.0000000001"),
    ("stack_temps_written_alike.toml", "stacks.temperatures", "25 and 25.0000000001"),
    ("supplies_written_alike.toml", "supplies", "'nominal' and 1.80000000001"),
])
def test_values_written_alike_refused(name, key, given):
    with pytest.raises(ConfigError) as refused:
        config.load([CASES / name])
    message = str(refused.value)
    print(message)
    assert message.startswith(f"{CASES / name}: {key} lists a value twice: a deck writes {given} alike, as ")


@pytest.mark.parametrize("key, values, kept", [("temperatures", [25, 25.00000001], (25.0, 25.00000001)),
                                               ("temperatures", [-40, 24.99999999999], (-40.0, 25.0)),
                                               ("supplies", [1.8, 1.800000001], (1.8, 1.800000001)),
                                               ("supplies", [1.2345678901234], (1.23456789,))])
def test_values_kept_as_the_deck_writes_them(key, values, kept):
    loaded = config.load(overrides={key: values})
    assert getattr(loaded, key) == kept


def test_stack_temperatures_kept_as_the_deck_writes_them():
    loaded = config.load(overrides={"stacks": {"temperatures": [24.99999999999, 100]}})
    assert loaded.stack_temperatures == (25.0, 100.0)


def test_diff_refuses_values_written_alike_before_any_deck(project_copy, capsys):
    status = cli.main(["diff", "tests/cases/configs/quick.toml", "tests/cases/configs/temps_written_alike.toml",
                       "--study", "cells"])
    error = capsys.readouterr().err
    print(error, end="")
    assert status == 2
    assert "temps_written_alike.toml: temperatures lists a value twice" in error
    assert not (project_copy / "build" / "runs").exists()


# Messages name the file and the value as given

def test_non_utf8_configuration_named(project_copy, capsys):
    with pytest.raises(ConfigError, match=r"latin1\.toml: not UTF-8 text, byte 0xb0 at offset \d+"):
        config.load([CASES / "latin1.toml"])
    assert cli.main(["cells", "--config", "tests/cases/configs/latin1.toml"]) == 2
    error = capsys.readouterr().err
    print(error, end="")
    assert error.startswith("pileguard cells: error: tests/cases/configs/latin1.toml: not UTF-8 text")


def test_directory_as_configuration_named():
    with pytest.raises(ConfigError, match=f"{re.escape(str(CASES))} is a directory, not a configuration file"):
        config.load([CASES])


def test_temperature_shown_as_given():
    name = CASES / "temp_125_0000001C.toml"
    with pytest.raises(ConfigError) as refused:
        config.load([name])
    assert str(refused.value) == f"{name}: temperatures: temperature 125.0000001 C is outside -40 to 125 C"


def test_signoff_options():
    signoff = tomllib.loads((ROOT / "signoff" / "pileguard.toml").read_text())
    default = tomllib.loads((ROOT / "configs" / "default.toml").read_text())
    assert signoff["spice"]["options"] == default["options"]


# Supplies up to the highest hd nom_voltage

def test_supply_at_highest():
    assert config.load(overrides={"supplies": [1.95]}).supplies == (1.95,)


@pytest.mark.parametrize("supply", [1.96, 5.0, 0, -1.8, 1.9500000001])
def test_supply_refused(supply):
    with pytest.raises(ConfigError, match=f"supply {supply!r} V is outside 0 to 1.95 V"):
        config.load(overrides={"supplies": [supply]})


# Lists of names

@pytest.mark.parametrize("cells, reason", [([], "cells must be a non-empty list"),
                                           (["inv_1", "inv_1"], "cells lists inv_1 twice"),
                                           (["inv_1", "nand9_1"], "cell 'nand9_1' is not described"),
                                           (["inv_1 nand2_1"], "not a plain name"),
                                           ("inv_1", "cells must be a non-empty list")])
def test_cells_refused(cells, reason):
    with pytest.raises(ConfigError, match=reason):
        config.load(overrides={"cells": cells})


@pytest.mark.parametrize("key, value, reason", [("sections", ["tt", "tt"], "sections lists tt twice"),
                                                ("lib_corners", ["tt_025C_1v80", "tt_025C_1v80"], "lib_corners lists"),
                                                ("devices", ["nfet_01v8", "nfet_01v8"], "devices lists nfet_01v8 twice"),
                                                ("devices", [], "devices must be a non-empty list")])
def test_other_lists_refused(key, value, reason):
    with pytest.raises(ConfigError, match=reason):
        config.load(overrides={key: value})


# Stack matrix settings

@pytest.mark.parametrize("devices, reason", [(["nokit_nfet"], "unknown device flavour 'nokit_nfet'"),
                                             (["sky130_fd_pr__nfet_01v8"], "unknown device flavour 'sky130_fd_pr__nfet_01v8'"),
                                             (["nfet_01v8", "nfet_05v0_nvt"], "unknown device flavour 'nfet_05v0_nvt'")])
def test_unknown_flavour_refused(devices, reason):
    with pytest.raises(ConfigError, match=f"{reason}; the stack matrix builds nfet_01v8, nfet_01v8_lvt"):
        config.load(overrides={"devices": devices})


@pytest.mark.parametrize("depths, reason", [([1, 0], "stacks.depths holds 0; a stack is 1 to 4 devices deep"),
                                            ([1, 5], "stacks.depths holds 5; a stack is 1 to 4 devices deep"),
                                            ([1, 2.0], "stacks.depths holds 2.0"),
                                            ([1, True], "stacks.depths holds True"),
                                            ([1, 2, 2], "stacks.depths lists a depth twice"),
                                            ([2, 3], "stacks.depths must hold 1"),
                                            ([], "stacks.depths must be a non-empty list")])
def test_depth_refused(depths, reason):
    with pytest.raises(ConfigError, match=reason):
        config.load(overrides={"stacks": {"depths": depths}})


def test_depths_in_order():
    assert config.load(overrides={"stacks": {"depths": [4, 1, 2]}}).depths == (1, 2, 4)


def test_stack_temperatures():
    assert config.load().stack_temperatures == (-40.0, 25.0, 100.0)
    with pytest.raises(ConfigError, match="stacks.temperatures: temperature -41 C is outside -40 to 125 C"):
        config.load(overrides={"stacks": {"temperatures": [-41]}})
    with pytest.raises(ConfigError, match="stacks.temperatures lists a value twice"):
        config.load(overrides={"stacks": {"temperatures": [25, 25.0]}})


def test_stack_table_keys():
    with pytest.raises(ConfigError, match=r"\[stacks\] takes only \['depths', 'temperatures'\]"):
        config.load(overrides={"stacks": {"depth": [1]}})


@pytest.mark.parametrize("count, accepted", [(2499, True), (2500, False)])
def test_device_limit(count, accepted):
    if accepted:
        assert config.load(overrides={"deck": {"max_devices": count}}).max_devices == count
    else:
        with pytest.raises(ConfigError, match="deck.max_devices = 2500: a deck must stay under 2500 devices"):
            config.load(overrides={"deck": {"max_devices": count}})


# Deck and pool settings name their key

@pytest.mark.parametrize("table, key, value", [("pool", "workers", "two"), ("pool", "workers", 0),
                                               ("pool", "workers", True), ("deck", "max_instances", 0),
                                               ("deck", "max_instances", 2.5), ("deck", "max_devices", 0)])
def test_whole_numbers_named(table, key, value):
    with pytest.raises(ConfigError, match=f"{table}.{key} must be a whole number of at least 1, not {value!r}"):
        config.load(overrides={table: {key: value}})


# Model path

def test_model_path_with_space(tmp_path):
    folder = tmp_path / "model files"
    folder.mkdir()
    (folder / "sky130.lib.spice").symlink_to(config.load().model_file)
    with pytest.raises(ConfigError, match="ngspice cannot read a path that holds a space"):
        config.load(overrides={"model_file": str(folder / "sky130.lib.spice")})


def test_relative_model_file_joined_to_root(tmp_path, monkeypatch):
    # Load the configuration from another working folder and from the root
    expected = ROOT / "tests" / "cases" / "models" / "stub_devices.lib.spice"
    for folder in (tmp_path, ROOT):
        monkeypatch.chdir(folder)
        print(f"loading from {folder}")
        loaded = config.load([CASES / "stub_devices.toml"])
        assert loaded.model_file == expected
        *_, deck = stacks.plan(loaded)[0]
        assert f"* section tt of {expected}, written out" in deck.text.splitlines()


# Imports

def test_no_import_loop():
    import ast

    import networkx as nx

    graph = nx.DiGraph()
    for path in (ROOT / "pileguard").glob("*.py"):
        graph.add_node(path.stem)
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                names = [node.module] if node.module else [alias.name for alias in node.names]
                graph.add_edges_from((path.stem, name.split(".")[0]) for name in names)
    assert nx.is_directed_acyclic_graph(graph), nx.find_cycle(graph)
