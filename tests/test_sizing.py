import json

import pytest

from ecrl import ROOT, dc, energy, sizes, sizing, spice, working_range
from ecrl.catalogue import Cell

CASES = ROOT / "tests" / "cases"


def sweep(name):
    columns = dc.table(CASES / f"sizing_buf_1_{name}.dat", ("vd", "vo"))
    return columns["vd"], columns["vo"]


# drawable widths

def test_drawable_pfets_skip_the_gap_past_one_band():
    found = sizing.drawable(0.63, 0.42, 3.0)
    totals = [value.total for value in found]
    assert found[0] == sizes.Fingers(1, 0.42)
    assert totals == sorted(totals)
    assert not [total for total in totals if 0.63 < total < 0.84]
    assert found[totals.index(0.63)] == sizes.Fingers(1, 0.63)
    assert found[totals.index(0.84)] == sizes.Fingers(2, 0.42)
    assert found[totals.index(0.86)] == sizes.Fingers(2, 0.43)
    assert max(totals) == pytest.approx(3.0)


def test_drawable_widths_take_the_fewest_fingers():
    found = sizing.drawable(0.81, 0.42, 3.0)
    by_total = {value.total: value for value in found}
    assert by_total[1.26] == sizes.Fingers(2, 0.63)
    assert by_total[1.68] == sizes.Fingers(3, 0.56)
    assert 0.81 in by_total and 0.82 not in by_total


def test_finger_past_its_band_has_no_drawing():
    with pytest.raises(sizing.SizingError, match="no finger fits"):
        sizing.drawable(0.41, 0.42, 3.0)


# bisection

def counting(edge):
    asked = []

    def passes(value):
        asked.append(value)
        return value >= edge
    return passes, asked


@pytest.mark.parametrize("edge", range(12))
def test_bisection_finds_every_edge(edge):
    passes, asked = counting(edge)
    assert sizing.bisect(list(range(12)), passes) == edge
    assert len(asked) <= 6


@pytest.mark.parametrize("edge", range(12))
@pytest.mark.parametrize("start", [0, 3, 5, 11])
def test_bisection_from_a_start_finds_the_edge_from_either_side(edge, start):
    passes, asked = counting(edge)
    assert sizing.bisect(list(range(12)), passes, start) == edge
    assert len(set(asked)) == len(asked)


def test_bisection_from_the_edge_itself_asks_twice():
    passes, asked = counting(7)
    assert sizing.bisect(list(range(40)), passes, 7) == 7
    assert asked == [7, 6]


def test_a_falling_figure_is_searched_by_its_own_sense():
    flips = [0.66, 0.64, 0.62, 0.605, 0.599, 0.55, 0.5]
    assert sizing.bisect(list(range(len(flips))), lambda index: flips[index] <= 0.6) == 4


def test_nothing_that_passes_fails():
    with pytest.raises(sizing.SizingError, match="not even"):
        sizing.bisect(list(range(5)), lambda value: False)
    with pytest.raises(sizing.SizingError, match="not even"):
        sizing.bisect(list(range(5)), lambda value: False, 2)
    with pytest.raises(sizing.SizingError, match="no candidates"):
        sizing.bisect([], lambda value: True)


# readings of a stored sweep

def test_crossings_of_the_stored_sweeps():
    up = sizing.crossing(*sweep("up_fine"), rising=True)
    down = sizing.crossing(*sweep("down_fine"), rising=False)
    assert up == pytest.approx(0.4329, abs=2e-4)
    assert down == pytest.approx(-0.4329, abs=2e-4)
    coarse = sizing.crossing(*sweep("up_coarse"), rising=True)
    assert abs(coarse - up) < sizing.COARSE


def test_crossing_against_the_sweep_fails():
    vd, vo = sweep("up_fine")
    with pytest.raises(sizing.SizingError, match="swapped"):
        sizing.crossing(vd, vo, rising=False)


