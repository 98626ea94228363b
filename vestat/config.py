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


def load(path="config/local.toml"):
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
