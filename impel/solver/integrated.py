from dataclasses import dataclass

import numpy as np

from impel.solver.circuit import SolverError

GAMMA = 2.0 - np.sqrt(2.0)
BDF_A = 1.0 / (GAMMA * (2.0 - GAMMA))
BDF_B = (1.0 - GAMMA) ** 2 / (GAMMA * (2.0 - GAMMA))
BDF_C = (1.0 - GAMMA) / (2.0 - GAMMA)

MAX_STEPS = 20000
NEWTON_ITERATIONS = 12
NEWTON_TOLERANCE = 1e-7  # V
PROBE = 1e-6  # V, finite-difference step of the Jacobian
STEP_VOLTAGE = 0.01  # V, most the output may move in one step
RAMP_STEPS = 80  # least number of steps across the input ramp
HALVINGS = 8  # most retries of one step with half the size


@dataclass
class Crossings:
    times: np.ndarray  # (points, levels) in s, from the start of the input ramp
    steps: int


def ramp(time, tin, start, end):
    fraction = np.clip(time / tin, 0.0, 1.0)
    return start + (end - start) * fraction


def _jacobian(circuit, state, vin, base):
    points, count = state.shape
    jacobian = np.empty((points, count, count))
    for column in range(count):
        shifted = state.copy()
        shifted[:, column] += PROBE
        jacobian[:, :, column] = (circuit.currents(shifted, vin) - base) / PROBE
    return jacobian


def _newton(circuit, guess, vin, mass, constant, factor):
    """Solve mass @ y - factor * I(y) = constant for every point."""
    state = guess.copy()
    for _ in range(NEWTON_ITERATIONS):
        current = circuit.currents(state, vin)
        residual = np.einsum("pij,pj->pi", mass, state) - factor[:, None] * current - constant
        jacobian = mass - factor[:, None, None] * _jacobian(circuit, state, vin, current)
        step = np.linalg.solve(jacobian, residual[..., None])[..., 0]
        step = np.clip(step, -0.2, 0.2)
        state = state - step
        if np.all(np.abs(step) < NEWTON_TOLERANCE):
            return state
    raise SolverError(f"Newton did not converge in {NEWTON_ITERATIONS} iterations (largest step {np.abs(step).max():.3g} V)")


def integrate(circuit, initial, tin, loads, vin_start, vin_end, levels, falling, max_steps=MAX_STEPS):
    """Step the charge balance over the input ramp until the output passes every level.

    Uses TR-BDF2, whose damping keeps the stiff internal nodes from ringing, with the
    step limited by the movement of every reduced node and by the ramp's corner.
    """
    tin = np.asarray(tin, dtype=float)
    loads = np.asarray(loads, dtype=float)
    state = np.array(initial, dtype=float)
    points = state.shape[0]
    output = circuit.nodes.index(circuit.output)
    levels = np.asarray(levels, dtype=float)
    crossings = np.full((points, len(levels)), np.nan)
    time = np.zeros(points)
    rate = np.zeros(points)
    retry = np.full(points, np.inf)
    retries = np.zeros(points, dtype=int)
    done = np.zeros(points, dtype=bool)
    minimum_step = tin / 2000.0

    for step_count in range(1, max_steps + 1):
        active = ~done
        index = np.nonzero(active)[0]
        sub_state = state[index]
        sub_time = time[index]
        sub_tin = tin[index]

        # STEP SIZE
        ramp_cap = np.where(sub_time < sub_tin, sub_tin / RAMP_STEPS, np.inf)
        move_cap = STEP_VOLTAGE / np.maximum(np.abs(rate[index]), 1e-3)
        growth_cap = np.maximum(sub_time, sub_tin) / 20.0
        step = np.minimum(np.minimum(np.minimum(ramp_cap, move_cap), growth_cap), retry[index])
        step = np.maximum(step, minimum_step[index])
        to_corner = sub_tin - sub_time
        step = np.where((to_corner > 0) & (step > to_corner), to_corner, step)

        # TRAPEZOIDAL STAGE
        vin_start_point = ramp(sub_time, sub_tin, vin_start, vin_end)
        middle_time = sub_time + GAMMA * step
        vin_middle = ramp(middle_time, sub_tin, vin_start, vin_end)
        end_time = sub_time + step
        vin_finish = ramp(end_time, sub_tin, vin_start, vin_end)

        current_start = circuit.currents(sub_state, vin_start_point)
        guess = sub_state + current_start * 0.0
        mass, coupling = circuit.capacitance(sub_state, vin_middle, loads[index])
        constant = (np.einsum("pij,pj->pi", mass, sub_state)
                    - coupling * (vin_middle - vin_start_point)[:, None]
                    + (GAMMA * step / 2.0)[:, None] * current_start)
        middle_state = _newton(circuit, guess, vin_middle, mass, constant, GAMMA * step / 2.0)

        # BDF2 STAGE
        mass, coupling = circuit.capacitance(middle_state, vin_finish, loads[index])
        history = BDF_A * middle_state - BDF_B * sub_state
        input_history = vin_finish - BDF_A * vin_middle + BDF_B * vin_start_point
        constant = np.einsum("pij,pj->pi", mass, history) - coupling * input_history[:, None]
        new_state = _newton(circuit, middle_state, vin_finish, mass, constant, BDF_C * step)

        # STEP CHECK
        # Every reduced node is held to the movement limit, not only the output, because an
        # internal node can swing far within one step while the output barely moves.
        moved = np.abs(new_state - sub_state).max(axis=1)
        rejected = (moved > 2.0 * STEP_VOLTAGE) & (step > minimum_step[index]) & (retries[index] < HALVINGS)
        retry[index] = np.where(rejected, step / 2.0, np.inf)
        retries[index] = np.where(rejected, retries[index] + 1, 0)
        keep = ~rejected
        index, sub_state, sub_time, sub_tin = index[keep], sub_state[keep], sub_time[keep], sub_tin[keep]
        new_state, step, end_time = new_state[keep], step[keep], end_time[keep]
        if not len(index):
            continue

        # OUTPUT CROSSINGS
        before = sub_state[:, output]
        after = new_state[:, output]
        for column, level in enumerate(levels):
            crossed = (before - level) * (after - level) <= 0.0
            crossed &= (after != before)
            fresh = crossed & np.isnan(crossings[index, column])
            if np.any(fresh):
                fraction = (level - before[fresh]) / (after[fresh] - before[fresh])
                crossings[index[fresh], column] = sub_time[fresh] + fraction * step[fresh]

        rate[index] = np.abs(new_state - sub_state).max(axis=1) / step
        state[index] = new_state
        time[index] = end_time
        passed = ~np.isnan(crossings[index]).any(axis=1) & (end_time >= sub_tin)
        done[index[passed]] = True
        if done.all():
            return Crossings(crossings, step_count)

    missing = np.nonzero(~done)[0]
    raise SolverError(f"the output did not pass every level within {max_steps} steps at {len(missing)} points")
