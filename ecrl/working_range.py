import argparse
import math
import shlex
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT, catalogue, spice
from ecrl.levels import LevelError, stated

CONFIG = ROOT / "signoff" / "ecrl.toml"
CELL = "ecrl_buf_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
FOLDER = ROOT / "build" / "working_range"
RAILS = ("X", "X_N")

# PC quarter lengths in ns
QUARTERS = (0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10, 14, 20)

# cycles 0 and 1 toggle from power-up and are not measured
CYCLES = 6
MEASURED = range(2, CYCLES)

# value of A in each cycle, repeating
PATTERNS = {"toggle": (1, 0), "one": (1,), "zero": (0,)}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Levels:
    low: float
    high: float


@dataclass(frozen=True)
class Sweep:
    corner: str
    levels: Levels
    quarters: tuple
    residual: tuple
    swing: tuple

    def passes(self, index):
        return self.residual[index] < self.levels.low and self.swing[index] >= self.levels.high


def levels(vdd, cell=CELL, config=CONFIG):
    """the highest 0 and the lowest 1 of the cell's outputs, the strictest over both rails"""
    try:
        found = stated(cell, RAILS, vdd, config)
    except LevelError as error:
        raise StudyError(str(error)) from None
    lows = [low for low, _ in found.values()]
    highs = [high for _, high in found.values()]
    return Levels(round(min(lows), 6), round(max(highs), 6))


def drive(cell):
    try:
        return catalogue.drive(cell)
    except ValueError as error:
        raise StudyError(str(error)) from None


def name(figure, index, pattern, cycle):
    return f"{figure}_{index}_{pattern}_{cycle}"


def expected(quarters):
    return [name(figure, index, pattern, cycle)
            for index in range(len(quarters))
            for pattern in PATTERNS
            for cycle in MEASURED
            for figure in ("residual", "swing")]


def sources(pattern, values):
    """input rails driven as the stage one quarter earlier drives them"""
    length = len(values)
    lines = []
    for rail, value in (("a", 1), ("an", 0)):
        cycles = [cycle for cycle, bit in enumerate(values) if bit == value]
        node = f"{rail}_{pattern}"
        if len(cycles) > 1:
            raise StudyError(f"pattern {pattern} repeats a value, which one pulse cannot drive")
        if not cycles:
            lines.append(f"V{node} {node} 0 0")
            continue
        lines.append(f"V{node} {node} 0 PULSE(0 {{vdd}} {{{4 * cycles[0]}*q}} {{q}} {{q}} {{q}} "
                     f"{{{4 * length}*q}})")
    return lines


