import re

OPTIONS = ".option gmin=1e-18"
GMIN = 1e-18

OPTION_LINE = re.compile(r"\.opt(?:ion|ions)?(?=\s|$)(.*)", re.IGNORECASE)
CONTROL_OPTION = re.compile(r"option(?=\s|$)(.*)", re.IGNORECASE)
GMIN_SETTING = re.compile(r"(?<![\w.])gmin\s*=\s*(\S+)", re.IGNORECASE)
PLAIN_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def deck(title, lines, options=OPTIONS):
    if "\n" in title or not title.strip():
        raise ValueError(f"deck title must be one non-empty line: {title!r}")
    text = "\n".join([title, options, *lines, ".end"]) + "\n"
    if not has_gmin(text):
        raise ValueError(f"deck {title!r} does not set gmin={GMIN:g}")
    return text


def statements(text):
    """Logical lines after the title, with comments dropped and + lines joined."""
    joined = []
    for raw in text.splitlines()[1:]:
        line = re.split(r";|//|\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:]
            continue
        joined.append(line)
    return joined


def gmin_settings(text):
    """Every gmin value the deck sets, from .option lines and control-block option commands."""
    values, in_control = [], False
    for line in statements(text):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        else:
            found = (CONTROL_OPTION if in_control else OPTION_LINE).fullmatch(line)
            if found:
                values += GMIN_SETTING.findall(found[1])
    return values


def has_gmin(text):
    """True when the deck sets gmin and every setting is exactly 1e-18."""
    # ngspice reads .option lines even after .end, and the first gmin on a line wins over later
    # ones, so any other value anywhere counts as a deck without the floor
    values = gmin_settings(text)
    return bool(values) and all(PLAIN_NUMBER.fullmatch(value) and float(value) == GMIN
                                for value in values)


def number(text):
    """A SPICE number with an optional scale suffix (20f, 1meg); anything else raises ValueError."""
    found = SPICE_NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)
