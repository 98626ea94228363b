import concurrent.futures
import dataclasses
import hashlib
import math
from dataclasses import dataclass

from vestat import constraint, decks
from vestat.cells import Reference
from vestat.errors import VestatError
from vestat.ngspice import with_priority
from vestat.sensitivity import device_sigmas

SLOPE_SPAN_PS = 1.0
SCREEN_CUT = 0.02
# one sigma of a single device moves ICGx2's disabling setup by more than 6.35 ps at a 320 ps data slew,
# where the input's threshold crossing moves with the ramp, so a side's search may double nine times (51.15 ps)
SIDE_DOUBLINGS = 9


class ProbeError(VestatError):
    pass


@dataclass(frozen=True)
class Point:
    check: str
    captured: int
    data_slew_ps: float
    clock_slew_ps: float
    load_ff: float
    pin: str = "D"
    side: tuple = ()
    level: int = None

    @property
    def label(self):
        text = (f"{self.check}/capture{self.captured}/{self.data_slew_ps:g}ps/{self.clock_slew_ps:g}ps/"
                f"{self.load_ff:g}fF")
        if self.pin == "D" and not self.side and self.level is None:
            return text
        states = "".join(f"{pin}{value}" for pin, value in self.side)
        return f"{self.pin}{self.level if self.level is not None else ''}{'/' + states if states else ''}/{text}"


def shift_label(shifts):
    if not shifts:
        return "nominal"
    if len(shifts) > 1:
        # a Monte Carlo draw shifts every device, so its name carries a digest to stay short
        text = ",".join(f"{device}:{value:.12g}" for device, value in sorted(shifts.items()))
        return f"draw{hashlib.sha256(text.encode()).hexdigest()[:12]}"
    ((device, value),) = shifts.items()
    return f"dvt{device}{'+' if value > 0 else '-'}{abs(value) * 1e3:.6g}mV"


def constraint_deck(setup, cell, point, shifts, offset, reference):
    extra = {} if point.pin == "D" and not point.side and point.level is None else \
        {"pin": point.pin, "side": dict(point.side), "level": point.level}
    stimulus = cell.kind.constraint(cell, setup.levels, point.check, point.captured, point.data_slew_ps,
                                    point.clock_slew_ps, point.load_ff, offset, reference, **extra)
    label = f"{cell.name}/{point.label}/{shift_label(shifts)}/{offset:.6g}ps"
    return decks.make("constraint.sp", label, f"constraint.sp {label}", setup.deck_config(cell), cell, stimulus,
                      setup.levels.vdd, shifts, {output: point.load_ff for output in cell.outputs})


def references(setup, cell, point, shift_list):
    """The output's delay and transition with ample setup and hold, one run a shift vector."""
    reference = point_reference(setup, cell, point)
    deck_list = [constraint_deck(setup, cell, reference, shifts, 0.0, None) for shifts in shift_list]
    results = setup.runner.run(deck_list)
    found = []
    for deck, measures in zip(deck_list, results):
        _check_end(cell.kind, deck.name, measures, reference.captured, setup.levels.vdd)
        delay, transition = measures["delay"] * 1e12, measures["transition"] * 1e12
        if not (delay > 0 and transition > 0):
            raise ProbeError(f"deck {deck.name}: reference delay {delay:.4g} ps and transition {transition:.4g} ps")
        fall = measures.get("fall_delay")
        if fall is not None:
            fall *= 1e12
            if not fall > 0:
                raise ProbeError(f"deck {deck.name}: reference fall delay {fall:.4g} ps")
        found.append(Reference(delay, transition, fall))
    return found


def point_reference(setup, cell, point):
    # a flip-flop's reference D edge lies far from the clock at the stimulus slew, so one
    # reference run serves every data slew and both setup and hold of the same captured value
    check, captured, data_slew = cell.kind.reference_point(point.check, point.captured, point.data_slew_ps,
                                                           setup.levels.stimulus_slew_ps)
    level = point.level if captured == point.captured else None
    return dataclasses.replace(point, check=check, captured=captured, data_slew_ps=data_slew, level=level)


def _check_end(kind, name, measures, captured, vdd):
    level = measures["level_end"]
    if not kind.stored(level, captured, vdd):
        raise ProbeError(f"deck {name}: with ample setup and hold the output ends at {level:.4g} V, "
                         f"not at the level of a stored {captured}")


def outcome(kind, point, offset, measures, reference, vdd):
    wanted, crossings = kind.judged(point.check, point.captured)
    missing = [name for name in wanted if name not in measures]
    if missing:
        raise ProbeError(f"{point.label} at {offset:.6g} ps: the run has no {', '.join(missing)}")
    # only a crossing may be absent, when the output never crosses
    garbled = [name for name in wanted if measures[name] is None and name not in crossings
               or measures[name] is not None and not math.isfinite(measures[name])]
    if garbled:
        raise ProbeError(f"{point.label} at {offset:.6g} ps: the run gives no finite {', '.join(garbled)}")
    wrong_state, margin = kind.margin(point.check, point.captured, measures, reference, vdd)
    if wrong_state:
        return constraint.Probe(offset, False, None, True)
    if margin is None:
        return constraint.Probe(offset, False, None, False)
    return constraint.Probe(offset, margin >= 0, margin, False)


def outcomes(setup, cell, point, runs):
    """Simulate (shifts, reference, offset) runs together and judge each."""
    deck_list = [constraint_deck(setup, cell, point, shifts, offset, reference) for shifts, reference, offset in runs]
    results = setup.runner.run(deck_list)
    return [outcome(cell.kind, point, offset, measures, reference, setup.levels.vdd)
            for (_, reference, offset), measures in zip(runs, results)]


