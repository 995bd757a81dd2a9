# State leakage and stacking factor of cells
from collections import Counter
from dataclasses import dataclass, field

import numpy as np

from . import cells as cellmod
from . import decks, diffusion, pool, results
from .errors import ConfigError
from .modelfile import undefined
from .pool import StudyError

STUDY = "cell"
CELL_QUANTITIES = ("i_vpwr_a", "i_vpb_a", "i_vgnd_a", "i_vnb_a", "v_out_v")
# An output must settle within this share of the supply from its rail
OUTPUT_MARGIN = 0.1
# A state's supply and rail readings must agree within the larger of this share and the [node_order] current
READING_SHARE = 0.01
# Joins the vectors of a Table 1 extreme that the solver cannot tell apart
TIE = "/"


@dataclass
class Instance:
    """A state of a cell, or a reference device, and the probes of its values.

    A state in a leakage deck has no lines of its own: slot is the cell's one circuit instance, which the control
    block powers and sets to each of its states in turn.
    """
    label: str
    kind: str
    subject: str
    vector: str
    lines: list
    probes: dict = field(default_factory=dict)
    slot: object = None


@dataclass(eq=False)
class Slot:
    """The one circuit instance of a cell in a leakage deck, with its own supply and input sources."""
    label: str
    cell: object
    lines: list
    probes: dict
    supply: str
    inputs: dict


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


def cell_slot(label, cell):
    """A cell's circuit instance, fed by a supply source of its own that the control block switches on for its
    states alone, and one voltage source per input."""
    inputs = {pin: f"v{label}_in_{pin.lower()}" for pin in cell.inputs}
    nodes = []
    for port in cell.ports:
        if port in inputs:
            nodes.append(f"in_{label}_{port.lower()}")
        elif port == cell.output:
            nodes.append(f"out_{label}")
        elif port in cellmod.POWER:
            nodes.append(f"{port.lower()}_{label}")
        else:
            raise ConfigError(f"cell {cell.name}: port {port} is neither input, output nor supply")
    supply = f"v{label}_sup"
    lines = [f"* {label}: {cell.full}, off until its states run",
             f"{supply} sup_{label} 0 dc 0",
             *(f"{source} in_{label}_{pin.lower()} 0 dc 0" for pin, source in inputs.items()),
             f"v{label}_vpwr sup_{label} vpwr_{label} dc 0",
             f"v{label}_vpb sup_{label} vpb_{label} dc 0",
             f"v{label}_vgnd vgnd_{label} 0 dc 0",
             f"v{label}_vnb vnb_{label} 0 dc 0",
             f"x{label} {' '.join(nodes)} {cell.full}"]
    probes = {"i_vpwr_a": f"i(v{label}_vpwr)", "i_vpb_a": f"i(v{label}_vpb)", "i_vgnd_a": f"i(v{label}_vgnd)",
              "i_vnb_a": f"i(v{label}_vnb)", "v_out_v": f"v(out_{label})"}
    return Slot(label, cell, lines, probes, supply, inputs)


def slot_states(slot, vectors, first):
    """The states of a slot as Instances labelled s{first}, s{first + 1} and on, sharing the slot's probes."""
    return [Instance(f"s{first + k}", "cell", slot.cell.name, vector, [], slot.probes, slot)
            for k, vector in enumerate(vectors)]


def device_instance(label, model, w, l):
    """One off device with its supply-side terminals at the supply through their own sources.

    It is the stack matrix's one-deep device of its flavour and size, drain facing the supply, so that a cell's
    reference current and a stack's single device are one current.
    """
    subject = device_subject(model, w, l)
    geometry = diffusion.single_device(model.removeprefix("sky130_fd_pr__"), w, l).words()
    if "pfet" in model:
        lines = [f"* {label}: off {subject}, source and n-well at the supply",
                 f"v{label}_src sup src_{label} dc 0",
                 f"v{label}_well sup well_{label} dc 0",
                 f"x{label} 0 sup src_{label} well_{label} {model} w={w:g} l={l:g} {geometry}"]
        probes = {"i_source_a": f"i(v{label}_src)", "i_well_a": f"i(v{label}_well)"}
    else:
        lines = [f"* {label}: off {subject}, drain at the supply",
                 f"v{label}_drn sup drn_{label} dc 0",
                 f"v{label}_blk blk_{label} 0 dc 0",
                 f"x{label} drn_{label} 0 0 blk_{label} {model} w={w:g} l={l:g} {geometry}"]
        probes = {"i_drain_a": f"i(v{label}_drn)", "i_bulk_a": f"i(v{label}_blk)"}
    return Instance(label, "device", subject, "0", lines, probes)


