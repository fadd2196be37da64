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


@dataclass(frozen=True)
class Copy:
    """one pair swept under one vector of the other pairs"""
    pair: str
    index: int
    vector: tuple

    @property
    def label(self):
        return f"{self.pair.lower()}_{self.index}"

    def __str__(self):
        if not self.vector:
            return self.pair
        return f"{self.pair} with " + ", ".join(f"{other} = {value}" for other, value in self.vector)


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

    @property
    def copies(self):
        """every pair under every vector that steers it, in the order of the pairs"""
        return [Copy(pair, index, tuple(vector.items()))
                for pair in self.pairs for index, vector in enumerate(self.steering[pair])]


def plan(name, table, reference=None):
    cell = catalogue.cell(name)
    if not cell.is_logic:
        raise SizingError(f"{name} is not a logic cell")
    drive = catalogue.drive(name)
    if drive > 1 and reference is None:
        raise SizingError(f"{name} needs the sizes of its drive 1 cell")
    devices = table["devices"]
    pairs = [rail for rail in cell.inputs if not rail.endswith("_N")]
    missing = [rail for rail in pairs if f"{rail}_N" not in cell.inputs]
    if missing:
        raise SizingError(f"{name}: input {', '.join(missing)} has no complement rail")
    return Plan(cell=cell, drive=drive, pull_down=devices["pull_down"][0], latch_model=devices["latch"],
                length=devices["length"],
                bands={"latch": table.band("pfet"), "pull": table.band("nfet")},
                low=devices["min_width"], high=devices["max_width"], pairs=pairs,
                steering={pair: steering(cell, pair) for pair in pairs},
                vectors=true_vectors(cell, pairs), reference=reference)


def function(cell, values):
    try:
        return evaluate(cell.function, values)
    except LibertyError as error:
        raise SizingError(f"{cell.name}: {error}") from None


def steering(cell, pair):
    """every vector of the other pairs under which X follows this pair"""
    others = [rail for rail in cell.inputs if not rail.endswith("_N") and rail != pair]
    found = []
    for values in itertools.product((0, 1), repeat=len(others)):
        fixed = dict(zip(others, values))
        if function(cell, fixed | {pair: 1}) and not function(cell, fixed | {pair: 0}):
            found.append(fixed)
    if not found:
        raise SizingError(f"{cell.name}: X never follows {pair} alone")
    return found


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


# each analysis solves one copy of the cell alone. Copies in one circuit disturb each other, because a
# point whose gmin stepping fails falls back to source stepping for the whole circuit and loses every
# copy's nodeset, so one copy's jump moved another's crossing. The copy is not chosen with .if either,
# since under .if ngspice keeps every model of the kit's library, and some use undefined parameters.
# alter sets the copy's inputs and hold between analyses, and only a new width or branch needs a reset.

HOLD = 1e-3
OPEN = 1e15


@dataclass(frozen=True)
class Role:
    """what the copy does in an analysis: pairs swept by the sweep source, pairs held, branch, hold"""
    swept: tuple = ()
    vector: tuple = ()
    branch: int = None
    hold: bool = False


def rest_vectors(plan):
    """values of every pair but the first; one sweep of the first pair covers two vectors"""
    return [dict(zip(plan.pairs[1:], values)) for values in itertools.product((0, 1), repeat=len(plan.pairs) - 1)]


def roles(plan):
    """the copy's roles, by analysis"""
    pairs = tuple(plan.pairs)
    found = {
        "drive": [Role((), tuple(vector.items()), None, True) for vector in plan.vectors],
        "rest": [Role(pairs[:1], tuple(vector.items())) for vector in rest_vectors(plan)],
        "crowbar up": [Role(pairs, (), 0)],
        "crowbar down": [Role(pairs, (), 1)],
        "transient": [Role((), tuple((pair, 0) for pair in pairs))],
    }
    for way, branch in (("up", 0), ("down", 1)):
        found[f"flip {way}"] = [Role((copy.pair,), copy.vector, branch) for copy in plan.copies]
    return found


