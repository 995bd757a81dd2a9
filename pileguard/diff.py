# Diff of two configurations: pair the long tables of both runs and name every quantity that moved
import dataclasses
import math
import time
from dataclasses import dataclass

import numpy as np
import pandas as pd

from . import config as configmod
from . import planning, pool, results
from .errors import ConfigError
from .outputs import configuration_digest

KEYS = ("study", "subject", "vector", "section", "supply_v", "temp_c", "quantity")
# Key columns whose values a configuration lists; where a list changed, its values are paired one to one
PAIRED = ("section", "supply_v", "temp_c")
# xs_min and xs_max carry the picked state in the vector column; it is shown beside the value and not joined on
PICKED = ("xs_min", "xs_max")
# The [diff] tolerance of each class of the long table; a power takes the current's, its floor times the supply
TOLERANCE = {"current": "current", "power": "current", "voltage": "voltage", "ratio": "ratio"}
# The studies that the diff runs, with the value of their tables' study column
STUDIES = {"cells": "cell", "stacks": "stack"}
# Moves printed per study and class
LARGEST = 5
RESOLUTIONS = (results.RESOLVED, results.BELOW, results.UNJUDGED)

COMPARED_COLUMNS = ["study", "subject", "vector", "quantity", "class", "section_before", "section_after",
                    "supply_before_v", "supply_after_v", "temp_before_c", "temp_after_c", "picked_before",
                    "picked_after", "before", "after", "change", "change_unit", "limit", "decided_by", "over", "moved"]
UNMATCHED_COLUMNS = ["study", "side", "kind", "subject", "vector", "section", "supply_v", "temp_c", "quantity",
                     "class", "reason"]


class DiffError(ValueError):
    """An input of the diff that cannot be compared: a garbled table, a class without tolerance, a bad pairing."""


@dataclass(frozen=True)
class Pairing:
    """The values of one key column: pairs of (before, after), and the values of each side left without a partner."""
    pairs: tuple
    before_only: tuple = ()
    after_only: tuple = ()

    def changed(self):
        return any(before != after for before, after in self.pairs) or bool(self.before_only or self.after_only)


@dataclass(frozen=True)
class Verdict:
    moved: bool
    change: float
    unit: str
    limit: str
    decided_by: str
    # The move in multiples of the tolerance that decided it
    over: float


@dataclass
class Diff:
    """Every paired quantity with its verdict, and every row that found no partner or more than one."""
    compared: pd.DataFrame
    unmatched: pd.DataFrame

    def moved(self):
        return self.compared[self.compared["moved"]]

    def unpaired(self):
        return self.unmatched[self.unmatched["kind"] == "unpaired"]

    def duplicates(self):
        return self.unmatched[self.unmatched["kind"] == "duplicate"]


def normal(column, value):
    """A key value as the join compares it: supply and temperature as floats to 1e-9, the rest as text."""
    if column in ("supply_v", "temp_c"):
        number = float(value)
        if not math.isfinite(number):
            raise DiffError(f"{column} {value!r} is not a finite number")
        return round(number, 9)
    return str(value)


def pair_values(before, after, column="value"):
    """Pair the listed values of one key: a value in both lists with itself, then the values left on each side one to
    one in the order they are listed. Where the values left differ in number, no order decides, so none is paired."""
    before = [normal(column, value) for value in before]
    after = [normal(column, value) for value in after]
    for side, values in (("before", before), ("after", after)):
        if len(set(values)) != len(values):
            raise DiffError(f"the {side} configuration lists a {column} twice: {values}")
    pairs = [(value, value) for value in before if value in after]
    left_before = [value for value in before if value not in after]
    left_after = [value for value in after if value not in before]
    if len(left_before) == len(left_after):
        return Pairing(tuple(pairs + list(zip(left_before, left_after))))
    return Pairing(tuple(pairs), tuple(left_before), tuple(left_after))


