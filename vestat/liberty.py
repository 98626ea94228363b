import math
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from vestat.errors import VestatError
from vestat.kit import NOMINALS, THRESHOLDS, UNITS, VOLTAGE_LEVELS
from vestat.logic import Function, LogicError


class LibertyError(VestatError):
    pass


def library_file(cell, folders):
    for folder in folders:
        path = Path(folder) / f"{cell}.lib"
        if path.is_file():
            return path
    raise LibertyError(f"no library file for {cell} in {', '.join(str(f) for f in folders)}")


DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
TRANSITION_TABLES = ("rise_transition", "fall_transition")
SIGMA_PREFIX = "ocv_sigma_"

TIMING_TABLES = {
    "combinational": DELAY_TABLES,
    "rising_edge": DELAY_TABLES,
    "falling_edge": DELAY_TABLES,
    "setup_rising": CONSTRAINT_TABLES,
    "setup_falling": CONSTRAINT_TABLES,
    "hold_rising": CONSTRAINT_TABLES,
    "hold_falling": CONSTRAINT_TABLES,
    "min_pulse_width": CONSTRAINT_TABLES,
}
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
PG_TYPES = ("primary_power", "primary_ground")

# the tables are written in these units, so a header in any other unit is refused
PROJECT_UNITS = {
    "time_unit": "1ps",
    "voltage_unit": "1V",
    "leakage_power_unit": "1pW",
    "capacitive_load_unit": (1, "ff"),
}

CELL_HEAD = re.compile(r'^cell\s*\(\s*"?([^"\s()]+)"?\s*\)$')
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def write_library(path, header, cells, comment, view=False):
    _check_header(header)
    _check_comment(comment)
    if not cells:
        raise LibertyError(f"{path}: no cells to write")
    names = set()
    texts = []
    for cell in cells:
        _check_cell(cell, header, view)
        if cell["name"] in names:
            raise LibertyError(f"{path}: cell {cell['name']} is given twice")
        names.add(cell["name"])
        texts.append(_cell_text(cell))
    _write(path, _library_text(header, comment, texts))


def write_cell_library(path, header, cell, comment, view=False):
    """One cell's library; a sample view may carry a subset of each constraint group's tables."""
    write_library(path, header, [cell], comment, view)


def merge(paths, out_path, header, comment):
    _check_header(header)
    _check_comment(comment)
    if not paths:
        raise LibertyError(f"{out_path}: no libraries to merge")
    owners = {}
    texts = []
    for path in paths:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise LibertyError(f"{path}: cannot read library: {error.strerror}") from None
        groups = _cell_groups(path, text)
        if not groups:
            raise LibertyError(f"{path}: no cell group")
        for name, group in groups:
            if name in owners:
                raise LibertyError(f"cell {name} is in both {owners[name]} and {path}")
            owners[name] = path
            texts.append("  " + group + "\n")
    _write(out_path, _library_text(header, comment, texts))


def replace_tables(path, cell_name, pin_name, related_pin, timing_type, tables):
    """Rewrite the named tables of one timing group in a library this writer wrote, leaving every other
    line as it was."""
    path = Path(path)
    lines = _read_lines(path)
    where = f"{path}: cell {cell_name} pin {pin_name} {related_pin} {timing_type}"
    sigma = [name for name in tables if name.startswith(SIGMA_PREFIX)]
    if sigma:
        raise LibertyError(f"{where}: only mean tables are replaced, not {', '.join(sigma)}")
    cell, pin, timing, related, kind = None, None, None, None, None
    done = set()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        stripped = line.strip()
        if stripped.startswith("cell ("):
            cell = stripped[len("cell ("):].split(")")[0]
        elif stripped.startswith("pin ("):
            pin = stripped[len("pin ("):].split(")")[0]
        elif stripped == "timing () {":
            timing, related, kind = line[: len(line) - len(stripped)], None, None
        elif stripped == "}" and timing is not None and line[: len(line) - len(stripped)] == timing:
            timing, related, kind = None, None, None
        elif stripped.startswith("related_pin :") and timing is not None:
            related = stripped.split(":", 1)[1].strip().strip(";").strip('"')
        elif stripped.startswith("timing_type :") and timing is not None:
            kind = stripped.split(":", 1)[1].strip().strip(";")
        name = stripped.split(" (", 1)[0]
        if ((cell, pin, related, kind) == (cell_name, pin_name, related_pin, timing_type) and name in tables
                and stripped.endswith("{")):
            written, index = _replaced_table(lines, index, name, tables[name], f"{where} table {name}")
            out += written
            done.add(name)
            continue
        out.append(line)
        index += 1
    missing = sorted(set(tables) - done)
    if missing:
        raise LibertyError(f"{where}: has no table {', '.join(missing)} to replace")
    _write(path, "\n".join(out) + "\n")


