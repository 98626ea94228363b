import math

import numpy
import pytest

from vestat.errors import VestatError
from vestat.stats import (
    StatsError,
    bilinear,
    bootstrap_intervals,
    control_variate_sigma,
    plain_sigma,
    value_within_bound,
    within_bound,
    worst,
)

# bilinear

# Non-uniform indices and values 1 + 2*i + 7*j + 0.5*i*j, so every corner of
# every cell differs and a swapped axis or a wrong interval shows up.
INDEX_1 = [5.0, 20.0, 80.0]  # rows, input slew
INDEX_2 = [1.0, 3.0, 10.0]  # columns, load
VALUES = [[1 + 2 * i + 7 * j + 0.5 * i * j for j in range(3)] for i in range(3)]
# VALUES == [[1.0, 8.0, 15.0],
#            [3.0, 10.5, 18.0],
#            [5.0, 13.0, 21.0]]


def by_hand(x1l, x1u, x2l, x2u, y00, y10, y01, y11, x, y):
    """Linear along index_1 on both bracketing columns, then linear along index_2."""
    low_column = y00 + (y10 - y00) * (x - x1l) / (x1u - x1l)
    high_column = y01 + (y11 - y01) * (x - x1l) / (x1u - x1l)
    return low_column + (high_column - low_column) * (y - x2l) / (x2u - x2l)


def test_table_values():
    assert VALUES == [[1.0, 8.0, 15.0], [3.0, 10.5, 18.0], [5.0, 13.0, 21.0]]


def test_bilinear_first_interval_off_grid_in_both_axes():
    # x = 10 lies between 5 and 20 (rows 0, 1), y = 2 between 1 and 3 (columns 0, 1).
    # Along x: column 0 goes 1 -> 3, a third of the way: 1.6667; column 1 goes 8 -> 10.5: 8.8333.
    # Along y, half way: 1.6667 + 0.5 * (8.8333 - 1.6667) = 5.25.
    expected = by_hand(5, 20, 1, 3, 1.0, 3.0, 8.0, 10.5, 10.0, 2.0)
    assert expected == pytest.approx(5.25, abs=1e-12)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 10.0, 2.0) == pytest.approx(expected, abs=1e-12)


def test_bilinear_last_interval_off_grid_in_both_axes():
    # x = 50 lies between 20 and 80 (rows 1, 2), y = 8 between 3 and 10 (columns 1, 2).
    # Along x, half way: column 1 10.5 -> 13 gives 11.75, column 2 18 -> 21 gives 19.5.
    # Along y, 5/7 of the way: 11.75 + 5/7 * 7.75 = 17.285714...
    expected = by_hand(20, 80, 3, 10, 10.5, 13.0, 18.0, 21.0, 50.0, 8.0)
    assert expected == pytest.approx(11.75 + 5 / 7 * 7.75, abs=1e-12)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 50.0, 8.0) == pytest.approx(expected, abs=1e-12)


def test_bilinear_mixed_intervals_catch_swapped_axes():
    # x = 65 in the last row interval (rows 1, 2), y = 1.5 in the first column interval (columns 0, 1).
    expected = by_hand(20, 80, 1, 3, 3.0, 5.0, 10.5, 13.0, 65.0, 1.5)
    assert bilinear(INDEX_1, INDEX_2, VALUES, 65.0, 1.5) == pytest.approx(expected, abs=1e-12)
    # The transposed table read with swapped indices is the same lookup ...
    transposed = [list(column) for column in zip(*VALUES)]
    assert bilinear(INDEX_2, INDEX_1, transposed, 1.5, 65.0) == pytest.approx(expected, abs=1e-12)
    # ... but the table read with its rows taken as columns is not.
    assert bilinear(INDEX_1, INDEX_2, transposed, 65.0, 1.5) != pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_bilinear_on_grid_points(i, j):
    assert bilinear(INDEX_1, INDEX_2, VALUES, INDEX_1[i], INDEX_2[j]) == pytest.approx(VALUES[i][j], abs=1e-12)


def test_bilinear_on_last_edge_between_points():
    # On the last row (x = 80) half way between loads 3 and 10: 13 + 0.5 * (21 - 13) = 17.
    assert bilinear(INDEX_1, INDEX_2, VALUES, 80.0, 6.5) == pytest.approx(17.0, abs=1e-12)
    # On the last column (y = 10) a quarter of the way from slew 20 to 80: 18 + 0.25 * 3 = 18.75.
    assert bilinear(INDEX_1, INDEX_2, VALUES, 35.0, 10.0) == pytest.approx(18.75, abs=1e-12)