def check_table(frame, side):
    """Refuse a table that lacks a column, holds a value that is not a finite number or a quantity without a class."""
    missing = [column for column in (*KEYS, "value", "class", "resolution") if column not in frame.columns]
    if missing:
        raise DiffError(f"the {side} table lacks the column {missing[0]}")
    unknown = sorted(set(frame["resolution"]) - set(RESOLUTIONS))
    if unknown:
        raise DiffError(f"the {side} table holds resolution {unknown[0]!r}, which is not one of {', '.join(RESOLUTIONS)}")

    # A ratio below resolution is left unformed, so only such a row may hold no number
    values = pd.to_numeric(frame["value"], errors="coerce")
    bad = frame[~np.isfinite(values.astype(float)) & ~(values.isna() & (frame["resolution"] == results.BELOW))]
    if not bad.empty:
        first = bad.iloc[0]
        raise DiffError(f"the {side} table holds {first['value']!r} for {describe(first)}, which is not a finite number")
    for klass in sorted(set(frame["class"]) - set(TOLERANCE)):
        raise DiffError(f"the {side} table holds class {klass!r}, which has no [diff] tolerance")


def describe(row, section="section", supply="supply_v", temp="temp_c"):
    vector = "" if row["vector"] == "-" else f" {row['vector']}"
    return (f"{row['study']} {row['subject']}{vector} {row['quantity']} at {row[section]}, "
            f"{float(row[supply]):.2f} V, {float(row[temp]):g} C")


def keyed(frame, side):
    """The table with its key values made comparable, the picked states moved out of the vector column and each row
    numbered in table order."""
    check_table(frame, side)
    frame = frame.reset_index(drop=True).copy()
    frame["order"] = np.arange(len(frame))
    frame["vector"] = frame["vector"].astype(str)
    picked = frame["quantity"].isin(PICKED)
    frame["picked"] = np.where(picked, frame["vector"], "")
    frame.loc[picked, "vector"] = "-"
    for column in PAIRED:
        frame[column] = [normal(column, value) for value in frame[column]]
    frame["value"] = frame["value"].astype(float)
    return frame


def unmatched_rows(frame, side, kind, reasons):
    rows = frame.assign(side=side, kind=kind, reason=reasons)
    return rows[[*UNMATCHED_COLUMNS, "order"]]