def test_sweep_without_one_crossing_fails():
    vd, vo = sweep("up_fine")
    with pytest.raises(sizing.SizingError, match="never crosses"):
        sizing.crossing(vd[:5], vo[:5], rising=True)
    with pytest.raises(sizing.SizingError, match="2 times"):
        sizing.crossing([0, 1, 2, 3], [-1, 1, -1, -1], rising=True)
    with pytest.raises(sizing.SizingError, match="two or more"):
        sizing.crossing(vd, vo[:-1], rising=True)


def test_study_of_the_stored_sweeps_reads_flips_and_gain():
    found = dc.study(CASES / "sizing_study", "ecrl_buf_1", 1.8)
    assert found["ecrl_buf_1_a_flip_up_v"] == pytest.approx(0.4328, abs=2e-4)
    assert found["ecrl_buf_1_a_flip_down_v"] == pytest.approx(-0.4328, abs=2e-4)
    assert found["ecrl_buf_1_flip_v"] == pytest.approx(0.4328, abs=2e-4)
    assert found["ecrl_buf_1_a_gain_step_mv"] == pytest.approx(2.0)
    assert found["ecrl_buf_1_a_gain"] > 100
    assert found["ecrl_buf_1_a_hysteresis_v"] == pytest.approx(2 * found["ecrl_buf_1_a_flip_up_v"], abs=1e-3)


def test_fine_crossing_agrees_with_the_study_within_its_step():
    fine = sizing.crossing(*sweep("up_fine"), rising=True)
    study = dc.study(CASES / "sizing_study", "ecrl_buf_1", 1.8)["ecrl_buf_1_a_flip_up_v"]
    assert abs(fine - study) < sizing.FINE


def test_garbled_sweep_fails():
    with pytest.raises(dc.StudyError):
        dc.table(CASES / "dc_garbled_up.dat", ("vd", "vo"))


@pytest.mark.parametrize("flips", [{"a": 0.59, "b": -0.61}, {"b": -0.61, "a": 0.59}])
def test_worst_flip_in_either_order(flips):
    assert sizing.worst_flip(flips) == ("b", -0.61)


@pytest.mark.parametrize("values", [{"x": 1.52, "x_n": 1.47}, {"x_n": 1.47, "x": 1.52}])
def test_least_in_either_order(values):
    assert sizing.least(values) == ("x_n", 1.47)


def test_empty_judgements_fail():
    with pytest.raises(sizing.SizingError):
        sizing.worst_flip({})
    with pytest.raises(sizing.SizingError):
        sizing.least({})


# plans of cells

AND2 = Cell(name="ecrl_nokitand_1", kind="logic", sites=7, inputs=("A", "A_N", "B", "B_N"),
            outputs=("X", "X_N"), function="A & B", pull_x_n=("series", "A", "B"),
            pull_x=("parallel", "A_N", "B_N"))


def test_other_pairs_steer_the_swept_one():
    assert sizing.steering(AND2, "A") == [{"B": 1}]
    assert sizing.steering(AND2, "B") == [{"A": 1}]
    assert sizing.true_vectors(AND2, ["A", "B"]) == [{"A": 1, "B": 1}]


def test_every_steering_vector_is_swept():
    plan = sizing.plan("ecrl_ao21_1", sizing.rule_table.load())
    assert [str(copy) for copy in plan.copies] == [
        "A1 with A2 = 1, B1 = 0", "A2 with A1 = 1, B1 = 0", "B1 with A1 = 0, A2 = 0",
        "B1 with A1 = 0, A2 = 1", "B1 with A1 = 1, A2 = 0"]
    roles = sizing.roles(plan)
    assert [role.branch for role in roles["flip up"]] == [0] * 5
    assert [role.branch for role in roles["flip down"]] == [1] * 5
    assert len(roles["drive"]) == 5 and all(role.hold for role in roles["drive"])
    assert len(roles["rest"]) == 4


def test_a_role_sets_the_copy_by_alter():
    plan = sizing.plan("ecrl_and2_1", sizing.rule_table.load())
    swept_b = sizing.roles(plan)["flip up"][1]
    commands = sizing.alters(plan, swept_b, 1.8)
    assert "alter ec0_b gain = 0.5" in commands and "alter ec0_b_n gain = -0.5" in commands
    assert "alter vc0_a dc = 0.9" in commands and "alter vc0_a_n dc = -0.9" in commands
    assert commands[-1] == "alter rc0_hold resistance = 1e+15"
    with pytest.raises(sizing.SizingError, match="no value"):
        sizing.alters(plan, sizing.Role(("A",), ()), 1.8)


