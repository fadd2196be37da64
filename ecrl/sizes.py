import tomllib
from pathlib import Path

from ecrl import ROOT

SIZES = ROOT / "cells" / "sizes.toml"
KEYS = ("latch", "pull_x_n", "pull_x", "pull_down")


class SizeError(ValueError):
    pass


def load(path=SIZES):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{path}: {error}") from error
    for name, entry in table.items():
        for key in KEYS:
            if key not in entry:
                raise SizeError(f"{path}: {name} has no {key}")
        for key in KEYS[:3]:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SizeError(f"{path}: {name}.{key} must be a positive width in um")
    return table


def of(name, path=SIZES):
    table = load(path)
    if name not in table:
        raise SizeError(f"{path}: no widths for {name}")
    return table[name]