@pytest.mark.parametrize(
    "x, y",
    [
        (math.nextafter(5.0, -math.inf), 2.0),  # below the first slew
        (math.nextafter(80.0, math.inf), 2.0),  # above the last slew
        (10.0, math.nextafter(1.0, -math.inf)),  # below the first load
        (10.0, math.nextafter(10.0, math.inf)),  # above the last load
        (4.0, 0.5),
        (100.0, 20.0),
    ],
)
def test_bilinear_outside_the_grid_fails(x, y):
    with pytest.raises(VestatError, match="outside"):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize(
    "index_1, index_2, values, message",
    [
        ([5.0, 20.0, 20.0], INDEX_2, VALUES, "not increasing"),
        ([80.0, 20.0, 5.0], INDEX_2, VALUES, "not increasing"),
        (INDEX_1, [1.0, 10.0, 3.0], VALUES, "not increasing"),
        (INDEX_1, [1.0, math.nan, 10.0], VALUES, "not finite"),
        (INDEX_1, [], VALUES, "non-empty"),
        (INDEX_1, INDEX_2, [row[:2] for row in VALUES], "shape"),
        (INDEX_1, INDEX_2, VALUES[:2], "shape"),
        (INDEX_1, INDEX_2, [[1.0, 8.0, 15.0], [3.0, 10.5], [5.0, 13.0, 21.0]], "values"),
        (INDEX_1, INDEX_2, [[1.0, 8.0, 15.0], [3.0, math.nan, 18.0], [5.0, 13.0, 21.0]], "not finite"),
        (INDEX_1, INDEX_2, [[1.0, 8.0, 15.0], [3.0, "x", 18.0], [5.0, 13.0, 21.0]], "values"),
        (INDEX_1, INDEX_2, sum(VALUES, []), "shape"),
    ],
)
def test_bilinear_garbled_table_fails(index_1, index_2, values, message):
    with pytest.raises(VestatError, match=message):
        bilinear(index_1, index_2, values, 10.0, 2.0)


@pytest.mark.parametrize("x, y", [(math.nan, 2.0), (10.0, math.inf), (None, 2.0), ("10", 2.0)])
def test_bilinear_garbled_point_fails(x, y):
    with pytest.raises(VestatError):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


# control variate

# Ten samples: mc = 10 + d_mc, lin = 10 + d_lin.
D_MC = [1, -1, 2, -2, 3, -3, 0, 0, 1, -1]
D_LIN = [1, -1, 1, -1, 2, -2, 0, 0, 1, -1]
MC = [10.0 + d for d in D_MC]
LIN = [10.0 + d for d in D_LIN]
SIGMA_LIN = 1.5
# Both deviation lists sum to 0, so both means are 10.
# s_mc^2  = (1+1+4+4+9+9+0+0+1+1) / (10-1) = 30/9
# s_lin^2 = (1+1+1+1+4+4+0+0+1+1) / (10-1) = 14/9
# sigma_lin^2 = 2.25 = 9/4
# result = sqrt(30/9 - 14/9 + 9/4) = sqrt(64/36 + 81/36) = sqrt(145) / 6 = 2.0069324...
EXPECTED_CV = math.sqrt(145) / 6


def test_control_variate_by_hand():
    assert EXPECTED_CV == pytest.approx(2.00693243, abs=1e-8)
    assert control_variate_sigma(MC, LIN, SIGMA_LIN) == pytest.approx(EXPECTED_CV, abs=1e-9)


@pytest.mark.parametrize(
    "wrong",
    [
        math.sqrt(30 / 9 - 14 / 9 + 4 * 2.25),  # sigma_lin doubled
        math.sqrt(30 / 9 + 14 / 9 + 2.25),  # s_lin^2 added instead of subtracted
        math.sqrt(2 * 30 / 9 - 14 / 9 + 2.25),  # s_mc^2 doubled
        math.sqrt(30 / 9 - 2 * 14 / 9 + 2.25),  # s_lin^2 doubled
        math.sqrt(30 / 9 - 14 / 9 + 2 * 2.25),  # sigma_lin^2 doubled
        math.sqrt(30 / 10 - 14 / 10 + 2.25),  # population deviations (ddof=0)
        math.sqrt(30 / 9),  # plain sigma
    ],
)
def test_control_variate_catches_wrong_terms(wrong):
    result = control_variate_sigma(MC, LIN, SIGMA_LIN)
    assert abs(result - wrong) > 1e-3


