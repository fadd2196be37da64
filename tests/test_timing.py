from pathlib import Path

import pytest

from ecrl import ROOT, liberty, timing

CASES = Path(__file__).parent / "cases"

# three paths and one net taken from the timing run of the routed block at 50% on commit b04ff85,
# tt_025C_1v80 and a 0.7 ns quarter
PATHS = CASES / "timing_paths.rpt"
SPEF = CASES / "timing_net.spef"


@pytest.fixture(scope="module")
def typical():
    return liberty.load(ROOT / "lib" / "ecrl__tt_025C_1v80.lib")


def header():
    return f"{timing.FIRST_LINE}\n{timing.HEADER}\n"


def write_rows(tmp_path, body):
    path = tmp_path / "timing_tt_025C_1v80.tsv"
    path.write_text(header() + body)
    return path


def rows(*lines):
    found = [timing.Row(0.7, "driving_cell", "ecrl_buf_2/X", None, None, None)]
    for kind, pin, limit, value, slack in lines:
        found.append(timing.Row(0.7, kind, pin, limit, value, slack))
    return found


def paths():
    return {0.7: timing.read_paths(PATHS)}


DRIVERS = (("max_capacitance", "u_carry2_d3/X", 0.005, 0.004, 0.001),
           ("max_capacitance", "u_sum2_d7/X", 0.005, 0.004, 0.001))


def test_rows_are_read(tmp_path):
    path = write_rows(tmp_path, "0.7\tsetup\tu1/A\t\t\t0.32\n0.7\tmax_capacitance\tu1/X\t0.005\t0.0048\t0.0002\n")
    found = timing.read_rows(path)
    assert found[0] == timing.Row(0.7, "setup", "u1/A", None, None, 0.32)
    assert found[1].limit == 0.005 and found[1].value == 0.0048


