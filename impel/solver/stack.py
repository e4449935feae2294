from functools import lru_cache

import numpy as np

from impel.solver.offstack import solve_dc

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

    def _bilinear(self, table, vds, vsb):
        vds = np.clip(vds, self.drain_axis[0], self.drain_axis[-1])
        vsb = np.clip(vsb, self.body_axis[0], self.body_axis[-1])
        di = np.clip(np.searchsorted(self.drain_axis, vds) - 1, 0, len(self.drain_axis) - 2)
        bi = np.clip(np.searchsorted(self.body_axis, vsb) - 1, 0, len(self.body_axis) - 2)
        df = (vds - self.drain_axis[di]) / (self.drain_axis[di + 1] - self.drain_axis[di])
        bf = (vsb - self.body_axis[bi]) / (self.body_axis[bi + 1] - self.body_axis[bi])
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
    names = ["top"] + [f"n{index}" for index in range(count - 1)] + ["bottom"]
    for bi, body in enumerate(bodies):
        headroom = vdd - body
        for di, drain in enumerate(drains):
            if drain > headroom:
                table[di, bi] = table[di - 1, bi]
                junctions[di, bi] = junctions[di - 1, bi]
                continue
            fixed = {"top": body + drain, "bottom": body, "gate": vdd, "bulk": 0.0}
            channels = [(device, width, names[index], "gate", names[index + 1], "bulk") for index in range(count)]
            guess = {name: body + drain * (count - 1 - index) / count for index, name in enumerate(names[1:-1])}
            nodes = solve_dc(channels, fixed, guess)
            below = nodes[names[-2]]
            stack = float(np.ravel(device.current(vdd - body, below - body, body, w=width))[0])
            single = float(np.ravel(device.current(vdd - body, drain, body, w=width))[0]) / count
            table[di, bi] = stack / single
            junctions[di, bi] = [(nodes[name] - body) / drain for name in names[1:-1]]
    return drains, bodies, table, junctions


class _Magnitudes:
    """A pfet's magnitude law seen as an nfet, so one balance serves both."""

    polarity = "n"

    def __init__(self, device):
        self.law = device

    def current(self, vgs, vds, vsb, w=None):
        return self.law.current(vgs, vds, vsb, w=w)
