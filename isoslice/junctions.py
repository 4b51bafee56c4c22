import json
import re
import sys
from pathlib import Path

from isoslice import frame, spice
from isoslice.spice import statements
from isoslice.study.wells import StudyError, mp_well
from isoslice.well import WellError, one_well

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ls_dls_inv_1" / "leakage.sp"
SLICE = "ls_dls_inv_1"
SLICE_GDS = ROOT / "build" / "gds" / f"{SLICE}.gds"
TOLERANCE = 5e-5  # um or um2, half the last digit that isoslice/well.py keeps

# instance keyword: (measure, unit scale)
MODELS = {
    "isolbox": {"l": ("length_um", 1e-6), "w": ("width_um", 1e-6),
                "aw": ("island_area_um2", 1e-12), "pw": ("island_perimeter_um", 1e-6),
                "ab": ("buried_area_um2", 1e-12), "pb": ("buried_perimeter_um", 1e-6)},
    "ddnwpsub": {"l": ("length_um", 1e-6), "w": ("width_um", 1e-6),
                 "ab": ("area_um2", 1e-12), "pb": ("perimeter_um", 1e-6)},
}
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


def junctions(text):
    """Every isolbox and ddnwpsub instance of a deck with its sizes in um and um2, by the
    keys of isoslice/well.py and isoslice/study/wells.py."""
    params = parameters(text)
    found = []
    for line in statements(text):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        split = next((k for k, word in enumerate(words) if "=" in word), len(words))
        model = words[split - 1].lower()
        if model not in MODELS:
            continue
        keys = MODELS[model]
        given = {}
        for keyword, value in pairs(words[split:], words[0]):
            keyword = keyword.lower()
            if keyword not in keys:
                raise DeckError(f"{words[0]}: {model} takes no {keyword}")
            measure, scale = keys[keyword]
            given[measure] = round(resolve(value, params, words[0]) / scale, 9)
        missing = [keyword for keyword in keys if keys[keyword][0] not in given]
        if missing:
            raise DeckError(f"{words[0]}: {model} lacks {', '.join(missing)}, so the kit default would stand")
        found.append({"instance": words[0], "model": model, "sizes": given})
    for model in MODELS:
        if not any(entry["model"] == model for entry in found):
            raise DeckError(f"the deck has no {model} instance")
    return found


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


def main(argv):
    deck = Path(argv[1]) if len(argv) > 1 else DECK
    gds = Path(argv[2]) if len(argv) > 2 else SLICE_GDS
    try:
        header, mp = drawn(gds)
        wrong = mismatches(junctions(deck.read_text()), header, mp)
    except (DeckError, WellError, StudyError, frame.FrameError, OSError) as error:
        print(f"junctions: {error}", file=sys.stderr)
        return 1
    for line in wrong:
        print(f"junctions: {line}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
