import itertools
import json
import re
from pathlib import Path

import pytest

from ecrl import catalogue, characterise, layout, liberty, spice

CASES = Path(__file__).resolve().parent / "cases"
RESULT = CASES / "liberty_buf_tt.json"
BUFFER = catalogue.cell("ecrl_buf_1")
TYPICAL = "tt_025C_1v80"


def changed(tmp_path, *edits, name="result.json"):
    """a copy of the made-up result with (path, value) edits; a value of ... removes the key"""
    result = json.loads(RESULT.read_text())
    for path, value in edits:
        holder = result
        for key in path[:-1]:
            holder = holder[key]
        if value is ...:
            del holder[path[-1]]
        else:
            holder[path[-1]] = value
    target = tmp_path / name
    target.write_text(json.dumps(result))
    return target


@pytest.fixture(scope="module")
def library():
    return liberty.parse(liberty.write([RESULT], TYPICAL))


@pytest.fixture(scope="module")
def cell(library):
    return library.one("cell", "ecrl_buf_1")


def timing(pin, kind):
    return next(group for group in pin.find("timing") if group.attributes["timing_type"] == kind)


# the writer, read back

def test_library_starts_with_the_writer_and_its_corner(library):
    text = liberty.write([RESULT], TYPICAL)
    assert text.splitlines()[0] == liberty.FIRST_LINE
    assert library.kind == "library" and library.arguments == ["ecrl__tt_025C_1v80"]
    assert library.attributes["nom_voltage"] == "1.8"
    assert library.attributes["default_operating_conditions"] == TYPICAL


def test_thresholds_sit_above_the_stated_low_level(library):
    # the fall points and the lower slew point lie above 0.9 V at tt
    shares = {name: float(value) for name, value in library.attributes.items() if name.endswith("_pct_fall")}
    assert shares == {"input_threshold_pct_fall": 75, "output_threshold_pct_fall": 75,
                      "slew_lower_threshold_pct_fall": 60, "slew_upper_threshold_pct_fall": 90}
    assert library.attributes["input_threshold_pct_rise"] == "50"


def test_index_is_the_ramp_slew_and_the_loads_in_pf(library):
    template = library.one("lu_table_template", "delay_1")
    assert template.attributes["index_1"] == ["0.15, 0.6, 2.4"]
    assert template.attributes["index_2"] == ["0.0005, 0.002, 0.005"]
    assert library.one("lu_table_template", "constraint").attributes["index_1"] == ["0.15, 0.6, 2.4"]
    assert library.one("power_lut_template", "energy_1").attributes["index_2"] == ["0.0005, 0.002, 0.005"]


def test_cell_area_and_leakage(cell):
    assert float(cell.attributes["area"]) == pytest.approx(layout.sites("ecrl_buf_1") * 0.48 * 3.33)
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(0.02)
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert states == pytest.approx({"A&!A_N&PC": 0.03, "!A&A_N&PC": 0.02, "!A&!A_N&!PC": 0.01})


def test_power_clock_pin(cell):
    pin = cell.one("pin", "PC")
    assert pin.attributes["clock"] == "true"
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.004)
    assert float(pin.attributes["max_transition"]) == pytest.approx(2.4)


def test_input_constraints_follow_the_result(cell):
    pin = cell.one("pin", "A_N")
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0011)
    setup, hold = timing(pin, "setup_rising"), timing(pin, "hold_rising")
    assert setup.attributes["related_pin"] == "PC"
    assert setup.one("rise_constraint").values() == [pytest.approx([0.31, 0.21, 0.11])]
    assert setup.one("fall_constraint").values() == [pytest.approx([-0.07, 0.38, 5.7])]
    assert hold.one("rise_constraint").values() == [pytest.approx([0.71, 4.7, 29.1])]
    assert hold.one("fall_constraint").values() == [pytest.approx([0.14, -0.35, -3.9])]


