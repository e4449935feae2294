import json
import shutil
from pathlib import Path

import pytest

from impel import cli
from impel.cell.netlist import read_kit_cell
from impel.cell.network import analyse
from impel.liberty.reader import read_library
from impel.liberty.shipped import LibertyError
from impel.liberty.table import interpolate
from impel.liberty.writer import CellModel, InputPin, OutputPin, Table, TimingGroup
from impel.pending import ArcRow
from impel.solver.closed import ClosedFormError
from impel.solver.closedarc import ClosedValue
from impel.verify import report, spice
from impel.verify.spice import ArcResult, VerifyError, VerifyPoint
from impel.verify.transient import Measurement

CASE = Path(__file__).parent / "cases" / "default_group_a221oi_1.lib"
A221OI_1 = "sky130_fd_sc_hd__a221oi_1"
INV_8 = "sky130_fd_sc_hd__inv_8"
CORNER = "tt_025C_1v80"
SLOWEST_FALL = "A2&!B1&!B2&!C1"  # the case's slowest vector on cell_fall and fall_transition
SLOWEST_RISE = "A2&!B1&B2&!C1"  # on cell_rise
SLOWEST_RISE_TRANSITION = "A2&B1&!B2&!C1"  # on rise_transition


# TWO VECTORS BY HAND
def table(values):
    return Table([0.1, 1.0], [0.001, 0.01], values)


def vector(when, position, values):
    return spice.Arc("A1", when, {}, "fall", "rise", "negative_unate", position, table(values), table(values))


def default_of(first, second):
    slowest = [[max(one, two) for one, two in zip(row_one, row_two)]
               for row_one, row_two in zip(first.delay.values, second.delay.values)]
    return spice.Arc("A1", "", {}, "fall", "rise", "negative_unate", spice.DEFAULT_POSITION, table(slowest), table(slowest),
                     [first, second])


def measurement(delay, transition):
    return Measurement(0.1, 0.001, delay, transition, Path("run.log"))


# the bottom vector is the slower at the smallest load, the top one at the largest
TOP = vector("A2&!B1&!B2&!C1", "top", [[0.10, 0.20], [0.30, 0.40]])
BOTTOM = vector("A2&B1&!B2&!C1", "bottom", [[0.12, 0.18], [0.30, 0.45]])


@pytest.mark.parametrize("load, slower, relative", [(0.001, BOTTOM, 0.10), (0.01, TOP, 0.05)])
def test_default_group_is_judged_against_the_slower_vector(load, slower, relative):
    arc = default_of(TOP, BOTTOM)
    model = interpolate(arc.delay, 0.1, load)
    values = [Measurement(0.1, load, interpolate(item.delay, 0.1, load), interpolate(item.transition, 0.1, load),
                          Path("run.log")) for item in arc.vectors]
    point = VerifyPoint("corner", 0.1, load, (model, model), None)
    spice.take_slowest(arc, point, values)
    assert point.reference.delay == model == max(value.delay for value in values)
    assert point.slowest == {"delay": slower.when, "transition": slower.when}
    assert point.bounds == {"delay": relative, "transition": relative}
    assert point.judgement("liberty", "delay", None).passed

    # just past the bound of the slower vector
    for error, passed in ((0.99, True), (1.01, False)):
        point.liberty = (model * (1.0 + error * relative), model)
        assert point.judgement("liberty", "delay", None).passed is passed


def test_delay_and_transition_take_their_own_slowest_vector():
    arc = default_of(TOP, BOTTOM)
    point = VerifyPoint("corner", 0.1, 0.001, (0.100, 0.060), None)
    spice.take_slowest(arc, point, [measurement(0.100, 0.050), measurement(0.090, 0.060)])
    assert (point.reference.delay, point.reference.transition) == (0.100, 0.060)
    assert point.bounds == {"delay": 0.05, "transition": 0.10}
    point = VerifyPoint("corner", 0.1, 0.001, (0.100, 0.060), None)
    spice.take_slowest(arc, point, [measurement(0.090, 0.060), measurement(0.100, 0.050)])
    assert point.bounds == {"delay": 0.10, "transition": 0.05}


