# SPICE deck templates
import re
import string
from dataclasses import dataclass
from importlib import resources


@dataclass(frozen=True)
class Deck:
    """Deck text, the keys of every pg line that its log must hold, and the .spiceinit text it runs under."""
    name: str
    text: str
    expected: tuple
    init: str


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


def control(points, instances):
    """Control lines that set each operating point, run op and print every probe of every instance.

    An instance needs a label and probes, a map of quantity to ngspice expression. The key of a value is
    LABEL_QUANTITY_pINDEX, INDEX counting the points in order.
    """
    lines = []
    for index, (temp, supply) in enumerate(points):
        lines += [f"* p{index}: {temp:g} C, {supply:g} V", f"option temp={number(temp)}",
                  f"alter vsup dc={number(supply)}", "op"]
        for instance in instances:
            for quantity, expression in instance.probes.items():
                lines += printed(f"{instance.label}_{quantity}_p{index}", expression)
    return lines


def legend(points):
    return "\n".join(f"* p{index}: {temp:g} C, {supply:g} V" for index, (temp, supply) in enumerate(points))
