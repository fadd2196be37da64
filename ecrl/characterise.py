import argparse
import json
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ecrl import catalogue, spice, waveform
from ecrl.liberty import THRESHOLDS

FIRST_LINE = "written by the hoist-charge characterisation (ecrl/characterise.py)"
RANGE = Path("reports/working_range.toml")

# loads of the index, as shares of max_capacitance
LOAD_SHARES = (0.1, 0.4, 1.0)

# each search drives this many staggered copies per transient, for this many transients; the first
# pass spans the search range, and later passes try points strictly inside the last bracket
COPIES = 4
PASSES = 4

# the measured cycle; the cycles before it toggle
CYCLE = 3

# push-out rule for setup, against the library's rise delay, and disturbance rule for hold
DELAY_GROWTH = 1.10
DISTURBANCE = 0.10

# print step in quarters, and the largest time step of each transient as a share of the quarter
# bounded in seconds. the rise delay and the energy follow the latch's jump, which lasts about as
# long at every quarter, so the delay copies take a short bound; a search compares copies within one
# transient, whose errors largely cancel, and settles at a longer step (reports/time_step.md)
STEPS_PER_QUARTER = 100
ARC_STEP = (0.05, 25e-12)
SEARCH_STEP = (0.025, 250e-12)
SAVED = 2 + 4 * CYCLE - 1.5

# transients stop once the next cycle's rail, moved as early as a hold search moves it, has risen
STOP = 2 + 4 * (CYCLE + 1) + 0.5


class CharacteriseError(RuntimeError):
    pass


def drive(cell):
    try:
        return catalogue.drive(cell.name)
    except ValueError as error:
        raise CharacteriseError(str(error)) from None


def working_range(path=RANGE):
    """shortest and longest quarter of the working range, in seconds"""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise CharacteriseError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    try:
        shortest = float(table["range"]["shortest_ns"]) * 1e-9
        longest = float(table["range"]["longest_ns"]) * 1e-9
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError(f"{path} has no [range] with shortest_ns and longest_ns") from None
    if not 0 < shortest < longest:
        raise CharacteriseError(f"{path} gives an empty range")
    return shortest, longest


def quarters(shortest, longest):
    """the index: both ends of the range and their geometric mean, rounded to 10 ps"""
    middle = round((shortest * longest) ** 0.5 / 1e-11) * 1e-11
    return [shortest, middle, longest]


def loads(cell):
    return [share * catalogue.LOAD_PER_DRIVE * drive(cell) for share in LOAD_SHARES]


# input vectors, and what the networks do with them

def pairs(cell):
    """the input pairs of the cell, as (true rail, complement rail), in port order"""
    found = [(name, f"{name}_N") for name in cell.inputs if not name.endswith("_N")]
    if not found or sorted(rail for pair in found for rail in pair) != sorted(cell.inputs):
        raise CharacteriseError(f"{cell.name}: every input must belong to a pair of a true and a complement rail")
    return found


def vectors(cell):
    """every valid input vector, as the value of each true rail, from all ones down"""
    names = [true_rail for true_rail, _ in pairs(cell)]
    count = len(names)
    return [{name: number >> (count - 1 - place) & 1 for place, name in enumerate(names)}
            for number in range(2 ** count - 1, -1, -1)]


def label(vector):
    return " ".join(f"{name}={value}" for name, value in vector.items())


def levels(cell, vector):
    """the level of every input rail for one valid vector"""
    found = {}
    for true_rail, complement in pairs(cell):
        if vector.get(true_rail) not in (0, 1):
            raise CharacteriseError(f"{cell.name}: the vector {label(vector)} gives {true_rail} no value")
        found[true_rail] = vector[true_rail]
        found[complement] = 1 - vector[true_rail]
    return found


def conducts(network, rails):
    """whether a pull-down network conducts with its gates at the given levels"""
    if isinstance(network, str):
        if network not in rails:
            raise CharacteriseError(f"{network} drives a network but is not an input rail")
        return bool(rails[network])
    kind, *parts = network
    if kind == "series":
        return all(conducts(part, rails) for part in parts)
    if kind == "parallel":
        return any(conducts(part, rails) for part in parts)
    raise CharacteriseError(f"a network joins its parts in '{kind}', neither series nor parallel")


def rising(cell, vector):
    """the output that rises with PC on this vector: X where the network of X_N pulls it down"""
    rails = levels(cell, vector)
    down_x_n = conducts(cell.pull_x_n, rails)
    down_x = conducts(cell.pull_x, rails)
    if down_x_n == down_x:
        raise CharacteriseError(f"{cell.name}: {'both networks conduct' if down_x else 'neither network conducts'} "
                                f"on {label(vector)}")
    return "X" if down_x_n else "X_N"


