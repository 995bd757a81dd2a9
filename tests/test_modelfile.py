# Model library walker tests
import re
import subprocess
from pathlib import Path

import pytest

from pileguard import cli, config, modelfile, ngspice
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
                                                  (".inc 'params.spice'", "params.spice", None),
                                                  ('.include "two words.spice"', "two words.spice", None)])
def test_line_that_names_a_file(line, named, section):
    match = reference(line)
    assert modelfile.named(match) == named and (match["section"] if match["kind"] == "lib" else None) == section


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


# A section written out for a deck

def test_section_written_out_with_resolved_paths(model):
    text = modelfile.section_text(model, "tt")
    print(text)
    assert text.splitlines() == [f"* section tt of {model}, written out", f".include {model.parent / 'tt.param'}",
                                 f".include {model.parent / 'devices.spice'}"]


def test_section_written_out_keeps_a_nested_lib(tmp_path):
    path = tmp_path / "outer.lib.spice"
    path.write_text(".lib tt\n.param corner_factor=1\n.lib inner.lib.spice fast\n.endl tt\n")
    assert modelfile.section_text(path, "tt").splitlines()[1:] == [
        ".param corner_factor=1", f".lib {tmp_path / 'inner.lib.spice'} fast"]


@pytest.mark.parametrize("line", [".control", ".end", ".options gmin=1e-12", ".temp 27", ".endc"])
def test_section_line_that_steers_the_deck_refused(tmp_path, line):
    path = tmp_path / "steer.lib.spice"
    path.write_text(f".lib tt\n.param corner_factor=1\n{line}\n.endl tt\n")
    with pytest.raises(modelfile.ModelFileError, match=rf"section tt of .* holds '{re.escape(line)}', which would steer the deck"):
        modelfile.section_text(path, "tt")


def test_section_path_with_a_space_refused(tmp_path):
    path = tmp_path / "spaced.lib.spice"
    path.write_text('.lib tt\n.include "a b.spice"\n.endl tt\n')
    with pytest.raises(modelfile.ModelFileError, match=r"a path that a deck cannot carry"):
        modelfile.section_text(path, "tt")


def test_written_out_section_reads_as_the_lib_line(tmp_path):
    # The kit's tt section through its .lib line and written out give the same op to every printed digit
    model_file = config.load().model_file
    body = ("vsup d 0 dc 1.8\nxm1 d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88\n"
            ".control\nop\nprint i(vsup)\n.endc\n.end\n")
    readings = {}
    for name, models in (("lib", f'.lib "{model_file}" tt'), ("written", modelfile.section_text(model_file, "tt"))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "deck.sp").write_text(f"* off nfet\n{models}\n.options gmin=1e-18\n{body}")
        (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
        readings[name] = re.findall(r"(?m)^i\(vsup\) = (\S+)$", done.stdout)
        print(name, readings[name])
    assert readings["lib"] and readings["lib"] == readings["written"]
