import json
import re
import sys
from pathlib import Path

from isoslice import frame, spice
from isoslice.characterise import setup
from isoslice.spice import statements
from isoslice.well import WellError, mp_well, one_well, stage_wells

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ls_dls_inv_1" / "leakage.sp"
SLICE = "ls_dls_inv_1"
SLICE_GDS = ROOT / "build" / "gds" / f"{SLICE}.gds"
CONFIG = ROOT / "signoff" / "isoslice.toml"
TOLERANCE = 5e-5  # um or um2, half the last digit that isoslice/well.py keeps

# cell: (leakage bench, VA net of each stage, stage 1 leftmost in the layout)
CELLS = {
    "ls_dls_inv_1": (DECK, ("va",)),
    "ls_dls_buf_1": (ROOT / "benches" / "ls_dls_buf_1" / "buf_leakage.sp", ("va1", "va2")),
}

# instance keyword: (measure, unit scale)
MODELS = {
    "isolbox": {"l": ("length_um", 1e-6), "w": ("width_um", 1e-6),
                "aw": ("island_area_um2", 1e-12), "pw": ("island_perimeter_um", 1e-6),
                "ab": ("buried_area_um2", 1e-12), "pb": ("buried_perimeter_um", 1e-6)},
    "ddnwpsub": {"l": ("length_um", 1e-6), "w": ("width_um", 1e-6),
                 "ab": ("area_um2", 1e-12), "pb": ("perimeter_um", 1e-6)},
}
PINS = {"isolbox": 3, "ddnwpsub": 2}
PAIR = re.compile(r"(\w+)\s*=\s*(\S+)")
REFERENCE = re.compile(r"\{(\w+)\}")


class DeckError(Exception):
    pass


def number(text):
    try:
        return spice.number(text)
    except ValueError:
        raise DeckError(f"{text!r} is not a number with a unit prefix") from None


def pairs(words, where):
    """name=value words of one line; a stray word is refused."""
    text = " ".join(words)
    found = PAIR.findall(text)
    if PAIR.sub("", text).strip():
        raise DeckError(f"{where}: unreadable words {PAIR.sub('', text).split()}")
    return found


# DECK
def parameters(text):
    values = {}
    for line in statements(text):
        words = line.split()
        if words[0].lower() != ".param":
            continue
        for name, value in pairs(words[1:], line):
            name = name.lower()
            if name in values:
                raise DeckError(f".param {name} is set twice")
            values[name] = value
    return values


def resolve(value, params, where):
    reference = REFERENCE.fullmatch(value)
    if reference:
        name = reference[1].lower()
        if name not in params:
            raise DeckError(f"{where}: no .param {name}")
        value = params[name]
    try:
        return number(value)
    except DeckError as error:
        raise DeckError(f"{where}: {error}") from None


def instances(text):
    """Every subcircuit instance of a deck as (name, nodes, subcircuit, parameter words)."""
    found = []
    for line in statements(text):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        split = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if split < 2:
            raise DeckError(f"{words[0]}: no subcircuit name")
        found.append((words[0], [node.lower() for node in words[1:split - 1]], words[split - 1].lower(),
                      words[split:]))
    return found


def junctions(text, required=tuple(MODELS)):
    """Every isolbox and ddnwpsub instance of a deck with its nodes and its sizes in um and um2,
    by the keys of isoslice/well.py."""
    params = parameters(text)
    found = []
    for name, nodes, model, settings in instances(text):
        if model not in MODELS:
            continue
        keys = MODELS[model]
        given = {}
        for keyword, value in pairs(settings, name):
            keyword = keyword.lower()
            if keyword not in keys:
                raise DeckError(f"{name}: {model} takes no {keyword}")
            measure, scale = keys[keyword]
            given[measure] = round(resolve(value, params, name) / scale, 9)
        missing = [keyword for keyword in keys if keys[keyword][0] not in given]
        if missing:
            raise DeckError(f"{name}: {model} lacks {', '.join(missing)}, so the kit default would stand")
        if len(nodes) != PINS[model]:
            raise DeckError(f"{name}: {model} takes {PINS[model]} nodes, not {len(nodes)}")
        found.append({"instance": name, "model": model, "nodes": nodes, "sizes": given})
    for model in required:
        if not any(entry["model"] == model for entry in found):
            raise DeckError(f"the deck has no {model} instance")
    return found


# NODES
def stages(text, cell=SLICE):
    """{instance: (VDDH node, VSS node)} of every instance of the cell (ports A Y VDDH VSS)."""
    found = {}
    for name, nodes, model, _ in instances(text):
        if model == cell.lower():
            if len(nodes) != 4:
                raise DeckError(f"{name}: {cell} takes 4 nodes, not {len(nodes)}")
            found[name.lower()] = (nodes[2], nodes[3])
    return found


