import time
from pathlib import Path

import pytest

from ecrl import ROOT, spice

CASES = Path(__file__).resolve().parent / "cases"
RUNS = ROOT / "build" / "chartests" / "spice"
DIVIDER = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.end\n"
BROKEN = "* unknown model\nv1 a 0 1.8\nm1 a a 0 0 nosuch w=1u l=1u\n.end\n"


def deck(name):
    return (CASES / f"spice_{name}.sp").read_text()


# figures and failure lines

def test_figures_are_read_by_lower_case_name():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "v(B) = 1.2000000000e+00\n"
            "early               =   2.23543e-09\n"
            "No. of Data Rows : 1\n")
    assert spice.figures(text) == {"v(b)": 1.2, "early": 2.23543e-09}


@pytest.mark.parametrize("line", ["late = failed", "late = nan", "late = inf", "late = 1.2e-9,"])
def test_figure_that_is_not_a_finite_number_fails(line):
    with pytest.raises(spice.SimulationError, match="late"):
        spice.figures(f"early = 1e-9\n{line}\n")


@pytest.mark.parametrize("line", [
    "Error: measure  late  when(WHEN) : out of interval",
    " .meas tran late when v(b)=2 rise=1 failed!",
    "could not find a valid modelname",
    "Warning: timestep too small; time = 1e-12",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    "dc simulation(s) aborted",
    "Warning: singular matrix:  check node a",
    "Warning: parameter w ignored",
])
def test_failure_lines_are_found(line):
    assert spice.failures(f"No. of Data Rows : 1\n{line}\nv(b) = 1\n") == [line.strip()]


def test_ordinary_output_holds_no_failure():
    text = ("Note: No compatibility mode selected!\n"
            "Circuit: * divider\n"
            "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Using SPARSE 1.3 as Direct Linear Solver\n"
            "No. of Data Rows : 1\n"
            "v(b) = 1.200000e+00\n"
            "Note: Simulation executed from .control section\n")
    assert spice.failures(text) == []


# a failed gmin step whose fallback completes, from a real sizing session

RECOVERED = (CASES / "runner_gmin_recovered.txt").read_text()


def test_gmin_step_whose_fallback_completes_is_no_failure():
    assert "Warning: Dynamic gmin stepping failed" in RECOVERED
    assert spice.failures(RECOVERED) == []


def test_gmin_step_without_its_fallback_fails():
    cut = RECOVERED.replace("Note: True gmin stepping completed\n", "")
    assert spice.failures(cut) == ["Warning: Dynamic gmin stepping failed"]


def test_fallback_of_a_later_point_does_not_forgive():
    text = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
            "Note: Starting dynamic gmin stepping\nNote: Starting true gmin stepping\n"
            "Note: True gmin stepping completed\n")
    assert spice.failures(text) == ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"]


def test_source_stepping_may_complete_a_failed_true_gmin_step():
    text = ("Warning: True gmin stepping failed\nNote: Starting source stepping\n"
            "Note: Source stepping completed\n")
    assert spice.failures(text) == []
    assert spice.failures(text.replace("completed", "failed")) == [
        "Warning: True gmin stepping failed", "Note: Source stepping failed"]


# judging a finished run

def test_clean_run_returns_its_figures():
    assert spice.judge(0, "supply_a = -6e-4\n", "", expect=["SUPPLY_A"]) == {"supply_a": -6e-4}


def test_non_zero_exit_fails_with_its_figures_present():
    with pytest.raises(spice.SimulationError, match="exited 1: no model"):
        spice.judge(1, "supply_a = -6e-4\n", "no model\n", expect=["supply_a"])


def test_non_zero_exit_with_no_output_fails():
    with pytest.raises(spice.SimulationError, match="exited 139: no message"):
        spice.judge(139, "", "")


def test_error_on_stderr_alone_fails():
    with pytest.raises(spice.SimulationError, match="could not find a valid modelname"):
        spice.judge(0, "supply_a = -6e-4\n", "could not find a valid modelname\n", expect=["supply_a"])


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError, match="no figure late"):
        spice.judge(0, "early = 1e-9\n", "", expect=["early", "late"])


# corners and the deck header

def test_corners_are_read():
    found = spice.corners(CASES / "spice_corners.toml")
    assert found["ss_100C_1v60"] == spice.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    assert list(found) == ["tt_025C_1v80", "ss_100C_1v60"]


