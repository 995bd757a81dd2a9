# Process kit views
import functools
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .errors import KitError
from .geometry import Geometry, Side

LIBRARY = "sky130_fd_sc_hd"
NOMINAL_HEADER = "sky130_fd_sc_hd__tt_025C_1v80.lib"
# Diffusion areas and perimeters of a device line, all four or none
GEOMETRY = ("ad", "as", "pd", "ps")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("$PDK_ROOT is not set; it must name the folder that holds sky130A")
    return Path(root)


def hd_folder():
    folder = pdk_root() / "sky130A" / "libs.ref" / LIBRARY
    if not folder.is_dir():
        raise KitError(f"the hd library is missing: {folder}")
    return folder


@functools.lru_cache(maxsize=None)
def lib_header(path):
    """The library group of a Liberty file without its cells, parsed by liberty-parser."""
    from liberty.parser import parse_liberty

    # Read only up to the first cell group, because a whole hd file takes about 17 s to parse
    lines = []
    with open(path, errors="replace") as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    try:
        return parse_liberty("".join(lines) + "}\n")
    except Exception as error:
        raise KitError(f"cannot read the header of {path}: {error}") from None


def hd_lib_files():
    files = sorted((hd_folder() / "lib").glob(f"{LIBRARY}__*.lib"))
    if not files:
        raise KitError(f"no hd Liberty files under {hd_folder() / 'lib'}")
    return files


def header_number(path, key):
    value = lib_header(str(path))[key]
    if value is None:
        raise KitError(f"{path} has no {key} in its header")
    return float(value)


@functools.lru_cache(maxsize=None)
def hd_supplies():
    """Nominal supply of the tt_025C_1v80 library, and the lowest and highest nom_voltage of every shipped hd library."""
    files = hd_lib_files()
    nominal_file = hd_folder() / "lib" / NOMINAL_HEADER
    if nominal_file not in files:
        raise KitError(f"the kit lacks {nominal_file}")
    nominal = header_number(nominal_file, "nom_voltage")
    voltages = [header_number(path, "nom_voltage") for path in files]
    return {"nominal": nominal, "reduced": min(voltages), "highest": max(voltages)}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    geometry: Geometry | None = None

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def flavour(self):
        return self.model.removeprefix("sky130_fd_pr__")


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    others: tuple = ()


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match[1]) * SI.get(match[2] or "", 1.0)


def is_device(words):
    """True when an instance line's last node names a transistor model."""
    nodes = [word for word in words[1:] if "=" not in word]
    return len(nodes) >= 2 and "fet" in nodes[-1]


def parse_device(line, source="netlist"):
    """A four-terminal transistor instance line, with its geometry when the line gives ad, as, pd and ps."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5 or "w" not in params or "l" not in params:
        raise ValueError(f"{source}: cannot read device line: {line}")
    given = [key for key in GEOMETRY if key in params]
    if given and len(given) != len(GEOMETRY):
        raise ValueError(f"{source}: device line gives {' '.join(given)} but not all of ad, as, pd, ps: {line}")
    try:
        # Sizes in microns, the models' scaled unit
        w = round(spice_number(params["w"]), 9)
        l = round(spice_number(params["l"]), 9)
        values = {key: spice_number(params[key]) for key in given}
    except ValueError:
        raise ValueError(f"{source}: cannot read device line: {line}") from None
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise ValueError(f"{source}: cannot read device line, an area or perimeter is not positive: {line}")
    geometry = None
    if values:
        geometry = Geometry(Side(values["ad"], values["pd"]), Side(values["as"], values["ps"]))
    return Device(words[0], *nodes[:4], nodes[4], w, l, geometry)


def parse_subckts(text, source="netlist"):
    """Every .subckt of a SPICE text whose devices are four-terminal transistor instances."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"name": words[1], "ports": tuple(words[2:]), "devices": [], "others": []}
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{source}: .ends without .subckt")
            found[current["name"]] = Subckt(current["name"], current["ports"], tuple(current["devices"]), tuple(current["others"]))
            current = None
        elif current is not None and keyword[0] in "xm":
            if is_device(words):
                current["devices"].append(parse_device(line, source))
            else:
                current["others"].append(line)
    return found


@functools.lru_cache(maxsize=None)
def kit_subckts():
    path = hd_folder() / "spice" / f"{LIBRARY}.spice"
    if not path.is_file():
        raise KitError(f"the kit's cell SPICE is missing: {path}")
    return parse_subckts(path.read_text(), str(path))


def kit_cell(cell):
    name = full_name(cell)
    try:
        return kit_subckts()[name]
    except KeyError:
        raise KitError(f"the kit has no cell {name}") from None


def kit_cell_text(cell):
    """The kit's own .subckt text of one cell."""
    name = full_name(cell)
    text = (hd_folder() / "spice" / f"{LIBRARY}.spice").read_text()
    match = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends\b", text)
    if not match:
        raise KitError(f"the kit has no cell {name}")
    return match[0] + "\n"


@functools.lru_cache(maxsize=None)
def lef_sizes():
    path = hd_folder() / "lef" / f"{LIBRARY}.lef"
    if not path.is_file():
        raise KitError(f"the kit's LEF is missing: {path}")
    sizes, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            sizes[macro] = (float(words[1]), float(words[3]))
    return sizes


def cell_area(cell):
    name = full_name(cell)
    if name not in lef_sizes():
        raise KitError(f"the kit's LEF has no macro {name}")
    width, height = lef_sizes()[name]
    return round(width * height, 6)


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"
