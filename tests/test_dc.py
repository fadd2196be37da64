import math
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ecrl import ROOT, dc, spice

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
WIDTH = 0.05


def level(vd, flip):
    """a latch's output on one branch: near the rail far from the flip point, jumping by vdd there"""
    side = 1 if vd > flip else -1
    return side * VDD * (1 - 0.5 * math.exp(-abs(vd - flip) / WIDTH))


def points(start, end, count):
    return [start + (end - start) * k / (count - 1) for k in range(count)]


def write(path, names, rows):
    lines = [" v-sweep " + " ".join(names)]
    lines += [" ".join(f"{value: .8e}" for value in (row[0], *row)) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sweep(folder, stem, flip, rising, crowbar=17e-6, vd=None, vo=None):
    vd = vd or points(-VDD, VDD, 1801)
    if not rising:
        vd = vd[::-1]
    vo = vo or (lambda x: level(x, flip))
    rows = [(x, vo(x), crowbar * math.exp(-x * x / 0.1)) for x in vd]
    write(folder / f"{stem}_{'up' if rising else 'down'}.dat", ("vd", "vo", "ipc"), rows)


def rest(folder, name, currents, pairs=("a",), suffix=""):
    """currents by vector, each vector a string of 0 and 1 per pair"""
    rows = [tuple(VDD if bit == "1" else -VDD for bit in vector) + (current,) for vector, current in currents.items()]
    write(folder / f"{name}_rest{suffix}.dat", [f"vd_{pair}" for pair in pairs] + ["ipc"], rows)


def buffer(folder, up=0.431, down=-0.433, crowbars=(17e-6, 17e-6), currents=None):
    sweep(folder, "ecrl_buf_1_a", up, True, crowbars[0])
    sweep(folder, "ecrl_buf_1_a", down, False, crowbars[1])
    rest(folder, "ecrl_buf_1", currents or {"1": 13e-12, "0": 14e-12})
    return folder


def study(folder):
    return dc.study(folder, "ecrl_buf_1", VDD)


def test_buffer_figures(tmp_path):
    figures = study(buffer(tmp_path))
    assert figures["ecrl_buf_1_a_flip_up_v"] == pytest.approx(0.431, abs=1e-9)
    assert figures["ecrl_buf_1_a_flip_down_v"] == pytest.approx(-0.433, abs=1e-9)
    assert figures["ecrl_buf_1_a_offset_v"] == pytest.approx(-0.001, abs=1e-9)
    assert figures["ecrl_buf_1_a_hysteresis_v"] == pytest.approx(0.864, abs=1e-9)

    # the slope of level() is 1 at WIDTH * ln(2 WIDTH / VDD) from the flip point
    reach = WIDTH * math.log(2 * WIDTH / VDD)
    assert figures["ecrl_buf_1_a_unity_up_v"] == pytest.approx(0.431 + reach, abs=1e-3)
    assert figures["ecrl_buf_1_a_unity_down_v"] == pytest.approx(-0.433 - reach, abs=1e-3)
    jump = 2 * VDD * (1 - 0.5 * math.exp(-0.001 / WIDTH))
    assert figures["ecrl_buf_1_a_gain"] == pytest.approx(jump / 0.002, rel=1e-6)
    assert figures["ecrl_buf_1_a_gain_step_mv"] == pytest.approx(2)
    assert figures["ecrl_buf_1_rest_na"] == pytest.approx(0.014)
    assert figures["ecrl_buf_1_crowbar_ua"] == pytest.approx(17)


@pytest.mark.parametrize("up, down, larger", [(0.431, -0.433, 0.433), (0.435, -0.429, 0.435)])
def test_larger_flip_point_in_either_order(tmp_path, up, down, larger):
    assert study(buffer(tmp_path, up, down))["ecrl_buf_1_flip_v"] == pytest.approx(larger, abs=1e-9)


@pytest.mark.parametrize("up, down", [(0.301, 0.101), (0.101, 0.301)])
def test_crossings_in_either_order(tmp_path, up, down):
    figures = study(buffer(tmp_path, up, down))
    assert figures["ecrl_buf_1_a_offset_v"] == pytest.approx(0.201, abs=1e-9)
    assert figures["ecrl_buf_1_a_hysteresis_v"] == pytest.approx(up - down, abs=1e-9)
    assert figures["ecrl_buf_1_flip_v"] == pytest.approx(0.301, abs=1e-9)


@pytest.mark.parametrize("currents", [{"1": 13e-12, "0": 31e-12}, {"1": 31e-12, "0": 13e-12}])
def test_worse_rest_vector_in_either_order(tmp_path, currents):
    assert study(buffer(tmp_path, currents=currents))["ecrl_buf_1_rest_na"] == pytest.approx(0.031)


@pytest.mark.parametrize("crowbars", [(17e-6, 18e-6), (18e-6, 17e-6)])
def test_worse_crowbar_branch_in_either_order(tmp_path, crowbars):
    figures = study(buffer(tmp_path, crowbars=crowbars))
    assert figures["ecrl_buf_1_crowbar_ua"] == pytest.approx(18)
    assert figures["ecrl_buf_1_crowbar_up_ua"] == pytest.approx(crowbars[0] * 1e6)
    assert figures["ecrl_buf_1_crowbar_down_ua"] == pytest.approx(crowbars[1] * 1e6)


def test_step_at_the_limit_passes_and_just_coarser_fails(tmp_path):
    sweep(buffer(tmp_path), "ecrl_buf_1_a", 0.431, True, vd=points(-VDD, VDD, 1801))
    assert study(tmp_path)["ecrl_buf_1_a_gain_step_mv"] == pytest.approx(2)
    sweep(tmp_path, "ecrl_buf_1_a", 0.431, True, vd=points(-VDD, VDD, 1800))
    with pytest.raises(dc.StudyError, match="coarser than 2 mV"):
        study(tmp_path)


@pytest.mark.parametrize("rising", [True, False])
def test_sweep_just_short_of_a_rail_fails(tmp_path, rising):
    buffer(tmp_path)
    sweep(tmp_path, "ecrl_buf_1_a", 0.431 if rising else -0.433, rising, vd=points(-VDD, VDD - 0.0009, 1801))
    study(tmp_path)
    sweep(tmp_path, "ecrl_buf_1_a", 0.431 if rising else -0.433, rising, vd=points(-VDD, VDD - 0.0011, 1801))
    with pytest.raises(dc.StudyError, match="not from"):
        study(tmp_path)


@pytest.mark.parametrize("rising, way", [(True, "up"), (False, "down")])
def test_sweep_that_turns_back_or_stalls_fails(tmp_path, rising, way):
    flip = 0.431 if rising else -0.433
    turned = points(-VDD, VDD, 1801)
    turned[900], turned[901] = turned[901], turned[900]
    stalled = points(-VDD, VDD, 1801)
    stalled[901] = stalled[900]
    for vd in (turned, stalled):
        sweep(buffer(tmp_path), "ecrl_buf_1_a", flip, rising, vd=vd)
        with pytest.raises(dc.StudyError, match=f"does not run steadily {way}"):
            study(tmp_path)


def test_sweeps_filed_the_wrong_way_round_fail(tmp_path):
    buffer(tmp_path)
    up, down = tmp_path / "ecrl_buf_1_a_up.dat", tmp_path / "ecrl_buf_1_a_down.dat"
    text = up.read_text()
    up.write_text(down.read_text())
    down.write_text(text)
    with pytest.raises(dc.StudyError, match="steadily"):
        study(tmp_path)


def test_curve_that_never_crosses_fails(tmp_path):
    sweep(buffer(tmp_path), "ecrl_buf_1_a", 0, True, vo=lambda x: -VDD + 0.1 * (x + VDD))
    with pytest.raises(dc.StudyError, match="never crosses"):
        study(tmp_path)


def test_swapped_sense_fails(tmp_path):
    buffer(tmp_path)
    sweep(tmp_path, "ecrl_buf_1_a", 0.431, True, vo=lambda x: -level(x, 0.431))
    with pytest.raises(dc.StudyError, match="swapped"):
        study(tmp_path)


def test_curve_that_crosses_three_times_fails(tmp_path):
    sweep(buffer(tmp_path), "ecrl_buf_1_a", 0, True, vo=lambda x: level(x, 0.431) if abs(x - 0.1) > 0.05 else 0.2)
    with pytest.raises(dc.StudyError, match="3 times"):
        study(tmp_path)


def test_slope_just_over_one_passes_and_just_short_fails(tmp_path):
    sweep(buffer(tmp_path), "ecrl_buf_1_a", 0, True, vo=lambda x: VDD * math.tanh(1.01 * x / VDD))
    assert study(tmp_path)["ecrl_buf_1_a_unity_up_v"] < 0
    sweep(tmp_path, "ecrl_buf_1_a", 0, True, vo=lambda x: VDD * math.tanh(0.99 * x / VDD))
    with pytest.raises(dc.StudyError, match="never reaches 1"):
        study(tmp_path)


@pytest.mark.parametrize("missing", ["ecrl_buf_1_a_up.dat", "ecrl_buf_1_a_down.dat", "ecrl_buf_1_rest.dat"])
def test_missing_file_fails(tmp_path, missing):
    (buffer(tmp_path) / missing).unlink()
    with pytest.raises(dc.StudyError, match="cannot read|no rest current file"):
        study(tmp_path)


def test_garbled_line_fails(tmp_path):
    shutil.copy(CASES / "dc_garbled_up.dat", buffer(tmp_path) / "ecrl_buf_1_a_up.dat")
    with pytest.raises(dc.StudyError, match=r"ecrl_buf_1_a_up.dat:4: cannot read"):
        study(tmp_path)


@pytest.mark.parametrize("text", ["", " v-sweep vd ipc\n-1.8 -1.8 1e-11\n", " v-sweep vd vo ipc\n"])
def test_empty_or_headless_file_fails(tmp_path, text):
    (buffer(tmp_path) / "ecrl_buf_1_a_down.dat").write_text(text)
    with pytest.raises(dc.StudyError, match="empty|no column vo|no data"):
        study(tmp_path)


def test_rest_vector_just_off_a_rail_fails(tmp_path):
    buffer(tmp_path)
    write(tmp_path / "ecrl_buf_1_rest.dat", ("vd_a", "ipc"), [(VDD - 0.0009, 1e-11), (-VDD, 1e-11)])
    study(tmp_path)
    write(tmp_path / "ecrl_buf_1_rest.dat", ("vd_a", "ipc"), [(VDD - 0.0011, 1e-11), (-VDD, 1e-11)])
    with pytest.raises(dc.StudyError, match="not at a rail"):
        study(tmp_path)


@pytest.mark.parametrize("rows, message", [([(VDD, 1e-11)], "1 of 2"), ([(VDD, 1e-11), (VDD, 2e-11)], "twice")])
def test_rest_vector_missing_or_repeated_fails(tmp_path, rows, message):
    buffer(tmp_path)
    write(tmp_path / "ecrl_buf_1_rest.dat", ("vd_a", "ipc"), rows)
    with pytest.raises(dc.StudyError, match=message):
        study(tmp_path)


@pytest.mark.parametrize("flips, larger", [((0.431, -0.433, 0.501, -0.499), 0.501),
                                           ((0.521, -0.433, 0.501, -0.499), 0.521)])
def test_two_pairs_take_the_larger_flip_and_the_joint_crowbar(tmp_path, flips, larger):
    sweep(tmp_path, "cell_a", flips[0], True)
    sweep(tmp_path, "cell_a", flips[1], False)
    sweep(tmp_path, "cell_b", flips[2], True)
    sweep(tmp_path, "cell_b", flips[3], False)
    sweep(tmp_path, "cell_all", 0.301, True, 21e-6)
    sweep(tmp_path, "cell_all", -0.301, False, 23e-6)
    rest(tmp_path, "cell", {"00": 1e-11, "01": 2e-11}, ("a", "b"), "_0")
    rest(tmp_path, "cell", {"10": 4e-11, "11": 3e-11}, ("a", "b"), "_1")
    figures = dc.study(tmp_path, "cell", VDD, ["a", "b"])
    assert figures["cell_flip_v"] == pytest.approx(larger, abs=1e-9)
    assert figures["cell_crowbar_ua"] == pytest.approx(23)
    assert figures["cell_rest_na"] == pytest.approx(0.04)


# a gate's sweeps as the deck writes them: rail to rail at 20 mV, then 2 mV within 40 mV of the crossing
def coarse_and_fine(folder, stem, flip, rising, crowbar=17e-6, window=dc.WINDOW, centre=None):
    sweep(folder, stem, flip, rising, crowbar, vd=points(-VDD, VDD, 181))
    centre = flip if centre is None else centre
    near = round(centre / 0.002) * 0.002
    close = points(near - window, near + window, round(2 * window / 0.002) + 1)
    sweep(folder, stem, flip, rising, crowbar, vd=close)
    way = "up" if rising else "down"
    (folder / f"{stem}_{way}.dat").rename(folder / f"{stem}_{way}_fine.dat")
    sweep(folder, stem, flip, rising, crowbar, vd=points(-VDD, VDD, 181))


GATES = {
    "ecrl_and2_1": {"a_1": (0.521, -0.411), "b_1": (0.481, -0.411)},
    "ecrl_ao21_1": {"a1_10": (0.571, -0.571), "a2_10": (0.481, -0.571), "b1_00": (0.411, -0.461),
                    "b1_01": (0.411, -0.471), "b1_10": (0.411, -0.461)},
}


def gate(folder, name, flips=None, currents=None):
    flips = flips or GATES[name]
    for label, (up, down) in flips.items():
        coarse_and_fine(folder, f"{name}_{label}", up, True)
        coarse_and_fine(folder, f"{name}_{label}", down, False)
    coarse_and_fine(folder, f"{name}_all", 0.3, True, 6e-6)
    coarse_and_fine(folder, f"{name}_all", -0.3, False, 31e-6)
    inputs = dc.pairs(name)
    vectors = [format(number, f"0{len(inputs)}b") for number in range(2 ** len(inputs))]
    currents = currents or {vector: (10 + number) * 1e-12 for number, vector in enumerate(vectors)}
    if len(inputs) == 2:
        rest(folder, name, currents, inputs)
    else:
        for bit in "01":
            rest(folder, name, {vector: value for vector, value in currents.items() if vector[2] == bit},
                 inputs, f"_{bit}")
    return folder


def test_gates_are_swept_under_every_vector_that_leaves_x_to_the_pair():
    assert dc.steering("ecrl_buf_1") == {"a": [""]}
    assert dc.steering("ecrl_and2_1") == {"a": ["1"], "b": ["1"]}
    assert dc.steering("ecrl_ao21_1") == {"a1": ["10"], "a2": ["10"], "b1": ["00", "01", "10"]}


def test_gate_figures_from_coarse_and_fine_sweeps(tmp_path):
    figures = dc.study(gate(tmp_path, "ecrl_and2_1"), "ecrl_and2_1", VDD)
    assert figures["ecrl_and2_1_flip_v"] == pytest.approx(0.521, abs=1e-9)
    assert figures["ecrl_and2_1_a_1_flip_up_v"] == pytest.approx(0.521, abs=1e-9)
    assert figures["ecrl_and2_1_b_1_flip_down_v"] == pytest.approx(-0.411, abs=1e-9)
    assert figures["ecrl_and2_1_a_1_gain_step_mv"] == pytest.approx(2)
    assert figures["ecrl_and2_1_crowbar_ua"] == pytest.approx(31)
    assert figures["ecrl_and2_1_crowbar_up_ua"] == pytest.approx(6)
    assert figures["ecrl_and2_1_rest_na"] == pytest.approx(0.013)


# the larger flip point of the B1 sweeps, whichever vector of A1 and A2 gives it
@pytest.mark.parametrize("worst", ["b1_00", "b1_01", "b1_10"])
def test_gate_takes_the_worst_vector_of_a_pair(tmp_path, worst):
    flips = dict(GATES["ecrl_ao21_1"])
    flips[worst] = (0.411, -0.611)
    figures = dc.study(gate(tmp_path, "ecrl_ao21_1", flips), "ecrl_ao21_1", VDD)
    assert figures["ecrl_ao21_1_flip_v"] == pytest.approx(0.611, abs=1e-9)
    assert figures[f"ecrl_ao21_1_{worst}_flip_down_v"] == pytest.approx(-0.611, abs=1e-9)


@pytest.mark.parametrize("worst", ["000", "111", "101"])
def test_gate_takes_the_worst_rest_vector_across_its_files(tmp_path, worst):
    currents = {format(number, "03b"): 10e-12 for number in range(8)}
    currents[worst] = 44e-12
    figures = dc.study(gate(tmp_path, "ecrl_ao21_1", currents=currents), "ecrl_ao21_1", VDD)
    assert figures["ecrl_ao21_1_rest_na"] == pytest.approx(0.044)


def test_gate_without_one_vector_of_a_pair_fails(tmp_path):
    gate(tmp_path, "ecrl_ao21_1")
    (tmp_path / "ecrl_ao21_1_b1_01_down.dat").unlink()
    with pytest.raises(dc.StudyError, match="ecrl_ao21_1_b1_01_down.dat"):
        dc.study(tmp_path, "ecrl_ao21_1", VDD)


def test_coarse_sweep_without_its_fine_file_fails(tmp_path):
    gate(tmp_path, "ecrl_and2_1")
    (tmp_path / "ecrl_and2_1_b_1_up_fine.dat").unlink()
    with pytest.raises(dc.StudyError, match="coarser than 2 mV"):
        dc.study(tmp_path, "ecrl_and2_1", VDD)


def test_coarse_step_at_the_limit_passes_and_just_coarser_fails(tmp_path):
    gate(tmp_path, "ecrl_and2_1")
    sweep(tmp_path, "ecrl_and2_1_a_1", 0.521, True, vd=points(-VDD, VDD, 181))
    dc.study(tmp_path, "ecrl_and2_1", VDD)
    sweep(tmp_path, "ecrl_and2_1_a_1", 0.521, True, vd=points(-VDD, VDD, 180))
    with pytest.raises(dc.StudyError, match="coarser than 20 mV"):
        dc.study(tmp_path, "ecrl_and2_1", VDD)


def test_fine_window_just_short_of_twice_40_mv_fails(tmp_path):
    gate(tmp_path, "ecrl_and2_1")
    coarse_and_fine(tmp_path, "ecrl_and2_1_a_1", 0.521, True, window=0.04)
    dc.study(tmp_path, "ecrl_and2_1", VDD)
    coarse_and_fine(tmp_path, "ecrl_and2_1_a_1", 0.521, True, window=0.038)
    with pytest.raises(dc.StudyError, match="less than twice"):
        dc.study(tmp_path, "ecrl_and2_1", VDD)


# a fine window placed beside the jump leaves the crossing on a 20 mV step
@pytest.mark.parametrize("centre", [0.45, 0.59])
def test_crossing_outside_the_fine_window_fails(tmp_path, centre):
    gate(tmp_path, "ecrl_and2_1")
    coarse_and_fine(tmp_path, "ecrl_and2_1_a_1", 0.521, True, centre=centre)
    with pytest.raises(dc.StudyError, match="outside the fine window"):
        dc.study(tmp_path, "ecrl_and2_1", VDD)


def test_post_prints_figures_from_the_signoff_folder(tmp_path, monkeypatch, capsys):
    buffer(tmp_path)
    gate(tmp_path, "ecrl_and2_1")
    gate(tmp_path, "ecrl_ao21_1")
    sweep(tmp_path, "ecrl_buf_2_a", 0.611, True)
    sweep(tmp_path, "ecrl_buf_2_a", -0.608, False)
    rest(tmp_path, "ecrl_buf_2", {"1": 29e-12, "0": 28e-12})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert dc.main([]) == 0
    printed = spice.figures(capsys.readouterr().out)
    assert printed["ecrl_buf_1_flip_v"] == pytest.approx(0.433, abs=1e-6)
    assert printed["ecrl_buf_1_rest_na"] == pytest.approx(0.014)
    assert printed["ecrl_buf_2_flip_v"] == pytest.approx(0.611, abs=1e-6)
    assert printed["ecrl_buf_2_rest_na"] == pytest.approx(0.029)
    assert printed["ecrl_and2_1_flip_v"] == pytest.approx(0.521, abs=1e-6)
    assert printed["ecrl_ao21_1_b1_01_flip_down_v"] == pytest.approx(-0.471, abs=1e-6)


def test_post_without_one_cell_of_the_catalogue_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(buffer(tmp_path)))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert dc.main([]) == 1
    assert "ecrl_buf_2_a_up.dat" in capsys.readouterr().err


