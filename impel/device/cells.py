import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from impel.device.model import FitError

# Values are in the kit's scale of 1u, so w=650000u is 0.65 um and ad is in um^2.
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


@dataclass(frozen=True)
class Transistor:
    cell: str
    name: str
    model: str
    w: float
    l: float
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0

    @property
    def geometry(self):
        return (self.model, self.w, self.l)

    @property
    def signature(self):
        return (self.model, self.w, self.l, self.ad, self.as_, self.pd, self.ps)


def significant(value):
    return float(f"{value:.6g}")


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    mantissa, suffix = match.groups()
    value = float(mantissa)
    if suffix:
        for prefix, scale in SUFFIXES:
            if suffix.lower().startswith(prefix):
                return value * scale
        raise ValueError(f"'{text}' has an unknown scale suffix")
    return value


def is_header(line, cell):
    words = line.split()
    return len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell


def subckt_text(text, cell, path):
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if is_header(line, cell)]
    if not starts:
        raise FitError(f"cell {cell} is not in netlist {path}")
    if len(starts) > 1:
        raise FitError(f"cell {cell} is defined more than once in netlist {path}")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].strip().lower().startswith(".ends"):
            return "\n".join(lines[starts[0]:end + 1]) + "\n"
    raise FitError(f"cell {cell} in netlist {path} has no .ends")


def transistors(cell, text, path):
    found = []
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines()[1:-1]:
        line = line.split("$", 1)[0].strip()
        if not line or line.startswith("*") or line[0].upper() == "C":  # comments and parasitic capacitors
            continue
        if line[0].upper() != "X":
            raise FitError(f"{cell} in {path}: line not read by the fit: {line}")
        words = re.sub(r"\s*=\s*", "=", line).split()
        split = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if split != 6:
            raise FitError(f"{cell} in {path}: expected drain, gate, source, bulk and model: {line}")
        values = {}
        for word in words[split:]:
            key, _, value = word.partition("=")
            key = key.lower()
            if key not in GEOMETRY or key in values:
                raise FitError(f"{cell} in {path}: parameter '{word}' not read: {line}")
            try:
                values[key] = significant(spice_value(value))
            except ValueError as error:
                raise FitError(f"{cell} in {path}: {error}: {line}") from error
        if values.get("w", 0) <= 0 or values.get("l", 0) <= 0:
            raise FitError(f"{cell} in {path}: no positive w and l: {line}")
        found.append(Transistor(cell, words[0], words[5], values["w"], values["l"], values.get("ad", 0.0), values.get("as", 0.0), values.get("pd", 0.0), values.get("ps", 0.0)))
    if not found:
        raise FitError(f"{cell} in {path} has no transistor")
    return found


def read_cells(path, cells):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read netlist {path}: {error.strerror}") from error
    texts = {cell: subckt_text(text, cell, path) for cell in cells}
    devices = [device for cell in cells for device in transistors(cell, texts[cell], path)]
    return devices, texts, digest(texts, cells)


def digest(texts, cells):
    return hashlib.sha256("".join(texts[cell] for cell in cells).encode()).hexdigest()
