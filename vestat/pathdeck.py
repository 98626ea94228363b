import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from vestat import decks
from vestat.cells import SUPPLIES, ClockGate, Combinational, Latch, pwl, read_cell_list
from vestat.errors import VestatError
from vestat.netlist import NetlistError, spice_number

PROJECT = Path(__file__).resolve().parent.parent
CELL_LISTS = (PROJECT / "cells" / "comb_r.txt", PROJECT / "cells" / "seq_r.txt")
EDGES = ("rise", "fall")

# time for a path to settle after the power-up or an edge, beyond its own delay
SETTLE_PS = 50.0
# the launch register's data changes this long after the middle edge of the write cycle reaches its clock
DATA_DELAY_PS = 10.0
# the run stops a quarter of the expected path delay and 20 ps after the expected endpoint crossing
STOP_SHARE = 0.25
STOP_PS = 20.0
# a written level or ramp may differ from the configured one by this much, for write_path_spice prints four digits
WRITTEN_TOLERANCE = 0.01
# sta prints a net's Cap to three decimals, and vestat's sta script each port and wire load to six
CAP_PRINT_FF = 5e-4
CAP_WRITTEN_FF = 1e-6

GATE_HEADER = re.compile(r"^\* Gate (\S+) (\S+) -> (\S+)$")
NET_HEADER = re.compile(r"^\* Net (\S+)$")
PRINTED = re.compile(r"^v\((\S+)\)$", re.IGNORECASE)
SOURCE_WAVE = re.compile(r"^pwl\s*\((.*)\)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class PathDeckError(VestatError):
    pass


@dataclass
class Line:
    number: int
    text: str

    @property
    def words(self):
        return self.text.split()


@dataclass
class Source:
    name: str
    node: str
    value: str
    number: int


@dataclass
class Instance:
    name: str
    cell: str
    nodes: list
    number: int

    def pin(self, node):
        prefix = f"{self.name}/"
        return node[len(prefix):] if node.startswith(prefix) else None


@dataclass
class Stage:
    name: str
    ports: list
    number: int
    header: tuple = None
    gate: Instance = None
    gate_sources: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    load_sources: list = field(default_factory=list)
    net: list = field(default_factory=list)
    net_name: str = None


@dataclass
class Written:
    path: Path
    title: str
    includes: list
    transients: list
    pins: list
    pins_line: int
    sources: list
    instances: list
    stages: list


@dataclass
class PathCells:
    """The cell list entries that the setup builds cells from, and the pin capacitances of the
    libraries that OpenSTA read."""
    entries: dict
    capacitances: dict

    def cell(self, setup, name, where):
        if name not in self.entries:
            raise PathDeckError(f"{where}: cell {name} is in no cell list, so the setup cannot build it")
        return setup.cell(self.entries[name])

    def capacitance(self, cell, pin, where, edge=None):
        """The pin's capacitance for an edge, its rise or fall capacitance where the library gives one, as
        OpenSTA loads a net with."""
        if (cell, pin) not in self.capacitances:
            raise PathDeckError(f"{where}: the libraries give no capacitance for pin {pin} of {cell}")
        return self.capacitances.get((cell, pin, edge), self.capacitances[(cell, pin)])


def load_cells(libraries, cell_lists=CELL_LISTS):
    entries = {}
    for path in cell_lists:
        for entry in read_cell_list(path):
            entries.setdefault(entry[0], entry)
    return PathCells(entries, pin_capacitances(libraries))


def pin_capacitances(libraries):
    capacitances = {}
    owners = {}
    for path in map(Path, libraries):
        try:
            library = parse_liberty(path.read_text())
        except OSError as error:
            raise PathDeckError(f"{path}: cannot read library: {error.strerror}") from None
        except Exception as error:
            raise PathDeckError(f"{path}: does not parse: {error}") from None
        for cell in library.get_groups("cell"):
            name = group_name(cell)
            if name in owners:
                raise PathDeckError(f"{path}: cell {name} is also in {owners[name]}")
            owners[name] = path
            for pin in cell.get_groups("pin"):
                for edge in (None, *EDGES):
                    attribute = f"{edge}_capacitance" if edge else "capacitance"
                    values = pin.get_attributes(attribute)
                    if len(values) > 1:
                        raise PathDeckError(f"{path}: pin {group_name(pin)} of {name} has {len(values)} "
                                            f"{attribute.replace('_', ' ')}s")
                    if values:
                        capacitances[(name, group_name(pin), *([edge] if edge else []))] = float(values[0])
    return capacitances


def group_name(group):
    value = group.args[0]
    return str(value.value if isinstance(value, EscapedString) else value)


def logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text:
            continue
        if text.startswith("+"):
            if not lines:
                raise PathDeckError(f"{path}:{number}: a continuation line with nothing to continue")
            lines[-1].text = f"{lines[-1].text} {text[1:].strip()}".strip()
            continue
        lines.append(Line(number, text))
    return lines


def read_written(path):
    if not path.is_file():
        raise PathDeckError(f"{path}: no such path deck")
    lines = logical_lines(path)
    if not lines:
        raise PathDeckError(f"{path}: the path deck is empty")
    written = Written(path, lines[0].text.lstrip("* "), [], [], None, None, [], [], [])
    body = None
    ended = False
    for line in lines:
        keyword = line.words[0].lower()
        if ended:
            raise PathDeckError(f"{path}:{line.number}: {line.text!r} follows .end")
        if body is not None:
            if keyword == ".ends":
                written.stages.append(read_stage(path, body))
                body = None
            elif keyword == ".subckt":
                raise PathDeckError(f"{path}:{line.number}: .subckt opens inside {body[0].words[1]}")
            else:
                body.append(line)
            continue

        if line.text.startswith("*"):
            continue
        if keyword == ".include":
            written.includes.append(line)
        elif keyword == ".tran":
            written.transients.append(line)
        elif keyword == ".print":
            written.pins = printed_pins(path, line)
            written.pins_line = line.number
        elif keyword == ".subckt":
            body = [line]
        elif keyword == ".end":
            ended = True
        elif keyword[0] == "v":
            written.sources.append(source(path, line))
        elif keyword[0] == "x":
            written.instances.append(line)
        else:
            raise PathDeckError(f"{path}:{line.number}: unexpected line {line.text!r}")
    if body is not None:
        raise PathDeckError(f"{path}:{body[0].number}: subcircuit {body[0].words[1]} has no .ends")

    # shape
    if not written.sources:
        raise PathDeckError(f"{path}: the deck has no input source")
    if len(written.sources) > 1:
        raise PathDeckError(f"{path}:{written.sources[1].number}: a second input source")
    if len(written.transients) != 1:
        raise PathDeckError(f"{path}: the deck has {len(written.transients)} .tran lines, expected one")
    if written.pins is None:
        raise PathDeckError(f"{path}: the deck has no .print line naming the path's pins")
    check_instances(written)
    return written


def printed_pins(path, line):
    pins = []
    for word in line.words[2:]:
        match = PRINTED.match(word)
        if not match:
            raise PathDeckError(f"{path}:{line.number}: {word!r} in the .print line is not a node voltage")
        pins.append(match.group(1))
    return pins


def source(path, line):
    words = line.words
    if len(words) < 4 or words[2] != "0":
        raise PathDeckError(f"{path}:{line.number}: {line.text!r} is not a source to ground")
    return Source(words[0], words[1], " ".join(words[3:]), line.number)


def instance(path, line):
    words = line.words
    if len(words) < 3 or any("=" in word for word in words):
        raise PathDeckError(f"{path}:{line.number}: {line.text!r} is not a cell instance")
    return Instance(words[0][1:], words[-1], words[1:-1], line.number)


def read_stage(path, body):
    head = body[0]
    stage = Stage(head.words[1], head.words[2:], head.number)
    section = None
    for line in body[1:]:
        if line.text.startswith("*"):
            match = GATE_HEADER.match(line.text)
            if match:
                section, stage.header = "gate", match.groups()
            elif line.text == "* Load pins":
                section = "loads"
            elif line.text.startswith("* Net "):
                section = "net"
                match = NET_HEADER.match(line.text)
                if match:
                    stage.net_name = match.group(1)
            continue
        letter = line.words[0][0].lower()
        if section == "gate" and letter == "x":
            if stage.gate is not None:
                raise PathDeckError(f"{path}:{line.number}: stage {stage.name} has a second gate")
            stage.gate = instance(path, line)
        elif section == "gate" and letter == "v":
            stage.gate_sources.append(source(path, line))
        elif section == "loads" and letter == "x":
            stage.loads.append(instance(path, line))
        elif section == "loads" and letter == "v":
            stage.load_sources.append(source(path, line))
        elif section == "net" and letter in "rce":
            stage.net.append(line)
        else:
            raise PathDeckError(f"{path}:{line.number}: unexpected line {line.text!r} in stage {stage.name}")
    if stage.header is not None and stage.gate is None:
        raise PathDeckError(f"{path}:{stage.number}: stage {stage.name} names gate {stage.header[0]} "
                            "but has no instance of it")
    return stage


def check_instances(written):
    path = written.path
    stages = {stage.name.lower(): stage for stage in written.stages}
    if len(written.instances) != len(written.stages):
        raise PathDeckError(f"{path}: {len(written.instances)} stage instances for {len(written.stages)} stages")
    for number, (line, stage) in enumerate(zip(written.instances, written.stages)):
        words = line.words
        if words[-1].lower() not in stages or stages[words[-1].lower()] is not stage:
            raise PathDeckError(f"{path}:{line.number}: {line.text!r} does not instantiate stage {stage.name}")
        if words[1:-1] != stage.ports:
            raise PathDeckError(f"{path}:{line.number}: the instance connects {words[1:-1]} to ports {stage.ports}")
        gated = len(stage.ports) == 3
        if number == 0 and (gated or stage.gate is not None):
            raise PathDeckError(f"{path}:{stage.number}: the first stage {stage.name} is not the input net")
        if number > 0 and not gated:
            raise PathDeckError(f"{path}:{stage.number}: stage {stage.name} has {len(stage.ports)} ports, "
                                "expected its gate input, output and load")
        if number > 0 and stage.gate is None:
            raise PathDeckError(f"{path}:{stage.number}: stage {stage.name} has no gate")


def source_ramp(written, vdd, edge):
    """The ramp of the input source's first edge in the launch edge's direction, in ps. A clock source
    makes its rise first in every period, so a falling launch edge is its second edge."""
    wave = written.sources[0]
    where = f"{written.path}:{wave.number}"
    match = SOURCE_WAVE.match(wave.value)
    if not match:
        raise PathDeckError(f"{where}: the input source is not a pwl wave")
    try:
        numbers = [spice_number(word) for word in match.group(1).split()]
    except NetlistError as error:
        raise PathDeckError(f"{where}: {error}") from None
    if len(numbers) < 4 or len(numbers) % 2:
        raise PathDeckError(f"{where}: the pwl wave has {len(numbers)} numbers, not time and level pairs")
    points = list(zip(numbers[::2], numbers[1::2]))
    for (start, low), (end, high) in zip(points, points[1:]):
        if high != low and (high > low) == (edge == "rise"):
            for level in (low, high):
                if min(abs(level), abs(level - vdd)) > WRITTEN_TOLERANCE * vdd:
                    raise PathDeckError(f"{where}: the first {edge} of the input source reaches {level:g} V, "
                                        f"not a rail of {vdd:g} V")
            return (end - start) * 1e12
    raise PathDeckError(f"{where}: the input source makes no {edge}, the edge that launches the path")


def check_record(record):
    where = f"path {record.get('index')}"
    for key in ("index", "startpoint", "endpoint", "launch", "pins", "stages", "mean_ps", "spice"):
        if key not in record:
            raise PathDeckError(f"{where}: the record has no {key}")
    if record["launch"].get("kind") not in ("register", "port"):
        raise PathDeckError(f"{where}: launch kind {record['launch'].get('kind')!r} is not register or port")
    pins = record["pins"]
    if len(pins) < 2:
        raise PathDeckError(f"{where}: the record has {len(pins)} pins")
    for pin in pins:
        if pin.get("edge") not in EDGES:
            raise PathDeckError(f"{where}: pin {pin.get('pin')} has edge {pin.get('edge')!r}, not rise or fall")
        for key in ("arrival_ps", "slew_ps"):
            if not isinstance(pin.get(key), (int, float)) or not math.isfinite(pin[key]):
                raise PathDeckError(f"{where}: pin {pin.get('pin')} has {key} {pin.get(key)!r}, not a time")
        if "load_pins" not in pin:
            raise PathDeckError(f"{where}: pin {pin.get('pin')} has no load_pins")
        loads = pin["load_pins"]
        if loads is not None and (not isinstance(loads, list) or not all(
                isinstance(load, dict) and all(isinstance(load.get(key), str) for key in ("pin", "instance", "cell"))
                for load in loads)):
            raise PathDeckError(f"{where}: the load_pins of pin {pin.get('pin')} are not pins with their instance "
                                "and cell")
        if loads is not None:
            for key, value in [("wire_ff", pin.get("wire_ff")), ("load_ff", pin.get("load_ff")),
                               *((f"port_load_ff of {load['pin']}", load.get("port_load_ff"))
                                 for load in loads if not load["instance"])]:
                if not capacitance(value):
                    raise PathDeckError(f"{where}: pin {pin.get('pin')} drives a net with {key} {value!r}, not a "
                                        "capacitance")
    if pins[-1]["pin"] != record["endpoint"]:
        raise PathDeckError(f"{where}: the last pin {pins[-1]['pin']} is not the endpoint {record['endpoint']}")
    mean = record["mean_ps"]
    if not isinstance(mean, (int, float)) or not math.isfinite(mean) or mean <= 0:
        raise PathDeckError(f"{where}: mean_ps {mean!r} is not a positive time")
    return where


def capacitance(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def match_record(record, written, levels):
    path = written.path
    names = [pin["pin"] for pin in record["pins"]]
    if names != written.pins:
        raise PathDeckError(f"{path}:{written.pins_line}: the deck's pins {' '.join(written.pins)} are not the "
                            f"record's {' '.join(names)}")
    wave = written.sources[0]
    if wave.node != names[0]:
        raise PathDeckError(f"{path}:{wave.number}: the input source drives {wave.node}, not {names[0]}")
    first = record["pins"][0]
    ramp_ps = source_ramp(written, levels.vdd, first["edge"])
    if abs(levels.ramp(first["slew_ps"]) - ramp_ps) > WRITTEN_TOLERANCE * ramp_ps:
        raise PathDeckError(f"{path}:{wave.number}: the input ramp of {ramp_ps:.4g} ps does not give the slew of "
                            f"{first['slew_ps']:g} ps at {first['pin']}")

    gates = [stage for stage in written.stages if stage.gate is not None]
    if len(gates) != len(record["stages"]):
        raise PathDeckError(f"{path}: the deck has {len(gates)} gate stages, the record {len(record['stages'])}")
    for stage, arc in zip(gates, record["stages"]):
        wanted = (arc["instance"], arc["from_pin"], arc["to_pin"])
        if stage.header != wanted or stage.gate.name != arc["instance"] or stage.gate.cell != arc["cell"]:
            raise PathDeckError(f"{path}:{stage.gate.number}: stage {stage.name} is {stage.gate.cell} "
                                f"{' '.join(stage.header)}, the record's stage is {arc['cell']} {' '.join(wanted)}")
    return ramp_ps


def before_levels(record):
    return {pin["pin"]: 0 if pin["edge"] == "rise" else 1 for pin in record["pins"]}


def is_register(cell):
    return not isinstance(cell.kind, (Combinational, ClockGate))


def borrowing_stage(record, stage):
    """Whether the stage is the latch that a continuation passes through, held open as the library measured its
    data to output arc."""
    borrowed = record.get("borrowed")
    return bool(borrowed) and stage.header[0] == borrowed["instance"] and \
        f"{stage.header[0]}/{stage.header[1]}" == borrowed["pin"]


def find_launch(record, gates, cells, where):
    registers = [k for k, stage in enumerate(gates)
                 if is_register(cells[stage.gate.cell]) and not borrowing_stage(record, stage)]
    if record["launch"]["kind"] == "port":
        if registers:
            stage = gates[registers[0]]
            raise PathDeckError(f"{where}: port path through register {stage.gate.name}")
        return None
    if len(registers) != 1:
        raise PathDeckError(f"{where}: a register path needs one launch register, the deck has {len(registers)}")
    stage = gates[registers[0]]
    kind = cells[stage.gate.cell].kind
    if stage.header[1] != kind.clock:
        raise PathDeckError(f"{where}: launch register {stage.gate.name} starts the path at {stage.header[1]}, "
                            f"not at its clock {kind.clock}")
    if record["startpoint"] != f"{stage.gate.name}/{kind.clock}":
        raise PathDeckError(f"{where}: the record starts at {record['startpoint']}, the deck launches at "
                            f"{stage.gate.name}/{kind.clock}")
    return stage


def edit_stage(stage, cell, ties, parameters, record, library, vdd, path):
    gate = stage.gate
    where = f"{path}:{gate.number}"
    if len(gate.nodes) != len(cell.ports):
        raise PathDeckError(f"{where}: {gate.name} connects {len(gate.nodes)} nodes to {cell.name}, "
                            f"which has {len(cell.ports)} ports")
    nodes = dict(zip(cell.ports, gate.nodes))
    _, from_pin, to_pin = stage.header
    to_node = nodes.get(to_pin)
    if nodes.get(from_pin) != stage.ports[0] or to_node != stage.ports[1]:
        raise PathDeckError(f"{where}: {gate.name} does not connect {from_pin} and {to_pin} to the stage's ports")
    lines = [" ".join([f"x{gate.name}", *gate.nodes, cell.name, parameters]).strip()]

    # supplies and side inputs
    tied = set()
    for tie in stage.gate_sources:
        pin = gate.pin(tie.node)
        if pin not in nodes:
            raise PathDeckError(f"{path}:{tie.number}: source {tie.name} drives {tie.node}, no pin of {gate.name}")
        if pin in SUPPLIES:
            level = vdd if pin == "VDD" else 0.0
            written = written_level(tie, path)
            if abs(written - level) > WRITTEN_TOLERANCE * vdd:
                raise PathDeckError(f"{path}:{tie.number}: {pin} of {gate.name} is {written:g} V, not {level:g} V")
            value = supply(pin, vdd)
        elif pin in ties:
            value = ties[pin]
        else:
            raise PathDeckError(f"{path}:{tie.number}: pin {pin} of {gate.name} is tied, and {cell.name} gives "
                                "no level for it")
        tied.add(pin)
        lines.append(f"{tie.name} {tie.node} 0 {value}")
    loose = [pin for pin in cell.ports if (pin in SUPPLIES or pin in ties) and pin not in tied]
    if loose:
        raise PathDeckError(f"{where}: pin {loose[0]} of {gate.name} has no source")

    # side loads as their pin capacitance
    lines += side_loads(stage, to_node, record, library, path)
    lines += ideal_net(stage, to_node, path)
    return [f".subckt {stage.name} {' '.join(stage.ports)}"] + lines + [".ends"]


def side_loads(stage, driver, record, library, path):
    """Capacitors for the net of a stage where sta puts its capacitance: Liberty pin capacitance for each load
    other than the path's next pin, which is the stage's last port, a port's own load at the port, and the
    net's wire capacitance at the driver. The deck's total, with the next pin's Liberty capacitance, must be
    sta's Cap at the driver."""
    where = f"{path}:{stage.number}"
    net = f"{f'net {stage.net_name}' if stage.net_name else 'the net'} of stage {stage.name}"
    entry = next((pin for pin in record["pins"] if pin["pin"] == driver), None)
    if entry is None or entry["load_pins"] is None:
        raise PathDeckError(f"{where}: the record lists no load pins of {driver}, which drives {net}")
    listed = {load["pin"]: load for load in entry["load_pins"]}
    nodes = {line.split()[2] for line in ideal_net(stage, driver, path)}
    if set(listed) != nodes:
        raise PathDeckError(f"{where}: {net} loads {' '.join(sorted(nodes))} in the deck and "
                            f"{' '.join(sorted(listed))} in the record")
    edge = entry["edge"]
    following = stage.ports[-1]
    lines = []
    values = []

    def capacitor(node, value):
        lines.append(f"cload{len(lines) + 1} {node} 0 {value:.6g}f")
        values.append(value)

    # loads that write_path_spice wrote here
    written = set()
    for load in stage.loads:
        on_net = [node for node in load.nodes if node in nodes]
        if not on_net:
            raise PathDeckError(f"{path}:{load.number}: load {load.name} has no pin on the stage's net")
        for node in on_net:
            pin = load.pin(node)
            if pin is None:
                raise PathDeckError(f"{path}:{load.number}: node {node} is not a pin of load {load.name}")
            if (listed[node]["instance"], listed[node]["cell"]) != (load.name, load.cell):
                raise PathDeckError(f"{path}:{load.number}: load {node} is on {load.cell} {load.name} in the deck "
                                    f"and on {listed[node]['cell']} {listed[node]['instance']} in the record")
            capacitor(node, library.capacitance(load.cell, pin, f"{path}:{load.number}", edge))
            written.add(node)
    owned = {node for load in stage.loads for node in load.nodes}
    for tie in stage.load_sources:
        if tie.node not in owned:
            raise PathDeckError(f"{path}:{tie.number}: source {tie.name} drives {tie.node}, no pin of a load")

    # ports with their own load, the path's next pin among them
    ports = sorted(node for node in nodes if not listed[node]["instance"])
    for node in ports:
        if listed[node]["port_load_ff"] > 0:
            capacitor(node, listed[node]["port_load_ff"])

    # loads it wrote in an earlier stage or not at all, on the driver's node since the net is ideal
    for node in sorted(nodes - written - set(ports) - {following}):
        load = listed[node]
        capacitor(driver, library.capacitance(load["cell"], node[len(load["instance"]) + 1:], where, edge))

    # the net's wire capacitance on the driver's node
    if entry["wire_ff"] > 0:
        capacitor(driver, entry["wire_ff"])

    # the next pin's cell is simulated in full, and sta loads the net with its Liberty capacitance
    total = sum(values)
    if listed[following]["instance"]:
        load = listed[following]
        total += library.capacitance(load["cell"], following[len(load["instance"]) + 1:], where, edge)
    if abs(total - entry["load_ff"]) > CAP_PRINT_FF + CAP_WRITTEN_FF * len(values):
        raise PathDeckError(f"{where}: {net} carries {total:.4f} fF in the deck and sta's Cap at {driver} is "
                            f"{entry['load_ff']:.3f} fF")
    return lines


def ideal_net(stage, driver, path):
    """The stage's net as write_path_spice writes a net without parasitics, a resistor of 0.1 milliohm from the
    driver to each load. Under a wire-load model it writes the net reduced to a pi model whose first capacitor
    holds sta's whole Cap, and each load behind a unity voltage source. Its wire capacitance then goes on the
    driver with the other capacitors, and a net whose model has any resistance is refused, since the deck's
    nets are ideal."""
    where = f"{path}:{stage.number}"
    net = f"{f'net {stage.net_name}' if stage.net_name else 'the net'} of stage {stage.name}"
    if not any(line.words[0][0].lower() == "e" for line in stage.net):
        for line in stage.net:
            words = line.words
            if words[0][0].lower() != "r" or len(words) != 4 or words[1] != driver:
                raise PathDeckError(f"{path}:{line.number}: {line.text!r} is not a resistor from the driver of {net}")
        return [line.text for line in stage.net]

    # the reduced form: its resistors and every capacitor but the driver's must be zero
    loads = []
    for line in stage.net:
        words = line.words
        letter = words[0][0].lower()
        try:
            value = spice_number(words[-1])
        except NetlistError as error:
            raise PathDeckError(f"{path}:{line.number}: {error}") from None
        if letter == "e":
            if len(words) != 6 or words[2:5] != ["0", driver, "0"] or value != 1.0:
                raise PathDeckError(f"{path}:{line.number}: {line.text!r} is not a unity source that follows {driver}")
        elif letter == "r" and len(words) == 4 and words[1].startswith("el"):
            if value > 1.0:
                raise PathDeckError(f"{where}: {net} reaches {words[2]} through {value:g} ohm under its wire-load "
                                    "model, which the deck's ideal nets do not simulate")
            loads.append(words[2])
        elif letter == "r" or (letter == "c" and words[1] != driver):
            if value != 0.0:
                raise PathDeckError(f"{where}: {net} has a wire resistance or far capacitance under its wire-load "
                                    f"model ({line.text}), which the deck's ideal nets do not simulate")
        elif letter != "c" or len(words) != 4 or words[2] != "0":
            raise PathDeckError(f"{path}:{line.number}: unexpected line {line.text!r} in {net}")
    if not loads:
        raise PathDeckError(f"{where}: {net} reaches no load")
    return [f"R{number} {driver} {node} 1.000e-04" for number, node in enumerate(loads, 1)]


def supply(port, vdd, level=None):
    if port == "VDD":
        return f"pwl(0 0 {decks.POWER_UP_PS:g}p {vdd:.6g})"
    if port == "VSS":
        return "0"
    return f"{vdd * level:.6g}"


def written_level(tie, path):
    try:
        return spice_number(tie.value)
    except NetlistError:
        raise PathDeckError(f"{path}:{tie.number}: source {tie.name} has level {tie.value!r}, not a number") from None


def capture_load(record, library, setup, shifts, vdd, top_nodes, where):
    check = record.get("endpoint_check")
    if not check or not check.get("instance"):
        return None, []
    instance_name = check["instance"]
    cell = library.cell(setup, check["cell"], where)
    kind = cell.kind
    if not hasattr(kind, "clock") or check.get("related_pin") != kind.clock:
        raise PathDeckError(f"{where}: endpoint {record['endpoint']} is checked against "
                            f"{check.get('related_pin')!r}, not the clock of {cell.name}")
    pin = check["pin"]
    if f"{instance_name}/{pin}" != record["endpoint"] or pin not in cell.inputs:
        raise PathDeckError(f"{where}: the endpoint check names {instance_name}/{pin}, the path ends at "
                            f"{record['endpoint']}")
    if check.get("clock_edge") not in EDGES:
        raise PathDeckError(f"{where}: the endpoint check's clock edge is {check.get('clock_edge')!r}")

    # other inputs low, the clock before its edge, and a pin measured selected as the library measured it
    levels = {other: 0 for other in cell.inputs if other not in (pin, kind.clock)}
    levels.update(getattr(kind, "capacitance_side", {}).get(pin, {}))
    levels[kind.clock] = 0 if check["clock_edge"] == "rise" else 1

    # hold a latch closed, as the library measured its data pin, since its check names the closing edge
    if isinstance(kind, Latch):
        levels[kind.clock] = 1 - kind.open_level

    nodes = [f"{instance_name}/{port}" for port in cell.ports]
    clash = [node for node in nodes if node in top_nodes and node != record["endpoint"]]
    if clash:
        raise PathDeckError(f"{where}: capture cell node {clash[0]} is also a pin of the path")
    lines = [" ".join(["xcapture", *nodes, cell.name, decks.parameters(shifts)]).strip()]
    for port in cell.ports:
        if port in levels or port in SUPPLIES:
            lines.append(f"vcapture_{port.lower()} {instance_name}/{port} 0 {supply(port, vdd, levels.get(port))}")

    return cell, lines


def check_subckts(path, cells, setup, required):
    if not path.is_file():
        raise PathDeckError(f"{path}: no such subcircuit file")
    text = path.read_text()
    blocks = {match.group(1): match for match in SUBCKT.finditer(text)}
    for cell in cells:
        if cell.name not in blocks:
            if cell.name in required:
                raise PathDeckError(f"{path}: no subcircuit of {cell.name}")
            continue
        match = blocks[cell.name]
        ours = [line.strip() for line in setup.flat_cell(cell.name).text.splitlines() if line.strip()]
        theirs = [line.strip() for line in match.group(0).splitlines() if line.strip()]
        if ours != theirs:
            number = text.count("\n", 0, match.start()) + 1
            raise PathDeckError(f"{path}:{number}: subcircuit {cell.name} is not the flat cell of "
                                f"{setup.config['kit']['netlist']}")


def check_transient(text, config, stop_ps, where):
    fields = decks.simulation_fields(config, stop_ps)
    wanted = f".tran {fields['step']} {fields['stop']} 0 {fields['max_step']} uic"
    found = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip().lower().startswith(".tran")]
    if not found:
        raise PathDeckError(f"{where}: the edited deck has no .tran line, expected {wanted!r}")
    for number, line in found:
        if line != wanted:
            raise PathDeckError(f"{where}: line {number} of the edited deck is {line!r}, not the configured "
                                f"{wanted!r}")
    if len(found) > 1:
        raise PathDeckError(f"{where}: line {found[1][0]} of the edited deck is a second .tran line")


def crossing_name(index):
    return f"crossing_{index}"


# power up from zero with uic and write the launch register's old value with a clock edge, as the edge decks
# do. ngspice 45 keeps .ic on its storage nodes only in an operating point, and that operating point needed
# source stepping once the capture cell loaded the endpoint and failed outright on the unfloored cells.
@dataclass
class Timeline:
    edges: list
    data_change_ps: float
    launch_ps: float
    before_ps: float
    stop_ps: float

    def source(self, node, ramp_ps, start, vdd):
        points = [(0, 0.0), (decks.POWER_UP_PS, vdd * start)]
        level = start
        for middle in self.edges:
            points += [(middle - ramp_ps / 2, vdd * level), (middle + ramp_ps / 2, vdd * (1 - level))]
            level = 1 - level
        return f"vsource {node} 0 {pwl(points)}"


def timeline(record, launch, ramp_ps):
    """Edges of the source and the time the launch register's data changes. A register path writes the
    old value with an edge like the launch edge, and the launch edge follows once the path has settled."""
    mean = record["mean_ps"]
    first = record["pins"][0]
    half = mean / 2 + SETTLE_PS
    if launch is None:
        launch_ps = decks.POWER_UP_PS + mean + 2 * SETTLE_PS + ramp_ps / 2
        edges, data_change = [launch_ps], None
    else:
        clock_pin = f"{launch.gate.name}/{launch.header[1]}"
        latency = next(pin["arrival_ps"] for pin in record["pins"] if pin["pin"] == clock_pin) - first["arrival_ps"]
        write = decks.POWER_UP_PS + latency + SETTLE_PS + ramp_ps / 2 + (half if first["edge"] == "fall" else 0)
        launch_ps = write + 2 * half
        edges = ([write - half] if first["edge"] == "fall" else []) + [write, write + half, launch_ps]
        data_change = write + half + latency + DATA_DELAY_PS
    stop = launch_ps + mean * (1 + STOP_SHARE) + STOP_PS
    return Timeline(edges, data_change, launch_ps, launch_ps - ramp_ps / 2 - 1.0, stop)


def path_deck(record, folder, setup, library, shifts, name):
    """The deck that simulates one path that write_path_spice wrote into `folder`, with the
    threshold shifts `shifts` ({instance: {device index: volts}}) on its instances."""
    where = check_record(record)
    folder = Path(folder)
    written = read_written(folder / record["spice"]["deck"])
    path = written.path
    vdd = setup.levels.vdd
    ramp_ps = match_record(record, written, setup.levels)

    # cells
    gates = [stage for stage in written.stages if stage.gate is not None]
    cells = {stage.gate.cell: library.cell(setup, stage.gate.cell, f"{path}:{stage.gate.number}")
             for stage in gates}
    launch = find_launch(record, gates, cells, where)
    capture_name = (record.get("endpoint_check") or {}).get("instance")
    capture, capture_lines = capture_load(record, library, setup, shifts.get(capture_name, {}), vdd,
                                          set(written.pins), where)
    known = {stage.gate.name: cells[stage.gate.cell] for stage in gates}
    if capture is not None:
        known[capture_name] = capture
    for instance_name, devices in shifts.items():
        if instance_name not in known:
            raise PathDeckError(f"{where}: shifts name instance {instance_name}, which the deck does not hold")
        indices = {device.index for device in known[instance_name].devices}
        unknown = sorted(set(devices) - indices)
        if unknown:
            raise PathDeckError(f"{where}: {known[instance_name].name} {instance_name} has no device {unknown[0]}")
    used = {cell.name: cell for cell in [*cells.values(), capture] if cell is not None}
    check_subckts(folder / record["spice"]["subckt"], list(used.values()), setup, set(cells))

    # source
    times = timeline(record, launch, ramp_ps)
    before = before_levels(record)
    first = record["pins"][0]
    start = before[first["pin"]] if launch is None else 0
    source = times.source(first["pin"], ramp_ps, start, vdd)

    # stages
    stages = []
    measures = []
    levels = {}
    write_ramp = setup.levels.ramp(setup.levels.stimulus_slew_ps)
    for stage in written.stages:
        if stage.gate is None:
            stages.append("\n".join([f".subckt {stage.name} {' '.join(stage.ports)}"]
                                    + side_loads(stage, stage.ports[0], record, library, path)
                                    + ideal_net(stage, stage.ports[0], path) + [".ends"]))
            continue
        cell = cells[stage.gate.cell]
        instance_name, from_pin, to_pin = stage.header
        arc = next((arc for arc in cell.arcs if arc.related == from_pin and arc.output == to_pin), None)
        if arc is None:
            raise PathDeckError(f"{path}:{stage.gate.number}: {cell.name} has no arc from {from_pin} to {to_pin}")
        ties = {pin: f"{vdd * level:.6g}" for pin, level in {**getattr(cell.kind, "static_inputs", {}),
                                                             **arc.side}.items()}
        output = f"{instance_name}/{to_pin}"
        if stage is launch:
            kind = cell.kind
            new = 1 if kind.output_edge(1) == record["pins"][written.pins.index(output)]["edge"] else 0
            change = times.data_change_ps
            ties[kind.data] = pwl([(0, vdd * (1 - new)), (change, vdd * (1 - new)), (change + write_ramp, vdd * new)])
            measures.append(f".meas tran launch_level find v({output}) at={times.before_ps:.4f}p")
            levels["launch_level"] = "high" if before[output] else "low"
        elif isinstance(cell.kind, ClockGate):
            index = written.pins.index(output)
            extreme = "min" if before[output] else "max"
            measures += [f".meas tran gate_{index}_before find v({output}) at={times.before_ps:.4f}p",
                         f".meas tran gate_{index}_after {extreme} v({output}) from={times.launch_ps:.4f}p "
                         f"to={times.stop_ps:.4f}p"]
            levels[f"gate_{index}_before"] = "high" if before[output] else "low"
            levels[f"gate_{index}_after"] = "low" if before[output] else "high"
        elif is_register(cell) and not borrowing_stage(record, stage):
            raise PathDeckError(f"{path}:{stage.gate.number}: register {instance_name} is not the launch register")
        parameters = decks.parameters(shifts.get(instance_name, {}))
        stages.append("\n".join(edit_stage(stage, cell, ties, parameters, record, library, vdd, path)))

    # levels before the launch edge and crossings after it
    threshold = setup.levels.delay
    for index, pin in enumerate(record["pins"]):
        measures.append(f".meas tran level_{index} find v({pin['pin']}) at={times.before_ps:.4f}p")
        levels[f"level_{index}"] = "high" if before[pin["pin"]] else "low"
    for index, pin in enumerate(record["pins"]):
        measures.append(f".meas tran {crossing_name(index)} when v({pin['pin']})={threshold:.6g} "
                        f"{pin['edge']}=1 td={times.before_ps:.4f}p")
    expected = [crossing_name(index) for index in range(len(record["pins"]))] + list(levels)

    fields = {
        "title": f"path {record['index']} from {record['startpoint']} to {record['endpoint']}, edited from {path.name}",
        "models": setup.config["kit"]["models"],
        "cells": "\n".join(f'.include "{setup.deck_config(cell)["cells_netlist"]}"' for cell in used.values()),
        "source": source,
        "instances": "\n".join(line.text for line in written.instances),
        "stages": "\n\n".join(stages),
        "capture": "\n".join(capture_lines),
        "measures": "\n".join(measures),
    }
    fields.update(decks.simulation_fields(setup.config, times.stop_ps))
    text = decks.fill(decks.template("path.sp"), fields, "path.sp")
    check_transient(text, setup.config, times.stop_ps, f"{path} (edited)")
    return decks.Deck(name, text, expected, levels, vdd)


def measured(measures, key, where):
    value = measures.get(key)
    if value is None:
        raise PathDeckError(f"{where}: the run has no {key}")
    return value


def pin_index(record, pin, where):
    names = [entry["pin"] for entry in record["pins"]]
    if pin not in names:
        raise PathDeckError(f"{where}: pin {pin} is not among the record's pins")
    return names.index(pin)


def path_delay_ps(record, measures):
    where = f"path {record.get('index')}"
    last = len(record["pins"]) - 1
    return (measured(measures, crossing_name(last), where) - measured(measures, crossing_name(0), where)) * 1e12


def segment_delay_ps(record, measures):
    """The delay of a continuation from the latch's data pin to the endpoint."""
    where = f"path {record.get('index')}"
    last = len(record["pins"]) - 1
    start = pin_index(record, record["borrowed"]["pin"], where)
    return (measured(measures, crossing_name(last), where) - measured(measures, crossing_name(start), where)) * 1e12


def stage_delays_ps(record, measures):
    where = f"path {record.get('index')}"
    delays = []
    for stage in record["stages"]:
        start = pin_index(record, f"{stage['instance']}/{stage['from_pin']}", where)
        end = pin_index(record, f"{stage['instance']}/{stage['to_pin']}", where)
        delays.append((measured(measures, crossing_name(end), where)
                       - measured(measures, crossing_name(start), where)) * 1e12)
    return delays


def write_chain(record, folder, setup, library):
    """The deck of a path that continues through a borrowing latch, in the form that write_path_spice writes,
    since write_path_spice stops sta on such a path. It holds the path's pins from the clock source or port,
    a stage a cell arc with the other inputs tied low, and every net's load pins beside the path's next pin."""
    where = check_record(record)
    folder = Path(folder)
    pins = record["pins"]
    vdd = setup.levels.vdd
    edges = {"rise": "^", "fall": "v"}

    # hold a borrowing latch open only where its data arrives well after it opens, since a sample whose data came
    # before the opening edge would leave the latch on the clock
    borrowed = record.get("borrowed")
    if borrowed and borrowed["given_ps"] <= borrowed["late_arrival_ps"] - borrowed["arrival_ps"]:
        raise PathDeckError(f"{where}: {borrowed['instance']} opens {borrowed['given_ps']} ps before its data "
                            f"arrives, within the lending path's spread of "
                            f"{borrowed['late_arrival_ps'] - borrowed['arrival_ps']:.3f} ps to its late arrival, so "
                            "a latch held open does not time the chain")

    # a net from the source, then a cell arc and the net it drives, to the endpoint
    if len(pins) % 2:
        raise PathDeckError(f"{where}: {len(pins)} pins do not pair into a source net and cell arcs")
    cells = {}
    for position in range(1, len(pins) - 1, 2):
        source, target = pins[position], pins[position + 1]
        if not source["instance"] or source["instance"] != target["instance"]:
            raise PathDeckError(f"{where}: pins {source['pin']} and {target['pin']} are not an arc of one cell")
        cells.setdefault(source["cell"], library.cell(setup, source["cell"], where))

    lines = [f"* Path from {first_data(record)['pin']} {edges[first_data(record)['edge']]} to "
             f"{pins[-1]['pin']} {edges[pins[-1]['edge']]}",
             f'.include "{setup.config["kit"]["models"]}"', f'.include "{record["spice"]["subckt"]}"',
             ".tran 1e-13 1e-09", "", ".print tran " + " ".join(f"v({pin['pin']})" for pin in pins), ""]
    ramp = setup.levels.ramp(pins[0]["slew_ps"])
    lines.append(f"v1 {pins[0]['pin']} 0 " + pwl([(0, 0.0), (100, 0.0), (100 + ramp, vdd), (600, vdd),
                                                (600 + ramp, 0.0)]))
    lines.append("")

    # instances and subcircuits
    instances = [f"xstage1 {pins[0]['pin']} {pins[1]['pin']} stage1"]
    bodies = [[f".subckt stage1 {pins[0]['pin']} {pins[1]['pin']}", *chain_net(pins, 0), ".ends"]]
    for number, position in enumerate(range(1, len(pins) - 1, 2), 2):
        source, target = pins[position], pins[position + 1]
        following = pins[position + 2]["pin"]
        cell = cells[source["cell"]]
        instance = source["instance"]
        from_pin, to_pin = source["pin"][len(instance) + 1:], target["pin"][len(instance) + 1:]
        ports = [source["pin"], target["pin"], following]
        instances.append(f"xstage{number} {' '.join(ports)} stage{number}")
        body = [f".subckt stage{number} {' '.join(ports)}", f"* Gate {instance} {from_pin} -> {to_pin}",
                f"x{instance} {' '.join(f'{instance}/{port}' for port in cell.ports)} {cell.name}"]
        ties = [port for port in cell.ports if port in SUPPLIES or (port in cell.inputs and port != from_pin)]
        for count, port in enumerate(ties, 1):
            level = vdd if port == "VDD" else 0.0
            body.append(f"v{count} {instance}/{port} 0 {level:.3f}")
        body += ["", "* Load pins", *chain_net(pins, position + 1), ".ends"]
        bodies.append(body)

    # the cells as the project flattens them, the capture cell among them
    used = dict.fromkeys(cells)
    check = record.get("endpoint_check") or {}
    if check.get("cell"):
        used[check["cell"]] = None
    (folder / record["spice"]["subckt"]).write_text("".join(setup.flat_cell(name).text for name in used))
    text = "\n".join(lines + instances + [""] + ["\n".join(body) for body in bodies] + [".end"]) + "\n"
    (folder / record["spice"]["deck"]).write_text(text)
    return folder / record["spice"]["deck"]


def first_data(record):
    return next(pin for pin in record["pins"] if not pin["clock"])


def chain_net(pins, position):
    """The net that the pin at `position` drives, a 0.1 milliohm resistor to each load pin as write_path_spice
    writes it."""
    driver = pins[position]
    if driver["load_pins"] is None:
        raise PathDeckError(f"path pin {driver['pin']} drives a net whose load pins the record does not list")
    lines = [f"* Net {driver['pin']}"]
    for count, load in enumerate(driver["load_pins"], 1):
        lines.append(f"R{count} {driver['pin']} {load['pin']} 1.000e-04")
    return lines
