# Leakage table over supply and temperature
import bisect
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import config as configmod
from . import bounds, decks, kit, pool, results, states
from .errors import ConfigError
from .pool import StudyError

STUDY = "table"
QUANTITY = "i_leak_a"
TABLE_FILE = "table.csv"
GRID_LINE = re.compile(r"grid ([A-Za-z0-9_]+): supplies ([^;]+); temperatures (.+)")
STAMP = re.compile(r"pileguard table, configuration (.+), sha256 ([0-9a-f]{64})")
LAYERS = "configuration files and overrides "
ADVICE = "run pileguard table again"
# Draws of playback points allowed per point kept, for those that land on a grid line
TRIES_PER_DRAW = 100


# Grid

@dataclass(frozen=True)
class Grid:
    """Supply and temperature lines of one section, each sorted and held as a deck writes it."""
    supplies: tuple
    temps: tuple

    def __post_init__(self):
        for name, lines in (("supply", self.supplies), ("temperature", self.temps)):
            if len(lines) < 2:
                raise ValueError(f"a grid needs two {name} lines at least, not {len(lines)}")
            if any(not math.isfinite(value) for value in lines):
                raise ValueError(f"a {name} line of the grid is not finite")
            if any(low >= high for low, high in zip(lines, lines[1:])):
                raise ValueError(f"the {name} lines of the grid are not in rising order, each once: {lines}")

    def points(self):
        """Every point of the grid as (temp, supply), temperature outer, as a deck runs them."""
        return [(temp, supply) for temp in self.temps for supply in self.supplies]

    def size(self):
        return f"{len(self.supplies)} supplies by {len(self.temps)} temperatures"


def written(value):
    """A supply or temperature as a deck writes it, so that the table and its decks hold one number."""
    return float(decks.number(value))


def starting_grid(root=None):
    """Every nom_voltage and nom_temperature of the shipped hd headers, and the top of the temperature range."""
    files = kit.hd_lib_files()
    supplies = sorted({written(kit.header_number(path, "nom_voltage")) for path in files})
    temps = {written(kit.header_number(path, "nom_temperature")) for path in files}
    temps.add(written(configmod.tolerances(root)["range"]["temp_max_c"]))
    return Grid(tuple(supplies), tuple(sorted(temps)))


# Interpolation

UNITS = {"supply": "V", "temperature": "C"}


def interval(lines, value, axis):
    """(index of the interval holding value, fraction of the way through it); the top line ends the last interval."""
    unit = UNITS[axis]
    if not lines[0] <= value <= lines[-1]:
        # Give the value to 15 digits, so that one just outside the range never reads as its end
        raise ValueError(f"{axis} {value:.15g} {unit} lies outside the table's {lines[0]:.15g} to {lines[-1]:.15g} "
                         f"{unit}")
    index = min(bisect.bisect_right(lines, value) - 1, len(lines) - 2)
    return index, (value - lines[index]) / (lines[index + 1] - lines[index])


def interpolate(grid, logs, supply, temp):
    """A current at (supply, temp), linear in the log of the current in supply and in temperature.

    logs holds the natural log of the current at every grid point, indexed [supply][temperature], NaN where the
    point is below resolution. A corner that carries no weight at the point is not read, so a point on a grid line
    takes the two corners of that line alone, and the current is NaN where a corner that carries weight is NaN.
    """
    i, along_supply = interval(grid.supplies, supply, "supply")
    j, along_temp = interval(grid.temps, temp, "temperature")
    total = 0.0
    for row, supply_weight in ((i, 1 - along_supply), (i + 1, along_supply)):
        for column, temp_weight in ((j, 1 - along_temp), (j + 1, along_temp)):
            if supply_weight * temp_weight:
                total += supply_weight * temp_weight * logs[row][column]
    return math.exp(total)


@dataclass(frozen=True)
class Corner:
    """A grid point of a state with its raw supply reading and whether that reading is resolved."""
    supply: float
    temp: float
    current: float
    resolved: bool


