import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ecrl import pin_access, rules

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
BUILT = ROOT / "build" / "block" / "access_points.tsv"
HEADER = "\t".join(pin_access.COLUMNS)


def case(name):
    return pin_access.read_report(CASES / f"pin_access_{name}.tsv")


def written(tmp_path, text):
    path = tmp_path / "access_points.tsv"
    path.write_text(text)
    return path


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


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


# the writer and the reader on a block routed by flow/block.tcl

def route(folder, abstract):
    """three buffers of the given abstract placed and routed, and their access points written"""
    need("openroad")
    folder.mkdir()
    (folder / "rules.tcl").write_text(rules.tcl(rules.load()))

    # the met4 straps of the supply grid need a core wider than three buffers give at the block's
    # utilisation, so the case runs at 10%
    environment = dict(os.environ, BLOCK_DIR=str(folder), NETLIST=str(CASES / "pin_access_chain.v"),
                       TOP="pin_access_chain", CELL_LEFS=f"{abstract} {ROOT / 'lef' / 'ecrl_tap.lef'}",
                       SITE_LEF=str(ROOT / "lef" / "ecrl_site.lef"),
                       LIBERTY=str(ROOT / "lib" / "ecrl__tt_025C_1v80.lib"), SETTINGS=str(folder / "rules.tcl"),
                       UTILISATION="10", FLOW_HOME=str(FLOW_HOME))
    flow = subprocess.run(["openroad", "-threads", "2", "-exit", "-no_init", str(ROOT / "flow" / "block.tcl")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert flow.returncode == 0, flow.stdout[-3000:] + flow.stderr
    assert (folder / "route_drc.rpt").read_text() == "", "the case block routes with violations"
    write_points(folder)
    return folder / "access_points.tsv"


def write_points(folder, top="pin_access_chain"):
    environment = dict(os.environ, BLOCK_DIR=str(folder), TOP=top)
    result = subprocess.run(["openroad", "-python", "-exit", str(ROOT / "flow" / "access_points.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    return result


@pytest.fixture(scope="module")
def one_track(tmp_path_factory):
    return route(tmp_path_factory.mktemp("access") / "one_track", CASES / "pin_access_one_track.lef")


@pytest.fixture(scope="module")
def two_tracks(tmp_path_factory):
    return route(tmp_path_factory.mktemp("access") / "two_tracks", CASES / "pin_access_two_tracks.lef")


def test_one_track_pad_is_listed_and_fails(one_track):
    rows = pin_access.read_report(one_track)
    assert one_track.read_text().startswith("# written by flow/access_points.py")
    listed = {(row.instance, row.pin) for row in rows}
    assert listed == {(instance, pin) for instance in ("u_first", "u_second", "u_third")
                      for pin in ("A", "A_N", "PC", "X", "X_N")}
    assert pin_access.misses(rows) == [pin_access.Miss(instance, "ecrl_buf_1", "A", 1)
                                       for instance in ("u_first", "u_second", "u_third")]
    command = subprocess.run([sys.executable, "-m", "ecrl.pin_access", "--report", str(one_track)], cwd=ROOT,
                             capture_output=True, text=True, timeout=120)
    assert command.returncode == 1, command.stderr
    assert command.stdout.splitlines()[:3] == [f"{instance} ecrl_buf_1 A: 1 on-grid access points"
                                               for instance in ("u_first", "u_second", "u_third")]


def test_two_track_pad_passes(two_tracks):
    rows = pin_access.read_report(two_tracks)
    counts = pin_access.on_grid_counts(rows)
    assert [counts[(instance, "ecrl_buf_1", "A")] for instance in ("u_first", "u_second", "u_third")] == [2, 2, 2]
    assert pin_access.misses(rows) == []


# a copy of the routed case with every access point of pin A taken out of the database
STRIP = """
import os
import odb
from openroad import Design, Tech

# the technology stays bound to a name, since openroad crashes in readDb once it has been collected
tech = Tech()
design = Design(tech)
design.readDb(os.environ["DATABASE"])
doomed = [point for point in design.getBlock().getAccessPoints()
          if point.getMPin() is not None and point.getMPin().getMTerm().getName() == "A"]
for point in doomed:
    odb.dbAccessPoint.destroy(point)
design.writeDb(os.environ["DATABASE"])
"""


def test_a_pin_without_points_keeps_its_row(two_tracks, tmp_path):
    copy = tmp_path / "stripped"
    copy.mkdir()
    shutil.copy(two_tracks.parent / "pin_access_chain.odb", copy)
    (tmp_path / "strip.py").write_text(STRIP)
    result = subprocess.run(["openroad", "-python", "-exit", str(tmp_path / "strip.py")], capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, DATABASE=str(copy / "pin_access_chain.odb")))
    assert result.returncode == 0, result.stderr
    write_points(copy)
    rows = pin_access.read_report(copy / "access_points.tsv")
    assert [(row.instance, row.layer) for row in rows if row.pin == "A"] == [
        ("u_first", None), ("u_second", None), ("u_third", None)]
    assert [miss.count for miss in pin_access.misses(rows)] == [0, 0, 0]


def test_writer_without_a_setting_fails():
    need("openroad")
    environment = {name: value for name, value in os.environ.items() if name not in ("BLOCK_DIR", "TOP")}
    environment["TOP"] = "pin_access_chain"
    result = subprocess.run(["openroad", "-python", "-exit", str(ROOT / "flow" / "access_points.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert "access points: BLOCK_DIR is not set" in result.stderr


def test_writer_without_a_database_fails(tmp_path):
    need("openroad")
    environment = dict(os.environ, BLOCK_DIR=str(tmp_path), TOP="pin_access_chain")
    result = subprocess.run(["openroad", "-python", "-exit", str(ROOT / "flow" / "access_points.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 1
    assert "no routed block at" in result.stderr
    assert not (tmp_path / "access_points.tsv").exists()


# the built block against a count by hand

def test_hand_count_of_one_pin_in_the_built_block():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is not built; make block writes it")
    rows = pin_access.read_report(BUILT)
    assert {row.master for row in rows if row.instance == "u_a0_d0"} == {"ecrl_buf_1"}

    # X_N of ecrl_buf_1 in lef/ecrl_buf_1.lef, in cell coordinates. The instance origin lies on whole
    # sites and rows, so the li1 tracks fall at x = 0.24 + 0.48 i and the met1 tracks at
    # y = 0.185 + 0.37 j inside the cell in any orientation: 4.32 - 0.24 and 3.33 - 0.185 are
    # tracks too. Crossings inside each rectangle of the pin, edges included:
    #   2.555 2.150 2.725 2.860  x 2.64, y 2.405 2.775                 2
    #   1.835 1.820 2.725 2.150  x 2.16 2.64, y 2.035                  2
    #   2.555 0.565 2.725 1.820  x 2.64, y 0.925 1.295 1.665           3
    #   3.035 0.565 3.205 0.645  x 3.12, no y (0.555 lies below)       0
    #   2.555 0.395 3.205 0.565  x 2.64 3.12, y 0.555                  2
    #   2.555 0.315 2.725 0.395  no y                                  0
    #   3.035 0.315 3.205 0.395  no y                                  0
    # No crossing lies in two rectangles, so the pin has 9 distinct on-grid crossings.
    assert pin_access.on_grid_counts(rows)[("u_a0_d0", "ecrl_buf_1", "X_N")] == 9
