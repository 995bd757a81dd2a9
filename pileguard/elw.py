# Effective leakage width: stacking factors fitted on channel currents
import math

import numpy as np
import pandas as pd
from scipy.optimize import least_squares

from . import cells as cellmod
from . import config as configmod
from . import results
from .errors import ConfigError

# The paper's bounds on S_x2, S_x3 and S_x4, from "Topological Analysis for Leakage Prediction of Digital Circuits",
# section 3.1; reported beside the fitted factors and never used as pass marks
PAPER = {2: 1 / 8, 3: 1 / 20, 4: 1 / 45}
PAPER_TEXT = {2: "1/8", 3: "1/20", 4: "1/45"}
DEPTHS = (2, 3, 4)
FIT_GATES = ("nand2_1", "nand4_1", "nor3_1")
KEY = ["flavour", "section", "supply_v", "temp_c", "gmin", "depth"]
DATA_COLUMNS = [*KEY, "source", "vector", "i_single_a", "i_stack_a", "ratio"]
FACTOR_COLUMNS = [*KEY, "s_x", "residual", "points", "stacks", "gates", "paper_bound"]


def off_chain(tree, levels, polarity):
    """The pins of the off devices of a network that does not conduct, in series order from its output end, where
    the network collapses to one series chain once every branch that conducts is dropped; None where it does not,
    because parallel off branches remain."""
    if cellmod.conducts(tree, levels, polarity):
        return []
    kind, body = tree
    if kind == "pin":
        return [body]
    if kind == "parallel":
        return off_chain(body[0], levels, polarity) if len(body) == 1 else None
    chain = []
    for part in body:
        found = off_chain(part, levels, polarity)
        if found is None:
            return None
        chain += found
    return chain


def gate_chains(cell):
    """{vector: (polarity, pins)} of every state of a cell whose off network is one series chain of at least two
    devices; the off device nearest the supply is the last of pins."""
    chains = {}
    for vector in cell.vectors():
        levels = cell.levels(vector)
        for polarity, tree in (("n", cell.pull_down), ("p", cell.pull_up)):
            if cellmod.conducts(tree, levels, polarity):
                continue
            pins = off_chain(tree, levels, polarity)
            if pins is not None and len(pins) >= 2:
                chains[vector] = (polarity, pins)
    return chains


def chain_device(cell, polarity, pins):
    """The one flavour and size of the devices of a chain, refused where they differ."""
    sizes = {(d.model, d.w, d.l) for d in cell.devices if d.polarity == polarity and d.gate in pins}
    if len(sizes) != 1:
        raise ValueError(f"{cell.name}: the off chain {' '.join(pins)} holds devices of {len(sizes)} sizes, so one "
                         "single-device current cannot stand for it")
    return sizes.pop()


def gmin_of(options):
    """The gmin of an options line, refused where it breaks the characterisation rule."""
    pairs = configmod.option_pairs(options)
    if "gmin" not in pairs:
        raise ConfigError(f"options {options!r} set no gmin; a factor is fitted only at gmin {configmod.GMIN_LIMIT:g} "
                          "or below")
    gmin = pairs["gmin"][1]
    if gmin > configmod.GMIN_LIMIT:
        raise ConfigError(f"options {options!r} set gmin={gmin:g}, above {configmod.GMIN_LIMIT:g}; gmin times the supply "
                          "would enter every junction current, so no factor is fitted from it")
    return gmin


def lookup(frame):
    """{(study, subject, vector, section, supply, temp, quantity): (value, resolution)}, refusing a key given twice."""
    keys = list(zip(frame.study, frame.subject, frame.vector, frame.section, frame.supply_v, frame.temp_c, frame.quantity))
    table = dict(zip(keys, zip(frame.value, frame.resolution)))
    if len(table) != len(keys):
        raise ValueError("the results table holds a key twice")
    return table


def channel(table, study, subject, vector, section, supply, temp):
    """(current, resolution) of the channel current of one subject, vector and point, refused where it is missing."""
    key = (study, subject, vector, section, supply, temp, "i_channel_a")
    if key not in table:
        raise ValueError(f"the {study} table lacks i_channel_a of {subject} at {vector}, {section}, {supply:.2f} V, "
                         f"{temp:g} C")
    return table[key]


