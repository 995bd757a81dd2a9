# Diff of two configurations
import math
import re
from pathlib import Path

import pandas as pd
import pytest

from pileguard import cells, cli, config, diff, liberty, ngspice, results, states
from pileguard.config import ConfigError
from conftest import QUICK
from pileguard.diff import DiffError, Pairing, judge, pair_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOLERANCES = diff.diff_tolerances(ROOT)
FEMTO = 1e-15


def table(name):
    return results.read(CASES / "diff" / name)


def compare_cases(before, after, pairings):
    result = diff.compare(table(before), table(after), pairings, TOLERANCES)
    print(result.compared[["subject", "vector", "quantity", "supply_before_v", "supply_after_v", "temp_before_c",
                           "temp_after_c", "before", "after", "moved"]].to_string())
    return result


# Pairing of the changed key

def test_reduced_supply_pairs_one_to_one():
    pairing = pair_values([1.80, 1.28], [1.80, 1.35], "supply_v")
    assert pairing.pairs == ((1.8, 1.8), (1.28, 1.35))
    result = compare_cases("supplies_before.csv", "supplies_after.csv", {"supply_v": pairing})
    before, after = table("supplies_before.csv"), table("supplies_after.csv")

    # Each quantity once, none lost, 1.28 V only with 1.35 V
    assert len(result.compared) == len(before) == len(after)
    assert result.unmatched.empty
    keys = result.compared[["quantity", "supply_before_v", "supply_after_v"]].apply(tuple, axis=1)
    assert keys.is_unique
    assert set(zip(result.compared.supply_before_v, result.compared.supply_after_v)) == {(1.8, 1.8), (1.28, 1.35)}
    reduced = result.compared[result.compared.supply_before_v == 1.28].set_index("quantity")
    assert reduced.loc["i_leak_a", "before"] == 2.1e-14 and reduced.loc["i_leak_a", "after"] == 2.3e-14
    assert reduced.loc["xs_min", "picked_before"] == "10" and reduced.loc["xs_min", "picked_after"] == "01"
    assert set(result.moved().quantity) == {"i_leak_a", "v_out_v", "xs", "xs_min"}
    assert not result.moved().supply_before_v.eq(1.8).any()


def test_changed_temperature_in_a_list_of_three():
    pairing = pair_values([-40, 25, 100], [-40, 25, 125], "temp_c")
    assert pairing.pairs == ((-40.0, -40.0), (25.0, 25.0), (100.0, 125.0))
    result = compare_cases("temperatures_before.csv", "temperatures_after.csv", {"temp_c": pairing})
    assert len(result.compared) == 6
    assert result.unmatched.empty
    assert set(zip(result.compared.temp_before_c, result.compared.temp_after_c)) == {(-40, -40), (25, 25), (100, 125)}
    assert list(result.moved().temp_before_c) == [100.0, 100.0]


def test_values_in_both_lists_pair_with_themselves_first():
    assert pair_values(["tt", "ff"], ["ff", "tt"], "section").pairs == (("tt", "tt"), ("ff", "ff"))
    assert pair_values(["tt"], ["ff"], "section").pairs == (("tt", "ff"),)


def test_values_left_unequal_in_number_are_not_paired():
    pairing = pair_values([25, 100], [125], "temp_c")
    assert pairing == Pairing((), (25.0, 100.0), (125.0,))
    pairing = pair_values([1.8, 1.28], [1.8], "supply_v")
    assert pairing == Pairing(((1.8, 1.8),), (1.28,), ())


def test_pairing_changed_only_where_a_value_moved_or_was_left():
    assert pair_values(["tt"], ["ff"], "section").changed()
    assert pair_values([25, 100], [100], "temp_c").changed()
    assert not pair_values(["tt", "ff"], ["ff", "tt"], "section").changed()
    assert not pair_values([1.8, 1.28], [1.8, 1.28], "supply_v").changed()


def test_value_listed_twice_refused():
    with pytest.raises(DiffError, match="lists a temp_c twice"):
        pair_values([25, 25.0], [25], "temp_c")


def test_unpaired_value_names_its_rows():
    pairing = pair_values([1.80, 1.28], [1.80], "supply_v")
    after = table("supplies_after.csv")
    after = after[after.supply_v == 1.8]
    result = diff.compare(table("supplies_before.csv"), after, {"supply_v": pairing}, TOLERANCES)
    print(diff.report(result, []))
    assert len(result.compared) == 4
    assert list(result.unpaired().supply_v) == [1.28] * 4
    assert (result.unpaired().side == "before").all()
    assert result.unpaired().reason.str.contains("supply_v 1.28 has no partner").all()
    assert diff.status(result, "same") == 1 and diff.status(result, "moved") == 1


