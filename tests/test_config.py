# Run configuration tests
import shutil
import tomllib
from pathlib import Path

import pytest

from pileguard import cli, config, kit
from pileguard.config import ConfigError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "configs"


@pytest.fixture
def project(tmp_path, monkeypatch):
    # Copy the project's configuration so that a run writes only here
    for folder in ("configs", "cells", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    monkeypatch.chdir(tmp_path)
    return tmp_path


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
def test_command_line_refuses(project, capsys, name, reason):
    assert config.project_root() == project.resolve()
    assert cli.main(["cells", "--config", str(CASES / name)]) == 2
    assert reason in capsys.readouterr().err
    assert not (project / "build" / "cells" / "states.csv").exists()


# Keys, supplies and options

def test_unknown_key():
    with pytest.raises(ConfigError, match="unknown key 'temperature'"):
        config.load(overrides={"temperature": [25]})


def test_named_supplies():
    assert kit.hd_supplies() == {"nominal": pytest.approx(1.8), "reduced": pytest.approx(1.28)}
    loaded = config.load(overrides={"supplies": ["nominal", "reduced"]})
    assert loaded.supplies == (kit.hd_supplies()["nominal"], kit.hd_supplies()["reduced"])


@pytest.mark.parametrize("gmin", ["1e-17", "1.01e-18"])
def test_gmin_above_bound(gmin):
    with pytest.raises(ConfigError, match="gmin to 1e-18 or below"):
        config.load(overrides={"options": f"gmin={gmin} reltol=1e-4"})


def test_gmin_at_bound():
    loaded = config.load(overrides={"options": "gmin=1e-18 reltol=1e-4"})
    assert loaded.options == "gmin=1e-18 reltol=1e-4"


def test_signoff_options():
    signoff = tomllib.loads((ROOT / "signoff" / "pileguard.toml").read_text())
    default = tomllib.loads((ROOT / "configs" / "default.toml").read_text())
    assert signoff["spice"]["options"] == default["options"]
