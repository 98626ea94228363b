import math
from types import SimpleNamespace

import pytest

from vestat import constraint, probes
from vestat.cells import CLASSES, Levels, Reference
from vestat.constraint import Probe
from vestat.probes import Point, ProbeError, outcome

VDD = 0.7
FLOP = CLASSES["flip_flop_rising"]
REFERENCE = Reference(40.0, 30.0)
OFFSET = 12.5


def point(check, captured):
    return Point(check, captured, 20.0, 20.0, 2.88)


def rail(captured):
    # qn ends low for a stored 1
    return 0.0 if captured else VDD


def measured(captured, delay_ps, excursion=None, level_end=None):
    return {"level_before": VDD - rail(captured),
            "delay": None if delay_ps is None else delay_ps * 1e-12,
            "level_end": rail(captured) if level_end is None else level_end,
            "excursion": rail(captured) if excursion is None else excursion}


def probe(check, captured, delay_ps, excursion=None, level_end=None):
    found = outcome(FLOP, point(check, captured), OFFSET, measured(captured, delay_ps, excursion, level_end),
                    REFERENCE, VDD)
    constraint.require_consistent(found)
    return found


@pytest.mark.parametrize("check", ["setup", "high_pulse", "low_pulse"])
@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("delay_ps, passed", [(43.9, True), (44.1, False)])
def test_delay_limit(check, captured, delay_ps, passed):
    found = probe(check, captured, delay_ps)
    assert found.passed == passed
    assert found.margin == pytest.approx(0.025 if passed else -0.025)
    assert not found.wrong_state


@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("delay_ps, passed", [(35.9, False), (36.1, True), (43.9, True), (44.1, False)])
def test_hold_delay_limits(captured, delay_ps, passed):
    found = probe("hold", captured, delay_ps)
    assert found.passed == passed
    assert found.margin == pytest.approx(0.025 if passed else -0.025)


@pytest.mark.parametrize("captured, excursion, passed", [
    (1, 0.069, True),
    (1, 0.071, False),
    (0, 0.631, True),
    (0, 0.629, False),
])
def test_hold_excursion_limit(captured, excursion, passed):
    found = probe("hold", captured, REFERENCE.delay_ps, excursion)
    assert found.passed == passed
    assert found.margin == pytest.approx(1 / 70 if passed else -1 / 70)
    assert not found.wrong_state


@pytest.mark.parametrize("check", ["setup", "hold", "high_pulse", "low_pulse"])
@pytest.mark.parametrize("captured, level_end", [(1, 0.071), (1, VDD), (0, 0.629), (0, 0.0)])
def test_wrong_final_level(check, captured, level_end):
    assert probe(check, captured, 41.0, level_end=level_end) == Probe(OFFSET, False, None, True)


@pytest.mark.parametrize("check", ["setup", "hold", "high_pulse", "low_pulse"])
@pytest.mark.parametrize("captured", [0, 1])
def test_missing_delay(check, captured):
    assert probe(check, captured, None) == Probe(OFFSET, False, None, False)


@pytest.mark.parametrize("captured", [0, 1])
def test_setup_margin(captured):
    # (1.1 * 40 - 42) / (0.1 * 40)
    assert probe("setup", captured, 42.0) == Probe(OFFSET, True, pytest.approx(0.5), False)


@pytest.mark.parametrize("captured, excursion", [(1, 0.021), (0, 0.679)])
def test_hold_margin(captured, excursion):
    # the excursion's (0.07 - 0.021) / 0.07 is below the delay's (4 - 1) / 4
    assert probe("hold", captured, 41.0, excursion) == Probe(OFFSET, True, pytest.approx(0.7), False)


def test_garbled_measures():
    measures = measured(1, 41.0)
    del measures["level_end"]
    with pytest.raises((KeyError, ProbeError), match="level_end"):
        outcome(FLOP, point("setup", 1), OFFSET, measures, REFERENCE, VDD)


def test_shift_labels_stay_short():
    assert probes.shift_label({}) == "nominal"
    assert probes.shift_label({3: 0.0125}) == "dvt3+12.5mV"
    assert probes.shift_label({3: -0.01}) == "dvt3-10mV"

    draw = {device: 0.001 * (device - 12) for device in range(24)}
    label = probes.shift_label(draw)
    assert len(label) < 24
    assert label != probes.shift_label({**draw, 5: 0.002})


# latch

LATCH = CLASSES["latch_high"]


def latch_measured(captured, delay_ps, excursion=None, level_end=None):
    # q ends high for a stored 1
    rail = VDD if captured else 0.0
    return {"level_before": VDD - rail, "delay": delay_ps * 1e-12,
            "level_end": rail if level_end is None else level_end,
            "excursion": rail if excursion is None else excursion}


