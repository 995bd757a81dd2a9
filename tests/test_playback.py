# Playback bench
import csv
import math
import re
from pathlib import Path

import pytest

from pileguard import bench, bounds, cells, cli, config, ngspice, playback, results, seal, states
from pileguard import table as tablemod
from pileguard.errors import ConfigError
from pileguard.outputs import configuration_digest
from pileguard.pool import Outcome
from conftest import corner_environment

SPEC = {"relative": 0.05, "floor_a": 1e-12}
FINE = {"relative": 0.05, "floor_a": 1e-14}
LIMITS = {"playback": SPEC, "playback_fine": FINE}
# The resolution floor of a state's readings, [node_order] min_current_a
FLOOR = 1e-16
# A grid of two lines each way, whose one third point sits at 1.75 V and 30 C
SMALL_GRID = tablemod.Grid((1.7, 1.85), (25.0, 40.0))


def distinct(current, cell, vector, supply, temp):
    """current scaled so that every corner of every state differs: up by the supply, the temperature and the
    state's place among the cell's vectors."""
    place = cell.vectors().index(vector)
    return current * (1 + place / 7) * (supply / 1.7) ** 2 * math.exp((temp - 25.0) / 30.0)


def table_header(settings):
    """The first two header lines that pileguard table writes for the configuration settings."""
    return [tablemod.stamp_line(settings, configuration_digest(settings)),
            tablemod.layers_line(settings)]


def write_table(root, names, grid=SMALL_GRID, section="tt", current=1e-13, skip=None, below=(), settings=None):
    """A long table of the table study over grid under the configuration settings (the default where None), every
    state of the cells drawing a current of its own, except the (subject, vector, supply, temp) named by skip;
    those named in below are marked below resolution."""
    rows = []
    for cell in cells.load_cells(names):
        for vector in cell.vectors():
            for temp, supply in grid.points():
                point = (cell.name, vector, supply, temp)
                if point != skip:
                    rows.append(results.row(tablemod.STUDY, cell.name, vector, section, supply, temp, "i_leak_a",
                                            distinct(current, cell, vector, supply, temp),
                                            results.BELOW if point in below else results.RESOLVED))
    path = playback.table_path(root)
    header = [*table_header(settings or config.load()), "made up for a bench test"]
    results.write(results.table(rows), path, [*header, *tablemod.grid_lines({section: grid})])
    return path


def values_of(cell, points, leakage):
    """Deck values in which every state draws leakage from VPWR alone, returns it through VGND and settles its
    output."""
    values = {}
    for index, point in enumerate(points):
        for vector in cell.vectors():
            values[playback.key("i_vpwr_a", index, vector)] = leakage
            values[playback.key("i_vpb_a", index, vector)] = 0.0
            values[playback.key("i_vgnd_a", index, vector)] = leakage
            values[playback.key("i_vnb_a", index, vector)] = 0.0
            values[playback.key("v_out_v", index, vector)] = cell.output_level(vector) * point.supply
    return values


def test_bounds_are_the_locked_ones():
    tolerances = config.tolerances()
    print(f"playback {tolerances['playback']}, playback_fine {tolerances['playback_fine']}")
    assert tolerances["playback"] == SPEC
    assert tolerances["playback_fine"] == FINE


# Bound terms

@pytest.mark.parametrize("bound, simulated, tabled, inside, term", [
    ("playback", 104.99e-12, 100e-12, True, "relative"),
    ("playback", 105.01e-12, 100e-12, False, "relative"),
    ("playback", 1.0999e-12, 100e-15, True, "floor"),
    ("playback", 1.1001e-12, 100e-15, False, "floor"),
    ("playback_fine", 1.04999e-12, 1e-12, True, "relative"),
    ("playback_fine", 1.05001e-12, 1e-12, False, "relative"),
    ("playback_fine", 109.99e-15, 100e-15, True, "floor"),
    ("playback_fine", 110.01e-15, 100e-15, False, "floor"),
])
def test_bound_terms(bound, simulated, tabled, inside, term):
    # A table flat at the tabled current, so that interpolation returns it at any point
    cell = cells.load_cells(["inv_1"])[0]
    grid = SMALL_GRID
    table = tablemod.Table.from_values("tt", grid, {(cell.name, vector): {(supply, temp): tabled for temp, supply in
                                                                           grid.points()} for vector in cell.vectors()})
    points = [playback.Point(30.0, 1.75, "third")]
    compared = playback.compare(cell, points, values_of(cell, points, simulated), table, LIMITS, FLOOR)
    item = playback.worst_of(compared, bound)
    print(f"{bound}: simulated {simulated:.6g} A against {item.tabled:.6g} A, {item.ratio:.5f} of the bound by {item.term}")
    assert (item.ratio <= 1) == inside
    assert item.term == term