def evaluator(setup, cell, point, shifts, reference):
    def evaluate(offsets):
        return outcomes(setup, cell, point, [(shifts, reference, offset) for offset in offsets])
    return evaluate


def verdict_judged(kind, point):
    return (point.check, point.captured) in getattr(kind, "verdict_checks", ())


def solve_point(setup, cell, point, bracket, with_sigma=True, cut=SCREEN_CUT):
    """The constraint at one table point and, with sigma, its screened re-solve sigma; a cut of zero
    re-solves every device. A verdict-judged point takes every device from verdicts instead."""
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    nominal_reference = references(setup, cell, point, [{}])[0]
    evaluate = evaluator(setup, cell, point, {}, nominal_reference)
    low, high = bracket
    failing, passing, probes = constraint.last_bracket(evaluate, low, high)
    offset = passing.offset
    result = {"offset": offset, "runs": len(probes) + 1, "reference": nominal_reference}
    if not with_sigma:
        return result
    if verdict_judged(cell.kind, point):
        return verdict_sigma(setup, cell, point, sigmas, failing.offset, result)

    # slope of the margin
    below, above = evaluate([offset - SLOPE_SPAN_PS, offset + SLOPE_SPAN_PS])
    if above.margin is None:
        raise ProbeError(f"{cell.name} {point.label}: the run {SLOPE_SPAN_PS:g} ps above the solved "
                         f"{offset:.4g} ps gives no margin")
    if below.margin is not None:
        slope = (above.margin - below.margin) / (2 * SLOPE_SPAN_PS)
    else:
        at = evaluate([offset])[0]
        slope = (above.margin - at.margin) / SLOPE_SPAN_PS
        result["runs"] += 1
    result["runs"] += 2
    if not (math.isfinite(slope) and slope > 0):
        raise ProbeError(f"{cell.name} {point.label}: the margin's slope at {offset:.4g} ps is {slope:.4g} a ps")

    # screening pairs
    shift_list = [{device: sign * sigma} for device, sigma in sigmas.items() for sign in (-1, 1)]
    shifted = references(setup, cell, point, shift_list)
    screening = outcomes(setup, cell, point, [(shifts, reference, offset)
                                              for shifts, reference in zip(shift_list, shifted)])
    result["runs"] += 2 * len(shift_list)
    pairs = {device: (screening[2 * i], screening[2 * i + 1]) for i, device in enumerate(sigmas)}
    estimates, strong = constraint.screen(slope, pairs, cut)

    # re-solve the strong devices
    def resolve(device, position):
        moves = []
        for side, sign in ((0, -1), (1, 1)):
            index = 2 * position + side
            estimate = estimates[device]
            signed = None if estimate is None else sign * estimate
            found, runs = constraint.resolve(
                evaluator(setup, cell, point, shift_list[index], shifted[index]), offset, screening[index],
                signed, slope)
            moves.append((found, len(runs)))
        return device, moves

    resolved = {}
    positions = {device: i for i, device in enumerate(sigmas)}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(strong))) as pool:
        for device, moves in pool.map(with_priority(lambda device: resolve(device, positions[device])), strong):
            resolved[device] = (moves[0][0], moves[1][0])
            result["runs"] += moves[0][1] + moves[1][1]
    result["sigma"] = constraint.sigma(estimates, resolved)
    result["strong"] = list(strong)
    result["slope"] = slope
    result["sensitivities"] = {
        device: ((resolved[device][1] - resolved[device][0]) / 2 if device in resolved else estimates[device]) / sigma
        for device, sigma in sigmas.items()}
    return result


def verdict_sigma(setup, cell, point, sigmas, failing, result):
    """Each device's sides searched from their verdicts at both ends of the nominal's last bracket."""
    passing = result["offset"]
    shift_list = [{device: sign * sigma} for device, sigma in sigmas.items() for sign in (-1, 1)]
    shifted = references(setup, cell, point, shift_list)
    judged = outcomes(setup, cell, point, [(shifts, reference, offset)
                                           for shifts, reference in zip(shift_list, shifted)
                                           for offset in (failing, passing)])
    result["runs"] += 3 * len(shift_list)

    # search the sides that leave the bracket
    def side(index):
        ((device, shift),) = shift_list[index].items()
        try:
            return constraint.from_bracket(evaluator(setup, cell, point, shift_list[index], shifted[index]),
                                           judged[2 * index], judged[2 * index + 1], doublings=SIDE_DOUBLINGS)
        except constraint.ConstraintError as error:
            raise ProbeError(f"{cell.name} {point.label}: device {device} at {'+' if shift > 0 else '-'}1 sigma: "
                             f"{error}") from error

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(shift_list))) as pool:
        found = list(pool.map(with_priority(side), range(len(shift_list))))
    result["runs"] += sum(len(runs) for _, runs in found)
    resolved = {device: (found[2 * i][0], found[2 * i + 1][0]) for i, device in enumerate(sigmas)}

    # the Monte Carlo searches each sample from the same bracket and has no margin slope
    result["bracket"] = (failing, passing)
    result["sigma"] = constraint.sigma(dict.fromkeys(sigmas), resolved)
    result["strong"] = [device for i, device in enumerate(sigmas) if found[2 * i][1] or found[2 * i + 1][1]]
    result["sensitivities"] = {device: (resolved[device][1] - resolved[device][0]) / 2 / sigma
                               for device, sigma in sigmas.items()}
    return result
