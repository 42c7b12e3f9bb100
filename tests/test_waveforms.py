"""The readers and measures that the bench post scripts share."""

from pathlib import Path

import pytest

from conftest import ROOT, load_module

waveforms = load_module("waveforms", ROOT / "benches" / "waveforms.py")
WaveformError = waveforms.WaveformError


# input files

def test_named_file_is_taken_before_the_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert waveforms.input_path("given.data", "bench.data", "sweep") == Path("given.data")
    assert waveforms.input_path(None, "bench.data", "sweep") == tmp_path / "bench.data"


def test_no_file_and_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(WaveformError, match="^no sweep file given and SIGNOFF_DIR is not set$"):
        waveforms.input_path(None, "bench.data", "sweep")


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveforms.read_text(tmp_path / "absent.data")
    (tmp_path / "latin.data").write_bytes(b"time \xe9\n")
    with pytest.raises(WaveformError, match="cannot read"):
        waveforms.read_text(tmp_path / "latin.data")


@pytest.mark.parametrize("word, message", [("1.2O", "is not a number"), ("nan", "is not a finite number"),
                                           ("inf", "is not a finite number"), ("-inf", "is not a finite number")])
def test_word_that_is_not_a_finite_number_fails(word, message):
    with pytest.raises(WaveformError, match=f"^here: '{word}' {message}$"):
        waveforms.number(word, "here")


# wrdata blocks

@pytest.mark.parametrize("names, header", [(["time", "v(a)"], True), (["time"], True), ([], False),
                                           (["v(a)", "time"], False), (["time", "v(a)", "v(a)"], False)])
def test_header_names_distinct_columns_time_first(names, header):
    assert waveforms.is_header(names) == header


def test_rows_are_read_into_columns():
    rows = [(2, " 0 1.2"), (3, " 1e-9 1.1"), (5, " 2e-9 1.0")]
    waves = waveforms.read_rows("w.data", ["time", "v(a)"], rows)
    assert waves == {"time": [0.0, 1e-9, 2e-9], "v(a)": [1.2, 1.1, 1.0]}
    waveforms.check_times("w.data", rows, waves["time"])


@pytest.mark.parametrize("rows, message", [
    ([(2, "0 1.2"), (3, "1e-9")], "^w.data line 3: 1 values for 2 columns$"),
    ([(2, "0 1.2"), (4, "1e-9 1.2 0")], "^w.data line 4: 3 values for 2 columns$"),
    ([(2, "0 1.2"), (7, "1e-9 x")], "^w.data line 7: 'x' is not a number$"),
])
def test_garbled_row_fails_with_its_line(rows, message):
    with pytest.raises(WaveformError, match=message):
        waveforms.read_rows("w.data", ["time", "v(a)"], rows)


@pytest.mark.parametrize("second", [1e-9, 0.99e-9])
def test_time_that_does_not_rise_fails_with_its_line(second):
    rows = [(2, ""), (3, ""), (9, "")]
    with pytest.raises(WaveformError, match=f"^w.data line 9: time {second:g} does not follow 1e-09$"):
        waveforms.check_times("w.data", rows, [0.0, 1e-9, second])


# measures

def test_missing_column_fails_in_the_words_of_its_holder():
    with pytest.raises(WaveformError, match=r"^the waveforms hold no column v\(b\)$"):
        waveforms.column({"v(a)": [0.0]}, "v(b)")
    with pytest.raises(WaveformError, match=r"^the sweep holds no column v\(b\)$"):
        waveforms.column({"v(a)": [0.0]}, "v(b)", "the sweep holds")


def test_value_is_interpolated_between_samples():
    times, values = [0.0, 1e-9, 3e-9], [0.0, 1.0, 0.0]
    assert waveforms.value_at(times, values, 0.0) == 0.0
    assert waveforms.value_at(times, values, 2e-9) == pytest.approx(0.5)
    assert waveforms.value_at(times, values, 3e-9) == 0.0


@pytest.mark.parametrize("time", [-1e-15, 3e-9 + 1e-15])
def test_value_just_outside_the_samples_fails(time):
    with pytest.raises(WaveformError, match="lies outside the waveform$"):
        waveforms.value_at([0.0, 1e-9, 3e-9], [0.0, 1.0, 0.0], time, "the waveform")


def test_crossings_in_each_direction():
    times, values = [0.0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 1.0, 0.0, 1.0, 1.0]
    assert waveforms.crossings(times, values, 0.5, True) == pytest.approx([0.5e-9, 2.5e-9])
    assert waveforms.crossings(times, values, 0.5, False) == pytest.approx([1.5e-9])
    assert waveforms.crossings(times, values, 1.5, True) == []


@pytest.mark.parametrize("levels, fails", [([1.2, 1.2 * 0.991, 1.2], False), ([1.2, 1.2 * 0.989, 1.2], True),
                                           ([1.2, 1.2, 1.2 * 1.011], True), ([1.2 * 1.011, 1.2], True),
                                           ([0.0, 0.0], True), ([-1.2, -1.2], True)])
def test_supply_must_hold_one_positive_level_within_a_hundredth(levels, fails):
    if fails:
        with pytest.raises(WaveformError, match="the supply is not a constant positive level"):
            waveforms.supply(levels)
    else:
        assert waveforms.supply(levels) == levels[0]


# figures

@pytest.mark.parametrize("value, places, shown", [(1.0, 2, 1.0), (1.00001, 2, 1.01), (1.0000000001, 2, 1.0),
                                                  (-0.0049, 2, 0.0), (2.50740001, 4, 2.5075), (0.0, 4, 0.0)])
def test_rounded_up(value, places, shown):
    assert waveforms.rounded_up(value, places) == shown
    assert str(waveforms.rounded_up(value, places)) != "-0.0"