def _replaced_table(lines, index, name, values, where):
    """The lines of the table that opens at `index` with new values on its own template and indexes, and the
    index of the line after it."""
    stripped = lines[index].strip()
    group = {"template": stripped.split("(", 1)[1].split(")")[0]}
    end = index
    while lines[end].strip() != "}":
        if lines[end].strip().startswith("index_1"):
            group["index_1"] = _index_values(lines[end], where)
        elif lines[end].strip().startswith("index_2"):
            group["index_2"] = _index_values(lines[end], where)
        end += 1
        if end == len(lines):
            raise LibertyError(f"{where}: is not closed")
    if "index_1" not in group or "index_2" not in group:
        raise LibertyError(f"{where}: has no two indexes")
    _check_values(values, group, where)
    return _table_lines(name, group, values, sigma=False), end + 1


def _index_values(line, where):
    try:
        return [float(word) for word in line.split('"')[1].split(",")]
    except (IndexError, ValueError):
        raise LibertyError(f"{where}: garbled index line {line.strip()!r}") from None


def parse_file(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read library: {error.strerror}") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: does not parse: {error}") from None


def read_tables(path):
    path = Path(path)
    library = parse_file(path)

    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = _group_name(path, cell)
        for pin in cell.get_groups("pin"):
            pin_name = _group_name(path, pin)
            for timing in pin.get_groups("timing"):
                where = f"{path}: cell {cell_name} pin {pin_name} timing group"
                related = _read_attribute(timing, "related_pin", where)
                timing_type = _read_attribute(timing, "timing_type", where)
                for table in timing.groups:
                    key = (cell_name, pin_name, related, timing_type, table.group_name)
                    if key in tables:
                        raise LibertyError(f"{where} {related} {timing_type} has {table.group_name} twice")
                    tables[key] = _read_table(table, f"{where} {related} {timing_type} table {table.group_name}")
    if not tables:
        raise LibertyError(f"{path}: no timing tables")
    return tables


