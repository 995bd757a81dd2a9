# Twin check against magic's netlists of the kit's layouts
import csv
import os
import time
from dataclasses import dataclass

from . import bench
from . import config as configmod
from . import cells as cellmod
from . import decks, extract, kit, ngspice
from .bench import ENVIRONMENT, netlist_cells
from .bounds import state_error, worst
from .errors import ConfigError
from .pool import say
from .states import cell_instance

PREFIX = "kit_"
NAME = "twin"
LAYOUTS = "layouts"
FIGURE = "twin_worst"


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
    """The renamed magic netlists of the cells' layouts, extracted in one magic run in folder."""
    extracted, _ = extract.extract([cell.name for cell in cells], folder)
    return "".join(renamed_kit_cell(cell, extracted[cell.name]) for cell in cells)


def plan(cells, corner, init):
    """One deck of every state of every cell, each beside the kit's cell in the same state."""
    instances = []
    states = [(cell, vector) for cell in cells for vector in cell.vectors()]
    for index, (cell, vector) in enumerate(states):
        instances.append(cell_instance(f"g{index}", cell, vector))
        instances.append(cell_instance(f"k{index}", cell, vector, subckt=PREFIX + cell.full))
    points = [(corner.temp, corner.supply)]
    control, blocks = decks.control(points, instances)
    text = decks.render(
        "twin", corner=corner.name, legend=decks.legend(points), header=corner.header, netlist=corner.netlist,
        kit_cells=kit_cells(cells, corner.folder / NAME / LAYOUTS), supply=decks.number(corner.supply),
        instances="\n".join("\n".join(instance.lines) for instance in instances) + "\n",
        points="\n".join(control))
    return states, decks.Deck(f"twin-{corner.name}", text, decks.block_keys(blocks), init, blocks)


def compare(states, values, relative, floor):
    compared = []
    for index, (cell, vector) in enumerate(states):
        currents = [values[f"{label}{index}_i_vpwr_a_p0"] + values[f"{label}{index}_i_vpb_a_p0"] for label in "gk"]
        ratio, term = state_error(currents[0], currents[1], relative, floor)
        compared.append(Compared(cell.name, vector, currents[0], currents[1], ratio, term))
    return compared


def write_table(compared, path):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["cell", "vector", "generated_a", "kit_a", "error_over_bound", "bound_term"])
        for item in compared:
            table.writerow([item.cell, item.vector, f"{item.generated:.10g}", f"{item.reference:.10g}",
                            f"{item.ratio:.6g}", item.term])


def run(environment=None):
    """Run the twin deck of the corner that signoff sets and print twin_worst; returns the exit status."""
    start = time.monotonic()
    corner = corner_from(os.environ if environment is None else environment)
    chosen = netlist_cells(corner.netlist)
    limits = configmod.tolerances()[NAME]
    init = configmod.load().spiceinit()
    states, deck = plan(chosen, corner, init)
    say(f"twin: {len(states)} states of {len(chosen)} cells at {corner.name}, {corner.supply:g} V, {corner.temp:g} C")

    values, _ = bench.solved(deck, corner.folder / NAME, bench.header_options(corner.header), say)
    compared = compare(states, values, limits["relative"], limits["floor_a"])
    write_table(compared, corner.folder / NAME / "twin.csv")

    # Name the worst state of each cell, then the figure
    for cell in chosen:
        item = worst([entry for entry in compared if entry.cell == cell.name])
        say(f"twin: {cell.name:9} worst {item.vector}: generated {item.generated * 1e15:.4g} fA, "
            f"kit {item.reference * 1e15:.4g} fA, {item.ratio:.3f} of its bound ({item.term})")
    item = worst(compared)
    say(f"twin: worst state {item.cell} {item.vector} in {time.monotonic() - start:.1f} s")
    say(f"{FIGURE} = {item.ratio:.6g}")
    return 0
