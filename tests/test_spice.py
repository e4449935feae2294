import argparse
from pathlib import Path

import pytest

from impel import kit
from impel.cell.netlist import read_kit_cell
from impel.cell.network import analyse
from impel.liberty.reader import read_library
from impel.liberty.shipped import LibertyError, read_header
from impel.liberty.writer import CellModel, InputPin, OutputPin, Table, TimingGroup, write_cell_library
from impel.pending import ArcRow
from impel.solver.closedarc import ClosedValue
from impel.verify import check, spice
from impel.verify.judge import JudgeError
from impel.verify.spice import ArcResult, CellResult, VerifyError, VerifyPoint
from impel.ngspice import read_wrdata
from impel.verify.measure import crossing
from impel.verify.transient import Measurement, measure_points, stimulus

NAND4_1 = "sky130_fd_sc_hd__nand4_1"
CORNER = "tt_025C_1v80"
SLEWS = [0.01, 0.2, 1.5]
LOADS = [0.0005, 0.05]
WHEN = {"A": "B&C&D", "B": "A&C&D", "C": "A&B&D", "D": "A&B&C"}


# WRITTEN LIBERTY
def tables(offset=0.0):
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    return {name: Table(SLEWS, LOADS, [[offset + index + 0.1 * row + column for column in range(2)] for row in range(3)])
            for index, name in enumerate(names)}


def nand4_file(folder):
    timing = []
    for pin, when in WHEN.items():
        values = tables()
        timing.append(TimingGroup(pin, "negative_unate", when=when, sdf_cond=when, tables=values))
        timing.append(TimingGroup(pin, "negative_unate", tables=tables(1.0)))
    model = CellModel(NAND4_1, 5.0, [InputPin(pin, 0.002, 0.0021, 0.0019) for pin in WHEN],
                      OutputPin("Y", "!(A&B&C&D)", timing))
    path = folder / CORNER / f"{NAND4_1}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_cell_library(path, read_header(kit.kit().liberty(CORNER)), model, NAND4_1)
    return path


def test_arcs_take_the_when_groups_with_their_positions(tmp_path):
    cell = read_library(nand4_file(tmp_path)).cells[0]
    arcs = spice.liberty_arcs(cell, analyse(read_kit_cell("nand4_1")))
    found = {(arc.pin, arc.edge): arc for arc in arcs}
    assert len(arcs) == 8
    assert found["D", "fall"].position == "bottom" and found["D", "fall"].input_edge == "rise"
    assert found["C", "fall"].position == "intermediate" and found["B", "fall"].position == "intermediate"
    assert found["A", "fall"].position == "top"
    assert found["D", "rise"].side == {"A": 1, "B": 1, "C": 1} and found["D", "rise"].input_edge == "fall"
    assert found["A", "rise"].delay.values[0][0] == pytest.approx(0.0)  # the conditional group, not the default


def test_arcs_of_one_pin_and_an_unknown_pin(tmp_path):
    cell = read_library(nand4_file(tmp_path)).cells[0]
    analysed = analyse(read_kit_cell("nand4_1"))
    assert {arc.pin for arc in spice.liberty_arcs(cell, analysed, ["D"])} == {"D"}
    with pytest.raises(VerifyError, match="no input E"):
        spice.liberty_arcs(cell, analysed, ["E"])


def test_arc_with_one_of_its_two_tables_fails(tmp_path):
    cell = read_library(nand4_file(tmp_path)).cells[0]
    next(group for group in cell.output.timing if group.related_pin == "D" and group.when).tables.pop("fall_transition")
    with pytest.raises(VerifyError, match="not both"):
        spice.liberty_arcs(cell, analyse(read_kit_cell("nand4_1")))


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerifyError, match="no Liberty"):
        spice.verify_cell("nand4_1", lib_dir=tmp_path)


