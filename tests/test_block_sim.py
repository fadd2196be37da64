import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ecrl import block, block_sim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULT = Path(__file__).resolve().parent / "faults" / "wrong_carry.patch"

# the committed models, which [[rebuilt]] holds equal to the built ones
MODELS = ROOT / "verilog"

# the carry of bit 1 with A2 and B1 exchanged
RIGHT_CARRY = ".A2(carry1_d4), .A2_N(carry1_d4_n), .B1(generate1_d4), .B1_N(generate1_d4_n)"
WRONG_CARRY = ".A2(generate1_d4), .A2_N(generate1_d4_n), .B1(carry1_d4), .B1_N(carry1_d4_n)"


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def ideal(sets=block_sim.SETS):
    """the vvp output of a right adder"""
    lines = []
    for number in range(sets):
        a, b, carry = block_sim.operands(number)
        total = a + b + carry
        sums = f"{total & 15:04b}"
        complement = "".join("1" if bit == "0" else "0" for bit in sums)
        lines.append(f"hold {number} {sums} {complement} {total >> 4} {1 - (total >> 4)}")
        lines.append(f"wait {number} 0000 0000 0 0")
    return "\n".join(lines + [block_sim.END_LINE]) + "\n"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("block") / "ecrl_adder4.v"
    path.write_text(block.generate())
    return path


