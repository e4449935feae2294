from dataclasses import dataclass

import numpy as np

POSITIONS = ("top", "intermediate", "bottom")
PARAMETERS = ("alpha", "kl", "ks", "pv", "lam", "vt0", "delta", "eta")

SOURCE_ITERATIONS = 100  # bisection steps on equation 16
SOURCE_TOLERANCE = 1e-12  # V
JOIN_SPAN = 16.0  # the join is sought from Tinref / span to Tinref * span
JOIN_SCAN = 129  # log-spaced points in that span
JOIN_ITERATIONS = 100
JOIN_TOLERANCE = 1e-16  # s, largest gap left between the domains at the join


class ClosedFormError(ValueError):
    pass


@dataclass
class ClosedInputs:
    vdd: float
    position: str  # top, intermediate or bottom
    switching: object
    w_switching: float  # um
    above: object | None
    w_above: float  # um
    below: object | None
    w_below: float  # um
    parasitic: object | None
    w_parasitic: float  # um
    c_out: float  # F, output node without the load
    c_m: float  # F, input to output coupling
    internal: list  # (capacitance F, initial V, V at the output's 50 % crossing)
    v_initial_source: float  # V


@dataclass
class ClosedResult:
    tout50: np.ndarray  # s, from the start of the input ramp
    delay: np.ndarray  # s
    transition: np.ndarray  # s
    tinref: np.ndarray  # s
    domain: np.ndarray  # fast or slow


@dataclass
class ShortCircuit:
    time: np.ndarray  # s, equation 6
    current: np.ndarray  # A, equation 7
    total: np.ndarray  # C, equation 8
    effective: np.ndarray  # C, equation 9


# DEVICE LAW
@dataclass
class _Law:
    alpha: float
    kl: float
    ks: float
    pv: float
    lam: float
    vt0: float
    delta: float
    eta: float
    width: float

    @classmethod
    def of(cls, device, width, role):
        params = getattr(device, "params", None)
        if not isinstance(params, dict):
            raise ClosedFormError(f"{role} device has no parameter table")
        missing = [name for name in PARAMETERS if name not in params]
        if missing:
            raise ClosedFormError(f"{role} device lacks {', '.join(missing)}")
        values = {name: _number(params[name], f"{role} {name}") for name in PARAMETERS}
        for name in ("alpha", "kl", "ks", "pv"):
            if values[name] <= 0.0:
                raise ClosedFormError(f"{role} {name} must be positive, got {values[name]}")
        width = _number(width, f"{role} width")
        if width <= 0.0:
            raise ClosedFormError(f"{role} width must be positive, got {width} um")
        return cls(width=width, **values)

    def threshold(self, vds, vsb):
        return self.vt0 + self.delta * vsb - self.eta * vds  # equation 5

    def saturation(self, vgs, vd, vs):
        overdrive = np.maximum(vgs - self.threshold(vd - vs, vs), 0.0)
        return self.ks * self.width * overdrive ** self.alpha * (1.0 + self.lam * vd)

    def conductance(self, vgs):
        overdrive = np.maximum(vgs - self.vt0, 0.0)
        return self.kl * self.width * overdrive ** (self.alpha / 2.0)

    def vdsat(self, vgs, vd, vs):
        overdrive = np.maximum(vgs - self.threshold(vd - vs, vs), 0.0)
        return self.pv * overdrive ** (self.alpha / 2.0)  # equation 4


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ClosedFormError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(number):
        raise ClosedFormError(f"{name} is not finite: {value!r}")
    return number


def _series(laws, gates):
    # Series devices add as resistances, which is equation 10 when they share one law.
    resistance = 0.0
    for law, gate in zip(laws, gates):
        conductance = law.conductance(gate)
        if np.any(conductance <= 0.0):
            raise ClosedFormError("a device of the linear stack is below threshold")
        resistance = resistance + 1.0 / conductance
    return 1.0 / resistance


