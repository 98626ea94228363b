import concurrent.futures
import copy
import csv
import dataclasses
import time
from pathlib import Path

import numpy as np

from vestat import cells as cellmod
from vestat import config as configmod
from vestat import constraint, decks, liberty, probes, stats
from vestat.char import FIRST_BRACKET, TABLES, Setup, child_cpu, constraint_point, progress_line
from vestat.errors import VestatError
from vestat.sensitivity import device_sigmas, point_decks, point_label, sensitivities

FIELDS = ["cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ps", "load_ff", "samples", "seed",
          "nominal_ps", "sigma_lin_ps", "mc_sigma_ps", "mc_low_ps", "mc_high_ps", "cv_sigma_ps", "cv_low_ps",
          "cv_high_ps"]


class MonteCarloError(VestatError):
    pass


def point_results(setup, cell, arc, point, samples):
    montecarlo = setup.config["montecarlo"]
    slew, load = float(point["slew_ps"]), float(point["load_ff"])
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    stimulus = cell.kind.edge(cell, arc, setup.levels, slew, load)
    label = point_label(cell, arc, slew, load)
    shifts = stats.draws(montecarlo["seed"], label, samples, sigmas)
    loads = {output: load for output in cell.outputs}
    config = setup.deck_config(cell)
    sample_decks = []
    for number, row in enumerate(shifts):
        values = dict(zip(sigmas, row))
        sample_decks.append(decks.make("edge.sp", f"{label}/sample{number}", f"edge.sp {label} sample {number}",
                                       config, cell, stimulus, setup.levels.vdd, values, loads))
    fit = point_decks(setup, cell, arc, stimulus, slew, load, sigmas, "edge.sp")
    results = setup.runner.run(fit + sample_decks, progress=progress_line(f"{label} Monte Carlo"))
    fit_values, sample_values = results[:len(fit)], results[len(fit):]

    rows = []
    for table in TABLES:
        slopes = sensitivities(fit_values, sigmas, table)
        nominal = fit_values[0][table]
        gradient = np.array([slopes[device] for device in sigmas])
        linear = (nominal + shifts @ gradient) * 1e12
        simulated = np.array([values[table] for values in sample_values]) * 1e12
        sigma_lin = float(np.sqrt(np.sum((gradient * np.array(list(sigmas.values()))) ** 2))) * 1e12
        intervals = stats.bootstrap_intervals(simulated, linear, sigma_lin, int(montecarlo["bootstrap_resamples"]),
                                              int(montecarlo["bootstrap_seed"]))
        rows.append({
            "cell": cell.name, "pin": arc.output, "related_pin": arc.related, "timing_type": arc.timing_type,
            "table": table, "point": point["name"], "slew_ps": slew, "load_ff": load, "samples": samples,
            "seed": montecarlo["seed"], "nominal_ps": nominal * 1e12, "sigma_lin_ps": sigma_lin,
            "mc_sigma_ps": stats.plain_sigma(simulated),
            "mc_low_ps": intervals["plain"][0], "mc_high_ps": intervals["plain"][1],
            "cv_sigma_ps": stats.control_variate_sigma(simulated, linear, sigma_lin),
            "cv_low_ps": intervals["control_variate"][0], "cv_high_ps": intervals["control_variate"][1],
        })
    return rows


VALUE_FIELDS = ["cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ps", "load_ff", "fresh_ps",
                "runs"]


def constraint_arc(cell, timing_type, table, pin=None):
    """The arc of a table named by its timing type, or by its check (setup, hold) for any clock edge, on
    `pin` or on the first constrained pin; the last item is the pin's level on the clock edge."""
    for arc_pin, kind, check, levels in getattr(cell.kind, "constraint_arcs", []):
        if timing_type in (kind, check) and table in levels and pin in (None, arc_pin):
            return arc_pin, kind, check, levels[table]
    raise MonteCarloError(f"{cell.name} has no {timing_type} {table}{'' if pin is None else ' on ' + pin}")


