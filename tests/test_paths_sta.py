import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from vestat import config, netlist, pathstats, sta
from vestat.kit import read_header
from vestat.liberty import merge, read_tables
from vestat.netlist import Device
from vestat.sta import StaError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MERGED_LIBERTY = ROOT / "lib" / "merged" / "vestat_asap7_RVT_TT.lib"
# the sample views of gated_shift's cells that the merged library does not hold yet
SAMPLE_VIEWS = [CASES / "sample" / f"{name}.lib" for name in ("ICGx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R")
                if f"cell ({name})" not in MERGED_LIBERTY.read_text()]
CELLS = ["BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
RECORD_KEYS = {"index", "group", "startpoint", "endpoint", "launch", "pins", "stages", "endpoint_check", "arrival_ps",
               "mean_ps", "late_arrival_ps", "quantile", "opensta_sigma_ps", "spice"}
LAUNCH_KEYS = {"clock", "clock_port", "edge", "edge_time_ps", "source_latency_ps", "input_delay_ps", "drive_delay_ps",
               "drive_sigma_ps", "kind"}
PIN_KEYS = {"pin", "instance", "cell", "edge", "arrival_ps", "slew_ps", "load_ff", "clock", "load_pins", "wire_ff"}
STAGE_KEYS = {"instance", "cell", "from_pin", "to_pin", "from_edge", "to_edge", "input_slew_ps", "load_ff", "delay_ps",
              "output_slew_ps", "clock", "sigma_ps", "arc_output_slew_ps"}
CHECK_KEYS = {"instance", "cell", "pin", "related_pin", "check", "data_edge", "clock_edge", "data_slew_ps",
              "clock_slew_ps", "library_check_ps"}
FOUR_STAGES = [("cb", "A", "rise", "Y", "rise"), ("r1", "CLK", "rise", "QN", "fall"), ("u1", "A", "fall", "Y", "rise"),
               ("u2", "A", "rise", "Y", "fall"), ("u3", "A", "fall", "Y", "fall"), ("u4", "A", "fall", "Y", "rise")]
# the loads of each net of four_stages that its register path drives, from tests/cases/four_stages.v
FOUR_STAGES_LOADS = {
    "CLK": [("cb/A", "cb", "BUFx2_ASAP7_75t_R")],
    "cb/Y": [("r1/CLK", "r1", "DFFHQNx1_ASAP7_75t_R"), ("r2/CLK", "r2", "DFFHQNx1_ASAP7_75t_R")],
    "r1/QN": [("u1/A", "u1", "INVx1_ASAP7_75t_R")],
    "u1/Y": [("u2/A", "u2", "NAND2xp5_ASAP7_75t_R")],
    "u2/Y": [("u3/A", "u3", "BUFx2_ASAP7_75t_R")],
    "u3/Y": [("u4/A", "u4", "INVx1_ASAP7_75t_R")],
    "u4/Y": [("r2/D", "r2", "DFFHQNx1_ASAP7_75t_R")],
}
GATED_SHIFT_CELLS = [*CELLS, "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R",
                     "SDFHx1_ASAP7_75t_R"]
REGISTER_CELLS = ["DFFHQNx1_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R",
                  "DLLx1_ASAP7_75t_R"]
# every constrained path of gated_shift, with its stages, launch edge and launch kind
# the design has 20 constrained endpoints, so the release's worst 20, one an endpoint, are all of them whatever
# order the libraries' slacks give them
GATED_SHIFT_PATHS = {
    # gated shift register and its chains of 1, 2, 4, 8 and 12 stages
    ("D", "s1/D"): (1, "rise", "port"),
    ("s1/CLK", "s2/D"): (3, "rise", "register"),
    ("s2/CLK", "s3/D"): (4, "rise", "register"),
    ("s3/CLK", "sc/D"): (6, "rise", "register"),
    ("sc/CLK", "f/D"): (10, "rise", "register"),
    ("f/CLK", "lh/D"): (14, "fall", "register"),
    ("lh/CLK", "ll/D"): (2, "rise", "register"),
    ("ll/CLK", "u1/D"): (2, "fall", "register"),
    ("ENA", "icg/ENA"): (1, "rise", "port"),
    # ungated registers
    ("u1/CLK", "u2/D"): (2, "rise", "register"),
    ("u2/CLK", "u3/D"): (2, "rise", "register"),
    ("u3/CLK", "u4/D"): (2, "fall", "register"),
    ("u4/CLK", "u5/D"): (2, "rise", "register"),
    ("u5/CLK", "Q"): (2, "fall", "register"),
    # ungated chains, a second register of each kind
    ("u1/CLK", "u6/D"): (4, "rise", "register"),
    ("u6/CLK", "u7/D"): (6, "rise", "register"),
    ("u7/CLK", "u8/D"): (10, "rise", "register"),
    ("u8/CLK", "u9/D"): (4, "fall", "register"),
    ("u9/CLK", "u10/D"): (4, "rise", "register"),
    ("u10/CLK", "u11/D"): (4, "fall", "register"),
}
# three printed decimals round each figure by up to 0.0005 ps
PRINT_PS = 5e-4


@pytest.fixture(scope="module")
def kit():
    return config.load(ROOT / "config" / "local.toml")["kit"]


@pytest.fixture(scope="module")
def cells_netlist(tmp_path_factory, kit):
    path = tmp_path_factory.mktemp("cells") / "cells.sp"
    netlist.prepare(kit["netlist"], CELLS, path)
    return path


def time_listed(folder, kit, cells_netlist, design, count, sdc=None, endpoint_count=1, liberty=MERGED_LIBERTY):
    """The records of the paths that cross a cell, and the paths listed as not simulated."""
    return sta.time_paths(liberty, CASES / f"{design}.v", design, CASES / f"{sdc or design}.sdc", count, folder,
                          cells_netlist, kit["models"], endpoint_count=endpoint_count)


def time_case(folder, kit, cells_netlist, design, count, sdc=None, endpoint_count=1, liberty=MERGED_LIBERTY):
    records, listed = time_listed(folder, kit, cells_netlist, design, count, sdc, endpoint_count, liberty)
    assert listed == []
    return records


@pytest.fixture(scope="module")
def four_stages(tmp_path_factory, kit, cells_netlist):
    folder = tmp_path_factory.mktemp("four_stages")
    return folder, time_case(folder, kit, cells_netlist, "four_stages", 1)


def rss(stages):
    return math.sqrt(sum(stage["sigma_ps"] ** 2 for stage in stages))


def test_four_stages_record(four_stages):
    folder, records = four_stages
    assert json.loads((folder / "paths.json").read_text()) == {"paths": records, "not_simulated": []}
    assert len(records) == 1
    record = records[0]
    assert set(record) == RECORD_KEYS
    assert set(record["launch"]) == LAUNCH_KEYS
    assert all(set(pin) == PIN_KEYS for pin in record["pins"])
    assert all(set(stage) == STAGE_KEYS for stage in record["stages"])
    assert set(record["endpoint_check"]) == CHECK_KEYS

    assert (record["index"], record["group"], record["startpoint"], record["endpoint"]) == (1, "clk", "r1/CLK", "r2/D")
    assert record["launch"] == {"clock": "clk", "clock_port": "CLK", "edge": "rise", "edge_time_ps": 0.0,
                                "source_latency_ps": 0.0, "input_delay_ps": 0.0, "drive_delay_ps": 0.0,
                                "drive_sigma_ps": 0.0, "kind": "register"}
    assert [pin["pin"] for pin in record["pins"] if pin["clock"]] == ["CLK", "cb/A", "cb/Y", "r1/CLK"]
    assert record["pins"][0]["slew_ps"] == 20.0
    check = record["endpoint_check"]
    assert (check["instance"], check["pin"], check["related_pin"], check["check"]) == ("r2", "D", "CLK", "setup")
    assert check["library_check_ps"] < 0


def test_four_stages_mean_is_arrival_less_launch(four_stages):
    record = four_stages[1][0]
    launch = record["launch"]
    assert record["mean_ps"] == pytest.approx(
        record["arrival_ps"] - launch["edge_time_ps"] - launch["source_latency_ps"] - launch["input_delay_ps"])

    # the wires are ideal, so the arrival is the sum of the stage delays
    assert record["arrival_ps"] == pytest.approx(sum(stage["delay_ps"] for stage in record["stages"]),
                                                 abs=len(record["stages"]) * PRINT_PS)


def test_four_stages_stages(four_stages):
    stages = four_stages[1][0]["stages"]
    assert [(stage["instance"], stage["from_pin"], stage["from_edge"], stage["to_pin"], stage["to_edge"])
            for stage in stages] == FOUR_STAGES
    assert [stage["clock"] for stage in stages] == [True] + [False] * 5
    assert stages[0]["input_slew_ps"] == 20.0
    for before, after in zip(stages, stages[1:]):
        assert after["input_slew_ps"] == before["output_slew_ps"]
    for stage in stages:
        assert stage["delay_ps"] > 0 and stage["output_slew_ps"] > 0 and stage["load_ff"] > 0
        assert stage["sigma_ps"] > 0


def test_four_stages_sigma_is_rss_of_stages(four_stages):
    record = four_stages[1][0]
    assert record["quantile"] == 3.0
    assert record["opensta_sigma_ps"] == pytest.approx((record["late_arrival_ps"] - record["arrival_ps"]) / 3.0)
    assert record["opensta_sigma_ps"] == pytest.approx(rss(record["stages"]), rel=0.01)


def extrapolated(table, slew, load):
    def bracket(axis, x):
        low = min(max(int(numpy.searchsorted(axis, x, side="right")) - 1, 0), len(axis) - 2)
        return low, (x - axis[low]) / (axis[low + 1] - axis[low])

    i, dx = bracket(table["index_1"], slew)
    j, dy = bracket(table["index_2"], load)
    values = table["values"]
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i + 1][j]
            + dx * dy * values[i + 1][j + 1] + (1 - dx) * dy * values[i][j + 1])