def test_the_session_deck_holds_one_copy():
    plan = sizing.plan("ecrl_ao21_1", sizing.rule_table.load())
    text = sizing.deck(plan, spice.corner(sizing.TYPICAL), sizing.Stimulus(5e-9, 1.8, sizing.toggling()))
    assert [line.split()[0] for line in text.splitlines() if line.startswith("x")] == ["xc0"]
    assert ".if" not in text
    assert ".nodeset v(c0_x)={branch*vdd} v(c0_x_n)={(1-branch)*vdd}" in text


def test_a_pair_that_never_steers_fails():
    stuck = Cell(name="ecrl_nokitstuck_1", kind="logic", sites=7, inputs=("A", "A_N", "B", "B_N"),
                 outputs=("X", "X_N"), function="B", pull_x_n="B", pull_x="B_N")
    with pytest.raises(sizing.SizingError, match="never follows A"):
        sizing.steering(stuck, "A")


def test_netlist_carries_fingers_as_multipliers():
    table = sizing.rule_table.load()
    plan = sizing.plan("ecrl_buf_1", table)
    fixed = {"latch": sizes.Fingers(2, 0.43), "pull_x_n": sizes.Fingers(1, 0.51), "pull_x": sizes.Fingers(1, 0.51)}
    text = sizing.subckt(plan, "reference", fixed)
    assert "XMP_X X X_N PC VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.43 ad=0.1247 as=0.1247 pd=1.44" in text
    assert text.count(" m=2\n") == 2
    assert "XMN_X_N_1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.51 ad=0.1479" in text
    sized = sizing.subckt(plan, "sized")
    assert "W={latch_width} ad={0.29*latch_width}" in sized and "m={latch_fingers}" in sized


def test_wider_drive_needs_its_reference():
    with pytest.raises(sizing.SizingError, match="drive 1"):
        sizing.plan("ecrl_buf_2", sizing.rule_table.load())


# results

def result(tmp_path, name="ecrl_buf_1", **changes):
    entry = {"cell": name, "pull_down": "sky130_fd_pr__nfet_01v8",
             "widths": {network: {"fingers": 1, "width": 0.42} for network in sizes.NETWORKS}}
    entry.update(changes)
    path = tmp_path / f"{name}_{len(list(tmp_path.iterdir()))}.json"
    path.write_text(json.dumps(entry))
    return path


def test_merge_writes_the_sizes_table(tmp_path):
    table = sizing.merge([result(tmp_path)])
    assert table["ecrl_buf_1"]["latch"] == sizes.Fingers(1, 0.42)
    assert sizes.text(table).startswith(sizes.MARK)


def test_merge_refuses_twice_sized_and_unknown_cells(tmp_path):
    with pytest.raises(sizing.SizingError, match="twice"):
        sizing.merge([result(tmp_path), result(tmp_path)])
    with pytest.raises(sizing.SizingError, match="not in the catalogue"):
        sizing.merge([result(tmp_path, "ecrl_nokit_1")])


def test_garbled_or_missing_result_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(sizing.SizingError, match="no readable"):
        sizing.load(garbled)
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(tmp_path / "absent.json")
    short = result(tmp_path, widths={"latch": {"fingers": 1, "width": 0.42}})
    with pytest.raises(sizing.SizingError, match="lacks pull_x_n"):
        sizing.load(short)
    with pytest.raises(sizing.SizingError, match="no readable"):
        sizing.load(result(tmp_path, widths={network: 0.42 for network in sizes.NETWORKS}))


# a second simulation of the drive figure

