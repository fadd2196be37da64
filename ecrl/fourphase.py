import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from ecrl import catalogue, characterise, liberty, spice
from ecrl.levels import LevelError, stated

ROOT = spice.ROOT
CONFIG = ROOT / "signoff" / "ecrl.toml"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = ROOT / "build" / "verilog"

QUARTERS_PS = (5000, 1000)

# X in each cycle, where each cycle takes the next input vector that gives its value, so that every
# valid vector of a cell with three pairs or fewer is driven
SEQUENCE = (0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0)

# sample points in quarters after the start of a cycle's evaluate quarter
POINTS = (
    ("evaluate_end", Fraction(1), "evaluate end"),
    ("hold_mid", Fraction(3, 2), "hold middle"),
    ("hold_end", Fraction(2), "hold end"),
    ("wait_mid", Fraction(7, 2), "wait middle"),
)
HOLD_POINTS = ("hold_mid", "hold_end")

# the specification asks for a valid level by the middle of the hold quarter, so the end of
# evaluate is printed but not judged: at short quarters the rising rail is still on its way
JUDGED = ("hold_mid", "hold_end", "wait_mid")
RANGE = ROOT / "build" / "working_range" / "working_range.toml"

BENCH_FIRST_LINE = "// written by ecrl/fourphase.py"
DECK_FIRST_LINE = "* written by ecrl/fourphase.py"
TABLE_FIRST_LINE = "# written by ecrl/fourphase.py"
SAMPLE_LINE = re.compile(r"^sample (\S+)((?: [01xz])+)$")
END_LINE = "end of bench"

class FourPhaseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    name: str
    quarter_ps: int
    cycle: int
    point: str
    time_ps: int
    value: int


@dataclass(frozen=True)
class Reading:
    sample: Sample
    rail: str
    volts: float | None
    transistors: str
    model: str
    problem: str


def levels(cell, vdd, path=CONFIG):
    """highest 0 and lowest 1 of each output rail, from the cell's levels in the configuration"""
    try:
        return stated(cell.name, cell.outputs, vdd, path)
    except LevelError as error:
        raise FourPhaseError(str(error)) from None


def bit(volts, level):
    low, high = level
    if volts >= high:
        return "1"
    if volts <= low:
        return "0"
    return "-"


def true_rails(cell):
    return [name for name in cell.inputs if not name.endswith("_N")]


def vectors(cell, sequence):
    """an input vector for each cycle, the true rails' values, giving X as the sequence asks"""
    names = true_rails(cell)
    found = {0: [], 1: []}
    for number in range(2 ** len(names)):
        vector = tuple(number >> place & 1 for place in reversed(range(len(names))))
        try:
            value = liberty.evaluate(cell.function, dict(zip(names, vector)))
        except liberty.LibertyError as error:
            raise FourPhaseError(f"{cell.name}: {error}") from None
        found[int(value)].append(vector)
    chosen, used = [], {0: 0, 1: 0}
    for value in sequence:
        if not found[value]:
            raise FourPhaseError(f"{cell.name}: no input vector gives X = {value}")
        chosen.append(found[value][used[value] % len(found[value])])
        used[value] += 1
    return chosen


def waveforms(cell, sequence):
    """PC and every input rail as corners in whole quarters and levels of 0 or 1 (times vdd)"""
    names = true_rails(cell)
    pc = [(0, 0)]
    inputs = {name: [(0, 0)] for name in cell.inputs}
    for index, vector in enumerate(vectors(cell, sequence)):
        start = 1 + 4 * index
        pc += [(start, 0), (start + 1, 1), (start + 2, 1), (start + 3, 0)]

        # the previous stage evaluates in our wait quarter and recovers in our hold quarter
        for name, bit in zip(names, vector):
            rail = inputs[name if bit else f"{name}_N"]
            rail += [(start - 1, 0), (start, 1), (start + 1, 1), (start + 2, 0)]
    stop = 1 + 4 * len(sequence)
    shapes = {"PC": pc} | inputs
    for corners in shapes.values():
        corners.append((stop, 0))
    return {name: tidy(corners) for name, corners in shapes.items()}, stop


def tidy(corners):
    kept = []
    for corner in corners:
        if kept and kept[-1][0] == corner[0]:
            if kept[-1][1] != corner[1]:
                raise FourPhaseError(f"a step at quarter {corner[0]}")
            continue
        kept.append(corner)
    return kept


def pwl(corners):
    points = []
    for quarters, level in corners:
        time = "0" if quarters == 0 else f"{{{quarters}*quarter}}"
        points.append(f"{time} {'{vdd}' if level else '0'}")
    return "pwl(" + " ".join(points) + ")"