def latch_probe(check, captured, delay_ps, excursion=None, level_end=None):
    found = outcome(LATCH, point(check, captured), OFFSET, latch_measured(captured, delay_ps, excursion, level_end),
                    REFERENCE, VDD)
    constraint.require_consistent(found)
    return found


@pytest.mark.parametrize("check", ["setup", "hold", "high_pulse"])
@pytest.mark.parametrize("captured, level_end, stored", [
    (1, 0.631, True),
    (1, 0.629, False),
    (0, 0.069, True),
    (0, 0.071, False),
])
def test_latch_final_level(check, captured, level_end, stored):
    found = latch_probe(check, captured, 41.0, level_end=level_end)
    assert found.wrong_state == (not stored)
    assert found.passed == stored


@pytest.mark.parametrize("captured, excursion, passed", [
    (1, 0.631, True),
    (1, 0.629, False),
    (0, 0.069, True),
    (0, 0.071, False),
])
def test_latch_hold_excursion_limit(captured, excursion, passed):
    found = latch_probe("hold", captured, REFERENCE.delay_ps, excursion)
    assert found.passed == passed
    assert found.margin == pytest.approx(1 / 70 if passed else -1 / 70)
    assert not found.wrong_state


@pytest.mark.parametrize("captured", [0, 1])
@pytest.mark.parametrize("delay_ps, distance, margin", [
    # delay (4 - 1) / 4 against excursion (0.07 - 0.049) / 0.07
    (41.0, 0.049, 0.3),
    # delay (4 - 3) / 4 against excursion (0.07 - 0.021) / 0.07
    (37.0, 0.021, 0.25),
])
def test_latch_hold_margin_is_the_worse(captured, delay_ps, distance, margin):
    excursion = VDD - distance if captured else distance
    assert latch_probe("hold", captured, delay_ps, excursion) == Probe(OFFSET, True, pytest.approx(margin), False)


@pytest.mark.parametrize("check, name", [("setup", "level_end"), ("high_pulse", "delay"), ("hold", "excursion")])
def test_latch_missing_measure(check, name):
    measures = latch_measured(1, 41.0)
    del measures[name]
    with pytest.raises(ProbeError, match=f"has no {name}"):
        outcome(LATCH, point(check, 1), OFFSET, measures, REFERENCE, VDD)


@pytest.mark.parametrize("name", ["level_end", "delay", "excursion"])
def test_latch_nan_measure_fails(name):
    measures = latch_measured(1, 41.0)
    measures[name] = math.nan
    with pytest.raises(ProbeError, match=f"no finite {name}"):
        outcome(LATCH, point("hold", 1), OFFSET, measures, REFERENCE, VDD)


@pytest.mark.parametrize("name", ["level_end", "excursion"])
def test_latch_measure_without_value_fails(name):
    measures = latch_measured(1, 41.0)
    measures[name] = None
    with pytest.raises(ProbeError, match=f"no finite {name}$"):
        outcome(LATCH, point("hold", 1), OFFSET, measures, REFERENCE, VDD)


@pytest.mark.parametrize("kind, check, reference_check, data_slew", [
    ("latch_high", "setup", "reference", 160.0),
    ("latch_low", "hold", "reference", 160.0),
    ("latch_high", "high_pulse", "pulse_reference", 20.0),
    ("flip_flop_rising", "setup", "reference", 20.0),
    ("flip_flop_falling", "low_pulse", "reference", 20.0),
])
def test_point_reference(kind, check, reference_check, data_slew):
    storage = "storage=N_M6_d,N_M3_d" if kind.startswith("latch") else "storage=N_M6_d,N_M3_d,N_M7_d,N_M10_d"
    output = "Q" if kind.startswith("latch") else "QN"
    cell = CLASSES[kind].build("CELL", ["VSS", "VDD", "CLK", "D", output], [], storage)
    setup = SimpleNamespace(levels=Levels(VDD, 50.0, 10.0, 90.0, 20.0))
    found = probes.point_reference(setup, cell, Point(check, 1, 160.0, 80.0, 2.88))
    assert found == Point(reference_check, 1, data_slew, 80.0, 2.88)


# verdict-judged points

GATE = CLASSES["clock_gate"]
SIGMA_V = 0.01
BOUNDARY = 38.49


@pytest.mark.parametrize("check, captured, judged", [
    ("setup", 0, True), ("hold", 0, True), ("setup", 1, False), ("hold", 1, False),
])
def test_clock_gate_tables_judged_by_verdict(check, captured, judged):
    assert probes.verdict_judged(GATE, point(check, captured)) is judged


