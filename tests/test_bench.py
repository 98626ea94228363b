import shutil
from pathlib import Path

import pytest

from vestat import bench, char, netlist
from vestat.bench import BenchError, Point, Sequence

CASES = Path(__file__).parent / "cases" / "bench"
LIBRARY = CASES / "power_3x3.lib"
BENCH = Path(__file__).parent.parent / "benches" / "power.toml"

GOOD = '''history_slew_ps = 20.0

[[sequence]]
cell = "TINY"
output = "Y"
related = "A"
table = "rise_power"
steps = ["A=1", "A=0"]

[[point]]
name = "tiny_rise"
cell = "TINY"
related = "A"
table = "rise_power"
slew_ps = 20.0
load_ff = 2.0
'''


def written(tmp_path, text):
    path = tmp_path / "bench.toml"
    path.write_text(text)
    return path


def test_the_bench_file_reads():
    history, sequences, points = bench.load_bench(BENCH)

    assert history == 20.0
    assert ("NAND2xp5_ASAP7_75t_R", "A", "rise_power") in sequences
    assert {point.name for point in points} >= {"nand2_a_rise_20ps_46ff", "dffl_clk_fall_20ps_1ff",
                                                "nand2_a_rise_57ps_8ff"}


@pytest.mark.parametrize("old, new, message", [
    ('steps = ["A=1", "A=0"]', 'steps = ["A=1", "A=2"]', "not PIN=0 or PIN=1"),
    ('steps = ["A=1", "A=0"]', 'steps = ["A=1", "A=1"]', "must move A alone"),
    ('steps = ["A=1", "A=0"]', 'steps = ["A=1 B=0", "B=1"]', "must move A alone"),
    ('steps = ["A=1", "A=0"]', 'steps = ["A=1", "B=1 A=0"]', "B is not set in the first step"),
    ('steps = ["A=1", "A=0"]', 'steps = ["A=1"]', "two or more strings"),
    ('table = "rise_power"\nsteps', 'table = "rise_energy"\nsteps', "not one of rise_power, fall_power"),
    ("history_slew_ps = 20.0", "history_slew_ps = 0.0", "not above zero"),
    ("history_slew_ps = 20.0", "", "history_slew_ps is None"),
    ("load_ff = 2.0", 'load_ff = "2"', "not a number"),
    ('related = "A"\ntable = "rise_power"\nslew_ps', 'related = "B"\ntable = "rise_power"\nslew_ps',
     "no sequence for TINY B rise_power"),
    ('name = "tiny_rise"', 'name = "Tiny-Rise"', "not lower case"),
    ("load_ff = 2.0", "load_ff = 2.0\nload_ff = 3.0", "does not parse"),
])
def test_a_garbled_bench_fails(tmp_path, old, new, message):
    assert old in GOOD

    with pytest.raises(BenchError, match=message):
        bench.load_bench(written(tmp_path, GOOD.replace(old, new, 1)))


def test_a_missing_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the bench"):
        bench.load_bench(tmp_path / "nokit.toml")


def test_the_library_is_read_with_its_supply_and_thresholds():
    header, tables = bench.read_library(LIBRARY)

    assert header["nom_voltage"] == 0.7
    assert header["slew_upper_threshold_pct_rise"] == 90.0
    assert sorted(tables) == [("TINY", "Y", "A", "fall_power"), ("TINY", "Y", "A", "rise_power")]


@pytest.mark.parametrize("slew, load, value", [
    (20.0, 2.0, 5.0),
    # both axes halfway in their last interval, between 5, 9, 8 and 16
    (30.0, 3.0, 9.5),
    # a quarter along both axes of the same cell: 0.5625 x 5 + 0.1875 x 8 + 0.0625 x 16 + 0.1875 x 9
    (25.0, 2.5, 7.0),
    # half along the slews' first interval and three quarters along the loads' last, between 2, 5, 4 and 9
    (15.0, 3.5, 5.75),
])
def test_the_library_is_interpolated_between_grid_points(slew, load, value):
    _, tables = bench.read_library(LIBRARY)

    assert bench.library_value(tables, "TINY", "Y", "A", "rise_power", slew, load) == pytest.approx(value, rel=1e-12)


def test_a_point_off_the_table_fails():
    _, tables = bench.read_library(LIBRARY)

    with pytest.raises(BenchError, match="outside the table's range"):
        bench.library_value(tables, "TINY", "Y", "A", "rise_power", 80.0, 2.0)


