import argparse
import json
import math
import re
import sys
from pathlib import Path

import klayout.db as db

from isoslice import frame as frames
from isoslice import kit

ROOT = Path(__file__).resolve().parent.parent

METALS = ("Metal1", "Metal2", "Metal3")
UPPER_METALS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2")
FRONT_END = ("Activ", "GatPoly", "NWell", "nBuLay", "pSD", "nSD", "ThickGateOx", "Cont")
FOOTPRINT = FRONT_END + ("Metal1", "Metal2") + VIAS  # Metal3 rails run the full width
WIDTH_RULES = {"Metal1": "M1_a", "Metal2": "Mn_a", "Metal3": "Mn_a"}
CHANNEL_METAL = "Metal2"
BOUNDARY = "prBoundary.drawing"
DRAWING, PIN, TEXT = "drawing", "pin", "text"  # purposes
DBU_UM = 0.001
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = ("SIGNAL", "POWER", "GROUND")
SUPPLY_USES = ("POWER", "GROUND")
PIN_NAME = re.compile(r"[^\s;#\"]+")


class LefError(Exception):
    pass


def um(value):
    return f"{value * DBU_UM:.3f}"


def where(point):
    return f"({um(point.x)}, {um(point.y)}) um"


# KIT LAYERS
def layer_names():
    names = [f"{metal}.{purpose}" for metal in METALS for purpose in (DRAWING, PIN, TEXT)]
    names += [f"{metal}.{purpose}" for metal in UPPER_METALS for purpose in (DRAWING, PIN)]
    names += [f"{name}.{DRAWING}" for name in FRONT_END + VIAS]
    return names + [BOUNDARY]


def kit_layer_table():
    """The layer table of the kit named in tech/frame.json."""
    try:
        return frames.kit_file(json.loads(frames.FRAME_FILE.read_text()), "layer_table")
    except (frames.FrameError, KeyError, ValueError, OSError) as error:
        raise LefError(f"no kit layer table ({type(error).__name__}: {error})") from None


def kit_rule_table():
    """The DRC rule table of the kit named in tech/frame.json."""
    try:
        return frames.kit_file(json.loads(frames.FRAME_FILE.read_text()), "rule_table")
    except (frames.FrameError, KeyError, ValueError, OSError) as error:
        raise LefError(f"no kit rule table ({type(error).__name__}: {error})") from None


def minimum_widths(rule_table):
    """Minimum width of each abstract metal in database units (M1.a, and Mn.a above it)."""
    try:
        rules = kit.read_rules(rule_table if rule_table is not None else kit_rule_table())
        return {metal: round(kit.rule(rules, WIDTH_RULES[metal]) / DBU_UM) for metal in METALS}
    except kit.KitError as error:
        raise LefError(str(error)) from None


def read_layers(layer_table):
    try:
        return kit.layer_numbers(layer_table if layer_table is not None else kit_layer_table(), layer_names())
    except kit.KitError as error:
        raise LefError(str(error)) from None


def channel_box(channel, box):
    """The channel band in database units over the full height of the outline."""
    try:
        low, high = (float(value) for value in channel)
    except (TypeError, ValueError):
        raise LefError(f"channel {channel!r} is not a pair of numbers") from None
    if not low < high:
        raise LefError(f"channel x {low:g} to {high:g} um is empty")
    return db.Box(math.floor(low / DBU_UM + 1e-6), box.bottom, math.ceil(high / DBU_UM - 1e-6), box.top)


