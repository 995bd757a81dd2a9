# SPICE deck templates
import re
import string
from dataclasses import dataclass
from importlib import resources

from ..modelfile import section_text


# Expressions in one print command; a long control line is split
PRINT_WIDTH = 40
# Factors on the deck's gmin and itl1 at which a failed op is solved again alone, in turn. The first keeps the
# deck's own options, the second gives an op that ran out of direct iterations ten times as many, and the last two
# take gmin ten and a hundred times smaller as well.
RETRIES = ((1, 1), (1, 10), (0.1, 10), (0.01, 10))
# ngspice's own itl1, for a deck whose options leave it out
ITL1 = 100
OPTIONS_LINE = re.compile(r"(?im)^\.options?\b.*$")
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
    # Write the model section out, which ngspice reads in a small part of the time of its .lib line
    if "model_file" in slots:
        slots["models"] = section_text(slots["model_file"], slots["section"])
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
    """Control lines that run op and print a block of values, each as 'EXPRESSION = VALUE', between 'pg block NAME'
    and 'pg end NAME', and the block as Deck.blocks holds it.

    The line 'pg op NAME' before the op ties every note that the op prints to its block, so that a block whose op
    failed can be solved again alone. One print command of many expressions takes a small part of the time of a
    let and a print for each value.
    """
    if not KEY.fullmatch(name):
        raise ValueError(f"block name {name!r} is not a plain lower-case name")
    probes = tuple(probes)
    for key, expression in probes:
        if not KEY.fullmatch(key):
            raise ValueError(f"deck key {key!r} is not a plain lower-case name")
        if not PROBE.fullmatch(expression):
            raise ValueError(f"probe {expression!r} of {key} is not one word without '=' or a quote")
    lines = [f'echo "pg op {name}"', "op", f'echo "pg block {name}"']
    for start in range(0, len(probes), PRINT_WIDTH):
        lines.append("print " + " ".join(expression for _, expression in probes[start:start + PRINT_WIDTH]))
    lines.append(f'echo "pg end {name}"')

    # Drop the plot of this op, because ngspice slows with every plot that it keeps
    lines.append("destroy all")
    return lines, (name, probes)


def control(points, instances):
    """Control lines that set each operating point, run op there and print every probe of every instance, and the
    blocks of the deck.

    An instance needs a label and probes, a map of quantity to ngspice expression. The key of a value is
    LABEL_QUANTITY_pINDEX, INDEX counting the points in order.
    """
    lines, blocks = [], []
    for index, (temp, supply) in enumerate(points):
        lines += [f"* p{index}: {temp:g} C, {supply:g} V", f"option temp={number(temp)}",
                  f"alter vsup dc={number(supply)}"]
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


def deck_option(text, name):
    """The value of one option on a deck's own .options lines, None where they leave it out."""
    from ..kit import spice_number

    found = [match[1] for line in OPTIONS_LINE.findall(text)
             for match in re.finditer(rf"(?i)\b{name}=(\S+)", line)]
    if len(found) > 1:
        raise ValueError(f"the deck sets {name} more than once")
    return spice_number(found[0]) if found else None


def retry_options(level, gmin, itl1):
    """The options that retry level (1 to len(RETRIES)) sets, from the deck's gmin and itl1; none at level 1."""
    gmin_factor, itl1_factor = RETRIES[level - 1]
    if level == 1:
        return {}
    if gmin is None:
        raise ValueError("a deck whose options set no gmin cannot be solved again at a smaller gmin")
    return {"gmin": f"{gmin * gmin_factor:.3g}".replace("e-0", "e-"), "itl1": str(int((itl1 or ITL1) * itl1_factor))}


def retried(deck, names, options=None, level=1):
    """The deck with the ops of the blocks in names alone, each still set up by every alter before it, and the
    options in options set.

    Each option replaces its value on the deck's own .options line, or is added to it, or goes on a line of its own
    before the control block where the deck takes its options from an included file, since ngspice takes the last
    value that it reads.
    """
    names = set(names)
    unknown = names - {name for name, _ in deck.blocks}
    if unknown:
        raise ValueError(f"deck {deck.name} has no block {sorted(unknown)[0]}")
    head, separator, rest = deck.text.partition("\n.control\n")
    if not separator:
        raise ValueError(f"deck {deck.name} has no control block")
    control, ending, tail = rest.partition("\n.endc")
    lines, kept, skipping = [], [], None
    for line in control.splitlines():
        marker = re.fullmatch(r'echo "pg op ([a-z][a-z0-9_]*)"', line)
        if marker and marker[1] not in names:
            skipping = marker[1]
        if skipping is None:
            lines.append(line)
        elif line == "destroy all":
            skipping = None
        if marker and marker[1] in names:
            kept.append(marker[1])
    if sorted(kept) != sorted(names):
        raise ValueError(f"deck {deck.name} does not run the op of every block it is asked to solve again")

    # Set the options on the deck's own line, or after every included file
    for name, value in (options or {}).items():
        own = OPTIONS_LINE.search(head)
        if own is None:
            head += f"\n.options {name}={value}"
        elif re.search(rf"(?i)\b{name}=\S+", own[0]):
            head = head[:own.start()] + re.sub(rf"(?i)\b{name}=\S+", f"{name}={value}", own[0]) + head[own.end():]
        else:
            head = head[:own.start()] + f"{own[0]} {name}={value}" + head[own.end():]
    blocks = tuple(entry for entry in deck.blocks if entry[0] in names)
    text = f"{head}{separator}" + "\n".join(lines) + f"{ending}{tail}"
    return Deck(f"{deck.name}-retry{level}", text, block_keys(blocks), deck.init, blocks)


def described(options):
    """Retry options as a report names them."""
    return " ".join(f"{name}={value}" for name, value in options.items()) or "the deck's own options"
