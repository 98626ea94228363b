import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from vestat import netlist
from vestat.char import RESISTANCE_FLOOR, Setup
from vestat.errors import VestatError
from vestat.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent

KIT_NETLIST = Path(os.path.expandvars("$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"))
KIT_MODELS = Path(os.path.expandvars("$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"))
MERGED_LIBERTY = Path(__file__).resolve().parent.parent / "lib" / "merged" / "vestat_asap7_RVT_TT.lib"

DEVICE_COUNTS = {
    "INVx1_ASAP7_75t_R": 2,
    "NAND2xp5_ASAP7_75t_R": 4,
    "BUFx2_ASAP7_75t_R": 6,
    "DFFHQNx1_ASAP7_75t_R": 24,
    "DFFLQNx2_ASAP7_75t_R": 26,
    "DHLx1_ASAP7_75t_R": 16,
    "DLLx1_ASAP7_75t_R": 16,
    "SDFHx1_ASAP7_75t_R": 32,
    "ICGx2_ASAP7_75t_R": 28,
}

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


@pytest.fixture(scope="module")
def kit_blocks():
    assert KIT_NETLIST.is_file(), f"kit netlist {KIT_NETLIST} is missing"
    text = KIT_NETLIST.read_text()
    starts = {match.group(1): match.start() for match in re.finditer(r"^\.subckt (\S+)", text, re.MULTILINE)}
    return text, starts


@pytest.fixture(scope="module")
def subckts(kit_blocks):
    return netlist.read_subckts(KIT_NETLIST)


def value(word):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", word.lower())
    assert match and match.group(2) in SCALE, f"kit value {word!r} has a form the test does not read"
    return float(match.group(1)) * SCALE[match.group(2)]


def raw_block(kit_blocks, name):
    text, starts = kit_blocks
    assert name in starts, f"{name} is not in {KIT_NETLIST}"
    end = re.compile(r"^\.ends\b", re.MULTILINE).search(text, starts[name])
    assert end, f"{name} has no .ends in {KIT_NETLIST}"
    lines = []
    for line in text[starts[name]:end.start()].splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [[word for word in line.split() if not word.startswith("$")] for line in lines]


def kit_cell(kit_blocks, cell):
    header, *elements = raw_block(kit_blocks, cell)
    transistors = {}
    resistors = []
    capacitors = []
    instances = []

    # cell body
    for words in elements:
        letter = words[0][0].lower()
        if letter == "m":
            nfin = [w.split("=")[1] for w in words if w.lower().startswith("nfin=")]
            assert int(words[0][1:]) not in transistors, f"{cell}: {words[0]} appears twice"
            transistors[int(words[0][1:])] = {"gate": words[2], "model": words[5], "nfin": int(nfin[0])}
        elif letter == "x":
            assert words[-1].startswith(f"PM_{cell}%"), words
            instances.append(words[-1])
        elif letter == "r":
            resistors.append(value(words[3]))
        elif letter == "c":
            capacitors.append(value(words[3]))
        else:
            raise AssertionError(f"{cell}: element {words[0]} is of a kind the test does not read")

    # parasitic blocks
    for name in instances:
        for words in raw_block(kit_blocks, name)[1:]:
            letter = words[0][0].lower()
            assert letter in "rc", f"{name}: element {words[0]}"
            (resistors if letter == "r" else capacitors).append(value(words[3]))
    return {"ports": header[2:], "transistors": transistors, "resistors": resistors, "capacitors": capacitors}


def flat_elements(text):
    lines = text.splitlines()
    transistors = {}
    sources = {}
    resistors = []
    capacitors = []
    for line in lines[2:]:
        words = line.split()
        if words[0].startswith("NM"):
            assert int(words[0][2:]) not in transistors, line
            transistors[int(words[0][2:])] = words
        elif words[0].startswith("VT"):
            assert int(words[0][2:]) not in sources, line
            sources[int(words[0][2:])] = line
        elif words[0][0].lower() == "r":
            resistors.append(value(words[3]))
        elif words[0][0].lower() == "c":
            capacitors.append(value(words[3]))
        else:
            assert words[0] == ".ends", line
    return transistors, sources, resistors, capacitors


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNTS))
def test_flat_cell_matches_kit(kit_blocks, subckts, cell):
    kit = kit_cell(kit_blocks, cell)
    flat = netlist.flatten_cell(subckts, cell)
    transistors, sources, resistors, capacitors = flat_elements(flat.text)

    assert len(kit["transistors"]) == DEVICE_COUNTS[cell]
    assert len(transistors) == DEVICE_COUNTS[cell]
    assert len(flat.devices) == DEVICE_COUNTS[cell]
    assert len(resistors) == len(kit["resistors"])
    assert len(capacitors) == len(kit["capacitors"])
    assert math.isclose(sum(resistors), sum(kit["resistors"]), rel_tol=1e-9)
    assert math.isclose(sum(capacitors), sum(kit["capacitors"]), rel_tol=1e-9)


