import os
import re
from pathlib import Path

import pytest

from vestat import cells, netlist
from vestat.cells import Arc, CellError, Combinational, FlipFlop, Levels, read_cell_list
from vestat.errors import VestatError

KIT_NETLIST = Path(os.path.expandvars("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"))
STORAGE = "storage=N_M6_d,N_M3_d,N_M7_d,N_M10_d"
CHARACTERISATION = {"stimulus_slew_ps": 20.0}
LEVELS = Levels(0.7, 50.0, 10.0, 90.0, 20.0)
SETUP_PS = 150.0


@pytest.fixture(scope="module")
def flat():
    assert KIT_NETLIST.is_file(), f"kit netlist {KIT_NETLIST} is missing"
    subckts = netlist.read_subckts(KIT_NETLIST)
    names = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R",
             "DFFLQNx2_ASAP7_75t_R"]
    return {name: netlist.flatten_cell(subckts, name) for name in names}


def write_list(tmp_path, text):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    return path


def test_read_cell_list(tmp_path):
    path = write_list(tmp_path, "\n".join([
        "# cell class function",
        "INVx1_ASAP7_75t_R combinational Y=!A",
        "",
        "NAND2xp5_ASAP7_75t_R   combinational   Y=!(A&B)   # two inputs",
        f"DFFHQNx1_ASAP7_75t_R flip_flop_rising {STORAGE}",
    ]))
    assert read_cell_list(path) == [
        ("INVx1_ASAP7_75t_R", "combinational", "Y=!A"),
        ("NAND2xp5_ASAP7_75t_R", "combinational", "Y=!(A&B)"),
        ("DFFHQNx1_ASAP7_75t_R", "flip_flop_rising", STORAGE),
    ]


def test_cell_list_unknown_class(tmp_path):
    path = write_list(tmp_path, "INVx1_ASAP7_75t_R combinational Y=!A\nINVx2_ASAP7_75t_R nokit_class Y=!A\n")
    with pytest.raises(CellError, match=r"cells.txt:2: unknown cell class 'nokit_class'"):
        read_cell_list(path)


def test_cell_list_duplicate(tmp_path):
    path = write_list(tmp_path, "INVx1_ASAP7_75t_R combinational Y=!A\nINVx1_ASAP7_75t_R combinational Y=!A\n")
    with pytest.raises(CellError, match="cells.txt: a cell is listed twice"):
        read_cell_list(path)


@pytest.mark.parametrize("line", [
    "INVx1_ASAP7_75t_R",
    "INVx1_ASAP7_75t_R combinational Y=!A extra",
    "NAND2xp5_ASAP7_75t_R combinational Y=!(A & B)",
])
def test_cell_list_word_count(tmp_path, line):
    path = write_list(tmp_path, "BUFx2_ASAP7_75t_R combinational Y=A\n" + line + "\n")
    with pytest.raises(CellError, match=r"cells.txt:2: expected 'CELL CLASS \[OUTPUT=FUNCTION\]'"):
        read_cell_list(path)


@pytest.mark.parametrize("text", ["", "# no cells\n\n   \n"])
def test_cell_list_empty(tmp_path, text):
    with pytest.raises(CellError, match="cells.txt: the cell list is empty"):
        read_cell_list(write_list(tmp_path, text))


def test_cell_list_missing(tmp_path):
    with pytest.raises(CellError, match="nokit.txt: no such cell list"):
        read_cell_list(tmp_path / "nokit.txt")


@pytest.mark.parametrize("name, spec, arcs", [
    ("INVx1_ASAP7_75t_R", "Y=!A", [Arc("A", "Y", "combinational", "negative_unate", {})]),
    ("BUFx2_ASAP7_75t_R", "Y=A", [Arc("A", "Y", "combinational", "positive_unate", {})]),
    ("NAND2xp5_ASAP7_75t_R", "Y=!(A&B)", [Arc("A", "Y", "combinational", "negative_unate", {"B": 1}),
                                          Arc("B", "Y", "combinational", "negative_unate", {"A": 1})]),
])
def test_combinational_build(flat, name, spec, arcs):
    cell = cells.build_cell((name, "combinational", spec), flat[name])
    assert cell.name == name
    assert cell.arcs == arcs
    assert cell.inputs == [arc.related for arc in arcs]
    assert cell.outputs == ["Y"]
    assert cell.functions == {"Y": spec.split("=", 1)[1]}
    assert cell.signal_ports == cell.inputs + ["Y"]
    assert cell.devices == flat[name].devices