def _read_lines(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read library: {error.strerror}") from None


def _leakage_lines(leakage):
    lines = [f"    cell_leakage_power : {_number(leakage['cell_leakage_power'])};"]
    for when, value in leakage["states"]:
        lines += [
            "    leakage_power () {",
            f'      when : "{when}";',
            f"      value : {_number(value)};",
            "      related_pg_pin : VDD;",
            "    }",
        ]
    return lines


def replace_leakage(path, cell_name, leakage, note):
    """Rewrite the leakage of one cell in a one-cell library this writer wrote, leaving every other
    line as it was, and add `note` to the library's comment."""
    path = Path(path)
    lines = _read_lines(path)
    where = f"{path}: cell {cell_name}"
    _check_leakage(leakage, where)
    _check_comment(note)
    cells = [line.strip()[len("cell ("):].split(")")[0] for line in lines if line.startswith("  cell (")]
    if cells != [cell_name]:
        raise LibertyError(f"{where}: the library holds the cells {cells}, not {cell_name} alone")

    _add_note(path, lines, note)

    # leakage groups
    out, first, index = [], None, 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("    cell_leakage_power :"):
            first = len(out) if first is None else first
            index += 1
            continue
        if line == "    leakage_power () {":
            first = len(out) if first is None else first
            while lines[index] != "    }":
                index += 1
                if index == len(lines):
                    raise LibertyError(f"{where}: a leakage_power group is not closed")
            index += 1
            continue
        out.append(line)
        index += 1
    if first is None:
        raise LibertyError(f"{where}: no leakage to replace")
    out[first:first] = _leakage_lines(leakage)
    _write(path, "\n".join(out) + "\n")


def _add_note(path, lines, note):
    comments = [i for i, line in enumerate(lines) if line.startswith("  /* ") or line.startswith("  comment : ")]
    if len(comments) != 2:
        raise LibertyError(f"{path}: no library comment to add the note to")
    old = lines[comments[1]][len('  comment : "'):-len('";')]
    lines[comments[0]] = f"  /* {old}; {note} */"
    lines[comments[1]] = f'  comment : "{old}; {note}";'


def read_power(path):
    """Every internal_power table of a library by cell, pin, related pin and table, each with its template,
    indexes and values."""
    path = Path(path)
    library = parse_file(path)
    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = _group_name(path, cell)
        for pin in cell.get_groups("pin"):
            pin_name = _group_name(path, pin)
            for power in pin.get_groups("internal_power"):
                where = f"{path}: cell {cell_name} pin {pin_name} internal_power group"
                related = _read_attribute(power, "related_pin", where)
                for table in power.groups:
                    if table.group_name not in POWER_TABLES:
                        continue
                    key = (cell_name, pin_name, related, table.group_name)
                    if key in tables:
                        raise LibertyError(f"{where} {related} has {table.group_name} twice")
                    read = _read_table(table, f"{where} {related} table {table.group_name}")
                    tables[key] = {"template": str(table.args[0]) if table.args else None, **read}
    return tables


def replace_power(path, cell_name, powers, note):
    """Rewrite the rise_power and fall_power tables of a one-cell library this writer wrote, `powers` by output
    pin and related pin, leaving every other line as it was, and add `note` to the library's comment."""
    path = Path(path)
    lines = _read_lines(path)
    where = f"{path}: cell {cell_name}"
    _check_comment(note)
    cells = [line.strip()[len("cell ("):].split(")")[0] for line in lines if line.startswith("  cell (")]
    if cells != [cell_name]:
        raise LibertyError(f"{where}: the library holds the cells {cells}, not {cell_name} alone")
    _add_note(path, lines, note)

    pin, group, related = None, None, None
    done = set()
    out = []
    index = 0
    while index < len(lines):
        line = lines[index]
        stripped = line.strip()
        indent = line[: len(line) - len(stripped)]
        if stripped.startswith("pin ("):
            pin = stripped[len("pin ("):].split(")")[0]
        elif stripped == "internal_power () {":
            group, related = indent, None
        elif stripped == "}" and group is not None and indent == group:
            group, related = None, None
        elif stripped.startswith("related_pin :") and group is not None:
            related = stripped.split(":", 1)[1].strip().strip(";").strip('"')
        name = stripped.split(" (", 1)[0]
        if group is not None and (pin, related) in powers and name in POWER_TABLES and stripped.endswith("{"):
            if name not in powers[(pin, related)]:
                raise LibertyError(f"{where}: no new {name} of pin {pin} related to {related}")
            written, index = _replaced_table(lines, index, name, powers[(pin, related)][name],
                                             f"{where} pin {pin} related to {related} table {name}")
            out += written
            done.add((pin, related, name))
            continue
        out.append(line)
        index += 1
    missing = sorted(f"{name} of pin {pin} related to {related}" for (pin, related), tables in powers.items()
                     for name in tables if (pin, related, name) not in done)
    if missing:
        raise LibertyError(f"{where}: has no {', '.join(missing)} to replace")
    _write(path, "\n".join(out) + "\n")


def _write(path, text):
    try:
        Path(path).write_text(text)
    except OSError as error:
        raise LibertyError(f"{path}: cannot write library: {error.strerror}") from None


def _number(value):
    return f"{value:.6g}"


def _exact(value):
    return f"{value:.15g}"


def _index(values, form=_number):
    return '"' + ", ".join(form(value) for value in values) + '"'


def _library_text(header, comment, cell_texts):
    lines = [f"library ({header['name']}) {{", f"  /* {comment} */", f'  comment : "{comment}";']
    lines.append(f"  delay_model : {header['delay_model']};")

    # units
    for key in UNITS:
        lines.append(f'  {key} : "{header[key]}";')
    scale, unit = header["capacitive_load_unit"]
    lines.append(f"  capacitive_load_unit ({_exact(scale)}, {unit});")
    for name, volts in header["voltage_map"]:
        lines.append(f"  voltage_map ({name}, {_exact(volts)});")

    # thresholds and nominal corner
    for key in THRESHOLDS + ("slew_derate_from_library", "default_max_transition") + NOMINALS:
        lines.append(f"  {key} : {_exact(header[key])};")
    conditions = header["operating_conditions"]
    lines.append(f"  operating_conditions ({conditions['name']}) {{")
    for key in ("process", "temperature", "voltage"):
        lines.append(f"    {key} : {_exact(conditions[key])};")
    lines.append("  }")
    lines.append(f"  default_operating_conditions : {header['default_operating_conditions']};")

    # templates
    for template in header["templates"]:
        lines.append(f"  {template['group']} ({template['name']}) {{")
        for axis in (1, 2):
            if f"variable_{axis}" in template:
                lines.append(f"    variable_{axis} : {template[f'variable_{axis}']};")
        for axis in (1, 2):
            if f"index_{axis}" in template:
                lines.append(f"    index_{axis} ({_index(template[f'index_{axis}'], _exact)});")
        lines.append("  }")

    # voltage levels
    for group, levels in VOLTAGE_LEVELS.items():
        lines.append(f"  {group} ({header[group]['name']}) {{")
        for key in levels:
            lines.append(f"    {key} : {_exact(header[group][key])};")
        lines.append("  }")

    return "\n".join(lines) + "\n" + "".join(cell_texts) + "}\n"


def _cell_text(cell):
    lines = [f"  cell ({cell['name']}) {{", f"    area : {_number(cell['area'])};"]
    for key, value in cell.get("attributes", {}).items():
        lines.append(f"    {key} : {value};")
    for name, pg_type in cell["pg_pins"]:
        lines += [f"    pg_pin ({name}) {{", f"      pg_type : {pg_type};", f"      voltage_name : {name};", "    }"]

    # leakage
    lines += _leakage_lines(cell["leakage"])

    if cell["ff"] is not None:
        ff = cell["ff"]
        lines += [
            f"    ff ({ff['variables'][0]}, {ff['variables'][1]}) {{",
            f'      clocked_on : "{ff["clocked_on"]}";',
            f'      next_state : "{ff["next_state"]}";',
            "    }",
        ]
    latch = cell.get("latch")
    if latch is not None:
        lines += [
            f"    latch ({latch['variables'][0]}, {latch['variables'][1]}) {{",
            f'      enable : "{latch["enable"]}";',
            f'      data_in : "{latch["data_in"]}";',
            "    }",
        ]

    statetable = cell.get("statetable")
    if statetable is not None:
        rows = statetable["rows"]
        lines.append(f'    statetable ("{" ".join(statetable["inputs"])}", "{" ".join(statetable["internal"])}") {{')
        for number, row in enumerate(rows):
            start = '      table : "' if number == 0 else "               "
            end = ', \\' if number < len(rows) - 1 else '";'
            lines.append(f"{start}{row}{end}")
        lines.append("    }")

    test_cell = cell.get("test_cell")
    if test_cell is not None:
        ff = test_cell["ff"]
        lines += [
            "    test_cell () {",
            f"      ff ({ff['variables'][0]}, {ff['variables'][1]}) {{",
            f'        clocked_on : "{ff["clocked_on"]}";',
            f'        next_state : "{ff["next_state"]}";',
            "      }",
        ]
        for name, direction, signal_type in test_cell["pins"]:
            lines += [f"      pin ({name}) {{", f"        direction : {direction};"]
            if direction == "output":
                lines.append(f'        function : "{test_cell["functions"][name]}";')
            if signal_type is not None:
                lines.append(f"        signal_type : {signal_type};")
            lines.append("      }")
        lines.append("    }")

    for pin in cell["pins"]:
        lines += _pin_lines(pin)
    lines.append("  }")
    return "\n".join(lines) + "\n"


def _pin_lines(pin):
    lines = [f"    pin ({pin['name']}) {{", f"      direction : {pin['direction']};"]
    if pin["direction"] == "internal":
        return lines + [f'      internal_node : "{pin["name"]}";', "    }"]
    for key, value in pin.get("attributes", {}).items():
        lines.append(f"      {key} : {value};")
    if pin["direction"] == "output":
        function = "state_function" if "state_function" in pin else "function"
        lines.append(f'      {function} : "{pin[function]}";')
    lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    if pin["direction"] == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            lines.append(f"      {key} : {_number(pin[key])};")
        if pin["clock"]:
            lines.append("      clock : true;")
    else:
        lines.append(f"      max_capacitance : {_number(pin['max_capacitance'])};")

    for timing in pin.get("timing", []):
        lines += ["      timing () {", f'        related_pin : "{timing["related_pin"]}";']
        if timing["timing_sense"] is not None:
            lines.append(f"        timing_sense : {timing['timing_sense']};")
        lines.append(f"        timing_type : {timing['timing_type']};")
        means = [name for name in TIMING_TABLES[timing["timing_type"]] if name in timing["tables"]]
        for name in means:
            lines += _table_lines(name, timing, timing["tables"][name], sigma=False)
        for name in means:
            sigma = SIGMA_PREFIX + name
            if sigma in timing["tables"]:
                lines += _table_lines(sigma, timing, timing["tables"][sigma], sigma=True)
        lines.append("      }")

    for power in pin.get("internal_power", []):
        lines += ["      internal_power () {", f'        related_pin : "{power["related_pin"]}";', "        related_pg_pin : VDD;"]
        for name in POWER_TABLES:
            lines += _table_lines(name, power, power[name], sigma=False)
        lines.append("      }")

    lines.append("    }")
    return lines


def _table_lines(name, group, values, sigma):
    lines = [f"        {name} ({group['template']}) {{"]
    if sigma:
        lines.append("          sigma_type : early_and_late;")
    lines.append(f"          index_1 ({_index(group['index_1'])});")
    if group["index_2"] is None:
        lines.append(f"          values ({_index(values[0])});")
    else:
        lines.append(f"          index_2 ({_index(group['index_2'])});")
        rows = [_index(row) for row in values]
        lines.append("          values ( \\")
        for number, row in enumerate(rows):
            ending = ", \\" if number < len(rows) - 1 else " \\"
            lines.append(f"            {row}{ending}")
        lines.append("          );")
    lines.append("        }")
    return lines


def _check_comment(comment):
    if not isinstance(comment, str) or not comment:
        raise LibertyError("library comment is empty")
    for forbidden, label in (('"', "a double quote"), ("*/", "'*/'"), ("\\", "a backslash"), ("\n", "a line break")):
        if forbidden in comment:
            raise LibertyError(f"library comment holds {label}, which Liberty cannot carry there: {comment!r}")


def _check_header(header):
    required = (
        ("name", "delay_model", "capacitive_load_unit", "voltage_map", "slew_derate_from_library")
        + ("default_max_transition", "operating_conditions", "default_operating_conditions", "templates")
        + UNITS
        + THRESHOLDS
        + NOMINALS
        + tuple(VOLTAGE_LEVELS)
    )
    for key in required:
        if key not in header:
            raise LibertyError(f"header has no {key}")
    if not isinstance(header["name"], str) or not NAME.match(header["name"]):
        raise LibertyError(f"header name is not a Liberty name: {header['name']!r}")
    for key, unit in PROJECT_UNITS.items():
        given = tuple(header[key]) if isinstance(header[key], (list, tuple)) else header[key]
        if given != unit:
            raise LibertyError(f"header {key} is {given}, but the tables are written in {unit}")


def _check_cell(cell, header, view=False):
    for key in ("name", "area", "pg_pins", "leakage", "ff", "pins"):
        if key not in cell:
            raise LibertyError(f"cell {cell.get('name', '?')} has no {key}")
    where = f"cell {cell['name']}"
    if not isinstance(cell["name"], str) or not NAME.match(cell["name"]):
        raise LibertyError(f"{where}: name is not a Liberty name")
    _finite(cell["area"], f"{where} area", positive=True)
    _check_pg_pins(cell, header, where)
    _check_leakage(cell["leakage"], where)
    _check_storage("ff", cell["ff"], where)
    _check_storage("latch", cell.get("latch"), where)
    storage = [kind for kind in ("ff", "latch", "statetable") if cell.get(kind) is not None]
    if len(storage) > 1:
        raise LibertyError(f"{where}: has both {storage[0]} and {storage[1]} groups")
    _check_attributes(cell.get("attributes", {}), where)

    names = [pin.get("name") for pin in cell["pins"]]
    for name in names:
        if not isinstance(name, str) or not NAME.match(name):
            raise LibertyError(f"{where}: pin name {name!r} is not a Liberty name")
    if len(set(names)) != len(names):
        raise LibertyError(f"{where}: a pin name is given twice: {names}")
    inputs = {pin["name"] for pin in cell["pins"] if pin.get("direction") == "input"}
    internal = {pin["name"] for pin in cell["pins"] if pin.get("direction") == "internal"}
    _check_statetable(cell.get("statetable"), inputs, internal, where)
    _check_test_cell(cell.get("test_cell"), cell["pins"], where)
    for pin in cell["pins"]:
        _check_pin(pin, inputs, header, f"{where} pin {pin.get('name')}", _partial(cell, view))


def _check_pg_pins(cell, header, where):
    mapped = {name for name, _ in header["voltage_map"]}
    pg_pins = dict(cell["pg_pins"])
    for name, pg_type in cell["pg_pins"]:
        if pg_type not in PG_TYPES:
            raise LibertyError(f"{where} pg_pin {name}: pg_type {pg_type} is not one of {', '.join(PG_TYPES)}")
        if name not in mapped:
            raise LibertyError(f"{where} pg_pin {name}: the header has no voltage_map for it")
    for name, pg_type in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        if pg_pins.get(name) != pg_type:
            raise LibertyError(f"{where}: needs pg_pin {name} of pg_type {pg_type}, which every pin relates to")


def _check_leakage(leakage, where):
    if "cell_leakage_power" not in leakage or "states" not in leakage:
        raise LibertyError(f"{where}: leakage needs cell_leakage_power and states")
    _finite(leakage["cell_leakage_power"], f"{where} cell_leakage_power")
    for when, value in leakage["states"]:
        if not isinstance(when, str) or not when or '"' in when:
            raise LibertyError(f"{where} leakage state {when!r}: when is not a Liberty expression")
        _finite(value, f"{where} leakage state {when}")


STORAGE_GROUPS = {"ff": ("clocked_on", "next_state"), "latch": ("enable", "data_in")}
STATE_INPUT_VALUES = {"L", "H", "-", "R", "F", "~R", "~F"}
STATE_VALUES = {"L", "H", "-", "N", "X"}
CELL_ATTRIBUTES = {"clock_gating_integrated_cell": {"latch_posedge_precontrol", "latch_posedge", "latch_negedge",
                                                    "latch_negedge_precontrol"}}
PIN_ATTRIBUTES = {"clock_gate_clock_pin": {"true"}, "clock_gate_enable_pin": {"true"}, "clock_gate_test_pin": {"true"},
                  "clock_gate_out_pin": {"true"}}
SIGNAL_TYPES = {"test_scan_enable", "test_scan_in", "test_scan_out", "test_scan_out_inverted", "test_scan_clock"}


def _check_attributes(attributes, where, known=CELL_ATTRIBUTES):
    for key, value in attributes.items():
        if key not in known:
            raise LibertyError(f"{where}: attribute {key} is not one this writer knows")
        if value not in known[key]:
            raise LibertyError(f"{where}: {key} is {value!r}, not one of {', '.join(sorted(known[key]))}")


def _check_statetable(table, inputs, internal, where):
    if table is None:
        if internal:
            raise LibertyError(f"{where}: internal pins {sorted(internal)} without a statetable")
        return
    for key in ("inputs", "internal", "rows"):
        if key not in table:
            raise LibertyError(f"{where} statetable: has no {key}")
    unknown = [name for name in table["inputs"] if name not in inputs]
    if unknown:
        raise LibertyError(f"{where} statetable: {', '.join(unknown)} are not inputs of the cell")
    if set(table["internal"]) != internal:
        raise LibertyError(f"{where} statetable: internal nodes {list(table['internal'])} against internal pins "
                           f"{sorted(internal)}")
    if not table["rows"]:
        raise LibertyError(f"{where} statetable: has no rows")
    for row in table["rows"]:
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(table["inputs"])] + [len(table["internal"])] * 2:
            raise LibertyError(f"{where} statetable: row {row!r} does not have the table's columns")
        if not set(parts[0]) <= STATE_INPUT_VALUES or not set(parts[1] + parts[2]) <= STATE_VALUES:
            raise LibertyError(f"{where} statetable: row {row!r} holds a value Liberty does not define")


