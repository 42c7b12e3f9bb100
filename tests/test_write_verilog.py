"""Tests of tools/write_verilog.py on the committed typical Liberty and on broken copies of it and of the models."""

import re

import pytest

from conftest import ROOT, load_module

writer = load_module("write_verilog", ROOT / "tools" / "write_verilog.py")
LibertyError = writer.LibertyError

LIBERTY = ROOT / "lib" / "bosk_typ_1p20V_25C.lib"
CELLS = ["TINV_X1", "MUX2_X1", "DLAT_C2MOS_X1", "DFF_TGMS_X1", "EBUF_X8"]
THREE_STATE = ["TINV_X1", "EBUF_X8"]


def library():
    return writer.parse(LIBERTY.read_text())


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
    code, out = written(tmp_path)
    assert code == 0
    text = out.read_text()
    held = library()
    for cell in ("DLAT_C2MOS_X1", "DFF_TGMS_X1"):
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
