import json
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

import pytest

from vestat import netlist, pathdeck, sta
from vestat.cells import pwl
from vestat.char import Setup
from vestat.decks import Deck
from vestat.errors import VestatError
from vestat.liberty import read_tables
from vestat.ngspice import RunError, Runner
from vestat.pathdeck import PathDeckError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "local.toml"
BUILD = ROOT / "build" / "test_pathdeck"
MERGED_LIBERTY = ROOT / "lib" / "merged" / "vestat_asap7_RVT_TT.lib"
GATE_LIBERTY = ROOT / "tests" / "cases" / "sample" / "ICGx2_ASAP7_75t_R.lib"
KIT_NETLIST = Path(os.path.expandvars("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"))
KIT_MODELS = Path(os.path.expandvars("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"))
KIT_OSDI = Path(os.path.expandvars("$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi"))
FLOP = "DFFHQNx1_ASAP7_75t_R"
CELLS = ["INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", FLOP, "DFFLQNx2_ASAP7_75t_R",
         "ICGx2_ASAP7_75t_R", "DHLx1_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]
VDD = 0.7

REGISTERS = """\
module top (clk, a, b, y);
  input clk, a, b;
  output y;
  wire cb, q1, n1, n2, n3, n4, q2, q3;
  BUFx2_ASAP7_75t_R cbuf (.A(clk), .Y(cb));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(cb), .D(a), .QN(q1));
  INVx1_ASAP7_75t_R u1 (.A(q1), .Y(n1));
  NAND2xp5_ASAP7_75t_R u2 (.A(n1), .B(b), .Y(n2));
  BUFx2_ASAP7_75t_R u3 (.A(n2), .Y(n3));
  INVx1_ASAP7_75t_R u4 (.A(n3), .Y(n4));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(cb), .D(n4), .QN(q2));
  DFFHQNx1_ASAP7_75t_R r3 (.CLK(cb), .D(q2), .QN(q3));
  INVx1_ASAP7_75t_R u5 (.A(q3), .Y(y));
endmodule
"""

GATED = """\
module top (clk, en, se, a, y);
  input clk, en, se, a;
  output y;
  wire gclk, q1, n1, q2;
  ICGx2_ASAP7_75t_R g1 (.CLK(clk), .ENA(en), .SE(se), .GCLK(gclk));
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(gclk), .D(a), .QN(q1));
  INVx1_ASAP7_75t_R u1 (.A(q1), .Y(n1));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(gclk), .D(n1), .QN(q2));
  INVx1_ASAP7_75t_R u2 (.A(q2), .Y(y));
endmodule
"""

FALLING = """\
module top (clk, a, y);
  input clk, a;
  output y;
  wire q1, n1, q2;
  DFFLQNx2_ASAP7_75t_R r1 (.CLK(clk), .D(a), .QN(q1));
  INVx1_ASAP7_75t_R u1 (.A(q1), .Y(n1));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clk), .D(n1), .QN(q2));
  INVx1_ASAP7_75t_R u2 (.A(q2), .Y(y));
endmodule
"""

LATCH_ENDPOINT = """\
module top (clk, a, y);
  input clk, a;
  output y;
  wire q1, n1, q2;
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clk), .D(a), .QN(q1));
  INVx1_ASAP7_75t_R u1 (.A(q1), .Y(n1));
  {cell} l1 (.CLK(clk), .D(n1), .Q(q2));
  INVx1_ASAP7_75t_R u2 (.A(q2), .Y(y));
endmodule
"""

CONSTRAINTS = """\
create_clock -name clk -period 500 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk [all_inputs -no_clocks]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 20 [all_inputs]
"""

CLOCK_EDGE_LINE = re.compile(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+clock \S+ \((?:rise|fall) edge\)$", re.MULTILINE)
REPORT_LINE = re.compile(r"^\s*((?:-?\d+\.\d+\s+){3,4})([\^v])\s+(\S+)\s+\(([^)]*)\)$")
OUTPUT_PORTS = re.compile(r"^\s*output\s+([^;]+);", re.MULTILINE)
INSTANCE_LINE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((\..*)\);$", re.MULTILINE)
CONNECTION = re.compile(r"\.(\w+)\((\w+)\)")
OUTPUT_PINS = ("Y", "QN", "GCLK")


def run_sta(folder, design, libraries, path_args):
    prepared = folder / "cells.sp"
    netlist.prepare(KIT_NETLIST, CELLS, prepared)
    (folder / "top.v").write_text(design)
    reads = "\n".join(f"read_liberty {library}" for library in libraries)
    script = folder / "path.tcl"
    script.write_text(f"""{reads}
read_verilog {folder / 'top.v'}
link_design top
{CONSTRAINTS}
puts "vestat begin text"
report_checks {path_args} -format full_clock_expanded -fields {{slew cap input_pin}} -digits 3
puts "vestat end text"
puts "vestat begin json"
report_checks {path_args} -format json
puts "vestat end json"
write_path_spice -path_args {{{path_args}}} -spice_file {folder / 'path'} -lib_subckt_file {prepared} \
-model_file {KIT_MODELS} -power VDD -ground VSS -simulator ngspice
""")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def section(output, name):
    match = re.search(rf"^vestat begin {name}$(.*?)^vestat end {name}$", output, re.MULTILINE | re.DOTALL)
    assert match, f"sta printed no {name} section:\n{output}"
    return match.group(1)


def design_nets(design):
    """The net of every pin and port of a test design, and the load pins of every net, read from its text."""
    nets = {}
    loads = {}
    for ports in OUTPUT_PORTS.findall(design):
        for port in (word.strip() for word in ports.split(",")):
            loads.setdefault(port, []).append({"pin": port, "instance": "", "cell": "", "port_load_ff": 0.0})
    for cell, instance, connections in INSTANCE_LINE.findall(design):
        for pin, net in CONNECTION.findall(connections):
            nets[f"{instance}/{pin}"] = net
            if pin not in OUTPUT_PINS:
                loads.setdefault(net, []).append({"pin": f"{instance}/{pin}", "instance": instance, "cell": cell,
                                                  "port_load_ff": None})
    return nets, loads


def path_record(output, design):
    """The path record of the shared contract, from the full text report and the json report of one path,
    and the load pins of each net it crosses from the design."""
    figures = {}
    for line in section(output, "text").split("data arrival time")[0].splitlines():
        match = REPORT_LINE.match(line)
        if match:
            numbers = [float(word) for word in match.group(1).split()]
            load = numbers[0] if len(numbers) == 4 else None
            edge = "rise" if match.group(2) == "^" else "fall"
            figures[match.group(3)] = {"edge": edge, "load_ff": load, "slew_ps": numbers[-3],
                                       "arrival_ps": numbers[-1]}
    edge_time = float(CLOCK_EDGE_LINE.search(section(output, "text")).group(1))
    [check] = json.loads(section(output, "json"))["checks"]
    clock_pins = check.get("source_clock_path", [])
    pins = []
    for entry in clock_pins + check["source_path"]:
        figure = figures[entry["pin"]]
        pins.append({"pin": entry["pin"], "instance": entry["instance"],
                     "cell": entry["cell"] if entry["instance"] else "", **figure,
                     "clock": entry in clock_pins})
    nets, loads = design_nets(design)
    for pin, following in zip(pins, pins[1:] + [None]):
        drives = following is not None and (not pin["instance"] or pin["instance"] != following["instance"])
        net = nets.get(pin["pin"], pin["pin"])
        pin["load_pins"] = sorted(loads[net], key=lambda load: load["pin"]) if drives else None
        pin["wire_ff"] = 0.0 if drives else None
    stages = []
    for start, end in zip(pins, pins[1:]):
        if start["instance"] and start["instance"] == end["instance"]:
            stages.append({"instance": start["instance"], "cell": start["cell"],
                           "from_pin": start["pin"].split("/")[-1], "to_pin": end["pin"].split("/")[-1],
                           "from_edge": start["edge"], "to_edge": end["edge"], "input_slew_ps": start["slew_ps"],
                           "load_ff": end["load_ff"], "delay_ps": end["arrival_ps"] - start["arrival_ps"],
                           "output_slew_ps": end["slew_ps"], "clock": end["clock"]})
    register = bool(clock_pins)
    last = pins[-1]
    arrival = last["arrival_ps"]
    return {
        "index": 1,
        "group": check["path_group"],
        "startpoint": clock_pins[-1]["pin"] if register else check["startpoint"],
        "endpoint": check["endpoint"],
        "launch": {"clock": check["source_clock"], "clock_port": pins[0]["pin"] if register else "",
                   "edge": check["source_clock_edge"], "edge_time_ps": edge_time, "source_latency_ps": 0.0,
                   "input_delay_ps": 0.0, "kind": "register" if register else "port"},
        "pins": pins,
        "stages": stages,
        "endpoint_check": {"instance": last["instance"], "cell": last["cell"], "pin": last["pin"].split("/")[-1],
                           "related_pin": "CLK", "check": "setup", "data_edge": last["edge"],
                           "clock_edge": check["target_clock_edge"], "data_slew_ps": last["slew_ps"],
                           "library_check_ps": -check["margin"] * 1e12},
        "arrival_ps": arrival,
        "mean_ps": arrival - edge_time,
        "spice": {"deck": "path_1.sp", "subckt": "path_1.subckt"},
    }


@pytest.fixture(scope="module")
def register_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("registers")
    output = run_sta(folder, REGISTERS, [MERGED_LIBERTY], "-from r1/CLK -to r2/D")
    return folder, path_record(output, REGISTERS)


@pytest.fixture(scope="module")
def gated_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gated")
    output = run_sta(folder, GATED, [MERGED_LIBERTY], "-from r1/CLK -to r2/D")
    return folder, path_record(output, GATED)


@pytest.fixture(scope="module")
def setup():
    return Setup(CONFIG, BUILD, simulate=False)


@pytest.fixture(scope="module")
def library():
    return pathdeck.load_cells([MERGED_LIBERTY])


@pytest.fixture(scope="module")
def port_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("port")
    output = run_sta(folder, REGISTERS, [MERGED_LIBERTY], "-from b -to r2/D")
    return folder, path_record(output, REGISTERS)


@pytest.fixture(scope="module")
def register_deck(register_path, setup, library):
    folder, record = register_path
    return pathdeck.path_deck(record, folder, setup, library, {}, "path_1/nominal")


@pytest.fixture(scope="module")
def runner():
    return Runner(BUILD, KIT_OSDI, workers=1)


def block(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends$", text, re.MULTILINE | re.DOTALL)
    assert match, f"the deck has no subcircuit {name}"
    return match.group(0).splitlines()


def lines_starting(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def library_capacitance(path, cell, pin, edge=None):
    text = path.read_text()
    start = text.index(f"cell ({cell})")
    name = f"{edge}_capacitance" if edge else r"\bcapacitance"
    match = re.compile(rf"pin \({pin}\) \{{[^}}]*?{name} : ([0-9.]+);").search(text, start)
    return float(match.group(1))


def pin_edge(record, pin):
    return next(entry["edge"] for entry in record["pins"] if entry["pin"] == pin)


def variant(folder, tmp_path, edit):
    for name in ("path_1.sp", "path_1.subckt"):
        shutil.copy(folder / name, tmp_path / name)
    deck = tmp_path / "path_1.sp"
    deck.write_text(edit(deck.read_text()))
    return tmp_path


def test_register_path_record(register_path):
    _, record = register_path
    assert [pin["pin"] for pin in record["pins"]] == ["clk", "cbuf/A", "cbuf/Y", "r1/CLK", "r1/QN", "u1/A", "u1/Y",
                                                      "u2/A", "u2/Y", "u3/A", "u3/Y", "u4/A", "u4/Y", "r2/D"]
    assert [stage["instance"] for stage in record["stages"]] == ["cbuf", "r1", "u1", "u2", "u3", "u4"]
    assert record["stages"][1]["to_edge"] == "fall" and record["pins"][-1]["edge"] == "rise"


def test_transient_line_and_options(register_path, register_deck):
    _, record = register_path
    latency = record["pins"][3]["arrival_ps"]
    mean = record["mean_ps"]

    # hand timeline: power-up, clock tree, 50 ps to settle, then half of the path and 50 ps between edges
    write = 10.0 + latency + 50.0 + 25.0 / 2
    launch = write + 2 * (mean / 2 + 50.0)
    stop = launch + 1.25 * mean + 20.0
    assert lines_starting(register_deck.text, ".tran") == [f".tran 1.0p {stop:.4f}p 0 1.0p uic"]
    assert lines_starting(register_deck.text, ".options") == [".options noinit method=gear klu"]
    assert lines_starting(register_deck.text, ".temp") == [".temp 25"]
    assert "stop after 200000" in register_deck.text and "print vestat_end" in register_deck.text
    [source] = lines_starting(register_deck.text, "vsource")
    assert source == ("vsource clk 0 pwl(0.0000p 0 10.0000p 0 "
                      f"{write - 12.5:.4f}p 0 {write + 12.5:.4f}p 0.7 "
                      f"{write + mean / 2 + 50 - 12.5:.4f}p 0.7 {write + mean / 2 + 50 + 12.5:.4f}p 0 "
                      f"{launch - 12.5:.4f}p 0 {launch + 12.5:.4f}p 0.7)")


def test_transient_check_rejects_another_line(register_deck, setup):
    stop = float(re.search(r"^\.tran \S+ (\S+)p", register_deck.text, re.MULTILINE).group(1))
    pathdeck.check_transient(register_deck.text, setup.config, stop, "path_1.sp")
    written = re.sub(r"^\.tran .*$", ".tran 1e-13 1.55e-09", register_deck.text, flags=re.MULTILINE)
    number = written.splitlines().index(".tran 1e-13 1.55e-09") + 1
    with pytest.raises(PathDeckError, match=rf"path_1.sp: line {number} of the edited deck is '.tran 1e-13 "):
        pathdeck.check_transient(written, setup.config, stop, "path_1.sp")
    doubled = register_deck.text.replace(".control", f".tran 1.0p {stop:.4f}p 0 1.0p uic\n.control")
    with pytest.raises(PathDeckError, match="is a second .tran line"):
        pathdeck.check_transient(doubled, setup.config, stop, "path_1.sp")
    with pytest.raises(PathDeckError, match="no .tran line"):
        pathdeck.check_transient(written.replace(".tran", "*"), setup.config, stop, "path_1.sp")


def test_clock_gate_passes_the_clock(gated_path, setup, library):
    folder, record = gated_path
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "gated")
    written = (folder / "path_1.sp").read_text()
    assert "v3 g1/ENA 0 0.000" in written and "v4 g1/SE 0 0.000" in written
    stage = block(deck.text, "stage2")
    assert "v3 g1/ENA 0 0.7" in stage and "v4 g1/SE 0 0" in stage

    # gclk is pin 2, low before the launch edge and high after it
    assert (deck.levels["gate_2_before"], deck.levels["gate_2_after"]) == ("low", "high")
    [before] = [line for line in deck.text.splitlines() if line.startswith(".meas tran gate_2_before ")]
    [after] = [line for line in deck.text.splitlines() if line.startswith(".meas tran gate_2_after ")]
    assert before.startswith(".meas tran gate_2_before find v(g1/GCLK) at=")
    assert after.startswith(".meas tran gate_2_after max v(g1/GCLK) from=")
    assert {"gate_2_before", "gate_2_after"} <= set(deck.expected)


def test_side_loads_are_capacitors(register_deck):
    # the clock net rises, and sta loads it with the rise capacitance, which differs from the fall one
    stage = block(register_deck.text, "stage2")
    value = library_capacitance(MERGED_LIBERTY, FLOP, "CLK", "rise")
    assert value != library_capacitance(MERGED_LIBERTY, FLOP, "CLK", "fall")
    assert not [line for line in stage if line.startswith("x") and FLOP in line]
    assert f"cload1 r2/CLK 0 {value:.6g}f" in stage and f"cload2 r3/CLK 0 {value:.6g}f" in stage
    assert not [line for line in stage if line.split()[1:2] in (["r2/D"], ["r3/D"], ["r2/VDD"], ["r3/VDD"])]
    assert [line for line in stage if line.startswith("R")] == ["R1 cbuf/Y r1/CLK 1.000e-04",
                                                                "R2 cbuf/Y r2/CLK 1.000e-04",
                                                                "R3 cbuf/Y r3/CLK 1.000e-04"]


def test_capture_cell_loads_the_endpoint(register_deck):
    assert lines_starting(register_deck.text, "xcapture") == [f"xcapture r2/VSS r2/VDD r2/CLK r2/D r2/QN {FLOP}"]
    assert lines_starting(register_deck.text, "vcapture") == ["vcapture_vss r2/VSS 0 0",
                                                              "vcapture_vdd r2/VDD 0 pwl(0 0 10p 0.7)",
                                                              "vcapture_clk r2/CLK 0 0"]
    assert re.search(rf'^\.include ".*/{FLOP}_floored\.sp"$', register_deck.text, re.MULTILINE)


@pytest.mark.parametrize("cell, closing, closed", [("DHLx1_ASAP7_75t_R", "fall", "0"),
                                                    ("DLLx1_ASAP7_75t_R", "rise", "0.7")])
def test_latch_endpoint_is_held_closed(tmp_path, setup, library, cell, closing, closed):
    # sta's record names a latch endpoint's closing edge, and the library measured the data pin with the latch closed
    design = LATCH_ENDPOINT.format(cell=cell)
    record = path_record(run_sta(tmp_path, design, [MERGED_LIBERTY], "-from r1/CLK -to l1/D"), design)
    record["endpoint_check"]["clock_edge"] = closing
    deck = pathdeck.path_deck(record, tmp_path, setup, library, {}, "latch")
    assert lines_starting(deck.text, "xcapture") == [f"xcapture l1/VSS l1/VDD l1/CLK l1/D l1/Q {cell}"]
    assert lines_starting(deck.text, "vcapture_clk") == [f"vcapture_clk l1/CLK 0 {closed}"]


def test_instance_parameters(register_path, setup, library):
    folder, record = register_path
    shifts = {"u1": {0: 0.01, 1: -0.02}, "r1": {23: 0.005}, "r2": {3: 0.004}}
    deck = pathdeck.path_deck(record, folder, setup, library, shifts, "shifted")
    assert "xu1 u1/VSS u1/VDD u1/A u1/Y INVx1_ASAP7_75t_R dvt0=0.01 dvt1=-0.02" in block(deck.text, "stage4")
    assert f"xr1 r1/VSS r1/VDD r1/CLK r1/D r1/QN {FLOP} dvt23=0.005" in block(deck.text, "stage3")
    assert "xu2 u2/VSS u2/VDD u2/A u2/B u2/Y NAND2xp5_ASAP7_75t_R" in block(deck.text, "stage5")
    assert lines_starting(deck.text, "xcapture") == [f"xcapture r2/VSS r2/VDD r2/CLK r2/D r2/QN {FLOP} dvt3=0.004"]

    # the cells are read from files that the shifts leave alone
    nominal = pathdeck.path_deck(record, folder, setup, library, {}, "nominal")
    assert lines_starting(deck.text, ".include") == lines_starting(nominal.text, ".include")

    with pytest.raises(PathDeckError, match="shifts name instance u9"):
        pathdeck.path_deck(record, folder, setup, library, {"u9": {0: 0.01}}, "shifted")
    with pytest.raises(PathDeckError, match="INVx1_ASAP7_75t_R u1 has no device 2"):
        pathdeck.path_deck(record, folder, setup, library, {"u1": {2: 0.01}}, "shifted")


def test_launch_state(register_deck):
    stage = block(register_deck.text, "stage3")
    [data] = [line for line in stage if line.startswith("v3 r1/D ")]
    times = re.findall(r"([0-9.]+)p", data)
    assert data == f"v3 r1/D 0 pwl(0.0000p 0 {times[1]}p 0 {float(times[1]) + 25:.4f}p 0.7)"

    # the data changes after the middle edge of the write cycle reaches r1 and before the launch edge
    edges = [float(word) for word in re.findall(r"([0-9.]+)p", lines_starting(register_deck.text, "vsource")[0])]
    assert edges[4] + 22.146 < float(times[1]) < edges[6] - 25.0
    assert register_deck.levels["launch_level"] == "high"
    assert f".meas tran launch_level find v(r1/QN) at={edges[6] - 1:.4f}p" in register_deck.text
    assert [register_deck.levels[f"level_{k}"] for k in range(14)] == ["low"] * 4 + ["high"] * 2 + ["low"] * 2 \
        + ["high"] * 4 + ["low"] * 2


def test_crossing_measures(register_deck):
    measures = lines_starting(register_deck.text, ".meas tran crossing_")
    assert len(measures) == 14
    assert measures[0] == f".meas tran crossing_0 when v(clk)=0.35 rise=1 td={measures[0].split('td=')[1]}"
    assert " v(r1/QN)=0.35 fall=1 " in measures[4] and " v(r2/D)=0.35 rise=1 " in measures[13]
    assert register_deck.expected[:14] == [f"crossing_{k}" for k in range(14)]


def test_port_path(port_path, setup, library):
    folder, record = port_path
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "port")
    assert "launch_level" not in deck.levels
    [source] = lines_starting(deck.text, "vsource")
    launch = 10.0 + record["mean_ps"] + 100.0 + 12.5
    assert source == f"vsource b 0 pwl(0.0000p 0 10.0000p 0 {launch - 12.5:.4f}p 0 {launch + 12.5:.4f}p 0.7)"


def test_delays_from_the_crossings(register_path):
    _, record = register_path
    measures = {f"crossing_{k}": (100.0 + 7.0 * k * k) * 1e-12 for k in range(14)}
    assert pathdeck.path_delay_ps(record, measures) == pytest.approx(7.0 * 169)
    delays = pathdeck.stage_delays_ps(record, measures)
    # cbuf runs from pin 1 to pin 2, r1 from pin 3 to pin 4 and u4 from pin 11 to pin 12
    assert delays[0] == pytest.approx(7.0 * 3) and delays[1] == pytest.approx(7.0 * 7)
    assert delays[5] == pytest.approx(7.0 * 23)
    with pytest.raises(PathDeckError, match="the run has no crossing_13"):
        pathdeck.path_delay_ps(record, {**measures, "crossing_13": None})


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"^v1 clk 0 pwl\($.*?^\+\)$\n", "", text, flags=re.MULTILINE | re.DOTALL),
     "the deck has no input source"),
    (lambda text: re.sub(r"^xu1 .*\n", "", text, flags=re.MULTILINE),
     r"path_1.sp:\d+: stage stage4 names gate u1 but has no instance of it"),
    (lambda text: text.replace("* Gate u1 A -> Y\n", ""), r"path_1.sp:\d+: unexpected line 'xu1 "),
    (lambda text: text.replace(".tran 1e-13", ".tran 1e-13 1e-9\n.tran 1e-13"), "has 2 .tran lines"),
    (lambda text: text.replace("v(u1/Y)", "v(u1/Z)"), r"path_1.sp:\d+: the deck's pins .* are not the record's"),
    (lambda text: re.sub(r"^v1 clk 0 pwl\($.*?^\+\)$", "v1 clk 0 pwl(0 0.7 1e-9 0.7 1.1e-9 0)", text,
                         flags=re.MULTILINE | re.DOTALL), "the input source makes no rise"),
    (lambda text: text.replace("+6.250e-11 7.000e-01", "+6.250e-11 6.000e-01"),
     "the first rise of the input source reaches 0.6 V"),
    (lambda text: text.replace("v3 u2/B 0 0.700", "v3 u2/B 0 0.700\nl1 u2/B 0 1n"), r"unexpected line 'l1 u2/B"),
    (lambda text: "", "the path deck is empty"),
])
def test_malformed_decks_fail(register_path, setup, library, tmp_path, edit, message):
    folder, record = register_path
    changed = variant(folder, tmp_path, edit)
    with pytest.raises(PathDeckError, match=message):
        pathdeck.path_deck(record, changed, setup, library, {}, "malformed")