# STACK CURRENT
def _source_voltage(top, conductance, vdd, vd):
    """Source voltage of a saturated top device over a linear stack (equation 16).

    The overdrive is written from equation 5, so DIBL raises it with the top device's
    Vds. Channel-length modulation takes the drain voltage alone, as in Section III.D.
    Without a stack the source sits on the rail.
    """
    vd = np.asarray(vd, dtype=float)
    if conductance is None:
        return np.zeros_like(vd)

    def balance(vs):
        return top.saturation(vdd - vs, vd, vs) - conductance * vs

    low = np.zeros_like(vd)
    high = (vdd - top.vt0 + top.eta * vd) / (1.0 + top.delta + top.eta)
    if np.any(high <= 0.0) or np.any(balance(low) <= 0.0):
        raise ClosedFormError("the top device of the stack does not conduct with its gate at Vdd")
    for _ in range(SOURCE_ITERATIONS):
        middle = 0.5 * (low + high)
        positive = balance(middle) > 0.0
        low = np.where(positive, middle, low)
        high = np.where(positive, high, middle)
    if np.any(high - low > SOURCE_TOLERANCE):
        raise ClosedFormError(f"equation 16 did not converge in {SOURCE_ITERATIONS} steps")
    return 0.5 * (low + high)


@dataclass
class _Average:
    current: np.ndarray  # A, Idstop or Idssw
    threshold: np.ndarray  # V
    source_low: np.ndarray  # V, Vsmin
    source_high: np.ndarray  # V, Vsmax
    knee: np.ndarray  # V, output voltage where the top device leaves saturation


def _averaged(top, conductance, vdd, vmax):
    vmin = np.full_like(vmax, vdd / 2.0)
    vs_max = _source_voltage(top, conductance, vdd, vmax)
    vs_min = _source_voltage(top, conductance, vdd, vmin)
    current = 0.5 * (top.saturation(vdd - vs_max, vmax, vs_max) + top.saturation(vdd - vs_min, vmin, vs_min))
    threshold = 0.5 * (top.threshold(vmax - vs_max, vs_max) + top.threshold(vmin - vs_min, vs_min))
    knee = vs_min + top.vdsat(vdd - vs_min, vmin, vs_min)
    return _Average(current, threshold, vs_min, vs_max, knee)


# CHARGE WAVEFORM
def _ramp_time(charge, current, threshold, alpha, tin, vdd):
    """Equation 20: the charge drawn while the input is still rising."""
    rising = ((alpha + 1.0) * charge * tin ** alpha * (vdd - threshold) ** alpha
              / (current * vdd ** alpha)) ** (1.0 / (alpha + 1.0))
    return rising + tin * threshold / vdd


def _settled_time(charge, current, threshold, alpha, tin, vdd):
    """Equations 18 and 23: the charge drawn after the input has settled."""
    return charge / current + tin * (alpha + threshold / vdd) / (alpha + 1.0)


def _crossing(charge, current, threshold, alpha, tin, vdd):
    drawn = current * tin * (1.0 - threshold / vdd) / (alpha + 1.0)
    return np.where(charge >= drawn,
                    _settled_time(charge, current, threshold, alpha, tin, vdd),
                    _ramp_time(charge, current, threshold, alpha, tin, vdd))


