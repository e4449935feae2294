import itertools
import re
from functools import lru_cache
from pathlib import Path

import pytest

from impel import kit as kits
from impel.cell.netlist import Subckt, Transistor, read_kit_cell, read_spice
from impel.cell.network import (
    EDGES,
    Leaf,
    NetworkError,
    Parallel,
    Series,
    analyse,
    combine_senses,
    leaves,
)

CASES = Path(__file__).parent / "cases"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


@lru_cache(maxsize=None)
def kit_cell(name):
    return analyse(read_kit_cell(name))


def case_cell(file, name):
    return analyse(read_spice(CASES / file, name))


# FUNCTION
FUNCTIONS = {
    "inv_8": "!A",
    "nand4_1": "!(A&B&C&D)",
    "nand2_1": "!(A&B)",
    "a221oi_1": "!((A1&A2)|(B1&B2)|C1)",
    "a2111oi_2": "!((A1&A2)|B1|C1|D1)",
    "nor3_2": "!(A|B|C)",
    "nor2_1": "!(A|B)",
    "o311ai_1": "!((A1|A2|A3)&B1&C1)",
}


@pytest.mark.parametrize("name, function", FUNCTIONS.items())
def test_function(name, function):
    cell = kit_cell(name)
    assert cell.function == function
    assert cell.output == "Y"
    assert cell.inputs == [port for port in read_kit_cell(name).ports if port not in ("VGND", "VNB", "VPB", "VPWR", "Y")]


@pytest.mark.parametrize("name", FUNCTIONS)
def test_function_agrees_with_shipped_liberty(name):
    kit = kits.kit()
    text = kit.liberty("tt_025C_1v80").read_text()
    start = text.index(f'cell ("{kit.full_name(name)}")')
    shipped = re.search(r'function : "([^"]+)"', text[start:]).group(1)
    expression = shipped.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    cell = kit_cell(name)
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, bits))
        assert cell.evaluate(values) == bool(eval(expression, {}, dict(values)))


def test_evaluate():
    cell = kit_cell("a221oi_1")
    assert cell.evaluate(dict(A1=1, A2=1, B1=0, B2=0, C1=0)) is False
    assert cell.evaluate(dict(A1=1, A2=0, B1=0, B2=1, C1=0)) is True
    assert cell.evaluate(dict(A1=0, A2=0, B1=0, B2=0, C1=1)) is False


@pytest.mark.parametrize(
    "assignment, fragment",
    [
        (dict(A=1, B=1, C=1), "lacks D"),
        (dict(A=1, B=1, C=1, D=1, E=0), "no use for E"),
        (dict(A=1, B=1, C=1, D=2), "not 0 or 1"),
    ],
)
def test_evaluate_bad_assignment(assignment, fragment):
    with pytest.raises(NetworkError, match=fragment):
        kit_cell("nand4_1").evaluate(assignment)


# VECTORS
def test_vector_counts_a221oi_1():
    # A1 needs A2=1, C1=0 and not both B: 3 ways, likewise A2, B1 and B2.
    # C1 needs neither A pair nor B pair complete: 3 x 3 ways.
    cell = kit_cell("a221oi_1")
    assert {pin: len(cell.vectors(pin)) for pin in cell.inputs} == dict(A1=3, A2=3, B1=3, B2=3, C1=9)


def test_vector_counts_a2111oi_2():
    # A1 needs A2=1 and B1=C1=D1=0: one way, likewise A2.
    # B1 needs C1=D1=0 and the A pair incomplete (00, 01 or 10): 3 ways, likewise C1 and D1.
    cell = kit_cell("a2111oi_2")
    counts = {pin: len(cell.vectors(pin)) for pin in cell.inputs}
    assert counts == dict(A1=1, A2=1, B1=3, C1=3, D1=3) and sum(counts.values()) == 11


