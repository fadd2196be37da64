import threading
import time
import tomllib
from pathlib import Path

import pytest

from ecrl import catalogue, characterise, datasheet, spice, working_range
from ecrl.working_range import Levels, StudyError, Sweep

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = CASES / "working_range_levels.toml"
OUTPUT = CASES / "working_range_output.txt"
CONFIG = CASES / "working_range_config.toml"
TT = spice.corner("tt_025C_1v80")
SS = spice.corner("ss_100C_1v60")


def made_up(corner, quarters, residual, swing, levels=Levels(0.9, 1.62), cell="ecrl_buf_1"):
    return Sweep(cell, corner, levels, tuple(quarters), tuple(residual), tuple(swing))


def output():
    return OUTPUT.read_text()


def judged(text, status=0, stderr=""):
    return spice.judge(status, text, stderr, working_range.expected((1,)))


# level reader

@pytest.mark.parametrize("cell", ["ecrl_buf_1", "ecrl_buf_2"])
def test_stated_levels_at_both_corners(cell):
    assert working_range.levels(TT.vdd, cell) == Levels(0.9, 1.62)
    assert working_range.levels(SS.vdd, cell) == Levels(0.9, 1.44)


def test_unequal_rails_give_the_strictest_levels():
    assert working_range.levels(1.8, "unequal", LEVELS) == Levels(0.8, 1.71)


@pytest.mark.parametrize("cell, message", [
    ("unlevelled", "states no levels"),
    ("one_rail", "X_N"),
    ("short_pair", "highest 0, lowest 1"),
    ("cut_expression", "cannot be read"),
    ("call", "not arithmetic"),
    ("other_name", "not arithmetic"),
    ("boolean", "neither a number"),
    ("swapped", "highest 0 < lowest 1"),
    ("above_vdd", "lowest 1 < vdd"),
    ("twice", "2 \\[\\[cell\\]\\] entries"),
    ("absent", "0 \\[\\[cell\\]\\] entries"),
])
def test_missing_or_garbled_levels_fail(cell, message):
    with pytest.raises(StudyError, match=message):
        working_range.levels(1.8, cell, LEVELS)


def test_missing_or_garbled_configuration_fails():
    with pytest.raises(StudyError, match="cannot read"):
        working_range.levels(1.8, "stated", CASES / "absent.toml")
    with pytest.raises(StudyError):
        working_range.levels(1.8, "stated", CASES / "working_range_garbled.toml")


# figures

def test_bench_output_reduces_to_the_worst_of_patterns_and_cycles():
    residual, swing = working_range.reduce(judged(output()), (1,))
    assert residual == (0.79326,)
    assert swing == (1.7997,)


@pytest.mark.parametrize("high, low", [("toggle", "one"), ("one", "toggle")])
def test_worst_is_taken_in_either_order(high, low):
    figures = {name: 0.7 if name.startswith("residual") else 1.7
               for name in working_range.expected((1,))}
    figures[f"residual_0_{high}_3"] = 0.85
    figures[f"swing_0_{low}_4"] = 1.5
    assert working_range.reduce(figures, (1,)) == ((0.85,), (1.5,))


def test_missing_figure_fails():
    text = "\n".join(line for line in output().splitlines()
                     if not line.startswith("residual_0_zero_4"))
    with pytest.raises(spice.SimulationError, match="residual_0_zero_4"):
        judged(text)
    with pytest.raises(StudyError, match="residual_0_zero_4"):
        working_range.reduce(spice.figures(text), (1,))


def test_garbled_figure_fails():
    text = output().replace("1.799852e+00", "nan", 1)
    with pytest.raises(spice.SimulationError, match="not a number"):
        judged(text)


def test_failed_measurement_fails():
    text = output().replace("swing_0_one_3       =  1.799749e+00",
                            " meas tran swing_0_one_3 find v(x_one) at=1.45e-08 failed!")
    with pytest.raises(spice.SimulationError, match="failed"):
        judged(text)


def test_error_on_stderr_alone_or_an_exit_status_fails():
    with pytest.raises(spice.SimulationError, match="valid modelname"):
        judged(output(), stderr="could not find a valid modelname\n")
    with pytest.raises(spice.SimulationError, match="exited 1"):
        judged(output(), status=1)


# range picker

