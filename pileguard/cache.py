# Result cache keyed by deck content
import difflib
import hashlib
import json
import math
import os
import re
import tempfile
from pathlib import Path

from .config import project_root

INCLUDE = re.compile(r"""(?i)^\s*\.(lib|include|inc)\s+["']?([^"'\s]+)["']?(?:\s+(\S+))?""")


class CacheError(Exception):
    """A stale or unreadable entry, or a model file that cannot be hashed."""


def cache_folder():
    folder = os.environ.get("PILEGUARD_CACHE")
    return Path(folder) if folder else project_root() / "build" / "cache"


def reference(line):
    """The match of a line that names another file; a one-word .lib line opens a section and names none."""
    match = INCLUDE.match(line)
    if match and match[1].lower() == "lib" and not match[3]:
        return None
    return match


def section_lines(text, section):
    match = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text)
    if not match:
        raise CacheError(f"no section {section}")
    return match[1].splitlines()


def model_lines(path, section=None):
    """The bytes of a model file and the lines of it, or of its named section, that may include other files."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError:
        raise CacheError(f"model file not found: {path}") from None
    text = data.decode(errors="replace")
    if section is None:
        return data, text.splitlines()
    try:
        return data, section_lines(text, section)
    except CacheError:
        raise CacheError(f"{path} has no section {section}") from None


def target(folder, match):
    """The file that a .lib or .include line names, and the section of a .lib line."""
    return (Path(folder) / match[2]).resolve(), (match[3] if match[1].lower() == "lib" else None)


def file_digest(path, section=None, seen=None):
    """SHA-256 of a model file's content and of every file that it, or its named section, includes."""
    # Memoize within one deck only, so that a file edited between two decks is read again
    seen = {} if seen is None else seen
    if (path, section) in seen:
        if seen[path, section] is None:
            raise CacheError(f"model file {path} includes itself")
        return seen[path, section]
    seen[path, section] = None
    data, lines = model_lines(path, section)
    digest = hashlib.sha256(data)
    for line in lines:
        match = reference(line)
        if match:
            included, part = target(Path(path).parent, match)
            digest.update(f"\n{match[2]} {part or ''} {file_digest(str(included), part, seen)}".encode())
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


def expanded(deck_text, folder=None):
    """Deck text in which each .lib and .include line is followed by the digest of what it names."""
    lines, seen = [], {}
    for line in deck_text.splitlines():
        lines.append(line)
        match = reference(line)
        if match:
            included, part = target(folder or project_root(), match)
            lines.append(f"* sha256 {file_digest(str(included), part, seen)}")
    return "\n".join(lines) + "\n"


def deck_key(deck_text, spiceinit, version):
    material = f"{version}\n--- spiceinit\n{spiceinit}\n--- deck\n{expanded(deck_text)}"
    return hashlib.sha256(material.encode()).hexdigest()


class Cache:
    def __init__(self, folder=None):
        self.folder = Path(folder) if folder else cache_folder()

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def check(self):
        """Refuse a cache folder that cannot be made or written, before any deck runs."""
        try:
            self.folder.mkdir(parents=True, exist_ok=True)
            handle, probe = tempfile.mkstemp(dir=self.folder, prefix=".", suffix=".probe")
            os.close(handle)
            os.unlink(probe)
        except OSError as error:
            raise CacheError(f"cache folder {self.folder} cannot be written: {error.strerror or error}") from None

    def get(self, key, deck_text):
        """Stored values, None on a miss; a damaged entry, or a stored deck unlike the requested one, stops the run."""
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise CacheError(f"unreadable cache entry {path}: {error}") from None
        stored, values = self.fields(path, entry)
        if stored != deck_text:
            first = next((f"-{old}\n+{new}" for old, new in zip(stored.splitlines(), deck_text.splitlines()) if old != new),
                         "\n".join(list(difflib.unified_diff(stored.splitlines(), deck_text.splitlines(), lineterm=""))[2:4]))
            raise CacheError(f"stale cache entry {path}: its deck differs from the requested deck, first at\n{first}")
        return values

    @staticmethod
    def fields(path, entry):
        """The deck text and the values of an entry, each checked for its type."""
        if not isinstance(entry, dict) or set(entry) != {"deck", "values"}:
            raise CacheError(f"unreadable cache entry {path}: it is not an object of deck and values")
        stored, values = entry["deck"], entry["values"]
        if not isinstance(stored, str):
            raise CacheError(f"unreadable cache entry {path}: its deck is not text")
        if not isinstance(values, dict) or not values:
            raise CacheError(f"unreadable cache entry {path}: its values are not a table of names and numbers")
        checked = {}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CacheError(f"unreadable cache entry {path}: value {name} is {value!r}, not a finite number")
            checked[name] = float(value)
        return stored, checked

    def put(self, key, deck_text, values):
        """Write an entry under a temporary name and rename it, so an interrupted write leaves none."""
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=".part")
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump({"deck": deck_text, "values": values}, stream)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
