import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vestat import cells, config, mc, netlist
from vestat.cells import Combinational
from vestat.constraint import Probe
from vestat.errors import VestatError

KIT_NETLIST = Path(os.path.expandvars("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"))
FLOP = "DFFHQNx1_ASAP7_75t_R"
STORAGE = "storage=N_M6_d,N_M3_d,N_M7_d,N_M10_d"
DATA = [10.0, 40.0, 160.0]
CLOCK = [20.0, 80.0, 320.0]
SETUP_RISE = [[12.0, 14.0, 19.0], [15.0, 18.0, 24.0], [30.0, 36.0, 52.0]]
HOLD_FALL = [[-3.0, -1.0, 2.5], [-5.5, -4.0, -0.5], [-35.0, -50.0, -72.0]]


@pytest.fixture(scope="module")
def flip_flop():
    assert KIT_NETLIST.is_file(), f"kit netlist {KIT_NETLIST} is missing"
    subckts = netlist.read_subckts(KIT_NETLIST)
    return cells.build_cell((FLOP, "flip_flop_rising", STORAGE), netlist.flatten_cell(subckts, FLOP))


def library():
    return {
        (FLOP, "D", "CLK", "setup_rising", "rise_constraint"): {"index_1": DATA, "index_2": CLOCK,
                                                                "values": np.array(SETUP_RISE)},
        (FLOP, "D", "CLK", "hold_rising", "fall_constraint"): {"index_1": DATA, "index_2": CLOCK,
                                                               "values": np.array(HOLD_FALL)},
    }


# constraint arcs

@pytest.mark.parametrize("timing_type, table, expected", [
    ("setup_rising", "rise_constraint", ("D", "setup_rising", "setup", 1)),
    ("setup_rising", "fall_constraint", ("D", "setup_rising", "setup", 0)),
    ("hold_rising", "rise_constraint", ("D", "hold_rising", "hold", 0)),
    ("hold_rising", "fall_constraint", ("D", "hold_rising", "hold", 1)),
    ("setup", "rise_constraint", ("D", "setup_rising", "setup", 1)),
    ("hold", "fall_constraint", ("D", "hold_rising", "hold", 1)),
])
def test_constraint_arc(flip_flop, timing_type, table, expected):
    assert mc.constraint_arc(flip_flop, timing_type, table) == expected


@pytest.mark.parametrize("timing_type, table", [
    ("setup_falling", "rise_constraint"),
    ("min_pulse_width", "rise_constraint"),
    ("high_pulse", "rise_constraint"),
    ("setup_rising", "cell_rise"),
    ("hold_rising", "ocv_sigma_fall_constraint"),
])
def test_constraint_arc_unknown(flip_flop, timing_type, table):
    with pytest.raises(mc.MonteCarloError, match=f"{FLOP} has no {timing_type} {table}"):
        mc.constraint_arc(flip_flop, timing_type, table)


def test_constraint_arc_of_a_cell_without_constraints():
    inverter = SimpleNamespace(name="INVx1_ASAP7_75t_R", kind=Combinational(), clock=None)

    with pytest.raises(mc.MonteCarloError, match="INVx1_ASAP7_75t_R has no setup_rising rise_constraint"):
        mc.constraint_arc(inverter, "setup_rising", "rise_constraint")


def test_constraint_arc_takes_the_first_matching_arc():
    kind = SimpleNamespace(constraint_arcs=[("D", "setup_rising", "setup", {"rise_constraint": 1}),
                                            ("SE", "setup_rising", "scan", {"rise_constraint": 0})])
    cell = SimpleNamespace(name="SDFx1", kind=kind, clock="CLK")

    assert mc.constraint_arc(cell, "setup_rising", "rise_constraint") == ("D", "setup_rising", "setup", 1)


# predicted bracket

@pytest.mark.parametrize("timing_type, table, data, clock, value", [
    # 0.375 x 12 + 0.375 x 15 + 0.125 x 18 + 0.125 x 14
    ("setup_rising", "rise_constraint", 25.0, 35.0, 14.125),
    # 0.1875 x 18 + 0.5625 x 36 + 0.1875 x 52 + 0.0625 x 24
    ("setup_rising", "rise_constraint", 130.0, 140.0, 34.875),
    # 0.375 x 15 + 0.375 x 30 + 0.125 x 36 + 0.125 x 18
    ("setup_rising", "rise_constraint", 100.0, 35.0, 23.625),
    ("setup_rising", "rise_constraint", 40.0, 320.0, 24.0),
    # 0.1875 x -4 + 0.5625 x -50 + 0.1875 x -72 + 0.0625 x -0.5
    ("hold_rising", "fall_constraint", 130.0, 140.0, -42.40625),
], ids=["first interval", "last interval", "mixed intervals", "grid point", "negative"])
def test_predicted_bracket(flip_flop, timing_type, table, data, clock, value):
    low, high = mc.predicted_bracket(library(), flip_flop, "D", timing_type, table, data, clock)

    assert low == pytest.approx(value - 4.0, abs=1e-9)
    assert high == pytest.approx(value + 4.0, abs=1e-9)