QUARTERS = (0.2, 0.5, 1, 2, 5, 10, 20)
GOOD = (0.7,) * 7
FULL = (1.8,) * 7


def test_residual_just_under_the_low_level_passes_and_at_it_fails():
    residual = (0.9, 0.89999, 0.8, 0.7, 0.7, 0.7, 0.7)
    assert working_range.pick([made_up("tt", QUARTERS, residual, FULL)]) == (0.5, 20)


def test_swing_at_the_high_level_passes_and_just_under_it_fails():
    swing = (1.61999, 1.62, 1.7, 1.8, 1.8, 1.8, 1.8)
    assert working_range.pick([made_up("tt", QUARTERS, GOOD, swing)]) == (0.5, 20)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_corners_give_the_common_range_in_either_order(order):
    fast = made_up("tt", QUARTERS, (0.85, 0.85, 0.8, 0.7, 0.7, 0.7, 0.95), FULL)
    slow = made_up("ss", QUARTERS, (0.95, 0.8, 0.8, 0.7, 0.7, 0.7, 0.7),
                   (1.6, 1.43, 1.6, 1.6, 1.6, 1.6, 1.6), Levels(0.9, 1.44))
    assert working_range.pick([fast, slow][::order]) == (1, 10)


def test_gap_keeps_the_widest_run():
    residual = (0.7, 0.95, 0.7, 0.7, 0.7, 0.7, 0.95)
    assert working_range.pick([made_up("tt", QUARTERS, residual, FULL)]) == (1, 10)


def test_gap_between_runs_of_equal_width_keeps_the_longer_quarters():
    residual = (0.7, 0.7, 0.95, 0.95, 0.95, 0.7, 0.7)
    quarters = (0.5, 1, 2, 3, 5, 10, 20)
    assert working_range.pick([made_up("tt", quarters, residual, FULL)]) == (10, 20)


def test_no_passing_quarter_fails():
    with pytest.raises(StudyError, match="no quarter passes"):
        working_range.pick([made_up("tt", QUARTERS, (0.95,) * 7, FULL)])
    with pytest.raises(StudyError, match="no quarter passes"):
        working_range.pick([made_up("tt", QUARTERS, (0.95,) + GOOD[1:], FULL),
                            made_up("ss", QUARTERS, GOOD[1:] + (0.95,), (1.0,) * 7)])


def test_corners_on_different_quarters_fail():
    with pytest.raises(StudyError, match="ss"):
        working_range.pick([made_up("tt", QUARTERS, GOOD, FULL),
                            made_up("ss", QUARTERS[1:], GOOD[1:], FULL[1:])])
    with pytest.raises(StudyError, match="tt"):
        working_range.pick([made_up("tt", QUARTERS, GOOD[1:], FULL)])
    with pytest.raises(StudyError):
        working_range.pick([])


# worst over cells

BUF_1 = "ecrl_buf_1"
BUF_2 = "ecrl_buf_2"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_and_swing_are_taken_over_cells_in_either_order(order):
    first = made_up("tt", QUARTERS[:2], (0.85, 0.7), (1.7, 1.79), cell=BUF_1)
    second = made_up("tt", QUARTERS[:2], (0.8, 0.75), (1.65, 1.8), cell=BUF_2)
    found, = working_range.worst([first, second][::order])
    assert found.residual == (0.85, 0.75)
    assert found.residual_cells == ((BUF_1,), (BUF_2,))
    assert found.swing == (1.65, 1.79)
    assert found.swing_cells == ((BUF_2,), (BUF_1,))


def test_equal_figures_name_every_cell_that_sets_them():
    first = made_up("tt", QUARTERS[:1], (0.8,), (1.8,), cell=BUF_1)
    second = made_up("tt", QUARTERS[:1], (0.8,), (1.7,), cell=BUF_2)
    found, = working_range.worst([first, second])
    assert found.residual_cells == ((BUF_1, BUF_2),)
    assert found.swing_cells == ((BUF_2,),)


