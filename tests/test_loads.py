import pytest

from ecrl import ROOT, catalogue, liberty, spice, working_range

# design review R29: the working range holds only up to the load that max_capacitance states
CELL = "ecrl_buf_1"
CORNER = "ss_100C_1v60"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBRARY = ROOT / "build" / "lib" / f"ecrl__{CORNER}.lib"
RANGE = ROOT / "reports" / "working_range.toml"


def max_capacitance():
    """the larger max_capacitance of X and X_N in the built library, in farads"""
    cell = liberty.load(LIBRARY).one("cell", CELL)
    return max(float(cell.one("pin", pin).attributes["max_capacitance"]) for pin in ("X", "X_N")) * 1e-12


def shortest_quarter(load, monkeypatch, folder):
    """the cell at the shortest quarter of the working range with each rail at the given load"""
    monkeypatch.setattr(catalogue, "LOAD_PER_DRIVE", load / catalogue.drive(CELL))
    shortest, _ = working_range.load(RANGE)
    return working_range.sweep(CELL, spice.corner(CORNER), (shortest,), NETLIST, folder)


def test_working_range_holds_at_max_capacitance(monkeypatch, tmp_path):
    sweep = shortest_quarter(max_capacitance(), monkeypatch, tmp_path)
    assert sweep.passes(0), f"residual {sweep.residual[0]} V, swing {sweep.swing[0]} V"


def test_twice_max_capacitance_leaves_the_working_range(monkeypatch, tmp_path):
    sweep = shortest_quarter(2 * max_capacitance(), monkeypatch, tmp_path)
    assert not sweep.passes(0)
    assert sweep.residual[0] > sweep.levels.low and sweep.swing[0] < sweep.levels.high
