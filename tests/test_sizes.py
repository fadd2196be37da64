import pytest

from ecrl import sizes

ONE = "{ fingers = 1, width = 0.42 }"
ENTRY = '[ecrl_buf_1]\nlatch = {latch}\npull_x_n = %s\npull_x = %s\npull_down = "sky130_fd_pr__nfet_01v8"\n' % (ONE, ONE)


def entry(latch):
    return ENTRY.replace("{latch}", latch)


def table(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_committed_table_loads():
    assert sizes.of("ecrl_buf_1")["latch"].width > 0


def test_written_table_reads_back(tmp_path):
    entry = {"pull_down": "sky130_fd_pr__nfet_01v8", "latch": sizes.Fingers(2, 0.43),
             "pull_x_n": sizes.Fingers(1, 0.52), "pull_x": sizes.Fingers(1, 0.52)}
    text = sizes.text({"ecrl_buf_2": entry})
    assert text.startswith(sizes.MARK + "\n")
    assert sizes.of("ecrl_buf_2", table(tmp_path, text)) == entry
    assert entry["latch"].total == pytest.approx(0.86)


def test_width_just_above_zero_passes_and_zero_fails(tmp_path):
    low = "{ fingers = 1, width = 0.005 }"
    assert sizes.of("ecrl_buf_1", table(tmp_path, entry(low)))["latch"].width == 0.005
    with pytest.raises(sizes.SizeError, match="positive"):
        sizes.load(table(tmp_path, entry("{ fingers = 1, width = 0 }")))


@pytest.mark.parametrize("latch", ['{ fingers = 1, width = "0.42" }', "{ fingers = 1, width = true }",
                                   "{ fingers = 1, width = -0.42 }", "{ fingers = 0, width = 0.42 }",
                                   "{ fingers = 1.5, width = 0.42 }"])
def test_width_or_count_that_is_no_positive_number_fails(tmp_path, latch):
    with pytest.raises(sizes.SizeError, match="positive"):
        sizes.load(table(tmp_path, entry(latch)))


@pytest.mark.parametrize("latch", ["0.42", "{ width = 0.42 }", "{ fingers = 1, width = 0.42, m = 1 }"])
def test_device_not_given_as_fingers_fails(tmp_path, latch):
    with pytest.raises(sizes.SizeError, match="fingers = N"):
        sizes.load(table(tmp_path, entry(latch)))


def test_missing_or_unknown_key_fails(tmp_path):
    text = entry(ONE).replace("pull_x = %s\n" % ONE, "")
    with pytest.raises(sizes.SizeError, match="no pull_x"):
        sizes.load(table(tmp_path, text))
    with pytest.raises(sizes.SizeError, match="unknown keys drive"):
        sizes.load(table(tmp_path, entry(ONE) + "drive = 1\n"))


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(sizes.SizeError):
        sizes.load(tmp_path / "absent.toml")
    with pytest.raises(sizes.SizeError):
        sizes.load(table(tmp_path, "[ecrl_buf_1\nlatch ="))


def test_cell_without_widths_fails(tmp_path):
    with pytest.raises(sizes.SizeError, match="no widths for ecrl_and2_1"):
        sizes.of("ecrl_and2_1", table(tmp_path, entry(ONE)))
