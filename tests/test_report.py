import json

import pytest

from impel.verify import report
from impel.verify.report import ReportError, read_record, render

CELL = "sky130_fd_sc_hd__inv_8"


def entry(error_ps, misses=0):
    worst = {"error_ps": error_ps, "error_pct": 1.0, "bound_ps": 2.0, "model_ps": 10.0, "ngspice_ps": 10.0 - error_ps,
             "slew_ps": 1500.0, "load_ff": 0.5, "kind": "corner"}
    return {"points": 26, "misses": misses, "no_value": 0, "histogram": [0, 0, 0, 13, 13, 0, 0, 0], "worst": worst}


def record(seed=1, cpu=100.0, transients=100, sessions=2):
    summary = {evaluation: {"delay": entry(0.5), "transition": entry(-0.25)} for evaluation in ("liberty", "closed")}
    arc = {"pin": "A", "when": "", "side": {}, "edge": "fall", "input_edge": "rise", "position": "top", "relative": 0.05,
           "status": "PASS", "row": None, "reasons": [], "summary": summary, "notes": [],
           "points": [{"slew_ps": 10.0, "load_ff": 0.5}] * 26}
    return {"cell": CELL, "corner": "tt_025C_1v80", "seed": seed, "arcs": [arc], "points": 26, "transients": transients,
            "sessions": [{"log": "run.log", "points": 50, "cpu_seconds": cpu / sessions}] * sessions,
            "cpu_seconds": cpu, "options": "gmin=1e-18", "divisions": 200, "ngspice": "ngspice-45"}


def write(tmp_path, data):
    (tmp_path / f"{CELL}.json").write_text(data if isinstance(data, str) else json.dumps(data))


def test_record_missing_garbled_or_reseeded_fails(tmp_path):
    with pytest.raises(ReportError, match="no verify record"):
        read_record(tmp_path, CELL)
    without_points = record()
    del without_points["points"]
    for data in ("{not json", {"arcs": []}, record(seed=2), record(transients=0), without_points):
        write(tmp_path, data)
        with pytest.raises(ReportError):
            read_record(tmp_path, CELL)


def test_cost_by_hand():
    # 100 s over 100 transients in 2 sessions with a 10 s load: 0.8 s a transient without the loads
    text = render([record()], 10.0, "python -m impel.verify.report", "2026-12-19 00:00 UTC")
    assert "a transient took 0.800 s on average" in text
    assert "| inv_8 | 1 | 26 | 100 | 2 | 100.0 | 1.000 |" in text
    assert "The 1 cells took 1.7 CPU minutes of ngspice, within the architecture's budget" in text


def test_minutes_just_within_the_budget():
    text = render([record(cpu=17 * 60 * 0.9999)], 1.0, "command", "date")
    assert ", within the architecture's budget" in text
    text = render([record(cpu=17 * 60 * 1.0001)], 1.0, "command", "date")
    assert ", over the architecture's budget" in text


def test_arc_rows_and_left_out_status():
    data = record()
    data["arcs"][0]["status"] = "LEFT OUT"
    text = render([data], 10.0, "command", "date")
    assert "| inv_8 A fall when - | top | 5 % | 26 | +0.50 ps (+1.0 %) | 1500.00 ps, 0.50 fF (corner) |" in text
    assert "left out, within its bound |" in text
    assert report.BUDGET_MINUTES == 17


def test_report_cites_the_class_bound_figures_instead_of_stating_them():
    text = render([record()], 10.0, "command", "date")
    assert "design review row 27" in text
    assert "not in this run" in text
    for figure in ("5.6 ps", "-6.14", "14.9", "-9.65", "11.4", "135.2"):
        assert figure not in text


def test_opening_states_both_bounds():
    text = render([record()], 10.0, "command", "date")
    opening = text.split("## Class bound")[0]
    assert "at most 5 % of |ngspice| or 2 ps, whichever is larger" in opening
    assert "bottom or intermediate positions are held to the class bound of 10 % or 2 ps instead" in opening