def test_four_stages_sigma_by_hand(four_stages):
    # u1 is INVx1 from a falling A to a rising Y, so its sigma is the cell_rise one, below the first load
    stage = four_stages[1][0]["stages"][2]
    tables = read_tables(MERGED_LIBERTY)
    key = ("INVx1_ASAP7_75t_R", "Y", "A", "combinational")
    rise = extrapolated(tables[(*key, "ocv_sigma_cell_rise")], stage["input_slew_ps"], stage["load_ff"])
    fall = extrapolated(tables[(*key, "ocv_sigma_cell_fall")], stage["input_slew_ps"], stage["load_ff"])
    assert abs(rise - fall) > 20 * PRINT_PS
    assert stage["sigma_ps"] == pytest.approx(rise, abs=4 * PRINT_PS)


def test_four_stages_load_pins(four_stages):
    pins = four_stages[1][0]["pins"]
    loads = {pin["pin"]: [(load["pin"], load["instance"], load["cell"]) for load in pin["load_pins"]]
             for pin in pins if pin["load_pins"] is not None}
    assert loads == FOUR_STAGES_LOADS
    assert [pin["pin"] for pin in pins if pin["load_pins"] is None] == ["cb/A", "r1/CLK", "u1/A", "u2/A", "u3/A",
                                                                       "u4/A", "r2/D"]


def test_output_port_is_a_load_pin(tmp_path, kit, cells_netlist):
    # the second path of four_stages runs from r2's clock to port Q
    record = time_case(tmp_path, kit, cells_netlist, "four_stages", 2)[1]
    assert record["endpoint"] == "Q"
    assert record["pins"][-2]["load_pins"] == [{"pin": "Q", "instance": "", "cell": "", "port_load_ff": 0.0}]
    assert record["pins"][-1]["load_pins"] is None


def test_four_stages_spice_files(four_stages):
    folder, records = four_stages
    assert records[0]["spice"] == {"deck": "path_1.sp", "subckt": "path_1.subckt"}
    deck = (folder / "path_1.sp").read_text()
    assert deck.startswith("* Path from r1/QN v to r2/D ^\n")
    assert '.include "path_1.subckt"' in deck
    subckt = (folder / "path_1.subckt").read_text()
    assert all(f".subckt {cell} " in subckt for cell in CELLS)
    assert not list(folder.glob("spice_*"))


# failed runs
def test_ideal_clock(tmp_path, kit, cells_netlist):
    with pytest.raises(StaError, match=r"launch clock is ideal \(clock network delay \(ideal\)\)"):
        time_case(tmp_path, kit, cells_netlist, "four_stages", 1, sdc="four_stages_ideal")


def test_more_paths_than_exist(tmp_path, kit, cells_netlist):
    # the third path, from port D straight into r1/D, crosses no cell
    with pytest.raises(StaError, match="found 2 constrained paths that cross a cell where 3 were asked for"):
        time_case(tmp_path, kit, cells_netlist, "four_stages", 3)


def test_library_lacking_cells(tmp_path, kit, cells_netlist):
    # the committed libraries merged without NAND2xp5, which four_stages instantiates once as u2
    lacking = tmp_path / "lacking.lib"
    header = {**read_header(kit["header"]), "name": kit["library"]}
    kept = [path for path in sorted((ROOT / "lib").glob("*.lib")) if path.stem != "NAND2xp5_ASAP7_75t_R"]
    merge(kept, lacking, header, "four_stages without NAND2xp5")

    with pytest.raises(StaError, match=r"the libraries lack the cells of u2 \(NAND2xp5_ASAP7_75t_R\)$"):
        time_case(tmp_path, kit, cells_netlist, "four_stages", 1, liberty=lacking)


def sample_libraries(folder):
    """The merged library and the sample views, each view under its own library name, since sta warns when a
    second library takes a name already read."""
    libraries = [MERGED_LIBERTY]
    for view in SAMPLE_VIEWS:
        renamed = folder / view.name
        text, count = re.subn(r"^library \(\S+\)", f"library (sample_{view.stem})", view.read_text(), count=1,
                              flags=re.MULTILINE)
        assert count == 1, f"{view} has no library line"
        renamed.write_text(text)
        libraries.append(renamed)
    return libraries


def test_gated_shift_times_with_sample_views(tmp_path):
    script = tmp_path / "gated_shift.tcl"
    script.write_text("\n".join([
        *(f"read_liberty {library}" for library in sample_libraries(tmp_path)),
        f"read_verilog {CASES / 'gated_shift.v'}",
        "link_design gated_shift",
        f"read_sdc {CASES / 'gated_shift.sdc'}",
        "check_setup -verbose",
        "report_checks -path_delay max -group_path_count 100 -format end",
        "report_checks -path_delay max -unconstrained -group_path_count 100 -format end",
        "",
    ]))
    output = sta.run(script, {})
    endpoints = re.findall(r"^(\S+) \((\S+)\)\s", output, re.MULTILINE)
    cells = {cell for _, cell in endpoints}
    assert {"ICGx2_ASAP7_75t_R", "SDFHx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R", "DFFLQNx2_ASAP7_75t_R",
            "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R", "output"} <= cells, cells
    assert "unconstrained" not in output


@pytest.fixture(scope="module")
def gated_cells(tmp_path_factory, kit):
    path = tmp_path_factory.mktemp("gated_cells") / "cells.sp"
    netlist.prepare(kit["netlist"], GATED_SHIFT_CELLS, path)
    return path


def time_gated_shift(folder, kit, cells_netlist, count, sdc=CASES / "gated_shift.sdc"):
    records, listed = sta.time_paths(sample_libraries(folder), CASES / "gated_shift.v", "gated_shift", sdc, count,
                                     folder, cells_netlist, kit["models"])
    assert listed == []
    return records


@pytest.fixture(scope="module")
def gated_shift(tmp_path_factory, kit, gated_cells):
    return time_gated_shift(tmp_path_factory.mktemp("gated_shift"), kit, gated_cells, len(GATED_SHIFT_PATHS))


