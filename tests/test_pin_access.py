from pathlib import Path

import pytest

from ecrl import pin_access, rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
HEADER = "\t".join(pin_access.COLUMNS)


def case(name):
    return pin_access.read_report(CASES / f"pin_access_{name}.tsv")


def written(tmp_path, text):
    path = tmp_path / "access_points.tsv"
    path.write_text(text)
    return path


# the reader

def test_two_distinct_points_are_required():
    assert pin_access.required_points() == rules.load()["pin_grid"]["crossings"] == 2


def test_two_distinct_points_pass():
    assert pin_access.misses(case("two_points")) == []


def test_one_point_misses_and_is_named():
    assert pin_access.misses(case("one_point")) == [pin_access.Miss("u_one", "ecrl_buf_1", "A", 1)]


def test_the_same_point_twice_counts_once():
    assert pin_access.misses(case("same_point")) == [pin_access.Miss("u_one", "ecrl_buf_1", "A", 1)]


def test_off_grid_points_do_not_count():
    assert pin_access.on_grid_counts(case("off_grid"))[("u_one", "ecrl_buf_1", "A")] == 1
    assert pin_access.misses(case("off_grid")) == [pin_access.Miss("u_one", "ecrl_buf_1", "A", 1)]


def test_a_pin_without_points_misses_with_none():
    rows = case("no_point")
    assert rows[0].layer is None and not rows[0].on_grid
    assert pin_access.misses(rows) == [pin_access.Miss("u_one", "ecrl_buf_1", "A", 0)]


def test_the_limit_comes_from_the_caller():
    rows = case("two_points")
    assert pin_access.misses(rows, required=3) == [pin_access.Miss("u_one", "ecrl_buf_1", "A", 2),
                                                   pin_access.Miss("u_one", "ecrl_buf_1", "PC", 2)]
    assert pin_access.misses(case("one_point"), required=1) == []


@pytest.mark.parametrize("missing_first", [True, False])
def test_only_the_missing_instance_is_named(tmp_path, missing_first):
    missing = (CASES / "pin_access_one_point.tsv").read_text().splitlines()[2:]
    passing = [line.replace("u_one", "u_two") for line in
               (CASES / "pin_access_two_points.tsv").read_text().splitlines()[2:]]
    body = missing + passing if missing_first else passing + missing
    rows = pin_access.read_report(written(tmp_path, "\n".join([HEADER] + body) + "\n"))
    assert pin_access.misses(rows) == [pin_access.Miss("u_one", "ecrl_buf_1", "A", 1)]


def test_missing_report_fails(tmp_path):
    with pytest.raises(pin_access.PinAccessError, match="cannot read"):
        pin_access.read_report(tmp_path / "absent.tsv")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("# written by flow/access_points.py\n", "is empty"),
    (HEADER + "\n", "lists no pin"),
])
def test_empty_report_fails(tmp_path, text, message):
    with pytest.raises(pin_access.PinAccessError, match=message):
        pin_access.read_report(written(tmp_path, text))


@pytest.mark.parametrize("old, new, message", [
    ("on_grid\n", "on_grid\tlength\n", "unknown column 'length'"),
    ("\ty_um\t", "\ty\t", "unknown column 'y'"),
    ("x_um\ty_um", "x_um\tx_um", "given twice"),
    ("50.64", "50,64", "x_um '50,64' is not a number"),
    ("50.64\t41.255", "50.64\tnan", "y_um 'nan' is not a number"),
    ("ecrl_buf_1\tPC\tR0\tli1\t49.2\t42.735", "ecrl_buf_1\t\tR0\tli1\t49.2\t42.735",
     "no pin in the row of instance 'u_one'"),
    ("u_one\tecrl_buf_1\tPC\tR0\tli1\t49.2\t42.735\tyes", "u_one", "1 fields where the header has 8"),
    ("R0\tli1\t49.2\t42.735", "N\tli1\t49.2\t42.735", "unknown orientation 'N'"),
    ("42.735\tyes", "42.735\tmaybe", "on_grid reads 'maybe'"),
    ("li1\t50.4\t41.255\tno", "-\t50.4\t41.255\tno", "must mark layer, x_um, y_um and on_grid"),
    ("R0\tli1\t49.2\t42.735", "MX\tli1\t49.2\t42.735", "given as ecrl_buf_1 R0 and as ecrl_buf_1 MX"),
    ("PC\tR0\tli1\t49.2\t42.735\tyes", "PC\tR0\t-\t-\t-\t-", "both with and without access points"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    text = (CASES / "pin_access_two_points.tsv").read_text()
    assert text.count(old) == 1
    with pytest.raises(pin_access.PinAccessError, match=message):
        pin_access.read_report(written(tmp_path, text.replace(old, new)))


def test_report_without_header_fails(tmp_path):
    lines = (CASES / "pin_access_two_points.tsv").read_text().splitlines()
    path = written(tmp_path, "\n".join([lines[0]] + lines[2:]) + "\n")
    with pytest.raises(pin_access.PinAccessError, match="no header"):
        pin_access.read_report(path)


def test_unreadable_rule_table_fails(monkeypatch):
    monkeypatch.setattr(pin_access.rules, "load", lambda: {"pin_grid": {"crossings": "two"}})
    with pytest.raises(pin_access.PinAccessError, match="not a count"):
        pin_access.required_points()


def test_command_names_the_miss_and_fails(capsys):
    assert pin_access.main(["--report", str(CASES / "pin_access_one_point.tsv")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "u_one ecrl_buf_1 A: 1 on-grid access points"
    assert out[-1] == ("pin access: 1 of 2 signal pins on 1 instances have fewer than 2 distinct on-grid "
                       "access points")


def test_command_passes_two_points(capsys):
    assert pin_access.main(["--report", str(CASES / "pin_access_two_points.tsv")]) == 0
    assert capsys.readouterr().out.startswith("pin access: 0 of 2 signal pins")


def test_command_fails_on_a_garbled_report(tmp_path, capsys):
    assert pin_access.main(["--report", str(written(tmp_path, "garbage\n"))]) == 1
    assert "no header" in capsys.readouterr().err