def _check_test_cell(test_cell, pins, where):
    if test_cell is None:
        return
    for key in ("ff", "pins", "functions"):
        if key not in test_cell:
            raise LibertyError(f"{where} test_cell: has no {key}")
    _check_storage("ff", test_cell["ff"], f"{where} test_cell")
    directions = {pin["name"]: pin.get("direction") for pin in pins}
    for name, direction, signal_type in test_cell["pins"]:
        if directions.get(name) != direction:
            raise LibertyError(f"{where} test_cell pin {name}: {direction}, where the cell has "
                               f"{directions.get(name) or 'no such pin'}")
        if signal_type is not None and signal_type not in SIGNAL_TYPES:
            raise LibertyError(f"{where} test_cell pin {name}: signal_type {signal_type} is not one of "
                               f"{', '.join(sorted(SIGNAL_TYPES))}")
        if direction == "output":
            _check_expression(test_cell["functions"].get(name), f"{where} test_cell pin {name} function")


def _check_storage(kind, group, where):
    if group is None:
        return
    for key in ("variables",) + STORAGE_GROUPS[kind]:
        if key not in group:
            raise LibertyError(f"{where} {kind}: has no {key}")
    if len(group["variables"]) != 2 or not all(NAME.match(str(name)) for name in group["variables"]):
        raise LibertyError(f"{where} {kind}: variables are not two names: {group['variables']}")
    for key in STORAGE_GROUPS[kind]:
        _check_expression(group[key], f"{where} {kind}: {key}")


