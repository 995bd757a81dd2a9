# Result cache keyed by deck content
import difflib
import hashlib
import json
import math
import os
import tempfile
from pathlib import Path

from .config import project_root
from .modelfile import ModelFileError, file_digest, reference, target


class CacheError(Exception):
    """A stale or unreadable entry, or a deck whose model files cannot be hashed."""


def cache_folder():
    folder = os.environ.get("PILEGUARD_CACHE")
    return Path(folder) if folder else project_root() / "build" / "cache"


def expanded(deck_text, folder=None, seen=None):
    """Deck text in which each .lib and .include line is followed by the digest of what it names.

    seen holds the digests already taken, for decks keyed together before any of them runs.
    """
    lines, seen = [], {} if seen is None else seen
    for line in deck_text.splitlines():
        lines.append(line)
        match = reference(line)
        if match:
            included, part = target(folder or project_root(), match)
            lines.append(f"* sha256 {file_digest(str(included), part, seen)}")
    return "\n".join(lines) + "\n"


def deck_key(deck_text, spiceinit, version, seen=None):
    try:
        text = expanded(deck_text, seen=seen)
    except ModelFileError as error:
        raise CacheError(str(error)) from None
    material = f"{version}\n--- spiceinit\n{spiceinit}\n--- deck\n{text}"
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
        found = self.read(key, deck_text)
        return None if found is None else found[0]

    def read(self, key, deck_text):
        """(values, failed) of an entry, None on a miss, where failed maps each block whose op failed to its reasons."""
        path = self.path(key)
        if not path.is_file():
            return None
        try:
            entry = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise CacheError(f"unreadable cache entry {path}: {error}") from None
        stored, values, failed = self.fields(path, entry)
        if stored != deck_text:
            first = next((f"-{old}\n+{new}" for old, new in zip(stored.splitlines(), deck_text.splitlines()) if old != new),
                         "\n".join(list(difflib.unified_diff(stored.splitlines(), deck_text.splitlines(), lineterm=""))[2:4]))
            raise CacheError(f"stale cache entry {path}: its deck differs from the requested deck, first at\n{first}")
        return values, failed

    @staticmethod
    def fields(path, entry):
        """The deck text, the values and the failed ops of an entry, each checked for its type."""
        if not isinstance(entry, dict) or not {"deck", "values"} <= set(entry) <= {"deck", "values", "failed"}:
            raise CacheError(f"unreadable cache entry {path}: it is not an object of deck and values")
        stored, values, failed = entry["deck"], entry["values"], entry.get("failed", {})
        if not isinstance(stored, str):
            raise CacheError(f"unreadable cache entry {path}: its deck is not text")
        if not isinstance(values, dict) or not (values or failed):
            raise CacheError(f"unreadable cache entry {path}: its values are not a table of names and numbers")
        if not isinstance(failed, dict) or ("failed" in entry and not failed) or not all(
                isinstance(name, str) and isinstance(reasons, list) and reasons and all(isinstance(r, str) for r in reasons)
                for name, reasons in failed.items()):
            raise CacheError(f"unreadable cache entry {path}: its failed ops are not a table of blocks and reasons")
        checked = {}
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CacheError(f"unreadable cache entry {path}: value {name} is {value!r}, not a finite number")
            checked[name] = float(value)
        return stored, checked, failed

    def put(self, key, deck_text, values, failed=None):
        """Write an entry under a temporary name and rename it, so an interrupted write leaves none.

        failed maps each block whose op failed to its reasons, so that a rerun solves those ops again alone from
        the cache without running the deck whole.
        """
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".", suffix=".part")
        entry = {"deck": deck_text, "values": values}
        if failed:
            entry["failed"] = failed
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump(entry, stream)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise
