"""The clock-bar sweep reads the race_tgms row of each signoff run and refuses anything else."""

import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("clock_bar_sweep", ROOT / "benches" / "race" / "clock_bar_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def test_met_row_is_read():
    assert sweep.verdict("row race_tgms, met: 0.0071 % of vdd (at most 10) at tt\n") == ("met", 0.0071)


def test_missed_row_is_read():
    assert sweep.verdict("row race_tgms, missed: 100.0057 % of vdd (at most 10) at tt\n") == ("missed", 100.0057)


def test_refused_run_gives_the_bench_reason():
    text = ("race tt: the post of bench race exited with 1: race bench failed: ours pair with old value 0: "
            "the first Q does not reach the new value before the falling clock edge; see post.log\n")
    assert sweep.verdict(text) == ("refused", "ours pair with old value 0: the first Q does not reach the new value "
                                              "before the falling clock edge")


@pytest.mark.parametrize("text", ["", "row race_tgms_clock, met: 2.508 ns\n", "row race_tgms, met: nan % of vdd\n",
                                  "row race_tgms, met: 1 % of vdd\nrow race_tgms, met: 2 % of vdd\n"])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.verdict(text)


@pytest.mark.parametrize("text", ["0.3,1", "0.3,1,x", "w,1,1", ""])
def test_garbled_size_fails(text):
    with pytest.raises(sweep.SweepError):
        sweep.size(text)


def test_size_is_read():
    assert sweep.size("0.3,1.5,2") == (0.3, 1.5, 2)
