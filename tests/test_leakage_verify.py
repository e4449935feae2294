import argparse
import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from impel import cli, kit, ngspice
from impel.cell.netlist import read_kit_cell
from impel.cell.network import analyse
from impel.pending import LeakRow
from impel.solver.leakage import StateLeakage, input_states, when_string
from impel.verify import leakage, operating
from impel.verify.leakage import (GMINS, LeakageError, LeakageResult, LibertyLeakage, judge_cell, read_liberty_leakage,
                                  render_text)
from impel.verify.operating import CURRENTS, TERMINALS, LeakageCell, OperatingError, OperatingPoint
from impel.verify.transient import cell_netlist

CASES = Path(__file__).parent / "cases"
NAND2_1 = "sky130_fd_sc_hd__nand2_1"
INV_8 = "sky130_fd_sc_hd__inv_8"
CORNER = "tt_025C_1v80"
VDD = 1.8
NODE = "a_113_47"
WHENS = ["!A&!B", "!A&B", "A&!B", "A&B"]
KIT_POWERS = [0.0554, 0.2216, 0.1180, 7.9320]  # pW, as tests/cases/leakage_nand2_1.lib writes them in nW


@pytest.fixture(scope="module")
def nand2():
    return analyse(read_kit_cell(NAND2_1))


# FAKES
def point(cell, state, gmin, power, node=0.05, path="case.txt"):
    devices = {device.name: dict.fromkeys(TERMINALS + CURRENTS, 0.0) for device in cell.subckt.transistors}
    supplies = {"VPWR": power / VDD, "VGND": -power / VDD, "VPB": 0.0, "VNB": 0.0}
    return OperatingPoint(cell.name, dict(state), when_string(cell.inputs, state), gmin, supplies, power,
                          {"Y": VDD, NODE: node}, devices, Path(path))


def model_state(cell, state, node=0.05, power=1e-12):
    supplies = {"VPWR": power / VDD, "VGND": -power / VDD, "VPB": 0.0, "VNB": 0.0}
    return StateLeakage(dict(state), when_string(cell.inputs, state), power, supplies, {"Y": VDD, NODE: node},
                        {"channel": power, "gidl": 0.0, "junction": 0.0})


def judged(cell, liberty_pw, ngspice_pw, second_pw=None, model_nodes=None, ngspice_nodes=None, row=None):
    """A LeakageResult of nand2_1 from per-state figures in pW and node voltages in V, in input_states order."""
    states = input_states(cell)
    second_pw = second_pw or ngspice_pw
    model_nodes = model_nodes or [0.05] * len(states)
    ngspice_nodes = ngspice_nodes or [0.05] * len(states)
    keys = [tuple(state[pin] for pin in cell.inputs) for state in states]
    liberty = LibertyLeakage(Path("case.lib"), "1nW", {key: value * 1e-12 for key, value in zip(keys, liberty_pw)},
                             dict(zip(keys, WHENS)), sum(liberty_pw) / len(liberty_pw) * 1e-12)
    points = []
    for state, first, second, node in zip(states, ngspice_pw, second_pw, ngspice_nodes):
        points += [point(cell, state, GMINS[0], first * 1e-12, node), point(cell, state, GMINS[1], second * 1e-12, node)]
    models = [model_state(cell, state, node) for state, node in zip(states, model_nodes)]
    checks, cell_power = judge_cell(cell, set(cell.subckt.ports), liberty, points, models)
    return LeakageResult(cell.name, CORNER, VDD, liberty, checks, cell_power, "fit", row)


# STATE BOUND
@pytest.mark.parametrize("liberty_pw, passed", [(105.01, False), (104.99, True), (94.99, False), (95.01, True)])
def test_state_just_past_five_percent(nand2, liberty_pw, passed):
    result = judged(nand2, [100.0, liberty_pw, 100.0, 100.0], [100.0] * 4)
    assert result.states[1].figure.passed is passed
    assert [state.figure.passed for state in result.states if state.when != "!A&B"] == [True] * 3
    assert result.status == ("PASS" if passed else "FAIL")


