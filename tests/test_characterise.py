import json
import math
from pathlib import Path

import pytest

from ecrl import ROOT, catalogue, spice, waveform
from ecrl import characterise as chars
from ecrl.characterise import CharacteriseError, Pulse

CASES = Path(__file__).resolve().parent / "cases"
BUFFER = catalogue.cell("ecrl_buf_1")
CORNER = spice.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
VDD = CORNER.vdd
Q = 1e-9

AND2 = catalogue.cell("ecrl_and2_1")
AO21 = catalogue.cell("ecrl_ao21_1")


def made_up(name, inputs, pull_x_n, pull_x, function="A"):
    return catalogue.Cell(name=name, kind="logic", sites=5, inputs=inputs, outputs=("X", "X_N"),
                          function=function, pull_x_n=pull_x_n, pull_x=pull_x)


def search(name, number=0, cell=BUFFER):
    """one search of a bench, renumbered, keeping the reference copy the bench gave it"""
    bench = chars.Bench(cell, CORNER, Path("unused.spice"))
    found = next(entry for entry in bench.searches if entry.name == name)
    found.number = number
    return found


# synthetic traces from breakpoints in quarters; a moment given twice is a step

def value_at(points, moment, repeat):
    same = [level for time, level in points if time == moment]
    if same:
        return same[min(repeat, len(same) - 1)]
    before = [(time, level) for time, level in points if time < moment]
    after = [(time, level) for time, level in points if time > moment]
    if not before:
        return after[0][1]
    if not after:
        return before[-1][1]
    (t0, v0), (t1, v1) = before[-1], after[0]
    return v0 + (moment - t0) / (t1 - t0) * (v1 - v0)


def sampled(waves, start=chars.SAVED, stop=chars.STOP):
    moments = sorted({start, stop} | {time for points in waves.values() for time, _ in points
                                      if start <= time <= stop})
    rows = []
    for moment in moments:
        repeats = max(sum(1 for time, _ in points if time == moment) for points in waves.values())
        rows += [(moment, repeat) for repeat in range(max(repeats, 1))]
    columns = {"time": [moment * Q for moment, _ in rows]}
    for name, points in waves.items():
        columns[name] = [value_at(points, moment, repeat) for moment, repeat in rows]
    return waveform.Trace(columns, source="synthetic")


def pc():
    points = [(0.0, 0.0)]
    for cycle in range(chars.CYCLE + 3):
        start = chars.pc_start(cycle)
        points += [(start, 0.0), (start + 1, VDD), (start + 2, VDD), (start + 3, 0.0)]
    return points


# the usual edge: rising 0.2 quarters into the evaluate quarter over one quarter, falling 0.1 into
# the recover quarter over one quarter
ARC = dict(delay=0.2, width=1.0, fall=0.1, fall_width=1.0)


def output(*pulses):
    """an output rail: (cycle, rise delay, rise width, fall delay, fall width) in quarters, from PC's start"""
    points = [(0.0, 0.0)]
    for cycle, delay, width, fall, fall_width in pulses:
        start = chars.pc_start(cycle)
        points += [(start + delay, 0.0), (start + delay + width, VDD),
                   (start + 2 + fall, VDD), (start + 2 + fall + fall_width, 0.0)]
    return points


def pc_current(drawn):
    """PC current of a copy: each cycle draws its first figure on the rise and returns its second"""
    points = []
    for cycle, (taken, returned) in sorted(drawn.items()):
        start = chars.pc_start(cycle)
        points += [(start - 0.5, 0.0), (start - 0.5, -taken), (start + 1.5, -taken),
                   (start + 1.5, returned), (start + 3.5, returned), (start + 3.5, 0.0)]
    return points


def input_current(cycle, amount):
    """current into an input rail over the quarter before PC rises"""
    start = chars.pc_start(cycle) - 1
    return [(start - 0.25, 0.0), (start - 0.25, -amount), (start + 1.25, -amount), (start + 1.25, 0.0)]


# stimulus

def test_pulses_of_each_rail():
    found = chars.rail_pulses(BUFFER, [{"A": 0}, {"A": 1}, {"A": 0}, {"A": 1}])
    assert found == {"A": {1: Pulse(5, 7), 3: Pulse(13, 15)}, "A_N": {0: Pulse(1, 3), 2: Pulse(9, 11)}}


def test_pulses_of_two_pairs():
    found = chars.rail_pulses(AND2, [{"A": 1, "B": 0}, {"A": 1, "B": 1}])
    assert found == {"A": {0: Pulse(1, 3), 1: Pulse(5, 7)}, "A_N": {}, "B": {1: Pulse(5, 7)}, "B_N": {0: Pulse(1, 3)}}


def test_breakpoints_of_a_repeated_value():
    assert chars.breakpoints(chars.rail_pulses(BUFFER, [{"A": 0}, {"A": 1}, {"A": 1}])["A"]) == [
        (0.0, 0), (5, 0), (6, 1), (7, 1), (8, 0), (9, 0), (10, 1), (11, 1), (12, 0)]


def test_rail_that_never_carries_stays_at_zero():
    assert chars.breakpoints({}) == [(0.0, 0), (1.0, 0)]


def test_pulse_may_start_where_the_last_one_ends_and_not_before():
    chars.breakpoints({0: Pulse(1, 3), 1: Pulse(4, 6)})
    with pytest.raises(CharacteriseError, match="overlap in cycle 1"):
        chars.breakpoints({0: Pulse(1, 3), 1: Pulse(3.99, 6)})


def test_pulse_may_fall_as_it_reaches_the_top_and_not_before():
    chars.breakpoints({0: Pulse(1, 2)})
    with pytest.raises(CharacteriseError, match="overlap in cycle 0"):
        chars.breakpoints({0: Pulse(1, 1.99)})


@pytest.mark.parametrize("value, before, sequence", [
    (1, 0, [0, 1, 0, 1]),
    (1, 1, [1, 0, 1, 1]),
    (0, 1, [1, 0, 1, 0]),
    (0, 0, [0, 1, 0, 0]),
])
def test_toggling_sequences(value, before, sequence):
    assert chars.toggling(value, before) == sequence


