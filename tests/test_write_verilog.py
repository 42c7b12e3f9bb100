"""Tests of tools/write_verilog.py on the committed typical Liberty, on a cut of the sequential cells' typical Liberty,
on broken copies of both and of the models, and of the written delays under Icarus Verilog."""

import re
import subprocess

import pytest

from conftest import ROOT, load_module

writer = load_module("write_verilog", ROOT / "tools" / "write_verilog.py")
LibertyError = writer.LibertyError

LIBERTY = ROOT / "lib" / "bosk_typ_1p20V_25C.lib"
SEQUENTIAL = ROOT / "tests" / "cases" / "write_verilog" / "sequential_tt.lib"
CELLS = ["TINV_X1", "MUX2_X1", "DLAT_C2MOS_X1", "DFF_TGMS_X1", "EBUF_X8"]
THREE_STATE = ["TINV_X1", "EBUF_X8"]

# clock pin, its edge in the path delay, and its edge in the setup and hold
CLOCKS = {"DLAT_C2MOS_X1": ("GATE", "posedge", "negedge"), "DFF_TGMS_X1": ("CLK", "posedge", "posedge")}
LIMIT_KINDS = {"negedge": ("setup_falling", "hold_falling"), "posedge": ("setup_rising", "hold_rising")}

# Icarus is given this long to compile or run a bench; a run that takes longer fails the test
ICARUS_SECONDS = 60


def library(liberty=LIBERTY):
    return writer.parse(liberty.read_text())


def written(tmp_path, liberty=LIBERTY, cells=CELLS):
    out = tmp_path / "bosk.v"
    code = writer.main(["--liberty", str(liberty), "--out", str(out)] + cells)
    return code, out


def module_of(text, cell):
    found = re.search(rf"^module {cell} \(.*?^endmodule\n", text, re.M | re.S)
    assert found, f"{cell}: no module in the written Verilog"
    return found.group(0)


def numbers(line):
    return [float(v) for v in re.search(r"= \((.*)\);$", line.strip()).group(1).split(",")]


def without_timing(cell, kind):
    """The cell with the timing groups of one timing_type taken off its output."""
    output = cell.one("pin", "Z")
    before = len(output.groups)
    output.groups = [g for g in output.groups if not (g.kind == "timing" and g.attributes.get("timing_type") == kind)]
    assert len(output.groups) == before - 1, kind
    return cell


# the written specify blocks

@pytest.mark.parametrize("cell", THREE_STATE)
def test_three_state_specify_takes_each_delay_from_its_table(tmp_path, cell):
    code, out = written(tmp_path)
    assert code == 0
    model = module_of(out.read_text(), cell)
    stated = re.search(r"at input transition index (\d+) and load index (\d+) of the typical Liberty", model)
    assert stated, model
    slew, load = int(stated.group(1)) - 1, int(stated.group(2)) - 1

    timings = {t.attributes["timing_type"]: t for t in library().one("cell", cell).one("pin", "Z").find("timing")}

    def at(kind, table):
        return timings[kind].one(table).values()[slew][load]

    paths = [line.strip() for line in model.splitlines() if "=>" in line]
    assert [p.split(" = ")[0] for p in paths] == ["(A => Z)", "(EN => Z)"], paths
    assert numbers(paths[0]) == pytest.approx([at("combinational", "cell_rise"), at("combinational", "cell_fall")], abs=5e-4)

    # Verilog's six delays run 01, 10, 0z, z1, 1z, z0. Liberty's enable rise is z1 and its fall z0, and its
    # disable rise is 0z and its fall 1z.
    z1, z0 = at("three_state_enable", "cell_rise"), at("three_state_enable", "cell_fall")
    zero_z, one_z = at("three_state_disable", "cell_rise"), at("three_state_disable", "cell_fall")
    assert len({round(v, 3) for v in (z1, z0, zero_z, one_z)}) == 4, "equal delays would hide a swap"
    assert numbers(paths[1]) == pytest.approx([z1, z0, zero_z, z1, one_z, z0], abs=5e-4)


