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

# each search drives this many staggered copies per transient, for this many transients
COPIES = 5
PASSES = 4

# the measured cycle; the cycles before it toggle
CYCLE = 3

# push-out rule for setup, against the library's rise delay, and disturbance rule for hold
DELAY_GROWTH = 1.10
DISTURBANCE = 0.10

# time step and the stop of the delay transients, in quarters
STEPS_PER_QUARTER = 100
LONGEST = 0.05
STOP = 2 + 4 * (CYCLE + 2) + 0.5
SAVED = 2 + 4 * CYCLE - 1.5

# later passes stop once the next cycle's rail, moved as early as a hold search moves it, has risen
SEARCHED = 2 + 4 * (CYCLE + 1) + 0.5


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


def pair(cell):
    """the one input pair of the cell, as (true rail, complement rail)"""
    true_rails = [name for name in cell.inputs if not name.endswith("_N")]
    if len(true_rails) != 1 or f"{true_rails[0]}_N" not in cell.inputs:
        raise CharacteriseError(f"{cell.name}: the characterisation handles one input pair so far")
    return true_rails[0], f"{true_rails[0]}_N"


def raised(cell, rail):
    """the output that rises when this input rail carries the value"""
    if rail in catalogue.rails(cell.pull_x_n):
        return "X"
    if rail in catalogue.rails(cell.pull_x):
        return "X_N"
    raise CharacteriseError(f"{cell.name}: {rail} drives neither network")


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


def pulses(sequence, rail_value):
    """the pulses of the rail that carries rail_value, one per cycle that holds it"""
    return {cycle: nominal(cycle) for cycle, value in enumerate(sequence) if value == rail_value}


def breakpoints(rail_pulses):
    points = [(0.0, 0)]
    for cycle in sorted(rail_pulses):
        pulse = rail_pulses[cycle]
        corners = [(pulse.rise, 0), (pulse.rise + 1, 1), (pulse.fall, 1), (pulse.fall + 1, 0)]
        if corners[0][0] < points[-1][0] or pulse.fall < pulse.rise + 1:
            raise CharacteriseError(f"pulses overlap in cycle {cycle}")
        points += corners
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
class Search:
    """one constraint search: the edge it moves, and how far, in quarters from the nominal edge;
    offset_zero is the constraint of the nominal edge, from which a setup falls by the offset and
    a hold moves with it"""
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

    def rails(self, delta, cell):
        true_rail, complement = pair(cell)
        rail_pulses = {true_rail: pulses(self.sequence, 1), complement: pulses(self.sequence, 0)}
        pulse = rail_pulses[self.moved][self.cycle]
        if self.edge == "whole":
            rail_pulses[self.moved][self.cycle] = Pulse(pulse.rise + delta, pulse.fall + delta)
        elif self.edge == "fall":
            rail_pulses[self.moved][self.cycle] = Pulse(pulse.rise, pulse.fall + delta)
        else:
            rail_pulses[self.moved][self.cycle] = Pulse(pulse.rise + delta, pulse.fall)
        return rail_pulses


def searches(cell):
    """setup and hold of each input rail, both senses, each history where it is free"""
    true_rail, complement = pair(cell)
    found = []
    for pin in (true_rail, complement):
        value = 1 if pin == true_rail else 0
        for history, before in (("toggled", 1 - value), ("repeated", value)):
            # pin rises late to carry this cycle's value
            found.append(Search(f"{pin}.setup.rise.{history}", pin, "setup", "rise", history,
                                toggling(value, before), pin, CYCLE, "whole", 1.0, 0.0, 1.5))
            # pin goes null early after carrying this cycle's value
            found.append(Search(f"{pin}.hold.fall.{history}", pin, "hold", "fall", history,
                                toggling(value, before), pin, CYCLE, "fall", 0.75, -0.95, 0.0))
            # pin rises early to carry the next value while the other rail's result is held
            sequence = toggling(1 - value, 1 - before) + [value]
            found.append(Search(f"{pin}.hold.rise.{history}", pin, "hold", "rise", history,
                                sequence, pin, CYCLE + 1, "rise", 3.0, -3.0, 0.0))
        # pin, which carried the last value, goes null late while the other rail rises
        found.append(Search(f"{pin}.setup.fall.toggled", pin, "setup", "fall", "toggled",
                            toggling(1 - value, value), pin, CYCLE - 1, "fall", 3.25, 1.75, 3.75))
    return found


