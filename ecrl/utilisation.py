import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ecrl import block_report, pin_access, timing
from ecrl.block_report import BlockReportError, percent

STATUS = ("exit", "wall_ms", "limit_s", "threads", "cores")
TIMED_OUT = 124
ERROR_LINE = re.compile(r"^(\[ERROR [A-Z]+-[0-9]+\]|Error: |block: |Signal [0-9]+ received)")

def access_misses(path):
    """signal pins with fewer distinct on-grid access points than the rule table asks"""
    return len(pin_access.misses(pin_access.read_report(path), pin_access.required_points()))


def timing_totals(path):
    """each kind of timing violation summed over the corners and the quarters"""
    counts = timing.read_counts(path)
    return {kind: sum(tally[kind] for tally in counts.values()) for kind in timing.COUNTED}


# what a step that the flow finished reads from its run folder, each with the reader of its file
READINGS = {
    "figures": ("figures.tsv", block_report.read_figures),
    "wire": ("wire_length.txt", block_report.read_wire_length),
    "violations": ("route_drc.rpt", block_report.count_violations),
    "access": ("access_points.tsv", access_misses),
    "timing": ("timing_counts.tsv", timing_totals),
}
READ_ERRORS = (BlockReportError, pin_access.PinAccessError, timing.TimingError)


class UtilisationError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    stated: int
    status: dict
    readings: dict
    message: str | None

    @property
    def failed(self):
        return self.message is not None

    @property
    def problems(self):
        """what keeps a finished step from being clean, in words"""
        if self.failed:
            return [self.message]
        found = []
        totals = self.readings["timing"]
        counted = [(self.readings["violations"], "detailed-route violation", "detailed-route violations"),
                   (self.readings["access"], "pin short of access points", "pins short of access points"),
                   (totals["setup"], "setup violation", "setup violations"),
                   (totals["max_capacitance"] + totals["max_transition"], "load violation", "load violations"),
                   (totals["pc_slew"], "PC pin with zero slew", "PC pins with zero slew")]
        for count, one, more in counted:
            if count:
                found.append(f"{count} {one if count == 1 else more}")
        return found

    @property
    def clean(self):
        return not self.problems


def _core(readings):
    settings = readings["figures"].settings
    return f"{settings['core_width_um']:.2f} x {settings['core_height_um']:.2f} um, {int(settings['rows'])} rows"


# the table's figure columns, each from the readings of a finished step
COLUMNS = (
    ("utilisation of the netlist's cells", lambda readings: percent(readings["figures"].share("netlist"))),
    ("taps at the tap distance", lambda readings: percent(readings["figures"].share("tap"))),
    ("core", _core),
    ("detailed-route violations", lambda readings: str(readings["violations"])),
    ("pin-access misses", lambda readings: str(readings["access"])),
    ("setup violations", lambda readings: str(readings["timing"]["setup"])),
    ("load violations", lambda readings: str(readings["timing"]["max_capacitance"]
                                             + readings["timing"]["max_transition"])),
    ("wire length", lambda readings: f"{sum(readings['wire'].values()):.1f} um"),
)


def read_status(path):
    """exit code, wall time, time limit, threads and cores of one step, as the Makefile's recipe writes them"""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise UtilisationError(f"cannot read {path}: {error}") from error
    status = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("\t")
        if len(fields) != 2 or fields[0] not in STATUS or not fields[1].isdigit():
            raise UtilisationError(f"{path} line {number}: unread line {line!r}")
        if fields[0] in status:
            raise UtilisationError(f"{path} line {number}: {fields[0]} given twice")
        status[fields[0]] = int(fields[1])
    missing = [name for name in STATUS if name not in status]
    if missing:
        raise UtilisationError(f"{path} lacks {', '.join(missing)}")
    return status


def first_error(path):
    """the tool's first error line in a flow log, or None"""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise UtilisationError(f"cannot read {path}: {error}") from error
    for line in lines:
        if ERROR_LINE.match(line.strip()):
            return line.strip()
    return None


