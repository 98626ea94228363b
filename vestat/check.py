import csv
import hashlib
import json
import math
from pathlib import Path

from vestat import liberty, pathstats, stats
from vestat.char import run_label
from vestat.config import load
from vestat.errors import VestatError

RESULT_FIELDS = ["cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ps", "load_ff", "samples",
                 "cv_sigma_ps"]
CHECK_FIELDS = ["library_sigma_ps", "error_ps", "error_pct", "limit_ps", "passed", "tables_sha256"]


class CheckError(VestatError):
    pass


def read_rows(path, fields, numbers, what, rows_what=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such {what} file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [f for f in fields if f not in (reader.fieldnames or [])]
        if missing:
            raise CheckError(f"{path}: columns {missing} are missing")
        rows = list(reader)
    if not rows:
        raise CheckError(f"{path}: no {rows_what or what} rows")
    for number, row in enumerate(rows, 2):
        for key in numbers:
            try:
                value = float(row[key])
            except (TypeError, ValueError):
                raise CheckError(f"{path}:{number}: {key} is {row[key]!r}, not a number") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}:{number}: {key} is {value}")
            row[key] = value
    return rows


def read_results(path):
    return read_rows(path, RESULT_FIELDS, ("slew_ps", "load_ff", "cv_sigma_ps"), "Monte Carlo result", "result")


def settle(rows, key, figures, missed, met, describe):
    misses = [row for row in rows if not row["passed"]]
    if misses:
        worst = stats.worst(misses, key)
        raise CheckError(f"{len(misses)} of {len(rows)} {figures} {missed}; the worst is {describe(worst)}")
    print(f"all {len(rows)} {figures} {met}")


def sigma_digest(tables, cell):
    entries = []
    for key in sorted(k for k in tables if k[0] == cell and k[4].startswith("ocv_sigma_")):
        table = tables[key]
        entries.append([list(key), [f"{v:.6g}" for v in table["index_1"]], [f"{v:.6g}" for v in table["index_2"]],
                        [[f"{v:.6g}" for v in row] for row in table["values"]]])
    if not entries:
        raise CheckError(f"{cell}: the library has no sigma tables")
    return hashlib.sha256(json.dumps(entries).encode()).hexdigest()


CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


def check_sigma(rows, folders, bound_pct, bound_ps, constraint_bound_ps=None):
    loaded = {}
    checked = []
    for row in rows:
        cell = row["cell"]
        if cell not in loaded:
            tables = liberty.read_tables(liberty.library_file(cell, folders))
            loaded[cell] = (tables, sigma_digest(tables, cell))
        tables, digest = loaded[cell]
        key = (cell, row["pin"], row["related_pin"], row["timing_type"], f"ocv_sigma_{row['table']}")
        if key not in tables:
            raise CheckError(f"{cell}: the library has no {key[4]} for {row['related_pin']} to {row['pin']}")
        table = tables[key]
        library_sigma = stats.bilinear(table["index_1"], table["index_2"], table["values"],
                                       row["slew_ps"], row["load_ff"])
        recorded = row.get("tables_sha256")
        if recorded and recorded != digest:
            raise CheckError(f"{cell}: its sigma tables changed since these Monte Carlo results were recorded; "
                             "run the Monte Carlo again")
        if row["timing_type"] in CONSTRAINT_TYPES:
            if constraint_bound_ps is None:
                raise CheckError(f"{cell}: a constraint row needs the constraint sigma bound")
            bound = stats.within_bound(library_sigma, row["cv_sigma_ps"], 0.0, constraint_bound_ps)
        else:
            bound = stats.within_bound(library_sigma, row["cv_sigma_ps"], bound_pct, bound_ps)
        checked.append({**row, "library_sigma_ps": library_sigma, "error_ps": bound["error_ps"],
                        "error_pct": bound["error_pct"], "limit_ps": bound["limit_ps"],
                        "passed": bound["passed"], "tables_sha256": digest})
    return checked