def alters(plan, role, vdd):
    """commands that set the copy's inputs and hold for a role, without a reset"""
    vector = dict(role.vector)
    commands = []
    for pair in plan.pairs:
        swept = pair in role.swept
        if not swept and pair not in vector:
            raise SizingError(f"{plan.cell.name}: a role gives pair {pair} no value")
        gain = 0.5 if swept else 0
        level = 0 if swept else (vector[pair] - 0.5) * vdd
        name = pair.lower()
        commands += [f"alter ec0_{name} gain = {gain:g}", f"alter ec0_{name}_n gain = {-gain:g}",
                     f"alter vc0_{name} dc = {level:g}", f"alter vc0_{name}_n dc = {-level:g}"]
    commands.append(f"alter rc0_hold resistance = {HOLD if role.hold else OPEN:g}")
    return commands


def copy_of(plan, stimulus):
    """the cell on the sweep source, with the transient stimulus on its sources

    a pair sits at vdd/2 plus a level, plus half of v(sweep) when swept, and its complement
    mirrors it; in a transient the sweep source is at 0 and the sources follow their pwl, which
    is written less vdd/2
    """
    pair = plan.pairs[0]
    steering = plan.steering[pair][0]
    half = stimulus.vdd / 2
    shifted = lambda points: pwl([(moment, value - half) for moment, value in points])
    text = "vsweep sweep 0 0\n"
    text += f"vc0_pc c0_pc 0 dc {{vdd}} {pwl(stimulus.pc())}\n"
    for rail in plan.pairs:
        name = rail.lower()
        if rail == pair:
            rises, falls = stimulus.rail(bool), stimulus.rail(lambda value: not value)
        else:
            value = steering[rail]
            rises, falls = stimulus.rail(lambda _: value), stimulus.rail(lambda _: not value)
        text += f"ec0_{name} c0_{name}_e mid sweep 0 0\n"
        text += f"vc0_{name} c0_{name} c0_{name}_e dc 0 {shifted(rises)}\n"
        text += f"ec0_{name}_n c0_{name}_n_e mid sweep 0 0\n"
        text += f"vc0_{name}_n c0_{name}_n c0_{name}_n_e dc 0 {shifted(falls)}\n"
    text += f"rc0_hold c0_x c0_hold {OPEN:g}\nvc0_hold c0_hold mid 0\n"
    text += f"cc0_x c0_x 0 {plan.load:g}\ncc0_x_n c0_x_n 0 {plan.load:g}\n"
    text += instance(plan, "c0", {}, "sized")
    text += ".nodeset v(c0_x)={branch*vdd} v(c0_x_n)={(1-branch)*vdd}\n"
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
    # a repeated point would make ngspice warn of non-increasing times
    kept = [point for index, point in enumerate(points) if index == 0 or point != points[index - 1]]
    return "pwl(" + " ".join(f"{moment:.6g} {value:.6g}" for moment, value in kept) + ")"


def toggling(cycles=CYCLES):
    return [(cycle + 1) % 2 for cycle in range(cycles)]


def values(widths):
    """the session's parameters for a set of widths"""
    found = {}
    for network in NETWORKS:
        found[parameter(network, "width")] = widths[network].width
        found[parameter(network, "fingers")] = widths[network].count
    return found


def deck(plan, corner, stimulus):
    text = f"* sizing session of {plan.cell.name} at {corner.name}\n"
    text += spice.header(corner)
    narrowest = values({network: sizes.Fingers(1, plan.low) for network in NETWORKS})
    text += ".param branch=0 " + " ".join(f"{name}={value:g}" for name, value in narrowest.items()) + "\n"
    text += subckt(plan, "sized")
    text += "vpwr vpwr 0 {vdd}\nvmid mid 0 {vdd/2}\n"
    text += copy_of(plan, stimulus)
    return text + ".end\n"


# readings of the flip sweeps

def window(crossing, vdd):
    """the span within WINDOW of a coarse crossing, inside the rails"""
    return max(crossing - WINDOW, -vdd), min(crossing + WINDOW, vdd)


