# Twin check against magic's netlists of the kit's layouts
import csv
import os
import time
from dataclasses import dataclass, replace

from . import bench
from . import config as configmod
from . import cells as cellmod
from . import decks, extract, kit, ngspice
from .bench import ENVIRONMENT, netlist_cells
from .bounds import state_error, worst
from .errors import ConfigError
from .pool import say
from .states import cell_slot, slot_states, stepped_control

PREFIX = "kit_"
NAME = "twin"
LAYOUTS = "layouts"
FIGURE = "twin_worst"


@dataclass(frozen=True)
class Pair:
    """A state of a cell and the labels of its generated and kit instance states, whose values it compares."""
    cell: object
    vector: str
    generated: str
    reference: str


@dataclass(frozen=True)
class Compared:
    cell: str
    vector: str
    generated: float
    reference: float
    ratio: float
    term: str


# Inputs from signoff

def corner_from(environment):
    return bench.corner_from(environment, NAME)


# Deck

def renamed_kit_cell(cell, extracted):
    """magic's netlist of the kit's layout of a cell under the kit_ prefix, its ports in the kit's order, checked to
    hold the kit's devices by kind, W, L and connectivity."""
    subckt = extracted.subckt
    if not cellmod.matches_kit(subckt, kit.kit_cell(cell.name)):
        raise ConfigError(f"magic's netlist of the kit's layout of {cell.full} does not hold the kit's devices")
    lines = [line for line in extracted.text.splitlines() if line.split() and not line.startswith("*")]
    head = lines[0].split()
    if head[:2] != [".subckt", cell.full] or lines[-1].split()[0].lower() != ".ends":
        raise ConfigError(f"magic's netlist of {cell.full} is not its .subckt alone")

    # Write the kit's port order, because each instance gives its nets in that order
    lines[0] = " ".join([head[0], PREFIX + cell.full, *cell.ports])
    lines[-1] = f".ends {PREFIX}{cell.full}"
    text = "\n".join([f"* {PREFIX}{cell.full}: magic's netlist of the kit's layout", *lines]) + "\n"

    # Check the renamed text against the extracted devices
    parsed = kit.parse_subckts(text, f"renamed {cell.full}")
    if list(parsed) != [PREFIX + cell.full] or parsed[PREFIX + cell.full].devices != subckt.devices:
        raise ConfigError(f"renaming magic's {cell.full} changed more than its name and port order")
    return text


def kit_cells(cells, folder):
    """{cell name: renamed magic netlist} of the cells' layouts, extracted in one magic run in folder."""
    extracted, _ = extract.extract([cell.name for cell in cells], folder)
    return {cell.name: renamed_kit_cell(cell, extracted[cell.name]) for cell in cells}


