import tomllib
from pathlib import Path

import pytest

from ecrl import block, catalogue

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LOGIC = block.library()
FEMTO = 1e-15


@pytest.fixture(scope="module")
def text():
    return block.generate()


@pytest.fixture(scope="module")
def checked(text):
    return block.check(text)


def case(name):
    return block.read(CASES / f"block_{name}.v")


def edited(tmp_path, old, new, name="good"):
    source = (CASES / f"block_{name}.v").read_text()
    assert source.count(old) == 1
    path = tmp_path / f"{name}.v"
    path.write_text(source.replace(old, new))
    return block.read(path)


def liberty_with(tmp_path, old, new, count=1):
    """a copy of the typical library with its first count matches of old replaced"""
    source = block.LIBERTY.read_text()
    assert old in source
    path = tmp_path / "edited.lib"
    path.write_text(source.replace(old, new, count))
    return path


# the generated adder

def test_first_line_names_the_generator(text):
    assert text.splitlines()[0] == "// written by ecrl/block.py"


def test_ports_are_the_adders_without_supplies(checked):
    netlist = checked[0]
    assert netlist.module == "ecrl_adder4"
    assert [(port.direction, port.name, port.width) for port in netlist.ports] == list(block.PORTS)
    assert not {"VPWR", "VGND", "VPB", "VNB"} & {port.name for port in netlist.ports}


def test_netlist_cells_are_the_librarys_logic_cells(checked):
    listed = tomllib.loads((ROOT / "signoff" / "ecrl.toml").read_text())["library"]["cells"]
    logic = {name for name in listed if catalogue.cell(name).is_logic}
    assert set(checked[1]) == logic
    assert "ecrl_tap" not in checked[1]


def test_every_output_leaves_from_the_last_depth_on_its_phase(checked):
    netlist, _, found, _ = checked
    assert set(found.outputs.values()) == {found.last}
    for instance in netlist.instances:
        assert instance.pins["PC"] == f"PC{found.depth[instance.name] % 4}"


def test_gates_sit_where_the_schedule_puts_them(checked):
    depth = checked[2].depth
    assert depth["u_propagate_half0_d0"] == 0
    assert depth["u_propagate0_d1"] == 1
    assert [depth[f"u_carry{bit + 1}_d{3 + 2 * bit}"] for bit in range(4)] == [3, 5, 7, 9]
    assert [depth[f"u_sum{bit}_d{4 + 2 * bit}"] for bit in range(4)] == [4, 6, 8, 10]
    assert checked[2].last == 10


def test_every_logic_gate_drives_one_sink(checked):
    netlist = checked[0]
    outputs = set(netlist.bits("output"))
    for gate in netlist.instances:
        if catalogue.cell(gate.cell).function == "A":
            continue
        for pin in ("X", "X_N"):
            readers = [instance.cell for instance in netlist.instances
                       for other in catalogue.cell(instance.cell).inputs if instance.pins[other] == gate.pins[pin]]
            sinks = len(readers) + (gate.pins[pin] in outputs)
            assert sinks == 1, gate.name


def test_buffer_2_is_used_where_the_load_needs_it(checked):
    netlist, counts, _, rails = checked
    assert counts["ecrl_buf_2"] == 8
    for instance in netlist.instances:
        if instance.cell == "ecrl_buf_2":
            assert max(load.farads for load in rails if load.instance == instance.name) > 5 * FEMTO


def test_buffer_2_is_used_by_rule_where_no_load_needs_it(monkeypatch):
    monkeypatch.setattr(block, "WIRE_PER_SINK", 0.5 * FEMTO)
    netlist, counts, _, rails = block.check(block.generate())
    assert counts["ecrl_buf_2"] == 1
    assert all(load.farads <= 5 * FEMTO for load in rails)
    chosen = next(instance for instance in netlist.instances if instance.cell == "ecrl_buf_2")
    greatest = max(load.farads for load in rails if load.cell.startswith("ecrl_buf"))
    assert max(load.farads for load in rails if load.instance == chosen.name) == greatest


