# Cell figures
import dataclasses
import math
import re
from collections import Counter

import pandas
import pytest
from PIL import Image

from pileguard import cellfigures, cli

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
    drawn = sorted(path.name for path in folder.glob("*.png"))
    named = [line.strip() for line in text.split("one figure per cell\nand section:\n")[1].splitlines()]
    print("named:", " ".join(named))
    assert named == [f"xs_{cell.name}_tt.png" for cell in cells]
    assert sorted(named) == drawn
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