def stepped_control(points, instances, only=None, once=()):
    """Control lines that run every state of every slot at every point, and the blocks of the deck.

    At each point one slot at a time is powered, and its inputs are set by alter for each of its states, so that
    every other cell of the deck sits at 0 V. A state's block also prints the reference devices on the first state
    of each point. The key of a value is LABEL_QUANTITY_pINDEX. only, where given, holds the (label, index) of every
    state and point to run, and the others are left out. once holds (KEY, EXPRESSION) pairs that the deck's first
    block alone prints, each key as given.
    """
    states = [instance for instance in instances if instance.kind == "cell"]
    devices = [instance for instance in instances if instance.kind == "device"]
    slots = list(dict.fromkeys(instance.slot for instance in states))
    lines, blocks = [], []
    for index, (temp, supply) in enumerate(points):
        level = decks.number(supply)
        lines += [f"* p{index}: {temp:g} C, {supply:g} V", f"option temp={decks.number(temp)}",
                  f"alter vsup dc={level}"]
        first = True
        for slot in slots:
            chosen = [instance for instance in states if instance.slot is slot
                      and (only is None or (instance.label, index) in only)]
            if not chosen:
                continue
            lines.append(f"alter {slot.supply} dc={level}")
            for state in chosen:
                # Set every input again, because an input at 1 sits at the supply of this point
                for pin, bit in slot.cell.levels(state.vector).items():
                    lines.append(f"alter {slot.inputs[pin]} dc={level if bit else '0'}")
                probes = [(f"{state.label}_{quantity}_p{index}", expression) for quantity, expression in state.probes.items()]
                if first:
                    probes += [(f"{device.label}_{quantity}_p{index}", expression)
                               for device in devices for quantity, expression in device.probes.items()]
                    first = False
                if not blocks:
                    probes += list(once)
                printing, printed = decks.block(f"p{index}_{state.label}", probes)
                lines += printing
                blocks.append(printed)

            # Leave the cell unpowered for the next
            lines.append(f"alter {slot.supply} dc=0")
            lines += [f"alter {source} dc=0" for source in slot.inputs.values()]
        if first and devices:
            raise ValueError("a leakage deck with reference devices needs a state of some cell at every point")
    if not blocks:
        raise ValueError("a leakage deck needs a state of some cell at some point")
    return lines, tuple(blocks)


def leakage_deck(config, section, cells, part, instances, points=None, name="cells", only=None, once=(),
                 template="cell_leakage"):
    """The leakage deck of the states and reference devices in instances at points, the configuration's own where
    none are given.

    Each cell has one circuit instance, powered for its own states alone. Two instances of cells powered at once
    kept the op of a cold stacked state from converging in any deck tried, while an unpowered cell sits at 0 V and
    does not disturb it. ngspice solves each op afresh, so a state's value at one point is the same number in every
    deck of the same cells and options, whatever other points the deck holds. once goes to stepped_control, and
    template names the deck template, as the mechanism decks set them.
    """
    points = config.points() if points is None else list(points)
    control, blocks = stepped_control(points, instances, only, once)
    slots = list(dict.fromkeys(instance.slot for instance in instances if instance.kind == "cell"))
    used = {slot.cell.full: slot.cell for slot in slots}
    lines = [line for slot in slots for line in slot.lines]
    lines += [line for instance in instances if instance.kind == "device" for line in instance.lines]
    text = decks.render(
        template, section=section, model_file=config.model_file, options=config.options,
        legend=decks.legend(points), subcircuits="".join(cellmod.subckt_text(cell) for cell in used.values()),
        supply=decks.number(points[0][1]), instances="\n".join(lines) + "\n", points="\n".join(control))
    return decks.Deck(f"{name}-{section}-{part}", text, decks.block_keys(blocks), config.spiceinit(), blocks)


