import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

SOURCE = re.compile(r"(\d+)/(\d+)(?:@\d+)?")


class KitError(Exception):
    pass


# LAYER TABLE
def read_layers(path):
    """(layer, datatype) by layer name, such as Metal2.drawing, from a KLayout layer properties file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such layer table")
    try:
        root = ElementTree.fromstring(path.read_bytes())
    except ElementTree.ParseError as error:
        raise KitError(f"{path}: unreadable layer table ({error})") from None
    if root.tag != "layer-properties":
        raise KitError(f"{path}: not a layer table (top element {root.tag})")

    table = {}
    for entry in root.iter():
        if entry.tag not in ("properties", "group-members"):
            continue
        name = (entry.findtext("name") or "").strip()
        found = SOURCE.fullmatch((entry.findtext("source") or "").strip())
        if not name or not found:
            continue
        numbers = (int(found[1]), int(found[2]))
        if table.get(name, numbers) != numbers:
            raise KitError(f"{path}: layer {name} is given as {table[name]} and as {numbers}")
        table[name] = numbers
    if not table:
        raise KitError(f"{path}: no layer with a number in the layer table")
    return table


def layer_numbers(path, names):
    """The numbers of the named layers; every missing name is listed in one error."""
    table = read_layers(path)
    missing = [name for name in names if name not in table]
    if missing:
        raise KitError(f"{Path(path)}: the layer table has no {', '.join(missing)}")
    return {name: table[name] for name in names}


# RULE TABLE
def read_rules(path):
    """The drc_rules table of the kit's DRC rule deck settings."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such rule table")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path}: unreadable rule table ({type(error).__name__}: {error})") from None
    if not isinstance(rules, dict):
        raise KitError(f"{path}: drc_rules is not a table")
    return rules


def rule(rules, name, source="the rule table"):
    if name not in rules:
        raise KitError(f"{source} has no rule {name}")
    value = rules[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"rule {name} in {source} is {value!r}, not a number")
    return float(value)


# LAYOUTS
def read_cell(gds_path, cell_name=None):
    """A GDS file's layout and the named cell, or its only top cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise KitError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"{path}: unreadable GDS ({' '.join(str(error).split())})") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise KitError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise KitError(f"{path}: expected exactly one top cell, found {len(tops)} ({names})")
    return layout, tops[0]
