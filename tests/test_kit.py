import os
import re
from pathlib import Path

import pytest

from vestat import kit
from vestat.errors import VestatError

KIT_LIBERTY = Path(os.path.expandvars("$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"))
KIT_LEF = Path(os.path.expandvars("$FLOW_HOME/platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"))
CELL_LINE = "  cell (FAKE_CELL) {\n"


@pytest.fixture(scope="module")
def header_text():
    lines = []
    with KIT_LIBERTY.open() as stream:
        for line in stream:
            if line.lstrip().startswith("cell ("):
                return "".join(lines)
            lines.append(line)
    raise AssertionError(f"{KIT_LIBERTY} has no cell line")


def write_header(tmp_path, text, cell_line=CELL_LINE):
    path = tmp_path / "header.lib"
    path.write_text(text + cell_line)
    return path


def replace(text, pattern, replacement):
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, pattern
    return changed


def test_kit_header():
    header = kit.read_header(KIT_LIBERTY)
    assert header["name"] == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123"
    assert header["delay_model"] == "table_lookup"
    assert header["time_unit"] == "1ps"
    assert header["voltage_unit"] == "1V"
    assert header["current_unit"] == "1mA"
    assert header["leakage_power_unit"] == "1pW"
    assert header["pulling_resistance_unit"] == "1kohm"
    assert header["capacitive_load_unit"] == (1, "ff")
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50
        assert header[f"output_threshold_pct_{edge}"] == 50
        assert header[f"slew_lower_threshold_pct_{edge}"] == 10
        assert header[f"slew_upper_threshold_pct_{edge}"] == 90
    assert header["slew_derate_from_library"] == 1
    assert ("VDD", 0.7) in header["voltage_map"]
    assert header["voltage_map"][0][0] == "VDD"
    assert header["default_operating_conditions"] == header["operating_conditions"]["name"]
    assert header["nom_voltage"] == header["operating_conditions"]["voltage"]
    assert header["input_voltage"]["vih"] == header["nom_voltage"]
    assert header["output_voltage"]["voh"] == header["nom_voltage"]
    assert "normalized_driver_waveform" not in header

    index_1, index_2 = kit.delay_grid(header)
    assert index_1 == pytest.approx([5.0 * 2**step for step in range(7)])
    assert index_2 == pytest.approx([0.72 * 2**step for step in range(7)])
    assert kit.constraint_grid(header)[0] == pytest.approx(index_1)
    power = kit.find_template(header, "power_template_7x7")
    assert power["group"] == "power_lut_template"
    assert power["variable_1"] == "input_transition_time"


def test_header_matches_written_copy(tmp_path, header_text):
    assert kit.read_header(write_header(tmp_path, header_text)) == kit.read_header(KIT_LIBERTY)


def test_missing_file(tmp_path):
    with pytest.raises(VestatError, match="absent.lib: cannot read Liberty header"):
        kit.read_header(tmp_path / "absent.lib")


def test_no_cell_line(tmp_path, header_text):
    path = write_header(tmp_path, header_text, cell_line="")
    with pytest.raises(VestatError, match=r"header.lib: no 'cell \(' line"):
        kit.read_header(path)


def test_not_text(tmp_path):
    path = tmp_path / "header.lib"
    path.write_bytes(b"library (x) {\n\xff\xfe\n" + CELL_LINE.encode())
    with pytest.raises(VestatError, match="not a text file"):
        kit.read_header(path)


def test_does_not_parse(tmp_path, header_text):
    text = replace(header_text, r"^  operating_conditions \((\w+)\) \{", r"  operating_conditions (\1) { {")
    with pytest.raises(VestatError, match="header does not parse"):
        kit.read_header(write_header(tmp_path, text))


SIMPLE_ITEMS = [
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "default_operating_conditions",
]


@pytest.mark.parametrize("item", SIMPLE_ITEMS)
def test_missing_item(tmp_path, header_text, item):
    text = replace(header_text, rf"^  {item}\b.*\n", "")
    with pytest.raises(VestatError, match=rf"header.lib: library has no {item}$"):
        kit.read_header(write_header(tmp_path, text))


def test_missing_voltage_map(tmp_path, header_text):
    text = re.sub(r"^  voltage_map .*\n", "", header_text, flags=re.MULTILINE)
    with pytest.raises(VestatError, match="library has no voltage_map"):
        kit.read_header(write_header(tmp_path, text))


