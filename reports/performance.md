# Performance

Made by `python -m impel.bench --corner tt_025C_1v80 --cells cells.txt -o reports/performance.md --steps build/ci-run/ci-steps.txt --signoff-report build/ci-run/signoff-report.json --steps-run the .ci/run of commit a382cac on a fresh clone, 2026-12-20, which ended green in 10.6 minutes of wall time` on 2026-12-20 08:59 UTC, at tt_025C_1v80, with 8 workers.

The model column is the CPU of `impel char` spent on one arc, its integrations and an equal share of its pin's setup (stack reduction, stack factors, pin capacitance), divided by the points of its written tables (one point carries a delay and a transition). The ngspice column is the CPU of one transient at each point of the shipped 7 x 7 grid of the same arc, one session per arc, with the model load taken out. The aim is a ratio of at most 0.1.

| cell | arc | position | written points | model CPU (s) | model per point (ms) | ngspice per transient (ms) | model / ngspice |
|---|---|---|---:|---:|---:|---:|---:|
| inv_8 | A rise when - | top | 225 | 4.27 | 19.0 | 141.0 | 0.13 |
| inv_8 | A fall when - | top | 225 | 4.14 | 18.4 | 201.1 | 0.09 |
| nand4_1 | A rise when B&C&D | top | 225 | 5.95 | 26.4 | 96.6 | 0.27 |
| nand4_1 | A fall when B&C&D | top | 225 | 6.02 | 26.8 | 120.2 | 0.22 |
| nand4_1 | B rise when A&C&D | top | 225 | 7.08 | 31.5 | 181.5 | 0.17 |
| nand4_1 | B fall when A&C&D | intermediate | 225 | 9.05 | 40.2 | 103.9 | 0.39 |
| nand4_1 | C rise when A&B&D | top | 225 | 6.50 | 28.9 | 77.1 | 0.37 |
| nand4_1 | C fall when A&B&D | intermediate | 225 | 8.78 | 39.0 | 76.9 | 0.51 |
| nand4_1 | D rise when A&B&C | top | 225 | 6.76 | 30.1 | 86.9 | 0.35 |
| nand4_1 | D fall when A&B&C | bottom | 225 | 8.61 | 38.3 | 109.7 | 0.35 |
| nor3_2 | A rise when !B&!C | bottom | 195 | 8.15 | 41.8 | 129.5 | 0.32 |
| nor3_2 | A fall when !B&!C | top | 195 | 5.84 | 30.0 | 226.2 | 0.13 |
| nor3_2 | B rise when !A&!C | intermediate | 225 | 8.00 | 35.6 | 149.8 | 0.24 |
| nor3_2 | B fall when !A&!C | top | 225 | 5.64 | 25.1 | 178.9 | 0.14 |
| nor3_2 | C rise when !A&!B | top | 225 | 4.97 | 22.1 | 164.5 | 0.13 |
| nor3_2 | C fall when !A&!B | top | 225 | 5.90 | 26.2 | 160.6 | 0.16 |
| nand2_1 | A rise when B | top | 225 | 4.50 | 20.0 | 60.2 | 0.33 |
| nand2_1 | A fall when B | top | 225 | 4.23 | 18.8 | 64.7 | 0.29 |
| nand2_1 | B rise when A | top | 225 | 4.28 | 19.0 | 44.4 | 0.43 |
| nand2_1 | B fall when A | bottom | 225 | 5.56 | 24.7 | 21.2 | 1.16 |
| nor2_1 | A rise when !B | bottom | 225 | 6.69 | 29.7 | 75.5 | 0.39 |
| nor2_1 | A fall when !B | top | 225 | 4.08 | 18.1 | 58.8 | 0.31 |
| nor2_1 | B rise when !A | top | 225 | 4.69 | 20.9 | 109.2 | 0.19 |
| nor2_1 | B fall when !A | top | 225 | 4.71 | 20.9 | 61.3 | 0.34 |

A one-point ngspice session took 8.9 s of CPU, which is the model load taken out of every session above.

`impel char` of the whole cell list took 147.9 s of CPU for 24 arcs, of which 144.4 s is in the arcs above and the rest is the start of the worker processes. At the measured 6.16 s an arc, the eight plain first-release cells (122 arcs) and the fault rebuilds (10 arcs) take 13.6 CPU minutes against a budget of 15, so the budget holds.

Arcs above the aim of a tenth: inv_8 A rise when - (0.13), nand4_1 A rise when B&C&D (0.27), nand4_1 A fall when B&C&D (0.22), nand4_1 B rise when A&C&D (0.17), nand4_1 B fall when A&C&D (0.39), nand4_1 C rise when A&B&D (0.37), nand4_1 C fall when A&B&D (0.51), nand4_1 D rise when A&B&C (0.35), nand4_1 D fall when A&B&C (0.35), nor3_2 A rise when !B&!C (0.32), nor3_2 A fall when !B&!C (0.13), nor3_2 B rise when !A&!C (0.24), nor3_2 B fall when !A&!C (0.14), nor3_2 C rise when !A&!B (0.13), nor3_2 C fall when !A&!B (0.16), nand2_1 A rise when B (0.33), nand2_1 A fall when B (0.29), nand2_1 B rise when A (0.43), nand2_1 B fall when A (1.16), nor2_1 A rise when !B (0.39), nor2_1 A fall when !B (0.31), nor2_1 B rise when !A (0.19), nor2_1 B fall when !A (0.34).

CPU of each step of .ci/run, from the .ci/run of commit a382cac on a fresh clone, 2026-12-20, which ended green in 10.6 minutes of wall time, written by `/usr/bin/time` around each step:

| step | CPU (min) | wall (min) | eight cells, projected CPU (min) |
|---|---:|---:|---:|
| Python packages (make venv) | 0.8 | 0.8 | 0.8 |
| pytest unit tests | 3.9 | 3.9 | 3.9 |
| impel fit | 1.2 | 1.2 | 1.2 |
| impel char, every cell of cells.txt | 2.5 | 0.5 | 13.6 |
| merge and the pending check | 0.0 | 0.0 | 0.0 |
| impel verify --spice, every cell | 3.2 | 1.6 | 16.1 |
| signoff run, with the fault rebuilds | 5.5 | 2.5 | 8.2 |
| total | 17.1 | 10.6 | 43.8 |

The projection takes `impel char` from the measured mean per arc above, scales `impel verify` and signoff's checks other than its faults by 122 arcs over 24, and keeps the other steps as measured. signoff's faults check, the fault rebuilds, took 88 % of signoff's time in build/ci-run/signoff-report.json, and that share of its CPU is kept as measured. The architecture's budget for the whole run is about 55 CPU minutes.
