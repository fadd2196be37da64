import argparse
import json
import math
import re
import sys
from pathlib import Path

from ecrl import catalogue, rules, spice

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


def table(name, template, rows, scale, indent):
    if any(value is None or not math.isfinite(value) for line in rows for value in line):
        raise LibertyError(f"{name} holds a missing value")
    lines = [f"{indent}{name} ({template}) {{",
             f"{indent}  values ( \\"]
    for number, line in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " );"
        lines.append(f'{indent}    "{row(line, scale)}"{end}')
    lines.append(f"{indent}}}")
    return lines


def vector(name, template, values, scale, indent):
    if any(value is None or not math.isfinite(value) for value in values):
        raise LibertyError(f"{name} holds a missing value")
    return [f'{indent}{name} ({template}) {{ values ("{row(values, scale)}"); }}']


def complement(expression, cell):
    """the function of X_N written in the rails: each rail swapped for its pair, & for |"""
    names = sorted(cell.inputs, key=len, reverse=True)
    pattern = re.compile("|".join(re.escape(name) for name in names) + r"|[&|]")
    swap = {"&": "|", "|": "&"}
    for name in cell.inputs:
        swap[name] = name[:-2] if name.endswith("_N") else f"{name}_N"
    return pattern.sub(lambda match: swap[match.group(0)], expression)


def area(cell):
    table = rules.load()
    return round(cell.sites * table.site_width * table.row_height, 6)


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
    return result


def header(corner, index, loads):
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
        "  lu_table_template (delay) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(slews, NANO)}");',
        f'    index_2 ("{row(loads, PICO)}");',
        "  }",
        "  lu_table_template (constraint) {",
        "    variable_1 : related_pin_transition;",
        f'    index_1 ("{row(slews, NANO)}");',
        "  }",
        "  power_lut_template (energy) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{row(slews, NANO)}");',
        f'    index_2 ("{row(loads, PICO)}");',
        "  }",
    ]


def leakage_when(state, cell):
    terms = []
    for name in cell.inputs + ("PC",):
        terms.append(name if state[name] else f"!{name}")
    return "&".join(terms)


def cell_group(result, cell, corner):
    vdd = corner.vdd
    index = result["quarters"]
    loads = result["loads"]
    slews = [SLEW_SHARE * quarter for quarter in index]
    pair = [name for name in cell.inputs]
    function = {"X": f"({cell.function})&PC", "X_N": f"({complement(cell.function, cell)})&PC"}
    zeros = [[0.0] * len(loads) for _ in index]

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
        slowest = max(max(tables["rise_transition"][-1]), max(tables["fall_transition"][-1]))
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
        lines += table("cell_rise", "delay", tables["cell_rise"], NANO, "        ")
        lines += table("rise_transition", "delay", tables["rise_transition"], NANO, "        ")
        lines += ["      }",
                  "      timing () {",
                  '        related_pin : "PC";',
                  "        timing_type : falling_edge;"]
        lines += table("cell_fall", "delay", tables["cell_fall"], NANO, "        ")
        lines += table("fall_transition", "delay", tables["fall_transition"], NANO, "        ")
        lines += ["      }",
                  "      internal_power () {",
                  '        related_pin : "PC";']
        # energy per PC cycle less the load's C vdd^2, which the timing tool adds itself
        lines += table("rise_power", "energy", result["power"][output], PICO, "        ")
        lines += table("fall_power", "energy", zeros, PICO, "        ")
        lines += ["      }", "    }"]
    lines.append("  }")
    return lines


def write(paths, corner_name):
    corner = spice.corner(corner_name)
    results = [read(path) for path in paths]
    if not results:
        raise LibertyError("no characterised cell")
    first = results[0]
    for result in results:
        if result["corner"] != corner.name:
            raise LibertyError(f"{result['cell']} was characterised at {result['corner']}, not {corner.name}")
        if result["quarters"] != first["quarters"] or result["vdd"] != corner.vdd:
            raise LibertyError(f"{result['cell']} has another index or supply than {first['cell']}")
    lines = [FIRST_LINE] + header(corner, first["quarters"], first["loads"])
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
    except (KeyError, LibertyError, spice.SimulationError) as error:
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