def _check_expression(text, where):
    if not isinstance(text, str) or not text or '"' in text:
        raise LibertyError(f"{where} is not a Liberty expression: {text!r}")
    try:
        Function(text)
    except LogicError as error:
        raise LibertyError(f"{where} is not a Liberty expression: {error}") from None


def _partial(cell, view):
    """Timing types whose groups may carry a subset of their tables: a latch checks only its
    enabling pulse, and a sample view carries one setup and one hold table."""
    partial = {"min_pulse_width"} if cell.get("latch") is not None else set()
    if view:
        partial |= {timing_type for timing_type, means in TIMING_TABLES.items() if means == CONSTRAINT_TABLES}
    return partial


def _check_pin(pin, inputs, header, where, partial=frozenset()):
    direction = pin.get("direction")
    if direction == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "clock"):
            if key not in pin:
                raise LibertyError(f"{where}: has no {key}")
            if key != "clock":
                _finite(pin[key], f"{where} {key}", positive=True)
        if not isinstance(pin["clock"], bool):
            raise LibertyError(f"{where}: clock is not true or false: {pin['clock']!r}")
    elif direction == "output":
        functions = [key for key in ("function", "state_function") if key in pin]
        if len(functions) != 1:
            raise LibertyError(f"{where}: needs one of function and state_function, has {functions or 'neither'}")
        if "max_capacitance" not in pin:
            raise LibertyError(f"{where}: has no max_capacitance")
        function = pin[functions[0]]
        if not isinstance(function, str) or not function or '"' in function:
            raise LibertyError(f"{where}: {functions[0]} is not a Liberty expression: {function!r}")
        _finite(pin["max_capacitance"], f"{where} max_capacitance", positive=True)
    elif direction == "internal":
        extra = sorted(set(pin) - {"name", "direction"})
        if extra:
            raise LibertyError(f"{where}: an internal pin takes no {', '.join(extra)}")
        return
    else:
        raise LibertyError(f"{where}: direction {direction!r} is neither input, output nor internal")
    _check_attributes(pin.get("attributes", {}), where, PIN_ATTRIBUTES)

    for timing in pin.get("timing", []):
        _check_timing(timing, inputs, header, pin["name"], where, partial)
    for power in pin.get("internal_power", []):
        _check_power(power, inputs, header, pin["name"], where)