@pytest.mark.parametrize("name, spec, message", [
    ("INVx1_ASAP7_75t_R", "Z=!A", "INVx1_ASAP7_75t_R: output Z is not a port of the cell"),
    ("INVx1_ASAP7_75t_R", "VDD=!A", "INVx1_ASAP7_75t_R: output VDD is not a port of the cell"),
    ("INVx1_ASAP7_75t_R", "Y=!B", r"INVx1_ASAP7_75t_R: function !B names \['B'\], which are not inputs"),
    ("INVx1_ASAP7_75t_R", "Y=!Y", r"INVx1_ASAP7_75t_R: function !Y names \['Y'\], which are not inputs"),
    ("NAND2xp5_ASAP7_75t_R", "Y=!B", "NAND2xp5_ASAP7_75t_R: output Y does not depend on A"),
    ("NAND2xp5_ASAP7_75t_R", "!(A&B)", "NAND2xp5_ASAP7_75t_R: a combinational cell needs OUTPUT=FUNCTION"),
    ("BUFx2_ASAP7_75t_R", "", "BUFx2_ASAP7_75t_R: a combinational cell needs OUTPUT=FUNCTION"),
])
def test_combinational_build_fails(flat, name, spec, message):
    with pytest.raises(CellError, match=message):
        cells.build_cell((name, "combinational", spec), flat[name])


def test_combinational_several_side_states():
    with pytest.raises(CellError, match="XOR: arc A to Y has 2 side states"):
        Combinational().build("XOR", ["VSS", "VDD", "A", "B", "Y"], [], "Y=A^B")


def test_combinational_garbled_function(flat):
    with pytest.raises(VestatError, match="function '!\\(A' ends early"):
        cells.build_cell(("INVx1_ASAP7_75t_R", "combinational", "Y=!(A"), flat["INVx1_ASAP7_75t_R"])


def test_flip_flop_build(flat):
    cell = cells.build_cell(("DFFHQNx1_ASAP7_75t_R", "flip_flop_rising", STORAGE), flat["DFFHQNx1_ASAP7_75t_R"])
    assert cell.arcs == [Arc("CLK", "QN", "rising_edge", "non_unate")]
    assert cell.inputs == ["CLK", "D"]
    assert cell.outputs == ["QN"]
    assert cell.clock == "CLK"


@pytest.mark.parametrize("spec", ["QN=!D", "", "storage=N_M6_d,N_M3_d,N_M7_d"])
def test_flip_flop_needs_its_storage_nodes(flat, spec):
    with pytest.raises(CellError, match="DFFHQNx1_ASAP7_75t_R: flip_flop_rising needs storage="):
        cells.build_cell(("DFFHQNx1_ASAP7_75t_R", "flip_flop_rising", spec), flat["DFFHQNx1_ASAP7_75t_R"])


@pytest.mark.parametrize("clock, data, output", [(0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 1, 1)])
def test_flip_flop_leakage_holds_the_state(flat, clock, data, output):
    cell = cells.build_cell(("DFFHQNx1_ASAP7_75t_R", "flip_flop_rising", STORAGE), flat["DFFHQNx1_ASAP7_75t_R"])
    state = cell.kind.leakage(cell, {"CLK": clock, "D": data, "QN": output})
    stored = 1 - output
    master = data if clock == 0 else stored
    assert state.storage == {"N_M6_d": master, "N_M3_d": 1 - master, "N_M7_d": stored, "N_M10_d": output}
    assert state.holding == (("N_M7_d", "N_M10_d") if clock == 0 else ("N_M6_d", "N_M3_d"))
    assert (state.inputs, state.output, state.level) == ({"CLK": clock, "D": data}, "QN", output)


