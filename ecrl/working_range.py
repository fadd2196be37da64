import argparse
import json
import math
import shlex
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT, catalogue, dc, spice
from ecrl.levels import LevelError, stated

CONFIG = ROOT / "signoff" / "ecrl.toml"
EXTRACTED = ROOT / "build" / "extracted"
FOLDER = ROOT / "build" / "working_range"
RAILS = ("X", "X_N")

# ngspice processes at a time, one for each cell and corner
PROCESSES = 2

# PC quarter lengths in ns
QUARTERS = (0.2, 0.3, 0.5, 0.7, 1, 1.5, 2, 3, 5, 7, 10, 14, 20)

# cycles 0 and 1 toggle from power-up and are not measured
CYCLES = 6
MEASURED = range(2, CYCLES)

# value of the driven pair in each cycle, repeating
PATTERNS = {"toggle": (1, 0), "one": (1,), "zero": (0,)}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Levels:
    low: float
    high: float


def judged(levels, residual, swing):
    return residual < levels.low and swing >= levels.high


@dataclass(frozen=True)
class Sweep:
    """one cell at one corner"""
    cell: str
    corner: str
    levels: Levels
    quarters: tuple
    residual: tuple
    swing: tuple

    def passes(self, index):
        return judged(self.levels, self.residual[index], self.swing[index])


@dataclass(frozen=True)
class Worst:
    """every cell at one corner: per quarter the worst figure of each kind and the cells that set it"""
    corner: str
    levels: Levels
    quarters: tuple
    residual: tuple
    swing: tuple
    residual_cells: tuple
    swing_cells: tuple

    def passes(self, index):
        return judged(self.levels, self.residual[index], self.swing[index])


def levels(vdd, cell, config=CONFIG):
    """the highest 0 and the lowest 1 of the cell's outputs, the strictest over both rails"""
    try:
        found = stated(cell, RAILS, vdd, config)
    except LevelError as error:
        raise StudyError(str(error)) from None
    lows = [low for low, _ in found.values()]
    highs = [high for _, high in found.values()]
    return Levels(round(min(lows), 6), round(max(highs), 6))


def logic_cells():
    found = [name for name, cell in catalogue.CELLS.items() if cell.is_logic]
    if not found:
        raise StudyError("the catalogue holds no logic cell")
    return found


def netlists(cells, folder=EXTRACTED):
    """the extracted netlist of every cell, all present before any run starts"""
    found = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"no extracted netlist of {cell} at {path}")
        found[cell] = path
    return found


@dataclass(frozen=True)
class Copy:
    """one copy of the cell in the deck: a pair driven with a pattern, the other pairs held"""
    key: str
    pair: str
    held: dict
    values: tuple


def fits(cell):
    """the bench drives pairs of rails A and A_N and reads X and X_N, so any other cell is refused by name"""
    try:
        entry = catalogue.cell(cell)
    except KeyError as error:
        raise StudyError(error.args[0]) from None
    true_rails = [name for name in entry.inputs if not name.endswith("_N")]
    paired = tuple(rail for name in true_rails for rail in (name, f"{name}_N"))
    wanted = paired + catalogue.SUPPLIES + RAILS
    if not true_rails or entry.pins != wanted:
        raise StudyError(f"{cell} has ports {' '.join(entry.pins)}; the residual bench drives pairs of input "
                         f"rails, each true rail before its _N, and reads {' '.join(RAILS)}")


def copies(cell):
    """every pair toggled under every vector of the other pairs that leaves X to it, and each pair
    repeating 1 and 0 under the first such vector; a buffer's copies are named by pattern alone"""
    fits(cell)
    try:
        steering = dc.steering(cell)
    except dc.StudyError as error:
        raise StudyError(str(error)) from None
    found = []
    for pair, labels in steering.items():
        others = [other for other in steering if other != pair]
        for number, label in enumerate(labels):
            for pattern, values in PATTERNS.items():
                if pattern != "toggle" and number:
                    continue
                key = pattern if len(steering) == 1 else f"{pattern}_{pair}_{label}"
                found.append(Copy(key, pair, dict(zip(others, map(int, label))), values))
    return found


BUFFER = [Copy(pattern, "a", {}, values) for pattern, values in PATTERNS.items()]