@pytest.mark.parametrize("order", [1, -1])
def test_range_is_where_every_cell_passes_in_either_order(order):
    strong = made_up("ss", QUARTERS, (0.85,) + GOOD[1:], FULL, Levels(0.9, 1.44), BUF_1)
    weak = made_up("ss", QUARTERS, (0.95, 0.9) + GOOD[2:], (1.0, 1.5) + FULL[2:], Levels(0.9, 1.44), BUF_2)
    tables = working_range.worst([strong, weak][::order])
    assert working_range.pick(tables) == (1, 20)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_levels_over_cells_give_the_strictest_in_either_order(order):
    lax = made_up("tt", QUARTERS[:1], (0.7,), (1.7,), Levels(0.9, 1.6), BUF_1)
    strict = made_up("tt", QUARTERS[:1], (0.7,), (1.7,), Levels(0.8, 1.62), BUF_2)
    found, = working_range.worst([lax, strict][::order])
    assert found.levels == Levels(0.8, 1.62)


def test_corners_keep_their_own_worst():
    sweeps = [made_up("tt", QUARTERS[:1], (0.8,), (1.7,), cell=BUF_1),
              made_up("ss", QUARTERS[:1], (0.6,), (1.5,), Levels(0.9, 1.44), BUF_1),
              made_up("tt", QUARTERS[:1], (0.7,), (1.75,), cell=BUF_2),
              made_up("ss", QUARTERS[:1], (0.65,), (1.45,), Levels(0.9, 1.44), BUF_2)]
    tt, ss = working_range.worst(sweeps)
    assert (tt.corner, tt.residual, tt.swing) == ("tt", (0.8,), (1.7,))
    assert (ss.corner, ss.residual, ss.swing) == ("ss", (0.65,), (1.45,))
    assert (ss.residual_cells, ss.swing_cells) == (((BUF_2,),), ((BUF_2,),))


def test_cell_missing_at_one_corner_fails():
    sweeps = [made_up("tt", QUARTERS, GOOD, FULL, cell=BUF_1),
              made_up("ss", QUARTERS, GOOD, FULL, cell=BUF_1),
              made_up("tt", QUARTERS, GOOD, FULL, cell=BUF_2)]
    with pytest.raises(StudyError, match="0 sweeps of ecrl_buf_2 at ss"):
        working_range.worst(sweeps)
    with pytest.raises(StudyError, match="2 sweeps of ecrl_buf_1 at tt"):
        working_range.worst(sweeps[:1] * 2)
    with pytest.raises(StudyError, match="no cell"):
        working_range.worst([])


def test_cells_on_different_quarters_fail():
    with pytest.raises(StudyError, match="ecrl_buf_2 at tt"):
        working_range.worst([made_up("tt", QUARTERS, GOOD, FULL, cell=BUF_1),
                             made_up("tt", QUARTERS[1:], GOOD[1:], FULL[1:], cell=BUF_2)])


def test_quarters_next_to_each_end_name_what_fails_there():
    sweeps = [made_up("tt", QUARTERS, (0.95,) + GOOD[1:], FULL, cell=BUF_1),
              made_up("tt", QUARTERS, GOOD, (1.5,) + FULL[1:6] + (1.61999,), cell=BUF_2)]
    tables = working_range.worst(sweeps)
    assert working_range.pick(tables) == (0.5, 10)
    below, above = working_range.outside(sweeps, tables, 0.5, 10)
    assert below == ["0.2 ns, ecrl_buf_1 at tt: residual 0.9500 V, not under 0.9 V",
                     "0.2 ns, ecrl_buf_2 at tt: swing 1.5000 V, under 1.62 V"]
    assert above == ["20 ns, ecrl_buf_2 at tt: swing 1.6200 V, under 1.62 V"]
    assert working_range.outside(sweeps, tables, 0.2, 20) == ([], [])


# deck and result file

def test_deck_times_one_quarter():
    deck = working_range.deck(TT, (1,), CASES / "working_range_buffer.spice", BUF_1)
    assert "alterparam q=1n\nreset\ntran 1e-11 2.5e-08 0 1e-11\n" in deck
    assert "meas tran swing_0_toggle_2 find v(x_toggle) at=1.05e-08\n" in deck
    assert "meas tran residual_0_toggle_3 max v(xn_toggle) from=1.6e-08 to=1.7e-08\n" in deck
    assert "meas tran residual_0_zero_2 max v(xn_zero) from=1.2e-08 to=1.3e-08\n" in deck
    assert "Van_toggle an_toggle 0 PULSE(0 {vdd} {4*q} {q} {q} {q} {8*q})\n" in deck
    assert "CXtoggle x_toggle 0 5e-15\n" in deck


