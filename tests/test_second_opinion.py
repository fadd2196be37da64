import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from ecrl import ROOT, catalogue, dc, spice

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
CORNERS = (CORNER, "ss_100C_1v60")
RUNS = ROOT / "build" / "second"

# the output arcs cover every logic cell; the setup and hold runs cover the first
CELLS = tuple(name for name, each in catalogue.CELLS.items() if each.is_logic)
CELL = "ecrl_buf_1"

# the library holds the buffers alone until the characterisation handles several pairs

# the deck drives one vector after toggled data, and the library keeps the slowest of every valid
# vector after toggled or repeated data; where that choice moves a slew past 5% the case is listed
SLOWER_VECTOR = "listed miss: the library keeps the slowest valid vector and history, and the deck's one vector is faster"
MISSES = {
    ("tt_025C_1v80", "ecrl_ao21_1", "X", "rise_transition"): SLOWER_VECTOR + " (138.5 ps against 154.8 ps)",
    ("ss_100C_1v60", "ecrl_ao21_1", "X", "rise_transition"): SLOWER_VECTOR + " (137.7 ps against 154.8 ps)",
}

# the characterisation's rules, restated from its definitions. a setup copy's delay may exceed by
# 10% the larger of its own history's nominal delay and the library's cell_rise of X at the quarter
# and the search load, since a repeated value rises early from its residual
DELAY_GROWTH = 1.10
DISTURBANCE = 0.10
SLEW_SHARE = 0.3

# a transient at the setup time less 30% must fail, and likewise for hold
MARGIN = 0.30

# the arcs stand-in against the Liberty tables. the arcs load is this much a unit of drive, the
# middle point of each drive's load index
AGREEMENT = 0.05
DELAY_LOAD = 2e-15

# the bisection moves the arrival from nominal to 1.5 quarters late, as far as the characterisation
# searches, in 2048 units, so eleven transients close it to 0.37 ps at 0.5 ns. power-up setups lie
# below zero. a repeated value rebuilds from its residual without its input, so that history may
# pass at the far end, which then bounds its setup
SPAN = 1.5
UNITS = 2048
STEPS = 11

# ngspice prints a measurement to 7 figures, so a placed edge may sit this far from its target
PLACEMENT = 1e-14

# each history as the cycles in which A and A_N carry the value, and the cycle measured;
# cycles before the measured one toggle, and the power-up case starts from all rails at 0 V
HISTORIES = {
    "toggled": ((1, 3), (0, 2), 3),
    "repeated": ((0, 2, 3), (1,), 3),
    "power_up": ((0,), (), 0),
    "toggled_complement": ((0, 2), (1, 3), 3),
    "repeated_complement": ((1,), (0, 2, 3), 3),
}

# copies of the cell in the one transient: history, role and the timing parameter they follow
COPIES = {
    "nt": ("toggled", "nominal", None),
    "sl": ("toggled", "setup", "setup_liberty"),
    "sf": ("toggled", "setup", "setup_late"),
    "rl": ("repeated", "setup", "setup_liberty"),
    "rf": ("repeated", "setup", "setup_late"),
    "hl": ("toggled", "hold", "hold_liberty"),
    "hf": ("toggled", "hold", "hold_early"),
    "bt": ("toggled", "search", "bt_try"),
    "nr": ("repeated", "nominal", None),
    "br": ("repeated", "search", "br_try"),
    "np": ("power_up", "nominal", None),
    "bp": ("power_up", "search", "bp_try"),
    "d": ("toggled", "delay", None),
    "dl": ("toggled", "delay", None),
}
SEARCHES = {"bt": "nt", "br": "nr", "bp": "np"}

# the run at tt leaves the 30% setup copies to the margin run at the largest setup, which needs
# neither searches nor the delay copies
SECOND_COPIES = {name: each for name, each in COPIES.items() if name not in ("sf", "rf")}
MARGIN_COPIES = {name: COPIES[name] for name in ("nt", "nr", "sl", "sf", "rl", "rf", "hl", "hf")}

# the output arcs run alone, on copies at 2 fF a unit of drive that raise X or X_N in the measured
# cycle, every cell's copies on the one PC
ARC_COPIES = {
    "at": ("toggled", "arc", None),
    "ar": ("repeated", "arc", None),
    "ct": ("toggled_complement", "arc", None),
    "cr": ("repeated_complement", "arc", None),
}
ARCS = {"X": ("at", "ar"), "X_N": ("ct", "cr")}
ARC_MEASURES = ("rise_arrival", "rise_lower", "rise_upper", "fall_arrival", "fall_upper", "fall_lower")
OUTPUT_NODES = {"X": "x", "X_N": "xn"}
EDGES = {"cell_rise": "rising_edge", "rise_transition": "rising_edge",
         "cell_fall": "falling_edge", "fall_transition": "falling_edge"}


class SecondOpinionError(RuntimeError):
    pass


# liberty reading
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+')


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict
    groups: list

    def all(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or name in group.names)]

    def one(self, kind, name=None, where=""):
        found = self.all(kind, name)
        label = f"{kind} ({name})" if name else kind
        if not found:
            raise SecondOpinionError(f"{where or self.kind}: no {label}")
        if len(found) > 1:
            raise SecondOpinionError(f"{where or self.kind}: {len(found)} groups {label}")
        return found[0]

    def attribute(self, name, where=""):
        if name not in self.attributes:
            raise SecondOpinionError(f"{where or self.kind}: no {name}")
        return self.attributes[name]


def parse(text, source="liberty"):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\s*\n", " ", text)
    tokens = TOKEN.findall(text)
    top = Group("file", [], {}, [])
    stack = [top]
    position = 0

    def take():
        nonlocal position
        if position >= len(tokens):
            raise SecondOpinionError(f"{source} ends inside {stack[-1].kind}")
        position += 1
        return tokens[position - 1]

    while position < len(tokens):
        name = take()
        if name == "}":
            if len(stack) == 1:
                raise SecondOpinionError(f"{source}: a '}}' closes nothing")
            stack.pop()
            continue
        if name in "(){}:;,":
            raise SecondOpinionError(f"{source}: '{name}' where a name belongs")
        mark = take()
        if mark == ":":
            value = []
            while (token := take()) != ";":
                value.append(token.strip('"'))
            stack[-1].attributes[name] = " ".join(value)
            continue
        if mark != "(":
            raise SecondOpinionError(f"{source}: '{mark}' after {name}")
        arguments = []
        while (token := take()) != ")":
            if token != ",":
                arguments.append(token.strip('"'))
        end = take()
        if end == "{":
            group = Group(name, arguments, {}, [])
            stack[-1].groups.append(group)
            stack.append(group)
        elif end == ";":
            stack[-1].attributes[name] = arguments
        else:
            raise SecondOpinionError(f"{source}: '{end}' after {name} (...)")
    if len(stack) > 1:
        raise SecondOpinionError(f"{source} ends inside {stack[-1].kind}")
    return top


def numbers(text, where):
    try:
        found = [float(field) for field in text.replace(",", " ").split()]
    except ValueError:
        raise SecondOpinionError(f"{where}: cannot read '{text}'") from None
    if not found or not all(math.isfinite(value) for value in found):
        raise SecondOpinionError(f"{where}: cannot read '{text}'")
    return found


TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}


@dataclass
class Table:
    axes: dict
    values: list

    def at(self, **point):
        """the entry at a grid point, each axis named by its variable"""
        if set(point) != set(self.axes):
            raise SecondOpinionError(f"the table's axes are {', '.join(self.axes)}")
        index = []
        for axis, grid in self.axes.items():
            matches = [n for n, value in enumerate(grid) if math.isclose(value, point[axis], rel_tol=1e-4)]
            if not matches:
                raise SecondOpinionError(f"{point[axis]:g} is not a grid point of {axis}")
            index.append(matches[0])
        return self.values[index[0]][index[1]] if len(index) == 2 else self.values[0][index[0]]


class Liberty:
    """one cell of a library, with the library's units and thresholds"""

    def __init__(self, path, cell=CELL):
        self.path = Path(path)
        self.cell = cell
        try:
            text = self.path.read_text()
        except OSError as error:
            raise SecondOpinionError(f"cannot read {self.path}: {error.strerror}") from None
        files = parse(text, str(self.path)).all("library")
        if len(files) != 1:
            raise SecondOpinionError(f"{self.path} holds {len(files)} libraries, not one")
        self.library = files[0]
        where = str(self.path)
        unit = self.library.attribute("time_unit", where)
        load = self.library.attribute("capacitive_load_unit", where)
        if unit not in TIME_UNITS or not isinstance(load, list) or len(load) != 2 \
                or load[1].lower() not in LOAD_UNITS:
            raise SecondOpinionError(f"{where}: units {unit} and {load} are not read here")
        self.time = TIME_UNITS[unit]
        self.load = numbers(load[0], where)[0] * LOAD_UNITS[load[1].lower()]

    def share(self, name):
        return numbers(self.library.attribute(name, str(self.path)), name)[0] / 100

    def pin(self, pin):
        cell = self.library.one("cell", self.cell, str(self.path))
        return cell.one("pin", pin, f"{self.path} cell {self.cell}")

    def capacitance(self, pin, name="capacitance"):
        return numbers(self.pin(pin).attribute(name, f"pin {pin}"), f"pin {pin} {name}")[0] * self.load

    def table(self, pin, timing_type, name):
        where = f"{self.path} pin {pin} {timing_type} {name}"
        timings = [group for group in self.pin(pin).all("timing")
                   if group.attributes.get("timing_type") == timing_type
                   and group.attributes.get("related_pin") == "PC"]
        if len(timings) != 1:
            raise SecondOpinionError(f"{where}: {len(timings)} timing groups, not one")
        group = timings[0].one(name, where=where)
        if len(group.names) != 1:
            raise SecondOpinionError(f"{where}: no template")
        templates = self.library.all("lu_table_template", group.names[0])
        if len(templates) != 1:
            raise SecondOpinionError(f"{where}: no template {group.names[0]}")
        template = templates[0]
        axes = {}
        for number in (1, 2):
            variable = template.attributes.get(f"variable_{number}")
            if variable is None:
                continue
            index = group.attributes.get(f"index_{number}", template.attributes.get(f"index_{number}"))
            if not isinstance(index, list) or len(index) != 1:
                raise SecondOpinionError(f"{where}: no index_{number}")
            scale = self.load if "capacitance" in variable else self.time
            axes[variable] = [value * scale for value in numbers(index[0], f"{where} index_{number}")]
        rows = group.attribute("values", where)
        scale = self.time
        values = [[value * scale for value in numbers(row, f"{where} values")] for row in rows]
        sizes = [len(axis) for axis in axes.values()]
        shape = [len(values), len(values[0])] if len(sizes) == 2 else [len(values[0])] * len(values)
        if sizes != shape or any(len(row) != len(values[0]) for row in values):
            raise SecondOpinionError(f"{where}: {shape} values for axes of {sizes}")
        return Table(axes, values)


