# ngspice runner and log parser
import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .scan import problems

# ngspice's compatibility modes that a configuration may name: the kit's recommended hsa, or none for ngspice's own
NGBEHAVIORS = ("hsa", "none")


def spiceinit(ngbehavior):
    """The .spiceinit of every run: the compatibility mode, one thread and ten printed digits."""
    if ngbehavior not in NGBEHAVIORS:
        raise ValueError(f"ngbehavior {ngbehavior!r} is not one of {', '.join(NGBEHAVIORS)}")
    mode = [] if ngbehavior == "none" else [f"set ngbehavior={ngbehavior}"]
    return "\n".join(mode + ["set ng_nomodcheck", "set num_threads=1", "set numdgt=10"]) + "\n"


# The .spiceinit of the default configuration
SPICEINIT = spiceinit("hsa")

# Lines that make a run worthless whatever ngspice's exit status. A normal ff log warns of a
# negative Eta0, so warnings as such are not refused.
FAILURES = [
    (re.compile(r"(?i)^\s*(error|fatal)\b|\berror:|\berror on line\b"), "error"),
    (re.compile(r"(?i)singular matrix"), "singular matrix"),
    (re.compile(r"(?i)time\s*step too small"), "time step too small"),
    (re.compile(r"(?i)gmin stepping failed"), "gmin stepping failed"),
    (re.compile(r"(?i)source stepping failed"), "source stepping failed"),
    (re.compile(r"(?i)transient op"), "transient op in place of a DC operating point"),
    (re.compile(r"(?i)redefinition"), "subcircuit redefinition"),
    (re.compile(r"(?i)no convergence|not converge|convergence (problem|failure)|too many iterations|iteration limit"), "convergence failure"),
    (re.compile(r"(?i)simulation\(s\) aborted|analysis aborted|interrupted"), "analysis aborted"),
    (re.compile(r"(?i)no such command|unknown command|is not a valid|unknown subckt|unknown model|could not find|undefined"), "deck not understood"),
    (re.compile(r"(?i)\bfailed!?\s*$|measure.*\bfailed\b"), "failed measurement"),
    (re.compile(r"(?i)cannot open|can't open|unable to open|no such file"), "file not found"),
]
PG_LINE = re.compile(r"^pg ([a-z][a-z0-9_]*) = (\S+)\s*$")
OP_LINE = re.compile(r"^pg op ([a-z][a-z0-9_]*)\s*$")
BLOCK_LINE = re.compile(r"^pg (block|end) ([a-z][a-z0-9_]*)\s*$")
PRINTED_LINE = re.compile(r"^(\S+) = (\S+)\s*$")


class RunError(Exception):
    """A deck whose log shows a failure.

    reasons holds every failure of the run as a whole. failed maps each block whose own op failed to its reasons,
    and values holds the values of every other block, so that the failed ops can be solved again alone.
    """

    def __init__(self, reasons, failed=None, values=None):
        self.reasons = list(reasons)
        self.failed = {name: list(found) for name, found in (failed or {}).items()}
        self.values = dict(values or {})
        shown = self.reasons + [f"op of block {name}: {found[0]}" for name, found in self.failed.items()]
        super().__init__("; ".join(shown[:6]) + (f" and {len(shown) - 6} more" if len(shown) > 6 else ""))

    @property
    def ops_only(self):
        """True when every failure lies in the op of some block, and the rest of the run stands."""
        return bool(self.failed) and not self.reasons


@functools.lru_cache(maxsize=None)
def version_line():
    if not shutil.which("ngspice"):
        raise RunError(["ngspice is not on PATH"])
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in done.stdout.splitlines():
        if re.search(r"ngspice-\d+", line):
            return line.strip()
    raise RunError([f"ngspice --version printed no version line: {done.stdout.strip()[:200]}"])


def number(raw):
    try:
        return float(raw)
    except ValueError:
        return math.nan


