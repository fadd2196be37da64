import argparse
import re
import sys
from pathlib import Path

from ecrl import catalogue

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


def model(cell):
    true_rails = pairs(cell)
    function = translate(cell.function, true_rails)
    valid = " && ".join(f"({name} ^ {name}_N)" for name in true_rails)
    ports = ", ".join(cell.inputs + ("PC",) + cell.outputs)
    return "\n".join([
        FIRST_LINE,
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
        "endmodule",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.verilog")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        cell = catalogue.cell(name)
        if not cell.is_logic:
            raise SystemExit(f"{name} has no logic, so it has no Verilog model")
        (arguments.out / f"{name}.v").write_text(model(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())