def constraint(liberty, pin, timing_type, edge):
    """pairs of PC quarter and constraint, in the order of the index"""
    table = liberty.table(pin, timing_type, f"{edge}_constraint")
    slews = table.axes.get("related_pin_transition")
    if slews is None:
        raise SecondOpinionError(f"pin {pin} {timing_type}: no related_pin_transition axis")
    return [(slew / SLEW_SHARE, value) for slew, value in zip(slews, table.values[0])]


def largest_setup(liberties, pin="A"):
    """the corner and grid point where the rise setup is largest for its quarter; it must be positive.
    the characterisation's search step is a fixed share of the quarter, so this is the point where
    30% of the setup lies furthest outside that step"""
    points = [(corner, quarter, value) for corner, liberty in liberties.items()
              for quarter, value in constraint(liberty, pin, "setup_rising", "rise")]
    corner, quarter, value = max(points, key=lambda point: point[2] / point[1])
    if value <= 0:
        raise SecondOpinionError(f"pin {pin}: no positive rise setup at {' or '.join(liberties)}, "
                                 "so a 30% test has no meaning")
    return corner, quarter, value


def setup_at(liberty, quarter, pin="A"):
    for each, value in constraint(liberty, pin, "setup_rising", "rise"):
        if math.isclose(each, quarter, rel_tol=1e-4):
            return value
    raise SecondOpinionError(f"pin {pin}: no rise setup at {quarter:g} s quarters")


def hold_at(liberty, quarter, pin="A"):
    for each, value in constraint(liberty, pin, "hold_rising", "fall"):
        if math.isclose(each, quarter, rel_tol=1e-4):
            return value
    raise SecondOpinionError(f"pin {pin}: no fall hold at {quarter:g} s quarters")


def meaningful(hold):
    """a hold that is not positive lets the input go null before PC's threshold, and 30% less
    of it is no earlier, so the 30% test means nothing there"""
    if hold <= 0:
        raise SecondOpinionError(f"the hold is {hold * 1e9:.4g} ns, not positive, so a 30% test has no meaning")
    return hold


def shortest_quarter(liberty):
    table = liberty.table("X", "rising_edge", "cell_rise")
    return min(table.axes["input_net_transition"]) / SLEW_SHARE


def rise_delay(liberty, quarter, load, pin="X"):
    return stated(liberty, pin, "cell_rise", quarter, load)


def stated(liberty, pin, name, quarter, load):
    table = liberty.table(pin, EDGES[name], name)
    return table.at(input_net_transition=SLEW_SHARE * quarter, total_output_net_capacitance=load)


def search_step(path, quarter, key="A.setup.rise"):
    """the step the characterisation closed its search to, at one quarter"""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise SecondOpinionError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise SecondOpinionError(f"{path} is not JSON: {error}") from None
    try:
        index = [n for n, each in enumerate(result["quarters"]) if math.isclose(each, quarter, rel_tol=1e-4)]
        step = result["steps"][key][index[0]]
    except (KeyError, IndexError, TypeError):
        raise SecondOpinionError(f"{path}: no {key} step at {quarter:g} s quarters") from None
    if not isinstance(step, (int, float)) or not step > 0:
        raise SecondOpinionError(f"{path}: the {key} step at {quarter:g} s quarters reads {step}")
    return float(step)


# the bench
@dataclass
class Plan:
    quarter: float
    vdd: float
    rise: float
    fall: float
    output: float
    setup: float
    hold: float
    load: float
    lightest: float
    output_fall: float
    rise_slew: tuple
    fall_slew: tuple
    stated: float

    def delay_load(self, copy):
        return DELAY_LOAD if copy == "d" else self.lightest

    def arrive(self, setup):
        """the shift in quarters that puts the input's rise threshold this far ahead of PC's"""
        return 1 - setup / self.quarter

    def leave(self, hold):
        """the shift in quarters that puts the input's fall threshold this far after PC's rise"""
        shift = hold / self.quarter - (2 - self.fall - self.rise)
        if shift <= -1:
            raise SecondOpinionError(f"a hold of {hold:g} s would fall before the rail has risen")
        return shift

    def window(self, history):
        cycle = HISTORIES[history][2]
        return (2 + 4 * cycle) * self.quarter, (4 + 4 * cycle) * self.quarter


def conditions(liberty):
    """supply, thresholds and loads as the Liberty states them"""
    return {"vdd": numbers(liberty.library.attribute("nom_voltage", str(liberty.path)), "nom_voltage")[0],
            "rise": liberty.share("input_threshold_pct_rise"),
            "fall": liberty.share("input_threshold_pct_fall"),
            "output": liberty.share("output_threshold_pct_rise"),
            "output_fall": liberty.share("output_threshold_pct_fall"),
            "rise_slew": (liberty.share("slew_lower_threshold_pct_rise"),
                          liberty.share("slew_upper_threshold_pct_rise")),
            "fall_slew": (liberty.share("slew_lower_threshold_pct_fall"),
                          liberty.share("slew_upper_threshold_pct_fall")),
            "load": liberty.capacitance("X", "max_capacitance"),
            "lightest": min(liberty.table("X", "rising_edge", "cell_rise").axes["total_output_net_capacitance"])}


def plan(liberty, quarter):
    """the constraints at one quarter of the index, and the rise delay the library states there
    at the search load"""
    given = conditions(liberty)
    return Plan(quarter=quarter, setup=setup_at(liberty, quarter), hold=hold_at(liberty, quarter),
                stated=rise_delay(liberty, quarter, given["load"]), **given)


def arcs_plan(liberty):
    """the output arcs alone, at the shortest quarter, with no setup or hold to place"""
    return Plan(quarter=shortest_quarter(liberty), setup=None, hold=None, stated=None, **conditions(liberty))


def shared_plan(liberties):
    """the arcs plan of a deck that holds several cells; they share its one PC, so their shortest
    quarters must agree"""
    plans = {cell: arcs_plan(liberty) for cell, liberty in liberties.items()}
    if not plans:
        raise SecondOpinionError("no cell for the arcs deck")
    first, *others = plans
    for cell in others:
        if not math.isclose(plans[cell].quarter, plans[first].quarter, rel_tol=1e-4):
            raise SecondOpinionError(f"the shortest quarter of {cell} is {plans[cell].quarter * 1e9:g} ns and of "
                                     f"{first} {plans[first].quarter * 1e9:g} ns, and one deck has one PC")
    return plans[first]


def arc_load(cell):
    return DELAY_LOAD * catalogue.drive(cell)


def tagged(copy, cell):
    """an arc copy's name in a deck that holds several cells"""
    return f"{copy}_{cell}"