@pytest.mark.parametrize("group", ["operating_conditions", "input_voltage", "output_voltage"])
def test_missing_group(tmp_path, header_text, group):
    text = replace(header_text, rf"^  {group} \(.*\n(    .*\n)*  \}}\n", "")
    with pytest.raises(VestatError, match=f"library has no {group} group"):
        kit.read_header(write_header(tmp_path, text))


@pytest.mark.parametrize("group", ["operating_conditions", "input_voltage"])
def test_second_group(tmp_path, header_text, group):
    text = replace(header_text, rf"^(  {group} \(.*\n(    .*\n)*  \}}\n)", r"\1\1")
    with pytest.raises(VestatError, match=f"library has 2 {group} groups"):
        kit.read_header(write_header(tmp_path, text))


@pytest.mark.parametrize("group, item", [("operating_conditions", "voltage"), ("output_voltage", "voh")])
def test_missing_group_item(tmp_path, header_text, group, item):
    text = replace(header_text, rf"^(  {group} \(.*\n(    .*\n)*?)    {item} : .*\n", r"\1")
    with pytest.raises(VestatError, match=rf"{group} \(\w+\) has no {item}"):
        kit.read_header(write_header(tmp_path, text))


def test_default_names_another_group(tmp_path, header_text):
    text = replace(header_text, r"^  default_operating_conditions : .*;", "  default_operating_conditions : OTHER_CORNER;")
    with pytest.raises(VestatError, match="default_operating_conditions names OTHER_CORNER"):
        kit.read_header(write_header(tmp_path, text))


@pytest.mark.parametrize(
    "item, value, passes",
    [
        ("input_threshold_pct_rise", "100", True),
        ("input_threshold_pct_rise", "100.01", False),
        ("slew_lower_threshold_pct_fall", "0", True),
        ("slew_lower_threshold_pct_fall", "-0.01", False),
        ("slew_derate_from_library", "1.01", False),
        ("slew_derate_from_library", "0", False),
        ("slew_derate_from_library", "0.01", True),
        ("nom_voltage", "0", False),
        ("default_max_transition", "0", False),
        ("nom_temperature", "-40", True),
        ("nom_temperature", "hot", False),
        ("nom_voltage", '"0.7"', False),
    ],
)
def test_number_limits(tmp_path, header_text, item, value, passes):
    text = replace(header_text, rf"^  {item} : .*;", f"  {item} : {value};")
    path = write_header(tmp_path, text)
    if passes:
        assert kit.read_header(path)[item] == float(value)
    else:
        with pytest.raises(VestatError, match=f"library {item}"):
            kit.read_header(path)


@pytest.mark.parametrize(
    "pattern, replacement, message",
    [
        (r"^  time_unit : .*;", "  time_unit : 1ps;", "time_unit is not a quoted unit"),
        (r"^  voltage_unit : .*;", '  voltage_unit : "volt";', "voltage_unit is not a quoted unit"),
        (r"^  capacitive_load_unit .*;", "  capacitive_load_unit (ff);", "capacitive_load_unit is not"),
        (r"^  capacitive_load_unit .*;", "  capacitive_load_unit (0, ff);", "capacitive_load_unit is not"),
        (r"^  voltage_map \(VDD.*;", "  voltage_map (VDD);", "voltage_map is not"),
        (r"^  time_unit : .*;", '  time_unit : "1ps";\n  time_unit : "1ps";', "has time_unit 2 times"),
    ],
)
def test_garbled_attribute(tmp_path, header_text, pattern, replacement, message):
    text = replace(header_text, pattern, replacement)
    with pytest.raises(VestatError, match=message):
        kit.read_header(write_header(tmp_path, text))


def delay_template(text, body):
    return replace(text, r"^  lu_table_template \(delay_template_7x7\) \{\n(    .*\n)*?  \}\n", f"  lu_table_template (delay_template_7x7) {{\n{body}  }}\n")