def curves(path, labels, rising, step):
    """each copy's branch from a wrdata file of vd and, for each label, vo_label and ipc_label"""
    names = ["vd"] + [f"{kind}_{label}" for label in labels for kind in ("vo", "ipc")]
    try:
        columns = dc.table(path, names)
    except dc.StudyError as error:
        raise SizingError(str(error)) from None
    vd = columns["vd"]
    steps = [after - before for before, after in zip(vd, vd[1:])]
    if not steps or any(value == 0 or (value > 0) != rising for value in steps):
        raise SizingError(f"{path}: vd does not run steadily {'up' if rising else 'down'}")
    if max(abs(value) for value in steps) > step * (1 + 1e-6):
        raise SizingError(f"{path}: the sweep steps more than {step * 1e3:g} mV")
    return {label: dc.Branch(vd, columns[f"vo_{label}"], columns[f"ipc_{label}"], rising) for label in labels}


def joined(coarse, fine, low, high):
    """a copy's branch: the coarse points outside a window and the fine points inside it"""
    inside = lambda value: low - 1e-9 <= value <= high + 1e-9
    points = [point for point in zip(coarse.vd, coarse.vo, coarse.ipc) if not inside(point[0])]
    points += [point for point in zip(fine.vd, fine.vo, fine.ipc) if inside(point[0])]
    points.sort(key=lambda point: point[0], reverse=not coarse.rising)
    vd, vo, ipc = (list(column) for column in zip(*points))
    return dc.Branch(vd, vo, ipc, coarse.rising)


def flip_of(branch):
    try:
        return dc.crossing(branch)[1]
    except dc.StudyError as error:
        raise SizingError(str(error)) from None


def worst_of(copies, flips):
    """the copy whose flip point lies farthest from zero, and that flip point"""
    missing = [str(copy) for copy in copies if copy not in flips]
    if missing:
        raise SizingError(f"no flip point for {', '.join(missing)}")
    named = {str(copy): flips[copy] for copy in copies}
    name, value = worst_flip(named)
    return next(copy for copy in copies if str(copy) == name), value


# the session

