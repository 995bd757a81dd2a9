# Deck pool: cache first, then two ngspice workers
import fcntl
import os
import sys
import time
import warnings
from contextlib import contextmanager
from dataclasses import dataclass, field

from joblib import Parallel, delayed
from joblib.externals.loky.process_executor import TerminatedWorkerError

from . import decks as deckmod
from . import ngspice
from .cache import Cache, CacheError, deck_key
from .config import project_root
from .interrupt import Interrupted, exit_with_parent


class StudyError(Exception):
    """One or more decks of a study failed; names every failed deck."""


@dataclass
class Outcome:
    """A deck's values, or its error. failed maps each block whose op failed to its reasons, and retried maps each
    block whose op was solved again alone to the options at which it converged."""
    deck: object
    key: str
    values: dict = None
    error: str = None
    cached: bool = False
    seconds: float = 0.0
    failed: dict = field(default_factory=dict)
    retried: dict = field(default_factory=dict)


def say(text):
    print(text, file=sys.stdout, flush=True)


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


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
            values = ngspice.run(deck.text, deck.expected, folder, deck.init, deck.blocks)
            return index, values, None, {}, time.monotonic() - start
    except ngspice.RunError as error:
        if error.ops_only:
            return index, error.values, str(error), error.failed, time.monotonic() - start
        return index, None, str(error), {}, time.monotonic() - start
    except OSError as error:
        return index, None, f"cannot run ngspice: {error}", {}, time.monotonic() - start


def stop(results):
    """Close the result generator, on which joblib kills the workers together with their ngspice runs."""
    if results is None:
        return

    # Silence joblib's warning about cancelled tasks, since an interrupted study prints one line only.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        results.close()


def run_decks(decks, workers=2, cache=None, label="decks", keep_failed_ops=False):
    """Values of each deck, in input order. Every deck runs before any failure is raised, except a deck without
    device geometry, which stops the study before any deck runs.

    An op that fails inside a deck that otherwise ran is solved again alone, in a deck that keeps every other line,
    first at the deck's own options, then with ten times its itl1, then with gmin ten and a hundred times smaller as
    well, each time taking the same point of the same circuit from a start of its own. Its values come from the first
    of these that converged, and outcome.retried names the options of that one. With keep_failed_ops, an op that no
    retry solved is left in outcome.failed for the caller to name, and only a deck that failed as a whole stops the
    study.
    """
    cache = cache or Cache()
    outcomes = run_pass(decks, workers, cache, label)
    for level in range(1, len(deckmod.RETRIES) + 1):
        pending = [outcome for outcome in outcomes if outcome.failed and outcome.values is not None]
        if not pending:
            break
        retries = []
        for outcome in pending:
            options = deckmod.retry_options(level, deckmod.deck_option(outcome.deck.text, "gmin"),
                                            deckmod.deck_option(outcome.deck.text, "itl1"))
            retries.append((outcome, options, deckmod.retried(outcome.deck, outcome.failed, options, level)))
        blocks = sum(len(outcome.failed) for outcome, _, _ in retries)
        gmin_factor, itl1_factor = deckmod.RETRIES[level - 1]
        changes = [f"{name} times {factor:g}" for name, factor in (("itl1", itl1_factor), ("gmin", gmin_factor))
                   if factor != 1]
        say(f"{label}: solving {counted(blocks, 'failed op')} again alone in {counted(len(retries), 'deck')}, "
            + (f"with the decks' {' and '.join(changes)}" if changes else "at the decks' own options"))
        ran = run_pass([deck for *_, deck in retries], workers, cache, f"{label} retry {level}")
        for (outcome, options, _), retry in zip(retries, ran):
            if retry.values is None:
                outcome.error = f"{outcome.error}; retry {level}: {retry.error}"
                outcome.values = None
                continue
            outcome.values.update(retry.values)
            for name in set(outcome.failed) - set(retry.failed):
                outcome.retried[name] = deckmod.described(options)
            outcome.failed = retry.failed

    failed = [outcome for outcome in outcomes if outcome.values is None or (outcome.failed and not keep_failed_ops)]
    if failed:
        lines = "\n".join(f"  {outcome.deck.name} (run folder build/runs/{outcome.key[:16]}): {outcome.error}"
                          + (f"; ops still failing after {len(deckmod.RETRIES)} retries: {', '.join(sorted(outcome.failed))}"
                             if outcome.failed else "") for outcome in failed)
        raise StudyError(f"{len(failed)} of {len(outcomes)} decks failed:\n{lines}")
    for outcome in outcomes:
        outcome.error = failure(outcome.failed)
    return outcomes


def run_pass(decks, workers, cache, label):
    """Outcomes of one pass over the decks, from the cache where it holds them; a failure is kept, not raised."""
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

    # Serve what the cache holds, with the ops that failed in it
    for outcome in outcomes:
        stored = cache.read(outcome.key, outcome.deck.text)
        if stored is not None:
            stored, failed = stored
            if set(stored) | block_keys(outcome.deck, failed) != set(outcome.deck.expected):
                raise StudyError(f"cache entry of {outcome.deck.name} holds other keys than its deck prints")
            outcome.values, outcome.cached, outcome.failed = stored, True, failed
            outcome.error = failure(failed)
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
            # Dispatch a deck only to a free worker, so that none waits in a queue to start after an interrupt, and
            # have each worker exit once the study has died, because loky's workers outlive even a SIGKILL of it.
            results = Parallel(n_jobs=count, return_as="generator_unordered", pre_dispatch="n_jobs",
                               initializer=exit_with_parent, initargs=(os.getpid(),))(jobs)
            for index, values, error, failed, seconds in results:
                outcome = waiting[index]
                outcome.values, outcome.error, outcome.failed, outcome.seconds = values, error, failed, seconds
                done += 1
                if error is None:
                    cache.put(outcome.key, outcome.deck.text, values)
                    say(f"  [{done}/{len(outcomes)}] {outcome.deck.name}: {len(values)} values in {seconds:.1f} s")
                elif failed:
                    cache.put(outcome.key, outcome.deck.text, values, failed)
                    say(f"  [{done}/{len(outcomes)}] {outcome.deck.name}: {len(values)} values in {seconds:.1f} s, "
                        f"the op of {counted(len(failed), 'block')} failed: {', '.join(sorted(failed)[:4])}"
                        + (" and more" if len(failed) > 4 else ""))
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
    return outcomes


def block_keys(deck, names):
    """The keys of the blocks in names."""
    return {key for name, probes in deck.blocks if name in names for key, _ in probes}


def failure(failed):
    """The error text of a deck whose ops failed in the blocks of failed, empty where none did."""
    return "; ".join(f"op of block {name}: {reasons[0]}" for name, reasons in failed.items()) or None
