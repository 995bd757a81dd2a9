# Convergence sample: single-instance decks at tight options against the main run
import dataclasses

import numpy as np

from . import cells as cellmod
from . import config as configmod
from . import decks, pool, results, states
from .errors import ConfigError

# Tighter than the main run's gmin by a thousand and its reltol by two hundred. reltol=1e-6 left the all-off pfet
# four-stacks at ss and 25 C without convergence at every gmin down to 1e-24 once the devices carried their
# diffusion geometry, and 1e-5 converged them.
FINE_OPTIONS = "gmin=1e-21 itl1=10000 reltol=1e-5"
# Every state of every cell at tt, and the all-off stack of nand2_1 at the skewed sections
SAMPLE_SECTIONS = {"tt": None, "ff": {"nand2_1": ["00"]}, "ss": {"nand2_1": ["00"]}}
SAMPLE_TEMPERATURES = (-40.0, 25.0, 100.0)


def within(main, fine, relative, floor):
    """True or False where the fine current exceeds the floor, None where it lies at or below it."""
    if not (np.isfinite(main) and np.isfinite(fine)):
        raise ValueError(f"current {main!r} or {fine!r} is not finite")
    if abs(fine) <= floor:
        return None
    return abs(main - fine) <= relative * abs(fine)


def sample(config, cells):
    """(cell, vector, section) of every sample deck that the configuration runs."""
    chosen = []
    for section, subset in SAMPLE_SECTIONS.items():
        if section not in config.sections:
            continue
        for cell in cells:
            vectors = cell.vectors() if subset is None else subset.get(cell.name, [])
            chosen += [(cell, vector, section) for vector in vectors]
    if not chosen:
        raise ConfigError(f"the configuration runs none of the sample's sections ({', '.join(SAMPLE_SECTIONS)})")
    return chosen


def fine_config(config):
    temperatures = tuple(temp for temp in config.temperatures if temp in SAMPLE_TEMPERATURES) or config.temperatures
    return dataclasses.replace(config, options=FINE_OPTIONS, temperatures=temperatures)


def plan(config, cells, frame=None):
    """(cell, section, instances, points, only, deck) of every sample deck, at the fine options.

    A deck holds one instance of one cell, stepped through the sampled states of that cell and section. Given the
    main run's table, it runs a state only at the points at which the main run resolved it, since no comparison is
    formed from a reading below resolution, and only names those (label, point index) pairs.
    """
    fine = fine_config(config)
    points = fine.points()
    resolved = None
    if frame is not None:
        rows = frame[(frame.quantity == "i_leak_a") & (frame.resolution == results.RESOLVED)]
        resolved = set(zip(rows.subject, rows.vector, rows.section, rows.supply_v, rows.temp_c))
    grouped, by_name = {}, {cell.name: cell for cell in cells}
    for cell, vector, section in sample(config, cells):
        grouped.setdefault((cell.name, section), []).append(vector)
    planned = []
    for (name, section), vectors in grouped.items():
        cell = by_name[name]
        instances = states.slot_states(states.cell_slot("c0", cell), vectors, 0)
        only = {(instance.label, index) for instance in instances for index, (temp, supply) in enumerate(points)
                if resolved is None or (cell.name, instance.vector, section, supply, temp) in resolved}
        if not only:
            continue
        deck = states.leakage_deck(fine, section, [cell], 0, instances, points, only=only)
        planned.append((cell, section, instances, points, only,
                        dataclasses.replace(deck, name=f"fine-{section}-{cell.name}")))
    return planned


