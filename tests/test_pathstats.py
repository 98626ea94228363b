import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vestat import cli, liberty, pathstats, stats
from vestat.cells import Combinational, Levels
from vestat.char import Setup
from vestat.errors import VestatError
from vestat.pathstats import PathStatsError
from vestat.netlist import Device
from vestat.sensitivity import device_sigmas

ROOT = Path(__file__).resolve().parent.parent
INVERTER = "INVx1_ASAP7_75t_R"
FLOP = "DFFHQNx1_ASAP7_75t_R"
LEVELS = Levels(vdd=0.7, delay_pct=50.0, slew_low_pct=10.0, slew_high_pct=90.0, stimulus_slew_ps=20.0)
BOUNDS = {"bound_pct": 20.0, "bound_ps": 0.6, "mean_pct": 10.0, "reading_pct": 1.0}
BOOTSTRAP = {"resamples": 2000, "seed": 4242}


def inverter(fins=((0, 1), (1, 4))):
    devices = [Device(index, f"NM{index}", "np"[index % 2], nfin, "a") for index, nfin in fins]
    return Combinational().build(INVERTER, ["A", "VDD", "VSS", "Y"], devices, "Y=!A")


def flop():
    devices = [Device(index, f"NM{index}", "np"[index % 2], 4, "clk") for index in range(4)]
    return SimpleNamespace(name=FLOP, devices=devices)


def stage(instance, start, end, slew, load, sigma, cell=INVERTER, pins=("A", "Y")):
    return {"instance": instance, "cell": cell, "from_pin": pins[0], "to_pin": pins[1], "from_edge": start,
            "to_edge": end, "input_slew_ps": slew, "load_ff": load, "delay_ps": 20.0, "output_slew_ps": 15.0,
            "clock": False, "sigma_ps": sigma}


def record(stages, mean, sigma, data_edge="rise"):
    return {"index": 1, "group": "clk", "startpoint": "u1/A", "endpoint": "r2/D",
            "launch": {"clock": "clk", "clock_port": "CLK", "edge": "rise", "edge_time_ps": 0.0,
                       "source_latency_ps": 0.0, "input_delay_ps": 0.0, "drive_delay_ps": 0.0, "kind": "port"},
            "pins": [], "stages": stages,
            "endpoint_check": {"instance": "r2", "cell": FLOP, "pin": "D", "related_pin": "CLK", "check": "setup",
                               "data_edge": data_edge, "clock_edge": "rise", "data_slew_ps": 30.0,
                               "clock_slew_ps": 20.0, "library_check_ps": -8.8},
            "arrival_ps": mean, "mean_ps": mean, "late_arrival_ps": mean + 3 * sigma, "quantile": 3.0,
            "opensta_sigma_ps": sigma, "spice": {"deck": "path_1.sp", "subckt": "path_1.subckt"}}


def port_record(stages, mean, sigma):
    """A path that ends at output port Q, with the check that sta's record gives an output delay."""
    return {**record(stages, mean, sigma), "endpoint": "Q",
            "endpoint_check": {"instance": "", "cell": "", "pin": "Q", "related_pin": "", "check": "output_delay",
                               "data_edge": "rise", "clock_edge": "rise", "data_slew_ps": 30.0,
                               "clock_slew_ps": None, "library_check_ps": None, "output_delay_ps": 0.0}}


def runs(nominal_ps, slopes, sigmas):
    """Runs of a point whose tables move linearly with each device, slopes in ps/V."""
    def values(shifts):
        return {name: (nominal_ps[name] + sum(slopes[name][device] * shift for device, shift in shifts.items()))
                * 1e-12 for name in nominal_ps}
    result = [values({})]
    for device, sigma in sigmas.items():
        result += [values({device: -sigma}), values({device: sigma})]
    return result


def table(values, index_1=(10.0, 50.0), index_2=(1.0, 5.0)):
    return {"index_1": list(index_1), "index_2": list(index_2), "values": np.array(values, dtype=float)}


# two stages by hand

NOMINAL = {"cell_rise": 22.0, "cell_fall": 18.0, "rise_transition": 16.0, "fall_transition": 14.0}
# first stage falls, second rises; the other edge's slopes are small so that a swapped edge shows
FIRST = {"cell_fall": {0: 100.0, 1: -40.0}, "fall_transition": {0: 200.0, 1: 80.0},
         "cell_rise": {0: 10.0, 1: 10.0}, "rise_transition": {0: 0.0, 1: 0.0}}
SECOND = {"cell_rise": {0: 60.0, 1: 40.0}, "rise_transition": {0: 90.0, 1: 30.0},
          "cell_fall": {0: 5.0, 1: 5.0}, "fall_transition": {0: 0.0, 1: 0.0}}
# the second stage's delay climbs 0.5 ps a ps of input slew when it rises and 0.05 when it falls
TABLES = {
    (INVERTER, "Y", "A", "combinational", "cell_rise"): table([[10.0, 12.0], [30.0, 32.0]]),
    (INVERTER, "Y", "A", "combinational", "cell_fall"): table([[10.0, 12.0], [12.0, 14.0]]),
    (FLOP, "D", "CLK", "setup_rising", "ocv_sigma_rise_constraint"): table([[1.0, 1.2], [1.4, 1.8]],
                                                                           index_2=(10.0, 50.0)),
    (FLOP, "D", "CLK", "setup_rising", "ocv_sigma_fall_constraint"): table([[2.0, 2.2], [2.4, 2.8]],
                                                                           index_2=(10.0, 50.0)),
}
# devices of 1 and 4 fins at 25 mV for one fin: 25 mV and 12.5 mV. With the second stage's slope of 0.5,
# u1 NM0 carries 100 + 0.5 x 200 = 200 ps/V and u1 NM1 -40 + 0.5 x 80 = 0 ps/V; u2 drives the endpoint and
# keeps 60 and 40 ps/V. Times its sigma: 5.0, 0, 1.5 and 0.5 ps, so sigma_lin = sqrt(27.5) = 5.2440 ps.
# Without the slew term: 2.5, -0.5, 1.5 and 0.5 ps, an RSS of 3.0 ps.
HAND_SIGMA = math.sqrt(27.5)
HAND_CELL_RSS = 3.0
HAND_GRADIENT = {("u1", 0): 200.0, ("u1", 1): 0.0, ("u2", 0): 60.0, ("u2", 1): 40.0}
# stage sigmas of 1.2 and 1.6 ps give a plain RSS of 2.0 ps
HAND_STAGES = [stage("u1", "rise", "fall", 20.0, 2.0, 1.2), stage("u2", "fall", "rise", 30.0, 3.0, 1.6)]
# the setup sigma at 30 ps data and 20 ps clock slew: 0.375 x 1.0 + 0.375 x 1.4 + 0.125 x 1.2 + 0.125 x 1.8
HAND_SETUP = 1.275
HAND_NOMINAL = 41.0