def test_leakage_is_vpwr_plus_vpb():
    cell = cells.load_cells(["inv_1"])[0]
    grid = SMALL_GRID
    table = tablemod.Table.from_values("tt", grid, {(cell.name, vector): {(supply, temp): 3e-13 for temp, supply in
                                                                          grid.points()} for vector in cell.vectors()})
    points = [playback.Point(30.0, 1.75, "third")]
    values = values_of(cell, points, 1e-13)
    for vector in cell.vectors():
        values[playback.key("i_vpb_a", 0, vector)] = 2e-13
        values[playback.key("i_vgnd_a", 0, vector)] = 1.2e-13
        values[playback.key("i_vnb_a", 0, vector)] = 1.8e-13
    compared = playback.compare(cell, points, values, table, LIMITS, FLOOR)
    print(f"{len(compared)} comparisons, simulated {[item.simulated for item in compared]}")
    assert all(item.simulated == pytest.approx(3e-13, rel=1e-12) and item.ratio < 1e-6 for item in compared)
    assert all(item.judged and item.rail == pytest.approx(3e-13, rel=1e-12) for item in compared)


def test_zero_table_fails_the_fine_bound_only():
    # Every state near 300 fA against a table of 1e-30 A, as a table of zeros would read
    cell = cells.load_cells(["inv_1"])[0]
    grid = SMALL_GRID
    table = tablemod.Table.from_values("tt", grid, {(cell.name, vector): {(supply, temp): 1e-30 for temp, supply in
                                                                          grid.points()} for vector in cell.vectors()})
    points = [playback.Point(30.0, 1.75, "third")]
    compared = playback.compare(cell, points, values_of(cell, points, 300e-15), table, LIMITS, FLOOR)
    spec, fine = (playback.worst_of(compared, bound) for bound in LIMITS)
    print(f"table of zeros: {spec.ratio:.3g} of 5% or 1 pA, {fine.ratio:.3g} of 5% or 10 fA")
    assert spec.ratio <= 1 < fine.ratio


# Comparisons not judged

GRID_3 = tablemod.Grid((1.7, 1.8, 1.9), (25.0, 40.0, 55.0))