def controlling(cell, true_rail):
    """values of the other pairs under which this pair decides the output"""
    found = []
    for vector in vectors(cell):
        if vector[true_rail] != 1:
            continue
        side = {name: value for name, value in vector.items() if name != true_rail}
        if rising(cell, vector) != rising(cell, dict(vector, **{true_rail: 0})):
            found.append(side)
    if not found:
        raise CharacteriseError(f"{cell.name}: {true_rail} decides the output under no values of the other pairs")
    return found


def opposite(cell, vector):
    """a vector that raises the other output: every pair flipped where that serves, else the
    first such vector from all ones down"""
    up = rising(cell, vector)
    flipped = {name: 1 - value for name, value in vector.items()}
    if rising(cell, flipped) != up:
        return flipped
    return next(other for other in vectors(cell) if rising(cell, other) != up)


def history(cell, vector, before):
    """vectors of cycles 0 to CYCLE: this one at CYCLE, the given one before it, toggling earlier"""
    sequence = [None] * (CYCLE + 1)
    sequence[CYCLE] = vector
    sequence[CYCLE - 1] = before
    for cycle in range(CYCLE - 2, -1, -1):
        sequence[cycle] = opposite(cell, sequence[cycle + 1])
    return sequence


# stimulus, in quarters: PC rise n starts at 2 + 4n; the carrying rail of cycle n
# rises over the quarter before, holds while PC rises and falls while PC is high
def pc_start(cycle):
    return 2 + 4 * cycle


@dataclass
class Pulse:
    rise: float
    fall: float


def nominal(cycle):
    return Pulse(rise=pc_start(cycle) - 1, fall=pc_start(cycle) + 1)


def rail_pulses(cell, sequence):
    """the pulses of every input rail, one in each cycle in which that rail carries"""
    found = {rail: {} for pair in pairs(cell) for rail in pair}
    for cycle, vector in enumerate(sequence):
        for rail, level in levels(cell, vector).items():
            if level:
                found[rail][cycle] = nominal(cycle)
    return found


def breakpoints(rail_pulses):
    points = [(0.0, 0)]
    for cycle in sorted(rail_pulses):
        pulse = rail_pulses[cycle]
        corners = [(pulse.rise, 0), (pulse.rise + 1, 1), (pulse.fall, 1), (pulse.fall + 1, 0)]
        if corners[0][0] < points[-1][0] or pulse.fall < pulse.rise + 1:
            raise CharacteriseError(f"pulses overlap in cycle {cycle}")
        points += corners
    if len(points) == 1:
        points.append((1.0, 0))
    return points


def toggling(value, before):
    """a sequence ending in value at CYCLE, with the value before it given and toggling earlier"""
    sequence = [0] * (CYCLE + 1)
    sequence[CYCLE] = value
    sequence[CYCLE - 1] = before
    for cycle in range(CYCLE - 2, -1, -1):
        sequence[cycle] = 1 - sequence[cycle + 1]
    return sequence


@dataclass
class Copy:
    """one copy of the delay transient: a history of vectors ending at CYCLE, at one load"""
    name: str
    sequence: list
    load: int
    history: str


def delay_copies(cell, count):
    """every valid vector at CYCLE, after the other output (toggled) and after itself (repeated), at each load"""
    copies = []
    for index in range(count):
        for number, vector in enumerate(vectors(cell)):
            for kind, before in (("toggled", opposite(cell, vector)), ("repeated", vector)):
                copies.append(Copy(f"d{number}{kind[0]}{index}", history(cell, vector, before), index, kind))
    return copies


@dataclass
class Search:
    """one constraint search: the edge it moves, and how far, in quarters from the nominal edge;
    offset_zero is the constraint of the nominal edge, from which a setup falls by the offset and
    a hold moves with it; side holds the other pairs at values under which this one decides"""
    name: str
    pin: str
    kind: str
    sense: str
    history: str
    sequence: list
    moved: str
    cycle: int
    edge: str
    offset_zero: float
    low: float
    high: float
    pair: tuple = ("A", "A_N")
    side: dict = None

    def vectors(self):
        return [dict(self.side or {}, **{self.pair[0]: value}) for value in self.sequence]

    def rails(self, delta, cell):
        found = rail_pulses(cell, self.vectors())
        pulse = found[self.moved][self.cycle]
        if self.edge == "whole":
            found[self.moved][self.cycle] = Pulse(pulse.rise + delta, pulse.fall + delta)
        elif self.edge == "fall":
            found[self.moved][self.cycle] = Pulse(pulse.rise, pulse.fall + delta)
        else:
            found[self.moved][self.cycle] = Pulse(pulse.rise + delta, pulse.fall)
        return found


