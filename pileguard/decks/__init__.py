# SPICE deck templates
import re
import string
from dataclasses import dataclass
from importlib import resources


# Expressions in one print command; a long control line is split
PRINT_WIDTH = 40
KEY = re.compile(r"[a-z][a-z0-9_]*")
PROBE = re.compile(r"[^\s=\"';]+")


@dataclass(frozen=True)
class Deck:
    """Deck text, the keys of every value that its log must hold, and the .spiceinit text it runs under.

    blocks holds (NAME, ((KEY, EXPRESSION), ...)) for each block of values that one print command writes.
    """
    name: str
    text: str
    expected: tuple
    init: str
    blocks: tuple = ()


def template(name):
    return string.Template(resources.files(__package__).joinpath(f"{name}.sp").read_text())


def render(name, **slots):
    try:
        return template(name).substitute(**slots)
    except KeyError as error:
        raise ValueError(f"deck template {name} has no value for slot {error}") from None


def printed(key, expression):
    """Control lines that print one value as 'pg KEY = VALUE'."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", key):
        raise ValueError(f"deck key {key!r} is not a plain lower-case name")
    return [f"let {key} = {expression}", 'echo -n "pg "', f"print {key}"]


def number(value):
    return f"{value:.10g}"


def block(name, probes):
    """Control lines that print a block of values, each as 'EXPRESSION = VALUE', between 'pg block NAME' and
    'pg end NAME', and the block as Deck.blocks holds it.

    One print command of many expressions takes a small part of the time of a let and a print for each value.
    """
    if not KEY.fullmatch(name):
        raise ValueError(f"block name {name!r} is not a plain lower-case name")
    probes = tuple(probes)
    for key, expression in probes:
        if not KEY.fullmatch(key):
            raise ValueError(f"deck key {key!r} is not a plain lower-case name")
        if not PROBE.fullmatch(expression):
            raise ValueError(f"probe {expression!r} of {key} is not one word without '=' or a quote")
    lines = [f'echo "pg block {name}"']
    for start in range(0, len(probes), PRINT_WIDTH):
        lines.append("print " + " ".join(expression for _, expression in probes[start:start + PRINT_WIDTH]))
    lines.append(f'echo "pg end {name}"')

    # Drop the plot of this op, because ngspice slows with every plot that it keeps
    lines.append("destroy all")
    return lines, (name, probes)


def control(points, instances):
    """Control lines that set each operating point, run op and print every probe of every instance, and the
    blocks of the deck.

    An instance needs a label and probes, a map of quantity to ngspice expression. The key of a value is
    LABEL_QUANTITY_pINDEX, INDEX counting the points in order.
    """
    lines, blocks = [], []
    for index, (temp, supply) in enumerate(points):
        lines += [f"* p{index}: {temp:g} C, {supply:g} V", f"option temp={number(temp)}",
                  f"alter vsup dc={number(supply)}", "op"]
        probes = [(f"{instance.label}_{quantity}_p{index}", expression)
                  for instance in instances for quantity, expression in instance.probes.items()]
        printing, printed_block = block(f"p{index}", probes)
        lines += printing
        blocks.append(printed_block)
    return lines, tuple(blocks)


def block_keys(blocks):
    """Every key of the blocks, in print order."""
    return tuple(key for _, probes in blocks for key, _ in probes)


def legend(points):
    return "\n".join(f"* p{index}: {temp:g} C, {supply:g} V" for index, (temp, supply) in enumerate(points))
