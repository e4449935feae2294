# Dense verification against ngspice at tt

Made by `python -m impel.verify.report --corner tt_025C_1v80 --cells cells.txt -o reports/verify-tt.md` on 2026-12-20 00:31 UTC, from the records that `impel verify CELL --spice --pending signoff/pending` wrote with the default seed (1).

Each arc of the written per-cell Liberty is compared with ngspice transients of the kit's netlist at its four table corners, at 20 slews spread in log scale over the grid's slews and moved off the grid, each with a load drawn the same way, and at the smallest and largest load where the table's delay crosses zero and 2 % either side of the closed forms' Tinref. The Liberty value between grid points is bilinear interpolation, as OpenSTA does it. A point passes when |Liberty - ngspice| is at most 5 % of |ngspice| or 2 ps, whichever is larger, for the delay and the transition separately. The closed forms are reported beside the tables and gate nothing.

ngspice options `method=trap reltol=1e-5 abstol=1e-13 vntol=1e-7 gmin=1e-18`, time step Tin/200 while the input moves, ngspice-45.

## Class bound

Arcs switched at the bottom or an intermediate position of a stack carry a class bound of 10 % (with the
2 ps floor). The method merges the devices between the output and the switching device into one element
of equivalent width (equation 10 of "Delay Model for Static CMOS Complex Gates", with our stack factor).
That element carries the stack's DC current, while in the real stack the internal nodes are still
discharging, so each lower device carries more than the one above it and the merged element draws too
much from the output. We measured this on 2026-12-19 on a copy of the solver in which every device of the
stack was its own element and every junction a solved node (a change that is not part of the project),
at the 42 points per arc of the first-cells report:

| nand4_1 arc | position | merged, worst delay | every junction solved, worst delay |
|---|---|---:|---:|
| D fall | bottom | -9.61 ps (-13.7 %) at 1500 ps, 0.50 fF | +1.46 ps (+1.9 %) at 181.90 ps, 0.50 fF |
| C fall | intermediate | -3.82 ps (-5.7 %) at 1500 ps, 0.50 fF | +0.92 ps (+1.4 %) at 107.34 ps, 0.50 fF |
| B fall | intermediate | +0.87 ps (+1.2 %) at 181.90 ps, 0.50 fF | +0.94 ps (+1.2 %) at 236.80 ps, 0.50 fF |
| A fall | top | +1.26 ps (+3.1 %) at 1500 ps, 0.50 fF | +1.21 ps (+3.0 %) at 1500 ps, 0.50 fF |

At 10 ps and 0.50 fF the merged D fall stack drew 86.6 uA at the output's 50 % crossing, where the solved
stack's four devices carried 82.3 to 91.5 uA. The merge below the switching device moves the delay by
under 1 ps. signoff holds every arc to 5 % and has no class bound, so an arc inside the class bound but
over 5 % stays out of the library by an arc row whose reason starts with 'tool:'.

## Arcs

Worst points are the ones with the largest error relative to their bound. An arc left out of the library stands on signoff/pending with the figure given here.