def test_gated_shift_paths(gated_shift):
    found = {(record["startpoint"], record["endpoint"]): (len(record["stages"]), record["launch"]["edge"],
                                                          record["launch"]["kind"]) for record in gated_shift}
    assert found == GATED_SHIFT_PATHS

    # the gated paths cross the clock gate on their launch clock
    gated = {(record["startpoint"], record["endpoint"]) for record in gated_shift
             if record["stages"][0]["cell"] == "ICGx2_ASAP7_75t_R" and record["stages"][0]["clock"]}
    assert gated == {("f/CLK", "lh/D"), ("sc/CLK", "f/D"), ("ll/CLK", "u1/D"), ("lh/CLK", "ll/D"),
                     ("s3/CLK", "sc/D"), ("s2/CLK", "s3/D"), ("s1/CLK", "s2/D")}

    # each register kind launches on both clocks, and each kind captures
    launches = {}
    for record in gated_shift:
        if record["launch"]["kind"] == "register":
            clock, launch = record["stages"][:2]
            launches.setdefault(clock["cell"], set()).add(launch["cell"])
    assert launches == {"ICGx2_ASAP7_75t_R": set(REGISTER_CELLS), "BUFx2_ASAP7_75t_R": set(REGISTER_CELLS)}
    captures = {(record["endpoint_check"]["cell"], record["endpoint_check"]["check"]) for record in gated_shift}
    assert captures == {*((cell, "setup") for cell in REGISTER_CELLS), ("ICGx2_ASAP7_75t_R", "setup"),
                        ("", "output_delay")}

    # data stages between registers, the twelve-stage chain among them
    chains = sorted(len(record["stages"]) - 2 for record in gated_shift if record["launch"]["kind"] == "register")
    assert chains == [0] * 7 + [1] + [2] * 5 + [4] * 2 + [8] * 2 + [12]


def test_output_port_path_draws_no_capture_cell(gated_shift):
    record = next(record for record in gated_shift if record["endpoint"] == "Q")
    check = record["endpoint_check"]
    assert (check["check"], check["instance"], check["cell"], check["output_delay_ps"]) == ("output_delay", "", "", 0.0)
    cells = {stage["cell"]: SimpleNamespace(name=stage["cell"], devices=[Device(0, "NM0", "n", 2, "a")])
             for stage in record["stages"]}
    devices = pathstats.path_devices(record, cells, 0.025)
    assert [item["instance"] for item in devices] == ["cb", "u5"]
    assert pathstats.setup_sigma({}, check) == {"timing_type": "output_delay", "table": None, "sigma_ps": 0.0}


def test_gated_shift_has_no_more_paths(tmp_path, kit, gated_cells):
    with pytest.raises(StaError, match=f"found {len(GATED_SHIFT_PATHS)} constrained paths that cross a cell where "
                                       f"{len(GATED_SHIFT_PATHS) + 1} were asked for"):
        time_gated_shift(tmp_path, kit, gated_cells, len(GATED_SHIFT_PATHS) + 1)


def launch_pin(records, pin):
    """The launch clock pin of the path that `pin` starts, with its arrival and slew at the opening edge."""
    record = next(record for record in records if record["startpoint"] == pin)
    return next(entry for entry in record["pins"] if entry["pin"] == pin)


@pytest.mark.parametrize("endpoint, closing", [("lh/D", "fall"), ("ll/D", "rise")])
def test_latch_setup_by_hand(gated_shift, endpoint, closing):
    # a latch's setup is looked up at its closing edge, whose clock slew differs from the opening edge's
    record = next(record for record in gated_shift if record["endpoint"] == endpoint)
    check = record["endpoint_check"]
    assert (check["check"], check["related_pin"], check["clock_edge"], check["borrow_ps"]) == \
        ("setup", "CLK", closing, 0.0)
    opening = launch_pin(gated_shift, f"{check['instance']}/CLK")
    assert opening["edge"] != closing
    assert abs(opening["slew_ps"] - check["clock_slew_ps"]) > 1.0

    timing_type = {"rise": "setup_rising", "fall": "setup_falling"}[closing]
    table = read_tables(MERGED_LIBERTY)[(check["cell"], "D", "CLK", timing_type, f"{check['data_edge']}_constraint")]
    setup = extrapolated(table, check["data_slew_ps"], check["clock_slew_ps"])
    assert -check["library_check_ps"] == pytest.approx(setup, abs=4 * PRINT_PS)
    assert abs(extrapolated(table, check["data_slew_ps"], opening["slew_ps"]) - setup) > 0.1


def without_line(path, line, folder):
    text = path.read_text()
    assert text.count(line + "\n") == 1, f"{path} holds {line!r} {text.count(line)} times"
    changed = folder / path.name
    changed.write_text(text.replace(line + "\n", ""))
    return changed


def test_path_from_borrowed_time_is_a_chain(tmp_path, kit, gated_cells):
    # with P timed, the twelve-stage chain borrows at lh and the path after lh starts with the borrowed time
    sdc = without_line(CASES / "gated_shift.sdc", "set_false_path -from [get_ports P]", tmp_path)
    records = time_gated_shift(tmp_path, kit, gated_cells, len(GATED_SHIFT_PATHS), sdc)
    [record] = [record for record in records if "borrowed" in record]
    borrowed = record["borrowed"]
    assert (record["startpoint"], record["endpoint"], borrowed["pin"]) == ("P", "ll/D", "lh/D")
    assert record["launch"]["kind"] == "port"
    pins = [pin["pin"] for pin in record["pins"]]
    assert pins[0] == "P" and pins[borrowed["position"]:borrowed["position"] + 2] == ["lh/D", "lh/Q"]
    assert record["mean_ps"] == pytest.approx(record["arrival_ps"] - record["launch"]["input_delay_ps"])
    assert borrowed["given_ps"] == pytest.approx(borrowed["lending_check"]["borrow_ps"], abs=PRINT_PS)


def test_endpoint_that_borrows(tmp_path, kit, gated_cells, gated_shift):
    # the data reaches lh while it is open, so it borrows from the opening edge's arrival at lh/CLK
    sdc = without_line(CASES / "gated_shift.sdc", "set_false_path -from [get_ports P]", tmp_path)
    [record] = time_gated_shift(tmp_path, kit, gated_cells, 1, sdc)
    assert (record["startpoint"], record["endpoint"], record["launch"]["kind"]) == ("P", "lh/D", "port")
    check = record["endpoint_check"]
    opening = launch_pin(gated_shift, "lh/CLK")
    assert check["borrow_ps"] > 10.0
    assert check["borrow_ps"] == pytest.approx(record["arrival_ps"] - opening["arrival_ps"], abs=3 * PRINT_PS)


def test_port_and_register_paths_keep_own_sigma(tmp_path, kit, cells_netlist):
    port, register = time_case(tmp_path, kit, cells_netlist, "port_and_register", 2, endpoint_count=2)
    assert (port["startpoint"], port["launch"]["kind"], port["endpoint"]) == ("P", "port", "r2/D")
    assert (register["startpoint"], register["launch"]["kind"], register["endpoint"]) == ("r1/CLK", "register", "r2/D")
    assert port["launch"]["input_delay_ps"] == 380.0
    assert port["mean_ps"] == pytest.approx(port["arrival_ps"] - 380.0)

    # the port path is the scalar worst and the register path the late worst
    assert port["arrival_ps"] > register["arrival_ps"]
    assert register["late_arrival_ps"] > port["late_arrival_ps"]
    for record in (port, register):
        assert record["opensta_sigma_ps"] == pytest.approx(rss(record["stages"]), rel=0.01), record["startpoint"]
    assert register["opensta_sigma_ps"] > 3 * port["opensta_sigma_ps"]

    # the endpoint's late worst less the scalar worst gives a sigma of neither path
    mixed = (register["late_arrival_ps"] - port["arrival_ps"]) / port["quantile"]
    assert mixed > 2 * port["opensta_sigma_ps"]
    assert mixed < register["opensta_sigma_ps"] - 1.0


def liberty_capacitance(cell, pin, edge):
    text = MERGED_LIBERTY.read_text()
    start = text.index(f"cell ({cell})")
    match = re.compile(rf"pin \({pin}\) \{{[^}}]*?{edge}_capacitance : ([0-9.]+);").search(text, start)
    return float(match.group(1))