def drive(cell):
    try:
        return catalogue.drive(cell)
    except ValueError as error:
        raise StudyError(str(error)) from None


def name(figure, index, pattern, cycle):
    return f"{figure}_{index}_{pattern}_{cycle}"


def expected(quarters, found=BUFFER):
    return [name(figure, index, copy.key, cycle)
            for index in range(len(quarters))
            for copy in found
            for cycle in MEASURED
            for figure in ("residual", "swing")]


def sources(rail, values):
    """the source of one input rail that carries 1 in the cycles where values holds it, as the stage
    one quarter earlier drives it"""
    length = len(values)
    cycles = [cycle for cycle, bit in enumerate(values) if bit]
    if len(cycles) > 1:
        raise StudyError(f"rail {rail} carries 1 in {len(cycles)} cycles of its pattern, which one pulse cannot drive")
    if not cycles:
        return f"V{rail} {rail} 0 0"
    return f"V{rail} {rail} 0 PULSE(0 {{vdd}} {{{4 * cycles[0]}*q}} {{q}} {{q}} {{q}} {{{4 * length}*q}})"


def rails(copy, inputs):
    """node of each input rail of a copy, and its source; a buffer's nodes are a_KEY and an_KEY"""
    nodes, lines = [], []
    for pair in inputs:
        values = copy.values if pair == copy.pair else (copy.held[pair],)
        for suffix, inverted in (("", False), ("n", True)):
            node = f"{pair}{suffix}_{copy.key}"
            nodes.append(node)
            lines.append(sources(node, tuple(int(bit != inverted) for bit in values)))
    return nodes, lines


