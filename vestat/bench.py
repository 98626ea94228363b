import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from vestat import config as configmod
from vestat import liberty, netlist, stats
from vestat.char import run_label
from vestat.decks import Deck, fill
from vestat.errors import VestatError
from vestat.ngspice import RunError, Runner

BENCH_DIR = Path(__file__).resolve().parent.parent / "benches"
TABLES = ("rise_power", "fall_power")
SUPPLIES = ("VDD", "VSS")
STEP = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=([01])$")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
POWER_AXES = ("input_transition_time", "total_output_net_capacitance")
POWER_UP_PS = 10.0
TAIL_PS = 20.0
# the output ends this close to its rail, as a share of the supply, and the current at the window's end,
# taken for leakage, carries no more than this share of the edge's energy or of the load's C V squared
FINAL_SHARE = 0.01
LEAKAGE_SHARE = 0.01


class BenchError(VestatError):
    pass


@dataclass
class Sequence:
    cell: str
    output: str
    related: str
    table: str
    steps: list


@dataclass
class Point:
    name: str
    cell: str
    related: str
    table: str
    slew_ps: float
    load_ff: float


def bench_window_ps(ramp_ps, load_ff):
    """Twice the characteriser's energy window past the ramp, so that the bench also tests that window."""
    return ramp_ps + 6 * (100.0 + 20.0 * load_ff)


def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{where} is {value!r}, not a number")
    if positive and not value > 0:
        raise BenchError(f"{where} is {value!r}, not above zero")
    return float(value)


def _text(entry, key, where):
    value = entry.get(key)
    if not isinstance(value, str) or not value:
        raise BenchError(f"{where} has no {key}")
    return value


def parse_step(text, where):
    levels = {}
    for word in text.split():
        match = STEP.match(word)
        if not match:
            raise BenchError(f"{where}: {word!r} is not PIN=0 or PIN=1")
        if match.group(1) in levels:
            raise BenchError(f"{where}: {match.group(1)} is set twice")
        levels[match.group(1)] = int(match.group(2))
    if not levels:
        raise BenchError(f"{where}: the step sets no pin")
    return levels


def _sequence(entry, where):
    cell, output, related, table = (_text(entry, key, where) for key in ("cell", "output", "related", "table"))
    where = f"{where} ({cell} {related} {table})"
    if table not in TABLES:
        raise BenchError(f"{where}: table {table!r} is not one of {', '.join(TABLES)}")
    steps = entry.get("steps")
    if not isinstance(steps, list) or len(steps) < 2 or not all(isinstance(step, str) for step in steps):
        raise BenchError(f"{where}: steps must be a list of two or more strings")
    parsed = [parse_step(step, f"{where} step {k + 1}") for k, step in enumerate(steps)]
    state = dict(parsed[0])
    for k, step in enumerate(parsed[1:], 2):
        unknown = sorted(set(step) - set(state))
        if unknown:
            raise BenchError(f"{where} step {k}: {', '.join(unknown)} is not set in the first step")
        state.update(step)
    last = parsed[-1]
    before = dict(parsed[0])
    for step in parsed[1:-1]:
        before.update(step)
    if list(last) != [related] or before[related] == last[related]:
        raise BenchError(f"{where}: the last step must move {related} alone, the tested edge")
    return Sequence(cell, output, related, table, parsed)


