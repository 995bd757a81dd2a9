# Cell descriptions, generated subcircuits and Verilog
import itertools
import re
from dataclasses import dataclass, replace
from pathlib import Path

from . import diffusion, kit
from .config import ConfigError, project_root, read_toml

POWER = ("VGND", "VNB", "VPB", "VPWR")
CELL_KEYS = {"function", "pull_down", "pull_up", "output"}


class CellError(ConfigError):
    """A cell description that contradicts itself or the kit."""


# Series-parallel networks

def parse_network(text):
    """('pin', A), ('series', [...]) from the output to the rail, or ('parallel', [...])."""
    tokens = re.findall(r"[A-Za-z_]\w*|[()*+]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take(expected=None):
        nonlocal position
        token = peek()
        if token is None or (expected and token != expected):
            raise CellError(f"network {text!r}: expected {expected or 'a pin'} at token {position + 1}")
        position += 1
        return token

    def parallel():
        branches = [series()]
        while peek() == "+":
            take("+")
            branches.append(series())
        return branches[0] if len(branches) == 1 else ("parallel", branches)

    def series():
        parts = [factor()]
        while peek() == "*":
            take("*")
            parts.append(factor())
        return parts[0] if len(parts) == 1 else ("series", parts)

    def factor():
        token = take()
        if token == "(":
            inner = parallel()
            take(")")
            return inner
        if not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise CellError(f"network {text!r}: unexpected {token!r}")
        return ("pin", token)

    tree = parallel()
    if peek() is not None:
        raise CellError(f"network {text!r}: unexpected {peek()!r}")
    return tree


def dual(tree):
    kind, body = tree
    if kind == "pin":
        return tree
    return ("parallel" if kind == "series" else "series", [dual(part) for part in body])


def conducts(tree, levels, polarity):
    kind, body = tree
    if kind == "pin":
        return levels[body] == (1 if polarity == "n" else 0)
    parts = [conducts(part, levels, polarity) for part in body]
    return all(parts) if kind == "series" else any(parts)


def pins_of(tree):
    kind, body = tree
    if kind == "pin":
        return [body]
    return [pin for part in body for pin in pins_of(part)]


# Liberty functions

def parse_function(text):
    """A Liberty function as a nested tuple: ('pin', A), ('not', x), ('and'|'or'|'xor', [x, y, ...]), ('const', 0|1)."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]", text)
    if "".join(tokens) != re.sub(r"\s", "", text):
        raise CellError(f"function {text!r} holds a character that Liberty does not use")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise CellError(f"function {text!r} ends too early")
        position += 1
        return tokens[position - 1]

    def either():
        terms = [exclusive()]
        while peek() in ("|", "+"):
            take()
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def exclusive():
        terms = [both()]
        while peek() == "^":
            take()
            terms.append(both())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def both():
        terms = [unary()]
        while peek() in ("&", "*") or (peek() is not None and (peek() in "(!" or re.fullmatch(r"\w+", peek()))):
            if peek() in ("&", "*"):
                take()
            terms.append(unary())
        return terms[0] if len(terms) == 1 else ("and", terms)

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        value = primary()
        while peek() == "'":
            take()
            value = ("not", value)
        return value

    def primary():
        token = take()
        if token == "(":
            inner = either()
            if take() != ")":
                raise CellError(f"function {text!r}: unbalanced parenthesis")
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_]\w*", token):
            return ("pin", token)
        raise CellError(f"function {text!r}: unexpected {token!r}")

    tree = either()
    if peek() is not None:
        raise CellError(f"function {text!r}: unexpected {peek()!r}")
    return tree


def evaluate(tree, levels):
    kind, body = tree
    if kind == "pin":
        if body not in levels:
            raise CellError(f"function names pin {body}, which the cell lacks")
        return levels[body]
    if kind == "const":
        return body
    if kind == "not":
        return 1 - evaluate(body, levels)
    values = [evaluate(part, levels) for part in body]
    if kind == "and":
        return int(all(values))
    if kind == "or":
        return int(any(values))
    return sum(values) % 2


def verilog_expression(tree):
    kind, body = tree
    if kind == "pin":
        return body
    if kind == "const":
        return f"1'b{body}"
    if kind == "not":
        return f"~{verilog_expression(body)}"
    operator = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    return "(" + operator.join(verilog_expression(part) for part in body) + ")"


# Cells

@dataclass(frozen=True)
class Cell:
    name: str
    full: str
    function: str
    inputs: tuple
    output: str
    ports: tuple
    pull_down: tuple
    pull_up: tuple
    devices: tuple

    def vectors(self):
        """Every input state as a string of 0 and 1 in the order of inputs."""
        return ["".join(bits) for bits in itertools.product("01", repeat=len(self.inputs))]

    def levels(self, vector):
        return dict(zip(self.inputs, map(int, vector)))

    def output_level(self, vector):
        return evaluate(parse_function(self.function), self.levels(vector))

    def when(self, vector):
        return "&".join(pin if bit == "1" else f"!{pin}" for pin, bit in zip(self.inputs, vector))


def description_path(root=None):
    return Path(root or project_root()) / "cells" / f"{kit.LIBRARY}.toml"


def load_cells(names, root=None, geometry=True):
    """The described cells, each device with its extracted diffusion unless geometry is False."""
    path = description_path(root)
    table = read_toml(path)
    cells = []
    for name in names:
        if name not in table:
            raise CellError(f"cell {name!r} is not described in {path}")
        cells.append(make_cell(name, table[name], str(path), geometry, root))
    return cells


def make_cell(name, entry, source="cell description", geometry=True, root=None):
    unknown = set(entry) - CELL_KEYS
    if unknown:
        raise CellError(f"{source}: cell {name} has unknown key {sorted(unknown)[0]!r}")
    for key in ("function", "pull_down"):
        if key not in entry:
            raise CellError(f"{source}: cell {name} lacks {key!r}")
    reference = kit.kit_cell(name)
    output = entry.get("output", "Y")
    pull_down = parse_network(entry["pull_down"])
    pull_up = parse_network(entry["pull_up"]) if "pull_up" in entry else dual(pull_down)
    used = set(pins_of(pull_down))
    if set(pins_of(pull_up)) != used:
        raise CellError(f"{source}: cell {name} has pull-up and pull-down networks on different pins")
    for pin in sorted(used | {output}):
        if pin not in reference.ports:
            raise CellError(f"{source}: cell {name} names pin {pin}, which the kit's {reference.name} lacks")
    inputs = tuple(port for port in reference.ports if port in used)
    extra = set(reference.ports) - used - {output} - set(POWER)
    if extra:
        raise CellError(f"{source}: the kit's {reference.name} has pins {sorted(extra)} that the networks leave out")
    devices = build_devices(name, pull_down, pull_up, output, reference)
    if geometry:
        devices = with_geometry(name, devices, diffusion.cell_geometry(root))
    cell = Cell(name, reference.name, entry["function"], inputs, output, reference.ports, pull_down, pull_up, devices)
    check_function(cell)
    return cell


def kit_size(reference, polarity, pin):
    """Flavour, width and length of the kit's device on one input in one network."""
    found = {(device.model, device.w, device.l) for device in reference.devices
             if device.polarity == polarity and device.gate == pin}
    if len(found) != 1:
        raise CellError(f"the kit's {reference.name} has {len(found)} sizes of {polarity}fet on {pin}; the description cannot size it")
    return found.pop()


def build_devices(name, pull_down, pull_up, output, reference):
    devices = []
    counters = {"n": itertools.count(), "p": itertools.count()}
    nodes = {"n": itertools.count(1), "p": itertools.count(1)}

    def place(tree, upper, lower, polarity):
        kind, body = tree
        if kind == "pin":
            model, w, l = kit_size(reference, polarity, body)
            bulk = "VNB" if polarity == "n" else "VPB"
            label = f"X{polarity.upper()}{next(counters[polarity])}"
            devices.append(kit.Device(label, upper, body, lower, bulk, model, w, l))
        elif kind == "parallel":
            for part in body:
                place(part, upper, lower, polarity)
        else:
            joints = [upper] + [f"{polarity}{next(nodes[polarity])}" for _ in body[1:]] + [lower]
            for part, top, bottom in zip(body, joints, joints[1:]):
                place(part, top, bottom, polarity)

    # Both networks are laid from the output towards their rail
    place(pull_down, output, "VGND", "n")
    place(pull_up, output, "VPWR", "p")
    return tuple(devices)


def with_geometry(name, devices, table):
    """The devices with the extracted geometry of the table; a cell the table lacks keeps none."""
    given = {device for cell, device in table if cell == name}
    if not given:
        return devices
    names = {device.name for device in devices}
    if given != names:
        stale = sorted(given ^ names)[0]
        raise CellError(f"the diffusion table of {name} and its description disagree on device {stale}; "
                        f"run pileguard extract again")
    return tuple(replace(device, geometry=table[(name, device.name)]) for device in devices)


def check_function(cell):
    function = parse_function(cell.function)
    for vector in cell.vectors():
        levels = cell.levels(vector)
        down = conducts(cell.pull_down, levels, "n")
        up = conducts(cell.pull_up, levels, "p")
        if down == up:
            raise CellError(f"cell {cell.name}: at {vector} the pull-up and pull-down networks both {'conduct' if up else 'float'}")
        if evaluate(function, levels) != int(up):
            raise CellError(f"cell {cell.name}: function {cell.function} gives {evaluate(function, levels)} at {vector}, the networks give {int(up)}")


def subckt_text(cell):
    lines = [f"* {cell.full}, generated by pileguard from cells/{kit.LIBRARY}.toml",
             f".subckt {cell.full} {' '.join(cell.ports)}"]
    for device in cell.devices:
        if device.geometry is None:
            raise CellError(f"cell {cell.name} device {device.name} has no diffusion geometry; run pileguard extract "
                            f"to write it to cells/{diffusion.CELL_FILE}")
        lines.append(f"{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                     f"{device.model} w={device.w:g} l={device.l:g} {device.geometry.words()}")
    lines.append(f".ends {cell.full}")
    return "\n".join(lines) + "\n"


def verilog_text(cell):
    function = verilog_expression(parse_function(cell.function))
    ports = [*cell.inputs, cell.output]
    lines = [f"// {cell.full}, generated by pileguard from cells/{kit.LIBRARY}.toml",
             f"module {cell.full} ({', '.join(ports)});",
             *[f"  input {pin};" for pin in cell.inputs],
             f"  output {cell.output};",
             f"  assign {cell.output} = {function};",
             "endmodule"]
    return "\n".join(lines) + "\n"


def write_views(cells, netlists, models):
    """CELL.sp into the folder netlists and CELL.v into the folder models, for each cell."""
    written = []
    for cell in cells:
        for folder, text, suffix in ((netlists, subckt_text(cell), ".sp"), (models, verilog_text(cell), ".v")):
            path = Path(folder) / f"{cell.full}{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            written.append(path)
    return written


# Structural match against the kit

def device_graph(subckt):
    import networkx as nx

    graph = nx.Graph()
    for net in {net for device in subckt.devices for net in (device.drain, device.gate, device.source, device.bulk)}:
        graph.add_node(("net", net), label=net if net in subckt.ports else "internal")
    for device in subckt.devices:
        node = ("device", device.name)
        graph.add_node(node, label=(device.model, round(device.w, 6), round(device.l, 6)))
        roles = {}
        for role, net in (("sd", device.drain), ("g", device.gate), ("sd", device.source), ("b", device.bulk)):
            roles.setdefault(net, []).append(role)
        for net, names in roles.items():
            graph.add_edge(node, ("net", net), roles=tuple(sorted(names)))
    return graph


def same_label(first, second):
    return first["label"] == second["label"]


def same_roles(first, second):
    return first["roles"] == second["roles"]


def matches_kit(subckt, reference):
    """True when two subcircuits are the same transistors on the same nets, by kind, W, L and connectivity."""
    import networkx as nx

    if subckt.others or reference.others or set(subckt.ports) != set(reference.ports):
        return False
    return nx.is_isomorphic(device_graph(subckt), device_graph(reference), node_match=same_label, edge_match=same_roles)
