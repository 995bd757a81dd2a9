# Cell figures
import dataclasses
import math
import re
from collections import Counter
from pathlib import Path

import pandas
import pytest
from PIL import Image

from pileguard import cellfigures, cells, cli, config, results, seal

from conftest import QUICK

PNG = b"\x89PNG\r\n\x1a\n"
STAMP = "pileguard cells, configuration quick, sha256 of the test run"
FOUR = [format(number, "04b") for number in range(16)]


@pytest.mark.parametrize("vector, group", [("0000", 0), ("0111", 3), ("1000", 1), ("1111", 4), ("1", 1)])
def test_group_is_count_of_ones(vector, group):
    assert cellfigures.ones(vector) == group


@pytest.mark.parametrize("vector", ["01a1", "", "01 1", "0121", None, 101])
def test_garbled_vector_is_refused(vector):
    with pytest.raises(ValueError, match="is not a string of 0 and 1"):
        cellfigures.ones(vector)


def test_four_inputs_in_groups_of_1_4_6_4_1():
    order = cellfigures.grouped(reversed(FOUR))
    counts = Counter(cellfigures.ones(vector) for vector in order)
    print("order:", " ".join(order))
    assert [counts[group] for group in range(5)] == [1, 4, 6, 4, 1]
    assert [cellfigures.ones(vector) for vector in order] == sorted(cellfigures.ones(vector) for vector in FOUR)
    assert order[:5] == ["0000", "0001", "0010", "0100", "1000"]
    assert order[-5:] == ["0111", "1011", "1101", "1110", "1111"]


@pytest.mark.parametrize("vectors, message", [
    ([], "no vectors"),
    (["00", "01", "1"], "different widths"),
    (["00", "01", "01"], "given twice"),
    (["00", "0x"], "not a string of 0 and 1"),
])
def test_grouping_refuses_bad_lists(vectors, message):
    with pytest.raises(ValueError, match=message):
        cellfigures.grouped(vectors)


def draw(quick_run, folder, frame=None, config=None):
    quick, cells, whole, _ = quick_run
    folder.mkdir()
    return cellfigures.cell_figures(whole if frame is None else frame, cells, config or quick, folder, STAMP)


def test_one_figure_per_cell_and_section(quick_run, tmp_path):
    quick, cells, _, _ = quick_run
    paths = draw(quick_run, tmp_path / "figures")
    assert [path.name for path in paths] == [f"xs_{cell.name}_{section}.png" for cell in cells
                                             for section in quick.sections]
    assert len(paths) == 6
    for path in paths:
        size = path.stat().st_size
        print(f"{path.name}: {size} bytes")
        assert path.read_bytes()[:8] == PNG
        assert size < 100_000
        with Image.open(path) as image:
            assert image.text == {"Title": f"Stacking factor Xs per vector of {path.stem[3:-3]}, tt",
                                  "Description": STAMP}


def test_rerun_writes_same_bytes(quick_run, tmp_path):
    first = draw(quick_run, tmp_path / "first")
    again = draw(quick_run, tmp_path / "again")
    for one, other in zip(first, again):
        print(f"comparing two writes of {one.name}")
        assert one.read_bytes() == other.read_bytes()


def test_section_order_leaves_bytes_alone(quick_run, tmp_path):
    # Give the tt rows a second section, ff, with every Xs doubled
    quick, _, frame, _ = quick_run
    copy = frame.copy()
    copy["section"] = "ff"
    copy["value"] = copy["value"] * 2
    both = pandas.concat([frame, copy], ignore_index=True)

    # Draw ff after tt, and ff alone
    after = draw(quick_run, tmp_path / "after", both, dataclasses.replace(quick, sections=["tt", "ff"]))
    alone = draw(quick_run, tmp_path / "alone", both, dataclasses.replace(quick, sections=["ff"]))
    for one, other in zip([path for path in after if path.stem.endswith("_ff")], alone):
        print(f"comparing {one.name} drawn after tt and alone")
        assert one.name == other.name
        assert one.read_bytes() == other.read_bytes()


@pytest.mark.parametrize("subject, vector", [("nand4_1", "0111"), ("inv_1", "0"), ("o211ai_1", "1111")])
def test_missing_xs_row_is_named(quick_run, tmp_path, subject, vector):
    frame = quick_run[2]
    kept = frame[~((frame.subject == subject) & (frame.vector == vector) & (frame.quantity == "xs"))]
    assert len(kept) == len(frame) - 1
    with pytest.raises(ValueError, match=re.escape(f"lacks xs of {subject} at vector {vector}, tt, 1.80 V, 25 C")):
        draw(quick_run, tmp_path / "figures", frame=kept)