@pytest.mark.parametrize("edge, moved", [
    ("whole", Pulse(13.5, 15.5)),
    ("fall", Pulse(13, 15.5)),
    ("rise", Pulse(13.5, 15)),
])
def test_search_moves_one_edge_of_one_pulse(edge, moved):
    entry = search("A.setup.rise.toggled")
    entry.edge = edge
    rails = entry.rails(0.5, BUFFER)
    assert rails["A"] == {1: Pulse(5, 7), 3: moved}
    assert rails["A_N"] == {0: Pulse(1, 3), 2: Pulse(9, 11)}


def test_searches_of_the_buffer():
    names = [entry.name for entry in chars.searches(BUFFER)]
    assert len(names) == len(set(names)) == 14
    assert "A.setup.rise.toggled" in names
    for pin in ("A", "A_N"):
        for kind in ("setup.rise", "hold.fall", "hold.rise"):
            assert f"{pin}.{kind}.toggled" in names and f"{pin}.{kind}.repeated" in names
        assert f"{pin}.setup.fall.toggled" in names


def moved_crossing(entry, delta, cell=BUFFER):
    """the moved rail's first threshold crossing after the saved start, in quarters"""
    rails = entry.rails(delta, cell)
    points = [(time, level * VDD) for time, level in chars.breakpoints(rails[entry.moved])]
    trace = sampled({"v(rail)": points}, stop=chars.STOP + 4)
    rising = entry.edge in ("whole", "rise")
    share = chars.THRESHOLDS["input_rise" if rising else "input_fall"]
    moment = trace.crossing("v(rail)", share * VDD, rising, trace.time[0], trace.time[-1])
    assert moment is not None, f"{entry.name} at {delta:g} quarters"
    return moment / Q


@pytest.mark.parametrize("entry", chars.searches(BUFFER) + chars.searches(AND2)[7:14],
                         ids=lambda entry: entry.name)
def test_every_copy_shows_its_moved_edge_inside_the_saved_window(entry):
    cell = BUFFER if entry.pair == ("A", "A_N") and not entry.side else AND2
    pc_rise = chars.pc_start(chars.CYCLE) + 0.5
    for delta in chars.deltas(entry, entry.low, entry.high) + chars.interior(entry.low, entry.high):
        moment = moved_crossing(entry, delta, cell)
        assert chars.SAVED <= moment <= chars.STOP
        value = pc_rise - moment if entry.kind == "setup" else moment - pc_rise
        assert value == pytest.approx(entry.offset_zero + (delta if entry.kind == "hold" else -delta))


def test_history_names_what_the_measured_cycle_follows():
    for entry in chars.searches(BUFFER):
        held = chars.CYCLE
        toggled = entry.sequence[held - 1] != entry.sequence[held]
        assert toggled == (entry.history == "toggled"), entry.name


def test_deltas_run_from_one_end_to_the_other():
    step = 1.4 / (chars.COPIES - 1)
    assert chars.deltas(None, 0.0, 1.4) == pytest.approx([index * step for index in range(chars.COPIES)])
    assert chars.deltas(None, -0.7, 0.0)[::chars.COPIES - 1] == pytest.approx([-0.7, 0.0])
    assert chars.deltas(None, 0.5, 0.5) == [0.5] * chars.COPIES


def test_later_passes_try_only_the_inside_of_the_bracket():
    step = 1.0 / (chars.COPIES + 1)
    assert chars.interior(0.0, 1.0) == pytest.approx([index * step for index in range(1, chars.COPIES + 1)])
    assert chars.interior(-0.6, -0.6) == [-0.6] * chars.COPIES


# search bookkeeping

@pytest.mark.parametrize("first, second", [(True, False), (False, True)])
def test_failure_wins_where_two_passes_tried_one_offset(first, second):
    results = [(0.0, True, 1.0), (0.5, first, 0.5), (1.0, False, 0.0), (0.5 + 1e-12, second, 0.5)]
    assert chars.merged(results) == [(0.0, True, 1.0), (0.5 + 1e-12, False, 0.5), (1.0, False, 0.0)]


def test_merged_copies_run_from_the_nominal_end():
    results = [(-0.9, False, -0.15), (-0.3, True, 0.45), (0.0, True, 0.75), (-0.6, True, 0.15)]
    assert [delta for delta, _, _ in chars.merged(results)] == [0.0, -0.3, -0.6, -0.9]


def test_bracket_takes_the_first_failure_from_the_nominal_end():
    results = [(0.0, True, 1.0), (0.2, True, 0.8), (0.4, False, 0.6), (0.6, True, 0.4), (0.8, False, 0.2)]
    assert chars.bracket(results) == ((0.2, 0.8), (0.4, 0.6))
    results = [(0.0, True, 1.0), (0.2, False, 0.8), (0.4, True, 0.6), (0.6, False, 0.4)]
    assert chars.bracket(results) == ((0.0, 1.0), (0.2, 0.8))


def test_bracket_with_every_copy_passing_is_bounded_by_the_far_end():
    results = [(0.0, True, 0.75), (-0.5, True, 0.25), (-0.95, True, -0.2)]
    assert chars.bracket(results) == ((-0.95, -0.2), None)


@pytest.mark.parametrize("results", [[], [(0.0, False, 1.0), (0.2, True, 0.8)]], ids=["empty", "nominal fails"])
def test_bracket_without_a_passing_nominal_end_fails(results):
    with pytest.raises(CharacteriseError, match="nominal end"):
        chars.bracket(results)


# working range, index and loads

def test_working_range_is_read_in_seconds():
    assert chars.working_range(CASES / "characterise_range.toml") == pytest.approx((0.5e-9, 20e-9))
    assert chars.working_range(CASES / "characterise_range_narrow.toml") == pytest.approx((0.999e-9, 1e-9))


@pytest.mark.parametrize("name, message", [
    ("equal", "empty range"),
    ("zero", "empty range"),
    ("no_longest", "no \\[range\\] with shortest_ns and longest_ns"),
    ("garbled", "characterise_range_garbled.toml"),
    ("absent", "cannot read"),
])
def test_unusable_working_range_fails(name, message):
    with pytest.raises(CharacteriseError, match=message):
        chars.working_range(CASES / f"characterise_range_{name}.toml")


