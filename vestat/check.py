import csv
import hashlib
import json
import math
from pathlib import Path

from vestat import liberty, stats
from vestat.char import run_label
from vestat.config import load
from vestat.errors import VestatError

RESULT_FIELDS = ["cell", "pin", "related_pin", "timing_type", "table", "point", "slew_ps", "load_ff", "samples",
                 "cv_sigma_ps"]
CHECK_FIELDS = ["library_sigma_ps", "error_ps", "error_pct", "limit_ps", "passed", "tables_sha256"]


class CheckError(VestatError):
    pass


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such Monte Carlo result file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [f for f in RESULT_FIELDS if f not in (reader.fieldnames or [])]
        if missing:
            raise CheckError(f"{path}: columns {missing} are missing")
        rows = list(reader)
    if not rows:
        raise CheckError(f"{path}: no result rows")
    for number, row in enumerate(rows, 2):
        for key in ("slew_ps", "load_ff", "cv_sigma_ps"):
            try:
                value = float(row[key])
            except (TypeError, ValueError):
                raise CheckError(f"{path}:{number}: {key} is {row[key]!r}, not a number") from None
            if not math.isfinite(value):
                raise CheckError(f"{path}:{number}: {key} is {value}")
            row[key] = value
    return rows


def library_file(cell, folders):
    for folder in folders:
        path = Path(folder) / f"{cell}.lib"
        if path.is_file():
            return path
    raise CheckError(f"no library file for {cell} in {', '.join(str(f) for f in folders)}")


def sigma_digest(tables, cell):
    entries = []
    for key in sorted(k for k in tables if k[0] == cell and k[4].startswith("ocv_sigma_")):
        table = tables[key]
        entries.append([list(key), [f"{v:.6g}" for v in table["index_1"]], [f"{v:.6g}" for v in table["index_2"]],
                        [[f"{v:.6g}" for v in row] for row in table["values"]]])
    if not entries:
        raise CheckError(f"{cell}: the library has no sigma tables")
    return hashlib.sha256(json.dumps(entries).encode()).hexdigest()


def check_sigma(rows, folders, bound_pct, bound_ps):
    loaded = {}
    checked = []
    for row in rows:
        cell = row["cell"]
        if cell not in loaded:
            tables = liberty.read_tables(library_file(cell, folders))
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
        bound = stats.within_bound(library_sigma, row["cv_sigma_ps"], bound_pct, bound_ps)
        checked.append({**row, "library_sigma_ps": library_sigma, "error_ps": bound["error_ps"],
                        "error_pct": bound["error_pct"], "limit_ps": bound["limit_ps"],
                        "passed": bound["passed"], "tables_sha256": digest})
    return checked


def print_table(rows):
    print(f"{'cell':22} {'arc':8} {'table':16} {'point':7} {'library':>8} {'cv mc':>8} {'error':>7} {'limit':>6}")
    for row in rows:
        verdict = "" if row["passed"] else "  MISS"
        print(f"{row['cell']:22} {row['related_pin'] + '>' + row['pin']:8} {row['table']:16} {row['point']:7} "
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
            f"| {row['cell']} | {row['related_pin']} to {row['pin']} | {row['table']} | {row['point']} | "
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
        rows += check_sigma(read_results(path), args.lib, float(montecarlo["bound_pct"]), float(montecarlo["bound_ps"]))
    print_table(rows)
    if args.out:
        write_checked(args.out, rows)
    if args.report:
        command = f"vestat check sigma --results {' '.join(args.results)} --lib {' '.join(args.lib)}"
        write_report(args.report, rows, config, command)
    misses = [row for row in rows if not row["passed"]]
    if misses:
        worst = stats.worst(misses, "error_ps")
        raise CheckError(f"{len(misses)} of {len(rows)} sigma figures miss their bound; the worst is "
                         f"{worst['cell']} {worst['related_pin']} to {worst['pin']} {worst['table']} at "
                         f"{worst['point']}, {worst['error_ps']:+.3f} ps against a limit of {worst['limit_ps']:.3f} ps")
    print(f"all {len(rows)} sigma figures within their bound")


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