def netlist(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def ports(netlist, cell=CELL):
    """the netlist's subcircuit of the cell has the catalogue's ports in order"""
    wanted = catalogue.cell(cell).pins
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SecondOpinionError(f"cannot read {netlist}: {error.strerror}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            if tuple(fields[2:]) != wanted:
                raise SecondOpinionError(f"{netlist}: ports {' '.join(fields[2:])}, not {' '.join(wanted)}")
            return
    raise SecondOpinionError(f"{netlist} holds no subcircuit {cell}")


def driven(cell):
    """the pair a copy drives, its first, and the other pairs' values, the first under which X follows it"""
    steering = dc.steering(cell)
    pair, *others = steering
    return pair, dict(zip(others, map(int, steering[pair][0])))


def rail(cycles, measured):
    """pwl of one input rail in quarters; the measured cycle's edges follow arrive and leave"""
    points = ["0 0"]
    for cycle in cycles:
        rise, fall = 1 + 4 * cycle, 3 + 4 * cycle
        if cycle == measured:
            points += [f"{{({rise}+arrive)*q}} 0", f"{{({rise + 1}+arrive)*q}} {{vdd}}",
                       f"{{({fall}+arrive+leave)*q}} {{vdd}}", f"{{({fall + 1}+arrive+leave)*q}} 0"]
        else:
            points += [f"{{{rise}*q}} 0", f"{{{rise + 1}*q}} {{vdd}}", f"{{{fall}*q}} {{vdd}}", f"{{{fall + 1}*q}} 0"]
    return f"pwl({' '.join(points)})" if cycles else "0"


SUPPLIES = ["vpwr vpwr 0 {vdd}", "vpc pc 0 pulse(0 {vdd} {2*q} {q} {q} {q} {4*q})"]


def histories(copies, cell, prefix):
    """a subcircuit of the cell with its inputs for each history the copies use"""
    lines = []
    used = {history for history, _, _ in copies.values()}
    for history, (carries, complements, measured) in HISTORIES.items():
        if history not in used:
            continue
        # each other pair's held rail carries its value in every cycle, as the driven pair's edges do
        pair, held = driven(cell)
        every = tuple(range(measured + 1))
        nodes, sources = [], []
        for name in dc.pairs(cell):
            if name == pair:
                nodes += ["a", "a_n"]
                continue
            nodes += [f"{name}_held", f"{name}_n_held"]
            sources += [f"v{name}_held {name}_held 0 {rail(every if held[name] else (), measured)}",
                        f"v{name}_n_held {name}_n_held 0 {rail(() if held[name] else every, measured)}"]
        lines += [f".subckt {prefix}_{history} a a_n pc x x_n vpwr arrive=0 leave=0 load=0",
                  f"va a 0 {rail(carries, measured)}",
                  f"van a_n 0 {rail(complements, measured)}",
                  *sources,
                  f"xcell {' '.join(nodes)} pc 0 0 vpwr vpwr x x_n {cell}",
                  "cx x 0 {load}",
                  "cxn x_n 0 {load}",
                  ".ends", ""]
    return lines


def circuit(plan, copies=COPIES):
    """subcircuits of each history and the copies of the cell"""
    lines = histories(copies, CELL, "second") + SUPPLIES
    for name, (history, role, parameter) in copies.items():
        arrive = leave = "0"
        if role == "setup":
            arrive = f"{{{parameter}}}"
        elif role == "hold":
            leave = f"{{{parameter}}}"
        elif role == "search":
            arrive = f"{{{parameter}*span/units}}"
        pc, load = "pc", plan.load
        if role == "delay":
            pc, load = f"pc_{name}", plan.delay_load(name)
            lines.append(f"vpc_{name} pc_{name} 0 pulse(0 {{vdd}} {{2*q}} {{q}} {{q}} {{q}} {{4*q}})")
        lines.append(f"x{name} a_{name} an_{name} {pc} x_{name} xn_{name} vpwr second_{history} "
                     f"arrive={arrive} leave={leave} load={load:g}")

    # hold the power-up outputs at 0 V in the operating point. left free, leakage from the well
    # floats both rails to about 0.88 V at tt, and they drift through 50% with no input at all
    held = [name for name, (history, _, _) in copies.items() if history == "power_up"]
    if held:
        lines.append(".ic " + " ".join(f"v({rail}_{name})=0" for name in held for rail in ("x", "xn")))
    return lines


def when(name, vector, level, sense, start, stop):
    return f"meas tran {name} when {vector}={level:.6g} {sense}=1 from={start:.6g} to={stop:.6g}"


def setup_measures(plan, copy, suffix):
    """input edge, wrong rail and, once it gets there, the right rail's arrival"""
    history = COPIES[copy][0]
    start, stop = plan.window(history)
    edge_from = max(start - 2 * plan.quarter, 0)
    half = plan.output * plan.vdd
    return [when(f"{copy}_edge{suffix}", f"v(a_{copy})", plan.rise * plan.vdd, "rise", edge_from, stop),
            f"meas tran {copy}_start{suffix} find v(xn_{copy}) at={start:.6g}",
            f"meas tran {copy}_peak{suffix} max v(xn_{copy}) from={start:.6g} to={stop:.6g}",
            f"meas tran {copy}_high{suffix} max v(x_{copy}) from={start:.6g} to={stop:.6g}",
            f"if {copy}_high{suffix} ge {half:.6g}",
            "  " + when(f"{copy}_arrival{suffix}", f"v(x_{copy})", half, "rise", start, stop),
            "end"]


def references(plan, suffix, copies):
    """PC's rise threshold in each measured cycle and the arrival of each nominal copy"""
    lines = []
    level = plan.rise * plan.vdd
    histories = {history for history, _, _ in copies.values()}
    for name, history in (("pc_steady", "toggled"), ("pc_power_up", "power_up")):
        if history not in histories:
            continue
        start, _ = plan.window(history)
        lines.append(when(f"{name}{suffix}", "v(pc)", level, "rise", start - plan.quarter, start + plan.quarter))
    for copy in nominal_copies(copies):
        start, stop = plan.window(COPIES[copy][0])
        lines.append(when(f"{copy}_arrival{suffix}", f"v(x_{copy})", plan.output * plan.vdd, "rise", start, stop))
    return lines


def nominal_copies(copies):
    return [name for name, (_, role, _) in copies.items() if role == "nominal"]


def role_copies(copies, role):
    return [name for name, (_, each, _) in copies.items() if each == role]


def pc_of(copy):
    return "pc_power_up" if COPIES[copy][0] == "power_up" else "pc_steady"


def decision(plan, copy, suffix):
    """the search's rule inside ngspice, which steers the bisection; python judges it again"""
    reference = SEARCHES[copy]
    pc = pc_of(copy)
    return ["let pass = 0",
            f"let base = {reference}_arrival{suffix} - {pc}{suffix}",
            f"if base lt {plan.stated:.6g}",
            f"  let base = {plan.stated:.6g}",
            "end",
            f"if {copy}_high{suffix} ge {plan.output * plan.vdd:.6g}",
            f"  if ({copy}_arrival{suffix} - {pc}{suffix}) le {DELAY_GROWTH:g}*base",
            f"    if ({copy}_peak{suffix} - {copy}_start{suffix}) le {DISTURBANCE * plan.vdd:.6g}",
            "      let pass = 1",
            "    end",
            "  end",
            "end",
            "if pass",
            f"  set {copy}_passing = ${copy}_try",
            "else",
            f"  set {copy}_failing = ${copy}_try",
            "end"]


def transient_command(plan, stop):
    step = plan.quarter / 200
    return f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"


def arcs_circuit(cells):
    """every cell's arc copies on the one PC, each cell at its own load"""
    lines = []
    for cell in cells:
        lines += histories(ARC_COPIES, cell, cell)
    lines += SUPPLIES
    for cell in cells:
        for copy, (history, _, _) in ARC_COPIES.items():
            name = tagged(copy, cell)
            lines.append(f"x{name} a_{name} an_{name} pc x_{name} xn_{name} vpwr {cell}_{history} "
                         f"load={arc_load(cell):g}")
    return lines


def arc_names(cells):
    return ["pc_rise", "pc_fall"] + [f"{tagged(copy, cell)}_{name}" for cell in cells for copy in ARC_COPIES
                                     for name in ARC_MEASURES]


def arc_control(plan, cells):
    """a transient that takes in the PC fall, and both edges of the output each arc copy raises"""
    start, stop = plan.window("toggled")
    end = stop + 2 * plan.quarter
    lines = [transient_command(plan, end),
             when("pc_rise", "v(pc)", plan.rise * plan.vdd, "rise", start - plan.quarter, start + plan.quarter),
             when("pc_fall", "v(pc)", plan.fall * plan.vdd, "fall", stop, stop + plan.quarter)]
    for cell in cells:
        for pin, copies in ARCS.items():
            for copy in copies:
                lines += output_edges(plan, tagged(copy, cell), OUTPUT_NODES[pin])
    return lines


def output_edges(plan, copy, node):
    """the rise and the fall of the output one arc copy raises"""
    start, stop = plan.window("toggled")
    end = stop + 2 * plan.quarter
    output = f"v({node}_{copy})"
    lower, upper = plan.rise_slew
    lines = [when(f"{copy}_rise_arrival", output, plan.output * plan.vdd, "rise", start, stop),
             when(f"{copy}_rise_lower", output, lower * plan.vdd, "rise", start, stop),
             when(f"{copy}_rise_upper", output, upper * plan.vdd, "rise", start, stop)]

    # seek the fall from the hold quarter on, where the stand-in cell already follows its input
    # down. an extracted cell that fell there would show a delay far short of the table's
    lower, upper = plan.fall_slew
    held = start + plan.quarter
    return lines + [when(f"{copy}_fall_arrival", output, plan.output_fall * plan.vdd, "fall", held, end),
                    when(f"{copy}_fall_upper", output, upper * plan.vdd, "fall", held, end),
                    when(f"{copy}_fall_lower", output, lower * plan.vdd, "fall", held, end)]


def control(plan, copies):
    start, stop = plan.window("toggled")
    transient = transient_command(plan, stop + plan.quarter / 2)
    searches = role_copies(copies, "search")
    lines = [".control", transient]
    lines += references(plan, "", copies)
    for copy in role_copies(copies, "setup"):
        lines += setup_measures(plan, copy, "")
    for copy in role_copies(copies, "hold"):
        lines.append(when(f"{copy}_edge", f"v(a_{copy})", plan.fall * plan.vdd, "fall", start, stop))
        for output in ("x", "xn"):
            lines += [f"let {copy}_{output}_apart = abs(v({output}_{copy}) - v({output}_nt))",
                      f"meas tran {copy}_{output} max {copy}_{output}_apart from={start:.6g} to={stop:.6g}"]

    # rise delay and charge drawn from PC over its rise, at 2 fF and at the lightest load
    for copy in role_copies(copies, "delay"):
        lines += [when(f"{copy}_pc", f"v(pc_{copy})", plan.rise * plan.vdd, "rise",
                       start - plan.quarter, start + plan.quarter),
                  when(f"{copy}_arrival", f"v(x_{copy})", plan.output * plan.vdd, "rise", start, stop),
                  f"meas tran {copy}_charge integ i(vpc_{copy}) from={start:.6g} to={start + plan.quarter:.6g}",
                  f"meas tran {copy}_level find v(x_{copy}) at={start + plan.quarter:.6g}"]
    if not searches:
        return lines + [".endc"]

    # the far end of each search, which must fail
    lines += references(plan, "_0", copies)
    for copy in searches:
        lines += setup_measures(plan, copy, "_0")

    # bisection, one transient a step
    lines.append("set step = 0")
    for copy in searches:
        lines += [f"set {copy}_passing = 0", f"set {copy}_failing = {UNITS}"]
    lines.append(f"repeat {STEPS}")
    body = ["let next = $step + 1", 'set step = "$&next"']
    for copy in searches:
        body += [f"let middle = (${copy}_passing + ${copy}_failing)/2",
                 f'set {copy}_try = "$&middle"',
                 f"alterparam {copy}_try = ${copy}_try",
                 f'echo "{copy}_try_$step = ${copy}_try"']
    body += ["reset", transient]
    body += references(plan, "_$step", copies)
    for copy in searches:
        body += setup_measures(plan, copy, "_$step")
        body += decision(plan, copy, "_$step")
    lines += ["  " + line for line in body]
    lines += ["end", ".endc"]
    return lines


def deck(plan, header, copies=COPIES):
    settings = {"q": plan.quarter, "span": SPAN, "units": UNITS,
                "setup_liberty": plan.arrive(plan.setup),
                "setup_late": plan.arrive((1 - MARGIN) * plan.setup),
                "hold_liberty": plan.leave(plan.hold),
                "hold_early": plan.leave((1 - MARGIN) * plan.hold)}
    settings.update({f"{copy}_try": UNITS for copy in role_copies(copies, "search")})
    lines = [f"* written by tests/test_second_opinion.py: {CELL} setup, hold, rise delay and PC charge",
             header.rstrip(),
             ".param " + " ".join(f"{name}={value:.10g}" for name, value in settings.items()), ""]
    lines += circuit(plan, copies)
    lines += [""] + control(plan, copies) + [".end"]
    return "\n".join(lines) + "\n"


def expected(copies):
    """figures a whole run prints in any case"""
    names = ["pc_steady"] + [f"{copy}_arrival" for copy in nominal_copies(copies)]
    names += [f"{copy}_charge" for copy in role_copies(copies, "delay")]
    names += [f"{copy}_try_{STEPS}" for copy in role_copies(copies, "search")]
    return names


def simulate(plan, header, folder, copies=COPIES):
    return spice.run(deck(plan, header, copies), folder, expect=expected(copies)).figures


def arcs_deck(plan, header, cells):
    lines = [f"* written by tests/test_second_opinion.py: output arcs of {', '.join(cells)}",
             header.rstrip(), f".param q={plan.quarter:.10g}", ""]
    lines += arcs_circuit(cells)
    lines += ["", ".control"] + arc_control(plan, cells) + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_arcs(plan, header, folder, cells):
    return spice.run(arcs_deck(plan, header, cells), folder, expect=arc_names(cells)).figures


# judging the figures
def figure(figures, name):
    if name not in figures:
        raise SecondOpinionError(f"no figure {name}")
    return figures[name]


@dataclass
class Setup:
    passes: bool
    setup: float
    delay: float
    nominal: float
    reference: float
    wrong: float


def setup_verdict(figures, plan, copy, reference, suffix=""):
    pc = figure(figures, f"{pc_of(copy)}{suffix}")
    edge = figure(figures, f"{copy}_edge{suffix}")
    high = figure(figures, f"{copy}_high{suffix}")
    wrong = figure(figures, f"{copy}_peak{suffix}") - figure(figures, f"{copy}_start{suffix}")
    nominal = figure(figures, f"{reference}_arrival{suffix}") - pc
    arrival = figures.get(f"{copy}_arrival{suffix}")
    if (high >= plan.output * plan.vdd) != (arrival is not None):
        raise SecondOpinionError(f"{copy}{suffix}: the output peaks at {high:.4g} V, "
                                 f"{'yet' if arrival is not None else 'but'} its arrival "
                                 f"{'is' if arrival is not None else 'is not'} printed")
    reference = max(nominal, plan.stated)
    if arrival is None:
        return Setup(False, pc - edge, math.inf, nominal, reference, wrong)
    delay = arrival - pc
    passes = delay <= DELAY_GROWTH * reference and wrong <= DISTURBANCE * plan.vdd
    return Setup(passes, pc - edge, delay, nominal, reference, wrong)


@dataclass
class Hold:
    passes: bool
    hold: float
    deviation: float


def hold_verdict(figures, plan, copy):
    deviation = max(figure(figures, f"{copy}_x"), figure(figures, f"{copy}_xn"))
    hold = figure(figures, f"{copy}_edge") - figure(figures, "pc_steady")
    return Hold(deviation <= DISTURBANCE * plan.vdd, hold, deviation)


@dataclass
class Bisection:
    setup: float
    step: float
    far: Setup


def bisection(figures, plan, copy):
    """the search replayed from its printed figures; every step's verdict is judged here again"""
    reference = SEARCHES[copy]
    far = setup_verdict(figures, plan, copy, reference, "_0")
    if far.passes:
        raise SecondOpinionError(f"{copy}: the far end of the search passes, so it brackets no limit")
    passing, failing = 0, UNITS
    setup = None
    for step in range(1, STEPS + 1):
        tried = figure(figures, f"{copy}_try_{step}")
        middle = (passing + failing) // 2
        if tried != middle:
            raise SecondOpinionError(f"{copy}: step {step} tried {tried:g}, not {middle}")
        verdict = setup_verdict(figures, plan, copy, reference, f"_{step}")
        if verdict.passes:
            passing, setup = middle, verdict.setup
        else:
            failing = middle
    if setup is None:
        raise SecondOpinionError(f"{copy}: no arrival later than nominal passes")
    return Bisection(setup, SPAN / UNITS * (failing - passing) * plan.quarter, far)


def bound(figures, plan, copy):
    """the far end of a search that passes at every step, which bounds the setup from above"""
    far = setup_verdict(figures, plan, copy, SEARCHES[copy], "_0")
    if not far.passes:
        raise SecondOpinionError(f"{copy}: the far end of the search fails, so it bounds nothing")
    passing = 0
    for step in range(1, STEPS + 1):
        tried = figure(figures, f"{copy}_try_{step}")
        middle = (passing + UNITS) // 2
        if tried != middle:
            raise SecondOpinionError(f"{copy}: step {step} tried {tried:g}, not {middle}")
        if not setup_verdict(figures, plan, copy, SEARCHES[copy], f"_{step}").passes:
            raise SecondOpinionError(f"{copy}: step {step} fails between passing arrivals")
        passing = middle
    return far.setup


def steady_setup(figures, plan):
    """the worse of the toggled and the repeated history, as the Liberty takes it. a history
    that passes at the far end counts as that bound, which must lie below the other's setup"""
    found, bounds = [], []
    for copy in ("bt", "br"):
        if setup_verdict(figures, plan, copy, SEARCHES[copy], "_0").passes:
            bounds.append(bound(figures, plan, copy))
        else:
            found.append(bisection(figures, plan, copy).setup)
    if not found or max(bounds, default=-math.inf) >= max(found):
        raise SecondOpinionError("neither history brackets a setup above the other's bound")
    return max(found)


def pc_capacitance(figures, plan, copy):
    """charge drawn from PC over its rise, over vdd, less the load"""
    return -figure(figures, f"{copy}_charge") / plan.vdd - plan.delay_load(copy)


def edges(figures, copy):
    """rise delay and slew, fall delay and fall slew of the output one arc copy raises"""
    return {"cell_rise": figure(figures, f"{copy}_rise_arrival") - figure(figures, "pc_rise"),
            "rise_transition": figure(figures, f"{copy}_rise_upper") - figure(figures, f"{copy}_rise_lower"),
            "cell_fall": figure(figures, f"{copy}_fall_arrival") - figure(figures, "pc_fall"),
            "fall_transition": figure(figures, f"{copy}_fall_lower") - figure(figures, f"{copy}_fall_upper")}


def worse(figures, cell, pin, name):
    """the worse of the toggled and the repeated history, as the Liberty takes it"""
    return max(edges(figures, tagged(copy, cell))[name] for copy in ARCS[pin])


def agrees(measured, stated, tolerance):
    return abs(measured - stated) <= tolerance * abs(stated)


# cases read here
def liberty_case(tmp_path, change=None, name="case", cell=CELL):
    text = (CASES / "second_buf.lib").read_text()
    if change:
        assert text.count(change[0]) == 1
        text = text.replace(*change)
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return Liberty(path, cell)


def case_plan(stated=0.15e-9):
    return Plan(quarter=0.5e-9, vdd=1.8, rise=0.5, fall=0.75, output=0.5, setup=0.3e-9, hold=0.13e-9, load=5e-15,
                lightest=0.5e-15, output_fall=0.75, rise_slew=(0.6, 0.9), fall_slew=(0.6, 0.9), stated=stated)


def case_figures(**changes):
    figures = {"pc_steady": 7.25e-9, "nt_arrival": 7.45e-9, "sl_edge": 6.95e-9, "sl_high": 1.8,
               "sl_arrival": 7.46e-9, "sl_peak": 0.1, "sl_start": 0.02}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def arc_case(copy, share, cell=CELL):
    """one arc copy's figures, its rise delay, rise slew, fall delay and fall slew a share of 0.2, 0.1,
    0.04 and 0.18 ns"""
    name = tagged(copy, cell)
    return {"pc_rise": 6.875e-9, f"{name}_rise_arrival": 6.875e-9 + share * 0.2e-9,
            f"{name}_rise_lower": 7.1e-9, f"{name}_rise_upper": 7.1e-9 + share * 0.1e-9,
            "pc_fall": 8.125e-9, f"{name}_fall_arrival": 8.125e-9 + share * 0.04e-9,
            f"{name}_fall_upper": 8.09e-9, f"{name}_fall_lower": 8.09e-9 + share * 0.18e-9}


def searched(outcomes, copy="bt"):
    """figures of a search whose steps pass or fail as given, in the deck's order"""
    reference = SEARCHES[copy]
    figures = {"pc_steady_0": 7.25e-9, f"{reference}_arrival_0": 7.45e-9, f"{copy}_edge_0": 7.5e-9,
               f"{copy}_high_0": 0.5, f"{copy}_peak_0": 1.0, f"{copy}_start_0": 0.1}
    passing, failing = 0, UNITS
    for step, passes in enumerate(outcomes, start=1):
        middle = (passing + failing) // 2
        figures.update({f"{copy}_try_{step}": middle, f"pc_steady_{step}": 7.25e-9,
                        f"{reference}_arrival_{step}": 7.45e-9, f"{copy}_edge_{step}": 7.0e-9 + middle * 1e-13,
                        f"{copy}_high_{step}": 1.8, f"{copy}_arrival_{step}": 7.46e-9 if passes else 7.48e-9,
                        f"{copy}_peak_{step}": 0.05, f"{copy}_start_{step}": 0.0})
        passing, failing = (middle, failing) if passes else (passing, middle)
    return figures


def test_liberty_case_gives_each_figure(tmp_path):
    liberty = liberty_case(tmp_path)
    assert largest_setup({"tt": liberty}) == pytest.approx(("tt", 0.5e-9, 0.3e-9))
    assert setup_at(liberty, 3.16e-9) == pytest.approx(-0.02e-9)
    assert hold_at(liberty, 0.5e-9) == pytest.approx(0.13e-9)
    assert shortest_quarter(liberty) == pytest.approx(0.5e-9)
    assert rise_delay(liberty, 0.5e-9, 2e-15) == pytest.approx(0.21e-9)
    assert liberty.capacitance("PC") == pytest.approx(4.6e-15)
    assert liberty.capacitance("X", "max_capacitance") == pytest.approx(5e-15)
    assert plan(liberty, 0.5e-9).fall == pytest.approx(0.75)


# the rise delay the push-out is judged against is the table's at the quarter and max_capacitance
@pytest.mark.parametrize("quarter, value", [(0.5e-9, 0.26e-9), (3.16e-9, 0.75e-9), (20e-9, 1.96e-9)])
def test_stated_delay_is_read_at_the_search_load(tmp_path, quarter, value):
    assert plan(liberty_case(tmp_path), quarter).stated == pytest.approx(value)


# the largest for its quarter: 0.3 ns at 20 ns is a smaller share than 0.1 ns at 3.16 ns
@pytest.mark.parametrize("values, quarter, value", [("0.3, 0.1, -0.1", 0.5e-9, 0.3e-9),
                                                    ("-0.1, 0.1, 0.3", 3.16e-9, 0.1e-9),
                                                    ("-0.1, 0.1, 1.0", 20e-9, 1.0e-9),
                                                    ("0.01, 0.3, -0.1", 3.16e-9, 0.3e-9)])
def test_largest_setup_in_any_order(tmp_path, values, quarter, value):
    liberty = liberty_case(tmp_path, ('values ("0.3, -0.02, -0.1")', f'values ("{values}")'))
    corner, found, setup = largest_setup({"tt": liberty})
    assert (corner, found, setup) == pytest.approx(("tt", quarter, value))


@pytest.mark.parametrize("first, second, corner", [("0.05, -0.02, -0.1", "0.06, 0.16, 0.9", "ss"),
                                                   ("0.06, 0.16, 0.9", "0.05, -0.02, -0.1", "tt")])
def test_largest_setup_of_either_corner_in_either_order(tmp_path, first, second, corner):
    tt = liberty_case(tmp_path, ('values ("0.3, -0.02, -0.1")', f'values ("{first}")'))
    ss = liberty_case(tmp_path, ('values ("0.3, -0.02, -0.1")', f'values ("{second}")'), "ss")
    assert largest_setup({"tt": tt, "ss": ss}) == pytest.approx((corner, 0.5e-9, 0.06e-9))


def test_setup_that_is_nowhere_positive_fails(tmp_path):
    tt = liberty_case(tmp_path, ('values ("0.3, -0.02, -0.1")', 'values ("0, -0.02, -0.1")'))
    ss = liberty_case(tmp_path, ('values ("0.3, -0.02, -0.1")', 'values ("-0.01, 0, -0.1")'), "ss")
    with pytest.raises(SecondOpinionError, match="no positive rise setup at tt or ss"):
        largest_setup({"tt": tt, "ss": ss})


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SecondOpinionError, match="cannot read"):
        Liberty(tmp_path / "none.lib")


@pytest.mark.parametrize("change, reader", [
    (("timing_type : setup_rising;", "timing_type : setup_falling;"), lambda lib: largest_setup({"tt": lib})),
    (("timing_type : setup_rising;", "timing_type : setup_falling;"), lambda lib: plan(lib, 0.5e-9)),
    (("fall_constraint (constraint) { values (\"0.13, -0.36, -4\"); }", ""), lambda lib: hold_at(lib, 0.5e-9)),
    (("cell_rise (delay)", "cell_riser (delay)"), lambda lib: rise_delay(lib, 0.5e-9, 2e-15)),
    (("cell_rise (delay)", "cell_riser (delay)"), lambda lib: plan(lib, 0.5e-9)),
    (('"1.06, 1.56, 1.96"', '"1.06, 1.56"'), lambda lib: plan(lib, 20e-9)),
    (("capacitance : 0.0046;", ""), lambda lib: lib.capacitance("PC")),
    (("max_capacitance : 0.005;", ""), lambda lib: plan(lib, 0.5e-9)),
    (("max_capacitance : 0.005;", "max_capacitance : 0.004;"), lambda lib: plan(lib, 0.5e-9)),
    (("related_pin_transition;\n    index_1 (\"0.15, 0.948, 6\");", "related_pin_transition;"),
     lambda lib: largest_setup({"tt": lib})),
    (("input_threshold_pct_fall : 75;", ""), lambda lib: plan(lib, 0.5e-9)),
])
def test_missing_table_or_attribute_fails(tmp_path, change, reader):
    with pytest.raises(SecondOpinionError):
        reader(liberty_case(tmp_path, change))


@pytest.mark.parametrize("change", [('"0.3, -0.02, -0.1"', '"0.3, -0.02"'),
                                    ('"0.3, -0.02, -0.1"', '"0.3, fast, -0.1"'),
                                    ("    pin (A) {", "    pin (A) {{"),
                                    ('time_unit : "1ns";', 'time_unit : "1us";')])
def test_garbled_liberty_fails(tmp_path, change):
    with pytest.raises(SecondOpinionError):
        largest_setup({"tt": liberty_case(tmp_path, change)})


@pytest.mark.parametrize("pin, name, value, change", [
    ("X", "rise_transition", 0.1e-9, ('rise_transition (delay) { values ("0.095', 'rise_slew (delay) { values ("')),
    ("X_N", "rise_transition", 0.101e-9, ('rise_transition (delay) { values ("0.098', 'rise_slew (delay) { values ("')),
    ("X", "cell_fall", 0.0425e-9, ("cell_fall (delay)", "cell_faller (delay)")),
    ("X", "fall_transition", 0.176e-9, ("fall_transition (delay)", "fall_slew (delay)")),
])
def test_arc_table_is_read_and_a_missing_one_fails(tmp_path, pin, name, value, change):
    assert stated(liberty_case(tmp_path), pin, name, 0.5e-9, 2e-15) == pytest.approx(value)
    with pytest.raises(SecondOpinionError, match=f"pin {pin} .*no {name}"):
        stated(liberty_case(tmp_path, change), pin, name, 0.5e-9, 2e-15)


@pytest.mark.parametrize("line", ["output_threshold_pct_fall : 75;", "slew_lower_threshold_pct_rise : 60;",
                                  "slew_upper_threshold_pct_fall : 90;"])
def test_missing_arc_threshold_fails(tmp_path, line):
    assert arcs_plan(liberty_case(tmp_path)).fall_slew == pytest.approx((0.6, 0.9))
    with pytest.raises(SecondOpinionError, match=line.split()[0]):
        arcs_plan(liberty_case(tmp_path, (line, "")))


def test_delay_off_the_grid_fails(tmp_path):
    with pytest.raises(SecondOpinionError, match="grid point"):
        rise_delay(liberty_case(tmp_path), 0.5e-9, 3e-15)


def test_search_step_is_read(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps({"quarters": [5e-10, 3.16e-9, 2e-8], "steps": {"A.setup.rise": [2.19e-12, 1e-11, 9e-11]}}))
    assert search_step(path, 0.5e-9) == pytest.approx(2.19e-12)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"quarters": [5e-10], "steps": {}}),
                                  json.dumps({"quarters": [5e-10], "steps": {"A.setup.rise": [None]}}),
                                  json.dumps({"quarters": [1e-9], "steps": {"A.setup.rise": [2e-12]}})])
