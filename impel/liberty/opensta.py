import re
import shutil
import subprocess
from pathlib import Path

from impel.liberty.shipped import LibertyError

FAULT_LINE = re.compile(r"\b(warning|error)\b", re.IGNORECASE)
COUNT_LINE = re.compile(r"^impel_cells (\d+)$", re.MULTILINE)


def check_with_opensta(path, cells):
    """Read a Liberty file with OpenSTA and fail on any warning or error, or a cell count other than cells."""
    binary = shutil.which("sta")
    if binary is None:
        raise LibertyError("OpenSTA (sta) is not on PATH")
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"Liberty file {path} does not exist")

    script = f"read_liberty {{{path}}}\nputs \"impel_cells [llength [get_lib_cells */*]]\"\nexit\n"
    result = subprocess.run(
        [binary, "-no_init", "-no_splash"], input=script, capture_output=True, text=True, check=False
    )
    output = result.stdout + result.stderr
    faults = [line for line in output.splitlines() if FAULT_LINE.search(line)]
    if result.returncode != 0 or faults:
        raise LibertyError(f"OpenSTA on {path} (exit {result.returncode}):\n" + "\n".join(faults or output.splitlines()[-10:]))
    counts = COUNT_LINE.findall(output)
    if len(counts) != 1:
        raise LibertyError(f"OpenSTA on {path} printed no cell count:\n{output}")
    if int(counts[0]) != cells:
        raise LibertyError(f"OpenSTA read {counts[0]} cells from {path}, not {cells}")
    return output