def test_cell_the_setup_cannot_build(register_path, setup, library, tmp_path):
    folder, record = register_path
    changed = variant(folder, tmp_path, lambda text: text.replace("u1/Y INVx1_ASAP7_75t_R", "u1/Y nokit_cell"))
    stages = [{**stage, "cell": "nokit_cell"} if stage["instance"] == "u1" else stage for stage in record["stages"]]
    with pytest.raises(PathDeckError, match=r"path_1.sp:\d+: cell nokit_cell is in no cell list"):
        pathdeck.path_deck({**record, "stages": stages}, changed, setup, library, {}, "malformed")


@pytest.mark.parametrize("change, message", [
    (lambda record: {**record, "endpoint": "r3/D"}, "the last pin r2/D is not the endpoint r3/D"),
    (lambda record: {**record, "startpoint": "r3/CLK"}, "the record starts at r3/CLK"),
    (lambda record: {**record, "mean_ps": float("nan")}, "mean_ps nan is not a positive time"),
    (lambda record: {**record, "stages": record["stages"][:-1]}, "the deck has 6 gate stages, the record 5"),
    (lambda record: {**record, "pins": [{**record["pins"][0], "slew_ps": 40.0}] + record["pins"][1:]},
     "the input ramp of 25 ps does not give the slew of 40 ps at clk"),
    (lambda record: {**record, "pins": record["pins"][:5] + [{**record["pins"][5], "edge": "up"}]
                     + record["pins"][6:]}, "pin u1/A has edge 'up'"),
    (lambda record: {**record, "endpoint_check": {**record["endpoint_check"], "related_pin": "D"}},
     "is checked against 'D', not the clock"),
])
def test_record_that_does_not_match_fails(register_path, setup, library, change, message):
    folder, record = register_path
    with pytest.raises(PathDeckError, match=message):
        pathdeck.path_deck(change(record), folder, setup, library, {}, "mismatch")