def test_missing_or_garbled_search_step_fails(tmp_path, text):
    path = tmp_path / "cell.json"
    path.write_text(text)
    with pytest.raises(SecondOpinionError):
        search_step(path, 0.5e-9)
    with pytest.raises(SecondOpinionError, match="cannot read"):
        search_step(tmp_path / "none.json", 0.5e-9)


def test_edges_are_placed_at_the_asked_constraints():
    placed = case_plan()
    assert placed.arrive(placed.setup) == pytest.approx(0.4)
    assert placed.arrive(placed.quarter) == pytest.approx(0)
    assert placed.leave(0.75 * placed.quarter) == pytest.approx(0)
    assert placed.leave(0.13e-9) == pytest.approx(-0.49)
    with pytest.raises(SecondOpinionError, match="before the rail has risen"):
        placed.leave(-0.25 * placed.quarter)


# a nominal delay of 0.2 ns: the limit is 0.22 ns, and the wrong rail may rise by 0.18 V
@pytest.mark.parametrize("arrival, passes", [(7.4699e-9, True), (7.4701e-9, False)])
def test_setup_delay_just_inside_passes_and_just_past_fails(arrival, passes):
    verdict = setup_verdict(case_figures(sl_arrival=arrival), case_plan(), "sl", "nt")
    assert verdict.passes is passes
    assert verdict.setup == pytest.approx(0.3e-9)