def test_mux_specify_has_each_arc_under_its_condition(tmp_path):
    code, out = written(tmp_path)
    assert code == 0
    paths = [line.strip().split(" = ")[0] for line in module_of(out.read_text(), "MUX2_X1").splitlines() if "=>" in line]
    assert paths == ["(A0 => X)", "(A1 => X)", "if (~A0 & A1) (S => X)", "if (A0 & ~A1) (S => X)"]


def test_cell_missing_from_the_liberty_is_copied_unchanged(tmp_path):
    code, out = written(tmp_path, SEQUENTIAL)
    assert code == 0
    text = out.read_text()
    held = library(SEQUENTIAL)
    for cell in ("TINV_X1", "MUX2_X1", "EBUF_X8"):
        assert held.find("cell", cell) == []
        model = (ROOT / "cells" / cell / f"{cell}.v").read_text()
        assert model in text, cell
        assert "specify" not in module_of(text, cell)


# broken Liberty

@pytest.mark.parametrize("cell", THREE_STATE)
@pytest.mark.parametrize("kind", ["three_state_enable", "three_state_disable"])
def test_three_state_output_without_enable_or_disable_arc_fails(cell, kind):
    group = without_timing(library().one("cell", cell), kind)
    with pytest.raises(LibertyError, match=rf"^{cell}: EN to Z lacks an enable or a disable arc"):
        writer.delays(group)


def test_unknown_timing_type_fails():
    cell = library().one("cell", "TINV_X1")
    cell.one("pin", "Z").find("timing")[0].attributes["timing_type"] = "nokit"
    with pytest.raises(LibertyError, match="^TINV_X1: timing_type nokit is not written"):
        writer.delays(cell)


@pytest.mark.parametrize("cut", [0.1, 0.5, 0.99])
def test_truncated_liberty_fails(tmp_path, capsys, cut):
    text = LIBERTY.read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:int(len(text) * cut)])
    code, out = written(tmp_path, broken)
    assert code == 1
    assert capsys.readouterr().err.startswith("write_verilog.py: ")
    assert not out.exists()


@pytest.mark.parametrize("text", ["", "cell (TINV_X1) { }\n", 'library (bosk) {\n  comment : "open;\n}\n'])
def test_unreadable_liberty_fails(tmp_path, capsys, text):
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    code, out = written(tmp_path, broken)
    assert code == 1
    assert capsys.readouterr().err.startswith("write_verilog.py: ")
    assert not out.exists()


def tinv_table_broken(old, new, after="cell (TINV_X1)"):
    """The committed Liberty with the first occurrence of old inside TINV_X1, after the given text, replaced by new."""
    text = LIBERTY.read_text()
    start = text.index(after, text.index("cell (TINV_X1)"))
    at = text.index(old, start)
    assert at < text.index("cell (MUX2_X1)"), old
    return text[:at] + new + text[at + len(old):]


def test_garbled_number_in_a_table_names_the_cell(tmp_path, capsys):
    text = tinv_table_broken('values ( \\\n            "', 'values ( \\\n            "0.1x, ', after="cell_rise (")
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    code, out = written(tmp_path, broken)
    assert code == 1
    assert capsys.readouterr().err.startswith("write_verilog.py: TINV_X1")


def test_missing_table_names_the_cell(tmp_path, capsys):
    broken = tmp_path / "broken.lib"
    broken.write_text(tinv_table_broken("cell_rise (", "cell_rize ("))
    code, out = written(tmp_path, broken)
    assert code == 1
    err = capsys.readouterr().err
    assert err.startswith("write_verilog.py: TINV_X1"), err


# broken models

@pytest.mark.parametrize("count", [0, 2])
def test_model_without_exactly_one_endmodule_fails(count):
    model = "module TINV_X1 (Z, A, EN);\n  notif1 (Z, A, EN);\n" + "endmodule\n" * count
    with pytest.raises(LibertyError, match="^TINV_X1: the model does not hold exactly one endmodule"):
        writer.with_specify(model, "TINV_X1", ["    (A => Z) = (0.1, 0.1);"])