# ARC
class _Arc:
    """Every quantity of one arc that depends on the load alone, held as column vectors."""

    def __init__(self, inputs, load):
        _check(inputs)
        self.vdd = vdd = float(inputs.vdd)
        self.position = inputs.position
        self.c_m = float(inputs.c_m)
        self.c_out = float(inputs.c_out)
        load = np.asarray(load, dtype=float).reshape(-1, 1)
        if not np.all(np.isfinite(load)) or np.any(load < 0.0):
            raise ClosedFormError("load must be finite and not negative")
        self.load = load

        switching = _Law.of(inputs.switching, inputs.w_switching, "switching")
        above = _Law.of(inputs.above, inputs.w_above, "above") if inputs.above is not None else None
        below = _Law.of(inputs.below, inputs.w_below, "below") if inputs.below is not None else None
        self.switching = switching
        self.alpha = switching.alpha
        self.capacitances = np.array([node[0] for node in inputs.internal], dtype=float)
        self.initial = np.array([node[1] for node in inputs.internal], dtype=float)
        self.crossing = np.array([node[2] for node in inputs.internal], dtype=float)

        # SHORT-CIRCUIT OVERLAP
        # Both thresholds are taken at Vds = Vdd/2 with the source on its rail, because the
        # conducting network carries almost no current while the input is near Vtn.
        if inputs.parasitic is not None:
            parasitic = _Law.of(inputs.parasitic, inputs.w_parasitic, "parasitic")
            overlap = vdd - parasitic.threshold(vdd / 2.0, 0.0) - switching.threshold(vdd / 2.0, 0.0)
            self.overlap = max(overlap, 0.0)
            self.short_current = (parasitic.ks * parasitic.width * self.overlap ** parasitic.alpha
                                  * (1.0 + parasitic.lam * vdd / 2.0))  # equation 7
        else:
            self.overlap = 0.0
            self.short_current = 0.0

        if self.position == "top":
            self._top(switching, below)
        else:
            self._lower(switching, above, below, float(inputs.v_initial_source))

    def _top(self, switching, below):
        vdd = self.vdd

        # EQUATION 12
        # Taken in its charge form, so a node that follows the output counts at its full capacitance.
        folded = np.sum(self.capacitances * (self.initial - self.crossing)) / (vdd / 2.0)
        self.c_total = self.load + self.c_out + folded
        self.vmax = vdd * (1.0 + self.c_m / (self.c_m + self.c_total))  # equation 14

        # EQUATIONS 15 AND 16
        conductance = _series([below], [vdd]) if below is not None else None
        self.top = switching
        self.stack = _averaged(switching, conductance, vdd, self.vmax)
        self.threshold = self.stack.threshold
        self.internal_time = np.zeros_like(self.load)
        self.tail_capacitance = self.c_total + self.c_m
        self.path = [switching] + ([below] if below is not None else [])

    def _lower(self, switching, above, below, v_initial_source):
        vdd = self.vdd
        self.c_total = self.load + self.c_out
        ratio = 1.0 + self.c_m / (self.c_m + self.c_total)
        self.vmax = vdd * ratio  # equation 14

        # TOP DEVICE OVER THE SWITCHING STACK
        linear = [switching] + ([below] if below is not None else [])
        self.top = above
        self.stack = _averaged(above, _series(linear, [vdd] * len(linear)), vdd, self.vmax)

        # SWITCHING DEVICE AS A TOP DEVICE
        # An intermediate device takes both effects: its own source voltage from equation 16
        # over the devices below it, as a top device, and the internal charge, slow-input
        # source voltage and domain join of a bottom device.
        below_conductance = _series([below], [vdd]) if below is not None else None
        self.switch = _averaged(switching, below_conductance, vdd, v_initial_source * ratio)
        self.threshold = self.switch.threshold

        # EQUATION 21
        charge_in = float(np.sum(self.capacitances * (self.initial - self.crossing)))
        self.internal_time = charge_in / self.switch.current

        # EQUATIONS 24 TO 26
        self.v_half = self.stack.source_low
        self.v_slow = 0.5 * v_initial_source
        self.b = self.v_slow / self.v_half - 1.0

        # Internal nodes follow the output below the knee in the ratio they had at its 50 % crossing.
        following = np.sum(self.capacitances * self.crossing) / (vdd / 2.0)
        self.tail_capacitance = self.c_total + self.c_m + following
        self.path = [above] + linear

    # CHARGES
    def charge_out(self, level):
        return (self.c_total + self.c_m) * (1.0 - level) * self.vdd + self.vdd * self.c_m

    def reference(self):
        span = self.charge_out(0.5) / self.stack.current + self.internal_time
        return (self.alpha + 1.0) * span / (1.0 - self.threshold / self.vdd)  # equations 17 and 22

    def short_circuit(self, tin, level=0.5):
        time = self.overlap * tin / self.vdd  # equation 6
        current = np.broadcast_to(self.short_current, np.shape(time))
        excess = np.maximum(tin - self.reference(), 0.0)
        total = self.overlap / self.vdd * excess * self.short_current  # equation 8
        return ShortCircuit(time, current, total, (1.0 - level) * total)

    def v_end_slow(self, tin):
        reference = self.reference()
        stretch = (tin - reference) / reference  # equation 26
        denominator = 1.0 + self.b * np.exp(-0.5 * stretch)

        # Marked rather than raised, because the join scan passes input times the slow domain never uses.
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(denominator > 0.0, self.v_slow / denominator, np.nan)

    # DOMAINS
    def fast_waveform(self, tin, level):
        # Internal nodes are drawn first by the switching device, so their time is carried
        # as the charge the top device would draw in the same time.
        charge = self.charge_out(level) + self.internal_time * self.stack.current
        return charge, self.stack.current

    def slow_waveform(self, tin, level):
        charge = self.charge_out(level) + self.short_circuit(tin, level).effective
        if self.position == "top":
            return charge, np.broadcast_to(self.stack.current, np.shape(charge))

        # Every capacitance discharges with the output. Section III.E sets Vsmax to zero here,
        # but then the slow form stays below the fast one at most loads and the two never meet,
        # so the top device keeps the Vsmax of equation 16 at the overshoot.
        vdd = self.vdd
        v_end = self.v_end_slow(tin)
        scale = (v_end / self.v_half)[..., None]
        end = np.minimum(scale * self.crossing, self.initial)
        internal = np.sum(self.capacitances * (self.initial - end), axis=-1)
        charge = charge + internal * (1.0 - level) / 0.5
        vs_max = self.stack.source_high
        current = 0.5 * (self.top.saturation(vdd - vs_max, self.vmax, vs_max)
                         + self.top.saturation(vdd - v_end, vdd / 2.0, v_end))
        return charge, current

    def fast(self, tin):
        charge, current = self.fast_waveform(tin, 0.5)
        return _settled_time(charge, current, self.threshold, self.alpha, tin, self.vdd)

    def slow(self, tin):
        charge, current = self.slow_waveform(tin, 0.5)
        return _ramp_time(charge, current, self.threshold, self.alpha, tin, self.vdd)

    def join(self):
        if self.position == "top":
            return self.reference()
        return _join(self)

    # OUTPUT LEVELS
    def level_time(self, tin, level, slow):
        """Time at which the output falls to level * Vdd in the chosen domain.

        Above the knee the domain's saturated charge waveform is inverted at that level.
        Below it the whole path is one linear conductance (equations 3 and 10) with the
        switching gate held at its voltage at the knee, so the output decays exponentially.
        """
        vdd = self.vdd
        knee = self.stack.knee / vdd
        saturated = np.maximum(level, knee)

        fast_charge, fast_current = self.fast_waveform(tin, saturated)
        slow_charge, slow_current = self.slow_waveform(tin, saturated)
        charge = np.where(slow, slow_charge, fast_charge)
        current = np.where(slow, slow_current, fast_current)
        start = _crossing(charge, current, self.threshold, self.alpha, tin, vdd)

        below_knee = level < knee
        if not np.any(below_knee):
            return start
        gate = np.where(below_knee, np.minimum(vdd, vdd * start / tin), vdd)
        conductance = _series(self.path, [gate if law is self.switching else vdd for law in self.path])
        tail = self.tail_capacitance / conductance * np.log(saturated / level)
        return start + np.where(below_knee, tail, 0.0)


