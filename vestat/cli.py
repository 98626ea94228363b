import argparse
import importlib
import sys

from vestat.errors import VestatError

COMMANDS = ["rss", "char", "mc", "check", "merge", "mapping", "leakage", "paths", "report", "bench", "power"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vestat")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in COMMANDS:
        importlib.import_module(f"vestat.{name}").register(sub)
    args = parser.parse_args(argv)
    try:
        return args.func(args)
    except VestatError as error:
        print(f"vestat {args.command}: {error}", file=sys.stderr)
        sys.exit(1)
