"""The race bench's post script on synthetic waveforms, without ngspice, and its ramp against the Liberty."""

import re
import shutil
import sys
import tomllib

import pytest

from conftest import ROOT, load_module, post_figures, post_refusal

sys.path.insert(0, str(ROOT))

from char.liberty_read import LibertyError, parse  # noqa: E402

CASES = ROOT / "tests" / "cases" / "race"


race = load_module("race_bench", ROOT / "benches" / "race" / "race.py")
synthetic = load_module("race_waves", CASES / "waves.py")

RaceError = race.RaceError
VDD = synthetic.VDD
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bosk.limits.toml").read_text())["spec"]}
ERROR_MAX = ROWS["race_tgms"]["max"]
CLOCK_MIN = ROWS["race_tgms_clock"]["min"]


def printed(argv, capsys):
    return post_figures(race.main, argv, capsys)


def run_waves(waves, tmp_path, capsys):
    path = tmp_path / "race.data"
    path.write_text(synthetic.text(waves))
    code, values, err = printed([str(path)], capsys)
    assert code == 0, err
    return values


def failure(argv, capsys):
    return post_refusal(race.main, argv, capsys)


# figures of a clean run

def test_nominal_case_file(capsys):
    code, values, _ = printed([str(CASES / "nominal.data")], capsys)
    assert code == 0
    assert values == {
        "clock_transition_ns": 2.508, "q_error_pct": 0.016, "q_error_rise_pct": 0.016, "q_error_fall_pct": 0.015,
        "launch_ns": 2.38, "kit_q_error_pct": 0.01, "kit_q_error_rise_pct": 0.005, "kit_q_error_fall_pct": 0.01,
        "kit_launch_ns": 2.38}


def test_waves_are_read_from_the_signoff_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "nominal.data", tmp_path / "race.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, values, _ = printed([], capsys)
    assert code == 0
    assert values["q_error_pct"] == 0.016


def test_no_folder_and_no_file_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR is not set" in failure([], capsys)


def test_launch_is_timed_from_the_foot_of_the_rising_ramp():
    waves = synthetic.waves(launch_at=14e-9)
    edges = race.clock_edges(waves, VDD)
    # Q1 ramps over 0.2 ns and is within a tenth of vdd of the new value after 90% of it
    assert race.launch_time(waves, "ours", 0, edges, VDD) == pytest.approx(14e-9 + 0.18e-9 - 11e-9)
    assert race.launch_time(waves, "kit", 1, edges, VDD) == pytest.approx(14e-9 + 0.18e-9 - 11e-9)


# launch

def test_run_without_launch_fails(capsys):
    assert "D of the first flip-flop does not hold the new value" in failure([str(CASES / "no_launch.data")], capsys)


def test_launch_measure_refuses_a_run_without_launch():
    waves = race.read_waves(CASES / "no_launch.data")
    edges = race.clock_edges(waves, VDD)
    for group in ("ours", "kit"):
        for old in (0, 1):
            with pytest.raises(RaceError, match="does not reach the new value before the falling clock edge"):
                race.launch_time(waves, group, old, edges, VDD)


@pytest.mark.parametrize("group", ["ours", "kit"])
@pytest.mark.parametrize("old", [0, 1])
def test_first_flip_flop_that_does_not_capture_fails(group, old, tmp_path, capsys):
    waves = synthetic.waves()
    waves[f"v(q1_{group}{old})"] = [VDD * old] * len(waves["time"])
    path = tmp_path / "race.data"
    path.write_text(synthetic.text(waves))
    err = failure([str(path)], capsys)
    assert f"{group} pair with old value {old}: the first Q does not reach the new value before the falling clock edge" in err


@pytest.mark.parametrize("launch_at, fails", [(24.5e-9, False), (25.2e-9, True)])
def test_launch_just_before_and_just_after_the_falling_edge_starts(launch_at, fails, tmp_path, capsys):
    waves = synthetic.waves(launch_at=launch_at)
    path = tmp_path / "race.data"
    path.write_text(synthetic.text(waves))
    code, values, err = printed([str(path)], capsys)
    if fails:
        assert code == 1 and values == {}
        assert "before the falling clock edge" in err
    else:
        assert code == 0
        assert values["launch_ns"] == pytest.approx(24.5 + 0.18 - 11, abs=1e-4)