def variant_points(cell, check, pin, level, data_slew, clock_slew, load):
    return [constraint_point(check, captured, data_slew, clock_slew, load, pin, side, level)
            for side, captured in cell.kind.variants(pin, level)]


def predicted_bracket(library, cell, pin, timing_type, table, data_slew, clock_slew):
    """A bracket around the library's own value, widened by the search where it misses."""
    key = (cell.name, pin, cell.clock, timing_type, table)
    if key not in library:
        raise MonteCarloError(f"the library of {cell.name} has no {timing_type} {table} on {pin}")
    entry = library[key]
    value = stats.bilinear(entry["index_1"], entry["index_2"], entry["values"], data_slew, clock_slew)
    return value - 4.0, value + 4.0


def unseen_points(setup, cell, library, timing_type, table, point, pin=None):
    """The points of a table at an unseen point, one a side state that the table's pin is judged under."""
    pin, timing_type, check, level = constraint_arc(cell, timing_type, table, pin)
    data_slew, clock_slew = float(point["data_slew_ps"]), float(point["clock_slew_ps"])
    load = float(setup.config["characterisation"]["constraint_load_ff"])
    where = variant_points(cell, check, pin, level, data_slew, clock_slew, load)
    return pin, timing_type, where, predicted_bracket(library, cell, pin, timing_type, table, data_slew, clock_slew)


def unseen_point(setup, cell, library, timing_type, table, point):
    pin, timing_type, where, bracket = unseen_points(setup, cell, library, timing_type, table, point)
    if len(where) != 1:
        raise MonteCarloError(f"{cell.name} {pin} {timing_type} {table} is judged under {len(where)} side states, "
                              "and a Monte Carlo or screening check takes a table of one")
    return pin, timing_type, where[0], bracket


def constraint_point_results(setup, cell, library, timing_type, table, point, samples):
    montecarlo = setup.config["montecarlo"]
    pin, timing_type, where, bracket = unseen_point(setup, cell, library, timing_type, table, point)
    data_slew, clock_slew = where.data_slew_ps, where.clock_slew_ps
    solved = probes.solve_point(setup, cell, where, bracket)
    nominal = solved["offset"]
    verdicts = probes.verdict_judged(cell.kind, where)

    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    label = f"{cell.name}/{pin}/{timing_type}/{table}/{point['name']}"
    shifts = stats.draws(montecarlo["seed"], label, samples, sigmas)
    gradient = np.array([solved["sensitivities"][device] for device in sigmas])
    linear = nominal + shifts @ gradient

    def sample(number):
        values = dict(zip(sigmas, shifts[number]))
        reference = probes.references(setup, cell, where, [values])[0]
        evaluate = probes.evaluator(setup, cell, where, values, reference)
        if verdicts:
            return sample_from_bracket(evaluate, solved["bracket"], f"{label} sample {number}")
        screening = evaluate([nominal])[0]
        offset, _ = constraint.resolve(evaluate, nominal, screening, float(linear[number] - nominal),
                                       solved["slope"])
        return offset

    show = progress_line(f"{label} Monte Carlo")
    simulated = np.zeros(samples)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2 * setup.runner.workers) as pool:
        futures = {pool.submit(sample, number): number for number in range(samples)}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            simulated[futures[future]] = future.result()
            show(done, samples)

    sigma_lin = solved["sigma"]
    intervals = stats.bootstrap_intervals(simulated, linear, sigma_lin, int(montecarlo["bootstrap_resamples"]),
                                          int(montecarlo["bootstrap_seed"]))
    return [{
        "cell": cell.name, "pin": pin, "related_pin": cell.clock, "timing_type": timing_type, "table": table,
        "point": point["name"], "slew_ps": data_slew, "load_ff": clock_slew, "samples": samples,
        "seed": montecarlo["seed"], "nominal_ps": nominal, "sigma_lin_ps": sigma_lin,
        "mc_sigma_ps": stats.plain_sigma(simulated),
        "mc_low_ps": intervals["plain"][0], "mc_high_ps": intervals["plain"][1],
        "cv_sigma_ps": stats.control_variate_sigma(simulated, linear, sigma_lin),
        "cv_low_ps": intervals["control_variate"][0], "cv_high_ps": intervals["control_variate"][1],
    }]