def run(config, frame, cache=None):
    """Rows of (cell, vector, section, supply, temp, main, fine, verdict) for every sample point."""
    bound = configmod.tolerances()["convergence"]
    cells = cellmod.load_cells(config.cells)
    planned = plan(config, cells, frame)
    outcomes = pool.run_decks([deck for *_, deck in planned], config.workers, cache, label="convergence sample",
                              keep_failed_ops=True)
    table = frame.set_index(["subject", "vector", "section", "supply_v", "temp_c", "quantity"])["value"]
    compared, sampled = [], set()
    for (cell, section, instances, points, only, _), outcome in zip(planned, outcomes):
        for instance in instances:
            for index, (temp, supply) in enumerate(points):
                if (instance.label, index) not in only:
                    continue
                sampled.add((cell.name, instance.vector, section, supply, temp))
                key = (cell.name, instance.vector, section, supply, temp, "i_leak_a")
                if key not in table.index:
                    raise pool.StudyError(f"the main run lacks {cell.name} {instance.vector} at {section}, {supply:g} V, "
                                          f"{temp:g} C")
                main = float(table[key])

                # Count an op that converged at no gmin as a miss of the sample
                if f"p{index}_{instance.label}" in outcome.failed:
                    compared.append((cell.name, instance.vector, section, supply, temp, main, float("nan"), False))
                    continue
                fine_leak = (outcome.values[f"{instance.label}_i_vpwr_a_p{index}"]
                             + outcome.values[f"{instance.label}_i_vpb_a_p{index}"])
                verdict = within(main, fine_leak, bound["relative"], bound["floor_a"])
                compared.append((cell.name, instance.vector, section, supply, temp, main, fine_leak, verdict))

    # Name the sample points that the main run left below resolution, where no fine op ran
    fine = fine_config(config)
    for cell, vector, section in sample(config, cells):
        for temp, supply in fine.points():
            if (cell.name, vector, section, supply, temp) not in sampled:
                main = float(table[(cell.name, vector, section, supply, temp, "i_leak_a")])
                compared.append((cell.name, vector, section, supply, temp, main, float("nan"), None))
    return compared


def last_retry():
    """The options of the pool's last retry of a failed op of the sample, as the miss rows give them."""
    text = ".options " + FINE_OPTIONS
    return decks.described(decks.retry_options(len(decks.RETRIES), decks.deck_option(text, "gmin"),
                                               decks.deck_option(text, "itl1")))


def point_name(section, supply, temp):
    """An operating point in the style of the kit's corner names, such as tt_025C_1v80 or ss_n40C_1v28."""
    degrees = f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"
    return f"{section}_{degrees}C_{supply:.2f}".replace(".", "v")


def misses(compared):
    """{pending key: measured figures} of every sample point outside its bound."""
    found = {}
    for name, vector, section, supply, temp, main, fine, verdict in compared:
        key = f"miss:cell-convergence:{name}/{vector}:{point_name(section, supply, temp)}"
        if verdict is False and np.isnan(fine):
            found[key] = (f"{main * 1e15:.5g} fA in the cells deck, and alone at {FINE_OPTIONS} the op converged in no "
                          f"retry down to {last_retry()}")
        elif verdict is False:
            found[key] = (f"{main * 1e15:.5g} fA in the cells deck and {fine * 1e15:.5g} fA alone at {FINE_OPTIONS}, "
                          f"{abs(main - fine) / abs(fine):.2%} apart")
    return found


def report(compared):
    lines = [f"Convergence sample at {FINE_OPTIONS}: state leakage against the main run",
             f"{'cell':10} {'vector':>6} {'section':7} {'supply_v':>8} {'temp_c':>6} {'main_fA':>12} {'fine_fA':>12} {'error':>9}  verdict"]
    for name, vector, section, supply, temp, main, fine, verdict in compared:
        if np.isnan(fine):
            why = "FAIL (the fine op converged in no retry)" if verdict is False else "not run (below resolution in the main run)"
            lines.append(f"{name:10} {vector:>6} {section:7} {supply:8.2f} {temp:6g} {main * 1e15:12.5g} {'-':>12} {'-':>9}  "
                         f"{why}")
            continue
        error = abs(main - fine) / abs(fine) if fine else float("inf")
        word = "not judged (below the floor)" if verdict is None else ("pass" if verdict else "FAIL")
        lines.append(f"{name:10} {vector:>6} {section:7} {supply:8.2f} {temp:6g} {main * 1e15:12.5g} {fine * 1e15:12.5g} {error:9.2e}  {word}")
    failed = sum(verdict is False for *_, verdict in compared)
    judged = sum(verdict is not None for *_, verdict in compared)
    left = sum(bool(np.isnan(fine)) and verdict is None for *_, fine, verdict in compared)
    lines.append(f"{judged} of {len(compared)} points judged, {failed} outside the bound, {left} not run because the main "
                 "run left them below resolution")
    return "\n".join(lines) + "\n"