def test_outputs_rise_at_the_pc_rise_and_fall_at_its_fall(cell):
    pin = cell.one("pin", "X")
    assert pin.attributes["function"] == "IQ&PC"
    assert cell.one("pin", "X_N").attributes["function"] == "IQN&PC"
    rise = timing(pin, "rising_edge")
    assert rise.one("cell_rise").values() == [pytest.approx([0.11, 0.12, 0.13]), pytest.approx([0.21, 0.22, 0.23]),
                                              pytest.approx([0.31, 0.32, 0.33])]
    assert rise.one("rise_transition").values()[2] == pytest.approx([0.34, 0.35, 0.36])
    fall = timing(pin, "falling_edge")
    assert fall.one("cell_fall").values()[1] == pytest.approx([0.04, 0.05, 0.06])
    assert fall.one("fall_transition").values()[0] == pytest.approx([0.17, 0.18, 0.19])
    assert not rise.find("cell_fall") and not fall.find("cell_rise")


def test_internal_power_is_the_net_energy_in_pj(cell):
    power = cell.one("pin", "X_N").one("internal_power")
    assert power.attributes["related_pin"] == "PC"
    assert power.one("rise_power").values()[1] == pytest.approx([0.0055, 0.003, -0.0005])
    assert power.one("fall_power").values() == [[0.0] * 3] * 3


def test_load_limits_of_the_outputs(cell):
    # X has its slowest edge on the fall and X_N on the rise
    for name, slowest in (("X", 0.39), ("X_N", 0.48)):
        pin = cell.one("pin", name)
        assert float(pin.attributes["max_capacitance"]) == pytest.approx(0.005)
        assert float(pin.attributes["max_transition"]) == pytest.approx(slowest)


def test_max_transition_comes_from_the_longest_quarter(tmp_path):
    # a slow edge at the shortest quarter does not raise the limit
    result = changed(tmp_path, (("arcs", "X", "rise_transition", 0, 2), 9e-9))
    pin = liberty.parse(liberty.write([result], TYPICAL)).one("cell", "ecrl_buf_1").one("pin", "X")
    assert float(pin.attributes["max_transition"]) == pytest.approx(0.39)


# the writer refuses what it cannot stand behind

@pytest.mark.parametrize("edits, message", [
    ([(("corner",), "ss_100C_1v60")], "characterised at ss_100C_1v60, not tt_025C_1v80"),
    ([(("vdd",), 1.6)], "another index or supply"),
    ([(("capacitance",), ...)], "has no capacitance"),
    ([(("leakage",), ...)], "has no leakage"),
    ([(("arcs", "X_N"), ...)], "no arcs of X_N"),
    ([(("constraints", "A.hold.rise"), ...)], "no hold of A"),
    ([(("arcs", "X", "cell_rise", 1, 1), None)], "cell_rise holds a missing value"),
    ([(("power", "X", 2, 0), None)], "X energy holds a missing value"),
    ([(("constraints", "A_N.setup.fall", 2), None)], "A_N.setup.fall holds a missing value"),
])
def test_unusable_result_fails(tmp_path, edits, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.write([changed(tmp_path, *edits)], TYPICAL)


def test_results_with_another_index_fail(tmp_path):
    other = changed(tmp_path, (("quarters", 1), 3e-9), name="other.json")
    with pytest.raises(liberty.LibertyError, match="another index"):
        liberty.write([RESULT, other], TYPICAL)


def test_garbled_or_absent_result_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(RESULT.read_text()[:200])
    with pytest.raises(liberty.LibertyError, match="is not JSON"):
        liberty.write([garbled], TYPICAL)
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.write([tmp_path / "absent.json"], TYPICAL)
    with pytest.raises(liberty.LibertyError, match="no characterised cell"):
        liberty.write([], TYPICAL)


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="no corner ff_000C_1v95"):
        liberty.write([RESULT], "ff_000C_1v95")


def test_command_writes_the_library(tmp_path):
    out = tmp_path / "lib" / "ecrl.lib"
    assert liberty.main([TYPICAL, "--out", str(out), str(RESULT)]) == 0
    assert out.read_text() == liberty.write([RESULT], TYPICAL)


def ends_in_one(tmp_path, capsys, *edits):
    out = tmp_path / "ecrl.lib"
    status = liberty.main([TYPICAL, "--out", str(out), str(changed(tmp_path, *edits))])
    return status, capsys.readouterr().err, out.exists()


