"""The EBUF_X8 enable bench: its post script on small value files, and the bench itself through signoff."""

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, load_module, post_figures, post_refusal, signoff_sim

CASES = ROOT / "tests" / "cases" / "ebuf_enable"
SCRIPT = ROOT / "benches" / "ebuf_enable" / "ebuf_enable.py"


bench = load_module("ebuf_enable_bench", SCRIPT)

LOADS = bench.LOADS
EDGES = bench.EDGES
CASE_NAMES = bench.case_names()
FIGURES = [f"{name}_ps" for name in CASE_NAMES] + [f"en_lag_{edge}_{load}_ps" for load in LOADS for edge in EDGES] + ["en_lag_ps"]


def nominal():
    return bench.read_values(CASES / "nominal.data")


def write(values, tmp_path):
    path = tmp_path / "ebuf_enable.data"
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    return path


def printed(argv, capsys):
    return post_figures(bench.main, argv, capsys)


def failure(argv, capsys):
    return post_refusal(bench.main, argv, capsys)


def with_enable(values, edge, load, offset_ps):
    """The values with EBUF_X8's EN to Z set to its A to Z plus the offset."""
    changed = dict(values)
    changed[f"en_to_z_{edge}_{load}"] = values[f"a_to_z_{edge}_{load}"] + offset_ps * 1e-12
    return changed


# figures of a clean run

def test_nominal_case_file(capsys):
    code, values, err = printed([str(CASES / "nominal.data")], capsys)
    assert code == 0, err
    assert list(values) == FIGURES
    assert values["a_to_z_rise_1f_ps"] == 107.94
    assert values["en_to_z_fall_200f_ps"] == 160.83
    assert values["kit_te_b_to_z_rise_1f_ps"] == 46.82
    assert values["en_lag_rise_1f_ps"] == pytest.approx(100.82 - 107.94, abs=0.011)
    assert values["en_lag_ps"] == values["en_lag_rise_1f_ps"]


def test_values_are_read_from_the_signoff_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "nominal.data", tmp_path / "ebuf_enable.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, values, _ = printed([], capsys)
    assert code == 0
    assert values["en_lag_ps"] == -7.11


def test_no_folder_and_no_file_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert "SIGNOFF_DIR is not set" in failure([], capsys)


# EN to Z against A to Z

def test_enable_at_the_limit_passes(capsys):
    code, values, err = printed([str(CASES / "at_limit.data")], capsys)
    assert code == 0, err
    assert values["en_lag_rise_1f_ps"] == 0.0
    assert values["en_lag_ps"] == 0.0


def test_enable_one_ps_slower_fails(capsys):
    code, values, err = printed([str(CASES / "one_ps_slower.data")], capsys)
    assert code == 1
    assert values["en_lag_rise_1f_ps"] == 1.0
    assert values["en_lag_ps"] == 1.0
    assert err.strip() == "EBUF_X8 EN to Z is slower than A to Z: Z rising at 1 fF (EN to Z 108.94 ps, A to Z 107.94 ps)"


@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("offset, fails", [(1.0, True), (0.001, True), (0.0, False), (-1.0, False)])
def test_each_edge_and_load_just_past_and_within_the_limit(edge, load, offset, fails, tmp_path, capsys):
    path = write(with_enable(nominal(), edge, load, offset), tmp_path)
    code, values, err = printed([str(path)], capsys)
    words = f"Z {'rising' if edge == 'rise' else 'falling'} at {load[:-1]} fF"
    assert code == int(fails)
    assert (words in err) == fails
    # A lag above zero is rounded up, so that it never prints as zero.
    assert values[f"en_lag_{edge}_{load}_ps"] == (0.01 if offset == 0.001 else offset)


def test_every_slow_case_is_named(tmp_path, capsys):
    values = with_enable(with_enable(nominal(), "fall", "200f", 3.0), "rise", "1f", 2.0)
    code, printed_values, err = printed([str(write(values, tmp_path))], capsys)
    assert code == 1
    assert "Z rising at 1 fF" in err and "Z falling at 200 fF" in err
    assert "Z falling at 1 fF" not in err and "Z rising at 200 fF" not in err
    assert printed_values["en_lag_ps"] == 3.0


def test_kit_cell_is_not_judged(capsys):
    values = nominal()
    # In the nominal run the kit's TE_B to Z, Z falling, is slower than its A to Z.
    assert values["kit_te_b_to_z_fall_1f"] > values["kit_a_to_z_fall_1f"]
    code, _, err = printed([str(CASES / "nominal.data")], capsys)
    assert code == 0, err