def test_doubled_xs_row_is_refused(quick_run, tmp_path):
    frame = quick_run[2]
    row = frame[(frame.subject == "nand2_1") & (frame.vector == "10") & (frame.quantity == "xs")]
    assert len(row) == 1
    with pytest.raises(ValueError, match=re.escape("holds xs of nand2_1 at vector 10, tt, 1.80 V, 25 C twice")):
        draw(quick_run, tmp_path / "figures", frame=pandas.concat([frame, row], ignore_index=True))


@pytest.mark.parametrize("value", [0.0, -1.5, float("nan")])
def test_xs_a_log_axis_cannot_show_is_refused(quick_run, tmp_path, value):
    frame = quick_run[2].copy()
    at = (frame.subject == "nor3_1") & (frame.vector == "000") & (frame.quantity == "xs")
    assert at.sum() == 1
    frame.loc[at, "value"] = value
    with pytest.raises(ValueError, match="which a log axis cannot show"):
        draw(quick_run, tmp_path / "figures", frame=frame)


def test_table_without_columns_is_refused(quick_run, tmp_path):
    frame = quick_run[2].drop(columns=["quantity"])
    with pytest.raises(ValueError, match="lacks columns"):
        draw(quick_run, tmp_path / "figures", frame=frame)


def test_cells_study_names_the_figures_it_drew(quick_run, session_cache, project_copy, monkeypatch):
    # Serve the deck of the session's quick run from its cache
    monkeypatch.setenv("PILEGUARD_CACHE", str(session_cache.folder))
    _, cells, _, _ = quick_run
    assert cli.main(["cells", "--config", "tests/cases/configs/quick.toml"]) == 0

    # Check that the report names every figure in the folder, and no other
    folder = project_copy / "build" / "cells"
    text = (folder / "report.txt").read_text()
    drawn = sorted(path.name for path in folder.glob("xs_*.png"))
    named = [line.strip() for line in text.split("one figure per cell\nand section:\n")[1].splitlines()]
    print("named:", " ".join(named))
    assert named == [f"xs_{cell.name}_tt.png" for cell in cells]
    assert sorted(named) == drawn

    # Check that the mechanism report names every figure of the split
    split = (folder / "mechanism.txt").read_text().split("one figure per cell and section:\n")[1].split()
    assert split == [f"mechanism_{cell.name}_tt.png" for cell in cells]
    assert sorted(split) == sorted(path.name for path in folder.glob("mechanism_*.png"))
    rows = [line.split()[0] for line in text.splitlines() if re.match(r"\S+\s+tt\s+1\.80\s+25 ", line)]
    assert rows == [cell.name for cell in cells]


def test_xs_below_resolution_is_left_out(quick_run, tmp_path):
    # An Xs that the study left unformed is a gap in the figure, which counts it; one not marked below is refused
    frame = quick_run[2].copy()
    at = (frame.subject == "nor3_1") & (frame.vector == "000") & (frame.quantity == "xs")
    frame.loc[at, ["value", "resolution"]] = [float("nan"), "below"]
    values = cellfigures.Xs(frame)
    assert math.isnan(values.get("nor3_1", "000", "tt", 1.8, 25.0))
    draw(quick_run, tmp_path / "figures", frame=frame)
    frame.loc[at, "resolution"] = "resolved"
    with pytest.raises(ValueError, match="which a log axis cannot show"):
        cellfigures.Xs(frame).get("nor3_1", "000", "tt", 1.8, 25.0)


# Mechanism figures

MECHANISM_CASE = Path(__file__).resolve().parent / "cases" / "mechanism_split.csv"
MECHANISM_TITLE = "Supply current by mechanism per state of {}, {}"


@pytest.fixture(scope="module")
def mechanism_case():
    # Read the made-up split of inv_1 and nand2_1 at tt, two supplies and two temperatures
    frame = results.read(MECHANISM_CASE)
    loaded = config.load([QUICK])
    loaded = dataclasses.replace(loaded, sections=("tt",), supplies=(1.8, 1.28), temperatures=(-40.0, 25.0))
    return frame, cells.load_cells(["inv_1", "nand2_1"]), loaded


def draw_mechanisms(case, folder, frame=None, loaded=None):
    table, cell_list, case_config = case
    folder.mkdir()
    print(f"drawing the mechanism figures in {folder.name}")
    return cellfigures.mechanism_figures(table if frame is None else frame, cell_list, loaded or case_config, folder,
                                         STAMP)