@pytest.mark.parametrize("cell", sorted(DEVICE_COUNTS))
def test_flat_cell_form(kit_blocks, subckts, cell):
    kit = kit_cell(kit_blocks, cell)
    flat = netlist.flatten_cell(subckts, cell)
    lines = flat.text.splitlines()
    transistors, sources, _, _ = flat_elements(flat.text)

    assert not re.search(r"\bW=", flat.text, re.IGNORECASE)
    assert "$" not in flat.text
    assert lines[0] == f".subckt {cell} {' '.join(kit['ports'])}"
    assert flat.ports == kit["ports"]
    assert lines[1].startswith("+")
    assert lines[1][1:].split() == [f"dvt{k}=0" for k in sorted(kit["transistors"])]
    assert lines[-1] == ".ends"

    # shifted gates
    assert sorted(transistors) == sorted(kit["transistors"])
    assert sorted(sources) == sorted(kit["transistors"])
    for k, device in kit["transistors"].items():
        gate = device["gate"]
        polarity = {"nmos": -1, "pmos": 1}[device["model"][:4]]
        words = transistors[k]
        assert words[0] == f"NM{k}"
        assert words[2] == f"{gate}_vt{k}"
        assert words[5] == device["model"]
        assert f"nfin={device['nfin']}" in words
        assert sources[k] == f"VT{k} {gate}_vt{k} {gate} dc={{dvt{k}*{polarity}}}"

    # device list
    assert [d.index for d in flat.devices] == sorted(kit["transistors"])
    for device in flat.devices:
        kit_device = kit["transistors"][device.index]
        assert device.name == f"NM{device.index}"
        assert device.nfin == kit_device["nfin"]
        assert device.gate == kit_device["gate"]
        assert device.kind == kit_device["model"][0]


def write_netlist(tmp_path, text):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return path


PARASITIC = """\
.subckt PM_TINY%A vss 1 2
r1 1 2 5
c1 2 vss 0.1f
.ends
"""


def tiny_cell(body):
    return PARASITIC + ".subckt TINY VSS VDD A Y\n" + body + ".ends\n"


GOOD_BODY = """\
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=2.7e-08 nfin=1 $X=0.071
x_PM_TINY%A vss A N_M0_g PM_TINY%A
x_PM_TINY%B vss A N_M1_g PM_TINY%A
"""


def test_tiny_cell(tmp_path):
    subckts = netlist.read_subckts(write_netlist(tmp_path, tiny_cell(GOOD_BODY)))
    flat = netlist.flatten_cell(subckts, "TINY")
    assert flat.text.splitlines() == [
        ".subckt TINY VSS VDD A Y",
        "+ dvt0=0 dvt1=0",
        "NM0 Y N_M0_g_vt0 VSS VSS nmos_rvt L=2e-08 nfin=1",
        "VT0 N_M0_g_vt0 N_M0_g dc={dvt0*-1}",
        "NM1 Y N_M1_g_vt1 VDD VDD pmos_rvt L=2e-08 nfin=1",
        "VT1 N_M1_g_vt1 N_M1_g dc={dvt1*1}",
        "rp1_1 A N_M0_g 5",
        "cp1_1 N_M0_g vss 0.1f",
        "rp2_1 A N_M1_g 5",
        "cp2_1 N_M1_g vss 0.1f",
        ".ends",
    ]


def test_cell_missing(tmp_path):
    subckts = netlist.read_subckts(write_netlist(tmp_path, tiny_cell(GOOD_BODY)))
    with pytest.raises(NetlistError, match="nokit_cell is not in the kit netlist"):
        netlist.flatten_cell(subckts, "nokit_cell")


def test_subckt_without_ends(tmp_path):
    path = write_netlist(tmp_path, PARASITIC + ".subckt TINY VSS VDD A Y\n" + GOOD_BODY)
    with pytest.raises(NetlistError, match="subcircuit TINY has no .ends"):
        netlist.read_subckts(path)


def test_subckt_opens_inside_another(tmp_path):
    path = write_netlist(tmp_path, ".subckt TINY VSS VDD A Y\n" + GOOD_BODY + PARASITIC)
    with pytest.raises(NetlistError, match="PM_TINY%A opens inside TINY"):
        netlist.read_subckts(path)


def test_transistor_without_nfin(tmp_path):
    body = GOOD_BODY.replace("pmos_rvt L=2e-08 W=2.7e-08 nfin=1", "pmos_rvt L=2e-08 W=2.7e-08")
    subckts = netlist.read_subckts(write_netlist(tmp_path, tiny_cell(body)))
    with pytest.raises(NetlistError, match="TINY: transistor M1 has no nfin"):
        netlist.flatten_cell(subckts, "TINY")


def test_parasitic_instance_node_count(tmp_path):
    body = GOOD_BODY.replace("x_PM_TINY%B vss A N_M1_g PM_TINY%A", "x_PM_TINY%B vss N_M1_g PM_TINY%A")
    subckts = netlist.read_subckts(write_netlist(tmp_path, tiny_cell(body)))
    with pytest.raises(NetlistError, match="x_PM_TINY%B connects 2 nodes to PM_TINY%A, which has 3"):
        netlist.flatten_cell(subckts, "TINY")


