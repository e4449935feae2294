import math
import re
from dataclasses import dataclass
from pathlib import Path

from impel import kit as kits
from impel.cell.netlist import NetlistError, variant_path
from impel.liberty.shipped import read_header
from impel.ngspice import BUILD, NgspiceError, cached_run, progress_lines, render, run, run_many, workers

EDGES = ("rise", "fall")
SUPPLY_NODES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# SIMULATOR SETTINGS
# gmin is lowered from the 1e-12 default, which moves nand4_1 D by 4.7 ps through the charge it
# leaves on the off-stack nodes. At 1e-18 and 1e-20 the delays agree. Trapezoidal integration at
# reltol 1e-5 stays within 0.04 ps of delay and 0.2 ps of transition of runs with a tenfold finer step.
OPTIONS = "method=trap reltol=1e-5 abstol=1e-13 vntol=1e-7 gmin=1e-18"
DIVISIONS = 200  # step Tin/200 on the ramp, window/200 after it
POINTS_PER_SESSION = 400  # a model load costs about 60 transients of CPU, a seventh of such a session

# The estimate pass opens its window with a resistance and a self load no hd cell exceeds.
DRIVE_BOUND = 50e3  # ohm
SELF_LOAD = 0.01e-12  # F


class TransientError(Exception):
    pass


# THRESHOLDS
ATTRIBUTES = {
    "input_rise": "input_threshold_pct_rise",
    "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise",
    "output_fall": "output_threshold_pct_fall",
    "lower_rise": "slew_lower_threshold_pct_rise",
    "lower_fall": "slew_lower_threshold_pct_fall",
    "upper_rise": "slew_upper_threshold_pct_rise",
    "upper_fall": "slew_upper_threshold_pct_fall",
    "derate": "slew_derate_from_library",
}


@dataclass(frozen=True)
class Thresholds:
    input_rise: float  # percent of Vdd
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float

    def __post_init__(self):
        for name in ATTRIBUTES:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TransientError(f"threshold {ATTRIBUTES[name]} is not a number: {value!r}")
        for edge in EDGES:
            for kind in ("input", "output"):
                value = getattr(self, f"{kind}_{edge}")
                if not 0.0 < value < 100.0:
                    raise TransientError(f"{kind}_threshold_pct_{edge} is {value}, not between 0 and 100")
            lower, upper = self.lower(edge), self.upper(edge)
            if not 0.0 <= lower < upper <= 100.0:
                raise TransientError(f"slew thresholds for {edge} are {lower} and {upper}, not 0 <= lower < upper <= 100")
        if self.derate <= 0.0:
            raise TransientError(f"slew_derate_from_library is {self.derate}, not positive")

    @classmethod
    def from_header(cls, header):
        """From a shipped.Header or a dict keyed by the Liberty attribute names."""
        values = {}
        for name, attribute in ATTRIBUTES.items():
            value = header.get(attribute) if isinstance(header, dict) else getattr(header, attribute, None)
            if value is None:
                raise TransientError(f"the header has no {attribute}")
            try:
                values[name] = float(value)
            except (TypeError, ValueError):
                raise TransientError(f"{attribute} is not a number: {value!r}") from None
        return cls(**values)

    def lower(self, edge):
        return getattr(self, f"lower_{edge}")

    def upper(self, edge):
        return getattr(self, f"upper_{edge}")

    def full_swing(self, slew, edge):
        return slew * self.derate / ((self.upper(edge) - self.lower(edge)) / 100.0)

    def written_transition(self, measured):
        return measured / self.derate


def shipped_thresholds(corner, kit_name="sky130A"):
    return Thresholds.from_header(read_header(kits.kit(kit_name).liberty(corner)))


def as_thresholds(thresholds, corner, kit_name):
    if thresholds is None:
        return shipped_thresholds(corner, kit_name)
    if isinstance(thresholds, Thresholds):
        return thresholds
    return Thresholds.from_header(thresholds)


# NETLIST
@dataclass(frozen=True)
class Netlist:
    cell: str
    text: str
    ports: tuple
    path: Path


def cut_subcircuit(text, cell, path):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}(?=\s).*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise kits.KitError(f"cell {cell} has no subcircuit in {path}")
    body = match.group(0)

    header = []
    for number, line in enumerate(body.splitlines()):
        if number and not line.startswith("+"):
            break
        header.extend(line.lstrip("+").split())
    ports = tuple(token for token in header[2:] if "=" not in token)
    return Netlist(cell, body, ports, Path(path))