@pytest.mark.parametrize("body, message", [
    ("", "holds no row"),
    ("0.7\tsetup\tu1/A\t\t\n", "unread line"),
    ("0.7\thold\tu1/A\t\t\t0.3\n", "unread line"),
    ("0.7\tsetup\tu1/A\t0.1\t\t0.3\n", "setup row with limit"),
    ("0.7\tsetup\tu1/A\t\t\tslow\n", "not a number"),
    ("0.7\tmax_capacitance\tu1/X\t0.005\t\t0.001\n", "max_capacitance row with value"),
])
def test_garbled_rows_fail(tmp_path, body, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.read_rows(write_rows(tmp_path, body))


def test_rows_without_their_header_fail(tmp_path):
    path = tmp_path / "timing_tt_025C_1v80.tsv"
    path.write_text(timing.HEADER + "\n0.7\tsetup\tu1/A\t\t\t0.32\n")
    with pytest.raises(timing.TimingError, match="not a report of flow/sta.tcl"):
        timing.read_rows(path)


def test_missing_rows_fail(tmp_path):
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.read_rows(tmp_path / "absent.tsv")


def test_a_slack_just_under_zero_counts(typical):
    found = timing.counts(rows(("setup", "u1/A", None, None, -1e-6), ("setup", "u1/A_N", None, None, 0.0),
                               ("max_transition", "u_carry2_d3/X", 0.6, 0.600001, -1e-6),
                               ("max_transition", "u_sum2_d7/X", 0.6, 0.6, 0.0), *DRIVERS), paths(), typical)
    assert found[0.7] == {"setup": 1, "max_capacitance": 0, "max_transition": 1, "pc_slew": 0}


def test_a_load_just_over_its_limit_counts(typical):
    over = ("max_capacitance", "u_carry2_d3/X", 0.005, 0.005001, -1e-6)
    found = timing.counts(rows(over, DRIVERS[1]), paths(), typical)
    assert found[0.7]["max_capacitance"] == 1


def test_an_operand_load_is_held_to_its_driving_cell(typical):
    # ecrl_buf_2's X holds 10 fF
    found = timing.counts(rows(("input_load", "A[0]", None, 0.010001, None), ("input_load", "A[1]", None, 0.01, None),
                               *DRIVERS), paths(), typical)
    assert found[0.7]["max_capacitance"] == 1


def test_an_instance_launching_no_path_fails(typical):
    with pytest.raises(timing.TimingError, match="no path is launched by u_lost"):
        timing.counts(rows(("max_capacitance", "u_lost/X", 0.005, 0.004, 0.001), *DRIVERS), paths(), typical)


def test_a_zero_pc_slew_counts(tmp_path, typical):
    text = PATHS.read_text().replace("0.210000    0.000000    2.450000 ^ u_carry2_d3/PC",
                                     "0.000000    0.000000    2.450000 ^ u_carry2_d3/PC")
    path = tmp_path / "paths.rpt"
    path.write_text(text)
    found = timing.counts(rows(*DRIVERS), {0.7: timing.read_paths(path)}, typical)
    assert found[0.7]["pc_slew"] == 1


@pytest.mark.parametrize("zero_first", [True, False])
def test_the_least_pc_slew_of_an_instance_is_kept_in_either_order(tmp_path, typical, zero_first):
    first = PATHS.read_text().split("\n\n\n")[0]
    zero = first.replace("0.210000    0.000000    2.450000 ^ u_carry2_d3/PC",
                         "0.000000    0.000000    2.450000 ^ u_carry2_d3/PC")
    path = tmp_path / "paths.rpt"
    path.write_text("\n\n\n".join([zero, first] if zero_first else [first, zero]) + "\n")
    found = timing.counts(rows(DRIVERS[0]), {0.7: timing.read_paths(path)}, typical)
    assert found[0.7]["pc_slew"] == 1


def test_a_spef_without_its_name_map_fails(tmp_path, typical):
    path = tmp_path / "net.spef"
    path.write_text(SPEF.read_text().replace("*NAME_MAP", "*NAMES"))
    with pytest.raises(timing.TimingError, match="not a SPEF"):
        timing.read_spef_load(path, "u_carry2_d3/X", typical)


def test_a_missing_spef_fails(tmp_path, typical):
    with pytest.raises(timing.TimingError, match="cannot read"):
        timing.read_spef_load(tmp_path / "absent.spef", "u_carry2_d3/X", typical)


def test_paths_are_read():
    found = timing.read_paths(PATHS)
    assert [(path.start, path.end) for path in found] == [("u_carry2_d3", "u_carry3_d4"), ("u_sum2_d7", "S[2]"),
                                                          ("A[0]", "u_generate0_d0")]
    first = found[0]
    assert first.launch_slew() == 0.21
    assert first.driver()[1:3] == ("u_carry2_d3/X", "ecrl_ao21_1")
    assert first.driver()[3].cap == 0.00479
    assert first.setup() == pytest.approx(0.0448)
    assert first.slack() == pytest.approx(0.320356)
    assert found[2].launch_slew() is None


@pytest.mark.parametrize("change, message", [
    (("Path Type: max", "Path Type: min"), "unread line"),
    (("library setup time", "library hold time"), "unread line"),
    (("0.334759    2.784759 ^", "0.334759 2.784759 ^"), "outside the report's columns"),
])
def test_garbled_paths_fail(tmp_path, change, message):
    path = tmp_path / "paths.rpt"
    path.write_text(PATHS.read_text().replace(*change, 1))
    with pytest.raises(timing.TimingError, match=message):
        timing.read_paths(path)


def test_an_empty_path_report_fails(tmp_path):
    path = tmp_path / "paths.rpt"
    path.write_text("\n")
    with pytest.raises(timing.TimingError, match="holds no path"):
        timing.read_paths(path)


def test_the_worst_stage_path_is_taken_in_either_order(tmp_path):
    first, second = PATHS.read_text().split("\n\n\n")[:2]
    worse = first.replace("0.320356   slack (MET)", "0.100000   slack (MET)").replace("u_carry3_d4", "u_carry9_d4")
    for order in ((first, worse), (worse, first)):
        path = tmp_path / "paths.rpt"
        path.write_text("\n\n\n".join(order) + "\n")
        assert timing.stage_path(timing.read_paths(path)).end == "u_carry9_d4"


def test_slack_from_the_liberty_agrees_with_a_hand_count(typical):
    path = timing.read_paths(PATHS)[0]
    slack, delay, setup = timing.liberty_slack(path, typical, 0.7)

    # ecrl_ao21_1 X cell_rise at a 0.21 ns PC slew, between 2 and 5 fF: 0.286445 + (0.338778 - 0.286445)
    # x (4.79 - 2) / 3 = 0.335115 ns; A2's setup rise_constraint at 0.21 ns is 0.0448 ns; the capture
    # comes one 0.7 ns quarter after the launch, so the slack is 0.7 - 0.335115 - 0.0448 = 0.320085 ns
    assert delay == pytest.approx(0.335115, abs=1e-6)
    assert setup == pytest.approx(0.0448)
    assert slack == pytest.approx(0.320085, abs=1e-6)
    assert abs(slack - path.slack()) < timing.SLACK_TOLERANCE_NS


def test_net_load_agrees_with_a_hand_count(typical):
    net, gates, wire = timing.read_spef_load(SPEF, "u_carry2_d3/X", typical)
    assert net == "carry2_d3"

    # carry2_d3 feeds ecrl_buf_1 A (0.82931 fF) and ecrl_ao21_1 A2 (0.829428 fF) at tt, and the SPEF
    # gives 3.13173 fF of wire; OpenSTA reported 4.790 fF for the net in the run of the SPEF, whose
    # library gave each pin under 0.001 fF less
    assert gates == pytest.approx(0.001658738, abs=1e-9)
    assert wire == pytest.approx(0.00313173, abs=1e-9)
    assert gates + wire == pytest.approx(0.004790, abs=1e-6)


def test_an_instance_missing_from_the_spef_fails(typical):
    with pytest.raises(timing.TimingError, match="maps 0 names to instance u_lost"):
        timing.read_spef_load(SPEF, "u_lost/X", typical)


def test_a_pin_that_drives_no_net_of_the_spef_fails(typical):
    with pytest.raises(timing.TimingError, match="0 nets driven by u_carry2_d3/X_N"):
        timing.read_spef_load(SPEF, "u_carry2_d3/X_N", typical)


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.shutil, "which", lambda name: None)
    with pytest.raises(timing.TimingError, match="not on PATH"):
        timing.run(tmp_path, "tt_025C_1v80", ROOT / "lib" / "ecrl__tt_025C_1v80.lib", (0.7, 20.0))


