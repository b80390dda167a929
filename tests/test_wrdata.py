import pytest

from wrdata import MeasureError, flat_name, read_table


@pytest.mark.parametrize("name, flat", [
    ("v(xwake.xbias.vb1)", "v(xwake.xbias_vb1)"),
    ("v(xdut.xinput.x1)", "v(xdut.xinput_x1)"),
    ("v(xdut.out1)", "v(xdut.out1)"),
    ("time", "time"),
])
def test_flat_name(name, flat):
    assert flat_name(name) == flat


@pytest.mark.parametrize("column", ["v(xdut.xbias.nrb)", "v(xdut.xbias_nrb)"])
def test_schematic_and_extracted_spellings_read_alike(tmp_path, column):
    (tmp_path / "t.txt").write_text(f" time {column} v(en)\n 0 0.25 0\n 1e-9 0.5 1.8\n")
    table = read_table(tmp_path / "t.txt", ["time", "v(xdut.xbias.nrb)", "v(en)"])
    assert list(table["v(xdut.xbias.nrb)"]) == [0.25, 0.5]
    assert list(table["v(en)"]) == [0, 1.8]


def test_both_spellings_fail(tmp_path):
    (tmp_path / "t.txt").write_text(" time v(xdut.xbias.nrb) v(xdut.xbias_nrb)\n 0 1 2\n")
    with pytest.raises(MeasureError, match="twice"):
        read_table(tmp_path / "t.txt", ["v(xdut.xbias.nrb)"])


def test_other_net_does_not_stand_in(tmp_path):
    (tmp_path / "t.txt").write_text(" time v(xdut.xbias_vb2)\n 0 1\n")
    with pytest.raises(MeasureError, match="lacks"):
        read_table(tmp_path / "t.txt", ["v(xdut.xbias.vb1)"])