def cell_netlist(cell, variant="plain", kit_name="sky130A"):
    kit = kits.kit(kit_name)
    cell = kit.full_name(cell)
    try:
        path = variant_path(kit, cell, variant, BUILD)
    except NetlistError as error:
        raise TransientError(str(error)) from None
    if not path.is_file():
        raise kits.KitError(f"netlist {path} for cell {cell} does not exist")
    return cut_subcircuit(path.read_text(), cell, path)


def instance_nodes(netlist, pin, side):
    """Nodes of the cell instance in port order: every input on its own source node, the output on 'out'."""
    ports = netlist.ports
    if pin not in ports:
        raise TransientError(f"cell {netlist.cell} has no pin {pin}; its ports are {' '.join(ports)}")
    if pin in side:
        raise TransientError(f"pin {pin} switches, so it cannot also be a side input")
    for name, value in side.items():
        if name not in ports or name in SUPPLY_NODES:
            raise TransientError(f"side input {name} is not an input of {netlist.cell}")
        if value not in (0, 1):
            raise TransientError(f"side input {name} is {value!r}, not 0 or 1")
    for supply in ("VPWR", "VGND"):
        if supply not in ports:
            raise TransientError(f"cell {netlist.cell} has no supply port {supply}")

    nodes = []
    outputs = []
    for port in ports:
        if port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        elif port == pin or port in side:
            nodes.append(input_node(port))
        else:
            outputs.append(port)
            nodes.append("out")
    if len(outputs) != 1:
        raise TransientError(f"cell {netlist.cell} with pin {pin} and side {side} leaves {' '.join(outputs) or 'no port'} "
                             "for the output; every other input needs a side value and the cell one output")
    return nodes


def input_node(port):
    return f"in_{port.lower()}"


# STIMULI
@dataclass(frozen=True)
class Stimulus:
    """One transient: a pin ramps with the other inputs held, into one load."""

    pin: str
    side: tuple  # (input, 0 or 1) pairs
    input_edge: str
    output_edge: str
    slew: float  # ns, input_net_transition
    load: float  # pF
    predicted_end: float | None = None  # ns from the start of the ramp, None to estimate the window


def stimulus(pin, side, input_edge, slew, load, output_edge=None, predicted_end=None):
    if input_edge not in EDGES:
        raise TransientError(f"input edge '{input_edge}' is neither rise nor fall")
    if output_edge is None:
        output_edge = "fall" if input_edge == "rise" else "rise"
    if output_edge not in EDGES:
        raise TransientError(f"output edge '{output_edge}' is neither rise nor fall")
    ((slew, load),) = check_points([(slew, load)], None if predicted_end is None else [predicted_end])
    return Stimulus(pin, tuple(sorted(dict(side).items())), input_edge, output_edge, slew, load,
                    None if predicted_end is None else float(predicted_end))


# DECK
def number(value):
    return f"{value:.12g}"


def deck_point(point, thresholds, vdd, divisions):
    side = dict(point.side)
    swing = thresholds.full_swing(point.slew, point.input_edge) * 1e-9
    capacitance = point.load * 1e-12
    falling = point.output_edge == "fall"
    lower = vdd * thresholds.lower(point.output_edge) / 100.0
    upper = vdd * thresholds.upper(point.output_edge) / 100.0
    start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
    levels = [{"param": input_node(point.pin), "start": number(start), "end": number(end)}]
    levels += [{"param": input_node(name), "start": number(vdd * value), "end": number(vdd * value)}
               for name, value in sorted(side.items())]
    return {
        "pin": point.pin,
        "node": input_node(point.pin),
        "input_edge": point.input_edge,
        "output_edge": point.output_edge,
        "slew": number(point.slew),
        "load": number(point.load),
        "swing": number(swing),
        "capacitance": number(capacitance),
        "levels": levels,
        "step": number(swing / divisions),
        "floor": number(2 * swing),
        "bound": number(2 * (swing + DRIVE_BOUND * (capacitance + SELF_LOAD))),
        "stop": None if point.predicted_end is None else number(2 * max(swing, point.predicted_end * 1e-9)),
        "input_level": number(vdd * getattr(thresholds, f"input_{point.input_edge}") / 100.0),
        "output_level": number(vdd * getattr(thresholds, f"output_{point.output_edge}") / 100.0),
        "lower_level": number(lower),
        "upper_level": number(upper),
        "final_level": number(lower if falling else upper),
        "unfinished": ">" if falling else "<",
    }