def read_step(folder, stated):
    folder = Path(folder)
    if not folder.is_dir():
        raise UtilisationError(f"no run folder {folder} for the step at {stated}%")
    status = read_status(folder / "status.tsv")
    error = first_error(folder / "flow.log")

    # failed step, kept as a result with the tool's message
    if status["exit"] == TIMED_OUT:
        return Step(stated, status, {}, f"time-out after {status['limit_s']} s")
    if status["exit"] != 0:
        if error is None:
            raise UtilisationError(f"{folder}: the flow exited {status['exit']} with no error line in flow.log")
        return Step(stated, status, {}, error)
    if error is not None:
        raise UtilisationError(f"{folder}: the flow exited 0 after the error line {error!r}")

    # finished step
    readings = {}
    for name, (file, reader) in READINGS.items():
        try:
            readings[name] = reader(folder / file)
        except READ_ERRORS as error:
            raise UtilisationError(f"{folder}: {error}") from error
    settings = readings["figures"].settings
    if settings["utilisation_stated"] != stated:
        raise UtilisationError(f"{folder}: figures.tsv states {settings['utilisation_stated']:g}%, "
                               f"not the step's {stated}%")
    if settings["threads"] != status["threads"]:
        raise UtilisationError(f"{folder}: the flow ran {settings['threads']:g} threads, "
                               f"not the {status['threads']} of status.tsv")
    return Step(stated, status, readings, None)


def read_study(study, steps):
    if len(set(steps)) != len(steps):
        raise UtilisationError(f"a step is given twice in {steps}")
    found = [read_step(Path(study) / str(stated), stated) for stated in steps]
    for name in ("threads", "cores"):
        values = {step.status[name] for step in found}
        if len(values) != 1:
            raise UtilisationError(f"the steps ran on different {name}: {sorted(values)}")
    return found


def highest_clean(steps):
    clean = [step for step in steps if step.clean]
    return max(clean, key=lambda step: step.stated) if clean else None


def result(step):
    return ", ".join(step.problems) if step.problems else "clean"


def row(step):
    # a failed step has no figures, and its wall time is the recipe's up to the failure
    if step.failed:
        cells = [""] * len(COLUMNS) + [f"{step.status['wall_ms'] / 1000:.1f} s to the failure"]
    else:
        cells = [column(step.readings) for _, column in COLUMNS]
        cells.append(f"{step.readings['figures'].settings['wall_s']:.1f} s")
    return "| " + " | ".join([f"{step.stated}%"] + cells + [result(step)]) + " |"


def report(steps, run, top):
    first = steps[0].status
    chosen = highest_clean(steps)
    heading = ["stated utilisation"] + [name for name, _ in COLUMNS] + ["flow wall time", "result"]
    lines = [f"Written by the utilisation study (python3 -m ecrl.utilisation) from the study run of {run}, "
             f"{first['cores']} cores, {first['threads']} threads a step.", "",
             "# Utilisation study", "",
             f"{top} is placed and routed by flow/block.tcl at each stated utilisation, every step in a run of its "
             "own. The utilisation is the area of the netlist's cells over the core area. Taps placed at the tap "
             "distance have their own column, and taps placed as filler are left out. A step is clean when detailed "
             "routing leaves no violation, every signal pin has two distinct on-grid access points and OpenSTA finds "
             "no setup, max-capacitance, max-transition or PC slew violation at either corner and either end of the "
             "working range (flow/sta.tcl). Load violations count max-capacitance and max-transition violations "
             "together over both corners and both quarters. When the flow stops, the row gives the tool's first error "
             "line and the wall time up to it.", "",
             "## Steps", "",
             "| " + " | ".join(heading) + " |",
             "|" + "---|" * len(heading)]
    lines += [row(step) for step in steps]
    lines.append("")
    if chosen is None:
        lines.append("No step is clean.")
    else:
        lines.append(f"The highest clean step is {chosen.stated}%.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.utilisation")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("report", help="write the study's report from its run folders")
    writer.add_argument("--study", type=Path, required=True, help="the folder that holds one run folder a step")
    writer.add_argument("--steps", type=int, nargs="+", required=True)
    writer.add_argument("--run", required=True, help="the run that the report names")
    writer.add_argument("--top", default="ecrl_adder4")
    writer.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    try:
        steps = read_study(arguments.study, arguments.steps)
    except UtilisationError as error:
        print(f"utilisation study: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(report(steps, arguments.run, arguments.top))
    for step in steps:
        print(f"step {step.stated}%: {result(step)}")

    chosen = highest_clean(steps)
    if chosen is None:
        print("utilisation study: no step is clean", file=sys.stderr)
        return 1
    print(f"highest clean step: {chosen.stated}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