def digitise(corners, quarter_ps):
    """events of a rail read as 1 above vdd/2, on the testbench's 1 ps grid"""
    events = [(0, corners[0][1])]
    for (start, before), (end, after) in zip(corners, corners[1:]):
        if before == after:
            continue
        middle = Fraction(start + end, 2) * quarter_ps

        # a rail exactly at vdd/2 reads 0, so a rising edge lands one step after its midpoint
        time = math.floor(middle) + 1 if after else math.ceil(middle)
        events.append((time, after))
    return events


def samples(sequence, quarter_ps):
    found = []
    for index, value in enumerate(sequence):
        start = 1 + 4 * index
        for point, offset, _ in POINTS:
            time = (start + offset) * quarter_ps
            if time.denominator != 1:
                raise FourPhaseError(f"sample {point} of a {quarter_ps} ps quarter is off the 1 ps grid")
            name = f"q{quarter_ps}_c{index + 1:02d}_{point}"
            found.append(Sample(name, quarter_ps, index + 1, point, int(time), value))
    return found


def figure(sample, rail):
    return f"{sample.name}_{rail}".lower()


def deck(cell, corner, netlist, quarters_ps=QUARTERS_PS, sequence=SEQUENCE):
    shapes, stop = waveforms(cell, sequence)
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
    pins = " ".join(nodes.get(pin, pin.lower()) for pin in cell.pins)

    lines = [DECK_FIRST_LINE, spice.header(corner, [netlist]).rstrip("\n"),
             f".param quarter={quarters_ps[0]}p", "",
             "vpwr vpwr 0 {vdd}",
             f"vpc pc 0 {pwl(shapes['PC'])}"]
    lines += [f"v{name.lower()} {name.lower()} 0 {pwl(shapes[name])}" for name in cell.inputs]
    lines.append(f"xdut {pins} {cell.name}")
    load = catalogue.LOAD_PER_DRIVE * catalogue.drive(cell.name)
    for rail in cell.outputs:
        lines.append(f"cload_{rail.lower()} {rail.lower()} 0 {load:g}")

    # one process, the models loaded once, each quarter after a reset
    lines += ["", ".control"]
    expected = []
    for number, quarter_ps in enumerate(quarters_ps):
        if number:
            lines += [f"alterparam quarter={quarter_ps}p", "reset"]
        lines.append(f"tran {quarter_ps // 200}p {stop * quarter_ps}p 0 {quarter_ps // 100}p")
        for sample in samples(sequence, quarter_ps):
            for rail in cell.outputs:
                name = figure(sample, rail)
                expected.append(name)
                lines.append(f"meas tran {name} find v({rail.lower()}) at={sample.time_ps}p")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), expected


def bench(cell, quarters_ps=QUARTERS_PS, sequence=SEQUENCE):
    shapes, stop = waveforms(cell, sequence)
    signals = {name: name for name in shapes}
    ports = cell.inputs + ("PC",) + cell.outputs
    rails = ", ".join(cell.outputs)

    lines = [BENCH_FIRST_LINE, "`timescale 1ps/1ps", "module fourphase_bench;",
             f"  reg {', '.join(cell.inputs + ('PC',))};", f"  wire {rails};", "",
             f"  {cell.name} dut ({', '.join(f'.{port}({port})' for port in ports)});", ""]

    stimulus = []
    reads = []
    offset = 0
    for quarter_ps in quarters_ps:
        events = {}
        for shape, signal in signals.items():
            for time, value in digitise(shapes[shape], quarter_ps):
                events.setdefault(offset + time, []).append(f"{signal} = {value};")
        stimulus.append(events)
        for sample in samples(sequence, quarter_ps):
            reads.append((offset + sample.time_ps, sample.name))
        offset += stop * quarter_ps

    lines.append("  initial begin")
    now = 0
    for events in stimulus:
        for time in sorted(events):
            lines.append(f"    #{time - now} {' '.join(events[time])}")
            now = time
    lines += ["  end", "", "  // strobe reads the outputs after every change of the same step",
              "  initial begin"]
    now = 0
    formats = " ".join("%b" for _ in cell.outputs)
    for time, name in reads:
        lines.append(f"    #{time - now} $strobe(\"sample {name} {formats}\", {rails});")
        now = time
    lines += [f"    #1 $display(\"{END_LINE}\");", "  end", "endmodule", ""]
    return "\n".join(lines)