def test_control_variate_with_doubled_sigma_lin_differs():
    assert control_variate_sigma(MC, LIN, 2 * SIGMA_LIN) == pytest.approx(math.sqrt(16 / 9 + 9), abs=1e-9)
    assert abs(control_variate_sigma(MC, LIN, 2 * SIGMA_LIN) - EXPECTED_CV) > 1.0


def test_plain_sigma_by_hand():
    assert plain_sigma(MC) == pytest.approx(math.sqrt(30 / 9), abs=1e-12)


@pytest.mark.parametrize(
    "mc, lin, sigma_lin, message",
    [
        (MC, LIN[:9], SIGMA_LIN, "10 samples but lin has 9"),
        (MC, LIN + [10.0], SIGMA_LIN, "10 samples but lin has 11"),
        (MC[:9], LIN[:9], SIGMA_LIN, "at least 10"),
        (MC[:5] + [math.nan] + MC[6:], LIN, SIGMA_LIN, "finite"),
        (MC, LIN[:3] + [math.inf] + LIN[4:], SIGMA_LIN, "finite"),
        (MC, LIN, math.nan, "not finite"),
        (MC, LIN, -1.0, "negative"),
        (MC, LIN, None, "not a number"),
        ([[1.0] * 10, [2.0] * 10], LIN, SIGMA_LIN, "one-dimensional"),
        (["a"] * 10, LIN, SIGMA_LIN, "not an array"),
        # lin = 10 + 3 * d_lin: s_mc^2 - s_lin^2 + sigma_lin^2 = 30/9 - 126/9 + 0.25 < 0
        (MC, [10.0 + 3 * d for d in D_LIN], 0.5, "not positive"),
        # lin = mc and sigma_lin = 0: exactly zero under the root
        (MC, MC, 0.0, "not positive"),
    ],
)
def test_control_variate_garbled_input_fails(mc, lin, sigma_lin, message):
    with pytest.raises(VestatError, match=message):
        control_variate_sigma(mc, lin, sigma_lin)


@pytest.mark.parametrize("mc", [MC[:9], MC[:4] + [math.nan] + MC[5:], [], None, "abcdefghijk"])
def test_plain_sigma_garbled_input_fails(mc):
    with pytest.raises(VestatError):
        plain_sigma(mc)


# bootstrap


def normal_sample(seed=1729, samples=500):
    """A Monte Carlo of 500 draws over four devices and its linear model on the same draws."""
    generator = numpy.random.Generator(numpy.random.PCG64(seed))
    draws = generator.standard_normal((samples, 4))
    sensitivity = numpy.array([1.2, 0.8, 0.5, 0.3])  # ps a sigma of each device
    lin = 20.0 + draws @ sensitivity
    mc = lin + 0.1 * draws[:, 0] ** 2 + 0.05 * generator.standard_normal(samples)
    sigma_lin = float(numpy.sqrt(numpy.sum(sensitivity**2)))
    return mc, lin, sigma_lin


def test_bootstrap_same_seed_same_intervals():
    mc, lin, sigma_lin = normal_sample()
    first = bootstrap_intervals(mc, lin, sigma_lin, 500, 4242)
    second = bootstrap_intervals(mc, lin, sigma_lin, 500, 4242)
    assert first == second
    assert set(first) == {"plain", "control_variate"}
    other = bootstrap_intervals(mc, lin, sigma_lin, 500, 4243)
    assert other != first


def test_bootstrap_intervals_contain_the_point_estimates():
    mc, lin, sigma_lin = normal_sample()
    intervals = bootstrap_intervals(mc, lin, sigma_lin, 2000, 4242)
    plain_low, plain_high = intervals["plain"]
    cv_low, cv_high = intervals["control_variate"]
    assert plain_low < plain_sigma(mc) < plain_high
    assert cv_low < control_variate_sigma(mc, lin, sigma_lin) < cv_high
    # The control variate removes most of the sampling noise of the plain estimate.
    assert cv_high - cv_low < 0.5 * (plain_high - plain_low)


