import math
import re

import numpy as np
import pytest

from vestat import mc, stats
from vestat.cells import Combinational, Levels
from vestat.char import TABLES
from vestat.errors import VestatError
from vestat.netlist import Device
from vestat.sensitivity import device_sigmas, point_label

SIGMA_ONE_FIN = 0.025
LEVELS = Levels(vdd=0.7, delay_pct=50.0, slew_low_pct=10.0, slew_high_pct=90.0, stimulus_slew_ps=20.0)
POINT = {"name": "middle", "slew_ps": 56.5685, "load_ff": 8.14587}
PARAMETER = re.compile(r"\bdvt(\d+)=(\S+)")

# nominal times in s and slopes in s/V, one set a table so that a mixed-up table shows
NOMINAL = {"cell_rise": 20e-12, "cell_fall": 15e-12, "rise_transition": 30e-12, "fall_transition": 25e-12}
SLOPES = {
    "cell_rise": {0: 80e-12, 1: -120e-12, 2: 40e-12},
    "cell_fall": {0: -60e-12, 1: 200e-12, 2: 10e-12},
    "rise_transition": {0: 150e-12, 1: 30e-12, 2: -90e-12},
    "fall_transition": {0: 20e-12, 1: -50e-12, 2: 120e-12},
}


def deck_shifts(text):
    lines = [line for line in text.splitlines() if line.startswith("xdut ")]
    assert len(lines) == 1, text
    return {int(device): float(value) for device, value in PARAMETER.findall(lines[0])}


class FakeRunner:
    def __init__(self, response):
        self.response = response
        self.decks = []

    def run(self, decks, progress=None):
        self.decks += decks
        results = []
        for deck in decks:
            shifts = deck_shifts(deck.text)
            results.append({name: self.response(name, shifts) for name in TABLES})
        return results


class FakeSetup:
    def __init__(self, response):
        self.config = {
            "kit": {"models": "/kit/models.pm"},
            "simulation": {"method": "trap", "step_ps": 1.0, "max_step_ps": 1.0, "stop_points": 200000},
            "temperature": "25",
            "montecarlo": {"seed": 1729, "bootstrap_resamples": 1000, "bootstrap_seed": 4242},
        }
        self.sigma_one_fin = SIGMA_ONE_FIN
        self.levels = LEVELS
        self.runner = FakeRunner(response)

    def deck_config(self, cell):
        return {**self.config, "cells_netlist": "/build/netlist/test.sp"}


def inverter(fins):
    devices = [Device(index, f"NM{index}", "np"[index % 2], nfin, "a") for index, nfin in fins]
    return Combinational().build("INVx1_ASAP7_75t_R", ["A", "VDD", "VSS", "Y"], devices, "Y=!A")


def linear(name, shifts):
    return NOMINAL[name] + sum(SLOPES[name][device] * shift for device, shift in shifts.items())


def by_table(rows):
    assert [row["table"] for row in rows] == TABLES
    return {row["table"]: row for row in rows}


def test_draws_repeat_for_the_same_seed_and_label():
    sigmas = {0: 0.025, 1: 0.0125}

    first = stats.draws(1729, "INV/A_Y/56.5685ps/8.14587fF", 100, sigmas)
    second = stats.draws(1729, "INV/A_Y/56.5685ps/8.14587fF", 100, sigmas)

    np.testing.assert_array_equal(first, second)


def test_draws_differ_for_another_label_or_seed():
    sigmas = {0: 0.025, 1: 0.0125}
    base = stats.draws(1729, "INV/A_Y/56.5685ps/8.14587fF", 100, sigmas)

    other_label = stats.draws(1729, "INV/A_Y/226.274ps/32.5835fF", 100, sigmas)
    other_seed = stats.draws(1730, "INV/A_Y/56.5685ps/8.14587fF", 100, sigmas)

    assert not np.any(np.isclose(base, other_label))
    assert not np.any(np.isclose(base, other_seed))


def test_draws_shape_and_spread():
    sigmas = {3: 0.025, 7: 0.0125, 1: 0.05}

    shifts = stats.draws(1729, "INV/A_Y/56.5685ps/8.14587fF", 20000, sigmas)

    assert shifts.shape == (20000, 3)
    # the standard error of a sample sigma over 20,000 draws is 0.5%
    np.testing.assert_allclose(shifts.std(axis=0, ddof=1), [0.025, 0.0125, 0.05], rtol=0.02)
    assert np.all(np.abs(shifts.mean(axis=0)) < 4 * np.array([0.025, 0.0125, 0.05]) / math.sqrt(20000))
    correlation = np.corrcoef(shifts, rowvar=False)
    assert np.all(np.abs(correlation[np.triu_indices(3, 1)]) < 0.03)


def test_selected_points_in_the_order_asked():
    config = {"montecarlo": {"point": [POINT, {"name": "last", "slew_ps": 226.274, "load_ff": 32.5835}]}}

    points = mc.selected_points(config, ["last", "middle"])

    assert [point["name"] for point in points] == ["last", "middle"]


def test_selected_points_refuse_an_unknown_point():
    config = {"montecarlo": {"point": [POINT]}}

    with pytest.raises(mc.MonteCarloError, match=r"unknown Monte Carlo point \['first'\]; config has \['middle'\]"):
        mc.selected_points(config, ["middle", "first"])