# a sample moves by up to several sigma of the table, so its search may double eleven times (204.75 ps)
# where one device's side doubles nine (51.15 ps)
SAMPLE_DOUBLINGS = 11


def sample_from_bracket(evaluate, bracket, name):
    failing, passing = bracket
    at_failing, at_passing = evaluate([failing, passing])
    try:
        offset, _ = constraint.from_bracket(evaluate, at_failing, at_passing, doublings=SAMPLE_DOUBLINGS)
    except constraint.ConstraintError as error:
        raise MonteCarloError(f"{name}: {error}") from error
    return offset


def constraint_values(setup, cell, library, point):
    """A fresh search at an unseen point for every constraint table of the cell."""
    jobs = []
    for pin, timing_type, _, levels in cell.kind.constraint_arcs:
        for table in levels:
            found, kind, where, bracket = unseen_points(setup, cell, library, timing_type, table, point, pin)
            jobs += [(table, found, kind, variant, bracket) for variant in where]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        solved = list(pool.map(lambda job: probes.solve_point(setup, cell, job[3], job[4], with_sigma=False), jobs))

    # a pin judged under several side states takes the greatest, as its table does
    rows = {}
    for (table, pin, timing_type, where, _), result in zip(jobs, solved):
        key = (pin, timing_type, table)
        if key in rows and rows[key]["fresh_ps"] >= result["offset"]:
            rows[key]["runs"] += result["runs"]
            continue
        runs = rows[key]["runs"] if key in rows else 0
        rows[key] = {"cell": cell.name, "pin": pin, "related_pin": cell.clock, "timing_type": timing_type,
                     "table": table, "point": point["name"], "slew_ps": where.data_slew_ps,
                     "load_ff": where.clock_slew_ps, "fresh_ps": result["offset"], "runs": runs + result["runs"]}
    return list(rows.values())


SCREENING_FIELDS = ["cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ps", "load_ff",
                    "screened_sigma_ps", "screened_devices", "screened_runs", "full_sigma_ps", "full_devices",
                    "full_runs"]


def screening_check(setup, cell, library, timing_type, table, point):
    """The screened sigma against a re-solve of every device at a point away from the screening points."""
    pin, timing_type, where, bracket = unseen_point(setup, cell, library, timing_type, table, point)
    data_slew, clock_slew = where.data_slew_ps, where.clock_slew_ps
    screened = probes.solve_point(setup, cell, where, bracket)
    full = probes.solve_point(setup, cell, where, bracket, cut=0.0)
    return [{"cell": cell.name, "pin": pin, "related_pin": cell.clock, "timing_type": timing_type, "table": table,
             "point": point["name"], "slew_ps": data_slew, "load_ff": clock_slew,
             "screened_sigma_ps": screened["sigma"], "screened_devices": len(screened["strong"]),
             "screened_runs": screened["runs"], "full_sigma_ps": full["sigma"], "full_devices": len(full["strong"]),
             "full_runs": full["runs"]}]


HISTORY_FIELDS = ["cell", "pin", "timing_type", "table", "point", "data_slew_ps", "clock_slew_ps", "cycles",
                  "deck_offset_ps", "deck_sigma_ps", "deck_runs", "more_offset_ps", "more_sigma_ps", "more_runs"]