def with_ff(frame):
    # Give the tt rows a second section, ff, with every term doubled
    copy = frame.copy()
    copy["section"] = "ff"
    copy["value"] = copy["value"] * 2
    return pandas.concat([frame, copy], ignore_index=True)


def test_mechanism_figure_per_cell_and_section(mechanism_case, tmp_path):
    frame, cell_list, loaded = mechanism_case
    paths = draw_mechanisms(mechanism_case, tmp_path / "figures", with_ff(frame),
                            dataclasses.replace(loaded, sections=("tt", "ff")))
    assert [path.name for path in paths] == ["mechanism_inv_1_tt.png", "mechanism_inv_1_ff.png",
                                             "mechanism_nand2_1_tt.png", "mechanism_nand2_1_ff.png"]
    assert sorted(path.name for path in (tmp_path / "figures").iterdir()) == sorted(path.name for path in paths)
    for path in paths:
        cell, section = path.stem.split("_", 1)[1].rsplit("_", 1)
        size = path.stat().st_size
        print(f"{path.name}: {size} bytes")
        assert path.read_bytes()[:8] == PNG
        with Image.open(path) as image:
            assert image.text == {"Title": MECHANISM_TITLE.format(cell, section), "Description": STAMP}


def test_mechanism_rerun_writes_same_bytes(mechanism_case, tmp_path):
    first = draw_mechanisms(mechanism_case, tmp_path / "first")
    again = draw_mechanisms(mechanism_case, tmp_path / "again")
    assert len(first) == len(again) == 2
    for one, other in zip(first, again):
        print(f"comparing two writes of {one.name}")
        assert one.read_bytes() == other.read_bytes()


def test_mechanism_section_order_leaves_bytes_alone(mechanism_case, tmp_path):
    # Draw ff after tt on the same figure, and ff alone
    frame, _, loaded = mechanism_case
    both = with_ff(frame)
    after = draw_mechanisms(mechanism_case, tmp_path / "after", both,
                            dataclasses.replace(loaded, sections=("tt", "ff")))
    alone = draw_mechanisms(mechanism_case, tmp_path / "alone", both, dataclasses.replace(loaded, sections=("ff",)))
    later = [path for path in after if path.stem.endswith("_ff")]
    assert len(later) == len(alone) == 2
    for one, other in zip(later, alone):
        print(f"comparing {one.name} drawn after tt and alone")
        assert one.name == other.name
        assert one.read_bytes() == other.read_bytes()


@pytest.mark.parametrize("subject, vector, temp, quantity", [
    ("inv_1", "0", 25.0, "i_channel_a"),
    ("nand2_1", "11", -40.0, "i_impact_a"),
    ("nand2_1", "00", -40.0, "i_gidl_a"),
])
def test_mechanism_missing_row_is_named(mechanism_case, tmp_path, subject, vector, temp, quantity):
    frame = mechanism_case[0]
    at = ((frame.study == "cell") & (frame.subject == subject) & (frame.vector == vector) & (frame.temp_c == temp)
          & (frame.supply_v == 1.28) & (frame.quantity == quantity))
    assert at.sum() == 1
    named = f"lacks {quantity} of {subject} at vector {vector}, tt, 1.28 V, {temp:g} C"
    with pytest.raises(ValueError, match=re.escape(named)) as raised:
        draw_mechanisms(mechanism_case, tmp_path / "figures", frame[~at])
    print("refused:", raised.value)


def test_mechanism_doubled_row_is_named(mechanism_case, tmp_path):
    frame = mechanism_case[0]
    row = frame[(frame.study == "cell") & (frame.subject == "nand2_1") & (frame.vector == "01")
                & (frame.supply_v == 1.8) & (frame.temp_c == 25.0) & (frame.quantity == "i_junction_a")]
    assert len(row) == 1
    named = "holds i_junction_a of nand2_1 at vector 01, tt, 1.80 V, 25 C twice"
    with pytest.raises(ValueError, match=re.escape(named)) as raised:
        draw_mechanisms(mechanism_case, tmp_path / "figures", pandas.concat([frame, row], ignore_index=True))
    print("refused:", raised.value)


