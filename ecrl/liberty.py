import argparse
import json
import math
import re
import sys
from pathlib import Path

from ecrl import catalogue, layout, rules, spice

FIRST_LINE = "/* written by the hoist-charge characterisation (ecrl/liberty.py) */"
LIBRARY = "ecrl"

# delay and slew thresholds, as shares of vdd; the fall points sit above the stated low
# level (0.9 V, 56% of vdd at ss) because a recovering rail stops at its residual
THRESHOLDS = {
    "input_rise": 0.50,
    "output_rise": 0.50,
    "input_fall": 0.75,
    "output_fall": 0.75,
    "slew_lower": 0.60,
    "slew_upper": 0.90,
}

# a straight ramp's slew between the thresholds, as a share of its full length
SLEW_SHARE = THRESHOLDS["slew_upper"] - THRESHOLDS["slew_lower"]

NANO = 1e-9
PICO = 1e-12


class LibertyError(ValueError):
    pass


def row(values, scale):
    return ", ".join(f"{value / scale:.6g}" for value in values)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def table(name, template, rows, scale, indent, shape=None):
    if not isinstance(rows, list) or any(not isinstance(line, list) for line in rows):
        raise LibertyError(f"{name} is not a table")
    if any(not finite(value) for line in rows for value in line):
        raise LibertyError(f"{name} holds a missing value")
    if shape and (len(rows) != shape[0] or any(len(line) != shape[1] for line in rows)):
        raise LibertyError(f"{name} is not {shape[0]} by {shape[1]}")
    lines = [f"{indent}{name} ({template}) {{",
             f"{indent}  values ( \\"]
    for number, line in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " );"
        lines.append(f'{indent}    "{row(line, scale)}"{end}')
    lines.append(f"{indent}}}")
    return lines


def vector(name, template, values, scale, indent, length=None):
    if not isinstance(values, list) or any(not finite(value) for value in values):
        raise LibertyError(f"{name} holds a missing value")
    if length and len(values) != length:
        raise LibertyError(f"{name} holds {len(values)} values, not {length}")
    return [f'{indent}{name} ({template}) {{ values ("{row(values, scale)}"); }}']


def evaluate(expression, values):
    """a Liberty expression over the true rails for one assignment; ! binds first, then &, ^ and |"""
    items = re.findall(r"[A-Za-z_]\w*|[!&|^()]|\S", expression)
    position = 0

    def take():
        nonlocal position
        if position >= len(items):
            raise LibertyError(f"'{expression}' ends too soon")
        position += 1
        return items[position - 1]

    def peek():
        return items[position] if position < len(items) else None

    def operand():
        item = take()
        if item == "!":
            return not operand()
        if item == "(":
            value = either()
            if take() != ")":
                raise LibertyError(f"'{expression}' lacks a closing bracket")
            return value
        if item not in values:
            raise LibertyError(f"'{item}' in '{expression}' is not a true rail of the cell")
        return bool(values[item])

    def both():
        value = operand()
        while peek() == "&":
            take()
            value = operand() and value
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value = both() != value
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value = differ() or value
        return value

    value = either()
    if position != len(items):
        raise LibertyError(f"cannot read '{expression}' past '{items[position]}'")
    return value


def statetable(cell):
    """the held nodes: set by valid inputs while PC is high and kept otherwise, since a rail's
    residual repeats the last value when PC rises over null inputs"""
    true_rails = [name for name in cell.inputs if not name.endswith("_N")]
    rows = [" ".join(["L"] + ["-"] * len(cell.inputs)) + " : - - : N N"]
    for number in range(2 ** len(true_rails)):
        values = {name: bool(number >> place & 1) for place, name in enumerate(reversed(true_rails))}
        rails = []
        for name in cell.inputs:
            level = values[name] if name in values else not values[name[:-2]]
            rails.append("H" if level else "L")
        result = evaluate(cell.function, values)
        rows.append(" ".join(["H"] + rails) + f" : - - : {'H L' if result else 'L H'}")
    rows.append(" ".join(["H"] + ["L"] * len(cell.inputs)) + " : - - : N N")
    lines = [f'    statetable ("PC {" ".join(cell.inputs)}", "IQ IQN") {{']
    for number, line in enumerate(rows):
        start = '      table : "' if number == 0 else "               "
        end = '";' if number == len(rows) - 1 else ", \\"
        lines.append(f"{start}{line}{end}")
    lines.append("    }")
    return lines


