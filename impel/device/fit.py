import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import lmfit
import numpy as np

from impel import kit as kits
from impel import ngspice
from impel.cell.netlist import NetlistError, read_spice, variant_path
from impel.cell.network import analyse
from impel.files import write_atomic
from impel.device import bounds, capmatrix, laws, playback, sweeps
from impel.device import cells as netlists
from impel.device.model import FORMAT, Device, FitError
from impel.solver.leakage import input_states
from impel.solver.offstack import GMIN
from impel.solver.terminals import KINDS, device_flows
from impel.verify import operating
from impel.verify.transient import cell_netlist

# FIT SETTINGS
MAX_EVALUATIONS = 4000
MODERATE_EVALUATIONS = 10000
WINDOW_WEIGHT = 10.0
FULL_GATE_WEIGHT = 3.0  # Vgs = Vdd at Vsb = 0, where fast inputs switch
SUBTHRESHOLD_FIT_BAND = (1e-13, 1e-9)  # A, a decade past the bound's band on each side
OFF_FLOOR = 1e-18  # A, the least off-state current fitted
LEAK_FLOOR = 1e-15  # A, below which an off-state term's error is judged against this floor
STATE_LEAST_DRAIN = 1e-3  # V, the least |Vds| at which a state's channel current is compared, as the sweeps' least
GIDL_FLOOR = 1e-20  # A, the least GIDL current fitted
JUNCTION_LEAST = 1e-3  # V of reverse bias, the least fitted
MODERATE_FLOOR = 1e-11  # A
MODERATE_CEILING = 20.0  # times the strong floor
RAIL_WEIGHT = 3.0  # Vsb = 0, where single devices and the bottom of stacks sit
MODERATE_WINDOW_WEIGHT = 3.0
THERMAL_DRAIN_WEIGHT = 3.0  # the few drain-sweep points below the gate sweeps' lowest Vds
SECOND_BEND_STARTS = ((10.0, -8.0), (20.0, -8.0), (10.0, 0.0))  # width (Ut), offset
# HAND-OVERS
WEAK_JOIN = 2e-11  # A/um
STRONG_JOIN = 8.0  # times the strong floor, per um
JOIN_WIDTH = 0.5  # e-folds of current
THRESHOLD_CURRENT = 1e-7  # A per W/L, for the starting threshold
LOW_DRAIN = 0.1  # V, reported on its own because it sets the output tail
TOLERANCE = 1e-6  # V


@dataclass
class Points:
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    current: np.ndarray
    slope: np.ndarray = None  # V per e-fold of current

    def select(self, mask):
        return Points(self.vgs[mask], self.vds[mask], self.vsb[mask], self.current[mask], None if self.slope is None else self.slope[mask])


def concatenate(parts):
    slopes = [part.slope for part in parts]
    return Points(
        *(np.concatenate([getattr(part, name) for part in parts]) for name in ("vgs", "vds", "vsb", "current")),
        None if any(slope is None for slope in slopes) else np.concatenate(slopes),
    )


# REGIONS
def in_window(vgs, vds, vsb, vdd):
    return (
        (np.abs(vsb) < TOLERANCE)
        & (vgs >= bounds.WINDOW_GATE[0] * vdd - TOLERANCE)
        & (vgs <= bounds.WINDOW_GATE[1] * vdd + TOLERANCE)
        & (vds >= bounds.WINDOW_DRAIN[0] * vdd - TOLERANCE)
        & (vds <= bounds.WINDOW_DRAIN[1] * vdd + TOLERANCE)
    )


def strong_points(device, vdd):
    # The drain never rises past the far rail in a cell, so points with Vsb + Vds > Vdd are left out.
    floor = bounds.STRONG_FLOOR * device.w / device.l
    parts = []
    for sweep in (device.gate, device.drain):
        window = in_window(sweep.vgs, sweep.vds, sweep.vsb, vdd)
        keep = (sweep.vsb + sweep.vds <= vdd + TOLERANCE) & (sweep.vds > TOLERANCE) & ((sweep.drain >= floor) | window)
        parts.append(Points(sweep.vgs, sweep.vds, sweep.vsb, sweep.drain).select(keep))
    return concatenate(parts)