@pytest.mark.parametrize(
    "name, counts",
    [
        ("inv_8", dict(A=1)),
        ("nand4_1", dict(A=1, B=1, C=1, D=1)),
        ("nand2_1", dict(A=1, B=1)),
        ("nor3_2", dict(A=1, B=1, C=1)),
        ("a2111oi_2", dict(A1=1, A2=1, B1=3, C1=3, D1=3)),
        ("o311ai_1", dict(A1=1, A2=1, A3=1, B1=7, C1=7)),
    ],
)
def test_vector_counts(name, counts):
    cell = kit_cell(name)
    assert {pin: len(cell.vectors(pin)) for pin in cell.inputs} == counts


def test_vector_strings():
    (nand,) = kit_cell("nand4_1").vectors("A")
    assert nand.side == dict(B=1, C=1, D=1)
    assert nand.when == "B&C&D"
    assert nand.sdf_cond == "B == 1'b1 && C == 1'b1 && D == 1'b1"
    assert nand.sense == "negative_unate"

    (nor,) = kit_cell("nor3_2").vectors("B")
    assert nor.when == "!A&!C"
    assert nor.sdf_cond == "A == 1'b0 && C == 1'b0"

    (inverter,) = kit_cell("inv_8").vectors("A")
    assert (inverter.side, inverter.when, inverter.sdf_cond) == ({}, "", "")


def test_vector_order_fixed():
    whens = [vector.when for vector in kit_cell("a221oi_1").vectors("A1")]
    assert whens == ["A2&!B1&!B2&!C1", "A2&!B1&B2&!C1", "A2&B1&!B2&!C1"]


def test_vectors_unknown_pin():
    with pytest.raises(NetworkError, match="E is not an input"):
        kit_cell("nand4_1").vectors("E")


# TIMING SENSE
@pytest.mark.parametrize("name", FUNCTIONS)
def test_timing_sense(name):
    cell = kit_cell(name)
    assert {cell.timing_sense(pin) for pin in cell.inputs} == {"negative_unate"}


@pytest.mark.parametrize(
    "senses, result",
    [
        (["negative_unate", "negative_unate"], "negative_unate"),
        (["positive_unate"], "positive_unate"),
        (["negative_unate", "positive_unate"], "non_unate"),
        (["positive_unate", "negative_unate"], "non_unate"),
    ],
)
def test_combine_senses(senses, result):
    assert combine_senses(senses) == result


@pytest.mark.parametrize("senses", [[], ["negative"]])
def test_combine_senses_bad(senses):
    with pytest.raises(NetworkError):
        combine_senses(senses)


# POSITIONS
def test_positions_nand4_1():
    cell = kit_cell("nand4_1")
    falling = {pin: cell.position(pin, cell.vectors(pin)[0].side, "fall") for pin in cell.inputs}
    rising = {pin: cell.position(pin, cell.vectors(pin)[0].side, "rise") for pin in cell.inputs}
    assert falling == dict(A="top", B="intermediate", C="intermediate", D="bottom")
    assert rising == dict(A="top", B="top", C="top", D="top")


@pytest.mark.parametrize(
    "name, edge, positions",
    [
        ("inv_8", "fall", dict(A="top")),
        ("nor3_2", "fall", dict(A="top", B="top", C="top")),
        ("nor3_2", "rise", dict(A="bottom", B="intermediate", C="top")),
        ("a221oi_1", "fall", dict(A1="top", A2="bottom", B1="top", B2="bottom", C1="top")),
        ("a221oi_1", "rise", dict(A1="bottom", A2="bottom", B1="intermediate", B2="intermediate", C1="top")),
        ("o311ai_1", "fall", dict(A1="bottom", A2="bottom", A3="bottom", B1="intermediate", C1="top")),
        ("o311ai_1", "rise", dict(A1="bottom", A2="intermediate", A3="top", B1="top", C1="top")),
        ("a2111oi_2", "rise", dict(A1="bottom", A2="bottom", B1="intermediate", C1="intermediate", D1="top")),
    ],
)
def test_positions_every_vector(name, edge, positions):
    cell = kit_cell(name)
    for pin, position in positions.items():
        assert {cell.position(pin, vector.side, edge) for vector in cell.vectors(pin)} == {position}