@dataclass
class Table:
    """Currents of one section over its grid, keyed by (subject, vector).

    currents holds each state's raw supply reading at every grid point and logs the natural log of each resolved
    reading, NaN at a point below resolution, both indexed [supply][temperature].
    """
    section: str
    grid: Grid
    logs: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)

    @classmethod
    def from_values(cls, section, grid, values, below=None):
        """values maps (subject, vector) to {(supply, temp): current}, every grid point once; below maps a state to
        the points at which its reading is below resolution. Every reading is finite, and one not below is above 0."""
        below = below or {}
        table = cls(section, grid)
        wanted = {(supply, temp) for temp, supply in grid.points()}
        for state in below:
            if state not in values:
                raise ValueError(f"{section} {state[0]} {state[1]} is marked below resolution and holds no value")
        for state, currents in values.items():
            extra = sorted((set(currents) | set(below.get(state, ()))) - wanted)
            if extra:
                raise ValueError(f"{section} {state[0]} {state[1]} holds {extra[0][0]:g} V, {extra[0][1]:g} C, "
                                 "which is no point of the grid")
            logs, raws = [], []
            for supply in grid.supplies:
                row, raw = [], []
                for temp in grid.temps:
                    if (supply, temp) not in currents:
                        raise ValueError(f"{section} {state[0]} {state[1]} lacks {supply:g} V, {temp:g} C")
                    current = currents[(supply, temp)]
                    if not (isinstance(current, (int, float)) and math.isfinite(current)):
                        raise ValueError(f"{section} {state[0]} {state[1]} reads {current!r} A at {supply:g} V, "
                                         f"{temp:g} C, which is no finite current")
                    if (supply, temp) in below.get(state, ()):
                        row.append(math.nan)
                    elif current > 0:
                        row.append(math.log(current))
                    else:
                        raise ValueError(f"{section} {state[0]} {state[1]} draws {current!r} A at {supply:g} V, "
                                         f"{temp:g} C, which is not marked below resolution; the log of the "
                                         "current needs a current above 0")
                    raw.append(float(current))
                logs.append(row)
                raws.append(raw)
            table.logs[state] = logs
            table.currents[state] = raws
        if not table.logs:
            raise ValueError(f"the table of {section} holds no state")
        return table

    def corners(self, subject, vector, supply, temp):
        """The four corners of the grid cell that holds (supply, temp), low supply and low temperature first."""
        if (subject, vector) not in self.logs:
            raise KeyError(f"the table of {self.section} holds no {subject} state {vector}")
        i, _ = interval(self.grid.supplies, supply, "supply")
        j, _ = interval(self.grid.temps, temp, "temperature")
        logs, currents = self.logs[(subject, vector)], self.currents[(subject, vector)]
        return [Corner(self.grid.supplies[a], self.grid.temps[b], currents[a][b], not math.isnan(logs[a][b]))
                for a in (i, i + 1) for b in (j, j + 1)]

    def value(self, subject, vector, supply, temp):
        """The current at (supply, temp), or NaN where a corner of the grid cell that carries weight at the point is
        below resolution, because the table forms no value there. Every caller checks for NaN."""
        if (subject, vector) not in self.logs:
            raise KeyError(f"the table of {self.section} holds no {subject} state {vector}")
        return interpolate(self.grid, self.logs[(subject, vector)], supply, temp)

    def states(self):
        return list(self.logs)