def _check_timing(timing, inputs, header, pin_name, where, partial=frozenset()):
    for key in ("related_pin", "timing_type", "timing_sense", "template", "index_1", "index_2", "tables"):
        if key not in timing:
            raise LibertyError(f"{where} timing group: has no {key}")
    timing_type = timing["timing_type"]
    arc = f"{where} arc {timing['related_pin']}->{pin_name} {timing_type}"
    if timing["related_pin"] not in inputs:
        raise LibertyError(f"{arc}: related_pin {timing['related_pin']} is not an input of the cell")
    if timing_type not in TIMING_TABLES:
        raise LibertyError(f"{arc}: timing_type {timing_type} is not one of {', '.join(TIMING_TABLES)}")
    sense = timing["timing_sense"]
    if sense is None and timing_type == "combinational":
        raise LibertyError(f"{arc}: a combinational arc needs a timing_sense")
    if sense is not None and sense not in TIMING_SENSES:
        raise LibertyError(f"{arc}: timing_sense {sense} is not one of {', '.join(TIMING_SENSES)}")
    means = TIMING_TABLES[timing_type]
    if sense is not None and means == CONSTRAINT_TABLES:
        raise LibertyError(f"{arc}: a {timing_type} arc takes no timing_sense")
    pulse_width = timing_type == "min_pulse_width"
    _check_template(timing, header, "lu_table_template", 1 if pulse_width else 2, arc)

    tables = timing["tables"]
    for name in tables:
        mean = name[len(SIGMA_PREFIX):] if name.startswith(SIGMA_PREFIX) else name
        if mean not in means:
            raise LibertyError(f"{arc} table {name}: not a table of a {timing_type} arc")
        if mean != name and pulse_width:
            raise LibertyError(f"{arc} table {name}: a min_pulse_width arc takes no sigma table")
        if mean != name and mean not in tables:
            raise LibertyError(f"{arc} table {name}: the sigma table has no {mean} mean table")
    required = [] if timing_type in partial else means
    for name in required:
        if name not in tables:
            raise LibertyError(f"{arc} table {name}: missing")
    if not tables:
        raise LibertyError(f"{arc}: has no table")
    for name, values in tables.items():
        table = f"{arc} table {name}"
        _check_values(values, timing, table)
        if name.startswith(SIGMA_PREFIX) or name in TRANSITION_TABLES:
            _check_not_negative(values, table)
        if pulse_width:
            _check_above_zero(values, table)