def history_check(setup, cell, timing_type, table, point):
    """A table point solved with its screened sigma after the deck's prior clock cycles and after one more."""
    if not hasattr(cell.kind, "prior_cycles"):
        raise MonteCarloError(f"{cell.name}: {cell.kind.name} writes its own clocked history and has no prior "
                              "cycle count to compare")
    load = float(setup.config["characterisation"]["constraint_load_ff"])
    data_slew, clock_slew = float(point["data_slew_ps"]), float(point["clock_slew_ps"])
    pins = [arc_pin for arc_pin, kind, check, levels in cell.kind.constraint_arcs
            if timing_type in (kind, check) and table in levels]
    if not pins:
        raise MonteCarloError(f"{cell.name} has no {timing_type} {table}")

    def solve(arc_pin, cycles):
        pin, kind_name, check, level = constraint_arc(cell, timing_type, table, arc_pin)
        where = variant_points(cell, check, pin, level, data_slew, clock_slew, load)
        if len(where) != 1:
            raise MonteCarloError(f"{cell.name} {pin} {kind_name} {table} is judged under {len(where)} side states")
        kind = copy.copy(cell.kind)
        kind.prior_cycles = cycles
        solved = probes.solve_point(setup, dataclasses.replace(cell, kind=kind), where[0], FIRST_BRACKET[check])
        return kind_name, solved

    # both histories of every pin at once
    deck_cycles = cell.kind.prior_cycles
    histories = ((deck_cycles, "deck"), (deck_cycles + 1, "more"))
    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=2 * len(pins)) as pool:
        jobs = {(arc_pin, cycles): pool.submit(solve, arc_pin, cycles) for arc_pin in pins for cycles, _ in histories}
        for arc_pin in pins:
            row = {"cell": cell.name, "pin": arc_pin, "table": table, "point": point["name"],
                   "data_slew_ps": data_slew, "clock_slew_ps": clock_slew, "cycles": deck_cycles}
            for cycles, name in histories:
                kind_name, solved = jobs[(arc_pin, cycles)].result()
                row.update({"timing_type": kind_name, f"{name}_offset_ps": solved["offset"],
                            f"{name}_sigma_ps": solved["sigma"], f"{name}_runs": solved["runs"]})
            rows.append({field: row[field] for field in HISTORY_FIELDS})
    return rows


def selected_constraint_points(config, names):
    entries = config["montecarlo"].get("constraint_point", [])
    if any("name" not in entry for entry in entries):
        raise MonteCarloError("a [[montecarlo.constraint_point]] entry has no name")
    points = {entry["name"]: entry for entry in entries}
    unknown = [n for n in names if n not in points]
    if unknown:
        raise MonteCarloError(f"unknown constraint point {unknown}; config has {sorted(points)}")
    for name in names:
        for key in ("data_slew_ps", "clock_slew_ps"):
            if key not in points[name]:
                raise MonteCarloError(f"constraint point {name} has no {key}")
    return [points[n] for n in names]


def selected_points(config, names):
    points = config["montecarlo"].get("point", [])
    if not points:
        raise MonteCarloError("config has no [[montecarlo.point]] entries")
    for point in points:
        for key in ("name", "slew_ps", "load_ff"):
            if key not in point:
                raise MonteCarloError(f"a [[montecarlo.point]] entry has no {key}: {point}")
    known = {p["name"]: p for p in points}
    unknown = [n for n in names if n not in known]
    if unknown:
        raise MonteCarloError(f"unknown Monte Carlo point {unknown}; config has {sorted(known)}")
    return [known[n] for n in names]


