# Shared fixtures
import pytest

from pileguard import config, states
from pileguard.cache import Cache

QUICK = {"sections": ["tt"], "temperatures": [25], "supplies": ["nominal"]}


@pytest.fixture(scope="session")
def session_cache(tmp_path_factory):
    return Cache(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="session")
def quick_run(session_cache):
    # Run nand2_1 and inv_1 at tt, 25 C and the nominal supply once per session
    quick = config.load(overrides=QUICK)
    cells, frame, outcomes = states.run(quick, cache=session_cache)
    return quick, cells, frame, outcomes