def searches(cell):
    """setup and hold of each input rail, both senses, each history where it is free, under every
    value of the other pairs that lets the rail decide"""
    found = []
    for pair in pairs(cell):
        true_rail, complement = pair
        for side in controlling(cell, true_rail):
            suffix = "".join(f".{name}={value}" for name, value in side.items())
            for pin in pair:
                value = 1 if pin == true_rail else 0

                def add(kind, sense, history, sequence, cycle, edge, offset_zero, low, high):
                    found.append(Search(f"{pin}.{kind}.{sense}.{history}{suffix}", pin, kind, sense, history,
                                        sequence, pin, cycle, edge, offset_zero, low, high, pair, dict(side)))

                for history, before in (("toggled", 1 - value), ("repeated", value)):
                    # pin rises late to carry this cycle's value
                    add("setup", "rise", history, toggling(value, before), CYCLE, "whole", 1.0, 0.0, 1.5)
                    # pin goes null early after carrying this cycle's value
                    add("hold", "fall", history, toggling(value, before), CYCLE, "fall", 0.75, -0.95, 0.0)
                    # pin rises early to carry the next value while the other rail's result is held
                    add("hold", "rise", history, toggling(1 - value, 1 - before) + [value], CYCLE + 1, "rise",
                        3.0, -3.0, 0.0)
                # pin, which carried the last value, goes null late while the other rail rises
                add("setup", "fall", "toggled", toggling(1 - value, value), CYCLE - 1, "fall", 3.25, 1.75, 3.75)
    return found


def deltas(search, low, high):
    """evenly spaced offsets from one end of a search range to the other, both included"""
    step = (high - low) / (COPIES - 1)
    return [low + index * step for index in range(COPIES)]


def interior(low, high):
    """evenly spaced offsets strictly inside a bracket, whose ends are already judged"""
    step = (high - low) / (COPIES + 1)
    return [low + index * step for index in range(1, COPIES + 1)]


def node(rail, name):
    return f"{rail.lower()}_{name}"


def largest_step(quarter, rule, scale=1.0):
    """the largest time step of a transient; the time-step study runs every transient at half of it"""
    share, bound = rule
    return scale * min(share * quarter, bound)


def transient(quarter, rule, scale):
    return (f"tran {quarter / STEPS_PER_QUARTER:.4g} {STOP * quarter:.6g} {SAVED * quarter:.6g} "
            f"{largest_step(quarter, rule, scale):.4g}")


