# Study outputs and the configuration digest
import re
import pytest

from pileguard import cli, config, liberty, results
from pileguard.outputs import Outputs, configuration_digest

OUTPUTS = ("build/cells/states.csv", "build/cells/report.txt", "build/cells/sky130_fd_sc_hd__inv_1.sp",
           "build/verilog/sky130_fd_sc_hd__inv_1.v", "build/lib/pincap.csv", "build/lib/pileguard_tt_025C_1v80.lib")


@pytest.fixture
def project(project_copy):
    # Put outputs of an earlier run in place
    for name in OUTPUTS:
        (project_copy / name).parent.mkdir(parents=True, exist_ok=True)
        (project_copy / name).write_text("from an earlier run\n")
    return project_copy


def left_over(root):
    return sorted(str(path.relative_to(root)) for folder in ("cells", "verilog", "lib", ".staging")
                  for path in (root / "build" / folder).rglob("*") if path.is_file())


def test_failed_decks_leave_no_outputs(project, capsys):
    print("running lib on a model library whose devices are stubs around a model that does not exist")
    assert cli.main(["lib", "--config", "tests/cases/configs/stub_devices.toml"]) == 1
    error = capsys.readouterr().err
    assert "1 of 1 decks failed" in error and "cells-tt-0" in error
    assert left_over(project) == []


def test_refused_configuration_leaves_no_outputs(project, capsys):
    assert cli.main(["lib", "--config", "tests/cases/configs/no_cells.toml"]) == 2
    assert "cells must be a non-empty list" in capsys.readouterr().err
    assert left_over(project) == []


def test_empty_lib_corners_refused(project, capsys, tmp_path):
    assert cli.main(["lib", "--config", "tests/cases/configs/quick.toml", "--config",
                     "tests/cases/configs/no_lib_corners.toml"]) == 2
    assert "lib_corners is empty" in capsys.readouterr().err
    assert left_over(project) == []


# Command lines that argparse refuses

@pytest.mark.parametrize("arguments, owned, message", [
    ("diff tests/cases/configs/quick.toml tests/cases/configs/quick.toml --study lib", ("diff",),
     "pileguard diff: error: argument --study: invalid choice: 'lib' (choose from 'cells', 'stacks')"),
    ("stacks --confg x.toml", ("stacks",), "pileguard stacks: error: unrecognized arguments: --confg x.toml"),
    ("lib --config", ("cells", "verilog", "lib"), "pileguard lib: error: argument --config: expected one argument"),
    ("diff tests/cases/configs/quick.toml", ("diff",),
     "pileguard diff: error: the following arguments are required: AFTER.toml"),
])
def test_refused_command_line_removes_the_study_outputs(project_copy, capsys, arguments, owned, message):
    for name in owned:
        (project_copy / "build" / name).mkdir(parents=True)
        (project_copy / "build" / name / "report.txt").write_text("from an earlier run\n")
    (project_copy / "build" / "kept").mkdir()
    status = cli.main(arguments.split())
    error = capsys.readouterr().err
    print(error, end="")
    assert status == 2
    assert error.splitlines() == [message]
    assert [name for name in owned if (project_copy / "build" / name).exists()] == []
    assert (project_copy / "build" / "kept").is_dir()
    assert not (project_copy / "build" / ".staging").exists()


def test_unknown_study_refused(project_copy, capsys):
    assert cli.main(["stack", "--config", "x.toml"]) == 2
    error = capsys.readouterr().err
    print(error, end="")
    assert len(error.splitlines()) == 1 and error.startswith("pileguard: error: argument STUDY: invalid choice: 'stack'")


@pytest.mark.parametrize("arguments", ["--help", "diff --help", "stacks -h"])
def test_help_removes_nothing(project_copy, capsys, arguments):
    for name in ("diff", "stacks"):
        (project_copy / "build" / name).mkdir(parents=True)
    with pytest.raises(SystemExit) as stopped:
        cli.main(arguments.split())
    assert stopped.value.code == 0
    assert "usage: pileguard" in capsys.readouterr().out
    assert (project_copy / "build" / "diff").is_dir() and (project_copy / "build" / "stacks").is_dir()


def test_exception_inside_study_leaves_no_outputs(tmp_path):
    with pytest.raises(KeyboardInterrupt):
        with Outputs("cells", ("cells",), tmp_path) as outputs:
            (outputs.folder("cells") / "states.csv").write_text("half written\n")
            raise KeyboardInterrupt
    assert not (tmp_path / "build" / "cells").exists()
    assert not (tmp_path / "build" / ".staging").exists()


def test_outputs_replace_earlier_ones(tmp_path):
    earlier = tmp_path / "build" / "cells" / "old.csv"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("old\n")
    with Outputs("cells", ("cells",), tmp_path) as outputs:
        assert not earlier.exists()
        (outputs.folder("cells") / "states.csv").write_text("new\n")
        assert not (tmp_path / "build" / "cells" / "states.csv").exists()
    assert sorted(path.name for path in earlier.parent.iterdir()) == ["states.csv"]
    with pytest.raises(ValueError, match="build/lib is not an output"):
        with Outputs("cells", ("cells",), tmp_path) as outputs:
            outputs.folder("lib")


# Configuration digest

def test_states_carry_configuration_digest(project, quick_run, session_cache, monkeypatch):
    # Serve the decks from the session's cache, filled by quick_run
    monkeypatch.setenv("PILEGUARD_CACHE", str(session_cache.folder))
    assert cli.main(["cells", "--config", "tests/cases/configs/quick.toml"]) == 0
    digest = configuration_digest(config.load(["tests/cases/configs/quick.toml"]))
    assert re.fullmatch(r"[0-9a-f]{64}", digest)
    table = results.read(project / "build" / "cells" / "states.csv")
    assert table.attrs["header"] == [f"pileguard cells, configuration quick, sha256 {digest}"]
    assert len(table) > 0
    report = (project / "build" / "cells" / "report.txt").read_text()
    assert report.startswith(f"pileguard cells, configuration quick, sha256 {digest}\n")


@pytest.mark.parametrize("change", [{"options": "gmin=1e-18 reltol=1e-5"}, {"temperatures": [-40, 25]},
                                    {"supplies": ["nominal"]}, {"sections": ["tt", "ff"]}, {"cells": ["inv_1"]},
                                    {"devices": ["nfet_01v8"]}, {"stacks": {"depths": [1, 2]}},
                                    {"stacks": {"temperatures": [100]}}, {"deck": {"max_devices": 300}}])
def test_digest_follows_configuration(change):
    assert configuration_digest(config.load()) == configuration_digest(config.load())
    assert configuration_digest(config.load(overrides=change)) != configuration_digest(config.load())


def test_library_header_carries_digest(quick_run):
    from test_liberty import CORNER, capacitance_table

    _, chosen, frame, _ = quick_run
    text = liberty.library_text(CORNER, chosen, frame, capacitance_table(chosen), "a test", "0" * 64)
    assert f"configuration sha256 {'0' * 64}" in text.splitlines()[0]
