# Command line
import argparse
import math
import sys
import time

from . import config as configmod
from .cache import CacheError
from .config import ConfigError
from .errors import BusyError
from .interrupt import Interrupted, raising_on_signal
from .ngspice import RunError
from .outputs import Outputs, configuration_digest
from .pool import StudyError


def loaded(arguments):
    """The configuration of a study, refused before any deck runs unless both studies can plan it."""
    from . import planning

    config = configmod.load(arguments.config)
    planning.check(config)
    return config


def cells_study(arguments, outputs):
    characterise(loaded(arguments), outputs)
    return 0


def characterise(config, outputs):
    import pandas as pd

    from . import cellfigures, cells, liberty, mechanism, results, states

    start = time.monotonic()
    cell_list, frame, outcomes = states.run(config)
    split, devices, tally, mechanism_outcomes = mechanism.run(config, cell_list)
    frame = pd.concat([frame, split], ignore_index=True)
    outcomes = outcomes + mechanism_outcomes
    digest = configuration_digest(config)
    stamp = f"configuration {config.name}, sha256 {digest}"
    folder = outputs.folder("cells")
    cells.write_views(cell_list, folder, outputs.folder("verilog"))
    results.write(frame, folder / "states.csv", [f"pileguard cells, {stamp}"])
    results.write_rows(devices, folder / "mechanism.csv", [f"pileguard cells, {stamp}"])
    detail = [(corner["process"], corner["vdd"], corner["temp"]) for corner in liberty.signoff_corners().values()
              if corner["name"] in config.lib_corners]
    drawn = time.monotonic()
    figures = cellfigures.cell_figures(frame, cell_list, config, folder, f"pileguard cells, {stamp}")
    split_figures = cellfigures.mechanism_figures(frame, cell_list, config, folder, f"pileguard cells, {stamp}")
    print(f"cells: drew {len(figures) + len(split_figures)} figures in {time.monotonic() - drawn:.1f} s")
    text = f"pileguard cells, {stamp}\n\n" + states.report(frame, cell_list, detail, [path.name for path in figures])
    (folder / "report.txt").write_text(text)
    print(text, end="")

    # Name each n-well reading past its limit as a row for signoff/pending
    (folder / "mechanism_misses.txt").write_text("".join(f"{key}   {text}\n" for key, text in tally.misses.items()))
    (folder / "mechanism.txt").write_text(f"pileguard cells, {stamp}\n\n" + mechanism.report(frame, cell_list, tally)
                                          + "\nEach state's current stacked by mechanism, one figure per cell and section:\n"
                                          + "".join(f"  {path.name}\n" for path in split_figures))
    print(f"cells: split every state by mechanism in build/cells/mechanism.txt; {len(tally.misses)} VPB readings lie "
          "past their limit, named in build/cells/mechanism_misses.txt")
    ran = sum(not outcome.cached for outcome in outcomes)
    points = len(config.points()) * len(config.sections)
    print(f"cells: {len(outcomes)} decks ({ran} run, {len(outcomes) - ran} from the cache), {points} operating points, "
          f"{time.monotonic() - start:.1f} s; tables in build/cells/")
    return cell_list, frame, digest


def lib_study(arguments, outputs):
    from . import liberty, pincap, results

    config = loaded(arguments)
    if not config.lib_corners:
        raise ConfigError("lib_corners is empty, so pileguard lib has no library to write")
    corners = liberty.written_corners(config)
    cell_list, frame, digest = characterise(config, outputs)
    capacitance = pincap.run(config, corners, cell_list)
    folder = outputs.folder("lib")
    results.write(capacitance, folder / "pincap.csv", [f"pileguard lib, configuration {config.name}, sha256 {digest}"])
    source = ", ".join(arguments.config) or "configs/default.toml"
    for corner in corners:
        path = liberty.write(corner, cell_list, frame, capacitance, source, digest, folder)
        print(f"lib: wrote build/lib/{path.name}")
    return 0


def convergence_study(arguments, outputs):
    from . import cells, convergence

    config = loaded(arguments)
    convergence.plan(config, cells.load_cells(config.cells))
    _, frame, _ = characterise(config, outputs)
    compared = convergence.run(config, frame)
    text = convergence.report(compared)
    (outputs.folder("cells") / "convergence.txt").write_text(text)
    print(text, end="")

    # Name each miss as a row for signoff/pending
    missed = convergence.misses(compared)
    (outputs.folder("cells") / "convergence_misses.txt").write_text("".join(f"{key}   {text}\n" for key, text in missed.items()))
    for key, text in missed.items():
        print(f"convergence: MISSED {key}   {text}", file=sys.stderr)
    return 1 if missed else 0