@pytest.mark.parametrize("name, message", [
    ("corner_no_vdd", "lacks name, process, vdd or temp"),
    ("corners_garbled", "spice_corners_garbled.toml"),
    ("corners_none", "names no corner"),
    ("corners_absent", "cannot read"),
])
def test_unreadable_corners_fail(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.corners(CASES / f"spice_{name}.toml")


def test_unknown_corner_fails_naming_the_known_ones():
    with pytest.raises(spice.SimulationError, match="there are tt_025C_1v80, ss_100C_1v60"):
        spice.corner("ff_000C_1v95", CASES / "spice_corners.toml")


def test_header_names_the_corner(tmp_path, monkeypatch):
    models = tmp_path / spice.MODELS
    models.parent.mkdir(parents=True)
    models.write_text("* stand-in\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    corner = spice.corner("ss_100C_1v60", CASES / "spice_corners.toml")
    lines = spice.header(corner, [netlist]).splitlines()
    assert lines == [f".lib {models} ss", ".temp 100", ".param vdd=1.6", ".option seed=1",
                     f".include {netlist.resolve()}"]


def test_header_without_models_or_netlist_fails(tmp_path, monkeypatch):
    corner = spice.corner("tt_025C_1v80", CASES / "spice_corners.toml")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SimulationError, match="PDK_ROOT is not set"):
        spice.header(corner)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="no combined models"):
        spice.header(corner)
    (tmp_path / spice.MODELS).parent.mkdir(parents=True)
    (tmp_path / spice.MODELS).write_text("* stand-in\n")
    with pytest.raises(spice.SimulationError, match="no netlist"):
        spice.header(corner, [tmp_path / "absent.spice"])


# batch runs of plain resistor decks

def test_batch_run_returns_figures_and_keeps_its_files():
    folder = RUNS / "divider"
    result = spice.run(deck("divider"), folder, expect=["v(b)", "supply_a"])
    assert result.figures["v(b)"] == pytest.approx(1.2)
    assert result.figures["supply_a"] == pytest.approx(-6e-4)
    assert "num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "deck.sp").read_text() == deck("divider")
    assert "v(b) = " in (folder / "ngspice.log").read_text()


