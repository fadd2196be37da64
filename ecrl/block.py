import argparse
import re
import sys
import tomllib
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ecrl import ROOT, catalogue, liberty

CONFIG = ROOT / "signoff" / "ecrl.toml"
LIBERTY = ROOT / "lib" / "ecrl__tt_025C_1v80.lib"
FIRST_LINE = "// written by ecrl/block.py"
MODULE = "ecrl_adder4"
BITS = 4
PHASES = 4
CLOCKS = tuple(f"PC{phase}" for phase in range(PHASES))

# wire on each sink of a rail, twice the mean wire a sink of the routed block at 50 to 70% (1.0 to
# 1.3 fF in the extracted SPEF of the utilisation study on commit b04ff85), since the longer nets
# reach twice the mean
WIRE_PER_SINK = 2.0e-15

FEMTO = 1e-15
UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}

AND2 = "ecrl_and2_1"
AO21 = "ecrl_ao21_1"
BUFFER = "ecrl_buf_1"

# direction, name and width of each port, 0 for a single bit
PORTS = (
    ("input", "A", BITS), ("input", "A_N", BITS), ("input", "B", BITS), ("input", "B_N", BITS),
    ("input", "CI", 0), ("input", "CI_N", 0),
    ("input", "PC0", 0), ("input", "PC1", 0), ("input", "PC2", 0), ("input", "PC3", 0),
    ("output", "S", BITS), ("output", "S_N", BITS), ("output", "CO", 0), ("output", "CO_N", 0),
)


class BlockError(ValueError):
    pass


class StageError(BlockError):
    pass


class CellError(BlockError):
    pass


class LoadError(BlockError):
    pass


@dataclass(frozen=True)
class Port:
    direction: str
    name: str
    width: int

    @property
    def bits(self):
        if not self.width:
            return [self.name]
        return [f"{self.name}[{index}]" for index in reversed(range(self.width))]


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int = 0
    depth: int | None = None


@dataclass
class Netlist:
    module: str
    ports: list
    wires: dict
    instances: list

    def bits(self, direction):
        return [bit for port in self.ports if port.direction == direction for bit in port.bits]


@dataclass(frozen=True)
class Gate:
    signal: str
    cell: str
    depth: int
    # (pin, signal, inverted) for each true input pin; an inverted signal swaps its two rails
    inputs: tuple


@dataclass(frozen=True)
class Load:
    net: str
    instance: str
    pin: str
    cell: str
    sinks: int
    farads: float
    limit: float

    @property
    def over(self):
        return self.farads > self.limit


@dataclass(frozen=True)
class Pins:
    """input capacitance and output max_capacitance of each cell's pins, in farads"""
    capacitance: dict
    limit: dict


# reading the netlist

TOKEN = re.compile(r"\s*(?:(//[^\n]*)|(/\*.*?\*/)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|([()\[\]:;,.]))", re.DOTALL)


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if not text[position:].strip():
                break
            line = text.count("\n", 0, position) + 1
            raise BlockError(f"netlist line {line}: cannot read {text[position:].strip()[:20]!r}")
        line = text.count("\n", 0, match.start(match.lastindex)) + 1
        comment, block, word, number, mark = match.groups()
        if word is not None:
            found.append(("word", word, line))
        elif number is not None:
            found.append(("number", number, line))
        elif mark is not None:
            found.append(("mark", mark, line))
        position = match.end()
    return found


