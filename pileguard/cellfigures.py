# Cell figures
import math
from pathlib import Path

import matplotlib.style
from matplotlib.collections import PolyCollection
from matplotlib.lines import Line2D
from matplotlib.patches import Patch
from matplotlib.ticker import FuncFormatter, LogLocator, NullLocator

from . import mechanism
from .figures import FONT, canvas, mark_groups, save, where
from .results import BELOW, RESOLVED, UNJUDGED
from .states import STUDY

# Colour of each temperature and marker of each supply, by their place in the configuration
COLOURS = ["#1f77b4", "#2ca02c", "#d62728", "#ff7f0e", "#9467bd", "#8c564b", "#17becf", "#7f7f7f"]
MARKERS = ["o", "s", "^", "v", "D", "P"]
LINES = ["-", "--", ":", "-."]
# Width in inches of the panel per vector, and the least width, which keeps the footer inside the figure
PER_VECTOR, LEAST_WIDTH = 0.42, 5.6
# Colour of each mechanism, fixed by quantity so that a mechanism looks the same in every figure
MECHANISM_COLOURS = {"i_channel_a": "#1f77b4", "i_gidl_a": "#d62728", "i_junction_a": "#2ca02c",
                     "i_impact_a": "#9467bd"}
# Reasons that keep a term off a log axis, in the order that a panel counts them
LEFT_OUT = ("below resolution", "negative", "at 0")
# Width in inches of a mechanism panel per state, its least width, and the gaps between panels
PER_STATE, LEAST_PANEL, GAPS = 0.3, 3.6, (0.8, 0.55)
# Share of a mechanism panel's height kept free above the tallest bar for the count of terms left out
HEADROOM = 0.2


def ones(vector):
    """The group of a vector in figure 3 of the paper, its number of inputs at 1."""
    if not isinstance(vector, str) or not vector or set(vector) - {"0", "1"}:
        raise ValueError(f"vector {vector!r} is not a string of 0 and 1")
    return vector.count("1")


def grouped(vectors):
    """The vectors by group, group 0 first, and in binary order within a group."""
    vectors = list(vectors)
    if not vectors:
        raise ValueError("no vectors to group")
    counts = {vector: ones(vector) for vector in vectors}
    if len({len(vector) for vector in vectors}) > 1:
        raise ValueError(f"vectors of different widths: {', '.join(sorted(set(vectors)))}")
    if len(counts) < len(vectors):
        raise ValueError("a vector is given twice")
    return sorted(vectors, key=lambda vector: (counts[vector], vector))


class Xs:
    """Xs of the cell states by key, refusing one that is missing, doubled, not finite or not positive."""

    def __init__(self, frame):
        missing = {"study", "subject", "vector", "section", "supply_v", "temp_c", "quantity", "value"} - set(frame.columns)
        if missing:
            raise ValueError(f"the states table lacks columns {sorted(missing)}")
        rows = frame[(frame.study == STUDY) & (frame.quantity == "xs")]
        resolutions = rows.resolution if "resolution" in rows.columns else [UNJUDGED] * len(rows)
        self.values, self.twice, self.below = {}, set(), set()
        for key, value, resolution in zip(zip(rows.subject, rows.vector.astype(str), rows.section,
                                              rows.supply_v.astype(float), rows.temp_c.astype(float)),
                                          rows.value, resolutions):
            if resolution == BELOW:
                self.below.add(key)
            if key in self.values:
                self.twice.add(key)
            self.values[key] = value

    def get(self, cell, vector, section, supply, temp):
        key = (cell, vector, section, float(supply), float(temp))
        named = f"xs of {cell} at vector {vector}, {section}, {supply:.2f} V, {temp:g} C"
        if key in self.twice:
            raise ValueError(f"the states table holds {named} twice")
        if key not in self.values:
            raise ValueError(f"the states table lacks {named}")
        value = float(self.values[key])
        if key in self.below and math.isnan(value):
            return math.nan
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"the states table holds {value:g} for {named}, which a log axis cannot show")
        return value


def look(config, temp, supply):
    temp_index, supply_index = config.temperatures.index(temp), config.supplies.index(supply)
    return {"color": COLOURS[temp_index % len(COLOURS)], "marker": MARKERS[supply_index % len(MARKERS)],
            "linestyle": LINES[supply_index % len(LINES)]}