def tables_of(frame):
    """{section: Table} of the cell states of a long table, with the resolution of each reading. A missing or
    doubled value, a resolution other than resolved or below, and a reading at or under 0 that is not marked below
    are refused.

    The reference devices, whose subjects name a width and length after a space, are left out.
    """
    frame = frame[(frame.study == STUDY) & (frame.quantity == QUANTITY) & ~frame.subject.str.contains(" ")]
    tables = {}
    for section in dict.fromkeys(frame.section):
        rows = frame[frame.section == section]
        grid = Grid(tuple(sorted(set(rows.supply_v))), tuple(sorted(set(rows.temp_c))))
        values, below = {}, {}
        for subject, vector, supply, temp, value, resolution in zip(rows.subject, rows.vector, rows.supply_v,
                                                                    rows.temp_c, rows.value, rows.resolution):
            held = values.setdefault((subject, vector), {})
            if (supply, temp) in held:
                raise ValueError(f"{section} {subject} {vector} holds {supply:g} V, {temp:g} C twice")
            if resolution not in (results.RESOLVED, results.BELOW):
                raise ValueError(f"{section} {subject} {vector} at {supply:g} V, {temp:g} C has the resolution "
                                 f"{resolution!r}, neither {results.RESOLVED} nor {results.BELOW}")
            held[(supply, temp)] = value
            if resolution == results.BELOW:
                below.setdefault((subject, vector), set()).add((supply, temp))
        tables[section] = Table.from_values(section, grid, values, below)
    if not tables:
        raise ValueError("the long table holds no leakage current of the table study")
    return tables


# Refinement

# Reasons that a midpoint comparison is not judged
MIDPOINT_BELOW = "midpoint below resolution"
NOT_FORMED = "table forms no value"


@dataclass(frozen=True)
class Compared:
    """A state at a midpoint against the table. A comparison not judged has a reason, and NaN for its ratio, and
    for its table value where the table forms none."""
    section: str
    axis: str
    supply: float
    temp: float
    subject: str
    vector: str
    simulated: float
    tabled: float
    ratio: float
    term: str
    resolution: str = results.RESOLVED
    reason: str = ""

    @property
    def judged(self):
        return not self.reason


class RefinementError(StudyError):
    """Refinement reached a cap with a midpoint that still misses."""


# Where refinement judges each interval, as fractions of it. Between -40 and 25 C a midpoint whose current lay near
# the bound's 10 fA floor passed where the upper half of the interval missed by 19 fA, so each temperature interval
# is judged at its quarters as well.
FRACTIONS = {"temperature": (0.25, 0.5, 0.75), "supply": (0.5,)}


def midpoints(grid):
    """(axis, line, points) of every point at which refinement judges the table: the quarters and the midpoint of
    every temperature interval at every grid supply, and the midpoint of every supply interval at every grid
    temperature, points as (temp, supply)."""
    found = []
    for low, high in zip(grid.temps, grid.temps[1:]):
        for fraction in FRACTIONS["temperature"]:
            line = written(low + fraction * (high - low))
            found.append(("temperature", line, [(line, supply) for supply in grid.supplies]))
    for low, high in zip(grid.supplies, grid.supplies[1:]):
        for fraction in FRACTIONS["supply"]:
            line = written(low + fraction * (high - low))
            found.append(("supply", line, [(temp, line) for temp in grid.temps]))
    for axis, line, _ in found:
        lines = grid.temps if axis == "temperature" else grid.supplies
        if line in lines:
            raise RefinementError(f"the {axis} lines of the grid lie too close to split at {line:g}")
    return found


def checked_reading(section, state, point, reading):
    """(current, resolution) of a simulated state, refused unless its resolution is resolved or below."""
    current, resolution = reading
    if resolution not in (results.RESOLVED, results.BELOW):
        raise StudyError(f"{section} {state[0]} {state[1]} at {point[1]:g} V, {point[0]:g} C came back with the "
                         f"resolution {resolution!r}, neither {results.RESOLVED} nor {results.BELOW}")
    return current, resolution


def grid_table(section, grid, known):
    """The Table of a grid from the simulated values, known[(temp, supply)] = {state: (current, resolution)}."""
    values, below = {}, {}
    for temp, supply in grid.points():
        for state, reading in known[(temp, supply)].items():
            current, resolution = checked_reading(section, state, (temp, supply), reading)
            values.setdefault(state, {})[(supply, temp)] = current
            if resolution == results.BELOW:
                below.setdefault(state, set()).add((supply, temp))
    return Table.from_values(section, grid, values, below)


