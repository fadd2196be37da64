import shutil
from pathlib import Path

import pytest

from ecrl import catalogue, fourphase, levels, liberty, spice, verilog

CASES = Path(__file__).resolve().parent / "cases"
RANGE = ["--range", str(CASES / "characterise_range.toml")]
BUFFER = catalogue.cell("ecrl_buf_1")
AND2 = catalogue.cell("ecrl_and2_1")
LEVELS = {"X": (0.9, 1.62), "X_N": (0.9, 1.62)}


def one_cycle(value=1):
    return fourphase.samples((value,), 1000)


def ideal(expected):
    """transistor readings and model values of a perfect buffer at 1.8 V"""
    readings = {}
    model = {}
    for sample in expected:
        high = "X" if sample.value else "X_N"
        for rail in ("X", "X_N"):
            one = rail == high and sample.point != "wait_mid"
            readings[fourphase.figure(sample, rail)] = 1.8 if one else 0.0
            model.setdefault(sample.name, {})[rail] = "1" if one else "0"
    return readings, model


def problems(rows):
    return [(row.sample.point, row.rail, row.problem) for row in rows if row.problem]


def test_levels_come_from_the_configuration():
    found = fourphase.levels(BUFFER, 1.8)
    assert found["X"] == pytest.approx((0.9, 1.62))
    assert found["X_N"] == pytest.approx((0.9, 1.62))
    assert fourphase.levels(BUFFER, 1.6)["X"] == pytest.approx((0.9, 1.44))


def test_levels_are_read_per_rail():
    found = fourphase.levels(BUFFER, 1.6, CASES / "fourphase_levels.toml")
    assert found["X"] == pytest.approx((0.9, 1.44))
    assert found["X_N"] == pytest.approx((0.5, 1.3))


@pytest.mark.parametrize("case", ["garbled", "inverted", "missing"])
def test_bad_levels_fail(case):
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.levels(BUFFER, 1.8, CASES / f"fourphase_levels_{case}.toml")


def test_absent_configuration_fails(tmp_path):
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.levels(BUFFER, 1.8, tmp_path / "absent.toml")


@pytest.mark.parametrize("text", ["vdd**2", "vdd*x", "vdd/0", "", True, [0.9]])
def test_level_outside_the_grammar_fails(text):
    with pytest.raises(levels.LevelError):
        levels.evaluate(text, 1.8)


def test_levels_just_past_each_threshold():
    level = (0.9, 1.62)
    assert fourphase.bit(0.9, level) == "0"
    assert fourphase.bit(0.901, level) == "-"
    assert fourphase.bit(1.62, level) == "1"
    assert fourphase.bit(1.619, level) == "-"


def test_ideal_buffer_agrees():
    expected = one_cycle()
    readings, model = ideal(expected)
    rows = fourphase.compare(expected, readings, model, LEVELS)
    assert len(rows) == 8
    assert problems(rows) == []
    assert fourphase.failures(rows, "X") == []


@pytest.mark.parametrize("volts, point", [(1.619, "evaluate_end"), (0.901, "wait_mid")])
def test_rail_between_the_levels_fails(volts, point):
    expected = one_cycle()
    readings, model = ideal(expected)
    sample = next(sample for sample in expected if sample.point == point)
    readings[fourphase.figure(sample, "X")] = volts
    rows = fourphase.compare(expected, readings, model, LEVELS)
    assert problems(rows) == [(point, "X", "between the levels")]


def test_one_mismatch_is_found():
    expected = one_cycle(0)
    readings, model = ideal(expected)
    model["q1000_c01_hold_end"]["X_N"] = "0"
    rows = fourphase.compare(expected, readings, model, LEVELS)
    assert problems(rows) == [("hold_end", "X_N", "disagree")]


def test_unknown_model_value_fails():
    expected = one_cycle()
    readings, model = ideal(expected)
    model["q1000_c01_evaluate_end"]["X"] = "x"
    rows = fourphase.compare(expected, readings, model, LEVELS)
    assert problems(rows) == [("evaluate_end", "X", "model reads x")]


def test_missing_samples_fail():
    expected = one_cycle()
    readings, model = ideal(expected)
    del readings["q1000_c01_hold_mid_x_n"]
    del model["q1000_c01_wait_mid"]
    rows = fourphase.compare(expected, readings, model, LEVELS)
    assert problems(rows) == [("hold_mid", "X_N", "no transistor reading"),
                              ("wait_mid", "X", "no model sample"),
                              ("wait_mid", "X_N", "no model sample")]


