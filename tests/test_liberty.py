from pathlib import Path

import pytest

from impel import kit
from impel.liberty.shipped import LibertyError, read_cell_grids, read_header, read_lef_area

CASES = Path(__file__).parent / "cases"
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def sky130():
    return kit.kit()


# SHIPPED HEADER
def test_tt_header_values(sky130):
    header = read_header(sky130.liberty(TT))
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.nom_voltage == 1.8 and header.nom_temperature == 25.0 and header.nom_process == 1.0
    assert header.operating_conditions.name == TT
    assert header.operating_conditions.voltage == 1.8
    assert header.voltage_map == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}
    assert header.time_unit.text == "1ns" and header.capacitive_load_unit.unit.lower() == "pf"
    assert header.leakage_power_unit.text == "1nW"


def test_tt_slew_conversion(sky130):
    header = read_header(sky130.liberty(TT))
    assert header.full_swing_time(0.6) == pytest.approx(1.0, rel=1e-12)
    assert header.full_swing_time(0.15, "fall") == pytest.approx(0.25, rel=1e-12)
    assert header.written_transition(0.3) == pytest.approx(0.3, rel=1e-12)


def test_derate_075():
    header = read_header(CASES / "liberty_derate_075.lib")
    assert header.slew_derate_from_library == 0.75
    assert header.full_swing_time(0.4) == pytest.approx(0.5, rel=1e-12)
    assert header.written_transition(0.3) == pytest.approx(0.4, rel=1e-12)


def test_thresholds_30_70():
    header = read_header(CASES / "liberty_thresholds_30_70.lib")
    assert header.full_swing_time(0.2) == pytest.approx(0.5, rel=1e-12)


def test_edge_thresholds_differ():
    header = read_header(CASES / "liberty_edge_thresholds.lib")
    assert header.full_swing_time(0.6, "rise") == pytest.approx(1.0, rel=1e-12)
    assert header.full_swing_time(0.4, "fall") == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(LibertyError, match="edge must be given"):
        header.full_swing_time(0.6)


def test_garbled_attribute_line():
    with pytest.raises(LibertyError, match=r"liberty_garbled_attribute.lib:17: garbled line: slew_derate_from_library 1.0;"):
        read_header(CASES / "liberty_garbled_attribute.lib")


def test_unbalanced_brace():
    with pytest.raises(LibertyError, match=r"liberty_garbled_brace.lib:22: unbalanced brace.*operating_conditions"):
        read_header(CASES / "liberty_garbled_brace.lib")


def test_extra_brace():
    with pytest.raises(LibertyError, match=r"liberty_extra_brace.lib:28: unbalanced brace, this '}' closes the library"):
        read_header(CASES / "liberty_extra_brace.lib")


def test_missing_derate():
    with pytest.raises(LibertyError, match="has no slew_derate_from_library"):
        read_header(CASES / "liberty_missing_derate.lib")


def test_missing_liberty(tmp_path):
    with pytest.raises(LibertyError, match="does not exist"):
        read_header(tmp_path / "absent.lib")


def test_unknown_kit_and_corner(sky130):
    with pytest.raises(kit.KitError, match="available: sky130A"):
        kit.kit("nokit")
    with pytest.raises(kit.KitError, match="ships no Liberty for corner nokit.*tt_025C_1v80"):
        sky130.liberty("nokit")


def test_cell_list_missing_empty_and_read(tmp_path):
    with pytest.raises(kit.KitError, match="does not exist"):
        kit.read_cell_list(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n\n")
    with pytest.raises(kit.KitError, match="names no cell"):
        kit.read_cell_list(tmp_path / "empty.txt")
    (tmp_path / "cells.txt").write_text("inv_8  # first\nsky130_fd_sc_hd__nand4_1\n")
    assert kit.read_cell_list(tmp_path / "cells.txt") == ["inv_8", "sky130_fd_sc_hd__nand4_1"]


# GRIDS AND AREA
def test_tt_grids(sky130):
    grids = read_cell_grids(sky130.liberty(TT), sky130.full_name("nand4_1"))
    assert len(grids["index_1"]) == 7 and len(grids["index_2"]) == 7
    assert grids["index_1"][0] == 0.01 and grids["index_1"][-1] == 1.5
    assert grids["index_2"][0] == 0.0005


def test_grids_in_ns_and_pf():
    grids = read_cell_grids(CASES / "liberty_units_ps_ff.lib", "case_inv")
    assert grids["index_1"] == pytest.approx([0.01, 1.5], rel=1e-12)
    assert grids["index_2"] == pytest.approx([0.0005, 0.01, 0.1], rel=1e-12)


def test_grids_disagree():
    with pytest.raises(LibertyError, match="grids of .* disagree"):
        read_cell_grids(CASES / "liberty_grids_disagree.lib", "case_inv")


def test_absent_cell(sky130):
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__nand9_1"):
        read_cell_grids(sky130.liberty(TT), "sky130_fd_sc_hd__nand9_1")


def test_lef_area(sky130):
    assert read_lef_area(sky130.lef, sky130.full_name("nand4_1")) == pytest.approx(2.3 * 2.72, rel=1e-9)
    with pytest.raises(LibertyError, match="has no MACRO sky130_fd_sc_hd__nand9_1"):
        read_lef_area(sky130.lef, "sky130_fd_sc_hd__nand9_1")
