# Leakage table tests
import math
import re
import shutil
from pathlib import Path

import pandas as pd
import pytest

from pileguard import bounds, config, results, seal, table

# Made-up 3 by 3 table: supplies 1.0, 1.5, 2.0 V and temperatures 0, 50, 100 C, every value different
CASES = Path(__file__).parent / "cases" / "table"
SMALL = table.Grid((1.0, 1.5, 2.0), (0.0, 50.0, 100.0))
CURRENTS = [[1e-15, 4e-15, 32e-15],
            [3e-15, 9e-15, 81e-15],
            [5e-15, 20e-15, 250e-15]]


def small_table(currents=CURRENTS, grid=SMALL):
    values = {("nand2_1", "00"): {(supply, temp): currents[i][j] for i, supply in enumerate(grid.supplies)
                                  for j, temp in enumerate(grid.temps)}}
    return table.Table.from_values("tt", grid, values)


def written_out(i, j, along_supply, along_temp, currents=CURRENTS):
    """Bilinear in the natural log of the four corner currents, written out."""
    log = [[math.log(value) for value in row] for row in currents]
    return math.exp((1 - along_supply) * (1 - along_temp) * log[i][j] + along_supply * (1 - along_temp) * log[i + 1][j]
                    + (1 - along_supply) * along_temp * log[i][j + 1] + along_supply * along_temp * log[i + 1][j + 1])


# Interpolation

@pytest.mark.parametrize("supply, temp, cell, fractions", [
    (1.2, 10.0, (0, 0), (0.4, 0.2)),        # off the grid in both axes at once
    (1.9, 30.0, (1, 0), (0.8, 0.6)),        # last supply interval
    (1.1, 90.0, (0, 1), (0.2, 0.8)),        # last temperature interval
    (1.75, 75.0, (1, 1), (0.5, 0.5)),       # last interval of both axes
    (2.0, 100.0, (1, 1), (1.0, 1.0)),       # the top corner closes the last interval
    (1.5, 20.0, (1, 0), (0.0, 0.4)),        # on a supply line
    (1.3, 50.0, (0, 1), (0.6, 0.0)),        # on a temperature line
])
def test_interpolation_against_hand_calculation(supply, temp, cell, fractions):
    got = small_table().value("nand2_1", "00", supply, temp)
    expected = written_out(*cell, *fractions)
    print(f"{supply} V, {temp} C: table {got * 1e15:.6f} fA, written out {expected * 1e15:.6f} fA")
    assert got == pytest.approx(expected, rel=1e-12)


def test_grid_points_give_their_own_values():
    made = small_table()
    for i, supply in enumerate(SMALL.supplies):
        for j, temp in enumerate(SMALL.temps):
            assert made.value("nand2_1", "00", supply, temp) == pytest.approx(CURRENTS[i][j], rel=1e-14)


def test_swapped_fractions_differ_off_the_diagonal():
    # The point lies 0.8 of the way in supply and 0.2 in temperature, so a swap of the two reads another value
    made = small_table()
    right, swapped = written_out(1, 1, 0.8, 0.2), written_out(1, 1, 0.2, 0.8)
    print(f"1.9 V, 60 C: {right * 1e15:.4f} fA, with the fractions swapped {swapped * 1e15:.4f} fA")
    assert made.value("nand2_1", "00", 1.9, 60.0) == pytest.approx(right, rel=1e-12)
    assert abs(swapped / right - 1) > 0.5


def test_exponential_in_temperature_is_exact():
    grid = table.Grid((1.28, 1.8), (-40.0, 25.0, 100.0, 125.0))

    def current(supply, temp):
        return 2e-15 * supply * math.exp(temp / 17.0)

    made = table.Table.from_values("tt", grid, {("inv_1", "0"): {(supply, temp): current(supply, temp)
                                                                  for supply in grid.supplies for temp in grid.temps}})
    for temp in (-33.0, 0.0, 61.7, 118.0):
        got = made.value("inv_1", "0", 1.8, temp)
        print(f"{temp} C: table {got:.10g} A, exponential {current(1.8, temp):.10g} A")
        assert got == pytest.approx(current(1.8, temp), rel=1e-12)


# Interpolation beside a point below resolution

# A point inside each grid cell of SMALL, and the top corner, with the indices of the cell that holds it
INSIDE = [(1.2, 10.0, (0, 0)), (1.9, 30.0, (1, 0)), (1.1, 90.0, (0, 1)), (1.75, 75.0, (1, 1)), (2.0, 100.0, (1, 1))]