def test_library_without_buffer_2_cannot_fan_out():
    config = CASES / "block_library_no_buf_2.toml"
    with pytest.raises(block.BlockError, match="no buffer of the library holds the load of u_carry3_d8"):
        block.generate(config)


def test_every_rail_holds_its_load(checked):
    rails = checked[3]
    assert len(rails) == 2 * sum(checked[1].values())
    assert all(not load.over for load in rails)


def test_hand_count_of_one_rail():
    # carry0_d2 feeds A2 of ecrl_ao21_1 u_carry1_d3 (0.000829428 pF in the typical library), B of
    # ecrl_and2_1 u_sum_half0_d3 (0.000857921 pF) and A of ecrl_buf_1 u_carry0_d3 (0.00082931 pF),
    # each with 2.0 fF of wire
    hand = 0.829428 + 0.857921 + 0.82931 + 3 * 2.0
    netlist = block.parse(block.generate())
    rails = block.estimate(netlist, block.pins(LOGIC))
    found = {load.pin: load for load in rails if load.instance == "u_carry0_d2"}
    assert found["X"].net == "carry0_d2"
    assert found["X"].sinks == 3
    assert found["X"].farads / FEMTO == pytest.approx(hand, abs=1e-6)
    assert hand == pytest.approx(8.516659)


def test_output_rail_counts_one_sink_of_wire_alone(checked):
    found = [load for load in checked[3] if load.net == "CO"]
    assert len(found) == 1
    assert found[0].sinks == 1
    assert found[0].farads == pytest.approx(block.WIRE_PER_SINK)


def test_summary_is_short_and_names_the_depth(checked):
    lines = block.summary(*checked)
    assert lines[0].startswith("ecrl_adder4: 95 cells, depths 0 to 10")
    assert any(line.startswith("ecrl_buf_2") and line.split()[1] == "8" for line in lines)
    assert len(lines) < 110


def test_command_writes_the_checked_netlist(tmp_path, text):
    out = tmp_path / "block" / "ecrl_adder4.v"
    assert block.main(["--out", str(out)]) == 0
    assert out.read_text() == text


def test_command_checks_a_copy(tmp_path, text, capsys):
    copy = tmp_path / "copy.v"
    copy.write_text(text.replace(".PC(PC3), .X(carry1_d3)", ".PC(PC2), .X(carry1_d3)"))
    assert block.main(["--check", str(copy)]) == 1
    assert "u_carry1_d3 pin PC" in capsys.readouterr().err


@pytest.mark.parametrize("options", [
    ["--liberty", str(CASES / "block_garbled.lib")],
    ["--liberty", "absent.lib"],
    ["--config", "absent.toml"],
])
def test_command_writes_nothing_when_a_check_fails(tmp_path, options, capsys):
    out = tmp_path / "ecrl_adder4.v"
    assert block.main(["--out", str(out)] + options) == 1
    assert not out.exists()
    assert "FAIL" in capsys.readouterr().err


# the stage check

def test_small_netlist_passes():
    found = block.stages(case("good"), LOGIC)
    assert found.depth == {"u_a": 0, "u_b": 0, "u_and": 1}
    assert found.last == 1


def test_path_a_stage_short_is_refused():
    with pytest.raises(block.StageError, match="u_and pin B: B comes from the block's inputs, not depth 0"):
        block.stages(case("short_path"), LOGIC)


def test_pc_on_the_wrong_phase_is_refused():
    with pytest.raises(block.StageError, match="u_and pin PC: on PC2, not PC1"):
        block.stages(case("wrong_phase"), LOGIC)


def test_outputs_from_two_depths_are_refused():
    with pytest.raises(block.StageError, match="X at depth 1, Y at depth 0"):
        block.stages(case("two_depths"), LOGIC)


