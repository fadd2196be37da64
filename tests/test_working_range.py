from pathlib import Path

import pytest

from ecrl import spice, working_range
from ecrl.working_range import Levels, StudyError, Sweep

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = CASES / "working_range_levels.toml"
OUTPUT = CASES / "working_range_output.txt"
TT = spice.corner("tt_025C_1v80")
SS = spice.corner("ss_100C_1v60")


def made_up(corner, quarters, residual, swing, levels=Levels(0.9, 1.62)):
    return Sweep(corner, levels, tuple(quarters), tuple(residual), tuple(swing))


def output():
    return OUTPUT.read_text()


def judged(text, status=0, stderr=""):
    return spice.judge(status, text, stderr, working_range.expected((1,)))


# level reader

def test_stated_levels_at_both_corners():
    assert working_range.levels(TT.vdd) == Levels(0.9, 1.62)
    assert working_range.levels(SS.vdd) == Levels(0.9, 1.44)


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


# deck and result file

def test_deck_times_one_quarter():
    deck = working_range.deck(TT, (1,), CASES / "working_range_buffer.spice")
    assert "alterparam q=1n\nreset\ntran 1e-11 2.5e-08 0 1e-11\n" in deck
    assert "meas tran swing_0_toggle_2 find v(x_toggle) at=1.05e-08\n" in deck
    assert "meas tran residual_0_toggle_3 max v(xn_toggle) from=1.6e-08 to=1.7e-08\n" in deck
    assert "meas tran residual_0_zero_2 max v(xn_zero) from=1.2e-08 to=1.3e-08\n" in deck
    assert "Van_toggle an_toggle 0 PULSE(0 {vdd} {4*q} {q} {q} {q} {8*q})\n" in deck
    assert "CXtoggle x_toggle 0 5e-15\n" in deck


def test_result_file_reads_back(tmp_path):
    path = tmp_path / "range.toml"
    sweeps = [made_up("tt_025C_1v80", QUARTERS, GOOD, FULL)]
    working_range.write(path, sweeps, 0.5, 20, "python3 -m ecrl.working_range --out range.toml")
    assert path.read_text().startswith("# written by the working-range study: python3 -m ecrl.working_range")
    assert working_range.load(path) == (0.5, 20.0)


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


def test_study_writes_the_range(tmp_path, monkeypatch, capsys):
    def sweep(corner, quarters, netlist, folder):
        return made_up(corner.name, QUARTERS, GOOD, FULL, working_range.levels(corner.vdd))

    monkeypatch.setattr(working_range, "sweep", sweep)
    out = tmp_path / "range.toml"
    assert working_range.main(["--out", str(out)]) == 0
    assert working_range.load(out) == (0.2, 20.0)
    assert "0.2 to 20 ns" in capsys.readouterr().out


def test_study_with_no_passing_quarter_fails(tmp_path, monkeypatch):
    def sweep(corner, quarters, netlist, folder):
        return made_up(corner.name, QUARTERS, (0.95,) * 7, FULL)

    monkeypatch.setattr(working_range, "sweep", sweep)
    out = tmp_path / "range.toml"
    assert working_range.main(["--out", str(out)]) == 1
    assert not out.exists()


# short simulations

def test_missing_netlist_fails(tmp_path):
    out = tmp_path / "range.toml"
    arguments = ["--out", str(out), "--folder", str(tmp_path), "--netlist", str(tmp_path / "absent.spice")]
    assert working_range.main(arguments) == 1
    assert not out.exists()


def test_device_below_every_bin_fails_the_study(tmp_path, capsys):
    out = tmp_path / "range.toml"
    arguments = ["--out", str(out), "--folder", str(tmp_path),
                 "--netlist", str(CASES / "working_range_below_bin.spice")]
    assert working_range.main(arguments) == 1
    assert not out.exists()
    assert "is 0.41 um wide at L 0.15 um, in no model bin; the nearest bin edge is 0.42 um" in capsys.readouterr().err


def test_bench_at_one_quarter(tmp_path):
    result = working_range.sweep(TT, (1,), CASES / "working_range_buffer.spice", tmp_path)
    assert 0.6 < result.residual[0] < 0.9
    assert 1.75 < result.swing[0] <= 1.81