def ground(node):
    return "0" if node in ("0", "gnd") else node


def unreached(found, cells, islands=("va",)):
    """Each junction of a bench that misses its stage. islands names the VA net of each stage of
    the cell. An isolbox must span one VA of a cell instance and that instance's VDDH and VSS, an
    instance with an isolbox must carry one on every VA, and MP's ddnwpsub must sit on the VDDH
    and VSS of such an instance, one for each of its stages."""
    wrong, carried = [], {}
    for entry in found:
        if entry["model"] != "isolbox":
            continue
        island, nwell, substrate = entry["nodes"]
        owner, _, net = island.rpartition(".")
        if owner not in cells or net not in islands:
            wrong.append(f"{entry['instance']}: island on {island}, which is no stage's va")
            continue
        supply, vss = cells[owner]
        if nwell != supply or ground(substrate) != ground(vss):
            wrong.append(f"{entry['instance']}: NWell and substrate on {nwell} and {substrate}, "
                         f"not on {owner}'s {supply} and {vss}")
            continue
        carried.setdefault(owner, []).append(net)

    # ONE ISOLBOX ON EVERY VA
    wanted = {}
    for owner, nets in sorted(carried.items()):
        for net in islands:
            if nets.count(net) != 1:
                wrong.append(f"{owner}: {nets.count(net)} isolbox instances on {owner}.{net}, not one")
        supply, vss = cells[owner]
        wanted[(supply, ground(vss))] = wanted.get((supply, ground(vss)), 0) + len(islands)

    # ONE MP NWELL DIODE FOR EVERY STAGE
    counted = {}
    for entry in found:
        if entry["model"] != "ddnwpsub":
            continue
        pair = (entry["nodes"][0], ground(entry["nodes"][1]))
        if pair not in wanted:
            wrong.append(f"{entry['instance']}: on {' '.join(entry['nodes'])}, not on the VDDH and VSS of a "
                         "stage that carries an isolbox")
            continue
        counted[pair] = counted.get(pair, 0) + 1
    for pair, count in sorted(wanted.items()):
        if counted.get(pair, 0) != count:
            wrong.append(f"{counted.get(pair, 0)} ddnwpsub instances on {' '.join(pair)}, not {count}, "
                         "one for each stage there")
    return wrong


# FIXTURE
def fixture_junctions(lines):
    """The ddnwpsub lines of a cell's fixture, which may carry nothing else with a well model."""
    found = junctions("\n".join(["* fixture", *lines]) + "\n", required=("ddnwpsub",))
    for entry in found:
        if entry["model"] != "ddnwpsub":
            raise DeckError(f"{entry['instance']}: the fixture carries only junctions between ports, so it "
                            f"takes no {entry['model']}")
        if entry["nodes"] != ["vddh", "vss"]:
            raise DeckError(f"{entry['instance']}: on {' '.join(entry['nodes'])}, not on VDDH and VSS")
    return found


def buried(header):
    """The nBuLay of the isolated well as the isolbox's own ddnwpsub takes it."""
    return {"length_um": header["length_um"], "width_um": header["width_um"],
            "area_um2": header["buried_area_um2"], "perimeter_um": header["buried_perimeter_um"]}


def fits(entry, target, tolerance):
    return all(abs(entry["sizes"][measure] - value) <= tolerance for measure, value in target.items())


def matching(found, targets, tolerance):
    """{line index: target index} pairing each line with one target of its size, as many as can be
    paired (a bipartite matching, because equal stages give equal sizes)."""
    owner = {}

    def place(target, seen):
        for index, entry in enumerate(found):
            if index in seen or not fits(entry, targets[target], tolerance):
                continue
            seen.add(index)
            if index not in owner or place(owner[index], seen):
                owner[index] = target
                return True
        return False

    for target in range(len(targets)):
        place(target, set())
    return owner


def unmatched(found, wells, tolerance):
    """The drawn wells, as (name, sizes), left without a line of their own."""
    paired = set(matching(found, [sizes for _, sizes in wells], tolerance).values())
    return [well for number, well in enumerate(wells) if number not in paired]


def stage_names(count):
    if count == 1:
        return [("nBuLay", "MP's NWell")]
    return [(f"stage {number} nBuLay", f"stage {number} MP NWell") for number in range(1, count + 1)]


