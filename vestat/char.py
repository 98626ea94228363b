import concurrent.futures
import csv
import json
import os
import subprocess
import sys
import threading
import time
from datetime import datetime, timezone
from pathlib import Path

from vestat import cells as cellmod
from vestat import config as configmod
from vestat import decks, kit, liberty, netlist, probes
from vestat.errors import VestatError
from vestat.ngspice import PRIORITY, Runner
from vestat.sensitivity import device_sigmas, point_decks, point_label, reduce_point

TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
PROJECT = Path(__file__).resolve().parent.parent
INPUTS = ("vestat", "decks", "benches", "config", "cells", "Makefile", "pyproject.toml")


class CharError(VestatError):
    pass


# raise the kit's 10 micro-ohm shorts to a milliohm in every deck. Their 1e5 S leaves rounding
# residuals of picoamperes in the solved currents and costs the transient Newton iterations, and a
# milliohm moves no measured delay, constraint or leakage by more than a part in a million.
RESISTANCE_FLOOR = 1e-3


class Setup:
    def __init__(self, config_path=configmod.DEFAULT_PATH, build="build", workers=None, simulate=True):
        self.config_path = config_path
        self.config = configmod.load(config_path)
        self.build = Path(build)
        kit_config = self.config["kit"]
        self.header = kit.read_header(kit_config["header"])
        self.levels = cellmod.Levels.from_header(self.header, self.config["characterisation"])
        self.config["temperature"] = f"{self.header['nom_temperature']:g}"
        self.grid = kit.delay_grid(self.header)
        self.constraint_grid = kit.constraint_grid(self.header)
        self.sigma_one_fin = float(self.config["variation"]["vth_sigma_one_fin_mv"]) * 1e-3
        # a dry run neither checks ngspice nor claims the build folder
        self.runner = Runner(self.build, kit_config["osdi"], workers) if simulate else None
        self.subckts = None

    def flat_cell(self, name):
        if self.subckts is None:
            self.subckts = netlist.read_subckts(self.config["kit"]["netlist"])
        return netlist.flatten_cell(self.subckts, name)

    def cell(self, entry):
        name = entry[0]
        flat = self.flat_cell(name)
        path = self.build / "netlist" / f"{name}.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.is_file() or path.read_text() != flat.text:
            path.write_text(flat.text)
        cell = cellmod.build_cell(entry, flat)
        cell.netlist = path.resolve()
        return cell

    def deck_config(self, cell):
        """The configuration of a deck, whose cell netlist is the flat cell with the kit's micro-ohm
        shorts raised to RESISTANCE_FLOOR."""
        path = self.build / "netlist" / f"{cell.name}_floored.sp"
        text = netlist.floor_resistors(cell.netlist.read_text(), RESISTANCE_FLOOR)
        if not path.is_file() or path.read_text() != text:
            path.write_text(text)
        return {**self.config, "cells_netlist": path.resolve()}


def rewrite_folders(names):
    folders = [Path(folder) for folder in names or []]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise CharError(f"no folder {', '.join(missing)} to rewrite libraries in")
    return folders


def run_label(root=PROJECT):
    return commit_label(Path(root)), datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def commit_label(root):
    """The commit of the checkout at root, and any of the run's inputs that differ from it."""
    try:
        inside = git(root, "rev-parse", "--is-inside-work-tree")
    except OSError:
        return "unknown (git is not on PATH)"
    if inside.returncode != 0 and "not a git repository" in inside.stderr:
        return "unknown (not a git checkout)"
    commit = git_output(root, "rev-parse", "--short", "HEAD").strip()

    # outputs under lib/ and reports/ are tracked but are no input of a run
    status = git_output(root, "status", "--porcelain", "-z", "--untracked-files=all", "--", *INPUTS)
    changed = []
    fields = iter(status.split("\0"))
    for field in fields:
        if not field:
            continue
        changed.append(field[3:])
        if field[0] in "RC":
            next(fields)
    if not changed:
        return commit
    return f"{commit} with uncommitted changes to {listing(sorted(changed))}"


def git(root, *words):
    # git's messages are matched, so they must not be translated
    return subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True,
                          env={**os.environ, "LC_ALL": "C"})


def git_output(root, *words):
    result = git(root, *words)
    if result.returncode != 0:
        raise CharError(f"git {' '.join(words[:2])} failed in {root} for the run label: {result.stderr.strip()}")
    return result.stdout


def listing(paths):
    named = list(paths[:3])
    more = len(paths) - len(named)
    if more:
        named.append(f"{more} more file" + ("s" if more > 1 else ""))
    if len(named) == 1:
        return named[0]
    return ", ".join(named[:-1]) + " and " + named[-1]