def parse_vvp(text, rails):
    found = {}
    ended = False
    for line in text.splitlines():
        if ended:
            raise FourPhaseError(f"vvp printed after the end of the bench: {line!r}")
        if line == END_LINE:
            ended = True
            continue
        match = SAMPLE_LINE.match(line)
        if not match or len(match.group(2).split()) != len(rails):
            raise FourPhaseError(f"cannot read vvp line {line!r}")
        if match.group(1) in found:
            raise FourPhaseError(f"vvp printed sample {match.group(1)} twice")
        found[match.group(1)] = dict(zip(rails, match.group(2).split()))
    if not ended:
        raise FourPhaseError("vvp output ends before the bench did")
    return found


def compare(expected, readings, model, level):
    """every rail of every sample from both sides, with an empty problem where they agree"""
    rows = []
    for sample in expected:
        for rail in level:
            volts = readings.get(figure(sample, rail))
            transistors = "?" if volts is None else bit(volts, level[rail])
            said = model.get(sample.name, {}).get(rail, "?")
            if volts is None:
                problem = "no transistor reading"
            elif said == "?":
                problem = "no model sample"
            elif transistors == "-":
                problem = "between the levels"
            elif said not in "01":
                problem = f"model reads {said}"
            elif said != transistors:
                problem = "disagree"
            else:
                problem = ""
            rows.append(Reading(sample, rail, volts, transistors, said, problem))
    extra = sorted(set(model) - {sample.name for sample in expected})
    if extra:
        raise FourPhaseError(f"vvp printed an unexpected sample {extra[0]}")
    return rows


def held_after_one(rows, rail):
    """design review R2, the true output in the hold quarter after a result of 1"""
    return [row for row in rows if row.rail == rail and row.sample.point in HOLD_POINTS
            and row.sample.value == 1]


def extreme(rows, wanted):
    """the weakest rail of those the model reads as wanted"""
    volts = [row.volts for row in rows if row.volts is not None and row.model == wanted]
    if not volts:
        return None
    return min(volts) if wanted == "1" else max(volts)


def volts_text(value):
    return "-" if value is None else f"{value:.3f} V"


def summary(rows, rail):
    lines = [f"{'quarter':<9}{'point':<15}{'readings':>9}{'agree':>7}{'lowest 1':>11}{'highest 0':>11}"]
    for quarter_ps in dict.fromkeys(row.sample.quarter_ps for row in rows):
        for point, _, label in POINTS:
            group = [row for row in rows if row.sample.quarter_ps == quarter_ps and row.sample.point == point]
            agree = sum(1 for row in group if not row.problem)
            lines.append(f"{quarter_ps / 1000:g} ns".ljust(9) + f"{label:<15}{len(group):>9}{agree:>7}"
                         f"{volts_text(extreme(group, '1')):>11}{volts_text(extreme(group, '0')):>11}")

    lines.append("")
    for quarter_ps in dict.fromkeys(row.sample.quarter_ps for row in rows):
        group = held_after_one([row for row in rows if row.sample.quarter_ps == quarter_ps], rail)
        kept = sum(1 for row in group if row.transistors == "1" and row.model == "1")
        lowest = min((row.volts for row in group if row.volts is not None), default=None)
        lines.append(f"R2 at {quarter_ps / 1000:g} ns, hold with null inputs after a 1: {rail} = 1 "
                     f"in both at {kept} of {len(group)} readings, lowest {volts_text(lowest)}")
    return lines


def failures(rows, rail):
    bad = [row for row in rows if row.problem and row.sample.point in JUDGED]
    held = held_after_one(rows, rail)
    if not held:
        bad.append(None)
    bad += [row for row in held if not row.problem and row.transistors != "1"]
    return bad


def describe(row):
    if row is None:
        return "no hold reading after a 1, so design review R2 is not shown"
    sample = row.sample
    return (f"{sample.quarter_ps / 1000:g} ns cycle {sample.cycle} {sample.point} {row.rail}: "
            f"{volts_text(row.volts)} reads {row.transistors}, model {row.model}, "
            f"{row.problem or 'held rail lost'}")


def table(rows):
    lines = [TABLE_FIRST_LINE, "quarter_ps\tcycle\tpoint\tinput\trail\tvolts\ttransistors\tmodel\tproblem"]
    for row in rows:
        sample = row.sample
        volts = "" if row.volts is None else f"{row.volts:.4f}"
        lines.append(f"{sample.quarter_ps}\t{sample.cycle}\t{sample.point}\t{sample.value}\t{row.rail}\t"
                     f"{volts}\t{row.transistors}\t{row.model}\t{row.problem}")
    return "\n".join(lines) + "\n"


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FourPhaseError(f"{name} is not on PATH")
    return path


