import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ecrl import ROOT, liberty

CONFIG = ROOT / "signoff" / "ecrl.toml"
RANGE = ROOT / "reports" / "working_range.toml"
SCRIPT = ROOT / "flow" / "sta.tcl"
TOP = "ecrl_adder4"
PHASES = 4
FIRST_LINE = "# written by flow/sta.tcl"
HEADER = "quarter_ns\tkind\tpin\tlimit\tvalue\tslack"
COUNTED = ("setup", "max_capacitance", "max_transition", "pc_slew")
FIGURES = {"setup": ("slack",), "max_capacitance": ("limit", "value", "slack"),
           "max_transition": ("limit", "value", "slack"), "input_load": ("value",), "driving_cell": ()}

# the second opinion agrees with OpenSTA within this slack and load; the wire delay of a stage
# is under 1 ps, and a zero PC slew moves the slack by over 50 ps at the shortest quarter
SLACK_TOLERANCE_NS = 0.005
LOAD_TOLERANCE = 0.01

# seconds for one corner's run, against a hang; a run takes under a second
STA_TIMEOUT_S = 300


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    quarter: float
    kind: str
    pin: str
    limit: float | None
    value: float | None
    slack: float | None


@dataclass(frozen=True)
class Point:
    cap: float | None
    slew: float | None
    delay: float | None
    time: float | None
    text: str


@dataclass(frozen=True)
class TimingPath:
    start: str
    end: str
    points: tuple

    def _find(self, pattern, part=None):
        points = self.arrival() if part == "arrival" else self.points
        found = [(point, match) for point in points if (match := re.fullmatch(pattern, point.text))]
        if not found:
            raise TimingError(f"path from {self.start} to {self.end} has no line '{pattern}'")
        return found

    def arrival(self):
        for index, point in enumerate(self.points):
            if point.text == "data arrival time":
                return self.points[:index]
        raise TimingError(f"path from {self.start} to {self.end} has no data arrival time")

    def clocks(self):
        """launch and capture clock names with their edge times"""
        found = self._find(r"clock (PC\d) \((rise|fall) edge\)")
        if len(found) != 2:
            raise TimingError(f"path from {self.start} to {self.end} names {len(found)} clock edges, not 2")
        return [(match.group(1), match.group(2), point.time) for point, match in found]

    def pins(self):
        """each pin of the arrival part as (edge, pin, cell, point)"""
        pins = []
        for point in self.arrival():
            match = re.fullmatch(r"([v^]) (\S+) \((\S+)\)", point.text)
            if match:
                pins.append((match.group(1), match.group(2), match.group(3), point))
        return pins

    def launch_slew(self):
        """slew at the launching instance's PC pin, None for a path from a port"""
        pins = self.pins()
        if not pins or pins[0][2] in ("in", "out"):
            return None
        edge, pin, cell, point = pins[0]
        if not pin.endswith("/PC") or point.slew is None:
            raise TimingError(f"path from {self.start} does not start at a PC pin with a slew")
        return point.slew

    def driver(self):
        edge, pin, cell, point = self.pins()[1]
        if point.cap is None or point.delay is None:
            raise TimingError(f"path from {self.start}: {pin} has no load or delay")
        return edge, pin, cell, point

    def sink(self):
        edge, pin, cell, point = self.pins()[-1]
        return edge, pin, cell

    def setup(self):
        found = self._find(r"library setup time")
        return -found[0][0].delay

    def slack(self):
        found = self._find(r"slack \((MET|VIOLATED)\)")
        return found[0][0].time


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise TimingError(f"{where}: '{text}' is not a number") from None


