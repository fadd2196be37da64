import copy
import json

import pytest

from ecrl import step_study
from ecrl.step_study import StudyError

Q = (0.7e-9, 20e-9)
LOADS = (0.5e-15, 5e-15)


def result():
    """a made-up characterisation of two quarters and two loads, every figure distinct"""
    def grid(base):
        return [[base * (1 + position) * (1 + 0.1 * column) for column in range(2)] for position in range(2)]

    arcs = {output: {kind: grid(scale * 1e-12) for kind, scale in
                     zip(step_study.ARCS, (200, 150, 30, 300))} for output in ("X", "X_N")}
    return {"quarters": list(Q), "loads": list(LOADS), "vdd": 1.8, "arcs": arcs,
            "power": {"X": grid(6e-15), "X_N": grid(6e-15)}, "charge": grid(10e-15),
            "capacitance": {"A": 0.8e-15, "A_N": 0.84e-15, "PC": 5e-15},
            "constraints": {"A.setup.rise": [0.0, 0.4e-9], "A.hold.fall": [0.1e-9, -4e-9]},
            "largest_step": {"arcs": [25e-12, 25e-12], "searches": [35e-12, 500e-12]}}


def changed(path, value):
    halved = result()
    place = halved
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    return halved


def by_table(found):
    return {table: move.share for table, move in step_study.largest(found).items()}


def test_equal_runs_move_nothing():
    found = step_study.moves(result(), result())
    assert len(found) == 2 * 4 * 4 + 4 * 2 + 3 + 2 * 2
    assert all(move.share == 0 for move in found)


@pytest.mark.parametrize("factor, passes", [(1.0099, True), (1.0101, False)])
def test_delay_just_inside_and_past_one_percent(factor, passes):
    step = result()
    halved = copy.deepcopy(step)
    halved["arcs"]["X_N"]["cell_rise"][1][0] = step["arcs"]["X_N"]["cell_rise"][1][0] / factor
    move = step_study.largest(step_study.moves(step, halved))["cell_rise"]
    assert move.where == "X_N at 20 ns and 0.5 fF"
    assert move.share == pytest.approx(factor - 1)
    assert (move.share < step_study.AGREEMENT) is passes


@pytest.mark.parametrize("shift, passes", [(0.199e-9, True), (0.201e-9, False)])
def test_constraint_is_held_to_one_percent_of_its_quarter(shift, passes):
    # 0.2 ns is 1% of the 20 ns quarter, though the setup itself moves by half its value
    halved = changed(("constraints", "A.setup.rise"), [0.0, 0.4e-9 + shift])
    move = step_study.largest(step_study.moves(result(), halved))["setup"]
    assert move.share == pytest.approx(shift / 20e-9)
    assert (move.share < step_study.AGREEMENT) is passes


def test_energy_adds_the_load_to_the_internal_figure():
    # 6 fJ internal at 0.7 ns and 0.5 fF, plus 0.5 fF times 1.8 V squared
    step = result()
    halved = copy.deepcopy(step)
    halved["power"]["X"][0][0] += 0.0762e-15
    move = step_study.largest(step_study.moves(step, halved))["energy"]
    assert move.step == pytest.approx(7.62e-15)
    assert move.share == pytest.approx(0.0762 / 7.6962)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_move_of_a_table_either_way_round(order):
    halved = result()
    halved["arcs"]["X"]["cell_fall"][0][1] *= 1.02
    halved["arcs"]["X_N"]["cell_fall"][1][0] *= 1.05
    found = step_study.moves(result(), halved)[::order]
    move = step_study.largest(found)["cell_fall"]
    assert move.where == "X_N at 20 ns and 0.5 fF"
    assert move.share == pytest.approx(0.05 / 1.05)


def test_figure_at_zero_that_moves_is_an_infinite_move():
    halved = changed(("capacitance", "PC"), 0.0)
    step = changed(("capacitance", "PC"), 0.0)
    assert by_table(step_study.moves(step, halved))["pin capacitance"] == 0
    assert by_table(step_study.moves(result(), halved))["pin capacitance"] == float("inf")


