import os
import time

import pytest

from ecrl import stage


def record(path, text, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (when, when))


def test_counts_only_records_written_since_the_start(tmp_path):
    start = time.time()
    record(tmp_path / "a" / "logic.log.cmd", "cd x && stdbuf -oL ngspice -b logic.sp\n", start + 1)
    record(tmp_path / "b" / "old.log.cmd", "cd x && ngspice -b old.sp\n", start - 1)
    record(tmp_path / "c" / "drc.log.cmd", "cd x && magic -dnull drc.tcl\n", start + 1)
    assert stage.ngspice_runs(tmp_path, start) == 1


def test_no_records_counts_zero(tmp_path):
    assert stage.ngspice_runs(tmp_path / "absent", time.time()) == 0


def test_exit_status_is_passed_on(capsys):
    assert stage.main(["failing", "--", "false"]) == 1
    assert "stage failing:" in capsys.readouterr().out
    assert stage.main(["passing", "--", "true"]) == 0


def test_unreadable_record_fails(tmp_path):
    (tmp_path / "logic.log.cmd").mkdir()
    with pytest.raises(OSError):
        stage.ngspice_runs(tmp_path, 0)
