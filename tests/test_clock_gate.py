import copy
import dataclasses
import json
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vestat import cells, constraint, ngspice, probes
from vestat.cells import CLASSES, CellError, Levels, Reference, read_cell_list
from vestat.char import Setup, constraint_point
from vestat.constraint import Probe
from vestat.ngspice import RunError
from vestat.probes import Point, ProbeError, outcome
from vestat.sensitivity import device_sigmas

from test_cells import crossings, parse_measures, parse_pwl, word_value

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "local.toml"
NAME = "ICGx2_ASAP7_75t_R"
STORAGE = "storage=N_M3_d,N_M6_d"
PORTS = ["VSS", "VDD", "ENA", "SE", "CLK", "GCLK"]
LEVELS = Levels(0.7, 50.0, 10.0, 90.0, 20.0)
VDD = LEVELS.vdd
LOAD_FF = 2.88
SLEW_PS = 40.0
REFERENCE = Reference(40.0, 30.0, 50.0)
KIND = CLASSES["clock_gate"]
OFFSET = 12.5

# ramps at 40 ps data and clock slews
RAMP = SLEW_PS / 0.8
AMPLE = 150.0 + RAMP + RAMP

# each prior clock cycle adds four pwl points and one edge of each sense before the tested edge
CYCLES = KIND.prior_cycles
PRIOR_POINTS = 4 * CYCLES


def gate():
    return KIND.build(NAME, PORTS, [], STORAGE)


def other(pin):
    return "se" if pin == "ENA" else "ena"


def gate_constraint(check, captured, offset, pin="ENA"):
    cell = gate()
    reference = None if check == "reference" else REFERENCE
    stimulus = cell.kind.constraint(cell, LEVELS, check, captured, SLEW_PS, SLEW_PS, LOAD_FF, offset, reference,
                                    pin=pin)
    waves = dict(parse_pwl(source) for source in stimulus.sources if "pwl(" in source)
    assert sorted(waves) == sorted(["clk", pin.lower()])
    measures = parse_measures(stimulus.measures)
    assert sorted(measures) == sorted(stimulus.expected)
    return stimulus, waves, measures


def points(*pairs):
    return [(pytest.approx(time, abs=1e-9), pytest.approx(volts, abs=1e-9)) for time, volts in pairs]


# build

def test_build_from_the_cell_list_line():
    entry = next(entry for entry in read_cell_list(ROOT / "cells" / "seq_r.txt") if entry[0] == NAME)
    assert entry == (NAME, "clock_gate", STORAGE)

    cell = cells.build_cell(entry, SimpleNamespace(ports=PORTS, devices=[]))
    assert cell.kind is KIND
    assert cell.storage == ["N_M3_d", "N_M6_d"]
    assert (cell.inputs, cell.outputs, cell.functions, cell.clock) == (["CLK", "ENA", "SE"], ["GCLK"],
                                                                       {"GCLK": "CLK & IQ"}, "CLK")
    assert cell.arcs == [cells.Arc("CLK", "GCLK", "combinational", "positive_unate", {"ENA": 1, "SE": 0})]


def test_constraint_tables_give_the_pin_level_on_the_clock_edge():
    assert KIND.constraint_arcs == [
        (pin, f"{check}_rising", check, levels)
        for pin in ("ENA", "SE")
        for check, levels in (("setup", {"rise_constraint": 1, "fall_constraint": 0}),
                              ("hold", {"rise_constraint": 0, "fall_constraint": 1}))]
    assert KIND.pulse_checks == {}


@pytest.mark.parametrize("pin, level, variants", [
    ("ENA", 1, [({"SE": 0}, 1)]),
    ("ENA", 0, [({"SE": 0}, 0)]),
    ("SE", 1, [({"ENA": 0}, 1)]),
    ("SE", 0, [({"ENA": 0}, 0)]),
])
def test_variants_hold_the_other_enable_low(pin, level, variants):
    assert KIND.variants(pin, level) == variants


# stimulus timelines

PIN_CASES = [(check, captured, offset) for check in ("setup", "hold") for captured in (0, 1)
             for offset in (-20.0, 35.0)]


@pytest.mark.parametrize("pin", ["ENA", "SE"])
@pytest.mark.parametrize("check, captured, offset", PIN_CASES)
def test_pin_edge_lies_the_offset_from_the_clock_edge(pin, check, captured, offset):
    stimulus, waves, _ = gate_constraint(check, captured, offset, pin)
    wave = waves[pin.lower()]
    clock_edge = crossings(waves["clk"], 0.35, "rise")[-1]
    arrive, leave = ("rise", "fall") if captured else ("fall", "rise")

    if check == "setup":
        assert wave[0][1] == VDD * (1 - captured) and wave[-1][1] == VDD * captured
        assert crossings(wave, 0.35, arrive) == [pytest.approx(clock_edge - offset, abs=1e-3)]
        assert crossings(wave, 0.35, leave) == []
    else:
        assert wave[0][1] == wave[-1][1] == VDD * (1 - captured)
        assert crossings(wave, 0.35, arrive) == [pytest.approx(clock_edge - AMPLE, abs=1e-3)]
        assert crossings(wave, 0.35, leave) == [pytest.approx(clock_edge + offset, abs=1e-3)]

    assert f"v{other(pin)} {other(pin)} 0 0" in stimulus.sources
    assert len(stimulus.sources) == 3
    assert wave[-1][0] == waves["clk"][-1][0] == pytest.approx(stimulus.stop_ps, abs=1e-3)


