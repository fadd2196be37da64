import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ecrl import ROOT, bins, spice

CASES = Path(__file__).resolve().parent / "cases"
STAND_IN = CASES / "bins_library.spice"


def netlist(folder, width, length="0.15", fingers=None, model="sky130_fd_pr__nfet_01v8"):
    """a one-device netlist as xschem writes it"""
    count = "" if fingers is None else f" nf={fingers}"
    path = folder / "trial.spice"
    path.write_text(f"* trial\nXMN_X_N_1 X_N A VGND VNB {model} L={length} W={width}{count} mult=1\n")
    return path


# widths against the kit's own bins

@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                                   "sky130_fd_pr__nfet_01v8_lvt"])
@pytest.mark.parametrize("process", ["tt", "ss"])
def test_lowest_edge_is_inside(tmp_path, model, process):
    assert bins.check([netlist(tmp_path, "0.42", model=model)], [process]) == 1


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                                   "sky130_fd_pr__nfet_01v8_lvt"])
def test_one_step_below_the_lowest_edge_fails(tmp_path, model):
    message = (f"XMN_X_N_1 ({model}) is 0.41 um wide at L 0.15 um, in no model bin; "
               f"the nearest bin edge is 0.42 um")
    with pytest.raises(bins.BinError, match=re.escape(f":2: {message}") + "$"):
        bins.check([netlist(tmp_path, "0.41", model=model)])


def test_width_a_hair_under_the_edge_prints_apart_from_it(tmp_path):
    # design review R31: 0.41999997 um printed as 0.42 um beside an edge of 0.42 um
    assert bins.check([netlist(tmp_path, "0.41999998")]) == 1
    with pytest.raises(bins.BinError, match=re.escape("is 0.41999997 um wide") + ".*" +
                       re.escape("the nearest bin edge is 0.42 um")):
        bins.check([netlist(tmp_path, "0.41999997")])


def test_width_inside_the_next_bin_passes(tmp_path):
    assert bins.check([netlist(tmp_path, "0.54")], ["tt", "ss"]) == 1


def test_width_written_in_metres_fails(tmp_path):
    with pytest.raises(bins.BinError, match="is 1e-06 um wide at L 0.15 um, in no model bin; "
                                            "the nearest bin edge is 0.42 um"):
        bins.check([netlist(tmp_path, "1u")])


@pytest.mark.parametrize("width, fingers, legal", [("0.82", 2, False), ("0.84", 2, True),
                                                   ("1.25", 3, False), ("1.26", 3, True)])
def test_width_a_finger_is_binned(tmp_path, width, fingers, legal):
    path = netlist(tmp_path, width, fingers=fingers)
    if legal:
        assert bins.check([path]) == 1
    else:
        with pytest.raises(bins.BinError, match=f"a finger \\(W {width} um, nf {fingers}\\)"):
            bins.check([path])


def test_length_edges(tmp_path):
    assert bins.check([netlist(tmp_path, "0.42", length="0.15")]) == 1
    with pytest.raises(bins.BinError, match="at L 0.14 um, in no model bin; the nearest bin edge is L 0.15 um"):
        bins.check([netlist(tmp_path, "0.42", length="0.14")])


def test_upper_edge_of_the_widest_bin_is_outside(tmp_path):
    assert bins.check([netlist(tmp_path, "1009.99")]) == 1
    with pytest.raises(bins.BinError, match="the nearest bin edge is 1010 um"):
        bins.check([netlist(tmp_path, "1010")])


# the nearest edge

def test_nearest_edge_of_a_width_below_the_lowest_bin(tmp_path):
    with pytest.raises(bins.BinError, match="is 0.3 um wide .* the nearest bin edge is 0.42 um$"):
        bins.check([netlist(tmp_path, "0.3")])


@pytest.mark.parametrize("width, edge", [("0.6", "0.55"), ("0.9", "1")])
def test_nearest_edge_across_a_gap_in_either_order(tmp_path, width, edge):
    with pytest.raises(bins.BinError, match=f"the nearest bin edge is {edge} um$"):
        bins.check([netlist(tmp_path, width)], library=STAND_IN)


def test_nearest_edges_when_width_and_length_both_miss(tmp_path):
    with pytest.raises(bins.BinError, match="the nearest bin edges are 0.42 um and L 20.2 um$"):
        bins.check([netlist(tmp_path, "0.3", length="30")])


def test_every_miss_is_counted():
    with pytest.raises(bins.BinError, match=":3: X0 .* 0.41 um wide .*0.42 um$"):
        bins.check([CASES / "bins_extracted.spice"])
    lines = (CASES / "bins_extracted.spice").read_text().replace("w=0.42", "w=0.4")
    with pytest.raises(bins.BinError, match=r"0.42 um \(3 more devices lie in no bin\)$"):
        bins.judge(bins.devices(lines, "copy"), [bins.models("tt")])


