from pathlib import Path

import pytest

from impel.cell.netlist import read_kit_cell
from impel.cell.network import analyse
from impel.pending import PendingError, PendingRow, arc_rows, gate_misses, leak_reason, leak_rows, main, read_pending

ROWS = """\
# left out
arc:sky130_fd_sc_hd__nand4_1/D/fall/A&B&C   bottom position, worst delay -9.64 ps (-13.8 %) at 1500 ps slew
arc:sky130_fd_sc_hd__nand4_1/D/rise/A&B&C   worst transition -2.42 ps and worst delay +0.10 ps
arc:sky130_fd_sc_hd__inv_8/A/fall/-         worst delay +3.00 ps
miss:law/band-vsb                        the joined law misses its band at Vsb = 0.9 V
todo:timed-paths                         not built yet
"""


def rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return read_pending(path), path


def rows_of(text):
    return [PendingRow(*line.split(None, 1), number) for number, line in enumerate(text.splitlines(), 1)], "pending"


def test_arc_rows_record_their_figures(tmp_path):
    found = arc_rows(*rows(tmp_path, ROWS))
    assert found[("sky130_fd_sc_hd__nand4_1", "D", "fall", "A&B&C")].figures == {"delay": -9.64}
    assert found[("sky130_fd_sc_hd__nand4_1", "D", "rise", "A&B&C")].figures == {"transition": -2.42, "delay": 0.10}


def test_arc_row_keys_by_when():
    found = arc_rows(*rows_of("arc:a221oi_1/A1/fall/A2&!B1&B2&!C1  slow\narc:inv_8/A/rise/-  slow\n"))
    first, second = found.values()
    assert (first.cell, first.pin, first.edge, first.when) == ("a221oi_1", "A1", "fall", "A2&!B1&B2&!C1")
    assert first.key == "arc:a221oi_1/A1/fall/A2&!B1&B2&!C1"
    assert second.when == "" and second.key == "arc:inv_8/A/rise/-"


def test_old_three_part_key_fails_naming_the_row_and_the_form(tmp_path):
    with pytest.raises(PendingError, match=r"pending:1: arc row 'arc:nand4_1/D/fall' has no WHEN; the key is now "
                                           r"arc:CELL/PIN/EDGE/WHEN"):
        arc_rows(*rows(tmp_path, "arc:nand4_1/D/fall  worst delay -1.00 ps\n"))


@pytest.mark.parametrize("text", [
    "arc:nand4_1/D  worst delay -1.00 ps\n",
    "arc:nand4_1/D/up/A&B&C  worst delay -1.00 ps\n",
    "arc:nand4_1/D/fall/  worst delay -1.00 ps\n",
    "arc:nand4_1/D/fall/A&B/C  worst delay -1.00 ps\n",
    "arc:nand4_1//fall/A&B&C  worst delay -1.00 ps\n",
    "arc:nand4_1/D/fall/A&B&C  worst delay -1.00 ps, worst delay -2.00 ps\n",
    "arc:nand4_1/D/fall/A&B&C  worst delay -1.00 ps\narc:nand4_1/D/fall/A&B&C  worst delay -2.00 ps\n",
])
def test_garbled_arc_rows_fail(tmp_path, text):
    with pytest.raises(PendingError):
        arc_rows(*rows(tmp_path, text))


def test_same_arc_on_two_vectors_stands(tmp_path):
    found = arc_rows(*rows(tmp_path, "arc:nand4_1/D/fall/A&B&C  slow\narc:nand4_1/D/fall/A&B&!C  slow\n"))
    assert len(found) == 2


def test_arc_rows_of_each_variant_stand_apart():
    text = ("arc:nand4_1/D/fall/A&B&C  worst delay -4.00 ps\n"
            "arc:extracted/nand4_1/D/fall/A&B&C  worst delay -6.00 ps\n"
            "arc:extracted/nand4_1/C/fall/A&B&D  worst delay -3.00 ps\n")
    plain = arc_rows(*rows_of(text))
    extracted = arc_rows(*rows_of(text), "extracted")
    assert list(plain) == [("nand4_1", "D", "fall", "A&B&C")]
    assert plain["nand4_1", "D", "fall", "A&B&C"].figures == {"delay": -4.0}
    assert sorted(extracted) == [("nand4_1", "C", "fall", "A&B&D"), ("nand4_1", "D", "fall", "A&B&C")]
    assert extracted["nand4_1", "D", "fall", "A&B&C"].figures == {"delay": -6.0}
    assert extracted["nand4_1", "D", "fall", "A&B&C"].key == "arc:extracted/nand4_1/D/fall/A&B&C"