@pytest.mark.parametrize("count", [4, 3], ids=["four_rows", "three_rows"])
def test_after_only_value_names_its_rows(count):
    pairing = pair_values([1.80], [1.80, 1.35], "supply_v")
    before = table("supplies_before.csv")
    after = table("supplies_after.csv")
    after = pd.concat([after[after.supply_v == 1.8], after[after.supply_v == 1.35].head(count)], ignore_index=True)
    result = diff.compare(before[before.supply_v == 1.8], after, {"supply_v": pairing}, TOLERANCES)
    print(diff.report(result, ["cells"]))
    assert len(result.compared) == 4
    assert list(result.unpaired().supply_v) == [1.35] * count
    assert (result.unpaired().side == "after").all()
    assert list(result.unpaired().reason) == ["supply_v 1.35 has no partner in the before configuration"] * count


def test_row_missing_on_one_side_is_unpaired():
    pairing = pair_values([1.80, 1.28], [1.80, 1.35], "supply_v")
    after = table("supplies_after.csv")
    after = after[~((after.supply_v == 1.35) & (after.quantity == "v_out_v"))]
    result = diff.compare(table("supplies_before.csv"), after, {"supply_v": pairing}, TOLERANCES)
    lines = diff.report(result, ["cells"])
    print(lines)
    [row] = result.unpaired().itertuples()
    assert (row.side, row.subject, row.vector, row.quantity, row.supply_v) == ("before", "nand2_1", "00", "v_out_v", 1.28)
    assert "before unpaired: cell nand2_1 00 v_out_v at tt, 1.28 V, 25 C" in lines
    assert len(result.compared) == 7


@pytest.mark.parametrize("side", ["before", "after"])
def test_duplicate_match_refused_with_the_row_named(side):
    pairing = pair_values([1.80, 1.28], [1.80, 1.35], "supply_v")
    before, after = table("supplies_before.csv"), table("supplies_after.csv")
    frames = {"before": before, "after": after}
    twice = frames[side]
    frames[side] = pd.concat([twice, twice[twice.quantity == "xs"].head(1)], ignore_index=True)
    result = diff.compare(frames["before"], frames["after"], {"supply_v": pairing}, TOLERANCES)
    print(diff.report(result, ["cells"]))
    duplicates = result.duplicates()
    other = "after" if side == "before" else "before"

    # Both copies and the row of the other side that would match them are listed, and none is compared
    assert list(duplicates.side).count(side) == 2 and list(duplicates.side).count(other) == 1
    assert set(duplicates.quantity) == {"xs"} and set(duplicates.supply_v) == {1.8}
    assert duplicates[duplicates.side == side].reason.str.contains(f"stands 2 times in the {side} table").all()
    assert duplicates[duplicates.side == other].reason.str.contains(f"stands 1 time in the {other} table and 2 in").all()
    assert "xs" not in set(result.compared[result.compared.supply_before_v == 1.8].quantity)
    assert len(result.compared) == 7
    assert diff.status(result, "same") == 1


def test_pairing_that_pairs_a_value_twice_refused():
    pairing = Pairing(((1.8, 1.35), (1.28, 1.35)))
    with pytest.raises(DiffError, match="pairs a value twice"):
        diff.compare(table("supplies_before.csv"), table("supplies_after.csv"), {"supply_v": pairing}, TOLERANCES)


# Tolerances of each class

CURRENT_CASES = [
    # before, after, moved, decided by
    (100, 101.01, True, "relative"), (100, 100.99, False, "relative"),
    (100, 98.99, True, "relative"), (100, 99.01, False, "relative"),
    (50, 51.01, True, "floor"), (50, 50.99, False, "floor"),
    (50, 48.99, True, "floor"), (50, 49.01, False, "floor"),
]


@pytest.mark.parametrize("before, after, moved, decided", CURRENT_CASES)
def test_current_limit(before, after, moved, decided):
    verdict = judge("current", before * FEMTO, after * FEMTO, TOLERANCES)
    print(before, after, verdict)
    assert (verdict.moved, verdict.decided_by) == (moved, decided)
    assert verdict.change == pytest.approx(100 * (after - before) / before)


@pytest.mark.parametrize("before, after, moved", [(100, 101.81, True), (100, 101.79, False),
                                                  (100, 98.19, True), (100, 98.21, False)])
def test_power_floor_is_one_femtoampere_at_the_supply(before, after, moved):
    verdict = judge("power", before * FEMTO, after * FEMTO, TOLERANCES, supply=1.8)
    assert verdict.moved == moved and verdict.decided_by == "floor"
    assert "1.8e-15 W" in verdict.limit


@pytest.mark.parametrize("before, after, moved", [(0.5, 0.5011, True), (0.5, 0.5009, False),
                                                  (0.5, 0.4989, True), (0.5, 0.4991, False)])