def test_comparisons_not_judged_are_counted_and_left_out_of_the_worst(tmp_path):
    # nand2_1 with 01 below resolution at the corner 1.7 V, 25 C, so the table forms no 01 value at the first point
    cell = cells.load_cells(["nand2_1"])[0]
    values = {(cell.name, vector): {(supply, temp): distinct(1e-13, cell, vector, supply, temp)
                                    for temp, supply in GRID_3.points()} for vector in cell.vectors()}
    table = tablemod.Table.from_values("tt", GRID_3, values, {(cell.name, "01"): {(1.7, 25.0)}})
    points = [playback.Point(30.0, 1.75, "third"), playback.Point(50.0, 1.85, "drawn")]
    played = values_of(cell, points, 0.0)
    for index, point in enumerate(points):
        for vector in cell.vectors():
            tabled = table.value(cell.name, vector, point.supply, point.temp)
            simulated = 1.01 * tabled if not math.isnan(tabled) else 2e-13
            played[playback.key("i_vpwr_a", index, vector)] = played[playback.key("i_vgnd_a", index, vector)] = simulated

    # At the second point 10 reads three times the table, which would be the worst, but its rail reading disagrees;
    # 00 reads 50 aA at both ends, under the floor
    tabled = table.value(cell.name, "10", 1.85, 50.0)
    played[playback.key("i_vpwr_a", 1, "10")] = 3 * tabled
    played[playback.key("i_vgnd_a", 1, "10")] = 2 * tabled
    played[playback.key("i_vpwr_a", 1, "00")] = played[playback.key("i_vgnd_a", 1, "00")] = 5e-17
    compared = playback.compare(cell, points, played, table, LIMITS, FLOOR)

    skipped = {(item.vector, item.temp): item.reason for item in compared if not item.judged and item.bound == "playback"}
    print(skipped)
    assert skipped == {("01", 30.0): playback.NOT_FORMED, ("10", 50.0): playback.STATE_BELOW,
                       ("00", 50.0): playback.STATE_BELOW}
    assert playback.reason_counts(compared) == {playback.NOT_FORMED: 1, playback.STATE_BELOW: 2}
    for bound in LIMITS:
        worst = playback.worst_of(compared, bound)
        print(f"{bound}: worst judged {worst.vector} at {worst.temp} C, {worst.ratio:.4g}")
        assert worst.ratio < 1
        assert sum(playback.term_counts(compared, bound)) == 5

    # Mark them in playback.csv, with no ratio or term
    playback.write_table(compared, tmp_path / "playback.csv")
    rows = {(row["vector"], row["temp_c"]): row for row in csv.DictReader(open(tmp_path / "playback.csv"))}
    assert rows[("01", "30")]["not_judged"] == playback.NOT_FORMED and rows[("01", "30")]["table_a"] == ""
    assert rows[("10", "50")]["resolution"] == results.BELOW and rows[("10", "50")]["playback_fine_ratio"] == ""
    assert rows[("11", "50")]["not_judged"] == "" and float(rows[("11", "50")]["playback_fine_ratio"]) < 1


def test_state_below_where_the_table_forms_no_value_names_both():
    cell = cells.load_cells(["inv_1"])[0]
    values = {(cell.name, vector): {(supply, temp): distinct(1e-13, cell, vector, supply, temp)
                                    for temp, supply in SMALL_GRID.points()} for vector in cell.vectors()}
    table = tablemod.Table.from_values("tt", SMALL_GRID, values, {(cell.name, "1"): {(1.85, 40.0)}})
    points = [playback.Point(30.0, 1.75, "third")]
    played = values_of(cell, points, 1e-13)
    played[playback.key("i_vgnd_a", 0, "1")] = 4e-13
    compared = playback.compare(cell, points, played, table, LIMITS, FLOOR)
    reasons = {item.vector: item.reason for item in compared}
    print(reasons)
    assert reasons == {"0": "", "1": f"{playback.NOT_FORMED} and {playback.STATE_BELOW}"}


# Worst pick and counts

def item(bound, vector, ratio, term="floor"):
    return playback.Compared(bound, "nand2_1", vector, 1.8, 25.0, "third", 1e-13, 1e-13, ratio, term)


@pytest.mark.parametrize("ratios", [(0.2, 1.3), (1.3, 0.2)])
def test_worst_in_both_orders(ratios):
    compared = [item("playback", vector, ratio) for vector, ratio in zip(("01", "10"), ratios)]
    # A greater ratio under the other bound must not be picked
    compared.append(item("playback_fine", "11", 7.0))
    found = playback.worst_of(compared, "playback")
    print(f"ratios {ratios}: worst {found.vector} at {found.ratio}")
    assert (found.ratio, found.vector) == (1.3, "01" if ratios[0] == 1.3 else "10")


def test_worst_of_nothing_is_refused():
    with pytest.raises(ValueError, match="nothing to judge"):
        playback.worst_of([item("playback_fine", "00", 0.5)], "playback")


def test_term_counts():
    compared = [item("playback", "00", 0.1, "relative"), item("playback", "01", 0.1, "floor"),
                item("playback", "10", 0.1, "floor"), item("playback_fine", "11", 0.1, "relative")]
    print(playback.term_counts(compared, "playback"), playback.term_counts(compared, "playback_fine"))
    assert playback.term_counts(compared, "playback") == (1, 2)
    assert playback.term_counts(compared, "playback_fine") == (1, 0)