def hand_entry(stages=HAND_STAGES, samples=40, gradient=HAND_GRADIENT, data_edge="rise", path=None):
    path = path or record(stages, 42.0, 2.0, data_edge)
    cells = {INVERTER: inverter(), FLOP: flop()}
    devices = pathstats.path_devices(path, cells, 0.025)
    keys, shifts = pathstats.path_draws(1729, "path_1", samples, devices)
    delays = HAND_NOMINAL + shifts @ np.array([gradient.get(key, 0.0) for key in keys])
    sigmas = [item["sigmas_v"] for item in devices]
    values = [runs(NOMINAL, slopes, sigmas[number]) for number, slopes in enumerate((FIRST, SECOND))]
    return pathstats.path_entry(path, HAND_NOMINAL, list(delays), 1729, "path_1", devices, values, TABLES)


def round_trip(tmp_path, entries):
    path = tmp_path / "results.json"
    pathstats.write_results(path, entries, BOOTSTRAP["resamples"], BOOTSTRAP["seed"])
    return pathstats.read_results(path)


def test_two_stages_by_hand(tmp_path):
    entry = round_trip(tmp_path, [hand_entry()])["paths"][0]
    figures = pathstats.path_figures(entry, BOOTSTRAP)
    assert [item["sigmas_v"] for item in entry["devices"][:2]] == [{0: 0.025, 1: 0.0125}] * 2
    assert [stage["slope"] for stage in entry["stages"]] == [None, pytest.approx(0.5)]
    assert figures["sigma_lin_ps"] == pytest.approx(HAND_SIGMA, rel=1e-9)
    assert figures["cell_rss_ps"] == pytest.approx(HAND_CELL_RSS, rel=1e-9)
    assert figures["plain_rss_ps"] == pytest.approx(2.0, rel=1e-12)
    assert figures["setup_sigma_ps"] == pytest.approx(HAND_SETUP, rel=1e-12)
    assert figures["slack_sigma_ps"] == pytest.approx(math.sqrt(27.5 + HAND_SETUP ** 2), rel=1e-9)

    # samples on the linear model itself leave the reference at sigma_lin
    assert figures["s_lin_ps"] == pytest.approx(figures["mc_sigma_ps"], rel=1e-9)
    assert figures["reference_ps"] == pytest.approx(HAND_SIGMA, rel=1e-9)
    assert figures["depth"] == 2


def test_two_stages_without_the_slew_term(tmp_path):
    entry = round_trip(tmp_path, [hand_entry()])["paths"][0]
    entry["stages"][1]["slope"] = 0.0
    assert pathstats.path_figures(entry, BOOTSTRAP)["sigma_lin_ps"] == pytest.approx(HAND_CELL_RSS, rel=1e-9)


def test_two_stages_with_a_swapped_edge():
    # the second stage read as falling: u1 NM0 100 + 0.05 x 200 = 110 ps/V, NM1 -40 + 0.05 x 80 = -36 ps/V,
    # u2 5 ps/V each, so 2.75, -0.45, 0.125 and 0.0625 ps and an RSS of 2.7901 ps
    swapped = [HAND_STAGES[0], {**HAND_STAGES[1], "to_edge": "fall"}]
    entry = hand_entry(swapped)
    assert entry["stages"][1]["table"] == "cell_fall"
    assert entry["stages"][1]["slope"] == pytest.approx(0.05)
    assert pathstats.path_figures(entry, BOOTSTRAP)["sigma_lin_ps"] == pytest.approx(2.7901, abs=1e-4)


def test_setup_sigma_follows_the_data_edge():
    check = record(HAND_STAGES, 42.0, 2.0, "fall")["endpoint_check"]
    # 0.375 x 2.0 + 0.375 x 2.4 + 0.125 x 2.2 + 0.125 x 2.8
    assert pathstats.setup_sigma(TABLES, check) == {"timing_type": "setup_rising",
                                                     "table": "ocv_sigma_fall_constraint",
                                                     "sigma_ps": pytest.approx(2.275, rel=1e-12)}


def test_setup_sigma_of_a_missing_group_fails():
    check = {**record(HAND_STAGES, 42.0, 2.0)["endpoint_check"], "clock_edge": "fall"}
    with pytest.raises(VestatError, match="no setup_falling ocv_sigma_rise_constraint of DFFHQNx1_ASAP7_75t_R"):
        pathstats.setup_sigma(TABLES, check)


# output port endpoint

def test_output_port_path_by_hand(tmp_path):
    # with no capture cell the setup sigma is zero, and the slack sigma is sigma_lin, sqrt(27.5) = 5.2440 ps
    entry = round_trip(tmp_path, [hand_entry(path=port_record(HAND_STAGES, 42.0, 2.0))])["paths"][0]
    assert [item["instance"] for item in entry["devices"]] == ["u1", "u2"]
    assert entry["setup"] == {"timing_type": "output_delay", "table": None, "sigma_ps": 0.0}
    figures = pathstats.path_figures(entry, BOOTSTRAP)
    assert figures["check"] == "output_delay"
    assert figures["setup_sigma_ps"] == 0.0
    assert figures["sigma_lin_ps"] == pytest.approx(HAND_SIGMA, rel=1e-9)
    assert figures["slack_sigma_ps"] == pytest.approx(5.2440, abs=1e-4)
    assert figures["reference_ps"] == pytest.approx(HAND_SIGMA, rel=1e-9)


def test_output_port_row_names_its_check(tmp_path):
    entries = [hand_entry(), hand_entry(path=port_record(HAND_STAGES, 42.0, 2.0))]
    rows = pathstats.check_results(round_trip(tmp_path, entries), **BOUNDS)
    assert [row["check"] for row in rows] == ["setup_rising", "output_delay"]
    lines = pathstats.table_lines(rows)
    assert " setup_rising  1.275  5.397 " in lines[1]
    assert " output delay  0.000  5.244 " in lines[2]


def test_output_delay_check_naming_a_capture_cell_fails():
    path = port_record(HAND_STAGES, 42.0, 2.0)
    path["endpoint_check"].update(instance="r2", cell=FLOP)
    with pytest.raises(VestatError, match="an output delay check names capture cell 'DFFHQNx1_ASAP7_75t_R' 'r2'"):
        pathstats.path_devices(path, {INVERTER: inverter(), FLOP: flop()}, 0.025)
    with pytest.raises(VestatError, match="an output delay check names capture cell"):
        pathstats.setup_sigma(TABLES, path["endpoint_check"])


def test_setup_check_without_a_capture_cell_fails():
    path = record(HAND_STAGES, 42.0, 2.0)
    path["endpoint_check"].update(instance="", cell="")
    with pytest.raises(VestatError, match="endpoint_check: instance is '', not a name"):
        pathstats.path_devices(path, {INVERTER: inverter(), FLOP: flop()}, 0.025)
    with pytest.raises(VestatError, match="cell is '', not a name"):
        pathstats.setup_sigma(TABLES, path["endpoint_check"])


def test_output_delay_check_without_its_delay_fails():
    check = port_record(HAND_STAGES, 42.0, 2.0)["endpoint_check"]
    del check["output_delay_ps"]
    with pytest.raises(VestatError, match="endpoint Q: no 'output_delay_ps'"):
        pathstats.setup_sigma(TABLES, check)