def test_libraries_with_one_cell_twice_fail():
    with pytest.raises(PathDeckError, match="cell ICGx2_ASAP7_75t_R is also in"):
        pathdeck.load_cells([GATE_LIBERTY, GATE_LIBERTY])


def test_errors_are_vestat_errors():
    assert issubclass(PathDeckError, VestatError)


def test_nominal_register_path_meets_opensta(register_path, register_deck, runner):
    _, record = register_path
    [measures] = runner.run([register_deck])
    delay = pathdeck.path_delay_ps(record, measures)
    print(f"\npath delay: ngspice {delay:.3f} ps, OpenSTA {record['mean_ps']:.3f} ps")
    for stage, value in zip(record["stages"], pathdeck.stage_delays_ps(record, measures)):
        print(f"  {stage['instance']:5s} {stage['from_pin']}->{stage['to_pin']}: ngspice {value:7.3f} ps, "
              f"OpenSTA {stage['delay_ps']:7.3f} ps")
    assert abs(record["mean_ps"] - delay) <= 0.10 * delay


def wrong_launch_state(deck):
    text = re.sub(r"^(v3 r1/D 0) pwl\(.*\)$", r"\1 0.7", deck.text, flags=re.MULTILINE)
    assert text != deck.text
    return text


def test_wrong_launch_state_fails(register_deck, runner):
    # D at its new value all along, so the write stores what the launch edge writes
    text = wrong_launch_state(register_deck)
    with pytest.raises(RunError, match="measure crossing_4, .* is absent"):
        runner.run([Deck("path_1/wrong", text, register_deck.expected, register_deck.levels, VDD)])

    # with the crossings that the wrong state removes allowed to fail, the level check stops the run
    crossings = [name for name in register_deck.expected if name.startswith("crossing_")]
    deck = Deck("path_1/wrong_levels", text, register_deck.expected, register_deck.levels, VDD, crossings)
    with pytest.raises(RunError, match="launch_level is .* V where the state the deck sets makes it high"):
        runner.run([deck])


