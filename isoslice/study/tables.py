import csv
import math
from pathlib import Path

BOOLEAN = {"True": True, "False": False}
TEXT = {"corner", "header_body", "mp_body", "junctions", "run", "status", "where", "netlist", "load", "edge",
        "start", "kind", "bench", "note"}


class TableError(Exception):
    pass


def typed(value, column):
    if column in TEXT:
        return value
    if value == "":
        return None
    if value in BOOLEAN:
        return BOOLEAN[value]
    try:
        number = float(value)
    except ValueError:
        return value
    if not math.isfinite(number):
        raise TableError(f"{column} holds {value}")
    return number


def read_rows(path, required):
    """Rows of a study CSV with numbers, booleans and empty cells (None) restored."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in required if column not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path.name} lacks {', '.join(missing)}")
        rows = [{key: typed(value, key) for key, value in row.items()} for row in reader]
    if not rows:
        raise TableError(f"{path.name} has no rows")
    return rows


def rst_table(header, rows):
    """A reStructuredText grid-free simple table."""
    cells = [list(map(str, header))] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def engineering(value, unit, digits=3):
    """A value with an SI prefix (2.3 pA), or a dash for none."""
    if value is None:
        return "-"
    if value == 0:
        return f"0 {unit}"
    prefixes = [(1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, "")]
    scale, prefix = prefixes[0]
    for candidate, name in prefixes:
        if abs(value) >= candidate:
            scale, prefix = candidate, name
    return f"{value / scale:.{digits}g} {prefix}{unit}"
