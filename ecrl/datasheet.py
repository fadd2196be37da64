import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from ecrl import ROOT, catalogue, dc, energy, layout, liberty, rules, sizes, spice, tap

FIRST_LINE = ".. written by ecrl/datasheet.py (make datasheet) from the runs named in it"
TAP = "ecrl_tap"

# the energy deck integrates the input power of this cell's inputs alone, so its dissipation
# balance is run for this cell and the other cells show the PC figures only
BALANCED = "ecrl_buf_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
BUILD = ROOT / "build"

# the high-speed standard cells of the kit, whose platform library states their areas
HIGH_SPEED = Path("platforms") / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"
HIGH_SPEED_CELLS = {"A": "buf", "A & B": "and2", "(A1 & A2) | B1": "a21o"}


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


def logic_cells():
    found = [name for name, cell in catalogue.CELLS.items() if cell.is_logic]
    if not found:
        raise DatasheetError("the catalogue holds no logic cell")
    return found


def working_range(path, cells):
    """the study's report, which must cover every logic cell of the catalogue"""
    try:
        span = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    covered = span.get("cells")
    if not isinstance(covered, list) or sorted(covered) != sorted(cells):
        raise DatasheetError(f"{path} covers {covered!r}, and the catalogue's logic cells are "
                             f"{', '.join(cells)}")
    return span


def energy_run(corner, folder, cells):
    """the energy deck once with every cell's netlist, the dissipation balance on BALANCED"""
    netlists = [BUILD / "extracted" / f"{cell}.spice" for cell in cells]
    if BALANCED not in cells:
        raise DatasheetError(f"{BALANCED}, whose inputs the energy deck integrates, is not a logic cell")
    try:
        deck = energy.DECK.read_text()
        reference = netlists[cells.index(BALANCED)].read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {error.filename}: {error.strerror}") from None
    saves, control = energy.dissipation(deck, reference, BALANCED)
    composed = energy.compose(deck, spice.header(spice.corner(corner), netlists), saves, control)
    found, complaints = energy.bench(composed, folder, BALANCED, devices=True)
    for cell in cells:
        for copy in energy.copies(cell):
            if f"{copy}_energy_fj" not in found or f"{copy}_energy_ten_fj" not in found:
                raise DatasheetError(f"the energy deck at {corner} gives no waveform of {copy}")
    return found, complaints


def high_speed_area(text, name, path):
    """a cell's area as the platform library states it"""
    head = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text)
    if not head:
        raise DatasheetError(f"{path} holds no cell {name}")
    following = re.compile(r"\bcell\s*\(").search(text, head.end())
    body = text[head.end():following.start() if following else len(text)]
    found = re.search(r"\barea\s*:\s*([0-9.eE+-]+)\s*;", body)
    if not found:
        raise DatasheetError(f"{path}: cell {name} states no area")
    return float(found.group(1))


def high_speed(cells):
    """the high-speed cell of each logic cell's function and drive, and its area in um2"""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise DatasheetError("FLOW_HOME is not set, so the sky130hs platform cannot be found")
    path = Path(home) / HIGH_SPEED
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for cell in cells:
        entry = catalogue.cell(cell)
        if entry.function not in HIGH_SPEED_CELLS:
            raise DatasheetError(f"{cell}: no high-speed cell is named for X = {entry.function}")
        name = f"sky130_fd_sc_hs__{HIGH_SPEED_CELLS[entry.function]}_{catalogue.drive(cell)}"
        found[cell] = (name, high_speed_area(text, name, path))
    return found, path


def sweep_label(cell, pair, label):
    """a dc sweep or energy copy in words: the pair and the other pairs' values"""
    others = [other for other in dc.pairs(cell) if other != pair]
    held = ", ".join(f"{other.upper()} = {bit}" for other, bit in zip(others, label))
    return pair.upper() + (f" ({held})" if held else "")


def vector_label(cell, one, zero):
    """an energy copy in words: its pairs and the two vectors it alternates"""
    return f"{' '.join(pair.upper() for pair in dc.pairs(cell))} = {one}, {zero}"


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


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def spread(result):
    """the largest difference between the X and X_N delays, as a share of X's"""
    arcs = result["arcs"]
    return max(abs(other - own) / own
               for table in ("cell_rise", "cell_fall")
               for own_row, other_row in zip(arcs["X"][table], arcs["X_N"][table])
               for own, other in zip(own_row, other_row))