def test_deck_loads_each_drive():
    deck = working_range.deck(TT, (1,), CASES / "working_range_buffer.spice", BUF_2)
    assert "CXtoggle x_toggle 0 1e-14\n" in deck
    assert "Xtoggle a_toggle an_toggle pc 0 0 vpwr vpwr x_toggle xn_toggle ecrl_buf_2\n" in deck


def test_gate_is_toggled_on_every_pair_under_every_vector_that_leaves_x_to_it():
    keys = [copy.key for copy in working_range.copies("ecrl_ao21_1")]
    assert keys == ["toggle_a1_10", "one_a1_10", "zero_a1_10", "toggle_a2_10", "one_a2_10", "zero_a2_10",
                    "toggle_b1_00", "one_b1_00", "zero_b1_00", "toggle_b1_01", "toggle_b1_10"]
    assert [copy.key for copy in working_range.copies(BUF_1)] == ["toggle", "one", "zero"]


def test_gate_deck_holds_each_other_pair_at_its_value():
    deck = working_range.deck(TT, (1,), CASES / "working_range_buffer.spice", "ecrl_and2_1")
    assert ("Xtoggle_b_1 a_toggle_b_1 an_toggle_b_1 b_toggle_b_1 bn_toggle_b_1 pc 0 0 vpwr vpwr "
            "x_toggle_b_1 xn_toggle_b_1 ecrl_and2_1\n") in deck
    assert "Va_toggle_b_1 a_toggle_b_1 0 PULSE(0 {vdd} {0*q} {q} {q} {q} {4*q})\n" in deck
    assert "Van_toggle_b_1 an_toggle_b_1 0 0\n" in deck
    assert "Vbn_toggle_b_1 bn_toggle_b_1 0 PULSE(0 {vdd} {4*q} {q} {q} {q} {8*q})\n" in deck
    assert "meas tran residual_0_zero_b_1_3 max v(xn_zero_b_1) from=1.6e-08 to=1.7e-08\n" in deck
    assert "meas tran swing_0_toggle_a_1_2 find v(x_toggle_a_1) at=1.05e-08\n" in deck


def other_cell(monkeypatch):
    cell = catalogue.Cell(name="ecrl_and2_9", kind="logic", sites=7, inputs=("A", "B"),
                          outputs=("X", "X_N"), function="A & B")
    monkeypatch.setitem(catalogue.CELLS, cell.name, cell)
    return cell.name


def test_cell_the_bench_cannot_drive_is_refused_by_name(monkeypatch):
    name = other_cell(monkeypatch)
    with pytest.raises(StudyError, match="ecrl_and2_9 has ports A B PC"):
        working_range.deck(TT, (1,), CASES / "working_range_buffer.spice", name)
    with pytest.raises(StudyError, match="no cell nothing"):
        working_range.fits("nothing")


def two_cells():
    sweeps = [made_up("tt_025C_1v80", QUARTERS, GOOD, FULL, cell=BUF_1),
              made_up("tt_025C_1v80", QUARTERS, (0.95,) + GOOD[1:], FULL, cell=BUF_2)]
    return sweeps, working_range.worst(sweeps)


def test_result_file_reads_back(tmp_path):
    path = tmp_path / "range.toml"
    sweeps, tables = two_cells()
    working_range.write(path, sweeps, tables, 0.5, 20, "python3 -m ecrl.working_range --out range.toml")
    assert path.read_text().startswith("# written by the working-range study: python3 -m ecrl.working_range")
    assert working_range.load(path) == (0.5, 20.0)
    assert characterise.working_range(path) == pytest.approx((0.5e-9, 20e-9))


def test_result_file_keeps_each_cell(tmp_path):
    path = tmp_path / "range.toml"
    sweeps, tables = two_cells()
    working_range.write(path, sweeps, tables, 0.5, 20, "python3 -m ecrl.working_range")
    table = tomllib.loads(path.read_text())
    assert table["cells"] == [BUF_1, BUF_2]
    assert table["range"]["outside_shortest"] == ["0.2 ns, ecrl_buf_2 at tt_025C_1v80: residual 0.9500 V, "
                                                  "not under 0.9 V"]
    assert table["range"]["outside_longest"] == []
    corner = table["corner"]["tt_025C_1v80"]
    assert corner["residual_v"][:2] == [0.95, 0.7]
    assert corner["residual_cells"][:2] == [[BUF_2], [BUF_1, BUF_2]]
    assert table["cell"][BUF_1]["load_ff"] == 5.0
    assert table["cell"][BUF_2]["load_ff"] == 10.0
    assert table["cell"][BUF_2]["tt_025C_1v80"]["residual_v"][0] == 0.95
    assert table["cell"][BUF_1]["tt_025C_1v80"]["residual_v"][0] == 0.7


