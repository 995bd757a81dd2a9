# State leakage and stacking factor of cells
from collections import Counter
from dataclasses import dataclass, field

import numpy as np

from . import cells as cellmod
from . import decks, pool, results
from .errors import ConfigError
from .modelfile import undefined
from .pool import StudyError

STUDY = "cell"
CELL_QUANTITIES = ("i_vpwr_a", "i_vpb_a", "i_vgnd_a", "i_vnb_a", "v_out_v")
# An output must settle within this share of the supply from its rail
OUTPUT_MARGIN = 0.1


@dataclass
class Instance:
    label: str
    kind: str
    subject: str
    vector: str
    lines: list
    probes: dict = field(default_factory=dict)


def device_subject(model, w, l):
    return f"{model.removeprefix('sky130_fd_pr__')} w={w:g} l={l:g}"


def reference_sizes(cells):
    """Flavour, width and length of every device of the cells, each once."""
    return sorted({(device.model, device.w, device.l) for cell in cells for device in cell.devices})


def cell_instance(label, cell, vector, subckt=None, inputs=None):
    inputs = inputs or {pin: "sup" if level else "0" for pin, level in cell.levels(vector).items()}
    nodes = []
    for port in cell.ports:
        if port in inputs:
            nodes.append(inputs[port])
        elif port == cell.output:
            nodes.append(f"out_{label}")
        elif port in cellmod.POWER:
            nodes.append(f"{port.lower()}_{label}")
        else:
            raise ConfigError(f"cell {cell.name}: port {port} is neither input, output nor supply")
    subckt = subckt or cell.full
    lines = [f"* {label}: {subckt} state {vector}",
             f"v{label}_vpwr sup vpwr_{label} dc 0",
             f"v{label}_vpb sup vpb_{label} dc 0",
             f"v{label}_vgnd vgnd_{label} 0 dc 0",
             f"v{label}_vnb vnb_{label} 0 dc 0",
             f"x{label} {' '.join(nodes)} {subckt}"]
    probes = {"i_vpwr_a": f"i(v{label}_vpwr)", "i_vpb_a": f"i(v{label}_vpb)", "i_vgnd_a": f"i(v{label}_vgnd)",
              "i_vnb_a": f"i(v{label}_vnb)", "v_out_v": f"v(out_{label})"}
    return Instance(label, "cell", cell.name, vector, lines, probes)


def device_instance(label, model, w, l):
    """One off device with its supply-side terminals at the supply through their own sources."""
    subject = device_subject(model, w, l)
    if "pfet" in model:
        lines = [f"* {label}: off {subject}, source and n-well at the supply",
                 f"v{label}_src sup src_{label} dc 0",
                 f"v{label}_well sup well_{label} dc 0",
                 f"x{label} 0 sup src_{label} well_{label} {model} w={w:g} l={l:g}"]
        probes = {"i_source_a": f"i(v{label}_src)", "i_well_a": f"i(v{label}_well)"}
    else:
        lines = [f"* {label}: off {subject}, drain at the supply",
                 f"v{label}_drn sup drn_{label} dc 0",
                 f"v{label}_blk blk_{label} 0 dc 0",
                 f"x{label} drn_{label} 0 0 blk_{label} {model} w={w:g} l={l:g}"]
        probes = {"i_drain_a": f"i(v{label}_drn)", "i_bulk_a": f"i(v{label}_blk)"}
    return Instance(label, "device", subject, "0", lines, probes)