def test_bound_in_words():
    assert playback.bound_text(SPEC) == "5% or 1 pA"
    assert playback.bound_text(FINE) == "5% or 10 fA"


# Points and deck

@pytest.mark.parametrize("found, message", [
    ([(30.0, 1.75, "third"), (math.nan, 1.75, "drawn")], "finite"),
    ([(41.0, 1.75, "drawn")], "outside the grid"),
    ([(30.0, 1.9, "drawn")], "outside the grid"),
    ([(30.0, 1.75, "midpoint")], "neither third nor drawn"),
    ([], "no playback point"),
])
def test_points_refused(found, message):
    with pytest.raises(ConfigError, match=message):
        playback.checked_points(found, SMALL_GRID)


@pytest.mark.parametrize("found", [
    [(30.0, 1.75, "third")],
    [(30.0, 1.75, "third"), (25.0, 1.7, "drawn"), (40.0, 1.85, "drawn"), (33.5, 1.72, "drawn")],
])
def test_points_on_the_grid_come_back_in_order(found):
    # Take the corners of the grid as well as points inside it, and one of each kind
    points = playback.checked_points(found, SMALL_GRID)
    print(f"{len(found)} points given, {len(points)} returned: {points}")
    assert [(point.temp, point.supply, point.kind) for point in points] == found
    assert points[-1] == playback.Point(*found[-1])


def test_deck_holds_one_instance_stepped_by_alter(tmp_path):
    environment = corner_environment(tmp_path, ["nand2_1"])
    corner = bench.corner_from(environment, "playback")
    cell = cells.load_cells(["nand2_1"])[0]
    points = [playback.Point(40.0, 1.8, "drawn"), playback.Point(30.0, 1.75, "third"), playback.Point(30.0, 1.8, "drawn")]
    deck = playback.plan(cell, points, corner, "tt", ngspice.SPICEINIT)
    text = deck.text
    print(text[text.index(".control"):][:900])

    # One instance, four supply-side sources and one source per input
    assert len(re.findall(r"(?m)^x", text)) == 1
    assert re.findall(r"(?m)^(vc_\w+) ", text) == ["vc_vpwr", "vc_vpb", "vc_vgnd", "vc_vnb"]
    assert re.findall(r"(?m)^(vin_\w+) in_\w+ 0 dc 0$", text) == ["vin_a", "vin_b"]
    assert f'.include "{corner.header}"' in text and f'.include "{corner.netlist}"' in text

    # Temperature outer, then supply, then every state, each input set after each supply step
    control = [line for line in text[text.index(".control"):].splitlines() if line.startswith(("option", "alter", "op"))]
    steps = [line for line in control if not line.startswith("alter vin")]
    assert steps[:2] == ["option temp=30", "alter vsup dc=1.75"]
    assert steps[2:2 + 4] == ["op"] * 4
    assert steps[6:8] == ["alter vsup dc=1.8", "op"]
    assert steps.index("option temp=40") > steps.index("alter vsup dc=1.8")
    assert control[2:4] == ["alter vin_a dc=0", "alter vin_b dc=0"]
    assert control[-3:] == ["alter vin_a dc=1.8", "alter vin_b dc=1.8", "op"]
    assert text.count("destroy all") == len(points) * 4
    assert len(deck.blocks) == 12 and len(deck.expected) == 12 * 5


def test_unsettled_output_is_found():
    cell = cells.load_cells(["inv_1"])[0]
    points = [playback.Point(30.0, 1.75, "third")]
    values = values_of(cell, points, 1e-13)
    values[playback.key("v_out_v", 0, "1")] = 0.2
    found = playback.unsettled(cell, points, values)
    print(found)
    assert len(found) == 1 and "inv_1 state 1" in found[0]


# Refusals through the command line

@pytest.fixture
def bench_environment(project_copy, tmp_path, monkeypatch):
    def made(names, **keywords):
        environment = corner_environment(tmp_path / "corner", names, **keywords)
        for name, value in environment.items():
            monkeypatch.setenv(name, value)
        return environment
    return made


def refused(capsys, message):
    status = cli.main(["bench", "playback"])
    error = capsys.readouterr().err
    print(f"exit {status}: {error.strip()}")
    assert status == 2
    assert message in error
    return error