def judge_midpoints(section, grid, known, relative, floor):
    """Every state at every midpoint against the table of the grid, in midpoint order. A comparison is not judged
    where the midpoint's state is below resolution or the table forms no value there."""
    table = grid_table(section, grid, known)
    compared = []
    for axis, _, points in midpoints(grid):
        for temp, supply in points:
            for state, reading in known[(temp, supply)].items():
                current, resolution = checked_reading(section, state, (temp, supply), reading)
                tabled = table.value(*state, supply, temp)
                reasons = [reason for reason, applies in ((MIDPOINT_BELOW, resolution == results.BELOW),
                                                          (NOT_FORMED, math.isnan(tabled))) if applies]
                if reasons:
                    compared.append(Compared(section, axis, supply, temp, *state, current, tabled, math.nan, "",
                                             resolution, " and ".join(reasons)))
                    continue
                ratio, term = bounds.state_error(current, tabled, relative, floor)
                compared.append(Compared(section, axis, supply, temp, *state, current, tabled, ratio, term, resolution))
    return compared


def judged(compared):
    return [item for item in compared if item.judged]


def misses(compared):
    return [item for item in compared if item.judged and item.ratio > 1]


def refined(grid, compared):
    """The grid with every midpoint line at which some state missed its bound in a judged comparison added."""
    supplies, temps = set(grid.supplies), set(grid.temps)
    for item in misses(compared):
        (temps if item.axis == "temperature" else supplies).add(item.temp if item.axis == "temperature" else item.supply)
    return Grid(tuple(sorted(supplies)), tuple(sorted(temps)))


def describe(item):
    return (f"{item.section} {item.subject} {item.vector} at {item.supply:g} V, {item.temp:g} C ({item.axis} midpoint): "
            f"simulated {item.simulated * 1e15:.5g} fA, table {item.tabled * 1e15:.5g} fA, {item.ratio:.3g} of its "
            f"bound ({item.term})")


def worst_lines(compared, count=5):
    missed = sorted(misses(compared), key=lambda item: -item.ratio)
    return [describe(item) for item in missed[:count]]


def refine(grids, simulate, relative, floor, max_rounds, max_lines, say=pool.say):
    """Refine the grid of each section until no judged midpoint comparison of any state misses its bound.

    simulate({section: [(temp, supply), ...]}) returns {section: {(temp, supply): {state: (current, resolution)}}},
    the resolution of each state being resolved or below. Returns the final grids, the simulated values and the
    comparisons of every round as [(round, section, compared)]. A round with a miss at the last round allowed, a
    grid that would pass max_lines, or a section of a round that judges no comparison at all stops with
    RefinementError.
    """
    grids = dict(grids)
    known = {section: {} for section in grids}
    rounds = []
    for number in range(1, max_rounds + 1):
        # Simulate the grid points and midpoints not yet known
        wanted = {}
        for section, grid in grids.items():
            points = grid.points() + [point for _, _, points in midpoints(grid) for point in points]
            wanted[section] = sorted({point for point in points if point not in known[section]})
        if any(wanted.values()):
            found = simulate({section: points for section, points in wanted.items() if points})
            for section, points in wanted.items():
                missing = [point for point in points if point not in found.get(section, {})]
                if missing:
                    raise StudyError(f"round {number} of {section} gave no values at {len(missing)} points, first "
                                     f"{missing[0][1]:g} V, {missing[0][0]:g} C")
                known[section].update(found[section])

        # Judge the midpoints and add a line at each judged miss
        missed = []
        for section, grid in grids.items():
            compared = judge_midpoints(section, grid, known[section], relative, floor)
            rounds.append((number, section, compared))
            worse = misses(compared)
            skipped = len(compared) - len(judged(compared))
            say(f"table: round {number}, {section}: {grid.size()}, {len(compared)} comparisons at midpoints, "
                f"{skipped} not judged, {len(worse)} past the bound")
            if skipped == len(compared):
                raise RefinementError(f"round {number} of {section} judges none of its {len(compared)} midpoint "
                                      "comparisons, since every one is below resolution or has no table value")
            if not worse:
                continue
            missed += worse
            grown = refined(grid, compared)
            lines = len(grown.supplies) + len(grown.temps)
            if lines > max_lines:
                raise RefinementError(f"the grid of {section} would need {lines} lines, past table.max_lines = "
                                      f"{max_lines}; worst midpoints:\n  " + "\n  ".join(worst_lines(compared)))
            grids[section] = grown
        if not missed:
            return grids, known, rounds
        if number == max_rounds:
            raise RefinementError(f"midpoints still miss their bound after table.max_rounds = {max_rounds} rounds; "
                                  "worst midpoints:\n  " + "\n  ".join(worst_lines(missed)))
    raise RefinementError("table.max_rounds must be at least 1")