# netlists as the tools write them

def test_xschem_netlist_with_continuations_passes():
    found = bins.devices((CASES / "bins_buffer.spice").read_text(), "buffer")
    assert [(device.name, device.width, device.length, device.fingers) for device in found] == [
        ("XMP_X", 0.42, 0.15, 1.0), ("XMP_X_N", 0.42, 0.15, 1.0),
        ("XMN_X_N_1", 0.42, 0.15, 1.0), ("XMN_X_1", 0.42, 0.15, 1.0)]
    assert bins.check([CASES / "bins_buffer.spice"], ["tt", "ss"]) == 4


def test_subcircuit_instances_are_not_devices(tmp_path):
    path = tmp_path / "bench.spice"
    path.write_text("* bench\nX1 A A_N PC 0 0 VPWR VPWR X X_N ecrl_buf_1\n.control\nx1 = 2\n.endc\n")
    assert bins.check([path]) == 0


@pytest.mark.parametrize("text, number", [
    ("0.42", 0.42), ("1u", 1e-6), ("1U", 1e-6), ("2meg", 2e6), ("2MEG", 2e6), ("3m", 3e-3),
    ("4.2e-7", 4.2e-7), (".5", 0.5), ("0.42um", None), ("0.42 u", None), ("{w}", None), ("", None),
])
def test_numbers(text, number):
    value = bins.number(text)
    assert value == (pytest.approx(number) if number is not None else None)


@pytest.mark.parametrize("line, message", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W={width}", "has W '{width}', not a plain number"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=0.42um", "has W '0.42um', not a plain number"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=0", "has W '0', not a plain number"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=two", "has NF 'two', not a plain number"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15", "has no W"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.42", "has no L"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 spare", "cannot read 'spare'"),
    ("+ W=0.42", "a continuation line follows no line"),
])
def test_unreadable_lines_fail(tmp_path, line, message):
    path = tmp_path / "trial.spice"
    path.write_text(line + "\n")
    with pytest.raises(bins.BinError, match=message.replace("{", "\\{").replace("}", "\\}")):
        bins.check([path])