def channel_points(device, low, high, vdd):
    """The BSIM4 instance's own channel current, so the junctions, GIDL and GISL stay out."""
    # The lowest Vds swept is kept at every Vsb, so the body term is fitted and checked up to Vsb = Vdd.
    lowest = min(sweeps.sub_drains(vdd))
    parts = []
    for sweep in (device.sub, device.gate):
        channel = sweep.channel
        slope = np.full(sweep.vgs.shape, np.nan)
        keys = np.round(sweep.vsb / TOLERANCE) * 1e7 + np.round(sweep.vds / TOLERANCE)
        for key in np.unique(keys):
            line = keys == key
            with np.errstate(divide="ignore", invalid="ignore"):
                slope[line] = 1.0 / np.gradient(np.log(np.abs(channel[line])), sweep.vgs[line])
        reachable = (sweep.vsb + sweep.vds <= vdd + TOLERANCE) | (sweep.vds <= lowest + TOLERANCE)
        keep = reachable & (channel >= low) & (channel <= high) & np.isfinite(slope) & (slope > 0)
        parts.append(Points(sweep.vgs, sweep.vds, sweep.vsb, channel, slope).select(keep))
    return concatenate(parts)


def channel_band(device, vdd, low, high):
    """Channel current of every sweep between low and high, both in A, with high taken on the drain current."""
    parts = []
    for sweep in (device.gate, device.drain, device.sub):
        channel = -sweep.source
        keep = (sweep.vsb + sweep.vds <= vdd + TOLERANCE) & (channel >= low) & (sweep.drain < high) & (sweep.vds > TOLERANCE)
        parts.append(Points(sweep.vgs, sweep.vds, sweep.vsb, channel).select(keep))
    return concatenate(parts)


def off_points(device, vdd):
    """Off-state channel current at the bias of off stacks and pass devices, down to OFF_FLOOR."""
    sweep = device.off
    keep = (sweep.vsb + sweep.vds <= vdd + TOLERANCE) & (sweep.vds > TOLERANCE) & (sweep.channel >= OFF_FLOOR)
    return Points(sweep.vgs, sweep.vds, sweep.vsb, sweep.channel).select(keep)


def band_points(device, vdd):
    return channel_band(device, vdd, bounds.BAND_FLOOR, bounds.STRONG_FLOOR * device.w / device.l)


def converged(result, device, stage):
    if not result.success:
        raise FitError(f"{device.model} w={device.w:g} l={device.l:g}: the {stage} fit stopped after {result.nfev} evaluations without converging ({result.message})")
    return result


# STARTING POINT
def starting_threshold(device):
    sweep = device.gate
    lowest = np.min(sweep.vds)
    line = (np.abs(sweep.vsb) < TOLERANCE) & (np.abs(sweep.vds - lowest) < TOLERANCE)
    target = THRESHOLD_CURRENT * device.w / device.l
    current, gate = sweep.drain[line], sweep.vgs[line]
    if current.size == 0 or not (current.min() < target < current.max()):
        raise FitError(f"{device.model} w={device.w} l={device.l}: the gate sweep never crosses {target:.3g} A, so no threshold can be found")
    return float(np.interp(np.log(target), np.log(np.maximum(current, 1e-30)), gate))


# STRONG INVERSION
def strong_parameters(vt_start, vdd):
    parameters = lmfit.Parameters()
    parameters.add("vt0", value=vt_start, min=0.0, max=vdd)
    parameters.add("delta", value=0.1, min=0.0, max=1.0)
    parameters.add("phi", value=0.5, min=0.05, max=5.0)
    parameters.add("eta", value=0.05, min=0.0, max=0.5)
    parameters.add("vdibl", value=2.0, min=0.1, max=100.0)
    parameters.add("alpha", value=1.3, min=0.8, max=2.5)
    parameters.add("log_kl", value=np.log(6e-4), min=np.log(1e-7), max=np.log(1e-1))
    parameters.add("log_ks", value=np.log(2e-4), min=np.log(1e-7), max=np.log(1e-1))
    parameters.add("lam", value=0.05, min=0.0, max=2.0)
    parameters.add("slope", value=1.5, min=0.8, max=4.0)
    parameters.add("join", value=2.0, min=0.5, max=10.0)
    return parameters


def strong_values(parameters):
    values = {name: float(value) for name, value in parameters.valuesdict().items() if not name.startswith("log_")}
    values["kl"] = float(np.exp(parameters["log_kl"].value))
    values["ks"] = float(np.exp(parameters["log_ks"].value))
    values["pv"] = values["ks"] / values["kl"]
    return values


def strong_weights(points, vdd):
    weight = np.where(in_window(points.vgs, points.vds, points.vsb, vdd), WINDOW_WEIGHT, 1.0)
    return weight * np.where((np.abs(points.vsb) < TOLERANCE) & (points.vgs >= vdd - TOLERANCE), FULL_GATE_WEIGHT, 1.0)


def fit_strong(device, points, vdd, ut):
    weight = strong_weights(points, vdd)

    def residual(parameters):
        law = laws.log_strong(strong_values(parameters), points.vgs, points.vds, points.vsb, device.w, ut)
        return weight * np.expm1(law - np.log(points.current))

    result = lmfit.minimize(residual, strong_parameters(starting_threshold(device), vdd), method="least_squares", max_nfev=MAX_EVALUATIONS)
    converged(result, device, "strong-inversion")
    return strong_values(result.params), result.nfev


