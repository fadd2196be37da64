import tomllib
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT

SIZES = ROOT / "cells" / "sizes.toml"
NETWORKS = ("latch", "pull_x_n", "pull_x")
KEYS = NETWORKS + ("pull_down",)
MARK = "# written by the sizing study, ecrl/sizing.py; widths in um at L 0.15, each device as equal fingers"


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Fingers:
    count: int
    width: float

    @property
    def total(self):
        return round(self.count * self.width, 6)

    def __str__(self):
        return f"{self.count} x {self.width:g} um" if self.count > 1 else f"{self.width:g} um"


def fingers(value, where="width"):
    """a device as fingers, from {fingers = N, width = W}"""
    if not isinstance(value, dict) or set(value) != {"fingers", "width"}:
        raise SizeError(f"{where} must read {{ fingers = N, width = W }}, not {value!r}")
    count, width = value["fingers"], value["width"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SizeError(f"{where}: fingers must be a positive whole number, not {count!r}")
    if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
        raise SizeError(f"{where}: width must be a positive width in um, not {width!r}")
    return Fingers(count, float(width))


def load(path=SIZES):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{path}: {error}") from error
    found = {}
    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise SizeError(f"{path}: {name} is not a table")
        for key in KEYS:
            if key not in entry:
                raise SizeError(f"{path}: {name} has no {key}")
        unknown = sorted(set(entry) - set(KEYS))
        if unknown:
            raise SizeError(f"{path}: {name} has unknown keys {', '.join(unknown)}")
        found[name] = {key: fingers(entry[key], f"{path}: {name}.{key}") for key in NETWORKS}
        found[name]["pull_down"] = entry["pull_down"]
    return found


def of(name, path=SIZES):
    table = load(path)
    if name not in table:
        raise SizeError(f"{path}: no widths for {name}")
    return table[name]


def text(table):
    """the sizes table as written, cells in the order given"""
    lines = [MARK]
    for name, entry in table.items():
        lines += ["", f"[{name}]", f'pull_down = "{entry["pull_down"]}"']
        for key in NETWORKS:
            device = entry[key]
            lines.append(f"{key} = {{ fingers = {device.count}, width = {device.width:.2f} }}")
    return "\n".join(lines) + "\n"
