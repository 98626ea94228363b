import math

import pytest

from vestat.constraint import ConstraintError, Probe, from_bracket, last_bracket, resolve, screen, sigma, solve
from vestat.ngspice import RunError


def probe(offset, margin, wrong_state=False):
    return Probe(offset, margin is not None and margin >= 0 and not wrong_state, margin, wrong_state)


def stub(margin, calls=None):
    def evaluate(offsets):
        if calls is not None:
            calls.append(list(offsets))
        return [probe(offset, *margin(offset)) for offset in offsets]
    return evaluate


def linear(root, gain=1.0):
    return stub(lambda offset: (gain * (offset - root),))


def test_solve_finds_a_root_inside_the_bracket():
    calls = []
    offset, probes = solve(stub(lambda offset: (offset - 3.2,), calls), 0.0, 10.0)

    assert 3.2 <= offset <= 3.25
    assert calls[0] == [0.0, 10.0]
    assert all(len(batch) == 1 for batch in calls[1:])
    assert [item.offset for item in probes] == [offset for batch in calls for offset in batch]


@pytest.mark.parametrize("root, ends", [(25.0, [3.0, 7.0, 15.0, 31.0]), (-25.0, [-2.0, -6.0, -14.0, -30.0])])
def test_solve_doubles_towards_a_root_outside_the_bracket(root, ends):
    calls = []
    offset, probes = solve(stub(lambda offset: (offset - root,), calls), 0.0, 1.0)

    assert root <= offset <= root + 0.05
    assert [batch[0] for batch in calls[1:5]] == ends
    assert all(len(batch) == 1 for batch in calls[1:])
    assert len(probes) == sum(len(batch) for batch in calls)


def test_solve_gives_up_after_six_doublings():
    with pytest.raises(ConstraintError, match=r"63 to 127 ps after 6 doublings: low fails, high fails"):
        solve(linear(200.0), 0.0, 1.0)


def test_solve_lets_a_run_error_through():
    def evaluate(offsets):
        raise RunError("ngspice aborted")

    with pytest.raises(RunError, match="ngspice aborted"):
        solve(evaluate, 0.0, 10.0)


def test_solve_refuses_an_outcome_that_is_not_monotone():
    alternating = stub(lambda offset: (1.0 if math.floor(offset) % 2 == 0 else -1.0,))

    with pytest.raises(ConstraintError, match="not monotone"):
        solve(alternating, 0.0, 1.5)


def test_solve_stops_at_the_run_limit():
    with pytest.raises(ConstraintError, match="limit of 6 runs"):
        solve(linear(3.2), 0.0, 10.0, max_runs=6)


def test_solve_refuses_an_inconsistent_probe():
    def evaluate(offsets):
        return [Probe(offset, True, -0.5, False) for offset in offsets]

    with pytest.raises(ConstraintError, match="probe at 0 ps passes"):
        solve(evaluate, 0.0, 10.0)


@pytest.mark.parametrize("low, high, resolution", [
    (5.0, 5.0, 0.05), (6.0, 5.0, 0.05), (0.0, 10.0, 0.0), (math.nan, 10.0, 0.05), (0.0, math.inf, 0.05),
])
def test_solve_refuses_bad_arguments(low, high, resolution):
    with pytest.raises(ConstraintError):
        solve(linear(3.2), low, high, resolution)


def pair(minus, plus, plus_wrong=False):
    return probe(0.0, minus), probe(0.0, plus, plus_wrong)


def test_screen_by_hand():
    # estimate = -(plus - minus) / (2 * 0.25); squares 0.16, 0.16, 0.0004 and 0.0036 sum to 0.324,
    # so the cut is 0.00648
    pairs = {
        7: pair(0.30, 0.10),
        2: pair(0.05, 0.25),
        5: pair(0.20, 0.19),
        0: pair(-0.01, -0.04),
        3: pair(0.02, None, plus_wrong=True),
    }
    estimates, strong = screen(0.25, pairs)

    assert list(estimates) == [7, 2, 5, 0, 3]
    assert estimates[7] == pytest.approx(0.40, abs=1e-12)
    assert estimates[2] == pytest.approx(-0.40, abs=1e-12)
    assert estimates[5] == pytest.approx(0.02, abs=1e-12)
    assert estimates[0] == pytest.approx(0.06, abs=1e-12)
    assert estimates[3] is None
    assert strong == [2, 3, 7]


