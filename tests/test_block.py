import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "dp8"

spec = importlib.util.spec_from_file_location("row_cells", BLOCK / "row_cells.py")
row_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(row_cells)

RTL = """module top (input a, input b, output [2:0] y);
    onp_xnor2_1 first (.A(a), .B(b), .Y(y[0]));
    // onp_xor2tg_1 commented (.A(a), .B(b), .Y(y[1]));
    onp_xor2_1 second (.A(a), .B(b), .Y(y[2]));
endmodule
"""


def write_config(folder, text):
    path = folder / "slices.toml"
    path.write_text(text)
    return path


def test_the_block_instantiates_every_row_cell():
    cells = row_cells.row_cells(ROOT / "signoff" / "slices.toml", ROOT)
    missing = row_cells.missing_instances((BLOCK / "dp8.v").read_text(), cells)
    assert not missing, f"blocks/dp8/dp8.v has no instance of {', '.join(missing)}"


def test_a_missing_cell_fails_with_its_name():
    cells = ["onp_xnor2_1", "onp_xor2_1", "onp_xor2tg_1"]
    assert row_cells.missing_instances(RTL, cells) == ["onp_xor2tg_1"]


def test_netlist_forms_count_as_instances():
    text = ("onp_xor2_1 \\lane[0].xor  (.A(a), .B(b), .Y(y));\n"
            "onp_xnor2_1 #(.W(1)) same (.A(a), .B(b), .Y(z));\n")
    assert row_cells.missing_instances(text, ["onp_xor2_1", "onp_xnor2_1"]) == []


def test_a_longer_name_or_a_definition_is_no_instance():
    text = "module onp_xor2_1 (A, B, Y);\nmy_onp_xor2_1 other (.A(a));\n"
    assert row_cells.missing_instances(text, ["onp_xor2_1"]) == ["onp_xor2_1"]


def test_slices_are_not_row_cells(tmp_path):
    config = write_config(tmp_path, '[library]\ncells = ["onp_xor2_1", "onp_fa28"]\n\n'
                                    '[[cell]]\nname = "onp_fa28"\nrow = false\n')
    assert row_cells.row_cells(config, tmp_path) == ["onp_xor2_1"]


def test_included_files_are_read(tmp_path):
    (tmp_path / "limits.toml").write_text('[[cell]]\nname = "onp_xnor2_1"\n')
    config = write_config(tmp_path, 'include = "limits.toml"\n[library]\ncells = ["onp_xor2_1"]\n')
    assert row_cells.row_cells(config, tmp_path) == ["onp_xor2_1", "onp_xnor2_1"]


def test_a_config_with_no_row_cell_fails(tmp_path):
    config = write_config(tmp_path, '[library]\ncells = []\n')
    with pytest.raises(row_cells.CellsError, match="no row cell"):
        row_cells.row_cells(config, tmp_path)


def test_the_command_names_the_missing_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_config(tmp_path, '[library]\ncells = ["onp_xnor2_1", "onp_xor2tg_1"]\n')
    (tmp_path / "block.v").write_text(RTL)
    assert row_cells.main(["slices.toml", "block.v"]) == 1
    assert "block.v has no instance of onp_xor2tg_1" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    write_config(tmp_path, '[library]\ncells = ["onp_xnor2_1"]\n')
    assert row_cells.main(["slices.toml", "6_final.v"]) == 2
    assert "6_final.v" in capsys.readouterr().err