def test_conducting_path_keeps_parallel_branches():
    cell = kit_cell("a221oi_1")
    path = cell.conducting_path("B1", dict(A1=0, A2=0, B2=1, C1=0), "rise")
    assert [type(element) for element in path.elements] == [Leaf, Leaf, Parallel]
    assert [element.pin for element in path.elements[:2]] == ["C1", "B1"]
    assert {leaf.pin for leaf in leaves(path.elements[2])} == {"A1", "A2"}
    assert path.nodes == [("a_109_297",), ("a_193_297",)]
    assert path.switching == 1 and path.position == "intermediate"


def test_conducting_path_drops_off_devices():
    cell = kit_cell("a221oi_1")
    path = cell.conducting_path("B1", dict(A1=1, A2=0, B2=1, C1=0), "rise")
    assert [element.pin for element in path.elements] == ["C1", "B1", "A2"]


def test_conducting_path_folded_nodes():
    cell = kit_cell("a2111oi_2")
    path = cell.conducting_path("C1", dict(A1=0, A2=0, B1=0, D1=0), "rise")
    assert [leaf.pin for leaf in path.elements[:3]] == ["D1", "C1", "B1"]
    assert path.nodes[0] == ("a_115_297", "a_287_297")
    assert path.elements[1].width == pytest.approx(2.0)


@pytest.mark.parametrize(
    "pin, side, edge, fragment",
    [
        ("B1", dict(A1=0, A2=0, B2=0, C1=0), "rise", "conducts with B1 off"),
        ("B1", dict(A1=1, A2=1, B2=1, C1=0), "rise", "no path conducts"),
        ("B1", dict(A1=0, A2=0, B2=1), "rise", "lacks C1"),
        ("B1", dict(A1=0, A2=0, B2=1, C1=0), "up", "output edge 'up'"),
    ],
)
def test_conducting_path_refused(pin, side, edge, fragment):
    with pytest.raises(NetworkError, match=fragment):
        kit_cell("a221oi_1").conducting_path(pin, side, edge)


def test_stacked_pin_has_no_position():
    cell = case_cell("stages.spice", "stacked_pin")
    with pytest.raises(NetworkError, match="stacked_pin.*A is not one leaf"):
        cell.position("A", {}, "fall")


# FOLDING
def test_inv_8_folds_to_one_leaf_each():
    cell = kit_cell("inv_8")
    assert isinstance(cell.pulldown, Leaf) and isinstance(cell.pullup, Leaf)
    assert cell.pulldown.width == pytest.approx(8 * 0.65)
    assert cell.pullup.width == pytest.approx(8 * 1.0)
    assert len(cell.pulldown.devices) == 8 and len(cell.pullup.devices) == 8
    assert (cell.pulldown.top, cell.pulldown.bottom) == ("Y", "VGND")
    assert (cell.pullup.top, cell.pullup.bottom) == ("Y", "VPWR")


def test_a2111oi_2_split_branches_fold():
    cell = kit_cell("a2111oi_2")
    down = cell.pulldown
    assert isinstance(down, Parallel) and len(down.children) == 4
    series = down.children[0]
    assert isinstance(series, Series)
    assert [(leaf.pin, leaf.width, len(leaf.devices)) for leaf in series.children] == [("A1", 1.3, 2), ("A2", 1.3, 2)]
    assert sorted(series.nodes[0]) == ["a_684_47", "a_923_47"]
    assert [(leaf.pin, leaf.width) for leaf in down.children[1:]] == [("B1", 1.3), ("C1", 1.3), ("D1", 1.3)]

    up = cell.pullup
    assert isinstance(up, Series)
    assert [element.pin for element in up.children[:3]] == ["D1", "C1", "B1"]
    assert up.nodes == [("a_115_297", "a_287_297"), ("a_28_297",), ("a_467_297",)]
    assert cell.merged_nodes("a_287_297") == ("a_115_297", "a_287_297")

    # by hand from the netlist: 20 devices, each of the nine branches two fingers of 0.65 um or 1 um
    assert [(leaf.width, len(leaf.devices)) for leaf in up.children[:3]] == [(2.0, 2)] * 3
    pair = up.children[3]
    assert isinstance(pair, Parallel)
    assert [(leaf.pin, leaf.width, len(leaf.devices)) for leaf in pair.children] == [("A1", 2.0, 2), ("A2", 2.0, 2)]
    assert [len(leaf.devices) for leaf in leaves(down)] == [2] * 5
    assert sum(len(leaf.devices) for leaf in leaves(down) + leaves(up)) == 20


