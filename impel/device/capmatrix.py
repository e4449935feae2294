import re

import numpy as np

from impel import ngspice

TERMINALS = "dgsb"
STEPS = 13  # bias points on each of Vgs and Vds, 0 to Vdd
BODY_STEPS = 4  # Vsb points, 0 to Vdd
FREQUENCY = 1e6  # Hz, far below any pole of a single device
RESULT = re.compile(r"^@@ (\d+) ([dgsb]) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


class CapacitanceError(Exception):
    pass


class CapacitanceMatrix:
    """dQi/dVj of one instance signature, terminals in the order d g s b, on a bias grid.

    The grid is in magnitudes referred to the source (Vgs, Vds, Vsb for an nfet,
    Vsg, Vsd, Vbs for a pfet). The matrix holds the overlap, junction and the
    non-reciprocal intrinsic terms, because the drain's share of the channel
    charge moves with the gate and a two-terminal Cgd misses it.
    """

    def __init__(self, vgs, vds, vsb, values):
        self.vgs = np.asarray(vgs, dtype=float)
        self.vds = np.asarray(vds, dtype=float)
        self.vsb = np.asarray(vsb, dtype=float)
        self.values = np.asarray(values, dtype=float)
        expected = (len(self.vgs), len(self.vds), len(self.vsb), 4, 4)
        if self.values.shape != expected or not np.all(np.isfinite(self.values)):
            raise CapacitanceError(f"capacitance table of shape {self.values.shape} is not {expected} and finite")
        for name, axis in (("vgs", self.vgs), ("vds", self.vds), ("vsb", self.vsb)):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise CapacitanceError(f"capacitance axis {name} must rise")

    def matrix(self, vgs, vds, vsb):
        """Trilinear interpolation, held at the edges of the grid."""
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        weights = []
        for axis, value in ((self.vgs, vgs), (self.vds, vds), (self.vsb, vsb)):
            clipped = np.clip(value, axis[0], axis[-1])
            index = np.clip(np.searchsorted(axis, clipped) - 1, 0, len(axis) - 2)
            fraction = (clipped - axis[index]) / (axis[index + 1] - axis[index])
            weights.append((index, fraction))
        (gi, gf), (di, df), (bi, bf) = weights
        result = np.zeros(vgs.shape + (4, 4))
        for g_offset, g_weight in ((0, 1.0 - gf), (1, gf)):
            for d_offset, d_weight in ((0, 1.0 - df), (1, df)):
                for b_offset, b_weight in ((0, 1.0 - bf), (1, bf)):
                    weight = g_weight * d_weight * b_weight
                    result += weight[..., None, None] * self.values[gi + g_offset, di + d_offset, bi + b_offset]
        return result

    def to_json(self):
        return {"vgs": self.vgs.tolist(), "vds": self.vds.tolist(), "vsb": self.vsb.tolist(), "values": self.values.tolist()}

    @classmethod
    def from_json(cls, data):
        try:
            return cls(data["vgs"], data["vds"], data["vsb"], data["values"])
        except (KeyError, TypeError) as error:
            raise CapacitanceError(f"capacitance table lacks {error}") from error


def swapped(signature):
    """The same instance with drain and source exchanged: its areas and perimeters trade places."""
    model, w, l, ad, as_, pd, ps = signature
    return (model, w, l, as_, ad, ps, pd)


def _parameters(signature):
    model, w, l, ad, as_, pd, ps = signature
    return f"w={w:g} l={l:g} ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}"


def deck(signatures, corner, variant, models, process, temp, vdd):
    instances = []
    for signature in signatures:
        polarity = "n" if "nfet" in signature[0] else "p"
        instances.append({"model": signature[0], "parameters": _parameters(signature), "polarity": polarity,
                          "bulk": 0.0 if polarity == "n" else vdd})
    step = vdd / (STEPS - 1)
    body_step = vdd / (BODY_STEPS - 1)
    return ngspice.render("fit_capacitance.sp.j2", corner=corner, variant=variant, models=models, process=process,
                          temp=temp, vdd=vdd, instances=instances, steps=STEPS, step=step,
                          body_steps=BODY_STEPS, body_step=body_step, frequency=FREQUENCY)


def parse(text, count, vdd, log_path="run.log"):
    """Capacitance matrices from the @@ lines of the run; every bias and terminal must be present."""
    tables = np.full((count, STEPS, STEPS, BODY_STEPS, 4, 4), np.nan)
    for match in RESULT.finditer(text):
        instance, terminal = int(match.group(1)), match.group(2)
        try:
            gate, drain, body = (int(round(float(match.group(index)))) for index in (3, 4, 5))
            column = [float(match.group(index)) for index in (6, 7, 8, 9)]
        except ValueError as error:
            raise CapacitanceError(f"{log_path}: unreadable line {match.group(0)!r}") from error
        if instance >= count or not (0 <= gate < STEPS and 0 <= drain < STEPS and 0 <= body < BODY_STEPS):
            raise CapacitanceError(f"{log_path}: line out of the grid {match.group(0)!r}")
        tables[instance, gate, drain, body, :, TERMINALS.index(terminal)] = column
    missing = int(np.isnan(tables).sum())
    if missing:
        raise CapacitanceError(f"{log_path}: {missing} capacitance values missing")
    axis = np.linspace(0.0, vdd, STEPS)
    body_axis = np.linspace(0.0, vdd, BODY_STEPS)
    return [CapacitanceMatrix(axis, axis, body_axis, table) for table in tables]


def _measure_one(job):
    signature, index, corner, variant, models, process, temp, vdd = job
    text = deck([signature], corner, variant, models, process, temp, vdd)
    result = ngspice.cached_run(text, f"device-capacitance-{corner}-{variant}-{index}")
    return parse(result.log.read_text(errors="replace"), 1, vdd, result.log)[0]


def measure(signatures, corner, variant, models, process, temp, vdd):
    """The forward table of every signature, and of its exchanged twin, by signature.

    The tables are measured with Vds of one sign from the terminal named drain, so a device that
    conducts backwards takes the table of its twin, whose drain junction is the one it really has
    on that side. One ngspice run per table, so the runs share the cores.
    """
    wanted = sorted(set(signatures) | {swapped(signature) for signature in signatures})
    jobs = [(signature, index, corner, variant, models, process, temp, vdd) for index, signature in enumerate(wanted)]
    return dict(zip(wanted, ngspice.run_many(_measure_one, jobs)))