@pytest.mark.parametrize("corner, unformed", [
    ((1.5, 0.0), {(1.2, 10.0), (1.9, 30.0)}),         # shared by both supply intervals at 0 C
    ((1.0, 50.0), {(1.2, 10.0), (1.1, 90.0)}),        # shared by both temperature intervals at 1 V
    ((2.0, 100.0), {(1.75, 75.0), (2.0, 100.0)}),     # held by the last interval of both axes alone
])
def test_interpolation_beside_a_corner_below_resolution_is_not_formed(corner, unformed):
    # Give the corner a raw reading under 0, which a corner marked below may hold
    i, j = SMALL.supplies.index(corner[0]), SMALL.temps.index(corner[1])
    currents = [list(row) for row in CURRENTS]
    currents[i][j] = -3e-18
    values = {("nand2_1", "00"): {(supply, temp): currents[a][b] for a, supply in enumerate(SMALL.supplies)
                                  for b, temp in enumerate(SMALL.temps)}}
    made = table.Table.from_values("tt", SMALL, values, {("nand2_1", "00"): {corner}})
    for supply, temp, cell in INSIDE:
        got = made.value("nand2_1", "00", supply, temp)
        fractions = ((supply - SMALL.supplies[cell[0]]) / 0.5, (temp - SMALL.temps[cell[1]]) / 50.0)
        print(f"corner {corner} below: {supply} V, {temp} C reads {got!r}")
        if (supply, temp) in unformed:
            assert math.isnan(got)
        else:
            assert got == pytest.approx(written_out(*cell, *fractions), rel=1e-12)

    # Keep the raw reading of the corner beside the others of its grid cell
    held = made.corners("nand2_1", "00", *next((s, t) for s, t in unformed))
    print(held)
    assert [(item.supply, item.temp) for item in held if not item.resolved] == [corner]
    assert {item.current for item in held} >= {-3e-18}


def test_every_state_keeps_its_own_points_below():
    other = [[2 * value for value in row] for row in CURRENTS]
    values = {("nand2_1", vector): {(supply, temp): currents[i][j] for i, supply in enumerate(SMALL.supplies)
                                    for j, temp in enumerate(SMALL.temps)}
              for vector, currents in (("00", CURRENTS), ("11", other))}
    made = table.Table.from_values("tt", SMALL, values, {("nand2_1", "00"): {(1.0, 0.0)}})
    assert math.isnan(made.value("nand2_1", "00", 1.2, 10.0))
    assert made.value("nand2_1", "11", 1.2, 10.0) == pytest.approx(2 * written_out(0, 0, 0.4, 0.2), rel=1e-12)


def test_point_below_off_the_grid_refused():
    values = {("nand2_1", "00"): {(supply, temp): CURRENTS[i][j] for i, supply in enumerate(SMALL.supplies)
                                  for j, temp in enumerate(SMALL.temps)}}
    with pytest.raises(ValueError, match="holds 1.2 V, 0 C, which is no point of the grid"):
        table.Table.from_values("tt", SMALL, values, {("nand2_1", "00"): {(1.2, 0.0)}})
    with pytest.raises(ValueError, match="nand2_1 11 is marked below resolution and holds no value"):
        table.Table.from_values("tt", SMALL, values, {("nand2_1", "11"): {(1.0, 0.0)}})


# Refusals

@pytest.fixture(scope="module")
def starting():
    return table.starting_grid()


def test_starting_grid_from_the_headers(starting):
    print(f"supplies {starting.supplies}, temperatures {starting.temps}")
    assert len(starting.supplies) == 10
    assert starting.supplies[0] == 1.28 and starting.supplies[-1] == 1.95
    assert starting.temps == (-40.0, 25.0, 100.0, 125.0)


def test_cells_points_lie_on_the_starting_grid(starting):
    points = set(starting.points())
    for point in config.load().points():
        assert point in points


@pytest.mark.parametrize("supply, temp, axis", [(1.27, 25.0, "supply"), (1.96, 25.0, "supply"),
                                                (1.8, -41.0, "temperature"), (1.8, 126.0, "temperature")])
def test_point_outside_the_grid_refused(starting, supply, temp, axis):
    made = table.Table.from_values("tt", starting, {("inv_1", "1"): {(s, t): 1e-14 for t, s in starting.points()}})
    with pytest.raises(ValueError, match=f"{axis} .* lies outside the table's"):
        made.value("inv_1", "1", supply, temp)


def long_rows(currents=CURRENTS, grid=SMALL, below=()):
    """Rows of the table study, every reading resolved but those at the (supply, temp) points of below."""
    return [results.row(table.STUDY, "nand2_1", "00", "tt", supply, temp, "i_leak_a", currents[i][j],
                        results.BELOW if (supply, temp) in below else results.RESOLVED)
            for i, supply in enumerate(grid.supplies) for j, temp in enumerate(grid.temps)]


