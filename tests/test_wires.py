import dataclasses

import numpy as np
import pytest

from impel import kit as kits
from impel.cell.netlist import Capacitor, read_spice
from impel.cell.network import analyse
from impel.solver.capacitance import pin_capacitance
from impel.solver.circuit import ReducedCircuit, Wire
from impel.solver.closedarc import node_capacitance
from impel.solver.reduce import build_arc

FEMTO = 1e-15


def _circuit(wires):
    rails = {"VGND": 0.0, "VNB": 0.0, "VPWR": 1.8}
    return ReducedCircuit(["Y", "a"], rails, [], [], {}, "Y", "Y", wires)


def _with_capacitors(cell, capacitors):
    subckt = dataclasses.replace(cell.subckt, capacitors=list(cell.subckt.capacitors) + capacitors)
    return analyse(subckt)


# MASS MATRIX BY HAND
def test_wires_add_their_capacitance_and_input_coupling():
    circuit = _circuit([Wire("Y", "in", 2 * FEMTO), Wire("Y", "a", 1 * FEMTO), Wire("a", "VGND", 3 * FEMTO),
                        Wire("a", "VPWR", 0.5 * FEMTO)])
    state = np.array([[0.3, 1.2], [1.7, 0.1]])
    vin = np.array([0.0, 1.8])
    matrix, coupling = circuit.capacitance(state, vin, np.array([0.0, 4 * FEMTO]))
    assert np.allclose(matrix[0], np.array([[3.0, -1.0], [-1.0, 4.5]]) * FEMTO, rtol=0, atol=1e-24)
    assert np.allclose(matrix[1], np.array([[7.0, -1.0], [-1.0, 4.5]]) * FEMTO, rtol=0, atol=1e-24)
    assert np.allclose(coupling, np.array([[-2.0, 0.0]] * 2) * FEMTO, rtol=0, atol=1e-24)


def test_a_wire_between_rails_loads_no_node():
    matrix, coupling = _circuit([Wire("VPWR", "VGND", 5 * FEMTO)]).capacitance(np.zeros((1, 2)), np.zeros(1), np.zeros(1))
    assert not matrix.any() and not coupling.any()


# ON A CELL
def _nand4_1():
    return analyse(read_spice(kits.kit("sky130A").spice, "sky130_fd_sc_hd__nand4_1"))


def test_build_arc_keeps_charged_capacitors_and_names_the_pin_as_input():
    cell = _with_capacitors(_nand4_1(), [Capacitor("C0", "Y", "VGND", 0.2 * FEMTO), Capacitor("C1", "A", "Y", 0.1 * FEMTO),
                                          Capacitor("C2", "B", "a_277_47", 0.0), Capacitor("C3", "Y", "Y", 1 * FEMTO)])
    from impel.solver import reduce

    found = reduce.wires(cell, "A")
    assert found == [Wire("Y", "VGND", 0.2 * FEMTO), Wire("in", "Y", 0.1 * FEMTO)]


@pytest.mark.ngspice
def test_output_wire_adds_to_the_closed_forms_node_capacitance(fitted):
    plain = _nand4_1()
    side = plain.vectors("A")[0].side
    wired = _with_capacitors(plain, [Capacitor("C0", "Y", "VGND", 2 * FEMTO)])
    before = node_capacitance(build_arc(plain, fitted, "A", side, "fall", 1.8), "Y")
    after = node_capacitance(build_arc(wired, fitted, "A", side, "fall", 1.8), "Y")
    assert after - before == pytest.approx(2 * FEMTO, rel=1e-9)


@pytest.mark.ngspice
def test_pin_to_output_wire_adds_twice_its_value_to_the_pin_capacitance(fitted):
    # the output swings against the pin, so a Miller capacitor takes its charge over twice the supply
    plain = analyse(read_spice(kits.kit("sky130A").spice, "sky130_fd_sc_hd__inv_8"))
    wired = _with_capacitors(plain, [Capacitor("C0", "A", "Y", 1 * FEMTO), Capacitor("C1", "A", "VGND", 0.5 * FEMTO)])
    before, _ = pin_capacitance(plain, fitted, "A", {}, 1.8)
    after, _ = pin_capacitance(wired, fitted, "A", {}, 1.8)
    assert after - before == pytest.approx(2.5 * FEMTO, rel=1e-3)


# TERMINALS OF AN EXTRACTED DEVICE
class _Fit:
    def instance(self, signature):
        return signature


def test_capacitance_entry_keeps_the_device_orientation_and_merges_mirrored_fingers():
    from impel.cell.netlist import Transistor
    from impel.solver.reduce import _physicals

    model = "sky130_fd_pr__pfet_01v8_hvt"
    first = Transistor("X0", "Y", "B", "VPWR", "VPB", model, 1.0, 0.15, 0.165, 0.135, 1.33, 1.27)
    mirrored = Transistor("X1", "VPWR", "B", "Y", "VPB", model, 1.0, 0.15, 0.135, 0.165, 1.27, 1.33)
    other = Transistor("X2", "VPWR", "C", "Y", "VPB", model, 1.0, 0.15, 0.3, 0.165, 2.6, 1.33)

    class Cell:
        subckt = type("Subckt", (), {"transistors": [first, mirrored, other]})

    found = _physicals(Cell, _Fit(), "A")
    assert [(item.drain, item.source, item.scale) for item in found] == [("Y", "VPWR", 2.0), ("VPWR", "Y", 1.0)]
    assert found[0].instance == first.signature and found[1].instance == other.signature