def pin_entry(record, name):
    return next(pin for pin in record["pins"] if pin["pin"] == name)


def test_loaded_port_on_a_shared_net(tmp_path, kit, cells_netlist):
    [record] = time_case(tmp_path, kit, cells_netlist, "loaded_port", 1)
    assert (record["startpoint"], record["endpoint"]) == ("r1/CLK", "Q")
    driver = pin_entry(record, "u2/Y")
    assert driver["load_pins"] == [{"pin": "Q", "instance": "", "cell": "", "port_load_ff": 2.0},
                                   {"pin": "s1/A", "instance": "s1", "cell": "INVx1_ASAP7_75t_R", "port_load_ff": None},
                                   {"pin": "s2/A", "instance": "s2", "cell": "INVx1_ASAP7_75t_R", "port_load_ff": None}]
    assert driver["wire_ff"] == 0.0

    # sta's Cap is the port's own load and both inverter inputs once, not the net's pin capacitance again
    inverter = liberty_capacitance("INVx1_ASAP7_75t_R", "A", driver["edge"])
    assert driver["load_ff"] == pytest.approx(2.0 + 2 * inverter, abs=PRINT_PS)
    assert abs(driver["load_ff"] - (2.0 + 4 * inverter)) > 1.0
    assert record["stages"][-1]["load_ff"] == driver["load_ff"]
    assert record["opensta_sigma_ps"] == pytest.approx(rss(record["stages"]), rel=0.01)


def test_loaded_inner_net(tmp_path, kit, cells_netlist):
    [record] = time_case(tmp_path / "loaded", kit, cells_netlist, "loaded_net", 1)
    driver = pin_entry(record, "u1/Y")
    assert driver["wire_ff"] == 1.5
    buffer = liberty_capacitance("INVx1_ASAP7_75t_R", "A", driver["edge"])
    assert driver["load_ff"] == pytest.approx(1.5 + buffer, abs=PRINT_PS)
    assert [pin_entry(record, name)["wire_ff"] for name in ("D", "u2/Y")] == [0.0, 0.0]

    # the same path without the net's load is much faster, so the load must reach the deck
    sdc = without_line(CASES / "loaded_net.sdc", "set_load 1.5 [get_nets first]", tmp_path)
    [bare] = time_case(tmp_path / "bare", kit, cells_netlist, "loaded_net", 1, sdc=sdc.with_suffix(""))
    assert pin_entry(bare, "u1/Y")["wire_ff"] == 0.0
    assert record["mean_ps"] - bare["mean_ps"] > 5.0
    assert record["opensta_sigma_ps"] == pytest.approx(rss(record["stages"]), rel=0.01)


def test_driving_cell_port(tmp_path, kit, cells_netlist):
    [record] = time_case(tmp_path, kit, cells_netlist, "driving_cell", 1)
    launch, port = record["launch"], record["pins"][0]
    assert (record["startpoint"], launch["kind"], launch["input_delay_ps"]) == ("D", "port", 400.0)

    # the port's own arrival holds the drive delay, and the mean runs from it as the deck's first crossing does
    assert launch["drive_delay_ps"] > 1.0
    assert port["arrival_ps"] == pytest.approx(400.0 + launch["drive_delay_ps"], abs=PRINT_PS)
    assert record["mean_ps"] == pytest.approx(record["arrival_ps"] - port["arrival_ps"])
    assert record["mean_ps"] == pytest.approx(sum(stage["delay_ps"] for stage in record["stages"]),
                                              abs=2 * PRINT_PS)
    assert port["slew_ps"] > 0 and port["slew_ps"] != 20.0

    # normal mode adds the drive cell's variance, so the path's own sigma leaves it in quadrature
    assert launch["drive_sigma_ps"] > 0.3
    assert record["opensta_sigma_ps"] == pytest.approx(rss(record["stages"]), rel=0.01)
    whole = (record["late_arrival_ps"] - record["arrival_ps"]) / record["quantile"]
    assert whole > 1.5 * rss(record["stages"])


def test_path_without_a_cell_is_listed_and_not_counted(tmp_path, kit, cells_netlist):
    # din arrives 450 ps late and goes straight into r0/D, so it is the worst path
    records, listed = time_listed(tmp_path, kit, cells_netlist, "port_to_register", 4)
    assert listed == [{"index": 1, "startpoint": "din", "endpoint": "r0/D", "reason": sta.NOT_SIMULATED}]
    assert [(record["index"], record["startpoint"], record["endpoint"]) for record in records] == [
        (2, "r0/CLK", "r1/D"), (3, "r1/CLK", "r2/D"), (4, "r0/CLK", "q0"), (5, "r2/CLK", "q2")]
    assert json.loads((tmp_path / "paths.json").read_text()) == {"paths": records, "not_simulated": listed}
    assert sorted(path.name for path in tmp_path.glob("path_*.sp")) == [f"path_{index}.sp" for index in (2, 3, 4, 5)]

    # port q0 loads the net of the path into r1/D with its own 3 fF beside u1's input
    loads = pin_entry(records[0], "u0/Y")["load_pins"]
    assert loads == [{"pin": "q0", "instance": "", "cell": "", "port_load_ff": 3.0},
                     {"pin": "u1/A", "instance": "u1", "cell": "NAND2xp5_ASAP7_75t_R", "port_load_ff": None}]


def test_paths_after_the_count_are_not_listed(tmp_path, kit, cells_netlist):
    records, listed = time_listed(tmp_path, kit, cells_netlist, "port_to_register", 1)
    assert [record["index"] for record in records] == [2]
    assert [item["index"] for item in listed] == [1]
    with pytest.raises(StaError, match="found 4 constrained paths that cross a cell where 5 were asked for"):
        time_listed(tmp_path, kit, cells_netlist, "port_to_register", 5)


def test_clock_port_without_input_transition(tmp_path, kit, cells_netlist):
    # a propagated clock ignores set_clock_transition, so sta gives port clk no slew
    with pytest.raises(StaError, match=r"sta gives port clk a slew of 0 ps, .* set_input_transition"):
        time_listed(tmp_path, kit, cells_netlist, "port_to_register", 2, sdc="port_to_register_clock_transition")
    assert not list(tmp_path.glob("spice_*")) and not list(tmp_path.glob("path_*"))


# garbled reports
@pytest.fixture(scope="module")
def outputs(tmp_path_factory, kit, cells_netlist):
    folder = tmp_path_factory.mktemp("garbled")
    common = {"VESTAT_LIBERTY": str(MERGED_LIBERTY), "VESTAT_NETLIST": str(CASES / "four_stages.v"),
              "VESTAT_TOP": "four_stages", "VESTAT_SDC": str(CASES / "four_stages.sdc")}
    scalar = sta.run(sta.PATHS_SCRIPT, {**common, "VESTAT_POCV_MODE": "scalar", "VESTAT_COUNT": "2",
                                        "VESTAT_ENDPOINT_COUNT": "1", "VESTAT_FOLDER": str(folder),
                                        "VESTAT_CELLS_NETLIST": str(cells_netlist),
                                        "VESTAT_MODELS": str(kit["models"])})
    records, _ = sta.read_scalar_paths(scalar, 2)
    paths = " ".join(f"{record['index']} {{{' '.join(sta.exact_arguments(record))}}}" for record in records)
    normal = sta.run(sta.PATHS_SCRIPT, {**common, "VESTAT_POCV_MODE": "normal", "VESTAT_PATHS": paths,
                                        "VESTAT_LENDING": ""})
    return scalar, normal


def cut_after(text, line):
    return text[: text.index(line) + len(line)]


def drop_section(text, name):
    return re.sub(rf"^vestat begin {name}\n(.*\n)*?vestat end {name}\n", "", text, count=1, flags=re.MULTILINE)


def drop_arrival(text):
    return re.sub(r"^ +114\.062   data arrival time\n", "", text, count=1, flags=re.MULTILINE)


def truncate_json(text):
    start = text.index("vestat begin paths_json\n")
    end = text.index("vestat end paths_json\n")
    return text[:start] + "vestat begin paths_json\n" + text[start + 24:end][:900] + "\n" + text[end:]


