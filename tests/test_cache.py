# Result cache tests
import pytest

import pileguard.cache
from pileguard.cache import Cache, CacheError, deck_key, expanded
from pileguard.ngspice import SPICEINIT

VERSION = "ngspice-45"
TEMPLATE = """* cache test deck
.lib "{model}" {section}
.options {options}
vsup sup 0 dc 1.8
rload sup 0 1meg
.control
option temp={temp}
alter vsup dc={supply}
op
.endc
.end
"""
VALUES = {"i0_i_vpwr_a_p0": 3.2606729816e-14, "i0_i_vpb_a_p0": -6.245004514e-17, "i0_v_out_v_p0": 1.7999999999}


@pytest.fixture
def cache(tmp_path):
    return Cache(tmp_path / "cache")


def deck(model, section="tt", options="gmin=1e-18 reltol=1e-4", temp=25, supply=1.8):
    return TEMPLATE.format(model=model, section=section, options=options, temp=temp, supply=supply)


def key(text):
    return deck_key(text, SPICEINIT, VERSION)


# Deck key

def test_unchanged_deck(model):
    assert key(deck(model)) == key(deck(model))


@pytest.mark.parametrize("change", [{"temp": 26}, {"supply": 1.28}, {"options": "gmin=1e-18 reltol=1e-6"},
                                    {"section": "ff"}], ids=["temperature", "supply", "option", "section"])
def test_changed_deck(model, change):
    assert key(deck(model, **change)) != key(deck(model))


def test_changed_model_content(model):
    before = key(deck(model))
    (model.parent / "tt.param").write_text(".param toxe_slope = 1.01\n")
    assert key(deck(model)) != before


def test_digest_after_model_line(model):
    lines = expanded(deck(model)).splitlines()
    assert lines[1].startswith(".lib ")
    assert lines[2].startswith("* sha256 ")


def test_absent_model_file(tmp_path):
    absent = tmp_path / "absent.lib.spice"
    with pytest.raises(CacheError, match=r"model file not found: .*absent\.lib\.spice"):
        key(deck(absent))


def test_absent_section(model):
    with pytest.raises(CacheError, match=r"made_up\.lib\.spice has no section ss"):
        key(deck(model, section="ss"))


# Entries

def test_put_then_get(model, cache):
    text = deck(model)
    cache.put(key(text), text, VALUES)
    assert cache.get(key(text), text) == VALUES


def test_changed_temperature_is_a_miss(model, cache):
    cache.put(key(deck(model, temp=25)), deck(model, temp=25), VALUES)
    assert cache.get(key(deck(model, temp=26)), deck(model, temp=26)) is None


def test_stale_entry(model, cache):
    stored = deck(model, temp=25)
    cache.put(key(stored), stored, VALUES)
    with pytest.raises(CacheError, match="stale") as raised:
        cache.get(key(stored), deck(model, temp=26))
    assert "-option temp=25\n+option temp=26" in str(raised.value)


def test_interrupted_write(model, cache, monkeypatch):
    def interrupt(*arguments):
        raise KeyboardInterrupt

    text = deck(model)
    monkeypatch.setattr(pileguard.cache.os, "replace", interrupt)
    with pytest.raises(KeyboardInterrupt):
        cache.put(key(text), text, VALUES)
    path = cache.path(key(text))
    assert not path.exists()
    assert list(path.parent.iterdir()) == []


@pytest.mark.parametrize("content", ['{"deck": "* cache test', "not json", ""])
def test_garbled_entry(model, cache, content):
    text = deck(model)
    path = cache.path(key(text))
    path.parent.mkdir(parents=True)
    path.write_text(content)
    with pytest.raises(CacheError, match="unreadable cache entry"):
        cache.get(key(text), text)


# Damaged entries name their file

@pytest.mark.parametrize("entry, reason", [
    ({"deck": None, "values": {}}, "its deck is not text"),
    ({"values": {"i0_i_vpwr_a_p0": 1e-14}}, "not an object of deck and values"),
    ([1, 2], "not an object of deck and values"),
    ({"deck": "DECK", "values": [1e-14, 2e-14]}, "not a table of names and numbers"),
    ({"deck": "DECK", "values": {}}, "not a table of names and numbers"),
    ({"deck": "DECK", "values": {"i0_i_vpwr_a_p0": "garbage"}}, "value i0_i_vpwr_a_p0 is 'garbage'"),
    ({"deck": "DECK", "values": {"i0_i_vpwr_a_p0": None}}, "value i0_i_vpwr_a_p0 is None"),
    ({"deck": "DECK", "values": {"i0_i_vpwr_a_p0": True}}, "value i0_i_vpwr_a_p0 is True"),
    ({"deck": "DECK", "values": {"i0_i_vpwr_a_p0": float("nan")}}, "value i0_i_vpwr_a_p0 is nan"),
])
def test_damaged_entry_names_its_file(model, cache, entry, reason):
    import json

    text = deck(model)
    if isinstance(entry, dict) and entry.get("deck") == "DECK":
        entry["deck"] = text
    path = cache.path(key(text))
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(entry))
    with pytest.raises(CacheError, match=reason) as raised:
        cache.get(key(text), text)
    assert str(path) in str(raised.value)


# Cache folder

def test_cache_folder_that_is_a_file(tmp_path):
    path = tmp_path / "not_a_folder"
    path.write_text("")
    with pytest.raises(CacheError, match=f"cache folder {path} cannot be written"):
        Cache(path).check()


def test_cache_folder_made_when_absent(tmp_path):
    folder = tmp_path / "new" / "cache"
    Cache(folder).check()
    assert folder.is_dir() and list(folder.iterdir()) == []
