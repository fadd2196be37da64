import shutil
import subprocess
from pathlib import Path

import pytest

from ecrl import catalogue, liberty, verilog

BENCH = """
module bench;
  reg A, A_N, PC;
  wire X, X_N;
  ecrl_buf_1 dut (A, A_N, PC, X, X_N);
  initial begin
    A = 1; A_N = 0; PC = 0; #1
    PC = 1; #1 $display("evaluate %b %b", X, X_N);
    A = 0; A_N = 0; #1 $display("hold %b %b", X, X_N);
    PC = 0; #1 $display("recover %b %b", X, X_N);
    A = 0; A_N = 1; PC = 1; #1 $display("evaluate %b %b", X, X_N);
    $finish;
  end
endmodule
"""


def test_expression_translates():
    assert verilog.translate("A & !B", ["A", "B"]) == "A & ~B"
    assert verilog.translate("(A1&A2)|B1", ["A1", "A2", "B1"]) == "(A1 & A2) | B1"


@pytest.mark.parametrize("expression", ["", "A $ B", "A & C"])
def test_bad_expression_fails(expression):
    with pytest.raises(verilog.ExpressionError):
        verilog.translate(expression, ["A", "B"])


def test_buffer_holds_through_null_inputs(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(verilog.model(catalogue.cell("ecrl_buf_1")))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(model), str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    lines = [line for line in run.stdout.splitlines() if line.split()[0] in
             ("evaluate", "hold", "recover")]
    assert lines == ["evaluate 1 0", "hold 1 0", "recover 0 0", "evaluate 0 1"]


def test_first_line_names_the_generator():
    text = verilog.model(catalogue.cell("ecrl_buf_1"))
    assert text.splitlines()[0] == verilog.FIRST_LINE


# timing from the Liberty

CASES = Path(__file__).resolve().parent / "cases"
TIMED = CASES / "liberty_specify.lib"
BUFFER = catalogue.cell("ecrl_buf_1")


def library(text=None):
    return liberty.parse(text if text is not None else TIMED.read_text())


def test_specify_takes_the_middle_of_every_table():
    assert verilog.specify(BUFFER, library()) == [
        "  specify",
        "    (PC => X) = (0.225, 0.055);",
        "    (PC => X_N) = (0.525, 0.065);",
        "    $setuphold(posedge PC, posedge A, 0.25, 4.65);",
        "    $setuphold(posedge PC, negedge A, 0.45, -0.35);",
        "    $setuphold(posedge PC, posedge A_N, 0.15, 4.75);",
        "    $setuphold(posedge PC, negedge A_N, 0.35, -0.55);",
        "  endspecify",
    ]


@pytest.mark.parametrize("rows, middle", [
    (['"7"'], 7.0),
    (['"1, 2, 3"'], 2.0),
    (['"1, 2, 3"', '"4, 5, 6"', '"7, 8, 9"'], 5.0),
    (['"9, 8, 7"', '"6, 5, 4"', '"3, 2, 1"'], 5.0),
])
def test_middle_of_a_table(rows, middle):
    table = library(f"cell_rise (delay) {{ values ({', '.join(rows)}); }}")
    assert verilog.middle(table) == middle


@pytest.mark.parametrize("found, renamed, message", [
    ("timing_type : falling_edge;", "timing_type : combinational;", "X lacks an edge arc"),
    ("timing_type : rising_edge;", "timing_type : combinational;", "X lacks an edge arc"),
    ("timing_type : setup_rising;", "timing_type : setup_falling;", "A lacks setup or hold"),
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "A lacks setup or hold"),
    ("pin (A_N)", "pin (B_N)", "holds 0 pin groups for A_N"),
    ("cell (ecrl_buf_1)", "cell (ecrl_buf_2)", "holds 0 cell groups for ecrl_buf_1"),
])
def test_library_without_an_arc_fails(found, renamed, message):
    # only the first occurrence changes, which lies in X or in A
    text = TIMED.read_text().replace(found, renamed, 1)
    with pytest.raises(liberty.LibertyError, match=message):
        verilog.specify(BUFFER, library(text))


def test_table_without_values_fails():
    text = TIMED.read_text().replace('values ("0.31, 0.25, 0.11");', "", 1)
    with pytest.raises(liberty.LibertyError, match="rise_constraint has no values"):
        verilog.specify(BUFFER, library(text))