def leakage_deck(config, section, cells, part, instances, points=None, name="cells"):
    """The leakage deck of instances at points, the configuration's own where none are given.

    ngspice solves each op afresh, so a state's value at one point is the same number in every deck of the same
    instances and options, whatever other points the deck holds.
    """
    points = config.points() if points is None else list(points)
    control, blocks = decks.control(points, instances)
    used = {cell.full: cell for cell in cells if any(i.kind == "cell" and i.subject == cell.name for i in instances)}
    text = decks.render(
        "cell_leakage", section=section, model_file=config.model_file, options=config.options,
        legend=decks.legend(points), subcircuits="".join(cellmod.subckt_text(cell) for cell in used.values()),
        supply=decks.number(points[0][1]), instances="\n".join("\n".join(i.lines) for i in instances) + "\n",
        points="\n".join(control))
    return decks.Deck(f"{name}-{section}-{part}", text, decks.block_keys(blocks), config.spiceinit(), blocks)


def check_models(config, cells):
    """Refuse a cell whose device flavour some section of the model file does not define, before any deck runs."""
    models = {cell.name: sorted({device.model for device in cell.devices}) for cell in cells}
    missing = undefined(config.model_file, config.sections, sorted({model for used in models.values() for model in used}))
    if missing:
        section, model = missing[0]
        user = next(name for name, used in models.items() if model in used)
        raise ConfigError(f"cell {user} uses {model}, which section {section} of {config.model_file} does not define")


def cell_chunks(config, cells):
    """The states of the cells, split into the instance lists of decks, and the reference device sizes.

    Each list holds whole cells and leaves room for the reference devices, because a cell's stacking factor takes
    every state at one operating point.
    """
    sizes = reference_sizes(cells)
    room = config.max_instances - len(sizes)
    for cell in cells:
        if len(cell.vectors()) > room:
            raise ConfigError(f"cell {cell.name} has {len(cell.vectors())} states, and deck.max_instances = "
                             f"{config.max_instances} leaves room for {max(room, 0)} beside {len(sizes)} reference devices")

    # Fill each deck with whole cells, in the configured order
    chunks = [[]]
    for cell in cells:
        states = [(cell, vector) for vector in cell.vectors()]
        if len(chunks[-1]) + len(states) > room:
            chunks.append([])
        chunks[-1] += states
    return chunks, sizes


def chunk_instances(chunk, sizes):
    instances = [cell_instance(f"i{k}", cell, vector) for k, (cell, vector) in enumerate(chunk)]
    return instances + [device_instance(f"r{k}", *size) for k, size in enumerate(sizes)]


def plan(config, cells):
    """(section, part, instances, points, deck) of every leakage deck: each section's states and reference devices
    at the configuration's points."""
    check_models(config, cells)
    planned = []
    for section in config.sections:
        planned += point_decks(config, cells, section, config.points())
    return planned


def point_decks(config, cells, section, points, name="cells"):
    """The leakage decks of one section at the given points, for cells whose models check_models has passed."""
    chunks, sizes = cell_chunks(config, cells)
    points = list(points)
    planned = []
    for part, chunk in enumerate(chunks):
        instances = chunk_instances(chunk, sizes)
        planned.append((section, part, instances, points, leakage_deck(config, section, cells, part, instances, points, name)))
    return planned


def output_settled(volts, level, supply):
    """True when an output lies within OUTPUT_MARGIN of the supply from the rail of its logic level."""
    if level not in (0, 1) or not np.isfinite(volts) or not supply > 0:
        raise ValueError(f"cannot judge an output of {volts!r} V at level {level!r} on {supply!r} V")
    return abs(volts - level * supply) <= OUTPUT_MARGIN * supply


def pick_extremes(values):
    """(vector, value) of the least and of the greatest value; the first in vector order wins a tie."""
    if not values:
        raise ValueError("no values to pick from")
    items = list(values.items())
    for vector, value in items:
        if not np.isfinite(value):
            raise ValueError(f"value of {vector} is not finite")
    least = min(items, key=lambda item: item[1])
    greatest = max(items, key=lambda item: item[1])
    return least, greatest


