# Stack figures
import math
from pathlib import Path

import matplotlib.style
import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D
from PIL import Image
from PIL.PngImagePlugin import PngInfo

from .devices import FLAVOURS
from .results import BELOW, UNJUDGED
from .stacks import FAIL, NOT_JUDGED, PAPER_BOUNDS, PASS, STUDY, Stack, current_paths

DPI = 100
FONT = 9
# Colour and marker of each flavour, fixed by name so that a flavour looks the same in every run
COLOURS = ["#1f77b4", "#17becf", "#d62728", "#ff7f0e", "#2ca02c", "#9467bd"]
MARKERS = ["o", "s", "^", "v", "D", "P"]
STYLES = {
    PASS: {"linestyle": "-", "linewidth": 1.4},
    NOT_JUDGED: {"linestyle": "--", "linewidth": 1.4},
    FAIL: {"linestyle": ":", "linewidth": 2.6},
}
FAIL_MARK = {"marker": "X", "markersize": 9, "markeredgecolor": "black", "markerfacecolor": "white"}
STARVED_MARK = {"marker": "o", "markersize": 12, "markerfacecolor": "none", "markeredgecolor": "black",
                "markeredgewidth": 0.8}
BOUND_STYLE = {"color": "black", "linestyle": ":", "linewidth": 1.0, "marker": "_", "markersize": 14}
# Margins in inches around the panels
LEFT, RIGHT, TOP = 0.8, 0.3, 0.75


def look(name):
    index = list(FLAVOURS).index(name)
    return {"color": COLOURS[index % len(COLOURS)], "marker": MARKERS[index % len(MARKERS)]}


def mark_groups(axis, groups, word):
    """A dashed line before each group of equal count after the first, and each group named above the axis."""
    for count in sorted(set(groups)):
        members = [index for index, group in enumerate(groups) if group == count]
        if members[0] > 0:
            axis.axvline(members[0] - 0.5, color="0.3", linewidth=0.8, linestyle="--")
        axis.text((members[0] + members[-1]) / 2, 1.01, f"{count} {word}", transform=axis.get_xaxis_transform(),
                  ha="center", va="bottom", fontsize=FONT - 1)


def where(section, supply, temp):
    return f"{section}, {supply:.2f} V, {temp:g} C"


class Values:
    """The stack rows of the long table by key, refusing a key that is missing, doubled or not a number. A key of a
    flavour with an op that converged in no retry at its point (frame.attrs["failed_ops"]) reads as None."""

    def __init__(self, frame):
        self.lost = {(subject.split("/")[0], section, float(supply), float(temp))
                     for subject, _, section, supply, temp in frame.attrs.get("failed_ops", {})}
        missing = {"study", "subject", "vector", "section", "supply_v", "temp_c", "quantity", "value"} - set(frame.columns)
        if missing:
            raise ValueError(f"the stacks table lacks columns {sorted(missing)}")
        rows = frame[frame.study == STUDY]
        resolutions = rows.resolution if "resolution" in rows.columns else [UNJUDGED] * len(rows)
        self.values, self.resolutions, self.twice = {}, {}, set()
        for key, value, resolution in zip(zip(rows.subject, rows.vector.astype(str), rows.section,
                                              rows.supply_v.astype(float), rows.temp_c.astype(float), rows.quantity),
                                          rows.value, resolutions):
            if key in self.values:
                self.twice.add(key)
            self.values[key] = value
            self.resolutions[key] = resolution

    def get(self, stack, vector, section, supply, temp, quantity, unresolved=False):
        """One value; with unresolved, None where the value lies below resolution."""
        key = (stack.subject, vector, section, float(supply), float(temp), quantity)
        named = f"{quantity} of {stack.subject} at vector {vector}, {where(section, supply, temp)}"
        if key in self.twice:
            raise ValueError(f"the stacks table holds {named} twice")
        if key not in self.values:
            if (stack.flavour.name, section, float(supply), float(temp)) in self.lost:
                return None
            raise ValueError(f"the stacks table lacks {named}")
        if unresolved and self.resolutions[key] == BELOW:
            return None
        value = float(self.values[key])
        if not math.isfinite(value):
            raise ValueError(f"the stacks table holds {value} for {named}")
        return value