def session_deck(netlist, points, corner, thresholds, kit_name, divisions=DIVISIONS, waveform=False, options=None):
    """One ngspice session over the points, each a Stimulus; all of them must leave the same port as the output."""
    settings = kits.parse_corner(corner)
    nodes = None
    for point in points:
        found = instance_nodes(netlist, point.pin, dict(point.side))
        if nodes is not None and found != nodes:
            raise TransientError(f"points of one session of {netlist.cell} drive different ports")
        nodes = found
    inputs = [node for node in nodes if node.startswith("in_")]
    return render(
        "transient.sp.j2",
        cell=netlist.cell,
        models=kits.kit(kit_name).models,
        process=settings.process,
        temp=number(settings.temp),
        vdd=number(settings.vdd),
        options=options or OPTIONS,
        netlist=netlist.text,
        nodes=" ".join(nodes),
        inputs=inputs,
        divisions=divisions,
        waveform=waveform,
        points=[deck_point(point, thresholds, settings.vdd, divisions) for point in points],
    )


# RESULTS
@dataclass(frozen=True)
class Measurement:
    slew: float  # ns, input_net_transition
    load: float  # pF
    delay: float  # ns
    transition: float  # ns, as Liberty writes it
    log: Path


VALUES = ("input", "output", "lower", "upper", "start", "end", "window")


def value_names(index):
    return [f"p{index}_{value}" for value in VALUES]


def point_measurement(values, index, slew, load, output_edge, vdd, thresholds, log):
    """Delay and transition of one point, after checking its crossings and the output's direction."""
    name = f"p{index}"
    read = {value: values[f"{name}_{value}"] for value in VALUES}
    window = read["window"]
    for crossing in ("input", "output", "lower", "upper"):
        time = read[crossing]
        if not 0.0 <= time <= window:
            raise NgspiceError(f"{log}: point {index} (slew {slew} ns, load {load} pF): the {crossing} crossing at "
                               f"{time:.6g} s lies outside the window 0 to {window:.6g} s")

    lower = vdd * thresholds.lower(output_edge) / 100.0
    upper = vdd * thresholds.upper(output_edge) / 100.0
    if output_edge == "fall":
        switched = read["start"] > upper and read["end"] < lower
        first, last = read["upper"], read["lower"]
    else:
        switched = read["start"] < lower and read["end"] > upper
        first, last = read["lower"], read["upper"]
    if not switched:
        raise NgspiceError(f"{log}: point {index} (slew {slew} ns, load {load} pF): the output does not {output_edge}, "
                           f"it starts at {read['start']:.6g} V and ends at {read['end']:.6g} V")
    if not first <= read["output"] <= last:
        raise NgspiceError(f"{log}: point {index} (slew {slew} ns, load {load} pF): output crossings out of order "
                           f"({first:.6g}, {read['output']:.6g}, {last:.6g} s)")

    delay = (read["output"] - read["input"]) * 1e9
    transition = thresholds.written_transition((last - first) * 1e9)
    return Measurement(slew, load, delay, transition, Path(log))


# RUNS
def run_session(job):
    deck, tag, names, outputs, cache = job
    runner = cached_run if cache else run
    result = runner(deck, tag, expect=names, outputs=outputs)
    return result.values, result.log, result.cpu


def check_points(points, predicted_end):
    checked = []
    for point in points:
        try:
            slew, load = (float(value) for value in point)
        except (TypeError, ValueError):
            raise TransientError(f"point {point!r} is not a (slew ns, load pF) pair") from None
        if not (math.isfinite(slew) and slew > 0.0 and math.isfinite(load) and load >= 0.0):
            raise TransientError(f"point (slew {slew} ns, load {load} pF) needs a positive slew and a load of 0 or more")
        checked.append((slew, load))
    if not checked:
        raise TransientError("no points to measure")
    if predicted_end is not None:
        if len(predicted_end) != len(checked):
            raise TransientError(f"{len(predicted_end)} predicted ends for {len(checked)} points")
        if not all(math.isfinite(end) and end > 0.0 for end in predicted_end):
            raise TransientError(f"predicted ends must be positive times in ns: {predicted_end}")
    return checked