def stacking(currents, reference):
    """Xs per vector, and the paper's Table 1: least and greatest Xs and the Xs of the mean current."""
    if reference <= 0:
        raise ValueError(f"reference current {reference:g} A is not positive")
    for vector, current in currents.items():
        if not current > 0:
            raise ValueError(f"state {vector} draws {current:g} A, so its Xs is undefined")
    xs = {vector: reference / current for vector, current in currents.items()}
    least, greatest = pick_extremes(xs)
    average = reference / float(np.mean(list(currents.values())))
    return xs, least, greatest, average


def analyse(config, cells, planned, outcomes, study=STUDY):
    rows, problems = [], []
    by_name = {cell.name: cell for cell in cells}
    levels = {(cell.name, vector): cell.output_level(vector) for cell in cells for vector in cell.vectors()}
    for (section, part, instances, points, _), outcome in zip(planned, outcomes):
        values = outcome.values
        for index, (temp, supply) in enumerate(points):
            def value(instance, quantity):
                return values[f"{instance.label}_{quantity}_p{index}"]

            def add(subject, vector, quantity, number):
                rows.append(results.row(study, subject, vector, section, supply, temp, quantity, number))

            # Reference devices
            off = {}
            for instance in (i for i in instances if i.kind == "device"):
                if "i_drain_a" in instance.probes:
                    leak = value(instance, "i_drain_a")
                else:
                    leak = value(instance, "i_source_a") + value(instance, "i_well_a")
                off[instance.subject] = leak
                if part == 0:
                    for quantity in instance.probes:
                        add(instance.subject, "0", quantity, value(instance, quantity))
                    add(instance.subject, "0", "i_leak_a", leak)

            # Cell states
            currents = {}
            for instance in (i for i in instances if i.kind == "cell"):
                cell = by_name[instance.subject]
                for quantity in CELL_QUANTITIES:
                    add(cell.name, instance.vector, quantity, value(instance, quantity))
                leak = value(instance, "i_vpwr_a") + value(instance, "i_vpb_a")
                add(cell.name, instance.vector, "i_leak_a", leak)
                add(cell.name, instance.vector, "p_leak_w", leak * supply)
                currents.setdefault(cell.name, {})[instance.vector] = leak
                expected = levels[(cell.name, instance.vector)]
                output = value(instance, "v_out_v")
                if not output_settled(output, expected, supply):
                    problems.append(f"{cell.name} state {instance.vector} at {section}, {supply:g} V, {temp:g} C: "
                                    f"output at {output:.4g} V where the function gives {expected}")

            # Stacking factor of each cell whose states are all in this deck
            for name, states in currents.items():
                cell = by_name[name]
                if len(states) != len(cell.vectors()):
                    raise StudyError(f"cell {name} is split over decks; raise deck.max_instances")
                reference = sum(off[device_subject(d.model, d.w, d.l)] for d in cell.devices)
                try:
                    xs, least, greatest, average = stacking(states, reference)
                except ValueError as error:
                    problems.append(f"{name} at {section}, {supply:g} V, {temp:g} C: {error}")
                    continue
                add(name, "-", "i_ref_a", reference)
                for vector in cell.vectors():
                    add(name, vector, "xs", xs[vector])
                add(name, least[0], "xs_min", least[1])
                add(name, greatest[0], "xs_max", greatest[1])
                add(name, "-", "xs_avg", average)
                mean = float(np.mean(list(states.values())))
                add(name, "-", "i_mean_a", mean)
                add(name, "-", "p_mean_w", mean * supply)
    if problems:
        raise StudyError("cell states failed their checks:\n  " + "\n  ".join(problems))
    return results.table(rows)


def run(config, cache=None):
    cells = cellmod.load_cells(config.cells)
    planned = plan(config, cells)
    outcomes = pool.run_decks([deck for *_, deck in planned], config.workers, cache, label="cells")
    return cells, analyse(config, cells, planned, outcomes), outcomes


def femto(value):
    return f"{value * 1e15:10.4g}"


