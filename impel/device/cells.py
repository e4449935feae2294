import hashlib
from pathlib import Path

from impel.cell.netlist import NetlistError, read_spice
from impel.device.model import FitError


def read_cells(path, cells):
    """Transistors, subcircuit texts and netlist digest of the listed cells, read by the project's netlist reader."""
    devices, texts = [], {}
    for cell in cells:
        try:
            subckt = read_spice(Path(path), cell)
        except NetlistError as error:
            raise FitError(str(error)) from error
        if not subckt.transistors:
            raise FitError(f"{cell} in {path} has no transistor")
        devices.extend(subckt.transistors)
        texts[cell] = subckt.text
    return devices, texts, digest(texts, cells)


def digest(texts, cells):
    return hashlib.sha256("".join(texts[cell] for cell in cells).encode()).hexdigest()