def stacks_study(arguments, outputs):
    from . import figures, results, stacks

    config = loaded(arguments)
    start = time.monotonic()
    frame, orders, sample, outcomes = stacks.run(config)
    digest = configuration_digest(config)
    stamp = f"pileguard stacks, configuration {config.name}, sha256 {digest}"
    folder = outputs.folder("stacks")
    results.write(frame, folder / "stacks.csv", [stamp])
    results.write_rows(orders, folder / "node_order.csv", [stamp])
    results.write_rows(orders.attrs["devices"], folder / "mechanism.csv", [stamp], stacks.MECHANISM_COLUMNS)
    results.write_rows(sample, folder / "convergence.csv", [stamp])
    paths = stacks.current_paths(frame, config)
    results.write_rows(paths, folder / "paths.csv", [stamp])
    text = f"{stamp}\n\n" + stacks.report(frame, orders, paths, sample, config)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    for path in figures.stack_figures(frame, orders, config, folder, stamp):
        print(f"stacks: wrote build/stacks/{path.name}")
    ran = sum(not outcome.cached for outcome in outcomes)
    print(f"stacks: {len(outcomes)} decks ({ran} run, {len(outcomes) - ran} from the cache), "
          f"{len(config.stack_points()) * len(config.sections)} operating points, {time.monotonic() - start:.1f} s; "
          "tables in build/stacks/")

    # Name each miss as a row for signoff/pending
    missed = stacks.misses(orders, sample)
    (folder / "misses.txt").write_text("".join(f"{key}   {text}\n" for key, text in missed.items()))
    for key, text in missed.items():
        print(f"stacks: MISSED {key}   {text}", file=sys.stderr)
    return 1 if missed else 0


def table_study(arguments, outputs):
    from . import results, table, tablefigures

    config = loaded(arguments)
    start = time.monotonic()
    cell_list, grids, frame, rounds, outcomes = table.run(config)
    digest = configuration_digest(config)
    stamp = table.stamp_line(config, digest)
    folder = outputs.folder("table")
    results.write(frame, folder / table.TABLE_FILE, [stamp, table.layers_line(config), *table.grid_lines(grids)])
    results.write_rows(table.midpoint_rows(rounds), folder / "midpoints.csv", [stamp])
    ran = sum(not outcome.cached for outcome in outcomes)

    # Draw the highest and lowest state of every cell in each section
    drawn = time.monotonic()
    figures = tablefigures.table_figures(table.tables_of(frame), cell_list, config.playback_draws,
                                         config.playback_seed, folder, stamp)
    print(f"table: drew {len(figures)} figures in {time.monotonic() - drawn:.1f} s")
    text = f"{stamp}\n\n" + table.report(grids, rounds, config, [path.name for path in figures])
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"table: {len(outcomes)} decks ({ran} run, {len(outcomes) - ran} from the cache), "
          f"{time.monotonic() - start:.1f} s; tables in build/table/")
    return 0


def leak_command(arguments, outputs):
    from . import table

    print(table.lookup(arguments.cell, arguments.vector, arguments.section, arguments.supply, arguments.temp), end="")
    return 0


def diff_study(arguments, outputs):
    from . import diff

    studies = [arguments.study_only] if arguments.study_only else list(diff.STUDIES)
    return diff.command(arguments.before, arguments.after, studies, arguments.expect, outputs)


def elw_study(arguments, outputs):
    from . import elw, results

    config = loaded(arguments)
    start = time.monotonic()
    data, factors = elw.run(config)
    digest = configuration_digest(config)
    stamp = f"pileguard elw fit, configuration {config.name}, sha256 {digest}"
    folder = outputs.folder("elw")
    results.write_rows(data, folder / "fit_data.csv", [stamp])
    results.write_rows(factors, folder / "factors.csv", [stamp])
    text = f"{stamp}\n\n" + elw.report(data, factors, config)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    print(f"elw: fitted {len(factors)} factors on {len(data)} data in {time.monotonic() - start:.1f} s; "
          "tables in build/elw/")
    return 0


def extract_command(arguments, outputs):
    from . import extract

    extract.run(outputs.folder("extract"))
    return 0


def bench_command(arguments, outputs):
    from . import playback, twin

    return {"twin": twin.run, "playback": playback.run}[arguments.bench]()