@pytest.mark.parametrize("folder, vdd", [(None, "1.8"), ("here", None), ("here", "1.8 V")])
def test_post_without_its_setting_fails(tmp_path, monkeypatch, capsys, folder, vdd):
    buffer(tmp_path)
    for name, value in (("SIGNOFF_DIR", folder and str(tmp_path)), ("SIGNOFF_VDD", vdd)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    assert dc.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("ecrl.dc: ")


def test_post_on_a_folder_without_data_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert dc.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


# ngspice runs without models, which take a fraction of a second

@pytest.mark.parametrize("case, message", [("dc_error.sp", "ngspice"), ("dc_silent.sp", "cannot read")])
def test_run_of_a_failing_deck_fails(tmp_path, monkeypatch, capsys, case, message):
    monkeypatch.setattr(dc, "DECK", CASES / case)
    monkeypatch.setattr(dc.spice, "header", lambda corner, includes=(): "")
    assert dc.main(["run", "--corner", "tt_025C_1v80", "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_run_at_an_unknown_corner_fails(tmp_path, capsys):
    assert dc.main(["run", "--corner", "ff_000C_1v95", "--out", str(tmp_path)]) == 1
    assert "no corner ff_000C_1v95" in capsys.readouterr().err


# second opinions on the extracted ecrl_buf_1, ecrl_and2_1 and ecrl_ao21_1 at tt, three ngspice runs two at a time

RUNS = ROOT / "build" / "dc" / "pytest"
BENCHES = ROOT / "benches"


@pytest.fixture(scope="module")
def opinions():
    corner = spice.corner("tt_025C_1v80")

    def figures():
        return dc.run(corner.name, RUNS / "dc")

    def second(name, expect):
        text = dc.deck(corner, ["ecrl_buf_1", "ecrl_and2_1", "ecrl_ao21_1"], BENCHES / f"{name}.sp")
        return spice.run(text, RUNS / name, expect=expect).figures

    with ThreadPoolExecutor(max_workers=2) as pool:
        study = pool.submit(figures)
        ramp = pool.submit(second, "dc_ramp", ["ramp_flip_up_v", "ramp_flip_down_v"])
        nodeset = pool.submit(second, "dc_nodeset", ["crowbar_low_ua", "crowbar_high_ua", "rest_one_low_na"])
        results = study.result(), ramp.result(), nodeset.result()
    branches = {stem: [dc.branch(RUNS / "dc" / f"{stem}_{way}.dat", way == "up", corner.vdd) for way in ("up", "down")]
                for stem in ("ecrl_buf_1_a", "ecrl_and2_1_all")}
    return *results, branches


def test_flip_points_agree_with_a_slow_ramp(opinions):
    # the latch regenerates with a delay, so the ramp (0.9 V/us) crosses 5 to 15 mV after the dc flip point at tt,
    # the most on the top device of ecrl_and2_1's series pair
    # a factor of 2 moves the flip point by over 200 mV and a swapped sense by twice the flip point,
    # so a window from one sweep step early to 25 mV late catches both
    study, ramp, _, _ = opinions
    for prefix, stem in (("", "ecrl_buf_1_a"), ("and2_1_", "ecrl_and2_1_a_1"), ("ao21_1_", "ecrl_ao21_1_b1_10")):
        late_up = ramp[f"{prefix}ramp_flip_up_v"] - study[f"{stem}_flip_up_v"]
        late_down = study[f"{stem}_flip_down_v"] - ramp[f"{prefix}ramp_flip_down_v"]
        assert -0.002 <= late_up <= 0.025, (stem, late_up)
        assert -0.002 <= late_down <= 0.025, (stem, late_down)


# the study's crowbar of a gate comes from its sweep of every pair together
@pytest.mark.parametrize("cell, sweep, prefix, vectors", [
    ("ecrl_buf_1", "ecrl_buf_1_a", "", ("one", "zero")),
    ("ecrl_and2_1", "ecrl_and2_1_all", "and2_1_", ("00", "01", "10", "11"))])
def test_currents_agree_with_operating_points_from_each_side(opinions, cell, sweep, prefix, vectors):
    # the sweep and the operating point solve the same circuit at the same inputs, so they agree to
    # ngspice's tolerances, and 1% still catches a factor of 2 or a sign
    # the output at vd = 0 shows that each sweep holds the branch it started on
    study, _, nodeset, branches = opinions
    upward, downward = branches[sweep]
    assert nodeset[f"{prefix}vo_low_v"] < 0 < nodeset[f"{prefix}vo_high_v"]
    assert dc.at_zero(upward.vd, upward.vo) == pytest.approx(nodeset[f"{prefix}vo_low_v"], rel=0.01)
    assert dc.at_zero(downward.vd, downward.vo) == pytest.approx(nodeset[f"{prefix}vo_high_v"], rel=0.01)
    assert study[f"{cell}_crowbar_up_ua"] == pytest.approx(nodeset[f"{prefix}crowbar_low_ua"], rel=0.01)
    assert study[f"{cell}_crowbar_down_ua"] == pytest.approx(nodeset[f"{prefix}crowbar_high_ua"], rel=0.01)
    worst = max(nodeset[f"{prefix}rest_{vector}_{side}_na"] for vector in vectors for side in ("low", "high"))
    assert study[f"{cell}_rest_na"] == pytest.approx(worst, rel=0.01)