def test_drive_current_is_the_pfet_current_at_half_vdd(tmp_path):
    """the sizing report's drive of ecrl_buf_1 at tt against one pfet with its gate at 0 V, its diffusion
    areas as the kit's xschem symbol gives them and its diffusion squares at the model's default

    the cell's X_N sits some 12 mV above ground, so the cell's figure is a little under the bare pfet's;
    it reads the result that the sizing stage wrote, and fails when there is none
    """
    corner = spice.corner(sizing.TYPICAL)
    deck = ("* one pfet at the drive bias\n" + spice.header(corner)
            + "vpc pc 0 {vdd}\nvx x 0 {vdd/2}\n"
            + "xp x 0 pc pc sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42\n"
            + ".control\nop\nlet drive = -i(vx)\nprint drive\n.endc\n.end\n")
    bare = -spice.run(deck, tmp_path / "bare", expect=["drive"]).figures["drive"]
    cell = sizing.load(sizing.FOLDER / "ecrl_buf_1.json")["currents"][sizing.TYPICAL]
    assert 0.95 * bare < cell <= bare


# second simulations of the swing and the energy, on the schematic netlist of ecrl_buf_1

SCHEMATIC = ROOT / "build" / "xschem" / "ecrl_buf_1.spice"


def chosen(test, corner):
    """the figure that the sizing session recorded for its chosen widths of ecrl_buf_1"""
    result = sizing.load(sizing.FOLDER / "ecrl_buf_1.json")
    widths = {network: {"fingers": value.count, "width": value.width} for network, value in result["widths"].items()}
    found = [item["figure"] for item in result["candidates"]
             if item["test"] == test and item["corner"] == corner and item["widths"] == widths]
    assert len(found) == 1, f"the session recorded {len(found)} {test} figures at its chosen widths"
    return found[0]


def test_swing_agrees_with_the_working_range_study(tmp_path):
    corner = spice.corner(sizing.SLOW)
    shortest, _ = working_range.load(sizing.RANGE)
    study = working_range.sweep("ecrl_buf_1", corner, (shortest,), SCHEMATIC, tmp_path)
    least = min(chosen(f"swing {rail}", sizing.SLOW) for rail in ("X", "X_N"))
    assert least == pytest.approx(study.swing[0], rel=0.05)


def test_energy_agrees_with_the_energy_bench(tmp_path):
    found, complaints = energy.run(sizing.TYPICAL, tmp_path, "ecrl_buf_1", netlist=SCHEMATIC)
    assert complaints == []
    assert chosen("energy", sizing.TYPICAL) == pytest.approx(found["ecrl_buf_1_energy_fj"], rel=0.02)


# readings of stored sweeps of ecrl_and2_1, pair B with A = 1, at the least widths

def stored(way, kind):
    return CASES / f"sizing_and2_1_{way}_b_0_{kind}.dat"


def branch(way):
    rising = way == "up"
    coarse = sizing.curves(stored(way, "coarse"), ["c0"], rising, sizing.COARSE)["c0"]
    fine = sizing.curves(stored(way, "fine"), ["c0"], rising, sizing.FINE)["c0"]
    return sizing.joined(coarse, fine, *sizing.window(sizing.flip_of(coarse), 1.8))


def test_study_of_a_pair_under_one_vector():
    copy = sizing.Copy("B", 0, (("A", 1),))
    row = sizing.copy_figures(copy, branch("up"), branch("down"))
    assert row["vector"] == "A = 1"
    assert row["flip_up_v"] == pytest.approx(0.5050, abs=2e-4)
    assert row["flip_down_v"] == pytest.approx(-0.4329, abs=2e-4)
    assert row["hysteresis_v"] == pytest.approx(row["flip_up_v"] - row["flip_down_v"])
    assert row["gain_step_mv"] == pytest.approx(2.0) and row["gain"] > 100
    assert 0 < row["unity_up_v"] < row["flip_up_v"]


def test_joined_branch_keeps_the_fine_points_round_the_jump():
    up = branch("up")
    steps = [after - before for before, after in zip(up.vd, up.vd[1:])]
    assert all(step > 0 for step in steps)
    assert max(steps) == pytest.approx(sizing.COARSE, abs=1e-6)
    near = [step for value, step in zip(up.vd, steps) if abs(value - 0.505) < 0.03]
    assert near and max(near) <= sizing.FINE + 1e-9