def test_check_of_another_kind_fails():
    check = {**record(HAND_STAGES, 42.0, 2.0)["endpoint_check"], "check": "hold"}
    with pytest.raises(VestatError, match="the check is 'hold', not setup or output_delay"):
        pathstats.setup_sigma(TABLES, check)


def port_rewritten(tmp_path, change):
    path = tmp_path / "results.json"
    pathstats.write_results(path, [hand_entry(path=port_record(HAND_STAGES, 42.0, 2.0))], 2000, 4242)
    raw = json.loads(path.read_text())
    change(raw["paths"][0])
    path.write_text(json.dumps(raw))
    return path


def capture_drawn(entry):
    entry["devices"].append({"instance": "r2", "cell": FLOP, "sigmas_v": {"0": 0.0125}})


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["setup"].update(sigma_ps=1e-12), "an output delay has no table and a sigma of zero"),
    (lambda entry: entry["setup"].update(table="ocv_sigma_rise_constraint"),
     "an output delay has no table and a sigma of zero, not 'ocv_sigma_rise_constraint'"),
    (lambda entry: entry["setup"].update(timing_type="setup_rising", table="ocv_sigma_rise_constraint"),
     "the setup sigma is of setup_rising, the endpoint check output_delay"),
    (lambda entry: entry["record"]["endpoint_check"].pop("output_delay_ps"), "no 'output_delay_ps'"),
    (lambda entry: entry["record"]["endpoint_check"].update(instance="r2"), "names capture cell"),
    (capture_drawn, "devices drawn for \\['r2', 'u1', 'u2'\\], but the path holds \\['u1', 'u2'\\]"),
])
def test_garbled_output_port_entry_fails(tmp_path, change, message):
    with pytest.raises(VestatError, match=message):
        pathstats.read_results(port_rewritten(tmp_path, change))


def test_register_entry_with_an_output_delay_fails(tmp_path):
    path = rewritten(tmp_path, lambda raw: raw["paths"][0]["setup"].update(timing_type="output_delay", table=None,
                                                                           sigma_ps=0.0))
    with pytest.raises(VestatError, match="the setup sigma is of output_delay, the endpoint check setup"):
        pathstats.read_results(path)


# stage runs

def test_stage_sensitivities_read_the_output_edge():
    sigmas = {0: 0.025, 1: 0.0125}
    result = pathstats.stage_sensitivities(runs(NOMINAL, FIRST, sigmas), sigmas, HAND_STAGES[0])
    assert result["table"] == "cell_fall"
    assert result["delay_ps"] == pytest.approx(18.0)
    assert result["transition_ps"] == pytest.approx(14.0)
    assert result["delay_ps_per_v"] == {0: pytest.approx(100.0), 1: pytest.approx(-40.0)}
    assert result["transition_ps_per_v"] == {0: pytest.approx(200.0), 1: pytest.approx(80.0)}


def test_stage_sensitivities_refuse_a_missing_run():
    sigmas = {0: 0.025, 1: 0.0125}
    with pytest.raises(VestatError, match="4 runs for 2 devices"):
        pathstats.stage_sensitivities(runs(NOMINAL, FIRST, sigmas)[:4], sigmas, HAND_STAGES[0])


class FakeSetup:
    def __init__(self):
        self.config = {"kit": {"models": "/kit/models.pm"},
                       "simulation": {"method": "gear", "step_ps": 1.0, "max_step_ps": 1.0, "stop_points": 200000},
                       "temperature": "25"}
        self.sigma_one_fin = 0.025
        self.levels = LEVELS

    def deck_config(self, cell):
        return {**self.config, "cells_netlist": "/build/netlist/test.sp"}


def test_stage_decks_are_the_point_at_the_stage_slew_and_load():
    decks = pathstats.stage_decks(FakeSetup(), inverter(), stage("u1", "rise", "fall", 27.5, 3.25, 1.0))
    assert [deck.name for deck in decks] == [f"{INVERTER}/A_Y/27.5ps/3.25fF/{run}" for run in
                                             ("nominal", "dvt0_minus", "dvt0_plus", "dvt1_minus", "dvt1_plus")]
    assert "3.25f" in decks[0].text


@pytest.mark.parametrize("start, end, message", [
    ("rise", "rise", "a rise through the negative_unate arc of INVx1_ASAP7_75t_R cannot give a rise"),
    ("fall", "fall", "a fall through the negative_unate arc of INVx1_ASAP7_75t_R cannot give a fall"),
    ("rise", "up", "to_edge is 'up', not rise or fall"),
])
def test_stage_arc_refuses_edges_the_arc_cannot_give(start, end, message):
    with pytest.raises(VestatError, match=message):
        pathstats.stage_arc(inverter(), stage("u1", start, end, 20.0, 2.0, 1.0))


def test_stage_arc_refuses_a_pin_the_cell_lacks():
    with pytest.raises(VestatError, match="has 0 arcs from B to Y"):
        pathstats.stage_arc(inverter(), stage("u1", "rise", "fall", 20.0, 2.0, 1.0, pins=("B", "Y")))


# draws

def test_draws_key_every_device_of_every_instance():
    path = record(HAND_STAGES, 42.0, 2.0)
    devices = pathstats.path_devices(path, {INVERTER: inverter(), FLOP: flop()}, 0.025)
    assert [item["instance"] for item in devices] == ["u1", "u2", "r2"]
    keys, shifts = pathstats.path_draws(1729, "path_1", 50, devices)
    assert keys == [("u1", 0), ("u1", 1), ("u2", 0), ("u2", 1), ("r2", 0), ("r2", 1), ("r2", 2), ("r2", 3)]
    assert shifts.shape == (50, 8)
    again = pathstats.path_draws(1729, "path_1", 50, devices)[1]
    assert np.array_equal(shifts, again)
    assert not np.array_equal(shifts, pathstats.path_draws(1729, "path_2", 50, devices)[1])

    # each column spreads by its own device's sigma, 25 mV for one fin and 12.5 mV for four
    assert np.std(shifts[:, 0], ddof=1) == pytest.approx(0.025, rel=0.3)
    assert np.std(shifts[:, 1], ddof=1) == pytest.approx(0.0125, rel=0.3)
    assert pathstats.sample_shifts(keys, shifts[7]) == {
        "u1": {0: shifts[7, 0], 1: shifts[7, 1]}, "u2": {0: shifts[7, 2], 1: shifts[7, 3]},
        "r2": {device: shifts[7, 4 + device] for device in range(4)}}


def test_path_devices_refuse_an_instance_of_two_cells():
    stages = [HAND_STAGES[0], {**HAND_STAGES[1], "instance": "u1", "cell": "BUFx2_ASAP7_75t_R"}]
    with pytest.raises(VestatError, match="instance u1 is both INVx1_ASAP7_75t_R and BUFx2_ASAP7_75t_R"):
        pathstats.path_devices(record(stages, 42.0, 2.0), {INVERTER: inverter(), FLOP: flop()}, 0.025)


def test_path_devices_refuse_a_cell_not_given():
    with pytest.raises(VestatError, match="no cell DFFHQNx1_ASAP7_75t_R to draw devices from"):
        pathstats.path_devices(record(HAND_STAGES, 42.0, 2.0), {INVERTER: inverter()}, 0.025)