def test_index_is_both_ends_and_their_geometric_mean():
    assert chars.quarters(0.5e-9, 20e-9) == pytest.approx([0.5e-9, 3.16e-9, 20e-9])
    assert chars.quarters(1e-9, 4e-9) == pytest.approx([1e-9, 2e-9, 4e-9])


def test_loads_follow_the_drive():
    assert chars.loads(BUFFER) == pytest.approx([0.5e-15, 2e-15, 5e-15])
    four = made_up("ecrl_buf_4", ("A", "A_N"), "A", "A_N")
    assert chars.loads(four) == pytest.approx([2e-15, 8e-15, 20e-15])
    with pytest.raises(CharacteriseError, match="no drive"):
        chars.loads(catalogue.cell("ecrl_tap"))


def test_pairs_and_rising_output_of_the_buffer():
    assert chars.pairs(BUFFER) == [("A", "A_N")]
    assert chars.vectors(BUFFER) == [{"A": 1}, {"A": 0}]
    assert chars.rising(BUFFER, {"A": 1}) == "X"
    assert chars.rising(BUFFER, {"A": 0}) == "X_N"


def test_rising_output_follows_the_networks_and_not_the_expression():
    swapped = made_up("ecrl_inv_1", ("A", "A_N"), "A_N", "A")
    assert chars.rising(swapped, {"A": 1}) == "X_N"
    assert chars.rising(swapped, {"A": 0}) == "X"


def test_and2_raises_x_only_through_its_series_stack():
    assert chars.pairs(AND2) == [("A", "A_N"), ("B", "B_N")]
    found = {chars.label(vector): chars.rising(AND2, vector) for vector in chars.vectors(AND2)}
    assert found == {"A=1 B=1": "X", "A=1 B=0": "X_N", "A=0 B=1": "X_N", "A=0 B=0": "X_N"}


def test_ao21_raises_x_on_five_vectors():
    found = [chars.label(vector) for vector in chars.vectors(AO21) if chars.rising(AO21, vector) == "X"]
    assert found == ["A1=1 A2=1 B1=1", "A1=1 A2=1 B1=0", "A1=1 A2=0 B1=1", "A1=0 A2=1 B1=1", "A1=0 A2=0 B1=1"]


@pytest.mark.parametrize("pull_x_n, pull_x, message", [
    ("A", "A", "both networks conduct on A=1"),
    ("A_N", "A_N", "neither network conducts on A=1"),
    ("B", "A_N", "B drives a network but is not an input rail"),
    (("mesh", "A"), "A_N", "neither series nor parallel"),
])
def test_networks_that_do_not_decide_fail(pull_x_n, pull_x, message):
    with pytest.raises(CharacteriseError, match=message):
        chars.rising(made_up("ecrl_bad_1", ("A", "A_N"), pull_x_n, pull_x), {"A": 1})


@pytest.mark.parametrize("inputs", [("A", "B_N"), ("A", "A_N", "B"), ()])
def test_inputs_that_are_not_whole_pairs_fail(inputs):
    with pytest.raises(CharacteriseError, match="pair of a true and a complement rail"):
        chars.pairs(made_up("ecrl_bad_1", inputs, "A", "A_N"))


def test_side_values_under_which_each_pair_decides():
    assert chars.controlling(AND2, "A") == [{"B": 1}]
    assert chars.controlling(AND2, "B") == [{"A": 1}]
    assert chars.controlling(AO21, "A1") == [{"A2": 1, "B1": 0}]
    assert chars.controlling(AO21, "A2") == [{"A1": 1, "B1": 0}]
    assert chars.controlling(AO21, "B1") == [{"A1": 1, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 0, "A2": 0}]


def test_pair_that_never_decides_fails():
    ignored = made_up("ecrl_bad_1", ("A", "A_N", "B", "B_N"), "A", "A_N")
    with pytest.raises(CharacteriseError, match="B decides the output under no values"):
        chars.controlling(ignored, "B")


def test_searches_of_the_gates_cover_every_rail_and_side_value():
    names = [entry.name for entry in chars.searches(AND2)]
    assert len(names) == len(set(names)) == 28
    assert "B_N.hold.rise.repeated.A=1" in names
    names = [entry.name for entry in chars.searches(AO21)]
    assert len(names) == len(set(names)) == 70
    assert {name for name in names if name.startswith("B1_N.setup.fall")} == {
        "B1_N.setup.fall.toggled.A1=1.A2=0", "B1_N.setup.fall.toggled.A1=0.A2=1",
        "B1_N.setup.fall.toggled.A1=0.A2=0"}


def test_search_holds_its_side_pairs_in_every_cycle():
    entry = search("B1.setup.rise.toggled.A1=0.A2=1", cell=AO21)
    rails = entry.rails(0.5, AO21)
    assert rails["A2"] == {cycle: chars.nominal(cycle) for cycle in range(chars.CYCLE + 1)}
    assert rails["A1"] == {} and rails["A2_N"] == {}
    assert rails["B1"][chars.CYCLE] == Pulse(13.5, 15.5)
    assert [chars.rising(AO21, vector) for vector in entry.vectors()] == ["X_N", "X", "X_N", "X"]


def test_histories_of_the_delay_copies():
    copies = chars.delay_copies(AND2, 3)
    assert len(copies) == 4 * 2 * 3
    for copy in copies:
        measured = copy.sequence[chars.CYCLE]
        before = copy.sequence[chars.CYCLE - 1]
        if copy.history == "toggled":
            assert chars.rising(AND2, before) != chars.rising(AND2, measured), copy.name
        else:
            assert before == measured, copy.name
        for earlier, later in zip(copy.sequence[:chars.CYCLE - 1], copy.sequence[1:chars.CYCLE]):
            assert chars.rising(AND2, earlier) != chars.rising(AND2, later), copy.name
    assert {chars.label(copy.sequence[chars.CYCLE]) for copy in copies if copy.load == 2} == {
        "A=1 B=1", "A=1 B=0", "A=0 B=1", "A=0 B=0"}


def test_opposite_flips_every_pair_where_that_serves():
    assert chars.opposite(AND2, {"A": 1, "B": 1}) == {"A": 0, "B": 0}
    assert chars.opposite(AND2, {"A": 0, "B": 1}) == {"A": 1, "B": 1}