@pytest.mark.parametrize("values", [
    [measurement(0.1, 0.05)],
    [measurement(0.1, 0.05), measurement(float("nan"), 0.05)],
    [measurement(0.1, 0.05), measurement(0.1, None)],
])
def test_missing_or_garbled_vector_value_fails(values):
    arc = default_of(TOP, BOTTOM)
    with pytest.raises(VerifyError):
        spice.take_slowest(arc, VerifyPoint("corner", 0.1, 0.001, (0.1, 0.05), None), values)


def test_closed_forms_of_a_default_group_take_the_slowest():
    values = [ClosedValue(0.10, 0.05, "fast", ""), ClosedValue(0.12, 0.04, "slow", "")]
    slowest = spice.slowest_closed(values)
    assert (slowest.delay, slowest.transition) == (0.12, 0.05)
    assert spice.slowest_closed(values[::-1]).delay == 0.12
    assert spice.slowest_closed([values[0], ClosedValue(None, None, "", "no root")]).delay is None


# ARCS OF THE CASE
def case_cell():
    return read_library(CASE).cells[0]


def test_three_vectors_make_one_default_arc_per_edge():
    cell = case_cell()
    arcs = spice.liberty_arcs(cell, analyse(read_kit_cell("a221oi_1")), ["A1"])
    defaults, same = spice.default_arcs(cell, arcs, ["A1"])
    assert same == []
    assert [(arc.edge, len(arc.vectors), arc.label) for arc in defaults] == [("rise", 3, "A1 rise default group"),
                                                                             ("fall", 3, "A1 fall default group")]
    assert all(arc.input_edge == "fall" for arc in defaults if arc.edge == "rise")


