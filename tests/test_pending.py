import json
from pathlib import Path

import pytest

from impel.cell.netlist import read_kit_cell
from impel.cell.network import analyse
from impel.pending import (PendingError, PendingRow, arc_rows, cell_inputs, gate_misses, grid_rows, leak_reason, leak_rows, main,
                           read_pending)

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


# GRID ROWS AGAINST CHAR.JSON
CASES = Path(__file__).parent / "cases"
CHAR = CASES / "char_two_input.json"
TWO_INPUT = CASES / "cells_two_input.txt"
NAND2_A = ("0:cell_fall misses the interpolation rule at slew 0.558635 ns and load 0.0128545 pF: error 3.753 ps against "
           "2.245 ps with 15 x 15 points, and meeting it needs more than 15 on an axis")
NOR2_B = ("0:rise_transition misses the interpolation rule at slew 0.162433 ns and load 0.00117928 pF: error 1.338 ps "
          "against 0.6512 ps with 15 x 14 points, and meeting it needs more than 15 on an axis")
GRID_ROWS = (f"miss:grid/sky130_fd_sc_hd__nand2_1/A  {NAND2_A}\n"
             f"miss:grid/sky130_fd_sc_hd__nor2_1/B  {NOR2_B}; the slowest corner of the grid\n")


def check_grid(tmp_path, text, char=CHAR, cells=TWO_INPUT):
    path = tmp_path / "pending"
    path.write_text(ROWS + text)
    return main([str(path), "--char", str(char), str(cells)])


def test_grid_rows_record_the_text_of_impel_char():
    found = grid_rows(*rows_of(GRID_ROWS + f"miss:grid/extracted/sky130_fd_sc_hd__nand2_1/A  {NAND2_A}\n"))
    assert sorted(found) == [("sky130_fd_sc_hd__nand2_1", "A"), ("sky130_fd_sc_hd__nor2_1", "B")]
    assert found["sky130_fd_sc_hd__nor2_1", "B"].text == NOR2_B
    (extracted,) = grid_rows(*rows_of(GRID_ROWS + f"miss:grid/extracted/sky130_fd_sc_hd__nand2_1/A  {NAND2_A}\n"),
                             "extracted").values()
    assert extracted.key == "miss:grid/extracted/sky130_fd_sc_hd__nand2_1/A"


@pytest.mark.parametrize("text", [
    "miss:grid/sky130_fd_sc_hd__nand2_1  " + NAND2_A,
    "miss:grid/drawn/sky130_fd_sc_hd__nand2_1/A  " + NAND2_A,
    "miss:grid/sky130_fd_sc_hd__nand2_1/A  interpolation rule of 1 % or 0.4 ps missed at 15 x 15 points: cell_fall "
    "3.75 ps against 2.24 ps at 559 ps slew and 12.9 fF (impel char)",
    "miss:grid/sky130_fd_sc_hd__nand2_1/A  " + NAND2_A.replace("3.753 ps", "3.753ps"),
    "miss:grid/sky130_fd_sc_hd__nand2_1/A  " + NAND2_A + " (impel char)",
    "miss:grid/sky130_fd_sc_hd__nand2_1/A  " + NAND2_A + ";",
    "miss:grid/sky130_fd_sc_hd__nand2_1/A  " + NAND2_A + "\nmiss:grid/sky130_fd_sc_hd__nand2_1/A  " + NAND2_A,
])
def test_garbled_grid_rows_fail(text):
    with pytest.raises(PendingError, match="grid row"):
        grid_rows(*rows_of(text))


def test_grid_rows_matching_char_pass(tmp_path, capsys):
    assert check_grid(tmp_path, GRID_ROWS) == 0
    assert capsys.readouterr().err == ""


def test_grid_miss_without_a_row_fails_and_names_the_row_to_add(tmp_path, capsys):
    assert check_grid(tmp_path, GRID_ROWS.splitlines(keepends=True)[1]) == 1
    error = capsys.readouterr().err
    assert f"add 'miss:grid/sky130_fd_sc_hd__nand2_1/A {NAND2_A}'" in error
    assert len(error.splitlines()) == 1


def test_stale_grid_row_fails(tmp_path, capsys):
    assert check_grid(tmp_path, GRID_ROWS + f"miss:grid/sky130_fd_sc_hd__nand2_1/B  {NAND2_A}\n") == 1
    assert "pending:9: miss:grid/sky130_fd_sc_hd__nand2_1/B is stale" in capsys.readouterr().err


@pytest.mark.parametrize("figure", ["3.752 ps", "3.754 ps"])
def test_grid_row_whose_figure_differs_from_char_fails(tmp_path, capsys, figure):
    assert check_grid(tmp_path, GRID_ROWS.replace("3.753 ps", figure)) == 1
    assert f"quotes '{NAND2_A.replace('3.753 ps', figure)}', where" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [("0:cell_fall", "1:cell_fall"), ("0.558635 ns", "0.558636 ns"),
                                      ("2.245 ps", "2.244 ps"), ("15 x 15", "15 x 14"), ("than 15", "than 14")])
