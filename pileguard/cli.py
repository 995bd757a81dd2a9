# Command line
import argparse
import sys
import time

from . import config as configmod
from .cache import CacheError
from .config import ConfigError, project_root
from .interrupt import Interrupted, raising_on_signal
from .ngspice import RunError
from .pool import StudyError


def cells_study(arguments):
    characterise(configmod.load(arguments.config))
    return 0


def characterise(config):
    from . import cells, liberty, results, states

    start = time.monotonic()
    cell_list, frame, outcomes = states.run(config)
    cells.write_views(cell_list)
    folder = project_root() / "build" / "cells"
    results.write(frame, folder / "states.csv")
    detail = [(corner["process"], corner["vdd"], corner["temp"]) for corner in liberty.signoff_corners().values()
              if corner["name"] in config.lib_corners]
    text = states.report(frame, cell_list, detail)
    (folder / "report.txt").write_text(text)
    print(text, end="")
    ran = sum(not outcome.cached for outcome in outcomes)
    points = len(config.points()) * len(config.sections)
    print(f"cells: {len(outcomes)} decks ({ran} run, {len(outcomes) - ran} from the cache), {points} operating points, "
          f"{time.monotonic() - start:.1f} s; tables in build/cells/")
    return cell_list, frame


def lib_study(arguments):
    from . import liberty, pincap, results

    config = configmod.load(arguments.config)
    corners = liberty.written_corners(config)
    cell_list, frame = characterise(config)
    capacitance = pincap.run(config, corners, cell_list)
    results.write(capacitance, project_root() / "build" / "lib" / "pincap.csv")
    source = ", ".join(arguments.config) or "configs/default.toml"
    for corner in corners:
        path = liberty.write(corner, cell_list, frame, capacitance, source)
        print(f"lib: wrote {path.relative_to(project_root())}")
    return 0


def convergence_study(arguments):
    from . import convergence

    config = configmod.load(arguments.config)
    _, frame = characterise(config)
    compared = convergence.run(config, frame)
    text = convergence.report(compared)
    folder = project_root() / "build" / "cells"
    (folder / "convergence.txt").write_text(text)
    print(text, end="")
    return 1 if any(verdict is False for *_, verdict in compared) else 0


STUDIES = {"cells": cells_study, "lib": lib_study, "convergence": convergence_study}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pileguard", description="Leakage and stacking-factor bench for sky130 cells")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--config", action="append", default=[], metavar="FILE",
                        help="configuration laid over configs/default.toml; may be given more than once")
    arguments = parser.parse_args(argv)

    # Run the study, stopping the pool on SIGINT or SIGTERM
    with raising_on_signal():
        try:
            try:
                return STUDIES[arguments.study](arguments)
            except (ConfigError, CacheError, RunError, StudyError, FileNotFoundError, ValueError) as error:
                print(f"pileguard {arguments.study}: error: {error}", file=sys.stderr)
                return 1 if isinstance(error, (RunError, StudyError)) else 2
        except Interrupted as interrupted:
            print(interrupted.line(arguments.study), file=sys.stderr, flush=True)
            return interrupted.status


if __name__ == "__main__":
    sys.exit(main())
