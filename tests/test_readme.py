import pytest

from ecrl import readme, rules


def test_committed_readme_holds_the_rule_table():
    text = readme.README.read_text()
    assert readme.splice(text, readme.table(rules.load())) == text


def test_table_follows_a_changed_rule():
    table = rules.load()
    table["nwell"]["bottom"] = 1.65
    assert "from y = 1.65 um" in readme.table(table)


@pytest.mark.parametrize("text", [
    "no markers",
    readme.BEGIN + "\n" + readme.END + "\n" + readme.BEGIN,
    readme.BEGIN + " and no end",
])
def test_missing_or_doubled_markers_fail(text):
    with pytest.raises(readme.ReadmeError):
        readme.splice(text, "table")