@pytest.mark.parametrize("path", [("power", "X"), ("capacitance", "A_N"), ("arcs", "X", "fall_transition")],
                         ids=lambda path: ".".join(path))
def test_command_without_a_nested_key_fails(tmp_path, capsys, path):
    status, said, written = ends_in_one(tmp_path, capsys, (path, ...))
    assert (status, written) == (1, False)
    assert said.startswith("liberty: ")


NAMED = "a null value raises {} instead of LibertyError, so the command ends in a traceback"


@pytest.mark.parametrize("path", [
    ("arcs", "X", "cell_fall", 0, 0),
    ("capacitance", "PC"),
    ("leakage", "l1", "power"),
    ("arcs", "X", "rise_transition", 2, 0),
    ("quarters",),
    ("arcs",),
    ("temp",),
], ids=lambda path: ".".join(map(str, path)))
def test_command_with_a_null_value_fails_by_name(tmp_path, capsys, path):
    status, said, written = ends_in_one(tmp_path, capsys, (path, None))
    assert (status, written) == (1, False)
    assert said.startswith("liberty: ")


@pytest.mark.parametrize("path, value", [
    (("arcs", "X", "cell_rise", 1), [2.1e-10, 2.2e-10]),
    (("power", "X_N"), [[6e-15, 5e-15, 4e-15], [5.5e-15, 3e-15, -0.5e-15]]),
    (("constraints", "A.setup.rise"), [3e-10, 2e-10]),
], ids=["short_row", "missing_quarter", "short_vector"])
def test_table_that_does_not_fit_the_index_fails(tmp_path, path, value):
    with pytest.raises(liberty.LibertyError):
        liberty.write([changed(tmp_path, (path, value))], TYPICAL)


def test_table_refuses_a_value_that_is_not_finite():
    assert liberty.table("cell_rise", "delay", [[1e-9, 2e-9]], 1e-9, "") == [
        "cell_rise (delay) {", "  values ( \\", '    "1, 2" );', "}"]
    with pytest.raises(liberty.LibertyError, match="missing value"):
        liberty.table("cell_rise", "delay", [[1e-9, float("inf")]], 1e-9, "")
    with pytest.raises(liberty.LibertyError, match="missing value"):
        liberty.vector("rise_constraint", "constraint", [float("nan")], 1e-9, "")


# the held nodes behind X and X_N

def evaluate(expression, values):
    """an expression over true rails, each replaced by its 0 or 1, by Python's bit operators"""
    text = expression
    for name in sorted(values, key=len, reverse=True):
        text = re.sub(rf"\b{name}\b", str(int(values[name])), text)
    text = re.sub(r"!([01])", lambda match: str(1 - int(match.group(1))), text)
    assert set(text) <= set("01()&|^ "), text
    return bool(eval(text))


def made_up(name, inputs, function):
    return catalogue.Cell(name=name, kind="logic", sites=5, inputs=inputs, outputs=("X", "X_N"),
                          function=function)


def rows(cell):
    """the statetable's rows as (PC and input levels, IQ and IQN)"""
    lines = liberty.statetable(cell)
    top = liberty.parse("\n".join(lines))
    assert top.arguments == [f"PC {' '.join(cell.inputs)}", "IQ IQN"]
    found = []
    for line in top.attributes["table"].replace("\\\n", " ").split(","):
        levels, _, held = line.split(":")
        found.append((levels.split(), held.split()))
    return found


def test_buffer_statetable():
    assert rows(BUFFER) == [(["L", "-", "-"], ["N", "N"]),
                            (["H", "L", "H"], ["L", "H"]),
                            (["H", "H", "L"], ["H", "L"]),
                            (["H", "L", "L"], ["N", "N"])]