def test_long_table_read_back():
    tables = table.tables_of(results.table(long_rows()))
    assert list(tables) == ["tt"]
    assert tables["tt"].value("nand2_1", "00", 1.2, 10.0) == pytest.approx(written_out(0, 0, 0.4, 0.2), rel=1e-12)


def test_missing_point_refused():
    rows = long_rows()
    del rows[4]
    with pytest.raises(ValueError, match="lacks 1.5 V, 50 C"):
        table.tables_of(results.table(rows))


def test_repeated_point_refused():
    rows = long_rows()
    rows.append(dict(rows[2]))
    with pytest.raises(ValueError, match="holds 1 V, 100 C twice"):
        table.tables_of(results.table(rows))


LINE_BELOW = "table,nand2_1,00,tt,1.5,-40.0,i_leak_a,-1.2e-17,current,below"
# nand2_1 00 of the case at 1.2 V and 70 C, 0.4 through 1 to 1.5 V and 0.6 through 25 to 100 C, written out
CASE_AT_70 = math.exp(0.6 * 0.4 * math.log(2.0e-15) + 0.4 * 0.4 * math.log(3.1e-15) + 0.6 * 0.6 * math.log(3.1e-14)
                      + 0.4 * 0.6 * math.log(4.7e-14))


def test_table_file_marked_below_is_read():
    tables, _ = table.read(CASES / "below.csv")
    made = tables["tt"]
    held = made.corners("nand2_1", "00", 1.2, -10.0)
    print(held)
    assert [(item.current, item.resolved) for item in held] == [(4.2e-17, False), (2.0e-15, True), (-1.2e-17, False),
                                                                (3.1e-15, True)]
    assert math.isnan(made.value("nand2_1", "00", 1.2, -10.0))
    assert math.isnan(made.value("nand2_1", "00", 1.7, 0.0))

    # Form values where every corner is resolved, in the same state and in the other
    assert made.value("nand2_1", "00", 1.2, 70.0) == pytest.approx(CASE_AT_70, rel=1e-12)
    assert made.value("nand2_1", "11", 1.2, -10.0) > 0




@pytest.mark.parametrize("mark, message", [
    ("resolved", "tt nand2_1 00 draws -1.2e-17 A at 1.5 V, -40 C, which is not marked below resolution"),
    ("", "tt nand2_1 00 at 1.5 V, -40 C has the resolution '', neither resolved nor below"),
    ("-", "has the resolution '-', neither resolved nor below"),
    ("Below", "has the resolution 'Below', neither resolved nor below"),
])
def test_table_file_with_an_unmarked_or_garbled_resolution_refused(tmp_path, mark, message):
    text = seal.opened(CASES / "below.csv", "")
    assert LINE_BELOW in text
    path = tmp_path / "table.csv"
    path.write_text(seal.sealed(text.replace(LINE_BELOW, LINE_BELOW.rsplit(",", 1)[0] + "," + mark)))
    with pytest.raises(ValueError, match=re.escape(message)):
        table.read(path)


def test_table_file_with_a_garbled_value_below_refused(tmp_path):
    path = tmp_path / "table.csv"
    text = seal.opened(CASES / "below.csv", "")
    path.write_text(seal.sealed(text.replace(LINE_BELOW, LINE_BELOW.replace("-1.2e-17", "nan"))))
    with pytest.raises(ValueError, match="reads nan A at 1.5 V, -40 C, which is no finite current"):
        table.read(path)


@pytest.mark.parametrize("value, message", [(0.0, "not marked below resolution"),
                                            (-1e-17, "not marked below resolution"),
                                            (math.nan, "no finite current")])
def test_current_at_or_below_zero_refused(value, message):
    currents = [list(row) for row in CURRENTS]
    currents[2][1] = value
    with pytest.raises(ValueError, match=message):
        small_table(currents)


def test_empty_table_refused():
    with pytest.raises(ValueError, match="holds no leakage current"):
        table.tables_of(results.table([]))


@pytest.mark.parametrize("supplies, temps", [((1.8,), (0.0, 25.0)), ((1.8, 1.28), (0.0, 25.0)),
                                             ((1.28, 1.8), (25.0, 25.0))])
def test_grid_needs_two_rising_lines(supplies, temps):
    with pytest.raises(ValueError, match="grid"):
        table.Grid(supplies, temps)


# Refinement on a made-up current with a kink

KINK_C = 37.0


def kinked(supply, temp):
    """A current whose log rises slowly up to KINK_C and fast above it, as a GIDL floor under a channel current."""
    return 1e-12 * supply * math.exp(0.01 * min(temp, KINK_C) + 0.09 * max(temp - KINK_C, 0.0))