def test_nominal_gated_path_toggles_gclk(gated_path, setup, library, runner):
    folder, record = gated_path
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "gated/nominal")
    [measures] = runner.run([deck])
    assert measures["gate_2_after"] > 0.9 * VDD
    delay = pathdeck.path_delay_ps(record, measures)

    # the sample view of ICGx2 holds one grid point, 40 ps and 5.76 fF, so OpenSTA's gate delay is not compared
    print(f"\ngated path delay: ngspice {delay:.3f} ps, OpenSTA {record['mean_ps']:.3f} ps")
    for stage, value in zip(record["stages"], pathdeck.stage_delays_ps(record, measures)):
        print(f"  {stage['instance']:5s} {stage['from_pin']}->{stage['to_pin']}: ngspice {value:7.3f} ps, "
              f"OpenSTA {stage['delay_ps']:7.3f} ps")


def test_gclk_that_never_rises_fails(gated_path, setup, library, runner):
    folder, record = gated_path
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "gated/closed")
    text = deck.text.replace("v3 g1/ENA 0 0.7", "v3 g1/ENA 0 0")
    crossings = [name for name in deck.expected if name.startswith("crossing_")]
    closed = Deck("gated/closed", text, deck.expected, deck.levels, VDD, crossings)
    with pytest.raises(RunError, match="gate_2_after is .* V where the state the deck sets makes it high"):
        runner.run([closed])


