import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT, catalogue, liberty, spice

DECK = ROOT / "benches" / "dc.sp"
EXTRACTED = ROOT / "build" / "extracted"

# a sweep runs rail to rail at the coarse step, then at the fine step within the window either side of
# its crossing, and a sweep with no fine file must run at the fine step throughout
STEP = 0.002
COARSE = 0.02
WINDOW = 0.04

# how near each rail a sweep must end
REACH = 0.001


class StudyError(RuntimeError):
    pass


@dataclass
class Branch:
    vd: list
    vo: list
    ipc: list
    rising: bool
    window: tuple = None


def table(path, names):
    """the named columns of a wrdata file written with wr_vecnames and wr_singlescale"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise StudyError(f"{path} is empty")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise StudyError(f"{path} has no column {', '.join(missing)}; its header reads '{lines[0].strip()}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise StudyError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.append(values)
    if not rows:
        raise StudyError(f"{path} holds no data")
    return {name: [row[header.index(name)] for row in rows] for name in names}


def steady(path, vd, rising, limit):
    """the sweep's steps all run one way and none is coarser than the limit"""
    way = "up" if rising else "down"
    steps = [after - before for before, after in zip(vd, vd[1:])]
    if not steps or any(step == 0 or (step > 0) != rising for step in steps):
        raise StudyError(f"{path}: vd does not run steadily {way}")
    coarsest = max(abs(step) for step in steps)
    if coarsest > limit * (1 + 1e-6):
        raise StudyError(f"{path}: the sweep steps {coarsest * 1e3:.4g} mV, coarser than {limit * 1e3:g} mV")


def fine_of(path):
    path = Path(path)
    return path.with_name(f"{path.stem}_fine{path.suffix}")


def branch(path, rising, vdd):
    """one direction of a sweep, its fine window merged in where the deck wrote one"""
    columns = table(path, ("vd", "vo", "ipc"))
    vd = columns["vd"]
    fine = fine_of(path)
    steady(path, vd, rising, COARSE if fine.exists() else STEP)

    start, end = (-vdd, vdd) if rising else (vdd, -vdd)
    if abs(vd[0] - start) > REACH or abs(vd[-1] - end) > REACH:
        raise StudyError(f"{path}: the sweep runs from {vd[0]:.4g} to {vd[-1]:.4g} V, not from {start:g} to {end:g} V")
    if not fine.exists():
        return Branch(vd, columns["vo"], columns["ipc"], rising)

    close = table(fine, ("vd", "vo", "ipc"))
    steady(fine, close["vd"], rising, STEP)
    low, high = sorted((close["vd"][0], close["vd"][-1]))
    if high - low < 2 * WINDOW * (1 - 1e-6):
        raise StudyError(f"{fine}: the fine sweep spans {(high - low) * 1e3:.4g} mV, less than twice the "
                         f"{WINDOW * 1e3:g} mV window")
    if low < -vdd - REACH or high > vdd + REACH:
        raise StudyError(f"{fine}: the fine sweep runs from {low:.4g} to {high:.4g} V, past a rail")
    outside = [k for k, value in enumerate(vd) if not low - REACH / 10 <= value <= high + REACH / 10]
    rows = [(vd[k], columns["vo"][k], columns["ipc"][k]) for k in outside]
    rows += zip(close["vd"], close["vo"], close["ipc"])
    rows.sort(key=lambda row: row[0], reverse=not rising)
    merged = list(zip(*rows))
    return Branch(list(merged[0]), list(merged[1]), list(merged[2]), rising, (low, high))


def crossing(curve):
    """index of the step in which vo changes sign, and the vd where it is zero"""
    vd, vo = curve.vd, curve.vo
    changes = [k for k in range(len(vo) - 1) if (vo[k] < 0) != (vo[k + 1] < 0)]
    if not changes:
        raise StudyError(f"vo never crosses zero on the way {'up' if curve.rising else 'down'}")
    if (vo[0] < 0) != curve.rising:
        raise StudyError("vo falls as vd rises, so the inputs or the outputs are swapped")
    if len(changes) > 1:
        raise StudyError(f"vo crosses zero {len(changes)} times on the way {'up' if curve.rising else 'down'}")
    k = changes[0]
    return k, vd[k] + (vd[k + 1] - vd[k]) * vo[k] / (vo[k] - vo[k + 1])


