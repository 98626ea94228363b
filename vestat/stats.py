import math
import numbers
import zlib
from collections.abc import Mapping

import numpy

from vestat.errors import VestatError


class StatsError(VestatError):
    pass


MIN_SAMPLES = 10
MIN_RESAMPLES = 100


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise StatsError(f"{name} {value!r} is not a number")
    return float(value)


def _finite(name, value):
    value = _real(name, value)
    if not math.isfinite(value):
        raise StatsError(f"{name} {value!r} is not finite")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise StatsError(f"{name} {value!r} is not positive")
    return value


def _non_negative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise StatsError(f"{name} {value!r} is negative")
    return value


def _array(name, values):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StatsError(f"{name}: not an array of numbers ({error})") from None
    if array.ndim != 1:
        raise StatsError(f"{name}: expected a one-dimensional array, got shape {array.shape}")
    bad = numpy.flatnonzero(~numpy.isfinite(array))
    if bad.size:
        raise StatsError(f"{name}: sample {bad[0]} is {array[bad[0]]!r}; all samples must be finite")
    return array


def _enough(name, array):
    if array.size < MIN_SAMPLES:
        raise StatsError(f"{name}: {array.size} samples, at least {MIN_SAMPLES} needed")
    return array


def _samples(name, values):
    return _enough(name, _array(name, values))


def _paired(mc, lin):
    mc = _array("mc", mc)
    lin = _array("lin", lin)
    if mc.size != lin.size:
        raise StatsError(f"mc has {mc.size} samples but lin has {lin.size}; they must come from the same draws")
    return _enough("mc", mc), lin


def plain_sigma(mc):
    mc = _samples("mc", mc)
    return float(numpy.std(mc, ddof=1))


def control_variate_sigma(mc, lin, sigma_lin):
    mc, lin = _paired(mc, lin)
    sigma_lin = _non_negative("sigma_lin", sigma_lin)
    var_mc = float(numpy.var(mc, ddof=1))
    var_lin = float(numpy.var(lin, ddof=1))
    under = var_mc - var_lin + sigma_lin * sigma_lin
    if not under > 0:
        raise StatsError(
            f"control-variate variance is not positive: s_mc^2 {var_mc!r} - s_lin^2 {var_lin!r} "
            f"+ sigma_lin^2 {sigma_lin * sigma_lin!r} = {under!r}"
        )
    return math.sqrt(under)


