# Playback of the leakage table at unseen points
import csv
import math
import os
import re
import time
from collections import Counter
from dataclasses import dataclass


from . import bench, decks, kit, ngspice, results, states
from . import config as configmod
from . import table as tablemod
from .bounds import state_error, worst
from .errors import ConfigError
from .pool import StudyError, say

NAME = "playback"
# Each bound of configs/tolerances.toml and the figure that gives its worst comparison
FIGURES = {"playback": "playback_worst", "playback_fine": "playback_fine_worst"}
PIN_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
CELL_NAME = re.compile(r"[a-z0-9_]+")


@dataclass(frozen=True)
class Point:
    temp: float
    supply: float
    kind: str


# Reasons that a comparison is not judged
NOT_FORMED = "the table forms no value"
STATE_BELOW = "the state is below resolution"


@dataclass(frozen=True)
class Compared:
    """A played-back state against the table under one bound. A comparison not judged has a reason, NaN for its
    ratio, and NaN for its table value where the table forms none."""
    bound: str
    cell: str
    vector: str
    supply: float
    temp: float
    kind: str
    simulated: float
    tabled: float
    ratio: float
    term: str
    rail: float = math.nan
    resolution: str = results.RESOLVED
    reason: str = ""

    @property
    def judged(self):
        return not self.reason


# Table

def table_path(root=None):
    return tablemod.written_path(root)


def load_table(path):
    """{section: Table} of the written table and its header lines; a missing, garbled or incomplete table is refused."""
    advice = "run pileguard table to write it"
    try:
        return tablemod.read(path)
    except FileNotFoundError:
        raise ConfigError(f"the leakage table {path} is missing; {advice}") from None
    except ValueError as error:
        raise ConfigError(f"the leakage table {path} is incomplete or garbled: {error}; {advice} again") from None


def section_table(tables, section, path):
    if section not in tables:
        raise ConfigError(f"the leakage table {path} holds sections {', '.join(tables)}, not {section}; "
                          "run pileguard table with that section")
    return tables[section]


def check_states(table, cells, path):
    """Refuse a cell of the netlist that the table lacks, or holds without every state."""
    for cell in cells:
        missing = [vector for vector in cell.vectors() if (cell.name, vector) not in table.logs]
        if missing:
            held = "no state" if len(missing) == len(cell.vectors()) else f"no state {missing[0]}"
            raise ConfigError(f"the {table.section} table in {path} holds {held} of {cell.name}; run pileguard table "
                              "with every cell of the netlist")


# Points

def checked_points(found, grid):
    """The playback points as Points, each a finite temperature and supply within the grid and the kit's range."""
    limits = configmod.tolerances()["range"]
    highest = kit.hd_supplies()["highest"]
    points = []
    for temp, supply, kind in found:
        if not all(isinstance(value, float) and math.isfinite(value) for value in (temp, supply)):
            raise ConfigError(f"playback point {temp!r} C, {supply!r} V is not a pair of finite numbers")
        if not (limits["temp_min_c"] <= temp <= limits["temp_max_c"] and grid.temps[0] <= temp <= grid.temps[-1]):
            raise ConfigError(f"playback point at {temp:.15g} C lies outside the grid or the range of the kit")
        if not (0 < supply <= highest and grid.supplies[0] <= supply <= grid.supplies[-1]):
            raise ConfigError(f"playback point at {supply:.15g} V lies outside the grid or the range of the kit")
        if kind not in ("third", "drawn"):
            raise ConfigError(f"playback point of kind {kind!r} is neither third nor drawn")
        points.append(Point(temp, supply, kind))
    if not points:
        raise ConfigError("the grid gives no playback point")
    return points


# Deck

def key(quantity, index, vector):
    return f"{quantity}_p{index}_{vector}"


