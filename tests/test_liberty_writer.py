from pathlib import Path

import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from impel import kit
from impel.liberty.opensta import check_with_opensta
from impel.liberty.reader import read_library
from impel.liberty.shipped import LibertyError, read_header
from impel.liberty.table import interpolate
from impel.liberty.writer import CellModel, InputPin, Leakage, OutputPin, Table, TimingGroup, write_cell_library

CASES = Path(__file__).parent / "cases"
SLEWS = [0.01, 0.05, 0.2, 1.5]
LOADS = [0.0005, 0.005, 0.05]


def table(offset):
    return Table(SLEWS, LOADS, [[offset + 0.1 * row + 0.5 * column + 0.03 * row * column for column in range(3)] for row in range(4)])


def sample_cell():
    arc_a = TimingGroup("A", "negative_unate", when="B", sdf_cond="B == 1'b1", tables={
        "cell_rise": table(0.011), "rise_transition": table(0.012), "cell_fall": table(0.013), "fall_transition": table(0.014),
    })
    arc_b = TimingGroup("B", "negative_unate", tables={"cell_fall": table(0.021), "fall_transition": table(0.022)})
    return CellModel(
        name="impel_nand2",
        area=3.7536,
        inputs=[InputPin("A", 0.00231, 0.00237, 0.00225), InputPin("B", 0.00232, 0.00242, 0.00222)],
        output=OutputPin("Y", "!(A&B)", [arc_a, arc_b]),
        leakage=[Leakage("!A&!B", 0.0012), Leakage("A&B", 0.0081)],
        cell_leakage_power=0.00465,
    )


@pytest.fixture(scope="module")
def header():
    return read_header(kit.kit().liberty("tt_025C_1v80"))


@pytest.fixture
def written(tmp_path, header):
    return write_cell_library(tmp_path / "impel_nand2.lib", header, sample_cell(), "impel_sample")


# OPENSTA
def test_opensta_reads_sample(written):
    output = check_with_opensta(written, 1)
    assert "impel_cells 1" in output


def test_opensta_warning_fails():
    with pytest.raises(LibertyError, match="missing rise_transition"):
        check_with_opensta(CASES / "liberty_sta_warning.lib", 1)


def test_opensta_syntax_error_fails():
    with pytest.raises(LibertyError, match="syntax error"):
        check_with_opensta(CASES / "liberty_garbled_brace.lib", 1)


def test_opensta_cell_count_fails(written):
    with pytest.raises(LibertyError, match="read 1 cells"):
        check_with_opensta(written, 2)


def test_opensta_missing_fails(written, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LibertyError, match="not on PATH"):
        check_with_opensta(written, 1)


NETLIST = """module top (a, b, y);
  input a, b;
  output y;
  impel_nand2 u1 (.A(a), .B(b), .Y(y));
endmodule
"""


@pytest.mark.parametrize("slew, load", [(0.5, 0.007), (2.0, 0.08), (0.005, 0.0002)])
def test_interpolation_matches_opensta(written, tmp_path, slew, load):
    (tmp_path / "top.v").write_text(NETLIST)
    script = (
        f"read_liberty {written}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        f"set_input_transition {slew} [get_ports {{a b}}]\nset_load {load} [get_ports y]\n"
        "report_dcalc -from u1/A -to u1/Y -digits 8\nexit\n"
    )
    result = subprocess.run(["sta", "-no_init", "-no_splash"], input=script, capture_output=True, text=True, check=True)
    delays = [float(value) for value in re.findall(r"^Delay = (\S+)", result.stdout, re.MULTILINE)]
    arc = sample_cell().output.timing[0].tables
    assert delays == pytest.approx([interpolate(arc["cell_fall"], slew, load), interpolate(arc["cell_rise"], slew, load)], rel=1e-6)


# PARSE BACK
def test_parse_back(written):
    library = parse_liberty(written.read_text())
    cell = library.get_group("cell", "impel_nand2")
    output = cell.get_group("pin", "Y")
    timing = [group for group in output.get_groups("timing") if str(group["related_pin"]).strip('"') == "A"][0]
    values = timing.get_group("cell_fall").get_array("values")
    assert values[2][1] == pytest.approx(0.013 + 0.2 + 0.5 + 0.06, rel=1e-9)
    assert str(timing["when"]).strip('"') == "B"

    waveform = library.get_group("normalized_driver_waveform").get_array("values")
    assert waveform[3][2] == pytest.approx(1.5 / 0.6, rel=1e-9)
    assert waveform[3][1] == pytest.approx(0.75 / 0.6, rel=1e-9)
    assert float(output["max_capacitance"]) == 0.05
    assert float(cell.get_group("pin", "A")["max_transition"]) == 1.5


def test_round_trip_is_stable(written, tmp_path):
    library = read_library(written)
    assert library.name == "impel_sample"
    again = write_cell_library(tmp_path / "again.lib", library.header, library.cells[0], library.name)
    assert again.read_text() == written.read_text()


# REFUSED MODELS
def test_unpaired_edge_refused(tmp_path, header):
    cell = sample_cell()
    del cell.output.timing[0].tables["rise_transition"]
    with pytest.raises(LibertyError, match="cell_rise and rise_transition"):
        write_cell_library(tmp_path / "bad.lib", header, cell, "bad")
    assert not (tmp_path / "bad.lib").exists()


def test_non_finite_refused(tmp_path, header):
    cell = sample_cell()
    cell.output.timing[1].tables["cell_fall"].values[1][2] = float("nan")
    with pytest.raises(LibertyError, match="not all finite"):
        write_cell_library(tmp_path / "bad.lib", header, cell, "bad")


def test_shape_mismatch_refused(tmp_path, header):
    cell = sample_cell()
    cell.output.timing[1].tables["cell_fall"].values.pop()
    with pytest.raises(LibertyError, match="values are"):
        write_cell_library(tmp_path / "bad.lib", header, cell, "bad")


def test_unknown_related_pin_refused(tmp_path, header):
    cell = sample_cell()
    cell.output.timing[1].related_pin = "C"
    with pytest.raises(LibertyError, match="related_pin is not an input"):
        write_cell_library(tmp_path / "bad.lib", header, cell, "bad")


def test_edge_waveforms(tmp_path):
    header = read_header(CASES / "liberty_edge_thresholds.lib")
    written = write_cell_library(tmp_path / "edges.lib", header, sample_cell(), "impel_edges")
    check_with_opensta(written, 1)
    library = parse_liberty(written.read_text())
    waveforms = {str(group["driver_waveform_name"]).strip('"'): group.get_array("values") for group in library.get_groups("normalized_driver_waveform")}
    assert waveforms["impel_nand2_ramp_rise"][3][2] == pytest.approx(1.5 / 0.6, rel=1e-9)
    assert waveforms["impel_nand2_ramp_fall"][3][2] == pytest.approx(1.5 / 0.4, rel=1e-9)
    cell = library.get_group("cell", "impel_nand2")
    assert str(cell["driver_waveform_fall"]).strip('"') == "impel_nand2_ramp_fall"