@pytest.mark.parametrize("pin", ["ENA", "SE"])
def test_reference_raises_the_pin_with_ample_setup_after_the_prior_cycle(pin):
    stimulus, waves, _ = gate_constraint("reference", 1, 0.0, pin)
    wave = waves[pin.lower()]
    prior_fall = crossings(waves["clk"], 0.35, "fall")[CYCLES - 1]
    clock_edge = crossings(waves["clk"], 0.35, "rise")[-1]
    assert wave[0][1] == 0 and wave[-1][1] == VDD
    assert crossings(wave, 0.35, "rise") == [pytest.approx(clock_edge - AMPLE, abs=1e-3)]
    assert crossings(wave, 0.35, "rise")[0] > prior_fall
    assert f"v{other(pin)} {other(pin)} 0 0" in stimulus.sources


@pytest.mark.parametrize("check, captured, offset", PIN_CASES + [("reference", 1, 0.0)])
def test_prior_cycle_captures_the_inverse_of_the_tested_level(check, captured, offset):
    stimulus, waves, _ = gate_constraint(check, captured, offset)
    rises = crossings(waves["clk"], 0.35, "rise")[:CYCLES]
    falls = crossings(waves["clk"], 0.35, "fall")[:CYCLES]
    assert len(rises) == len(falls) == CYCLES and falls[-1] < crossings(waves["clk"], 0.35, "rise")[-1]
    wave = waves["ena"]
    level_at = lambda time: np.interp(time, [t for t, _ in wave], [v for _, v in wave])
    for edge in rises + falls:
        assert level_at(edge) == VDD * (1 - captured)


@pytest.mark.parametrize("cycles", [0, -1, 1.5, None])
def test_deck_without_a_prior_cycle_is_refused(cycles):
    cell = gate()
    kind = copy.copy(cell.kind)
    kind.prior_cycles = cycles
    with pytest.raises(CellError, match=f"{NAME}: a clock-gate deck needs at least one clock cycle before the "
                                        f"tested edge, not {cycles!r}"):
        kind.constraint(cell, LEVELS, "setup", 1, SLEW_PS, SLEW_PS, LOAD_FF, 10.0, REFERENCE)


def test_one_more_prior_cycle_moves_the_tested_edge_by_one_cycle():
    cell = gate()
    kind = copy.copy(cell.kind)
    kind.prior_cycles = CYCLES + 1
    one = cell.kind.constraint(cell, LEVELS, "setup", 1, SLEW_PS, SLEW_PS, LOAD_FF, 10.0, REFERENCE)
    two = kind.constraint(cell, LEVELS, "setup", 1, SLEW_PS, SLEW_PS, LOAD_FF, 10.0, REFERENCE)
    clock_one = parse_pwl(one.sources[0])[1]
    clock_two = parse_pwl(two.sources[0])[1]
    cycle = 2 * (20.0 / 0.8 + 20.0 / 0.8 + 100.0 + 20.0 * LOAD_FF)
    assert len(crossings(clock_two, 0.35, "rise")) == CYCLES + 2
    assert crossings(clock_two, 0.35, "rise")[-1] - crossings(clock_one, 0.35, "rise")[-1] == \
        pytest.approx(cycle, abs=1e-3)
    assert two.stop_ps - one.stop_ps == pytest.approx(cycle, abs=1e-3)


@pytest.mark.parametrize("check, captured, offset, pulsed", [
    ("setup", 0, 35.0, False),
    ("hold", 0, 10.0, False),
    ("setup", 1, 35.0, False),
    ("hold", 1, 10.0, True),
    ("reference", 1, 0.0, True),
])
def test_clock_pulses_only_for_the_disabling_hold_and_the_reference(check, captured, offset, pulsed):
    stimulus, waves, _ = gate_constraint(check, captured, offset)
    clock = waves["clk"]
    assert len(crossings(clock, 0.35, "rise")) == CYCLES + 1
    falls = crossings(clock, 0.35, "fall")[CYCLES:]
    if pulsed:
        assert len(falls) == 1
        assert clock[-1] == points((stimulus.stop_ps, 0))[0]
    else:
        assert falls == []
        assert clock[-1] == points((stimulus.stop_ps, VDD))[0]


