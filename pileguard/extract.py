# Diffusion geometry from the kit's layouts
import csv
import os
import io
import re
import shutil
import subprocess
import time
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import diffusion, kit, seal
from .config import project_root, read_toml
from .devices import FLAVOURS, PREFIX
from .errors import ConfigError
from .interrupt import Interrupted, parent_death_signal
from .pool import say

GENERATOR = "pileguard extract"
SCRIPT = "extract.tcl"
LOG = "magic.log"
# Flavours whose series devices share one uncontacted diffusion in the hd cells
FAMILIES = (("nfet_01v8", "nfet_01v8_lvt"), ("pfet_01v8", "pfet_01v8_hvt"))
# Parameters of magic's device generator beside w and l; its other defaults stand
DRAWN = "nf 1 m 1"


class ExtractError(ConfigError):
    """A layout, tool or netlist that the extraction cannot use."""


@dataclass(frozen=True)
class Drawn:
    """One device drawn by magic's generator alone, for its contacted diffusion."""
    flavour: str
    w: float
    l: float

    @property
    def model(self):
        return PREFIX + self.flavour

    @property
    def cell(self):
        return f"draw_{self.flavour}_w{diffusion.number(self.w)}_l{diffusion.number(self.l)}".replace(".", "p")

    @property
    def call(self):
        return f"magic::gencell sky130::{self.model} inst1 w {diffusion.number(self.w)} l {diffusion.number(self.l)} {DRAWN}"


@dataclass(frozen=True)
class Extracted:
    """magic's netlist of one cell's layout."""
    name: str
    text: str
    subckt: kit.Subckt


# Inputs

def magic_binary():
    path = shutil.which("magic")
    if not path:
        raise ExtractError("magic is not on PATH; the diffusion geometry is extracted with magic")
    return path


def rc_file():
    path = kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise ExtractError(f"the kit's magic rc file is missing: {path}")
    return path


def layout_path(name):
    path = kit.hd_folder() / "mag" / f"{kit.full_name(name)}.mag"
    if not path.is_file():
        raise ExtractError(f"the kit has no layout of {kit.full_name(name)}: {path} is missing")
    return path


def copy_layout(name, folder):
    """Copy a layout into the scratch folder, refusing subcells, which magic would load and extract in the kit."""
    text = layout_path(name).read_text()
    if re.search(r"(?m)^use\s", text):
        raise ExtractError(f"the layout of {kit.full_name(name)} places subcells, which would be extracted in the kit's folder")
    (folder / f"{kit.full_name(name)}.mag").write_text(text)


def described_cells(root=None):
    """Every cell of the description file, in its order, without geometry."""
    names = list(read_toml(cellmod.description_path(root)))
    return cellmod.load_cells(names, root, geometry=False)


def drawn_sizes(cells):
    """Every stack flavour at its size, and every flavour and size of the cells' devices, each once."""
    sizes = {(flavour.name, flavour.w, flavour.l) for flavour in FLAVOURS.values()}
    sizes |= {(device.flavour, device.w, device.l) for cell in cells for device in cell.devices}
    return [Drawn(*size) for size in sorted(sizes)]


# magic

def script(names, drawn):
    lines = []
    for name in names:
        full = kit.full_name(name)
        lines += [f"load {full}", "extract all", "ext2spice lvs", f"ext2spice -o {name}.spice"]
    for device in drawn:
        lines += [f"cellname create {device.cell}", f"load {device.cell} -silent", "box values 0 0 0 0", device.call,
                  "select top cell", f"save {device.cell}", "extract all", "ext2spice lvs",
                  f"ext2spice -o {device.cell}.spice"]
    return "\n".join(lines + ["quit -noprompt"]) + "\n"


