import math

from vestat import decks
from vestat.errors import VestatError


class SensitivityError(VestatError):
    pass


def device_sigmas(cell, sigma_one_fin):
    if not (math.isfinite(sigma_one_fin) and sigma_one_fin > 0):
        raise SensitivityError(f"threshold sigma {sigma_one_fin} V is not positive")
    for device in cell.devices:
        if not device.nfin > 0:
            raise SensitivityError(f"{cell.name}: device NM{device.index} has {device.nfin} fins")
    return {device.index: sigma_one_fin / math.sqrt(device.nfin) for device in cell.devices}


def point_label(cell, arc, slew, load):
    return f"{cell.name}/{arc.name}/{slew:g}ps/{load:g}fF"


def point_decks(setup, cell, arc, stimulus, slew, load, sigmas, template):
    label = point_label(cell, arc, slew, load)
    loads = {output: load for output in cell.outputs}
    config = setup.deck_config(cell)
    vdd = setup.levels.vdd
    result = [decks.make(template, f"{label}/nominal", f"{template} {label} nominal", config, cell, stimulus,
                         vdd, {}, loads)]
    for device, sigma in sigmas.items():
        for sign, word in ((-1, "minus"), (1, "plus")):
            result.append(decks.make(template, f"{label}/dvt{device}_{word}", f"{template} {label} dvt{device} {word}",
                                     config, cell, stimulus, vdd, {device: sign * sigma}, loads))
    return result


def reduce_point(values, sigmas, names):
    if len(values) != 1 + 2 * len(sigmas):
        raise SensitivityError(f"{len(values)} runs for {len(sigmas)} devices; a point needs 2N+1")
    nominal = values[0]
    reduced = {}
    for name in names:
        for position, run in enumerate(values):
            if name not in run:
                raise SensitivityError(f"run {position} of the point has no {name}")
            if not math.isfinite(run[name]):
                raise SensitivityError(f"run {position} of the point gives {name} = {run[name]}")
        deltas = {}
        total = 0.0
        for position, device in enumerate(sigmas):
            minus = values[1 + 2 * position][name] - nominal[name]
            plus = values[2 + 2 * position][name] - nominal[name]
            deltas[device] = (minus, plus)
            total += ((plus - minus) / 2) ** 2
        reduced[name] = {"mean": nominal[name], "sigma": math.sqrt(total), "deltas": deltas}
    return reduced


def sensitivities(values, sigmas, name):
    reduced = reduce_point(values, sigmas, [name])[name]
    return {device: (plus - minus) / (2 * sigmas[device]) for device, (minus, plus) in reduced["deltas"].items()}
