# Table figures
import math

import pytest
from PIL import Image

from pileguard import cells, figures, table, tablefigures

PNG = b"\x89PNG\r\n\x1a\n"
STAMP = "pileguard table, configuration made-up, sha256 of the test table"
GRID = table.Grid((1.28, 1.6, 1.95), (-40.0, 25.0, 125.0))


@pytest.fixture(scope="module")
def cell_list():
    return {cell.name: cell for cell in cells.load_cells(["inv_1", "nand2_1"])}


def currents(scale, spike=1.0):
    """A current at every point of GRID that rises with supply and temperature, times scale, and times spike at the
    hottest point of the top supply."""
    values = {}
    for temp, supply in GRID.points():
        current = scale * 1e-14 * math.exp(0.03 * temp) * (supply / 1.28) ** 3
        values[(supply, temp)] = current * (spike if (supply, temp) == (1.95, 125.0) else 1.0)
    return values


def made_up(scales, subject="nand2_1", section="tt", below=None):
    return table.Table.from_values(section, GRID, {(subject, vector): currents(scale) for vector, scale in
                                                   scales.items()}, below)


@pytest.mark.parametrize("scales, highest, lowest", [
    ({"0": 2.0, "1": 1.0}, "0", "1"),
    ({"0": 1.0, "1": 2.0}, "1", "0"),
    ({"0": 1.5, "1": 1.5}, "0", "0"),
])
def test_inverter_picks_in_both_orders_and_a_tie(cell_list, scales, highest, lowest):
    picked = tablefigures.extremes(made_up(scales, "inv_1"), cell_list["inv_1"])
    print(f"scales {scales}: highest and lowest {picked}, expected {(highest, lowest)}")
    assert picked == (highest, lowest)


@pytest.mark.parametrize("scales, highest, lowest", [
    ({"00": 1.0, "01": 4.0, "10": 4.0, "11": 1.0}, "01", "00"),
    ({"00": 3.0, "01": 2.0, "10": 2.0 * (1 + 1e-12), "11": 3.0}, "00", "01"),
    ({"00": 1.0, "01": 4.0, "10": 4.0 * (1 + 1e-12), "11": 1.0 * (1 - 1e-12)}, "10", "11"),
])
def test_tie_goes_to_first_vector_and_a_hair_breaks_it(cell_list, scales, highest, lowest):
    picked = tablefigures.extremes(made_up(scales), cell_list["nand2_1"])
    print(f"scales {scales}: highest and lowest {picked}, expected {(highest, lowest)}")
    assert picked == (highest, lowest)


def test_pick_is_by_geometric_mean(cell_list):
    # Give state 01 a spike of 20 at one of the nine points. That lifts its arithmetic mean above that of state 10,
    # which is 1.5 times state 00 everywhere, but its geometric mean only by 20 ** (1 / 9) = 1.39.
    values = {("nand2_1", "00"): currents(1.0), ("nand2_1", "01"): currents(1.0, spike=20.0),
              ("nand2_1", "10"): currents(1.5), ("nand2_1", "11"): currents(1.0)}
    made = table.Table.from_values("tt", GRID, values)
    arithmetic = {vector: sum(values[("nand2_1", vector)].values()) for vector in ("01", "10")}
    print(f"arithmetic sums 01 {arithmetic['01']:.4g} A and 10 {arithmetic['10']:.4g} A")
    assert arithmetic["01"] > arithmetic["10"]
    picked = tablefigures.extremes(made, cell_list["nand2_1"])
    print(f"highest and lowest by the geometric mean: {picked}")
    assert picked == ("10", "00")


def test_highest_and_lowest_picked_among_resolved_values(cell_list):
    # 00 and 01 are below resolution at -40 C, with raw readings of -5 aA and 1 nA there. Over each state's own
    # resolved points 01 would rank above 10 and 11 below 00, because dropping -40 C lifts a geometric mean by e ** 1.15.
    cold = {(supply, -40.0) for supply in GRID.supplies}
    values = {("nand2_1", vector): currents(scale) for vector, scale in (("00", 0.4), ("01", 1.2), ("10", 1.5),
                                                                          ("11", 0.5))}
    for point in cold:
        values[("nand2_1", "00")][point] = -5e-18
        values[("nand2_1", "01")][point] = 1e-9
    made = table.Table.from_values("tt", GRID, values, {("nand2_1", "00"): cold, ("nand2_1", "01"): cold})
    picked = tablefigures.extremes(made, cell_list["nand2_1"])
    print(f"highest and lowest over the points where every state is resolved: {picked}")
    assert picked == ("10", "00")


def test_cell_without_a_point_where_every_state_is_resolved_refused(cell_list):
    # State 0 is below resolution on the lowest supply, and state 1 on every other
    low = {point for point in currents(1.0) if point[0] == 1.28}
    made = made_up({"0": 1.0, "1": 2.0}, "inv_1", below={("inv_1", "0"): low,
                                                          ("inv_1", "1"): set(currents(1.0)) - low})
    with pytest.raises(ValueError, match="no grid point at which every state of inv_1 is resolved"):
        tablefigures.extremes(made, cell_list["inv_1"])


