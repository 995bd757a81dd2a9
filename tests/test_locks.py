# Two runs in one tree
import fcntl
import os
import subprocess
import sys
from pathlib import Path

import pytest

from pileguard import cli, ngspice, pool
from pileguard.decks import Deck
from pileguard.outputs import Outputs

ROOT = Path(__file__).resolve().parents[1]
QUICK = "tests/cases/configs/quick.toml"
DECK = Deck("lock-test", "* lock test deck\n.end\n", (), ngspice.SPICEINIT)
HOLDER = """
import sys
from pileguard.outputs import Outputs

with Outputs("diff", ("diff",)) as outputs:
    (outputs.folder("diff") / "report.txt").write_text("written by the first diff\\n")
    print("held", flush=True)
    sys.stdin.readline()
"""


def earlier_outputs(root, names):
    for name in names:
        (root / "build" / name).mkdir(parents=True, exist_ok=True)
        (root / "build" / name / "report.txt").write_text("from an earlier run\n")


@pytest.mark.parametrize("holder, folders, command, reason", [
    ("cells", ("cells", "verilog"), f"lib --config {QUICK}", f"build/cells is in use by pileguard cells (process {os.getpid()})"),
    ("convergence", ("cells", "verilog"), f"cells --config {QUICK}", "build/cells is in use by pileguard convergence"),
    ("lib", ("cells", "verilog", "lib"), f"convergence --config {QUICK}", "build/cells is in use by pileguard lib"),
    ("diff", ("diff",), f"diff {QUICK} {QUICK} --study cells", "another pileguard diff is running in this tree"),
])
def test_second_run_refused_while_a_lock_is_held(project_copy, capsys, holder, folders, command, reason):
    with Outputs(holder, folders) as held:
        staged = held.folder(folders[0]) / "report.txt"
        staged.write_text("staged by the run that holds the lock\n")

        # Place outputs in the folders that the second run owns and the first does not
        spare = [name for name in cli.STUDIES[command.split()[0]][1] if name not in folders]
        earlier_outputs(project_copy, spare)

        print(f"holding the locks of pileguard {holder}, running pileguard {command}")
        status = cli.main(command.split())
        error = capsys.readouterr().err
        print(error, end="")
        assert status == 2
        assert len(error.splitlines()) == 1 and reason in error
        assert staged.read_text() == "staged by the run that holds the lock\n"
        assert [name for name in spare if not (project_copy / "build" / name / "report.txt").exists()] == []
        assert not (project_copy / "build" / "runs").exists()
    assert (project_copy / "build" / folders[0] / "report.txt").read_text() == "staged by the run that holds the lock\n"


def test_second_diff_refused_in_another_process(project_copy, capsys):
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    first = subprocess.Popen([sys.executable, "-c", HOLDER], cwd=project_copy, env=environment, text=True,
                             stdin=subprocess.PIPE, stdout=subprocess.PIPE)
    try:
        assert first.stdout.readline() == "held\n", "the first diff did not take its locks"
        print(f"first diff, process {first.pid}, holds its locks; starting a second")
        status = cli.main(["diff", QUICK, QUICK, "--study", "cells"])
        error = capsys.readouterr().err
        print(error, end="")
        assert status == 2
        assert error == f"pileguard diff: error: another pileguard diff is running in this tree (process {first.pid})\n"
        assert (project_copy / "build" / ".staging" / "diff" / "diff" / "report.txt").is_file()
    finally:
        first.communicate("\n")
    assert first.returncode == 0
    assert (project_copy / "build" / "diff" / "report.txt").read_text() == "written by the first diff\n"


def test_locks_released_after_a_run(tmp_path):
    with Outputs("cells", ("cells", "verilog"), tmp_path):
        pass
    with pytest.raises(KeyboardInterrupt):
        with Outputs("lib", ("cells", "verilog", "lib"), tmp_path):
            raise KeyboardInterrupt
    with Outputs("convergence", ("cells", "verilog"), tmp_path) as outputs:
        (outputs.folder("cells") / "convergence.txt").write_text("third run\n")
    assert (tmp_path / "build" / "cells" / "convergence.txt").is_file()


def test_study_without_folders_takes_no_lock(tmp_path):
    # signoff runs the twin bench at every corner at once
    with Outputs("bench", (), tmp_path), Outputs("bench", (), tmp_path):
        assert not (tmp_path / "build").exists()
        with Outputs("cells", ("cells", "verilog"), tmp_path):
            pass


def test_worker_holds_its_run_folder_while_ngspice_runs(tmp_path, monkeypatch):
    folder = tmp_path / "runs" / "0123456789abcdef"
    folder.mkdir(parents=True)
    seen = []

    # Try the run folder's lock from within the ngspice run
    def probe(text, expected, run_folder, init, blocks=()):
        handle = os.open(run_folder, os.O_RDONLY)
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            seen.append("free")
        except BlockingIOError:
            seen.append("held")
        finally:
            os.close(handle)
        return {}

    monkeypatch.setattr(pool.ngspice, "run", probe)
    assert pool.simulate(0, DECK, folder)[1:3] == ({}, None)
    assert seen == ["held"]

    # Free again once the run is over
    handle = os.open(folder, os.O_RDONLY)
    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    os.close(handle)


@pytest.mark.parametrize("content", [b"", b"cells\n", b"cells 12 extra\n"])
def test_holder_that_wrote_no_name_refused_as_another_run(project_copy, capsys, content):
    # Hold the folder lock directly, with what a holder may have written so far
    folder = project_copy / "build" / ".locks"
    folder.mkdir(parents=True)
    handle = os.open(folder / "folder-cells.lock", os.O_RDWR | os.O_CREAT)
    try:
        os.write(handle, content)
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        assert cli.main(["cells", "--config", QUICK]) == 2
    finally:
        os.close(handle)
    assert capsys.readouterr().err == "pileguard cells: error: build/cells is in use by another run\n"