def read_rows(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    if lines[:2] != [FIRST_LINE, HEADER]:
        raise TimingError(f"{path.name} is not a report of flow/sta.tcl")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        where = f"{path.name} line {number}"
        fields = line.split("\t")
        if len(fields) != 6 or fields[1] not in FIGURES:
            raise TimingError(f"{where}: unread line {line!r}")
        quarter, kind, pin = _number(fields[0], where), fields[1], fields[2]
        figures = dict(zip(("limit", "value", "slack"), fields[3:]))
        for name, text in figures.items():
            if (name in FIGURES[kind]) != (text != ""):
                raise TimingError(f"{where}: {kind} row with {name} '{text}'")
        parsed = {name: (_number(text, where) if text else None) for name, text in figures.items()}
        if not pin:
            raise TimingError(f"{where}: row names no pin")
        rows.append(Row(quarter, kind, pin, **parsed))
    if not rows:
        raise TimingError(f"{path.name} holds no row")
    return rows


POINT = re.compile(r"^\s*((?:-?\d+\.\d+\s+)*-?\d+\.\d+)\s+([^\d\s-].*)$")
STATEMENTS = (r"Startpoint: (\S+) \(.*\)", r"Endpoint: (\S+) \(.*\)", r"Path Group: \S+", r"Path Type: max")
TEXTS = (r"clock PC\d \((rise|fall) edge\)", r"clock network delay \(ideal\)", r"clock reconvergence pessimism",
         r"[v^] (input|output) external delay", r"(input|output) external delay", r"[v^] \S+ \(\S+\)",
         r"data arrival time", r"data required time", r"library setup time", r"slack \((MET|VIOLATED)\)")


def read_paths(path):
    """the paths of report_checks -fields {cap slew}, each with its points by column"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    paths, start, end, points, columns = [], None, None, [], None

    def close():
        if start is not None:
            if not points:
                raise TimingError(f"{path.name}: path from {start} has no points")
            paths.append(TimingPath(start, end, tuple(points)))

    for number, line in enumerate(lines, start=1):
        where = f"{path.name} line {number}"
        text = line.strip()
        if not text or set(text) == {"-"}:
            continue
        if text.startswith("Startpoint:"):
            close()
            match = re.fullmatch(STATEMENTS[0], text)
            if not match:
                raise TimingError(f"{where}: unread line {line!r}")
            start, end, points = match.group(1), None, []
            continue
        if start is None:
            raise TimingError(f"{where}: line before the first path {line!r}")
        if text.startswith("Endpoint:"):
            match = re.fullmatch(STATEMENTS[1], text)
            if not match:
                raise TimingError(f"{where}: unread line {line!r}")
            end = match.group(1)
            continue
        if any(re.fullmatch(statement, text) for statement in STATEMENTS[2:]):
            continue
        if text.split() == ["Cap", "Slew", "Delay", "Time", "Description"]:
            columns = [line.index(name) + len(name) for name in ("Cap", "Slew", "Delay", "Time")]
            continue
        match = POINT.match(line)
        if not match or columns is None or not any(re.fullmatch(form, match.group(2)) for form in TEXTS):
            raise TimingError(f"{where}: unread line {line!r}")
        values = dict.fromkeys(("cap", "slew", "delay", "time"))
        for found in re.finditer(r"-?\d+\.\d+", line[:match.start(2)]):
            if found.end() not in columns:
                raise TimingError(f"{where}: a figure outside the report's columns in {line!r}")
            values[("cap", "slew", "delay", "time")[columns.index(found.end())]] = float(found.group())
        points.append(Point(text=match.group(2), **values))
    close()
    if not paths:
        raise TimingError(f"{path.name} holds no path")
    return paths


def counts(rows, paths_by_quarter, library):
    """violations of each kind at each quarter"""
    found = {}
    quarters = sorted({row.quarter for row in rows})
    for quarter in quarters:
        chosen = [row for row in rows if row.quarter == quarter]
        tally = Counter({kind: 0 for kind in COUNTED})
        for row in chosen:
            if row.kind in ("setup", "max_capacitance", "max_transition") and row.slack < 0:
                tally[row.kind] += 1
        drivers = [row.pin for row in chosen if row.kind == "driving_cell"]
        if len(drivers) != 1:
            raise TimingError(f"{quarter:g} ns: {len(drivers)} driving cells of the operands, not one")
        limit = max_capacitance(library, *drivers[0].split("/"))
        tally["max_capacitance"] += sum(row.value > limit for row in chosen if row.kind == "input_load")
        if quarter not in paths_by_quarter:
            raise TimingError(f"no path report at {quarter:g} ns")
        launched = {}
        for path in paths_by_quarter[quarter]:
            slew = path.launch_slew()
            if slew is not None:
                launched[path.start] = min(slew, launched.get(path.start, slew))
        instances = {row.pin.split("/")[0] for row in chosen if row.kind == "max_capacitance"}
        missing = sorted(instances - set(launched))
        if missing:
            raise TimingError(f"{quarter:g} ns: no path is launched by {', '.join(missing[:3])}")
        tally["pc_slew"] = sum(slew <= 0 for slew in launched.values())
        found[quarter] = dict(tally)
    return found


def cell_group(library, cell):
    return library.one("cell", cell)


def max_capacitance(library, cell, pin):
    group = cell_group(library, cell).one("pin", pin)
    try:
        return float(group.attributes["max_capacitance"])
    except (KeyError, ValueError):
        raise TimingError(f"{cell}/{pin} has no max_capacitance") from None


def template_index(library, name):
    template = library.one("lu_table_template", name)
    indices = []
    for key in ("index_1", "index_2"):
        if key in template.attributes:
            indices.append([float(value) for value in template.attributes[key][0].split(",")])
    return indices


def interpolate(points, values, x):
    """piecewise-linear, extended past the ends as OpenSTA extends a table"""
    if len(points) == 1:
        return values[0]
    index = 0
    while index < len(points) - 2 and x > points[index + 1]:
        index += 1
    x0, x1 = points[index], points[index + 1]
    return values[index] + (values[index + 1] - values[index]) * (x - x0) / (x1 - x0)


def lookup(library, table, slew, load=None):
    indices = template_index(library, table.arguments[0])
    rows = table.values()
    if len(indices) == 1:
        return interpolate(indices[0], rows[0], slew)
    by_slew = [interpolate(indices[1], row, load) for row in rows]
    return interpolate(indices[0], by_slew, slew)


def timing(library, cell, pin, timing_type):
    groups = [group for group in cell_group(library, cell).one("pin", pin).find("timing")
              if group.attributes.get("timing_type") == timing_type]
    if len(groups) != 1:
        raise TimingError(f"{cell}/{pin} has {len(groups)} {timing_type} arcs, not one")
    return groups[0]


def liberty_slack(path, library, quarter):
    """the slack of one stage-to-stage path from the Liberty tables, with the capture one quarter
    after the launch as the block's phases place it"""
    slew = liberty.SLEW_SHARE * quarter
    edge, pin, cell, point = path.driver()
    sink_edge, sink_pin, sink_cell = path.sink()
    if edge != "^" or sink_edge != "^":
        raise TimingError(f"path from {path.start}: the second opinion takes a rising stage-to-stage path")
    arc = timing(library, cell, pin.split("/")[-1], "rising_edge")
    delay = lookup(library, arc.one("cell_rise"), slew, point.cap)
    setup_arc = timing(library, sink_cell, sink_pin.split("/")[-1], "setup_rising")
    setup = lookup(library, setup_arc.one("rise_constraint"), slew)
    return quarter - delay - setup, delay, setup


def stage_path(paths):
    """the worst rising path between two instances"""
    chosen = []
    for path in paths:
        if path.launch_slew() is None or path.sink()[2] in ("in", "out"):
            continue
        if path.driver()[0] == "^" and path.sink()[0] == "^":
            chosen.append(path)
    if not chosen:
        raise TimingError("no rising path between two instances")
    return min(chosen, key=lambda path: (path.slack(), path.start, path.end))


def read_spef_load(path, driver, library):
    """the net that an instance pin drives, with its gate loads from the Liberty and its wire from
    the SPEF total, in pF"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF)\s*$", text, re.MULTILINE)
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)", text, re.MULTILINE | re.DOTALL)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", section.group(1), re.MULTILINE)) if section else {}
    if unit is None or not names:
        raise TimingError(f"{path.name} is not a SPEF with a name map and a capacitance unit")
    scale = float(unit.group(1)) * (1e-3 if unit.group(2) == "FF" else 1.0)
    instance, port = driver.rsplit("/", 1)
    keys = [key for key, name in names.items() if name == instance]
    if len(keys) != 1:
        raise TimingError(f"{path.name} maps {len(keys)} names to instance {instance}")

    # the one net whose connections hold the pin as an output
    found = [match for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)\s*\n(.*?)^\*END", text,
                                            re.MULTILINE | re.DOTALL)
             if re.search(rf"^\*I\s+{re.escape(keys[0])}:{re.escape(port)}\s+O\s", match.group(3), re.MULTILINE)]
    if len(found) != 1:
        raise TimingError(f"{path.name} has {len(found)} nets driven by {driver}")
    net = names.get(found[0].group(1), found[0].group(1))
    wire = float(found[0].group(2)) * scale
    gates = 0.0
    for pin, cell in re.findall(r"^\*I\s+\*\d+:(\S+)\s+I\s+.*\*D\s+(\S+)\s*$", found[0].group(3), re.MULTILINE):
        try:
            gates += float(cell_group(library, cell).one("pin", pin).attributes["capacitance"])
        except (KeyError, ValueError, liberty.LibertyError):
            raise TimingError(f"{cell}/{pin} has no capacitance in the Liberty") from None
    return net, gates, wire


def corners(config=CONFIG):
    try:
        names = [corner["name"] for corner in tomllib.loads(Path(config).read_text())["corner"]]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"cannot read the corners of {config}: {error}") from None
    if not names:
        raise TimingError(f"{config} names no corner")
    return names


def quarters(path=RANGE):
    try:
        found = tomllib.loads(Path(path).read_text())["range"]
        shortest, longest = float(found["shortest_ns"]), float(found["longest_ns"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise TimingError(f"cannot read the working range from {path}: {error}") from None
    if not 0 < shortest < longest:
        raise TimingError(f"{path} gives a working range of {shortest:g} to {longest:g} ns")
    return shortest, longest


def run(block, corner, liberty_path, chosen_quarters, top=TOP, script=SCRIPT):
    sta = shutil.which("sta")
    if sta is None:
        raise TimingError("OpenSTA (sta) is not on PATH")
    environment = dict(os.environ, BLOCK_DIR=str(block), TOP=top, LIBERTY=str(liberty_path), CORNER=corner,
                       QUARTERS=" ".join(f"{quarter:g}" for quarter in chosen_quarters))
    try:
        done = subprocess.run([sta, "-no_init", "-exit", str(script)], env=environment, capture_output=True,
                              text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise TimingError(f"sta at {corner} ran past {STA_TIMEOUT_S} s") from None
    (Path(block) / f"sta_{corner}.log").write_text(done.stdout + done.stderr)
    said = [line for line in (done.stdout + done.stderr).splitlines()
            if re.match(r"(Error|Warning)\b|sta:", line)]
    if done.returncode != 0 or said:
        raise TimingError(f"sta at {corner} exited {done.returncode}: {said[0] if said else 'no message'}")


def check(block, library_dir, chosen_corners, chosen_quarters, top=TOP):
    """violation counts of every corner and quarter, and the lines of the two second opinions"""
    results, lines, failures = {}, [], []
    for corner in chosen_corners:
        library = liberty.load(Path(library_dir) / f"ecrl__{corner}.lib")
        rows = read_rows(Path(block) / f"timing_{corner}.tsv")
        paths = {quarter: read_paths(Path(block) / f"paths_{corner}_{quarter:g}.rpt") for quarter in chosen_quarters}
        if sorted({row.quarter for row in rows}) != sorted(chosen_quarters):
            raise TimingError(f"timing_{corner}.tsv holds other quarters than {chosen_quarters}")
        results[corner] = counts(rows, paths, library)
        if corner != chosen_corners[0]:
            continue

        # second opinions at the first corner and the shortest quarter
        quarter = min(chosen_quarters)
        path = stage_path(paths[quarter])
        expected, delay, setup = liberty_slack(path, library, quarter)
        reported = path.slack()
        line = (f"{path.start} to {path.end} at {corner} and {quarter:g} ns: OpenSTA {reported:.4f} ns, "
                f"Liberty tables {expected:.4f} ns (delay {delay:.4f} ns, setup {setup:.4f} ns)")
        lines.append(f"slack {line}")
        if abs(reported - expected) > SLACK_TOLERANCE_NS:
            failures.append(f"second opinion: slack differs by {reported - expected:+.4f} ns, {line}")
        edge, pin, cell, point = path.driver()
        net_rows = [row for row in rows if row.quarter == quarter and row.kind == "max_capacitance"
                    and row.pin == pin]
        if len(net_rows) != 1:
            raise TimingError(f"no load row for {pin}")
        net, gates, wire = read_spef_load(Path(block) / f"{top}.spef", pin, library)
        load = f"{net} at {corner}: OpenSTA {net_rows[0].value * 1e3:.3f} fF, gates {gates * 1e3:.3f} fF and wire " \
               f"{wire * 1e3:.3f} fF from the Liberty and the SPEF"
        lines.append(f"load {load}")
        if abs(gates + wire - net_rows[0].value) > LOAD_TOLERANCE * net_rows[0].value:
            failures.append(f"second opinion: load differs, {load}")
    return results, lines, failures


def write_counts(results, path):
    lines = ["corner\tquarter_ns\t" + "\t".join(COUNTED)]
    for corner, by_quarter in results.items():
        for quarter, tally in sorted(by_quarter.items()):
            lines.append(f"{corner}\t{quarter:g}\t" + "\t".join(str(tally[kind]) for kind in COUNTED))
    Path(path).write_text("\n".join(lines) + "\n")


def read_counts(path):
    """the violation counts that write_counts left, by corner and quarter"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TimingError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != "corner\tquarter_ns\t" + "\t".join(COUNTED):
        raise TimingError(f"{path.name} is not a table of timing counts")
    found = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 2 + len(COUNTED) or not all(field.isdigit() for field in fields[2:]):
            raise TimingError(f"{path.name} line {number}: unread line {line!r}")
        key = (fields[0], _number(fields[1], f"{path.name} line {number}"))
        if key in found:
            raise TimingError(f"{path.name} line {number}: {fields[0]} at {fields[1]} ns given twice")
        found[key] = dict(zip(COUNTED, (int(field) for field in fields[2:])))
    if not found:
        raise TimingError(f"{path.name} holds no count")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.timing")
    parser.add_argument("--block", type=Path, required=True, help="the flow's run folder")
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--library", type=Path, default=ROOT / "lib", help="folder of the Liberty files")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--range", type=Path, default=RANGE)
    arguments = parser.parse_args(argv)
    try:
        chosen_corners = corners(arguments.config)
        chosen_quarters = quarters(arguments.range)
        for corner in chosen_corners:
            run(arguments.block, corner, arguments.library / f"ecrl__{corner}.lib", chosen_quarters, arguments.top)
        results, lines, failures = check(arguments.block, arguments.library, chosen_corners, chosen_quarters,
                                         arguments.top)
    except (TimingError, liberty.LibertyError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    write_counts(results, arguments.block / "timing_counts.tsv")

    for corner, by_quarter in results.items():
        for quarter, tally in sorted(by_quarter.items()):
            print(f"{corner} {quarter:g} ns: " + ", ".join(f"{tally[kind]} {kind}" for kind in COUNTED))
    for line in lines:
        print(line)
    for line in failures:
        print(f"timing: {line}", file=sys.stderr)
    violations = sum(sum(tally.values()) for by_quarter in results.values() for tally in by_quarter.values())
    if violations:
        print(f"timing: {violations} violations", file=sys.stderr)
    return 1 if violations or failures else 0


if __name__ == "__main__":
    sys.exit(main())
