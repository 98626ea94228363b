import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from vestat import probes
from vestat.cells import CLASSES, Arc, CellError, Levels, Reference
from vestat.char import Setup

from test_cells import crossings

CONFIG = Path(__file__).resolve().parent.parent / "config" / "local.toml"
LEVELS = Levels(0.7, 50.0, 10.0, 90.0, 20.0)
STORAGE = "storage=N_M6_d,N_M3_d"
PORTS = ["VSS", "VDD", "CLK", "D", "Q"]
NAMES = {"latch_high": "DHLx1_ASAP7_75t_R", "latch_low": "DLLx1_ASAP7_75t_R"}
KINDS = list(NAMES)
REFERENCE = Reference(40.0, 30.0)
LOAD_FF = 2.88


def latch(kind):
    return CLASSES[kind].build(NAMES[kind], PORTS, [], STORAGE)


def parse_pwl(source):
    match = re.fullmatch(r"v\w+ (\w+) 0 pwl\((.*)\)", source)
    assert match, source
    words = match.group(2).split()
    return match.group(1), [(float(time.rstrip("p")), float(volts)) for time, volts in zip(words[::2], words[1::2])]


def waves(cell, stimulus):
    """The sources with CLK turned into the effective clock, high while the latch is open."""
    found = dict(parse_pwl(source) for source in stimulus.sources)
    assert sorted(found) == ["clk", "d"]
    if cell.kind.name == "latch_low":
        found["clk"] = [(time, LEVELS.vdd - volts) for time, volts in found["clk"]]
    return found


def measures_of(stimulus):
    found = {line.split()[2]: line for line in stimulus.measures}
    assert sorted(found) == sorted(stimulus.expected)
    return found


def word_value(line, key):
    return float(re.search(rf"\b{key}=(\S+)", line).group(1).rstrip("p"))


def constraint(kind, check, captured, offset, data_slew=40.0, clock_slew=40.0):
    cell = latch(kind)
    reference = None if check in ("reference", "pulse_reference") else REFERENCE
    stimulus = cell.kind.constraint(cell, LEVELS, check, captured, data_slew, clock_slew, LOAD_FF, offset, reference)
    return cell, stimulus, waves(cell, stimulus), measures_of(stimulus)


# build

@pytest.mark.parametrize("kind, edge, open_level, enable", [
    ("latch_high", "rising_edge", 1, "CLK"),
    ("latch_low", "falling_edge", 0, "!CLK"),
])
def test_arcs_and_latch_group(kind, edge, open_level, enable):
    cell = latch(kind)
    assert cell.arcs == [Arc("CLK", "Q", edge, "non_unate"),
                         Arc("D", "Q", "combinational", "positive_unate", {"CLK": open_level})]
    assert cell.latch == {"variables": ("IQ", "IQN"), "enable": enable, "data_in": "D"}
    assert cell.ff is None
    assert (cell.inputs, cell.outputs, cell.functions, cell.clock) == (["CLK", "D"], ["Q"], {"Q": "IQ"}, "CLK")

    # data to output with the latch held open
    stimulus = cell.kind.edge(cell, cell.arcs[1], LEVELS, 20.0, LOAD_FF)
    assert stimulus.sources[0] == f"vclk clk 0 {0.7 * open_level:g}"
    assert re.search(r"trig v\(d\) \S+ \S+ rise=1 targ v\(q\) \S+ \S+ rise=1", measures_of(stimulus)["cell_rise"])


@pytest.mark.parametrize("kind, closing, table", [
    ("latch_high", "falling", "rise_constraint"),
    ("latch_low", "rising", "fall_constraint"),
])
def test_constraint_arcs_and_one_pulse_table(kind, closing, table):
    assert CLASSES[kind].constraint_arcs == [
        ("D", f"setup_{closing}", "setup", {"rise_constraint": 1, "fall_constraint": 0}),
        ("D", f"hold_{closing}", "hold", {"rise_constraint": 0, "fall_constraint": 1}),
    ]
    assert CLASSES[kind].pulse_checks == {table: "high_pulse"}


