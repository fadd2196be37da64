import pytest

from ecrl import lef, rules


def test_site_matches_the_rule_table():
    text = lef.site(rules.load())
    assert text.splitlines()[0].startswith(lef.FIRST_LINE)
    assert "SITE ecrl_site" in text
    assert "SIZE 0.480 BY 3.330 ;" in text
    assert "SYMMETRY Y ;" in text


def test_stamp_adds_one_line(tmp_path):
    path = tmp_path / "ecrl_buf_1.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    lef.stamp(path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith(lef.FIRST_LINE) and lines[1] == "VERSION 5.7 ;"


def test_stamp_twice_fails(tmp_path):
    path = tmp_path / "ecrl_buf_1.lef"
    path.write_text("VERSION 5.7 ;\n")
    lef.stamp(path)
    with pytest.raises(lef.LefError):
        lef.stamp(path)


def test_stamp_on_missing_file_fails(tmp_path):
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.stamp(tmp_path / "absent.lef")


def test_stamp_drops_the_obsolete_statement(tmp_path):
    path = tmp_path / "ecrl_buf_1.lef"
    path.write_text("VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\nEND LIBRARY\n")
    lef.stamp(path)
    lines = path.read_text().splitlines()
    assert lines[1:] == ["VERSION 5.7 ;", "  DIVIDERCHAR \"/\" ;", "END LIBRARY"]