def test_unexpected_model_sample_fails():
    expected = one_cycle()
    readings, model = ideal(expected)
    model["q1000_c02_hold_mid"] = {"X": "1", "X_N": "0"}
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.compare(expected, readings, model, LEVELS)


@pytest.mark.parametrize("first, second", [(1.70, 1.65), (1.65, 1.70)])
def test_weakest_one_is_the_lowest(first, second):
    expected = fourphase.samples((1, 1), 1000)
    readings, model = ideal(expected)
    readings["q1000_c01_hold_end_x"] = first
    readings["q1000_c02_hold_end_x"] = second
    rows = fourphase.compare(expected, readings, model, LEVELS)
    held = [row for row in rows if row.sample.point == "hold_end"]
    assert fourphase.extreme(held, "1") == 1.65


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_weakest_zero_is_the_highest(first, second):
    expected = fourphase.samples((1, 0), 1000)
    readings, model = ideal(expected)
    readings["q1000_c01_wait_mid_x"] = first
    readings["q1000_c02_wait_mid_x_n"] = second
    rows = fourphase.compare(expected, readings, model, LEVELS)
    waits = [row for row in rows if row.sample.point == "wait_mid"]
    assert fourphase.extreme(waits, "0") == 0.6


def test_output_lost_in_hold_fails_even_where_both_agree():
    expected = one_cycle()
    readings, model = ideal(expected)
    readings["q1000_c01_hold_end_x"] = 0.0
    model["q1000_c01_hold_end"]["X"] = "0"
    rows = fourphase.compare(expected, readings, model, LEVELS)
    assert problems(rows) == []
    assert len(fourphase.failures(rows, "X")) == 1


def test_sequence_without_a_one_cannot_show_review_r2():
    expected = fourphase.samples((0, 0), 1000)
    readings, model = ideal(expected)
    rows = fourphase.compare(expected, readings, model, LEVELS)
    assert fourphase.failures(rows, "X") == [None]


def test_vvp_output_is_read():
    found = fourphase.parse_vvp((CASES / "fourphase_vvp_good.txt").read_text(), ("X", "X_N"))
    assert found["q1000_c01_hold_end"] == {"X": "1", "X_N": "0"}
    assert len(found) == 4


@pytest.mark.parametrize("case", ["garbled", "truncated"])
def test_bad_vvp_output_fails(case):
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.parse_vvp((CASES / f"fourphase_vvp_{case}.txt").read_text(), ("X", "X_N"))


@pytest.mark.parametrize("text", [
    "sample a 1 0\nsample a 1 0\nend of bench\n",
    "sample a 1 0\nend of bench\nsample b 1 0\n",
    "sample a 1 2\nend of bench\n",
    "",
])
def test_repeated_late_or_odd_vvp_lines_fail(text):
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.parse_vvp(text, ("X", "X_N"))


def test_sequence_covers_every_transition_twice():
    pairs = list(zip(fourphase.SEQUENCE, fourphase.SEQUENCE[1:]))
    for transition in [(0, 1), (1, 1), (1, 0), (0, 0)]:
        assert pairs.count(transition) >= 2


def test_inputs_lead_pc_by_a_quarter():
    shapes, stop = fourphase.waveforms(BUFFER, (1,))
    assert stop == 5
    assert shapes["PC"] == [(0, 0), (1, 0), (2, 1), (3, 1), (4, 0), (5, 0)]
    assert shapes["A"] == [(0, 0), (1, 1), (2, 1), (3, 0), (5, 0)]
    assert shapes["A_N"] == [(0, 0), (5, 0)]


def test_gate_rails_carry_each_cycles_vector():
    shapes, _ = fourphase.waveforms(AND2, (0, 1))
    assert fourphase.vectors(AND2, (0, 1)) == [(0, 0), (1, 1)]
    assert shapes["A"] == shapes["B"] == [(0, 0), (4, 0), (5, 1), (6, 1), (7, 0), (9, 0)]
    assert shapes["A_N"] == shapes["B_N"] == [(0, 0), (1, 1), (2, 1), (3, 0), (9, 0)]


@pytest.mark.parametrize("name, ones, zeros", [("ecrl_buf_1", 1, 1), ("ecrl_and2_1", 1, 3), ("ecrl_ao21_1", 5, 3)])
def test_sequence_drives_every_valid_vector_with_the_value_it_asks(name, ones, zeros):
    cell = catalogue.cell(name)
    chosen = fourphase.vectors(cell, fourphase.SEQUENCE)
    assert len(set(chosen)) == ones + zeros == 2 ** len(fourphase.true_rails(cell))
    names = fourphase.true_rails(cell)
    assert [int(liberty.evaluate(cell.function, dict(zip(names, vector)))) for vector in chosen] \
        == list(fourphase.SEQUENCE)


