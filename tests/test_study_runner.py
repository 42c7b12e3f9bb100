"""The second-review study runner on hand-written ngspice logs, without ngspice."""

import importlib.util
import stat

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "study"

spec = importlib.util.spec_from_file_location("study_run", ROOT / "benches" / "study" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

StudyError = run.StudyError
VDD = run.VDD
OFFSETS = (400, 300, 200, 160, 150, 145, 140, 135, 130, 127, 125, 122, 120, 115, 110, 105, 102, 100, 98, 96, 94)


def render(blocks):
    lines = ["", "Note: No compatibility mode selected!", "",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", ""]
    for marker, values in blocks.items():
        if marker:
            lines.append(marker)
        for name, value in values.items():
            if value is None:
                lines += [f" meas tran {name} find v(x) at=1n failed!", ""]
            elif name.startswith(("i(", "v(")):
                lines.append(f"{name} = {value:.6e}")
            else:
                lines.append(f"{name:<20}=  {value:.6e} at=  1.000000e-08")
    return "\n".join(lines) + "\n"


def case(name):
    return (CASES / name).read_text()


# race

def race_values(pairs, slave=True):
    values = {}
    for pair in pairs:
        old = VDD if pair.endswith("1") else 0.0
        values.update({f"q1_before_{pair}": old, f"q2_before_{pair}": old,
                       f"q1_after_{pair}": VDD - old, f"q2_after_{pair}": old})
        for node in ("q2", "s1") if slave else ("q2",):
            for edge in ("rise", "fall"):
                values[f"{node}_max_{edge}_{pair}"] = old + 0.0001
                values[f"{node}_min_{edge}_{pair}"] = old - 0.0001
    return values


def race_edges_values():
    values = {"clock_rise": 2.5e-9, "clock_fall": 2.5e-9, "clki_delay_rise": 3.8e-10, "clki_delay_fall": 3.4e-10}
    values.update(race_values(("t0", "t1")))
    values.update(race_values(("k0", "k1"), slave=False))
    return values


def sweep_blocks(lengths=(1, 2, 4, 8)):
    blocks = {"": {}}
    for length in lengths:
        values = {"clki_delay_rise": 6e-10, "clki_delay_fall": 2e-9}
        values.update(race_values(("s0", "s1")))
        blocks[f"point lcb_um {length}"] = values
    return blocks


@pytest.mark.parametrize("pair", ["s0", "s1"])
@pytest.mark.parametrize("node, column", [("q2", 2), ("s1", 4)])
@pytest.mark.parametrize("above, below", [(0.003, 0.001), (0.001, 0.003)])
def test_excursion_takes_the_larger_side_of_the_old_value(pair, node, column, above, below):
    values = race_values(("s0", "s1"))
    old = VDD if pair == "s1" else 0.0
    values[f"{node}_max_rise_{pair}"] = old + above
    values[f"{node}_min_rise_{pair}"] = old - below
    row = run.race_rows(values, (pair,), "DFF_TGMS")[0]
    assert row[column] == pytest.approx(100 * 0.003 / VDD)


@pytest.mark.parametrize("pair", ["s0", "s1"])
@pytest.mark.parametrize("stage", ["q1_before", "q2_before", "q1_after", "q2_after"])
@pytest.mark.parametrize("sign", [1, -1])
def test_set_up_check_just_inside_and_just_past_a_tenth_of_vdd(pair, stage, sign):
    name = f"{stage}_{pair}"
    values = race_values(("s0", "s1"))
    target = values[name]
    values[name] = target + sign * 0.119
    assert len(run.race_rows(values, (pair,), "DFF_TGMS")) == 1
    values[name] = target + sign * 0.121
    with pytest.raises(StudyError, match=f"{name} is .*set-up expected"):
        run.race_rows(values, (pair,), "DFF_TGMS")


@pytest.mark.parametrize("name", ["q2_max_fall_s0", "q2_min_rise_s1", "s1_max_rise_s0", "s1_min_fall_s1"])
def test_failed_or_missing_excursion_stops_the_run(name):
    values = race_values(("s0", "s1"))
    values[name] = None
    with pytest.raises(StudyError, match="was not measured"):
        run.race_rows(values, ("s0", "s1"), "DFF_TGMS")
    del values[name]
    with pytest.raises(StudyError, match="was not measured"):
        run.race_rows(values, ("s0", "s1"), "DFF_TGMS")


def test_slave_columns_empty_only_for_the_kit_flip_flop():
    values = race_values(("k0",), slave=False)
    assert run.race_rows(values, ("k0",), "dfrbp_1", slave=False)[0][4:] == [None, None]
    with pytest.raises(StudyError, match="s1 on the rise edge was not measured"):
        run.race_rows(values, ("k0",), "dfrbp_1")


def test_race_edges_report(capsys):
    run.report_race("race_edges", render({"": race_edges_values()}))
    out = capsys.readouterr().out
    assert "clock 20-80% 2.5000 ns rising" in out
    assert "DFF_TGMS               1           0.008           0.008           0.008           0.008" in out
    assert "dfrbp_1               0           0.008           0.008               -               -" in out


@pytest.mark.parametrize("name", ["clock_rise", "clki_delay_fall"])
def test_race_edges_without_clock_measurement_fails(name):
    values = race_edges_values()
    del values[name]
    with pytest.raises(StudyError, match=f"{name} was not measured"):
        run.report_race("race_edges", render({"": values}))


def test_sweep_report(capsys):
    run.report_race("race_clockbar_sweep", render(sweep_blocks()))
    out = capsys.readouterr().out
    assert "L=8u: CLK to CLKI 600 ps on the rising edge, 2000 ps on the falling edge" in out
    assert out.count("L=2u  ") == 2


def test_sweep_with_a_missing_length_fails():
    with pytest.raises(StudyError, match="3 points parsed, 4 expected"):
        run.report_race("race_clockbar_sweep", render(sweep_blocks((1, 2, 4))))


def test_sweep_with_clki_stuck_fails():
    blocks = sweep_blocks()
    blocks["point lcb_um 4"]["clki_delay_fall"] = None
    with pytest.raises(StudyError, match="L=4u: CLKI does not switch"):
        run.report_race("race_clockbar_sweep", render(blocks))


def test_sweep_with_a_lost_marker_fails():
    text = render(sweep_blocks()).replace("point lcb_um 1\n", "")
    with pytest.raises(StudyError, match="found before the first marker"):
        run.report_race("race_clockbar_sweep", text)


def test_sweep_with_garbled_marker_fails():
    text = render(sweep_blocks()).replace("point lcb_um 2\n", "point lcb_um 2x\n")
    with pytest.raises(StudyError, match="no number"):
        run.report_race("race_clockbar_sweep", text)


# leakage

def leakage_block(supply_pA=None, extra=None):
    """One A state with every instance drawing 20 pA from VDD unless given."""
    values = {}
    for cell in "plk":
        for mode in "f01":
            tag = cell + mode
            values[f"i(vdd_{tag})"] = -(supply_pA or {}).get(tag, 20.0) * 1e-12
            values[f"i(vss_{tag})"] = 10e-12
            values[f"i(ven_{tag})"] = 0.0
            values[f"i(va_{tag})"] = 0.0
            if mode != "f":
                values[f"i(vz_{tag})"] = 0.0
            values[f"v(z_{tag})"] = {"f": 0.6, "0": 0.0, "1": VDD}[mode]
    values.update(extra or {})
    return values


def leakage_blocks(low, high, high_first=False):
    states = [("state a=0", low), ("state a=1.2", high)]
    if high_first:
        states.reverse()
    return {"": {}, **dict(states)}


@pytest.mark.parametrize("high_first", [False, True])
@pytest.mark.parametrize("at_low, at_high", [(60.0, 50.0), (50.0, 60.0)])
def test_worst_leakage_state_is_the_largest_in_either_order(high_first, at_low, at_high):
    low = leakage_block({"p0": at_low, "pf": at_high - 10})
    high = leakage_block({"p0": at_high, "pf": at_low - 10})
    rows, worst = run.leakage_states(run.parse(render(leakage_blocks(low, high, high_first))))
    assert len(rows) == 18
    assert worst[("TINV_X1", False)] == pytest.approx(60e-12)
    assert worst[("TINV_X1", True)] == pytest.approx(50e-12)


def test_drawn_counts_every_source_held_at_vdd():
    extra = {"i(va_l0)": -200e-12, "i(vz_l1)": -15e-12, "i(ven_k0)": -10e-12}
    low = leakage_block(extra={"i(va_l0)": -200e-12})
    high = leakage_block(extra=extra)
    rows, worst = run.leakage_states(run.parse(render(leakage_blocks(low, high))))
    drawn = {(row[0], row[1], row[2]): row[7] for row in rows}
    assert drawn[("TINV_X1 long L", 0, "0")] == pytest.approx(20.0)
    assert drawn[("TINV_X1 long L", 1, "0")] == pytest.approx(220.0)
    assert drawn[("TINV_X1 long L", 1, "VDD")] == pytest.approx(35.0)
    assert drawn[("einvn_2", 1, "0")] == pytest.approx(30.0)


def test_worst_leakage_is_not_a_default_zero():
    # Our cells hand current back to VDD in every state, so the worst is negative.
    supply = {cell + mode: -5.0 for cell in "pl" for mode in "f01"}
    low = leakage_block({**supply, "p1": -3.0})
    high = leakage_block(supply)
    rows, worst = run.leakage_states(run.parse(render(leakage_blocks(low, high))))
    assert worst[("TINV_X1", False)] == pytest.approx(-3e-12)


def test_kit_drawing_nothing_fails():
    supply = {"k" + mode: 0.0 for mode in "f01"}
    with pytest.raises(StudyError, match="einvn_2 draws no current"):
        run.leakage_states(run.parse(render(leakage_blocks(leakage_block(supply), leakage_block(supply)))))


@pytest.mark.parametrize("marker, message", [
    ("state a=1.21", "A at 1.21 V"),
    ("state a=0.01", "A at 0.01 V"),
    ("state a=0.0", "not run at both"),
    ("state a=high", "no number"),
])
def test_leakage_a_level_must_be_a_rail(marker, message):
    blocks = {"": {}, "state a=0": leakage_block(), marker: leakage_block()}
    with pytest.raises(StudyError, match=message):
        run.leakage_states(run.parse(render(blocks)))


def test_leakage_third_state_fails():
    blocks = {**leakage_blocks(leakage_block(), leakage_block()), "state a=0.6": leakage_block()}
    with pytest.raises(StudyError, match="3 points parsed, 2 expected"):
        run.leakage_states(run.parse(render(blocks)))


def test_leakage_missing_current_fails():
    high = leakage_block()
    del high["i(vz_k1)"]
    with pytest.raises(StudyError, match="i\\(vz_k1\\).* missing for k1"):
        run.leakage_states(run.parse(render(leakage_blocks(leakage_block(), high))))


# device length

def test_device_length_report(capsys):
    run.report_devices(case("device_length.txt"))
    out = capsys.readouterr().out
    assert "0.50          155.00            5.00          200.00           48.00" in out


def test_device_length_missing_point_fails():
    text = case("device_length.txt")
    start = text.index("point length_um 0.3")
    text = text[:start] + text[text.index("No. of Data Rows", start):]
    with pytest.raises(StudyError, match="4 points parsed, 5 expected"):
        run.report_devices(text)


def test_device_length_missing_current_fails():
    text = case("device_length.txt").replace("i(vgpo) = 9.000000e-11\n", "")
    with pytest.raises(StudyError, match="i\\(vgpo\\).* missing at point length_um 1.0"):
        run.report_devices(text)


@pytest.mark.parametrize("value", ["1.400000e-11x", "nan", "inf", "", "1.4e-11 pA", "1.4.0e-11", "--1.4e-11"])
def test_printed_value_without_clean_number_fails(value):
    text = case("device_length.txt").replace("i(vdp) = 1.400000e-11", f"i(vdp) = {value}")
    with pytest.raises(StudyError, match="no number in ngspice line 'i\\(vdp\\) ="):
        run.report_devices(text)


# log parsing and error lines

def test_garbled_measurement_fails():
    with pytest.raises(StudyError, match="no number in ngspice line 'clock_q_rise"):
        run.parse(case("garbled_number.txt"))


@pytest.mark.parametrize("tail", ["targ=  junk", "targ=", "and more"])
def test_garbled_measurement_tail_fails(tail):
    with pytest.raises(StudyError, match="no number"):
        run.parse(f"point offset_ps 100\nclock_q_rise        =  3.5e-10 {tail}\n")


def test_failed_measurement_is_kept_as_failed():
    log = case("tdq_failed_point.txt")
    run.check_log("tdq_kit", log)
    values = run.parse(log)["point offset_ps 102"]
    assert values["clock_q_rise"] is None
    assert values["clock_q_fall"] == pytest.approx(3.1e-10)


def test_garbled_failed_line_fails():
    with pytest.raises(StudyError, match="unparsed failed measurement"):
        run.parse("point offset_ps 100\nmeas clock_q_rise failed!\n")


def test_name_twice_in_one_block_fails():
    with pytest.raises(StudyError, match="clock_q_rise appears twice"):
        run.parse("point offset_ps 100\nclock_q_rise = 3e-10\nclock_q_rise = 3.1e-10\n")


def test_marker_twice_fails():
    with pytest.raises(StudyError, match="appears twice"):
        run.parse("point offset_ps 100\nq_end_rise = 1.2\npoint offset_ps 100\nq_end_rise = 1.2\n")


def test_error_line_stops_the_run():
    with pytest.raises(StudyError, match="race_edges: Error: no such vector as v\\(q2_t0\\)"):
        run.check_log("race_edges", case("error_vector.txt"))


def test_measure_error_without_failed_measurement_stops_the_run():
    with pytest.raises(StudyError, match="Error: measure  q2_max_rise_t0"):
        run.check_log("race_edges", case("error_measure_unmatched.txt"))


def test_fatal_line_stops_the_run():
    with pytest.raises(StudyError, match="Fatal error"):
        run.check_log("tdq_kit", "No. of Data Rows : 1\nngspice: Fatal error in the matrix\n")


# tD-Q

def tdq_blocks(rise=None, fall=None, reverse=False):
    """21 offsets with clock-to-Q 300 ps, rising data failing at 102 ps and below, falling at 96 ps and below.

    An override is a clock-to-Q in ps, "fail", or (clock-to-Q or None, final Q).
    """
    blocks = {"": {}}
    for offset in OFFSETS[::-1] if reverse else OFFSETS:
        values = {}
        for edge, old, final, limit, override in (("rise", 0.0, VDD, 102, rise), ("fall", VDD, 0.0, 96, fall)):
            point = (override or {}).get(offset, "fail" if offset <= limit else 300)
            if point == "fail":
                point = (None, old)
            elif not isinstance(point, tuple):
                point = (point, final)
            delay, end = point
            values[f"clock_q_{edge}"] = None if delay is None else delay * 1e-12
            values[f"q_end_{edge}"] = end
        values.update(clock_slew=1e-10, data_slew_rise=1e-10, data_slew_fall=1e-10)
        blocks[f"point offset_ps {offset}"] = values
    return blocks


def sweep(blocks):
    return run.tdq_sweep(run.parse(render(blocks)))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("delays, expected", [
    ({125: 250, 110: 270}, (375.0, 125)),
    ({125: 260, 110: 260}, (370.0, 110)),
])
def test_minimum_tdq_per_edge_in_either_order(reverse, edge, delays, expected):
    rows, best, failure = sweep(tdq_blocks(**{edge: delays}, reverse=reverse))
    assert best[edge] == pytest.approx(expected)
    other = "fall" if edge == "rise" else "rise"
    assert best[other] == pytest.approx((405.0, 105) if other == "rise" else (398.0, 98))


@pytest.mark.parametrize("reverse", [False, True])
def test_first_failing_offset_is_the_largest_failing_one(reverse):
    rows, best, failure = sweep(tdq_blocks(fall={300: "fail"}, reverse=reverse))
    assert failure == {"rise": 102, "fall": 300}


def test_final_q_just_inside_and_just_past_a_tenth_of_vdd():
    rows, best, failure = sweep(tdq_blocks(rise={150: (300, VDD - 0.119)}, fall={150: (300, 0.119)}))
    assert rows[OFFSETS.index(150)][1:] == pytest.approx([300, 450, 300, 450])
    assert failure == {"rise": 102, "fall": 96}
    rows, best, failure = sweep(tdq_blocks(rise={150: (300, VDD - 0.121)}, fall={150: (300, 0.121)}))
    assert rows[OFFSETS.index(150)][1:] == [None, None, None, None]
    assert failure == {"rise": 150, "fall": 150}


def test_q_at_new_value_without_switching_fails():
    with pytest.raises(StudyError, match="did not switch after the clock edge"):
        sweep(tdq_blocks(rise={200: (None, VDD)}))


def test_q_switching_before_the_clock_edge_fails():
    with pytest.raises(StudyError, match="Q switched before the clock edge for data fall at 200 ps"):
        sweep(tdq_blocks(fall={200: (-5, 0.0)}))


def test_missing_clock_to_q_is_not_a_failing_point():
    blocks = tdq_blocks()
    del blocks["point offset_ps 125"]["clock_q_rise"]
    with pytest.raises(StudyError, match="clock_q_rise was not measured for data rise at 125 ps"):
        sweep(blocks)


def test_failed_final_q_measurement_fails():
    blocks = tdq_blocks()
    blocks["point offset_ps 125"]["q_end_fall"] = None
    with pytest.raises(StudyError, match="no final Q for data fall at 125 ps"):
        sweep(blocks)


def test_no_passing_point_fails():
    with pytest.raises(StudyError, match="no passing point for data rise"):
        sweep(tdq_blocks(rise={offset: "fail" for offset in OFFSETS}))


def test_sweep_not_reaching_the_failure_fails():
    with pytest.raises(StudyError, match="did not reach a failing offset for data fall"):
        sweep(tdq_blocks(fall={96: 300, 94: 300}))


def test_tdq_missing_offset_fails():
    blocks = tdq_blocks()
    del blocks["point offset_ps 120"]
    with pytest.raises(StudyError, match="20 points parsed, 21 expected"):
        sweep(blocks)


def test_tdq_report(capsys):
    run.report_tdq(render(tdq_blocks(rise={125: 250}, fall={110: 255})))
    out = capsys.readouterr().out
    assert "data rise: minimum tD-Q 375.0 ps at offset 125 ps, first failing offset 102 ps" in out
    assert "data fall: minimum tD-Q 365.0 ps at offset 110 ps, first failing offset 96 ps" in out


def test_tdq_report_without_slew_fails():
    blocks = tdq_blocks()
    blocks["point offset_ps 400"]["data_slew_fall"] = None
    with pytest.raises(StudyError, match="data_slew_fall was not measured"):
        run.report_tdq(render(blocks))


# tools and kit

def test_pdk_root_unset(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="PDK_ROOT is not set"):
        run.kit_folder()
    monkeypatch.setattr("sys.argv", ["run.py"])
    assert run.main() == 1
    assert "study failed: PDK_ROOT is not set" in capsys.readouterr().err


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(StudyError, match="no ngspice set-up under"):
        run.kit_folder()


@pytest.fixture
def fake_kit(monkeypatch, tmp_path):
    kit = tmp_path / "kit" / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True)
    (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(kit.parent))
    monkeypatch.setattr(run, "ROOT", tmp_path)
    return kit


def fake_ngspice(monkeypatch, tmp_path, script):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    if script is not None:
        path = tools / "ngspice"
        path.write_text("#!/bin/sh\n" + script)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", str(tools))


def test_ngspice_missing_from_path(monkeypatch, tmp_path, fake_kit):
    fake_ngspice(monkeypatch, tmp_path, None)
    with pytest.raises(StudyError, match="ngspice is not on PATH"):
        run.run_deck("race_edges", fake_kit)
    assert not (tmp_path / "build").exists()


def test_ngspice_exit_status_fails(monkeypatch, tmp_path, fake_kit):
    fake_ngspice(monkeypatch, tmp_path, "echo started\nexit 3\n")
    with pytest.raises(StudyError, match="race_shrunk: ngspice exited 3"):
        run.run_deck("race_shrunk", fake_kit)
    assert (tmp_path / "build" / "study" / "race_shrunk" / "ngspice.log").read_text() == "started\n"


def test_ngspice_error_line_with_exit_zero_fails(monkeypatch, tmp_path, fake_kit):
    fake_ngspice(monkeypatch, tmp_path, "echo 'Error: no such vector as v(q2_s0).' >&2\nexit 0\n")
    with pytest.raises(StudyError, match="no such vector"):
        run.run_deck("race_shrunk", fake_kit)


def test_unknown_deck(monkeypatch, capsys, fake_kit):
    monkeypatch.setattr("sys.argv", ["run.py", "nodeck"])
    assert run.main() == 1
    assert "study failed: unknown deck nodeck" in capsys.readouterr().err
