"""The tdq bench: its post script on synthetic sweeps, and the bench itself through signoff at tt."""

import csv
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, load_module, post_figures, post_refusal, signoff_sim

CASES = ROOT / "tests" / "cases" / "tdq"
SCRIPT = ROOT / "benches" / "tdq" / "tdq.py"
DECK = ROOT / "benches" / "tdq" / "tdq.sp"
TABLE = ROOT / "lib" / "tdq_typ_1p20V_25C.csv"

bench = load_module("tdq_bench", SCRIPT)
synthetic = load_module("tdq_sweeps", CASES / "sweeps.py")

sweep = bench.sweep
VDD = synthetic.VDD
OURS = ("DLAT_C2MOS_X1", "DFF_TGMS_X1")
KIT = {"DLAT_C2MOS_X1": "sg13g2_dlhq_1", "DFF_TGMS_X1": "sg13g2_dfrbp_1"}
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "bosk.limits.toml").read_text())["spec"]}
FIGURES = [f"{cell}_{name}" for cell in OURS for name in (
    "rise_ps", "fall_ps", "kit_rise_ps", "kit_fall_ps", "pct", "setup_rise_ps", "setup_fall_ps",
    "fail_rise_ps", "fail_fall_ps", "kit_fail_rise_ps", "kit_fail_fall_ps")]


def printed(argv, capsys):
    return post_figures(bench.main, argv, capsys)


def write(points, tmp_path, count=None):
    path = tmp_path / "tdq.data"
    path.write_text(synthetic.text(points, count))
    return path


def run_table(table, tmp_path, capsys):
    code, values, err = printed([str(write(synthetic.sweep(table), tmp_path))], capsys)
    assert code == 0, err
    return values


def failure(argv, capsys):
    err = post_refusal(bench.main, argv, capsys)
    assert err.startswith("tdq bench failed: ")
    return err


def failure_of(points, tmp_path, capsys, count=None):
    return failure([str(write(points, tmp_path, count))], capsys)


def with_values(cell, edge, values):
    table = dict(synthetic.CLOCK_TO_Q)
    table[(cell, edge)] = tuple(values)
    return table


# figures of a clean sweep

def test_rows_are_read_as_the_bench_prints_them():
    assert ROWS["tdq_DLAT_C2MOS_X1"]["figure"] == "tdq.DLAT_C2MOS_X1_pct"
    assert ROWS["tdq_DFF_TGMS_X1"]["figure"] == "tdq.DFF_TGMS_X1_pct"
    assert ROWS["tdq_DLAT_C2MOS_X1"]["max"] == ROWS["tdq_DFF_TGMS_X1"]["max"] == 100


def test_nominal_case_file(capsys):
    code, values, err = printed([str(CASES / "nominal.data")], capsys)
    assert code == 0, err
    assert list(values) == FIGURES
    # Minima: DLAT_C2MOS_X1 rising 162.0 at 150 ps, sg13g2_dlhq_1 rising 238.0 at 130 ps, DFF_TGMS_X1 rising
    # 90 + 220.6 at 90 ps, sg13g2_dfrbp_1 rising 150 + 253.9 at 150 ps, and so on
    assert values == {
        "DLAT_C2MOS_X1_rise_ps": 162.0, "DLAT_C2MOS_X1_fall_ps": 205.6,
        "DLAT_C2MOS_X1_kit_rise_ps": 238.0, "DLAT_C2MOS_X1_kit_fall_ps": 210.3,
        "DLAT_C2MOS_X1_pct": 97.77,
        "DLAT_C2MOS_X1_setup_rise_ps": 116.3, "DLAT_C2MOS_X1_setup_fall_ps": 121.44,
        "DLAT_C2MOS_X1_fail_rise_ps": 90.0, "DLAT_C2MOS_X1_fail_fall_ps": 90.0,
        "DLAT_C2MOS_X1_kit_fail_rise_ps": 110.0, "DLAT_C2MOS_X1_kit_fail_fall_ps": 30.0,
        "DFF_TGMS_X1_rise_ps": 310.6, "DFF_TGMS_X1_fall_ps": 306.6,
        "DFF_TGMS_X1_kit_rise_ps": 403.9, "DFF_TGMS_X1_kit_fall_ps": 379.3,
        "DFF_TGMS_X1_pct": 80.84,
        "DFF_TGMS_X1_setup_rise_ps": 80.6, "DFF_TGMS_X1_setup_fall_ps": 63.43,
        "DFF_TGMS_X1_fail_rise_ps": 50.0, "DFF_TGMS_X1_fail_fall_ps": 30.0,
        "DFF_TGMS_X1_kit_fail_rise_ps": 110.0, "DFF_TGMS_X1_kit_fail_fall_ps": 110.0}


