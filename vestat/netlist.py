import re
from dataclasses import dataclass, field
from pathlib import Path

from vestat.errors import VestatError


class NetlistError(VestatError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Device:
    index: int
    name: str
    kind: str
    nfin: int
    gate: str


@dataclass
class FlatCell:
    name: str
    ports: list
    devices: list
    text: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
            continue
        lines.append(stripped)
    return lines


def strip_annotations(line):
    return " ".join(word for word in line.split() if not word.startswith("$"))


def read_subckts(path):
    text = Path(path).read_text()
    subckts = {}
    current = None
    for line in logical_lines(text):
        if line.startswith("*"):
            continue
        line = strip_annotations(line)
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {current.name}")
            current = Subckt(words[1], words[2:])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subckts


def _split_params(words):
    nodes = [w for w in words if "=" not in w]
    params = dict(w.split("=", 1) for w in words if "=" in w)
    return nodes, params


def _inline(subckts, instance_words, prefix):
    sub_name = instance_words[-1]
    if sub_name not in subckts:
        raise NetlistError(f"subcircuit {sub_name} is not in the netlist")
    sub = subckts[sub_name]
    nodes = instance_words[1:-1]
    if len(nodes) != len(sub.ports):
        raise NetlistError(
            f"{instance_words[0]} connects {len(nodes)} nodes to {sub_name}, which has {len(sub.ports)}")
    mapping = dict(zip(sub.ports, nodes))

    def node(n):
        if n == "0":
            return n
        return mapping.get(n, f"{prefix}{n}")

    out = []
    for line in sub.lines:
        words = line.split()
        letter = words[0][0].lower()
        if letter not in "rc":
            raise NetlistError(f"{sub_name}: element {words[0]} is not a resistor or capacitor")
        out.append(" ".join([f"{letter}{prefix}{words[0][1:]}", node(words[1]), node(words[2])] + words[3:]))
    return out


def flatten_cell(subckts, cell):
    if cell not in subckts:
        raise NetlistError(f"cell {cell} is not in the kit netlist")
    top = subckts[cell]
    body = []
    devices = []
    parasitic_count = 0
    for line in top.lines:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "m":
            nodes, params = _split_params(words[1:])
            if len(nodes) != 5:
                raise NetlistError(f"{cell}: transistor {words[0]} has {len(nodes)} nodes and a model, expected 4 and 1")
            drain, gate, source, bulk, model = nodes
            match = re.fullmatch(r"[mM](\d+)", words[0])
            if not match:
                raise NetlistError(f"{cell}: transistor name {words[0]} is not M<k>")
            k = int(match.group(1))
            if "nfin" not in params:
                raise NetlistError(f"{cell}: transistor {words[0]} has no nfin")
            if model.startswith("nmos"):
                kind, polarity = "n", -1
            elif model.startswith("pmos"):
                kind, polarity = "p", 1
            else:
                raise NetlistError(f"{cell}: transistor {words[0]} has model {model}")
            kept = [f"{key}={value}" for key, value in params.items() if key.lower() != "w"]
            shifted = f"{gate}_vt{k}"
            body.append(" ".join([f"NM{k}", drain, shifted, source, bulk, model] + kept))
            body.append(f"VT{k} {shifted} {gate} dc={{dvt{k}*{polarity}}}")
            devices.append(Device(k, f"NM{k}", kind, int(params["nfin"]), gate))
        elif letter == "x":
            parasitic_count += 1
            body.extend(_inline(subckts, words, f"p{parasitic_count}_"))
        elif letter in "rc":
            body.append(line)
        else:
            raise NetlistError(f"{cell}: element {words[0]} has no rule for flattening")
    if not devices:
        raise NetlistError(f"{cell}: no transistors")
    devices.sort(key=lambda d: d.index)
    params = " ".join(f"dvt{d.index}=0" for d in devices)
    text = "\n".join([f".subckt {cell} {' '.join(top.ports)}", f"+ {params}"] + body + [".ends", ""])
    return FlatCell(cell, top.ports, devices, text)


def floor_resistors(text, floor):
    """The flat subcircuit text with every resistor below `floor` ohms raised to it."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "r" and spice_number(words[3]) < floor:
            line = " ".join(words[:3] + [f"{floor:g}"] + words[4:])
        lines.append(line)
    return "\n".join(lines) + "\n"


def prepare(kit_netlist, cells, out_path):
    subckts = read_subckts(kit_netlist)
    flats = [flatten_cell(subckts, cell) for cell in cells]
    lines = [f"* flat cell subcircuits written by vestat.netlist from {kit_netlist}", ""]
    lines += [flat.text for flat in flats]
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines))
    return {flat.name: flat for flat in flats}


def element_totals(lines):
    counts = {"m": 0, "r": 0, "c": 0}
    sums = {"r": 0.0, "c": 0.0}
    for line in lines:
        words = line.split()
        letter = words[0][0].lower()
        if letter == "n" and words[0][:2].lower() == "nm":
            letter = "m"
        if letter in counts:
            counts[letter] += 1
        if letter in sums:
            sums[letter] += spice_number(words[3])
    return counts, sums


_SCALE = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", word)
    if not match:
        raise NetlistError(f"{word!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for prefix, scale in _SCALE:
        if suffix.startswith(prefix):
            return value * scale
    return value


def kit_totals(subckts, cell):
    lines = []
    for line in subckts[cell].lines:
        words = line.split()
        if words[0][0].lower() == "x":
            lines.extend(subckts[words[-1]].lines)
        else:
            lines.append(line)
    return element_totals(lines)
