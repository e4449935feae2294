"""Writes integrated_reference.json: delay and transition of the integrated evaluation at a few points.

Run it with the package of the commit whose evaluation is the reference on the path, for example
from a checkout of that commit:

    PYTHONPATH=CHECKOUT python tests/cases/make_integrated_reference.py FIT -o tests/cases/integrated_reference.json
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

import impel
from impel import kit as kits
from impel.cell.netlist import read_spice
from impel.cell.network import analyse
from impel.device import model as device_model
from impel.liberty.shipped import read_header
from impel.solver.evaluate import integrated_points
from impel.solver.reduce import build_arc

ARCS = [  # cell, pin, output edge
    ("sky130_fd_sc_hd__nand4_1", "A", "fall"),
    ("sky130_fd_sc_hd__nand4_1", "B", "fall"),
    ("sky130_fd_sc_hd__nand4_1", "D", "fall"),
    ("sky130_fd_sc_hd__inv_8", "A", "rise"),
]
POINTS = [(0.2, 0.005), (1.2, 0.0008)]  # slew in ns, load in pF
CORNER = "tt_025C_1v80"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("fit", help="devices.json of the tt corner, plain netlists")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    source = Path(impel.__file__).resolve().parent.parent
    commit = subprocess.run(["git", "-C", str(source), "rev-parse", "HEAD"], capture_output=True, text=True).stdout.strip()
    kit = kits.kit("sky130A")
    fit = device_model.load(args.fit)
    header = read_header(kit.liberty(CORNER))
    records = []
    for name, pin, edge in ARCS:
        cell = analyse(read_spice(kit.spice, name))
        arc = build_arc(cell, fit, pin, cell.vectors(pin)[0].side, edge, 1.8)
        slews = np.array([point[0] for point in POINTS])
        loads = np.array([point[1] for point in POINTS])
        delay, transition = integrated_points(arc, header, slews, loads)
        for index, (slew, load) in enumerate(POINTS):
            records.append({"cell": name, "pin": pin, "edge": edge, "position": arc.position, "slew_ns": slew,
                            "load_pf": load, "delay_ns": float(delay[index]), "transition_ns": float(transition[index])})
    document = {"made_by": "tests/cases/make_integrated_reference.py", "evaluation_commit": commit or "unknown",
                "corner": CORNER, "points": records}
    Path(args.output).write_text(json.dumps(document, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