def test_model_with_one_endmodule_takes_the_block_before_it():
    model = "module TINV_X1 (Z, A, EN);\n  notif1 (Z, A, EN);\nendmodule\n"
    text = writer.with_specify(model, "TINV_X1", ["    (A => Z) = (0.100, 0.200);"])
    assert text.index("  specify") < text.index("(A => Z)") < text.index("  endspecify") < text.index("endmodule")


def test_model_with_a_specify_block_fails(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "cells" / "TINV_X1"
    folder.mkdir(parents=True)
    model = (ROOT / "cells" / "TINV_X1" / "TINV_X1.v").read_text()
    folder.joinpath("TINV_X1.v").write_text(model.replace("endmodule", "  specify\n  endspecify\nendmodule"))
    monkeypatch.setattr(writer, "ROOT", tmp_path)
    code, out = written(tmp_path, cells=["TINV_X1"])
    assert code == 1
    assert capsys.readouterr().err.startswith("write_verilog.py: TINV_X1: the hand-written model already holds a specify")
    assert not out.exists()


# the sequential cells

def constraint(cell, kind):
    found = [t for t in cell.one("pin", "D").find("timing") if t.attributes.get("timing_type") == kind]
    assert len(found) == 1, kind
    return found[0]


def first(timing, table):
    return timing.one(table).values()[0][0]


def set_first(timing, table, value):
    rows = timing.one(table).complex["values"][0]
    rows[0] = ", ".join([str(value)] + rows[0].split(",")[1:])


def setuphold_of(model):
    """(edge, clock, data, setup, hold) of each $setuphold of a written model."""
    found = re.findall(r"^\s*\$setuphold\((posedge|negedge) (\w+), (\w+), (-?[\d.]+), (-?[\d.]+)\);$", model, re.M)
    assert len(found) == model.count("$setuphold"), model
    return [(edge, clock, data, float(setup), float(hold)) for edge, clock, data, setup, hold in found]


def swapped_constraints(tmp_path):
    """The sequential Liberty with every rise_constraint table named fall_constraint and the other way round."""
    text = SEQUENTIAL.read_text().replace("rise_constraint", "@").replace("fall_constraint", "rise_constraint")
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text.replace("@", "fall_constraint"))
    return swapped


def test_sequential_case_holds_both_orders_of_rise_and_fall():
    held = library(SEQUENTIAL)
    larger = []
    for cell, (_, _, edge) in CLOCKS.items():
        for kind in LIMIT_KINDS[edge]:
            timing = constraint(held.one("cell", cell), kind)
            rise, fall = first(timing, "rise_constraint"), first(timing, "fall_constraint")
            assert round(rise, 3) != round(fall, 3), (cell, kind)
            larger.append("rise" if rise > fall else "fall")
    assert set(larger) == {"rise", "fall"}, larger


@pytest.mark.parametrize("swap", [False, True], ids=["as_written", "swapped"])
@pytest.mark.parametrize("cell", list(CLOCKS))
def test_setuphold_is_the_larger_constraint_at_the_first_point(tmp_path, cell, swap):
    liberty = swapped_constraints(tmp_path) if swap else SEQUENTIAL
    code, out = written(tmp_path, liberty, [cell])
    assert code == 0
    clock, _, edge = CLOCKS[cell]
    limits = setuphold_of(module_of(out.read_text(), cell))
    assert [limit[:3] for limit in limits] == [(edge, clock, "D")]

    group = library(liberty).one("cell", cell)
    expected = []
    for kind in LIMIT_KINDS[edge]:
        timing = constraint(group, kind)
        assert timing.attributes["related_pin"].strip('"') == clock
        expected.append(max(first(timing, "rise_constraint"), first(timing, "fall_constraint")))
    assert list(limits[0][3:]) == pytest.approx(expected, abs=5e-4)