def flat_clock(text):
    text = re.sub(r"^(\s+\d+\.\d+\s+)20\.000(\s+0\.000\s+0\.000 \^ CLK \(in\))$", r"\g<1>0.000\g<2>", text, count=1,
                  flags=re.MULTILINE)
    return text.replace('"slew": 2.000e-11', '"slew": 0.000e+00', 1)


SCALAR_GARBLES = {
    "missing section": (lambda text: drop_section(text, "paths_text"), "no section paths_text"),
    "truncated JSON": (truncate_json, "JSON path report does not parse"),
    "text pins differ from JSON": (lambda text: text.replace(" u3/A (BUFx2", " u3/B (BUFx2", 1),
                                   "the JSON report has pins"),
    "ends inside a section": (lambda text: cut_after(text, "vestat begin pins_1"), "no end line"),
    "no arc section": (lambda text: drop_section(text, "arc_1_8"), "no section arc_1_8"),
    "unparsed path line": (lambda text: text.replace("clock source latency", "clock source lateness", 1),
                           "unparsed line"),
    "no arrival line": (drop_arrival, "the data arrival line is absent"),
    "no slack": (lambda text: text.replace("slack (MET)", "slack", 1), "slack lines are absent or unparsed"),
    "garbled arrival in JSON": (lambda text: text.replace('"arrival": 1.141e-10', '"arrival": 2.282e-10', 2),
                                "arrival is 2.282e-10 in JSON and 114.062 in text"),
    "no mode line": (lambda text: text.replace("vestat pocv_mode scalar\n", ""), "no 'vestat pocv_mode' line"),
    "no loads section": (lambda text: drop_section(text, "loads_1"), "path 1: sta printed no section loads_1"),
    "unparsed load line": (lambda text: text.replace("u1/Y u2/A u2 NAND2xp5_ASAP7_75t_R\n", "u1/Y u2/A u2\n", 1),
                           "unparsed line 'u1/Y u2/A u2' in section loads_1"),
    "next pin left out": (lambda text: text.replace("cb/Y r1/CLK r1 DFFHQNx1_ASAP7_75t_R\n", "", 1),
                          "the loads of the net that cb/Y drives leave out the path's next pin r1/CLK"),
    "net without loads": (lambda text: text.replace("u1/Y u2/A u2 NAND2xp5_ASAP7_75t_R\n", "", 1),
                          "sta listed no loads of the net that u1/Y drives"),
    "load listed twice": (lambda text: text.replace("u1/Y u2/A u2 NAND2xp5_ASAP7_75t_R\n",
                                                    "u1/Y u2/A u2 NAND2xp5_ASAP7_75t_R\n" * 2, 1),
                          "sta listed load u2/A of the net that u1/Y drives twice"),
    "loads of an input pin": (lambda text: text.replace("u1/Y u2/A u2 NAND2xp5", "u1/A u2/A u2 NAND2xp5", 1),
                              "sta listed loads of u1/A, which drives no net of the path"),
    "load on another instance": (lambda text: text.replace("cb/Y r2/CLK r2 ", "cb/Y r2/CLK r3 ", 1),
                                 "load r2/CLK of the net that cb/Y drives is not a pin of instance r3"),
    "port without its own load": (lambda text: text.replace("r2/QN Q - - 0.000000\n", "r2/QN Q - -\n", 1),
                                  "load Q of the net that r2/QN drives is a port without its own load"),
    "cell pin with a port load": (lambda text: text.replace("u1/Y u2/A u2 NAND2xp5_ASAP7_75t_R\n",
                                                            "u1/Y u2/A u2 NAND2xp5_ASAP7_75t_R 0.5\n", 1),
                                  "load u2/A of the net that u1/Y drives is a cell pin with a port load"),
    "no wire capacitance": (lambda text: text.replace("wire u1/Y 0.000000\n", "", 1),
                            "sta gave no wire capacitance of the net that u1/Y drives"),
    "wire capacitance twice": (lambda text: text.replace("wire u1/Y 0.000000\n", "wire u1/Y 0.000000\n" * 2, 1),
                               "sta gave the net that u1/Y drives two wire capacitances"),
    "wire of another pin": (lambda text: text.replace("wire u1/Y 0.000000\n", "wire u1/Y 0.000000\nwire u1/A 0.1\n",
                                                      1), "sta listed loads of u1/A, which drives no net of the path"),
    "garbled wire capacitance": (lambda text: text.replace("wire u1/Y 0.000000\n", "wire u1/Y 0.0x\n", 1),
                                 "unparsed line 'wire u1/Y 0.0x' in section loads_1"),
    "port with no slew": (lambda text: text + "vestat zero_slew 1 CLK 0.000000 0.000000\n",
                          "sta gives port CLK a slew of 0 ps"),
    "port with no slew in the reports": (flat_clock, "scalar path 1: sta gives port CLK a slew of 0 ps"),
}


@pytest.mark.parametrize("garble", SCALAR_GARBLES)
def test_garbled_scalar_report(outputs, garble):
    change, message = SCALAR_GARBLES[garble]
    text = change(outputs[0])
    assert text != outputs[0], f"{garble} changed nothing"
    with pytest.raises(StaError, match=re.escape(message)):
        sta.read_scalar_paths(text, 2)


NORMAL_GARBLES = {
    "missing path section": (lambda text: drop_section(text, "path_2"), "normal path 2: sta printed no report"),
    "other pins than scalar": (lambda text: text.replace("v u3/Y (BUFx2", "^ u3/Y (BUFx2", 1),
                               "normal mode timed pins"),
    "no path found": (lambda text: text.replace("vestat path_count 1 1", "vestat path_count 1 0"), "not one"),
    "no late sigma": (lambda text: text.replace("Delay sigma(late) = 2.572", "Delay sigma(early) = 2.572x"),
                      "not a number"),
    "ideal clock": (lambda text: text.replace("clock source latency", "clock network delay (ideal)", 1),
                    "launch clock is ideal"),
}


@pytest.mark.parametrize("garble", NORMAL_GARBLES)
def test_garbled_normal_report(outputs, garble):
    change, message = NORMAL_GARBLES[garble]
    records, _ = sta.read_scalar_paths(outputs[0], 2)
    sta.read_normal_paths(outputs[1], records)
    text = change(outputs[1])
    assert text != outputs[1], f"{garble} changed nothing"
    with pytest.raises(StaError, match=re.escape(message)):
        sta.read_normal_paths(text, sta.read_scalar_paths(outputs[0], 2)[0])


def test_one_print_unit_apart():
    # 9.159 - 9.158 is 0.0010000000000012 in binary floating point
    assert not sta.apart(9.158, 9.159)
    assert sta.apart(9.158, 9.1591)
    assert sta.apart(9.1591, 9.158)


@pytest.mark.parametrize("printed, reads", [("20.846", True), ("20.848", True), ("20.845", False),
                                            ("20.849", False)])
def test_dcalc_delay_one_unit_from_the_path_report(outputs, printed, reads):
    text = outputs[0].replace("Delay = 20.847", f"Delay = {printed}", 1)
    assert text != outputs[0]
    if reads:
        sta.read_scalar_paths(text, 2)
    else:
        with pytest.raises(StaError, match=re.escape(f"report_dcalc gives cb A ^ -> Y ^ a delay of {printed} ps")):
            sta.read_scalar_paths(text, 2)


@pytest.fixture(scope="module")
def gated_output(tmp_path_factory, kit, gated_cells):
    folder = tmp_path_factory.mktemp("gated_garbled")
    return sta.run(sta.PATHS_SCRIPT, {
        "VESTAT_LIBERTY": " ".join(map(str, sample_libraries(folder))), "VESTAT_NETLIST": str(CASES / "gated_shift.v"),
        "VESTAT_TOP": "gated_shift", "VESTAT_SDC": str(CASES / "gated_shift.sdc"), "VESTAT_POCV_MODE": "scalar",
        "VESTAT_COUNT": "2", "VESTAT_ENDPOINT_COUNT": "1", "VESTAT_FOLDER": str(folder),
        "VESTAT_CELLS_NETLIST": str(gated_cells), "VESTAT_MODELS": str(kit["models"])})


