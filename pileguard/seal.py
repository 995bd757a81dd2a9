# End line of a written table
import hashlib
import re
import sys
from pathlib import Path

from .errors import ConfigError

# A table is read back only with its end line, which counts the lines above and holds their SHA-256, so that a
# table cut at any byte or edited after it was written is refused rather than read as a shorter or other table.
END = re.compile(r"# end of table, (\d+) lines above, sha256 ([0-9a-f]{64})\n")


class TableError(ConfigError):
    """A written table that is missing its end line, or whose bytes no longer match it."""


def sealed(text):
    """text, which must end with a line break, followed by its end line."""
    if not text.endswith("\n"):
        raise ValueError("a table to be sealed must end with a line break")
    data = text.encode()
    lines = data.count(b"\n")
    return text + f"# end of table, {lines} lines above, sha256 {hashlib.sha256(data).hexdigest()}\n"


def opened(path, advice):
    """The text of a sealed table without its end line; refused, with advice, unless the end line holds."""
    path = Path(path)
    data = path.read_bytes()
    if not data:
        raise TableError(f"{path} is empty; {advice}")

    # Take the last line whole, so that a table cut inside its end line or just before it is refused
    if not data.endswith(b"\n"):
        raise TableError(f"{path} does not end with a line break, so it was cut; {advice}")
    start = data.rfind(b"\n", 0, len(data) - 1) + 1
    match = END.fullmatch(data[start:].decode("ascii", errors="replace"))
    if not match:
        raise TableError(f"{path} lacks its end line, so it was cut or edited after it was written; {advice}")

    # Hold the lines above against the count and digest of the end line
    body = data[:start]
    if body.count(b"\n") != int(match[1]) or hashlib.sha256(body).hexdigest() != match[2]:
        raise TableError(f"{path} no longer matches the digest of its end line, so it was cut or edited after it "
                         f"was written; {advice}")
    try:
        return body.decode()
    except UnicodeDecodeError as error:
        raise TableError(f"{path} is not UTF-8 text ({error}); {advice}") from None


def main(argv=None):
    # Seal a table that a test case writes as text, in place
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m pileguard.seal TABLE.csv ...", file=sys.stderr)
        return 2
    for name in paths:
        path = Path(name)
        text = path.read_text()
        if text.splitlines() and END.fullmatch(text.splitlines(keepends=True)[-1]):
            print(f"seal: {path} already ends with an end line; remove it before sealing again", file=sys.stderr)
            return 2
        path.write_text(sealed(text))
        print(f"seal: {path} sealed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
