# Model library walker
import hashlib
import re
from pathlib import Path

from .errors import ConfigError

INCLUDE = re.compile(r"""(?i)^\s*\.(?P<kind>lib|include|inc)\s+(?:"(?P<double>[^"]+)"|'(?P<single>[^']+)'|(?P<bare>[^"'\s]+))"""
                     r"""(?:\s+(?P<section>\S+))?""")


class ModelFileError(ConfigError):
    """A model file that cannot be read or hashed, or that lacks the named section."""


def reference(line):
    """The match of a line that names another file; a one-word .lib line opens a section and names none."""
    match = INCLUDE.match(line)
    if match and match["kind"].lower() == "lib" and not match["section"]:
        return None
    return match


def section_lines(text, section):
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if not match:
        raise ModelFileError(f"no section {section}")
    return match[1].splitlines()


def model_lines(path, section=None):
    """The bytes of a model file and the lines of it, or of its named section, that may include other files."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError:
        raise ModelFileError(f"model file not found: {path}") from None
    text = data.decode(errors="replace")
    if section is None:
        return data, text.splitlines()
    try:
        return data, section_lines(text, section)
    except ModelFileError:
        raise ModelFileError(f"{path} has no section {section}") from None


def named(match):
    """The path as a .lib or .include line writes it, without its quotes."""
    return match["double"] or match["single"] or match["bare"]


def target(folder, match):
    """The file that a .lib or .include line names, and the section of a .lib line."""
    return ((Path(folder) / Path(named(match)).expanduser()).resolve(),
            match["section"] if match["kind"].lower() == "lib" else None)


def file_digest(path, section=None, seen=None):
    """SHA-256 of a model file's content and of every file that it, or its named section, includes."""
    # Memoize within one seen only (one deck, or the decks of one pool run), so that a file edited later is read again
    seen = {} if seen is None else seen
    if (path, section) in seen:
        if seen[path, section] is None:
            raise ModelFileError(f"model file {path} includes itself")
        return seen[path, section]
    seen[path, section] = None
    data, lines = model_lines(path, section)
    digest = hashlib.sha256(data)
    for line in lines:
        match = reference(line)
        if match:
            included, part = target(Path(path).parent, match)
            digest.update(f"\n{named(match)} {part or ''} {file_digest(str(included), part, seen)}".encode())
    seen[str(path), section] = digest.hexdigest()
    return seen[str(path), section]


def subckt_names(path, section=None, seen=None):
    """Names of every .subckt that a model file, or its named section, defines directly or through its includes."""
    seen = set() if seen is None else seen
    if (str(path), section) in seen:
        return set()
    seen.add((str(path), section))
    names = set()
    for line in model_lines(path, section)[1]:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
        match = reference(line)
        if match:
            names |= subckt_names(*target(Path(path).parent, match), seen)
    return names


def undefined(path, sections, models):
    """(section, model) of each model that a section of the model file does not define, in the order given."""
    missing = []
    for section in sections:
        defined = subckt_names(path, section)
        missing += [(section, model) for model in models if model.lower() not in defined]
    return missing



# Statements that would end or steer the deck that carries a section
CONTROL = re.compile(r"(?i)^\.(control|endc|end|endl|lib|options?|temp|include|inc)\b")
SAFE_PATH = re.compile(r"[^\s\"'{};$]+")


def section_text(path, section):
    """The lines of a model file's named section, each file that it names given by its resolved path, for a deck to
    carry in place of a .lib line.

    ngspice reads every section of the combined library to find one .lib section, about 10 s a deck, while the same
    lines written out take under a second. A line that would end or steer the deck (.control, .end, .options, .temp,
    an unmatched .lib or .endl) is refused, as is a path that a deck could not carry.
    """
    folder = Path(path).resolve().parent
    lines = [f"* section {section} of {Path(path).resolve()}, written out"]
    for line in model_lines(path, section)[1]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = reference(stripped)
        if match:
            included, part = target(folder, match)
            if not SAFE_PATH.fullmatch(str(included)):
                raise ModelFileError(f"section {section} of {path} names {stripped[:80]!r}, a path that a deck cannot carry")
            lines.append(f".lib {included} {part}" if part else f".include {included}")
        elif CONTROL.match(stripped):
            raise ModelFileError(f"section {section} of {path} holds {stripped[:80]!r}, which would steer the deck "
                                 "that carries it")
        else:
            lines.append(line.rstrip())
    return "\n".join(lines)
