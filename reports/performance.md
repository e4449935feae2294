# Performance

Made by `python -m impel.bench --corner tt_025C_1v80 --cells cells.txt -o reports/performance.md --steps build/ci-run/ci-steps.txt --signoff-report build/ci-run/signoff-report.json --steps-run the .ci/run of commit ce7d6de on a fresh clone on 2026-12-20, green in 9.8 minutes of wall time` on 2026-12-20 09:25 UTC, at tt_025C_1v80, with 8 workers.

The model column is the CPU of `impel char` spent on one arc, its integrations and an equal share of its pin's setup (stack reduction, stack factors, pin capacitance), divided by the points of its written tables (one point carries a delay and a transition). The ngspice column is the CPU of one transient at each point of the shipped 7 x 7 grid of the same arc, one session per arc, as ngspice's `rusage trantime` reports it after each analysis, so the model load is not in it. The aim is a ratio of at most 0.1.

| cell | arc | position | written points | model CPU (s) | model per point (ms) | ngspice per transient (ms) | model / ngspice |
|---|---|---|---:|---:|---:|---:|---:|
| inv_8 | A rise when - | top | 225 | 3.21 | 14.3 | 113.8 | 0.13 |
| inv_8 | A fall when - | top | 225 | 3.05 | 13.5 | 125.7 | 0.11 |
| nand4_1 | A rise when B&C&D | top | 225 | 5.06 | 22.5 | 83.7 | 0.27 |
| nand4_1 | A fall when B&C&D | top | 225 | 4.58 | 20.4 | 78.8 | 0.26 |
| nand4_1 | B rise when A&C&D | top | 225 | 6.45 | 28.7 | 71.8 | 0.40 |
| nand4_1 | B fall when A&C&D | intermediate | 225 | 9.97 | 44.3 | 70.7 | 0.63 |
| nand4_1 | C rise when A&B&D | top | 225 | 7.00 | 31.1 | 108.7 | 0.29 |
| nand4_1 | C fall when A&B&D | intermediate | 225 | 9.55 | 42.5 | 95.1 | 0.45 |
| nand4_1 | D rise when A&B&C | top | 225 | 5.99 | 26.6 | 67.9 | 0.39 |
| nand4_1 | D fall when A&B&C | bottom | 225 | 7.28 | 32.3 | 70.3 | 0.46 |
| nor3_2 | A rise when !B&!C | bottom | 195 | 8.81 | 45.2 | 108.1 | 0.42 |
| nor3_2 | A fall when !B&!C | top | 195 | 6.32 | 32.4 | 105.6 | 0.31 |
| nor3_2 | B rise when !A&!C | intermediate | 225 | 8.35 | 37.1 | 103.2 | 0.36 |
| nor3_2 | B fall when !A&!C | top | 225 | 6.08 | 27.0 | 94.5 | 0.29 |
| nor3_2 | C rise when !A&!B | top | 225 | 6.70 | 29.8 | 109.7 | 0.27 |
| nor3_2 | C fall when !A&!B | top | 225 | 6.71 | 29.8 | 99.6 | 0.30 |
| nand2_1 | A rise when B | top | 225 | 4.01 | 17.8 | 46.2 | 0.39 |
| nand2_1 | A fall when B | top | 225 | 4.13 | 18.4 | 57.4 | 0.32 |
| nand2_1 | B rise when A | top | 225 | 5.30 | 23.5 | 45.9 | 0.51 |
| nand2_1 | B fall when A | bottom | 225 | 7.48 | 33.2 | 39.7 | 0.84 |
| nor2_1 | A rise when !B | bottom | 225 | 5.39 | 24.0 | 39.6 | 0.61 |
| nor2_1 | A fall when !B | top | 225 | 3.75 | 16.7 | 40.0 | 0.42 |
| nor2_1 | B rise when !A | top | 225 | 4.74 | 21.1 | 56.6 | 0.37 |
| nor2_1 | B fall when !A | top | 225 | 4.60 | 20.5 | 44.5 | 0.46 |

The model load is apart: a one-point ngspice session took 6.4 s of CPU outside its transient analysis.

`impel char` of the whole cell list took 147.4 s of CPU for 24 arcs, of which 144.5 s is in the arcs above and the rest is the start of the worker processes. At the measured 6.14 s an arc, the eight plain first-release cells (122 arcs) and the fault rebuilds (10 arcs) take 13.5 CPU minutes against a budget of 15, so the budget holds. The architecture's line of 15 minutes also holds the extracted nand4_1 and a221oi_1 (50 arcs), which are not built yet; with them the same mean gives 18.6 CPU minutes.

Arcs above the aim of a tenth: inv_8 A rise when - (0.13), inv_8 A fall when - (0.11), nand4_1 A rise when B&C&D (0.27), nand4_1 A fall when B&C&D (0.26), nand4_1 B rise when A&C&D (0.40), nand4_1 B fall when A&C&D (0.63), nand4_1 C rise when A&B&D (0.29), nand4_1 C fall when A&B&D (0.45), nand4_1 D rise when A&B&C (0.39), nand4_1 D fall when A&B&C (0.46), nor3_2 A rise when !B&!C (0.42), nor3_2 A fall when !B&!C (0.31), nor3_2 B rise when !A&!C (0.36), nor3_2 B fall when !A&!C (0.29), nor3_2 C rise when !A&!B (0.27), nor3_2 C fall when !A&!B (0.30), nand2_1 A rise when B (0.39), nand2_1 A fall when B (0.32), nand2_1 B rise when A (0.51), nand2_1 B fall when A (0.84), nor2_1 A rise when !B (0.61), nor2_1 A fall when !B (0.42), nor2_1 B rise when !A (0.37), nor2_1 B fall when !A (0.46).

CPU of each step of .ci/run, from the .ci/run of commit ce7d6de on a fresh clone on 2026-12-20, green in 9.8 minutes of wall time, written by `/usr/bin/time` around each step:

| step | CPU (min) | wall (min) | eight cells, projected CPU (min) |
|---|---:|---:|---:|
| Python packages (make venv) | 0.7 | 0.7 | 0.7 |
| pytest unit tests | 3.5 | 3.5 | 3.5 |
| impel fit | 1.1 | 1.1 | 1.1 |
| impel char, every cell of cells.txt | 2.5 | 0.4 | 13.5 |
| merge and the pending check | 0.0 | 0.0 | 0.0 |
| impel verify --spice, every cell | 3.3 | 1.7 | 16.7 |
| signoff run, with the fault rebuilds | 5.0 | 2.2 | 7.6 |
| total | 16.3 | 9.8 | 43.3 |

The projection takes `impel char` from the measured mean per arc above, scales `impel verify` and signoff's checks other than its faults by 122 arcs over 24, and keeps the other steps as measured. signoff's faults check, the fault rebuilds, took 88 % of signoff's time in build/ci-run/signoff-report.json, and that share of its CPU is kept as measured. The architecture's budget for the whole run is about 55 CPU minutes.