def _check_power(power, inputs, header, pin_name, where):
    for key in ("related_pin", "template", "index_1", "index_2") + POWER_TABLES:
        if key not in power:
            raise LibertyError(f"{where} internal_power group: has no {key}")
    arc = f"{where} internal_power {power['related_pin']}->{pin_name}"
    if power["related_pin"] not in inputs:
        raise LibertyError(f"{arc}: related_pin {power['related_pin']} is not an input of the cell")
    _check_template(power, header, "power_lut_template", 2, arc)
    for name in POWER_TABLES:
        _check_values(power[name], power, f"{arc} table {name}")


def _check_template(group, header, kind, variables, where):
    matches = [template for template in header["templates"] if template["name"] == group["template"]]
    if not matches:
        raise LibertyError(f"{where}: template {group['template']} is not in the header")
    template = matches[0]
    count = 2 if "index_2" in template else 1
    if template["group"] != kind or count != variables:
        label = "two-variable" if variables == 2 else "one-variable"
        raise LibertyError(f"{where}: template {group['template']} is not a {label} {kind}")
    if variables == 1 and group["index_2"] is not None:
        raise LibertyError(f"{where}: has index_2, but template {group['template']} has one variable")
    if variables == 2 and group["index_2"] is None:
        raise LibertyError(f"{where}: has no index_2, but template {group['template']} has two variables")

    for axis in ("index_1", "index_2")[:variables]:
        values = group[axis]
        if len(values) == 0:
            raise LibertyError(f"{where}: {axis} is empty")
        for value in values:
            _finite(value, f"{where} {axis}")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise LibertyError(f"{where}: {axis} does not increase: {list(values)}")