def test_sweep_is_read_from_the_signoff_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "nominal.data", tmp_path / "tdq.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, values, _ = printed([], capsys)
    assert code == 0
    assert values["DFF_TGMS_X1_pct"] == 80.84


def test_no_folder_and_no_file_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR is not set" in failure([], capsys)


def test_setup_is_the_definition_of_char_sweep():
    curves = bench.sweep_points(synthetic.sweep())
    found, _ = bench.figures(synthetic.sweep())
    # DFF_TGMS_X1, rising data: 10% over 209.9 ps is 230.89 ps, reached between 220.6 ps at 90 ps and 242.5 ps at 70 ps
    assert found["DFF_TGMS_X1_setup_rise_ps"] == pytest.approx(90 - 20 * (230.89 - 220.6) / (242.5 - 220.6), abs=1e-6)
    for cell, kind in (("DLAT_C2MOS_X1", sweep.LATCH), ("DFF_TGMS_X1", sweep.FLIP_FLOP)):
        for edge in ("rise", "fall"):
            assert found[f"{cell}_setup_{edge}_ps"] == pytest.approx(sweep.setup(curves[(cell, edge)], kind) * 1e12)


def test_offsets_and_clock_to_q_are_measured_on_the_waveforms():
    curves = bench.sweep_points(synthetic.sweep())
    for (cell, edge), values in synthetic.CLOCK_TO_Q.items():
        points = curves[(cell, edge)]
        assert [point.offset * 1e12 for point in points] == pytest.approx(list(synthetic.OFFSETS), abs=1e-6)
        for point, value in zip(points, values):
            if value is None:
                assert not point.captured
            else:
                assert point.clock_to_q * 1e12 == pytest.approx(value, abs=1e-6)


# the worse data edge decides, in both orders

@pytest.mark.parametrize("name, rise, fall", [("rise_worse.data", 120.0, 80.84), ("fall_worse.data", 76.91, 130.0)])
def test_worse_data_edge_case_files(name, rise, fall, capsys):
    code, values, err = printed([str(CASES / name)], capsys)
    assert code == 0, err
    ratios = {edge: 100 * values[f"DFF_TGMS_X1_{edge}_ps"] / values[f"DFF_TGMS_X1_kit_{edge}_ps"] for edge in ("rise", "fall")}
    assert ratios["rise"] == pytest.approx(rise, abs=0.01)
    assert ratios["fall"] == pytest.approx(fall, abs=0.01)
    assert values["DFF_TGMS_X1_pct"] == pytest.approx(max(rise, fall), abs=0.01)


@pytest.mark.parametrize("cell", OURS)
@pytest.mark.parametrize("rise, fall", [(1.10, 1.05), (1.05, 1.10), (0.90, 0.95), (0.95, 0.90)])
def test_larger_ratio_of_the_two_edges_in_both_orders(cell, rise, fall, tmp_path, capsys):
    found, _ = bench.figures(synthetic.sweep())
    table = None
    for edge, share in (("rise", rise), ("fall", fall)):
        factor = share * found[f"{cell}_kit_{edge}_ps"] / found[f"{cell}_{edge}_ps"]
        table = synthetic.scaled(cell, edge, factor, table)
    values = run_table(table, tmp_path, capsys)
    assert values[f"{cell}_pct"] == pytest.approx(100 * max(rise, fall), abs=0.01)
    for edge, share in (("rise", rise), ("fall", fall)):
        assert values[f"{cell}_{edge}_ps"] == pytest.approx(share * found[f"{cell}_kit_{edge}_ps"], abs=0.01)