# SUBTHRESHOLD
def subthreshold_parameters(vt0):
    parameters = lmfit.Parameters()
    parameters.add("vts0", value=vt0, min=0.0, max=2.0)
    parameters.add("log_i0", value=np.log(1e-7), min=np.log(1e-15), max=np.log(1e-2))
    parameters.add("n", value=1.4, min=1.0, max=3.0)
    parameters.add("n_body", value=0.0, min=-1.0, max=2.0)
    parameters.add("n_drain", value=0.0, min=-0.5, max=0.5)
    parameters.add("n_drain_body", value=0.0, min=-0.5, max=5.0)
    parameters.add("gamma", value=0.3, min=0.0, max=2.0)
    parameters.add("body_linear", value=0.0, min=-1.0, max=1.0)
    parameters.add("phi_sub", value=0.7, min=0.05, max=3.0)
    parameters.add("eta_sub", value=0.05, min=0.0, max=0.5)
    parameters.add("eta_body", value=0.0, min=-0.5, max=0.5)
    parameters.add("vdibl_sub", value=2.0, min=0.1, max=100.0)
    parameters.add("eta_linear", value=0.0, min=-0.2, max=0.2)
    parameters.add("vdsat_sub", value=3.0, min=0.5, max=20.0)
    parameters.add("drain_smoothing", value=0.5, min=0.01, max=5.0)
    parameters.add("lam_sub", value=0.0, min=-0.5, max=5.0)
    parameters.add("roll", value=-0.1, min=-1.0, max=1.0)
    parameters.add("roll_depth", value=0.3, min=0.0, max=0.95)
    return parameters


def subthreshold_values(parameters):
    result = {name: float(value) for name, value in parameters.valuesdict().items() if name != "log_i0"}
    result["i0"] = float(np.exp(parameters["log_i0"].value))
    return result


def fit_subthreshold(device, points, vt0, ut):
    """The subthreshold law on its band and the off-state points together, each point's log current equally weighted."""

    def residual(parameters):
        law = laws.log_subthreshold(subthreshold_values(parameters), points.vgs, points.vds, points.vsb, device.w, ut)
        return law - np.log(points.current)

    result = lmfit.minimize(residual, subthreshold_parameters(vt0), method="least_squares", max_nfev=MAX_EVALUATIONS,
                            x_scale="jac")
    converged(result, device, "subthreshold")
    return subthreshold_values(result.params), result.nfev


# OFF-STATE CURRENTS TO THE BODY
NO_GIDL = {"gidl_a": 0.0, "gidl_b": 1.0, "gidl_e": 0.0, "gidl_c": 1.0}


def fit_gidl(device):
    """GIDL of the drain side; a device whose model gives none keeps gidl_a = 0, as measured."""
    sweep = device.gidl
    keep = sweep.gidl >= GIDL_FLOOR
    if not np.any(keep):
        return dict(NO_GIDL), 0
    vdg, vdb, current = sweep.vdg[keep], sweep.vdb[keep], sweep.gidl[keep]
    parameters = lmfit.Parameters()
    parameters.add("log_a", value=np.log(1e-9), min=np.log(1e-20), max=np.log(1.0))
    parameters.add("gidl_b", value=10.0, min=0.0, max=100.0)
    parameters.add("gidl_e", value=0.5, min=-2.0, max=float(np.min(vdg)) - 0.05)
    parameters.add("log_c", value=np.log(100.0), min=np.log(1e-3), max=np.log(1e6))

    def values(parameters):
        return {"gidl_a": float(np.exp(parameters["log_a"].value)), "gidl_b": float(parameters["gidl_b"].value),
                "gidl_e": float(parameters["gidl_e"].value), "gidl_c": float(np.exp(parameters["log_c"].value))}

    def residual(parameters):
        return np.log(laws.gidl(values(parameters), vdg, vdb, device.w)) - np.log(current)

    result = lmfit.minimize(residual, parameters, method="least_squares", max_nfev=MAX_EVALUATIONS, x_scale="jac")
    converged(result, device, "GIDL")
    return values(result.params), result.nfev


