from impel.device import laws


def subcircuit_name(model, w, l):
    return f"impel_{model}_w{w:g}_l{l:g}".replace(".", "p")


def number(value):
    return f"{value:.10g}"


def strong_expression(p, ut, gate, drain, body):
    """The strong-inversion law for Vds >= 0 as a B-source expression, width in {w} (um)."""
    gamma = 2.0 * p["delta"] * p["phi"] ** 0.5
    width = 2.0 * p["slope"] * ut
    threshold = (
        f"({number(p['vt0'])} + {number(gamma)}*(sqrt({number(p['phi'])} + max({body}, {number(-0.5 * p['phi'])})) - {number(p['phi'] ** 0.5)})"
        f" - {number(p['eta'])}*{drain}/(1 + {drain}/{number(p['vdibl'])}))"
    )
    overdrive = f"({number(width)}*ln(1 + exp(({gate} - {threshold})/{number(width)})))"
    linear = f"({number(p['kl'])}*{{w}}*pwr({overdrive}, {number(p['alpha'] / 2)})*{drain})"
    saturation = f"({number(p['ks'])}*{{w}}*pwr({overdrive}, {number(p['alpha'])})*(1 + {number(p['lam'])}*{drain}))"
    return f"{linear}*pwr(1 + pwr({linear}/{saturation}, {number(p['join'])}), {number(-1 / p['join'])})"


def subcircuit(device, temp):
    p, ut = device["params"], laws.thermal_voltage(temp)
    if device["polarity"] == "n":
        forward = strong_expression(p, ut, "v(g,s)", "v(d,s)", "v(s,b)")
        reverse = strong_expression(p, ut, "v(g,d)", "v(s,d)", "v(d,b)")
        source = f"bchannel d s i = v(d,s) >= 0 ? {forward} : -{reverse}"
    else:
        forward = strong_expression(p, ut, "v(s,g)", "v(s,d)", "v(b,s)")
        reverse = strong_expression(p, ut, "v(d,g)", "v(d,s)", "v(b,d)")
        source = f"bchannel s d i = v(s,d) >= 0 ? {forward} : -{reverse}"
    name = subcircuit_name(device["model"], device["w"], device["l"])
    return "\n".join([
        f"* {device['model']} w={device['w']:g} l={device['l']:g}, strong-inversion law",
        f".subckt {name} d g s b w={device['w']:g}",
        source,
        ".ends",
        "",
    ])


def subcircuits(devices, temp):
    return "* IMPEL playback subcircuits\n\n" + "\n".join(subcircuit(device, temp) for device in devices)