@pytest.mark.parametrize("montecarlo", [{}, {"point": []}])
def test_selected_points_refuse_a_config_without_points(montecarlo):
    with pytest.raises(mc.MonteCarloError, match=r"config has no \[\[montecarlo.point\]\] entries"):
        mc.selected_points({"montecarlo": montecarlo}, ["middle"])


def test_selected_points_refuse_a_point_without_its_load():
    config = {"montecarlo": {"point": [{"name": "middle", "slew_ps": 56.5685}]}}

    with pytest.raises(VestatError, match="load_ff"):
        mc.selected_points(config, ["middle"])


def test_point_results_decks_carry_the_draws():
    setup = FakeSetup(linear)
    cell = inverter([(0, 1), (1, 4), (2, 2)])

    mc.point_results(setup, cell, cell.arcs[0], POINT, 40)

    sigmas = device_sigmas(cell, SIGMA_ONE_FIN)
    label = point_label(cell, cell.arcs[0], 56.5685, 8.14587)
    expected = stats.draws(1729, label, 40, sigmas)
    decks = setup.runner.decks
    assert len(decks) == 1 + 2 * 3 + 40
    assert deck_shifts(decks[0].text) == {}
    samples = np.array([[deck_shifts(deck.text)[device] for device in sigmas] for deck in decks[7:]])
    np.testing.assert_allclose(samples, expected, rtol=1e-8, atol=0)


def linear_rows():
    setup = FakeSetup(linear)
    cell = inverter([(0, 1), (1, 4), (2, 2)])
    return by_table(mc.point_results(setup, cell, cell.arcs[0], POINT, 500))


def test_point_results_control_variate_equals_sigma_lin_for_a_linear_response():
    rows = linear_rows()

    for name in TABLES:
        assert rows[name]["cv_sigma_ps"] == pytest.approx(rows[name]["sigma_lin_ps"], abs=1e-9), name


def test_point_results_for_a_linear_response():
    rows = linear_rows()

    for name in TABLES:
        row = rows[name]
        # the decks carry dvt to 9 significant digits, so the two differ by parts in 1e9
        assert row["cv_sigma_ps"] == pytest.approx(row["sigma_lin_ps"], rel=1e-8), name
        assert row["cv_sigma_ps"] != pytest.approx(row["mc_sigma_ps"], rel=1e-3), name
        assert row["mc_low_ps"] <= row["mc_sigma_ps"] <= row["mc_high_ps"], name
        assert row["nominal_ps"] == pytest.approx(NOMINAL[name] * 1e12, rel=1e-12), name
    assert set(rows["cell_rise"]) == set(mc.FIELDS)
    assert rows["cell_rise"]["point"] == "middle"
    assert rows["cell_rise"]["samples"] == 500


def test_point_results_sigma_lin_by_hand():
    # device 0 has 1 fin, so 25 mV, and 80 ps/V gives 2 ps; device 1 has 4 fins, so 12.5 mV,
    # and 240 ps/V gives 3 ps; sigma_lin is sqrt(2^2 + 3^2) = sqrt(13) = 3.60555 ps
    slopes = {0: 80e-12, 1: 240e-12}

    def response(name, shifts):
        return NOMINAL[name] + sum(slopes[device] * shift for device, shift in shifts.items())

    setup = FakeSetup(response)
    cell = inverter([(0, 1), (1, 4)])

    rows = by_table(mc.point_results(setup, cell, cell.arcs[0], POINT, 50))

    assert rows["cell_rise"]["sigma_lin_ps"] == pytest.approx(3.605551275, rel=1e-6)


CURVATURE = 4e-12 / (math.sqrt(2) * SIGMA_ONE_FIN ** 2)


def quadratic(name, shifts):
    return linear(name, shifts) + CURVATURE * shifts.get(0, 0.0) ** 2


def quadratic_rows():
    setup = FakeSetup(quadratic)
    cell = inverter([(0, 1), (1, 4), (2, 2)])
    return by_table(mc.point_results(setup, cell, cell.arcs[0], POINT, 1000))


def sigmas_by_hand(name):
    # the central differences cancel the term CURVATURE x dvt0^2, which adds a variance of
    # 2 CURVATURE^2 sigma0^4, or a sigma of 4 ps of its own
    sigma_lin = 1e12 * math.sqrt(sum((SLOPES[name][device] * SIGMA_ONE_FIN / math.sqrt(fins)) ** 2
                                     for device, fins in ((0, 1), (1, 4), (2, 2))))
    return sigma_lin, math.sqrt(sigma_lin ** 2 + 4.0 ** 2)


def test_point_results_control_variate_moves_towards_the_true_sigma():
    rows = quadratic_rows()

    for name in TABLES:
        row = rows[name]
        sigma_lin, true_sigma = sigmas_by_hand(name)
        assert row["sigma_lin_ps"] == pytest.approx(sigma_lin, rel=1e-6), name
        assert row["cv_sigma_ps"] > sigma_lin, name
        assert abs(row["cv_sigma_ps"] - true_sigma) < 0.5 * (true_sigma - sigma_lin), name


@pytest.mark.xfail(strict=True, reason="the 95% interval misses the true sigma in all four tables, cell_rise "
                                       "5.022 to 6.167 ps against 4.770 ps; the 1000 draws of device 0 have a "
                                       "sample sigma 8% above 25 mV")
def test_point_results_control_variate_interval_holds_the_true_sigma():
    rows = quadratic_rows()

    for name in TABLES:
        _, true_sigma = sigmas_by_hand(name)
        assert rows[name]["cv_low_ps"] <= true_sigma <= rows[name]["cv_high_ps"], name
