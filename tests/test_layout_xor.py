import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import layout_xor  # noqa: E402


def tiny(path, shift=0.0, text="vdd", text_x=1.0, extra=False, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    met1, met2, label = layout.layer(68, 20), layout.layer(69, 20), layout.layer(68, 5)
    cell.shapes(met1).insert(db.DBox(0, 0, 2, 1))
    cell.shapes(met2).insert(db.DBox(3 + shift, 0, 5 + shift, 1))
    cell.shapes(label).insert(db.DText(text, db.DTrans(db.DVector(text_x, 0.5))))
    if extra:
        cell.shapes(met2).insert(db.DBox(10, 0, 11, 1))
    layout.write(str(path))
    return path


def run(first, second, capsys):
    code = layout_xor.main([str(first), str(second)])
    return code, capsys.readouterr()


def test_identical_layouts_pass(tmp_path, capsys):
    code, output = run(tiny(tmp_path / "a.gds"), tiny(tmp_path / "b.gds"), capsys)
    assert code == 0, output.out
    assert "top 69/20: 1 and 1 shapes" in output.out
    assert output.out.endswith("layout_xor: no difference\n")


def test_shape_moved_by_5_nm_fails(tmp_path, capsys):
    code, output = run(tiny(tmp_path / "a.gds"), tiny(tmp_path / "b.gds", shift=0.005), capsys)
    assert code == 1
    assert output.out.endswith("layout_xor: differ on 69/20\n")


def test_extra_shape_fails_in_both_orders(tmp_path, capsys):
    plain, extra = tiny(tmp_path / "a.gds"), tiny(tmp_path / "b.gds", extra=True)
    code, output = run(plain, extra, capsys)
    assert code == 1 and "0 polygons only in the first, 1 only in the second" in output.out
    code, output = run(extra, plain, capsys)
    assert code == 1 and "1 polygons only in the first, 0 only in the second" in output.out


def test_label_moved_fails(tmp_path, capsys):
    code, output = run(tiny(tmp_path / "a.gds"), tiny(tmp_path / "b.gds", text_x=1.005), capsys)
    assert code == 1
    assert "only in the second: vdd at (1.005, 0.5)" in output.out
    assert output.out.endswith("layout_xor: differ on 68/5 labels\n")


def test_label_renamed_fails(tmp_path, capsys):
    code, output = run(tiny(tmp_path / "a.gds"), tiny(tmp_path / "b.gds", text="vdd_rf"), capsys)
    assert code == 1
    assert "only in the first: vdd at (1, 0.5)" in output.out
    assert "only in the second: vdd_rf at (1, 0.5)" in output.out


def test_cell_renamed_fails(tmp_path, capsys):
    code, output = run(tiny(tmp_path / "a.gds"), tiny(tmp_path / "b.gds", name="other"), capsys)
    assert code == 1
    assert "cell names" in output.out and "top cell" in output.out


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(tiny(tmp_path / "a.gds"), tmp_path / "missing.gds", capsys)
    assert code == 2
    assert "no file" in output.err and "no difference" not in output.out


def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    code, output = run(garbled, tiny(tmp_path / "a.gds"), capsys)
    assert code == 2
    assert "cannot read" in output.err
