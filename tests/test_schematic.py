import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from ecrl import ROOT, netlist, rules, schematic, sizes
from ecrl.catalogue import CELLS, Cell

CASES = Path(__file__).parent / "cases"
BUF_HEADER = ".subckt ecrl_buf_1 A A_N PC VGND VNB VPB VPWR X X_N"
ONE = sizes.Fingers(1, 0.42)
WIDTHS = {"latch": ONE, "pull_x_n": ONE, "pull_x": ONE, "pull_down": "sky130_fd_pr__nfet_01v8"}

# ports deliberately out of alphabetical order, so the header test proves the order is ours
MADE_UP = Cell(
    name="ecrl_made_up",
    kind="logic",
    sites=1,
    inputs=("B", "B_N", "A", "A_N"),
    outputs=("X", "X_N"),
    pull_x_n=("series", "A", "B"),
    pull_x=("parallel", "A_N", "B_N"),
)


def logic_cell(pull_x_n, pull_x="A_N", inputs=("A", "A_N", "B", "B_N")):
    return Cell(name="ecrl_trial", kind="logic", sites=1, inputs=inputs,
                outputs=("X", "X_N"), pull_x_n=pull_x_n, pull_x=pull_x)


def lines_of(path):
    """netlist lines with continuations joined"""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip():
            joined.append(line.strip())
    return joined


def fets(path):
    """(drain, gate, source, body, model, W, L) of each device line"""
    found = []
    for line in lines_of(path):
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found.append((*words[1:6], values["W"], values["L"]))
    return found


