import argparse
import sys
from dataclasses import dataclass

from ecrl import ROOT, dc, spice

DECK = ROOT / "benches" / "calibration" / "inverter.sp"
# the lesson's own condition, tt models at 1.8 V and ngspice's default of 27 C; the project's
# tt corner sits at 25 C, which moves VM by 0.6 mV and the current at 0.9 V by 1.6%
CONDITION = spice.Corner("lesson", "tt", 1.8, 27.0)
UNITS = {"V": 1.0, "mV": 1e3, "uA": 1e6, "pA": 1e12, "": 1.0}


class CalibrationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    label: str
    unit: str
    decimals: int
    lesson: str
    lesson_at: str = ""
    peak: bool = False
    derived: bool = False


LESSON = (
    Row("vm", "VM", "V", 4, "0.837"),
    Row("vil", "VIL", "V", 4, "0.703"),
    Row("vih", "VIH", "V", 4, "0.939"),
    Row("gain", "peak gain", "", 2, "-13.2", "0.813", peak=True),
    Row("irest", "rest current, input at 0 V", "pA", 2, "2.0"),
    Row("ifloat", "current, input at 0.9 V", "uA", 2, "19.2"),
    Row("vm1", "vm1, PMOS 1 um", "V", 7, "0.8370250"),
    Row("vm2", "vm2, PMOS 2 um", "V", 7, "0.8721794"),
    Row("vm3", "vm3, PMOS 3 um", "V", 7, "0.8931425"),
    Row("vm4", "vm4, both 2 um", "V", 7, "0.8176825"),
    Row("ipeak1", "ipeak1, PMOS 1 um", "uA", 5, "19.38638", "0.889", peak=True),
    Row("ipeak2", "ipeak2, PMOS 2 um", "uA", 5, "28.48677", "0.930", peak=True),
    Row("ipeak3", "ipeak3, PMOS 3 um", "uA", 5, "34.77532", "0.953", peak=True),
    Row("ipeak4", "ipeak4, both 2 um", "uA", 5, "40.78976", "0.869", peak=True),
    Row("drop", "VM drop, both widths doubled (vm1 - vm4)", "mV", 1, "19", derived=True),
    Row("ratio", "peak current ratio (ipeak4 / ipeak1)", "", 3, "2.10", derived=True),
)

MEASURED = tuple(row for row in LESSON if not row.derived)


@dataclass(frozen=True)
class Figure:
    value: float
    at: float | None = None


def deck(path=DECK):
    """the bench with the runner's header after its title line, as the dc bench places it"""
    try:
        return dc.deck(CONDITION, [], path)
    except dc.StudyError as error:
        raise CalibrationError(str(error)) from None


def parse(row, text):
    """one meas result, 'value' or 'value at= input' for a peak"""
    words = text.replace("at=", " at= ").split()
    value = spice.number(words[0]) if words else None
    if row.peak:
        at = spice.number(words[2]) if len(words) == 3 and words[1] == "at=" else None
        if value is None or at is None:
            raise CalibrationError(f"figure {row.name} reads '{text.strip()}', not a value and its input")
        return Figure(value, at)
    if value is None or len(words) != 1:
        raise CalibrationError(f"figure {row.name} reads '{text.strip()}', not a number")
    return Figure(value)


def read(text):
    """the measured figures from the deck's printed output, each exactly once"""
    wanted = {row.name: row for row in MEASURED}
    found = {}
    for line in text.splitlines():
        name, equals, rest = line.partition("=")
        name = name.strip().lower()
        if not equals or name not in wanted:
            continue
        if name in found:
            raise CalibrationError(f"figure {name} is printed twice")
        found[name] = parse(wanted[name], rest)

    missing = [name for name in wanted if name not in found]
    if missing:
        raise CalibrationError(f"no figure {', '.join(missing)} in the output")
    return found


def derived(figures):
    """the lesson's two comparisons of the doubled inverter with the first"""
    first, doubled = figures["ipeak1"].value, figures["ipeak4"].value
    if first <= 0:
        raise CalibrationError(f"ipeak1 reads {first:g} A, so the peak current ratio has no meaning")
    return {"drop": Figure(figures["vm1"].value - figures["vm4"].value),
            "ratio": Figure(doubled / first)}


def run(out):
    """the bench at the lesson's condition, in its own folder, and every figure of the table"""
    result = spice.run(deck(), out, expect=[row.name for row in MEASURED])
    log = result.folder / "ngspice.log"
    try:
        text = log.read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read {log}: {error.strerror}") from None
    figures = read(text)
    return figures | derived(figures)


def shown(value, unit, at=""):
    text = f"{value} {unit}".strip()
    return f"{text} at {at} V" if at else text


def table(figures):
    lines = [("figure", "this run", "lesson")]
    for row in LESSON:
        figure = figures[row.name]
        value = f"{figure.value * UNITS[row.unit]:.{row.decimals}f}"
        at = f"{figure.at:.3f}" if figure.at is not None else ""
        lines.append((row.label, shown(value, row.unit, at),
                      shown(row.lesson, row.unit, row.lesson_at)))
    widths = [max(len(line[column]) for line in lines) for column in range(2)]
    return "\n".join(f"{label:<{widths[0]}}  {run:<{widths[1]}}  {lesson}".rstrip()
                     for label, run, lesson in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.calibration",
                                     description=f"runs {DECK.relative_to(ROOT)} at the lesson's condition and sets each "
                                                 "figure beside the lesson's value")
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args(argv)

    try:
        figures = run(arguments.out)
    except (CalibrationError, spice.SimulationError) as error:
        print(f"ecrl.calibration: {error}", file=sys.stderr)
        return 1
    print(f"inverter calibration at tt, {CONDITION.vdd:g} V and {CONDITION.temp:g} C against the lesson "
          "\"From switch to device\"")
    print(table(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