def test_cpu_time_of_one_nominal_run(register_deck, tmp_path):
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT_OSDI}\n")
    (tmp_path / "deck.sp").write_text(register_deck.text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result.returncode == 0 and "vestat_end" in result.stdout, result.stdout + result.stderr
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"\nngspice CPU time of one nominal run of the register path: {cpu:.2f} s")


def test_falling_launch(tmp_path, setup, library, runner):
    output = run_sta(tmp_path, FALLING, [MERGED_LIBERTY], "-from r1/CLK -to r2/D")
    record = path_record(output, FALLING)
    assert record["pins"][0]["edge"] == "fall" and record["launch"]["edge_time_ps"] == 250.0
    deck = pathdeck.path_deck(record, tmp_path, setup, library, {}, "falling/nominal")

    # a rise, the write on the fall, a rise, and the launching fall
    words = re.findall(r"([0-9.]+)p ([0-9.]+)", lines_starting(deck.text, "vsource")[0])
    assert [float(level) for _, level in words] == [0, 0, 0, VDD, VDD, 0, 0, VDD, VDD, 0]
    [measures] = runner.run([deck])
    delay = pathdeck.path_delay_ps(record, measures)
    print(f"\nfalling launch path delay: ngspice {delay:.3f} ps, OpenSTA {record['mean_ps']:.3f} ps")
    assert abs(record["mean_ps"] - delay) <= 0.10 * delay


SHARED_LOAD = """\
module top (clk, a, y, z);
  input clk, a;
  output y, z;
  wire q1, n1, n2;
  DFFHQNx1_ASAP7_75t_R r1 (.CLK(clk), .D(a), .QN(q1));
  INVx1_ASAP7_75t_R u1 (.A(q1), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(n2));
  NAND2xp5_ASAP7_75t_R s1 (.A(n1), .B(n2), .Y(z));
  DFFHQNx1_ASAP7_75t_R r2 (.CLK(clk), .D(n2), .QN(y));
endmodule
"""


def test_side_load_on_two_path_nets_loads_both(tmp_path, setup, library):
    output = run_sta(tmp_path, SHARED_LOAD, [MERGED_LIBERTY], "-from r1/CLK -to r2/D")
    deck = pathdeck.path_deck(path_record(output, SHARED_LOAD), tmp_path, setup, library, {}, "shared/nominal")
    stage = next(name for name in re.findall(r"^\.subckt (\S+)", deck.text, re.MULTILINE)
                 if any(line.startswith("xu2 ") for line in block(deck.text, name)))
    loads = [line for line in block(deck.text, stage) if line.startswith("cload")]
    capacitance = library_capacitance(MERGED_LIBERTY, "NAND2xp5_ASAP7_75t_R", "B")
    assert any(line.split()[1] == "u2/Y" and float(line.split()[3][:-1]) == pytest.approx(capacitance, rel=1e-3)
               for line in loads), loads


def test_side_load_on_two_path_nets_is_loaded_once_on_each(tmp_path, setup, library):
    output = run_sta(tmp_path, SHARED_LOAD, [MERGED_LIBERTY], "-from r1/CLK -to r2/D")
    record = path_record(output, SHARED_LOAD)
    deck = pathdeck.path_deck(record, tmp_path, setup, library, {}, "shared/nominal")
    nand = "NAND2xp5_ASAP7_75t_R"
    loads = {name: [line for line in block(deck.text, name) if line.startswith("cload")]
             for name in ("stage1", "stage3", "stage4")}

    # s1's A is written with u1's stage, its B and r2's clock are not written at all
    a = library_capacitance(MERGED_LIBERTY, nand, "A", pin_edge(record, "u1/Y"))
    b = library_capacitance(MERGED_LIBERTY, nand, "B", pin_edge(record, "u2/Y"))
    clock = library_capacitance(MERGED_LIBERTY, FLOP, "CLK", pin_edge(record, "clk"))
    assert loads["stage3"] == [f"cload1 s1/A 0 {a:.6g}f"]
    assert loads["stage4"] == [f"cload1 u2/Y 0 {b:.6g}f"]
    assert loads["stage1"] == [f"cload1 clk 0 {clock:.6g}f"]
    assert library_capacitance(MERGED_LIBERTY, nand, "A") != library_capacitance(MERGED_LIBERTY, nand, "B")


def with_loads(record, pin, loads):
    return {**record, "pins": [{**entry, "load_pins": loads} if entry["pin"] == pin else entry
                               for entry in record["pins"]]}


def clock_loads(record):
    return next(pin["load_pins"] for pin in record["pins"] if pin["pin"] == "cbuf/Y")


@pytest.mark.parametrize("change, message", [
    (lambda record: with_loads(record, "cbuf/Y", clock_loads(record)[:2]),
     r"path_1.sp:\d+: net cb of stage stage2 loads r1/CLK r2/CLK r3/CLK in the deck and r1/CLK r2/CLK in the record"),
    (lambda record: with_loads(record, "cbuf/Y", clock_loads(record)[:1] + [
        {**clock_loads(record)[1], "cell": "DFFLQNx2_ASAP7_75t_R"}] + clock_loads(record)[2:]),
     r"load r2/CLK is on DFFHQNx1_ASAP7_75t_R r2 in the deck and on DFFLQNx2_ASAP7_75t_R r2 in the record"),
    (lambda record: with_loads(record, "cbuf/Y", None),
     "the record lists no load pins of cbuf/Y, which drives net cb of stage stage2"),
    (lambda record: with_loads(record, "cbuf/Y", ["r1/CLK", "r2/CLK", "r3/CLK"]),
     "the load_pins of pin cbuf/Y are not pins with their instance and cell"),
    (lambda record: {**record, "pins": [{key: value for key, value in pin.items() if key != "load_pins"}
                                        for pin in record["pins"]]},
     "pin clk has no load_pins"),
])
def test_record_loads_that_differ_from_the_deck_fail(register_path, setup, library, change, message):
    folder, record = register_path
    with pytest.raises(PathDeckError, match=message):
        pathdeck.path_deck(change(record), folder, setup, library, {}, "loads")


