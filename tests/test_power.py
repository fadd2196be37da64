import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ecrl import catalogue

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "power.tcl"
RUNS = ROOT / "build" / "power"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
CELLS = [name for name, each in catalogue.CELLS.items() if each.is_logic]
OUTPUTS = ("X", "X_N")

# the library holds the buffers alone until the characterisation handles several pairs

# At the table's own quarters the characterised table lies within 0.7% of the energy bench at
# 3.16 ns and 0.9 to 3.6% under it at 20 ns, for both cells at both corners (benches/energy.sp run
# at those quarters on the library of commit d8595b1). The 5 ns point lies a ninth of the way along
# the slew index, where the straight line between those deviations is at most 0.7% under the bench,
# so 2% either side covers the two measurements.
AGREEMENT = 0.02

# OpenSTA's arithmetic is repeated here, so only leakage and six printed digits separate the two
ARITHMETIC = 0.002

GUARD = 300

# a halved internal_power moves the total by half the internal figure, which at 5 fF and ss lies
# near zero for ecrl_ao21_1, since the cell draws about the load's C vdd squared there
HALVED_MISSES = {
    ("ss_100C_1v60", "ecrl_ao21_1"): "listed miss: the internal_power at 5 fF is -0.61 fJ, so halving it "
                                      "moves OpenSTA's figure by 0.30 fJ, to 12.498 fJ inside the window of "
                                      "12.001 to 12.940 fJ",
}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ACTIVITY = re.compile(r"^activity\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
COMPLAINT = re.compile(r"\b(error|warning)\b", re.IGNORECASE)
PIN = re.compile(r"\bpin\s*\(\s*(\w+)\s*\)\s*\{")
NUMBER = r"[-+0-9.eE]+"


class PowerError(RuntimeError):
    pass


def load_pf(cell):
    """the energy bench's load on each rail, 5 fF times the drive"""
    return catalogue.LOAD_PER_DRIVE * catalogue.drive(cell) * 1e12


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise PowerError(f"{what} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise PowerError(f"{what} reads '{text}'")
    return value


def report(text):
    """the script's figures, the activity of each pin and the total power in watts"""
    figures, activities, total = {}, {}, None
    for line in text.splitlines():
        if match := FIGURE.match(line):
            figures[match.group(1)] = number(match.group(2), match.group(1))
        elif match := ACTIVITY.match(line):
            activities[match.group(1)] = number(match.group(2), f"activity of {match.group(1)}")
        elif match := TOTAL.match(line):
            total = number(match.group(4), "total power")
    for name in ("period_ns", "transition_ns", "load_pf"):
        if name not in figures:
            raise PowerError(f"no {name} in the report")
    for pin in OUTPUTS:
        if pin not in activities:
            raise PowerError(f"no activity of {pin} in the report")
    if total is None:
        raise PowerError("no Total line in the report")
    if total <= 0:
        raise PowerError(f"total power is {total:g} W")
    return figures, activities, total


def judge(status, stdout, stderr):
    if status != 0:
        said = (stderr.strip() or stdout.strip()).splitlines()
        raise PowerError(f"sta exited {status}: {said[-1] if said else 'no message'}")
    complaints = [line for line in (stderr + stdout).splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise PowerError(f"sta said: {complaints[0].strip()}")
    if stderr.strip():
        raise PowerError(f"sta wrote to stderr: {stderr.strip().splitlines()[0]}")
    return report(stdout)


def opensta(liberty, folder, cell, load):
    """report_power of one cell driving a load in pF, as energy per period in fJ, with the script's figures"""
    tool = shutil.which("sta")
    if tool is None:
        raise PowerError("sta is not on PATH")
    if not Path(liberty).is_file():
        raise PowerError(f"no Liberty at {liberty}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, LIBERTY=str(Path(liberty).resolve()), POWER_DIR=str(folder.resolve()),
                       CELL=cell, LOAD=str(load))
    try:
        result = subprocess.run([tool, "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=GUARD)
    except subprocess.TimeoutExpired:
        raise PowerError(f"sta ran over {GUARD} s") from None
    (folder / "sta.log").write_text(result.stdout)
    (folder / "sta.err").write_text(result.stderr)
    figures, activities, total = judge(result.returncode, result.stdout, result.stderr)
    return total * figures["period_ns"] * 1e6, figures, activities


def simulated(status, stdout, stderr, cell):
    """the energy bench's figure for one cell in fJ"""
    if status != 0:
        said = (stderr.strip() or stdout.strip()).splitlines()
        raise PowerError(f"the energy bench exited {status}: {said[-1] if said else 'no message'}")
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == f"{cell}_energy_fj":
            value = number(match.group(2), match.group(1))
            if value <= 0:
                raise PowerError(f"the energy bench gives {value:g} fJ")
            return value
    raise PowerError(f"the energy bench printed no {cell}_energy_fj")


def values(block, what):
    rows = re.findall(r'"([^"]*)"', block)
    if not rows:
        raise PowerError(f"{what} has no values")
    return [[number(item, what) for item in row.split(",")] for row in rows]


def group(text, cell):
    """the text inside one cell's group"""
    heads = list(re.finditer(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text))
    if len(heads) != 1:
        raise PowerError(f"the library holds {len(heads)} cells {cell}, not one")
    depth = 1
    for position in range(heads[0].end(), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[heads[0].end():position]
    raise PowerError(f"cell {cell} is never closed")


def table(text, cell):
    """vdd, the energy index and the rise and fall energy of each output of one cell, in Liberty units"""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    body = group(text, cell)

    # a drive has its own load index, so the cell's tables name their template
    names = set(re.findall(r"\b(?:rise|fall)_power\s*\(\s*(\w+)\s*\)", body))
    if len(names) != 1:
        raise PowerError(f"cell {cell} uses {len(names)} energy templates, not one")
    template_name = names.pop()
    voltage = re.search(rf"\bnom_voltage\s*:\s*({NUMBER})\s*;", text)
    template = re.search(rf"power_lut_template\s*\(\s*{template_name}\s*\)\s*\{{(.*?)\}}", text, re.DOTALL)
    if not voltage or not template:
        raise PowerError(f"no nom_voltage or power_lut_template ({template_name})")
    index = {}
    for name in ("index_1", "index_2"):
        found = re.search(rf"{name}\s*\(\s*\"([^\"]*)\"\s*\)", template.group(1))
        if not found:
            raise PowerError(f"the energy template has no {name}")
        index[name] = [number(item, name) for item in found.group(1).split(",")]
    for name, points in index.items():
        if any(later <= earlier for earlier, later in zip(points, points[1:])):
            raise PowerError(f"{name} of the energy template does not rise")

    pins = {}
    heads = list(PIN.finditer(body))
    for place, head in enumerate(heads):
        end = heads[place + 1].start() if place + 1 < len(heads) else len(body)
        pins[head.group(1)] = body[head.end():end]
    energies = {}
    for pin in OUTPUTS:
        if pin not in pins:
            raise PowerError(f"no pin {pin}")
        energies[pin] = {}
        for edge in ("rise_power", "fall_power"):
            found = re.search(rf"{edge}\s*\(\s*{template_name}\s*\)\s*\{{\s*values\s*\((.*?)\)\s*;",
                              pins[pin], re.DOTALL)
            if not found:
                raise PowerError(f"pin {pin} has no {edge} ({template_name})")
            grid = values(found.group(1), f"{pin} {edge}")
            if len(grid) != len(index["index_1"]) or any(len(row) != len(index["index_2"]) for row in grid):
                raise PowerError(f"{pin} {edge} does not fit the energy template")
            energies[pin][edge] = grid
    return float(voltage.group(1)), index["index_1"], index["index_2"], energies


def bracket(points, value, what):
    if not points[0] <= value <= points[-1]:
        raise PowerError(f"{what} {value:g} lies outside the index {points[0]:g} to {points[-1]:g}")
    for low in range(len(points) - 1):
        if value <= points[low + 1]:
            return low, (value - points[low]) / (points[low + 1] - points[low])


def interpolate(slews, loads, grid, slew, load):
    row, across = bracket(slews, slew, "slew")
    column, up = bracket(loads, load, "load")

    def at(i):
        return grid[i][column] + up * (grid[i][column + 1] - grid[i][column])

    return at(row) + across * (at(row + 1) - at(row))


def cycle_energy(text, cell, slew, load, transitions):
    """energy per period in fJ as OpenSTA counts it: for each output transition half of
    rise_power plus fall_power and half of C vdd^2"""
    vdd, slews, loads, energies = table(text, cell)
    total = 0.0
    for pin in OUTPUTS:
        edges = energies[pin]
        internal = (interpolate(slews, loads, edges["rise_power"], slew, load)
                    + interpolate(slews, loads, edges["fall_power"], slew, load)) / 2
        total += transitions[pin] * (internal + load * vdd * vdd / 2)
    return total * 1e3


def allowance(text, cell, slew, load):
    """how far the table's straight line between its index quarters may lie above the true energy, in fJ

    Energy per cycle against the quarter q bends no more sharply than a + b/q, the adiabatic loss
    b/q over a constant non-adiabatic part. Through the two bracketing points of the index, the chord of
    such a curve lies above it by the returned amount, and the bench's figures at 5 ns fall between
    the curve and the chord at both corners. The slew is a fixed share of the quarter, so slews
    stand in for q.
    """
    _, slews, _, _ = table(text, cell)
    row, across = bracket(slews, slew, "slew")
    near, far = slews[row], slews[row + 1]
    one = {pin: 1.0 for pin in OUTPUTS}
    fast = cycle_energy(text, cell, near, load, one)
    slow = cycle_energy(text, cell, far, load, one)
    if fast <= slow:
        raise PowerError(f"the table's energy does not fall with the quarter ({fast:.3f} fJ at slew {near:g}, "
                         f"{slow:.3f} fJ at {far:g}), so the a + b/q bound does not hold")
    chord = 1 / near + across * (1 / far - 1 / near)
    return (fast - slow) * (chord - 1 / slew) / (1 / near - 1 / far)


def compare(reported, simulated_fj, excess):
    """OpenSTA's energy per period against the bench's, in fJ"""
    low = simulated_fj * (1 - AGREEMENT)
    high = simulated_fj * (1 + AGREEMENT) + excess
    if not low <= reported <= high:
        raise PowerError(f"OpenSTA gives {reported:.3f} fJ a period, the bench {simulated_fj:.3f} fJ; "
                         f"the window is {low:.3f} to {high:.3f} fJ")
    return reported / simulated_fj - 1


def halved(text):
    """the library with every internal_power table halved"""
    def half(match):
        numbers = re.sub(NUMBER, lambda item: f"{float(item.group(0)) / 2:g}", match.group(2))
        return match.group(1) + numbers + match.group(3)

    changed, count = re.subn(r"((?:rise|fall)_power\s*\(\s*energy_\d+\s*\)\s*\{\s*values\s*\()(.*?)(\)\s*;)",
                             half, text, flags=re.DOTALL)
    if count == 0:
        raise PowerError("no internal_power table to halve")
    body = changed.split("\n", 1)[1] if changed.startswith("/*") else changed
    return "/* written by tests/test_power.py: the library with its internal_power halved */\n" + body


# parsing the script's report
def case(name):
    return (CASES / name).read_text()


def test_report_gives_total_period_and_activities():
    figures, activities, total = report(case("power_report.txt"))
    assert total == pytest.approx(5.869225e-07)
    assert figures == {"period_ns": 20.0, "transition_ns": 1.5, "load_pf": 0.005}
    assert activities == {"PC": 1e8, "X": 5e7, "X_N": 5e7}


@pytest.mark.parametrize("name, says", [
    ("power_report_zero.txt", "total power is 0 W"),
    ("power_report_negative.txt", "total power is -"),
    ("power_report_missing.txt", "no Total line"),
    ("power_report_garbled.txt", "total power reads '-nan'"),
    ("power_report_no_activity.txt", "no activity of X_N"),
])
def test_bad_report_fails(name, says):
    with pytest.raises(PowerError, match=says):
        report(case(name))


def test_failed_or_complaining_sta_fails():
    good = case("power_report.txt")
    assert judge(0, good, "")[2] == pytest.approx(5.869225e-07)
    with pytest.raises(PowerError, match="sta exited 1: Error: cannot read"):
        judge(1, "", "Error: cannot read file x.lib.\n")
    with pytest.raises(PowerError, match="Warning 198"):
        judge(0, "Warning 198: top.v line 5, module ecrl_buf_1 not found.\n" + good, "")
    with pytest.raises(PowerError, match="sta wrote to stderr"):
        judge(0, good, "power: LIBERTY is not set\n")
    with pytest.raises(PowerError, match="sta said: Error: 164"):
        judge(0, "", "Error: 164 x.lib line 3, syntax error\n")


def test_garbled_liberty_fails_in_sta(tmp_path):
    with pytest.raises(PowerError, match="sta exited 1"):
        opensta(CASES / "power_garbled.lib", tmp_path, "ecrl_buf_1", 0.005)


def test_liberty_without_the_cell_fails_in_sta(tmp_path):
    with pytest.raises(PowerError, match="holds no single ecrl_buf_1"):
        opensta(CASES / "power_table.lib", tmp_path, "ecrl_buf_1", 0.005)


@pytest.mark.parametrize("load, says", [("", "LOAD is not set"), ("5f", "LOAD reads '5f'"), ("0", "LOAD reads '0'")])
def test_missing_or_garbled_load_fails_in_sta(tmp_path, load, says):
    with pytest.raises(PowerError, match=f"sta exited 1: power: {says}"):
        opensta(CASES / "power_table.lib", tmp_path, "table_cell", load)


def test_top_module_takes_the_cells_own_pins(tmp_path):
    # the case library states no supply voltage, so OpenSTA adds no switching power, and at 1 fF the
    # internal energy alone is positive
    reported, figures, activities = opensta(CASES / "power_table.lib", tmp_path, "table_cell", 0.001)
    assert (tmp_path / "table_cell_top.v").read_text().splitlines()[1:4] == [
        "module top (PC, X, X_N);", "  input PC;", "  output X, X_N;"]
    assert set(activities) == {"PC", "X", "X_N"}


def test_cell_without_an_output_rail_fails_in_sta(tmp_path):
    text = case("power_table.lib")
    start = text.index("cell (table_cell)")
    assert text.count("pin (X_N)", start) == 1
    changed = tmp_path / "changed.lib"
    changed.write_text(text[:start] + text[start:].replace("pin (X_N)", "pin (Y_N)"))
    with pytest.raises(PowerError, match="table_cell has no pin X_N"):
        opensta(changed, tmp_path / "run", "table_cell", 0.001)


def test_load_is_five_femtofarads_a_unit_of_drive():
    assert [load_pf(cell) for cell in ("ecrl_buf_1", "ecrl_buf_2")] == pytest.approx([0.005, 0.01])


# the energy bench's output
def test_bench_figure_is_read():
    printed = "ecrl_buf_1_energy_first_fj = 10.9\necrl_buf_1_energy_fj = 10.9482\necrl_buf_2_energy_fj = 17.31\n"
    assert simulated(0, printed, "", "ecrl_buf_1") == 10.9482
    assert simulated(0, printed, "", "ecrl_buf_2") == 17.31


@pytest.mark.parametrize("status, stdout, stderr, says", [
    (1, "", "energy: ngspice exited 1: could not find a valid modelname\n", "exited 1: energy: ngspice"),
    (0, "ecrl_buf_1_energy_first_fj = 10.9\n", "", "printed no ecrl_buf_1_energy_fj"),
    (0, "ecrl_buf_2_energy_fj = 17.31\n", "", "printed no ecrl_buf_1_energy_fj"),
    (0, "ecrl_buf_1_energy_fj = nan\n", "", "reads 'nan'"),
    (0, "ecrl_buf_1_energy_fj = 0\n", "", "gives 0 fJ"),
])
def test_bad_bench_output_fails(status, stdout, stderr, says):
    with pytest.raises(PowerError, match=says):
        simulated(status, stdout, stderr, "ecrl_buf_1")


# hand figures of tests/cases/power_table.lib: vdd 1 V, slews 0.3 1.2 6 ns, loads 1 and 4 fF for
# table_cell, which comes second, and 2 and 8 fF with twice its energies for table_cell_2
ONE = {"X": 1.0, "X_N": 1.0}


def test_energy_at_a_load_point_matches_the_hand_figure():
    # X -1.125 fJ and X_N -2.125 fJ at slew 1.5 ns, averaged, plus 4 fJ of load
    assert cycle_energy(case("power_table.lib"), "table_cell", 1.5, 0.004, ONE) == pytest.approx(2.375)


def test_each_cell_is_read_from_its_own_tables():
    # X -2.25 fJ and X_N -4.25 fJ at slew 1.5 ns and 8 fF, averaged, plus 8 fJ of load
    text = case("power_table.lib")
    assert cycle_energy(text, "table_cell_2", 1.5, 0.008, ONE) == pytest.approx(4.75)
    assert cycle_energy(text, "table_cell", 1.5, 0.004, ONE) == pytest.approx(2.375)
    with pytest.raises(PowerError, match="load 0.008 lies outside the index 0.001 to 0.004"):
        cycle_energy(text, "table_cell", 1.5, 0.008, ONE)


@pytest.mark.parametrize("cell, change, says", [
    ("absent_cell", None, "holds 0 cells absent_cell"),
    ("table_cell_2", ("power_lut_template (energy_2)", "power_lut_template (energy_3)"),
     r"no nom_voltage or power_lut_template \(energy_2\)"),
    ("table_cell_2", ('rise_power (energy_2) {\n          values ("0.008, 0.006", "0.004, -0.002"',
                      'rise_power (energy_1) {\n          values ("0.008, 0.006", "0.004, -0.002"'),
     "uses 2 energy templates"),
    ("table_cell", ("  cell (table_cell) {", "  cell (table_cell) {\n  cell (table_cell) {"),
     "holds 2 cells table_cell"),
])
def test_missing_or_ambiguous_cell_fails(cell, change, says):
    text = case("power_table.lib")
    if change:
        assert text.count(change[0]) == 1
        text = text.replace(*change)
    with pytest.raises(PowerError, match=says):
        table(text, cell)


def test_cell_cut_short_fails():
    text = case("power_table.lib")
    with pytest.raises(PowerError, match="cell table_cell is never closed"):
        table(text[:text.index("pin (X_N)", text.index("cell (table_cell)"))], "table_cell")


def test_energy_between_loads_matches_the_hand_figure():
    # X 0.40625 fJ and X_N -0.09375 fJ at 2.5 fF, averaged, plus 2.5 fJ of load
    assert cycle_energy(case("power_table.lib"), "table_cell", 1.5, 0.0025, ONE) == pytest.approx(2.65625)


def test_energy_in_the_first_interval_matches_the_hand_figure():
    # X 1 fJ and X_N 0.5 fJ at slew 0.75 ns, averaged, plus 4 fJ of load
    assert cycle_energy(case("power_table.lib"), "table_cell", 0.75, 0.004, ONE) == pytest.approx(4.75)


def test_activity_scales_each_output():
    # two transitions of X, each half of its -1.125 fJ and half of 4 fJ of load
    assert cycle_energy(case("power_table.lib"), "table_cell", 1.5, 0.004, {"X": 2.0, "X_N": 0.0}) \
        == pytest.approx(2.875)


def test_slew_outside_the_index_fails():
    with pytest.raises(PowerError, match="slew 6.1 lies outside"):
        cycle_energy(case("power_table.lib"), "table_cell", 6.1, 0.004, ONE)


def test_allowance_matches_the_hand_figure():
    # nodes 2.5 and 0.5 fJ; 3/slew passes through both and gives 2.0 fJ at 1.5 ns, the chord 2.375 fJ
    assert allowance(case("power_table.lib"), "table_cell", 1.5, 0.004) == pytest.approx(0.375)


def test_energy_rising_with_the_quarter_fails():
    with pytest.raises(PowerError, match="does not fall with the quarter"):
        allowance(case("power_table_rising.lib"), "table_cell", 1.5, 0.004)


@pytest.mark.parametrize("name, says", [
    ("power_table_ragged.lib", "X_N rise_power does not fit"),
    ("power_table_no_fall.lib", "pin X has no fall_power"),
])
def test_bad_table_fails(name, says):
    with pytest.raises(PowerError, match=says):
        table(case(name), "table_cell")


@pytest.mark.parametrize("cell", ["table_cell", "table_cell_2"])
def test_halving_halves_every_energy_table(cell):
    _, _, _, before = table(case("power_table.lib"), cell)
    _, _, _, after = table(halved(case("power_table.lib")), cell)
    for pin in OUTPUTS:
        for edge in ("rise_power", "fall_power"):
            assert after[pin][edge] == [[value / 2 for value in row] for row in before[pin][edge]]


# the window: 2% below the bench, 2% plus the allowance above it
@pytest.mark.parametrize("reported", [9.81, 10.0, 10.5, 10.69])
def test_inside_the_window_passes(reported):
    compare(reported, 10.0, 0.5)


@pytest.mark.parametrize("reported", [9.79, 10.711, 20.0, 5.0])
def test_past_the_window_fails(reported):
    with pytest.raises(PowerError, match="the window is 9.800 to 10.700 fJ"):
        compare(reported, 10.0, 0.5)


# OpenSTA against the bench on the built library, every logic cell at both corners
@pytest.fixture(scope="module")
def bench():
    """the energy bench at both corners, run side by side; one deck drives every logic cell"""
    runs = {}
    for corner in CORNERS:
        command = [sys.executable, "-m", "ecrl.energy", "run", "--corner", corner, "--out",
                   str(RUNS / "energy" / corner)]
        runs[corner] = subprocess.Popen(command, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True)
    found = {}
    for corner, process in runs.items():
        try:
            stdout, stderr = process.communicate(timeout=GUARD)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            stdout, stderr = "", f"ran over {GUARD} s"
        found[corner] = (process.returncode, stdout, stderr)
    return found


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_report_power_agrees_with_the_simulated_energy(corner, cell, bench):
    liberty = ROOT / "build" / "lib" / f"ecrl__{corner}.lib"
    reported, figures, activities = opensta(liberty, RUNS / "sta" / corner / cell, cell, load_pf(cell))
    text = liberty.read_text()
    assert figures["load_pf"] == pytest.approx(load_pf(cell))

    # one transition of each rail a period means one rise and one fall a cycle
    transitions = {pin: activities[pin] * figures["period_ns"] * 1e-9 for pin in OUTPUTS}
    assert transitions == pytest.approx(ONE)
    hand = cycle_energy(text, cell, figures["transition_ns"], figures["load_pf"], transitions)
    assert reported == pytest.approx(hand, rel=ARITHMETIC)

    excess = allowance(text, cell, figures["transition_ns"], figures["load_pf"])
    compare(reported, simulated(*bench[corner], cell), excess)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_halved_internal_power_fails_the_comparison(request, corner, cell, bench):
    miss = HALVED_MISSES.get((corner, cell))
    if miss:
        request.node.add_marker(pytest.mark.xfail(strict=True, reason=miss))
    text = halved((ROOT / "build" / "lib" / f"ecrl__{corner}.lib").read_text())
    copy = RUNS / "halved" / f"ecrl__{corner}.lib"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(text)
    reported, figures, _ = opensta(copy, RUNS / "halved" / corner / cell, cell, load_pf(cell))
    excess = allowance(text, cell, figures["transition_ns"], figures["load_pf"])
    with pytest.raises(PowerError, match="the window is"):
        compare(reported, simulated(*bench[corner], cell), excess)
