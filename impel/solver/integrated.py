from dataclasses import dataclass

import numpy as np

from impel.solver.circuit import SolverError

GAMMA = 2.0 - np.sqrt(2.0)
BDF_A = 1.0 / (GAMMA * (2.0 - GAMMA))
BDF_B = (1.0 - GAMMA) ** 2 / (GAMMA * (2.0 - GAMMA))
BDF_C = (1.0 - GAMMA) / (2.0 - GAMMA)

MAX_STEPS = 20000
PROBE = 1e-6  # V, finite-difference step of the Jacobian
STEP_VOLTAGE = 0.01  # V, most the output may move in one step
RAMP_STEPS = 80  # least number of steps across the input ramp
HALVINGS = 8  # most retries of one step with half the size
NEWTON_STEP = 0.2  # V, most one Newton update may move a node
NEWTON_ITERATIONS = 3  # most iterations of the BDF2 stage before the step is halved
RESIDUAL_LIMIT = 1e-4  # V, charge residual of the BDF2 stage at the accepted state, over the stage's own Jacobian


@dataclass
class Crossings:
    times: np.ndarray  # (points, levels) in s, from the start of the input ramp
    steps: int
    halvings: int = 0  # steps retried with half the size, over every point
    states: np.ndarray = None  # (points, levels, nodes) in V, every reduced node at each crossing


class StepError(SolverError):
    def __init__(self, message, points):
        super().__init__(message)
        self.points = points  # indices of the points that failed


def ramp(time, tin, start, end):
    fraction = np.minimum(np.maximum(time / tin, 0.0), 1.0)
    return start + (end - start) * fraction


def currents_and_jacobian(circuit, state, vin):
    """Currents into the reduced nodes, their finite-difference Jacobian and their slope against the input, in one evaluation of the circuit."""
    points, count = state.shape
    shifted = np.repeat(state[None, :, :], count + 2, axis=0)
    for column in range(count):
        shifted[column + 1, :, column] += PROBE
    inputs = np.tile(vin, count + 2)
    inputs[(count + 1) * points:] += PROBE
    flat = circuit.currents(shifted.reshape(-1, count), inputs)
    flat = flat.reshape(count + 2, points, count)
    base = flat[0]
    jacobian = np.transpose((flat[1:-1] - base[None]) / PROBE, (1, 2, 0))
    return base, jacobian, (flat[-1] - base) / PROBE


def _limited(step):
    return np.minimum(np.maximum(step, -NEWTON_STEP), NEWTON_STEP)


def unsettled(correction):
    """Points whose BDF2 stage still has a charge residual that moves some node by more than RESIDUAL_LIMIT."""
    return np.abs(correction).max(axis=1) > RESIDUAL_LIMIT


def _solve(matrix, vector):
    return np.linalg.solve(matrix, vector[..., None])[..., 0]


def _mass_times(mass, state):
    return np.einsum("pij,pj->pi", mass, state)