# slope against input slew

# corners all differ; index_1 is the input slew, index_2 the load
CORNERS = {"index_1": [10.0, 40.0, 160.0], "index_2": [1.0, 4.0, 16.0],
           "values": [[8.1, 11.2, 19.5], [12.3, 15.6, 24.1], [25.4, 29.0, 38.7]]}


def slope(slew, load):
    return pathstats.slew_slope(CORNERS["index_1"], CORNERS["index_2"], CORNERS["values"], slew, load)


def test_slope_off_the_grid_in_both_axes():
    # 32.5 ps is between 10 and 40 ps, and 7 fF a quarter of the way from 4 to 16 fF:
    # (0.75 x (15.6 - 11.2) + 0.25 x (24.1 - 19.5)) / 30
    assert slope(32.5, 7.0) == pytest.approx(4.45 / 30, rel=1e-12)


def test_slope_in_the_last_interval():
    # (0.5 x (29.0 - 15.6) + 0.5 x (38.7 - 24.1)) / 120 at 100 ps and 10 fF, and the same at the table's end
    assert slope(100.0, 10.0) == pytest.approx(14.0 / 120, rel=1e-12)
    assert slope(160.0, 10.0) == pytest.approx(14.0 / 120, rel=1e-12)


def test_slope_on_a_grid_slew_takes_the_interval_above():
    # at 40 ps and 4 fF: (29.0 - 15.6) / 120
    assert slope(40.0, 4.0) == pytest.approx(13.4 / 120, rel=1e-12)


def test_slope_outside_the_table_takes_the_end_interval():
    # OpenSTA extrapolates along the end intervals: at 5 ps and 7 fF the first slew interval,
    # at 170 ps the last, and at 17 fF the load interval 4 to 16 fF carried a twelfth past 16 fF
    assert slope(5.0, 7.0) == pytest.approx(4.45 / 30, rel=1e-12)
    assert slope(170.0, 7.0) == pytest.approx((0.75 * (29.0 - 15.6) + 0.25 * (38.7 - 24.1)) / 120, rel=1e-12)
    assert slope(32.5, 17.0) == pytest.approx(((1 - 13 / 12) * (15.6 - 11.2) + 13 / 12 * (24.1 - 19.5)) / 30,
                                              rel=1e-12)


def test_table_value_under_the_first_load_extrapolates():
    # at 10 ps and 0.4 fF the load interval 1 to 4 fF carried a fifth under 1 fF: 8.1 - 0.2 x (11.2 - 8.1)
    assert pathstats.table_value(CORNERS["index_1"], CORNERS["index_2"], CORNERS["values"], 10.0, 0.4) == \
        pytest.approx(8.1 - 0.2 * 3.1, rel=1e-12)
    # at 200 ps and 16 fF, a third past the last slew interval: 38.7 + (40 / 120) x (38.7 - 24.1)
    assert pathstats.table_value(CORNERS["index_1"], CORNERS["index_2"], CORNERS["values"], 200.0, 16.0) == \
        pytest.approx(38.7 + 14.6 / 3, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(float("nan"), 7.0), (32.5, float("inf")), ("40", 7.0)])
def test_slope_at_a_point_that_is_no_number_fails(slew, load):
    with pytest.raises(VestatError, match="not a finite number"):
        slope(slew, load)


def test_stage_slope_reads_the_table_of_the_output_edge():
    rising = stage("u2", "fall", "rise", 30.0, 3.0, 1.0)
    assert pathstats.stage_slope(TABLES, rising) == pytest.approx(0.5)
    assert pathstats.stage_slope(TABLES, {**rising, "from_edge": "rise", "to_edge": "fall"}) == pytest.approx(0.05)


def test_stage_slope_of_a_cell_missing_from_the_library_fails():
    with pytest.raises(VestatError, match="the library has 0 cell_rise tables of BUFx2_ASAP7_75t_R"):
        pathstats.stage_slope(TABLES, stage("u2", "rise", "rise", 30.0, 3.0, 1.0, cell="BUFx2_ASAP7_75t_R"))


# gates

def figures(**changes):
    base = {"index": 1, "startpoint": "r1/CLK", "endpoint": "r2/D", "depth": 4, "samples": 100,
            "opensta_mean_ps": 100.0, "spice_mean_ps": 100.0, "plain_rss_ps": 5.0, "opensta_sigma_ps": 5.0,
            "sigma_lin_ps": 5.0, "reference_ps": 5.0, "s_lin_ps": 5.0}
    return {**base, **changes}


def judged(**changes):
    return pathstats.judge(figures(**changes), **BOUNDS)


