# Twin check against the kit's cell SPICE
import csv
import os
import time
from dataclasses import dataclass

from . import bench
from . import config as configmod
from . import decks, kit, ngspice
from .bench import ENVIRONMENT, netlist_cells
from .bounds import state_error, worst
from .errors import ConfigError
from .pool import say
from .states import cell_instance

PREFIX = "kit_"
NAME = "twin"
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

def renamed_kit_cell(cell):
    """The kit's .subckt text of a cell under the kit_ prefix, checked to hold that one subcircuit."""
    lines = kit.kit_cell_text(cell.name).splitlines()
    head = lines[0].split()
    if head[:2] != [".subckt", cell.full]:
        raise ConfigError(f"the kit's text of {cell.full} does not start with its .subckt line")
    lines[0] = " ".join([head[0], PREFIX + cell.full, *head[2:]])
    ends = lines[-1].split()
    if ends[0].lower() != ".ends":
        raise ConfigError(f"the kit's text of {cell.full} does not end with .ends")
    lines[-1] = ".ends" if len(ends) == 1 else f".ends {PREFIX}{ends[1]}"
    text = "\n".join(lines) + "\n"

    # Check the renamed text against the kit's own devices
    parsed = kit.parse_subckts(text, f"renamed {cell.full}")
    if list(parsed) != [PREFIX + cell.full] or parsed[PREFIX + cell.full].devices != kit.kit_cell(cell.name).devices:
        raise ConfigError(f"renaming the kit's {cell.full} changed more than its name")
    return text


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
        kit_cells="".join(renamed_kit_cell(cell) for cell in cells), supply=decks.number(corner.supply),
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

    values = ngspice.run(deck.text, deck.expected, corner.folder / NAME, deck.init, deck.blocks)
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