def xs_figures(values, cell, config, folder, stamp):
    """Xs of every vector of one cell, one figure per section and one series per supply and temperature, as figure 3
    of the paper; their paths in section order."""
    vectors = grouped(cell.vectors())
    groups = [ones(vector) for vector in vectors]
    points = [(temp, supply) for supply in config.supplies for temp in config.temperatures]
    title = f"Stacking factor Xs per vector of {cell.name}"
    width = max(LEAST_WIDTH, PER_VECTOR * len(vectors))
    figure, (axis,) = canvas(1, 1, (width, 3.2), (0.8, 1.1), 1.7, title, stamp)

    # Set up one figure per cell and redraw it per section, because a new figure per section took a third longer
    series = [axis.plot(range(len(vectors)), [1.0] * len(vectors), linewidth=1.0, markersize=5,
                        **look(config, temp, supply))[0] for temp, supply in points]
    axis.set_yscale("log")

    # Label 1, 2 and 5 of each decade in plain numbers, and draw no minor ticks, because their tick objects took a
    # quarter of the drawing time
    axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_minor_locator(NullLocator())
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlim(-0.6, len(vectors) - 0.4)
    axis.set_xticks(range(len(vectors)), vectors, rotation=90 if len(cell.inputs) > 1 else 0, fontfamily="monospace")
    axis.set_xlabel(f"inputs {' '.join(cell.inputs)}, grouped by the number at 1", fontsize=FONT)
    axis.set_ylabel("Xs = I_ref / I(v)", fontsize=FONT)
    axis.tick_params(labelsize=FONT)
    axis.grid(True, which="major", color="0.9")

    # Mark the groups of equal count of ones
    mark_groups(axis, groups, "at 1")

    # Name the series
    handles = [Line2D([], [], label=f"{supply:.2f} V, {temp:g} C", linewidth=1.0, markersize=5,
                      **look(config, temp, supply)) for temp, supply in points]
    figure.legend(handles=handles, loc="lower center", ncol=min(len(handles), 3), fontsize=FONT, frameon=False,
                  bbox_to_anchor=(0.5, 0.3 / figure.get_figheight()))

    # Plot Xs at each supply and temperature of every section, leaving out the states below resolution
    note = axis.text(0.99, 0.02, "", transform=axis.transAxes, ha="right", va="bottom", fontsize=FONT - 1, color="0.35")
    paths = []
    for section in config.sections:
        left_out = 0
        for line, (temp, supply) in zip(series, points):
            shown = [values.get(cell.name, vector, section, supply, temp) for vector in vectors]
            left_out += sum(math.isnan(value) for value in shown)
            line.set_ydata(shown)
        note.set_text(f"{left_out} points below resolution left out" if left_out else "")
        axis.relim()
        axis.autoscale_view()
        axis.set_title(f"section {section}", fontsize=FONT + 1, pad=16)
        path = Path(folder) / f"xs_{cell.name}_{section}.png"
        paths.append(save(figure, path, f"{title}, {section}", stamp))
    return paths


def per_cell(draw, values, cells, config, folder, stamp):
    """The paths of the figures that draw gives for each cell, in cell order."""
    paths = []

    # Draw under matplotlib's own defaults, whatever matplotlibrc the machine holds
    with matplotlib.style.context("default"):
        for cell in cells:
            paths += draw(values, cell, config, folder, stamp)
    return paths


def cell_figures(frame, cells, config, folder, stamp):
    """One Xs figure per cell and section, named xs_CELL_SECTION.png; their paths in cell, then section order."""
    return per_cell(xs_figures, Xs(frame), cells, config, folder, stamp)