def load_bench(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: cannot read the bench: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: does not parse: {error}") from None
    history = _number(data.get("history_slew_ps"), f"{path}: history_slew_ps")

    sequences = {}
    for k, entry in enumerate(data.get("sequence", []), 1):
        sequence = _sequence(entry, f"{path}: sequence {k}")
        key = (sequence.cell, sequence.related, sequence.table)
        if key in sequences:
            raise BenchError(f"{path}: sequence {k} repeats {' '.join(key)}")
        sequences[key] = sequence
    if not sequences:
        raise BenchError(f"{path}: no sequence")

    points, names = [], set()
    for k, entry in enumerate(data.get("point", []), 1):
        where = f"{path}: point {k}"
        name = _text(entry, "name", where)
        if not NAME.match(name) or name in names:
            raise BenchError(f"{where}: name {name!r} is repeated or not lower case letters, digits and underscores")
        names.add(name)
        point = Point(name, _text(entry, "cell", where), _text(entry, "related", where), _text(entry, "table", where),
                      _number(entry.get("slew_ps"), f"{where} slew_ps"),
                      _number(entry.get("load_ff"), f"{where} load_ff"))
        if (point.cell, point.related, point.table) not in sequences:
            raise BenchError(f"{where}: no sequence for {point.cell} {point.related} {point.table}")
        points.append(point)
    return history, sequences, points


def read_library(path):
    """The supply, slew thresholds and every internal_power table of a library, by cell, pin, related pin and
    table, each as slew index, load index and values."""
    path = Path(path)
    try:
        library = liberty.parse_file(path)
    except VestatError as error:
        raise BenchError(str(error)) from None

    def number(group, key, where):
        try:
            return float(group[key])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: {where} has no number {key}") from None

    keys = ("nom_voltage", "nom_temperature", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")
    header = {key: number(library, key, "the library") for key in keys}
    axes = {}
    for group in library.get_groups("power_lut_template"):
        axes[str(group.args[0])] = tuple(str(group[key]) if group[key] is not None else None
                                         for key in ("variable_1", "variable_2"))

    try:
        read = liberty.read_power(path)
    except VestatError as error:
        raise BenchError(str(error)) from None
    tables = {}
    for key, table in read.items():
        if axes.get(table["template"]) != POWER_AXES:
            raise BenchError(f"{path}: {' '.join(key)} has template {table['template']}, which does not index "
                             f"{' by '.join(POWER_AXES)}")
        if table["index_2"] is None:
            raise BenchError(f"{path}: {' '.join(key)} has no load index")
        tables[key] = (table["index_1"], table["index_2"], table["values"].tolist())
    if not tables:
        raise BenchError(f"{path}: no internal_power table")
    return header, tables


def library_value(tables, cell, output, related, table, slew_ps, load_ff):
    key = (cell, output, related, table)
    if key not in tables:
        raise BenchError(f"the library has no {table} of {cell} pin {output} related to {related}")
    index_1, index_2, values = tables[key]
    try:
        return stats.bilinear(index_1, index_2, values, slew_ps, load_ff)
    except VestatError as error:
        raise BenchError(f"{cell} {output} {related} {table}: {error}") from None


def ramp_ps(header, slew_ps):
    for edge in ("rise", "fall"):
        if header[f"slew_upper_threshold_pct_{edge}"] <= header[f"slew_lower_threshold_pct_{edge}"]:
            raise BenchError(f"the library's {edge} slew thresholds are not in order")
    if (header["slew_lower_threshold_pct_rise"], header["slew_upper_threshold_pct_rise"]) != \
            (header["slew_lower_threshold_pct_fall"], header["slew_upper_threshold_pct_fall"]):
        raise BenchError("the library's rise and fall slew thresholds differ")
    share = (header["slew_upper_threshold_pct_rise"] - header["slew_lower_threshold_pct_rise"]) / 100
    return slew_ps / share


def subckt_ports(text, cell):
    for line in netlist.logical_lines(text):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"the netlist has no subcircuit {cell}")


def cell_netlist(subckts, cell):
    """The subcircuit of `cell` and every subcircuit under it, as the kit writes them but for each transistor's
    name and width: ngspice takes an OSDI model only on an element whose name starts with N, and BSIM-CMG
    takes its width from nfin."""
    if cell not in subckts:
        raise BenchError(f"the kit netlist has no subcircuit {cell}")
    order, waiting = [], [cell]
    while waiting:
        name = waiting.pop()
        if name in order:
            continue
        order.append(name)
        for line in subckts[name].lines:
            words = [word for word in line.split() if "=" not in word]
            if words[0][0].lower() == "x":
                if words[-1] not in subckts:
                    raise BenchError(f"subcircuit {name} instantiates {words[-1]}, which the kit netlist lacks")
                waiting.append(words[-1])
    lines = []
    for name in reversed(order):
        lines.append(f".subckt {name} {' '.join(subckts[name].ports)}")
        for line in subckts[name].lines:
            words = line.split()
            if words[0][0].lower() == "m":
                words = ["N" + words[0]] + [word for word in words[1:] if not word.lower().startswith("w=")]
            lines.append(" ".join(words))
        lines += [f".ends {name}", ""]
    return "\n".join(lines)


def sequence_deck(sequence, point, ports, vdd, ramp, history_ramp, header_path, netlist_path):
    """A deck that walks the sequence one step a settling window, the last step at the point's slew, and
    measures the supply charge from the last step's start to its window's end."""
    inputs = [port for port in ports if port.upper() not in SUPPLIES and port != sequence.output]
    if sequence.output not in ports:
        raise BenchError(f"{sequence.cell} has no port {sequence.output}")
    first = sequence.steps[0]
    unset = [pin for pin in inputs if pin not in first]
    unknown = [pin for pin in first if pin not in inputs]
    if unset or unknown:
        raise BenchError(f"{sequence.cell}: the first step must set every input ({', '.join(inputs)}), "
                         f"not {', '.join(sorted(first))}")

    hold = bench_window_ps(history_ramp, point.load_ff)
    waves = {pin: [(0.0, 0.0), (POWER_UP_PS, first[pin] * vdd)] for pin in inputs}
    level = dict(first)
    start = POWER_UP_PS
    for k, step in enumerate(sequence.steps[1:], 1):
        start += hold
        rise = ramp if k == len(sequence.steps) - 1 else history_ramp
        for pin, value in step.items():
            if value != level[pin]:
                waves[pin] += [(start, level[pin] * vdd), (start + rise, value * vdd)]
                level[pin] = value
    window = bench_window_ps(ramp, point.load_ff)
    stop = start + window

    sources = []
    for pin in inputs:
        words = " ".join(f"{time:.4f}p {volts:.6g}" for time, volts in waves[pin])
        sources.append(f"v{pin.lower()} {pin.lower()} 0 pwl({words})")
    fields = {
        "title": f"energy bench {point.cell} {point.related} {point.table} {point.slew_ps:g} ps {point.load_ff:g} fF",
        "header": header_path, "netlist": netlist_path, "power_up": f"{POWER_UP_PS:g}p", "supply": f"{vdd:.6g}",
        "sources": "\n".join(sources), "ports": " ".join(port.lower() for port in ports), "cell": sequence.cell,
        "output": sequence.output.lower(), "load": f"{point.load_ff:.6g}f", "stop": f"{stop:.4f}p",
        "before": f"{start - TAIL_PS:.4f}p", "start": f"{start:.4f}p", "tail": f"{stop - TAIL_PS:.4f}p",
    }
    text = fill((BENCH_DIR / "energy.sp").read_text(), fields, "energy.sp")
    name = f"{point.cell}/{point.related}/{point.table}/{point.slew_ps:g}ps/{point.load_ff:g}fF"
    return Deck(name, text, ["before", "after", "supply", "current"]), window


def edge_energy(measures, table, vdd, load_ff, window_ps, where):
    """The internal energy of the tested edge in fJ: the supply's charge over the window times the supply,
    less the window's leakage and, for a rising output, less the load's C V squared."""
    rising = table == "rise_power"
    before, after = measures["before"], measures["after"]
    if rising and not (before < 0.1 * vdd and abs(after - vdd) <= FINAL_SHARE * vdd) or \
            not rising and not (before > 0.9 * vdd and abs(after) <= FINAL_SHARE * vdd):
        raise BenchError(f"{where}: the output goes from {before:.4g} V to {after:.4g} V, not a settled "
                         f"{'rise' if rising else 'fall'}")
    leakage = -measures["current"] * window_ps * 1e-12
    energy = vdd * (-measures["supply"] - leakage)
    if rising:
        energy -= load_ff * 1e-15 * vdd * vdd
    scale = max(abs(energy), load_ff * 1e-15 * vdd * vdd)
    if abs(vdd * leakage) > LEAKAGE_SHARE * scale:
        raise BenchError(f"{where}: VDD still delivers {-measures['current'] * 1e9:.4g} nA at the window's end, "
                         f"{abs(vdd * leakage) * 1e15:.4g} fJ over the window, more than {LEAKAGE_SHARE:.0%} of "
                         f"{scale * 1e15:.4g} fJ")
    return energy * 1e15


def error_pct(library, measured):
    if measured == 0:
        raise BenchError("the measured energy is exactly zero, so no relative error")
    return abs(library - measured) / abs(measured) * 100


def sweep_points(sequence, index_1, index_2):
    """Grid points at the table's corners and middle, and points off the grid in both axes: the geometric
    middle of the first interval, of the one above the middle and of the last."""
    last_1, last_2 = len(index_1) - 1, len(index_2) - 1
    on = [(0, 0), (0, last_2), (last_1, 0), (last_1, last_2), (last_1 // 2, last_2 // 2)]
    points = [(index_1[i], index_2[j], True) for i, j in dict.fromkeys(on)]
    for i, j in dict.fromkeys([(0, 0), (last_1 // 2, last_2 // 2), (last_1 - 1, last_2 - 1)]):
        if i < last_1 and j < last_2:
            points.append((math.sqrt(index_1[i] * index_1[i + 1]), math.sqrt(index_2[j] * index_2[j + 1]), False))
    result = []
    for slew, load, on_grid in points:
        name = f"{sequence.cell.split('_')[0]}_{sequence.related}_{sequence.table}_{slew:.4g}ps_{load:.4g}ff"
        name = name.lower().replace(".", "p")
        result.append((Point(name, sequence.cell, sequence.related, sequence.table, slew, load), on_grid))
    return result


def measure(points, sequences, history_slew, library, header_path, netlist_text, osdi, workers, build):
    """The measured and library energy of every point, in fJ, with its error."""
    header, tables = library
    vdd = header["nom_voltage"]
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    netlist_path = build / "cells.sp"
    netlist_path.write_text(netlist_text)
    plan = []
    for point, on_grid in points:
        sequence = sequences[(point.cell, point.related, point.table)]
        ports = subckt_ports(netlist_text, point.cell)
        deck, window = sequence_deck(sequence, point, ports, vdd, ramp_ps(header, point.slew_ps),
                                     ramp_ps(header, history_slew), Path(header_path).resolve(), netlist_path.resolve())
        library_fj = library_value(tables, point.cell, sequence.output, point.related, point.table, point.slew_ps,
                                   point.load_ff)
        plan.append((point, on_grid, deck, window, library_fj))

    runner = Runner(build / "runs", osdi, workers)
    try:
        results = runner.run([deck for _, _, deck, _, _ in plan])
    except RunError as error:
        raise BenchError(str(error)) from None
    rows = []
    for (point, on_grid, deck, window, library_fj), measures in zip(plan, results):
        measured = edge_energy(measures, point.table, vdd, point.load_ff, window, deck.name)
        rows.append({"point": point, "on_grid": on_grid, "measured_fj": measured, "library_fj": library_fj,
                     "error_pct": error_pct(library_fj, measured)})
    return rows


def report_lines(rows, command, commit, date):
    lines = [
        "# Internal energy against direct runs",
        "",
        f"Written by `{command}` at commit {commit} on {date}. The points are eight of each table, its corners, its "
        "middle and three points off the grid in both axes, and then the bench's own points. Each point walks its "
        "cell through the sequence of `benches/power.toml` to the table's output edge, each step in a window of its "
        "ramp plus 600 ps and 120 ps/fF, the last at the point's slew. The measured energy is the supply's charge "
        "over the last window times the supply, less the window's leakage, read as the supply current over its last "
        "20 ps, and, for a rising output, less the load's C V squared. The library's figure is its `internal_power` "
        "table at the point, interpolated between grid points. Energies in fJ, slews in ps and loads in fF.",
        "",
        "| Cell | Related pin | Table | Slew | Load | Grid | Measured | Library | Error |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        point = row["point"]
        lines.append(f"| {point.cell} | {point.related} | {point.table} | {point.slew_ps:.4g} | {point.load_ff:.4g} | "
                     f"{'on' if row['on_grid'] else 'off'} | {row['measured_fj']:.4f} | {row['library_fj']:.4f} | "
                     f"{row['error_pct']:.2f}% |")
    worst = {}
    for row in rows:
        point = row["point"]
        key = (point.cell, point.related, point.table)
        if key not in worst or row["error_pct"] > worst[key]["error_pct"]:
            worst[key] = row
    lines += ["", "| Cell | Related pin | Table | Points | Worst error | At slew, load |", "|---|---|---|---|---|---|"]
    for key, row in worst.items():
        count = sum(1 for other in rows if (other["point"].cell, other["point"].related, other["point"].table) == key)
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {count} | {row['error_pct']:.2f}% | "
                     f"{row['point'].slew_ps:.4g}, {row['point'].load_ff:.4g} |")
    return lines


def run(args):
    config = configmod.load(configmod.chosen_path(args))
    history, sequences, points = load_bench(args.bench)
    library = read_library(args.lib)
    cells = args.cell or sorted({cell for cell, _, _ in sequences})
    unknown = [cell for cell in cells if not any(key[0] == cell for key in sequences)]
    if unknown:
        raise BenchError(f"{args.bench} has no sequence for {', '.join(unknown)}")
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)

    # the kit's own subcircuits and models, unless sign-off gives its own
    if (args.header is None) != (args.netlist is None):
        raise BenchError("--header and --netlist go together")
    if args.header is None:
        header_path = build / "header.sp"
        header_path.write_text(f'.include "{configmod.expand(config["kit"]["models"])}"\n'
                               f".temp {library[0]['nom_temperature']:g}\n")
        subckts = netlist.read_subckts(configmod.expand(config["kit"]["netlist"]))
        netlist_text = "\n".join(cell_netlist(subckts, cell) for cell in cells)
    else:
        header_path = Path(args.header)
        try:
            netlist_text = Path(args.netlist).read_text()
        except OSError as error:
            raise BenchError(f"{args.netlist}: cannot read the netlist: {error.strerror}") from None

    def grid(point):
        sequence = sequences[(point.cell, point.related, point.table)]
        key = (point.cell, sequence.output, point.related, point.table)
        if key not in library[1]:
            raise BenchError(f"the library has no {point.table} of {point.cell} pin {sequence.output} related to "
                             f"{point.related}")
        return library[1][key][:2]

    # the sweep's points come first and the file's own points after them
    chosen = []
    if args.sweep:
        for key, sequence in sequences.items():
            if key[0] in cells:
                chosen += sweep_points(sequence, *grid(Point("", *key, 0.0, 0.0)))
    for point in points:
        if point.cell in cells:
            index_1, index_2 = grid(point)
            chosen.append((point, point.slew_ps in index_1 and point.load_ff in index_2))
    if not chosen:
        raise BenchError(f"{args.bench} has no point of {', '.join(cells)}")

    osdi = configmod.expand(config["kit"]["osdi"])
    rows = measure(chosen, sequences, history, library, header_path, netlist_text, osdi, args.workers, build)
    for row in rows:
        name = row["point"].name
        print(f"{name} = {row['error_pct']:.4g}")
        print(f"{name}_measured_fj = {row['measured_fj']:.6g}")
        print(f"{name}_library_fj = {row['library_fj']:.6g}")
    if args.report:
        commit, date = run_label()
        command = " ".join(["vestat bench --bench", args.bench, "--lib", args.lib, "--sweep"]
                           + (["--cell", *args.cell] if args.cell else []) + ["--report", args.report])
        Path(args.report).write_text("\n".join(report_lines(rows, command, commit, date)) + "\n")


def register(subparsers):
    parser = subparsers.add_parser("bench", help="internal energy of the library against direct ngspice runs")
    parser.add_argument("--bench", required=True, help="TOML file of sequences and points")
    parser.add_argument("--lib", required=True, help="the library whose internal_power tables are compared")
    parser.add_argument("--cell", nargs="+", help="only these cells")
    parser.add_argument("--sweep", action="store_true",
                        help="every sequence at the corners and middle of its table and at three points off the grid")
    parser.add_argument("--header", help="a SPICE header with the models and temperature, with --netlist")
    parser.add_argument("--netlist", help="a SPICE file with the cells' subcircuits, with --header")
    parser.add_argument("--report", help="Markdown table of every point")
    configmod.add_option(parser)
    parser.add_argument("--build", default="build/bench")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: nproc)")
    parser.set_defaults(func=run)
