import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from ecrl import catalogue, rules, sizes
from ecrl.catalogue import SUPPLIES

# xschem reads a leading '#' line as a comment record and drops it when it saves,
# so a schematic edited in xschem no longer claims to come from the generator
MARK = "# written by the hoist-charge generator (ecrl/schematic.py)"
VERSION = "v {xschem version=3.4.7 file_version=1.2}"

KIT = "sky130_fd_pr__"
KINDS = ("series", "parallel")
LOW_SUPPLIES = ("VGND", "VNB")
PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

# pin offsets of the kit's fet symbols, unrotated
PFET_PINS = {"drain": (20, 30), "gate": (-20, 0), "source": (20, -30), "body": (20, 0)}
NFET_PINS = {"drain": (20, -30), "gate": (-20, 0), "source": (20, 30), "body": (20, 0)}

ROWS = ("latch", "pull_x_n", "pull_x")
COLUMN = 200
ROW = 200
PORT_PITCH = 40
PIN_PITCH = 40


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    network: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float

    @property
    def is_pfet(self):
        return self.network == "latch"

    @property
    def symbol(self):
        return f"sky130_fd_pr/{self.model[len(KIT):]}.sym"


def expand(network, top, bottom, cell):
    """(gate, drain, source) of each nfet of a network between top and bottom

    internal nets are named TOP_1, TOP_2, ... in depth-first order from the top
    """
    ports = {pin.upper() for pin in cell.pins}
    count = 0

    def walk(part, upper, lower):
        nonlocal count
        if isinstance(part, str):
            if part not in cell.inputs:
                raise SchematicError(f"network rail {part} is not an input of {cell.name}")
            return [(part, upper, lower)]
        if not isinstance(part, tuple) or len(part) < 2 or part[0] not in KINDS:
            raise SchematicError(f"unreadable network part {part!r}")
        kind, *parts = part
        if kind == "parallel":
            return [branch for inner in parts for branch in walk(inner, upper, lower)]
        branches = []
        for index, inner in enumerate(parts):
            if index == len(parts) - 1:
                below = lower
            else:
                count += 1
                below = f"{top}_{count}"

                # spice ignores case, so X_N_1 would also merge with a port x_n_1
                if below.upper() in ports:
                    raise SchematicError(f"internal net {below} clashes with a port of {cell.name}")
            branches += walk(inner, upper, below)
            upper = below
        return branches

    return walk(network, top, bottom)


def _fingers(widths, key, table):
    """a device's fingers; the model-bin check of the netlist step judges the width itself"""
    value = widths.get(key)
    if not isinstance(value, sizes.Fingers):
        raise SchematicError(f"{key} must be given as fingers, not {value!r}")
    high = table["devices"]["max_width"]
    if value.total > high + 1e-9:
        raise SchematicError(f"{key} width {value} is over {high} um in all")
    return value


def _pull_down(widths, table):
    model = widths.get("pull_down")
    if not isinstance(model, str):
        raise SchematicError(f"pull_down must name an nfet model, not {model!r}")
    if not model.startswith(KIT):
        model = KIT + model
    if model not in table["devices"]["pull_down"]:
        raise SchematicError(f"pull_down {model} is not one of {', '.join(table['devices']['pull_down'])}")
    return model


def devices(cell, widths, table):
    if not cell.is_logic:
        return []
    if len(cell.outputs) != 2:
        raise SchematicError(f"{cell.name} needs two outputs, true and complement, not {cell.outputs}")
    true, complement = cell.outputs
    latch = table["devices"]["latch"]
    latch_fingers = _fingers(widths, "latch", table)
    pull_down = _pull_down(widths, table)

    # cross-coupled pair
    found = []
    for drain, gate in ((true, complement), (complement, true)):
        found += _split(Device(f"MP_{drain}", "latch", latch, drain, gate, "PC", "VPB", latch_fingers.width),
                        latch_fingers.count)

    # pull-down networks
    for network, output in (("pull_x_n", complement), ("pull_x", true)):
        if getattr(cell, network) is None:
            raise SchematicError(f"{cell.name} has no {network} network")
        network_fingers = _fingers(widths, network, table)
        branches = expand(getattr(cell, network), output, "VGND", cell)
        for index, (gate, drain, source) in enumerate(branches, start=1):
            device = Device(f"MN_{output}_{index}", network, pull_down, drain, gate, source, "VNB",
                            network_fingers.width)
            found += _split(device, network_fingers.count)
    return found


def _split(device, count):
    """one instance a finger, named with a finger suffix when there are several"""
    if count == 1:
        return [device]
    return [replace(device, name=f"{device.name}_F{finger}") for finger in range(1, count + 1)]


