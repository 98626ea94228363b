import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from vestat import cells, char, decks, probes
from vestat.cells import CLASSES, CellError, FlipFlop, Levels, Reference, read_cell_list
from vestat.logic import Function
from vestat.ngspice import RunError

from test_cells import crossings, parse_measures, parse_pwl, value_at, word_value

NAME = "SDFHx1_ASAP7_75t_R"
PORTS = ["VSS", "VDD", "CLK", "SE", "D", "SI", "QN"]
STORAGE = "storage=N_M9_d,N_M6_d,N_M10_d,N_M13_d"
LINE = f"{NAME} scan_flip_flop_rising {STORAGE}"
LEVELS = Levels(0.7, 50.0, 10.0, 90.0, 20.0)
VDD = LEVELS.vdd
REFERENCE = Reference(40.0, 30.0)
LOAD_FF = 2.88
NEXT_STATE = Function("(D & !SE) | (SI & SE)")
KIND = CLASSES["scan_flip_flop_rising"]


def scan():
    return KIND.build(NAME, PORTS, [], STORAGE)


def split_sources(stimulus):
    """The piecewise-linear waves and the constant levels of a stimulus, by node."""
    waves, constants = {}, {}
    for source in stimulus.sources:
        if "pwl(" in source:
            node, points = parse_pwl(source)
            waves[node] = points
        else:
            match = re.fullmatch(r"v(\w+) (\w+) 0 (\S+)", source)
            assert match and match.group(1) == match.group(2), source
            constants[match.group(2)] = float(match.group(3))
    assert len(waves) + len(constants) == len(stimulus.sources), stimulus.sources
    return waves, constants


def level_of(volts):
    assert volts in (0.0, VDD), volts
    return int(volts == VDD)


# build