def characterise_arc(setup, cell, arc, slews, loads):
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    plan = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            stimulus = cell.kind.edge(cell, arc, setup.levels, slew, load)
            plan.append((i, j, slew, load, stimulus,
                         point_decks(setup, cell, arc, stimulus, slew, load, sigmas, "edge.sp")))
    flat = [deck for *_, group in plan for deck in group]
    energy_plan = energy_decks(setup, cell, arc, slews, loads)
    results = setup.runner.run(flat + [deck for *_, deck in energy_plan],
                               progress=progress_line(f"{cell.name} {arc.name}"))
    power = energy_tables(setup, energy_plan, results[len(flat):], slews, loads)

    tables = {name: [[None] * len(loads) for _ in slews] for name in TABLES}
    sigma_tables = {f"ocv_sigma_{name}": [[None] * len(loads) for _ in slews] for name in TABLES}
    rows = []
    position = 0
    for i, j, slew, load, stimulus, group in plan:
        values = results[position:position + len(group)]
        position += len(group)
        reduced = reduce_point(values, sigmas, TABLES)
        for name in TABLES:
            tables[name][i][j] = reduced[name]["mean"] * 1e12
            sigma_tables[f"ocv_sigma_{name}"][i][j] = reduced[name]["sigma"] * 1e12
            for device, (minus, plus) in reduced[name]["deltas"].items():
                rows.append({"arc": arc.name, "slew_ps": slew, "load_ff": load, "table": name, "device": device,
                             "sigma_v": sigmas[device], "delta_minus_ps": minus * 1e12, "delta_plus_ps": plus * 1e12})
    return tables, sigma_tables, power, rows


def energy_decks(setup, cell, arc, slews, loads):
    """One nominal run a point, of the arc's edges with energy windows."""
    plan = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            stimulus = cell.kind.edge(cell, arc, setup.levels, slew, load, energy=True)
            label = point_label(cell, arc, slew, load)
            deck = decks.make("edge.sp", f"{label}/energy", f"edge.sp {label} energy", setup.deck_config(cell), cell,
                              stimulus, setup.levels.vdd, {}, {output: load for output in cell.outputs})
            plan.append((i, j, load, stimulus, deck))
    return plan


def energy_tables(setup, plan, results, slews, loads):
    power = {f"{edge}_power": [[None] * len(loads) for _ in slews] for edge in ("rise", "fall")}
    for (i, j, load, stimulus, deck), measures in zip(plan, results):
        for edge in ("rise", "fall"):
            power[f"{edge}_power"][i][j] = internal_energy(measures, edge, setup.levels.vdd, load,
                                                           stimulus.window_ps, deck.name)
    return power


def arc_energy(setup, cell, arc, slews, loads):
    plan = energy_decks(setup, cell, arc, slews, loads)
    results = setup.runner.run([deck for *_, deck in plan], progress=progress_line(f"{cell.name} {arc.name} energy"))
    return energy_tables(setup, plan, results, slews, loads)


def nominal_tables(setup, cell, arc, slews, loads):
    """Mean delay and transition tables from the nominal runs alone, the same decks as a full point's."""
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    deck_list = []
    for slew in slews:
        for load in loads:
            stimulus = cell.kind.edge(cell, arc, setup.levels, slew, load)
            deck_list.append(point_decks(setup, cell, arc, stimulus, slew, load, sigmas, "edge.sp")[0])
    results = setup.runner.run(deck_list, progress=progress_line(f"{cell.name} {arc.name} means"))
    tables = {}
    for name in TABLES:
        values = [result[name] * 1e12 for result in results]
        tables[name] = [values[i * len(loads):(i + 1) * len(loads)] for i in range(len(slews))]
    return tables


# an energy window is settled when its output ends this close to the rail, as a share of the supply,
# and the leakage it subtracts is no more than this share of the edge's energy or, where that energy
# is near zero, of the load's C V squared
FINAL_SHARE = 0.01
LEAKAGE_SHARE = 0.02


def internal_energy(measures, edge, vdd, load_ff, window_ps, where="the energy run"):
    for name in (f"supply_{edge}", f"leak_{edge}", f"final_{edge}"):
        if name not in measures:
            raise CharError(f"{where} has no {name} for the internal power of the {edge} edge")
    charge = -measures[f"supply_{edge}"]
    leakage = -measures[f"leak_{edge}"] * window_ps * 1e-12
    energy = vdd * (charge - leakage)
    if edge == "rise":
        energy -= load_ff * 1e-15 * vdd * vdd

    # settled window
    rail = vdd if edge == "rise" else 0.0
    final = measures[f"final_{edge}"]
    if abs(final - rail) > FINAL_SHARE * vdd:
        raise CharError(f"{where}: the output ends the {edge} edge's {window_ps:.1f} ps window at {final:.4g} V, "
                        f"more than {FINAL_SHARE:.0%} of the supply from its rail")
    scale = max(abs(energy), load_ff * 1e-15 * vdd * vdd)
    if abs(vdd * leakage) > LEAKAGE_SHARE * scale:
        raise CharError(f"{where}: the {edge} edge's window ends while VDD still delivers "
                        f"{-measures[f'leak_{edge}'] * 1e9:.4g} nA, {abs(vdd * leakage) * 1e15:.4g} fJ over the "
                        f"{window_ps:.1f} ps window, more than {LEAKAGE_SHARE:.0%} of {scale * 1e15:.4g} fJ")
    return energy * 1e15