def range_section(span, cells):
    corner = {name: span["corner"][name] for name in CORNERS}
    quarters = corner[CORNERS[0]]["quarter_ns"]
    shortest, longest = span["range"]["shortest_ns"], span["range"]["longest_ns"]
    low = {name: corner[name]["low_v"] for name in CORNERS}
    high = {name: corner[name]["high_v"] for name in CORNERS}

    def passes(residual, swing, name):
        return residual < low[name] and swing >= high[name]

    rows = []
    for index, quarter in enumerate(quarters):
        line = [f"{quarter:g}"]
        passed = True
        for name in CORNERS:
            residual, swing = corner[name]["residual_v"][index], corner[name]["swing_v"][index]
            passed = passed and passes(residual, swing, name)
            line += [f"{residual:.3f}", f"{swing:.3f}"]
        rows.append(line + ["in" if passed else "out"])

    text = section("Working range of PC")
    text += [
        "The residual is the highest level of a recovered rail in the wait quarter, and the swing is",
        "the lowest level of the rising rail at the middle of the hold quarter, each the worse of",
        f"toggling and repeating data, with {catalogue.LOAD_PER_DRIVE * 1e15:g} fF times the drive on each rail. "
        f"The study runs {listed(cells)}",
        "at both corners and takes the worst cell at each quarter (run range). The stated low level is",
        f"{low[CORNERS[0]]:g} V at both corners, and the swing must reach {high[CORNERS[0]]:g} V at tt and "
        f"{high[CORNERS[1]]:g} V at ss.",
        "",
        f"**The working range is {shortest:g} ns to {longest:g} ns quarters.**",
        "",
    ]
    text += grid(["quarter (ns)", "tt residual (V)", "tt swing (V)", "ss residual (V)", "ss swing (V)", "range"],
                 rows)

    # each cell at the ends of the range and at the studied quarters just outside them
    ends = [quarters.index(shortest), quarters.index(longest)]
    shown = sorted({index for index in (ends[0] - 1, ends[0], ends[1], ends[1] + 1) if 0 <= index < len(quarters)})
    rows = []
    failing = {}
    for cell in cells:
        for index in shown:
            line = [cell, f"{quarters[index]:g}"]
            passed = True
            for name in CORNERS:
                entry = span["cell"][cell][name]
                residual, swing = entry["residual_v"][index], entry["swing_v"][index]
                if not passes(residual, swing, name):
                    passed = False
                    failing.setdefault(quarters[index], []).append(f"{cell} at {name}")
                line += [f"{residual:.3f}", f"{swing:.3f}"]
            rows.append(line + ["in" if passed else "out"])
    text += ["", "Each cell at the ends of the range and at the studied quarters just outside them:", ""]
    text += grid(["cell", "quarter (ns)", "tt residual (V)", "tt swing (V)", "ss residual (V)", "ss swing (V)",
                  "range"], rows)

    # the cells that set each end
    text += [""]
    for index, label in ((ends[0] - 1, "shortest"), (ends[1] + 1, "longest")):
        if 0 <= index < len(quarters):
            text.append(f"At {quarters[index]:g} ns, next to the {label} end, "
                        f"{listed(failing.get(quarters[index], ['no cell']))} fail.")
        else:
            text.append(f"The {label} end is the {label} quarter studied.")
    text += ["The worst figures at each end of the range come from these cells:", ""]
    rows = []
    for index in ends:
        for name in CORNERS:
            rows.append([f"{quarters[index]:g}", name,
                         f"{corner[name]['residual_v'][index]:.3f}", " ".join(corner[name]["residual_cells"][index]),
                         f"{corner[name]['swing_v'][index]:.3f}", " ".join(corner[name]["swing_cells"][index])])
    text += grid(["quarter (ns)", "corner", "residual (V)", "set by", "swing (V)", "set by"], rows)
    return text