def deck(corner, quarters, netlist=NETLIST, cell=CELL):
    load = catalogue.LOAD_PER_DRIVE * drive(cell)
    lines = [f"* residual and swing of {cell} against the PC quarter, {corner.name}",
             spice.header(corner, [netlist]).rstrip("\n"),
             f".param q={quarters[0]:g}n",
             "",
             "VPWR vpwr 0 {vdd}",
             "VPC pc 0 PULSE(0 {vdd} {q} {q} {q} {q} {4*q})"]

    for pattern, values in PATTERNS.items():
        lines.append("")
        lines.extend(sources(pattern, values))
        lines.append(f"X{pattern} a_{pattern} an_{pattern} pc 0 0 vpwr vpwr "
                     f"x_{pattern} xn_{pattern} {cell}")
        lines.append(f"CX{pattern} x_{pattern} 0 {load:g}")
        lines.append(f"CXN{pattern} xn_{pattern} 0 {load:g}")

    lines += ["", ".control"]
    for index, quarter in enumerate(quarters):
        q = quarter * 1e-9
        period = 4 * q
        lines += [f"alterparam q={quarter:g}n",
                  "reset",
                  f"tran {q / 100:.6g} {CYCLES * period + q:.6g} 0 {q / 100:.6g}"]

        # the rail carrying each cycle's value, at mid-hold and then through the next wait
        for pattern, values in PATTERNS.items():
            for cycle in MEASURED:
                high = "x" if values[cycle % len(values)] else "xn"
                rail = f"{high}_{pattern}"
                middle = cycle * period + 2.5 * q
                wait = (cycle + 1) * period
                lines.append(f"meas tran {name('swing', index, pattern, cycle)} "
                             f"find v({rail}) at={middle:.6g}")
                lines.append(f"meas tran {name('residual', index, pattern, cycle)} "
                             f"max v({rail}) from={wait:.6g} to={wait + q:.6g}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reduce(figures, quarters):
    """per quarter, the highest residual and the lowest swing over patterns and cycles"""
    residual, swing = [], []
    for index in range(len(quarters)):
        worst = {"residual": [], "swing": []}
        for pattern in PATTERNS:
            for cycle in MEASURED:
                for figure in worst:
                    key = name(figure, index, pattern, cycle)
                    if key not in figures:
                        raise StudyError(f"no figure {key}")
                    worst[figure].append(figures[key])
        residual.append(round(max(worst["residual"]), 5))
        swing.append(round(min(worst["swing"]), 5))
    return tuple(residual), tuple(swing)


def sweep(corner, quarters=QUARTERS, netlist=NETLIST, folder=FOLDER, config=CONFIG):
    stated = levels(corner.vdd, config=config)
    result = spice.run(deck(corner, quarters, netlist), Path(folder) / corner.name,
                       expect=expected(quarters))
    residual, swing = reduce(result.figures, quarters)
    return Sweep(corner.name, stated, tuple(quarters), residual, swing)


def pick(sweeps):
    """shortest and longest quarter of the widest run that passes at every corner"""
    if not sweeps:
        raise StudyError("no corner was simulated")
    quarters = sweeps[0].quarters
    for each in sweeps:
        if each.quarters != quarters or len(each.residual) != len(quarters) \
                or len(each.swing) != len(quarters):
            raise StudyError(f"{each.corner} does not hold one figure of each kind per quarter")

    runs, start = [], None
    for index in range(len(quarters) + 1):
        good = index < len(quarters) and all(each.passes(index) for each in sweeps)
        if good and start is None:
            start = index
        elif not good and start is not None:
            runs.append((quarters[start], quarters[index - 1]))
            start = None
    if not runs:
        raise StudyError("no quarter passes at every corner")

    # on a gap the widest run wins by ratio, and on a tie the longer quarters, which recover further
    return max(runs, key=lambda run: (run[1] / run[0], run[0]))


def number(value):
    return repr(float(value))


def listing(values):
    return "[" + ", ".join(number(float(value)) for value in values) + "]"


def write(path, sweeps, shortest, longest, command, cell=CELL):
    lines = [f"# written by the working-range study: {command}",
             f'cell = "{cell}"',
             f"load_ff = {number(round(catalogue.LOAD_PER_DRIVE * drive(cell) * 1e15, 3))}",
             "",
             "[range]",
             f"shortest_ns = {number(shortest)}",
             f"longest_ns = {number(longest)}"]
    for each in sweeps:
        lines += ["",
                  f"[corner.{each.corner}]",
                  f"low_v = {number(each.levels.low)}",
                  f"high_v = {number(each.levels.high)}",
                  f"quarter_ns = {listing(each.quarters)}",
                  f"residual_v = {listing(each.residual)}",
                  f"swing_v = {listing(each.swing)}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    """the range that the study wrote, in ns"""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
        shortest, longest = table["range"]["shortest_ns"], table["range"]["longest_ns"]
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise StudyError(f"{path} holds no readable range: {error}") from None
    for value in (shortest, longest):
        if type(value) not in (int, float) or not 0 < value < math.inf:
            raise StudyError(f"{path}: {value!r} is not a quarter length in ns")
    if shortest > longest:
        raise StudyError(f"{path}: the shortest quarter {shortest} exceeds the longest {longest}")
    return float(shortest), float(longest)


def table(sweeps):
    lines = []
    for each in sweeps:
        lines.append(f"{each.corner}: residual under {each.levels.low:g} V, "
                     f"swing at least {each.levels.high:g} V")
        lines.append(f"{'quarter ns':>10} {'residual V':>11} {'swing V':>8}  result")
        for index, quarter in enumerate(each.quarters):
            verdict = "pass" if each.passes(index) else "fail"
            lines.append(f"{quarter:>10g} {each.residual[index]:>11.4f} {each.swing[index]:>8.4f}  {verdict}")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.working_range")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "ecrl.working_range"] +
                         (sys.argv[1:] if argv is None else list(argv)))

    try:
        corners = list(spice.corners().values())

        # one process per corner, at most two at a time
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(sweep, corner, QUARTERS, arguments.netlist, arguments.folder)
                    for corner in corners]
            sweeps = [job.result() for job in jobs]

        print(table(sweeps))
        shortest, longest = pick(sweeps)
    except (StudyError, spice.SimulationError) as error:
        print(f"working range: {error}", file=sys.stderr)
        return 1

    write(arguments.out, sweeps, shortest, longest, command)
    print(f"working range: {shortest:g} to {longest:g} ns quarters at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