def _quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _number(value):
    return f"{round(value, 4):g}"


def schematic_text(cell, found, length):
    lines = [MARK, VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    title = f"{cell.name}   {cell.outputs[0]} = {cell.function}" if cell.function else cell.name
    lines.append(f"T {{{_quote(title)}}} 0 -160 0 0 0.4 0.4 {{}}")

    # ports in spice order
    for index, pin in enumerate(cell.pins, start=1):
        symbol = PORT_SYMBOLS[_side(cell, pin)[1]]
        lines.append(f"C {{{symbol}}} 0 {index * PORT_PITCH - PORT_PITCH} 0 0 {{name=p{index} lab={pin}}}")

    # one row per network
    labels = 0
    rows = {}
    for device in found:
        row = ROWS.index(device.network)
        column = rows.get(row, 0)
        rows[row] = column + 1
        x = 2 * COLUMN + column * COLUMN
        y = row * ROW
        attributes = (f"name={device.name} L={_number(length)} W={_number(device.width)} nf=1 mult=1 "
                      f"model={device.model[len(KIT):]} spiceprefix=X")
        lines.append(f"C {{{device.symbol}}} {x} {y} 0 0 {{{attributes}}}")
        offsets = PFET_PINS if device.is_pfet else NFET_PINS
        for role, (dx, dy) in offsets.items():
            labels += 1
            flip = 0 if role == "gate" else 1
            net = getattr(device, role)
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={net}}}")
    return "\n".join(lines) + "\n"


def _side(cell, pin):
    if pin in cell.inputs:
        return "left", "in"
    if pin in cell.outputs:
        return "right", "out"
    if pin in LOW_SUPPLIES:
        return "bottom", "inout"
    if pin in SUPPLIES:
        return "top", "inout"
    raise SchematicError(f"{cell.name} port {pin} is neither input, output nor supply")


def symbol_text(cell):
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for pin in cell.pins:
        sides[_side(cell, pin)[0]].append(pin)
    half_width = max(2, len(sides["top"]), len(sides["bottom"])) * PIN_PITCH // 2 + PIN_PITCH
    half_height = max(1, len(sides["left"]), len(sides["right"])) * PIN_PITCH // 2 + PIN_PITCH

    lines = [MARK, VERSION, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"B 4 {-half_width} {-half_height} {half_width} {half_height} {{}}",
             "T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}",
             f"T {{@name}} {-half_width} {-half_height - 20} 0 0 0.2 0.2 {{}}"]

    # pin records in spice order, since xschem takes the .subckt port order from them
    for pin in cell.pins:
        side, direction = _side(cell, pin)
        pins = sides[side]
        offset = round((pins.index(pin) - (len(pins) - 1) / 2) * PIN_PITCH)
        if side in ("left", "right"):
            sign = -1 if side == "left" else 1
            x, y = sign * (half_width + 20), offset
            lines.append(f"L 4 {x} {y} {sign * half_width} {y} {{}}")
            lines.append(f"T {{{pin}}} {sign * (half_width - 5)} {y - 6} 0 {int(sign > 0)} 0.2 0.2 {{}}")
        else:
            sign = -1 if side == "top" else 1
            x, y = offset, sign * (half_height + 20)
            lines.append(f"L 4 {x} {y} {x} {sign * half_height} {{}}")
            lines.append(f"T {{{pin}}} {x} {sign * (half_height - 12) - 6} 0 0 0.2 0.2 {{hcenter=true}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin} dir={direction}}}")
    return "\n".join(lines) + "\n"


def write(cell, out, widths=None, table=None):
    table = table or rules.load()
    if cell.is_logic and widths is None:
        widths = sizes.of(cell.name)
    found = devices(cell, widths or {}, table)
    schematic = schematic_text(cell, found, table["devices"]["length"])
    symbol = symbol_text(cell)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{cell.name}.sch").write_text(schematic)
    (out / f"{cell.name}.sym").write_text(symbol)
    return out / f"{cell.name}.sch", out / f"{cell.name}.sym"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.schematic")
    parser.add_argument("--out", default="build/xschem")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)
    try:
        cells = [catalogue.cell(name) for name in arguments.cells]
    except KeyError as error:
        print(f"schematic: {error.args[0]}", file=sys.stderr)
        return 1

    try:
        table = rules.load()
        for cell in cells:
            schematic, symbol = write(cell, arguments.out, table=table)
            print(f"wrote {schematic} and {symbol}")
    except (SchematicError, sizes.SizeError, rules.RuleError, OSError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
