# Convergence sample
import pytest

from pileguard import config, convergence, states


def test_sample_within_bound(session_cache):
    # Main run of the sample's sections at the default grid, then the single-instance decks
    default = config.load()
    _, frame, _ = states.run(default, cache=session_cache)
    compared = convergence.run(default, frame, cache=session_cache)
    print(convergence.report(compared))
    assert compared
    failed = [row for row in compared if row[-1] is False]
    assert not failed, failed


@pytest.mark.parametrize("main, fine, verdict", [
    (1.00499e-13, 1e-13, True), (1.00501e-13, 1e-13, False),
    (0.99501e-13, 1e-13, True), (0.99499e-13, 1e-13, False),
    (5e-13, 1e-16, None), (5e-13, 1.0001e-16, False),
])
def test_bound_edges(main, fine, verdict):
    assert convergence.within(main, fine, 0.005, 1e-16) is verdict


def test_bound_refuses_garbled_current():
    with pytest.raises(ValueError):
        convergence.within(float("nan"), 1e-13, 0.005, 1e-16)