def test_case_split_branches_fold():
    cell = case_cell("aoi_parallel.spice", "aoi_parallel")
    assert cell.function == "!((A1&A2)|(B1&B2)|C1)"
    branches = cell.pulldown.children
    assert [leaf.pin for leaf in leaves(branches[1])] == ["B1", "B2"]
    assert [leaf.width for leaf in leaves(branches[1])] == [1.3, 1.3]
    assert branches[1].nodes == [("mid_b1", "mid_b2")]
    assert [leaf.width for leaf in leaves(branches[0])] == [0.65, 0.65]


def test_unequal_ratios_stay_apart():
    devices = [
        Transistor("X0", "Y", "A", "n1", "VNB", NFET, 0.65, 0.15),
        Transistor("X1", "n1", "B", "VGND", "VNB", NFET, 0.65, 0.15),
        Transistor("X2", "Y", "A", "n2", "VNB", NFET, 0.65, 0.15),
        Transistor("X3", "n2", "B", "VGND", "VNB", NFET, 1.3, 0.15),
        Transistor("X4", "Y", "A", "VPWR", "VPB", PFET, 1.0, 0.15),
        Transistor("X5", "Y", "B", "VPWR", "VPB", PFET, 1.0, 0.15),
    ]
    cell = analyse(Subckt("uneven", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], devices, [], "", Path("uneven")))
    assert isinstance(cell.pulldown, Parallel) and len(cell.pulldown.children) == 2
    assert cell.function == "!(A&B)"
    with pytest.raises(NetworkError, match="uneven: pull-down through A with B=1: A is not one leaf"):
        cell.position("A", dict(B=1), "fall")


def test_proportional_branches_fold():
    devices = [
        Transistor("X0", "Y", "A", "n1", "VNB", NFET, 0.65, 0.15),
        Transistor("X1", "n1", "B", "VGND", "VNB", NFET, 1.0, 0.15),
        Transistor("X2", "Y", "A", "n2", "VNB", NFET, 1.3, 0.15),
        Transistor("X3", "n2", "B", "VGND", "VNB", NFET, 2.0, 0.15),
        Transistor("X4", "Y", "A", "VPWR", "VPB", PFET, 1.0, 0.15),
        Transistor("X5", "Y", "B", "VPWR", "VPB", PFET, 1.0, 0.15),
    ]
    cell = analyse(Subckt("scaled", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], devices, [], "", Path("scaled")))
    assert isinstance(cell.pulldown, Series)
    assert [leaf.width for leaf in cell.pulldown.children] == [1.95, 3.0]
    assert cell.pulldown.nodes == [("n1", "n2")]


# NODES
def test_internal_nodes():
    cell = kit_cell("nand4_1")
    assert cell.internal_nodes("pulldown") == ["a_277_47", "a_193_47", "a_109_47"]
    assert cell.internal_nodes(cell.pullup) == []
    assert sorted(kit_cell("a2111oi_2").internal_nodes("pullup")) == ["a_115_297", "a_287_297", "a_28_297", "a_467_297"]
    with pytest.raises(NetworkError, match="sideways"):
        cell.internal_nodes("sideways")


def test_devices_on_node():
    cell = kit_cell("nand4_1")
    contacts = cell.devices_on_node("a_277_47#")
    assert [(contact.device.name, contact.terminals) for contact in contacts] == [("X0", ("drain",)), ("X1", ("source",))]
    assert len(cell.devices_on_node("Y")) == 5
    assert {contact.terminals for contact in cell.devices_on_node("A")} == {("gate",)}
    with pytest.raises(NetworkError, match="no node a_999_47"):
        cell.devices_on_node("a_999_47")