def test_rail_at_half_vdd_digitises_to_zero():
    events = fourphase.digitise([(0, 0), (1, 1), (2, 1), (3, 0)], 1000)
    assert events == [(0, 0), (501, 1), (2500, 0)]


def test_samples_sit_at_fixed_points():
    times = {sample.point: sample.time_ps for sample in one_cycle()}
    assert times == {"evaluate_end": 2000, "hold_mid": 2500, "hold_end": 3000, "wait_mid": 4500}


def need(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def test_model_holds_through_null_inputs(tmp_path):
    need("iverilog")
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(verilog.model(BUFFER))
    found = fourphase.simulate_model(BUFFER, model, tmp_path, (1000,), (1, 0))
    assert found["q1000_c01_hold_end"] == {"X": "1", "X_N": "0"}
    assert found["q1000_c02_hold_end"] == {"X": "0", "X_N": "1"}
    assert found["q1000_c02_wait_mid"] == {"X": "0", "X_N": "0"}
    assert (tmp_path / "bench.v").read_text().startswith(fourphase.BENCH_FIRST_LINE)


def test_liberty_function_model_loses_the_hold(tmp_path):
    need("iverilog")
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(verilog.model(BUFFER))
    sequence = (1, 0)
    good = fourphase.simulate_model(BUFFER, model, tmp_path / "good", (1000,), sequence)
    lost = fourphase.simulate_model(BUFFER, CASES / "fourphase_model_no_hold.v", tmp_path / "lost",
                                    (1000,), sequence)
    expected = fourphase.samples(sequence, 1000)
    readings = {fourphase.figure(sample, rail): 1.8 if good[sample.name][rail] == "1" else 0.0
                for sample in expected for rail in ("X", "X_N")}
    rows = fourphase.compare(expected, readings, lost, LEVELS)
    assert {point for point, _, _ in problems(rows)} == {"hold_mid", "hold_end"}


@pytest.mark.parametrize("case", ["broken", "stderr"])
def test_model_that_cannot_run_cleanly_fails(tmp_path, case):
    need("iverilog")
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.simulate_model(BUFFER, CASES / f"fourphase_model_{case}.v", tmp_path, (1000,), (1,))


def test_missing_model_fails(tmp_path):
    need("iverilog")
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.simulate_model(BUFFER, tmp_path / "absent.v", tmp_path, (1000,), (1,))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fourphase.shutil, "which", lambda name: None if name == "vvp" else "/bin/true")
    with pytest.raises(fourphase.FourPhaseError):
        fourphase.simulate_model(BUFFER, CASES / "fourphase_model_no_hold.v", tmp_path, (1000,), (1,))


def test_failed_spice_run_fails_the_bench(tmp_path, monkeypatch, capsys):
    def refuse(deck, folder, expect=()):
        raise spice.SimulationError("ngspice exited 1: could not find a valid modelname")

    monkeypatch.setattr(spice, "models", lambda: tmp_path / "models.lib")
    monkeypatch.setattr(spice, "run", refuse)
    status = fourphase.main(["--cell", "ecrl_buf_1", "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run"),
                             "--netlist", str(CASES / "netlist_good.spice")] + RANGE)
    assert status == 1
    assert "FAIL" in capsys.readouterr().out


def test_missing_netlist_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "models", lambda: tmp_path / "models.lib")
    status = fourphase.main(["--cell", "ecrl_buf_1", "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run"),
                             "--netlist", str(tmp_path / "absent.spice")] + RANGE)
    assert status == 1
    assert "no netlist" in capsys.readouterr().out


def test_each_cell_reads_its_own_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "models", lambda: tmp_path / "models.lib")
    monkeypatch.setattr(fourphase, "EXTRACTED", tmp_path / "extracted")
    status = fourphase.main(["--cell", "ecrl_buf_2", "--corner", "tt_025C_1v80", "--out", str(tmp_path / "run")] + RANGE)
    assert status == 1
    said = capsys.readouterr().out
    assert said.startswith("fourphase ecrl_buf_2 tt_025C_1v80: FAIL")
    assert f"no netlist at {tmp_path / 'extracted' / 'ecrl_buf_2.spice'}" in said
    assert fourphase.model_of("ecrl_buf_2").name == "ecrl_buf_2.v"