def print_table(rows):
    print(f"{'cell':22} {'arc':8} {'table':30} {'point':7} {'library':>8} {'cv mc':>8} {'error':>7} {'limit':>6}")
    for row in rows:
        verdict = "" if row["passed"] else "  MISS"
        print(f"{row['cell']:22} {row['related_pin'] + '>' + row['pin']:8} {row['timing_type'] + ' ' + row['table']:30} "
              f"{row['point']:7} "
              f"{row['library_sigma_ps']:8.3f} {row['cv_sigma_ps']:8.3f} {row['error_ps']:+7.3f} "
              f"{row['limit_ps']:6.3f}{verdict}")


def write_checked(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = list(rows[0])
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (f"{v:.6g}" if isinstance(v, float) else v) for k, v in row.items()})


REPORT_NUMBERS = ["mc_sigma_ps", "mc_low_ps", "mc_high_ps", "cv_low_ps", "cv_high_ps"]


def report_number(row, key):
    try:
        value = float(row[key])
    except KeyError:
        raise CheckError(f"the results have no {key} column, which the report needs") from None
    except (TypeError, ValueError):
        raise CheckError(f"{row['cell']} {row['table']} {row['point']}: {key} is {row[key]!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{row['cell']} {row['table']} {row['point']}: {key} is {value}")
    return value


def arc_table(row):
    return f"{row['timing_type']} {row['table']}" if row["timing_type"] in CONSTRAINT_TYPES else row["table"]


def write_report(path, rows, config, command):
    montecarlo = config["montecarlo"]
    for row in rows:
        for key in REPORT_NUMBERS:
            row[key] = report_number(row, key)
        if "seed" not in row:
            raise CheckError("the results have no seed column, which the report needs")
    commit, date = run_label()
    seeds = sorted({row["seed"] for row in rows if row.get("seed")})
    samples = sorted({str(row["samples"]) for row in rows})
    lines = [
        "# Sigma at unseen points",
        "",
        f"Written by `{command}` at commit {commit} on {date} from the Monte Carlo results it names. "
        f"Threshold sigma {config['variation']['vth_sigma_one_fin_mv']:g} mV for one fin, divided by sqrt(nfin). "
        f"Sample seed {', '.join(seeds)}, {', '.join(samples)} samples a point, "
        f"{montecarlo['bootstrap_resamples']} bootstrap resamples with seed {montecarlo['bootstrap_seed']}. "
        f"Bound {montecarlo['bound_pct']:g}% of the control-variate reference or {montecarlo['bound_ps']:g} ps, "
        "whichever is larger. Times in ps, intervals at 95%.",
        "",
        "| Cell | Arc | Table | Point | Library | MC | MC interval | CV | CV interval | Error | Limit | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(
            f"| {row['cell']} | {row['related_pin']} to {row['pin']} | {arc_table(row)} | {row['point']} | "
            f"{row['library_sigma_ps']:.3f} | {row['mc_sigma_ps']:.3f} | "
            f"{row['mc_low_ps']:.3f} to {row['mc_high_ps']:.3f} | {row['cv_sigma_ps']:.3f} | "
            f"{row['cv_low_ps']:.3f} to {row['cv_high_ps']:.3f} | {row['error_ps']:+.3f} | "
            f"{row['limit_ps']:.3f} | {'pass' if row['passed'] else 'miss'} |")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def run_sigma(args):
    config = load(args.config)
    montecarlo = config["montecarlo"]
    rows = []
    for path in args.results:
        constraint_bound = montecarlo.get("constraint_bound_ps")
        rows += check_sigma(read_results(path), args.lib, float(montecarlo["bound_pct"]), float(montecarlo["bound_ps"]),
                            None if constraint_bound is None else float(constraint_bound))
    print_table(rows)
    if args.out:
        write_checked(args.out, rows)
    if args.report:
        command = f"vestat check sigma --results {' '.join(args.results)} --lib {' '.join(args.lib)}"
        write_report(args.report, rows, config, command)
    settle(rows, "error_ps", "sigma figures", "miss their bound", "within their bound",
           lambda worst: f"{worst['cell']} {worst['related_pin']} to {worst['pin']} {arc_table(worst)} at "
                         f"{worst['point']}, {worst['error_ps']:+.3f} ps against a limit of {worst['limit_ps']:.3f} ps")


