# Deck geometry scan
import re

from .modelfile import reference, target

GEOMETRY = ("ad", "as", "pd", "ps")
# A name=value pair, its value a braced or quoted expression or one word
PAIR = re.compile(r"""([^\s=]+)\s*=\s*(\{[^}]*\}|'[^']*'|"[^"]*"|\S+)""")
WORD = re.compile(r"""\{[^}]*\}|'[^']*'|"[^"]*"|[^\s=]+""")
INLINE_COMMENT = re.compile(r"\s\$.*|;.*|\s//.*")
# A transistor of the kit, but not a diode whose name ends in defet (the extended-drain fet's parasitics)
FET_MODEL = re.compile(r"(?i)sky130_fd_pr__(?:esd_)?[np]fet_")
# Reasons of each included file already scanned, by path, modification time and size
SCANNED = {}


def statements(text):
    """(line number, text) of each netlist statement, continuation lines joined to the line they continue.

    Comments and blank lines may sit between a line and its continuation, and the .control block and whatever
    follows .end are not netlist.
    """
    joined = []
    control = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        keyword = stripped.split()[0].lower()
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
            continue
        if keyword == ".end":
            break
        body = INLINE_COMMENT.sub("", stripped)
        if body.startswith("+") and joined:
            joined[-1][1] += " " + body[1:]
        else:
            joined.append([number, body])
    return [tuple(entry) for entry in joined]


def fields(statement):
    """The model name and the parameter names of an instance statement."""
    names = set()
    words = []
    position = 0
    while position < len(statement):
        pair = PAIR.match(statement, position)
        if pair:
            names.add(pair[1].lower())
            position = pair.end()
            continue
        word = WORD.match(statement, position)
        if word:
            words.append(word[0])
            position = word.end()
        else:
            position += 1
    return (words[-1] if len(words) > 1 else None), names


def device_gaps(statement):
    """The geometry values that a fet device statement lacks, or None for any other statement."""
    first = statement.split()[0].lower()
    if first[0] not in "xm":
        return None
    model, names = fields(statement)
    if model is None:
        return None
    if not FET_MODEL.match(model):
        return None
    return [name for name in GEOMETRY if name not in names]


def included(statement, folder):
    """The file that an .include line names; a .lib line is not followed."""
    match = reference(statement)
    if not match or match["kind"].lower() == "lib":
        return None
    return target(folder, match)[0]


def problems(text, source, folder, chain=()):
    """One reason for each device statement without its geometry in text and in every file that it includes.

    chain holds the files that include text, so that a file including itself is read once.
    """
    reasons = []
    for number, statement in statements(text):
        gaps = device_gaps(statement)
        if gaps:
            reasons.append(f"{source} line {number}: device {statement.split()[0]} has no {', '.join(gaps)} "
                           f"({statement[:100]})")
        path = included(statement, folder)
        if path is None or path in chain:
            continue

        # Read the include as ngspice would, without decoding errors
        try:
            stamp = path.stat()
            known = SCANNED.get((path, stamp.st_mtime_ns, stamp.st_size))
            content = None if known is not None else path.read_bytes().decode(errors="replace")
        except OSError as error:
            reasons.append(f"{source} line {number}: include {path} cannot be read ({error.strerror or error})")
            continue

        # Scan an unchanged file once a process, since every deck includes the kit's models
        if known is None:
            known = problems(content, path, path.parent, (*chain, path))
            SCANNED[(path, stamp.st_mtime_ns, stamp.st_size)] = known
        reasons += known
    return reasons