def plan(cell, points, corner, section, init):
    """The playback deck of one cell: one instance, stepped by temperature, then supply, then input state."""
    if not CELL_NAME.fullmatch(cell.name) or not PIN_NAME.fullmatch(cell.full):
        raise ConfigError(f"cell name {cell.full!r} is not a plain name")
    for pin in cell.inputs:
        if not PIN_NAME.fullmatch(pin):
            raise ConfigError(f"input {pin!r} of {cell.name} is not a plain pin name")
    sources = {pin: f"vin_{pin.lower()}" for pin in cell.inputs}
    instance = states.cell_instance("c", cell, "-", inputs={pin: f"in_{pin.lower()}" for pin in cell.inputs})

    # Step temperature outer, then supply, then every state
    ordered = sorted(range(len(points)), key=lambda index: (points[index].temp, points[index].supply))
    lines, blocks, temp = [], [], None
    for index in ordered:
        point = points[index]
        if point.temp != temp:
            temp = point.temp
            lines += [f"* {temp:g} C", f"option temp={decks.number(temp)}"]
        lines += [f"* p{index}: {point.supply:g} V, {point.kind} point", f"alter vsup dc={decks.number(point.supply)}"]

        # Set every input again after each supply step, because an input at 1 sits at the supply
        for vector in cell.vectors():
            for pin, level in cell.levels(vector).items():
                lines.append(f"alter {sources[pin]} dc={decks.number(point.supply) if level else '0'}")
            probes = [(key(quantity, index, vector), expression) for quantity, expression in instance.probes.items()]
            printing, printed = decks.block(f"p{index}_{vector}", probes)
            lines += printing
            blocks.append(printed)

    legend = decks.legend([(point.temp, point.supply) for point in points])
    text = decks.render(
        NAME, corner=corner.name, section=section, cell=cell.full, legend=legend, header=corner.header,
        netlist=corner.netlist, supply=decks.number(points[ordered[0]].supply),
        inputs="\n".join(f"{sources[pin]} in_{pin.lower()} 0 dc 0" for pin in cell.inputs),
        instance="\n".join(instance.lines), points="\n".join(lines))
    return decks.Deck(f"{NAME}-{corner.name}-{cell.name}", text, decks.block_keys(tuple(blocks)), init, tuple(blocks))


# Comparison

def unsettled(cell, points, values):
    """Every state at every point whose output lies away from its logic level, in words."""
    found = []
    for index, point in enumerate(points):
        for vector in cell.vectors():
            output = values[key("v_out_v", index, vector)]
            level = cell.output_level(vector)
            if not states.output_settled(output, level, point.supply):
                found.append(f"{cell.name} state {vector} at {point.supply:g} V, {point.temp:g} C: output at "
                             f"{output:.4g} V where the function gives {level}")
    return found


def compare(cell, points, values, table, limits, floor):
    """Each state's leakage (VPWR plus VPB) at each point against the table, under every bound of limits.

    A comparison is not judged where the table forms no value at the point, or where the state's leakage is below
    resolution against its rail reading (VGND plus VNB) and floor.
    """
    compared = []
    for index, point in enumerate(points):
        for vector in cell.vectors():
            simulated = values[key("i_vpwr_a", index, vector)] + values[key("i_vpb_a", index, vector)]
            rail = values[key("i_vgnd_a", index, vector)] + values[key("i_vnb_a", index, vector)]
            resolution, _ = states.reading_resolution(simulated, rail, floor)
            tabled = table.value(cell.name, vector, point.supply, point.temp)
            reasons = [reason for reason, applies in ((NOT_FORMED, math.isnan(tabled)),
                                                      (STATE_BELOW, resolution == results.BELOW)) if applies]
            for bound, limit in limits.items():
                if reasons:
                    compared.append(Compared(bound, cell.name, vector, point.supply, point.temp, point.kind, simulated,
                                             tabled, math.nan, "", rail, resolution, " and ".join(reasons)))
                    continue
                ratio, term = state_error(simulated, tabled, limit["relative"], limit["floor_a"])
                compared.append(Compared(bound, cell.name, vector, point.supply, point.temp, point.kind, simulated,
                                         tabled, ratio, term, rail, resolution))
    return compared


def worst_of(compared, bound):
    """The judged comparison of bound with the greatest ratio."""
    return worst([item for item in compared if item.bound == bound and item.judged])


def term_counts(compared, bound):
    counts = Counter(item.term for item in compared if item.bound == bound and item.judged)
    return counts["relative"], counts["floor"]


def reason_counts(compared):
    """{reason: count} of the comparisons not judged, each state at each point once."""
    first = next(iter(dict.fromkeys(item.bound for item in compared)), None)
    return Counter(item.reason for item in compared if item.bound == first and not item.judged)


# Words

def current_text(amperes):
    for prefix, scale in (("mA", 1e-3), ("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12), ("fA", 1e-15)):
        if abs(amperes) >= scale:
            return f"{amperes / scale:.4g} {prefix}"
    return f"{amperes / 1e-18:.4g} aA"


def bound_text(limit):
    return f"{limit['relative'] * 100:g}% or {current_text(limit['floor_a'])}"


def term_text(term, limit):
    return f"{limit['relative'] * 100:g}%" if term == "relative" else current_text(limit["floor_a"])


def describe(item, limit):
    return (f"{item.cell} {item.vector} at {item.supply:g} V, {item.temp:g} C ({item.kind} point): simulated "
            f"{current_text(item.simulated)}, table {current_text(item.tabled)}, {item.ratio:.4g} of the bound, set by "
            f"{term_text(item.term, limit)}")


def write_table(compared, path):
    """Every comparison, one row per state and point; a row not judged names its reason and leaves its ratios
    and terms empty."""
    rows = {}
    for item in compared:
        rows.setdefault((item.cell, item.vector, item.supply, item.temp, item.kind), []).append(item)
    bounds = list(FIGURES)
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "vector", "supply_v", "temp_c", "kind", "simulated_a", "rail_a", "resolution",
                        "table_a"] + [f"{bound}_{column}" for bound in bounds for column in ("ratio", "term")]
                       + ["not_judged"])
        for (cell, vector, supply, temp, kind), items in rows.items():
            by_bound = {item.bound: item for item in items}
            first = items[0]
            tabled = "" if math.isnan(first.tabled) else f"{first.tabled:.10g}"
            table.writerow([cell, vector, decks.number(supply), decks.number(temp), kind, f"{first.simulated:.10g}",
                            f"{first.rail:.10g}", first.resolution, tabled]
                           + [value for bound in bounds for value in
                              ((f"{by_bound[bound].ratio:.6g}", by_bound[bound].term) if first.judged else ("", ""))]
                           + [first.reason])


