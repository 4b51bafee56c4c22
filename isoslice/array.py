import functools
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from isoslice import frame, kit, padcdl

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

TOP = "tiling_array"
SLICE_LIST = ROOT / "tech" / "slices.json"
INVERTER = "ls_dls_inv_1"
BUFFER = "ls_dls_buf_1"
PAD_KINDS = ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadAnalog"]

# Every ordered neighbour pair of (slice, orientation) occurs exactly once along this row. The pad
# kinds follow in turn below it, and of the walks that do so, this one never puts a slice in one
# orientation over the same pad kind twice.
ORDER = [(INVERTER, "R0"), (INVERTER, "MY"), (INVERTER, "R0"), (INVERTER, "R0"), (BUFFER, "R0"),
         (INVERTER, "MY"), (BUFFER, "R0"), (BUFFER, "R0"), (BUFFER, "MY"), (INVERTER, "R0"),
         (BUFFER, "MY"), (BUFFER, "MY"), (INVERTER, "MY"), (INVERTER, "MY"), (BUFFER, "MY"),
         (BUFFER, "R0"), (INVERTER, "R0")]
PADS = [PAD_KINDS[number % len(PAD_KINDS)] for number in range(len(ORDER))]
FILLER = "sg13g2_Filler2000"
KIT_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_CDL = "libs.ref/sg13g2_io/cdl/sg13g2_io.cdl"
PAD_NETLIST = BUILD / "cdl" / "sg13g2_io_array.cdl"

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]  # bottom to top
PURPOSES = ("drawing", "pin", "text")
WIRE_LAYER = "Metal2"
SUPPLIES = ("vdd", "vss", "iovdd", "iovss")
BOND_PIN = "pad"
SLICE_RAILS = {"VSS": "vss", "VDDH": "VDDH", "VDDL": "VDDL"}  # slice label -> array port
PIN_DEPTH = 1.0
EPSILON = 1e-6
TURNS = ("R0", "MY")


class ArrayError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def kit_layers():
    """(layer, datatype) of each metal's drawing, pin and text shapes, from the kit's layer table."""
    settings = json.loads((ROOT / "tech" / "frame.json").read_text())
    try:
        return kit.layer_numbers(frame.kit_file(settings, "layer_table"),
                                 [f"{metal}.{purpose}" for metal in METALS for purpose in PURPOSES])
    except (kit.KitError, frame.FrameError) as error:
        raise ArrayError(str(error)) from None


def layer_of(metal, purpose="drawing"):
    return kit_layers()[f"{metal}.{purpose}"]


@dataclass
class Placed:
    cell: str
    x: float
    y: float
    turn: str
    width: float
    height: float


@dataclass
class Label:
    text: str
    layer: str
    x: float
    y: float


@dataclass
class Wire:
    port: str
    x1: float
    y1: float
    x2: float
    y2: float


def um(value):
    return round(value * 1000)


# KIT PINS

def edge_pins(macro, layer=WIRE_LAYER):
    """(pin, x1, x2) of every pin shape on layer that reaches the cell's core edge."""
    found = []
    for pin, rects in macro.pins.items():
        for name, x1, _, x2, y2 in rects:
            if name == layer and y2 > macro.height - EPSILON:
                found.append((pin, x1, x2))
    return sorted(found, key=lambda entry: entry[1])


def pin_centre(macro, pin):
    rects = [rect for rect in macro.pins.get(pin, []) if rect[0] in METALS]
    if not rects:
        return None
    lowest = min(METALS.index(rect[0]) for rect in rects)
    name, x1, y1, x2, y2 = next(rect for rect in rects if METALS.index(rect[0]) == lowest)
    return name, (x1 + x2) / 2, (y1 + y2) / 2


def bond_centre(macro):
    """Centre of the bond pad connection at y = 0, on its lowest metal."""
    rects = [rect for rect in macro.pins.get(BOND_PIN, []) if rect[0] in METALS and rect[2] < EPSILON]
    if not rects:
        return None
    name, x1, y1, x2, y2 = min(rects, key=lambda rect: METALS.index(rect[0]))
    return name, (x1 + x2) / 2, (y1 + y2) / 2


# SLICE LIST

def slice_names(path=SLICE_LIST):
    """Every slice of tech/slices.json, which the array must place."""
    try:
        names = list(json.loads(Path(path).read_text()))
    except (OSError, ValueError) as error:
        raise ArrayError(f"{path}: {error}") from None
    if not names:
        raise ArrayError(f"{path} lists no slice")
    return names


def check_slice_list(order, names):
    """The order places every listed slice, and nothing else."""
    placed = {name for name, _ in order}
    problems = []
    missing = [name for name in names if name not in placed]
    if missing:
        problems.append(f"the array places no {', '.join(missing)}")
    unknown = sorted(placed - set(names))
    if unknown:
        problems.append(f"{', '.join(unknown)} is not in {SLICE_LIST.name}")
    if problems:
        raise ArrayError("; ".join(problems))


