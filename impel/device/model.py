import json
import math
from pathlib import Path

import numpy as np

from impel.device import laws
from impel.device.capmatrix import CapacitanceError, CapacitanceMatrix

FORMAT = 4
PARAMETERS = tuple(laws.STRONG) + tuple(laws.SUBTHRESHOLD) + tuple(laws.MODERATE) + tuple(laws.JOINED) + tuple(laws.GIDL)
CAPACITANCES = ("cgg", "cgd", "cgs", "cdb", "csb")


class FitError(Exception):
    pass


def significant(value):
    return float(f"{float(value):.6g}")


def signature_key(signature):
    model, *numbers = signature
    return (str(model),) + tuple(significant(number) for number in numbers)


# DEVICES
class Device:
    def __init__(self, entry, temp):
        self.model = entry["model"]
        self.w = float(entry["w"])
        self.l = float(entry["l"])
        self.polarity = entry["polarity"]
        self.params = dict(entry["params"])
        self.report = entry.get("report", {})
        self.ut = laws.thermal_voltage(temp)

    def _width(self, w):
        return self.w if w is None else w

    def ids(self, vgs, vds, vsb, w=None):
        return laws.symmetric(laws.log_strong, self.params, vgs, vds, vsb, self._width(w), self.ut)

    def isub(self, vgs, vds, vsb, w=None):
        return laws.symmetric(laws.log_subthreshold, self.params, vgs, vds, vsb, self._width(w), self.ut)

    def moderate(self, vgs, vds, vsb, w=None):
        return laws.symmetric(laws.log_moderate, self.params, vgs, vds, vsb, self._width(w), self.ut)

    def current(self, vgs, vds, vsb, w=None):
        return laws.symmetric(laws.log_joined, self.params, vgs, vds, vsb, self._width(w), self.ut)

    def gidl(self, vdg, vdb, w=None):
        """GIDL from drain to body, or GISL from source to body with the source's voltages, in A."""
        return laws.gidl(self.params, vdg, vdb, self._width(w))

    def threshold(self, vds, vsb):
        return laws.threshold(self.params, np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float))

    def vdsat(self, vgs, vds, vsb):
        return laws.vdsat(self.params, np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float), self.ut)


# INSTANCES
def _locate(axis, values):
    values = np.clip(values, axis[0], axis[-1])
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    return index, (values - axis[index]) / (axis[index + 1] - axis[index])


class Instance:
    def __init__(self, entry, temp):
        self.signature = signature_key(entry["signature"])
        self.polarity = entry["polarity"]
        caps = entry["caps"]
        self.axes = {name: np.asarray(caps[name], dtype=float) for name in ("vsb", "vds", "vgs")}
        self.tables = {name: np.asarray(caps[name], dtype=float) for name in CAPACITANCES}
        self.junction_law = {name: float(entry["junction"][name]) for name in laws.JUNCTION}
        self.ut = laws.thermal_voltage(temp)
        self.terminal_matrix = CapacitanceMatrix.from_json(entry["matrix"])
        # the table of the exchanged instance, for a device that conducts from its drain terminal
        self.reverse_matrix = CapacitanceMatrix.from_json(entry["reverse_matrix"])

    def matrix(self, vgs, vds, vsb):
        return self.terminal_matrix.matrix(vgs, vds, vsb)

    def caps(self, vgs, vds, vsb=0.0):
        (i, body), (j, drain), (k, gate) = (_locate(self.axes[name], np.asarray(value, dtype=float)) for name, value in (("vsb", vsb), ("vds", vds), ("vgs", vgs)))
        result = {}
        for name, table in self.tables.items():
            total = 0.0
            for step_i, weight_i in ((0, 1 - body), (1, body)):
                for step_j, weight_j in ((0, 1 - drain), (1, drain)):
                    for step_k, weight_k in ((0, 1 - gate), (1, gate)):
                        total = total + weight_i * weight_j * weight_k * table[i + step_i, j + step_j, k + step_k]
            result[name] = total if np.ndim(total) else float(total)
        return result

    def junction(self, vreverse, terminal="drain"):
        """Current of the drain or source junction from its terminal into the body, in A, for a reverse bias in V (magnitudes)."""
        return laws.junction(self.junction_law[f"js_{terminal}"], self.junction_law[f"nj_{terminal}"], vreverse, self.ut)