def stack_data(frame, config, gmin):
    """A datum per all-off stack deeper than one whose channel current and its single device's are resolved; an op
    that converged in no retry (frame.attrs["failed_ops"], as the stack matrix leaves it) gives none."""
    from .devices import FLAVOURS
    from .stacks import STUDY, Stack

    failed = frame.attrs.get("failed_ops", {})
    table = lookup(frame[frame.study == STUDY])
    rows = []
    for section in config.sections:
        for temp, supply in config.stack_points():
            for name in config.devices:
                single = Stack(FLAVOURS[name], 1)
                if (single.subject, single.off_vector, section, float(supply), float(temp)) in failed:
                    continue
                one, one_verdict = channel(table, STUDY, single.subject, single.off_vector, section, supply, temp)
                for depth in (d for d in config.depths if d in DEPTHS):
                    stack = Stack(FLAVOURS[name], depth)
                    # An op that converged in no retry has no row and gives no datum; the stack matrix names it
                    if (stack.subject, stack.off_vector, section, float(supply), float(temp)) in failed:
                        continue
                    current, verdict = channel(table, STUDY, stack.subject, stack.off_vector, section, supply, temp)
                    if results.BELOW in (one_verdict, verdict):
                        continue
                    rows.append(datum(name, section, supply, temp, gmin, depth, f"stack {stack.subject}",
                                      stack.off_vector, one, current))
    return rows


def gate_data(frame, config, cells, gmin):
    """A datum per state of each fit gate whose off network is one series chain and whose channel current and the
    reference device's are resolved."""
    from .states import STUDY, device_subject

    table = lookup(frame[frame.study == STUDY])
    rows = []
    points = [(section, temp, supply) for section in config.sections for temp, supply in config.points()]
    for cell in cells:
        for vector, (polarity, pins) in gate_chains(cell).items():
            model, w, l = chain_device(cell, polarity, pins)
            reference = device_subject(model, w, l)
            for section, temp, supply in points:
                one, one_verdict = channel(table, STUDY, reference, "0", section, supply, temp)
                current, verdict = channel(table, STUDY, cell.name, vector, section, supply, temp)
                if results.BELOW in (one_verdict, verdict):
                    continue
                rows.append(datum(model.removeprefix("sky130_fd_pr__"), section, supply, temp, gmin, len(pins),
                                  f"gate {cell.name}", vector, one, current))
    return rows


def datum(flavour, section, supply, temp, gmin, depth, source, vector, single, current):
    if not (single > 0 and current > 0):
        raise ValueError(f"{source} at {vector}, {section}, {supply:.2f} V, {temp:g} C: channel currents {single:.4g} and "
                         f"{current:.4g} A, so no ratio is formed")
    return {"flavour": flavour, "section": section, "supply_v": float(supply), "temp_c": float(temp), "gmin": gmin,
            "depth": depth, "source": source, "vector": vector, "i_single_a": single, "i_stack_a": current,
            "ratio": current / single}


def fit_one(ratios):
    """S_x fitted to the ratios of stack to single-device channel current in log space, and the largest relative
    error of S_x against them."""
    ratios = np.asarray(ratios, dtype=float)
    if not len(ratios) or not np.all(np.isfinite(ratios)) or not np.all(ratios > 0):
        raise ValueError(f"cannot fit a factor to the ratios {ratios.tolist()!r}")
    logs = np.log(ratios)
    solution = least_squares(lambda x: x[0] - logs, x0=[float(np.median(logs))], method="lm" if len(logs) > 1 else "trf")
    factor = float(np.exp(solution.x[0]))
    residual = float(np.max(np.abs(factor / ratios - 1)))
    return factor, residual


