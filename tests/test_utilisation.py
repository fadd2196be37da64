import re
import shutil
from pathlib import Path

import pytest

from ecrl import utilisation

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PLACEMENT_ERROR = "[ERROR DPL-0036] Detailed placement failed."


def lay_step(study, stated, kind):
    """one run folder of the study from the cases, as the Makefile's recipe leaves it"""
    folder = study / str(stated)
    folder.mkdir(parents=True)
    if kind in ("clean", "violations", "access", "load"):
        shutil.copy(CASES / "utilisation_status_finished.tsv", folder / "status.tsv")
        shutil.copy(CASES / "utilisation_flow_routed.txt", folder / "flow.log")
        figures = (CASES / "block_figures_small.tsv").read_text()
        (folder / "figures.tsv").write_text(figures.replace("utilisation_stated\t45", f"utilisation_stated\t{stated}"))
        shutil.copy(CASES / "block_wire_length.txt", folder / "wire_length.txt")
        # one violation, the least that is not clean
        violations = (CASES / "block_route_two.rpt").read_text().splitlines(keepends=True)[:3]
        (folder / "route_drc.rpt").write_text("".join(violations) if kind == "violations" else "")
        access = "pin_access_one_point.tsv" if kind == "access" else "pin_access_two_points.tsv"
        shutil.copy(CASES / access, folder / "access_points.tsv")
        counts = (CASES / "block_timing_counts.tsv").read_text()
        if kind == "load":
            # one max-capacitance violation at one corner and quarter, the least that is not clean
            counts = counts.replace("tt_025C_1v80\t0.7\t0\t0\t0\t0", "tt_025C_1v80\t0.7\t0\t1\t0\t0")
        (folder / "timing_counts.tsv").write_text(counts)
    elif kind == "failed":
        shutil.copy(CASES / "utilisation_status_failed.tsv", folder / "status.tsv")
        shutil.copy(CASES / "utilisation_flow_placement.txt", folder / "flow.log")
    elif kind == "timed_out":
        shutil.copy(CASES / "utilisation_status_timed_out.tsv", folder / "status.tsv")
        shutil.copy(CASES / "utilisation_flow_unfinished.txt", folder / "flow.log")
    else:
        raise ValueError(kind)
    return folder


def lay_study(tmp_path, kinds):
    study = tmp_path / "utilisation"
    for stated, kind in kinds.items():
        lay_step(study, stated, kind)
    return study


def run(study, steps, out):
    return utilisation.main(["report", "--study", str(study), "--steps", *map(str, steps),
                             "--run", "commit abc1234", "--out", str(out)])


def test_clean_step_reads_the_block_figures(tmp_path):
    study = lay_study(tmp_path, {50: "clean"})
    step = utilisation.read_step(study / "50", 50)
    assert step.clean and not step.failed
    row = utilisation.row(step)

    # block_figures_small.tsv by hand: 9 of 20 sites for the netlist, 1 tap, fills left out
    assert row == "| 50% | 45.0% | 5.0% | 9.60 x 3.33 um, 1 rows | 0 | 0 | 0 | 0 | 3016.8 um | 12.5 s | clean |"


def test_failed_step_is_reported_with_its_message(tmp_path):
    study = lay_study(tmp_path, {50: "clean", 60: "failed"})
    out = tmp_path / "utilisation.md"
    assert run(study, [50, 60], out) == 0
    text = out.read_text()
    assert f"| 60% |  |  |  |  |  |  |  |  | 0.4 s to the failure | {PLACEMENT_ERROR} |" in text
    assert "The highest clean step is 50%." in text


def test_timed_out_step_is_reported_with_the_limit(tmp_path):
    study = lay_study(tmp_path, {50: "timed_out"})
    step = utilisation.read_step(study / "50", 50)
    assert step.failed
    assert step.message == "time-out after 1200 s"


def test_step_with_violations_is_not_clean(tmp_path):
    study = lay_study(tmp_path, {50: "clean", 60: "violations"})
    steps = utilisation.read_study(study, [50, 60])
    assert not steps[1].failed and not steps[1].clean
    assert utilisation.result(steps[1]) == "1 detailed-route violation"
    assert utilisation.highest_clean(steps).stated == 50


def test_a_pin_short_of_access_points_is_not_clean(tmp_path):
    study = lay_study(tmp_path, {50: "clean", 60: "access"})
    steps = utilisation.read_study(study, [50, 60])
    assert utilisation.result(steps[1]) == "1 pin short of access points"
    assert utilisation.highest_clean(steps).stated == 50


def test_a_load_violation_is_not_clean(tmp_path):
    study = lay_study(tmp_path, {50: "load", 60: "clean"})
    steps = utilisation.read_study(study, [60, 50])
    assert utilisation.result(steps[1]) == "1 load violation"
    assert "| 1 | 3016.8 um |" in utilisation.row(steps[1])
    assert utilisation.highest_clean(steps).stated == 60


@pytest.mark.parametrize("missing", ["access_points.tsv", "timing_counts.tsv"])
def test_a_finished_step_without_its_checks_fails(tmp_path, missing):
    study = lay_study(tmp_path, {50: "clean"})
    (study / "50" / missing).unlink()
    with pytest.raises(utilisation.UtilisationError, match="cannot read"):
        utilisation.read_step(study / "50", 50)