@pytest.mark.parametrize(
    "body, message",
    [
        ('    variable_1 : input_net_transition;\n    index_1 ("5, 10, x, 40");\n', r'index_1 is garbled: "5, 10, x, 40"'),
        ('    variable_1 : input_net_transition;\n    index_1 ("5, 10, 10, 40");\n', "index_1 does not increase"),
        ('    variable_1 : input_net_transition;\n    index_1 ("5, 10, 20, 15");\n', "index_1 does not increase"),
        ('    variable_1 : input_net_transition;\n    index_1 ("5, 10, inf");\n', "not finite"),
        ('    variable_1 : input_net_transition;\n    index_1 (5, 10, 20);\n', "index_1 is not one quoted list"),
        ('    variable_1 : input_net_transition;\n', "has no index_1"),
        ('    index_1 ("5, 10, 20");\n', "has no variable_1"),
        ('    variable_1 : a;\n    variable_2 : b;\n    index_1 ("5, 10");\n', "has no index_2"),
        ('    variable_1 : a;\n    index_1 ("5, 10");\n    index_2 ("1, 2");\n', "has no variable_2"),
        ('    variable_1 : a;\n    variable_3 : c;\n    index_1 ("5, 10");\n', "has variable_3"),
    ],
)
def test_garbled_template(tmp_path, header_text, body, message):
    text = delay_template(header_text, body)
    with pytest.raises(VestatError, match=rf"lu_table_template \(delay_template_7x7\) .*{message}"):
        kit.read_header(write_header(tmp_path, text))


@pytest.mark.parametrize("group", ["lu_table_template", "power_lut_template"])
def test_no_template(tmp_path, header_text, group):
    text = re.sub(rf"^  {group} \(.*\n(    .*\n)*?  \}}\n", "", header_text, flags=re.MULTILINE)
    with pytest.raises(VestatError, match=f"library has no {group} group"):
        kit.read_header(write_header(tmp_path, text))


def test_grid_absent(tmp_path, header_text):
    text = replace(header_text, r"\(delay_template_7x7\)", "(delay_template_5x5)")
    header = kit.read_header(write_header(tmp_path, text))
    with pytest.raises(VestatError, match="has no template delay_template_7x7"):
        kit.delay_grid(header)
    assert kit.constraint_grid(header)


def test_grid_one_variable(tmp_path, header_text):
    text = delay_template(header_text, '    variable_1 : input_net_transition;\n    index_1 ("5, 10, 20");\n')
    header = kit.read_header(write_header(tmp_path, text))
    with pytest.raises(VestatError, match="template delay_template_7x7 has no index_2"):
        kit.delay_grid(header)


def test_constraint_grid_absent(tmp_path, header_text):
    text = replace(header_text, r"\(constraint_template_7x7\)", "(setup_template)")
    header = kit.read_header(write_header(tmp_path, text))
    with pytest.raises(VestatError, match="has no template constraint_template_7x7"):
        kit.constraint_grid(header)


def test_cell_area():
    assert kit.cell_area(KIT_LEF, "DFFHQNx1_ASAP7_75t_R") == pytest.approx(1.08 * 0.27, rel=1e-12)


def test_cell_area_unknown_macro():
    with pytest.raises(VestatError, match="no MACRO DFFHQNx9_ASAP7_75t_R"):
        kit.cell_area(KIT_LEF, "DFFHQNx9_ASAP7_75t_R")


def test_cell_area_prefix_is_not_a_match(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO FAKE_CELLx2\n  SIZE 0.5 BY 0.27 ;\nEND FAKE_CELLx2\n")
    with pytest.raises(VestatError, match="no MACRO FAKE_CELL$"):
        kit.cell_area(path, "FAKE_CELL")


def test_cell_area_missing_file(tmp_path):
    with pytest.raises(VestatError, match="absent.lef: cannot read LEF"):
        kit.cell_area(tmp_path / "absent.lef", "FAKE_CELL")


@pytest.mark.parametrize(
    "size, message",
    [
        ("", "MACRO FAKE_CELL has no SIZE line"),
        ("  SIZE 0.5 BY x ;\n", "garbled SIZE line"),
        ("  SIZE 0 BY 0.27 ;\n", "SIZE that is not positive"),
        ("  SIZE 0.5 BY -0.27 ;\n", "SIZE that is not positive"),
    ],
)
def test_cell_area_bad_size(tmp_path, size, message):
    path = tmp_path / "cells.lef"
    path.write_text(f"MACRO FAKE_CELL\n  CLASS CORE ;\n{size}END FAKE_CELL\nMACRO OTHER\n  SIZE 1 BY 1 ;\nEND OTHER\n")
    with pytest.raises(VestatError, match=message):
        kit.cell_area(path, "FAKE_CELL")
