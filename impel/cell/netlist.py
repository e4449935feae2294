import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from impel import kit as kits


class NetlistError(Exception):
    pass


# NUMBERS
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALES = (
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("t", 1e12),
    ("g", 1e9),
    ("k", 1e3),
    ("m", 1e-3),
    ("u", 1e-6),
    ("n", 1e-9),
    ("p", 1e-12),
    ("f", 1e-15),
    ("a", 1e-18),
)


def spice_number(text):
    match = _NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    mantissa, suffix = match.groups()
    value = float(mantissa)
    if suffix:
        for prefix, scale in _SCALES:
            if suffix.lower().startswith(prefix):
                value *= scale
                break
        else:
            raise ValueError(f"'{text}' has an unknown scale suffix")
    return _clean(value)


def _clean(value):
    return float(f"{value:.12g}")


def _significant(value):
    return float(f"{value:.6g}")


def normalise_node(name):
    return name[:-1] if name.endswith("#") else name


# DEVICES
@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um
    ad: float = 0.0  # um^2
    as_: float = 0.0
    pd: float = 0.0  # um
    ps: float = 0.0

    @property
    def polarity(self):
        return polarity_of(self.model)

    @property
    def geometry(self):
        return (self.model, _significant(self.w), _significant(self.l))

    @property
    def signature(self):
        return (self.model,) + tuple(_significant(value) for value in (self.w, self.l, self.ad, self.as_, self.pd, self.ps))

    @property
    def terminals(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source, "bulk": self.bulk}


def polarity_of(model):
    if "nfet" in model:
        return "n"
    if "pfet" in model:
        return "p"
    raise ValueError(f"model {model} is neither an nfet nor a pfet")


class Capacitor(NamedTuple):
    name: str
    node_a: str
    node_b: str
    farads: float


@dataclass
class Subckt:
    name: str
    ports: list
    transistors: list
    capacitors: list
    text: str
    path: Path

    @property
    def digest(self):
        return hashlib.sha256(self.text.encode()).hexdigest()


# DIALECTS
# A CDL reader adds its own transistor letter and the model prefix that CDL leaves out.
@dataclass(frozen=True)
class _Dialect:
    name: str
    transistor: str
    capacitor: str
    model_prefix: str


SPICE = _Dialect("SPICE", transistor="X", capacitor="C", model_prefix="")

_GEOMETRY = {"w", "l", "ad", "as", "pd", "ps"}
_MULTIPLIERS = {"m", "mult"}


# LINES
def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing: {raw}")
            first, last, joined = lines[-1]
            lines[-1] = (first, number, joined + " " + line[1:].strip())
        else:
            lines.append((number, number, line))
    return lines


def _check_scale(path, lines):
    # The kit's model library sets scale=1u, so w=0.65 and w=650000u both mean 0.65 um.
    for number, _, line in lines:
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] not in (".option", ".options"):
            continue
        for word in words[1:]:
            key, _, value = word.partition("=")
            if key != "scale":
                continue
            try:
                scale = spice_number(value)
            except ValueError as error:
                raise NetlistError(f"{path} line {number}: {error}: {line}") from error
            if scale != 1e-6:
                raise NetlistError(f"{path} line {number}: scale {value} differs from the kit's 1u: {line}")


# READERS
def read_spice(path, cell):
    return _read(path, cell, SPICE)


def read_kit_cell(cell, kit_name="sky130A"):
    kit = kits.kit(kit_name)
    return read_spice(kit.spice, kit.full_name(cell))


# VARIANTS
VARIANTS = ("plain", "extracted")


def variant_path(kit, cell, variant, build=None):
    """The netlist of a cell: the kit's SPICE (plain), or the Magic extraction under build/extracted/."""
    if variant == "plain":
        return Path(kit.spice)
    if variant == "extracted":
        path = Path(build if build is not None else os.environ.get("IMPEL_BUILD", "build")) / "extracted" / f"{cell}.spice"
        if not path.is_file():
            raise NetlistError(f"no extracted netlist {path} for {cell}; run `impel extract {cell}` first")
        return path
    raise NetlistError(f"unknown netlist variant '{variant}', available: {', '.join(VARIANTS)}")


def read_variant(kit, cell, variant):
    return read_spice(variant_path(kit, cell, variant), cell)


def _read(path, cell, dialect):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path} for {cell}: {error.strerror}") from error

    lines = _logical_lines(text)
    _check_scale(path, lines)

    starts = [index for index, (_, _, line) in enumerate(lines) if _is_subckt(line, cell)]
    if not starts:
        raise NetlistError(f"cell {cell} is not in netlist {path}")
    if len(starts) > 1:
        numbers = ", ".join(str(lines[index][0]) for index in starts)
        raise NetlistError(f"cell {cell} is defined more than once in {path} (lines {numbers})")

    # HEADER
    start = starts[0]
    first_line, _, header = lines[start]
    ports = [normalise_node(word) for word in header.split()[2:]]
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise NetlistError(f"{cell}: {path} line {first_line}: port {', '.join(repeated)} listed twice: {header}")

    # BODY
    transistors, capacitors = [], []
    end_line = None
    for number, last, line in lines[start + 1:]:
        letter = line[0].upper()
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            end_line = last
            break
        try:
            if letter == dialect.transistor:
                transistors.append(_transistor(line, dialect))
            elif letter == dialect.capacitor:
                capacitors.append(_capacitor(line))
            else:
                raise ValueError(f"a {dialect.name} cell body takes no such line")
        except ValueError as error:
            raise NetlistError(f"{cell}: {path} line {number}: {error}: {line}") from error
    if end_line is None:
        raise NetlistError(f"{cell}: {path} line {first_line}: subckt has no .ends")

    source = "\n".join(text.splitlines()[first_line - 1:end_line]) + "\n"
    return Subckt(cell, ports, transistors, capacitors, source, path)


def _is_subckt(line, cell):
    words = line.split()
    return len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell


def _transistor(line, dialect):
    words = re.sub(r"\s*=\s*", "=", line).split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 2:
        raise ValueError("no model name")
    terminals, model = words[1:split - 1], dialect.model_prefix + words[split - 1]
    if len(terminals) != 4:
        raise ValueError(f"{len(terminals)} terminals where drain, gate, source and bulk are expected")
    polarity_of(model)

    parameters = {}
    for word in words[split:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value:
            raise ValueError(f"'{word}' is not a parameter")
        if key in parameters:
            raise ValueError(f"parameter {key} given twice")
        if key not in _GEOMETRY | _MULTIPLIERS:
            raise ValueError(f"parameter {key} is not read")
        parameters[key] = spice_number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key}=")
        if parameters[key] <= 0:
            raise ValueError(f"{key} is not positive")
    for key in _MULTIPLIERS & parameters.keys():
        if parameters[key] != 1:
            raise ValueError(f"multiplier {key}={parameters[key]:g} is not read")

    drain, gate, source, bulk = (normalise_node(node) for node in terminals)
    return Transistor(
        name=words[0],
        drain=drain,
        gate=gate,
        source=source,
        bulk=bulk,
        model=model,
        w=parameters["w"],
        l=parameters["l"],
        ad=parameters.get("ad", 0.0),
        as_=parameters.get("as", 0.0),
        pd=parameters.get("pd", 0.0),
        ps=parameters.get("ps", 0.0),
    )


def _capacitor(line):
    words = line.split()
    if len(words) != 4:
        raise ValueError("a capacitor takes two nodes and a value")
    return Capacitor(words[0], normalise_node(words[1]), normalise_node(words[2]), spice_number(words[3]))
