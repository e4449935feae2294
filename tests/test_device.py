import json
import math
from pathlib import Path

import numpy as np
import pytest

from impel.device import cells, laws, model
from impel.device.model import FitError

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "device_fit_small.json"
NFET = "sky130_fd_pr__nfet_01v8"


@pytest.fixture
def fit():
    return model.load(SMALL)


# LOADING
def test_load_reads_header(fit):
    assert (fit.corner, fit.vdd, fit.temp, fit.variant) == ("tt_025C_1v80", 1.8, 25.0, "plain")
    assert fit.netlist_digest == "0" * 64


def test_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="impel fit"):
        model.load(tmp_path / "devices.json")


def test_garbled_file_fails():
    with pytest.raises(FitError, match="not a readable device fit"):
        model.load(CASES / "device_fit_garbled.json")


def test_earlier_format_fails(tmp_path):
    document = json.loads(SMALL.read_text())
    document["format"] = 1
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(document))
    with pytest.raises(FitError, match="format 1 where 4"):
        model.load(path)


def test_missing_parameter_fails(tmp_path):
    document = json.loads(SMALL.read_text())
    del document["devices"][0]["params"]["eta"]
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(document))
    with pytest.raises(FitError, match="parameter eta"):
        model.load(path)


def test_missing_moderate_parameter_fails(tmp_path):
    document = json.loads(SMALL.read_text())
    document["devices"][0]["params"]["second_bend"] = None
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(document))
    with pytest.raises(FitError, match="parameter second_bend"):
        model.load(path)


def test_ragged_capacitance_table_fails(tmp_path):
    document = json.loads(SMALL.read_text())
    document["instances"][0]["caps"]["cgd"][1].pop()
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(document))
    with pytest.raises(FitError, match="cgd"):
        model.load(path)