def test_bootstrap_matches_a_direct_resampling():
    # The same index draws feed both estimators, in the documented order.
    mc, lin, sigma_lin = normal_sample(samples=50)
    generator = numpy.random.Generator(numpy.random.PCG64(7))
    index = generator.integers(0, 50, size=(200, 50))
    plain = [numpy.std(mc[row], ddof=1) for row in index]
    cv = [math.sqrt(numpy.var(mc[row], ddof=1) - numpy.var(lin[row], ddof=1) + sigma_lin**2) for row in index]
    intervals = bootstrap_intervals(mc, lin, sigma_lin, 200, 7)
    assert intervals["plain"] == pytest.approx(tuple(numpy.percentile(plain, [2.5, 97.5])), abs=1e-12)
    assert intervals["control_variate"] == pytest.approx(tuple(numpy.percentile(cv, [2.5, 97.5])), abs=1e-12)


@pytest.mark.parametrize("resamples", [99, 0, -5, 100.0, None, True])
def test_bootstrap_rejects_too_few_resamples(resamples):
    mc, lin, sigma_lin = normal_sample()
    with pytest.raises(VestatError, match="resamples"):
        bootstrap_intervals(mc, lin, sigma_lin, resamples, 4242)


def test_bootstrap_accepts_one_hundred_resamples():
    mc, lin, sigma_lin = normal_sample()
    intervals = bootstrap_intervals(mc, lin, sigma_lin, 100, 4242)
    assert intervals["plain"][0] < intervals["plain"][1]


@pytest.mark.parametrize("seed", [None, -1, 1.5, "4242"])
def test_bootstrap_rejects_garbled_seed(seed):
    mc, lin, sigma_lin = normal_sample()
    with pytest.raises(VestatError, match="seed"):
        bootstrap_intervals(mc, lin, sigma_lin, 200, seed)


def test_bootstrap_fails_when_a_resample_has_no_positive_variance():
    # The full sample gives a small positive value under the root, but the
    # resampled s_lin^2 swings far more than that, so some resamples go negative.
    generator = numpy.random.Generator(numpy.random.PCG64(11))
    lin = generator.standard_normal(50)
    mc = 0.01 * generator.standard_normal(50)
    sigma_lin = math.sqrt(numpy.var(lin, ddof=1) - numpy.var(mc, ddof=1) + 1e-3)
    assert control_variate_sigma(mc, lin, sigma_lin) == pytest.approx(math.sqrt(1e-3), rel=1e-6)
    with pytest.raises(VestatError, match="non-positive"):
        bootstrap_intervals(mc, lin, sigma_lin, 200, 4242)


def test_bootstrap_checks_its_samples():
    mc, lin, sigma_lin = normal_sample()
    with pytest.raises(VestatError, match="samples"):
        bootstrap_intervals(mc, lin[:-1], sigma_lin, 200, 4242)
    with pytest.raises(VestatError, match="finite"):
        bootstrap_intervals(numpy.append(mc[:-1], numpy.nan), lin, sigma_lin, 200, 4242)


# bound


@pytest.mark.parametrize(
    "library, passed",
    [
        (10.99, True),  # above the reference, just inside 10% of 10 ps
        (11.01, False),  # above, just outside
        (9.01, True),  # below, just inside
        (8.99, False),  # below, just outside
    ],
)
def test_bound_ten_percent(library, passed):
    result = within_bound(library, 10.0, 10.0, 0.3)
    assert result["limit_ps"] == pytest.approx(1.0, abs=1e-12)
    assert result["error_ps"] == pytest.approx(library - 10.0, abs=1e-12)
    assert result["error_pct"] == pytest.approx(10.0 * (library - 10.0), abs=1e-9)
    assert result["passed"] is passed


@pytest.mark.parametrize(
    "library, passed",
    [
        (2.29, True),  # 10% of 2 ps is 0.2 ps, so the 0.3 ps floor applies
        (2.31, False),
        (1.71, True),
        (1.69, False),
        (2.25, True),  # outside 10% but inside the floor
    ],
)
def test_bound_floor(library, passed):
    result = within_bound(library, 2.0, 10.0, 0.3)
    assert result["limit_ps"] == pytest.approx(0.3, abs=1e-12)
    assert result["error_ps"] == pytest.approx(library - 2.0, abs=1e-12)
    assert result["error_pct"] == pytest.approx(50.0 * (library - 2.0), abs=1e-9)
    assert result["passed"] is passed


