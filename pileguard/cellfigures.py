# Cell figures
import math
from pathlib import Path

import matplotlib.style
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, LogLocator, NullLocator

from .figures import FONT, canvas, mark_groups, save
from .results import BELOW, UNJUDGED
from .states import STUDY

# Colour of each temperature and marker of each supply, by their place in the configuration
COLOURS = ["#1f77b4", "#2ca02c", "#d62728", "#ff7f0e", "#9467bd", "#8c564b", "#17becf", "#7f7f7f"]
MARKERS = ["o", "s", "^", "v", "D", "P"]
LINES = ["-", "--", ":", "-."]
# Width in inches of the panel per vector, and the least width, which keeps the footer inside the figure
PER_VECTOR, LEAST_WIDTH = 0.42, 5.6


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


def cell_figures(frame, cells, config, folder, stamp):
    """One Xs figure per cell and section, named xs_CELL_SECTION.png; their paths in cell, then section order."""
    values = Xs(frame)
    paths = []

    # Draw under matplotlib's own defaults, whatever matplotlibrc the machine holds
    with matplotlib.style.context("default"):
        for cell in cells:
            paths += xs_figures(values, cell, config, folder, stamp)
    return paths