@pytest.mark.parametrize("pin, timing_type, table, clock", [
    ("D", "setup_rising", "fall_constraint", "CLK"),
    ("D", "hold_rising", "rise_constraint", "CLK"),
    ("QN", "setup_rising", "rise_constraint", "CLK"),
    ("D", "setup_rising", "rise_constraint", "CK"),
], ids=["table", "timing type", "pin", "clock"])
def test_predicted_bracket_table_missing(pin, timing_type, table, clock):
    cell = SimpleNamespace(name=FLOP, clock=clock)

    with pytest.raises(mc.MonteCarloError, match=f"the library of {FLOP} has no {timing_type} {table} on {pin}"):
        mc.predicted_bracket(library(), cell, pin, timing_type, table, 25.0, 35.0)


@pytest.mark.parametrize("data, clock", [(5.0, 35.0), (25.0, 400.0), (25.0, float("nan"))])
def test_predicted_bracket_outside_the_table(flip_flop, data, clock):
    with pytest.raises(VestatError):
        mc.predicted_bracket(library(), flip_flop, "D", "setup_rising", "rise_constraint", data, clock)


# constraint points

POINTS = {"montecarlo": {
    "point": [{"name": "far", "slew_ps": 226.274, "load_ff": 32.5835}],
    "constraint_point": [
        {"name": "middle", "data_slew_ps": 56.5685, "clock_slew_ps": 56.5685},
        {"name": "check_320_80", "data_slew_ps": 320.0, "clock_slew_ps": 80.0},
        {"name": "check_10_160", "data_slew_ps": 10.0, "clock_slew_ps": 160.0},
    ],
}}


def test_constraint_points_in_the_order_asked():
    points = mc.selected_constraint_points(POINTS, ["check_10_160", "middle"])

    assert [(p["name"], p["data_slew_ps"], p["clock_slew_ps"]) for p in points] == [
        ("check_10_160", 10.0, 160.0), ("middle", 56.5685, 56.5685)]