VALUE_FIELDS = ["cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ps", "load_ff", "fresh_ps"]


def read_values(path):
    return read_rows(path, VALUE_FIELDS, ("slew_ps", "load_ff", "fresh_ps"), "constraint value")


def check_values(rows, folders, bound_pct, bound_ps):
    loaded = {}
    checked = []
    for row in rows:
        cell = row["cell"]
        if cell not in loaded:
            loaded[cell] = liberty.read_tables(liberty.library_file(cell, folders))
        key = (cell, row["pin"], row["related_pin"], row["timing_type"], row["table"])
        if key not in loaded[cell]:
            raise CheckError(f"{cell}: the library has no {row['timing_type']} {row['table']} on {row['pin']}")
        table = loaded[cell][key]
        value = stats.bilinear(table["index_1"], table["index_2"], table["values"], row["slew_ps"], row["load_ff"])
        bound = stats.value_within_bound(value, row["fresh_ps"], bound_pct, bound_ps)
        checked.append({**row, "library_ps": value, **bound})
    return checked


def run_constraints(args):
    config = load(args.config)
    montecarlo = config["montecarlo"]
    rows = []
    for path in args.results:
        rows += check_values(read_values(path), args.lib, float(montecarlo["value_bound_pct"]),
                             float(montecarlo["value_bound_ps"]))
    print(f"{'cell':22} {'table':30} {'point':7} {'library':>8} {'fresh':>8} {'error':>7} {'limit':>6}")
    for row in rows:
        verdict = "" if row["passed"] else "  MISS"
        print(f"{row['cell']:22} {row['timing_type'] + ' ' + row['table']:30} {row['point']:7} "
              f"{row['library_ps']:8.3f} {row['fresh_ps']:8.3f} {row['error_ps']:+7.3f} {row['limit_ps']:6.3f}{verdict}")
    if args.out:
        write_checked(args.out, rows)
    settle(rows, "error_ps", "constraint values", "miss their bound", "within their bound",
           lambda worst: f"{worst['cell']} {worst['timing_type']} {worst['table']} at {worst['point']}, "
                         f"{worst['error_ps']:+.3f} ps against a limit of {worst['limit_ps']:.3f} ps")


def grid_value(table, x, y, where):
    """The full table's entry at a grid point; the sample view's point must lie on the grid."""
    try:
        if table["index_2"] is None:
            return float(table["values"][0][table["index_1"].index(x)])
        return float(table["values"][table["index_1"].index(x)][table["index_2"].index(y)])
    except ValueError:
        raise CheckError(f"{where}: the sample point ({x:g}, {y}) is not a point of the full table's grid") from None


def check_sample(view_paths, folders, mean_pct, mean_ps, sigma_pct, sigma_ps):
    checked = []
    for path in view_paths:
        view = liberty.read_tables(path)
        cells = {key[0] for key in view}
        if len(cells) != 1:
            raise CheckError(f"{path}: a sample view holds one cell, not {sorted(cells)}")
        cell = cells.pop()
        full = liberty.read_tables(liberty.library_file(cell, folders))
        for key, table in sorted(view.items()):
            where = f"{cell} {key[2]} to {key[1]} {key[3]} {key[4]}"
            if key not in full:
                raise CheckError(f"{where}: the full library has no such table")
            if len(table["index_1"]) != 1 or table["index_2"] is not None and len(table["index_2"]) != 1:
                raise CheckError(f"{path}: {where} is not a one-point table")
            x = table["index_1"][0]
            y = None if table["index_2"] is None else table["index_2"][0]
            value = float(table["values"][0][0])
            committed = grid_value(full[key], x, y, where)
            sigma = key[4].startswith("ocv_sigma_")
            limit = max((sigma_pct if sigma else mean_pct) / 100 * abs(committed), sigma_ps if sigma else mean_ps)
            checked.append({"where": where, "view": value, "committed": committed, "error": value - committed,
                            "limit": limit, "passed": abs(value - committed) <= limit})
    if not checked:
        raise CheckError("no sample view to check")
    return checked