def test_magic_case_matches_plain_case():
    plain = case_cell("aoi_parallel.spice", "aoi_parallel")
    magic = case_cell("aoi_parallel_magic.spice", "aoi_parallel")
    assert magic.function == plain.function
    assert magic.internal_nodes("pullup") == plain.internal_nodes("pullup")
    for pin in plain.inputs:
        for vector in plain.vectors(pin):
            for edge in ("fall", "rise"):
                assert magic.position(pin, vector.side, edge) == plain.position(pin, vector.side, edge)


# HAND-DERIVED CELLS
# Expected values are read off the kit netlists. In nor3_2 the A, B and C nfets
# each run from Y to VGND, and the pfets form the chain VPWR-A-a_27_297-B-a_281_297-C-Y.
# In nand2_1 the nfets form Y-A-a_113_47-B-VGND and the pfets run from Y to VPWR.
# In nor2_1 the nfets run from Y to VGND and the pfets form VPWR-A-a_109_297-B-Y.
HAND = {
    "nor3_2": dict(
        inputs=["A", "B", "C"],
        function="!(A|B|C)",
        formula=lambda A, B, C: not (A or B or C),
        vectors=dict(
            A=[(dict(B=0, C=0), "!B&!C", "B == 1'b0 && C == 1'b0")],
            B=[(dict(A=0, C=0), "!A&!C", "A == 1'b0 && C == 1'b0")],
            C=[(dict(A=0, B=0), "!A&!B", "A == 1'b0 && B == 1'b0")],
        ),
        fall=dict(A=("top", ["A"]), B=("top", ["B"]), C=("top", ["C"])),
        rise=dict(
            A=("bottom", ["C", "B", "A"]),
            B=("intermediate", ["C", "B", "A"]),
            C=("top", ["C", "B", "A"]),
        ),
    ),
    "nand2_1": dict(
        inputs=["A", "B"],
        function="!(A&B)",
        formula=lambda A, B: not (A and B),
        vectors=dict(
            A=[(dict(B=1), "B", "B == 1'b1")],
            B=[(dict(A=1), "A", "A == 1'b1")],
        ),
        fall=dict(A=("top", ["A", "B"]), B=("bottom", ["A", "B"])),
        rise=dict(A=("top", ["A"]), B=("top", ["B"])),
    ),
    "nor2_1": dict(
        inputs=["A", "B"],
        function="!(A|B)",
        formula=lambda A, B: not (A or B),
        vectors=dict(
            A=[(dict(B=0), "!B", "B == 1'b0")],
            B=[(dict(A=0), "!A", "A == 1'b0")],
        ),
        fall=dict(A=("top", ["A"]), B=("top", ["B"])),
        rise=dict(A=("bottom", ["B", "A"]), B=("top", ["B", "A"])),
    ),
}


@pytest.mark.parametrize("name", HAND)
def test_hand_function(name):
    cell = kit_cell(name)
    assert cell.inputs == HAND[name]["inputs"]
    assert cell.function == HAND[name]["function"]


@pytest.mark.parametrize("name", HAND)
def test_hand_truth_table(name):
    cell = kit_cell(name)
    formula = HAND[name]["formula"]
    inputs = HAND[name]["inputs"]
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        assert cell.evaluate(values) is formula(**values), values


@pytest.mark.parametrize("name", HAND)
def test_hand_vectors(name):
    cell = kit_cell(name)
    expected = HAND[name]["vectors"]
    assert list(expected) == cell.inputs
    for pin, vectors in expected.items():
        found = [(vector.side, vector.when, vector.sdf_cond, vector.sense) for vector in cell.vectors(pin)]
        assert found == [(side, when, sdf_cond, "negative_unate") for side, when, sdf_cond in vectors]
        assert [vector.pin for vector in cell.vectors(pin)] == [pin] * len(vectors)
        assert cell.timing_sense(pin) == "negative_unate"


@pytest.mark.parametrize("name", HAND)
@pytest.mark.parametrize("edge", EDGES)
def test_hand_positions(name, edge):
    cell = kit_cell(name)
    expected = HAND[name][edge]
    assert list(expected) == cell.inputs
    for pin, (position, chain) in expected.items():
        for vector in cell.vectors(pin):
            path = cell.conducting_path(pin, vector.side, edge)
            assert all(isinstance(element, Leaf) for element in path.elements)
            assert (path.position, [element.pin for element in path.elements]) == (position, chain), (pin, vector.when)
            assert path.elements[path.switching].pin == pin
            assert cell.position(pin, vector.side, edge) == position


