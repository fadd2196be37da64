import shutil
from pathlib import Path

import pytest

from ecrl import block_report

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "block_figures_small.tsv"


def test_utilisation_counts_the_netlist_cells_only():
    figures = block_report.read_figures(SMALL)

    # one ecrl_buf_1 of 9 sites in a core of 20 sites and one row, by hand 9 / 20
    assert figures.share("netlist") == pytest.approx(0.45, abs=1e-9)
    assert figures.share("tap") == pytest.approx(0.05, abs=1e-9)
    assert figures.share("fill") == pytest.approx(0.50, abs=1e-9)
    assert figures.counts("fill") == {"ecrl_tap": 10}


def test_report_lines(tmp_path):
    figures = block_report.read_figures(SMALL)
    wire = block_report.read_wire_length(CASES / "block_wire_length.txt")
    counts = {("tt_025C_1v80", 0.7): {"setup": 0, "max_capacitance": 1, "max_transition": 0, "pc_slew": 0}}
    text = block_report.report(figures, wire, 0, (442, 1), counts, "commit abc1234", "ecrl_adder4")
    assert text.splitlines()[0].startswith("Written by the block report")
    assert "commit abc1234" in text.splitlines()[0]
    assert "| utilisation of the netlist's cells | 45.0% |" in text
    assert "| taps at the tap distance | 5.0% |" in text
    assert "| taps as filler | 50.0% |" in text
    assert "| wire length | 3016.8 um |" in text
    assert "| tt_025C_1v80 | 0.7 ns | 0 | 1 | 0 | 0 |" in text
    assert "| signal pins short of two on-grid access points | 1 of 442 |" in text


def test_wire_length_sums_the_layers():
    wire = block_report.read_wire_length(CASES / "block_wire_length.txt")
    assert wire == {"met1": 1211.67, "met2": 1665.84, "met3": 139.24}


def test_violations_are_counted():
    assert block_report.count_violations(CASES / "block_route_two.rpt") == 2


def test_empty_violation_report_is_zero(tmp_path):
    path = tmp_path / "route_drc.rpt"
    path.write_text("")
    assert block_report.count_violations(path) == 0


@pytest.mark.parametrize("reader", [block_report.read_figures, block_report.read_wire_length,
                                    block_report.count_violations])
def test_missing_input_fails(tmp_path, reader):
    with pytest.raises(block_report.BlockReportError, match="cannot read"):
        reader(tmp_path / "absent")


def test_garbled_violation_report_fails(tmp_path):
    path = tmp_path / "route_drc.rpt"
    path.write_text("violation type: Short\nsomething else\n")
    with pytest.raises(block_report.BlockReportError, match="unread line"):
        block_report.count_violations(path)


def test_garbled_wire_length_fails(tmp_path):
    path = tmp_path / "wire_length.txt"
    text = (CASES / "block_wire_length.txt").read_text().replace("139.24um", "lots")
    path.write_text(text)
    with pytest.raises(block_report.BlockReportError, match="unread line"):
        block_report.read_wire_length(path)
    path.write_text("")
    with pytest.raises(block_report.BlockReportError, match="not a detailed-route"):
        block_report.read_wire_length(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("core_width_um\t9.6\n", ""), "lacks core_width_um"),
    (lambda text: text.replace("netlist", "logic"), "not an instance row"),
    (lambda text: text.replace("wall_s\t12.5", "wall_s\tslow"), "not a number"),
    (lambda text: text + "rows\t2\n", "given twice"),
    (lambda text: text + "garbage\n", "unread line"),
    (lambda text: text.replace("core_height_um\t3.33", "core_height_um\t0"), "empty core"),
])
def test_garbled_figures_fail(tmp_path, change, message):
    path = tmp_path / "figures.tsv"
    path.write_text(change(SMALL.read_text()))
    with pytest.raises(block_report.BlockReportError, match=message):
        block_report.read_figures(path)


def test_command_fails_on_violations(tmp_path):
    shutil.copy(SMALL, tmp_path / "figures.tsv")
    shutil.copy(CASES / "block_wire_length.txt", tmp_path / "wire_length.txt")
    shutil.copy(CASES / "block_route_two.rpt", tmp_path / "route_drc.rpt")
    shutil.copy(CASES / "block_timing_counts.tsv", tmp_path / "timing_counts.tsv")
    shutil.copy(CASES / "pin_access_two_points.tsv", tmp_path / "access_points.tsv")
    out = tmp_path / "block.md"
    assert block_report.main(["--block", str(tmp_path), "--top", "ecrl_adder4", "--run", "commit abc1234",
                              "--out", str(out)]) == 1
    assert "| detailed-route violations | 2 |" in out.read_text()
    (tmp_path / "route_drc.rpt").write_text("")
    assert block_report.main(["--block", str(tmp_path), "--top", "ecrl_adder4", "--run", "commit abc1234",
                              "--out", str(out)]) == 0
    (tmp_path / "timing_counts.tsv").unlink()
    assert block_report.main(["--block", str(tmp_path), "--top", "ecrl_adder4", "--run", "commit abc1234",
                              "--out", str(out)]) == 1