def test_a_failing_opensta_run_fails(tmp_path):
    script = tmp_path / "broken.tcl"
    script.write_text("read_liberty nokit.lib\n")
    if timing.shutil.which("sta") is None:
        pytest.skip("OpenSTA is not on this machine")
    with pytest.raises(timing.TimingError, match="exited"):
        timing.run(tmp_path, "tt_025C_1v80", ROOT / "lib" / "ecrl__tt_025C_1v80.lib", (0.7, 20.0), script=script)


def test_counts_round_trip(tmp_path):
    found = {"tt_025C_1v80": {0.7: {"setup": 0, "max_capacitance": 2, "max_transition": 0, "pc_slew": 0}}}
    timing.write_counts(found, tmp_path / "timing_counts.tsv")
    assert timing.read_counts(tmp_path / "timing_counts.tsv") == {("tt_025C_1v80", 0.7): found["tt_025C_1v80"][0.7]}


@pytest.mark.parametrize("text", ["", "corner\tquarter_ns\tsetup\n", "corner\tquarter_ns\tsetup\tmax_capacitance\t"
                                  "max_transition\tpc_slew\ntt_025C_1v80\t0.7\t0\t0\tx\t0\n"])
def test_garbled_counts_fail(tmp_path, text):
    path = tmp_path / "timing_counts.tsv"
    path.write_text(text)
    with pytest.raises(timing.TimingError):
        timing.read_counts(path)


def test_working_range_is_read(tmp_path):
    assert timing.quarters(ROOT / "reports" / "working_range.toml") == (0.7, 20.0)
    path = tmp_path / "range.toml"
    path.write_text("[range]\nshortest_ns = 20.0\nlongest_ns = 0.7\n")
    with pytest.raises(timing.TimingError, match="working range"):
        timing.quarters(path)


def test_every_path_of_the_built_block_is_captured_one_phase_after_its_launch():
    # operands launch on PC3 and the outputs are captured on the phase after the last stage's
    report = ROOT / "build" / "block" / "paths_tt_025C_1v80_0.7.rpt"
    if not report.is_file():
        pytest.fail(f"{report} is not built; make block writes it")
    paths = timing.read_paths(report)
    assert any(path.end.startswith("S[") for path in paths)
    for path in paths:
        (launch, launch_edge, _), (capture, capture_edge, _) = path.clocks()
        assert (launch_edge, capture_edge) == ("rise", "rise")
        assert int(capture[2:]) == (int(launch[2:]) + 1) % timing.PHASES, (path.start, path.end)