def test_flip_flop_tables_not_judged_by_verdict():
    assert not any(probes.verdict_judged(FLOP, point(check, captured))
                   for check in ("setup", "hold") for captured in (0, 1))


def glitch_world(monkeypatch, gains, flipped=()):
    # the boundary moves by each device's gain a sigma; a passing run shows a small bump unrelated to it
    def boundary(shifts):
        return BOUNDARY + sum(gains[device] * value / SIGMA_V for device, value in shifts.items())

    def judged(shifts, offset):
        passed = offset >= boundary(shifts)
        if any(device in flipped for device in shifts):
            passed = not passed
        return Probe(offset, True, 0.002, False) if passed else Probe(offset, False, None, True)

    calls = []

    def outcomes(setup, cell, where, runs):
        calls.append(len(runs))
        return [judged(shifts, offset) for shifts, _, offset in runs]

    monkeypatch.setattr(probes, "device_sigmas", lambda cell, sigma: dict.fromkeys(gains, SIGMA_V))
    monkeypatch.setattr(probes, "references", lambda setup, cell, where, shift_list: [REFERENCE] * len(shift_list))
    monkeypatch.setattr(probes, "outcomes", outcomes)
    return calls


def solve_glitch(gains, monkeypatch, flipped=()):
    glitch_world(monkeypatch, gains, flipped)
    setup = SimpleNamespace(sigma_one_fin=SIGMA_V)
    cell = SimpleNamespace(name="ICGx2_ASAP7_75t_R", kind=GATE)
    return probes.solve_point(setup, cell, point("setup", 0), (30.0, 46.0))


def test_verdict_sigma_of_devices_inside_and_outside_the_bracket(monkeypatch):
    # device 1 moves the boundary by less than the bracket, devices 2 and 3 by more, in both senses
    gains = {1: 0.001, 2: 1.2, 3: -0.7}
    solved = solve_glitch(gains, monkeypatch)
    failing, passing = solved["bracket"]

    assert failing < BOUNDARY <= passing == solved["offset"]
    assert passing - failing <= 0.05
    assert solved["sensitivities"][1] == 0.0
    assert solved["sensitivities"][2] * SIGMA_V == pytest.approx(1.2, abs=0.05)
    assert solved["sensitivities"][3] * SIGMA_V == pytest.approx(-0.7, abs=0.05)
    assert sorted(solved["strong"]) == [2, 3]
    assert solved["sigma"] == pytest.approx(math.hypot(1.2, 0.7), abs=0.05)
    assert "slope" not in solved


def test_verdict_sigma_by_hand(monkeypatch):
    # a boundary at 38.49 ps puts the nominal bracket at 38.46875 to 38.5 ps from a 30 to 46 ps search;
    # device 2 at +1 sigma moves it to 38.89 ps, found at 38.9 ps by steps up from 38.5 ps and halvings,
    # and at -1 sigma to 38.09 ps, found at 38.09375 ps by steps down from 38.46875 ps and halvings
    solved = solve_glitch({2: 0.4}, monkeypatch)

    assert solved["bracket"] == pytest.approx((38.46875, 38.5))
    assert solved["sigma"] == pytest.approx((38.9 - 38.09375) / 2)


def test_verdict_sigma_runs(monkeypatch):
    # one reference and one run at each end of the nominal bracket a shift, then the searches
    calls = glitch_world(monkeypatch, {1: 0.001, 2: 0.001})
    solved = probes.solve_point(SimpleNamespace(sigma_one_fin=SIGMA_V),
                                SimpleNamespace(name="ICGx2_ASAP7_75t_R", kind=GATE), point("setup", 0), (30.0, 46.0))

    nominal_probes = sum(calls) - 8
    assert solved["runs"] == 1 + nominal_probes + 3 * 4


def test_verdict_sigma_refuses_a_side_that_passes_below_and_fails_above(monkeypatch):
    with pytest.raises(ProbeError, match=r"device 3 at -1 sigma: .* the outcome is not monotone"):
        solve_glitch({1: 0.001, 3: 0.001}, monkeypatch, flipped=(3,))


def test_verdict_sigma_reaches_nine_doublings(monkeypatch):
    # a side 14 ps above the passing end, as one device moves ICGx2's disabling setup at a 320 ps data slew
    solved = solve_glitch({2: 14.0}, monkeypatch)

    assert solved["sigma"] == pytest.approx(14.0, abs=0.05)


def test_verdict_sigma_refuses_a_side_beyond_nine_doublings(monkeypatch):
    with pytest.raises(ProbeError, match=r"device 2 at -1 sigma: 38.4688 ps passes and so does every run below "
                                         r"it .* after 9 doublings"):
        solve_glitch({2: 51.5}, monkeypatch)
