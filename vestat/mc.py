import csv
import time
import zlib
from pathlib import Path

import numpy as np

from vestat import cells as cellmod
from vestat import decks, stats
from vestat.char import TABLES, Setup, child_cpu, progress_line
from vestat.errors import VestatError
from vestat.sensitivity import device_sigmas, point_decks, point_label, sensitivities

FIELDS = ["cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ps", "load_ff", "samples", "seed",
          "nominal_ps", "sigma_lin_ps", "mc_sigma_ps", "mc_low_ps", "mc_high_ps", "cv_sigma_ps", "cv_low_ps",
          "cv_high_ps"]


class MonteCarloError(VestatError):
    pass


def sample_seed(base, label):
    return np.random.SeedSequence([int(base), zlib.crc32(label.encode())])


def draws(base_seed, label, samples, sigmas):
    generator = np.random.Generator(np.random.PCG64(sample_seed(base_seed, label)))
    normal = generator.standard_normal((samples, len(sigmas)))
    return normal * np.array(list(sigmas.values()))


def point_results(setup, cell, arc, point, samples):
    montecarlo = setup.config["montecarlo"]
    slew, load = float(point["slew_ps"]), float(point["load_ff"])
    sigmas = device_sigmas(cell, setup.sigma_one_fin)
    stimulus = cell.kind.edge(cell, arc, setup.levels, slew, load)
    label = point_label(cell, arc, slew, load)
    shifts = draws(montecarlo["seed"], label, samples, sigmas)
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


def write_results(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def run(args):
    setup = Setup(args.config, args.build, args.workers)
    points = selected_points(setup.config, args.points)
    samples = args.samples or int(setup.config["montecarlo"]["samples"])
    if samples < 10:
        raise MonteCarloError(f"{samples} samples are too few for a sigma")
    entries = [entry for path in args.cells for entry in cellmod.read_cell_list(path)]
    if args.only:
        entries = [entry for entry in entries if entry[0] in args.only]
        if not entries:
            raise MonteCarloError(f"none of {args.only} is in the cell lists")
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
          f"{setup.runner.counts['cached']} from the cache, {child_cpu() - started:.0f} s ngspice CPU, "
          f"{time.time() - wall:.0f} s wall")


def register(subparsers):
    parser = subparsers.add_parser("mc", help="Monte Carlo at unseen table points")
    parser.add_argument("--cells", nargs="+", required=True, help="cell list files")
    parser.add_argument("--only", nargs="+", help="only these cells of the lists")
    parser.add_argument("--arcs", nargs="+", help="only these arcs, named RELATED_OUTPUT")
    parser.add_argument("--points", nargs="+", default=["middle"], help="point names from the configuration")
    parser.add_argument("--samples", type=int, help="samples a point (default: the configuration's)")
    parser.add_argument("--config", default="config/local.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", required=True, help="CSV of the results")
    parser.set_defaults(func=run)
