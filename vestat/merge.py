from pathlib import Path

from vestat import config as configmod
from vestat import kit, liberty
from vestat.char import run_label
from vestat.errors import VestatError


def run(args):
    paths = sorted(Path(p) for p in args.libraries)
    if not paths:
        raise VestatError("no per-cell Liberty files to merge")
    config = configmod.load(args.config)
    header = {**kit.read_header(config["kit"]["header"]), "name": config["kit"]["library"]}
    commit, date = run_label()
    comment = (f"merged by vestat merge at commit {commit} on {date} from "
               + ", ".join(p.name for p in paths) + "; each cell's own comment names the run that wrote it")
    liberty.merge(paths, args.out, header, comment)
    print(f"wrote {args.out} with {len(paths)} cells")


def register(subparsers):
    parser = subparsers.add_parser("merge", help="merge per-cell Liberty files under one header")
    parser.add_argument("libraries", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", default="config/local.toml")
    parser.set_defaults(func=run)