def test_screen_cut_on_each_side():
    # slope 0.5 makes the estimate minus - plus; squares 0.021, 0.019 and 0.96 of a sum of 1
    shares = {1: 0.021, 2: 0.019, 3: 0.96}
    estimates, strong = screen(0.5, {device: pair(math.sqrt(share), 0.0) for device, share in shares.items()})

    total = sum(value ** 2 for value in estimates.values())
    assert estimates[1] ** 2 / total == pytest.approx(0.021, rel=1e-9)
    assert estimates[2] ** 2 / total == pytest.approx(0.019, rel=1e-9)
    assert strong == [1, 3]


def test_screen_resolves_a_wrong_stored_value_that_kept_a_margin():
    estimates, strong = screen(0.5, {1: pair(0.5, -0.5), 2: pair(0.10, 0.11, plus_wrong=True)})

    assert estimates[2] == pytest.approx(-0.01, abs=1e-12)
    assert strong == [1, 2]


@pytest.mark.parametrize("slope", [0.0, -0.3, math.nan, math.inf])
def test_screen_refuses_a_slope_that_is_not_positive(slope):
    with pytest.raises(ConstraintError):
        screen(slope, {0: pair(0.1, 0.2)})


def test_resolve_linear_margin_by_secant():
    # margin 0.3 * (t - 5): the screening run at 4 gives -0.3, the estimate 0.8 falls short
    evaluate = linear(5.0, gain=0.3)
    offset, probes = resolve(evaluate, 4.0, probe(4.0, -0.3), 0.8, 0.3)

    assert offset == pytest.approx(5.0, abs=0.05)
    assert 2 <= len(probes) <= 3


def test_resolve_falls_back_after_a_wrong_stored_value():
    def margin(offset):
        if offset < 4.0:
            return None, True
        return 0.3 * (offset - 5.0), False

    offset, probes = resolve(stub(margin), 4.5, probe(4.5, -0.15), -2.0, 0.3)

    assert probes[0].wrong_state
    assert 5.0 <= offset <= 5.05
    assert len(probes) > 3


def test_resolve_falls_back_on_a_flat_margin():
    step = stub(lambda offset: (0.2 if offset >= 5.0 else -0.2,))
    offset, probes = resolve(step, 4.0, probe(4.0, -0.2), 0.5, 0.3)

    assert probes[0].offset == 4.5
    assert 5.0 <= offset <= 5.05


def test_resolve_falls_back_when_a_secant_step_leaves_the_bracket():
    def margin(offset):
        return (-0.3 + 1e-5 * (offset - 4.0),) if offset < 4.9 else (0.3 * (offset - 5.0),)

    offset, probes = resolve(stub(margin), 4.0, probe(4.0, -0.3), 0.1, 0.3)

    assert all(abs(found.offset - 4.0) <= 4.0 for found in probes)
    assert 5.0 <= offset <= 5.05


@pytest.mark.parametrize("estimate", [None, 0.0])
def test_resolve_without_an_estimate_bisects_the_default_bracket(estimate):
    calls = []
    offset, probes = resolve(stub(lambda offset: (offset - 5.0,), calls), 4.0, probe(4.0, -1.0), estimate, 1.0)

    assert calls[0] == [0.0, 8.0]
    assert 5.0 <= offset <= 5.05


@pytest.mark.parametrize("resolved", [(10.0, 11.2), (11.2, 10.0)])
def test_sigma_by_hand(resolved):
    # half difference 0.6 with estimates 0.3 and -0.4: sqrt(0.36 + 0.09 + 0.16)
    value = sigma({1: 0.3, 4: -0.4, 6: None}, {6: resolved})

    assert value == pytest.approx(math.sqrt(0.61), rel=1e-12)
    assert value == pytest.approx(0.7810249676, rel=1e-9)


def test_sigma_needs_a_missing_estimate_resolved():
    with pytest.raises(ConstraintError, match="device 6"):
        sigma({1: 0.3, 6: None}, {})


# last bracket of the search

def test_last_bracket_keeps_the_failing_end_of_the_solve():
    evaluate = stub(lambda offset: (offset - 3.2,))
    failing, passing, probes = last_bracket(evaluate, 0.0, 10.0)

    assert (passing.offset, probes) == solve(evaluate, 0.0, 10.0)
    assert not failing.passed and passing.passed
    assert failing.offset < 3.2 <= passing.offset
    assert passing.offset - failing.offset <= 0.05
    assert max(item.offset for item in probes if not item.passed) == failing.offset


# search from the nominal bracket

FAILING, PASSING = 38.46875, 38.5


def step(boundary, calls=None):
    # below the boundary the run stores the wrong value, as a glitch-judged run does
    return stub(lambda offset: (0.02,) if offset >= boundary else (None, True), calls)


