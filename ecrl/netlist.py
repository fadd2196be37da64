import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from ecrl import bins, catalogue

RCFILE = "sky130A/libs.tech/xschem/xschemrc"
TIMEOUT = 120

# without top_is_subckt the .subckt line is commented out and there is no .ends;
# without undo_type memory, parallel runs can exit with no netlist
SETTINGS = "set top_is_subckt 1; set undo_type memory"


class NetlistError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / RCFILE
    if not path.is_file():
        raise NetlistError(f"no xschemrc at {path}")
    return path


def check(path, name, pins):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not text") from None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise NetlistError(f"{path} is empty")

    # first subckt header
    expected = " ".join([".subckt", name, *pins])
    header = next((line for line in lines if line.split()[0].lower() == ".subckt"), None)
    if header is None:
        raise NetlistError(f"{path} has no .subckt line")
    if header.split() != expected.split():
        raise NetlistError(f"{path} header reads '{header}', not '{expected}'")

    # xschem exits 0 on some missing symbols and only leaves a comment in their place
    missing = next((line for line in lines if line.startswith("*") and "IS MISSING" in line), None)
    if missing is not None:
        raise NetlistError(f"{path} has a missing symbol: {missing.lstrip('* ')}")

    # closing line
    last = lines[-1].split()
    if last[0].lower() != ".ends" or last[1:] not in ([], [name]):
        raise NetlistError(f"{path} ends with '{lines[-1]}', not .ends")
    return header


def run(schematic, pins=None):
    schematic = Path(schematic).resolve()
    name = schematic.stem
    if schematic.suffix != ".sch":
        raise NetlistError(f"{schematic} is not an xschem .sch file")
    if not schematic.is_file():
        raise NetlistError(f"no schematic at {schematic}")
    if pins is None:
        try:
            pins = catalogue.cell(name).pins
        except KeyError as error:
            raise NetlistError(error.args[0]) from None

    tool = shutil.which("xschem")
    if tool is None:
        raise NetlistError("xschem is not on PATH")
    settings = rcfile()

    # batch xschem expects its user folder to exist
    folder = Path(os.path.expanduser("~"), ".xschem")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise NetlistError(f"cannot make {folder}: {error.strerror}") from None

    # a stale netlist must not pass for a fresh one
    target = schematic.with_suffix(".spice")
    target.unlink(missing_ok=True)

    command = [tool, "-n", "-s", "-q", "-x", "--rcfile", str(settings), "--tcl", SETTINGS,
               "-o", str(target.parent), "-N", target.name, str(schematic)]
    try:
        result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took over {TIMEOUT} s on {schematic}") from None
    except OSError as error:
        raise NetlistError(f"cannot run xschem: {error.strerror}") from None
    if result.returncode != 0:
        said = (result.stderr.strip() or result.stdout.strip()).splitlines()
        reason = said[-1] if said else "no message"
        raise NetlistError(f"xschem exited {result.returncode} on {schematic}: {reason}")
    if not target.is_file():
        raise NetlistError(f"xschem wrote no netlist for {schematic}")

    check(target, name, pins)
    model_bins(target)
    return target


def model_bins(target):
    """the model-bin check at every process of the project's corners; a failing netlist is removed"""
    try:
        bins.check([target], bins.project_processes())
    except bins.BinError as error:
        target.unlink(missing_ok=True)
        raise NetlistError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.netlist")
    parser.add_argument("schematics", nargs="+", metavar="CELL.sch")
    arguments = parser.parse_args(argv)
    for schematic in arguments.schematics:
        try:
            target = run(schematic)
        except NetlistError as error:
            print(f"netlist: {error}", file=sys.stderr)
            return 1
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