def test_searches_share_a_reference_where_the_nominal_stimulus_agrees():
    bench = chars.Bench(AND2, CORNER, Path("unused.spice"))
    assert len(bench.references) == 8
    by_name = {entry.name: entry for entry in bench.searches}
    assert by_name["A.setup.rise.toggled.B=1"].reference == by_name["A.hold.fall.toggled.B=1"].reference
    assert by_name["A_N.setup.rise.toggled.B=1"].reference == by_name["A.setup.fall.toggled.B=1"].reference
    assert by_name["A.setup.rise.toggled.B=1"].reference != by_name["B.setup.rise.toggled.A=1"].reference
    for entry in bench.searches:
        assert bench.references[entry.reference] == entry.vectors()[:chars.CYCLE + 1], entry.name


def test_leakage_states_of_the_and2():
    bench = chars.Bench(AND2, CORNER, Path("unused.spice"))
    states = dict(bench.leakage_states())
    assert list(states) == ["l0", "l1", "l2", "l3", "l4"]
    assert states["l1"] == {"A": 1, "A_N": 0, "B": 0, "B_N": 1, "PC": 1}
    assert states["l4"] == {"A": 0, "A_N": 0, "B": 0, "B_N": 0, "PC": 0}


# hand calculation of delay and slew: PC rises over 14 to 15 quarters and falls over 16 to 17,
# so its 50% rise is at 14.5 and its 75% fall at 16.25

def edge_trace(**shape):
    pulse = dict(ARC, **shape)
    return sampled({"v(pc)": pc(), "v(x_t0)": output((3, *pulse.values()))})


def test_edges_by_hand():
    found = chars.edges(edge_trace(), "X", "t0", 3, Q, VDD, None)
    assert found == pytest.approx({"cell_rise": 0.2 * Q, "rise_transition": 0.3 * Q,
                                   "cell_fall": 0.1 * Q, "fall_transition": 0.3 * Q})


def test_edges_of_a_slow_late_rail():
    found = chars.edges(edge_trace(delay=0.5, width=1.2, fall=0.4, fall_width=1.5), "X", "t0", 3, Q, VDD, None)
    assert found == pytest.approx({"cell_rise": 0.6 * Q, "rise_transition": 0.36 * Q,
                                   "cell_fall": 0.525 * Q, "fall_transition": 0.45 * Q})


@pytest.mark.parametrize("share, measures", [(0.599, True), (0.601, False)])
def test_residual_just_under_the_lower_slew_point_measures_and_just_over_fails(share, measures):
    # the rail falls from vdd to its residual over one quarter and stays there
    rail = [(0.0, 0.0), (14.2, 0.0), (15.2, VDD), (16.1, VDD), (17.1, share * VDD)]
    trace = sampled({"v(pc)": pc(), "v(x_t0)": rail})
    if measures:
        assert chars.edges(trace, "X", "t0", 3, Q, VDD, None)["fall_transition"] > 0
    else:
        with pytest.raises(CharacteriseError, match="never passes 1.080 V falling"):
            chars.edges(trace, "X", "t0", 3, Q, VDD, None)


@pytest.mark.parametrize("share, delay", [(0.501, -0.5), (0.499, 14.3 + 0.001 / 0.501 - 14.5)])
def test_rise_from_a_residual_just_over_the_delay_point_is_bounded_by_the_quarter_start(share, delay):
    # the rail waits at its residual and follows PC from 14.3 to 15.3 quarters; just over 50% of vdd
    # it never crosses, and the start of the evaluate quarter bounds its delay
    rail = [(0.0, share * VDD), (14.3, share * VDD), (15.3, VDD), (16.1, VDD), (17.1, 0.6 * VDD)]
    trace = sampled({"v(pc)": pc(), "v(x_t0)": rail})
    found = chars.edges(trace, "X", "t0", 3, Q, VDD, None)
    assert found["cell_rise"] == pytest.approx(delay * Q, abs=1e-3 * Q)
    assert found["rise_transition"] == pytest.approx(0.3 / (1 - share) * Q, rel=1e-3)


def test_rail_that_dips_below_the_delay_point_from_its_residual_is_read_at_its_last_crossing():
    rail = [(0.0, 0.55 * VDD), (14.0, 0.55 * VDD), (14.2, 0.45 * VDD), (14.3, 0.45 * VDD), (15.3, VDD),
            (16.1, VDD), (17.1, 0.6 * VDD)]
    trace = sampled({"v(pc)": pc(), "v(x_t0)": rail})
    expected = 14.3 + 0.05 / 0.55 - 14.5
    assert chars.edges(trace, "X", "t0", 3, Q, VDD, None)["cell_rise"] == pytest.approx(expected * Q)


@pytest.mark.parametrize("share, arrival", [(0.501, 14.0), (0.499, None)])
def test_arrival_of_a_rail_held_just_over_the_threshold_is_the_window_start(share, arrival):
    trace = sampled({"v(x_k0_0)": [(0.0, share * VDD), (20.0, share * VDD)]})
    found = chars.rise_arrival(trace, "v(x_k0_0)", 0.5 * VDD, 14 * Q, 16 * Q)
    assert (found / Q if found is not None else None) == (pytest.approx(arrival) if arrival else None)


def test_rail_held_above_that_falls_away_has_no_arrival():
    trace = sampled({"v(x_k0_0)": [(0.0, 0.6 * VDD), (15.0, 0.6 * VDD), (15.5, 0.3 * VDD)]})
    assert chars.rise_arrival(trace, "v(x_k0_0)", 0.5 * VDD, 14 * Q, 16 * Q) is None


def test_rail_peaking_just_under_the_upper_slew_point_fails():
    trace = edge_trace()
    trace.columns["v(x_t0)"] = [min(value, 0.899 * VDD) for value in trace.columns["v(x_t0)"]]
    with pytest.raises(CharacteriseError, match="never passes 1.620 V rising"):
        chars.edges(trace, "X", "t0", 3, Q, VDD, None)


def test_edges_without_a_pc_edge_fail():
    trace = sampled({"v(pc)": [(0.0, 0.0)], "v(x_t0)": output((3, *ARC.values()))})
    with pytest.raises(CharacteriseError, match="PC never passes 0.9 V in cycle 3"):
        chars.edges(trace, "X", "t0", 3, Q, VDD, None)