@pytest.mark.parametrize("cell", OURS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, shown", [(1.0, 100.0), (1.00005, 100.01), (0.99995, 100.0)])
def test_ratio_at_and_just_past_the_limit(cell, edge, share, shown, tmp_path, capsys):
    found, _ = bench.figures(synthetic.sweep())
    factor = share * found[f"{cell}_kit_{edge}_ps"] / found[f"{cell}_{edge}_ps"]
    values = run_table(synthetic.scaled(cell, edge, factor), tmp_path, capsys)
    assert values[f"{cell}_pct"] == shown
    assert (values[f"{cell}_pct"] > ROWS[f"tdq_{cell}"]["max"]) == (share > 1)


@pytest.mark.parametrize("before, after", [(324.1 - 110, 312.5 - 70), (312.5 - 110, 324.1 - 70)])
def test_minimum_between_unequal_neighbours_in_both_orders(before, after, tmp_path, capsys):
    values = list(synthetic.CLOCK_TO_Q[("DFF_TGMS_X1", "rise")])
    values[synthetic.OFFSETS.index(110)] = before
    values[synthetic.OFFSETS.index(70)] = after
    found = run_table(with_values("DFF_TGMS_X1", "rise", values), tmp_path, capsys)
    assert found["DFF_TGMS_X1_rise_ps"] == 310.6


@pytest.mark.parametrize("cell", OURS + tuple(KIT.values()))
def test_minimum_at_the_longest_and_at_the_shortest_capturing_offset(cell, tmp_path, capsys):
    owner = cell if cell in OURS else next(ours for ours, kit in KIT.items() if kit == cell)
    prefix = f"{owner}_" if cell in OURS else f"{owner}_kit_"
    level = 200.0 if cell in synthetic.LATCHES else 500.0
    original = synthetic.CLOCK_TO_Q[(cell, "fall")]
    captured = [index for index, value in enumerate(original) if value is not None]
    for index in (captured[0], captured[-1]):
        values = [None if value is None else level - offset for offset, value in zip(synthetic.OFFSETS, original)]
        values[index] = level - 10 - synthetic.OFFSETS[index]
        found = run_table(with_values(cell, "fall", values), tmp_path, capsys)
        assert found[f"{prefix}fall_ps"] == pytest.approx(level - 10, abs=0.005)


# capture at the end of the window

@pytest.mark.parametrize("short, captured", [(0.099, True), (0.101, False)])
def test_q_short_of_the_new_value_by_a_tenth_of_vdd(short, captured, tmp_path):
    points = synthetic.sweep()
    offset, columns = points[synthetic.OFFSETS.index(70)]
    name = "v(q_dff_tgms_x1_rise)"
    columns[name] = [value if time < 1.7e-9 else VDD * (1 - short) for time, value in zip(columns["time"], columns[name])]
    path = write(points, tmp_path)
    curves = bench.sweep_points(bench.read_sweep(path))
    point = curves[("DFF_TGMS_X1", "rise")][synthetic.OFFSETS.index(70)]
    assert point.captured == captured


# sweeps that cannot give a figure

@pytest.mark.parametrize("name, message", [
    ("absent.data", "cannot read"),
    ("empty.data", "holds no sweep"),
    ("garbled_number.data", "line 3: '1.2O00000000e+00' is not a number"),
    ("short_row.data", "line 6: 4 values for 14 columns"),
    ("truncated.data", "does not end with 'end COUNT'"),
    ("count_mismatch.data", "holds 9 points where the deck wrote 10"),
    ("no_kit_latch.data", "no column v(q_sg13g2_dlhq_1_rise)"),
])
def test_missing_or_garbled_sweep_file_fails(name, message, capsys):
    assert message in failure([str(CASES / name)], capsys)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(word, tmp_path, capsys):
    lines = (CASES / "nominal.data").read_text().splitlines(keepends=True)
    words = lines[10].split()
    words[7] = word
    path = tmp_path / "tdq.data"
    path.write_text("".join(lines[:10] + [" ".join(words) + "\n"] + lines[11:]))
    assert f"line 11: '{word}' is not a finite number" in failure([str(path)], capsys)


def test_header_without_time_fails(tmp_path, capsys):
    path = tmp_path / "tdq.data"
    path.write_text((CASES / "nominal.data").read_text().replace("time", "index", 1))
    assert "not a header of distinct names starting with time" in failure([str(path)], capsys)


def test_time_that_goes_back_fails(tmp_path, capsys):
    lines = (CASES / "nominal.data").read_text().splitlines(keepends=True)
    lines[4], lines[5] = lines[5], lines[4]
    path = tmp_path / "tdq.data"
    path.write_text("".join(lines))
    assert "does not follow" in failure([str(path)], capsys)


def test_point_line_that_names_no_offset_fails(tmp_path, capsys):
    path = tmp_path / "tdq.data"
    path.write_text((CASES / "nominal.data").read_text().replace("point 200\n", "point\n"))
    assert "'point' is not 'point OFFSET'" in failure([str(path)], capsys)


def test_point_without_waveform_fails(tmp_path, capsys):
    path = tmp_path / "tdq.data"
    path.write_text((CASES / "nominal.data").read_text().replace("end 9\n", "point 20\nend 10\n"))
    assert "the point holds no waveform" in failure([str(path)], capsys)


def test_offset_given_twice_fails(tmp_path, capsys):
    points = synthetic.sweep()
    assert "the sweep holds offset 3e-11 s twice" in failure_of(points + points[-1:], tmp_path, capsys)


def test_offset_that_differs_from_the_named_one_fails(tmp_path, capsys):
    points = synthetic.sweep()
    points[3] = (131, points[3][1])
    assert "the point named 131 ps has an offset of 130.000 ps" in failure_of(points, tmp_path, capsys)


@pytest.mark.parametrize("cell", OURS + tuple(KIT.values()))
def test_copy_that_never_captures_fails(cell, tmp_path, capsys):
    table = with_values(cell, "rise", [None] * len(synthetic.OFFSETS))
    assert f"{cell}, rise data: Q fails at every offset" in failure_of(synthetic.sweep(table), tmp_path, capsys)


@pytest.mark.parametrize("cell", OURS + tuple(KIT.values()))
def test_copy_that_never_fails_shows_a_sweep_too_short(cell, tmp_path, capsys):
    values = [200.0 - offset if value is None else value for offset, value in
              zip(synthetic.OFFSETS, synthetic.CLOCK_TO_Q[(cell, "fall")])]
    err = failure_of(synthetic.sweep(with_values(cell, "fall", values)), tmp_path, capsys)
    assert f"{cell}, fall data: Q captures down to the shortest offset, 30.0 ps" in err


def test_failure_at_the_longest_offset_fails(tmp_path, capsys):
    values = list(synthetic.CLOCK_TO_Q[("sg13g2_dfrbp_1", "fall")])
    values[0] = None
    err = failure_of(synthetic.sweep(with_values("sg13g2_dfrbp_1", "fall", values)), tmp_path, capsys)
    assert "sg13g2_dfrbp_1, fall data: Q fails at the longest offset, 400.0 ps" in err


def test_capture_below_a_failure_fails(tmp_path, capsys):
    values = list(synthetic.CLOCK_TO_Q[("DLAT_C2MOS_X1", "rise")])
    values[synthetic.OFFSETS.index(50)] = 300.0
    err = failure_of(synthetic.sweep(with_values("DLAT_C2MOS_X1", "rise", values)), tmp_path, capsys)
    assert "DLAT_C2MOS_X1, rise data: Q captures at 50.0 ps, shorter than its failure at 90.0 ps" in err


@pytest.mark.parametrize("level, fails", [(0.11, False), (0.13, True)])
def test_q_that_does_not_hold_the_old_value_fails(level, fails, tmp_path, capsys):
    points = synthetic.sweep()
    columns = points[0][1]
    columns["v(q_sg13g2_dfrbp_1_rise)"] = [level if time < 0.9e-9 else value
                                          for time, value in zip(columns["time"], columns["v(q_sg13g2_dfrbp_1_rise)"])]
    path = write(points, tmp_path)
    code, values, err = printed([str(path)], capsys)
    assert code == int(fails)
    if fails:
        assert "sg13g2_dfrbp_1, rise data, offset 400.0 ps: Q does not hold the old value when the D edge starts" in err


def test_flip_flop_q_that_moves_before_the_clock_edge_fails(tmp_path, capsys):
    table = with_values("DFF_TGMS_X1", "fall", [-100.0] + list(synthetic.CLOCK_TO_Q[("DFF_TGMS_X1", "fall")][1:]))
    err = failure_of(synthetic.sweep(table), tmp_path, capsys)
    assert "DFF_TGMS_X1, fall data, offset 400.0 ps: Q leaves the old value before the clock edge" in err


def test_data_with_a_second_edge_fails(tmp_path, capsys):
    points = synthetic.sweep()
    columns = points[2][1]
    columns["v(d_fall)"] = [VDD if time > 2.0e-9 else value for time, value in zip(columns["time"], columns["v(d_fall)"])]
    assert "v(d_fall) does not make one falling edge" in failure_of(points, tmp_path, capsys)


@pytest.mark.parametrize("share, fails", [(0.009, False), (0.011, True)])
def test_supply_that_moves_by_a_hundredth_of_vdd_fails(share, fails, tmp_path, capsys):
    points = synthetic.sweep()
    points[1][1]["v(vdd)"][3] = VDD * (1 - share)
    code, _, err = printed([str(write(points, tmp_path))], capsys)
    assert code == int(fails)
    if fails:
        assert "the supply is not a constant positive level" in err


def test_failure_message_is_the_last_line_of_the_log(tmp_path):
    """signoff quotes the last line of a post script's log, which holds stdout and stderr together."""
    log = tmp_path / "post.log"
    with open(log, "w") as stream:
        done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "truncated.data")], stdout=stream,
                              stderr=subprocess.STDOUT, cwd=tmp_path)
    assert done.returncode == 1
    assert log.read_text().splitlines() == [
        f"tdq bench failed: {CASES / 'truncated.data'} does not end with 'end COUNT'; the deck stopped before the "
        "sweep was written out"]


