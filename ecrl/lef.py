import argparse
import sys
from pathlib import Path

from ecrl import rules as rule_table

FIRST_LINE = "# written by the hoist-charge generator, ecrl/lef.py"


OBSOLETE = "NOWIREEXTENSIONATPIN ON ;"


class LefError(ValueError):
    pass


def site(rules):
    entry = rules["site"]
    return "\n".join([
        FIRST_LINE + " from rules/ecrl_sky130.toml",
        "VERSION 5.7 ;",
        f"SITE {entry['name']}",
        f"  CLASS {entry['class']} ;",
        f"  SYMMETRY {entry['symmetry']} ;",
        f"  SIZE {entry['width']:.3f} BY {entry['height']:.3f} ;",
        f"END {entry['name']}",
        "END LIBRARY",
        "",
    ])


def stamp(path):
    """put the generator's line on top of an abstract that magic wrote"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LefError(f"cannot read {path}: {error}") from error
    if not text.startswith("VERSION"):
        raise LefError(f"{path} does not start as magic's lef write output")

    # LEF 5.6 made this statement obsolete, and OpenROAD warns on every cell that carries it
    lines = [line for line in text.splitlines(keepends=True) if line.strip() != OBSOLETE]
    path.write_text(f"{FIRST_LINE} through magic's lef write, from mag/{path.stem}.mag\n{''.join(lines)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.lef")
    commands = parser.add_subparsers(dest="command", required=True)
    site_command = commands.add_parser("site")
    site_command.add_argument("output", type=Path)
    stamp_command = commands.add_parser("stamp")
    stamp_command.add_argument("lef", type=Path)
    arguments = parser.parse_args(argv)

    if arguments.command == "site":
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(site(rule_table.load()))
    else:
        stamp(arguments.lef)
    return 0


if __name__ == "__main__":
    sys.exit(main())