def test_deck_net_that_differs_from_the_record_fails(register_path, setup, library, tmp_path):
    folder, record = register_path
    changed = variant(folder, tmp_path, lambda text: text.replace("R3 cbuf/Y r3/CLK 1.000e-04\n", ""))
    with pytest.raises(PathDeckError, match=r"net cb of stage stage2 loads r1/CLK r2/CLK in the deck and "
                                            r"r1/CLK r2/CLK r3/CLK in the record"):
        pathdeck.path_deck(record, changed, setup, library, {}, "loads")


def test_side_port_carries_its_own_load(register_path, setup, library, tmp_path):
    # y is no load of n4, so give the deck, the record and sta's Cap a wire to it with a load of 1.25 fF
    folder, record = register_path
    changed = variant(folder, tmp_path, lambda text: text.replace("R1 u4/Y r2/D 1.000e-04\n",
                                                                  "R1 u4/Y r2/D 1.000e-04\nR2 u4/Y y 1.000e-04\n"))
    loads = next(pin["load_pins"] for pin in record["pins"] if pin["pin"] == "u4/Y")
    wired = with_loads(record, "u4/Y", loads + [{"pin": "y", "instance": "", "cell": "", "port_load_ff": 1.25}])
    wired = with_cap(wired, "u4/Y", 1.25)
    deck = pathdeck.path_deck(wired, changed, setup, library, {}, "loads")
    assert [line for line in block(deck.text, "stage7") if line.startswith("cload")] == ["cload1 y 0 1.25f"]

    without = with_loads(wired, "u4/Y", loads + [{"pin": "y", "instance": "", "cell": "", "port_load_ff": None}])
    with pytest.raises(PathDeckError, match="pin u4/Y drives a net with port_load_ff of y None, not a capacitance"):
        pathdeck.path_deck(without, changed, setup, library, {}, "loads")


def with_cap(record, pin, added):
    return {**record, "pins": [{**entry, "load_ff": round(entry["load_ff"] + added, 3)} if entry["pin"] == pin
                               else entry for entry in record["pins"]]}


# users' loads and ports, timed by vestat's own sta run
def timed(folder, design, sdc=None, liberty=MERGED_LIBERTY, count=1):
    prepared = folder / "cells.sp"
    netlist.prepare(KIT_NETLIST, CELLS, prepared)
    cases = ROOT / "tests" / "cases"
    records, _ = sta.time_paths(liberty, cases / f"{design}.v", design, sdc or cases / f"{design}.sdc", count,
                                folder, prepared, KIT_MODELS)
    return folder, records[-1]


@pytest.fixture(scope="module")
def loaded_port(tmp_path_factory):
    return timed(tmp_path_factory.mktemp("loaded_port"), "loaded_port")


@pytest.fixture(scope="module")
def loaded_port_deck(loaded_port, setup, library):
    folder, record = loaded_port
    return pathdeck.path_deck(record, folder, setup, library, {}, "loaded_port/nominal")


def capacitors(text, stage):
    return {line.split()[1]: float(line.split()[3][:-1]) for line in block(text, stage) if line.startswith("cload")}


def test_port_load_adds_up_to_sta_cap(loaded_port, loaded_port_deck):
    _, record = loaded_port
    driver = next(pin for pin in record["pins"] if pin["pin"] == "u2/Y")
    inverter = library_capacitance(MERGED_LIBERTY, "INVx1_ASAP7_75t_R", "A", driver["edge"])
    loads = capacitors(loaded_port_deck.text, "stage5")
    assert loads == {"Q": 2.0, "s1/A": pytest.approx(inverter, abs=1e-6), "s2/A": pytest.approx(inverter, abs=1e-6)}
    assert sum(loads.values()) == pytest.approx(driver["load_ff"], abs=5e-4)


def bracket(axis, x):
    """The interval of a sorted axis that holds x, its end interval outside it, and x's fraction along it."""
    low = 0
    while low < len(axis) - 2 and axis[low + 1] <= x:
        low += 1
    return low, (x - axis[low]) / (axis[low + 1] - axis[low])


def by_hand(table, slew, load):
    i, across = bracket(table["index_1"], slew)
    j, along = bracket(table["index_2"], load)
    values = table["values"]
    low = values[i][j] + along * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + along * (values[i + 1][j + 1] - values[i + 1][j])
    return low + across * (high - low)


def test_port_load_moves_the_last_stage_as_the_library_says(loaded_port, loaded_port_deck, runner):
    # the last stage with the port's 2 fF and with none, against the library table between the same loads
    _, record = loaded_port
    stage = record["stages"][-1]
    bare_text = re.sub(r"^cload\d+ Q 0 2f\n", "", loaded_port_deck.text, flags=re.MULTILINE)
    assert bare_text != loaded_port_deck.text
    bare = Deck("loaded_port/bare", bare_text, loaded_port_deck.expected, loaded_port_deck.levels, VDD)
    loaded, unloaded = runner.run([loaded_port_deck, bare])
    move = pathdeck.stage_delays_ps(record, loaded)[-1] - pathdeck.stage_delays_ps(record, unloaded)[-1]

    table = read_tables(MERGED_LIBERTY)[("BUFx2_ASAP7_75t_R", "Y", "A", "combinational", f"cell_{stage['to_edge']}")]
    full = by_hand(table, stage["input_slew_ps"], stage["load_ff"])
    assert full == pytest.approx(stage["delay_ps"], abs=0.002)
    expected = full - by_hand(table, stage["input_slew_ps"], stage["load_ff"] - 2.0)
    print(f"\nport load move of {stage['instance']}: ngspice {move:.3f} ps, library {expected:.3f} ps")
    assert expected > 3.0
    assert move == pytest.approx(expected, rel=0.10)

    # and the path as a whole meets OpenSTA's mean
    delay = pathdeck.path_delay_ps(record, loaded)
    print(f"loaded port path delay: ngspice {delay:.3f} ps, OpenSTA {record['mean_ps']:.3f} ps")
    assert abs(record["mean_ps"] - delay) <= 0.10 * delay


def test_hand_interpolation_off_the_grid():
    # corners that all differ, off the grid in both axes, in the last interval and outside the table
    table = {"index_1": [1.0, 2.0, 4.0], "index_2": [10.0, 20.0, 40.0],
             "values": [[1.0, 2.0, 5.0], [3.0, 7.0, 11.0], [4.0, 13.0, 17.0]]}
    assert by_hand(table, 1.5, 15.0) == pytest.approx(0.25 * (1.0 + 2.0 + 3.0 + 7.0))
    assert by_hand(table, 3.0, 30.0) == pytest.approx(0.25 * (7.0 + 11.0 + 13.0 + 17.0))
    assert by_hand(table, 5.0, 40.0) == pytest.approx(17.0 + 0.5 * (17.0 - 11.0))
    assert by_hand(table, 0.5, 5.0) == pytest.approx(0.25)


