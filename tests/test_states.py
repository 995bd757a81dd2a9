# Cell states and stacking factor
import re

import numpy
import pandas
import pytest

from conftest import at_nominal, close
from pileguard import results, states


def test_rerun_is_served_from_cache(quick_run, session_cache, tmp_path):
    quick, _, frame, _ = quick_run
    first = results.write(frame, tmp_path / "first.csv").read_bytes()

    # Rerun with nothing changed
    _, again, outcomes = states.run(quick, cache=session_cache)
    assert all(outcome.cached for outcome in outcomes)
    assert results.write(again, tmp_path / "again.csv").read_bytes() == first


NFET = "nfet_01v8 w=0.65 l=0.15"
PFET = "pfet_01v8_hvt w=1 l=0.15"


def test_reference_pfet_counts_its_well(quick_run):
    _, _, frame, _ = quick_run
    pfet = at_nominal(frame, PFET)["0"]
    print(f"{PFET}: source {pfet['i_source_a'] * 1e15:.4g} fA, well {pfet['i_well_a'] * 1e15:.4g} fA, "
          f"leakage {pfet['i_leak_a'] * 1e15:.4g} fA")
    assert pfet["i_leak_a"] == close(pfet["i_source_a"] + pfet["i_well_a"])

    # Check that the well carries most of it, about 1509 of 1514 fA at tt, 1.8 V and 25 C
    assert pfet["i_well_a"] > 0.9 * pfet["i_leak_a"]


def test_reference_nfet_counts_its_drain_alone(quick_run):
    _, _, frame, _ = quick_run
    nfet = at_nominal(frame, NFET)["0"]
    print(f"{NFET}: drain {nfet['i_drain_a'] * 1e15:.4g} fA, bulk {nfet['i_bulk_a'] * 1e15:.4g} fA, "
          f"leakage {nfet['i_leak_a'] * 1e15:.4g} fA")
    assert nfet["i_leak_a"] == close(nfet["i_drain_a"])

    # Check that the bulk current would show in the sum, 0.76 of 114 fA at tt, 1.8 V and 25 C with the drain's
    # diffusion area, far above the 1e-9 of the check above
    assert abs(nfet["i_bulk_a"]) > 1e-3 * nfet["i_drain_a"]


@pytest.mark.parametrize("name, count", [("nand2_1", 2), ("nand4_1", 4)])
def test_table_one_from_terminal_currents(quick_run, name, count):
    _, cells, frame, _ = quick_run
    cell = next(cell for cell in cells if cell.name == name)
    devices = sorted(states.device_subject(device.model, device.w, device.l) for device in cell.devices)
    assert devices == [NFET] * count + [PFET] * count
    nfet, pfet = at_nominal(frame, NFET)["0"], at_nominal(frame, PFET)["0"]
    values = at_nominal(frame, name)

    # Sum the reference from the terminal currents of the off nfets and off pfets
    reference = count * nfet["i_drain_a"] + count * (pfet["i_source_a"] + pfet["i_well_a"])
    print(f"{name} reference {reference * 1e15:.6g} fA")
    assert values["-", "i_ref_a"] == close(reference)

    # Compare each state's Xs with the reference over VPWR plus VPB
    currents = {vector: values[vector, "i_vpwr_a"] + values[vector, "i_vpb_a"] for vector in cell.vectors()}
    xs = {vector: reference / current for vector, current in currents.items()}
    for vector in cell.vectors():
        print(f"{name} {vector}: {currents[vector] * 1e15:.6g} fA, xs {xs[vector]:.6g}")
        assert values[vector, "xs"] == close(xs[vector]), vector

    # Check the extremes of Table 1 with their vectors, and the reference over the mean current
    least, greatest = min(xs, key=xs.get), max(xs, key=xs.get)
    average = reference / (sum(currents.values()) / len(currents))
    print(f"{name} Table 1 at tt, 1.80 V, 25 C: min {xs[least]:.6g} at {least}, max {xs[greatest]:.6g} at {greatest}, "
          f"average {average:.6g}")
    extremes = {quantity: vector for vector, quantity in values.index if quantity in ("xs_min", "xs_max")}
    assert extremes == {"xs_min": least, "xs_max": greatest}
    assert values[least, "xs_min"] == close(xs[least])
    assert values[greatest, "xs_max"] == close(xs[greatest])
    assert values["-", "xs_avg"] == close(average)

    # Compare with the printed report at its four significant digits
    text = states.report(frame, cells, [("tt", 1.8, 25)])
    line = next(line for line in text.splitlines() if re.match(rf"{name}\s+tt\s+1\.80\s+25 ", line))
    words = line.split()
    assert (words[5], words[7]) == (least, greatest)
    printed = [float(words[4]), float(words[6]), float(words[8]), float(words[9]) * 1e-15]
    assert printed == close([xs[least], xs[greatest], average, reference], rel=5e-4)


