import shutil
from pathlib import Path

import pytest

from ecrl import tap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LAYOUT = CASES / "tap_layout.mag"
TECH = CASES / "tap_kit.tech"
DECK = CASES / "tap_deck.sp"

# a second n tap contact 0.18 um below the VPWR via, so the strip is 0.18 / 0.17 squares
SECOND = "rect 0 600 34 634\n"


def edited(tmp_path, old, new, name="layout.mag"):
    text = LAYOUT.read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return tap.load(path)


def deck(tmp_path, area=1.25, perimeter=5.5):
    path = tmp_path / "run.sp"
    path.write_text(f"* tap\n.param well_area={area!r} well_perimeter={perimeter!r}\n.end\n")
    return path


# hand figures: contacts in parallel, one mcon, then li1 squares at the sheet resistance
def test_case_layout_gives_the_hand_tie_resistances():
    found = tap.measure(tap.load(LAYOUT), tap.kit(TECH), DECK)
    assert found["ecrl_tap_well_tie_ohm"] == pytest.approx(300 + 20 + 4 * 20)
    assert found["ecrl_tap_substrate_tie_ohm"] == pytest.approx(900 + 20 + 3 * 20)
    assert found["ecrl_tap_well_tie_typical_ohm"] == pytest.approx(200 + 10 + 4 * 10)
    assert found["ecrl_tap_substrate_tie_typical_ohm"] == pytest.approx(600 + 10 + 3 * 10)


@pytest.mark.parametrize("old, new", [
    ("rect 0 500 34 534\n", "rect 0 500 34 534\n" + SECOND),
    ("rect 0 500 34 534\n", SECOND + "rect 0 500 34 534\n"),
])
def test_second_contact_halves_the_contact_and_shortens_the_strip_in_either_order(tmp_path, old, new):
    layout = edited(tmp_path, old, new)
    high = tap.kit(TECH)["high"]
    assert tap.tie(layout, high, "nsubdiffcont", "VPWR") == pytest.approx(300 / 2 + 20 + 0.18 / 0.17 * 20)


def test_well_union_counts_an_overlap_once():
    area, perimeter = tap.union(tap.load(LAYOUT).shapes["nwell"])
    assert (area, perimeter) == pytest.approx((1.25, 5.5))
    assert tap.union(list(reversed(tap.load(LAYOUT).shapes["nwell"]))) == pytest.approx((1.25, 5.5))


@pytest.mark.parametrize("area, perimeter, passes", [
    (1.25 * 1.0099, 5.5, True), (1.25 * 1.0101, 5.5, False),
    (1.25 * 0.9901, 5.5, True), (1.25 * 0.9899, 5.5, False),
    (1.25, 5.5 * 1.0101, False), (1.25, 5.5 * 0.9899, False),
])
def test_deck_well_just_inside_and_outside_one_percent(tmp_path, area, perimeter, passes):
    layout, kits = tap.load(LAYOUT), tap.kit(TECH)
    if passes:
        tap.measure(layout, kits, deck(tmp_path, area, perimeter))
    else:
        with pytest.raises(tap.TapError, match="the layout draws"):
            tap.measure(layout, kits, deck(tmp_path, area, perimeter))


def test_committed_tap_matches_its_bench():
    found = tap.measure(tap.load(ROOT / "mag" / "ecrl_tap.mag"), tap.kit(TECH), ROOT / "benches" / "tap.sp")
    assert found["ecrl_tap_well_area_um2"] == pytest.approx(0.86 * 1.92)


@pytest.mark.parametrize("old, new, message", [
    ("<< nsubdiffcont >>\nrect 0 500 34 534\n", "", "no nsubdiffcont"),
    ("rect 0 670 34 704\n", "", "no mcon joins li1 to the VPWR rail"),
    ("rect 0 500 34 704\n", "rect 0 500 34 600\nrect 0 620 34 704\n", "li1 joins no nsubdiffcont"),
    ("0 0 0 VPWR", "0 0 0 VDD", "no metal1 label VPWR"),
])
def test_a_broken_tie_fails(tmp_path, old, new, message):
    layout = edited(tmp_path, old, new)
    with pytest.raises(tap.TapError, match=message):
        tap.tie(layout, tap.kit(TECH)["high"], "nsubdiffcont", "VPWR")


@pytest.mark.parametrize("old, new, message", [
    ("rect 0 119 34 153", "rect 0 119 34 1S3", "cannot read the rectangle"),
    ("rect 0 119 34 153", "rect 0 153 34 119", "empty rectangle"),
    ("magscale 1 2\n", "", "no magscale"),
])
def test_garbled_layout_fails(tmp_path, old, new, message):
    with pytest.raises(tap.TapError, match=message):
        edited(tmp_path, old, new)


@pytest.mark.parametrize("old, new, message", [
    ("  resist (allli)/locali 20000\n", "", "no li1 sheet resistance for the variant 'hrhc'"),
    ("contact nsc 300000", "contact nsc 3OOOOO", "cannot read"),
])
def test_garbled_kit_figures_fail(tmp_path, old, new, message):
    path = tmp_path / "kit.tech"
    path.write_text(TECH.read_text().replace(old, new))
    with pytest.raises(tap.TapError, match=message):
        tap.kit(path)


def test_missing_files_fail(tmp_path):
    for reader in (tap.load, tap.kit, tap.parameters):
        with pytest.raises(tap.TapError, match="cannot read"):
            reader(tmp_path / "absent")
    with pytest.raises(tap.TapError, match="sets no well_perimeter"):
        path = tmp_path / "run.sp"
        path.write_text("* tap\n.param well_area=1.25\n.end\n")
        tap.measure(tap.load(LAYOUT), tap.kit(TECH), path)


def test_post_prints_the_figures_and_fails_without_a_deck(tmp_path, monkeypatch, capsys):
    technology = tmp_path / "pdk" / tap.TECH
    technology.parent.mkdir(parents=True)
    shutil.copy(TECH, technology)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(DECK, run / "run.sp")

    assert tap.main(["--folder", str(run), "--layout", str(LAYOUT)]) == 0
    assert "ecrl_tap_well_tie_ohm = 400\n" in capsys.readouterr().out
    (run / "run.sp").unlink()
    assert tap.main(["--folder", str(run), "--layout", str(LAYOUT)]) == 1
    assert "cannot read" in capsys.readouterr().err
