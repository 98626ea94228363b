import math
from types import SimpleNamespace

import pytest

from vestat.errors import VestatError
from vestat.netlist import Device
from vestat.sensitivity import SensitivityError, device_sigmas, reduce_point, sensitivities


def cell_of(*fins):
    devices = [Device(index, f"NM{index}", "n", nfin, "a") for index, nfin in fins]
    return SimpleNamespace(name="TEST", devices=devices)


def runs(nominal, pairs, name="cell_rise"):
    values = [{name: nominal}]
    for minus, plus in pairs:
        values += [{name: minus}, {name: plus}]
    return values


def test_device_sigmas_divide_by_root_fins():
    sigmas = device_sigmas(cell_of((0, 1), (3, 4), (1, 2), (7, 3)), 0.025)

    assert list(sigmas) == [0, 3, 1, 7]
    assert sigmas[0] == pytest.approx(0.025, rel=1e-12)
    assert sigmas[3] == pytest.approx(0.0125, rel=1e-12)
    assert sigmas[1] == pytest.approx(0.0176776695297, rel=1e-10)
    assert sigmas[7] == pytest.approx(0.0144337567297, rel=1e-10)


@pytest.mark.parametrize("sigma", [0.0, -0.025, -1e-12, math.nan])
def test_device_sigmas_refuse_a_sigma_that_is_not_positive(sigma):
    with pytest.raises(SensitivityError, match="is not positive"):
        device_sigmas(cell_of((0, 1)), sigma)


def test_device_sigmas_refuse_an_infinite_sigma():
    with pytest.raises(VestatError):
        device_sigmas(cell_of((0, 1)), math.inf)


def test_device_sigmas_refuse_a_device_without_fins():
    with pytest.raises(VestatError, match="NM2"):
        device_sigmas(cell_of((0, 1), (2, 0)), 0.025)


def test_reduce_point_by_hand():
    # half differences 0.65 and -0.35, so sigma sqrt(0.4225 + 0.1225)
    reduced = reduce_point(runs(10.0, [(9.5, 10.8), (10.3, 9.6)]), {4: 0.025, 1: 0.0125}, ["cell_rise"])

    result = reduced["cell_rise"]
    assert result["mean"] == 10.0
    assert result["sigma"] == pytest.approx(math.sqrt(0.545), rel=1e-12)
    assert result["sigma"] == pytest.approx(0.7382411530, rel=1e-9)
    assert list(result["deltas"]) == [4, 1]
    assert result["deltas"][4] == pytest.approx((-0.5, 0.8), abs=1e-12)
    assert result["deltas"][1] == pytest.approx((0.3, -0.4), abs=1e-12)


def test_reduce_point_keeps_each_table_apart():
    values = [{"cell_rise": 10.0, "cell_fall": 20.0}, {"cell_rise": 9.0, "cell_fall": 21.0},
              {"cell_rise": 11.0, "cell_fall": 17.0}]

    reduced = reduce_point(values, {0: 0.025}, ["cell_rise", "cell_fall"])

    assert reduced["cell_rise"]["sigma"] == pytest.approx(1.0, rel=1e-12)
    assert reduced["cell_fall"]["sigma"] == pytest.approx(2.0, rel=1e-12)
    assert reduced["cell_fall"]["deltas"][0] == pytest.approx((1.0, -3.0), abs=1e-12)


@pytest.mark.parametrize("count", [0, 1, 4, 6])
def test_reduce_point_refuses_a_wrong_number_of_runs(count):
    values = [{"cell_rise": 1.0}] * count

    with pytest.raises(SensitivityError, match=f"{count} runs for 2 devices; a point needs 2N\\+1"):
        reduce_point(values, {0: 0.025, 1: 0.0125}, ["cell_rise"])


def test_reduce_point_refuses_a_run_without_the_measure():
    values = [{"cell_rise": 1.0, "cell_fall": 1.0}, {"cell_rise": 0.9, "cell_fall": 1.1}, {"cell_rise": 1.1}]

    with pytest.raises(VestatError, match="cell_fall"):
        reduce_point(values, {0: 0.025}, ["cell_rise", "cell_fall"])


def test_reduce_point_refuses_a_value_that_is_not_finite():
    with pytest.raises(VestatError):
        reduce_point(runs(10.0, [(9.5, math.nan)]), {0: 0.025}, ["cell_rise"])


def test_sensitivities_sign_follows_the_plus_run():
    values = runs(20e-12, [(19e-12, 21.5e-12), (20.4e-12, 19.8e-12)])

    slopes = sensitivities(values, {2: 0.025, 5: 0.0125}, "cell_rise")

    assert slopes[2] > 0
    assert slopes[5] < 0


def test_sensitivities_by_hand():
    # (21.5 - 19) ps over 2 x 25 mV is 50 ps/V, and (19.8 - 20.4) ps over 2 x 12.5 mV is -24 ps/V
    values = runs(20e-12, [(19e-12, 21.5e-12), (20.4e-12, 19.8e-12)])

    slopes = sensitivities(values, {2: 0.025, 5: 0.0125}, "cell_rise")

    assert slopes[2] == pytest.approx(50e-12, rel=1e-9)
    assert slopes[5] == pytest.approx(-24e-12, rel=1e-9)


def test_sensitivities_read_the_named_table():
    values = [{"cell_rise": 1.0, "cell_fall": 2.0}, {"cell_rise": 0.5, "cell_fall": 2.2},
              {"cell_rise": 1.5, "cell_fall": 1.7}]

    assert sensitivities(values, {0: 0.5}, "cell_rise")[0] == pytest.approx(1.0, rel=1e-12)
    assert sensitivities(values, {0: 0.5}, "cell_fall")[0] == pytest.approx(-0.5, rel=1e-12)