def compare(before, after, pairings, tolerances):
    """Pair the rows of two long tables and judge each pair under the [diff] tolerances.

    pairings maps a column of PAIRED to its Pairing; a column not in it is joined as it is. Every other key column is
    joined as it is, with an outer join. A row whose paired key has no partner, or whose key stands more than once on
    either side, is listed in the result's unmatched table and is not compared.
    """
    before, after = keyed(before, "before"), keyed(after, "after")
    before_rows, after_rows = before, after
    lost = []

    # Map the paired columns of the before table onto the after table's values
    joined = ["study", "subject", "vector", "quantity"]
    for column in PAIRED:
        target = f"{column}_after"
        joined.append(column)
        if column not in pairings:
            before[target] = before[column]
            continue
        pairing = pairings[column]
        mapping = {}
        for old, new in pairing.pairs:
            old, new = normal(column, old), normal(column, new)
            if old in mapping or new in mapping.values():
                raise DiffError(f"the pairing of {column} pairs a value twice: {pairing.pairs}")
            mapping[old] = new
        before[target] = before[column].map(mapping)
        unknown = before[target].isna()
        if unknown.any():
            lost.append(unmatched_rows(before[unknown], "before", "unpaired",
                                       [f"{column} {value} has no partner in the after configuration"
                                        for value in before.loc[unknown, column]]))
            before = before[~unknown]
        known = after[column].isin(set(mapping.values()))
        if (~known).any():
            lost.append(unmatched_rows(after[~known], "after", "unpaired",
                                       [f"{column} {value} has no partner in the before configuration"
                                        for value in after.loc[~known, column]]))
            after = after[known]

    # A key that stands more than once on either side would pair one row with two; list every row of such a key
    left = before.rename(columns={column: f"{column}_before" for column in PAIRED})
    left = left.rename(columns={f"{column}_after": column for column in PAIRED})
    tally = {side: frame.groupby(joined, dropna=False).size() for side, frame in (("before", left), ("after", after))}
    doubled = tally["before"][tally["before"] > 1].index.union(tally["after"][tally["after"] > 1].index)
    if len(doubled):
        kept = {}
        for side, frame, other in (("before", left, "after"), ("after", after, "before")):
            keys = pd.MultiIndex.from_frame(frame[joined])
            marked = keys.isin(doubled)
            rows = frame[marked].copy()
            if side == "before":
                rows[list(PAIRED)] = rows[[f"{column}_before" for column in PAIRED]].values
            reasons = []
            for key in keys[marked]:
                mine, theirs = tally[side].get(key, 0), tally[other].get(key, 0)
                reasons.append(f"its key stands {mine} {'time' if mine == 1 else 'times'} in the {side} table and "
                               f"{theirs} in the {other} table, so a row would be matched more than once")
            lost.append(unmatched_rows(rows, side, "duplicate", reasons))
            kept[side] = frame[~marked]
        left, after = kept["before"], kept["after"]

    # Outer join on every key: a row on one side only has no partner
    merged = left.merge(after, on=joined, how="outer", suffixes=("_b", "_a"), indicator=True, sort=False)
    for side, flag, suffix in (("before", "left_only", "_b"), ("after", "right_only", "_a")):
        alone = merged[merged["_merge"] == flag]
        if alone.empty:
            continue
        rows = alone.rename(columns={f"class{suffix}": "class", f"order{suffix}": "order"}).copy()
        if side == "before":
            rows[list(PAIRED)] = rows[[f"{column}_before" for column in PAIRED]].values
        lost.append(unmatched_rows(rows, side, "unpaired", [f"no row of the {'after' if side == 'before' else 'before'} "
                                                            "table has its key"] * len(rows)))
    both = merged[merged["_merge"] == "both"].sort_values("order_b", kind="stable")

    compared = []
    for row in both.itertuples(index=False):
        row = row._asdict()
        if row["class_b"] != row["class_a"]:
            raise DiffError(f"{describe({**row, 'section': row['section_before'], 'supply_v': row['supply_v_before'], 'temp_c': row['temp_c_before']})} "
                            f"is of class {row['class_b']} before and {row['class_a']} after")
        below = [side for side, suffix in (("before", "_b"), ("after", "_a")) if row[f"resolution{suffix}"] == results.BELOW]
        if below:
            verdict = unresolved(row["class_b"], below)
        else:
            verdict = judge(row["class_b"], row["value_b"], row["value_a"], tolerances, row["supply_v_before"])
        compared.append({"study": row["study"], "subject": row["subject"], "vector": row["vector"],
                         "quantity": row["quantity"], "class": row["class_b"],
                         "section_before": row["section_before"], "section_after": row["section"],
                         "supply_before_v": row["supply_v_before"], "supply_after_v": row["supply_v"],
                         "temp_before_c": row["temp_c_before"], "temp_after_c": row["temp_c"],
                         "picked_before": row["picked_b"], "picked_after": row["picked_a"],
                         "before": row["value_b"], "after": row["value_a"], "change": verdict.change,
                         "change_unit": verdict.unit, "limit": verdict.limit, "decided_by": verdict.decided_by,
                         "over": verdict.over, "moved": verdict.moved})
    unmatched = pd.concat(lost) if lost else pd.DataFrame(columns=[*UNMATCHED_COLUMNS, "order"])

    # Account for every row: each is compared once or listed
    for side, count in (("before", len(before_rows)), ("after", len(after_rows))):
        listed = int((unmatched["side"] == side).sum()) if len(unmatched) else 0
        if len(compared) + listed != count:
            raise DiffError(f"{count} rows of the {side} table, but {len(compared)} compared and {listed} listed")
    unmatched = unmatched.assign(first=unmatched["side"] != "before").sort_values(["first", "order"], kind="stable")
    unmatched = unmatched[UNMATCHED_COLUMNS].reset_index(drop=True)
    return Diff(pd.DataFrame(compared, columns=COMPARED_COLUMNS), unmatched)


def diff_tolerances(root=None):
    """The locked [diff] tolerances, each checked to be there and to be a positive number."""
    table = configmod.tolerances(root).get("diff")
    needed = {"current": ("relative", "floor_a"), "voltage": ("absolute_v",), "ratio": ("relative",)}
    if not isinstance(table, dict):
        raise DiffError("configs/tolerances.toml has no [diff] table")
    for kind, keys in needed.items():
        for key in keys:
            value = table.get(kind, {}).get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise DiffError(f"configs/tolerances.toml: [diff.{kind}] {key} must be a positive number, not {value!r}")
    return table


def percent(before, after):
    if before == 0:
        return 0.0 if after == 0 else math.copysign(math.inf, after)
    return 100 * (after - before) / abs(before)


