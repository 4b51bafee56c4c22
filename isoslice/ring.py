import json
import re
import sys
from pathlib import Path

import klayout.db as db

from isoslice import frame, kit, padcdl
from isoslice.array import (KIT_CDL, METALS, ArrayError, Label, Placed, bond_centre, check_labels, check_placement,
                            is_pad, layer_of, pin_centre, read_slice_texts, transform)

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RUN = BUILD / "ring"

TOP = "pad_ring"
STDCELL_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
IO_GDS = "libs.ref/sg13g2_io/gds/sg13g2_io.gds"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
IO_LEF = "libs.ref/sg13g2_io/lef/sg13g2_io.lef"
PAD_NETLIST = BUILD / "cdl" / "sg13g2_io_ring.cdl"

CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
PAD_SUPPLIES = ("vdd", "vss", "iovdd", "iovss")
SLICE_RAILS = ("VDDH",)  # VSS joins vss through the substrate, as in the schematic
BOND_PIN = "pad"
CORE_PINS = ("c2p", "c2p_en")  # pad inputs from the 1.2 V core
HIGH_PIN = "padres"  # the analog pad's core-side pin, a 3.3 V net
DRIVEN_PIN = "c2p"
TURNS = {"N": "R0", "FN": "MY"}
INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.DOTALL | re.MULTILINE)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w*)\s*\)")
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\s.*?\+\s+(?:FIXED|PLACED|FIRM|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")


class RingError(Exception):
    pass


# INPUTS

def kit_paths():
    resolved = frame.resolve()
    root = frame.kit_root(resolved["kit"])
    return root, resolved


def layer_table():
    settings = json.loads((ROOT / "tech" / "frame.json").read_text())
    names = [f"{name}.drawing" for name in METALS + CUTS] + ["prBoundary.drawing"]
    try:
        return kit.layer_numbers(frame.kit_file(settings, "layer_table"), names)
    except (kit.KitError, frame.FrameError) as error:
        raise RingError(str(error)) from None


def map_text(layers):
    """KLayout LEF/DEF layer map: routing, special routing and via geometry on each kit layer."""
    lines = []
    for name in METALS + CUTS:
        layer, datatype = layers[f"{name}.drawing"]
        lines.append(f"{name} NET,SPNET,VIA {layer} {datatype}")
    layer, datatype = layers["prBoundary.drawing"]
    lines.append(f"DIEAREA ALL {layer} {datatype}")
    return "\n".join(lines) + "\n"


def components(def_path):
    """(instance, master, x, y, orientation) of every placed component in a DEF, coordinates in DEF units."""
    found, inside = [], False
    for line in Path(def_path).read_text().splitlines():
        if line.startswith("COMPONENTS"):
            inside = True
            continue
        if line.startswith("END COMPONENTS"):
            break
        if inside and line.strip().startswith("-"):
            match = COMPONENT.match(line)
            if not match:
                raise RingError(f"{def_path}: component line not understood: {line.strip()}")
            name, master, x, y, orientation = match.groups()
            found.append((name, master, int(x), int(y), orientation))
    if not found:
        raise RingError(f"{def_path}: no placed components")
    return found


def instances(verilog):
    """(master, instance, {pin: net}) of every instance in a flat structural Verilog text."""
    body = re.sub(r"//[^\n]*", "", verilog)
    found = []
    for master, name, connections in INSTANCE.findall(body):
        if master in ("module", "wire", "input", "output", "inout"):
            continue
        pins = dict(CONNECTION.findall(connections))
        if not pins and connections.strip():
            raise RingError(f"instance {name} of {master}: connections not understood")
        found.append((master, name, pins))
    return found


def check_netlist(verilog, slices):
    """Every slice of tech/slices.json is placed, and each slice output reaches a padres and no pad's core input."""
    placed = instances(verilog)
    problems = []
    missing = sorted(set(slices) - {master for master, _, _ in placed})
    if missing:
        problems.append(f"the ring places no {', '.join(missing)}")
    high = {}
    for master, name, pins in placed:
        for pin, kind in slices.get(master, {}).get("pins", {}).items():
            if kind.split()[0] == "OUTPUT":
                high.setdefault(pins.get(pin), []).append(f"{name}.{pin}")
    for master, name, pins in placed:
        for pin in CORE_PINS:
            net = pins.get(pin)
            for output in high.get(net, []) if net else []:
                problems.append(f"{output} (VDDH) drives {name}.{pin}, which takes 1.2 V")
    landed = {pins.get(HIGH_PIN) for _, _, pins in placed} - {None, ""}
    for net, outputs in high.items():
        if not net or net not in landed:
            problems += [f"{output} reaches no {HIGH_PIN} pin" for output in outputs]
    if problems:
        raise RingError("; ".join(problems))
    return placed


def check_slice_pads(placed, netlist, macros, slices, width, height):
    """Each slice sits on the origin of an output pad, in R0 or MY, and takes that pad's c2p net on its A."""
    pads, covers, problems = [], [], []
    for name, master, x, y, orientation in placed:
        if master in macros and is_pad(macros[master]):
            macro = macros[master]
            pads.append((name, Placed(master, x / 1000, y / 1000, TURNS.get(orientation, orientation), macro.width, macro.height)))
        elif master in slices:
            covers.append((name, Placed(master, x / 1000, y / 1000, TURNS.get(orientation, orientation), width, height)))
    pads.sort(key=lambda entry: entry[1].x)
    covers.sort(key=lambda entry: entry[1].x)
    try:
        check_placement([pad for _, pad in pads], [piece for _, piece in covers], macros, width)
    except ArrayError as error:
        raise RingError(f"placement: {error}") from None

    pins = {name: connections for _, name, connections in netlist}
    for name, piece in covers:
        pad = next(pad_name for pad_name, pad in pads if abs(pad.x - piece.x) < 1e-6)
        drive = pins.get(pad, {}).get(DRIVEN_PIN)
        inputs = [pin for pin, kind in slices[piece.cell].get("pins", {}).items() if kind.split()[0] == "INPUT"]
        if not drive:
            problems.append(f"{name} sits on {pad}, which has no {DRIVEN_PIN} net")
        elif not any(pins.get(name, {}).get(pin) == drive for pin in inputs):
            problems.append(f"{name} sits on {pad}, whose {DRIVEN_PIN} ({drive}) is on none of its inputs")
    if problems:
        raise RingError("; ".join(problems))


def check_route_report(path):
    """The router's own check: its report must exist and list no violation."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no report of the detailed router's check")
    text = path.read_text()
    if text.strip():
        count = len(re.findall(r"violation type", text, re.IGNORECASE))
        raise RingError(f"{path}: the detailed router reports violations ({count or 'unparsed'})")


# STREAM

def stream(def_path, out, slice_gds, lefs, root):
    layers = layer_table()
    map_file = RUN / f"{TOP}.map"
    map_file.parent.mkdir(parents=True, exist_ok=True)
    map_file.write_text(map_text(layers))

    macro_layouts = []
    for path in [root / STDCELL_GDS, root / IO_GDS, *slice_gds]:
        if not Path(path).is_file():
            raise RingError(f"{path}: no such GDS file")
        macro = db.Layout()
        macro.read(str(path))
        macro_layouts.append(macro)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_file)
    config.lef_files = [str(path) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2  # every macro from its GDS, never from LEF geometry
    config.macro_layouts = macro_layouts
    config.produce_labels = False
    config.produce_pins = False
    config.produce_lef_pins = False
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.create_other_layers = False
    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(TOP)
    if top is None:
        raise RingError(f"{def_path} has no design {TOP}")
    return layout, top


# LABELS

def labels(placed, macros, texts, slice_width):
    """Pad supplies and bond pads, and each slice's VDDH rail, in top cell um."""
    found = []
    bond = 0
    for name, master, x, y, orientation in placed:
        if (master in macros or master in texts) and orientation not in ("N", "FN"):
            raise RingError(f"{name} is placed {orientation}; the ring places pads and slices in N or FN only")
        if master in macros and macros[master].kind.startswith("PAD"):
            macro = macros[master]
            for pin in PAD_SUPPLIES:
                centre = pin_centre(macro, pin)
                if centre is None:
                    raise RingError(f"{master} has no {pin} pin on metal")
                found.append(Label(pin, centre[0], x / 1000 + centre[1], y / 1000 + centre[2]))
            centre = bond_centre(macro)
            if centre is None:
                raise RingError(f"{master} has no {BOND_PIN} pin on its pad edge")
            found.append(Label(f"{name}_{BOND_PIN}", centre[0], x / 1000 + centre[1], y / 1000 + centre[2]))
            bond += 1
        elif master in texts:
            turn = transform(Placed(master, x / 1000, y / 1000, "MY" if orientation == "FN" else "R0",
                                    slice_width, 0.0))
            for text, metal, tx, ty in texts[master]:
                if text in SLICE_RAILS:
                    point = turn * db.DPoint(tx, ty)
                    found.append(Label(text, metal, point.x, point.y))
    if not bond:
        raise RingError("the ring places no pad")
    return found


def slice_texts(path):
    """Cell name and (text, metal, x, y) of each label of a slice GDS."""
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"{path}: {len(tops)} top cells")
    try:
        return tops[0].name, read_slice_texts(layout, tops[0])
    except ArrayError as error:
        raise RingError(f"{path}: {error}") from None