def test_bench_passes_on_the_generated_netlist(netlist, tmp_path, capsys):
    need("iverilog")
    status = block_sim.main(["--netlist", str(netlist), "--models", str(MODELS), "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "verdict: pass, 512 of 512 additions right" in out
    assert "outputs from depth 10 on PC2" in out
    assert (tmp_path / "bench.v").read_text().splitlines()[0] == block_sim.BENCH_FIRST_LINE


def test_bench_fails_on_a_copy_with_a_wrong_carry(netlist, tmp_path, capsys):
    need("iverilog")
    text = netlist.read_text()
    assert text.count(RIGHT_CARRY) == 1
    copy = tmp_path / "wrong.v"
    copy.write_text(text.replace(RIGHT_CARRY, WRONG_CARRY))
    assert block.check(copy.read_text())
    status = block_sim.main(["--netlist", str(copy), "--models", str(MODELS), "--out", str(tmp_path / "run")])
    out = capsys.readouterr().out
    assert status == 1
    assert "wrong sum: set 3, A=0 B=1 CI=1" in out
    assert "verdict: FAIL" in out


def test_planted_wrong_carry_passes_the_generator_and_fails_the_bench(tmp_path, capsys):
    need("iverilog")
    need("patch")
    shutil.copytree(ROOT / "ecrl", tmp_path / "ecrl", ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    out = tmp_path / "ecrl_adder4.v"
    made = subprocess.run([sys.executable, "-m", "ecrl.block", "--out", str(out),
                           "--config", str(block.CONFIG), "--liberty", str(block.LIBERTY)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    assert WRONG_CARRY in out.read_text()
    status = block_sim.main(["--netlist", str(out), "--models", str(MODELS), "--out", str(tmp_path / "run")])
    assert status == 1
    assert "wrong sum" in capsys.readouterr().out


def test_right_output_is_read_and_judged():
    found = block_sim.parse(ideal())
    assert len(found["hold"]) == len(found["wait"]) == 512
    assert block_sim.judge(found) == []


@pytest.mark.parametrize("case, message", [
    ("garbled", "cannot read vvp line 'hold 1 0001 11'"),
    ("truncated", "ends before the bench did"),
    ("short", "3 of 512 results"),
])
def test_bad_vvp_output_fails(case, message):
    with pytest.raises(block_sim.BenchError, match=message):
        block_sim.parse((CASES / f"block_sim_vvp_{case}.txt").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("wait 7 0000 0000 0 0\n", "", "hold 8 where wait 7 belongs"),
    ("wait 7 0000 0000 0 0\n", "wait 7 0000 0000 0 0\nwait 7 0000 0000 0 0\n", "wait 7 where hold 8 belongs"),
    ("end of bench\n", "end of bench\nhold 512 0000 1111 0 1\n", "after the end of the bench"),
    ("end of bench\n", "hold 512 0000 1111 0 1\nend of bench\n", "where nothing more belongs"),
    ("hold 3 0010 1101 0 1\n", "hold 3 0010 1101 0 1 \n", "cannot read"),
    ("hold 3 0010 1101 0 1\n", "VCD info: dumpfile bench.vcd opened for output.\n", "cannot read"),
])
def test_odd_vvp_lines_fail(old, new, message):
    text = ideal()
    assert old in text
    with pytest.raises(block_sim.BenchError, match=message):
        block_sim.parse(text.replace(old, new, 1))


def test_empty_vvp_output_fails():
    with pytest.raises(block_sim.BenchError, match="ends before"):
        block_sim.parse("")


@pytest.mark.parametrize("old, new, problem", [
    ("hold 3 0010 1101 0 1", "hold 3 0011 1100 0 1", "wrong sum"),
    ("hold 3 0010 1101 0 1", "hold 3 0010 1101 1 0", "wrong sum"),
    ("hold 3 0010 1101 0 1", "hold 3 0010 1111 0 1", "invalid sum"),
    ("hold 3 0010 1101 0 1", "hold 3 0010 1101 0 0", "invalid sum"),
    ("hold 3 0010 1101 0 1", "hold 3 0x10 1101 0 1", "invalid sum"),
    ("hold 3 0010 1101 0 1", "hold 3 0010 1101 z 1", "invalid sum"),
    ("wait 3 0000 0000 0 0", "wait 3 0000 0000 0 1", "not null in wait"),
    ("wait 3 0000 0000 0 0", "wait 3 0010 0000 0 0", "not null in wait"),
])
def test_one_bad_reading_is_found_with_its_operands(old, new, problem):
    misses = block_sim.judge(block_sim.parse(ideal().replace(old, new)))
    assert [(miss.number, miss.problem) for miss in misses] == [(3, problem)]
    assert "set 3, A=0 B=1 CI=1" in block_sim.describe(misses[0])
    assert "A + B + CI = 2" in block_sim.describe(misses[0])


def test_misses_come_in_set_order():
    text = ideal().replace("hold 9 0101 1010 0 1", "hold 9 0100 1011 0 1")
    text = text.replace("hold 3 0010 1101 0 1", "hold 3 0011 1100 0 1")
    assert [miss.number for miss in block_sim.judge(block_sim.parse(text))] == [3, 9]


def test_operand_sets_cover_every_combination_once():
    seen = {block_sim.operands(number) for number in range(block_sim.SETS)}
    assert len(seen) == 512
    assert block_sim.operands(3) == (0, 1, 1)
    assert block_sim.operands(511) == (15, 15, 1)


def test_bench_follows_the_four_phase_conventions():
    lines = [line.strip() for line in block_sim.bench(7).splitlines()]
    quarter, half = block_sim.QUARTER_PS, block_sim.QUARTER_PS // 2

    # PCk rises in the middle of evaluate quarter 1 + k and stays high two quarters
    for phase in range(4):
        clock = f"PC{phase}"
        start = lines.index(f"{clock} = 0;")
        assert lines[start + 1] == f"#{(1 + phase) * quarter + half};"
        assert lines[start + 3] == f"{clock} = 1; #{2 * quarter} {clock} = 0; #{2 * quarter};"

    # the inputs are valid from the middle of PC0's wait for two quarters, then null for two
    assert f"#{2 * quarter} A = 0; A_N = 0; B = 0; B_N = 0; CI = 0; CI_N = 0;" in lines
    start = lines.index("A = 0; A_N = 0; B = 0; B_N = 0; CI = 0; CI_N = 0;")
    assert lines[start + 1] == f"#{half};"
    assert lines[start + 2] == "operand_set(4'd0, 4'd0, 1'b0);"

    # depth 7 evaluates in quarter 8 and holds in quarter 9
    assert f"#{9 * quarter + half};" in lines


def test_broken_model_fails_to_compile(netlist, tmp_path):
    need("iverilog")
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    shutil.copy(CASES / "fourphase_model_broken.v", models / "ecrl_buf_1.v")
    with pytest.raises(block_sim.BenchError, match="iverilog exited"):
        block_sim.simulate(netlist, models, tmp_path / "run")


def test_model_writing_to_stderr_fails_the_run(netlist, tmp_path):
    need("iverilog")
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    shutil.copy(CASES / "fourphase_model_stderr.v", models / "ecrl_buf_1.v")
    with pytest.raises(block_sim.BenchError, match="vvp exited 0: model warning"):
        block_sim.simulate(netlist, models, tmp_path / "run")


def test_missing_model_fails(netlist, tmp_path):
    need("iverilog")
    models = tmp_path / "models"
    shutil.copytree(MODELS, models)
    (models / "ecrl_and2_1.v").unlink()
    with pytest.raises(block_sim.BenchError, match="no Verilog model of ecrl_and2_1"):
        block_sim.simulate(netlist, models, tmp_path / "run")


def test_missing_simulator_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(block_sim.shutil, "which", lambda name: None if name == "iverilog" else "/bin/true")
    with pytest.raises(block_sim.BenchError, match="iverilog is not on PATH"):
        block_sim.simulate(netlist, MODELS, tmp_path)


@pytest.mark.parametrize("name", ["garbled", "absent"])
def test_missing_or_garbled_netlist_fails(tmp_path, capsys, name):
    status = block_sim.main(["--netlist", str(CASES / f"block_{name}.v"), "--models", str(MODELS),
                             "--out", str(tmp_path)])
    assert status == 1
    assert "block_sim: FAIL" in capsys.readouterr().out


def test_netlist_failing_the_stage_check_is_not_simulated(tmp_path, capsys):
    status = block_sim.main(["--netlist", str(CASES / "block_wrong_phase.v"), "--models", str(MODELS),
                             "--out", str(tmp_path)])
    assert status == 1
    assert "u_and pin PC" in capsys.readouterr().out
    assert not (tmp_path / "bench.v").exists()


@pytest.mark.xfail(strict=True, reason="listed miss: the cells' models have no delay and the bench samples on the "
                   "neighbouring phases' PC edges, so a bench that reads the outputs one stage early still passes")
def test_bench_reading_one_stage_early_fails(netlist, tmp_path, monkeypatch):
    need("iverilog")
    written = block_sim.bench
    monkeypatch.setattr(block_sim, "bench", lambda last, sets, quarter_ps: written(last - 1, sets, quarter_ps))
    _, found = block_sim.simulate(netlist, MODELS, tmp_path)
    assert block_sim.judge(found)
