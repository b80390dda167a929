import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import package_envelope as envelope  # noqa: E402


def write_table(path, s11, frequencies):
    """A unilateral two-port with a flat S11 and S22 of s11 and S21 of 10."""
    rows = [[f, s11, 0, 0, 0, 10, 0, 0.1, 0] for f in frequencies]
    header = "frequency s11r s11i s12r s12i s21r s21i s22r s22i"
    np.savetxt(path, rows, header=header, comments="")


def write_corner(folder, poor):
    """Every bond of every case matched at -20 dB, except the (case, bond) pairs in poor at -6 dB."""
    for case in envelope.CASES:
        for value in envelope.BONDS_NH:
            s11 = 0.5 if (case, value) in poor else 0.1
            write_table(folder / f"{case}_{value:g}_wide.txt", s11, np.geomspace(10e6, 5.1e9, 20))
            write_table(folder / f"{case}_{value:g}_band.txt", s11, np.linspace(915e6, 927.75e6, 11))


def test_largest_good_bond_stops_at_the_first_bond_that_fails():
    points = [(3, 1.5, -9.0), (0.5, 1.6, -10.0), (2, 1.5, -7.9), (1, 1.5, -9.5)]
    assert envelope.largest_good_bond(points) == 1
    points = [(3, 1.5, -9.0), (0.5, 1.6, -10.0), (2, 0.99, -9.0), (1, 1.5, -9.5)]
    assert envelope.largest_good_bond(points) == 1
    assert envelope.largest_good_bond([(0.5, 0.9, -12.0), (1, 1.2, -12.0)]) is None
    assert envelope.largest_good_bond([(1, 1.2, -12.0), (0.5, 1.3, -12.0)]) == 1


def test_read_corner_gives_each_case_its_own_figures(tmp_path):
    write_corner(tmp_path, {("vss", 3), ("both", 8)})
    table = envelope.read_corner(tmp_path)
    vss = dict((value, (mu, s11)) for value, mu, s11 in table["vss"])
    assert vss[2][1] == pytest.approx(-20.0, abs=1e-6)
    assert vss[3][1] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    # mu of the unilateral two-port: (1 - |S11|^2) / |S22 - conj(S11) * S11 * S22|
    assert vss[2][0] == pytest.approx(0.99 / (0.1 - 0.1 * 0.1 * 0.1), rel=1e-6)
    assert envelope.largest_good_bond(table["vss"]) == 2
    assert envelope.largest_good_bond(table["both"]) == 6
    assert envelope.largest_good_bond(table["vdd"]) == envelope.BONDS_NH[-1]


def test_read_corner_with_a_table_missing_or_garbled_fails(tmp_path):
    write_corner(tmp_path, set())
    (tmp_path / "vdd_1_band.txt").unlink()
    with pytest.raises(envelope.EnvelopeError):
        envelope.read_corner(tmp_path)
    write_corner(tmp_path, set())
    (tmp_path / "both_4_wide.txt").write_text("frequency s11r\n1e9 nan\n")
    with pytest.raises(envelope.EnvelopeError):
        envelope.read_corner(tmp_path)