# Study

def table_decks(config, cells, wanted, number):
    """The planned decks of round number: the wanted points of each section, split evenly over the fewest decks
    of at most table.points_per_deck points, temperature outer. They are the cells study's decks at other points."""
    planned = []
    for section, points in wanted.items():
        ordered = sorted(points)
        parts = -(-len(ordered) // config.table_points_per_deck)
        for part in range(parts):
            chunk = ordered[part * len(ordered) // parts:(part + 1) * len(ordered) // parts]
            planned += states.point_decks(config, cells, section, chunk, name=f"table-r{number}-{part}")
    return planned


def simulation(config, cells, cache, outcomes, frames, counter):
    """The simulate callback of refine: the wanted points of each section in table decks, through the pool, each
    state's leakage with its resolution."""
    def simulate(wanted):
        counter[0] += 1
        planned = table_decks(config, cells, wanted, counter[0])
        ran = pool.run_decks([deck for *_, deck in planned], config.workers, cache, label=f"table round {counter[0]}")
        outcomes.extend(ran)
        frame = states.analyse(config, cells, planned, ran, study=STUDY)
        frames.append(frame)
        currents = frame[(frame.quantity == QUANTITY) & ~frame.subject.str.contains(" ")]
        found = {}
        for section, temp, supply, subject, vector, value, resolution in zip(
                currents.section, currents.temp_c, currents.supply_v, currents.subject, currents.vector,
                currents.value, currents.resolution):
            found.setdefault(section, {}).setdefault((temp, supply), {})[(subject, vector)] = (value, resolution)
        return found
    return simulate


def check_lines(config):
    """The starting grid, refused where it holds more lines than table.max_lines."""
    start = starting_grid()
    lines = len(start.supplies) + len(start.temps)
    if lines > config.table_lines:
        raise ConfigError(f"table.max_lines = {config.table_lines} is less than the {lines} lines of the starting grid",
                          "table.max_lines")
    return start


def run(config, cache=None):
    """Refine the grid of every section and return the cells, the final grids, the long table at the grid points,
    the comparisons of every round and the outcomes of every deck, for a configuration that planning.check passed."""
    from . import cells as cellmod

    cells = cellmod.load_cells(config.cells)
    states.cell_chunks(config, cells)
    start = check_lines(config)
    limits = configmod.tolerances()["playback_fine"]
    outcomes, frames = [], []
    simulate = simulation(config, cells, cache, outcomes, frames, [0])
    grids, _, rounds = refine({section: start for section in config.sections}, simulate, limits["relative"],
                              limits["floor_a"], config.table_rounds, config.table_lines)

    # Keep the rows at the points of the final grids, in section, temperature and supply order
    import pandas as pd

    frame = pd.concat(frames, ignore_index=True)
    kept = {(section, temp, supply) for section, grid in grids.items() for temp, supply in grid.points()}
    on_grid = [key in kept for key in zip(frame.section, frame.temp_c, frame.supply_v)]
    frame = frame[on_grid].copy()
    frame["order"] = frame.section.map({section: k for k, section in enumerate(config.sections)})
    frame = frame.sort_values(["order", "temp_c", "supply_v"], kind="stable").drop(columns="order")
    return cells, grids, frame.reset_index(drop=True), rounds, outcomes


# Outputs

def midpoint_rows(rounds):
    """Every comparison of every round as a table; a comparison not judged names its reason and leaves its error
    over the bound empty."""
    import pandas as pd

    rows = [{"round": number, "section": item.section, "axis": item.axis, "supply_v": item.supply, "temp_c": item.temp,
             "subject": item.subject, "vector": item.vector, "simulated_a": item.simulated,
             "resolution": item.resolution, "table_a": item.tabled, "error_over_bound": item.ratio,
             "bound_term": item.term, "not_judged": item.reason}
            for number, _, compared in rounds for item in compared]
    return pd.DataFrame(rows)


# Width of the report's list of comparisons not judged
WIDTH = 116
# Short marks of the reasons in the report's list
REASON_MARKS = {MIDPOINT_BELOW: "b", NOT_FORMED: "t", f"{MIDPOINT_BELOW} and {NOT_FORMED}": "bt"}


def unjudged_lines(number, section, compared):
    """The comparisons of one round and section that were not judged, one line per midpoint, wrapped."""
    skipped = [item for item in compared if not item.judged]
    lines = [f"round {number}, {section}: {len(skipped)} of {len(compared)} not judged"]
    by_point = {}
    for item in skipped:
        by_point.setdefault((item.axis, item.supply, item.temp), []).append(item)
    for (axis, supply, temp), items in by_point.items():
        # Break lines between states only, so that no state's name is split
        line = f"  {supply:g} V, {temp:g} C ({axis}):"
        for item in items:
            entry = f" {item.subject} {item.vector} ({REASON_MARKS[item.reason]}),"
            if len(line) + len(entry) > WIDTH:
                lines.append(line)
                line = "     "
            line += entry
        lines.append(line.rstrip(","))
    return lines


def report(grids, rounds, config, figures=()):
    lines = ["Leakage table: every state of every cell, linear in the log of the current in supply and temperature,",
             "refined until every judged midpoint comparison lies within 5% or 10 fA of the table. The midpoints are",
             "the quarters and the middle of every temperature interval at every grid supply, and the middle of every",
             "supply interval at every grid temperature. A comparison is not judged where the midpoint's state is",
             "below resolution, or where a corner of its grid cell that carries weight there is, since the table",
             "forms no value there.", ""]
    for section, grid in grids.items():
        lines += [f"{section}: {grid.size()}",
                  f"  supplies (V): {', '.join(f'{value:g}' for value in grid.supplies)}",
                  f"  temperatures (C): {', '.join(f'{value:g}' for value in grid.temps)}"]
    lines += ["", f"{'round':>5} {'section':7} {'compared':>8} {'not judged':>10} {'missed':>6} {'worst':>8}  "
              "worst midpoint"]
    for number, section, compared in rounds:
        counted = judged(compared)
        head = f"{number:5d} {section:7} {len(compared):8d} {len(compared) - len(counted):10d} {len(misses(compared)):6d}"
        if not counted:
            lines.append(f"{head} {'-':>8}  none judged")
            continue
        item = bounds.worst(counted)
        lines.append(f"{head} {item.ratio:8.3g}  {item.subject} {item.vector} at {item.supply:g} V, {item.temp:g} C "
                     f"({item.axis})")

    # Name the comparisons not judged
    if any(not item.judged for _, _, compared in rounds for item in compared):
        lines += ["", "Midpoint comparisons not judged, by round, section and midpoint: (b) the midpoint's state is "
                  "below", "resolution, (t) the table forms no value there, (bt) both."]
        for number, section, compared in rounds:
            if any(not item.judged for item in compared):
                lines += unjudged_lines(number, section, compared)

    # Name the figures drawn
    if figures:
        lines += ["", "Leakage against temperature of the highest and the lowest state of each cell, one line per grid",
                  "supply, with the table's value at the playback points, one figure per cell and section:"]
        lines += [f"  {name}" for name in figures]
    return "\n".join(lines) + "\n"


# Playback points and the written table

def playback_points(grid, draws, seed):
    """Points that the grid never saw, as (temp, supply, kind): one third of the way through every interval in both
    axes at once, kind 'third', and draws points drawn evenly over the grid with the seed, kind 'drawn'. A draw that
    lands on a grid line is drawn again, at most TRIES_PER_DRAW times per point on the whole."""
    if not 0 <= draws <= configmod.MAX_DRAWS:
        raise ConfigError(f"playback.draws = {draws} lies outside 0 to {configmod.MAX_DRAWS}")
    points = []
    for low_temp, high_temp in zip(grid.temps, grid.temps[1:]):
        for low_supply, high_supply in zip(grid.supplies, grid.supplies[1:]):
            points.append((written(low_temp + (high_temp - low_temp) / 3),
                           written(low_supply + (high_supply - low_supply) / 3), "third"))

    # Draw, skipping a draw on a grid line, which is no unseen point
    generator = np.random.default_rng(seed)
    tries = TRIES_PER_DRAW * draws
    drawn = 0
    while drawn < draws:
        if tries == 0:
            raise StudyError(f"playback drew {TRIES_PER_DRAW * draws} points with seed {seed} over the grid of "
                             f"{grid.size()} and kept {drawn} of the {draws} it needs; the rest lay on a grid line")
        tries -= 1
        temp = written(generator.uniform(grid.temps[0], grid.temps[-1]))
        supply = written(generator.uniform(grid.supplies[0], grid.supplies[-1]))
        if temp not in grid.temps and supply not in grid.supplies:
            points.append((temp, supply, "drawn"))
            drawn += 1
    return points


def grid_lines(grids):
    """Header lines that name the grid of each section, so that a table that lost a whole line is refused."""
    return [f"grid {section}: supplies {' '.join(map(decks.number, grid.supplies))}; "
            f"temperatures {' '.join(map(decks.number, grid.temps))}" for section, grid in grids.items()]


def header_grids(header):
    grids = {}
    for line in header:
        if not line.startswith("grid "):
            continue
        match = GRID_LINE.fullmatch(line)
        if not match:
            raise ValueError(f"the table's header holds a garbled grid line: {line!r}")
        if match[1] in grids:
            raise ValueError(f"the table's header names the grid of {match[1]} twice")
        try:
            grids[match[1]] = Grid(tuple(map(float, match[2].split())), tuple(map(float, match[3].split())))
        except ValueError as error:
            raise ValueError(f"the table's header holds a garbled grid line: {line!r} ({error})") from None
    return grids


def checked(tables, header):
    """The tables, refused unless each section covers exactly the grid that the header names for it."""
    grids = header_grids(header)
    if set(grids) != set(tables):
        raise ValueError(f"the table's header names the grids of {', '.join(grids) or 'no section'}, and the table "
                         f"holds the sections {', '.join(tables)}")
    for section, table in tables.items():
        if table.grid != grids[section]:
            raise ValueError(f"the {section} table covers {table.grid.size()}, and its header names "
                             f"{grids[section].size()} of other lines")
    return tables


def written_path(root=None):
    """Where pileguard table writes its table."""
    from .config import project_root

    return Path(root or project_root()) / "build" / STUDY / TABLE_FILE


def read(path):
    """{section: Table} of a written table, and its header lines; a missing, cut, edited or incomplete table, or one
    that names no configuration, is refused."""
    frame = results.read(path, ADVICE)
    header = frame.attrs["header"]
    if not header or not STAMP.fullmatch(header[0]):
        raise ConfigError(f"{path} does not begin with the line that names its configuration digest; {ADVICE}")
    if frame.empty:
        raise ConfigError(f"{path} holds no rows; {ADVICE}")
    for column in ("supply_v", "temp_c", "value"):
        if not pd.api.types.is_numeric_dtype(frame[column]):
            raise ConfigError(f"{path} holds a {column} that is not a number; {ADVICE}")
    return checked(tables_of(frame), header), header


def stamp_line(config, digest):
    """The first header line of a written table, which names its configuration and that configuration's digest."""
    return f"pileguard table, configuration {config.name}, sha256 {digest}"


def digest_of(header):
    """The configuration digest that the first header line of a table read by read names."""
    return STAMP.fullmatch(header[0])[2]


def layers_line(config):
    """The header line that names the files and overrides of the table's configuration, as JSON."""
    return LAYERS + json.dumps({"files": list(config.files), "overrides": config.overrides}, sort_keys=True)


def configuration_of(header, path):
    """The configuration that made a table read by read, loaded again from the files that its header names and
    refused unless it gives the digest that the header names."""
    from .outputs import configuration_digest

    lines = [line for line in header if line.startswith(LAYERS)]
    if len(lines) != 1:
        raise ConfigError(f"{path} names the files of its configuration on {len(lines)} lines, not one; {ADVICE}")
    try:
        layers = json.loads(lines[0][len(LAYERS):])
        files, overrides = layers["files"], layers["overrides"]
        if not (isinstance(files, list) and all(isinstance(name, str) for name in files)
                and (overrides is None or isinstance(overrides, dict))):
            raise ValueError("files must be a list of paths and overrides a table")
    except (ValueError, KeyError, TypeError) as error:
        raise ConfigError(f"{path} holds a garbled line of configuration files ({error}); {ADVICE}") from None
    config = configmod.load(files, overrides)
    digest = configuration_digest(config)
    if digest != digest_of(header):
        raise ConfigError(f"{path} was made under the configuration sha256 {digest_of(header)[:16]}, and its files "
                          f"({', '.join(files) or 'configs/default.toml alone'}) now give sha256 {digest[:16]}; "
                          f"{ADVICE}")
    return config


def lookup(cell, vector, section, supply, temp, path=None):
    """The text that pileguard leak prints: the interpolated current and power of one state, the grid cell that
    it came from and the configuration digest of the table. Where a corner of the grid cell is below resolution
    the text says so and gives the raw supply reading of every corner in place of a current, which is an answer
    and no refusal."""
    path = path or written_path()
    if not path.is_file():
        raise ConfigError(f"no leakage table at {path}; run pileguard table first")
    tables, header = read(path)
    digest = digest_of(header)
    name = cell.removeprefix(kit.LIBRARY + "__")
    if section not in tables:
        raise ConfigError(f"the table holds no section {section!r}; it holds {', '.join(tables)}")
    chosen = tables[section]
    vectors = sorted(vector_ for subject, vector_ in chosen.states() if subject == name)
    if not vectors:
        names = sorted({subject for subject, _ in chosen.states()})
        raise ConfigError(f"the table holds no cell {cell!r}; it holds {', '.join(names)}")
    if vector not in vectors:
        raise ConfigError(f"{name} has no state {vector!r}; its states are {', '.join(vectors)}")
    try:
        current = chosen.value(name, vector, supply, temp)
    except ValueError as error:
        raise ConfigError(f"{error}, so it is refused") from None
    grid = chosen.grid
    i, _ = interval(grid.supplies, supply, "supply")
    j, _ = interval(grid.temps, temp, "temperature")
    cell_text = (f"  grid cell       {grid.supplies[i]:g} to {grid.supplies[i + 1]:g} V, {grid.temps[j]:g} to "
                 f"{grid.temps[j + 1]:g} C, linear in the log of the current\n")
    digest_text = f"  configuration   sha256 {digest}\n"
    if math.isnan(current):
        corners = chosen.corners(name, vector, supply, temp)
        below = sum(not corner.resolved for corner in corners)
        lines = [f"{name} {vector} at {section}, {supply:g} V, {temp:g} C",
                 f"  below resolution at {below} of the 4 corners of its grid cell, so the table forms no current "
                 "here",
                 cell_text.rstrip("\n"),
                 "  corners, raw supply reading (VPWR plus VPB)"]
        for corner in corners:
            where = f"{corner.supply:g} V, {corner.temp:g} C"
            lines.append(f"    {where:16} {corner.current:.6g} A ({corner.current * 1e15:.5g} fA), "
                         f"{'resolved' if corner.resolved else 'below resolution'}")
        return "\n".join(lines) + "\n" + digest_text
    return (f"{name} {vector} at {section}, {supply:g} V, {temp:g} C\n"
            f"  leakage current {current:.6g} A ({current * 1e15:.5g} fA)\n"
            f"  leakage power   {current * supply:.6g} W\n"
            + cell_text + digest_text)