@pytest.mark.parametrize("opensta_mean, passed", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_mean_gate_is_ten_percent_of_the_ngspice_figure(opensta_mean, passed):
    row = judged(opensta_mean_ps=opensta_mean)
    assert row["gates"]["mean"]["passed"] is passed
    assert ("mean" in row["failures"]) is not passed


def test_mean_gate_takes_the_ngspice_figure_as_the_base():
    # 10% of 100 ps is 10 ps where 10% of the OpenSTA figure would be 11 ps
    assert not judged(opensta_mean_ps=110.5, spice_mean_ps=100.0)["gates"]["mean"]["passed"]
    assert judged(opensta_mean_ps=100.0, spice_mean_ps=110.5)["gates"]["mean"]["passed"]


@pytest.mark.parametrize("sigma_lin, reference, passed", [
    # 20% of 5 ps is 1 ps, above the 0.6 ps floor
    (5.99, 5.0, True), (6.01, 5.0, False), (4.01, 5.0, True), (3.99, 5.0, False),
    # 20% of 2 ps is 0.4 ps, under the floor
    (2.59, 2.0, True), (2.61, 2.0, False), (1.41, 2.0, True), (1.39, 2.0, False),
])
def test_sigma_gate_is_twenty_percent_or_0_6_ps_of_the_reference(sigma_lin, reference, passed):
    row = judged(sigma_lin_ps=sigma_lin, reference_ps=reference, s_lin_ps=sigma_lin, opensta_sigma_ps=sigma_lin,
                 plain_rss_ps=sigma_lin)
    assert row["gates"]["sigma"]["passed"] is passed
    assert ("sigma" in row["failures"]) is not passed


@pytest.mark.parametrize("plain, passed", [(5.049, True), (5.051, False), (4.951, True), (4.949, False)])
def test_reading_gate_is_one_percent_of_opensta_sigma(plain, passed):
    row = judged(plain_rss_ps=plain)
    assert row["gates"]["reading"]["passed"] is passed
    assert ("reading" in row["failures"]) is not passed


@pytest.mark.parametrize("opensta", [3.99, 6.01])
def test_opensta_miss_alone_is_a_tool_verdict(opensta):
    row = judged(opensta_sigma_ps=opensta, plain_rss_ps=opensta)
    assert row["failures"] == []
    assert row["tool"].startswith("tool: OpenSTA's sigma ")
    assert f"{opensta:.3f} ps" in row["tool"] and "vestat's slew-aware sigma 5.000 ps" in row["tool"]


@pytest.mark.parametrize("opensta", [4.01, 5.99])
def test_opensta_inside_its_bound_is_no_verdict(opensta):
    row = judged(opensta_sigma_ps=opensta, plain_rss_ps=opensta)
    assert row["gates"]["opensta"]["passed"] and row["tool"] is None


def test_opensta_miss_with_sigma_lin_missing_too_fails_and_is_no_tool_row():
    row = judged(opensta_sigma_ps=3.9, plain_rss_ps=3.9, sigma_lin_ps=3.9, s_lin_ps=3.9)
    assert row["failures"] == ["sigma"]
    assert row["tool"] is None


def test_draws_band_by_hand():
    # Wilson-Hilferty at z = 4.753 and 99 degrees: (1 - 2/891 -+ 4.753 x sqrt(2/891))^1.5 = 0.679 and 1.350
    low, high = pathstats.draws_band(100)
    assert low == pytest.approx(0.679, abs=0.003)
    assert high == pytest.approx(1.350, abs=0.003)


@pytest.mark.parametrize("edge, step, passed", [(0, 1e-6, True), (0, -1e-6, False), (1, -1e-6, True),
                                                (1, 1e-6, False)])
def test_draws_gate_at_the_band(edge, step, passed):
    ratio = pathstats.draws_band(100)[edge] + step
    row = judged(s_lin_ps=5.0 * ratio)
    assert row["gates"]["draws"]["passed"] is passed
    assert ("draws" in row["failures"]) is not passed


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_path_of_a_gate(order):
    rows = [judged(index=1, sigma_lin_ps=6.5, s_lin_ps=6.5), judged(index=2, sigma_lin_ps=3.2, s_lin_ps=3.2),
            judged(index=3, sigma_lin_ps=5.5, s_lin_ps=5.5)]
    ordered = [rows[order[0]], rows[order[1]], rows[2]]
    assert pathstats.worst_path(ordered, "sigma")["index"] == 2
    assert "sigma" not in rows[2]["failures"]


def test_worst_path_of_a_gate_that_nothing_misses_fails():
    with pytest.raises(VestatError, match="no path misses the path sigma"):
        pathstats.worst_path([judged()], "sigma")


# results file

def test_results_round_trip(tmp_path):
    entry = hand_entry()
    read = round_trip(tmp_path, [entry])
    assert read["bootstrap"] == BOOTSTRAP
    assert read["paths"][0]["samples_ps"] == entry["samples_ps"]
    assert read["paths"][0]["stages"][0]["delay_ps_per_v"] == entry["stages"][0]["delay_ps_per_v"]


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(VestatError, match="no such path results file"):
        pathstats.read_results(tmp_path / "results.json")


@pytest.mark.parametrize("text", ["", "{\"bootstrap\": {\"resamples\": 2000,", "paths: []", "\x00\xff"])
def test_garbled_results_file_fails(tmp_path, text):
    path = tmp_path / "results.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(VestatError, match="not a JSON file"):
        pathstats.read_results(path)


def rewritten(tmp_path, change):
    path = tmp_path / "results.json"
    pathstats.write_results(path, [hand_entry()], 2000, 4242)
    raw = json.loads(path.read_text())
    change(raw)
    path.write_text(json.dumps(raw))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw["paths"][0].pop("nominal_ps"), "no 'nominal_ps'"),
    (lambda raw: raw["paths"][0]["record"].pop("opensta_sigma_ps"), "no 'opensta_sigma_ps'"),
    (lambda raw: raw["paths"][0]["record"]["stages"][1].pop("sigma_ps"), "stage 1: no 'sigma_ps'"),
    (lambda raw: raw["paths"][0]["stages"][0].pop("transition_ps_per_v"), "no 'transition_ps_per_v'"),
    (lambda raw: raw["paths"][0].pop("setup"), "no 'setup'"),
    (lambda raw: raw.pop("bootstrap"), "no 'bootstrap'"),
    (lambda raw: raw["paths"][0]["samples_ps"].pop(), "39 sample delays for 40 samples"),
    (lambda raw: raw["paths"][0].update(samples=41), "40 sample delays for 41 samples"),
    (lambda raw: raw["paths"][0]["samples_ps"].__setitem__(3, "nan"), "sample 3 is 'nan'"),
    (lambda raw: raw["paths"][0]["stages"][1].update(slope=None), "slope is None"),
    (lambda raw: raw["paths"][0]["stages"][1]["delay_ps_per_v"].pop("1"), "holds devices \\[0\\]"),
    (lambda raw: raw["paths"][0]["devices"].pop(), "devices drawn for \\['u1', 'u2'\\]"),
    (lambda raw: raw["paths"][0]["stages"].pop(), "1 stages for the record's 2"),
    (lambda raw: raw["paths"][0]["stages"][1].update(table="cell_fall"), "not u2 cell_rise"),
    (lambda raw: raw.update(paths=[]), "no paths"),
])
def test_results_file_missing_a_field_fails(tmp_path, change, message):
    with pytest.raises(VestatError, match=message):
        pathstats.read_results(rewritten(tmp_path, change))


def test_writing_an_incomplete_entry_fails(tmp_path):
    entry = hand_entry()
    del entry["draw"]["label"]
    with pytest.raises(VestatError, match="no 'label'"):
        pathstats.write_results(tmp_path / "results.json", [entry], 2000, 4242)
    assert not (tmp_path / "results.json").exists()


# four stages through the command

FOUR_CELLS = [(FLOP, ("CLK", "QN"), "rise", "fall", {0: 0.0125, 1: 0.0125, 2: 0.0125, 3: 0.0125}),
              (INVERTER, ("A", "Y"), "fall", "rise", {0: 0.025, 1: 0.0125}),
              (INVERTER, ("A", "Y"), "rise", "fall", {0: 0.025, 1: 0.0125}),
              (INVERTER, ("A", "Y"), "fall", "rise", {0: 0.025, 1: 0.0125})]


def four_stage_entry(opensta_scale=1.0):
    """A stub path whose sample delays are the linear model on its draws with a small square term."""
    devices, stages, entries = [], [], []
    for number, (cell, pins, start, end, sigmas) in enumerate(FOUR_CELLS):
        instance = "r1" if number == 0 else f"u{number}"
        devices.append({"instance": instance, "cell": cell, "sigmas_v": sigmas})
        delay = {device: 80.0 + 30 * device for device in sigmas}
        transition = {device: 120.0 - 20 * device for device in sigmas}
        entries.append({"instance": instance, "table": f"cell_{end}", "slope": None if number == 0 else 0.3,
                        "delay_ps": 20.0, "transition_ps": 15.0, "delay_ps_per_v": delay,
                        "transition_ps_per_v": transition})
        own = math.sqrt(sum((delay[device] * sigma) ** 2 for device, sigma in sigmas.items()))
        stages.append(stage(instance, start, end, 20.0, 2.0, own, cell=cell, pins=pins))
    devices.append({"instance": "r2", "cell": FLOP, "sigmas_v": {device: 0.0125 for device in range(4)}})
    entry = {"record": record(stages, 0.0, 0.0), "nominal_ps": 80.0, "samples": 100, "samples_ps": [],
             "draw": {"seed": 1729, "label": "path_4"}, "devices": devices, "stages": entries,
             "setup": {"timing_type": "setup_rising", "table": "ocv_sigma_rise_constraint", "sigma_ps": 0.8}}

    keys, shifts = pathstats.path_draws(1729, "path_4", 100, devices)
    gradient = np.array([figures_gradient(entry, key) for key in keys])
    spread = np.array([sigma for item in devices for sigma in item["sigmas_v"].values()])
    sigma_lin = math.sqrt(np.sum((gradient * spread) ** 2))

    # stage sigmas scaled so that OpenSTA's figure lands on sigma_lin times opensta_scale
    scale = opensta_scale * sigma_lin / math.sqrt(sum(item["sigma_ps"] ** 2 for item in stages))
    for item in stages:
        item["sigma_ps"] *= scale
    entry["record"]["opensta_sigma_ps"] = math.sqrt(sum(item["sigma_ps"] ** 2 for item in stages))
    entry["record"]["mean_ps"] = 82.0
    moved = shifts @ gradient
    entry["samples_ps"] = list(80.0 + moved + 0.01 * moved ** 2)
    return entry