@pytest.mark.parametrize("cell", [
    made_up("ecrl_and2_1", ("A", "A_N", "B", "B_N"), "A&B"),
    made_up("ecrl_ao21_1", ("A1", "A1_N", "A2", "A2_N", "B1", "B1_N"), "(A1&A2)|B1"),
    made_up("ecrl_xor2_1", ("A", "A_N", "B", "B_N"), "A^B"),
    made_up("ecrl_mux2_1", ("A0", "A0_N", "A1", "A1_N", "S", "S_N"), "(S&A1)|(!S&A0)"),
], ids=lambda cell: cell.name)
def test_statetable_sets_one_node_for_every_valid_input_and_holds_on_null(cell):
    found = rows(cell)
    assert found[0] == (["L"] + ["-"] * len(cell.inputs), ["N", "N"])
    assert found[-1] == (["H"] + ["L"] * len(cell.inputs), ["N", "N"])
    valid = found[1:-1]
    assert len(valid) == 2 ** (len(cell.inputs) // 2)
    for levels, held in valid:
        rails = dict(zip(cell.inputs, (level == "H" for level in levels[1:])))
        assert all(rails[name] != rails[f"{name}_N"] for name in cell.inputs if not name.endswith("_N"))
        result = evaluate(cell.function, {name: rails[name] for name in cell.inputs if not name.endswith("_N")})
        assert held == (["H", "L"] if result else ["L", "H"]), (levels, held)


@pytest.mark.parametrize("expression, values, result", [
    ("A&!B", {"A": True, "B": False}, True),
    ("(A1&A2)|B1", {"A1": True, "A2": False, "B1": False}, False),
    ("!A&B|A&!B", {"A": True, "B": True}, False),
    ("A&B^C", {"A": True, "B": True, "C": True}, False),
    ("A^B^C", {"A": True, "B": True, "C": True}, True),
    ("A^!B", {"A": True, "B": True}, True),
])
def test_expression_is_evaluated_as_liberty_reads_it(expression, values, result):
    assert liberty.evaluate(expression, values) is result


def test_expression_over_an_unknown_rail_fails():
    with pytest.raises(liberty.LibertyError, match="'C' in 'A&C' is not a true rail"):
        liberty.evaluate("A&C", {"A": True, "B": False})


# the reader

def test_reader_keeps_comments_strings_and_joined_lines_apart():
    top = liberty.parse('/* a; b { */ library (x) { when : "A&!B;"; values ( \\\n "1, 2", \\\n "3, 4" ); }')
    assert top.attributes["when"] == "A&!B;"
    assert top.values() == [[1.0, 2.0], [3.0, 4.0]]


def test_one_group_of_a_kind_is_found_by_its_argument(cell):
    assert cell.one("pin", "X").arguments == ["X"]
    with pytest.raises(liberty.LibertyError, match="holds 0 pin groups for Y, not one"):
        cell.one("pin", "Y")
    with pytest.raises(liberty.LibertyError, match="holds 5 pin groups, not one"):
        cell.one("pin")


@pytest.mark.parametrize("text, message", [
    ("library (x) { values (\"1, 2\", \"3, x\"); }", "not a number"),
    ("library (x) { area : 1; }", "has no values"),
])
def test_table_values_that_cannot_be_read_fail(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text).values()


@pytest.mark.parametrize("text, message", [
    ("", "does not start with a group"),
    ("library (x) { cell (y) { area : 1; }", "expected '}' in Liberty, found 'the end'"),
    ("library (x) { cell (y", "ends inside a group"),
    ("library (x) { area : 1 2; }", "expected ';'"),
    ("library (x) { area 1; }", "expected '\\('"),
    ("library (x) { ; }", "unexpected ';' in group library"),
    ("library (x { }", "unexpected '{' in an argument list"),
    ("library (x) { when : \"A&B; }", "cannot read Liberty"),
    ("library (x) { } }", "goes on after its top group"),
])
def test_text_cut_short_or_garbled_fails(text, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.parse(text)


def test_written_library_cut_anywhere_fails():
    text = liberty.write([RESULT], TYPICAL)
    for end in range(len(text) // 7, len(text) - 2, len(text) // 7):
        with pytest.raises(liberty.LibertyError):
            liberty.parse(text[:end])


def test_absent_library_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.load(tmp_path / "absent.lib")


# the gates, from their catalogue entries

AND2 = catalogue.cell("ecrl_and2_1")
AO21 = catalogue.cell("ecrl_ao21_1")


def test_and2_statetable_by_hand():
    assert rows(AND2) == [(["L", "-", "-", "-", "-"], ["N", "N"]),
                          (["H", "L", "H", "L", "H"], ["L", "H"]),
                          (["H", "L", "H", "H", "L"], ["L", "H"]),
                          (["H", "H", "L", "L", "H"], ["L", "H"]),
                          (["H", "H", "L", "H", "L"], ["H", "L"]),
                          (["H", "L", "L", "L", "L"], ["N", "N"])]


def test_ao21_statetable_by_hand():
    # X is high for A1 A2 B1 = 001, 011, 101, 110 and 111
    high = {"001", "011", "101", "110", "111"}
    found = rows(AO21)
    assert len(found) == 10
    for levels, held in found[1:-1]:
        bits = "".join("1" if level == "H" else "0" for level in levels[1::2])
        assert levels[2::2] == ["L" if level == "H" else "H" for level in levels[1::2]]
        assert held == (["H", "L"] if bits in high else ["L", "H"]), bits
    assert sorted("".join("1" if level == "H" else "0" for level in levels[1::2])
                  for levels, _ in found[1:-1]) == sorted(f"{number:03b}" for number in range(8))


def gate_result(tmp_path, cell):
    """the buffer's made-up result given to a gate: each rail the figures of A or A_N, and
    leakage in every state the characterisation measures"""
    result = json.loads(RESULT.read_text())
    result["cell"] = cell.name
    constraints = {}
    for rail in cell.inputs:
        source = "A_N" if rail.endswith("_N") else "A"
        for key, values in result["constraints"].items():
            if key.startswith(f"{source}."):
                constraints[f"{rail}.{key.split('.', 1)[1]}"] = values
    result["constraints"] = constraints
    result["capacitance"] = dict({rail: (number + 1) * 1e-16 for number, rail in enumerate(cell.inputs)},
                                 PC=4e-15)
    bench = characterise.Bench(cell, spice.corner(TYPICAL), Path("unused.spice"))
    result["leakage"] = {name: {"state": state, "power": (number + 1) * 1e-11}
                         for number, (name, state) in enumerate(bench.leakage_states())}
    path = tmp_path / f"{cell.name}.json"
    path.write_text(json.dumps(result))
    return path


@pytest.mark.parametrize("gate", [AND2, AO21], ids=lambda cell: cell.name)
def test_gate_in_a_library_with_the_buffer(tmp_path, gate):
    library = liberty.parse(liberty.write([RESULT, gate_result(tmp_path, gate)], TYPICAL))
    group = library.one("cell", gate.name)
    assert float(group.attributes["area"]) == pytest.approx(layout.sites(gate.name) * 0.48 * 3.33)
    assert [pin.arguments[0] for pin in group.find("pin")] == ["PC", *gate.inputs, "X", "X_N"]
    for rail in gate.inputs:
        pin = group.one("pin", rail)
        assert {entry.attributes["timing_type"] for entry in pin.find("timing")} == {"setup_rising", "hold_rising"}
    assert group.one("pin", "X").attributes["function"] == "IQ&PC"
    assert group.one("pin", "X_N").attributes["function"] == "IQN&PC"
    assert group.one("statetable").arguments == [f"PC {' '.join(gate.inputs)}", "IQ IQN"]

    # PC high with each valid vector, and PC low with null inputs
    count = 2 ** (len(gate.inputs) // 2) + 1
    states = [entry.attributes["when"] for entry in group.find("leakage_power")]
    assert len(states) == len(set(states)) == count
    assert states[-1] == "&".join(f"!{name}" for name in gate.inputs + ("PC",))
    assert states[0] == "&".join([name if not name.endswith("_N") else f"!{name}" for name in gate.inputs] + ["PC"])
    assert float(group.attributes["cell_leakage_power"]) == pytest.approx((count + 1) / 2 * 0.01)


def test_gate_without_the_constraints_of_one_rail_fails(tmp_path):
    path = gate_result(tmp_path, AND2)
    result = json.loads(path.read_text())
    del result["constraints"]["B_N.hold.fall"]
    path.write_text(json.dumps(result))
    with pytest.raises(liberty.LibertyError, match="ecrl_and2_1: no hold of B_N"):
        liberty.write([path], TYPICAL)
