import json
import re
import sys
from pathlib import Path

from isoslice import frame, spice
from isoslice.characterise import setup
from isoslice.spice import statements
from isoslice.well import WellError, mp_well, one_well

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ls_dls_inv_1" / "leakage.sp"
SLICE = "ls_dls_inv_1"
SLICE_GDS = ROOT / "build" / "gds" / f"{SLICE}.gds"
CONFIG = ROOT / "signoff" / "isoslice.toml"
TOLERANCE = 5e-5  # um or um2, half the last digit that isoslice/well.py keeps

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


def unreached(found, cells):
    """Each junction of a bench that misses its stage: an isolbox must span that stage's VA, VDDH
    and VSS, and MP's ddnwpsub its VDDH and VSS, on a stage that carries an isolbox."""
    wrong, wells = [], set()
    for entry in found:
        if entry["model"] != "isolbox":
            continue
        island, nwell, substrate = entry["nodes"]
        stage = island[:-len(".va")] if island.endswith(".va") else None
        if stage not in cells:
            wrong.append(f"{entry['instance']}: island on {island}, which is no stage's va")
            continue
        supply, vss = cells[stage]
        if nwell != supply or ground(substrate) != ground(vss):
            wrong.append(f"{entry['instance']}: NWell and substrate on {nwell} and {substrate}, "
                         f"not on {stage}'s {supply} and {vss}")
            continue
        wells.add((supply, ground(vss)))
    for entry in found:
        if entry["model"] == "ddnwpsub" and (entry["nodes"][0], ground(entry["nodes"][1])) not in wells:
            wrong.append(f"{entry['instance']}: on {' '.join(entry['nodes'])}, not on the VDDH and VSS of a "
                         "stage that carries an isolbox")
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


def fixture_mismatches(found, header, mp, tolerance=TOLERANCE):
    """The fixture must hold exactly the nBuLay's diode and MP's NWell diode at their drawn sizes."""
    wells = {"nBuLay": buried(header), "MP's NWell": mp}
    if len(found) != len(wells):
        return [f"the fixture holds {len(found)} ddnwpsub lines, not {len(wells)}"]
    wrong = []
    for well, target in wells.items():
        close = [entry for entry in found
                 if all(abs(entry["sizes"][measure] - value) <= tolerance for measure, value in target.items())]
        if len(close) != 1:
            sizes = " ".join(f"{measure} = {value:g}" for measure, value in target.items())
            wrong.append(f"{len(close)} fixture lines match the drawn {well} ({sizes}), not one")
    return wrong


# COMPARISON
def mismatches(found, header, mp, tolerance=TOLERANCE):
    """Each size written in the deck that differs from the drawn one by more than the tolerance."""
    drawn = {"isolbox": header, "ddnwpsub": mp}
    wrong = []
    for entry in found:
        for measure, value in entry["sizes"].items():
            target = drawn[entry["model"]][measure]
            if abs(value - target) > tolerance:
                wrong.append(f"{entry['instance']} {measure} = {value:g} in the deck, {target:g} drawn")
    return wrong


def drawn(gds=SLICE_GDS):
    table = frame.kit_file(json.loads(frame.FRAME_FILE.read_text()), "layer_table")
    return one_well(gds, SLICE, table), mp_well(gds, SLICE, table)


def check(deck=DECK, gds=SLICE_GDS, config=CONFIG):
    """Every way the leakage bench and the cell's fixture differ from the built slice."""
    header, mp = drawn(gds)
    text = Path(deck).read_text()
    found = junctions(text)
    wrong = mismatches(found, header, mp) + unreached(found, stages(text))
    try:
        lines = setup.fixture(setup.load(config), SLICE)
    except setup.SetupError as error:
        raise DeckError(str(error)) from None
    return wrong + fixture_mismatches(fixture_junctions(lines), header, mp)


def main(argv):
    paths = [Path(argument) for argument in argv[1:4]]
    try:
        wrong = check(*paths)
    except (DeckError, WellError, frame.FrameError, OSError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    for line in wrong:
        print(f"junctions: {line}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