@pytest.mark.parametrize(
    "library, reference",
    [
        (0.0, 2.0),
        (-1.0, 2.0),
        (math.nan, 2.0),
        (math.inf, 2.0),
        (None, 2.0),
        (2.0, 0.0),
        (2.0, -2.0),
        (2.0, math.nan),
        (2.0, math.inf),
        (2.0, "2.0"),
    ],
)
def test_bound_garbled_sigma_fails(library, reference):
    with pytest.raises(VestatError):
        within_bound(library, reference, 10.0, 0.3)


@pytest.mark.parametrize("bound_pct, bound_ps", [(-10.0, 0.3), (10.0, -0.3), (math.nan, 0.3), (10.0, None)])
def test_bound_garbled_limits_fail(bound_pct, bound_ps):
    with pytest.raises(VestatError):
        within_bound(2.0, 2.0, bound_pct, bound_ps)


# value bound


@pytest.mark.parametrize(
    "library, passed",
    [
        (-18.99, False),  # 5% of |-20 ps| is 1 ps
        (-19.01, True),
        (-20.99, True),
        (-21.01, False),
    ],
)
def test_value_bound_negative_reference(library, passed):
    result = value_within_bound(library, -20.0, 5.0, 0.5)
    assert result["limit_ps"] == pytest.approx(1.0, abs=1e-12)
    assert result["error_ps"] == pytest.approx(library + 20.0, abs=1e-12)
    assert result["passed"] is passed


@pytest.mark.parametrize(
    "library, reference, passed",
    [
        (11.99, 10.0, True),  # 5% of 10 ps is 0.5 ps, so the 2 ps floor applies
        (12.01, 10.0, False),
        (8.01, 10.0, True),
        (7.99, 10.0, False),
        (1.99, 0.0, True),
        (-2.01, 0.0, False),
        (0.5, -1.0, True),
        (1.01, -1.0, False),
    ],
)
def test_value_bound_floor(library, reference, passed):
    result = value_within_bound(library, reference, 5.0, 2.0)
    assert result["limit_ps"] == pytest.approx(2.0, abs=1e-12)
    assert result["error_ps"] == pytest.approx(library - reference, abs=1e-12)
    assert result["passed"] is passed


def test_value_bound_takes_the_larger_limit():
    assert value_within_bound(100.0, 100.0, 5.0, 2.0)["limit_ps"] == pytest.approx(5.0)
    assert value_within_bound(-100.0, -100.0, 5.0, 6.0)["limit_ps"] == pytest.approx(6.0)


@pytest.mark.parametrize("library, reference", [
    (math.nan, 1.0), (math.inf, 1.0), (-math.inf, 1.0), (None, 1.0), ("1.0", 1.0), (True, 1.0),
    (1.0, math.nan), (1.0, -math.inf), (1.0, None), (1.0, "1.0"), (1.0, False),
])
def test_value_bound_garbled_value_fails(library, reference):
    with pytest.raises(StatsError):
        value_within_bound(library, reference, 5.0, 2.0)


@pytest.mark.parametrize("bound_pct, bound_ps", [
    (-5.0, 2.0), (5.0, -2.0), (math.nan, 2.0), (5.0, math.inf), (None, 2.0),
])
def test_value_bound_garbled_limits_fail(bound_pct, bound_ps):
    with pytest.raises(StatsError):
        value_within_bound(1.0, 1.0, bound_pct, bound_ps)


# worst


def test_worst_positive_largest_in_both_orders():
    rows = [{"name": "a", "error": 0.1}, {"name": "b", "error": 0.4}, {"name": "c", "error": -0.2}]
    assert worst(rows, "error")["name"] == "b"
    assert worst(list(reversed(rows)), "error")["name"] == "b"


def test_worst_negative_largest_in_both_orders():
    rows = [{"name": "a", "error": 0.3}, {"name": "b", "error": -0.5}, {"name": "c", "error": 0.45}]
    assert worst(rows, "error")["name"] == "b"
    assert worst(list(reversed(rows)), "error")["name"] == "b"
    assert worst(rows, "error") is rows[1]


def test_worst_single_row():
    rows = [{"name": "a", "error": -0.0}]
    assert worst(rows, "error") is rows[0]


@pytest.mark.parametrize(
    "rows",
    [
        [],
        [{"error": 0.1}, {"other": 0.2}],
        [{"error": 0.1}, {"error": math.nan}],
        [{"error": math.inf}],
        [{"error": "0.1"}],
        [{"error": None}],
        [0.1, 0.2],
    ],
)
def test_worst_garbled_rows_fail(rows):
    with pytest.raises(VestatError):
        worst(rows, "error")
