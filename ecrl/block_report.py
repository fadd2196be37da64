import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ecrl import pin_access, timing

ROLES = ("netlist", "tap", "fill")
SETTINGS = ("utilisation_stated", "core_width_um", "core_height_um", "rows", "die_width_um", "die_height_um",
            "site_width_um", "row_height_um",
            "threads", "cores", "wall_s")
WIRE_ROW = re.compile(r"^(li1|met[1-5])\s+([0-9.]+)um\s+[0-9.]+%$")
VIOLATION = "violation type:"


class BlockReportError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    role: str
    width: float


@dataclass(frozen=True)
class Figures:
    settings: dict
    instances: tuple

    @property
    def core_area(self):
        return self.settings["core_width_um"] * self.settings["core_height_um"]

    def area(self, role):
        height = self.settings["row_height_um"]
        return sum(instance.width * height for instance in self.instances if instance.role == role)

    def share(self, role):
        """area of one role's instances over the core area; the utilisation is the netlist's share"""
        return self.area(role) / self.core_area

    def counts(self, role):
        return Counter(instance.master for instance in self.instances if instance.role == role)


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BlockReportError(f"{where}: '{text}' is not a number") from None
    if value < 0:
        raise BlockReportError(f"{where}: {value} is negative")
    return value


def read_figures(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockReportError(f"cannot read {path}: {error}") from error
    settings, instances = {}, []
    for number, line in enumerate(lines, start=1):
        where = f"{path.name} line {number}"
        fields = line.split("\t")
        if fields[0] == "instance":
            if len(fields) != 5 or fields[3] not in ROLES:
                raise BlockReportError(f"{where}: not an instance row: {line!r}")
            instances.append(Instance(fields[1], fields[2], fields[3], _number(fields[4], where)))
        elif fields[0] in SETTINGS and len(fields) == 2:
            if fields[0] in settings:
                raise BlockReportError(f"{where}: {fields[0]} given twice")
            settings[fields[0]] = _number(fields[1], where)
        else:
            raise BlockReportError(f"{where}: unread line {line!r}")
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise BlockReportError(f"{path.name} lacks {', '.join(missing)}")
    if not any(instance.role == "netlist" for instance in instances):
        raise BlockReportError(f"{path.name} lists no netlist instance")
    if settings["core_width_um"] == 0 or settings["core_height_um"] == 0:
        raise BlockReportError(f"{path.name} gives an empty core")
    return Figures(settings, tuple(instances))


def read_wire_length(path):
    """wire length of each layer in um, from report_wire_length -detailed_route -summary"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockReportError(f"cannot read {path}: {error}") from error
    if not lines or "Detailed route wire length by layer" not in lines[0]:
        raise BlockReportError(f"{path.name} is not a detailed-route wire length report")
    layers = {}
    for line in lines[1:]:
        text = line.strip()
        if not text or text.startswith("---") or text.startswith("Layer"):
            continue
        match = WIRE_ROW.match(text)
        if not match:
            raise BlockReportError(f"{path.name}: unread line {line!r}")
        layers[match.group(1)] = float(match.group(2))
    if not layers:
        raise BlockReportError(f"{path.name} gives no layer")
    return layers


def count_violations(path):
    """violations in detailed_route's -output_drc report, which is empty when there are none"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BlockReportError(f"cannot read {path}: {error}") from error
    count = 0
    for line in lines:
        if line.startswith(VIOLATION):
            count += 1
        elif line.strip() and not line.startswith("\t"):
            raise BlockReportError(f"{path.name}: unread line {line!r}")
    return count


def percent(value):
    return f"{100 * value:.1f}%"


def report(figures, wire, violations, access, counts, run, top):
    settings = figures.settings
    lines = [f"Written by the block report (python3 -m ecrl.block_report) from the block run of {run}.", "",
             "# Block report", "",
             f"{top} is the dual-rail 4-bit adder of the architecture's section Block, placed and routed by "
             "flow/block.tcl. The utilisation is the area of the netlist's cells over the core area. Taps placed at "
             "the tap distance and taps placed as filler are counted on lines of their own.", "",
             "## Figures", "",
             "| figure | value |", "|---|---|",
             f"| stated utilisation | {settings['utilisation_stated']:g}% |",
             f"| utilisation of the netlist's cells | {percent(figures.share('netlist'))} |",
             f"| taps at the tap distance | {percent(figures.share('tap'))} |",
             f"| taps as filler | {percent(figures.share('fill'))} |",
             f"| core | {settings['core_width_um']:.2f} x {settings['core_height_um']:.2f} um, "
             f"{int(settings['rows'])} rows |",
             f"| core area | {figures.core_area:.1f} um2 |",
             f"| die | {settings['die_width_um']:.2f} x {settings['die_height_um']:.2f} um |",
             f"| wire length | {sum(wire.values()):.1f} um |",
             f"| detailed-route violations | {violations} |",
             f"| signal pins short of two on-grid access points | {access[1]} of {access[0]} |",
             f"| flow wall time | {settings['wall_s']:.1f} s |",
             f"| threads of the flow | {int(settings['threads'])} |",
             f"| cores of the machine | {int(settings['cores'])} |", "",
             "## Cells", "",
             "| cell | role | count |", "|---|---|---|"]
    for role in ROLES:
        for master, count in sorted(figures.counts(role).items()):
            lines.append(f"| {master} | {role} | {count} |")
    lines += ["", "## Wire by layer", "", "| layer | length |", "|---|---|"]
    lines += [f"| {layer} | {length:.1f} um |" for layer, length in wire.items()]
    lines += ["", "## Timing", "",
              "OpenSTA times the routed block with the parasitics that OpenROAD extracts (flow/sta.tcl), at both "
              "corners and at the shortest and the longest quarter of the working range. The table counts the "
              "violations of each kind.", "",
              "| corner | quarter | setup | max capacitance | max transition | zero PC slew |",
              "|---|---|---|---|---|---|"]
    for (corner, quarter), tally in counts.items():
        lines.append(f"| {corner} | {quarter:g} ns | " + " | ".join(str(tally[kind]) for kind in timing.COUNTED)
                     + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.block_report")
    parser.add_argument("--block", type=Path, required=True, help="the flow's run folder")
    parser.add_argument("--top", required=True)
    parser.add_argument("--run", required=True, help="the run that the report names")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        figures = read_figures(arguments.block / "figures.tsv")
        wire = read_wire_length(arguments.block / "wire_length.txt")
        violations = count_violations(arguments.block / "route_drc.rpt")
        counts = timing.read_counts(arguments.block / "timing_counts.tsv")
        rows = pin_access.read_report(arguments.block / "access_points.tsv")
        access = (len(pin_access.on_grid_counts(rows)), len(pin_access.misses(rows, pin_access.required_points())))
    except (BlockReportError, timing.TimingError, pin_access.PinAccessError) as error:
        print(f"block report: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(report(figures, wire, violations, access, counts, arguments.run, arguments.top))
    print(f"utilisation {percent(figures.share('netlist'))}, {violations} detailed-route violations")

    # the block must route clean (design review R13)
    if violations:
        print(f"block report: {violations} detailed-route violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