def test_needs_storage_and_ports():
    with pytest.raises(CellError, match="DHLx1_ASAP7_75t_R: latch_high needs storage="):
        CLASSES["latch_high"].build("DHLx1_ASAP7_75t_R", PORTS, [], "storage=N_M6_d")
    with pytest.raises(CellError, match="DLLx1_ASAP7_75t_R: latch_low needs port Q"):
        CLASSES["latch_low"].build("DLLx1_ASAP7_75t_R", ["VSS", "VDD", "CLK", "D", "QN"], [], STORAGE)


# leakage

CLOSED = [(data, output) for data in (0, 1) for output in (0, 1)]


@pytest.mark.parametrize("kind, states", [
    ("latch_high", [(0, data, output) for data, output in CLOSED] + [(1, 0, 0), (1, 1, 1)]),
    ("latch_low", [(0, 0, 0), (0, 1, 1)] + [(1, data, output) for data, output in CLOSED]),
])
def test_leakage_states_are_the_consistent_six(kind, states):
    cell = latch(kind)
    found = [(state["CLK"], state["D"], state["Q"]) for state in cell.kind.leakage_states(cell)]
    assert sorted(found) == sorted(states)


@pytest.mark.parametrize("kind, closed", [("latch_high", 0), ("latch_low", 1)])
@pytest.mark.parametrize("data, output", [(0, 1), (1, 0)])
def test_leakage_holds_the_output_not_the_data(kind, closed, data, output):
    cell = latch(kind)
    state = cell.kind.leakage(cell, {"CLK": closed, "D": data, "Q": output})
    assert state.storage == {"N_M6_d": output, "N_M3_d": 1 - output}
    assert state.holding == ("N_M6_d", "N_M3_d")
    assert (state.inputs, state.output, state.level) == ({"CLK": closed, "D": data}, "Q", output)


@pytest.mark.parametrize("kind, open_level", [("latch_high", 1), ("latch_low", 0)])
def test_open_latch_has_no_holding_latch(kind, open_level):
    cell = latch(kind)
    state = cell.kind.leakage(cell, {"CLK": open_level, "D": 1, "Q": 1})
    assert state.storage == {"N_M6_d": 1, "N_M3_d": 0}
    assert state.holding == ()


# refusals

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("check, offset, reference, message", [
    ("low_pulse", 30.0, REFERENCE, "{kind} has no low_pulse check"),
    ("recovery", 0.0, REFERENCE, "unknown constraint check 'recovery'"),
    ("hold", 10.0, None, "a hold run needs a reference"),
    ("pulse_reference", 0.0, REFERENCE, "a pulse_reference run needs no reference"),
    ("setup", 250.5, REFERENCE, r"setup offset 250.5 ps lies outside the deck's \+/-250 ps"),
])
def test_constraint_refuses(kind, check, offset, reference, message):
    cell = latch(kind)
    with pytest.raises(CellError, match=f"{NAMES[kind]}: {message.format(kind=kind)}"):
        cell.kind.constraint(cell, LEVELS, check, 1, 40.0, 40.0, LOAD_FF, offset, reference)


# setup

def points(*pairs):
    return [(pytest.approx(time, abs=1e-9), pytest.approx(volts, abs=1e-9)) for time, volts in pairs]


def test_setup_point_by_hand():
    _, stimulus, wave, measures = constraint("latch_high", "setup", 1, 10.0)

    # hand timeline, settling for a ramp plus 100 ps and 20 ps a fF, and one prior cycle as long as two writes
    vdd = 0.7
    write_ramp, ramp = 20.0 / 0.8, 40.0 / 0.8
    ample = 150.0 + ramp + ramp
    opening = 10.0 + 50.0
    written = opening + write_ramp + (write_ramp + 100.0 + 20.0 * LOAD_FF)
    cycle = 2 * (written - opening)
    reopening = opening + cycle
    closing = written + cycle + 50.0 + ample + ramp + ramp / 2
    data_edge = closing - 10.0
    stop = closing + (ramp + 100.0 + 20.0 * LOAD_FF) + ramp
    assert (opening, written, reopening, closing, data_edge, stop) == pytest.approx(
        (60.0, 267.6, 475.2, 1057.8, 1047.8, 1315.4))

    assert wave["clk"] == points((0, 0), (opening, 0), (opening + write_ramp, vdd), (written, vdd),
                                 (written + write_ramp, 0), (reopening, 0), (reopening + write_ramp, vdd),
                                 (closing - ramp / 2, vdd), (closing + ramp / 2, 0), (stop, 0))
    assert wave["d"] == points((0, 0), (data_edge - ramp / 2, 0), (data_edge + ramp / 2, vdd), (stop, vdd))
    [data_middle], [_, closing_middle] = crossings(wave["d"], 0.35, "rise"), crossings(wave["clk"], 0.35, "fall")
    assert closing_middle - data_middle == pytest.approx(10.0, abs=1e-9)

    # data-to-output delay from just before the D ramp
    before = data_edge - ramp / 2 - 1.0
    assert measures["delay"] == (f".meas tran delay trig v(d) val=0.35 td={before:.4f}p rise=1 "
                                 f"targ v(q) val=0.35 td={before:.4f}p rise=1")
    assert measures["level_before"] == f".meas tran level_before find v(q) at={before:.4f}p"
    assert stimulus.levels == {"level_before": "low"}
    assert stimulus.optional == ["delay"]


