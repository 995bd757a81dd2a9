# Inputs of a signoff command bench
import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import config as configmod
from . import decks, kit, modelfile, ngspice
from .errors import ConfigError

# ngspice cuts an .include path at white space or a quote
INCLUDE_PATH = re.compile(r"[^\s\"';]+")
PLAIN_NAME = re.compile(r"[A-Za-z0-9_]+")
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")


@dataclass(frozen=True)
class Corner:
    name: str
    supply: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def include_path(variable, value, bench):
    if not value:
        raise ConfigError(f"${variable} is not set; the {bench} bench runs under signoff run, which sets it")
    path = Path(value)
    if not INCLUDE_PATH.fullmatch(value):
        raise ConfigError(f"${variable} = {value!r} holds a space, quote or semicolon, which ngspice would cut")
    if not path.is_file():
        raise ConfigError(f"${variable} names {value}, which is not a file")
    return path.resolve()


def corner_from(environment, bench, also=()):
    """The corner that signoff sets in the environment of a bench, every value parsed and checked; also names the
    further variables that the bench needs, which are checked for presence here."""
    needed = (*ENVIRONMENT, *also)
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise ConfigError(f"${missing[0]} is not set; the {bench} bench runs under signoff run, which sets "
                          + ", ".join(f"${name}" for name in needed))
    name = environment["SIGNOFF_CORNER"]
    if not PLAIN_NAME.fullmatch(name):
        raise ConfigError(f"$SIGNOFF_CORNER = {name!r} is not a plain corner name")
    values = {}
    for variable in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        text = environment[variable]
        try:
            values[variable] = float(text)
        except ValueError:
            raise ConfigError(f"${variable} = {text!r} is not a number") from None
        if not math.isfinite(values[variable]):
            raise ConfigError(f"${variable} = {text!r} is not finite")

    # Hold the corner to the supplies and temperatures that a configuration may run
    (supply,) = configmod.supply_list([values["SIGNOFF_VDD"]], kit.hd_supplies())
    (temp,) = configmod.temperature_list([values["SIGNOFF_TEMP"]], "$SIGNOFF_TEMP", configmod.tolerances()["range"])
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise ConfigError(f"$SIGNOFF_DIR names {folder}, which is not a folder")
    return Corner(name, supply, temp, include_path("SIGNOFF_HEADER", environment["SIGNOFF_HEADER"], bench),
                  include_path("SIGNOFF_NETLIST", environment["SIGNOFF_NETLIST"], bench), folder)


def process_from(environment, bench):
    """The model section of the corner, $SIGNOFF_PROCESS, as a plain name."""
    name = environment.get("SIGNOFF_PROCESS")
    if not name:
        raise ConfigError(f"$SIGNOFF_PROCESS is not set; the {bench} bench runs under signoff run, which sets it")
    if not PLAIN_NAME.fullmatch(name):
        raise ConfigError(f"$SIGNOFF_PROCESS = {name!r} is not a plain section name")
    return name


def netlist_cells(path):
    """The described cells whose subcircuits a netlist holds, itself or through its .include lines."""
    found = {}
    for source in included(Path(path), set()):
        try:
            subckts = kit.parse_subckts(source.read_text(), str(source))
        except ValueError as error:
            raise ConfigError(str(error)) from None
        for name, subckt in subckts.items():
            if name in found:
                raise ConfigError(f"{path} defines {name} twice")
            found[name] = subckt
    if not found:
        raise ConfigError(f"{path} defines no subcircuit")
    chosen = []
    for name, subckt in found.items():
        if not name.startswith(kit.LIBRARY + "__"):
            raise ConfigError(f"{path} defines {name}, which is not a cell of {kit.LIBRARY}")
        cell = cellmod.load_cells([name.removeprefix(kit.LIBRARY + "__")])[0]
        if subckt.ports != cell.ports:
            raise ConfigError(f"{name} in {path} has ports {' '.join(subckt.ports)}, the kit's have {' '.join(cell.ports)}")
        chosen.append(cell)
    return chosen


def included(path, seen):
    """A netlist file and every file that its .include and .lib lines name, each once."""
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    files = [path]
    for line in modelfile.model_lines(path)[1]:
        match = modelfile.reference(line)
        if match:
            files += included(modelfile.target(path.parent, match)[0], seen)
    return files


def header_options(header):
    """The gmin and itl1 of the options in signoff's header, which every bench deck includes."""
    text = Path(header).read_text(errors="replace")
    gmin = decks.deck_option(text, "gmin")
    if gmin is None:
        raise ConfigError(f"{header} sets no gmin on an .options line")
    return gmin, decks.deck_option(text, "itl1")


def solved(deck, folder, options, say):
    """The values of a bench deck run in folder, each op that failed solved again alone as the pool does, and the
    options at which each op solved again converged.

    options holds the gmin and itl1 of the header. A retry runs in a folder of its own under folder, and its
    options go on a line after the header, which ngspice reads last.
    """
    folder = Path(folder)
    try:
        return ngspice.run(deck.text, deck.expected, folder, deck.init, deck.blocks), {}
    except ngspice.RunError as error:
        if not error.ops_only:
            raise
        values, failed = dict(error.values), error.failed
    retried = {}
    for level in range(1, len(decks.RETRIES) + 1):
        chosen = decks.retry_options(level, *options)
        say(f"{deck.name}: solving the op of {len(failed)} blocks again alone at {decks.described(chosen)}")
        retry = decks.retried(deck, failed, chosen, level)
        try:
            values.update(ngspice.run(retry.text, retry.expected, folder / f"retry{level}", retry.init, retry.blocks))
            retried.update({name: decks.described(chosen) for name in failed})
            return values, retried
        except ngspice.RunError as error:
            if not error.ops_only:
                raise
            values.update(error.values)
            retried.update({name: decks.described(chosen) for name in set(failed) - set(error.failed)})
            failed = error.failed
    raise ngspice.RunError([], failed, values)