@pytest.mark.parametrize("value", ["1.5e-14 A", "", "nan", float("nan"), float("inf"), float("-inf"), None, True])
def test_mechanism_value_not_a_number_is_named(mechanism_case, tmp_path, value):
    frame = mechanism_case[0].copy()
    frame["value"] = frame["value"].astype(object)
    at = ((frame.study == "cell") & (frame.subject == "inv_1") & (frame.vector == "1") & (frame.supply_v == 1.8)
          & (frame.temp_c == -40.0) & (frame.quantity == "i_gidl_a"))
    assert at.sum() == 1
    frame.at[frame.index[at][0], "value"] = value
    named = "for i_gidl_a of inv_1 at vector 1, tt, 1.80 V, -40 C, which is not a number"
    with pytest.raises(ValueError, match=re.escape(named)) as raised:
        draw_mechanisms(mechanism_case, tmp_path / "figures", frame)
    print("refused:", raised.value)


def test_mechanism_garbled_value_in_table_is_named(mechanism_case, tmp_path):
    # Write the case with one value garbled, seal it and read it back as the study would
    text = seal.opened(MECHANISM_CASE, "")
    line = "cell,nand2_1,10,tt,1.28,25.0,i_gidl_a,0.0,current,resolved\n"
    assert text.count(line) == 1
    path = tmp_path / "garbled.csv"
    path.write_text(seal.sealed(text.replace(line, line.replace(",0.0,", ",0.0.1,"))))
    named = "for i_gidl_a of nand2_1 at vector 10, tt, 1.28 V, 25 C, which is not a number"
    with pytest.raises(ValueError, match=re.escape(named)) as raised:
        draw_mechanisms(mechanism_case, tmp_path / "figures", results.read(path))
    print("refused:", raised.value)


@pytest.mark.parametrize("resolution", ["-", "", "Below", "unresolved"])
def test_mechanism_unknown_resolution_is_named(mechanism_case, tmp_path, resolution):
    frame = mechanism_case[0].copy()
    at = ((frame.study == "cell") & (frame.subject == "nand2_1") & (frame.vector == "00") & (frame.supply_v == 1.8)
          & (frame.temp_c == 25.0) & (frame.quantity == "i_impact_a"))
    assert at.sum() == 1
    frame.loc[at, "resolution"] = resolution
    named = f"gives i_impact_a of nand2_1 at vector 00, tt, 1.80 V, 25 C the resolution {resolution!r}"
    with pytest.raises(ValueError, match=re.escape(named)) as raised:
        draw_mechanisms(mechanism_case, tmp_path / "figures", frame)
    print("refused:", raised.value)


@pytest.mark.parametrize("column", ["resolution", "quantity", "value"])
def test_mechanism_table_without_columns_is_refused(mechanism_case, tmp_path, column):
    with pytest.raises(ValueError, match=re.escape(f"lacks columns ['{column}']")):
        draw_mechanisms(mechanism_case, tmp_path / "figures", mechanism_case[0].drop(columns=[column]))


def test_mechanism_study_without_split_is_refused(mechanism_case, tmp_path):
    # A states table of a run before the split holds no term at all
    frame = mechanism_case[0]
    older = frame[~frame.quantity.str.startswith("i_") | (frame.study != "cell")]
    with pytest.raises(ValueError, match=re.escape("lacks i_channel_a of inv_1 at vector 0, tt, 1.80 V, -40 C")):
        draw_mechanisms(mechanism_case, tmp_path / "figures", older)


@pytest.mark.parametrize("cell, vectors, supply, temp, note", [
    ("inv_1", ["0", "1"], 1.8, 25.0, "terms left out: 1 at 0"),
    ("nand2_1", ["00", "01", "10", "11"], 1.8, 25.0, "terms left out: 1 below resolution, 1 negative, 3 at 0"),
    ("inv_1", ["0", "1"], 1.28, 25.0, "terms left out: 2 below resolution, 1 at 0"),
    ("nand2_1", ["00", "01", "10", "11"], 1.28, 25.0, "terms left out: 4 below resolution, 3 at 0"),
    ("inv_1", ["0", "1"], 1.8, -40.0, "terms left out: 6 below resolution\n1 state without a term shown"),
    ("nand2_1", ["00", "01", "10", "11"], 1.8, -40.0,
     "terms left out: 7 below resolution, 1 negative, 2 at 0\n1 state without a term shown"),
    ("inv_1", ["0", "1"], 1.28, -40.0, "terms left out: 8 below resolution\n2 states without a term shown"),
    ("nand2_1", ["00", "01", "10", "11"], 1.28, -40.0,
     "terms left out: 10 below resolution, 1 negative, 2 at 0\n2 states without a term shown"),
])
def test_mechanism_panel_counts_terms_left_out(mechanism_case, cell, vectors, supply, temp, note):
    split = cellfigures.Split(mechanism_case[0])
    stacks, text = cellfigures.panel_terms(split, cell, vectors, "tt", supply, temp)
    print(f"{cell}, {supply:.2f} V, {temp:g} C: {text!r}")
    assert text == note
    assert len(stacks) == len(vectors)
    for shown in stacks:
        assert all(current > 0 for _, current in shown)