def test_element_without_rule(tmp_path):
    subckts = netlist.read_subckts(write_netlist(tmp_path, tiny_cell(GOOD_BODY + "L1 A Y 1n\n")))
    with pytest.raises(NetlistError, match="TINY: element L1 has no rule for flattening"):
        netlist.flatten_cell(subckts, "TINY")


@pytest.mark.parametrize("word, expected", [
    ("0.00251825f", 2.51825e-18),
    ("10.3626", 10.3626),
    ("2e-08", 2e-08),
    ("3meg", 3e6),
    ("1.5k", 1500.0),
    ("4.7pF", 4.7e-12),
    (".5n", 5e-10),
])
def test_spice_number(word, expected):
    assert math.isclose(netlist.spice_number(word), expected, rel_tol=1e-12)


@pytest.mark.parametrize("word, expected", [("3a", 3e-18), ("1mil", 2.54e-5)])
def test_spice_number_scales_ngspice_reads(word, expected):
    assert math.isclose(netlist.spice_number(word), expected, rel_tol=1e-12)


@pytest.mark.parametrize("word", ["abc", "1.2.3f", "f10", "", "--1", "1e+"])
def test_spice_number_garbled(word):
    with pytest.raises(NetlistError, match="is not a SPICE number"):
        netlist.spice_number(word)


def test_floor_resistors_raises_only_the_resistors_below_the_floor():
    text = "\n".join([".subckt TINY VSS VDD A Y", "+ dvt0=0", "rp1_1 N_1 N_2 1e-05", "rp1_2 N_2 N_3 0.0308642",
                      "cp1_1 N_1 vss 1e-05f", "NM0 Y A_vt0 VSS VSS nmos_rvt L=2e-08 nfin=1", ".ends", ""])
    floored = netlist.floor_resistors(text, 1e-3).splitlines()
    assert floored[2] == "rp1_1 N_1 N_2 0.001"
    assert floored[3:] == text.splitlines()[3:]


def test_floor_resistors_keeps_every_resistor_of_a_kit_cell_at_or_above_the_floor(subckts):
    floored = netlist.floor_resistors(netlist.flatten_cell(subckts, "DFFHQNx1_ASAP7_75t_R").text, 1e-3)
    values = [netlist.spice_number(line.split()[3]) for line in floored.splitlines() if line.startswith("r")]
    assert values and min(values) == 1e-3


def test_errors_are_vestat_errors():
    assert issubclass(NetlistError, VestatError)


TWO_INVERTERS = """\
module top (a, y);
  input a;
  output y;
  wire n1;
  INVx1_ASAP7_75t_R u1 (.A(a), .Y(n1));
  INVx1_ASAP7_75t_R u2 (.A(n1), .Y(y));
endmodule
"""


def write_path_spice(tmp_path, liberty):
    prepared = tmp_path / "cells.sp"
    netlist.prepare(KIT_NETLIST, ["INVx1_ASAP7_75t_R"], prepared)
    verilog = tmp_path / "top.v"
    verilog.write_text(TWO_INVERTERS)
    script = tmp_path / "path.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {verilog}",
        "link_design top",
        "create_clock -name clk -period 1000",
        "set_input_delay 0 -clock clk [get_ports a]",
        "set_output_delay 0 -clock clk [get_ports y]",
        f"write_path_spice -path_args {{-to y}} -spice_file {tmp_path / 'path'} -lib_subckt_file {prepared} "
        f"-model_file {KIT_MODELS} -power VDD -ground VSS -simulator ngspice",
        "",
    ]))
    return subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, cwd=tmp_path)


def test_write_path_spice_takes_prepared_cells(tmp_path):
    assert MERGED_LIBERTY.is_file(), f"merged library {MERGED_LIBERTY} is missing"
    result = write_path_spice(tmp_path, MERGED_LIBERTY)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Error" not in output, output
    written = sorted(tmp_path.glob("path_*.subckt"))
    assert written, f"write_path_spice wrote no subcircuit file; files: {sorted(p.name for p in tmp_path.iterdir())}"
    assert any(".subckt INVx1_ASAP7_75t_R" in path.read_text() for path in written)


def test_decks_read_a_floored_copy_of_the_flat_cell(tmp_path):
    setup = Setup(ROOT / "config" / "local.toml", tmp_path / "build", workers=1)
    cell = setup.cell(("DFFHQNx1_ASAP7_75t_R", "flip_flop_rising", "storage=N_M6_d,N_M3_d,N_M7_d,N_M10_d"))
    flat = cell.netlist.read_text()
    floored = Path(setup.deck_config(cell)["cells_netlist"])
    assert floored != cell.netlist and floored.parent == cell.netlist.parent
    assert " 1e-05" in flat and " 1e-05" not in floored.read_text()
    assert floored.read_text() == netlist.floor_resistors(flat, RESISTANCE_FLOOR)
    assert cell.netlist.read_text() == flat
