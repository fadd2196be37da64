import importlib.util
import shutil
from pathlib import Path

import pytest

from ecrl import catalogue, energy, spice

CASES = Path(__file__).resolve().parent / "cases"
DECK = Path(__file__).resolve().parent.parent / "benches" / "energy.sp"
AND2 = "xdut A A_N B B_N PC 0 0 VPWR VPWR X X_N ecrl_and2_1"

# the steady case's last cycle ends at 24.5 ns
WINDOW = "ecrl_buf_1_window_end_ns = 24.5\n"


def case(name):
    return energy.read(CASES / f"energy_{name}.txt")


def folder(tmp_path, waveform, log):
    shutil.copy(CASES / f"energy_{waveform}.txt", tmp_path / "ecrl_buf_1.energy.txt")
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def truncated(tmp_path, end):
    """the steady case cut short at a moment inside its last wait quarter"""
    lines = (CASES / "energy_steady.txt").read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) < 24e-9]
    path = tmp_path / "short.txt"
    path.write_text("\n".join([lines[0], *kept, f" {end:.4e} 0.0 -1.0e-06 0.1 0.65"]) + "\n")
    return energy.read(path)


# synthetic waveforms, 1 ns quarters: each cycle draws 1.8 V times the current for two quarters
def test_steady_cycles_draw_the_hand_energy():
    first, second = energy.measure(case("steady"))
    assert (first.index, second.index) == (4, 5)
    assert first.energy == pytest.approx(3.6e-15, rel=1e-9)
    assert second.energy == pytest.approx(3.6e-15, rel=1e-9)
    assert (first.start, first.stop) == pytest.approx((16.5e-9, 20.5e-9))


def test_residual_takes_the_higher_rail_either_way():
    figures = energy.figures("ecrl_buf_1", energy.measure(case("steady")))
    assert figures["ecrl_buf_1_residual_first_v"] == pytest.approx(0.6)
    assert figures["ecrl_buf_1_residual_second_v"] == pytest.approx(0.65)


@pytest.mark.parametrize("name, first, second", [("rising", 3.6, 7.2), ("falling", 7.2, 3.6)])
def test_larger_cycle_is_reported_in_either_order(name, first, second):
    figures = energy.figures("ecrl_buf_1", energy.measure(case(name)))
    assert figures["ecrl_buf_1_energy_first_fj"] == pytest.approx(first)
    assert figures["ecrl_buf_1_energy_second_fj"] == pytest.approx(second)
    assert figures["ecrl_buf_1_energy_fj"] == pytest.approx(7.2)


def test_window_ending_at_the_data_passes_and_just_past_it_fails(tmp_path):
    assert energy.measure(truncated(tmp_path, 24.5e-9), first=4)[1].energy == pytest.approx(3.6e-15)
    with pytest.raises(energy.EnergyError, match="runs past the data"):
        energy.measure(truncated(tmp_path, 24.49e-9), first=4)


def test_default_window_drops_an_incomplete_last_cycle(tmp_path):
    first, second = energy.measure(truncated(tmp_path, 24.49e-9))
    assert (first.index, second.index) == (3, 4)


def test_two_warmup_cycles_pass_and_one_fails():
    assert energy.measure(case("steady"), first=2)[0].index == 2
    with pytest.raises(energy.EnergyError, match="1 toggling cycles precede"):
        energy.measure(case("steady"), first=1)


def test_cycle_past_the_last_rise_fails():
    with pytest.raises(energy.EnergyError, match="no PC rise number 6"):
        energy.measure(case("steady"), first=5)


@pytest.mark.parametrize("name, message", [
    ("absent", "cannot read"),
    ("garbled", "energy_garbled.txt:5: cannot read"),
    ("backwards", "does not follow"),
])
def test_unreadable_waveform_fails(name, message):
    with pytest.raises(energy.EnergyError, match=message):
        case(name)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "narrow.txt"
    path.write_text(" time v(PC) i(Vpc)\n 0 0 0\n 1e-9 1.8 -1e-6\n")
    with pytest.raises(energy.EnergyError, match="the columns are"):
        energy.read(path)


def test_suffixed_columns_of_a_second_cell_read_alike(tmp_path):
    lines = (CASES / "energy_rising.txt").read_text().splitlines()
    plain = energy.read(CASES / "energy_rising.txt")
    path = tmp_path / "ecrl_buf_2.energy.txt"
    path.write_text("\n".join([" time v(PC_2) i(Vpc_2) v(X_2) v(X_N_2)"] + lines[1:]) + "\n")
    suffixed = energy.read(path)
    assert (suffixed.time, suffixed.pc, suffixed.current, suffixed.x, suffixed.x_n) == \
        (plain.time, plain.pc, plain.current, plain.x, plain.x_n)