def judge(klass, before, after, tolerances, supply=None):
    """Whether a quantity moved past the [diff] tolerance of its class, with its change and what decided it.

    A current moves when it differs from its before value by more than 1% of that value or 1 fA, whichever is
    larger; a power likewise, its floor being 1 fA times the before supply. A voltage moves by more than 1 mV, a ratio
    by more than 1% of its before value.
    """
    if klass not in TOLERANCE:
        raise DiffError(f"class {klass!r} has no [diff] tolerance")
    if not (math.isfinite(before) and math.isfinite(after)):
        raise DiffError(f"value {before!r} or {after!r} is not a finite number")
    kind = TOLERANCE[klass]
    bound = tolerances[kind]
    delta = after - before
    if kind == "voltage":
        limit = bound["absolute_v"]
        return Verdict(abs(delta) > limit, 1e3 * delta, "mV", f"{limit * 1e3:g} mV", "absolute", times(delta, limit))
    share = bound["relative"] * abs(before)
    if kind == "ratio":
        return Verdict(abs(delta) > share, percent(before, after), "%", f"{bound['relative']:.0%}", "relative",
                       times(delta, share))
    if klass == "power":
        if supply is None or not supply > 0:
            raise DiffError(f"a power needs its supply for the floor, not {supply!r}")
        floor, unit = bound["floor_a"] * supply, "W"
    else:
        floor, unit = bound["floor_a"], "A"
    return Verdict(abs(delta) > max(share, floor), percent(before, after), "%",
                   f"{bound['relative']:.0%} or {floor:.3g} {unit}", "relative" if share >= floor else "floor",
                   times(delta, max(share, floor)))


def unresolved(klass, sides):
    """The verdict of a quantity below resolution on one side or both: never a move, and no change is formed."""
    if klass not in TOLERANCE:
        raise DiffError(f"class {klass!r} has no [diff] tolerance")
    unit = "mV" if TOLERANCE[klass] == "voltage" else "%"
    return Verdict(False, math.nan, unit, f"below resolution {' and '.join(sides)}", "resolution", math.nan)


def times(delta, limit):
    """The size of a change in multiples of its limit."""
    if limit > 0:
        return abs(delta) / limit
    return 0.0 if delta == 0 else math.inf


def largest(moved, count=LARGEST):
    """The count largest moves, each measured in multiples of its limit; equal moves keep table order."""
    ranked = moved.assign(rank=np.arange(len(moved)))
    return ranked.sort_values(["over", "rank"], ascending=[False, True], kind="stable").head(count).drop(columns="rank")


def pairings_of(study, before, after):
    """The pairing of each listed key of one study between two run configurations."""
    temperatures = "temperatures" if study == "cells" else "stack_temperatures"
    return {"section": pair_values(before.sections, after.sections, "section"),
            "supply_v": pair_values(before.supplies, after.supplies, "supply_v"),
            "temp_c": pair_values(getattr(before, temperatures), getattr(after, temperatures), "temp_c")}


def changed_keys(before, after):
    """The names of the resolved configuration fields that differ, aside from the configuration's name and the files
    and overrides that it was built from."""
    return [field.name for field in dataclasses.fields(before)
            if field.compare and field.name not in ("name", "outside_rule")
            and getattr(before, field.name) != getattr(after, field.name)]


def plan_study(study, config):
    """The decks of one study under one configuration, and the function that makes its long table of their outcomes."""
    from . import cells as cellmod
    from . import stacks, states

    if study == "cells":
        cell_list = cellmod.load_cells(config.cells)
        planned = states.plan(config, cell_list)
        return [deck for *_, deck in planned], lambda outcomes: states.analyse(config, cell_list, planned, outcomes)
    planned = stacks.plan(config)
    return [deck for *_, deck in planned], lambda outcomes: stacks.analyse(config, planned, outcomes)[0]


def run_sides(studies, configs):
    """The long table of each study under each configuration, and per side its decks and how many it ran.

    Every deck of both sides goes to one pool, so that both workers stay busy. A deck that both sides hold runs once,
    under the side that lists it first, and serves the other.
    """
    plans = {(study, side): plan_study(study, configs[side]) for study in studies for side in configs}
    unique, where = [], {}
    for (study, side), (decks, _) in plans.items():
        for deck in decks:
            if (deck.text, deck.init) not in where:
                where[deck.text, deck.init] = len(unique), side
                unique.append(dataclasses.replace(deck, name=f"{side} {deck.name}"))
    workers = min(config.workers for config in configs.values())
    # Keep an op that no retry solves, which the stack matrix leaves out of its table at -40 C; the cells study has
    # no such rule, so a cells deck with one stops the diff
    outcomes = pool.run_decks(unique, workers, label="diff", keep_failed_ops=True)

    tables, counts = {}, {side: [0, 0, 0] for side in configs}
    for (study, side), (decks, analyse) in plans.items():
        mine = []
        for deck in decks:
            index, owner = where[deck.text, deck.init]
            mine.append(outcomes[index])
            if study == "cells" and outcomes[index].failed:
                raise pool.StudyError(f"the {side} cells deck {deck.name} has ops that converged in no retry: "
                                      f"{', '.join(sorted(outcomes[index].failed))}")
            counts[side][0] += 1
            counts[side][1] += owner == side and not outcomes[index].cached
            counts[side][2] += owner != side
        tables[study, side] = analyse(mine)
    return tables, counts