@pytest.mark.parametrize("offset, passes", [(4.5e-4, True), (-4.5e-4, True), (5.5e-4, False), (-5.5e-4, False)])
def test_net_total_just_inside_and_past_sta_cap(loaded_port, setup, library, offset, passes):
    # sta prints its Cap to three decimals, so a deck's total may lie half a unit from it
    folder, record = loaded_port
    driver = next(pin for pin in record["pins"] if pin["pin"] == "u2/Y")
    total = 2.0 + 2 * library_capacitance(MERGED_LIBERTY, "INVx1_ASAP7_75t_R", "A", driver["edge"])
    cap = total + offset
    shifted = {**record, "pins": [{**pin, "load_ff": cap} if pin["pin"] == "u2/Y" else pin for pin in record["pins"]]}
    if passes:
        pathdeck.path_deck(shifted, folder, setup, library, {}, "cap")
    else:
        with pytest.raises(PathDeckError, match=rf"net Q of stage stage5 carries {total:.4f} fF in the deck and "
                                                rf"sta's Cap at u2/Y is {cap:.3f} fF"):
            pathdeck.path_deck(shifted, folder, setup, library, {}, "cap")


def test_register_through_one_inverter_to_a_loaded_port(tmp_path, setup, library, runner):
    # the third path of port_to_register that crosses a cell, r0 through u0 to port q0, loaded with 3 fF beside u1
    folder, record = timed(tmp_path, "port_to_register", count=3)
    assert (record["startpoint"], record["endpoint"]) == ("r0/CLK", "q0")
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "port_to_register/nominal")
    loads = capacitors(deck.text, "stage3")
    assert loads["q0"] == 3.0 and set(loads) == {"q0", "u1/A"}
    [measures] = runner.run([deck])
    delay = pathdeck.path_delay_ps(record, measures)
    print(f"\nregister to loaded port delay: ngspice {delay:.3f} ps, OpenSTA {record['mean_ps']:.3f} ps")
    assert abs(record["mean_ps"] - delay) <= 0.10 * delay


@pytest.fixture(scope="module")
def loaded_net(tmp_path_factory):
    return timed(tmp_path_factory.mktemp("loaded_net"), "loaded_net")


def test_wire_load_at_the_driver(loaded_net, setup, library, runner):
    folder, record = loaded_net
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "loaded_net/nominal")
    assert capacitors(deck.text, "stage2") == {"u1/Y": 1.5}
    [measures] = runner.run([deck])
    delay = pathdeck.path_delay_ps(record, measures)
    print(f"\nloaded net path delay: ngspice {delay:.3f} ps, OpenSTA {record['mean_ps']:.3f} ps")
    assert abs(record["mean_ps"] - delay) <= 0.10 * delay

    # without the wire the deck falls 1.5 fF short of sta's Cap, and the run fails naming the net
    bare = {**record, "pins": [{**pin, "wire_ff": 0.0} if pin["pin"] == "u1/Y" else pin for pin in record["pins"]]}
    with pytest.raises(PathDeckError, match=r"net first of stage stage2 carries 0\.\d{4} fF in the deck and sta's Cap "
                                            r"at u1/Y is 2\.115 fF"):
        pathdeck.path_deck(bare, folder, setup, library, {}, "loaded_net/bare")


def test_driving_cell_path_starts_at_the_port(tmp_path, setup, library, runner):
    folder, record = timed(tmp_path, "driving_cell")
    port = record["pins"][0]
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "driving_cell/nominal")

    # the source ramps at the driving cell's slew, not the 20 ps of the clock port
    [source] = lines_starting(deck.text, "vsource")
    times = [float(word) for word in re.findall(r"([0-9.]+)p", source)]
    assert times[-1] - times[-2] == pytest.approx(setup.levels.ramp(port["slew_ps"]), abs=1e-3)
    [measures] = runner.run([deck])
    delay = pathdeck.path_delay_ps(record, measures)
    print(f"\ndriving cell path delay: ngspice {delay:.3f} ps, OpenSTA {record['mean_ps']:.3f} ps after a drive "
          f"delay of {record['launch']['drive_delay_ps']:.3f} ps")
    assert abs(record["mean_ps"] - delay) <= 0.10 * delay


WIRE_LOAD = """\
  wire_load ("vestat_wires") {
    capacitance : 1.0;
    resistance : 0.0;
    slope : 0.25;
    fanout_length (1, 0.5);
    fanout_length (2, 0.75);
  }
"""


def test_wire_load_model_reaches_each_driver(tmp_path, setup, library):
    # a copy of the merged library with a wire-load model, 0.5 fF at a fanout of 1 and 0.25 fF more for each further
    text = MERGED_LIBERTY.read_text()
    start = text.index("  cell (")
    liberty = tmp_path / "wires.lib"
    liberty.write_text(text[:start] + WIRE_LOAD + text[start:])
    sdc = tmp_path / "wires.sdc"
    sdc.write_text((ROOT / "tests" / "cases" / "loaded_port.sdc").read_text()
                   + "set_wire_load_model -name vestat_wires\n")
    folder, record = timed(tmp_path, "loaded_port", sdc, liberty)
    wires = {pin["pin"]: pin["wire_ff"] for pin in record["pins"] if pin["load_pins"] is not None}
    assert wires == {"CLK": 0.5, "cb/Y": 0.5, "r1/QN": 0.5, "u1/Y": 0.5, "u2/Y": 1.0}

    # each wire sits on its driver beside the pin loads, and every net's total meets sta's Cap
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "wires/nominal")
    assert capacitors(deck.text, "stage5") == {"Q": 2.0, "s1/A": pytest.approx(0.6149, abs=1e-4),
                                               "s2/A": pytest.approx(0.6149, abs=1e-4), "u2/Y": 1.0}
    assert capacitors(deck.text, "stage4") == {"u1/Y": 0.5}

    # write_path_spice reduces each such net to a pi model with its loads behind unity sources, and a delay to a
    # load, held in its capacitor, is refused
    written = (folder / "path_1.sp").read_text()
    assert "E3 el3 0 u2/Y 0 1.0\nR3 el3 Q 1.0\nC3 Q 0 0.000e+00\n" in written
    delayed = tmp_path / "delayed"
    delayed.mkdir()
    changed = variant(folder, delayed, lambda text: text.replace("C3 Q 0 0.000e+00", "C3 Q 0 2.000e-12"))
    with pytest.raises(PathDeckError, match=r"net Q of stage stage5 has a wire resistance or far capacitance under "
                                            r"its wire-load model \(C3 Q 0 2.000e-12\)"):
        pathdeck.path_deck(record, changed, setup, library, {}, "wires/delayed")


