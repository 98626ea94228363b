import pytest

from vestat import constraint, probes
from vestat.cells import CLASSES, Reference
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
