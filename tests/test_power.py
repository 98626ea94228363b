from types import SimpleNamespace

import pytest

from vestat import liberty, power
from vestat.cells import Arc
from vestat.char import CharError, rewrite_folders

NOTE = "internal power rewritten by vestat power at commit def5678 on 2026-12-22 17:00 UTC"


def table_lines(name, template, rows):
    return [f"        {name} ({template}) {{", '          index_1 ("10, 20");', '          index_2 ("1, 2");',
            "          values ( \\", f'            "{rows[0]}", \\', f'            "{rows[1]}" \\', "          );",
            "        }"]


def power_group(related, rise, fall):
    return (["      internal_power () {", f'        related_pin : "{related}";', "        related_pg_pin : VDD;"]
            + table_lines("rise_power", "power_template_2x2", rise)
            + table_lines("fall_power", "power_template_2x2", fall) + ["      }"])


def one_cell_library(path, groups):
    path.write_text("\n".join([
        "library (vestat_asap7_RVT_TT) {",
        "  /* written by vestat char at commit abc1234 on 2026-12-20 18:51 UTC */",
        '  comment : "written by vestat char at commit abc1234 on 2026-12-20 18:51 UTC";',
        "  cell (TINY) {",
        "    pin (A) {",
        "      direction : input;",
        "    }",
        "    pin (Y) {",
        "      direction : output;",
        '      function : "!A";',
        "      timing () {",
        '        related_pin : "A";',
        "        timing_type : combinational;",
        *table_lines("cell_rise", "delay_template_2x2", ["1, 2", "3, 4"]),
        "      }",
        *groups,
        "    }",
        "  }",
        "}",
    ]) + "\n")
    return path


OLD = power_group("A", ["0.1, 0.2", "0.3, 0.4"], ["0.5, 0.6", "0.7, 0.8"])
NEW = {("Y", "A"): {"rise_power": [[1.5, 2.5], [3.5, 4.5]], "fall_power": [[-0.25, 0.75], [1.25, 2.25]]}}


def test_read_power_gives_each_table_with_its_grid(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD)

    tables = liberty.read_power(path)

    assert sorted(tables) == [("TINY", "Y", "A", "fall_power"), ("TINY", "Y", "A", "rise_power")]
    rise = tables[("TINY", "Y", "A", "rise_power")]
    assert rise["template"] == "power_template_2x2"
    assert (rise["index_1"], rise["index_2"], rise["values"].tolist()) == ([10.0, 20.0], [1.0, 2.0],
                                                                           [[0.1, 0.2], [0.3, 0.4]])


def test_rewrite_replaces_the_power_and_keeps_the_rest(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD)
    before = path.read_text().splitlines()

    liberty.replace_power(path, "TINY", NEW, NOTE)

    after = path.read_text().splitlines()
    assert after[1] == f"  /* written by vestat char at commit abc1234 on 2026-12-20 18:51 UTC; {NOTE} */"
    changed = [k for k, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(before) == len(after)
    assert [after[k].strip() for k in changed[2:]] == ['"1.5, 2.5", \\', '"3.5, 4.5" \\', '"-0.25, 0.75", \\',
                                                       '"1.25, 2.25" \\']
    tables = liberty.read_tables(path)
    assert tables[("TINY", "Y", "A", "combinational", "cell_rise")]["values"].tolist() == [[1, 2], [3, 4]]


def test_rewrite_of_a_group_the_library_lacks_fails(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD)
    before = path.read_text()

    with pytest.raises(liberty.LibertyError, match="no fall_power of pin Y related to B, rise_power of pin Y"):
        liberty.replace_power(path, "TINY", {("Y", "B"): NEW[("Y", "A")]}, NOTE)
    assert path.read_text() == before


def test_rewrite_with_a_table_of_the_wrong_shape_fails(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD)
    before = path.read_text()
    short = {("Y", "A"): {**NEW[("Y", "A")], "fall_power": [[1.0, 2.0]]}}

    with pytest.raises(liberty.LibertyError, match="is 1 rows of 2 values, but index_1 by index_2 is 2x2"):
        liberty.replace_power(path, "TINY", short, NOTE)
    assert path.read_text() == before


def test_rewrite_of_another_cell_fails(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD)

    with pytest.raises(liberty.LibertyError, match=r"holds the cells \['TINY'\], not INVx1 alone"):
        liberty.replace_power(path, "INVx1", NEW, NOTE)


def test_read_power_of_a_garbled_table_fails(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", power_group("A", ["0.1, 0.2", "0.3, x"], ["0.5, 0.6", "0.7, 0.8"]))

    with pytest.raises(liberty.LibertyError, match="values is garbled"):
        liberty.read_power(path)


def test_read_power_of_a_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read library"):
        liberty.read_power(tmp_path / "absent.lib")


def cell(*arcs):
    return SimpleNamespace(name="TINY", arcs=[Arc(related, "Y", "combinational", "negative_unate")
                                              for related in arcs])


def test_new_tables_refuse_a_library_whose_groups_differ_from_the_arcs(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD)

    with pytest.raises(CharError, match="relate A to Y, where its arcs are A to Y, B to Y"):
        power.new_tables(None, cell("A", "B"), path)


def test_new_tables_refuse_a_group_without_both_tables(tmp_path):
    group = [line for line in OLD]
    start = group.index("        fall_power (power_template_2x2) {")
    path = one_cell_library(tmp_path / "TINY.lib", group[:start] + group[start + 8:])

    with pytest.raises(CharError, match="lacks a rise_power and fall_power on one grid"):
        power.new_tables(None, cell("A"), path)


def test_a_missing_folder_to_rewrite_fails(tmp_path):
    with pytest.raises(CharError, match="no folder .*absent to rewrite libraries in"):
        rewrite_folders([tmp_path, tmp_path / "absent"])