# decks that vestat writes
CHAIN_CELLS = ["BUFx2_ASAP7_75t_R", FLOP, "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "DHLx1_ASAP7_75t_R",
               "DFFLQNx2_ASAP7_75t_R"]


def timed_records(folder, design, count):
    cells_netlist = folder / "cells.sp"
    netlist.prepare(str(KIT_NETLIST), CHAIN_CELLS, cells_netlist)
    cases = ROOT / "tests" / "cases"
    records, listed = sta.time_paths(MERGED_LIBERTY, cases / f"{design}.v", design, cases / f"{design}.sdc", count,
                                     folder, cells_netlist, str(KIT_MODELS))
    assert listed == []
    return records


@pytest.fixture(scope="module")
def four_stages(tmp_path_factory):
    folder = tmp_path_factory.mktemp("written_four_stages")
    return folder, timed_records(folder, "four_stages", 1)[0]


@pytest.fixture(scope="module")
def chain(tmp_path_factory, setup, library):
    folder = tmp_path_factory.mktemp("chain")
    record = timed_records(folder, "latch_borrow", 1)[0]
    pathdeck.write_chain(record, folder, setup, library)
    return folder, record


def test_written_deck_matches_write_path_spice(four_stages, setup, library, runner):
    # the same register path from write_path_spice's deck and from vestat's gives the same crossings
    folder, record = four_stages
    written = {**record, "spice": {"deck": "written_1.sp", "subckt": "written_1.subckt"}}
    pathdeck.write_chain(written, folder, setup, library)
    decks = [pathdeck.path_deck(record, folder, setup, library, {}, "written/sta"),
             pathdeck.path_deck(written, folder, setup, library, {}, "written/vestat")]
    theirs, ours = runner.run(decks)
    for index in range(len(record["pins"])):
        name = pathdeck.crossing_name(index)
        assert ours[name] == pytest.approx(theirs[name], abs=0.01e-12), record["pins"][index]["pin"]


def test_chain_deck_holds_the_latch_open(chain, setup, library):
    folder, record = chain
    deck = pathdeck.path_deck(record, folder, setup, library, {}, "chain/nominal")
    stage = next(lines for lines in (block(deck.text, f"stage{number}") for number in range(2, 11))
                 if any(line.startswith("xlh ") for line in lines))

    # the latch passes its data as the library measured its D to Q arc, and its clock pin loads the clock net
    assert [line for line in stage if line.startswith("v") and " lh/CLK " in line] == ["v3 lh/CLK 0 0.7"]
    clock = block(deck.text, "stage2")
    assert any(line.startswith("cload") and line.split()[1] == "cb/Y" for line in clock)
    assert lines_starting(deck.text, "xr2 ") and lines_starting(deck.text, "xcapture r3/")


def test_written_deck_refuses_unpaired_pins(chain, setup, library, tmp_path):
    _, record = chain
    cut = {**record, "pins": record["pins"][:-1], "endpoint": record["pins"][-2]["pin"]}
    with pytest.raises(PathDeckError, match="pins do not pair into a source net and cell arcs"):
        pathdeck.write_chain(cut, tmp_path, setup, library)
    pins = list(record["pins"])
    pins[4], pins[5] = pins[5], pins[4]
    moved = {**record, "pins": pins}
    with pytest.raises(PathDeckError, match="are not an arc of one cell"):
        pathdeck.write_chain(moved, tmp_path, setup, library)


def latch_alone(record):
    """The continuation from the net that drives the latch's data pin, as a path that a port launches with the
    lending path's slew."""
    start = record["borrowed"]["position"] - 1
    pins = [{**pin, "clock": False} for pin in record["pins"][start:]]
    stages = [stage for stage in record["stages"] if pathdeck.pin_index(record, f"{stage['instance']}/"
                                                                        f"{stage['from_pin']}", "test") > start]
    return {**record, "index": 9, "startpoint": pins[0]["pin"], "pins": pins, "stages": stages,
            "launch": {**record["launch"], "kind": "port"},
            "mean_ps": record["arrival_ps"] - record["borrowed"]["arrival_ps"],
            "spice": {"deck": "latch_9.sp", "subckt": "latch_9.subckt"}}


def test_segment_against_the_latch_alone(chain, setup, library, runner):
    # the latch alone opens the borrowed time before its data arrives, on the opening slew, after a first opening
    # that stores the old value
    folder, record = chain
    alone = latch_alone(record)
    pathdeck.write_chain(alone, folder, setup, library)
    deck = pathdeck.path_deck(alone, folder, setup, library, {}, "chain/alone")
    times = pathdeck.timeline(alone, None, setup.levels.ramp(alone["pins"][0]["slew_ps"]))
    opening = times.launch_ps - record["borrowed"]["given_ps"]
    ramp = setup.levels.ramp(next(pin["slew_ps"] for pin in record["pins"] if pin["pin"] == "cb/Y"))
    wave = pwl([(0, 0.0), (10, VDD), (opening - 60, VDD), (opening - 60 + ramp, 0.0), (opening - ramp / 2, 0.0),
                (opening + ramp / 2, VDD)])
    text, count = re.subn(r"^(v\d+ lh/CLK 0) 0\.7$", rf"\1 {wave}", deck.text, flags=re.MULTILINE)
    assert count == 1
    clocked = Deck("chain/alone_clocked", text, deck.expected, deck.levels, VDD)
    nominal = pathdeck.path_deck(record, folder, setup, library, {}, "chain/nominal")
    whole, part = runner.run([nominal, clocked])
    segment = pathdeck.segment_delay_ps(record, whole)
    alone_ps = pathdeck.segment_delay_ps(alone, part)
    print(f"\nsegment: {segment:.3f} ps in the chain, {alone_ps:.3f} ps from the latch alone, "
          f"OpenSTA {alone['mean_ps']:.3f} ps")
    assert abs(segment - alone_ps) <= 0.10 * alone_ps


@pytest.mark.parametrize("given, passed", [(8.651, True), (8.650, False)])
def test_latch_opening_within_the_lending_spread(chain, setup, library, tmp_path, given, passed):
    # the lending path's late arrival lies 8.65 ps after its mean
    _, record = chain
    borrowed = {**record["borrowed"], "given_ps": given, "arrival_ps": 100.0, "late_arrival_ps": 108.65}
    changed = {**record, "borrowed": borrowed}
    if passed:
        pathdeck.write_chain(changed, tmp_path, setup, library)
    else:
        with pytest.raises(PathDeckError, match="lh opens 8.65 ps before its data arrives, within the lending "
                                                "path's spread of 8.650 ps"):
            pathdeck.write_chain(changed, tmp_path, setup, library)


def test_chain_deck_without_its_borrowing_latch_fails(chain, setup, library):
    # the held-open latch is the only register beside the launch register
    folder, record = chain
    plain = {key: value for key, value in record.items() if key != "borrowed"}
    with pytest.raises(PathDeckError, match="a register path needs one launch register, the deck has 2"):
        pathdeck.path_deck(plain, folder, setup, library, {}, "chain/plain")