def test_columns_of_two_suffixes_fail(tmp_path):
    path = tmp_path / "mixed.txt"
    path.write_text(" time v(PC_2) i(Vpc) v(X_2) v(X_N_2)\n 0 0 0 0 0\n 1e-9 1.8 -1e-6 0 0\n")
    with pytest.raises(energy.EnergyError, match="the columns are"):
        energy.read(path)


def test_flat_or_irregular_pc_fails(tmp_path):
    lines = (CASES / "energy_steady.txt").read_text().splitlines()
    flat = tmp_path / "flat.txt"
    flat.write_text("\n".join([lines[0]] + [line.replace(" 1.8 ", " 0.0 ") for line in lines[1:]]) + "\n")
    with pytest.raises(energy.EnergyError, match="never rises"):
        energy.measure(energy.read(flat))

    # one rise a whole quarter late
    late = tmp_path / "late.txt"
    late.write_text("\n".join(lines[:11] + [lines[11].replace(" 1.8 ", " 0.0 ")] + lines[12:]) + "\n")
    with pytest.raises(energy.EnergyError, match="apart where the mean is"):
        energy.measure(energy.read(late))


# the reader against ngspice's ten-cycle figure, from the run's log
@pytest.mark.parametrize("ten_cycle, agrees", [
    (3.6 / 1.049, True), (3.6 / 1.051, False),
    (3.6 / 0.951, True), (3.6 / 0.949, False),
])
def test_ten_cycle_comparison_just_inside_and_outside_five_percent(tmp_path, ten_cycle, agrees):
    run = folder(tmp_path, "steady", f"ecrl_buf_1_energy_ten_fj = {ten_cycle!r}\n{WINDOW}")
    found, complaints, _ = energy.evaluate(run, run / "run.log")
    assert found["ecrl_buf_1_energy_fj"] == pytest.approx(3.6)
    assert (complaints == []) is agrees
    assert energy.main(["post", "--folder", str(run)]) == (0 if agrees else 1)


# unequal cycles of 3.6 and 7.2 fJ: ten cycles average 5.4 fJ, and the larger cycle is the figure
@pytest.mark.parametrize("name", ["rising", "falling"])
@pytest.mark.parametrize("ten_cycle, agrees", [(5.4, True), (5.4 / 1.049, True), (5.4 / 1.051, False), (7.2, False)])
def test_ten_cycles_are_compared_with_the_mean_of_unequal_cycles(tmp_path, name, ten_cycle, agrees):
    end = energy.measure(case(name))[1].stop * 1e9
    run = folder(tmp_path, name, f"ecrl_buf_1_energy_ten_fj = {ten_cycle!r}\necrl_buf_1_window_end_ns = {end!r}\n")
    found, complaints, _ = energy.evaluate(run, run / "run.log")
    assert found["ecrl_buf_1_energy_fj"] == pytest.approx(7.2)
    assert (complaints == []) is agrees


# a gate's copies as the deck names them, each the steady case at its own energy
def gate(tmp_path, energies):
    log = []
    for copy, value in energies.items():
        shutil.copy(CASES / "energy_steady.txt", tmp_path / f"{copy}.energy.txt")
        log += [f"{copy}_energy_ten_fj = {value!r}", f"{copy}_window_end_ns = 24.5"]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    return tmp_path


def test_gate_copies_are_every_two_vectors_on_which_x_differs():
    assert energy.copies("ecrl_buf_1") == ["ecrl_buf_1"]
    assert energy.copies("ecrl_and2_1") == ["ecrl_and2_1_11_10", "ecrl_and2_1_11_01", "ecrl_and2_1_11_00"]
    found = energy.copies("ecrl_ao21_1")
    assert len(found) == 5 * 3
    assert found[:4] == ["ecrl_ao21_1_111_100", "ecrl_ao21_1_111_010", "ecrl_ao21_1_111_000", "ecrl_ao21_1_110_100"]
    assert "ecrl_ao21_1_110_000" in found and "ecrl_ao21_1_001_000" in found


def test_vectors_carry_the_function_of_the_true_rails():
    assert energy.vectors("ecrl_and2_1") == [("11", True), ("10", False), ("01", False), ("00", False)]
    assert dict(energy.vectors("ecrl_ao21_1"))["001"] is True


def test_gate_whose_x_never_changes_has_no_copy(monkeypatch):
    stuck = catalogue.Cell(name="ecrl_stuck_1", kind="logic", inputs=("A", "A_N", "B", "B_N"),
                           outputs=("X", "X_N"), function="A | !A")
    monkeypatch.setitem(catalogue.CELLS, "ecrl_stuck_1", stuck)
    with pytest.raises(energy.EnergyError, match="X is 1 on every vector"):
        energy.copies("ecrl_stuck_1")