def test_datasheet_takes_a_report_of_every_logic_cell(tmp_path):
    path = tmp_path / "range.toml"
    sweeps, tables = two_cells()
    working_range.write(path, sweeps, tables, 0.5, 20, "python3 -m ecrl.working_range")
    assert datasheet.working_range(path, [BUF_1, BUF_2])["range"]["shortest_ns"] == 0.5
    with pytest.raises(datasheet.DatasheetError, match="covers"):
        datasheet.working_range(path, [BUF_1, BUF_2, "ecrl_and2_1"])


# buf_1 states no area, and the next cell's must not be taken for it
HIGH_SPEED = """library (hs) {
    cell ("sky130_fd_sc_hs__buf_1") {
    }
    cell ("sky130_fd_sc_hs__a21o_1") {
        area : 11.188800000;
    }
    cell ("sky130_fd_sc_hs__and2_1") {
        leakage_power () { value : 0.1; }
        area : 7.9920000000;
    }
}
"""


def platform(tmp_path, monkeypatch, text=HIGH_SPEED):
    path = tmp_path / datasheet.HIGH_SPEED
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))


def test_datasheet_reads_the_high_speed_cell_of_each_function(tmp_path, monkeypatch):
    platform(tmp_path, monkeypatch)
    found, _ = datasheet.high_speed(["ecrl_ao21_1", "ecrl_and2_1"])
    assert found == {"ecrl_ao21_1": ("sky130_fd_sc_hs__a21o_1", 11.1888),
                     "ecrl_and2_1": ("sky130_fd_sc_hs__and2_1", 7.992)}


@pytest.mark.parametrize("cell, message", [("ecrl_buf_1", "sky130_fd_sc_hs__buf_1 states no area"),
                                           ("ecrl_buf_2", "holds no cell sky130_fd_sc_hs__buf_2")])
def test_datasheet_refuses_a_high_speed_cell_without_its_area(tmp_path, monkeypatch, cell, message):
    platform(tmp_path, monkeypatch)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.high_speed([cell])