def test_report_covers_every_cell(quick_run):
    _, cells, frame, _ = quick_run
    text = states.report(frame, cells, figures=["xs_inv_1_tt.png", "xs_nand4_1_tt.png"])
    print(text)
    rows = [line.split()[0] for line in text.splitlines() if re.match(r"\S+\s+tt\s+1\.80\s+25 ", line)]
    assert rows == [cell.name for cell in cells]
    assert len(rows) == 6
    assert text.splitlines()[-2:] == ["  xs_inv_1_tt.png", "  xs_nand4_1_tt.png"]


@pytest.mark.parametrize("quantity", ["xs_min", "xs_max", "xs_avg", "i_ref_a"])
def test_report_refuses_a_missing_table_one_value(quick_run, quantity):
    _, cells, frame, _ = quick_run
    kept = frame[~((frame.subject == "a21oi_1") & (frame.quantity == quantity))]
    assert len(kept) == len(frame) - 1
    with pytest.raises(ValueError, match=re.escape(f"lacks {quantity} of a21oi_1 at tt, 1.80 V, 25 C")):
        states.report(kept, cells)


def test_report_refuses_a_doubled_table_one_value(quick_run):
    _, cells, frame, _ = quick_run
    row = frame[(frame.subject == "nor3_1") & (frame.quantity == "xs_max")]
    with pytest.raises(ValueError, match=re.escape("holds 2 rows of xs_max of nor3_1 at tt, 1.80 V, 25 C")):
        states.report(pandas.concat([frame, row], ignore_index=True), cells)


def test_report_refuses_a_table_without_states(quick_run):
    _, cells, frame, _ = quick_run
    with pytest.raises(ValueError, match="holds no cell state"):
        states.report(frame[frame.quantity != "i_leak_a"], cells)


def test_leakage_sums_supply_terminals(quick_run):
    _, _, frame, _ = quick_run
    state = frame[(frame.subject == "nand2_1") & (frame.vector == "11")].set_index("quantity")["value"]
    assert state["i_leak_a"] == state["i_vpwr_a"] + state["i_vpb_a"]
    assert state["p_leak_w"] == close(state["i_leak_a"] * 1.8, rel=1e-12)