def test_unreadable_case_fails():
    with pytest.raises(bins.BinError, match="bins_unreadable.spice:3: XMN_X_N_1 .* has W '\\{width\\}'"):
        bins.check([CASES / "bins_unreadable.spice"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bins.BinError, match="cannot read"):
        bins.check([tmp_path / "absent.spice"])


# model files

def test_stand_in_bins_are_read():
    found = bins.models("tt", STAND_IN)
    assert found.scale == 1e-6
    assert found.subckts == {"sky130_fd_pr__nfet_01v8": ("nstand_model",)}
    assert found.bins["nstand_model"] == (bins.Bin("nstand_model.1", 1.5e-7, 1e-6, 4.2e-7, 5.5e-7),
                                          bins.Bin("nstand_model.2", 1.5e-7, 1e-6, 1e-6, 3e-6))


def test_kit_bins_and_scale_are_read():
    found = bins.models("tt")
    assert found.scale == pytest.approx(1e-6)
    assert found.subckts["sky130_fd_pr__nfet_01v8"] == ("nshort_model",)
    lowest = min(found.bins["nshort_model"], key=lambda card: (card.lmin, card.wmin))
    assert (lowest.lmin, lowest.wmin, lowest.wmax) == pytest.approx((1.5e-7, 4.2e-7, 5.5e-7))


@pytest.mark.parametrize("section, message", [
    ("absent", "cannot read .*bins_absent.spice"),
    ("garbled", "model nstand_model.1 has wmax 'five', not a length"),
    ("unbinned", "uses model nstand_model, which has no bins"),
    ("unscaled", "set no .option scale"),
    ("rescaled", "set scale more than once"),
    ("ff", "has no section ff"),
])
def test_broken_models_fail(tmp_path, section, message):
    with pytest.raises(bins.BinError, match=message):
        bins.check([netlist(tmp_path, "0.42")], [section], library=STAND_IN)


def test_subcircuit_without_ends_fails(tmp_path):
    with pytest.raises(bins.BinError, match="inside subcircuit|has no .ends"):
        bins.check([netlist(tmp_path, "0.42")], library=CASES / "bins_no_ends.spice")


def test_missing_library_fails(tmp_path, monkeypatch):
    with pytest.raises(bins.BinError, match="cannot read"):
        bins.check([netlist(tmp_path, "0.42")], library=tmp_path / "absent.lib.spice")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(bins.BinError, match="PDK_ROOT is not set"):
        bins.check([netlist(tmp_path, "0.42")], ["ss"])


def test_fet_the_models_do_not_define_fails(tmp_path):
    with pytest.raises(bins.BinError, match="names sky130_fd_pr__nfet_nokit, which the tt models"):
        bins.check([netlist(tmp_path, "0.42", model="sky130_fd_pr__nfet_nokit")])


def test_fet_with_no_model_line_of_its_own_fails(tmp_path):
    with pytest.raises(bins.BinError, match="sky130_fd_pr__nfet_g5v0d16v0 holds no M line"):
        bins.check([netlist(tmp_path, "0.42", length="0.5", model="sky130_fd_pr__nfet_g5v0d16v0")])


def test_models_are_read_once(tmp_path):
    bins.models("tt")
    start = time.perf_counter()
    for _ in range(20):
        bins.check([netlist(tmp_path, "0.42")], ["tt"])
    assert time.perf_counter() - start < 1.0
    assert bins.models("tt") is bins.models("tt")


# decks for the runner

def test_deck_including_a_netlist_below_the_bins_fails(tmp_path):
    deck = (f".lib {bins.kit_library()} tt\n.include {CASES / 'bins_extracted.spice'}\n"
            "X1 A A_N PC 0 0 VPWR VPWR X X_N ecrl_buf_1\n.end\n")
    with pytest.raises(bins.BinError, match="bins_extracted.spice:3: X0 .* the nearest bin edge is 0.42 um$"):
        bins.check_deck(deck, tmp_path)


def test_deck_with_its_own_device_below_the_bins_fails(tmp_path):
    deck = "* inverter\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss\n" \
           "XMN out in 0 0 sky130_fd_pr__nfet_01v8 W=0.41 L=0.15\n.end\n"
    with pytest.raises(bins.BinError, match="deck.sp:3: XMN .* 0.41 um wide"):
        bins.check_deck(deck, tmp_path)


def test_deck_of_kit_fets_without_models_fails(tmp_path):
    deck = f".include {CASES / 'bins_buffer.spice'}\n.end\n"
    with pytest.raises(bins.BinError, match="no .lib line loads the models"):
        bins.check_deck(deck, tmp_path)


def test_deck_with_no_kit_fets_reads_no_models(tmp_path):
    deck = ".lib /nowhere/nokit.lib.spice tt\nr1 a 0 1k\n.end\n"
    assert bins.check_deck(deck, tmp_path) == 0


def test_deck_including_a_missing_file_fails(tmp_path):
    with pytest.raises(bins.BinError, match="cannot read .*absent.spice"):
        bins.check_deck(".include absent.spice\n.end\n", tmp_path)


def test_processes_are_the_corners():
    assert bins.project_processes() == ["ss", "tt"]


@pytest.mark.parametrize("case", ["spice_corners_garbled.toml", "spice_corners_absent.toml"])
def test_unreadable_limits_fail(case):
    with pytest.raises(bins.BinError, match=case):
        bins.project_processes(CASES / case)


# command line

def command(*words):
    return subprocess.run([sys.executable, "-m", "ecrl.bins", *words], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def test_command_line_passes_and_fails(tmp_path):
    result = command("--process", "ss", str(CASES / "bins_buffer.spice"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().endswith(": 4 kit fets, each in a model bin at ss")
    result = command(str(CASES / "bins_buffer.spice"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().endswith(": 4 kit fets, each in a model bin at ss, tt")
    result = command(str(CASES / "bins_buffer.spice"), str(CASES / "bins_extracted.spice"))
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [
        f"bins: {CASES / 'bins_extracted.spice'}:3: X0 (sky130_fd_pr__nfet_01v8) is 0.41 um wide at L 0.15 um, "
        "in no model bin; the nearest bin edge is 0.42 um"]


# widths given by parameters, as the sizing session alters them

PARAMETRISED = "XMN x a 0 0 sky130_fd_pr__nfet_01v8 W={pull_width} L=0.15 m={pull_fingers}\n"


def test_parameter_width_takes_its_value():
    found = bins.devices(PARAMETRISED, "deck", {"pull_width": 0.42, "pull_fingers": 2})
    assert [(device.name, device.width) for device in found] == [("XMN", 0.42)]


def test_parameter_without_a_value_fails():
    with pytest.raises(bins.BinError, match="not a plain number"):
        bins.devices(PARAMETRISED, "deck", {"other": 0.42})
    with pytest.raises(bins.BinError, match="not a plain number"):
        bins.devices(PARAMETRISED, "deck")


def test_altered_width_below_the_edge_stops_the_session(tmp_path):
    deck = (f"* altered width\n.lib {spice.models()} tt\n.param pull_width=0.42\n"
            + "v1 a 0 1.8\nr1 a x 10k\n" + PARAMETRISED.replace(" m={pull_fingers}", "") + ".end\n")
    session = spice.Session(deck, tmp_path, parameters={"pull_width": 0.42})
    try:
        session.alter({"pull_width": 0.43})
        with pytest.raises(spice.SimulationError, match="0.41 um wide .* the nearest bin edge is 0.42 um"):
            session.alter({"pull_width": 0.41})
    finally:
        session.close(quiet=True)