@dataclass
class Candidate:
    test: str
    corner: str
    widths: dict
    figure: float
    passed: bool
    where: str = ""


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
        self.state = {}
        self.applied = {}
        self.sessions = {}
        self.start = time.time()
        self.loading = None
        try:
            self._open()
        except BaseException:
            self.close()
            raise
        self.loading = time.time() - self.start

    def _open(self):
        plan = self.plan
        typical, slow = self.corners[TYPICAL], self.corners[SLOW]
        stimuli = {TYPICAL: Stimulus(ENERGY_QUARTER, typical.vdd, toggling()),
                   SLOW: Stimulus(self.shortest, slow.vdd, toggling())}
        self.roles = roles(plan)
        narrowest = values({network: sizes.Fingers(1, plan.low) for network in NETWORKS})
        for name, corner in self.corners.items():
            self.sessions[name] = spice.Session(deck(plan, corner, stimuli[name]), self.folder / name,
                                                parameters=narrowest | {"branch": 0})
            self.state[name] = (tuple((network, sizes.Fingers(1, plan.low)) for network in NETWORKS), 0)
            self.applied[name] = None
            self.sessions[name].send("set wr_singlescale", "set wr_vecnames")

    def close(self):
        for session in self.sessions.values():
            session.close()

    @property
    def seconds(self):
        return time.time() - self.start

    def use(self, corner, widths, role):
        """sets the widths and the branch by a reset, which picks each model bin afresh, then the role by alter"""
        key = tuple((network, widths[network]) for network in NETWORKS)
        branch = self.state[corner][1] if role.branch is None else role.branch
        if self.state[corner] != (key, branch):
            self.sessions[corner].alter(values(widths) | {"branch": branch})
            self.state[corner] = (key, branch)
            self.applied[corner] = None
        if self.applied[corner] != role:
            self.sessions[corner].send(*alters(self.plan, role, self.corners[corner].vdd))
            self.applied[corner] = role

    def measure(self, test, corner, widths, run):
        """a figure once for each set of widths; run sets the copy's role for each of its analyses"""
        key = (test, corner, tuple((network, widths[network]) for network in NETWORKS))
        if key not in self.seen:
            if self.simulations >= CANDIDATES:
                raise SizingError(f"{self.plan.cell.name}: the session has spent its {CANDIDATES} candidates")
            self.simulations += 1
            self.seen[key] = run(self.sessions[corner], self.corners[corner])
        return self.seen[key]

    def record(self, test, corner, widths, figure, passed, where=""):
        """lists a candidate once, however often a search asks for it again"""
        key = (test, corner, tuple((network, widths[network]) for network in NETWORKS))
        if key in self.recorded:
            return passed
        self.recorded.add(key)
        self.candidates.append(Candidate(test, corner, dict(widths), figure, passed, where))
        print(f"{self.plan.cell.name} {corner} {test}{f' of {where}' if where else ''}: "
              + ", ".join(f"{network} {widths[network]}" for network in NETWORKS)
              + f" gives {figure:.6g}, {'passes' if passed else 'fails'}", flush=True)
        return passed

    # figures

    def drive_current(self, corner, widths):
        """the least current that X sources at vdd/2 over the vectors that make X high"""
        def run(session, corner_values):
            currents = {}
            for index, role in enumerate(self.roles["drive"]):
                self.use(corner, widths, role)
                found = spice.figures(session.send("op", "print i(vc0_hold)"))
                if "i(vc0_hold)" not in found:
                    raise SizingError(f"no current printed for drive vector {index}")
                currents[index] = found["i(vc0_hold)"]
            index, current = least(currents)
            if current <= 0:
                raise SizingError(f"{self.plan.cell.name}: X sources {current:.4g} A at vdd/2, not a positive current")
            return current
        return self.measure("drive", corner, widths, run)

    def sweep(self, session, start, stop, step, name):
        """one dc sweep of the copy, written to name.dat and read back as its branch"""
        rising = stop > start
        path = self.folder / TYPICAL / f"{name}.dat"
        path.unlink(missing_ok=True)
        session.send(f"dc vsweep {start:.6g} {stop:.6g} {step if rising else -step:.6g}", "let vd = v(sweep)",
                     "let vo_c0 = v(c0_x) - v(c0_x_n)", "let ipc_c0 = -i(vc0_pc)",
                     f"wrdata {path.name} vd vo_c0 ipc_c0")
        return curves(path, ["c0"], rising, step)["c0"]

    def sweeps(self, way, widths):
        """the branch of every pair under every vector that steers it, at 20 mV and at 2 mV within 40 mV of the jump"""
        rising = way == "up"

        def run(session, corner):
            vdd = corner.vdd
            found = {}
            for copy, role in zip(self.plan.copies, self.roles[f"flip {way}"]):
                self.use(TYPICAL, widths, role)
                start, stop = (-vdd, vdd) if rising else (vdd, -vdd)
                coarse = self.sweep(session, start, stop, COARSE, f"{way}_{copy.label}_coarse")
                low, high = window(flip_of(coarse), vdd)
                start, stop = (low, high) if rising else (high, low)
                fine = self.sweep(session, start, stop, FINE, f"{way}_{copy.label}_fine")
                found[copy] = joined(coarse, fine, low, high)
            return found
        return self.measure(f"sweep {way}", TYPICAL, widths, run)

    def flips(self, way, widths):
        """the flip point of every pair under every vector that steers it"""
        return {copy: flip_of(branch) for copy, branch in self.sweeps(way, widths).items()}

    def crowbar(self, widths):
        """the current from PC with every input at vdd/2, on the branch of each nodeset"""
        def run(session, corner):
            found = {}
            for way in ("up", "down"):
                self.use(TYPICAL, widths, self.roles[f"crowbar {way}"][0])
                start, stop = (-corner.vdd, corner.vdd) if way == "up" else (corner.vdd, -corner.vdd)
                branch = self.sweep(session, start, stop, COARSE, f"crowbar_{way}")
                try:
                    found[f"crowbar_{way}"] = dc.at_zero(branch.vd, branch.ipc)
                except dc.StudyError as error:
                    raise SizingError(str(error)) from None
            return found
        return self.measure("crowbar", TYPICAL, widths, run)

    def rest(self, widths, folder):
        """the current from PC under every valid vector at the rails, by vector"""
        plan = self.plan
        name = plan.cell.name
        inputs = [pair.lower() for pair in plan.pairs]

        def run(session, corner):
            for stale in folder.glob(f"{name}_rest*.dat"):
                stale.unlink()
            for index, role in enumerate(self.roles["rest"]):
                self.use(TYPICAL, widths, role)
                session.send(f"dc vsweep {-corner.vdd:.6g} {corner.vdd:.6g} {2 * corner.vdd:.6g}",
                             *(f"let vd_{pair} = v(c0_{pair}) - v(c0_{pair}_n)" for pair in inputs),
                             "let ipc = -i(vc0_pc)",
                             f"wrdata {folder / f'{name}_rest{index}.dat'} "
                             + " ".join(f"vd_{pair}" for pair in inputs) + " ipc")
            try:
                return dc.rest(folder, name, inputs, corner.vdd)
            except dc.StudyError as error:
                raise SizingError(f"{name}: {error}") from None
        return self.measure("rest", TYPICAL, widths, run)

    def swing(self, widths):
        """the level each rail reaches by the middle of the hold quarter when it rises, at ss"""
        corner = self.corners[SLOW]
        stimulus = Stimulus(self.shortest, corner.vdd, toggling())

        def run(session, corner_values):
            self.use(SLOW, widths, self.roles["transient"][0])
            step = self.shortest / STEPS_PER_QUARTER
            session.send(f"tran {step:.6g} {stimulus.stop:.6g}")
            levels = {"X": {}, "X_N": {}}
            for cycle in range(len(stimulus.values) - JUDGED, len(stimulus.values)):
                rail = "X" if stimulus.values[cycle] else "X_N"
                moment = stimulus.start(cycle) + 1.5 * self.shortest
                name = f"swing_{cycle}"
                said = session.send(f"meas tran {name} find v(c0_{rail.lower()}) at={moment:.6g}")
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
            self.use(TYPICAL, widths, self.roles["transient"][0])
            step = ENERGY_QUARTER / STEPS_PER_QUARTER
            begin = stimulus.start(len(stimulus.values) - JUDGED)
            session.send(f"tran {step:.6g} {stimulus.stop:.6g}",
                         "let energy_power = -v(c0_pc)*i(vc0_pc)")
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
        """the worst flip point over every pair and every vector that steers it (design review R35)"""
        way = "up" if network == "pull_x_n" else "down"
        flips = self.flips(way, widths)
        copy, value = worst_of(self.plan.copies, flips)
        return self.record(f"flip {way}", TYPICAL, widths, value, abs(value) <= FLIP_LIMIT, str(copy))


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

    # drive 1's currents, from the drive 1 sizing result for a wider drive
    reference = widths if plan.reference is None else plan.reference
    references = {corner: session.drive_current(corner, reference) for corner in (TYPICAL, SLOW)}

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