# the same nominal delay of 0.2 ns against a stated 0.25 ns: the limit is 0.275 ns
@pytest.mark.parametrize("stated, arrival, passes", [(0.25e-9, 7.5249e-9, True), (0.25e-9, 7.5251e-9, False),
                                                     (0.15e-9, 7.4699e-9, True), (0.15e-9, 7.4701e-9, False)])
def test_push_out_is_against_the_larger_of_own_and_stated_delay(stated, arrival, passes):
    verdict = setup_verdict(case_figures(sl_arrival=arrival), case_plan(stated), "sl", "nt")
    assert verdict.passes is passes
    assert verdict.nominal == pytest.approx(0.2e-9)
    assert verdict.reference == pytest.approx(max(0.2e-9, stated))


@pytest.mark.parametrize("peak, passes", [(0.1799, True), (0.1801, False)])
def test_wrong_rail_just_inside_passes_and_just_past_fails(peak, passes):
    verdict = setup_verdict(case_figures(sl_peak=peak, sl_start=0.0), case_plan(), "sl", "nt")
    assert verdict.passes is passes


def test_output_that_never_arrives_fails():
    verdict = setup_verdict(case_figures(sl_high=0.85, sl_arrival=None), case_plan(), "sl", "nt")
    assert not verdict.passes and verdict.delay == math.inf