class Bench:
    """the netlists of one session, the delay copies in one and the searches in the other; every
    source is numeric, and each pass alters them"""

    def __init__(self, cell, corner, netlist):
        self.cell = cell
        self.corner = corner
        self.netlist = netlist
        self.rails = [rail for pair in pairs(cell) for rail in pair]
        self.loads = loads(cell)
        self.copies = delay_copies(cell, len(self.loads))
        self.searches = searches(cell)

        # searches whose nominal stimulus agrees up to the judged window share one reference copy
        self.references = {}
        known = {}
        for number, search in enumerate(self.searches):
            search.number = number
            nominal_vectors = search.vectors()[:CYCLE + 1]
            key = tuple(tuple(sorted(vector.items())) for vector in nominal_vectors)
            if key not in known:
                known[key] = f"n{len(known)}"
                self.references[known[key]] = nominal_vectors
            search.reference = known[key]

    def instance(self, name, pc, load):
        nets = {rail: node(rail, name) for rail in self.rails}
        nets.update({"PC": pc, "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
                     "X": f"x_{name}", "X_N": f"xn_{name}"})
        ports = " ".join(nets[pin] for pin in self.cell.pins)
        return [f"xc_{name} {ports} {self.cell.name}",
                f"cx_{name} x_{name} 0 {load:g}",
                f"cxn_{name} xn_{name} 0 {load:g}"]

    def leakage_states(self):
        """input rails and PC of each state whose leakage the library states: PC high with every
        valid vector, and PC low with null inputs"""
        states = []
        for number, vector in enumerate(vectors(self.cell)):
            states.append((f"l{number}", dict(levels(self.cell, vector), PC=1)))
        states.append((f"l{len(states)}", dict({rail: 0 for rail in self.rails}, PC=0)))
        return states

    def arc_waves(self, quarter):
        """every piecewise linear source of the delay copies and its breakpoints in seconds"""
        vdd = self.corner.vdd
        found = {"vpc": scaled(self.pc_points(), quarter, vdd)}
        for copy in self.copies:
            found[f"vpc_{copy.name}"] = found["vpc"]
            found.update(rail_sources(copy.name, rail_pulses(self.cell, copy.sequence), quarter, vdd))
        return found

    def search_waves(self, quarter):
        """every piecewise linear source of the searches; the rail a search moves holds its nominal
        pulses here, and the moved pulse comes from moved_pulse"""
        vdd = self.corner.vdd
        found = {"vpc": scaled(self.pc_points(), quarter, vdd)}
        for name, sequence in self.references.items():
            found.update(rail_sources(name, rail_pulses(self.cell, sequence), quarter, vdd))
        for search in self.searches:
            rails = rail_pulses(self.cell, search.vectors())
            base = {cycle: pulse for cycle, pulse in rails[search.moved].items() if cycle != search.cycle}
            for copy in range(COPIES):
                name = f"k{search.number}_{copy}"
                found.update(rail_sources(name, {rail: points for rail, points in rails.items()
                                                 if rail != search.moved}, quarter, vdd))
                found[f"v{node(search.moved, name)}_base"] = scaled(breakpoints(base), quarter, vdd)
        return found

    def moved_pulse(self, search, name):
        """the moved pulse as a behavioural source on top of the nominal ones, shifted by its offset
        node in quarters and scaled by the quarter node, so that a pass alters two numbers"""
        rail = node(search.moved, name)
        pulse = nominal(search.cycle)
        rise = 1 if search.edge in ("whole", "rise") else 0
        fall = 1 if search.edge in ("whole", "fall") else 0
        moment = "time / v(quarter)"
        offset = f"v(d_{name})"
        return (f"b{rail} {rail} {rail}_base v = {self.corner.vdd:g} * max(0, min(1, min("
                f"{moment} - {pulse.rise:g} - {rise} * {offset}, {pulse.fall + 1:g} - {moment} + {fall} * {offset})))")

    def offsets(self, offsets):
        """the offset source of every search copy, in quarters, each checked against its neighbours"""
        found = {}
        for search in self.searches:
            for copy, delta in enumerate(offsets[search.name]):
                breakpoints(search.rails(delta, self.cell)[search.moved])
                found[f"vd_k{search.number}_{copy}"] = delta
        return found

    def header(self, quarter, waves):
        # KLU factors the matrix of several hundred copies in a third of Sparse 1.3's time, with
        # the same time points and iterations
        vdd = self.corner.vdd
        lines = [f"* {self.cell.name} characterisation at {self.corner.name}",
                 spice.header(self.corner, [self.netlist]).rstrip(),
                 ".options klu",
                 f"vpwr vpwr 0 {vdd:g}",
                 f"vquarter quarter 0 {quarter:g}"]
        for source, points in waves.items():
            lines.append(f"{source} {source[1:]} 0 pwl({' '.join(f'{value:.6g}' for value in points)})")
        return lines

    def arc_deck(self, quarter):
        """the delay copies and the static states of the leakage"""
        vdd = self.corner.vdd
        lines = self.header(quarter, self.arc_waves(quarter))
        for copy in self.copies:
            lines += self.instance(copy.name, f"pc_{copy.name}", self.loads[copy.load])
        for name, state in self.leakage_states():
            nets = {rail: node(rail, name) for rail in self.rails}
            nets.update({"PC": f"pc_{name}", "VGND": "0", "VNB": "0", "VPB": f"vpwr_{name}",
                         "VPWR": f"vpwr_{name}", "X": f"x_{name}", "X_N": f"xn_{name}"})
            for rail in self.rails:
                lines.append(f"v{nets[rail]} {nets[rail]} 0 {state[rail] * vdd:g}")
            lines.append(f"vpc_{name} pc_{name} 0 {state['PC'] * vdd:g}")
            lines.append(f"vpwr_{name} vpwr_{name} 0 {vdd:g}")
            lines.append(f"xc_{name} {' '.join(nets[pin] for pin in self.cell.pins)} {self.cell.name}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def search_deck(self, quarter, offsets):
        """the reference copies and the staggered copies of every search"""
        lines = self.header(quarter, self.search_waves(quarter))

        # the moved pulses set no breakpoints: staggered edges of hundreds of copies a few
        # picoseconds apart would each force a run of tiny steps on the whole netlist
        for source, delta in self.offsets(offsets).items():
            lines.append(f"{source} {source[1:]} 0 {delta:.9g}")
        for search in self.searches:
            for copy in range(COPIES):
                lines.append(self.moved_pulse(search, f"k{search.number}_{copy}"))

        for name in self.references:
            lines += self.instance(name, "pc", self.loads[-1])
        for search in self.searches:
            for copy in range(COPIES):
                lines += self.instance(f"k{search.number}_{copy}", "pc", self.loads[-1])
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def arc_alterations(self, quarter):
        """every source of the delay copies rescaled to one quarter"""
        return rescaled(self.arc_waves(quarter), quarter)

    def search_alterations(self, quarter, offsets, first=True):
        """the first pass of a quarter rescales every source; later passes move only the offsets"""
        lines = rescaled(self.search_waves(quarter), quarter) if first else []
        lines += [f"alter @{source}[dc] = {delta:.9g}" for source, delta in self.offsets(offsets).items()]
        return lines

    def pc_points(self):
        points = [(0.0, 0)]
        for cycle in range(CYCLE + 2):
            start = pc_start(cycle)
            points += [(start, 0), (start + 1, 1), (start + 2, 1), (start + 3, 0)]
        return points

    def arc_saved(self):
        """vectors of the delay copies, with rail currents at the lightest load"""
        names = ["v(pc)"]
        for copy in self.copies:
            names += [f"v(x_{copy.name})", f"v(xn_{copy.name})", f"v(pc_{copy.name})", f"i(vpc_{copy.name})"]
            if copy.load == 0:
                names += [f"i(v{node(rail, copy.name)})" for rail in self.rails]
        return names

    def search_saved(self):
        """vectors of the searches and their references"""
        names = ["v(pc)"]
        for name in self.references:
            names += [f"v(x_{name})", f"v(xn_{name})"]
        for search in self.searches:
            for copy in range(COPIES):
                number = f"k{search.number}_{copy}"
                names += [f"v(x_{number})", f"v(xn_{number})", f"v({node(search.moved, number)})"]
        return names


def rail_sources(name, pulses, quarter, vdd):
    return {f"v{node(rail, name)}": scaled(breakpoints(points), quarter, vdd) for rail, points in pulses.items()}


def rescaled(waves, quarter):
    lines = [f"alter @{source}[pwl] = [ {' '.join(f'{value:.6g}' for value in points)} ]"
             for source, points in waves.items()]
    lines.append(f"alter @vquarter[dc] = {quarter:.9g}")
    return lines


def scaled(points, quarter, vdd):
    flat = []
    for moment, level in points:
        flat += [moment * quarter, level * vdd]
    return flat


def held_above(trace, net, level, start, end):
    """whether a rail stays at or above level from start to end; at ss the residual of a repeated
    value can sit above the 50% point, and such a rail is valid before PC rises, so its rise is
    bounded by the start of the evaluate quarter and never sets the worst delay"""
    return trace.at(net, start) >= level and trace.extreme(net, start, end, highest=False) >= level


def rise_arrival(trace, net, level, start, end):
    """the first rising crossing of level in the window, or its start for a rail held above it"""
    moment = trace.crossing(net, level, True, start, end)
    if moment is None and held_above(trace, net, level, start, end):
        return start
    return moment


def pc_crossing(trace, level, rising, cycle, quarter):
    start = pc_start(cycle) * quarter
    end = min(start + 3.5 * quarter, trace.time[-1])
    moment = trace.crossing("v(pc)", level, rising, start - 0.5 * quarter, end)
    if moment is None:
        raise CharacteriseError(f"PC never passes {level:g} V in cycle {cycle}")
    return moment


def edges(trace, output, name, cycle, quarter, vdd, pc):
    """delay and slew of one output's rise and fall in one cycle, by the library thresholds"""
    start = pc_start(cycle) * quarter
    net = f"v({'x' if output == 'X' else 'xn'}_{name})"
    rise_end = start + 2 * quarter
    fall_end = start + 4 * quarter
    share = THRESHOLDS

    def cross(level, rising, begin, end):
        moment = trace.crossing(net, level * vdd, rising, begin, end)
        if moment is None:
            raise CharacteriseError(f"{net} never passes {level * vdd:.3f} V "
                                    f"{'rising' if rising else 'falling'} in cycle {cycle}")
        return moment

    def last(level, begin, end):
        """the last rising crossing before end: a rail that starts near the threshold from its
        residual may dip below it and cross again, and the final crossing is the edge"""
        if held_above(trace, net, level * vdd, begin, end):
            return begin
        moment = cross(level, True, begin, end)
        while True:
            later = trace.crossing(net, level * vdd, True, moment + 1e-15, end) if moment < end else None
            if later is None or later <= moment:
                return moment
            moment = later

    pc_rise = pc_crossing(trace, share["input_rise"] * vdd, True, cycle, quarter)
    pc_fall = pc_crossing(trace, share["input_fall"] * vdd, False, cycle, quarter)
    top = cross(share["slew_upper"], True, start, rise_end)
    return {
        "cell_rise": last(share["output_rise"], start, top) - pc_rise,
        "rise_transition": top - last(share["slew_lower"], start, top),
        "cell_fall": cross(share["output_fall"], False, rise_end, fall_end) - pc_fall,
        "fall_transition": cross(share["slew_lower"], False, rise_end, fall_end)
        - cross(share["slew_upper"], False, rise_end, fall_end),
    }


def energy(trace, name, cycle, quarter):
    """energy drawn from one copy's PC source over one period"""
    start = pc_start(cycle) * quarter
    drawn = trace.integral(f"v(pc_{name})", start, start + 4 * quarter, scale=f"i(vpc_{name})")
    return -drawn


def judge(trace, search, copy, reference, quarter, vdd, cell):
    """whether one staggered copy passes its search's rule, and the constraint it stands for"""
    start = pc_start(CYCLE) * quarter
    window = (start, start + 2 * quarter)
    pc_rise = pc_crossing(trace, THRESHOLDS["input_rise"] * vdd, True, CYCLE, quarter)
    number = f"k{search.number}_{copy}"
    rail = f"v({node(search.moved, number)})"

    # constraint from the moved edge's own threshold crossing
    rising_edge = search.edge in ("whole", "rise")
    level = THRESHOLDS["input_rise" if rising_edge else "input_fall"] * vdd
    moment = trace.crossing(rail, level, rising_edge, trace.time[0], trace.time[-1])
    if moment is None:
        raise CharacteriseError(f"{search.name}: the moved edge of copy {copy} is not in the window")
    value = pc_rise - moment if search.kind == "setup" else moment - pc_rise

    up = rising(cell, search.vectors()[CYCLE])
    wrong = "X_N" if up == "X" else "X"
    net = {"X": "x", "X_N": "xn"}
    if search.kind == "setup":
        out = f"v({net[up]}_{number})"
        arrival = rise_arrival(trace, out, THRESHOLDS["output_rise"] * vdd, *window)
        if arrival is None:
            return False, value
        delay = arrival - pc_rise
        wrong_net = f"v({net[wrong]}_{number})"
        rise = trace.extreme(wrong_net, *window) - trace.at(wrong_net, window[0])
        return delay <= DELAY_GROWTH * reference and rise <= DISTURBANCE * vdd, value
    base = search.reference
    worst = max(trace.deviation(f"v({net[output]}_{number})", f"v({net[output]}_{base})", *window)
                for output in ("X", "X_N"))
    return worst <= DISTURBANCE * vdd, value


def merged(results):
    """copies of every pass in order from the nominal end; where two passes tried one offset,
    a failure wins"""
    by_offset = {}
    for delta, passed, value in results:
        key = round(delta, 9)
        if key in by_offset:
            passed = passed and by_offset[key][1]
        by_offset[key] = (delta, passed, value)
    return sorted(by_offset.values(), key=lambda item: abs(item[0]))


def bracket(results):
    """last passing and first failing copy, in order from the nominal end of the search;
    when every copy passes, the limit lies beyond the range and the far end bounds it"""
    if not results or not results[0][1]:
        raise CharacteriseError("the nominal end of the search fails")
    for (delta, passed, value), (next_delta, next_passed, next_value) in zip(results, results[1:]):
        if not next_passed:
            return (delta, value), (next_delta, next_value)
    delta, _, value = results[-1]
    return (delta, value), None


def worst_constraints(bench, found):
    """the largest value of each pin, kind and sense over histories and side values, with its step"""
    constraints = {}
    for search in bench.searches:
        key = f"{search.pin}.{search.kind}.{search.sense}"
        value, step = found[search.name]
        if key not in constraints or value > constraints[key][0]:
            constraints[key] = (value, step)
    return constraints


def characterise(cell, corner, netlist, folder, shortest, longest, scale=1.0):
    bench = Bench(cell, corner, netlist)
    index = quarters(shortest, longest)
    first = {search.name: deltas(search, search.low, search.high) for search in bench.searches}
    folder = Path(folder)
    result = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "quarters": index, "loads": bench.loads, "arcs": {}, "power": {},
              "constraints": {}, "steps": {}, "slowest": {},
              "largest_step": {"arcs": [largest_step(quarter, ARC_STEP, scale) for quarter in index],
                               "searches": [largest_step(quarter, SEARCH_STEP, scale) for quarter in index]}}
    started = time.time()
    arc_session = spice.Session(bench.arc_deck(index[0]), folder / "arcs")
    try:
        search_session = spice.Session(bench.search_deck(index[0], first), folder / "searches")
    except spice.SimulationError:
        arc_session.close(quiet=True)
        raise
    try:
        result["leakage"] = leakage(arc_session, bench)

        # only the written vectors are kept, since ngspice otherwise holds every node of every
        # copy for each transient, which doubled the time of a transient of ecrl_ao21_1
        arc_session.send("save " + " ".join(bench.arc_saved()))
        search_session.send("save " + " ".join(bench.search_saved()))
        for position, quarter in enumerate(index):
            measured = run_quarter(arc_session, search_session, bench, quarter, position, scale)
            for output, tables in measured["arcs"].items():
                for kind, row in tables.items():
                    result["arcs"].setdefault(output, {}).setdefault(kind, []).append(row)
                result["power"].setdefault(output, []).append(measured["power"])
                result["slowest"].setdefault(output, []).append(measured["slowest"][output])
            result.setdefault("charge", []).append(measured["charge"])
            for key, (value, step) in measured["constraints"].items():
                result["constraints"].setdefault(key, []).append(value)
                result["steps"].setdefault(key, []).append(step)
            if position == 0:
                result["capacitance"] = measured["capacitance"]
    finally:
        search_session.close()
        arc_session.close()
    result["seconds"] = time.time() - started
    return result


