from pathlib import Path

import pytest

from ecrl import ROOT, calibration, spice

CASES = Path(__file__).resolve().parent / "cases"
RUNS = ROOT / "build" / "calibration" / "pytest"


def output():
    return (CASES / "calibration_tt.txt").read_text()


def replaced(name, line):
    """the stored output with one figure's line replaced, or dropped when line is empty"""
    lines = [line if text.split("=")[0].strip() == name else text for text in output().splitlines()]
    return "\n".join(text for text in lines if text) + "\n"


def known(**changes):
    """figures at the lesson's own values, with any changed"""
    figures = {row.name: calibration.Figure(float(row.lesson) / calibration.UNITS[row.unit],
                                            float(row.lesson_at) if row.lesson_at else None)
               for row in calibration.MEASURED}
    figures.update({name: calibration.Figure(value) for name, value in changes.items()})
    return figures


# the reader on a stored run

def test_reader_takes_every_figure_of_a_real_run():
    figures = calibration.read(output())
    assert set(figures) == {row.name for row in calibration.MEASURED}
    assert figures["vm"].value == pytest.approx(0.8364214, abs=1e-10)
    assert figures["vm"].at is None
    assert figures["gain"] == calibration.Figure(-13.18839, 0.812)
    assert figures["irest"].value == pytest.approx(2.015546e-12, rel=1e-9)
    assert figures["ipeak4"] == calibration.Figure(4.023437e-05, 0.869)


@pytest.mark.parametrize("name", ["vih", "ifloat", "ipeak3"])
def test_missing_figure_fails(name):
    with pytest.raises(calibration.CalibrationError, match=f"no figure {name}"):
        calibration.read(replaced(name, ""))


@pytest.mark.parametrize("name, line", [
    ("vm", "vm                  =  failed"),
    ("vm", "vm                  =  8.364214e-01x"),
    ("vil", "vil                 =  nan"),
    ("irest", "irest               =  2.015546e-12 at=  0.000000e+00"),
    ("gain", "gain                =  -1.318839e+01"),
    ("gain", "gain                =  -1.318839e+01 at=  8.12e-01,"),
    ("ipeak2", "ipeak2              =  2.807608e-05 at="),
])
def test_garbled_figure_fails(name, line):
    with pytest.raises(calibration.CalibrationError, match=f"figure {name} reads"):
        calibration.read(replaced(name, line))


def test_figure_printed_twice_fails():
    with pytest.raises(calibration.CalibrationError, match="vm2 is printed twice"):
        calibration.read(output() + "vm2 = 8.7e-01\n")


# the lesson's two derived lines

def test_derived_lines_from_the_lesson_values():
    found = calibration.derived(known())
    assert found["drop"].value == pytest.approx(0.8370250 - 0.8176825, abs=1e-12)
    assert found["ratio"].value == pytest.approx(40.78976 / 19.38638, rel=1e-12)
    assert f"{found['drop'].value * 1e3:.0f}" == "19"
    assert f"{found['ratio'].value:.2f}" == "2.10"


def test_derived_lines_keep_their_sign_and_order():
    found = calibration.derived(known(vm1=0.80, vm4=0.82, ipeak1=40e-6, ipeak4=20e-6))
    assert found["drop"].value == pytest.approx(-0.02)
    assert found["ratio"].value == pytest.approx(0.5)


def test_zero_peak_current_fails():
    with pytest.raises(calibration.CalibrationError, match="ipeak1"):
        calibration.derived(known(ipeak1=0.0))


# the table compares and never judges

def test_table_sets_each_figure_beside_the_lesson():
    figures = calibration.read(output())
    lines = calibration.table(figures | calibration.derived(figures)).splitlines()
    assert len(lines) == len(calibration.LESSON) + 1
    assert lines[1].split() == ["VM", "0.8364", "V", "0.837", "V"]
    assert "-13.19 at 0.812 V" in lines[4] and "-13.2 at 0.813 V" in lines[4]
    assert lines[-2].split()[-4:] == ["19.3", "mV", "19", "mV"]
    assert lines[-1].split()[-2:] == ["2.104", "2.10"]


def stored(monkeypatch, text):
    def fake(deck, folder, expect=()):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text(text)
        return spice.Result({}, folder, 0.0)
    monkeypatch.setattr(calibration.spice, "run", fake)


def test_figures_far_from_the_lesson_still_pass(monkeypatch, tmp_path, capsys):
    stored(monkeypatch, replaced("vm", "vm = 1.2e+00"))
    assert calibration.main(["--out", str(tmp_path)]) == 0
    assert "1.2000 V" in capsys.readouterr().out


def test_failed_run_fails(monkeypatch, tmp_path, capsys):
    def fake(deck, folder, expect=()):
        raise spice.SimulationError("ngspice exited 1: could not find a valid modelname")
    monkeypatch.setattr(calibration.spice, "run", fake)
    assert calibration.main(["--out", str(tmp_path)]) == 1
    assert "valid modelname" in capsys.readouterr().err


def test_run_missing_a_figure_fails(monkeypatch, tmp_path, capsys):
    stored(monkeypatch, replaced("vm4", ""))
    assert calibration.main(["--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no figure vm4" in captured.err and captured.out == ""


def test_missing_deck_fails(tmp_path):
    with pytest.raises(calibration.CalibrationError, match="cannot read"):
        calibration.deck(tmp_path / "inverter.sp")


# the bench itself at tt, one ngspice run of about 10 s, most of it loading the models

def test_bench_finds_the_lesson_switching_threshold():
    figures = calibration.run(RUNS)
    assert abs(figures["vm"].value - 0.837) <= 1e-3
