import re
from pathlib import Path

from isoslice.characterise import liberty

SPECIFY = re.compile(r"\n\s*specify\b.*?\bendspecify\b[^\n]*", re.DOTALL)
END = re.compile(r"\n\s*endmodule\b")


def reference_delay(library, cell, kind, slew, load):
    """The delay table entry at the reference slew and load, in the library's time unit."""
    try:
        return table_entry(library, cell, kind, slew, load)
    except liberty.LibertyError as error:
        name = library.args[0] if library.args else "library"
        raise liberty.LibertyError(f"{name}: {error}") from None


# Each table group of an output pin and the kind of template its tables name
TEMPLATES = {"timing": "lu_table_template", "internal_power": "power_lut_template"}


def table_entry(library, cell, kind, slew, load, group="timing"):
    """The entry of one table of the cell's single timing (or internal_power) group at a grid
    point of its template."""
    table = timing_table(library, cell, kind, group)
    slews, loads = liberty.axes(library, table, TEMPLATES[group])
    if slew not in slews or load not in loads:
        raise liberty.LibertyError(f"reference {slew:g} ns, {load:g} fF is no grid point")
    values = liberty.values(table)
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise liberty.LibertyError(f"{cell} {kind} is not {len(slews)} by {len(loads)} like {table.args[0]}")
    return values[slews.index(slew)][loads.index(load)]


def timing_table(library, cell, kind, group="timing"):
    found = [entry for pin in liberty.find(liberty.one(library, "cell", cell), "pin")
             for entry in liberty.find(pin, group)]
    if len(found) != 1:
        raise liberty.LibertyError(f"{cell} has {len(found)} {group} groups, not one")
    return liberty.one(found[0], kind)


def specify(typical, others, cell, pin, out, slew, load):
    """A specify block whose min and max are the least and greatest delay over the Liberty
    files and whose typ is the typical file's."""
    triples = []
    for kind in ("cell_rise", "cell_fall"):
        middle = reference_delay(typical, cell, kind, slew, load)
        every = [middle] + [reference_delay(library, cell, kind, slew, load) for library in others]
        triples.append(":".join(f"{value:.6g}" for value in (min(every), middle, max(every))))
    return ["  specify",
            f"    // {pin} to {out} at a {slew:g} ns input slew into {load:g} fF, min:typ:max over the",
            "    // Liberty files. Written by isoslice.characterise.",
            f"    ({pin} => {out}) = ({triples[0]}, {triples[1]});",
            "  endspecify"]


def rewrite(source, block):
    """The Verilog module with its specify block replaced or added before endmodule."""
    text = SPECIFY.sub("", source)
    matches = list(END.finditer(text))
    if len(matches) != 1:
        raise liberty.LibertyError(f"expected one endmodule, found {len(matches)}")
    cut = matches[0].start()
    return text[:cut].rstrip("\n") + "\n\n" + "\n".join(block) + text[cut:]


def source(path):
    """The hand-written model that the specify block goes into."""
    path = Path(path)
    if not path.is_file():
        raise liberty.LibertyError(f"no Verilog source {path}")
    return path.read_text()


def write(source_path, target_path, block):
    text = source(source_path)
    target = Path(target_path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(rewrite(text, block))
