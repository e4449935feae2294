import numpy as np

from impel.solver.reduce import _rails, initial_state, wires
from impel.solver.terminals import terminal_matrix

STEPS = 36


def pin_capacitance(cell, fit, pin, side, vdd):
    """Gate charge over the swing of every device on the pin, along the DC transfer of one sensitising vector.

    The charge is summed from the gate row of each transistor's capacitance matrix,
    so the Miller charge of the output swinging against the gate is included. A quasi-static
    swing has no hysteresis, so the rising and falling values are equal.
    """
    rails = _rails(cell, vdd)
    for name, value in side.items():
        rails[name] = vdd * value
    levels = np.linspace(0.0, vdd, STEPS + 1)
    # each level starts from the last one's solution, as the transfer is continuous
    states = []
    for level in levels:
        states.append(initial_state(cell, fit, rails, pin, side, level, vdd, states[-1] if states else None))
    charge = 0.0
    for device in cell.subckt.transistors:
        if device.gate != pin:
            continue
        instance = fit.instance(device.signature)
        for before, after in zip(states[:-1], states[1:]):
            names = (device.drain, device.gate, device.source, device.bulk)
            middle = [np.array((before[name] + after[name]) / 2.0) for name in names]
            steps = np.array([after[name] - before[name] for name in names])
            matrix = terminal_matrix(instance, *middle)
            charge += float(matrix[1] @ steps)

    # wiring capacitors of an extracted netlist, charged by the pin against their other node
    first, last = states[0], states[-1]
    for wire in wires(cell):
        if pin not in (wire.node_a, wire.node_b):
            continue
        other = wire.node_b if wire.node_a == pin else wire.node_a
        charge += wire.farads * ((last[pin] - last[other]) - (first[pin] - first[other]))
    capacitance = charge / vdd
    return capacitance, capacitance