def test_garbled_table_fails(tmp_path):
    path = nand4_file(tmp_path)
    text = path.read_text()
    path.write_text(text.replace('"0, 1"', '"0, x"', 1))
    assert path.read_text() != text
    with pytest.raises(LibertyError, match="garbled"):
        spice.verify_cell("nand4_1", lib_dir=tmp_path)


@pytest.mark.parametrize("when", ["A|B", "!!A", "A&(B)", "A&A"])
def test_garbled_when_fails(when):
    with pytest.raises(VerifyError):
        spice.parse_when(when, "C")


def test_input_edge_follows_sense():
    assert spice.input_edge("negative_unate", "fall") == "rise"
    assert spice.input_edge("positive_unate", "fall") == "fall"
    with pytest.raises(VerifyError):
        spice.input_edge("non_unate", "fall")


# PREDICTED WINDOW
def test_predicted_end_by_hand():
    header = read_header(kit.kit().liberty(CORNER))
    arc = spice.Arc("A", "", {}, "fall", "rise", "negative_unate", "top", None, None)
    point = VerifyPoint("sweep", 0.6, 0.01, (0.2, 0.3), None)
    # full swing 1 ns, input at 50 % after 0.5 ns, then 0.2 ns of delay and 0.3 ns of transition
    assert spice.predicted_end(arc, point, header) == pytest.approx(1.0)
    fast = VerifyPoint("sweep", 0.06, 0.01, (-0.01, 0.02), None)
    assert spice.predicted_end(arc, fast, header) == pytest.approx(0.1)  # never before the ramp's end


# JUDGEMENT OF AN ARC
def point(liberty_delay, ngspice_delay, slew=0.1, load=0.01, transition=0.05):
    reference = Measurement(slew, load, ngspice_delay, transition, Path("run.log"))
    return VerifyPoint("sweep", slew, load, (liberty_delay, transition), ClosedValue(None, None, "", "no value"), reference)


def arc_result(points, position="top", row=None):
    arc = spice.Arc("D", "A&B&C", {"A": 1, "B": 1, "C": 1}, "fall", "rise", "negative_unate", position, None, None)
    return ArcResult(arc, points, [], spice.relative_bound(position), [row] if row else []).summarise()


def test_arc_just_past_its_bound_fails():
    assert arc_result([point(0.10499, 0.1)]).passed
    assert not arc_result([point(0.10501, 0.1)]).passed
    assert arc_result([point(0.10999, 0.1)], "bottom").passed
    assert not arc_result([point(0.11001, 0.1)], "bottom").passed


def test_worst_point_named_with_slew_and_load():
    result = arc_result([point(0.1030, 0.1, slew=0.02), point(0.0125, 0.01, slew=1.2, load=0.0007)])
    worst = result.summaries["liberty"]["delay"]["worst"]
    assert (worst["slew_ps"], worst["load_ff"]) == pytest.approx((1200.0, 0.7))
    assert worst["error_ps"] == pytest.approx(2.5)


def test_histogram_bins_edges():
    ratios = [-1.01, -0.99, -0.49, -0.01, 0.01, 0.26, 0.51, 1.01]  # error over a 5 ps bound, one in each bin
    result = arc_result([point(0.1 + 0.005 * ratio, 0.1) for ratio in ratios])
    assert result.summaries["liberty"]["delay"]["histogram"] == [1] * 8


def left_out(measured, recorded):
    row = ArcRow(NAND4_1, "D", "fall", "A&B&C", "bottom position", {"delay": recorded} if recorded is not None else {})
    return arc_result([point(0.1 + measured, 0.1)], "bottom", row)


def cell_result(results):
    return CellResult(NAND4_1, CORNER, 1, "x.lib", results, [])


def test_left_out_arc_within_its_row_passes():
    result = cell_result([left_out(-0.01364, -13.64)])
    assert [status for status, _, _ in result.verdicts()] == ["LEFT OUT"]
    assert result.passed


def test_left_out_arc_past_its_row_fails():
    result = cell_result([left_out(-0.01370, -13.64)])
    status, _, reasons = result.verdicts()[0]
    assert status == "FAIL" and "over the -13.64 ps" in reasons[0]
    assert not result.passed