@pytest.mark.parametrize("kinds, highest", [
    ({50: "clean", 60: "load", 70: "clean"}, 70),
    ({50: "clean", 60: "clean", 70: "access"}, 60),
    ({50: "clean", 60: "failed", 70: "clean"}, 70),
    ({50: "clean", 60: "clean", 70: "failed"}, 60),
    ({50: "failed", 60: "clean", 70: "violations"}, 60),
    ({50: "violations", 60: "failed", 70: "clean"}, 70),
])
@pytest.mark.parametrize("order", [1, -1])
def test_highest_clean_step(tmp_path, kinds, highest, order):
    study = lay_study(tmp_path, kinds)
    steps = utilisation.read_study(study, list(kinds)[::order])
    assert utilisation.highest_clean(steps).stated == highest


def test_no_clean_step_fails(tmp_path):
    study = lay_study(tmp_path, {50: "violations", 60: "failed"})
    out = tmp_path / "utilisation.md"
    assert run(study, [50, 60], out) == 1
    assert "No step is clean." in out.read_text()


def test_report_names_its_run_and_says_it_is_generated(tmp_path):
    study = lay_study(tmp_path, {50: "clean", 60: "failed"})
    out = tmp_path / "utilisation.md"
    assert run(study, [50, 60], out) == 0
    first = out.read_text().splitlines()[0]
    assert first.startswith("Written by the utilisation study")
    assert "commit abc1234, 8 cores, 2 threads a step" in first


def test_missing_step_folder_fails(tmp_path):
    study = lay_study(tmp_path, {50: "clean"})
    with pytest.raises(utilisation.UtilisationError, match="no run folder"):
        utilisation.read_study(study, [50, 60])
    out = tmp_path / "utilisation.md"
    assert run(study, [50, 60], out) == 1
    assert not out.exists()


@pytest.mark.parametrize("kind, spoil, message", [
    ("clean", lambda folder: (folder / "status.tsv").unlink(), "cannot read"),
    ("failed", lambda folder: (folder / "flow.log").unlink(), "cannot read"),
    ("clean", lambda folder: (folder / "figures.tsv").unlink(), "cannot read"),
    ("clean", lambda folder: (folder / "wire_length.txt").unlink(), "cannot read"),
    ("clean", lambda folder: (folder / "route_drc.rpt").unlink(), "cannot read"),
    ("clean", lambda folder: (folder / "status.tsv").write_text("exit\t0\n"), "lacks wall_ms"),
    ("clean", lambda folder: (folder / "status.tsv").write_text(
        (CASES / "utilisation_status_finished.tsv").read_text() + "exit\t0\n"), "given twice"),
    ("clean", lambda folder: (folder / "status.tsv").write_text(
        (CASES / "utilisation_status_finished.tsv").read_text().replace("19881", "quick")), "unread line"),
    ("failed", lambda folder: shutil.copy(CASES / "utilisation_flow_unfinished.txt", folder / "flow.log"),
     "no error line"),
    ("clean", lambda folder: shutil.copy(CASES / "utilisation_flow_placement.txt", folder / "flow.log"),
     "exited 0 after the error line"),
    ("clean", lambda folder: (folder / "figures.tsv").write_text(
        (folder / "figures.tsv").read_text().replace("utilisation_stated\t50", "utilisation_stated\t60")),
     "states 60%"),
    ("clean", lambda folder: (folder / "figures.tsv").write_text(
        (folder / "figures.tsv").read_text().replace("threads\t2", "threads\t1")), "ran 1 threads"),
    ("clean", lambda folder: (folder / "figures.tsv").write_text(
        (folder / "figures.tsv").read_text() + "garbage\n"), "unread line"),
])
def test_garbled_step_fails(tmp_path, kind, spoil, message):
    study = lay_study(tmp_path, {50: kind})
    spoil(study / "50")
    with pytest.raises(utilisation.UtilisationError, match=message):
        utilisation.read_study(study, [50])


def test_steps_on_different_threads_fail(tmp_path):
    study = lay_study(tmp_path, {50: "clean", 60: "failed"})
    status = study / "60" / "status.tsv"
    status.write_text(status.read_text().replace("threads\t2", "threads\t1"))
    with pytest.raises(utilisation.UtilisationError, match="different threads"):
        utilisation.read_study(study, [50, 60])


@pytest.mark.parametrize("log, line", [
    (["[INFO GPL-0001] start", "[ERROR GPL-0302] Use a higher -density", "Error: block.tcl, 64 GPL-0302"],
     "[ERROR GPL-0302] Use a higher -density"),
    (["[INFO ORD-0030] Using 2 thread(s).", "Error: block.tcl, 42 can't read \"site\": no such variable"],
     "Error: block.tcl, 42 can't read \"site\": no such variable"),
    (["block: UTILISATION reads 'high', not a percentage"], "block: UTILISATION reads 'high', not a percentage"),
    (["[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported.", "[INFO DRT-0198] Complete."], None),
])
def test_first_error_line(tmp_path, log, line):
    path = tmp_path / "flow.log"
    path.write_text("\n".join(log) + "\n")
    assert utilisation.first_error(path) == line


def test_makefile_routes_the_highest_clean_step_of_the_report():
    report = (ROOT / "reports" / "utilisation.md").read_text()
    makefile = (ROOT / "Makefile").read_text()
    chosen = re.findall(r"^The highest clean step is ([0-9]+)%\.$", report, re.MULTILINE)
    assert len(chosen) == 1, "reports/utilisation.md names no single highest clean step"
    committed = re.findall(r"^UTILISATION = ([0-9]+)$", makefile, re.MULTILINE)
    assert committed == chosen


def test_report_holds_a_row_for_every_step_of_the_makefile():
    report = (ROOT / "reports" / "utilisation.md").read_text()
    makefile = (ROOT / "Makefile").read_text()
    steps = re.search(r"^STEPS = ([0-9 ]+)$", makefile, re.MULTILINE).group(1).split()
    rows = re.findall(r"^\| ([0-9]+)% \|", report, re.MULTILINE)
    assert rows == steps