def slopes(curve):
    """dvo/dvd of each step, at the step's midpoint"""
    return [((a + b) / 2, (vo_b - vo_a) / (b - a))
            for a, b, vo_a, vo_b in zip(curve.vd, curve.vd[1:], curve.vo, curve.vo[1:])]


def unity(curve, last):
    """vd where the slope first reaches 1 on the way to the crossing"""
    found = slopes(curve)[:last + 1]
    for k, (middle, slope) in enumerate(found):
        if slope < 1:
            continue
        if k == 0:
            raise StudyError(f"the slope is {slope:.3g} at the first step of the sweep")
        before, lower = found[k - 1]
        return before + (middle - before) * (1 - lower) / (slope - lower)
    raise StudyError(f"the slope never reaches 1 before vo crosses zero on the way {'up' if curve.rising else 'down'}")


def at_zero(vd, values):
    """a column's value where vd is zero, between the two points either side"""
    for k in range(len(vd) - 1):
        low, high = sorted((vd[k], vd[k + 1]))
        if low <= 0 <= high:
            return values[k] + (values[k + 1] - values[k]) * (0 - vd[k]) / (vd[k + 1] - vd[k])
    raise StudyError("the sweep never passes vd = 0")


def pairs(name):
    try:
        cell = catalogue.cell(name)
    except KeyError as error:
        raise StudyError(error.args[0]) from None
    return [port.lower() for port in cell.inputs if not port.endswith("_N")]


def steering(name):
    """for each pair, the values of the other pairs under which X follows it, as strings of digits in
    port order; a buffer's one pair has the empty string alone"""
    inputs = pairs(name)
    function = catalogue.cell(name).function
    found = {}
    for pair in inputs:
        others = [other for other in inputs if other != pair]
        labels = []
        for number in range(2 ** len(others)):
            bits = [number >> place & 1 for place in reversed(range(len(others)))]
            values = {other.upper(): bit for other, bit in zip(others, bits)}
            try:
                low = liberty.evaluate(function, values | {pair.upper(): 0})
                high = liberty.evaluate(function, values | {pair.upper(): 1})
            except liberty.LibertyError as error:
                raise StudyError(f"{name}: {error}") from None
            if high and not low:
                labels.append("".join(map(str, bits)))
        if not labels:
            raise StudyError(f"{name}: no vector of the other pairs lets X follow pair {pair.upper()}")
        found[pair] = labels
    return found


def rest(folder, name, inputs, vdd):
    """currents from PC, in A, of every valid input vector at the rails"""
    files = sorted(Path(folder).glob(f"{name}_rest*.dat"))
    if not files:
        raise StudyError(f"no rest current file {name}_rest*.dat in {folder}")
    columns = [f"vd_{pair}" for pair in inputs]
    seen = {}
    for path in files:
        found = table(path, columns + ["ipc"])
        for row, current in enumerate(found["ipc"]):
            vector = []
            for column in columns:
                value = found[column][row]
                if abs(abs(value) - vdd) > REACH:
                    raise StudyError(f"{path}: row {row + 1} has {column} = {value:.4g} V, not at a rail")
                vector.append(int(value > 0))
            if tuple(vector) in seen:
                raise StudyError(f"{path}: the vector {''.join(map(str, vector))} appears twice")
            seen[tuple(vector)] = current
    if len(seen) != 2 ** len(inputs):
        raise StudyError(f"{name}: {len(seen)} of {2 ** len(inputs)} valid input vectors have a rest current")
    return seen


def stem(name, pair, label=""):
    return f"{name}_{pair}_{label}" if label else f"{name}_{pair}"


def inside(curve, k):
    """whether the crossing's step lies in the fine window, where the sweep has one"""
    if curve.window is None:
        return True
    low, high = curve.window
    return all(low - REACH / 10 <= curve.vd[index] <= high + REACH / 10 for index in (k, k + 1))