def chunks(cells, cap):
    """The cells in deck order, split so that each deck holds as many cells as fit their generated and kit
    instances under cap, and at least one."""
    size = max(1, cap // 2)
    return [cells[start:start + size] for start in range(0, len(cells), size)]


def instance_count(text):
    """The circuit instances of a deck: its X lines outside subcircuit definitions and the control block."""
    count, depth = 0, 0
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            break
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            if depth == 0:
                raise ConfigError(f"deck line {line!r} ends a subcircuit that was never opened")
            depth -= 1
        elif depth == 0 and word.startswith("x"):
            count += 1
    if depth:
        raise ConfigError("deck leaves a subcircuit open")
    return count


def check_cap(planned, cap):
    """Refuse a deck that holds more circuit instances than deck.max_instances."""
    for deck in planned:
        count = instance_count(deck.text)
        if count == 0:
            raise ConfigError(f"deck {deck.name} holds no instance")
        if count > cap:
            raise ConfigError(f"deck {deck.name} holds {count} instances, above deck.max_instances = {cap}")


def plan(cells, corner, init, kit_texts, cap):
    """(pairs, decks) of the twin check: a Pair for every state of every cell, and the decks that run them, each
    within cap instances.

    A deck holds the generated and the kit instance of each of its cells, set to every state by alter of its own
    input sources. Each instance is powered for its own states alone, as in the leakage decks, so that no op has two
    cells powered at once.
    """
    pairs, planned = [], []
    points = [(corner.temp, corner.supply)]
    for part, chunk in enumerate(chunks(cells, cap)):
        instances = []
        for k, cell in enumerate(chunk):
            vectors = cell.vectors()
            generated = slot_states(cell_slot(f"g{k}", cell), vectors, len(pairs) * 2)
            reference = slot_states(cell_slot(f"k{k}", replace(cell, full=PREFIX + cell.full)), vectors,
                                    len(pairs) * 2 + len(vectors))
            pairs += [Pair(cell, vector, first.label, second.label)
                      for vector, first, second in zip(vectors, generated, reference)]
            instances += generated + reference
        control, blocks = stepped_control(points, instances)
        slots = list(dict.fromkeys(instance.slot for instance in instances))
        text = decks.render(
            NAME, corner=corner.name, legend=decks.legend(points), header=corner.header, netlist=corner.netlist,
            kit_cells="".join(kit_texts[cell.name] for cell in chunk), supply=decks.number(corner.supply),
            instances="\n".join(line for slot in slots for line in slot.lines) + "\n", points="\n".join(control))
        planned.append(decks.Deck(f"{NAME}-{corner.name}-{part}", text, decks.block_keys(blocks), init, blocks))
    check_cap(planned, cap)
    return pairs, planned


def compare(pairs, values, relative, floor):
    compared = []
    for pair in pairs:
        currents = [values[f"{label}_i_vpwr_a_p0"] + values[f"{label}_i_vpb_a_p0"]
                    for label in (pair.generated, pair.reference)]
        ratio, term = state_error(currents[0], currents[1], relative, floor)
        compared.append(Compared(pair.cell.name, pair.vector, currents[0], currents[1], ratio, term))
    return compared


def write_table(compared, path):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "vector", "generated_a", "kit_a", "error_over_bound", "bound_term"])
        for item in compared:
            table.writerow([item.cell, item.vector, f"{item.generated:.10g}", f"{item.reference:.10g}",
                            f"{item.ratio:.6g}", item.term])


def run(environment=None):
    """Run the twin decks of the corner that signoff sets and print twin_worst; returns the exit status."""
    start = time.monotonic()
    corner = corner_from(os.environ if environment is None else environment)
    chosen = netlist_cells(corner.netlist)
    limits = configmod.tolerances()[NAME]
    config = configmod.load()
    folder = corner.folder / NAME
    pairs, planned = plan(chosen, corner, config.spiceinit(), kit_cells(chosen, folder / LAYOUTS),
                          config.max_instances)
    say(f"twin: {len(pairs)} states of {len(chosen)} cells at {corner.name}, {corner.supply:g} V, {corner.temp:g} C")
    counts = ", ".join(str(instance_count(deck.text)) for deck in planned)
    say(f"twin: {len(planned)} {'deck' if len(planned) == 1 else 'decks'} of {counts} instances, "
        f"deck.max_instances = {config.max_instances}")

    # Run the decks one after another, each in its own folder
    options = bench.header_options(corner.header)
    values = {}
    for deck in planned:
        began = time.monotonic()
        found, _ = bench.solved(deck, folder / deck.name, options, say)
        values.update(found)
        say(f"twin: {deck.name}: {instance_count(deck.text)} instances, {len(deck.blocks)} ops in "
            f"{time.monotonic() - began:.1f} s")
    compared = compare(pairs, values, limits["relative"], limits["floor_a"])
    write_table(compared, folder / "twin.csv")

    # Name the worst state of each cell, then the figure
    for cell in chosen:
        item = worst([entry for entry in compared if entry.cell == cell.name])
        say(f"twin: {cell.name:9} worst {item.vector}: generated {item.generated * 1e15:.4g} fA, "
            f"kit {item.reference * 1e15:.4g} fA, {item.ratio:.3f} of its bound ({item.term})")
    item = worst(compared)
    say(f"twin: worst state {item.cell} {item.vector} in {time.monotonic() - start:.1f} s")
    say(f"{FIGURE} = {item.ratio:.6g}")
    return 0