def pin_capacitance(setup, cell, pin):
    slew = float(setup.config["characterisation"]["capacitance_slew_ps"])
    load = float(setup.config["characterisation"]["capacitance_load_ff"])
    stimulus = cell.kind.capacitance(cell, pin, setup.levels, slew, load)
    loads = {output: load for output in cell.outputs}
    deck = decks.make("edge.sp", f"{cell.name}/capacitance/{pin}", f"capacitance {cell.name} {pin}",
                      setup.deck_config(cell), cell, stimulus, setup.levels.vdd, {}, loads)
    measures = setup.runner.run([deck])[0]
    rise = -measures["input_rise"] / setup.levels.vdd * 1e15
    fall = measures["input_fall"] / setup.levels.vdd * 1e15
    for edge, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise CharError(f"{cell.name} pin {pin}: the {edge} input charge gives {value:.4g} fF")
    return {"capacitance": max(rise, fall), "rise_capacitance": rise, "fall_capacitance": fall}


# a route holds every storage node, or the latch that holds the state alone, before it releases them
LEAKAGE_ROUTES = ("storage", "holding")
BALANCE_LIMIT = 0.01


def held_nodes(state, route):
    """The storage nodes that a route holds before it releases them: every storage node, or the latch
    that holds the state alone."""
    if route == "storage":
        return tuple(state.storage)
    if route == "holding":
        return tuple(state.holding)
    raise CharError(f"unknown leakage route {route!r}; known: {', '.join(LEAKAGE_ROUTES)}")


def leakage_decks(setup, cell, when, state, route):
    label = when.replace(" ", "").replace("&", "_").replace("!", "n")
    return [decks.leakage(f"{cell.name}/leakage/{label}/{route}/{ground}", f"leakage {cell.name} {when} {route}",
                          setup.deck_config(cell), cell, state, setup.levels.vdd, held_nodes(state, route), ground)
            for ground in decks.GROUNDS]


def leakage_current(cell, when, state, grounded):
    """The current that VDD and the high inputs deliver, each read in the run that grounds its own rail,
    checked against the current that VSS and the low inputs return, read with VSS as ground."""
    at_vss, at_vdd = grounded["vss"], grounded["vdd"]
    returned = at_vss["current_vss"] + sum(at_vss[f"current_{pin.lower()}"]
                                           for pin, level in state.inputs.items() if not level)
    delivered = at_vdd["current_vdd"] - sum(at_vdd[f"current_{pin.lower()}"]
                                            for pin, level in state.inputs.items() if level)
    if not returned > 0 or not delivered > 0:
        raise CharError(f"{cell.name}: in state {when} VDD and the high inputs deliver {delivered * 1e12:.4g} pA "
                        f"and VSS and the low inputs return {returned * 1e12:.4g} pA")
    if abs(delivered - returned) > BALANCE_LIMIT * returned:
        raise CharError(f"{cell.name}: in state {when} VDD and the high inputs deliver {delivered * 1e12:.4g} pA "
                        f"where VSS and the low inputs return {returned * 1e12:.4g} pA, "
                        f"{abs(delivered / returned - 1) * 100:.2f}% apart against {BALANCE_LIMIT * 100:g}%")
    return delivered, returned


def leakage(setup, cell):
    """Each state's leakage from its DC operating point, reached by the first route that holds the
    state's levels, with the route, both currents and the CPU time of the step."""
    started = child_cpu()
    states = [(cell.kind.when(cell, state), cell.kind.leakage(cell, state)) for state in cell.kind.leakage_states(cell)]
    found = {}
    tried = {when: [] for when, _ in states}
    held_before = {when: [] for when, _ in states}
    for route in LEAKAGE_ROUTES:
        waiting = [(when, state) for when, state in states
                   if when not in found and held_nodes(state, route) not in held_before[when]]
        if not waiting:
            continue
        deck_list = [deck for when, state in waiting for deck in leakage_decks(setup, cell, when, state, route)]
        results = setup.runner.attempt(deck_list)
        for k, (when, state) in enumerate(waiting):
            held_before[when].append(held_nodes(state, route))
            pair = results[2 * k:2 * k + 2]
            failures = [str(result) for result in pair if isinstance(result, Exception)]
            if failures:
                tried[when].append(f"{route}: {failures[0]}")
                continue
            try:
                delivered, returned = leakage_current(cell, when, state, dict(zip(decks.GROUNDS, pair)))
            except CharError as error:
                tried[when].append(f"{route}: {error}")
                continue
            found[when] = {"route": route, "returned": returned, "delivered": delivered}
    missing = [when for when, _ in states if when not in found]
    if missing:
        raise CharError(f"{cell.name}: no route reached state {missing[0]} ({'; '.join(tried[missing[0]])})"
                        + (f", and {len(missing) - 1} more states failed" if len(missing) > 1 else ""))

    vdd = setup.levels.vdd
    entries = [(when, found[when]["delivered"] * vdd * 1e12) for when, _ in states]
    rows = [{"state": when, "route": found[when]["route"], "leakage_pw": found[when]["delivered"] * vdd * 1e12,
             "returned_pa": found[when]["returned"] * 1e12, "delivered_pa": found[when]["delivered"] * 1e12}
            for when, _ in states]
    return {"cell_leakage_power": sum(p for _, p in entries) / len(entries), "states": entries, "rows": rows,
            "cpu_s": child_cpu() - started}