@pytest.mark.parametrize("changes", [{"sl_high": 1.8, "sl_arrival": None}, {"sl_high": 0.5},
                                     {"sl_peak": None}, {"nt_arrival": None}, {"pc_steady": None}])
def test_missing_or_contradicting_setup_figure_fails(changes):
    with pytest.raises(SecondOpinionError):
        setup_verdict(case_figures(**changes), case_plan(), "sl", "nt")


@pytest.mark.parametrize("x, xn, passes", [(0.18, 0.05, True), (0.05, 0.18, True), (0.1801, 0.05, False),
                                           (0.05, 0.1801, False)])
def test_hold_deviation_of_either_rail_in_either_order(x, xn, passes):
    figures = {"hl_x": x, "hl_xn": xn, "hl_edge": 7.38e-9, "pc_steady": 7.25e-9}
    verdict = hold_verdict(figures, case_plan(), "hl")
    assert verdict.passes is passes
    assert verdict.hold == pytest.approx(0.13e-9)


@pytest.mark.parametrize("hold, meant", [(0.01e-9, True), (0.0, False), (-0.36e-9, False)])
def test_hold_that_is_not_positive_has_no_30_percent_test(hold, meant):
    if meant:
        assert meaningful(hold) == hold
    else:
        with pytest.raises(SecondOpinionError, match="no meaning"):
            meaningful(hold)


def test_missing_hold_figure_fails():
    with pytest.raises(SecondOpinionError, match="hl_xn"):
        hold_verdict({"hl_x": 0.1, "hl_edge": 7.38e-9, "pc_steady": 7.25e-9}, case_plan(), "hl")


@pytest.mark.parametrize("outcomes", [[True] * STEPS, [False] * (STEPS - 1) + [True],
                                      ([True, False] * STEPS)[:STEPS], ([False, True] * STEPS)[:STEPS]])
def test_bisection_replays_the_deck(outcomes):
    found = bisection(searched(outcomes), case_plan(), "bt")
    passing = 0
    failing = UNITS
    for passes in outcomes:
        middle = (passing + failing) // 2
        passing, failing = (middle, failing) if passes else (passing, middle)
    assert found.setup == pytest.approx(7.25e-9 - 7.0e-9 - passing * 1e-13)
    assert found.step == pytest.approx(0.5e-9 * SPAN / UNITS)


# every step passing ends 2047 units late (0.0453 ns), one pass then failures end at 1024 (0.1476 ns)
@pytest.mark.parametrize("toggled, repeated, worse", [([True] * STEPS, [True] + [False] * (STEPS - 1), 0.1476e-9),
                                                      ([True] + [False] * (STEPS - 1), [True] * STEPS, 0.1476e-9)])
def test_steady_setup_is_the_worse_history_in_either_order(toggled, repeated, worse):
    figures = {**searched(toggled, "bt"), **searched(repeated, "br")}
    assert steady_setup(figures, case_plan()) == pytest.approx(worse)


def passing_far_end(figures, copy):
    figures.update({f"{copy}_high_0": 1.8, f"{copy}_arrival_0": 7.46e-9, f"{copy}_peak_0": 0.0})
    return figures


# a history that passes at the far end bounds its setup by it, 0.25 ns after PC
@pytest.mark.parametrize("bounded, found", [("bt", "br"), ("br", "bt")])
def test_steady_setup_takes_a_bounded_history_in_either_order(bounded, found):
    figures = {**passing_far_end(searched([True] * STEPS, bounded), bounded),
               **searched([True] + [False] * (STEPS - 1), found)}
    assert bound(figures, case_plan(), bounded) == pytest.approx(-0.25e-9)
    assert steady_setup(figures, case_plan()) == pytest.approx(0.1476e-9)


def test_steady_setup_with_no_bracket_or_a_bound_above_fails():
    figures = {**passing_far_end(searched([True] * STEPS, "bt"), "bt"),
               **passing_far_end(searched([True] * STEPS, "br"), "br")}
    with pytest.raises(SecondOpinionError, match="neither history"):
        steady_setup(figures, case_plan())
    figures = {**passing_far_end(searched([True] * STEPS, "bt"), "bt"),
               **searched([True] + [False] * (STEPS - 1), "br")}
    figures["bt_edge_0"] = 7.0e-9
    with pytest.raises(SecondOpinionError, match="neither history"):
        steady_setup(figures, case_plan())


def test_bound_with_a_failing_step_or_a_failing_far_end_fails():
    figures = passing_far_end(searched([True] * STEPS, "br"), "br")
    figures["br_arrival_6"] = 7.48e-9
    with pytest.raises(SecondOpinionError, match="step 6 fails"):
        bound(figures, case_plan(), "br")
    with pytest.raises(SecondOpinionError, match="bounds nothing"):
        bound(searched([True] * STEPS, "br"), case_plan(), "br")


def test_bisection_whose_deck_steered_wrong_fails():
    figures = searched([True] * STEPS)
    figures["bt_arrival_3"] = 7.48e-9
    with pytest.raises(SecondOpinionError, match="step 4 tried"):
        bisection(figures, case_plan(), "bt")


def test_bisection_with_a_passing_far_end_or_no_pass_fails():
    figures = searched([True] * STEPS)
    figures.update({"bt_high_0": 1.8, "bt_arrival_0": 7.46e-9, "bt_peak_0": 0.0})
    with pytest.raises(SecondOpinionError, match="far end"):
        bisection(figures, case_plan(), "bt")
    with pytest.raises(SecondOpinionError, match="no arrival"):
        bisection(searched([False] * STEPS), case_plan(), "bt")


def test_bisection_missing_a_step_fails():
    figures = searched([True] * STEPS)
    del figures["bt_try_7"]
    with pytest.raises(SecondOpinionError, match="bt_try_7"):
        bisection(figures, case_plan(), "bt")


@pytest.mark.parametrize("measured, agreed", [(1.0499, True), (0.9501, True), (1.0501, False), (0.9499, False)])
def test_five_percent_agreement(measured, agreed):
    assert agrees(measured, 1.0, AGREEMENT) is agreed


@pytest.mark.parametrize("toggled, repeated", [(1.0, 0.9), (0.9, 1.0)])
def test_arc_is_the_worse_history_in_either_order(toggled, repeated):
    figures = {**arc_case("at", toggled), **arc_case("ar", repeated),
               **arc_case("ct", repeated), **arc_case("cr", toggled)}
    assert worse(figures, CELL, "X", "cell_rise") == pytest.approx(0.2e-9)
    assert worse(figures, CELL, "X", "rise_transition") == pytest.approx(0.1e-9)
    assert worse(figures, CELL, "X", "cell_fall") == pytest.approx(0.04e-9)
    assert worse(figures, CELL, "X", "fall_transition") == pytest.approx(0.18e-9)
    assert worse(figures, CELL, "X_N", "rise_transition") == pytest.approx(0.1e-9)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_each_cell_is_judged_on_its_own_copies(first, second):
    figures = {}
    for cell, share in (("ecrl_buf_1", first), ("ecrl_buf_2", second)):
        for copy in ARC_COPIES:
            figures.update(arc_case(copy, share, cell))
    assert worse(figures, "ecrl_buf_1", "X", "cell_rise") == pytest.approx(first * 0.2e-9)
    assert worse(figures, "ecrl_buf_2", "X", "cell_rise") == pytest.approx(second * 0.2e-9)
    assert worse(figures, "ecrl_buf_2", "X_N", "rise_transition") == pytest.approx(second * 0.1e-9)