def test_absent_device_is_named(fit):
    with pytest.raises(FitError, match=r"sky130_fd_pr__pfet_01v8_hvt w=1 l=0\.15.*impel fit"):
        fit.device("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


def test_absent_signature_is_named(fit):
    with pytest.raises(FitError, match=r"0\.1092.*impel fit"):
        fit.instance((NFET, 0.65, 0.15, 0.1092, 0.0, 0.0, 0.0))


# LAWS
def test_threshold_terms(fit):
    device = fit.device(NFET, 0.65, 0.15)
    p = device.params
    assert device.threshold(0.0, 0.0) == pytest.approx(p["vt0"])
    step = 1e-6
    assert (device.threshold(0.0, step) - device.threshold(0.0, 0.0)) / step == pytest.approx(p["delta"], rel=1e-4)
    assert (device.threshold(0.0, 0.0) - device.threshold(step, 0.0)) / step == pytest.approx(p["eta"], rel=1e-4)


def test_width_scales_current(fit):
    device = fit.device(NFET, 0.65, 0.15)
    for law in (device.ids, device.isub, device.moderate, device.current):
        assert law(1.0, 0.9, 0.3, w=1.95) == pytest.approx(3 * law(1.0, 0.9, 0.3), rel=1e-12)


def test_reverse_drain_swaps_terminals(fit):
    device = fit.device(NFET, 0.65, 0.15)
    assert device.ids(1.2, -0.3, 0.2) == pytest.approx(-device.ids(1.5, 0.3, -0.1), rel=1e-12)
    assert device.current(0.3, -0.2, 0.0) == pytest.approx(-device.current(0.5, 0.2, -0.2), rel=1e-12)
    assert device.ids(1.2, 0.0, 0.0) == 0.0
    assert device.moderate(0.6, 0.0, 0.0) == 0.0
    assert device.current(0.6, 0.0, 0.0) == 0.0


def test_vectorised(fit):
    device = fit.device(NFET, 0.65, 0.15)
    vds = np.array([-0.4, 0.0, 0.4, 1.2])
    values = device.current(1.0, vds, 0.0)
    assert values.shape == (4,)
    assert values[0] < 0 < values[2] < values[3]
    assert [device.current(1.0, value, 0.0) for value in vds] == pytest.approx(values.tolist(), rel=1e-12)


def test_joined_law_follows_each_law_in_its_region(fit):
    device = fit.device(NFET, 0.65, 0.15)
    assert device.current(1.8, 0.9, 0.0) == pytest.approx(device.ids(1.8, 0.9, 0.0), rel=1e-3)
    assert device.current(0.6, 0.9, 0.0) == pytest.approx(device.moderate(0.6, 0.9, 0.0), rel=1e-3)
    assert device.current(0.1, 0.9, 0.0) == pytest.approx(device.isub(0.1, 0.9, 0.0), rel=1e-3)


@pytest.mark.parametrize("vsb", [0.0, 0.9, 1.5])
def test_joined_law_rises_smoothly_with_gate_and_drain(fit, vsb):
    device = fit.device(NFET, 0.65, 0.15)
    gate, drain = np.meshgrid(np.arange(0.0, 1.8 - vsb + 1e-9, 0.001), np.linspace(0.002, 1.8 - vsb, 40), indexing="ij")
    log_current = np.log(device.current(gate, drain, vsb))
    assert np.all(np.diff(log_current, axis=0) > 0) and np.all(np.diff(log_current, axis=1) > 0)
    # no step steeper than a slope factor of 1 in weak inversion
    assert np.max(np.diff(log_current, axis=0)) < 0.001 / device.ut


def test_hand_over_is_half_way_at_its_centre():
    assert laws.handoff(np.log(2e-11), np.log(2e-11), 0.5) == pytest.approx(0.5)
    assert laws.handoff(np.log(2e-11) - 20, np.log(2e-11), 0.5) < 1e-15
    assert laws.handoff(np.log(2e-11) + 20, np.log(2e-11), 0.5) > 1 - 1e-15


def test_moderate_by_hand(fit):
    device = fit.device(NFET, 0.65, 0.15)
    p, ut = device.params, laws.thermal_voltage(25.0)
    vgs, vds, vsb, w = 0.6, 0.9, 0.3, 0.65

    upper = p["vt0_mod"] + 2 * p["delta_mod"] * p["phi_mod"] * (math.sqrt(1 + vsb / p["phi_mod"]) - 1) - p["eta_mod"] * vds / (1 + vds / p["vdibl_mod"])
    lower = p["vt0_mod"] + p["gamma_weak"] * (math.sqrt(p["phi_weak"] + vsb) - math.sqrt(p["phi_weak"])) - p["eta_weak"] * vds / (1 + vds / p["vdibl_weak"])
    onset = 1 / (1 + math.exp(-(vgs - upper - p["onset"]) / p["onset_width"]))
    drive = vgs - upper - (lower - upper) * (1 - onset)
    factor = ut * (1 + p["slope_body"] / math.sqrt(p["phi_mod"] + vsb) + p["slope_drain"] * vds) / (1 + p["slope_body"] / math.sqrt(p["phi_mod"]))
    width = 2 * p["slope_mod"] * factor
    overdrive = width * math.log(1 + math.exp(drive / width))
    overdrive /= 1 + math.exp(p["bend_offset"] - drive / (p["bend"] * factor))
    overdrive /= 1 + math.exp(p["second_bend_offset"] - drive / (p["second_bend"] * factor))
    saturation = p["ks_mod"] * w * overdrive ** p["alpha_mod"] * (1 + p["lam_mod"] * vds * onset)
    knee = math.hypot(p["pv_mod"] * overdrive ** (p["alpha_mod"] / 2), p["vdsat_floor"] * ut)
    linear = saturation / (1 + p["lam_mod"] * vds * onset) * vds / knee
    by_hand = linear * (1 + (linear / saturation) ** p["join_mod"]) ** (-1 / p["join_mod"])

    assert device.moderate(vgs, vds, vsb) == pytest.approx(by_hand, rel=1e-9)


def test_subthreshold_by_hand(fit):
    device = fit.device(NFET, 0.65, 0.15)
    device.params.update(n_drain_body=0.5, eta_linear=0.01, lam_sub=0.2)
    p, ut = device.params, laws.thermal_voltage(25.0)
    vgs, vds, vsb = 0.3, 0.05, 1.5
    phi = p["phi_sub"]
    n = (p["n"] * (1 + p["n_body"] * (1 / math.sqrt(phi + vsb) - 1 / math.sqrt(phi)))
         + p["n_drain"] * vds * (1 + p["n_drain_body"] * vsb))
    vts = (p["vts0"] + p["gamma"] * (math.sqrt(phi + vsb) - math.sqrt(phi)) + p["body_linear"] * vsb
           - (p["eta_sub"] + p["eta_body"] * vsb) * vds / (1 + vds / p["vdibl_sub"]) - p["eta_linear"] * vds)
    drive = (vgs - vts) / (n * ut)
    roll = p["roll_depth"] * math.log(1 + math.exp(drive - p["roll"] / (n * ut)))
    vdsat, smoothing = p["vdsat_sub"] * ut, p["drain_smoothing"] * ut
    gap = vdsat - vds - smoothing
    vdseff = vdsat - 0.5 * (gap + math.sqrt(gap ** 2 + 4 * smoothing * vdsat))
    expected = 0.65 * p["i0"] * math.exp(drive - roll) * vdseff / vdsat * (1 + p["lam_sub"] * vds)
    assert device.isub(vgs, vds, vsb) == pytest.approx(expected, rel=1e-12)
    # the drain factor rises from zero and levels off past Vdsat
    assert device.isub(vgs, 0.0, vsb) == 0.0
    assert device.isub(vgs, 1e-3, vsb) < device.isub(vgs, vds, vsb) < device.isub(vgs, 0.3, vsb)


def test_gidl_by_hand(fit):
    device = fit.device(NFET, 0.65, 0.15)
    p = device.params
    vdg, vdb = 1.8, 1.5
    field = vdg - p["gidl_e"]
    expected = p["gidl_a"] * 0.65 * field * math.exp(-p["gidl_b"] / field) * vdb ** 3 / (p["gidl_c"] + vdb ** 3)
    assert device.gidl(vdg, vdb) == pytest.approx(expected, rel=1e-12)
    assert device.gidl(vdg, vdb, w=1.3) == pytest.approx(2 * expected, rel=1e-12)


def test_gidl_is_zero_below_its_offset_and_without_drain_bias(fit):
    device = fit.device(NFET, 0.65, 0.15)
    assert device.gidl(device.params["gidl_e"] - 0.01, 1.5) == 0.0
    assert device.gidl(1.8, 0.0) == 0.0
    assert device.gidl(1.8, -0.3) == 0.0


def test_gidl_is_zero_where_the_fit_found_none(fit):
    device = fit.device(NFET, 0.65, 0.15)
    device.params["gidl_a"] = 0.0
    assert device.gidl(2.0, 2.0) == 0.0


# INSTANCES
def test_capacitance_is_interpolated(fit):
    instance = fit.instance((NFET, 0.65, 0.15, 0, 0, 0, 0))
    caps = instance.caps(0.9, 0.9, 0.45)
    assert caps["cgg"] == pytest.approx(1e-16 + 3.5e-17, rel=1e-12)
    assert caps["csb"] == pytest.approx(5e-16 + 3.5e-17, rel=1e-12)
    assert instance.caps(1.8, 0.0, 0.0)["cgd"] == pytest.approx(2e-16 + 1e-17, rel=1e-12)


def test_capacitance_is_held_outside_the_grid(fit):
    instance = fit.instance((NFET, 0.65, 0.15, 0, 0, 0, 0))
    assert instance.caps(2.5, -0.5, 1.8)["cgg"] == pytest.approx(1e-16 + 5e-17, rel=1e-12)


def test_junction_by_hand(fit):
    instance = fit.instance((NFET, 0.65, 0.15, 0, 0, 0, 0))
    ut = laws.thermal_voltage(25.0)
    assert instance.junction(0.9) == pytest.approx(1e-14 * (1 - math.exp(-0.9 / (1.3 * ut))), rel=1e-12)
    assert instance.junction(0.02, terminal="source") == pytest.approx(5e-15 * (1 - math.exp(-0.02 / (1.2 * ut))), rel=1e-12)
    assert instance.junction(-0.1) < 0.0


def test_junction_without_emission_coefficient_fails(tmp_path):
    document = json.loads(SMALL.read_text())
    document["instances"][0]["junction"]["nj_source"] = 0.0
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(document))
    with pytest.raises(FitError, match="emission coefficient"):
        model.load(path)


