import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ecrl import rules

COLUMNS = ("instance", "master", "pin", "orientation", "layer", "x_um", "y_um", "on_grid")
ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90")
ON_GRID = {"yes": True, "no": False}

# the mark in layer, x, y and on_grid of the row of a pin that has no access point
NONE = "-"


class PinAccessError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    instance: str
    master: str
    pin: str
    orientation: str
    layer: str | None
    x: float | None
    y: float | None
    on_grid: bool


@dataclass(frozen=True)
class Miss:
    instance: str
    master: str
    pin: str
    count: int


def required_points():
    """distinct on-grid access points that every signal pin needs, from the rule table"""
    try:
        count = rules.load()["pin_grid"]["crossings"]
    except rules.RuleError as error:
        raise PinAccessError(str(error)) from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise PinAccessError(f"pin_grid.crossings reads {count!r}, not a count")
    return count


def _coordinate(text, where, column):
    try:
        value = float(text)
    except ValueError:
        raise PinAccessError(f"{where}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PinAccessError(f"{where}: {column} '{text}' is not a number")
    return value


def _header(line, where):
    fields = line.split("\t")
    if not set(fields) & set(COLUMNS):
        raise PinAccessError(f"{where}: no header, the line reads {line!r}")
    for name in fields:
        if name not in COLUMNS:
            raise PinAccessError(f"{where}: unknown column '{name}'")
        if fields.count(name) > 1:
            raise PinAccessError(f"{where}: column '{name}' given twice")
    for name in COLUMNS:
        if name not in fields:
            raise PinAccessError(f"{where}: no column '{name}'")
    return {name: fields.index(name) for name in COLUMNS}


def _row(fields, index, where):
    values = {name: fields[position] for name, position in index.items()}
    for name in ("instance", "master", "pin", "orientation"):
        if not values[name]:
            raise PinAccessError(f"{where}: no {name} in the row of instance '{values['instance']}'")
    if values["orientation"] not in ORIENTATIONS:
        raise PinAccessError(f"{where}: unknown orientation '{values['orientation']}'")
    naming = (values["instance"], values["master"], values["pin"], values["orientation"])

    # a pin with no access point at all
    point = (values["layer"], values["x_um"], values["y_um"], values["on_grid"])
    if NONE in point:
        if point != (NONE,) * 4:
            raise PinAccessError(f"{where}: a row without an access point must mark layer, x_um, y_um and "
                                 f"on_grid with '{NONE}'")
        return Row(*naming, None, None, None, False)

    if not values["layer"]:
        raise PinAccessError(f"{where}: no layer")
    if values["on_grid"] not in ON_GRID:
        raise PinAccessError(f"{where}: on_grid reads '{values['on_grid']}', not yes or no")
    return Row(*naming, values["layer"], _coordinate(values["x_um"], where, "x_um"),
               _coordinate(values["y_um"], where, "y_um"), ON_GRID[values["on_grid"]])


def read_report(path):
    """rows of flow/access_points.py's report, one for each access point and one for each pin with none"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PinAccessError(f"cannot read {path}: {error}") from None
    index, rows = None, []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"{path.name} line {number}"
        fields = line.split("\t")
        if index is None:
            index = _header(line, where)
            continue
        if len(fields) != len(index):
            raise PinAccessError(f"{where}: {len(fields)} fields where the header has {len(index)}")
        rows.append(_row(fields, index, where))
    if index is None:
        raise PinAccessError(f"{path.name} is empty")
    if not rows:
        raise PinAccessError(f"{path.name} lists no pin")

    # each instance keeps one master and orientation, and a pin with no point lists no point
    instances, pins = {}, {}
    for row in rows:
        placed = instances.setdefault(row.instance, (row.master, row.orientation))
        if placed != (row.master, row.orientation):
            raise PinAccessError(f"{path.name}: instance {row.instance} is given as {' '.join(placed)} and as "
                                 f"{row.master} {row.orientation}")
        pins.setdefault((row.instance, row.pin), set()).add(row.layer is None)
    for (instance, pin), kinds in pins.items():
        if len(kinds) > 1:
            raise PinAccessError(f"{path.name}: pin {pin} of {instance} is listed both with and without access "
                                 "points")
    return rows


def on_grid_counts(rows):
    """distinct on-grid positions of each pin, keyed by instance, master and pin in the report's order"""
    positions = {}
    for row in rows:
        found = positions.setdefault((row.instance, row.master, row.pin), set())
        if row.on_grid:
            found.add((row.x, row.y))
    return {key: len(found) for key, found in positions.items()}


def misses(rows, required=None):
    """pins with fewer distinct on-grid access points than the rule table asks"""
    if required is None:
        required = required_points()
    return [Miss(instance, master, pin, count)
            for (instance, master, pin), count in on_grid_counts(rows).items() if count < required]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.pin_access")
    parser.add_argument("--report", type=Path, required=True, help="access_points.tsv of the routed block")
    arguments = parser.parse_args(argv)
    try:
        rows = read_report(arguments.report)
        required = required_points()
    except PinAccessError as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 1

    counts = on_grid_counts(rows)
    missed = misses(rows, required)
    for miss in missed:
        print(f"{miss.instance} {miss.master} {miss.pin}: {miss.count} on-grid access points")
    instances = len({instance for instance, _, _ in counts})
    print(f"pin access: {len(missed)} of {len(counts)} signal pins on {instances} instances have fewer than "
          f"{required} distinct on-grid access points")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