def test_nor3_2_folds_fingers():
    # Every device has two fingers on the same nodes: nfets w=650000u and pfets
    # w=1e+06u, so each folded leaf is 2 x 0.65 um or 2 x 1.0 um wide.
    cell = kit_cell("nor3_2")

    down = cell.pulldown
    assert isinstance(down, Parallel) and len(down.children) == 3
    assert all(isinstance(leaf, Leaf) for leaf in down.children)
    assert [(leaf.pin, sorted(device.name for device in leaf.devices)) for leaf in down.children] == [
        ("A", ["X7", "X8"]),
        ("B", ["X0", "X4"]),
        ("C", ["X11", "X9"]),
    ]
    assert [(leaf.top, leaf.bottom) for leaf in down.children] == [("Y", "VGND")] * 3
    assert [leaf.width for leaf in down.children] == pytest.approx([1.3, 1.3, 1.3])

    up = cell.pullup
    assert isinstance(up, Series) and len(up.children) == 3
    assert all(isinstance(leaf, Leaf) for leaf in up.children)
    assert [(leaf.pin, sorted(device.name for device in leaf.devices)) for leaf in up.children] == [
        ("C", ["X1", "X10"]),
        ("B", ["X3", "X5"]),
        ("A", ["X2", "X6"]),
    ]
    assert [(leaf.top, leaf.bottom) for leaf in up.children] == [("Y", "a_281_297"), ("a_281_297", "a_27_297"), ("a_27_297", "VPWR")]
    assert up.nodes == [("a_281_297",), ("a_27_297",)]
    assert [leaf.width for leaf in up.children] == pytest.approx([2.0, 2.0, 2.0])
    assert [leaf.length for leaf in leaves(down) + leaves(up)] == pytest.approx([0.15] * 6)


@pytest.mark.parametrize(
    "name, pulldown, pullup",
    [
        ("nand2_1", (Series, ["A", "B"], [("a_113_47",)]), (Parallel, ["A", "B"], None)),
        ("nor2_1", (Parallel, ["A", "B"], None), (Series, ["B", "A"], [("a_109_297",)])),
    ],
)
def test_single_finger_networks(name, pulldown, pullup):
    cell = kit_cell(name)
    for tree, (kind, pins, nodes), width in ((cell.pulldown, pulldown, 0.65), (cell.pullup, pullup, 1.0)):
        assert isinstance(tree, kind)
        assert [leaf.pin for leaf in tree.children] == pins
        assert [len(leaf.devices) for leaf in tree.children] == [1, 1]
        assert [leaf.width for leaf in tree.children] == pytest.approx([width, width])
        if nodes is not None:
            assert tree.nodes == nodes


# REFUSED NETWORKS
def test_bridge_is_not_series_parallel():
    with pytest.raises(NetworkError) as error:
        case_cell("bridge.spice", "bridge")
    message = str(error.value)
    assert message.startswith("bridge: pull-down is not series-parallel")
    assert "left" in message and "right" in message


@pytest.mark.parametrize(
    "name, pattern",
    [
        ("two_outputs", r"two_outputs: drives 2 outputs \(Y, Z\)"),
        ("feedback", r"feedback: node Y drives the gate of X1"),
        ("dangling", r"dangling: pull-down node stub ends at a single device"),
        ("floats", r"floats: pull-up is not the dual .* A=0 B=1 neither conducts and node Y floats"),
        ("fights", r"fights: pull-up is not the dual .* A=0 B=1 both conduct through nodes Y, VGND, VPWR"),
        ("shared_node", r"shared_node: nodes mid join the pull-down and the pull-up"),
    ],
)
def test_refused_cases(name, pattern):
    with pytest.raises(NetworkError, match=pattern):
        case_cell("stages.spice", name)


