import math
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_multi_liberty
from liberty.tokenized import UnexpectedToken
from liberty.types import EscapedString

THRESHOLDS = {"input": 0.5, "output": 0.5, "lower": 0.2, "upper": 0.8}


class LibertyError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(name, template, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  values ( \\"]
    for index, values in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f"{pad}    {row(values)}{end}")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def write(library, corner, cells, slews, loads, comments):
    """Liberty text for one corner. Times in ns, loads in fF, energies in fJ, leakage in pW.
    cells: [{name, area, function, input, output, vddl_range, vddh_range, capacitance,
    rise_capacitance, fall_capacitance, max_capacitance, leakage: {when: W}, tables: {kind:
    [[s]]}}], table values in SI units. A cell with loads of its own other than the library's
    gets templates of its own."""
    for axis in [slews, loads] + [cell["loads"] for cell in cells if "loads" in cell]:
        if sorted(axis) != list(axis) or len(set(axis)) != len(axis):
            raise LibertyError("table indices must rise")
    lines = [f"/* {line} */" for line in comments]
    lines += [
        f"library ({library}) {{",
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  leakage_power_unit : \"1pW\";",
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  nom_temperature : {number(corner.temp)};",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : 1;",
        f"    voltage : {number(corner.vdd)};",
        f"    temperature : {number(corner.temp)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDDH, {number(corner.vdd)});",
        f"  voltage_map (VDDL, {number(corner.vddl)});",
        "  voltage_map (VSS, 0);",
        f"  input_threshold_pct_rise : {number(100 * THRESHOLDS['input'])};",
        f"  input_threshold_pct_fall : {number(100 * THRESHOLDS['input'])};",
        f"  output_threshold_pct_rise : {number(100 * THRESHOLDS['output'])};",
        f"  output_threshold_pct_fall : {number(100 * THRESHOLDS['output'])};",
        f"  slew_lower_threshold_pct_rise : {number(100 * THRESHOLDS['lower'])};",
        f"  slew_upper_threshold_pct_rise : {number(100 * THRESHOLDS['upper'])};",
        f"  slew_lower_threshold_pct_fall : {number(100 * THRESHOLDS['lower'])};",
        f"  slew_upper_threshold_pct_fall : {number(100 * THRESHOLDS['upper'])};",
        "  slew_derate_from_library : 1;",
        *templates("", slews, loads),
    ]
    for cell in cells:
        if own_axis(cell, loads):
            lines += templates(f"_{cell['name']}", slews, cell["loads"])
    for cell in cells:
        lines += input_voltage(cell)
    for cell in cells:
        axis = cell["loads"] if own_axis(cell, loads) else loads
        if axis[-1] > cell["max_capacitance"] * (1 + 1e-9):
            raise LibertyError(f"{cell['name']}: load {axis[-1] * 1e15:g} fF lies past max_capacitance "
                               f"{cell['max_capacitance'] * 1e15:g} fF")
        for kind, rows in cell["tables"].items():
            if len(rows) != len(slews) or any(len(values) != len(axis) for values in rows):
                raise LibertyError(f"{cell['name']}: table {kind} does not match the indices")
        lines += cell_lines(cell, corner, f"_{cell['name']}" if own_axis(cell, loads) else "")
    lines.append("}")
    return "\n".join(lines) + "\n"


def own_axis(cell, loads):
    return "loads" in cell and tuple(cell["loads"]) != tuple(loads)


def templates(suffix, slews, loads):
    slew_index = ", ".join(number(value * 1e9) for value in slews)
    load_index = ", ".join(number(value * 1e15) for value in loads)
    lines = []
    for group, name, variable in (("lu_table_template", "delay_template", "input_net_transition"),
                                  ("power_lut_template", "energy_template", "input_transition_time")):
        lines += [f"  {group} ({name}{suffix}) {{",
                  f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;",
                  f"    index_1 (\"{slew_index}\");",
                  f"    index_2 (\"{load_index}\");",
                  "  }"]
    return lines


def sense(cell):
    """The timing sense of the one arc, from the output's function of the input."""
    if cell["function"] == f"!{cell['input']}":
        return "negative_unate"
    if cell["function"] == cell["input"]:
        return "positive_unate"
    raise LibertyError(f"{cell['name']}: function {cell['function']!r} is neither {cell['input']} nor its complement")


def input_voltage_name(cell):
    return f"{cell['name']}_{cell['input']}"


def input_voltage(cell):
    """The input's logic levels. vil is the highest low level at which Y still returns high, so
    A's driver and its ground drop must stay under it."""
    low, high = cell["vddl_range"]
    if not 0 <= cell["vil"] < cell["vih"] <= low:
        raise LibertyError(f"{cell['name']}: vil {cell['vil']:g} V and vih {cell['vih']:g} V do not lie "
                           f"in order under {low:g} V")
    return [f"  input_voltage ({input_voltage_name(cell)}) {{",
            f"    vil : {number(cell['vil'])};",
            f"    vih : {number(cell['vih'])};",
            "    vimin : 0;",
            f"    vimax : {number(high)};",
            "  }"]


def cell_lines(cell, corner, suffix):
    pin, out = cell["input"], cell["output"]
    leakage = cell["leakage"]
    tables = cell["tables"]
    lines = [
        f"  cell ({cell['name']}) {{",
        f"    area : {number(cell['area'])};",
        "    is_level_shifter : true;",
        "    level_shifter_type : LH;",
        f"    input_voltage_range ({number(cell['vddl_range'][0])}, {number(cell['vddl_range'][1])});",
        f"    output_voltage_range ({number(cell['vddh_range'][0])}, {number(cell['vddh_range'][1])});",
        f"    cell_leakage_power : {number(max(leakage.values()) * 1e12)};",
    ]
    for when, value in leakage.items():
        lines.append(f"    leakage_power () {{ when : \"{when}\"; value : {number(value * 1e12)}; }}")
    lines += [
        "    pg_pin (VDDH) { pg_type : primary_power; voltage_name : VDDH; }",
        "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }",
        f"    pin ({pin}) {{",
        "      direction : input;",
        "      level_shifter_data_pin : true;",
        "      input_signal_level : VDDL;",
        f"      input_voltage : {input_voltage_name(cell)};",
        f"      input_voltage_range ({number(cell['vddl_range'][0])}, {number(cell['vddl_range'][1])});",
        "      related_power_pin : VDDH;",
        "      related_ground_pin : VSS;",
        f"      capacitance : {number(cell['capacitance'] * 1e15)};",
        f"      rise_capacitance : {number(cell['rise_capacitance'] * 1e15)};",
        f"      fall_capacitance : {number(cell['fall_capacitance'] * 1e15)};",
        "    }",
        f"    pin ({out}) {{",
        "      direction : output;",
        f"      function : \"{cell['function']}\";",
        f"      max_capacitance : {number(cell['max_capacitance'] * 1e15)};",
        f"      output_voltage_range ({number(cell['vddh_range'][0])}, {number(cell['vddh_range'][1])});",
        "      related_power_pin : VDDH;",
        "      related_ground_pin : VSS;",
        "      timing () {",
        f"        related_pin : \"{pin}\";",
        f"        timing_sense : {sense(cell)};",
        "        timing_type : combinational;",
    ]
    scale = {"cell_rise": 1e9, "rise_transition": 1e9, "cell_fall": 1e9, "fall_transition": 1e9,
             "rise_power": 1e15, "fall_power": 1e15}
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(kind, f"delay_template{suffix}", scaled(tables[kind], scale[kind]), 8)
    lines += ["      }", "      internal_power () {", f"        related_pin : \"{pin}\";"]
    for kind in ("rise_power", "fall_power"):
        lines += table(kind, f"energy_template{suffix}", scaled(tables[kind], scale[kind]), 8)
    lines += ["      }", "    }", "  }"]
    return lines


def scaled(rows, factor):
    return [[value * factor for value in values] for values in rows]


# READING BACK

def read(path):
    """The library group of a Liberty file on disk; the file's name leads any error."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    try:
        return parse(path.read_text())
    except LibertyError as error:
        raise LibertyError(f"{path.name}: {error}") from None


def parse(text):
    """The library group of Liberty text, as liberty-parser reads it."""
    try:
        groups = parse_multi_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"unreadable Liberty, {reading_error(error)}") from None
    if len(groups) != 1 or groups[0].group_name != "library":
        names = ", ".join(group.group_name for group in groups)
        raise LibertyError(f"the top groups are {names}, not one library")
    return groups[0]


def reading_error(error):
    # liberty-parser counts lines from 0 and reports where its lexer stands, which can be a token past the fault
    if not isinstance(error, ExceptionWithLineNum):
        return str(error)
    cause = error.e
    if isinstance(cause, UnexpectedToken):
        found = "the end of the text" if cause.actual is None else repr(cause.actual)
        detail = f"expected {cause.expected} but found {found}"
    else:
        detail = str(cause) or type(cause).__name__
    return f"near line {error.line_num + 1}: {detail}"


def find(group, kind, name=None):
    return group.get_groups(kind, name)


def one(group, kind, name=None):
    found = find(group, kind, name)
    if len(found) != 1:
        label = f"{kind} {name}" if name else kind
        raise LibertyError(f"expected one {label} in {group.group_name}, found {len(found)}")
    return found[0]


def numbers(argument, label):
    """The comma-separated numbers of one quoted row."""
    text = argument.value if isinstance(argument, EscapedString) else str(argument)
    try:
        found = [float(field) for field in text.split(",")]
    except ValueError:
        raise LibertyError(f"{label} holds a value that is no number") from None
    if not all(math.isfinite(value) for value in found):
        raise LibertyError(f"{label} holds a value that is not finite")
    return found


def values(group):
    """A table's values as rows of floats."""
    rows = group.get_attributes("values")
    if len(rows) != 1 or not rows[0]:
        raise LibertyError(f"table {group.group_name} has no values")
    return [numbers(argument, f"table {group.group_name}") for argument in rows[0]]


def axes(library, table, kind="lu_table_template"):
    """index_1 and index_2 of the template that a table names: a delay template, or with kind
    power_lut_template an energy template."""
    if len(table.args) != 1:
        raise LibertyError(f"table {table.group_name} names no template")
    template = str(table.args[0])
    return index(library, template, "index_1", kind), index(library, template, "index_2", kind)


def index(library, template, which, kind="lu_table_template"):
    group = one(library, kind, template)
    found = group.get_attributes(which)
    if len(found) != 1 or len(found[0]) != 1:
        raise LibertyError(f"template {template} has no {which}")
    return numbers(found[0][0], f"template {template} {which}")
