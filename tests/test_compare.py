import argparse
import copy
import hashlib
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from impel import cli
from impel import compare as comparison
from impel.compare import (EDGES, CompareError, Entry, bin_index, histogram, median_error, read_configuration,
                           read_rows, worst_entries)

CASES = Path(__file__).parent / "cases"
SHIPPED = "tt_025C_1v80"
CELL = "compare_nand2"
FOLDER = Path("build/signoff/impel")
TABLE = FOLDER / "models" / "reference.tt.csv"
LIBRARY = Path("build/lib/compare_nand2.lib")

# signed errors of the rows of compare_reference.csv, in file order
ERRORS = [-20.0, 25.0, -50.0, 0.0, 12.5, 50.0, -25.0, -10.0, 5.0, -6.25, 100.0, 125.0]


# signoff's transient points: errors of +1 %, -4 % against the slowest of two side states, and +2 %
POINTS = [
    {"name": f"{CELL}/tt/leakage/A", "status": "pass", "text": "leakage"},
    {"name": f"{CELL}/tt/delay/A-Y/fall", "status": "pass", "gate": True, "table_ps": 50.5, "ngspice_ps": [50.0, 50.0]},
    {"name": f"{CELL}/tt/slew/A-Y/fall", "status": "pass", "gate": True, "table_ps": 96.0, "ngspice_ps": [80.0, 100.0]},
    {"name": f"{CELL}/tt/delay/B-Y/rise", "status": "pass", "gate": True, "table_ps": -20.4, "ngspice_ps": [-20.0]},
]


def entry(error, line, kit=40.0):
    return Entry(CELL, "A-Y", "cell_rise", 10.0, 1.0, kit * (1.0 + error / 100.0), kit, line)