# hand calculation of energy: PC draws 10 uA from half a quarter before its rise to the middle of the hold
# quarter and gets 4 uA back until the middle of the wait quarter, so it takes (10 - 4) uA * vdd * Q

def test_energy_by_hand():
    trace = sampled({"v(pc_t0)": pc(), "i(vpc_t0)": pc_current({3: (10e-6, 4e-6), 4: (8e-6, 4e-6)})}, stop=22.5)
    assert chars.energy(trace, "t0", 3, Q) == pytest.approx(6e-6 * VDD * Q)
    assert chars.energy(trace, "t0", 4, Q) == pytest.approx(4e-6 * VDD * Q)


def test_energy_past_the_data_fails():
    trace = sampled({"v(pc_t0)": pc(), "i(vpc_t0)": pc_current({3: (10e-6, 4e-6)})}, stop=17.99)
    with pytest.raises(waveform.WaveformError, match="lies outside"):
        chars.energy(trace, "t0", 3, Q)


# the worst of two histories and the larger energy of two cycles, each way round

def delay_trace(shapes=None, drawn=None, charges=None, cell=BUFFER):
    """the waveforms that measure_delays reads: each copy's rising output in the measured cycle, by
    default the usual edge, its PC current and, at the lightest load, the current of each carrying rail"""
    bench = chars.Bench(cell, CORNER, CASES / "characterise_stand_in.spice")
    waves = {"v(pc)": pc()}
    for copy in bench.copies:
        vector = copy.sequence[chars.CYCLE]
        rail = "x" if chars.rising(cell, vector) == "X" else "xn"
        shape = dict(ARC, **(shapes or {}).get(copy.name, {}))
        waves[f"v({rail}_{copy.name})"] = output((chars.CYCLE, *shape.values()))
        waves[f"v(pc_{copy.name})"] = pc()
        waves[f"i(vpc_{copy.name})"] = pc_current({chars.CYCLE: (drawn or {}).get(copy.name, (10e-6, 4e-6))})
        if copy.load == 0:
            for name, level in chars.levels(cell, vector).items():
                amount = (charges or {}).get((name, copy.name), 0.9e-6) if level else 0.0
                waves[f"i(v{chars.node(name, copy.name)})"] = input_current(chars.CYCLE, amount)
    return bench, sampled(waves)


def test_arcs_take_the_worse_history_each_way_round():
    shapes = {"d0t0": dict(delay=0.5, width=0.8), "d0r0": dict(width=1.2),
              "d0t1": dict(fall_width=1.4), "d0r1": dict(delay=0.3, fall=0.3),
              "d1t2": dict(delay=0.5), "d1r2": dict(fall=0.2, width=1.1)}
    bench, trace = delay_trace(shapes)
    arcs = chars.measure_delays(trace, bench, Q, VDD)["arcs"]
    rows = {kind: [value / Q for value in values] for kind, values in arcs["X"].items()}
    assert rows["cell_rise"] == pytest.approx([0.4, 0.3, 0.2])
    assert rows["rise_transition"] == pytest.approx([0.36, 0.3, 0.3])
    assert rows["cell_fall"] == pytest.approx([0.1, 0.3, 0.1])
    assert rows["fall_transition"] == pytest.approx([0.3, 0.42, 0.3])
    rows = {kind: [value / Q for value in values] for kind, values in arcs["X_N"].items()}
    assert rows["cell_rise"] == pytest.approx([0.2, 0.2, 0.5])
    assert rows["rise_transition"] == pytest.approx([0.3, 0.3, 0.33])
    assert rows["cell_fall"] == pytest.approx([0.1, 0.1, 0.2])


def test_arcs_take_the_slowest_vector_each_way_round():
    # X_N of the and2 rises on A=1 B=0 (d1), A=0 B=1 (d2) and A=0 B=0 (d3)
    shapes = {"d1t0": dict(delay=0.5), "d2t0": dict(delay=0.3),
              "d1r1": dict(delay=0.3), "d2r1": dict(delay=0.6, fall_width=1.2),
              "d3t2": dict(delay=0.4)}
    bench, trace = delay_trace(shapes, cell=AND2)
    measured = chars.measure_delays(trace, bench, Q, VDD)
    assert [value / Q for value in measured["arcs"]["X_N"]["cell_rise"]] == pytest.approx([0.5, 0.6, 0.4])
    assert [value / Q for value in measured["arcs"]["X_N"]["fall_transition"]] == pytest.approx([0.3, 0.36, 0.3])
    assert measured["slowest"] == {"X": ["A=1 B=1"] * 3, "X_N": ["A=1 B=0", "A=0 B=1", "A=0 B=0"]}


def test_power_takes_the_larger_toggled_vector_each_way_round_less_the_load():
    # repeated data draws more here, and stays out of the energy of toggling data
    drawn = {"d0t0": (10e-6, 4e-6), "d1t0": (8e-6, 4e-6), "d0t1": (8e-6, 4e-6), "d1t1": (10e-6, 4e-6)}
    drawn.update({f"d{number}r{index}": (20e-6, 4e-6) for number in (0, 1) for index in range(3)})
    bench, trace = delay_trace(drawn=drawn)
    power = chars.measure_delays(trace, bench, Q, VDD)["power"]
    loads = chars.loads(BUFFER)
    assert power == pytest.approx([6e-6 * VDD * Q - load * VDD * VDD for load in loads])


def test_pin_capacitance_by_hand_is_the_larger_vector_each_way_round():
    charges = {("A", "d0t0"): 1.8e-6, ("A", "d0r0"): 0.9e-6, ("A_N", "d1t0"): 0.45e-6, ("A_N", "d1r0"): 0.9e-6}
    drawn = {"d0t0": (8e-6, 4e-6), "d1t0": (10e-6, 4e-6), "d0r0": (20e-6, 4e-6)}
    bench, trace = delay_trace(drawn=drawn, charges=charges)
    capacitance = chars.measure_delays(trace, bench, Q, VDD)["capacitance"]
    assert capacitance == pytest.approx({"A": 1e-15, "A_N": 0.5e-15, "PC": 10e-6 * Q / VDD - 0.5e-15})