def test_datasheet_needs_the_platform(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(datasheet.DatasheetError, match="FLOW_HOME is not set"):
        datasheet.high_speed(["ecrl_buf_1"])
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.high_speed(["ecrl_buf_1"])


def test_datasheet_refuses_a_report_of_one_cell():
    with pytest.raises(datasheet.DatasheetError, match="covers None"):
        datasheet.working_range(CASES / "characterise_range.toml", [BUF_1, BUF_2])


def test_committed_report_reads_back():
    path = working_range.ROOT / "reports" / "working_range.toml"
    assert path.read_text().startswith("# written by the working-range study: ")
    assert working_range.load(path)[0] > 0


@pytest.mark.parametrize("text", ["", "[range]\nshortest_ns = 0.5\n",
                                  "[range]\nshortest_ns = 20\nlongest_ns = 0.5\n",
                                  "[range]\nshortest_ns = 0\nlongest_ns = 0.5\n",
                                  "[range]\nshortest_ns = 0.5\nlongest_ns = inf\n",
                                  '[range]\nshortest_ns = "0.5"\nlongest_ns = 20\n',
                                  "[range\nshortest_ns = 0.5\n"])
def test_missing_or_garbled_result_file_fails(tmp_path, text):
    path = tmp_path / "range.toml"
    path.write_text(text)
    with pytest.raises(StudyError):
        working_range.load(path)


def test_missing_result_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        working_range.load(tmp_path / "absent.toml")


# the study

def extracted(folder, cells=tuple(working_range.logic_cells())):
    folder.mkdir(exist_ok=True)
    for cell in cells:
        (folder / f"{cell}.spice").write_text((CASES / "working_range_buffer.spice").read_text())
    return folder


def test_study_writes_the_range(tmp_path, monkeypatch, capsys):
    def sweep(cell, corner, quarters, netlist, folder, config):
        residual = (0.95,) + GOOD[1:] if cell == BUF_2 and corner.name == SS.name else GOOD
        return made_up(corner.name, QUARTERS, residual, FULL, working_range.levels(corner.vdd, cell, config), cell)

    monkeypatch.setattr(working_range, "sweep", sweep)
    out = tmp_path / "range.toml"
    assert working_range.main(["--out", str(out), "--extracted", str(extracted(tmp_path / "cells")),
                                 "--config", str(CONFIG)]) == 0
    assert working_range.load(out) == (0.5, 20.0)
    said = capsys.readouterr().out
    assert "0.5 to 20 ns quarters for ecrl_buf_1, ecrl_buf_2" in said
    assert "0.2 ns, ecrl_buf_2 at ss_100C_1v60: residual 0.9500 V" in said


def test_study_runs_every_cell_and_corner_two_at_a_time(tmp_path, monkeypatch):
    lock = threading.Lock()
    running, most, seen = [0], [0], []

    def sweep(cell, corner, quarters, netlist, folder, config):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
            seen.append((cell, corner.name, Path(netlist).name))
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return made_up(corner.name, QUARTERS, GOOD, FULL, working_range.levels(corner.vdd, cell, config), cell)

    monkeypatch.setattr(working_range, "sweep", sweep)
    out = tmp_path / "range.toml"
    assert working_range.main(["--out", str(out), "--extracted", str(extracted(tmp_path / "cells")),
                                 "--config", str(CONFIG)]) == 0
    assert most[0] == 2
    assert sorted(seen) == sorted((cell, corner, f"{cell}.spice") for cell in working_range.logic_cells()
                                  for corner in (TT.name, SS.name))


def test_study_with_no_passing_quarter_fails(tmp_path, monkeypatch):
    def sweep(cell, corner, quarters, netlist, folder, config):
        return made_up(corner.name, QUARTERS, (0.95,) * 7, FULL, cell=cell)

    monkeypatch.setattr(working_range, "sweep", sweep)
    out = tmp_path / "range.toml"
    assert working_range.main(["--out", str(out), "--extracted", str(extracted(tmp_path / "cells")),
                                 "--config", str(CONFIG)]) == 1
    assert not out.exists()


def test_missing_netlist_of_one_cell_fails_before_any_run(tmp_path, monkeypatch, capsys):
    def sweep(*arguments):
        raise AssertionError("a run started")

    monkeypatch.setattr(working_range, "sweep", sweep)
    out = tmp_path / "range.toml"
    arguments = ["--out", str(out), "--folder", str(tmp_path),
                 "--extracted", str(extracted(tmp_path / "cells", (BUF_1,)))]
    assert working_range.main(arguments) == 1
    assert not out.exists()
    assert "no extracted netlist of ecrl_buf_2" in capsys.readouterr().err


def test_study_refuses_a_cell_the_bench_cannot_drive(tmp_path, monkeypatch, capsys):
    other_cell(monkeypatch)
    out = tmp_path / "range.toml"
    assert working_range.main(["--out", str(out), "--extracted", str(extracted(tmp_path / "cells")),
                                 "--config", str(CONFIG)]) == 1
    assert "ecrl_and2_9 has ports" in capsys.readouterr().err


# short simulations

def test_device_below_every_bin_fails_the_study(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(working_range, "logic_cells", lambda: [BUF_1])
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / f"{BUF_1}.spice").write_text((CASES / "working_range_below_bin.spice").read_text())
    out = tmp_path / "range.toml"
    arguments = ["--out", str(out), "--folder", str(tmp_path), "--extracted", str(cells)]
    assert working_range.main(arguments) == 1
    assert not out.exists()
    assert "is 0.41 um wide at L 0.15 um, in no model bin; the nearest bin edge is 0.42 um" in capsys.readouterr().err


def test_bench_at_one_quarter(tmp_path):
    result = working_range.sweep(BUF_1, TT, (1,), CASES / "working_range_buffer.spice", tmp_path)
    assert (result.cell, result.corner) == (BUF_1, TT.name)
    assert 0.6 < result.residual[0] < 0.9
    assert 1.75 < result.swing[0] <= 1.81