@pytest.mark.parametrize("liberty_pw, passed", [(11.01, False), (10.99, True), (8.99, False), (9.01, True)])
def test_state_just_past_one_picowatt(nand2, liberty_pw, passed):
    # 5 % of 10 pW is 0.5 pW, so the 1 pW floor holds
    result = judged(nand2, [10.0, 10.0, liberty_pw, 10.0], [10.0] * 4)
    assert result.states[2].figure.passed is passed
    assert result.states[2].figure.limit == pytest.approx(1e-12)


def test_cell_leakage_power_against_the_mean(nand2):
    result = judged(nand2, [100.0] * 4, [100.0] * 4)
    result.cell_power = leakage.power_figure(105.01e-12, 100e-12)
    assert result.status == "FAIL"
    assert f"FAIL {NAND2_1} cell_leakage_power: Liberty 105.0100 pW, mean of ngspice 100.0000 pW" in render_text(result)


# NODE BOUND
@pytest.mark.parametrize("model_v, passed", [(0.06001, False), (0.05999, True), (0.03999, False), (0.04001, True)])
def test_node_just_past_ten_millivolts(nand2, model_v, passed):
    result = judged(nand2, [1.0] * 4, [1.0] * 4, model_nodes=[0.05, 0.05, 0.05, model_v])
    node = [node for node in result.nodes if node.when == "A&B"][0]
    assert node.node == NODE and node.figure.passed is passed
    assert result.status == ("PASS" if passed else "FAIL")
    if not passed:
        assert f"FAIL {NAND2_1} node {NODE} when A&B: model {model_v * 1e3:.1f} mV, ngspice 50.0 mV" in render_text(result)


def test_output_is_reported_and_not_judged(nand2):
    result = judged(nand2, [1.0] * 4, [1.0] * 4)
    assert [node.node for node in result.nodes] == [NODE] * 4
    assert result.states[0].ports == {"Y": (VDD, VDD)}


# WORST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_in_either_order(nand2, order):
    errors = [1.0, 3.0][::order]  # pW on 100 pW, so 0.2 and 0.6 of the bound
    result = judged(nand2, [100.0 + errors[0], 100.0, 100.0 - errors[1], 100.0], [100.0] * 4)
    assert result.worst_state.when == ("A&!B" if order == 1 else "!A&!B")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_is_by_error_over_its_bound(nand2, order):
    # 3 pW on 100 pW is 0.6 of its bound, 0.9 pW on 10 pW is 0.9 of the 1 pW floor
    liberty, measured = [103.0, 10.9], [100.0, 10.0]
    liberty, measured = liberty[::order], measured[::order]
    result = judged(nand2, [liberty[0], 50.0, liberty[1], 50.0], [measured[0], 50.0, measured[1], 50.0])
    assert result.worst_state.when == ("A&!B" if order == 1 else "!A&!B")
    assert result.status == "PASS"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_node_in_either_order(nand2, order):
    errors = [0.003, -0.007][::order]
    result = judged(nand2, [1.0] * 4, [1.0] * 4, model_nodes=[0.05, 0.05 + errors[0], 0.05, 0.05 + errors[1]])
    assert result.worst_node.when == ("A&B" if order == 1 else "!A&B")
    text = render_text(result)
    assert f"worst node {NODE} when {result.worst_node.when}: model" in text


def test_first_of_equal_errors_is_worst():
    items = [SimpleNamespace(name=name, figure=leakage.Figure(model, 1.0, 1.0))
             for name, model in (("low", 0.5), ("first", 3.0), ("second", -1.0), ("third", 3.0))]
    assert leakage.worst(items).name == "first"
    assert leakage.worst([]) is None