def test_missing_table_refused(bench_environment, capsys):
    bench_environment(["inv_1"])
    assert "run pileguard table" in refused(capsys, "is missing")


@pytest.mark.parametrize("text", ["not, a, table\n1,2,3\n", "# header\n" + ",".join(results.COLUMNS) +
                                  "\ntable,inv_1,0,tt,1.7,25,i_leak_a,many,current,-\n", ""])
def test_garbled_table_refused(bench_environment, project_copy, capsys, text):
    bench_environment(["inv_1"])
    path = playback.table_path(project_copy)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    assert "run pileguard table" in refused(capsys, str(path))


def cut_points(length):
    """A fixed list of lengths to cut a table of length bytes to: every third byte of the last 600 and the first
    few, which take the last rows, the end line and the header apart."""
    return sorted({*range(max(length - 600, 0), length, 3), length - 1, length - 2, 0, 1, 40, 200})


def test_cut_or_edited_table_refused_by_leak_and_playback(bench_environment, project_copy, capsys):
    bench_environment(["inv_1"])
    path = write_table(project_copy, ["inv_1"], grid=tablemod.Grid((1.7, 1.75, 1.85), (25.0, 30.0, 40.0)))
    whole = path.read_bytes()
    leak = ["leak", "inv_1", "1", "--section", "tt", "--supply", "1.8", "--temp", "35"]
    assert cli.main(leak) == 0
    capsys.readouterr()

    # Cut the table at each point, then flip one exponent of the whole table
    damaged = [whole[:length] for length in cut_points(len(whole))]
    last_value = whole.rindex(b"e-13")
    damaged.append(whole[:last_value] + b"e+13" + whole[last_value + 4:])
    for number, text in enumerate(damaged):
        path.write_bytes(text)
        for command in (leak, ["bench", "playback"]):
            status = cli.main(command)
            error = capsys.readouterr().err
            assert status == 2 and len(error.splitlines()) == 1 and str(path) in error, (number, command[0], error)
    print(f"{len(damaged)} damaged tables of {len(whole)} bytes, each refused by leak and by playback")


@pytest.mark.parametrize("damage, message", [
    ("no stamp", "does not begin with the line that names its configuration digest"),
    ("no rows", "holds no rows"),
    ("empty", "is empty"),
    ("no layers", "names the files of its configuration on 0 lines, not one"),
    ("garbled layers", "holds a garbled line of configuration files"),
])
def test_table_without_its_header_refused(bench_environment, project_copy, capsys, damage, message):
    bench_environment(["inv_1"])
    path = write_table(project_copy, ["inv_1"])
    lines = seal.opened(path, "").splitlines(keepends=True)
    if damage == "no stamp":
        lines = lines[1:]
    elif damage == "no rows":
        lines = [line for line in lines if line.startswith("#")] + [",".join(results.COLUMNS) + "\n"]
    elif damage == "no layers":
        lines = [line for line in lines if not line.startswith("# " + tablemod.LAYERS)]
    elif damage == "garbled layers":
        lines = [line.replace('"files"', '"file"') for line in lines]
    path.write_text("" if damage == "empty" else seal.sealed("".join(lines)))
    error = refused(capsys, message)
    assert str(path) in error and len(error.splitlines()) == 1