def write_results(path, rows, fields=FIELDS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def run(args):
    setup = Setup(configmod.chosen_path(args), args.build, args.workers)
    if args.kind != "delay":
        return run_constraints(setup, args)
    points = selected_points(setup.config, args.points)
    samples = args.samples or int(setup.config["montecarlo"]["samples"])
    if samples < 10:
        raise MonteCarloError(f"{samples} samples are too few for a sigma")
    entries = cellmod.listed_entries(args.cells, args.only)
    rows = []
    started, wall = child_cpu(), time.time()
    for entry in entries:
        cell = setup.cell(entry)
        arcs = [arc for arc in cell.arcs if not args.arcs or arc.name in args.arcs]
        for arc in arcs:
            for point in points:
                rows += point_results(setup, cell, arc, point, samples)
    write_results(args.out, rows)
    print(f"wrote {args.out}: {len(rows)} rows, {setup.runner.counts['simulated']} runs simulated and "
          f"{setup.runner.counts['cached']} from the cache, {setup.runner.counts['shared']} shared with a concurrent "
          f"search, {child_cpu() - started:.0f} s ngspice CPU, "
          f"{time.time() - wall:.0f} s wall")


def run_constraints(setup, args):
    points = selected_constraint_points(setup.config, args.points)
    samples = args.samples or int(setup.config["montecarlo"]["constraint_samples"])
    if args.kind == "constraint" and samples < 10:
        raise MonteCarloError(f"{samples} samples are too few for a sigma")
    if not args.lib and args.kind != "history":
        raise MonteCarloError("constraint runs need --lib, the folders whose CELL.lib predicts the search bracket")
    entries = cellmod.listed_entries(args.cells, args.only)
    entries = [entry for entry in entries if getattr(cellmod.CLASSES[entry[1]], "constraint_arcs", None)]
    if not entries:
        raise MonteCarloError("none of the listed cells has constraint arcs")
    tables = [item.split(":") for item in args.tables or []]
    if any(len(item) != 2 for item in tables):
        raise MonteCarloError(f"--tables takes TIMING_TYPE:TABLE, got {args.tables}")
    if args.kind != "value" and not tables:
        raise MonteCarloError(f"a {args.kind} run needs --tables")

    rows = []
    started, wall = child_cpu(), time.time()
    for entry in entries:
        cell = setup.cell(entry)
        library = None if args.kind == "history" else liberty.read_tables(liberty.library_file(cell.name, args.lib))
        for point in points:
            if args.kind == "value":
                rows += constraint_values(setup, cell, library, point)
            elif args.kind == "screening":
                for timing_type, table in tables:
                    rows += screening_check(setup, cell, library, timing_type, table, point)
            elif args.kind == "history":
                for timing_type, table in tables:
                    rows += history_check(setup, cell, timing_type, table, point)
            else:
                for timing_type, table in tables:
                    rows += constraint_point_results(setup, cell, library, timing_type, table, point, samples)
    fields = {"value": VALUE_FIELDS, "screening": SCREENING_FIELDS, "history": HISTORY_FIELDS,
              "constraint": FIELDS}[args.kind]
    write_results(args.out, rows, fields)
    print(f"wrote {args.out}: {len(rows)} rows, {setup.runner.counts['simulated']} runs simulated and "
          f"{setup.runner.counts['cached']} from the cache, {setup.runner.counts['shared']} shared with a concurrent "
          f"search, {child_cpu() - started:.0f} s ngspice CPU, "
          f"{time.time() - wall:.0f} s wall")


def register(subparsers):
    parser = subparsers.add_parser("mc", help="Monte Carlo at unseen table points")
    parser.add_argument("--cells", nargs="+", required=True, help="cell list files")
    parser.add_argument("--only", nargs="+", help="only these cells of the lists")
    parser.add_argument("--arcs", nargs="+", help="only these arcs, named RELATED_OUTPUT")
    parser.add_argument("--points", nargs="+", default=["middle"], help="point names from the configuration")
    parser.add_argument("--samples", type=int, help="samples a point (default: the configuration's)")
    configmod.add_option(parser)
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", required=True, help="CSV of the results")
    parser.add_argument("--kind", choices=["delay", "constraint", "value", "screening", "history"], default="delay",
                        help="delay and transition sigma, constraint sigma, constraint values by a fresh search, "
                        "the screened constraint sigma against a re-solve of every device, or a clock gate's "
                        "constraint after its deck's prior clock cycles against one more")
    parser.add_argument("--tables", nargs="+",
                        help="constraint tables as TIMING_TYPE:TABLE, or CHECK:TABLE with setup or hold for any edge")
    parser.add_argument("--lib", nargs="+", help="folders searched in order for CELL.lib (constraint kinds)")
    parser.set_defaults(func=run)
