import ast
import math
import operator
import tomllib
from pathlib import Path

from ecrl import ROOT

CONFIG = ROOT / "signoff" / "ecrl.toml"

OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


class LevelError(ValueError):
    pass


def evaluate(text, vdd):
    """a level written as a number or as arithmetic in vdd"""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        value = float(text)
    elif isinstance(text, str):
        def walk(node):
            if isinstance(node, ast.Expression):
                return walk(node.body)
            if isinstance(node, ast.Constant) and type(node.value) in (int, float):
                return float(node.value)
            if isinstance(node, ast.Name) and node.id == "vdd":
                return vdd
            if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](walk(node.operand))
            raise LevelError(f"level {text!r} is not arithmetic in vdd")

        try:
            value = walk(ast.parse(text.strip(), mode="eval"))
        except SyntaxError:
            raise LevelError(f"level {text!r} cannot be read") from None
        except ZeroDivisionError:
            raise LevelError(f"level {text!r} divides by zero") from None
    else:
        raise LevelError(f"level {text!r} is neither a number nor an expression")
    if not math.isfinite(value):
        raise LevelError(f"level {text!r} is not finite")
    return value


def stated(cell, rails, vdd, path=CONFIG):
    """the highest 0 and the lowest 1 of each output rail, from the cell's levels in the configuration"""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise LevelError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LevelError(f"{path}: {error}") from None

    entries = [entry for entry in table.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise LevelError(f"{path}: {len(entries)} [[cell]] entries for {cell}, not one")
    given = entries[0].get("levels")
    if not isinstance(given, dict):
        raise LevelError(f"{path}: {cell} states no levels")

    found = {}
    for rail in rails:
        pair = given.get(rail)
        if not isinstance(pair, list) or len(pair) != 2:
            raise LevelError(f"{path}: {cell} has no [highest 0, lowest 1] for {rail}")
        low, high = (evaluate(value, vdd) for value in pair)
        if not 0 < low < high < vdd:
            raise LevelError(f"{path}: {cell} levels of {rail} give {low:g} and {high:g} V "
                             f"at vdd {vdd:g} V, not 0 < highest 0 < lowest 1 < vdd")
        found[rail] = (low, high)
    return found
