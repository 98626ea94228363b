from types import SimpleNamespace

import pytest

from vestat import config, kit, liberty
from vestat.char import internal_energy, library_comment
from vestat.errors import VestatError

# ngspice reports the current into the supply source, so a drawn charge and a drawn leakage are negative
MEASURES = {
    "supply_rise": -8.0e-15,
    "leak_rise": -2.0e-7,
    "supply_fall": -1.5e-15,
    "leak_fall": -1.0e-8,
}


def test_internal_energy_of_a_rise_by_hand():
    # 0.7 V x (8 fC - 200 nA x 200 ps) = 0.7 x 7.96 fC = 5.572 fJ, less 5 fF x 0.49 V^2 = 2.45 fJ
    energy = internal_energy(MEASURES, "rise", 0.7, 5.0, 200.0)

    assert energy == pytest.approx(3.122, rel=1e-12)


def test_internal_energy_of_a_fall_by_hand():
    # 0.7 V x (1.5 fC - 10 nA x 150 ps) = 0.7 x 1.4985 fC, with no load charge on a fall
    energy = internal_energy(MEASURES, "fall", 0.7, 5.0, 150.0)

    assert energy == pytest.approx(1.04895, rel=1e-12)


def test_internal_energy_rise_subtracts_the_load_charge():
    light = internal_energy(MEASURES, "rise", 0.7, 1.0, 200.0)
    heavy = internal_energy(MEASURES, "rise", 0.7, 3.0, 200.0)

    assert light - heavy == pytest.approx(2.0 * 0.49, rel=1e-12)


def test_internal_energy_subtracts_the_leakage_over_the_window():
    short = internal_energy(MEASURES, "fall", 0.7, 5.0, 100.0)
    long = internal_energy(MEASURES, "fall", 0.7, 5.0, 300.0)

    # 10 nA over 200 ps more is 2 aC, or 1.4 aJ at 0.7 V
    assert short - long == pytest.approx(1.4e-3, rel=1e-9)


def test_internal_energy_refuses_a_missing_measure():
    measures = {key: value for key, value in MEASURES.items() if key != "leak_rise"}

    with pytest.raises(VestatError, match="leak_rise"):
        internal_energy(measures, "rise", 0.7, 5.0, 200.0)


def test_library_comment_names_the_threshold_sigma():
    setup = SimpleNamespace(sigma_one_fin=0.025)

    comment = library_comment(setup, "abc1234", "2000-01-01 00:00 UTC")

    assert "threshold sigma 25 mV for one fin, divided by sqrt(nfin)" in comment
    assert "at commit abc1234 on 2000-01-01 00:00 UTC" in comment


def test_library_comment_keeps_a_fractional_sigma():
    comment = library_comment(SimpleNamespace(sigma_one_fin=0.0175), "abc1234", "2000-01-01 00:00 UTC")

    assert "threshold sigma 17.5 mV" in comment


def test_library_comment_is_a_valid_liberty_comment(tmp_path):
    header = kit.read_header(config.load()["kit"]["header"])
    header["name"] = "vestat_test"
    comment = library_comment(SimpleNamespace(sigma_one_fin=0.025), "abc1234 with uncommitted changes",
                              "2000-01-01 00:00 UTC")
    cell = {
        "name": "TIEHIx1_ASAP7_75t_R",
        "area": 0.0437,
        "pg_pins": [("VDD", "primary_power"), ("VSS", "primary_ground")],
        "leakage": {"cell_leakage_power": 1.5, "states": [("1", 1.5)]},
        "ff": None,
        "pins": [],
    }

    liberty.write_cell_library(tmp_path / "one.lib", header, cell, comment)

    assert f'comment : "{comment}";' in (tmp_path / "one.lib").read_text()
