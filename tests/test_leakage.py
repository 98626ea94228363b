from pathlib import Path

import pytest

from vestat import char, decks, liberty
from vestat.cells import CLASSES, LeakageState
from vestat.char import CharError, leakage_current
from vestat.ngspice import RunError, parse_output

ROOT = Path(__file__).resolve().parent.parent
CONFIG = {"kit": {"models": "/kit/models.pm"}, "cells_netlist": "/build/netlist/TINY_leakage.sp", "temperature": 25}
VDD = 0.7


class TinyCell:
    name = "TINY"
    ports = ["VSS", "VDD", "A", "Y"]


STATE = LeakageState({"A": 1}, "Y", 0, {"N1": 1}, ("N1",))


def deck(ground="vss"):
    return decks.leakage(f"TINY/leakage/A/storage/{ground}", "leakage TINY", CONFIG, TinyCell(), STATE, VDD, ("N1",),
                         ground)


def output(level_out=0.0, level_n1=0.7, end="0.000000000000e+00", drop=(), extra=""):
    values = {"level_out": level_out, "level_n1": level_n1, "current_vdd": 1e-10, "current_vss": 1e-10,
              "current_a": -1e-12}
    lines = [f"{name} = {value:.12e}" for name, value in values.items() if name not in drop]
    return extra + "\n".join(lines) + f"\nvestat_end = {end}\n"


# levels

@pytest.mark.parametrize("share, passed", [(0.09, True), (0.11, False)])
def test_storage_node_level_within_a_tenth_of_the_supply(share, passed):
    text = output(level_n1=VDD * (1 - share))
    if passed:
        assert parse_output(deck(), text)["level_n1"] == pytest.approx(VDD * (1 - share))
    else:
        with pytest.raises(RunError, match=r"deck TINY/leakage/A/storage/vss: level_n1 is 0.623 V where the state "
                                           "the deck sets makes it high"):
            parse_output(deck(), text)


@pytest.mark.parametrize("share, passed", [(0.09, True), (0.11, False)])
def test_output_level_within_a_tenth_of_the_supply(share, passed):
    text = output(level_out=VDD * share)
    if passed:
        parse_output(deck(), text)
    else:
        with pytest.raises(RunError, match="level_out is 0.077 V"):
            parse_output(deck(), text)


# missing and failed runs

@pytest.mark.parametrize("name", ["current_vss", "current_vdd", "current_a", "level_n1"])
def test_missing_line_fails(name):
    with pytest.raises(RunError, match=f"measure {name} is absent"):
        parse_output(deck(), output(drop=(name,)))


def test_garbled_current_fails():
    with pytest.raises(RunError, match="measure current_vss is not a number"):
        parse_output(deck(), output().replace("current_vss = 1.000000000000e-10", "current_vss = nan(ind)"))


@pytest.mark.parametrize("end, extra", [
    ("2.500000000000e-01", ""),
    ("0.000000000000e+00", "dc simulation(s) aborted\n"),
    ("0.000000000000e+00", "Error: Transient op failed, timestep too small\n"),
])
def test_release_that_stops_short_fails(end, extra):
    with pytest.raises(RunError, match="the DC sweep that releases the held nodes stopped short of zero"):
        parse_output(deck(), output(end=end, extra=extra))


def test_run_without_end_marker_fails():
    with pytest.raises(RunError, match="ended without the end marker"):
        parse_output(deck(), output().replace("vestat_end", "vestat_stop"))


# balance

def grounded(returned_vss, inputs_low, delivered_vdd, inputs_high):
    return {"vss": {"current_vss": returned_vss, "current_a": inputs_low, "current_b": 0.0},
            "vdd": {"current_vdd": delivered_vdd, "current_a": 0.0, "current_b": -inputs_high}}


BALANCE_STATE = LeakageState({"A": 0, "B": 1}, "Y", 1)


@pytest.mark.parametrize("delivered, returned, passed", [
    (102e-12, 100e-12, False), (100e-12, 102e-12, False),
    (100.9e-12, 100e-12, True), (100e-12, 100.9e-12, True),
])
def test_supplies_balance_within_one_percent_in_both_orders(delivered, returned, passed):
    runs = grounded(returned - 1e-12, 1e-12, delivered - 2e-12, 2e-12)
    if passed:
        assert leakage_current(TinyCell(), "!A & B", BALANCE_STATE, runs) == pytest.approx((delivered, returned))
    else:
        with pytest.raises(CharError, match=r"TINY: in state !A & B VDD and the high inputs deliver .* pA where VSS "
                                            r"and the low inputs return .* pA, (2\.00|1\.96)% apart against 1%"):
            leakage_current(TinyCell(), "!A & B", BALANCE_STATE, runs)


def test_currents_read_on_the_grounded_rail_only():
    # the far rail's figures in each run are wrong on purpose and must not count
    runs = grounded(99e-12, 1e-12, 98e-12, 2e-12)
    runs["vss"]["current_vdd"] = 500e-12
    runs["vdd"]["current_vss"] = 1e-12
    assert leakage_current(TinyCell(), "!A & B", BALANCE_STATE, runs) == pytest.approx((100e-12, 100e-12))


def test_no_current_fails():
    with pytest.raises(CharError, match="VDD and the high inputs deliver 0 pA"):
        leakage_current(TinyCell(), "!A & B", BALANCE_STATE, grounded(1e-12, 0.0, 0.0, 0.0))