# PLACEMENT

def plan(macros, slice_height, pads=PADS, order=ORDER, filler=FILLER):
    if len(order) != len(pads):
        raise ArrayError(f"{len(pads)} pads but {len(order)} slices")
    row, slices, x = [], [], 0.0
    for name, (cell, turn) in zip(pads, order):
        if name not in macros:
            raise ArrayError(f"{name} is not in the pad LEF")
        macro = macros[name]
        row.append(Placed(name, x, 0.0, "R0", macro.width, macro.height))
        slices.append(Placed(cell, x, macro.height, turn, macro.width, slice_height))
        x += macro.width
    if filler not in macros:
        raise ArrayError(f"{filler} is not in the pad LEF")
    row.append(Placed(filler, x, 0.0, "R0", macros[filler].width, macros[filler].height))
    return row, slices


def check_placement(row, slices, macros, pitch):
    """Pads abut in R0 at the pitch, and each slice sits on one pad's origin in R0 or MY."""
    problems = []
    x = 0.0
    for placed in row:
        macro = macros.get(placed.cell)
        if macro is None:
            problems.append(f"{placed.cell} is not in the pad LEF")
            continue
        if placed.turn != "R0" or abs(placed.y) > EPSILON or abs(placed.x - x) > EPSILON:
            problems.append(f"{placed.cell} at ({placed.x:g}, {placed.y:g}) {placed.turn} does not abut the row in R0 at x {x:g}")
        if is_pad(macro) and abs(macro.width - pitch) > EPSILON:
            problems.append(f"{placed.cell} is {macro.width:g} um wide, not the {pitch:g} um pitch")
        x = placed.x + macro.width

    taken = {}
    for number, placed in enumerate(slices):
        under = [pad for pad in row if pad.cell in macros and abs(pad.x - placed.x) < EPSILON]
        if placed.turn not in TURNS:
            problems.append(f"slice {number} is in {placed.turn}, not R0 or MY")
        if not under or not is_pad(macros[under[0].cell]):
            what = f"over {under[0].cell}" if under else "on no pad cell's origin"
            problems.append(f"slice {number} at x {placed.x:g} is {what}")
            continue
        pad = under[0]
        if abs(placed.y - (pad.y + pad.height)) > EPSILON:
            problems.append(f"slice {number} at y {placed.y:g} is off the core edge of {pad.cell} (y {pad.y + pad.height:g})")
        if abs(placed.width - pad.width) > EPSILON:
            problems.append(f"slice {number} is {placed.width:g} um wide over the {pad.width:g} um {pad.cell}")
        if pad.x in taken:
            problems.append(f"slices {taken[pad.x]} and {number} share {pad.cell} at x {pad.x:g}")
        taken.setdefault(pad.x, number)
    if problems:
        raise ArrayError("; ".join(problems))


def is_pad(macro):
    return macro.kind.startswith("PAD") and "SPACER" not in macro.kind


def neighbour_pairs(slices):
    """(left slice, its turn, right slice, its turn) of every abutting pair."""
    ordered = sorted(slices, key=lambda placed: placed.x)
    return {(left.cell, left.turn, right.cell, right.turn) for left, right in zip(ordered, ordered[1:])
            if abs(left.x + left.width - right.x) < EPSILON and abs(left.y - right.y) < EPSILON}


def wanted_pairs(names):
    return {(left, left_turn, right, right_turn) for left in names for right in names
            for left_turn in TURNS for right_turn in TURNS}


def check_pairs(slices, names):
    """Each slice abuts itself and every other slice in every pair of orientations."""
    missing = sorted(wanted_pairs(names) - neighbour_pairs(slices))
    if missing:
        raise ArrayError("no neighbours in " + ", ".join(f"{left} {left_turn}|{right} {right_turn}"
                                                          for left, left_turn, right, right_turn in missing))


def placed_from_layout(cell, macros, slice_width, slice_height, names):
    """(row, slices) as the top cell places them, for the placement check on a built GDS."""
    row, slices = [], []
    for instance in cell.each_inst():
        name = instance.cell.name
        trans = instance.dcplx_trans
        if abs(trans.mag - 1.0) > EPSILON:
            turn = str(trans)
        elif not trans.is_mirror() and abs(trans.angle) < EPSILON:
            turn = "R0"
        elif trans.is_mirror() and abs(trans.angle - 180.0) < EPSILON:
            turn = "MY"
        else:
            turn = str(trans.fp_trans)
        if name in names:
            x = trans.disp.x - slice_width if turn == "MY" else trans.disp.x
            slices.append(Placed(name, x, trans.disp.y, turn, slice_width, slice_height))
        elif name in macros:
            macro = macros[name]
            x = trans.disp.x - macro.width if turn == "MY" else trans.disp.x
            row.append(Placed(name, x, trans.disp.y, turn, macro.width, macro.height))
        else:
            raise ArrayError(f"{cell.name} places {name}, which is neither a pad cell nor a slice")
    row.sort(key=lambda placed: placed.x)
    slices.sort(key=lambda placed: placed.x)
    return row, slices