def test_build_from_the_cell_list_line(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text(LINE + "\n")
    [entry] = read_cell_list(path)
    assert entry == (NAME, "scan_flip_flop_rising", STORAGE)

    cell = cells.build_cell(entry, SimpleNamespace(ports=PORTS, devices=[]))
    assert cell.kind is KIND
    assert (cell.inputs, cell.outputs, cell.functions, cell.clock) == (["CLK", "D", "SE", "SI"], ["QN"],
                                                                       {"QN": "IQN"}, "CLK")
    assert cell.arcs == [cells.Arc("CLK", "QN", "rising_edge", "non_unate")]
    assert cell.ff == {"variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "(D & !SE) | (SI & SE)"}
    assert cell.storage == ["N_M9_d", "N_M6_d", "N_M10_d", "N_M13_d"]


def test_test_cell_names_the_scan_pins():
    test_cell = scan().test_cell
    assert test_cell["ff"] == {"variables": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D"}
    assert test_cell["pins"] == [("CLK", "input", None), ("D", "input", None), ("SE", "input", "test_scan_enable"),
                                 ("SI", "input", "test_scan_in"), ("QN", "output", "test_scan_out_inverted")]
    assert test_cell["functions"] == {"QN": "IQN"}


@pytest.mark.parametrize("spec", ["", "storage=N_M9_d,N_M6_d,N_M10_d", "QN=IQN"])
def test_build_needs_four_storage_nodes(spec):
    with pytest.raises(CellError, match=f"{NAME}: scan_flip_flop_rising needs storage=MASTER,MASTER_BAR"):
        KIND.build(NAME, PORTS, [], spec)


@pytest.mark.parametrize("missing", ["CLK", "SE", "SI", "QN"])
def test_build_needs_every_port(missing):
    ports = [port for port in PORTS if port != missing]
    with pytest.raises(CellError, match=f"{NAME}: scan_flip_flop_rising needs port {missing}"):
        KIND.build(NAME, ports, [], STORAGE)


# constraint arcs and side states

def test_constraint_arcs_give_the_pin_level_on_the_clock_edge():
    setup = {"rise_constraint": 1, "fall_constraint": 0}
    hold = {"rise_constraint": 0, "fall_constraint": 1}
    assert KIND.constraint_arcs == [
        ("D", "setup_rising", "setup", setup), ("D", "hold_rising", "hold", hold),
        ("SE", "setup_rising", "setup", setup), ("SE", "hold_rising", "hold", hold),
        ("SI", "setup_rising", "setup", setup), ("SI", "hold_rising", "hold", hold),
    ]
    assert KIND.pulse_checks == {"rise_constraint": "high_pulse", "fall_constraint": "low_pulse"}


@pytest.mark.parametrize("pin, level, expected", [
    ("D", 0, [({"SE": 0, "SI": 1}, 0)]),
    ("D", 1, [({"SE": 0, "SI": 0}, 1)]),
    ("SI", 0, [({"SE": 1, "D": 1}, 0)]),
    ("SI", 1, [({"SE": 1, "D": 0}, 1)]),
    ("SE", 0, [({"D": 0, "SI": 1}, 0), ({"D": 1, "SI": 0}, 1)]),
    ("SE", 1, [({"D": 0, "SI": 1}, 1), ({"D": 1, "SI": 0}, 0)]),
])
def test_variants(pin, level, expected):
    found = KIND.variants(pin, level)
    assert found == expected

    # each stores what next_state gives with the pin at its level
    for side, captured in found:
        assert captured == int(NEXT_STATE({**side, pin: level}))


@pytest.mark.parametrize("level", [0, 1])
def test_variants_hold_the_unselected_input_at_the_old_value(level):
    [(data_side, _)] = KIND.variants("D", level)
    [(scan_side, _)] = KIND.variants("SI", level)
    assert (data_side["SE"], data_side["SI"]) == (0, 1 - level)
    assert (scan_side["SE"], scan_side["D"]) == (1, 1 - level)
    assert all(side["D"] != side["SI"] for side, _ in KIND.variants("SE", level))


@pytest.mark.parametrize("pin", ["CLK", "QN", "ENA"])
def test_variants_of_an_unknown_pin(pin):
    with pytest.raises(CellError, match=f"scan_flip_flop_rising has no constrained pin {pin}"):
        KIND.variants(pin, 1)


# constraint stimuli

def scan_constraint(check, pin, level, variant, offset):
    cell = scan()
    side, captured = KIND.variants(pin, level)[variant]
    stimulus = KIND.constraint(cell, LEVELS, check, captured, 40.0, 40.0, LOAD_FF, offset, REFERENCE, pin=pin,
                               side=side, level=level)
    waves, constants = split_sources(stimulus)
    measures = parse_measures(stimulus.measures)
    assert sorted(measures) == sorted(stimulus.expected)
    return side, captured, stimulus, waves, constants, measures


def clock_edges(waves, measures):
    """The write edge and the tested edge, the one the delay measure triggers on."""
    write, capture = crossings(waves["clk"], LEVELS.delay, "rise")
    assert word_value(measures["delay"], "td") < capture
    assert re.search(r"trig v\(clk\) val=0.35 td=\S+ rise=1 targ v\(qn\)", measures["delay"])
    return write, capture


def written(waves, constants, write):
    state = {node.upper(): level_of(value) for node, value in constants.items()}
    for node, points in waves.items():
        if node != "clk":
            state[node.upper()] = level_of(value_at(points, write))
    return int(NEXT_STATE(state))


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("variant", [0, 1])
@pytest.mark.parametrize("offset", [-20.0, 10.0, 35.0])
def test_scan_enable_setup(level, variant, offset):
    side, captured, stimulus, waves, constants, measures = scan_constraint("setup", "SE", level, variant, offset)
    assert sorted(waves) == ["clk", "se"]
    assert constants == {"d": VDD * side["D"], "si": VDD * side["SI"]}
    write, capture = clock_edges(waves, measures)

    # se moves once, from the inverse of its level to its level
    enable = waves["se"]
    arrive, leave = ("rise", "fall") if level else ("fall", "rise")
    assert (enable[0][1], enable[-1][1]) == (VDD * (1 - level), VDD * level)
    assert crossings(enable, LEVELS.delay, arrive) == [pytest.approx(capture - offset, abs=1e-3)]
    assert crossings(enable, LEVELS.delay, leave) == []

    # the old se selects the input that writes the inverse
    assert value_at(enable, write) == VDD * (1 - level)
    assert written(waves, constants, write) == 1 - captured
    output = "fall" if captured else "rise"
    assert f"{output}=1" in measures["delay"].split("targ")[1]
    assert stimulus.levels == {"level_before": "high" if captured else "low"}


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("offset", [-5.0, 12.0])
def test_scan_in_hold(level, offset):
    _, captured, stimulus, waves, constants, measures = scan_constraint("hold", "SI", level, 0, offset)
    assert captured == level
    assert sorted(waves) == ["clk", "si"]
    assert constants == {"d": VDD * (1 - level), "se": VDD}
    write, capture = clock_edges(waves, measures)

    # si arrives at its level long before the edge and returns to the old value after it
    scan_in = waves["si"]
    arrive, leave = ("rise", "fall") if level else ("fall", "rise")
    [arrival] = crossings(scan_in, LEVELS.delay, arrive)
    assert write < arrival < capture - 150.0
    assert crossings(scan_in, LEVELS.delay, leave) == [pytest.approx(capture + offset, abs=1e-3)]
    assert (scan_in[0][1], scan_in[-1][1]) == (VDD * (1 - level), VDD * (1 - level))
    assert written(waves, constants, write) == 1 - captured

    # excursion after the reference output edge
    settled = capture + 1.1 * REFERENCE.delay_ps + 2 * REFERENCE.transition_ps
    assert word_value(measures["excursion"], "from") == pytest.approx(settled, abs=1e-3)
    assert word_value(measures["excursion"], "to") == pytest.approx(stimulus.stop_ps, abs=1e-3)


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("check, offset", [("setup", 10.0), ("hold", 12.0)])
def test_data_constraint_under_its_side_state(level, check, offset):
    _, captured, _, waves, constants, measures = scan_constraint(check, "D", level, 0, offset)
    assert sorted(waves) == ["clk", "d"]
    assert constants == {"se": 0.0, "si": VDD * (1 - level)}
    write, _ = clock_edges(waves, measures)
    assert written(waves, constants, write) == 1 - captured


@pytest.mark.parametrize("pin", ["SE", "SI"])
def test_hold_refusal_names_the_constrained_pin(pin):
    cell = scan()
    side, captured = KIND.variants(pin, 1)[0]
    with pytest.raises(CellError, match=f"{NAME}: a hold offset of -200 ps leaves {pin} no pulse"):
        KIND.constraint(cell, LEVELS, "hold", captured, 40.0, 40.0, LOAD_FF, -200.0, REFERENCE, pin=pin, side=side,
                        level=1)


def flip_flop():
    return CLASSES["flip_flop_rising"].build("DFFHQNx1_ASAP7_75t_R", ["VSS", "VDD", "CLK", "D", "QN"], [],
                                             "storage=N_M6_d,N_M3_d,N_M7_d,N_M10_d")


@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("check, offset", [("reference", 0.0), ("setup", -20.0), ("setup", 35.0), ("hold", -5.0),
                                           ("hold", 12.0), ("high_pulse", 15.0), ("low_pulse", 140.0)])
def test_plain_flip_flop_stimulus_is_unchanged_by_the_pin(captured, check, offset):
    cell = flip_flop()
    reference = None if check == "reference" else REFERENCE
    arguments = (cell, LEVELS, check, captured, 40.0, 20.0, LOAD_FF, offset, reference)
    plain = FlipFlop.constraint(cell.kind, *arguments)
    assert FlipFlop.constraint(cell.kind, *arguments, pin="D") == plain
    assert [source.split()[0] for source in plain.sources] == ["vclk", "vd"]


# clock-to-output, pulses and capacitance

def test_edge_drives_scan_enable_and_scan_in_low():
    cell = scan()
    stimulus = KIND.edge(cell, cell.arcs[0], LEVELS, 20.0, LOAD_FF)
    waves, constants = split_sources(stimulus)
    assert sorted(waves) == ["clk", "d"]
    assert constants == {"se": 0.0, "si": 0.0}


@pytest.mark.parametrize("check", ["high_pulse", "low_pulse"])
@pytest.mark.parametrize("captured", [0, 1])
def test_pulse_checks_drive_scan_enable_and_scan_in_low(check, captured):
    cell = scan()
    stimulus = KIND.constraint(cell, LEVELS, check, captured, 20.0, 40.0, LOAD_FF, 30.0, REFERENCE)
    waves, constants = split_sources(stimulus)
    assert sorted(waves) == ["clk", "d"]
    assert constants == {"se": 0.0, "si": 0.0}
    assert (waves["d"][0][1], waves["d"][-1][1]) == (VDD * (1 - captured), VDD * captured)


@pytest.mark.parametrize("pin, others", [
    ("CLK", {"d": 0.0, "se": 0.0, "si": 0.0}),
    ("D", {"clk": 0.0, "se": 0.0, "si": 0.0}),
    ("SE", {"clk": 0.0, "d": 0.0, "si": 0.0}),
    ("SI", {"clk": 0.0, "d": 0.0, "se": VDD}),
])
def test_capacitance_side_state(pin, others):
    cell = scan()
    stimulus = KIND.capacitance(cell, pin, LEVELS, 20.0, LOAD_FF)
    waves, constants = split_sources(stimulus)
    assert sorted(waves) == [pin.lower()]
    assert constants == others
    assert stimulus.expected == ["input_rise", "input_fall"]
    assert all(f"i(v{pin.lower()})" in line for line in stimulus.measures)


# leakage

def test_leakage_states_cover_every_input_and_output():
    states = KIND.leakage_states(scan())
    assert len(states) == 32
    assert {tuple(sorted(state)) for state in states} == {("CLK", "D", "QN", "SE", "SI")}
    assert len({tuple(sorted(state.items())) for state in states}) == 32


def test_when_names_every_pin():
    state = {"CLK": 0, "D": 1, "SE": 1, "SI": 0, "QN": 1}
    assert KIND.when(scan(), state) == "!CLK & D & SE & !SI & QN"


# the selected input differs from the stored value in each of these states
@pytest.mark.parametrize("state", [
    {"CLK": 0, "D": 0, "SE": 1, "SI": 1, "QN": 1},
    {"CLK": 0, "D": 1, "SE": 1, "SI": 0, "QN": 0},
    {"CLK": 0, "D": 1, "SE": 0, "SI": 0, "QN": 1},
    {"CLK": 0, "D": 0, "SE": 0, "SI": 1, "QN": 0},
])
def test_leakage_with_the_clock_low_holds_the_slave(state):
    leak = KIND.leakage(scan(), state)
    stored = 1 - state["QN"]
    selected = state["SI"] if state["SE"] else state["D"]
    assert NEXT_STATE(state) != stored
    assert leak.storage == {"N_M9_d": selected, "N_M6_d": 1 - selected, "N_M10_d": stored, "N_M13_d": state["QN"]}
    assert leak.holding == ("N_M10_d", "N_M13_d")
    assert leak.inputs == {pin: state[pin] for pin in ("CLK", "D", "SE", "SI")}
    assert (leak.output, leak.level) == ("QN", state["QN"])


@pytest.mark.parametrize("state", [
    {"CLK": 1, "D": 1, "SE": 0, "SI": 1, "QN": 1},
    {"CLK": 1, "D": 0, "SE": 1, "SI": 0, "QN": 0},
])
def test_leakage_with_the_clock_high_holds_the_master_at_the_stored_value(state):
    leak = KIND.leakage(scan(), state)
    stored = 1 - state["QN"]
    assert NEXT_STATE(state) != stored
    assert leak.storage == {"N_M9_d": stored, "N_M6_d": state["QN"], "N_M10_d": stored, "N_M13_d": state["QN"]}
    assert leak.holding == ("N_M9_d", "N_M6_d")


def test_leakage_holds_one_latch_in_every_state():
    cell = scan()
    for state in KIND.leakage_states(cell):
        leak = KIND.leakage(cell, state)
        assert leak.holding == (("N_M9_d", "N_M6_d") if state["CLK"] else ("N_M10_d", "N_M13_d")), state
        assert set(leak.storage) == {"N_M9_d", "N_M6_d", "N_M10_d", "N_M13_d"}


# probe points

def test_label_of_a_data_only_point():
    point = probes.Point("setup", 1, 40.0, 20.0, 2.88)
    assert point.label == "setup/capture1/40ps/20ps/2.88fF"


def test_label_of_a_point_with_a_pin_side_and_level():
    point = probes.Point("hold", 0, 40.0, 20.0, 2.88, "SE", (("D", 1), ("SI", 0)), 1)
    assert point.label == "SE1/D1SI0/hold/capture0/40ps/20ps/2.88fF"
    same_level = probes.Point("hold", 0, 40.0, 20.0, 2.88, "SE", (("D", 0), ("SI", 1)))
    assert same_level.label == "SE/D0SI1/hold/capture0/40ps/20ps/2.88fF"


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_point_reference_keeps_pin_side_and_level(check):
    setup = SimpleNamespace(levels=LEVELS)
    point = probes.Point(check, 0, 80.0, 40.0, 2.88, "SE", (("D", 1), ("SI", 0)), 1)
    reference = probes.point_reference(setup, scan(), point)
    assert reference == probes.Point("reference", 0, 20.0, 40.0, 2.88, "SE", (("D", 1), ("SI", 0)), 1)


def test_point_reference_of_a_data_only_point():
    setup = SimpleNamespace(levels=LEVELS)
    reference = probes.point_reference(setup, flip_flop(), probes.Point("hold", 1, 80.0, 40.0, 2.88))
    assert reference == probes.Point("reference", 1, 20.0, 40.0, 2.88)
    assert reference.label == "reference/capture1/20ps/40ps/2.88fF"


# leakage operating point

def test_leakage_operating_point_with_clock_high_and_a_stored_zero(tmp_path):
    # this state failed under KLU on a singular matrix when its latch was forced by .ic
    setup = char.Setup(Path(__file__).resolve().parent.parent / "config" / "local.toml", tmp_path / "build",
                       workers=2)
    cell = setup.cell((NAME, "scan_flip_flop_rising", STORAGE))
    state = {"CLK": 1, "D": 0, "SE": 0, "SI": 0, "QN": 1}
    when = KIND.when(cell, state)
    leak = KIND.leakage(cell, state)
    grounded = dict(zip(decks.GROUNDS, setup.runner.run(char.leakage_decks(setup, cell, when, leak, "storage"))))
    delivered, returned = char.leakage_current(cell, when, leak, grounded)
    assert grounded["vss"]["level_out"] > 0.9 * setup.levels.vdd
    assert abs(delivered - returned) <= char.BALANCE_LIMIT * returned