def simulate_kink(calls):
    def simulate(wanted):
        calls.append({section: list(points) for section, points in wanted.items()})
        return {section: {(temp, supply): {("inv_1", "0"): (kinked(supply, temp), results.RESOLVED)}
                          for temp, supply in points} for section, points in wanted.items()}
    return simulate


START = table.Grid((1.28, 1.8), (-40.0, 25.0, 100.0, 125.0))


def refine_kink(max_rounds=20, max_lines=40):
    calls = []
    grids, known, rounds = table.refine({"tt": START}, simulate_kink(calls), 0.05, 1e-14, max_rounds, max_lines,
                                        say=print)
    return grids["tt"], known, rounds, calls


def test_refinement_adds_lines_where_the_midpoint_misses():
    grid, known, rounds, calls = refine_kink()
    print(f"final temperatures {grid.temps} after {len(rounds)} rounds")

    # The first round misses at the quarters and the middle of 25 to 100 C, which holds the kink, and nowhere else
    first = [item for number, _, compared in rounds if number == 1 for item in compared if item.ratio > 1]
    assert {item.temp for item in first} == {43.75, 62.5, 81.25}
    assert {43.75, 62.5, 81.25} <= set(grid.temps)
    assert not {-23.75, -7.5, 8.75, 106.25, 112.5, 118.75} & set(grid.temps)
    assert grid.supplies == START.supplies

    # The lines close in on the kink, and the last round holds everywhere
    assert any(low < KINK_C < high and high - low < 5 for low, high in zip(grid.temps, grid.temps[1:]))
    assert all(item.ratio <= 1 for item in rounds[-1][2])

    # No point is simulated twice
    seen = [point for call in calls for point in call["tt"]]
    assert len(seen) == len(set(seen))


def test_refinement_round_cap_met_and_exceeded():
    grid, _, rounds, _ = refine_kink()
    needed = rounds[-1][0]
    print(f"the kink needs {needed} rounds")
    assert refine_kink(max_rounds=needed)[0] == grid
    with pytest.raises(table.RefinementError, match=f"after table.max_rounds = {needed - 1} rounds"):
        refine_kink(max_rounds=needed - 1)


def test_refinement_line_cap_met_and_exceeded():
    grid, _, _, _ = refine_kink()
    lines = len(grid.supplies) + len(grid.temps)
    print(f"the kink needs {lines} lines")
    assert refine_kink(max_lines=lines)[0] == grid
    with pytest.raises(table.RefinementError, match=f"would need {lines} lines, past table.max_lines = {lines - 1}"):
        refine_kink(max_lines=lines - 1)


def test_refinement_failure_names_the_worst_midpoint():
    with pytest.raises(table.RefinementError, match=r"worst midpoints:\n  tt inv_1 0 at .* 43.75 C \(temperature midpoint\)"):
        refine_kink(max_rounds=1)


def smooth(supply, temp):
    """A current exponential in supply and temperature, which the table holds exactly."""
    return 3e-14 * math.exp(1.3 * supply + 0.02 * temp)


def test_midpoint_below_resolution_is_not_judged_and_adds_no_line():
    # inv_1 0 is the kinked current, which misses between 25 and 100 C, but below resolution there; inv_1 1 is below at the
    # grid point 1.8 V, 125 C, so the table forms no value at the midpoints that take weight from it, and forms one
    # at the midpoints of the lines 1.28 V and 100 C, which do not
    def simulate(wanted):
        found = {}
        for section, points in wanted.items():
            for temp, supply in points:
                found.setdefault(section, {})[(temp, supply)] = {
                    ("inv_1", "0"): (kinked(supply, temp), results.BELOW if 25.0 < temp < 100.0 else results.RESOLVED),
                    ("inv_1", "1"): (-2e-18 if (supply, temp) == (1.8, 125.0) else smooth(supply, temp),
                                     results.BELOW if (supply, temp) == (1.8, 125.0) else results.RESOLVED)}
        return found

    grids, _, rounds = table.refine({"tt": START}, simulate, 0.05, 1e-14, 20, 40, say=print)
    assert grids["tt"] == START
    assert len(rounds) == 1
    compared = rounds[0][2]
    skipped = {(item.subject, item.vector, item.supply, item.temp): item for item in compared if not item.judged}
    print(sorted(skipped))
    assert set(skipped) == {("inv_1", "0", supply, temp) for supply in (1.28, 1.8) for temp in (43.75, 62.5, 81.25)} | {
        ("inv_1", "1", 1.8, temp) for temp in (106.25, 112.5, 118.75)} | {("inv_1", "1", 1.54, 125.0)}
    assert len(compared) == 44
    for (_, vector, supply, temp), item in skipped.items():
        assert math.isnan(item.ratio) and item.term == ""
        assert item.reason == (table.MIDPOINT_BELOW if vector == "0" else table.NOT_FORMED)

    # The same midpoint judged would have missed its bound and added 62.5 C
    missed = skipped[("inv_1", "0", 1.8, 62.5)]
    ratio, _ = bounds.state_error(missed.simulated, missed.tabled, 0.05, 1e-14)
    print(f"inv_1 0 at 1.8 V, 62.5 C, had it been judged: {ratio:.3g} of its bound")
    assert ratio > 1

    # Name the comparisons not judged in midpoints.csv and count them in the report
    rows = table.midpoint_rows(rounds)
    named = rows[rows.not_judged != ""]
    assert len(named) == 10 and named.error_over_bound.isna().all()
    assert set(named.resolution[named.vector == "0"]) == {results.BELOW}
    text = table.report(grids, rounds, None)
    print(text)
    assert re.search(r"(?m)^    1 tt\s+44\s+10\s+0 ", text)
    assert "round 1, tt: 10 of 44 not judged" in text
    assert "1.8 V, 62.5 C (temperature): inv_1 0 (b)" in text
    assert "1.54 V, 125 C (supply): inv_1 1 (t)" in text