def bootstrap_intervals(mc, lin, sigma_lin, resamples, seed):
    mc, lin = _paired(mc, lin)
    sigma_lin = _non_negative("sigma_lin", sigma_lin)
    control_variate_sigma(mc, lin, sigma_lin)
    if isinstance(resamples, bool) or not isinstance(resamples, numbers.Integral):
        raise StatsError(f"resamples {resamples!r} is not an integer")
    if resamples < MIN_RESAMPLES:
        raise StatsError(f"resamples {resamples} is fewer than {MIN_RESAMPLES}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise StatsError(f"seed {seed!r} is not a non-negative integer")
    generator = numpy.random.Generator(numpy.random.PCG64(int(seed)))
    index = generator.integers(0, mc.size, size=(int(resamples), mc.size))
    var_mc = numpy.var(mc[index], axis=1, ddof=1)
    var_lin = numpy.var(lin[index], axis=1, ddof=1)
    under = var_mc - var_lin + sigma_lin * sigma_lin
    bad = numpy.flatnonzero(~(under > 0))
    if bad.size:
        raise StatsError(
            f"{bad.size} of {resamples} resamples give a non-positive control-variate variance "
            f"(first: resample {bad[0]}, {under[bad[0]]!r})"
        )
    plain = numpy.sqrt(var_mc)
    control = numpy.sqrt(under)

    def interval(values):
        low, high = numpy.percentile(values, [2.5, 97.5])
        return (float(low), float(high))

    return {"plain": interval(plain), "control_variate": interval(control)}


def _axis(name, index):
    try:
        axis = numpy.asarray(index, dtype=float)
    except (TypeError, ValueError) as error:
        raise StatsError(f"{name}: not a list of numbers ({error})") from None
    if axis.ndim != 1 or axis.size == 0:
        raise StatsError(f"{name}: expected a non-empty list of numbers, got shape {axis.shape}")
    if not numpy.all(numpy.isfinite(axis)):
        raise StatsError(f"{name}: holds a value that is not finite")
    steps = numpy.diff(axis)
    if numpy.any(steps <= 0):
        at = int(numpy.flatnonzero(steps <= 0)[0])
        raise StatsError(f"{name}: not increasing ({axis[at]!r} then {axis[at + 1]!r})")
    return axis


def _bracket(name, axis, x):
    if not axis[0] <= x <= axis[-1]:
        raise StatsError(f"{name} {x!r} is outside the table's range {float(axis[0])!r} to {float(axis[-1])!r}")
    if axis.size == 1:
        return 0, 0, 0.0
    low = min(int(numpy.searchsorted(axis, x, side="right")) - 1, axis.size - 2)
    fraction = (x - axis[low]) / (axis[low + 1] - axis[low])
    return low, low + 1, fraction


def bilinear(index_1, index_2, values, x, y):
    axis_1 = _axis("index_1", index_1)
    axis_2 = _axis("index_2", index_2)
    try:
        table = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StatsError(f"values: not a table of numbers ({error})") from None
    if table.shape != (axis_1.size, axis_2.size):
        raise StatsError(
            f"values: shape {table.shape} does not match {axis_1.size} index_1 by {axis_2.size} index_2 points"
        )
    if not numpy.all(numpy.isfinite(table)):
        raise StatsError("values: holds a value that is not finite")
    x = _finite("index_1 point", x)
    y = _finite("index_2 point", y)
    i0, i1, dx1 = _bracket("index_1 point", axis_1, x)
    j0, j1, dx2 = _bracket("index_2 point", axis_2, y)
    return float(
        (1 - dx1) * (1 - dx2) * table[i0, j0]
        + dx1 * (1 - dx2) * table[i1, j0]
        + dx1 * dx2 * table[i1, j1]
        + (1 - dx1) * dx2 * table[i0, j1]
    )


def within_bound(library_sigma, reference, bound_pct, bound_ps):
    library_sigma = _positive("library sigma", library_sigma)
    reference = _positive("reference sigma", reference)
    bound = value_within_bound(library_sigma, reference, bound_pct, bound_ps)
    return {**bound, "error_pct": 100 * bound["error_ps"] / reference}


def value_within_bound(library_value, reference, bound_pct, bound_ps):
    library_value = _finite("library value", library_value)
    reference = _finite("reference value", reference)
    bound_pct = _non_negative("bound_pct", bound_pct)
    bound_ps = _non_negative("bound_ps", bound_ps)
    error_ps = library_value - reference
    limit_ps = max(bound_pct / 100 * abs(reference), bound_ps)
    return {"error_ps": error_ps, "limit_ps": limit_ps, "passed": abs(error_ps) <= limit_ps}


def worst(rows, key):
    rows = list(rows)
    if not rows:
        raise StatsError(f"no rows to find the worst {key} in")
    best = None
    best_size = -1.0
    for number, row in enumerate(rows):
        if not isinstance(row, Mapping):
            raise StatsError(f"row {number} is not a mapping: {row!r}")
        if key not in row:
            raise StatsError(f"row {number} has no {key!r}")
        size = abs(_finite(f"row {number} {key}", row[key]))
        if size > best_size:
            best, best_size = row, size
    return best


def sample_seed(base, label):
    return numpy.random.SeedSequence([int(base), zlib.crc32(label.encode())])


def draws(base_seed, label, samples, sigmas):
    generator = numpy.random.Generator(numpy.random.PCG64(sample_seed(base_seed, label)))
    normal = generator.standard_normal((samples, len(sigmas)))
    return normal * numpy.array(list(sigmas.values()))