def source_name(gds_path):
    """Path for the header line; an absolute path outside the repository is cut to its file name."""
    path = Path(gds_path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.name


def check_table(pins):
    table = {}
    for name, entry in (pins or {}).items():
        if not PIN_NAME.fullmatch(name):
            raise LefError(f"pin name {name!r} cannot be written to LEF")
        direction = str(entry.get("direction", "")).upper()
        use = str(entry.get("use", "")).upper()
        if direction not in DIRECTIONS:
            raise LefError(f"pin {name}: direction {entry.get('direction')!r} is not one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise LefError(f"pin {name}: use {entry.get('use')!r} is not one of {', '.join(USES)}")
        table[name] = (direction, use)
    return table


def load_cell(gds_path, cell_name):
    try:
        layout, cell = kit.read_cell(gds_path, cell_name)
    except kit.KitError as error:
        raise LefError(str(error)) from None
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise LefError(f"{gds_path}: DBU is {layout.dbu:g} um, not {DBU_UM:g} um")
    return layout, cell


def flat_region(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def flat_texts(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return []
    return [(text.string, db.Point(text.x, text.y)) for text in db.Texts(cell.begin_shapes_rec(index)).each()]


def outline(layout, cell, layers):
    boundary = flat_region(layout, cell, layers[BOUNDARY])
    if boundary.is_empty():
        raise LefError(f"cell {cell.name} has no prBoundary ({numbers_text(layers[BOUNDARY])})")
    polygons = list(boundary.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"cell {cell.name}: prBoundary is not a single rectangle")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"cell {cell.name}: prBoundary starts at {where(box.p1)}, not at the origin")
    return box


def numbers_text(numbers):
    return "/".join(str(number) for number in numbers)


def pieces(region):
    """Trapezoids of a region in a fixed order; Manhattan shapes come out as rectangles."""
    found = []
    for polygon in region.merged().each():
        found.extend(polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids))
    return sorted(found, key=piece_key)


def piece_key(polygon):
    box = polygon.bbox()
    return (box.left, box.bottom, box.right, box.top, tuple((point.x, point.y) for point in polygon.each_point()))


def geometry_line(polygon):
    if polygon.is_box():
        box = polygon.bbox()
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"
    points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point())
    return f"POLYGON {points} ;"


def footprint(layout, cell, layers):
    """Bounding box of the circuit on the front-end, Metal1, Metal2 and via layers, as a region."""
    shapes = db.Region()
    for name in FOOTPRINT:
        shapes += flat_region(layout, cell, layers[f"{name}.{DRAWING}"])
    return db.Region() if shapes.is_empty() else db.Region(shapes.bbox())


def read_pins(layout, cell, box, table, layers, channel):
    """Pin shapes by name and layer, and the obstruction region of every metal."""
    shapes = {}  # name -> {layer: [merged polygon]}
    obstructions = {}
    cell_area = db.Region(box)
    band = db.Region(channel)
    covered = footprint(layout, cell, layers) - band

    for metal in UPPER_METALS:
        for purpose in (DRAWING, PIN):
            numbers = layers[f"{metal}.{purpose}"]
            if not flat_region(layout, cell, numbers).is_empty():
                raise LefError(f"cell {cell.name} has {metal} shapes ({numbers_text(numbers)}), "
                               "the abstract covers Metal1 to Metal3")

    for metal in METALS:
        drawing = flat_region(layout, cell, layers[f"{metal}.{DRAWING}"])
        pin_region = flat_region(layout, cell, layers[f"{metal}.{PIN}"])
        bare = pin_region - drawing
        if not bare.is_empty():
            raise LefError(f"{metal} pin shape at {where(bare.bbox().p1)} is not covered by {metal} drawing")
        outside = (drawing + pin_region) - cell_area
        if not outside.is_empty():
            raise LefError(f"{metal} metal at {where(outside.bbox().p1)} lies outside the prBoundary")
        if metal == CHANNEL_METAL:
            blocking = (drawing + pin_region) & band
            if not blocking.is_empty():
                raise LefError(f"{metal} at {where(blocking.bbox().p1)} lies in the feed-through channel "
                               f"x {um(channel.left)} to {um(channel.right)} um")

        # Labels to pin shapes
        polygons = list(pin_region.each())
        names = [set() for _ in polygons]
        for text, point in flat_texts(layout, cell, layers[f"{metal}.{TEXT}"]):
            hits = [number for number, polygon in enumerate(polygons) if polygon.inside(point)]
            if not hits:
                raise LefError(f"label {text!r} on {metal} at {where(point)} has no {metal} pin shape under it")
            if not PIN_NAME.fullmatch(text):
                raise LefError(f"label {text!r} on {metal} at {where(point)} is not a usable pin name")
            for number in hits:
                names[number].add(text)
        for polygon, labels in zip(polygons, names):
            corner = where(polygon.bbox().p1)
            if not labels:
                raise LefError(f"{metal} pin shape at {corner} has no label")
            if len(labels) > 1:
                raise LefError(f"{metal} pin shape at {corner} has labels {', '.join(sorted(labels))}")
            name = labels.pop()
            if name not in table:
                raise LefError(f"label {name} on {metal} names a pin that is not in the pin table")
            shapes.setdefault(name, {}).setdefault(metal, []).append(polygon)

        obstructions[metal] = ((covered + (drawing - pin_region)) - pin_region).merged()

    missing = sorted(set(table) - set(shapes))
    if missing:
        raise LefError(f"pins without a shape in cell {cell.name}: {', '.join(missing)}")
    return shapes, obstructions


def abutting(layers, box):
    return any(polygon.bbox().left == box.left and polygon.bbox().right == box.right
               for polygons in layers.values() for polygon in polygons)


def real_width(bound, region, box):
    """Width of the merged obstruction at a rectangle inside it: the rectangle grown along y over
    its full width and along x over its full height while it stays inside the region, and the
    narrow side of the wider of the two."""
    column = db.Region(db.Box(bound.left, box.bottom, bound.right, box.top)) - region
    gaps = [gap.bbox() for gap in column.each()]
    low = max((gap.top for gap in gaps if gap.top <= bound.bottom), default=box.bottom)
    high = min((gap.bottom for gap in gaps if gap.bottom >= bound.top), default=box.top)
    row = db.Region(db.Box(box.left, bound.bottom, box.right, bound.top)) - region
    gaps = [gap.bbox() for gap in row.each()]
    left = max((gap.right for gap in gaps if gap.right <= bound.left), default=box.left)
    right = min((gap.left for gap in gaps if gap.left >= bound.right), default=box.right)
    return max(min(bound.width(), high - low), min(right - left, bound.height()))


def widths(region, box):
    """(piece, real width) over the region.

    A piece of the decomposition can run along the edge of a wider shape (an L), so each piece
    is cut at every x and y where an edge of the region starts or ends, each cell is measured,
    and the cells of one width are joined and decomposed again."""
    edges = list(region.edges().each())
    edges_x = sorted({x for edge in edges for x in (edge.p1.x, edge.p2.x)})
    edges_y = sorted({y for edge in edges for y in (edge.p1.y, edge.p2.y)})
    found, cells = [], {}
    for piece in pieces(region):
        if not piece.is_box():
            found.append((piece, real_width(piece.bbox(), region, box)))
            continue
        bound = piece.bbox()
        xs = [bound.left] + [x for x in edges_x if bound.left < x < bound.right] + [bound.right]
        ys = [bound.bottom] + [y for y in edges_y if bound.bottom < y < bound.top] + [bound.top]
        for left, right in zip(xs, xs[1:]):
            for bottom, top in zip(ys, ys[1:]):
                cell = db.Box(left, bottom, right, top)
                cells.setdefault(real_width(cell, region, box), db.Region()).insert(cell)
    for width, joined in cells.items():
        found += [(piece, width) for piece in pieces(joined)]
    return sorted(found, key=lambda entry: piece_key(entry[0]))


def obstruction_lines(layer, region, box, minimum):
    """OBS lines of one layer; a piece of a shape wider than the layer's minimum states that width
    as DESIGNRULEWIDTH, because a router takes an OBS shape at minimum width otherwise."""
    narrow, wide = [], {}
    for piece, width in widths(region, box):
        if width > minimum:
            wide.setdefault(width, []).append(piece)
        else:
            narrow.append(piece)
    lines = []
    if narrow:
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {geometry_line(piece)}" for piece in narrow]
    for width in sorted(wide):
        lines.append(f"    LAYER {layer} DESIGNRULEWIDTH {um(width)} ;")
        lines += [f"      {geometry_line(piece)}" for piece in wide[width]]
    return lines


def lef_text(source, cell, box, table, shapes, obstructions, minimum):
    name = cell.name
    lines = [f"# Generated by isoslice/lef.py from {source}. Do not edit.",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "UNITS",
             "  DATABASE MICRONS 1000 ;",
             "END UNITS",
             "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]

    # PINS
    for pin in sorted(shapes):
        direction, use = table[pin]
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in SUPPLY_USES and abutting(shapes[pin], box):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in METALS:
            if layer in shapes[pin]:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        {geometry_line(piece)}" for piece in pieces(db.Region(shapes[pin][layer]))]
        lines += ["    END", f"  END {pin}"]

    # OBSTRUCTIONS
    blocked = [layer for layer in METALS if not obstructions[layer].is_empty()]
    if blocked:
        lines.append("  OBS")
        for layer in blocked:
            lines += obstruction_lines(layer, obstructions[layer], box, minimum[layer])
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(gds_path, lef_path, channel, cell_name=None, pins=None, layer_table=None, rule_table=None):
    """Write the LEF abstract of the slice in gds_path; raises LefError on any fault and leaves lef_path alone.

    channel is the feed-through band [low, high] in um, layer_table the kit's layer properties file
    and rule_table its DRC rule table (by default those of the kit named in tech/frame.json)."""
    table = check_table(pins)
    layers = read_layers(layer_table)
    minimum = minimum_widths(rule_table)
    layout, cell = load_cell(gds_path, cell_name)
    box = outline(layout, cell, layers)
    band = channel_box(channel, box)
    shapes, obstructions = read_pins(layout, cell, box, table, layers, band)
    text = lef_text(source_name(gds_path), cell, box, table, shapes, obstructions, minimum)

    lef_path = Path(lef_path)
    lef_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lef_path, "w", newline="\n") as handle:
        handle.write(text)
    return text


# COMMAND LINE
class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise LefError(message)


def pin_spec(text):
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise argparse.ArgumentTypeError(f"pin {text!r} is not NAME:DIRECTION:USE")
    return parts


def main(argv=None):
    parser = Arguments(prog="python -m isoslice.lef", description="Write the LEF abstract of a slice GDS.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--channel", nargs=2, type=float, required=True, metavar=("LOW", "HIGH"),
                        help="feed-through channel in um, as in build/frame.json")
    parser.add_argument("--cell", help="cell to abstract (default: the only top cell)")
    parser.add_argument("--layers", help="kit layer table (default: the kit in tech/frame.json)")
    parser.add_argument("--pin", action="append", type=pin_spec, default=[], metavar="NAME:DIRECTION:USE")
    try:
        arguments = parser.parse_args(argv)
        pins = {}
        for name, direction, use in arguments.pin:
            if name in pins:
                raise LefError(f"pin {name} is given twice")
            pins[name] = {"direction": direction, "use": use}
        text = write_lef(arguments.gds, arguments.lef, arguments.channel, arguments.cell, pins, arguments.layers)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    count = sum(line.startswith("  PIN ") for line in text.splitlines())
    print(f"lef: wrote {arguments.lef} with {count} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
