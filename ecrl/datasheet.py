import argparse
import csv
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from ecrl import ROOT, catalogue, dc, energy, liberty, spice, tap

FIRST_LINE = ".. written by ecrl/datasheet.py (make datasheet) from the runs named in it"
CELL = "ecrl_buf_1"
TAP = "ecrl_tap"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
BUILD = ROOT / "build"


class DatasheetError(RuntimeError):
    pass


def revision():
    """the commit the figures come from, marked when the tree held uncommitted changes"""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError("cannot read the commit from git") from None
    return found.stdout.strip()


def grid(headers, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(headers, widths)).rstrip(), rule]
    for line in rows:
        lines.append("  ".join(str(item).ljust(width) for item, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return lines


def section(title, mark="-"):
    return ["", title, mark * len(title), ""]


def ns(value):
    return f"{value * 1e9:.3f}"


def ps(value):
    return f"{value * 1e12:.1f}"


def load_json(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def working_range(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None


def tap_run(corner, folder):
    deck = (ROOT / "benches" / "tap.sp").read_text()
    title, _, rest = deck.partition("\n")
    text = title + "\n" + spice.header(corner, [BUILD / "extracted" / f"{TAP}.spice"]) + rest
    result = spice.run(text, folder)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set")
    found = dict(result.figures)
    found.update(tap.measure(tap.load(BUILD / "mag" / f"{TAP}.mag"), tap.kit(Path(root) / tap.TECH),
                             Path(folder) / "deck.sp"))
    return found


def fourphase_rows(path):
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    counts = {}
    for entry in csv.DictReader(lines, delimiter="\t"):
        key = (int(entry["quarter_ps"]), entry["point"])
        total, agree = counts.get(key, (0, 0))
        counts[key] = (total + 1, agree + (0 if entry["problem"] else 1))
    return counts


def build(out):
    commit = revision()
    corners = {name: spice.corner(name) for name in CORNERS}
    results = {name: load_json(BUILD / "lib" / "cells" / f"{CELL}__{name}.json") for name in CORNERS}
    span = working_range(BUILD / "working_range" / "working_range.toml")
    dcs, energies, taps = {}, {}, {}
    for name, corner in corners.items():
        dcs[name] = dc.run(name, BUILD / "datasheet" / "dc" / name, [CELL])
        energies[name], complaints = energy.run(name, BUILD / "datasheet" / "energy" / name)
        if complaints:
            raise DatasheetError(f"energy bench at {name}: {complaints[0]}")
        taps[name] = tap_run(corner, BUILD / "datasheet" / "tap" / name)

    text = [FIRST_LINE, "", "Datasheet of ecrl_buf_1 and ecrl_tap", "=" * 36, ""]
    text += [
        "ecrl_buf_1 is the drive 1 buffer of the library, X = A in dual rail. Its latch is a pair of",
        "cross-coupled pfet_01v8 devices fed from PC, and one nfet_01v8 in each pull-down network.",
        "ecrl_tap ties the n-well to VPWR and the substrate to VGND and has no logic. Every figure",
        f"below comes from the extracted netlists (signoff extract) of commit {commit}, with the",
        "combined sky130A models, in the run named beside it.",
    ]
    text += section("Runs")
    text += grid(["run", "command", "what it measures"], [
        ["range", "python3 -m ecrl.working_range", "residual and swing against the PC quarter"],
        ["characterisation", "python3 -m ecrl.characterise", "Liberty tables, one session per corner"],
        ["dc", "python3 -m ecrl.dc run", "benches/dc.sp, the DC study"],
        ["energy", "python3 -m ecrl.energy run", "benches/energy.sp, energy per cycle"],
        ["tap", "benches/tap.sp and ecrl/tap.py", "leakage and ties of ecrl_tap"],
        ["fourphase", "python3 -m ecrl.fourphase", "transistors against the Verilog model"],
    ])
    text += ["", f"All were run by `make datasheet` on commit {commit}."]

    text += section("Conditions")
    text += grid(["corner", "process", "vdd (V)", "temperature (C)"],
                 [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}"] for c in corners.values()])

    # working range
    text += section("Working range of PC")
    rows = []
    first = span["corner"][CORNERS[0]]
    for index, quarter in enumerate(first["quarter_ns"]):
        line = [f"{quarter:g}"]
        passed = True
        for name in CORNERS:
            entry = span["corner"][name]
            residual, swing = entry["residual_v"][index], entry["swing_v"][index]
            passed = passed and residual < entry["low_v"] and swing >= entry["high_v"]
            line += [f"{residual:.3f}", f"{swing:.3f}"]
        rows.append(line + ["in" if passed else "out"])
    low = {name: span["corner"][name]["low_v"] for name in CORNERS}
    high = {name: span["corner"][name]["high_v"] for name in CORNERS}
    text += [
        "The residual is the highest level of a recovered rail in the wait quarter, and the swing is",
        "the lowest level of the rising rail at the middle of the hold quarter, each the worse of",
        "toggling and repeating data, with 5 fF on each rail (run range). The stated low level is",
        f"{low[CORNERS[0]]:g} V at both corners, and the swing must reach {high[CORNERS[0]]:g} V at tt and "
        f"{high[CORNERS[1]]:g} V at ss.",
        "",
        f"**The working range is {span['range']['shortest_ns']:g} ns to {span['range']['longest_ns']:g} ns quarters.**",
        "",
    ]
    text += grid(["quarter (ns)", "tt residual (V)", "tt swing (V)", "ss residual (V)", "ss swing (V)", "range"],
                 rows)

    # dc study
    text += section("DC study")
    text += ["PC is held at vdd and vd = v(A) - v(A_N) is swept both ways at a common mode of vdd/2",
             "(run dc). The gain is a lower bound, since the curve jumps within one sweep step.", ""]
    keys = [("flip point, larger (V)", f"{CELL}_flip_v", "{:.4f}"),
            ("flip point, sweeping up (V)", f"{CELL}_a_flip_up_v", "{:.4f}"),
            ("flip point, sweeping down (V)", f"{CELL}_a_flip_down_v", "{:.4f}"),
            ("offset (V)", f"{CELL}_a_offset_v", "{:.4f}"),
            ("hysteresis (V)", f"{CELL}_a_hysteresis_v", "{:.4f}"),
            ("slope 1, upper side (V)", f"{CELL}_a_unity_up_v", "{:.4f}"),
            ("slope 1, lower side (V)", f"{CELL}_a_unity_down_v", "{:.4f}"),
            ("peak gain, at least", f"{CELL}_a_gain", "{:.0f}"),
            ("sweep step (mV)", f"{CELL}_a_gain_step_mv", "{:g}"),
            ("rest current, worst vector (nA)", f"{CELL}_rest_na", "{:.4f}"),
            ("crowbar current, worse branch (uA)", f"{CELL}_crowbar_ua", "{:.2f}")]
    text += grid(["figure", *CORNERS], [[label] + [form.format(dcs[name][key]) for name in CORNERS]
                                          for label, key, form in keys])

    # energy
    text += section("Energy")
    text += ["Energy drawn from PC per cycle with the data toggling every cycle, 5 ns quarters and 5 fF",
             "on each rail (run energy). The bench takes the larger of two cycles and checks it against",
             "ngspice's own integral over ten cycles and against the sum of the devices' dissipation.", ""]
    keys = [("energy per cycle (fJ)", f"{CELL}_energy_fj", "{:.2f}"),
            ("first and second cycle (fJ)", None, None),
            ("ten-cycle integral over ten (fJ)", f"{CELL}_energy_ten_fj", "{:.2f}"),
            ("devices' dissipation, first cycle (fJ)", f"{CELL}_dissipation_first_fj", "{:.2f}"),
            ("residual after recovery (V)", f"{CELL}_residual_first_v", "{:.3f}")]
    rows = []
    for label, key, form in keys:
        if key is None:
            rows.append([label] + [f"{energies[n][f'{CELL}_energy_first_fj']:.2f}, "
                                   f"{energies[n][f'{CELL}_energy_second_fj']:.2f}" for n in CORNERS])
        else:
            rows.append([label] + [form.format(energies[name][key]) for name in CORNERS])
    text += grid(["figure", *CORNERS], rows)

    # timing
    share = {key: round(value * 100) for key, value in liberty.THRESHOLDS.items()}
    text += section("Timing")
    text += [
        "The library files lib/ecrl__CORNER.lib hold these tables (run characterisation). PC and every",
        "input edge were straight ramps one quarter long, and the PC transition is "
        f"{liberty.SLEW_SHARE:g} times the quarter.",
        f"Delays are taken at {share['input_rise']}% of vdd on rising edges and {share['input_fall']}% "
        f"on falling ones, and slews between {share['slew_lower']}% and {share['slew_upper']}%, because a recovering",
        "rail stops at its residual. Every edge follows three cycles of data, and the worse of toggled",
        "and repeated data is taken.", ""]
    for name in CORNERS:
        result = results[name]
        text += [f"**{name}**, X (X_N within a few percent), delays and slews in ns:", ""]
        rows = []
        for position, quarter in enumerate(result["quarters"]):
            for column, load in enumerate(result["loads"]):
                arcs = result["arcs"]["X"]
                rows.append([f"{quarter * 1e9:g}", f"{load * 1e15:g}",
                             ns(arcs["cell_rise"][position][column]), ns(arcs["rise_transition"][position][column]),
                             ns(arcs["cell_fall"][position][column]), ns(arcs["fall_transition"][position][column]),
                             f"{(result['power']['X'][position][column] + load * result['vdd'] ** 2) * 1e15:.2f}"])
        text += grid(["quarter (ns)", "load (fF)", "rise delay", "rise slew", "fall delay", "fall slew",
                      "PC energy (fJ)"], rows)
        text += [""]
    text += ["Setup and hold of each input against the 50% point of the PC rise, in ns. A negative setup",
             "lets the input arrive after that point. The step is the search's last bracket.", ""]
    for name in CORNERS:
        result = results[name]
        rows = []
        for key in sorted(result["constraints"]):
            values = result["constraints"][key]
            steps = result["steps"][key]
            rows.append([key.replace(".", " ")] + [
                f"{ns(value)} ({'bound' if step is None else ps(step) + ' ps'})"
                for value, step in zip(values, steps)])
        text += [f"**{name}**:", ""]
        text += grid(["input, limit, edge", *[f"{q * 1e9:g} ns" for q in result["quarters"]]], rows)
        text += [""]
    text += ["Where every staggered copy of a search passed, the far end of the search bounds the limit",
             "from above and the table says bound.", ""]
    rows = []
    for label, key in (("A", "A"), ("A_N", "A_N"), ("PC", "PC")):
        rows.append([f"{label} capacitance (fF)"] + [f"{results[n]['capacitance'][key] * 1e15:.3f}" for n in CORNERS])
    for state, entry in results[CORNERS[0]]["leakage"].items():
        when = liberty.leakage_when(entry["state"], catalogue.cell(CELL))
        rows.append([f"leakage, {when} (pW)"] + [f"{results[n]['leakage'][state]['power'] * 1e12:.2f}"
                                                  for n in CORNERS])
    text += grid(["figure", *CORNERS], rows)
    text += ["", "The PC capacitance is the charge PC gives over its rise on toggling data, over vdd, less",
             "the load, so it includes the crowbar current of each evaluation. A PC driver supplies more:",
             "the charge below is what PC gives over its rise and the hold quarter on toggling data, with",
             "the load, in fC.", ""]
    rows = []
    for position, quarter in enumerate(results[CORNERS[0]]["quarters"]):
        for column, load in enumerate(results[CORNERS[0]]["loads"]):
            rows.append([f"{quarter * 1e9:g}", f"{load * 1e15:g}"]
                        + [f"{results[name]['charge'][position][column] * 1e15:.2f}" for name in CORNERS])
    text += grid(["quarter (ns)", "load (fF)", *CORNERS], rows)

    # four phases
    text += section("Four-phase operation")
    text += ["The extracted cell and its Verilog model run the same data through all four quarters, with",
             "null inputs in the hold quarter, at the longest and the shortest quarter of the working range",
             "(run fourphase). The end of the evaluate quarter is printed but not judged, since the",
             "specification asks for a valid level by the middle of the hold quarter.", ""]
    rows = []
    for name in CORNERS:
        counts = fourphase_rows(BUILD / "fourphase" / name / "samples.tsv")
        for (quarter, point), (total, agree) in sorted(counts.items(), key=lambda item: (-item[0][0], item[0][1])):
            rows.append([name, f"{quarter / 1000:g}", point.replace("_", " "), f"{agree} of {total}"])
    text += grid(["corner", "quarter (ns)", "point", "readings that agree"], rows)

    # tap
    text += section("ecrl_tap")
    text += ["The tap's bench (run tap) gives the leakage between the rails as extracted, which has no",
             "junction, and the reverse current of the drawn n-well junction with the kit's diode model.",
             "The tie resistances come from the layout's contacts and li1 and the kit's high resistance",
             "figures, because the extracted tap has no well or substrate node.", ""]
    keys = [("leakage as extracted (nA)", "ecrl_tap_leak_na", "{:.3g}"),
            ("n-well junction (nA)", "ecrl_tap_junction_na", "{:.3g}"),
            ("n-well tie (ohm)", "ecrl_tap_well_tie_ohm", "{:.1f}"),
            ("substrate tie (ohm)", "ecrl_tap_substrate_tie_ohm", "{:.1f}")]
    text += grid(["figure", *CORNERS], [[label] + [form.format(taps[name][key]) for name in CORNERS]
                                          for label, key, form in keys])
    Path(out).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.datasheet")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.out)
    except (DatasheetError, spice.SimulationError, dc.StudyError, energy.EnergyError, tap.TapError,
            KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