def _join(arc):
    reference = arc.reference()
    factors = np.geomspace(1.0 / JOIN_SPAN, JOIN_SPAN, JOIN_SCAN)
    grid = reference * factors[None, :]
    gap = arc.fast(grid) - arc.slow(grid)
    finite = np.isfinite(gap)
    change = (np.sign(gap[:, :-1]) != np.sign(gap[:, 1:])) & finite[:, :-1] & finite[:, 1:]
    missing = ~change.any(axis=1)
    if np.any(missing):
        loads = ", ".join(f"{value * 1e15:.4g} fF" for value in np.unique(arc.load[missing, 0]))
        raise ClosedFormError(f"the fast and slow domains do not meet within a factor {JOIN_SPAN:g} "
                              f"of Tinref at load {loads}")

    # SIGN CHANGE NEAREST TINREF
    middle = np.sqrt(factors[:-1] * factors[1:])
    distance = np.where(change, np.abs(np.log(middle))[None, :], np.inf)
    index = np.argmin(distance, axis=1)
    rows = np.arange(grid.shape[0])
    low = grid[rows, index][:, None]
    high = grid[rows, index + 1][:, None]
    low_gap = gap[rows, index][:, None]

    # BISECTION
    for _ in range(JOIN_ITERATIONS):
        middle_time = 0.5 * (low + high)
        middle_gap = arc.fast(middle_time) - arc.slow(middle_time)
        same = np.sign(middle_gap) == np.sign(low_gap)
        low = np.where(same, middle_time, low)
        low_gap = np.where(same, middle_gap, low_gap)
        high = np.where(same, high, middle_time)
    root = 0.5 * (low + high)
    residual = np.abs(arc.fast(root) - arc.slow(root))
    if np.any(residual > JOIN_TOLERANCE):
        raise ClosedFormError(f"the domain join did not converge in {JOIN_ITERATIONS} steps "
                              f"(gap {residual.max():.3g} s)")
    return root