def test_a_table_the_library_lacks_fails():
    _, tables = bench.read_library(LIBRARY)

    with pytest.raises(BenchError, match="no rise_power of TINY pin Y related to B"):
        bench.library_value(tables, "TINY", "Y", "B", "rise_power", 20.0, 2.0)


@pytest.mark.parametrize("old, new, message", [
    ("variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_transition_time;", "does not index"),
    ("nom_voltage : 0.7;", "", "no number nom_voltage"),
    ('"3, 5, 9"', '"3, 5, x"', "garbled"),
    ("library (bench_case) {", "library (bench_case) {{", "does not parse"),
])
def test_a_garbled_library_fails(tmp_path, old, new, message):
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(BenchError, match=message):
        bench.read_library(path)


# ngspice reports the current into the supply source, so a drawn charge and current are negative
MEASURES = {"before": 0.0, "after": 0.7, "supply": -8.0e-15, "current": -1.0e-8}


def test_a_rise_energy_by_hand():
    # 0.7 V x (8 fC - 10 nA x 1 ns) = 5.593 fJ, less 5 fF x 0.49 V^2 = 2.45 fJ
    energy = bench.edge_energy(MEASURES, "rise_power", 0.7, 5.0, 1000.0, "case")

    assert energy == pytest.approx(3.143, rel=1e-12)


def test_a_fall_energy_by_hand():
    measures = {**MEASURES, "before": 0.7, "after": 0.0}

    # no load charge on a fall
    assert bench.edge_energy(measures, "fall_power", 0.7, 5.0, 1000.0, "case") == pytest.approx(5.593, rel=1e-12)


@pytest.mark.parametrize("table, before, after", [
    ("rise_power", 0.7, 0.7), ("rise_power", 0.0, 0.6929), ("fall_power", 0.0, 0.0), ("fall_power", 0.7, 0.0071),
])
def test_an_edge_that_is_not_a_settled_move_of_the_table_fails(table, before, after):
    measures = {**MEASURES, "before": before, "after": after}

    with pytest.raises(BenchError, match="not a settled"):
        bench.edge_energy(measures, table, 0.7, 5.0, 1000.0, "case")


@pytest.mark.parametrize("table, before, after", [("rise_power", 0.0, 0.6931), ("fall_power", 0.7, 0.0069)])
def test_an_output_just_inside_one_percent_of_its_rail_is_settled(table, before, after):
    measures = {**MEASURES, "before": before, "after": after}

    bench.edge_energy(measures, table, 0.7, 5.0, 1000.0, "case")


def test_a_window_whose_end_current_passes_one_percent_fails():
    # a fall of 0.7 x (8 fC - I x 1 ns): at 110 nA the current carries 77 aJ of 5.523 fJ, 1.39%, and at
    # 78 nA 54.6 aJ of 5.5454 fJ, 0.98%
    measures = {**MEASURES, "before": 0.7, "after": 0.0}

    bench.edge_energy({**measures, "current": -7.8e-8}, "fall_power", 0.7, 0.0, 1000.0, "case")
    with pytest.raises(BenchError, match="still delivers 110 nA"):
        bench.edge_energy({**measures, "current": -1.1e-7}, "fall_power", 0.7, 0.0, 1000.0, "case")


@pytest.mark.parametrize("library, measured", [(1.1, 1.0), (0.9, 1.0), (-0.9, -1.0), (-1.1, -1.0)])
def test_the_error_is_the_distance_over_the_measured_energy_either_way(library, measured):
    assert bench.error_pct(library, measured) == pytest.approx(10.0, rel=1e-9)


def test_a_measured_energy_of_zero_fails():
    with pytest.raises(BenchError, match="exactly zero"):
        bench.error_pct(0.1, 0.0)


def test_the_deck_walks_the_sequence_and_times_the_last_step_at_the_points_slew():
    sequence = Sequence("TINY", "Y", "A", "fall_power", [{"A": 0, "B": 1}, {"B": 0}, {"B": 1}, {"A": 1}])
    point = Point("tiny", "TINY", "A", "fall_power", 40.0, 2.0)

    deck, window = bench.sequence_deck(sequence, point, ["VSS", "VDD", "A", "B", "Y"], 0.7, 50.0, 25.0,
                                       Path("/kit/header.sp"), Path("/build/cells.sp"))

    # steps a window of 25 + 600 + 240 ps apart after the power-up, the last ramp 50 ps, its window 890 ps
    assert window == pytest.approx(890.0)
    sources = [line for line in deck.text.splitlines() if line.startswith("v") and "pwl" in line]
    assert "va a 0 pwl(0.0000p 0 10.0000p 0 2605.0000p 0 2655.0000p 0.7)" in sources
    assert "vb b 0 pwl(0.0000p 0 10.0000p 0.7 875.0000p 0.7 900.0000p 0 1740.0000p 0 1765.0000p 0.7)" in sources
    assert ".meas tran supply integ i(vdd) from=2605.0000p to=3495.0000p" in deck.text
    assert "cload y 0 2f" in deck.text