def deltas(search, low, high):
    """evenly spaced offsets from one end of a search range to the other, both included"""
    step = (high - low) / (COPIES - 1)
    return [low + index * step for index in range(COPIES)]


class Bench:
    """the netlist of one session; every source is numeric, and each pass alters them"""

    def __init__(self, cell, corner, netlist):
        self.cell = cell
        self.corner = corner
        self.netlist = netlist
        self.true_rail, self.complement = pair(cell)
        self.loads = loads(cell)
        self.searches = searches(cell)
        for number, search in enumerate(self.searches):
            search.number = number

    def instance(self, name, pc, load):
        nets = {self.true_rail: f"t_{name}", self.complement: f"c_{name}", "PC": pc,
                "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr",
                "X": f"x_{name}", "X_N": f"xn_{name}"}
        ports = " ".join(nets[pin] for pin in self.cell.pins)
        return [f"xc_{name} {ports} {self.cell.name}",
                f"cx_{name} x_{name} 0 {load:g}",
                f"cxn_{name} xn_{name} 0 {load:g}"]

    def delay_copies(self):
        """toggling data, and data that repeats once, at each load"""
        copies = []
        for index in range(len(self.loads)):
            copies.append((f"t{index}", [0, 1, 0, 1, 0, 1], index))
            copies.append((f"r{index}", [1, 0, 1, 1, 0], index))
            copies.append((f"s{index}", [0, 1, 0, 0, 1], index))
        return copies

    def leakage_states(self):
        """input rails and PC of each state whose leakage the library states"""
        return [("l0", {self.true_rail: 1, self.complement: 0, "PC": 1}),
                ("l1", {self.true_rail: 0, self.complement: 1, "PC": 1}),
                ("l2", {self.true_rail: 0, self.complement: 0, "PC": 0})]

    def rails_of(self, sequence):
        return {self.true_rail: pulses(sequence, 1), self.complement: pulses(sequence, 0)}

    def waves(self, quarter, offsets):
        """every time-varying source and its breakpoints in seconds, for one quarter and pass"""
        found = {"vpc": scaled(self.pc_points(), quarter, self.corner.vdd)}
        for name, sequence, _ in self.delay_copies():
            rails = self.rails_of(sequence)
            found[f"vpc_{name}"] = found["vpc"]
            found[f"vt_{name}"] = scaled(breakpoints(rails[self.true_rail]), quarter, self.corner.vdd)
            found[f"vc_{name}"] = scaled(breakpoints(rails[self.complement]), quarter, self.corner.vdd)
        for search in self.searches:
            for copy, delta in enumerate(offsets[search.name] + [0.0]):
                rails = search.rails(delta, self.cell)
                name = f"k{search.number}_{copy}"
                found[f"vt_{name}"] = scaled(breakpoints(rails[self.true_rail]), quarter, self.corner.vdd)
                found[f"vc_{name}"] = scaled(breakpoints(rails[self.complement]), quarter, self.corner.vdd)
        return found

    def deck(self, quarter, offsets):
        vdd = self.corner.vdd
        waves = self.waves(quarter, offsets)
        lines = [f"* {self.cell.name} characterisation at {self.corner.name}",
                 spice.header(self.corner, [self.netlist]).rstrip(),
                 f"vpwr vpwr 0 {vdd:g}"]
        for source, points in waves.items():
            node = source[1:]
            lines.append(f"{source} {node} 0 pwl({' '.join(f'{value:.6g}' for value in points)})")
        for name, _, load in self.delay_copies():
            lines += self.instance(name, f"pc_{name}", self.loads[load])
        for search in self.searches:
            for copy in range(COPIES + 1):
                lines += self.instance(f"k{search.number}_{copy}", "pc", self.loads[-1])
        for name, state in self.leakage_states():
            for rail, label in ((self.true_rail, "t"), (self.complement, "c")):
                lines.append(f"v{label}_{name} {label}_{name} 0 {state[rail] * vdd:g}")
            lines.append(f"vpc_{name} pc_{name} 0 {state['PC'] * vdd:g}")
            lines.append(f"vpwr_{name} vpwr_{name} 0 {vdd:g}")
            nets = {self.true_rail: f"t_{name}", self.complement: f"c_{name}", "PC": f"pc_{name}",
                    "VGND": "0", "VNB": "0", "VPB": f"vpwr_{name}", "VPWR": f"vpwr_{name}",
                    "X": f"x_{name}", "X_N": f"xn_{name}"}
            lines.append(f"xc_{name} {' '.join(nets[pin] for pin in self.cell.pins)} {self.cell.name}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def alterations(self, quarter, offsets):
        return [f"alter @{source}[pwl] = [ {' '.join(f'{value:.6g}' for value in points)} ]"
                for source, points in self.waves(quarter, offsets).items()]

    def pc_points(self):
        points = [(0.0, 0)]
        for cycle in range(CYCLE + 3):
            start = pc_start(cycle)
            points += [(start, 0), (start + 1, 1), (start + 2, 1), (start + 3, 0)]
        return points


def scaled(points, quarter, vdd):
    flat = []
    for moment, level in points:
        flat += [moment * quarter, level * vdd]
    return flat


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
    label = "t" if search.moved == pair(cell)[0] else "c"
    rail = f"v({label}_{number})"

    # constraint from the moved edge's own threshold crossing
    rising = search.edge in ("whole", "rise")
    level = THRESHOLDS["input_rise" if rising else "input_fall"] * vdd
    moment = trace.crossing(rail, level, rising, trace.time[0], trace.time[-1])
    if moment is None:
        raise CharacteriseError(f"{search.name}: the moved edge of copy {copy} is not in the window")
    value = pc_rise - moment if search.kind == "setup" else moment - pc_rise

    carrier = search.sequence[CYCLE]
    true_rail, complement = pair(cell)
    up = raised(cell, true_rail if carrier == 1 else complement)
    wrong = "X_N" if up == "X" else "X"
    net = {"X": "x", "X_N": "xn"}
    if search.kind == "setup":
        out = f"v({net[up]}_{number})"
        arrival = trace.crossing(out, THRESHOLDS["output_rise"] * vdd, True, *window)
        if arrival is None:
            return False, value
        delay = arrival - pc_rise
        wrong_net = f"v({net[wrong]}_{number})"
        rise = trace.extreme(wrong_net, *window) - trace.at(wrong_net, window[0])
        return delay <= DELAY_GROWTH * reference and rise <= DISTURBANCE * vdd, value
    base = f"k{search.number}_{COPIES}"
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


def characterise(cell, corner, netlist, folder, shortest, longest):
    bench = Bench(cell, corner, netlist)
    index = quarters(shortest, longest)
    first = {search.name: deltas(search, search.low, search.high) for search in bench.searches}
    session = spice.Session(bench.deck(index[0], first), folder)
    result = {"cell": cell.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "quarters": index, "loads": bench.loads, "arcs": {}, "power": {},
              "constraints": {}, "steps": {}}
    started = time.time()
    try:
        result["leakage"] = leakage(session, bench)
        for position, quarter in enumerate(index):
            measured = run_quarter(session, bench, quarter, Path(folder), position)
            for output, tables in measured["arcs"].items():
                for kind, row in tables.items():
                    result["arcs"].setdefault(output, {}).setdefault(kind, []).append(row)
                result["power"].setdefault(output, []).append(measured["power"])
            result.setdefault("charge", []).append(measured["charge"])
            for key, (value, step) in measured["constraints"].items():
                result["constraints"].setdefault(key, []).append(value)
                result["steps"].setdefault(key, []).append(step)
            if position == 0:
                result["capacitance"] = measured["capacitance"]
    finally:
        session.close()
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


def run_quarter(session, bench, quarter, folder, position):
    vdd = bench.corner.vdd
    delay_names = ["v(pc)"]
    for name, _, _ in bench.delay_copies():
        delay_names += [f"v(x_{name})", f"v(xn_{name})", f"v(pc_{name})", f"i(vpc_{name})",
                        f"v(t_{name})", f"v(c_{name})", f"i(vt_{name})", f"i(vc_{name})"]
    search_names = []
    for search in bench.searches:
        for copy in range(COPIES + 1):
            number = f"k{search.number}_{copy}"
            search_names += [f"v(x_{number})", f"v(xn_{number})", f"v(t_{number})", f"v(c_{number})"]

    ranges = {search.name: (search.low, search.high) for search in bench.searches}
    seen = {search.name: [] for search in bench.searches}
    found = {}
    measured = None
    for attempt in range(PASSES):
        offsets = {name: deltas(None, low, high) for name, (low, high) in ranges.items()}
        stop = STOP if attempt == 0 else SEARCHED
        step = quarter / STEPS_PER_QUARTER
        table = folder / f"q{position}_pass{attempt}.txt"
        saved = search_names + (delay_names if attempt == 0 else ["v(pc)"])
        session.send(*bench.alterations(quarter, offsets),
                     f"tran {step:.4g} {stop * quarter:.6g} {SAVED * quarter:.6g} {LONGEST * quarter:.4g}",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} {' '.join(saved)}")
        trace = waveform.read(table)
        table.unlink()

        if attempt == 0:
            measured = measure_delays(trace, bench, quarter, vdd)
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

    constraints = {}
    for search in bench.searches:
        key = f"{search.pin}.{search.kind}.{search.sense}"
        value, step = found[search.name]
        if key not in constraints or value > constraints[key][0]:
            constraints[key] = (value, step)
    measured["constraints"] = constraints
    return measured


def stated_delay(measured, search, bench):
    """the rise delay that the library states at this quarter and the searches' load, which is
    the worse history's; a repeated value rises early from its residual, and 10% of its own
    delay would reject arrivals that the library's timing allows"""
    carrier = search.sequence[CYCLE]
    up = raised(bench.cell, bench.true_rail if carrier == 1 else bench.complement)
    return measured["arcs"][up]["cell_rise"][-1]


def push_out_base(own, stated):
    """the delay a setup copy may exceed by 10%: the larger of its reference copy's and the library's"""
    return max(own, stated)


def reference_delay(trace, search, bench, quarter, vdd):
    number = f"k{search.number}_{COPIES}"
    carrier = search.sequence[CYCLE]
    up = raised(bench.cell, bench.true_rail if carrier == 1 else bench.complement)
    net = f"v({'x' if up == 'X' else 'xn'}_{number})"
    start = pc_start(CYCLE) * quarter
    pc_rise = pc_crossing(trace, THRESHOLDS["input_rise"] * vdd, True, CYCLE, quarter)
    arrival = trace.crossing(net, THRESHOLDS["output_rise"] * vdd, True, start, start + 2 * quarter)
    if arrival is None:
        raise CharacteriseError(f"{search.name}: the reference copy never rises")
    return arrival - pc_rise


def measure_delays(trace, bench, quarter, vdd):
    """worst of toggled and repeated data for every arc, energy of toggling data, pin capacitance"""
    arcs = {output: {kind: [None] * len(bench.loads) for kind in
                     ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
            for output in ("X", "X_N")}
    power = [None] * len(bench.loads)
    delivered = [None] * len(bench.loads)
    up_true = raised(bench.cell, bench.true_rail)
    up_complement = raised(bench.cell, bench.complement)
    for index, load in enumerate(bench.loads):
        # cycles where each output rises: toggled in t, repeated in r and s
        cases = {up_true: [(f"t{index}", 3), (f"r{index}", 3)],
                 up_complement: [(f"t{index}", 4), (f"s{index}", 3)]}
        for output, runs in cases.items():
            figures = [edges(trace, output, name, cycle, quarter, vdd, None) for name, cycle in runs]
            for kind in arcs[output]:
                arcs[output][kind][index] = max(figure[kind] for figure in figures)
        drawn = max(energy(trace, f"t{index}", cycle, quarter) for cycle in (3, 4))
        power[index] = drawn - load * vdd * vdd

        # charge PC gives over its rise and the hold quarter, load included, for the datasheet
        start = pc_start(3) * quarter
        delivered[index] = -trace.integral(f"i(vpc_t{index})", start, start + 2 * quarter)

    # pin capacitance at the lightest load: charge over swing of each rail's rise, and of PC's
    name = "t0"
    capacitance = {}
    for rail, label, cycle in ((bench.true_rail, "t", 3), (bench.complement, "c", 4)):
        start = (pc_start(cycle) - 1) * quarter
        charge = -trace.integral(f"i(v{label}_{name})", start, start + quarter)
        capacitance[rail] = charge / vdd
    start = pc_start(3) * quarter
    charge = -trace.integral(f"i(vpc_{name})", start, start + quarter)
    capacitance["PC"] = charge / vdd - bench.loads[0]
    return {"arcs": arcs, "power": power, "charge": delivered, "capacitance": capacitance}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.characterise")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--range", type=Path, default=RANGE)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        cell = catalogue.cell(arguments.cell)
        corner = spice.corner(arguments.corner)
        shortest, longest = working_range(arguments.range)
        folder = arguments.out.parent / f"{arguments.cell}__{arguments.corner}"
        result = characterise(cell, corner, arguments.netlist, folder, shortest, longest)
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