def report(count=12, figure=22.5, library=LIBRARY, digest=None):
    if digest is None:
        digest = hashlib.sha256(Path(library).read_bytes()).hexdigest()
    return {
        "figures": {"kit_median_error_tt_plain_pct": figure},
        "checks": {"reference": {"items": [
            {"name": "tt/plain", "status": "pass",
             "text": f"{figure:.3f} % (at most 25), the median of {count} entries; {CELL} is furthest, at {figure:.1f}%"},
        ]}, "arcs": {"items": copy.deepcopy(POINTS)}},
        "inputs": {str(library): digest},
    }


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A signoff run of configuration impel on the hand-made library, in a fresh project folder."""
    monkeypatch.chdir(tmp_path)
    LIBRARY.parent.mkdir(parents=True)
    shutil.copy(CASES / "compare_nand2.lib", LIBRARY)
    TABLE.parent.mkdir(parents=True)
    shutil.copy(CASES / "compare_reference.csv", TABLE)
    (FOLDER / "report.json").write_text(json.dumps(report()))
    return tmp_path


def write_table(text):
    TABLE.write_text(text)


def table_lines():
    return (CASES / "compare_reference.csv").read_text().splitlines(keepends=True)


def compare(capsys, *argv):
    status = cli.main(["compare", "--shipped", SHIPPED, *[str(word) for word in argv]])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# BINS
@pytest.mark.parametrize("position", range(len(EDGES)))
def test_a_value_on_an_edge_counts_in_the_bin_above(position):
    edge = EDGES[position]
    assert bin_index(edge) == position + 1
    assert bin_index(math.nextafter(edge, math.inf)) == position + 1
    assert bin_index(math.nextafter(edge, -math.inf)) == position


def test_histogram_counts_every_entry_once():
    counts = histogram([entry(error, line) for line, error in enumerate([-80.0, -50.0, -0.5, 0.0, 4.9, 5.0, 60.0])])
    assert counts == [1, 1, 0, 0, 1, 2, 1, 0, 0, 1]


# MEDIAN AND WORST
@pytest.mark.parametrize("errors", [[2.0, -30.0, 7.0], [7.0, -30.0, 2.0]])
def test_median_of_unequal_errors_in_both_orders(errors):
    assert median_error([entry(error, line) for line, error in enumerate(errors)]) == pytest.approx(7.0, abs=1e-9)


@pytest.mark.parametrize("errors", [[1.0, -8.0, 3.0, 20.0], [20.0, 3.0, -8.0, 1.0]])
def test_median_of_an_even_count_is_the_mean_of_the_middle_two(errors):
    assert median_error([entry(error, line) for line, error in enumerate(errors)]) == pytest.approx(5.5, abs=1e-9)


def test_median_of_nothing_fails():
    with pytest.raises(CompareError, match="no entry"):
        median_error([])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_entry_is_the_largest_magnitude_in_both_orders(order):
    entries = [entry(error, line) for line, error in enumerate([12.0, -40.0, 39.0])][::order]
    assert worst_entries(entries, 1)[0].line == 1


@pytest.mark.parametrize("order", [1, -1])
def test_five_worst_leave_out_the_least_in_both_orders(order):
    entries = [entry(error, line) for line, error in enumerate([-9.0, 3.0, 30.0, -2.0, 11.0, 4.0])][::order]
    assert [item.line for item in worst_entries(entries, 5)] == [2, 4, 0, 5, 1]


def test_equal_errors_keep_the_earlier_line_first():
    entries = [Entry(CELL, "A-Y", "cell_rise", 10.0, 1.0, 36.0, 40.0, 7), Entry(CELL, "A-Y", "cell_rise", 10.0, 1.0, 44.0, 40.0, 3)]
    assert [item.line for item in worst_entries(entries, 2)] == [3, 7]


def test_error_is_taken_against_the_kit_magnitude():
    assert Entry(CELL, "A-Y", "cell_fall", 10.0, 1.0, 20.0, -80.0, 2).error == 125.0
    assert Entry(CELL, "A-Y", "cell_fall", 10.0, 1.0, -100.0, -80.0, 2).error == -25.0


# THE HAND-MADE RUN
def test_median_of_the_hand_made_table_by_hand(run):
    configuration = read_configuration("impel", SHIPPED, "tt")
    assert [item.error for item in configuration.entries] == ERRORS
    # |error| sorted: 0, 5, 6.25, 10, 12.5, 20, 25, 25, 50, 50, 100, 125; the middle two are 20 and 25
    assert configuration.median == 22.5
    assert configuration.agrees


def test_entries_take_slew_from_the_row_and_load_from_the_column(run):
    configuration = read_configuration("impel", SHIPPED, "tt")
    worst = worst_entries(configuration.entries, 1)[0]
    assert (worst.arc, worst.kind, worst.line) == ("B-Y@A", "rise_transition", 13)
    assert worst.slew == pytest.approx(100.0)
    assert worst.load == pytest.approx(1.0)
    assert histogram(configuration.entries) == [0, 1, 2, 2, 0, 1, 1, 1, 1, 3]


def test_printed_histograms_medians_and_worst(run, capsys):
    status, out, _ = compare(capsys, "--config", "impel")
    assert status == 0
    lines = out.splitlines()
    arc = next(line for line in lines if line.strip().startswith("B-Y@A "))
    assert arc.split()[1:13] == ["0", "0", "0", "1", "0", "0", "0", "0", "0", "2", "100.00", "%"]
    assert "cell_rise rise_transition" in arc
    assert ("worst rise_transition at slew 100.0 ps, load 1.00 fF: ours 20.00 ps, kit -80.00 ps, error +125.0 %"
            in out)
    assert ("median |error| 22.50000 % from the table, 22.50000 % as kit_median_error_tt_plain_pct in the report, "
            "0.00000 points apart") in out
    assert any(line.split()[:2] == ["cell_fall", "10.00"] for line in lines)


# LIMITS
@pytest.mark.parametrize("offset, status", [(0.00099, 0), (-0.00099, 0), (0.00101, 1), (-0.00101, 1)])
def test_median_must_agree_with_signoff_within_a_thousandth_of_a_point(run, capsys, offset, status):
    (FOLDER / "report.json").write_text(json.dumps(report(figure=22.5 + offset)))
    found, out, _ = compare(capsys, "--config", "impel", "--report", "reports/compare-tt.md")
    assert found == status
    assert Path("reports/compare-tt.md").exists() == (status == 0)
    assert ("the medians differ" in out) == (status == 1)


@pytest.mark.parametrize("factor, passes", [(1 + 0.9e-5, True), (1 - 0.9e-5, True), (1 + 1.1e-5, False),
                                            (1 - 1.1e-5, False)])
def test_own_value_must_be_the_library_value_within_rounding(run, factor, passes):
    lines = table_lines()
    lines[1] = lines[1].replace(",0 0,20,25", f",0 0,{20 * factor!r},25")
    write_table("".join(lines))
    if passes:
        read_configuration("impel", SHIPPED, "tt")
    else:
        with pytest.raises(CompareError, match=rf"{TABLE}:2: own_ps .* is not the 20 ps of {LIBRARY}"):
            read_configuration("impel", SHIPPED, "tt")


# MISSING AND GARBLED INPUTS
def test_missing_table_fails_with_its_path(run):
    TABLE.unlink()
    with pytest.raises(CompareError, match=f"{TABLE} does not exist"):
        read_configuration("impel", SHIPPED, "tt")


@pytest.mark.parametrize("line, old, new, message", [
    (3, ",40,32", ",4O,32", ":3: own_ps is not a number: '4O'"),
    (4, ",200,400", ",200,nan", ":4: kit_ps is not a finite number: 'nan'"),
    (5, ",30,30", ",30,0", ":5: kit_ps is zero"),
    (6, "cell_rise", "cell_ris", ":6: unknown table kind 'cell_ris'"),
    (7, ",1 2,", ",1,", ":7: index '1' is not two whole numbers"),
    (8, ",15,20", ",15", ":8: 6 fields, the header has 7"),
    (9, "compare_nand2", "", ":9: cell is empty"),
    (10, ",cell_fall,1 1,", ",cell_fall,0 0,", ":10: the entry of line 8 again"),
])
def test_garbled_line_fails_with_path_and_line(run, line, old, new, message):
    lines = table_lines()
    assert old in lines[line - 1]
    lines[line - 1] = lines[line - 1].replace(old, new, 1)
    write_table("".join(lines))
    with pytest.raises(CompareError, match="^" + re.escape(f"{TABLE}{message}")):
        read_rows(TABLE)


def test_missing_column_fails(run):
    lines = table_lines()
    lines[0] = lines[0].replace("kit_ps", "kit")
    write_table("".join(lines))
    with pytest.raises(CompareError, match=f"^{TABLE}:1: no column kit_ps"):
        read_rows(TABLE)


def test_empty_table_fails(run):
    write_table("")
    with pytest.raises(CompareError, match=f"^{TABLE}:1: no header"):
        read_rows(TABLE)


@pytest.mark.parametrize("count", [11, 13])
def test_row_count_must_be_the_report_count(run, count):
    (FOLDER / "report.json").write_text(json.dumps(report(count=count)))
    with pytest.raises(CompareError, match=f"^{TABLE}:13: 12 entries, but .* of {count}"):
        read_configuration("impel", SHIPPED, "tt")


@pytest.mark.parametrize("line, old, new, message", [
    (2, "A-Y", "C-Y", ":2: build/lib/compare_nand2.lib has no combinational arc C-Y"),
    (2, "combinational", "rising_edge", ":2: build/lib/compare_nand2.lib has no rising_edge arc A-Y"),
    (8, ",cell_fall,0 0,", ",rise_transition,0 0,", ":8: build/lib/compare_nand2.lib has no rise_transition table"),
    (7, ",1 2,", ",2 2,", ":7: index 2 2 lies outside the 2 x 3 table"),
    (7, ",1 2,", ",1 3,", ":7: index 1 3 lies outside the 2 x 3 table"),
])
def test_entry_the_library_lacks_fails(run, line, old, new, message):
    lines = table_lines()
    lines[line - 1] = lines[line - 1].replace(old, new, 1)
    write_table("".join(lines))
    with pytest.raises(CompareError, match="^" + re.escape(f"{TABLE}{message}")):
        read_configuration("impel", SHIPPED, "tt")


def test_missing_report_fails_with_its_path(run):
    (FOLDER / "report.json").unlink()
    with pytest.raises(CompareError, match=f"{FOLDER / 'report.json'} does not exist"):
        read_configuration("impel", SHIPPED, "tt")


@pytest.mark.parametrize("change, message", [
    (lambda data: data["checks"].pop("reference"), "has no checks.reference.items"),
    (lambda data: data["checks"]["reference"].update(items={}), "has no checks.reference.items"),
    (lambda data: data.pop("figures"), "has no figures"),
    (lambda data: data.pop("inputs"), "has no inputs"),
    (lambda data: data["figures"].pop("kit_median_error_tt_plain_pct"), "has no figure kit_median_error_tt_plain_pct"),
    (lambda data: data["figures"].update(kit_median_error_tt_plain_pct="12.1"), "has no figure"),
    (lambda data: data["checks"]["reference"]["items"][0].update(name="ss/plain"), "has 0 reference items of corner tt"),
    (lambda data: data["checks"]["reference"]["items"][0].update(text="12.1 %"), "does not say 'the median of N entries'"),
    (lambda data: data["inputs"].clear(), "names 0 Liberty files"),
    (lambda data: data["inputs"].update({str(LIBRARY): "0" * 64}), f"{LIBRARY} has changed since the run"),
])
def test_report_without_what_we_read_fails(run, change, message):
    data = report()
    change(data)
    (FOLDER / "report.json").write_text(json.dumps(data))
    with pytest.raises(CompareError, match=message):
        read_configuration("impel", SHIPPED, "tt")


def test_garbled_report_fails(run):
    (FOLDER / "report.json").write_text('{"figures": ')
    with pytest.raises(CompareError, match=f"{FOLDER / 'report.json'} is not JSON"):
        read_configuration("impel", SHIPPED, "tt")


def test_missing_library_fails_with_its_path(run):
    LIBRARY.unlink()
    with pytest.raises(CompareError, match=f"{LIBRARY}, the library of .* does not exist"):
        read_configuration("impel", SHIPPED, "tt")


def test_library_of_another_corner_fails(run):
    with pytest.raises(CompareError, match=f"{LIBRARY} is written for tt_025C_1v80, not tt_100C_1v80"):
        read_configuration("impel", "tt_100C_1v80", "tt")


# COMMAND LINE
def test_help_names_every_argument_and_its_default(capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["compare", "--help"])
    assert raised.value.code == 0
    text = " ".join(capsys.readouterr().out.split())
    commands = next(action for action in cli.build_parser()._actions if isinstance(action, argparse._SubParsersAction))
    for action in commands.choices["compare"]._actions:
        if not isinstance(action, argparse._HelpAction):
            assert "default:" in action.help, action.dest
    assert "holds its lower edge" in text and "PDK_ROOT" in text


@pytest.mark.parametrize("argv, message", [
    (["--shipped", "nokit"], "corner 'nokit' does not parse"),
    (["--shipped", "tt_099C_1v80"], "sky130A ships no Liberty for corner tt_099C_1v80"),
    (["--shipped", SHIPPED, "--pdk", "nokit"], "unknown kit 'nokit'"),
    (["--shipped", SHIPPED, "--config", "impel", "--config", "impel"], "--config impel is given twice"),
])
def test_wrong_argument_fails_on_one_line(run, capsys, argv, message):
    status = cli.main(["compare", *argv])
    error = capsys.readouterr().err
    assert status == 2
    assert len(error.splitlines()) == 1
    assert message in error


def test_missing_configuration_folder_fails_with_its_path(run, capsys):
    status, out, error = compare(capsys)
    assert status == 2
    assert out == ""
    assert error.splitlines() == ["impel compare: CompareError: build/signoff/impel_extracted does not exist; "
                                  "run signoff run signoff/impel_extracted.toml first"]


def test_garbled_table_fails_the_command(run, capsys):
    write_table("".join(table_lines()[:-1]) + "compare_nand2,B-Y@A,combinational,rise_transition,1 0,20,x\n")
    status, _, error = compare(capsys, "--config", "impel")
    assert status == 2
    assert f"{TABLE}:13: kit_ps is not a number: 'x'" in error


# REPORT
def test_report_holds_medians_worst_entries_and_the_notes(run, capsys):
    Path("reports").mkdir()
    Path("reports/compare-notes.md").write_text("The B input lies furthest from the kit.\n")
    status, out, _ = compare(capsys, "--config", "impel", "--report", "reports/compare-tt.md")
    assert status == 0
    assert "wrote reports/compare-tt.md" in out
    text = Path("reports/compare-tt.md").read_text()
    assert "Made by `impel compare --shipped tt_025C_1v80 --config impel --report reports/compare-tt.md` on " in text
    assert "| impel | 12 | 22.500 | 22.500 |" in text
    assert "| impel | 0 | 1 | 2 | 2 | 0 | 1 | 1 | 1 | 1 | 3 |" in text
    assert f"| {CELL} | 22.50 |" in text
    assert "| cell_fall | 10.00 |" in text and "| fall_transition | - |" in text
    assert f"| {CELL} | B-Y@A | rise_transition | 100.0 | 1.00 | 20.00 | -80.00 | +125.0 |" in text
    assert text.rstrip().endswith("## Analysis\n\nThe B input lies furthest from the kit.")


def test_report_without_notes_has_no_analysis_section(run, capsys):
    status, _, _ = compare(capsys, "--config", "impel", "--report", "reports/compare-tt.md")
    assert status == 0
    assert "Analysis" not in Path("reports/compare-tt.md").read_text()


def test_empty_notes_fail(run, capsys):
    Path("reports").mkdir()
    Path("reports/compare-notes.md").write_text("\n")
    status, _, error = compare(capsys, "--config", "impel", "--report", "reports/compare-tt.md")
    assert status == 2
    assert "reports/compare-notes.md is empty" in error
    assert not Path("reports/compare-tt.md").exists()


# SIGNOFF'S OWN POINTS
def test_points_are_judged_against_the_slowest_side_state(run):
    points = comparison.read_configuration("impel", "tt_025C_1v80", "tt").points
    assert [round(point.error, 9) for point in points] == [1.0, -4.0, -2.0]
    assert comparison.median_point_error(points) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_point_is_the_largest_magnitude_in_both_orders(order):
    points = [comparison.Point(f"p{index}", 100.0 + error, 100.0) for index, error in enumerate((1.0, -4.0, 3.0))]
    assert comparison.worst_point([points[index] for index in order]).name == "p1"


@pytest.mark.parametrize("change, message", [
    (lambda items: items.clear(), "has no arcs item of corner tt"),
    (lambda items: items[1].update(ngspice_ps=[]), "has no readable table_ps and ngspice_ps"),
    (lambda items: items[1].update(ngspice_ps="50"), "has no readable table_ps and ngspice_ps"),
    (lambda items: items[1].update(table_ps=None), "has no readable table_ps and ngspice_ps"),
    (lambda items: items[1].update(ngspice_ps=[0.0]), "has an ngspice value of zero"),
])
def test_garbled_or_missing_points_fail(run, change, message):
    data = report()
    change(data["checks"]["arcs"]["items"])
    (FOLDER / "report.json").write_text(json.dumps(data))
    with pytest.raises(CompareError, match=message):
        comparison.read_configuration("impel", "tt_025C_1v80", "tt")
