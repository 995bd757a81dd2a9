# SPICE deck templates
import re
import string
from dataclasses import dataclass
from importlib import resources


@dataclass(frozen=True)
class Deck:
    """Deck text and the keys of every pg line that its log must hold."""
    name: str
    text: str
    expected: tuple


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