# NETLIST READER
def test_reader_collects_devices_and_signatures():
    found, texts, digest = cells.read_cells(CASES / "device_cells.spice", ["cell_a", "cell_b"])
    assert sorted({device.geometry for device in found}) == [(NFET, 0.42, 0.15), (NFET, 0.65, 0.15), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)]
    assert (NFET, 0.42, 0.15, 0.1092, 0.0588, 1.36, 0.7) in {device.signature for device in found}
    assert (NFET, 0.42, 0.15, 0.0, 0.0, 0.0, 0.0) in {device.signature for device in found}
    assert texts["cell_a"].startswith(".subckt cell_a") and texts["cell_a"].endswith(".ends\n")


def test_digest_follows_cell_text():
    _, _, both = cells.read_cells(CASES / "device_cells.spice", ["cell_a", "cell_b"])
    _, _, one = cells.read_cells(CASES / "device_cells.spice", ["cell_a"])
    _, _, swapped = cells.read_cells(CASES / "device_cells.spice", ["cell_b", "cell_a"])
    assert len({both, one, swapped}) == 3


def test_absent_cell_fails():
    with pytest.raises(FitError, match=r"cell_z.*device_cells\.spice"):
        cells.read_cells(CASES / "device_cells.spice", ["cell_z"])


def test_garbled_transistor_fails():
    with pytest.raises(FitError, match="cell_bad"):
        cells.read_cells(CASES / "device_cells.spice", ["cell_bad"])


@pytest.mark.parametrize("vsb", [0.0, 1.2])
def test_subthreshold_is_a_conductance_just_off_the_rail(fit, vsb):
    # far below Ut the channel is a conductance, so the current per volt of Vds holds still down to 1e-17 V
    device = fit.device(NFET, 0.65, 0.15)
    drains = np.logspace(-17, -12, 21)
    conductance = device.isub(0.2, drains, vsb) / drains
    assert np.all(np.isfinite(conductance)) and np.all(conductance > 0)
    assert conductance == pytest.approx(np.full(drains.shape, conductance[-1]), rel=1e-3, abs=0.0)