@pytest.mark.parametrize("pin", ["ENA", "SE"])
@pytest.mark.parametrize("check, offset", [("setup", 35.0), ("setup", -20.0), ("hold", -20.0), ("hold", 10.0)])
def test_closed_gate_measures_the_peak_to_the_stop(pin, check, offset):
    stimulus, waves, measures = gate_constraint(check, 0, offset, pin)
    rise_start = waves["clk"][1 + PRIOR_POINTS][0]
    before = rise_start - 1.0

    assert measures["level_before"] == f".meas tran level_before find v(gclk) at={before:.4f}p"
    assert re.fullmatch(r"\.meas tran peak max v\(gclk\) from=\S+ to=\S+", measures["peak"])
    assert word_value(measures["peak"], "from") == pytest.approx(before, abs=1e-3)
    assert word_value(measures["peak"], "to") == pytest.approx(stimulus.stop_ps - 1.0, abs=1e-3)
    assert word_value(measures["level_end"], "at") == pytest.approx(stimulus.stop_ps - 1.0, abs=1e-3)
    assert (stimulus.expected, stimulus.optional) == (["level_before", "level_end", "peak"], [])
    assert stimulus.levels == {"level_before": "low"}

    # the pin settles before the stop
    assert waves[pin.lower()][-2][0] < stimulus.stop_ps - 1.0


@pytest.mark.parametrize("pin", ["ENA", "SE"])
@pytest.mark.parametrize("offset", [35.0, -20.0])
def test_enabling_setup_measures_the_rise_from_the_clock(pin, offset):
    stimulus, waves, measures = gate_constraint("setup", 1, offset, pin)
    before = waves["clk"][1 + PRIOR_POINTS][0] - 1.0
    assert measures["delay"] == (f".meas tran delay trig v(clk) val=0.35 td={before:.4f}p rise=1 "
                                 f"targ v(gclk) val=0.35 td={before:.4f}p rise=1")
    assert word_value(measures["level_end"], "at") == pytest.approx(stimulus.stop_ps - 1.0, abs=1e-3)
    assert (stimulus.expected, stimulus.optional) == (["level_before", "level_end", "delay"], ["delay"])


@pytest.mark.parametrize("pin", ["ENA", "SE"])
@pytest.mark.parametrize("check, offset", [("hold", -20.0), ("hold", 10.0), ("reference", 0.0)])
def test_pulsed_runs_judge_both_edges_before_the_clock_falls(pin, check, offset):
    stimulus, waves, measures = gate_constraint(check, 1, offset, pin)
    clock = waves["clk"]
    before, open_end = clock[1 + PRIOR_POINTS][0] - 1.0, clock[3 + PRIOR_POINTS][0] - 1.0
    clock_edge = crossings(clock, 0.35, "rise")[-1]
    clock_fall = crossings(clock, 0.35, "fall")[-1]
    assert clock_fall - clock_edge == pytest.approx(AMPLE + RAMP + RAMP / 2 + 50.0, abs=1e-3)

    assert measures["delay"] == (f".meas tran delay trig v(clk) val=0.35 td={before:.4f}p rise=1 "
                                 f"targ v(gclk) val=0.35 td={before:.4f}p rise=1")
    assert measures["level_end"] == f".meas tran level_end find v(gclk) at={open_end:.4f}p"
    assert measures["fall_delay"] == (f".meas tran fall_delay trig v(clk) val=0.35 td={open_end:.4f}p fall=1 "
                                      f"targ v(gclk) val=0.35 td={open_end:.4f}p fall=1")

    if check == "reference":
        assert measures["transition"] == (f".meas tran transition trig v(gclk) val=0.07 td={before:.4f}p rise=1 "
                                          f"targ v(gclk) val=0.63 td={before:.4f}p rise=1")
        assert stimulus.optional == []
    else:
        # the dip window opens once the rise has settled
        assert re.fullmatch(r"\.meas tran dip min v\(gclk\) from=\S+ to=\S+", measures["dip"])
        settled = clock_edge + 1.1 * REFERENCE.delay_ps + 2 * REFERENCE.transition_ps
        assert word_value(measures["dip"], "from") == pytest.approx(settled, abs=1e-3)
        assert word_value(measures["dip"], "to") == pytest.approx(open_end, abs=1e-3)
        assert stimulus.optional == ["delay", "fall_delay"]

        # the pin is back before the clock falls
        assert waves[pin.lower()][-2][0] < open_end
    assert stimulus.levels == {"level_before": "low"}


# refusals

@pytest.mark.parametrize("check, captured, offset, reference, message", [
    ("setup", 1, 250.5, REFERENCE, r"setup offset 250.5 ps lies outside the deck's \+/-250 ps"),
    ("hold", 0, -250.5, REFERENCE, r"hold offset -250.5 ps lies outside the deck's \+/-250 ps"),
    ("hold", 1, -190.5, REFERENCE, "a hold offset of -190.5 ps leaves ENA no pulse"),
    ("reference", 1, 0.0, REFERENCE, "a reference run needs no reference"),
    ("setup", 0, 10.0, None, "a setup run needs a reference"),
    ("hold", 1, 10.0, None, "a hold run needs a reference"),
    ("high_pulse", 1, 30.0, REFERENCE, "clock_gate has no high_pulse check"),
    ("recovery", 1, 0.0, REFERENCE, "clock_gate has no recovery check"),
    ("setup", 2, 10.0, REFERENCE, "the captured value 2 and level 2 are not 0 or 1"),
])
def test_constraint_refuses(check, captured, offset, reference, message):
    cell = gate()
    with pytest.raises(CellError, match=f"{NAME}: {message}"):
        cell.kind.constraint(cell, LEVELS, check, captured, SLEW_PS, SLEW_PS, LOAD_FF, offset, reference)


