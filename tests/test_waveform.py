from pathlib import Path

import pytest

from ecrl import waveform

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9


@pytest.fixture
def ramp():
    """PC as a 1 ns trapezoid to 1.8 V, X from 0.2 V up to 1.6 V and down to 0.4 V, 1 uA drawn"""
    return waveform.read(CASES / "waveform_ramp.txt")


# reading wrdata files

def test_file_is_read_by_lower_case_vector_name(ramp):
    assert ramp.time == pytest.approx([0, 1 * NS, 2 * NS, 3 * NS, 4 * NS])
    assert ramp["V(X)"] == [0.2, 0.2, 1.6, 1.6, 0.4]
    assert ramp["i(vpc)"] == [-1e-6] * 5


@pytest.mark.parametrize("name, message", [
    ("short_row", "line 5 holds 3 values, not 4"),
    ("not_number", "line 4 reads '1.6V'"),
    ("backwards", "runs backwards at 1.5e-09 s"),
    ("repeated", "repeats a vector name"),
    ("absent", "cannot read"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(CASES / f"waveform_{name}.txt")


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" time v(x)\n 0 0.1\n", "fewer than two samples"),
    (" v(pc) v(x)\n 0 0.1\n 1 0.2\n", "no time column"),
    (" time v(x)\n 0 0.1\n 1e-9 nan\n", "line 3 reads 'nan'"),
    (" time v(x)\n 0 0.1\n 1e-9 inf\n", "line 3 reads 'inf'"),
])
def test_degenerate_file_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read(path)


def test_missing_vector_fails(ramp):
    with pytest.raises(waveform.WaveformError, match="no vector v\\(xn\\)"):
        ramp["v(xn)"]


# windows

def test_window_ending_at_the_data_passes_and_just_past_it_fails(ramp):
    ramp.span(0, 4 * NS)
    with pytest.raises(waveform.WaveformError, match="lies outside"):
        ramp.span(0, 4.001 * NS)
    with pytest.raises(waveform.WaveformError, match="lies outside"):
        ramp.span(-0.001 * NS, 4 * NS)


def test_reversed_window_fails(ramp):
    with pytest.raises(waveform.WaveformError, match="is reversed"):
        ramp.span(2 * NS, 1 * NS)


@pytest.mark.parametrize("method, arguments", [
    ("at", ("v(x)", 4.001 * NS)),
    ("crossing", ("v(x)", 0.9, True, 0, 4.001 * NS)),
    ("extreme", ("v(x)", 0, 4.001 * NS)),
    ("integral", ("v(x)", 0, 4.001 * NS)),
    ("deviation", ("v(x)", "v(pc)", 0, 4.001 * NS)),
])
def test_every_measure_fails_past_the_data(ramp, method, arguments):
    with pytest.raises(waveform.WaveformError, match="lies outside"):
        getattr(ramp, method)(*arguments)


# hand-computed values, crossings and extremes on straight lines

def test_values_between_samples_are_interpolated(ramp):
    assert ramp.at("v(pc)", 0.5 * NS) == pytest.approx(0.9)
    assert ramp.at("v(x)", 1.5 * NS) == pytest.approx(0.9)
    assert ramp.at("v(x)", 4 * NS) == 0.4
    assert ramp.at("v(x)", 0) == 0.2


def test_crossings_in_each_sense(ramp):
    assert ramp.crossing("v(x)", 0.9, True, 0, 4 * NS) == pytest.approx(1.5 * NS)
    assert ramp.crossing("v(x)", 1.0, False, 0, 4 * NS) == pytest.approx(3.5 * NS)
    assert ramp.crossing("v(pc)", 1.35, False, 0, 4 * NS) == pytest.approx(2.25 * NS)


def test_crossing_at_the_peak_is_found_and_just_above_it_is_not(ramp):
    assert ramp.crossing("v(x)", 1.6, True, 0, 4 * NS) == pytest.approx(2 * NS)
    assert ramp.crossing("v(x)", 1.601, True, 0, 4 * NS) is None


def test_crossing_outside_the_window_is_not_found(ramp):
    assert ramp.crossing("v(x)", 0.9, True, 1.6 * NS, 4 * NS) is None
    assert ramp.crossing("v(x)", 0.9, True, 0, 1.4 * NS) is None
    assert ramp.crossing("v(x)", 0.9, True, 1.4 * NS, 1.6 * NS) == pytest.approx(1.5 * NS)


def test_extremes_include_the_window_ends(ramp):
    assert ramp.extreme("v(x)", 0.5 * NS, 3.5 * NS) == 1.6
    assert ramp.extreme("v(x)", 0.5 * NS, 3.5 * NS, highest=False) == 0.2
    assert ramp.extreme("v(x)", 2.5 * NS, 3.75 * NS, highest=False) == pytest.approx(0.7)
    assert ramp.extreme("v(x)", 1.25 * NS, 1.75 * NS) == pytest.approx(1.25)


# integrals

def test_integral_of_the_trapezoid(ramp):
    assert ramp.integral("v(pc)", 0, 4 * NS) == pytest.approx(3.6 * NS)
    assert ramp.integral("v(pc)", 0.5 * NS, 3.5 * NS) == pytest.approx(3.375 * NS)


def test_power_integral_scales_by_the_second_vector(ramp):
    # 1 uA drawn throughout, so the energy is the trapezoid's area times 1 uA
    assert ramp.integral("v(pc)", 0, 4 * NS, scale="i(vpc)") == pytest.approx(-3.6e-15)
    assert ramp.integral("v(pc)", 0.5 * NS, 3.5 * NS, scale="i(vpc)") == pytest.approx(-3.375e-15)


def test_integral_of_an_empty_window_is_zero(ramp):
    assert ramp.integral("v(pc)", 1.5 * NS, 1.5 * NS) == 0.0


# deviation between two vectors

def test_deviation_is_the_largest_difference_either_way(ramp):
    assert ramp.deviation("v(pc)", "v(x)", 0, 4 * NS) == pytest.approx(1.6)
    assert ramp.deviation("v(x)", "v(pc)", 0, 4 * NS) == pytest.approx(1.6)


@pytest.mark.parametrize("start, end, worst", [
    (1.5 * NS, 2.5 * NS, 0.9),
    (2.5 * NS, 2.9 * NS, 1.42),
])
def test_deviation_counts_the_window_ends(ramp, start, end, worst):
    # the largest difference lies at the first end in one window and at the last in the other
    assert ramp.deviation("v(x)", "v(pc)", start, end) == pytest.approx(worst)


def test_trace_of_made_up_columns():
    trace = waveform.Trace({"time": [0.0, 1.0, 1.0, 2.0], "v(a)": [0.0, 1.0, 0.0, 1.0]})
    assert trace.integral("v(a)", 0.0, 2.0) == pytest.approx(1.0)
    with pytest.raises(waveform.WaveformError, match="runs backwards"):
        waveform.Trace({"time": [0.0, 1.0, 0.999], "v(a)": [0.0, 1.0, 2.0]})