def test_pin_capacitance_of_every_rail_of_the_gates():
    bench, trace = delay_trace(cell=AO21, charges={("B1_N", "d3t0"): 1.8e-6})
    capacitance = chars.measure_delays(trace, bench, Q, VDD)["capacitance"]
    assert set(capacitance) == {"A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "PC"}
    assert capacitance["B1_N"] == pytest.approx(1e-15)
    assert capacitance["A2"] == pytest.approx(0.5e-15)


# setup and hold judgement of one staggered copy

def setup_trace(entry, delay, bump, moved=0.0, rises=True):
    """copy 0 of a search numbered 0: the moved rail shifted by moved quarters, the rising output
    delay quarters after PC's 50% point and the other bumped from its 0.6 V residual"""
    rail_points = [(12.5, 0.0), (13 + moved, 0.0), (14 + moved, VDD), (15 + moved, VDD), (16 + moved, 0.0)]
    up = output((3, delay, 1.0, 0.1, 1.0)) if rises else [(0.0, 0.0)]
    wrong = [(0.0, 0.6), (14.0, 0.6), (14.5, 0.6 + bump), (15.0, 0.6)]
    return sampled({"v(pc)": pc(), f"v({chars.node(entry.moved, 'k0_0')})": rail_points,
                    "v(x_k0_0)": up, "v(xn_k0_0)": wrong,
                    f"v(x_{entry.reference})": up, f"v(xn_{entry.reference})": [(0.0, 0.6)]})


@pytest.mark.parametrize("delay, passes", [(0.549, True), (0.551, False)])
def test_setup_push_out_just_inside_and_past_ten_percent(delay, passes):
    entry = search("A.setup.rise.toggled")
    passed, value = chars.judge(setup_trace(entry, delay, 0.0), entry, 0, 0.5 * Q, Q, VDD, BUFFER)
    assert passed is passes
    assert value == pytest.approx(1.0 * Q)


@pytest.mark.parametrize("bump, passes", [(0.179, True), (0.181, False)])
def test_setup_wrong_rail_just_inside_and_past_ten_percent_of_vdd(bump, passes):
    entry = search("A.setup.rise.toggled")
    passed, value = chars.judge(setup_trace(entry, 0.2, bump, moved=0.4), entry, 0, 0.5 * Q, Q, VDD, BUFFER)
    assert passed is passes
    assert value == pytest.approx(0.6 * Q)


def test_setup_of_the_complement_reads_its_own_rail():
    # A_N carries the value, so X_N must rise and X is the wrong rail
    entry = search("A_N.setup.rise.toggled")
    trace = setup_trace(entry, 0.2, 0.0)
    trace.columns["v(x_k0_0)"], trace.columns["v(xn_k0_0)"] = trace.columns["v(xn_k0_0)"], trace.columns["v(x_k0_0)"]
    assert chars.judge(trace, entry, 0, 0.5 * Q, Q, VDD, BUFFER) == (True, pytest.approx(1.0 * Q))


def test_setup_of_a_gate_judges_the_output_its_side_values_let_rise():
    # with A = 1, B_N carrying raises X_N of the and2, so X is the wrong rail
    entry = search("B_N.setup.rise.toggled.A=1", cell=AND2)
    trace = setup_trace(entry, 0.2, 0.0)
    trace.columns["v(x_k0_0)"], trace.columns["v(xn_k0_0)"] = trace.columns["v(xn_k0_0)"], trace.columns["v(x_k0_0)"]
    assert chars.judge(trace, entry, 0, 0.5 * Q, Q, VDD, AND2) == (True, pytest.approx(1.0 * Q))
    trace = setup_trace(entry, 0.2, 0.0)
    assert chars.judge(trace, entry, 0, 0.5 * Q, Q, VDD, AND2)[0] is False


def test_setup_copy_whose_output_never_rises_fails():
    entry = search("A.setup.rise.toggled")
    assert chars.judge(setup_trace(entry, 0.2, 0.0, rises=False), entry, 0, 0.5 * Q, Q, VDD, BUFFER)[0] is False


def test_copy_without_its_moved_edge_fails():
    entry = search("A.setup.rise.toggled")
    trace = setup_trace(entry, 0.2, 0.0)
    trace.columns["v(a_k0_0)"] = [0.0] * len(trace.time)
    with pytest.raises(CharacteriseError, match="moved edge of copy 0"):
        chars.judge(trace, entry, 0, 0.5 * Q, Q, VDD, BUFFER)


def hold_trace(entry, dip, bump, moved=-0.2):
    """copy 0 of a search numbered 1 against its reference copy: X dips and X_N bumps during the hold quarter"""
    rail = [(12.5, 0.0), (13, 0.0), (14, VDD), (15 + moved, VDD), (16 + moved, 0.0)]
    held = output((3, *ARC.values()))
    dipped = [(time, level - (dip if time == 15.5 else 0.0)) for time, level in held + [(15.5, VDD)]]
    residual = [(0.0, 0.6), (15.0, 0.6), (15.5, 0.6 + bump), (16.0, 0.6)]
    return sampled({"v(pc)": pc(), "v(a_k1_0)": rail, "v(x_k1_0)": sorted(dipped), "v(xn_k1_0)": residual,
                    f"v(x_{entry.reference})": held, f"v(xn_{entry.reference})": [(0.0, 0.6)]})


@pytest.mark.parametrize("dip, bump, passes", [
    (0.179, 0.05, True), (0.181, 0.05, False),
    (0.05, 0.179, True), (0.05, 0.181, False),
])
def test_hold_takes_the_worse_output_just_inside_and_past_ten_percent_of_vdd(dip, bump, passes):
    entry = search("A.hold.fall.toggled", number=1)
    passed, value = chars.judge(hold_trace(entry, dip, bump), entry, 0, None, Q, VDD, BUFFER)
    assert passed is passes
    assert value == pytest.approx(0.55 * Q)


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_is_the_largest_over_side_values_and_histories_either_way_round(order):
    bench = chars.Bench(AO21, CORNER, Path("unused.spice"))
    found = {entry.name: (-1e-9, 1e-12) for entry in bench.searches}
    changed = [("B1.setup.rise.toggled.A1=1.A2=0", 0.2e-9, 2e-12), ("B1.setup.rise.repeated.A1=0.A2=0", 0.3e-9, 3e-12),
               ("B1.setup.rise.toggled.A1=0.A2=1", 0.25e-9, None)][::order]
    for name, value, step in changed:
        found[name] = (value, step)
    constraints = chars.worst_constraints(bench, found)
    assert constraints["B1.setup.rise"] == (0.3e-9, 3e-12)
    assert constraints["A1.hold.fall"] == (-1e-9, 1e-12)
    assert len(constraints) == 3 * 2 * 4


# the bench on a resistor stand-in for the buffer, with empty model sections

@pytest.fixture
def stand_in(monkeypatch):
    monkeypatch.setattr(spice, "models", lambda: CASES / "characterise_models.lib")
    bench = chars.Bench(BUFFER, CORNER, CASES / "characterise_stand_in.spice")
    offsets = {entry.name: chars.deltas(entry, entry.low, entry.high) for entry in bench.searches}
    folder = ROOT / "build" / "chartests" / "bench"
    arcs = spice.Session(bench.arc_deck(2 * Q), folder / "arcs")
    searches = spice.Session(bench.search_deck(2 * Q, offsets), folder / "searches")
    yield bench, offsets, arcs, searches
    searches.close()
    arcs.close()


def test_leakage_of_the_stand_in_by_hand(stand_in):
    # PC at vdd feeds two 200 kOhm paths, and VPWR feeds 1 MOhm in every state
    bench, _, arcs, _ = stand_in
    found = chars.leakage(arcs, bench)
    assert {name: state["power"] for name, state in found.items()} == pytest.approx(
        {"l0": VDD * VDD / 100e3 + VDD * VDD / 1e6, "l1": VDD * VDD / 100e3 + VDD * VDD / 1e6,
         "l2": VDD * VDD / 1e6})


def rise(trace, name):
    return trace.crossing(name, VDD / 2, True, trace.time[0], trace.time[-1]) / Q


def test_altered_stand_in_shows_the_stimulus_and_its_energy(stand_in):
    bench, offsets, arcs, searches = stand_in
    table = searches.folder / "stand_in.txt"
    searches.send(*bench.search_alterations(Q, offsets),
                  f"tran {Q / 20:.4g} {chars.STOP * Q:.6g} {chars.SAVED * Q:.6g}",
                  "set wr_singlescale", "set wr_vecnames",
                  f"wrdata {table.name} v(pc) v(a_k0_0) v(a_k0_{chars.COPIES - 1})")
    trace = waveform.read(table)
    first = bench.searches[0]
    assert first.name == "A.setup.rise.toggled" and offsets[first.name][-1] == 1.5
    last = f"v(a_k0_{chars.COPIES - 1})"
    assert (rise(trace, "v(pc)"), rise(trace, "v(a_k0_0)"), rise(trace, last)) == pytest.approx((14.5, 13.5, 15.0))

    # 100 kOhm to ground on PC: a third of vdd^2 Q / R on each ramp and a whole one while high
    table = arcs.folder / "stand_in.txt"
    arcs.send(*bench.arc_alterations(Q), f"tran {Q / 20:.4g} {chars.STOP * Q:.6g} {chars.SAVED * Q:.6g}",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} v(pc) v(pc_d0t0) i(vpc_d0t0)")
    trace = waveform.read(table)
    assert rise(trace, "v(pc)") == pytest.approx(14.5)
    assert chars.energy(trace, "d0t0", 3, Q) == pytest.approx(5 / 3 * VDD * VDD * Q / 100e3, rel=1e-3)


def sources(deck):
    return {line.split()[0] for line in deck.splitlines() if line.startswith("v")}


def altered(lines):
    return [line.split()[1][1:].split("[")[0] for line in lines]


def test_bench_alters_only_sources_of_its_decks(monkeypatch):
    monkeypatch.setattr(spice, "models", lambda: CASES / "characterise_models.lib")
    bench = chars.Bench(BUFFER, CORNER, CASES / "characterise_stand_in.spice")
    offsets = {entry.name: chars.deltas(entry, entry.low, entry.high) for entry in bench.searches}
    searched = altered(bench.search_alterations(Q, offsets))
    assert searched and set(searched) <= sources(bench.search_deck(Q, offsets))
    measured = altered(bench.arc_alterations(Q))
    assert measured and set(measured) <= sources(bench.arc_deck(Q))


def test_delay_copies_and_searches_stand_in_separate_decks(monkeypatch):
    monkeypatch.setattr(spice, "models", lambda: CASES / "characterise_models.lib")
    bench = chars.Bench(AND2, CORNER, CASES / "characterise_stand_in.spice")
    offsets = {entry.name: chars.deltas(entry, entry.low, entry.high) for entry in bench.searches}
    arcs, searched = bench.arc_deck(Q), bench.search_deck(Q, offsets)
    assert "xc_d0t0 " in arcs and "xc_d0t0 " not in searched
    assert "xc_k0_0 " in searched and "xc_k0_0 " not in arcs
    assert "xc_l0 " in arcs and "xc_n0 " in searched


def test_later_passes_alter_only_the_moved_rails_of_the_search_copies(monkeypatch):
    monkeypatch.setattr(spice, "models", lambda: CASES / "characterise_models.lib")
    bench = chars.Bench(AND2, CORNER, CASES / "characterise_stand_in.spice")
    offsets = {entry.name: chars.interior(entry.low, entry.high) for entry in bench.searches}
    moved = altered(bench.search_alterations(Q, offsets, first=False))
    assert len(moved) == len(set(moved)) == len(bench.searches) * chars.COPIES
    assert set(moved) <= sources(bench.search_deck(Q, offsets))
    assert "vd_k0_0" in moved and "va_k0_0_base" not in moved and "vpc" not in moved


def test_offset_that_runs_a_pulse_into_its_neighbour_fails():
    bench = chars.Bench(BUFFER, CORNER, Path("unused.spice"))
    offsets = {entry.name: chars.deltas(entry, entry.low, entry.high) for entry in bench.searches}
    bench.offsets(offsets)
    # A carried the value two cycles earlier, and that pulse ends at 12 quarters
    offsets["A.hold.rise.toggled"] = [0.0, 0.0, 0.0, -5.0]
    bench.offsets(offsets)
    offsets["A.hold.rise.toggled"] = [0.0, 0.0, 0.0, -5.01]
    with pytest.raises(CharacteriseError, match="overlap in cycle"):
        bench.offsets(offsets)


def test_moved_pulse_shifts_only_the_edges_its_search_moves():
    bench = chars.Bench(BUFFER, CORNER, Path("unused.spice"))
    by_name = {entry.name: entry for entry in bench.searches}
    line = bench.moved_pulse(by_name["A.hold.fall.toggled"], "k1_0")
    assert line == ("ba_k1_0 a_k1_0 a_k1_0_base v = 1.8 * max(0, min(1, min(time / v(quarter) - 13 - 0 * v(d_k1_0), "
                    "16 - time / v(quarter) + 1 * v(d_k1_0))))")
    assert "- 1 * v(d_k0_0), 16 - time / v(quarter) + 1 * v(d_k0_0)" in bench.moved_pulse(
        by_name["A.setup.rise.toggled"], "k0_0")
    assert "- 17 - 1 * v(d_k2_0), 20 - time / v(quarter) + 0 * v(d_k2_0)" in bench.moved_pulse(
        by_name["A.hold.rise.toggled"], "k2_0")


def in_deck(name, deck):
    # a current is named by its source, which opens a line; a voltage by its node
    inner = name[2:-1]
    return (f"\n{inner} " if name.startswith("i(") else f" {inner} ") in deck


def test_every_saved_vector_belongs_to_its_deck(monkeypatch):
    monkeypatch.setattr(spice, "models", lambda: CASES / "characterise_models.lib")
    bench = chars.Bench(AO21, CORNER, CASES / "characterise_stand_in.spice")
    offsets = {entry.name: chars.deltas(entry, entry.low, entry.high) for entry in bench.searches}
    arcs, searched = bench.arc_deck(Q).lower(), bench.search_deck(Q, offsets).lower()
    assert all(in_deck(name, arcs) for name in bench.arc_saved())
    assert all(in_deck(name, searched) for name in bench.search_saved())
    assert not any(in_deck(name, searched) for name in bench.arc_saved() if name != "v(pc)")


# largest time step of each transient

@pytest.mark.parametrize("quarter, arcs, searches", [(0.4e-9, 20e-12, 10e-12), (0.7e-9, 25e-12, 17.5e-12),
                                                      (3.74e-9, 25e-12, 93.5e-12), (20e-9, 25e-12, 250e-12)])
def test_largest_step_is_the_smaller_of_its_share_and_its_bound(quarter, arcs, searches):
    assert chars.largest_step(quarter, chars.ARC_STEP) == pytest.approx(arcs)
    assert chars.largest_step(quarter, chars.SEARCH_STEP) == pytest.approx(searches)


def test_halved_step_halves_both_transients():
    assert chars.largest_step(20e-9, chars.ARC_STEP, 0.5) == pytest.approx(12.5e-12)
    assert chars.transient(20e-9, chars.SEARCH_STEP, 0.5).split()[-1] == "1.25e-10"


@pytest.mark.parametrize("scale", ["0", "-0.5", "1.5", "half"])
def test_step_scale_outside_its_range_fails(scale, capsys):
    with pytest.raises(SystemExit):
        chars.main(["ecrl_buf_1", "tt_025C_1v80", "--netlist", "unused.spice", "--out", "unused.json",
                    "--step-scale", scale])


# push-out base of setup searches
def test_setup_searches_are_judged_against_the_library_delay():
    bench = chars.Bench(BUFFER, CORNER, Path("unused.spice"))
    measured = {"arcs": {"X": {"cell_rise": [1e-10, 2e-10, 3e-10]}, "X_N": {"cell_rise": [4e-10, 5e-10, 6e-10]}}}
    found = {search.name: chars.stated_delay(measured, search, bench)
             for search in bench.searches if search.kind == "setup"}
    assert found["A.setup.rise.toggled"] == 3e-10
    assert found["A.setup.rise.repeated"] == 3e-10
    assert found["A_N.setup.rise.toggled"] == 6e-10
    assert found["A.setup.fall.toggled"] == 6e-10


@pytest.mark.parametrize("own, stated", [(1e-10, 2.5e-10), (2.5e-10, 1e-10)])
def test_push_out_base_is_the_larger_delay_in_either_order(own, stated):
    assert chars.push_out_base(own, stated) == 2.5e-10


@pytest.mark.parametrize("name, found", [("ecrl_buf_1", 1), ("ecrl_buf_12", 12), ("ecrl_and2_2", 2)])
def test_drive_is_the_number_the_name_ends_in(name, found):
    assert catalogue.drive(name) == found


@pytest.mark.parametrize("name", ["ecrl_tap", "buf", "ecrl_buf_", "ecrl_buf_1x"])
def test_name_without_a_drive_fails(name):
    with pytest.raises(ValueError, match="no drive"):
        catalogue.drive(name)


# design review R1: the and2 at ss and the shortest quarter of the working range, from the
# characterisation that make builds

def built(cell, corner):
    path = ROOT / "build" / "lib" / "cells" / f"{cell}__{corner}.json"
    try:
        return json.loads(path.read_text())
    except OSError:
        pytest.fail(f"no characterisation of {cell} at {corner}: make {path.relative_to(ROOT)} first")


def test_and2_at_ss_and_the_shortest_quarter_has_finite_fall_arcs_and_setup():
    result = built("ecrl_and2_1", "ss_100C_1v60")
    shortest, _ = chars.working_range(ROOT / "reports" / "working_range.toml")
    assert result["quarters"][0] == pytest.approx(shortest)
    for output in ("X", "X_N"):
        for kind in ("cell_fall", "fall_transition"):
            row = result["arcs"][output][kind][0]
            assert len(row) == 3 and all(math.isfinite(value) and value > 0 for value in row), (output, kind, row)
    setups = {key: values[0] for key, values in result["constraints"].items() if ".setup." in key}
    assert sorted(setups) == sorted(f"{rail}.setup.{sense}" for rail in AND2.inputs for sense in ("rise", "fall"))
    assert all(math.isfinite(value) for value in setups.values()), setups
