import numpy as np
import pytest

from impel.device import capmatrix
from impel.device.capmatrix import CapacitanceError, CapacitanceMatrix, parse

AXIS = [0.0, 0.6, 1.2, 1.8]


def _table():
    # every corner differs: value = 1 + vgs + 10 vds + 100 vsb + 1000 (i + 4 j), in fF
    values = np.zeros((4, 4, 4, 4, 4))
    for gi, vgs in enumerate(AXIS):
        for di, vds in enumerate(AXIS):
            for bi, vsb in enumerate(AXIS):
                for i in range(4):
                    for j in range(4):
                        values[gi, di, bi, i, j] = (1 + vgs + 10 * vds + 100 * vsb * vsb + 1000 * (i + 4 * j)) * 1e-15
    return CapacitanceMatrix(AXIS, AXIS, AXIS, values)


def test_off_grid_in_every_axis_and_last_interval():
    table = _table()
    vgs, vds, vsb = 1.5, 1.65, 1.35  # last interval of each axis
    # trilinear between 1.2 and 1.8 in vsb: 100 * (0.75 * 1.44 + 0.25 * 3.24)
    body = 100 * (0.75 * 1.2 ** 2 + 0.25 * 1.8 ** 2)
    expected = (1 + vgs + 10 * vds + body + 1000 * (2 + 4 * 3)) * 1e-15
    assert table.matrix(vgs, vds, vsb)[2, 3] == pytest.approx(expected, rel=1e-12)


def test_first_interval():
    table = _table()
    expected = (1 + 0.3 + 10 * 0.1 + 100 * (0.5 * 0.0 + 0.5 * 0.36) + 1000 * 1) * 1e-15
    assert table.matrix(0.3, 0.1, 0.3)[1, 0] == pytest.approx(expected, rel=1e-12)


def test_held_outside_the_grid():
    table = _table()
    assert np.allclose(table.matrix(2.5, -0.2, 1.8), table.matrix(1.8, 0.0, 1.8))


def test_vectorised_shape():
    table = _table()
    assert table.matrix(np.full(5, 0.7), np.full(5, 0.2), 0.0).shape == (5, 4, 4)


def test_garbled_table_fails():
    with pytest.raises(CapacitanceError):
        CapacitanceMatrix(AXIS, AXIS, AXIS, np.zeros((4, 4, 3, 4, 4)))
    with pytest.raises(CapacitanceError):
        CapacitanceMatrix([0.0, 0.0, 1.2, 1.8], AXIS, AXIS, np.zeros((4, 4, 4, 4, 4)))
    with pytest.raises(CapacitanceError):
        CapacitanceMatrix.from_json({"vgs": AXIS})


def test_missing_run_values_fail():
    with pytest.raises(CapacitanceError, match="missing"):
        parse("@@ 0 d 0 0 0 1e-16 -1e-16 0 0\n", 1, 1.8)


def test_unreadable_line_fails():
    with pytest.raises(CapacitanceError, match="unreadable"):
        parse("@@ 0 d 0 0 0 1e-16 x 0 0\n", 1, 1.8)


# DRAIN AND SOURCE EXCHANGED
def test_swapped_signature_trades_areas_and_perimeters():
    signature = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 0.3, 0.165, 2.6, 1.33)
    assert capmatrix.swapped(signature) == ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 0.165, 0.3, 1.33, 2.6)
    assert capmatrix.swapped(capmatrix.swapped(signature)) == signature


def test_backward_device_reads_its_twins_table():
    # forward table: drain row 1 fF on the diagonal; twin: 3 fF, so a backwards device puts 3 fF on its source terminal
    from impel.solver.terminals import terminal_matrix

    axis = np.array([0.0, 1.8])
    forward = np.zeros((2, 2, 2, 4, 4))
    forward[..., 0, 0] = 1e-15
    twin = np.zeros((2, 2, 2, 4, 4))
    twin[..., 0, 0] = 3e-15

    class Instance:
        polarity = "n"
        terminal_matrix = capmatrix.CapacitanceMatrix(axis, axis, axis, forward)
        reverse_matrix = capmatrix.CapacitanceMatrix(axis, axis, axis, twin)

        def matrix(self, vgs, vds, vsb):
            return self.terminal_matrix.matrix(vgs, vds, vsb)

    ahead = terminal_matrix(Instance(), 1.0, 1.8, 0.0, 0.0)
    behind = terminal_matrix(Instance(), 0.0, 1.8, 1.0, 0.0)
    assert ahead[0, 0] == pytest.approx(1e-15) and ahead[2, 2] == 0.0
    assert behind[2, 2] == pytest.approx(3e-15) and behind[0, 0] == 0.0