def figures_gradient(entry, key):
    instance, device = key
    stages = entry["stages"]
    for number, item in enumerate(stages):
        if item["instance"] == instance:
            slope = stages[number + 1]["slope"] if number + 1 < len(stages) else 0.0
            return item["delay_ps_per_v"][device] + slope * item["transition_ps_per_v"][device]
    return 0.0


CONFIG = """\
[kit]
library = "vestat_test"

[variation]
vth_sigma_one_fin_mv = 25.0

[simulation]
method = "gear"

[montecarlo]
samples = 500

[paths]
bound_pct = 20.0
bound_ps = 0.6
mean_pct = 10.0
reading_pct = 1.0
"""


def four_stage_files(tmp_path, opensta_scale=1.0):
    results = tmp_path / "results.json"
    pathstats.write_results(results, [four_stage_entry(opensta_scale)], 2000, 4242)
    config = tmp_path / "local.toml"
    config.write_text(CONFIG)
    return results, config


def check_paths(capsys, results, config):
    try:
        cli.main(["check", "paths", "--results", str(results), "--config", str(config)])
        code = 0
    except SystemExit as exit:
        code = exit.code
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_four_stage_path_passes(tmp_path, capsys):
    code, out, err = check_paths(capsys, *four_stage_files(tmp_path))
    assert (code, err) == (0, "")
    assert out.splitlines()[-1] == "all 1 paths meet the path mean, path sigma, reading and draws checks"
    assert out.splitlines()[1].split()[:2] == ["1", "4"]


def test_four_stage_path_with_a_low_opensta_sigma_is_a_tool_row(tmp_path, capsys):
    code, out, err = check_paths(capsys, *four_stage_files(tmp_path, opensta_scale=0.7))
    assert (code, err) == (0, "")
    assert "path 1 (u1/A to r2/D) tool: OpenSTA's sigma" in out


def test_four_stage_path_missing_the_mean_fails_naming_the_gate(tmp_path, capsys):
    results, config = four_stage_files(tmp_path)
    raw = json.loads(results.read_text())
    raw["paths"][0]["record"]["mean_ps"] = 90.0
    results.write_text(json.dumps(raw))
    code, out, err = check_paths(capsys, results, config)
    assert code == 1
    assert err.startswith("vestat check: path mean misses on 1 of 1 paths, worst path 1 (u1/A to r2/D, 4 stages), "
                          "+10.000 ps (+12.5%) against 8.000 ps")


def test_check_paths_without_its_config_section_fails(tmp_path, capsys):
    results, config = four_stage_files(tmp_path)
    config.write_text(CONFIG.split("[paths]")[0])
    code, out, err = check_paths(capsys, results, config)
    assert code == 1 and "section [paths] is missing" in err


def test_check_paths_of_a_missing_file_fails(tmp_path, capsys):
    _, config = four_stage_files(tmp_path)
    code, out, err = check_paths(capsys, tmp_path / "none.json", config)
    assert code == 1 and "no such path results file" in err


def project_copy(tmp_path, patched):
    copy_root = tmp_path / ("patched" if patched else "clean")
    shutil.copytree(ROOT / "vestat", copy_root / "vestat", ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        patch = ROOT / "tests" / "faults" / "linear_sum.patch"
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy_root, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy_root


@pytest.mark.parametrize("patched", [False, True])
def test_linear_sum_fault_fails_the_four_stage_check(tmp_path, patched):
    results, config = four_stage_files(tmp_path)
    copy_root = project_copy(tmp_path, patched)
    run = subprocess.run([sys.executable, "-m", "vestat", "check", "paths", "--results", str(results), "--config",
                          str(config)], cwd=copy_root, env={"PYTHONPATH": str(copy_root), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    if not patched:
        assert run.returncode == 0, run.stderr
        return
    assert run.returncode == 1
    assert run.stderr.startswith("vestat check: reading check misses on 1 of 1 paths")
    assert "draws check misses on 1 of 1 paths" in run.stderr


def test_linear_sum_patch_says_it_is_a_test_bug():
    lines = (ROOT / "tests" / "faults" / "linear_sum.patch").read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")


# one INVx1 stage in ngspice

@pytest.mark.parametrize("start, end", [("rise", "fall"), ("fall", "rise")])
def test_inverter_stage_sigma_matches_its_library_table(start, end):
    setup = Setup(ROOT / "config" / "local.toml", ROOT / "build" / "pathstats_test", workers=2)
    cell = setup.cell((INVERTER, "combinational", "Y=!A"))
    # 28 ps and 4 fF lie off the grid in both axes
    point = stage("u1", start, end, 28.0, 4.0, 1.0)
    values = setup.runner.run(pathstats.stage_decks(setup, cell, point))
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    result = pathstats.stage_sensitivities(values, sigmas, point)

    tables = liberty.read_tables(ROOT / "lib" / f"{INVERTER}.lib")
    for key, name in (("delay", f"ocv_sigma_cell_{end}"), ("transition", f"ocv_sigma_{end}_transition")):
        own = pathstats.root_sum_square(result[f"{key}_ps_per_v"][device] * sigma for device, sigma in sigmas.items())
        entry = tables[(INVERTER, "Y", "A", "combinational", name)]
        library = stats.bilinear(entry["index_1"], entry["index_2"], entry["values"], 28.0, 4.0)
        assert own == pytest.approx(library, rel=0.03), name


FAILED_PATH = {"index": 2, "startpoint": "r0/CLK", "endpoint": "r1/D", "reason": "the deck failed"}


def test_results_of_failed_paths_alone(tmp_path):
    path = tmp_path / "results.json"
    pathstats.write_results(path, [], 2000, 4242, failed=[FAILED_PATH])
    results = pathstats.read_results(path)
    assert pathstats.check_results(results) == []
    assert pathstats.failures(results) == ["path 2 (r0/CLK to r1/D) failed: the deck failed"]
    with pytest.raises(PathStatsError, match="no paths"):
        pathstats.write_results(path, [], 2000, 4242, not_simulated=[{**FAILED_PATH, "reason": "crosses no cell"}])


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("failed"), "no 'failed'"),
    (lambda data: data.update(failed={}), "failed is {}, not a list"),
    (lambda data: data["failed"][0].update(index="2"), "failed entry 1: index '2' is not a path number"),
    (lambda data: data["failed"][0].update(index=0), "failed entry 1: index 0 is not a path number"),
    (lambda data: data["failed"][0].pop("reason"), "failed entry 1: no 'reason'"),
    (lambda data: data["not_simulated"].append({**FAILED_PATH, "reason": ""}),
     "not_simulated entry 1: reason is '', not a name"),
    (lambda data: data["not_simulated"].append(dict(FAILED_PATH)), "is listed twice or also judged"),
    (lambda data: data["failed"][0].update(index=1), "is listed twice or also judged"),
])
def test_garbled_unjudged_paths_fail(tmp_path, change, message):
    path = tmp_path / "results.json"
    pathstats.write_results(path, [hand_entry()], 2000, 4242, failed=[FAILED_PATH])
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(PathStatsError, match=re.escape(message)):
        pathstats.read_results(path)