def run_magic(names, drawn, folder):
    """Extract the cells' layouts and the drawn devices in one magic run in folder, which holds copies of the layouts."""
    binary = magic_binary()
    rc = rc_file()
    (folder / SCRIPT).write_text(script(names, drawn))
    try:
        done = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", str(rc), SCRIPT], cwd=folder,
                              capture_output=True, text=True, errors="replace", stdin=subprocess.DEVNULL,
                              preexec_fn=parent_death_signal())
    except Interrupted as interrupted:
        interrupted.detail = "stopped its magic run"
        raise
    except (OSError, subprocess.SubprocessError) as error:
        raise ExtractError(f"magic did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)
    if done.returncode:
        raise ExtractError(f"magic exited with {done.returncode}; its log is {folder / LOG}")

    # Refuse a script that stopped early, since magic exits 0 after a Tcl error
    errors = [line for line in log.splitlines() if line.startswith("Error")]
    if errors:
        raise ExtractError(f"magic stopped with {errors[0]!r}; its log is {folder / LOG}")

    # Check that each cell was read from the scratch copy, because magic writes its .ext beside the file it loads
    for name in names:
        if f"Cell {kit.full_name(name)} read from current working directory" not in log:
            raise ExtractError(f"magic did not read {kit.full_name(name)} from {folder}; its log is {folder / LOG}")
    return log


def netlist(folder, stem):
    path = folder / f"{stem}.spice"
    if not path.is_file():
        raise ExtractError(f"magic wrote no {path.name}; its log is {folder / LOG}")
    return path


def read_cell(name, folder):
    """The extracted subcircuit of one cell, every line a transistor with all of ad, as, pd and ps."""
    path = netlist(folder, name)
    text = path.read_text()
    try:
        parsed = kit.parse_subckts(text, str(path))
    except ValueError as error:
        raise ExtractError(str(error)) from None
    full = kit.full_name(name)
    if list(parsed) != [full]:
        raise ExtractError(f"{path} defines {' '.join(parsed) or 'nothing'}, not {full} alone")
    subckt = parsed[full]
    if subckt.others:
        raise ExtractError(f"{path}: cannot read device line: {subckt.others[0]}")
    if not subckt.devices:
        raise ExtractError(f"{path} holds no device")
    for device in subckt.devices:
        if device.geometry is None:
            raise ExtractError(f"{path}: device {device.name} has no ad, as, pd or ps")
        if device.drain == device.source:
            raise ExtractError(f"{path}: device {device.name} has its drain and source on {device.drain}")
    return Extracted(name, text, subckt)


def read_drawn(device, folder):
    """The contacted side of a drawn device, whose two sides must be alike."""
    path = netlist(folder, device.cell)
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and device.model in words:
            found.append(line)
    if len(found) != 1:
        raise ExtractError(f"{path} holds {len(found)} {device.model} devices, not one")
    try:
        parsed = kit.parse_device(found[0], str(path))
    except ValueError as error:
        raise ExtractError(str(error)) from None
    if parsed.model != device.model or (parsed.w, parsed.l) != (round(device.w, 9), round(device.l, 9)):
        raise ExtractError(f"{path}: magic drew {parsed.model} w={parsed.w:g} l={parsed.l:g}, "
                           f"not {device.model} w={device.w:g} l={device.l:g}")
    geometry = parsed.geometry
    if geometry is None:
        raise ExtractError(f"{path}: device {parsed.name} has no ad, as, pd or ps")
    if geometry.drain != geometry.source:
        raise ExtractError(f"{path}: the generator's {device.model} has ad={geometry.drain.area:g} pd={geometry.drain.perimeter:g} "
                           f"and as={geometry.source.area:g} ps={geometry.source.perimeter:g}, not one side twice")
    return geometry.drain


def extract(names, folder, drawn=()):
    """magic's netlist of each cell's layout and the contacted side of each drawn device, from one run in folder."""
    # Copy the layouts into the scratch folder
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        copy_layout(name, folder)

    # Remove the netlists of an earlier run, so that one magic fails to write is never read
    for stem in [*names, *(device.cell for device in drawn)]:
        (folder / f"{stem}.spice").unlink(missing_ok=True)
    start = time.monotonic()
    run_magic(names, drawn, folder)
    drew = f" and drew {len(drawn)} devices" if drawn else ""
    say(f"extract: magic read {len(names)} layouts{drew} in {time.monotonic() - start:.1f} s")

    # Read every netlist that magic wrote
    cells = {name: read_cell(name, folder) for name in names}
    sides = {device: read_drawn(device, folder) for device in drawn}
    return cells, sides


# Device match

def signature(device, ports):
    """Kind, size and port connections of a device, with drain and source alike."""
    def label(net):
        return net if net in ports else "internal"

    return (device.model, round(device.w, 6), round(device.l, 6), tuple(sorted((label(device.drain), label(device.source)))),
            label(device.gate), label(device.bulk))


def unmatched(extracted, generated):
    """The first extracted device whose kind, size and port connections no generated device has."""
    left = Counter(signature(device, generated.ports) for device in generated.devices)
    for device in extracted.devices:
        key = signature(device, extracted.ports)
        if not left[key]:
            return device
        left[key] -= 1
    return None


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def assign(mapping, extracted, generated):
    """{generated device: (extracted device, Geometry)} under one isomorphism, each side taken by its net."""
    by_name = {device.name: device for device in extracted.devices}
    found = {}
    for node, target in mapping.items():
        if node[0] != "device":
            continue
        magic_device = by_name[node[1]]
        sides = {mapping[("net", magic_device.drain)][1]: magic_device.geometry.drain,
                 mapping[("net", magic_device.source)][1]: magic_device.geometry.source}
        found[target[1]] = magic_device.name, sides
    assigned = {}
    for device in generated.devices:
        name, sides = found[device.name]
        assigned[device.name] = name, diffusion.Geometry(sides[device.drain], sides[device.source])
    return assigned


def match(extracted, cell):
    """{generated device name: (extracted device name, Geometry)}, the same under every isomorphism."""
    from networkx.algorithms.isomorphism import GraphMatcher

    generated = kit.Subckt(cell.full, cell.ports, cell.devices)
    if set(extracted.ports) != set(generated.ports):
        raise ExtractError(f"magic's {cell.full} has the ports {' '.join(extracted.ports)}, the kit's are {' '.join(generated.ports)}")
    matcher = GraphMatcher(cellmod.device_graph(extracted), cellmod.device_graph(generated),
                           node_match=cellmod.same_label, edge_match=cellmod.same_roles)
    outcomes = [assign(mapping, extracted, generated) for mapping in matcher.isomorphisms_iter()]
    if not outcomes:
        device = unmatched(extracted, generated)
        if device is None:
            raise ExtractError(f"magic's {cell.full} has a device of every kind, size and port connection of the "
                               f"generated cell, but its internal nets join them otherwise")
        raise ExtractError(f"magic's {cell.full} device {device.name} ({device.flavour} w={device.w:g} l={device.l:g} "
                           f"on {device.drain} {device.gate} {device.source} {device.bulk}) has no generated counterpart")

    # Refuse a device whose geometry depends on the isomorphism; of names alike in geometry, keep the first
    chosen = {}
    for device in cell.devices:
        geometries = {outcome[device.name][1] for outcome in outcomes}
        if len(geometries) > 1:
            names = sorted({outcome[device.name][0] for outcome in outcomes}, key=natural)
            raise ExtractError(f"{cell.full} device {device.name} matches magic's {' or '.join(names)} with differing "
                               f"geometry, so its diffusion is not decided")
        name = min((outcome[device.name][0] for outcome in outcomes), key=natural)
        chosen[device.name] = name, geometries.pop()
    return chosen


# Stack sides

def family(flavour):
    return next((members for members in FAMILIES if flavour in members), None)


def shared_sides(extracted, members, w):
    """(area, perimeter, net) of each side on an internal net that joins exactly two devices of the family and width
    by drain or source, one side each, and nothing else."""
    found = []
    subckt = extracted.subckt
    nets = {net for device in subckt.devices for net in (device.drain, device.gate, device.source, device.bulk)}
    for net in sorted(nets - set(subckt.ports), key=natural):
        joins = [(device, role) for device in subckt.devices for role in ("drain", "gate", "source", "bulk")
                 if getattr(device, role) == net]
        if len(joins) != 2 or len({device.name for device, _ in joins}) != 2:
            continue
        if any(role not in ("drain", "source") or device.flavour not in members or round(device.w, 6) != round(w, 6)
               for device, role in joins):
            continue
        for device, role in joins:
            side = getattr(device.geometry, role)
            found.append((side.area, side.perimeter, net))
    return found


def internal_side(flavour, w, extracted, drawn_side):
    """The uncontacted side of a stack's internal node, with its source text."""
    members = family(flavour)
    if members is None:
        return drawn_side, f"no hd cell uses {flavour}, so its internal side is the generator's contacted side"
    sides = [(area, perimeter, name, net) for name, cell in extracted.items()
             for area, perimeter, net in shared_sides(cell, members, w)]
    if not sides:
        raise ExtractError(f"no internal net of the described cells joins two {' or '.join(members)} devices of "
                           f"w={w:g} alone, so the internal side of {flavour} has no source")
    counts = Counter((area, perimeter) for area, perimeter, _, _ in sides)
    (area, perimeter), count = min(counts.items(), key=lambda item: (-item[1], item[0]))
    places = {}
    for side_area, side_perimeter, name, net in sides:
        if (side_area, side_perimeter) == (area, perimeter):
            places.setdefault(name, set()).add(net)
    origin = "; ".join(f"{name} {' '.join(sorted(nets, key=natural))}" for name, nets in places.items())
    text = (f"most common side of an internal net joining exactly two {' or '.join(members)} devices of "
            f"w={diffusion.number(w)} by drain or source in the hd cells, ties to the smaller area: {count} of "
            f"{len(sides)} sides, from {origin}")
    return diffusion.Side(area, perimeter), text


# Tables

def cell_rows(cells, extracted):
    rows = []
    for cell in cells:
        chosen = match(extracted[cell.name].subckt, cell)
        for device in cell.devices:
            name, geometry = chosen[device.name]
            rows.append([cell.name, device.name, name, *(diffusion.number(value) for value in (
                geometry.drain.area, geometry.source.area, geometry.drain.perimeter, geometry.source.perimeter))])
        say(f"extract: {cell.name:9} {len(cell.devices)} devices matched to magic's netlist of {cell.full}")
    return rows


def device_rows(sides, extracted):
    rows = []
    for drawn, side in sides.items():
        internal, origin = internal_side(drawn.flavour, drawn.w, extracted, side)
        size = [drawn.flavour, diffusion.number(drawn.w), diffusion.number(drawn.l)]
        rows.append([*size, "end", diffusion.number(side.area), diffusion.number(side.perimeter),
                     f"contacted side of {drawn.call.replace(' inst1', '')} with the generator's other defaults"])
        rows.append([*size, "internal", diffusion.number(internal.area), diffusion.number(internal.perimeter), origin])
        say(f"extract: {drawn.flavour} w={drawn.w:g} l={drawn.l:g}: end {side.area:g} um2 {side.perimeter:g} um, "
            f"internal {internal.area:g} um2 {internal.perimeter:g} um")
    return rows


def write_table(path, first, columns, rows):
    """Write a generated CSV, sealed by its end line, through a temporary name, so that a failed write leaves the
    earlier file."""
    stream = io.StringIO()
    stream.write(f"# {first}\n")
    table = csv.writer(stream, lineterminator="\n")
    table.writerow(columns)
    table.writerows(rows)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(seal.sealed(stream.getvalue()))
    os.replace(temporary, path)
    return path


def run(folder, root=None):
    """Extract every described cell and drawn device in folder and rewrite both diffusion tables under cells/."""
    root = Path(root or project_root())
    cells = described_cells(root)
    drawn = drawn_sizes(cells)
    extracted, sides = extract([cell.name for cell in cells], folder, drawn)
    target = diffusion.folder(root)
    written = [
        write_table(target / diffusion.CELL_FILE,
                    f"generated by {GENERATOR} from magic's netlists of the kit's hd layouts; areas in um2, perimeters in um",
                    diffusion.CELL_COLUMNS, cell_rows(cells, extracted)),
        write_table(target / diffusion.DEVICE_FILE,
                    f"generated by {GENERATOR} from devices drawn by magic's generator and the hd layouts; "
                    "areas in um2, perimeters in um",
                    diffusion.DEVICE_COLUMNS, device_rows(sides, extracted)),
    ]
    for path in written:
        say(f"extract: wrote {path.relative_to(root)}")
    return written