def study(folder, name, vdd, inputs=None, labels=None):
    """the figures of one cell, as {name: value} in the units their names end with

    inputs are the pairs, and labels the other pairs' values of each pair's sweeps, from the
    catalogue unless given
    """
    folder = Path(folder)
    inputs = inputs if inputs is not None else pairs(name)
    if labels is None:
        labels = steering(name) if name in catalogue.CELLS and len(inputs) > 1 else {pair: [""] for pair in inputs}
    figures, flips = {}, []

    def sweeps(base):
        up = branch(folder / f"{base}_up.dat", True, vdd)
        down = branch(folder / f"{base}_down.dat", False, vdd)
        return up, down

    for pair in inputs:
        for label in labels[pair]:
            base = stem(name, pair, label)
            up, down = sweeps(base)
            try:
                (k_up, flip_up), (k_down, flip_down) = crossing(up), crossing(down)
                for curve, k in ((up, k_up), (down, k_down)):
                    if not inside(curve, k):
                        raise StudyError(f"vo crosses zero at {curve.vd[k]:.4g} V on the way "
                                         f"{'up' if curve.rising else 'down'}, outside the fine window")
                unity_up, unity_down = unity(up, k_up), unity(down, k_down)
            except StudyError as error:
                raise StudyError(f"{name}, sweep {base[len(name) + 1:]}: {error}") from None

            # the peak slope lies in the jump, and is quoted with the step it was read over
            steps = [(slope, abs(b - a)) for curve in (up, down)
                     for (_, slope), a, b in zip(slopes(curve), curve.vd, curve.vd[1:])]
            gain, step = max(steps)
            figures |= {
                f"{base}_flip_up_v": flip_up,
                f"{base}_flip_down_v": flip_down,
                f"{base}_offset_v": (flip_up + flip_down) / 2,
                f"{base}_hysteresis_v": flip_up - flip_down,
                f"{base}_unity_up_v": unity_up,
                f"{base}_unity_down_v": unity_down,
                f"{base}_gain": gain,
                f"{base}_gain_step_mv": step * 1e3,
            }
            flips += [abs(flip_up), abs(flip_down)]

    # with one pair its own sweep holds every input at vdd/2 where vd is zero
    up, down = sweeps(stem(name, inputs[0]) if len(inputs) == 1 else stem(name, "all"))
    crowbars = [at_zero(up.vd, up.ipc), at_zero(down.vd, down.ipc)]
    currents = rest(folder, name, inputs, vdd)

    return {
        f"{name}_flip_v": max(flips),
        f"{name}_rest_na": max(map(abs, currents.values())) * 1e9,
        f"{name}_crowbar_ua": max(crowbars) * 1e6,
        f"{name}_crowbar_up_ua": crowbars[0] * 1e6,
        f"{name}_crowbar_down_ua": crowbars[1] * 1e6,
    } | figures


def logic_cells():
    return [name for name, cell in catalogue.CELLS.items() if cell.is_logic]


def read(folder, vdd, names=None):
    figures = {}
    for name in names or logic_cells():
        figures |= study(folder, name, vdd)
    return figures


def deck(corner, names, path=None):
    """a signoff deck, benches/dc.sp unless named, with the runner's header after its title line"""
    path = Path(path or DECK)
    try:
        lines = path.read_text().splitlines(keepends=True)
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise StudyError(f"{path} is empty")
    netlists = [EXTRACTED / f"{name}.spice" for name in names]
    return lines[0] + spice.header(corner, netlists) + "".join(lines[1:])


def run(corner_name, out, names=None):
    """the dc deck on the extracted netlists at one corner, and its figures"""
    names = names or logic_cells()
    corner = spice.corner(corner_name)
    out = Path(out)
    for stale in out.glob("*.dat"):
        stale.unlink()
    spice.run(deck(corner, names), out)
    return read(out, corner.vdd, names)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.dc",
                                     description="with no command, reads the run in $SIGNOFF_DIR at $SIGNOFF_VDD")
    commands = parser.add_subparsers(dest="command")
    running = commands.add_parser("run", help="run benches/dc.sp on the extracted netlists at one corner")
    running.add_argument("--corner", required=True)
    running.add_argument("--out", required=True)
    running.add_argument("--cell", action="append")
    reading = commands.add_parser("read", help="read a finished run")
    reading.add_argument("folder")
    reading.add_argument("--vdd", type=float, required=True)
    reading.add_argument("--cell", action="append")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            figures = run(arguments.corner, arguments.out, arguments.cell)
        elif arguments.command == "read":
            figures = read(arguments.folder, arguments.vdd, arguments.cell)
        else:
            folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
            if not folder or not vdd:
                raise StudyError("SIGNOFF_DIR and SIGNOFF_VDD must be set when signoff runs this after the deck")
            try:
                vdd = float(vdd)
            except ValueError:
                raise StudyError(f"SIGNOFF_VDD reads '{vdd}', not a number") from None
            figures = read(folder, vdd)
    except (StudyError, spice.SimulationError) as error:
        print(f"ecrl.dc: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
