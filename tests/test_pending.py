import pytest

from impel.pending import PendingError, arc_rows, gate_misses, main, read_pending

ROWS = """\
# left out
arc:sky130_fd_sc_hd__nand4_1/D/fall      bottom position, worst delay -9.64 ps (-13.8 %) at 1500 ps slew
arc:sky130_fd_sc_hd__nand4_1/D/rise      worst transition -2.42 ps and worst delay +0.10 ps
miss:law/band-vsb                        the joined law misses its band at Vsb = 0.9 V
todo:timed-paths                         not built yet
"""


def rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_pending(path), path


def test_arc_rows_record_their_figures(tmp_path):
    found = arc_rows(*rows(tmp_path, ROWS))
    assert found[("sky130_fd_sc_hd__nand4_1", "D", "fall")].figures == {"delay": -9.64}
    assert found[("sky130_fd_sc_hd__nand4_1", "D", "rise")].figures == {"transition": -2.42, "delay": 0.10}


@pytest.mark.parametrize("text", [
    "arc:nand4_1/D  worst delay -1.00 ps\n",
    "arc:nand4_1/D/up  worst delay -1.00 ps\n",
    "arc:nand4_1/D/fall  worst delay -1.00 ps, worst delay -2.00 ps\n",
    "arc:nand4_1/D/fall  worst delay -1.00 ps\narc:nand4_1/D/fall  worst delay -2.00 ps\n",
])
def test_garbled_arc_rows_fail(tmp_path, text):
    with pytest.raises(PendingError):
        arc_rows(*rows(tmp_path, text))


def test_row_without_reason_and_missing_list_fail(tmp_path):
    with pytest.raises(PendingError):
        rows(tmp_path, "arc:nand4_1/D/fall\n")
    with pytest.raises(PendingError):
        read_pending(tmp_path / "nothing")


def test_gate_named_by_a_miss_row(tmp_path):
    found, _ = rows(tmp_path, ROWS + "miss:verify-spice/nand4_1  the dense check misses\nmiss:kit-median  21 %\n")
    assert [row.key for row in gate_misses(found)] == ["miss:verify-spice/nand4_1", "miss:kit-median"]


def test_other_miss_rows_stand(tmp_path):
    found, _ = rows(tmp_path, ROWS + "miss:tests/test_closed.py::test_monotonic[bottom]  reported evaluation only\n")
    assert gate_misses(found) == []


def test_main_fails_on_a_gate_and_passes_without(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(ROWS)
    assert main([str(path)]) == 0
    assert "miss:law/band-vsb" in capsys.readouterr().out
    path.write_text(ROWS + "miss:timed-paths  12 %\n")
    assert main([str(path)]) == 1
    assert "names an accuracy gate" in capsys.readouterr().err
    assert main([str(tmp_path / "nothing")]) == 1