def drop_lines(text, pattern):
    return re.sub(pattern, "", text, count=1, flags=re.MULTILINE)


# the first path ends at latch lh and the second at flip-flop f
LATCH_GARBLES = {
    "no closing clock slews": (lambda text: drop_lines(text, r"^vestat closing_clock 1 .*\n"),
                               "sta printed no slews of the latch clock pin lh/CLK"),
    "slews of another pin": (lambda text: text.replace("closing_clock 1 lh/CLK", "closing_clock 1 ll/CLK"),
                             "sta printed no slews of the latch clock pin lh/CLK"),
    "opening slew differs": (lambda text: re.sub(r"^(vestat closing_clock 1 lh/CLK )\S+", r"\g<1>31.0", text,
                                                 flags=re.MULTILINE),
                             "the latch clock pin lh/CLK rises with a slew of"),
    "no borrowed time line": (lambda text: drop_lines(text, r"^.*time borrowed from endpoint\n"),
                              "come without each other"),
    "no borrowing information": (lambda text: drop_lines(text, r"^Time Borrowing Information\n(.*\S.*\n)*"),
                                 "come without each other"),
    "no actual borrow": (lambda text: drop_lines(text, r"^actual time borrow .*\n"),
                         "the time borrowing information has lines nominal pulse width, clock latency difference, "
                         "library setup time, ruler, max time borrow, ruler, in no form that sta prints"),
    "unknown borrowing line": (lambda text: re.sub(r"^(max time borrow .*\n)", r"\g<1>min time borrow 10.000\n",
                                                   text, count=1, flags=re.MULTILINE),
                               "unparsed line 'min time borrow 10.000' in the time borrowing information"),
    "user limit beside the pulse width": (
        lambda text: re.sub(r"^(max time borrow .*\n)", r"\g<1>user max time borrow 10.000\n", text, count=1,
                            flags=re.MULTILINE),
        "ruler, max time borrow, user max time borrow, actual time borrow, ruler, in no form that sta prints"),
    "borrow differs": (lambda text: re.sub(r"^(actual time borrow +)0\.000$", r"\g<1>0.500", text, count=1,
                                           flags=re.MULTILINE),
                       "the endpoint borrows 0.0 ps and the time borrowing information 0.5 ps"),
    "unknown check type": (lambda text: text.replace('"type": "latch_check"', '"type": "latch_gate"', 1),
                           "path type 'latch_gate' is not a register, latch or output check"),
    "latch typed as register": (lambda text: text.replace('"type": "latch_check"', '"type": "check"', 1),
                                "a register endpoint with a latch's time borrowing"),
    "register typed as latch": (lambda text: text.replace('"type": "check"', '"type": "latch_check"', 1),
                                "scalar path 2: the latch endpoint has no time borrowed from endpoint line"),
    "no spice written": (lambda text: text + "vestat spice_skipped 2 0\n",
                         "sta finds 0 paths through the pins of sc/CLK to f/D, so write_path_spice cannot write it"),
}


@pytest.mark.parametrize("garble", LATCH_GARBLES)
def test_garbled_latch_report(gated_output, garble):
    records, _ = sta.read_scalar_paths(gated_output, 2)
    assert [record["endpoint"] for record in records] == ["lh/D", "f/D"]
    change, message = LATCH_GARBLES[garble]
    text = change(gated_output)
    assert text != gated_output, f"{garble} changed nothing"
    with pytest.raises(StaError, match=re.escape(message)):
        sta.read_scalar_paths(text, 2)


# latches that borrow
LATCH_CHAIN = [("cb", "A", "Y"), ("r2", "CLK", "QN"), ("v1", "A", "Y"), ("v2", "A", "Y"), ("v3", "A", "Y"),
               ("lh", "D", "Q"), ("w1", "A", "Y"), ("w2", "A", "Y"), ("w3", "A", "Y")]
# library setup times that report_dcalc and the path report print apart
CHECK_PS = 3 * PRINT_PS * 2


@pytest.fixture(scope="module")
def latch_borrow(tmp_path_factory, kit, gated_cells):
    folder = tmp_path_factory.mktemp("latch_borrow")
    return folder, time_case(folder, kit, gated_cells, "latch_borrow", 2)


def segment_start(record):
    return next(number for number, stage in enumerate(record["stages"])
                if f"{stage['instance']}/{stage['from_pin']}" == record["borrowed"]["pin"])


def test_continuation_is_the_chain_through_the_latch(latch_borrow):
    folder, (chain, lending) = latch_borrow
    borrowed = chain["borrowed"]
    assert (chain["startpoint"], chain["endpoint"], borrowed["pin"]) == ("r2/CLK", "r3/D", "lh/D")
    assert (lending["startpoint"], lending["endpoint"], "borrowed" in lending) == ("r2/CLK", "lh/D", False)
    assert [(stage["instance"], stage["from_pin"], stage["to_pin"]) for stage in chain["stages"]] == LATCH_CHAIN

    # the chain holds the lending path's pins up to the latch's data pin
    names = [pin["pin"] for pin in chain["pins"]]
    assert names[:borrowed["position"] + 1] == [pin["pin"] for pin in lending["pins"]]
    assert names[borrowed["position"] + 1] == "lh/Q"

    # the latch gives the data pin the time it borrowed from the opening edge, and the chain runs from r2's launch
    assert borrowed["given_ps"] == lending["endpoint_check"]["borrow_ps"]
    assert borrowed["given_ps"] == pytest.approx(borrowed["arrival_ps"] - borrowed["opening_arrival_ps"], abs=PRINT_PS)
    assert borrowed["arrival_ps"] == lending["arrival_ps"]
    assert chain["mean_ps"] == chain["arrival_ps"]
    assert chain["arrival_ps"] == pytest.approx(sum(stage["delay_ps"] for stage in chain["stages"]),
                                                abs=len(chain["stages"]) * PRINT_PS)

    # vestat writes the chain's deck, since write_path_spice crashes sta on it
    assert chain["spice"] == {"deck": "path_1.sp", "subckt": "path_1.subckt"}
    assert not (folder / "path_1.sp").exists() and (folder / "path_2.sp").is_file()


def test_continuation_sigma_carries_the_lending_spread(latch_borrow):
    chain, lending = latch_borrow[1]
    start = segment_start(chain)
    segment = rss(chain["stages"][start:])

    # OpenSTA's sigma of the continuation is the whole chain's, several times its own arcs'
    assert chain["opensta_sigma_ps"] == pytest.approx(rss(chain["stages"]), rel=0.01)
    assert chain["opensta_sigma_ps"] > 2 * segment
    assert chain["borrowed"]["opensta_sigma_ps"] == pytest.approx(rss(chain["stages"][:start]), rel=0.01)
    assert lending["opensta_sigma_ps"] == pytest.approx(rss(lending["stages"]), rel=0.01)


def test_borrowing_endpoint_in_both_modes(latch_borrow):
    chain, lending = latch_borrow[1]
    check = lending["endpoint_check"]

    # the latch borrows with zero slack in scalar mode and more in normal mode, whose slack is negative
    assert 50.0 < check["borrow_ps"] < check["normal_borrow_ps"] < check["max_borrow_ps"]
    assert check["normal_slack_ps"] < -5.0
    assert chain["borrowed"]["lending_check"] == check

    # the limit is half the 280 ps period, the latency difference and the library setup time
    assert check["max_borrow_ps"] == pytest.approx(140.0 + 1.350 + check["library_check_ps"], abs=0.01)


def test_borrowing_under_clock_uncertainty(tmp_path, kit, gated_cells, latch_borrow):
    chain, lending = time_case(tmp_path, kit, gated_cells, "latch_borrow", 2, sdc="latch_borrow_uncertainty")
    plain_chain, plain_lending = latch_borrow[1]

    # the opening edge comes 5 ps earlier, so the latch borrows 5 ps more and gives the data pin the same time
    assert lending["endpoint_check"]["borrow_ps"] == pytest.approx(plain_lending["endpoint_check"]["borrow_ps"] + 5.0,
                                                                   abs=PRINT_PS)
    assert chain["borrowed"]["given_ps"] == plain_chain["borrowed"]["given_ps"]
    assert chain["mean_ps"] == plain_chain["mean_ps"]


