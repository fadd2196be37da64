import argparse
import re
import sys
from pathlib import Path

from ecrl import catalogue, liberty

FIRST_LINE = "// written by the hoist-charge generator, ecrl/verilog.py"
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|^!()]))")


class ExpressionError(ValueError):
    pass


def translate(expression, names):
    """a Liberty-style expression over the true rails, in Verilog operators"""
    out = []
    position = 0
    expression = expression.strip()
    if not expression:
        raise ExpressionError("empty function")
    while position < len(expression):
        match = TOKEN.match(expression, position)
        if not match or match.end() == position:
            raise ExpressionError(f"cannot read {expression[position:]!r}")
        name, operator = match.groups()
        if name is not None:
            if name not in names:
                raise ExpressionError(f"{name} is not an input of the cell")
            out.append(name)
        else:
            out.append("~" if operator == "!" else operator)
        position = match.end()
    return " ".join(out).replace("( ", "(").replace(" )", ")").replace("~ ", "~")


def pairs(cell):
    true_rails = [name for name in cell.inputs if not name.endswith("_N")]
    for name in true_rails:
        if f"{name}_N" not in cell.inputs:
            raise ExpressionError(f"{cell.name}: {name} has no complement rail")
    return true_rails


def middle(table):
    rows = table.values()
    line = rows[len(rows) // 2]
    return line[len(line) // 2]


def specify(cell, library):
    """path delays and timing limits at the middle of the Liberty index"""
    group = library.one("cell", cell.name)
    lines = ["  specify"]
    for output in cell.outputs:
        pin = group.one("pin", output)
        timing = {entry.attributes.get("timing_type"): entry for entry in pin.find("timing")}
        try:
            rise = middle(timing["rising_edge"].one("cell_rise"))
            fall = middle(timing["falling_edge"].one("cell_fall"))
        except KeyError:
            raise liberty.LibertyError(f"{cell.name}: {output} lacks an edge arc") from None
        lines.append(f"    (PC => {output}) = ({rise:.4g}, {fall:.4g});")
    for name in cell.inputs:
        pin = group.one("pin", name)
        timing = {entry.attributes.get("timing_type"): entry for entry in pin.find("timing")}
        try:
            setup, hold = timing["setup_rising"], timing["hold_rising"]
        except KeyError:
            raise liberty.LibertyError(f"{cell.name}: {name} lacks setup or hold") from None
        for edge, sense in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            lines.append(f"    $setuphold(posedge PC, {edge} {name}, "
                         f"{middle(setup.one(sense)):.4g}, {middle(hold.one(sense)):.4g});")
    lines.append("  endspecify")
    return lines


def model(cell, library=None):
    true_rails = pairs(cell)
    function = translate(cell.function, true_rails)
    valid = " && ".join(f"({name} ^ {name}_N)" for name in true_rails)
    ports = ", ".join(cell.inputs + ("PC",) + cell.outputs)
    timing = specify(cell, library) if library is not None else []
    return "\n".join([
        FIRST_LINE,
        "`timescale 1ns / 1ps",
        f"module {cell.name} ({ports});",
        f"  input {', '.join(cell.inputs + ('PC',))};",
        f"  output {', '.join(cell.outputs)};",
        "  reg state;",
        "",
        "  // the transistors hold the result while PC is high and the inputs are null",
        "  always @(*)",
        f"    if (PC && {valid})",
        f"      state = {function};",
        "",
        "  assign X = PC & state;",
        "  assign X_N = PC & ~state;",
        *timing,
        "endmodule",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.verilog")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--liberty", type=Path, help="the library whose delays and limits the models carry")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        library = liberty.load(arguments.liberty) if arguments.liberty else None
    except liberty.LibertyError as error:
        raise SystemExit(f"verilog: {error}") from None

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        cell = catalogue.cell(name)
        if not cell.is_logic:
            raise SystemExit(f"{name} has no logic, so it has no Verilog model")
        try:
            text = model(cell, library)
        except liberty.LibertyError as error:
            raise SystemExit(f"verilog: {error}") from None
        (arguments.out / f"{name}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