@pytest.mark.parametrize("cell", list(CLOCKS))
def test_written_delays_and_limits_lie_within_their_tables(tmp_path, cell):
    # what the sign-off liberty check asks of each specify delay, setup and hold
    code, out = written(tmp_path, SEQUENTIAL, [cell])
    assert code == 0
    model = module_of(out.read_text(), cell)
    group = library(SEQUENTIAL).one("cell", cell)
    clock, _, edge = CLOCKS[cell]

    def span(timings, tables):
        values = [v for t in timings for table in tables for row in t.one(table).values() for v in row]
        return min(values), max(values)

    for line in (line.strip() for line in model.splitlines() if "=>" in line):
        related = re.match(r"\((?:posedge |negedge )?(\w+) =>", line).group(1)
        timings = [t for t in group.one("pin", "Q").find("timing") if t.attributes["related_pin"].strip('"') == related]
        low, high = span(timings, ["cell_rise", "cell_fall"])
        assert all(low <= value <= high for value in numbers(line)), line
    _, _, _, setup, hold = setuphold_of(model)[0]
    for value, kind in zip((setup, hold), LIMIT_KINDS[edge]):
        low, high = span([constraint(group, kind)], ["rise_constraint", "fall_constraint"])
        assert low - 5e-4 <= value <= high + 5e-4, (kind, value)


@pytest.mark.parametrize("cell", list(CLOCKS))
def test_edge_path_delay_takes_the_table_point(tmp_path, cell):
    code, out = written(tmp_path, SEQUENTIAL, [cell])
    assert code == 0
    model = module_of(out.read_text(), cell)
    clock, edge, _ = CLOCKS[cell]
    paths = [line.strip() for line in model.splitlines() if "=>" in line]
    edges = [p for p in paths if p.startswith(f"({edge} {clock} => (Q +: D)) = (")]
    assert len(edges) == 1, paths

    arc = [t for t in library(SEQUENTIAL).one("cell", cell).one("pin", "Q").find("timing")
           if t.attributes["related_pin"].strip('"') == clock]
    assert [t.attributes["timing_type"] for t in arc] == ["rising_edge"]
    rise, fall = (arc[0].one(table).values()[1][1] for table in ("cell_rise", "cell_fall"))
    assert round(rise, 3) != round(fall, 3), "equal delays would hide a swap"
    assert numbers(edges[0]) == pytest.approx([rise, fall], abs=5e-4)


def test_latch_keeps_its_data_path_beside_the_edge_path(tmp_path):
    code, out = written(tmp_path, SEQUENTIAL, ["DLAT_C2MOS_X1"])
    assert code == 0
    paths = [line.strip().split(" = ")[0] for line in module_of(out.read_text(), "DLAT_C2MOS_X1").splitlines() if "=>" in line]
    assert paths == ["(posedge GATE => (Q +: D))", "(D => Q)"]


@pytest.mark.parametrize("function, data, sign", [("IQ", "D", "+"), ("IQN", "D", "-"), ("IQ", "!D", "-"), ("IQN", "!D", "+")])
def test_edge_path_polarity_follows_the_function_and_the_data(function, data, sign):
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    cell.one("pin", "Q").attributes["function"] = f'"{function}"'
    cell.one("ff").attributes["next_state"] = f'"{data}"'
    assert writer.delays(cell)[0].startswith(f"    (posedge CLK => (Q {sign}: D)) = (")


# broken sequential Liberty

@pytest.mark.parametrize("cell", list(CLOCKS))
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_missing_constraint_group_fails(cell, check):
    group = library(SEQUENTIAL).one("cell", cell)
    clock, _, edge = CLOCKS[cell]
    kind = dict(zip(("setup", "hold"), LIMIT_KINDS[edge]))[check]
    pin = group.one("pin", "D")
    pin.groups.remove(constraint(group, kind))
    with pytest.raises(LibertyError, match=rf"^{cell}: D to {edge} {clock} has no {check}$"):
        writer.checks(group)


def test_missing_constraint_group_fails_the_run(tmp_path, capsys):
    text = SEQUENTIAL.read_text().replace("timing_type : hold_rising;", "timing_type : setup_rising;")
    broken = tmp_path / "broken.lib"
    broken.write_text(text)
    code, out = written(tmp_path, broken, ["DFF_TGMS_X1"])
    assert code == 1
    assert capsys.readouterr().err.startswith("write_verilog.py: DFF_TGMS_X1: D holds two setup_rising arcs to CLK")
    assert not out.exists()


