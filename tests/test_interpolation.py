import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from impel.liberty.reader import read_library
from impel.liberty.table import interpolate

LIBRARY = Path(__file__).parent / "cases" / "interpolation.lib"
TOLERANCE_NS = 1e-6  # report_dcalc prints 6 digits
FALL_ARC = "A ^ -> Y v"

NETLIST = """module interp_top (a, y);
  input a;
  output y;
  interp_inv u1 (.A(a), .Y(y));
endmodule
"""

# REPORT_DCALC LINES
NUMBER = r"-?\d+\.\d+"
REPORT_LINES = [
    ("arc", re.compile(r"(\w+ [v^] -> \w+ [v^])")),
    ("input_slew", re.compile(rf"------- input_net_transition = ({NUMBER})")),
    ("load", re.compile(rf"\|\s+total_output_net_capacitance = ({NUMBER})")),
    ("delay", re.compile(rf"Delay = ({NUMBER})")),
    ("slew", re.compile(rf"Slew = ({NUMBER})")),
    (None, re.compile(r"Library: interpolation")),
    (None, re.compile(r"Cell: interp_inv")),
    (None, re.compile(r"Arc sense: negative_unate")),
    (None, re.compile(r"Arc type: combinational")),
    (None, re.compile(rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}")),
    (None, re.compile(rf"\|(\s+{NUMBER})+")),
    (None, re.compile(r"v\s+-+")),
    (None, re.compile(rf"{NUMBER} \|(\s+{NUMBER})+")),
    (None, re.compile(rf"Table value = {NUMBER}")),
    (None, re.compile(rf"PVT scale factor = {NUMBER}")),
    (None, re.compile(rf"Driver waveform slew = {NUMBER}")),
    (None, re.compile(r"\.+")),
    (None, re.compile(r"")),
]


def parse_dcalc(output):
    arcs = {}
    arc = None
    for line in output.splitlines():
        line = line.strip()
        for key, pattern in REPORT_LINES:
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            pytest.fail(f"report_dcalc line does not parse: {line!r}\n{output}")
        if key == "arc":
            arc = arcs.setdefault(match.group(1), {"input_slew": [], "load": [], "delay": [], "slew": []})
        elif key is not None:
            if arc is None:
                pytest.fail(f"report_dcalc prints {line!r} before any arc\n{output}")
            arc[key].append(float(match.group(1)))
    return arcs


def opensta_fall(tmp_path, slew, load):
    binary = shutil.which("sta")
    assert binary is not None, "OpenSTA (sta) is not on PATH"

    (tmp_path / "interp_top.v").write_text(NETLIST)
    script = tmp_path / "dcalc.tcl"
    script.write_text(
        f"read_liberty {{{LIBRARY.resolve()}}}\n"
        f"read_verilog {{{tmp_path / 'interp_top.v'}}}\n"
        "link_design interp_top\n"
        f"set_input_transition {slew} [get_ports a]\n"
        f"set_load {load} [get_ports y]\n"
        "report_dcalc -from [get_pins u1/A] -to [get_pins u1/Y] -digits 6\n"
    )
    result = subprocess.run(
        [binary, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, check=False
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"\b(warning|error)\b", output, re.IGNORECASE), output

    arcs = parse_dcalc(output)
    assert set(arcs) == {"A ^ -> Y v", "A v -> Y ^"}, output
    fall = arcs[FALL_ARC]
    assert len(fall["delay"]) == 1 and len(fall["slew"]) == 1, output
    assert len(fall["input_slew"]) == 2 and len(fall["load"]) == 2, output
    assert fall["input_slew"] == pytest.approx([slew, slew], abs=TOLERANCE_NS)
    assert fall["load"] == pytest.approx([load, load], abs=TOLERANCE_NS)
    return fall["delay"][0], fall["slew"][0]


def corners(table, slew, load):
    row = int(np.searchsorted(table.index_1, slew)) - 1
    column = int(np.searchsorted(table.index_2, load)) - 1
    return [table.values[i][j] for i in (row, row + 1) for j in (column, column + 1)]


# OFF-GRID POINTS
# The inner point lies in the middle interval of both axes, the other in the last interval of both.
@pytest.mark.parametrize("slew, load", [(0.15, 0.015), (0.7, 0.07)], ids=["inner", "last_interval"])
def test_interpolation_matches_opensta(tmp_path, slew, load):
    library = read_library(LIBRARY)
    assert [cell.name for cell in library.cells] == ["interp_inv"]
    (timing,) = library.cells[0].output.timing
    cell_fall = timing.tables["cell_fall"]
    fall_transition = timing.tables["fall_transition"]
    assert cell_fall.index_1[1] < slew < cell_fall.index_1[-1] and slew not in cell_fall.index_1
    assert cell_fall.index_2[1] < load < cell_fall.index_2[-1] and load not in cell_fall.index_2

    delay, output_slew = opensta_fall(tmp_path, slew, load)

    assert interpolate(cell_fall, slew, load) == pytest.approx(delay, abs=TOLERANCE_NS)
    assert interpolate(fall_transition, slew, load) == pytest.approx(output_slew, abs=TOLERANCE_NS)

    # the four corners include the nearest grid value on any metric
    assert min(abs(delay - value) for value in corners(cell_fall, slew, load)) > 1000 * TOLERANCE_NS
    assert min(abs(output_slew - value) for value in corners(fall_transition, slew, load)) > 1000 * TOLERANCE_NS