class Verdicts:
    """The node order verdict of each all-off stack, refusing one that is missing, doubled or unknown."""

    def __init__(self, orders):
        missing = {"subject", "section", "supply_v", "temp_c", "verdict"} - set(orders.columns)
        if missing:
            raise ValueError(f"the node order table lacks columns {sorted(missing)}")
        self.verdicts, self.twice = {}, set()
        for key, verdict in zip(zip(orders.subject, orders.section, orders.supply_v.astype(float),
                                    orders.temp_c.astype(float)), orders.verdict):
            if key in self.verdicts:
                self.twice.add(key)
            self.verdicts[key] = verdict

    def get(self, stack, section, supply, temp):
        key = (stack.subject, section, float(supply), float(temp))
        named = f"{stack.subject} at {where(section, supply, temp)}"
        if key in self.twice:
            raise ValueError(f"the node order table holds {named} twice")
        if key not in self.verdicts:
            raise ValueError(f"the node order table lacks {named}")
        verdict = self.verdicts[key]
        if verdict not in STYLES:
            raise ValueError(f"the node order table gives {named} the verdict {verdict!r}")
        return verdict


def canvas(count, columns, panel, gaps, bottom, title, stamp):
    """A figure of count panels of a fixed size in a grid, gaps apart, with room below for the legend and the stamp."""
    columns = min(columns, count)
    rows = math.ceil(count / columns)
    width = LEFT + RIGHT + columns * panel[0] + (columns - 1) * gaps[0]
    height = TOP + bottom + rows * panel[1] + (rows - 1) * gaps[1]
    figure = Figure(figsize=(width, height), dpi=DPI)
    FigureCanvasAgg(figure)
    grid = figure.add_gridspec(rows, columns, left=LEFT / width, right=1 - RIGHT / width, top=1 - TOP / height,
                               bottom=bottom / height, wspace=gaps[0] / panel[0], hspace=gaps[1] / panel[1])
    axes = [figure.add_subplot(grid[index // columns, index % columns]) for index in range(count)]
    figure.suptitle(title, fontsize=FONT + 2, y=1 - 0.2 / height, va="top")
    figure.text(0.1 / width, 0.08 / height, stamp, fontsize=FONT - 2, color="0.35", va="bottom")
    return figure, axes


def save(figure, path, title, stamp):
    """The figure as a PNG of 256 colours, whose only metadata are its title and the stamp of the run."""
    figure.canvas.draw()
    return write(figure, path, title, stamp)


def write(figure, path, title, stamp):
    """The canvas of a figure as it was last drawn, written as save writes it."""
    image = Image.fromarray(numpy.asarray(figure.canvas.buffer_rgba())).convert("RGB")

    # Quantize to a palette, which keeps a figure near a third of its size in full colour. Write no date or
    # software version, so that a rerun writes the same bytes.
    info = PngInfo()
    info.add_text("Title", title)
    info.add_text("Description", stamp)
    image.quantize(256, method=Image.Quantize.MEDIANCUT).save(path, format="png", optimize=True, pnginfo=info)
    return path


def node_figure(values, verdicts, config, section, stamp, path):
    depth = max(config.depths)
    points = config.stack_points()
    title = f"Node voltages of the all-off {depth}-stacks, {section}"
    figure, axes = canvas(len(points), 2, (4.4, 3.2), (0.8, 1.1), 1.7, title, stamp)
    positions = list(range(depth + 1))

    # Plot the share of the supply at each node of every flavour's deepest all-off stack
    for axis, (temp, supply) in zip(axes, points):
        for name in config.devices:
            stack = Stack(FLAVOURS[name], depth)
            nodes = [values.get(stack, stack.off_vector, section, supply, temp, f"v_node{k}_v") for k in range(1, depth)]
            # Leave out a stack whose op converged in no retry
            if None in nodes:
                continue
            shares = [1.0, *(node / supply for node in nodes), 0.0]
            verdict = verdicts.get(stack, section, supply, temp) if depth > 1 else PASS
            # Draw hollow markers, so that a flavour lying under another stays in sight
            style = {**look(name), **STYLES[verdict], "markersize": 7, "markerfacecolor": "none"}
            if verdict == FAIL:
                style.update(FAIL_MARK)
            axis.plot(positions, shares, **style)
        axis.set_title(where(section, supply, temp), fontsize=FONT + 1)
        axis.set_xticks(positions, ["supply", *(f"node {k}" for k in range(1, depth)), "rail"])
        axis.set_ylim(-0.04, 1.04)
        axis.set_xlabel("position in the stack, supply side first", fontsize=FONT)
        axis.set_ylabel("node voltage / supply", fontsize=FONT)
        axis.tick_params(labelsize=FONT)
        axis.grid(True, color="0.9")

    # Explain the colours and the line styles
    handles = [Line2D([], [], label=name, **look(name), markersize=7, markerfacecolor="none") for name in config.devices]
    first = "node order pass" if depth > 1 else "no internal node"
    handles += [Line2D([], [], color="0.4", label=first, **STYLES[PASS]),
                Line2D([], [], color="0.4", label="node order not judged", **STYLES[NOT_JUDGED]),
                Line2D([], [], color="0.4", label="node order fail", **STYLES[FAIL], **FAIL_MARK)]
    figure.legend(handles=handles, loc="lower center", ncol=3, fontsize=FONT, frameon=False,
                  bbox_to_anchor=(0.5, 0.3 / figure.get_figheight()))
    return save(figure, path, title, stamp)


def on_pattern(stack, vector):
    """The vector as 1 for each device that is on, device 1 first, so that nfet and pfet stacks share an axis."""
    on = "1" if stack.flavour.polarity == "n" else "0"
    return "".join("1" if level == on else "0" for level in vector)


def xs_figure(values, config, section, stamp, path):
    depth = max(config.depths)
    points = config.stack_points()

    # Order the patterns by the number of devices on, leaving out the all-on stack, which conducts
    patterns = sorted((format(number, f"0{depth}b") for number in range(2 ** depth - 1)),
                      key=lambda pattern: (pattern.count("1"), pattern))
    groups = [pattern.count("1") for pattern in patterns]

    title = f"Stacking factor Xs per vector of the {depth}-stacks, {section}"
    figure, axes = canvas(len(points), 1, (9.2, 3.0), (0.8, 1.5), 1.5, title, stamp)

    # Plot Xs of every flavour's deepest stack per pattern
    for axis, (temp, supply) in zip(axes, points):
        for name in config.devices:
            stack = Stack(FLAVOURS[name], depth)
            by_pattern = {on_pattern(stack, vector): vector for vector in stack.vectors()}
            xs = []
            for pattern in patterns:
                value = values.get(stack, by_pattern[pattern], section, supply, temp, "xs", unresolved=True)
                if value is None:
                    xs.append(math.nan)
                    continue
                if not value > 0:
                    raise ValueError(f"xs of {stack.subject} at vector {by_pattern[pattern]}, "
                                     f"{where(section, supply, temp)} is {value:g}, which a log axis cannot show")
                xs.append(value)
            axis.plot(range(len(patterns)), xs, linewidth=1.0, markersize=5, **look(name))
        axis.set_yscale("log")
        axis.set_xlim(-0.6, len(patterns) - 0.4)
        axis.set_xticks(range(len(patterns)), patterns, rotation=90, fontfamily="monospace")
        axis.set_title(where(section, supply, temp), fontsize=FONT + 1, pad=16)
        axis.set_xlabel("devices on (1), device 1 on the supply side first", fontsize=FONT)
        axis.set_ylabel("Xs = n I_1 / I_n", fontsize=FONT)
        axis.tick_params(labelsize=FONT)
        axis.grid(True, which="major", color="0.9")

        # Mark the groups of equal on count
        mark_groups(axis, groups, "on")

    # Name the flavours
    handles = [Line2D([], [], label=name, linewidth=1.0, markersize=5, **look(name)) for name in config.devices]
    figure.legend(handles=handles, loc="lower center", ncol=6, fontsize=FONT, frameon=False,
                  bbox_to_anchor=(0.5, 0.3 / figure.get_figheight()))
    return save(figure, path, title, stamp)


def factor_figure(values, starving, config, section, stamp, path):
    """S_n of the supply current and of the channel current against depth, beside the paper's bounds."""
    points = config.stack_points()
    title = f"Stacking factor S_n of the supply and of the channel current, {section}"
    figure, axes = canvas(len(points), 2, (4.4, 3.4), (0.8, 1.1), 1.7, title, stamp)

    # Plot S_n of both currents per flavour, leaving out a channel factor below resolution
    for axis, (temp, supply) in zip(axes, points):
        for name in config.devices:
            stacks = [Stack(FLAVOURS[name], depth) for depth in config.depths]
            supplied = [values.get(stack, stack.off_vector, section, supply, temp, "s_n", unresolved=True)
                        for stack in stacks]
            supplied = [math.nan if value is None else value for value in supplied]
            axis.plot(config.depths, supplied, **look(name), linestyle="-", linewidth=1.2, markersize=6)
            channel = [(stack.depth, values.get(stack, stack.off_vector, section, supply, temp, "s_n_channel",
                                                unresolved=True), stack) for stack in stacks]
            shown = [(depth, value, stack) for depth, value, stack in channel if value is not None]
            for depth, value, _ in shown:
                if not value > 0:
                    raise ValueError(f"channel S_n of {name}/{depth} at {where(section, supply, temp)} is {value:g}, "
                                     "which a log axis cannot show")
            axis.plot([depth for depth, _, _ in shown], [value for _, value, _ in shown], **look(name),
                      linestyle="--", linewidth=1.2, markersize=6, markerfacecolor="none")
            hungry = [(depth, value) for depth, value, stack in shown
                      if (stack.subject, section, float(supply), float(temp)) in starving]
            if hungry:
                axis.plot(*zip(*hungry), linestyle="none", **STARVED_MARK)
        bounds = sorted((depth, bound) for depth, bound in PAPER_BOUNDS.items() if depth in config.depths)
        if bounds:
            axis.plot(*zip(*bounds), **BOUND_STYLE)
        axis.set_yscale("log")
        axis.set_xticks(config.depths)
        axis.set_title(where(section, supply, temp), fontsize=FONT + 1)
        axis.set_xlabel("stack depth n", fontsize=FONT)
        axis.set_ylabel("S_n = I_n / I_1, all off", fontsize=FONT)
        axis.tick_params(labelsize=FONT)
        axis.grid(True, which="major", color="0.9")

    # Explain the colours and the line styles
    handles = [Line2D([], [], label=name, **look(name), markersize=6) for name in config.devices]
    handles += [Line2D([], [], color="0.4", linestyle="-", label="supply current"),
                Line2D([], [], color="0.4", linestyle="--", marker="o", markerfacecolor="none",
                       label="channel current (left out below resolution)"),
                Line2D([], [], linestyle="none", label="starved stack", **STARVED_MARK),
                Line2D([], [], label="paper's bound (section 3.1)", **BOUND_STYLE)]
    figure.legend(handles=handles, loc="lower center", ncol=3, fontsize=FONT, frameon=False,
                  bbox_to_anchor=(0.5, 0.3 / figure.get_figheight()))
    return save(figure, path, title, stamp)


def stack_figures(frame, orders, config, folder, stamp):
    """Node voltage, Xs and S_n figures of the stacks, three per section; their paths in section order."""
    values, verdicts = Values(frame), Verdicts(orders)
    table = current_paths(frame, config)
    starving = set(zip(table.subject[table.starved], table.section[table.starved], table.supply_v[table.starved],
                       table.temp_c[table.starved]))
    folder = Path(folder)
    paths = []

    # Draw under matplotlib's own defaults, whatever matplotlibrc the machine holds
    with matplotlib.style.context("default"):
        for section in config.sections:
            paths.append(node_figure(values, verdicts, config, section, stamp, folder / f"nodes_{section}.png"))
            paths.append(xs_figure(values, config, section, stamp, folder / f"xs_{section}.png"))
            paths.append(factor_figure(values, starving, config, section, stamp, folder / f"sn_{section}.png"))
    return paths