def test_borrowing_under_a_user_limit(tmp_path, kit, gated_cells, latch_borrow):
    chain, lending = time_case(tmp_path, kit, gated_cells, "latch_borrow", 2, sdc="latch_borrow_limit")
    plain_check = latch_borrow[1][1]["endpoint_check"]
    check = lending["endpoint_check"]

    # the report holds the limit and the borrow alone, and the setup time comes from report_dcalc
    assert check["max_borrow_ps"] == 120.0
    assert check["borrow_ps"] == plain_check["borrow_ps"]
    assert check["library_check_ps"] == pytest.approx(plain_check["library_check_ps"], abs=CHECK_PS)
    assert chain["mean_ps"] == latch_borrow[1][0]["mean_ps"]


def test_negative_latch_clocked_from_the_port(tmp_path, kit, gated_cells):
    lending, chain = time_case(tmp_path, kit, gated_cells, "latch_low", 2)
    check = lending["endpoint_check"]
    borrowed = chain["borrowed"]

    # both edges reach ll/CLK from the port with no latency, so its borrowing information has no latency difference
    assert (lending["endpoint"], borrowed["pin"], borrowed["opening_pin"]) == ("ll/D", "ll/D", "ll/CLK")
    assert borrowed["opening_arrival_ps"] == 80.0
    assert check["max_borrow_ps"] == pytest.approx(80.0 + check["library_check_ps"], abs=PRINT_PS)
    assert 0.0 < check["borrow_ps"] < check["normal_borrow_ps"]
    assert [stage["instance"] for stage in chain["stages"]][5] == "ll"


def test_latch_near_its_opening_edge(tmp_path, kit, gated_cells):
    records = time_case(tmp_path, kit, gated_cells, "latch_opening", 3)
    check = records[0]["endpoint_check"]

    # the data reaches lh just before it opens in scalar mode and after it opens in normal mode
    assert (records[0]["startpoint"], records[0]["endpoint"]) == ("D", "lh/D")
    assert check["borrow_ps"] == 0.0 and check["normal_borrow_ps"] > 3.0
    assert not any("borrowed" in record for record in records)
    figures = pathstats.borrowing_figures(check, 1.0, 0.5, 3.0)
    assert figures["mode_disagreement"]
    row = pathstats.judge({**figures_of(records[0]), "borrowing": figures})
    assert f"mode disagreement: lh/D borrows 0.000 ps in scalar mode and {check['normal_borrow_ps']:.3f} ps in " \
           "normal mode" in row["findings"]


def figures_of(record):
    return {"index": record["index"], "startpoint": record["startpoint"], "endpoint": record["endpoint"], "depth": 1,
            "samples": 100, "opensta_mean_ps": record["mean_ps"], "spice_mean_ps": record["mean_ps"],
            "plain_rss_ps": 1.0, "opensta_sigma_ps": 1.0, "sigma_lin_ps": 1.0, "reference_ps": 1.0, "s_lin_ps": 1.0}


@pytest.fixture(scope="module")
def latch_outputs(tmp_path_factory, kit, gated_cells):
    folder = tmp_path_factory.mktemp("latch_garbled")
    common = {"VESTAT_LIBERTY": str(MERGED_LIBERTY), "VESTAT_NETLIST": str(CASES / "latch_borrow.v"),
              "VESTAT_TOP": "latch_borrow", "VESTAT_SDC": str(CASES / "latch_borrow.sdc")}
    scalar = sta.run(sta.PATHS_SCRIPT, {**common, "VESTAT_POCV_MODE": "scalar", "VESTAT_COUNT": "2",
                                        "VESTAT_ENDPOINT_COUNT": "1", "VESTAT_FOLDER": str(folder),
                                        "VESTAT_CELLS_NETLIST": str(gated_cells), "VESTAT_MODELS": str(kit["models"])})
    records, _ = sta.read_scalar_paths(scalar, 2)
    paths = " ".join(f"{record['index']} {{{' '.join(sta.normal_arguments(record))}}}" for record in records)
    lending = " ".join(f"{record['index']} {{{' '.join(record['borrowed']['lending_arguments'])}}}"
                       for record in records if "borrowed" in record)
    normal = sta.run(sta.PATHS_SCRIPT, {**common, "VESTAT_POCV_MODE": "normal", "VESTAT_PATHS": paths,
                                        "VESTAT_LENDING": lending})
    return scalar, normal


def user_limit(text):
    """The borrowing blocks in the form that set_max_time_borrow gives them."""
    return re.sub(r"^clk nominal pulse width .*\n(.*\n){3}max time borrow +\S+\n", "user max time borrow 120.000\n",
                  text, flags=re.MULTILINE)


CHAIN_SCALAR_GARBLES = {
    "no lending report": (lambda text: drop_section(text, "lending_text_1"), "sta printed no section lending_text_1"),
    "data pin of both edges": (lambda text: text.replace("vestat borrowed 1 lh/D fall", "vestat borrowed 1 lh/D fall rise"),
                               "sta finds the path from lh/D on the edges ['fall', 'rise'], not on its fall alone"),
    "no latch named": (lambda text: drop_lines(text, r"^vestat borrowed 1 .*\n"), "and sta named no latch data pin"),
    "continuation elsewhere": (lambda text: text.replace("  110.509 v lh/D (DHLx1", "  110.609 v lh/D (DHLx1", 1),
                               "the lending path ends at lh/D fall at 110.509 ps, the continuation starts at lh/D "
                               "fall at 110.609 ps"),
    "setup hidden and not looked up": (lambda text: drop_section(user_limit(text), "lending_check_1"),
                                       "the time borrowing information hides the library setup time of lh, and sta "
                                       "printed no report_dcalc of its setup arc"),
    "setup looked up elsewhere": (lambda text: text.replace("Check = 15.330", "Check = 15.340", 1),
                                  "the library setup time of lh is -15.33 ps in the path report and -15.34 ps in "
                                  "report_dcalc"),
}


@pytest.mark.parametrize("garble", CHAIN_SCALAR_GARBLES)
def test_garbled_continuation(latch_outputs, garble):
    sta.read_scalar_paths(latch_outputs[0], 2)
    change, message = CHAIN_SCALAR_GARBLES[garble]
    text = change(latch_outputs[0])
    assert text != latch_outputs[0], f"{garble} changed nothing"
    with pytest.raises(StaError, match=re.escape(message)):
        sta.read_scalar_paths(text, 2)


def no_path(text, index):
    text = re.sub(rf"^(vestat begin path_{index}\n)(.*\n)*?(vestat end path_{index}\n)", r"\g<1>No paths found.\n\g<3>",
                  text, count=1, flags=re.MULTILINE)
    return text.replace(f"vestat path_count {index} 1", f"vestat path_count {index} 0")


CHAIN_NORMAL_GARBLES = {
    "no path from the data pin": (lambda text: no_path(text, 1),
                                  "normal path 1: mode disagreement, scalar mode gives 87.232 ps to lh/D and normal "
                                  "mode finds no path from it"),
    "no lending report": (lambda text: drop_section(text, "lending_1"), "sta printed no report of the lending path"),
    "lending path not found": (lambda text: text.replace("vestat lending_count 1 1", "vestat lending_count 1 0"),
                               "sta found 0 lending paths into lh/D, not one"),
}


@pytest.mark.parametrize("garble", CHAIN_NORMAL_GARBLES)
def test_garbled_continuation_in_normal_mode(latch_outputs, garble):
    sta.read_normal_paths(latch_outputs[1], sta.read_scalar_paths(latch_outputs[0], 2)[0])
    change, message = CHAIN_NORMAL_GARBLES[garble]
    text = change(latch_outputs[1])
    assert text != latch_outputs[1], f"{garble} changed nothing"
    with pytest.raises(StaError, match=re.escape(message)):
        sta.read_normal_paths(text, sta.read_scalar_paths(latch_outputs[0], 2)[0])