def test_gate_with_a_function_of_no_rail_fails(monkeypatch):
    wrong = catalogue.Cell(name="ecrl_wrong_1", kind="logic", inputs=("A", "A_N", "B", "B_N"),
                           outputs=("X", "X_N"), function="A & C")
    monkeypatch.setitem(catalogue.CELLS, "ecrl_wrong_1", wrong)
    with pytest.raises(energy.EnergyError, match="ecrl_wrong_1: 'C'"):
        energy.copies("ecrl_wrong_1")


AND2_COPIES = {"ecrl_and2_1_11_10": 3.6, "ecrl_and2_1_11_01": 3.6, "ecrl_and2_1_11_00": 3.6}


@pytest.mark.parametrize("worst", ["ecrl_and2_1_11_10", "ecrl_and2_1_11_00"])
def test_gate_takes_its_worst_copy_in_either_order(tmp_path, worst):
    found, complaints, _ = energy.evaluate(gate(tmp_path, AND2_COPIES), tmp_path / "run.log")
    assert found["ecrl_and2_1_energy_fj"] == pytest.approx(3.6)
    path = tmp_path / f"{worst}.energy.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [line.replace("-1.0e-06", "-1.1e-06") for line in lines[1:]]) + "\n")
    found, _, _ = energy.evaluate(tmp_path, tmp_path / "run.log")
    assert found["ecrl_and2_1_energy_fj"] == pytest.approx(3.96)
    assert found[f"{worst}_energy_fj"] == pytest.approx(3.96)


def test_gate_missing_one_copy_fails(tmp_path):
    copies = {stem: 3.6 for stem in energy.copies("ecrl_ao21_1") if stem != "ecrl_ao21_1_110_000"}
    gate(tmp_path, copies)
    with pytest.raises(energy.EnergyError, match="ecrl_ao21_1: no waveform of ecrl_ao21_1_110_000"):
        energy.evaluate(tmp_path, tmp_path / "run.log")


@pytest.mark.parametrize("log, message", [
    (None, "cannot read"),
    ("Error: measure  pc_ten_cycles  integ(TRIG) : out of interval\n", "ngspice reported"),
    ("pc_ten_cycles failed!\n", "ngspice reported"),
    ("ecrl_buf_1_input_ten_fj = 0.08\n" + WINDOW, "no figure ecrl_buf_1_energy_ten_fj"),
    ("ecrl_buf_1_energy_ten_fj = nan\n" + WINDOW, "not a number"),
    ("ecrl_buf_1_energy_ten_fj = 3.6\n", "no figure ecrl_buf_1_window_end_ns"),
    ("ecrl_buf_1_energy_ten_fj = 3.6\necrl_buf_1_window_end_ns = 25.01\n", "after the data's end"),
    ("ecrl_buf_1_energy_ten_fj = 3.6\necrl_buf_1_window_end_ns = 20.5\n", "the reader's cycles at 24.5"),
])
def test_missing_or_failed_ten_cycle_figure_fails(tmp_path, capsys, log, message):
    run = folder(tmp_path, "steady", log or "")
    if log is None:
        (run / "run.log").unlink()
    with pytest.raises(energy.EnergyError, match=message):
        energy.evaluate(run, run / "run.log")
    assert energy.main(["post", "--folder", str(run)]) == 1
    assert message.split()[0] in capsys.readouterr().err


def test_empty_folder_or_no_folder_fails(tmp_path, monkeypatch):
    with pytest.raises(energy.EnergyError, match="no waveform"):
        energy.evaluate(tmp_path, tmp_path / "run.log")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert energy.main([]) == 1


# the device dissipation lines and their comparison
def test_dissipation_lines_name_every_transistor_and_inner_node():
    saves, control = energy.dissipation(AND2, (CASES / "energy_and2.spice").read_text(), "ecrl_and2_1")
    assert saves.split()[:3] == [".save", "all", "@m.xdut.x0.msky130_fd_pr__nfet_01v8[id]"]
    assert "@m.xdut.x5.msky130_fd_pr__pfet_01v8[id]" in saves
    assert "abs(v(X_N)-v(xdut.inner))*@m.xdut.x0.msky130_fd_pr__nfet_01v8[id]" in control
    assert "abs(v(xdut.inner)-0)*@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]" in control
    assert "abs(v(PC)-v(X))*@m.xdut.x4.msky130_fd_pr__pfet_01v8[id]" in control
    assert control.count("*@m.xdut.") == 6


@pytest.mark.parametrize("deck, netlist, message", [
    (AND2.replace(" B_N", ""), "energy_and2.spice", "joins 10 nets to the 11 ports"),
    (AND2.replace("ecrl_and2_1", "ecrl_or2_1"), "energy_and2.spice", "instantiates no ecrl_and2_1"),
    (AND2, "working_range_buffer.spice", "no subcircuit ecrl_and2_1"),
])
def test_dissipation_lines_refuse_a_mismatch(deck, netlist, message):
    with pytest.raises(energy.EnergyError, match=message):
        energy.dissipation(deck, (CASES / netlist).read_text(), "ecrl_and2_1")


