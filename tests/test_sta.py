import re
import shutil
from pathlib import Path

import pytest

from vestat import sta, stats
from vestat.liberty import read_tables
from vestat.sta import StaError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tcl" / "sigma_modes.tcl"
MERGED_LIBERTY = ROOT / "lib" / "merged" / "vestat_asap7_RVT_TT.lib"
NETLIST = ROOT / "tests" / "cases" / "two_flops.v"
SDC = ROOT / "tests" / "cases" / "two_flops.sdc"
FLOP = "DFFHQNx1_ASAP7_75t_R"
MODES = ("scalar", "normal")
CHECKS = (("setup_path", "setup_rising"), ("hold_path", "hold_rising"))
STATEMENT = ("the statement in README.md and doc/method.rst that sta reads the delay and transition sigma "
             "and applies neither constraint sigma table must change")
# allow 3e-3 ps, since three printed digits round each figure by up to 0.0005 ps and the quantile scales the sigma's
PRINT_PS = 3e-3


def variables(mode, liberty=MERGED_LIBERTY, netlist=NETLIST):
    return {"VESTAT_LIBERTY": str(liberty), "VESTAT_NETLIST": str(netlist), "VESTAT_SDC": str(SDC),
            "VESTAT_POCV_MODE": mode}


def sigma_lines(arcs):
    return {arc: [label for label in entry["figures"] if "sigma" in label] for arc, entry in arcs.items()}


@pytest.fixture(scope="module")
def outputs():
    # run each mode in its own process, since sta 3.1.0 crashes when the mode changes after a timing update
    return {mode: sta.run(SCRIPT, variables(mode)) for mode in MODES}


@pytest.fixture(scope="module")
def reports(outputs):
    return {mode: sta.read_sigma_modes(outputs[mode], mode) for mode in MODES}


@pytest.fixture(scope="module")
def version():
    return sta.version()


def test_normal_mode_moves_arrival_and_slew(reports, version):
    scalar, normal = reports["scalar"], reports["normal"]
    quantile = normal["quantile"]
    for path, side, sign in (("setup_path", "late", 1), ("hold_path", "early", -1)):
        before, after = scalar[path]["r1/QN"], normal[path]["r1/QN"]
        arc = f"CLK ^ -> QN {before['edge']}"
        figures = normal["launch_arcs"][arc]["figures"]
        assert after["arrival"] != before["arrival"], f"sta {version}: {path} r1/QN arrival is equal in both modes"
        assert after["slew"] != before["slew"], f"sta {version}: {path} r1/QN slew is equal in both modes"
        assert after["arrival"] == pytest.approx(before["arrival"] + sign * quantile * figures[f"Delay sigma({side})"],
                                                 abs=PRINT_PS), path
        assert after["slew"] == pytest.approx(before["slew"] + sign * quantile * figures[f"Slew sigma({side})"],
                                              abs=PRINT_PS), path


def constraint_sigma(tables, report, timing_type):
    direction = "rise" if report["r2/D"]["edge"] == "^" else "fall"
    table = tables[(FLOP, "D", "CLK", timing_type, f"ocv_sigma_{direction}_constraint")]
    return stats.bilinear(table["index_1"], table["index_2"], table["values"], report["r2/D"]["slew"],
                          report["r1/CLK"]["slew"])


def test_normal_mode_leaves_setup_and_hold(reports, version):
    tables = read_tables(MERGED_LIBERTY)
    quantile = reports["normal"]["quantile"]
    for path, timing_type in CHECKS:
        scalar, normal = reports["scalar"][path], reports["normal"][path]
        sigma = constraint_sigma(tables, scalar, timing_type)

        # require a sigma that moves the check well past the printed digits, or equal checks prove nothing
        assert quantile * sigma > 100 * PRINT_PS, f"{timing_type} sigma is {sigma:.3f} ps"
        assert normal["check"] == scalar["check"], (
            f"sta {version} moved the library {timing_type} time of {path} from {scalar['check']} ps to "
            f"{normal['check']} ps in normal mode, where the table's sigma is {sigma:.3f} ps, so {STATEMENT}")

    for section in ("setup_arcs", "hold_arcs"):
        scalar, normal = reports["scalar"][section], reports["normal"][section]
        assert set(scalar) == set(normal) == {"CLK ^ -> D ^", "CLK ^ -> D v"}, section
        for arc in scalar:
            assert normal[arc]["figures"]["Check"] == scalar[arc]["figures"]["Check"], (
                f"sta {version} report_dcalc moved {section} {arc} in normal mode, so {STATEMENT}")


def test_misspelled_tables_move_setup_and_hold(tmp_path, reports, version):
    liberty = tmp_path / "misspelled.lib"
    text = MERGED_LIBERTY.read_text()
    liberty.write_text(re.sub(r"\bocv_sigma_(rise|fall)_constraint\b", r"ocv_sigma_\1_constraiint", text))
    misspelled = sta.read_sigma_modes(sta.run(SCRIPT, variables("normal", liberty=liberty)), "normal")

    tables = read_tables(MERGED_LIBERTY)
    quantile = misspelled["quantile"]
    for (path, timing_type), sign in zip(CHECKS, (-1, 1)):
        scalar = reports["scalar"][path]
        sigma = constraint_sigma(tables, scalar, timing_type)
        assert misspelled[path]["check"] == pytest.approx(scalar["check"] + sign * quantile * sigma, abs=PRINT_PS), (
            f"sta {version} no longer applies the constraint sigma under the name ocv_sigma_*_constraiint, "
            f"so {STATEMENT}")