BORROW_FORMS = {
    # design, constraints, mode, the labels of the block in order
    "pulse width": ("latch_borrow", "latch_borrow", "scalar",
                    ["nominal pulse width", "clock latency difference", "library setup time", "max time borrow",
                     "actual time borrow"]),
    "statistical CRPR": ("latch_borrow", "latch_borrow", "normal",
                         ["nominal pulse width", "clock latency difference", "library setup time", "CRPR difference",
                          "max time borrow", "actual time borrow"]),
    "no latency difference": ("latch_low", "latch_low", "scalar",
                              ["nominal pulse width", "library setup time", "max time borrow", "actual time borrow"]),
    "clock uncertainty": ("latch_borrow", "latch_borrow_uncertainty", "scalar",
                          ["nominal pulse width", "clock latency difference", "library setup time", "max time borrow",
                           "actual time borrow", "open edge uncertainty", "time given to startpoint"]),
    "user limit": ("latch_borrow", "latch_borrow_limit", "scalar", ["user max time borrow", "actual time borrow"]),
}


@pytest.fixture(scope="module")
def borrow_blocks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("borrow_blocks")
    blocks = {}
    for name, (design, sdc, mode, _) in BORROW_FORMS.items():
        script = folder / f"{sdc}_{mode}.tcl"
        script.write_text("\n".join([
            f"read_liberty {MERGED_LIBERTY}", f"read_verilog {CASES / f'{design}.v'}", f"link_design {design}",
            f"read_sdc {CASES / f'{sdc}.sdc'}", *(["sta::set_pocv_mode normal"] if mode == "normal" else []),
            f"report_checks -path_delay max -to {'ll' if design == 'latch_low' else 'lh'}/D -digits 3", ""]))
        text = sta.run(script, {})
        block = re.search(r"^Time Borrowing Information\n(.*\S.*\n)*", text, re.MULTILINE)
        assert block, f"{name}: sta printed no time borrowing information"
        blocks[name] = block.group(0).splitlines()
    return blocks


@pytest.mark.parametrize("form", BORROW_FORMS)
def test_borrowing_forms(borrow_blocks, form):
    mode, labels = BORROW_FORMS[form][2:]
    figures = sta.borrowing(borrow_blocks[form], form, scalar=mode == "scalar")
    assert list(figures) == labels


def test_borrowing_arithmetic(borrow_blocks):
    figures = sta.borrowing(borrow_blocks["clock uncertainty"], "uncertainty")
    given = figures["actual time borrow"] + figures["open edge uncertainty"]
    assert figures["open edge uncertainty"] == -5.0
    assert figures["time given to startpoint"] == pytest.approx(given, abs=PRINT_PS)
    limit = figures["nominal pulse width"] + figures["clock latency difference"] + figures["library setup time"]
    assert figures["max time borrow"] == pytest.approx(limit, abs=2 * PRINT_PS)


def changed(lines, label, value):
    found = [number for number, line in enumerate(lines) if line.startswith(label)]
    assert len(found) == 1, f"{label} appears {len(found)} times"
    result = list(lines)
    result[found[0]] = f"{label:<38}{value:>7}"
    return result


@pytest.mark.parametrize("label, shift, reads", [
    ("max time borrow", 0.004, True), ("max time borrow", 0.006, False), ("max time borrow", -0.006, False),
    ("time given to startpoint", 0.002, True), ("time given to startpoint", 0.003, False),
    ("time given to startpoint", -0.003, False)])
def test_borrowing_arithmetic_limits(borrow_blocks, label, shift, reads):
    lines = borrow_blocks["clock uncertainty"]
    value = sta.borrowing(lines, "uncertainty")[label]
    moved = changed(lines, label, f"{value + shift:.3f}")
    if reads:
        sta.borrowing(moved, "uncertainty")
    else:
        with pytest.raises(StaError, match="not the (max time borrow|time given to the startpoint)"):
            sta.borrowing(moved, "uncertainty")


def test_normal_mode_figures_do_not_add_up(borrow_blocks):
    # normal mode prints each figure at the mean plus its quantile of sigmas, so the lines do not add up
    lines = borrow_blocks["statistical CRPR"]
    figures = sta.borrowing(lines, "normal", scalar=False)
    total = sum(figures[label] for label in ("nominal pulse width", "clock latency difference", "library setup time",
                                             "CRPR difference"))
    assert abs(total - figures["max time borrow"]) > 1.0
    with pytest.raises(StaError, match="not the max time borrow"):
        sta.borrowing(lines, "normal")


def garbled_orders(lines, garble):
    """The block with a garbled line before and after the line it follows, in both orders."""
    figures = [number for number, line in enumerate(lines) if sta.BORROW_LINE.match(line.strip())]
    first, second = figures[0], figures[-1]
    return [lines[:first] + [garble] + lines[first:], lines[:second + 1] + [garble] + lines[second + 1:]]


@pytest.mark.parametrize("form", BORROW_FORMS)
@pytest.mark.parametrize("garble, message", [
    ("min time borrow                        10.000", "unparsed line 'min time borrow                        10.000'"),
    ("actual time borrow                     1O.000", "unparsed line 'actual time borrow                     1O.000'"),
    ("max time borrow                         -", "unparsed line 'max time borrow                         -'")])
def test_garbled_borrowing_line(borrow_blocks, form, garble, message):
    for lines in garbled_orders(borrow_blocks[form], garble):
        with pytest.raises(StaError, match=re.escape(message)):
            sta.borrowing(lines, form, scalar=BORROW_FORMS[form][2] == "scalar")


@pytest.mark.parametrize("form", BORROW_FORMS)
def test_borrowing_lines_out_of_order(borrow_blocks, form):
    lines = borrow_blocks[form]
    figures = [number for number, line in enumerate(lines) if sta.BORROW_LINE.match(line.strip())]
    for first, second in ((figures[0], figures[1]), (figures[-2], figures[-1])):
        swapped = list(lines)
        swapped[first], swapped[second] = swapped[second], swapped[first]
        with pytest.raises(StaError, match="in no form that sta prints"):
            sta.borrowing(swapped, form, scalar=BORROW_FORMS[form][2] == "scalar")


@pytest.mark.parametrize("form", BORROW_FORMS)
def test_borrowing_line_missing(borrow_blocks, form):
    lines = borrow_blocks[form]
    for number, line in enumerate(lines):
        match = sta.BORROW_LINE.match(line.strip())
        label = match and re.sub(r"^\S+ (?=nominal pulse width$)", "", match.group(1))
        # sta itself leaves these out at zero
        if not match or label in ("clock latency difference", "CRPR difference", "open edge uncertainty"):
            continue
        with pytest.raises(StaError, match="in no form that sta prints"):
            sta.borrowing(lines[:number] + lines[number + 1:], form, scalar=BORROW_FORMS[form][2] == "scalar")


@pytest.mark.parametrize("looked_up, reads", [("15.333", True), ("15.327", True), ("15.334", False),
                                              ("15.326", False)])
def test_setup_time_one_rounding_from_report_dcalc(latch_outputs, looked_up, reads):
    # the path report prints lh's setup as -15.330 ps
    text = latch_outputs[0].replace("Check = 15.330", f"Check = {looked_up}", 1)
    assert text != latch_outputs[0]
    if reads:
        sta.read_scalar_paths(text, 2)
    else:
        with pytest.raises(StaError, match=re.escape(f"is -15.33 ps in the path report and -{looked_up} ps")):
            sta.read_scalar_paths(text, 2)


@pytest.mark.parametrize("arrival, reads", [("110.510", True), ("110.508", True), ("110.511", False),
                                            ("110.507", False)])
def test_continuation_one_print_unit_from_its_lending_path(latch_outputs, arrival, reads):
    # the continuation's data pin line in the scalar report, where the lending path ends at 110.509 ps
    text = latch_outputs[0].replace("  110.509 v lh/D (DHLx1", f"  {arrival} v lh/D (DHLx1", 1)
    assert text != latch_outputs[0]
    if reads:
        sta.read_scalar_paths(text, 2)
    else:
        with pytest.raises(StaError, match=f"the continuation starts at lh/D fall at {arrival} ps"):
            sta.read_scalar_paths(text, 2)