# Bench

def run(environment=None):
    """Play back the table of the corner's section at unseen points and print both figures; returns the exit status."""
    start = time.monotonic()
    environment = os.environ if environment is None else environment
    corner = bench.corner_from(environment, NAME, also=("SIGNOFF_PROCESS",))
    section = bench.process_from(environment, NAME)
    chosen = bench.netlist_cells(corner.netlist)
    path = table_path()
    tables, header = load_table(path)
    table = section_table(tables, section, path)
    check_states(table, chosen, path)
    config = tablemod.configuration_of(header, path)
    tolerances = configmod.tolerances()
    limits = {bound: tolerances[bound] for bound in FIGURES}
    floor = states.reading_floor(tolerances)
    points = checked_points(tablemod.playback_points(table.grid, config.playback_draws, config.playback_seed),
                            table.grid)
    third = sum(point.kind == "third" for point in points)
    say(f"playback: {len(chosen)} cells at {corner.name}, section {section}, table {path} "
        f"({header[0] if header else 'no header line'})")
    say(f"playback: grid of {table.grid.size()}, {len(points)} points ({third} one third through an interval, "
        f"{len(points) - third} drawn with seed {config.playback_seed})")

    # Run one deck per cell, one after another, each in its own folder
    folder = corner.folder / NAME
    folder.mkdir(parents=True, exist_ok=True)
    options = bench.header_options(corner.header)
    compared, problems = [], []
    for cell in chosen:
        began = time.monotonic()
        deck = plan(cell, points, corner, section, config.spiceinit())
        try:
            values, _ = bench.solved(deck, folder / cell.name, options, say)
        except ngspice.RunError as error:
            problems.append(f"{cell.name}: {error} (log in {folder / cell.name})")
            say(f"playback: {cell.name}: deck failed")
            continue
        wrong = unsettled(cell, points, values)
        if wrong:
            problems += wrong
            say(f"playback: {cell.name}: {len(wrong)} outputs away from their logic level")
            continue
        found = compare(cell, points, values, table, limits, floor)
        compared += found
        skipped = sum(reason_counts(found).values())
        if skipped == len(found) // len(limits):
            judged = "no comparison judged"
        else:
            judged = "worst " + ", ".join(f"{worst_of(found, bound).ratio:.4g} of {bound_text(limit)} (by "
                                          f"{term_text(worst_of(found, bound).term, limit)})"
                                          for bound, limit in limits.items())
        say(f"playback: {cell.name}: {len(cell.vectors())} states at {len(points)} points in "
            f"{time.monotonic() - began:.1f} s, {skipped} not judged, {judged}")
    if problems:
        raise StudyError(f"{len(problems)} playback failures:\n  " + "\n  ".join(problems))
    write_table(compared, folder / "playback.csv")

    # Count the comparisons not judged, by reason, and fail where none was judged
    total = len(compared) // len(limits)
    reasons = reason_counts(compared)
    skipped = sum(reasons.values())
    said = ", ".join(f"{count} where {reason}" for reason, count in sorted(reasons.items())) or "none"
    say(f"playback: {skipped} of {total} comparisons not judged: {said}")
    if skipped == total:
        raise StudyError(f"playback judged none of its {total} comparisons, since every one has no table value or "
                         f"a state below resolution; see {folder / 'playback.csv'}")

    # Count the deciding terms, name the worst comparison of each bound, then the figures
    for bound, limit in limits.items():
        relative, floor = term_counts(compared, bound)
        say(f"playback: {bound_text(limit)} decided {relative} comparisons by {term_text('relative', limit)} and "
            f"{floor} by {term_text('floor', limit)}")
    for bound, limit in limits.items():
        say(f"playback: worst under {bound_text(limit)}: {describe(worst_of(compared, bound), limit)}")
    say(f"playback: {total} comparisons, {total - skipped} judged, in {time.monotonic() - start:.1f} s")
    for bound, figure in FIGURES.items():
        say(f"{figure} = {worst_of(compared, bound).ratio:.6g}")
    return 0