@pytest.mark.parametrize("name, figure, message", [
    ("error", "supply_a", "exited 1"),
    ("exit", "supply_a", "exited 3"),
    ("failed_meas", "early", "out of interval"),
    ("stderr", "supply_a", "not available or has zero length"),
])
def test_failed_batch_run_fails_with_its_figure_printed(name, figure, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.run(deck(name), RUNS / name, expect=[figure])


def test_batch_run_without_its_figure_fails():
    with pytest.raises(spice.SimulationError, match="no figure v\\(a\\)"):
        spice.run(deck("divider"), RUNS / "divider", expect=["v(a)"])


# sessions in pipe mode

def test_session_runs_commands_with_the_circuit_loaded():
    session = spice.Session(DIVIDER, RUNS / "session")
    output = session.send("op", "print v(b)")
    assert spice.figures(output)["v(b)"] == pytest.approx(1.2)
    session.send("alter r2 = 1k", "op")
    assert spice.figures(session.send("print v(b)"))["v(b)"] == pytest.approx(0.9)
    assert session.close() == 0


def test_session_with_a_broken_deck_fails():
    # the model error comes on stderr alone, so it may surface at the first command or at close
    with pytest.raises(spice.SimulationError, match="Error on line 3|valid modelname|not parsed"):
        session = spice.Session(BROKEN, RUNS / "broken")
        session.send("op")
        session.close()


def test_failed_measurement_in_a_session_fails():
    session = spice.Session(DIVIDER, RUNS / "session")
    with pytest.raises(spice.SimulationError, match="failed|out of interval"):
        session.send("tran 1n 10n", "meas tran late when v(b)=3 rise=1")


def test_command_count_is_spent_one_past_its_limit():
    # the deck's source is the first command
    session = spice.Session(DIVIDER, RUNS / "session", commands=3)
    session.send("op", "print v(b)")
    with pytest.raises(spice.SimulationError, match="command count is spent"):
        session.send("print v(b)")
    session.close()


def test_session_whose_process_has_exited_fails():
    session = spice.Session(DIVIDER, RUNS / "session")
    session.send("op")
    session.process.kill()
    session.process.wait()
    with pytest.raises(spice.SimulationError, match="ngspice has exited"):
        session.send("op")


def test_session_whose_process_dies_during_a_command_fails():
    session = spice.Session(DIVIDER, RUNS / "session")
    with pytest.raises(spice.SimulationError, match="ngspice exited during 'shell kill"):
        session.send(f"shell kill -9 {session.process.pid}")


def test_error_printed_after_the_last_command_fails_the_close():
    session = spice.Session(DIVIDER, RUNS / "session")
    session.send("op")
    session.process.stdin.write("print v(nosuch)\n")
    session.process.stdin.flush()
    with pytest.raises(spice.SimulationError, match="not available"):
        session.close()


def test_close_after_the_process_was_killed_fails():
    session = spice.Session(DIVIDER, RUNS / "session")
    session.send("op")
    session.process.kill()
    session.process.wait()
    with pytest.raises(spice.SimulationError):
        session.close()


def test_error_on_stderr_reaching_the_reader_late_fails_its_command(monkeypatch):
    # hold each stderr warning back a little, as a busy machine does
    def slow(stream, sink):
        for line in stream:
            if "checkvalid" in line:
                time.sleep(0.5)
            sink.put(line)
        sink.put(None)

    monkeypatch.setattr(spice.Session, "_pump", staticmethod(slow))
    session = spice.Session(DIVIDER, RUNS / "session")
    try:
        with pytest.raises(spice.SimulationError, match="not available"):
            session.send("print v(nosuch)")
    finally:
        if not session.transcript.closed:
            try:
                session.close()
            except spice.SimulationError:
                pass


# recorded runs: the probe decks "bins" and "width_in_metres", and a failed meas

def recorded(name):
    """exit code, stdout and stderr of a recorded run; each file's first line names its run"""
    def part(suffix):
        return (CASES / f"runner_{name}.{suffix}").read_text().split("\n", 1)[1]
    return int(part("status")), part("stdout"), part("stderr")


@pytest.mark.parametrize("name", ["bins", "width_in_metres"])
def test_recorded_model_stop_fails(name):
    status, stdout, stderr = recorded(name)
    assert status == 1
    assert "could not find a valid modelname" in stderr
    assert "valid modelname" not in stdout
    with pytest.raises(spice.SimulationError, match="ngspice exited 1"):
        spice.judge(status, stdout, stderr)


@pytest.mark.parametrize("name", ["bins", "width_in_metres"])
def test_recorded_model_stop_fails_on_stderr_alone(name):
    _, stdout, stderr = recorded(name)
    with pytest.raises(spice.SimulationError, match="ngspice reported: Error on line"):
        spice.judge(0, stdout, stderr)
    assert "could not find a valid modelname" in spice.failures(stderr)


def test_recorded_failed_measurement_fails():
    status, stdout, stderr = recorded("failed_meas")
    assert status == 0
    assert spice.figures(stdout.split(" meas tran late")[0])["early"] == pytest.approx(2.235434e-09)
    with pytest.raises(spice.SimulationError, match="out of interval"):
        spice.judge(status, stdout, stderr, expect=["early"])
    with pytest.raises(spice.SimulationError, match="late when v\\(b\\)=2 rise=1 failed"):
        spice.judge(status, stdout, "", expect=["early"])


# the model-bin check before ngspice starts

BELOW_BINS = ("* nfet one step below the lowest bin\n.lib {models} tt\nVD d 0 0.9\n"
              "XMN d d 0 0 sky130_fd_pr__nfet_01v8 W=0.41 L=0.15\n.control\nop\n.endc\n.end\n")


def test_batch_run_stops_a_device_in_no_bin_before_ngspice_starts(tmp_path):
    folder = tmp_path / "run"
    with pytest.raises(spice.SimulationError,
                       match="deck.sp:4: XMN .* 0.41 um wide at L 0.15 um, in no model bin; "
                             "the nearest bin edge is 0.42 um$"):
        spice.run(BELOW_BINS.format(models=spice.models()), folder)
    assert not (folder / "ngspice.cmd").exists()
    assert not (folder / "ngspice.log").exists()


def test_batch_run_stops_an_included_netlist_in_no_bin(tmp_path):
    corner = spice.corner("tt_025C_1v80", CASES / "spice_corners.toml")
    deck = "* bench\n" + spice.header(corner, [CASES / "bins_extracted.spice"]) + ".end\n"
    with pytest.raises(spice.SimulationError, match="bins_extracted.spice:3: X0 .* 0.41 um wide"):
        spice.run(deck, tmp_path / "run")
    assert not (tmp_path / "run" / "ngspice.log").exists()


def test_session_stops_a_device_in_no_bin_before_ngspice_starts(tmp_path):
    folder = tmp_path / "session"
    with pytest.raises(spice.SimulationError, match="the nearest bin edge is 0.42 um"):
        spice.Session(BELOW_BINS.format(models=spice.models()), folder)
    assert not (folder / "ngspice.log").exists()