def _check_values(values, group, where):
    if group["index_2"] is None:
        rows, columns = 1, len(group["index_1"])
        expected = f"a one-variable table is 1 row of {columns} values"
    else:
        rows, columns = len(group["index_1"]), len(group["index_2"])
        expected = f"index_1 by index_2 is {rows}x{columns}"
    if not isinstance(values, (list, tuple, np.ndarray)) or not all(isinstance(row, (list, tuple, np.ndarray)) for row in values):
        raise LibertyError(f"{where}: is not a 2-D list of numbers")
    shape = (len(values), {len(row) for row in values})
    if shape[0] != rows or shape[1] != {columns}:
        found = f"{shape[0]} rows of {'/'.join(str(width) for width in sorted(shape[1])) or 0} values"
        raise LibertyError(f"{where}: is {found}, but {expected}")
    for row in values:
        for value in row:
            _finite(value, where)


def _check_not_negative(values, where):
    least = min(min(row) for row in values)
    if least < 0:
        raise LibertyError(f"{where}: has a negative value {least:g}")


def _check_above_zero(values, where):
    least = min(min(row) for row in values)
    if least <= 0:
        raise LibertyError(f"{where}: has a value {least:g}, but a pulse width must be above zero")


def _finite(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} is not finite")
    if positive and value <= 0:
        raise LibertyError(f"{where}: {value:g} is not above zero")


def _cell_groups(path, text):
    groups = []
    depth = 0
    statement = 0
    start = None
    name = None
    index = 0
    while index < len(text):
        # skip comments and quoted strings, whose braces do not count
        if text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise LibertyError(f"{path}: a comment opened at line {_line(text, index)} is not closed")
            if not text[statement:index].strip():
                statement = end + 2
            index = end + 2
            continue
        char = text[index]
        if char == '"':
            end = text.find('"', index + 1)
            if end < 0:
                raise LibertyError(f"{path}: a quoted string opened at line {_line(text, index)} is not closed")
            index = end + 1
            continue

        if char == "{":
            if depth == 1:
                head = text[statement:index].strip()
                match = CELL_HEAD.match(head)
                if match is None and re.match(r"cell\b", head):
                    raise LibertyError(f"{path}: garbled cell group at line {_line(text, index)}: {head}")
                if match is not None:
                    start = index - len(text[statement:index].lstrip())
                    name = match.group(1)
            depth += 1
            statement = index + 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise LibertyError(f"{path}: unbalanced braces, a '}}' at line {_line(text, index)} closes nothing")
            if depth == 1 and start is not None:
                if any(existing == name for existing, _ in groups):
                    raise LibertyError(f"{path}: cell {name} is in the file twice")
                groups.append((name, text[start : index + 1]))
                start = None
            statement = index + 1
        elif char == ";":
            statement = index + 1
        index += 1

    if depth != 0:
        raise LibertyError(f"{path}: unbalanced braces, {depth} group(s) not closed at the end of the file")
    return groups


def _line(text, index):
    return text.count("\n", 0, index) + 1


def _group_name(path, group):
    if len(group.args) != 1:
        raise LibertyError(f"{path}: {group.group_name} group has no single name: {group.args}")
    return str(group.args[0].value if isinstance(group.args[0], EscapedString) else group.args[0])


def _read_attribute(group, key, where):
    values = group.get_attributes(key)
    if len(values) != 1:
        raise LibertyError(f"{where}: has {len(values)} {key} attributes, expected one")
    value = values[0]
    return value.value if isinstance(value, EscapedString) else str(value)


def _read_table(table, where):
    result = {"index_2": None}
    for key in ("index_1", "index_2", "values"):
        values = table.get_attributes(key)
        if key == "index_2" and not values:
            continue
        if len(values) != 1:
            raise LibertyError(f"{where}: has {len(values)} {key} attributes, expected one")
        rows = values[0]
        if not isinstance(rows, list) or not all(isinstance(row, EscapedString) for row in rows):
            raise LibertyError(f"{where}: {key} is not a list of quoted numbers")
        try:
            numbers = [[float(word) for word in row.value.split(",")] for row in rows]
        except ValueError:
            raise LibertyError(f"{where}: {key} is garbled") from None
        if not all(math.isfinite(number) for row in numbers for number in row):
            raise LibertyError(f"{where}: {key} has a value that is not finite")
        if key == "values":
            if len({len(row) for row in numbers}) != 1:
                raise LibertyError(f"{where}: values rows differ in length")
            result[key] = np.array(numbers, dtype=float)
        elif len(numbers) != 1:
            raise LibertyError(f"{where}: {key} has {len(numbers)} rows, expected one")
        else:
            result[key] = numbers[0]

    if result["index_2"] is None:
        expected = (1, len(result["index_1"]))
        label = "a one-variable table"
    else:
        expected = (len(result["index_1"]), len(result["index_2"]))
        label = "index_1 by index_2"
    if result["values"].shape != expected:
        raise LibertyError(f"{where}: values are {result['values'].shape}, but {label} is {expected}")
    return result
