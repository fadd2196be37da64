import argparse
import sys
from pathlib import Path

from ecrl import block_report
from ecrl.block_report import BlockReportError


class RepeatError(ValueError):
    pass


def _read(reader, path):
    try:
        return reader(path)
    except BlockReportError as error:
        raise RepeatError(str(error)) from error


def read_def(path):
    # OpenROAD's write_def puts no date, path or tool version in the file, so the whole text is compared
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise RepeatError(f"cannot read {path}: {error}") from error


def compare(first, second, top):
    """differences between two runs of the block flow, none when the second repeats the first"""
    first, second = Path(first), Path(second)
    runs = {}
    for folder in (first, second):
        runs[folder] = {
            "figures": _read(block_report.read_figures, folder / "figures.tsv"),
            "violations": _read(block_report.count_violations, folder / "route_drc.rpt"),
            "wire": _read(block_report.read_wire_length, folder / "wire_length.txt"),
            "def": read_def(folder / f"{top}.def"),
        }
    one, two = runs[first], runs[second]
    differences = []

    # router's figures
    if one["violations"] != two["violations"]:
        differences.append(f"detailed-route violations {one['violations']} against {two['violations']}")
    if one["wire"] != two["wire"]:
        differences.append(f"wire length {sum(one['wire'].values()):.2f} um against "
                           f"{sum(two['wire'].values()):.2f} um ({one['wire']} against {two['wire']})")

    # placed and routed layout
    if one["def"] != two["def"]:
        for number, (line, other) in enumerate(zip(one["def"], two["def"]), start=1):
            if line != other:
                differences.append(f"{top}.def differs first at line {number}: {line!r} against {other!r}")
                break
        else:
            differences.append(f"{top}.def has {len(one['def'])} lines against {len(two['def'])}")
    return differences, runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.repeat")
    parser.add_argument("--first", type=Path, required=True, help="run folder of the first run")
    parser.add_argument("--second", type=Path, required=True, help="run folder of the second run")
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args(argv)
    try:
        differences, runs = compare(arguments.first, arguments.second, arguments.top)
    except RepeatError as error:
        print(f"block repeat: {error}", file=sys.stderr)
        return 1

    one, two = runs[arguments.first], runs[arguments.second]
    threads = [int(run["figures"].settings["threads"]) for run in (one, two)]
    walls = [run["figures"].settings["wall_s"] for run in (one, two)]
    print(f"block repeat: {arguments.first} on {threads[0]} threads in {walls[0]:.1f} s, "
          f"{arguments.second} on {threads[1]} threads in {walls[1]:.1f} s")
    for difference in differences:
        print(f"block repeat: {difference}", file=sys.stderr)
    if differences:
        return 1
    print(f"block repeat: equal, {one['violations']} detailed-route violations, "
          f"{sum(one['wire'].values()):.1f} um of wire, {len(one['def'])} lines of DEF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
