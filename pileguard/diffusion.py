# Diffusion geometry of the generated cells and the stack devices
import csv
import functools
import io
import math
from pathlib import Path

from . import seal
from .config import project_root
from .errors import ConfigError
# The value types live apart, so that the kit reader can build them without importing the configuration
from .geometry import Geometry, Side, number

CELL_FILE = "sky130_fd_sc_hd_diffusion.csv"
DEVICE_FILE = "sky130_fd_pr_diffusion.csv"
CELL_COLUMNS = ["cell", "device", "extracted", "ad", "as", "pd", "ps"]
DEVICE_COLUMNS = ["flavour", "w", "l", "place", "area", "perimeter", "source"]
# Where a side of a stack device lies: at an end of the stack, contacted, or on an internal node shared with the
# neighbour, uncontacted
PLACES = ("end", "internal")
ADVICE = "run pileguard extract to write it"


def folder(root=None):
    return Path(root or project_root()) / "cells"


def stamped(path):
    """A path and its modification stamp, so that a table rewritten in the same process is read again."""
    try:
        status = path.stat()
    except OSError:
        return str(path), None
    return str(path), (status.st_mtime_ns, status.st_size)


def positive(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{what} {text!r} is not a positive number")
    return value


def read_table(path, columns):
    """The rows of a generated CSV after its '#' lines, refused when it was cut or edited, or when a column, a value
    or the file is missing."""
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"the diffusion table {path} is missing; {ADVICE}")
    lines = seal.opened(path, f"{ADVICE} again").splitlines()
    body = [line for line in lines if not line.startswith("#")]
    if not lines or not lines[0].startswith("#"):
        raise ConfigError(f"{path} does not start with the line that names its generator; {ADVICE} again")
    rows = list(csv.DictReader(io.StringIO("\n".join(body) + "\n")))
    if not body or body[0].split(",") != columns:
        raise ConfigError(f"{path} has the columns {body[0] if body else 'none'}, not {','.join(columns)}; {ADVICE} again")
    for number_of_row, row in enumerate(rows, 2):
        if None in row or any(row[column] in (None, "") for column in columns):
            raise ConfigError(f"{path} row {number_of_row} is cut or has an empty field; {ADVICE} again")
    return rows


def cell_geometry(root=None):
    """{(cell, device): Geometry} of every generated device, by the cell's short name and the device's name."""
    return read_cells(*stamped(folder(root) / CELL_FILE))


@functools.lru_cache(maxsize=None)
def read_cells(path, stamp=None):
    found = {}
    for row in read_table(path, CELL_COLUMNS):
        key = (row["cell"], row["device"])
        if key in found:
            raise ConfigError(f"{path} gives {key[0]} {key[1]} twice")
        try:
            found[key] = Geometry(Side(positive(row["ad"], "ad"), positive(row["pd"], "pd")),
                                  Side(positive(row["as"], "as"), positive(row["ps"], "ps")))
        except ValueError as error:
            raise ConfigError(f"{path}, {key[0]} {key[1]}: {error}") from None
    return found


def device_sides(root=None):
    """{(flavour, w, l): {place: (Side, source)}} of every drawn device, for the stack ends and internal nodes."""
    return read_devices(*stamped(folder(root) / DEVICE_FILE))


@functools.lru_cache(maxsize=None)
def read_devices(path, stamp=None):
    found = {}
    for row in read_table(path, DEVICE_COLUMNS):
        if row["place"] not in PLACES:
            raise ConfigError(f"{path}: place {row['place']!r} of {row['flavour']} is neither end nor internal")
        try:
            key = (row["flavour"], round(positive(row["w"], "w"), 9), round(positive(row["l"], "l"), 9))
            side = Side(positive(row["area"], "area"), positive(row["perimeter"], "perimeter"))
        except ValueError as error:
            raise ConfigError(f"{path}, {row['flavour']}: {error}") from None
        places = found.setdefault(key, {})
        if row["place"] in places:
            raise ConfigError(f"{path} gives the {row['place']} side of {row['flavour']} w={key[1]:g} l={key[2]:g} twice")
        places[row["place"]] = (side, row["source"])
    for key, places in found.items():
        if set(places) != set(PLACES):
            raise ConfigError(f"{path} lacks a side of {key[0]} w={key[1]:g} l={key[2]:g}; {ADVICE} again")
    return found


def device_geometry(flavour, w, l, drain_place, source_place, root=None):
    """The Geometry of a stack or reference device whose drain and source lie at the given places."""
    key = (flavour, round(w, 9), round(l, 9))
    sides = device_sides(root)
    if key not in sides:
        raise ConfigError(f"the diffusion table has no {flavour} w={w:g} l={l:g}; {ADVICE} with that size")
    return Geometry(sides[key][drain_place][0], sides[key][source_place][0])


def single_device(flavour, w, l, root=None):
    """The contacted device that the stack matrix measures alone and that a cell's reference current uses."""
    return device_geometry(flavour, w, l, "end", "end", root)