class Split:
    """Terms of the split of every cell state by key, refusing one that is missing, doubled, not a number or of no
    known resolution."""

    def __init__(self, frame):
        columns = {"study", "subject", "vector", "section", "supply_v", "temp_c", "quantity", "value", "resolution"}
        missing = columns - set(frame.columns)
        if missing:
            raise ValueError(f"the states table lacks columns {sorted(missing)}")
        rows = frame[(frame.study == mechanism.STUDY) & frame.quantity.isin(mechanism.SPLIT)]
        self.values, self.twice = {}, set()
        for key, value, resolution in zip(zip(rows.subject, rows.vector.astype(str), rows.section,
                                              rows.supply_v.astype(float), rows.temp_c.astype(float), rows.quantity),
                                          rows.value, rows.resolution):
            if key in self.values:
                self.twice.add(key)
            self.values[key] = (value, resolution)

    def terms(self, cell, vector, section, supply, temp):
        """[(quantity, current, resolution)] of one state, in the order of the split."""
        terms = []
        for quantity in mechanism.SPLIT:
            key = (cell, vector, section, float(supply), float(temp), quantity)
            named = f"{quantity} of {cell} at vector {vector}, {where(section, supply, temp)}"
            if key in self.twice:
                raise ValueError(f"the states table holds {named} twice")
            if key not in self.values:
                raise ValueError(f"the states table lacks {named}")
            value, resolution = self.values[key]

            # Refuse text, a flag, NaN or an infinity, whatever the resolution
            try:
                current = math.nan if isinstance(value, bool) else float(value)
            except (TypeError, ValueError):
                current = math.nan
            if not math.isfinite(current):
                raise ValueError(f"the states table holds {value!r} for {named}, which is not a number")
            if resolution not in (RESOLVED, BELOW):
                raise ValueError(f"the states table gives {named} the resolution {resolution!r}, "
                                 f"not {RESOLVED} or {BELOW}")
            terms.append((quantity, current, resolution))
        return terms


def standing(terms):
    """The terms of one state that a log axis can show, as [(quantity, current)], and the reason of LEFT_OUT for
    each of the others."""
    shown, reasons = [], []
    for quantity, current, resolution in terms:
        if resolution == BELOW:
            reasons.append(LEFT_OUT[0])
        elif current < 0:
            reasons.append(LEFT_OUT[1])
        elif current == 0:
            reasons.append(LEFT_OUT[2])
        else:
            shown.append((quantity, current))
    return shown, reasons


def panel_terms(split, cell, vectors, section, supply, temp):
    """The shown terms of each state of one panel, in the order of vectors, and the note that counts the terms and
    states left out."""
    stacks, reasons = [], []
    for vector in vectors:
        shown, left_out = standing(split.terms(cell, vector, section, supply, temp))
        stacks.append(shown)
        reasons += left_out
    return stacks, left_out_note(reasons, sum(not shown for shown in stacks))


def left_out_note(reasons, empty):
    """The count of terms left out by reason, and of states left out because none of their terms stands."""
    if not reasons:
        return "terms left out: none"
    counts = [(reasons.count(reason), reason) for reason in LEFT_OUT]
    text = "terms left out: " + ", ".join(f"{count} {reason}" for count, reason in counts if count)
    if empty:
        text += f"\n{empty} {'state' if empty == 1 else 'states'} without a term shown"
    return text


def log_limits(stacks):
    """The current axis of a panel: from the decade at or below half the least base of a bar, so that the first term
    of every bar stands clear of the axis, to HEADROOM above the greatest total."""
    bars = [shown for shown in stacks if shown]
    if not bars:
        raise ValueError("no term stands on the current axis")
    least = min(shown[0][1] for shown in bars)
    greatest = max(sum(current for _, current in shown) for shown in bars)
    low = math.floor(math.log10(least / 2)) if least / 2 > 0 else -math.inf
    if not 10.0 ** low > 0:
        raise ValueError(f"a term of {least:g} A lies too close to 0 for a log axis of floats")
    high = math.log10(greatest)
    return 10.0 ** low, 10.0 ** (high + HEADROOM / (1 - HEADROOM) * (high - low))


def segments(stacks, bottom):
    """{quantity: [(index, low, high)]} of every bar: each state's shown terms stacked from the axis bottom through
    their running sums, so that the top of a bar is the sum of its shown terms."""
    placed = {quantity: [] for quantity in mechanism.SPLIT}
    for index, shown in enumerate(stacks):
        level, total = bottom, 0.0
        for quantity, current in shown:
            total += current
            placed[quantity].append((index, level, total))
            level = total
    return placed


