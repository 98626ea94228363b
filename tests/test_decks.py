import re

import pytest

from vestat import decks
from vestat.cells import LeakageState, Stimulus
from vestat.decks import DeckError
from vestat.errors import VestatError

TEMPLATES = sorted(path.name for path in decks.DECK_DIR.glob("*.sp"))
POWER_UP = [name for name in TEMPLATES if name != "leakage.sp"]
# the path deck is filled by vestat.pathdeck, with fields of its own
CELL_DECKS = [name for name in POWER_UP if name != "path.sp"]
LEAKAGE_CONFIG = {"kit": {"models": "/kit/models.pm"}, "cells_netlist": "/build/netlist/TINY_leakage.sp",
                  "temperature": 25}
CONFIG = {
    "kit": {"models": "/kit/models.pm"},
    "cells_netlist": "/build/netlist/TINY.sp",
    "simulation": {"method": "gear", "step_ps": 1.0, "max_step_ps": 1.0, "stop_points": 200000},
    "temperature": 25,
}


class TinyCell:
    name = "TINY"
    ports = ["VSS", "VDD", "A", "Y"]


def stimulus():
    return Stimulus(["va a 0 0"], [".meas tran level_out find v(y) at=600p"], ["level_out"], {"level_out": "high"},
                    600.0)


def held_state():
    return LeakageState({"A": 1, "B": 0}, "Y", 0, {"N1": 1, "N2": 0}, ("N1", "N2"))


def made(template_name):
    loads = {"Y": 2.5} if "{loads}" in decks.template(template_name) else None
    return decks.make(template_name, "TINY/test", "test TINY", CONFIG, TinyCell(), stimulus(), 0.7,
                      {1: 0.01, 0: -0.02}, loads)


def test_templates_found():
    assert TEMPLATES == ["constraint.sp", "edge.sp", "leakage.sp", "path.sp"]


def test_fill():
    assert decks.fill("a {first} b {second} {first}", {"first": 1, "second": "x"}, "t.sp") == "a 1 b x 1"


def test_fill_missing_field():
    with pytest.raises(DeckError, match=r"deck template t.sp: no value for \['second'\]"):
        decks.fill("a {first} b {second}", {"first": 1}, "t.sp")


def test_fill_unused_field():
    with pytest.raises(DeckError, match=r"deck template t.sp: it has no field for \['third'\]"):
        decks.fill("a {first} b {second}", {"first": 1, "second": 2, "third": 3}, "t.sp")


def test_template_missing():
    with pytest.raises(DeckError, match="deck template .*nokit.sp is missing"):
        decks.template("nokit.sp")


@pytest.mark.parametrize("name", POWER_UP)
def test_template_control(name):
    text = decks.template(name)
    lines = [line.strip() for line in text.splitlines()]
    assert ".temp {temperature}" in lines
    assert "stop after {stop_points}" in lines
    tran = [line for line in lines if line.startswith(".tran")]
    assert tran == [".tran {step} {stop} 0 {max_step} uic" if name in POWER_UP else ".tran {step} {stop} 0 {max_step}"]

    # end marker and exit
    control = lines[lines.index(".control"):]
    assert control == [".control", "stop after {stop_points}", "run", "set numdgt=12",
                       "let vestat_end = time[length(time)-1]", "print vestat_end", "quit 0", ".endc", ".end"]


@pytest.mark.parametrize("name", CELL_DECKS)
def test_made_power_up_deck(name):
    lines = made(name).text.splitlines()
    assert ".tran 1.0p 600.0000p 0 1.0p uic" in lines
    assert "vdd vdd 0 pwl(0 0 10p 0.7)" in lines


@pytest.mark.parametrize("name", CELL_DECKS)
def test_made_deck(name):
    deck = made(name)
    lines = deck.text.splitlines()
    assert ".temp 25" in lines
    assert "stop after 200000" in lines
    assert "xdut vss vdd a y TINY dvt0=-0.02 dvt1=0.01" in lines
    assert not re.search(r"\{[a-z_]+\}", deck.text)
    assert deck.name == "TINY/test"
    assert deck.expected == ["level_out"]
    assert deck.levels == {"level_out": "high"}
    assert deck.vdd == 0.7


def test_made_deck_loads():
    assert "cload_y y 0 2.5f" in made("edge.sp").text.splitlines()