def test_timed_model_compiles_and_still_holds(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    text = verilog.model(BUFFER, library())
    assert text.splitlines()[0] == verilog.FIRST_LINE
    assert "    (PC => X) = (0.225, 0.055);" in text.splitlines()
    model = tmp_path / "ecrl_buf_1.v"
    model.write_text(text)
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(model), str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    lines = [line for line in run.stdout.splitlines() if line.split()[0] in ("evaluate", "hold", "recover")]
    assert lines == ["evaluate 1 0", "hold 1 0", "recover 0 0", "evaluate 0 1"]


def test_command_writes_generated_models(tmp_path):
    assert verilog.main(["--out", str(tmp_path), "--liberty", str(TIMED), "ecrl_buf_1"]) == 0
    text = (tmp_path / "ecrl_buf_1.v").read_text()
    assert text.splitlines()[0] == verilog.FIRST_LINE
    assert "$setuphold(posedge PC, negedge A_N, 0.35, -0.55);" in text


def test_command_with_a_library_cut_short_fails(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(TIMED.read_text()[:-40])
    with pytest.raises(SystemExit, match="verilog: "):
        verilog.main(["--out", str(tmp_path / "models"), "--liberty", str(cut), "ecrl_buf_1"])
    assert not (tmp_path / "models" / "ecrl_buf_1.v").exists()


# the gates through four quarters of every valid vector

AND2 = catalogue.cell("ecrl_and2_1")
AO21 = catalogue.cell("ecrl_ao21_1")


def four_quarters(cell):
    """a bench that drives each valid vector, raises PC, nulls the inputs, lowers PC, and prints
    the outputs after each step, with the value the catalogue's function gives"""
    true_rails = [name for name in cell.inputs if not name.endswith("_N")]
    lines = ["module bench;",
             f"  reg {', '.join(cell.inputs)}, PC;",
             "  wire X, X_N;",
             f"  {cell.name} dut ({', '.join(cell.inputs)}, PC, X, X_N);",
             "  initial begin",
             f"    {' '.join(f'{name} = 0;' for name in cell.inputs)} PC = 0; #1"]
    expected = []
    for number in range(2 ** len(true_rails)):
        values = {name: number >> place & 1 for place, name in enumerate(reversed(true_rails))}
        result = int(liberty.evaluate(cell.function, values))
        drive = " ".join(f"{name} = {value}; {name}_N = {1 - value};" for name, value in values.items())
        null = " ".join(f"{rail} = 0;" for rail in cell.inputs)
        lines += [f"    {drive} #1",
                  f'    PC = 1; #1 $display("evaluate %b %b", X, X_N);',
                  f'    {null} #1 $display("hold %b %b", X, X_N);',
                  f'    PC = 0; #1 $display("recover %b %b", X, X_N);']
        expected += [f"evaluate {result} {1 - result}", f"hold {result} {1 - result}", "recover 0 0"]
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), expected


def simulate(tmp_path, cell, text):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    model = tmp_path / f"{cell.name}.v"
    model.write_text(text)
    bench_text, expected = four_quarters(cell)
    bench = tmp_path / "bench.v"
    bench.write_text(bench_text)
    compiled = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(compiled), str(model), str(bench)], check=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, check=True)
    lines = [line for line in run.stdout.splitlines() if line.split()[0] in ("evaluate", "hold", "recover")]
    return lines, expected


@pytest.mark.parametrize("cell", [AND2, AO21], ids=lambda cell: cell.name)
def test_gate_gives_its_function_and_holds_through_null_inputs(tmp_path, cell):
    lines, expected = simulate(tmp_path, cell, verilog.model(cell))
    assert len(expected) == 3 * 2 ** (len(cell.inputs) // 2)
    assert lines == expected


def test_gate_bench_catches_a_model_of_another_function(tmp_path):
    # the and2 model with | for &, which differs on two of the four vectors
    text = verilog.model(AND2).replace("state = A & B;", "state = A | B;")
    lines, expected = simulate(tmp_path, AND2, text)
    assert sum(found != wanted for found, wanted in zip(lines, expected)) == 4


def test_ao21_model_keeps_the_expression_grouping():
    assert "      state = (A1 & A2) | B1;" in verilog.model(AO21).splitlines()
    assert "    if (PC && (A1 ^ A1_N) && (A2 ^ A2_N) && (B1 ^ B1_N))" in verilog.model(AO21).splitlines()


def test_gate_specify_names_every_rail(tmp_path):
    text = TIMED.read_text().replace("cell (ecrl_buf_1)", "cell (ecrl_and2_1)")
    text = text.replace("pin (A)", "pin (B)").replace("pin (A_N)", "pin (B_N)")
    first = TIMED.read_text()
    body = first[first.index("cell (ecrl_buf_1)"):]
    pins = body[body.index("pin (A)"):body.index("pin (X)")]
    text = text.replace("pin (B)", pins + "    pin (B)", 1)
    lines = verilog.specify(AND2, library(text))
    assert [line.split(",")[1].strip() for line in lines if "$setuphold" in line] == [
        "posedge A", "negedge A", "posedge A_N", "negedge A_N", "posedge B", "negedge B", "posedge B_N", "negedge B_N"]