# INPUT CHECKS
def _check(inputs):
    if inputs.position not in POSITIONS:
        raise ClosedFormError(f"position must be one of {', '.join(POSITIONS)}, got {inputs.position!r}")
    vdd = _number(inputs.vdd, "vdd")
    if vdd <= 0.0:
        raise ClosedFormError(f"vdd must be positive, got {vdd}")
    for name in ("c_out", "c_m"):
        if _number(getattr(inputs, name), name) < 0.0:
            raise ClosedFormError(f"{name} must not be negative")
    if inputs.position == "top" and inputs.above is not None:
        raise ClosedFormError("a top device has no devices above it")
    if inputs.position != "top" and inputs.above is None:
        raise ClosedFormError(f"an {inputs.position} device needs the devices above it")
    if inputs.position == "bottom" and inputs.below is not None:
        raise ClosedFormError("a bottom device has no devices below it")
    if inputs.position == "intermediate" and inputs.below is None:
        raise ClosedFormError("an intermediate device needs the devices below it")
    source = _number(inputs.v_initial_source, "v_initial_source")
    if not 0.0 < source <= vdd:
        raise ClosedFormError(f"v_initial_source must lie in (0, vdd], got {source}")
    for node in inputs.internal:
        if len(node) != 3:
            raise ClosedFormError(f"an internal node needs capacitance, initial and crossing voltage: {node!r}")
        capacitance, initial, crossing = (_number(value, "internal node") for value in node)
        if capacitance < 0.0 or not 0.0 <= crossing <= initial <= vdd:
            raise ClosedFormError(f"internal node out of range: {node!r}")


# EVALUATION
def _points(tin, load):
    tin = np.asarray(tin, dtype=float)
    load = np.asarray(load, dtype=float)
    if tin.shape != load.shape:
        raise ClosedFormError(f"tin and load differ in shape: {tin.shape} and {load.shape}")
    if not np.all(np.isfinite(tin)) or np.any(tin <= 0.0):
        raise ClosedFormError("tin must be finite and positive")
    return tin, load


def tinref(inputs, load):
    load = np.asarray(load, dtype=float)
    return _Arc(inputs, load).reference().reshape(load.shape)


def join(inputs, load):
    load = np.asarray(load, dtype=float)
    return _Arc(inputs, load).join().reshape(load.shape)


def short_circuit(inputs, tin, load):
    tin, load = _points(tin, load)
    charge = _Arc(inputs, load).short_circuit(tin.reshape(-1, 1))
    return ShortCircuit(*(np.broadcast_to(value, (tin.size, 1)).reshape(tin.shape)
                          for value in (charge.time, charge.current, charge.total, charge.effective)))


def evaluate(inputs, tin, load, lower=0.2, upper=0.8):
    """Closed-form Tout50, delay and transition of a falling output.

    lower and upper are the slew thresholds as fractions of Vdd on the falling output, so
    a rising output passes 1 - upper and 1 - lower.
    """
    tin, load = _points(tin, load)
    lower = _number(lower, "lower")
    upper = _number(upper, "upper")
    if not 0.0 < lower < upper < 1.0:
        raise ClosedFormError(f"slew thresholds must satisfy 0 < lower < upper < 1, got {lower} and {upper}")
    arc = _Arc(inputs, load)
    column = tin.reshape(-1, 1)

    # TOUT50
    join = arc.join()
    slow = column >= join
    tout50 = np.where(slow, arc.slow(column), arc.fast(column))

    # TRANSITION
    transition = arc.level_time(column, lower, slow) - arc.level_time(column, upper, slow)
    if not np.all(np.isfinite(tout50)) or not np.all(np.isfinite(transition)):
        raise ClosedFormError("the closed forms gave a value that is not finite")
    if np.any(transition <= 0.0):
        raise ClosedFormError("the output transition is not positive")

    shape = tin.shape
    return ClosedResult(
        tout50=tout50.reshape(shape),
        delay=(tout50 - column / 2.0).reshape(shape),
        transition=transition.reshape(shape),
        tinref=np.broadcast_to(arc.reference(), column.shape).reshape(shape),
        domain=np.where(slow, "slow", "fast").reshape(shape),
    )
