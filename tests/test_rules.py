import copy
import tomllib

import pytest

from ecrl import rules


@pytest.fixture
def table():
    return tomllib.loads(rules.RULES.read_text())


def test_committed_table_loads():
    loaded = rules.load()
    assert loaded.site_width == 0.48
    assert loaded.row_height == 3.33
    assert loaded.columns(2.4) == [0.24, 0.72, 1.2, 1.68, 2.16]
    assert loaded.rows()[0] == 0.185 and loaded.rows()[-1] == 3.145


def test_missing_file_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[site\nname = ")
    with pytest.raises(rules.RuleError):
        rules.load(path)


def test_missing_section_and_key_fail(table):
    without_section = copy.deepcopy(table)
    del without_section["nwell"]
    with pytest.raises(rules.RuleError, match=r"no \[nwell\]"):
        rules.check(without_section)
    without_key = copy.deepcopy(table)
    del without_key["site"]["height"]
    with pytest.raises(rules.RuleError, match="site.height"):
        rules.check(without_key)
    without_basis = copy.deepcopy(table)
    without_basis["tracks"]["basis"] = " "
    with pytest.raises(rules.RuleError, match="basis"):
        rules.check(without_basis)


def test_text_where_a_number_belongs_fails(table):
    table["tracks"]["met1"]["y_pitch"] = "0.37"
    with pytest.raises(rules.RuleError, match="number"):
        rules.check(table)


def test_diffusion_just_past_its_implant_band_fails(table):
    table["diffusion"]["lower"][1] = table["implant"]["lower"][1]
    rules.check(copy.deepcopy(table))
    table["diffusion"]["lower"][1] = table["implant"]["lower"][1] + 0.005
    with pytest.raises(rules.RuleError, match="diffusion.lower"):
        rules.check(table)


def test_bands_in_either_order(table):
    table["implant"]["lower"] = [1.25, 0.19]
    with pytest.raises(rules.RuleError, match="rise"):
        rules.check(table)


def test_overlapping_implant_bands_fail(table):
    table["implant"]["upper"][0] = table["implant"]["lower"][1]
    with pytest.raises(rules.RuleError, match="overlap"):
        rules.check(table)


def test_nwell_edge_must_lie_between_the_diffusions(table):
    table["nwell"]["bottom"] = table["diffusion"]["upper"][0]
    with pytest.raises(rules.RuleError, match="nwell"):
        rules.check(table)


def test_bands_are_the_diffusion_heights():
    table = rules.load()
    assert table.band("nfet") == pytest.approx(0.81)
    assert table.band("pfet") == pytest.approx(0.63)


@pytest.mark.parametrize("width, passes", [(0.149, False), (0.15, True), (0.20, True), (0.201, False)])
def test_pc_rule_met1_width_bounds(table, width, passes):
    changed = copy.deepcopy(table)
    changed["pc_rule"]["width"]["met1"] = width
    if passes:
        rules.check(changed)
    else:
        with pytest.raises(rules.RuleError, match="pc_rule.width.met1"):
            rules.check(changed)


def test_pc_rule_of_unknown_layer_fails(table):
    changed = copy.deepcopy(table)
    changed["pc_rule"]["width"]["met9"] = 0.5
    with pytest.raises(rules.RuleError, match="met9"):
        rules.check(changed)


def test_tap_distance_must_be_positive(table):
    changed = copy.deepcopy(table)
    changed["tap"]["distance"] = 0
    with pytest.raises(rules.RuleError, match="tap.distance"):
        rules.check(changed)


def test_flow_settings_come_from_the_table():
    text = rules.tcl(rules.load())
    assert text.splitlines()[0].startswith("# written by ecrl/rules.py")
    assert "set tap_distance 14.0" in text
    assert "set pc_widths {met1 0.17 met2 0.28 met3 0.4 met4 0.4}" in text
    assert "make_tracks met1 -x_offset 0.185 -x_pitch 0.37 -y_offset 0.185 -y_pitch 0.37" in text