def gain(up, down):
    """the peak slope of both branches, and the step of the segment that gives it"""
    found = [((vo_b - vo_a) / (b - a), abs(b - a)) for curve in (up, down)
             for a, b, vo_a, vo_b in zip(curve.vd, curve.vd[1:], curve.vo, curve.vo[1:])]
    return max(found)


def copy_figures(copy, up, down):
    """the dc study's figures of one pair under one steering vector"""
    try:
        (k_up, flip_up), (k_down, flip_down) = dc.crossing(up), dc.crossing(down)
        unity_up, unity_down = dc.unity(up, k_up), dc.unity(down, k_down)
    except dc.StudyError as error:
        raise SizingError(f"{copy}: {error}") from None
    peak, step = gain(up, down)
    return {"pair": copy.pair, "vector": ", ".join(f"{other} = {value}" for other, value in copy.vector),
            "flip_up_v": flip_up, "flip_down_v": flip_down, "offset_v": (flip_up + flip_down) / 2,
            "hysteresis_v": flip_up - flip_down, "unity_up_v": unity_up, "unity_down_v": unity_down,
            "gain": peak, "gain_step_mv": step * 1e3}


def figures(name, copies, up, down, crowbars, currents):
    """the cell's figures and one row for each pair under each steering vector"""
    rows = [copy_figures(copy, up[copy], down[copy]) for copy in copies]
    if not currents:
        raise SizingError(f"{name}: no rest current")
    _, flip_up = worst_flip({str(copy): row["flip_up_v"] for copy, row in zip(copies, rows)})
    _, flip_down = worst_flip({str(copy): row["flip_down_v"] for copy, row in zip(copies, rows)})
    cell = {
        f"{name}_flip_v": max(abs(flip_up), abs(flip_down)),
        f"{name}_flip_up_v": flip_up,
        f"{name}_flip_down_v": flip_down,
        f"{name}_rest_na": max(map(abs, currents.values())) * 1e9,
        f"{name}_crowbar_ua": max(crowbars.values()) * 1e6,
        f"{name}_crowbar_up_ua": crowbars["crowbar_up"] * 1e6,
        f"{name}_crowbar_down_ua": crowbars["crowbar_down"] * 1e6,
    }
    return cell, rows