def leakage(session, bench):
    """power drawn from PC and VPWR in each static state, from an operating point"""
    vdd = bench.corner.vdd
    names = []
    for name, _ in bench.leakage_states():
        names += [f"i(vpc_{name})", f"i(vpwr_{name})"]
    output = session.send("op", "print " + " ".join(names))
    figures = spice.figures(output)
    found = {}
    for name, state in bench.leakage_states():
        try:
            drawn = -figures[f"i(vpc_{name})"] * vdd * state["PC"] - figures[f"i(vpwr_{name})"] * vdd
        except KeyError:
            raise CharacteriseError(f"the operating point printed no current for state {name}") from None
        found[name] = {"state": state, "power": drawn}
    return found


def run_arcs(session, bench, quarter, position, scale):
    """one transient of the delay copies: arcs, energy and pin capacitance"""
    table = session.folder / f"q{position}_arcs.txt"
    session.send(*bench.arc_alterations(quarter), transient(quarter, ARC_STEP, scale),
                 "set wr_singlescale", "set wr_vecnames",
                 f"wrdata {table.name} {' '.join(bench.arc_saved())}", "destroy all")
    trace = waveform.read(table)
    table.unlink()
    return measure_delays(trace, bench, quarter, bench.corner.vdd)


def run_quarter(arc_session, search_session, bench, quarter, position, scale=1.0):
    vdd = bench.corner.vdd
    measured = run_arcs(arc_session, bench, quarter, position, scale)
    ranges = {search.name: (search.low, search.high) for search in bench.searches}
    seen = {search.name: [] for search in bench.searches}
    found = {}
    for attempt in range(PASSES):
        offsets = {}
        for search in bench.searches:
            low, high = ranges[search.name]
            offsets[search.name] = deltas(search, low, high) if attempt == 0 else interior(low, high)
        table = search_session.folder / f"q{position}_pass{attempt}.txt"
        search_session.send(*bench.search_alterations(quarter, offsets, first=attempt == 0),
                              transient(quarter, SEARCH_STEP, scale),
                              "set wr_singlescale", "set wr_vecnames",
                              f"wrdata {table.name} {' '.join(bench.search_saved())}", "destroy all")
        trace = waveform.read(table)
        table.unlink()

        for search in bench.searches:
            reference = None
            if search.kind == "setup":
                reference = push_out_base(reference_delay(trace, search, bench, quarter, vdd),
                                          stated_delay(measured, search, bench))
            for copy, delta in enumerate(offsets[search.name]):
                passed, value = judge(trace, search, copy, reference, quarter, vdd, bench.cell)
                seen[search.name].append((delta, passed, value))
            order = merged(seen[search.name])
            try:
                (good, good_value), failing = bracket(order)
            except CharacteriseError as error:
                said = ", ".join(f"{value * 1e9:.3f} ns {'pass' if passed else 'fail'}"
                                 for _, passed, value in order)
                raise CharacteriseError(f"{search.name} at {quarter * 1e9:g} ns quarters: {error} ({said})") from None
            if failing is None:
                found[search.name] = (good_value, None)
                ranges[search.name] = (good, good)
                continue
            bad, bad_value = failing
            ranges[search.name] = (good, bad)
            found[search.name] = (good_value, abs(bad_value - good_value))

    measured["constraints"] = worst_constraints(bench, found)
    return measured


