import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH_LEF = FLOW_HOME / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs.tlef"
CELLS = ["ecrl_buf_1", "ecrl_buf_2", "ecrl_and2_1", "ecrl_ao21_1", "ecrl_tap"]


def read_lefs(tmp_path, wells):
    lines = [f"read_lef {TECH_LEF}"]
    if wells:
        lines.append(f"source {ROOT / 'flow' / 'wells.tcl'}")
    lines.append(f"read_lef {ROOT / 'lef' / 'ecrl_site.lef'}")
    lines += [f"read_lef {ROOT / 'lef' / (cell + '.lef')}" for cell in CELLS]
    lines.append("set count 0")
    lines.append("foreach library [[ord::get_db] getLibs] { incr count [llength [$library getMasters]] }")
    lines.append("puts \"read $count masters\"")
    script = tmp_path / "read.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["openroad", "-exit", "-no_init", str(script)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


def test_lefs_read_without_warnings(tmp_path):
    log = read_lefs(tmp_path, wells=True)
    assert "WARNING" not in log and "ERROR" not in log, log
    assert f"read {len(CELLS)} masters" in log


def test_without_the_well_layers_the_cells_warn(tmp_path):
    log = read_lefs(tmp_path, wells=False)
    assert "undefined layer (pwell)" in log and "undefined layer (nwell)" in log


def test_stream_without_its_def_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "stream.py"),
                             "--def", str(tmp_path / "absent.def"), "--top", "ecrl_adder4",
                             "--lef", str(TECH_LEF), "--gds", str(tmp_path / "absent.gds"),
                             "--out", str(tmp_path / "out.gds")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "no file" in result.stderr


def stream(tmp_path, streams, top="mini"):
    lefs = [TECH_LEF, ROOT / "lef" / "ecrl_site.lef", ROOT / "lef" / "ecrl_buf_1.lef", ROOT / "lef" / "ecrl_tap.lef"]
    for path in streams:
        assert path.is_file(), f"{path} is not built"
    return subprocess.run([sys.executable, str(ROOT / "flow" / "stream.py"),
                           "--def", str(ROOT / "tests" / "cases" / "block_stream_two_cells.def"), "--top", top,
                           "--lef", *map(str, lefs), "--gds", *map(str, streams),
                           "--out", str(tmp_path / "out.gds")], capture_output=True, text=True, timeout=120)


def test_stream_takes_every_cell_from_its_own_stream(tmp_path):
    built = ROOT / "build" / "gds"
    result = stream(tmp_path, [built / "ecrl_tap.gds", built / "ecrl_buf_1.gds"])
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.gds").stat().st_size > 0


def test_stream_without_a_cells_stream_fails(tmp_path):
    result = stream(tmp_path, [ROOT / "build" / "gds" / "ecrl_tap.gds"])
    assert result.returncode == 1
    assert "no stream for ecrl_buf_1" in result.stderr


def test_stream_of_a_top_the_def_lacks_fails(tmp_path):
    built = ROOT / "build" / "gds"
    result = stream(tmp_path, [built / "ecrl_tap.gds", built / "ecrl_buf_1.gds"], top="other")
    assert result.returncode == 1
    assert "holds no cell other" in result.stderr