def test_constraint_points_from_the_configuration_file(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text('[kit]\nlibrary = "vestat_test"\n\n[variation]\n\n[simulation]\n\n[montecarlo]\nseed = 1729\n\n'
                    '[[montecarlo.constraint_point]]\nname = "last"\ndata_slew_ps = 226.274\nclock_slew_ps = 160.0\n')

    points = mc.selected_constraint_points(config.load(path), ["last"])

    assert points == [{"name": "last", "data_slew_ps": 226.274, "clock_slew_ps": 160.0}]


@pytest.mark.parametrize("names", [["far"], ["middle", "last"], ["Middle"]])
def test_constraint_point_unknown(names):
    with pytest.raises(mc.MonteCarloError, match="unknown constraint point"):
        mc.selected_constraint_points(POINTS, names)


def test_constraint_points_missing_from_the_configuration():
    with pytest.raises(mc.MonteCarloError, match=r"unknown constraint point \['middle'\]; config has \[\]"):
        mc.selected_constraint_points({"montecarlo": {}}, ["middle"])


@pytest.mark.parametrize("key", ["data_slew_ps", "clock_slew_ps"])
def test_constraint_point_key_missing(key):
    points = {"montecarlo": {"constraint_point": [{"name": "middle", "data_slew_ps": 56.5685,
                                                   "clock_slew_ps": 56.5685}]}}
    del points["montecarlo"]["constraint_point"][0][key]

    with pytest.raises(mc.MonteCarloError, match=f"constraint point middle has no {key}"):
        mc.selected_constraint_points(points, ["middle"])


def test_constraint_point_without_a_name():
    points = {"montecarlo": {"constraint_point": [{"name": "middle", "data_slew_ps": 56.5685, "clock_slew_ps": 56.5685},
                                                  {"data_slew_ps": 320.0, "clock_slew_ps": 80.0}]}}

    with pytest.raises(mc.MonteCarloError, match="has no name"):
        mc.selected_constraint_points(points, ["middle"])


# pins judged under side states

@pytest.fixture(scope="module")
def scan_flip_flop():
    name = "SDFHx1_ASAP7_75t_R"
    subckts = netlist.read_subckts(KIT_NETLIST)
    return cells.build_cell((name, "scan_flip_flop_rising", "storage=N_M9_d,N_M6_d,N_M10_d,N_M13_d"),
                            netlist.flatten_cell(subckts, name))


def scan_library(name):
    return {(name, pin, "CLK", timing_type, table): {"index_1": DATA, "index_2": CLOCK, "values": np.array(SETUP_RISE)}
            for pin in ("D", "SE", "SI") for timing_type in ("setup_rising", "hold_rising")
            for table in ("rise_constraint", "fall_constraint")}


def test_constraint_arc_on_a_named_pin(scan_flip_flop):
    assert mc.constraint_arc(scan_flip_flop, "setup", "rise_constraint") == ("D", "setup_rising", "setup", 1)
    assert mc.constraint_arc(scan_flip_flop, "hold", "rise_constraint", "SE") == ("SE", "hold_rising", "hold", 0)
    with pytest.raises(mc.MonteCarloError, match="has no setup_rising rise_constraint on CLK"):
        mc.constraint_arc(scan_flip_flop, "setup_rising", "rise_constraint", "CLK")


def test_unseen_point_carries_the_side_state(scan_flip_flop):
    setup = SimpleNamespace(config={"characterisation": {"constraint_load_ff": 2.88}})
    point = {"name": "middle", "data_slew_ps": 25.0, "clock_slew_ps": 35.0}
    pin, timing_type, where, bracket = mc.unseen_point(setup, scan_flip_flop, scan_library(scan_flip_flop.name),
                                                       "setup", "fall_constraint", point)

    assert (pin, timing_type) == ("D", "setup_rising")
    assert (where.pin, where.side, where.captured, where.level) == ("D", (("SE", 0), ("SI", 1)), 0, None)
    assert bracket == pytest.approx((10.125, 18.125))


def test_unseen_point_refuses_a_table_of_two_side_states(scan_flip_flop):
    setup = SimpleNamespace(config={"characterisation": {"constraint_load_ff": 2.88}})
    point = {"name": "middle", "data_slew_ps": 25.0, "clock_slew_ps": 35.0}
    kind = SimpleNamespace(constraint_arcs=[("SE", "setup_rising", "setup", {"rise_constraint": 1})],
                           variants=scan_flip_flop.kind.variants)
    cell = SimpleNamespace(name=scan_flip_flop.name, kind=kind, clock="CLK")

    with pytest.raises(mc.MonteCarloError, match="SE setup_rising rise_constraint is judged under 2 side states"):
        mc.unseen_point(setup, cell, scan_library(cell.name), "setup", "rise_constraint", point)


@pytest.mark.parametrize("offsets, expected", [((3.0, 5.0), 5.0), ((5.0, 3.0), 5.0)], ids=["second", "first"])
def test_fresh_values_take_the_worst_side_state(scan_flip_flop, monkeypatch, offsets, expected):
    setup = SimpleNamespace(config={"characterisation": {"constraint_load_ff": 2.88}})
    kind = SimpleNamespace(constraint_arcs=[("SE", "setup_rising", "setup", {"rise_constraint": 1})],
                           variants=scan_flip_flop.kind.variants)
    cell = SimpleNamespace(name=scan_flip_flop.name, kind=kind, clock="CLK")
    found = {}

    def solve_point(setup, cell, where, bracket, with_sigma=True):
        assert not with_sigma
        found[where.side] = where
        offset = offsets[0] if where.side == (("D", 0), ("SI", 1)) else offsets[1]
        return {"offset": offset, "runs": 10}

    monkeypatch.setattr(mc.probes, "solve_point", solve_point)
    [row] = mc.constraint_values(setup, cell, scan_library(cell.name),
                                 {"name": "middle", "data_slew_ps": 25.0, "clock_slew_ps": 35.0})

    assert sorted(found) == [(("D", 0), ("SI", 1)), (("D", 1), ("SI", 0))]
    assert {where.captured for where in found.values()} == {0, 1}
    assert (row["pin"], row["timing_type"], row["table"]) == ("SE", "setup_rising", "rise_constraint")
    assert row["fresh_ps"] == expected
    assert row["runs"] == 20


# samples of a verdict-judged table

def verdicts(boundary):
    def evaluate(offsets):
        return [Probe(offset, True, 0.002, False) if offset >= boundary else Probe(offset, False, None, True)
                for offset in offsets]
    return evaluate


@pytest.mark.parametrize("boundary", [38.49, 41.2, 30.05], ids=["inside", "above", "below"])
def test_sample_from_bracket_ends_within_the_resolution(boundary):
    found = mc.sample_from_bracket(verdicts(boundary), (38.46875, 38.5), "sample 3")

    assert boundary <= found < boundary + 0.05


def test_sample_from_bracket_reaches_eleven_doublings():
    # steps of 0.05 ps doubled eleven times reach 204.75 ps above the passing end
    assert 243.2 <= mc.sample_from_bracket(verdicts(243.2), (38.46875, 38.5), "sample 3") < 243.25
    with pytest.raises(mc.MonteCarloError, match="sample 3: .* after 11 doublings"):
        mc.sample_from_bracket(verdicts(243.3), (38.46875, 38.5), "sample 3")