def fake_xschem(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    tool = folder / "xschem"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    return folder


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("xschem")
    table = rules.load()
    for name in ("ecrl_buf_1", "ecrl_tap"):
        schematic.write(CELLS[name], out, table=table)
        netlist.run(out / f"{name}.sch")
    schematic.write(MADE_UP, out, widths=WIDTHS, table=table)
    netlist.run(out / "ecrl_made_up.sch", pins=MADE_UP.pins)
    return out


# written files

def test_every_written_file_starts_with_the_mark(built):
    for name in ("ecrl_buf_1", "ecrl_tap", "ecrl_made_up"):
        for suffix in (".sch", ".sym"):
            text = (built / f"{name}{suffix}").read_text()
            assert text.splitlines()[0] == schematic.MARK
            assert text.splitlines()[1].startswith("v {xschem version=")


def test_mark_line_changes_nothing_xschem_reads(built, tmp_path):
    plain = tmp_path / "ecrl_buf_1.sch"
    plain.write_text("".join((built / "ecrl_buf_1.sch").read_text().splitlines(True)[1:]))
    (tmp_path / "ecrl_buf_1.sym").write_text(
        "".join((built / "ecrl_buf_1.sym").read_text().splitlines(True)[1:]))
    netlist.run(plain)
    marked = [line for line in lines_of(built / "ecrl_buf_1.spice") if not line.startswith("**")]
    unmarked = [line for line in lines_of(tmp_path / "ecrl_buf_1.spice") if not line.startswith("**")]
    assert marked == unmarked


def test_widths_are_plain_numbers_in_um(built):
    text = (built / "ecrl_buf_1.sch").read_text()
    assert re.findall(r" L=(\S+) W=(\S+) ", text) == [("0.15", "0.42")] * 4


# buf_1 and tap netlists

def test_buf_1_header_and_end(built):
    lines = lines_of(built / "ecrl_buf_1.spice")
    assert next(line for line in lines if line.startswith(".subckt")) == BUF_HEADER
    assert lines[-1] == ".ends"


def test_buf_1_devices(built):
    assert sorted(fets(built / "ecrl_buf_1.spice")) == sorted([
        ("X", "X_N", "PC", "VPB", "sky130_fd_pr__pfet_01v8", "0.42", "0.15"),
        ("X_N", "X", "PC", "VPB", "sky130_fd_pr__pfet_01v8", "0.42", "0.15"),
        ("X_N", "A", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "0.42", "0.15"),
        ("X", "A_N", "VGND", "VNB", "sky130_fd_pr__nfet_01v8", "0.42", "0.15"),
    ])


def test_tap_header_end_and_no_devices(built):
    lines = lines_of(built / "ecrl_tap.spice")
    assert next(line for line in lines if line.startswith(".subckt")) == ".subckt ecrl_tap VGND VPWR"
    assert lines[-1] == ".ends"
    assert fets(built / "ecrl_tap.spice") == []


# network expansion

def test_made_up_cell_netlists_in_its_own_port_order(built):
    lines = lines_of(built / "ecrl_made_up.spice")
    header = next(line for line in lines if line.startswith(".subckt"))
    assert header == ".subckt ecrl_made_up B B_N A A_N PC VGND VNB VPB VPWR X X_N"
    assert lines[-1] == ".ends"


def test_made_up_cell_series_and_parallel(built):
    found = fets(built / "ecrl_made_up.spice")
    assert len(found) == 6
    nfets = sorted(device[:4] for device in found if "nfet" in device[4])
    assert nfets == sorted([
        ("X_N", "A", "X_N_1", "VNB"),
        ("X_N_1", "B", "VGND", "VNB"),
        ("X", "A_N", "VGND", "VNB"),
        ("X", "B_N", "VGND", "VNB"),
    ])


def test_nested_networks_get_distinct_internal_nets():
    cell = logic_cell(("parallel", ("series", "A", "B"), ("series", "A_N", "B_N")))
    assert schematic.expand(cell.pull_x_n, "X_N", "VGND", cell) == [
        ("A", "X_N", "X_N_1"), ("B", "X_N_1", "VGND"),
        ("A_N", "X_N", "X_N_2"), ("B_N", "X_N_2", "VGND"),
    ]
    cell = logic_cell(("series", "A", ("parallel", "B", ("series", "A_N", "B_N"))))
    assert schematic.expand(cell.pull_x_n, "X_N", "VGND", cell) == [
        ("A", "X_N", "X_N_1"), ("B", "X_N_1", "VGND"),
        ("A_N", "X_N_1", "X_N_2"), ("B_N", "X_N_2", "VGND"),
    ]


def test_device_count_follows_networks():
    table = rules.load()
    cell = logic_cell(("parallel", ("series", "A", "B"), "B_N"), ("series", "A_N", "B"))
    found = schematic.devices(cell, WIDTHS, table)
    assert [device.network for device in found] == ["latch"] * 2 + ["pull_x_n"] * 3 + ["pull_x"] * 2
    assert len({device.name for device in found}) == 7


def test_single_part_network_is_the_smallest_legal():
    cell = logic_cell(("series", "A"))
    assert schematic.expand(cell.pull_x_n, "X_N", "VGND", cell) == [("A", "X_N", "VGND")]


@pytest.mark.parametrize("network", [
    ("series",),
    ("parallel",),
    ("mesh", "A", "B"),
    ["series", "A", "B"],
    ("series", "A", "Q"),
    ("series", "A", 7),
    "",
])
def test_unreadable_networks_fail(network):
    cell = logic_cell(network)
    with pytest.raises(schematic.SchematicError):
        schematic.expand(network, "X_N", "VGND", cell)


def test_missing_network_fails():
    with pytest.raises(schematic.SchematicError, match="no pull_x network"):
        schematic.devices(logic_cell("A", None), WIDTHS, rules.load())


def test_internal_net_may_not_merge_with_a_port():
    network = ("series", "A", "B", "A_N")
    safe = logic_cell(network, inputs=("A", "A_N", "B", "B_N", "X_N_3"))
    assert len(schematic.expand(network, "X_N", "VGND", safe)) == 3
    clash = logic_cell(network, inputs=("A", "A_N", "B", "B_N", "x_n_2"))
    with pytest.raises(schematic.SchematicError, match="clashes"):
        schematic.expand(network, "X_N", "VGND", clash)


# widths and models

# the least width is the model-bin check's, in the netlist step, so 0.41 um reaches the netlist
@pytest.mark.parametrize("key", ["latch", "pull_x_n", "pull_x"])
@pytest.mark.parametrize("value, legal", [
    (sizes.Fingers(1, 0.41), True), (sizes.Fingers(1, 3.0), True), (sizes.Fingers(1, 3.01), False),
    (sizes.Fingers(5, 0.6), True), (sizes.Fingers(5, 0.61), False),
    (0.42, False), ("0.42", False), (True, False), (None, False),
])
def test_width_limits(key, value, legal):
    widths = dict(WIDTHS, **{key: value})
    cell = logic_cell("A")
    if legal:
        schematic.devices(cell, widths, rules.load())
    else:
        with pytest.raises(schematic.SchematicError):
            schematic.devices(cell, widths, rules.load())


@pytest.mark.parametrize("model, symbol", [
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr/nfet_01v8.sym"),
    ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr/nfet_01v8_lvt.sym"),
    ("nfet_01v8_lvt", "sky130_fd_pr/nfet_01v8_lvt.sym"),
])
def test_pull_down_models(model, symbol):
    found = schematic.devices(logic_cell("A"), dict(WIDTHS, pull_down=model), rules.load())
    assert {device.symbol for device in found if not device.is_pfet} == {symbol}


@pytest.mark.parametrize("model", ["sky130_fd_pr__pfet_01v8", "nfet_g5v0d10v5", "", None])
def test_other_pull_down_models_fail(model):
    widths = dict(WIDTHS, pull_down=model)
    with pytest.raises(schematic.SchematicError):
        schematic.devices(logic_cell("A"), widths, rules.load())


def test_lvt_schematic_netlists(tmp_path):
    cell = replace(MADE_UP, name="ecrl_made_up_lvt")
    schematic.write(cell, tmp_path, widths=dict(WIDTHS, pull_down="nfet_01v8_lvt"))
    netlist.run(tmp_path / "ecrl_made_up_lvt.sch", pins=cell.pins)
    models = {device[4] for device in fets(tmp_path / "ecrl_made_up_lvt.spice")}
    assert models == {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"}


# netlist check on text cases

@pytest.mark.parametrize("case", ["netlist_good.spice", "netlist_named_ends.spice"])
def test_check_passes(case):
    assert netlist.check(CASES / case, "ecrl_buf_1", CELLS["ecrl_buf_1"].pins) == BUF_HEADER


@pytest.mark.parametrize("case, reason", [
    ("netlist_swapped_ports.spice", "header reads"),
    ("netlist_extra_port.spice", "header reads"),
    ("netlist_short_ports.spice", "header reads"),
    ("netlist_other_name.spice", "header reads"),
    ("netlist_commented_header.spice", "no .subckt"),
    ("netlist_no_ends.spice", "not .ends"),
    ("netlist_other_ends.spice", "not .ends"),
    ("netlist_trailing_subckt.spice", "not .ends"),
    ("netlist_missing_symbol.spice", "missing symbol"),
])
def test_check_fails(case, reason):
    with pytest.raises(netlist.NetlistError, match=reason):
        netlist.check(CASES / case, "ecrl_buf_1", CELLS["ecrl_buf_1"].pins)


@pytest.mark.parametrize("content, reason", [
    (None, "cannot read"),
    (b"", "is empty"),
    (b"\n  \n", "is empty"),
    (b"\xff\xfe.subckt \x80\x81\n", "not text"),
])
def test_check_fails_on_missing_or_garbled_files(tmp_path, content, reason):
    path = tmp_path / "ecrl_buf_1.spice"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(netlist.NetlistError, match=reason):
        netlist.check(path, "ecrl_buf_1", CELLS["ecrl_buf_1"].pins)


# netlist runs that must fail

def test_run_fails_on_missing_schematic(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no schematic"):
        netlist.run(tmp_path / "ecrl_buf_1.sch")


def test_run_fails_on_other_suffix(built):
    with pytest.raises(netlist.NetlistError, match="not an xschem"):
        netlist.run(built / "ecrl_buf_1.sym")


def test_run_fails_on_cell_outside_catalogue(built):
    with pytest.raises(netlist.NetlistError, match="no cell ecrl_made_up"):
        netlist.run(built / "ecrl_made_up.sch")


def test_run_fails_on_a_missing_kit_symbol(built, tmp_path):
    broken = tmp_path / "ecrl_buf_1.sch"
    broken.write_text((built / "ecrl_buf_1.sch").read_text().replace("nfet_01v8.sym", "nfet_absent.sym"))
    with pytest.raises(netlist.NetlistError, match="missing symbol: MN_X_N_1"):
        netlist.run(broken)


def test_run_fails_without_xschem(built, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="not on PATH"):
        netlist.run(built / "ecrl_buf_1.sch")


@pytest.mark.parametrize("root", [None, "empty"])
def test_run_fails_without_the_kit(built, tmp_path, monkeypatch, root):
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(netlist.NetlistError, match="PDK_ROOT|no xschemrc"):
        netlist.run(built / "ecrl_buf_1.sch")


@pytest.mark.parametrize("body, reason", [
    ("exit 0", "wrote no netlist"),
    (': > "${10}/${12}"', "is empty"),
    ("exit 3", "xschem exited 3"),
])
def test_run_fails_on_absent_or_empty_netlist(tmp_path, monkeypatch, body, reason):
    folder = tmp_path / "cell"
    folder.mkdir()
    (folder / "ecrl_buf_1.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")

    # a stale good netlist must be removed before the run
    (folder / "ecrl_buf_1.spice").write_text((CASES / "netlist_good.spice").read_text())
    tools = fake_xschem(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(netlist.NetlistError, match=reason):
        netlist.run(folder / "ecrl_buf_1.sch")


def test_run_fails_on_time_out(built, tmp_path, monkeypatch):
    tools = fake_xschem(tmp_path / "bin", "exec sleep 5")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(netlist, "TIMEOUT", 1)
    with pytest.raises(netlist.NetlistError, match="took over 1 s"):
        netlist.run(built / "ecrl_buf_1.sch")


def test_parallel_runs_all_write_netlists(tmp_path):
    table = rules.load()
    for index in range(6):
        folder = tmp_path / f"run{index}"
        schematic.write(CELLS["ecrl_buf_1"], folder, table=table)
    with ThreadPoolExecutor(max_workers=6) as pool:
        written = list(pool.map(netlist.run, sorted(tmp_path.glob("run*/ecrl_buf_1.sch"))))
    assert len(written) == 6
    for path in written:
        assert BUF_HEADER in path.read_text()


def test_run_makes_the_xschem_folder(built, tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path))
    assert not (tmp_path / ".xschem").exists()
    netlist.run(built / "ecrl_tap.sch")
    assert (tmp_path / ".xschem").is_dir()


# command lines

def command(*words):
    return subprocess.run([sys.executable, "-m", *words], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def test_command_lines_build_and_check(tmp_path):
    result = command("ecrl.schematic", "--out", str(tmp_path), "ecrl_buf_1", "ecrl_tap")
    assert result.returncode == 0, result.stderr
    for name in ("ecrl_buf_1", "ecrl_tap"):
        result = command("ecrl.netlist", str(tmp_path / f"{name}.sch"))
        assert result.returncode == 0, result.stderr
    assert BUF_HEADER in (tmp_path / "ecrl_buf_1.spice").read_text()


@pytest.mark.parametrize("words", [
    ("ecrl.schematic", "--out", "{tmp}", "ecrl_absent"),
    ("ecrl.netlist", "{tmp}/ecrl_buf_1.sch"),
    ("ecrl.netlist", "{tmp}/ecrl_absent.sch"),
])
def test_command_lines_fail_with_one_line(tmp_path, words):
    if words[0] == "ecrl.netlist" and "absent" in words[1]:
        (tmp_path / "ecrl_absent.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    result = command(*(word.format(tmp=tmp_path) for word in words))
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1


def test_fingers_become_parallel_instances():
    widths = dict(WIDTHS, latch=sizes.Fingers(2, 0.43))
    found = schematic.devices(logic_cell("A"), widths, rules.load())
    pfets = [(device.name, device.drain, device.gate, device.source, device.width)
             for device in found if device.is_pfet]
    assert pfets == [("MP_X_F1", "X", "X_N", "PC", 0.43), ("MP_X_F2", "X", "X_N", "PC", 0.43),
                     ("MP_X_N_F1", "X_N", "X", "PC", 0.43), ("MP_X_N_F2", "X_N", "X", "PC", 0.43)]


# model-bin check of the netlist step

def test_run_stops_a_width_in_no_bin_and_removes_the_netlist(tmp_path):
    widths = dict(WIDTHS, pull_x_n=sizes.Fingers(1, 0.41))
    schematic.write(CELLS["ecrl_buf_1"], tmp_path, widths=widths)
    message = ("XMN_X_N_1 (sky130_fd_pr__nfet_01v8) is 0.41 um wide at L 0.15 um, in no model bin; "
               "the nearest bin edge is 0.42 um")
    with pytest.raises(netlist.NetlistError, match=re.escape(message) + "$"):
        netlist.run(tmp_path / "ecrl_buf_1.sch")
    assert not (tmp_path / "ecrl_buf_1.spice").exists()


def test_run_stops_a_width_written_in_metres(built, tmp_path):
    text = (built / "ecrl_buf_1.sch").read_text()
    assert text.count("W=0.42 ") == 4
    (tmp_path / "ecrl_buf_1.sch").write_text(text.replace("W=0.42 ", "W=0.42u "))
    with pytest.raises(netlist.NetlistError, match="is 4.2e-07 um wide at L 0.15 um, in no model bin; "
                                                   "the nearest bin edge is 0.42 um"):
        netlist.run(tmp_path / "ecrl_buf_1.sch")
    assert not (tmp_path / "ecrl_buf_1.spice").exists()


def test_command_line_fails_with_the_bin_message(tmp_path):
    widths = dict(WIDTHS, latch=sizes.Fingers(2, 0.41))
    schematic.write(CELLS["ecrl_buf_1"], tmp_path, widths=widths)
    result = command("ecrl.netlist", str(tmp_path / "ecrl_buf_1.sch"))
    assert result.returncode == 1
    assert result.stderr.strip().endswith("is 0.41 um wide at L 0.15 um, in no model bin; the nearest bin edge "
                                          "is 0.42 um (3 more devices lie in no bin)")