# WIRES AND LABELS

def wires(row, macros, top_edge):
    found = []
    for number, placed in enumerate(row):
        macro = macros[placed.cell]
        if not is_pad(macro):
            continue
        for pin, x1, x2 in edge_pins(macro):
            found.append(Wire(f"pad{number}_{pin}", placed.x + x1, placed.y + macro.height, placed.x + x2, top_edge))
    return found


def row_labels(row, macros):
    """Supply labels on each row cell's own pin metal, and one on each bond pad connection."""
    labels = []
    for number, placed in enumerate(row):
        macro = macros[placed.cell]
        for pin in SUPPLIES:
            centre = pin_centre(macro, pin)
            if centre is None:
                raise ArrayError(f"{placed.cell} has no {pin} pin on metal")
            layer, x, y = centre
            labels.append(Label(pin, layer, placed.x + x, placed.y + y))
        if is_pad(macro):
            centre = bond_centre(macro)
            if centre is None:
                raise ArrayError(f"{placed.cell} has no {BOND_PIN} pin on its pad edge")
            layer, x, y = centre
            labels.append(Label(f"pad{number}_{BOND_PIN}", layer, placed.x + x, placed.y + y))
    return labels


def slice_labels(slices, slice_texts):
    """Slice labels in top cell coordinates: rails by supply name, signal pins by slice number."""
    labels = []
    for number, placed in enumerate(slices):
        turn = transform(placed)
        for text, layer, x, y in slice_texts[placed.cell]:
            point = turn * db.DPoint(x, y)
            name = SLICE_RAILS.get(text, f"slice{number}_{text}")
            labels.append(Label(name, layer, point.x, point.y))
    return labels


def wire_labels(found):
    return [Label(wire.port, WIRE_LAYER, (wire.x1 + wire.x2) / 2, wire.y2 - PIN_DEPTH / 2) for wire in found]


def transform(placed):
    if placed.turn == "MY":
        return db.DCplxTrans(1.0, 180.0, True, placed.x + placed.width, placed.y)
    return db.DCplxTrans(1.0, 0.0, False, placed.x, placed.y)


# LAYOUT

def text_metal(layout, index):
    """The metal whose text layer this is, or None."""
    info = layout.get_info(index)
    return next((metal for metal in METALS if layer_of(metal, "text") == (info.layer, info.datatype)), None)


def read_slice_texts(layout, cell):
    """(text, metal, x, y) of each label in the slice's top cell."""
    found = []
    for index in layout.layer_indexes():
        name = text_metal(layout, index)
        if name is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            found.append((text.string, name, text.x, text.y))
    if not found:
        raise ArrayError(f"{cell.name} carries no labels")
    return found


def assemble(kit_gds, slice_gds, out, row, slices, macros, top_edge, top_name=TOP):
    """Write the array GDS from the kit's pads and each slice's own GDS (name -> path); returns (wires, labels)."""
    if not Path(kit_gds).is_file():
        raise ArrayError(f"{kit_gds}: no such GDS file")
    layout = db.Layout()
    layout.read(str(kit_gds))
    for placed in row:
        if not layout.has_cell(placed.cell):
            raise ArrayError(f"{placed.cell} is not in {kit_gds}")

    # Slices
    slice_texts = {}
    for name in dict.fromkeys(placed.cell for placed in slices):
        path = slice_gds.get(name)
        if path is None or not Path(path).is_file():
            raise ArrayError(f"{path or name}: no such GDS file")

        # A cell of the same name would merge into the one already read, so each file is read alone first
        alone = db.Layout()
        alone.read(str(path))
        if not alone.has_cell(name):
            raise ArrayError(f"{path} has no cell {name}")
        clashes = [cell.name for cell in alone.each_cell() if layout.has_cell(cell.name)]
        if clashes:
            raise ArrayError(f"{path}: {', '.join(clashes)} already in the inputs")
        layout.read(str(path))
        slice_texts[name] = read_slice_texts(layout, layout.cell(name))
    if layout.has_cell(top_name):
        raise ArrayError(f"a cell named {top_name} is already in the inputs")
    top = layout.create_cell(top_name)

    # Instances
    for placed in [*row, *slices]:
        top.insert(db.DCellInstArray(layout.cell(placed.cell).cell_index(), transform(placed)))

    # Wires and their pins
    found = wires(row, macros, top_edge)
    metal = layout.layer(*layer_of(WIRE_LAYER))
    pin = layout.layer(*layer_of(WIRE_LAYER, "pin"))
    for wire in found:
        top.shapes(metal).insert(db.DBox(wire.x1, wire.y1, wire.x2, wire.y2))
        top.shapes(pin).insert(db.DBox(wire.x1, wire.y2 - PIN_DEPTH, wire.x2, wire.y2))

    # Labels
    labels = wire_labels(found) + row_labels(row, macros) + slice_labels(slices, slice_texts)
    for label in labels:
        top.shapes(layout.layer(*layer_of(label.layer, "text"))).insert(db.DText(label.text, label.x, label.y))

    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return found, labels