def test_left_out_arc_whose_row_records_no_figure_fails_on_a_miss():
    assert not cell_result([left_out(-0.02, None)]).passed
    assert cell_result([left_out(-0.007, None)]).passed  # within the class bound, past 5 %
    assert not cell_result([left_out(-0.001, None)]).passed  # within 5 %, so the row is stale


ROW_KEY = f"arc:{NAND4_1}/D/fall/A&B&C"


def points_of(*delays, transition=None):
    """One point per (Liberty, ngspice) delay in ns, with an equal transition unless one is given."""
    found = []
    for liberty, ngspice in delays:
        reference = Measurement(0.1, 0.01, ngspice, 0.05, Path("run.log"))
        found.append(VerifyPoint("sweep", 0.1, 0.01, (liberty, transition or 0.05), ClosedValue(None, None, "", "no value"),
                                 reference))
    return found


def left_out_points(points, row=None):
    row = row or ArcRow(NAND4_1, "D", "fall", "A&B&C", "bottom position", {"delay": -13.64, "transition": 5.0})
    return arc_result(points, "bottom", row)


@pytest.mark.parametrize("delays", [[(0.10499, 0.1)], [(0.09501, 0.1), (0.1, 0.1)], [(0.1, 0.1), (0.09501, 0.1)],
                                    [(0.01199, 0.01)], [(0.00801, 0.01)]])
def test_left_out_arc_that_meets_signoff_fails_naming_its_row(delays):
    result = cell_result([left_out_points(points_of(*delays))])
    (status, _, reasons), = result.verdicts()
    assert status == "FAIL" and not result.passed
    assert reasons == [f"every point meets 5 % of |ngspice| or 2 ps, so the row {ROW_KEY} is stale; remove the row"]
    assert f"left out, but every point meets 5 % of |ngspice| or 2 ps, so the row {ROW_KEY} is stale; remove the row" \
        in spice.render_text(result)


@pytest.mark.parametrize("delays", [[(0.10501, 0.1)], [(0.09499, 0.1)], [(0.10501, 0.1), (0.1, 0.1)],
                                    [(0.1, 0.1), (0.10501, 0.1)], [(0.01201, 0.01)], [(0.00799, 0.01), (0.01, 0.01)]])
def test_left_out_arc_just_past_signoff_stays_left_out(delays):
    result = cell_result([left_out_points(points_of(*delays))])
    assert [status for status, _, _ in result.verdicts()] == ["LEFT OUT"]
    assert result.passed


def test_left_out_arc_whose_transition_misses_signoff_stays_left_out():
    points = points_of((0.1, 0.1), transition=0.05 * 1.051)
    assert [status for status, _, _ in cell_result([left_out_points(points)]).verdicts()] == ["LEFT OUT"]


def vector(points, row):
    arc = spice.Arc(row.pin, row.when, {}, row.edge, "rise", "negative_unate", "bottom", None, None)
    return ArcResult(arc, points, [], 0.10, [row]).summarise()


def default_group(points, rows):
    arc = spice.Arc("D", "", {}, "fall", "rise", "negative_unate", spice.DEFAULT_POSITION, None, None,
                    [spice.Arc("D", row.when, {}, "fall", "rise", "negative_unate", "bottom", None, None) for row in rows])
    return ArcResult(arc, points, [], 0.10, rows).summarise()


