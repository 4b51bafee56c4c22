"""Slice frame: numbers from tech/frame.json, width and pin keep-away from the kit's pad LEF."""

import json
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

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


def resolve(frame_file=FRAME_FILE):
    """The frame with its width and keep-away taken from the kit; raises FrameError on any fault."""
    frame = json.loads(Path(frame_file).read_text())
    kit = kit_root(frame["kit"])
    macros = read_lef(kit / frame["pad_lef"])
    width = frame_width(macros, frame["width_cell"])
    if abs(width - frame["pad_width_class"]) > 1e-6:
        raise FrameError(f"{frame['width_cell']} is {width:g} um wide, not the {frame['pad_width_class']:g} um pitch")
    pins = frame["pins"]
    spans = kit_edge_pins(macros, pins["kit_layers"], width)
    check_slots(pins["slots"], pins["width"], pins["keep_away"], spans, width)
    low = min(x1 for x1, _, _ in spans)
    high = max(x2 for _, x2, _ in spans)
    return frame | {"width": width, "kit_pin_span": [low, high],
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
    print(f"frame: {frame['width']:g} x {frame['height']:g} um, kit pins at x {frame['kit_pin_span'][0]:g} "
          f"to {frame['kit_pin_span'][1]:g} um, slots clear by {min(frame['slot_clearance'].values()):g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