def run_sample(args):
    sample = load(args.config)["sample"]
    rows = check_sample(args.views, args.lib, float(sample["mean_pct"]), float(sample["mean_ps"]),
                        float(sample["sigma_pct"]), float(sample["sigma_ps"]))
    for row in rows:
        verdict = "" if row["passed"] else "  MISS"
        print(f"{row['where']:58} {row['view']:9.4f} {row['committed']:9.4f} {row['error']:+8.4f} "
              f"{row['limit']:7.4f}{verdict}")
    settle(rows, "error", "sample view entries", "differ from the committed full table",
           "agree with the committed full tables",
           lambda worst: f"{worst['where']}, {worst['error']:+.4f} against {worst['limit']:.4f}")


SCREENING_FIELDS = ["cell", "timing_type", "table", "point", "slew_ps", "load_ff", "screened_sigma_ps",
                    "screened_devices", "screened_runs", "full_sigma_ps", "full_devices", "full_runs"]


def read_screening(path):
    return read_rows(path, SCREENING_FIELDS, SCREENING_FIELDS[4:], "screening result")


def check_screening(rows, bound_pct, bound_ps):
    return [{**row, **stats.value_within_bound(row["screened_sigma_ps"], row["full_sigma_ps"], bound_pct, bound_ps)}
            for row in rows]


def run_screening(args):
    montecarlo = load(args.config)["montecarlo"]
    bound_pct, bound_ps = float(montecarlo["screening_bound_pct"]), float(montecarlo["screening_bound_ps"])
    rows = check_screening(read_screening(args.results), bound_pct, bound_ps)
    commit, date = run_label()
    lines = [
        "# Screened constraint sigma at the check points",
        "",
        f"Written by `vestat check screening --results {args.results}` at commit {commit} on {date}. "
        "Each row solves the point, screens every device and re-solves the strong ones, and "
        "then re-solves every device. The screened sigma must lie within "
        f"{bound_pct:g}% or {bound_ps:g} ps of the full re-solve. Times in ps.",
        "",
        "| Cell | Table | Data slew | Clock slew | Screened | Devices | Runs | Full | Devices | Runs | Error | "
        "Limit | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['timing_type']} {row['table']} | {row['slew_ps']:g} | {row['load_ff']:g} | "
                     f"{row['screened_sigma_ps']:.3f} | {row['screened_devices']:.0f} | {row['screened_runs']:.0f} | "
                     f"{row['full_sigma_ps']:.3f} | {row['full_devices']:.0f} | {row['full_runs']:.0f} | "
                     f"{row['error_ps']:+.3f} | {row['limit_ps']:.3f} | {'pass' if row['passed'] else 'miss'} |")
    print("\n".join(lines[5:]))
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text("\n".join(lines) + "\n")
    settle(rows, "error_ps", "screened sigmas", "miss the full re-solve", "within their bound",
           lambda worst: f"{worst['timing_type']} {worst['table']} at {worst['point']}, {worst['error_ps']:+.3f} ps "
                         f"against a limit of {worst['limit_ps']:.3f} ps")


HISTORY_FIELDS = ["cell", "pin", "timing_type", "table", "point", "data_slew_ps", "clock_slew_ps", "cycles",
                  "deck_offset_ps", "deck_sigma_ps", "deck_runs", "more_offset_ps", "more_sigma_ps", "more_runs"]


