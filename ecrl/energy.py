import argparse
import bisect
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT, catalogue, dc, liberty, spice

DECK = ROOT / "benches" / "energy.sp"
EXTRACTED = ROOT / "build" / "extracted"
SUFFIX = ".energy.txt"
COLUMNS = ("time", "v(pc)", "i(vpc)", "v(x)", "v(x_n)")

# toggling cycles that must precede the measured ones, since the residual of the previous cycle moves the result
WARMUP = 2

# design review R19: the reader against ngspice's own ten-cycle integral
# a gate's rise and fall cycles differ by up to a fifth, so the ten cycles are compared with the mean
# of the two measured ones
TEN_CYCLE_TOLERANCE = 0.05

# PC energy plus what the inputs deliver, against the devices' dissipation over the same cycle
DISSIPATION_TOLERANCE = 0.03

# spacing of PC rises that still counts as one period
PERIOD_TOLERANCE = 0.01

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)


def headings(suffix=""):
    return ("time", f"v(pc{suffix})", f"i(vpc{suffix})", f"v(x{suffix})", f"v(x_n{suffix})")


class EnergyError(RuntimeError):
    pass


@dataclass
class Waveform:
    path: Path
    time: list
    pc: list
    current: list
    x: list
    x_n: list


@dataclass
class Cycle:
    index: int
    start: float
    stop: float
    energy: float
    residual: float