def test_round_that_judges_nothing_fails():
    def simulate(wanted):
        return {section: {point: {("inv_1", "0"): (1e-17, results.BELOW)} for point in points}
                for section, points in wanted.items()}

    with pytest.raises(table.RefinementError, match="round 1 of tt judges none of its 22 midpoint comparisons"):
        table.refine({"tt": START}, simulate, 0.05, 1e-14, 4, 40, say=print)


def test_reading_without_a_resolution_fails():
    def simulate(wanted):
        return {section: {point: {("inv_1", "0"): (1e-12, results.UNJUDGED)} for point in points}
                for section, points in wanted.items()}

    with pytest.raises(table.StudyError, match="came back with the resolution '-'"):
        table.refine({"tt": START}, simulate, 0.05, 1e-14, 4, 40, say=print)


# Playback points

def test_playback_points_lie_off_the_grid():
    points = table.playback_points(START, 8, 1)
    thirds = [(temp, supply) for temp, supply, kind in points if kind == "third"]
    assert len(thirds) == 3 and len(points) == 11
    assert (125.0 - 25.0 / 3 * 2, 1.28 + 0.52 / 3) == pytest.approx(thirds[-1], rel=1e-9)
    for temp, supply, _ in points:
        assert temp not in START.temps and supply not in START.supplies
        assert START.temps[0] < temp < START.temps[-1] and START.supplies[0] < supply < START.supplies[-1]
    assert table.playback_points(START, 8, 1) == points
    assert table.playback_points(START, 8, 2) != points


class LineDraws:
    """A stand-in for numpy's generator whose first on_line tries (two draws each, a temperature and a supply) land on
    the lowest grid line and the rest one third of the way through the grid."""

    def __init__(self, on_line):
        self.left = 2 * on_line

    def uniform(self, low, high):
        self.left -= 1
        return low if self.left >= 0 else low + (high - low) / 3


@pytest.mark.parametrize("on_line, kept", [(table.TRIES_PER_DRAW * 2 - 2, True), (table.TRIES_PER_DRAW * 2 - 1, False)])
def test_draws_on_grid_lines_bounded_by_count(monkeypatch, on_line, kept):
    # Two points to draw allow 2 * TRIES_PER_DRAW tries, of which the last two must keep a point each
    monkeypatch.setattr(table.np.random, "default_rng", lambda seed: LineDraws(on_line))
    if kept:
        points = table.playback_points(START, 2, 1)
        assert [kind for *_, kind in points].count("drawn") == 2
        print(f"{on_line} tries on a grid line, then both points drawn")
    else:
        with pytest.raises(table.StudyError, match=f"drew {table.TRIES_PER_DRAW * 2} points with seed 1 .* kept 1 of "
                                                   "the 2 it needs; the rest lay on a grid line"):
            table.playback_points(START, 2, 1)


@pytest.mark.parametrize("draws, allowed", [(config.MAX_DRAWS, True), (config.MAX_DRAWS + 1, False),
                                            (1_000_000_000, False)])
def test_draws_bounded(draws, allowed):
    if allowed:
        assert config.load(overrides={"playback": {"draws": draws}}).playback_draws == draws
        assert len(table.playback_points(START, draws, 1)) == 3 + draws
        return
    with pytest.raises(config.ConfigError, match=f"playback.draws = {draws} is more than {config.MAX_DRAWS}"):
        config.load(overrides={"playback": {"draws": draws}})
    with pytest.raises(config.ConfigError, match=f"playback.draws = {draws} lies outside 0 to {config.MAX_DRAWS}"):
        table.playback_points(START, draws, 1)


# The leak command

