import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from vestat.errors import VestatError


class KitError(VestatError):
    pass


UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

NOMINALS = ("nom_process", "nom_temperature", "nom_voltage")

VOLTAGE_LEVELS = {
    "input_voltage": ("vil", "vih", "vimin", "vimax"),
    "output_voltage": ("vol", "voh", "vomin", "vomax"),
}

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")

CELL_LINE = re.compile(r"^\s*cell\s*\(")
UNIT_TEXT = re.compile(r"^[0-9]+(\.[0-9]+)?[A-Za-z]+$")
SIZE_LINE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


def read_header(path):
    path = Path(path)
    text = _header_text(path)
    try:
        library = parse_liberty(text + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: header does not parse: {error}") from None
    if library.group_name != "library" or len(library.args) != 1:
        raise KitError(f"{path}: header does not open with library (name)")

    name = library.args[0]
    header = {"name": name.value if isinstance(name, EscapedString) else str(name)}
    header["delay_model"] = _name(path, library, "delay_model")
    for key in UNITS:
        header[key] = _unit(path, library, key)
    header["capacitive_load_unit"] = _load_unit(path, library)
    header["voltage_map"] = _voltage_map(path, library)
    for key in THRESHOLDS:
        header[key] = _number(path, library, key, low=0.0, high=100.0)
    header["slew_derate_from_library"] = _number(path, library, "slew_derate_from_library", low=0.0, high=1.0, open_low=True)
    header["default_max_transition"] = _number(path, library, "default_max_transition", low=0.0, open_low=True)
    header["nom_process"] = _number(path, library, "nom_process")
    header["nom_temperature"] = _number(path, library, "nom_temperature")
    header["nom_voltage"] = _number(path, library, "nom_voltage", low=0.0, open_low=True)
    header["operating_conditions"] = _operating_conditions(path, library)
    header["default_operating_conditions"] = _name(path, library, "default_operating_conditions")
    if header["default_operating_conditions"] != header["operating_conditions"]["name"]:
        raise KitError(
            f"{path}: default_operating_conditions names {header['default_operating_conditions']}, "
            f"but the operating_conditions group is {header['operating_conditions']['name']}"
        )
    header["templates"] = _templates(path, library)
    for group, levels in VOLTAGE_LEVELS.items():
        header[group] = _voltage_levels(path, library, group, levels)
    return header


def delay_grid(header):
    return _grid(header, "delay_template_7x7")


def constraint_grid(header):
    return _grid(header, "constraint_template_7x7")


def find_template(header, name):
    for template in header.get("templates", []):
        if template["name"] == name:
            return template
    raise KitError(f"header {header.get('name')} has no template {name}")


def cell_area(lef_path, cell):
    lef_path = Path(lef_path)
    try:
        lines = lef_path.read_text().splitlines()
    except OSError as error:
        raise KitError(f"{lef_path}: cannot read LEF: {error.strerror}") from None

    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
            continue
        if not inside:
            continue
        if words[:2] == ["END", cell]:
            break
        match = SIZE_LINE.match(line)
        if match is None:
            continue
        try:
            width, height = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise KitError(f"{lef_path}: MACRO {cell} has a garbled SIZE line: {line.strip()}") from None
        if not (math.isfinite(width) and math.isfinite(height) and width > 0 and height > 0):
            raise KitError(f"{lef_path}: MACRO {cell} has a SIZE that is not positive: {line.strip()}")
        return width * height

    if not inside:
        raise KitError(f"{lef_path}: no MACRO {cell}")
    raise KitError(f"{lef_path}: MACRO {cell} has no SIZE line")


def _header_text(path):
    # stop at the first cell, since liberty-parser is too slow over the whole kit file
    lines = []
    try:
        with path.open(encoding="utf-8") as stream:
            for line in stream:
                if CELL_LINE.match(line):
                    return "".join(lines)
                lines.append(line)
    except OSError as error:
        raise KitError(f"{path}: cannot read Liberty header: {error.strerror}") from None
    except UnicodeDecodeError as error:
        raise KitError(f"{path}: not a text file: {error.reason} at byte {error.start}") from None
    raise KitError(f"{path}: no 'cell (' line, so the header has no end")


def _single_attribute(path, group, key, where):
    values = group.get_attributes(key)
    if not values:
        raise KitError(f"{path}: {where} has no {key}")
    if len(values) > 1:
        raise KitError(f"{path}: {where} has {key} {len(values)} times")
    return values[0]


def _where(group):
    if group.group_name == "library":
        return "library"
    return f"{group.group_name} ({', '.join(str(arg) for arg in group.args)})"


def _number(path, group, key, low=None, high=None, open_low=False):
    where = _where(group)
    value = _single_attribute(path, group, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitError(f"{path}: {where} {key} is not a number: {value}")
    value = float(value)
    if low is not None and (value < low or (open_low and value == low)):
        bound = "above" if open_low else "at least"
        raise KitError(f"{path}: {where} {key} is {value:g}, it must be {bound} {low:g}")
    if high is not None and value > high:
        raise KitError(f"{path}: {where} {key} is {value:g}, it must be at most {high:g}")
    return value


def _name(path, group, key):
    value = _single_attribute(path, group, key, _where(group))
    if not isinstance(value, str) or not value:
        raise KitError(f"{path}: {_where(group)} {key} is not a name: {value}")
    return value


def _unit(path, group, key):
    value = _single_attribute(path, group, key, "library")
    if not isinstance(value, EscapedString) or not UNIT_TEXT.match(value.value):
        raise KitError(f"{path}: library {key} is not a quoted unit such as \"1ps\": {value}")
    return value.value


def _load_unit(path, group):
    value = _single_attribute(path, group, "capacitive_load_unit", "library")
    if (
        not isinstance(value, list)
        or len(value) != 2
        or isinstance(value[0], bool)
        or not isinstance(value[0], (int, float))
        or value[0] <= 0
        or not isinstance(value[1], str)
    ):
        raise KitError(f"{path}: library capacitive_load_unit is not (scale, unit): {value}")
    return (value[0], value[1])


def _voltage_map(path, group):
    entries = []
    for value in group.get_attributes("voltage_map"):
        if (
            not isinstance(value, list)
            or len(value) != 2
            or not isinstance(value[0], str)
            or isinstance(value[1], bool)
            or not isinstance(value[1], (int, float))
            or not math.isfinite(value[1])
        ):
            raise KitError(f"{path}: library voltage_map is not (name, volts): {value}")
        entries.append((value[0], float(value[1])))
    if not entries:
        raise KitError(f"{path}: library has no voltage_map")
    return entries


def _single_group(path, library, name):
    groups = library.get_groups(name)
    if not groups:
        raise KitError(f"{path}: library has no {name} group")
    if len(groups) > 1:
        raise KitError(f"{path}: library has {len(groups)} {name} groups, the project carries one")
    group = groups[0]
    if len(group.args) != 1 or not isinstance(group.args[0], str):
        raise KitError(f"{path}: {name} group has no single name: {group.args}")
    return group


def _operating_conditions(path, library):
    group = _single_group(path, library, "operating_conditions")
    conditions = {"name": group.args[0]}
    for key in ("process", "temperature", "voltage"):
        conditions[key] = _number(path, group, key)
    return conditions


def _voltage_levels(path, library, name, levels):
    group = _single_group(path, library, name)
    result = {"name": group.args[0]}
    for key in levels:
        result[key] = _number(path, group, key)
    return result


def _templates(path, library):
    templates = []
    for group in library.groups:
        if group.group_name in TEMPLATE_GROUPS:
            templates.append(_template(path, group))
    for kind in TEMPLATE_GROUPS:
        if not any(template["group"] == kind for template in templates):
            raise KitError(f"{path}: library has no {kind} group")
    return templates


def _template(path, group):
    where = _where(group)
    if len(group.args) != 1 or not isinstance(group.args[0], str):
        raise KitError(f"{path}: {group.group_name} has no single name: {group.args}")
    allowed = {"variable_1", "variable_2", "index_1", "index_2"}
    for attribute in group.attributes:
        if attribute.name not in allowed:
            raise KitError(f"{path}: {where} has {attribute.name}, the project carries two variables at most")

    template = {"group": group.group_name, "name": group.args[0]}
    for axis in (1, 2):
        has_variable = bool(group.get_attributes(f"variable_{axis}"))
        has_index = bool(group.get_attributes(f"index_{axis}"))
        if axis == 1 and not has_variable:
            raise KitError(f"{path}: {where} has no variable_1")
        if has_variable != has_index:
            missing = f"index_{axis}" if has_variable else f"variable_{axis}"
            raise KitError(f"{path}: {where} has no {missing}")
        if not has_variable:
            continue
        template[f"variable_{axis}"] = _name(path, group, f"variable_{axis}")
        template[f"index_{axis}"] = _index(path, group, f"index_{axis}")
    return template


def _index(path, group, key):
    where = _where(group)
    value = _single_attribute(path, group, key, where)
    if not isinstance(value, list) or len(value) != 1 or not isinstance(value[0], EscapedString):
        raise KitError(f"{path}: {where} {key} is not one quoted list: {value}")
    try:
        numbers = [float(word) for word in value[0].value.split(",")]
    except ValueError:
        raise KitError(f"{path}: {where} {key} is garbled: \"{value[0].value}\"") from None
    if not all(math.isfinite(number) for number in numbers):
        raise KitError(f"{path}: {where} {key} has a value that is not finite: \"{value[0].value}\"")
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise KitError(f"{path}: {where} {key} does not increase: \"{value[0].value}\"")
    return numbers


def _grid(header, name):
    template = find_template(header, name)
    if "index_2" not in template:
        raise KitError(f"header {header.get('name')} template {name} has no index_2")
    return list(template["index_1"]), list(template["index_2"])