def table_one(frame, cells):
    """(cell, section, supply, temp, least, greatest, average, reference) of every cell at every operating point of
    its states, in table order, where least and greatest are (vector, Xs). A missing or doubled value is refused."""
    frame = frame[frame.study == STUDY]
    states = frame[(frame.quantity == "i_leak_a") & frame.subject.isin([cell.name for cell in cells])]
    points = list(dict.fromkeys(zip(states.section, states.supply_v, states.temp_c)))
    if not points:
        raise ValueError("the states table holds no cell state")
    keys = list(zip(frame.subject, frame.section, frame.supply_v, frame.temp_c, frame.quantity))
    counts = Counter(keys)
    picks = dict(zip(keys, zip(frame.vector, frame.value)))

    rows = []
    for section, supply, temp in points:
        for cell in cells:
            wanted = [(cell.name, section, supply, temp, quantity) for quantity in ("xs_min", "xs_max", "xs_avg", "i_ref_a")]
            for key in wanted:
                if counts[key] != 1:
                    held = "lacks" if not counts[key] else f"holds {counts[key]} rows of"
                    raise ValueError(f"the states table {held} {key[-1]} of {cell.name} at {section}, "
                                     f"{supply:.2f} V, {temp:g} C")
            least, greatest, (_, average), (_, reference) = (picks[key] for key in wanted)
            rows.append((cell.name, section, supply, temp, least, greatest, average, reference))
    return rows


def report(frame, cells, detail_points=(), figures=()):
    """Table 1 of every cell at every point, the state currents at the detail points, and the figures drawn."""
    lines = ["Stacking factor per cell (Table 1 of the paper): least and greatest Xs with their vectors,",
             "and the Xs of the mean current over equiprobable states. Currents in fA.", ""]
    header = f"{'cell':10} {'section':7} {'supply_v':>8} {'temp_c':>6} {'xs_min':>9} {'vec':>5} {'xs_max':>9} {'vec':>5} {'xs_avg':>9} {'i_ref':>10}"
    lines.append(header)
    for name, section, supply, temp, (low_vector, low), (high_vector, high), average, reference in table_one(frame, cells):
        lines.append(f"{name:10} {section:7} {supply:8.2f} {temp:6g} {low:9.4g} {low_vector:>5} {high:9.4g} "
                     f"{high_vector:>5} {average:9.4g} {femto(reference)}")
    frame = frame[frame.study == STUDY]
    for section, supply, temp in detail_points:
        lines += ["", f"State currents at {section}, {supply:.2f} V, {temp:g} C, in fA (leakage is VPWR plus VPB)"]
        lines.append(f"{'subject':24} {'vector':>6} {'i_vpwr':>10} {'i_vpb':>10} {'i_leak':>10} {'xs':>9}")
        at = frame[(frame.section == section) & np.isclose(frame.supply_v, supply) & (frame.temp_c == temp)]
        if at.empty:
            lines.append("  (not in this run)")
            continue
        for subject in dict.fromkeys(at.subject):
            rows = at[at.subject == subject]
            if "i_drain_a" in set(rows.quantity) or "i_source_a" in set(rows.quantity):
                leak = rows[rows.quantity == "i_leak_a"].value.iloc[0]
                lines.append(f"{subject:24} {'off':>6} {'':>10} {'':>10} {femto(leak)}")
                continue
            for vector in [v for v in dict.fromkeys(rows.vector) if v not in ("-",)]:
                state = rows[rows.vector == vector].set_index("quantity")["value"]
                if "i_vpwr_a" not in state:
                    continue
                lines.append(f"{subject:24} {vector:>6} {femto(state['i_vpwr_a'])} {femto(state['i_vpb_a'])} "
                             f"{femto(state['i_leak_a'])} {state['xs']:9.4g}")

    # Name the figures drawn
    if figures:
        lines += ["", "Xs per vector (figure 3 of the paper), grouped by the number of inputs at 1, one figure per cell",
                  "and section:"]
        lines += [f"  {name}" for name in figures]
    return "\n".join(lines) + "\n"