# routes

class FailingRunner:
    def attempt(self, deck_list):
        return [RunError(f"deck {deck.name}: level_out is 0 V where the state the deck sets makes it high")
                for deck in deck_list]


def test_state_that_no_route_reaches_fails_with_the_state_named(tmp_path):
    setup = char.Setup(ROOT / "config" / "local.toml", tmp_path / "build", workers=1)
    setup.runner = FailingRunner()
    cell = setup.cell(("DHLx1_ASAP7_75t_R", "latch_high", "storage=N_M6_d,N_M3_d"))
    with pytest.raises(CharError, match=r"DHLx1_ASAP7_75t_R: no route reached state !CLK & !D & !Q \(storage: deck "
                                        r"DHLx1_ASAP7_75t_R/leakage/nCLK_nD_nQ/storage/vss: level_out is 0 V .*\), "
                                        r"and 5 more states failed"):
        char.leakage(setup, cell)


def test_unknown_route_fails():
    with pytest.raises(CharError, match="unknown leakage route 'free'"):
        char.held_nodes(STATE, "free")


# second route

def figure(setup, cell, when, state, held):
    runs = setup.runner.run([decks.leakage(f"{cell.name}/leakage/second/{ground}", "second route",
                                           setup.deck_config(cell), cell, state, VDD, held, ground)
                             for ground in decks.GROUNDS])
    return leakage_current(cell, when, state, dict(zip(decks.GROUNDS, runs)))[0]


@pytest.mark.parametrize("name, kind, storage, state", [
    ("DFFLQNx2_ASAP7_75t_R", "flip_flop_falling", "storage=N_M6_d,N_M3_d,N_M7_d,N_M10_d", {"CLK": 0, "D": 0, "QN": 1}),
    ("DHLx1_ASAP7_75t_R", "latch_high", "storage=N_M6_d,N_M3_d", {"CLK": 0, "D": 1, "Q": 0}),
])
def test_second_route_gives_the_same_current(tmp_path, name, kind, storage, state):
    # every storage node held, against one node of the holding latch alone
    setup = char.Setup(ROOT / "config" / "local.toml", tmp_path / "build", workers=2)
    cell = setup.cell((name, kind, storage))
    when = CLASSES[kind].when(cell, state)
    leak = CLASSES[kind].leakage(cell, state)
    first = figure(setup, cell, when, leak, tuple(leak.storage))
    second = figure(setup, cell, when, leak, leak.holding[:1])
    assert second == pytest.approx(first, rel=0.01)


# library rewrite

def one_cell_library(path, leakage_groups):
    path.write_text("\n".join([
        "library (vestat_asap7_RVT_TT) {",
        "  /* written by vestat char at commit abc1234 on 2026-12-20 18:51 UTC */",
        '  comment : "written by vestat char at commit abc1234 on 2026-12-20 18:51 UTC";',
        "  cell (TINY) {",
        "    area : 0.1;",
        *leakage_groups,
        "    pin (A) {",
        "      direction : input;",
        "    }",
        "  }",
        "}",
    ]) + "\n")
    return path


OLD_LEAKAGE = ["    cell_leakage_power : 9;", "    leakage_power () {", '      when : "A";', "      value : 9;",
               "      related_pg_pin : VDD;", "    }", "    leakage_power () {", '      when : "!A";',
               "      value : 9;", "      related_pg_pin : VDD;", "    }"]
NEW = {"cell_leakage_power": 12.5, "states": [("!A", 10.5), ("A", 14.5)]}


def test_rewrite_replaces_the_leakage_and_keeps_the_rest(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD_LEAKAGE)
    liberty.replace_leakage(path, "TINY", NEW, "leakage rewritten by vestat leakage at commit def5678")
    lines = path.read_text().splitlines()
    assert lines[1] == ("  /* written by vestat char at commit abc1234 on 2026-12-20 18:51 UTC; leakage rewritten by "
                        "vestat leakage at commit def5678 */")
    assert lines[4:17] == ["    area : 0.1;", "    cell_leakage_power : 12.5;", "    leakage_power () {",
                           '      when : "!A";', "      value : 10.5;", "      related_pg_pin : VDD;", "    }",
                           "    leakage_power () {", '      when : "A";', "      value : 14.5;",
                           "      related_pg_pin : VDD;", "    }", "    pin (A) {"]


def test_rewrite_of_another_cell_fails(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD_LEAKAGE)
    before = path.read_text()
    with pytest.raises(liberty.LibertyError, match=r"holds the cells \['TINY'\], not INVx1 alone"):
        liberty.replace_leakage(path, "INVx1", NEW, "note")
    assert path.read_text() == before


def test_rewrite_without_leakage_fails(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", [])
    with pytest.raises(liberty.LibertyError, match="no leakage to replace"):
        liberty.replace_leakage(path, "TINY", NEW, "note")


def test_rewrite_of_a_missing_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read library"):
        liberty.replace_leakage(tmp_path / "absent.lib", "TINY", NEW, "note")


def test_rewrite_with_a_non_finite_leakage_fails(tmp_path):
    path = one_cell_library(tmp_path / "TINY.lib", OLD_LEAKAGE)
    with pytest.raises(liberty.LibertyError):
        liberty.replace_leakage(path, "TINY", {"cell_leakage_power": float("nan"), "states": [("A", 1.0)]}, "note")