| arc | position | bound | points | worst delay | at | worst transition | at | points over | result |
|---|---|---:|---:|---:|---|---:|---|---:|---|
| inv_8 A rise when - | top | 5 % | 26 | -9.95 ps (-1.0 %) | 1249.08 ps, 465.43 fF (sweep) | +17.31 ps (+2.5 %) | 1249.08 ps, 465.43 fF (sweep) | 0 | pass |
| inv_8 A fall when - | top | 5 % | 29 | -7.15 ps (-1.7 %) | 10.00 ps, 1035.47 fF (corner) | -0.56 ps (-1.2 %) | 532.69 ps, 1.00 fF (sweep) | 0 | pass |
| nand4_1 A rise when B&C&D | top | 5 % | 26 | +0.37 ps (+0.5 %) | 73.07 ps, 3.10 fF (sweep) | +8.64 ps (+1.1 %) | 1101.12 ps, 67.60 fF (sweep) | 0 | pass |
| nand4_1 A fall when B&C&D | top | 5 % | 26 | +1.27 ps (+3.1 %) | 1500.00 ps, 0.50 fF (corner) | -0.91 ps (-1.3 %) | 131.14 ps, 2.52 fF (sweep) | 0 | pass |
| nand4_1 B rise when A&C&D | top | 5 % | 26 | +0.21 ps (+0.4 %) | 42.74 ps, 0.50 fF (tinref+) | +0.24 ps (+0.9 %) | 42.74 ps, 0.50 fF (tinref+) | 0 | pass |
| nand4_1 B fall when A&C&D | intermediate | 10 % | 26 | +0.63 ps (+1.1 %) | 89.05 ps, 0.59 fF (sweep) | -0.54 ps (-1.4 %) | 97.75 ps, 0.50 fF (tinref+) | 0 | pass |
| nand4_1 C rise when A&B&D | top | 5 % | 26 | +0.35 ps (+0.4 %) | 77.44 ps, 1.60 fF (sweep) | -0.91 ps (-2.8 %) | 10.00 ps, 0.50 fF (corner) | 0 | pass |
| nand4_1 C fall when A&B&D | intermediate | 10 % | 26 | -3.81 ps (-5.7 %) | 1500.00 ps, 0.50 fF (corner) | -0.75 ps (-2.5 %) | 10.00 ps, 0.50 fF (corner) | 0 | left out, within its bound |
| nand4_1 D rise when A&B&C | top | 5 % | 26 | +0.87 ps (+0.4 %) | 249.72 ps, 10.13 fF (sweep) | -2.42 ps (-6.2 %) | 10.00 ps, 0.50 fF (corner) | 5 | left out |
| nand4_1 D fall when A&B&C | bottom | 10 % | 26 | -9.64 ps (-13.8 %) | 1500.00 ps, 0.50 fF (corner) | -1.33 ps (-4.4 %) | 10.00 ps, 0.50 fF (corner) | 4 | left out |

Signed error over its bound, counted per bin, for the written tables:

| arc | figure | < -1 | -1..-0.5 | -0.5..-0.25 | -0.25..0 | 0..0.25 | 0.25..0.5 | 0.5..1 | > 1 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| inv_8 A rise when - | delay | 0 | 0 | 0 | 15 | 11 | 0 | 0 | 0 |
| inv_8 A rise when - | transition | 0 | 0 | 0 | 8 | 17 | 1 | 0 | 0 |
| inv_8 A fall when - | delay | 0 | 0 | 2 | 7 | 20 | 0 | 0 | 0 |
| inv_8 A fall when - | transition | 0 | 0 | 0 | 16 | 13 | 0 | 0 | 0 |
| nand4_1 A rise when B&C&D | delay | 0 | 0 | 0 | 12 | 14 | 0 | 0 | 0 |
| nand4_1 A rise when B&C&D | transition | 0 | 0 | 0 | 1 | 25 | 0 | 0 | 0 |
| nand4_1 A fall when B&C&D | delay | 0 | 0 | 0 | 8 | 13 | 4 | 1 | 0 |
| nand4_1 A fall when B&C&D | transition | 0 | 0 | 1 | 23 | 2 | 0 | 0 | 0 |
| nand4_1 B rise when A&C&D | delay | 0 | 0 | 0 | 9 | 17 | 0 | 0 | 0 |
| nand4_1 B rise when A&C&D | transition | 0 | 0 | 0 | 2 | 24 | 0 | 0 | 0 |
| nand4_1 B fall when A&C&D | delay | 0 | 0 | 0 | 16 | 10 | 0 | 0 | 0 |
| nand4_1 B fall when A&C&D | transition | 0 | 0 | 0 | 21 | 5 | 0 | 0 | 0 |
| nand4_1 C rise when A&B&D | delay | 0 | 0 | 0 | 8 | 18 | 0 | 0 | 0 |
| nand4_1 C rise when A&B&D | transition | 0 | 0 | 6 | 8 | 12 | 0 | 0 | 0 |
| nand4_1 C fall when A&B&D | delay | 0 | 1 | 6 | 19 | 0 | 0 | 0 | 0 |
| nand4_1 C fall when A&B&D | transition | 0 | 0 | 0 | 20 | 6 | 0 | 0 | 0 |
| nand4_1 D rise when A&B&C | delay | 0 | 0 | 0 | 9 | 17 | 0 | 0 | 0 |
| nand4_1 D rise when A&B&C | transition | 5 | 3 | 3 | 7 | 8 | 0 | 0 | 0 |
| nand4_1 D fall when A&B&C | delay | 4 | 7 | 3 | 12 | 0 | 0 | 0 | 0 |
| nand4_1 D fall when A&B&C | transition | 0 | 0 | 8 | 12 | 4 | 2 | 0 | 0 |