def first_rise(time, volts, level, after):
    for i in range(1, len(time)):
        if time[i - 1] >= after and volts[i - 1] < level <= volts[i]:
            return time[i - 1] + (time[i] - time[i - 1]) * (level - volts[i - 1]) / (volts[i] - volts[i - 1])
    raise AssertionError(f"no rise through {level} V after {after:g} s")


def test_setup_point_delay_matches_its_waveform(tmp_path):
    setup = Setup(CONFIG, tmp_path / "build", workers=1)
    assert setup.levels == LEVELS
    cell = setup.cell((NAMES["latch_high"], "latch_high", STORAGE))
    deck = probes.constraint_deck(setup, cell, probes.Point("setup", 1, 40.0, 40.0, LOAD_FF), {}, 10.0, REFERENCE)

    # dump the waveform from the same run that prints the measures
    wave = tmp_path / "wave.txt"
    dump = f"\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata {wave} v(d) v(q)\n"
    text = deck.text.replace("\nrun\n", dump, 1)
    assert text != deck.text
    measures = setup.runner.run([dataclasses.replace(deck, text=text)])[0]

    line = next(line for line in deck.text.splitlines() if line.startswith(".meas tran delay"))
    assert word_value(line, "td") == 1021.8
    time, data, output = np.loadtxt(wave, skiprows=1, unpack=True)
    delay = first_rise(time, output, 0.35, 1021.8e-12) - first_rise(time, data, 0.35, 1021.8e-12)
    assert measures["delay"] * 1e12 == pytest.approx(delay * 1e12, abs=0.5)
    assert measures["level_end"] > 0.9 * LEVELS.vdd


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("offset", [-20.0, 10.0, 35.0])
def test_setup_moves_the_data_edge_against_the_closing_edge(kind, captured, offset):
    _, _, wave, measures = constraint(kind, "setup", captured, offset)
    [_, opening], [_, closing] = crossings(wave["clk"], 0.35, "rise"), crossings(wave["clk"], 0.35, "fall")
    edge = "rise" if captured else "fall"
    assert crossings(wave["d"], 0.35, edge) == [pytest.approx(closing - offset, abs=1e-3)]
    assert opening < word_value(measures["delay"], "td") < closing - offset
    assert re.search(rf"trig v\(d\) \S+ \S+ {edge}=1 targ v\(q\) \S+ \S+ {edge}=1", measures["delay"])