def parse(text):
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else ("end", "the end", items[-1][2] if items else 0)

    def take(kind=None, value=None):
        nonlocal position
        item = peek()
        if item[0] == "end" or (kind and item[0] != kind) or (value and item[1] != value):
            wanted = value or kind or "more"
            raise BlockError(f"netlist line {item[2]}: expected {wanted}, found {item[1]!r}")
        position += 1
        return item

    def width():
        if peek()[1] != "[":
            return 0
        take("mark", "[")
        high = int(take("number")[1])
        take("mark", ":")
        low = int(take("number")[1])
        line = take("mark", "]")[2]
        if low != 0 or high < low:
            raise BlockError(f"netlist line {line}: range [{high}:{low}] does not end at 0")
        return high + 1

    def names():
        found = [take("word")[1]]
        while peek()[1] == ",":
            take("mark", ",")
            found.append(take("word")[1])
        take("mark", ";")
        return found

    take("word", "module")
    module = take("word")[1]
    take("mark", "(")
    header = []
    if peek()[1] != ")":
        header.append(take("word")[1])
        while peek()[1] == ",":
            take("mark", ",")
            header.append(take("word")[1])
    take("mark", ")")
    take("mark", ";")

    declared = {}
    wires = {}
    instances = []
    while peek()[1] != "endmodule":
        kind, word, line = take("word")
        if word in ("input", "output", "wire"):
            size = width()
            for name in names():
                if name in declared or name in wires:
                    raise BlockError(f"netlist line {line}: {name} is declared twice")
                if word == "wire":
                    wires[name] = size
                else:
                    declared[name] = Port(word, name, size)
            continue

        # an instance with named connections, an empty one left unconnected
        name = take("word")[1]
        take("mark", "(")
        pins = {}
        while peek()[1] != ")":
            take("mark", ".")
            pin = take("word")[1]
            take("mark", "(")
            net = None
            if peek()[1] != ")":
                net = take("word")[1]
                if peek()[1] == "[":
                    take("mark", "[")
                    net += f"[{take('number')[1]}]"
                    take("mark", "]")
            take("mark", ")")
            if pin in pins:
                raise BlockError(f"netlist line {line}: {name} connects pin {pin} twice")
            pins[pin] = net
            if peek()[1] == ",":
                take("mark", ",")
        take("mark", ")")
        take("mark", ";")
        instances.append(Instance(word, name, pins, line))
    take("word", "endmodule")
    if position != len(items):
        raise BlockError(f"netlist line {items[position][2]}: text after endmodule")

    missing = [name for name in header if name not in declared]
    if missing:
        raise BlockError(f"port {missing[0]} of {module} has no direction")
    extra = [name for name in declared if name not in header]
    if extra:
        raise BlockError(f"{extra[0]} is declared {declared[extra[0]].direction} but is not a port of {module}")
    netlist = Netlist(module, [declared[name] for name in header], wires, instances)
    nets(netlist)
    return netlist


def nets(netlist):
    """every connected net declared, a bus only by its bits"""
    sizes = {port.name: port.width for port in netlist.ports} | netlist.wires
    names = set()
    for instance in netlist.instances:
        if instance.name in names or instance.name in sizes:
            raise BlockError(f"netlist line {instance.line}: the name {instance.name} is used twice")
        names.add(instance.name)
        for pin, net in instance.pins.items():
            if net is None:
                continue
            match = re.fullmatch(r"(\w+)(?:\[(\d+)\])?", net)
            base, index = match.group(1), match.group(2)
            if base not in sizes:
                raise BlockError(f"netlist line {instance.line}: {instance.name} pin {pin}: net {base} is not declared")
            size = sizes[base]
            if (index is None) != (size == 0) or (index is not None and int(index) >= size):
                raise BlockError(f"netlist line {instance.line}: {instance.name} pin {pin}: "
                                 f"{net} is not a single bit of {base}")


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    return parse(text)


# the library