def test_flip_flop_needs_ports():
    with pytest.raises(CellError, match="LATCH: flip_flop_rising needs port QN"):
        FlipFlop("flip_flop_rising", False).build("LATCH", ["VSS", "VDD", "CLK", "D", "Q"], [], STORAGE)


def parse_pwl(source):
    match = re.fullmatch(r"v\w+ (\w+) 0 pwl\((.*)\)", source)
    assert match, source
    words = match.group(2).split()
    assert len(words) % 2 == 0, source
    points = []
    for time, volts in zip(words[::2], words[1::2]):
        assert time.endswith("p"), source
        points.append((float(time[:-1]), float(volts)))
    assert all(a[0] <= b[0] for a, b in zip(points, points[1:])), source
    return match.group(1), points


def value_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"time {time} ps is outside the waveform")


def crossings(points, level, direction):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if direction == "rise" and v0 < level <= v1 or direction == "fall" and v0 > level >= v1:
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def ramps(points):
    return [(t0, t1, v1 > v0) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def parse_measures(measures):
    parsed = {}
    for line in measures:
        words = line.split()
        assert words[:2] == [".meas", "tran"], line
        parsed[words[2]] = line
    return parsed


def word_value(line, key, occurrence=0):
    values = re.findall(rf"\b{key}=(\S+)", line)
    assert len(values) > occurrence, line
    return float(values[occurrence].rstrip("p"))


@pytest.fixture
def flip_flop(flat):
    return cells.build_cell(("DFFHQNx1_ASAP7_75t_R", "flip_flop_rising", STORAGE), flat["DFFHQNx1_ASAP7_75t_R"])


POINTS = [(5.0, 0.5), (20.0, 2.88), (56.5685, 8.14587), (226.274, 32.5835)]


def flip_flop_waves(cell, slew, load):
    stimulus = cell.kind.edge(cell, cell.arcs[0], LEVELS, slew, load)
    waves = dict(parse_pwl(source) for source in stimulus.sources)
    assert sorted(waves) == ["clk", "d"]
    clock_edges = crossings(waves["clk"], LEVELS.delay, "rise")
    assert len(clock_edges) == 3, "a write edge and two measured edges"
    return stimulus, waves, clock_edges


@pytest.mark.parametrize("slew, load", POINTS)
def test_flip_flop_edge_triggers(flip_flop, slew, load):
    stimulus, waves, clock_edges = flip_flop_waves(flip_flop, slew, load)
    measures = parse_measures(stimulus.measures)
    assert sorted(measures) == sorted(stimulus.expected)
    rising = [(t0, t1) for t0, t1, up in ramps(waves["clk"]) if up]

    for name, edge in (("cell_fall", 1), ("cell_rise", 2)):
        line = measures[name]
        assert re.search(r"trig v\(clk\) val=\S+ td=\S+ rise=1 targ v\(qn\)", line), line
        threshold = word_value(line, "val")
        start = word_value(line, "td")
        assert threshold == pytest.approx(LEVELS.delay)
        trigger = next(t for t in crossings(waves["clk"], threshold, "rise") if t >= start)
        assert trigger == pytest.approx(clock_edges[edge], abs=1e-3)
        assert rising[edge][0] == pytest.approx(start, abs=1e-3)
        assert rising[edge][1] - rising[edge][0] == pytest.approx(slew / 0.8, abs=1e-3)

    # output edges follow the captured data
    assert "fall=1" in measures["cell_fall"].split("targ")[1]
    assert "rise=1" in measures["cell_rise"].split("targ")[1]


@pytest.mark.parametrize("slew, load", POINTS)
def test_flip_flop_levels_before_edges(flip_flop, slew, load):
    stimulus, waves, clock_edges = flip_flop_waves(flip_flop, slew, load)
    measures = parse_measures(stimulus.measures)
    assert stimulus.levels == {"level_fall": "high", "level_rise": "low"}

    # data captured by each clock edge sets qn to its inverse
    captured = [value_at(waves["d"], time) for time in clock_edges]
    assert captured == [0.0, LEVELS.vdd, 0.0]
    for name, edge in (("level_fall", 1), ("level_rise", 2)):
        at = word_value(measures[name], "at")
        assert clock_edges[edge - 1] < at < clock_edges[edge]
        state = "high" if captured[edge - 1] == 0.0 else "low"
        assert stimulus.levels[name] == state


@pytest.mark.parametrize("slew, load", POINTS)
@pytest.mark.parametrize("edge", [1, 2])
def test_flip_flop_data_setup(flip_flop, slew, load, edge):
    stimulus, waves, clock_edges = flip_flop_waves(flip_flop, slew, load)
    clock_rises = [t0 for t0, t1, up in ramps(waves["clk"]) if up]
    data_ramps = ramps(waves["d"])
    assert len(data_ramps) == 2

    # clock low through every data ramp
    for t0, t1, _ in data_ramps:
        assert value_at(waves["clk"], t0) == 0.0 and value_at(waves["clk"], t1) == 0.0
        assert all(volts == 0.0 for time, volts in waves["clk"] if t0 <= time <= t1)

    t0, t1, _ = data_ramps[edge - 1]
    assert clock_rises[edge - 1] < t0
    assert clock_rises[edge] - t1 >= SETUP_PS - 1e-3


@pytest.mark.parametrize("slew", [5.0, 20.0, 226.274])
def test_ramp(slew):
    assert LEVELS.ramp(slew) == pytest.approx(slew / 0.8, rel=1e-12)


def test_levels():
    assert LEVELS.delay == pytest.approx(0.35)
    assert LEVELS.slew_low == pytest.approx(0.07)
    assert LEVELS.slew_high == pytest.approx(0.63)


def header(**changes):
    values = {"nom_voltage": 0.7, "slew_derate_from_library": 1.0}
    for edge in ("rise", "fall"):
        values[f"input_threshold_pct_{edge}"] = 50.0
        values[f"output_threshold_pct_{edge}"] = 50.0
        values[f"slew_lower_threshold_pct_{edge}"] = 10.0
        values[f"slew_upper_threshold_pct_{edge}"] = 90.0
    values.update(changes)
    return values


def test_levels_from_header():
    assert Levels.from_header(header(), CHARACTERISATION) == LEVELS


@pytest.mark.parametrize("changes, message", [
    ({"input_threshold_pct_rise": 49.0}, "different input and output thresholds"),
    ({"output_threshold_pct_fall": 51.0}, "different input and output thresholds"),
    ({"slew_lower_threshold_pct_fall": 20.0}, "different slew thresholds for rise and fall"),
    ({"slew_upper_threshold_pct_rise": 80.0}, "different slew thresholds for rise and fall"),
    ({"slew_derate_from_library": 0.5}, "a slew derate other than 1"),
])
def test_levels_from_header_fails(changes, message):
    with pytest.raises(CellError, match=message):
        Levels.from_header(header(**changes), CHARACTERISATION)


def test_errors_are_vestat_errors():
    assert issubclass(CellError, VestatError)


REFERENCE = cells.Reference(40.0, 30.0)
LOAD_FF = 2.88
SLEWS = [(20.0, 20.0), (320.0, 80.0)]
CHECK_OFFSETS = [("reference", 0.0), ("setup", -20.0), ("setup", 0.0), ("setup", 35.0), ("hold", -5.0),
                 ("hold", 12.0), ("high_pulse", 15.0), ("high_pulse", 140.0), ("low_pulse", 15.0),
                 ("low_pulse", 140.0)]


def constraint_waves(cell, check, captured, slews, offset):
    reference = None if check == "reference" else REFERENCE
    stimulus = cell.kind.constraint(cell, LEVELS, check, captured, *slews, LOAD_FF, offset, reference)
    waves = dict(parse_pwl(source) for source in stimulus.sources)
    assert sorted(waves) == ["clk", "d"]
    for points in waves.values():
        assert points[-1][0] == pytest.approx(stimulus.stop_ps, abs=1e-3)
    measures = parse_measures(stimulus.measures)
    assert sorted(measures) == sorted(stimulus.expected)
    return stimulus, waves, measures


def capture_edge(waves, measures):
    line = measures["delay"]
    assert re.search(r"trig v\(clk\) val=\S+ td=\S+ rise=1 targ v\(qn\)", line), line
    assert word_value(line, "val") == pytest.approx(LEVELS.delay)
    start = word_value(line, "td")
    return next(t for t in crossings(waves["clk"], LEVELS.delay, "rise") if t > start)


@pytest.mark.parametrize("slews", SLEWS)
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("check, offset", CHECK_OFFSETS)
def test_constraint_writes_then_captures(flip_flop, check, offset, captured, slews):
    stimulus, waves, measures = constraint_waves(flip_flop, check, captured, slews, offset)
    clock, data = waves["clk"], waves["d"]
    write, capture = crossings(clock, LEVELS.delay, "rise")
    assert capture_edge(waves, measures) == pytest.approx(capture, abs=1e-3)

    # d holds the inverse through the write edge
    write_end = next(t1 for t0, t1, up in ramps(clock) if up)
    assert data[0][1] == LEVELS.vdd * (1 - captured)
    assert ramps(data)[0][0] > write_end

    # output checks
    before = word_value(measures["level_before"], "at")
    assert write_end < before < capture
    assert value_at(clock, before) == (LEVELS.vdd if check == "low_pulse" else 0.0)
    assert word_value(measures["level_end"], "at") == pytest.approx(stimulus.stop_ps - 1.0)
    output = "fall" if captured else "rise"
    assert f"{output}=1" in measures["delay"].split("targ")[1]
    assert stimulus.optional == ([] if check == "reference" else ["delay"])


@pytest.mark.parametrize("slews", SLEWS)
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("offset", [-20.0, 0.0, 35.0])
def test_constraint_setup_moves_the_data_edge(flip_flop, offset, captured, slews):
    _, waves, measures = constraint_waves(flip_flop, "setup", captured, slews, offset)
    capture = capture_edge(waves, measures)
    arrive, leave = ("rise", "fall") if captured else ("fall", "rise")
    assert crossings(waves["d"], LEVELS.delay, arrive) == [pytest.approx(capture - offset, abs=1e-3)]
    assert crossings(waves["d"], LEVELS.delay, leave) == []
    [(t0, t1, _)] = ramps(waves["d"])
    assert t1 - t0 == pytest.approx(LEVELS.ramp(slews[0]), abs=1e-3)


@pytest.mark.parametrize("slews", SLEWS)
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("offset", [-5.0, 12.0])
def test_constraint_hold_returns_the_old_value(flip_flop, offset, captured, slews):
    stimulus, waves, measures = constraint_waves(flip_flop, "hold", captured, slews, offset)
    capture = capture_edge(waves, measures)
    clock_start = next(t0 for t0, t1, up in ramps(waves["clk"]) if up and t0 < capture < t1)
    arrive, leave = ("rise", "fall") if captured else ("fall", "rise")
    [(_, arrived, _), _] = ramps(waves["d"])
    assert clock_start - arrived >= SETUP_PS - 1e-3
    assert len(crossings(waves["d"], LEVELS.delay, arrive)) == 1
    assert crossings(waves["d"], LEVELS.delay, leave) == [pytest.approx(capture + offset, abs=1e-3)]
    assert waves["d"][-1][1] == LEVELS.vdd * (1 - captured)

    # excursion after the reference output edge
    line = measures["excursion"]
    assert line.split()[3] == ("max" if captured else "min")
    settled = capture + 1.1 * REFERENCE.delay_ps + 2 * REFERENCE.transition_ps
    assert word_value(line, "from") == pytest.approx(settled, abs=1e-3)
    assert word_value(line, "to") == pytest.approx(stimulus.stop_ps, abs=1e-3)


@pytest.mark.parametrize("slews", SLEWS)
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("check", ["high_pulse", "low_pulse"])
@pytest.mark.parametrize("width", [15.0, 140.0])
def test_constraint_pulse_width(flip_flop, check, width, captured, slews):
    _, waves, measures = constraint_waves(flip_flop, check, captured, slews, width)
    clock = waves["clk"]
    capture = capture_edge(waves, measures)
    fall = crossings(clock, LEVELS.delay, "fall")[-1]
    start, end = (capture, fall) if check == "high_pulse" else (fall, capture)
    assert end - start == pytest.approx(width, abs=1e-3)

    # a narrow pulse turns back before the rail at the ramp's slope
    ramp = LEVELS.ramp(slews[1])
    inside = [volts for time, volts in clock if start < time < end]
    extreme = max(inside) if check == "high_pulse" else min(inside)
    rail = LEVELS.vdd if check == "high_pulse" else 0.0
    assert (extreme != rail) == (width < ramp)
    for (t0, v0), (t1, v1) in zip(clock, clock[1:]):
        if v0 != v1 and start - ramp < t0 < end + ramp:
            assert abs(v1 - v0) / (t1 - t0) == pytest.approx(LEVELS.vdd / ramp, rel=1e-4)


@pytest.mark.parametrize("check, offset", CHECK_OFFSETS)
def test_constraint_pwl_times_increase(flip_flop, check, offset):
    _, waves, _ = constraint_waves(flip_flop, check, 1, SLEWS[0], offset)
    for points in waves.values():
        assert all(a[0] < b[0] for a, b in zip(points, points[1:])), points


@pytest.mark.parametrize("check", cells.FlipFlop.checks)
@pytest.mark.parametrize("captured, level", [(1, "high"), (0, "low")])
def test_constraint_level_before_capture(flip_flop, check, captured, level):
    stimulus, _, _ = constraint_waves(flip_flop, check, captured, SLEWS[0], 20.0)
    assert stimulus.levels == {"level_before": level}


@pytest.mark.parametrize("check, offset, reference, message", [
    ("setup", 200.5, REFERENCE, r"setup offset 200.5 ps lies outside the deck's \+/-200 ps"),
    ("hold", -200.5, REFERENCE, r"hold offset -200.5 ps lies outside the deck's \+/-200 ps"),
    ("high_pulse", 0.0, REFERENCE, "a pulse of 0 ps is not a pulse"),
    ("low_pulse", -10.0, REFERENCE, "a pulse of -10 ps is not a pulse"),
    ("hold", -175.0, REFERENCE, "a hold offset of -175 ps leaves D no pulse to capture"),
    ("recovery", 0.0, REFERENCE, "unknown constraint check 'recovery'"),
    ("reference", 0.0, REFERENCE, "a reference run needs no reference"),
    ("hold", 0.0, None, "a hold run needs a reference"),
])
def test_constraint_refuses(flip_flop, check, offset, reference, message):
    with pytest.raises(CellError, match=f"DFFHQNx1_ASAP7_75t_R: {message}"):
        flip_flop.kind.constraint(flip_flop, LEVELS, check, 1, 20.0, 20.0, LOAD_FF, offset, reference)


# falling flip-flop

FALLING = "DFFLQNx2_ASAP7_75t_R"


@pytest.fixture
def falling_flip_flop(flat):
    return cells.build_cell((FALLING, "flip_flop_falling", STORAGE), flat[FALLING])


def assert_clock_inverted(rising, falling):
    (_, clock), (_, inverse) = parse_pwl(rising.sources[0]), parse_pwl(falling.sources[0])
    assert [time for time, _ in inverse] == [time for time, _ in clock]
    assert [volts for _, volts in inverse] == pytest.approx([LEVELS.vdd - volts for _, volts in clock], abs=1e-6)
    assert inverse[0][1] == LEVELS.vdd
    assert falling.sources[1:] == rising.sources[1:]


def clock_falls(line):
    return re.sub(r"(trig v\(clk\) val=\S+ td=\S+) rise=1", r"\1 fall=1", line)


def test_falling_flip_flop_build(falling_flip_flop):
    kind = falling_flip_flop.kind
    assert falling_flip_flop.arcs == [Arc("CLK", "QN", "falling_edge", "non_unate")]
    assert falling_flip_flop.ff == {"variables": ("IQ", "IQN"), "clocked_on": "!CLK", "next_state": "D"}
    assert kind.constraint_arcs == [
        ("D", "setup_falling", "setup", {"rise_constraint": 1, "fall_constraint": 0}),
        ("D", "hold_falling", "hold", {"rise_constraint": 0, "fall_constraint": 1}),
    ]

    # the tables name CLK's pulses, the checks the effective clock's
    assert kind.pulse_checks == {"rise_constraint": "low_pulse", "fall_constraint": "high_pulse"}
    assert cells.CLASSES["flip_flop_rising"].pulse_checks == {"rise_constraint": "high_pulse",
                                                              "fall_constraint": "low_pulse"}


@pytest.mark.parametrize("slew, load", POINTS)
def test_falling_flip_flop_edge_inverts_the_clock(flip_flop, falling_flip_flop, slew, load):
    rising = flip_flop.kind.edge(flip_flop, flip_flop.arcs[0], LEVELS, slew, load)
    falling = falling_flip_flop.kind.edge(falling_flip_flop, falling_flip_flop.arcs[0], LEVELS, slew, load)
    assert_clock_inverted(rising, falling)

    measures = parse_measures(falling.measures)
    for name in ("cell_rise", "cell_fall"):
        assert re.search(r"trig v\(clk\) val=0.35 td=\S+ fall=1 targ v\(qn\)", measures[name]), measures[name]
    assert falling.measures == [clock_falls(line) for line in rising.measures]
    assert (falling.expected, falling.levels, falling.stop_ps) == (rising.expected, rising.levels, rising.stop_ps)


@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("check, offset", CHECK_OFFSETS)
def test_falling_flip_flop_constraint_inverts_the_clock(flip_flop, falling_flip_flop, check, offset, captured):
    reference = None if check == "reference" else REFERENCE
    rising, falling = (cell.kind.constraint(cell, LEVELS, check, captured, *SLEWS[1], LOAD_FF, offset, reference)
                       for cell in (flip_flop, falling_flip_flop))
    assert_clock_inverted(rising, falling)

    delay = parse_measures(falling.measures)["delay"]
    assert re.search(r"trig v\(clk\) val=0.35 td=\S+ fall=1 targ v\(qn\)", delay), delay
    assert falling.measures == [clock_falls(line) for line in rising.measures]
    assert (falling.expected, falling.levels, falling.optional) == (rising.expected, rising.levels, rising.optional)


@pytest.mark.parametrize("clock, data, output", [(1, 1, 1), (1, 0, 0), (0, 1, 1), (0, 0, 0)])
def test_falling_flip_flop_leakage_opens_the_master_on_a_high_clock(falling_flip_flop, clock, data, output):
    state = falling_flip_flop.kind.leakage(falling_flip_flop, {"CLK": clock, "D": data, "QN": output})
    stored = 1 - output
    assert data != stored
    master = data if clock == 1 else stored
    assert state.storage == {"N_M6_d": master, "N_M3_d": 1 - master, "N_M7_d": stored, "N_M10_d": output}
    assert state.holding == (("N_M7_d", "N_M10_d") if clock == 1 else ("N_M6_d", "N_M3_d"))
    assert (state.inputs, state.level) == ({"CLK": clock, "D": data}, output)


# energy runs

@pytest.fixture
def inverter(flat):
    return cells.build_cell(("INVx1_ASAP7_75t_R", "combinational", "Y=!A"), flat["INVx1_ASAP7_75t_R"])


@pytest.mark.parametrize("slew, load", POINTS)
def test_energy_edge_integrates_each_edge_over_its_energy_window(inverter, slew, load):
    stimulus = inverter.kind.edge(inverter, inverter.arcs[0], LEVELS, slew, load, energy=True)
    measures = parse_measures(stimulus.measures)
    ramp = LEVELS.ramp(slew)
    window = ramp + 3 * (100.0 + 20.0 * load)
    assert stimulus.window_ps == pytest.approx(window)
    assert sorted(measures) == sorted(stimulus.expected) == sorted(cells.ENERGY_MEASURES)

    # the input rises and falls once, each edge a window from the next
    _, wave = parse_pwl(stimulus.sources[0])
    starts = [t0 for t0, t1, _ in ramps(wave)]
    assert starts[0] == pytest.approx(cells.POWER_UP_PS + LEVELS.ramp(20.0) + 3 * (100.0 + 20.0 * load))
    assert starts[1] - starts[0] == pytest.approx(window)
    assert stimulus.stop_ps == pytest.approx(starts[1] + window)

    # an inverter's output falls on the input's rise
    for edge, start in (("fall", starts[0]), ("rise", starts[1])):
        assert word_value(measures[f"supply_{edge}"], "from") == pytest.approx(start)
        assert word_value(measures[f"supply_{edge}"], "to") == pytest.approx(start + window)
        for name in (f"leak_{edge}", f"final_{edge}"):
            assert word_value(measures[name], "from") == pytest.approx(start + window - 20.0)
            assert word_value(measures[name], "to") == pytest.approx(start + window)


def test_delay_edge_carries_no_energy_measure(inverter, flip_flop):
    for cell in (inverter, flip_flop):
        stimulus = cell.kind.edge(cell, cell.arcs[0], LEVELS, 20.0, 2.88)
        assert not [line for line in stimulus.measures if "i(vdd)" in line]
        assert not [name for name in stimulus.expected if name.startswith(("supply", "leak", "final"))]


@pytest.mark.parametrize("slew, load", POINTS)
def test_flip_flop_energy_edge_settles_every_event_before_a_tested_edge(flip_flop, slew, load):
    stimulus = flip_flop.kind.edge(flip_flop, flip_flop.arcs[0], LEVELS, slew, load, energy=True)
    measures = parse_measures(stimulus.measures)
    waves = dict(parse_pwl(source) for source in stimulus.sources)
    clock_rises = [t0 for t0, t1, up in ramps(waves["clk"]) if up]
    window = LEVELS.ramp(slew) + 3 * (100.0 + 20.0 * load)
    assert stimulus.window_ps == pytest.approx(window)

    # the write's window and a data edge's settling without load come before each tested edge
    write_window = LEVELS.ramp(20.0) + 3 * (100.0 + 20.0 * load)
    assert [t0 for t0, t1, up in ramps(waves["clk"]) if not up][0] - clock_rises[0] == pytest.approx(write_window)
    for t0, t1, _ in ramps(waves["d"]):
        following = min(time for time in clock_rises if time > t1)
        assert following - t1 >= LEVELS.ramp(20.0) + 300.0 - 1e-3

    # no clock or data edge inside a tested window
    for edge, rise in (("fall", clock_rises[1]), ("rise", clock_rises[2])):
        assert word_value(measures[f"supply_{edge}"], "from") == pytest.approx(rise)
        end = word_value(measures[f"supply_{edge}"], "to")
        assert end == pytest.approx(rise + window)
        for wave in waves.values():
            assert not [t0 for t0, t1, _ in ramps(wave) if rise < t0 < end]


def test_listed_entries_keep_the_named_cells(tmp_path):
    path = write_list(tmp_path, "INVx1_ASAP7_75t_R combinational Y=!A\n"
                                f"DFFHQNx1_ASAP7_75t_R flip_flop_rising {STORAGE}\n")

    assert cells.listed_entries([path]) == read_cell_list(path)
    assert cells.listed_entries([path], ["DFFHQNx1_ASAP7_75t_R"]) == [("DFFHQNx1_ASAP7_75t_R", "flip_flop_rising",
                                                                     STORAGE)]
    with pytest.raises(CellError, match=r"none of \['nokit_cell'\] is in the cell lists"):
        cells.listed_entries([path], ["nokit_cell"])