STAMP = "pileguard table, configuration default, sha256 " + "ab" * 32


def write_small(path, header=(STAMP, *table.grid_lines({"tt": SMALL}))):
    return results.write(results.table(long_rows()), path, header)


def test_lookup_prints_value_cell_and_digest(tmp_path):
    path = write_small(tmp_path / "table.csv")
    text = table.lookup("sky130_fd_sc_hd__nand2_1", "00", "tt", 1.9, 30.0, path)
    print(text)
    expected = written_out(1, 0, 0.8, 0.6)
    assert f"leakage current {expected:.6g} A" in text
    assert f"leakage power   {expected * 1.9:.6g} W" in text
    assert "grid cell       1.5 to 2 V, 0 to 50 C" in text
    assert "sha256 " + "ab" * 32 in text


@pytest.mark.parametrize("cell, vector, section, supply, temp, message", [
    ("nand3_1", "00", "tt", 1.5, 20.0, "holds no cell 'nand3_1'"),
    ("nand2_1", "0x", "tt", 1.5, 20.0, "has no state '0x'"),
    ("nand2_1", "00", "ff", 1.5, 20.0, "holds no section 'ff'"),
    ("nand2_1", "00", "tt", 0.99, 20.0, "supply 0.99 V lies outside"),
    ("nand2_1", "00", "tt", 1.5, 100.5, "temperature 100.5 C lies outside"),
])
def test_lookup_refusals(tmp_path, cell, vector, section, supply, temp, message):
    path = write_small(tmp_path / "table.csv")
    with pytest.raises(config.ConfigError, match=message):
        table.lookup(cell, vector, section, supply, temp, path)


def test_lookup_without_table_or_digest(tmp_path):
    with pytest.raises(config.ConfigError, match="run pileguard table first"):
        table.lookup("nand2_1", "00", "tt", 1.5, 20.0, tmp_path / "table.csv")
    path = write_small(tmp_path / "bare.csv", header=("pileguard table", *table.grid_lines({"tt": SMALL})))
    with pytest.raises(config.ConfigError, match="does not begin with the line that names its configuration digest"):
        table.lookup("nand2_1", "00", "tt", 1.5, 20.0, path)


