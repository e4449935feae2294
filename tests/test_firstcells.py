import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from impel.cell.netlist import read_kit_cell
from impel.ngspice import NgspiceError
from impel.verify import firstcells
from impel.verify.firstcells import (
    ArcResult,
    ClosedValue,
    FirstCellsError,
    Point,
    zero_crossings,
)
from impel.verify.transient import Measurement

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"


# ZERO CROSSING
def test_zero_crossing_in_log_slew():
    found = zero_crossings([0.1, 0.4, 1.6], [0.01, 0.005, -0.005])
    assert found == pytest.approx([0.8])


def test_no_zero_crossing():
    assert zero_crossings([0.1, 1.0], [0.02, 0.01]) == []


def test_garbled_sweep_fails():
    for slews, delays in (([0.1, 0.1], [0.01, -0.01]), ([0.1, 1.0], [0.01, float("nan")]), ([0.1], [0.01])):
        with pytest.raises(FirstCellsError):
            zero_crossings(slews, delays)


# ARC SUMMARY
def arc_result(points):
    return ArcResult("sky130_fd_sc_hd__inv_8", "A", {}, "", "Y", "rise", "fall", "top", points, [])


def point(slew, reference, integrated, closed_delay):
    measurement = Measurement(slew, 0.0005, reference, 0.01, Path("run.log"))
    closed = ClosedValue(closed_delay, None if closed_delay is None else 0.01, "", "" if closed_delay else "below threshold")
    return Point("sweep", slew, 0.0005, measurement, (integrated, 0.01), closed)


def test_summary_names_worst_point_and_misses():
    result = arc_result([point(0.01, 0.1, 0.103, 0.1), point(1.5, -0.09, -0.0960, None)])
    integrated = result.summary("integrated")
    assert integrated["delay"]["misses"] == 1
    assert integrated["delay"]["worst"]["slew_ps"] == pytest.approx(1500.0)
    assert integrated["delay"]["worst"]["error_ps"] == pytest.approx(-6.0)
    assert not integrated["passed"]
    closed = result.summary("closed")
    assert closed["delay"]["no_value"] == 1
    assert closed["delay"]["worst"]["slew_ps"] == pytest.approx(10.0)
    assert not closed["passed"]


def test_summary_passes_inside_bound():
    result = arc_result([point(0.01, 0.1, 0.104, 0.1), point(1.5, -0.09, -0.0940, -0.09)])
    assert result.summary("integrated")["passed"]
    assert result.summary("closed")["passed"]


# FIT
def stand_in_fit(monkeypatch, tmp_path, digests, corner=CORNER):
    folder = tmp_path / CORNER / "plain"
    folder.mkdir(parents=True)
    (folder / "devices.json").write_text("{}")
    fit = SimpleNamespace(corner=corner, variant="plain", cell_digests=digests, netlist_digest="0" * 64, cells=list(digests))
    monkeypatch.setattr(firstcells.device_model, "load", lambda path: fit)


def test_fit_names_its_content(monkeypatch, tmp_path):
    subckt = read_kit_cell("inv_8")
    stand_in_fit(monkeypatch, tmp_path, {subckt.name: subckt.digest})
    _, identity = firstcells.load_fit(tmp_path, CORNER, [subckt])
    assert identity["sha256"] == "44136fa355b3678a1146ad16f7e8649e94fb4fc21fe77e8310c060f61caaff8a"


def test_fit_for_other_cells_fails(monkeypatch, tmp_path):
    subckt = read_kit_cell("inv_8")
    stand_in_fit(monkeypatch, tmp_path, {subckt.name: "0" * 64})
    with pytest.raises(FirstCellsError, match="not fitted"):
        firstcells.load_fit(tmp_path, CORNER, [subckt])


def test_fit_for_other_corner_fails(monkeypatch, tmp_path):
    subckt = read_kit_cell("inv_8")
    stand_in_fit(monkeypatch, tmp_path, {subckt.name: subckt.digest}, "ss_100C_1v60")
    with pytest.raises(FirstCellsError, match="ss_100C_1v60"):
        firstcells.load_fit(tmp_path, CORNER, [subckt])


def test_fit_changed_while_read_fails(monkeypatch, tmp_path):
    subckt = read_kit_cell("inv_8")
    stand_in_fit(monkeypatch, tmp_path, {subckt.name: subckt.digest})
    path = tmp_path / CORNER / "plain" / "devices.json"

    def rewritten(name):
        path.write_text('{"format": 2}')
        return SimpleNamespace(corner=CORNER, variant="plain", cell_digests={subckt.name: subckt.digest})

    monkeypatch.setattr(firstcells.device_model, "load", rewritten)
    with pytest.raises(FirstCellsError, match="changed"):
        firstcells.load_fit(tmp_path, CORNER, [subckt])


# FAILURES WRITE NOTHING
def outputs(tmp_path):
    return tmp_path / "first-cells.md", tmp_path / "first-cells.json"


def run_main(tmp_path, fit_dir):
    report, document = outputs(tmp_path)
    return firstcells.main(["--corner", CORNER, "-o", str(report), "--json", str(document), "--fit", str(fit_dir)])


def test_missing_fit_fails(tmp_path, capsys):
    assert run_main(tmp_path, tmp_path / "nofit") == 1
    assert "impel fit" in capsys.readouterr().err
    assert not any(path.exists() for path in outputs(tmp_path))


def test_garbled_fit_fails(tmp_path):
    folder = tmp_path / "fit" / CORNER / "plain"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "device_fit_garbled.json", folder / "devices.json")
    assert run_main(tmp_path, tmp_path / "fit") == 1
    assert not any(path.exists() for path in outputs(tmp_path))


def test_failed_ngspice_run_fails(tmp_path, monkeypatch, capsys):
    def failed(*args, **kwargs):
        raise NgspiceError("run.log:12: Error: no such vector p0_output")

    monkeypatch.setattr(firstcells, "load_fit", lambda *args: (object(), {}))
    monkeypatch.setattr(firstcells, "measure_arc", failed)
    assert run_main(tmp_path, tmp_path / "fit") == 1
    assert "no such vector" in capsys.readouterr().err
    assert not any(path.exists() for path in outputs(tmp_path))


def test_missing_reference_value_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(firstcells, "load_fit", lambda *args: (object(), {}))
    monkeypatch.setattr(firstcells, "measure_arc", lambda cell, pin, side, edge, points, **options: [None] * len(points))
    assert run_main(tmp_path, tmp_path / "fit") == 1
    assert "FirstCellsError" in capsys.readouterr().err
    assert not any(path.exists() for path in outputs(tmp_path))


def test_earlier_report_survives_a_failure(tmp_path):
    report, document = outputs(tmp_path)
    report.write_text("# First cells against ngspice\n")
    document.write_text(json.dumps({"arcs": []}))
    assert run_main(tmp_path, tmp_path / "nofit") == 1
    assert report.read_text() == "# First cells against ngspice\n"
    assert json.loads(document.read_text()) == {"arcs": []}