def test_shortest_hold_pulse_is_accepted():
    # the pin's return ramp starts 10 ps after its arrival ramp ends
    cell = gate()
    stimulus = cell.kind.constraint(cell, LEVELS, "hold", 1, SLEW_PS, SLEW_PS, LOAD_FF, -190.0, REFERENCE, pin="SE")
    _, wave = parse_pwl(stimulus.sources[1])
    assert wave[3][0] - wave[2][0] == pytest.approx(10.0, abs=1e-3)
    with pytest.raises(CellError, match=f"{NAME}: a hold offset of -190.1 ps leaves SE no pulse"):
        cell.kind.constraint(cell, LEVELS, "hold", 1, SLEW_PS, SLEW_PS, LOAD_FF, -190.1, REFERENCE, pin="SE")


@pytest.mark.parametrize("line", [f"{NAME} clock_gate", f"{NAME} clock_gate storage=N_M3_d"])
def test_cell_list_line_needs_both_storage_nodes(tmp_path, line):
    path = tmp_path / "cells.txt"
    path.write_text(line + "\n")
    [entry] = read_cell_list(path)
    with pytest.raises(CellError, match=f"{NAME}: clock_gate needs storage=STORED,STORED_BAR"):
        cells.build_cell(entry, SimpleNamespace(ports=PORTS, devices=[]))


@pytest.mark.parametrize("missing", ["CLK", "ENA", "SE", "GCLK"])
def test_build_needs_every_port(missing):
    ports = [port for port in PORTS if port != missing]
    with pytest.raises(CellError, match=f"{NAME}: clock_gate needs port {missing}"):
        KIND.build(NAME, ports, [], STORAGE)


@pytest.mark.parametrize("pin", ["D", "SI", "CLK", "GCLK"])
def test_variants_refuse_other_pins(pin):
    with pytest.raises(CellError, match=f"clock_gate has no constrained pin {pin}"):
        KIND.variants(pin, 1)


# judging

def test_judged_measures():
    assert KIND.judged("reference", 1) == (["level_end", "delay", "transition", "fall_delay"], [])
    assert KIND.judged("setup", 1) == (["level_end", "delay"], ["delay"])
    assert KIND.judged("hold", 1) == (["level_end", "delay", "fall_delay", "dip"], ["delay", "fall_delay"])
    for check in ("setup", "hold"):
        assert KIND.judged(check, 0) == (["level_end", "peak"], [])


def measured(check, captured, delay_ps=40.0, fall_ps=50.0, peak=0.0, dip=VDD, level_end=None):
    values = {"level_before": 0.0,
              "level_end": (VDD if captured else 0.0) if level_end is None else level_end,
              "delay": None if delay_ps is None else delay_ps * 1e-12,
              "fall_delay": None if fall_ps is None else fall_ps * 1e-12,
              "peak": peak, "dip": dip}
    wanted, _ = KIND.judged(check, captured)
    return {name: values[name] for name in ["level_before"] + wanted}


def gate_point(check, captured):
    return constraint_point(check, captured, SLEW_PS, SLEW_PS, LOAD_FF, "ENA", {"SE": 0})


def probe(check, captured, **values):
    found = outcome(KIND, gate_point(check, captured), OFFSET, measured(check, captured, **values), REFERENCE, VDD)
    constraint.require_consistent(found)
    return found


@pytest.mark.parametrize("delay_ps, passed, margin", [
    (43.9, True, 0.025),
    (44.1, False, -0.025),
    # a fast rise has no limit
    (30.0, True, 3.5),
])
def test_enabling_setup_delay_limit(delay_ps, passed, margin):
    assert probe("setup", 1, delay_ps=delay_ps) == Probe(OFFSET, passed, pytest.approx(margin), False)


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("peak, passed", [(0.069, True), (0.071, False)])
def test_closed_gate_peak_limit(check, peak, passed):
    margin = 1 / 70 if passed else -1 / 70
    assert probe(check, 0, peak=peak) == Probe(OFFSET, passed, pytest.approx(margin), False)


@pytest.mark.parametrize("delay_ps, passed", [(35.9, False), (36.1, True), (43.9, True), (44.1, False)])
def test_disabling_hold_rise_delay_limits(delay_ps, passed):
    margin = 0.025 if passed else -0.025
    assert probe("hold", 1, delay_ps=delay_ps) == Probe(OFFSET, passed, pytest.approx(margin), False)


@pytest.mark.parametrize("fall_ps, passed", [(44.9, False), (45.1, True), (54.9, True), (55.1, False)])
def test_disabling_hold_fall_delay_limits(fall_ps, passed):
    margin = 0.02 if passed else -0.02
    assert probe("hold", 1, fall_ps=fall_ps) == Probe(OFFSET, passed, pytest.approx(margin), False)


@pytest.mark.parametrize("dip, passed", [(0.631, True), (0.629, False)])
def test_disabling_hold_dip_limit(dip, passed):
    margin = 1 / 70 if passed else -1 / 70
    assert probe("hold", 1, dip=dip) == Probe(OFFSET, passed, pytest.approx(margin), False)