def check_models(config, cells):
    """Refuse a cell whose device flavour some section of the model file does not define, before any deck runs."""
    models = {cell.name: sorted({device.model for device in cell.devices}) for cell in cells}
    missing = undefined(config.model_file, config.sections, sorted({model for used in models.values() for model in used}))
    if missing:
        section, model = missing[0]
        user = next(name for name, used in models.items() if model in used)
        raise ConfigError(f"model_file {config.model_file} defines no {model} in section {section}, and cell {user} "
                          "uses it", "model_file")


def cell_chunks(config, cells):
    """The cells split into the cell lists of decks, and the reference device sizes.

    A deck holds one circuit instance of each of its cells and the reference devices, at most deck.max_instances
    in all, and every state of a cell stays in one deck, because a cell's stacking factor takes every state at one
    operating point.
    """
    sizes = reference_sizes(cells)
    room = config.max_instances - len(sizes)
    if room < 1:
        raise ConfigError(f"deck.max_instances = {config.max_instances} leaves no room for a cell beside "
                          f"{len(sizes)} reference devices", "deck.max_instances")

    # Fill each deck with cells, in the configured order
    chunks = [[]]
    for cell in cells:
        if len(chunks[-1]) == room:
            chunks.append([])
        chunks[-1].append(cell)
    return chunks, sizes


def chunk_instances(chunk, sizes):
    """The states of the cells of one deck, each cell in a slot of its own, and the reference devices."""
    instances = []
    for k, cell in enumerate(chunk):
        instances += slot_states(cell_slot(f"c{k}", cell), cell.vectors(), len(instances))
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


def reading_floor(tolerances=None):
    """The least supply reading of a resolved state, the stack matrix's least judged current."""
    from . import config as configmod

    return (tolerances or configmod.tolerances())["node_order"]["min_current_a"]


def resolution_limit(first, second, floor, share=READING_SHARE):
    """How far apart two currents may lie and still be one current to the solver: the larger of floor and share of
    the larger of the two."""
    return max(floor, share * max(abs(first), abs(second)))


def reading_resolution(supply_reading, rail_reading, floor, share=READING_SHARE):
    """(verdict, reason) of a state's leakage from its supply reading, VPWR plus VPB, and its rail reading, VGND
    plus VNB, which must agree by current conservation.

    A cold state's VPB reading comes in whole steps of 2^-57 A, far above the pfets' own well terms, so a current
    of some femtoamperes can read differently at the two ends. The leakage is below resolution where the readings
    differ by more than the larger of floor and share of the larger reading, or where the supply reading lies under
    floor.
    """
    numbers = [supply_reading, rail_reading, floor, share]
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and np.isfinite(x) for x in numbers):
        raise ValueError(f"cannot judge readings {supply_reading!r} and {rail_reading!r} A against {floor!r} A")
    if not floor > 0 or not share > 0:
        raise ValueError(f"resolution needs a floor and a share above 0, not {floor!r} A and {share!r}")
    limit = resolution_limit(supply_reading, rail_reading, floor, share)
    apart = abs(supply_reading - rail_reading)
    if apart > limit:
        return results.BELOW, (f"supply reads {supply_reading:.4g} A and rail {rail_reading:.4g} A, {apart:.3g} A apart, "
                               f"past {limit:.3g} A")
    if abs(supply_reading) < floor:
        return results.BELOW, f"supply reads {supply_reading:.4g} A, under {floor:g} A"
    return results.RESOLVED, ""


def tied(currents, vector, floor, share=READING_SHARE):
    """The vectors whose currents lie within the resolution of the current of vector, which is the larger of floor
    and share of the larger current, vector among them, in vector order."""
    pivot = currents[vector]
    return [other for other in sorted(currents)
            if abs(currents[other] - pivot) <= resolution_limit(currents[other], pivot, floor, share)]