FIRST_BRACKET = {"setup": (-10.0, 30.0), "hold": (-10.0, 30.0), "high_pulse": (4.0, 60.0), "low_pulse": (4.0, 60.0)}


def neighbour_bracket(solved, previous_slew, slew):
    # the constraint moves by up to a tenth of the slew step between neighbouring points
    half = max(2.0, 0.1 * abs(slew - previous_slew))
    return solved - half, solved + half


def constraint_row(setup, cell, check, captured, data_slew, clock_slews, load, pin="D", side=None, level=None,
                   tick=None):
    row = []
    for j, clock_slew in enumerate(clock_slews):
        if j == 0:
            bracket = FIRST_BRACKET[check]
        else:
            bracket = neighbour_bracket(row[-1]["offset"], clock_slews[j - 1], clock_slew)
        point = constraint_point(check, captured, data_slew, clock_slew, load, pin, side, level)
        row.append(probes.solve_point(setup, cell, point, bracket))
        if tick:
            tick()
    return row


def constraint_point(check, captured, data_slew, clock_slew, load, pin="D", side=None, level=None):
    """A table point; the level of the constrained pin is named only where it differs from the captured value."""
    return probes.Point(check, captured, data_slew, clock_slew, load, pin, tuple(sorted((side or {}).items())),
                        None if level is None or level == captured else level)


def worst_variant(rows):
    """The row of the side state with the greater constraint at each point, for a pin judged under several."""
    if not rows:
        raise CharError("no side state to choose from")
    worst = []
    for points in zip(*rows):
        chosen = max(range(len(points)), key=lambda k: points[k]["offset"])
        worst.append({**points[chosen], "variant": chosen,
                      "runs": sum(point["runs"] for point in points)})
    return worst


def pulse_row(setup, cell, check, clock_slews, load, tick=None):
    """The wider of the pulses that capture a 1 and a 0, so one table serves both values of D."""
    solved = []
    for j, clock_slew in enumerate(clock_slews):
        widths = []
        for captured in (0, 1):
            if j == 0:
                bracket = FIRST_BRACKET[check]
            else:
                low, high = neighbour_bracket(solved[-1]["widths"][captured], clock_slews[j - 1], clock_slew)
                bracket = (max(low, 1.0), high)
            point = probes.Point(check, captured, setup.levels.stimulus_slew_ps, clock_slew, load)
            widths.append(probes.solve_point(setup, cell, point, bracket, with_sigma=False))
        solved.append({"widths": [width["offset"] for width in widths], "offset": max(w["offset"] for w in widths),
                       "runs": sum(width["runs"] for width in widths)})
        if tick:
            tick()
    return solved


def constraint_tables(cell, view_tables=None):
    chosen = []
    first_pin = cell.kind.constraint_arcs[0][0]
    for pin, timing_type, check, level_by_table in cell.kind.constraint_arcs:
        # a sample view carries one setup and one hold table of the first constrained pin
        if view_tables is not None and pin != first_pin:
            continue
        for table, level in level_by_table.items():
            if view_tables is None or view_tables.get(check) == table:
                chosen.append((pin, timing_type, check, table, level))
    return chosen


def table_groups(cell, chosen):
    """One group a table, in the order of the cell's arcs, then the clock's pulse-width tables."""
    keys = [(pin, timing_type, table) for pin, timing_type, _, table, _ in chosen]
    return keys + [(cell.clock, "min_pulse_width", table) for table in cell.kind.pulse_checks]


def group_label(key):
    return " ".join(key)


def group_file(folder, cell, key):
    return folder / cell.name / f"{'.'.join(key)}.json"


def point_counter(label, total):
    show = progress_line(label, unit="points")
    lock = threading.Lock()
    done = [0]

    def tick():
        with lock:
            done[0] += 1
            show(done[0], total)
    return tick


def table_check(chosen, key):
    """The check and the pin level of the chosen table `key`."""
    return next((check, level) for pin, timing_type, check, table, level in chosen
                if (pin, timing_type, table) == key)


def group_rows(cell, key, chosen, variants, data_slews):
    pin, timing_type, table = key
    if timing_type == "min_pulse_width":
        return [("pulse", cell.kind.pulse_checks[table], 0, None, None, None, None)]
    check, level = table_check(chosen, key)
    return [("constraint", check, i, data_slew, side, captured, level)
            for i, data_slew in enumerate(data_slews) for side, captured in variants[key]]


def prioritised(priority, function, *args, **kwargs):
    """`function` with its runs served before those of any later table or row."""
    PRIORITY.set(priority)
    return function(*args, **kwargs)


