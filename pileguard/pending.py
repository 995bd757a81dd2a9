# Listed misses against signoff/pending
import re
import sys
from pathlib import Path

ROW = re.compile(r"(\S+)\s+(\S.*)")


def read(path):
    """{key: reason} of a pending list or a misses file, refusing a row without a reason or a key given twice."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path}, line {number}: a row is a key and its reason, not {line!r}")
        if match[1] in rows:
            raise ValueError(f"{path}, line {number}: {match[1]} stands twice")
        rows[match[1]] = match[2]
    return rows


def compare(found, listed, prefix):
    """Keys found but not listed, and keys under prefix listed but not found."""
    if not prefix:
        raise ValueError("a prefix is needed, so that other rows of the list stay out of the comparison")
    unlisted = sorted(key for key in found if key not in listed)
    stale = sorted(key for key in listed if key.startswith(prefix) and key not in found)
    return unlisted, stale


def main(argv=None):
    """pending MISSES LIST PREFIX: exit 1 unless the misses found are exactly the rows of the list under PREFIX."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python -m pileguard.pending MISSES LIST PREFIX", file=sys.stderr)
        return 2
    misses, pending, prefix = argv
    try:
        found, listed = read(misses), read(pending)
        outside = sorted(key for key in found if not key.startswith(prefix))
        if outside:
            raise ValueError(f"{misses} holds {outside[0]}, which is not under {prefix}")
        unlisted, stale = compare(found, listed, prefix)
    except (OSError, ValueError) as error:
        print(f"pending: error: {error}", file=sys.stderr)
        return 2
    for key in unlisted:
        print(f"pending: {key} is missed and not listed in {pending}: {found[key]}", file=sys.stderr)
    for key in stale:
        print(f"pending: {key} is listed in {pending}, but nothing under it was missed", file=sys.stderr)
    print(f"pending: {len(found)} misses under {prefix}, {len(found) - len(unlisted)} of them listed, {len(stale)} stale rows")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())