# hold and the enabling pulse

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("offset", [-15.0, 12.0])
def test_hold_returns_the_old_value_after_the_closing_edge(kind, captured, offset):
    _, stimulus, wave, measures = constraint(kind, "hold", captured, offset)
    [_, opening], [_, closing] = crossings(wave["clk"], 0.35, "rise"), crossings(wave["clk"], 0.35, "fall")
    arrive, leave = ("rise", "fall") if captured else ("fall", "rise")
    [arrival] = crossings(wave["d"], 0.35, arrive)
    assert opening < arrival < closing
    assert crossings(wave["d"], 0.35, leave) == [pytest.approx(closing + offset, abs=1e-3)]
    assert wave["d"][-1][1] == LEVELS.vdd * (1 - captured)

    # excursion from the settled arrival to the end
    line = measures["excursion"]
    assert line.split()[3] == ("min" if captured else "max")
    assert word_value(line, "from") == pytest.approx(arrival + 1.1 * 40.0 + 2 * 30.0, abs=1e-3)
    assert word_value(line, "from") < closing
    assert word_value(line, "to") == pytest.approx(stimulus.stop_ps, abs=1e-3)
    assert stimulus.stop_ps > closing + offset + 40.0 / 0.8


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("width", [15.0, 140.0])
def test_high_pulse_opens_the_latch_for_the_width(kind, captured, width):
    cell, _, wave, measures = constraint(kind, "high_pulse", captured, width, data_slew=20.0)
    rises, falls = crossings(wave["clk"], 0.35, "rise"), crossings(wave["clk"], 0.35, "fall")
    assert len(rises) == len(falls) == 2
    assert falls[1] - rises[1] == pytest.approx(width, abs=1e-3)

    # d changes while the latch is closed
    [edge] = crossings(wave["d"], 0.35, "rise" if captured else "fall")
    assert falls[0] < edge < rises[1]

    # delay from the opening edge
    line = measures["delay"]
    clock_edge = "fall" if kind == "latch_low" else "rise"
    output = "rise" if captured else "fall"
    assert re.search(rf"trig v\(clk\) val=0.35 td=\S+ {clock_edge}=1 targ v\(q\) val=0.35 td=\S+ {output}=1", line)
    assert falls[0] < word_value(line, "td") < rises[1]
    assert cell.kind.reference_check("high_pulse") == "pulse_reference"


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("captured", [0, 1])
def test_pulse_reference_keeps_the_latch_open(kind, captured):
    _, stimulus, wave, measures = constraint(kind, "pulse_reference", captured, 0.0, data_slew=20.0)
    rises, falls = crossings(wave["clk"], 0.35, "rise"), crossings(wave["clk"], 0.35, "fall")
    assert len(rises) == 2 and len(falls) == 1
    assert all(volts == LEVELS.vdd for time, volts in wave["clk"] if time > rises[1])
    assert word_value(measures["delay"], "td") < rises[1] < word_value(measures["level_end"], "at")
    assert "transition" in stimulus.expected and stimulus.optional == []


# prior cycles

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("check", ["setup", "hold", "reference"])
@pytest.mark.parametrize("cycles", [1, 2])
def test_latch_closes_on_the_old_value_before_the_tested_edge(kind, check, cycles):
    cell = latch(kind)
    cell.kind.prior_cycles = cycles
    try:
        reference = None if check == "reference" else REFERENCE
        stimulus = cell.kind.constraint(cell, LEVELS, check, 1, 40.0, 40.0, LOAD_FF, 10.0, reference)
    finally:
        cell.kind.prior_cycles = 1
    wave = waves(cell, stimulus)
    rises, falls = crossings(wave["clk"], 0.35, "rise"), crossings(wave["clk"], 0.35, "fall")
    assert len(rises) == len(falls) == cycles + 1

    # d holds the old value through every prior closing edge and moves only in the last opening
    [arrival] = crossings(wave["d"], 0.35, "rise")
    assert falls[cycles - 1] < rises[cycles] < arrival < falls[cycles]
    assert all(volts == 0.0 for time, volts in wave["d"] if time <= falls[cycles - 1])


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("cycles", [0, -1, 1.0, None])
def test_latch_deck_without_a_prior_cycle_is_refused(kind, cycles):
    cell = latch(kind)
    cell.kind.prior_cycles = cycles
    try:
        with pytest.raises(CellError, match="a latch deck needs at least one clock cycle before the tested edge"):
            cell.kind.constraint(cell, LEVELS, "setup", 1, 40.0, 40.0, LOAD_FF, 10.0, REFERENCE)
    finally:
        cell.kind.prior_cycles = 1


@pytest.mark.parametrize("kind", KINDS)
def test_pulse_deck_keeps_its_write_as_the_prior_cycle(kind):
    cell = latch(kind)
    cell.kind.prior_cycles = 2
    try:
        stimulus = cell.kind.constraint(cell, LEVELS, "high_pulse", 1, 20.0, 40.0, LOAD_FF, 30.0, REFERENCE)
    finally:
        cell.kind.prior_cycles = 1
    assert stimulus.sources == cell.kind.constraint(cell, LEVELS, "high_pulse", 1, 20.0, 40.0, LOAD_FF, 30.0,
                                                    REFERENCE).sources