def solve_groups(setup, cell, keys, chosen, variants, data_slews, clock_slews, load, finished):
    """Solve the tables of `keys` in one pool of rows, taken in table order, and hand each table to
    `finished` as soon as its rows are done, so that a run that stops keeps the tables it finished."""
    rows = {key: group_rows(cell, key, chosen, variants, data_slews) for key in keys}
    tick = point_counter(f"{cell.name} {len(keys)} tables", sum(len(r) for r in rows.values()) * len(clock_slews))
    runner = setup.runner
    charged = {place: (runner.cpu.get(place, 0.0), runner.unrecorded.get(place, 0))
               for place in [(position,) for position in range(len(keys))]}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, setup.runner.workers)) as pool:
        jobs = {}
        for position, key in enumerate(keys):
            pin = key[0]
            for row in rows[key]:
                priority = (position, row[2])
                if row[0] == "pulse":
                    job = pool.submit(prioritised, priority, pulse_row, setup, cell, row[1], clock_slews, load,
                                      tick=tick)
                else:
                    _, check, i, data_slew, side, captured, level = row
                    job = pool.submit(prioritised, priority, constraint_row, setup, cell, check, captured, data_slew,
                                      clock_slews, load, pin, side, level, tick=tick)
                jobs.setdefault(key, []).append((row[2], job))

        # every row runs to its end, so name every row that failed and not only the first
        for position, key in enumerate(keys):
            by_row, failed = {}, False
            for i, job in jobs[key]:
                try:
                    by_row.setdefault(i, []).append(job.result())
                except VestatError as error:
                    failures.append(str(error))
                    failed = True
            if not failed:
                solved = {(*key, i): worst_variant(found) for i, found in by_row.items()}
                cpu, unrecorded = charged[(position,)]
                finished(key, solved, runner.cpu.get((position,), 0.0) - cpu,
                         runner.unrecorded.get((position,), 0) - unrecorded)
    if failures:
        raise CharError(f"{cell.name} tables: {len(failures)} rows failed: " + "; ".join(failures))


def group_identity(setup, cell, key, chosen, data_slews, clock_slews, load):
    """The runner's key of the table's first reference deck, which names the decks, netlist and models."""
    pin, timing_type, table = key
    if timing_type == "min_pulse_width":
        point = probes.Point(cell.kind.pulse_checks[table], 0, setup.levels.stimulus_slew_ps, clock_slews[0], load)
    else:
        check, level = table_check(chosen, key)
        side, captured = cell.kind.variants(pin, level)[0]
        point = constraint_point(check, captured, data_slews[0], clock_slews[0], load, pin, side, level)
    reference = probes.point_reference(setup, cell, point)
    return setup.runner.key(probes.constraint_deck(setup, cell, reference, {}, 0.0, None))


GROUP_POINT_KEYS = ("offset", "runs", "variant")


def write_group(path, cell, key, identity, data_slews, clock_slews, solved, cpu, unrecorded, commit, date):
    rows = [{"row": i, "points": [{name: point[name] for name in (*GROUP_POINT_KEYS, "sigma", "strong", "widths")
                                    if name in point} for point in row]}
            for (*_, i), row in sorted(solved.items(), key=lambda item: item[0][3])]
    path.parent.mkdir(parents=True, exist_ok=True)
    pin, timing_type, table = key
    text = json.dumps({"cell": cell.name, "pin": pin, "timing_type": timing_type, "table": table,
                       "commit": commit, "date": date, "cpu_s": round(cpu, 1), "runs_without_cpu": unrecorded,
                       "runs": sum(point["runs"] for row in rows for point in row["points"]),
                       "identity": identity, "data_slews": list(data_slews), "clock_slews": list(clock_slews),
                       "rows": rows}, indent=1)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(text + "\n")
    temporary.replace(path)


def read_group(path, cell, key, identity, data_slews, clock_slews):
    label = group_label(key)
    try:
        stored = json.loads(path.read_text())
        found = (stored["cell"], stored["pin"], stored["timing_type"], stored["table"])
        if found != (cell.name, *key):
            raise CharError(f"{path}: holds {' '.join(found[1:])} of {found[0]}, not {label} of {cell.name}")
        if stored["data_slews"] != list(data_slews) or stored["clock_slews"] != list(clock_slews):
            raise CharError(f"{path}: made on another constraint grid")
        if stored["identity"] != identity:
            raise CharError(f"{path}: made at commit {stored['commit']} from other decks, netlist or models than "
                            f"this run's; remove it to characterise {label} again")
        wanted = 1 if key[1] == "min_pulse_width" else len(data_slews)
        if sorted(int(row["row"]) for row in stored["rows"]) != list(range(wanted)):
            raise CharError(f"{path}: holds rows {[row['row'] for row in stored['rows']]}, not {wanted}")
        solved = {}
        for row in stored["rows"]:
            points = row["points"]
            if len(points) != len(clock_slews) or any(name not in point for point in points
                                                        for name in GROUP_POINT_KEYS):
                raise CharError(f"{path}: row {row['row']} is incomplete")
            solved[(*key, int(row["row"]))] = points
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharError(f"{path}: not a table group written by vestat char ({error})") from error
    return solved, stored