def write_branch(path, branch):
    lines = [" vd vo ipc"] + [f" {vd:.10e} {vo:.10e} {ipc:.10e}" for vd, vo, ipc in zip(branch.vd, branch.vo, branch.ipc)]
    path.write_text("\n".join(lines) + "\n")


def study(session, widths):
    """the dc study's figures at the chosen widths, from the flip sweeps both ways of every pair and vector"""
    plan = session.plan
    name = plan.cell.name
    folder = session.folder / "study"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    up, down = session.sweeps("up", widths), session.sweeps("down", widths)
    for copy in plan.copies:
        write_branch(folder / f"{name}_{copy.label}_up.dat", up[copy])
        write_branch(folder / f"{name}_{copy.label}_down.dat", down[copy])
    return figures(name, plan.copies, up, down, session.crowbar(widths), session.rest(widths, folder))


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
        found, rows = study(session, widths)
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
                "flip": {network: worst_of(sizing_plan.copies, session.flips(way, ratio_widths))[1]
                         for network, way in (("pull_x_n", "up"), ("pull_x", "down"))},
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
        "study": found,
        "sweeps": rows,
        "scaled": comparison,
        "candidates": session.candidates,
        "simulations": session.simulations,
        "seconds": session.seconds,
        "loading_seconds": session.loading,
        "shortest_ns": shortest,
    }


# results