@pytest.mark.parametrize("delay_ps, fall_ps, dip, margin", [
    # rise (4 - 1) / 4 against fall (5 - 2) / 5
    (41.0, 52.0, VDD, 0.6),
    # rise (4 - 2) / 4 against fall (5 - 1) / 5
    (38.0, 51.0, VDD, 0.5),
    # rise (4 - 1) / 4 against dip (0.07 - 0.028) / 0.07
    (41.0, 50.0, VDD - 0.028, 0.6),
    # rise (4 - 2) / 4 against dip (0.07 - 0.014) / 0.07
    (42.0, 50.0, VDD - 0.014, 0.5),
    # fall (5 - 2) / 5 against dip (0.07 - 0.014) / 0.07
    (40.0, 48.0, VDD - 0.014, 0.6),
    # fall (5 - 1) / 5 against dip (0.07 - 0.021) / 0.07
    (40.0, 49.0, VDD - 0.021, 0.7),
])
def test_disabling_hold_margin_is_the_least(delay_ps, fall_ps, dip, margin):
    found = probe("hold", 1, delay_ps=delay_ps, fall_ps=fall_ps, dip=dip)
    assert found == Probe(OFFSET, True, pytest.approx(margin), False)


@pytest.mark.parametrize("check, captured", [("setup", 1), ("setup", 0), ("hold", 0), ("hold", 1)])
@pytest.mark.parametrize("stored", [True, False])
def test_wrong_level_at_the_end(check, captured, stored):
    inside, outside = (0.631, 0.629) if captured else (0.069, 0.071)
    found = probe(check, captured, level_end=inside if stored else outside)
    assert found.wrong_state == (not stored)
    if not stored:
        assert found == Probe(OFFSET, False, None, True)


@pytest.mark.parametrize("check, name", [("setup", "delay_ps"), ("hold", "delay_ps"), ("hold", "fall_ps")])
def test_missing_crossing_fails_without_margin(check, name):
    assert probe(check, 1, **{name: None}) == Probe(OFFSET, False, None, False)


JUDGED = [("setup", 1, "level_end"), ("setup", 1, "delay"), ("setup", 0, "level_end"), ("setup", 0, "peak"),
          ("hold", 0, "level_end"), ("hold", 0, "peak"), ("hold", 1, "level_end"), ("hold", 1, "delay"),
          ("hold", 1, "fall_delay"), ("hold", 1, "dip")]


@pytest.mark.parametrize("check, captured, name", JUDGED)
def test_missing_measure(check, captured, name):
    measures = measured(check, captured)
    del measures[name]
    with pytest.raises(ProbeError, match=f"the run has no {name}$"):
        outcome(KIND, gate_point(check, captured), OFFSET, measures, REFERENCE, VDD)


@pytest.mark.parametrize("check, captured, name", JUDGED)
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_measure(check, captured, name, value):
    measures = measured(check, captured)
    measures[name] = value
    with pytest.raises(ProbeError, match=f"no finite {name}$"):
        outcome(KIND, gate_point(check, captured), OFFSET, measures, REFERENCE, VDD)


@pytest.mark.parametrize("check, captured, name", [(check, captured, name) for check, captured, name in JUDGED
                                                   if name not in ("delay", "fall_delay")])
def test_measure_without_value(check, captured, name):
    measures = measured(check, captured)
    measures[name] = None
    with pytest.raises(ProbeError, match=f"no finite {name}$"):
        outcome(KIND, gate_point(check, captured), OFFSET, measures, REFERENCE, VDD)


def test_reference_point_is_an_enabled_pulse_at_the_stimulus_slew():
    cell = gate()
    setup = SimpleNamespace(levels=LEVELS)
    found = probes.point_reference(setup, cell, constraint_point("hold", 1, 160.0, 80.0, LOAD_FF, "SE", {"ENA": 0}))
    assert found == Point("reference", 1, 20.0, 80.0, LOAD_FF, "SE", (("ENA", 0),))


# leakage

def test_leakage_states_keep_gclk_low_while_clk_is_low():
    states = [(state["CLK"], state["ENA"], state["SE"], state["GCLK"]) for state in KIND.leakage_states(gate())]
    closed = [(0, enable, test, 0) for enable in (0, 1) for test in (0, 1)]
    held = [(1, enable, test, output) for enable in (0, 1) for test in (0, 1) for output in (0, 1)]
    assert len(states) == 12
    assert sorted(states) == sorted(closed + held)


@pytest.mark.parametrize("state, when", [
    ({"CLK": 0, "ENA": 1, "SE": 0, "GCLK": 0}, "!CLK & ENA & !SE & !GCLK"),
    ({"CLK": 1, "ENA": 0, "SE": 1, "GCLK": 1}, "CLK & !ENA & SE & GCLK"),
])
def test_when(state, when):
    assert KIND.when(gate(), state) == when


def test_leakage_with_clk_low_leaves_the_open_latch_to_ena_or_se():
    state = KIND.leakage(gate(), {"CLK": 0, "ENA": 0, "SE": 1, "GCLK": 0})
    assert state.inputs == {"CLK": 0, "ENA": 0, "SE": 1}
    assert state.storage == {"N_M3_d": 1, "N_M6_d": 0}
    assert state.holding == ()
    assert (state.output, state.level) == ("GCLK", 0)


