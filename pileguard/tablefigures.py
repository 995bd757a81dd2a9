# Table figures
import math
from pathlib import Path

import matplotlib.style
import numpy
from matplotlib import colormaps
from matplotlib.cm import ScalarMappable
from matplotlib.colors import ListedColormap, Normalize
from matplotlib.lines import Line2D
from matplotlib.ticker import FuncFormatter, LogLocator, NullLocator

from .cellfigures import ones
from .figures import FONT, canvas, write
from .table import playback_points

FEMTO = 1e15
# Leave out the pale top of viridis, which a line on white hides
SUPPLY_COLOURS = ListedColormap(colormaps["viridis"](numpy.linspace(0.0, 0.88, 256)))
GRID_MARK = {"marker": "o", "markersize": 3.5, "linewidth": 1.1}
PLAYBACK_MARKS = {
    "third": {"marker": "D", "s": 26, "edgecolors": "black", "linewidths": 0.6},
    "drawn": {"marker": "*", "s": 90, "edgecolors": "black", "linewidths": 0.6},
}
PANELS = ("highest", "lowest")
# Panel size, gaps and the room below the panels, in inches
PANEL, GAPS, BOTTOM, LEFT = (4.3, 3.3), (0.9, 1.0), 2.25, 1.05


def plain(value, digits):
    """A number in positional notation, with no exponent, to digits significant figures."""
    return numpy.format_float_positional(value, precision=digits, unique=False, fractional=False, trim="-")


def femto(current):
    return f"{plain(current * FEMTO, 4)} fA"


def cell_vectors(table, cell):
    """The states of cell that the table holds, in binary order; a missing, extra or garbled vector is refused."""
    held = [vector for subject, vector in table.states() if subject == cell.name]
    if not held:
        raise ValueError(f"the table of {table.section} holds no state of {cell.name}")
    for vector in held:
        ones(vector)
        if len(vector) != len(cell.inputs):
            raise ValueError(f"the table of {table.section} holds {cell.name} state {vector!r}, which is not "
                             f"{len(cell.inputs)} inputs wide")
    missing = sorted(set(cell.vectors()) - set(held))
    if missing:
        raise ValueError(f"the table of {table.section} lacks {cell.name} states {', '.join(missing)}")
    return sorted(held)


def resolved_points(table, cell, vectors):
    """The grid points, as [supply][temperature] indices, at which every state of cell is resolved."""
    grid = table.grid
    return [(i, j) for i in range(len(grid.supplies)) for j in range(len(grid.temps))
            if all(not math.isnan(table.logs[(cell.name, vector)][i][j]) for vector in vectors)]


def mean_log(table, cell, vector, points):
    logs = table.logs[(cell.name, vector)]
    return math.fsum(logs[i][j] for i, j in points) / len(points)


def state_means(table, cell):
    """{vector: mean log of the current} of every state of cell, in binary order, over the grid points at which
    every state of the cell is resolved. A cell with no such point is refused."""
    vectors = cell_vectors(table, cell)
    points = resolved_points(table, cell, vectors)
    if not points:
        raise ValueError(f"the table of {table.section} holds no grid point at which every state of {cell.name} is "
                         "resolved, so no highest and lowest state can be picked")
    return {vector: mean_log(table, cell, vector, points) for vector in vectors}


def extremes(table, cell, means=None):
    """(highest, lowest) state of cell by the geometric mean of its current over the grid points at which every
    state of the cell is resolved; a tie goes to the first vector in binary order."""
    means = means or state_means(table, cell)

    # Rely on max and min returning the first of equal keys, which is the first in binary order
    return max(means, key=means.__getitem__), min(means, key=means.__getitem__)