@pytest.mark.parametrize("steps", [((1.0, 0.002), (30.0, 0.02)), ((30.0, 0.02), (1.0, 0.002))])
def test_peak_gain_takes_the_steeper_branch_in_either_order(steps):
    branches = [dc.Branch([0.0, step], [0.0, slope * step], [0.0, 0.0], True) for slope, step in steps]
    assert sizing.gain(*branches) == (pytest.approx(30.0), pytest.approx(0.02))


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.curves(tmp_path / "absent.dat", ["c0"], True, sizing.FINE)
    lines = stored("up", "fine").read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:10] + [" 4.9e-01 nan"] + lines[11:]) + "\n")
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.curves(garbled, ["c0"], True, sizing.FINE)
    with pytest.raises(sizing.SizingError, match="no column vo_c1"):
        sizing.curves(stored("up", "fine"), ["c1"], True, sizing.FINE)


def test_sweep_in_the_wrong_sense_or_step_fails():
    with pytest.raises(sizing.SizingError, match="steadily down"):
        sizing.curves(stored("up", "fine"), ["c0"], False, sizing.FINE)
    with pytest.raises(sizing.SizingError, match="more than 2 mV"):
        sizing.curves(stored("up", "coarse"), ["c0"], True, sizing.FINE)


def test_sweep_without_a_jump_fails():
    coarse = sizing.curves(stored("up", "coarse"), ["c0"], True, sizing.COARSE)["c0"]
    cut = dc.Branch(coarse.vd[:40], coarse.vo[:40], coarse.ipc[:40], True)
    with pytest.raises(sizing.SizingError, match="never crosses"):
        sizing.flip_of(cut)


# the worst flip over the steering vectors, on stand-in sessions with no ngspice behind them (design review R35)

class Steered(sizing.Session):
    """a session whose flip points come from a rule, and whose drive, swing and energy always pass"""

    def __init__(self, name, rule):
        self.plan = sizing.plan(name, sizing.rule_table.load())
        self.corners = {corner: spice.corner(corner) for corner in (sizing.TYPICAL, sizing.SLOW)}
        self.candidates, self.recorded, self.asked = [], set(), []
        self.rule = rule

    def flips(self, way, widths):
        found = self.rule(self.plan, way, widths)
        self.asked.append((way, tuple(str(copy) for copy in found)))
        return found

    def drive_current(self, corner, widths):
        return 60e-6

    def swing(self, widths):
        return {"X": 1.5, "X_N": 1.5}

    def energy(self, widths):
        return sum(value.total for value in widths.values()) * 1e-15


@pytest.mark.parametrize("order", [1, -1])
def test_the_worse_of_two_steering_vectors_is_kept(order):
    def rule(plan, way, widths):
        values = {"B1 with A1 = 0, A2 = 0": -0.59, "B1 with A1 = 1, A2 = 0": -0.61}
        found = {copy: values.get(str(copy), -0.45) for copy in plan.copies}
        return dict(list(found.items())[::order])

    session = Steered("ecrl_ao21_1", rule)
    least = {network: sizes.Fingers(1, 0.42) for network in sizes.NETWORKS}
    assert not session.flip_ok("pull_x", least)
    judged = session.candidates[-1]
    assert (judged.test, judged.figure, judged.where) == ("flip down", -0.61, "B1 with A1 = 1, A2 = 0")


def test_a_missing_steering_vector_fails():
    session = Steered("ecrl_ao21_1", lambda plan, way, widths: {copy: 0.4 for copy in plan.copies[:-1]})
    least = {network: sizes.Fingers(1, 0.42) for network in sizes.NETWORKS}
    with pytest.raises(sizing.SizingError, match="no flip point for B1 with A1 = 1, A2 = 0"):
        session.flip_ok("pull_x_n", least)