def parse_log(text, expected, returncode=0, blocks=()):
    """The values of a log, or RunError naming every failure rule that it breaks.

    A value is a line 'pg KEY = VALUE', or a line 'EXPRESSION = VALUE' of a block that blocks names, between
    'pg block NAME' and 'pg end NAME', whose lines must print the block's expressions in order.
    """
    reasons = []
    if returncode != 0:
        reasons.append(f"ngspice exited with status {returncode}")
    known = dict(blocks)
    values = {}
    seen = set()
    current, position = None, 0
    # The block whose op runs, from its 'pg op' line to its 'pg block' line, and the failures of each op
    solving, failed, solved = None, {}, set()

    def store(key, raw, number_of_line, line):
        value = number(raw)
        if not math.isfinite(value):
            reasons.append(f"garbled value on pg line {number_of_line}: {line.strip()[:120]}")
        elif key in values:
            reasons.append(f"key {key} printed twice (log line {number_of_line})")
        else:
            values[key] = value

    for count, line in enumerate(text.splitlines(), 1):
        for pattern, label in FAILURES:
            if pattern.search(line):
                reason = f"{label} (log line {count}: {line.strip()[:120]})"
                if solving is None:
                    reasons.append(reason)
                else:
                    failed.setdefault(solving, []).append(reason)
                break
        marker = OP_LINE.match(line)
        if marker:
            name = marker[1]
            if solving is not None or current is not None:
                reasons.append(f"op of block {name} starts inside another block (log line {count})")
            if name not in known:
                reasons.append(f"op of block {name}, which is not one of the deck's (log line {count})")
            elif name in solved:
                reasons.append(f"op of block {name} runs twice (log line {count})")
            solved.add(name)
            solving = name
            continue
        marker = BLOCK_LINE.match(line)
        if marker:
            kind, name = marker[1], marker[2]
            if kind == "block":
                if solving is None:
                    reasons.append(f"block {name} prints without a 'pg op' line of its own (log line {count})")
                elif solving != name:
                    reasons.append(f"block {name} prints after the op of block {solving} (log line {count})")
                solving = None
                if current is not None:
                    reasons.append(f"block {name} opens inside block {current} (log line {count})")
                if name not in known:
                    reasons.append(f"block {name} is not one of the deck's (log line {count})")
                elif name in seen:
                    reasons.append(f"block {name} printed twice (log line {count})")
                seen.add(name)
                current, position = name, 0 if name in known else math.inf
            else:
                if name != current:
                    reasons.append(f"end of block {name} outside it (log line {count})")
                elif name in known and position < len(known[name]):
                    reasons.append(f"block {name} printed {position} of its {len(known[name])} values")
                current = None
            continue
        if current is not None:
            probes = known.get(current, ())
            match = PRINTED_LINE.match(line)
            if not line.strip():
                continue
            if not match:
                reasons.append(f"unparsed line {count} in block {current}: {line.strip()[:120]}")
                continue
            if position == math.inf:
                continue
            if position >= len(probes):
                reasons.append(f"block {current} prints more than its {len(probes)} values (log line {count})")
                continue
            key, expression = probes[position]
            position += 1
            if match[1].lower() != expression.lower():
                # Read no further in this block, whose order is lost
                reasons.append(f"block {current} prints {match[1]} where {expression} of {key} is due (log line {count})")
                position = math.inf
                continue
            store(key, match[2], count, line)
            continue
        if line.startswith("pg"):
            match = PG_LINE.match(line)
            if not match:
                reasons.append(f"unparsed pg line {count}: {line.strip()[:120]}")
                continue
            store(match[1], match[2], count, line)
    if current is not None:
        reasons.append(f"block {current} has no end line")
    if solving is not None:
        reasons.append(f"the op of block {solving} printed no block")

    # Leave out the values of every block whose op failed
    lost = {key for name in failed for key, _ in known.get(name, ())}
    missing = [key for key in expected if key not in values and key not in lost]
    if missing:
        reasons.append(f"{len(missing)} expected keys missing, first {missing[0]}")
    unexpected = sorted(set(values) - set(expected))
    if unexpected:
        reasons.append(f"{len(unexpected)} keys not asked for, first {unexpected[0]}")
    if reasons or failed:
        raise RunError(reasons, failed, {key: values[key] for key in expected if key in values and key not in lost})
    return {key: values[key] for key in expected}


def scan_deck(text, folder, source):
    """Refuse a deck with a fet device line, in it or in a file it includes, without ad, as, pd and ps.

    Relative includes are resolved against folder, where the deck runs, and source names the deck in each reason.
    """
    reasons = problems(text, source, folder)
    if reasons:
        raise RunError(reasons)


def run(text, expected, folder, init, blocks=()):
    """Run one deck in its own folder with one thread under the .spiceinit text init, and return its values."""
    # Refuse a device without its diffusion geometry before anything is written
    folder = Path(folder)
    scan_deck(text, folder, folder / "deck.sp")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(init)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    if not shutil.which("ngspice"):
        raise RunError(["ngspice is not on PATH"])

    # Start ngspice with a parent-death signal, so that it dies with a worker killed by SIGKILL.
    from .interrupt import Interrupted, parent_death_signal

    # Write the log through ngspice's own -o, which keeps its notes in order with the printed values, so that each
    # note of a failed op lands between that op's 'pg op' and 'pg block' lines
    log_path = folder / "ngspice.log"
    log_path.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log_path.name, "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, errors="replace", stdin=subprocess.DEVNULL,
                              preexec_fn=parent_death_signal())
    except Interrupted as interrupted:
        # subprocess.run has killed and reaped ngspice before the signal reaches here
        interrupted.detail = "stopped its ngspice run"
        raise
    except subprocess.SubprocessError as error:
        raise RunError([f"ngspice not started, the parent-death signal could not be set: {error}"]) from None
    if not log_path.is_file():
        raise RunError([f"ngspice wrote no log; it printed: {(done.stdout + done.stderr).strip()[-200:]}"])
    log = log_path.read_text(errors="replace") + (f"\n{done.stderr}" if done.stderr.strip() else "")
    return parse_log(log, expected, done.returncode, blocks)
