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