@pytest.mark.parametrize("old, new, message", [
    (".B_N(b_n), .PC(PC1)", ".B_N(), .PC(PC1)", "u_and pin B_N: unconnected"),
    (".B_N(b_n), .PC(PC1)", ".PC(PC1)", "u_and pin B_N: unconnected"),
    ("wire a, a_n, b, b_n;", "wire a, a_n, b, b_n, c;", None),
    (".A(B), .A_N(B_N), .PC(PC0), .X(b)", ".A(B), .A_N(B_N), .PC(PC0), .X(a)", "net a already has a driver"),
    ("ecrl_buf_1 u_b", "ecrl_buf_4 u_b", "u_b: cell ecrl_buf_4 is not a logic cell of the library"),
    ("ecrl_buf_1 u_b", "ecrl_tap u_b", "u_b: cell ecrl_tap is not a logic cell of the library"),
    (".B(b), .B_N(b_n)", ".B(b), .B_N(a_n)", "u_and pins B and B_N: b and a_n are not the two rails"),
    (".B(b), .B_N(b_n)", ".B(b), .B_N(b)", "u_and pins B and B_N: b and b are not the two rails"),
    (".A(B), .A_N(B_N)", ".A(B), .A_N(A_N)", "u_b pins A and A_N: B and A_N are not the two rails"),
    (".A(B), .A_N(B_N)", ".A(B), .A_N(PC3)", "u_b pins A and A_N: B and PC3 are not the two rails"),
    (".A(a), .A_N(a_n), .B", ".A(a_n), .A_N(a), .B", None),
    (".X(X), .X_N(X_N)", ".X(X_N), .X_N(X)", None),
    (".A(B), .A_N(B_N)", ".A(A), .A_N(A_N)", "input B drives nothing"),
    (".B(b), .B_N(b_n)", ".B(a), .B_N(a_n)", "u_b pin X: net b drives nothing"),
    (".PC(PC0), .X(a)", ".PC(a_n), .X(a)", "u_a pin PC: on a_n, not PC0"),
])
def test_stage_faults_name_the_instance_and_pin(tmp_path, old, new, message):
    netlist = edited(tmp_path, old, new)
    if message is None:
        assert block.stages(netlist, LOGIC).last == 1
    else:
        with pytest.raises(block.StageError, match=message):
            block.stages(netlist, LOGIC)


def test_undriven_net_is_refused(tmp_path):
    netlist = edited(tmp_path, "wire a, a_n, b, b_n;", "wire a, a_n, b, b_n, c, c_n;")
    netlist.instances[2].pins["B"], netlist.instances[2].pins["B_N"] = "c", "c_n"
    with pytest.raises(block.StageError, match="u_and pin B: net c is undriven"):
        block.stages(netlist, LOGIC)


# u_and reads u_c, which reads u_and's output
LOOP = """
  wire c, c_n;
  ecrl_and2_1 u_c (.A(b), .A_N(b_n), .B(X), .B_N(X_N), .PC(PC2), .X(c), .X_N(c_n));
endmodule"""


def test_loop_is_refused():
    source = (CASES / "block_good.v").read_text().replace(".B(b), .B_N(b_n), .PC(PC1)", ".B(c), .B_N(c_n), .PC(PC1)")
    netlist = block.parse(source.replace("endmodule", LOOP))
    with pytest.raises(block.StageError, match="on a loop"):
        block.stages(netlist, LOGIC)


def test_wrong_ports_are_refused(text):
    with pytest.raises(block.StageError, match="not those of the adder"):
        block.ports(block.parse(text.replace("output CO, CO_N;", "output CO;\n  wire CO_N;")
                                .replace(", CO, CO_N);", ", CO);")))
    with pytest.raises(block.StageError, match="not ecrl_adder4"):
        block.ports(case("good"))


# reading the netlist