def stage_fixture_mismatches(found, stages, tolerance=TOLERANCE):
    """The fixture must hold exactly the nBuLay diode and MP NWell diode of every stage, each at
    its drawn size. stages holds (isolated well, MP NWell) for each stage."""
    wells = []
    for (header, mp), (buried_name, mp_name) in zip(stages, stage_names(len(stages))):
        wells += [(buried_name, buried(header)), (mp_name, mp)]
    if len(found) != len(wells):
        return [f"the fixture holds {len(found)} ddnwpsub lines, not {len(wells)}"]
    wrong = []
    for name, target in unmatched(found, wells, tolerance):
        sizes = " ".join(f"{measure} = {value:g}" for measure, value in target.items())
        wrong.append(f"no fixture line is left for the drawn {name} ({sizes})")
    return wrong


def fixture_mismatches(found, header, mp, tolerance=TOLERANCE):
    """The fixture must hold exactly the nBuLay's diode and MP's NWell diode at their drawn sizes."""
    return stage_fixture_mismatches(found, [(header, mp)], tolerance)


# COMPARISON
def differences(entry, target, tolerance):
    return [f"{entry['instance']} {measure} = {value:g} in the deck, {target[measure]:g} drawn"
            for measure, value in entry["sizes"].items() if abs(value - target[measure]) > tolerance]


def stage_mismatches(found, stages, islands=("va",), tolerance=TOLERANCE):
    """Each size written in the deck that differs from the drawn one by more than the tolerance.
    An isolbox is held to the well of the stage whose VA it sits on, or, on no stage's VA (which
    unreached reports), to the well it differs from least. MP's ddnwpsub lines, whose nodes cannot
    tell the stages apart, are paired by size with the MP NWells of the stages on their VDDH, and
    a line left over is held to the NWell left over that it differs from least."""
    wrong, groups = [], {}
    for entry in found:
        if entry["model"] == "ddnwpsub":
            groups.setdefault((entry["nodes"][0], ground(entry["nodes"][1])), []).append(entry)
            continue
        net = entry["nodes"][0].rpartition(".")[2]
        headers = [stages[islands.index(net)][0]] if net in islands else [header for header, _ in stages]
        wrong += min((differences(entry, header, tolerance) for header in headers), key=len)

    mps = [mp for _, mp in stages]
    for group in groups.values():
        targets = mps * -(-len(group) // len(mps))
        owner = matching(group, targets, tolerance)
        spare = [target for number, target in enumerate(targets) if number not in owner.values()]
        for index, entry in enumerate(group):
            if index not in owner:
                wrong += min((differences(entry, target, tolerance) for target in spare), key=len)
    return wrong


def mismatches(found, header, mp, tolerance=TOLERANCE):
    """Each size written in the deck that differs from the drawn one by more than the tolerance."""
    return stage_mismatches(found, [(header, mp)], tolerance=tolerance)


def layer_table():
    return frame.kit_file(json.loads(frame.FRAME_FILE.read_text()), "layer_table")


def drawn(gds=SLICE_GDS):
    table = layer_table()
    return one_well(gds, SLICE, table), mp_well(gds, SLICE, table)


def drawn_stages(cell, gds=None):
    """(isolated well, MP NWell) of each stage of a listed cell on its built GDS, stage 1 leftmost."""
    if cell not in CELLS:
        raise DeckError(f"no junction check for {cell}; the listed cells are {', '.join(CELLS)}")
    gds = ROOT / "build" / "gds" / f"{cell}.gds" if gds is None else gds
    return stage_wells(gds, cell, layer_table(), len(CELLS[cell][1]))


def check_cell(cell, deck=None, gds=None, config=CONFIG):
    """Every way a cell's leakage bench and fixture differ from its built slice."""
    stages_drawn = drawn_stages(cell, gds)
    bench, islands = CELLS[cell]
    text = Path(bench if deck is None else deck).read_text()
    found = junctions(text)
    wrong = stage_mismatches(found, stages_drawn, islands) + unreached(found, stages(text, cell), islands)
    try:
        lines = setup.fixture(setup.load(config), cell)
    except setup.SetupError as error:
        raise DeckError(str(error)) from None
    return wrong + stage_fixture_mismatches(fixture_junctions(lines), stages_drawn)


def check(deck=DECK, gds=SLICE_GDS, config=CONFIG):
    """Every way the leakage bench and the cell's fixture differ from the built slice."""
    return check_cell(SLICE, deck, gds, config)


def main(argv):
    arguments = argv[1:]
    cell = SLICE
    if arguments[:1] == ["--cell"]:
        if len(arguments) < 2:
            print("usage: python -m isoslice.junctions [--cell CELL] [DECK [GDS [CONFIG]]]", file=sys.stderr)
            return 2
        cell, arguments = arguments[1], arguments[2:]
    paths = [Path(argument) for argument in arguments[:3]]
    try:
        wrong = check_cell(cell, *paths)
    except (DeckError, WellError, frame.FrameError, OSError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    for line in wrong:
        print(f"junctions: {line}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