def measure_points(cell, points, corner="tt_025C_1v80", variant="plain", thresholds=None, tag=None, sessions=None,
                   divisions=DIVISIONS, waveform=False, cache=True, kit_name="sky130A", sessions_cpu=None, progress=None):
    """ngspice delay and transition of every Stimulus of one cell, in the order given, over a few sessions.

    progress names the command under which one line is printed per ended session, or is None for no lines."""
    if not isinstance(divisions, int) or divisions < 2:
        raise TransientError(f"divisions must be an integer of 2 or more, not {divisions!r}")
    points = list(points)
    if not points:
        raise TransientError("no points to measure")
    if not all(isinstance(point, Stimulus) for point in points):
        raise TransientError("every point must be a Stimulus")
    settings = kits.parse_corner(corner)
    thresholds = as_thresholds(thresholds, corner, kit_name)
    netlist = cell_netlist(cell, variant, kit_name)

    count = sessions or min(workers(), math.ceil(len(points) / POINTS_PER_SESSION))
    count = max(1, min(count, len(points)))
    short = netlist.cell.removeprefix(kits.kit(kit_name).prefix)
    base = tag or short
    base = base if base.startswith("transient-") else f"transient-{base}"

    # SESSIONS
    # Points are dealt out in turn, so that every session gets a share of the slow ones.
    jobs = []
    members = []
    for session in range(count):
        indices = list(range(session, len(points), count))
        chosen = [points[index] for index in indices]
        deck = session_deck(netlist, chosen, corner, thresholds, kit_name, divisions=divisions, waveform=waveform)
        names = [name for local in range(len(chosen)) for name in value_names(local)]
        outputs = [f"p{local}_wave.txt" for local in range(len(chosen))] if waveform else []
        jobs.append((deck, f"{base}-{session}", names, outputs, cache))
        members.append(indices)

    lines = None
    if progress is not None:
        lines = progress_lines(progress, [f"{len(indices)} transients in {job[1]}" for indices, job in zip(members, jobs)])
    results = [None] * len(points)
    for indices, (values, log, cpu) in zip(members, run_many(run_session, jobs, count, lines)):
        for local, index in enumerate(indices):
            point = points[index]
            results[index] = point_measurement(values, local, point.slew, point.load, point.output_edge, settings.vdd,
                                               thresholds, log)
        if sessions_cpu is not None:
            sessions_cpu.append({"log": str(log), "points": len(indices), "cpu_seconds": cpu,
                                 "transient_seconds": transient_seconds(log, len(indices))})
    return results


TRANSIENT_TIME = re.compile(r"^Transient analysis time = (\S+)\s*$", re.MULTILINE)


def transient_seconds(log, points):
    """CPU of the transient analyses of one session, summed from the rusage trantime line after each tran."""
    text = Path(log).read_text(errors="replace")
    found = TRANSIENT_TIME.findall(text)
    if len(found) < points:
        raise NgspiceError(f"{log}: {len(found)} transient times for {points} points")
    try:
        return sum(float(value) for value in found)
    except ValueError as error:
        raise NgspiceError(f"{log}: unreadable transient time: {error}") from None


def measure_arc(cell, pin, side, input_edge, points, corner="tt_025C_1v80", variant="plain", thresholds=None,
                tag=None, sessions=None, predicted_end=None, output_edge=None, divisions=DIVISIONS,
                waveform=False, cache=True, kit_name="sky130A"):
    """ngspice delay and transition of one arc at every (slew ns, load pF) point, in the order given."""
    if input_edge not in EDGES:
        raise TransientError(f"input edge '{input_edge}' is neither rise nor fall")
    points = check_points(points, predicted_end)
    ends = predicted_end or [None] * len(points)
    stimuli = [stimulus(pin, side, input_edge, slew, load, output_edge, end) for (slew, load), end in zip(points, ends)]
    short = kits.kit(kit_name).full_name(cell).removeprefix(kits.kit(kit_name).prefix)
    return measure_points(cell, stimuli, corner=corner, variant=variant, thresholds=thresholds,
                          tag=tag or f"{short}-{pin}-{input_edge}", sessions=sessions, divisions=divisions,
                          waveform=waveform, cache=cache, kit_name=kit_name)
