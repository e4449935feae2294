import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from impel import kit as kits
from impel import ngspice
from impel.cell.netlist import NetlistError, read_spice

SCRIPT = Path(__file__).resolve().parents[2] / "extract" / "extract.tcl"
GENERATOR = "extract/extract.tcl"
OUTPUT = ngspice.BUILD / "extracted"


class ExtractError(Exception):
    pass


@dataclass(frozen=True)
class Extraction:
    cell: str
    path: Path
    log: Path
    magic: str  # version, such as 8.3.629
    transistors: int
    capacitors: int


# LOG
# Magic exits with 0 after an error in its script, so the log decides.
LOG_FAULTS = [
    re.compile(r"\berror", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
    re.compile(r"\bwarning\b", re.IGNORECASE),
    re.compile(r"couldn't|can't|cannot", re.IGNORECASE),
    re.compile(r"invalid command", re.IGNORECASE),
    re.compile(r"no such file", re.IGNORECASE),
    re.compile(r"creating new cell", re.IGNORECASE),
    re.compile(r"nothing here to extract", re.IGNORECASE),
]
LOG_ACCEPTED = [
    re.compile(r"^WARNING: RLIMIT_NOFILE is above 1024"),  # Tcl 8 on a host with a high open-file limit
]
BANNER = re.compile(r"^Magic (\d+)\.(\d+) revision (\d+)\b")
FINISHED = "exttospice finished."


def check_log(text, log_path, cell):
    """Magic's version from the banner; any fault, or a log without the banner or the end of ext2spice, fails."""
    version = None
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        match = BANNER.match(line)
        if match and version is None:
            version = ".".join(match.groups())
        if line.strip() == FINISHED:
            finished = True
        if any(pattern.search(line) for pattern in LOG_ACCEPTED):
            continue
        if any(pattern.search(line) for pattern in LOG_FAULTS):
            raise ExtractError(f"{cell}: Magic reports a fault in {log_path} line {number}: {line.strip()}")
    if version is None:
        raise ExtractError(f"{cell}: {log_path} has no Magic banner with a version")
    if not finished:
        raise ExtractError(f"{cell}: {log_path} does not end ext2spice ('{FINISHED}' missing)")
    return version


# NETLIST
def check_netlist(path, reference, log_path):
    """The extracted subckt read by the project's reader and held against the kit's netlist of the cell."""
    cell = reference.name
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ExtractError(f"{cell}: Magic wrote no netlist {path}, see {log_path}")
    try:
        extracted = read_spice(path, cell)
    except NetlistError as error:
        raise ExtractError(f"{error}; see {log_path}") from error

    if extracted.ports != reference.ports:
        raise ExtractError(f"{cell}: extracted ports {' '.join(extracted.ports)} differ from the kit's "
                           f"{' '.join(reference.ports)}, see {log_path}")
    if len(extracted.transistors) != len(reference.transistors):
        raise ExtractError(f"{cell}: {len(extracted.transistors)} extracted transistors where the kit has "
                           f"{len(reference.transistors)}, see {log_path}")
    found = sorted(device.geometry for device in extracted.transistors)
    expected = sorted(device.geometry for device in reference.transistors)
    if found != expected:
        extra = [geometry for geometry in found if geometry not in expected]
        missing = [geometry for geometry in expected if geometry not in found]
        raise ExtractError(f"{cell}: extracted model, w and l differ from the kit's (extracted only {_listed(extra)}, "
                           f"kit only {_listed(missing)}), see {log_path}")

    # A zero area or perimeter would give the device no junction of its own.
    for device in extracted.transistors:
        zero = [name for name, value in (("ad", device.ad), ("as", device.as_), ("pd", device.pd), ("ps", device.ps))
                if not value > 0]
        if zero:
            raise ExtractError(f"{cell}: extracted device {device.name} has no {', '.join(zero)}, see {log_path}")

    if not extracted.capacitors:
        raise ExtractError(f"{cell}: the extracted netlist has no capacitor, see {log_path}")
    negative = [capacitor.name for capacitor in extracted.capacitors if capacitor.farads < 0]
    if negative:
        raise ExtractError(f"{cell}: negative capacitors {', '.join(negative)}, see {log_path}")
    return extracted


# Magic writes the capacitors in an order that changes from run to run, so they are
# sorted by their nodes and numbered again to give the same file, digest and cache keys.
def sort_capacitors(text, cell, log_path):
    lines = text.splitlines()
    rows = [index for index, line in enumerate(lines) if re.match(r"^C\d+\s", line)]
    if not rows:
        return text
    if rows != list(range(rows[0], rows[0] + len(rows))):
        raise ExtractError(f"{cell}: the capacitors of the extracted netlist are not one block, see {log_path}")
    if rows[-1] + 1 < len(lines) and lines[rows[-1] + 1].startswith("+"):
        raise ExtractError(f"{cell}: a capacitor of the extracted netlist continues on a second line, see {log_path}")
    entries = sorted(lines[index].split(None, 1)[1] for index in rows)
    lines[rows[0]:rows[-1] + 1] = [f"C{number} {entry}" for number, entry in enumerate(entries)]
    return "\n".join(lines) + "\n"


def _parasitics(subckt):
    return sorted((capacitor.node_a, capacitor.node_b, capacitor.farads) for capacitor in subckt.capacitors)


def _listed(geometries):
    return "; ".join(f"{model} w={w:g} l={l:g}" for model, w, l in geometries) or "none"


# RUN
def extract_cell(cell, output=OUTPUT, pdk="sky130A", script=SCRIPT):
    kit = kits.kit(pdk)
    name = kit.full_name(cell)
    reference = read_spice(kit.spice, name)
    layout = kit.mag / f"{name}.mag"
    if not layout.is_file():
        raise ExtractError(f"{name}: the kit has no layout {layout}")
    if not kit.magicrc.is_file():
        raise ExtractError(f"{pdk} has no Magic startup file {kit.magicrc}")
    script = Path(script)
    if not script.is_file():
        raise ExtractError(f"the extraction script {script} does not exist")
    binary = shutil.which("magic")
    if binary is None:
        raise ExtractError("magic is not on PATH")

    output = Path(output)
    if output.exists() and not output.is_dir():
        raise ExtractError(f"output folder {output} is a file")
    output.mkdir(parents=True, exist_ok=True)
    target = output / f"{name}.spice"
    log_path = output / f"{name}.log"
    target.unlink(missing_ok=True)

    folder = ngspice.run_folder(f"extract-{name}")
    shutil.copyfile(kit.magicrc, folder / ".magicrc")
    environment = dict(os.environ, IMPEL_EXTRACT_CELL=name, IMPEL_EXTRACT_FOLDER=str(folder.resolve()))
    # stdin is closed so that a script which stops before its quit ends Magic instead of waiting at the prompt
    with open(log_path, "w") as log:
        process = subprocess.run([binary, "-dnull", "-noconsole", "-rcfile", ".magicrc", str(script.resolve())],
                                 cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                 env=environment, check=False)
    if process.returncode != 0:
        raise ExtractError(f"{name}: Magic exited with {process.returncode}, see {log_path}")
    version = check_log(log_path.read_text(errors="replace"), log_path, name)

    raw = folder / f"{name}.spice"
    written = check_netlist(raw, reference, log_path)
    partial = output / f"{name}.spice.partial"
    header = f"* Made by impel extract from {GENERATOR} with Magic {version}, capacitors sorted by their nodes\n"
    try:
        partial.write_text(header + sort_capacitors(raw.read_text(), name, log_path))
        extracted = check_netlist(partial, reference, log_path)
        if _parasitics(extracted) != _parasitics(written) or extracted.transistors != written.transistors:
            raise ExtractError(f"{name}: sorting the capacitors changed the netlist, see {log_path}")
    except ExtractError:
        partial.unlink(missing_ok=True)
        raise
    partial.replace(target)
    return Extraction(name, target, log_path, version, len(extracted.transistors), len(extracted.capacitors))
