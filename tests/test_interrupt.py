# Interrupted study tests
import os
import signal
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path

import pytest
from conftest import copy_project

ROOT = Path(__file__).resolve().parents[1]
POLL = 0.1
START_POLLS = 200
EXIT_POLLS = 100
GONE_POLLS = 30
WATCH_POLLS = 40
KILLED_POLLS = 100
RUNNING_LINE = "to run on"
SLOW_DECK = ROOT / "tests" / "cases" / "decks" / "slow_transient.sp"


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


def wait_for_exit(process, after):
    """Poll a process until it exits, failing after EXIT_POLLS polls."""
    for _ in range(EXIT_POLLS):
        if process.poll() is not None:
            return process.returncode
        time.sleep(POLL)
    raise AssertionError(f"still running {EXIT_POLLS * POLL:.0f} s after {after}")


def stop_all(process, recorded):
    """Kill a process that a test started and every recorded process of its tree that is still alive."""
    if process.poll() is None:
        process.kill()
        process.wait(timeout=10)
    for pid, (start, _) in recorded.items():
        if alive(pid, start):
            os.kill(pid, signal.SIGKILL)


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


def command_line(pid):
    try:
        return Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace").strip()
    except (FileNotFoundError, ProcessLookupError):
        return "(ended)"


@contextmanager
def cells_study(project, label):
    """The cells study, started with an empty cache and held until both of its ngspice runs are mid-run, with every
    process under it recorded. Whatever it leaves running is killed on exit."""
    folder = project / "project"
    runs = (folder / "build" / "runs").resolve()
    out, err = project / "stdout.txt", project / "stderr.txt"
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PILEGUARD_CACHE": str(project / "cache")}
    recorded = {}

    # Start the cells study with an empty cache
    with open(out, "w") as stdout, open(err, "w") as stderr:
        study = subprocess.Popen([sys.executable, "-m", "pileguard", "cells"], cwd=folder, env=environment,
                                 stdout=stdout, stderr=stderr, stdin=subprocess.DEVNULL)
    say(f"{label}: started pileguard cells as process {study.pid}")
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
        yield study, recorded, runs
    finally:
        # Stop whatever this test started and left running
        stop_all(study, recorded)


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT], ids=["SIGTERM", "SIGINT"])
def test_interrupted_study(project, number):
    folder = project / "project"
    cache = project / "cache"
    out, err = project / "stdout.txt", project / "stderr.txt"
    with cells_study(project, signal.Signals(number).name) as (study, recorded, runs):
        # Send the signal and wait for the exit
        study.send_signal(number)
        sent = time.monotonic()
        wait_for_exit(study, "the signal")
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


def test_killed_study_leaves_no_process(project):
    with cells_study(project, "SIGKILL") as (study, recorded, runs):
        # Kill the study, which no handler sees
        recorded.update(tree(study.pid))
        study.kill()
        study.wait(timeout=10)
        say(f"killed pileguard cells, {len(recorded)} processes under it")

        # Wait for the workers, their ngspice runs and loky's helpers to end
        for count in range(1, KILLED_POLLS + 1):
            left = [pid for pid, (start, _) in recorded.items() if alive(pid, start)]
            if not left:
                break
            time.sleep(POLL)
        survivors = [f"{pid}: {command_line(pid)}" for pid in left]
        assert not survivors, f"still alive after {KILLED_POLLS} polls:\n" + "\n".join(survivors)
        say(f"all {len(recorded)} recorded processes ended within {count} polls")

        # Check for an ngspice run that started after the recording
        late = ngspice_under(runs)
        assert not late, f"ngspice still running under build/runs: {[command_line(pid) for pid in late]}"


