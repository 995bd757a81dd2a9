# Model library walker tests
from pathlib import Path

import pytest

from pileguard import cli
from pileguard.devices import FLAVOURS
from pileguard.modelfile import ModelFileError, file_digest, reference, subckt_names

ROOT = Path(__file__).resolve().parents[1]
MODELS = ROOT / "tests" / "cases" / "models"


# Lines that name another file

def test_one_word_lib_line_names_no_file():
    assert reference(".lib tt") is None
    assert reference(".LIB tt") is None


@pytest.mark.parametrize("line, named, section", [('.lib "models/all.lib.spice" tt', "models/all.lib.spice", "tt"),
                                                  (".include params.spice", "params.spice", None),
                                                  (".inc 'params.spice'", "params.spice", None)])
def test_line_that_names_a_file(line, named, section):
    match = reference(line)
    assert match[2] == named and match[3] == section


# Digest

def test_digest_follows_the_named_section(model):
    tt, ff = file_digest(str(model), "tt"), file_digest(str(model), "ff")
    (model.parent / "tt.param").write_text(".param toxe_slope = 1.01\n")
    assert file_digest(str(model), "tt") != tt
    assert file_digest(str(model), "ff") == ff


def test_model_file_including_itself(tmp_path):
    looped = tmp_path / "looped.lib.spice"
    looped.write_text('.lib tt\n.include "looped.lib.spice"\n.endl tt\n')
    with pytest.raises(ModelFileError, match="includes itself"):
        file_digest(str(looped), "tt")


# Missing files and sections

@pytest.mark.parametrize("walk", [file_digest, subckt_names])
def test_absent_model_file(tmp_path, walk):
    with pytest.raises(ModelFileError, match=r"model file not found: .*absent\.lib\.spice"):
        walk(str(tmp_path / "absent.lib.spice"), "tt")


@pytest.mark.parametrize("walk", [file_digest, subckt_names])
def test_absent_section(model, walk):
    with pytest.raises(ModelFileError, match=r"made_up\.lib\.spice has no section ss"):
        walk(str(model), "ss")


@pytest.mark.parametrize("walk", [file_digest, subckt_names])
def test_absent_included_file(walk):
    with pytest.raises(ModelFileError, match=r"model file not found: .*absent\.param"):
        walk(str(MODELS / "absent_include.lib.spice"), "tt")


def test_absent_included_file_refused_by_the_stack_matrix(project_copy, capsys):
    assert cli.main(["stacks", "--config", "tests/cases/configs/absent_include.toml"]) == 2
    error = capsys.readouterr().err
    print(error, end="")
    assert error.startswith("pileguard stacks: error: model file not found: ")
    assert "absent.param" in error
    assert not (project_copy / "build" / "runs").exists()


# Devices of a section

def test_devices_through_includes(model):
    assert subckt_names(str(model), "tt") == {"made_up_nfet"}
    assert subckt_names(str(model), "ff") == set()


def test_section_defines_only_its_own_devices():
    path = MODELS / "empty_section.lib.spice"
    print(f"section a: {sorted(subckt_names(path, 'a'))}")
    print(f"section b: {sorted(subckt_names(path, 'b'))}")
    assert subckt_names(path, "a") == {flavour.model for flavour in FLAVOURS.values()}
    assert subckt_names(path, "b") == set()
