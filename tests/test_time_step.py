import math

import pytest

from ecrl import ROOT, catalogue, liberty, spice, timing, waveform
from ecrl import characterise as chars

CELL = "ecrl_buf_1"
CORNER = "tt_025C_1v80"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "time_step"

# the reference runs the characterisation's arcs transient at a tenth of its largest step
FINER = 0.1
AGREEMENT = 0.01

# liberty units of time, load and energy
NANOSECOND = 1e-9
PICOFARAD = 1e-12
PICOJOULE = 1e-12


def library():
    path = ROOT / "build" / "lib" / f"ecrl__{CORNER}.lib"
    if not path.is_file():
        pytest.fail(f"no library at {path}: make {path.relative_to(ROOT)} first")
    return liberty.load(path)


def grid_point(top, table, slew, load):
    """a table entry at a point of its index, which must be a grid point"""
    name = table.arguments[0]
    templates = [group for kind in ("lu_table_template", "power_lut_template") for group in top.find(kind, name)]
    if len(templates) != 1:
        raise liberty.LibertyError(f"{len(templates)} templates {name}, not one")
    indices = [[float(value) for value in templates[0].attributes[key][0].split(",")] for key in ("index_1", "index_2")]
    place = []
    for index, value in zip(indices, (slew, load)):
        found = [number for number, point in enumerate(index) if math.isclose(point, value, rel_tol=1e-4)]
        if not found:
            raise liberty.LibertyError(f"{value:g} is not a point of {index}")
        place.append(found[0])
    return table.values()[place[0]][place[1]]


def stated(top, quarter, load):
    """rise delay of each output and the energy of toggling data from the library, in seconds and joules"""
    slew = liberty.SLEW_SHARE * quarter / NANOSECOND
    vdd = float(top.attributes["nom_voltage"])
    found = {}
    for output in ("X", "X_N"):
        arc = timing.timing(top, CELL, output, "rising_edge")
        found[output] = grid_point(top, arc.one("cell_rise"), slew, load / PICOFARAD) * NANOSECOND
    power = timing.cell_group(top, CELL).one("pin", "X").one("internal_power")
    internal = grid_point(top, power.one("rise_power"), slew, load / PICOFARAD) * PICOJOULE
    found["energy"] = internal + load * vdd * vdd
    return found


def simulated(quarter, scale):
    """the same figures from the characterisation's own stimulus and measurement, at the lightest load"""
    bench = chars.Bench(catalogue.cell(CELL), spice.corner(CORNER), NETLIST)
    bench.copies = [copy for copy in bench.copies if copy.load == 0]
    vdd = bench.corner.vdd
    folder = RUNS / f"scale_{scale:g}"
    session = spice.Session(bench.arc_deck(quarter), folder)
    table = folder / "arcs.txt"
    try:
        session.send("save " + " ".join(bench.arc_saved()), chars.transient(quarter, chars.ARC_STEP, scale),
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} {' '.join(bench.arc_saved())}")
    finally:
        session.close()
    trace = waveform.read(table)
    found = {}
    for output in ("X", "X_N"):
        runs = [copy for copy in bench.copies if chars.rising(bench.cell, copy.sequence[chars.CYCLE]) == output]
        found[output] = max(chars.edges(trace, output, copy.name, chars.CYCLE, quarter, vdd, None)["cell_rise"]
                            for copy in runs)
    found["energy"] = max(chars.energy(trace, copy.name, chars.CYCLE, quarter)
                          for copy in bench.copies if copy.history == "toggled")
    return found


# the longest quarter, where the step is shortest against the quarter

def test_library_agrees_with_a_step_ten_times_finer_at_the_longest_quarter():
    _, quarter = chars.working_range(ROOT / "reports" / "working_range.toml")
    load = chars.loads(catalogue.cell(CELL))[0]
    expected = simulated(quarter, FINER)
    found = stated(library(), quarter, load)
    assert found == pytest.approx(expected, rel=AGREEMENT, abs=0)


def test_figures_of_a_made_up_table_are_read_at_its_grid_point():
    text = (ROOT / "tests" / "cases" / "time_step.lib").read_text()
    top = liberty.parse(text)
    found = stated(top, 20e-9, 0.5e-15)
    assert found == pytest.approx({"X": 1.2e-9, "X_N": 1.1e-9, "energy": 6e-15 + 0.5e-15 * 1.8 * 1.8}, rel=1e-9, abs=0)


def test_point_off_the_grid_fails():
    top = liberty.parse((ROOT / "tests" / "cases" / "time_step.lib").read_text())
    with pytest.raises(liberty.LibertyError, match="not a point"):
        stated(top, 19e-9, 0.5e-15)