def build(out):
    commit = revision()
    cells = logic_cells()
    corners = {name: spice.corner(name) for name in CORNERS}
    results = {(cell, name): load_json(BUILD / "lib" / "cells" / f"{cell}__{name}.json")
               for cell in cells for name in CORNERS}
    areas, high_speed_path = high_speed(cells)
    span = working_range(BUILD / "working_range" / "working_range.toml", cells)
    dcs, energies, taps = {}, {}, {}
    for name, corner in corners.items():
        dcs[name] = dc.run(name, BUILD / "datasheet" / "dc" / name, cells)
        energies[name], complaints = energy_run(name, BUILD / "datasheet" / "energy" / name, cells)
        if complaints:
            raise DatasheetError(f"energy bench at {name}: {complaints[0]}")
        taps[name] = tap_run(corner, BUILD / "datasheet" / "tap" / name)
    fourphases = {(cell, name): fourphase_rows(BUILD / "fourphase" / cell / name / "samples.tsv")
                  for cell in cells for name in CORNERS}

    title = f"Datasheet of {listed(cells + [TAP])}"
    text = [FIRST_LINE, "", title, "=" * len(title), ""]
    text += [
        f"The logic cells are {listed(cells)}. Each is a dual-rail gate built from a pair of",
        "cross-coupled pfet_01v8 devices fed from PC and an nfet pull-down network on each output rail.",
        "ecrl_tap ties the n-well to VPWR and the substrate to VGND and has no logic. Every figure below",
        f"comes from the extracted netlists (signoff extract) of commit {commit}, with the combined",
        "sky130A models, in the run named beside it.",
    ]

    # cells
    table = rules.load()
    text += section("Cells")
    rows = []
    for cell in cells:
        entry = catalogue.cell(cell)
        devices = sizes.of(cell)
        load = catalogue.LOAD_PER_DRIVE * catalogue.drive(cell) * 1e15
        other, other_area = areas[cell]
        rows.append([cell, f"X = {entry.function}", f"{catalogue.drive(cell)}", f"{load:g}", str(devices["latch"]),
                     f"{devices['pull_x_n']}, {devices['pull_x']}", f"{layout.sites(entry.name)}", f"{liberty.area(entry):.4f}",
                     other, f"{other_area:.4f}"])
    tap_cell = catalogue.cell(TAP)
    rows.append([TAP, "well ties", "-", "-", "-", "-", f"{tap_cell.sites}", f"{liberty.area(tap_cell):.4f}", "-", "-"])
    text += grid(["cell", "function", "drive", "load (fF)", "latch pfets", "pull-downs (X_N, X)", "sites",
                  "area (um2)", "high-speed cell", "its area (um2)"], rows)
    text += ["",
             f"A site is {table.site_width:g} um by {table.row_height:g} um (rules/ecrl_sky130.toml), and the "
             "area is the sites times the",
             "site, as the Liberty files and the LEF abstracts state it. The widths are those of cells/sizes.toml,",
             "each device as equal fingers with L = 0.15 um. The load is max_capacitance, the load for which",
             "the working range holds. Beside each cell stands the high-speed standard cell of the kit with",
             "the same function and drive, single-rail and static, with its area as its library states it",
             "(run hs)."]

    text += section("Runs")
    text += grid(["run", "command", "what it measures"], [
        ["range", "python3 -m ecrl.working_range", "residual and swing against the PC quarter"],
        ["characterisation", "python3 -m ecrl.characterise", "Liberty tables, one session per cell and corner"],
        ["dc", "python3 -m ecrl.dc run", "benches/dc.sp, the DC study"],
        ["energy", "benches/energy.sp and ecrl/energy.py", "energy per cycle, every logic cell in one run"],
        ["tap", "benches/tap.sp and ecrl/tap.py", "leakage and ties of ecrl_tap"],
        ["fourphase", "python3 -m ecrl.fourphase", "transistors against the Verilog model, per cell and corner"],
        ["hs", f"$FLOW_HOME/{HIGH_SPEED}", "areas of the high-speed cells, as the platform library states them"],
    ])
    text += ["", f"All were run by `make datasheet` on commit {commit}."]

    text += section("Conditions")
    text += grid(["corner", "process", "vdd (V)", "temperature (C)"],
                 [[c.name, c.process, f"{c.vdd:g}", f"{c.temp:g}"] for c in corners.values()])

    text += range_section(span, cells)

    # dc study
    text += section("DC study")
    text += ["PC is held at vdd and the differential input of one pair, vd = v(A) - v(A_N) for pair A, is",
             "swept both ways at a common mode of vdd/2 (run dc). The other pairs of a gate sit at every",
             "vector under which X follows the swept pair, and the worst is taken. Each sweep steps 20 mV",
             "from rail to rail and 2 mV within 40 mV of its jump, so the gain is a lower bound quoted with",
             "the 2 mV step. Rest current is the worst valid vector at the rails, and crowbar current the",
             "worse branch with every input at vdd/2.", ""]
    rows = []
    for cell in cells:
        rows.append([cell] + [form.format(dcs[name][f"{cell}_{key}"]) for name in CORNERS
                              for key, form in (("flip_v", "{:.4f}"), ("rest_na", "{:.4f}"), ("crowbar_ua", "{:.2f}"))])
    text += grid(["cell", "tt flip (V)", "tt rest (nA)", "tt crowbar (uA)", "ss flip (V)", "ss rest (nA)",
                  "ss crowbar (uA)"], rows)
    text += ["", "Each sweep, with its flip points both ways, the points where the slope is 1, and the peak",
             "gain, at tt and then ss:", ""]
    rows = []
    for cell in cells:
        for pair, labels in dc.steering(cell).items():
            for label in labels:
                stem = dc.stem(cell, pair, label)
                line = [cell, sweep_label(cell, pair, label)]
                for name in CORNERS:
                    found = dcs[name]
                    line += [f"{found[stem + '_flip_up_v']:.4f}", f"{found[stem + '_flip_down_v']:.4f}",
                             f"{found[stem + '_unity_up_v']:.3f}", f"{found[stem + '_unity_down_v']:.3f}",
                             f"{found[stem + '_gain']:.0f}"]
                rows.append(line)
    text += grid(["cell", "pair (others)", "tt up (V)", "tt down (V)", "tt slope 1 up (V)", "tt slope 1 down (V)",
                  "tt gain", "ss up (V)", "ss down (V)", "ss slope 1 up (V)", "ss slope 1 down (V)", "ss gain"], rows)
    text += [""]

    # energy
    text += section("Energy")
    text += ["Energy drawn from PC per cycle with the data toggling every cycle, 5 ns quarters and "
             f"{catalogue.LOAD_PER_DRIVE * 1e15:g} fF",
             "times the drive on each rail (run energy). A gate alternates, one each cycle, every two valid",
             "vectors on which X differs, and its figure is the worst copy. Each copy's figure is",
             "the larger of two consecutive cycles, whose mean is checked against ngspice's own integral",
             f"over ten cycles. The deck integrates the power of {BALANCED}'s inputs only, so the balance",
             f"against the sum of the devices' dissipation is shown for {BALANCED} alone.", ""]
    rows = []
    for cell in cells:
        for copy in energy.copies(cell):
            label = "A" if copy == cell else vector_label(cell, *copy[len(cell) + 1:].split("_"))
            line = [cell, label]
            for name in CORNERS:
                found = energies[name]
                line += [f"{found[copy + '_energy_fj']:.2f}",
                         f"{found[copy + '_energy_first_fj']:.2f}, {found[copy + '_energy_second_fj']:.2f}",
                         f"{found[copy + '_energy_ten_fj']:.2f}",
                         f"{max(found[copy + '_residual_first_v'], found[copy + '_residual_second_v']):.3f}"]
            rows.append(line)
    text += grid(["cell", "vectors", "tt (fJ)", "tt cycles (fJ)", "tt ten (fJ)", "tt residual (V)",
                  "ss (fJ)", "ss cycles (fJ)", "ss ten (fJ)", "ss residual (V)"], rows)
    text += ["", "Each cell's figure, the worst copy:", ""]
    text += grid(["cell", *[f"{name} (fJ)" for name in CORNERS]],
                 [[cell] + [f"{energies[name][cell + '_energy_fj']:.2f}" for name in CORNERS] for cell in cells])
    text += ["", f"The devices of {BALANCED} dissipate "
             + " and ".join(f"{energies[name][BALANCED + '_dissipation_first_fj']:.2f} fJ at {name}" for name in CORNERS)
             + " in the first measured cycle.", ""]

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
        "and repeated data is taken. Each table gives X, and the heading gives the largest difference",
        "of the X_N delays from X's.", ""]
    for cell in cells:
        entry = catalogue.cell(cell)
        for name in CORNERS:
            result = results[(cell, name)]
            text += [f"**{cell}, {name}**, X (X_N delays within {spread(result):.1%}), delays and slews in ns:", ""]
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
                 "lets the input arrive after that point. The step is the search's last bracket, and where every",
                 "staggered copy of a search passed, the far end of the search bounds the limit from above and",
                 "the table says bound.", ""] if cell == cells[0] else []
        for name in CORNERS:
            result = results[(cell, name)]
            rows = []
            for key in sorted(result["constraints"]):
                values = result["constraints"][key]
                steps = result["steps"][key]
                rows.append([key.replace(".", " ")] + [
                    f"{ns(value)} ({'bound' if step is None else ps(step) + ' ps'})"
                    for value, step in zip(values, steps)])
            text += [f"**{cell}, {name}**, setup and hold:", ""]
            text += grid(["input, limit, edge", *[f"{q * 1e9:g} ns" for q in result["quarters"]]], rows)
            text += [""]
        rows = []
        for pin in entry.inputs + ("PC",):
            rows.append([f"{pin} capacitance (fF)"] + [f"{results[(cell, n)]['capacitance'][pin] * 1e15:.3f}"
                                                       for n in CORNERS])
        for state, leak in results[(cell, CORNERS[0])]["leakage"].items():
            when = liberty.leakage_when(leak["state"], entry)
            rows.append([f"leakage, {when} (pW)"] + [f"{results[(cell, n)]['leakage'][state]['power'] * 1e12:.2f}"
                                                      for n in CORNERS])
        text += [f"**{cell}**, pins and leakage:", ""]
        text += grid(["figure", *CORNERS], rows)
        text += [""]
    text += ["The PC capacitance is the charge PC gives over its rise on toggling data, over vdd, less",
             "the load, so it includes the crowbar current of each evaluation. A PC driver supplies more:",
             "the charge below is what PC gives over its rise and the hold quarter on toggling data, with",
             "the load, in fC.", ""]
    for cell in cells:
        first = results[(cell, CORNERS[0])]
        rows = []
        for position, quarter in enumerate(first["quarters"]):
            for column, load in enumerate(first["loads"]):
                rows.append([f"{quarter * 1e9:g}", f"{load * 1e15:g}"]
                            + [f"{results[(cell, name)]['charge'][position][column] * 1e15:.2f}" for name in CORNERS])
        text += [f"**{cell}**, PC charge:", ""]
        text += grid(["quarter (ns)", "load (fF)", *CORNERS], rows)
        text += [""]

    # four phases
    text += section("Four-phase operation")
    text += ["Each extracted cell and its Verilog model run the same data through all four quarters, with",
             "every valid input vector and null inputs in the hold quarter, at the longest and the shortest",
             "quarter of the working range (run fourphase). The end of the evaluate quarter is printed but",
             "not judged, since the specification asks for a valid level by the middle of the hold quarter.", ""]
    rows = []
    for cell in cells:
        for name in CORNERS:
            counts = fourphases[(cell, name)]
            for (quarter, point), (total, agree) in sorted(counts.items(),
                                                           key=lambda item: (-item[0][0], item[0][1])):
                rows.append([cell, name, f"{quarter / 1000:g}", point.replace("_", " "), f"{agree} of {total}"])
    text += grid(["cell", "corner", "quarter (ns)", "point", "readings that agree"], rows)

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

    # one blank line between blocks
    kept = [line for index, line in enumerate(text) if line or index == 0 or text[index - 1]]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(kept) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.datasheet")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.out)
    except (DatasheetError, spice.SimulationError, dc.StudyError, energy.EnergyError, tap.TapError,
            sizes.SizeError, rules.RuleError, KeyError, IndexError, TypeError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
