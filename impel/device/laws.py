import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# PARAMETERS
# Strong inversion, Delay Model for Static CMOS Complex Gates, Section III, equations 3 to 5.
STRONG = {
    "alpha": "velocity saturation index",
    "kl": "linear gain per um of width (A/V^(1+alpha/2)/um)",
    "ks": "saturation gain per um of width (A/V^alpha/um)",
    "pv": "Vdsat factor, ks/kl, where the linear and saturation branches cross (V^(1-alpha/2))",
    "lam": "channel-length modulation (1/V)",
    "vt0": "threshold at Vds = Vsb = 0 (V)",
    "delta": "body effect, the threshold's slope against Vsb at Vsb = 0",
    "eta": "DIBL, the threshold's slope against Vds at Vds = 0",
    "slope": "slope factor of the smooth overdrive 2 n Ut ln(1 + exp((Vgs - Vt) / 2 n Ut))",
    "join": "exponent of the power-mean join of the linear and saturation branches",
    "phi": "bend of the body term, 2 delta phi (sqrt(1 + Vsb/phi) - 1) (V)",
    "vdibl": "bend of the DIBL term, eta Vds / (1 + Vds/vdibl) (V)",
}
SUBTHRESHOLD = {
    "i0": "current per um of width at Vgs = Vts (A/um)",
    "n": "subthreshold slope factor",
    "vts0": "reference threshold, equal to vt0 (V)",
    "gamma": "body coefficient, gamma (sqrt(phi_sub + Vsb) - sqrt(phi_sub)) (V^0.5)",
    "phi_sub": "surface potential of the body term (V)",
    "eta_sub": "DIBL slope at Vds = 0",
    "vdibl_sub": "bend of the DIBL term (V)",
}
JOINED = {
    "blend": "exponent of the join that takes the lesser of the strong and subthreshold laws",
}


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


# THRESHOLD TERMS
def body(coefficient, phi, vsb):
    # Forward body bias is held at half of phi, where the square root stops being meaningful.
    vsb = np.maximum(vsb, -0.5 * phi)
    return coefficient * (np.sqrt(phi + vsb) - np.sqrt(phi))


def dibl(eta, knee, vds):
    return eta * vds / (1.0 + vds / knee)


def threshold(p, vds, vsb):
    return p["vt0"] + body(2.0 * p["delta"] * np.sqrt(p["phi"]), p["phi"], vsb) - dibl(p["eta"], p["vdibl"], vds)


def overdrive(p, vgs, vds, vsb, ut):
    width = 2.0 * p["slope"] * ut
    return width * np.logaddexp(0.0, (vgs - threshold(p, vds, vsb)) / width)


def vdsat(p, vgs, vds, vsb, ut):
    return p["pv"] * overdrive(p, vgs, vds, vsb, ut) ** (p["alpha"] / 2.0)


# LAWS FOR VDS >= 0
def log_strong(p, vgs, vds, vsb, w, ut):
    with np.errstate(divide="ignore"):
        log_overdrive = np.log(overdrive(p, vgs, vds, vsb, ut))
        linear = np.log(p["kl"] * w) + 0.5 * p["alpha"] * log_overdrive + np.log(vds)
    saturation = np.log(p["ks"] * w) + p["alpha"] * log_overdrive + np.log1p(p["lam"] * vds)
    with np.errstate(invalid="ignore"):
        joined = linear - np.logaddexp(0.0, p["join"] * (linear - saturation)) / p["join"]
    return np.where(np.isneginf(linear), -np.inf, joined)


def log_subthreshold(p, vgs, vds, vsb, w, ut):
    vts = p["vts0"] + body(p["gamma"], p["phi_sub"], vsb) - dibl(p["eta_sub"], p["vdibl_sub"], vds)
    with np.errstate(divide="ignore"):
        drain = np.log(-np.expm1(-vds / ut))
    return np.log(p["i0"] * w) + (vgs - vts) / (p["n"] * ut) + drain


def log_joined(p, vgs, vds, vsb, w, ut):
    strong = log_strong(p, vgs, vds, vsb, w, ut)
    weak = log_subthreshold(p, vgs, vds, vsb, w, ut)
    return -np.logaddexp(-p["blend"] * strong, -p["blend"] * weak) / p["blend"]


# BOTH SIGNS OF VDS
def symmetric(log_law, p, vgs, vds, vsb, w, ut):
    vgs, vds, vsb, w = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb, w)))
    reverse = vds < 0
    gate = np.where(reverse, vgs - vds, vgs)
    body_bias = np.where(reverse, vsb + vds, vsb)
    current = np.exp(log_law(p, gate, np.abs(vds), body_bias, w, ut))
    result = np.where(reverse, -current, current)
    return result if result.ndim else float(result)