def test_setup_and_hold_of_different_edges_fail():
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    constraint(cell, "hold_rising").attributes["timing_type"] = "hold_falling"
    with pytest.raises(LibertyError, match="^DFF_TGMS_X1: D to posedge CLK has no hold$"):
        writer.checks(cell)


@pytest.mark.parametrize("table", ["rise_constraint", "fall_constraint"])
@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_missing_constraint_table_fails(kind, table):
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    timing = constraint(cell, kind)
    timing.groups = [g for g in timing.groups if g.kind != table]
    with pytest.raises(LibertyError, match=rf"^DFF_TGMS_X1: {kind} of D to CLK: .*0 {table} groups"):
        writer.checks(cell)


@pytest.mark.parametrize("garble", ['"0.1x, ', '"'], ids=["garbled_number", "empty_first_row"])
def test_garbled_constraint_table_fails_the_run(tmp_path, capsys, garble):
    text = SEQUENTIAL.read_text()
    at = text.index('values ( \\\n            "', text.index("rise_constraint", text.index("cell (DLAT_C2MOS_X1)")))
    at = text.index('"', at)
    end = text.index('"', at + 1) + 1 if garble == '"' else at + 1
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:at] + (garble + '"' if garble == '"' else garble) + text[end:])
    code, out = written(tmp_path, broken, ["DLAT_C2MOS_X1"])
    assert code == 1
    assert capsys.readouterr().err.startswith("write_verilog.py: DLAT_C2MOS_X1: setup_falling of D to GATE: ")
    assert not out.exists()


@pytest.mark.parametrize("hold, window", [(-0.049, True), (-0.050, False)])
def test_window_of_zero_or_less_fails(hold, window):
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    for kind, value in (("setup_rising", 0.050), ("hold_rising", hold)):
        for table in ("rise_constraint", "fall_constraint"):
            set_first(constraint(cell, kind), table, value)
    if window:
        assert writer.checks(cell) == [f"    $setuphold(posedge CLK, D, 0.050, {hold:.3f});"]
    else:
        with pytest.raises(LibertyError, match="^DFF_TGMS_X1: D to posedge CLK has setup and hold 0.050, -0.050 ns, a window"):
            writer.checks(cell)


def test_negative_setup_is_written():
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    for table in ("rise_constraint", "fall_constraint"):
        set_first(constraint(cell, "setup_rising"), table, -0.020)
        set_first(constraint(cell, "hold_rising"), table, 0.045)
    assert writer.checks(cell) == ["    $setuphold(posedge CLK, D, -0.020, 0.045);"]


def test_conditional_constraint_fails():
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    constraint(cell, "hold_rising").attributes["when"] = '"!CLK"'
    with pytest.raises(LibertyError, match="^DFF_TGMS_X1: the hold_rising of D to CLK has a condition, which is not written"):
        writer.checks(cell)


def test_unknown_timing_type_of_an_input_fails():
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    constraint(cell, "setup_rising").attributes["timing_type"] = "nokit"
    with pytest.raises(LibertyError, match="^DFF_TGMS_X1: timing_type nokit is not written"):
        writer.checks(cell)


@pytest.mark.parametrize("cell", list(CLOCKS))
def test_edge_arc_without_storage_fails(cell):
    group = library(SEQUENTIAL).one("cell", cell)
    group.groups = [g for g in group.groups if g.kind not in ("ff", "latch")]
    with pytest.raises(LibertyError, match=rf"^{cell}: 0 ff or latch groups, where an edge arc needs one"):
        writer.delays(group)


@pytest.mark.parametrize("function, data", [("IQ", "D&SE"), ("", "D"), ("Q0", "D")])
def test_output_that_is_no_stored_value_fails(function, data):
    cell = library(SEQUENTIAL).one("cell", "DFF_TGMS_X1")
    cell.one("pin", "Q").attributes["function"] = f'"{function}"'
    cell.one("ff").attributes["next_state"] = f'"{data}"'
    with pytest.raises(LibertyError, match="^DFF_TGMS_X1: Q = .* is not a stored value of data"):
        writer.delays(cell)