def test_arc_with_a_missing_figure_fails():
    figures = {**arc_case("at", 1.0), **arc_case("ar", 1.0)}
    del figures["ar_ecrl_buf_1_fall_lower"]
    with pytest.raises(SecondOpinionError, match="ar_ecrl_buf_1_fall_lower"):
        worse(figures, CELL, "X", "fall_transition")
    with pytest.raises(SecondOpinionError, match="at_ecrl_buf_2_rise_arrival"):
        worse(figures, "ecrl_buf_2", "X", "cell_rise")


# a drive 2 cell is read at 4 fF, the middle point of its own load index, where 2 fF is no grid point
@pytest.mark.parametrize("cell, pin, name, value", [("ecrl_buf_1", "X", "cell_rise", 0.21e-9),
                                                    ("ecrl_buf_2", "X", "cell_rise", 0.2e-9),
                                                    ("ecrl_buf_2", "X_N", "rise_transition", 0.1002e-9),
                                                    ("ecrl_buf_2", "X", "fall_transition", 0.172e-9)])
def test_arc_is_read_at_the_cells_own_load(tmp_path, cell, pin, name, value):
    liberty = liberty_case(tmp_path, cell=cell)
    assert stated(liberty, pin, name, 0.5e-9, arc_load(cell)) == pytest.approx(value)
    if cell != "ecrl_buf_1":
        with pytest.raises(SecondOpinionError, match="grid point"):
            stated(liberty, pin, name, 0.5e-9, DELAY_LOAD)


@pytest.mark.parametrize("order", [("ecrl_buf_1", "ecrl_buf_2"), ("ecrl_buf_2", "ecrl_buf_1")])
def test_arcs_deck_needs_one_shortest_quarter(tmp_path, order):
    assert shared_plan({cell: liberty_case(tmp_path, cell=cell) for cell in order}).quarter == pytest.approx(0.5e-9)
    change = ('lu_table_template (delay_2) {\n    variable_1 : input_net_transition;\n'
              '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.15,',
              'lu_table_template (delay_2) {\n    variable_1 : input_net_transition;\n'
              '    variable_2 : total_output_net_capacitance;\n    index_1 ("0.3,')
    liberties = {cell: liberty_case(tmp_path, change, cell=cell) for cell in order}
    with pytest.raises(SecondOpinionError, match="shortest quarter of .* ns, and one deck has one PC"):
        shared_plan(liberties)
    with pytest.raises(SecondOpinionError, match="no cell"):
        shared_plan({})


def test_arcs_deck_runs_each_cell_at_its_own_load():
    text = arcs_deck(case_plan(), ".param vdd=1.8", ("ecrl_buf_1", "ecrl_buf_2"))
    for cell, load in (("ecrl_buf_1", "2e-15"), ("ecrl_buf_2", "4e-15")):
        for copy, (history, _, _) in ARC_COPIES.items():
            name = tagged(copy, cell)
            assert f"\nx{name} a_{name} an_{name} pc x_{name} xn_{name} vpwr {cell}_{history} load={load}\n" in text
        definition = text[text.index(f".subckt {cell}_toggled "):]
        assert definition[:definition.index(".ends")].count(f"xcell a a_n pc 0 0 vpwr vpwr x x_n {cell}\n") == 1
    assert text.count("\nvpc pc 0 ") == 1
    assert text.count("tran 2.5e-12 ") == 1


def test_arcs_deck_drives_a_gates_first_pair_and_holds_the_others():
    text = arcs_deck(case_plan(), ".param vdd=1.8", ("ecrl_and2_1", "ecrl_ao21_1"))
    and2 = text[text.index(".subckt ecrl_and2_1_toggled "):]
    and2 = and2[:and2.index(".ends")]
    assert "xcell a a_n b_held b_n_held pc 0 0 vpwr vpwr x x_n ecrl_and2_1\n" in and2
    assert "vb_n_held b_n_held 0 0\n" in and2
    ao21 = text[text.index(".subckt ecrl_ao21_1_repeated "):]
    ao21 = ao21[:ao21.index(".ends")]
    assert "xcell a a_n a2_held a2_n_held b1_held b1_n_held pc 0 0 vpwr vpwr x x_n ecrl_ao21_1\n" in ao21
    assert "va2_n_held a2_n_held 0 0\n" in ao21 and "vb1_held b1_held 0 0\n" in ao21
    assert driven("ecrl_ao21_1") == ("a1", {"a2": 1, "b1": 0})


def test_deck_names_every_copy_and_search():
    text = deck(case_plan(), ".param vdd=1.8")
    for copy in COPIES:
        assert f"\nx{copy} a_{copy} an_{copy} " in text
    for copy in SEARCHES:
        assert f"alterparam {copy}_try = ${copy}_try" in text
        assert f"let base = {SEARCHES[copy]}_arrival_$step - {pc_of(copy)}_$step" in text
    assert text.count("if base lt 1.5e-10\n") == 3
    assert "\n.ic v(x_np)=0 v(xn_np)=0 v(x_bp)=0 v(xn_bp)=0\n" in text
    assert text.count("tran 2.5e-12 8.25e-09 0 2.5e-12") == 2


def test_margin_deck_is_one_transient_of_its_own_copies():
    text = deck(case_plan(), ".param vdd=1.8", MARGIN_COPIES)
    for copy in COPIES:
        assert (f"\nx{copy} a_{copy} an_{copy} " in text) is (copy in MARGIN_COPIES)
    assert "alterparam" not in text and "pc_power_up" not in text and ".ic" not in text
    assert text.count("tran 2.5e-12 8.25e-09 0 2.5e-12") == 1
    assert expected(MARGIN_COPIES) == ["pc_steady", "nt_arrival", "nr_arrival"]


def test_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt {CELL} A A_N PC VGND VNB VPB VPWR X_N X\n.ends\n")
    with pytest.raises(SecondOpinionError, match="ports"):
        ports(path)
    path.write_text(".subckt other A\n.ends\n")
    with pytest.raises(SecondOpinionError, match="no subcircuit"):
        ports(path)
    with pytest.raises(SecondOpinionError, match="cannot read"):
        ports(tmp_path / "none.spice")


def test_gate_netlist_needs_the_gates_own_ports(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt ecrl_and2_1 A A_N B B_N PC VGND VNB VPB VPWR X X_N\n.ends\n")
    ports(path, "ecrl_and2_1")
    path.write_text(".subckt ecrl_and2_1 A A_N PC VGND VNB VPB VPWR X X_N\n.ends\n")
    with pytest.raises(SecondOpinionError, match="not A A_N B B_N PC"):
        ports(path, "ecrl_and2_1")


# short runs on a stand-in cell with no kit models
def stand_in(tmp_path, change=None):
    text = (CASES / "second_stand_in.spice").read_text()
    if change:
        assert text.count(change[0]) == 1
        text = text.replace(*change)
    path = tmp_path / "stand_in.spice"
    path.write_text(text)
    return f".param vdd=1.8\n.include {path}\n"


# each stand-in rail is PC times its input, so its nominal delay is nil. with nothing stated the
# output is on time only while the input is whole by PC's threshold crossing, half a quarter after
# its own: a setup of 0.25 ns. with a stated delay the output may cross 10% of it late; X over vdd
# is t(t - s) in quarters from PC's start, so an input starting at s = -0.25 sets the stated delay
# that gives a setup of 0.125 ns
CROSSING = (-0.25 + math.sqrt(0.25 ** 2 + 2)) / 2
LENIENT = (CROSSING - 0.5) * 0.5e-9 / DELAY_GROWTH


@pytest.mark.parametrize("stated, setup", [(0.0, 0.25e-9), (LENIENT, 0.125e-9)])
def test_stand_in_bisection_finds_the_hand_setup(tmp_path, stated, setup):
    figures = simulate(case_plan(stated), stand_in(tmp_path), tmp_path / "run")
    for copy in SEARCHES:
        found = bisection(figures, case_plan(stated), copy)
        assert found.setup == pytest.approx(setup, abs=found.step + PLACEMENT)


@pytest.mark.parametrize("change, message", [
    (("v=v(PC)*v(A)/1.8", "v=v(PC)*v(A)/"), "exited 1"),
    (("v=v(PC)*v(A)/1.8", "v=v(PC)*v(A)/4"), "nt_arrival"),
    ((".ends ecrl_buf_1", ".ends ecrl_buf_1\n.include /nonexistent/models.spice"), "cannot read /nonexistent/models.spice"),
    (("Cx X VGND 1f", ".model nch.1 nmos level=1 wmin=1u wmax=2u\nMx X A VGND VGND nch w=0.5u l=1u"),
     "exited 1"),
])
def test_stand_in_with_an_error_or_failed_measurement_fails(tmp_path, change, message):
    with pytest.raises(spice.SimulationError, match=message):
        simulate(case_plan(), stand_in(tmp_path, change), tmp_path / "run")


# the stand-in rails of ecrl_buf_1 follow PC up and their input down, each a straight ramp one
# quarter long, so they cross 50% with PC, both slews are 0.3 quarters and the fall comes a whole
# quarter before PC's. the gates' rails do the same through their driven pair, since each held rail
# has the driven rail's edges. those of ecrl_buf_2 rise as the square of PC, crossing 50% at 0.7071 of the
# ramp and rising from 60% to 90% between 0.7746 and 0.9487 of it
STAND_IN_ARCS = {
    "ecrl_buf_1": {"cell_rise": 0.0, "rise_transition": 0.15e-9, "cell_fall": -0.5e-9, "fall_transition": 0.15e-9},
    "ecrl_and2_1": {"cell_rise": 0.0, "rise_transition": 0.15e-9, "cell_fall": -0.5e-9, "fall_transition": 0.15e-9},
    "ecrl_ao21_1": {"cell_rise": 0.0, "rise_transition": 0.15e-9, "cell_fall": -0.5e-9, "fall_transition": 0.15e-9},
    "ecrl_buf_2": {"cell_rise": (math.sqrt(0.5) - 0.5) * 0.5e-9,
                   "rise_transition": (math.sqrt(0.9) - math.sqrt(0.6)) * 0.5e-9,
                   "cell_fall": -0.5e-9, "fall_transition": 0.15e-9},
}


def test_stand_in_arcs_give_the_hand_figures(tmp_path):
    figures = simulate_arcs(case_plan(), stand_in(tmp_path), tmp_path / "run", tuple(STAND_IN_ARCS))
    for cell, hand in STAND_IN_ARCS.items():
        for copies in ARCS.values():
            for copy in copies:
                assert edges(figures, tagged(copy, cell)) == pytest.approx(hand, abs=PLACEMENT), (cell, copy)


def test_stand_in_arcs_with_a_rail_that_never_rises_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="ct_ecrl_buf_1_rise"):
        simulate_arcs(case_plan(), stand_in(tmp_path, ("v=v(PC)*v(A_N)/1.8", "v=0")), tmp_path / "run",
                      tuple(STAND_IN_ARCS))