def test_voltage_limit(before, after, moved):
    verdict = judge("voltage", before, after, TOLERANCES)
    assert verdict.moved == moved
    assert verdict.change == pytest.approx(1e3 * (after - before))
    assert verdict.unit == "mV"


@pytest.mark.parametrize("before, after, moved", [(10, 10.101, True), (10, 10.099, False),
                                                  (10, 9.899, True), (10, 9.901, False)])
def test_ratio_limit(before, after, moved):
    verdict = judge("ratio", before, after, TOLERANCES)
    assert verdict.moved == moved and verdict.unit == "%"


@pytest.mark.parametrize("after, change, text", [(2.0, math.inf, "+inf %"), (-2.0, -math.inf, "-inf %")],
                         ids=["rise", "fall"])
def test_change_from_zero_keeps_its_sign(after, change, text):
    verdict = judge("current", 0.0, after * FEMTO, TOLERANCES)
    shown = diff.change_text(verdict.change, verdict.unit)
    print(verdict, shown)
    assert verdict.moved and verdict.change == change
    assert shown == text


def test_unknown_class_and_garbled_values_refused():
    with pytest.raises(DiffError, match="class 'capacitance' has no"):
        judge("capacitance", 1e-15, 1e-15, TOLERANCES)
    with pytest.raises(DiffError, match="not a finite number"):
        judge("current", math.nan, 1e-15, TOLERANCES)
    with pytest.raises(DiffError, match="needs its supply"):
        judge("power", 1e-15, 2e-15, TOLERANCES)


@pytest.mark.parametrize("column, value, message", [("value", "abc", "not a finite number"),
                                                    ("value", "inf", "not a finite number"),
                                                    ("class", "capacitance", "class 'capacitance'")])
def test_garbled_table_refused(column, value, message):
    after = table("supplies_after.csv")
    after[column] = after[column].astype(object)
    after.loc[2, column] = value
    with pytest.raises(DiffError, match=message):
        diff.compare(table("supplies_before.csv"), after, {}, TOLERANCES)


def test_table_without_a_column_refused():
    with pytest.raises(DiffError, match="lacks the column quantity"):
        diff.compare(table("supplies_before.csv"), table("supplies_after.csv").drop(columns="quantity"), {}, TOLERANCES)


def test_missing_tolerance_refused(tmp_path):
    (tmp_path / "configs").mkdir()
    text = (ROOT / "configs" / "tolerances.toml").read_text()
    (tmp_path / "configs" / "tolerances.toml").write_text(text.replace("absolute_v = 1e-3", "absolute = 1e-3"))
    with pytest.raises(DiffError, match=r"\[diff.voltage\] absolute_v must be a positive number"):
        diff.diff_tolerances(tmp_path)


# Largest moves

@pytest.mark.parametrize("over", [[5.0, 20.0, 10.0, 1.5], [1.5, 10.0, 20.0, 5.0]])
def test_largest_moves_in_either_order(over):
    moved = pd.DataFrame({"subject": [f"s{size}" for size in over], "over": over})
    picked = diff.largest(moved, count=3)
    assert list(picked.over) == [20.0, 10.0, 5.0]


def test_equal_moves_keep_table_order():
    moved = pd.DataFrame({"subject": ["a", "b", "c"], "over": [3.0, 3.0, 3.0]})
    assert list(diff.largest(moved, count=2).subject) == ["a", "b"]


@pytest.mark.parametrize("before, after, over", [(100, 103, 3.0), (50, 53, 3.0), (50, 50, 0.0)])
def test_move_in_multiples_of_its_limit(before, after, over):
    assert judge("current", before * FEMTO, after * FEMTO, TOLERANCES).over == pytest.approx(over)


# Exit status

def test_status_of_each_outcome():
    result = compare_cases("supplies_before.csv", "supplies_before.csv", {})
    assert not result.compared.moved.any()
    assert (diff.status(result, "same"), diff.status(result, "moved")) == (0, 1)
    result = compare_cases("supplies_before.csv", "supplies_after.csv",
                           {"supply_v": pair_values([1.8, 1.28], [1.8, 1.35], "supply_v")})
    assert (diff.status(result, "same"), diff.status(result, "moved")) == (1, 0)


# Configurations outside the characterisation rule

def test_large_gmin_taken_by_the_diff_only():
    overrides = {"options": "gmin=1e-12 reltol=1e-4"}
    with pytest.raises(ConfigError, match="must set gmin to 1e-18 or below"):
        config.load(overrides=overrides)
    loaded = config.load(overrides=overrides, characterisation=False)
    assert loaded.options == "gmin=1e-12 reltol=1e-4"
    assert "must set gmin to 1e-18 or below" in loaded.outside_rule
    assert config.load(overrides={"options": "gmin=1e-18 reltol=1e-4"}, characterisation=False).outside_rule == ""
    with pytest.raises(ConfigError, match="writes no Liberty"):
        liberty.written_corners(loaded)