@pytest.mark.parametrize("reverse", [False, True])
def test_row_is_stale_only_when_every_arc_it_leaves_out_meets_signoff(reverse):
    first = ArcRow(NAND4_1, "D", "fall", "A&B&C", "bottom", {"delay": -13.64})
    second = ArcRow(NAND4_1, "D", "fall", "A&B&!C", "bottom", {"delay": -13.64})
    meets, misses = points_of((0.104, 0.1)), points_of((0.108, 0.1))
    # the first vector meets 5 %, the second misses it, and their default group meets it
    results = [vector(meets, first), vector(misses, second), default_group(meets, [first, second])]
    if reverse:
        results.reverse()
    verdicts = {result.arc.when: (status, reasons) for status, result, reasons in cell_result(results).verdicts()}
    assert verdicts["A&B&!C"] == ("LEFT OUT", [])
    for when in ("A&B&C", ""):
        status, reasons = verdicts[when]
        assert status == "FAIL" and reasons == [f"every point meets 5 % of |ngspice| or 2 ps, so the row "
                                                f"{first.key} is stale; remove the row"]
    # a default group that still misses keeps the first row
    results = [vector(meets, first), vector(misses, second), default_group(misses, [first, second])]
    if reverse:
        results.reverse()
    assert [status for status, _, _ in cell_result(results).verdicts()] == ["LEFT OUT"] * 3


def test_fail_line_names_the_worst_slew_first():
    text = spice.render_text(cell_result([arc_result([point(0.2, 0.1, slew=1.5, load=0.0005)])]))
    assert f"FAIL {NAND4_1} D fall when A&B&C: delay at slew 1500.00 ps and load 0.50 fF (sweep) +100.00 ps" in text


# SIGNOFF'S BOUND
def signoff_ratio(result, figure="delay"):
    return result.summaries["liberty"][figure]["signoff"]["ratio"]


@pytest.mark.parametrize("order", [1, -1])
def test_signoff_ratio_by_hand_in_both_orders(order):
    # 8 ps over 100 ps is 0.8 of the class bound and 1.6 of 5 ps; 1.8 ps over 10 ps is 0.9 of 2 ps for both
    points = [point(0.108, 0.1, slew=0.5), point(0.0118, 0.01, slew=0.02)][::order]
    result = arc_result(points, "bottom")
    assert result.passed
    assert result.summaries["liberty"]["delay"]["worst"]["slew_ps"] == pytest.approx(20.0)
    found = result.summaries["liberty"]["delay"]["signoff"]
    assert found["ratio"] == pytest.approx(1.6)
    assert (found["slew_ps"], found["error_ps"], found["bound_ps"]) == pytest.approx((500.0, 8.0, 5.0))


def test_signoff_ratio_just_past_five_percent():
    assert signoff_ratio(arc_result([point(0.10501, 0.1)], "bottom")) == pytest.approx(1.002)
    assert signoff_ratio(arc_result([point(0.10499, 0.1)], "bottom")) == pytest.approx(0.998)
    # 5.001 ps over 5 ps prints as 1.000, so the line says which side of the bound it lies
    text = spice.render_text(cell_result([arc_result([point(0.105001, 0.1)], "bottom")]))
    assert ("  delay against signoff's 5 % or 2 ps (Liberty): worst ratio 1.000 (over) at slew 100.00 ps and load "
            "10.00 fF (sweep), +5.00 ps where 5.00 ps is allowed") in text
    assert text.splitlines()[-1].startswith(f"PASS {NAND4_1} D fall")
    text = spice.render_text(cell_result([arc_result([point(0.104999, 0.1)], "bottom")]))
    assert "worst ratio 1.000 (within)" in text


def test_signoff_ratio_in_the_record(monkeypatch):
    monkeypatch.setattr(spice.ngspice, "version", lambda: "ngspice-45")
    record = spice.document(cell_result([arc_result([point(0.108, 0.1)], "intermediate")]))
    assert record["arcs"][0]["signoff_ratio"] == pytest.approx({"delay": 1.6, "transition": 0.0})
    assert record["arcs"][0]["status"] == "PASS"


def test_signoff_ratio_without_a_value_or_reference():
    result = arc_result([point(0.108, 0.1)])
    assert result.summaries["closed"]["delay"]["signoff"] is None  # the closed forms gave no value
    assert "no value at 1 points" in spice.render_text(cell_result([result]))
    missing = point(0.108, 0.1)
    missing.reference = None
    with pytest.raises(JudgeError, match="no ngspice reference"):
        arc_result([missing])