def test_the_deck_needs_every_input_in_the_first_step():
    sequence = Sequence("TINY", "Y", "A", "rise_power", [{"A": 1}, {"A": 0}])
    point = Point("tiny", "TINY", "A", "rise_power", 20.0, 2.0)

    with pytest.raises(BenchError, match="must set every input"):
        bench.sequence_deck(sequence, point, ["VSS", "VDD", "A", "B", "Y"], 0.7, 25.0, 25.0, Path("h"), Path("n"))


def test_the_kit_subcircuits_are_written_as_ngspice_takes_them(tmp_path):
    path = tmp_path / "kit.sp"
    path.write_text(".subckt PM_TINY%Y VSS 1 2\nr1 1 2 0.5\n.ends\n"
                    ".subckt TINY VSS VDD A Y\nMM0 Y A VSS VSS nmos_rvt l=2e-08 w=8.1e-08 nfin=3\n"
                    "xp VSS Y Y_1 PM_TINY%Y\n.ends\n")

    text = bench.cell_netlist(netlist.read_subckts(path), "TINY")

    assert text.index(".subckt PM_TINY%Y") < text.index(".subckt TINY ")
    assert "NMM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3" in text
    assert bench.subckt_ports(text, "TINY") == ["VSS", "VDD", "A", "Y"]


def test_the_sweep_has_grid_points_and_points_off_the_grid_in_both_axes():
    sequence = Sequence("TINY", "Y", "A", "rise_power", [{"A": 1}, {"A": 0}])

    points = bench.sweep_points(sequence, [10.0, 20.0, 40.0], [1.0, 2.0, 4.0])

    on = [(point.slew_ps, point.load_ff) for point, grid in points if grid]
    off = [(point.slew_ps, point.load_ff) for point, grid in points if not grid]
    assert on == [(10.0, 1.0), (10.0, 4.0), (40.0, 1.0), (40.0, 4.0), (20.0, 2.0)]
    assert [value for pair in off for value in pair] == pytest.approx([200 ** 0.5, 2 ** 0.5, 800 ** 0.5, 8 ** 0.5])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_the_bench_and_the_characteriser_agree_on_an_inverter(tmp_path):
    # a second simulation of one written figure: the bench's own deck against the characteriser's energy run
    setup = char.Setup(build=tmp_path / "char", workers=2)
    entry = ("INVx1_ASAP7_75t_R", "combinational", "Y=!A")
    cell = setup.cell(entry)
    power = char.arc_energy(setup, cell, cell.arcs[0], [20.0], [5.76])

    history, sequences, _ = bench.load_bench(BENCH)
    header = tmp_path / "header.sp"
    header.write_text(f'.include "{setup.config["kit"]["models"]}"\n.temp 25\n')
    subckts = netlist.read_subckts(setup.config["kit"]["netlist"])
    library = ({"nom_voltage": 0.7, "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
                "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0},
               {("INVx1_ASAP7_75t_R", "Y", "A", table): ([20.0], [5.76], [[power[table][0][0]]])
                for table in ("rise_power", "fall_power")})
    points = [(Point(f"inv_{table}", "INVx1_ASAP7_75t_R", "A", table, 20.0, 5.76), True)
              for table in ("rise_power", "fall_power")]

    rows = bench.measure(points, sequences, history, library, header, bench.cell_netlist(subckts, "INVx1_ASAP7_75t_R"),
                         setup.config["kit"]["osdi"], 2, tmp_path / "bench")

    by_table = {row["point"].table: row for row in rows}
    assert by_table["rise_power"]["measured_fj"] == pytest.approx(power["rise_power"][0][0], rel=0.02)
    assert by_table["fall_power"]["measured_fj"] == pytest.approx(power["fall_power"][0][0], rel=0.05)
    assert power["rise_power"][0][0] > 0.1