# REFERENCE ACCEPTANCE
@pytest.mark.parametrize("first, second, accepted", [
    (10.0, 10.1001, False), (10.0, 10.0999, True), (10.0, 9.8999, False), (10.0, 9.9001, True),
    (0.5, 0.5101, False), (0.5, 0.5099, True),  # 1 % of 0.5 pW is below the 0.01 pW floor
])
def test_gmin_disagreement_stops_the_check(nand2, first, second, accepted):
    if accepted:
        judged(nand2, [first] * 4, [first] * 4, second_pw=[first, first, second, first])
        return
    with pytest.raises(LeakageError, match=rf"when A&!B {first:.4f} pW at gmin 1e-18 and {second:.4f} pW at gmin 1e-16"):
        judged(nand2, [first] * 4, [first] * 4, second_pw=[first, first, second, first])


def test_missing_op_or_model_state_stops(nand2):
    states = input_states(nand2)
    liberty = LibertyLeakage(Path("case.lib"), "1nW", {}, {}, 0.0)
    points = [point(nand2, state, gmin, 1e-12) for state in states for gmin in GMINS][:-1]
    models = [model_state(nand2, state) for state in states]
    with pytest.raises(LeakageError, match="when A&B: no ngspice .op at gmin 1e-16"):
        judge_cell(nand2, set(nand2.subckt.ports), liberty, points, models)
    points = [point(nand2, state, gmin, 1e-12) for state in states for gmin in GMINS]
    with pytest.raises(LeakageError, match="when A&B: the leakage balance gave no state"):
        judge_cell(nand2, set(nand2.subckt.ports), liberty, points, models[:-1])


# LEAK ROWS
def row(state_error, node_error=1.0):
    return LeakRow(NAND2_1, "figures", state_error, 5.0, "A&B", NODE, node_error, "A&B")


def test_cell_within_its_row_is_left_out(nand2):
    result = judged(nand2, [1.0, 1.0, 1.0, 2.5], [1.0] * 4, row=row(1.50))
    assert result.status == "LEFT OUT" and result.passed
    text = render_text(result)
    assert f"LEFT OUT {NAND2_1} leakage when A&B: Liberty 2.5000 pW, ngspice 1.0000 pW" in text
    assert f"LEFT OUT {NAND2_1} leakage: 1 item misses its bound, within the figures of its leak row" in text


def test_cell_worse_than_its_row_fails(nand2):
    result = judged(nand2, [1.0, 1.0, 1.0, 2.52], [1.0] * 4, row=row(1.50))
    assert result.status == "FAIL"
    assert result.beyond_row() == ["when A&B misses by 1.52 pW, more than the 1.50 pW its leak row records"]
    result = judged(nand2, [1.0] * 4, [1.0] * 4, model_nodes=[0.05, 0.05, 0.05, 0.0622], row=row(0.0, 12.1))
    assert result.status == "FAIL"
    assert result.beyond_row() == [f"node {NODE} when A&B misses by 12.2 mV, more than the 12.1 mV its leak row records"]
    result = judged(nand2, [1.0] * 4, [1.0] * 4, model_nodes=[0.05, 0.05, 0.05, 0.0622], row=row(0.0, 12.2))
    assert result.status == "LEFT OUT"


def test_row_that_records_no_node_fails_a_node_miss(nand2):
    no_node = LeakRow(NAND2_1, "figures", 1.0, 5.0, "A&B", None, None, None)
    result = judged(nand2, [1.0] * 4, [1.0] * 4, model_nodes=[0.05, 0.05, 0.05, 0.07], row=no_node)
    assert result.status == "FAIL" and "its leak row records no node" in result.beyond_row()[0]


def test_passing_cell_with_a_row_says_the_row_can_go(nand2):
    result = judged(nand2, [1.0] * 4, [1.0] * 4, row=row(1.0))
    assert "every item meets its bound, so the row can go" in render_text(result)