def test_first_q_that_falls_back_before_the_falling_edge_fails(tmp_path, capsys):
    waves = synthetic.waves()
    times = waves["time"]
    waves["v(q1_ours1)"] = [0.0 if 13.4e-9 <= time < 24e-9 else VDD for time in times]
    path = tmp_path / "race.data"
    path.write_text(synthetic.text(waves))
    assert "the first Q does not reach the new value" in failure([str(path)], capsys)


@pytest.mark.parametrize("stage", ["q1", "q2"])
@pytest.mark.parametrize("level, fails", [(0.11, False), (0.13, True)])
def test_pair_not_loaded_with_the_old_value_fails(stage, level, fails):
    waves = synthetic.waves()
    name = f"v({stage}_kit0)"
    waves[name] = [level if time < 11.5e-9 else value for time, value in zip(waves["time"], waves[name])]
    if fails:
        with pytest.raises(RaceError, match=f"kit pair with old value 0: {stage} does not hold the old value"):
            race.figures(waves)
    else:
        race.figures(waves)


@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("short, fails", [(0.09, False), (0.11, True)])
def test_first_q_short_of_the_new_value_by_a_tenth_of_vdd(old, short, fails):
    waves = synthetic.waves()
    name = f"v(q1_ours{old})"
    new = VDD * (1 - old)
    settled = new - short * VDD * (1 - 2 * old)
    waves[name] = [settled if 14e-9 <= time else value for time, value in zip(waves["time"], waves[name])]
    if fails:
        with pytest.raises(RaceError, match="does not reach the new value"):
            race.figures(waves)
    else:
        race.figures(waves)


# excursion against the limit

@pytest.mark.parametrize("group, prefix", [("ours", ""), ("kit", "kit_")])
@pytest.mark.parametrize("offset, over", [(0.01, True), (-0.01, False), (0.00001, True)])
def test_excursion_just_over_and_just_under_the_limit(group, prefix, offset, over, tmp_path, capsys):
    waves = synthetic.waves(bumps={(group, 1, "fall"): ERROR_MAX + offset})
    values = run_waves(waves, tmp_path, capsys)
    assert (values[f"{prefix}q_error_pct"] > ERROR_MAX) == over
    assert values[f"{prefix}q_error_pct"] == pytest.approx(ERROR_MAX + offset, abs=1e-4)


# the worst of both edges and both old values