@pytest.mark.parametrize("text, message", [
    ("", "expected module"),
    ("module m (A); input A; endmodule extra", "text after endmodule"),
    ("module m (A); input A;", "expected word"),
    ("module m (A, B); input A; endmodule", "port B of m has no direction"),
    ("module m (A); input A; output B; endmodule", "B is declared output but is not a port"),
    ("module m (A); input [3:1] A; endmodule", "does not end at 0"),
    ("module m (A); input A; ecrl_buf_1 u (.A(C)); endmodule", "net C is not declared"),
    ("module m (A); input [1:0] A; ecrl_buf_1 u (.A(A)); endmodule", "A is not a single bit of A"),
    ("module m (A); input [1:0] A; ecrl_buf_1 u (.A(A[2])); endmodule", "not a single bit"),
    ("module m (A); input A; ecrl_buf_1 u (.A(A), .A(A)); endmodule", "connects pin A twice"),
    ("module m (A); input A; ecrl_buf_1 u (.A(A)); ecrl_buf_1 u (.A(A)); endmodule", "used twice"),
    ("module m (A); input A; wire A; endmodule", "declared twice"),
    ("module m (A); input A; ecrl_buf_1 u (A); endmodule", "expected \\."),
    ("module m (A); input A; # endmodule", "cannot read"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(block.BlockError, match=message):
        block.parse(text)


def test_garbled_or_missing_netlist_file_fails(tmp_path):
    with pytest.raises(block.BlockError, match="line 6: expected \\), found ';'"):
        case("garbled")
    with pytest.raises(block.BlockError, match="cannot read"):
        block.read(tmp_path / "absent.v")


def test_comments_are_skipped():
    netlist = block.parse("// one\nmodule m (A, A_N); /* two\n lines */ input A, A_N; endmodule\n")
    assert [port.name for port in netlist.ports] == ["A", "A_N"]


# the cell check

def test_netlist_without_a_library_cell_is_refused(text):
    netlist = block.parse(text.replace("ecrl_buf_2 ", "ecrl_buf_1 "))
    with pytest.raises(block.CellError, match="lacks ecrl_buf_2"):
        block.cells(netlist, LOGIC)


def test_netlist_with_a_cell_outside_the_library_is_refused(text):
    netlist = block.parse(text)
    with pytest.raises(block.CellError, match="uses ecrl_buf_2, not a logic cell"):
        block.cells(netlist, block.library(CASES / "block_library_no_buf_2.toml"))


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("[library\ncells = 1", "block.toml"),
    ("[library]\ncells = []\n", "lists no cells"),
    ("[library]\ncells = [\"ecrl_tap\"]\n", "lists no logic cell"),
    ("[library]\ncells = [\"ecrl_nokit_1\"]\n", "no cell ecrl_nokit_1"),
])
def test_bad_library_list_fails(tmp_path, content, message):
    path = tmp_path / "block.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(block.CellError, match=message):
        block.library(path)


# the load check

# u_two's X feeds two ecrl_buf_1 A pins of 0.000828885 pF in the typical library, with 2.0 fF of wire each
TWO = 2 * (0.82931 + 2.0)


def two_sinks():
    netlist = case("loads")
    netlist.instances = [instance for instance in netlist.instances
                         if instance.name not in ("u_three", "u_sink2", "u_sink3", "u_sink4")]
    return netlist


def test_load_just_under_the_limit_passes(tmp_path):
    # the first two limits of the library are ecrl_buf_1's X and X_N, and X_N's four sinks of 2 fF
    # wire each stay within 10 fF
    path = liberty_with(tmp_path, "max_capacitance : 0.005;\n", "max_capacitance : 0.010;\n", 2)
    path.write_text(path.read_text().replace("max_capacitance : 0.010;", f"max_capacitance : {(TWO + 0.001) / 1000:.9f};", 1))
    found = block.loads(two_sinks(), block.pins(LOGIC, path))
    two = next(item for item in found if item.instance == "u_two" and item.pin == "X")
    assert two.farads / FEMTO == pytest.approx(TWO)
    assert two.limit / FEMTO == pytest.approx(TWO + 0.001)


def test_load_just_past_the_limit_fails(tmp_path):
    path = liberty_with(tmp_path, "max_capacitance : 0.005;\n", "max_capacitance : 0.010;\n", 2)
    path.write_text(path.read_text().replace("max_capacitance : 0.010;", f"max_capacitance : {(TWO - 0.001) / 1000:.9f};", 1))
    with pytest.raises(block.LoadError, match="two of u_two pin X carries 5.659 fF"):
        block.loads(two_sinks(), block.pins(LOGIC, path))


def test_three_sinks_overload_a_drive_1_rail():
    with pytest.raises(block.LoadError, match="three.* of u_three .* over the 5.000 fF max_capacitance of ecrl_buf_1"):
        block.loads(case("loads"), block.pins(LOGIC))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_overloaded_rail_is_named_in_either_order(tmp_path, reverse):
    path = liberty_with(tmp_path, "max_capacitance : 0.005;", "max_capacitance : 0.003;")
    netlist = case("loads")
    if reverse:
        netlist.instances.reverse()
    with pytest.raises(block.LoadError, match="^three of u_three pin X .* and 3 other rails are over too"):
        block.loads(netlist, block.pins(LOGIC, path))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_rail_of_each_cell_in_either_order(reverse):
    found = block.estimate(case("loads"), block.pins(LOGIC))
    if reverse:
        found.reverse()
    assert block.worst(found)["ecrl_buf_1"].net == "three_n"


def test_worst_picks_the_greater_of_two_unequal_loads():
    small = block.Load("small", "u_small", "X", "ecrl_buf_1", 1, 1e-15, 5e-15)
    large = block.Load("large", "u_large", "X", "ecrl_buf_1", 2, 2e-15, 5e-15)
    assert block.worst([small, large])["ecrl_buf_1"] is large
    assert block.worst([large, small])["ecrl_buf_1"] is large


def test_garbled_or_missing_liberty_fails(tmp_path):
    with pytest.raises(block.LoadError, match="expected '}'"):
        block.pins(LOGIC, CASES / "block_garbled.lib")
    with pytest.raises(block.LoadError, match="cannot read"):
        block.pins(LOGIC, tmp_path / "absent.lib")
    truncated = tmp_path / "truncated.lib"
    truncated.write_text(block.LIBERTY.read_text()[:20000])
    with pytest.raises(block.LoadError):
        block.pins(LOGIC, truncated)


@pytest.mark.parametrize("old, new, message", [
    ("capacitive_load_unit (1, pf);", "", "no capacitive_load_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, kf);", "no capacitive_load_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (one, pf);", "not a number"),
    ("capacitance : 0.00082931;", "capacitance : none;", "ecrl_buf_1 pin A gives capacitance 'none'"),
    ("capacitance : 0.00082931;", "capacitance : 0;", "not a positive figure"),
    ("capacitance : 0.00082931;", "", "ecrl_buf_1 pin A has no capacitance"),
    ("max_capacitance : 0.005;", "", "ecrl_buf_1 pin X has no max_capacitance"),
    ("cell (ecrl_buf_1)", "cell (ecrl_buf_0)", "0 cell groups for ecrl_buf_1"),
])
def test_liberty_without_a_figure_fails(tmp_path, old, new, message):
    with pytest.raises(block.LoadError, match=message):
        block.pins(LOGIC, liberty_with(tmp_path, old, new))


def test_units_scale_the_figures(tmp_path):
    path = liberty_with(tmp_path, "capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);")
    figures = block.pins(LOGIC, path)
    assert figures.capacitance["ecrl_buf_1", "A"] == pytest.approx(0.00082931e-15)
    assert block.pins(LOGIC).capacitance["ecrl_buf_1", "A"] == pytest.approx(0.82931e-15)
