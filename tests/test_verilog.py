import shutil
import subprocess

import pytest

from ecrl import catalogue, verilog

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
