import math

# FIT BOUNDS
WINDOW_RMS = 0.02  # of current
WINDOW_WORST = 0.05
STRONG_RMS = 0.05
BAND_RMS = 0.04  # joined law from 1 nA to strong inversion, at Vsb = 0
BAND_WORST = 0.12
SUBTHRESHOLD_RMS = 0.010  # V of gate voltage, at every Vsb swept

# REGIONS
WINDOW_GATE = (0.4, 0.7)  # of Vdd, at Vsb = 0
WINDOW_DRAIN = (1 / 3, 2 / 3)
# Strong inversion starts at ten times the constant-current threshold of 0.1 uA x W/L.
STRONG_FLOOR = 1e-6  # A per W/L
SUBTHRESHOLD_BAND = (1e-12, 1e-10)  # A
BAND_FLOOR = 1e-9  # A


def _figure(section, key, where, failures):
    value = section.get(key) if isinstance(section, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        failures.append(f"{where}: no {key}")
        return None
    return value


def _region(section, where, failures):
    if not isinstance(section, dict):
        failures.append(f"{where}: missing")
        return None, None
    points = _figure(section, "points", where, failures)
    if points is not None and points < 1:
        failures.append(f"{where}: no points")
        return None, None
    return _figure(section, "rms", where, failures), _figure(section, "worst", where, failures)


def check_device(report):
    """Every bound the device's fit report misses, as text; empty when the fit holds."""
    failures = []
    name = report.get("model", "device") if isinstance(report, dict) else "device"
    if not isinstance(report, dict):
        return [f"{name}: no fit report"]

    for key, label in (("strong", "strong law"), ("current", "joined law")):
        section = report.get(key)
        if not isinstance(section, dict):
            failures.append(f"{name}: no report of the {label}")
            continue
        rms, worst = _region(section.get("window"), f"{name} {label} in the switching window", failures)
        if rms is not None and rms > WINDOW_RMS:
            failures.append(f"{name} {label} in the switching window: RMS {rms:.2%} over {WINDOW_RMS:.0%}")
        if worst is not None and worst > WINDOW_WORST:
            failures.append(f"{name} {label} in the switching window: worst {worst:.2%} over {WINDOW_WORST:.0%}")
        rms, _ = _region(section.get("elsewhere"), f"{name} {label} in strong inversion", failures)
        if rms is not None and rms > STRONG_RMS:
            failures.append(f"{name} {label} in strong inversion: RMS {rms:.2%} over {STRONG_RMS:.0%}")

    band = report.get("band")
    where = f"{name} joined law, 1 nA to strong inversion"
    if not isinstance(band, dict):
        failures.append(f"{where}: missing")
    else:
        rms, worst = _region(band.get("rail"), where, failures)
        if rms is not None and rms > BAND_RMS:
            failures.append(f"{where}: RMS {rms:.2%} over {BAND_RMS:.0%}")
        if worst is not None and worst > BAND_WORST:
            failures.append(f"{where}: worst {worst:.2%} over {BAND_WORST:.0%}")

    subthreshold = report.get("subthreshold")
    if not isinstance(subthreshold, dict) or not subthreshold:
        failures.append(f"{name}: no subthreshold report")
    else:
        for vsb, section in subthreshold.items():
            rms, _ = _region(section, f"{name} subthreshold at Vsb {vsb} V", failures)
            if rms is not None and rms > SUBTHRESHOLD_RMS:
                failures.append(f"{name} subthreshold at Vsb {vsb} V: RMS {rms * 1e3:.1f} mV over {SUBTHRESHOLD_RMS * 1e3:.0f} mV")
    return failures


def check(reports):
    if not reports:
        return ["no device was fitted"]
    return [failure for report in reports for failure in check_device(report)]
