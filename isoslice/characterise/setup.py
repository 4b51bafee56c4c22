import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from isoslice.frame import FrameError, kit_root

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "isoslice.toml"
KIT = "ihp-sg13g2"

# Model sections as signoff writes them for a corner of this kit. Resistors, capacitors and
# bipolars take the corner's res, cap and hbt (typical unless set), diodes follow the MOS process.
SECTIONS = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
            ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"), ("cornerHBT.lib", "hbt_{hbt}"),
            ("cornerDIO.lib", "dio_{process}"))
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")


class SetupError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def vddl(self):
        if "vddl" not in self.params:
            raise SetupError(f"corner {self.name} has no vddl parameter")
        return float(self.params["vddl"])


def load(path=CONFIG):
    """The configuration with its included files merged, as signoff reads it."""
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path.name}: {error}") from None
    include = data.pop("include", None)
    if include is None:
        return data
    included = load(ROOT / include if not Path(include).is_absolute() else Path(include))
    for key, value in data.items():
        if isinstance(value, list) and isinstance(included.get(key), list):
            included[key] = included[key] + value
        elif isinstance(value, dict) and isinstance(included.get(key), dict):
            included[key] = included[key] | value
        else:
            included[key] = value
    return included


def corners(config):
    """Corners by name, with entries of the same name merged."""
    merged = {}
    for entry in config.get("corner", []):
        name = entry.get("name")
        if not name:
            raise SetupError("a corner has no name")
        merged.setdefault(name, {}).update(entry)
    found = {}
    for name, entry in merged.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise SetupError(f"corner {name} lacks {', '.join(missing)}")
        if entry["process"] not in PROCESSES:
            raise SetupError(f"corner {name} has unknown process {entry['process']!r}")
        passives = {key: entry.get(key, "typ") for key in ("res", "cap", "hbt")}
        for key, value in passives.items():
            if value not in PASSIVES:
                raise SetupError(f"corner {name} has unknown {key} {value!r}")
        found[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                             dict(entry.get("params", {})), **passives)
    if not found:
        raise SetupError("the configuration has no corner")
    return found


def options(config):
    text = config.get("spice", {}).get("options", "")
    if "gmin=1e-18" not in text.replace(" ", ""):
        raise SetupError(f"[spice] options {text!r} do not set gmin=1e-18")
    return text


def header(corner, config):
    """Model lines, options, temperature and parameters, as in signoff's decks."""
    try:
        models = kit_root(KIT) / "libs.tech" / "ngspice" / "models"
    except FrameError as error:
        raise SetupError(str(error)) from None
    lines = [f".lib {models / name} {section.format(process=corner.process, res=corner.res, cap=corner.cap, hbt=corner.hbt)}"
             for name, section in SECTIONS]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    for path in lines:
        file = Path(path.split()[1])
        if not file.is_file():
            raise SetupError(f"kit model file {file} is missing")
    lines.append(f".option seed=1 {options(config)}")
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    for name, value in sorted(corner.params.items()):
        lines.append(f".param {name}={value:g}")
    return lines


def is_island_line(line):
    """True for a fixture line that belongs to the island junctions: an instance of the isolbox's
    inner diode (dpwdnw), or a .nodeset, which only those lines need."""
    words = line.split()
    if not words:
        return False
    if words[0].lower() == ".nodeset":
        return True
    names = [word for word in words[1:] if "=" not in word]
    return words[0].lower().startswith("x") and bool(names) and names[-1].lower() == "dpwdnw"


def without_island(lines):
    """A fixture without its island junctions. A continuation line is refused, because the line
    it continues could not be told apart."""
    for line in lines:
        if line.lstrip().startswith("+"):
            raise SetupError(f"fixture line {line!r} continues another; write each junction on one line")
    return [line for line in lines if not is_island_line(line)]


def fixture(config, cell):
    """The cell's fixture lines, which signoff puts around the cell in its logic and arcs decks.
    Nodes are the cell's port names."""
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    lines = []
    for entry in entries:
        text = entry.get("fixture", "")
        if not isinstance(text, str):
            raise SetupError(f"fixture of {cell} is no text")
        lines += [line.strip() for line in text.splitlines() if line.strip()]
    return lines