def test_unknown_corner_fails_the_bench(tmp_path, capsys):
    assert fourphase.main(["--cell", "ecrl_buf_1", "--corner", "ff_n40C_1v95", "--out", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [("ecrl_nothing_1", "no cell ecrl_nothing_1"),
                                           ("ecrl_tap", "not a logic cell"),
                                           ("ecrl_and2_9", "has inputs A B_N B A_N, not pairs of rails"),
                                           ("ecrl_pass_1", "'B_N' in 'B_N' is not a true rail")])
def test_cell_the_bench_cannot_drive_fails(tmp_path, monkeypatch, capsys, name, message):
    monkeypatch.setitem(catalogue.CELLS, "ecrl_and2_9", catalogue.Cell(
        name="ecrl_and2_9", kind="logic", sites=7, inputs=("A", "B_N", "B", "A_N"), outputs=("X", "X_N"),
        function="A & B"))
    monkeypatch.setitem(catalogue.CELLS, "ecrl_pass_1", catalogue.Cell(
        name="ecrl_pass_1", kind="logic", sites=5, inputs=("B", "B_N"), outputs=("X", "X_N"), function="B_N"))
    assert fourphase.main(["--cell", name, "--corner", "tt_025C_1v80", "--out", str(tmp_path)]) == 1
    said = capsys.readouterr().out
    assert said.startswith(f"fourphase {name} tt_025C_1v80: FAIL")
    assert message in said


def test_bench_without_a_cell_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        fourphase.main(["--corner", "tt_025C_1v80", "--out", str(tmp_path)])
    assert stopped.value.code == 2
    assert "--cell" in capsys.readouterr().err


def test_deck_steps_the_quarter_in_one_process(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "models", lambda: tmp_path / "models.lib")
    corner = spice.Corner("tt_025C_1v80", "tt", 1.8, 25)
    text, expected = fourphase.deck(BUFFER, corner, CASES / "netlist_good.spice", (5000, 1000), (1, 0))
    lines = text.splitlines()
    assert lines[0] == fourphase.DECK_FIRST_LINE
    assert ".param quarter=5000p" in lines
    assert lines.index("alterparam quarter=1000p") + 1 == lines.index("reset")
    assert len(expected) == 2 * 2 * 4 * 2
    assert sum(1 for line in lines if line.startswith("meas tran ")) == len(expected)
    assert "meas tran q1000_c02_hold_end_x_n find v(x_n) at=7000p" in lines


def extracted_run(tmp_path_factory, cell, quarters_ps, **options):
    """the bench on the extracted cell at tt against its model, written afresh from the catalogue"""
    need("ngspice")
    need("iverilog")
    netlist = fourphase.netlist_of(cell.name)
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist at {netlist}, made by make extracted")
    folder = tmp_path_factory.mktemp(f"fourphase_{cell.name}")
    model = folder / f"{cell.name}.v"
    model.write_text(verilog.model(cell))
    _, _, _, rows, _ = fourphase.bench_corner(cell.name, "tt_025C_1v80", folder / "run", model=model,
                                              quarters_ps=quarters_ps, sequence=(0, 1, 1, 0), **options)
    return rows


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    return extracted_run(tmp_path_factory, BUFFER, (5000, 1000))


def quarter(rows, quarter_ps):
    return [row for row in rows if row.sample.quarter_ps == quarter_ps]


def test_short_run_at_tt_agrees_with_5_ns_quarters(short_run):
    rows = quarter(short_run, 5000)
    assert len(rows) == 32
    assert problems(rows) == []


def test_short_run_at_tt_holds_after_a_one(short_run):
    held = fourphase.held_after_one(short_run, "X")
    assert len(held) == 8
    assert all(row.transistors == "1" and row.model == "1" for row in held)


@pytest.mark.xfail(strict=True, reason="with 1 ns quarters at tt the rail rising on toggling data is "
                   "at 1.51 V at the end of the evaluate quarter, under the lowest 1 of 1.62 V")
def test_short_run_at_tt_agrees_with_1_ns_quarters(short_run):
    assert problems(quarter(short_run, 1000)) == []


# design review R2 on ecrl_and2_1: with PC high, null inputs and a previous result of 1, X stays 1
@pytest.fixture(scope="module")
def and2_run(tmp_path_factory):
    return extracted_run(tmp_path_factory, AND2, (5000,), config=CASES / "working_range_config.toml")


def test_review_r2_and2_holds_a_one_through_null_inputs(and2_run):
    held = fourphase.held_after_one(and2_run, "X")
    assert [row.sample.cycle for row in held] == [2, 2, 3, 3]
    assert all(row.transistors == "1" and row.model == "1" for row in held), held
    assert problems(and2_run) == []