def read_history(path):
    return read_rows(path, HISTORY_FIELDS, HISTORY_FIELDS[5:], "prior cycle result")


def check_history(rows, bound_ps, bound_pct):
    """The deck's prior clock cycles against one more: the constraints within the search's resolution
    and the sigmas within a share of the sigma with one more cycle."""
    checked = []
    for row in rows:
        offset_error = row["deck_offset_ps"] - row["more_offset_ps"]
        sigma_error = row["deck_sigma_ps"] - row["more_sigma_ps"]
        sigma_limit = bound_pct / 100 * abs(row["more_sigma_ps"])
        checked.append({**row, "offset_error_ps": offset_error, "sigma_error_ps": sigma_error,
                        "sigma_limit_ps": sigma_limit,
                        "passed": abs(offset_error) <= bound_ps and abs(sigma_error) <= sigma_limit})
    return checked


def history_key(row):
    return f"plan:history:{row['cell']}:{row['pin']}:{row['timing_type']}:{row['table']}"


def listed_misses(path):
    """The keys of signoff/pending, where a figure not yet met stands with its reason."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such pending list")
    keys = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0])
    return keys


def run_history(args):
    montecarlo = load(args.config)["montecarlo"]
    for key in ("history_bound_ps", "history_bound_pct"):
        if key not in montecarlo:
            raise CheckError(f"{args.config}: [montecarlo] has no {key}")
    bound_ps, bound_pct = float(montecarlo["history_bound_ps"]), float(montecarlo["history_bound_pct"])
    rows = check_history(read_history(args.results), bound_ps, bound_pct)
    listed = listed_misses(args.pending) if args.pending else set()
    commit, date = run_label()
    lines = [
        "# Constraints after the deck's prior clock cycles and after one more",
        "",
        f"Written by `vestat check history --results {args.results}` at commit {commit} on {date} from the results "
        "of `vestat mc --kind history`, which `make history-report` runs. Each row solves the point and its "
        "screened sigma once with the deck's full clock cycles before the tested edge and once with one more. The "
        f"constraints must agree within {bound_ps:g} ps and the sigmas within {bound_pct:g}% of the sigma with one "
        "more cycle. A miss that stands in `signoff/pending` is marked listed. Times in ps.",
        "",
        "| Cell | Pin | Table | Data slew | Clock slew | Cycles | Constraint | Sigma | Runs | One more | Sigma | "
        "Runs | Error | Sigma error | Limit | Result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        result = "pass" if row["passed"] else ("listed miss" if history_key(row) in listed else "FAIL")
        lines.append(
            f"| {row['cell']} | {row['pin']} | {row['timing_type']} {row['table']} | {row['data_slew_ps']:g} | "
            f"{row['clock_slew_ps']:g} | {row['cycles']:.0f} | {row['deck_offset_ps']:.3f} | "
            f"{row['deck_sigma_ps']:.3f} | {row['deck_runs']:.0f} | {row['more_offset_ps']:.3f} | "
            f"{row['more_sigma_ps']:.3f} | {row['more_runs']:.0f} | {row['offset_error_ps']:+.3f} | "
            f"{row['sigma_error_ps']:+.3f} | {row['sigma_limit_ps']:.3f} | {result} |")
    if args.report:
        Path(args.report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines[6:]))

    # a listed row that passes must leave the list
    stale = [history_key(row) for row in rows if row["passed"] and history_key(row) in listed]
    if stale:
        raise CheckError(f"{', '.join(stale)} passes and must leave the pending list")
    failed = [row for row in rows if not row["passed"] and history_key(row) not in listed]
    if failed:
        raise CheckError(f"{len(failed)} of {len(rows)} points differ with one more prior cycle beyond "
                         f"{bound_ps:g} ps or {bound_pct:g}% of the sigma, and are not listed in the pending list")
    misses = len(rows) - sum(row["passed"] for row in rows)
    print(f"{len(rows) - misses} of {len(rows)} points agree with one more prior cycle"
          + (f", {misses} listed misses" if misses else ""))


PATH_BOUNDS = ("bound_pct", "bound_ps", "mean_pct", "reading_pct")


def run_paths(args):
    config = load(args.config)
    if "paths" not in config:
        raise CheckError(f"{args.config}: section [paths] is missing")
    missing = [key for key in PATH_BOUNDS if key not in config["paths"]]
    if missing:
        raise CheckError(f"{args.config}: [paths] has no {', '.join(missing)}")
    bounds = {key: float(config["paths"][key]) for key in PATH_BOUNDS}
    results = pathstats.read_results(args.results)
    rows = pathstats.check_results(results, **bounds)
    if rows:
        print("\n".join(pathstats.table_lines(rows)))
    for row in rows:
        if row["tool"]:
            print(f"path {row['index']} ({row['startpoint']} to {row['endpoint']}) {row['tool']}")
    for line in pathstats.listed_lines(results, rows):
        print(line)
    found = pathstats.misses(rows) + pathstats.failures(results)
    if found:
        raise CheckError("; ".join(found))
    print(f"all {len(rows)} paths meet the path mean, path sigma, reading and draws checks")


def register(subparsers):
    parser = subparsers.add_parser("check", help="project checks of the written library")
    checks = parser.add_subparsers(dest="check", required=True)
    sigma = checks.add_parser("sigma", help="library sigma against the Monte Carlo reference at unseen points")
    sigma.add_argument("--results", nargs="+", required=True, help="Monte Carlo result CSV files")
    sigma.add_argument("--lib", nargs="+", required=True, help="folders searched in order for CELL.lib")
    sigma.add_argument("--config", default="config/local.toml")
    sigma.add_argument("--out", help="CSV of the checked rows")
    sigma.add_argument("--report", help="Markdown table of the checked rows")
    sigma.set_defaults(func=run_sigma)
    values = checks.add_parser("constraints", help="library constraint values against a fresh search at unseen points")
    values.add_argument("--results", nargs="+", required=True, help="constraint value CSV files")
    values.add_argument("--lib", nargs="+", required=True, help="folders searched in order for CELL.lib")
    values.add_argument("--config", default="config/local.toml")
    values.add_argument("--out", help="CSV of the checked rows")
    values.set_defaults(func=run_constraints)
    sample = checks.add_parser("sample", help="sample views against the committed full tables at the same point")
    sample.add_argument("--views", nargs="+", required=True, help="sample view Liberty files")
    sample.add_argument("--lib", nargs="+", required=True, help="folders searched in order for CELL.lib")
    sample.add_argument("--config", default="config/local.toml")
    sample.set_defaults(func=run_sample)
    screening = checks.add_parser("screening", help="screened constraint sigma against a re-solve of every device")
    screening.add_argument("--results", required=True, help="screening result CSV")
    screening.add_argument("--config", default="config/local.toml")
    screening.add_argument("--report", help="Markdown table of the checked rows")
    screening.set_defaults(func=run_screening)
    history = checks.add_parser("history",
                                help="a clock gate's constraints after its prior clock cycles against one more")
    history.add_argument("--results", required=True, help="prior cycle result CSV")
    history.add_argument("--config", default="config/local.toml")
    history.add_argument("--report", help="Markdown table of the checked rows")
    history.add_argument("--pending", help="the pending list, whose plan:history rows are misses that do not fail")
    history.set_defaults(func=run_history)
    paths = checks.add_parser("paths", help="path mean and sigma against ngspice, from the cached path results")
    paths.add_argument("--results", required=True, help="path results JSON")
    paths.add_argument("--config", default="config/local.toml")
    paths.set_defaults(func=run_paths)