def library(config=CONFIG):
    """the logic cells of the library list in the sign-off configuration"""
    config = Path(config)
    try:
        table = tomllib.loads(config.read_text())
    except OSError as error:
        raise CellError(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{config}: {error}") from None
    names = table.get("library", {}).get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise CellError(f"{config}: [library] lists no cells")
    found = []
    for name in names:
        try:
            cell = catalogue.cell(name)
        except KeyError as error:
            raise CellError(f"{config}: {error.args[0]}") from None
        if cell.is_logic:
            found.append(name)
    if not found:
        raise CellError(f"{config}: [library] lists no logic cell")
    return found


def farads(group, attribute, scale, where):
    try:
        value = float(group.attributes[attribute])
    except KeyError:
        raise LoadError(f"{where} has no {attribute}") from None
    except (TypeError, ValueError):
        raise LoadError(f"{where} gives {attribute} {group.attributes[attribute]!r}, not a number") from None
    if not value > 0:
        raise LoadError(f"{where} gives {attribute} {value:g}, not a positive figure")
    return value * scale


def pins(cells, path=LIBERTY):
    """the pin figures of each named cell from a Liberty file"""
    path = Path(path)
    try:
        top = liberty.load(path)
    except liberty.LibertyError as error:
        raise LoadError(f"{path}: {error}") from None
    unit = top.attributes.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or unit[1].lower() not in UNITS:
        raise LoadError(f"{path}: no capacitive_load_unit in ff, pf or nf")
    try:
        scale = float(unit[0]) * UNITS[unit[1].lower()]
    except ValueError:
        raise LoadError(f"{path}: capacitive_load_unit {unit[0]!r} is not a number") from None

    capacitance, limit = {}, {}
    for name in cells:
        cell = catalogue.cell(name)
        try:
            group = top.one("cell", name)
            for pin in cell.inputs + cell.outputs:
                where = f"{path}: {name} pin {pin}"
                if pin in cell.inputs:
                    capacitance[name, pin] = farads(group.one("pin", pin), "capacitance", scale, where)
                else:
                    limit[name, pin] = farads(group.one("pin", pin), "max_capacitance", scale, where)
        except liberty.LibertyError as error:
            raise LoadError(f"{path}: {error}") from None
    return Pins(capacitance, limit)


# the adder

def inputs(bits=BITS):
    """the block's input signals and their rails"""
    found = {}
    for bit in range(bits):
        found[f"a{bit}"] = (f"A[{bit}]", f"A_N[{bit}]")
        found[f"b{bit}"] = (f"B[{bit}]", f"B_N[{bit}]")
    found["carry0"] = ("CI", "CI_N")
    return found


def outputs(bits=BITS):
    found = {f"sum{bit}": (f"S[{bit}]", f"S_N[{bit}]") for bit in range(bits)}
    found[f"carry{bits}"] = ("CO", "CO_N")
    return found


def logic(bits=BITS):
    """every gate of the addition at its depth, before the buffers that align them

    Each logic gate drives one sink, and where a signal has more readers a buffer sized for the
    load fans it out, so a carry reaches the next carry gate two stages on. A drive-1 gate with two
    sinks came within 0.3 fF of its max_capacitance, or over it, in the routed block."""
    gates = []
    for bit in range(bits):
        a, b = f"a{bit}", f"b{bit}"
        carry, propagate = f"carry{bit}", f"propagate{bit}"
        generate, propagate_half, sum_half = f"generate{bit}", f"propagate_half{bit}", f"sum_half{bit}"

        # a ^ b as (!a & b) | (a & !b), the and2 giving the first term
        gates.append(Gate(propagate_half, AND2, 0, (("A", a, True), ("B", b, False))))
        gates.append(Gate(generate, AND2, 0, (("A", a, False), ("B", b, False))))
        gates.append(Gate(propagate, AO21, 1, (("A1", a, False), ("A2", b, True), ("B1", propagate_half, False))))
        gates.append(Gate(f"carry{bit + 1}", AO21, 3 + 2 * bit,
                          (("A1", propagate, False), ("A2", carry, False), ("B1", generate, False))))

        # the sum of a bit starts on the copies of its carry, a stage after the next carry's gate
        gates.append(Gate(sum_half, AND2, 3 + 2 * bit, (("A", propagate, True), ("B", carry, False))))
        gates.append(Gate(f"sum{bit}", AO21, 4 + 2 * bit,
                          (("A1", propagate, False), ("A2", carry, True), ("B1", sum_half, False))))
    return gates


def delays(gates, sources, sinks):
    """a buffer at every depth between a signal's gate and its last reader"""
    made = {signal: -1 for signal in sources} | {gate.signal: gate.depth for gate in gates}
    read = defaultdict(set)
    for gate in gates:
        for _, signal, _ in gate.inputs:
            read[signal].add(gate.depth - 1)
    last = max(made[signal] for signal in sinks)
    for signal in sinks:
        read[signal].add(last)

    buffers = []
    for signal, depths in read.items():
        if signal not in made:
            raise BlockError(f"{signal} is read but nothing makes it")
        if min(depths) < made[signal]:
            raise BlockError(f"{signal} is read at depth {min(depths)}, before its gate at depth {made[signal]}")
        for depth in range(made[signal] + 1, max(depths) + 1):
            buffers.append(Gate(signal, BUFFER, depth, (("A", signal, False),)))
    return buffers, last


def rails(signal, depth, sources, sinks, last):
    if depth == -1:
        return sources[signal]
    if depth == last and signal in sinks:
        return sinks[signal]
    return f"{signal}_d{depth}", f"{signal}_d{depth}_n"


def instances(gates, sources, sinks, last):
    found = []
    for gate in sorted(gates, key=lambda gate: (gate.depth, gate.signal)):
        pins = {}
        for pin, signal, inverted in gate.inputs:
            true, complement = rails(signal, gate.depth - 1, sources, sinks, last)
            pins[pin], pins[f"{pin}_N"] = (complement, true) if inverted else (true, complement)
        pins["PC"] = CLOCKS[gate.depth % PHASES]
        pins["X"], pins["X_N"] = rails(gate.signal, gate.depth, sources, sinks, last)
        found.append(Instance(gate.cell, f"u_{gate.signal}_d{gate.depth}", pins, depth=gate.depth))
    return found


def sized(netlist, figures, cells):
    """buffers of the least drive that holds each load, then every library buffer used once by rule"""
    buffers = sorted((name for name in cells if catalogue.cell(name).function == "A"), key=catalogue.drive)
    if BUFFER not in buffers:
        raise BlockError(f"{BUFFER} is not in the library")
    placed = [instance for instance in netlist.instances if instance.cell == BUFFER]

    # from the last depth back, since a wider buffer loads its driver a little more
    for instance in sorted(placed, key=lambda instance: -instance.depth):
        for name in buffers:
            instance.cell = name
            if not any(load.over for load in estimate(netlist, figures) if load.instance == instance.name):
                break
        else:
            raise BlockError(f"no buffer of the library holds the load of {instance.name}")

    # design review R20: a cell that no load needs goes on the buffer with the greatest load that
    # it holds, provided the buffer's driver still holds its own
    for name in buffers:
        if any(instance.cell == name for instance in netlist.instances):
            continue
        ranked = sorted(placed, key=lambda instance: (-worst_rail(netlist, figures, instance), instance.name))
        for instance in ranked:
            before, instance.cell = instance.cell, name
            if not any(load.over for load in estimate(netlist, figures)):
                break
            instance.cell = before
        else:
            raise BlockError(f"no buffer of the adder can take {name}")
    return netlist


def worst_rail(netlist, figures, instance):
    return max(load.farads for load in estimate(netlist, figures) if load.instance == instance.name)


def adder(cells, figures, bits=BITS):
    sources, sinks = inputs(bits), outputs(bits)
    gates = logic(bits)
    buffers, last = delays(gates, sources, sinks)
    placed = instances(gates + buffers, sources, sinks, last)
    ports = [Port(direction, name, width) for direction, name, width in PORTS]
    netlist = Netlist(MODULE, ports, {}, placed)
    sized(netlist, figures, cells)
    overloaded = [load for load in estimate(netlist, figures) if load.over]
    if overloaded:
        raise BlockError(f"the schedule gives {overloaded[0].net} of {overloaded[0].instance} more load than "
                         f"{overloaded[0].cell} holds")
    port_bits = {bit for port in ports for bit in port.bits}
    for instance in netlist.instances:
        for pin in ("X", "X_N"):
            if instance.pins[pin] not in port_bits:
                netlist.wires[instance.pins[pin]] = 0
    return netlist


def verilog(netlist):
    lines = [FIRST_LINE, f"module {netlist.module} ({', '.join(port.name for port in netlist.ports)});"]
    for direction in ("input", "output"):
        for width in sorted({port.width for port in netlist.ports if port.direction == direction}, reverse=True):
            names = [port.name for port in netlist.ports if port.direction == direction and port.width == width]
            span = f" [{width - 1}:0]" if width else ""
            lines.append(f"  {direction}{span} {', '.join(names)};")
    wires = list(netlist.wires)
    for start in range(0, len(wires), 2):
        lines.append(f"  wire {', '.join(wires[start:start + 2])};")

    depth = None
    for instance in netlist.instances:
        if instance.depth != depth:
            depth = instance.depth
            lines += ["", f"  // depth {depth} on {instance.pins['PC']}"]
        connections = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# checks

@dataclass
class Stages:
    depth: dict
    last: int
    outputs: dict = field(default_factory=dict)


def pairs(bits):
    """true rail of each bit's pair, by the _N suffix of its complement"""
    found = {}
    for bit in bits:
        match = re.fullmatch(r"(\w+?)(_N)?(\[\d+\])?", bit)
        base, complement, index = match.group(1), match.group(2), match.group(3) or ""
        found[bit] = f"{base}{index}" if complement else bit
    partners = Counter(found.values())
    lonely = [bit for bit in bits if partners[found[bit]] != 2]
    return found, lonely


def stages(netlist, cells):
    """each instance's depth from the inputs, with its input pairs, phase and outputs checked"""
    problems = []
    known = set(cells)
    input_bits = [bit for bit in netlist.bits("input") if bit not in CLOCKS]
    output_bits = netlist.bits("output")
    missing_clocks = [clock for clock in CLOCKS if clock not in netlist.bits("input")]
    if missing_clocks:
        raise StageError(f"{netlist.module} has no input {missing_clocks[0]}")
    true_of, lonely = pairs(input_bits + output_bits)
    for bit in lonely:
        problems.append(f"port {bit} has no other rail")

    # drivers and readers of every net
    driver = {bit: (None, bit) for bit in input_bits + list(CLOCKS)}
    readers = defaultdict(list)
    for instance in netlist.instances:
        if instance.cell not in known:
            problems.append(f"{instance.name}: cell {instance.cell} is not a logic cell of the library")
            continue
        cell = catalogue.cell(instance.cell)
        wanted = cell.inputs + ("PC",) + cell.outputs
        for pin in instance.pins:
            if pin not in wanted:
                problems.append(f"{instance.name}: {instance.cell} has no pin {pin}")
        for pin in wanted:
            if instance.pins.get(pin) is None:
                problems.append(f"{instance.name} pin {pin}: unconnected")
        for pin in cell.outputs:
            net = instance.pins.get(pin)
            if net is None:
                continue
            if net in driver:
                other = driver[net]
                said = f"input {other[1]}" if other[0] is None else f"{other[0]} pin {other[1]}"
                problems.append(f"{instance.name} pin {pin}: net {net} already has a driver, {said}")
            else:
                driver[net] = (instance.name, pin)
        for pin in cell.inputs + ("PC",):
            if instance.pins.get(pin) is not None:
                readers[instance.pins[pin]].append((instance.name, pin))
    for instance in netlist.instances:
        if instance.cell not in known:
            continue
        for pin in catalogue.cell(instance.cell).inputs + ("PC",):
            net = instance.pins.get(pin)
            if net is not None and net not in driver:
                problems.append(f"{instance.name} pin {pin}: net {net} is undriven")
    for bit in output_bits:
        if bit not in driver:
            problems.append(f"output {bit} is undriven")
    for bit in input_bits:
        if bit not in readers:
            problems.append(f"input {bit} drives nothing")
    for instance in netlist.instances:
        if instance.cell not in known:
            continue
        for pin in catalogue.cell(instance.cell).outputs:
            net = instance.pins.get(pin)
            if net is not None and net not in readers and net not in output_bits:
                problems.append(f"{instance.name} pin {pin}: net {net} drives nothing")

    # the source of each input pair: both rails of one port pair or of one instance
    by_name = {instance.name: instance for instance in netlist.instances}
    undriven, block_inputs = object(), object()

    def source(instance, pin):
        true, complement = instance.pins.get(pin), instance.pins.get(f"{pin}_N")
        if true not in driver or complement not in driver:
            return undriven
        first, second = driver[true], driver[complement]
        if first[0] is None and second[0] is None:
            if first[1] in CLOCKS or second[1] in CLOCKS or true == complement \
                    or true_of[first[1]] != true_of[second[1]]:
                return None
            return block_inputs
        if first[0] is not None and first[0] == second[0] and {first[1], second[1]} == {"X", "X_N"}:
            return first[0]
        return None

    for instance in netlist.instances:
        if instance.cell not in known:
            continue
        for pin in catalogue.cell(instance.cell).inputs:
            if not pin.endswith("_N") and source(instance, pin) is None:
                problems.append(f"{instance.name} pins {pin} and {pin}_N: {instance.pins[pin]} and "
                                f"{instance.pins[f'{pin}_N']} are not the two rails of one signal")
    if problems:
        raise StageError("\n".join(problems))

    # depths, from the inputs at -1
    depth = {}
    visiting = set()

    def depth_of(name):
        if name is block_inputs:
            return -1
        if name in depth:
            return depth[name]
        if name in visiting:
            raise StageError(f"{name} is on a loop")
        visiting.add(name)
        instance = by_name[name]
        found = 1 + max(depth_of(source(instance, pin)) for pin in catalogue.cell(instance.cell).inputs
                        if not pin.endswith("_N"))
        visiting.discard(name)
        depth[name] = found
        return found

    for instance in netlist.instances:
        depth_of(instance.name)

    for instance in netlist.instances:
        stage = depth[instance.name]
        for pin in catalogue.cell(instance.cell).inputs:
            if pin.endswith("_N"):
                continue
            before = depth_of(source(instance, pin))
            if before != stage - 1:
                origin = "the block's inputs" if before == -1 else f"depth {before}"
                problems.append(f"{instance.name} pin {pin}: {instance.pins[pin]} comes from {origin}, "
                                f"not depth {stage - 1} before this gate at depth {stage}")
        clock = CLOCKS[stage % PHASES]
        if instance.pins["PC"] != clock:
            problems.append(f"{instance.name} pin PC: on {instance.pins['PC']}, not {clock} of depth {stage}")

    # every output pair from both rails of one instance, all at one depth
    leaving = {}
    for bit in output_bits:
        if true_of[bit] != bit:
            continue
        complement = next(other for other in output_bits if true_of[other] == bit and other != bit)
        first, second = driver[bit], driver[complement]
        if first[0] != second[0] or {first[1], second[1]} != {"X", "X_N"}:
            problems.append(f"outputs {bit} and {complement} are not the two rails of one instance")
            continue
        leaving[bit] = depth[first[0]]
    if len(set(leaving.values())) > 1:
        spread = ", ".join(f"{bit} at depth {stage}" for bit, stage in leaving.items())
        problems.append(f"outputs leave from more than one depth: {spread}")
    if problems:
        raise StageError("\n".join(problems))
    last = max(leaving.values(), default=max(depth.values(), default=-1))
    return Stages(depth, last, leaving)


def ports(netlist):
    """the adder's module name and ports"""
    wanted = [Port(direction, name, width) for direction, name, width in PORTS]
    if netlist.module != MODULE:
        raise StageError(f"the module is {netlist.module}, not {MODULE}")
    if netlist.ports != wanted:
        said = ", ".join(f"{port.direction} {port.name}" + (f"[{port.width - 1}:0]" if port.width else "")
                         for port in netlist.ports)
        raise StageError(f"{MODULE} has ports {said}, not those of the adder")


def cells(netlist, library_cells):
    """the netlist's cells are the library's logic cells, none missing and none other"""
    used = {instance.cell for instance in netlist.instances}
    missing = [name for name in library_cells if name not in used]
    other = sorted(used - set(library_cells))
    if missing or other:
        parts = []
        if missing:
            parts.append(f"the netlist lacks {', '.join(missing)}")
        if other:
            parts.append(f"it uses {', '.join(other)}, not a logic cell of the library")
        raise CellError(" and ".join(parts))
    return Counter(instance.cell for instance in netlist.instances)


def estimate(netlist, figures):
    """the gate-load estimate of every output rail: each sink's pin capacitance and a wire allowance,
    and the allowance alone for a block output"""
    sinks = defaultdict(list)
    for instance in netlist.instances:
        for pin in catalogue.cell(instance.cell).inputs:
            sinks[instance.pins[pin]].append((instance.cell, pin))
    output_bits = set(netlist.bits("output"))
    found = []
    for instance in netlist.instances:
        for pin in catalogue.cell(instance.cell).outputs:
            net = instance.pins[pin]
            try:
                load = sum(figures.capacitance[sink] + WIRE_PER_SINK for sink in sinks[net])
                limit = figures.limit[instance.cell, pin]
            except KeyError as error:
                raise LoadError(f"the Liberty gives no figure for {' pin '.join(error.args[0])}") from None
            count = len(sinks[net])
            if net in output_bits:
                load += WIRE_PER_SINK
                count += 1
            found.append(Load(net, instance.name, pin, instance.cell, count, load, limit))
    return found


def loads(netlist, figures):
    """every output rail within its cell's max_capacitance by the estimate"""
    found = estimate(netlist, figures)
    over = [load for load in found if load.over]
    if over:
        worst = max(over, key=lambda load: load.farads - load.limit)
        raise LoadError(f"{worst.net} of {worst.instance} pin {worst.pin} carries {worst.farads / FEMTO:.3f} fF "
                        f"by the estimate, over the {worst.limit / FEMTO:.3f} fF max_capacitance of {worst.cell}"
                        + (f", and {len(over) - 1} other rails are over too" if len(over) > 1 else ""))
    return found


def worst(found):
    """the greatest load of each cell type"""
    chosen = {}
    for load in found:
        if load.cell not in chosen or load.farads > chosen[load.cell].farads:
            chosen[load.cell] = load
    return chosen


def check(text, config=CONFIG, liberty_path=LIBERTY):
    """the checks on a netlist's text; the counts, the stages and the loads where all pass"""
    netlist = parse(text)
    library_cells = library(config)
    ports(netlist)
    found = stages(netlist, library_cells)
    counts = cells(netlist, library_cells)
    figures = pins(library_cells, liberty_path)
    return netlist, counts, found, loads(netlist, figures)


def summary(netlist, counts, found, rails):
    lines = [f"{netlist.module}: {sum(counts.values())} cells, depths 0 to {found.last} "
             f"({found.last + 1} stages), outputs on {CLOCKS[found.last % PHASES]}",
             f"{'cell':<14}{'count':>6}{'worst rail':>12}{'limit':>9}  net"]
    greatest = worst(rails)
    for name in sorted(counts):
        load = greatest[name]
        lines.append(f"{name:<14}{counts[name]:>6}{load.farads / FEMTO:>9.2f} fF{load.limit / FEMTO:>6.1f} fF  "
                     f"{load.net}")
    lines += ["", f"{'instance':<24}{'depth':>6}{'sinks':>6}{'X':>9}{'X_N':>9}{'limit':>9}"]
    by_instance = defaultdict(dict)
    for load in rails:
        by_instance[load.instance][load.pin] = load
    for instance in netlist.instances:
        pair = by_instance[instance.name]
        lines.append(f"{instance.name:<24}{found.depth[instance.name]:>6}{pair['X'].sinks:>6}"
                     f"{pair['X'].farads / FEMTO:>6.2f} fF{pair['X_N'].farads / FEMTO:>6.2f} fF"
                     f"{pair['X'].limit / FEMTO:>6.1f} fF")
    return lines


def generate(config=CONFIG, liberty_path=LIBERTY):
    library_cells = library(config)
    return verilog(adder(library_cells, pins(library_cells, liberty_path)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.block")
    parser.add_argument("--out", type=Path, help="where to write the adder's netlist")
    parser.add_argument("--check", type=Path, help="check this netlist instead of generating one")
    parser.add_argument("--summary", action="store_true", help="print the cells, the depth and every rail's load")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--liberty", type=Path, default=LIBERTY)
    arguments = parser.parse_args(argv)
    if arguments.check and arguments.out:
        parser.error("--check reads a netlist and writes none")
    if not (arguments.out or arguments.check or arguments.summary):
        parser.error("give --out, --check or --summary")

    # the checks judge the text as it will be written, so that a copy is judged the same way
    try:
        if arguments.check:
            try:
                text = arguments.check.read_text()
            except OSError as error:
                raise BlockError(f"cannot read {arguments.check}: {error.strerror}") from None
        else:
            text = generate(arguments.config, arguments.liberty)
        netlist, counts, found, rails = check(text, arguments.config, arguments.liberty)
    except BlockError as error:
        kind = {StageError: "stages", CellError: "cells", LoadError: "loads"}.get(type(error), "netlist")
        print(f"block: FAIL, {kind}: {error}", file=sys.stderr)
        return 1

    if arguments.summary:
        print("\n".join(summary(netlist, counts, found, rails)))
    if arguments.out:
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