def area(cell):
    table = rules.load()
    sites = layout.sites(cell.name, table) if cell.is_logic else cell.sites
    return round(sites * table.site_width * table.row_height, 6)


def read(path):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} is not JSON: {error}") from None
    for key in ("cell", "corner", "vdd", "temp", "quarters", "loads", "arcs", "power",
                "constraints", "capacitance", "leakage"):
        if key not in result:
            raise LibertyError(f"{path} has no {key}")
    check(result, path)
    return result


def check(result, path):
    """every figure of a characterisation result present, finite and of the index's shape"""
    def numbers(values, what):
        if not isinstance(values, list) or not values or not all(finite(value) for value in values):
            raise LibertyError(f"{path}: {what} is not a list of numbers")

    for key in ("vdd", "temp"):
        if not finite(result[key]):
            raise LibertyError(f"{path}: {key} is not a number")
    for key in ("arcs", "power", "constraints"):
        if not isinstance(result[key], dict):
            raise LibertyError(f"{path}: {key} is not a table")
    numbers(result["quarters"], "quarters")
    numbers(result["loads"], "loads")
    shape = (len(result["quarters"]), len(result["loads"]))
    for output, tables in result["arcs"].items():
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if not isinstance(tables, dict) or kind not in tables:
                raise LibertyError(f"{path}: {output} has no {kind}")
            table(f"{output} {kind}", "", tables[kind], 1.0, "", shape)
    for output, rows in result["power"].items():
        table(f"{output} energy", "", rows, 1.0, "", shape)
    for key, values in result["constraints"].items():
        vector(key, "", values, 1.0, "", shape[0])
    if not isinstance(result["capacitance"], dict):
        raise LibertyError(f"{path}: capacitance is not a table of pins")
    for pin, value in result["capacitance"].items():
        if not finite(value):
            raise LibertyError(f"{path}: the capacitance of {pin} is not a number")
    if not isinstance(result["leakage"], dict) or not result["leakage"]:
        raise LibertyError(f"{path}: leakage names no state")
    for name, state in result["leakage"].items():
        if not isinstance(state, dict) or not finite(state.get("power")) or not isinstance(state.get("state"), dict):
            raise LibertyError(f"{path}: leakage state {name} lacks its power or its inputs")


def header(corner, index, loads):
    """the library's head; loads maps each drive to its load index"""
    slews = [SLEW_SHARE * quarter for quarter in index]
    share = {key: round(value * 100) for key, value in THRESHOLDS.items()}
    return [
        f"library ({LIBRARY}__{corner.name}) {{",
        "  /* PC and every input edge in characterisation are straight ramps, each one PC quarter",
        f"     long; a PC transition of {SLEW_SHARE:g} times the quarter is that ramp's slew */",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        "  nom_process : 1.0;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : 1.0; temperature : {corner.temp:g}; voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  input_threshold_pct_rise : {share['input_rise']};",
        f"  input_threshold_pct_fall : {share['input_fall']};",
        f"  output_threshold_pct_rise : {share['output_rise']};",
        f"  output_threshold_pct_fall : {share['output_fall']};",
        f"  slew_lower_threshold_pct_rise : {share['slew_lower']};",
        f"  slew_upper_threshold_pct_rise : {share['slew_upper']};",
        f"  slew_lower_threshold_pct_fall : {share['slew_lower']};",
        f"  slew_upper_threshold_pct_fall : {share['slew_upper']};",
        "  slew_derate_from_library : 1.0;",
        "  default_input_pin_cap : 0.001;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0.001;",
        "  default_fanout_load : 1;",
        "  default_leakage_power_density : 0;",
        "  lu_table_template (constraint) {",
        "    variable_1 : related_pin_transition;",
        f'    index_1 ("{row(slews, NANO)}");',
        "  }",
    ] + [line for drive in sorted(loads) for line in (
        f"  lu_table_template (delay_{drive}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(slews, NANO)}");',
        f'    index_2 ("{row(loads[drive], PICO)}");',
        "  }",
        f"  power_lut_template (energy_{drive}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(slews, NANO)}");',
        f'    index_2 ("{row(loads[drive], PICO)}");',
        "  }",
    )]