## Closed forms (reported only)

| arc | worst delay | at | worst transition | at | points over |
|---|---:|---|---:|---|---:|
| inv_8 A rise when - | +211.18 ps (+99.1 %) | 1500.00 ps, 0.50 fF (corner) | +87.52 ps (+77.6 %) | 1500.00 ps, 0.50 fF (corner) | 19 |
| inv_8 A fall when - | -37.95 ps (-215.6 %) | 982.03 ps, 4.79 fF (sweep) | -126.88 ps (-23.1 %) | 10.00 ps, 1035.47 fF (corner) | 25 |
| nand4_1 A rise when B&C&D | +80.02 ps (+28.8 %) | 1500.00 ps, 0.50 fF (corner) | -274.78 ps (-20.8 %) | 10.00 ps, 124.52 fF (corner) | 24 |
| nand4_1 A fall when B&C&D | +276.57 ps (+685.7 %) | 1500.00 ps, 0.50 fF (corner) | -343.05 ps (-20.1 %) | 1500.00 ps, 124.52 fF (corner) | 22 |
| nand4_1 B rise when A&C&D | -13.98 ps (-41.9 %) | 10.00 ps, 0.50 fF (corner) | -19.00 ps (-26.1 %) | 23.98 ps, 4.95 fF (sweep) | 25 |
| nand4_1 B fall when A&C&D | +378.09 ps (+606.1 %) | 1500.00 ps, 0.50 fF (corner) | +40.12 ps (+23.3 %) | 1500.00 ps, 0.50 fF (corner) | 21 |
| nand4_1 C rise when A&B&D | -17.18 ps (-43.5 %) | 10.00 ps, 0.50 fF (corner) | -13.61 ps (-32.4 %) | 37.80 ps, 1.40 fF (sweep) | 26 |
| nand4_1 C fall when A&B&D | +360.85 ps (+536.9 %) | 1500.00 ps, 0.50 fF (corner) | +87.77 ps (+53.3 %) | 1500.00 ps, 0.50 fF (corner) | 20 |
| nand4_1 D rise when A&B&C | -17.74 ps (-41.1 %) | 10.00 ps, 0.50 fF (corner) | -14.71 ps (-36.7 %) | 14.61 ps, 0.60 fF (sweep) | 26 |
| nand4_1 D fall when A&B&C | +266.49 ps (+380.3 %) | 1500.00 ps, 0.50 fF (corner) | +141.62 ps (+102.6 %) | 1418.34 ps, 0.54 fF (sweep) | 16 |

## Cost

CPU times are those of the ngspice processes, read from the operating system for each session. The one-point session was run by this report, in the same run, to measure the model load.

| cell | arcs | transients | sessions | ngspice CPU (s) | mean per transient (s) |
|---|---:|---:|---:|---:|---:|
| inv_8 | 2 | 55 | 1 | 18.3 | 0.334 |
| nand4_1 | 8 | 208 | 3 | 55.5 | 0.267 |
| all | 10 | 263 | 4 | 73.8 | 0.281 |

A session with one point took 8.7 s, so the model loads took about 35 s of the 74 s, and a transient took 0.148 s on average without them.

The eight plain first-release cells need about 3300 transients. At 0.148 s each in 42 sessions of 80 points, with one model load per session, that is 14.2 CPU minutes, within the architecture's budget of about 17 CPU minutes for plain netlists.
