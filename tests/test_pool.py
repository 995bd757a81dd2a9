# Deck pool
from types import SimpleNamespace

import pytest

from pileguard import bench, decks, ngspice, pool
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


# Ops solved again alone

def two_point_deck(options="gmin=1e-18 itl1=10000 reltol=2e-3"):
    """A deck of one resistor at two points, whose ops each print one block."""
    probe = SimpleNamespace(label="r", probes={"i_a": "i(vsup)"})
    control, blocks = decks.control([(25.0, 1.8), (100.0, 1.8)], [probe])
    text = f"* pool retry test\n.options {options}\nvsup sup 0 dc 1.8\nrload sup 0 1meg\n.control\n" \
           + "\n".join(control) + "\n.endc\n.end\n"
    return Deck("pool-retry", text, decks.block_keys(blocks), ngspice.SPICEINIT, blocks)


def test_retried_deck_keeps_the_asked_ops_alone():
    deck = two_point_deck()
    retry = decks.retried(deck, ["p1"], {"gmin": "1e-19", "itl1": "10000"}, 3)
    print(retry.text)
    assert retry.name == "pool-retry-retry3"
    assert retry.expected == ("r_i_a_p1",) and [name for name, _ in retry.blocks] == ["p1"]
    assert 'echo "pg op p0"' not in retry.text and 'echo "pg op p1"' in retry.text
    assert retry.text.count("\nop\n") == 1
    assert "option temp=25" in retry.text and "option temp=100" in retry.text
    assert ".options gmin=1e-19 itl1=10000 reltol=2e-3\n" in retry.text


def test_retried_deck_adds_an_option_its_line_leaves_out():
    retry = decks.retried(two_point_deck("gmin=1e-18 reltol=2e-3"), ["p0"], {"itl1": "1000"})
    assert ".options gmin=1e-18 reltol=2e-3 itl1=1000\n" in retry.text


def test_retried_deck_sets_options_after_an_included_header():
    deck = two_point_deck()
    bench = Deck(deck.name, deck.text.replace(".options gmin=1e-18 itl1=10000 reltol=2e-3", '.include "header.spice"'),
                 deck.expected, deck.init, deck.blocks)
    retry = decks.retried(bench, ["p0"], {"gmin": "1e-20", "itl1": "10000"})
    assert retry.text.index(".options gmin=1e-20 itl1=10000\n") > retry.text.index('.include "header.spice"')
    assert retry.text.index(".options gmin=1e-20 itl1=10000\n") < retry.text.index(".control")


@pytest.mark.parametrize("level, options", [(1, {}), (2, {"gmin": "1e-18", "itl1": "10000"}),
                                            (3, {"gmin": "1e-19", "itl1": "10000"}), (4, {"gmin": "1e-20", "itl1": "10000"})])
def test_retry_levels(level, options):
    assert decks.retry_options(level, 1e-18, 1000) == options


def test_retry_without_itl1_starts_from_ngspice_own():
    assert decks.retry_options(2, 1e-18, None)["itl1"] == "1000"


def test_retried_deck_refuses_an_unknown_block():
    with pytest.raises(ValueError, match="has no block p7"):
        decks.retried(two_point_deck(), ["p7"])


def test_retried_deck_refuses_a_deck_without_control():
    deck = two_point_deck()
    with pytest.raises(ValueError, match="has no control block"):
        decks.retried(Deck(deck.name, "* no control\n.end\n", deck.expected, deck.init, deck.blocks), ["p0"])


def fake_run(solved_at, iterations=0):
    """An ngspice.run whose op of block p1 fails unless the deck's gmin is at or below solved_at and its itl1 at or
    above iterations."""
    def run(text, expected, folder, init, blocks=()):
        gmin, itl1 = decks.deck_option(text, "gmin"), decks.deck_option(text, "itl1") or decks.ITL1
        values = {key: 1e-12 for key in expected}
        if "p1" in dict(blocks) and (gmin > solved_at or itl1 < iterations):
            raise ngspice.RunError([], {"p1": ["transient op in place of a DC operating point"]},
                                   {key: value for key, value in values.items() if not key.endswith("_p1")})
        return values
    return run


@pytest.mark.parametrize("solved_at, iterations, retried", [
    (1e-18, 0, "the deck's own options"), (1e-18, 100000, "gmin=1e-18 itl1=100000"),
    (1e-19, 0, "gmin=1e-19 itl1=100000"), (1e-20, 0, "gmin=1e-20 itl1=100000")])
def test_failed_op_solved_again_alone(tmp_path, monkeypatch, solved_at, iterations, retried):
    # One worker runs in this process, so that the stand-in for ngspice reaches it; the first run fails p1 whatever
    first = True

    def once(text, expected, folder, init, blocks=()):
        nonlocal first
        if first:
            first = False
            raise ngspice.RunError([], {"p1": ["gmin stepping failed"]}, {"r_i_a_p0": 1e-12})
        return fake_run(solved_at, iterations)(text, expected, folder, init, blocks)

    monkeypatch.setattr(ngspice, "run", once)
    [outcome] = pool.run_decks([two_point_deck()], workers=1, cache=Cache(tmp_path / "cache"), label="retry test")
    print(f"solved {outcome.retried}")
    assert outcome.values == {"r_i_a_p0": 1e-12, "r_i_a_p1": 1e-12}
    assert outcome.retried == {"p1": retried}
    assert not outcome.failed


def test_op_that_no_retry_solves_fails_the_study(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run(1e-30))
    with pytest.raises(pool.StudyError, match="ops still failing after 4 retries: p1"):
        pool.run_decks([two_point_deck()], workers=1, cache=Cache(tmp_path / "cache"), label="retry test")


def test_op_that_no_retry_solves_is_kept_on_request(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run(1e-30))
    [outcome] = pool.run_decks([two_point_deck()], workers=1, cache=Cache(tmp_path / "cache"), label="retry test",
                               keep_failed_ops=True)
    assert list(outcome.failed) == ["p1"] and outcome.values == {"r_i_a_p0": 1e-12}


def test_failed_op_served_from_the_cache(tmp_path, monkeypatch):
    # A rerun takes the failed op from the cache entry and the retries from theirs, running nothing
    cache = Cache(tmp_path / "cache")
    monkeypatch.setattr(ngspice, "run", fake_run(1e-19))
    pool.run_decks([two_point_deck()], workers=1, cache=cache, label="retry test")
    monkeypatch.setattr(pool, "Parallel", lambda *args, **kwargs: (_ for _ in ()).throw(AssertionError("ran a deck")))
    [outcome] = pool.run_decks([two_point_deck()], workers=1, cache=cache, label="retry test")
    assert outcome.cached and outcome.retried == {"p1": "gmin=1e-19 itl1=100000"}


def test_bench_solves_a_failed_op_again(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run(1e-20))
    values, retried = bench.solved(two_point_deck(), tmp_path, (1e-18, 10000), print)
    assert values == {"r_i_a_p0": 1e-12, "r_i_a_p1": 1e-12}
    assert retried == {"p1": "gmin=1e-20 itl1=100000"}


def test_bench_fails_when_no_retry_solves(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", fake_run(1e-30))
    with pytest.raises(ngspice.RunError) as raised:
        bench.solved(two_point_deck(), tmp_path, (1e-18, 10000), print)
    assert list(raised.value.failed) == ["p1"]


def test_retry_without_gmin_refused():
    assert decks.retry_options(1, None, None) == {}
    with pytest.raises(ValueError, match="set no gmin"):
        decks.retry_options(2, None, 1000)