# CHECKS ON THE BUILT LAYOUT

def metal_region(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer_of(layer))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def check_labels(cell, labels):
    regions, problems = {}, []
    for label in labels:
        region = regions.setdefault(label.layer, metal_region(cell, label.layer))
        point = db.Point(um(label.x), um(label.y))
        if not any(polygon.inside(point) for polygon in region.each()):
            problems.append(f"label {label.text} at ({label.x:g}, {label.y:g}) is on no {label.layer}")
    if problems:
        raise ArrayError("; ".join(problems))


def check_wires(cell, row, macros, top_edge):
    """Each core-edge pin of each pad joins, on Metal2, a shape that reaches the top edge and carries its label."""
    region = metal_region(cell, WIRE_LAYER)
    layout = cell.layout()
    index = layout.find_layer(*layer_of(WIRE_LAYER, "text"))
    texts = [] if index is None else [shape.dtext for shape in cell.shapes(index).each(db.Shapes.STexts)]
    problems = []
    for number, placed in enumerate(row):
        macro = macros[placed.cell]
        if not is_pad(macro):
            continue
        for pin, x1, x2 in edge_pins(macro):
            port = f"pad{number}_{pin}"
            probe = db.Box(um(placed.x + x1), um(placed.y + macro.height) - 1, um(placed.x + x2), um(placed.y + macro.height) + 1)
            touching = [polygon for polygon in region.each() if polygon.bbox().overlaps(probe) and polygon.touches(probe)]
            reaching = [polygon for polygon in touching if polygon.bbox().top >= um(top_edge)]
            if not reaching:
                problems.append(f"{port} has no {WIRE_LAYER} up to y {top_edge:g}")
                continue
            labelled = [text for text in texts if text.string == port and reaching[0].inside(db.Point(um(text.x), um(text.y)))]
            if not labelled:
                problems.append(f"{port} has no label on its wire")
    if problems:
        raise ArrayError("; ".join(problems))


# DRIVER

def build(out=BUILD / "gds" / f"{TOP}.gds", slice_gds=None, netlist=PAD_NETLIST, with_slices=True, top_name=TOP,
          row_and_slices=None, names=None):
    resolved = frame.resolve()
    kit = frame.kit_root(resolved["kit"])
    macros = frame.read_lef(kit / resolved["pad_lef"])
    names = names or slice_names()
    if row_and_slices is None:
        check_slice_list(ORDER, names)
        row, slices = plan(macros, resolved["height"])
    else:
        row, slices = row_and_slices
    if not with_slices:
        slices = []
    slice_gds = slice_gds or {name: BUILD / "gds" / f"{name}.gds" for name in names}
    top_edge = max(placed.y + placed.height for placed in row) + resolved["height"]
    found, labels = assemble(kit / KIT_GDS, slice_gds, out, row, slices, macros, top_edge, top_name)

    # Checks on the written GDS, which is removed if one fails so that no later step reads it
    try:
        layout = db.Layout()
        layout.read(str(out))
        cell = layout.cell(top_name)
        built_row, built_slices = placed_from_layout(cell, macros, resolved["width"], resolved["height"], names)
        check_placement(built_row, built_slices, macros, resolved["width"])
        if with_slices:
            check_pairs(built_slices, names)
        check_labels(cell, labels)
        check_wires(cell, row, macros, top_edge)
    except ArrayError:
        Path(out).unlink(missing_ok=True)
        raise
    padcdl.convert(kit / KIT_CDL, netlist, list(dict.fromkeys(placed.cell for placed in row)))
    return out, row, slices, found, labels


def main(argv):
    pads_only = "--pads-only" in argv[1:]
    try:
        if pads_only:
            out, row, slices, found, labels = build(BUILD / "gds" / "pad_row.gds", with_slices=False, top_name="pad_row")
        else:
            out, row, slices, found, labels = build()
    except (ArrayError, frame.FrameError, padcdl.CdlError) as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    print(f"array: {out.relative_to(ROOT)}, {len(row)} row cells, {len(slices)} slices, {len(found)} wires, {len(labels)} labels")
    print(f"array: {PAD_NETLIST.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