def cpu_label(runs, cpu, unrecorded):
    """A table's runs and CPU, naming the runs whose CPU no cache entry holds."""
    if not unrecorded:
        return f"{runs} runs and {cpu:.0f} s ngspice CPU"
    if unrecorded == runs:
        return f"{runs} runs, ngspice CPU not recorded"
    return (f"{runs} runs and {cpu:.0f} s ngspice CPU for {runs - unrecorded} of them, "
            f"{unrecorded} from a cache that holds no CPU")


def characterise_constraints(setup, cell, data_slews, clock_slews, view_tables=None, groups=None):
    """The constraint tables; with a groups folder, each finished table is written there as soon as
    it is done and a later run takes it from there."""
    load = float(setup.config["characterisation"]["constraint_load_ff"])
    chosen = constraint_tables(cell, view_tables)
    variants = {(pin, timing_type, table): cell.kind.variants(pin, level)
                for pin, timing_type, _, table, level in chosen}
    solved = {}
    sources = {}
    missing = []
    identities = {}
    keys = table_groups(cell, chosen)
    for key in keys:
        path = None if groups is None else group_file(groups, cell, key)
        if path is not None:
            identities[key] = group_identity(setup, cell, key, chosen, data_slews, clock_slews, load)
        if path is not None and path.is_file():
            found, stored = read_group(path, cell, key, identities[key], data_slews, clock_slews)
            print(f"{cell.name}: {group_label(key)} from {path}, written at commit {stored['commit']}: "
                  f"{cpu_label(stored['runs'], stored['cpu_s'], stored['runs_without_cpu'])}", flush=True)
            sources[key] = stored["commit"]
            solved.update(found)
        else:
            missing.append(key)

    def finished(key, found, cpu, unrecorded):
        runs = sum(p["runs"] for row in found.values() for p in row)
        print(f"{cell.name}: {group_label(key)} took {cpu_label(runs, cpu, unrecorded)}", flush=True)
        if groups is not None:
            commit, date = run_label()
            write_group(group_file(groups, cell, key), cell, key, identities[key], data_slews, clock_slews, found,
                        cpu, unrecorded, commit, date)
            sources[key] = commit
        solved.update(found)

    if missing:
        solve_groups(setup, cell, missing, chosen, variants, data_slews, clock_slews, load, finished)
    order = {key: n for n, key in enumerate(keys)}

    groups = {}
    rows = []
    for (pin, timing_type, table, i), row in sorted(solved.items(), key=lambda item: (order[item[0][:3]], item[0][3])):
        group = groups.setdefault((pin, timing_type), {"tables": {}})
        values = group["tables"].setdefault(table, {})
        values[i] = [point["offset"] for point in row]
        if timing_type != "min_pulse_width":
            group["tables"].setdefault(f"ocv_sigma_{table}", {})[i] = [point["sigma"] for point in row]
        for j, point in enumerate(row):
            side = variants[(pin, timing_type, table)][point["variant"]][0] if timing_type != "min_pulse_width" else {}
            rows.append({"pin": pin, "timing_type": timing_type, "table": table,
                         "side": " ".join(f"{name}={value}" for name, value in side.items()),
                         "data_slew_ps": data_slews[i] if timing_type != "min_pulse_width" else clock_slews[j],
                         "clock_slew_ps": clock_slews[j], "offset_ps": point["offset"],
                         "sigma_ps": point.get("sigma", ""), "runs": point["runs"],
                         "strong": " ".join(str(d) for d in point.get("strong", []))})

    timing = {}
    for (pin, timing_type), group in groups.items():
        tables = {name: [values[i] for i in sorted(values)] for name, values in group["tables"].items()}
        if timing_type == "min_pulse_width":
            entry = {"related_pin": cell.clock, "timing_type": timing_type, "timing_sense": None,
                     "template": "mpw_constraint_template_7x7", "index_1": list(clock_slews), "index_2": None,
                     "tables": tables}
        else:
            entry = {"related_pin": cell.clock, "timing_type": timing_type, "timing_sense": None,
                     "template": "constraint_template_7x7", "index_1": list(data_slews),
                     "index_2": list(clock_slews), "tables": tables}
        timing.setdefault(pin, []).append(entry)
    return timing, rows, [(group_label(key), sources[key]) for key in keys if key in sources]