def stacking(currents, reference, floor=None):
    """Xs per vector, and the paper's Table 1: least and greatest Xs and the Xs of the mean current.

    The vector of an extreme is every vector whose current lies within the resolution of the extreme's, joined by
    TIE, because the solver cannot order currents closer than that.
    """
    if reference <= 0:
        raise ValueError(f"reference current {reference:g} A is not positive")
    for vector, current in currents.items():
        if not current > 0:
            raise ValueError(f"state {vector} draws {current:g} A, so its Xs is undefined")
    floor = reading_floor() if floor is None else floor
    xs = {vector: reference / current for vector, current in currents.items()}
    least, greatest = ((TIE.join(tied(currents, vector, floor)), value) for vector, value in pick_extremes(xs))
    average = reference / float(np.mean(list(currents.values())))
    return xs, least, greatest, average


def analyse(config, cells, planned, outcomes, study=STUDY):
    """The long table of every state and reference device at every point.

    A state below resolution keeps its raw readings and gets no Xs. Table 1 takes its least and greatest Xs from
    the states that remain and writes them as not judged where none remain, and the Xs of the mean current stands
    only where every state is resolved.
    """
    floor = reading_floor()
    rows, problems = [], []
    by_name = {cell.name: cell for cell in cells}
    levels = {(cell.name, vector): cell.output_level(vector) for cell in cells for vector in cell.vectors()}
    for (section, part, instances, points, _), outcome in zip(planned, outcomes):
        values = outcome.values
        for index, (temp, supply) in enumerate(points):
            def value(instance, quantity):
                return values[f"{instance.label}_{quantity}_p{index}"]

            def add(subject, vector, quantity, number, resolution=results.UNJUDGED):
                rows.append(results.row(study, subject, vector, section, supply, temp, quantity, number, resolution))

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
                rail = value(instance, "i_vgnd_a") + value(instance, "i_vnb_a")
                verdict, _ = reading_resolution(leak, rail, floor)
                add(cell.name, instance.vector, "i_leak_a", leak, verdict)
                add(cell.name, instance.vector, "p_leak_w", leak * supply, verdict)
                add(cell.name, instance.vector, "i_rail_a", rail, verdict)
                currents.setdefault(cell.name, {})[instance.vector] = (leak, verdict)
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
                parts = [off[device_subject(d.model, d.w, d.l)] for d in cell.devices]
                reference = sum(parts)
                reference_verdict = results.RESOLVED if min(parts) >= floor else results.BELOW
                resolved = {vector: current for vector, (current, verdict) in states.items() if verdict == results.RESOLVED}
                add(name, "-", "i_ref_a", reference, reference_verdict)
                mean = float(np.mean([current for current, _ in states.values()]))
                whole = results.RESOLVED if len(resolved) == len(states) else results.BELOW
                add(name, "-", "i_mean_a", mean, whole)
                add(name, "-", "p_mean_w", mean * supply, whole)
                if reference_verdict == results.BELOW or not resolved:
                    for vector in cell.vectors():
                        add(name, vector, "xs", np.nan, results.BELOW)
                    for quantity in ("xs_min", "xs_max", "xs_avg"):
                        add(name, "-", quantity, np.nan, results.BELOW)
                    continue
                try:
                    xs, least, greatest, average = stacking(resolved, reference, floor)
                except ValueError as error:
                    problems.append(f"{name} at {section}, {supply:g} V, {temp:g} C: {error}")
                    continue
                for vector in cell.vectors():
                    if vector in xs:
                        add(name, vector, "xs", xs[vector], results.RESOLVED)
                    else:
                        add(name, vector, "xs", np.nan, results.BELOW)
                add(name, least[0], "xs_min", least[1], results.RESOLVED)
                add(name, greatest[0], "xs_max", greatest[1], results.RESOLVED)
                if whole == results.RESOLVED:
                    add(name, "-", "xs_avg", reference / mean, results.RESOLVED)
                else:
                    add(name, "-", "xs_avg", np.nan, results.BELOW)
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