def test_garbled_table_refused(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text(seal.sealed("# pileguard table, configuration default, sha256 " + "ab" * 32 + "\nstudy,subject\ntable,x\n"))
    with pytest.raises(config.ConfigError, match="lacks columns"):
        table.lookup("nand2_1", "00", "tt", 1.5, 20.0, path)


# One number from the cells study and the table

def test_cells_study_and_table_agree_within_resolution(tmp_path):
    from pileguard import cache, cells, pool, states

    settings = config.load(overrides={"sections": ["tt"]})
    chosen = cells.load_cells(settings.cells)
    shared = (25.0, 1.8)
    studied = states.plan(settings, chosen)
    tabled = table.table_decks(settings, chosen, {"tt": [(-7.5, 1.95), shared, (62.5, 1.35)]}, 1)
    outcomes = pool.run_decks([deck for *_, deck in studied + tabled], 2, cache.Cache(tmp_path / "cache"),
                              label="cells and table decks")
    cell_frame = states.analyse(settings, chosen, studied, outcomes[:len(studied)])
    table_frame = states.analyse(settings, chosen, tabled, outcomes[len(studied):], study=table.STUDY)

    # Compare every state's leakage at the shared point. An op stops once its Newton step falls within reltol, from a
    # start that the ops before it in the deck set, so the two decks agree within reltol of the current or the floor
    # of 100 aA below which a reading is below resolution, and not to the last bit.
    def currents(frame):
        at = frame[(frame.quantity == "i_leak_a") & (frame.temp_c == shared[0]) & (frame.supply_v == shared[1])]
        return dict(zip(zip(at.subject, at.vector), at.value))

    reltol = config.option_pairs(settings.options)["reltol"][1]
    floor = config.tolerances()["node_order"]["min_current_a"]
    from_cells, from_table = currents(cell_frame), currents(table_frame)
    # The 54 states and the two reference devices
    assert len(from_cells) == 56 and set(from_table) == set(from_cells)
    apart = {state: abs(from_cells[state] - from_table[state]) for state in from_cells}
    worst = max(apart, key=lambda state: apart[state] / max(reltol * abs(from_cells[state]), floor))
    print(f"{len(from_cells)} states at {shared[1]} V, {shared[0]} C; {sum(value > 0 for value in apart.values())} differ, "
          f"most {worst}: {from_cells[worst]!r} A and {from_table[worst]!r} A")
    for state, difference in apart.items():
        assert difference <= max(reltol * abs(from_cells[state]), floor), state


def test_round_without_values_fails():
    def simulate(wanted):
        return {section: {point: {("inv_1", "0"): (kinked(point[1], point[0]), results.RESOLVED)}
                          for point in points[1:]} for section, points in wanted.items()}

    with pytest.raises(table.StudyError, match="round 1 of tt gave no values at 1 points, first 1.28 V, -40 C"):
        table.refine({"tt": START}, simulate, 0.05, 1e-14, 4, 40, say=print)


# Configuration

@pytest.mark.parametrize("key, value, message", [
    ("table", {"max_lines": 3}, "table.max_lines must be a whole number of at least 4"),
    ("table", {"max_rounds": 0}, "table.max_rounds must be a whole number of at least 1"),
    ("table", {"points_per_deck": 2.5}, "table.points_per_deck must be a whole number"),
    ("table", {"rounds": 2}, r"\[table\] takes only"),
    ("playback", {"draws": -1}, "playback.draws must be a whole number of at least 0"),
    ("playback", {"seed": "one"}, "playback.seed must be a whole number"),
])
def test_table_keys_refused(key, value, message):
    with pytest.raises(config.ConfigError, match=message):
        config.load(overrides={key: value})


def test_starting_grid_past_the_line_cap_refused_before_any_deck(project_copy, capsys):
    from pileguard import cli

    path = project_copy / "narrow.toml"
    path.write_text("[table]\nmax_lines = 13\n")
    assert cli.main(["table", "--config", str(path)]) == 2
    assert not (project_copy / "build" / "runs").exists()
    error = capsys.readouterr().err
    print(error)
    assert f"{path}: table.max_lines = 13 is less than the 14 lines of the starting grid" in error


@pytest.mark.parametrize("arguments, status, printed", [
    (["nand2_1", "00", "--section", "tt", "--supply", "1.9", "--temp", "30"], 0, "grid cell       1.5 to 2 V, 0 to 50 C"),
    (["nand2_1", "00", "--section", "tt", "--supply", "2.01", "--temp", "30"], 2, "supply 2.01 V lies outside"),
    (["nand2_1", "00", "--section", "tt", "--supply", "nan", "--temp", "30"], 2, "'nan' is not a finite number"),
    (["nand2_1", "00", "--section", "tt", "--supply", "1.9"], 2, "the following arguments are required: --temp"),
])
def test_leak_command(project_copy, capsys, arguments, status, printed):
    from pileguard import cli

    write_small(project_copy / "build" / "table" / "table.csv")
    assert cli.main(["leak", *arguments]) == status
    out, error = capsys.readouterr()
    print(out + error)
    assert printed in (out if status == 0 else error)
    assert (project_copy / "build" / "table" / "table.csv").is_file()


def test_leak_command_below_resolution(project_copy, capsys):
    from pileguard import cli

    folder = project_copy / "build" / "table"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "below.csv", folder / "table.csv")
    assert cli.main(["leak", "nand2_1", "00", "--section", "tt", "--supply", "1.2", "--temp", "-10"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "below resolution at 2 of the 4 corners of its grid cell, so the table forms no current here" in out
    assert "grid cell       1 to 1.5 V, -40 to 25 C" in out
    for where, reading, verdict in (("1 V, -40 C", "4.2e-17 A", "below resolution"), ("1 V, 25 C", "2e-15 A", "resolved"),
                                    ("1.5 V, -40 C", "-1.2e-17 A", "below resolution"),
                                    ("1.5 V, 25 C", "3.1e-15 A", "resolved")):
        assert re.search(rf"(?m)^    {re.escape(where)} +{re.escape(reading)} \(.* fA\), {verdict}$", out)
    assert "leakage current" not in out
    assert "sha256 " + "cd" * 32 in out

    # Give the current where every corner is resolved, and keep refusing a point outside the grid
    assert cli.main(["leak", "nand2_1", "00", "--section", "tt", "--supply", "1.2", "--temp", "70"]) == 0
    assert f"leakage current {CASE_AT_70:.6g} A" in capsys.readouterr().out
    assert cli.main(["leak", "nand2_1", "00", "--section", "tt", "--supply", "1.2", "--temp", "-41"]) == 2
    assert "temperature -41 C lies outside" in capsys.readouterr().err

    # Name a point just outside the grid as given, never as the grid line beside it
    assert cli.main(["leak", "nand2_1", "00", "--section", "tt", "--supply", "1.2", "--temp", "-40.000001"]) == 2
    assert "temperature -40.000001 C lies outside the table's -40 to 100 C" in capsys.readouterr().err
    assert cli.main(["leak", "nand2_1", "00", "--section", "tt", "--supply", "2.0000001", "--temp", "0"]) == 2
    assert "supply 2.0000001 V lies outside the table's 1 to 2 V" in capsys.readouterr().err


@pytest.mark.parametrize("lines, message", [
    ((), "names the grids of no section"),
    (("grid tt: supplies 1 1.5 2; temperatures 0 50 100 150",), "covers 3 supplies by 3 temperatures, and its header "
                                                              "names 3 supplies by 4 temperatures"),
    (("grid tt: supplies 1 1.5 2; temperatures 0 50 100", "grid ff: supplies 1 2; temperatures 0 50"),
     "names the grids of tt, ff"),
    (("grid tt: supplies 1 1.5 2 temperatures 0 50 100",), "garbled grid line"),
    (("grid tt: supplies 1 x 2; temperatures 0 50 100",), "garbled grid line"),
    (("grid tt: supplies 1 1.5 2; temperatures 0 50 100",) * 2, "names the grid of tt twice"),
])
def test_table_against_its_header_grid(tmp_path, lines, message):
    path = write_small(tmp_path / "table.csv", header=(STAMP, *lines))
    with pytest.raises(ValueError, match=message):
        table.read(path)


def test_table_that_lost_a_whole_line_refused(tmp_path):
    rows = [row for row in long_rows() if row["temp_c"] != 50.0]
    path = results.write(results.table(rows), tmp_path / "table.csv", (STAMP, *table.grid_lines({"tt": SMALL})))
    with pytest.raises(ValueError, match="covers 3 supplies by 2 temperatures"):
        table.read(path)


# Table study on a fake pool

INV_ALONE = CASES.parent / "configs" / "table_inv_1.toml"


def bent(supply, temp):
    """A current whose log bends at 37 C, which the starting grid resolves in three rounds."""
    return 1e-12 * supply * math.exp(0.01 * min(temp, 37.0) + 0.05 * max(temp - 37.0, 0.0))


def made_up_values(planned, by_name):
    """Values of one table deck: each state draws its own multiple of bent through VPWR and VGND and settles its
    output, and each reference device draws ten times bent."""
    _, _, instances, points, deck = planned
    values = {}
    for index, (temp, supply) in enumerate(points):
        for place, instance in enumerate(instances):
            if instance.kind == "device":
                for quantity in instance.probes:
                    value = 0.0 if quantity == "i_well_a" else 10 * bent(supply, temp)
                    values[f"{instance.label}_{quantity}_p{index}"] = value
                continue
            current = bent(supply, temp) * (1 + place / 50)
            level = by_name[instance.subject].output_level(instance.vector)
            for quantity, value in (("i_vpwr_a", current), ("i_vpb_a", 0.0), ("i_vgnd_a", current), ("i_vnb_a", 0.0),
                                    ("v_out_v", level * supply)):
                values[f"{instance.label}_{quantity}_p{index}"] = value
    missing = set(deck.expected) - set(values)
    assert not missing, f"{deck.name}: the fake pool gives no value of {sorted(missing)[:3]}"
    return values


def test_table_rounds_numbered_one_by_one(project_copy, monkeypatch, capsys):
    from pileguard import cells, cli, pool

    by_name = {cell.name: cell for cell in cells.load_cells(config.load([INV_ALONE]).cells)}

    # Record the planned entry of every table deck and answer the pool with made-up values
    planned_of, calls = {}, []
    plan_decks = table.table_decks

    def recorded(settings, chosen, wanted, number):
        planned = plan_decks(settings, chosen, wanted, number)
        planned_of.update({id(entry[-1]): entry for entry in planned})
        return planned

    def fake_pool(decks, workers=2, cache=None, label="decks", keep_failed_ops=False):
        calls.append((label, [deck.name for deck in decks]))
        print(f"fake pool: {label}, decks {[deck.name for deck in decks]}")
        return [pool.Outcome(deck, deck.name, values=made_up_values(planned_of[id(deck)], by_name)) for deck in decks]

    monkeypatch.setattr(table, "table_decks", recorded)
    monkeypatch.setattr(pool, "run_decks", fake_pool)

    # Run the table study of inv_1 alone
    status = cli.main(["table", "--config", str(INV_ALONE)])
    out, error = capsys.readouterr()
    print(out + error)
    assert status == 0

    # Label the rounds and name their decks 1, 2 and 3 in order
    assert [label for label, _ in calls] == ["table round 1", "table round 2", "table round 3"]
    for number, (_, names) in enumerate(calls, start=1):
        assert names and all(name.startswith(f"table-r{number}-") for name in names), (number, names)

    # Read the same round numbers, in order, from the written midpoints.csv
    rows = pd.read_csv(project_copy / "build" / "table" / "midpoints.csv", comment="#")
    print(rows.groupby("round").size().to_string())
    assert list(dict.fromkeys(rows["round"])) == [1, 2, 3]
    assert rows["round"].is_monotonic_increasing
