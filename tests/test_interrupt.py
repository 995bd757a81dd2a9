# Interrupted study tests
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest
from conftest import copy_project

ROOT = Path(__file__).resolve().parents[1]
POLL = 0.1
START_POLLS = 200
EXIT_POLLS = 100
GONE_POLLS = 30
WATCH_POLLS = 40
RUNNING_LINE = "to run on"


def say(text):
    print(f"interrupt: {text}", flush=True)


def stat(pid):
    """State, parent and start time of a process, or None once it has been reaped."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except (FileNotFoundError, ProcessLookupError):
        return None
    fields = text[text.rindex(")") + 2:].split()
    return fields[0], int(fields[1]), int(fields[19])


def alive(pid, start):
    # Count a zombie as ended and a reused process id as another process.
    found = stat(pid)
    return found is not None and found[2] == start and found[0] not in "ZX"


def processes():
    table = {}
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            found = stat(entry.name)
            if found is not None:
                table[int(entry.name)] = found
    return table


def tree(root):
    """Every live descendant of root as {pid: (start time, command)}."""
    table = processes()
    children = {}
    for pid, (state, parent, start) in table.items():
        if state not in "ZX":
            children.setdefault(parent, []).append(pid)
    found, waiting = {}, list(children.get(root, []))
    while waiting:
        pid = waiting.pop()
        try:
            command = Path(f"/proc/{pid}/comm").read_text().strip()
        except (FileNotFoundError, ProcessLookupError):
            continue
        found[pid] = (table[pid][2], command)
        waiting.extend(children.get(pid, []))
    return found


def ngspice_under(folder):
    """Live ngspice processes whose working directory lies under folder."""
    found = []
    for pid, (state, _, _) in processes().items():
        if state in "ZX":
            continue
        try:
            if Path(f"/proc/{pid}/comm").read_text().strip() != "ngspice":
                continue
            directory = Path(os.readlink(f"/proc/{pid}/cwd"))
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            continue
        if directory == folder or folder in directory.parents:
            found.append(pid)
    return found


@pytest.fixture
def project(tmp_path):
    # Copy the project so that a run writes only here
    copy_project(tmp_path / "project")
    (tmp_path / "cache").mkdir()
    return tmp_path


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_interrupted_study(project, number):
    folder = project / "project"
    runs = (folder / "build" / "runs").resolve()
    cache = project / "cache"
    out, err = project / "stdout.txt", project / "stderr.txt"
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PILEGUARD_CACHE": str(cache)}
    recorded = {}

    # Start the cells study with an empty cache
    with open(out, "w") as stdout, open(err, "w") as stderr:
        study = subprocess.Popen([sys.executable, "-m", "pileguard", "cells"], cwd=folder, env=environment,
                                 stdout=stdout, stderr=stderr, stdin=subprocess.DEVNULL)
    say(f"{signal.Signals(number).name}: started pileguard cells as process {study.pid}")
    try:
        # Wait for the decks to run
        for _ in range(START_POLLS):
            if RUNNING_LINE in out.read_text() or study.poll() is not None:
                break
            time.sleep(POLL)
        assert RUNNING_LINE in out.read_text(), f"no running line; stdout:\n{out.read_text()}\nstderr:\n{err.read_text()}"
        say(out.read_text().strip().splitlines()[-1])

        # Record the workers and their ngspice runs
        for _ in range(START_POLLS):
            recorded.update(tree(study.pid))
            if len(ngspice_under(runs)) >= 2 or study.poll() is not None:
                break
            time.sleep(POLL)
        running = ngspice_under(runs)
        assert len(running) == 2, f"expected two ngspice runs, found {len(running)}"
        say(f"ngspice runs {sorted(running)} under build/runs")

        # Let ngspice get mid-run
        time.sleep(1.5)
        recorded.update(tree(study.pid))
        say(f"recorded {len(recorded)} processes: {sorted((pid, command) for pid, (_, command) in recorded.items())}")
        assert study.poll() is None, "the study ended before the signal"
        assert set(running) <= set(recorded)

        # Send the signal and wait for the exit
        study.send_signal(number)
        sent = time.monotonic()
        for _ in range(EXIT_POLLS):
            if study.poll() is not None:
                break
            time.sleep(POLL)
        assert study.poll() is not None, f"study still running {EXIT_POLLS * POLL:.0f} s after the signal"
        say(f"exit status {study.returncode} after {time.monotonic() - sent:.2f} s")

        # Check the status and the one line on standard error
        lines = err.read_text().splitlines()
        say(f"stderr: {lines}")
        assert study.returncode == 128 + number
        assert len(lines) == 1
        assert "Traceback" not in lines[0]
        assert lines[0] == (f"pileguard cells: interrupted by {signal.Signals(number).name}; "
                            "stopped 2 workers and their ngspice runs")

        # Check that every recorded process ends
        for _ in range(GONE_POLLS):
            left = [pid for pid, (start, _) in recorded.items() if alive(pid, start)]
            if not left:
                break
            time.sleep(POLL)
        assert not left, f"still alive: {[(pid, recorded[pid][1]) for pid in left]}"
        say(f"all {len(recorded)} recorded processes ended")

        # Watch for any ngspice that starts later
        for _ in range(WATCH_POLLS):
            late = ngspice_under(runs)
            assert not late, f"ngspice {late} started after the signal"
            time.sleep(POLL)
        say(f"no ngspice under build/runs over {WATCH_POLLS * POLL:.0f} s")

        # Check that the cache holds the finished decks and no partial entry
        finished = [line for line in out.read_text().splitlines() if line.lstrip().startswith("[")]
        entries = [path for path in cache.rglob("*") if path.is_file()]
        say(f"{len(finished)} decks finished before the signal, {len(entries)} cache entries")
        assert not [path for path in entries if path.suffix == ".part"]
        assert len(entries) == len([line for line in finished if "FAILED" not in line])

        # Check that the study left none of its outputs
        left_behind = [path for name in ("cells", "verilog", ".staging") for path in (folder / "build" / name).rglob("*")]
        assert not left_behind, left_behind
    finally:
        # Stop whatever this test started and left running
        if study.poll() is None:
            study.kill()
            study.wait(timeout=10)
        for pid, (start, _) in recorded.items():
            if alive(pid, start):
                os.kill(pid, signal.SIGKILL)