def test_leakage_with_clk_high_holds_gclk():
    state = KIND.leakage(gate(), {"CLK": 1, "ENA": 1, "SE": 0, "GCLK": 0})
    assert state.inputs == {"CLK": 1, "ENA": 1, "SE": 0}
    assert state.storage == {"N_M3_d": 0, "N_M6_d": 1}
    assert state.holding == ("N_M3_d", "N_M6_d")
    assert (state.output, state.level) == ("GCLK", 0)


# capacitance

@pytest.mark.parametrize("pin, constants", [
    ("CLK", ["vena ena 0 0.7", "vse se 0 0"]),
    ("ENA", ["vclk clk 0 0", "vse se 0 0"]),
    ("SE", ["vclk clk 0 0", "vena ena 0 0"]),
])
def test_capacitance_toggles_one_pin(pin, constants):
    stimulus = KIND.capacitance(gate(), pin, LEVELS, 20.0, LOAD_FF)
    toggled = [source for source in stimulus.sources if "pwl(" in source]
    assert [parse_pwl(source)[0] for source in toggled] == [pin.lower()]
    assert sorted(set(stimulus.sources) - set(toggled)) == sorted(constants)

    node, wave = parse_pwl(toggled[0])
    assert len(crossings(wave, 0.35, "rise")) == len(crossings(wave, 0.35, "fall")) == 1
    measures = parse_measures(stimulus.measures)
    assert sorted(measures) == ["input_fall", "input_rise"]
    assert all(f"integ i(v{node})" in line for line in measures.values())


# hand-checked points with ngspice

def deck_sources(deck):
    lines = deck.text.splitlines()
    return {line.split()[0]: line for line in lines if line.startswith(("vclk ", "vena ", "vse "))}


def run_with_waveform(setup, deck, wave):
    """Run the deck once, with v(clk), v(ena) and v(gclk) written to `wave` by the same run."""
    dump = f"\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata {wave} v(clk) v(ena) v(gclk)\n"
    text = deck.text.replace("\nrun\n", dump, 1)
    assert text != deck.text
    measures = setup.runner.run([dataclasses.replace(deck, text=text)])[0]
    return measures, np.loadtxt(wave, skiprows=1, unpack=True)


def first_crossing(time, volts, level, after, edge):
    for i in range(1, len(time)):
        if time[i - 1] < after:
            continue
        if edge == "rise" and volts[i - 1] < level <= volts[i] or edge == "fall" and volts[i - 1] > level >= volts[i]:
            return time[i - 1] + (time[i] - time[i - 1]) * (level - volts[i - 1]) / (volts[i] - volts[i - 1])
    raise AssertionError(f"no {edge} through {level} V after {after:g} s")


def measure_line(deck, name):
    return next(line for line in deck.text.splitlines() if line.startswith(f".meas tran {name} "))


def test_disabling_setup_peak_matches_its_waveform(tmp_path):
    # hand timeline, settling for a ramp plus 100 ps and 20 ps a fF, two prior cycles of two settled phases
    write_ramp, ramp = 20.0 / 0.8, 40.0 / 0.8
    settle = write_ramp + 100.0 + 20.0 * LOAD_FF
    cycle = 2 * (write_ramp + settle)
    ample = 150.0 + ramp + ramp
    capture = 10.0 + 50.0 + 2 * cycle + settle + ample + ramp + ramp / 2
    moved = capture - 35.0
    stop = capture + (ramp + 100.0 + 20.0 * LOAD_FF) + ramp + 35.0
    before = capture - ramp / 2 - 1.0
    assert (cycle, ample, capture, moved, stop, before) == pytest.approx((415.2, 250.0, 1398.0, 1363.0, 1690.6, 1372.0))

    setup = Setup(CONFIG, tmp_path / "build", workers=1)
    assert setup.levels == LEVELS
    cell = setup.cell((NAME, "clock_gate", STORAGE))
    deck = probes.constraint_deck(setup, cell, gate_point("setup", 0), {}, 35.0, REFERENCE)
    sources = deck_sources(deck)
    assert parse_pwl(sources["vclk"])[1] == points((0, 0), (60.0, 0), (85.0, VDD), (267.6, VDD), (292.6, 0),
                                                   (475.2, 0), (500.2, VDD), (682.8, VDD), (707.8, 0),
                                                   (1373.0, 0), (1423.0, VDD), (1690.1, VDD), (1690.6, VDD))
    assert parse_pwl(sources["vena"])[1] == points((0, VDD), (1338.0, VDD), (1388.0, 0), (1690.6, 0))
    assert sources["vse"] == "vse se 0 0"

    peak = measure_line(deck, "peak")
    assert (word_value(peak, "from"), word_value(peak, "to")) == (1372.0, 1689.6)
    assert word_value(measure_line(deck, "level_end"), "at") == 1689.6

    measures, (time, _, _, output) = run_with_waveform(setup, deck, tmp_path / "wave.txt")
    inside = (time >= 1372.0e-12) & (time <= 1689.6e-12)
    assert measures["peak"] == pytest.approx(output[inside].max(), abs=1e-3)
    assert measures["level_end"] == pytest.approx(np.interp(1689.6e-12, time, output), abs=1e-3)

    # each prior cycle opened the gate, since ENA was high on its rising edge
    for start, end in ((85.0, 267.6), (500.2, 682.8)):
        prior = (time >= start * 1e-12) & (time <= end * 1e-12)
        assert output[prior].max() > 0.9 * VDD

    # 35 ps is short of this gate's disabling setup, so gclk opens and the run stores the wrong value
    assert measures["level_end"] > 0.9 * VDD
    assert outcome(KIND, gate_point("setup", 0), 35.0, measures, REFERENCE, VDD) == Probe(35.0, False, None, True)


