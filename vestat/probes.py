import concurrent.futures
import hashlib
import math
from dataclasses import dataclass

from vestat import constraint, decks
from vestat.cells import Reference
from vestat.errors import VestatError
from vestat.sensitivity import device_sigmas

DELAY_LIMIT = 0.10
EXCURSION_LIMIT = 0.10
SLOPE_SPAN_PS = 1.0
SCREEN_CUT = 0.02


class ProbeError(VestatError):
    pass


@dataclass(frozen=True)
class Point:
    check: str
    captured: int
    data_slew_ps: float
    clock_slew_ps: float
    load_ff: float

    @property
    def label(self):
        return (f"{self.check}/capture{self.captured}/{self.data_slew_ps:g}ps/{self.clock_slew_ps:g}ps/"
                f"{self.load_ff:g}fF")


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
    stimulus = cell.kind.constraint(cell, setup.levels, point.check, point.captured, point.data_slew_ps,
                                    point.clock_slew_ps, point.load_ff, offset, reference)
    label = f"{cell.name}/{point.label}/{shift_label(shifts)}/{offset:.6g}ps"
    return decks.make("constraint.sp", label, f"constraint.sp {label}", setup.deck_config(cell), cell, stimulus,
                      setup.levels.vdd, shifts, {output: point.load_ff for output in cell.outputs})


def references(setup, cell, point, shift_list):
    """The output's delay and transition with ample setup and hold, one run a shift vector."""
    deck_list = [constraint_deck(setup, cell, point_reference(setup, cell, point), shifts, 0.0, None)
                 for shifts in shift_list]
    results = setup.runner.run(deck_list)
    found = []
    for deck, measures in zip(deck_list, results):
        _check_end(cell.kind, deck.name, measures, point.captured, setup.levels.vdd)
        delay, transition = measures["delay"] * 1e12, measures["transition"] * 1e12
        if not (delay > 0 and transition > 0):
            raise ProbeError(f"deck {deck.name}: reference delay {delay:.4g} ps and transition {transition:.4g} ps")
        found.append(Reference(delay, transition))
    return found


def point_reference(setup, cell, point):
    # a flip-flop's reference D edge lies far from the clock at the stimulus slew, so one
    # reference run serves every data slew and both setup and hold of the same captured value;
    # a latch's data-to-output reference runs at the point's own data slew
    check = cell.kind.reference_check(point.check)
    data_slew = point.data_slew_ps if check == "reference" and cell.latch else setup.levels.stimulus_slew_ps
    return Point(check, point.captured, data_slew, point.clock_slew_ps, point.load_ff)


def _check_end(kind, name, measures, captured, vdd):
    level = measures["level_end"]
    if not kind.stored(level, captured, vdd):
        raise ProbeError(f"deck {name}: with ample setup and hold the output ends at {level:.4g} V, "
                         f"not at the level of a stored {captured}")


def outcome(kind, point, offset, measures, reference, vdd):
    wanted = ["level_end", "delay"] + (["excursion"] if point.check == "hold" else [])
    missing = [name for name in wanted if name not in measures]
    if missing:
        raise ProbeError(f"{point.label} at {offset:.6g} ps: the run has no {', '.join(missing)}")
    # only the delay may be absent, when the output never crosses
    garbled = [name for name in wanted if measures[name] is None and name != "delay"
               or measures[name] is not None and not math.isfinite(measures[name])]
    if garbled:
        raise ProbeError(f"{point.label} at {offset:.6g} ps: the run gives no finite {', '.join(garbled)}")
    if not kind.stored(measures["level_end"], point.captured, vdd):
        return constraint.Probe(offset, False, None, True)
    delay = measures["delay"]
    if delay is None:
        return constraint.Probe(offset, False, None, False)
    delay *= 1e12
    limit = DELAY_LIMIT * reference.delay_ps
    if point.check == "hold":
        margins = [(limit - abs(delay - reference.delay_ps)) / limit]
        excursion = measures["excursion"]
        distance = excursion if kind.output_edge(point.captured) == "fall" else vdd - excursion
        margins.append((EXCURSION_LIMIT * vdd - distance) / (EXCURSION_LIMIT * vdd))
        margin = min(margins)
    else:
        margin = (reference.delay_ps + limit - delay) / limit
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


def solve_point(setup, cell, point, bracket, with_sigma=True, cut=SCREEN_CUT):
    """The constraint at one table point and, with sigma, its screened re-solve sigma; a cut of zero
    re-solves every device."""
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    nominal_reference = references(setup, cell, point, [{}])[0]
    evaluate = evaluator(setup, cell, point, {}, nominal_reference)
    low, high = bracket
    offset, probes = constraint.solve(evaluate, low, high)
    result = {"offset": offset, "runs": len(probes) + 1, "reference": nominal_reference}
    if not with_sigma:
        return result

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
        for device, moves in pool.map(lambda device: resolve(device, positions[device]), strong):
            resolved[device] = (moves[0][0], moves[1][0])
            result["runs"] += moves[0][1] + moves[1][1]
    result["sigma"] = constraint.sigma(estimates, resolved)
    result["strong"] = list(strong)
    result["slope"] = slope
    result["sensitivities"] = {
        device: ((resolved[device][1] - resolved[device][0]) / 2 if device in resolved else estimates[device]) / sigma
        for device, sigma in sigmas.items()}
    return result