def deck(corner, quarters, netlist, cell):
    found = copies(cell)
    inputs = dc.pairs(cell)
    load = catalogue.LOAD_PER_DRIVE * drive(cell)
    lines = [f"* residual and swing of {cell} against the PC quarter, {corner.name}",
             spice.header(corner, [netlist]).rstrip("\n"),
             f".param q={quarters[0]:g}n",
             "",
             "VPWR vpwr 0 {vdd}",
             "VPC pc 0 PULSE(0 {vdd} {q} {q} {q} {q} {4*q})"]

    for copy in found:
        nodes, driven = rails(copy, inputs)
        lines.append("")
        lines.extend(driven)
        lines.append(f"X{copy.key} {' '.join(nodes)} pc 0 0 vpwr vpwr x_{copy.key} xn_{copy.key} {cell}")
        lines.append(f"CX{copy.key} x_{copy.key} 0 {load:g}")
        lines.append(f"CXN{copy.key} xn_{copy.key} 0 {load:g}")

    lines += ["", ".control"]
    for index, quarter in enumerate(quarters):
        q = quarter * 1e-9
        period = 4 * q
        lines += [f"alterparam q={quarter:g}n",
                  "reset",
                  f"tran {q / 100:.6g} {CYCLES * period + q:.6g} 0 {q / 100:.6g}"]

        # the rail carrying each cycle's value, at mid-hold and then through the next wait
        for copy in found:
            for cycle in MEASURED:
                high = "x" if copy.values[cycle % len(copy.values)] else "xn"
                rail = f"{high}_{copy.key}"
                middle = cycle * period + 2.5 * q
                wait = (cycle + 1) * period
                lines.append(f"meas tran {name('swing', index, copy.key, cycle)} "
                             f"find v({rail}) at={middle:.6g}")
                lines.append(f"meas tran {name('residual', index, copy.key, cycle)} "
                             f"max v({rail}) from={wait:.6g} to={wait + q:.6g}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def reduce(figures, quarters, found=BUFFER):
    """per quarter, the highest residual and the lowest swing over copies and cycles"""
    residual, swing = [], []
    for index in range(len(quarters)):
        worst = {"residual": [], "swing": []}
        for copy in found:
            for cycle in MEASURED:
                for figure in worst:
                    key = name(figure, index, copy.key, cycle)
                    if key not in figures:
                        raise StudyError(f"no figure {key}")
                    worst[figure].append(figures[key])
        residual.append(round(max(worst["residual"]), 5))
        swing.append(round(min(worst["swing"]), 5))
    return tuple(residual), tuple(swing)


def sweep(cell, corner, quarters, netlist, folder=FOLDER, config=CONFIG):
    """one cell at one corner, in its own run folder"""
    stated = levels(corner.vdd, cell, config)
    found = copies(cell)
    result = spice.run(deck(corner, quarters, netlist, cell), Path(folder) / cell / corner.name,
                       expect=expected(quarters, found))
    residual, swing = reduce(result.figures, quarters, found)
    return Sweep(cell, corner.name, stated, tuple(quarters), residual, swing)


def worst(sweeps):
    """per corner and quarter, the highest residual and the lowest swing over cells, judged against the
    strictest levels any cell states"""
    if not sweeps:
        raise StudyError("no cell was simulated")
    quarters = sweeps[0].quarters
    corners = list(dict.fromkeys(each.corner for each in sweeps))
    cells = list(dict.fromkeys(each.cell for each in sweeps))
    for each in sweeps:
        if each.quarters != quarters or len(each.residual) != len(quarters) \
                or len(each.swing) != len(quarters):
            raise StudyError(f"{each.cell} at {each.corner} does not hold one figure of each kind "
                             f"per quarter")

    found = []
    for corner in corners:
        group = [each for each in sweeps if each.corner == corner]
        named = [each.cell for each in group]
        for cell in cells:
            if named.count(cell) != 1:
                raise StudyError(f"{named.count(cell)} sweeps of {cell} at {corner}, not one")
        residual, swing, residual_cells, swing_cells = [], [], [], []
        for index in range(len(quarters)):
            highest = max(each.residual[index] for each in group)
            lowest = min(each.swing[index] for each in group)
            residual.append(highest)
            swing.append(lowest)
            residual_cells.append(tuple(each.cell for each in group if each.residual[index] == highest))
            swing_cells.append(tuple(each.cell for each in group if each.swing[index] == lowest))
        strictest = Levels(min(each.levels.low for each in group), max(each.levels.high for each in group))
        found.append(Worst(corner, strictest, quarters, tuple(residual), tuple(swing),
                           tuple(residual_cells), tuple(swing_cells)))
    return found


def pick(tables):
    """shortest and longest quarter of the widest run that passes at every corner"""
    if not tables:
        raise StudyError("no corner was simulated")
    quarters = tables[0].quarters
    for each in tables:
        if each.quarters != quarters or len(each.residual) != len(quarters) \
                or len(each.swing) != len(quarters):
            raise StudyError(f"{each.corner} does not hold one figure of each kind per quarter")

    runs, start = [], None
    for index in range(len(quarters) + 1):
        good = index < len(quarters) and all(each.passes(index) for each in tables)
        if good and start is None:
            start = index
        elif not good and start is not None:
            runs.append((quarters[start], quarters[index - 1]))
            start = None
    if not runs:
        raise StudyError("no quarter passes at every corner")

    # on a gap the widest run wins by ratio, and on a tie the longer quarters, which recover further
    return max(runs, key=lambda run: (run[1] / run[0], run[0]))


def misses(sweeps, tables, index):
    """each cell, corner and figure that fails at one quarter, against its corner's levels"""
    levels_at = {each.corner: each.levels for each in tables}
    found = []
    for each in sweeps:
        stated = levels_at[each.corner]
        residual, swing = each.residual[index], each.swing[index]
        where = f"{each.quarters[index]:g} ns, {each.cell} at {each.corner}"
        if residual >= stated.low:
            found.append(f"{where}: residual {residual:.4f} V, not under {stated.low:g} V")
        if swing < stated.high:
            found.append(f"{where}: swing {swing:.4f} V, under {stated.high:g} V")
    return found


def outside(sweeps, tables, shortest, longest):
    """what fails at the studied quarter next to each end of the range, empty where the study ends"""
    quarters = tables[0].quarters
    below, above = quarters.index(shortest) - 1, quarters.index(longest) + 1
    return ((misses(sweeps, tables, below) if below >= 0 else []),
            (misses(sweeps, tables, above) if above < len(quarters) else []))


def number(value):
    return repr(float(value))


def listing(values):
    return "[" + ", ".join(number(float(value)) for value in values) + "]"


def strings(values):
    return "[" + ", ".join(json.dumps(value) for value in values) + "]"


def write(path, sweeps, tables, shortest, longest, command):
    cells = list(dict.fromkeys(each.cell for each in sweeps))
    below, above = outside(sweeps, tables, shortest, longest)
    lines = [f"# written by the working-range study: {command}",
             f"cells = {strings(cells)}",
             f"load_per_drive_ff = {number(round(catalogue.LOAD_PER_DRIVE * 1e15, 3))}",
             "",
             "[range]",
             f"shortest_ns = {number(shortest)}",
             f"longest_ns = {number(longest)}",
             f"outside_shortest = {strings(below)}",
             f"outside_longest = {strings(above)}"]
    for each in tables:
        lines += ["",
                  f"[corner.{each.corner}]",
                  f"low_v = {number(each.levels.low)}",
                  f"high_v = {number(each.levels.high)}",
                  f"quarter_ns = {listing(each.quarters)}",
                  f"residual_v = {listing(each.residual)}",
                  f"residual_cells = [{', '.join(strings(group) for group in each.residual_cells)}]",
                  f"swing_v = {listing(each.swing)}",
                  f"swing_cells = [{', '.join(strings(group) for group in each.swing_cells)}]"]
    for cell in cells:
        lines += ["",
                  f"[cell.{cell}]",
                  f"load_ff = {number(round(catalogue.LOAD_PER_DRIVE * drive(cell) * 1e15, 3))}"]
        for each in sweeps:
            if each.cell != cell:
                continue
            lines += ["",
                      f"[cell.{cell}.{each.corner}]",
                      f"low_v = {number(each.levels.low)}",
                      f"high_v = {number(each.levels.high)}",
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


def table(tables):
    lines = []
    for each in tables:
        width = max(len(" ".join(group)) for group in each.residual_cells + each.swing_cells) + 2
        lines.append(f"{each.corner}: residual under {each.levels.low:g} V, "
                     f"swing at least {each.levels.high:g} V, worst over cells")
        lines.append(f"{'quarter ns':>10} {'residual V':>11}  {'set by':<{width}}{'swing V':>8}  "
                     f"{'set by':<{width}}result")
        for index, quarter in enumerate(each.quarters):
            verdict = "pass" if each.passes(index) else "fail"
            lines.append(f"{quarter:>10g} {each.residual[index]:>11.4f}  "
                         f"{' '.join(each.residual_cells[index]):<{width}}{each.swing[index]:>8.4f}  "
                         f"{' '.join(each.swing_cells[index]):<{width}}{verdict}")
        lines.append("")
    return "\n".join(lines)


def simulate(cells, corners, paths, folder, config=CONFIG):
    """every cell at every corner, at most PROCESSES runs at a time"""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        jobs = [pool.submit(sweep, cell, corner, QUARTERS, paths[cell], folder, config)
                for cell in cells for corner in corners]
        try:
            return [job.result() for job in jobs]
        except BaseException:
            for job in jobs:
                job.cancel()
            raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.working_range")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help="folder of the extracted netlists, CELL.spice for every logic cell")
    parser.add_argument("--config", type=Path, default=CONFIG, help="the configuration that states each cell's levels")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "ecrl.working_range"] +
                         (sys.argv[1:] if argv is None else list(argv)))

    try:
        cells = logic_cells()
        for cell in cells:
            fits(cell)
        paths = netlists(cells, arguments.extracted)
        corners = list(spice.corners().values())
        sweeps = simulate(cells, corners, paths, arguments.folder, arguments.config)
        tables = worst(sweeps)
        print(table(tables))
        shortest, longest = pick(tables)
        below, above = outside(sweeps, tables, shortest, longest)
    except (StudyError, spice.SimulationError) as error:
        print(f"working range: {error}", file=sys.stderr)
        return 1

    write(arguments.out, sweeps, tables, shortest, longest, command)
    for end, found in (("shortest", below), ("longest", above)):
        if not found:
            print(f"the {end} quarter is the study's own end")
        for line in found:
            print(f"next to the {end} quarter, {line}")
    print(f"working range: {shortest:g} to {longest:g} ns quarters for {', '.join(cells)} at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
