import re
import time
from pathlib import Path

from vestat import config as configmod
from vestat import liberty, netlist, pathdeck, pathstats, sta
from vestat.char import Setup, child_cpu, progress_line
from vestat.errors import VestatError

MERGED = "lib/merged/vestat_asap7_RVT_TT.lib"
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)
WORD = re.compile(r"\b\w+\b")
SETTINGS = ("samples", "seed", "bound_pct", "bound_ps", "mean_pct", "reading_pct")
# a path sigma needs enough samples for its bootstrap interval to mean anything
LEAST_SAMPLES = 20


class PathsError(VestatError):
    pass


def top_module(design):
    design = Path(design)
    if not design.is_file():
        raise PathsError(f"design {design} is missing")
    names = MODULE.findall(design.read_text())
    if len(names) != 1:
        raise PathsError(f"{design}: expected one module, found {len(names)}")
    return names[0]


def design_cells(design, entries):
    words = set(WORD.findall(Path(design).read_text()))
    cells = sorted(name for name in entries if name in words)
    if not cells:
        raise PathsError(f"{design}: no instance of a listed cell")
    return cells


def path_settings(config, where):
    if "paths" not in config:
        raise PathsError(f"{where}: section [paths] is missing")
    missing = [key for key in SETTINGS if key not in config["paths"]]
    if missing:
        raise PathsError(f"{where}: [paths] has no {', '.join(missing)}")
    return config["paths"]


def simulate_path(setup, record, folder, library, cells, samples, seed, label, tables):
    devices = pathstats.path_devices(record, cells, setup.sigma_one_fin)
    keys, shifts = pathstats.path_draws(seed, label, samples, devices)

    # a continuation's deck, which vestat writes where write_path_spice cannot
    if record.get("borrowed"):
        pathdeck.write_chain(record, folder, setup, library)

    # nominal, samples and stage sensitivity runs in one batch
    nominal = pathdeck.path_deck(record, folder, setup, library, {}, f"{label}/nominal")
    sample_decks = [pathdeck.path_deck(record, folder, setup, library, pathstats.sample_shifts(keys, row),
                                       f"{label}/sample{number}") for number, row in enumerate(shifts)]
    stage_decks = [pathstats.stage_decks(setup, cells[stage["cell"]], stage) for stage in record["stages"]]
    batch = [nominal, *sample_decks, *[deck for group in stage_decks for deck in group]]
    results = setup.runner.run(batch, progress=progress_line(f"{label}: {len(record['stages'])} stages"))

    # path delays and stage runs
    nominal_ps = pathdeck.path_delay_ps(record, results[0])
    samples_ps = [pathdeck.path_delay_ps(record, values) for values in results[1:1 + samples]]
    stage_values = []
    position = 1 + samples
    for group in stage_decks:
        stage_values.append(results[position:position + len(group)])
        position += len(group)
    segment = None
    if record.get("borrowed"):
        segment = (pathdeck.segment_delay_ps(record, results[0]),
                   [pathdeck.segment_delay_ps(record, values) for values in results[1:1 + samples]])
    return pathstats.path_entry(record, nominal_ps, samples_ps, seed, label, devices, stage_values, tables, segment)


def run(args):
    setup = Setup(configmod.chosen_path(args), args.build, args.workers)
    settings = path_settings(setup.config, setup.config_path)
    samples = args.samples or int(settings["samples"])
    if samples < LEAST_SAMPLES:
        raise PathsError(f"{samples} samples are too few for a path sigma (at least {LEAST_SAMPLES})")
    if args.top < 1:
        raise PathsError(f"--top {args.top}: ask for at least one path")
    liberty_path = Path(args.lib)
    if not liberty_path.is_file():
        raise PathsError(f"library {liberty_path} is missing")
    sdc = Path(args.sdc)
    if not sdc.is_file():
        raise PathsError(f"constraints {sdc} are missing")
    top = top_module(args.design)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    # flat cells that write_path_spice copies into each path
    library = pathdeck.load_cells([liberty_path])
    names = design_cells(args.design, library.entries)
    cells_netlist = folder / "cells.sp"
    netlist.prepare(setup.config["kit"]["netlist"], names, cells_netlist)
    cells = {name: library.cell(setup, name, str(args.design)) for name in names}

    # timing
    records, not_simulated = sta.time_paths(liberty_path, args.design, top, sdc, args.top, folder, cells_netlist,
                                            setup.config["kit"]["models"])
    tables = liberty.read_tables(liberty_path)

    # simulation, naming a path that fails and going on with the others
    started, wall = child_cpu(), time.time()
    seed = int(settings["seed"])
    entries = []
    failed = []
    for record in records:
        try:
            entries.append(simulate_path(setup, record, folder, library, cells, samples, seed,
                                         f"{top}/path_{record['index']}", tables))
        except VestatError as error:
            failed.append({"index": record["index"], "startpoint": record["startpoint"],
                           "endpoint": record["endpoint"], "reason": str(error)})
            print(f"path {record['index']} ({record['startpoint']} to {record['endpoint']}) failed: {error}")
    montecarlo = setup.config["montecarlo"]
    results_path = folder / "results.json"
    pathstats.write_results(results_path, entries, int(montecarlo["bootstrap_resamples"]),
                            int(montecarlo["bootstrap_seed"]), not_simulated, failed)
    print(f"wrote {results_path}: {len(entries)} paths of {samples} samples, {len(failed)} failed and "
          f"{len(not_simulated)} not simulated, "
          f"{setup.runner.counts['simulated']} runs simulated and {setup.runner.counts['cached']} from the cache, "
          f"{setup.runner.counts['shared']} shared with a concurrent search, "
          f"{child_cpu() - started:.0f} s ngspice CPU, {time.time() - wall:.0f} s wall")

    # comparison
    bounds = {key: float(settings[key]) for key in ("bound_pct", "bound_ps", "mean_pct", "reading_pct")}
    results = pathstats.read_results(results_path)
    rows = pathstats.check_results(results, **bounds)
    if rows:
        print("\n".join(pathstats.table_lines(rows)))
    for row in rows:
        if row["tool"]:
            print(f"path {row['index']} ({row['startpoint']} to {row['endpoint']}) {row['tool']}; "
                  "sign off with vestat's slew-aware sigma")
    for line in pathstats.listed_lines(results, rows):
        print(line)
    found = pathstats.misses(rows) + pathstats.failures(results)
    if found:
        raise PathsError("; ".join(found))


def register(subparsers):
    parser = subparsers.add_parser("paths", help="time a design in OpenSTA, simulate its worst paths in ngspice, "
                                   "and compare path mean and sigma")
    parser.add_argument("--design", required=True, help="gate-level Verilog of one module")
    parser.add_argument("--sdc", required=True, help="constraints, with the clock propagated")
    parser.add_argument("--top", type=int, default=1, help="number of worst paths (default: 1)")
    parser.add_argument("--samples", type=int, help="Monte Carlo samples a path (default: the configuration's)")
    parser.add_argument("--lib", default=MERGED, help=f"merged library (default: {MERGED})")
    parser.add_argument("--out", required=True, help="folder for the path files and results.json")
    configmod.add_option(parser)
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int)
    parser.set_defaults(func=run)