@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM], ids=["SIGINT", "SIGTERM"])
def test_interrupted_bench_stops_its_ngspice_run(tmp_path, number):
    folder = (tmp_path / "run").resolve()
    err = tmp_path / "stderr.txt"
    name = signal.Signals(number).name

    # Run the slow deck in the main process, as a bench does, and print the line that the command line prints
    script = (
        "import sys\n"
        "from pathlib import Path\n"
        "from pileguard import ngspice\n"
        "from pileguard.interrupt import Interrupted, raising_on_signal\n"
        "with raising_on_signal():\n"
        "    try:\n"
        "        ngspice.run(Path(sys.argv[1]).read_text(), ('done',), Path(sys.argv[2]), ngspice.SPICEINIT)\n"
        "    except Interrupted as interrupted:\n"
        "        print(interrupted.line('bench'), file=sys.stderr)\n"
        "        sys.exit(interrupted.status)\n")
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    with open(err, "w") as stderr:
        bench = subprocess.Popen([sys.executable, "-c", script, str(SLOW_DECK), str(folder)], env=environment,
                                 stdout=subprocess.DEVNULL, stderr=stderr, stdin=subprocess.DEVNULL)
    say(f"{name}: started the slow deck in process {bench.pid}")
    recorded = {}
    try:
        # Wait for ngspice to run
        for _ in range(START_POLLS):
            recorded.update(tree(bench.pid))
            if ngspice_under(folder) or bench.poll() is not None:
                break
            time.sleep(POLL)
        running = ngspice_under(folder)
        assert len(running) == 1, f"expected one ngspice run, found {len(running)}; stderr:\n{err.read_text()}"
        time.sleep(0.5)
        recorded.update(tree(bench.pid))
        assert bench.poll() is None, "the deck ended before the signal"
        say(f"ngspice {running[0]} running")

        # Send the signal and wait for the exit
        bench.send_signal(number)
        wait_for_exit(bench, "the signal")
        lines = err.read_text().splitlines()
        say(f"exit status {bench.returncode}, stderr: {lines}")
        assert bench.returncode == 128 + number
        assert lines == [f"pileguard bench: interrupted by {name}; stopped its ngspice run"]

        # Check that ngspice has ended
        left = [pid for pid, (start, _) in recorded.items() if alive(pid, start)]
        assert not left, f"still alive: {[command_line(pid) for pid in left]}"
        say(f"ngspice {running[0]} ended with the bench")
    finally:
        # Stop whatever this test started and left running
        stop_all(bench, recorded)


def test_interrupted_extraction_stops_its_magic_run(tmp_path):
    folder = tmp_path / "extract"
    folder.mkdir()
    err = tmp_path / "stderr.txt"
    started = tmp_path / "magic.started"

    # Stand a magic on PATH that marks its start and waits, in place of the real one
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "magic").write_text(f"#!/bin/sh\ntouch {started}\nexec sleep 60\n")
    (binary / "magic").chmod(0o755)
    script = (
        "import sys\n"
        "from pathlib import Path\n"
        "from pileguard import extract\n"
        "from pileguard.interrupt import Interrupted, raising_on_signal\n"
        "with raising_on_signal():\n"
        "    try:\n"
        "        extract.run_magic(['inv_1'], [], Path(sys.argv[1]))\n"
        "    except Interrupted as interrupted:\n"
        "        print(interrupted.line('extract'), file=sys.stderr)\n"
        "        sys.exit(interrupted.status)\n")
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PATH": f"{binary}:{os.environ['PATH']}"}
    with open(err, "w") as stderr:
        run = subprocess.Popen([sys.executable, "-c", script, str(folder)], env=environment, stdout=subprocess.DEVNULL,
                               stderr=stderr, stdin=subprocess.DEVNULL)
    recorded = {}
    try:
        # Wait for magic to start, then interrupt
        for _ in range(START_POLLS):
            if started.exists() or run.poll() is not None:
                break
            time.sleep(POLL)
        assert started.exists() and run.poll() is None, f"magic did not start; stderr:\n{err.read_text()}"
        recorded.update(tree(run.pid))
        run.send_signal(signal.SIGINT)
        wait_for_exit(run, "the signal")
        lines = err.read_text().splitlines()
        say(f"exit status {run.returncode}, stderr: {lines}")
        assert run.returncode == 128 + signal.SIGINT
        assert lines == ["pileguard extract: interrupted by SIGINT; stopped its magic run"]
        left = [pid for pid, (start, _) in recorded.items() if alive(pid, start)]
        assert not left, f"still alive: {[command_line(pid) for pid in left]}"
    finally:
        stop_all(run, recorded)