@pytest.mark.parametrize("first, second", [(("rise", "1f"), ("fall", "200f")), (("fall", "200f"), ("rise", "1f")),
                                           (("rise", "200f"), ("fall", "1f")), (("fall", "1f"), ("rise", "200f"))])
def test_worst_lag_in_both_orders(first, second, tmp_path):
    values = nominal()
    for edge in EDGES:
        for load in LOADS:
            values = with_enable(values, edge, load, -20.0)
    values = with_enable(with_enable(values, *first, -2.0), *second, -5.0)
    found, slower = bench.figures(values)
    assert found["en_lag_ps"] == pytest.approx(-2.0)
    assert found[f"en_lag_{first[0]}_{first[1]}_ps"] == pytest.approx(-2.0)
    assert found[f"en_lag_{second[0]}_{second[1]}_ps"] == pytest.approx(-5.0)
    assert slower == []


def test_lag_is_taken_at_the_same_edge_and_load():
    values = nominal()
    values["a_to_z_fall_200f"] = values["en_to_z_fall_200f"] - 4e-12
    found, slower = bench.figures(values)
    assert found["en_lag_fall_200f_ps"] == pytest.approx(4.0)
    assert found["en_lag_rise_200f_ps"] == pytest.approx(247.2554 - 257.6882, abs=1e-3)
    assert [(edge, load) for edge, load, *_ in slower] == [("fall", "200f")]


# start of Z and sense of the delays

@pytest.mark.parametrize("case", ["en_to_z_rise_1f", "en_to_z_fall_200f", "a_to_z_rise_200f", "kit_te_b_to_z_fall_1f", "kit_te_b_to_z_rise_200f"])
@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_z_that_starts_a_tenth_of_vdd_off_its_rail(case, share, fails):
    values = nominal()
    vdd = values["supply"]
    values[case + "_start"] = share * vdd if "_rise_" in case else (1 - share) * vdd
    if fails:
        with pytest.raises(bench.BenchError, match=f"{case}: Z starts at"):
            bench.figures(values)
    else:
        bench.figures(values)


@pytest.mark.parametrize("seconds", [0.0, -3e-12])
def test_delay_that_is_not_positive_fails(seconds):
    values = nominal()
    values["kit_a_to_z_fall_200f"] = seconds
    with pytest.raises(bench.BenchError, match="kit_a_to_z_fall_200f: Z crosses 50% of vdd"):
        bench.figures(values)


def test_supply_that_is_not_positive_fails():
    values = nominal()
    values["supply"] = 0.0
    with pytest.raises(bench.BenchError, match="the supply is 0 V"):
        bench.figures(values)


# missing or garbled value file

@pytest.mark.parametrize("name, message", [
    ("absent.data", "cannot read"),
    ("empty.data", "holds no values"),
    ("garbled_number.data", "line 3: '1.14674900O0e-10' is not a number"),
    ("no_equals.data", "line 14: 'kit_a_to_z_rise_200f 2.5023080000e-10' is not 'name = number'"),
    ("missing_figure.data", "no value for kit_te_b_to_z_fall_200f;"),
    ("failed_measure.data", "line 5: 'failed' is not a number"),
])
def test_missing_or_garbled_value_file_fails(name, message, capsys):
    assert message in failure([str(CASES / name)], capsys)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_value_that_is_not_finite_fails(word, tmp_path, capsys):
    path = tmp_path / "ebuf_enable.data"
    path.write_text((CASES / "nominal.data").read_text().replace("1.0082080000e-10", word))
    assert f"line 4: '{word}' is not a finite number" in failure([str(path)], capsys)


def test_value_given_twice_fails(tmp_path, capsys):
    path = tmp_path / "ebuf_enable.data"
    path.write_text((CASES / "nominal.data").read_text() + "a_to_z_rise_1f = 1.0e-10\n")
    assert "a_to_z_rise_1f is given twice" in failure([str(path)], capsys)


def test_unknown_value_fails(tmp_path, capsys):
    path = tmp_path / "ebuf_enable.data"
    path.write_text((CASES / "nominal.data").read_text() + "en_to_z_rise_2f = 1.0e-10\n")
    assert "unknown values en_to_z_rise_2f" in failure([str(path)], capsys)


def test_failure_message_is_the_last_line_of_the_log(tmp_path):
    """signoff quotes the last line of a post script's log, which holds stdout and stderr together."""
    log = tmp_path / "post.log"
    with open(log, "w") as stream:
        done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "one_ps_slower.data")], stdout=stream, stderr=subprocess.STDOUT)
    lines = log.read_text().splitlines()
    assert done.returncode == 1
    assert lines[-1].startswith("EBUF_X8 EN to Z is slower than A to Z: Z rising at 1 fF")
    assert len(lines) == len(FIGURES) + 1


