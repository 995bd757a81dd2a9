# User-guide tables of the diff pairs
import argparse
import re
import sys
from pathlib import Path

import pandas as pd

from . import diff, results, seal

HEADING = re.compile(r"^pileguard diff, before (\S+) \(sha256 ([0-9a-f]{64})\), after (\S+) \(sha256 ([0-9a-f]{64})\)$")
SUMMARY = re.compile(r"^diff: \d+ quantities compared, .* (\d+\.\d) s$")
SHOWN = 5
TEXT = ("vector", "subject", "picked_before", "picked_after", "section_before", "section_after", "section")


class PageError(ValueError):
    """A pair folder whose report or tables cannot be read."""


def read_table(path, columns):
    """A table of the diff, refused when it is missing or lacks one of columns."""
    try:
        return results.read_rows(path, columns, text=TEXT, advice="run the pair again")
    except FileNotFoundError:
        raise PageError(f"{path} is missing; run the pair again") from None
    except seal.TableError as error:
        raise PageError(str(error)) from None


def read_pair(folder):
    """The heading lines, the run time and the compared and unmatched tables of one pair's build/diff copy."""
    folder = Path(folder)
    report = folder / "report.txt"
    if not report.is_file():
        raise PageError(f"{report} is missing; run the pair again")
    lines = report.read_text().splitlines()
    match = HEADING.match(lines[0]) if lines else None
    if not match:
        raise PageError(f"{report}: the first line is not a diff heading")
    heading = []
    for line in lines[1:]:
        if not line:
            break
        heading.append(line)
    summary = next((line for line in reversed(lines) if line.startswith("diff: ")), "")
    if not SUMMARY.match(summary):
        raise PageError(f"{report}: no summary line")
    compared = read_table(folder / "compared.csv", diff.COMPARED_COLUMNS)
    compared["moved"] = compared["moved"].map({"True": True, "False": False, True: True, False: False})
    if compared["moved"].isna().any():
        raise PageError(f"{folder / 'compared.csv'}: a moved flag is neither True nor False")
    for column in ("before", "after", "change", "over", "supply_before_v", "supply_after_v", "temp_before_c",
                   "temp_after_c"):
        compared[column] = pd.to_numeric(compared[column], errors="raise")
    unmatched = read_table(folder / "unpaired.csv", diff.UNMATCHED_COLUMNS)
    return match.groups(), heading, summary, diff.Diff(compared, unmatched)


def table(header, rows):
    """A simple reStructuredText table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def point(row, side):
    return f"{row[f'section_{side}']}, {row[f'supply_{side}_v']:.2f} V, {row[f'temp_{side}_c']:g} C"


def failed_section(folder):
    """The section of a pair whose diff stopped with status 2, from the error it printed."""
    before, _, after = Path(folder).name.partition("--")
    if not before or not after:
        raise PageError(f"{folder}: the folder is not named BEFORE--AFTER")
    error = [line for line in (Path(folder) / "failed.txt").read_text().splitlines() if line.strip()]
    if not error:
        raise PageError(f"{folder}/failed.txt holds no error")
    title = f"``{before}`` against ``{after}``"
    return [title, "-" * len(title), "", f"The diff of ``configs/diff/{before}.toml`` against "
            f"``configs/diff/{after}.toml`` stopped with status 2 and compared nothing. It printed:", "", "::", "",
            *[f"    {line}" for line in error], ""]


def section(folder):
    if (Path(folder) / "failed.txt").is_file():
        return failed_section(folder)
    (before, before_digest, after, after_digest), heading, summary, result = read_pair(folder)
    title = f"``{Path(before).stem}`` against ``{Path(after).stem}``"
    lines = [title, "-" * len(title), "",
             f"Before ``{before}`` (configuration sha256 ``{before_digest[:16]}``), after ``{after}`` "
             f"(``{after_digest[:16]}``). The report said:", "", "::", ""]
    lines += [f"    {line}" for line in heading] + [f"    {summary}", ""]

    # Counts by study and class
    rows = []
    for name, study in diff.STUDIES.items():
        rows += [(name, *counts) for counts in diff.counts(result, study)]
    lines += table(("study", "class", "compared", "moved", "below resolution", "unpaired", "duplicate"), rows) + [""]

    # The largest moves, in multiples of their limits
    moved = result.moved()
    if moved.empty:
        lines += ["Nothing moved past the [diff] tolerances.", ""]
        return lines
    lines += [f"The {min(SHOWN, len(moved))} largest moves, measured in multiples of their limits:", ""]
    shown = []
    for _, row in diff.largest(moved, SHOWN).iterrows():
        at = point(row, "before")
        if point(row, "after") != at:
            at += f" to {point(row, 'after')}"
        vector = "" if row["vector"] == "-" else row["vector"]
        shown.append((row["subject"], vector, row["quantity"], at, diff.shown(row["before"], row["class"]),
                      diff.shown(row["after"], row["class"]), diff.change_text(row["change"], row["change_unit"]),
                      f"{row['over']:.3g}"))
    lines += table(("subject", "vector", "quantity", "point", "before", "after", "change", "times limit"), shown)
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pileguard.diffdoc",
                                     description="reStructuredText tables of diff pair folders, on standard output")
    parser.add_argument("--run", required=True, help="the run that made the folders, named on the page")
    parser.add_argument("folders", nargs="+", help="copies of build/diff, one per pair")
    arguments = parser.parse_args(argv)
    lines = [f".. Generated by pileguard/diffdoc.py from {arguments.run}; do not edit.", "",
             f"These tables were made by {arguments.run}.", ""]
    try:
        for folder in arguments.folders:
            lines += section(folder)
    except (PageError, ValueError, KeyError) as error:
        print(f"pileguard.diffdoc: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write("\n".join(lines).rstrip() + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
