import pytest

from ecrl import sizes

ENTRY = '[ecrl_buf_1]\nlatch = {latch}\npull_x_n = 0.42\npull_x = 0.42\npull_down = "sky130_fd_pr__nfet_01v8"\n'


def table(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_committed_table_loads():
    assert sizes.of("ecrl_buf_1")["latch"] == 0.42


def test_width_just_above_zero_passes_and_zero_fails(tmp_path):
    assert sizes.of("ecrl_buf_1", table(tmp_path, ENTRY.format(latch=0.005)))["latch"] == 0.005
    with pytest.raises(sizes.SizeError, match="positive"):
        sizes.load(table(tmp_path, ENTRY.format(latch=0)))


@pytest.mark.parametrize("latch", ['"0.42"', "true", "-0.42"])
def test_width_that_is_no_positive_number_fails(tmp_path, latch):
    with pytest.raises(sizes.SizeError, match="positive"):
        sizes.load(table(tmp_path, ENTRY.format(latch=latch)))


def test_missing_key_fails(tmp_path):
    text = ENTRY.format(latch=0.42).replace("pull_x = 0.42\n", "")
    with pytest.raises(sizes.SizeError, match="no pull_x"):
        sizes.load(table(tmp_path, text))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(sizes.SizeError):
        sizes.load(tmp_path / "absent.toml")
    with pytest.raises(sizes.SizeError):
        sizes.load(table(tmp_path, "[ecrl_buf_1\nlatch ="))


def test_cell_without_widths_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="no widths for ecrl_and2_1"):
        sizes.of("ecrl_and2_1", table(tmp_path, ENTRY.format(latch=0.42)))
