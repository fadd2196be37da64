import argparse
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ecrl import block

QUARTER_PS = 5000
SETS = 512
SHOWN = 5

BENCH_FIRST_LINE = "// written by ecrl/block_sim.py"
RESULT_LINE = re.compile(r"^(hold|wait) (\d+) ([01xz]{4}) ([01xz]{4}) ([01xz]) ([01xz])$")
END_LINE = "end of bench"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    sums: str
    sums_n: str
    carry: str
    carry_n: str


@dataclass(frozen=True)
class Miss:
    number: int
    point: str
    reading: Reading
    problem: str


def operands(number):
    """A, B and CI of one operand set, counting with CI as the lowest bit"""
    return number >> 5 & 15, number >> 1 & 15, number & 1


def bench(last, sets=SETS, quarter_ps=QUARTER_PS):
    """the testbench of an adder whose outputs leave from depth last"""
    half = quarter_ps // 2

    # operand set n: PC0 evaluates in quarter 1 + 4n, the inputs rise half a quarter before and
    # fall half a quarter after it, as the outputs of a stage on PC3
    cycles = sets + last // block.PHASES + 2
    lines = [BENCH_FIRST_LINE, "`timescale 1ps/1ps", "module block_bench;",
             "  reg [3:0] A, A_N, B, B_N;",
             "  reg CI, CI_N, PC0, PC1, PC2, PC3;",
             "  wire [3:0] S, S_N;",
             "  wire CO, CO_N;",
             "  integer number;",
             "",
             f"  {block.MODULE} dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .CI(CI), .CI_N(CI_N), "
             ".PC0(PC0), .PC1(PC1), .PC2(PC2), .PC3(PC3), .S(S), .S_N(S_N), .CO(CO), .CO_N(CO_N));",
             "",
             "  task operand_set(input [3:0] a, input [3:0] b, input ci);",
             "    begin",
             "      A = a; A_N = ~a; B = b; B_N = ~b; CI = ci; CI_N = ~ci;",
             f"      #{2 * quarter_ps} A = 0; A_N = 0; B = 0; B_N = 0; CI = 0; CI_N = 0;",
             f"      #{2 * quarter_ps};",
             "    end",
             "  endtask",
             ""]

    # each PC high from the middle of its evaluate quarter to the middle of its recover quarter
    for phase, clock in enumerate(block.CLOCKS):
        lines += [f"  initial begin",
                  f"    {clock} = 0;",
                  f"    #{(1 + phase) * quarter_ps + half};",
                  f"    repeat ({cycles}) begin",
                  f"      {clock} = 1; #{2 * quarter_ps} {clock} = 0; #{2 * quarter_ps};",
                  "    end",
                  "  end",
                  ""]

    lines += ["  initial begin",
              "    A = 0; A_N = 0; B = 0; B_N = 0; CI = 0; CI_N = 0;",
              f"    #{half};"]
    for number in range(sets):
        a, b, carry = operands(number)
        lines.append(f"    operand_set(4'd{a}, 4'd{b}, 1'b{carry});")
    lines += ["  end", ""]

    # the last stage evaluates in quarter 1 + 4n + last; read it in the middle of its hold and wait
    hold = (1 + last + 1) * quarter_ps + half
    lines += ["  initial begin",
              f"    #{hold};",
              f"    for (number = 0; number < {sets}; number = number + 1) begin",
              "      $strobe(\"hold %0d %b %b %b %b\", number, S, S_N, CO, CO_N);",
              f"      #{2 * quarter_ps} $strobe(\"wait %0d %b %b %b %b\", number, S, S_N, CO, CO_N);",
              f"      #{2 * quarter_ps};",
              "    end",
              f"    $display(\"{END_LINE}\");",
              "  end",
              "endmodule",
              ""]
    return "\n".join(lines)


def parse(text, sets=SETS):
    """the hold and wait readings of every operand set, in order"""
    found = {"hold": {}, "wait": {}}
    ended = False
    expected = [(point, number) for number in range(sets) for point in ("hold", "wait")]
    position = 0
    for line in text.splitlines():
        if ended:
            raise BenchError(f"vvp printed after the end of the bench: {line!r}")
        if line == END_LINE:
            ended = True
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise BenchError(f"cannot read vvp line {line!r}")
        point, number = match.group(1), int(match.group(2))
        if position >= len(expected) or (point, number) != expected[position]:
            wanted = "nothing more" if position >= len(expected) else " ".join(map(str, expected[position]))
            raise BenchError(f"vvp printed {point} {number} where {wanted} belongs")
        found[point][number] = Reading(*match.group(3, 4, 5, 6))
        position += 1
    if not ended:
        raise BenchError("vvp output ends before the bench did")
    if position < len(expected):
        raise BenchError(f"vvp printed {len(found['hold'])} of {sets} results")
    return found


