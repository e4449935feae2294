import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


# KITS ON THIS MACHINE
KITS = {
    "sky130A": {
        "library": "sky130_fd_sc_hd",
        "prefix": "sky130_fd_sc_hd__",
        "models": "sky130A/libs.tech/combined/sky130.lib.spice",
        "spice": "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "liberty": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "lef": "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
        "mag": "sky130A/libs.ref/sky130_fd_sc_hd/mag",
    },
}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CORNER_PATTERN = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})$")


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return corner_name(self.process, self.temp, self.vdd)


def corner_name(process, temp, vdd):
    if process not in PROCESSES:
        raise KitError(f"unknown process '{process}', available: {', '.join(PROCESSES)}")
    temp = int(round(temp))
    temp_text = f"n{-temp:02d}" if temp < 0 else f"{temp:03d}"
    millivolts = int(round(vdd * 100))
    return f"{process}_{temp_text}C_{millivolts // 100}v{millivolts % 100:02d}"


def parse_corner(name):
    match = CORNER_PATTERN.match(name)
    if not match:
        raise KitError(f"corner '{name}' is not of the kit's form, such as tt_025C_1v80")
    process, negative, temp, volts, hundredths = match.groups()
    temp = -int(temp) if negative else int(temp)
    return Corner(process, float(temp), int(volts) + int(hundredths) / 100.0)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT {root} is not a folder")
    return path


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    def _path(self, key, **fields):
        return self.root / KITS[self.name][key].format(**fields)

    @property
    def library(self):
        return KITS[self.name]["library"]

    @property
    def prefix(self):
        return KITS[self.name]["prefix"]

    @property
    def models(self):
        return self._path("models")

    @property
    def spice(self):
        return self._path("spice")

    @property
    def lef(self):
        return self._path("lef")

    @property
    def mag(self):
        return self._path("mag")

    def liberty(self, corner):
        path = self._path("liberty", corner=corner)
        if not path.is_file():
            shipped = sorted(p.name for p in path.parent.glob(f"{self.library}__*.lib"))
            raise KitError(f"the kit ships no Liberty for corner {corner} ({path}); available: {', '.join(shipped)}")
        return path

    def full_name(self, cell):
        return cell if cell.startswith(self.prefix) else self.prefix + cell


def kit(name="sky130A"):
    if name not in KITS:
        raise KitError(f"unknown kit '{name}', available: {', '.join(sorted(KITS))}")
    root = pdk_root()
    if not (root / name).is_dir():
        raise KitError(f"kit '{name}' is not installed under {root}")
    return Kit(name, root)


def read_cell_list(path):
    if not Path(path).is_file():
        raise KitError(f"cell list {path} does not exist")
    cells = []
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            cells.append(line)
    if not cells:
        raise KitError(f"{path} names no cell")
    return cells