def test_a_cell_of_two_pairs_is_sized_by_its_worse_pair():
    """pair B flips later than A on the way up, so X_N's network is sized by B; both flip alike down"""
    def rule(plan, way, widths):
        network = "pull_x_n" if way == "up" else "pull_x"
        scale = widths["latch"].total / widths[network].total
        base = {"A": 0.55, "B": 0.65} if way == "up" else {"A": -0.5, "B": -0.5}
        return {copy: base[copy.pair] * scale for copy in plan.copies}

    session = Steered("ecrl_and2_1", rule)
    widths, references = sizing.size(session)
    sizing.confirm(session, widths, references)
    assert widths == {"latch": sizes.Fingers(1, 0.42), "pull_x_n": sizes.Fingers(1, 0.46),
                      "pull_x": sizes.Fingers(1, 0.42)}
    assert ("up", ("A with B = 1", "B with A = 1")) in session.asked
    assert ("down", ("A with B = 1", "B with A = 1")) in session.asked
    flips = [item for item in session.candidates if item.test == "flip up"]
    assert {item.where for item in flips} == {"B with A = 1"}


def test_ao21_sweeps_b1_under_every_vector_that_steers_it():
    """the case of design review R35, read from the result that the sizing stage wrote"""
    result = sizing.load(sizing.FOLDER / "ecrl_ao21_1.json")
    rows = {(row["pair"], row["vector"]): row for row in result["sweeps"]}
    assert {vector for pair, vector in rows if pair == "B1"} == {"A1 = 0, A2 = 0", "A1 = 0, A2 = 1", "A1 = 1, A2 = 0"}
    assert rows[("B1", "A1 = 1, A2 = 0")]["flip_down_v"] < rows[("B1", "A1 = 0, A2 = 0")]["flip_down_v"] - 0.01
    assert result["study"]["ecrl_ao21_1_flip_down_v"] == min(row["flip_down_v"] for row in rows.values())


# the search order on a stand-in session whose figures follow known rules (design review R30)

class StandIn:
    """figures of a cell in which a wider latch flips later and swings less, as a series stack does"""

    def __init__(self, drive=1):
        self.plan = sizing.plan("ecrl_buf_1", sizing.rule_table.load())
        self.plan.drive = drive
        self.asked = []

    def drive_current(self, corner, widths, label="drive"):
        return widths["latch"].total

    def drive_ok(self, widths, references):
        self.asked.append(("drive", widths["latch"]))
        return widths["latch"].total >= self.plan.drive * references[sizing.TYPICAL] - 1e-9

    def flip_ok(self, network, widths):
        self.asked.append(("flip", network))
        return widths["latch"].total / widths[network].total <= 1.5

    def swing_ok(self, network, widths):
        self.asked.append(("swing", network))
        return widths[network].total >= 0.6 and widths["latch"].total <= 1.0

    def energy(self, widths):
        return sum(value.total for value in widths.values())

    def record(self, *arguments):
        return arguments[-1]


def test_swing_widens_the_pull_down_and_keeps_the_latch():
    session = StandIn()
    widths, _ = sizing.size(session)
    assert widths["latch"] == sizes.Fingers(1, 0.42)
    assert widths["pull_x_n"] == sizes.Fingers(1, 0.6) and widths["pull_x"] == sizes.Fingers(1, 0.6)
    assert session.asked.index(("flip", "pull_x_n")) < session.asked.index(("swing", "pull_x_n"))


def test_drive_two_keeps_its_latch_where_a_latch_swing_search_would_fail():
    session = StandIn(drive=2)
    widths, _ = sizing.size(session)
    assert widths["latch"] == sizes.Fingers(2, 0.42)
    assert widths["pull_x_n"].total >= widths["latch"].total / 1.5


@pytest.mark.xfail(strict=True, reason="listed miss, design review R34: the sizing netlist has no wiring, so "
                   "its energy is about a quarter under the extracted cell's and the sizing never sees the energy row")
def test_energy_agrees_with_the_extracted_cell(tmp_path):
    found, complaints = energy.run(sizing.TYPICAL, tmp_path, "ecrl_buf_1")
    assert complaints == []
    assert chosen("energy", sizing.TYPICAL) == pytest.approx(found["ecrl_buf_1_energy_fj"], rel=0.05)