def test_arc_row_given_twice_in_one_variant_fails_and_an_unknown_variant_fails():
    with pytest.raises(PendingError, match="given twice"):
        arc_rows(*rows_of("arc:extracted/nand4_1/D/fall/A&B&C  a\narc:extracted/nand4_1/D/fall/A&B&C  b\n"), "plain")
    with pytest.raises(PendingError, match="unknown netlist variant 'nokit'"):
        arc_rows(*rows_of("arc:nand4_1/D/fall/A&B&C  a\n"), "nokit")
    with pytest.raises(PendingError, match="is not arc:CELL"):
        arc_rows(*rows_of("arc:drawn/nand4_1/D/fall/A&B&C  a\n"))


def test_row_without_reason_and_missing_list_fail(tmp_path):
    with pytest.raises(PendingError):
        rows(tmp_path, "arc:nand4_1/D/fall/A&B&C\n")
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


def test_main_fails_on_an_old_arc_key(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("arc:sky130_fd_sc_hd__nand4_1/D/fall  worst delay -9.64 ps\n")
    assert main([str(path)]) == 1
    assert "has no WHEN" in capsys.readouterr().err


def test_project_arc_rows_name_vectors_of_their_cells():
    path = Path(__file__).parents[1] / "signoff" / "pending"
    for row in arc_rows(read_pending(path), path).values():
        cell = analyse(read_kit_cell(row.cell))
        assert row.when in [vector.when for vector in cell.vectors(row.pin)], row.key


# LEAK ROWS
NAND4_1 = "sky130_fd_sc_hd__nand4_1"


def test_leak_rows_record_their_figures():
    found = leak_rows(*rows_of(
        f"leak:{NAND4_1} worst state 1.23 pW (+7.1 %) when A&!B&C&D, worst node a_193_47 12.3 mV when !A&B&C&D\n"
        "leak:sky130_fd_sc_hd__inv_8 worst state 3.20 pW (-40.0 %) when A, no internal node; GIDL of the pfets\n"
        "arc:sky130_fd_sc_hd__inv_8/A/fall/-  worst delay +3.00 ps\n"))
    assert sorted(found) == ["sky130_fd_sc_hd__inv_8", NAND4_1]
    row = found[NAND4_1]
    assert (row.state_error, row.state_percent, row.state_when) == (1.23, 7.1, "A&!B&C&D")
    assert (row.node, row.node_error, row.node_when) == ("a_193_47", 12.3, "!A&B&C&D")
    assert row.key == f"leak:{NAND4_1}"
    inverter = found["sky130_fd_sc_hd__inv_8"]
    assert inverter.node is None and inverter.node_error is None and inverter.state_percent == -40.0


def test_leak_reason_reads_back():
    text = leak_reason(-1.234, -7.06, "A&!B", "a_193_47", -12.34, "!A&B")
    assert text == "worst state 1.23 pW (-7.1 %) when A&!B, worst node a_193_47 12.3 mV when !A&B"
    (row,) = leak_rows(*rows_of(f"leak:{NAND4_1} {text}\n")).values()
    assert (row.state_error, row.state_percent, row.node_error) == (1.23, -7.1, 12.3)
    assert leak_reason(0.5, 1.0, "A") == "worst state 0.50 pW (+1.0 %) when A, no internal node"


@pytest.mark.parametrize("text", [
    "leak:nand4_1/A  worst state 1.23 pW (+7.1 %) when A, no internal node\n",
    "leak:  worst state 1.23 pW (+7.1 %) when A, no internal node\n",
    "leak:nand4_1  worst state 1.2 pW (+7.1 %) when A, no internal node\n",
    "leak:nand4_1  worst state 1.23 pW (7.1 %) when A, no internal node\n",
    "leak:nand4_1  worst state -1.23 pW (+7.1 %) when A, no internal node\n",
    "leak:nand4_1  worst state 1.23 pW (+7.1 %) when A|B, no internal node\n",
    "leak:nand4_1  worst state 1.23 pW (+7.1 %) when A\n",
    "leak:nand4_1  worst state 1.23 pW (+7.1 %) when A, worst node a_193_47 12.3 mV\n",
    "leak:nand4_1  worst state 1.23 pW (+7.1 %) when A, worst node a_193_47 12.30 mV when A\n",
    "leak:nand4_1  worst state 1.23 pW (+7.1 %) when A, no internal node, GIDL\n",
    "leak:nand4_1  slow\n",
    "leak:nand4_1  worst state 1.23 pW (+7.1 %) when A, no internal node\n"
    "leak:nand4_1  worst state 1.24 pW (+7.2 %) when A, no internal node\n",
])
def test_garbled_leak_rows_fail(tmp_path, text):
    with pytest.raises(PendingError, match="leak row"):
        leak_rows(*rows(tmp_path, text))


def test_main_fails_on_a_garbled_leak_row(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(ROWS + "leak:nand4_1  worst state 1.2 pW when A\n")
    assert main([str(path)]) == 1
    assert "has a reason that is not leak:CELL" in capsys.readouterr().err
