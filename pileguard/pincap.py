# Input capacitance as charge over swing
from . import cells as cellmod
from . import decks, pool, results
from .errors import ConfigError

STUDY = "pincap"
# Input edge and windows in ns: a 0.1 ns ramp up at 1 ns and down at 3.5 ns, each window 2.5 ns long
RISE_AT, FALL_AT, RAMP, WINDOW = 1.0, 3.5, 0.1, 2.5


def side_state(cell, pin):
    """The first state of the other inputs in which the output follows the pin."""
    for vector in cell.vectors():
        levels = cell.levels(vector)
        if levels[pin]:
            continue
        if cell.output_level(vector) != cell.output_level("".join("1" if p == pin else str(levels[p]) for p in cell.inputs)):
            return levels
    raise ConfigError(f"cell {cell.name}: no state of the other inputs lets pin {pin} move the output")


def instances(cells):
    placed = []
    for cell in cells:
        for pin in cell.inputs:
            label = f"c{len(placed)}"
            levels = side_state(cell, pin)
            nodes = []
            for port in cell.ports:
                if port == pin:
                    nodes.append(f"in_{label}")
                elif port in levels:
                    nodes.append("sup" if levels[port] else "0")
                elif port in ("VPWR", "VPB"):
                    nodes.append("sup")
                elif port in ("VGND", "VNB"):
                    nodes.append("0")
                else:
                    nodes.append(f"out_{label}")
            side = " ".join(f"{p}={levels[p]}" for p in cell.inputs if p != pin) or "no other input"
            placed.append((label, cell, pin, [f"* {label}: {cell.full} pin {pin}, {side}",
                                              f"vin_{label} in_{label} 0 {{pwl_{label}}}",
                                              f"x{label} {' '.join(nodes)} {cell.full}"]))
    return placed


def deck(config, corner, cells):
    supply = corner["vdd"]
    volts = decks.number(supply)
    edges = (f"pwl(0 0 {RISE_AT}n 0 {RISE_AT + RAMP:g}n {volts} {FALL_AT}n {volts} {FALL_AT + RAMP:g}n 0)")
    placed = instances(cells)
    measures, expected = [], []
    for label, cell, pin, _ in placed:
        for edge, start in (("rise", RISE_AT), ("fall", FALL_AT)):
            measures.append(f"meas tran q_{edge}_{label} integ i(vin_{label}) from={start - 0.5:g}n to={start - 0.5 + WINDOW:g}n")
            key = f"{label}_c_{edge}_f"
            measures += decks.printed(key, f"abs(q_{edge}_{label}) / {volts}")
            expected.append(key)
    lines = "\n".join(line.replace(f"{{pwl_{label}}}", edges) for label, _, _, block in placed for line in block)
    text = decks.render("cell_capacitance", section=corner["process"], supply=volts, temp=decks.number(corner["temp"]),
                        model_file=config.model_file, options=config.options,
                        subcircuits="".join(cellmod.subckt_text(cell) for cell in cells),
                        instances=lines + "\n", step="1p", stop=f"{FALL_AT + WINDOW:g}n", max_step="5p",
                        measures="\n".join(measures))
    return decks.Deck(f"pincap-{corner['name']}", text, tuple(expected), config.spiceinit()), placed


def run(config, corners, cells, cache=None):
    built = [deck(config, corner, cells) for corner in corners]
    outcomes = pool.run_decks([one for one, _ in built], config.workers, cache, label="pincap")
    rows = []
    for corner, (_, placed), outcome in zip(corners, built, outcomes):
        for label, cell, pin, _ in placed:
            levels = side_state(cell, pin)
            vector = "".join(str(levels.get(p, 0)) for p in cell.inputs)
            rise = outcome.values[f"{label}_c_rise_f"]
            fall = outcome.values[f"{label}_c_fall_f"]
            for quantity, value in (("c_rise_f", rise), ("c_fall_f", fall), ("c_in_f", (rise + fall) / 2)):
                rows.append(results.row(STUDY, f"{cell.name}/{pin}", vector, corner["process"], corner["vdd"], corner["temp"], quantity, value))
    return results.table(rows)