@pytest.mark.parametrize("path, value", [
    (("arcs", "X", "cell_rise", 1), [1e-9]),
    (("power", "X"), None),
    (("constraints", "A.setup.rise", 1), "late"),
    (("vdd",), float("nan")),
    (("capacitance",), []),
])
def test_garbled_or_missing_table_fails(path, value):
    with pytest.raises(StudyError):
        step_study.moves(result(), changed(path, value))


def test_figure_without_a_twin_fails():
    halved = result()
    halved["constraints"]["A.hold.rise"] = [1e-9, 30e-9]
    with pytest.raises(StudyError, match="no twin at the step"):
        step_study.moves(result(), halved)
    with pytest.raises(StudyError, match="no twin at the halved step"):
        step_study.moves(halved, result())


def write(folder, name, data):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(data if isinstance(data, str) else json.dumps(data))


def halved_run():
    """a run at half of every largest step of result(), with the same figures"""
    found = result()
    found["largest_step"] = {kind: [value / 2 for value in values] for kind, values in found["largest_step"].items()}
    return found


def test_report_lists_each_miss_and_fails(tmp_path):
    halved = halved_run()
    halved["arcs"]["X"]["cell_rise"][1][1] *= 1.3
    write(tmp_path / "step", "ecrl_buf_1__tt", result())
    write(tmp_path / "half", "ecrl_buf_1__tt", halved)
    out = tmp_path / "time_step.md"
    status = step_study.main(["--step", str(tmp_path / "step"), "--halved", str(tmp_path / "half"),
                              "--names", "ecrl_buf_1__tt", "--run", "test", "--out", str(out)])
    text = out.read_text()
    assert status == 1
    assert text.startswith(step_study.FIRST_LINE)
    assert "| ecrl_buf_1__tt | cell_rise | X at 20 ns and 5 fF | 440 ps | 572 ps | 23.077% |" in text
    assert "Tables that moved by 1% or more: 1." in text


def test_report_of_agreeing_runs_passes(tmp_path):
    write(tmp_path / "step", "ecrl_buf_1__tt", result())
    write(tmp_path / "half", "ecrl_buf_1__tt", halved_run())
    out = tmp_path / "time_step.md"
    assert step_study.main(["--step", str(tmp_path / "step"), "--halved", str(tmp_path / "half"),
                            "--names", "ecrl_buf_1__tt", "--run", "test", "--out", str(out)]) == 0
    assert "arcs 25 ps, 25 ps; searches 35 ps, 500 ps" in out.read_text()


@pytest.mark.parametrize("text", [None, "", "{", "[]"])
def test_missing_or_garbled_run_fails(tmp_path, text, capsys):
    write(tmp_path / "step", "ecrl_buf_1__tt", result())
    if text is not None:
        write(tmp_path / "half", "ecrl_buf_1__tt", text)
    assert step_study.main(["--step", str(tmp_path / "step"), "--halved", str(tmp_path / "half"),
                            "--names", "ecrl_buf_1__tt", "--run", "test", "--out", str(tmp_path / "out.md")]) == 1
    assert "step_study:" in capsys.readouterr().err


@pytest.mark.parametrize("factor, passes", [(1.0000005, True), (1.000002, False), (2.0, False), (0.5, False)])
def test_run_just_off_half_the_step_fails(tmp_path, factor, passes, capsys):
    halved = halved_run()
    halved["largest_step"]["searches"][1] *= factor
    write(tmp_path / "step", "ecrl_buf_1__tt", result())
    write(tmp_path / "half", "ecrl_buf_1__tt", halved)
    status = step_study.main(["--step", str(tmp_path / "step"), "--halved", str(tmp_path / "half"),
                              "--names", "ecrl_buf_1__tt", "--run", "test", "--out", str(tmp_path / "out.md")])
    assert (status == 0) is passes
    assert ("not half of the step's" in capsys.readouterr().err) is not passes


@pytest.mark.parametrize("steps", [None, {"arcs": [25e-12]}, {"arcs": [], "searches": []},
                                   {"arcs": "25e-12", "searches": [1e-10]}, {"arcs": [None], "searches": [1e-10]}])
def test_missing_or_garbled_steps_fail(steps):
    found = result()
    found["largest_step"] = steps
    with pytest.raises(StudyError):
        step_study.largest_steps(found)