# Each case is dual in seven of its eight input states, so the duality check
# must walk the whole truth table to find the one state that fails.
@pytest.mark.parametrize(
    "name, message",
    [
        (
            "missing_pfet",
            "missing_pfet: pull-up is not the dual of the pull-down, with A=1 B=1 C=0 neither conducts and node Y floats",
        ),
        (
            "extra_branch",
            "extra_branch: pull-up is not the dual of the pull-down, with A=1 B=0 C=0 both conduct through nodes Y, VGND, bypass, VPWR",
        ),
    ],
)
def test_near_dual_cases(name, message):
    with pytest.raises(NetworkError) as error:
        case_cell("near_dual.spice", name)
    assert str(error.value) == message


@pytest.mark.parametrize("name, fragment", [("buf_1", "2 channel-connected stages"), ("ha_1", "drives 2 outputs")])
def test_multi_stage_kit_cells(name, fragment):
    with pytest.raises(NetworkError, match=f"sky130_fd_sc_hd__{name}: {fragment}"):
        kit_cell(name)


def test_missing_supply():
    with pytest.raises(NetworkError, match="supply VDD is not a port"):
        analyse(read_kit_cell("inv_8"), power="VDD")


def nand(count):
    pins = [f"I{index}" for index in range(count)]
    nodes = ["Y"] + [f"n{index}" for index in range(1, count)] + ["VGND"]
    devices = [Transistor(f"XN{index}", nodes[index], pin, nodes[index + 1], "VNB", NFET, 0.65, 0.15) for index, pin in enumerate(pins)]
    devices += [Transistor(f"XP{index}", "Y", pin, "VPWR", "VPB", PFET, 1.0, 0.15) for index, pin in enumerate(pins)]
    return Subckt(f"nand{count}", pins + ["VGND", "VNB", "VPB", "VPWR", "Y"], devices, [], "", Path(f"nand{count}"))


def test_duality_walk_limit():
    assert analyse(nand(16)).function == "!(" + "&".join(f"I{index}" for index in range(16)) + ")"
    with pytest.raises(NetworkError, match="17 inputs, over the 16"):
        analyse(nand(17))


# MANY-VECTOR CELLS
# The functions are read off the kit netlists: a221oi_1 has the nfet pairs A1-A2 and B1-B2
# beside the single C1 nfet, o311ai_1 the parallel A1, A2 and A3 nfets under B1 and C1.
MANY = {
    "a221oi_1": (["A1", "A2", "B1", "B2", "C1"], "!((A1&A2)|(B1&B2)|C1)",
                 lambda A1, A2, B1, B2, C1: not ((A1 and A2) or (B1 and B2) or C1),
                 dict(A1=3, A2=3, B1=3, B2=3, C1=9)),
    "o311ai_1": (["A1", "A2", "A3", "B1", "C1"], "!((A1|A2|A3)&B1&C1)",
                 lambda A1, A2, A3, B1, C1: not ((A1 or A2 or A3) and B1 and C1),
                 dict(A1=1, A2=1, A3=1, B1=7, C1=7)),
}


@pytest.mark.parametrize("name", MANY)
def test_many_vector_function_by_truth_table(name):
    inputs, function, formula, _ = MANY[name]
    cell = kit_cell(name)
    assert cell.inputs == inputs and cell.function == function
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        assert cell.evaluate(values) is formula(**values), values


@pytest.mark.parametrize("name", MANY)
def test_many_vector_counts_by_hand(name):
    # a221oi_1: A1 needs A2 = 1, C1 = 0 and B1 & B2 false (3 ways); C1 needs both pairs false (3 x 3)
    # o311ai_1: A1 needs A2 = A3 = 0 and B1 = C1 = 1; B1 needs C1 = 1 and any A high (7 ways)
    inputs, _, formula, counts = MANY[name]
    cell = kit_cell(name)
    found = {pin: len(cell.vectors(pin)) for pin in inputs}
    assert found == counts
    assert sum(found.values()) == {"a221oi_1": 21, "o311ai_1": 17}[name]
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for vector in cell.vectors(pin):
            assert sorted(vector.side) == others
            low = formula(**vector.side, **{pin: 0})
            high = formula(**vector.side, **{pin: 1})
            assert low != high and vector.sense == "negative_unate", (pin, vector.when)