def add_labels(layout, top, found):
    try:
        for label in found:
            top.shapes(layout.layer(*layer_of(label.layer, "text"))).insert(db.DText(label.text, label.x, label.y))
        check_labels(top, found)
    except ArrayError as error:
        raise RingError(str(error)) from None


# DRIVER

def build(def_path=RUN / "pad_ring.def", out=BUILD / "gds" / f"{TOP}.gds", slice_gds=None, slice_lefs=None):
    root, resolved = kit_paths()
    slice_gds = slice_gds or sorted((BUILD / "gds").glob("ls_*.gds"))
    slice_lefs = slice_lefs or sorted((BUILD / "lef").glob("ls_*.lef"))
    if not slice_gds:
        raise RingError("no slice GDS in build/gds; run make layout first")
    if not Path(def_path).is_file():
        raise RingError(f"{def_path}: no routed DEF; run the OpenROAD script first")
    slices = json.loads((ROOT / "tech" / "slices.json").read_text())
    netlist = check_netlist((ROOT / "ring" / f"{TOP}.v").read_text(), slices)
    check_route_report(Path(def_path).parent / "route_drc.rpt")
    macros = frame.read_lef(root / resolved["pad_lef"])
    placed = components(def_path)
    check_slice_pads(placed, netlist, macros, slices, resolved["width"], resolved["height"])

    lefs = [root / TECH_LEF, root / STDCELL_LEF, root / IO_LEF, *slice_lefs]
    layout, top = stream(def_path, out, slice_gds, lefs, root)
    texts = dict(slice_texts(path) for path in slice_gds)
    add_labels(layout, top, labels(placed, macros, texts, resolved["width"]))

    pads = sorted({master for _, master, *_ in placed if master in macros})
    padcdl.convert(root / KIT_CDL, PAD_NETLIST, pads)
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def main(argv):
    try:
        out = build()
    except (RingError, frame.FrameError, padcdl.CdlError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print(f"ring: wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