def test_made_deck_temperature_follows_config():
    deck = decks.make("edge.sp", "TINY/test", "test TINY", {**CONFIG, "temperature": 0}, TinyCell(), stimulus(), 0.7,
                      {}, {"Y": 1.0})
    assert ".temp 0" in deck.text.splitlines()


def test_loads_on_template_without_field(tmp_path, monkeypatch):
    (tmp_path / "noload.sp").write_text(decks.template("edge.sp").replace("{loads}", ""))
    monkeypatch.setattr(decks, "DECK_DIR", tmp_path)
    with pytest.raises(DeckError, match=r"deck template noload.sp: it has no field for \['loads'\]"):
        decks.make("noload.sp", "TINY/test", "test TINY", CONFIG, TinyCell(), stimulus(), 0.7, {}, {"Y": 1.0})


def test_no_loads_on_template_with_field():
    with pytest.raises(DeckError, match=r"deck template edge.sp: no value for \['loads'\]"):
        decks.make("edge.sp", "TINY/test", "test TINY", CONFIG, TinyCell(), stimulus(), 0.7, {}, None)


def test_parameters_sorted():
    assert decks.parameters({10: 0.5, 2: -0.0125, 0: 1e-12}) == "dvt0=1e-12 dvt2=-0.0125 dvt10=0.5"


def test_parameters_empty():
    assert decks.parameters({}) == ""


def test_errors_are_vestat_errors():
    assert issubclass(DeckError, VestatError)


# leakage

def leakage_deck(ground, held=("N1", "N2")):
    return decks.leakage("TINY/leakage", "leakage TINY", LEAKAGE_CONFIG, TinyCell(), held_state(), 0.7, held, ground)


def test_leakage_template_releases_the_holders_in_a_dc_sweep():
    lines = [line.strip() for line in decks.template("leakage.sp").splitlines()]
    control = lines[lines.index(".control"):]
    assert control[:3] == [".control", "optran 1 1 1 1n 1n 0", "dc vrelease 1 0 -0.25"]
    assert control[-5:] == ["let vestat_end = v(release)[last]", "print vestat_end", "quit 0", ".endc", ".end"]
    assert not any(line.startswith(".tran") for line in lines)


@pytest.mark.parametrize("ground, vdd, vss, high", [("vss", "0.7", "0", "0.7"), ("vdd", "0", "-0.7", "0")])
def test_leakage_deck_grounds_one_rail(ground, vdd, vss, high):
    deck = leakage_deck(ground)
    lines = deck.text.splitlines()
    assert f"vdd vdd 0 {vdd}" in lines and f"vss vss 0 {vss}" in lines
    assert f"va a 0 {high}" in lines and f"vb b 0 {vss}" in lines
    assert ".options klu gmin=1e-15 abstol=1e-15" in lines
    assert '.include "/build/netlist/TINY_leakage.sp"' in lines
    assert not re.search(r"\{[a-z_]+\}", deck.text)


def test_leakage_deck_holds_the_nodes_at_levels_that_follow_the_supply():
    lines = leakage_deck("vss").text.splitlines()
    assert "bhold0 xdut.n1 0 i = (v(xdut.n1) - v(vss) - 1 * (v(vdd) - v(vss))) * v(release)" in lines
    assert "bhold1 xdut.n2 0 i = (v(xdut.n2) - v(vss) - 0 * (v(vdd) - v(vss))) * v(release)" in lines
    assert not any(line.startswith("bhold") for line in leakage_deck("vss", held=()).text.splitlines())


def test_leakage_deck_measures_levels_and_every_current():
    deck = leakage_deck("vss")
    assert deck.expected == ["level_out", "level_n1", "level_n2", "current_vdd", "current_vss", "current_a",
                             "current_b"]
    assert deck.levels == {"level_out": "low", "level_n1": "high", "level_n2": "low"}
    assert deck.analysis == "release" and deck.vdd == 0.7
    lines = deck.text.splitlines()
    assert "let level_n1 = v(xdut.n1)[last] - v(vss)[last]" in lines
    assert "let current_vdd = -vdd#branch[last]" in lines
    assert "let current_a = va#branch[last]" in lines


def test_leakage_deck_refuses_an_unknown_ground():
    with pytest.raises(DeckError, match="the ground rail is 'vcc', not one of vss, vdd"):
        leakage_deck("vcc")


def test_leakage_deck_refuses_a_node_that_is_not_stored():
    with pytest.raises(DeckError, match="held node N3 is not a storage node of the state"):
        leakage_deck("vss", held=("N1", "N3"))