def test_dcalc_prints_sigma_on_delay_arcs_only(reports, version):
    normal = reports["normal"]
    # expect no sigma on the check arcs even where sta applies one, so only the path checks detect it
    for section in ("setup_arcs", "hold_arcs"):
        assert sigma_lines(normal[section]) == {arc: [] for arc in normal[section]}, (
            f"sta {version} report_dcalc now prints a sigma on the {section} in normal mode: "
            f"{sigma_lines(normal[section])}")

    launch = sigma_lines(normal["launch_arcs"])
    assert set(launch) == {"CLK ^ -> QN ^", "CLK ^ -> QN v"}
    for arc, labels in launch.items():
        assert {"Delay sigma(early)", "Delay sigma(late)"} <= set(labels), f"sta {version} {arc}: {labels}"
    assert sigma_lines(reports["scalar"]["launch_arcs"]) == {arc: [] for arc in launch}


# failed runs
def test_sta_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta is not on PATH"):
        sta.run(SCRIPT, variables("scalar"))
    with pytest.raises(StaError, match="sta is not on PATH"):
        sta.version()


def test_absent_library(tmp_path):
    with pytest.raises(StaError, match=r"exited with status 1(.|\n)*cannot read file"):
        sta.run(SCRIPT, variables("scalar", liberty=tmp_path / "absent.lib"))


def test_library_warning(tmp_path):
    text = MERGED_LIBERTY.read_text()
    first = text.index("cell_rise (delay_template_7x7)")
    liberty = tmp_path / "warned.lib"
    liberty.write_text(text[:first] + text[first:].replace("(delay_template_7x7)", "(absent_template)", 1))
    with pytest.raises(StaError, match="absent_template"):
        sta.run(SCRIPT, variables("scalar", liberty=liberty))


def test_link_warning(tmp_path):
    netlist = tmp_path / "two_flops.v"
    netlist.write_text(NETLIST.read_text().replace("INVx1_ASAP7_75t_R", "INVx1_ABSENT"))
    with pytest.raises(StaError, match="INVx1_ABSENT"):
        sta.run(SCRIPT, variables("scalar", netlist=netlist))


def test_unknown_mode():
    with pytest.raises(StaError, match=r"exited with status 1(.|\n)*not scalar or normal"):
        sta.run(SCRIPT, variables("gaussian"))


def fake_sta(tmp_path, monkeypatch, body):
    program = tmp_path / "sta"
    program.write_text(f"#!/bin/sh\n{body}\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")


def test_crash(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, "echo started\nkill -SEGV $$")
    with pytest.raises(StaError, match="crashed with SIGSEGV"):
        sta.run(SCRIPT, variables("scalar"))


def test_time_out(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, "exec sleep 10")
    with pytest.raises(StaError, match="did not finish"):
        sta.run(SCRIPT, variables("scalar"), timeout=1)


def test_mode_change_after_timing_update_crashes(tmp_path, version):
    script = tmp_path / "change.tcl"
    script.write_text(SCRIPT.read_text().replace("# statistical mode", "report_checks\n", 1))
    shutil.copy(SCRIPT.parent / "pocv_mode.tcl", tmp_path)
    # the mode change corrupts sta's heap, and on some runs glibc's heap check aborts before the fault
    with pytest.raises(StaError, match="crashed with SIG(SEGV|ABRT)"):
        sta.run(script, variables("normal"))


# garbled reports
def test_reads_both_modes(outputs):
    for mode in MODES:
        assert sta.read_sigma_modes(outputs[mode], mode)["mode"] == mode
    with pytest.raises(StaError, match="pocv mode scalar, not normal"):
        sta.read_sigma_modes(outputs["scalar"], "normal")


def cut_after(text, line):
    return text[: text.index(line) + len(line)]


GARBLES = {
    "ends inside a section": (lambda text: cut_after(text, "vestat begin hold_arcs"), "no end line"),
    "ends inside an arc": (lambda text: cut_after(text, "Arc type: hold"), "no end line"),
    "ends before the last section": (lambda text: cut_after(text, "vestat end hold_arcs"), "no section launch_arcs"),
    "no mode line": (lambda text: text.replace("vestat pocv_mode normal\n", ""), "no 'vestat pocv_mode' line"),
    "no setup time": (lambda text: text.replace("library setup time", "library time"), "setup time line is absent"),
    "garbled setup time": (lambda text: text.replace("-3.953  496.047   library setup time",
                                                     "-3.9x3  496.047   library setup time"), "does not parse"),
    "no pin line": (lambda text: text.replace(" r1/QN (", " r1/Q ("), "pin r1/QN is absent"),
    "garbled pin line": (lambda text: text.replace("21.989   66.106   66.106 v r1/QN", "21.989   66.106 v r1/QN"),
                         "does not parse"),
    "no path type": (lambda text: text.replace("Path Type: min", "Path: min"), "'Path Type: min'"),
    "no slack": (lambda text: text.replace("slack (MET)", "slack"), "slack line is absent"),
    "garbled sigma": (lambda text: text.replace("Delay sigma(late) = 2.825", "Delay sigma(late) = 2.8.25"),
                      "not a number"),
    "unparsed sigma": (lambda text: text.replace("Delay sigma(late) = 2.825", "Delay sigma(late): 2.825"),
                       "unparsed line"),
    "no check": (lambda text: text.replace("Check = 20.275", "Table = 20.275"), "prints no Check"),
    "no delay": (lambda text: text.replace("Delay = 57.631", ""), "prints no Delay"),
    "section twice": (lambda text: text + "vestat begin setup_path\nvestat end setup_path\n", "appears twice"),
}


@pytest.mark.parametrize("garble", GARBLES)
def test_garbled_report(outputs, garble):
    change, message = GARBLES[garble]
    text = change(outputs["normal"])
    assert text != outputs["normal"], f"{garble} changed nothing"
    with pytest.raises(StaError, match=re.escape(message)):
        sta.read_sigma_modes(text, "normal")
