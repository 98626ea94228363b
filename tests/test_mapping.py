import re
from pathlib import Path

import pytest

from vestat import mapping
from vestat.cli import main
from vestat.mapping import MappingError
from vestat.sta import StaError

ROOT = Path(__file__).resolve().parent.parent
MERGED_LIBERTY = ROOT / "lib" / "merged" / "vestat_asap7_RVT_TT.lib"
RTL = ROOT / "tests" / "cases" / "counter_shift.v"
SDC = ROOT / "tests" / "cases" / "counter_shift.sdc"
TOP = "counter_shift"
FLOP = "DFFHQNx1_ASAP7_75t_R"
REGISTER_BITS = 8
LOGIC_CELLS = {"INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R", "BUFx2_ASAP7_75t_R"}

# two rings of ten registers each, equal from zero, which no induction within the script's 8 steps can show
RING_RTL = """module ring (clock, out);
  input clock;
  output out;
  reg [9:0] first, second;

  always @(posedge clock) begin
    first <= {first[8:0], first[9]};
    second <= {second[8:0], second[9]};
  end
  assign out = first[0] ^ second[0];
endmodule
"""
RING_NETLIST = """module ring (clock, out);
  input clock;
  output out;

  assign out = 1'b0;
endmodule
"""


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return mapping.map_design(RTL, TOP, MERGED_LIBERTY, tmp_path_factory.mktemp("mapping"))


def swap_first_data_inputs(text):
    first, second = re.findall(r"\.D\(([^)]+)\)", text)[:2]
    text = text.replace(f".D({first})", ".D(@swap@)", 1)
    text = text.replace(f".D({second})", f".D({first})", 1)
    return text.replace(".D(@swap@)", f".D({second})", 1)


def buffer_first_inverter(text):
    return text.replace("INVx1_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", 1)


def without_cell(text, cell):
    begin = text.index(f"  cell ({cell})")
    end = text.index("  cell (", begin + 1)
    return text[:begin] + text[end:]


# live run
def test_map_counts(mapped):
    netlist, counts = mapped
    assert counts[FLOP] == REGISTER_BITS
    assert set(counts) - {FLOP} <= LOGIC_CELLS
    assert sum(counts.values()) < 100, counts


def test_mapped_netlist_is_equal(mapped):
    netlist, counts = mapped
    assert mapping.prove(RTL, netlist, TOP, MERGED_LIBERTY) >= 1


def test_sta_reads_mapped_netlist(mapped):
    netlist, counts = mapped
    slacks = mapping.read_in_sta(netlist, TOP, MERGED_LIBERTY, SDC)
    assert set(slacks) == {"min", "max"}


def test_command_line(capsys, tmp_path):
    main(["map", "--rtl", str(RTL), "--top", TOP, "--sdc", str(SDC), "--lib", str(MERGED_LIBERTY),
          "--out", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert lines[0].startswith(f"mapped {TOP} to ")
    assert lines[1].startswith("proved ")
    assert lines[2].startswith("sta read ")


# failed proofs
@pytest.mark.parametrize("change", [swap_first_data_inputs, buffer_first_inverter])
def test_changed_netlist_fails_proof(mapped, tmp_path, change):
    netlist, counts = mapped
    text = netlist.read_text()
    changed = tmp_path / netlist.name
    changed.write_text(change(text))
    assert changed.read_text() != text
    with pytest.raises(MappingError, match="proof did fail"):
        mapping.prove(RTL, changed, TOP, MERGED_LIBERTY)


def test_cell_without_a_model_fails_proof(mapped, tmp_path):
    # ICGx2's GCLK has a state_function and no function, so the proof has no model of it
    netlist, counts = mapped
    changed = tmp_path / netlist.name
    changed.write_text(netlist.read_text().replace("INVx1_ASAP7_75t_R", "ICGx2_ASAP7_75t_R", 1))
    with pytest.raises(MappingError, match=r"Module `\\ICGx2_ASAP7_75t_R' referenced in module `\\counter_shift' .* "
                                           r"is not part of the design"):
        mapping.prove(RTL, changed, TOP, MERGED_LIBERTY)


def test_undecided_proof_fails(tmp_path):
    rtl = tmp_path / "ring_rtl.v"
    rtl.write_text(RING_RTL)
    netlist = tmp_path / "ring.v"
    netlist.write_text(RING_NETLIST)
    with pytest.raises(MappingError, match="proof did fail"):
        mapping.prove(rtl, netlist, "ring", MERGED_LIBERTY)


def test_blackbox_cells_fail_proof(mapped, tmp_path):
    netlist, counts = mapped
    script = tmp_path / "blackbox.tcl"
    script.write_text(mapping.PROVE_SCRIPT.read_text().replace("read_liberty ", "read_liberty -lib ", 1))
    with pytest.raises(MappingError, match="selection is not empty"):
        mapping.yosys(script, {"VESTAT_RTL": str(RTL), "VESTAT_TOP": TOP, "VESTAT_LIBERTY": str(MERGED_LIBERTY),
                               "VESTAT_NETLIST": str(netlist)})


# failed runs
def test_yosys_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MappingError, match="yosys is not on PATH"):
        mapping.map_design(RTL, TOP, MERGED_LIBERTY, tmp_path / "mapping")


def test_library_missing(mapped, tmp_path):
    netlist, counts = mapped
    absent = tmp_path / "absent.lib"
    with pytest.raises(MappingError, match="absent.lib: no such library"):
        mapping.map_design(RTL, TOP, absent, tmp_path / "mapping")
    with pytest.raises(MappingError, match="absent.lib: no such library"):
        mapping.prove(RTL, netlist, TOP, absent)


def test_unmapped_flop(tmp_path):
    # every flip-flop goes, since Yosys builds a rising flop from DFFLQNx2 and an inverter
    liberty = tmp_path / "no_flop.lib"
    liberty.write_text(without_cell(without_cell(MERGED_LIBERTY.read_text(), FLOP), "DFFLQNx2_ASAP7_75t_R"))
    with pytest.raises(MappingError, match="D flip-flops are not supported"):
        mapping.map_design(RTL, TOP, liberty, tmp_path / "mapping")


def test_sta_link_warning(mapped, tmp_path):
    netlist, counts = mapped
    changed = tmp_path / netlist.name
    changed.write_text(netlist.read_text().replace("NAND2xp5_ASAP7_75t_R", "NAND2xp5_ABSENT", 1))
    with pytest.raises(StaError, match="NAND2xp5_ABSENT"):
        mapping.read_in_sta(changed, TOP, MERGED_LIBERTY, SDC)


def test_sta_constraint_warning(mapped, tmp_path):
    netlist, counts = mapped
    sdc = tmp_path / SDC.name
    sdc.write_text(SDC.read_text().replace("{enable serial_in}", "{enable serial_in absent_in}"))
    with pytest.raises(StaError, match="absent_in"):
        mapping.read_in_sta(netlist, TOP, MERGED_LIBERTY, sdc)