def si(value, unit):
    """A value with an SI prefix, four significant digits."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g} {unit}"
    prefixes = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]
    scale, prefix = prefixes[0]
    for candidate, name in prefixes:
        if abs(value) >= candidate:
            scale, prefix = candidate, name
    return f"{value / scale:.4g} {prefix}{unit}"


UNITS = {"current": "A", "power": "W", "voltage": "V", "ratio": ""}


def shown(value, klass):
    return f"{value:.4g}" if klass == "ratio" else si(value, UNITS[klass])


def change_text(change, unit):
    """A change in percent or millivolts, to three digits and no fewer than its whole units."""
    if not math.isfinite(change):
        return f"{'+' if change > 0 else '-'}inf {unit}"
    digits = f"{change:+.0f}" if abs(change) >= 100 else f"{change:+.3g}"
    return f"{digits} {unit}"


def move_line(row):
    picked = ""
    if row["picked_before"] or row["picked_after"]:
        picked = f" (state {row['picked_before']} before, {row['picked_after']} after)"
    vector = "" if row["vector"] == "-" else f" {row['vector']}"
    where = f"{row['section_before']}, {row['supply_before_v']:.2f} V, {row['temp_before_c']:g} C"
    if (row["section_before"], row["supply_before_v"], row["temp_before_c"]) != \
            (row["section_after"], row["supply_after_v"], row["temp_after_c"]):
        where += f" -> {row['section_after']}, {row['supply_after_v']:.2f} V, {row['temp_after_c']:g} C"
    change = change_text(row["change"], row["change_unit"])
    return (f"{row['subject']}{vector} {row['quantity']} at {where}: {shown(row['before'], row['class'])} -> "
            f"{shown(row['after'], row['class'])}, {change}{picked}, {row['over']:.3g} times its limit of {row['limit']}")


def counts(result, study):
    """Compared, moved, below resolution, unpaired and duplicate rows of one study's table, by class."""
    compared = result.compared[result.compared["study"] == study]
    unmatched = result.unmatched[result.unmatched["study"] == study]
    classes = sorted(set(compared["class"]) | set(unmatched["class"]), key=list(TOLERANCE).index)
    return [(klass, int((compared["class"] == klass).sum()),
             int(((compared["class"] == klass) & compared["moved"]).sum()),
             int(((compared["class"] == klass) & (compared["decided_by"] == "resolution")).sum()),
             int(((unmatched["class"] == klass) & (unmatched["kind"] == "unpaired")).sum()),
             int(((unmatched["class"] == klass) & (unmatched["kind"] == "duplicate")).sum())) for klass in classes]


def report(result, studies, heading=()):
    """The printed report: per study and class the counts, then the largest moves, then every unmatched row."""
    lines = list(heading)
    for name in studies:
        study = STUDIES[name]
        lines += ["", f"{name}: quantities compared, moved past the [diff] tolerance, below resolution on a side and",
                  "so not judged, unpaired and matched twice",
                  f"  {'class':<9} {'compared':>9} {'moved':>7} {'below':>7} {'unpaired':>9} {'duplicate':>10}"]
        rows = counts(result, study)
        for klass, compared, moved, below, unpaired, duplicate in rows:
            lines.append(f"  {klass:<9} {compared:>9} {moved:>7} {below:>7} {unpaired:>9} {duplicate:>10}")
        if not rows:
            lines.append("  (no rows)")
        moved = result.moved()
        for klass, *_ in rows:
            chosen = moved[(moved["study"] == study) & (moved["class"] == klass)]
            if chosen.empty:
                continue
            lines.append(f"  largest moves, {klass}:")
            lines += [f"    {move_line(row)}" for _, row in largest(chosen).iterrows()]
        unmatched = result.unmatched[result.unmatched["study"] == study]
        if not unmatched.empty:
            lines.append(f"  rows without one partner ({len(unmatched)}):")
            for _, row in unmatched.iterrows():
                lines.append(f"    {row['side']} {row['kind']}: {describe(row)}: {row['reason']}")
    return "\n".join(lines) + "\n"


