from pathlib import Path

import pytest

from impel import bench
from impel import kit as kits
from impel.cell.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
RELEASE = {"sky130_fd_sc_hd__inv_8": 2, "sky130_fd_sc_hd__nand4_1": 8}
EXTRACTED = {"sky130_fd_sc_hd__nand4_1": 8}

STEPS = """packages 40.0 5.0 60.0
pytest 90.0 3.0 70.0
fit 70.0 2.0 40.0
char 150.0 1.0 30.0
merge 2.0 0.5 3.0
verify 600.0 10.0 320.0
leakage 54.0 0.0 30.0
signoff 350.0 8.0 160.0
extract 1.0 0.0 1.0
fit-extracted 1.0 0.0 1.0
char-extracted 1.0 0.0 1.0
merge-extracted 1.0 0.0 1.0
verify-extracted 1.0 0.0 1.0
signoff-extracted 1.0 0.0 1.0
compare 1.0 0.0 1.0
"""


def _row(cell, arc, model_seconds, transient_seconds, points=225, transients=49):
    return {"cell": cell, "arc": arc, "position": "top", "points": points, "model_seconds": model_seconds,
            "transients": transients, "transient_seconds": transient_seconds}


# STEP LOG
def test_step_log_is_read(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("Command exited with non-zero status 1\n" + STEPS)
    rows = bench.read_steps(path)
    assert [row[0] for row in rows] == list(bench.STEP_NAMES)
    table = "\n".join(bench.steps_table(rows, "steps.txt"))
    assert "| impel verify --spice, every cell | 10.2 | 5.3 |" in table
    assert "| impel verify --leakage, every cell | 0.9 | 0.5 |" in table
    assert "| total | 23.2 | 12.0 |" in table


@pytest.mark.parametrize("text", [
    STEPS.replace("char 150.0 1.0 30.0\n", ""),
    STEPS.replace("char 150.0", "char x150"),
    STEPS + "extra 1.0 1.0 1.0\n",
    STEPS.replace("fit 70.0 2.0 40.0", "fit 70.0 2.0"),
])
def test_garbled_or_short_step_log_fails(tmp_path, text):
    path = tmp_path / "steps.txt"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.read_steps(path)


def test_missing_step_log_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no step log"):
        bench.read_steps(tmp_path / "absent.txt")


def test_print_steps_exits_1_on_a_garbled_log(tmp_path, capsys):
    path = tmp_path / "steps.txt"
    path.write_text("char one two three\n")
    assert bench.main(["--print-steps", str(path)]) == 1
    assert "cannot read step line" in capsys.readouterr().err


# FIGURES
def test_projection_by_hand():
    # 60 s over 10 arcs is 6 s an arc, and 132 arcs take 792 s, 13.2 minutes
    mean, minutes = bench.projection(60.0, 10, 10, 122)
    assert mean == pytest.approx(6.0)
    assert minutes == pytest.approx(13.2)


def test_projection_just_past_the_budget():
    per_arc = bench.BUDGET_MINUTES * 60.0 / (10 + 10)
    text = bench.render([_row("sky130_fd_sc_hd__inv_8", "A fall when -", 1.0, 10.0)], per_arc * 1.001, 1.0, 10, RELEASE,
                        EXTRACTED, "bench", "today", "tt_025C_1v80", [])
    assert "so the budget does not hold" in text
    text = bench.render([_row("sky130_fd_sc_hd__inv_8", "A fall when -", 1.0, 10.0)], per_arc * 0.999, 1.0, 10, RELEASE,
                        EXTRACTED, "bench", "today", "tt_025C_1v80", [])
    assert "so the budget holds" in text


def test_ratio_by_hand():
    # 2.25 s over 225 points is 10 ms a point; 9.8 s over 49 transients is 200 ms, so 0.05
    text = bench.render([_row("sky130_fd_sc_hd__inv_8", "A fall when -", 2.25, 9.8)], 5.0, 1.0, 10, RELEASE,
                        EXTRACTED, "bench", "today", "tt_025C_1v80", [])
    assert "| inv_8 | A fall when - | top | 225 | 2.25 | 10.0 | 200.0 | 0.05 |" in text
    assert "Every arc is within the aim" in text


@pytest.mark.parametrize("order", [0, 1])
def test_arcs_above_the_aim_are_named_in_either_order(order):
    # 9.0 s over 225 points is 40 ms against 200 ms, so 0.20; 4.5 s gives exactly the aim, 0.10, which is not above it
    rows = [_row("sky130_fd_sc_hd__nand4_1", "B fall when A&C&D", 9.0, 9.8),
            _row("sky130_fd_sc_hd__nand4_1", "A fall when B&C&D", 4.5, 9.8)]
    rows = rows if order == 0 else rows[::-1]
    text = bench.render(rows, 5.0, 1.0, 10, RELEASE, EXTRACTED, "bench", "today", "tt_025C_1v80", [])
    assert "Arcs above the aim of a tenth: nand4_1 B fall when A&C&D (0.20)." in text


def test_arc_without_transient_time_fails():
    with pytest.raises(bench.BenchError, match="no transient CPU"):
        bench.render([_row("sky130_fd_sc_hd__inv_8", "A fall when -", 1.0, 0.0)], 5.0, 1.0, 10, RELEASE, EXTRACTED,
                     "bench", "today", "tt_025C_1v80", [])


# PROJECTION OF THE STEPS
def test_projected_steps_by_hand(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text(STEPS)
    rows = bench.read_steps(path)
    projected = bench.projected_steps(rows, 13.0, 24, 0.75, 122)
    scale = 122 / 24
    assert projected["char"] == pytest.approx(13.0)
    assert projected["verify"] == pytest.approx(610.0 / 60 * scale)
    # a quarter of signoff's 358 s grows with the arcs, three quarters are the fault rebuilds
    assert projected["signoff"] == pytest.approx(358.0 / 60 * (0.75 + 0.25 * scale))
    assert projected["pytest"] == pytest.approx(93.0 / 60)
    table = "\n".join(bench.steps_table(rows, "steps.txt", projected))
    assert projected["leakage"] == pytest.approx(54.0 / 60)
    assert f"| total | 23.2 | 12.0 | {sum(projected.values()):.1f} |" in table


def test_fault_share_from_the_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": {"arcs": {"seconds": 30.0}, "faults": {"seconds": 90.0}}}')
    assert bench.fault_share(path) == pytest.approx(0.75)


@pytest.mark.parametrize("text", ['{"checks": {"arcs": {"seconds": 30.0}}}', '{"checks": {"faults": {"seconds": "x"}}}',
                                  "not json", '{"checks": {"faults": {"seconds": 0.0}}}'])
def test_garbled_signoff_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.fault_share(path)


def test_vectors_and_arcs_of_each_cell():
    rows = [_row("sky130_fd_sc_hd__nand2_1", "A rise when B", 4.0, 9.8), _row("sky130_fd_sc_hd__nand2_1", "A fall when B", 2.0, 9.8),
            _row("sky130_fd_sc_hd__nand2_1", "B fall when A", 3.0, 9.8), _row("sky130_fd_sc_hd__inv_8", "A fall when -", 1.0, 9.8)]
    text = bench.render(rows, 10.0, 1.0, 10, RELEASE, EXTRACTED, "bench", "today", "tt_025C_1v80", [])
    assert "| nand2_1 | 2 | 3 | 9.0 | 3.00 |" in text
    assert "| inv_8 | 1 | 1 | 1.0 | 1.00 |" in text


# ARCS OF THE CELL LISTS
def test_arcs_of_a_cell_list_by_hand():
    # nand2_1: A when B and B when A. a221oi_1: A1, A2, B1 and B2 each with 3 vectors (the other pair not both
    # high, C1 low), and C1 with 9 (neither pair both high). Both edges of each vector.
    found = bench.list_arcs(CASES / "cells_arcs.txt", kits.kit())
    assert found == {"sky130_fd_sc_hd__nand2_1": 4, "sky130_fd_sc_hd__a221oi_1": 42}


def test_projection_follows_the_cell_lists():
    # 1.2 s an arc over 46 release arcs and 10 fault arcs is 1.12 minutes, and with 8 extracted arcs 1.28
    release = {"sky130_fd_sc_hd__nand2_1": 4, "sky130_fd_sc_hd__a221oi_1": 42}
    text = bench.render([_row("sky130_fd_sc_hd__inv_8", "A fall when -", 1.0, 10.0)], 1.2, 1.0, 10, release,
                        EXTRACTED, "bench", "today", "tt_025C_1v80", [])
    assert "the 2 plain first-release cells of cells.txt (46 arcs) and the fault rebuilds (10 arcs) take 1.1 " in text
    assert "the 1 extracted cells of cells_extracted.txt (8 arcs), and with them the same mean gives 1.3 " in text
    assert "not built yet" not in text


def test_missing_or_unknown_cell_list_fails(tmp_path):
    with pytest.raises(kits.KitError, match="does not exist"):
        bench.list_arcs(tmp_path / "absent.txt", kits.kit())
    with pytest.raises(NetlistError):
        bench.list_arcs(CASES / "cells_unknown.txt", kits.kit())