def test_points_below_resolution_leave_gaps_and_are_counted(cell_list):
    # The highest state, 10, is below resolution at -40 C on the two lower supplies
    below = {("nand2_1", "10"): {(1.28, -40.0), (1.6, -40.0)}}
    made = made_up({"00": 1.0, "01": 2.0, "10": 3.0, "11": 0.5}, below=below)
    sheet = tablefigures.Sheet(made, 16, 1, STAMP)
    sheet.draw(cell_list["nand2_1"])
    highest, lowest = sheet.axes
    for line, supply in zip(highest.get_lines(), GRID.supplies):
        heights = list(line.get_ydata())
        print(f"highest panel, {supply} V: {heights}")
        assert math.isnan(heights[0]) == (supply in (1.28, 1.6))
        assert all(math.isfinite(value) for value in heights[1:])

    # Leave out the playback points whose grid cell holds one of them, and say how many
    points = table.playback_points(GRID, 16, 1)
    unformed = sum(math.isnan(made.value("nand2_1", "10", supply, temp)) for temp, supply, _ in points)
    marked = sum(len(mark.get_offsets()) for mark in highest.collections)
    print(f"{highest.get_xlabel()!r}: {marked} of {len(points)} playback points marked")
    assert unformed > 0 and marked == len(points) - unformed
    assert f"left out below resolution: 2 grid points, {unformed} playback points" in highest.get_xlabel()

    # Draw the lowest state whole, without a count
    assert lowest.get_xlabel() == "temperature (C)"
    assert sum(len(mark.get_offsets()) for mark in lowest.collections) == len(points)
    assert all(math.isfinite(value) for line in lowest.get_lines() for value in line.get_ydata())


def test_made_up_table_draws_a_figure(cell_list, tmp_path):
    tables = {"tt": made_up({"00": 1.0, "01": 2.0, "10": 3.0, "11": 0.5}),
              "ff": made_up({"00": 2.0, "01": 4.0, "10": 6.0, "11": 1.0}, section="ff")}
    paths = tablefigures.table_figures(tables, [cell_list["nand2_1"]], 4, 1, tmp_path, STAMP)
    assert [path.name for path in paths] == ["leak_nand2_1_tt.png", "leak_nand2_1_ff.png"]
    for path, section in zip(paths, ("tt", "ff")):
        size = path.stat().st_size
        print(f"{path.name}: {size} bytes")
        assert path.read_bytes()[:8] == PNG
        assert size < 150_000
        with Image.open(path) as image:
            assert image.text == {"Title": f"Leakage of nand2_1 in the table, {section}", "Description": STAMP}


def test_rerun_writes_same_bytes(cell_list, tmp_path):
    tables = {"tt": made_up({"00": 1.0, "01": 2.0, "10": 3.0, "11": 0.5})}
    (tmp_path / "first").mkdir()
    (tmp_path / "again").mkdir()
    first = tablefigures.table_figures(tables, [cell_list["nand2_1"]], 4, 1, tmp_path / "first", STAMP)
    again = tablefigures.table_figures(tables, [cell_list["nand2_1"]], 4, 1, tmp_path / "again", STAMP)
    for one, other in zip(first, again):
        print(f"comparing two writes of {one.name}")
        assert one.read_bytes() == other.read_bytes()


def test_sheet_drawn_in_parts_equals_a_whole_drawing(cell_list, tmp_path):
    # Draw the inverter after nand2_1 on the same sheet, then draw the whole figure afresh
    made = table.Table.from_values("tt", GRID, {("nand2_1", vector): currents(scale) for vector, scale in
                                                (("00", 1.0), ("01", 2.0), ("10", 3.0), ("11", 0.5))}
                                   | {("inv_1", "0"): currents(40.0), ("inv_1", "1"): currents(0.01)})
    sheet = tablefigures.Sheet(made, 4, 1, STAMP)
    sheet.draw(cell_list["nand2_1"])
    sheet.draw(cell_list["inv_1"])
    parts = sheet.save(cell_list["inv_1"], tmp_path / "parts.png")
    whole = figures.save(sheet.figure, tmp_path / "whole.png", "Leakage of inv_1 in the table, tt", STAMP)
    print(f"comparing {parts.name} with {whole.name}")
    assert parts.read_bytes() == whole.read_bytes()