def test_grid_row_differing_in_any_part_fails(tmp_path, old, new):
    assert check_grid(tmp_path, GRID_ROWS.replace(old, new, 1)) == 1


def test_grid_row_outside_the_cell_list_fails(tmp_path, capsys):
    assert check_grid(tmp_path, GRID_ROWS + f"miss:grid/sky130_fd_sc_hd__inv_8/A  {NAND2_A}\n"
                                            f"miss:grid/sky130_fd_sc_hd__nand2_1/C  {NAND2_A}\n") == 1
    error = capsys.readouterr().err
    assert "inv_8/A names a cell that is not in the cell list" in error
    assert "nand2_1/C names no input of sky130_fd_sc_hd__nand2_1" in error


def test_grid_rows_of_the_extracted_library(tmp_path, capsys):
    folder = tmp_path / "tt_025C_1v80_extracted"
    folder.mkdir()
    (folder / "char.json").write_text(CHAR.read_text())
    assert check_grid(tmp_path, GRID_ROWS, folder / "char.json") == 1  # the plain rows are not the extracted ones
    assert "has no row for it; add 'miss:grid/extracted/sky130_fd_sc_hd__nand2_1/A" in capsys.readouterr().err
    extracted = GRID_ROWS.replace("miss:grid/", "miss:grid/extracted/")
    assert check_grid(tmp_path, extracted, folder / "char.json") == 0
    path = tmp_path / "pending"
    assert main([str(path), "--char", str(folder / "char.json"), str(TWO_INPUT),
                 "--char", str(folder / "char.json"), str(TWO_INPUT)]) == 1
    assert "not one" in capsys.readouterr().err


def test_missing_char_or_cell_list_fails(tmp_path, capsys):
    assert check_grid(tmp_path, GRID_ROWS, tmp_path / "char.json") == 1
    assert capsys.readouterr().err == f"pending: {tmp_path / 'char.json'} does not exist; run impel char first\n"
    assert check_grid(tmp_path, GRID_ROWS, cells=tmp_path / "cells.txt") == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert check_grid(tmp_path, GRID_ROWS, cells=CASES / "cells_unknown.txt") == 1
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_char_option_without_its_cell_list_is_refused(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(ROWS + GRID_ROWS)
    with pytest.raises(SystemExit) as stop:
        main([str(path), "--char", str(CHAR)])
    assert stop.value.code == 2
    assert "--char: expected 2 arguments" in capsys.readouterr().err


def garble(summary, change):
    change(summary)
    return summary


@pytest.mark.parametrize("change, message", [
    (lambda summary: summary.pop("sky130_fd_sc_hd__nor2_1"), "no summary of sky130_fd_sc_hd__nor2_1"),
    (lambda summary: summary["sky130_fd_sc_hd__nor2_1"].pop("A"), "nor2_1 A: no summary of the input"),
    (lambda summary: summary["sky130_fd_sc_hd__nor2_1"]["A"].pop("loads"), "no grid size"),
    (lambda summary: summary["sky130_fd_sc_hd__nor2_1"]["A"].update(slews="15"), "no grid size"),
    (lambda summary: summary["sky130_fd_sc_hd__nand2_1"]["A"]["grid_miss"].pop("text"), "no table and text"),
    (lambda summary: summary["sky130_fd_sc_hd__nand2_1"]["A"]["grid_miss"].update(error_ps=None), "no finite error_ps"),
    (lambda summary: summary["sky130_fd_sc_hd__nand2_1"]["A"]["grid_miss"].update(error_ps=3.7545),
     "differs from the entry's own error"),
    (lambda summary: summary["sky130_fd_sc_hd__nand2_1"]["A"].update(loads=14), "differs from the entry's own loads"),
    (lambda summary: summary["sky130_fd_sc_hd__nand2_1"]["A"]["grid_miss"].update(text="slow"), "not impel char's form"),
])
def test_garbled_char_fails(tmp_path, capsys, change, message):
    path = tmp_path / "char.json"
    path.write_text(json.dumps(garble(json.loads(CHAR.read_text()), change)))
    assert check_grid(tmp_path, GRID_ROWS, path) == 1
    error = capsys.readouterr().err
    assert message in error and len(error.splitlines()) == 1


@pytest.mark.parametrize("text", ["{", "[]", "", "\"nand2_1\""])
def test_char_that_is_no_summary_fails(tmp_path, capsys, text):
    path = tmp_path / "char.json"
    path.write_text(text)
    assert check_grid(tmp_path, GRID_ROWS, path) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_project_grid_rows_name_inputs_of_their_cells():
    root = Path(__file__).parents[1]
    path = root / "signoff" / "pending"
    for variant, cells in (("plain", "cells.txt"), ("extracted", "cells_extracted.txt")):
        inputs = cell_inputs(root / cells)
        for (cell, pin), row in grid_rows(read_pending(path), path, variant).items():
            assert pin in inputs.get(cell, []), row.key