def fit(data):
    """One factor per flavour, section, supply, temperature, gmin and depth, from a frame of DATA_COLUMNS.

    A datum at a gmin above the characterisation rule is refused, because gmin times the supply enters every
    junction current that the channel passes.
    """
    missing = set(DATA_COLUMNS) - set(data.columns)
    if missing:
        raise ValueError(f"the fit data lack columns {sorted(missing)}")
    if data.empty:
        raise ValueError("no resolved channel current to fit a factor to")
    above = data[data.gmin > configmod.GMIN_LIMIT]
    if not above.empty:
        raise ConfigError(f"a datum at gmin={above.gmin.iloc[0]:g} lies outside the characterisation rule "
                          f"(gmin {configmod.GMIN_LIMIT:g} or below); no factor is fitted from it")
    rows = []
    for key, group in data.groupby(KEY, sort=True):
        factor, residual = fit_one(group.ratio)
        rows.append({**dict(zip(KEY, key)), "s_x": factor, "residual": residual, "points": len(group),
                     "stacks": int(group.source.str.startswith("stack").sum()),
                     "gates": int(group.source.str.startswith("gate").sum()), "paper_bound": PAPER[key[-1]]})
    return pd.DataFrame(rows, columns=FACTOR_COLUMNS)


def fit_cells(config):
    """The fit gates of the configuration, refused where it leaves one out."""
    left_out = [name for name in FIT_GATES if name not in config.cells]
    if left_out:
        raise ConfigError(f"cells leaves out the fit gate {left_out[0]}; the factors are fitted on "
                          f"{', '.join(FIT_GATES)} and the stack matrix", "cells")
    return [cell for cell in cellmod.load_cells(config.cells) if cell.name in FIT_GATES]


def run(config):
    """The fit data and the factors, from the stack matrix and the mechanism decks of the fit gates."""
    from . import mechanism, stacks

    gmin = gmin_of(config.options)
    if 1 not in config.depths:
        raise ConfigError("stacks.depths leaves out depth 1, against which every factor is taken", "stacks.depths")
    chosen = fit_cells(config)
    stack_frame, *_ = stacks.run(config)
    all_cells = cellmod.load_cells(config.cells)
    split, _, _, _ = mechanism.run(config, all_cells)
    data = pd.DataFrame(stack_data(stack_frame, config, gmin) + gate_data(split, config, chosen, gmin),
                        columns=DATA_COLUMNS)
    return data, fit(data)


def report(data, factors, config):
    lines = ["Stacking factors S_x2 to S_x4 fitted on channel currents: the id of the off device nearest the supply of",
             "every all-off stack of the stack matrix and of every state of the fit gates whose off network is one",
             "series chain, over the channel current of the single device of the same flavour and size at the same",
             "point. Each factor is fitted in log space with scipy; the residual is the largest relative error of",
             "S_x times the single device's current against the chain's current, over the data fitted.",
             "A datum whose currents lie below resolution is not fitted. The paper's bounds (section 3.1) stand",
             "beside each factor; they are reported, not pass marks.", ""]
    head = (f"{'flavour':16} {'section':7} {'supply_v':>8} {'temp_c':>6} {'gmin':>7} {'S_x':>4} {'fitted':>10} "
            f"{'residual':>9} {'stacks':>6} {'gates':>5} {'paper':>6}")
    lines.append(head)
    for _, row in factors.iterrows():
        bound = "above" if not row.s_x < row.paper_bound else "below"
        lines.append(f"{row.flavour:16} {row.section:7} {row.supply_v:8.2f} {row.temp_c:6g} {row.gmin:7.0e} "
                     f"{'S_x' + str(int(row.depth)):>4} {row.s_x:10.4g} {row.residual:9.2%} {int(row.stacks):6} "
                     f"{int(row.gates):5} {PAPER_TEXT[int(row.depth)]:>6} {bound}")
    fitted = set(zip(factors.flavour, factors.section, factors.supply_v, factors.temp_c, factors.depth))
    absent = [(name, section, supply, temp, depth) for name in config.devices for section in config.sections
              for temp, supply in config.stack_points() for depth in DEPTHS
              if (name, section, float(supply), float(temp), depth) not in fitted]
    lines += ["", f"Not fitted, because no channel current there is resolved: {len(absent)} of "
              f"{len(absent) + len(fitted)} flavour, point and depth keys"]
    lines += [f"  {name} {section} {supply:.2f} V {temp:g} C S_x{depth}" for name, section, supply, temp, depth in absent]
    return "\n".join(lines) + "\n"