def characterise(setup, entry, slews=None, loads=None, constraint_slews=None, view_tables=None, groups=None):
    started = child_cpu()
    wall = time.time()
    cell = setup.cell(entry)
    slews = slews or setup.grid[0]
    loads = loads or setup.grid[1]
    constraint_timing, constraint_rows, sources = {}, [], []
    if getattr(cell.kind, "constraint_arcs", None):
        data_slews, clock_slews = constraint_slews or setup.constraint_grid
        begun = child_cpu()
        constraint_timing, constraint_rows, sources = characterise_constraints(setup, cell, data_slews, clock_slews,
                                                                               view_tables, groups)
        print(f"{cell.name}: constraint tables took {sum(row['runs'] for row in constraint_rows)} runs and "
              f"{child_cpu() - begun:.0f} s ngspice CPU", flush=True)
    pins = []
    attributes = cell.pin_attributes or {}
    for pin in cell.inputs:
        pins.append({"name": pin, "direction": "input", "clock": pin == cell.clock,
                     **pin_capacitance(setup, cell, pin), "timing": constraint_timing.get(pin, []),
                     "attributes": attributes.get(pin, {})})
    rows = []
    for output in cell.outputs:
        timing, powers = [], []
        for arc in [a for a in cell.arcs if a.output == output]:
            tables, sigma_tables, power, arc_rows = characterise_arc(setup, cell, arc, slews, loads)
            rows += arc_rows
            timing.append({"related_pin": arc.related, "timing_type": arc.timing_type,
                           "timing_sense": arc.timing_sense, "template": "delay_template_7x7",
                           "index_1": list(slews), "index_2": list(loads), "tables": {**tables, **sigma_tables}})
            powers.append({"related_pin": arc.related, "template": "power_template_7x7",
                           "index_1": list(slews), "index_2": list(loads), **power})
        function = "state_function" if output in cell.state_functions else "function"
        pins.append({"name": output, "direction": "output", function: cell.functions[output],
                     "max_capacitance": max(loads), "timing": timing, "internal_power": powers,
                     "attributes": attributes.get(output, {})})
    if cell.statetable is not None:
        pins += [{"name": node, "direction": "internal"} for node in cell.statetable["internal"]]
    measured_leakage = leakage(setup, cell)
    print(f"{cell.name}: leakage of {len(measured_leakage['rows'])} states took "
          f"{measured_leakage['cpu_s']:.1f} s ngspice CPU", flush=True)
    model = {
        "name": cell.name,
        "area": kit.cell_area(setup.config["kit"]["lef"], cell.name),
        "pg_pins": [("VDD", "primary_power"), ("VSS", "primary_ground")],
        "leakage": measured_leakage,
        "ff": cell.ff,
        "latch": cell.latch,
        "statetable": cell.statetable,
        "attributes": cell.attributes or {},
        "test_cell": cell.test_cell,
        "pins": pins,
        "groups": sources,
    }
    return model, rows, constraint_rows, child_cpu() - started, time.time() - wall


def child_cpu():
    times = os.times()
    return times.children_user + times.children_system


def duration(seconds):
    if seconds < 100:
        return f"{seconds:.0f} s"
    if seconds < 6000:
        return f"{seconds / 60:.0f} min"
    hours, minutes = divmod(round(seconds / 60), 60)
    return f"{hours} h {minutes:02d} min"


