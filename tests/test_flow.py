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