def status(result, expect):
    """The exit status: 0 when the outcome is the expected one, 1 otherwise.

    expect "same" is diff's own rule, 0 when nothing moved and every row found one partner. expect "moved" is 0 when
    something moved and every row found one partner. An unmatched row is never expected.
    """
    if not result.unmatched.empty:
        return 1
    moved = bool(result.compared["moved"].any())
    return 0 if moved == (expect == "moved") else 1


def command(before_path, after_path, studies, expect, outputs):
    """pileguard diff: run both configurations, compare their tables, write build/diff/ and give the exit status."""
    start = time.monotonic()
    tolerances = diff_tolerances()
    configs = {}
    for side, path in (("before", before_path), ("after", after_path)):
        configs[side] = configmod.load([path], characterisation=False)

    # Plan both studies of both sides, so that a refusal comes before any deck runs
    for side, path in (("before", before_path), ("after", after_path)):
        try:
            planning.check(configs[side])
        except ConfigError as error:
            raise ConfigError(f"the {side} configuration {path}: {error}") from None
    for side, path in (("before", before_path), ("after", after_path)):
        if configs[side].outside_rule:
            print(f"diff: the {side} configuration {path} is outside the characterisation rule "
                  f"({configs[side].outside_rule}); it is compared here and can never write Liberty", flush=True)
    changes = changed_keys(configs["before"], configs["after"])
    print(f"diff: keys that differ: {', '.join(changes) or 'none'}", flush=True)

    tables, decks = run_sides(studies, configs)

    parts = []
    pairing_lines = []
    for name in studies:
        pairings = pairings_of(name, configs["before"], configs["after"])
        for column, pairing in pairings.items():
            if pairing.changed():
                text = ", ".join(f"{before} with {after}" for before, after in pairing.pairs if before != after)
                alone = [f"{value} before" for value in pairing.before_only] + [f"{value} after" for value in pairing.after_only]
                pairing_lines.append(f"{name} {column}: paired {text or 'as they are'}"
                                     + (f"; without a partner: {', '.join(alone)}" if alone else ""))
        parts.append(compare(tables[name, "before"], tables[name, "after"], pairings, tolerances))
    result = Diff(pd.concat([part.compared for part in parts], ignore_index=True),
                  pd.concat([part.unmatched for part in parts], ignore_index=True))

    digests = {side: configuration_digest(configs[side]) for side in configs}
    heading = [f"pileguard diff, before {before_path} (sha256 {digests['before']}), after {after_path} "
               f"(sha256 {digests['after']})",
               f"keys that differ: {', '.join(changes) or 'none'}", *pairing_lines]
    heading += [f"the {side} configuration is outside the characterisation rule: {configs[side].outside_rule}"
                for side in configs if configs[side].outside_rule]
    text = report(result, studies, heading) + "\n" + summary(result, decks, time.monotonic() - start)
    write(result, outputs.folder("diff"), heading[0], text)
    print(text, end="")
    code = status(result, expect)
    if expect == "moved" and code:
        print("diff: expected something to move with every row paired, and that is not what was found")
    return code


def summary(result, decks, seconds):
    """The last line of the report: counts, the decks of each side and the run time."""
    moved, unpaired, duplicate = len(result.moved()), len(result.unpaired()), len(result.duplicates())
    below = int((result.compared["decided_by"] == "resolution").sum())
    sides = "; ".join(f"{side} {total} decks ({ran} run" + (f", {shared} the same as before's" if shared else "") + ")"
                      for side, (total, ran, shared) in decks.items())
    return (f"diff: {len(result.compared)} quantities compared, {moved} moved, {below} below resolution, {unpaired} unpaired, "
            f"{duplicate} matched twice; {sides}; {seconds:.1f} s\n")


def write(result, folder, stamp, text):
    """The tables and the report of a diff, each table after the report's first line."""
    results.write_rows(result.moved(), folder / "moved.csv", [stamp], COMPARED_COLUMNS)
    results.write_rows(result.compared, folder / "compared.csv", [stamp], COMPARED_COLUMNS)
    results.write_rows(result.unmatched, folder / "unpaired.csv", [stamp], UNMATCHED_COLUMNS)
    (folder / "report.txt").write_text(text)