def test_value_not_a_number_refused_without_warning(bench_environment, project_copy, capsys, recwarn):
    # A long table, so that pandas would read it in chunks of other types and warn
    bench_environment(["inv_1"])
    path = write_table(project_copy, ["inv_1"])
    lines = seal.opened(path, "").splitlines(keepends=True)
    body = [line for line in lines if not line.startswith("#")]
    rows = body[1:] * 40000
    fields = rows[len(rows) // 2].split(",")
    fields[results.COLUMNS.index("value")] = "abc"
    rows[len(rows) // 2] = ",".join(fields)
    header = [line for line in lines if line.startswith("#")]
    path.write_text(seal.sealed("".join(header + body[:1] + rows)))
    refused(capsys, "holds a value that is not a number")
    assert not [warning for warning in recwarn if "DtypeWarning" in type(warning.message).__name__]


def test_bench_takes_the_configuration_of_the_table(bench_environment, project_copy, capsys):
    bench_environment(["inv_1"])
    other = config.load(overrides={"playback": {"draws": 3, "seed": 7}})
    write_table(project_copy, ["inv_1"], settings=other)
    assert cli.main(["bench", "playback"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "(1 one third through an interval, 3 drawn with seed 7)" in out


def test_table_of_a_changed_configuration_refused(bench_environment, project_copy, capsys):
    bench_environment(["inv_1"])
    layer = project_copy / "draws.toml"
    layer.write_text("[playback]\ndraws = 3\n")
    write_table(project_copy, ["inv_1"], settings=config.load([layer]))

    # Change the file after the table was made
    layer.write_text("[playback]\ndraws = 4\n")
    error = refused(capsys, "was made under the configuration sha256")
    assert f"its files ({layer.resolve()}) now give sha256" in error


def test_incomplete_table_refused(bench_environment, project_copy, capsys):
    bench_environment(["inv_1"])
    write_table(project_copy, ["inv_1"], skip=("inv_1", "1", 1.85, 40.0))
    assert "run pileguard table" in refused(capsys, "lacks 1.85 V, 40 C")


def test_section_the_table_lacks_refused(bench_environment, project_copy, capsys):
    bench_environment(["inv_1"], section="ff")
    write_table(project_copy, ["inv_1"])
    refused(capsys, "holds sections tt, not ff")


def test_cell_the_table_lacks_refused(bench_environment, project_copy, capsys):
    bench_environment(["inv_1", "nand2_1"])
    write_table(project_copy, ["inv_1"])
    refused(capsys, "holds no state of nand2_1")


def test_state_the_table_lacks_refused(bench_environment, project_copy, capsys, monkeypatch):
    bench_environment(["inv_1"])
    path = write_table(project_copy, ["inv_1"])
    frame = results.read(path)
    results.write(frame[frame.vector != "1"], path, frame.attrs["header"])
    refused(capsys, "holds no state 1 of inv_1")


def test_missing_process_refused(bench_environment, project_copy, capsys, monkeypatch):
    bench_environment(["inv_1"])
    monkeypatch.delenv("SIGNOFF_PROCESS")
    write_table(project_copy, ["inv_1"])
    refused(capsys, "$SIGNOFF_PROCESS is not set; the playback bench runs under signoff run")


def test_outside_signoff_refused(monkeypatch, capsys):
    for name in (*bench.ENVIRONMENT, "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    error = refused(capsys, "$SIGNOFF_HEADER is not set; the playback bench runs under signoff run, which sets")
    assert error.rstrip().endswith("$SIGNOFF_TEMP, $SIGNOFF_PROCESS")


def test_failed_deck_exits_non_zero(bench_environment, project_copy, tmp_path, capsys):
    # inv_1 with its nfet on a model that no section defines, which ngspice refuses
    cell = cells.load_cells(["inv_1"])[0]
    broken = cells.subckt_text(cell).replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nokit ")
    assert broken != cells.subckt_text(cell)
    bench_environment(["inv_1"], netlist_text=broken)
    write_table(project_copy, ["inv_1"])
    status = cli.main(["bench", "playback"])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 1
    assert "inv_1: deck failed" in captured.out and "playback failures" in captured.err
    assert not re.search(r"(?m)^playback_\w+ = ", captured.out)


def test_bench_counts_the_comparisons_it_did_not_judge(bench_environment, project_copy, tmp_path, capsys):
    # inv_1 1 below resolution at a corner of the one grid cell, so that none of its comparisons is judged
    environment = bench_environment(["inv_1"])
    write_table(project_copy, ["inv_1"], below={("inv_1", "1", 1.85, 40.0)})
    status = cli.main(["bench", "playback"])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 0
    points = 1 + config.load().playback_draws
    found = re.search(r"(?m)^playback: (\d+) of (\d+) comparisons not judged: (.*)$", captured.out)
    assert found and int(found[2]) == 2 * points
    assert f"{points} where {playback.NOT_FORMED}" in found[3]
    assert re.search(r"(?m)^playback_fine_worst = ", captured.out)

    # Mark every comparison of state 1 in playback.csv
    path = Path(environment["SIGNOFF_DIR"]) / "playback" / "playback.csv"
    rows = list(csv.DictReader(open(path)))
    assert len(rows) == 2 * points
    assert all(row["not_judged"].startswith(playback.NOT_FORMED) for row in rows if row["vector"] == "1")


def test_bench_with_no_comparison_judged_fails(bench_environment, project_copy, capsys):
    bench_environment(["inv_1"])
    write_table(project_copy, ["inv_1"], below={("inv_1", "0", 1.7, 25.0), ("inv_1", "1", 1.85, 40.0)})
    status = cli.main(["bench", "playback"])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    points = 1 + config.load().playback_draws
    assert status == 1
    assert f"playback judged none of its {2 * points} comparisons" in captured.err
    assert "inv_1: 2 states at" in captured.out and "no comparison judged" in captured.out
    assert not re.search(r"(?m)^playback_\w+ = ", captured.out)


# Second simulation against a table built here

def swapped_interpolate(grid, logs, supply, temp):
    """table.interpolate with its supply and temperature fractions exchanged."""
    i, along_supply = tablemod.interval(grid.supplies, supply, "supply")
    j, along_temp = tablemod.interval(grid.temps, temp, "temperature")
    along_supply, along_temp = along_temp, along_supply
    low = (1 - along_temp) * logs[i][j] + along_temp * logs[i][j + 1]
    high = (1 - along_temp) * logs[i + 1][j] + along_temp * logs[i + 1][j + 1]
    return math.exp((1 - along_supply) * low + along_supply * high)


def test_playback_at_a_grid_point_matches_the_table(tmp_path, monkeypatch):
    loaded = config.load()
    cell = cells.load_cells(["nand2_1"])[0]
    grid = tablemod.Grid((1.8, 1.95), (25.0, 60.0, 100.0))

    # Build the table from one table deck, as pileguard table builds it
    planned = states.point_decks(loaded, [cell], "tt", grid.points(), name="table-test")
    assert len(planned) == 1
    *_, deck = planned[0]
    values = ngspice.run(deck.text, deck.expected, tmp_path / "table", deck.init, deck.blocks)
    frame = states.analyse(loaded, [cell], planned, [Outcome(deck, "test", values)], study=tablemod.STUDY)
    table = tablemod.tables_of(frame)["tt"]
    assert table.grid == grid

    # Play back at the top supply line and an interior temperature line
    environment = corner_environment(tmp_path / "corner", ["nand2_1"])
    corner = bench.corner_from(environment, "playback")
    points = [playback.Point(60.0, 1.95, "third")]
    deck = playback.plan(cell, points, corner, "tt", loaded.spiceinit())
    played = ngspice.run(deck.text, deck.expected, tmp_path / "playback", deck.init, deck.blocks)
    assert not playback.unsettled(cell, points, played)
    compared = [item for item in playback.compare(cell, points, played, table, LIMITS, FLOOR) if item.bound == "playback_fine"]

    for found in compared:
        share = abs(found.simulated - found.tabled) / found.tabled
        with monkeypatch.context() as patched:
            patched.setattr(tablemod, "interpolate", swapped_interpolate)
            swapped = table.value(cell.name, found.vector, found.supply, found.temp)
        swapped_ratio, _ = bounds.state_error(found.simulated, swapped, FINE["relative"], FINE["floor_a"])
        doubled_ratio, _ = bounds.state_error(found.simulated, 2 * found.tabled, FINE["relative"], FINE["floor_a"])
        print(f"nand2_1 {found.vector} at 1.95 V, 60 C: playback {found.simulated * 1e15:.6g} fA, table "
              f"{found.tabled * 1e15:.6g} fA, {share * 100:.4f}% apart; swapped axes read {swapped * 1e15:.6g} fA "
              f"({swapped_ratio:.3g} of 5% or 10 fA), doubled {doubled_ratio:.3g}")
        assert share <= 0.005
        assert swapped_ratio > 1 and doubled_ratio > 1
