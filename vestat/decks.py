import re
from dataclasses import dataclass, field
from pathlib import Path

from vestat.errors import VestatError

DECK_DIR = Path(__file__).resolve().parent.parent / "decks"
FIELD = re.compile(r"\{([a-z_]+)\}")

# an edge deck powers up from all nodes at zero (uic), because the operating point of a
# flip-flop with a load on its output often fails to converge in ngspice
POWER_UP_PS = 10.0


class DeckError(VestatError):
    pass


@dataclass
class Deck:
    name: str
    text: str
    expected: list
    levels: dict = field(default_factory=dict)
    vdd: float = None
    optional: list = field(default_factory=list)
    analysis: str = "tran"


def template(name):
    path = DECK_DIR / name
    if not path.is_file():
        raise DeckError(f"deck template {path} is missing")
    return path.read_text()


def fill(text, fields, template_name):
    wanted = set(FIELD.findall(text))
    missing = wanted - set(fields)
    if missing:
        raise DeckError(f"deck template {template_name}: no value for {sorted(missing)}")
    unused = set(fields) - wanted
    if unused:
        raise DeckError(f"deck template {template_name}: it has no field for {sorted(unused)}")
    return FIELD.sub(lambda m: str(fields[m.group(1)]), text)


def parameters(shifts):
    return " ".join(f"dvt{k}={value:.12g}" for k, value in sorted(shifts.items()))


def instance_ports(cell):
    return " ".join(p.lower() for p in cell.ports)


def simulation_fields(config, stop_ps):
    simulation = config["simulation"]
    return {
        "method": simulation["method"],
        "step": f"{simulation['step_ps']}p",
        "max_step": f"{simulation['max_step_ps']}p",
        "stop": f"{stop_ps:.4f}p",
        "stop_points": int(simulation["stop_points"]),
        "temperature": config["temperature"],
    }


def make(template_name, name, title, config, cell, stimulus, vdd, shifts, loads):
    fields = {
        "title": title,
        "models": config["kit"]["models"],
        "cells": config["cells_netlist"],
        "supply": f"pwl(0 0 {POWER_UP_PS:g}p {vdd:.6g})",
        "sources": "\n".join(stimulus.sources),
        "ports": instance_ports(cell),
        "cell": cell.name,
        "parameters": parameters(shifts),
        "measures": "\n".join(stimulus.measures),
    }
    if loads is not None:
        fields["loads"] = "\n".join(f"cload_{pin.lower()} {pin.lower()} 0 {value:.6g}f" for pin, value in loads.items())
    fields.update(simulation_fields(config, stimulus.stop_ps))
    text = fill(template(template_name), fields, template_name)
    return Deck(name, text, stimulus.expected, stimulus.levels, vdd, list(stimulus.optional or []))


# lower gmin, since ngspice leaves it between every node and ground after source stepping, and
# at 1e-12 S it carries tens of picoamperes past the supply sources
LEAKAGE_GMIN = 1e-15
LEAKAGE_ABSTOL = 1e-15
GROUNDS = ("vss", "vdd")


def leakage(name, title, config, cell, state, vdd, held, ground):
    """The operating point of `state`: the nodes `held` are held by conductances of 1 S that follow
    the supply and released to zero in a DC sweep, each step starting from the last one's solution.
    `ground` is the circuit's ground, so that its own current is read where rounding is least."""
    if ground not in GROUNDS:
        raise DeckError(f"deck {name}: the ground rail is {ground!r}, not one of {', '.join(GROUNDS)}")
    unknown = [node for node in held if node not in state.storage]
    if unknown:
        raise DeckError(f"deck {name}: held node {unknown[0]} is not a storage node of the state")
    low = 0.0 if ground == "vss" else -vdd
    sources = [f"v{pin.lower()} {pin.lower()} 0 {low + vdd * level:.6g}" for pin, level in state.inputs.items()]
    holders = [f"bhold{k} xdut.{node.lower()} 0 i = (v(xdut.{node.lower()}) - v(vss) - {state.storage[node]} * "
               f"(v(vdd) - v(vss))) * v(release)" for k, node in enumerate(held)]

    # levels and currents at the released point
    output = state.output.lower()
    lets = {"level_out": f"v({output})[last] - v(vss)[last]"}
    for node in state.storage:
        lets[f"level_{node.lower()}"] = f"v(xdut.{node.lower()})[last] - v(vss)[last]"
    lets["current_vdd"] = "-vdd#branch[last]"
    lets["current_vss"] = "vss#branch[last]"
    for pin in state.inputs:
        lets[f"current_{pin.lower()}"] = f"v{pin.lower()}#branch[last]"
    measures = [f"let {key} = {value}" for key, value in lets.items()] + [f"print {' '.join(lets)}"]

    fields = {
        "title": title,
        "models": config["kit"]["models"],
        "cells": config["cells_netlist"],
        "gmin": f"{LEAKAGE_GMIN:g}",
        "abstol": f"{LEAKAGE_ABSTOL:g}",
        "temperature": config["temperature"],
        "vdd": f"{low + vdd:.6g}",
        "vss": f"{low:.6g}",
        "sources": "\n".join(sources),
        "ports": instance_ports(cell),
        "cell": cell.name,
        "parameters": "",
        "holders": "\n".join(holders),
        "measures": "\n".join(measures),
    }
    text = fill(template("leakage.sp"), fields, "leakage.sp")
    levels = {"level_out": "high" if state.level else "low"}
    levels.update({f"level_{node.lower()}": "high" if level else "low" for node, level in state.storage.items()})
    return Deck(name, text, list(lets), levels, vdd, analysis="release")