# the bench itself, on the extracted cells and on the schematics

def wave_cases():
    """{figure: (input column, its sense, Z column, its sense)}, as the deck wires each instance."""
    cases = {}
    for load in LOADS:
        for prefix, z, enable, enable_node, enable_sense in (("", "z", "en_to_z", "v(en_rise)", "rise"),
                                                             ("kit_", "zkit", "kit_te_b_to_z", "v(te_b_fall)", "fall")):
            cases[f"{prefix}a_to_z_rise_{load}"] = ("v(a_rise)", "rise", f"v({z}_a_rise_{load})", "rise")
            cases[f"{prefix}a_to_z_fall_{load}"] = ("v(a_fall)", "fall", f"v({z}_a_fall_{load})", "fall")
            cases[f"{enable}_rise_{load}"] = (enable_node, enable_sense, f"v({z}_en_rise_{load})", "rise")
            cases[f"{enable}_fall_{load}"] = (enable_node, enable_sense, f"v({z}_en_fall_{load})", "fall")
    return cases


def simulate(out, *options, corner="tt"):
    return signoff_sim("ebuf_enable", out, *options, corner=corner)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    out = tmp_path_factory.mktemp("ebuf_enable_extracted")
    done, values = simulate(out)
    return done, values, out / "spec" / "ebuf_enable" / "tt"


def test_bench_runs_on_the_extracted_cells_at_tt(extracted):
    done, values, _ = extracted
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Extracted netlists" in done.stdout
    assert list(values) == FIGURES
    for name in CASE_NAMES:
        assert 10 < values[f"{name}_ps"] < 1000, name
    assert values["en_lag_ps"] <= 0


def test_bench_holds_at_ss(tmp_path):
    done, values = simulate(tmp_path, corner="ss")
    assert done.returncode == 0, done.stdout + done.stderr
    assert list(values) == FIGURES
    assert values["en_lag_ps"] <= 0


def read_waves(path):
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return dict(zip(lines[0], zip(*[[float(word) for word in line] for line in lines[1:]])))


def crossings(times, levels, level):
    """(time, sense) of each pass through the level, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = levels[index - 1], levels[index]
        if before < level <= after or before > level >= after:
            share = (level - before) / (after - before)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]), "rise" if after > before else "fall"))
    return found


def test_delays_measured_again_from_the_written_waveforms(extracted):
    """A second measurement from the waveforms, with the input and the sense of each edge taken from the deck's wiring."""
    done, values, folder = extracted
    assert done.returncode == 0, done.stdout + done.stderr
    waves = read_waves(folder / "ebuf_enable.waves")
    times, vdd = waves["time"], waves["v(vdd)"][0]
    cases = wave_cases()
    assert sorted(cases) == sorted(CASE_NAMES)
    for name, (source, source_sense, output, output_sense) in cases.items():
        start = crossings(times, waves[source], vdd / 2)
        end = crossings(times, waves[output], vdd / 2)
        assert [sense for _, sense in start] == [source_sense], name
        assert [sense for _, sense in end] == [output_sense], name
        assert (end[0][0] - start[0][0]) * 1e12 == pytest.approx(values[f"{name}_ps"], abs=0.01), name
        # Z ends at the value of A, within a tenth of vdd
        assert abs(waves[output][-1] - (vdd if output_sense == "rise" else 0.0)) < 0.1 * vdd, name


def test_extracted_delays_lie_near_the_schematic_ones(extracted, tmp_path):
    """A second simulation, of the schematics. Extraction adds 17 fF of wiring inside EBUF_X8 and takes the
    diffusion areas from the drawing, which moved these delays by under 2%, so the extracted ones must lie
    within 0.9 and 1.25 times the schematic ones. A factor of 2, or EN to Z with Z rising and falling
    swapped (about 101 ps and 47 ps at 1 fF), falls outside."""
    done, values, _ = extracted
    assert done.returncode == 0, done.stdout + done.stderr
    plain_done, plain = simulate(tmp_path / "schematic", "--schematic")
    assert plain_done.returncode == 0, plain_done.stdout + plain_done.stderr
    assert "Schematic of EBUF_X8" in plain_done.stdout
    for name in CASE_NAMES:
        if not name.startswith("kit_"):
            assert 0.9 < values[f"{name}_ps"] / plain[f"{name}_ps"] < 1.25, name
