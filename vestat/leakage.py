from pathlib import Path

from vestat import cells as cellmod
from vestat import config as configmod
from vestat import liberty
from vestat.char import Setup, leakage, rewrite_folders, run_label, write_rows


def report_lines(rows, cpu, command, commit, date):
    lines = [
        "# Leakage at each state's DC operating point",
        "",
        f"Written by `{command}` at commit {commit} on {date}. Each state is held at its levels, released to its DC "
        "operating point and simulated once with VSS and once with VDD as ground. The figure is the current that "
        "VDD and the high inputs deliver, read with VDD as ground, times the supply. The current that VSS and the "
        "low inputs return, read with VSS as ground, must agree with it within 1%. Leakage in pW, currents in pA.",
        "",
        "| Cell | State | Route | Leakage | Delivered | Returned | Balance |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['state']} | {row['route']} | {row['leakage_pw']:.2f} | "
                     f"{row['delivered_pa']:.3f} | {row['returned_pa']:.3f} | "
                     f"{(row['delivered_pa'] / row['returned_pa'] - 1) * 100:+.2f}% |")
    lines += ["", "| Cell | States | ngspice CPU (s) |", "|---|---|---|"]
    for name, (count, seconds) in cpu.items():
        lines.append(f"| {name} | {count} | {seconds:.1f} |")
    return lines


def run(args):
    setup = Setup(configmod.chosen_path(args), args.build, args.workers)
    entries = cellmod.listed_entries(args.cells, args.only)
    folders = rewrite_folders(args.rewrite)

    commit, date = run_label()
    note = f"leakage rewritten by vestat leakage at commit {commit} on {date}"
    rows, cpu = [], {}
    for entry in entries:
        cell = setup.cell(entry)
        measured = leakage(setup, cell)
        rows += [{"cell": cell.name, **row} for row in measured["rows"]]
        cpu[cell.name] = (len(measured["rows"]), measured["cpu_s"])
        print(f"{cell.name}: {len(measured['rows'])} states, cell_leakage_power "
              f"{measured['cell_leakage_power']:.2f} pW, {measured['cpu_s']:.1f} s ngspice CPU", flush=True)
        for folder in folders:
            path = folder / f"{cell.name}.lib"
            if path.is_file():
                liberty.replace_leakage(path, cell.name, measured, note)
                print(f"{cell.name}: rewrote the leakage of {path}, its other groups as they were")

    write_rows(Path(args.out), rows)
    if args.report:
        command = " ".join(["vestat leakage --cells", *args.cells] + (["--only", *args.only] if args.only else [])
                           + (["--rewrite", *args.rewrite] if args.rewrite else [])
                           + ["--out", args.out, "--report", args.report])
        Path(args.report).write_text("\n".join(report_lines(rows, cpu, command, commit, date)) + "\n")


def register(subparsers):
    parser = subparsers.add_parser("leakage", help="leakage of every state at its DC operating point")
    parser.add_argument("--cells", nargs="+", required=True, help="cell list files")
    parser.add_argument("--only", nargs="+", help="only these cells of the lists")
    configmod.add_option(parser)
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: nproc)")
    parser.add_argument("--out", required=True, help="CSV of every state")
    parser.add_argument("--report", help="Markdown table of every state")
    parser.add_argument("--rewrite", nargs="+",
                        help="folders whose CELL.lib of a listed cell gets the new leakage, its other groups as "
                        "they were")
    parser.set_defaults(func=run)