def stated_delay(measured, search, bench):
    """the rise delay that the library states at this quarter and the searches' load, which is
    the worse history's and the slowest vector's; a repeated value rises early from its residual,
    and 10% of its own delay would reject arrivals that the library's timing allows"""
    up = rising(bench.cell, search.vectors()[CYCLE])
    return measured["arcs"][up]["cell_rise"][-1]


def push_out_base(own, stated):
    """the delay a setup copy may exceed by 10%: the larger of its reference copy's and the library's"""
    return max(own, stated)


def reference_delay(trace, search, bench, quarter, vdd):
    up = rising(bench.cell, search.vectors()[CYCLE])
    net = f"v({'x' if up == 'X' else 'xn'}_{search.reference})"
    start = pc_start(CYCLE) * quarter
    pc_rise = pc_crossing(trace, THRESHOLDS["input_rise"] * vdd, True, CYCLE, quarter)
    arrival = rise_arrival(trace, net, THRESHOLDS["output_rise"] * vdd, start, start + 2 * quarter)
    if arrival is None:
        raise CharacteriseError(f"{search.name}: the reference copy never rises")
    return arrival - pc_rise


def measure_delays(trace, bench, quarter, vdd):
    """slowest vector and worse history for every arc, energy of toggling data, pin capacitance"""
    cell = bench.cell
    arcs = {output: {kind: [None] * len(bench.loads) for kind in
                     ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            for output in ("X", "X_N")}
    slowest = {output: [None] * len(bench.loads) for output in arcs}
    power = [None] * len(bench.loads)
    delivered = [None] * len(bench.loads)
    start = pc_start(CYCLE) * quarter
    for index, load in enumerate(bench.loads):
        group = [copy for copy in bench.copies if copy.load == index]
        for output in arcs:
            runs = [copy for copy in group if rising(cell, copy.sequence[CYCLE]) == output]
            if not runs:
                raise CharacteriseError(f"{cell.name}: no valid vector raises {output}")
            figures = [(edges(trace, output, copy.name, CYCLE, quarter, vdd, None), copy) for copy in runs]
            for kind in arcs[output]:
                arcs[output][kind][index] = max(figure[kind] for figure, _ in figures)
            _, worst = max(figures, key=lambda item: item[0]["cell_rise"])
            slowest[output][index] = label(worst.sequence[CYCLE])

        # energy and PC charge over rise and hold, load included, of the worst toggling vector
        toggled = [copy for copy in group if copy.history == "toggled"]
        power[index] = max(energy(trace, copy.name, CYCLE, quarter) for copy in toggled) - load * vdd * vdd
        delivered[index] = max(-trace.integral(f"i(vpc_{copy.name})", start, start + 2 * quarter)
                               for copy in toggled)

    # pin capacitance at the lightest load, the largest over vectors: charge over swing of each
    # rail's rise, and of PC's rise on toggling data
    lightest = [copy for copy in bench.copies if copy.load == 0]
    capacitance = {}
    for rail in bench.rails:
        charges = [-trace.integral(f"i(v{node(rail, copy.name)})", start - quarter, start)
                   for copy in lightest if levels(cell, copy.sequence[CYCLE])[rail]]
        capacitance[rail] = max(charges) / vdd
    charges = [-trace.integral(f"i(vpc_{copy.name})", start, start + quarter)
               for copy in lightest if copy.history == "toggled"]
    capacitance["PC"] = max(charges) / vdd - bench.loads[0]
    return {"arcs": arcs, "power": power, "charge": delivered, "capacitance": capacitance, "slowest": slowest}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.characterise")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--range", type=Path, default=RANGE)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="a factor on every largest time step, 0.5 in the step study")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.step_scale <= 1:
        parser.error("--step-scale lies in (0, 1]")
    try:
        cell = catalogue.cell(arguments.cell)
        corner = spice.corner(arguments.corner)
        shortest, longest = working_range(arguments.range)
        folder = arguments.out.parent / f"{arguments.cell}__{arguments.corner}"
        result = characterise(cell, corner, arguments.netlist, folder, shortest, longest, arguments.step_scale)
    except (KeyError, CharacteriseError, spice.SimulationError, waveform.WaveformError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    result["written"] = FIRST_LINE
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"{cell.name} at {corner.name}: {result['seconds']:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