def test_drive_delay_is_listed_beside_the_row(tmp_path):
    driven = record(HAND_STAGES, 42.0, 2.0)
    driven["launch"] = {**driven["launch"], "drive_delay_ps": 1.726}
    results = round_trip(tmp_path, [hand_entry(path=driven)])
    rows = pathstats.check_results(results, **BOUNDS)
    assert rows[0]["drive_delay_ps"] == 1.726
    assert pathstats.listed_lines(results, rows) == [
        "path 1 (u1/A to r2/D) starts at its port's own arrival, which holds a drive delay of 1.726 ps left out "
        "of both means"]
    driven["launch"]["drive_delay_ps"] = -0.5
    with pytest.raises(PathStatsError, match="launch drive_delay_ps is -0.5, not a delay"):
        round_trip(tmp_path, [hand_entry(path=driven)])


# a continuation by hand: u1 lends, and the segment starts at u2's input as if u2 were the borrowing latch
LENDING_CHECK = {"instance": "u2", "cell": FLOP, "pin": "D", "related_pin": "CLK", "check": "setup",
                 "data_edge": "rise", "clock_edge": "rise", "data_slew_ps": 30.0, "clock_slew_ps": 20.0,
                 "library_check_ps": -8.8, "borrow_ps": 60.0, "max_borrow_ps": 100.0, "normal_borrow_ps": 70.0,
                 "normal_slack_ps": -12.0}
# the segment takes u1 through its transition on u2's slope alone: 0.5 x 200 and 0.5 x 80 ps/V, and u2 whole,
# so 2.5, 0.5, 1.5 and 0.5 ps, an RSS of 3.0 ps. The lending path takes u1's delays alone, 2.5 and -0.5 ps.
SEGMENT_GRADIENT = {("u1", 0): 100.0, ("u1", 1): 40.0, ("u2", 0): 60.0, ("u2", 1): 40.0}
SEGMENT_SIGMA = 3.0
LENDING_SIGMA = math.sqrt(6.5)
SEGMENT_NOMINAL = 22.0


def chain_record():
    path = record(HAND_STAGES, 42.0, 2.0)
    path["pins"] = [{"pin": name} for name in ("u1/A", "u1/Y", "u2/A", "u2/Y", "r2/D")]
    path["borrowed"] = {"instance": "u2", "cell": INVERTER, "pin": "u2/A", "edge": "fall", "position": 2,
                        "given_ps": 60.0, "arrival_ps": 20.0, "lending_mean_ps": 20.0, "late_arrival_ps": 25.1,
                        "opensta_sigma_ps": 1.7, "lending_check": dict(LENDING_CHECK)}
    return path


def chain_entry(samples=40, segment_gradient=SEGMENT_GRADIENT, segment=True):
    path = chain_record()
    devices = pathstats.path_devices(path, {INVERTER: inverter(), FLOP: flop()}, 0.025)
    keys, shifts = pathstats.path_draws(1729, "path_1", samples, devices)
    delays = HAND_NOMINAL + shifts @ np.array([HAND_GRADIENT.get(key, 0.0) for key in keys])
    parts = SEGMENT_NOMINAL + shifts @ np.array([segment_gradient.get(key, 0.0) for key in keys])
    values = [runs(NOMINAL, slopes, devices[number]["sigmas_v"]) for number, slopes in enumerate((FIRST, SECOND))]
    return pathstats.path_entry(path, HAND_NOMINAL, list(delays), 1729, "path_1", devices, values, TABLES,
                                (SEGMENT_NOMINAL, list(parts)) if segment else None)


def test_continuation_by_hand(tmp_path):
    entry = round_trip(tmp_path, [chain_entry()])["paths"][0]
    figures = pathstats.path_figures(entry, BOOTSTRAP)

    # the chain is judged whole, and its lending path and segment on the same draws
    assert figures["sigma_lin_ps"] == pytest.approx(HAND_SIGMA, rel=1e-9)
    assert figures["segment"]["sigma_lin_ps"] == pytest.approx(SEGMENT_SIGMA, rel=1e-9)
    assert figures["segment"]["reference_ps"] == pytest.approx(SEGMENT_SIGMA, rel=1e-9)
    assert figures["lending"]["sigma_lin_ps"] == pytest.approx(LENDING_SIGMA, rel=1e-9)
    assert figures["lending"]["reference_ps"] == pytest.approx(LENDING_SIGMA, rel=1e-9)
    assert figures["segment"]["plain_rss_ps"] == pytest.approx(1.6, rel=1e-12)
    assert (figures["segment"]["opensta_mean_ps"], figures["segment"]["spice_mean_ps"]) == (22.0, SEGMENT_NOMINAL)
    assert figures["lending"]["spice_mean_ps"] == pytest.approx(HAND_NOMINAL - SEGMENT_NOMINAL, rel=1e-12)

    # the latch's margin to its closing edge, with the lending path's sigma and the setup sigma
    borrowing = figures["borrowing"]
    sigma = math.sqrt(6.5 + HAND_SETUP ** 2)
    assert borrowing["margin_ps"] == 40.0
    assert borrowing["margin_sigma_ps"] == pytest.approx(sigma, rel=1e-9)
    assert borrowing["statistical_margin_ps"] == pytest.approx(40.0 - 3 * sigma, rel=1e-9)
    assert (borrowing["slack_ps"], borrowing["slack_error_ps"]) == (0.0, -12.0)