# Each study owns these folders under build/; they are removed before it runs
STUDIES = {
    "cells": (cells_study, ("cells", "verilog")),
    "lib": (lib_study, ("cells", "verilog", "lib")),
    "convergence": (convergence_study, ("cells", "verilog")),
    "stacks": (stacks_study, ("stacks",)),
    "table": (table_study, ("table",)),
    "diff": (diff_study, ("diff",)),
    "elw": (elw_study, ("elw",)),
    "bench": (bench_command, ()),
    "extract": (extract_command, ("extract",)),
    "leak": (leak_command, ()),
}
HELP = {
    "cells": "every input state of every configured cell",
    "lib": "the cells study, input capacitance and the Liberty of each written corner",
    "convergence": "the cells study and its convergence sample",
    "stacks": "the stack matrix",
    "table": "every state of every cell over a grid of supplies and temperatures, refined until its midpoints hold",
    "diff": "the stack matrix and the cells study under two configurations, and every quantity that moved",
    "elw": "the effective leakage width: fit, the stacking factors S_x2 to S_x4 fitted on the channel currents of "
           "the stack matrix and of the fit gates",
    "extract": "the diffusion geometry of every described cell and stack device, extracted with magic from the kit's "
               "layouts into cells/sky130_fd_sc_hd_diffusion.csv and cells/sky130_fd_pr_diffusion.csv",
    "leak": "the leakage of one state at any supply and temperature of the table, interpolated",
    "bench": "a signoff command bench at the corner that signoff sets: twin, the generated cells beside the kit's, "
             "or playback, the leakage table against single-instance decks at points off its grid",
}


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


class UsageError(ConfigError):
    """A command line that argparse refuses, with the study that it names, or None."""

    def __init__(self, message, study=None):
        super().__init__(message)
        self.study = study


class Parser(argparse.ArgumentParser):
    """An argument parser that raises UsageError where argparse would print its usage and exit."""

    def error(self, message):
        words = self.prog.split()
        raise UsageError(message, words[1] if len(words) > 1 else None)


def parser():
    top = Parser(prog="pileguard", description="Leakage and stacking-factor bench for sky130 cells")
    commands = top.add_subparsers(dest="study", required=True, metavar="STUDY")
    for name in sorted(STUDIES):
        command = commands.add_parser(name, help=HELP[name], description=HELP[name])
        if name == "elw":
            command.add_argument("step", choices=["fit"], help="the step of the study to run")
        if name == "diff":
            command.add_argument("before", metavar="BEFORE.toml", help="configuration laid over configs/default.toml")
            command.add_argument("after", metavar="AFTER.toml", help="configuration laid over configs/default.toml")
            command.add_argument("--study", dest="study_only", choices=["cells", "stacks"],
                                 help="run and compare one study only")
            command.add_argument("--expect", choices=["same", "moved"], default="same",
                                 help="exit 0 when nothing moved (same, the default) or when something moved (moved); "
                                      "an unpaired row fails either")
        elif name == "leak":
            command.add_argument("cell", help="a cell of the table, such as nand4_1")
            command.add_argument("vector", help="the input state in the cell's pin order, such as 0111")
            command.add_argument("--section", required=True, help="a section of the table, such as tt")
            command.add_argument("--supply", required=True, type=finite, metavar="V", help="supply in volts")
            command.add_argument("--temp", required=True, type=finite, metavar="C", help="temperature in C")
        elif name == "bench":
            command.add_argument("bench", choices=["twin", "playback"], help="the bench to run")
        elif name != "extract":
            # The extraction reads the cell descriptions and the stack flavours, never a configuration
            command.add_argument("--config", action="append", default=[], metavar="FILE",
                                 help="configuration laid over configs/default.toml; may be given more than once")
    return top


def parse(argv):
    arguments, extra = parser().parse_known_args(argv)
    if extra:
        raise UsageError(f"unrecognized arguments: {' '.join(extra)}", arguments.study)
    return arguments


def main(argv=None):
    # Refuse a command line as a configuration is refused, removing the outputs of the study that it names
    try:
        arguments, refused = parse(argv), None
    except UsageError as error:
        if error.study is None:
            print(f"pileguard: error: {error}", file=sys.stderr)
            return 2
        arguments, refused = argparse.Namespace(study=error.study), error
    study, folders = STUDIES[arguments.study]

    # Run the study, stopping the pool on SIGINT or SIGTERM
    with raising_on_signal():
        try:
            with Outputs(arguments.study, folders) as outputs:
                if refused:
                    raise refused
                return study(arguments, outputs)
        except (ConfigError, BusyError, CacheError, RunError, StudyError, OSError, ValueError) as error:
            print(f"pileguard {arguments.study}: error: {error}", file=sys.stderr)
            # The diff keeps 1 for a move, so any failure of its runs or inputs is 2, as diff's own
            if arguments.study == "diff":
                return 2
            return 1 if isinstance(error, (RunError, StudyError)) else 2
        except Interrupted as interrupted:
            print(interrupted.line(arguments.study), file=sys.stderr, flush=True)
            return interrupted.status


if __name__ == "__main__":
    sys.exit(main())
