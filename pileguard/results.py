# Long results table
import functools
import io
import math
from pathlib import Path

import pandas as pd

from . import seal

COLUMNS = ["study", "subject", "vector", "section", "supply_v", "temp_c", "quantity", "value", "class", "resolution"]
CLASSES = {"i": "current", "p": "power", "v": "voltage", "c": "capacitance"}
# Resolution of a value: judged and above the solver's resolution, judged and below it, or not judged
RESOLVED, BELOW, UNJUDGED = "resolved", "below", "-"
ADVICE = "run the study that wrote it again"


@functools.lru_cache(maxsize=None)
def quantity_class(quantity):
    if quantity in ("xs", "s_n") or quantity.startswith(("xs_", "s_")):
        return "ratio"
    prefix = quantity.split("_", 1)[0]
    if prefix not in CLASSES:
        raise ValueError(f"quantity {quantity!r} has no class")
    return CLASSES[prefix]


def row(study, subject, vector, section, supply, temp, quantity, value, resolution=UNJUDGED):
    """One row of the long table. Only a value below resolution may be NaN, for a ratio that was not formed."""
    if resolution not in (RESOLVED, BELOW, UNJUDGED):
        raise ValueError(f"resolution {resolution!r} of {quantity} is not one of {RESOLVED}, {BELOW} or {UNJUDGED}")
    if not math.isfinite(value) and resolution != BELOW:
        raise ValueError(f"{quantity} of {subject} is {value!r}; only a value below resolution may be left unformed")
    return {"study": study, "subject": subject, "vector": vector, "section": section, "supply_v": float(supply),
            "temp_c": float(temp), "quantity": quantity, "value": float(value), "class": quantity_class(quantity),
            "resolution": resolution}


def table(rows):
    frame = pd.DataFrame(rows, columns=COLUMNS)
    frame["vector"] = frame["vector"].astype(str)
    return frame


def write(frame, path, header=()):
    """The long table as CSV, after one '# ' comment line for each entry of header."""
    return write_rows(frame, path, header, COLUMNS)


def write_rows(frame, path, header=(), columns=None):
    """Any table as CSV after its '# ' header lines, in the order of columns where they are given, sealed by its
    end line."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    stream = io.StringIO()
    for line in header:
        if "\n" in line:
            raise ValueError(f"a header line of {path.name} holds a line break")
        stream.write(f"# {line}\n")
    frame.to_csv(stream, index=False, columns=columns, lineterminator="\n")
    path.write_text(seal.sealed(stream.getvalue()))
    return path


def read(path, advice=ADVICE):
    """The long table of a CSV written by write; its header lines are in frame.attrs['header']."""
    return read_rows(path, COLUMNS, text=("vector", "subject", "section", "resolution"), advice=advice)


def read_rows(path, columns, text=(), advice=ADVICE):
    """Any table written by write_rows, refused when it is cut or edited, or lacks one of columns; the columns of
    text are read as text, an empty cell as the empty string."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"table not found: {path}; run the study first")
    lines = seal.opened(path, advice).splitlines(keepends=True)
    header = []
    while lines and lines[0].startswith("# "):
        header.append(lines.pop(0)[2:].rstrip("\n"))
    if not lines:
        raise seal.TableError(f"{path} holds no column line; {advice}")
    try:
        frame = pd.read_csv(io.StringIO("".join(lines)), dtype={column: str for column in text}, low_memory=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, ValueError) as error:
        raise seal.TableError(f"{path} cannot be read as CSV ({error}); {advice}") from None
    missing = set(columns) - set(frame.columns)
    if missing:
        raise seal.TableError(f"{path} lacks columns {sorted(missing)}; {advice}")
    for column in text:
        if column in frame.columns:
            frame[column] = frame[column].fillna("")
    frame.attrs["header"] = header
    return frame
