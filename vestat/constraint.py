import math
from dataclasses import dataclass

from vestat.errors import VestatError


class ConstraintError(VestatError):
    pass


@dataclass(frozen=True)
class Probe:
    offset: float
    passed: bool
    margin: float | None
    wrong_state: bool


def outcome(passed):
    return "passes" if passed else "fails"


def require_finite(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ConstraintError(f"{name} {value} is not finite")


def require_consistent(probe):
    expected = probe.margin is not None and probe.margin >= 0 and not probe.wrong_state
    if probe.passed != expected:
        raise ConstraintError(f"probe at {probe.offset:g} ps {outcome(probe.passed)} with margin {probe.margin} "
                              f"and wrong state {probe.wrong_state}")


def usable(probe):
    return probe.margin is not None and math.isfinite(probe.margin) and not probe.wrong_state


def measure(evaluate, offsets, probes, max_runs):
    if len(probes) + len(offsets) > max_runs:
        listed = ", ".join(f"{offset:g}" for offset in offsets)
        raise ConstraintError(f"runs at {listed} ps would pass the limit of {max_runs} runs")
    results = list(evaluate(list(offsets)))
    if len(results) != len(offsets):
        raise ConstraintError(f"{len(results)} probes returned for {len(offsets)} offsets")

    for offset, probe in zip(offsets, results):
        if not math.isclose(probe.offset, offset, rel_tol=1e-9, abs_tol=1e-9):
            raise ConstraintError(f"run for {offset:g} ps returned a probe at {probe.offset:g} ps")
        require_consistent(probe)
    probes.extend(results)
    return results


def solve(evaluate, low, high, resolution=0.05, max_runs=40, doublings=6):
    _, passing, probes = last_bracket(evaluate, low, high, resolution, max_runs, doublings)
    return passing.offset, probes


def last_bracket(evaluate, low, high, resolution=0.05, max_runs=40, doublings=6):
    """The failing and the passing probe at the ends of the search's last bracket, and every probe."""
    require_finite(low=low, high=high, resolution=resolution)
    if low >= high:
        raise ConstraintError(f"bracket {low:g} to {high:g} ps is empty")
    if resolution <= 0:
        raise ConstraintError(f"resolution {resolution:g} ps is not positive")
    if max_runs < 2:
        raise ConstraintError(f"a limit of {max_runs} runs cannot hold both ends of the bracket")
    if doublings < 0:
        raise ConstraintError(f"{doublings} doublings is negative")

    probes = []
    lower, upper = measure(evaluate, [low, high], probes, max_runs)
    if lower.passed and not upper.passed:
        raise ConstraintError(f"{low:g} ps passes and {high:g} ps fails: the outcome is not monotone")

    # widen
    moves = 0
    while lower.passed == upper.passed:
        if moves == doublings:
            raise ConstraintError(f"bracket {lower.offset:g} to {upper.offset:g} ps after {doublings} doublings: "
                                  f"low {outcome(lower.passed)}, high {outcome(upper.passed)}")
        width = upper.offset - lower.offset
        if lower.passed:
            upper = lower
            (lower,) = measure(evaluate, [upper.offset - 2 * width], probes, max_runs)
        else:
            lower = upper
            (upper,) = measure(evaluate, [lower.offset + 2 * width], probes, max_runs)
        moves += 1

    lower, upper = bisect(evaluate, lower, upper, resolution, probes, max_runs)
    return lower, upper, probes


def bisect(evaluate, lower, upper, resolution, probes, max_runs):
    while upper.offset - lower.offset > resolution:
        (middle,) = measure(evaluate, [(lower.offset + upper.offset) / 2], probes, max_runs)
        if middle.passed:
            upper = middle
        else:
            lower = middle
    return lower, upper


def from_bracket(evaluate, at_failing, at_passing, resolution=0.05, max_runs=40, doublings=6):
    """The passing end of a shifted run's own bracket, from its verdicts at the ends of the nominal one.

    A run that fails at the failing end and passes at the passing end keeps the passing end. Otherwise
    the search steps away from the end that has the other verdict, by a step that doubles from the
    resolution, and bisects the step that changes the verdict."""
    require_finite(resolution=resolution)
    if resolution <= 0:
        raise ConstraintError(f"resolution {resolution:g} ps is not positive")
    if doublings < 0:
        raise ConstraintError(f"{doublings} doublings is negative")
    require_consistent(at_failing)
    require_consistent(at_passing)
    if not at_failing.offset < at_passing.offset:
        raise ConstraintError(f"bracket {at_failing.offset:g} to {at_passing.offset:g} ps is empty")
    if at_failing.passed and not at_passing.passed:
        raise ConstraintError(f"{at_failing.offset:g} ps passes and {at_passing.offset:g} ps fails: the outcome "
                              "is not monotone")
    if at_passing.passed and not at_failing.passed:
        return at_passing.offset, []

    # step out until the verdict changes
    start = at_failing if at_failing.passed else at_passing
    direction = -1 if start.passed else 1
    probes = []
    near, step = start, resolution
    for _ in range(doublings + 1):
        (far,) = measure(evaluate, [near.offset + direction * step], probes, max_runs)
        if far.passed != start.passed:
            break
        near, step = far, 2 * step
    else:
        raise ConstraintError(f"{start.offset:g} ps {outcome(start.passed)} and so does every run "
                              f"{'below' if start.passed else 'above'} it to {near.offset:g} ps after "
                              f"{doublings} doublings")

    lower, upper = (far, near) if start.passed else (near, far)
    lower, upper = bisect(evaluate, lower, upper, resolution, probes, max_runs)
    return upper.offset, probes


def screen(slope, pairs, cut=0.02):
    require_finite(slope=slope, cut=cut)
    if slope <= 0:
        raise ConstraintError(f"margin slope {slope:g} /ps is not positive")
    if not 0 <= cut < 1:
        raise ConstraintError(f"cut {cut:g} is not a fraction")

    estimates = {}
    strong = set()
    for device, (minus, plus) in pairs.items():
        require_consistent(minus)
        require_consistent(plus)
        if minus.offset != plus.offset:
            raise ConstraintError(f"device {device}: probes at {minus.offset:g} and {plus.offset:g} ps")
        if minus.margin is None or plus.margin is None:
            estimates[device] = None
            strong.add(device)
        else:
            estimates[device] = -(plus.margin - minus.margin) / (2 * slope)
        if minus.wrong_state or plus.wrong_state:
            strong.add(device)

    # share of the variance
    total = sum(estimate ** 2 for estimate in estimates.values() if estimate is not None)
    for device, estimate in estimates.items():
        if estimate is not None and estimate ** 2 > cut * total:
            strong.add(device)
    return estimates, sorted(strong)


def secant(evaluate, nominal, margin, estimate, slope, resolution, max_secant, probes, width):
    previous, previous_margin = nominal, margin
    offset = nominal + estimate
    for _ in range(max_secant):
        if abs(offset - nominal) > width:
            return None
        (probe,) = measure(evaluate, [offset], probes, math.inf)
        if not usable(probe) or probe.margin == previous_margin:
            return None
        if abs(probe.margin) < slope * resolution or abs(offset - previous) < resolution:
            return offset

        step = -probe.margin * (offset - previous) / (probe.margin - previous_margin)
        if not math.isfinite(step):
            return None
        previous, previous_margin = offset, probe.margin
        offset += step
    return None


def resolve(evaluate, nominal, screening, estimate, slope, resolution=0.05, max_secant=6, bracket=4.0):
    require_finite(nominal=nominal, slope=slope, resolution=resolution, bracket=bracket)
    if estimate is not None:
        require_finite(estimate=estimate)
    if slope <= 0:
        raise ConstraintError(f"margin slope {slope:g} /ps is not positive")
    if resolution <= 0:
        raise ConstraintError(f"resolution {resolution:g} ps is not positive")
    if bracket <= 0:
        raise ConstraintError(f"bracket half width {bracket:g} ps is not positive")
    require_consistent(screening)
    if not math.isclose(screening.offset, nominal, rel_tol=1e-9, abs_tol=1e-9):
        raise ConstraintError(f"screening probe at {screening.offset:g} ps, nominal offset {nominal:g} ps")

    # a secant step beyond the fallback bracket is taken as a failed secant, because a near-flat
    # stretch of margin can throw it far outside the deck's window
    probes = []
    width = bracket if estimate is None else max(bracket, 3 * abs(estimate))
    if usable(screening) and estimate:
        offset = secant(evaluate, nominal, screening.margin, estimate, slope, resolution, max_secant, probes, width)
        if offset is not None:
            return offset, probes

    # fall back to bisection
    offset, searched = solve(evaluate, nominal - width, nominal + width, resolution)
    return offset, probes + searched


def sigma(estimates, resolved):
    unknown = sorted(set(resolved) - set(estimates), key=str)
    if unknown:
        raise ConstraintError(f"resolved devices {unknown} have no estimate")

    total = 0.0
    for device, estimate in estimates.items():
        if device in resolved:
            minus, plus = resolved[device]
            value = (plus - minus) / 2
        elif estimate is None:
            raise ConstraintError(f"device {device} has neither an estimate nor a resolved offset")
        else:
            value = estimate
        if not math.isfinite(value):
            raise ConstraintError(f"device {device} moves the offset by {value} ps")
        total += value ** 2
    return math.sqrt(total)
