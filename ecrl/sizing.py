import argparse
import itertools
import json
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ecrl import ROOT, catalogue, dc, rules as rule_table, schematic, sizes, spice, working_range
from ecrl.liberty import LibertyError, evaluate

RANGE = ROOT / "reports" / "working_range.toml"
FOLDER = ROOT / "build" / "sizing"
TYPICAL = "tt_025C_1v80"
SLOW = "ss_100C_1v60"

# search grid and sweep steps, in um and V
GRID = 0.01
COARSE = 0.02
FINE = 0.002
WINDOW = 0.04

# targets of the sizing table in the architecture
FLIP_LIMIT = 0.6
SWING_SHARE = 0.9
ENERGY_QUARTER = 5e-9

# transients judge the last two of five cycles, after the residual has settled
CYCLES = 5
JUDGED = 2
STEPS_PER_QUARTER = 200

# simulations a session may spend before it stops, and rounds of the drive and flip searches
CANDIDATES = 120
ROUNDS = 5


class SizingError(RuntimeError):
    pass


def drawable(band, low, high, grid=GRID):
    """drawable widths in order of total, each as the fewest equal fingers from low to band"""
    least, widest, most = (round(value / grid) for value in (low, band, high))
    if not 0 < least <= widest:
        raise SizingError(f"no finger fits between {low} and {band} um")
    found = {}
    for count in range(1, most // least + 1):
        for finger in range(least, widest + 1):
            if count * finger > most:
                break
            found.setdefault(count * finger, sizes.Fingers(count, round(finger * grid, 6)))
    return [found[total] for total in sorted(found)]


def bisect(candidates, passes, start=None):
    """the first candidate that passes, for a test that fails below one edge and passes from it

    from a start, such as the last round's result, the search gallops out to the nearest pair of
    a failing and a passing candidate and bisects between them, so a result that moves a step
    costs a few candidates instead of a full search
    """
    if not candidates:
        raise SizingError("no candidates to search")
    last = len(candidates) - 1
    if start is None:
        if passes(candidates[0]):
            return candidates[0]
        if not passes(candidates[last]):
            raise SizingError(f"not even {candidates[last]} passes")
        failing, passing = 0, last
    else:
        index = candidates.index(start)
        step = 1
        if passes(candidates[index]):
            passing = index
            while True:
                if passing == 0:
                    return candidates[0]
                probe = max(passing - step, 0)
                if not passes(candidates[probe]):
                    failing = probe
                    break
                passing, step = probe, step * 2
        else:
            failing = index
            while True:
                if failing == last:
                    raise SizingError(f"not even {candidates[last]} passes")
                probe = min(failing + step, last)
                if passes(candidates[probe]):
                    passing = probe
                    break
                failing, step = probe, step * 2
    while passing - failing > 1:
        middle = (failing + passing) // 2
        if passes(candidates[middle]):
            passing = middle
        else:
            failing = middle
    return candidates[passing]


def crossing(vd, vo, rising):
    """vd where vo changes sign in the given sense, read as the dc study reads it"""
    if len(vd) != len(vo) or len(vd) < 2:
        raise SizingError("a sweep needs two or more points of vd and vo")
    try:
        return dc.crossing(dc.Branch(vd, vo, [], rising))[1]
    except dc.StudyError as error:
        raise SizingError(str(error)) from None


def worst_flip(flips):
    """the flip point farthest from zero, and its name"""
    if not flips:
        raise SizingError("no flip points to judge")
    name = max(flips, key=lambda key: abs(flips[key]))
    return name, flips[name]


def least(values):
    """the least of named values, and its name"""
    if not values:
        raise SizingError("no values to judge")
    name = min(values, key=values.get)
    return name, values[name]


@dataclass
class Plan:
    """what the session sizes: the cell, its drive, the reference cell of drive 1 and the vectors"""
    cell: object
    drive: int
    pull_down: str
    latch_model: str
    length: float
    bands: dict
    low: float
    high: float
    pairs: list
    steering: dict
    vectors: list
    reference: dict = None

    @property
    def load(self):
        return catalogue.LOAD_PER_DRIVE * self.drive


def plan(name, table, reference=None):
    cell = catalogue.cell(name)
    if not cell.is_logic:
        raise SizingError(f"{name} is not a logic cell")
    drive = catalogue.drive(name)
    if drive > 1 and reference is None:
        raise SizingError(f"{name} needs the sizes of its drive 1 cell")
    devices = table["devices"]
    lower, upper = table["diffusion"]["lower"], table["diffusion"]["upper"]
    pairs = [rail for rail in cell.inputs if not rail.endswith("_N")]
    missing = [rail for rail in pairs if f"{rail}_N" not in cell.inputs]
    if missing:
        raise SizingError(f"{name}: input {', '.join(missing)} has no complement rail")
    return Plan(cell=cell, drive=drive, pull_down=devices["pull_down"][0], latch_model=devices["latch"],
                length=devices["length"],
                bands={"latch": round(upper[1] - upper[0], 6), "pull": round(lower[1] - lower[0], 6)},
                low=devices["min_width"], high=devices["max_width"], pairs=pairs,
                steering={pair: steering(cell, pair) for pair in pairs},
                vectors=true_vectors(cell, pairs), reference=reference)


def function(cell, values):
    try:
        return evaluate(cell.function, values)
    except LibertyError as error:
        raise SizingError(f"{cell.name}: {error}") from None


def steering(cell, pair):
    """values of the other pairs under which X follows this pair"""
    others = [rail for rail in cell.inputs if not rail.endswith("_N") and rail != pair]
    for values in itertools.product((0, 1), repeat=len(others)):
        fixed = dict(zip(others, values))
        if function(cell, fixed | {pair: 1}) and not function(cell, fixed | {pair: 0}):
            return fixed
    raise SizingError(f"{cell.name}: X never follows {pair} alone")


def true_vectors(cell, pairs):
    """every valid input vector for which X is high"""
    found = []
    for values in itertools.product((0, 1), repeat=len(pairs)):
        vector = dict(zip(pairs, values))
        if function(cell, vector):
            found.append(vector)
    if not found:
        raise SizingError(f"{cell.name}: X is never high")
    return found


# netlist

NETWORKS = sizes.NETWORKS

# the output that rises when a network takes the other output low
RISES = {"pull_x_n": "X", "pull_x": "X_N"}


def parameter(network, part):
    return f"{network}_{part}"


def subckt(plan, name, widths=None):
    """the cell as a subcircuit; with no widths its devices follow the session's parameters"""
    cell = plan.cell
    true, complement = cell.outputs

    # diffusion areas and perimeters as the kit's xschem symbols give one finger; the diffusion
    # squares are left at the model's default, as Magic's extraction leaves them, so that the
    # sizing sees the drive and flip point of the drawn cell rather than the symbol's 0.29/W
    def size(network):
        if widths is None:
            width, count = parameter(network, "width"), parameter(network, "fingers")
            return (f"W={{{width}}} ad={{0.29*{width}}} as={{0.29*{width}}} pd={{2*({width}+0.29)}} "
                    f"ps={{2*({width}+0.29)}} m={{{count}}}")
        width, count = widths[network].width, widths[network].count
        return (f"W={width:g} ad={0.29 * width:.6g} as={0.29 * width:.6g} pd={2 * (width + 0.29):.6g} "
                f"ps={2 * (width + 0.29):.6g} m={count}")

    lines = [f".subckt {name} {' '.join(cell.pins)}"]
    lines.append(f"XMP_{true} {true} {complement} PC VPB {plan.latch_model} L={plan.length:g} {size('latch')}")
    lines.append(f"XMP_{complement} {complement} {true} PC VPB {plan.latch_model} L={plan.length:g} {size('latch')}")
    for network, output in (("pull_x_n", complement), ("pull_x", true)):
        try:
            branches = schematic.expand(getattr(cell, network), output, "VGND", cell)
        except schematic.SchematicError as error:
            raise SizingError(str(error)) from None
        for index, (gate, drain, source) in enumerate(branches, start=1):
            lines.append(f"XMN_{output}_{index} {drain} {gate} {source} VNB {plan.pull_down} "
                         f"L={plan.length:g} {size(network)}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def instance(plan, label, nets, model):
    """one copy of the cell with its nets named label_pin unless given"""
    pins = []
    for pin in plan.cell.pins:
        if pin in ("VGND", "VNB"):
            pins.append("0")
        elif pin in ("VPB", "VPWR"):
            pins.append("vpwr")
        else:
            pins.append(nets.get(pin, f"{label}_{pin.lower()}"))
    return f"x{label} {' '.join(pins)} {model}\n"


def rails(plan, label, values):
    """dc sources holding each input pair at a valid value"""
    lines = ""
    for pair in plan.pairs:
        value = values[pair]
        lines += f"v{label}_{pair.lower()} {label}_{pair.lower()} 0 {{{value}*vdd}}\n"
        lines += f"v{label}_{pair.lower()}_n {label}_{pair.lower()}_n 0 {{{1 - value}*vdd}}\n"
    return lines


def drive_bench(plan, label, model):
    """X held at vdd/2 with PC at vdd, for every vector that makes X high"""
    text = ""
    for index, vector in enumerate(plan.vectors):
        copy = f"{label}{index}"
        text += f"v{copy}_pc {copy}_pc 0 {{vdd}}\n"
        text += f"v{copy}_hold {copy}_x 0 {{vdd/2}}\n"
        text += rails(plan, copy, vector)
        text += instance(plan, copy, {}, model)
    return text


def sweep_bench(plan, pair, way):
    """a copy for one pair and direction, its pair driven differentially about vdd/2"""
    copy = f"dc_{pair.lower()}_{way}"
    text = f"v{copy}_pc {copy}_pc 0 {{vdd}}\n"
    text += f"v{copy}_d {copy}_d 0 0\n"
    text += f"e{copy}_{pair.lower()} {copy}_{pair.lower()} mid {copy}_d 0 0.5\n"
    text += f"e{copy}_{pair.lower()}_n {copy}_{pair.lower()}_n mid {copy}_d 0 -0.5\n"
    for other, value in plan.steering[pair].items():
        text += f"v{copy}_{other.lower()} {copy}_{other.lower()} 0 {{{value}*vdd}}\n"
        text += f"v{copy}_{other.lower()}_n {copy}_{other.lower()}_n 0 {{{1 - value}*vdd}}\n"
    text += instance(plan, copy, {}, "sized")
    low, high = ("0", "{vdd}") if way == "up" else ("{vdd}", "0")
    text += f".nodeset v({copy}_x)={low} v({copy}_x_n)={high}\n"
    return text


def rest_bench(plan):
    """every pair at a rail, set by its own source, for the rest current of each valid vector"""
    copy = "rest"
    text = f"v{copy}_pc {copy}_pc 0 {{vdd}}\n"
    for pair in plan.pairs:
        text += f"v{copy}_{pair.lower()}_d {copy}_{pair.lower()}_d 0 {{-vdd}}\n"
        text += f"e{copy}_{pair.lower()} {copy}_{pair.lower()} mid {copy}_{pair.lower()}_d 0 0.5\n"
        text += f"e{copy}_{pair.lower()}_n {copy}_{pair.lower()}_n mid {copy}_{pair.lower()}_d 0 -0.5\n"
    text += instance(plan, copy, {}, "sized")
    return text


@dataclass
class Stimulus:
    quarter: float
    vdd: float
    values: list = field(default_factory=list)

    def start(self, cycle):
        return (4 * cycle + 1) * self.quarter

    @property
    def stop(self):
        return self.start(len(self.values))

    def pc(self):
        points = [(0.0, 0.0)]
        for cycle in range(len(self.values)):
            begin = self.start(cycle)
            points += [(begin, 0.0), (begin + self.quarter, self.vdd),
                       (begin + 2 * self.quarter, self.vdd), (begin + 3 * self.quarter, 0.0)]
        return points

    def rail(self, carries):
        """a rail that rises in the quarter before PC, holds while PC rises and falls while PC is high"""
        points = [(0.0, 0.0)]
        for cycle, value in enumerate(self.values):
            if not carries(value):
                continue
            begin = self.start(cycle)
            points += [(begin - self.quarter, 0.0), (begin, self.vdd), (begin + self.quarter, self.vdd),
                       (begin + 2 * self.quarter, 0.0)]
        return points


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points) + ")"


def transient_bench(plan, label, stimulus):
    """one copy clocked by its own PC, its first pair toggling and the others steering"""
    pair = plan.pairs[0]
    text = f"v{label}_pc {label}_pc 0 {pwl(stimulus.pc())}\n"
    text += f"v{label}_{pair.lower()} {label}_{pair.lower()} 0 {pwl(stimulus.rail(bool))}\n"
    text += f"v{label}_{pair.lower()}_n {label}_{pair.lower()}_n 0 {pwl(stimulus.rail(lambda value: not value))}\n"
    for other, value in plan.steering[pair].items():
        text += f"v{label}_{other.lower()} {label}_{other.lower()} 0 {pwl(stimulus.rail(lambda _: value))}\n"
        text += (f"v{label}_{other.lower()}_n {label}_{other.lower()}_n 0 "
                 f"{pwl(stimulus.rail(lambda _: not value))}\n")
    text += f"c{label}_x {label}_x 0 {plan.load:g}\n"
    text += f"c{label}_x_n {label}_x_n 0 {plan.load:g}\n"
    text += instance(plan, label, {}, "sized")
    return text


def toggling(cycles=CYCLES):
    return [(cycle + 1) % 2 for cycle in range(cycles)]


def values(widths):
    """the session's parameters for a set of widths"""
    found = {}
    for network in NETWORKS:
        found[parameter(network, "width")] = widths[network].width
        found[parameter(network, "fingers")] = widths[network].count
    return found


def deck(plan, corner, benches):
    text = f"* sizing session of {plan.cell.name} at {corner.name}\n"
    text += spice.header(corner)
    text += ".param " + " ".join(f"{name}={value:g}" for name, value in
                                 values({network: sizes.Fingers(1, plan.low) for network in NETWORKS}).items()) + "\n"
    text += subckt(plan, "sized")
    if plan.reference is not None:
        text += subckt(plan, "reference", plan.reference)
    text += "vpwr vpwr 0 {vdd}\nvmid mid 0 {vdd/2}\n"
    text += "".join(benches)
    return text + ".end\n"


# the session

@dataclass
class Candidate:
    test: str
    corner: str
    widths: dict
    figure: float
    passed: bool


class Session:
    """one sizing session of a cell: an ngspice process a corner, each loading the models once"""

    def __init__(self, plan, folder, shortest):
        self.plan = plan
        self.folder = Path(folder).resolve()
        self.shortest = shortest
        self.corners = {name: spice.corner(name) for name in (TYPICAL, SLOW)}
        self.candidates = []
        self.recorded = set()
        self.simulations = 0
        self.seen = {}
        self.widths = {}
        self.sessions = {}
        self.start = time.time()
        try:
            self._open()
        except BaseException:
            self.close()
            raise

    def _open(self):
        plan = self.plan
        typical, slow = self.corners[TYPICAL], self.corners[SLOW]
        benches = {TYPICAL: [drive_bench(plan, "drive", "sized"), rest_bench(plan),
                             transient_bench(plan, "energy", Stimulus(ENERGY_QUARTER, typical.vdd, toggling()))],
                   SLOW: [drive_bench(plan, "drive", "sized"),
                          transient_bench(plan, "swing", Stimulus(self.shortest, slow.vdd, toggling()))]}
        benches[TYPICAL] += [sweep_bench(plan, pair, way) for pair in plan.pairs for way in ("up", "down")]
        if plan.reference is not None:
            for name in benches:
                benches[name].append(drive_bench(plan, "reference", "reference"))
        narrowest = {network: sizes.Fingers(1, plan.low) for network in NETWORKS}
        for name, corner in self.corners.items():
            self.sessions[name] = spice.Session(deck(plan, corner, benches[name]), self.folder / name,
                                                parameters=values(narrowest))
            self.widths[name] = narrowest
            self.sessions[name].send("set wr_singlescale", "set wr_vecnames")

    def close(self):
        for session in self.sessions.values():
            session.close()

    @property
    def seconds(self):
        return time.time() - self.start

    def use(self, corner, widths):
        """sets the devices' widths and re-reads the circuit, which picks each model bin afresh"""
        if self.widths.get(corner) == widths:
            return
        self.sessions[corner].alter(values(widths))
        self.widths[corner] = dict(widths)

    def measure(self, test, corner, widths, run):
        key = (test, corner, tuple((network, widths[network]) for network in NETWORKS))
        if key not in self.seen:
            if self.simulations >= CANDIDATES:
                raise SizingError(f"{self.plan.cell.name}: the session has spent its {CANDIDATES} candidates")
            self.simulations += 1
            self.use(corner, widths)
            self.seen[key] = run(self.sessions[corner], self.corners[corner])
        return self.seen[key]

    def record(self, test, corner, widths, figure, passed):
        """lists a candidate once, however often a search asks for it again"""
        key = (test, corner, tuple((network, widths[network]) for network in NETWORKS))
        if key in self.recorded:
            return passed
        self.recorded.add(key)
        self.candidates.append(Candidate(test, corner, dict(widths), figure, passed))
        print(f"{self.plan.cell.name} {corner} {test}: "
              + ", ".join(f"{network} {widths[network]}" for network in NETWORKS)
              + f" gives {figure:.6g}, {'passes' if passed else 'fails'}", flush=True)
        return passed

    # figures

    def drive_current(self, corner, widths, label="drive"):
        def run(session, corner_values):
            currents = {}
            for index in range(len(self.plan.vectors)):
                said = session.send("op", f"print i(v{label}{index}_hold)")
                found = spice.figures(said)
                key = f"i(v{label}{index}_hold)"
                if key not in found:
                    raise SizingError(f"no current printed for {label} vector {index}")
                currents[index] = found[key]
            index, current = least(currents)
            if current <= 0:
                raise SizingError(f"{self.plan.cell.name}: X sources {current:.4g} A at vdd/2, not a positive current")
            return current
        return self.measure(label, corner, widths, run)

    def flip(self, pair, way, widths):
        """the flip point of one pair in one direction, from a coarse sweep then a fine one"""
        rising = way == "up"
        copy = f"dc_{pair.lower()}_{way}"

        def sweep(session, start, stop, step, name):
            path = self.folder / TYPICAL / f"{name}.dat"
            path.unlink(missing_ok=True)
            session.send(f"dc v{copy}_d {start:.6g} {stop:.6g} {step:.6g}",
                         f"let vd = v({copy}_{pair.lower()}) - v({copy}_{pair.lower()}_n)",
                         f"let vo = v({copy}_x) - v({copy}_x_n)",
                         f"wrdata {path.name} vd vo")
            try:
                columns = dc.table(path, ("vd", "vo"))
            except dc.StudyError as error:
                raise SizingError(str(error)) from None
            return columns["vd"], columns["vo"]

        def run(session, corner):
            vdd = corner.vdd
            sense = 1 if rising else -1
            vd, vo = sweep(session, -sense * vdd, sense * vdd, sense * COARSE, f"{copy}_coarse")
            near = crossing(vd, vo, rising)
            low, high = max(near - WINDOW, -vdd), min(near + WINDOW, vdd)
            start, stop = (low, high) if rising else (high, low)
            vd, vo = sweep(session, start, stop, sense * FINE, f"{copy}_fine")
            return crossing(vd, vo, rising)

        return self.measure(f"flip_{pair}_{way}", TYPICAL, widths, run)

    def swing(self, widths):
        """the level each rail reaches by the middle of the hold quarter when it rises, at ss"""
        corner = self.corners[SLOW]
        stimulus = Stimulus(self.shortest, corner.vdd, toggling())

        def run(session, corner_values):
            step = self.shortest / STEPS_PER_QUARTER
            session.send(f"tran {step:.6g} {stimulus.stop:.6g}")
            levels = {"X": {}, "X_N": {}}
            for cycle in range(len(stimulus.values) - JUDGED, len(stimulus.values)):
                rail = "X" if stimulus.values[cycle] else "X_N"
                moment = stimulus.start(cycle) + 1.5 * self.shortest
                name = f"swing_{cycle}"
                said = session.send(f"meas tran {name} find v(swing_{rail.lower()}) at={moment:.6g}")
                found = spice.figures(said)
                if name not in found:
                    raise SizingError(f"no level printed for {name}")
                levels[rail][name] = found[name]
            return {rail: least(found)[1] for rail, found in levels.items()}
        return self.measure("swing", SLOW, widths, run)

    def energy(self, widths):
        """energy drawn from PC per cycle on toggling data, at tt"""
        corner = self.corners[TYPICAL]
        stimulus = Stimulus(ENERGY_QUARTER, corner.vdd, toggling())

        def run(session, corner_values):
            step = ENERGY_QUARTER / STEPS_PER_QUARTER
            begin = stimulus.start(len(stimulus.values) - JUDGED)
            session.send(f"tran {step:.6g} {stimulus.stop:.6g}",
                         "let energy_power = -v(energy_pc)*i(venergy_pc)")
            said = session.send(f"meas tran energy integ energy_power from={begin:.6g} to={stimulus.stop:.6g}")
            found = spice.figures(said)
            if "energy" not in found:
                raise SizingError("no energy printed")
            return found["energy"] / JUDGED
        return self.measure("energy", TYPICAL, widths, run)

    # tests of the sizing table

    def drive_ok(self, widths, references):
        passed = True
        for corner in (TYPICAL, SLOW):
            current = self.drive_current(corner, widths)
            ratio = current / references[corner]
            passed &= self.record("drive", corner, widths, ratio, ratio >= self.plan.drive - 1e-9)
            if not passed:
                break
        return passed

    def swing_ok(self, network, widths):
        """the rail that this network lets rise, since its pull-down takes the other rail low"""
        rail = RISES[network]
        level = self.swing(widths)[rail]
        return self.record(f"swing {rail}", SLOW, widths, level, level >= SWING_SHARE * self.corners[SLOW].vdd)

    def flip_ok(self, network, widths):
        way = "up" if network == "pull_x_n" else "down"
        flips = {pair: self.flip(pair, way, widths) for pair in self.plan.pairs}
        pair, value = worst_flip(flips)
        return self.record(f"flip {way}", TYPICAL, widths, value, abs(value) <= FLIP_LIMIT)


def replace(widths, network, value):
    return dict(widths, **{network: value})


def next_wider(candidates, value):
    index = candidates.index(value)
    return candidates[index + 1] if index + 1 < len(candidates) else None


def size(session):
    """the widths that meet the sizing table's rows, by bisection over drawable widths"""
    plan = session.plan
    latches = drawable(plan.bands["latch"], plan.low, plan.high)
    pulls = drawable(plan.bands["pull"], plan.low, plan.high)
    widths = {"latch": latches[0], "pull_x_n": pulls[0], "pull_x": pulls[0]}

    # drive 1's own currents, or its reference copy's
    if plan.reference is None:
        references = {corner: session.drive_current(corner, widths) for corner in (TYPICAL, SLOW)}
    else:
        references = {corner: session.drive_current(corner, widths, "reference") for corner in (TYPICAL, SLOW)}

    # later rounds start from the last round's widths, since the networks load each other
    for round_number in range(ROUNDS):
        before = dict(widths)
        start = (lambda network: None) if round_number == 0 else before.get

        # drive for the latch
        if plan.drive > 1:
            widths["latch"] = bisect(latches, lambda value: session.drive_ok(replace(widths, "latch", value),
                                                                              references), start("latch"))
        else:
            widths["latch"] = latches[0]

        # flip point, one direction a network, then swing by widening the network whose rail falls;
        # a wider latch would make a series stack harder to flip and lose swing (design review R30)
        for network in ("pull_x_n", "pull_x"):
            widths[network] = bisect(pulls, lambda value: session.flip_ok(network, replace(widths, network, value)),
                                     start(network))
            wider = pulls[pulls.index(widths[network]):]
            widths[network] = bisect(wider, lambda value: session.swing_ok(network, replace(widths, network, value)))
        if widths == before:
            break
    else:
        raise SizingError(f"{plan.cell.name}: the drive, flip and swing searches still move after {ROUNDS} rounds")

    # energy picks between each network's width and the next wider
    chosen = session.energy(widths)
    session.record("energy", TYPICAL, widths, chosen * 1e15, True)
    for network in ("pull_x_n", "pull_x"):
        wider = next_wider(pulls, widths[network])
        if wider is None:
            continue
        trial = replace(widths, network, wider)
        energy = session.energy(trial)
        session.record("energy", TYPICAL, trial, energy * 1e15, energy < chosen)
        if energy < chosen:
            widths, chosen = trial, energy
    return widths, references


def confirm(session, widths, references):
    """the rows again at the chosen widths, which an energy step may have moved"""
    plan = session.plan
    if plan.drive > 1 and not session.drive_ok(widths, references):
        raise SizingError(f"{plan.cell.name}: the chosen widths lose the drive")
    for network in ("pull_x_n", "pull_x"):
        if not session.flip_ok(network, widths):
            raise SizingError(f"{plan.cell.name}: the chosen widths lose the flip point of {network}")
        if not session.swing_ok(network, widths):
            raise SizingError(f"{plan.cell.name}: the chosen widths lose the swing of {RISES[network]}")


def study(session, widths):
    """the dc study's figures at the chosen widths, from full 2 mV sweeps both ways"""
    plan = session.plan
    name = plan.cell.name
    if len(plan.pairs) > 1:
        raise SizingError(f"{name}: the study of a cell with several input pairs is not written yet")
    pair = plan.pairs[0].lower()
    vdd = session.corners[TYPICAL].vdd
    folder = session.folder / "study"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    session.use(TYPICAL, widths)
    ngspice = session.sessions[TYPICAL]

    # both branches, each from its own nodeset
    for way in ("up", "down"):
        copy = f"dc_{pair}_{way}"
        start, stop, step = (-vdd, vdd, dc.STEP) if way == "up" else (vdd, -vdd, -dc.STEP)
        ngspice.send(f"dc v{copy}_d {start:.6g} {stop:.6g} {step:.6g}",
                     f"let vd = v({copy}_{pair}) - v({copy}_{pair}_n)",
                     f"let vo = v({copy}_x) - v({copy}_x_n)",
                     f"let ipc = -i(v{copy}_pc)",
                     f"wrdata {folder / f'{name}_{pair}_{way}.dat'} vd vo ipc")

    # rest current of both valid vectors
    ngspice.send(f"dc vrest_{pair}_d {-vdd:.6g} {vdd:.6g} {2 * vdd:.6g}",
                 f"let vd_{pair} = v(rest_{pair}) - v(rest_{pair}_n)",
                 "let ipc = -i(vrest_pc)", f"wrdata {folder / f'{name}_rest0.dat'} vd_{pair} ipc")
    try:
        return dc.study(folder, name, vdd, [pair])
    except dc.StudyError as error:
        raise SizingError(f"{name}: {error}") from None


def scaled(plan, reference):
    """drive 1's widths times the drive, each as the nearest drawable width at or above it"""
    found = {}
    for network in NETWORKS:
        band = plan.bands["latch" if network == "latch" else "pull"]
        target = reference[network].total * plan.drive
        for value in drawable(band, plan.low, plan.high):
            if value.total >= target - 1e-9:
                found[network] = value
                break
        else:
            raise SizingError(f"{plan.cell.name}: {target:g} um of {network} is past every drawable width")
    return found


def run(name, folder, reference_path=None, range_path=RANGE):
    table = rule_table.load()
    reference = None
    if catalogue.drive(name) > 1:
        if reference_path is None:
            raise SizingError(f"{name} needs --reference, the sizing result of its drive 1 cell")
        reference = load(reference_path)["widths"]
    sizing_plan = plan(name, table, reference)
    try:
        shortest, _ = working_range.load(range_path)
    except working_range.StudyError as error:
        raise SizingError(str(error)) from None

    session = Session(sizing_plan, folder, shortest * 1e-9)
    try:
        widths, references = size(session)
        confirm(session, widths, references)
        figures = study(session, widths)
        currents = {corner: session.drive_current(corner, widths) for corner in (TYPICAL, SLOW)}
        energy = session.energy(widths)
        comparison = None
        if reference is not None:
            ratio_widths = scaled(sizing_plan, reference)
            comparison = {
                "widths": ratio_widths,
                "ratio": {corner: session.drive_current(corner, ratio_widths) / references[corner]
                          for corner in (TYPICAL, SLOW)},
                "energy_fj": session.energy(ratio_widths) * 1e15,
                "flip": {network: session.flip(pair, way, ratio_widths)
                         for network, way in (("pull_x_n", "up"), ("pull_x", "down"))
                         for pair in sizing_plan.pairs[:1]},
            }
    finally:
        session.close()
    return {
        "cell": name,
        "drive": sizing_plan.drive,
        "pull_down": sizing_plan.pull_down,
        "widths": widths,
        "currents": currents,
        "references": references,
        "energy_fj": energy * 1e15,
        "study": figures,
        "scaled": comparison,
        "candidates": session.candidates,
        "simulations": session.simulations,
        "seconds": session.seconds,
        "shortest_ns": shortest,
    }


# results

def encode(result):
    def widths(table):
        return {network: {"fingers": value.count, "width": value.width} for network, value in table.items()}

    out = dict(result)
    out["widths"] = widths(result["widths"])
    out["candidates"] = [{"test": item.test, "corner": item.corner, "widths": widths(item.widths),
                          "figure": item.figure, "passed": item.passed} for item in result["candidates"]]
    if result["scaled"] is not None:
        out["scaled"] = dict(result["scaled"], widths=widths(result["scaled"]["widths"]))
    return json.dumps(out, indent=1, sort_keys=True) + "\n"


def load(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
        result["widths"] = {network: sizes.fingers(value, f"{path}: {network}")
                            for network, value in result["widths"].items()}
    except OSError as error:
        raise SizingError(f"cannot read {path}: {error.strerror}") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, sizes.SizeError) as error:
        raise SizingError(f"{path} holds no readable sizing result: {error}") from None
    missing = [network for network in NETWORKS if network not in result["widths"]]
    if missing or "pull_down" not in result:
        raise SizingError(f"{path} lacks {', '.join(missing) or 'pull_down'}")
    return result


def merge(paths):
    """the sizes table of every result, in catalogue order"""
    results = {}
    for path in paths:
        result = load(path)
        if result["cell"] in results:
            raise SizingError(f"{result['cell']} is sized twice")
        results[result["cell"]] = result
    order = [name for name in catalogue.CELLS if name in results]
    unknown = sorted(set(results) - set(order))
    if unknown:
        raise SizingError(f"{', '.join(unknown)} is not in the catalogue")
    return {name: {"pull_down": results[name]["pull_down"], **results[name]["widths"]} for name in order}


def widths_text(widths):
    return ", ".join(f"{network} {widths[network]}" for network in NETWORKS)


def report(paths, run_name):
    """the sizing report of a run, from the cells' results"""
    results = [load(path) for path in paths]
    results.sort(key=lambda result: list(catalogue.CELLS).index(result["cell"])
                 if result["cell"] in catalogue.CELLS else len(catalogue.CELLS))
    lines = [f"Written by the sizing study (python3 -m ecrl.sizing report) from the sessions of {run_name}.",
             "", "# Sizing report", "",
             "Each cell and drive is sized in one session, one ngspice process a corner, by the rules of the "
             "architecture's sizing table. Widths are in um at L 0.15 um, given as fingers times finger width.",
             "", "## Result", "",
             "| cell | latch | pull_x_n | pull_x | candidates | simulations | session time |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        widths = result["widths"]
        lines.append(f"| {result['cell']} | {widths['latch']} | {widths['pull_x_n']} | {widths['pull_x']} "
                     f"| {len(result['candidates'])} | {result['simulations']} | {result['seconds']:.1f} s |")

    lines += ["", "## Drive", "",
              "Current that X sources with PC at vdd and X held at vdd/2, and its ratio to the drive 1 cell "
              "of the same function.", "",
              "| cell | tt current | ss current | ratio at tt | ratio at ss |", "|---|---|---|---|---|"]
    for result in results:
        currents, references = result["currents"], result["references"]
        lines.append(f"| {result['cell']} | {currents[TYPICAL] * 1e6:.2f} uA | {currents[SLOW] * 1e6:.2f} uA "
                     f"| {currents[TYPICAL] / references[TYPICAL]:.3f} | {currents[SLOW] / references[SLOW]:.3f} |")

    lines += ["", "## DC study at the chosen widths", "",
              "At tt with PC at vdd, from sweeps at 2 mV both ways. The peak gain is a lower bound set by "
              "the step. Energy is drawn from PC per cycle on toggling data with 5 ns quarters and 5 fF "
              "times the drive on each rail.", "",
              "| cell | flip up | flip down | hysteresis | unity up | unity down | peak gain | rest | crowbar | energy |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        study, name = result["study"], result["cell"]
        pair = next(key[len(name) + 1:-len("_flip_up_v")] for key in study if key.endswith("_flip_up_v"))
        stem = f"{name}_{pair}"
        lines.append(f"| {name} | {study[f'{stem}_flip_up_v']:.4f} V | {study[f'{stem}_flip_down_v']:.4f} V "
                     f"| {study[f'{stem}_hysteresis_v']:.4f} V | {study[f'{stem}_unity_up_v']:.4f} V "
                     f"| {study[f'{stem}_unity_down_v']:.4f} V "
                     f"| over {study[f'{stem}_gain']:.0f} at {study[f'{stem}_gain_step_mv']:.0f} mV "
                     f"| {study[f'{name}_rest_na']:.3f} nA | {study[f'{name}_crowbar_ua']:.2f} uA "
                     f"| {result['energy_fj']:.2f} fJ |")

    scaled_results = [result for result in results if result["scaled"]]
    if scaled_results:
        lines += ["", "## Sizing by ratio", "",
                  "What drive 1's widths times the drive would have given, beside the study's result.", "",
                  "| cell | by | widths | drive ratio at tt | at ss | flip up | flip down | energy |",
                  "|---|---|---|---|---|---|---|---|"]
        for result in scaled_results:
            other = result["scaled"]
            study, name = result["study"], result["cell"]
            ratio = {corner: result["currents"][corner] / result["references"][corner] for corner in (TYPICAL, SLOW)}
            flip_up = next(value for key, value in study.items() if key.endswith("_flip_up_v"))
            flip_down = next(value for key, value in study.items() if key.endswith("_flip_down_v"))
            lines.append(f"| {name} | study | {widths_text(result['widths'])} | {ratio[TYPICAL]:.3f} "
                         f"| {ratio[SLOW]:.3f} | {flip_up:.4f} V | {flip_down:.4f} V | {result['energy_fj']:.2f} fJ |")
            by_ratio = {network: sizes.fingers(value) for network, value in other["widths"].items()}
            lines.append(f"| {name} | ratio | {widths_text(by_ratio)} | {other['ratio'][TYPICAL]:.3f} "
                         f"| {other['ratio'][SLOW]:.3f} | {other['flip']['pull_x_n']:.4f} V "
                         f"| {other['flip']['pull_x']:.4f} V | {other['energy_fj']:.2f} fJ |")

    lines += ["", "## Candidates", "",
              "Every simulation of each session in the order it ran. A drive figure is the ratio to drive 1, "
              "a swing the level in V of the named rail by mid-hold at ss and the shortest quarter, a flip point in V at "
              "tt, and an energy in fJ, which passes when it is lower than the chosen width's.", ""]
    for result in results:
        lines += [f"### {result['cell']}", "", "| test | corner | widths | figure | result |", "|---|---|---|---|---|"]
        for item in result["candidates"]:
            widths = {network: sizes.fingers(value) for network, value in item["widths"].items()}
            lines.append(f"| {item['test']} | {item['corner']} | {widths_text(widths)} | {item['figure']:.6g} "
                         f"| {'passes' if item['passed'] else 'fails'} |")
        lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("cell", help="size one cell and drive in one session")
    sizing.add_argument("name")
    sizing.add_argument("--out", type=Path, required=True)
    sizing.add_argument("--reference", type=Path)
    sizing.add_argument("--range", type=Path, default=RANGE)
    merging = commands.add_parser("table", help="write the sizes table from the cells' results")
    merging.add_argument("--out", type=Path, required=True)
    merging.add_argument("results", nargs="+", type=Path)
    reporting = commands.add_parser("report", help="write the sizing report from the cells' results")
    reporting.add_argument("--out", type=Path, required=True)
    reporting.add_argument("--run", required=True, help="the run that the report names")
    reporting.add_argument("results", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cell":
            result = run(arguments.name, arguments.out.parent / arguments.name, arguments.reference, arguments.range)
            arguments.out.write_text(encode(result))
            print(f"{arguments.name}: " + ", ".join(f"{network} {value}" for network, value in result["widths"].items())
                  + f", {len(result['candidates'])} candidates in {result['seconds']:.1f} s")
        elif arguments.command == "table":
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(sizes.text(merge(arguments.results)))
            print(f"wrote {arguments.out}")
        else:
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(report(arguments.results, arguments.run))
            print(f"wrote {arguments.out}")
    except (SizingError, spice.SimulationError, sizes.SizeError, KeyError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