def test_mechanism_panel_keeps_split_order():
    # Stack the shown terms of nand2_1 11 at 1.80 V, 25 C in the order of the split
    split = cellfigures.Split(results.read(MECHANISM_CASE))
    stacks, _ = cellfigures.panel_terms(split, "nand2_1", ["11", "01"], "tt", 1.8, 25.0)
    assert stacks[0] == [("i_channel_a", 4.0e-14), ("i_gidl_a", 1.5e-12), ("i_junction_a", 8.0e-16),
                         ("i_impact_a", 9.0e-17)]
    assert stacks[1] == [("i_channel_a", 2.0e-14), ("i_impact_a", 4.0e-17)]


@pytest.mark.parametrize("current, resolution, reason", [
    (5e-324, "resolved", None),
    (1e-300, "resolved", None),
    (0.0, "resolved", "at 0"),
    (-0.0, "resolved", "at 0"),
    (-5e-324, "resolved", "negative"),
    (-1e-300, "resolved", "negative"),
    (1.5e-12, "below", "below resolution"),
    (0.0, "below", "below resolution"),
    (-1e-18, "below", "below resolution"),
])
def test_mechanism_term_on_either_side_of_0(current, resolution, reason):
    shown, reasons = cellfigures.standing([("i_junction_a", current, resolution)])
    print(f"{current!r} {resolution}: shown {shown}, left out {reasons}")
    if reason is None:
        assert shown == [("i_junction_a", current)] and reasons == []
    else:
        assert shown == [] and reasons == [reason]


def test_mechanism_note_without_terms_left_out():
    assert cellfigures.left_out_note([], 0) == "terms left out: none"


def test_mechanism_bars_stack_running_sums():
    stacks = [[("i_channel_a", 2e-14), ("i_gidl_a", 1.5e-12), ("i_impact_a", 3e-17)], [], [("i_junction_a", 4e-16)]]
    placed = cellfigures.segments(stacks, 1e-16)
    tops = 2e-14 + 1.5e-12, 2e-14 + 1.5e-12 + 3e-17
    assert placed == {"i_channel_a": [(0, 1e-16, 2e-14)], "i_gidl_a": [(0, 2e-14, tops[0])],
                      "i_junction_a": [(2, 1e-16, 4e-16)], "i_impact_a": [(0, tops[0], tops[1])]}


@pytest.mark.parametrize("stacks", [
    [[("i_channel_a", 3e-15)], [("i_channel_a", 2e-14), ("i_gidl_a", 1.5e-12)]],
    [[("i_channel_a", 2e-14), ("i_gidl_a", 1.5e-12)], [("i_channel_a", 3e-15)]],
])
def test_mechanism_axis_spans_least_base_and_greatest_total_in_either_order(stacks):
    bottom, top = cellfigures.log_limits(stacks + [[]])
    print(f"axis {bottom:g} to {top:g}")
    assert bottom == 1e-15
    high, low = math.log10(1.52e-12), -15
    assert math.log10(top) == pytest.approx(high + 0.25 * (high - low), rel=1e-12)


@pytest.mark.parametrize("base, bottom", [(2.0000001e-15, 1e-15), (2e-15, 1e-15), (1.9999999e-15, 1e-16),
                                          (1e-15, 1e-16)])
def test_mechanism_axis_bottom_on_either_side_of_a_decade(base, bottom):
    assert cellfigures.log_limits([[("i_channel_a", base)]])[0] == bottom


def test_mechanism_axis_without_a_bar_is_refused():
    with pytest.raises(ValueError, match="no term stands"):
        cellfigures.log_limits([[], []])


@pytest.mark.parametrize("base, refused", [(5e-324, True), (1e-323, True), (1e-320, False)])
def test_mechanism_axis_refuses_a_base_it_cannot_halve(base, refused):
    if refused:
        with pytest.raises(ValueError, match="too close to 0"):
            cellfigures.log_limits([[("i_channel_a", base)]])
    else:
        assert cellfigures.log_limits([[("i_channel_a", base)]])[0] > 0
