import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from isoslice import kit as kit_tables

ROOT = Path(__file__).resolve().parent.parent
FRAME_FILE = ROOT / "tech" / "frame.json"

# Statements a pad LEF may hold inside a MACRO; anything else is a garbled file
MACRO_WORDS = {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "PIN", "OBS", "END",
               "DIRECTION", "USE", "SHAPE", "PORT", "LAYER", "RECT", "POLYGON", "VIA",
               "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAMODEL", "ANTENNAPARTIALMETALAREA",
               "ANTENNAPARTIALMETALSIDEAREA", "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR",
               "PROPERTY", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
               "MUSTJOIN", "EEQ", "DENSITY", "WIDTH", "SPACING", "DESIGNRULEWIDTH", "CLASS"}
NUMBER = r"-?\d+(?:\.\d+)?"
ORIENTATIONS = ("R0", "MY")
CHANNEL_LAYERS = ("Metal2.drawing", "Metal2.pin")
LISTED_CONFLICTS = 10


class FrameError(Exception):
    pass


@dataclass
class Macro:
    name: str
    kind: str = ""
    width: float = None
    height: float = None
    pins: dict = field(default_factory=dict)  # pin -> [(layer, x1, y1, x2, y2)]


def kit_root(kit):
    """The kit folder under PDK_ROOT; a kit that is not installed is an error."""
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise FrameError("PDK_ROOT is not set")
    folder = Path(base) / kit
    if not re.fullmatch(r"\w[\w.-]*", kit) or not folder.is_dir():
        raise FrameError(f"kit {kit!r} is not installed under {base}")
    return folder