def from_ends(boundary, **limits):
    calls = []
    evaluate = step(boundary, calls)
    at_failing, at_passing = evaluate([FAILING, PASSING])
    calls.clear()
    offset, probes = from_bracket(evaluate, at_failing, at_passing, **limits)
    assert [item.offset for item in probes] == [offset for batch in calls for offset in batch]
    return offset, [item.offset for item in probes]


def test_from_bracket_keeps_the_passing_end_for_a_boundary_inside():
    assert from_ends(38.49) == (PASSING, [])


def test_from_bracket_searches_upward_from_the_passing_end():
    # steps of 0.05, 0.1 and 0.2 reach 38.85, then the 0.2 ps step is halved twice
    offset, offsets = from_ends(38.77)

    assert offset == pytest.approx(38.8, abs=1e-9)
    assert offsets == pytest.approx([38.55, 38.65, 38.85, 38.75, 38.8], abs=1e-9)


def test_from_bracket_searches_downward_from_the_failing_end():
    # steps of 0.05 to 0.4 reach 37.71875, then the 0.4 ps step is halved three times
    offset, offsets = from_ends(37.95)

    assert offset == pytest.approx(37.96875, abs=1e-9)
    assert offsets == pytest.approx([38.41875, 38.31875, 38.11875, 37.71875, 37.91875, 38.01875, 37.96875],
                                    abs=1e-9)


@pytest.mark.parametrize("boundary, expected, offsets", [
    (38.53, 38.55, [38.55]),
    (38.45, FAILING, [38.41875]),
], ids=["up", "down"])
def test_from_bracket_move_of_one_step(boundary, expected, offsets):
    offset, found = from_ends(boundary)

    assert offset == pytest.approx(expected, abs=1e-9)
    assert found == pytest.approx(offsets, abs=1e-9)


@pytest.mark.parametrize("boundary", [38.501, 38.549, 38.551, 39.3, 41.07, 44.84, 38.468, 38.42, 38.3, 36.01, 32.2])
def test_from_bracket_ends_on_the_boundary(boundary):
    offset, _ = from_ends(boundary)

    assert boundary <= offset < boundary + 0.05 + 1e-9


@pytest.mark.parametrize("boundary, passed", [
    (PASSING + 6.34, True), (PASSING + 6.36, False), (FAILING - 6.34, True), (FAILING - 6.36, False),
], ids=["up inside", "up past", "down inside", "down past"])
def test_from_bracket_stops_after_six_doublings(boundary, passed):
    if passed:
        offset, _ = from_ends(boundary)
        assert boundary <= offset < boundary + 0.05
    else:
        with pytest.raises(ConstraintError, match="after 6 doublings"):
            from_ends(boundary)


@pytest.mark.parametrize("max_runs, passed", [(13, True), (12, False)])
def test_from_bracket_stops_at_the_run_limit(max_runs, passed):
    # seven steps reach 44.85, and six halvings of the 3.2 ps step follow
    if passed:
        offset, offsets = from_ends(44.8, max_runs=max_runs)
        assert len(offsets) == 13
        assert offset == pytest.approx(44.8, abs=1e-9)
    else:
        with pytest.raises(ConstraintError, match="limit of 12 runs"):
            from_ends(44.8, max_runs=max_runs)


def test_from_bracket_refuses_a_side_that_is_not_monotone():
    evaluate = stub(lambda offset: (0.02,) if offset < 38.49 else (None, True))
    at_failing, at_passing = evaluate([FAILING, PASSING])

    with pytest.raises(ConstraintError, match="38.4688 ps passes and 38.5 ps fails: the outcome is not monotone"):
        from_bracket(evaluate, at_failing, at_passing)


def test_from_bracket_refuses_a_garbled_probe():
    evaluate = step(39.0)
    with pytest.raises(ConstraintError, match="probe at 38.5 ps passes with margin -0.5"):
        from_bracket(evaluate, probe(FAILING, None, True), Probe(PASSING, True, -0.5, False))


def test_from_bracket_refuses_a_probe_at_another_offset():
    def evaluate(offsets):
        return [probe(offset + 0.01, None, True) for offset in offsets]

    with pytest.raises(ConstraintError, match="run for 38.55 ps returned a probe at 38.56 ps"):
        from_bracket(evaluate, probe(FAILING, None, True), probe(PASSING, None, True))


@pytest.mark.parametrize("ends", [(PASSING, FAILING), (PASSING, PASSING)], ids=["reversed", "empty"])
def test_from_bracket_refuses_an_empty_bracket(ends):
    with pytest.raises(ConstraintError, match="is empty"):
        from_bracket(step(39.0), probe(ends[0], None, True), probe(ends[1], 0.02))