def simulate_model(cell, model, out, quarters_ps=QUARTERS_PS, sequence=SEQUENCE):
    compiler, simulator = tool("iverilog"), tool("vvp")
    model, out = Path(model), Path(out)
    if not model.is_file():
        raise FourPhaseError(f"no Verilog model at {model}")
    out.mkdir(parents=True, exist_ok=True)
    (out / "bench.v").write_text(bench(cell, quarters_ps, sequence))

    compiled = subprocess.run([compiler, "-g2005", "-s", "fourphase_bench", "-o", "bench.vvp",
                               "bench.v", str(model.resolve())],
                              cwd=out, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (out / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        said = (compiled.stderr.strip() or compiled.stdout.strip()).splitlines()
        raise FourPhaseError(f"iverilog exited {compiled.returncode}: {said[0] if said else 'no message'}")

    run = subprocess.run([simulator, "-n", "bench.vvp"], cwd=out, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (out / "vvp.log").write_text(run.stdout)
    (out / "vvp.err").write_text(run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        said = run.stderr.strip().splitlines()
        raise FourPhaseError(f"vvp exited {run.returncode}: {said[0] if said else 'no message'}")
    return parse_vvp(run.stdout, cell.outputs)


def netlist_of(cell):
    return EXTRACTED / f"{cell}.spice"


def model_of(cell):
    return MODELS / f"{cell}.v"


def logic_cell(name):
    """a logic cell of the catalogue that this bench can drive: pairs of input rails, each true rail
    before its complement, and a function of the true rails"""
    try:
        cell = catalogue.cell(name)
    except KeyError as error:
        raise FourPhaseError(error.args[0]) from None
    if not cell.is_logic:
        raise FourPhaseError(f"{name} is not a logic cell")
    paired = tuple(rail for true in true_rails(cell) for rail in (true, f"{true}_N"))
    if not paired or cell.inputs != paired:
        raise FourPhaseError(f"{name} has inputs {' '.join(cell.inputs)}, not pairs of rails")
    vectors(cell, (0, 1))
    return cell


def bench_corner(cell_name, name, out, netlist=None, model=None, config=CONFIG,
                 quarters_ps=QUARTERS_PS, sequence=SEQUENCE):
    cell = logic_cell(cell_name)
    netlist = netlist_of(cell.name) if netlist is None else netlist
    model = model_of(cell.name) if model is None else model
    corner = spice.corner(name)
    level = levels(cell, corner.vdd, config)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    text, expected_figures = deck(cell, corner, netlist, quarters_ps, sequence)
    result = spice.run(text, out, expect=expected_figures)
    model_bits = simulate_model(cell, model, out, quarters_ps, sequence)
    expected = [sample for quarter_ps in quarters_ps for sample in samples(sequence, quarter_ps)]
    rows = compare(expected, result.figures, model_bits, level)
    (out / "samples.tsv").write_text(table(rows))
    return cell, corner, level, rows, result.seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.fourphase")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, help="build/extracted/CELL.spice unless given")
    parser.add_argument("--model", type=Path, help="build/verilog/CELL.v unless given")
    parser.add_argument("--range", type=Path, default=RANGE)
    parser.add_argument("--config", type=Path, default=CONFIG, help="the configuration that states each cell's levels")
    arguments = parser.parse_args(argv)

    try:
        logic_cell(arguments.cell)

        # the longest and the shortest quarter of the working range
        shortest, longest = characterise.working_range(arguments.range)
        quarters_ps = (round(longest / 1e-12), round(shortest / 1e-12))
        cell, corner, level, rows, seconds = bench_corner(arguments.cell, arguments.corner, arguments.out,
                                                          arguments.netlist, arguments.model, arguments.config,
                                                          quarters_ps=quarters_ps)
    except (FourPhaseError, characterise.CharacteriseError, spice.SimulationError, KeyError,
            OSError) as error:
        print(f"fourphase {arguments.cell} {arguments.corner}: FAIL, {error}")
        return 1

    rail = cell.outputs[0]
    print(f"fourphase {cell.name} {corner.name}, ngspice {seconds:.1f} s")
    for name, (low, high) in level.items():
        print(f"{name}: 0 at or below {low:.3f} V, 1 at or above {high:.3f} V")
    print()
    print("\n".join(summary(rows, rail)))
    bad = failures(rows, rail)
    for row in bad:
        print(describe(row))
    lagging = [row for row in rows if row.problem and row.sample.point not in JUDGED]
    for row in lagging:
        print(f"not judged: {describe(row)}")
    agree = sum(1 for row in rows if not row.problem)
    print(f"verdict: {'FAIL' if bad else 'pass'}, {agree} of {len(rows)} readings agree, "
          f"{len(lagging)} unjudged readings at the end of evaluate disagree")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