def test_fail_prints_the_row_that_records_it(nand2):
    result = judged(nand2, [1.0, 1.0, 1.0, 12.0], [1.0, 1.0, 1.0, 10.0], model_nodes=[0.05, 0.0621, 0.05, 0.05])
    assert result.row_reason() == f"worst state 2.00 pW (+20.0 %) when A&B, worst node {NODE} 12.1 mV when !A&B"
    assert f"a leak row with these figures: leak:{NAND2_1} worst state 2.00 pW" in render_text(result)


@pytest.mark.parametrize("changes, says", [
    ({"state_when": "A"}, "leaves B unset"),
    ({"state_when": "A&C"}, "names C, which is not an input"),
    ({"node": "a_1_1"}, "names node a_1_1, which is not an internal node"),
    ({"node": None, "node_error": None, "node_when": None}, "records no internal node, while"),
])
def test_row_naming_what_the_cell_lacks_stops(nand2, changes, says):
    fields = dict(cell=NAND2_1, reason="r", state_error=1.0, state_percent=1.0, state_when="A&B", node=NODE,
                  node_error=1.0, node_when="A&B")
    fields.update(changes)
    with pytest.raises(LeakageError, match=says):
        leakage.check_row(LeakRow(**fields), nand2, [NODE], "pending")


# LIBERTY
def test_liberty_leakage_in_watts(nand2):
    found = read_liberty_leakage(CASES / "leakage_nand2_1.lib", NAND2_1, nand2.inputs)
    assert found.unit == "1nW"
    assert [found.states[key] * 1e12 for key in [(0, 0), (0, 1), (1, 0), (1, 1)]] == pytest.approx(KIT_POWERS)
    assert found.cell_power * 1e12 == pytest.approx(sum(KIT_POWERS) / 4)


@pytest.mark.parametrize("case, says", [
    ("leakage_none_nand2_1.lib", "has no leakage_power group$"),
    ("leakage_missing_state_nand2_1.lib", "has no leakage_power group when A&!B$"),
])
def test_liberty_without_leakage_or_with_a_state_missing_stops(nand2, case, says):
    with pytest.raises(LeakageError, match=says):
        read_liberty_leakage(CASES / case, NAND2_1, nand2.inputs)