def single_vector_cell(default_offset):
    tables = {kind: Table([0.01, 1.5], [0.0005, 0.05], [[0.1, 0.2], [0.3, 0.4]])
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    default = {kind: Table(value.index_1, value.index_2, [[entry + default_offset for entry in row] for row in value.values])
               for kind, value in tables.items()}
    timing = [TimingGroup("A", "negative_unate", when="B&C&D", sdf_cond="B&C&D", tables=tables),
              TimingGroup("A", "negative_unate", tables=default)]
    return CellModel("sky130_fd_sc_hd__nand4_1", 5.0, [InputPin(pin, 0.002, 0.002, 0.002) for pin in "ABCD"],
                     OutputPin("Y", "!(A&B&C&D)", timing))


def test_default_equal_to_its_only_vector_is_named_and_not_simulated():
    cell = single_vector_cell(0.0)
    arcs = spice.liberty_arcs(cell, analyse(read_kit_cell("nand4_1")), ["A"])
    defaults, same = spice.default_arcs(cell, arcs, ["A"])
    assert defaults == []
    assert same == ["SAME sky130_fd_sc_hd__nand4_1 A rise default group: equal to the group when B&C&D at every entry",
                    "SAME sky130_fd_sc_hd__nand4_1 A fall default group: equal to the group when B&C&D at every entry"]


def test_default_unlike_its_only_vector_is_simulated():
    cell = single_vector_cell(1e-6)
    arcs = spice.liberty_arcs(cell, analyse(read_kit_cell("nand4_1")), ["A"])
    defaults, same = spice.default_arcs(cell, arcs, ["A"])
    assert same == [] and [len(arc.vectors) for arc in defaults] == [1, 1]


def test_pin_without_when_has_no_default_arc():
    tables = {kind: Table([0.01, 1.5], [0.0005, 0.05], [[0.1, 0.2], [0.3, 0.4]])
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    cell = CellModel(INV_8, 5.0, [InputPin("A", 0.002, 0.002, 0.002)],
                     OutputPin("Y", "!A", [TimingGroup("A", "negative_unate", tables=tables)]))
    arcs = spice.liberty_arcs(cell, analyse(read_kit_cell("inv_8")))
    assert [arc.label for arc in arcs] == ["A rise when -", "A fall when -"]
    assert spice.default_arcs(cell, arcs) == ([], [])


def test_pin_with_when_and_no_default_group_fails():
    cell = single_vector_cell(0.0)
    cell.output.timing = cell.output.timing[:1]
    arcs = spice.liberty_arcs(cell, analyse(read_kit_cell("nand4_1")), ["A"])
    with pytest.raises(VerifyError, match="0 timing groups without a when"):
        spice.default_arcs(cell, arcs, ["A"])


def test_default_without_an_edge_its_vectors_have_fails():
    cell = single_vector_cell(0.0)
    for kind in ("cell_fall", "fall_transition"):
        cell.output.timing[1].tables.pop(kind)
    arcs = spice.liberty_arcs(cell, analyse(read_kit_cell("nand4_1")), ["A"])
    with pytest.raises(VerifyError, match="no fall tables"):
        spice.default_arcs(cell, arcs, ["A"])


# THE CASE AGAINST FAKE NGSPICE
def vector_tables(path):
    """Each vector group of the Liberty by its side inputs, for fake ngspice values read from the tables."""
    cell = read_library(path).cells[0]
    return {tuple(sorted(spice.parse_when(group.when, group.related_pin).items())): group
            for group in cell.output.timing if group.when}


@pytest.fixture
def fake_ngspice(monkeypatch):
    """Stands in for the fit, the solver and ngspice; each vector measures as its own Liberty table."""
    groups = {}

    def measure(cell, stimuli, **options):
        options["sessions_cpu"].append({"log": "fake.log", "points": len(stimuli), "cpu_seconds": 0.0})
        found = []
        for item in stimuli:
            group = groups[item.side]
            delay = interpolate(group.tables[f"cell_{item.output_edge}"], item.slew, item.load)
            transition = interpolate(group.tables[f"{item.output_edge}_transition"], item.slew, item.load)
            found.append(Measurement(item.slew, item.load, delay, transition, Path("fake.log")))
        return found

    def no_tinref(*args):
        raise ClosedFormError("no closed forms in this test")

    monkeypatch.setattr(spice, "load_fit", lambda *args: None)
    monkeypatch.setattr(spice, "build_arc", lambda *args: None)
    monkeypatch.setattr(spice, "tinref_slew", no_tinref)
    monkeypatch.setattr(spice, "closed_values",
                        lambda arc, fit, header, slews, loads: [ClosedValue(None, None, "", "none")] * len(slews))
    monkeypatch.setattr(spice, "measure_points", measure)
    return groups


def place(tmp_path, text=None):
    path = tmp_path / CORNER / f"{A221OI_1}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    if text is None:
        shutil.copy(CASE, path)
    else:
        path.write_text(text)
    return path


def verdicts(result):
    return {arc_result.arc.label: status for status, arc_result, _ in result.verdicts()}


def test_default_group_that_is_the_slowest_passes(tmp_path, fake_ngspice):
    fake_ngspice.update(vector_tables(place(tmp_path)))
    result = spice.verify_cell("a221oi_1", lib_dir=tmp_path, pins=["A1"])
    found = verdicts(result)
    assert len(found) == 8 and set(found.values()) == {"PASS"}
    assert result.passed and result.same == []

    # rise and fall are slowest on different vectors, and so are delay and transition at rise
    by_label = {item.arc.label: item for item in result.results}
    fall = by_label["A1 fall default group"].points
    rise = by_label["A1 rise default group"].points
    assert {point.slowest["delay"] for point in fall} == {SLOWEST_FALL}
    assert {point.slowest["delay"] for point in rise} == {SLOWEST_RISE}
    assert {point.slowest["transition"] for point in rise} == {SLOWEST_RISE_TRANSITION}
    asked = len(fall) * 3 + len(rise) * 3 + sum(len(item.points) for item in result.results[:6])
    assert result.sessions[0]["points"] == result.transients < asked


def test_default_group_below_the_slowest_fails(tmp_path, fake_ngspice):
    text = CASE.read_text()
    head, tail = text.rsplit('"-0.05, 0.4"', 1)  # the default group's cell_fall at 1.5 ns and 0.05 pF
    path = place(tmp_path, head + '"-0.05, 0.3"' + tail)
    fake_ngspice.update(vector_tables(path))
    result = spice.verify_cell("a221oi_1", lib_dir=tmp_path, pins=["A1"])
    found = verdicts(result)
    assert found.pop("A1 fall default group") == "FAIL"
    assert set(found.values()) == {"PASS"}
    assert not result.passed
    text = spice.render_text(result)
    # the planted corner pulls the interpolated table down at the sweep point nearest to it
    assert (f"FAIL {A221OI_1} A1 fall default group: delay at slew 1397.48 ps and load 15.69 fF "
            f"(sweep, slowest when {SLOWEST_FALL}) -28.27 ps") in text


def rows_file(tmp_path, keys):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}  worst delay -120.00 ps\n" for key in keys))
    return path


def test_default_left_out_with_the_vector_that_supplies_it(tmp_path, fake_ngspice):
    text = CASE.read_text()
    head, tail = text.rsplit('"-0.05, 0.4"', 1)
    path = place(tmp_path, head + '"-0.05, 0.3"' + tail)
    fake_ngspice.update(vector_tables(path))
    supplier = rows_file(tmp_path, [f"arc:{A221OI_1}/A1/fall/{SLOWEST_FALL}"])
    result = spice.verify_cell("a221oi_1", lib_dir=tmp_path, pins=["A1"], pending=supplier)
    assert verdicts(result)["A1 fall default group"] == "LEFT OUT" and result.passed

    # a vector that supplies no entry of the default group leaves it in, to be judged by its bound
    other = rows_file(tmp_path, [f"arc:{A221OI_1}/A1/fall/{SLOWEST_RISE}"])
    result = spice.verify_cell("a221oi_1", lib_dir=tmp_path, pins=["A1"], pending=other)
    assert verdicts(result)["A1 fall default group"] == "FAIL"


def test_pending_row_naming_no_group_fails(tmp_path, fake_ngspice):
    place(tmp_path)
    with pytest.raises(LibertyError, match=r"arc:sky130_fd_sc_hd__a221oi_1/A1/fall/A2&B1 names no timing group"):
        spice.verify_cell("a221oi_1", lib_dir=tmp_path, pins=["A1"], pending=rows_file(tmp_path, [
            f"arc:{A221OI_1}/A1/fall/A2&B1"]))


# ROWS OF A DEFAULT ARC
def default_result(error, rows):
    arc = spice.Arc("A1", "", {}, "fall", "rise", "negative_unate", spice.DEFAULT_POSITION, None, None, ["v1", "v2"])
    reference = Measurement(0.1, 0.01, 0.1, 0.05, Path("run.log"))
    point = VerifyPoint("sweep", 0.1, 0.01, (0.1 + error, 0.05), ClosedValue(None, None, "", ""), reference,
                        {"delay": 0.05, "transition": 0.05}, {"delay": "v1", "transition": "v1"})
    return ArcResult(arc, [point], [], 0.05, rows).summarise()


def row(when, delay):
    return ArcRow(A221OI_1, "A1", "fall", when, "reason", {"delay": delay})


def test_default_left_out_by_two_rows_is_held_to_the_larger():
    rows = [row("v1", -3.0), row("v2", 12.0)]
    assert default_result(0.01199, rows).within_row() == []
    assert "over the +12.00 ps its arc rows record" in default_result(0.01201, rows).within_row()[0]
    assert default_result(0.01199, rows[::-1]).within_row() == []


def test_report_labels_a_default_group():
    record = {"cell": A221OI_1}
    assert report.arc_label(record, {"pin": "A1", "edge": "fall", "when": "", "default": True}) == \
        "a221oi_1 A1 fall default group"
    assert report.arc_label(record, {"pin": "A1", "edge": "fall", "when": ""}) == "a221oi_1 A1 fall when -"


# EXIT STATUS OF THE DENSE CHECK
def planted(tmp_path):
    text = CASE.read_text()
    head, tail = text.rsplit('"-0.05, 0.4"', 1)
    return place(tmp_path, head + '"-0.05, 0.3"' + tail)


def dense(tmp_path, *options):
    return cli.main(["verify", "a221oi_1", "--spice", "--pin", "A1", "--lib-dir", str(tmp_path), *options])


def test_dense_check_exits_0_on_a_pass_and_1_on_a_miss(tmp_path, fake_ngspice):
    fake_ngspice.update(vector_tables(place(tmp_path)))
    assert dense(tmp_path) == 0
    planted(tmp_path)
    assert dense(tmp_path) == 1


def test_left_out_default_worse_than_its_row_exits_1(tmp_path, fake_ngspice, capsys):
    fake_ngspice.update(vector_tables(planted(tmp_path)))
    within = rows_file(tmp_path, [f"arc:{A221OI_1}/A1/fall/{SLOWEST_FALL}"])
    assert dense(tmp_path, "--pending", str(within)) == 0
    assert f"LEFT OUT {A221OI_1} A1 fall default group" in capsys.readouterr().out

    worse = tmp_path / "worse"
    worse.write_text(f"arc:{A221OI_1}/A1/fall/{SLOWEST_FALL}  worst delay -28.00 ps\n")
    assert dense(tmp_path, "--pending", str(worse)) == 1
    assert "worst delay -28.27 ps is over the -28.00 ps its arc row records" in capsys.readouterr().out


def test_record_and_report_of_a_default_group(tmp_path, fake_ngspice, monkeypatch):
    fake_ngspice.update(vector_tables(place(tmp_path)))
    result = spice.verify_cell("a221oi_1", lib_dir=tmp_path, pins=["A1"])
    monkeypatch.setattr(spice.ngspice, "version", lambda: "ngspice-45")
    record = json.loads(json.dumps(spice.document(result)))
    arc = next(item for item in record["arcs"] if item["default"])
    assert arc["side"] is None and len(arc["vectors"]) == 3 and arc["rows"] == []
    assert len(arc["points"][0]["vectors_ngspice"]) == 3
    text = report.render([record], 1.0, "command", "date")
    assert "| a221oi_1 A1 rise default group | default | 10 % |" in text  # every vector at the bottom


# SHARED TRANSIENTS
def test_default_group_adds_only_its_zero_crossings(tmp_path, fake_ngspice, monkeypatch):
    fake_ngspice.update(vector_tables(place(tmp_path)))
    asked = []
    measure = spice.measure_points

    def counting(cell, stimuli, **options):
        asked.append(list(stimuli))
        return measure(cell, stimuli, **options)

    monkeypatch.setattr(spice, "measure_points", counting)
    result = spice.verify_cell("a221oi_1", lib_dir=tmp_path, pins=["A1"])
    (distinct,) = asked
    default = [item for item in result.results if item.arc.vectors]
    vectors = [item for item in result.results if not item.arc.vectors]
    own = {(tuple(sorted(item.arc.side.items())), item.arc.edge, point.slew, point.load)
           for item in vectors for point in item.points}
    extra = sum(len(group.arc.vectors) for group in default for point in group.points
                if point.kind not in ("corner", "sweep"))
    assert result.transients == len(distinct) <= len(own) + extra
    for group in default:
        for point in group.points:
            if point.kind in ("corner", "sweep"):
                for member in group.arc.vectors:
                    assert (tuple(sorted(member.side.items())), member.edge, point.slew, point.load) in own


def copy(predicted_end, slew=0.1):
    return spice.stimulus("A1", {"A2": 1}, "fall", slew, 0.001, "rise", predicted_end)


@pytest.mark.parametrize("ends", [(0.5, 0.8), (0.8, 0.5)])
def test_shared_stimulus_keeps_the_latest_end_in_either_order(ends):
    distinct, where = spice.shared_stimuli([copy(ends[0]), copy(0.3, slew=0.2), copy(ends[1])])
    assert [item.slew for item in distinct] == [0.1, 0.2] and where == [0, 1, 0]
    assert distinct[0].predicted_end == 0.8


def test_stimuli_of_other_vectors_are_not_shared():
    other = spice.stimulus("A1", {"A2": 0}, "fall", 0.1, 0.001, "rise", 0.5)
    distinct, where = spice.shared_stimuli([copy(0.5), other])
    assert len(distinct) == 2 and where == [0, 1]


def test_row_of_an_arc_that_now_meets_signoff_exits_1(tmp_path, fake_ngspice, capsys):
    fake_ngspice.update(vector_tables(place(tmp_path)))
    stale = rows_file(tmp_path, [f"arc:{A221OI_1}/A1/fall/{SLOWEST_FALL}"])
    assert dense(tmp_path, "--pending", str(stale)) == 1
    assert (f"so the row arc:{A221OI_1}/A1/fall/{SLOWEST_FALL} is stale; remove the row"
            in capsys.readouterr().out)