# FIT SET
class FitSet:
    def __init__(self, document, path):
        self.path = Path(path)
        self.corner = document["corner"]
        self.process = document["process"]
        self.temp = float(document["temp"])
        self.vdd = float(document["vdd"])
        self.variant = document["variant"]
        self.netlist_digest = document["netlist_digest"]
        self.cell_digests = dict(document.get("cell_digests", {}))
        self.cells = list(document.get("cells", []))
        self.ngspice = document.get("ngspice")
        self.devices = {(entry["model"], significant(entry["w"]), significant(entry["l"])): Device(entry, self.temp) for entry in document["devices"]}
        self.instances = {signature_key(entry["signature"]): Instance(entry, self.temp) for entry in document["instances"]}

    def _rerun(self):
        return f"run `impel fit --lib {self.process} --temp {self.temp:g} --vdd {self.vdd:.2f} --netlist {self.variant}` with the cells that use it"

    def device(self, model, w, l):
        key = (model, significant(w), significant(l))
        if key not in self.devices:
            raise FitError(f"the device fit {self.path} ({self.corner}, {self.variant}) lacks {model} w={w:g} l={l:g}; {self._rerun()}")
        return self.devices[key]

    def instance(self, signature):
        key = signature_key(signature)
        if key not in self.instances:
            raise FitError(f"the device fit {self.path} ({self.corner}, {self.variant}) lacks instance signature {key}; {self._rerun()}")
        return self.instances[key]


# LOADING
def _number(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise FitError(f"{where} is not a finite number")


def _validate(document, path):
    if not isinstance(document, dict):
        raise FitError(f"{path}: not a device fit")
    if document.get("format") != FORMAT:
        raise FitError(f"{path}: format {document.get('format')!r} where {FORMAT} is expected; run `impel fit` again")
    for key in ("corner", "process", "variant", "netlist_digest"):
        if not isinstance(document.get(key), str):
            raise FitError(f"{path}: no {key}")
    for key in ("temp", "vdd"):
        _number(document.get(key), f"{path}: {key}")
    if not isinstance(document.get("devices"), list) or not document["devices"]:
        raise FitError(f"{path}: no devices")
    for entry in document["devices"]:
        where = f"{path}: device {entry.get('model') if isinstance(entry, dict) else entry!r}"
        if not isinstance(entry, dict) or not isinstance(entry.get("model"), str) or entry.get("polarity") not in ("n", "p"):
            raise FitError(f"{where}: no model or polarity")
        for key in ("w", "l"):
            _number(entry.get(key), f"{where} {key}")
        params = entry.get("params")
        if not isinstance(params, dict):
            raise FitError(f"{where}: no parameters")
        for name in PARAMETERS:
            _number(params.get(name), f"{where} parameter {name}")
    if not isinstance(document.get("instances"), list):
        raise FitError(f"{path}: no instances")
    for entry in document["instances"]:
        where = f"{path}: instance {entry.get('signature') if isinstance(entry, dict) else entry!r}"
        try:
            signature = entry["signature"]
            if len(signature) != 7 or not isinstance(signature[0], str):
                raise FitError(f"{where}: a signature is (model, w, l, ad, as, pd, ps)")
            axes = [np.asarray(entry["caps"][name], dtype=float) for name in ("vsb", "vds", "vgs")]
            for axis in axes:
                if axis.ndim != 1 or axis.size < 2 or np.any(np.diff(axis) <= 0):
                    raise FitError(f"{where}: a capacitance axis is not increasing")
            for name in CAPACITANCES:
                try:
                    table = np.asarray(entry["caps"][name], dtype=float)
                except ValueError:
                    table = None
                if table is None or table.shape != tuple(axis.size for axis in axes) or not np.all(np.isfinite(table)):
                    raise FitError(f"{where}: table {name} does not match its axes")
            for name in laws.JUNCTION:
                _number(entry["junction"][name], f"{where} junction {name}")
            if min(entry["junction"][f"nj_{terminal}"] for terminal in ("drain", "source")) <= 0.0:
                raise FitError(f"{where}: a junction emission coefficient is not positive")
        except (KeyError, TypeError, ValueError) as error:
            raise FitError(f"{where}: {error}") from error


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"no device fit at {path} ({error.strerror}); run `impel fit` first") from error
    try:
        document = json.loads(text)
    except ValueError as error:
        raise FitError(f"{path} is not a readable device fit ({error}); run `impel fit` again") from error
    _validate(document, path)
    try:
        return FitSet(document, path)
    except CapacitanceError as error:
        raise FitError(f"{path}: {error}; run `impel fit` again") from error
