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
        "supply": f"{vdd:.6g}" if stimulus.initial is not None else f"pwl(0 0 {POWER_UP_PS:g}p {vdd:.6g})",
        "sources": "\n".join(stimulus.sources),
        "ports": instance_ports(cell),
        "cell": cell.name,
        "parameters": parameters(shifts),
        "measures": "\n".join(stimulus.measures),
    }
    if stimulus.initial is not None:
        fields["initial"] = "\n".join(stimulus.initial)
    if loads is not None:
        fields["loads"] = "\n".join(f"cload_{pin.lower()} {pin.lower()} 0 {value:.6g}f" for pin, value in loads.items())
    fields.update(simulation_fields(config, stimulus.stop_ps))
    text = fill(template(template_name), fields, template_name)
    return Deck(name, text, stimulus.expected, stimulus.levels, vdd, list(stimulus.optional or []))