def table_one(frame, cells, names=("xs_min", "xs_max", "xs_avg", "i_ref_a")):
    """(cell, section, supply, temp, least, greatest, average, reference) of every cell at every operating point of
    its states, in table order, where least and greatest are (vector, Xs), from the quantities in names. A missing
    or doubled value is refused.

    An entry below resolution reads (NOT_JUDGED, nan), or nan for the average: it stands in the table as not judged,
    never as missing.
    """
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
            wanted = [(cell.name, section, supply, temp, quantity) for quantity in names]
            for key in wanted:
                if counts[key] != 1:
                    held = "lacks" if not counts[key] else f"holds {counts[key]} rows of"
                    raise ValueError(f"the states table {held} {key[-1]} of {cell.name} at {section}, "
                                     f"{supply:.2f} V, {temp:g} C")
            least, greatest, (_, average), (_, reference) = (judged(picks[key], key) for key in wanted)
            rows.append((cell.name, section, supply, temp, least, greatest, average, reference))
    return rows


NOT_JUDGED = "not judged"


def judged(pick, key):
    """A Table 1 entry as (vector, value), with the vector NOT_JUDGED where the value was not formed."""
    vector, value = pick
    if np.isfinite(value):
        return vector, value
    if vector != "-":
        raise ValueError(f"the states table holds {key[-1]} of {key[0]} at vector {vector} without a value")
    return NOT_JUDGED, np.nan


def shown(value, width):
    return f"{'n.j.':>{width}}" if not np.isfinite(value) else f"{value:{width}.4g}"


def report(frame, cells, detail_points=(), figures=()):
    """Table 1 of every cell at every point, the state currents at the detail points, and the figures drawn."""
    lines = ["Stacking factor per cell (Table 1 of the paper): least and greatest Xs with their vectors,",
             "and the Xs of the mean current over equiprobable states. Currents in fA.",
             "A state whose supply reading (VPWR plus VPB) and rail reading (VGND plus VNB) differ by more than the",
             f"larger of 100 aA and {READING_SHARE:.0%}, or whose supply reading lies under 100 aA, is below resolution and "
             "gets no Xs.",
             "The least and greatest Xs come from the states that remain, and n.j. (not judged) stands where none",
             "remain; the Xs of the mean current stands only where every state is resolved.",
             "Where other states draw within the resolution of an extreme's current, the extreme is a tie of all",
             "of them, and the ties are listed below the table.", ""]
    header = (f"{'cell':10} {'section':7} {'supply_v':>8} {'temp_c':>6} {'xs_min':>9} {'vec':>9} {'xs_max':>9} {'vec':>9} "
              f"{'xs_avg':>9} {'i_ref':>10}")
    lines.append(header)
    ties = []
    for name, section, supply, temp, (low_vector, low), (high_vector, high), average, reference in table_one(frame, cells):
        written = []
        for quantity, vector in (("xs_min", low_vector), ("xs_max", high_vector)):
            if vector == NOT_JUDGED:
                vector = "-"
            elif TIE in vector:
                tie = vector.split(TIE)
                ties.append(f"  {name} {section} {supply:.2f} V {temp:g} C {quantity}: {' '.join(tie)}")
                vector = f"tie of {len(tie)}"
            written.append(vector)
        lines.append(f"{name:10} {section:7} {supply:8.2f} {temp:6g} {shown(low, 9)} {written[0]:>9} {shown(high, 9)} "
                     f"{written[1]:>9} {shown(average, 9)} {femto(reference)}")
    if ties:
        lines += ["", "Ties: every vector whose current lies within the resolution of the extreme's"]
        lines += ties
    frame = frame[frame.study == STUDY]
    for section, supply, temp in detail_points:
        lines += ["", f"State currents at {section}, {supply:.2f} V, {temp:g} C, in fA (leakage is VPWR plus VPB)"]
        lines.append(f"{'subject':24} {'vector':>6} {'i_vpwr':>10} {'i_vpb':>10} {'i_leak':>10} {'i_rail':>10} {'xs':>9}")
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
                mark = " below resolution" if not np.isfinite(state["xs"]) else ""
                lines.append(f"{subject:24} {vector:>6} {femto(state['i_vpwr_a'])} {femto(state['i_vpb_a'])} "
                             f"{femto(state['i_leak_a'])} {femto(state['i_rail_a'])} {shown(state['xs'], 9)}{mark}")

    # Name the figures drawn
    if figures:
        lines += ["", "Xs per vector (figure 3 of the paper), grouped by the number of inputs at 1, one figure per cell",
                  "and section:"]
        lines += [f"  {name}" for name in figures]
    return "\n".join(lines) + "\n"
