import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpfa])?", re.IGNORECASE)
NODE = re.compile(r"[\w!<>\[\]]+")
NAME = re.compile(r"[A-Za-z_][\w<>\[\]]*")
MOS_MODEL = re.compile(r"sg13_(?:lv|hv)_(?:nmos|pmos)")
DIODE_MODELS = ("dantenna", "dpantenna")
TIE_MODELS = ("ptap1", "ntap1")

# Parameters each line form may carry, by lower-case key
MOS_KEYS = {"w", "l", "ng", "m"}
DIODE_KEYS = {"w", "l", "a", "p", "m"}
TIE_KEYS = {"r", "a", "perim", "w", "l"}
RESISTOR_KEYS = {"w", "l", "ps", "b", "m", "trise"}

# Calibre writes the poly resistor as an R line with a substrate and a device tag. signoff and Magic
# know it as the kit's three-terminal rppd subcircuit, so the converter writes that instead.
RESISTORS = {"res_rppd": "rppd"}


class CdlError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    where: str
    lines: list = field(default_factory=list)
    calls: list = field(default_factory=list)  # (callee, node count, where)


# LINES

def logical_lines(path):
    """(line number, text) with + continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: no such CDL file")
    try:
        raw_lines = path.read_text(encoding="utf-8").splitlines()
    except UnicodeDecodeError as error:
        raise CdlError(f"{path}: not a text file ({error})") from None

    pending = None
    for number, raw in enumerate(raw_lines, 1):
        line = raw.strip()
        if line.startswith("+"):
            if pending is None:
                raise CdlError(f"{path.name}:{number}: continuation line with no line to continue")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
            pending = None
        if not line or line.startswith("*"):
            continue
        pending = (number, line)
    if pending is not None:
        yield pending


def parameters(words, allowed, where):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or key.lower() not in allowed:
            raise CdlError(f"{where}: unexpected parameter {word!r}")
        if key.lower() in values:
            raise CdlError(f"{where}: parameter {key} given twice")
        if not NUMBER.fullmatch(value):
            raise CdlError(f"{where}: {key}={value!r} is not a number")
        values[key.lower()] = (key, value)
    return values


def nodes_of(words, where):
    for word in words:
        if not NODE.fullmatch(word):
            raise CdlError(f"{where}: garbled node {word!r}")
    return words


def split_parameters(words):
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[:first], words[first:]


def written(values):
    return " ".join(f"{key}={value}" for key, value in values.values())


# ELEMENTS

def mos(words, where):
    plain, settings = split_parameters(words[1:])
    if len(plain) != 5 or not MOS_MODEL.fullmatch(plain[4]):
        raise CdlError(f"{where}: a MOS line needs four nodes and an sg13 MOS model")
    nodes_of(plain[:4], where)
    values = parameters(settings, MOS_KEYS, where)
    if not {"w", "l"} <= set(values):
        raise CdlError(f"{where}: MOS {words[0]} has no w or l")
    return f"{words[0]} {' '.join(plain)} {written(values)}"


def diode(words, where):
    plain, settings = split_parameters(words[1:])
    if len(plain) != 3 or plain[2] not in DIODE_MODELS:
        raise CdlError(f"{where}: a diode line needs two nodes and dantenna or dpantenna")
    nodes_of(plain[:2], where)
    values = parameters(settings, DIODE_KEYS, where)
    return f"{words[0]} {' '.join(plain)} {written(values)}"


def resistor(words, where):
    marked = [word for word in words[1:] if word.startswith("$")]
    plain, settings = split_parameters([word for word in words[1:] if not word.startswith("$")])
    if len(plain) != 3 or not NUMBER.fullmatch(plain[2]):
        raise CdlError(f"{where}: a resistor line needs two nodes and a value")
    nodes_of(plain[:2], where)
    substrate = [word for word in marked if word.upper().startswith("$SUB=")]
    tags = [word for word in marked if word.startswith("$[")]
    if len(substrate) != 1 or len(tags) != 1 or len(marked) != 2:
        raise CdlError(f"{where}: a resistor line needs one $SUB= and one $[device] tag")
    tag = re.fullmatch(r"\$\[(\w+)\]", tags[0])
    if not tag or tag[1] not in RESISTORS:
        raise CdlError(f"{where}: unknown resistor device {tags[0]!r}")
    bulk = substrate[0].split("=", 1)[1]
    nodes_of([bulk], where)
    values = parameters(settings, RESISTOR_KEYS, where)
    if not {"w", "l"} <= set(values):
        raise CdlError(f"{where}: resistor {words[0]} has no w or l")
    return f"X{words[0]} {plain[0]} {plain[1]} {bulk} {RESISTORS[tag[1]]} {written(values)}"


def instance(words, where, calls):
    if "/" not in words:
        raise CdlError(f"{where}: an instance line needs '/' before its cell")
    slash = words.index("/")
    nodes = nodes_of(words[1:slash], where)
    if slash + 1 >= len(words) or not NAME.fullmatch(words[slash + 1]):
        raise CdlError(f"{where}: instance {words[0]} names no cell")
    cell, settings = words[slash + 1], words[slash + 2:]
    if cell in TIE_MODELS:
        if len(nodes) != 2:
            raise CdlError(f"{where}: a {cell} tie joins exactly two nodes")
        return f"{words[0]} {' '.join(nodes)} {cell} {written(parameters(settings, TIE_KEYS, where))}"
    if settings:
        raise CdlError(f"{where}: unexpected parameters on instance {words[0]}")
    calls.append((cell, len(nodes), where))
    return f"{words[0]} {' '.join(nodes)} {cell}"


# FILE

def read_cdl(path):
    """Every subcircuit of a CDL file, converted line by line; any line not understood is an error."""
    path = Path(path)
    found, inside = {}, None
    for number, line in logical_lines(path):
        where = f"{path.name}:{number}"
        words = line.split()
        head = words[0].upper()
        if head == ".PARAM":
            if len(words) > 1:
                raise CdlError(f"{where}: .PARAM with values is not supported")
        elif head == ".SUBCKT":
            if inside is not None:
                raise CdlError(f"{where}: .SUBCKT inside {inside.name}")
            if len(words) < 2 or not NAME.fullmatch(words[1]):
                raise CdlError(f"{where}: .SUBCKT with no name")
            if words[1] in found:
                raise CdlError(f"{where}: {words[1]} is defined twice")
            inside = Subcircuit(words[1], nodes_of(words[2:], where), where)
        elif head == ".ENDS":
            if inside is None:
                raise CdlError(f"{where}: .ENDS outside any subcircuit")
            if len(words) > 2 or len(words) == 2 and words[1] != inside.name:
                raise CdlError(f"{where}: .ENDS does not close {inside.name}")
            found[inside.name] = inside
            inside = None
        elif head.startswith("."):
            raise CdlError(f"{where}: unknown card {words[0]}")
        elif inside is None:
            raise CdlError(f"{where}: element outside any subcircuit")
        elif not NAME.fullmatch(words[0]):
            raise CdlError(f"{where}: garbled element name {words[0]!r}")
        elif head[0] == "M":
            inside.lines.append(mos(words, where))
        elif head[0] == "D":
            inside.lines.append(diode(words, where))
        elif head[0] == "R":
            inside.lines.append(resistor(words, where))
        elif head[0] == "X":
            inside.lines.append(instance(words, where, inside.calls))
        else:
            raise CdlError(f"{where}: unknown element {words[0]}")
    if inside is not None:
        raise CdlError(f"{path.name}: {inside.name} ({inside.where}) has no .ENDS")
    if not found:
        raise CdlError(f"{path.name}: no subcircuit found")
    return found


def needed(subcircuits, cells):
    """The named cells and all they call, callees first."""
    order = []

    def visit(name, chain):
        if name in chain:
            raise CdlError(f"{name} calls itself through {' -> '.join(chain)}")
        if name in order:
            return
        part = subcircuits[name]
        for callee, count, where in part.calls:
            if callee not in subcircuits:
                raise CdlError(f"{where}: {callee} is not defined")
            if count != len(subcircuits[callee].ports):
                raise CdlError(f"{where}: {count} nodes for {callee}, which has {len(subcircuits[callee].ports)} ports")
            visit(callee, (*chain, name))
        order.append(name)

    for name in cells:
        if name not in subcircuits:
            raise CdlError(f"{name} is not in the CDL file")
        visit(name, ())
    return order


def convert(source, target, cells):
    source, target = Path(source), Path(target)
    subcircuits = read_cdl(source)
    blocks = [f"* {', '.join(cells)} and what they call, converted from {source.name}"]
    for name in needed(subcircuits, cells):
        part = subcircuits[name]
        blocks.append("\n".join([f".SUBCKT {name} {' '.join(part.ports)}".rstrip(), *part.lines, ".ENDS"]))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n\n".join(blocks) + "\n")
    return target


def main(argv):
    if len(argv) < 4:
        print("usage: padcdl SOURCE.cdl TARGET.cdl CELL...", file=sys.stderr)
        return 2
    try:
        convert(argv[1], argv[2], argv[3:])
    except CdlError as error:
        print(f"padcdl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