def encode(result):
    def widths(table):
        return {network: {"fingers": value.count, "width": value.width} for network, value in table.items()}

    out = dict(result)
    out["widths"] = widths(result["widths"])
    out["candidates"] = [{"test": item.test, "corner": item.corner, "widths": widths(item.widths),
                          "figure": item.figure, "passed": item.passed, "where": item.where}
                         for item in result["candidates"]]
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
             "architecture's sizing table. Widths are in um at L 0.15 um, given as fingers times finger width. "
             "A session's time is its wall time on one core at a time, loading included.",
             "", "## Result", "",
             "| cell | latch | pull_x_n | pull_x | candidates | simulations | loading | session time |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        widths = result["widths"]
        lines.append(f"| {result['cell']} | {widths['latch']} | {widths['pull_x_n']} | {widths['pull_x']} "
                     f"| {len(result['candidates'])} | {result['simulations']} | {result['loading_seconds']:.1f} s "
                     f"| {result['seconds']:.1f} s |")
    lines.append(f"| all | | | | {sum(len(result['candidates']) for result in results)} "
                 f"| {sum(result['simulations'] for result in results)} "
                 f"| {sum(result['loading_seconds'] for result in results):.1f} s "
                 f"| {sum(result['seconds'] for result in results):.1f} s |")

    lines += ["", "## Drive", "",
              "Current that X sources with PC at vdd and X held at vdd/2, the least over the vectors that make X "
              "high, and its ratio to the drive 1 cell of the same function.", "",
              "| cell | tt current | ss current | ratio at tt | ratio at ss |", "|---|---|---|---|---|"]
    for result in results:
        currents, references = result["currents"], result["references"]
        lines.append(f"| {result['cell']} | {currents[TYPICAL] * 1e6:.2f} uA | {currents[SLOW] * 1e6:.2f} uA "
                     f"| {currents[TYPICAL] / references[TYPICAL]:.3f} | {currents[SLOW] / references[SLOW]:.3f} |")

    lines += ["", "## DC study at the chosen widths", "",
              "At tt with PC at vdd. Each pair is swept under every vector of the other pairs under which X "
              "follows it, at 20 mV and at 2 mV within 40 mV of each jump, so the flip points are read at 2 mV "
              "and the unity points mostly at 20 mV. The peak gain is a lower bound set by the step it is "
              "found at.", "",
              "| cell | pair | other pairs | flip up | flip down | hysteresis | unity up | unity down | peak gain |",
              "|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["sweeps"]:
            lines.append(f"| {result['cell']} | {row['pair']} | {row['vector'] or 'none'} "
                         f"| {row['flip_up_v']:.4f} V | {row['flip_down_v']:.4f} V | {row['hysteresis_v']:.4f} V "
                         f"| {row['unity_up_v']:.4f} V | {row['unity_down_v']:.4f} V "
                         f"| over {row['gain']:.0f} at {row['gain_step_mv']:.0f} mV |")
    lines += ["", "The worst flip point of each direction over every pair and vector, the rest current of the worst "
              "valid vector, the crowbar current with every input at vdd/2 on the worse branch, and the energy "
              "drawn from PC per cycle on toggling data with 5 ns quarters and 5 fF times the drive on each rail.",
              "", "| cell | flip up | flip down | rest | crowbar | energy |", "|---|---|---|---|---|---|"]
    for result in results:
        study, name = result["study"], result["cell"]
        lines.append(f"| {name} | {study[f'{name}_flip_up_v']:.4f} V | {study[f'{name}_flip_down_v']:.4f} V "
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
            flip_up, flip_down = study[f"{name}_flip_up_v"], study[f"{name}_flip_down_v"]
            lines.append(f"| {name} | study | {widths_text(result['widths'])} | {ratio[TYPICAL]:.3f} "
                         f"| {ratio[SLOW]:.3f} | {flip_up:.4f} V | {flip_down:.4f} V | {result['energy_fj']:.2f} fJ |")
            by_ratio = {network: sizes.fingers(value) for network, value in other["widths"].items()}
            lines.append(f"| {name} | ratio | {widths_text(by_ratio)} | {other['ratio'][TYPICAL]:.3f} "
                         f"| {other['ratio'][SLOW]:.3f} | {other['flip']['pull_x_n']:.4f} V "
                         f"| {other['flip']['pull_x']:.4f} V | {other['energy_fj']:.2f} fJ |")

    lines += ["", "## Candidates", "",
              "Every simulation of each session in the order it ran. A drive figure is the ratio to drive 1, "
              "a swing the level in V of the named rail by mid-hold at ss and the shortest quarter, a flip point in V at "
              "tt under the pair and vector that give the worst one, and an energy in fJ, which passes when it is "
              "lower than the chosen width's.", ""]
    for result in results:
        lines += [f"### {result['cell']}", "", "| test | corner | widths | figure | result |", "|---|---|---|---|---|"]
        for item in result["candidates"]:
            widths = {network: sizes.fingers(value) for network, value in item["widths"].items()}
            test = f"{item['test']} of {item['where']}" if item.get("where") else item["test"]
            lines.append(f"| {test} | {item['corner']} | {widths_text(widths)} | {item['figure']:.6g} "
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
                  + f", {len(result['candidates'])} candidates and {result['simulations']} simulations in "
                  f"{result['seconds']:.1f} s, {result['loading_seconds']:.1f} s of it loading the models")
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