def test_compatibility_mode_key():
    assert config.load().spiceinit() == ngspice.SPICEINIT
    assert ngspice.SPICEINIT.startswith("set ngbehavior=hsa\n")
    own = config.load(overrides={"ngbehavior": "none"}).spiceinit()
    assert "ngbehavior" not in own and "set num_threads=1" in own
    with pytest.raises(ConfigError, match="ngbehavior 'ps'"):
        config.load(overrides={"ngbehavior": "ps"})


def test_compatibility_mode_reaches_the_decks():
    loaded = config.load([CASES / "configs" / "quick.toml"], overrides={"ngbehavior": "none"})
    for *_, deck in states.plan(loaded, cells.load_cells(loaded.cells)):
        assert deck.init == loaded.spiceinit()


def test_changed_keys_named():
    before = config.load([ROOT / "configs" / "diff" / "gmin_1e-18.toml"], characterisation=False)
    after = config.load([ROOT / "configs" / "diff" / "gmin_1e-12.toml"], characterisation=False)
    assert diff.changed_keys(before, after) == ["options"]
    after = config.load([ROOT / "configs" / "diff" / "temp_100C.toml"])
    assert diff.changed_keys(before, after) == ["temperatures", "lib_corners", "stack_temperatures"]
    before = config.load([ROOT / "configs" / "diff" / "temp_025C.toml"])
    assert diff.changed_keys(before, after) == ["temperatures", "stack_temperatures"]


# Command line

@pytest.mark.parametrize("name, message", [
    ("absent.toml", "configuration file not found"),
    ("garbled.toml", "garbled.toml: "),
    ("unknown_key.toml", "unknown key 'temperature'"),
    ("temp_126C.toml", "temperature 126 C is outside -40 to 125 C"),
])
def test_bad_configuration_exits_2_without_outputs(project_copy, capsys, name, message):
    stale = project_copy / "build" / "diff" / "moved.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text("left by an earlier run\n")
    status = cli.main(["diff", "tests/cases/configs/quick.toml", f"tests/cases/configs/{name}"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert message in error
    assert not stale.exists()


def test_configuration_compared_with_itself(project_copy, capsys):
    same = "tests/cases/configs/diff_self.toml"
    assert cli.main(["diff", same, same]) == 0
    printed = capsys.readouterr().out
    print(printed)

    # Both sides hold the same decks, so each runs once: one cells deck and a stack deck per flavour
    summary = re.search(r"diff: (\d+) quantities compared, 0 moved, \d+ below resolution, 0 unpaired, 0 matched twice; "
                        r"before (\d+) decks \((\d+) run\); after (\d+) decks \(0 run, (\d+) the same as before's\)",
                        printed)
    assert summary, "no summary line with nothing moved and each deck run once"
    assert int(summary[1]) > 0 and int(summary[2]) == int(summary[4]) == int(summary[5]) == 3
    folder = project_copy / "build" / "diff"
    moved = pd.read_csv(folder / "moved.csv", comment="#")
    compared = pd.read_csv(folder / "compared.csv", comment="#")
    assert moved.empty and len(compared) == int(summary[1])
    assert set(compared.study) == {"cell", "stack"}
    assert "keys that differ: none" in (folder / "report.txt").read_text()

    # Again, every deck from the cache
    assert cli.main(["diff", same, same]) == 0
    printed = capsys.readouterr().out
    assert "before 3 decks (0 run); after 3 decks (0 run, 3 the same as before's)" in printed
    assert "diff: 3 decks, 3 from the cache, 0 to run" in printed

    # Expecting a move, the same run fails
    assert cli.main(["diff", same, same, "--study", "cells", "--expect", "moved"]) == 1


def test_cells_deck_with_an_op_that_no_retry_solves_stops_the_diff(monkeypatch):
    # The diff keeps such ops for the stack matrix, which leaves them out of its table; the cells study has no such
    # rule, so its deck must stop the diff
    from pileguard.pool import Outcome, StudyError

    loaded = config.load([QUICK])
    seen = {}

    def run_decks(decks, workers, cache=None, label="decks", keep_failed_ops=False):
        seen["keep"] = keep_failed_ops
        return [Outcome(deck, "key", values={}, failed={"p0_s0": ["gmin stepping failed"]}) for deck in decks]

    monkeypatch.setattr(diff.pool, "run_decks", run_decks)
    with pytest.raises(StudyError, match="ops that converged in no retry: p0_s0"):
        diff.run_sides(["cells"], {"before": loaded, "after": loaded})
    assert seen["keep"] is True
