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
        "magicrc": "sky130A/libs.tech/magic/sky130A.magicrc",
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
        raise KitError(f"corner '{name}' does not parse, write it as the kit names its Liberty files "
                       f"(process, temperature in degrees C, supply in V, such as tt_025C_1v80 or ss_n40C_1v60)")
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

    @property
    def magicrc(self):
        return self._path("magicrc")

    @property
    def corners(self):
        folder = self._path("liberty", corner="").parent
        prefix = f"{self.library}__"
        names = (path.stem[len(prefix):] for path in folder.glob(f"{prefix}*.lib"))
        return sorted(name for name in names if CORNER_PATTERN.match(name))

    def liberty(self, corner):
        path = self._path("liberty", corner=corner)
        if not path.is_file():
            raise KitError(f"{self.name} ships no Liberty for corner {corner} ({path}); available: {', '.join(self.corners)}")
        return path

    def corner(self, name):
        """The parsed corner, refused unless the kit ships a Liberty for it."""
        try:
            corner = parse_corner(name)
        except KitError as error:
            raise KitError(f"{error}; {self.name} has {', '.join(self.corners)}") from None
        self.liberty(name)
        return corner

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
    path = Path(path)
    if not path.exists():
        raise KitError(f"cell list {path} does not exist")
    if not path.is_file():
        raise KitError(f"cell list {path} is not a file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read cell list {path}: {error}") from None

    cells = []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if line and line not in cells:
            cells.append(line)
    if not cells:
        raise KitError(f"{path} names no cell")
    return cells
