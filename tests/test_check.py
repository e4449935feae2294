import argparse

import pytest

from impel.verify import check


# BOUND
@pytest.mark.parametrize("model, reference, passed", [
    (0.1049, 0.1, True),     # 4.9 % of 100 ps
    (0.1051, 0.1, False),    # 5.1 %
    (0.0219, 0.020, True),   # 1.9 ps, where 5 % is 1 ps
    (0.0221, 0.020, False),  # 2.1 ps
    (-0.0921, -0.090, True),  # 2.1 ps against 4.5 ps of a negative delay
    (-0.0951, -0.090, False),
])
def test_bound_edges(model, reference, passed):
    assert check.Verdict("delay", model, reference).passed is passed


# POINTS AND CONDITIONS
def test_point_parses():
    point = check.parse_point("D:fall:0.2:0.05")
    assert (point.pin, point.edge, point.slew, point.load) == ("D", "fall", 0.2, 0.05)


@pytest.mark.parametrize("text", ["D:fall:0.2", "D:down:0.2:0.05", "D:fall:x:0.05", "D:fall:0.2:-1"])
def test_garbled_point_fails(text):
    with pytest.raises(check.CheckError):
        check.parse_point(text)


def test_when_parses():
    assert check.parse_when("A1&!A2&B1", "C1") == {"A1": 1, "A2": 0, "B1": 1}


@pytest.mark.parametrize("when", ["A|B", "!!A", "A&(B)"])
def test_garbled_when_fails(when):
    with pytest.raises(check.CheckError):
        check.parse_when(when, "C")


def test_input_edge_follows_sense():
    assert check.input_edge("negative_unate", "fall") == "rise"
    assert check.input_edge("positive_unate", "fall") == "fall"
    with pytest.raises(check.CheckError):
        check.input_edge("non_unate", "fall")


def test_missing_liberty_fails(tmp_path):
    args = argparse.Namespace(cell="sky130_fd_sc_hd__nand4_1", spice=True, point=["D:fall:0.2:0.05"],
                              corner="tt_025C_1v80", netlist="plain", lib_dir=str(tmp_path), seed=1)
    with pytest.raises(check.CheckError, match="no Liberty"):
        check.main(args)


def test_garbled_liberty_fails(tmp_path):
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    (folder / "sky130_fd_sc_hd__nand4_1.lib").write_text('library ("x") {\n  cell ("sky130_fd_sc_hd__nand4_1") {\n')
    args = argparse.Namespace(cell="sky130_fd_sc_hd__nand4_1", spice=True, point=["D:fall:0.2:0.05"],
                              corner="tt_025C_1v80", netlist="plain", lib_dir=str(tmp_path), seed=1)
    with pytest.raises(Exception):
        check.main(args)
