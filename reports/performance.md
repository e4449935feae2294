# Performance

Made by `python -m impel.bench --corner tt_025C_1v80 --cells cells.txt -o reports/performance.md` on 2026-12-20 00:28 UTC, at tt_025C_1v80, with 8 workers.

We compare the CPU time of `impel char` with that of ngspice on the same table points, in one run. The model column is the CPU of `impel char --only CELL` and every worker process it starts: the stack reduction, the integrated evaluation and the grid refinement of every arc of the cell, divided by the points of the written tables (one point carries a delay and a transition). The ngspice column is the CPU of one transient at each written table point of the same arcs, with the model loads taken out. A session with one point measured the model load in the same run.

| cell | arcs | written points | impel char CPU (s) | model CPU per point (ms) | ngspice transients | ngspice sessions | ngspice CPU (s) | ngspice CPU per transient, no load (ms) | model / ngspice |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_8 | 2 | 450 | 44.2 | 98.2 | 450 | 6 | 176.3 | 276.0 | 0.36 |
| nand4_1 | 8 | 1800 | 759.6 | 422.0 | 1800 | 8 | 371.5 | 167.8 | 2.51 |

A one-point ngspice session took 8.7 s of CPU. `impel char` took 803.8 s of CPU for the cells above. The aim is a model cost of a tenth of a transient per written table point; a ratio above 0.1 misses it.
