from vestat import cells as cellmod
from vestat import config as configmod
from vestat import liberty
from vestat.char import CharError, Setup, arc_energy, rewrite_folders, run_label


def new_tables(setup, cell, path):
    """The internal power of every arc of `cell` at the grid points of the tables in `path`."""
    tables = liberty.read_power(path)
    wanted = {(arc.output, arc.related) for arc in cell.arcs}
    found = {(pin, related) for name, pin, related, _ in tables if name == cell.name}
    if found != wanted:
        def named(pairs):
            return ", ".join(sorted(f"{related} to {output}" for output, related in pairs)) or "nothing"
        raise CharError(f"{path}: the internal_power groups of {cell.name} relate {named(found)}, where its arcs are "
                        f"{named(wanted)}")
    powers = {}
    for arc in cell.arcs:
        rise, fall = (tables.get((cell.name, arc.output, arc.related, name)) for name in liberty.POWER_TABLES)
        if rise is None or fall is None or rise["index_1"] != fall["index_1"] or rise["index_2"] != fall["index_2"]:
            raise CharError(f"{path}: {cell.name} {arc.output} related to {arc.related} lacks a rise_power and "
                            "fall_power on one grid")
        powers[(arc.output, arc.related)] = arc_energy(setup, cell, arc, rise["index_1"], rise["index_2"])
    return powers


def run(args):
    setup = Setup(configmod.chosen_path(args), args.build, args.workers)
    entries = cellmod.listed_entries(args.cells, args.only)
    folders = rewrite_folders(args.rewrite)

    commit, date = run_label()
    note = f"internal power rewritten by vestat power at commit {commit} on {date}"
    for entry in entries:
        cell = None
        for folder in folders:
            path = folder / f"{entry[0]}.lib"
            if not path.is_file():
                continue
            cell = cell or setup.cell(entry)
            powers = new_tables(setup, cell, path)
            liberty.replace_power(path, cell.name, powers, note)
            print(f"{cell.name}: rewrote the internal power of {path}, its other groups as they were", flush=True)


def register(subparsers):
    parser = subparsers.add_parser("power", help="internal power of every arc from its energy runs, rewritten into "
                                   "libraries that hold the cell")
    parser.add_argument("--cells", nargs="+", required=True, help="cell list files")
    parser.add_argument("--only", nargs="+", help="only these cells of the lists")
    configmod.add_option(parser)
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: nproc)")
    parser.add_argument("--rewrite", nargs="+", required=True,
                        help="folders whose CELL.lib of a listed cell gets the new internal power, its other groups "
                        "as they were")
    parser.set_defaults(func=run)