def split_figures(split, cell, config, folder, stamp):
    """Supply current of every state of one cell split by mechanism, one figure per section and one panel per
    supply and temperature; their paths in section order."""
    vectors = grouped(cell.vectors())
    groups = [ones(vector) for vector in vectors]
    points = config.points()
    columns = len(config.supplies)
    title = f"Supply current by mechanism per state of {cell.name}"

    # Widen the panels of a single column to LEAST_WIDTH, which keeps the footer inside the figure
    width = max(LEAST_PANEL, PER_STATE * len(vectors), (LEAST_WIDTH - (columns - 1) * GAPS[0]) / columns)
    figure, axes = canvas(len(points), columns, (width, 2.2), GAPS, 1.45, title, stamp)

    # Set up one collection of bars per mechanism in every panel, and move them per section, because a patch per
    # bar took a tenth of the drawing time to set up
    panels = []
    for place, axis in enumerate(axes):
        bars = {quantity: PolyCollection([], facecolors=MECHANISM_COLOURS[quantity], linewidths=0)
                for quantity in mechanism.SPLIT}
        for collection in bars.values():
            axis.add_collection(collection, autolim=False)
        axis.set_yscale("log")
        axis.yaxis.set_major_locator(LogLocator())
        axis.yaxis.set_minor_locator(NullLocator())
        axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:.0e}"))
        axis.set_xlim(-0.6, len(vectors) - 0.4)
        axis.tick_params(labelsize=FONT)
        axis.grid(True, which="major", axis="y", color="0.9")
        axis.set_axisbelow(True)

        # Name the groups above the first row and the states below the last, and only divide the groups between
        first_row = place < columns
        if first_row:
            mark_groups(axis, groups, "at 1")
        else:
            for count in sorted(set(groups))[1:]:
                axis.axvline(groups.index(count) - 0.5, color="0.3", linewidth=0.8, linestyle="--")
        if place + columns < len(axes):
            axis.set_xticks([])
        else:
            axis.set_xticks(range(len(vectors)), vectors, rotation=90 if len(cell.inputs) > 1 else 0,
                            fontfamily="monospace")
            axis.set_xlabel(f"inputs {' '.join(cell.inputs)}", fontsize=FONT)
        if place % columns == 0:
            axis.set_ylabel("supply current (A)", fontsize=FONT)
        note = axis.text(0.01, 0.97, "", transform=axis.transAxes, ha="left", va="top", fontsize=FONT - 1,
                         color="0.35", bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        panels.append((axis, bars, note, 16 if first_row else 4))

    # Name the mechanisms
    handles = [Patch(color=MECHANISM_COLOURS[quantity], label=mechanism.NAMES[quantity])
               for quantity in mechanism.SPLIT]
    figure.legend(handles=handles, loc="lower center", ncol=len(handles), fontsize=FONT, frameon=False,
                  bbox_to_anchor=(0.5, 0.3 / figure.get_figheight()))

    # Stack the terms of every state at each supply and temperature of every section
    paths = []
    for section in config.sections:
        for (axis, bars, note, pad), (temp, supply) in zip(panels, points):
            stacks, text = panel_terms(split, cell.name, vectors, section, supply, temp)
            note.set_text(text)

            # Place the title at a fixed height, because placing it clear of the axis took a tenth of the drawing time
            axis.set_title(where(section, supply, temp), fontsize=FONT + 1, y=1.0, pad=pad)

            # Show a panel without a standing term as an empty frame with its note
            axis.yaxis.set_visible(any(stacks))
            if not any(stacks):
                for collection in bars.values():
                    collection.set_verts([])
                continue
            bottom, top = log_limits(stacks)
            axis.set_ylim(bottom, top)
            for quantity, placed in segments(stacks, bottom).items():
                bars[quantity].set_verts([[(index - 0.35, low), (index + 0.35, low), (index + 0.35, high),
                                           (index - 0.35, high)] for index, low, high in placed])
        path = Path(folder) / f"mechanism_{cell.name}_{section}.png"
        paths.append(save(figure, path, f"{title}, {section}", stamp))
    return paths


def mechanism_figures(frame, cells, config, folder, stamp):
    """One figure of the supply current split by mechanism per cell and section, named mechanism_CELL_SECTION.png;
    their paths in cell, then section order."""
    return per_cell(split_figures, Split(frame), cells, config, folder, stamp)