def library(corner):
    return ROOT / "build" / "lib" / f"ecrl__{corner}.lib"


def results(corner):
    return ROOT / "build" / "lib" / "cells" / f"{CELL}__{corner}.json"


def corner_header(liberty, name, cells=(CELL,)):
    corner = spice.corner(name)
    vdd = numbers(liberty.library.attribute("nom_voltage", str(liberty.path)), "nom_voltage")[0]
    if not math.isclose(vdd, corner.vdd):
        raise SecondOpinionError(f"{liberty.path} states {vdd:g} V, the corner {corner.vdd:g} V")
    return spice.header(corner, [netlist(cell) for cell in cells])


def run_second():
    """the extracted cell at tt and the shortest quarter, searches included"""
    liberty = Liberty(library(CORNER))
    ports(netlist(CELL))
    bench = plan(liberty, shortest_quarter(liberty))
    figures = simulate(bench, corner_header(liberty, CORNER), RUNS / CORNER, SECOND_COPIES)
    return liberty, bench, figures


def run_margin():
    """the grid point of the largest setup at either corner, in one transient"""
    liberties = {corner: Liberty(library(corner)) for corner in CORNERS}
    ports(netlist(CELL))
    corner, quarter, _ = largest_setup(liberties)
    bench = plan(liberties[corner], quarter)
    figures = simulate(bench, corner_header(liberties[corner], corner), RUNS / "margin" / corner, MARGIN_COPIES)
    return corner, bench, figures


def run_arcs(corner):
    """the output arcs of every logic cell at one corner, in one deck, on the quarter of the cells
    that the library holds"""
    liberties = {cell: Liberty(library(corner), cell) for cell in CELLS}
    for cell in CELLS:
        ports(netlist(cell), cell)
    bench = shared_plan({cell: each for cell, each in liberties.items() if each.library.all("cell", cell)})
    header = corner_header(liberties[CELLS[0]], corner, CELLS)
    figures = simulate_arcs(bench, header, RUNS / "arcs" / corner, CELLS)
    return liberties, bench, figures


# four ngspice processes, two at a time. each spends about 10 s loading the models, and a
# failed run fails only the tests of its own fixture
@pytest.fixture(scope="module")
def launched():
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {"second": pool.submit(run_second), "margin": pool.submit(run_margin)}
        runs.update({corner: pool.submit(run_arcs, corner) for corner in CORNERS})
        yield runs


@pytest.fixture(scope="module")
def second(launched):
    return launched["second"].result()


@pytest.fixture(scope="module")
def margin(launched):
    return launched["margin"].result()


@pytest.fixture(params=["second", "margin"])
def run(request):
    """either run, as its plan and figures"""
    found = request.getfixturevalue(request.param)
    return found[1], found[2]


def test_setup_at_the_liberty_value_passes(run):
    bench, figures = run
    verdict = setup_verdict(figures, bench, "sl", "nt")
    assert verdict.setup == pytest.approx(bench.setup, abs=PLACEMENT)
    assert verdict.passes, verdict


def test_setup_at_the_liberty_value_passes_with_repeated_data(run):
    bench, figures = run
    verdict = setup_verdict(figures, bench, "rl", "nr")
    assert verdict.setup == pytest.approx(bench.setup, abs=PLACEMENT)
    assert verdict.passes, verdict


def test_largest_setup_is_where_the_margin_runs(margin):
    corner, bench, _ = margin
    found = largest_setup({name: Liberty(library(name)) for name in CORNERS})
    assert (corner, bench.quarter, bench.setup) == pytest.approx(found)


def test_30_percent_of_the_largest_setup_lies_outside_the_search_step(margin):
    corner, bench, _ = margin
    step = search_step(results(corner), bench.quarter)
    assert MARGIN * bench.setup > step, (bench.setup, step)


def test_setup_30_percent_later_fails(margin):
    _, bench, figures = margin
    verdict = setup_verdict(figures, bench, "sf", "nt")
    assert verdict.setup == pytest.approx((1 - MARGIN) * bench.setup, abs=PLACEMENT)
    assert not verdict.passes, verdict


@pytest.mark.xfail(strict=True, reason="listed miss: the Liberty setup is the toggled history's, and repeated "
                   "data rises from its residual and rebuilds the old value, so it still passes 30% later")
def test_setup_30_percent_later_fails_with_repeated_data(margin):
    _, bench, figures = margin
    verdict = setup_verdict(figures, bench, "rf", "nr")
    assert verdict.setup == pytest.approx((1 - MARGIN) * bench.setup, abs=PLACEMENT)
    assert not verdict.passes, verdict


@pytest.mark.parametrize("run", ["second", "margin"], indirect=True)
def test_hold_at_the_liberty_value_passes(run):
    bench, figures = run
    verdict = hold_verdict(figures, bench, "hl")
    assert verdict.hold == pytest.approx(meaningful(bench.hold), abs=PLACEMENT)
    assert verdict.passes, verdict


def test_hold_30_percent_earlier_fails(run):
    bench, figures = run
    verdict = hold_verdict(figures, bench, "hf")
    assert verdict.hold == pytest.approx((1 - MARGIN) * meaningful(bench.hold), abs=PLACEMENT)
    assert not verdict.passes, verdict


def test_bisected_setup_agrees_with_liberty_within_the_search_step(second):
    _, bench, figures = second
    found = steady_setup(figures, bench)
    step = search_step(results(CORNER), bench.quarter)
    assert abs(found - bench.setup) <= step, (found, bench.setup, step)


def test_power_up_setup_is_found(second):
    _, bench, figures = second
    found = bisection(figures, bench, "bp")
    assert found.step < bench.quarter / 1000
    assert -bench.quarter < found.setup < bench.quarter


def test_steady_setup_is_not_smaller_than_power_up(second):
    _, bench, figures = second
    power_up = bisection(figures, bench, "bp").setup
    assert bench.setup >= power_up, (bench.setup, power_up)


def test_rise_delay_agrees_with_liberty(second):
    liberty, bench, figures = second
    measured = figure(figures, "d_arrival") - figure(figures, "d_pc")
    value = rise_delay(liberty, bench.quarter, DELAY_LOAD)
    assert agrees(measured, value, AGREEMENT), (measured, value)


@pytest.mark.xfail(strict=True, reason="listed miss: the Liberty holds one PC capacitance, taken at the "
                   "lightest load, and the same definition gives less at 2 fF")
def test_pc_capacitance_agrees_with_liberty(second):
    liberty, bench, figures = second
    measured = pc_capacitance(figures, bench, "d")
    stated = liberty.capacitance("PC")
    assert agrees(measured, stated, AGREEMENT), (measured, stated)


def test_pc_capacitance_agrees_with_liberty_at_the_lightest_load(second):
    liberty, bench, figures = second
    measured = pc_capacitance(figures, bench, "dl")
    stated = liberty.capacitance("PC")
    assert agrees(measured, stated, AGREEMENT), (measured, stated)


# the output arcs of every logic cell, in one short ngspice process at each corner
@pytest.fixture(scope="module", params=CORNERS)
def arcs(request, launched):
    return launched[request.param].result()


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("pin, name", [("X", "cell_rise"), ("X", "rise_transition"), ("X_N", "rise_transition"),
                                       ("X", "cell_fall"), ("X", "fall_transition")])
def test_arc_agrees_with_liberty(request, arcs, cell, pin, name):
    miss = MISSES.get((request.node.callspec.params["arcs"], cell, pin, name))
    if miss:
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=miss))
    liberties, bench, figures = arcs
    measured = worse(figures, cell, pin, name)
    value = stated(liberties[cell], pin, name, bench.quarter, arc_load(cell))
    assert agrees(measured, value, AGREEMENT), (measured, value)
