# Deck pool: cache first, then two ngspice workers
import fcntl
import os
import sys
import time
import warnings
from contextlib import contextmanager
from dataclasses import dataclass

from joblib import Parallel, delayed
from joblib.externals.loky.process_executor import TerminatedWorkerError

from . import ngspice
from .cache import Cache, CacheError, deck_key
from .config import project_root
from .interrupt import Interrupted


class StudyError(Exception):
    """One or more decks of a study failed; names every failed deck."""


@dataclass
class Outcome:
    deck: object
    key: str
    values: dict = None
    error: str = None
    cached: bool = False
    seconds: float = 0.0


def say(text):
    print(text, file=sys.stdout, flush=True)


@contextmanager
def holding(folder):
    """Lock a run folder, waiting for any other holder, so that two studies running one deck take turns in it."""
    folder.mkdir(parents=True, exist_ok=True)
    handle = os.open(folder, os.O_RDONLY | os.O_DIRECTORY)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX)
        yield
    finally:
        os.close(handle)


def simulate(index, deck, folder):
    # Worker body: one run folder and one ngspice thread per job
    start = time.monotonic()
    try:
        with holding(folder):
            return index, ngspice.run(deck.text, deck.expected, folder, deck.init, deck.blocks), None, time.monotonic() - start
    except ngspice.RunError as error:
        return index, None, str(error), time.monotonic() - start
    except OSError as error:
        return index, None, f"cannot run ngspice: {error}", time.monotonic() - start


def stop(results):
    """Close the result generator, on which joblib kills the workers together with their ngspice runs."""
    if results is None:
        return

    # Silence joblib's warning about cancelled tasks, since an interrupted study prints one line only.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        results.close()


def run_decks(decks, workers=2, cache=None, label="decks"):
    """Values of each deck, in input order. Every deck runs before any failure is raised, except a deck without
    device geometry, which stops the study before any deck runs."""
    cache = cache or Cache()
    cache.check()
    runs = project_root() / "build" / "runs"
    version = ngspice.version_line()
    # Hash each model file once for all the decks, which are keyed before any of them runs
    seen = {}
    outcomes = [Outcome(deck, deck_key(deck.text, deck.init, version, seen)) for deck in decks]

    # Scan every deck for device geometry before any runs or is served from the cache
    scanned = {}
    for outcome in outcomes:
        if outcome.key not in scanned:
            try:
                ngspice.scan_deck(outcome.deck.text, runs / outcome.key[:16], outcome.deck.name)
                scanned[outcome.key] = None
            except ngspice.RunError as error:
                scanned[outcome.key] = str(error)
    refused = [scanned[outcome.key] for outcome in outcomes if scanned[outcome.key]]
    if refused:
        lines = "\n".join(f"  {error}" for error in refused)
        raise StudyError(f"{len(refused)} of {len(outcomes)} decks failed the geometry scan, so none ran:\n{lines}")

    # Refuse two different decks under one key, since the entry of one would be served as the other's
    first = {}
    for outcome in outcomes:
        other = first.setdefault(outcome.key, outcome)
        if (other.deck.text, other.deck.init) != (outcome.deck.text, outcome.deck.init):
            raise CacheError(f"stale cache entry: decks {other.deck.name} and {outcome.deck.name} differ and share the "
                             f"cache key {outcome.key[:16]}, so one would be served the other's values")

    # Serve what the cache holds
    for outcome in outcomes:
        stored = cache.get(outcome.key, outcome.deck.text)
        if stored is not None:
            if set(stored) != set(outcome.deck.expected):
                raise StudyError(f"cache entry of {outcome.deck.name} holds other keys than its deck prints")
            outcome.values, outcome.cached = stored, True
    waiting = [outcome for outcome in outcomes if not outcome.cached]
    count = min(workers, len(waiting))
    say(f"{label}: {len(outcomes)} decks, {len(outcomes) - len(waiting)} from the cache, {len(waiting)} to run on {count} workers")

    # Run the rest, storing each result as it arrives
    done = len(outcomes) - len(waiting)
    if waiting:
        jobs = (delayed(simulate)(index, outcome.deck, runs / outcome.key[:16])
                for index, outcome in enumerate(waiting))
        results = None
        try:
            # Dispatch a deck only to a free worker, so that none waits in a queue to start after an interrupt.
            results = Parallel(n_jobs=count, return_as="generator_unordered", pre_dispatch="n_jobs")(jobs)
            for index, values, error, seconds in results:
                outcome = waiting[index]
                outcome.values, outcome.error, outcome.seconds = values, error, seconds
                done += 1
                if error is None:
                    cache.put(outcome.key, outcome.deck.text, values)
                    say(f"  [{done}/{len(outcomes)}] {outcome.deck.name}: {len(values)} values in {seconds:.1f} s")
                else:
                    say(f"  [{done}/{len(outcomes)}] {outcome.deck.name}: FAILED after {seconds:.1f} s: {error}")
        except TerminatedWorkerError as error:
            raise StudyError(f"a worker of the {label} decks died before its deck finished ({error}); "
                             "the decks that finished are in the cache") from None
        except Interrupted as interrupted:
            # Stop the workers and their ngspice runs
            stop(results)
            interrupted.detail = f"stopped {count} workers and their ngspice runs" if count > 1 else "stopped its ngspice run"
            raise

    failed = [outcome for outcome in outcomes if outcome.error is not None]
    if failed:
        lines = "\n".join(f"  {outcome.deck.name} (run folder build/runs/{outcome.key[:16]}): {outcome.error}" for outcome in failed)
        raise StudyError(f"{len(failed)} of {len(outcomes)} decks failed:\n{lines}")
    return outcomes