# the written delays under Icarus Verilog

def simulated(tmp_path, cell, steps):
    """Each change of Q, as (ps, value), when the written cell takes steps of (ps, pin, value) from D = 0 and clock 0."""
    clock = CLOCKS[cell][0]
    verilog = tmp_path / "bosk.v"
    assert writer.main(["--liberty", str(SEQUENTIAL), "--out", str(verilog), cell]) == 0
    lines = ["`timescale 1ps / 1ps", "module bench;", "  reg D = 0, C = 0;", "  wire Q;",
             f"  {cell} under_test (.Q(Q), .D(D), .{clock}(C));", '  always @(Q) $display("Q %0d %b", $time, Q);',
             "  initial begin"]
    now = 0
    for time, pin, value in steps:
        lines.append(f"    #{time - now} {'C' if pin == clock else pin} = {value};")
        now = time
    lines += ["  end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")

    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(verilog)],
                              capture_output=True, text=True, timeout=ICARUS_SECONDS)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=ICARUS_SECONDS)
    assert run.returncode == 0, run.stdout + run.stderr
    changes = re.findall(r"^Q (\d+) ([01xz])$", run.stdout, re.M)
    assert len(changes) == len(run.stdout.splitlines()), run.stdout
    return [(int(time), value) for time, value in changes]


def setuphold_ps(tmp_path, cell):
    code, out = written(tmp_path, SEQUENTIAL, [cell])
    assert code == 0
    _, _, _, setup, hold = setuphold_of(module_of(out.read_text(), cell))[0]
    return round(setup * 1000), round(hold * 1000)


@pytest.mark.parametrize("cell", list(CLOCKS))
def test_icarus_moves_q_the_liberty_delay_after_the_clock_edge(tmp_path, cell):
    clock = CLOCKS[cell][0]
    # D moves only while the clock is low, so each change of Q comes from the rising clock edge
    steps = [(1000, clock, 1), (3000, clock, 0), (4000, "D", 1), (6000, clock, 1), (8000, clock, 0),
             (9000, "D", 0), (11000, clock, 1), (13000, clock, 0)]
    changes = simulated(tmp_path, cell, steps)
    arc = [t for t in library(SEQUENTIAL).one("cell", cell).one("pin", "Q").find("timing")
           if t.attributes["related_pin"].strip('"') == clock][0]
    rise, fall = (arc.one(table).values()[1][1] * 1000 for table in ("cell_rise", "cell_fall"))

    later = [change for change in changes if change[0] > 4000]
    assert [value for _, value in later] == ["1", "0"], changes
    assert later[0][0] - 6000 == pytest.approx(rise, abs=0.5)
    assert later[1][0] - 11000 == pytest.approx(fall, abs=0.5)


class QNotUnknown(Exception):
    """Raised alone by the setup-window case, so that its strict xfail takes no other failure for the listed miss."""


@pytest.mark.xfail(strict=True, raises=QNotUnknown,
                   reason='Icarus Verilog 13.0 under -gspecify prints "Timing checks are not supported" and ignores '
                          "$setuphold, and the models hold no notifier that would make Q unknown")
@pytest.mark.parametrize("cell", list(CLOCKS))
def test_icarus_gives_x_on_a_data_edge_inside_the_setup_window(tmp_path, cell):
    clock, _, edge = CLOCKS[cell]
    setup, hold = setuphold_ps(tmp_path, cell)
    # The sampling edge comes at 6000 ps, rising for the flip-flop and falling for the latch, which opens at 4000 ps.
    # D rises in the middle of the window, which ends before the edge when the hold is negative.
    steps = [(1000, clock, 1), (3000, clock, 0)] + ([(4000, clock, 1)] if edge == "negedge" else [])
    steps += [(6000 - (setup - hold) // 2, "D", 1), (6000, clock, int(edge == "posedge"))]
    changes = simulated(tmp_path, cell, steps)
    if not changes or changes[-1][1] != "x":
        raise QNotUnknown(f"Q after a D edge {(setup - hold) // 2} ps before the edge: {changes}")