def progress_line(label, clock=time.monotonic, stream=None, unit="runs"):
    stream = sys.stdout if stream is None else stream
    started = clock()
    interactive = stream.isatty()
    shown = {"done": 0, "width": 0}

    def show(done, total):
        elapsed = clock() - started
        if done == total:
            text = f"{label}: {total} {unit} done in {duration(elapsed)}"
        else:
            text = (f"{label}: {done} of {total} {unit} done, {total - done} to go, "
                    f"about {duration(elapsed / done * (total - done))} left")
        if interactive:
            # pad to the previous line's width, since a carriage return clears nothing
            stream.write("\r" + text.ljust(shown["width"]) + ("\n" if done == total else ""))
            shown["width"] = len(text)
        elif done == total or done >= shown["done"] + max(1, total // 4):
            shown["done"] = done
            stream.write(text + "\n")
        stream.flush()
    return show


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def library_comment(setup, commit, date, groups=()):
    taken = "".join(f"; {name} from commit {source}" for name, source in groups if source != commit)
    return (f"written by vestat char at commit {commit} on {date}{taken}; threshold sigma "
            f"{setup.sigma_one_fin * 1e3:g} mV for one fin, divided by sqrt(nfin)")


SAMPLE_KEYS = ("slew_ps", "load_ff", "data_slew_ps", "clock_slew_ps", "setup_table", "hold_table")


def sample_section(config):
    sample = config.get("sample")
    if sample is None:
        raise CharError("the configuration has no [sample] section for the sample grid")
    missing = [key for key in SAMPLE_KEYS if key not in sample]
    if missing:
        raise CharError(f"[sample] has no {', '.join(missing)}")
    for key in ("setup_table", "hold_table"):
        if sample[key] not in liberty.CONSTRAINT_TABLES:
            raise CharError(f"[sample] {key} is {sample[key]!r}, not one of {', '.join(liberty.CONSTRAINT_TABLES)}")
    return sample


def sample_grid(config):
    sample = sample_section(config)
    return {"slews": [float(sample["slew_ps"])], "loads": [float(sample["load_ff"])],
            "constraint_slews": ([float(sample["data_slew_ps"])], [float(sample["clock_slew_ps"])]),
            "view_tables": {"setup": sample["setup_table"], "hold": sample["hold_table"]}}


def numbers(values, unit):
    return ", ".join(f"{value:g}" for value in values) + f" {unit}"


def print_plan(setup, entries, grid_name, grid, out, means_only):
    print(f"configuration {setup.config_path}, threshold sigma {setup.sigma_one_fin * 1e3:g} mV for one fin, "
          "divided by sqrt(nfin)")
    slews, loads = grid.get("slews", setup.grid[0]), grid.get("loads", setup.grid[1])
    print(f"{grid_name} delay grid, slews {numbers(slews, 'ps')}, loads {numbers(loads, 'fF')}")
    cells = [(entry, cellmod.build_cell(entry, setup.flat_cell(entry[0]))) for entry in entries]
    constrained = not means_only and any(getattr(cell.kind, "constraint_arcs", None) for _, cell in cells)
    if constrained:
        data_slews, clock_slews = grid.get("constraint_slews", setup.constraint_grid)
        print(f"{grid_name} constraint grid, data slews {numbers(data_slews, 'ps')}, "
              f"clock slews {numbers(clock_slews, 'ps')}")

    for entry, cell in cells:
        action = "rewrite the means of" if means_only else "write"
        print(f"{cell.name} ({entry[1]}) would {action} {out / (cell.name + '.lib')}")
        print("  delay arcs " + ", ".join(f"{arc.name} {arc.timing_type}" for arc in cell.arcs))
        if constrained and getattr(cell.kind, "constraint_arcs", None):
            tables = [f"{pin} {timing_type} {table}"
                      for pin, timing_type, _, table, _ in constraint_tables(cell, grid.get("view_tables"))]
            tables += [f"{cell.clock} min_pulse_width {table}" for table in cell.kind.pulse_checks]
            print("  constraint tables " + ", ".join(tables))

    print(f"dry run at commit {run_label()[0]}, no ngspice run and no file written")


def run(args):
    config_path = configmod.chosen_path(args)
    setup = Setup(config_path, args.build, args.workers, simulate=not args.dry_run)
    out = Path(args.out)
    header = {**setup.header, "name": setup.config["kit"]["library"]}
    entries = cellmod.listed_entries(args.cells, args.only)

    # the means are rewritten on the kit's grid, whatever --grid says
    grid_name = "kit" if args.means_only else args.grid
    grid = sample_grid(setup.config) if grid_name == "sample" else {}
    if args.dry_run:
        print_plan(setup, entries, grid_name, grid, out, args.means_only)
        return

    out.mkdir(parents=True, exist_ok=True)
    commit, date = run_label()
    if args.means_only:
        for entry in entries:
            cell = setup.cell(entry)
            path = out / f"{cell.name}.lib"
            for arc in cell.arcs:
                tables = nominal_tables(setup, cell, arc, *setup.grid)
                liberty.replace_tables(path, cell.name, arc.output, arc.related, arc.timing_type, tables)
            print(f"{cell.name}: rewrote the delay and transition means of {path}, its other tables as they were")
        return

    # finished table groups of a full run are kept beside the libraries, so that a cell too large for
    # one run is characterised over several
    groups = out / "groups" if grid_name == "kit" else None
    for entry in entries:
        model, rows, constraint_rows, cpu, wall = characterise(setup, entry, **grid, groups=groups)
        comment = library_comment(setup, commit, date, model["groups"])
        folder = setup.build / "char" / args.grid
        write_rows(folder / f"{entry[0]}.csv", rows)
        if constraint_rows:
            write_rows(folder / f"{entry[0]}.constraints.csv", constraint_rows)
        write_rows(folder / f"{entry[0]}.leakage.csv", model["leakage"]["rows"])
        liberty.write_cell_library(out / f"{entry[0]}.lib", header, model, comment, view=args.grid == "sample")
        simulated = setup.runner.counts
        print(f"{entry[0]}: wrote {out / (entry[0] + '.lib')} ({cpu:.1f} s ngspice CPU, {wall:.1f} s wall, "
              f"{simulated['simulated']} runs simulated and {simulated['cached']} from the cache so far, "
              f"{simulated['shared']} shared with a concurrent search)")


def register(subparsers):
    parser = subparsers.add_parser("char", help="characterise the listed cells and write one Liberty file a cell")
    parser.add_argument("--cells", nargs="+", required=True, help="cell list files")
    parser.add_argument("--only", nargs="+", help="characterise only these cells of the lists")
    configmod.add_option(parser)
    parser.add_argument("--out", required=True, help="folder for the per-cell Liberty files")
    parser.add_argument("--means-only", action="store_true",
                        help="rewrite only the delay and transition means of an existing CELL.lib in --out")
    parser.add_argument("--grid", choices=["kit", "sample"], default="kit",
                        help="the kit's grid, or the one-point sample grid of the configuration")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: nproc)")
    parser.add_argument("--dry-run", action="store_true",
                        help="print the cells, arcs, grid and threshold sigma of the run and simulate nothing")
    parser.set_defaults(func=run)