def integrate(circuit, initial, tin, loads, vin_start, vin_end, levels, falling, max_steps=MAX_STEPS):
    """Step the charge balance over the input ramp until the output passes every level.

    Uses TR-BDF2, whose damping keeps the stiff internal nodes from ringing. Each step takes one
    mass matrix and one Jacobian, both at the start of the step, from one evaluation of the circuit.
    The trapezoidal stage takes one Newton iteration, and the BDF2 stage starts from the step's
    linearisation of the currents. A step is accepted when the charge residual of its BDF2 stage,
    evaluated with the currents that the next step starts from, moves no node by more than
    RESIDUAL_LIMIT. Where it does, the stage iterates up to NEWTON_ITERATIONS times, and then the
    step is halved. A step whose stage matrix has no positive determinant is halved too. A point
    still over the limit after HALVINGS halvings is an error.
    """
    tin = np.asarray(tin, dtype=float)
    loads = np.asarray(loads, dtype=float)
    state = np.array(initial, dtype=float)
    points = state.shape[0]
    output = circuit.nodes.index(circuit.output)
    levels = np.asarray(levels, dtype=float)
    crossings = np.full((points, len(levels)), np.nan)
    crossing_states = np.full((points, len(levels), state.shape[1]), np.nan)
    time = np.zeros(points)
    rate = np.zeros(points)
    retry = np.full(points, np.inf)
    retries = np.zeros(points, dtype=int)
    done = np.zeros(points, dtype=bool)
    minimum_step = tin / 2000.0
    current = circuit.currents(state, ramp(time, tin, vin_start, vin_end))
    halvings = 0

    for step_count in range(1, max_steps + 1):
        index = np.nonzero(~done)[0]
        sub_state = state[index]
        sub_time = time[index]
        sub_tin = tin[index]
        sub_current = current[index]

        # STEP SIZE
        ramp_cap = np.where(sub_time < sub_tin, sub_tin / RAMP_STEPS, np.inf)
        move_cap = STEP_VOLTAGE / np.maximum(np.abs(rate[index]), 1e-3)
        growth_cap = np.maximum(sub_time, sub_tin) / 20.0
        step = np.minimum(np.minimum(np.minimum(ramp_cap, move_cap), growth_cap), retry[index])
        step = np.where(retries[index] > 0, step, np.maximum(step, minimum_step[index]))
        to_corner = sub_tin - sub_time
        step = np.where((to_corner > 0) & (step > to_corner), to_corner, step)

        vin_start_point = ramp(sub_time, sub_tin, vin_start, vin_end)
        vin_middle = ramp(sub_time + GAMMA * step, sub_tin, vin_start, vin_end)
        end_time = sub_time + step
        vin_finish = ramp(end_time, sub_tin, vin_start, vin_end)
        mass, coupling = circuit.capacitance(sub_state, vin_middle, loads[index])
        middle_current, jacobian, input_slope = currents_and_jacobian(circuit, sub_state, vin_middle)

        # TRAPEZOIDAL STAGE
        factor = GAMMA * step / 2.0
        residual = coupling * (vin_middle - vin_start_point)[:, None] - factor[:, None] * (sub_current + middle_current)
        middle_state = sub_state - _limited(_solve(mass - factor[:, None, None] * jacobian, residual))

        # BDF2 STAGE
        factor = BDF_C * step
        stage_matrix = mass - factor[:, None, None] * jacobian
        constant = (_mass_times(mass, BDF_A * middle_state - BDF_B * sub_state)
                    - coupling * (vin_finish - BDF_A * vin_middle + BDF_B * vin_start_point)[:, None])
        # the first iteration takes the currents from the step's linearisation, not a fresh evaluation
        predicted = (middle_current + _mass_times(jacobian, middle_state - sub_state)
                     + input_slope * (vin_finish - vin_middle)[:, None])
        residual = _mass_times(mass, middle_state) - factor[:, None] * predicted - constant
        new_state = middle_state - _limited(_solve(stage_matrix, residual))

        # ACCEPTANCE
        # Further iterations reuse the step's Jacobian and run only where the residual is over
        # the limit; the currents at the accepted state start the next step.
        new_current = circuit.currents(new_state, vin_finish)
        for iteration in range(NEWTON_ITERATIONS):
            residual = _mass_times(mass, new_state) - factor[:, None] * new_current - constant
            correction = _solve(stage_matrix, residual)
            open_points = unsettled(correction)
            if iteration == NEWTON_ITERATIONS - 1 or not np.any(open_points):
                break
            new_state[open_points] -= _limited(correction[open_points])
            new_current[open_points] = circuit.currents(new_state[open_points], vin_finish[open_points])
        # A stage matrix that is not positive, where the currents fall as a node moves, gives the
        # stage a spurious root of zero residual, so that step is halved as well.
        folded = np.linalg.det(stage_matrix) <= 0.0
        failed = (open_points | folded) & (retries[index] >= HALVINGS)
        if np.any(failed):
            raise StepError(f"a step's charge residual stayed over {RESIDUAL_LIMIT:g} V, or its stage matrix had no "
                            f"positive determinant, after {HALVINGS} halvings at {int(failed.sum())} points", index[failed])

        # Every reduced node is held to the movement limit, not only the output, because an
        # internal node can swing far within one step while the output barely moves.
        moved = np.abs(new_state - sub_state).max(axis=1)
        too_far = (moved > 2.0 * STEP_VOLTAGE) & (step > minimum_step[index]) & (retries[index] < HALVINGS)
        rejected = open_points | too_far | folded
        halvings += int(rejected.sum())
        retry[index] = np.where(rejected, step / 2.0, np.inf)
        retries[index] = np.where(rejected, retries[index] + 1, 0)
        keep = ~rejected
        index, sub_state, sub_time, sub_tin = index[keep], sub_state[keep], sub_time[keep], sub_tin[keep]
        new_state, new_current, step, end_time = new_state[keep], new_current[keep], step[keep], end_time[keep]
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
                crossing_states[index[fresh], column] = (sub_state[fresh]
                                                         + fraction[:, None] * (new_state[fresh] - sub_state[fresh]))

        rate[index] = np.abs(new_state - sub_state).max(axis=1) / step
        state[index] = new_state
        current[index] = new_current
        time[index] = end_time
        passed = ~np.isnan(crossings[index]).any(axis=1) & (end_time >= sub_tin)
        done[index[passed]] = True
        if done.all():
            return Crossings(crossings, step_count, halvings, crossing_states)

    missing = np.nonzero(~done)[0]
    raise StepError(f"the output did not pass every level within {max_steps} steps at {len(missing)} points", missing)