@pytest.mark.parametrize("old, new, says", [
    ('when : "A&B"', 'when : "!A&B"', "names the same state as"),
    ('when : "A&B"', 'when : "A|B"', "is not a product of inputs"),
    ('when : "A&B"', 'when : "A&C"', "names C, which is not an input"),
    ('when : "A&B"', 'when : "A"', "leaves B unset"),
    ('when : "A&B"', 'when : "A&B&A"', "names A twice"),
    ('when : "A&B"', 'when : ""', "is not a product of inputs"),
    ('            value : 0.007932;\n', '', "has no value"),
    ('        cell_leakage_power : 0.00208175;\n', '', "has no cell_leakage_power"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nA"', "is not one that Liberty allows"),
    ('leakage_power_unit : "1nW"', 'leakage_power_unit : "5nW"', "is not one that Liberty allows"),
])
def test_garbled_liberty_leakage_stops(tmp_path, nand2, old, new, says):
    text = (CASES / "leakage_nand2_1.lib").read_text()
    assert old in text
    path = tmp_path / f"{NAND2_1}.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(Exception, match=says):
        read_liberty_leakage(path, NAND2_1, nand2.inputs)


# DECK
def context_of(cells, gmins=GMINS):
    pdk = kit.kit()
    return operating.deck_context(cells, gmins, VDD, pdk.models, "tt")


def test_deck_has_one_instance_per_cell_and_every_state(nand2):
    inverter = analyse(read_kit_cell(INV_8))
    cells = [LeakageCell(nand2, cell_netlist(NAND2_1).text, input_states(nand2)),
             LeakageCell(inverter, cell_netlist(INV_8).text, input_states(inverter))]
    context = context_of(cells)
    deck = operating.op_deck(context, "models.spice", "tt", 25.0)
    lines = deck.splitlines()
    assert lines[0] == f"* IMPEL leakage .op of {NAND2_1}, {INV_8}"
    assert lines[1:4] == ['.lib "models.spice" tt', ".temp 25", ".option gmin=1e-18"]
    assert deck.count(".subckt ") == 2
    assert "xc0 c0_a c0_b c0_vgnd c0_vnb c0_vpb c0_vpwr c0_y sky130_fd_sc_hd__nand2_1" in lines
    assert "xc1 c1_a c1_vgnd c1_vnb c1_vpb c1_vpwr c1_y sky130_fd_sc_hd__inv_8" in lines
    for source in ("vc0_vpwr c0_vpwr 0 1.8", "vc0_vgnd c0_vgnd 0 0", "vc0_vpb c0_vpb 0 1.8", "vc0_vnb c0_vnb 0 0",
                   "vc0_a c0_a 0 0", "vc0_b c0_b 0 0", "vc1_a c1_a 0 0"):
        assert source in lines
    assert lines.count("op") == 2 * (4 + 2)
    assert lines.count("option gmin=1e-16") == 4 + 2
    assert lines[-3:] == ["option gmin=1e-18", ".endc", ".end"]
    assert "alter vc0_a dc=1.8" in lines and "alter vc0_b dc=0" in lines
    assert f"print v(xc0.a_113_47#) v(c0_a) v(c0_y) v(c0_vnb) @m.xc0.x3.msky130_fd_pr__nfet_01v8[id] " \
           "@m.xc0.x3.msky130_fd_pr__nfet_01v8[igidl] @m.xc0.x3.msky130_fd_pr__nfet_01v8[igisl] " \
           "@m.xc0.x3.msky130_fd_pr__nfet_01v8[ibd] @m.xc0.x3.msky130_fd_pr__nfet_01v8[ibs] >> c0_s2_g1.txt" in lines
    assert "print i(vc1_vpwr) i(vc1_vgnd) i(vc1_vpb) i(vc1_vnb) > c1_s1_g0.txt" in lines


def test_macros_import_into_another_deck(nand2):
    context = context_of([LeakageCell(nand2, cell_netlist(NAND2_1).text, [{"A": 1, "B": 0}])], [1e-18])
    template = ngspice._environment.from_string(
        '* another session\n{% import "leakage_states.sp.j2" as states %}\n{{ states.circuit(leakage) }}\n'
        ".control\nop\n{{ states.control(leakage) }}\n.endc\n.end\n")
    lines = template.render(leakage=context).splitlines()
    assert lines[0] == "* another session"
    assert "xc0 c0_a c0_b c0_vgnd c0_vnb c0_vpb c0_vpwr c0_y sky130_fd_sc_hd__nand2_1" in lines
    assert lines.count("op") == 2 and "print i(vc0_vpwr) i(vc0_vgnd) i(vc0_vpb) i(vc0_vnb) > c0_s0_g0.txt" in lines


@pytest.mark.parametrize("states, says", [([], "no input state"), ([{"A": 1}], "does not set every input"),
                                          ([{"A": 1, "B": 2}], "does not set every input")])
def test_deck_refuses_a_partial_state(nand2, states, says):
    with pytest.raises(OperatingError, match=says):
        context_of([LeakageCell(nand2, cell_netlist(NAND2_1).text, states)])


# WRITTEN .OP OUTPUT
def written(tmp_path, nand2, case):
    context = context_of([LeakageCell(nand2, cell_netlist(NAND2_1).text, [{"A": 0, "B": 1}])], [1e-18])
    shutil.copy(CASES / case, tmp_path / "c0_s0_g0.txt")
    return operating.read_points(context, tmp_path)


def test_written_op_output_is_read(tmp_path, nand2):
    (found,) = written(tmp_path, nand2, "leakage_op_nand2_1.txt")
    assert found.when == "!A&B" and found.gmin == 1e-18
    assert found.supplies == {"VPWR": 1.23196591817e-13, "VGND": -1.131063014093e-13, "VPB": -6.245004513517e-17,
                              "VNB": -1.008340519642e-14}
    assert found.power == pytest.approx(VDD * (1.23196591817e-13 - 6.245004513517e-17), rel=1e-12)
    assert found.nodes == {"Y": 1.799999999487, NODE: 1.58468187808e-10}
    assert found.devices["X3"] == {"vd": 1.58468187808e-10, "vg": 0.0, "vs": 1.799999999487, "vb": 0.0,
                                   "id": 1.131063015092e-13, "igidl": 0.0, "igisl": 0.0, "ibd": -5.19500291871e-23,
                                   "ibs": -1.00018e-14}


def test_signs_follow_the_solver(tmp_path, nand2):
    (found,) = written(tmp_path, nand2, "leakage_op_nand2_1.txt")
    flows = operating.flows(found, nand2.subckt.transistors)
    # X3 runs from Y (its source) down to a_113_47, and its source junction at Y leaks into the body
    assert flows["X3", "channel"] == -1.131063015092e-13
    assert flows["X3", "junction_source"] == 1.00018e-14
    # X0, a pfet on, carries the same current from VPWR (its source) to Y
    assert flows["X0", "channel"] == -1.231952429605e-13
    shares = operating.shares(found, nand2.subckt.transistors)
    assert sum(shares.values()) == pytest.approx(found.power, rel=1e-3)


@pytest.mark.parametrize("case, says", [
    ("leakage_op_missing_current.txt", r"c0_s0_g0.txt: no value for @m.xc0.x2.msky130_fd_pr__nfet_01v8\[id\]"),
    ("leakage_op_garbled.txt", r"c0_s0_g0.txt:11: garbled line"),
    ("leakage_op_short_row.txt", r"c0_s0_g0.txt:3: garbled line: 'i\(vc0_vpb\) ='"),
    ("leakage_op_nan.txt", r"c0_s0_g0.txt:47: @m.xc0.x3.msky130_fd_pr__nfet_01v8\[ibd\] is not finite"),
])
def test_damaged_op_output_fails_with_its_path(tmp_path, nand2, case, says):
    with pytest.raises(OperatingError, match=says):
        written(tmp_path, nand2, case)


def test_missing_op_output_fails(tmp_path, nand2):
    context = context_of([LeakageCell(nand2, cell_netlist(NAND2_1).text, [{"A": 0, "B": 1}])], [1e-18])
    with pytest.raises(OperatingError, match="c0_s0_g0.txt: no such file"):
        operating.read_points(context, tmp_path)


# COMMAND
@pytest.fixture
def lib_dir(tmp_path):
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    shutil.copy(CASES / "leakage_nand2_1.lib", folder / f"{NAND2_1}.lib")
    return tmp_path / "lib"


class FakeFit:
    path = Path("devices.json")


@pytest.fixture
def fakes(monkeypatch, nand2):
    """The fit, the leakage balance and ngspice, each state at the kit's figures unless a test changes them."""
    measured = {"powers": list(KIT_POWERS), "second": list(KIT_POWERS)}
    monkeypatch.setattr(leakage, "load_fit", lambda fit_dir, corner, subckt, variant: FakeFit())
    monkeypatch.setattr(leakage, "cell_leakage", lambda cell, fit, vdd: [model_state(cell, state)
                                                                         for state in input_states(cell)])

    def measure(cells, corner, kit_name):
        cell = cells[0].analysed
        points = []
        for state, first, second in zip(input_states(cell), measured["powers"], measured["second"]):
            points += [point(cell, state, GMINS[0], first * 1e-12), point(cell, state, GMINS[1], second * 1e-12)]
        return [points], [{"log": "run.log", "cpu_seconds": 1.5}]

    monkeypatch.setattr(operating, "measure", measure)
    return measured


def verify(lib_dir, *options):
    return cli.main(["verify", "nand2_1", "--lib-dir", str(lib_dir), *[str(option) for option in options]])


def test_pass_writes_the_record(tmp_path, lib_dir, fakes, capsys):
    record = tmp_path / "record.json"
    assert verify(lib_dir, "--leakage", "--json", record) == 0
    out = capsys.readouterr().out
    assert f"PASS {NAND2_1} leakage: 4 states and 4 node voltages" in out
    data = json.loads(record.read_text())
    assert data["status"] == "PASS" and [state["when"] for state in data["states"]] == WHENS
    state = data["states"][3]
    assert state["liberty_pw"] == pytest.approx(7.932) and state["ngspice_gmin_pw"] == {"1e-18": pytest.approx(7.932),
                                                                                       "1e-16": pytest.approx(7.932)}
    assert set(state["ngspice_shares_pw"]) == {"channel", "gidl", "junction"}
    assert state["model_shares_pw"]["channel"] == pytest.approx(1.0)
    assert [node["node"] for node in state["nodes"]] == [NODE, "Y"]
    assert data["worst_node"]["node"] == NODE and data["cell_leakage_power"]["pass"]


def test_default_record_path(tmp_path, lib_dir, fakes, monkeypatch):
    monkeypatch.setattr(leakage, "BUILD", tmp_path / "build")
    assert verify(lib_dir, "--leakage") == 0
    assert (tmp_path / "build" / "verify" / CORNER / f"{NAND2_1}.leakage.json").is_file()


def test_miss_exits_1(tmp_path, lib_dir, fakes, capsys):
    fakes["powers"][3] = fakes["second"][3] = 6.0
    assert verify(lib_dir, "--leakage", "--json", tmp_path / "record.json") == 1
    out = capsys.readouterr().out
    assert (f"FAIL {NAND2_1} leakage when A&B: Liberty 7.9320 pW, ngspice 6.0000 pW, error +1.9320 pW (+32.2 %) "
            "against 1.0000 pW") in out
    assert "worst state when A&B:" in out
    assert f"FAIL {NAND2_1} leakage: 1 item misses its bound" in out
    assert (f"a leak row with these figures: leak:{NAND2_1} worst state 1.93 pW (+32.2 %) when A&B, worst node {NODE} "
            "0.0 mV when !A&!B") in out


def test_miss_within_a_leak_row_exits_0(tmp_path, lib_dir, fakes, capsys):
    fakes["powers"][3] = fakes["second"][3] = 6.0
    pending = tmp_path / "pending"
    pending.write_text(f"leak:{NAND2_1}  worst state 1.93 pW (+32.2 %) when A&B, worst node {NODE} 0.0 mV when !A&!B\n")
    assert verify(lib_dir, "--leakage", "--pending", pending, "--json", tmp_path / "record.json") == 0
    assert f"LEFT OUT {NAND2_1} leakage:" in capsys.readouterr().out
    pending.write_text(f"leak:{NAND2_1}  worst state 1.92 pW (+32.0 %) when A&B, worst node {NODE} 0.0 mV when !A&!B\n")
    assert verify(lib_dir, "--leakage", "--pending", pending, "--json", tmp_path / "record.json") == 1


def test_gmin_disagreement_exits_2(tmp_path, lib_dir, fakes, capsys):
    fakes["second"][1] = KIT_POWERS[1] + 0.0101
    assert verify(lib_dir, "--leakage", "--json", tmp_path / "record.json") == 2
    assert "when !A&B 0.2216 pW at gmin 1e-18 and 0.2317 pW at gmin 1e-16" in capsys.readouterr().err
    assert not (tmp_path / "record.json").exists()


@pytest.mark.parametrize("options, says", [
    (["--spice", "--leakage"], "--spice and --leakage are alternatives"),
    ([], "give --spice or --leakage"),
    (["--leakage", "--seed", "1"], "--seed belong to --spice"),
    (["--leakage", "--pin", "A"], "--pin belong to --spice"),
    (["--leakage", "--point", "A:fall:0.2:0.05"], "--point belong to --spice"),
    (["--leakage", "--corner", "typical"], "corner 'typical'"),
    (["--leakage", "--corner", "ss_100C_1v60"], "no Liberty"),
    (["--leakage", "--pdk", "nokit"], "nokit"),
    (["--leakage", "--fit", "/nonexistent/fit"], "no device fit"),
])
def test_usage_errors_exit_2(lib_dir, capsys, options, says):
    assert verify(lib_dir, *options) == 2
    error = capsys.readouterr().err
    assert error.startswith("impel verify: ") and says in error and error.count("\n") == 1


def test_missing_liberty_exits_2(tmp_path, capsys):
    assert verify(tmp_path / "empty", "--leakage") == 2
    assert "no Liberty" in capsys.readouterr().err


@pytest.mark.parametrize("text, says", [
    (None, "does not exist"),
    (f"leak:{NAND2_1}  worst state 1.2 pW when A&B\n", "has a reason that is not leak:CELL"),
    (f"leak:{NAND2_1}/A  worst state 1.20 pW (+1.0 %) when A&B, no internal node\n", "is not leak:CELL"),
    (f"leak:{NAND2_1}  worst state 1.20 pW (+1.0 %) when A&B, worst node a_9_9 1.0 mV when A&B\n",
     "names node a_9_9, which is not an internal node"),
])
def test_missing_or_garbled_pending_exits_2(tmp_path, lib_dir, fakes, capsys, text, says):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    assert verify(lib_dir, "--leakage", "--pending", path) == 2
    assert says in capsys.readouterr().err


def test_text_where_a_number_belongs_is_a_usage_error(lib_dir):
    with pytest.raises(SystemExit) as stop:
        verify(lib_dir, "--leakage", "--seed", "x")
    assert stop.value.code == 2


def test_help_names_every_argument_with_its_default(capsys):
    with pytest.raises(SystemExit):
        cli.main(["verify", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    parser = next(action for action in cli.build_parser()._actions if isinstance(action, argparse._SubParsersAction))
    for action in parser.choices["verify"]._actions:
        if isinstance(action, argparse._HelpAction) or not action.option_strings:
            continue
        assert "default:" in action.help, action.dest
    for words in ("--leakage", "gmin 1e-18", "1e-16", "0.01 pW", "CELL.leakage.json", "slew in ns, load in pF",
                  "(default: 1, the one CI uses)"):
        assert words in text


# NGSPICE
@pytest.mark.ngspice
def test_op_of_inv_8(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    cell = analyse(read_kit_cell(INV_8))
    (points,), sessions = operating.measure([LeakageCell(cell, cell_netlist(INV_8).text, input_states(cell))], CORNER)
    assert [(item.when, item.gmin) for item in points] == [("!A", 1e-18), ("!A", 1e-16), ("A", 1e-18), ("A", 1e-16)]
    assert len(sessions) == 1 and Path(sessions[0]["log"]).parent == tmp_path / "runs" / "leakage-inv_8"
    pfets = [device for device in cell.subckt.transistors if device.polarity == "p"]
    for item in points[2:]:
        # with A = 1 every pfet's drain or source sits at Y = 0 V under a gate at Vdd, so GIDL and GISL carry the
        # current drawn from VPB, read once from the instances and once from the rail's source
        gate_induced = sum(item.devices[device.name]["igidl"] + item.devices[device.name]["igisl"] for device in pfets)
        assert gate_induced == pytest.approx(item.supplies["VPB"], rel=0.01)
        raw = operating.read_values(item.path)
        assert item.power == pytest.approx(VDD * -(raw["i(vc0_vpwr)"] + raw["i(vc0_vpb)"]), rel=1e-12)
        assert sum(operating.shares(item, cell.subckt.transistors).values()) == pytest.approx(item.power, rel=0.01)