def test_cell_without_transistors_fails():
    text = (CASES / "energy_stand_in.spice").read_text()
    with pytest.raises(energy.EnergyError, match="holds no transistor"):
        energy.dissipation(DECK.read_text(), text, "ecrl_buf_1")


def test_compose_puts_the_header_after_the_title_and_needs_a_control_block():
    composed = energy.compose(DECK.read_text(), ".param vdd=1.8\n", ".save all", "* added").splitlines()
    assert composed[0].startswith("* energy from PC per cycle")
    assert composed[1] == ".param vdd=1.8"
    assert composed[composed.index(".control") - 1] == ".save all"
    assert composed[composed.index(".endc") - 1] == "* added"
    with pytest.raises(energy.EnergyError, match="no .control or .endc"):
        energy.compose("* title\n.tran 1n 10n\n.end\n", "", ".save all", "* added")


@pytest.mark.parametrize("ratio, passes", [
    (1.029, True), (1.031, False), (0.971, True), (0.969, False), (2.0, False), (0.5, False),
])
def test_dissipation_comparison_just_inside_and_outside_three_percent(ratio, passes):
    # PC 0.99 fJ and the inputs 0.01 fJ deliver 1 fJ in each cycle, and the devices dissipate 1 fJ / ratio
    cycles = (energy.Cycle(4, 0, 1, 0.99e-15, 0.6), energy.Cycle(5, 1, 2, 0.99e-15, 0.6))
    for first, second in ((1e-15, 1e-15 / ratio), (1e-15 / ratio, 1e-15)):
        simulated = {"dissipation_first": first, "dissipation_second": second,
                     "input_first": 0.01e-15, "input_second": 0.01e-15}
        found, complaints = energy.balance(cycles, simulated)
        assert (complaints == []) is passes
        assert found["dissipation_error_pct"] == pytest.approx(abs(ratio - 1) * 100)


# short ngspice runs on a stand-in cell with no kit models
def stand_in(change=None):
    deck = DECK.read_text()
    if change:
        deck = deck.replace(*change)
    return energy.compose(deck, ".param vdd=1.8\n" + (CASES / "energy_stand_in.spice").read_text())


@pytest.fixture(scope="module")
def stand_in_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("stand_in")
    return out, energy.bench(stand_in(), out)


def test_stand_in_gives_the_hand_energy_and_agrees(stand_in_run):
    _, (found, complaints) = stand_in_run
    assert complaints == []
    assert found["ecrl_buf_1_energy_fj"] == pytest.approx(270, rel=2e-3)
    assert found["ecrl_buf_1_energy_ten_fj"] == pytest.approx(270, rel=2e-3)


def test_a_halved_reader_fails_the_ten_cycle_comparison(stand_in_run, tmp_path):
    out, _ = stand_in_run
    source = Path(energy.__file__).read_text()
    step = "    return sum((later - earlier) * (before + after) / 2"
    assert source.count(step) == 1
    copy = tmp_path / "halved_energy.py"
    copy.write_text(source.replace(step, "    return 0.5 * sum((later - earlier) * (before + after) / 2"))
    specification = importlib.util.spec_from_file_location("halved_energy", copy)
    halved = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(halved)

    found, complaints, _ = halved.evaluate(out, out / "ngspice.log")
    assert found["ecrl_buf_1_energy_fj"] == pytest.approx(135, rel=2e-3)
    # every copy of every cell in the deck
    copies = sum(len(energy.copies(cell)) for cell, entry in catalogue.CELLS.items() if entry.is_logic)
    assert copies == 20
    assert len(complaints) == copies and all("apart" in complaint for complaint in complaints)


def test_waveform_of_an_earlier_deck_is_cleared(tmp_path):
    shutil.copy(CASES / "energy_steady.txt", tmp_path / "ecrl_and2_1_a_1.energy.txt")
    found, complaints = energy.bench(stand_in(), tmp_path)
    assert complaints == [] and "ecrl_and2_1_a_1_energy_fj" not in found
    assert not (tmp_path / "ecrl_and2_1_a_1.energy.txt").exists()


def test_deck_with_an_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="ngspice"):
        energy.bench(stand_in(("{cycles*period + quarter}", "{cycles*period + quart}")), tmp_path)


def test_transient_shorter_than_the_ten_cycles_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="after the data's end"):
        energy.bench(stand_in(("{cycles*period + quarter}", "{cycles*period - quarter}")), tmp_path)


def test_deck_with_an_ignored_element_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        energy.bench(stand_in(("Cx X 0 {load}", "Cx X 0")), tmp_path)