class Sheet:
    """The figure of one section's grid, drawn once and filled in for each cell."""

    def __init__(self, table, draws, seed, stamp):
        if not table.states():
            raise ValueError(f"the table of {table.section} holds no state")
        self.table, self.stamp = table, stamp
        grid = table.grid
        self.points = playback_points(grid, draws, seed)
        self.figure, self.axes = canvas(len(PANELS), 2, PANEL, GAPS, BOTTOM, "", stamp)
        width, height = self.figure.get_size_inches()

        # Widen the left margin, which a tick label of seven digits (1 nA in fA) outgrows
        self.axes[0].get_subplotspec().get_gridspec().update(left=LEFT / width)
        for axis in self.axes:
            axis.set_position(axis.get_subplotspec().get_position(self.figure))
        norm = Normalize(grid.supplies[0], grid.supplies[-1])
        thirds = sum(kind == "third" for *_, kind in self.points)

        # Draw a line per grid supply and the playback points of each kind, to be filled per cell
        self.lines, self.marks = [], []
        for axis in self.axes:
            self.lines.append([axis.plot(grid.temps, [1.0] * len(grid.temps), color=SUPPLY_COLOURS(norm(supply)),
                                         **GRID_MARK)[0] for supply in grid.supplies])
            marks = {}
            for kind, style in PLAYBACK_MARKS.items():
                chosen = [(temp, supply) for temp, supply, each in self.points if each == kind]
                marks[kind] = axis.scatter([temp for temp, _ in chosen], [1.0] * len(chosen),
                                           c=[supply for _, supply in chosen], cmap=SUPPLY_COLOURS, norm=norm,
                                           zorder=3, gid=kind, **style)
            self.marks.append(marks)
            axis.set_yscale("log")

            # Label in plain numbers and draw no minor ticks, to keep the drawing quick
            axis.yaxis.set_minor_locator(NullLocator())
            axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: plain(value, 3)))
            axis.set_xlim(grid.temps[0] - 5, grid.temps[-1] + 5)
            axis.set_xlabel("temperature (C)", fontsize=FONT)
            axis.set_ylabel("leakage, VPWR plus VPB (fA)", fontsize=FONT)
            axis.tick_params(labelsize=FONT)
            axis.grid(True, which="major", color="0.9")

        # Show the supply scale of the lines and the points
        scale = self.figure.add_axes([0.2, 1.3 / height, 0.6, 0.11 / height])
        bar = self.figure.colorbar(ScalarMappable(norm, SUPPLY_COLOURS), cax=scale, orientation="horizontal")
        bar.set_ticks(grid.supplies, labels=[f"{supply:g}" for supply in grid.supplies])
        bar.ax.tick_params(labelsize=FONT - 1)
        bar.set_label("supply (V), the colour of each grid line and of each playback point", fontsize=FONT)

        # Explain the markers
        grey = {"color": "0.4", "markerfacecolor": "0.6", "markeredgecolor": "black", "linestyle": "none"}
        handles = [Line2D([], [], color="0.4", label="table at a grid supply, grid points marked", **GRID_MARK),
                   Line2D([], [], marker="D", markersize=5, label=f"{thirds} playback points one third through an "
                          "interval", **grey),
                   Line2D([], [], marker="*", markersize=9, label=f"{draws} playback points drawn with seed {seed}",
                          **grey)]
        self.figure.legend(handles=handles, loc="lower center", ncol=3, fontsize=FONT, frameon=False,
                           bbox_to_anchor=(0.5, 0.55 / height))
        self.figure.text(0.5, 0.36 / height,
                         "The playback bench simulates every state at these points under signoff. The figure shows "
                         "the table's value there. Straight segments on the log axis are exactly the table.\n"
                         "Points below the solver's resolution are left out and counted under each panel. Geometric "
                         "means take the grid points where every state is resolved.",
                         ha="center", va="bottom", fontsize=FONT - 1)
        self.heading = self.figure.text(0.5, 1 - 0.2 / height, "", ha="center", va="top", fontsize=FONT + 2)

        # Draw the parts that every cell shares once, and only the panels and the heading for each cell, because the
        # colour bar, the legend and the notes took nearly half the drawing time of a figure
        self.changing = [*self.axes, self.heading]
        for artist in self.changing:
            artist.set_visible(False)
        self.figure.canvas.draw()
        self.background = self.figure.canvas.copy_from_bbox(self.figure.bbox)
        for artist in self.changing:
            artist.set_visible(True)

    def draw(self, cell):
        """Fill both panels with the highest and the lowest state of cell, leaving out every point below
        resolution."""
        grid = self.table.grid
        means = state_means(self.table, cell)
        chosen = dict(zip(PANELS, extremes(self.table, cell, means)))
        for axis, lines, marks, panel in zip(self.axes, self.lines, self.marks, PANELS):
            vector = chosen[panel]
            logs = self.table.logs[(cell.name, vector)]
            for line, row in zip(lines, logs):
                line.set_ydata([math.nan if math.isnan(value) else math.exp(value) * FEMTO for value in row])
            gaps = sum(math.isnan(value) for row in logs for value in row)

            # Place each playback point at the table's value at its own supply and temperature, where it is formed
            unformed = 0
            for kind, mark in marks.items():
                placed = []
                for temp, supply, each in self.points:
                    if each != kind:
                        continue
                    value = self.table.value(cell.name, vector, supply, temp)
                    if math.isnan(value):
                        unformed += 1
                        continue
                    placed.append((temp, supply, value * FEMTO))
                mark.set_offsets(numpy.array([(temp, height) for temp, _, height in placed], dtype=float).reshape(-1, 2))
                mark.set_array(numpy.array([supply for _, supply, _ in placed], dtype=float))
            resolved = [value for row in logs for value in row if not math.isnan(value)]
            low = math.exp(min(resolved)) * FEMTO / 1.4
            high = math.exp(max(resolved)) * FEMTO * 1.4
            axis.set_ylim(low, high)

            # Label 1, 2 and 5 of each decade where the panel spans under two decades, which may hold one decade tick
            axis.yaxis.set_major_locator(LogLocator(subs=(1.0,) if high / low >= 100 else (1.0, 2.0, 5.0)))
            mean = math.exp(means[vector])
            axis.set_title(f"{panel} state, {' '.join(cell.inputs)} = {vector}, geometric mean {femto(mean)}",
                           fontsize=FONT + 1)

            # Count what was left out under the axis, where the panel has room for a second line
            label = "temperature (C)"
            if gaps or unformed:
                label += f"\nleft out below resolution: {gaps} grid points, {unformed} playback points"
            axis.set_xlabel(label, fontsize=FONT)
        self.heading.set_text(f"Leakage of {cell.name} in the table, section {self.table.section}, {grid.size()}")

        # Lay the panels and the heading over the shared parts
        self.figure.canvas.restore_region(self.background)
        for artist in self.changing:
            self.figure.draw_artist(artist)
        return self.figure

    def save(self, cell, path):
        return write(self.figure, path, f"Leakage of {cell.name} in the table, {self.table.section}", self.stamp)


def table_figures(tables, cells, draws, seed, folder, stamp):
    """One figure per cell and section, named leak_CELL_SECTION.png; their paths in cell, then section order."""
    if not tables:
        raise ValueError("the leakage table holds no section")
    if not cells:
        raise ValueError("no cells to draw")
    paths = {}

    # Draw under matplotlib's own defaults, whatever matplotlibrc the machine holds
    with matplotlib.style.context("default"):
        for section, table in tables.items():
            sheet = Sheet(table, draws, seed, stamp)
            for cell in cells:
                sheet.draw(cell)
                paths[(cell.name, section)] = sheet.save(cell, Path(folder) / f"leak_{cell.name}_{section}.png")
    return [paths[(cell.name, section)] for cell in cells for section in tables]