def test_disabling_hold_delays_and_dip_match_the_waveform(tmp_path):
    # hand timeline, the pin back 10 ps after the clock edge, two prior cycles of 415.2 ps
    write_ramp, ramp = 20.0 / 0.8, 40.0 / 0.8
    settle = write_ramp + 100.0 + 20.0 * LOAD_FF
    ample = 150.0 + ramp + ramp
    capture = 10.0 + 50.0 + 4 * (write_ramp + settle) + settle + ample + ramp + ramp / 2
    arrive, back = capture - ample, capture + 10.0
    fall = capture + ample + ramp + ramp / 2 + 50.0
    stop = fall + (ramp + 100.0 + 20.0 * LOAD_FF)
    before, open_end = capture - ramp / 2 - 1.0, fall - ramp / 2 - 1.0
    assert (capture, arrive, back, fall, stop) == pytest.approx((1398.0, 1148.0, 1408.0, 1773.0, 1980.6))
    assert (before, open_end) == pytest.approx((1372.0, 1747.0))

    setup = Setup(CONFIG, tmp_path / "build", workers=1)
    cell = setup.cell((NAME, "clock_gate", STORAGE))
    point = gate_point("hold", 1)
    [reference] = probes.references(setup, cell, point, [{}])
    deck = probes.constraint_deck(setup, cell, point, {}, 10.0, reference)
    sources = deck_sources(deck)
    assert parse_pwl(sources["vclk"])[1] == points((0, 0), (60.0, 0), (85.0, VDD), (267.6, VDD), (292.6, 0),
                                                   (475.2, 0), (500.2, VDD), (682.8, VDD), (707.8, 0),
                                                   (1373.0, 0), (1423.0, VDD), (1748.0, VDD), (1798.0, 0), (1980.1, 0),
                                                   (1980.6, 0))
    assert parse_pwl(sources["vena"])[1] == points((0, 0), (1123.0, 0), (1173.0, VDD), (1383.0, VDD),
                                                   (1433.0, 0), (1980.6, 0))
    assert sources["vse"] == "vse se 0 0"

    settled = 1398.0 + 1.1 * reference.delay_ps + 2 * reference.transition_ps
    dip = measure_line(deck, "dip")
    assert word_value(dip, "from") == pytest.approx(settled, abs=1e-4)
    assert word_value(dip, "to") == 1747.0

    measures, (time, clock, _, output) = run_with_waveform(setup, deck, tmp_path / "wave.txt")
    before, open_end = 1372.0e-12, 1747.0e-12
    rise = first_crossing(time, output, 0.35, before, "rise") - first_crossing(time, clock, 0.35, before, "rise")
    drop = first_crossing(time, output, 0.35, open_end, "fall") - first_crossing(time, clock, 0.35, open_end, "fall")
    inside = (time >= settled * 1e-12) & (time <= 1747.0e-12)
    assert measures["delay"] * 1e12 == pytest.approx(rise * 1e12, abs=0.5)
    assert measures["fall_delay"] * 1e12 == pytest.approx(drop * 1e12, abs=0.5)
    assert measures["dip"] == pytest.approx(output[inside].min(), abs=1e-3)


# the enabling-hold deck that aborted

ABORTED_DECK = ROOT / "tests" / "cases" / "decks" / "icgx2_enabling_hold_dvt11.sp"
GENERATED = "* written by vestat's probes.constraint_deck; {models} and {cells} stand for the kit's models and the cell\n"
STOP_BREAK = re.compile(r" \S+p \S+ (\S+p \S+\))$")


def enabling_hold_deck(tmp_path):
    # ENA's enabling hold at 160 ps on ENA and 5 ps on CLK, device 11 at +1 sigma, one step past the
    # nominal bracket's passing end of -54.375 ps
    setup = Setup(CONFIG, tmp_path / "build", workers=1)
    cell = setup.cell((NAME, "clock_gate", STORAGE))
    point = constraint_point("hold", 0, 160.0, 5.0, LOAD_FF, "ENA", {"SE": 0})
    shifts = {11: device_sigmas(cell, setup.sigma_one_fin)[11]}
    [reference] = probes.references(setup, cell, point, [shifts])
    deck = probes.constraint_deck(setup, cell, point, shifts, -54.325, reference)
    return setup, cell, point, reference, deck


def fixture_deck(setup, cell, deck):
    title, generated, rest = ABORTED_DECK.read_text().split("\n", 2)
    assert generated + "\n" == GENERATED
    text = f"{title}\n{rest}".replace("{models}", str(setup.config["kit"]["models"])).replace(
        "{cells}", str(setup.deck_config(cell)["cells_netlist"]))
    return dataclasses.replace(deck, text=text)


