# Cell states and stacking factor
import re

import pytest

from pileguard import results, states


def test_rerun_is_served_from_cache(quick_run, session_cache, tmp_path):
    quick, _, frame, _ = quick_run
    first = results.write(frame, tmp_path / "first.csv").read_bytes()

    # Rerun with nothing changed
    _, again, outcomes = states.run(quick, cache=session_cache)
    assert all(outcome.cached for outcome in outcomes)
    assert results.write(again, tmp_path / "again.csv").read_bytes() == first


def state_currents(text, cell):
    """Leakage of each state and of each reference device, in A, read from the printed report."""
    block = text.split("State currents at tt, 1.80 V, 25 C", 1)[1]
    devices, found = {}, {}
    for line in block.splitlines()[2:]:
        if not line.strip() or line.startswith("State currents"):
            break
        words = line.split()
        if words[-2] == "off":
            devices[" ".join(words[:-2])] = float(words[-1]) * 1e-15
        elif words[0] == cell:
            found[words[1]] = (float(words[4]) * 1e-15, float(words[5]))
    return devices, found


def test_xs_matches_hand_calculation(quick_run):
    quick, cells, frame, _ = quick_run
    text = states.report(frame, cells, [("tt", 1.8, 25)])
    devices, found = state_currents(text, "nand2_1")

    # Reference of nand2_1: two off nfets and two off pfets of its sizes
    reference = 2 * devices["nfet_01v8 w=0.65 l=0.15"] + 2 * devices["pfet_01v8_hvt w=1 l=0.15"]
    for vector, (current, printed_xs) in found.items():
        assert reference / current == pytest.approx(printed_xs, rel=2e-3), vector

    # Table 1: the average is the reference over the mean current
    line = next(line for line in text.splitlines() if re.match(r"nand2_1\s+tt\s+1\.80\s+25 ", line))
    average = float(line.split()[8])
    mean = sum(current for current, _ in found.values()) / 4
    assert reference / mean == pytest.approx(average, rel=2e-3)
    assert found["00"][1] == pytest.approx(float(line.split()[6]), rel=1e-3)


def test_leakage_sums_supply_terminals(quick_run):
    _, _, frame, _ = quick_run
    state = frame[(frame.subject == "nand2_1") & (frame.vector == "11")].set_index("quantity")["value"]
    assert state["i_leak_a"] == state["i_vpwr_a"] + state["i_vpb_a"]
    assert state["p_leak_w"] == pytest.approx(state["i_leak_a"] * 1.8, rel=1e-12)


@pytest.mark.parametrize("values, least, greatest", [
    ({"00": 1.0, "01": 2.0}, ("00", 1.0), ("01", 2.0)),
    ({"00": 2.0, "01": 1.0}, ("01", 1.0), ("00", 2.0)),
    ({"00": 3.0, "01": 3.0}, ("00", 3.0), ("00", 3.0)),
])
def test_extremes_in_both_orders(values, least, greatest):
    assert states.pick_extremes(values) == (least, greatest)


@pytest.mark.parametrize("values", [{}, {"00": float("nan")}])
def test_extremes_refuse_bad_input(values):
    with pytest.raises(ValueError):
        states.pick_extremes(values)


def test_stacking_refuses_bad_currents():
    with pytest.raises(ValueError):
        states.stacking({"0": 1e-14, "1": 0.0}, 2e-14)
    with pytest.raises(ValueError):
        states.stacking({"0": 1e-14, "1": 1e-14}, -1e-15)


def test_stacking_by_definition():
    xs, least, greatest, average = states.stacking({"0": 1e-14, "1": 4e-14}, 8e-14)
    assert xs == {"0": 8.0, "1": 2.0}
    assert least == ("1", 2.0) and greatest == ("0", 8.0)
    assert average == pytest.approx(8e-14 / 2.5e-14)


@pytest.mark.parametrize("volts, level, settled", [
    (0.1799, 0, True), (0.1801, 0, False),
    (1.6201, 1, True), (1.6199, 1, False),
    (1.8, 0, False), (0.0, 1, False),
])
def test_output_margin(volts, level, settled):
    assert states.output_settled(volts, level, 1.8) is settled


@pytest.mark.parametrize("volts, level", [(float("nan"), 0), (0.0, 2)])
def test_output_margin_refuses_bad_input(volts, level):
    with pytest.raises(ValueError):
        states.output_settled(volts, level, 1.8)
