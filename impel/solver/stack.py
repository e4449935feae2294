from functools import lru_cache

import numpy as np

from impel.solver.circuit import SolverError
from impel.solver.offstack import GMIN, ITERATIONS, PROBE, STEP_LIMIT, TOLERANCE

FACTOR_DRAIN_STEPS = 25
FACTOR_BODY_STEPS = 13
SMALLEST_DRAIN = 1e-3  # V, where the factor is taken for Vds = 0


def series_width(widths):
    """Equation 10 of Delay Model for Static CMOS Complex Gates: stacked devices merge by the reciprocal sum."""
    widths = list(widths)
    if not widths or any(width <= 0.0 for width in widths):
        return 0.0
    return 1.0 / sum(1.0 / width for width in widths)


def parallel_width(widths):
    """Equation 11: parallel devices merge by the plain sum of widths."""
    return sum(width for width in widths if width > 0.0)


class MergedStack:
    """An on stack of several devices taken as one device of the equation 10 width.

    A stack of short devices carries more than the reciprocal sum says once the
    stack's voltage nears saturation, because each device sees only its share and
    is less velocity saturated. The current is therefore the law at the merged
    width times a stack factor, the current of a stack of equal devices over 1/N
    of one device's current, solved from the fitted law by the current balance.
    """

    def __init__(self, device, count, vdd):
        self.device = device
        self.count = count
        self.vdd = vdd
        self.polarity = device.polarity
        self.drain_axis, self.body_axis, self.table, self.junctions = stack_factor(device, count, vdd)

    def factor(self, vds, vsb):
        return self._bilinear(self.table, vds, vsb)

    def junction(self, index, vds, vsb):
        """Where junction index (counted from the top) sits, as a fraction of the stack's Vds above its bottom."""
        return self._bilinear(self.junctions[..., index], vds, vsb)

    def every_junction(self, vds, vsb):
        """The fractions of all junctions, one column each."""
        return self._bilinear(self.junctions, vds, vsb)

    def _bilinear(self, table, vds, vsb):
        # minimum and maximum in place of clip, which costs more on the small arrays of a step
        vds = np.minimum(np.maximum(vds, self.drain_axis[0]), self.drain_axis[-1])
        vsb = np.minimum(np.maximum(vsb, self.body_axis[0]), self.body_axis[-1])
        di = np.minimum(np.maximum(np.searchsorted(self.drain_axis, vds) - 1, 0), len(self.drain_axis) - 2)
        bi = np.minimum(np.maximum(np.searchsorted(self.body_axis, vsb) - 1, 0), len(self.body_axis) - 2)
        df = (vds - self.drain_axis[di]) / (self.drain_axis[di + 1] - self.drain_axis[di])
        bf = (vsb - self.body_axis[bi]) / (self.body_axis[bi + 1] - self.body_axis[bi])
        if table.ndim == 3:
            df, bf = df[..., None], bf[..., None]
        return ((1 - df) * (1 - bf) * table[di, bi] + df * (1 - bf) * table[di + 1, bi]
                + (1 - df) * bf * table[di, bi + 1] + df * bf * table[di + 1, bi + 1])

    def current(self, vgs, vds, vsb, w=None):
        return self.device.current(vgs, vds, vsb, w=w) * self.factor(vds, vsb)


@lru_cache(maxsize=64)
def stack_factor(device, count, vdd):
    """Stack factor and junction positions on a grid of the stack's Vds and its bottom's Vsb, gates at the on rail.

    The junctions are solved here because the top device saturates first and holds
    most of the voltage, so they sit far from the 1/W divider of equation 10.
    """
    drains = np.linspace(0.0, vdd, FACTOR_DRAIN_STEPS)
    drains[0] = SMALLEST_DRAIN
    bodies = np.linspace(0.0, vdd, FACTOR_BODY_STEPS)
    table = np.ones((len(drains), len(bodies)))
    junctions = np.zeros((len(drains), len(bodies), max(count - 1, 0)))
    if count == 1:
        return drains, bodies, table, junctions
    width = 1.0
    device = _Magnitudes(device)

    # every grid point with room for its Vds is solved at once
    points = [(di, bi) for bi, body in enumerate(bodies) for di, drain in enumerate(drains) if drain <= vdd - body]
    drain = np.array([drains[di] for di, _ in points])
    body = np.array([bodies[bi] for _, bi in points])
    fractions = np.array([(count - 1 - index) / count for index in range(count - 1)])
    nodes = _balance(device, width, count, vdd, body + drain, body, body[:, None] + drain[:, None] * fractions[None, :])
    below = nodes[:, -1]
    stack = device.current(vdd - body, below - body, body, w=width)
    single = device.current(vdd - body, drain, body, w=width) / count
    for number, (di, bi) in enumerate(points):
        table[di, bi] = stack[number] / single[number]
        junctions[di, bi] = (nodes[number] - body[number]) / drain[number]

    # a point without room takes the value of the point below it
    for bi, body_value in enumerate(bodies):
        for di, drain_value in enumerate(drains):
            if drain_value > vdd - body_value:
                table[di, bi] = table[di - 1, bi]
                junctions[di, bi] = junctions[di - 1, bi]
    return drains, bodies, table, junctions


def _balance(device, width, count, vdd, top, bottom, guess):
    """Junction voltages of stacks of equal on devices, one stack per row, by Newton on the current balance.

    The same balance as solve_dc, with its leak, probe, step limit and tolerance, run on every row at once.
    """
    state = np.array(guess, dtype=float)
    rows, unknowns = state.shape

    def residual(values):
        copies = values.shape[0] // rows
        above = np.concatenate([np.tile(top, copies)[:, None], values], axis=1)
        under = np.concatenate([values, np.tile(bottom, copies)[:, None]], axis=1)
        flow = device.current(vdd - under, above - under, under, w=width)
        return -GMIN * values + flow[:, :-1] - flow[:, 1:]

    for _ in range(ITERATIONS):
        probes = np.repeat(state[None, :, :], unknowns + 1, axis=0)
        for column in range(unknowns):
            probes[column + 1, :, column] += PROBE
        currents = residual(probes.reshape(-1, unknowns)).reshape(unknowns + 1, rows, unknowns)
        base = currents[0]
        jacobian = np.transpose((currents[1:] - base[None]) / PROBE, (1, 2, 0))
        step = np.clip(np.linalg.solve(jacobian, base[..., None])[..., 0], -STEP_LIMIT, STEP_LIMIT)
        state = state - step
        if np.all(np.abs(step) < TOLERANCE):
            return state
    raise SolverError(f"stack balance did not converge in {ITERATIONS} iterations")


class _Magnitudes:
    """A pfet's magnitude law seen as an nfet, so one balance serves both."""

    polarity = "n"

    def __init__(self, device):
        self.law = device

    def current(self, vgs, vds, vsb, w=None):
        return self.law.current(vgs, vds, vsb, w=w)