# COMMAND
def arguments(tmp_path, **changes):
    values = dict(cell="nand4_1", spice=True, leakage=False, point=[], pin=[], pending=None, corner=CORNER,
                  lib_dir=str(tmp_path), fit=str(tmp_path), json=None, seed=1, pdk="sky130A", netlist="plain")
    values.update(changes)
    return argparse.Namespace(**values)


def test_command_needs_spice(tmp_path):
    with pytest.raises(VerifyError, match="--spice"):
        check.main(arguments(tmp_path, spice=False))


def test_point_and_pin_together_refused(tmp_path):
    with pytest.raises(VerifyError, match="--pin"):
        check.main(arguments(tmp_path, point=["D:fall:0.2:0.05"], pin=["D"]))


def test_point_mode_missing_liberty_fails(tmp_path):
    with pytest.raises(VerifyError, match="no Liberty"):
        check.main(arguments(tmp_path, point=["D:fall:0.2:0.05"]))


def test_point_parses():
    point = check.parse_point("D:fall:0.2:0.05")
    assert (point.pin, point.edge, point.slew, point.load) == ("D", "fall", 0.2, 0.05)


@pytest.mark.parametrize("text", ["D:fall:0.2", "D:down:0.2:0.05", "D:fall:x:0.05", "D:fall:0.2:-1"])
def test_garbled_point_fails(text):
    with pytest.raises(VerifyError):
        check.parse_point(text)


# ONE POINT BY HAND
@pytest.mark.ngspice
def test_verify_point_against_the_raw_waveform():
    header = read_header(kit.kit().liberty(CORNER))
    arc = spice.Arc("A", "B&C&D", {"B": 1, "C": 1, "D": 1}, "rise", "fall", "negative_unate", "top", None, None)
    point = VerifyPoint("sweep", 0.3173, 0.0213, (0.25, 0.35), None)
    end = spice.predicted_end(arc, point, header)
    measured = measure_points(NAND4_1, [stimulus("A", arc.side, "fall", point.slew, point.load, "rise", end)],
                              thresholds=header, tag="test-verify-hand", waveform=True, cache=False)[0]

    wave = read_wrdata(measured.log.parent / "p0_wave.txt")
    time, input_voltage, output_voltage = wave[:, 0], wave[:, 1], wave[:, 2]
    delay = crossing(time, output_voltage, 0.9, "rise") - crossing(time, input_voltage, 0.9, "fall")
    transition = crossing(time, output_voltage, 1.44, "rise") - crossing(time, output_voltage, 0.36, "rise")
    assert measured.delay > 0.05
    assert abs(delay * 1e9 - measured.delay) < 5e-5
    assert abs(transition * 1e9 - measured.transition) < 5e-5


def test_point_mode_holds_a_bottom_arc_to_the_class_bound(tmp_path, monkeypatch):
    cell = read_library(nand4_file(tmp_path)).cells[0]
    analysed = analyse(read_kit_cell("nand4_1"))
    header = read_header(kit.kit().liberty(CORNER))
    # the written fall delay at the grid point (0.2 ns, 0.05 pF) is 3.1 ns; ngspice stands in at 2.9 ns
    monkeypatch.setattr(check, "measure_arc", lambda *args, **options: [Measurement(0.2, 0.05, 2.9, 4.1, Path("run.log"))])
    verdicts, _ = check.check_point(cell, analysed, header, check.parse_point("D:fall:0.2:0.05"), CORNER)
    delay = next(verdict for group, figure, verdict in verdicts if figure == "delay")
    assert delay.limit == pytest.approx(0.29) and delay.passed  # 10 %, where 5 % would miss
    verdicts, _ = check.check_point(cell, analysed, header, check.parse_point("A:fall:0.2:0.05"), CORNER)
    delay = next(verdict for group, figure, verdict in verdicts if figure == "delay")
    assert delay.limit == pytest.approx(0.145) and not delay.passed
