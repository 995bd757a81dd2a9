# Deck pool
import pytest

from pileguard import ngspice, pool
from pileguard.cache import Cache, deck_key
from pileguard.decks import Deck

DECK = Deck("pool-test", """* pool test deck
vsup sup 0 dc 1.8
rload sup 0 1meg
.control
op
.endc
.end
""", ("i0_i_vpwr_a_p0", "i0_i_vpb_a_p0"), ngspice.SPICEINIT)
UNCACHED = Deck("pool-test-uncached", DECK.text.replace("1meg", "2meg"), DECK.expected, ngspice.SPICEINIT)
VALUES = {"i0_i_vpwr_a_p0": 3.2606729816e-14, "i0_i_vpb_a_p0": -6.245004514e-17}


@pytest.fixture
def cache(tmp_path, monkeypatch):
    # Stop any deck that reaches the workers, so that a run cannot stand in for a cache hit
    def no_run(*args, **kwargs):
        raise AssertionError("a deck went to the workers")

    monkeypatch.setattr(pool, "Parallel", no_run)
    return Cache(tmp_path / "cache")


def store(cache, values):
    key = deck_key(DECK.text, ngspice.SPICEINIT, ngspice.version_line())
    cache.put(key, DECK.text, values)
    print(f"stored {sorted(values)} under {key[:16]}")


def test_cache_entry_with_same_keys_served(cache):
    store(cache, VALUES)
    [outcome] = pool.run_decks([DECK], cache=cache, label="pool test")
    assert outcome.cached
    assert outcome.values == VALUES


@pytest.mark.parametrize("change", ["missing", "added"])
def test_cache_entry_with_other_keys_refused(cache, change):
    values = dict(VALUES)
    if change == "missing":
        del values["i0_i_vpb_a_p0"]
    else:
        values["i0_i_vgnd_a_p0"] = VALUES["i0_i_vpwr_a_p0"]
    store(cache, values)

    # Refuse the entry before the uncached deck goes to the workers
    with pytest.raises(pool.StudyError, match="pool-test "):
        pool.run_decks([UNCACHED, DECK], cache=cache, label="pool test")


def test_dead_worker_fails_the_study(tmp_path, monkeypatch):
    from joblib.externals.loky.process_executor import TerminatedWorkerError

    def dying(*args, **kwargs):
        def results(jobs):
            raise TerminatedWorkerError("A worker process managed by the executor was unexpectedly terminated.")
            yield
        return results

    monkeypatch.setattr(pool, "Parallel", dying)
    with pytest.raises(pool.StudyError, match="a worker of the pool test decks died"):
        pool.run_decks([UNCACHED], cache=Cache(tmp_path / "cache"), label="pool test")


def test_decks_sharing_a_key_refused(cache, monkeypatch):
    # Give every deck one key, as a key that leaves out a changed line would
    monkeypatch.setattr(pool, "deck_key", lambda text, init, version, seen=None: "0" * 64)
    with pytest.raises(pool.CacheError, match="stale cache entry: decks pool-test and pool-test-uncached differ"):
        pool.run_decks([DECK, UNCACHED], cache=cache, label="pool test")


def test_identical_decks_may_share_a_key(cache):
    store(cache, VALUES)
    outcomes = pool.run_decks([DECK, DECK], cache=cache, label="pool test")
    assert [outcome.values for outcome in outcomes] == [VALUES, VALUES]