def test_continuation_sensitivities_add_up():
    entry = chain_entry()
    stages = [{**stage, "slope": 0.5 if number else None} for number, stage in enumerate(entry["stages"])]
    sigmas = {(item["instance"], device): sigma for item in entry["devices"] for device, sigma in
              item["sigmas_v"].items()}
    whole = pathstats.sensitivities_between(stages, sigmas, 0, 2)
    lending = pathstats.sensitivities_between(stages, sigmas, 0, 1)
    segment = pathstats.sensitivities_between(stages, sigmas, 1, 2)
    stage_keys = [key for key in whole if key[0] in ("u1", "u2")]
    assert {key: segment[key] for key in stage_keys} == pytest.approx(SEGMENT_GRADIENT)
    assert {key: lending[key] for key in stage_keys} == pytest.approx({("u1", 0): 100.0, ("u1", 1): -40.0,
                                                                      ("u2", 0): 0.0, ("u2", 1): 0.0})
    assert {key: lending[key] + segment[key] for key in whole} == pytest.approx(whole)
    assert all(whole[key] == 0.0 for key in whole if key[0] == "r2")


def test_continuation_gates(tmp_path):
    entry = round_trip(tmp_path, [chain_entry()])["paths"][0]
    row = pathstats.judge(pathstats.path_figures(entry, BOOTSTRAP), **BOUNDS)
    assert {"segment_mean", "segment_sigma", "segment_rss"} <= set(row["gates"])
    assert row["gates"]["segment_mean"]["passed"] and row["gates"]["segment_sigma"]["passed"]

    # the segment's arcs, 1.6 ps against 3.0 ps, miss only as a tool finding
    assert not row["gates"]["segment_rss"]["passed"] and "segment_rss" not in row["failures"]
    assert any(text.startswith("tool: the segment's RSS 1.600 ps") for text in row["findings"])
    assert any("so the reading check takes the arcs of the whole chain" in text for text in row["findings"])
    assert any(text.startswith("tool: OpenSTA's normal-mode slack at u2/D is -12.000 ps (VIOLATED)")
               for text in row["findings"])


@pytest.mark.parametrize("opensta_mean, passed", [(24.19, True), (24.21, False), (19.81, True), (19.79, False)])
def test_segment_mean_gate(opensta_mean, passed):
    segment = {"opensta_mean_ps": opensta_mean, "spice_mean_ps": 22.0, "sigma_lin_ps": 3.0, "reference_ps": 3.0,
               "plain_rss_ps": 3.0}
    row = judged(segment=segment)
    assert row["gates"]["segment_mean"]["passed"] is passed
    assert ("segment_mean" in row["failures"]) is not passed
    assert bool(pathstats.misses([row])) is not passed


@pytest.mark.parametrize("sigma_lin, passed", [(3.59, True), (3.61, False), (2.41, True), (2.39, False)])
def test_segment_sigma_gate(sigma_lin, passed):
    segment = {"opensta_mean_ps": 22.0, "spice_mean_ps": 22.0, "sigma_lin_ps": sigma_lin, "reference_ps": 3.0,
               "plain_rss_ps": 3.0}
    row = judged(segment=segment)
    assert ("segment_sigma" in row["failures"]) is not passed


@pytest.mark.parametrize("margin, slack", [(30.01, 0.0), (29.99, -0.01)])
def test_borrowing_margin_just_past_the_closing_edge(margin, slack):
    # a sigma of 10 ps at three sigmas takes 30 ps of the margin
    check = {**LENDING_CHECK, "borrow_ps": 100.0 - margin}
    figures = pathstats.borrowing_figures(check, 8.0, 6.0, 3.0)
    assert figures["margin_sigma_ps"] == pytest.approx(10.0)
    assert figures["slack_ps"] == pytest.approx(slack, abs=1e-9)
    assert figures["slack_error_ps"] == pytest.approx(-12.0 - slack, abs=1e-9)


@pytest.mark.parametrize("scalar, normal, disagree", [(0.0, 3.958, True), (3.958, 0.0, True), (0.0, 0.0, False),
                                                      (0.25, 4.2, False)])
def test_mode_disagreement_in_both_orders(scalar, normal, disagree):
    check = {**LENDING_CHECK, "borrow_ps": scalar, "normal_borrow_ps": normal}
    figures = pathstats.borrowing_figures(check, 1.0, 0.5, 3.0)
    assert figures["mode_disagreement"] is disagree
    found = pathstats.findings({"gates": {}, "borrowing": figures})
    assert any(text.startswith("mode disagreement: u2/D") for text in found) is disagree


@pytest.mark.parametrize("normal_slack, named", [(0.0, False), (-0.001, False), (-0.0015, True), (0.0015, True)])
def test_normal_slack_finding_one_print_unit_either_way(normal_slack, named):
    check = {**LENDING_CHECK, "normal_slack_ps": normal_slack}
    figures = pathstats.borrowing_figures(check, 1.0, 0.5, 3.0)
    found = pathstats.findings({"gates": {}, "borrowing": figures})
    assert any(text.startswith("tool: OpenSTA's normal-mode slack") for text in found) is named


def chain_rewritten(tmp_path, change):
    raw = json.loads(json.dumps({"bootstrap": BOOTSTRAP, "paths": [chain_entry()], "not_simulated": [],
                                 "failed": []}))
    change(raw["paths"][0])
    path = tmp_path / "results.json"
    path.write_text(json.dumps(raw))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("segment"), "no 'segment'"),
    (lambda entry: entry["segment"]["samples_ps"].pop(), "the segment has 39 sample delays for 40 samples"),
    (lambda entry: entry["segment"].update(nominal_ps="22"), "nominal_ps is '22', not a finite number"),
    (lambda entry: entry.pop("lending_setup"), "no 'lending_setup'"),
    (lambda entry: entry["record"]["borrowed"].pop("late_arrival_ps"), "no 'late_arrival_ps'"),
    (lambda entry: entry["record"]["borrowed"]["lending_check"].pop("normal_slack_ps"), "no 'normal_slack_ps'"),
    (lambda entry: entry["record"]["borrowed"].update(pin="r2/D"),
     "0 stages start at the latch data pin r2/D, not one after the lending path"),
    (lambda entry: entry["record"].pop("borrowed"), "segment runs of a path that passes through no borrowing latch"),
])
def test_garbled_continuation_entry_fails(tmp_path, change, message):
    with pytest.raises(PathStatsError, match=re.escape(message)):
        pathstats.read_results(chain_rewritten(tmp_path, change))


def test_continuation_without_segment_runs_fails():
    with pytest.raises(PathStatsError, match="a continuation needs the runs of its segment"):
        chain_entry(segment=False)


@pytest.mark.parametrize("scalar, normal, judged", [(0.0, 0.0, False), (0.0, 0.001, True), (0.001, 0.0, True)])
def test_latch_that_borrows_in_neither_mode_keeps_its_slack(tmp_path, scalar, normal, judged):
    check = {**LENDING_CHECK, "borrow_ps": scalar, "normal_borrow_ps": normal, "normal_slack_ps": 5.0}
    path = record(HAND_STAGES, 42.0, 2.0)
    path["endpoint_check"] = {**path["endpoint_check"], **{key: check[key] for key in (
        "borrow_ps", "max_borrow_ps", "normal_borrow_ps", "normal_slack_ps")}}
    entry = round_trip(tmp_path, [hand_entry(path=path)])["paths"][0]
    row = pathstats.judge(pathstats.path_figures(entry, BOOTSTRAP), **BOUNDS)
    assert (row["borrowing"] is not None) is judged
    assert any("normal-mode slack" in text for text in row["findings"]) is judged