def read_lef(path):
    """MACROs of a LEF file with their class, size and pin rectangles."""
    path = Path(path)
    if not path.is_file():
        raise FrameError(f"{path}: no such LEF file")
    macros, macro, pin, layer, in_obs = {}, None, None, None, False
    for number, raw in enumerate(path.read_text(errors="strict").splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.replace(";", " ; ").split()
        head = words[0]
        where = f"{path.name}:{number}"
        if macro is None:
            if head == "MACRO":
                if len(words) != 2:
                    raise FrameError(f"{where}: garbled MACRO line")
                macro = Macro(words[1])
            continue
        if head not in MACRO_WORDS:
            raise FrameError(f"{where}: unexpected statement {head!r} in MACRO {macro.name}")
        if head == "END":
            name = words[1] if len(words) > 1 else None
            if name == macro.name:
                if macro.width is None:
                    raise FrameError(f"{where}: MACRO {macro.name} has no SIZE")
                macros[macro.name] = macro
                macro, pin, in_obs = None, None, False
            elif pin is not None and name == pin:
                pin = None
            elif name is None and in_obs and pin is None:
                in_obs = False
            elif name is not None:
                raise FrameError(f"{where}: END {name} closes neither PIN {pin} nor MACRO {macro.name}")
            continue
        if head == "CLASS" and pin is None and not in_obs:
            macro.kind = " ".join(word for word in words[1:] if word != ";")
        elif head == "SIZE":
            found = re.fullmatch(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", line)
            if not found:
                raise FrameError(f"{where}: garbled SIZE in MACRO {macro.name}")
            macro.width, macro.height = float(found[1]), float(found[2])
        elif head == "PIN":
            if len(words) != 2:
                raise FrameError(f"{where}: garbled PIN line")
            pin, layer = words[1], None
            macro.pins[pin] = []
        elif head == "OBS":
            in_obs, layer = True, None
        elif head == "PORT":
            layer = None
        elif head == "LAYER":
            layer = words[1] if len(words) > 1 else None
            if layer is None:
                raise FrameError(f"{where}: LAYER without a name")
        elif head == "RECT":
            found = re.fullmatch(rf"RECT\s+(?:MASK\s+\d+\s+)?({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;", line)
            if not found:
                raise FrameError(f"{where}: garbled RECT")
            if pin is not None:
                if layer is None:
                    raise FrameError(f"{where}: RECT before any LAYER in PIN {pin}")
                x1, y1, x2, y2 = map(float, found.groups())
                macro.pins[pin].append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
        elif head == "POLYGON" and pin is not None:
            # Pin polygons are kept as their bounding box, so the keep-away errs on the safe side
            found = re.fullmatch(rf"POLYGON\s+(?:MASK\s+\d+\s+)?({NUMBER}(?:\s+{NUMBER}){{5,}})\s*;", line)
            points = [float(word) for word in found[1].split()] if found else []
            if not found or len(points) % 2 or layer is None:
                raise FrameError(f"{where}: garbled POLYGON in PIN {pin}")
            xs, ys = points[0::2], points[1::2]
            macro.pins[pin].append((layer, min(xs), min(ys), max(xs), max(ys)))
    if macro is not None:
        raise FrameError(f"{path.name}: MACRO {macro.name} is not closed")
    if not macros:
        raise FrameError(f"{path.name}: no MACRO found")
    return macros


def pad_cells(macros):
    """Pad cells that sit in a slice column: class PAD but not SPACER, and not the corner site."""
    return {name: macro for name, macro in macros.items()
            if macro.kind.startswith("PAD") and "SPACER" not in macro.kind}


def frame_width(macros, width_cell):
    if width_cell not in macros:
        raise FrameError(f"{width_cell} is not in the pad LEF")
    width = macros[width_cell].width
    wrong = sorted(f"{name} ({macro.width:g})" for name, macro in pad_cells(macros).items()
                   if abs(macro.width - width) > 1e-6)
    if wrong:
        raise FrameError(f"pad cells disagree with {width_cell} ({width:g} um): {', '.join(wrong)}")
    return width


def kit_edge_pins(macros, layers, width):
    """x spans of kit pin metal that reaches a pad cell's core edge, in R0 and MY."""
    spans = []
    for name, macro in sorted(pad_cells(macros).items()):
        for pin, rects in macro.pins.items():
            for layer, x1, y1, x2, y2 in rects:
                if layer in layers and y2 > macro.height - 1e-6:
                    spans.append((x1, x2, f"{name}/{pin} {layer} R0"))
                    spans.append((width - x2, width - x1, f"{name}/{pin} {layer} MY"))
    if not spans:
        raise FrameError("no kit pin reaches a pad cell's core edge")
    return spans


def slot_clearance(centre, pin_width, spans):
    """Edge-to-edge distance from a slot's pin to the nearest kit pin span, and that span."""
    left, right = centre - pin_width / 2, centre + pin_width / 2
    best = None
    for x1, x2, label in spans:
        gap = max(x1 - right, left - x2, 0.0)
        if best is None or gap < best[0]:
            best = (gap, label)
    return best


def check_slots(slots, pin_width, keep_away, spans, width):
    problems = []
    for centre in slots:
        if centre - pin_width / 2 < 0 or centre + pin_width / 2 > width:
            problems.append(f"slot {centre:g} lies outside the frame")
            continue
        gap, label = slot_clearance(centre, pin_width, spans)
        if gap < keep_away - 1e-9:
            problems.append(f"slot {centre:g} is {gap:.3f} um from {label}, under the {keep_away:g} um keep-away")
    if problems:
        raise FrameError("; ".join(problems))


# FEED-THROUGH CHANNEL
def kit_file(frame, key):
    if key not in frame:
        raise FrameError(f"the frame names no {key}")
    return kit_root(frame["kit"]) / frame[key]


def default_placements(macros):
    """Every pad cell on the slice origin, in R0 and in MY."""
    return [(name, 0.0, orientation) for name in sorted(pad_cells(macros)) for orientation in ORIENTATIONS]


def placement_spans(macros, placements, layers):
    """x spans in slice coordinates of kit pin metal at the core edge of each placed pad.

    A placement is (pad macro, x of the pad origin from the slice origin, R0 or MY)."""
    pads = pad_cells(macros)
    spans = []
    for name, offset, orientation in placements:
        if name not in pads:
            raise FrameError(f"placement of {name}: not a pad cell of the pad LEF")
        if isinstance(offset, bool) or not isinstance(offset, (int, float)):
            raise FrameError(f"placement of {name}: offset {offset!r} is not a number")
        if orientation not in ORIENTATIONS:
            raise FrameError(f"placement of {name}: orientation {orientation!r} is not R0 or MY")
        macro = pads[name]
        place = f"{name} {orientation}" + (f" at {offset:+g} um" if offset else "")
        for pin, rects in macro.pins.items():
            for layer, x1, y1, x2, y2 in rects:
                if layer not in layers or y2 < macro.height - 1e-6:
                    continue
                if orientation == "MY":
                    x1, x2 = macro.width - x2, macro.width - x1
                spans.append((offset + x1, offset + x2, f"{place}/{pin} {layer}"))
    if not spans:
        raise FrameError("no placed pad has pin metal at its core edge")
    return spans


def channel_widening(rules, names, source="the rule table"):
    if not names:
        raise FrameError("no rules are named for the channel widening")
    try:
        return sum(kit_tables.rule(rules, name, source) for name in names)
    except kit_tables.KitError as error:
        raise FrameError(str(error)) from None


def channel_band(spans, widening, grid):
    """[low, high] from the leftmost to the rightmost span, widened and snapped outwards to the grid."""
    if not grid > 0:
        raise FrameError(f"grid {grid!r} is not a positive number")
    low = min(x1 for x1, _, _ in spans) - widening
    high = max(x2 for _, x2, _ in spans) + widening
    return [round(math.floor(low / grid + 1e-6) * grid, 6), round(math.ceil(high / grid - 1e-6) * grid, 6)]


def frame_rules(frame):
    path = kit_file(frame, "rule_table")
    try:
        return kit_tables.read_rules(path), path.name
    except kit_tables.KitError as error:
        raise FrameError(str(error)) from None


def kit_channel(frame, placements=None, macros=None):
    """The channel band over the given pad placements, by default every pad cell in R0 and MY."""
    if macros is None:
        macros = read_lef(kit_file(frame, "pad_lef"))
    if placements is None:
        placements = default_placements(macros)
    spans = placement_spans(macros, placements, frame["pins"]["kit_layers"])
    rules, source = frame_rules(frame)
    widening = channel_widening(rules, frame["channel_rules"], source)
    return channel_band(spans, widening, frame["grid"])


def read_slice(gds_path, cell_name=None):
    try:
        return kit_tables.read_cell(gds_path, cell_name)
    except kit_tables.KitError as error:
        raise FrameError(str(error)) from None


def check_channel(gds_path, band, height, layer_table, cell_name=None):
    """Fail when any Metal2 drawing or pin shape of the slice lies in the band from y = 0 to height."""
    try:
        numbers = kit_tables.layer_numbers(layer_table, CHANNEL_LAYERS)
    except kit_tables.KitError as error:
        raise FrameError(str(error)) from None
    low, high = band
    if not low < high:
        raise FrameError(f"channel x {low:g} to {high:g} um is empty")
    layout, cell = read_slice(gds_path, cell_name)
    unit = layout.dbu
    area = db.Region(db.Box(math.floor(low / unit + 1e-6), 0, math.ceil(high / unit - 1e-6), round(height / unit)))

    conflicts = []
    for name in CHANNEL_LAYERS:
        index = layout.find_layer(*numbers[name])
        if index is None:
            continue
        shapes = db.Region(cell.begin_shapes_rec(index))
        shapes.merged_semantics = False
        for polygon in shapes.overlapping(area).each():
            box = polygon.bbox()
            conflicts.append((box.left, box.bottom, box.right, box.top, name))
    if conflicts:
        conflicts.sort()
        listed = [f"{name} box ({x1 * unit:.3f}, {y1 * unit:.3f}) to ({x2 * unit:.3f}, {y2 * unit:.3f}) um"
                  for x1, y1, x2, y2, name in conflicts[:LISTED_CONFLICTS]]
        more = len(conflicts) - LISTED_CONFLICTS
        if more > 0:
            listed.append(f"{more} more")
        raise FrameError(f"{cell.name}: Metal2 in the feed-through channel x {low:.3f} to {high:.3f} um, "
                         f"y 0 to {height:g} um: {'; '.join(listed)}")


# RESOLVED FRAME
def resolve(frame_file=FRAME_FILE):
    """The frame with its width, keep-away and channel taken from the kit; raises FrameError on any fault."""
    frame = json.loads(Path(frame_file).read_text())
    macros = read_lef(kit_file(frame, "pad_lef"))
    width = frame_width(macros, frame["width_cell"])
    if abs(width - frame["pad_width_class"]) > 1e-6:
        raise FrameError(f"{frame['width_cell']} is {width:g} um wide, not the {frame['pad_width_class']:g} um pitch")
    pins = frame["pins"]
    spans = kit_edge_pins(macros, pins["kit_layers"], width)
    check_slots(pins["slots"], pins["width"], pins["keep_away"], spans, width)
    low = min(x1 for x1, _, _ in spans)
    high = max(x2 for _, x2, _ in spans)
    return frame | {"width": width, "kit_pin_span": [low, high],
                    "channel": kit_channel(frame, macros=macros),
                    "slot_clearance": {str(centre): round(slot_clearance(centre, pins["width"], spans)[0], 4)
                                       for centre in pins["slots"]}}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "frame.json"
    try:
        frame = resolve(FRAME_FILE)
    except (FrameError, KeyError, ValueError, OSError) as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(frame, indent=2) + "\n")
    low, high = frame["channel"]
    print(f"frame: {frame['width']:g} x {frame['height']:g} um, kit pins at x {frame['kit_pin_span'][0]:g} "
          f"to {frame['kit_pin_span'][1]:g} um, channel x {low:g} to {high:g} um, "
          f"slots clear by {min(frame['slot_clearance'].values()):g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
