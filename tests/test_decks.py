import re

import pytest

from vestat import decks
from vestat.cells import Stimulus
from vestat.decks import DeckError
from vestat.errors import VestatError

TEMPLATES = sorted(path.name for path in decks.DECK_DIR.glob("*.sp"))
POWER_UP = [name for name in TEMPLATES if name != "leakage.sp"]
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
    return Stimulus(["va a 0 0"], [".meas tran level_out find v(y) at=600p"], ["level_out"], {"level_out": "high"},
                    600.0, initial=[".ic v(xdut.n1)=0.7"])


def made(template_name):
    loads = {"Y": 2.5} if "{loads}" in decks.template(template_name) else None
    kind = stimulus() if template_name in POWER_UP else held_state()
    return decks.make(template_name, "TINY/test", "test TINY", CONFIG, TinyCell(), kind, 0.7, {1: 0.01, 0: -0.02},
                      loads)


def test_templates_found():
    assert TEMPLATES == ["constraint.sp", "edge.sp", "leakage.sp"]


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


@pytest.mark.parametrize("name", TEMPLATES)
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


@pytest.mark.parametrize("name", POWER_UP)
def test_made_power_up_deck(name):
    lines = made(name).text.splitlines()
    assert ".tran 1.0p 600.0000p 0 1.0p uic" in lines
    assert "vdd vdd 0 pwl(0 0 10p 0.7)" in lines


def test_made_held_state_deck():
    lines = made("leakage.sp").text.splitlines()
    assert ".tran 1.0p 600.0000p 0 1.0p" in lines
    assert "vdd vdd 0 0.7" in lines
    assert ".ic v(xdut.n1)=0.7" in lines


@pytest.mark.parametrize("name", TEMPLATES)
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
    deck = decks.make("leakage.sp", "TINY/test", "test TINY", {**CONFIG, "temperature": 0}, TinyCell(),
                      held_state(), 0.7, {}, None)
    assert ".temp 0" in deck.text.splitlines()


def test_loads_on_template_without_field():
    with pytest.raises(DeckError, match=r"deck template leakage.sp: it has no field for \['loads'\]"):
        decks.make("leakage.sp", "TINY/test", "test TINY", CONFIG, TinyCell(), held_state(), 0.7, {}, {"Y": 1.0})


def test_no_loads_on_template_with_field():
    with pytest.raises(DeckError, match=r"deck template edge.sp: no value for \['loads'\]"):
        decks.make("edge.sp", "TINY/test", "test TINY", CONFIG, TinyCell(), stimulus(), 0.7, {}, None)


def test_parameters_sorted():
    assert decks.parameters({10: 0.5, 2: -0.0125, 0: 1e-12}) == "dvt0=1e-12 dvt2=-0.0125 dvt10=0.5"


def test_parameters_empty():
    assert decks.parameters({}) == ""


def test_errors_are_vestat_errors():
    assert issubclass(DeckError, VestatError)
