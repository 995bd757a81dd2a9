# Shared fixtures
from pathlib import Path

import pytest

from pileguard import config, states
from pileguard.cache import Cache

QUICK = Path(__file__).resolve().parent / "cases" / "configs" / "quick.toml"


@pytest.fixture(scope="session")
def session_cache(tmp_path_factory):
    return Cache(tmp_path_factory.mktemp("cache"))


@pytest.fixture(scope="session")
def quick_run(session_cache):
    # Run nand2_1 and inv_1 at tt, 25 C and the nominal supply once per session
    quick = config.load([QUICK])
    cells, frame, outcomes = states.run(quick, cache=session_cache)
    return quick, cells, frame, outcomes