def leakage_when(state, cell):
    terms = []
    for name in cell.inputs + ("PC",):
        terms.append(name if state[name] else f"!{name}")
    return "&".join(terms)


def cell_group(result, cell, corner):
    index = result["quarters"]
    loads = result["loads"]
    slews = [SLEW_SHARE * quarter for quarter in index]
    pair = [name for name in cell.inputs]
    # the held nodes carry the hold quarter, where the inputs are null and PC is high
    function = {"X": "IQ&PC", "X_N": "IQN&PC"}
    zeros = [[0.0] * len(loads) for _ in index]
    drive = catalogue.drive(cell.name)
    delay, energy = f"delay_{drive}", f"energy_{drive}"

    lines = [f"  cell ({cell.name}) {{",
             f"    area : {area(cell):g};"]
    states = result["leakage"]
    powers = [state["power"] for state in states.values()]
    lines.append(f"    cell_leakage_power : {sum(powers) / len(powers) / NANO:.6g};")
    for state in states.values():
        lines += [f"    leakage_power () {{",
                  f'      when : "{leakage_when(state["state"], cell)}";',
                  f"      value : {state['power'] / NANO:.6g};",
                  "    }"]
    lines += ["    pg_pin (VPWR) { pg_type : primary_power; voltage_name : VPWR; }",
              "    pg_pin (VGND) { pg_type : primary_ground; voltage_name : VGND; }",
              "    pg_pin (VPB) { pg_type : nwell; voltage_name : VPB; }",
              "    pg_pin (VNB) { pg_type : pwell; voltage_name : VNB; }"]

    lines += statetable(cell)

    # the power clock
    lines += ["    pin (PC) {",
              "      direction : input;",
              "      clock : true;",
              f"      capacitance : {result['capacitance']['PC'] / PICO:.6g};",
              f"      max_transition : {max(slews) / NANO:.6g};",
              "      related_power_pin : VPWR;",
              "      related_ground_pin : VGND;",
              "    }"]

    # inputs: setup and hold against the PC rise
    constraints = result["constraints"]
    for name in pair:
        lines += [f"    pin ({name}) {{",
                  "      direction : input;",
                  f"      capacitance : {result['capacitance'][name] / PICO:.6g};",
                  "      related_power_pin : VPWR;",
                  "      related_ground_pin : VGND;"]
        for kind in ("setup", "hold"):
            try:
                rise = constraints[f"{name}.{kind}.rise"]
                fall = constraints[f"{name}.{kind}.fall"]
            except KeyError:
                raise LibertyError(f"{cell.name}: no {kind} of {name}") from None
            lines += ["      timing () {",
                      '        related_pin : "PC";',
                      f"        timing_type : {kind}_rising;"]
            lines += vector("rise_constraint", "constraint", rise, NANO, "        ")
            lines += vector("fall_constraint", "constraint", fall, NANO, "        ")
            lines.append("      }")
        lines.append("    }")

    # outputs: rise at the PC rise, fall at the PC fall
    arcs = result["arcs"]
    for output in cell.outputs:
        tables = arcs.get(output)
        if tables is None:
            raise LibertyError(f"{cell.name}: no arcs of {output}")
        # the slew that the largest load gives at the longest quarter
        slowest = max(tables["rise_transition"][-1][-1], tables["fall_transition"][-1][-1])
        lines += [f"    pin ({output}) {{",
                  "      direction : output;",
                  f'      function : "{function[output]}";',
                  f"      max_capacitance : {max(loads) / PICO:.6g};",
                  f"      max_transition : {slowest / NANO:.6g};",
                  "      related_power_pin : VPWR;",
                  "      related_ground_pin : VGND;",
                  "      timing () {",
                  '        related_pin : "PC";',
                  "        timing_type : rising_edge;"]
        lines += table("cell_rise", delay, tables["cell_rise"], NANO, "        ")
        lines += table("rise_transition", delay, tables["rise_transition"], NANO, "        ")
        lines += ["      }",
                  "      timing () {",
                  '        related_pin : "PC";',
                  "        timing_type : falling_edge;"]
        lines += table("cell_fall", delay, tables["cell_fall"], NANO, "        ")
        lines += table("fall_transition", delay, tables["fall_transition"], NANO, "        ")
        lines += ["      }",
                  "      internal_power () {",
                  '        related_pin : "PC";']
        # energy per PC cycle less the load's C vdd^2, which the timing tool adds itself
        lines += table("rise_power", energy, result["power"][output], PICO, "        ")
        lines += table("fall_power", energy, zeros, PICO, "        ")
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def write(paths, corner_name):
    corner = spice.corner(corner_name)
    results = [read(path) for path in paths]
    if not results:
        raise LibertyError("no characterised cell")
    first = results[0]
    loads = {}
    for result in results:
        if result["corner"] != corner.name:
            raise LibertyError(f"{result['cell']} was characterised at {result['corner']}, not {corner.name}")
        if result["quarters"] != first["quarters"] or result["vdd"] != corner.vdd:
            raise LibertyError(f"{result['cell']} has another index or supply than {first['cell']}")
        if result["temp"] != corner.temp:
            raise LibertyError(f"{result['cell']} was characterised at {result['temp']} C, not {corner.temp:g} C")
        drive = catalogue.drive(result["cell"])
        if loads.setdefault(drive, result["loads"]) != result["loads"]:
            raise LibertyError(f"{result['cell']} has another load index than the other cells of drive {drive}")
    lines = [FIRST_LINE] + header(corner, first["quarters"], loads)
    for result in results:
        lines += cell_group(result, catalogue.cell(result["cell"]), corner)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.liberty")
    parser.add_argument("corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("results", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    try:
        text = write(arguments.results, arguments.corner)
    except (KeyError, ValueError, LibertyError, spice.SimulationError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]

    def one(self, kind, argument=None):
        found = self.find(kind, argument)
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}) holds {len(found)} "
                               f"{kind} groups{f' for {argument}' if argument else ''}, not one")
        return found[0]

    def values(self):
        """a table's values as rows of numbers"""
        try:
            rows = self.attributes["values"]
        except KeyError:
            raise LibertyError(f"{self.kind} has no values") from None
        try:
            return [[float(field) for field in line.split(",")] for line in rows]
        except ValueError:
            raise LibertyError(f"{self.kind} holds a value that is not a number") from None


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}():;,])|([^\s{}():;,"]+))', re.DOTALL)


def tokens(text):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise LibertyError(f"cannot read Liberty at character {position}")
        position = match.end()
        comment, string, joined, mark, word = match.groups()
        if comment or joined:
            continue
        if string is not None:
            found.append(("string", string[1:-1]))
        elif mark is not None:
            found.append(("mark", mark))
        elif word is not None:
            found.append(("word", word))
    return found


def parse(text):
    """the top group of a Liberty file"""
    items = tokens(text)
    position = 0

    def expect(mark):
        nonlocal position
        if position >= len(items) or items[position] != ("mark", mark):
            seen = items[position][1] if position < len(items) else "the end"
            raise LibertyError(f"expected '{mark}' in Liberty, found '{seen}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while items[position] != ("mark", ")"):
            kind, value = items[position]
            if kind == "mark" and value == ",":
                position += 1
                continue
            if kind == "mark":
                raise LibertyError(f"unexpected '{value}' in an argument list")
            found.append(value)
            position += 1
        expect(")")
        return found

    def group(kind, args):
        nonlocal position
        node = Group(kind, args)
        expect("{")
        while position < len(items) and items[position] != ("mark", "}"):
            kind_name, name = items[position]
            if kind_name != "word":
                raise LibertyError(f"unexpected '{name}' in group {node.kind}")
            position += 1
            if items[position] == ("mark", ":"):
                position += 1
                value = items[position][1]
                position += 1
                expect(";")
                node.attributes[name] = value
                continue
            args = arguments()
            if position < len(items) and items[position] == ("mark", "{"):
                node.groups.append(group(name, args))
            else:
                if position < len(items) and items[position] == ("mark", ";"):
                    position += 1
                node.attributes[name] = args
        expect("}")
        return node

    try:
        if not items or items[0][0] != "word":
            raise LibertyError("Liberty text does not start with a group")
        name = items[0][1]
        position = 1
        top = group(name, arguments())
    except IndexError:
        raise LibertyError("Liberty text ends inside a group") from None
    if position != len(items):
        raise LibertyError("Liberty text goes on after its top group")
    return top


def load(path):
    path = Path(path)
    try:
        return parse(path.read_text())
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