# the table for the datasheet

def read_table(path):
    with open(path, newline="") as stream:
        return list(csv.reader(stream))


def test_table_is_written_at_tt_only(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "nominal.data", tmp_path / "tdq.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert printed([], capsys)[0] == 0
    assert not (tmp_path / "tdq.csv").exists()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert printed([], capsys)[0] == 0
    rows = read_table(tmp_path / "tdq.csv")
    assert rows[0] == ["cell", "data_edge", "offset_ps", "clock_to_q_ps", "captured"]
    assert len(rows) == 1 + 8 * len(synthetic.OFFSETS)
    assert rows[1] == ["DLAT_C2MOS_X1", "rise", "400.000", "-236.300", "1"]
    assert ["DFF_TGMS_X1", "rise", "50.000", "", "0"] in rows
    assert [row[:2] for row in rows[1::len(synthetic.OFFSETS)]] == [
        [cell, edge] for cell in ("DLAT_C2MOS_X1", "sg13g2_dlhq_1", "DFF_TGMS_X1", "sg13g2_dfrbp_1")
        for edge in ("rise", "fall")]


def test_failed_run_leaves_no_table(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "truncated.data", tmp_path / "tdq.data")
    (tmp_path / "tdq.csv").write_text("left by an earlier run\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    failure([], capsys)
    assert not (tmp_path / "tdq.csv").exists()


# the deck

def test_deck_edges_and_loads():
    deck = DECK.read_text()
    ramp = float(re.search(r"(?m)^\.param .*\bramp=([\d.]+)p\b", deck)[1])
    assert 0.6 * ramp == pytest.approx(18.6)
    instances = re.findall(r"(?m)^x\w+ .*$", deck)
    loads = dict(re.findall(r"(?m)^c\w+ (\S+) 0 (\S+)$", deck))
    q_nodes = [node for line in instances for node in line.split() if node.startswith("q_")]
    assert len(instances) == 8 and len(q_nodes) == 8
    assert loads == {node: "23.4f" for node in q_nodes}
    assert sorted(q_nodes) == sorted(bench.q_column(cell, edge)[2:-1] for pair in bench.PAIRS
                                     for cell in (pair.ours, pair.kit) for edge in bench.EDGES)


def test_deck_offsets_run_longest_first_with_five_ps_near_the_knees():
    offsets = [int(word) for word in re.search(r"(?m)^foreach off (.*)$", DECK.read_text())[1].split()]
    assert offsets[0] == 500
    steps = [a - b for a, b in zip(offsets, offsets[1:])]
    assert all(step > 0 for step in steps)
    assert all(step == 5 for a, step in zip(offsets, steps) if a <= 160)
    assert max(steps[3:]) == 10


# the bench itself

def simulate(out):
    return signoff_sim("tdq", out)


def table_rows(path):
    """{(cell, data edge, offset_ps): clock_to_q_ps or None} of a table, and its first line."""
    lines = path.read_text().splitlines()
    start = 1 if lines[0].startswith("#") else 0
    rows = list(csv.reader(lines[start:]))
    assert rows[0] == ["cell", "data_edge", "offset_ps", "clock_to_q_ps", "captured"]
    found = {}
    for cell, edge, offset, clock_to_q, captured in rows[1:]:
        assert captured in ("0", "1") and (captured == "1") == (clock_to_q != "")
        found[(cell, edge, float(offset))] = float(clock_to_q) if clock_to_q else None
    return found, lines[0]


def test_bench_at_tt_reproduces_the_committed_table(tmp_path):
    """A fresh run at tt against lib/tdq_typ_1p20V_25C.csv. Clock-to-Q must agree within 1% at every offset, and
    no lower than 0.01 ps where a latch's clock-to-Q passes zero, ten units of the table's last digit."""
    done, values = simulate(tmp_path)
    assert [name.lower() for name in FIGURES] == list(values), done.stdout + done.stderr
    run = tmp_path / "spec" / "tdq" / "tt"
    assert (run / "tdq.csv").is_file(), (run / "post.log").read_text()
    fresh, _ = table_rows(run / "tdq.csv")
    committed, first = table_rows(TABLE)
    assert first.startswith("# written by make views: signoff sim signoff/bosk.toml tdq --corner tt")
    assert sorted(fresh) == sorted(committed)
    for key, before in committed.items():
        after = fresh[key]
        assert (before is None) == (after is None), key
        if before is not None:
            assert abs(after - before) <= max(0.01 * abs(before), 0.01), (key, before, after)
