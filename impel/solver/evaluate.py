from dataclasses import dataclass

import numpy as np

from impel.solver import integrated

NS = 1e-9
PF = 1e-12


@dataclass
class Thresholds:
    """Liberty measurement points as fractions of the supply, and the slew derate."""

    input: float
    output: float
    lower: float
    upper: float
    derate: float

    @classmethod
    def from_header(cls, header, edge):
        other = "rise" if edge == "fall" else "fall"
        return cls(
            input=getattr(header, f"input_threshold_pct_{other}") / 100.0,
            output=getattr(header, f"output_threshold_pct_{edge}") / 100.0,
            lower=getattr(header, f"slew_lower_threshold_pct_{edge}") / 100.0,
            upper=getattr(header, f"slew_upper_threshold_pct_{edge}") / 100.0,
            derate=header.slew_derate_from_library,
        )


def full_swing_time(header, slew_ns, input_edge):
    return header.full_swing_time(np.asarray(slew_ns, dtype=float), input_edge) * NS


def integrated_points(arc, header, slews_ns, loads_pf):
    input_edge = "rise" if arc.vin_end > arc.vin_start else "fall"
    thresholds = Thresholds.from_header(header, arc.edge)
    tin = full_swing_time(header, slews_ns, input_edge)
    loads = np.asarray(loads_pf, dtype=float) * PF
    levels = np.array([thresholds.upper, thresholds.output, thresholds.lower]) * arc.vdd
    if arc.edge == "rise":
        levels = np.array([thresholds.lower, thresholds.output, thresholds.upper]) * arc.vdd
    initial = np.repeat(arc.initial[None, :], len(tin), axis=0)
    try:
        result = integrated.integrate(arc.circuit, initial, tin, loads, arc.vin_start, arc.vin_end, levels, arc.edge == "fall")
    except integrated.StepError as error:
        slews = np.atleast_1d(np.asarray(slews_ns, dtype=float))
        loads_named = np.atleast_1d(np.asarray(loads_pf, dtype=float))
        where = ", ".join(f"slew {slews[point]:.6g} ns and load {loads_named[point]:.6g} pF" for point in error.points[:3])
        raise integrated.StepError(f"{arc.cell} {arc.pin} {arc.edge}: {error} ({where})", error.points) from error
    first, middle, last = result.times.T
    input_fraction = thresholds.input if input_edge == "rise" else 1.0 - thresholds.input
    delay = middle - input_fraction * tin
    transition = np.abs(last - first) / thresholds.derate
    return delay / NS, transition / NS
