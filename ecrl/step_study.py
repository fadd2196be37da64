import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

FIRST_LINE = "<!-- written by the time-step study: python3 -m ecrl.step_study -->"

# a figure may move by under this share of its value when every largest step is halved, and a
# setup or hold by under this share of its quarter, since a constraint may lie at zero
AGREEMENT = 0.01

ARCS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class StudyError(ValueError):
    pass


@dataclass
class Figure:
    table: str
    where: str
    value: float
    scale: float


@dataclass
class Move:
    table: str
    where: str
    step: float
    halved: float
    share: float


def read(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is not JSON: {error}") from None
    if not isinstance(result, dict):
        raise StudyError(f"{path} holds no characterisation")
    return result


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} reads {value!r}, not a number")
    return float(value)


def figures(result, source="result"):
    """every figure of one characterisation that the library or the datasheet states"""
    found = []
    try:
        quarters = [number(value, f"{source} quarters") for value in result["quarters"]]
        loads = [number(value, f"{source} loads") for value in result["loads"]]
        vdd = number(result["vdd"], f"{source} vdd")
        for output in ("X", "X_N"):
            for kind in ARCS:
                for position, quarter in enumerate(quarters):
                    for column, load in enumerate(loads):
                        where = f"{output} at {quarter * 1e9:g} ns and {load * 1e15:g} fF"
                        value = number(result["arcs"][output][kind][position][column], f"{source} {kind} {where}")
                        found.append(Figure(kind, where, value, abs(value)))
        for position, quarter in enumerate(quarters):
            for column, load in enumerate(loads):
                where = f"{quarter * 1e9:g} ns and {load * 1e15:g} fF"
                internal = number(result["power"]["X"][position][column], f"{source} energy {where}")
                energy = internal + load * vdd * vdd
                found.append(Figure("energy", where, energy, abs(energy)))
                charge = number(result["charge"][position][column], f"{source} PC charge {where}")
                found.append(Figure("PC charge", where, charge, abs(charge)))
        for pin, value in sorted(result["capacitance"].items()):
            value = number(value, f"{source} capacitance of {pin}")
            found.append(Figure("pin capacitance", f"{pin} at {quarters[0] * 1e9:g} ns", value, abs(value)))
        for key, values in sorted(result["constraints"].items()):
            kind = key.split(".")[1]
            for position, quarter in enumerate(quarters):
                value = number(values[position], f"{source} {key} at {quarter * 1e9:g} ns")
                found.append(Figure(kind, f"{key} at {quarter * 1e9:g} ns", value, quarter))
    except (KeyError, IndexError, TypeError, AttributeError):
        raise StudyError(f"{source} lacks a table of the characterisation") from None
    return found


def moves(step, halved, source="result"):
    """each figure's move from the step to the halved step, over the halved step's value, or over the
    quarter for a constraint"""
    finer = {(figure.table, figure.where): figure for figure in figures(halved, f"{source} at the halved step")}
    found = []
    for figure in figures(step, source):
        other = finer.pop((figure.table, figure.where), None)
        if other is None:
            raise StudyError(f"{source}: {figure.table} {figure.where} has no twin at the halved step")
        change = abs(figure.value - other.value)
        if other.scale == 0:
            share = 0.0 if change == 0 else math.inf
        else:
            share = change / other.scale
        found.append(Move(figure.table, figure.where, figure.value, other.value, share))
    if finer:
        table, where = next(iter(finer))
        raise StudyError(f"{source}: {table} {where} has no twin at the step")
    return found


def largest(found):
    """the largest move of each table, the first where two are equal"""
    worst = {}
    for move in found:
        if move.table not in worst or move.share > worst[move.table].share:
            worst[move.table] = move
    return worst


def largest_steps(result, source="result"):
    """the largest time step of each transient at each quarter, as the characterisation wrote them"""
    steps = result.get("largest_step")
    if not isinstance(steps, dict) or set(steps) != {"arcs", "searches"} \
            or not all(isinstance(values, list) and values for values in steps.values()):
        raise StudyError(f"{source} names no largest steps of its arcs and searches")
    return {kind: [number(value, f"{source} {kind} step") for value in values] for kind, values in steps.items()}


def compare(step_folder, halved_folder, names):
    rows = []
    for name in names:
        step = read(Path(step_folder) / f"{name}.json")
        halved = read(Path(halved_folder) / f"{name}.json")
        full, half = largest_steps(step, name), largest_steps(halved, f"{name} at the halved step")
        for kind in full:
            if len(full[kind]) != len(half[kind]) or not all(
                    math.isclose(finer, 0.5 * value, rel_tol=1e-6) for value, finer in zip(full[kind], half[kind])):
                raise StudyError(f"{name}: the halved run's {kind} steps are not half of the step's")
        for move in largest(moves(step, halved, name)).values():
            rows.append((name, move))
    return rows


UNITS = {"energy": ("fJ", 1e15), "PC charge": ("fC", 1e15), "pin capacitance": ("fF", 1e15),
         "setup": ("ns", 1e9), "hold": ("ns", 1e9)}


def shown(value, table):
    unit, scale = UNITS.get(table, ("ps", 1e12))
    return f"{value * scale:.4g} {unit}"


def report(rows, run, steps):
    misses = [(name, move) for name, move in rows if not move.share < AGREEMENT]
    lines = [FIRST_LINE, "", "# Time-step study", "",
             f"Run of {run}. Every cell was characterised at each corner twice, once at the characterisation's "
             "largest time steps and once at half of each. The table gives, for each table of each cell and corner, "
             f"the figure that moved most and its move, which must stay under {AGREEMENT:.0%} of the halved step's "
             "figure, or of the quarter for a setup or hold.", "",
             f"Largest steps at the step, per quarter of the index: {steps}.", "",
             "| cell and corner | table | figure | at the step | at half the step | move |",
             "|---|---|---|---|---|---|"]
    for name, move in rows:
        share = "infinite" if math.isinf(move.share) else f"{move.share:.3%}"
        of = " of the quarter" if move.table in ("setup", "hold") else ""
        lines.append(f"| {name} | {move.table} | {move.where} | {shown(move.step, move.table)} | "
                     f"{shown(move.halved, move.table)} | {share}{of} |")
    lines += ["", f"Tables that moved by {AGREEMENT:.0%} or more: {len(misses)}."]
    for name, move in misses:
        lines.append(f"- {name} {move.table} {move.where}")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.step_study")
    parser.add_argument("--step", type=Path, required=True, help="folder of the characterisation at its step")
    parser.add_argument("--halved", type=Path, required=True, help="folder of the characterisation at half the step")
    parser.add_argument("--names", nargs="+", required=True, help="CELL__CORNER of each session")
    parser.add_argument("--run", required=True)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = compare(arguments.step, arguments.halved, arguments.names)
        steps = largest_steps(read(arguments.step / f"{arguments.names[0]}.json"), arguments.names[0])
        said = "; ".join(f"{kind} {', '.join(f'{value * 1e12:g} ps' for value in values)}"
                         for kind, values in steps.items())
    except StudyError as error:
        print(f"step_study: {error}", file=sys.stderr)
        return 1
    text, misses = report(rows, arguments.run, said)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    for name, move in misses:
        print(f"step_study: {name} {move.table} {move.where} moved {move.share:.3%}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
