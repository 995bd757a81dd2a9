# Diff of quantities below the solver's resolution
from pathlib import Path

import pandas as pd
import pytest

from pileguard import diff, results

ROOT = Path(__file__).resolve().parents[1]
TOLERANCES = diff.diff_tolerances(ROOT)


def stack_table(rows):
    """A made-up stack table of (quantity, value, resolution) at tt, 1.80 V and 25 C."""
    frame = results.table([results.row("stack", "nfet_01v8/4", "0000", "tt", 1.8, 25, quantity, value, resolution)
                           for quantity, value, resolution in rows])
    return frame


def compared(before, after):
    result = diff.compare(stack_table(before), stack_table(after), {}, TOLERANCES)
    print(result.compared[["quantity", "before", "after", "change", "limit", "decided_by", "moved"]].to_string())
    return result.compared.set_index("quantity")


@pytest.mark.parametrize("sides", [("below", "resolved"), ("resolved", "below"), ("below", "below")])
def test_current_below_resolution_never_moves(sides):
    # The channel current grows twentyfold, far past 1% and 1 fA, yet one side lies below resolution
    rows = compared([("i_source_a", 8e-17, sides[0])], [("i_source_a", 1.6e-15, sides[1])])
    row = rows.loc["i_source_a"]
    assert not row.moved and row.decided_by == "resolution"
    assert row.change != row.change
    named = [side for side, verdict in zip(("before", "after"), sides) if verdict == "below"]
    assert row.limit == f"below resolution {' and '.join(named)}"


def test_resolved_current_still_moves():
    rows = compared([("i_source_a", 8e-16, "resolved")], [("i_source_a", 2.0e-15, "resolved")])
    assert rows.loc["i_source_a"].moved and rows.loc["i_source_a"].decided_by == "floor"


def test_unformed_ratio_below_resolution_is_compared_and_counted():
    result = diff.compare(stack_table([("s_n_channel", float("nan"), "below"), ("s_n", 0.25, "-")]),
                          stack_table([("s_n_channel", 0.004, "resolved"), ("s_n", 0.25, "-")]), {}, TOLERANCES)
    assert result.unmatched.empty and not result.compared.moved.any()
    counts = {row[0]: row for row in diff.counts(result, "stack")}
    assert counts["ratio"] == ("ratio", 2, 0, 1, 0, 0)
    text = diff.report(result, ["stacks"])
    print(text)
    assert "compared   moved   below" in text


def test_no_number_refused_where_resolution_is_not_below():
    frame = stack_table([("s_n", 0.25, "-")])
    frame.loc[0, "value"] = float("nan")
    with pytest.raises(diff.DiffError, match="not a finite number"):
        diff.compare(frame, stack_table([("s_n", 0.25, "-")]), {}, TOLERANCES)


def test_unknown_resolution_refused():
    frame = stack_table([("s_n", 0.25, "-")])
    frame.loc[0, "resolution"] = "fine"
    with pytest.raises(diff.DiffError, match="resolution 'fine'"):
        diff.compare(frame, stack_table([("s_n", 0.25, "-")]), {}, TOLERANCES)


def test_table_without_resolution_column_refused():
    frame = stack_table([("s_n", 0.25, "-")]).drop(columns="resolution")
    with pytest.raises(diff.DiffError, match="lacks the column resolution"):
        diff.compare(frame, stack_table([("s_n", 0.25, "-")]), {}, TOLERANCES)


# Rows of the long table

def test_row_refuses_an_unformed_value_unless_below():
    assert results.row("stack", "s", "0", "tt", 1.8, 25, "s_n_channel", float("nan"), "below")["resolution"] == "below"
    with pytest.raises(ValueError, match="only a value below resolution"):
        results.row("stack", "s", "0", "tt", 1.8, 25, "s_n_channel", float("nan"), "resolved")
    with pytest.raises(ValueError, match="only a value below resolution"):
        results.row("stack", "s", "0", "tt", 1.8, 25, "s_n", float("inf"))


def test_row_refuses_an_unknown_resolution():
    with pytest.raises(ValueError, match="is not one of"):
        results.row("stack", "s", "0", "tt", 1.8, 25, "s_n", 0.25, "fine")


def test_resolution_survives_the_csv(tmp_path):
    frame = stack_table([("s_n_channel", float("nan"), "below"), ("s_n", 0.25, "-"), ("i_source_a", 1e-15, "resolved")])
    results.write(frame, tmp_path / "table.csv", ["a made-up table"])
    again = results.read(tmp_path / "table.csv")
    assert list(again.resolution) == ["below", "-", "resolved"]
    assert again.value.isna().tolist() == [True, False, False]