def fit_junction(instance, ut):
    """Saturation current and emission coefficient of the drain and source junctions of one instance signature."""
    table = instance.junction
    keep = table["vreverse"] >= JUNCTION_LEAST
    vreverse = table["vreverse"][keep]
    found = {}
    for terminal in ("drain", "source"):
        current = table[terminal][keep]
        if np.any(current <= 0.0):
            raise FitError(f"instance {instance.signature}: the {terminal} junction carries no reverse current at every bias")
        parameters = lmfit.Parameters()
        parameters.add("log_js", value=float(np.log(np.max(current))), min=np.log(1e-24), max=np.log(1e-6))
        parameters.add("nj", value=1.0, min=0.5, max=3.0)

        def residual(parameters):
            law = laws.junction(np.exp(parameters["log_js"].value), parameters["nj"].value, vreverse, ut)
            return np.log(law) - np.log(current)

        result = lmfit.minimize(residual, parameters, method="least_squares", max_nfev=MAX_EVALUATIONS, x_scale="jac")
        if not result.success:
            raise FitError(f"instance {instance.signature}: the {terminal} junction fit stopped after {result.nfev} evaluations ({result.message})")
        found[f"js_{terminal}"] = float(np.exp(result.params["log_js"].value))
        found[f"nj_{terminal}"] = float(result.params["nj"].value)
    return found


# MODERATE INVERSION
def moderate_parameters(strong, sub, vdd):
    parameters = lmfit.Parameters()
    parameters.add("vt0_mod", value=strong["vt0"], min=0.0, max=vdd)
    parameters.add("delta_mod", value=strong["delta"], min=0.0, max=1.0)
    parameters.add("phi_mod", value=strong["phi"], min=0.05, max=5.0)
    parameters.add("eta_mod", value=strong["eta"], min=0.0, max=0.5)
    parameters.add("vdibl_mod", value=strong["vdibl"], min=0.1, max=100.0)
    parameters.add("gamma_weak", value=sub["gamma"], min=0.0, max=2.0)
    parameters.add("phi_weak", value=sub["phi_sub"], min=0.05, max=3.0)
    parameters.add("eta_weak", value=sub["eta_sub"], min=0.0, max=0.5)
    parameters.add("vdibl_weak", value=sub["vdibl_sub"], min=0.1, max=100.0)
    parameters.add("onset", value=0.0, min=-0.5, max=0.5)
    parameters.add("onset_width", value=0.05, min=0.01, max=0.3)
    parameters.add("slope_body", value=0.0, min=0.0, max=10.0)
    parameters.add("slope_drain", value=0.0, min=-0.5, max=0.5)
    parameters.add("slope_mod", value=strong["slope"], min=0.25, max=10.0)
    parameters.add("bend", value=3.0, min=0.5, max=20.0)
    parameters.add("bend_offset", value=-3.0, min=-20.0, max=10.0)
    parameters.add("second_bend", value=10.0, min=0.5, max=40.0)
    parameters.add("second_bend_offset", value=-8.0, min=-30.0, max=10.0)
    parameters.add("alpha_mod", value=strong["alpha"], min=0.5, max=3.0)
    parameters.add("ks_mod", value=strong["ks"], min=1e-7, max=1e-1)
    parameters.add("lam_mod", value=strong["lam"], min=0.0, max=2.0)
    parameters.add("pv_mod", value=strong["pv"], min=0.01, max=5.0)
    parameters.add("vdsat_floor", value=2.0, min=0.0, max=10.0)
    parameters.add("join_mod", value=strong["join"], min=0.5, max=10.0)
    return parameters


def moderate_weights(points, vdd):
    lowest = min(sweeps.gate_drains(vdd))
    weight = np.where(np.abs(points.vsb) < TOLERANCE, RAIL_WEIGHT, 1.0)
    weight = weight * np.where(in_window(points.vgs, points.vds, points.vsb, vdd), MODERATE_WINDOW_WEIGHT, 1.0)
    return weight * np.where(points.vds < lowest - TOLERANCE, THERMAL_DRAIN_WEIGHT, 1.0)


def fit_moderate(device, points, strong, sub, vdd, ut):
    weight = moderate_weights(points, vdd)

    def residual(parameters):
        law = laws.log_moderate(parameters.valuesdict(), points.vgs, points.vds, points.vsb, device.w, ut)
        return weight * (law - np.log(points.current))

    # The fit has more than one minimum, so it starts from each second bend and keeps the cheapest
    # start that converges. Steps are scaled by the Jacobian because the gains and widths differ by
    # orders of magnitude. The iterative solver (lsmr) is used because the dense one spends most of
    # its CPU time in threaded OpenBLAS SVDs.
    results = []
    for width, offset in SECOND_BEND_STARTS:
        parameters = moderate_parameters(strong, sub, vdd)
        parameters["second_bend"].value = width
        parameters["second_bend_offset"].value = offset
        results.append(lmfit.minimize(residual, parameters, method="least_squares", max_nfev=MODERATE_EVALUATIONS, x_scale="jac", tr_solver="lsmr"))
    evaluations = sum(result.nfev for result in results)
    finished = [result for result in results if result.success]
    if not finished:
        converged(results[-1], device, "moderate-inversion")
    best = cheapest(finished)
    return {name: float(value) for name, value in best.params.valuesdict().items()}, evaluations