@pytest.mark.parametrize("draws, seed", [(0, 1), (5, 1), (5, 7), (16, 1)])
def test_marked_points_are_the_playback_points(cell_list, draws, seed):
    made = made_up({"00": 1.0, "01": 2.0, "10": 3.0, "11": 0.5})
    sheet = tablefigures.Sheet(made, draws, seed, STAMP)
    sheet.draw(cell_list["nand2_1"])
    expected = table.playback_points(GRID, draws, seed)
    for axis, vector in zip(sheet.axes, ("10", "11")):
        # Read each marker's temperature, supply and height back from the figure
        marked = []
        for mark in axis.collections:
            for (temp, height), supply in zip(mark.get_offsets(), mark.get_array()):
                marked.append((float(temp), float(supply), mark.get_gid(), float(height)))
        print(f"panel of {vector}: {len(marked)} points marked, {len(expected)} playback points")
        assert sorted(point[:3] for point in marked) == sorted(expected)
        for temp, supply, kind, height in marked:
            assert height == pytest.approx(made.value("nand2_1", vector, supply, temp) * 1e15, rel=1e-12, abs=0)
    assert len(expected) == 4 + draws


def test_lines_run_through_the_grid_points(cell_list):
    made = made_up({"00": 1.0, "01": 2.0, "10": 3.0, "11": 0.5})
    sheet = tablefigures.Sheet(made, 2, 1, STAMP)
    sheet.draw(cell_list["nand2_1"])
    for axis, vector in zip(sheet.axes, ("10", "11")):
        lines = axis.get_lines()
        print(f"panel of {vector}: {len(lines)} lines, one per grid supply")
        assert len(lines) == len(GRID.supplies)
        for line, supply in zip(lines, GRID.supplies):
            assert list(line.get_xdata()) == list(GRID.temps)
            expected = [made.value("nand2_1", vector, supply, temp) * 1e15 for temp in GRID.temps]
            assert list(line.get_ydata()) == pytest.approx(expected, rel=1e-12, abs=0)


def test_cell_missing_from_the_table_is_refused(cell_list, tmp_path):
    made = made_up({"00": 1.0, "01": 2.0, "10": 3.0, "11": 0.5})
    with pytest.raises(ValueError, match="the table of tt holds no state of inv_1"):
        tablefigures.table_figures({"tt": made}, [cell_list["nand2_1"], cell_list["inv_1"]], 4, 1, tmp_path, STAMP)


def test_state_missing_from_the_table_is_refused(cell_list):
    made = made_up({"00": 1.0, "01": 2.0, "11": 0.5})
    with pytest.raises(ValueError, match="the table of tt lacks nand2_1 states 10"):
        tablefigures.extremes(made, cell_list["nand2_1"])


@pytest.mark.parametrize("vector, message", [
    ("0x", "is not a string of 0 and 1"),
    ("", "is not a string of 0 and 1"),
    ("1 0", "is not a string of 0 and 1"),
    ("010", "which is not 2 inputs wide"),
    ("1", "which is not 2 inputs wide"),
])
def test_garbled_vector_is_refused(cell_list, vector, message):
    made = made_up({"00": 1.0, "01": 2.0, "10": 3.0, "11": 0.5, vector: 1.0})
    with pytest.raises(ValueError, match=message):
        tablefigures.extremes(made, cell_list["nand2_1"])


def test_empty_table_is_refused(cell_list, tmp_path):
    with pytest.raises(ValueError, match="the table of tt holds no state"):
        tablefigures.table_figures({"tt": table.Table("tt", GRID)}, [cell_list["inv_1"]], 4, 1, tmp_path, STAMP)
    with pytest.raises(ValueError, match="the leakage table holds no section"):
        tablefigures.table_figures({}, [cell_list["inv_1"]], 4, 1, tmp_path, STAMP)
    with pytest.raises(ValueError, match="holds no state"):
        table.Table.from_values("tt", GRID, {})
    assert not list(tmp_path.glob("*.png"))


def test_report_names_the_figures():
    text = table.report({}, [], None, ["leak_inv_1_tt.png", "leak_inv_1_ff.png"])
    named = [line.strip() for line in text.split("one figure per cell and section:\n")[1].splitlines()]
    print("named:", " ".join(named))
    assert named == ["leak_inv_1_tt.png", "leak_inv_1_ff.png"]


@pytest.mark.parametrize("rise, decades", [(0.0, []), (0.03, ["10", "100", "1000"])])
def test_every_panel_keeps_two_distinct_labels(cell_list, rise, decades):
    # Draw an inverter whose current is flat in temperature, so that its panels span only a factor of 1.4 squared,
    # and one that rises, whose panels span over two decades
    values = {}
    for vector, scale in (("0", 3.0), ("1", 2.0)):
        values[("inv_1", vector)] = {(supply, temp): scale * 1e-14 * math.exp(rise * temp) for temp, supply in
                                     GRID.points()}
    sheet = tablefigures.Sheet(table.Table.from_values("tt", GRID, values), 2, 1, STAMP)
    sheet.draw(cell_list["inv_1"])
    for axis in sheet.axes:
        low, high = axis.get_ylim()
        shown = [label.get_text() for label in axis.get_yticklabels() if low <= label.get_position()[1] <= high]
        print(f"{axis.get_title()}: {low:.4g} to {high:.4g} fA, labels {shown}")
        assert len(shown) >= 2
        assert len(set(shown)) == len(shown)
        assert all(text in shown for text in decades)
