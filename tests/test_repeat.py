import shutil
from pathlib import Path

import pytest

from ecrl import repeat

CASES = Path(__file__).parent / "cases"
TOP = "mini"


def lay_run(folder):
    """a finished block run from the cases: figures, an empty violation report, wire length and DEF"""
    folder.mkdir(parents=True)
    shutil.copy(CASES / "block_figures_small.tsv", folder / "figures.tsv")
    (folder / "route_drc.rpt").write_text("")
    shutil.copy(CASES / "block_wire_length.txt", folder / "wire_length.txt")
    shutil.copy(CASES / "block_stream_two_cells.def", folder / f"{TOP}.def")
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def check(tmp_path):
    return repeat.main(["--first", str(tmp_path / "first"), "--second", str(tmp_path / "second"), "--top", TOP])


@pytest.fixture
def runs(tmp_path):
    lay_run(tmp_path / "first")
    return lay_run(tmp_path / "second")


def test_equal_runs_pass(tmp_path, runs, capsys):
    # wall time and thread count are not part of the result
    edit(runs / "figures.tsv", "wall_s\t12.5", "wall_s\t14.0")
    assert check(tmp_path) == 0
    assert "block repeat: equal" in capsys.readouterr().out


def test_wire_length_one_hundredth_apart_fails(tmp_path, runs, capsys):
    edit(runs / "wire_length.txt", "1211.67um", "1211.68um")
    assert check(tmp_path) == 1
    assert "wire length 3016.75 um against 3016.76 um" in capsys.readouterr().err


def test_wire_length_lower_in_the_first_run_fails(tmp_path, runs):
    edit(tmp_path / "first" / "wire_length.txt", "139.24um", "139.23um")
    assert check(tmp_path) == 1


@pytest.mark.parametrize("which", ["first", "second"])
def test_different_violation_count_fails(tmp_path, runs, which, capsys):
    shutil.copy(CASES / "block_route_two.rpt", tmp_path / which / "route_drc.rpt")
    assert check(tmp_path) == 1
    expected = "violations 0 against 2" if which == "second" else "violations 2 against 0"
    assert expected in capsys.readouterr().err


def test_different_def_fails(tmp_path, runs, capsys):
    text = (runs / f"{TOP}.def").read_text()
    placed = next(line for line in text.splitlines() if "PLACED" in line)
    edit(runs / f"{TOP}.def", placed, placed.replace(" N ;", " FS ;"))
    assert check(tmp_path) == 1
    assert f"{TOP}.def differs first at line" in capsys.readouterr().err


def test_def_with_a_line_more_fails(tmp_path, runs, capsys):
    path = runs / f"{TOP}.def"
    path.write_text(path.read_text() + "\n")
    assert check(tmp_path) == 1
    assert "lines against" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    lay_run(tmp_path / "first")
    assert check(tmp_path) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("file", ["figures.tsv", "route_drc.rpt", "wire_length.txt", f"{TOP}.def"])
def test_run_missing_a_file_fails(tmp_path, runs, file):
    (runs / file).unlink()
    assert check(tmp_path) == 1


def test_garbled_wire_length_fails(tmp_path, runs):
    edit(runs / "wire_length.txt", "139.24um", "lots")
    assert check(tmp_path) == 1