def read(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise EnergyError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise EnergyError(f"{path} is empty")

    # a second cell in the deck has its nets suffixed, as PC_2 and X_2
    names = tuple(name.lower() for name in lines[0].split())
    suffix = names[1][len("v(pc"):-1] if len(names) > 1 and names[1].startswith("v(pc") else ""
    expected = headings(suffix)
    if names != expected:
        raise EnergyError(f"{path}: the columns are {' '.join(names) or 'missing'}, not {' '.join(expected)}")

    columns = [[] for _ in COLUMNS]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        values = [spice.number(field) for field in fields]
        if len(values) != len(COLUMNS) or None in values:
            raise EnergyError(f"{path}:{number}: cannot read '{line.strip()}'")
        if columns[0] and values[0] <= columns[0][-1]:
            raise EnergyError(f"{path}:{number}: time {values[0]:g} s does not follow {columns[0][-1]:g} s")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise EnergyError(f"{path} holds fewer than two samples")
    return Waveform(path, *columns)


def interpolate(times, values, moment):
    k = bisect.bisect_left(times, moment)
    if k < len(times) and times[k] == moment:
        return values[k]
    if k == 0 or k == len(times):
        raise EnergyError(f"{moment * 1e9:.4f} ns lies outside the data")
    share = (moment - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def power(wave):
    # i(Vpc) flows into the source's positive node, so the power drawn from PC is -v*i
    return [-volts * amperes for volts, amperes in zip(wave.pc, wave.current)]


def integral(wave, start, stop):
    """energy drawn from PC between two moments, by the trapezoid rule on the samples"""
    if start < wave.time[0] or stop > wave.time[-1]:
        raise EnergyError(f"{wave.path}: the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns runs past the data, "
                          f"which spans {wave.time[0] * 1e9:.4f} to {wave.time[-1] * 1e9:.4f} ns")
    drawn = power(wave)
    first = bisect.bisect_right(wave.time, start)
    last = bisect.bisect_left(wave.time, stop)
    points = [(start, interpolate(wave.time, drawn, start))]
    points += list(zip(wave.time[first:last], drawn[first:last]))
    points.append((stop, interpolate(wave.time, drawn, stop)))
    return sum((later - earlier) * (before + after) / 2
               for (earlier, before), (later, after) in zip(points, points[1:]))


def rises(wave):
    """moments at which PC rises through half its peak"""
    half = max(wave.pc) / 2
    if half <= 0:
        raise EnergyError(f"{wave.path}: PC never rises")
    found = []
    for k in range(1, len(wave.time)):
        if wave.pc[k - 1] < half <= wave.pc[k]:
            share = (half - wave.pc[k - 1]) / (wave.pc[k] - wave.pc[k - 1])
            found.append(wave.time[k - 1] + share * (wave.time[k] - wave.time[k - 1]))
    return found


def period(moments, path):
    if len(moments) < 2:
        raise EnergyError(f"{path}: PC rises {len(moments)} times, too few for a period")
    spacing = (moments[-1] - moments[0]) / (len(moments) - 1)
    for earlier, later in zip(moments, moments[1:]):
        if abs(later - earlier - spacing) > PERIOD_TOLERANCE * spacing:
            raise EnergyError(f"{path}: PC rises {(later - earlier) * 1e9:.4f} ns apart where the mean is "
                              f"{spacing * 1e9:.4f} ns")
    return spacing


def cycle(wave, index):
    """one period from the middle of the wait quarter before PC rise number index, counted from 0"""
    moments = rises(wave)
    length = period(moments, wave.path)
    if not 0 <= index < len(moments):
        raise EnergyError(f"{wave.path}: there is no PC rise number {index}, the data holds {len(moments)}")

    # the mid-rise point less a quarter lies mid-wait, where PC sits at 0 and draws nothing
    start = moments[index] - length / 4
    stop = start + length
    energy = integral(wave, start, stop)

    # the recovered rail is read as PC reaches 0, before the next inputs rise and pull it down
    settled = stop - length / 8
    residual = max(interpolate(wave.time, wave.x, settled), interpolate(wave.time, wave.x_n, settled))
    return Cycle(index, start, stop, energy, residual)


def complete(wave):
    """the count of PC rises whose whole cycle lies inside the data"""
    moments = rises(wave)
    length = period(moments, wave.path)
    return sum(1 for moment in moments
               if moment - length / 4 >= wave.time[0] and moment + 3 * length / 4 <= wave.time[-1])


def measure(wave, first=None):
    """two consecutive cycles, by default the last two that the data holds whole"""
    if first is None:
        first = complete(wave) - 2
    if first < WARMUP:
        raise EnergyError(f"{wave.path}: {max(first, 0)} toggling cycles precede the measured ones, "
                          f"fewer than {WARMUP}")
    return cycle(wave, first), cycle(wave, first + 1)


def deviation(figure, reference):
    if reference <= 0:
        raise EnergyError(f"the reference energy is {reference:g}, not a positive figure")
    return abs(figure - reference) / reference


def figures(cell, cycles):
    first, second = cycles
    return {
        f"{cell}_energy_fj": max(first.energy, second.energy) * 1e15,
        f"{cell}_energy_first_fj": first.energy * 1e15,
        f"{cell}_energy_second_fj": second.energy * 1e15,
        f"{cell}_residual_first_v": first.residual,
        f"{cell}_residual_second_v": second.residual,
    }


def logged(log, cell):
    """the ten-cycle figure and its window's end, as the deck printed them"""
    log = Path(log)
    try:
        text = log.read_text()
    except OSError as error:
        raise EnergyError(f"cannot read {log}: {error.strerror}") from None
    bad = spice.failures(text)
    if bad:
        raise EnergyError(f"{log}: ngspice reported: {bad[0]}")
    try:
        found = spice.figures(text)
    except spice.SimulationError as error:
        raise EnergyError(f"{log}: {error}") from None
    names = [f"{cell}_energy_ten_fj", f"{cell}_window_end_ns"]
    missing = [name for name in names if name not in found]
    if missing:
        raise EnergyError(f"{log}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def aligned(wave, cycles, window_end):
    """the ten cycles end with the reader's second cycle, and inside the data"""
    if window_end > wave.time[-1] * 1e9 + 1e-3:
        raise EnergyError(f"{wave.path}: the ten cycles end at {window_end:.4f} ns, after the data's end at "
                          f"{wave.time[-1] * 1e9:.4f} ns")
    if abs(window_end - cycles[1].stop * 1e9) > 1e-3:
        raise EnergyError(f"{wave.path}: the ten cycles end at {window_end:.4f} ns, the reader's cycles at "
                          f"{cycles[1].stop * 1e9:.4f} ns")


def judge(cell, cycles, ten_cycle):
    """the reader's figures with the ten-cycle comparison, and the complaints"""
    found = figures(cell, cycles)
    mean = (found[f"{cell}_energy_first_fj"] + found[f"{cell}_energy_second_fj"]) / 2
    error = deviation(mean, ten_cycle)
    found[f"{cell}_energy_ten_error_pct"] = error * 100
    complaints = []
    if error > TEN_CYCLE_TOLERANCE:
        complaints.append(f"{cell}: the reader's two cycles give {mean:.4f} fJ on average, ngspice's ten-cycle "
                          f"integral {ten_cycle:.4f} fJ, {error * 100:.2f}% apart (at most "
                          f"{TEN_CYCLE_TOLERANCE * 100:g}%)")
    return found, complaints


def vectors(cell):
    """every valid vector of a cell's pairs as digits in port order, from all ones down, each with the
    value of X that the function gives it"""
    try:
        inputs = dc.pairs(cell)
        function = catalogue.cell(cell).function
        found = []
        for number in range(2 ** len(inputs) - 1, -1, -1):
            bits = [number >> place & 1 for place in reversed(range(len(inputs)))]
            value = liberty.evaluate(function, {pair.upper(): bit for pair, bit in zip(inputs, bits)})
            found.append(("".join(map(str, bits)), value))
    except (dc.StudyError, liberty.LibertyError) as error:
        raise EnergyError(f"{cell}: {error}") from None
    return found


def copies(cell):
    """the deck's copies of a cell: the cell itself for one pair, else one for every two valid vectors
    on which X differs, named by the vector that raises X and then the one that raises X_N"""
    found = vectors(cell)
    if len(found) == 2:
        return [cell]
    ones = [bits for bits, value in found if value]
    zeros = [bits for bits, value in found if not value]
    if not ones or not zeros:
        raise EnergyError(f"{cell}: X is {1 if ones else 0} on every vector, so no copy toggles it")
    return [f"{cell}_{one}_{zero}" for one in ones for zero in zeros]


def gather(found, stems):
    """each gate's figure, the worst of its copies, which must all be there once any one is"""
    for cell, entry in catalogue.CELLS.items():
        if not entry.is_logic:
            continue
        expected = copies(cell)
        if expected == [cell]:
            continue
        present = [stem for stem in expected if stem in stems]
        if not present:
            continue
        if len(present) != len(expected):
            missing = [stem for stem in expected if stem not in stems]
            raise EnergyError(f"{cell}: no waveform of {', '.join(missing)}")
        found[f"{cell}_energy_fj"] = max(found[f"{stem}_energy_fj"] for stem in expected)
        found[f"{cell}_energy_ten_fj"] = max(found[f"{stem}_energy_ten_fj"] for stem in expected)
    return found


def evaluate(folder, log):
    folder = Path(folder)
    paths = sorted(folder.glob("*" + SUFFIX))
    if not paths:
        raise EnergyError(f"no waveform *{SUFFIX} in {folder}")
    found = {}
    complaints = []
    measured = {}
    for path in paths:
        cell = path.name[:-len(SUFFIX)]
        wave = read(path)
        cycles = measure(wave)
        ten_cycle, window_end = logged(log, cell)
        aligned(wave, cycles, window_end)
        more, said = judge(cell, cycles, ten_cycle)
        found.update(more)
        found[f"{cell}_energy_ten_fj"] = ten_cycle
        complaints += said
        measured[cell] = cycles
    return gather(found, measured), complaints, measured


def subcircuit(text, cell):
    """the ports and transistors of one subcircuit of a netlist"""
    ports = None
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = fields[2:]
        elif ports is not None and keyword.startswith(".ends"):
            break
        elif ports is not None and keyword.startswith("x") and len(fields) >= 6 and TRANSISTOR.match(fields[5]):
            devices.append((fields[0], fields[1], fields[3], fields[5]))
    if ports is None:
        raise EnergyError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise EnergyError(f"subcircuit {cell} holds no transistor")
    return ports, devices


def instance(deck, cell):
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == cell:
            return fields[0], fields[1:-1]
    raise EnergyError(f"the deck instantiates no {cell}")


def dissipation(deck, netlist, cell):
    """the lines that save each transistor's drain current and integrate its dissipation per measured cycle"""
    name, nets = instance(deck, cell)
    ports, devices = subcircuit(netlist, cell)
    if len(nets) != len(ports):
        raise EnergyError(f"{name} joins {len(nets)} nets to the {len(ports)} ports of {cell}")
    outside = dict(zip(ports, nets))

    def node(net):
        net = outside.get(net, f"{name}.{net}")
        return "0" if net in ("0", "gnd") else f"v({net})"

    currents = [f"@m.{name}.{device}.m{model}[id]".lower() for device, _, _, model in devices]
    terms = [f"abs({node(drain)}-{node(source)})*{current}"
             for (_, drain, source, _), current in zip(devices, currents)]
    saves = ".save all " + " ".join(currents)
    control = [
        "* ngspice gives a BSIM4 [id] in the conducting direction and never negative, so a device dissipates |vds| [id]",
        "let dissipation = " + " + ".join(terms),
        "let first_start = stop - 2*period",
        "let second_start = stop - period",
        "let measured_from_ns = first_start*1e9",
        'echo "measured_from_ns = $&measured_from_ns"',
        "meas tran dissipation_first integ dissipation from=$&first_start to=$&second_start",
        "meas tran dissipation_second integ dissipation from=$&second_start to=$&stop",
        "meas tran input_first integ input_power from=$&first_start to=$&second_start",
        "meas tran input_second integ input_power from=$&second_start to=$&stop",
    ]
    return saves, "\n".join(control)


def compose(deck, header, saves="", control=""):
    """the deck with the header after its title, and the dissipation lines inside it"""
    lines = deck.splitlines()
    if not lines:
        raise EnergyError("the deck is empty")
    composed = [lines[0], header.rstrip("\n")]
    placed = {".control": not saves, ".endc": not control}
    for line in lines[1:]:
        keyword = line.strip().lower()
        if keyword == ".control" and saves:
            composed.append(saves)
            placed[keyword] = True
        if keyword == ".endc" and control:
            composed.append(control)
            placed[keyword] = True
        composed.append(line)
    missing = [keyword for keyword, done in placed.items() if not done]
    if missing:
        raise EnergyError(f"the deck has no {' or '.join(missing)} line")
    return "\n".join(composed) + "\n"


def balance(cycles, simulated):
    """PC energy and the inputs' against the devices' dissipation, cycle by cycle"""
    found = {}
    complaints = []
    worst = 0
    for position, measured in zip(("first", "second"), cycles):
        devices = simulated[f"dissipation_{position}"]
        delivered = measured.energy + simulated[f"input_{position}"]
        error = deviation(delivered, devices)
        worst = max(worst, error)
        found[f"dissipation_{position}_fj"] = devices * 1e15
        found[f"input_{position}_fj"] = simulated[f"input_{position}"] * 1e15
        if error > DISSIPATION_TOLERANCE:
            complaints.append(f"cycle {measured.index}: PC and the inputs deliver {delivered * 1e15:.4f} fJ, the "
                              f"devices dissipate {devices * 1e15:.4f} fJ, {error * 100:.2f}% apart (at most "
                              f"{DISSIPATION_TOLERANCE * 100:g}%)")
    found["dissipation_error_pct"] = worst * 100
    return found, complaints


def bench(deck, out, cell="ecrl_buf_1", devices=False):
    """runs a composed deck and reads it, with the dissipation check where the deck carries its lines"""
    expect = [f"{cell}_energy_ten_fj"]
    if devices:
        expect += ["measured_from_ns", "dissipation_first", "dissipation_second", "input_first", "input_second"]

    # the reader takes every waveform in the folder, so an earlier deck's copies go first
    for stale in Path(out).glob("*" + SUFFIX):
        stale.unlink()
    result = spice.run(deck, out, expect=expect)
    found, complaints, measured = evaluate(out, Path(out) / "ngspice.log")
    found[f"{cell}_energy_ten_fj"] = result.figures[f"{cell}_energy_ten_fj"]
    if not devices:
        return found, complaints

    cycles = measured[cell]
    if abs(result.figures["measured_from_ns"] - cycles[0].start * 1e9) > 1e-3:
        raise EnergyError(f"the deck measures dissipation from {result.figures['measured_from_ns']:.4f} ns, the "
                          f"reader from {cycles[0].start * 1e9:.4f} ns")
    more, said = balance(cycles, result.figures)
    found.update({f"{cell}_{name}": value for name, value in more.items()})
    return found, complaints + said


def run(corner, out, cell="ecrl_buf_1", deck=DECK, netlist=None):
    """the bench on the extracted cell at one corner, as the datasheet quotes it"""
    netlist = Path(netlist) if netlist else EXTRACTED / f"{cell}.spice"
    try:
        text = Path(deck).read_text()
        cells = netlist.read_text()
    except OSError as error:
        raise EnergyError(f"cannot read {error.filename}: {error.strerror}") from None
    saves, control = dissipation(text, cells, cell)

    # the deck drives every logic cell, so the others come from their extracted netlists
    netlists = [netlist if name == cell else EXTRACTED / f"{name}.spice"
                for name, each in catalogue.CELLS.items() if each.is_logic]
    composed = compose(text, spice.header(spice.corner(corner), netlists), saves, control)
    return bench(composed, out, cell, devices=True)


def report(found, complaints):
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for complaint in complaints:
        print(complaint, file=sys.stderr)
    return 1 if complaints else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.energy")
    commands = parser.add_subparsers(dest="command")
    post = commands.add_parser("post", help="read a signoff run's folder (the default, from $SIGNOFF_DIR)")
    post.add_argument("--folder")
    simulate = commands.add_parser("run", help="run the bench on the extracted cell at one corner")
    simulate.add_argument("--corner", required=True)
    simulate.add_argument("--out", required=True)
    simulate.add_argument("--cell", default="ecrl_buf_1")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "run":
            return report(*run(arguments.corner, arguments.out, arguments.cell))
        folder = getattr(arguments, "folder", None) or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise EnergyError("no run folder: give --folder or set SIGNOFF_DIR")
        found, complaints, _ = evaluate(folder, Path(folder) / "run.log")
        return report(found, complaints)
    except (EnergyError, spice.SimulationError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