@pytest.mark.parametrize("values, least, greatest", [
    ({"00": 1.0, "01": 2.0}, ("00", 1.0), ("01", 2.0)),
    ({"00": 2.0, "01": 1.0}, ("01", 1.0), ("00", 2.0)),
    ({"00": 3.0, "01": 3.0}, ("00", 3.0), ("00", 3.0)),
    ({"00": 1.0, "01": 5.0, "10": 3.0}, ("00", 1.0), ("01", 5.0)),
    ({"00": 3.0, "01": 5.0, "10": 1.0}, ("10", 1.0), ("01", 5.0)),
    ({"00": 5.0, "01": 1.0, "10": 3.0}, ("01", 1.0), ("00", 5.0)),
    ({"00": 3.0, "01": 1.0, "10": 5.0}, ("01", 1.0), ("10", 5.0)),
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


# The least current of the pair sits on the first vector or the second; a third state draws far more
@pytest.mark.parametrize("low, high, tie", [
    (100e-15, 100e-15 * 1.0101, True), (100e-15, 100e-15 * 1.0102, False),
    (1e-15, 1.099e-15, True), (1e-15, 1.101e-15, False),
])
@pytest.mark.parametrize("order", ["low first", "high first"])
def test_extremes_within_resolution_tie(low, high, tie, order):
    first, second = (low, high) if order == "low first" else (high, low)
    currents = {"00": first, "01": second, "11": 5e-12}
    _, least, greatest, _ = states.stacking(currents, 1e-11, floor=1e-16)
    print(f"{order}: {low:.5g} and {high:.5g} A give xs_max at {greatest[0]}, xs_min at {least[0]}")
    lowest = "00" if order == "low first" else "01"
    assert greatest == ("00/01" if tie else lowest, 1e-11 / low)
    assert least == ("11", 1e-11 / 5e-12)


def test_extreme_ties_every_state_within_resolution():
    currents = {"00": 10.0e-15, "01": 10.05e-15, "10": 10.2e-15, "11": 10.09e-15}
    assert states.tied(currents, "00", 1e-16) == ["00", "01", "11"]
    assert states.tied(currents, "10", 1e-16) == ["10"]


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


# States below resolution

def analysed(readings, reference=(1.2e-13, 1.5e-12)):
    """The long table of inv_1 at tt, 1.80 V and 25 C from made-up readings {vector: (vpwr, vpb, vgnd, vnb)}."""
    from pileguard import cells, config
    from types import SimpleNamespace

    run = config.load(overrides={"sections": ["tt"], "temperatures": [25], "supplies": ["nominal"], "cells": ["inv_1"],
                                 "lib_corners": []})
    chosen = cells.load_cells(run.cells)
    planned = states.plan(run, chosen)
    values = {}
    for instance in planned[0][2]:
        if instance.kind == "cell":
            vpwr, vpb, vgnd, vnb = readings[instance.vector]
            level = chosen[0].output_level(instance.vector) * run.supplies[0]
            values |= {f"{instance.label}_i_vpwr_a_p0": vpwr, f"{instance.label}_i_vpb_a_p0": vpb,
                       f"{instance.label}_i_vgnd_a_p0": vgnd, f"{instance.label}_i_vnb_a_p0": vnb,
                       f"{instance.label}_v_out_v_p0": level}
        elif "i_drain_a" in instance.probes:
            values |= {f"{instance.label}_i_drain_a_p0": reference[0], f"{instance.label}_i_bulk_a_p0": 1e-15}
        else:
            values |= {f"{instance.label}_i_source_a_p0": 0.0, f"{instance.label}_i_well_a_p0": reference[1]}
    frame = states.analyse(run, chosen, planned, [SimpleNamespace(values=values)])
    return frame.set_index(["vector", "quantity"])[["value", "resolution"]], chosen


def test_state_below_resolution_gets_no_xs():
    # State 1 reads 3.0 fA at the supply and 2.0 fA at the rails, 1 fA apart, past 100 aA and 1%
    table, chosen = analysed({"0": (1.2e-13, 0.0, 1.1e-13, 1.0e-14), "1": (1.0e-15, 2.0e-15, 2.0e-15, 0.0)})
    print(table.to_string())
    assert table.loc[("1", "i_leak_a"), "resolution"] == "below"
    assert table.loc[("1", "i_leak_a"), "value"] == pytest.approx(3.0e-15, rel=1e-12)
    assert table.loc[("1", "i_rail_a"), "value"] == pytest.approx(2.0e-15, rel=1e-12)
    assert table.loc[("1", "xs"), "resolution"] == "below" and numpy.isnan(table.loc[("1", "xs"), "value"])
    assert table.loc[("0", "xs"), "resolution"] == "resolved"

    # Table 1 takes its extremes from state 0 alone and forms no Xs of the mean current
    assert table.loc[("0", "xs_min"), "value"] == table.loc[("0", "xs_max"), "value"] == table.loc[("0", "xs"), "value"]
    assert table.loc[("-", "xs_avg"), "resolution"] == "below"
    [row] = states.table_one(table.reset_index().assign(study="cell", subject="inv_1", section="tt", supply_v=1.8,
                                                        temp_c=25.0), chosen)
    assert row[4][0] == row[5][0] == "0" and numpy.isnan(row[6])


def test_every_state_below_resolution_leaves_table_one_not_judged():
    table, chosen = analysed({"0": (1.0e-15, 1.0e-15, 1.0e-16, 0.0), "1": (5.0e-17, 0.0, 4.0e-17, 0.0)})
    for quantity in ("xs_min", "xs_max", "xs_avg"):
        assert table.loc[("-", quantity), "resolution"] == "below"
    frame = table.reset_index().assign(study="cell", subject="inv_1", section="tt", supply_v=1.8, temp_c=25.0)
    [row] = states.table_one(frame, chosen)
    assert row[4][0] == row[5][0] == states.NOT_JUDGED
    text = states.report(frame, chosen)
    print(text)

    # The row gives n.j. for each value and a dash for each vector
    [line] = [line for line in text.splitlines() if line.startswith("inv_1")]
    assert line.split()[4:9] == ["n.j.", "-", "n.j.", "-", "n.j."]


def test_table_one_value_without_a_number_refused():
    table, chosen = analysed({"0": (1.2e-13, 0.0, 1.1e-13, 1.0e-14), "1": (1.0e-15, 2.0e-15, 2.0e-15, 0.0)})
    frame = table.reset_index().assign(study="cell", subject="inv_1", section="tt", supply_v=1.8, temp_c=25.0)
    frame.loc[frame.quantity == "xs_max", "value"] = numpy.nan
    with pytest.raises(ValueError, match="holds xs_max of inv_1 at vector 0 without a value"):
        states.table_one(frame, chosen)
