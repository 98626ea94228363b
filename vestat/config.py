import os
import tomllib
from pathlib import Path

from vestat.errors import VestatError


class ConfigError(VestatError):
    pass


def expand(path):
    text = os.path.expandvars(str(path))
    if "$" in text:
        raise ConfigError(f"{path}: an environment variable in it is not set")
    return Path(text)


DEFAULT_PATH = "config/local.toml"


def add_option(parser):
    parser.add_argument("--vth-sigma", metavar="FILE",
                        help=f"the configuration that states the threshold sigma and the kit (default: {DEFAULT_PATH})")
    parser.add_argument("--config", metavar="FILE", help="the same file as --vth-sigma, by its older name")


def chosen_path(args):
    given = [path for path in (args.vth_sigma, args.config) if path is not None]
    if len(given) == 2 and Path(given[0]).resolve() != Path(given[1]).resolve():
        raise ConfigError(f"--vth-sigma {args.vth_sigma} and --config {args.config} name different files; "
                          "give the configuration once")
    return given[0] if given else DEFAULT_PATH


def load(path=DEFAULT_PATH):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such configuration file")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None
    for section in ("kit", "variation", "simulation", "montecarlo"):
        if section not in config:
            raise ConfigError(f"{path}: section [{section}] is missing")
    config["kit"] = {key: (expand(value) if key != "library" else value) for key, value in config["kit"].items()}
    return config