def cheapest(results):
    return min(results, key=lambda result: result.chisqr)


def joins(device):
    return {
        "weak_join": WEAK_JOIN,
        "strong_join": STRONG_JOIN * bounds.STRONG_FLOOR / device.l,
        "join_width": JOIN_WIDTH,
    }


# REPORT FIGURES
def summary(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        return {"points": 0, "rms": None, "worst": None}
    if not np.all(np.isfinite(errors)):
        return {"points": int(errors.size), "rms": None, "worst": None}
    return {"points": int(errors.size), "rms": float(np.sqrt(np.mean(errors ** 2))), "worst": float(np.max(np.abs(errors)))}


def relative_errors(log_law, parameters, points, w, ut):
    return np.expm1(log_law(parameters, points.vgs, points.vds, points.vsb, w, ut) - np.log(points.current))


def current_report(log_law, parameters, points, w, ut, vdd):
    errors = relative_errors(log_law, parameters, points, w, ut)
    window = in_window(points.vgs, points.vds, points.vsb, vdd)
    rail = np.abs(points.vsb) < TOLERANCE
    by_vsb = {}
    for vsb in np.unique(np.round(points.vsb, 6)):
        by_vsb[f"{vsb:.2f}"] = summary(errors[np.abs(points.vsb - vsb) < TOLERANCE])
    return {
        "window": summary(errors[window]),
        "elsewhere": summary(errors[~window]),
        "full_gate": summary(errors[rail & (points.vgs >= vdd - TOLERANCE)]),
        "low_drain": summary(errors[rail & (points.vds <= LOW_DRAIN + TOLERANCE)]),
        "by_vsb": by_vsb,
    }


def band_report(parameters, points, w, ut):
    errors = relative_errors(laws.log_joined, parameters, points, w, ut)
    by_vsb = {f"{vsb:.2f}": summary(errors[np.abs(points.vsb - vsb) < TOLERANCE]) for vsb in np.unique(np.round(points.vsb, 6))}
    return {"rail": summary(errors[np.abs(points.vsb) < TOLERANCE]), "all": summary(errors), "by_vsb": by_vsb}


def floored_errors(law, reference, floor=LEAK_FLOOR):
    """Error relative to the reference, or to the floor where the reference lies below it."""
    law, reference = np.asarray(law, dtype=float), np.asarray(reference, dtype=float)
    return (law - reference) / np.maximum(np.abs(reference), floor)


def off_report(parameters, points, w, ut):
    law = np.exp(laws.log_subthreshold(parameters, points.vgs, points.vds, points.vsb, w, ut))
    errors = floored_errors(law, points.current)
    by_vsb = {f"{vsb:.2f}": summary(errors[np.abs(points.vsb - vsb) < TOLERANCE]) for vsb in np.unique(np.round(points.vsb, 6))}
    return {"all": summary(errors), "by_vsb": by_vsb}


def body_report(parameters, device):
    """GIDL on the drain sweep and the same law as GISL on the exchanged sweep."""
    drain, source = device.gidl, device.gisl
    gidl = floored_errors(laws.gidl(parameters, drain.vdg, drain.vdb, device.w), drain.gidl)
    gisl = floored_errors(laws.gidl(parameters, -source.vgs, source.vsb, device.w), source.gisl)
    return {"gidl": summary(gidl), "gisl": summary(gisl),
            "largest": float(max(np.max(drain.gidl), np.max(source.gisl)))}


def junction_report(law, instance, ut):
    table = instance.junction
    return {terminal: summary(floored_errors(
        laws.junction(law[f"js_{terminal}"], law[f"nj_{terminal}"], table["vreverse"], ut), table[terminal]))
        for terminal in ("drain", "source")}


# AT THE CELLS' INPUT STATES


class JunctionLaw:
    def __init__(self, law, ut):
        self.law, self.ut = law, ut

    def junction(self, vreverse, terminal="drain"):
        return laws.junction(self.law[f"js_{terminal}"], self.law[f"nj_{terminal}"], vreverse, self.ut)


def cell_states(kit, cell_names, variant, process, temp, vdd, corner):
    """ngspice .op of every input state of every cell, in a session of its own beside the sweeps', because the
    cells in the sweeps' circuit would be solved again at every sweep point."""
    cells = []
    for name, path in netlist_paths(kit, cell_names, variant).items():
        cell = analyse(read_spice(path, name))
        cells.append(operating.LeakageCell(cell, cell_netlist(name, variant, kit.name).text, input_states(cell)))
    context = operating.deck_context(cells, [GMIN], vdd, kit.models, process)
    files = [entry["file"] for cell in context["cells"] for state in cell["states"] for entry in state["runs"]]
    deck = operating.op_deck(context, kit.models, process, temp)
    result = ngspice.cached_run(deck, f"device-fit-states-{corner}-{variant}", outputs=files)
    return cells, operating.read_points(context, result.folder)


def state_terms(points, cells, fitted, junctions, temp, prefix=""):
    """Each term of the off-state law at ngspice's own terminal voltages of every transistor in every input
    state, against ngspice's own currents of that transistor; by geometry and term, the errors and their places."""
    ut = laws.thermal_voltage(temp)
    devices = {(entry["model"], entry["w"], entry["l"]): Device(entry, temp) for entry in fitted}
    found = {}
    for point in points:
        transistors = cells[point.cell].subckt.transistors
        theirs = operating.flows(point, transistors)
        for transistor in transistors:
            values = point.devices[transistor.name]
            device = devices[transistor.geometry]
            ours = device_flows(device, JunctionLaw(junctions[transistor.signature], ut), transistor.w,
                                *(values[key] for key in ("vd", "vg", "vs", "vb")))
            for name, current in ours.items():
                if name == "channel" and abs(values["vd"] - values["vs"]) < STATE_LEAST_DRAIN:
                    continue
                error = float(floored_errors(float(current), theirs[transistor.name, name]))
                where = f"{point.cell.removeprefix(prefix)} when {point.when} {transistor.name} {name}"
                found.setdefault(transistor.geometry, {}).setdefault(KINDS[name], []).append((error, where))
    return found


def state_report(terms):
    report = {}
    for term, entries in terms.items():
        errors = np.array([error for error, _ in entries])
        figures = summary(errors)
        figures["at"] = entries[int(np.argmax(np.abs(errors)))][1]
        report[term] = figures
    return report


def subthreshold_report(parameters, points, swept, w, ut):
    errors = (laws.log_subthreshold(parameters, points.vgs, points.vds, points.vsb, w, ut) - np.log(points.current)) * points.slope
    return {f"{vsb:.2f}": summary(errors[np.abs(points.vsb - vsb) < TOLERANCE]) for vsb in swept}


# ONE DEVICE
def fit_device(device, vdd, ut):
    strong = strong_points(device, vdd)
    strong_law, strong_evaluations = fit_strong(device, strong, vdd, ut)

    weak = channel_points(device, *SUBTHRESHOLD_FIT_BAND, vdd)
    off = off_points(device, vdd)
    sub_law, sub_evaluations = fit_subthreshold(device, concatenate([weak, off]), strong_law["vt0"], ut)
    gidl_law, gidl_evaluations = fit_gidl(device)

    floor = bounds.STRONG_FLOOR * device.w / device.l
    moderate = channel_band(device, vdd, MODERATE_FLOOR, MODERATE_CEILING * floor)
    moderate_law, moderate_evaluations = fit_moderate(device, moderate, strong_law, sub_law, vdd, ut)

    parameters = dict(strong_law, **sub_law, **moderate_law, **joins(device), **gidl_law)

    leakage = weak.select((weak.current >= bounds.SUBTHRESHOLD_BAND[0]) & (weak.current <= bounds.SUBTHRESHOLD_BAND[1]))
    report = {
        "model": device.model,
        "w": device.w,
        "l": device.l,
        "polarity": device.polarity,
        "strong": current_report(laws.log_strong, parameters, strong, device.w, ut, vdd),
        "current": current_report(laws.log_joined, parameters, strong, device.w, ut, vdd),
        "band": band_report(parameters, band_points(device, vdd), device.w, ut),
        "subthreshold": subthreshold_report(parameters, leakage, sweeps.body_values(vdd), device.w, ut),
        "off_channel": off_report(parameters, off, device.w, ut),
        "body": body_report(parameters, device),
        "evaluations": {"strong": strong_evaluations, "subthreshold": sub_evaluations, "moderate": moderate_evaluations,
                        "gidl": gidl_evaluations},
    }
    return parameters, report


# INSTANCE TABLES
def capacitance_tables(instance):
    caps = instance.caps
    axes = {name: np.unique(np.round(caps[name], 6)) for name in ("vsb", "vds", "vgs")}
    shape = tuple(len(axes[name]) for name in ("vsb", "vds", "vgs"))
    index = tuple(np.searchsorted(axes[name], np.round(caps[name], 6)) for name in ("vsb", "vds", "vgs"))
    filled = np.zeros(shape, dtype=int)
    np.add.at(filled, index, 1)
    if np.any(filled != 1):
        raise FitError(f"instance {instance.signature}: the capacitance sweep does not fill its grid once")
    tables = {name: axes[name].tolist() for name in ("vsb", "vds", "vgs")}
    for name in ("cgg", "cgd", "cgs", "cdb", "csb"):
        table = np.zeros(shape)
        table[index] = caps[name]
        tables[name] = table.tolist()
    return tables


# NETLISTS
def netlist_paths(kit, cells, variant):
    try:
        return {cell: variant_path(kit, cell, variant, ngspice.BUILD) for cell in cells}
    except NetlistError as error:
        raise FitError(str(error)) from error


def read_netlists(kit, cells, variant):
    devices, texts = [], {}
    for cell, path in netlist_paths(kit, cells, variant).items():
        found, text, _ = netlists.read_cells(path, [cell])
        devices += found
        texts.update(text)
    return devices, texts, netlists.digest(texts, sorted(texts))  # by name, as impel char checks it


# OUTPUT
def report_text(document, failures, cpu_seconds):
    lines = [
        f"impel fit {document['corner']} {document['variant']} ({document['ngspice']})",
        f"cells: {', '.join(document['cells'])}",
        f"netlist digest: {document['netlist_digest']}",
        "",
    ]
    def row(label, figures, scale, unit, bound):
        if figures["rms"] is None:
            rms = worst = "none"
        else:
            rms, worst = (f"{figures[key] * scale:.2f} {unit}" for key in ("rms", "worst"))
        lines.append(f"  {label:<46}{figures['points']:>8}{rms:>11}{worst:>11}{bound:>14}")

    for device in document["devices"]:
        report = device["report"]
        lines.append(f"{device['model']} w={device['w']:g} l={device['l']:g} ({device['polarity']})")
        lines.append(f"  {'region':<46}{'points':>8}{'rms':>11}{'worst':>11}{'bound':>14}")

        for law, title in (("strong", "strong law"), ("current", "joined law")):
            section = report[law]
            row(f"{title}, switching window", section["window"], 100, "%", f"{bounds.WINDOW_RMS:.0%} / {bounds.WINDOW_WORST:.0%}")
            row(f"{title}, elsewhere", section["elsewhere"], 100, "%", f"{bounds.STRONG_RMS:.0%} rms")
            row(f"{title}, Vgs = Vdd, Vsb = 0", section["full_gate"], 100, "%", "")
            row(f"{title}, Vds <= {LOW_DRAIN:g} V, Vsb = 0", section["low_drain"], 100, "%", "")
            for vsb, figures in section["by_vsb"].items():
                row(f"{title}, Vsb = {vsb} V", figures, 100, "%", "")
        band = report["band"]
        row("joined law, 1 nA to strong inversion, Vsb = 0", band["rail"], 100, "%", f"{bounds.BAND_RMS:.0%} / {bounds.BAND_WORST:.0%}")
        row("joined law, 1 nA to strong inversion", band["all"], 100, "%", "")
        for vsb, figures in band["by_vsb"].items():
            row(f"joined law, 1 nA to strong, Vsb = {vsb} V", figures, 100, "%", "")
        for vsb, figures in report["subthreshold"].items():
            row(f"subthreshold, Vsb = {vsb} V", figures, 1e3, "mV", f"{bounds.SUBTHRESHOLD_RMS * 1e3:.0f} mV rms")
        floor = f"{LEAK_FLOOR * 1e15:g} fA floor"
        off = report["off_channel"]
        row("off-state channel", off["all"], 100, "%", floor)
        for vsb, figures in off["by_vsb"].items():
            row(f"off-state channel, Vsb = {vsb} V", figures, 100, "%", "")
        states = report["states"]
        for term, label in (("channel", f"channel at the cells' states, |Vds| >= {STATE_LEAST_DRAIN * 1e3:g} mV"),
                            ("gidl", "GIDL and GISL at the cells' states"), ("junction", "junctions at the cells' states")):
            row(label, states[term], 100, "%", floor)
            lines.append(f"    worst at {states[term]['at']}")
        body = report["body"]
        if body["largest"] > 0.0:
            row("GIDL, Vdg 1.2 to 2.0 V, Vdb 0.3 to 2.0 V", body["gidl"], 100, "%", floor)
            row("GISL, the same with source and drain exchanged", body["gisl"], 100, "%", floor)
        else:
            lines.append("  GIDL and GISL: none, ngspice gives 0 A at every point of both sweeps")
        lines.append("")

    for instance in document["instances"]:
        lines.append("junctions of " + " ".join(f"{value:g}" if not isinstance(value, str) else value for value in instance["signature"]))
        for terminal in ("drain", "source"):
            row(f"{terminal}, 0 to {document['vdd']:g} V reverse", instance["junction_report"][terminal], 100, "%", floor)
        lines.append("")

    lines += parameter_table(document)
    lines.append("result: " + ("fails its bounds" if failures else "holds every bound"))
    lines += [f"  {failure}" for failure in failures]
    lines.append(f"CPU time: {cpu_seconds:.1f} s (Python and ngspice)")
    return "\n".join(lines) + "\n"


LAW_GROUPS = (("strong inversion", laws.STRONG), ("subthreshold and off-state channel", laws.SUBTHRESHOLD),
              ("moderate inversion", laws.MODERATE), ("hand-overs", laws.JOINED), ("GIDL and GISL", laws.GIDL))


def parameter_table(document):
    """Every parameter of the law with its value per device and what it is for, then the junctions'."""
    devices = document["devices"]
    names = [f"{device['model'].removeprefix('sky130_fd_pr__')} {device['w']:g}" for device in devices]
    lines = ["parameters of the law", f"  {'name':<20}" + "".join(f"{name:>24}" for name in names) + "  meaning"]
    for group, meanings in LAW_GROUPS:
        lines.append(f"  {group}")
        for name, meaning in meanings.items():
            values = "".join(f"{device['params'][name]:>24.6g}" for device in devices)
            lines.append(f"  {name:<20}{values}  {meaning}")
    lines.append("  junctions, per instance signature")
    for instance in document["instances"]:
        signature = " ".join(f"{value:g}" if not isinstance(value, str) else value.removeprefix("sky130_fd_pr__")
                             for value in instance["signature"])
        for name, meaning in laws.JUNCTION.items():
            lines.append(f"  {name:<20}{instance['junction'][name]:>24.6g}  {meaning} ({signature})")
    lines.append("")
    return lines


# COMMAND
def cpu_time():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def run_fit(pdk="sky130A", lib="tt", temp=25.0, vdd=1.80, cells=Path("cells.txt"), netlist_variant="plain", out_dir=Path("build/fit")):
    start = cpu_time()
    kit = kits.kit(pdk)
    corner = kits.corner_name(lib, temp, vdd)
    cell_names = [kit.full_name(cell) for cell in kits.read_cell_list(cells)]
    transistors, texts, digest = read_netlists(kit, cell_names, netlist_variant)

    geometries = sorted({transistor.geometry for transistor in transistors})
    signatures = sorted({transistor.signature for transistor in transistors})
    devices, instances, result = sweeps.run(kit, lib, temp, vdd, corner, netlist_variant, geometries, signatures)
    cells_at_states, points = cell_states(kit, cell_names, netlist_variant, lib, temp, vdd, corner)
    matrices = capmatrix.measure([instance.signature for instance in instances], corner, netlist_variant,
                                 str(kit.models), lib, temp, vdd)

    ut = laws.thermal_voltage(temp)
    fitted = []
    for device in devices:
        parameters, report = fit_device(device, vdd, ut)
        fitted.append({"model": device.model, "w": device.w, "l": device.l, "polarity": device.polarity, "params": parameters, "report": report})
    failures = bounds.check([device["report"] for device in fitted])
    junctions = [fit_junction(instance, ut) for instance in instances]
    terms = state_terms(points, {item.analysed.name: item.analysed for item in cells_at_states}, fitted,
                        {instance.signature: junction for instance, junction in zip(instances, junctions)}, temp, kit.prefix)
    for device in fitted:
        device["report"]["states"] = state_report(terms[(device["model"], device["w"], device["l"])])

    document = {
        "format": FORMAT,
        "corner": corner,
        "process": lib,
        "temp": temp,
        "vdd": vdd,
        "variant": netlist_variant,
        "pdk": pdk,
        "ngspice": ngspice.version(),
        "cells": cell_names,
        "netlist_digest": digest,
        "cell_digests": {cell: netlists.digest(texts, [cell]) for cell in cell_names},
        "sweep_key": result.folder.name,
        "devices": fitted,
        "instances": [
            {"signature": list(instance.signature), "polarity": instance.polarity, "caps": capacitance_tables(instance),
             "matrix": matrices[instance.signature].to_json(),
             "reverse_matrix": matrices[capmatrix.swapped(instance.signature)].to_json(), "junction": junction,
             "junction_report": junction_report(junction, instance, ut)}
            for instance, junction in zip(instances, junctions)
        ],
    }
    text = report_text(document, failures, cpu_time() - start)
    print(text, end="")
    if failures:
        raise FitError(f"the device fit for {corner} {netlist_variant} misses its bounds, nothing was written:\n  " + "\n  ".join(failures))

    folder = Path(out_dir) / corner / netlist_variant
    folder.mkdir(parents=True, exist_ok=True)
    write_atomic(folder / "devices.sp", playback.subcircuits(fitted, temp))
    write_atomic(folder / "fit-report.txt", text)
    write_atomic(folder / "devices.json", json.dumps(document, indent=1) + "\n")
    return folder / "devices.json"


def main(argv=None):
    from impel import cli

    return cli.main(["fit", *(sys.argv[1:] if argv is None else argv)])


if __name__ == "__main__":
    sys.exit(main())