@pytest.mark.parametrize("group, prefix", [("ours", ""), ("kit", "kit_")])
@pytest.mark.parametrize("old", [0, 1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_worst_excursion_wherever_it_lies(group, prefix, old, edge, tmp_path, capsys):
    bumps = {(group, one, other): 1.0 + one + (other == "fall") * 0.5 for one in (0, 1) for other in ("rise", "fall")}
    bumps[(group, old, edge)] = 5.0
    values = run_waves(synthetic.waves(bumps=bumps), tmp_path, capsys)
    assert values[f"{prefix}q_error_pct"] == 5.0
    assert values[f"{prefix}q_error_{edge}_pct"] == 5.0
    other = "fall" if edge == "rise" else "rise"
    assert values[f"{prefix}q_error_{other}_pct"] == max(bumps[(group, one, other)] for one in (0, 1))


@pytest.mark.parametrize("larger", [0, 1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_unequal_old_values_in_both_orders(larger, edge):
    bumps = {("ours", one, side): 0.5 for one in (0, 1) for side in ("rise", "fall")}
    bumps[("ours", larger, edge)] = 3.0
    bumps[("ours", 1 - larger, edge)] = 2.0
    found = race.figures(synthetic.waves(bumps=bumps))
    assert found["q_error_pct"] == pytest.approx(3.0)
    assert found[f"q_error_{edge}_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("old", [0, 1])
def test_excursion_past_the_rail_counts(old):
    bumps = {("ours", old, "rise"): 4.0, ("ours", old, "fall"): 1.0}
    found = race.figures(synthetic.waves(bumps=bumps, signs={("ours", old, "rise"): -1}))
    assert found["q_error_pct"] == pytest.approx(4.0)


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_each_edge_has_its_own_window(edge, other):
    bumps = {("ours", old, side): 0.0 for old in (0, 1) for side in ("rise", "fall")}
    bumps[("ours", 0, edge)] = 2.0
    found = race.figures(synthetic.waves(bumps=bumps))
    assert found[f"q_error_{edge}_pct"] == pytest.approx(2.0)
    assert found[f"q_error_{other}_pct"] == 0.0


# clock transition

def test_clock_transition_of_a_rail_to_rail_ramp():
    # 20% to 80% of a linear ramp is 0.6 of its rail-to-rail time: 0.6 x 4.18 ns = 2.508 ns
    found = race.figures(synthetic.waves(rise=4.18e-9, fall=4.18e-9))
    assert found["clock_transition_ns"] == pytest.approx(2.508, abs=1e-9)


def test_ramp_given_as_twenty_to_eighty_percent_shows():
    found = race.figures(synthetic.waves(rise=4.18e-9 / 0.6, fall=4.18e-9 / 0.6))
    assert found["clock_transition_ns"] == pytest.approx(4.18, abs=1e-9)


@pytest.mark.parametrize("rise, fall", [(4.5e-9, 4.18e-9), (4.18e-9, 4.5e-9)])
def test_clock_transition_is_the_faster_edge(rise, fall):
    found = race.figures(synthetic.waves(rise=rise, fall=fall))
    assert found["clock_transition_ns"] == pytest.approx(2.508, abs=1e-9)


# 0.6 x 4.17897 ns is 2.507382 ns, which must not print as 2.5074
@pytest.mark.parametrize("ramp, shown", [(4.17897e-9, 2.5073), (4.179e-9, 2.5074), (4.18e-9, 2.508)])
def test_clock_transition_just_under_and_at_the_limit(ramp, shown, tmp_path, capsys):
    values = run_waves(synthetic.waves(rise=ramp, fall=ramp), tmp_path, capsys)
    assert values["clock_transition_ns"] == shown
    assert (values["clock_transition_ns"] >= CLOCK_MIN) == (shown >= 2.5074)


def test_deck_clock_meets_the_clock_row():
    deck = (ROOT / "benches" / "race" / "race.sp").read_text()
    ramp = float(re.search(r"(?m)^\.param .*\bramp=([\d.]+)n\b", deck)[1]) * 1e-9
    source = re.search(r"(?ms)^vclk clk 0 pwl\((.*?)\)", deck)[1].replace("\n+", " ")
    words = source.replace("{vdd}", str(VDD)).replace("{11e-9+ramp}", str(11e-9 + ramp)).replace("{25e-9+ramp}", str(25e-9 + ramp)).split()
    points = [(float(time.replace("n", "e-9")), float(level)) for time, level in zip(words[::2], words[1::2])]
    waves = synthetic.waves()
    waves["v(clk)"] = [synthetic.interpolate(points, time) for time in waves["time"]]
    found = race.figures(waves)
    assert found["clock_transition_ns"] == pytest.approx(0.6 * ramp * 1e9)
    assert race.rounded_down(found["clock_transition_ns"]) >= CLOCK_MIN


# set-up of the run

@pytest.mark.parametrize("share, fails", [(0.009, False), (0.011, True)])
def test_supply_that_moves_by_a_hundredth_of_vdd_fails(share, fails):
    waves = synthetic.waves()
    waves["v(vdd)"][100] = VDD * (1 - share)
    if fails:
        with pytest.raises(RaceError, match="not a constant positive level"):
            race.figures(waves)
    else:
        race.figures(waves)


def test_clock_that_does_not_end_low_fails():
    waves = synthetic.waves()
    waves["v(clk)"][-1] = 0.5
    with pytest.raises(RaceError, match="does not end low"):
        race.figures(waves)


# The falling edge passes 20% of vdd at 28.344 ns, so its tail must reach 30.852 ns.
@pytest.mark.parametrize("end, fails", [(30.6e-9, True), (31e-9, False)])
def test_run_that_stops_right_after_the_falling_edge_fails(end, fails):
    waves = synthetic.waves()
    keep = sum(time <= end for time in waves["time"])
    cut = {name: values[:keep] for name, values in waves.items()}
    if fails:
        with pytest.raises(RaceError, match="shorter than the edge itself"):
            race.figures(cut)
    else:
        race.figures(cut)


def test_clock_without_a_slow_period_fails():
    waves = synthetic.waves()
    waves["v(clk)"] = [0.0] * len(waves["time"])
    with pytest.raises(RaceError, match="no full rising and falling edge"):
        race.figures(waves)


# missing or garbled waveform file

@pytest.mark.parametrize("name, message", [
    ("absent.data", "cannot read"),
    ("empty.data", "holds no waveform"),
    ("header_only.data", "holds no waveform"),
    ("garbled_number.data", "line 101: '1.2O00000000e+00' is not a number"),
    ("short_row.data", "4 values for 13 columns"),
    ("time_backwards.data", "does not follow"),
    ("missing_column.data", "no column v(q2_kit1)"),
])
def test_missing_or_garbled_waveform_file_fails(name, message, capsys):
    assert message in failure([str(CASES / name)], capsys)


def test_value_that_is_not_finite_fails(tmp_path, capsys):
    lines = (CASES / "nominal.data").read_text().splitlines(keepends=True)
    words = lines[200].split()
    words[6] = "nan"
    path = tmp_path / "race.data"
    path.write_text("".join(lines[:200] + [" ".join(words) + "\n"] + lines[201:]))
    assert "'nan' is not a finite number" in failure([str(path)], capsys)


def test_header_without_time_fails(tmp_path, capsys):
    path = tmp_path / "race.data"
    path.write_text((CASES / "nominal.data").read_text().replace("time", "index", 1))
    assert "not a header" in failure([str(path)], capsys)


# The race bench's ramp against the flip-flop's Liberty

def largest_clock_index(text, cell, clock):
    """The largest clock transition that the cell's Liberty tables name: index_1 of its edge arcs and index_2 of
    its constraints against the clock."""
    found = []
    library = parse(text)
    for pin in library.one("cell", cell).find("pin"):
        for timing in pin.find("timing"):
            if timing.attributes.get("related_pin", "").strip('"') != clock:
                continue
            kind = timing.attributes.get("timing_type", "")
            which = "index_2" if kind.startswith(("setup", "hold")) else "index_1"
            for table in timing.groups:
                rows = table.complex.get(which)
                if rows:
                    found += [float(v) for v in rows[0][0].split(",")]
    if not found:
        raise LibertyError(f"{cell}: no table names a transition of {clock}")
    return max(found)


def deck_clock_transition_ns():
    deck = (ROOT / "benches" / "race" / "race.sp").read_text()
    return 0.6 * float(re.search(r"(?m)^\.param .*\bramp=([\d.]+)n\b", deck)[1])


@pytest.mark.parametrize("name", ["bosk_typ_1p20V_25C.lib", "bosk_slow_1p08V_125C.lib"])
def test_race_clock_is_no_faster_than_the_largest_clock_index(name):
    # The bench's ramp is slower than the index on purpose (2.5080 ns against 2.5074 ns), so this is no equality.
    largest = largest_clock_index((ROOT / "lib" / name).read_text(), "DFF_TGMS_X1", "CLK")
    assert largest == pytest.approx(2.5074)
    assert deck_clock_transition_ns() >= largest


def liberty_with_clock_index(values):
    return ("library (x) {\n cell (DFF_TGMS_X1) {\n  pin (Q) {\n   timing () {\n    related_pin : \"CLK\";\n"
            "    timing_type : rising_edge;\n    cell_rise (t) {\n"
            f"     index_1 (\"{values}\");\n     index_2 (\"0.001\");\n     values (\"1\");\n    }}\n   }}\n  }}\n }}\n}}\n")


def test_clock_index_just_past_the_bench_ramp_is_caught():
    ramp = deck_clock_transition_ns()
    assert largest_clock_index(liberty_with_clock_index(f"0.0186, {ramp - 1e-4:.4f}"), "DFF_TGMS_X1", "CLK") <= ramp
    assert largest_clock_index(liberty_with_clock_index(f"{ramp + 1e-4:.4f}, 0.0186"), "DFF_TGMS_X1", "CLK") > ramp


def test_clock_index_of_a_missing_cell_or_table_fails():
    with pytest.raises(LibertyError):
        largest_clock_index(liberty_with_clock_index("0.0186"), "nocell", "CLK")
    with pytest.raises(LibertyError, match="no table"):
        largest_clock_index(liberty_with_clock_index("0.0186"), "DFF_TGMS_X1", "GATE")


def test_garbled_line_after_a_blank_line_is_named_by_its_place_in_the_file(tmp_path, capsys):
    lines = (CASES / "garbled_number.data").read_text().splitlines(keepends=True)
    path = tmp_path / "blank.data"
    path.write_text("".join(lines[:50] + ["\n", "\n"] + lines[50:]))
    assert "line 103: '1.2O00000000e+00' is not a number" in failure([str(path)], capsys)