def judge(found):
    """every hold reading valid and equal to A + B + CI, every wait reading null"""
    misses = []
    for number, reading in found["hold"].items():
        a, b, carry = operands(number)
        rails = reading.sums + reading.carry
        complements = reading.sums_n + reading.carry_n
        if any(bit not in "01" for bit in rails + complements) or any(
                one == other for one, other in zip(rails, complements)):
            misses.append(Miss(number, "hold", reading, "invalid sum"))
        elif int(reading.carry + reading.sums, 2) != a + b + carry:
            misses.append(Miss(number, "hold", reading, "wrong sum"))
    for number, reading in found["wait"].items():
        if set(reading.sums + reading.sums_n + reading.carry + reading.carry_n) != {"0"}:
            misses.append(Miss(number, "wait", reading, "not null in wait"))
    return sorted(misses, key=lambda miss: (miss.number, miss.point))


def describe(miss):
    a, b, carry = operands(miss.number)
    reading = miss.reading
    return (f"{miss.problem}: set {miss.number}, A={a} B={b} CI={carry} gives S={reading.sums} "
            f"S_N={reading.sums_n} CO={reading.carry} CO_N={reading.carry_n} in {miss.point}, "
            f"A + B + CI = {a + b + carry}")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(netlist, models, out, sets=SETS, quarter_ps=QUARTER_PS):
    """the bench compiled with the netlist and its cells' models, run, and its readings"""
    compiler, simulator = tool("iverilog"), tool("vvp")
    netlist, models, out = Path(netlist), Path(models), Path(out)
    try:
        read = block.read(netlist)
        found = block.stages(read, block.library())
    except block.BlockError as error:
        raise BenchError(f"{netlist}: {error}") from None
    files = []
    for name in sorted({instance.cell for instance in read.instances}):
        model = models / f"{name}.v"
        if not model.is_file():
            raise BenchError(f"no Verilog model of {name} at {model}")
        files.append(str(model.resolve()))

    out.mkdir(parents=True, exist_ok=True)
    (out / "bench.v").write_text(bench(found.last, sets, quarter_ps))
    compiled = subprocess.run(["iverilog", "-g2005", "-s", "block_bench", "-o", "bench.vvp", "bench.v",
                               str(netlist.resolve())] + files,
                              executable=compiler, cwd=out, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    (out / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or compiled.stderr.strip():
        said = (compiled.stderr.strip() or compiled.stdout.strip()).splitlines()
        raise BenchError(f"iverilog exited {compiled.returncode}: {said[0] if said else 'no message'}")

    run = subprocess.run(["vvp", "-n", "bench.vvp"], executable=simulator, cwd=out, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL)
    (out / "vvp.log").write_text(run.stdout)
    (out / "vvp.err").write_text(run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        said = run.stderr.strip().splitlines()
        raise BenchError(f"vvp exited {run.returncode}: {said[0] if said else 'no message'}")
    return found.last, parse(run.stdout, sets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ecrl.block_sim")
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--models", type=Path, required=True, help="folder of the cells' Verilog models")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        last, found = simulate(arguments.netlist, arguments.models, arguments.out)
    except BenchError as error:
        print(f"block_sim: FAIL, {error}")
        return 1
    seconds = time.monotonic() - start

    misses = judge(found)
    print(f"block_sim {arguments.netlist}: {len(found['hold'])} additions, outputs from depth {last} "
          f"on {block.CLOCKS[last % block.PHASES]}, {QUARTER_PS / 1000:g} ns quarters, {seconds:.1f} s")
    for miss in misses[:SHOWN]:
        print(describe(miss))
    if len(misses) > SHOWN:
        print(f"and {len(misses) - SHOWN} more")
    wrong = sum(1 for miss in misses if miss.problem == "wrong sum")
    print(f"verdict: {'FAIL' if misses else 'pass'}, {len(found['hold']) - len({miss.number for miss in misses})} "
          f"of {len(found['hold'])} additions right, {wrong} wrong, {len(misses) - wrong} other misses")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