def test_enabling_hold_deck_that_aborted_completes_with_a_verdict(tmp_path):
    setup, cell, point, reference, written = enabling_hold_deck(tmp_path)
    deck = fixture_deck(setup, cell, written)
    assert deck.text == written.text

    [measures] = setup.runner.run([deck])
    found = outcome(cell.kind, point, -54.325, measures, reference, VDD)

    # GCLK's bump of 86 mV is over the 70 mV glitch limit, so the run fails
    assert measures["peak"] == pytest.approx(0.0860, abs=0.002)
    assert (found.passed, found.wrong_state) == (False, False)


def test_enabling_hold_deck_without_its_stop_break_aborts(tmp_path):
    setup, cell, point, reference, written = enabling_hold_deck(tmp_path)
    deck = fixture_deck(setup, cell, written)
    clock = next(line for line in deck.text.splitlines() if line.startswith("vclk "))
    unbroken = dataclasses.replace(deck, text=deck.text.replace(clock, STOP_BREAK.sub(r" \1", clock)))
    assert len(unbroken.text) == len(deck.text) - len(" 2050.0500p 0.7")

    with pytest.raises(RunError, match=r"ngspice aborted the transient at 2\.05055e-09 s of 2\.05055e-09 s: TRAN: "
                                       r"Timestep too small; time = 2\.05055e-09, timestep = 1\.25e-24"):
        setup.runner._simulate(unbroken, tmp_path / "alone")

    # the runner's second run puts the same breakpoint back
    [measures] = setup.runner.run([unbroken])
    assert measures["peak"] == pytest.approx(0.0860, abs=0.002)


# the disabling-setup deck stuck on SE's corner

STUCK_DECK = ROOT / "tests" / "cases" / "decks" / "icgx2_disabling_setup_dvt2.sp"


def disabling_setup_deck(tmp_path, offset, shifted=True):
    # SE's disabling setup at 10 ps on SE and 5 ps on CLK, device 2 at -1 sigma, a step of its side's search
    setup = Setup(CONFIG, tmp_path / "build", workers=2)
    cell = setup.cell((NAME, "clock_gate", STORAGE))
    point = constraint_point("setup", 0, 10.0, 5.0, LOAD_FF, "SE", {"ENA": 0})
    shifts = {2: -device_sigmas(cell, setup.sigma_one_fin)[2]} if shifted else {}
    [reference] = probes.references(setup, cell, point, [shifts])
    deck = probes.constraint_deck(setup, cell, point, shifts, offset, reference)
    return setup, cell, point, reference, deck


def test_disabling_setup_deck_stuck_on_a_corner_completes_with_a_verdict(tmp_path):
    setup, cell, point, reference, written = disabling_setup_deck(tmp_path, 33.775)
    title, generated, rest = STUCK_DECK.read_text().split("\n", 2)
    assert generated + "\n" == GENERATED
    deck = dataclasses.replace(written, text=f"{title}\n{rest}".replace("{models}", str(setup.config["kit"]["models"]))
                               .replace("{cells}", str(setup.deck_config(cell)["cells_netlist"])))
    assert deck.text == written.text

    # whole 1 ps steps from SE's first corner end 8.4e-22 s short of its second, at 1229.85 ps
    with pytest.raises(ngspice.TransientAborted, match=r"aborted the transient at 1\.22985e-09 s of 1\.4675e-09 s: "
                                                       r"TRAN: Timestep too small"):
        setup.runner._simulate(deck, tmp_path / "alone")

    [measures] = setup.runner.run([deck])
    found = outcome(cell.kind, point, 33.775, measures, reference, VDD)
    assert measures["peak"] == pytest.approx(0.00416, abs=0.0005)
    assert (found.passed, found.wrong_state) == (True, False)
    [entry] = [json.loads(path.read_text()) for path in (setup.runner.root / "cache").rglob("*.json")
               if "33.775" in path.read_text()]
    assert entry["corner_break_s"] == pytest.approx(1229.85e-12, abs=1e-21)


@pytest.mark.parametrize("offset, shifted", [(33.7, True), (33.75, True), (33.8, False)])
def test_corner_break_keeps_the_verdict_and_levels_of_a_run_that_completes(tmp_path, offset, shifted):
    setup, cell, point, reference, deck = disabling_setup_deck(tmp_path, offset, shifted)
    text, corner = ngspice.corner_breaks(deck.text, (1229.85 + 33.775 - offset) * 1e-12)
    broken = dataclasses.replace(deck, name=f"{deck.name}/broken", text=text)

    plain, moved = setup.runner.run([deck, broken])

    assert corner == pytest.approx((1229.85 + 33.775 - offset) * 1e-12, abs=1e-21)
    first = outcome(cell.kind, point, offset, plain, reference, VDD)
    second = outcome(cell.kind, point, offset, moved, reference, VDD)
    assert (second.passed, second.wrong_state) == (first.passed, first.wrong_state)
    for name in plain:
        assert moved[name] == pytest.approx(plain[name], abs=5e-6)
